# trim_dac

The trim DAC adds a static differential current of 25 nA per code step into the first integrator, ahead of its steering, to cancel the modulator's offset. It is built from 32 equal PMOS units of 12.5 nA that are steered to outp or outn by the five trim bits. The unit current is set by a diode of 100 further units that carries one nb unit, 1.25 uA, so the step follows the nb line by a ratio of identical devices.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V |
| vss | supply | ground |
| nb | input | bias line, gate of the reference sink |
| trim0 to trim4 | input | static code, two's complement, at vddd levels |
| outp, outn | output | current sourced into the integrator's steering nodes, memory nodes at 0.55 to 0.85 V |

The output is the current into outp less the current into outn.

| trim4 | trim3 | trim2 | trim1 | trim0 | Code | Output |
|---|---|---|---|---|---|---|
| 1 | 0 | 0 | 0 | 0 | -16 | -400 nA |
| 1 | 1 | 1 | 1 | 1 | -1 | -25 nA |
| 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 1 | 1 | 15 | 375 nA |

## Circuit

Each unit is four pfets W=0.5 L=20 in series. At 12.5 nA this gives 40 um2 of gate for matching. All units share one gate (unit_gate).

A group of n units is written as four devices in series, each with m = n and mult = n. The copies made by m are exact copies of the unit, so every group carries n unit currents at every corner. The kit scales the mismatch of a device by 1/sqrt(l w mult), so the group's one draw has the spread of the sum of n independent units. A step depends only on the group sums, so its statistics are those of a circuit written unit by unit.

