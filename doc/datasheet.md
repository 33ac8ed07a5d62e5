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

| Parameter | Conditions | Min | Typ | Max | Unit |
|---|---|---|---|---|---|
| vdda, vddd | | 1.71 | 1.8 | 1.89 | V |
| Temperature | | -40 | 27 | 85 | C |
| Input current, differential | full scale equals the reference current | -10 | | 10 | uA |
| Source resistance at each pin | with 2 pF or more to vss | 1 | | | MOhm |
| Reference current into iref | see the operating range below | 9 | 10 | 11 | uA |
| Clock | 50 % duty, see the operating range below | 0.9216 | 1.024 | 1.1264 | MHz |

The feedback levels are mirrored from iref, so full scale (0.8 of the 12.5 uA level at 10 uA) and
the word's scale follow the reference current. The band and the word rate follow the clock
(clock / 512 and clock / 256).

### Operating range

Every figure under Electrical characteristics was run at 10 uA and 1.024 MHz. At the ends of the
iref and clock ranges above, only the DC transfer was run, at tt with +-0.5 FS (+-5 uA) and 160
clock periods, on the extracted first integrator and trim DAC, with the bits read and averaged as
in the DC transfer row. Its error is given against the nominal full scale of 10 uA and against a
full scale equal to iref.

| iref (uA) | Clock (MHz) | Bit mean at +0.5 and -0.5 FS | Error against 10 uA full scale (% FS) | Error against a full scale of iref (% FS) |
|---|---|---|---|---|
| 9 | 0.9216 | 0.44471, -0.44423 | 5.59, 5.53 | 0.033, 0.027 |
| 9 | 1.1264 | 0.44471, -0.44423 | 5.59, 5.53 | 0.033, 0.027 |
| 11 | 0.9216 | 0.36346, -0.36346 | 4.57, 4.57 | 0.022, 0.022 |
| 11 | 1.1264 | 0.36346, -0.36394 | 4.57, 4.51 | 0.022, 0.038 |

The error against a full scale of iref stays within 0.04 % FS at the four corners of the range,
against 0.06 % FS at 10 uA and 1.024 MHz, so the loop works there and its gain follows iref as
designed. The figures come from run C below.

The range is stated only as far as it was run. Beyond it, and for every other figure at these
ends, nothing was run.

## Electrical characteristics

Min and max are over the corners tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C, high resistance and
capacitance) and ff_hot (1.89 V, 85 C, low), and over 8 fixed-seed mismatch samples at each corner
where the row has them. Typ is tt without mismatch. "Extracted" means the first integrator and trim
DAC as Magic extracted them from their layouts, inside the schematic of the other blocks. "CI run"
is `.ci/run` on a clean clone of the commit "Model: both comparator staircases in one deck, so that a mismatch sample draws the same comparator; CI figures, CI time and its split, crossings, tester and datasheet runs in the documents", as in the README. The other runs are listed below the table.

| Parameter | Conditions | Min | Typ | Max | Unit | View | Run |
|---|---|---|---|---|---|---|---|
| DC transfer error | +-0.5 FS, triangular mean of bits 32 to 159, magnitude | 0.06 | 0.06, 0.06 | 0.06 | % FS | extracted | CI run |
| DC transfer error | -1.0 to +1.0 FS, mean of 32 words, signed | -0.053 | | 0.036 | % FS | model, tt | D |
| SNDR after the decimator | -6 dBFS at 500 Hz, 1 Hz to 2 kHz of the words, so weighted by the sinc3 response | 62.45 | 62.69 | | dB | model | CI run |
| SNDR in a flat band | the same input, 1 Hz to 2 kHz of the bit stream, every frequency weighted alike | 60.37 | 60.61 | | dB | model | A |
| Input-referred noise | 1 Hz to 2 kHz, estimate from .noise, -40, 27 and 85 C | 3.13 | 3.35 | 3.65 | nA rms | extracted | CI run |
| Offset before trim | at each corner's own temperature and supply, 8 samples | -39.1 | | 10.5 | nA | extracted | CI run |
| Offset before trim | 27 C and 1.8 V with each corner's process, 8 samples | -41.33 | | 7.22 | nA | extracted | E |
| Offset after trim, magnitude | trim set at 27 C and 1.8 V with the corner's process, read at the corner's own temperature and supply, 8 samples | 1.41 | | 14.66 | nA | extracted | CI run |
| Trim step | each of 31 steps | 24.66 | | 25.21 | nA | extracted | CI run |
| First integrator settling to 0.1 % | step to the peak state, read differentially, -40, 27 and 85 C | 150.6 | 193.6 | 237.6 | ns | extracted | CI run |
| Analog supply current | +0.5 FS, average over 16 whole periods, -40, 27 and 85 C, iref's own 10 uA not counted | 423.8 | 425.9 | 428.2 | uA | extracted | B |
| Digital supply current (vddd) | as above | 10.40 | 11.31 | 14.35 | uA | extracted | B |
| Model against transistors | +-0.5 FS, difference of triangular means | 0.06 | 0.12, 0.06 | 0.24 | % FS | model and extracted | CI run |
| clk rising to dout, earliest change | both edges of dout at half of vddd, -40, 27 and 85 C | 4.92 | 7.29 | | ns | extracted | B |
| clk rising to dout, latest change | as above | | 8.10 | 13.05 | ns | extracted | B |
| Comparator decision after p2 falls | comparator testbench, nominal, 30 fF of wire on each pin | 2.46 | 2.97 | 4.32 | ns | schematic | CI run |
| Non-overlap of p1 and p2 | 8 samples | 6.42 | | | ns | schematic | CI run |

