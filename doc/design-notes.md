# Design notes

Each note is a failure met while the circuit was built, with its cause and the fix. Figures come
from schematic runs made with `signoff sim signoff/birange_pa.toml BENCH --corner CORNER`, or
from copies of such a run with one element changed where a note says so, at tt unless a note
gives the corner.

## Output stage and board

- **The second harmonic peaked the drain into the knee.** With only the drain capacitance at
  2f0, the half-wave drain current made a second harmonic of about 0.6 V, and the fundamental
  stopped at 2.0 V on a 3.1 V drain (15.5 dBm at 3.0 V). A series 3 nH and 0.58 pF trap at
  3.8 GHz on the board flattens the waveform, and the drain load could then rise to 45 ohm.
  A bare 2 pF on the drain did the same at a larger choke loss.
- **Thick-oxide devices over 1 mm are rejected.** The g5v0d10v5 model bins are picked on the
  total width, so a 2.25 mm cascode gives "could not find a valid modelname". MC is three
  750 um devices.
- **The nfet_01v8 threshold is near 0.65 V at 5 um fingers.** The class-B bias therefore sits
  at about 0.62 V, and gB may swing below ground without stressing MB, because X stays under
  0.8 V.
- **A VDD18-fed driver compressed.** With DRVL on VDD18 the drvo swing fell from 0.94 V to
  0.72 V and full-mode output to 16.5 dBm, so DRVL stays on VDDPA. The shunt Rd must return to
  the same supply as the coil, or 8 mA of DC flows between the rails.
- **gA settled in 31.5 ns.** RA of 5 kohm with CcA and the 1.2 kohm output of vga gave 31.5 ns
  at tt and 38 ns at ss_cold. RA is now 4 kohm.

## Stability

### First cut, one package ground

mu was under 1.0 at tt in full mode (0.39 at code 15, 0.45 at code 8 near 2.2 GHz) and just
under it in back-off (0.998). The cause is the 0.15 nH package ground that the driver and the
output stage share. The output current bounces VSS, the bounce subtracts from the 50 ohm
source at the driver's input, and the loop gain peaks just above the band. With the ground
inductance set to zero, mu is above 1.02 everywhere. The attempts so far, with ideal bias
sources:

1. A lower drvo shunt (100 and 60 ohm) raised the least mu from 0.66 to 0.80 and 0.87.
2. An RC snubber on drvo (100 ohm and 1 pF, with Rd at 100 ohm) reached 0.98 at 15.7 dB of gain.
3. Shunt feedback from RFOUT to drvo (1 kohm and 2 pF) met mu (1.03) but cost 2.3 dB of full-mode
   output and cut back-off PAE to 4.5%, because the current-set driver cannot drive the extra load.

A series resistor in the cascode gate made mu worse, and a shunt resistor on the drain, a change of
the input coil and a damped VDDPA decap had no useful effect.

### Split grounds

- **The split alone left ss_cold at 0.943.** With VSSPA, the pad and drain bus on VSSPA and the
  10 ohm substrate link, tt, ss_hot and ff_cold reached the 0.1 GHz floor of about 1.026, but
  ss_cold (7.5 ohm link, highest gain) read 0.943 at code 15, 2.19 GHz. Runs with the link open,
  or with either bond set to zero, were stable, and so was a driver whose termination decap and
  source bypass both returned to the board instead of VSS. The loop is the output current in the
  VSSPA bond, coupled through the link into VSS, where the driver's input sees it against the
  board-referenced source.
- **Lower small-signal gain, at no cost in large-signal drive.** The driver's current sink sets
  its large-signal current, so M1 went from 160 to 60 um, which trims small-signal gain and loop
  gain while the saturated drvo swing stays. The vgd multiplier was raised to 1.94 Vgs to keep
  the sink's headroom with the narrower M1. MB's standby current went from 1.5 to 0.4 mA, which
  took 1 dB of full-mode gain off at ss_cold without touching back-off. The gain in the band is
  now 19.1 to 21.2 dB over the corners.
- **The interstage tuned just below the band.** With DRVL tuned at 1.79 GHz (6 nH) the least mu
  at ss_cold rose from 1.001 to 1.037 in the band, at the same gain, because the phase of the
  loop through the grounds turns away from positive feedback above the band.
- **A smaller cascode decap helps mu and costs power.** 18 pF gave 1.007 in the band at ss_cold,
  9 pF 1.093, 3.6 pF 1.151 (robustness run 0.97), but the full-mode output at ss_hot fell by
  1 dB at 4.5 pF. The decap is 12.5 pF.

### Robustness row

With every bond and package inductance raised by half and the link halved (3.75 ohm at -20 C),
the least mu stays under 1.0 at ss_cold and ff_cold. The loop gain is about half the bond
reactance squared over the link, times the amplifier's transconductance, so it grows fourfold
from the nominal package while the gain that the rows need stays. Three recorded attempts,
all at ss_cold in full mode at code 15:

1. Gain reduction (M1 at 40 to 80 um, drvo shunt at 60 to 300 ohm, MB standby current): 0.58 at
   25 dB of gain, 0.85 at 18.5 dB, 0.92 at 14.8 dB, where full-mode output and back-off PAE are
   lost.
2. Interstage tuning below the band (6 and 6.8 nH): 0.75 and 0.79.
3. A softer cascode gate (3.6 pF of decap): 0.97, with about 1.5 dB less full-mode output at
   ss_hot.

Moving the driver's termination decap or source bypass to VSSPA made it worse. The row
mu_robust stays in signoff/pending with its best figure at the chosen design.

On the drawn blocks the row moved with the rest: 0.80 at ss_cold before the retune, then 0.71
at ss_cold and 0.73 at ff_cold (full mode, about 2.0 GHz) once the driver coil, the choke and
the driver's shunt were retuned for full-mode output and back-off PAE (Layout below). The
retune raised the least in-band gain at ss_cold from 17.9 to 20.6 dB, which is attempt 1 read
backwards.

### Ground bonds drawn one by one

The loop is the output current in the VSSPA bond, coupled through the link into VSS, where the
driver's input sees it against the board-referenced source. The loop gain goes with the product
of the two grounds' inductances, so more ground bonds are the lever, and the link decides how much
of the VSSPA bounce reaches VSS. Bonds in parallel couple: N bonds with a pairwise coupling k act
as one of L (1 + (N - 1) k) / N, so each bond is now its own inductor with its mutual coupling.
For 0.25 mm downbonds of 25 um wire (0.147 nH, which matches the 0.15 nH of the package), Grover's
mutual inductance of equal parallel filaments gives k = 0.33 at a 100 um pad pitch, 0.19 at
200 um and 0.14 at 300 um. Scratch runs of the stab deck, full and back-off mode, codes 0, 8 and
15, on the extracted drv, out and bias without the gate-feed resistors, every bond and package
inductance at 1.5 times nominal:

