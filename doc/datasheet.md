# birange-pa datasheet

birange-pa is a two-mode 1.9 GHz power amplifier for the transmitter of a DECT handset on
SKY130. In full mode it delivers 17 dBm or more from 6 dBm of drive. In back-off mode it sits
near 7 dBm and keeps 8% or more of power-added efficiency. The output stage is a class-A
nfet_01v8 (MA) and a class-B nfet_01v8 (MB) in parallel under one g5v0d10v5 cascode (MC). The
mode changes their bias only, so nothing is switched in the signal path. A source-follower
detector gives a DC reading of the output power, and a window comparator with a small
sequencer gives a self-test that a production tester reads from three result bits.

## Block diagram

```
 board                                   IP                                         board
 50R -[Lin]- RFIN -Cin-+- M1 -- M2 --- DRVL --+- CcA - gA  MA -+                 +- RFOUT -[choke]- VDDPA
                       |   |    (vcasd)        |      (RA)      X -- MC ---------+
              Rt to vgd+  sink <- ibdrv        +- CcB - gB  MB -+    (vcas)   [trap, 10 pF] - 50R
                               Rd, [Ld] VDDPA         (RB)
 IREF -> bpa_bias: class-A DAC (vga), class-B bias (vgb), PTAT ibdrv, vgd, vcas, vcasd, vbn, vbp
 RFOUT -> bpa_det: MIM divider, follower and replica -> 1 Mohm -> VDET, VDETR
          bpa_cmp: thresholds from IREF in res_high_po -> CLO, CHI
 CLK, TEST, EN, MODE, CLO, CHI -> bpa_seq -> EN and MODE to the bias, PASS, RESULT[2:0]
```

| block | content |
|---|---|
| bpa_drv | cascode driver: input coupling and 50 ohm termination, M1 with a current sink from ibdrv, M2 (g5v0d10v5), 440 ohm shunt load on DRVL |
| bpa_out | output stage: CcA, CcB, RA, RB, MA (240 um), MB (720 um), MC (g5v0d10v5) with its gate decap |
| bpa_bias | IREF mirrors, class-A DAC into a replica of MA, class-B bias, PTAT driver current, cascode biases, EN and MODE decode |
| bpa_det | MIM divider from RFOUT, source follower and matched replica, 1 Mohm pin resistors |
| bpa_cmp | two thresholds from IREF through res_high_po, two continuous-time comparators |
| bpa_seq | self-test sequencer, synthesisable SystemVerilog |

## Pins

| pin | direction | type | range |
|---|---|---|---|
| RFIN | in | RF, 50 ohm through the board's 1 nH input coil | up to 7 dBm available |
| RFOUT | out | RF, cascode drain, fed by the board's choke | swings to about 2 x VDDPA |
| DRVL | in/out | RF, driver drain, fed by the board's 4.3 nH coil from VDDPA | VDDPA |
| VDDPA | supply | amplifier supply | 3.0 to 3.6 V |
| VDD18 | supply | bias, detector, comparator and logic supply | 1.71 to 1.89 V |
| VSSPA (4 pins) | ground | output stage, RFOUT pad shield and drain bus; two pins on the north edge and two on the south edge, beside the output stage | 0 V |
| VSS (4 pins) | ground | driver, bias, detector, comparator and logic; two pins on the west edge and two on the east edge | 0 V |
| IREF | in | reference current into the pin | 10 uA |
| EN | in | 1.8 V logic, high enables the amplifier | 0 or VDD18 |
| MODE | in | 1.8 V logic, high is full mode, low is back-off | 0 or VDD18 |
| BIAS[3:0] | in | 1.8 V logic, static class-A code for full mode | 0 to 15 |
| CLK | in | 1.8 V logic, the handset's 13.824 MHz reference | 13.824 MHz |
| TEST | in | 1.8 V logic, high runs the self-test | 0 or VDD18 |
| VDET, VDETR | out | analog, 1 Mohm each, the reading is V(VDET) - V(VDETR) | 0 to 0.9 V of reading |
| PASS, RESULT[2:0] | out | 1.8 V logic | valid 32 clocks after TEST rises |

