* bpa_bias mirror bias network
.subckt bpa_bias iref en mode b3 b2 b1 b0 vga vgb vgd vcas vcasd ibdrv vbn vbp vddpa vdd18 vss

* reference input
* two 2/2 fingers, 0.8 V on the pin at ss_cold
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* reference sinks, 10 uA each, same device as xref
xsink_p18 pb18 iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsink_vbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsink_ppa sink_ppa_c iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsink_cas cas_gate iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xsink_casd sink_casd_c iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Thick cascodes with their gates on vdd18 keep these thin sinks under 1 V of drain,
* because pbpa and casd_gate sit well above 1.8 V.
xcasc_ppa pbpa vdd18 sink_ppa_c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc_casd casd_gate vdd18 sink_casd_c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp line, 4/2 diode at 10 uA
xvbp vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vdd18 mirror, 10 uA in 5/0.5
xp18_ref pb18 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vbn line, 2/2 diode at 10 uA
xvbn_leg vbn pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* logic decode, minimum devices
xinv_en_p en_n en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_en_n en_n en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_mode_p mode_n mode vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_mode_n mode_n mode vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_full_p1 full_n en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_full_p2 full_n mode vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_full_n1 full_n en nand_full_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_full_n2 nand_full_s mode vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_full_p full full_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_full_n full full_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_bo_p1 bo_n en vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bo_p2 bo_n mode_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bo_n1 bo_n en nand_bo_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bo_n2 nand_bo_s mode_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit0_p1 bit0_n full vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit0_p2 bit0_n b0 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit0_n1 bit0_n full nand_bit0_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit0_n2 nand_bit0_s b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit1_p1 bit1_n full vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit1_p2 bit1_n b1 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit1_n1 bit1_n full nand_bit1_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit1_n2 nand_bit1_s b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit2_p1 bit2_n full vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit2_p2 bit2_n b2 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit2_n1 bit2_n full nand_bit2_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit2_n2 nand_bit2_s b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit3_p1 bit3_n full vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit3_p2 bit3_n b3 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit3_n1 bit3_n full nand_bit3_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnand_bit3_n2 nand_bit3_s b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-B release delay, 48 kohm and 0.25 pF
* Hold vgb for about 10 ns after full mode ends, so the driver current falls first and
* gB never swings far below ground. The NOR lets vgb rise without delay.
xdly_r full dly_rc vss sky130_fd_pr__res_high_po w=0.69 l=100
xdly_c dly_rc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xinv_dly1_p dly_n dly_rc vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_dly1_n dly_n dly_rc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_dly2_p dly dly_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_dly2_n dly dly_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_gb_p1 nor_gb_s full vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_gb_p2 gb_off dly nor_gb_s vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnor_gb_n1 gb_off full vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnor_gb_n2 gb_off dly vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* class-A DAC, one 11.95/0.5 unit (about 24 uA) per mA of MA
* Series switches get 4 um per unit.
* base: 4 units
xdac_base_0 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_base_1 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_base_2 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_base_3 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xsw_base vga full_n dac_base vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* bit0: 1 unit
xdac_bit0_0 dac_bit0 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xsw_bit0 vga bit0_n dac_bit0 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit1: 2 units
xdac_bit1_0 dac_bit1 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit1_1 dac_bit1 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xsw_bit1 vga bit1_n dac_bit1 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit2: 4 units
xdac_bit2_0 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit2_1 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit2_2 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit2_3 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xsw_bit2 vga bit2_n dac_bit2 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* bit3: 8 units
xdac_bit3_0 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit3_1 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit3_2 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit3_3 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit3_4 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit3_5 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit3_6 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xdac_bit3_7 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=11.95 l=0.5 nf=1 ad=3.465 as=3.465 pd=24.48 ps=24.48
xsw_bit3 vga bit3_n dac_bit3 vdd18 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* back-off class-A leg, 47 uA for 2.4 mA, retuned by its width alone
xdac_bo dac_bo pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=26.7 l=0.5 nf=3 ad=7.743 as=7.743 pd=55.14 ps=55.14
xsw_bo vga bo_n dac_bo vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-A replica
* one 5 um finger of MA (1/48) keeps the back-off replica under 50 uA
xrep_a rep_x vga vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cascode near the density of MC holds rep_x within 50 mV of X
xrep_casc vga vcas rep_x vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
* Keep the vga decap at 1 pF. More slows gA, which settles through RA and CcA.
xpd_vga vga en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_vga vga vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* class-B replica, 88 uA for 1.5 mA in MB
xgb_leg gb_leg pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=57.8 l=0.5 nf=6 ad=16.762 as=16.762 pd=119.08 ps=119.08
xsw_gb vgb gb_off gb_leg vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight 5 um fingers of MB (1/18) give vgb a 5 ns rise
xrep_b vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
* weak pull-down, 20 ns release with the 1 pF decap and RB, CcB
xpd_vgb vgb gb_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_vgb vgb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* driver current, 100 uA in full mode
xdrv_full drv_full pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=57.8 l=0.5 nf=5 ad=16.762 as=16.762 pd=118.5 ps=118.5
xsw_drv_full ibdrv full_n drv_full vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* back-off driver leg, 70 uA for 7 dBm at -3 dBm of drive, retuned by its width alone
xdrv_bo drv_bo pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=40.25 l=0.5 nf=4 ad=5.84 as=8.75 pd=41.4 ps=62.1
xsw_drv_bo ibdrv bo_n drv_bo vdd18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd_ibdrv ibdrv en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver gate bias, 45 uA
xgd_leg vgd pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=25 l=0.5 nf=2 ad=7.25 as=7.25 pd=51.16 ps=51.16
* A Vgs multiplier on 5 um fingers gives 1.72 x Vgs, which stands for the Vgs of M1
* plus the headroom of its sink. Retune vgd with gd_r1.
xgd_m vgd gd_g vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xgd_r1 vgd gd_g vss sky130_fd_pr__res_high_po w=0.69 l=100
xgd_r2 gd_g vss vss sky130_fd_pr__res_high_po w=0.69 l=139
* 2 pF here, the driver holds its own vgd decap
xc_vgd vgd vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* VDDPA mirror, 10 uA in 10/1
xppa_ref pbpa pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcas reference stack, 20 uA
xcas_feed cas_top pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* thick replica at 2.5 uA/um on a weak-inversion thin replica
xcas_thick cas_top cas_top cas_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets vcas
xcas_r cas_mid cas_low vss sky130_fd_pr__res_high_po w=0.69 l=4.5
xcas_thin cas_low cas_low vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28
* vcas follower, 90 uA in nine units
* The shift device matches one follower unit, so vcas equals cas_top.
xcas_shift cas_gate cas_gate cas_top cas_top sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_pull_0 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_1 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_2 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_3 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_4 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_5 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_6 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_7 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_pull_8 vcas pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcas_fol_0 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_1 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_2 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_3 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_4 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_5 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_6 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_7 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcas_fol_8 vss cas_gate vcas vcas sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* vcasd reference stack, 20 uA
xcasd_feed casd_top pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* thick replica at 2.5 uA/um on a weak-inversion thin replica
xcasd_thick casd_top casd_top casd_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets vcasd
xcasd_r casd_mid casd_low vss sky130_fd_pr__res_high_po w=0.69 l=109
xcasd_thin casd_low casd_low vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
* vcasd follower, 90 uA in nine units
* The shift device matches one follower unit, so vcasd equals casd_top.
xcasd_shift casd_gate casd_gate casd_top casd_top sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_pull_0 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_1 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_2 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_3 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_4 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_5 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_6 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_7 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_pull_8 vcasd pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasd_fol_0 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_1 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_2 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_3 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_4 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_5 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_6 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_7 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xcasd_fol_8 vss casd_gate vcasd vcasd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

.ends bpa_bias
