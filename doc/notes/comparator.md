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

Each pin is fed by five pfet W=1 L=1 units that mirror bias_diode. The diode current, 2.3 to 3.1 uA over the corners, is set by a long nfet (W=0.42 L=16) in triode with its gate at vdda, which gives 11.5 to 15.7 uA a side. With the pins equalized, the NMOS pair (W=2 L=0.5) holds them at 0.71 to 0.79 V for a common mode of 3 to 7 uA. The copies therefore keep at least 0.2 V of margin above their 0.5 V limit, and the nfet equalize switch still conducts well at ss_cold. The PMOS pair (W=0.42 L=4) is weak on purpose. It only keeps the decided state and takes less than 0.5 uA a side while the pins are equalized.

The bias leg is switched by bias_on. This signal is high through p2 and stays high after p2 falls until one side has won, then bias_off parks bias_gate at vdda. The latch then holds its state with no static current until the next p2. When p2 rises, the charge of the MIM capacitor on bias_load (about 100 fF, at vss while idle) brings bias_gate close to its working level at once. The pins are reset from full swing at that moment and recover above 0.5 V within 1.2 ns (ff_hot) to 3 ns (ss_cold) of the p2 edge.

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

Runs of benches/comparator.sp with cells/comparator.sp at each corner.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| resolve_na | 2 | 2 | 2 | at most 20 |
| decide_ns | 3.20 | 3.51 | 3.16 | below 5 (the gap after p2) |
| idd_ua | 14.9 | 12.4 | 17.6 | at most 20 |
| track_min_v | 0.730 | 0.757 | 0.709 | at least 0.5 |

The slowest decision is always a falling d, which waits for db to rise first, with 20 nA at 7 uA of common mode. In that case the difference between the pins at p2 fall is 62 mV at ss_cold and 77 mV at tt, and the latch completes after the copies are disconnected. With p2a falling only 3 ns before p2, the same bench gives decide_ns = 3.80 at ss_cold.

resolve_na is a nominal figure. Two mismatch samples at tt (MM=1, seeds 1 and 2) resolved only 1000 nA and 200 nA, so the offset is of the order of a few hundred nA. In the loop an offset at the comparator is divided by the gain of both integrators in front of it.

## Design failures met

- The first bias leg switched the gate of the long triode load itself. Its channel capacitance kicked bias_gate above vdda as p2 rose, the tracking sources came on only after about 20 ns, and the pins fell to 0.32 V meanwhile. The load gate is now tied to vdda with a minimum switch in series, and the capacitor on bias_load pre-charges bias_gate. Without the capacitor the pins still stay below 0.5 V for 15 to 21 ns.
- With four source units a side and a PMOS pair of L=1, only 2.2 uA was left in each NMOS latch device at ss_cold and 7 uA of common mode, and 20 nA gave 11 mV between the pins at p2 fall. The PMOS pair took 2.4 uA a side at ff_hot while equalized. It was lengthened to L=4, and the saved current pays for a fifth source unit, giving 62 mV at p2 fall for 1.4 uA more at ff_hot.
- With the output latch fed back directly from d and db, the two were both above 90 % of vddd for at most 0.2 ns, and the higher of the two dipped to 1.6 V at ss_cold. That is not enough to keep a dac switch on at an output of 0.95 V. The slow inverter pairs (L=1) in the feedback fixed it.