Where typ holds two values, they are at -0.5 and +0.5 FS. The other runs are:

| Run | Command | Commit |
|---|---|---|
| A | `signoff sim crossings/crossings.toml model_parameters --corner tt,ss_cold,ff_hot -j 3 --out DIR`, then `python3 doc/plots.py sndr DIR/spec/model_parameters/CORNER/command.log` for the three corners | "Model: both comparator staircases in one deck, so that a mismatch sample draws the same comparator; CI figures, CI time and its split, crossings, tester and datasheet runs in the documents" |
| B | `make dout-timing`: `signoff sim crossings/crossings.toml supply dout_timing --corner tt,ss_cold,ff_hot --at temp=-40,27,85 -j 2` | "Whole-modulator benches at the default trtol, since trtol 15 stepped across the latch's regeneration and turned decisions; transfer fails on a decision against cell c's held state" |
| C | `make operating-range`: `signoff sim crossings/crossings.toml operating_range --corner tt --at iref_ua=9,11 --at clock_hz=0.9216e6,1.1264e6 --at input_fs=-0.5,0.5 -j 2` | "Whole-modulator benches at the default trtol, since trtol 15 stepped across the latch's regeneration and turned decisions; transfer fails on a decision against cell c's held state" |
| D | `make datasheet-plots` | "Model: both comparator staircases in one deck, so that a mismatch sample draws the same comparator; CI figures, CI time and its split, crossings, tester and datasheet runs in the documents" |
| E | `signoff sim signoff/elvasi.toml offset_trim --corner tt,ss_cold,ff_hot -j 2`, whose rows gave the CI run's figures | "Whole-modulator benches at the default trtol, since trtol 15 stepped across the latch's regeneration and turned decisions; transfer fails on a decision against cell c's held state" |

Run A repeats the SNDR row's own recipe (2048 words after 8, seed 1) and gave 62.45 to 62.69 dB
after the decimator, as the CI run did, beside 60.37 to 60.61 dB in a flat band. Run B's analog supply current at tt and 27 C,
425.94 uA, repeats the CI run's.

The dout_timing testbench runs the whole modulator from a supply ramp at +0.5 FS with the clock
through a sky130_fd_sc_hd__buf_2, and loads dout with a sky130_fd_sc_hd__inv_1 in place of the
decimator's input (the routed decimator has a clkdlybuf4s15_1 on bit_in). It reads 16 periods
after the start. p2 falls 4.03 to 10.96 ns after clk rises, and dout follows p2 by at least
0.88 ns. The comparator testbench's decision row is longer because it reads d at 90 % of its
swing after inputs as small as 20 nA. The earliest change is at ff_hot and -40 C (the ff_cold
crossing), the latest at ss_cold and -40 C.

### Input range

Transistor runs reach +-0.9 FS. The rows above run at +-0.5 FS, and `make run_full_scale` ran
+-0.9 FS at tt and ss_cold on the schematic, where the smallest memory currents were 20.3 uA of
55 uA in the first integrator and 11.1 uA of 20 uA in the second, with error_pct of 0.024 % FS
(doc/notes/recorded_runs.md). Those runs predate the redrawn first integrator and the present
comparator, and were not repeated. Nothing beyond +-0.9 FS was run on transistors. The model at tt
(run D) follows the input to the ends of its sweep, +-1.1 FS, where the second integrator's largest
state is 29.2 and 31.5 uA of the 40 uA that one of its cells can hold (20.6 and 20.1 uA at +-1.0
FS). The model does not hold the transistors' limits beyond its cell range, so it says nothing of
the circuit past +-0.9 FS.

### Plots

The model's spectrum at tt, its dc error over the input range, and the settling of the extracted
first integrator at tt and 27 C are below. They are written by doc/plots.py through `make
datasheet-plots` (run D).

![model spectrum](img/model_spectrum.png)
![model dc error](img/model_dc_error.png)
![settling](img/settling.png)

