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

"CI run" is `.ci/run` on a clean clone of the commit "Model: both comparator staircases in one
deck, so that a mismatch sample draws the same comparator; CI figures, CI time and its split,
crossings, tester and datasheet runs in the documents", with an empty HOME, on this machine. It ran `make test`, and so `signoff run` on signoff/elvasi.toml (the whole modulator's
rows, the model's, the decimator's and the flow's), signoff/integrator1.toml and
signoff/trim_dac.toml (the drawn cells), and gave SIGNOFF OPEN, SIGNOFF PASS and SIGNOFF PASS. The
one open item is the planted fault listed in signoff/pending. In the first configuration the first
integrator and the trim DAC are simulated from their extracted layouts, as Magic extracted them
with wiring capacitance and with parallel fingers merged (doc/notes/simulation_time.md), inside the
schematic of every other block. signoff's table calls that view schematic, because the other
blocks are not drawn. The two cells' own configurations simulate Magic's netlist finger by finger.
The model's parameters come from block simulations on that same netlist at each corner, in the
same bench. Other runs are named by their command, and all were made on this machine. After the CI
run only documents, the datasheet's plots and signoff/pending changed.

| Row | Limit | Result | Run | View |
|---|---|---|---|---|
| DC error at +-0.5 FS, tt | at most 1 % FS | 0.06 and 0.06 % FS | CI run | extracted integrator1 and trim DAC |
| DC error at +-0.5 FS, every corner | at most 2 % FS | 0.06 % FS at each | CI run | extracted integrator1 and trim DAC |
| First integrator settling to 0.1 %, read differentially, -40, 27 and 85 C at each corner | at most 400 ns | 150.6 to 237.6 ns | CI run | extracted, merged fingers |
| The same, integrator1's own configuration | at most 400 ns | met in the CI run; 149.9 to 237.2 ns with `signoff run signoff/integrator1.toml -j 2` (doc/notes/integrator1.md) | CI run | extracted, finger by finger |
| Worst phase margin, regulated cascodes and input stages | at least 60 deg | 71.77 to 77.64 deg | CI run | schematic cells |
| Input-referred noise, 1 Hz to 2 kHz, estimate from .noise | at most 6 nA rms (stretch 4) | 3.13 to 3.65 nA rms | CI run | extracted integrator1 and trim DAC |
| Offset before trim, 8 samples at each corner | -400 to 400 nA | -39.1 to 10.5 nA | CI run | extracted integrator1 and trim DAC |
| Offset after trim at 27 C and 1.8 V, at the corner's own conditions, 8 samples, magnitude | at most 50 nA | 1.41 to 14.66 nA | CI run | extracted integrator1 and trim DAC |
| Analog supply current, tt | at most 600 uA | 425.9 uA | CI run | extracted integrator1 and trim DAC |
| Model against transistors, DC at +-0.5 FS, every corner | at most 0.5 % FS | 0.06 to 0.24 % FS | CI run | model and extracted |
| SNDR at -6 dBFS and 500 Hz after the decimator, every corner | at least 52 dB (stretch 57) | 62.45 to 62.69 dB | CI run | model |
| Decimator words against the reference, model and file streams | 0 failures | 0 | CI run | logic in Icarus |
| Decimator reset test, unknown outputs | 0 | 0 | CI run | logic in Icarus |
| Decimator after routing, worst setup slack, three timing corners, 5 % derate | at least 0 | 746.91 ns | CI run | routed layout |
| The same, worst hold slack | at least 0 | 0.215 ns | CI run | routed layout |
| The same, route and antenna violations | 0 | 0 | CI run | routed layout |
| First integrator gain (own row) | 1.96 to 2.04 | 1.9914 to 1.9936 | CI run | extracted, merged fingers |
| Trim step, each of the 31 (locked row of trim_dac) | 12.5 to 37.5 nA | met | CI run | extracted, finger by finger |
| Trim step within 5 % (own row) | 23.75 to 26.25 nA | 24.66 to 25.21 nA | CI run | extracted, merged fingers |
| Trim step under mismatch, 8 samples (own row) | above 0 | 21.5 nA at least | CI run | extracted, merged fingers |
| Phase gap, advance, overlap, edge, 8 samples (own rows) | 5, 3, 3 ns at least; 1 ns at most | 6.42, 3.44, 6.29 ns; 0.80 ns | CI run | schematic |
| Comparator resolution, nominal (own row) | at most 20 nA | 2 nA | CI run | schematic |
| Comparator offset, 8 samples at each corner (own row) | -1100 to 1100 nA | -635.8 to 590.2 nA | CI run | schematic |
| Comparator decision after p2 falls (own row) | at most 5 ns | 2.46 to 4.32 ns | CI run | schematic |
| The same at ss_cold and 85 C, the ss_hot crossing (own row) | at most 5 ns | 3.93 ns | CI run | schematic |

