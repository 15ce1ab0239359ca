* cmp: bpa_cmp on follower hold nodes, slow ramps and overdrive steps

* supplies
* The vbn current source hangs from VDDPA, so that the deck takes every corner's vdd. An
* ideal source passes the same 10 uA from either rail, so bpa_cmp sees vdd18 alone.
VDDA vddpa 0 {vdd}
VDDB vdd18 0 {vdd18}
VDDC vdd18c 0 {vdd18}

* bias lines as bpa_bias makes them
IBN vddpa vbn 10u
RBN vdd18 vbn 10meg
XNBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP vbp 0 10u
RBP vbp 0 10meg
XPBP vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gate drive
* The main gate rises 0.55 V in 40 us and falls back in 40 us, about 10 mV/us of
* reading. VSTEP stays at zero here and carries the overdrive steps of the second run.
.param vgate={vdd18-0.1}
VGR gr0 0 {vgate}
VGM gm1 0 {vgate}
VRAMP gm2 gm1 pwl(0 0 5u 0 45u 0.55 85u 0 90u 0)
VSTEP gm0 gm2 pulse(0 0 0 1n 1n 1 2)
* The gate sources see 1 kohm, so that the hold node sets the edge as RF would.
RGR gr0 gr 1k
RGM gm0 gm 1k

* hold nodes as bpa_det makes them
XFM vdd18 gm vhold 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XSM vhold vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHM vhold 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFR vdd18 gr vholdr 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XSR vholdr vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHR vholdr 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tester pins on the hold nodes
XRPM vhold vdet 0 sky130_fd_pr__res_high_po w=0.35 l=1027
XRPR vholdr vdetr 0 sky130_fd_pr__res_high_po w=0.35 l=1027
CPM vdet 0 50p
CPR vdetr 0 50p

* device under test, each output on one standard-cell input
XCMP vhold vholdr vbn vbp clo chi vdd18c 0 bpa_cmp
CCLO clo 0 5f
CCHI chi 0 5f

.tran 2n 90u 0 2n

.control
save v(vhold) v(vholdr) v(gm) v(clo) v(chi) i(vddc)
echo "cmp: slow ramp up and down"
run
let rd = v(vhold) - v(vholdr)
let vgm = v(gm)

* trip points in reading
meas tran t_lo_rise when v(clo)=0.9 rise=1
meas tran t_lo_fall when v(clo)=0.9 fall=1
meas tran t_hi_rise when v(chi)=0.9 rise=1
meas tran t_hi_fall when v(chi)=0.9 fall=1
meas tran lo_rise find rd at=t_lo_rise
meas tran lo_fall find rd at=t_lo_fall
meas tran hi_rise find rd at=t_hi_rise
meas tran hi_fall find rd at=t_hi_fall
let lo_rise_mv = 1000*lo_rise
let lo_fall_mv = 1000*lo_fall
let hi_rise_mv = 1000*hi_rise
let hi_fall_mv = 1000*hi_fall
echo "lo_rise_mv = $&lo_rise_mv"
echo "lo_fall_mv = $&lo_fall_mv"
echo "hi_rise_mv = $&hi_rise_mv"
echo "hi_fall_mv = $&hi_fall_mv"
let hyst_lo_pct = 100*(lo_rise - lo_fall)/lo_rise
let hyst_hi_pct = 100*(hi_rise - hi_fall)/hi_rise
echo "hyst_lo_pct = $&hyst_lo_pct"
echo "hyst_hi_pct = $&hyst_hi_pct"

* gate levels for 10 mV of overdrive, from the local ramp slope
meas tran g_lo_rise find vgm at=t_lo_rise
meas tran g_lo_fall find vgm at=t_lo_fall
meas tran g_hi_rise find vgm at=t_hi_rise
meas tran g_hi_fall find vgm at=t_hi_fall
meas tran rd_a find rd at=20u
meas tran rd_b find rd at=30u
meas tran g_a find vgm at=20u
meas tran g_b find vgm at=30u
let gain = (rd_b - rd_a)/(g_b - g_a)
let dg = 0.01/gain
let g_lo = (g_lo_rise + g_lo_fall)/2 - vgm[0]
let g_hi = (g_hi_rise + g_hi_fall)/2 - vgm[0]

* supply current of bpa_cmp in the three window states
meas tran idd_none avg i(vddc) from=1u to=4u
meas tran idd_lo avg i(vddc) from=t_lo_rise+1u to=t_lo_rise+3u
meas tran idd_both avg i(vddc) from=t_hi_rise+1u to=t_hi_rise+3u
let idd_cmp_ua = 1e6*max(abs(idd_none), max(abs(idd_lo), abs(idd_both)))
echo "idd_cmp_ua = $&idd_cmp_ua"

* overdrive steps around each trip point
* These runs end before the ramp starts. VSTEP carries the main gate from 10 mV
* under the trip point to 10 mV over it at 1 us and back at 2 us.
let lo_under = g_lo - dg
let lo_over = g_lo + dg
let hi_under = g_hi - dg
let hi_over = g_hi + dg
set lo_trip = $&lo_rise_mv
set hi_trip = $&hi_rise_mv
set lo_under = $&lo_under
set lo_over = $&lo_over
set hi_under = $&hi_under
set hi_over = $&hi_over
echo "cmp: overdrive steps at the low trip point"
alter @vstep[pulse] = [ $lo_under $lo_over 1u 1n 1n 1u 10u ]
tran 0.2n 3u 0 0.2n
meas tran t_a when v(clo)=0.9 rise=1 from=1u
meas tran t_b when v(clo)=0.9 fall=1 from=2u
meas tran od_a find v(vhold) at=1.99u
meas tran od_r find v(vholdr) at=1.99u
let delay_lo_ns = 1e9*max(t_a - 1u, t_b - 2u)
let od_lo_mv = 1000*(od_a - od_r) - $lo_trip
set delay_lo = $&delay_lo_ns
echo "delay_lo_ns = $&delay_lo_ns"
echo "od_lo_mv = $&od_lo_mv"
echo "cmp: overdrive steps at the high trip point"
alter @vstep[pulse] = [ $hi_under $hi_over 1u 1n 1n 1u 10u ]
tran 0.2n 3u 0 0.2n
meas tran t_a when v(chi)=0.9 rise=1 from=1u
meas tran t_b when v(chi)=0.9 fall=1 from=2u
meas tran od_a find v(vhold) at=1.99u
meas tran od_r find v(vholdr) at=1.99u
let delay_hi_ns = 1e9*max(t_a - 1u, t_b - 2u)
let od_hi_mv = 1000*(od_a - od_r) - $hi_trip
echo "delay_hi_ns = $&delay_hi_ns"
echo "od_hi_mv = $&od_hi_mv"
let delay_ns = max($delay_lo, delay_hi_ns)
echo "delay_ns = $&delay_ns"
.endc
.end