VSS and VSSPA are separate pins with their own bonds, and they must be joined on the board. On
chip they meet only through the substrate and through the pad ring's ESD clamps, which clamp each
ground to the other. The RF current of the output stage returns through VSSPA alone.

### Package

The stability of the IP rests on its ground inductance. Each ground pin takes its own downbond
to the package's exposed pad, which is the board ground. Two bonds on adjacent pads couple
(k = 0.33 for 0.25 mm bonds at a 100 um pitch), so a pair acts as 0.67 of one bond, and the pairs
of one ground are placed on opposite edges, where they do not couple. The IP needs:

| item | value |
|---|---|
| ground bonds | four on VSSPA and four on VSS, in pairs on four edges as in the pin table |
| inductance of each bond | 0.15 nH nominal |
| effective inductance of each ground | 0.05 nH nominal, 0.075 nH at most |
| substrate link between the grounds | any value from 1 ohm to open |

With 0.075 nH on each ground, mu stays at 1.05 or more from 0.5 to 6 GHz over the four corners
and the cold crossing with the highest supplies, for every link from 1 ohm to open. At 0.10 nH
the least figure falls to 1.037, and at 0.125 nH to 0.93.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDPA | 3.0 | 3.3 | 3.6 | V |
| VDD18 | 1.71 | 1.8 | 1.89 | V |
| ambient temperature | -20 | 27 | 85 | C |
| carrier frequency | 1.88 | 1.9 | 1.93 | GHz |
| IREF | 9 | 10 | 11 | uA |
| available input power, full mode | | 6 | 7 | dBm |
| source and load impedance | | 50 | | ohm |

The thin-oxide stress was simulated up to 7 dBm of drive (corner tables, Full-mode drive
sweep). The four corners below span this range: tt (3.3 V, 1.8 V, 27 C), ss_hot (3.0 V, 1.71 V, 85 C),
ss_cold (3.0 V, 1.71 V, -20 C) and ff_cold (3.6 V, 1.89 V, -20 C), with high resistors and
capacitors at the slow corners and low at the fast one.

## Electrical characteristics

Every figure in this table comes from one CI run of `.ci/run` on a clean clone at commit
4bf0597, on the application circuit below. Typical is tt; min and max are over the four
corners. The crossings column is the worst figure over the eight crossings of the
specification's range that `make crossings` ran at 64efa61, the same design, without mismatch
(corner tables, Crossings). The source column says what was simulated: "extracted, five blocks"
is the extracted netlists of the five drawn blocks (capacitance only, with the resistance of the
drawn gate feeds written in), and the self-test adds the sequencer as the kit's standard cells
from their SPICE netlist. Where mismatch applies, the figure is the worst of the mismatch
samples: 16 a corner for the detector, 8 at tt for the comparator's hysteresis and the
self-test. Code 8, 1.9 GHz, unless stated.

