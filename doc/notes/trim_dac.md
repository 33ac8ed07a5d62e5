# trim_dac

The trim DAC adds a static differential current of 25 nA per code step into the first integrator, ahead of its steering, to cancel the modulator's offset. It is built from 32 equal PMOS units of 12.5 nA that are steered to outp or outn by the five trim bits.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V |
| vss | supply | ground |
| pb | input | not connected inside |
| pc | input | not connected inside |
| nb | input | bias line, gate of the reference stack |
| trim0 to trim4 | input | static code, two's complement, at vddd levels |
| outp, outn | output | current sourced into the integrator, 0.55 to 0.95 V |

The output is the current into outp less the current into outn.

| trim4 | trim3 | trim2 | trim1 | trim0 | Code | Output |
|---|---|---|---|---|---|---|
| 1 | 0 | 0 | 0 | 0 | -16 | -400 nA |
| 1 | 1 | 1 | 1 | 1 | -1 | -25 nA |
| 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 1 | 1 | 15 | 375 nA |

## Circuit

Each unit is four pfet fingers W=0.5 L=20 in series. A group of n units is drawn as four fingered devices of nf = n in series, so that the whole-modulator benches evaluate 28 source devices in place of 128. At 12.5 nA this gives about 0.23 V of overdrive and 40 um2 of gate, both for matching. All units share one gate (unit_gate). Eight further units, connected as a diode, set that gate from the drain current of eleven nb units (nfet W=1 L=4) in series, about 96 nA.

The units form groups of 1, 2, 4, 8 and 16, plus one fixed unit. A fingered group shares one mismatch draw, whose spread the kit scales with the group's whole gate area, as it would for the sum of its units. Each group drain has two nfet switches, one to outp and one to outn.

| Group | Units | To outp when | To outn when |
|---|---|---|---|
| bit0 to bit3 | 1, 2, 4, 8 | its bit is 1 | its bit is 0 |
| bit4 | 16 | trim4 is 0 | trim4 is 1 |
| fixed | 1 | never | always |

With a unit current I, bits 0 to 3 give 2I(trim0 + 2 trim1 + 4 trim2 + 8 trim3) - 15I, bit 4 gives 16I - 32I trim4, and the fixed unit gives -I. The sum is 2I times the code, which is 25 nA per step for I = 12.5 nA, and code 0 balances 16 units against 16.

The switch gates take trim0 to trim4 directly, and their complements from static inverters on vdda. The switches are nfet W=20 L=0.5 so that bit 4 still passes its 200 nA at ss_cold with the output at 0.95 V, where the gate drive is only 0.76 V against a body-raised threshold. The fixed unit has an always-on switch of the same size. The DAC draws 0.47 to 0.49 uA from vdda.

After power-up the output settles to within 1 nA about 110 us after vdda is up, because the 96 nA of the diode must charge the gates of 160 long devices. A change of code only moves the steering and settles much faster.

## Results

Figures from benches/trim.sp over all 32 codes, with outp and outn held at 0.75 V and the bias lines from bias_mirror.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| trim_step_min_na | 23.90 | 24.60 | 23.44 | 20 to 30 |
| trim_step_max_na | 23.91 | 24.61 | 23.59 | 20 to 30 |
| trim_zero_na | 0.006 | 0.006 | 0.075 | -5 to 5 |
| trim_full_na at code -16 | -382.4 | -393.7 | -375.6 | |
| trim_full_na at code 15 | 358.5 | 369.1 | 352.2 | |

Every step is positive, so the transfer is monotonic at all three corners. With outp at 0.55 V and outn at 0.95 V, or the reverse, the same deck gives a zero code within 0.54 nA and unchanged steps. The step sits 2 to 6 % below 25 nA because the series stack carries less than the ideal eleventh of a unit.

Mismatch is not part of these limits. Over 8 samples at tt the steps stayed between 22.3 and 26.4 nA and the zero code within 0.8 nA.

## Design failures

The switches were first nfet W=1 L=0.5. At ss_cold with an output at 0.95 V they passed at most 23 nA, so bit 4 collapsed and the zero code moved by up to 191 nA. They are now W=20, which passes about 860 nA at the same point.

Ten nb units in series gave 105 nA where 125 nA was expected, which put the step 4 to 8 % high. Eleven units bring it to 2 to 6 % low, the smaller error at the worst corner.

With units of two pfets W=0.5 L=20, mismatch samples reached steps of 31 nA. Units of four such pfets keep the 8-sample range within 22.3 to 26.4 nA.

The first cut drew every unit as four separate devices, 192 devices in all. In the whole-modulator transient this block alone took about 15 % of the simulation time although it is static, so each group became four fingered devices (60 devices in all). The trim bench gave the same step of 23.9 nA at tt afterwards (`signoff sim signoff/elvasi.toml trim --corner tt`, schematic).
