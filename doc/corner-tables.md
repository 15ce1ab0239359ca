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

`make crossings` runs every bench with rows at the eight crossings of the specification's range
that the locked corners leave out, and writes its figures here, above the earlier runs.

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

