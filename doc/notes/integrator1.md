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

## Gain

The gain bench drives 1 uA of differential input and reads cell b through its 1/8 copy in p1, once
a period, and fits its change per period over 16 periods. It first read the change at +1 uA alone,
which also holds the drift that the cell's own offset gives at zero input. On the first redrawn
layout that drift was 0.033 uA a period at tt (an offset of -16.5 nA, which the sense nodes coupled
onto the gates, by the model's characterisation), and with the leakage of that drawing it took the
figure to 1.940, under the row's 1.96. The bench now runs +1 and -1 uA in one session, takes half
the difference of the two slopes as b_gain and prints the drift apart (b_drift_ua). With the sense
nodes and the diode switches redrawn (Layout below) the extracted cell gives 1.9914 to 1.9936 at
the three corners, with a drift of 0.0015 uA a period at most (`signoff sim signoff/elvasi.toml gain
--corner tt,ss_cold,ff_hot`), and the schematic 1.996 at tt.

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
layout/integrator1.py draws the cell (`$PYTHON_EXE layout/integrator1.py
build/gds/integrator1.gds`). It is 153.9 by 282.9 um, 43,525 um2, against 168.3 by 236.9 um for the
previous drawing. The p half of every differential pair lies on the left and the n half on the
right, mirrored about the middle. From the bottom up the cell holds the four memory capacitors, the
memory array in two rows, the switch row with the eight clock lines over it, the feedforward mirror
in three rows, the node sources in four rows and the pin-bias units in two rows. The regulating
amplifiers stand beside the memory array, each under its 7 by 7 um compensation capacitor, and the
pin amplifiers and common-gate devices beside the pin-bias rows, with the pin amplifiers' 16 by 16
um capacitors over those rows. The bypass capacitors of pb (40 by 25 um) and pc (40 by 20 um) lie
over the node sources and over the feedforward mirror, their bottom plates on the rows' vdda rails.

Every row carries its own met2 tracks: below the strip the rail, the outer gates and the tracked
inner nodes, above it the cascode gates and drains. The tracks end on met3 lanes beside the arrays,
twenty a side, p nets on the left and n nets on the right. The first ten lanes serve the memory
array below the clock lines and the upper arrays above them, and the other ten (vdda, np or nn, cm,
pb, vx, vss, sump or sumn) run the whole height. The amplifiers reach the memory lanes on met4 links
over the others.

### Shields

| Net | Neighbours |
|---|---|
| gap, gan, gbp, gbn tracks | a vss track on each side; the vss lane 0 between the array and cell a's gate lane |
| np, nn tracks | a supply track on each side, 0.30 um away; the two nodes take turns nearest the strip from row to row |
| xa_cs, xb_cs | kept in the middle of the cell, clear of the diode switches and the gate lanes |
| pb track | the vdda rail on one side and a vdda track on the other |
| pc track | a vdda track 0.30 um away on each side, or the next row's vdda rail above it |
| np, nn, cm, pb lanes | vdda lanes on both sides |

The upper memory row's tracks repeat the lower row's with the halves exchanged, so each net lies as
often near its strip as far from it. Cell a's capacitors lie above cell b's, p on the left. Cell a's
plates rise on met4 from their inner top corners, cell b's from their top edges up the channel
between the columns, with a vss met4 line on each side of each riser. A vss met4 line also runs
between the upper and the lower plate of each column.

### Matching

Each unit holds two device fingers with their cascodes between them, so its centroid is its middle.
A memory unit runs memory finger, four cascode fingers (twice the memory width, as the schematic has
it) and memory finger; the copy units are drawn the same way. Every strip of units ends in a dummy
finger tied to its rail on gate, drain and source, which lvs drops as shorted. The sense fingers of
a cell share one strip with their cascodes (ep Cp cs Cp ep Mp vss Mn en Cn cs Cn en), which can only
end on its inner nodes, so the two sense strips stand apart in the middle of the lower memory row.
The pin-bias units are single fingers whose strips end on their drains, with a dummy on a strip of
its own at each end.

In the orders below A and B are cell a's memory devices (gap, gan), C and D cell b's (gbp, gbn), y
and z the copy units on gbp and gbn, P and N the two sides of a mirror, and F the feedforward diode.

| Array | Row | Order of units |
|---|---|---|
| memory, W=1.875 | lower | ABCDDCBA, sense strip of a, sense strip of b, BADCCDAB |
| | upper | CDABBADC yz DCBAABCD |
| feedforward, W=1.25 | first and third | PNNPPNNPPNNPPNNP |
| | second | NPPNNPPN FFF NPPNNPPN |
| node sources, W=2.5 | first and fourth | PNNPPNPPNNP |
| | second | NPPNNPNNPPN |
| | third | NPPNNPNPNNPPN |
| pin bias, W=4 L=8, one finger each | lower | PNNPPN |
| | upper | NPPNNP |

Each row is symmetric about the cell's middle, the lower memory row with the halves exchanged, so
every device's centroid lies on the middle in x. The rows of an array are drawn alike, one above the
other at one pitch. Each memory device has four units in each row, each feedforward row holds eight
units of each side, and the node-source rows hold one more p unit in the outer rows and one more n
unit in the inner rows, so both sides share the middle height too. Each memory row ends on the two
halves of one cell.

`$PYTHON_EXE layout/integrator1.py build/gds/integrator1.gds --centroids` prints the distance
between the two sides' centroids from the script's own finger positions. The previous figures come
from a scratch copy of the previous script (commit 497de85) that records its fingers the same way.

| Group | Previous drawing, x and y (um) | This drawing, x and y (um) |
|---|---|---|
| memory, gap to gan | 0, 0 | 0, 0 |
| memory, gbp to gbn | 0, 0 | 0, 0 |
| memory, cell a to cell b | 0, 0 | 0, 0 |
| feedforward outputs, fp to fn | 1.04, 0 | 0, 0 |
| feedforward diode to outputs | not printed | 0, 0 |
| node sources, jp to jn | 3.21, -0.23 | 0, 0 |
| pin bias, inp to inn | 0, -2.41 | 0, 0 |
| copy of cell b, yp to yn | -65.92, 0 | -5.14, 0 |
| sense fingers of each cell, p to n | not printed | -1.29, 0 |

The copy and sense devices are one unit or one finger a side, so their two sides cannot share a
centroid. The copy units now stand side by side in the middle of the upper row.

### Diode switches

Each memory gate reaches its diode switch and the switch's dummy from a landing below the switch
row's tracks, fed by the gate's lane, so no memory gate runs along a clock line. Cell a's switches
stand inside lane 1 and cell b's outside lane 3. The switch is one finger of W=4 whose gate column
drops straight to the landing. Its node column steps 1.2 um clear of the gate column before it drops
to its track, and a twin column of the other node (nn beside gap and gbp, np beside gan and gbn)
lies on the gate column's far side, drawn in li and met1 as the node column is but over no diffusion,
and steps the other way. The held gate then couples to np and nn alike, and what the two nodes write
onto it when they swing each half period is common to both halves. The twin runs a further 3.7 um
(cell a) or 4.6 um (cell b) down beside the gate column in place of the fringe to the switch's own
diffusion, which it lacks. These lengths were set from the extraction, and cell b's is longer because
its dummy lies 1.2 um from its own node's lane.

The node tracks lie at the top of the switch row, just under the switches. Each runs out under the
other half's diode switches, as the node tracks of the memory rows run under the other half's gate
lanes, so the gate columns, dummies and lanes of every memory gate cross np and nn alike. The dummy
stands 1.6 um beyond the switch's own node drop, and the clock lines run out to 58.5 um from the
middle to reach cell b's dummies.

The sense drains (xa_cs, xb_cs) rise on met4 from the lower memory row straight to the sense switches
at 10.28 um each side of the middle, over the rail column between a gbn and a gbp unit of the upper
row. They cross the four gate tracks of that row alike and come nowhere near the diode switches or
the gate lanes. The cs lane beside the gate lanes is gone.

`$PYTHON_EXE layout/integrator1.py build/gds/integrator1.gds --clearance` takes the boxes that the
script drew on the memory-gate nets and on the clock nets, from met1 up, and gives 1.50 um from
memory-gate metal to clock metal (a diode switch's gate column to its own gate pad, against 1.00 um
before) and 47.84 um from the memory capacitors to the nearest clock line. Within each diode switch
the clock's poly lies beside the memory gate's diffusion contact, as in any switch, so li and poly
are not counted.

### Memory gates against the integration nodes and the sense drains

np and nn swing between the two cells' gate voltages every half period, so a coupling from either
node onto a held gate writes a state-dependent error, which the model reads as the first
integrator's leakage (LEAK1). A coupling from a cell's sense drain (cs), which swings between cm and
vdda with senseon and senseoff, onto one half's gates alone writes a differential offset. The first
redrawn cell had both: each gate coupled to its own node only, through the switch's node drop beside
the gate column, the gate columns crossing the node tracks and the node tracks crossing the gate
lanes; and each cs ran out along the switch row to a lane beside the gate lanes, crossing the gate
columns of its own half and passing cell b's dummy.

Each row below is one state of the script. The couplings are own node and other node onto gap, gan,
gbp and gbn, then each cs onto gap, gan, gbp and gbn, in fF (`python3 layout/couplings.py
build/extracted/integrator1.spice integrator1 gap:np gap:nn ...`, after `make layout extracted`).
LEAK1 and OFFSET are the model's at tt (`signoff sim crossings/crossings.toml model_parameters
--corner tt -j 1`), on the extracted cell with merged fingers, and settle_ns is the settling row at tt
and at ss_cold, both at 27 and 85 C (`signoff sim signoff/integrator1.toml settling --corner
tt,ss_cold --at temp=27,85 -j 2`). The same model run on the schematic (`--schematic`) gives LEAK1 =
2.608e-4 and OFFSET = +0.42 nA.

| Attempt | Drawing | Own and other node onto gap, gan, gbp, gbn | xa_cs; xb_cs onto gap, gan, gbp, gbn | LEAK1 | OFFSET (nA) | settle_ns |
|---|---|---|---|---|---|---|
| 0 | the first redrawn cell (commit 3388756) | 1.81 and 0.01, 2.00 and 0.01, 1.84 and 0.01, 2.02 and 0.01 | 0.21, 0.03, 0.45, 0.00; 0.00, 0.19, 0.03, 0.48 | 1.130e-3 | -16.46 | 191.1, 211.1, 213.9, 235.8 (settling table of attempt 6 below) |
| 1 | node columns stepped clear, twin column of the other node, node tracks at the top of the switch row and under both halves, sense drains rising at 3.0 um | 1.28 and 1.06, 1.36 and 1.01, 1.38 and 1.07, 1.49 and 1.01 | 0.05, 0.05, 0.07, 0.04; 0.03, 0.03, 0.07, 0.10 | not run | not run | not run |
| 2 | both node drops reach past both node tracks, twin 3.0 um further down | 1.41 and 1.27, 1.42 and 1.27, 1.52 and 1.28, 1.54 and 1.27 | as attempt 1 | 3.548e-4 | -0.70 | not run |
| 3, kept | own drop ends at the lower node track, twin 3.7 and 4.6 um further down, sense drains rising at 10.28 um | 1.349 and 1.351, 1.352 and 1.351, 1.456 and 1.448, 1.477 and 1.442 | 0.061, 0.055, 0.061, 0.050; 0.027, 0.036, 0.079, 0.087 | 2.688e-4 | -0.18 | 193.0, 212.8, 215.4, 237.2 |
| 4 | attempt 3 with vss lanes 2 and 4 beside the gate lanes, cell b's twin 4.3 um further down | 1.295 and 1.297, 1.294 and 1.299, 1.348 and 1.347, 1.344 and 1.347 | as attempt 3 | 2.801e-4 | -0.16 | not run |

The differences of attempt 1 came from the node drops, which reached a track one level apart for np
and nn, so the p and n halves differed, and from the switch's diffusion, which its own node column
has and the twin has not. In attempt 2 a twin of 6.0 um shorted its step onto the gate landing (lvs).
Attempt 4 took the gate-to-gate coupling of gap to gbp from 2.26 to 0.73 fF but left LEAK1 no lower,
so the vss lanes were not kept. The settling row moves by 1.4 to 1.9 ns from attempt 0 to attempt 3,
since np and nn carry 15 fF more wiring.

The extracted cell now leaks 2.688e-4 of its state a period at tt against 2.608e-4 on the
schematic, 1.03 times, where the drawing before the redraw gave 6.5e-4 (2.7 times) and the first
redrawn cell 1.130e-3. What remains is not in the couplings. The same model run on copies of the
merged netlist gave 2.673e-4 without the memory drains' couplings onto the four memory gates,
2.829e-4 without every coupling from a signal net onto those gates, and 2.701e-4 without every
coupling between two signal nets, keeping only the wiring to vdda and vss (4,748 of the 5,389 fF).
The last 3 % therefore lies in the devices as drawn and in the wiring to the supplies, which were
not separated further. These runs predate the move of the comparator's staircase out of the blocks deck
(doc/notes/model.md), after which the CI run reads LEAK1 = 2.654e-4 at tt on the extracted cell.

With attempt 3 the gain row reads 1.9936 at tt, 1.9914 at ss_cold and 1.9934 at ff_hot, with a drift
of at most 0.0015 uA a period (`signoff sim signoff/elvasi.toml gain --corner tt`, then `--corner
ss_cold,ff_hot -j 2`, extracted, merged fingers), against 1.970 to 1.973 over the corners for the
first redrawn cell with the same bench (Gain above).

### Extracted couplings

The figures are from Magic's netlist of this drawing (build/extracted/integrator1.spice, `make
extracted`) and of the previous one (commit 497de85), read with `python3 layout/couplings.py
build/extracted/integrator1.spice integrator1 NET:NET ... NET ...`.

| Pair | Previous, p side | Previous, n side | This drawing, p side | This drawing, n side |
|---|---|---|---|---|
| pb to np, nn | 1.11 | 11.19 | 3.23 | 3.26 |
| pc to np, nn | 47.14 | 19.13 | 18.82 | 19.06 |
| nb to np, nn | 0.09 | 0.11 | 0.04 | 0.03 |
| cm to np, nn | 24.55 | 26.36 | 2.36 | 2.33 |
| np to nn | 51.09 | | 5.84 | |
| gap to gan | 16.77 | | 0.87 | |
| gbp to gbn | 16.51 | | 2.15 | |
| cell a's gate to cell b's (gap to gbp, gan to gbn) | 2.99 | 2.42 | 2.26 | 2.25 |
| cell a's drain of the other half onto cell a's gate (xa_xn to gap, xa_xp to gan) | 0.96 | 16.46 | 0.28 | 0.30 |
| cell a's drain of the other half onto cell b's gate (xa_xn to gbp, xa_xp to gbn) | 11.90 | 0.26 | 0.39 | 0.40 |
| cell b's drain of the other half onto cell b's gate (xb_xn to gbp, xb_xp to gbn) | 0.80 | 17.45 | 0.33 | 0.34 |
| own memory drain onto cell a's gate (xa_xp to gap, xa_xn to gan) | 19.02 | 18.73 | 3.98 | 3.89 |
| own memory drain onto cell b's gate (xb_xp to gbp, xb_xn to gbn) | 20.48 | 20.30 | 4.11 | 4.12 |
| own node onto cell a's gate (np to gap, nn to gan) | 1.04 | 1.10 | 1.35 | 1.35 |
| other node onto cell a's gate (nn to gap, np to gan) | not read | not read | 1.35 | 1.35 |
| own node onto cell b's gate (np to gbp, nn to gbn) | 1.26 | 1.40 | 1.46 | 1.48 |
| other node onto cell b's gate (nn to gbp, np to gbn) | not read | not read | 1.45 | 1.44 |
| cell a's sense drain onto cell a's gates (xa_cs to gap, gan) | not read | not read | 0.06 | 0.06 |
| cell a's sense drain onto cell b's gates (xa_cs to gbp, gbn) | not read | not read | 0.06 | 0.05 |
| cell b's sense drain onto cell a's gates (xb_cs to gap, gan) | not read | not read | 0.03 | 0.04 |
| cell b's sense drain onto cell b's gates (xb_cs to gbp, gbn) | not read | not read | 0.08 | 0.09 |

All figures are fF. The wiring capacitance of each net, all of it:

| Net | Previous, p side | Previous, n side | This drawing, p side | This drawing, n side |
|---|---|---|---|---|
| cell a's memory gate (gap, gan) | 417.0 | 432.2 | 435.0 | 436.5 |
| cell b's memory gate (gbp, gbn) | 432.7 | 438.8 | 450.2 | 451.9 |
| np, nn | 200.5 | 177.2 | 291.4 | 292.5 |

The shields turn the couplings into capacitance to the supplies, so np and nn carry more in all, but
almost none of it to a moving net. Each memory gate's wiring capacitance to vss (0.42 pF of it)
follows the capacitor's area, as does that of the other MIM plates, because Magic's extraction rules
also count metal4 over metal3 inside a MIM capacitor as wiring. The capm plate lies between the two
metals, so most of it, about 4 % of the 8 pF, is very likely counted twice.

### Settling

`signoff run signoff/integrator1.toml -j 2` gives SIGNOFF PASS in about
five minutes, with no drc violation in the KLayout and Magic decks, 106 devices and 20 ports matched
by lvs, 5,389 fF of wiring capacitance, and the settling row met at every corner and temperature.
signoff/integrator1.toml simulates Magic's netlist finger by finger. The schematic column is
`signoff sim signoff/integrator1.toml settling --corner tt,ss_cold,ff_hot -j 2 --schematic`. Both
are differential (benches/settling.sp).

| Corner | Temperature | settle_ns extracted | settle_p_ns | settle_n_ns | settle_ns schematic |
|---|---|---|---|---|---|
| tt | -40 | 168.2 | 106.0 | 189.2 | 153.2 |
| tt | 27 | 193.0 | 118.0 | 216.4 | 175.5 |
| tt | 85 | 212.8 | 126.4 | 237.9 | 193.4 |
| ss_cold | -40 | 192.9 | 203.9 | 191.8 | 183.8 |
| ss_cold | 27 | 215.4 | 146.2 | 243.9 | 204.6 |
| ss_cold | 85 | 237.2 | 135.2 | 264.4 | 224.4 |
| ff_hot | -40 | 149.9 | 97.8 | 168.8 | 130.6 |
| ff_hot | 27 | 171.7 | 108.1 | 192.1 | 149.1 |
| ff_hot | 85 | 189.4 | 116.4 | 212.2 | 164.9 |

At the five crossings of doc/notes/crossings.md, on the merged netlist of the models configuration
(`signoff sim crossings/crossings.toml settling --corner CORNER --at temp=T -j 1`, extracted):

| Crossing | Temperature | settle_ns | settle_p_ns | settle_n_ns |
|---|---|---|---|---|
| ss_hot | 85 | 237.6 | 130.4 | 264.6 |
| ff_cold | -40 | 150.6 | 95.1 | 169.4 |
| ff_cold_low_supply | -40 | 151.4 | 95.9 | 170.2 |
| ss_low_passives | -40 | 163.7 | 251.2 | 150.1 |
| ff_high_passives | 85 | 227.9 | 117.8 | 254.9 |

Every figure lies within the 250 ns aimed at, the worst 237.6 ns at the ss_hot crossing, and the
drawn cell settles 5 to 15 % more slowly than its schematic. The bench's overshoot figure reads
1.75 % at ss_cold and 27 C, where the first redrawn cell gave 0.001 %. The waveform has the same
shape in both, and its early peak at about 16 ns now reaches just past the final value, which is
higher by 0.14 uA since the leakage fell. At ss_cold and 85 C, the worst
case, and at attempt 3 below, copies of the merged netlist
(build/extracted/fingers/integrator1.spice) with some wiring capacitors deleted gave, with `signoff
sim signoff/elvasi.toml settling --corner ss_cold --at temp=85`: 236.3 ns as drawn, 228.3 ns without
those on the four memory gates, 231.7 ns without those on np and nn, and 235.4 ns without those on
the regulating amplifiers' inputs and outputs. Most of the memory gates' part is very likely the
capacitance counted twice inside the MIM plates.

The bypass capacitors hardly move the differential figure. A scratch copy of the project without
them, in the schematic and in the drawing of attempt 4, gave 191.1, 211.1, 214.5 and 236.0 ns at tt
and ss_cold, 27 and 85 C (`signoff sim signoff/integrator1.toml settling --corner tt,ss_cold --at
temp=27,85 -j 2`), against 191.1, 211.0, 213.9 and 235.8 ns with them, and side p alone settled 4 to
8 ns sooner with them. They were kept, since they cost no area.

### Attempts

Each row is one state of the drawing, extracted, at 27 C unless named.

| Attempt | Drawing and schematic | settle_ns | Run |
|---|---|---|---|
| 0 | previous drawing, schematic of commit 497de85 | 185.9 at tt (p 179.0, n 215.9); 333.3 at ss_cold -40 C | `signoff sim COPY settling --corner tt --at temp=27 -j 1` and the same at ss_cold, where COPY is a scratch copy of signoff/integrator1.toml whose bench has replicas on both gates, as benches/settling.sp now has |
| 1 | this drawing's first cut: shields, lanes, common-centroid arrays, bypass; same schematic | 183.0 at tt (p 113.9, n 205.0); 315.0 at ss_cold -40 C, where the schematic gives 210.5 | the same, and `--schematic` |
| 2 | the resized schematic (twice-wide memory cascodes, W=4 diode switches, L=0.35 sense and copy cascodes, w=3 regulating pairs), sense strips apart | 147.2 to 235.9 over the nine | `signoff sim signoff/integrator1.toml settling --corner tt,ss_cold,ff_hot -j 2` |
| 3 | a vss line between the upper and lower plates, wider spaces around pc | 235.9 at ss_cold 85 C | `signoff sim signoff/integrator1.toml settling --corner ss_cold --at temp=85 -j 1` |
| 4 | np and nn taking turns nearest the strip | 147.2 to 235.8 over the nine | `signoff run signoff/integrator1.toml -j 2` |
| 5 | upper memory row with the halves exchanged | 147.2 to 235.9 over the nine | `signoff run signoff/integrator1.toml -j 2` |
| 6 | a vdda track between pc and the feedforward diode's cm drains | 147.2 to 235.8 over the nine | `signoff run signoff/integrator1.toml -j 2` |
| 7 | diode switches with a twin column of the other node, sense drains rising in the middle (attempt 3 of the memory-gate table) | 149.9 to 237.2 over the nine | the run of the table above |

Attempt 1 read only side p at first (the bench then had one replica): 113.9 ns against 176.5 ns for
the previous drawing at tt and 27 C.

### Layout faults met

Cell b's dummies, moved out beyond the switches' own node drops, first stood outside the clock lines,
and lvs found their gates on nets of their own. The clock lines now run out past them.

In attempt 2 of the memory-gate table the twin's drop on side n stopped short of its np track, so
the twin joined no net. Lvs passed, since floating metal holds no device, and only the coupling of
gan to np (0.27 fF against 1.27 fF on side p) showed it. The drops now span both node tracks and the
twin's step, and `python3 layout/couplings.py build/extracted/integrator1.spice integrator1
--floating` lists every net that reaches no device or port (none in the kept drawing).

The track list of the switch row began with an empty slot, and the level function advanced only
after a named track, so the first vss track took the empty slot. The vss track then touched the
landings of the memory-gate lanes, and lvs found the four memory gates on vss. The function now
advances after every slot.

The pin-bias dummies on strips of their own left nsdm gaps of 0.02 um, and the diode switches and
their dummies gaps of 0.22 um (nsdm.1, 0.38 um, KLayout). One nsdm now covers each pin-bias row, and
the switches stand 0.7 um apart.

Via stacks drawn on a point have square met2 landings of 0.49 um, which came 0.055 um from the next
track (m2.2 and met2.2, both decks). Vias onto the lanes now have landings no taller than a track.

The pin-bias rows' vss reached the rest of vss only through the substrate (lvs). Their rails now run
on to the vss lanes that run the whole height.

vx had no path between the two halves' amplifiers, so lvs found three pfet gates on a net of their
own. A met4 line now joins the two vx lanes above the pin-bias rows.

A regulating amplifier's vss exit and a memory rail landed on the same lane 0.1 um apart (via2.2,
KLayout). The second amplifier of each half now stands 18 um above the first.

The amplifier cell's n-tap rail put its well 0.2 um outside the well of the input pair and of the
tail source, which left n-well strips 0.2 um wide (nwell.1, both decks). Each well now starts at the
tap's well edge. The common-gate nfets had no p-tap within 15 um (LU.2, Magic); the common-gate cell
carries its own substrate tap rail on vss. Via stacks drawn on a point had met3 landings of 0.38 um
square, under the 0.24 um2 minimum area (m3.6, both decks); via_stack in layout/devices.py grows
each landing to the minimum area of its metals.

These three were met on the previous drawing and hold for this one.