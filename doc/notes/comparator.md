# comparator

The comparator is a clocked current latch. Its two input pins are the latch nodes themselves. During p2 the copies of the second integrator sink their currents from inp and inn, and a tracking source of 10 uA feeds each pin. While p2a is high the equalize switch shorts the pins, so the cross-coupled NMOS pair acts as two diodes that take what the copies leave of the tracking current. When p2a falls the short opens, and for the 3 ns until p2 falls the pins integrate the difference of the two input currents, helped by the NMOS pair's positive feedback. When p2 falls the copies and the tracking sources are disconnected and the PMOS pair is switched to vdda. The full CMOS latch then drives the pin that sank more to vss and the other one to vdda, decision gates on vddd catch the winning side, and an SR latch holds d and db for the next period. The latch keeps its state with no static current until p2 rises again.

The reference thesis uses a continuous-time current comparator with positive feedback (M. Loulou, "Study of the switched-current technique: application to sigma-delta analog-to-digital conversion", thesis, Universite Bordeaux 1, 1998, chapter V, section II-1-4). A clocked latch is used here instead because it draws almost no current outside p2.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V, for the latch and the tracking sources |
| vddd | supply | digital supply, for the decision gates, the output latch and the drivers |
| vss | supply | ground |
| inp, inn | input | sunk by the cascoded copies of the second integrator during p2 (3 to 7 uA of common mode in the testbenches), high impedance otherwise |
| p2 | input | phase from phase_generator at vddd levels, loaded by one inverter (W=2 and 1) |
| p2a | input | high inside p2, falls at least 3 ns before p2 |
| nb | input | nb line of bias_mirror, one nb unit's gate |
| d | output | 1 when inp sinks more than inn, changes once a period within 5 ns after p2 falls |
| db | output | complement of d, overlaps d high at each change |

## Circuit

The tracking current comes from the bias mirror, so it is the same at every corner. One nb unit (W=4 L=8) draws 1.25 uA from a PMOS diode of the pb unit's size (W=2.5 L=2), and eight units of that size on each side give 10 uA a side. At 7 uA of common mode 3 uA is left in each NMOS half of W=4 L=1, which holds the pins at 0.59 V at ff_hot and 0.70 V at ss_cold. The copies therefore keep at least 90 mV of margin above their 0.5 V limit (track_min_v). The source units are switched at their drains by two nfets driven from track, an inverted copy of release. In a scratch run at ss_low_passives the swing of the switched drains kicked bias_gate by -66 mV when p2 rose and +55 mV when it fell, and bias_gate settled within 400 ns. The kick stays on the comparator's own diode, and nb moves by less than 0.1 mV.

The PMOS pair (W=8 L=0.15 a side) has its sources on latch_top, which a switch of W=16 connects to vdda while p2 is low. The pair uses the shortest length because the threshold of pfet_01v8 rises steeply with length. At ss_cold a pfet of W=2 L=0.5 needs 1.14 V of gate-source voltage for 1.25 uA, more than the 1.0 V that the released pair sees with the pins near 0.7 V, and at L=0.15 it needs 0.89 V (scratch operating points). Its mismatch acts only after the pins have integrated the input difference for at least 3 ns, so it adds little to the offset. The switch's gate top_gate is pulled down by a long nfet (W=0.42 L=2), so the PMOS half comes on over about a nanosecond. The latch then settles from a few millivolts to the rails in about 2 ns at ss_cold.

The slow switch is there for the simulator. The transfer bench then ran with trtol=15 and steps of up to 20 ns, and took steps of about 0.7 ns across the p2 edge, which comes from standard cells and sets no breakpoint. With the PMOS half switched on at once, the regeneration time constant, near 0.17 ns, was under half such a step, and the trapezoidal rule turned the pins' difference over within the step. Scratch copies of the transfer deck, 60 periods at +0.5 FS, then flipped 3 of the first 24 decisions at tt and 14 of 58 at ff_hot, each against a difference of 30 to 700 mV on the pins at p2's fall, while a run with steps of at most 0.25 ns decided all 24 at tt as the pins had parted. With the slow switch the same decks flipped none of 58 decisions at tt, ff_hot, ss_cold and ff_cold. That was not enough at ff_hot and -0.5 FS: the CI run that followed turned up to 28 bits against cell c's state in `transfer`, whose trtol of 15 let the solver step 0.7 ns across p2's fall. The whole-modulator benches now keep the default trtol, which steps at most 0.32 ns there, and `transfer` fails on any decision against a held state past 4.95 uA (doc/notes/simulation_time.md).

