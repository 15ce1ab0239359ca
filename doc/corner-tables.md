# Corner tables

These tables were made outside CI. They record how the self-test thresholds were placed, how
far the full-mode drive can go, and how the amplifier behaves at the crossings of the
specification's ranges that the locked corners do not cover. The first two come from the
schematic before the blocks were drawn. `make crossings` writes the Crossings section from runs
on the extracted drawn blocks.

## Self-test readings and thresholds

The readings are V(vhold) - V(vholdr) at the sample instant of each step of the whole-IP
self-test at 6 dBm of drive, from `signoff sim signoff/birange_pa.toml top --corner CORNER
--samples 0` and from copies of each run with IREF at 9 and 11 uA. The dBm figures use the
detector law. The trip points are the rising trip points of the 8 mismatch samples of
`signoff sim signoff/birange_pa.toml cmp --corner CORNER`, scaled with IREF by the threshold
drops that the self-test runs measured. The high threshold was re-placed after these runs,
from 88 to 114 kohm, and its trip points at tt and ff_cold were measured again with the cmp
bench; those at ss_hot and ss_cold are scaled by the resistor ratio.

| corner | IREF | back-off reading, mV (dBm) | full reading, mV (dBm) | low trip, highest, mV | high trip, mV | back-off over low, dB | high over back-off, dB | full over high, dB |
|---|---|---|---|---|---|---|---|---|
| tt | 0.9 | 192 (9.1) | 680 (18.7) | 59 | 336 to 354 | 10.2 | 4.8 | 5.7 |
| tt | 1.0 | 209 (9.7) | 691 (18.8) | 65 | 369 to 389 | 10.1 | 5.0 | 5.0 |
| tt | 1.1 | 224 (10.2) | 699 (18.9) | 72 | 402 to 424 | 9.9 | 5.1 | 4.3 |
| ss_hot | 0.9 | 172 (8.3) | 610 (17.8) | 68 | 389 to 408 | 8.0 | 7.1 | 3.5 |
| ss_hot | 1.0 | 186 (8.9) | 620 (17.9) | 75 | 428 to 449 | 7.9 | 7.2 | 2.8 |
| ss_hot | 1.1 | 200 (9.4) | 625 (18.0) | 82 | 465 to 488 | 7.7 | 7.4 | 2.1 |
| ss_cold | 0.9 | 190 (9.0) | 669 (18.6) | 64 | 362 to 382 | 9.5 | 5.6 | 4.9 |
| ss_cold | 1.0 | 204 (9.5) | 676 (18.7) | 70 | 397 to 419 | 9.3 | 5.8 | 4.2 |
| ss_cold | 1.1 | 216 (9.9) | 681 (18.7) | 77 | 430 to 455 | 9.0 | 6.0 | 3.5 |
| ff_cold | 0.9 | 224 (10.2) | 720 (19.2) | 51 | 286 to 304 | 12.9 | 2.1 | 7.5 |
| ff_cold | 1.0 | 241 (10.7) | 734 (19.3) | 56 | 315 to 334 | 12.6 | 2.3 | 6.8 |
| ff_cold | 1.1 | 256 (11.1) | 742 (19.4) | 62 | 343 to 364 | 12.4 | 2.5 | 6.2 |

The high threshold sits midway in dB between the highest back-off reading (ff_cold, IREF
high) and the lowest full reading (ss_hot, IREF low), so the least margin is 2.1 dB on each
side, under the 2.5 dB of the plan. The back-off output at 6 dBm of drive is 8.3 to 11.1 dBm,
above the plan's 7 dBm within 2 dB, because the back-off driver current is PTAT. The detector's
own error is not added to these margins. With the earlier 88 kohm resistor the high margin
over the back-off reading was -0.17 dB at ff_cold with IREF high, where a good part would have
failed its self-test.

## Full-mode drive sweep

From `signoff sim signoff/birange_pa.toml drivesweep --corner CORNER`: a staircase of
available input from 0 to 7 dBm in full mode at code 8, with the largest abs(Vgs) or abs(Vgd)
of the thin-oxide RF devices over each level.