| parameter | conditions | min | typ | max | crossings, worst | unit | source |
|---|---|---|---|---|---|---|---|
| output power, full mode | 6 dBm available input | 17.64 | 18.92 | 19.84 | 17.52 | dBm | extracted, five blocks |
| power-added efficiency, full mode | 6 dBm available input, VDDPA and VDD18 | 35.8 | 40.1 | 42.8 | 35.4 | % | extracted, five blocks |
| VDDPA current, full mode | 6 dBm available input | 50.1 | 55.7 | 59.8 | 48.0 to 59.6 | mA | extracted, five blocks |
| VDD18 current, full mode | 6 dBm available input | 0.57 | 0.59 | 0.60 | 0.57 to 0.62 | mA | extracted, five blocks |
| small-signal gain, full mode | 1.88 to 1.93 GHz | 18.23 | 19.56 to 20.03 | 21.08 | 16.65 to 22.46 | dB | extracted, five blocks |
| power-added efficiency, back-off | at 7 dBm output | 8.32 | 8.89 | 10.15 | 6.95 | % | extracted, five blocks |
| drive for 7 dBm, back-off | available input | -4.08 | -2.37 | 0.34 | -4.63 to 0.93 | dBm | extracted, five blocks |
| output power, back-off | 6 dBm available input | 8.62 | 9.88 | 10.69 | 8.82 to 10.24 | dBm | extracted, five blocks |
| quiescent current, back-off | no drive, VDDPA and VDD18, codes 8 and 15 | | 5.34 | | 6.01 | mA | extracted, five blocks |
| least stability factor mu | 0.1 to 6 GHz, both modes, codes 0, 8 and 15, no drive | 1.0145 | 1.0145 | | 1.0145 | | extracted, five blocks |
| least mu, package at 0.5 and 1.5 times, link 1 ohm to open | 0.1 to 6 GHz | 1.0145 | 1.0145 | | 1.0145 | | extracted, five blocks |
| the same from 0.5 GHz | 0.5 to 6 GHz, with ss_cold at 3.6 V and 1.89 V | 1.053 | 1.093 | | 1.037 | | extracted, five blocks |
| largest abs(S22) | 0.1 to 6 GHz, every package and link | | | 0.986 | 0.986 | | extracted, five blocks |
| settling after a mode edge | output envelope within 0.5 dB, 6 dBm drive | 54.7 | 62.9 | 88.1 | 82.3 | ns | extracted, five blocks |
| detector error | 7 to 17 dBm, by the fixed law below, with mismatch | | 0.49 | 0.67 | | dB | extracted, five blocks |
| detector error, nominal devices | 7 to 17 dBm, both modes, 200 ns levels | 0.15 | 0.42 | 0.53 | 1.07 | dB | extracted, five blocks |
| thin-oxide stress | largest abs(Vgs) or abs(Vgd), 6 dBm drive | 1.61 | 1.69 | 1.75 | 1.77 | V | extracted, five blocks |
| thin-oxide stress through mode and EN edges | both mode edges and EN low at 6 dBm drive, EN rising in back-off with 6 and 7 dBm of drive on | 1.70 | 1.81 | 1.81 | 1.99 | V | extracted, five blocks |
| back-off output after EN rises | drive on, within 0.5 dB of its final value | 104 | 126 | 151 | 151 | ns | extracted, five blocks |
| thick-oxide Vgs | 6 dBm drive | 1.59 | 1.67 | 1.72 | 1.75 | V | extracted, five blocks |
| class-A step error | codes 1, 2, 4, 8 and 15 against 1 mA a step | | 0.08 | 0.21 | 0.36 | mA | extracted, five blocks |
| comparator hysteresis, low and high | share of the threshold, with mismatch | | | 2.80 and 0.61 | | % | extracted, five blocks |
| self-test | 6 dBm drive, every corner and 8 mismatch samples at tt | PASS, RESULT 111 | | | PASS, RESULT 111 at seven, no figure at one | | extracted, five blocks, sequencer cells from SPICE |

### Load mismatch

Full mode at 6 dBm available input into a lossless 50 ohm line that ends in a load of VSWR 3:1
or 10:1, eight load phases 45 degrees apart, at ff_cold (same run; extracted, five blocks).
Delivered power falls to 16.8 to 19.0 dBm at 3:1 and 12.0 to 15.5 dBm at 10:1. The crossings
column is the worst over the eight crossings, where one load phase gave no figure in four cases
at three crossings (its record did not converge; corner tables, Crossings).

| parameter | limit | VSWR 3:1 | VSWR 10:1 | 3:1 and 10:1 at the crossings | unit |
|---|---|---|---|---|---|
| thin-oxide stress | 1.95 max | 1.67 | 1.72 | 1.83 and 1.86 | V |
| MC's Vgs | 5.5 max | 1.65 | 1.69 | 1.83 and 1.88 | V |
| MC's Vds | 10.5 max | 5.76 | 5.91 | 5.76 and 5.94 | V |
| largest line that is not a harmonic of 1.9 GHz | -40 max | -83.0 | -82.1 | -85.2 and -75.4 | dBc |

