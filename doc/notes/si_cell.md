# si_cell design notes

## Regulating amplifier margin at the second integrator's size

The first cut had no compensation capacitor on the regulating amplifier output. The `stability`
bench gave 54 degrees for the second integrator's cell (6 fingers) at ss_cold and 58 at tt,
against the 60-degree limit. The crossover (about 50 MHz) sat close to the pole of the amplifier's
NMOS mirror node. Halving the tail current moved both by the same factor, because the amplifier
runs in weak inversion, and gained only 3 degrees.

A 7 um x 7 um MIM capacitor (about 0.1 pF) on each amplifier output lowers the crossover below the
mirror pole. The same bench then gave 82.5 to 84.7 degrees for both cell sizes in both phases at
tt, ss_cold and ff_hot (schematic, bias lines from the ideal scratch replica), and 82.6 to 84.8
degrees with the real bias_mirror at tt and -40, 27 and 85 C (`signoff sim ... stability --corner
tt`). The second integrator's cells also take one tail finger (1.25 uA) in place of two.

Since the memory cascodes went to twice the memory width at L=0.35 (below), the loop no longer needs
the capacitors to meet the 60-degree row. The planted fault tests/faults/uncompensated_regulator.patch,
applied to a scratch copy, gave 62.69 degrees at worst (second integrator, sample phase, ss_cold at
-40 C) and 65.1 to 68.8 degrees at tt, ss_cold and ff_hot at -40, 27 and 85 C, against 75.67 degrees
at ss_cold and -40 C with them, where the second integrator keeps 84.5 (`signoff sim
signoff/elvasi.toml stability --corner tt,ss_cold,ff_hot -j 3`, schematic). The same copy with the
cascodes put back at the memory width and L=0.5 gave 57.75 degrees at ss_cold and -40 C, so the wider
cascodes make up most of the difference. The capacitors stay: 62.7 degrees leaves under 3 degrees
for the drawn cell's parasitics. The fault no longer fails the stability row and stands in
signoff/pending as a miss. A second planted fault, tests/faults/uncompensated_pin_amplifier.patch,
removes the input stage's 0.5 pF dominant-pole capacitor; a scratch copy gave 2.3 to 6.6 degrees at
tt, ss_cold and ff_hot at -40 and 85 C.

## Finger width and the sense and copy ratios

Devices of the kit do not scale with W: a pfet of W=115 L=2 at the gate voltage of a W=2.5 unit
carried 68 % of 46 units. Every memory device is therefore nf fingers of 1.875 um, the
common-mode sense device is one finger and a copy is two fingers, and current sources use
fingers of the 2.5 um pb unit. Fingers still drift by about 1 % (pfet) and 3 % (nfet) against a
single unit at ss_cold and ff_hot, because the kit computes the corner shift from the total width.
That moves only the feedforward gain and the copy ratios, which the loop does not need exactly.

## Pair and cascode sizes for headroom

The regulating amplifier's pair is one pfet of W=3 L=1 per tail finger (W=6 with two fingers in the
first integrator, W=3 in the second), and the memory cascodes are twice the memory width (2 nf
fingers of wf at L=0.35). The tail node of the amplifier must stay 100 mV below the tail's limit
when cold and the cascode gate 100 mV below the pair's drain limit when hot, and the wider cascode
gives the second of these 35 mV (integrator1.md). The sense cascodes (two fingers) and the copy
cascodes of both integrators (four fingers) follow the memory cascode's density.
