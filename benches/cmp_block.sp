cmp_block: low trip point of bpa_cmp on a slow ramp of the main hold node, IREF of 10 uA

* supplies
VDDB vdd18 0 {vdd18}
VDDC vdd18c 0 {vdd18}

* bias lines as bpa_bias makes them from IREF
IBN vdd18 vbn 10u
RBN vdd18 vbn 10meg
XNBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
IBP vbp 0 10u
RBP vbp 0 10meg
XPBP vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* follower gates, each behind 1 kohm
* The main gate rises 0.25 V in 40 us, about 5 mV/us of reading, which carries the reading
* through the low trip point and well short of the high one.
.param vgate={vdd18-0.1}
VGR gr0 0 {vgate}
VGM gm1 0 {vgate}
VRAMP gm0 gm1 pwl(0 0 5u 0 45u 0.25)
RGR gr0 gr 1k
RGM gm0 gm 1k

* hold nodes as bpa_det makes them
XFM vdd18 gm vhold 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XSM vhold vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHM vhold 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XFR vdd18 gr vholdr 0 sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XSR vholdr vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHR vholdr 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* device under test, each output on one standard-cell input
XCMP vhold vholdr vbn vbp clo chi vdd18c 0 bpa_cmp
CCLO clo 0 5f
CCHI chi 0 5f

.tran 5n 45u 0 5n

.control
save v(vhold) v(vholdr) v(clo) v(chi)
run
let rd = v(vhold) - v(vholdr)

* reading at the low comparator's rising edge; the high one must stay low
meas tran t_lo when v(clo)=0.9 rise=1
meas tran lo_trip find rd at=t_lo
meas tran chi_max max v(chi)
let lo_trip_mv = 1000*lo_trip
let chi_max_v = chi_max
echo "lo_trip_mv = $&lo_trip_mv"
echo "chi_max_v = $&chi_max_v"
.endc
.end
