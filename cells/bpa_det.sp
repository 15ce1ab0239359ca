* bpa_det envelope detector
.subckt bpa_det rfout vbn vdet vdetr vhold vholdr vdd18 vss vsspa

* vsspa carries no device. It is the shield of the drawn rfout line, so that
* the line's charge returns through the output stage's ground.

* gate bias
* Vb is taken 0.1 V under vdd18 so that the hold nodes rest near 1 V. The
* comparator's level-shift followers need that much at ss_cold.
XRB vdd18 vb vss sky130_fd_pr__res_high_po w=1.41 l=44
* 10 uA from vbn through 10 kohm
XMB vb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.8 pF keeps the RF current of the main gate resistor off the replica
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* main divider
* C1 0.36 pF over 0.65 pF at the gate passes 0.36 of the drain swing and loads
* rfout with 0.25 pF (0.28 pF with high caps)
* C1 is 8 and C2 12 units of 4.63 um, drawn with the replica's 20 units as one
* common-centroid array. Even counts keep the array point-symmetric, and of the
* even splits of 20 units 2:3 comes nearest, so C1 is 1.6% under and C2 1.6%
* over the 13.5 and 16.3 um squares that they replace.
XC1_0 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1_1 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1_2 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1_3 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1_4 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1_5 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1_6 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1_7 rfout g sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_0 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_1 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_2 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_3 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_4 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_5 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_6 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_7 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_8 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_9 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_10 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2_11 g vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
* 23 kohm with the gate capacitance is 25 ns, so a step of the drain's DC level fades quickly
XRG vb g vss sky130_fd_pr__res_high_po w=0.69 l=50

* main follower and sink
* W/L 200 keeps 10 uA in weak inversion
XMF vdd18 g vhold vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
* unit mirror of vbn, 10 uA
XMS vhold vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1.8 pF holds the peak with 3 mV of ripple and falls 0.5 V in 100 ns
XCH vhold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* replica divider, no RF
XC1R_0 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1R_1 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1R_2 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1R_3 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1R_4 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1R_5 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1R_6 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC1R_7 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_0 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_1 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_2 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_3 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_4 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_5 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_6 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_7 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_8 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_9 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_10 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XC2R_11 gr vss sky130_fd_pr__cap_mim_m3_1 w=4.63 l=4.63
XRGR vb gr vss sky130_fd_pr__res_high_po w=0.69 l=50

* replica follower and sink
XMFR vdd18 gr vholdr vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMSR vholdr vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCHR vholdr vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* pin isolation
* 1 Mohm keeps the 50 pF of the tester off the hold nodes, and a lagging pin
* then moves the reading by 2 mV at most. A pin settles with 50 us and carries
* no DC current, so at rest it reads exactly the hold node.
XRP vhold vdet vss sky130_fd_pr__res_high_po w=0.35 l=1027
XRPR vholdr vdetr vss sky130_fd_pr__res_high_po w=0.35 l=1027
.ends bpa_det