The specification's limits are 17 dBm, 25% and 8% at least for the output and efficiencies, mu
of 1.0 at least, 200 ns of settling, 2 dB of detector error, 12 mA of back-off quiescent
current and 1.95 V on a thin oxide. The small-signal gain row is a stretch goal of 16 dB.

Figures that are not met yet are listed in signoff/pending and printed by CI. Back-off
efficiency misses 8% at 85 C and 3.6 V with every device and passive corner run there,
including tt devices (7.61%) and ss devices with high resistors and capacitors (7.44%), down to
6.95% with ss devices and low ones. It also misses at ss, 85 C, 3.0 V with low resistors and
capacitors (7.84%), and the project's 9% at tt, ss_hot and ff_cold.
The thin oxide through the mode edges reaches 1.99 V at ss, 85 C, 3.6 V with low resistors, and
1.97 V there once EN has risen in back-off with 7 dBm of drive, and mu from 0.5 GHz 1.037 at ff,
-20 C, 3.6 V with high resistors. These lie outside the four corners except the 9% margin.

## Control

| EN | MODE | state |
|---|---|---|
| low | any | off: gates low, driver current off, cascode biases up |
| high | low | back-off: class-A current fixed at 2.0 to 2.5 mA, MB off, driver current reduced |
| high | high | full mode: class-A current 4 mA plus 1 mA per code step, MB biased near class B |

The code on BIAS[3:0] acts in full mode only; code 8 gives 12 mA of class-A current. The
cascode biases stay up while VDDPA and IREF are present, so only the gate biases and the
driver's current move on a mode edge. The output settles within 0.5 dB in under 90 ns after
either edge. When EN rises in back-off, the driver's current waits until MA carries about
0.7 mA, so that the stage's drain has left its idle level before the drive arrives, and the
back-off output is within 0.5 dB after 104 to 151 ns.

## Self-test

While TEST is low, the sequencer passes EN and MODE from the pins to the amplifier, with or
without a clock and from any power-up state of its registers. When TEST
rises, it synchronises TEST, CLO and CHI through two flops and runs three steps of 6 clocks each.
At the end of each step it samples the window of the comparators.

| step | EN, MODE | expected CLO, CHI | RESULT bit |
|---|---|---|---|
| OFF | low, low | low, low | 0 |
| BACK-OFF | high, low | high, low | 1 |
| FULL | high, high | high, high | 2 |

PASS is the AND of the three bits. PASS and RESULT are valid 32 clocks (2.3 us) after TEST
rises and hold until TEST falls. The amplifier stays disabled from the end of FULL until TEST
falls. TEST low hands EN and MODE back to the pins at once and clears the sequence within
3 clocks.
The drive must be 6 dBm at 1.9 GHz during the test. The thresholds sit at about 65 mV and
379 mV of reading at tt with IREF of 10 uA, and they scale with IREF. The back-off reading sits
10 dB above the low threshold and 5 dB under the high one, and the full-mode reading 5 dB above
the high threshold, at tt.

| RESULT | meaning |
|---|---|
| 111 | good part |
| 001 | no output in either mode (dead output stage or driver), or CLO stuck low |
| 100 | CHI stuck high |
| 011 | full mode too weak to reach the high threshold |

The sequencer's own timing was checked against the behavioural model below (the seqbench
bench, Verilator through ngspice's d_cosim), and its synthesised netlist was routed with
sky130_fd_sc_hd (see Sequencer implementation).

## Detector

The reading V(VDET) - V(VDETR) converts to output power by a fixed law, with no trim:

    Pout (dBm) = c0 + c1 y + c2 y^2,   y = 20 log10(reading in V)

with c0 = 21.985, c1 = 1.0051 and c2 = 0.007442, fitted from a typical detector run
(measure/detector_law.json). The reading lags the output by a few tens of ns. Read VDET and
VDETR with a high-impedance meter, because each pin has 1 Mohm in series.

![detector reading](detector.png)

