# integrator1 design notes

## Common-mode current at the first cut

The first cut settled its memory devices at about 29 uA in place of 55 uA. Two causes: the node
sources were single wide devices (W=115), which carry far less than 46 pb units (see
`si_cell.md`), and the feedforward mirror's diode was not cascoded, so the outputs at 0.33 V of
drain-source voltage took a gain of about 0.8 in place of 1. Since the sampling cell takes the
node's fixed current plus the steered inputs, less the part of the holding cell's common mode
that the mirror does not return, a feedforward gain g gives (J + c)/(2 - g). Fingered node sources
and a cascoded diode gave 55 to 56 uA.

## Slow settling tail from the feedforward mirror

The `settling` bench first gave 216 to 255 ns at tt (-40, 27 and 85 C), within the 400 ns limit
but past the 250 ns budget. The waveform of cell a showed an exponential tail of about 35 ns.
The feedforward mirror's outputs were pfets of W=120 L=2, about 2.6 pF of gate on a diode
carrying 6.9 uA, so every handover between the two cells' sense pairs (which overlap, doubling the
diode current, through each gap) left a 43 ns recovery. The mirror now uses L=1 at half the
width, the same W/L and so the same transconductance and thermal noise; its flicker noise is not
steered and cancels. The same bench then gave 68 to 78 ns at tt (schematic,
`signoff sim signoff/elvasi.toml settling --corner tt`), with every headroom margin at or above
113 mV.

## Settling read differentially

The settling bench places a replica of one memory finger on each gate of cell a, with its drain at
vx, and judges settle_ns on the difference of the two currents. It also prints each side's own
figure (settle_p_ns, settle_n_ns). The side that steps down to about 19 uA at the peak state settles
about twice as slowly as the side at 94 uA, because its transconductance is lower against the same
8 pF. An earlier bench read side p alone and gave 84.8 ns at tt and 27 C on the schematic, where the
difference gives 167.9 ns and side n 188.9 ns. The model's SETTLE1 comes from the same differential
figure.

## Diode switch for the 8 pF cells

The diode switch (W=1 with a W=0.5 dummy) was sized against the 1 pF of the first memory
capacitors and kept when they grew to 8 pF. Against about 200 fF of wiring on np and nn its
resistance rang at ss_cold and -40 C. The switch is now W=4 with a W=2 dummy in both cells of the
first integrator. On the schematic at ss_cold the differential settle_ns went from 212.6 to 184.1 ns
at -40 C and from 204.1 to 205.9 ns at 27 C, and side p from 256.0 to 76.7 ns at -40 C (`signoff
sim signoff/elvasi.toml settling --schematic --corner ss_cold --at temp=-40,27`, on scratch copies
with each size). The switch charge is common to both sides to first order, and the offset rows
stay inside their limits (tt, 8 samples, schematic: untrimmed -33.9 to 89.5 nA, trimmed 10.9 nA at
most). p1a and p2a now carry about 15 fF of switch gates in the first integrator against the 200 fF
that the phase_edge row drives.

## Noise

The noise row is an estimate from `.noise` (doc/noise_estimate.md). The first cut gave 6.9 to 8.1
nA rms over the corners against the 6 nA limit (first sign-off run, schematic), with the memory
gates, the input path and the DAC over their budgets.

### The estimate corrected

Three faults of the first estimate were mended before any circuit change, and the bench now prints
each part from one run. With the first-cut circuit at tt and 27 C (`signoff sim
signoff/elvasi.toml noise --corner tt`, schematic) they moved the total from 7.38 to 6.77 nA.

- The two input stages were added as independent, but the noise of the nb and pb lines is common to
  both pins and cancels in the differential output. With both stages on one bias mirror the input
  path fell from 2.86 to 1.31 nA.
- The DAC part was 2.03 nA, of which the pb and pc lines made 1.91 nA. Most of it was the flicker
  noise of the sixteen nfet W=1 L=4 units in the bias mirror's iref legs.