The CI run took 34 min 31 s of wall time on 8 cores (`make test` 2071 s), with a two-thread run of
`transfer` sharing the cores for its first 8 minutes. The commit before it, which differs in the
model's comparator staircase and the documents, took 35 min 51 s on a clean clone with nothing else
running. Both miss the 30 minutes that CI aims at, and the miss is listed in signoff/pending. In the
CI run `signoff run signoff/elvasi.toml` took 1662 s for its rows and 303 s for its four faults,
signoff/integrator1.toml 87 s for its rows and signoff/trim_dac.toml 7 s. The rows' runs took 220
core-minutes over 27.6 minutes of wall time: the comparator's offset 61 (24 samples of 84
two-period trials), the offset and trim 53 (24 samples), `transfer` 52 (six runs of 160 periods,
each with the model's characterisation of about 3.5 minutes), the phase generator's samples 14, the
comparator bench 11, `model_sndr` 9, the gain bench 8, and the rest under 3 each (from the run
folders' file times).

Two planted faults failed their rows in the CI run: the pin amplifier without its compensation
capacitor failed the stability row, and the crossed second dac level the SNDR row. The integrators
one bit too narrow failed the decimator bench, and the trim DAC's swapped unit its lvs. The fault
that removes the regulating amplifiers' capacitors no longer fails the stability row: with the
memory cascodes at twice the memory width the loop keeps 62.69 deg without them (doc/notes/si_cell.md).
It stays in signoff/elvasi.toml and is listed in signoff/pending. The tester's procedure, run on
the model with each of the 24 mismatch samples' offsets, wrote the same code as the transistor
search every time, with residuals of -11.79 to 10.69 nA (`signoff sim signoff/elvasi.toml offset_trim
--corner tt,ss_cold,ff_hot -j 2`, whose rows gave the CI run's figures; doc/notes/tester.md).

The settling bench reads cell a's output differentially, with a replica on each of its memory
gates, and prints each side's figure apart (doc/notes/integrator1.md). The drawn first integrator
settles 5 to 15 % more slowly than its schematic and leaks 1.03 times as much a period.

Figures printed by `transfer` in the CI run (160 periods, +-0.5 FS, trim code 0; extracted first
integrator and trim DAC in the schematic of the other blocks, and the model):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| seconds per period (one thread, eight runs at once) | 2.49, 2.48 | 2.62, 2.61 | 2.17, 2.21 |
| decisions against cell c's held state | 0, 0 | 0, 0 | 0, 0 |
| mean differential pin voltage | +-0.35 mV | +-0.25 mV | +-0.53 mV |
| first integrator memory current, peak and minimum | 87.2 and 25.2 uA | 85.9 and 26.5 uA | 86.1 and 26.6 uA |
| second integrator memory current, peak and minimum | 28.1 and 13.0 uA | 26.5 and 12.4 uA | 28.5 and 14.3 uA |
| model's model_error_pct, -0.5 and +0.5 FS | 0.12, 0.06 % FS | 0.18, 0.06 % FS | 0.24, 0.12 % FS |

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
| integrator1 | 153.9 x 282.9 um | 43,538 um2 | drc clean (KLayout and Magic decks), lvs 106 devices and 20 ports | 5,389 fF |
| trim_dac | 83.2 x 140.8 um | 11,704 um2 | drc clean, lvs 50 devices and 10 ports, the planted fault swapped_trim_unit caught by lvs | 1,965 fF |

![integrator1](doc/img/integrator1.png)
![trim_dac](doc/img/trim_dac.png)

`make layout` writes build/gds/CELL.gds from layout/CELL.py with $PYTHON_EXE, `make extracted`
writes Magic's netlists and the merged ones under build/extracted, and `make plots` writes the two
pictures above from the GDS. `$PYTHON_EXE layout/integrator1.py build/gds/integrator1.gds
--centroids` prints the centroid offset of each matched group of the first integrator (all 0), and
`python3 layout/couplings.py` reads the couplings of an extracted netlist; both are tabled, with the
distance of the memory gates from the clock lines, in doc/notes/integrator1.md and
doc/notes/trim_dac.md.

## Open points

signoff/pending lists three items, each still run and printed:

- CI took 35 min 51 s on 8 cores with nothing else running, against its 30-minute aim. The rows'
  runs are packed onto the 8 cores (220 core-minutes in 27.6 minutes), so only fewer core-minutes
  shorten them; the largest
  are the comparator's offset search, the offset and trim search and the six `transfer` runs, which
  each characterise the model again.
- The planted fault uncompensated_regulator no longer fails the stability row (above).
- The first integrator's copy cascodes keep 58.2 mV of headroom at ss_hot in the headroom bench,
  against the plan's 100 mV, with the second integrator far below its designed range in that bench
  (doc/notes/integrator1.md).

Beside them:

- The comparator decides in 4.32 ns at ss_cold, 0.68 ns inside its row, with 30 fF of wire on each
  pin. It must stand beside the second integrator: at 54 fF a pin it would take 5 ns
  (doc/notes/comparator.md).
- The stretch rows are met in the CI run: 3.65 nA rms of noise at worst (extracted), and 62.45 dB
  of SNDR at worst (model).

## Use

Set-up on a fresh machine and the test command:

    .ci/run          # installs what it uses, then runs make test
    make sim         # builds the layouts and their extraction, then the whole modulator at tt, +0.5 FS,
                     # 160 periods; prints the bit mean and error_pct
    make test        # pytest, the layouts and their extraction, then signoff run on every configuration in signoff/

`make sim` works as the first command after a clone: it draws and extracts both cells, then runs
`transfer` with the model beside it. On a fresh clone with an empty HOME it took 14 min 35 s
(commit "Whole-modulator benches at the default trtol, ..."), with nine other runs sharing the
8 cores; the 160 periods alone take about 7.5 minutes at 2.8 s a period.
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
prints. The CI run's time and its split over the runs are under Results.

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
