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

The first estimate (`noise` bench at tt, schematic) is 7.2 to 7.6 nA rms against the limit of
6 nA. The input path gives 2.7 nA and the DAC 1.9 nA, and the noise sampled on the memory gates
6.4 nA: a differential gate noise of 203 uV rms, about 2.2 times the kT/C of the two 1 pF gates,
because the node sources and feedforward outputs (about 0.55 mS each) are sampled over the
cell's 50 MHz bandwidth. Doubling the memory capacitors to 2 pF (attempt 1) brought the sampled
part to 5.3 nA and the total to 6.3 nA, still over the limit, and was not kept. The row stands in
`signoff/pending`.

## Source resistance

`make pin-resistance` ran the whole modulator for 160 periods at +0.5 FS and tt (schematic) with
1 Mohm and with 1 Gohm source resistors. The mean differential pin voltage was 0.341 mV and
0.354 mV, and both runs gave a bit mean of exactly 0.4 (error_pct 0). The pins sit at vx through
the regulated common gates, so 1 Mohm takes 0.34 nA of differential current, 0.003 % FS.

## Headroom at the crossings of the corners

The `settling` bench prints the smallest Vds - Vdsat at the peak state. In the first full sign-off
run (schematic) every group kept at least 108 mV at ss_cold (-40 C) and ff_hot (85 C), the corners
the plan's 100 mV budget names. At the crossings that the row's temperature sweep adds, two groups
fall short of the budget: the cascodes keep 92.6 mV with the ss process at 85 C, and the input
stages 96.8 mV with the ff process at -40 C. Neither device left saturation, and settling held
(111 and 63 ns).
