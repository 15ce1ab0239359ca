birange-pa back-off quiescent current
.include $ROOT/top/bpa_analog.sp
.include $ROOT/benches/board.sp
.csparam vdd18_cs = {vdd18}

* amplifier on its board, input terminated
XB rfsrc rfin rfout drvl load vpa_board vddpa v18_board vdd18 vdet vdetr 0 vss vsspa bpa_board
XDUT rfin rfout drvl iref en mode b3 b2 b1 b0 vdet vdetr clo chi vddpa vdd18 vss vsspa bpa_analog
rload load 0 50
rsrc rfsrc 0 50

* supplies and reference
vpa vpa_board 0 {vdd}
v18 v18_board 0 {vdd18}
iiref 0 iref 10u
rsiref iref 0 10meg

* controls: back-off, code 8 first
ven enp 0 {vdd18}
ren enp en 1k
rmode mode 0 1k
vb3 b3p 0 {vdd18}
rb3 b3p b3 1k
vb2 b2p 0 0
rb2 b2p b2 1k
vb1 b1p 0 0
rb1 b1p b1 1k
vb0 b0p 0 0
rb0 b0p b0 1k
cclo clo 0 5f
cchi chi 0 5f

.control
set num_threads=1
save i(v.xb.vspa) i(v.xb.vs18) v(b0)
tran 0.5n 300n 0 0.5n
let itotal = i(v.xb.vspa) + i(v.xb.vs18)
meas tran iq_a avg itotal from=250n to=300n
let iq_ma = iq_a * 1000
echo "iq_ma = $&iq_ma"

* repeat at code 15
alter vb2 dc = $&vdd18_cs
alter vb1 dc = $&vdd18_cs
alter vb0 dc = $&vdd18_cs
tran 0.5n 300n 0 0.5n
let itotal = i(v.xb.vspa) + i(v.xb.vs18)
meas tran iq15_a avg itotal from=250n to=300n
let iq_code15_ma = iq15_a * 1000
meas tran b0_code15_v avg v(b0) from=250n to=300n
echo "iq_code15_ma = $&iq_code15_ma"
.endc
.end