The plot comes from the runs of `make datasheet-plots` at commit e908375 (the stab and detector
benches at the four corners without mismatch, the five drawn blocks extracted), drawn by
doc/plot_datasheet.py at fbbe3d7.

## Gain and stability

![gain and mu](gain_mu.png)

Same run as the detector plot. The full-mode gain peaks a little below the band on purpose, so
that the loop through the grounds turns away from positive feedback above it. mu is least at
0.1 GHz, where it is 1.0145.

## Touchstone files and model parameters

`make views` writes the small-signal S-parameters of the IP on its application board into
build/views, one Touchstone 1.1 file for each corner, mode and class-A code, and the model's
fitted parameters for each corner beside them. Port 1 is the 50 ohm source ahead of the 1 nH
input coil and port 2 the 50 ohm load behind the 10 pF DC block, the same reference planes as
the behavioural model. The S-parameters come from the stab bench with EN high and no drive, from
0.1 to 6 GHz in 295 points (about 20 MHz apart, so the DECT band holds three points), on the
nominal package of the application circuit with the substrate link at 10 ohm at 27 C.

| file in build/views | content |
|---|---|
| birange_pa_CORNER_MODE_codeN.s2p | S-parameters at CORNER (tt, ss_hot, ss_cold or ff_cold), MODE (full or backoff) and code N (8, 0 or 15), 24 files |
| model_params_CORNER.json | the parameters of model/bpa_pa.va fitted at CORNER, with the fit's residuals and its check at 6 dBm |

Each Touchstone file begins with comment lines that give the corner (process, VDDPA, VDD18,
temperature, resistor and capacitor corner), the mode, the code, the package and the commit of
the run, followed by the option line `# HZ S RI R 50`. The code acts in full mode only, and
the back-off files of the three codes differ by less than 0.01 dB in abs(S21). Each parameter file
holds the same facts under "header", and its "parameters" can be set on the .model card of
bpa_pa for that corner.

The target runs the stab bench at the four corners and the model bench at each corner, two fits
at a time, and fails if a corner's fit fails or if a file does not read as a two-port Touchstone
1.1 file with nine numbers a line and ascending frequencies. To convert runs that you already
have, give their folders, `make views REUSE=1 STAB_RUNS=DIR MODEL_RUNS=DIR`, where STAB_RUNS is
the --out folder of the stab run and MODEL_RUNS holds one run folder per corner (as build/model
does). Each run folder must hold the file commit, which make writes into it after the run.

![S21 and S22 over the band](views.png)

The plot comes from `make views` at commit e908375, drawn by doc/plot_views.py from the files in
build/views, and its figures come from the extracted layout of the five drawn blocks. In the
DECT band at code 8, abs(S21) is 18.23 to 21.08 dB in full mode and 6.93 to 10.23 dB in
back-off over the four corners, and abs(S22) is -3.33 to -2.81 dB in both modes.

## Behavioural model

model/bpa_pa.va is a Verilog-A model of the IP with its application circuit, compiled by
OpenVAF for ngspice. It stands between the board's 50 ohm reference planes, so you place it
between a 50 ohm source and a 50 ohm load and power it from VDDPA and VDD18. Its ports, in
order, are rfin, rfout, vddpa, vdd18, en, mode, vdet, vdetr and vss, where vss is the board
ground that the eight ground pins reach through their bonds. Load it with `pre_osdi`
and instantiate it as an N device on a .model card of type bpa_pa. Its defaults are the tt fit
(model/params_tt.json).

