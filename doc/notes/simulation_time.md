# Simulation time of the whole modulator

The `transfer` bench simulates 160 clock periods of the whole modulator on one ngspice thread and
must finish within 8 minutes, that is about 3 s a period. The time per period was measured on
10-period runs before the 160-period runs were made (`make timing`, which runs
`signoff sim signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --at periods=10`).

| Run | Netlist | Options | Seconds per period |
|---|---|---|---|
| 20 periods, integrators with the first phase generator, ideal comparator and DAC, scratch deck | schematic | reltol 1e-4, gear, 2 ns step | 27 |
| 10 periods, whole modulator with the ramp phase generator, scratch deck | schematic | reltol 1e-4, trap, 20 ns step | 3.0 to 3.3 |
| `make timing`, whole modulator, tt | schematic | reltol 2e-4, trtol 15, trap, 20 ns step | 2.06 and 2.42 (two runs) |
| 160 periods at +-0.5 FS, tt, ss_cold, ff_hot, six runs at once, scratch copies of the bench with the same cells | schematic | as `transfer` | 1.69 to 2.22 |

The first period holds the supply ramp and is the slowest, so a 10-period run overstates the time
per period of a 160-period run. A 160-period run takes 4.5 to 6 minutes.

## Phase generator cost

The first phase generator made its delays from chains of 42 clkdlybuf4s50 cells. Every cell
switches twice a period, and every device of the kit carries three extra body nodes, so the
whole modulator needed about 27 s a period. The phase generator now makes each delay from one
weak inverter charging a MIM capacitor (`phase_generator.md`), and costs about 1 s a period alone.

## Integration options

Gear integration took about 30 % more time points than the trapezoidal rule with no change in the
result: over 10 periods with ideal phases, the held memory currents of the two runs agreed within
13 nA and every bit was the same. `transfer` used reltol 2e-4 with trtol 15 until the change below. Over 160 periods at
+0.5 FS and tt it gave error_pct 0.12 % FS, against 0.06 % FS with reltol 1e-4 and trtol 7, at
1.84 against 3.04 s a period. The two differ by one bit of the weighted mean, which is within the
0.18 % FS that the start state alone can move the triangular mean. The mean pin voltage agreed to
0.1 uV. The offset and gain benches, which resolve nanoamperes, keep reltol 1e-5 and abstol 1 pA.

### The time step across the comparator's decision

trtol 15 was given up after the CI run of the commit "Noise bench: the quiet dac copy checked on its
lines' voltages, its line share withheld under mismatch; leak of the extracted cell explained;
review rows 28 and 38", where `transfer` missed dc_typical at tt and -0.5 FS with 3.85 % FS and held
currents of 100.6 uA in the first integrator and 3.8 uA in the second. Read against the held state
of cell c before each decision, the six runs of that CI had turned 1 to 28 bits against a state past
4.95 uA (half again the comparator_offset limit, referred through the one-third copy), most at
ff_hot. A scratch copy of the ff_hot, -0.5 FS deck run for 40 periods with the comparator's pins
saved showed why. The solver stepped 0.68 to 0.75 ns across p2's fall, which the phase generator's
standard cells make in about 0.1 ns and which sets no breakpoint, and the latch regenerates with a
time constant near 0.17 ns. Over such a step the trapezoidal rule turns a growing mode's sign, and
10 of the 40 decisions went against pins that were already 70 to 360 mV apart when p2 fell. The
same copy with 60 fF of read wire in place of 30 fF turned as many, so the wire change was not
the cause. Seconds of ngspice for the 40 periods, with the largest step in the 1.5 ns after each
fall of p2:

| Deck | Seconds | Largest step after p2 falls, median and worst | Decisions against the pins |
|---|---|---|---|
| as `transfer` was, trtol 15 | 81 | 0.68, 0.75 ns | 10 of 40 |
| default trtol 7 | 108 | 0.15, 0.32 ns | 0 of 40 |
| trtol 15 with a breakpoint every 0.1 ns from 3 to 14 ns after each clock rise | 151 | 0.05, 0.05 ns | 0 of 40 |

`transfer` and `operating_range` now use the default trtol. `transfer` also prints
decisions_against_state, the bits after the 32nd that disagree with cell c's held state in the
middle of the p2 before them where that state lies more than 4.95 uA from zero, and fails when
there is one (measure.decisions_against_state).

## Trapezoidal ringing in bench source currents

