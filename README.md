# birange-pa

birange-pa is a two-mode 1.9 GHz power amplifier for the transmitter of a DECT handset on
SKY130. A cascode driver feeds an output stage split into a class-A nfet_01v8 (MA) and a
class-B nfet_01v8 (MB) in parallel under one g5v0d10v5 cascode (MC). In full mode both devices
work and the amplifier delivers 17 dBm. In back-off the class-A current drops to a fixed 2.0 to 2.5 mA,
MB is turned off through its bias, and the driver's current falls so that the output sits near
7 dBm with useful efficiency. Nothing is switched in the signal path. A source-follower detector
and a window comparator give a self-test that a SystemVerilog sequencer runs and a production
tester reads.

```
 board                                   IP                                         board
 50R -[Lin]- RFIN -Cin-+- M1 -- M2 --- DRVL --+- CcA - gA  MA -+                 +- RFOUT -[choke]- VDDPA
                       |   |    (vcasd)        |      (RA)      X -- MC ---------+
              Rt to vgd+  sink <- ibdrv        +- CcB - gB  MB -+    (vcas)   [trap, 10 pF] - 50R
                               Rd, [Ld] VDDPA         (RB)
 IREF -> bpa_bias: class-A DAC (vga), class-B bias (vgb), PTAT ibdrv, vgd, vcas, vcasd, vbn, vbp
 grounds: bpa_out, the RFOUT pad and the drain bus on VSSPA, the rest on VSS, substrate between
          four downbonds each: VSSPA pairs on the north and south edges, VSS pairs west and east
 RFOUT -> bpa_det: MIM divider, follower and replica -> vhold, vholdr -> 1 Mohm -> VDET, VDETR
          bpa_cmp: thresholds from IREF in res_high_po -> CLO, CHI
 CLK, TEST, EN, MODE, CLO, CHI -> bpa_seq -> EN and MODE to the bias, PASS, RESULT[2:0]
```

## Results over the corners

Every figure below comes from one CI run of `.ci/run` on a clean clone at commit 4bf0597, over tt
(3.3 V, 1.8 V, 27 C), ss_hot (3.0 V, 1.71 V, 85 C), ss_cold (3.0 V, 1.71 V, -20 C) and ff_cold
(3.6 V, 1.89 V, -20 C). Source: the extracted netlists of the five drawn blocks (Magic,
capacitance only, each transistor's fingers merged into one device, and the resistance of every
RF gate feed and of the cascode decap's return written in from the drawn geometry by
layout/gate_feeds.py). signoff's table calls the self-test rows "on the schematic" because the
sequencer runs there as the kit's standard cells from their SPICE netlist. Each cell is the worst
at that corner; the detector figures are the worst of 16 mismatch samples at each corner, and
the self-test also ran with 8 mismatch samples at tt. A dash is a corner that the row does not
name. The last column is the worst over the eight crossings of the specification's range that
`make crossings` ran at 64efa61 (the same design, corner tables, Crossings), without mismatch.
The back-off PAE note also counts `signoff sim backoff` at 588918d at 85 C and 3.6 V.

