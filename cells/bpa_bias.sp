* bpa_bias mirror bias network
.subckt bpa_bias iref en mode b3 b2 b1 b0 vga vgb vgd vcas vcasd ibdrv vbn vbp vddpa vdd18 vss

* reference input
* two 4/4 fingers, 0.78 V on the pin at ss_cold
xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* reference sinks, 10 uA each, same device as xref
* L is 4 um to halve their loss to drain voltage. xsink_p18 sets the DAC's scale
* and sits 0.3 V below the pin at ss_cold.
* xsink_p18 has 4.2 um fingers and sinks about 10.5 uA, so the reference, one DAC
* unit device, sets pb18 near where the 5.2 um reference set it at 10 uA. A unit then
* carries the reference's own current, and a code step is 1 mA in MA. With 10 uA in
* the reference the code 15 step came out 0.77 mA short and missed the class-A step row.
xsink_p18 pb18 iref vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=4 nf=2 ad=1.218 as=2.436 pd=8.98 ps=17.96
xsink_vbp vbp iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink_ppa sink_ppa_c npt vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink_cas cas_gate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsink_casd sink_casd_c iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* one finger, 5 uA for the cascode gate
xsink_pcas pb18_cas iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Thick cascodes with their gates on vdd18 keep these thin sinks under 1 V of drain,
* because pbpa and casd_gate sit well above 1.8 V.
xcasc_ppa pbpa vdd18 sink_ppa_c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcasc_casd casd_gate vdd18 sink_casd_c vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vbp line, 4/2 diode at 10 uA
xvbp vbp vbp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vdd18 mirror, 10 uA in one DAC unit device
* The reference runs through a cascode and an always-on switch like those of the
* legs, sized for 10 uA at the legs' density, so its drain sits at their drain
* voltage at any corner and code. A bare diode would sit about 0.8 V lower.
* It is drawn in the DAC's diffusion at the units' width, and an off dummy closes
* its drain strip as a unit's second finger would.
xp18_ref p18_drain pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xp18_dummy p18_drain vdd18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xcasc_p18 p18_switch pb18_cas p18_drain vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_p18 pb18 vss p18_switch vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate, pb18 less about 0.12 V
* A copy of the reference diode at half current, less 38 kohm, places it so that
* the 0.65 V from vdd18 to vga at code 15, ss_hot, leaves unit and cascode at
* least 0.1 V above saturation each.
xpcas_ref pcas_top pcas_top vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xpcas_r pcas_top pb18_cas vss sky130_fd_pr__res_high_po w=0.69 l=80

* vbn line, 2/2 diode at 10 uA from a copy of the reference and its cascode
xvbn_leg vbn_drain pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcasc_vbn vbn pb18_cas vbn_drain vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT reference, 10 uA at 27 C
* A copy of IREF in pt_a against four times the width in pt_b puts n kT/q ln 4
* across pt_r, so the current is PTAT over a res_high_po. The driver legs and the
* cascode stacks take it, so the drvo swing (on res_high_po Rd) and the vcas offset
* do not follow the resistor corner, and both grow at 85 C where the stage is weak.
xpt_leg pt_drain pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcasc_pt pt_a pb18_cas pt_drain vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpt_a pt_a pt_a vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpt_b_0 ppt pt_a pt_s vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpt_b_1 ppt pt_a pt_s vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpt_b_2 ppt pt_a pt_s vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpt_b_3 ppt pt_a pt_s vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=7.25 pd=42.32 ps=52.9
xpt_r pt_s vss vss sky130_fd_pr__res_high_po w=0.69 l=9.8
* ppt reference, the load of pt_b, built like the pb18 reference so the legs see its drain voltage
xppt_ref ppt_drain ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcasc_ppt ppt_switch pb18_cas ppt_drain vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsw_ppt ppt vss ppt_switch vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* npt, an nfet diode like xref carrying the PTAT current for the VDDPA sinks
xnpt_leg npt_drain ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.2 l=0.5 nf=1 ad=1.508 as=1.508 pd=10.98 ps=10.98
xcasc_npt npt pb18_cas npt_drain vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnpt npt npt vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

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