- The held part integrated the gate noise from 1 Hz, so the low-frequency noise of the node sources,
  which cancels between the two phases, was counted. Summing the gate density at odd multiples of
  the clock gave 6.33 in place of 6.49 nA.

The parts that the first estimate did not name are in this one. The steered input path's and the
DAC's wideband noise held on the memory gates are part of the held figure (0.90 and 0.30 nA at tt
and 27 C in the final circuit), and the trim DAC at code 0 adds 0.009 nA in the band.

### Attempts

| Attempt | Change | Noise over the corners and temperatures | Run |
|---|---|---|---|
| 1 | memory capacitors of 2 pF (first estimate) | 6.3 nA at tt | first cut, not kept |
| 2 | memory capacitors of 4 pF; iref legs of the bias mirror and pin-bias devices at four times the area | 3.93 to 4.68 nA | `signoff sim signoff/elvasi.toml noise --corner tt,ss_cold,ff_hot`, schematic |
| 3 | memory capacitors of 8 pF (63.2 um square), memory cascodes at L=0.35, nb units of W=4 L=8 | 3.19 to 3.81 nA | the same, schematic |

Attempt 3 meets the limit and the 4 nA stretch row at every corner and temperature. At ff_hot and
-40 C, the worst case, the held noise of the memory devices is 2.85 nA, that of the node sources and
feedforward outputs 1.48 nA, the input path 1.22 nA (0.70 nA in the band), and the DAC 1.50 nA, of
which the pb and pc lines make 1.26 nA. The memory capacitance is the lever with the largest effect
that costs no headroom. It lengthens the settling at ss_cold and -40 C from 154 to 259 ns, against
the 400 ns limit, because that corner's response rings at about 12 MHz (`settling`, schematic).
A lower transconductance of the node sources would need gate and cascode lines of their own, since
at 1.71 V and a node near 0.8 V the source and its cascode share about 0.9 V, and halving it would
save only a tenth of the held noise, so it was not tried.

## Source resistance

`make pin-resistance` ran the whole modulator for 160 periods at +0.5 FS and tt (schematic) with
1 Mohm and with 1 Gohm source resistors. The mean differential pin voltage was 0.341 mV and
0.354 mV, and both runs gave a bit mean of exactly 0.4 (error_pct 0). The pins sit at vx through
the regulated common gates, so 1 Mohm takes 0.34 nA of differential current, 0.003 % FS.

## Headroom at the crossings of the corners

The headroom bench (`make headroom`, schematic, since an extracted netlist renames its devices)
prints the smallest Vds - Vdsat of each biased device group of the first integrator at the peak
state: the memory devices and their cascodes, the sense and copy devices, the node sources and
their cascodes, the feedforward mirror, the regulating amplifiers' tails, pairs and loads, and the
input stages' common gates, pin-bias units and pin amplifiers. It also prints the tails and pairs of
the second integrator's regulating amplifiers. The plan asks for 100 mV on every saturated device
at the peak state.

In the first full sign-off run two groups fell short at the crossings: the memory cascodes kept
92.6 mV with the ss process at 85 C, and the input stages 96.8 mV with the ff process at -40 C. The
cascodes went from L=0.5 to L=0.35 and the nb units to W=4 L=8 (bias_mirror.md), which brought
both above 110 mV. The bench then covered only those groups.

### The regulating amplifiers

Once the bench covered every biased device, the regulating amplifiers' tails showed 78 mV at
ss_cold and -40 C (Vds 0.221 V against Vdsat 0.143 V), and the feedback device of the pair (gate on
the memory drain, drain on the cascode gate) 75 mV at ss_cold and 85 C, 49 mV in the second
integrator. The tail node sits a source-gate voltage of the pair above vx, and the cascode gate a
gate-source voltage of the cascode above it. A wider pair lowers the tail node and gives the tail
room when cold, but costs the feedback device its room when hot by about as much, because the
pair's Vsg - Vdsat changes little with its size (0.84 to 0.89 V at ss and 85 C for W/L from 1 to
16 at 1.25 uA, scratch operating points). Only a lower cascode gate voltage gives both. A shorter
cascode raises it in this kit (L=0.25 and 0.18 give 13 and 31 mV more than L=0.35 at 94 uA), and
twice the width lowers it by 35 mV.

