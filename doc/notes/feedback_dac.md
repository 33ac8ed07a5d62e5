# feedback_dac

The feedback DAC has two cascoded PMOS sources, one for each integrator. Ten pb units give 12.5 uA on steer1 and five units give 6.25 uA on steer2. Each unit has its own pc cascode, and the cascode drains of a level are joined. NMOS switches connect each steering node to outXn when d is high and to outXp when db is high. Both outputs of a level thus share one source, and the current is only moved, never switched off. This is the 1-bit current DAC of the reference thesis with its overlapping current switches (M. Loulou, "Study of the switched-current technique: application to sigma-delta analog-to-digital conversion", thesis, Universite Bordeaux 1, 1998, chapter V, sections II-2 and II-4).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V |
| vss | supply | ground |
| pb, pc | input | bias lines from bias_mirror |
| d, db | input | from the comparator at vddd levels, both high for a moment at each change |
| out1n, out1p | output | 12.5 uA into out1n when d = 1, into out1p when d = 0 |
| out2n, out2p | output | 6.25 uA into out2n when d = 1, into out2p when d = 0 |

The outputs must sit between 0.55 and 0.85 V, which holds the integrator nodes at every corner (at most 0.8 V at ss_cold).

## Circuit

Each switch is one nfet of four fingers, W=24 L=0.15 for level 1 and W=12 L=0.15 (two fingers) for level 2. The width is set by ss_cold with the output at 0.85 V, where the switch has 0.86 V of gate drive against a threshold raised by the source-body voltage. The switch gates load d and db with about 50 fF each.

A steering node moves by the difference of the two output voltages at each change. The cascodes couple this step into pc, so a 1 pF MIM capacitor holds pc to vdda inside the block. The switch gates load d and db with about 0.8 pF each (1.0 to 1.5 pC for a full swing).

d and db must overlap high at each change. If both were low, the source would charge the steering node toward vdda and the cascode and pb device would leave saturation. The comparator keeps both above 90 % of vddd for 0.6 to 1.0 ns. Note that during the overlap the two switches of a level connect outXp to outXn. In the bench the outputs are 0.4 V apart and held by ideal sources, and each change moves 4 pC (ss_cold) to 16 pC (ff_hot) from outXp to outXn, with peaks of 20 to 48 mA. That is comparable to the 12.2 pC that level 1 delivers in a period. The two outputs of a level must therefore sit close together when d changes, or the nodes' own capacitance must limit the exchange. With both outputs at the same voltage (0.75 V) nothing passes between them, and each change only adds 0.03 pC (ss_cold) to 0.1 pC (ff_hot) of gate coupling to the newly selected output, taken from the other one. In the present modulator netlist integrator2 pulls both level-2 outputs to vss through the gap, which the block tolerates, so only out1p and out1n need checking there.

## Testbench

benches/dac.sp makes pb from an ideal 10 uA into a replica of eight cascoded units and pc from 1.25 uA into a pfet W=0.5 L=4 diode. This sets 0.32 to 0.42 V across each pb unit. d and db are PWL sources with 1 ns edges. The rising one leads, and the falling one starts when the rising one is complete. d changes eight times. The outputs are held by voltage sources at 0.85 V (outXp) and 0.55 V (outXn) for the first four changes and swapped for the last four, so every change moves the steering node by 0.3 V in one direction or the other. The bench runs with gear integration.

| Figure | Definition |
|---|---|
| dac1_ua, dac2_ua | current into the selected output 240 ns after each change, the value furthest from 12.5 uA or 6.25 uA |
| dac_settle_ns | d crossing vddd/2 to the last exit of the selected output current from 0.1 % of its settled value, worst of both levels |

## Results

Runs of benches/dac.sp with cells/feedback_dac.sp at each corner.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| dac1_ua | 12.499 | 12.497 | 12.501 | 12.4625 to 12.5375 |
| dac2_ua | 6.2495 | 6.2486 | 6.2503 | 6.2313 to 6.2688 |
| dac_settle_ns | 1.82 | 2.87 | 1.76 | at most 20 |

These come from `signoff sim signoff/elvasi.toml dac` at each corner, with the bias lines from bias_mirror (schematic).

With bias_mirror in place of the bench replica, the levels are within 0.12 % at every corner (worst at ss_cold), and settling is unchanged.

## Design failures met

- Switches of W=8 passed only 1.4 uA of the 12.5 uA at ss_cold with the output at 0.95 V, because of the low gate drive and the body effect described above. The width was raised.
- At 200 um a side, the level-1 switch carried its current only through drain-induced barrier lowering. The steering node sat at 1.11 V and took 58 ns to settle after a change from 0.55 V to 0.95 V. At 480 um the switch stays in triode and the same change settles in 15 ns.
- The first switches were sized for outputs up to 0.95 V at ss_cold: 480 um a side for level 1 and 240 um for level 2, as ten and five separate devices. That put 0.8 pF on each of d and db and added thirty devices to every whole-modulator time point. The integrator nodes never rise above about 0.8 V at ss_cold, so the output range was set to 0.55 to 0.85 V and each switch became a single fingered device of W=24 (level 1) or W=12 (level 2).
- Without decoupling, the steering step kicked pc by 23 mV. That is a 0.5 % current error, which decayed over about 50 ns through the high impedance of the pc line. The 1 pF capacitor reduces the kick to about 1 mV.
- With the default trapezoidal integration, the simulated output current rang by 12 nA from step to step after each switching spike. This alone put the settling figure near 100 ns. Gear integration in the bench removes it.
