Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. A second reading of the plan added cases S1 to S4. Each row gives
the failing case, its severity, the fix taken and the run that covers it.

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
       The sweep to 7 dBm at ff_cold and ss_hot has not been run yet.
   * - R2
     - A switch on gB conducts below ground and detunes the interstage.
     - high
     - No device on gA or gB. MB is turned off by vgb = 0 V behind RB, released about 10 ns
       after the driver current falls.
     - pout prints gb_min_v and gb_shift_mv, backoff prints mb_id_ma, and the project row
       oxide_thin_edges holds modestep.vox_thin_v.
   * - R3
     - Back-off at 6 dBm drive lands above the self-test window.
     - high
     - The driver's saturated output follows the mode through its current (100 uA and
       70 uA of ibdrv). The thresholds are placed from the readings.
     - backoff prints pout_6dbm_dbm and drvo_6dbm_v, top prints both readings. The
       four-corner table is not made yet.
   * - R4
     - vcas is switched by EN and is still low when the sequencer samples.
     - high
     - vcas and vcasd are always up, and EN and MODE act only on vga, vgb and ibdrv. The
       sequencer waits 6 clocks a step behind its two-flop synchroniser.
     - top prints vcas and vcasd at each sample instant and the settle time of CLO and CHI.
   * - R5
     - The thresholds follow res_high_po while the reading does not.
     - high
     - Thresholds are IREF currents in res_high_po, one resistor each, to be re-placed from the
       four-corner table.
     - top prints the readings in dBm and the threshold drops, cmp prints the trip points. The
       IREF runs at 0.9 and 1.1 of nominal have not been made.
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
     - CI prints its wall time. The top bench takes about 220 s at tt, above its 120 s
       budget, and the half-step comparison case is not written yet.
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