| Attempt | Pair, cascode | Tail at ss_cold, -40 C | Feedback device at ss_cold, 85 C |
|---|---|---|---|
| first cut | one W=4 L=1 a side, cascode W = memory | 78.1 mV | 74.8 mV (49.0 in integrator2) |
| 1 | W=8 L=1 (four per tail finger), the same cascode | 99.9 | 64.1 (48.9) |
| 2 | W=12 L=1, the same cascode | 117.4 | 49.2 (41.1) |
| 3 | W=4.5 per tail finger, cascode twice the memory width | 117.4 | 89.4 (89.7) |
| kept | W=3 per tail finger, cascode twice the memory width | 108.7 | 100.1 (100.5) |

The runs were `signoff sim crossings/crossings.toml headroom --schematic --corner ss_cold,ff_hot
--at temp=-40,85` on scratch copies of the cells. The kept sizes gave a phase margin of 71.8 to
77.6 degrees (`stability`, the same as before, since the input stage sets the worst one) and
settling within 0.5 % of the former figures on the schematic.

The copy and sense cascodes stayed at L=0.5 when the memory cascodes went to L=0.35, so their
sources no longer sat at the memory drain. They are now at the memory cascode's density (two
cascode fingers at L=0.35 over a sense finger, four over a copy of two fingers), so the copy and
sense devices see the memory device's drain voltage again.

### Results

Every group keeps 100 mV or more at the three corners at -40, 27 and 85 C and at the five crossings,
except the copy cascodes (`make headroom`, schematic, on the commit that made these sizes).

| Case | Memory | Cascode | Node source | Feedforward | Regulator tail | Regulator pair | Pin bias | Pin amplifier tail | Copy |
|---|---|---|---|---|---|---|---|---|---|
| tt, -40 / 27 / 85 C | 155.3 / 169.6 / 179.2 | 338.7 / 234.4 / 153.2 | 148.1 / 172.4 / 193.0 | 134.2 / 153.4 / 169.3 | 240.7 / 281.6 / 324.0 | 277.0 / 190.8 / 111.5 | 172.4 / 186.7 / 195.6 | 246.8 / 293.5 / 339.5 | 158.0 / 167.9 / 80.4 |
| ss_cold, -40 / 27 / 85 C | 181.7 / 198.1 / 209.5 | 323.8 / 216.8 / 133.2 | 145.9 / 171.6 / 192.4 | 137.4 / 157.3 / 173.4 | 108.7 / 146.4 / 186.2 | 266.2 / 179.7 / 100.1 | 199.2 / 215.8 / 226.7 | 115.0 / 158.6 / 202.1 | 185.1 / 147.2 / 58.2 |
| ff_hot, -40 / 27 / 85 C | 132.2 / 144.5 / 152.6 | 350.3 / 248.6 / 169.5 | 148.1 / 172.4 / 192.8 | 129.2 / 148.5 / 164.3 | 369.5 / 413.3 / 458.2 | 286.8 / 200.9 / 121.9 | 149.1 / 161.2 / 168.3 | 375.3 / 424.9 / 473.2 | 134.1 / 147.1 / 97.4 |
| ss_hot | 209.5 | 133.2 | 192.4 | 173.4 | 186.2 | 100.1 | 226.7 | 202.1 | 58.2 |
| ff_cold | 132.2 | 350.3 | 148.1 | 129.2 | 369.5 | 286.8 | 149.1 | 375.3 | 134.1 |
| ff_cold_low_supply | 131.4 | 351.1 | 145.6 | 126.7 | 190.8 | 286.8 | 148.2 | 196.6 | 133.3 |
| ss_low_passives | 181.7 | 323.8 | 145.8 | 137.3 | 108.7 | 266.2 | 199.2 | 115.0 | 185.1 |
| ff_high_passives | 152.6 | 169.5 | 192.7 | 164.2 | 458.2 | 121.9 | 168.3 | 473.2 | 97.4 |

