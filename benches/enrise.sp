birange-pa EN rising in back-off with the drive on
.include $ROOT/top/bpa_analog.sp
.include $ROOT/benches/board.sp

* available drive, dBm
.param pin=6
.param vamp={sqrt(8*50*1e-3*pwr(10,pin/10))}

* amplifier on its board
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss vsspa bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa bpa_analog
rload load 0 50

* supplies and reference
vpa vpa_board 0 {vdd}
v18 v18_board 0 {vdd18}
iiref 0 iref 10u
rsiref iref 0 10meg

* controls: MODE low, EN rises at 20 ns with a 1 ns edge through 200 ohm
ven enp 0 pwl(0 0 20n 0 21n {vdd18})
ren enp en 200
rmode mode 0 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
cclo clo 0 5f
cchi chi 0 5f

* carrier on from the start
vsrc src 0 sin(0 {vamp} 1.9e9)
rsrc src rfsrc 50

.control
set num_threads=1
option method=gear
save v(vss) v(vsspa) v(load) v(xdut.xout.ga) v(xdut.xout.gb) v(xdut.xout.x) v(xdut.xdrv.g1) v(xdut.xdrv.s1) v(xdut.xdrv.n1) v(xdut.xdrv.gs) v(xdut.vga)
tran 10p 320n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata enrise.dat v(vss) v(vsspa) v(load) v(xdut.xout.ga) v(xdut.xout.gb) v(xdut.xout.x) v(xdut.xdrv.g1) v(xdut.xdrv.s1) v(xdut.xdrv.n1) v(xdut.xdrv.gs) v(xdut.vga)
.endc
.end