| drive, dBm | ff_cold output, dBm | ff_cold thin oxide, V | ss_hot output, dBm | ss_hot thin oxide, V |
|---|---|---|---|---|
| 0 | 18.12 | 1.334 | 16.85 | 1.515 |
| 2 | 18.85 | 1.371 | 17.42 | 1.580 |
| 4 | 19.33 | 1.422 | 17.78 | 1.648 |
| 6 | 19.66 | 1.475 | 17.99 | 1.712 |
| 7 | 19.78 | 1.475 | 18.05 | 1.714 |

The worst device is MA's Vgs, except MB's Vgd at 7 dBm at ff_cold. The thick-oxide Vgs stays
under 1.74 V.

## Crossings

The locked corners pair ss devices with high resistors and capacitors and ff devices with low
ones. The specification's range (ss to ff, -20 to 85 C, VDDPA 3.0 to 3.6 V with vdd18 from 1.71
to 1.89 V, resistors and capacitors high or low) also holds the crossings below. You can run a
part of them with `make crossings CROSSINGS="ss_85_3v0_rlo" CROSSING_BENCHES="backoff pout"`,
which rewrites this section for that part.

| crossing | process | VDDPA, V | vdd18, V | temperature, C | resistors and capacitors | what it probes |
|---|---|---|---|---|---|---|
| ss_m20_3v6_rhi | ss | 3.6 | 1.89 | -20 | high | slow and cold at the high supply, for gain and mu |
| ss_m20_3v0_rlo | ss | 3.0 | 1.71 | -20 | low | slow and cold with the passives against the devices |
| ss_85_3v0_rlo | ss | 3.0 | 1.71 | 85 | low | slow and hot with the passives against the devices, for back-off gain and output |
| ss_85_3v6_rlo | ss | 3.6 | 1.89 | 85 | low | the same at the high supply, for back-off PAE |
| ff_85_3v0_rlo | ff | 3.0 | 1.71 | 85 | low | fast and hot at the low supply |
| ff_85_3v0_rhi | ff | 3.0 | 1.71 | 85 | high | the same with the passives against the devices |
| ff_m20_3v6_rhi | ff | 3.6 | 1.89 | -20 | high | fast and cold with the passives against the devices, for the most gain and mu |
| ff_85_3v6_rlo | ff | 3.6 | 1.89 | 85 | low | fast and hot at the high supply, for back-off PAE |

The figures below come from `make crossings` at commit 64efa61. It runs `signoff sim
build/crossings/birange_pa.toml BENCH --corner CROSSING --samples 0` for each of the benches
top, vswr, osc, stab, pout, backoff, modestep, enrise, detector, detsettle, iq, bias and cmp at
each crossing, on the extracted layout of the five drawn blocks (bpa_drv, bpa_out, bpa_bias,
bpa_det and bpa_cmp) with no mismatch samples. Each cell is the worst figure of the row at that
crossing with signoff's verdict, both read from the run's spec/table.md.

