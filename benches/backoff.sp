birange-pa back-off input sweep
.include $ROOT/top/bpa_analog.sp
.include $ROOT/benches/board.sp

* amplifier on its board
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss bpa_analog
rload load 0 50

* supplies and reference
vpa vpa_board 0 {vdd}
v18 v18_board 0 {vdd18}
iiref 0 iref 10u
rsiref iref 0 10meg

* controls: back-off, code 8
ven enp 0 {vdd18}
ren enp en 1k
rmode mode 0 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
cclo clo 0 5f
cchi chi 0 5f

* input staircase, -9 to 6 dBm available in 3 dB steps
* The first level settles for 24 ns and each later one for 14 ns.
venv env 0 pwl(0 0.2244 24n 0.2244 24.5n 0.3170 38n 0.3170 38.5n 0.4477 52n 0.4477 52.5n 0.6325
+ 66n 0.6325 66.5n 0.8934 80n 0.8934 80.5n 1.2619 94n 1.2619)
bsrc src 0 v = v(env) * sin(1.1938052e10 * time)
rsrc src rfsrc 50

.control
set num_threads=1
option method=gear
save v(vss) v(load) v(src) i(v.xb.vspa) i(v.xb.vs18) i(l.xb.ld) i(l.xb.lch) v(drvl) @m.xdut.xout.xmb.msky130_fd_pr__nfet_01v8[id]
tran 4p 94n 0 4p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata backoff.dat v(vss) v(load) v(src) i(v.xb.vspa) i(v.xb.vs18) i(l.xb.ld) i(l.xb.lch) v(drvl) @m.xdut.xout.xmb.msky130_fd_pr__nfet_01v8[id]
.endc
.end