| ground bonds | link at 27 C | ss_cold, least mu above 0.5 GHz |
|---|---|---|
| 1 VSSPA, 1 VSS | 5 ohm (the old halved link) | 0.711 |
| 1 VSSPA, 1 VSS, every inductance at 0.5 to 0.75 times nominal instead | 3 ohm | 1.10 to 0.99 |
| 1 to 4 VSSPA in a row, 1 to 3 VSS in a row (k 0.34, 0.24, 0.18) | 3 ohm | 0.661 to 1.011 |
| the same | 30 ohm | 0.965 to 1.121 |
| the same | open | 1.048 to 1.084 |
| 2 VSSPA and 2 VSS, one on each of four edges | 3 ohm | 0.993 |
| 4 VSSPA and 2 VSS | 3 ohm | 1.097 |
| 3 VSSPA and 3 VSS | 3 ohm | 1.095 |
| 4 VSSPA and 4 VSS, a pair on each edge | 1 ohm to open | 1.084 to 1.112 |

Bonds in one row stop helping near four, because their couplings add up, so the bonds are now
pairs on different edges: VSSPA on the north and south edges beside the output stage, VSS on the
west and east edges. A pair acts as 0.67 of one bond and the two pairs of a ground as 0.33, so each
ground has about 0.05 nH, 0.075 nH with the package raised by half. The robust rows now hold at
every link value from 1 ohm to open. The least mu above 0.5 GHz is 1.063 at ff_cold (open link)
and 1.070 at ss_cold with 3.6 V (1 ohm). The package can be raised further: at twice
the nominal inductance (0.10 nH a ground) ss_cold with 3.6 V gives 1.037 with a 3 ohm link, and at
2.5 times 0.933, so the IP needs at most 0.075 nH on each ground, which the datasheet states.
The extra bonds also raised full-mode output at ss_hot from 17.68 to 17.88 dBm and back-off PAE
there from 8.44 to 8.81%, before the gate-feed resistors.

### The drawn detector and the cold margin

With the detector drawn and extracted, the least mu above 0.5 GHz at ss_cold with 3.6 V fell to
1.0469 (package at 1.5 times, 1 ohm link, 1.85 GHz, full mode) against the project margin of
1.05, and CI failed on it (the CI run at 2748acf). The same stab run with the detector as a
schematic gave 1.0506, and with the drv, out or bias netlists of the earlier drawing 1.0468 and
1.0467, so the drawn divider is the cause: its 40 unit capacitors carry more fringe than the two
squares they replace, and Magic adds each plate overlap once more (signoff/pending), which puts
more of the drain swing into VSS, where the driver's input sees it. The divider must stay on VSS
(design review, the divider on VSSPA), so the full-mode gain was trimmed instead. Scratch stab
runs with the bias as a schematic (1.0478 as drawn): MB's standby 0.3 mA gave 1.0508, the
full-mode driver leg at 75 uA 1.0516 (17.58 dBm at ss_hot), both 1.0526, and MB's standby at
0.2 mA 1.0536 (17.62 dBm). The class-B replica's leg is now 44 uA, drawn as six fingers of
4.725 um in place of 9.45 um, and on the five extracted blocks the margin is 1.0528, full-mode
output at ss_hot 17.64 dBm and the mode-edge settling 88 ns (signoff sim stab, pout and
modestep on the tree of 6979d7d).

## Output power at the corners

- **The cascode, not the drain, ran out at 85 C.** At ss_hot X fell to 0.08 V at the current
  peaks, so MA and MB went into triode while the drain still had 1.1 V of room. Raising vcas
  from 1.6 to about 2.05 V (X near 0.94 V) gave 17.44 dBm and 32.9% at ss_hot instead of 15.2 dBm,
  and the worst thin-oxide stress fell, because it is MA's Vgd with the gate high and X low.
- **Output power followed the resistor corner.** At the crossing of ss, 85 C and low resistors
  the output was 16.35 dBm, and at ff, 85 C, 3.0 V and low resistors 15.43 dBm, because the drvo
  swing is the driver current times the res_high_po shunt, and the vcas offset is a current times
  a res_high_po. The driver legs and the VDDPA cascode stacks now take a PTAT current over a
  res_high_po, made from IREF by two devices at a density ratio of 4. The same crossings give
  17.75 and 17.08 dBm.
- **The L match cost more than it gave.** The 45 ohm L match lost about 0.2 dB in its Q = 10
  coil and raised the back-off stage current. The choke now tunes the drain into the 50 ohm
  load directly, which gave 0.4 points of back-off PAE at ff_cold.
- **MB's Vgd reached 1.89 V at the back-off to full edge** (ss_cold). The driver current rose
  within 5 ns while gB's bias followed vgb through RB with about 20 ns. A smaller RB fixed it but
  loaded drvo (0.8 points of back-off PAE). The full-mode driver leg now switches on only after
  the delayed copy of full has risen, and off at once, which gives 1.59 V at that edge.

## Bias network

- **Runs outside signoff gave wrong currents.** Without signoff's start-up file (ngbehavior hsa,
  which applies the kit's scale) the back-off current read 20% off. Scratch runs set
  SPICE_USERINIT_DIR.
- **A one-finger replica sits in another model bin.** The bin boundary is at 7 um of total width,
  so the DAC ratio was calibrated in simulation rather than taken from finger counts.
- **X sits at 0.56 V, not near 1 V.** MC's body effect gives it about 1.0 V of Vgs at vcas = 1.6 V.
- **vcasd cannot use an nfet follower at ss_cold**, because its gate would need 3.2 V from 3.0 V.
  Both cascode lines use pfet followers with a matched level shift.
- **Power-up took 0.8 us** while 7 pF of mirror gates charged from 10 uA. Those pfets are now
  0.5 um long.
- **vgb rose with a 70 ns time constant** from a 1/48 replica. The replica is now 1/18 at 88 uA.
- **A '>' in an ngspice let redirects output** and silently broke a max(). The bias bench uses gt
  and le.
- **The back-off output missed 7 dBm.** With 40 uA of ibdrv the driver gave 0.31 V on drvo and
  the output stopped at 4 dBm. In the first cut the back-off leg became 70 uA. With the 300 ohm
  shunt it is 45 uA at 27 C, and the driver draws about 2.2 mA in back-off.
- **The DAC gain was 4% low at ss_cold.** The unit drains, held by the series switches, sat
  0.55 V below vdd18 while the reference diode sat at 1.21 V, and the switches entered triode at
  high codes. Every switched leg now has a cascode, and the reference has the same cascode and an
  always-on switch. The reference and sinks went to L = 4 um, which cut the sink's loss to drain
  voltage from 1.6% to 1.0% at ss_cold.
- **The corner threshold shift scales with an instance's total width**, so a two-finger unit
  drifted against a one-finger reference. The units are separate devices near the reference's
  width.
- **The replica cascode lost DIBL against MC.** Its gate sits 2.9% of VDDPA - vcas above vcas.
  With vcas near 2.05 V it runs close to triode, and the steps stay within 0.34 mA of 1 mA a
  code. A plain diode replica gave 1.2 mA of error at ff_cold, because its drain follows vga and
  not X.
