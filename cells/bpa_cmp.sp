* bpa_cmp window comparator
.subckt bpa_cmp vhold vholdr vbn vbp clo chi vdd18 vss
* vbn is left unconnected inside, because every bias here is taken from vbp.

* sink bias
* The follower sinks run from their own W/L 8 diodes, because a unit vbn
* mirror needs 0.3 V and the sinks sit near 0.2 V at ss_cold.
XPB nb vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two diodes share the half vbp unit, so each sink below copies 2.5 uA
XNB1 nb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5
XNB2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5

* low comparator level shift
* 70 um2 input followers, 2.5 uA each
XFLM vdd18 vhold lo_a vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.7
XFLR vdd18 vholdr lo_r vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.7
* threshold, 2.5 uA times this resistor (18.9 kohm)
* The main follower's source rides the threshold above the replica's, and its
* body effect scales the trip point to about 1.23 times the resistor drop.
XRTLO lo_a lo_b vss sky130_fd_pr__res_high_po w=1.41 l=82.75
* 1 pF across the threshold resistor passes steps straight to the pair gate
XCTLO lo_a lo_b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XSLM lo_b nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5
XSLR lo_r nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5

* low comparator pair
* 25 uA tail from two and a half vbp units, for the 50 ns decision at ss_hot
XTL1 lo_t vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL2 lo_t vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTL3 lo_t vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 70 um2 pair, bulk on the tail
XPLM lo_dm lo_b lo_t lo_t sky130_fd_pr__pfet_01v8 w=70 l=1 nf=7 ad=10.2 as=11.6 pd=75.3 ps=86.1
XPLR lo_dr lo_r lo_t lo_t sky130_fd_pr__pfet_01v8 w=70 l=1 nf=7 ad=10.2 as=11.6 pd=75.3 ps=86.1
XNLM lo_dm lo_dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNLR lo_dr lo_dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator gain stage
* 1 um2 keeps the slewing node light, and it trips a little under the mirror's level
XNL2 lo_o lo_dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPL2 lo_o vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* low comparator output
XILP clo lo_o vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XILN clo lo_o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* high comparator level shift
XFHM vdd18 vhold hi_a vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.7
XFHR vdd18 vholdr hi_r vss sky130_fd_pr__nfet_01v8 w=140 l=0.5 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.7
* threshold, 2.5 uA times this resistor (114 kohm, 1.27 times its drop)
* It sits midway in dB between the highest back-off reading and the lowest full-mode
* reading at 6 dBm of drive over the corners and IREF within 10%, about 2.1 dB from each.
XRTHI hi_a hi_b vss sky130_fd_pr__res_high_po w=1.41 l=506.6
XCTHI hi_a hi_b sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XSHM hi_b nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5
XSHR hi_r nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5

* high comparator pair
XTH1 hi_t vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTH2 hi_t vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTH3 hi_t vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPHM hi_dm hi_b hi_t hi_t sky130_fd_pr__pfet_01v8 w=70 l=1 nf=7 ad=10.2 as=11.6 pd=75.3 ps=86.1
XPHR hi_dr hi_r hi_t hi_t sky130_fd_pr__pfet_01v8 w=70 l=1 nf=7 ad=10.2 as=11.6 pd=75.3 ps=86.1
XNHM hi_dm hi_dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNHR hi_dr hi_dm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high comparator gain stage
XNH2 hi_o hi_dr vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2 hi_o vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* high comparator output
XIHP chi hi_o vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIHN chi hi_o vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bpa_cmp
