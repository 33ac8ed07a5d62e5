# ELVASI

ELVASI is the current-to-bit converter of a coulomb counter on a SKY130 power-management chip. It
is a second-order switched-current sigma-delta modulator that turns a differential sense current
of +-10 uA full scale into a 1-bit stream at 1.024 MHz (OSR 256), from supplies of 1.71 to 1.89 V
over -40 to 85 C. Both integrators are built from fully differential second-generation memory
cells with a regulated-gate cascode and common-mode feedforward. A sinc3 decimator (not built
yet) turns the stream into 25-bit words at 4 kHz.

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

Every figure below is from the schematic (no layout is drawn yet) and was made on this machine.
"CI run" is `.ci/run` on a clean clone of the commit "Phase generator: size the ramp capacitors
for the low MIM corner at ff_hot", with an empty HOME, which ran `make test` and so the whole
`signoff run signoff/elvasi.toml`; the other runs are named by their command. The model, the
decimator and the layouts are not built yet.

| Row | Limit | Result | Run | View |
|---|---|---|---|---|
| DC error at +-0.5 FS, tt | at most 1 % FS | 0.06 and 0.06 % FS | CI run | schematic |
| DC error at +-0.5 FS, tt, ss_cold, ff_hot | at most 2 % FS | 0 to 0.06 % FS | CI run | schematic |
| First integrator settling to 0.1 %, -40, 27 and 85 C at each corner | at most 400 ns | 65 to 192 ns | CI run | schematic |
| Worst phase margin, regulated cascodes and input stages | at least 60 deg | 72.0 to 77.8 deg | CI run | schematic |
| Input-referred noise, 1 Hz to 2 kHz | at most 6 nA rms | 6.9 to 8.1 nA rms, not met | CI run | schematic, estimate from .noise |
| Offset before trim, 8 samples at each corner | -400 to 400 nA | -71 to 199 nA | CI run | schematic |
| Offset after trim at 27 C and 1.8 V, at the corner's own conditions | at most 50 nA | 0.5 to 15.5 nA | CI run | schematic |
| Analog supply current, tt | at most 600 uA | 428.0 uA | CI run | schematic |
| Model against transistors, SNDR | | not built | | |

Figures printed by `transfer` in the CI run (160 periods, +-0.5 FS, trim code 0, schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| seconds per period (one thread, six runs at once) | 1.73, 1.74 | 2.22, 2.28 | 1.82, 1.82 |
| mean differential pin voltage | +-0.34 mV | +-0.24 mV | +-0.51 mV |
| first integrator memory current, peak and minimum | 85.2 and 27.3 uA | 85.2 and 24.7 uA | 87.6 and 26.9 uA |
| second integrator memory current, peak and minimum | 27.4 and 13.6 uA | 27.3 and 13.2 uA | 28.1 and 13.4 uA |

The first integrator's gain is 1.995 uA of cell b per uA of input a period at tt, 1.976 at ss_cold
and 2.006 at ff_hot (`gain` bench, CI run).
The two 1 Mohm source resistors against 1 Gohm moved neither the bit mean nor the pin voltage
beyond 13 uV (`make pin-resistance`, tt, schematic). The method of the noise estimate is in
`doc/noise_estimate.md`, the review of the plan in `doc/design_review.rst`, and design notes with
the failures met in `doc/notes/`.

## Use

Set-up on a fresh machine and the test command:

    .ci/run          # installs what it uses, then runs make test
    make sim         # whole modulator at tt, +0.5 FS, 160 periods, prints the bit mean and error_pct
    make test        # pytest of the measurement code, then signoff run on every configuration in signoff/

`make sim INPUT_FS=-0.5` runs another DC input. `make timing` times 10 periods, and
`make pin-resistance` repeats the 160-period run with 1 Mohm and with 1 Gohm source resistors.
`make stability`, `make settling`, `make noise`, `make supply` and `make offset` run one bench at
tt.

The project needs `signoff`, the sign-off tool installed on this machine, with ngspice 45 and the
sky130A PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which `signoff run`
prints. The CI run took 16 min 36 s of wall time on 8 cores (126 core-minutes), of which `signoff run`
took 16 min 19 s for its rows and 14 s for the fault.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a file; `modulator.sp` holds only the top level |
| benches/ | ngspice decks, command benches and their post scripts, `measure.py` |
| signoff/ | `elvasi.toml`, the locked limits copy, `pending` |
| tests/ | pytest of the measurement code, `cases/`, `faults/` |
| doc/ | design review, noise method, design notes |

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