- **`reset` clears the save list**, so device currents saved before it read as zeros with no
  error. The bias bench saves after each reset and checks the record length.
- **A 10 Mohm shunt on IREF took 0.76% of the reference.** The benches that read the DAC use
  1 Gohm.

- **The drawn replica was not drawn like MA.** It had no dummies and diffusion ends of its own,
  so length-of-diffusion and proximity shifts set a ratio error that no schematic shows. It is
  now one eight-finger period of MA's row (B A B B B B A B at 2.5 um, l = 0.15, MA's strip width
  and pitch), with the MB positions as dummies on VSS and an end dummy on each side, and Magic
  extracts each replica finger with the areas of MA's inner fingers.
- **A DAC reference of one 5.46 um unit moved the code step by 0.77 mA.** The reference was
  5.2 um while the units are 5.46 um. Drawn as one unit among the units at 10 uA, the class-A
  step error at tt rose from 0.21 to 0.77 mA (limit 0.5), because each unit then carried 10 uA
  instead of 10.5 uA. The reference's sink now has 4.2 um fingers (21/20 of the other sinks), so
  the reference takes 10.5 uA and each unit the reference's own current. The step error at tt is
  0.08 mA, code 15 gives 19.7 mA and back-off 2.49 mA (bias bench at f079816, extracted bias).
- **MB's thin oxide went over its rating when EN rose in back-off with the carrier on.** With EN
  low, X rests near vcas less a threshold (1.70 V at tt). The back-off driver leg came up within
  25 ns of EN, while vga took over 100 ns to charge its 1 pF, gA and CcA from the 40 uA back-off
  leg, so gB swung below ground under a high X. The enrise bench read MB's Vgd at 1.977 V at tt
  (extracted) and 2.069 V at ss, 85 C, 3.6 V with high R and C (schematic bias). modestep starts
  in full mode with EN high, so no bench raised EN with the drive on. The back-off driver leg
  now waits for rdy, a one-finger copy of MA against about 6 uA that rises once MA carries 0.63
  to 0.74 mA (DC sweep of vga at the four corners). With the gate alone the output arrived
  194 ns after the edge at tt and not within 300 ns at the slow corners, against 164 ns at tt and 194 ns at ss_cold before (schematic bias). The DAC's
  base leg therefore joins the back-off leg until rdy, and the output now arrives after 104 to
  151 ns. EN rising reads 1.67 to 1.80 V at the four corners and 1.92 V at tt and at ss with
  high R and C, both at 85 C and 3.6 V, where the peak is the settled back-off swing at 7 dBm
  of drive (enrise bench, extracted). EN rising in full mode, where the change does not act,
  gave at most 1.73 V at tt, ss_hot and ff_cold (schematic bias). Back-off PAE at the hot 3.6 V
  crossings with low R and C moved by under 0.002 points and the mode-edge stress at ss, 85 C,
  3.6 V from 1.994 to 1.990 V.

## Detector and comparator

- **Comparator headroom.** The pfet threshold of 1.0 to 1.15 V leaves no room for a plain pair
  at 1.71 V, so nfet level-shift followers feed a pfet pair and the hold nodes rest near 1 V.
- **The trip point is 1.23 to 1.27 times the resistor drop**, through the body effect of the main
  follower. The resistors are sized for it.
- **The tester load moved the reading.** With 100 kohm pin resistors, a lagging 50 pF pin fed
  3.5 uA back into the hold node (10 mV). The pins now sit behind 1 Mohm.
- **The comparator took 62 to 86 ns.** The node behind the threshold resistor was slow. It now has
  1 pF across it, and the tail is 25 uA.
- **The detector load on RFOUT reached 0.3 pF** at the high-capacitance corner. The divider was
  reduced to 0.28 pF.
- **The second harmonic moves the reading by about 1.2 dB at 7 dBm** in the half-wave
  weak-inversion follower, depending on its phase.

- **The detector's levels did not settle in 45 ns.** Three of the seven staircase levels still
  had up to 0.10 dB of output to come at the end of their 45 ns at every corner, because the
  gate and cascode biases (RA with CcA, RV with MC's decap) move after each step. Doubling the
  levels of the mismatch runs would have doubled the detector's 64 runs. The settling is now
  judged on a bench of its own (detsettle): the same staircase from one include file with
  200 ns levels, without mismatch, at the four corners, which also holds the reading's error.
  The mismatch runs keep their 45 ns levels and judge the error only. At tt on the five drawn
  blocks every level settles (0.0009 dB to come) and the error is 0.42 dB (signoff sim detsettle
  at 7b76f04). At the four corners on the five extracted blocks every level settles (at most
  0.0012 dB to come, at ss_cold) and the error is at most 0.53 dB, at ss_hot (signoff sim
  detsettle at 82e6c1a), so the row detector_settled is met.
- **Unit capacitors moved the reading.** The drawn detector builds both dividers from 40 equal
  MIM units of 4.63 um in one common-centroid array, two rows of replica, C2, C1, C2, replica,
  symmetric both ways. Even counts keep it point-symmetric, and of the even splits of 20 units
  2:3 comes nearest, so C1 is 1.6% under and C2 1.6% over the squares they replace, and the
  divider passes 1.9% less of the drain swing (0.3214 against 0.3276 at tt, schematic .ac). At
  tt the error against the fixed law rose from 0.11 to 0.25 dB on the schematic detector and to
  0.38 dB on the extracted one (detector bench without mismatch, at 6bd9f95 and 7b76f04).
- **The drawn comparator decided 1.5 times slower.** Its trip points matched the schematic's
  within 1% at every corner, but at tt the low and high comparators took 56.5 and 65.9 ns
  against 38.3 and 43.1 ns, and the low hysteresis rose from 2.2 to 3.8% (cmp bench without
  mismatch, extracted bpa_cmp at 4c7b4aa). End dummies shorted to their neighbour strips had
  first put about 80 fF on the mirror nodes and tails (71 ns). Runs with one net's wiring
  capacitance removed at a time showed that the pair's mirror output (lo_dr, 21 fF, 11 ns) and
  the gain stage's output (lo_o, 19 fF, 6 ns) cost most, and the threshold side lo_b little.
  The redraw puts the load mirror and gain stage right above the pair's drain straps, contacts
  the pair's drains only at their straps (which cut the lo_dr to lo_r coupling from 3.2 to
  1.2 fF), draws the high side as the mirror image of the low side, and turns each threshold
  capacitor over so that its met3 plate sits on the follower's source. At tt the delays are now
  45.0 and 52.5 ns and the hysteresis 2.6 and 0.58%; at ss_hot 50.4 and 59.0 ns against the
  schematic's 42.8 and 48.6 ns (cmp bench at 984b17c). With no wiring at all the bound is 38.9
  and 43.7 ns. No row judges the delay, and the self-test at tt passed with the slower first
  drawing.

## Sequencer and co-simulation

- **wrs2p writes nothing without Rbase.** The S-parameter benches set `let Rbase = 50` first.
- **d_cosim maps ports in declaration order**, vectors MSB first, and starts every input at 0.
  Outputs read 0 until their first change, so an unknown output is only visible in Icarus.