| part | law |
|---|---|
| input | 50 ohm from rfin to vss, available EMF u = 2 V(rfin) |
| band | x = H u with H = (w0/qb) s / (s^2 + (w0/qb) s + w0^2), w0 = 2 pi f0 |
| EN and MODE | states e and m follow a smooth switch at 0.9 V through 30 ns lags (fixed, not fitted) |
| compression | y = e g x / (1 + (g x / vsat)^(2p))^(1/(2p)), with g, vsat and p blended between back-off and full mode by m |
| output | a source of 2y behind 50 ohm, so a 50 ohm load sees y |
| output power | P = y^2 / 50 through a 3 ns lag (fixed) |
| VDDPA current | e (iq + a1 sqrt(P) + a2 P) + (1 - e) ipa_off, per mode |
| VDD18 current | e i18 + (1 - e) i18_off, per mode |
| detector | reading r = vdet0 + kdet ((P + pknee)^qdet - pknee^qdet) with lag tau_det, VDETR = vdetr0, VDET = vdetr0 + r, each through 1 Mohm |

The model bench (`signoff sim signoff/birange_pa.toml model --corner CORNER`) fits these
parameters at each corner. It runs the amplifier as transistors on the board at -16, -6, 0, 3,
6 and 8 dBm in full mode and -12, -4, 2 and 6 dBm in back-off, with a small-signal .ac run in
each mode for the band, fits with numpy and scipy, compiles the model and simulates it at 6 dBm
of drive in full mode. The figures below come from `make views` at commit e908375 (model fits
at the four corners, the five drawn blocks extracted as the transistors), and the sweeps from
`python3 model/sweeps.py tt ss_hot ss_cold ff_cold` on those fits, as `make model-sweeps` runs
it.

| parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| g_full, vsat_full (V), p_full | 4.98, 2.28, 2.67 | 4.33, 1.98, 2.20 | 5.71, 2.09, 4.42 | 5.62, 2.54, 2.35 |
| g_back, vsat_back (V), p_back | 1.64, 0.792, 2.98 | 1.42, 0.686, 3.21 | 1.85, 0.745, 2.69 | 1.94, 0.873, 2.24 |
| f0 (GHz), qb | 1.824, 3.50 | 1.822, 3.77 | 1.824, 3.78 | 1.815, 3.09 |
| iq_full, iq_back (mA) | 14.2, 3.82 | 14.7, 3.93 | 13.1, 3.48 | 13.6, 3.70 |
| kdet, qdet | 2.37, 0.430 | 2.37, 0.431 | 2.38, 0.437 | 2.36, 0.433 |
| full-mode output at 6 dBm, transistors and model (dBm) | 18.93, 18.92 | 17.65, 17.64 | 18.36, 18.33 | 19.85, 19.85 |
| model against transistors (dB, limit 0.5) | 0.010 | 0.009 | 0.028 | 0.0003 |
| model's detector law against the fixed law, 7 to 17 dBm (dB, limit 2) | 0.37 | 0.48 | 0.24 | 0.41 |

The sweeps over available input (-20 to 10 dBm) and over the band (1.85 to 1.95 GHz at 6 dBm)
are in doc/model_sweep.csv and doc/model_band.csv (336 points, none failed), from the same run.

![model drive sweep](model_drive.png)

![model band sweep](model_band.png)

Back-off PAE falls below zero at 10 dBm of drive, because back-off output saturates near
9.5 dBm. The model has these limits:

- It has no AM-PM and no dependence on the supply voltage; each corner has its own parameters.
- The code is fixed at 8, and IREF, CLO and CHI are not modelled. The input is an ideal 50 ohm.
- Harmonics follow the saturation law, not the board's trap.
- Back-off gain grows by about 1 dB with drive at small signal in the transistors, which the law
  cannot show, so back-off output is off by up to 0.25 dB.
- One detector law serves both modes and is off by up to 0.43 dB of reading.
- The drive levels of the fit end at 8 dBm (full mode) and 6 dBm (back-off). Beyond them the
  model extrapolates its law.

## Sequencer implementation