| row | limit | tt | ss_hot | ss_cold | ff_cold | crossings |
|---|---|---|---|---|---|---|
| full-mode output at 6 dBm available input, dBm | 17 min | 18.92 | 17.64 | 18.35 | 19.84 | 17.52 |
| full-mode PAE, % | 25 min | 40.1 | 35.8 | 40.3 | 42.8 | 35.4 |
| back-off PAE at 7 dBm output, % | 8 min | 8.89 | 8.32 | 10.15 | 8.74 | 6.95 (missed at 85 C and 3.6 V with tt, ss and ff devices, and at ss, 85 C, 3.0 V, low R) |
| least mu, full mode, codes 0, 8 and 15, 0.1 to 6 GHz | 1.0 min | 1.0145 | 1.0145 | 1.0145 | 1.0145 | 1.0145 |
| least mu, back-off | 1.0 min | 1.0146 | 1.0146 | 1.0146 | 1.0146 | 1.0146 |
| settling after a mode edge, ns | 200 max | 62.9 | 88.1 | 74.4 | 54.7 | 82.3 |
| detector error, 7 to 17 dBm, worst of 16 samples, dB | 2 max | 0.49 | 0.67 | 0.22 | 0.46 | - |
| back-off quiescent current, mA | 12 max | 5.34 | - | - | - | 6.01 |
| thin-oxide stress at 6 dBm, V | 1.95 max | 1.69 | 1.75 | 1.68 | 1.61 | 1.77 |
| thick-oxide Vgs, V | 5.5 max | 1.67 | 1.71 | 1.72 | 1.59 | 1.75 |
| self-test PASS with RESULT 111 | 1 | 1 | - | - | - | 1 (no figure at one) |
| self-test at every corner | 1 | 1 | 1 | 1 | 1 | 1 (no figure at one) |
| self-test with 8 mismatch samples | 1 | 1 | - | - | - | - |
| small-signal gain, 1.88 to 1.93 GHz, dB (stretch) | 16 min | 19.56 | 18.23 | 20.55 | 20.68 | 16.65 |
| detector error within 1 dB (stretch) | 1 max | 0.49 | 0.67 | 0.22 | 0.46 | - |
| back-off PAE with one point of margin, % (project) | 9 min | 8.89 | 8.32 | 10.15 | 8.74 | 6.95 (missed at six) |
| thin oxide through both mode edges and EN low, V (project) | 1.95 max | 1.81 | 1.79 | 1.70 | 1.79 | 1.99 (missed at one) |
| thin oxide as EN rises in back-off with 6 and 7 dBm of drive on, V (project) | 1.95 max | 1.77 | 1.80 | 1.67 | 1.72 | 1.97 (missed at one) |
| least mu, package at 0.5 and 1.5 times, link 1 ohm to open (project) | 1.0 min | 1.0145 | 1.0145 | 1.0145 | 1.0145 | 1.0145 |
| the same from 0.5 to 6 GHz (project) | 1.05 min | 1.093 | 1.104 | 1.066 | 1.069 | 1.037 (missed at one) |
| the same two at ss_cold with 3.6 V and 1.89 V (project) | 1.0 and 1.05 min | - | - | 1.0145 and 1.053 | - | - |
| free-running ring at eight shorted-line lengths, late over early swing (project) | 0.1 max | - | - | 3.2e-8 | - | 9.4e-8 |
| class-A step error, mA (project) | 0.5 max | 0.08 | 0.18 | 0.21 | 0.13 | 0.36 |
| detector levels not yet settled, 200 ns levels (project) | 0 max | 0 | 0 | 0 | 0 | 0 |
| detector error on the same levels, no mismatch, dB (project) | 2 max | 0.42 | 0.53 | 0.15 | 0.45 | 1.07 |

Into a load mismatch (vswr bench, ff_cold, full mode at 6 dBm available input, eight load phases)
the worst figures are (crossings: the worst over the eight, where one load phase gave no figure
in four cases at three crossings, corner tables, Crossings):

| row | limit | VSWR 3:1 | VSWR 10:1 | 3:1 and 10:1 at the crossings |
|---|---|---|---|---|
| thin-oxide stress, V | 1.95 max | 1.67 | 1.72 | 1.83 and 1.86 |
| MC's Vgs, V | 5.5 max | 1.65 | 1.69 | 1.83 and 1.88 |
| MC's Vds, V | 10.5 max | 5.76 | 5.91 | 5.76 and 5.94 |
| largest line that is not a harmonic of 1.9 GHz, dBc | -40 max | -83.0 | -82.1 | -85.2 and -75.4 |

The spur figures are the simulation's floor at the bench's 6 ps step, not lines. The stab bench
also prints the least mu for every link value on each package (mu_PACKAGE_link_OHMS and, from
0.5 GHz, mu_upper_PACKAGE_link_OHMS) and the largest abs(S11) and abs(S22) over every package and
link (s11_max, s22_max). abs(S22) is at most 0.986, at 0.1 GHz where the choke sets it, so the
output port shows no negative resistance.