The decision gates set_n and reset_n are held high through p2 by release, which is p2 inverted. Each pull-down runs from one input to the other through two nfets: one with its gate on the other input, and one switched by release next to its own input (for set_n, gate on inn, then release, then inp). A gate therefore trips only when its pin leads the other by about one threshold. The common mode that the released latch passes through, up to 0.98 V at ff_hot in a scratch run, cannot trip them. The release switch keeps the precharged gates from feeding current into the low pin while the pins part before p2 falls, which the phase generator's advance of up to 10 ns allows. A minimum nfet on p2a clears the middle node while the pins are equalized, so the gates hold no charge from the last decision. A minimum pfet on each gate keeps the losing side high.

The output latch is a pair of NAND gates cross-coupled through slow inverter pairs (W=0.42 L=0.5) taken from the buffered outputs. The rising output is therefore fully high before the other one starts to fall, and d and db are both above 90 % of vddd for 0.35 ns (ff_hot) to 0.62 ns (ss_cold) at each change. This make-before-break is required by feedback_dac, whose NMOS switches must never both be open. The drivers (W=9 and 4.5, then W=36 and 18) are sized for the dac switch gates and the pin, about 0.9 pF on d and 0.85 pF on db.

The current drawn from vdda flows during p2 and the first nanoseconds after it, and the input currents are part of it. Between periods only the bias diode's 1.25 uA flows.

## Testbench

benches/comparator.sp drives p2 and p2a from PWL sources with 1 ns ramps. p2 is high for 470 ns, and p2a falls 3 ns before it, midpoint to midpoint, so p2a's 10 % point leads p2's 90 % point by 2.2 ns, less than the 3 ns that the phase_advance row guarantees. Scratch copies of the bench at the guaranteed advance gave 3.33 ns at ss_cold with both phases falling in 0.1 ns, and 3.43 ns with p2a falling in 0.1 ns and p2 in 1.25 ns, against 3.44 ns in the bench. nb comes from bias_mirror fed with 10 uA, on a supply of its own, so that idd_ua is the comparator's current alone. Each pin is sunk by a cascoded nfet mirror (W=6, L=1 under L=0.5) through a p2 switch, with 30 fF of wire, and d and db are loaded with 0.9 pF and 0.85 pF.

The 30 fF is the read wire of cells/modulator.sp: about 50 um at the 0.6 fF/um that the drawn first integrator extracted, with the comparator placed beside the second integrator's copy outputs. That placement is a constraint of the top level. The decision time grows by about 0.028 ns per fF on each pin: with 60 fF, the estimate of 100 um of wire, the CI run of the commit that introduced it gave 5.154 ns at ss_cold against 4.32 ns with 30 fF, so the pins may carry at most about 54 fF (90 um) for the 5 ns row.

One input step is applied per period. The steps alternate in sign, so a decision that leans toward the previous one shows up as an error. The list runs at 5 uA of common mode through 8000, 1000, 200, 50, 20, 10, 5 and 2 nA of difference (inp minus inn), then 20 nA at 3 and 7 uA, 8000 nA at 7 uA and 6000 nA at 3 uA.

| Figure | Definition |
|---|---|
| resolve_na | smallest step above the largest step that gave a wrong d, sampled 200 ns after p2 falls |
| decide_ns | p2 crossing vddd/2 to d crossing 90 % (rising) or 10 % (falling) of vddd, worst over the steps of at least 20 nA that change d |
| overlap_ns | shortest time that d and db are both above 90 % of vddd, over every change of d |
| idd_ua | largest one-period average of the vdda current |
| track_min_v | lowest pin voltage from 10 ns after p2 rises until p2a falls |

## Results

Runs of benches/comparator.sp with cells/comparator.sp and 30 fF on each pin (`signoff sim signoff/elvasi.toml comparator --corner tt,ss_cold,ff_hot -j 3`, schematic). The same command ran the comparator_decision_hot row, ss_cold at 85 C.