rtl/bpa_seq.sv is synthesisable SystemVerilog. flow/run_flow.sh takes it through the kit's
stock OpenROAD flow with sky130_fd_sc_hd on a 50 x 50 um die (core 39.6 x 38.1 um, 99 cells
of which 21 are flip-flops), then times the routed design with OpenSTA at the slow
(ss_100C_1v60) and fast (ff_n40C_1v95) corners, one at a time, with the flow's parasitics and a
5% derate. The constraints time CLK at 13.824 MHz with 0.2 ns of setup and 0.05 ns of hold
uncertainty. EN and MODE are taken to come from baseband logic on the same reference, 0 to
20 ns after CLK, and every output has a budget of 0 to 15 ns and a 20 fF load. TEST, CLO and
CHI are asynchronous, so they have no hold check, and their paths to the first synchroniser
flops are bounded to 5 ns. TEST also selects the pins for EN and MODE without a clock, and
that path is not timed.

| figure | value | run |
|---|---|---|
| route DRC and antenna violations | 0 | CI at 4bf0597, flow bench |
| worst setup slack, slow and fast | 4.34 ns (the 5 ns bound on the asynchronous inputs) | same |
| worst hold slack, slow and fast | 0.145 ns (fast corner) | same |
| outputs unknown after reset, Icarus | 0 | same, seqreset bench |
| EN and MODE not following the pins with TEST low, from any power-up state, 320 cases | 0 | same, seqwake bench |
| failures of the self-checking bench against the model | 0 | same, seqbench bench |

The self-checking bench runs the sequencer in Verilator through ngspice's d_cosim against the
model at 6 dBm of drive, with the comparators' thresholds of the typical part. It checks a good
part (RESULT 111 and PASS, each step 6 clocks long, and each sample taken after the reading has
settled), a dead output stage (001), CHI stuck high (100), CLO stuck low (001), and TEST dropped
in the middle of a sequence (PASS and RESULT cleared, EN and MODE back to the pins within
3 clocks, and 111 after TEST rises again).

## Application circuit

The IP needs these parts on the board. Coils have a Q of 10 at 1.9 GHz and capacitors a Q
of 50.

| part | value | between | purpose |
|---|---|---|---|
| input coil | 1 nH | 50 ohm source and RFIN | tunes out the 0.45 pF at the termination |
| driver coil | 4.3 nH | VDDPA and DRVL | tunes the driver's drain a little below the band |
| output choke | 3.1 nH | VDDPA and RFOUT | resonates the drain and the trap at 1.9 GHz |
| second-harmonic trap | 3 nH and 0.582 pF in series | RFOUT and ground | shorts 3.8 GHz at the drain |
| DC block | 10 pF | RFOUT and the 50 ohm load | passes the drain's match to the load |
| supply decoupling | 100 nF and 100 pF | VDDPA and ground, VDD18 and ground | each beside its pin |
| grounds | four downbonds each, in pairs on four edges | VSS and VSSPA to the exposed pad | joined on the board only |

The bench's board also holds 1 nH of bond on each supply and the eight ground bonds of the
package table, and a 50 pF tester load on each detector pin.

## Layout

Each block is drawn by its own script over the drawing primitives of layout/draw.py
(layout/bpa_drv.py, bpa_out.py, bpa_bias.py, bpa_det.py and bpa_cmp.py). Each is clean in the
kit's DRC decks and LVS-matched by netgen, and `make lef` writes its LEF abstract (CLASS BLOCK,
every pin on its own metal with its direction and use, obstructions over the rest of the metal)
into build/lef. By the bounding boxes of the GDS that `make layout` writes:

| block | size, um | notes |
|---|---|---|
| bpa_drv | 163.1 x 206.1 | VSS tap ring |
| bpa_out | 226.4 x 120.5 | VSSPA tap ring inside the substrate-cut marker, so its ground stays apart |
| bpa_bias | 126.1 x 392.3 | VSS tap ring |
| bpa_det | 142.4 x 100.8 | dividers as one common-centroid array of 40 MIM units, RFOUT line shielded to VSSPA |
| bpa_cmp | 143.4 x 80.4 | threshold resistors and input pairs in common-centroid groups with dummies |

The blocks sit 20 um apart in the core. The tap rings facing each other across that space set
the substrate link between VSS and VSSPA, a few ohm to about 300 ohm by the hand estimate of the
design notes (Substrate link), and the amplifier is judged stable for every link from 1 ohm to
open.

![drawn core](core.png)
