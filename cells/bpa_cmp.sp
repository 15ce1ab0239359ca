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
* threshold, 2.5 uA times this resistor (19.4 kohm in 8 segments of 9.33 um)
* The main follower's source rides the threshold above the replica's, and its
* body effect scales the trip point to about 1.23 times the resistor drop.
* Both thresholds are built from one segment, 8 here and 48 in the high one, so
* their ratio is set by the counts. Each end adds its contact, so the chain is
* within 0.4% of one 82.75 um body.
XRTLO1 lo_a lo_s1 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTLO2 lo_s1 lo_s2 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTLO3 lo_s2 lo_s3 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTLO4 lo_s3 lo_s4 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTLO5 lo_s4 lo_s5 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTLO6 lo_s5 lo_s6 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTLO7 lo_s6 lo_s7 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTLO8 lo_s7 lo_b vss sky130_fd_pr__res_high_po w=1.41 l=9.33
* 1 pF across the threshold resistor passes steps straight to the pair gate.
* Its top plate is on lo_b and its met3 bottom plate on lo_a, because the bottom
* plate's capacitance to the substrate would slow the pair gate, and the
* follower's source drives it without effect on the decision. The same holds for XCTHI.
XCTLO lo_b lo_a sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XSLM lo_b nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5
XSLR lo_r nb vss vss sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=4.35 pd=25.2 ps=31.5

* low comparator pair
* 25 uA tail from two and a half vbp units, for a decision in about 50 ns at ss_hot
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
* threshold, 2.5 uA times this resistor (116 kohm in 48 segments, 1.27 times its drop)
* It sits midway in dB between the highest back-off reading and the lowest full-mode
* reading at 6 dBm of drive over the corners and IREF within 10%, about 2.1 dB from each.
* The chain is within 0.4% of one 506.6 um body.
XRTHI1 hi_a hi_s1 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI2 hi_s1 hi_s2 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI3 hi_s2 hi_s3 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI4 hi_s3 hi_s4 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI5 hi_s4 hi_s5 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI6 hi_s5 hi_s6 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI7 hi_s6 hi_s7 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI8 hi_s7 hi_s8 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI9 hi_s8 hi_s9 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI10 hi_s9 hi_s10 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI11 hi_s10 hi_s11 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI12 hi_s11 hi_s12 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI13 hi_s12 hi_s13 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI14 hi_s13 hi_s14 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI15 hi_s14 hi_s15 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI16 hi_s15 hi_s16 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI17 hi_s16 hi_s17 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI18 hi_s17 hi_s18 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI19 hi_s18 hi_s19 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI20 hi_s19 hi_s20 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI21 hi_s20 hi_s21 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI22 hi_s21 hi_s22 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI23 hi_s22 hi_s23 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI24 hi_s23 hi_s24 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI25 hi_s24 hi_s25 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI26 hi_s25 hi_s26 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI27 hi_s26 hi_s27 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI28 hi_s27 hi_s28 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI29 hi_s28 hi_s29 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI30 hi_s29 hi_s30 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI31 hi_s30 hi_s31 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI32 hi_s31 hi_s32 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI33 hi_s32 hi_s33 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI34 hi_s33 hi_s34 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI35 hi_s34 hi_s35 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI36 hi_s35 hi_s36 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI37 hi_s36 hi_s37 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI38 hi_s37 hi_s38 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI39 hi_s38 hi_s39 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI40 hi_s39 hi_s40 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI41 hi_s40 hi_s41 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI42 hi_s41 hi_s42 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI43 hi_s42 hi_s43 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI44 hi_s43 hi_s44 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI45 hi_s44 hi_s45 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI46 hi_s45 hi_s46 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI47 hi_s46 hi_s47 vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XRTHI48 hi_s47 hi_b vss sky130_fd_pr__res_high_po w=1.41 l=9.33
XCTHI hi_b hi_a sky130_fd_pr__cap_mim_m3_1 w=22 l=22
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