* class-B release and driver delay, 48 kohm and 0.25 pF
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

* class-A DAC, one unit of two 5.46/0.5 devices (about 20 uA) per mA of MA
* A unit is two separate devices close to the reference's width, because the kit
* scales its corner shift of the threshold with the width of the whole instance.
* Each leg here and below has a cascode on pb18_cas ahead of its switch, one 4/0.15
* finger per 10 uA, so the mirror drains hold still while vga moves with the code.
* Series switches get 4 um per unit.
* base: 4 units
xdac_base_0 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_base_1 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_base_2 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_base_3 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_base_4 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_base_5 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_base_6 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_base_7 dac_base pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xcasc_base sw_base pb18_cas dac_base vdd18 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsw_base vga base_n sw_base vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* bit0: 1 unit
xdac_bit0_0 dac_bit0 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit0_1 dac_bit0 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xcasc_bit0 sw_bit0 pb18_cas dac_bit0 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xsw_bit0 vga bit0_n sw_bit0 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit1: 2 units
xdac_bit1_0 dac_bit1 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit1_1 dac_bit1 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit1_2 dac_bit1 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit1_3 dac_bit1 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xcasc_bit1 sw_bit1 pb18_cas dac_bit1 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xsw_bit1 vga bit1_n sw_bit1 vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* bit2: 4 units
xdac_bit2_0 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit2_1 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit2_2 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit2_3 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit2_4 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit2_5 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit2_6 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit2_7 dac_bit2 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xcasc_bit2 sw_bit2 pb18_cas dac_bit2 vdd18 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xsw_bit2 vga bit2_n sw_bit2 vdd18 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* bit3: 8 units
xdac_bit3_0 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_1 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_2 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_3 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_4 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_5 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_6 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_7 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_8 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_9 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_10 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_11 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_12 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_13 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_14 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xdac_bit3_15 dac_bit3 pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=5.46 l=0.5 nf=1 ad=1.583 as=1.583 pd=11.5 ps=11.5
xcasc_bit3 sw_bit3 pb18_cas dac_bit3 vdd18 sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
xsw_bit3 vga bit3_n sw_bit3 vdd18 sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* back-off class-A leg, 40 uA for 2.0 mA, retuned by its width alone
* The low end of the back-off range keeps MA nearest class B at 7 dBm.
xdac_bo dac_bo pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=22.7 l=0.5 nf=3 ad=4.388 as=4.388 pd=31.23 ps=31.23
xcasc_bo sw_bo pb18_cas dac_bo vdd18 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xsw_bo vga bo_n sw_bo vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* class-A replica
* two 2.5 um fingers of MA (1/48) keep the back-off replica under 50 uA
* They are drawn as a slice of MA's row, with dummies in place of the MB fingers, so
* each finger shares both strips at MA's pitch and the diffusion around it matches MA's.
* The two dummies on the drain strips are off on vss and add only their leakage.
xrep_a rep_x vga vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrep_a_dummy rep_x vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cascode near the density of MC
* Its gate sits 2.9% of VDDPA - vcas above vcas, which makes up the DIBL it loses
* against MC with 2 V less drain and follows VDDPA as that DIBL does.
xrep_casc vga vcas_rep rep_x vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=5 ad=14.5 as=14.5 pd=102.9 ps=102.9
xrep_div_hi vddpa vcas_rep vss sky130_fd_pr__res_high_po w=0.35 l=720
xrep_div_lo vcas_rep vcas vss sky130_fd_pr__res_high_po w=0.35 l=20
* Keep the vga decap at 1 pF. More slows gA, which settles through RA and CcA.
xpd_vga vga en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_vga vga vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* class-B replica, 44 uA for 0.2 mA in MB
* A low standby current trims full-mode small-signal gain, which is stability margin.
* At 0.4 mA the least mu above 0.5 GHz with the package at 1.5 times and a 1 ohm link
* was 1.047 at ss_cold with 3.6 V on the drawn detector.
xgb_leg gb_leg pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=28.35 l=0.5 nf=6 ad=4.111 as=5.481 pd=30.09 ps=40.12
xcasc_gb sw_gb pb18_cas gb_leg vdd18 sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
xsw_gb vgb gb_off sw_gb vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 64 fingers of 2.5 um as in MB, 1/4.5 of MB, keep the leg small and the vgb rise fast
xrep_b vgb vgb vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=64 ad=23.2 as=23.93 pd=178.6 ps=184.1
* weak pull-down, 20 ns release with the 1 pF decap and RB, CcB
xpd_vgb vgb gb_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_vgb vgb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* driver current, 80 uA in full mode
xdrv_full drv_full ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=48.4 l=0.5 nf=5 ad=8.422 as=8.422 pd=59.56 ps=59.56
xcasc_drv_full sw_drv_full pb18_cas drv_full vdd18 sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
xsw_drv_full ibdrv fd_n sw_drv_full vdd18 sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* back-off driver leg, 45 uA, retuned by its width alone
* It sets where the back-off output saturates, just above 7 dBm.
xdrv_bo drv_bo ppt vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=27.1 l=0.5 nf=4 ad=3.93 as=5.895 pd=27.87 ps=41.8
xcasc_drv_bo sw_drv_bo pb18_cas drv_bo vdd18 sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32
xsw_drv_bo ibdrv bod_n sw_drv_bo vdd18 sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* driver leg select
* The full-mode leg takes over only when the delayed copy of full has risen too,
* so the drive grows after gB's bias has followed vgb up. Its release is immediate.
* The back-off leg waits for rdy, so that with the carrier on at EN the drive
* grows only after MA conducts and has pulled X down from its idle level near
* vcas less a threshold. Driven earlier, gB swings below ground under a high X.
xfd_p1 fd_n full vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfd_p2 fd_n dly vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfd_n1 fd_n full fd_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfd_n2 fd_s dly vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbod_p1 bod_n rdy vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbod_p2 bod_n fd_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbod_n1 bod_n rdy bod_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbod_n2 bod_s fd_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* class-A ready, one MA finger against about 6 uA
* rdy rises once MA carries 0.63 to 0.74 mA over the corners, under a third of its
* back-off current, because the finger follows vga as MA does.
xrdy_rep rdy_n vga vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrdy_pull rdy_n pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2.73 l=0.5 nf=1 ad=0.79 as=0.79 pd=6.3 ps=6.3
xinv_rdy_p rdy rdy_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv_rdy_n rdy rdy_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* base leg select, full mode or back-off until rdy
* The base leg joins the back-off leg while vga comes up from EN, so the drive
* starts sooner than on the back-off leg's 40 uA alone.
xbase_p1 base_ps full vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbase_p2 base_n en base_ps vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbase_p3 base_n rdy_n base_ps vdd18 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbase_n1 base_n full vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbase_n2 base_n en base_ns vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbase_n3 base_ns rdy_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_ibdrv ibdrv en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* driver gate bias, 45 uA
* This leg has no cascode, because vgd reaches 1.21 V at ss_cold.
xgd_leg vgd pb18 vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=23.7 l=0.5 nf=2 ad=3.436 as=6.873 pd=24.28 ps=48.56
* A Vgs multiplier on 5 um fingers gives 1.94 x Vgs, which stands for the Vgs of the
* narrow M1 plus the headroom of its sink. Retune vgd with gd_r1.
xgd_m vgd gd_g vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xgd_r1 vgd gd_g vss sky130_fd_pr__res_high_po w=0.69 l=130
xgd_r2 gd_g vss vss sky130_fd_pr__res_high_po w=0.69 l=139
* 2 pF here, the driver holds its own vgd decap
xc_vgd vgd vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* VDDPA mirror, 10 uA in 10/1
xppa_ref pbpa pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* vcas reference stack, 20 uA
xcas_feed cas_top pbpa vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* thick replica at 2.5 uA/um on a weak-inversion thin replica
xcas_thick cas_top cas_top cas_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets vcas near 2.4 V
* X then rests near 1.3 V, so MC still passes the current peaks at 85 C without
* pulling MA and MB into triode.
xcas_r cas_mid cas_low vss sky130_fd_pr__res_high_po w=0.69 l=90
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