| row | limit | unit | ss_m20_3v6_rhi | ss_m20_3v0_rlo | ss_85_3v0_rlo | ss_85_3v6_rlo | ff_85_3v0_rlo | ff_85_3v0_rhi | ff_m20_3v6_rhi | ff_85_3v6_rlo |
|---|---|---|---|---|---|---|---|---|---|---|
| pout_full | at least 17 | dBm | 19.735 met | 18.487 met | 17.569 met | 18.808 met | 17.518 met | 17.645 met | 19.682 met | 18.726 met |
| pae_full | at least 25 | % | 41.802 met | 40.478 met | 35.423 met | 36.322 met | 36.221 met | 36.795 met | 42.28 met | 36.771 met |
| pae_backoff | at least 8 | % | 8.7121 met | 9.7516 met | 7.838 missed | 6.9513 missed | 8.3354 met | 8.7374 met | 9.0071 met | 7.4398 missed |
| mu_full | at least 1 |  | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met |
| mu_backoff | at least 1 |  | 1.0146 met | 1.0146 met | 1.0146 met | 1.0146 met | 1.0146 met | 1.0146 met | 1.0146 met | 1.0146 met |
| mode_settle | at most 200 | ns | 76.106 met | 55.541 met | 59.243 met | 58.388 met | 53.355 met | 82.337 met | 75.2 met | 52.849 met |
| iq_backoff | at most 12 | mA | 5.0538 met | 5.395 met | 5.8285 met | 6.0092 met | 5.5892 met | 5.1547 met | 4.7831 met | 5.8262 met |
| oxide_thin | at most 1.95 | V | 1.7108 met | 1.7158 met | 1.7414 met | 1.7685 met | 1.5792 met | 1.5924 met | 1.5717 met | 1.6913 met |
| oxide_thick | at most 5.5 | V | 1.745 met | 1.7521 met | 1.7152 met | 1.7365 met | 1.5465 met | 1.5454 met | 1.5643 met | 1.5655 met |
| gain_band | at least 16 | dB | 21.023 met (stretch) | 19.129 met (stretch) | 16.651 met (stretch) | 17.121 met (stretch) | 16.737 met (stretch) | 18.09 met (stretch) | 21.919 met (stretch) | 17.472 met (stretch) |
| selftest_tt | at least 1 |  | - not measured | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic |
| selftest | at least 1 |  | - not measured | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic | 1 met on the schematic |
| oxide_thin_edges | at most 1.95 | V | 1.7552 met | 1.7491 met | 1.8582 met | 1.9902 missed | 1.7734 met | 1.7092 met | 1.6711 met | 1.9021 met |
| oxide_thin_en_rise | at most 1.95 | V | 1.7471 met | 1.7347 met | 1.8562 met | 1.9663 missed | 1.789 met | 1.7306 met | 1.6355 met | 1.8971 met |
| mu_robust | at least 1 |  | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met |
| mu_robust_cold_high_supply | at least 1 |  | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met | 1.0145 met |
| pae_backoff_margin | at least 9 | % | 8.7121 missed | 9.7516 met | 7.838 missed | 6.9513 missed | 8.3354 missed | 8.7374 missed | 9.0071 met | 7.4398 missed |
| mu_margin | at least 1.05 |  | 1.0528 met | 1.1007 met | 1.1208 met | 1.1147 met | 1.0926 met | 1.0796 met | 1.037 missed | 1.0874 met |
| mu_margin_cold_high_supply | at least 1.05 |  | 1.0528 met | 1.0872 met | 1.1147 met | 1.1147 met | 1.0874 met | 1.0747 met | 1.037 missed | 1.0874 met |
| pout_settled | at most 0.02 | dB | 0.011279 met | 0.0018837 met | 0.0040094 met | 0.0050326 met | 0.0041497 met | 0.013459 met | 0.011813 met | 0.005125 met |
| pout_current_settled | at most 0.5 | % | 0.182 met | 0.037681 met | 0.061732 met | 0.061743 met | 0.061198 met | 0.21065 met | 0.17444 met | 0.062082 met |
| backoff_settled | at most 0.02 | dB | 0.0082784 met | 0.035062 missed | 0.0091423 met | 0.0099855 met | 0.0050292 met | 0.019733 met | 0.012406 met | 0.0054142 met |
| backoff_current_settled | at most 0.5 | % | 0.081112 met | 0.23222 met | 0.30422 met | 0.30531 met | 0.036941 met | 0.19911 met | 0.12185 met | 0.03748 met |
| detector_settled | at most 0 |  | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met | 0 met |
| det_error_settled | at most 2 | dB | 0.25281 met | 0.48677 met | 1.054 met | 0.99347 met | 1.0669 met | 0.54427 met | 0.2423 met | 1.005 met |
| iq_backoff_code15 | at most 12 | mA | 5.0538 met | 5.395 met | 5.8285 met | 6.0092 met | 5.5892 met | 5.1547 met | 4.7831 met | 5.8262 met |
| dac_steps | at most 0.5 | mA | 0.2602 met | 0.14507 met | 0.18421 met | 0.36376 met | 0.13699 met | 0.17878 met | 0.1386 met | 0.22246 met |
| vswr3_oxide_thin | at most 1.95 | V | 1.7666 met | 1.7688 met | 1.7827 met | 1.8262 met | 1.626 met | - not measured | - not measured | 1.7679 met |
| vswr3_mc_vgs | at most 5.5 | V | 1.8275 met | 1.8192 met | 1.7962 met | 1.8282 met | 1.6242 met | - not measured | - not measured | 1.6532 met |
| vswr3_mc_vds | at most 10.5 | V | 5.7648 met | 4.6531 met | 4.3942 met | 5.4048 met | 4.426 met | - not measured | - not measured | 5.4343 met |
| vswr3_spur | at most -40 | dBc | -85.18 met | -86.852 met | -86.844 met | -85.721 met | -86.256 met | - not measured | - not measured | -86.988 met |
| vswr10_oxide_thin | at most 1.95 | V | 1.816 met | 1.8119 met | 1.8209 met | 1.859 met | 1.6674 met | 1.6845 met | - not measured | - not measured |
| vswr10_mc_vgs | at most 5.5 | V | 1.8663 met | 1.8491 met | 1.8371 met | 1.8778 met | 1.6653 met | 1.6592 met | - not measured | - not measured |
| vswr10_mc_vds | at most 10.5 | V | 5.9425 met | 4.8042 met | 4.5405 met | 5.5966 met | 4.5731 met | 4.6952 met | - not measured | - not measured |
| vswr10_spur | at most -40 | dBc | -81.075 met | -75.42 met | -82.635 met | -82.387 met | -79.838 met | -82.438 met | - not measured | - not measured |
| ring_decays | at most 0.1 |  | 3.5094e-08 met | 3.9589e-08 met | 6.9899e-08 met | 7.3868e-08 met | 9.2755e-08 met | 6.9615e-08 met | 5.154e-08 met | 9.4372e-08 met |

