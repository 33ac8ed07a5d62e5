# comparator

The comparator is a clocked current latch. Its two input pins are the latch nodes themselves. During p2 the copies of the second integrator sink their currents from inp and inn, and a PMOS tracking source feeds each pin. While p2a is high the equalize switch shorts the pins, so the cross-coupled NMOS pair acts as two diodes that take the difference between the tracking current and the sunk current. When p2a falls the short opens and the difference of the two input currents is regenerated. The pin that sinks more falls to vss and the other one rises to vdda. An SR latch on vddd takes the decision after p2 falls and holds d and db for the next period.

The reference thesis uses a continuous-time current comparator with positive feedback (M. Loulou, "Study of the switched-current technique: application to sigma-delta analog-to-digital conversion", thesis, Universite Bordeaux 1, 1998, chapter V, section II-1-4). A clocked latch is used here instead because it draws no current outside p2 and needs no bias line.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V, for the latch and the tracking sources |
| vddd | supply | digital supply, for the decision gates, the output latch and the drivers |
| vss | supply | ground |
| inp, inn | input | sunk by the cascoded copies of the second integrator during p2 (3 to 11 uA each), high impedance otherwise |
| p2 | input | phase from phase_generator at vddd levels |
| p2a | input | high inside p2, falls at least 3 ns before p2 |
| d | output | 1 when inp sinks more than inn, changes once a period within 5 ns after p2 falls |
| db | output | complement of d, overlaps d high at each change |

## Circuit

Each pin is fed by five pfet W=2 L=2 units that mirror bias_diode. The diode current, 2.2 to 3.0 uA over the corners, is set by a long nfet (W=0.42 L=16) in triode with its gate at vdda, which gives 10.8 to 14.9 uA a side. With the pins equalized, the NMOS pair (W=4 L=1) holds them at 0.69 to 0.73 V for a common mode of 5 uA. The copies therefore keep at least 0.13 V of margin above their 0.5 V limit (track_min_v), and the nfet equalize switch still conducts well at ss_cold. The PMOS pair (W=0.42 L=2) is weak on purpose. It only keeps the decided state and takes little current while the pins are equalized.

The NMOS pair and the source units set the offset, and both have four times the area of the first cut at the same W/L, so the pin level and the currents stayed where they were. The PMOS pair was shortened from L=4 to L=2 to take gate load off the pins and win back part of the decision time that the larger NMOS pair costs.

The bias leg is switched by bias_on. This signal is high through p2 and stays high after p2 falls until one side has won, then bias_off parks bias_gate at vdda. The latch then holds its state with no static current until the next p2. When p2 rises, the charge of the MIM capacitor on bias_load (about 400 fF, at vss while idle) brings bias_gate close to its working level at once. The capacitor was scaled with the gate area of the source units. The pins are reset from full swing at that moment and are back above 0.5 V within 10 ns of the p2 edge at every corner (track_min_v).

The decision gates set_n and reset_n are enabled by release (p2 inverted). Their pin-driven nfet is weak and long, so they trip only when a pin passes about 1.2 V and ignore the equalized level. The output latch is cross-coupled through slow inverter pairs taken from the buffered outputs. The rising output is therefore fully high before the other one starts to fall, and d and db are both above 90 % of vddd for 0.6 ns (ff_hot) to 1.0 ns (ss_cold) at each change. This make-before-break is required by feedback_dac, whose NMOS switches must never both be open. The drivers are sized for the dac switch gates and the pin, about 0.9 pF on d and 0.85 pF on db.

The current drawn from vdda flows only during p2 and the first 2 ns after it, and the input currents are part of it.

## Testbench

benches/comparator.sp drives p2 and p2a from PWL sources with 1 ns edges (p2 high for 470 ns, p2a falling 4 ns ahead). Each pin is sunk by a cascoded nfet mirror (W=6, L=1 under L=0.5) through a p2 switch, with 20 fF of wire, and d and db are loaded with 0.9 pF and 0.85 pF. One input step is applied per period. The steps alternate in sign, so a decision that leans toward the previous one shows up as an error. The list runs at 5 uA of common mode through 8000, 1000, 200, 50, 20, 10, 5 and 2 nA of difference (inp minus inn), then 20 nA at 3 and 7 uA, 8000 nA at 7 uA and 6000 nA at 3 uA.

| Figure | Definition |
|---|---|
| resolve_na | smallest step above the largest step that gave a wrong d, sampled 200 ns after p2 falls |
| decide_ns | p2 crossing vddd/2 to d crossing 90 % (rising) or 10 % (falling) of vddd, worst over the steps of at least 20 nA that change d |
| idd_ua | largest one-period average of the vdda current |
| track_min_v | lowest pin voltage from 10 ns after p2 rises until p2a falls |

## Results

Runs of benches/comparator.sp with cells/comparator.sp at each corner (`signoff sim signoff/elvasi.toml comparator --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/cmp-nominal`, schematic).

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| resolve_na | 2 | 2 | 2 | at most 20 |
| decide_ns | 4.68 | 4.92 | 4.46 | below 5 (the gap after p2) |
| idd_ua | 14.8 | 11.8 | 18.1 | at most 20 |
| track_min_v | 0.683 | 0.635 | 0.670 | at least 0.5 |

The slowest decision is always a falling d, which waits for db to rise first, with 20 nA at 7 uA of common mode. The latch completes after the copies are disconnected. The bench lets p2a fall 4 ns before p2. With the 3 ns that the phase generator guarantees, scratch copies of the same decks give decide_ns = 5.37 at ss_cold and 5.14 at ff_hot. The phase generator gives 10.2 ns of advance at ss_cold and at least 3.4 ns at ff_hot, where its gap is 6.6 ns, so both cases stay inside the gap that the phase generator provides. They do not stay inside the comparator's own 5 ns.

