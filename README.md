# ELVASI

ELVASI is the current-to-bit converter of a coulomb counter on a SKY130 power-management chip. It
is a second-order switched-current sigma-delta modulator that turns a differential sense current
of +-10 uA full scale into a 1-bit stream at 1.024 MHz (OSR 256), from supplies of 1.71 to 1.89 V
over -40 to 85 C. Both integrators are built from fully differential second-generation memory
cells with a regulated-gate cascode and common-mode feedforward. A sinc3 decimator in SystemVerilog,
taken through the OpenROAD flow, turns the stream into 25-bit words at 4 kHz. A real-number model
of the loop, with its parameters characterised from the blocks at each corner, carries the long
records. doc/datasheet.md is the part's reference manual.

```
            +-------------+        +-------------+        +------------+
 inp, inn ->| integrator1 |-- b/8->| integrator2 |-- c -->| comparator |--> dout
  (+-i/2)   |  input stage|        |  cells c, d |  (p2)  |  latch     |
            |  cells a, b |        +-------------+        +------------+
            +-------------+          ^ 6.25 uA (p1)             |
               ^   ^ 12.5 uA         |                          |
               |   +-----------------+---- feedback_dac <-------+  d, db
               +-- trim_dac <- trim[4:0]
  iref -> bias_mirror -> pb, pc, nb, vx        clk -> phase_generator -> p1, p2, p1a, p2a, p1i, p2i
```

## Results

"CI run" is `.ci/run` on a clean clone of the commit "Test of the blocks deck's new drive
schedule", with an empty HOME. It ran `make test`, and so `signoff run` on signoff/elvasi.toml (the
whole modulator's rows, the model's, the decimator's and the flow's), signoff/integrator1.toml and
signoff/trim_dac.toml (the drawn cells). In the first configuration the first integrator and the
trim DAC are simulated from their extracted layouts, as Magic extracted them with wiring
capacitance and with parallel fingers merged (doc/notes/simulation_time.md), inside the schematic
of every other block. signoff's table calls that view schematic, because the other blocks are not
drawn. The two cells' own configurations simulate Magic's netlist finger by finger. The model's
parameters come from block simulations on that same netlist at each corner, in the same bench.
Other runs are named by their command, and all were made on this machine. After the CI run, the
documents and the datasheet's plots changed, and a last commit shared the decimator testbenches'
bit-file task and moved two small computations of the model benches into tested functions. On that
commit pytest, `make decimator`, the narrow_integrators fault on a copy, and `model_sndr` and
`transfer` (+0.5 FS) at tt were run, with the CI run's figures; the whole CI was not run again.

| Row | Limit | Result | Run | View |
|---|---|---|---|---|
| DC error at +-0.5 FS, tt | at most 1 % FS | 0.12 and 0.06 % FS | CI run | extracted integrator1 and trim DAC |
| DC error at +-0.5 FS, every corner | at most 2 % FS | 0 to 0.12 % FS | CI run | extracted integrator1 and trim DAC |
| First integrator settling to 0.1 %, -40, 27 and 85 C at each corner | at most 400 ns | 152.6 to 348.5 ns | CI run | extracted, merged fingers |
| The same, integrator1's own configuration | at most 400 ns | 148.3 to 344.6 ns | CI run | extracted, finger by finger |
| Worst phase margin, regulated cascodes and input stages | at least 60 deg | 71.8 to 77.6 deg | CI run | schematic cells |
| Input-referred noise, 1 Hz to 2 kHz, estimate from .noise | at most 6 nA rms (stretch 4) | 3.15 to 3.67 nA rms | CI run | extracted integrator1 and trim DAC |
| Offset before trim, 8 samples at each corner | -400 to 400 nA | -31.4 to 97.3 nA | CI run | extracted integrator1 and trim DAC |
| Offset after trim at 27 C and 1.8 V, at the corner's own conditions, 8 samples | at most 50 nA | 0.59 to 19.7 nA | CI run | extracted integrator1 and trim DAC |
| Analog supply current, tt | at most 600 uA | 428.6 uA | CI run | extracted integrator1 and trim DAC |
| Model against transistors, DC at +-0.5 FS, every corner | at most 0.5 % FS | 0 to 0.24 % FS | CI run | model and extracted |
| SNDR at -6 dBFS and 500 Hz after the decimator, every corner | at least 52 dB (stretch 57) | 62.42 to 62.64 dB | CI run | model |
| Decimator words against the reference, model and file streams | 0 failures | 0 | CI run | logic in Icarus |
| Decimator reset test, unknown outputs | 0 | 0 | CI run | logic in Icarus |
| Decimator after routing, worst setup slack, slow and fast corners, 5 % derate | at least 0 | 749.96 ns | CI run | routed layout |
| The same, worst hold slack | at least 0 | 0.20 ns | CI run | routed layout |
| The same, route and antenna violations | 0 | 0 | CI run | routed layout |
| First integrator gain (own row) | 1.96 to 2.04 | 1.979 to 1.989 | CI run | extracted, merged fingers |
| Trim step, each of the 31 (locked row of trim_dac) | 12.5 to 37.5 nA | 24.69 to 25.21 nA | CI run | extracted, finger by finger |
| Trim step within 5 % (own row) | 23.75 to 26.25 nA | 24.66 to 25.21 nA | CI run | extracted, merged fingers |
| Trim step under mismatch, 8 samples (own row) | above 0 | 21.5 nA at least | CI run | extracted, merged fingers |
| Phase gap, advance, overlap, edge, 8 samples (own rows) | 5, 3, 3 ns at least; 1 ns at most | 6.42, 3.44, 6.29 ns; 0.80 ns | CI run | schematic |
| Comparator resolution, nominal (own row) | at most 20 nA | 2 nA | CI run | schematic |
| Comparator offset, 8 samples at each corner (own row) | -1100 to 1100 nA | -766.7 to 670.4 nA | CI run | schematic |
| Comparator decision after p2 falls (own row) | at most 5 ns | 4.46 to 4.92 ns | CI run | schematic |
| The same at ss_cold and 85 C, the ss_hot crossing (own row) | at most 5 ns | 8.66 ns, not met | CI run | schematic |