Missed: pae_backoff at ss_85_3v0_rlo, pae_backoff at ss_85_3v6_rlo, pae_backoff at
ff_85_3v6_rlo, oxide_thin_edges at ss_85_3v6_rlo, oxide_thin_en_rise at ss_85_3v6_rlo,
pae_backoff_margin at ss_m20_3v6_rhi, pae_backoff_margin at ss_85_3v0_rlo, pae_backoff_margin at
ss_85_3v6_rlo, pae_backoff_margin at ff_85_3v0_rlo, pae_backoff_margin at ff_85_3v0_rhi,
pae_backoff_margin at ff_85_3v6_rlo, mu_margin at ff_m20_3v6_rhi, mu_margin_cold_high_supply at
ff_m20_3v6_rhi and backoff_settled at ss_m20_3v0_rlo.

Not measured, because a run of the row could not be decided (the target fails on these):
selftest_tt at ss_m20_3v6_rhi, selftest at ss_m20_3v6_rhi, vswr3_oxide_thin at ff_85_3v0_rhi,
vswr3_oxide_thin at ff_m20_3v6_rhi, vswr3_mc_vgs at ff_85_3v0_rhi, vswr3_mc_vgs at
ff_m20_3v6_rhi, vswr3_mc_vds at ff_85_3v0_rhi, vswr3_mc_vds at ff_m20_3v6_rhi, vswr3_spur at
ff_85_3v0_rhi, vswr3_spur at ff_m20_3v6_rhi, vswr10_oxide_thin at ff_m20_3v6_rhi,
vswr10_oxide_thin at ff_85_3v6_rlo, vswr10_mc_vgs at ff_m20_3v6_rhi, vswr10_mc_vgs at
ff_85_3v6_rlo, vswr10_mc_vds at ff_m20_3v6_rhi, vswr10_mc_vds at ff_85_3v6_rlo, vswr10_spur at
ff_m20_3v6_rhi and vswr10_spur at ff_85_3v6_rlo.

