* bpa_out split output stage
.subckt bpa_out drvo rfout vga vgb vcas vss

* interstage coupling
* CcA 4.5 pF puts 0.9 of drvo on gA against 0.45 pF of MA gate
XCA1 drvo ga sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCA2 drvo ga sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCA3 drvo ga sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
* CcB 3 pF gives gB about 0.75 of drvo, less swing below 0 V on MB
XCB1 drvo gb sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCB2 drvo gb sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* gate bias feeds
* RA 4 kohm is 15 times the gate reactance, and with vga's 1.2 kohm and CcA
* it settles gA in under 30 ns
XRA vga ga vss sky130_fd_pr__res_high_po w=1 l=11.14
* RB 5 kohm
XRB vgb gb vss sky130_fd_pr__res_high_po w=1 l=14.22

* class-A device, 48 fingers of 5 um, 12 mA at code 8 is 50 uA/um
XMA x ga vss vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=48 ad=34.8 as=36.25 pd=253.9 ps=264.5
* class-B device, 1:3 to MA, 720 um carries the 130 mA current peak
XMB x gb vss vss sky130_fd_pr__nfet_01v8 w=720 l=0.15 nf=144 ad=104.4 as=105.8 pd=761.8 ps=772.3

* thick cascode, 2.25 mm in three 750 um devices (the model bins stop at 1 mm)
XMC1 rfout vcas x vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=75 ad=110.2 as=110.2 pd=782 ps=782
XMC2 rfout vcas x vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=75 ad=110.2 as=110.2 pd=782 ps=782
XMC3 rfout vcas x vss sky130_fd_pr__nfet_g5v0d10v5 w=750 l=0.5 nf=75 ad=110.2 as=110.2 pd=782 ps=782

* cascode gate decap, 18 pF holds vcas against the drain's Cgd
XCV1 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV2 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV3 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV4 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV5 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV6 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV7 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV8 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV9 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCV10 vcas vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends bpa_out