The sense devices keep 123 mV or more, the node cascodes 478 mV, the amplifier loads 495 mV, the
common gates 136 mV and the pin amplifiers' pairs 141 mV. The second integrator's tails and pairs
keep the same margins as the first's, 108.7 and 100.5 mV at worst.

The copy cascodes keep only 58.2 mV hot with the ss process. Their drains sit on the second
integrator's sampling node, at that integrator's memory gate voltage, while their sources follow
the memory drains at vx, which is highest there (0.39 V). The level of that node follows the
second integrator's state, which the step bench leaves where a held d = 0 puts it and not inside
its designed range. Scratch operating points of one second-integrator memory device (W=11.25 L=1,
ss, 85 C) give 0.600 V at 5.9 uA, its planned floor, and 0.628 V at 9.31 uA, the smallest held
current of the +-0.9 FS runs (doc/notes/comparator.md), which would leave the copy cascode about 117
and 145 mV. The 58.2 mV of the bench matches a gate voltage of about 0.54 V, about 2 uA. The
figure stays listed in signoff/pending until a bench holds the second integrator inside its range
while the first steps to its peak.

## Layout

layout/integrator1.py draws the cell (`$PYTHON_EXE layout/integrator1.py build/gds/integrator1.gds`). It is 168.3 by 236.9 um, 39,871 um2, of which the four memory capacitors take the lower 130 um. The matched arrays are stacked in the middle, from the bottom up: the memory devices, the feedforward mirror, the node sources and the pin-bias units. Their met2 tracks end on two vertical met1 channels, cell a's nets on the left and cell b's on the right. The regulating amplifiers of each cell, the input stage of that side and their own capacitors stand on the outer edges, with a channel of their own that is joined to the inner one on met3. The compensation capacitors (7 by 7 um) lie over their amplifiers and the input stage's 16 by 16 um capacitor beside its amplifier. The four memory capacitors form a square under the memory array on one vss bottom plate. The diode, sense, copy and steering switches sit in one row at the top with the eight clock lines above it, so the clock lines are at the far end of the cell from the memory capacitors.

### Matching

Every array is built from stacked pairs, each a device finger, its cascode finger, a shared drain, a second cascode finger and a second device finger. Every row ends in a dummy finger tied to the row's rail on gate, drain and source, which lvs drops as shorted. In the order below, A and B are cell a's memory devices (gap, gan), C and D cell b's (gbp, gbn), P and N the two sides of a mirror, and F the feedforward diode.

| Array | Rows | Order of pairs |
|---|---|---|
| memory, W=1.875 | lower | sense pair of a, ABCDDCBA ABCDDCBA, sense pair of b |
| | upper | copy pair on gbp, CDABBADC CDABBADC, copy pair on gbn |
| feedforward, W=1.25 | first and second | PNNPPN F NPPNNP |
| | third | NPPNNP F PNNPPN |
| | fourth | NPPNNPNPNNPP |
| node sources, W=2.5 | first and second | PNNPPNNPPNNP |
| | third | NPPNNPPNNPP |
| | fourth | NPPNNNPNNPP |
| pin bias, W=4 L=8, two fingers a pair | lower | PNP |
| | upper | NPN |

Each memory device has four pairs in each row, symmetric about the array's middle, so all four share one centroid. The sense fingers (xep, xen) and the copy fingers of cell b (xyp, xyn) close the two rows inside the dummies.

### Memory gates and clock lines

The memory gates leave the switch row on its lowest met2 levels, under the diffusions, and the clock lines run above the gate pads. `$PYTHON_EXE layout/integrator1.py build/gds/integrator1.gds --clearance` traces the nets of the GDS and gives 1.00 um from any memory-gate metal to any clock metal, between a diode switch's gate pad and its memory-gate column, and 101.35 um from the memory capacitors to the nearest clock metal. Within each diode switch the clock's poly lies beside the memory gate's diffusion contact, as in any switch, so li and poly are not counted.