The reference is one nb unit (nfet W=4 L=8, the device of the bias mirror's nb diodes) that sinks 1.25 uA from a diode of 100 units. It must stay the same device as those diodes. The diode and the output units are the same device at the same gate voltage, and the ratio holds in weak, moderate and strong inversion and over temperature. The sink's drain sits at unit_gate (0.47 V at ss_cold, 0.82 V at ff_hot) against 0.63 to 0.72 V on the nb diodes (scratch copy of the trim bench, schematic), and its channel-length modulation leaves the step 1.3 % low at ss_cold.

The units form groups of 1, 2, 4, 8 and 16, plus one fixed unit. Each group drain has two nfet switches, one to outp and one to outn.

| Group | Units | To outp when | To outn when |
|---|---|---|---|
| bit0 to bit3 | 1, 2, 4, 8 | its bit is 1 | its bit is 0 |
| bit4 | 16 | trim4 is 0 | trim4 is 1 |
| fixed | 1 | never | always |

With a unit current I, bits 0 to 3 give 2I(trim0 + 2 trim1 + 4 trim2 + 8 trim3) - 15I, bit 4 gives 16I - 32I trim4, and the fixed unit gives -I. The sum is 2I times the code, which is 25 nA per step for I = 12.5 nA, and code 0 balances 16 units against 16.

The switch gates take trim0 to trim4 directly, and their complements from static inverters on vdda. The switches are nfet W=20 L=0.5 so that bit 4 still passes its 200 nA at ss_cold with a memory node at 0.9 V. The fixed unit has an always-on switch of the same size. The DAC draws 1.63 to 1.66 uA from vdda (trim_idd_ua of benches/trim_block.sp), of which 1.25 uA is the reference.

The block has 50 devices. Before this change, the power-up settling was 110 us, from 96 nA charging the gates of 40 units. The diode now takes 1.25 uA for 132 units, so the settling should be about four times shorter. It was not simulated again.

## Layout

layout/trim_dac.py draws the cell (`make layout` writes build/gds/trim_dac.gds). The 132 units are horizontal strips of four series pfets (W=0.5, L=20), stacked up the page at a pitch of 0.8 um in five blocks that share four vertical poly sheets, one per series position. N-tap rows between the blocks keep every strip within the latch-up distance of a tap. The 32 output units fill the middle of the central block, flanked by one diode unit each side, and the outer blocks hold the other 98 diode units. In the centre the units go in pairs placed symmetrically about the block's middle line, so every group of two or more units has its centroid exactly there (bit0 and the fixed unit share the innermost pair). One dummy strip with every terminal on vdda closes each end of the array.

Each group's taps are joined as the schematic joins them. Vertical met1 tracks run beside each series position, one track a group, and every unit of the group contacts the same three tap tracks and its drain track, so netgen merges each series position into one device with m = n. The steering switches, the inverters for the complements and the reference sink sit in a row under the array. The cell is 11,704 um2.

`signoff run signoff/trim_dac.toml -j 2` (build/signoff/trim_dac) gives zero DRC errors in the KLayout and Magic decks, an LVS match of 60 merged devices and 43 nets, and SIGNOFF PASS. On the extracted netlist the 31 steps are 24.947 to 24.995 nA (tt), 24.686 to 24.734 nA (ss_cold) and 25.118 to 25.208 nA (ff_hot), against 12.5 to 37.5 nA for the locked row and 23.75 to 26.25 nA for the project's own.

A unit drawn into the wrong group of the centre map (tests/faults/swapped_trim_unit.patch, one bit1 unit wired as bit2) is refused by lvs, which then finds bit1 at W=0.5 and bit2 at W=2.5 in place of 1 and 2 um.

## Results

Figures from benches/trim.sp over all 32 codes, with the bias lines from bias_mirror, each output through a steering switch of the first integrator (nfet W=4 L=0.15) into a memory node held at 0.75 V. The zero code is also taken with the memory nodes at 0.55 and 0.85 V, both ways. The run is `signoff sim signoff/elvasi.toml trim --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/trim-corners` (schematic).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| trim_step_na, each of 31 | 24.951 to 24.963 | 24.671 to 24.683 | 25.109 to 25.259 | 23.75 to 26.25 |
| trim_zero_na, nodes at 0.75 V | 0.006 | 0.006 | 0.075 | -5 to 5 |
| trim_zero_na, nodes 0.3 V apart | -0.27 and 0.28 | -0.40 and 0.41 | -0.10 and 0.25 | -5 to 5 |
| trim_full_na at code -16 | -399.3 | -394.8 | -402.2 | |
| trim_full_na at code 15 | 374.3 | 370.1 | 377.1 | |

The same run simulated 8 mismatch samples at each corner.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| trim_step_na, 8 samples | 23.17 to 26.53 | 22.73 to 26.38 | 23.59 to 26.71 | at least 0 |
| trim_zero_na, 8 samples | -1.09 to 0.99 | -1.28 to 1.18 | -0.87 to 0.92 | -5 to 5 |

Most of the spread under mismatch is the gain, from the single sink. It moves every step together and is taken up by the trim search.

benches/trim_block.sp makes nb from 5 uA into four nb units (nfet W=4 L=8), as the bias mirror does, and loads the outputs in the same way. It feeds signoff/trim_dac.toml, whose row holds each step within 12.5 to 37.5 nA on the extracted netlist. `signoff run signoff/trim_dac.toml -j 2 --out build/signoff/trim-cfg` gave steps of 24.956 to 24.969 nA (tt), 24.695 to 24.707 nA (ss_cold) and 25.103 to 25.252 nA (ff_hot) on the schematic, before the layout was drawn.

### Crossings

`signoff sim crossings/crossings.toml trim --corner ss_hot,ff_cold_low_supply,ss_low_passives,ff_high_passives -j 2 --out build/signoff/trim-crossings` (schematic, with 8 mismatch samples at each crossing). The block has no resistor or capacitor in its DC path, so the corners that differ only in passives repeat ss_cold and ff_hot.

| Figure | ss_hot | ff_cold_low_supply | ss_low_passives | ff_high_passives |
|---|---|---|---|---|
| trim_step_na, each of 31 | 24.882 to 25.032 | 24.727 to 24.738 | 24.671 to 24.683 | 25.109 to 25.259 |
| trim_zero_na, nodes at 0.75 V | 0.075 | 0.006 | 0.006 | 0.075 |
| trim_zero_na, nodes 0.3 V apart | -0.26 and 0.41 | -0.22 and 0.23 | -0.40 and 0.41 | -0.10 and 0.25 |
| trim_full_na at codes -16 and 15 | -398.6 and 373.7 | -395.7 and 370.9 | -394.8 and 370.1 | -402.2 and 377.1 |
| trim_step_na, 8 samples | 23.48 to 26.38 | 22.55 to 26.68 | 22.73 to 26.38 | 23.59 to 26.71 |

Every row of the block holds at the crossings.

## Design failures

The switches were first nfet W=1 L=0.5. At ss_cold with an output at 0.95 V they passed at most 23 nA, so bit 4 collapsed and the zero code moved by up to 191 nA. They are now W=20, which passes about 860 nA at the same point.

With units of two pfets W=0.5 L=20, mismatch samples reached steps of 31 nA. Units of four such pfets keep the steps of 8 samples within 22.5 to 26.8 nA at every corner and crossing.

The first cut drew every unit as four separate devices, 192 devices in all. In the whole-modulator transient this block alone took about 15 % of the simulation time although it is static. Each group then became four fingered devices (W = 0.5 n, nf = n). The fingered groups matched at tt but drifted at the corners, because the kit's corner shift of the threshold follows the device's total width. Derived from the printed transfer of `signoff sim signoff/elvasi.toml trim --corner tt,ss_cold,ff_hot` on that circuit (schematic), a unit carried 11.97 nA in bit 0 and 12.33 nA in bit 4 at ss_cold, and 12.01 and 11.72 nA at ff_hot. The steps spread from 23.94 to 27.01 nA at ss_cold and from 21.56 to 24.02 nA at ff_hot, and the zero code moved to 1.54 and -1.23 nA. The groups now use m = n, which gives equal units at every corner and keeps the device count.

The unit gate was first set by eleven nb units in series sinking from a diode of eight units. A series stack is not a ratio of identical devices, because the upper devices see their sources raised (body effect) and each segment takes the kit's length-dependent threshold of its own. The stack carried about 96 nA where 1.25 uA/11 = 114 nA was meant, and that ratio moves with the corner. With the groups already written with m (a scratch copy of the trim bench, schematic, not kept), the unit was 11.95 nA at tt, 12.30 nA at ss_cold and 11.72 nA at ff_hot, and the steps at ff_hot were 23.44 to 23.59 nA, under the 23.75 nA limit. One nb unit into a diode of 100 units replaced the stack.

With the memory nodes 0.4 V apart (0.55 and 0.95 V), the zero code at ss_cold reached -115 and 103 nA and the smallest step 2.2 nA (`signoff sim signoff/elvasi.toml trim --corner tt,ss_cold,ff_hot`, schematic). The node at 0.95 V put outp at 1.01 V behind the integrator's steering switch, where the bit-4 switch has only 0.70 V of gate drive against a body-raised threshold, and the group drain rose to 1.66 V. The integrator nodes stay below about 0.8 V at ss_cold, so the bench now skews them to 0.85 V. The zero code is still within 0.5 nA with a node at 0.9 V (scratch copy of the trim bench, schematic).