signoff marks selftest_tt and selftest "on the schematic", because the whole-IP bench runs the
sequencer as the kit's standard cells from their SPICE netlist; the five blocks are extracted
there as in every other run.

The configuration names only some corners for iq_backoff (tt), selftest_tt (tt),
mu_robust_cold_high_supply (ss_cold), mu_margin_cold_high_supply (ss_cold), iq_backoff_code15
(tt), vswr3_oxide_thin (ff_cold), vswr3_mc_vgs (ff_cold), vswr3_mc_vds (ff_cold), vswr3_spur
(ff_cold), vswr10_oxide_thin (ff_cold), vswr10_mc_vgs (ff_cold), vswr10_mc_vds (ff_cold),
vswr10_spur (ff_cold) and ring_decays (ss_cold). `--corner` puts the crossing in place of a
row's own corners, so signoff judges these rows at every crossing, where neither the
specification nor the project asks for them.

The `at` settings of mu_robust_cold_high_supply and mu_margin_cold_high_supply replace the
crossing's own vdd and vdd18.

For oxide_thin_en_rise, vswr3_oxide_thin, vswr3_mc_vgs, vswr3_mc_vds, vswr3_spur,
vswr10_oxide_thin, vswr10_mc_vgs, vswr10_mc_vds, vswr10_spur and ring_decays the cell is the
worst over the row's `at` settings.

The detector and cmp benches ran at every crossing without a failed run, but every row they feed
needs mismatch samples, so they add no row here.

Rows with mismatch samples are left out, because the runs have none: det_error, det_error_1db,
selftest_mismatch, cmp_hysteresis_lo and cmp_hysteresis_hi.

The rows of the benches that did not run here (flow, model, seqbench, seqreset and seqwake) are
left out: model_pout, seq_bench, seq_reset, flow_routed, flow_setup, flow_hold, seq_wake and
model_det_law.

### Earlier runs

Each crossing below is a copy of a locked corner's run with its temperature, supplies or
resistor and capacitor corner changed, run with ngspice and the benches' own post scripts.

| crossing | pout, dBm | full PAE, % | back-off PAE, % | least mu, nominal package | settle, ns | thin oxide at the edges, V |
|---|---|---|---|---|---|---|
| ss, -20 C, 3.6 V and 1.89 V, R and C high | 19.82 | 41.6 | 8.87 | 1.017 (0.1 GHz) | 67 | 1.687 |
| ff, 85 C, 3.0 V and 1.71 V, R and C low | 17.08 | 33.6 | 7.27 | 1.017 (0.1 GHz) | 47 | 1.752 |
| ss, 85 C, 3.0 V and 1.71 V, R and C low | 17.75 | 36.2 | 8.39 | 1.017 (0.1 GHz) | 48 | 1.823 |
| ff, -20 C, 3.6 V and 1.89 V, R and C high | 19.72 | 41.1 | 9.17 | 1.017 (0.1 GHz) | 62 | 1.611 |

The back-off PAE at ff, 85 C and low supplies misses 8%, and stays in signoff/pending. The
bias network's crossings are in the design notes.

The same crossings on the extracted bpa_drv, bpa_out and bpa_bias (fingers merged) with the
schematics of bpa_det and bpa_cmp, after the retune to the 4.7 nH driver coil, the 3.1 nH choke
and the 360 ohm driver shunt: copies of the ss_cold, ff_cold and ss_hot runs made by
`signoff sim` at commit b2e50c0, changed and run with ngspice and the benches' post scripts.

