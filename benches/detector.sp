birange-pa detector reading against output power
.include $ROOT/top/bpa_analog.sp
.include $ROOT/benches/board.sp

* amplifier on its board
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss vsspa bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa bpa_analog
rload load 0 50

* supplies and reference
vpa vpa_board 0 {vdd}
v18 v18_board 0 {vdd18}
iiref 0 iref 10u
rsiref iref 0 10meg

* controls: code 8, full mode in the first run and back-off after the reset
.param full=1
ven enp 0 {vdd18}
ren enp en 1k
vmode modep 0 {vdd18*full}
rmode modep mode 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
cclo clo 0 5f
cchi chi 0 5f

* input staircases, available power from 50 ohm
* Full mode steps -22, -14, -6 and 6 dBm and back-off -12, -4 and 6 dBm, 45 ns a level. Each run
* starts from its own operating point, so no level waits for a mode edge.
venvf envf 0 pwl(0 0.0502 45n 0.0502 45.5n 0.1262 90n 0.1262 90.5n 0.3170 135n 0.3170 135.5n 1.2619
+ 180n 1.2619)
venvb envb 0 pwl(0 0.1589 45n 0.1589 45.5n 0.3991 90n 0.3991 90.5n 1.2619 135n 1.2619)
bsrc src 0 v = (v(envf) * {full} + v(envb) * (1 - {full})) * sin(1.1938052e10 * time)
rsrc src rfsrc 50

.control
set num_threads=1
option method=gear
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
tran 10p 180n 0 10p
wrdata detector_full.dat v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
alterparam full=0
reset
save v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
tran 10p 135n 0 10p
wrdata detector_backoff.dat v(load) v(src) v(xdut.vhold) v(xdut.vholdr) i(v.xb.vspa)
.endc
.end
