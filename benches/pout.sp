birange-pa full-mode output power at 6 dBm available input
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

* comparator outputs see a flop input each
cclo clo 0 5f
cchi chi 0 5f

* 6 dBm available from 50 ohm, 1.262 V peak EMF
vsrc src 0 sin(0 1.262 1.9e9)
rsrc src rfsrc 50

.control
set num_threads=1
option method=gear
save v(vss) v(vsspa) v(load) v(src) i(v.xb.vspa) i(v.xb.vs18) i(l.xb.ld) i(l.xb.lch) v(rfout) v(drvl) v(xdut.xout.ga) v(xdut.xout.gb) v(xdut.xout.x) v(xdut.vga) v(xdut.vgb) v(xdut.vcas) v(xdut.xout.vcasf) v(xdut.vcasd) v(xdut.xdrv.g1) v(xdut.xdrv.s1) v(xdut.xdrv.n1) v(xdut.xdrv.gs)
tran 6p 120n 0 6p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata pout.dat v(vss) v(vsspa) v(load) v(src) i(v.xb.vspa) i(v.xb.vs18) i(l.xb.ld) i(l.xb.lch) v(rfout) v(drvl) v(xdut.xout.ga) v(xdut.xout.gb) v(xdut.xout.x) v(xdut.vga) v(xdut.vgb) v(xdut.vcas) v(xdut.xout.vcasf) v(xdut.vcasd) v(xdut.xdrv.g1) v(xdut.xdrv.s1) v(xdut.xdrv.n1) v(xdut.xdrv.gs)
.endc
.end