resolve_na is a nominal figure. Under mismatch the decision is set by the offset below.

## Offset

benches/comparator_offset.sp runs the same input sinks and loads as the nominal bench, but measures the current that reaches each pin through a probe source, so the mismatch of the sinks is not counted. One run has two periods. The first applies a leading step of 8 uA of either sign, which sets the previous decision, and the second applies the trial difference. Fourteen trials bisect the difference between -8 and +8 uA, once after each sign of the leading step and at 3, 5 and 7 uA of common mode. The threshold after each leading step is the mean of the measured differences of the last trials on either side. offset_na is the mean of the two thresholds at the common mode where it is largest in magnitude, with its sign (positive when inp must sink more than inn to set d), and hysteresis_na is the largest difference between the two thresholds. The row runs 8 mismatch samples (seeds 1 to 8) at each corner.

| Corner | Worst offset_na | Sample | Standard deviation | Largest hysteresis_na |
|---|---|---|---|---|
| tt | -705.1 | 6 | 370 | 0.96 |
| ss_cold | -666.8 | 6 | 348 | 0.97 |
| ff_hot | -766.7 | 6 | 405 | 1.00 |

The run was `signoff sim signoff/elvasi.toml comparator_offset --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/cmp-offset` (schematic) and took 17 min 47 s for the 24 samples on two threads, about 85 s a sample. The largest magnitude always occurs at 3 uA of common mode, where the NMOS pair carries the most current. The hysteresis is within the 1 nA resolution of the bisection.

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

The smallest held current is 9.31 uA (ss_cold, -0.9 FS), 3.41 uA above the 5.9 uA floor. That room corresponds to 3.41 x 2 / 3 = 2.27 uA at the comparator. The row keeps half of it, because ff_hot was not run at full scale and the copy ratio drifts by about 3 % at the corners, and sets the limit at +-1100 nA. The worst sample, -766.7 nA, uses 68 % of that limit and moves integrator2's smaller side by 1.15 uA.

### Replay in the modulator

benches/transfer.py replays an offset by shifting the threshold of xcross_low_inp (COMPARATOR_SHIFT_MV). In a scratch copy of benches/comparator_offset.sp with nominal models at tt, a shift of +5 mV gave offset_na = +580.6 nA and a shift of -6.07 mV gave -703.6 nA, against -705.1 nA for the worst sample at tt (sample 6). COMPARATOR_SHIFT_MV = -6.07 therefore replays that sample within the resolution of the bisection. The shift reproduces the sample's offset at 3 uA of common mode only. At 5 and 7 uA it gives -601 and -488 nA where the sample gave -651 and -593 nA.

## Design failures met

- The first bias leg switched the gate of the long triode load itself. Its channel capacitance kicked bias_gate above vdda as p2 rose, the tracking sources came on only after about 20 ns, and the pins fell to 0.32 V meanwhile. The load gate is now tied to vdda with a minimum switch in series, and the capacitor on bias_load pre-charges bias_gate. With the first source units and no capacitor the pins still stayed below 0.5 V for 15 to 21 ns.
- With four source units a side and a PMOS pair of L=1, only 2.2 uA was left in each NMOS latch device at ss_cold and 7 uA of common mode, and 20 nA gave 11 mV between the pins at p2 fall. The PMOS pair took 2.4 uA a side at ff_hot while equalized. It was lengthened to L=4, and the saved current paid for a fifth source unit, giving 62 mV at p2 fall for 1.4 uA more at ff_hot. The offset resizing below later shortened it to L=2.
- With the output latch fed back directly from d and db, the two were both above 90 % of vddd for at most 0.2 ns, and the higher of the two dipped to 1.6 V at ss_cold. That is not enough to keep a dac switch on at an output of 0.95 V. The slow inverter pairs (L=1) in the feedback fixed it.
- The first cut (NMOS pair W=2 L=0.5, source units W=1 L=1, PMOS pair L=4, 100 fF on bias_load) gave offsets from -1485.2 to +1268.1 nA over 8 samples at tt, with a standard deviation of 782 nA (`signoff sim signoff/elvasi.toml comparator_offset --corner tt -j 2 --out build/signoff/cmp-offset-tt`, schematic). The worst sample fell outside the 1100 nA limit. The currents of the equalized latch, taken from scratch operating points over 30 seeds, split the standard deviation into 890 nA from the NMOS pair and 415 nA from the source units, with 7 nA from the PMOS pair. Four times the area at the same W/L halved both parts. An NMOS pair of W=6 L=1.5 gave a decision time of 6.6 ns at ss_cold, and one of W=8 L=2 with the larger source units 10 ns, and source units of W=1 L=2 lowered the source current and let the pins fall to 0.48 V. The NMOS pair is therefore W=4 L=1, the source units W=2 L=2 with the bias capacitor scaled to about 400 fF, and the PMOS pair L=2, which brought decide_ns at ss_cold from 5.17 back to 4.92 ns.
- At the crossings of the corners (`make crossings`, schematic, doc/notes/crossings.md) the comparator decides in 8.66 ns with the slow process at 85 C and 1.71 V, sample 6 of the offset bench gives -1103.5 nA with the fast process at -40 C, and the pins stay down to 0.297 V after p2 rises with the slow process, low MIM capacitance and -40 C. The first stands as a row on the nearest sign-off corner (comparator_decision_hot), and all three are listed in signoff/pending until the latch is mended.
