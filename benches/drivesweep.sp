birange-pa full-mode drive sweep to 7 dBm with oxide stress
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

* controls: full mode, code 8
ven enp 0 {vdd18}
ren enp en 1k
vmode modep 0 {vdd18}
rmode modep mode 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
cclo clo 0 5f
cchi chi 0 5f

* input staircase: 0, 2, 4, 6 and 7 dBm available, 30 ns for the first level, 20 ns each after
venv env 0 pwl(0 0.6325 30n 0.6325 30.5n 0.7962 50n 0.7962 50.5n 1.0024 70n 1.0024 70.5n 1.2619
+ 90n 1.2619 90.5n 1.4159 110n 1.4159)
bsrc src 0 v = v(env) * sin(1.1938052e10 * time)
rsrc src rfsrc 50

.control
set num_threads=1
option method=gear
save v(vss) v(vsspa) v(load) v(src) i(v.xb.vspa) i(v.xb.vs18) v(rfout) v(drvl) v(xdut.xout.ga) v(xdut.xout.gb) v(xdut.xout.x) v(xdut.xout.vcasf) v(xdut.vcasd) v(xdut.xdrv.g1) v(xdut.xdrv.s1) v(xdut.xdrv.n1) v(xdut.xdrv.gs)
tran 6p 110n 0 6p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata drivesweep.dat v(vss) v(vsspa) v(load) v(src) i(v.xb.vspa) i(v.xb.vs18) v(rfout) v(drvl) v(xdut.xout.ga) v(xdut.xout.gb) v(xdut.xout.x) v(xdut.xout.vcasf) v(xdut.vcasd) v(xdut.xdrv.g1) v(xdut.xdrv.s1) v(xdut.xdrv.n1) v(xdut.xdrv.gs)
.endc
.end
