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
prints the smallest Vds - Vdsat of the memory devices, their cascodes, the node sources and
feedforward devices, and the input stages at the peak state. In the first full sign-off run two
groups fell short of the plan's 100 mV at the crossings: the memory cascodes kept 92.6 mV with the
ss process at 85 C, and the input stages 96.8 mV with the ff process at -40 C. vx rises with
temperature (0.26 V at ff and -40 C, 0.39 V at ss and 85 C), so the cascodes, which sit between a
memory gate voltage and vx, are squeezed when hot, and the pin-bias devices, whose drains sit at vx,
when cold.

The cascodes are now L=0.35 in place of 0.5, which lowers their saturation voltage and gave 110 mV
at ss and 85 C. The nb units are now W=4 L=8 (bias_mirror.md), whose lower saturation voltage gave
the pin-bias devices 136 mV or more. With both changes every group keeps at least 110 mV at the
three corners at -40, 27 and 85 C and at the five crossings (doc/notes/crossings.md).