### Results

`signoff run signoff/integrator1.toml -j 2 --out build/signoff/layout1-full` gives SIGNOFF PASS in 4 min 2 s.

| Check | Result |
|---|---|
| drc | no violation in the KLayout and Magic decks |
| lvs | 104 devices and 20 ports match |
| pex | 3,614 fF of wiring capacitance (capacitance only) |
| spec, settling | met, 342.7 ns at ss_cold and -40 C against 400 ns |

signoff/integrator1.toml simulates Magic's netlist finger by finger. The models configuration simulates the same netlist with its parallel fingers merged by layout/merge_fingers.py, which runs four times faster and gave the same settling times (doc/notes/simulation_time.md).

The extracted netlist carries the labelled nets gap, gan, gbp, gbn, np, nn and cm, which the benches probe. The settling bench on the extracted netlist (the run above) and on the schematic (`signoff sim signoff/integrator1.toml settling --schematic -j 2 --out build/signoff/layout1-schematic`) gave:

| Corner | Temperature | settle_ns extracted | settle_ns schematic | overshoot_pct extracted | ring_pct extracted | peak_ua extracted |
|---|---|---|---|---|---|---|
| tt | -40 | 156.2 | 72.4 | 123 | 0.022 | 93.91 |
| tt | 27 | 179.0 | 85.1 | 106.5 | 0.025 | 93.86 |
| tt | 85 | 198.7 | 88.5 | 102.4 | 0.032 | 93.85 |
| ss_cold | -40 | 342.7 | 255.9 | 59.6 | 6.33 | 93.83 |
| ss_cold | 27 | 252.5 | 235.3 | 129.9 | 1.38 | 93.76 |
| ss_cold | 85 | 235.3 | 219.1 | 163.7 | 0.0005 | 93.74 |
| ff_hot | -40 | 149.3 | 71.9 | 61.1 | 0.004 | 93.99 |
| ff_hot | 27 | 180.3 | 80.8 | 61.7 | 0.046 | 93.95 |
| ff_hot | 85 | 187.2 | 83.5 | 63.7 | 0.018 | 93.93 |

The extracted cell settles about twice as slowly as the schematic at tt and ff_hot. Its waveform at tt and 27 C (settling.dat of the two runs) shows a slower main exponential and then a tail near 5e-4 of the final current that lasts about 100 ns. The largest wiring loads are about 0.42 pF on each memory gate, 0.2 pF on np, nn and cm, and 47 fF from pc to np on neighbouring tracks. Doubling the pitch of the memory array's tracks cut the memory drains' load from 55 to 43 fF and left settle_ns at tt and 27 C at 182.5 ns (`signoff sim signoff/integrator1.toml settling --corner tt --at temp=27 -j 2 --out build/signoff/layout1-tt`, extracted), so that change was not kept. The cause of the slower settling is not yet found.

Each memory gate's wiring capacitance to vss (0.36 pF) follows the capacitor's area, as does that of the input stage's capacitors, because Magic's extraction rules also count metal4 over metal3 inside a MIM capacitor as wiring. The capm plate lies between the two metals, so this part, about 4 % of the 8 pF, is very likely counted twice.

### Layout faults met

The amplifier cell's n-tap rail put its well 0.2 um outside the well of the input pair and of the tail source, which left n-well strips 0.2 um wide (nwell.1, both decks). Each well now starts at the tap's well edge.

The common-gate nfets had no p-tap within 15 um (LU.2, Magic). The common-gate cell now carries its own substrate tap rail on vss.

Via stacks drawn on a point had met3 landings of 0.38 um square, under the 0.24 um2 minimum area (m3.6, both decks). via_stack in layout/devices.py now grows each landing to the minimum area of its metals.
