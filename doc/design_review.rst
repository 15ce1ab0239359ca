Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. A second reading of the plan added cases S1 to S4. R10 to R12 came
from the first whole circuit at tt, R13 to R17 from a review of the ground split, R18 from
the first records at the corners, and R19 to R25 and the lesser points L1 to L3 from a review
of the drawn core; O1 to O3 came from the runs over the whole operating range and the views
that a user of the IP needs, O4 from power-up of the sequencer and O5 from enabling the
amplifier with the carrier on. Each row gives the failing case, its severity, the fix taken and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 34 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Full mode at 6 dBm: the driver is 20 dB into compression, drvo swings to the rails and
       the output gates see 2.0 to 2.25 V of Vgs or Vgd.
     - high
     - 50 ohm res_high_po termination at the M1 gate, a current sink that fixes the driver's
       mean current, a 175 ohm drvo shunt, coupling caps sized for about 0.9 V on the gates.
     - pout prints drvo_pk_v, m1_vgs_pk_v, idrv_ma and the worst device beside vox_thin_v.
       The drive sweep to 7 dBm at ff_cold and ss_hot is in the corner tables (Full-mode drive
       sweep).
   * - R2
     - A switch on gB conducts below ground and detunes the interstage.
     - high
     - No device on gA or gB. MB is turned off by vgb = 0 V behind RB, released about 10 ns
       after the driver current falls.
     - pout prints gb_min_v and gb_shift_mv, backoff prints gb_peak_v, and the project row
       oxide_thin_edges holds modestep.vox_thin_v.
   * - R3
     - Back-off at 6 dBm drive lands above the self-test window.
     - high
     - The driver's saturated output follows the mode through its current (100 uA and
       70 uA of ibdrv). The thresholds are placed from the readings.
     - backoff prints pout_6dbm_dbm and drvo_6dbm_v, top prints both readings. The
       four-corner table is in the corner tables (Self-test readings and thresholds).
   * - R4
     - vcas is switched by EN and is still low when the sequencer samples.
     - high
     - vcas and vcasd are always up, and EN and MODE act only on vga, vgb and ibdrv. The
       sequencer waits 6 clocks a step behind its two-flop synchroniser.
     - top prints vcas and vcasd at each sample instant and the settle time of CLO and CHI.
       seqbench checks against the model that each step lasts 6 clocks and that CLO and CHI
       have settled when they are sampled.
   * - R5
     - The thresholds follow res_high_po while the reading does not.
     - high
     - Thresholds are IREF currents in res_high_po, one resistor each, to be re-placed from the
       four-corner table.
     - top prints the readings in dBm and the threshold drops, cmp prints the trip points. The
       runs at 0.9 and 1.1 of nominal IREF are in the corner tables (Self-test readings and
       thresholds).
   * - R6
     - The back-off DC budget does not close, and a code-following back-off current raises iq.
     - high
     - Back-off class-A current fixed at 2.4 mA by its own leg. Driver 3.1 mA, bias 0.6 mA.
     - backoff prints stage, driver and bias currents, iq runs code 15 (row
       iq_backoff_code15), and the planted fault dac_bit3_gated_by_en.
   * - R7
     - The 38 to 45 ohm load line has no margin at 3.0 V.
     - medium
     - The drain load is 45 ohm with a second-harmonic trap on the board, chosen from 3.0 V
       runs, and the choke drop is counted.
     - pout prints vdrain_dc_v, vdrain_min_v and choke_drop_v.
   * - R8
     - CI time has no budget.
     - medium
     - Each bench has a run budget and a chosen step.
     - CI prints its wall time. tests/test_timestep.py compares pout at 6 ps and 3 ps. The
       self-test bench's loose tolerances were compared once with the defaults at tt and moved
       no figure by more than 0.05 dB (design notes, Records and time steps). pout, backoff and
       top run over their budgets.
   * - R9
     - The low threshold is as small as the comparator's offset.
     - medium
     - The low threshold is 63 mV of reading at 3 dBm. The input devices are 70 um2 and the
       hysteresis is below 3%.
     - cmp prints the trip points, and the rows cmp_hysteresis_lo and cmp_hysteresis_hi run
       8 mismatch samples.
   * - S1
     - Oxide stress at the mode edges and with EN low is never checked.
     - high
     - vgd stays up with EN low, and vgb falls about 10 ns after the driver current.
     - modestep reports vox_thin_v over both edges and EN low (row oxide_thin_edges).
   * - S2
     - The detector is never checked in back-off, where the output has more second harmonic.
     - medium
     - A back-off point at 7 dBm is added to the detector bench and read by the same law.
     - detector prints err_backoff_db, which enters err_db.
   * - S3
     - 50 pF of tester load on VDET makes the OFF step fail good parts.
     - high
     - The comparator senses the hold nodes, and each pin sits behind 1 Mohm. The board holds
       50 pF on each pin, and top starts from full-mode transmission.
     - top.
   * - S4
     - No bench exercises the class-A bits or checks stability away from code 8.
     - medium
     - The bias bench sweeps codes 0, 1, 2, 4, 8 and 15, and stab runs codes 0, 8 and 15.
     - row dac_steps, and mu_full as the least of the three codes.
   * - R10
     - The output current returned through the driver's ground bond, so mu was 0.39 at tt in
       full mode.
     - high
     - VSSPA pin with its own 0.15 nH bond for bpa_out, the RFOUT pad and drain bus shielded to
       it, a 10 ohm substrate link between the grounds in the assembly.
     - stab at every corner, codes 0, 8 and 15 in both modes (mu_full, mu_backoff). The
       robustness row mu_robust misses (0.77 at ss_cold) and stays pending.
   * - R11
     - 25 dB of small-signal gain left no stability margin.
     - high
     - M1 narrowed to 60 um (the sink sets the large-signal current), MB standby at 0.4 mA, a
       300 ohm drvo shunt with a 6 nH coil tuned below the band. Band gain 19.1 dB at ss_hot,
       21.0 at ff_cold and 21.2 at ss_cold.
     - stab prints gain_min_db and gain_max_db in both modes beside every mu figure.
   * - R12
     - The pout record was still rising at its end.
     - medium
     - The change still to come is extrapolated from three windows of 10 whole cycles. pout runs
       120 ns, the back-off levels 45 ns each.
     - rows pout_settled, pout_current_settled, backoff_settled and backoff_current_settled;
       detector_settled and det_error_settled run on the detsettle bench with 200 ns levels at
       the four corners. tests/test_settling.py.
   * - R13
     - Extraction would short the grounds, and the link is lower when cold.
     - high
     - bpa_out is drawn inside the substrate-cut marker (81/53) with its own taps. The link has
       tc1 = 5.32e-3, about 7.5 ohm at -20 C.
     - stab at ss_cold and ff_cold on the extracted bpa_drv, bpa_out and bpa_bias, and
       mu_robust (pending). LVS of bpa_out matches with the marker in signoff/bpa_out.toml.
   * - R14
     - A slope over part of a cycle called a moving record settled.
     - medium
     - Windows of exactly 10 cycles, three of them, and a limit on the extrapolated change.
     - tests/test_settling.py, with approaches in both directions and a record too short.
   * - R15
     - A divider on VSSPA would read the bond's bounce.
     - medium
     - The divider stays on VSS with the follower.
     - detector at every corner with 16 samples, and stab.
   * - R16
     - The vcas follower on VSS rectifies the difference between the grounds.
     - medium
     - 1.5 kohm of res_high_po between the follower and MC's decap on VSSPA.
     - pout prints vcas_shift_mv beside vox_thin_v.
   * - R17
     - An ESD event between the grounds crosses thin oxides.
     - medium
     - None in the core. VSS and VSSPA are joined on the board, and the pad ring clamps them.
     - Not covered by a bench. The datasheet states the rule.
   * - R18
     - The detector bench did not span 7 to 17 dBm at the corners.
     - high
     - Full-mode levels at -22, -14, -6 and 6 dBm and back-off levels at -12, -4 and 6 dBm,
       judged at the levels inside 7 to 17 dBm and interpolated at the ends, and the post fails
       when a run's levels miss the range.
     - detector prints pout_judged_low_dbm and pout_judged_high_dbm.
       tests/test_detector_range.py.
   * - R19
     - The gate feeds of the drawn output stage and driver are not simulated: full mode at
       ss_hot falls from 17.68 to 13.57 dBm with the drawn feeds' resistance.
     - high
     - layout/gate_feeds.py computes each RF gate feed's resistance from the geometry that
       the layout files of bpa_drv and bpa_out record as they draw, with the kit's sheet and contact resistances,
       and writes it into the merged netlists. The gate bars are fed from both ends and the
       lines widened.
     - `make extracted` prints every feed. Every bench of signoff/birange_pa.toml runs on the
       merged netlists with the resistors (pout, backoff and stab at every corner).
   * - R20
     - The substrate link between VSS and VSSPA is a typed number, and the real value could
       lie a decade either side.
     - high
     - A VSSPA tap ring around bpa_out inside its cut and a VSS tap ring around bpa_drv, the
       blocks 20 um apart (BLOCK_SPACE), with a hand estimate of the link from that geometry in
       the design notes (a few ohm to about 600 ohm). The design is made stable for every link
       from 1 ohm to open.
     - DRC and LVS of bpa_drv and bpa_out (signoff/bpa_drv.toml, signoff/bpa_out.toml) on the
       drawn rings. stab prints the least mu for each link of 1, 3, 10, 30, 100 and 1000 ohm and
       open, on each package, at every corner.
   * - R21
     - MC's gate impedance is set partly by wiring that is not simulated.
     - high
     - MC's gate bars fed from both ends, its decap returned to the VSSPA bus beside MC, and the
       feed and return resistances simulated. The decap stays 12.5 pF, which the robust runs
       accept.
     - `make extracted` prints MC's feed and return; stab prints the largest abs(S11) and
       abs(S22) over every package and link (s11_max, s22_max).
   * - R22
     - With every package inductance raised by half and the link halved, mu is 0.711 at
       ss_cold, and into a shorted line the amplifier oscillates.
     - high
     - Four downbonds on each ground, drawn one by one with their mutual coupling, in pairs on
       four edges (design notes, Ground bonds drawn one by one). The datasheet states the
       largest ground inductance that the IP takes.
     - rows mu_robust and mu_margin at the four corners and mu_robust_cold_high_supply and
       mu_margin_cold_high_supply at ss_cold with 3.6 V, the package at 0.5 and 1.5 times
       nominal and every link from 1 ohm to open; row ring_decays (osc bench) at eight line
       lengths at ss_cold.
   * - R25
     - No load other than 50 ohm is simulated.
     - medium
     - A vswr bench: VSWR 3:1 and 10:1 at eight phases, full mode at 6 dBm drive.
     - rows vswr3_oxide_thin, vswr3_mc_vgs, vswr3_mc_vds, vswr3_spur and the vswr10 rows at
       ff_cold.
   * - R23
     - The class-A replica that sets vga is not drawn like MA (no dummies, its own diffusion
       ends), so length-of-diffusion and proximity shifts set a ratio error.
     - medium
     - The replica is one eight-finger period of MA's row (2.5 um fingers, l = 0.15, MA's strip
       width, pitch and shared diffusion) with the MB positions as dummies and an end dummy on
       each side.
     - rows iq_backoff and iq_backoff_code15 at tt and dac_steps (bias bench, class-A step
       error) at every corner, and the block row dac_steps of signoff/bpa_bias.toml, on the
       extracted blocks.
   * - R24
     - Current density is not checked against the kit's figures.
     - medium
     - Each RF strip and cut is recorded as drawn with the share of the full-mode current that
       crosses it, and judged against the average and RMS figures of the kit's technology LEF.
       The class-A/B straps got a third via a strip, M1's strips were widened and drvo's pin
       widened to 4.2 um (design notes, Current density).
     - `make layout` runs layout/current_density.py, which prints every strip and each block's
       worst ratio (42% in bpa_out, 39% in bpa_drv) and fails above the figure.
   * - L1
     - The MIM capacitor at drvo may be counted twice in the merged netlist.
     - low
     - Checked against the drawn plates: Magic reports each MIM's plate overlap inside capm as
       wiring capacitance (189 fF of the 204 fF between drvo and ga). signoff takes a netlist
       with it removed for no extraction, so it stays, and the item is open in signoff/pending
       (mim_plates_counted_twice).
     - layout/merge_fingers.py prints each pair's share on every `make extracted`.
   * - L2
     - The DAC's reference device is 5.2 um of one finger while its units are 5.46 um.
     - low
     - The reference is one DAC unit (5.46 um), drawn among the units; its sink is 21/20 of
       the others, so each unit carries the reference's current and a code step stays 1 mA.
     - row dac_steps (bias bench) at every corner and the block row dac_steps of
       signoff/bpa_bias.toml.
   * - L3
     - bpa_out's substrate node is tied to the board's ground beyond both bonds.
     - low
     - layout/merge_fingers.py ties it to the cell's own ground (VSSPA).
     - every amplifier bench on the merged netlists.
   * - O1
     - Back-off PAE at 7 dBm falls under 8% at the hot crossings with low resistors (7.84% at ss,
       85 C, 3.0 V; 6.95% at ss, 85 C, 3.6 V; 7.44% at ff, 85 C, 3.6 V), and under 9% at three
       of the four corners.
     - high
     - None taken yet. Three tries (a larger back-off driver leg, that leg from IREF, a larger
       back-off class-A leg) are recorded in the design notes (Back-off PAE with one point of
       margin); each raised the back-off level at the self-test's drive into the high
       threshold's margin or lost at the low-resistor crossing. The project row
       pae_backoff_margin (9%) and the crossings stay in signoff/pending.
     - `make crossings` at 07babbe (corner tables, Crossings), every row of the amplifier at the
       eight crossings; rows pae_backoff and pae_backoff_margin at the four corners in CI.
   * - O2
     - The drawn detector's unit capacitors put more of the drain swing into VSS, and the least
       mu above 0.5 GHz at ss_cold with 3.6 V fell to 1.047 against the project margin of 1.05.
     - medium
     - MB's standby current halved to 0.2 mA (the class-B replica's leg at 44 uA): 1.053, with
       full-mode output at ss_hot 17.64 dBm.
     - row mu_margin_cold_high_supply (stab at ss_cold with 3.6 V and 1.89 V) in CI.
   * - O3
     - An SoC team has no abstract of the drawn blocks and no small-signal view of the IP.
     - low
     - `make lef` writes a LEF abstract of each drawn block (layout/write_lef.py) and `make views`
       writes Touchstone files per corner, mode and code with the model's parameters per corner
       (benches/views.py).
     - the lef check of each block's configuration in CI; `make views` at e908375 (24 Touchstone
       files and 4 parameter files, each read back), tests/test_write_lef.py and
       tests/test_views.py.
   * - O4
     - The sequencer wakes in FULL with step_en high, TEST and EN low, CLK stopped: the amplifier
       is enabled against its pin until clocks clear the state.
     - low
     - TEST low selects the pins by itself.
     - row seq_wake in CI.
   * - O5
     - EN rises in back-off with the drive on: the driver starts before MA pulls X down, and MB's
       Vgd reaches 1.98 V.
     - medium
     - The driver waits for MA at 0.7 mA (a one-finger copy); the base leg speeds vga meanwhile.
     - row oxide_thin_en_rise in CI.