The planted faults of signoff/elvasi.toml were all caught in the CI run: the uncompensated
regulator by the stability row, the crossed second dac level by the SNDR row (37.1 to 40.1 dB), and
the integrators one bit too narrow by the decimator bench. The tester's procedure, run on the
model with each of the 24 mismatch samples' offsets, wrote the same code as the transistor search
every time, with residuals of -10.7 to 6.8 nA (doc/notes/tester.md).

The first integrator's settling on the extracted netlist is about twice as long as on the
schematic (65 to 256 ns), and the cause is not yet found (doc/notes/integrator1.md). The settling
bench also prints the overshoot of the cell output in its sampling window, 60 to 164 % of the
output's change over that window, and the ringing after the overshoot, at most 6.9 % at ss_cold
and -40 C.

Figures printed by `transfer` in the CI run (160 periods, +-0.5 FS, trim code 0):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| seconds per period (one thread, six runs at once) | 1.50, 1.45 | 1.90, 1.85 | 1.42, 1.46 |
| mean differential pin voltage | +-0.35 mV | +-0.25 mV | +-0.53 mV |
| first integrator memory current, peak and minimum | 87.0 and 25.4 uA | 86.4 and 26.1 uA | 86.0 and 26.5 uA |
| second integrator memory current, peak and minimum | 28.0 and 13.1 uA | 26.7 and 12.3 uA | 28.5 and 14.4 uA |
| model's model_error_pct, -0.5 and +0.5 FS | 0.06, 0.18 % FS | 0.06, 0 % FS | 0.12, 0.24 % FS |

The model's parameters at each corner are tabled in doc/notes/model.md. The recorded runs outside
CI are in doc/notes/recorded_runs.md: the whole modulator at +-0.9 FS (`make run_full_scale`, the
smallest memory currents 20.3 uA in the first integrator and 11.1 uA in the second), a -6 dBFS
sine over two signal periods (`make run_minus6dbfs`) with the model beside it (`make
compare_minus6dbfs`, decimated words within 0.045 % of the range), and the offset drift of 8
samples from 27 to -40 C (`make run_offset_drift`, at most 0.178 nA/K), all on the schematic. The
crossings of the corners are tabled in doc/notes/crossings.md (`make crossings`, schematic).
doc/datasheet.md is the reference manual with the plots of `make datasheet-plots`.

## Layout

| Cell | Size | Area | Checks in the CI run | Wiring capacitance |
|---|---|---|---|---|
| integrator1 | 168.3 x 236.9 um | 39,871 um2 | drc clean (KLayout and Magic decks), lvs 104 devices and 20 ports | 3,614 fF |
| trim_dac | 83.2 x 140.8 um | 11,704 um2 | drc clean, lvs 50 devices and 10 ports, the planted fault swapped_trim_unit caught by lvs | 1,965 fF |

![integrator1](doc/img/integrator1.png)
![trim_dac](doc/img/trim_dac.png)

`make layout` writes build/gds/CELL.gds from layout/CELL.py with $PYTHON_EXE, `make extracted`
writes Magic's netlists and the merged ones under build/extracted, and `make plots` writes the two
pictures above from the GDS. The matching and the distance of the memory gates from the clock
lines are in doc/notes/integrator1.md and doc/notes/trim_dac.md.

## Open points

- The comparator misses its own 5 ns decision row at the ss_hot crossing (8.66 ns), one offset
  sample lies 3.5 nA outside the 1100 nA limit at ff_cold, and its pins fall to 0.297 V at
  ss_low_passives. All three are in signoff/pending.