The five blocks pass DRC (the kit's KLayout deck and Magic), LVS (netgen) and the check of
their LEF abstracts in their own configurations, signoff/bpa_drv.toml, bpa_out.toml,
bpa_bias.toml, bpa_det.toml and bpa_cmp.toml, each with one row of its own from a short bench
(the driver's current, the class-B to class-A current ratio, the DAC's steps, the detector's offset between the
hold nodes and the comparator's low trip point against IREF). A VSSPA tap ring around bpa_out
inside its substrate cut and VSS tap rings around the other blocks, 20 um apart, set the
substrate link between the grounds. The drawn core, bpa_drv, bpa_out, bpa_bias, bpa_det and
bpa_cmp from left to right (doc/core.png, written by layout/plot_core.py from build/gds):

![drawn core](doc/core.png)

Rows still open are listed, with their figures, in signoff/pending, which CI prints. The
corner tables in doc/ give the self-test readings against the thresholds, the drive sweep to
7 dBm and the crossings of the specification's ranges.

## Model, sequencer and flow

The Verilog-A model model/bpa_pa.va stands for the IP with its application circuit between the
board's 50 ohm planes (ports rfin, rfout, vddpa, vdd18, en, mode, vdet, vdetr, vss). It holds a
band-pass input, a smooth saturation law in each mode, the supply currents against output power
and the detector law, and its parameters are fitted at each corner from runs of the transistor
amplifier by the model bench. The datasheet (doc/datasheet.md) gives its equations, its fitted
parameters, its sweeps and its limits. The sequencer runs in Icarus (reset test and whole-IP
bench), in Verilator against the model through d_cosim (self-checking bench), and through the
kit's stock OpenROAD flow with sky130_fd_sc_hd.

| row | limit | tt | ss_hot | ss_cold | ff_cold | run |
|---|---|---|---|---|---|---|
| model against transistors, full-mode output at 6 dBm, dB | 0.5 max | 0.001 | 0.0002 | 0.020 | 0.009 | CI at 4bf0597 |
| model's detector law against the fixed law, 7 to 17 dBm, dB (project) | 2 max | 0.37 | 0.48 | 0.24 | 0.41 | same |
| sequencer outputs unknown after reset, Icarus | 0 max | 0 | - | - | - | same |
| EN and MODE not following the pins with TEST low, from any power-up state, Icarus (project) | 0 max | 0 | - | - | - | same |
| failures of the self-checking bench, Verilator with the model | 0 max | 0 | - | - | - | same |
| route DRC and antenna violations, OpenROAD | 0 max | 0 | - | - | - | same |
| worst setup slack, slow and fast corners, 5% derate, ns | 0 min | 4.34 | - | - | - | same |
| worst hold slack, slow and fast corners, 5% derate, ns | 0 min | 0.145 | - | - | - | same |

The model rows compare the model with the transistors of the table above (the five extracted
drawn blocks). The sequencer's rows have no corner; the flow's own slow and fast corners are set
in its script. Planted faults, each a slip that
signoff applies to a copy and must see caught: bit 3 of the class-A DAC gated by EN (back-off
quiescent current), a via missing in bpa_drv's layout (LVS), a cut missing in the detector's
divider (LVS of bpa_det), the detector's lower divider cap drawn too small (the model's detector
law, on a rebuilt extraction) and a self-test step one clock short (the self-checking bench).

## Using the project

You need the SKY130 PDK under $PDK_ROOT, ngspice 45, OpenVAF, Icarus Verilog, Verilator,
Yosys, OpenROAD with its flow scripts in $FLOW_HOME, Magic, Netgen, KLayout and the `signoff`
command. signoff is the project's sign-off tool, and only a run whose last line reads
SIGNOFF PASS is signed off. Two commands do everything, and each installs the Python packages
of requirements.txt first and stops if a tool is missing:

| command | what it does |
|---|---|
| `make typical` | builds the RTL, the GDS of the drawn blocks and their extracted netlists, runs every bench once at tt without mismatch samples, and ends with a table of each row, its limit, the figure, met or missed, and the figure's source (4 min 45 s on 8 cores from a clean clone before the vswr and osc benches were added; not timed since) |
| `make check` | the test command that CI runs: the same build, then the pytest cases and `signoff run` on each configuration, with every corner, mismatch sample and planted fault (`.ci/run` took 2307 s on 8 cores from a clean clone at bda9978, over the 30 minutes that it aims at) |

Other targets serve design work:

| command | what it does |
|---|---|
| `make model-sweeps` | fits the model at the four corners and sweeps it over input power and the band into doc/ |
| `make datasheet-plots` | runs the stab and detector benches at the four corners and draws doc/gain_mu.png, doc/detector.png and doc/core.png |
| `make law` | refits the fixed detector law from a detector run at tt |
| `make lef` | writes the LEF abstract of each drawn block into build/lef, which `make check` builds before signoff |
| `make crossings` | runs every bench with rows at the eight crossings of the specification's range, one `signoff sim` a bench and crossing without mismatch samples, and writes the Crossings section of doc/corner-tables.md (benches/crossings.py). CROSSINGS, CROSSING_BENCHES and JOBS pick a part, as in `make crossings CROSSINGS="ss_85_3v0_rlo" CROSSING_BENCHES="backoff pout" JOBS=2` |
| `make views` | runs the stab and model benches at the four corners and writes build/views: a Touchstone file for each corner, mode and code, each corner's model parameters, and doc/views.png from them (`REUSE=1 STAB_RUNS=DIR MODEL_RUNS=DIR` converts earlier runs) |

`signoff sim signoff/birange_pa.toml BENCH --corner tt` runs one bench at one corner.

## Files

| folder | contents |
|---|---|
| cells/ | bpa_drv, bpa_out, bpa_bias, bpa_det and bpa_cmp, one block a file |
| layout/ | draw.py, the drawing primitives (device rows, straps, cuts, taps and tap rings, res_high_po, MIM capacitors, labels and pins), and one file a drawn block (bpa_drv.py, bpa_out.py, bpa_bias.py, bpa_det.py, bpa_cmp.py), each drawing its block into build/gds with klayout.db; the files of bpa_drv and bpa_out record each RF gate feed's segments beside the GDS (CELL.feeds.json); merge_fingers.py, which writes each extracted transistor's fingers as one device into build/merged; gate_feeds.py, which turns the recorded feeds into ohms and writes them as resistors into the merged netlists of bpa_drv and bpa_out; current_density.py, which judges the RF strips and cuts of bpa_drv and bpa_out against the kit's current figures at the full-mode operating point; plot_core.py, the generator of doc/core.png; write_lef.py, which writes each drawn block's LEF abstract from its GDS with the direction and use of every port |
| top/ | bpa_analog.sp, the assembly with pad loads and the estimated loads of the routing between the blocks |
| rtl/ | bpa_seq.sv, the self-test sequencer |
| model/ | bpa_pa.va, the Verilog-A model; fit.py and model_bench.py, its fit and the model bench; sweeps.py, the generator of the sweeps in doc/; params_tt.json, the tt fit |
| flow/ | run_flow.sh, the OpenROAD flow of the sequencer with its configuration, constraints and slack script |
| benches/ | the ngspice decks, board.sp (the off-core coils, trap, match and tester load), seq_cosim.sp and the post scripts; the sequencer's reset test (seqreset) and self-checking bench (seqbench); typical_table.py, the results table of `make typical`; views.py, which copies the stab runs and the model fits into build/views |
| measure/ | the measurement package and the fixed detector law with its generator |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest cases, cases/ and faults/ |
| doc/ | datasheet.md with its plots and their generators plot_datasheet.py and plot_views.py, the model's sweeps (CSV and PNG), design_review.rst, design-notes.md, corner-tables.md and core.png, the drawn core |

## Board

The board is part of every bench. Its coils are L with a series R for Q = 10 at 1.9 GHz and its
capacitors have Q = 50.

| part | value |
|---|---|
| input coil | 1 nH |
| driver coil (DRVL to VDDPA) | 4.3 nH |
| output choke (RFOUT to VDDPA) | 3.1 nH |
| second-harmonic trap (RFOUT to ground) | 3 nH and 0.582 pF |
| output match | the choke tunes the drain, 10 pF DC block, 50 ohm at the drain |
| package grounds | four downbonds of 0.15 nH on each of VSS and VSSPA, in pairs on four edges (k = 0.33 within a pair), joined on the board |
| supply bonds | 1 nH, with 100 nF and 100 pF off chip |
| tester load on VDET and VDETR | 50 pF each |

## Detector law

The reading is V(VDET) - V(VDETR). Output power in dBm is c0 + c1 y + c2 y^2 with
y = 20 log10(reading in volts). measure/detector_law.json holds the coefficients, and the
generator measure/fit_detector_law.py wrote it from measure/detector_law_points.csv, which the
detector bench wrote at tt on the schematic, before the blocks were drawn. The law is never
refitted per corner, nor for the drawn blocks.