- **Icarus 13 returned 1 for $isunknown on a concatenation of known variables.** Assign the
  concatenation to a vector first.
- **The self-test bench took 7 minutes** at a 15 ps step. The step count is set by the truncation
  error, not the step limit. With reltol 3e-3 and trtol 20 it takes about 220 s at tt, still
  above its 120 s budget.
- **vlnggen names its library after a .v source only.** With a .sv wrapper it wrote a hidden
  file called .so. The Verilator wrapper of the sequencer's bench is therefore benches/seq_vl.v.
- **vlnggen exits 0 when Verilator fails.** The bench takes a missing seq_vl.so as the failure.
- **An OSDI instance takes no model parameter.** ngspice rejected g_full and g_back on the
  instance line ("unknown parameter"), so the dead-stage case of the sequencer's bench sets them
  on its own .model card.
- **The first model defaults failed the good part.** Hand-set defaults gave readings of 286 mV in
  full mode and 106 mV in back-off, and FULL failed at the 379 mV threshold. The defaults are now
  the tt fit of model/params_tt.json, and a pytest case holds them equal.

## Self-test thresholds

- **The high threshold sat on the back-off reading at ff_cold.** With the PTAT driver current
  the back-off reading at 6 dBm of drive reached 256 mV at ff_cold with IREF 10% high, against
  a high trip point of 242 mV. The resistor went from 88 to 114 kohm, midway in dB between the
  highest back-off and the lowest full reading, which leaves 2.1 dB on each side (Corner tables,
  Self-test readings and thresholds).

## Records and time steps

- **A 40 ns pout record could not be decided.** Its three last windows still rose with a ratio
  of 1.38. At 120 ns with a uniform 6 ps step every corner is settled (0.011 dB at most). Steps
  of 8 to 12 ps let the step control take over, and the window values became too noisy to
  extrapolate at the cold corners. 6 ps against 3 ps at tt moved the output by 0.011 dB and the
  VDDPA current by 0.065% (tests/test_timestep.py).
- **Settled levels failed on noise.** Where both window-to-window differences lie under 1.1 mdB
  (0.027%), their ratio is noise, and the change still to come is taken as that of a 100 ns
  approach, 18.5 times the last difference, which stays inside the limits.
- **The back-off levels were shorter than three windows.** They are 45 ns each now, with five
  levels from -8 to 6 dBm, and the two around 7 dBm are settled at every corner.
- **The detector levels are not all settled.** At 45 ns a level, 3 or 4 of the 7 still have 0.035
  to 0.067 dB to come. The gate feeds and the cascode's bias settle with 20 to 60 ns.
- **wrdata repeated time stamps.** With seven digits, a 1.65 us self-test record with steps
  under 0.1 ps wrote the same time twice, and the reader refused it. Every deck writes ten
  digits.
- **The loosened tolerances of the self-test bench move no figure.** Against the default
  tolerances at tt, the readings moved by 0.05 dB, the settle times by 0.4 ns and the threshold
  drops by 0.25%, and PASS and RESULT were the same. The default run took about 10 minutes.

## Crossings

The bias network's shortest bench at the crossings (ss at -20 C with both supply ends, ff at
85 C with low supplies and either resistor corner, ff at -20 C with low supplies, ss at 85 C
with high supplies, tt with resistors high and low) keeps the DAC steps within 0.19 mA of
1 mA a code and the back-off class-A current at 2.30 to 2.49 mA. Before the DAC was cascoded,
ss at 85 C with high supplies gave 0.81 mA of step error. The RF crossings are in the corner
tables. The back-off PAE at ff, 85 C, 3.0 V and low resistors is 7.27%, because the back-off
gain there is lowest and 7 dBm needs +1.8 dBm of drive.

The four RF crossings were run again on the extracted drawn blocks after the retune (corner
tables). Two miss back-off PAE: ff at 85 C with low supplies and low resistors (7.75%) and, new
on the drawn blocks, ss at 85 C with low supplies and low resistors (6.83%, 7 dBm needs
+2.1 dBm of drive). Low resistors cut the driver's 360 ohm shunt and with it the back-off gain,
while hot slow devices need the most drive. A larger shunt or a stiffer back-off driver leg
would move it, at the cost of in-band mu at ss_cold (1.010 at the cold crossing now); both stay
in signoff/pending.

With the gate-feed resistors, the four-pair grounds, the 440 ohm shunt and the 4.3 nH coil
(corner tables, Crossings), ff at 85 C meets back-off PAE (8.27%) and ss at 85 C with low
resistors gives 7.69%. The cold ff crossing with high resistors, where the gain is highest
(22.1 dB in the band), holds mu above 1.0 but reaches only 1.039 at 1.83 GHz against the
margin of 1.05. The longer shunt that back-off PAE at ss_hot needed is what raised it (1.058 at
ss_cold with the 360 ohm shunt and the 4.0 nH coil against 1.068 now at the corner itself, but
1.040 at the ss crossing with 3.6 V and a 540 ohm shunt). It stays in signoff/pending.

The whole set of eight crossings now runs from `make crossings` (corner tables, Crossings), with
every bench that has rows and no mismatch samples. Its first run, at 07babbe with MB's standby at
0.2 mA, met every row of the specification at every crossing except back-off PAE at three hot
crossings with low resistors (7.84%, 6.95% and 7.44%), and found four things that the locked
corners do not show:

- **The thin oxide through the mode edges reaches 1.994 V** (MB's Vgd) at ss, 85 C, 3.6 V with
  low resistors, against 1.95 V. The static stress there is 1.77 V. It stays in signoff/pending.
- **The back-off level below 7 dBm had 0.037 dB still to come** at ss, -20 C, 3.0 V with low
  resistors, where the gate biases settle slowest, against the 0.02 dB of backoff_settled.
- **One VSWR 3:1 load phase gave no figure** at ff, 85 C, 3.0 V with high resistors: its record
  drifts by 0.6 mV a window without converging, so the post script refused to extrapolate and
  the four 3:1 rows are not measured there.
- **mu above 0.5 GHz is 1.037** at ff, -20 C, 3.6 V with high resistors (1.039 before MB's
  standby was halved, which raised the ss crossing but not this one).

The second run, at 64efa61 with the EN-rise gate in bpa_bias and the enrise bench, moved
back-off and full-mode PAE by at most 0.003 points and the thin oxide through the mode edges by
at most 0.004 V at every crossing. Two things are new:

- **The whole-IP self-test stopped** at ss, -20 C, 3.6 V with high resistors: ngspice gave up at
  728 ns, as the back-off output rose after EN, with a time step too small at the bench's
  reltol of 3e-3. A copy of the run at reltol 2.5e-3 ran through and read PASS with RESULT 111.
  The bench keeps its tolerances, and the crossing stays in signoff/pending.
- **Three more VSWR cases gave no figure**: 3:1 and 10:1 at ff, -20 C, 3.6 V with high
  resistors and 10:1 at ff, 85 C, 3.6 V with low ones, each one load phase whose record creeps
  by a few parts in 10^4 a window without converging. They stay in signoff/pending.

### Back-off PAE with one point of margin

The project row pae_backoff_margin holds back-off PAE to 9%, one point over the specification,
so that the crossings hold 8%. At 7 dBm the stage is already close to class B: at ss_hot with
6 dBm of output MA carries 11.4 mA of DC for 16.9 mA of fundamental (1.49 against the 1.57 of
class B) and MB carries none. Of about 47 mW at ss_hot, the stage takes 39, the driver 7 and the
bias 1.5, and the 1.1 mW of drive is a fifth of the output. At 3.6 V the stage's 12 mA alone is
43 mW, so with the driver's 2.3 mA the PAE at 7 dBm cannot pass about 9% while the load line is
set for 17 dBm, and at 85 C with low resistors, where the driver takes 2.8 mA, not 8%.

The tries below are scratch runs of the backoff bench on the tree of 2748acf, with bpa_bias as
an edited schematic and the other four blocks extracted. The output at 6 dBm of drive is the
back-off level that the self-test reads, whose margin to the high threshold is 2.1 dB at
ff_cold (corner tables, Self-test readings and thresholds).

| try | tt | ss_hot | ff_cold | ss, 85 C, 3.0 V, R low | ss, 85 C, 3.6 V, R low | output at 6 dBm drive, ss_hot and ff_cold, dBm |
|---|---|---|---|---|---|---|
| as drawn (tt and ff_cold from the CI run at 2748acf) | 8.90 | 8.30 | 8.74 | 7.82 | 6.94 | 8.59 and 10.69 |
| 1. back-off driver leg 45 to 55 uA | - | 9.31 | 8.84 | 8.62 | 7.41 | 10.26 and 12.33 |
| 1. the same at 65 uA | - | 9.48 | 8.80 | 8.78 | 7.53 | 11.60 and 13.64 |
| 2. back-off driver leg from IREF (pb18) in place of the PTAT, 55 uA | - | 9.13 | 8.79 | 6.83 | 6.64 | 9.72 and 11.60 |
| 3. back-off class-A leg 2.0 to 3.0 mA | 9.09 | 8.97 | 8.82 | 8.41 | - | 9.17 and 11.17 |
| 3. the same at 3.5 mA | 9.13 | 9.19 | 8.85 | 8.61 | - | 9.39 and 11.36 |
| the same at 1.5 mA | - | 7.44 | - | - | - | 8.23 at ss_hot |
| driver shunt 440 to 530 ohm | - | 8.96 | - | - | - | 9.13 at ss_hot |

Try 2 is the change that makes the back-off driver follow IREF: it removes the PTAT leg's rise
with low resistors, but the shunt still falls with them and the gain falls further (6.83% at the
low-resistor crossing). The PTAT leg over res_high_po is what holds the driver's saturated swing
across the resistor corner. Tries 1 and 3 lift every corner but ff_cold at 3.6 V, and they lift
the back-off output at the self-test's drive by 0.7 to 3 dB, which takes the high threshold's
margin at ff_cold from 2.1 dB to 1.4 dB or below. The class-A leg at 3.0 and 3.5 mA also left
0.021 and 0.025 dB of back-off output to come at ff_cold against the 0.02 dB of backoff_settled.
The larger shunt costs full-mode mu, whose cold margin is already the thinnest row. None was
taken. The change that would serve both is a back-off driver current of constant gm, from a
strong-inversion replica of M1 against a res_high_po matched to the shunt, so that the driver's
gain holds across process, temperature and the resistor corner while ff_cold runs at less
current and a narrower back-off level reaches the self-test. It stays open with the rows in
signoff/pending.

## Layout

- **The first extraction of bpa_drv and bpa_out detuned the amplifier.** The first drawn bpa_out
  added 0.92 pF on X, 0.66 pF on the drain and 0.35 pF on drvo, and bpa_drv 0.09 pF more on
  drvo. On the extracted netlists the full-mode output fell to 16.87 dBm at ss_hot and the least
  mu to 0.95 to 0.97 at every corner. Retuning the driver coil to 5 nH and the choke to 2.9 nH
  gave back the output (17.95 dBm) but not mu (0.925 at ss_cold).
- **Cause: 0.50 pF from RFOUT to X.** Runs of the extracted stab deck at tt with one capacitor of
  the extraction edited showed it: with the RFOUT-to-X capacitor removed mu came back to the
  schematic's 1.017 floor, with X-to-VSSPA (0.29 pF) removed it stayed at 0.966; at 0.25 pF it
  held 1.06 in the band, at 0.35 pF it fell to 1.00 at 5.5 GHz. Magic runs on cut-down cells
  split the 0.50 pF into about 0.22 pF between the met1 strips of neighbouring source and drain
  fingers of MC, 0.12 pF from the met2 straps over the opposite strips, and the rest from the ten
  X tracks in met3 that crossed the drain straps beside the RFOUT tracks. The same tracks also
  carried the whole stage current (about 50 mA at ff_cold) in 18 um of met3, near three times
  the estimated limit below.
- **Fix: bpa_out drawn again as two row pairs.** From the bottom: VSSPA bus, the first class-A/B
  row, an X sheet, the first cascode row, the RFOUT sheet over a tap, the second cascode row, the
  second X sheet, the second class-A/B row, the second VSSPA bus. X never crosses RFOUT, each X
  sheet carries its pair's current straight across, and only the drain current runs along the
  array, in the RFOUT sheet to its right end. The met1 of every source and drain strip runs only
  under its own strap, so neighbouring source and drain strips never lie side by side in met1.
  MA and MB now have 2.5 um fingers, so that their rows are as long as the cascode rows; the
  schematic, the class-A and class-B replicas in bpa_bias and the bias benches' loads follow.
  Extracted: RFOUT to X 0.17 pF, X to VSSPA 0.16 pF, gB to X 0.05 pF. stab on the extracted
  driver and output stage held the 1.017 floor at all four corners before the retune.
- **Current density was judged against figures that were not the kit's.** These notes said the
  kit states no current-density rule and sized the straps to published estimates. The kit's
  technology LEF for its standard cells (sky130_fd_sc_hd, at Tj = 90 C) gives average figures of
  2.8 mA/um for met1 and met2, 6.8 mA/um for met3 and met4, 0.36 mA a mcon, 0.29 mA a via and
  0.48 mA a via2 or via3, and RMS figures of 6.1 and 14.9 mA/um. The layout files of bpa_drv and
  bpa_out now record each RF strip and cut with the share of the full-mode current that crosses
  it, and layout/current_density.py, which `make layout` runs, reads the LEF and prints the ratio
  of each (at 60.4 mA of stage current and 4.04 mA of driver current, the largest over the four
  corners in the CI run at 75a2afe; RMS taken as pi/2 times the average). A strip's current is
  counted where its met1 runs past the strap that collects it. One cut array was above half of
  its figure: the class-A/B straps held two vias a strip (0.157 mA a via, 54%) and now reach the
  diffusion's edge with three (36%). M1's strips, of which the half beside each strap carries
  half of two fingers' current, were close to it (48%) and went from 0.26 to 0.37 um (34%).
  drvo's pin went from 2 to 4.2 um (34%); its 2 um riser carries only the upper row's half
  (36%). The worst strip is now 42% of its figure in bpa_out (MC's source strips) and 39% in
  bpa_drv (M1's vias). Not rated: the LEF gives no figure for li, and in a split strip of MC the
  far part of the finger reaches its met1 through li, up to 0.30 mA in a 0.17 um li strip.
- **Magic counts each MIM's plates twice.** The extraction reports the overlap of a MIM's met4
  top plate over its met3 bottom plate, inside the capm area, as wiring capacitance between the
  two nets, at the metal4-to-metal3 figure of the kit's Magic technology file (84.03 aF/um2),
  although the capacitor's model already holds the plates' capacitance. Checked against the
  drawn plates: of the 204.5 fF that Magic puts between drvo and ga, 189.3 fF is CcA's three
  plates, and the rest is the met4 bridges between them over the bottom plate; likewise 126 fF
  of CcB's 138 fF, 525 fF on MC's 12.5 pF decap and 302 fF on the driver's input capacitor. The
  interstage coupling is therefore 4.2% larger in every run than drawn. With it taken off the
  merged netlists, signoff takes bpa_drv's netlist (518 fF of wiring against Magic's 2201 fF) for
  no extraction of the cell and runs nothing, so the effect was not simulated. The netlists keep
  it, layout/merge_fingers.py prints each pair's share, and the item stays open in
  signoff/pending.
- **The transient benches ran several times slower on the extraction.** Magic writes every
  finger as a device (613 in bpa_out, 408 in bpa_bias), and the top bench passed its 15 minute
  limit at tt. layout/merge_fingers.py writes each transistor's fingers as one device with nf
  fingers and the summed diffusion, as the schematic does, and keeps every wiring capacitor;
  `make extracted` runs it after `signoff extract`, and the configuration simulates that
  netlist. The pout record at tt took 52 s instead of about 7 minutes and read 17.04 against
  17.27 dBm finger by finger (the tool's note gives finger-by-finger runs up to 20% more gate
  capacitance and less gate resistance).
- **Retune on the drawn blocks.** The extraction moved the small-signal peak from 1.77 to
  1.52 GHz and cut full-mode output at ss_hot to 15.84 dBm and back-off output at 6 dBm drive to
  6.38 dBm at tt. The coils were rescaled at Q = 10 (their series resistance follows): driver
  coil 6 to 4.7 nH (peak back at 1.85 GHz, still below the band as the stability plan wants),
  choke 3.73 to 3.1 nH. The drawn driver gives about 0.6 dB less gain, so back-off needs more
  input: with the driver's 300 ohm shunt back-off PAE was 8.05% at tt (4.4 nH coil), with
  330 ohm 8.36% at ff_cold and 8.43% at tt, and 360 ohm gave 8.57% at ff_cold. A driver coil of 4.4 nH put the peak in the band and dropped mu
  to 0.988 at 2.09 GHz at ss_cold, so it was not taken.
- **Magic crashes now and then in CI.** In the second CI run on a clean clone, Magic exited with
  signal 11 while loading its DRC CIF style for bpa_drv, so signoff failed the drc check of
  signoff/bpa_drv.toml (a check that cannot run fails). Six runs of the same configuration on
  the same clone right after passed. It crashed the same way once more in the CI run at
  69f6803, and 20 runs of signoff's own Magic script for that check on the copy of that run, with
  the same empty HOME and under the load of the rest of CI, all passed; a new CI run of the same
  commit passed. A crash of the same kind is reported against Magic under the title "Segfault
  setting DRC style". Nothing in the layout was changed for it.

### Gate feed resistance

The extraction is capacitance only and the kit's transistor models hold no gate resistance, so
the series resistance of the drawn RF gate feeds has to be added by hand. The layout files of
bpa_drv and bpa_out record each feed's segments as it draws them (layer, length, width, cut counts, and whether a
bar or finger is fed from one end or both) in build/gds/CELL.feeds.json, and layout/gate_feeds.py,
which `make extracted` runs after the finger merge, turns them into ohms with the sheet and
contact resistances of the extract section of the kit's Magic technology file, "SkyWater SKY130:
Open Source rules and DRC". A bar or finger that feeds its load along its length counts one third
of its end-to-end resistance when fed from one end and one twelfth when fed from both. A finger's
poly is Rsh W / (3 L) from one end, plus its neck between bar and diffusion, divided by the finger
count. Parallel cuts divide and series segments add.

Each feed runs from its capacitor plate (CcA, CcB, Cin, or the top plate of the gate decap) to the
gate, split where the bias resistor joins (RA and RB at the collector, RV at the collector, Rt at
the termination's head). The merged netlist keeps the gate node's name on the device side, moves
the plate to NODE_plate and the bias resistor to NODE_join, and MC's decap bottom plate to
vcasf_return with the return resistance to vss. The wiring capacitance stays on the gate node.

Resistance of today's drawing, as printed by `make extracted` at 07c85de, in ohm:

| feed | from | line | bars | wiring | finger poly | total |
|---|---|---|---|---|---|---|
| ga (MA) | CcA plate | 12.62 | 12.33 | 24.95 | 3.96 | 28.91 |
| gb (MB) | CcB plate | 34.62 | 12.24 | 46.86 | 1.32 | 48.18 |
| vcasf (MC) | decap top plate | 2.83 | 13.10 | 15.93 | 1.58 | 17.51 |
| MC decap bottom plate to VSSPA | | | | | | 1.72 |
| g1 (M1) | Cin plate | 0.65 | 12.85 | 13.50 | 54.00 | 67.50 |
| vcasd (M2) | decap top plate | 1.46 | 8.06 | 9.52 | 8.88 | 18.39 |

The bars are 0.29 um of met1 over about 97 um, fed at the left end through single via1 cuts, so
every gate of the output stage carries 12 to 13 ohm of bar wiring before its line is counted.
M1's 54 ohm is the poly of twelve 5 um fingers fed from one end.

With these resistors the amplifier falls well short (`signoff sim signoff/birange_pa.toml pout
backoff stab --corner ss_hot,ss_cold -j 2` at 07c85de, extracted bpa_drv, bpa_out and bpa_bias
with the feed resistors, schematics of bpa_det and bpa_cmp). The columns without resistors are
the CI run at b2e50c0 in the README's table.

| figure | ss_hot, no feed R | ss_hot | ss_cold, no feed R | ss_cold |
|---|---|---|---|---|
| pout_dbm | 17.68 | 13.57 | 18.28 | 14.42 |
| pae_pct | 36.7 | 18.24 | 40.9 | 22.10 |
| backoff pae_pct | 8.44 | no value | 10.18 | no value |
| mu_full | 1.0145 | 1.0145 | 1.0145 | 1.0145 |
| mu_backoff | 1.0146 | 1.0146 | 1.0146 | 1.0146 |
| mu_robust | - | 1.0145 | 0.711 | 0.860 |
| gain_min_db | 18.45 | 14.33 | 20.61 | 16.67 |

The back-off bench gives no value because the output never reaches 7 dBm over its drive sweep
(3.03 dBm at most at ss_hot, 3.70 dBm at ss_cold).

The repaired bpa_out (619e022) feeds every bar through met2 islands every 4 um from met3 straps
that run over the rows, one band below the RFOUT sheet and one above it. The cascode fingers
have a bar at each end. The two inner bars lie under a met2 strap between the drain straps,
fed from a met4 column at the left end and met2 risers at the right. The gate decap sits as
five caps beside each VSSPA bus, with its bottom plates part of the bus and its top plates
reaching the vcasf straps in met4 fingers. CcB moved above CcA, so that both plates end
beside the array. A line fed from two ends through unequal feeds is counted by the share of
current that makes both feeds drop the same voltage, which gives the rule's one twelfth for
equal feeds. bpa_out and bpa_drv pass `signoff run` (DRC, LVS and bpa_drv's planted fault).
The drawing of bpa_drv is unchanged.

| feed | line | bars | wiring | finger poly | total |
|---|---|---|---|---|---|
| ga (MA) | 0.05 | 1.24 | 1.29 | 3.96 | 5.25 |
| gb (MB) | 0.16 | 1.29 | 1.45 | 1.32 | 2.77 |
| vcasf (MC), fingers fed from both ends | 0.00 | 0.31 | 0.31 | 0.43 | 0.74 |
| MC decap bottom plate to VSSPA | | | | | 0.002 |

The resistance targets are met, but the full-mode output at ss_hot is not. The straps add
capacitance to the gates, which the extraction holds: ga to VSSPA 180 fF against 140 fF before,
gb to X 79 against 46 fF, gb to vcasf 35 against 12 fF. `signoff sim signoff/birange_pa.toml pout
stab --corner ss_hot,ss_cold,tt -j 2` at 619e022 (extracted bpa_drv, bpa_out and bpa_bias with
the feed resistors, schematics of bpa_det and bpa_cmp) gave:

| figure | ss_hot | ss_cold | tt |
|---|---|---|---|
| pout_dbm | 16.89 | 17.61 | 18.03 |
| pae_pct | 32.81 | 37.43 | 36.22 |
| mu_full | 1.0145 | 1.0145 | 1.0145 |
| mu_backoff | 1.0146 | 1.0146 | 1.0146 |
| mu_robust | 0.919 | 0.761 | 0.847 |
| gain_min_db | 17.02 | 19.34 | 18.26 |

Copies of that extracted bpa_out netlist with one change each, run with the same pout bench at
ss_hot, show where the 0.8 dB to 17.68 dBm goes. With the four gate couplings above set back to
their values before the repair the output is 17.36 dBm, and with the ga and gb wiring set to
zero (finger poly kept) 17.00 dBm. On an earlier state of the repair (wider
straps, 15.88 dBm), cutting bpa_drv's vcasd feed from 18.4 to 1 ohm gave 0.08 dB and g1's from
66.9 to 1 ohm 0.01 dB less. The next redraw has to take the ga and gb straps off the
active rows or shield them, not lower their resistance further.

With the four-pair grounds the same repaired drawing gave 17.03 dBm at ss_hot, and back-off
never reached 7 dBm there (6.97 dBm at 6 dBm of drive). Copies of the extracted netlists with
the capacitors of one drawing swapped into the other, run with the backoff bench at ss_hot,
split the loss: the old drawing without feed resistors gave 8.81%, the old capacitors with the
new feed resistors 7.54%, and the new capacitors without feed resistors 4.93%. Back-off at
ss_hot already needed -0.38 dBm of drive for 7 dBm, close to its saturation near 9 dBm, so a
0.8 dB loss of drvo swing (0.727 to 0.663 V at 6 dBm of drive) pushes it into compression, where
the input power eats the PAE. Neither the choke (2.6 to 3.1 nH) nor the driver coil alone
(3.7 to 4.7 nH, 5.7% at best with 4.3 nH) gave it back. A larger drvo shunt together with a
smaller driver coil did: `signoff sim` at ss_hot, ff_cold and ss_cold with scratch copies of the
schematic and merged netlist of bpa_drv:

| shunt length, um | driver coil, nH | back-off PAE ss_hot, % | ff_cold, % | ss_cold, % | pout ss_hot, dBm | least mu above 0.5 GHz, ss_cold at 3.6 V |
|---|---|---|---|---|---|---|
| 4.0 (360 ohm) | 4.7 | none | 7.70 | | 17.03 | |
| 4.8 | 4.7 | 4.95 | 8.40 | | | |
| 5.2 | 4.7 | 6.12 | 8.55 | | | |
| 5.2 (about 440 ohm) | 4.3 | 8.27 | 8.74 | 10.15 | 17.72 | 1.053 |
| 6.0 | 4.3 | 8.82 | 8.89 | 10.43 | 17.84 | 1.040 |

The shunt is now 5.2 um long and the coil 4.3 nH, the first row that holds both the back-off
PAE and mu_margin. The longer shunt moved its supply head in bpa_drv by 1.2 um, and bpa_drv
passes DRC and LVS with its planted fault caught.

### Substrate link

What sets the link is drawn: a VSSPA tap ring, 1 um wide, 1 um outside everything else of
bpa_out and inside its substrate cut, tied to the rail that joins the stage's tap rows; a VSS tap
ring of the same width around bpa_drv, tied to the current sink's tap and, on the side that faces
bpa_out, to the VSS plate of the capacitor array; and the space between the blocks' outlines in
the core, BLOCK_SPACE = 20 um in layout/draw.py, which layout/plot_core.py uses to place
the blocks. The two rings face each other over 118.5 um (the height of bpa_out's ring) with 21 um
between their outer edges. bpa_bias, on bpa_out's other side, also has a VSS tap ring, so a
second path of the same geometry lies in parallel and halves each figure below, which are given
for one side.

The estimate, by hand from that geometry (numbers from the drawing of layout/bpa_drv.py and
bpa_out.py as committed with this note, not from an extraction):
- Surface path: the kit's Magic technology file (SkyWater SKY130: Open Source rules and DRC,
  extract section) gives the p-well sheet as 4.4 kohm/sq, so 4.4 kohm x 21 / 118.5 = 780 ohm.
- Bulk path: the kit states no bulk resistivity. Two coplanar strips of width w = 1 um with a
  gap g = 21 um on a half-space of resistivity rho conduct R = 2 rho K(k) / (K(k') L), with
  k = g / (g + 2 w) = 0.913, K(k) = 2.34 and K(k') = 1.64. A lightly doped bulk of 10 ohm cm
  gives 2.4 kohm, and both paths together 590 ohm. A heavily doped bulk of 0.02 ohm cm under an
  epitaxial layer gives 4.8 ohm.
- The ring's own met1: bpa_out's ring is tied on its right, and its left side, which faces
  bpa_drv, is about 265 um of 0.92 um met1 away each way round (125 mohm/sq), about 36 ohm each
  and 18 ohm in parallel. The side that faces bpa_bias is tied where it lies. The stage's inner
  tap rows reach the same substrate straight from the VSSPA metal, so with a heavily doped bulk
  the link falls below the ring's figure.

So the link lies between a few ohm and about 300 ohm with this drawing (both sides), and open
would need a deep n-well. The stab bench judges mu for every link from 1 ohm, a third of that
few, to open, and the nominal runs keep 10 ohm at 27 C. Drawing both rings moved no figure: at ss_hot
full-mode output stayed 17.72 dBm, and at ss_cold mu_margin stayed 1.068 and 1.053 at 3.6 V
(signoff sim pout and stab, extracted bpa_drv, bpa_out and bpa_bias, on this drawing).

## Model

- **Gear integration lost 0.08 dB in the model's input resonator.** At a 10 ps step the compiled
  model read 0.08 dB under its own law at 6 dBm, because gear damps a lossless resonance. The
  model's decks use trapezoidal integration and agree with the law within 0.02 dB (a pytest case
  checks it). The transistor decks keep gear.
- **A negative power term let the back-off current fall past the fitted drive.** The first fit
  gave a2_back = -0.089 A/W, which fitted the levels up to 6 dBm a little better but makes the
  VDDPA current fall once the model is driven past them. The current law is now fitted with every
  coefficient held at zero or above, and a2_back came out at 2.5e-5 A/W. The residual at tt went
  from 0.30 to 0.29 mA. Back-off PAE still falls below zero at 10 dBm of drive in the sweep,
  because back-off output saturates near 9.5 dBm, under the drive itself.
- **Back-off gains about 1 dB with drive at small signal** (8.9 dB from the .ac run, 9.8 dB at
  -12 dBm). The saturation law cannot expand, so the back-off compression fit is off by up to
  0.25 dB. One detector law serves both modes and is off by up to 0.43 dB of reading.
- **A pout fault through the detector was not caught.** A divider cap ten times too large
  (2.5 pF on RFOUT) moved full-mode output by only 0.2 dB at ss_hot, because the choke and the
  drain capacitance absorb it. The circuit fault that moves a figure of the model is therefore a
  lower divider cap that is too small, which the model's detector law shows at 4.8 dB from the
  datasheet's law at tt (0.05 dB without it).
- **The refit left the model's defaults behind.** After `make model-sweeps` wrote the tt fit
  on the five drawn blocks into model/params_tt.json, the defaults in model/bpa_pa.va were still
  the earlier fit, and the pytest cases that hold the defaults to that file and the compiled model
  to its law failed in CI (f0 1.8485 against 1.8236 GHz). The defaults now carry the new fit to
  five digits. With the new fit's sharper full-mode saturation (p_full 2.67 against 2.03) the
  compiled model's VDDPA current at 6 dBm then read 0.24% under its law at a 10 ps step, against
  the case's 0.2%, so the model's own decks run at 5 ps, where every case passes.

## Sequencer flow

- **Yosys recodes the step register to one-hot** and drops the DONE bit, so the binary encoding
  of the RTL is not the one built. The select of the EN and MODE pass-through is the IDLE flop's
  output ORed with the TEST pin, so it stays free of glitches.
- **The pass-through rested on an unreset register.** Its select was the IDLE state alone, and
  only clocks with TEST low clear the registers. Woken in FULL with step_en high, TEST and EN low
  and CLK stopped, the sequencer enabled the amplifier against its pin for as long as the clock
  stayed stopped, and for 3 clocks (217 ns) once it ran. The reset test counts only unknown
  outputs and the self-checking bench starts from a cleared sequencer, so neither saw it. TEST
  low now selects the pins by itself. The seqwake bench, which wakes the registers in each of the
  eight state codes, read 138 wrong cases of 320 before and none after.
- **The stock flow buffers every signal port** with clkdlybuf4s15_1 (about 0.33 ns at the slow
  corner), which costs nothing at 72 ns.
- **The flow's SPEF comes from the platform's nominal extraction rules**, and the clock tree's
  dummy load clkload0 is the only unannotated driver (it drives nothing). The setup figure is
  set by the 5 ns bound on the asynchronous inputs; the worst clocked path has 35.7 ns of slack.

## CI time

- **The first CI run with the model, the sequencer's benches and the flow took 1908 s**, over
  the 30 minutes that CI aims at (commit fc39d52). The amplifier's configuration spent 1759 s on
  its rows and 136 s on its faults. The runs add up to 12,900 s of CPU, and the whole-IP self-test
  (12 runs of about 450 s) starts only after the detector's 64 mismatch samples, so for its last
  400 s four of the eight cores stood idle.
- **KLU cut every transistor run by a fifth to a third.** With `[spice] options = "klu"` the top
  bench took 262 s at tt against 413 s with the default sparse solver and the detector 61 against
  79 s, and every figure of pout, backoff, stab, modestep, iq, bias, cmp, detector and top at tt
  came out equal to the printed digits (the top bench's readings moved by 0.1 mV in 189 mV, at
  its looser tolerance). No bench runs .noise, which KLU breaks. The CI run at 595ec2f took
  1123 s in all, and failed on the model bench (next note).
- **KLU stopped the model bench's transistor runs at ff_cold and ss_cold** with "Timestep too
  small" at the VDDPA decoupling node in the first 0.2 ps (CI run at 595ec2f). These decks run an
  .ac analysis, then reset and a transient. They now set the sparse solver again after each
  reset, as reset reads the deck's options anew, and run at every corner with the figures of
  the sparse runs before.
- **A coarser detector step was not taken.** At a 20 ps step in place of 10 ps the detector ran
  30% faster, but full-mode output at -6 dBm of drive read 0.42 dB low at tt (0.17 dB at 15 ps),
  because gear damps the board's resonances at a coarse step.
- **The model bench runs its two transistor runs at once**, one thread each, which took it from
  73 to 55 s at tt before KLU. Its fault reruns it at four corners, two at a time.
- **CI took 2594 s on five drawn blocks** (clean clone at 4d837cf), over the 35 minutes that it
  aims at, against 1752 s at 75a2afe with three. The amplifier's rows took 2406 s of wall time
  and about 19,000 s of CPU on 8 cores, two thirds of it in the detector's 64 mismatch runs
  (about 96 s each) and the 12 whole-IP self-test runs (about 560 s each), and the detsettle
  bench added 1540 s. The run is CPU-bound, so a shorter CI needs fewer or shorter runs.
- **CI took 2307 s at bda9978** with the enrise bench (eight runs of 300 ns after EN) and the
  sequencer's wake test added, against 2594 s at 4d837cf. It is still over the 30 minutes that
  CI aims at.
- **`make check` runs the pytest cases and the three block configurations beside the
  amplifier's configuration** instead of before it.
- **The flow failed under `make check`.** The calling make's jobserver flags reached ORFS through
  MAKEFLAGS, and its steps raced ("No rule to make target ... 2_1_floorplan.sdc"). flow/run_flow.sh
  clears MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES before it calls ORFS.