| Figure | tt | ss_cold | ff_hot | ss_cold at 85 C | Limit |
|---|---|---|---|---|---|
| resolve_na | 2 | 2 | 2 | 2 | at most 20 |
| decide_ns | 2.97 | 4.32 | 2.46 | 3.93 | at most 5 |
| overlap_ns | 0.46 | 0.62 | 0.35 | 0.63 | above 0 |
| idd_ua | 11.8 | 11.5 | 12.2 | 11.8 | at most 20 (plan) |
| track_min_v | 0.640 | 0.696 | 0.594 | 0.626 | at least 0.5 |

The slowest decision is always a falling d with 20 nA at 7 uA of common mode. A falling d waits for db to rise and for the overlap, which costs 0.6 to 0.9 ns against a rising d. The slow process is slowest in the cold, where the thresholds of the latch pairs are highest against the 1.71 V supply. The slow switch of the PMOS half costs about 0.9 ns against the 3.44 ns that the same latch gave at ss_cold with the switch driven at once and 20 fF on the pins. resolve_na is a nominal figure. Under mismatch the decision is set by the offset below.

At the crossings of the corners (doc/notes/crossings.md) both benches ran with `signoff sim crossings/crossings.toml comparator comparator_offset --schematic --corner CROSSING --at temp=T -j 1` (schematic), the offset with its 8 samples.

| Crossing | decide_ns | overlap_ns | track_min_v | offset_na, lowest to highest |
|---|---|---|---|---|
| ss_hot, 85 C | 3.93 | 0.63 | 0.626 | -302.1 to 419.9 |
| ff_cold, -40 C | 2.17 | 0.30 | 0.665 | -349.8 to 494.0 |
| ff_cold_low_supply, -40 C | 2.81 | 0.42 | 0.663 | -360.9 to 511.2 |
| ss_low_passives, -40 C | 4.32 | 0.62 | 0.696 | -635.8 to 590.2 |
| ff_high_passives, 85 C | 2.46 | 0.35 | 0.594 | -291.7 to 410.4 |

resolve_na is 2 at each of them. The comparator holds no MIM capacitor, so the passives' corner does not change its figures: ss_low_passives repeats ss_cold, ss_hot repeats ss_cold at 85 C and ff_high_passives repeats ff_hot. Every figure meets its row, the worst offset using 58 % of the 1100 nA limit and the slowest decision leaving 0.68 ns of the 5 ns.

## Offset

benches/comparator_offset.sp runs the same bias, input sinks and loads as the nominal bench, but measures the current that reaches each pin through a probe source, so the mismatch of the sinks is not counted. Its p2 and p2a fall in 0.1 ns, and p2a's 10 % point leads p2's 90 % point by 2.92 ns. That is the shortest integration that the phase_advance row allows, and it gives the larger offset: with the latch before the slow switch, sample 2 at ss_cold gave -538.0 nA there, against -471.1 nA with the nominal bench's ramps. One run has two periods. The first applies a leading step of 8 uA of either sign, which sets the previous decision, and the second applies the trial difference. Fourteen trials bisect the difference between -8 and +8 uA, once after each sign of the leading step and at 3, 5 and 7 uA of common mode. The threshold after each leading step is the mean of the measured differences of the last trials on either side. offset_na is the mean of the two thresholds at the common mode where it is largest in magnitude, with its sign (positive when inp must sink more than inn to set d), and hysteresis_na is the largest difference between the two thresholds. The row runs 8 mismatch samples (seeds 1 to 8) at each corner.

| Corner | offset_na, lowest to highest | Worst sample | Standard deviation | Largest hysteresis_na |
|---|---|---|---|---|
| tt | -319.6 to 447.2 | 3 | 278 | 1.03 |
| ss_cold | -635.8 to 590.2 | 4 | 432 | 1.01 |
| ff_hot | -291.7 to 410.4 | 3 | 258 | 1.03 |

These are the CI run's (README), with 30 fF of read wire on each pin, schematic. Each sample took about 3.2 minutes of one core there, with eight runs at once. Before the slow switch of the PMOS half and with 20 fF on the pins, `signoff sim signoff/elvasi.toml comparator_offset --corner tt,ss_cold,ff_hot -j 2` gave -349.5 to 210.5 nA at tt, -538.0 to 277.1 nA at ss_cold and -324.8 to 194.4 nA at ff_hot (standard deviations 193, 260 and 180 nA). The PMOS half now comes on while the pins part, so its mismatch counts for more. The figures with the nominal bench's ramps came from the same command before the phases were sharpened (-471.1 to 296.7 nA at ss_cold). The largest magnitude occurs at 3 uA of common mode in most samples, since the NMOS pair then carries the most current. The hysteresis is within one or two steps of the bisection's 1 nA resolution.

