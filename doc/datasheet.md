# ELVASI current-to-bit converter

ELVASI digitises the differential sense current of a coulomb counter, +-10 uA full scale over
1 Hz to 2 kHz, into a 1-bit stream at 1.024 MHz, and a sinc3 decimator turns the stream into
25-bit words at 4 kHz. It is a second-order switched-current sigma-delta modulator on SKY130.
Both integrators are built from fully differential second-generation memory cells, each with a
regulated-gate cascode that raises its output conductance and common-mode feedforward. The first
integrator samples in both phases, so its state moves by twice the input less the feedback each
period, and the second takes one eighth of it with a 6.25 uA feedback level. A regenerative-latch
comparator closes the loop through a 1-bit current DAC of 12.5 uA, so full scale sits at 0.8 of
the feedback level. A 5-bit trim DAC cancels the input-referred offset in 25 nA steps, and a
NOR-latch generator of sky130_fd_sc_hd cells makes the non-overlapping phases.

## Block diagram

```
            +-------------+        +-------------+        +------------+
 inp, inn ->| integrator1 |-- b/8->| integrator2 |-- c -->| comparator |--> dout --> sinc3 --> word[24:0]
  (+-i/2)   |  input stage|        |  cells c, d |  (p2)  |  latch     |           decimator   word_valid
            |  cells a, b |        +-------------+        +------------+
            +-------------+          ^ 6.25 uA (p1)             |
               ^   ^ 12.5 uA         |                          |
               |   +-----------------+---- feedback_dac <-------+  d, db
               +-- trim_dac <- trim[4:0]
  iref -> bias_mirror -> pb, pc, nb, vx        clk -> phase_generator -> p1, p2, p1a, p2a, p1i, p2i
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda | supply | analog supply |
| vddd | supply | phase generator and comparator output latch |
| vss | ground | one ground for both supplies |
| inp, inn | analog in | differential input current, positive into inp, pins held at vx (about 0.32 V) |
| iref | analog in | reference current, 10 uA into the pin |
| clk | digital in | 1.024 MHz, 50 % duty |
| trim4 to trim0 | digital in | static trim code, two's complement, trim4 the sign, 25 nA a step |
| dout | digital out | 1 for d = +1, changes once a period after p2 falls |

The decimator's pins are listed under its interface below.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vdda, vddd | 1.71 | 1.8 | 1.89 | V |
| Temperature | -40 | 27 | 85 | C |
| Input current, differential | -10 | | 10 | uA |
| Source impedance at each pin | 1 MOhm and 2 pF or higher | | | |
| Reference current into iref | | 10 | | uA |
| Clock | | 1.024 | | MHz |

## Electrical characteristics

Min and max are over the corners tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, high resistance and
capacitance) and ff_hot (1.89 V, 85 C, low), and over 8 fixed-seed mismatch samples at each corner
where the row has them. Typ is tt without mismatch. "Extracted" means the first integrator and trim
DAC as Magic extracted them from their layouts, inside the schematic of the other blocks. "CI run"
is `.ci/run` on a clean clone of the commit "Test of the blocks deck's new drive schedule", as in
the README. The other runs are named by
their command.

| Parameter | Conditions | Min | Typ | Max | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| DC transfer error | +-0.5 FS, triangular mean of bits 32 to 159, magnitude | 0 | 0.12, 0.06 | 0.12 | % FS | extracted | CI run |
| DC transfer error | -0.9 to +0.9 FS, mean of 32 words, signed | -0.091 | | 0.123 | % FS | model, tt | `make datasheet-plots` |
| SNDR | -6 dBFS at 500 Hz, 1 Hz to 2 kHz, after the decimator | 62.42 | 62.64 | | dB | model | CI run |
| Input-referred noise | 1 Hz to 2 kHz, estimate from .noise, -40, 27 and 85 C | 3.15 | 3.36 | 3.67 | nA rms | extracted | CI run |
| Offset before trim | 27 C at each corner's process, 8 samples | -31.4 | | 97.3 | nA | extracted | CI run |
| Offset after trim | trim set at 27 C and 1.8 V, read at the corner, 8 samples | 0.59 | | 19.7 | nA | extracted | CI run |
| Trim step | each of 31 steps | 24.66 | | 25.21 | nA | extracted | CI run |
| First integrator settling to 0.1 % | step to the peak state, -40, 27 and 85 C | 152.6 | 178.9 | 348.5 | ns | extracted | CI run |
| Analog supply current | tt, average over whole periods | | 428.6 | | uA | extracted | CI run |
| Model against transistors | +-0.5 FS, difference of triangular means | 0 | 0.06, 0.18 | 0.24 | % FS | model and extracted | CI run |
| Comparator decision after p2 falls | nominal | 4.46 | | 4.92 | ns | schematic | CI run |
| Non-overlap of p1 and p2 | 8 samples | 6.42 | | | ns | schematic | CI run |

Where typ holds two values, they are at -0.5 and +0.5 FS.

The model's spectrum at tt, its dc error over the input range, and the settling of the extracted
first integrator at tt and 27 C are below. They are written by doc/plots.py through `make
datasheet-plots`.

![model spectrum](img/model_spectrum.png)
![model dc error](img/model_dc_error.png)
![settling](img/settling.png)

The dc error of the model follows the first integrator's conductance-ratio leakage, which leaves a
gain error of about twice its loss a period (0.13 % at tt). The noise figures are estimates: ngspice
has no periodic noise analysis and its devices are silent in a transient, so the estimate adds the
in-band noise of the continuously steered paths from .noise to the wideband noise held on the
memory gates, folded by the sampling (doc/noise_estimate.md).

## Trim procedure

The offset is trimmed once, on the tester, at 27 C and 1.8 V. With the trim code at 0 and the
input zeroed, the decimator is reset and at least 19 words are recorded. tester/trim.py drops the
first 3, averages the rest, converts the mean to an offset (mean / 2^23 x 12.5 uA) and writes the
nearest code, -offset / 25 nA, with its five bits. It refuses a record of fewer than 16 words after
the fill, a word that does not parse, a word at the rail and a code outside -16 to 15.
doc/notes/tester.md gives the steps and the model runs made with each mismatch sample's offset.

## Decimator

rtl/sinc3_decimator.sv is the sinc3 decimator, ratio 256, clocked by the modulator's clock. A bit
of 1 counts as +1 and 0 as -1. The word is 2^23 times the mean of that stream under the sinc3
kernel, from -2^23 (all zeros) to +2^23 (all ones), so full scale (0.8 of the feedback level) reads
+-6,710,886. The first three words after reset are filter fill.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | in | 1 | 1.024 MHz, the modulator's clock |
| rst | in | 1 | synchronous reset, active high |
| bit_valid | in | 1 | bit_in is taken on a rising clk edge where this is high |
| bit_in | in | 1 | the modulator's dout |
| word | out | 25 | two's complement word, held between strobes |
| word_valid | out | 1 | high for one clock, one clock after each 256th valid bit |

Every register is reset, and a second channel can share the clock through bit_valid. The bench
around the model (`make decimator`) compared every word with a reference computed in Python from
the same bit streams and found 0 failures, and the reset test in Icarus found 0 unknown outputs, both in the CI run.
The OpenROAD flow on sky130hd (the `flow` bench of the CI run) routed the block in a 150 x 150 um core with 0 route
and antenna violations, 749.96 ns of setup slack and 0.20 ns of hold slack, the worst of the
ss_100C_1v60 and ff_n40C_1v95 libraries with a 5 % derate (doc/notes/flow.md).

## Open items

- The comparator decides in 8.66 ns at the ss_hot crossing (slow process, 85 C, 1.71 V) against
  its own 5 ns row, one offset sample gives -1103.5 nA at the ff_cold crossing against 1100 nA,
  and its inputs fall to 0.297 V at ss_low_passives. The phase generator's gap still holds the
  late decision. All three are listed in signoff/pending (doc/notes/crossings.md).
- The extracted first integrator settles about twice as slowly as its schematic, and leaks about
  2.7 times as much a period (6.5e-4 at tt extracted in the CI run, against 2.4e-4 on the schematic
  from `make compare_minus6dbfs`). Both still meet their rows.
- The decimator's timing uses one nominal parasitic extraction at both corners, and the slow
  corner at -40 C is not timed.
