birange-pa detector reading against output power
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

* controls: back-off until 30 ns, then full mode, code 8
ven enp 0 {vdd18}
ren enp en 1k
vmode modep 0 pwl(0 0 30n 0 31n {vdd18})
rmode modep mode 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
cclo clo 0 5f
cchi chi 0 5f

* input levels
* Back-off at -3.5 dBm available, then full mode at -17, -14, -11, -8, -4 and 0 dBm.
* The first full-mode level waits 80 ns for the mode edge and each later one 15 ns.
venv env 0 pwl(0 0.4226 30n 0.4226 30.5n 0.0892 110n 0.0892 110.5n 0.1262 125n 0.1262 125.5n 0.1782
+ 140n 0.1782 140.5n 0.2518 155n 0.2518 155.5n 0.3991 170n 0.3991 170.5n 0.6325 185n 0.6325)
bsrc src 0 v = v(env) * sin(1.1938052e10 * time)
rsrc src rfsrc 50

.control
set num_threads=1
option method=gear
save v(load) v(xdut.vhold) v(xdut.vholdr) v(vdet) v(vdetr)
tran 10p 185n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata detector.dat v(load) v(xdut.vhold) v(xdut.vholdr) v(vdet) v(vdetr)
.endc
.end