### Limit

The comparator reads a copy of integrator2's cell c during p2. The copy devices are two of the six memory fingers, so each pin sinks one third of its side's memory current. An offset I_os at the comparator moves the state at which the loop toggles, so every held current of integrator2 moves by I_os x 3 / 2 on one side and by the same amount the other way on the other side.

The whole modulator at +-0.9 FS (`signoff sim signoff/elvasi.toml transfer --corner tt,ss_cold --at input_fs=-0.9,0.9 -j 4 --out build/runs/full_scale`, schematic, first-cut comparator) gave the held currents of integrator2 below.

| Corner, input | int2_min_ua | int2_peak_ua |
|---|---|---|
| tt, -0.9 FS | 11.89 | 29.18 |
| tt, +0.9 FS | 13.78 | 27.32 |
| ss_cold, -0.9 FS | 9.31 | 29.98 |
| ss_cold, +0.9 FS | 10.60 | 28.65 |

The plan sizes integrator2 for its +1.0 FS state, 14.1 uA either side of 20 uA, so the smaller side may fall to 5.9 uA and the larger may reach 34.1 uA. The smaller side is the tighter bound. With a scratch DC sweep of one memory finger (L=1) and one cascode finger (L=0.35), 5.9 uA still gives 0.572 V of gate-source voltage at ff_hot, which leaves the cascode 0.125 V above its saturation voltage with vx at 0.34 V and 34.1 uA in the larger side. At 34.1 uA the memory device's saturation voltage is at most 0.173 V (ff_hot), 0.127 V below vx at 0.30 V.

The smallest held current is 9.31 uA (ss_cold, -0.9 FS), 3.41 uA above the 5.9 uA floor. That room corresponds to 3.41 x 2 / 3 = 2.27 uA at the comparator. The row keeps half of it, because ff_hot was not run at full scale and the copy ratio drifts by about 3 % at the corners, and sets the limit at +-1100 nA. The worst sample at the sign-off corners and crossings, -635.8 nA (ss_cold and ss_low_passives, sample 4), uses 58 % of that limit and moves integrator2's smaller side by 0.95 uA.

### The model's staircases

model/characterise.py finds the comparator's flip for the model on a coarse staircase of 250 nA
steps over +-2250 nA, past the row's +-1100 nA, then on 15 nA steps around that flip, both in
benches/model_comparator.sp. `transfer` with two mismatch samples at tt ran through (CMP_OFFSET
-237.5 and +542.5 nA at the comparator), and doc/notes/model.md gives its figures and why the two
passes share one deck.

### Replay in the modulator

benches/transfer.py replays an offset by shifting the threshold of xcross_low_inp (COMPARATOR_SHIFT_MV). For the first cut, a scratch copy of benches/comparator_offset.sp with nominal models at tt gave offset_na = +580.6 nA for a shift of +5 mV and -703.6 nA for -6.07 mV, which replayed that cut's worst sample at tt (-705.1 nA). The Makefile's COMPARATOR_SHIFT_MV = -6.07 is that calibration and has not been redone for the present latch.

## Design failures met