The first full sign-off run used the trapezoidal rule in every bench. The `gain` bench then gave
1.6 to 2.7 uA per uA in place of 2.0, and `offset_trim` gave trimmed offsets up to 552 nA, with
trim codes that did not follow the untrimmed offset. Both read cell b through the current of the
bench source that holds the copy output at 0.7 V. With all node voltages and the held gates
constant, that current alternated between two values (a 4.4 uA difference after scaling by 8)
from one time point to the next, the undamped ringing of the trapezoidal rule after a step. The
benches that read a source current (`gain`, `offset_trim`, `supply`) now use gear integration.
`gain` then gave 1.995 at tt, and `offset_trim` at ss_cold gave trimmed offsets of 3.4 to 15.5 nA
over its 8 samples (`signoff sim signoff/elvasi.toml offset_trim --corner ss_cold`, schematic).
`transfer` keeps the trapezoidal rule because it reads node voltages and device currents only.

## Extracted cells

Magic writes each gate stripe of a drawn cell as a device of its own, so the extracted first
integrator holds 630 transistors where its schematic holds 26 multi-finger ones, and the trim DAC
591 where its schematic holds 50. With both drawn cells extracted, `make timing` gave 8.05 s a
period at tt, and one `offset_trim` sample at tt took 215 s a run against about 40 s on the
schematic. At those rates, by arithmetic, the transfer bench would have needed about 20 minutes at
ss_cold and the whole CI run about 45 minutes on 8 cores.

The redrawn first integrator (doc/notes/integrator1.md) holds 710 transistors, which
`layout/merge_fingers.py` joins into 88 devices, and the trim DAC's 591 join into 51 (`make
extracted`).

Two changes brought the extracted runs back to the schematic's cost.

| Change | Run | Seconds |
|---|---|---|
| none | 10 periods of `transfer` at tt, scratch copy of the deck | 94 |
| `.options klu` | the same | 56 |
| KLU and parallel fingers merged | `make timing` | 1.39 a period |
| KLU, fingers merged | one `offset_trim` run of 12 periods at tt | 46, against 40 on the schematic |

KLU is ngspice's other sparse solver. Over the 10 periods the held memory currents of the two
solvers agreed within 0.2 nA. `layout/merge_fingers.py` takes the netlist of `signoff extract`
and joins the fingers that share all four nets, the model, the finger width and the length into
one device of the finger's width with m and mult set to their count and the mean junction areas.
The wiring capacitors stay as Magic gave them. The models configuration simulates this netlist
(`extracted` key of each drawn cell, built by `make extracted`), and its report lists the two files
among the run's inputs. The two cells' own configurations judge the layout (drc, lvs, pex) and
simulate Magic's netlist finger by finger, and the settling bench gave the same figures on both at tt (154.3, 178.9 and
198.8 ns finger by finger, 154.2, 178.9 and 197.3 ns merged, at -40, 27 and 85 C, from
`signoff sim signoff/elvasi.toml settling --corner tt` before and after the `extracted` keys went
in, extracted).

A merged device takes one mismatch draw for all its fingers, scaled by its total area through
mult. Magic's netlist draws each finger apart, which gives the same spread of the device's total
current.

The first merge wrote each group as one device of the total width with nf fingers, as the
schematic writes its memory devices. In the first CI run with it, the trim DAC's steps at ss_cold
spread from 23.1 to 27.0 nA and the first integrator's gain at ss_cold fell to 1.957, against 24.7
nA and 1.969 on the schematic. The kit's corner shift of the threshold follows a device's total
width, as the trim DAC's schematic had already shown (doc/notes/trim_dac.md), so fingers written as
one wide device do not behave like the fingers at the corners. Keeping the finger's width
and multiplying with m and mult gave 24.66 to 24.71 nA and 1.979
(`signoff sim signoff/elvasi.toml gain trim --corner ss_cold -j 2`). A scratch copy of the
configuration without the `extracted` keys, which simulates Magic's netlist finger by finger, gave
the same 1.9792 and the same steps.

With both changes, `.ci/run` on a clean clone took 20 min 48 s on 8 cores, of which the models
configuration's rows took 18 min 56 s (README).

Until then the merge kept each finger's ad and as in the order Magic wrote them, so a finger written
with drain and source the other way round gave its drain junction to the merged device's source.
The sums were kept but not their split between the two ends. A flipped finger now takes its
junctions along. This came after both CI runs above. On the extracted netlist with the fix,
`signoff sim signoff/elvasi.toml settling --corner tt` gave 152.6, 178.9 and 196.9 ns against
155.7, 179.0 and 198.8 ns in the CI run, and `gain trim --corner ss_cold` gave the same 1.9792 and
the same steps.