The dc error of the model follows the first integrator's conductance-ratio leakage, which leaves a
gain error of about twice its loss a period (0.05 % at tt). The noise figures are estimates: ngspice
has no periodic noise analysis and its devices are silent in a transient, so the estimate adds the
in-band noise of the continuously steered paths from .noise to the wideband noise held on the
memory gates, folded by the sampling (doc/noise_estimate.md).

## Trim procedure

The offset is trimmed once, on the tester, at 27 C and 1.8 V. With the trim code at 0 and the
input zeroed, the decimator is reset and at least 19 words are recorded. tester/trim.py drops the
first 3, averages the rest, converts the mean to an offset (mean / 2^23 x 12.5 uA) and writes the
nearest code, -offset / 25 nA, with its five bits. It refuses a record of fewer than 16 words after
the fill, a line that is not a decimal 25-bit word (the fill included), a word at the rail and a
code outside -16 to 15. doc/notes/tester.md gives the steps and the model runs made with each mismatch sample's offset.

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
the same bit streams and found 0 failures, and the reset test in Icarus found 0 unknown outputs,
both in the CI run.

### Response

The kernel is three boxcars of 256 bits, 766 taps long. Its magnitude at an input frequency f is
|sin(256 pi f / fclk) / (256 sin(pi f / fclk))|^3, with nulls at every multiple of the 4 kHz word
rate. The words lag the bit stream by the kernel's centre, 382.5 clock periods (373.5 us at
1.024 MHz). An input above 2 kHz folds into the band of the words, attenuated by the response at
its own frequency. The table and the plot are written by `python3 doc/plots.py response` (also
part of `make datasheet-plots`).

| Input (Hz) | Gain (dB) | Word frequency (Hz) |
|---|---|---|
| 10 | -0.00 | 10 |
| 100 | -0.03 | 100 |
| 250 | -0.17 | 250 |
| 500 | -0.67 | 500 |
| 1000 | -2.74 | 1000 |
| 1500 | -6.33 | 1500 |
| 2000 | -11.77 | 2000 |
| 2500 | -19.64 | 1500 |
| 3000 | -31.36 | 1000 |
| 3500 | -51.38 | 500 |
| 3900 | -95.49 | 100 |
| 4000 | null | 0 |
| 4100 | -96.79 | 100 |
| 6000 | -40.39 | 2000 |
| 8000 | null | 0 |

![decimator response](img/decimator_response.png)

The band edge loses 11.77 dB, so the decimated words weigh the modulator's noise by the response
as well as the signal. The SNDR row is read on the words and is therefore sinc3-weighted. The flat
band figure beside it reads the same record's bit stream over 1 Hz to 2 kHz with every frequency
weighted alike, as a filter flat to 2 kHz would, and is about 2.1 dB lower. The input-referred
noise row alone (3.13 to 3.65 nA rms) gives a flat-band SNR of 59.7 to 61.0 dB against the
3.54 uA rms of a -6 dBFS sine.

### Timing

The OpenROAD flow on sky130hd (the `flow` bench, `make flow`) routed the block in a 150 x 150 um
core with 0 route and antenna violations. It times the routed layout at ss_100C_1v60 and
ss_n40C_1v60 with the PDK's max RC rules and at ff_n40C_1v95 with its min rules, with a 5 %
derate. bit_in is constrained from the modulator's timing (at least 1.0 ns after clk rises at the
pin, below the 4.92 ns measured above), and rst, bit_valid and the outputs from the clock's mean
arrival at the registers (doc/notes/flow.md).

| Figure | ss_100C_1v60 | ss_n40C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| Setup slack | 751.14 ns | 746.91 ns | 773.43 ns |
| Hold slack | 0.726 ns | 0.730 ns | 0.215 ns |

These figures come from `signoff sim signoff/elvasi.toml flow --corner tt` on the commit "Decimator
flow: rst, bit_valid and outputs from the clock's mean arrival, bit_in from a floor on dout's
change, ss_n40C_1v60 timed, max and min RC rules; clk-to-dout bench", on the routed layout, and
the CI run gave the same worst slacks.

## Open items

- CI takes 35 min 51 s on 8 cores against the 30 minutes it aims at (signoff/pending).
- The comparator decides in 4.32 ns at ss_cold against its 5 ns row with 30 fF of wire on each
  pin, and must be placed beside the second integrator: at about 54 fF a pin it reaches 5 ns
  (doc/notes/comparator.md).
- The first integrator's copy cascodes keep 58.2 mV of headroom at ss_hot in the headroom bench,
  against the plan's 100 mV (signoff/pending, doc/notes/integrator1.md).
- The reference current and clock ranges rest on the DC transfer alone, at tt and +-0.5 FS.