- The first bias leg switched the gate of the long triode load itself. Its channel capacitance kicked bias_gate above vdda as p2 rose, the tracking sources came on only after about 20 ns, and the pins fell to 0.32 V meanwhile. The load gate was then tied to vdda with a minimum switch in series, and a MIM capacitor on bias_load pre-charged bias_gate.
- With four source units a side and a PMOS pair of L=1, only 2.2 uA was left in each NMOS latch device at ss_cold and 7 uA of common mode, and 20 nA gave 11 mV between the pins at p2 fall. The PMOS pair took 2.4 uA a side at ff_hot while equalized. It was lengthened to L=4, and the saved current paid for a fifth source unit.
- With the output latch fed back directly from d and db, the two were both above 90 % of vddd for at most 0.2 ns, and the higher of the two dipped to 1.6 V at ss_cold. That is not enough to keep a dac switch on at an output of 0.95 V. The slow inverter pairs in the feedback fixed it.
- The first cut (NMOS pair W=2 L=0.5, source units W=1 L=1, PMOS pair L=4, 100 fF on bias_load) gave offsets from -1485.2 to +1268.1 nA over 8 samples at tt, with a standard deviation of 782 nA (`signoff sim signoff/elvasi.toml comparator_offset --corner tt -j 2 --out build/signoff/cmp-offset-tt`, schematic). Four times the area of the NMOS pair and the source units at the same W/L halved both parts of the offset and gave -766.7 to 670.4 nA over the three corners, but cost decision time.
- That second cut's tracking current came from a triode nfet (W=0.42 L=16, gate at vdda), whose current falls when hot. With 1.71 V, the slow process and 85 C each source unit gave 1.71 uA, the NMOS latch devices about 2 uA, and the regeneration time constant was near 1.7 ns. The crossings (`make crossings`, schematic) gave a decision of 8.66 ns at ss_hot, -1103.5 nA for sample 6 at ff_cold, where the same load gave the most current, and pins down to 0.297 V after p2 rose at ss_low_passives, where the small MIM capacitor pre-charged bias_gate too little. Its testbench also let p2a fall 4 ns before p2. With the 3 ns advance a scratch copy of the bench with seven periods gave 9.07 ns at ss_hot. The three attempts below replaced that latch.
- Attempt 1 kept the NMOS latch and took the tracking current from the bias mirror's pb line, eight pb units a side switched at their drains, and released a PMOS pair of L=0.5 when p2 fell. A scratch copy of the bench with the bias mirror gave 13.7 ns at ss_hot. The pair's threshold near 1 V at L=0.5 left it almost off with the pins near 0.7 V. The pb units also kicked pb by -12 mV as p2 rose, with only the bias mirror's 1.6 pF on the line, and pb feeds the node sources of both integrators. The tracking sources therefore moved to a diode of their own, fed from one nb unit.
- Attempt 2 used a PMOS pair of L=0.15 (W=4 a side) and a faster output latch. The scratch bench gave 3.3 ns at ss_hot and 4.26 ns at ss_cold, where the released latch is slowest, and 8 samples of the offset bench, then with 1 ns ramps, gave -312.5 to 528.2 nA at tt. But d and db overlapped high for only 0 to 0.15 ns, and the decision gates, an nfet to vss against a pfet on the same pin, tripped at 0.81 V at ss_cold, within 60 mV of the common mode that the released latch passes through. The offset bench also showed up to 16 nA of hysteresis.
- Attempt 3 is the present cell. The PMOS pair was widened to W=8 a side and its switch to W=16, the drivers were enlarged by half, the feedback inverters lengthened to L=0.5, and the decision gates now pull down between the two inputs. A first version of those gates kept the release nfet next to set_n. Its middle node held the last decision through p2 and leaked into the pins after p2a fell, so +-2 nA steps were decided the same way and resolve_na read 5 nA. With the release nfet moved to the input and no clearing nfet, the middle node kept 0.43 and 1.02 V from the last decision and the 20 nA steps were decided wrong. Single nfets from one input to the other, held off only by the precharge, resolved 0.5 nA in the testbench, but they pass current from the precharged gate into the low pin once the pins part before p2 falls. In the modulator p2a falls about 5 ns before p2 at tt, and the pins part by several hundred millivolts. A scratch run of the testbench with 10 ns of advance still decided every step right, so that current did no harm there, but the release nfet at the input with a clearing nfet on p2a removes the path. The whole modulator with that cell (`signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 -j 1`, schematic) gave error_pct = 1.50 % FS, with the first integrator's memory current down to 0.07 uA. The cause was the simulator's time step, described under Circuit, and the slow switch of the PMOS half fixed it. This cell meets every row at every sign-off corner and crossing (figures above).
- The pin load of that cell was first raised to 60 fF, the top level's estimate for 100 um of wire between blocks, and the decision took 5.154 ns at ss_cold in the CI run against the 5 ns row. The comparator is now placed beside the second integrator, whose copies drive its pins, and cells/modulator.sp and the comparator benches carry 30 fF, about 50 um of wire (4.32 ns at ss_cold).
