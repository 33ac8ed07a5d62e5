# bias_mirror

The bias mirror turns the 10 uA reference current at iref into the four bias lines of the IP. Every line is derived from iref alone, with no loop through another line, so the block has no zero-current state and needs no start-up circuit.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V |
| vss | supply | ground |
| iref | input | 10 uA into the pin, from the bench reference (the pin sits at 0.72 to 0.82 V) |
| pb | output | gate of the PMOS sources, 1.25 uA per pfet W=2.5 L=2 unit |
| pc | output | gate of the W=2.5 L=0.5 cascode above each pb unit |
| nb | output | gate of the NMOS sinks, 1.25 uA per nfet W=4 L=8 unit |
| vx | output | drain reference of the memory devices, 0.30 to 0.34 V |

## Circuit

The input current flows through eight self-cascoded pairs, each an nfet W=2 L=8 under an nfet W=100 L=1, with both gates at iref. The wide upper device runs at a lower gate-source voltage and holds the node between them at 0.23 to 0.28 V. A second, identical set of eight pairs copies the 10 uA into the pb reference. Since both sets share one gate and carry the same current, the copy is exact except for their different drain voltages (iref against pb), which costs at most 0.12 % at ss_cold.

The pb reference is made of eight pb units, each under its own pc cascode, and pb is taken from the cascode drains. The reference units thus see the same source-drain voltage as every unit in the IP, and the copy current sets exactly 1.25 uA per unit.

pc comes from a pfet W=1 L=5 in triode in series with a copy of the cascode unit. Both gates are at pc and the leg carries 1.25 uA from a plain nfet W=2 L=8 at iref. The triode device sets 0.29 to 0.38 V across every pb unit. Note that pc sits at 0.22 V at ss_cold, which is too low for a self-cascoded sink, so this sink is a single device.

nb is the gate of four diode-connected nfet W=4 L=8 units fed by four cascoded pb units. Their W/L of 0.5 gives a saturation voltage low enough for the pin-bias devices of the input stages, whose drains sit at vx.

vx is the difference of two gate-source voltages. A narrow nfet diode (W=0.42 L=6.85) at 1.25 uA runs at a high current density and drives a source follower (W=10 L=8) that carries 1.25 uA in weak inversion from a plain nfet W=2 L=8 at iref. Like the saturation voltage of the memory devices, vx rises with temperature (0.39 V at ss and 85 C, 0.26 V at ff and -40 C), while the process shift of the narrow diode holds it inside 0.30 to 0.34 V at the three corners. The diode length sets the level, at about 30 mV per um.

MIM capacitors hold pb and pc to vdda, and nb and vx to vss (1.6 pF on pb and vx, 0.8 pF on pc and nb). The follower sinks only 1.25 uA, so an upward kick on vx decays at about 0.8 mV/ns.

The first modulator of the reference thesis took three fixed bias voltages, adjustable by external resistors (M. Loulou, "Study of the switched-current technique: application to sigma-delta analog-to-digital conversion", thesis, Universite Bordeaux 1, 1998, chapter V, section III-1). Here every line follows iref instead, so the feedback DAC level tracks the reference current.

## Using the lines

A current must be scaled by repeated unit instances, never by a wider device or by fingers. In this kit the current at a given gate voltage is far from proportional to width. A fingered device matches the units at tt, but the kit's corner shifts follow its total width, so it drifts at ss_cold and ff_hot. The table gives the current of each device against the same number of units.

| Device at the line | tt | ss_cold | ff_hot |
|---|---|---|---|
| pfet W=10 L=2 with a W=10 L=0.5 cascode, against 4 pb units | 0.72 | 0.70 | 0.74 |
| pfet W=25 L=2 with a W=25 L=0.5 cascode, against 10 pb units | 0.70 | 0.67 | 0.71 |
| nfet W=4 L=4, against 4 nb units | 1.22 | 1.35 | 1.12 |
| nfet W=20 L=4, against 20 nb units | 1.31 | 1.52 | 1.17 |
| pfet W=25 L=2 nf=10 with a W=25 L=0.5 nf=10 cascode, against 10 pb units | 1.000 | 1.009 | 0.993 |
| nfet W=20 L=4 nf=20, against 20 nb units | 1.001 | 1.037 | 0.971 |

The nb unit carries exactly 1.25 uA with its drain near the diode voltage (0.72 to 0.81 V). Its channel-length modulation moves the current by up to 1.7 % either way between 0.45 V and 1.2 V of drain voltage.

## Results

Figures from benches/bias.sp (`signoff sim signoff/elvasi.toml bias --corner tt,ss_cold,ff_hot`, schematic, with the W=2 L=8 input legs and the W=4 L=8 nb units). The test pb unit has its cascode and an output held at 0.8 V. Its error is also swept over the output range from 0.3 V to vdda - 0.75 V, and the low and high figures give the extremes. The test nb unit has its drain at 0.8 V.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| pb_unit_ua | 1.2496 | 1.2487 | 1.2503 | |
| pb_error_pct | -0.029 | -0.102 | 0.021 | -0.3 to 0.3 |
| pb_error_low_pct | -0.042 | -0.113 | 0.008 | -0.3 to 0.3 |
| pb_error_high_pct | -0.008 | -0.072 | 0.033 | -0.3 to 0.3 |
| nb_unit_ua | 1.2550 | 1.2528 | 1.2564 | 1.2375 to 1.2625 |
| vx_v | 0.3260 | 0.3092 | 0.3324 | 0.30 to 0.34 |
| idd_ua | 18.8 | 18.8 | 18.8 | at most 40 |

With the unit output at vdda - 0.75 V, the pb device keeps a source-drain voltage of 0.14 V (ss_cold), 0.17 V (tt) and 0.19 V (ff_hot) above its saturation voltage. vx must stay above the saturation voltage of the memory devices (nfet W=30 L=1 at 85 uA) plus 0.1 V, and below their gate-source voltage at 25 uA less 0.2 V. That allows 0.24 to 0.44 V at tt, 0.21 to 0.50 V at ss_cold and 0.26 to 0.40 V at ff_hot.

Mismatch is not part of these limits. Over 12 samples at tt, ten cascoded units in parallel were within 2.7 % of 12.5 uA, with a standard deviation of 1.5 %. Over 8 samples at tt, vx had a standard deviation of 4.5 mV.

When vdda ramps up in 10 us with iref present, every line settles to within 1 mV in 0.3 us after the ramp ends.

## Design failures

A single nfet W=8 L=4 was first taken as the nb diode. Because of the narrow-width effect, a W=1 L=4 unit at its gate voltage carried only 0.76 (tt), 0.65 (ss_cold) and 0.86 (ff_hot) of 1.25 uA. The diode became four repeated units, and the same effect is the reason for the scaling rule above.

The first cut used nfet W=1 L=4 units in both iref legs and as the nb diodes. The noise bench then showed that the flicker noise of the sixteen iref units reached the DAC through pb, 1.9 of the DAC's 2.0 nA in the band at tt, and that the nb units made most of the input stages' noise. The iref units are now W=2 L=8, four times the area at the same W/L, which halves the pb line's share. The pc and vx sinks at iref followed, because a W=1 L=4 sink at the new gate voltage moved pc and vx enough to cost the memory cascodes 37 mV of headroom. The nb units became W=4 L=8, whose lower saturation voltage gives the input stages' pin-bias devices 136 mV or more at every corner and crossing, against 94 mV with the W=1 L=4 unit at ff and -40 C.
