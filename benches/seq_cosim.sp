* bpa_seq co-simulation wrapper

* The buffers are kit cells and simulate with the kit models that the calling deck loads.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt bpa_seq_cosim clk test en_pin mode_pin clo chi en_pa mode_pa pass result2 result1 result0 vdd18 vss

* input bridges
ain [%vd(clk vss) %vd(test vss) %vd(en_pin vss) %vd(mode_pin vss) %vd(clo vss) %vd(chi vss)]
+ [clk_d test_d en_d mode_d clo_d chi_d] seq_in
.model seq_in adc_bridge (in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p)

* sequencer RTL in Icarus
* Build the vvp with make rtl before the deck runs. signoff copies it into the run folder.
aseq [clk_d test_d en_d mode_d clo_d chi_d] [en_q mode_q pass_q result2_q result1_q result0_q] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bpa_seq.vvp"] delay=100p

* output bridges
aout [en_q mode_q pass_q result2_q result1_q result0_q]
+ [%vd(en_b vss) %vd(mode_b vss) %vd(pass_b vss) %vd(result2_b vss) %vd(result1_b vss) %vd(result0_b vss)] seq_out
.model seq_out dac_bridge (out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=200p t_fall=200p)

* output drivers
xbuf_en    en_b      vss vss vdd18 vdd18 en_pa   sky130_fd_sc_hd__buf_2
xbuf_mode  mode_b    vss vss vdd18 vdd18 mode_pa sky130_fd_sc_hd__buf_2
xbuf_pass  pass_b    vss vss vdd18 vdd18 pass    sky130_fd_sc_hd__buf_2
xbuf_r2    result2_b vss vss vdd18 vdd18 result2 sky130_fd_sc_hd__buf_2
xbuf_r1    result1_b vss vss vdd18 vdd18 result1 sky130_fd_sc_hd__buf_2
xbuf_r0    result0_b vss vss vdd18 vdd18 result0 sky130_fd_sc_hd__buf_2

.ends bpa_seq_cosim