- The comparator's decision keeps 0.08 ns of margin at ss_cold, and with the 3 ns advance that the
  phase generator guarantees it takes 5.37 ns there (doc/notes/comparator.md).
- The extracted first integrator settles about twice as slowly as its schematic, and leaks about
  2.7 times as much a period (6.5e-4 at tt extracted in the CI run, against 2.4e-4 on the schematic
  from `make compare_minus6dbfs`, doc/notes/model.md).
- The decimator's two timing corners share one nominal parasitic extraction, and the slow library
  at -40 C is not timed (doc/notes/flow.md).
- The stretch rows are met in the CI run: 3.67 nA rms of noise at worst (extracted), and 62.42 dB
  of SNDR at worst (model).

## Use

Set-up on a fresh machine and the test command:

    .ci/run          # installs what it uses, then runs make test
    make sim         # whole modulator at tt, +0.5 FS, 160 periods, prints the bit mean and error_pct
    make test        # pytest, the layouts and their extraction, then signoff run on every configuration in signoff/

`make sim INPUT_FS=-0.5` runs another DC input. `make timing` times 10 periods, and
`make pin-resistance` repeats the 160-period run with 1 Mohm and with 1 Gohm source resistors.
`make stability`, `make settling`, `make noise`, `make supply` and `make offset` run one bench at
tt. `make decimator` runs the decimator bench and its reset test in Icarus, and `make trim` runs
the trim procedure on the model (doc/notes/tester.md).
`make flow` takes the decimator through the OpenROAD flow on sky130hd and prints its slack at
the slow and fast corners and its route violations (doc/notes/flow.md). `make sim` also draws
both integrators' held memory currents and the running bit mean into build/sim/transfer.png.

`make datasheet-plots` writes the plots of doc/datasheet.md with doc/plots.py, from the model at
tt and the extracted first integrator's settling run.

Runs outside CI: `make crossings` and `make headroom` (the corners beyond the sign-off ones),
`make run_full_scale`, `make run_minus6dbfs` (about 55 minutes on one thread) and
`make run_offset_drift`. `JOBS=N` sets the threads of those that take it, 2 by default. The layout
targets are `make layout`, `make extracted` and `make plots`, which need `$PYTHON_EXE` with the
klayout module.

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45 and the
sky130A PDK under `$PDK_ROOT`, and the OpenROAD flow scripts under `$FLOW_HOME` with openroad and
yosys. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `signoff run`
prints. The CI run took 26 min 54 s of wall time on 8 cores, with nothing else running.
`signoff run signoff/elvasi.toml` took 1280 s for its rows and 242 s for its three faults,
signoff/integrator1.toml about 1.3 minutes and signoff/trim_dac.toml about 15 s. The three signoff
runs give SIGNOFF OPEN, SIGNOFF PASS and SIGNOFF PASS. Of the rows, the flow took 126 s on 2
cores, the decimator bench about 3 s, and the model's characterisation about 2.5 minutes of one
core in each of the six `transfer` runs and the three `model_sndr` runs. The fault on the second
dac reruns `model_sndr` at three corners two at a time, which sets most of the faults' 242 s. The
run before it, with an 18-period characterisation deck and 4096 SNDR words, took 30 min 31 s
(doc/notes/model.md).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; `modulator.sp` holds only the top level |
| benches/ | ngspice decks, command benches and their post scripts, `measure.py` |
| signoff/ | `elvasi.toml`, `integrator1.toml`, `trim_dac.toml`, the locked limits copies, `pending` |
| layout/ | one klayout.db script a drawn cell, `devices.py`, `merge_fingers.py`, `snapshot.py` |
| flow/ | the decimator's OpenROAD configuration, its SDC and `run.py` |
| crossings/ | corners beyond the sign-off ones, for `make crossings` and `make headroom` |
| tester/ | trim procedure of the production tester, `trim.py` |
| model/ | real-number model, its characterisation, its runner and the comparison with a recorded run |
| rtl/ | the sinc3 decimator |
| tb/ | the model's and the decimator's testbenches, and the decimator's Python reference |
| tests/ | pytest of the measurement code, `cases/`, `faults/` |
| doc/ | datasheet, design review, noise method, design notes, plots and their generator `plots.py` |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda | supply | analog supply, 1.71 to 1.89 V |
| vddd | supply | phase generator and comparator output latch |
| vss | ground | one ground for both supplies |
| inp, inn | analog in | differential input current, positive into inp, pins held at vx (about 0.32 V) |
| iref | analog in | reference current, 10 uA into the pin |
| clk | digital in | 1.024 MHz, 50 % duty |
| trim0 to trim4 | digital in | static trim code, two's complement, trim4 is the sign, 25 nA a step |
| dout | digital out | 1 for d = +1, changes once a period after p2 falls |