| crossing | pout, dBm | full PAE, % | back-off PAE, % | least mu, nominal package | settle, ns | thin oxide at the edges, V |
|---|---|---|---|---|---|---|
| ss, -20 C, 3.6 V and 1.89 V, R and C high | 19.58 | 42.0 | 8.76 | 1.010 (2.05 GHz) | 74 | 1.678 |
| ff, 85 C, 3.0 V and 1.71 V, R and C low | 17.32 | 36.0 | 7.75 | 1.015 (0.1 GHz) | 53 | 1.735 |
| ss, 85 C, 3.0 V and 1.71 V, R and C low | 17.42 | 35.5 | 6.83 | 1.015 (0.1 GHz) | 58 | 1.805 |
| ff, -20 C, 3.6 V and 1.89 V, R and C high | 19.51 | 42.3 | 9.05 | 1.011 (2.07 GHz) | 73 | 1.597 |

Both hot crossings with low resistors miss 8% of back-off PAE, and stay in signoff/pending.

The same crossings once more with the gate-feed resistors in the merged netlists, bpa_out drawn
with its gates fed from both ends, four downbonds on each ground, the 440 ohm driver shunt and
the 4.3 nH driver coil: `signoff sim` at commit 71976db with a scratch copy of
signoff/birange_pa.toml that adds the four crossings as corners. mu_margin is the least mu from
0.5 to 6 GHz over the package at 0.5 and 1.5 times nominal and every link from 1 ohm to open.

| crossing | pout, dBm | full PAE, % | back-off PAE, % | least mu, nominal package | mu_margin | settle, ns | thin oxide at the edges, V |
|---|---|---|---|---|---|---|---|
| ss, -20 C, 3.6 V and 1.89 V, R and C high | 19.79 | 42.0 | 8.73 | 1.0145 (0.1 GHz) | 1.053 | 76 | 1.700 |
| ff, 85 C, 3.0 V and 1.71 V, R and C low | 17.64 | 36.7 | 8.27 | 1.0145 (0.1 GHz) | 1.095 | 55 | 1.751 |
| ss, 85 C, 3.0 V and 1.71 V, R and C low | 17.66 | 35.8 | 7.69 | 1.0145 (0.1 GHz) | 1.124 | 61 | 1.818 |
| ff, -20 C, 3.6 V and 1.89 V, R and C high | 19.75 | 42.5 | 9.02 | 1.0145 (0.1 GHz) | 1.039 (1.83 GHz) | 74 | 1.610 |

The hot ff crossing now meets back-off PAE. The hot ss crossing with low resistors still misses
8%, and the cold ff crossing with high resistors holds mu above 1.0 but misses the project's margin
of 1.05 in the band. Both stay in signoff/pending.

### Runs at 85 C and 3.6 V

These crossings ran beside `make crossings`, with `signoff sim` of the backoff and enrise
benches at 588918d and a scratch copy of signoff/birange_pa.toml that adds them as corners
(VDDPA 3.6 V, vdd18 1.89 V, 85 C), on the extracted layout of the five drawn blocks without
mismatch. The enrise columns are the largest thin-oxide stress in the 300 ns after EN rises in
back-off with 6 and 7 dBm of drive on, and the time until the output is within 0.5 dB of its
final value.

| devices | resistors and capacitors | back-off PAE, % | EN rising, 6 and 7 dBm, V | output arrives, ns |
|---|---|---|---|---|
| tt | typical | 7.61 missed | 1.905 and 1.923 | 127 |
| tt | low | 7.30 missed | 1.922 and 1.943 | 107 |
| ss | high | 7.44 missed | 1.905 and 1.919 | 149 |
| ss | low | 6.95 missed | 1.946 and 1.966 missed | 107 |
| ff | high | 7.86 missed | 1.830 and 1.847 | 149 |
| ff | low | 7.44 missed | 1.875 and 1.897 | 106 |

Back-off PAE misses 8% at 85 C and 3.6 V with tt, ss and ff devices and either passive
corner, so the miss belongs to the hot, high-supply corner of the range and not to low
resistors. At every one of these crossings the largest stress after EN rises is the settled
back-off swing at that drive, not the edge. With ss devices and low resistors and capacitors
it reaches 1.966 V at 7 dBm. Both stay in signoff/pending.

