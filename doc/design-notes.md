# Design notes

Each note is a failure met while the first cut was built at tt, with its cause and the fix.
Figures come from schematic runs at tt unless a note says otherwise.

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

mu is under 1.0 at tt in full mode (0.39 at code 15, 0.45 at code 8 near 2.2 GHz) and just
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
the input coil and a damped VDDPA decap had no useful effect. The rows mu_full and mu_backoff stay
open in signoff/pending.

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
  the output stopped at 4 dBm. The back-off leg is now 70 uA, which gives 7 dBm at -3.6 dBm of
  drive and 9.8 dBm at 6 dBm.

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

## Sequencer and co-simulation

- **wrs2p writes nothing without Rbase.** The S-parameter benches set `let Rbase = 50` first.
- **d_cosim maps ports in declaration order**, vectors MSB first, and starts every input at 0.
  Outputs read 0 until their first change, so an unknown output is only visible in Icarus.
- **Icarus 13 returned 1 for $isunknown on a concatenation of known variables.** Assign the
  concatenation to a vector first.
- **The self-test bench took 7 minutes** at a 15 ps step. The step count is set by the truncation
  error, not the step limit. With reltol 3e-3 and trtol 20 it takes about 220 s at tt, still
  above its 120 s budget.
