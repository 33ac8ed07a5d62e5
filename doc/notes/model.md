# Real-number model

model/elvasi_modulator.sv is a SystemVerilog model of the modulator written half period by half
period, as the loop equations in the architecture are. Currents are differential and in amperes.
The clock's high half is p1 and its low half p2. tb/modulator_tb.sv drives it from a dc level and a
sine, feeds its bit stream to rtl/sinc3_decimator.sv, and writes bits, words and the integrators'
extremes. model/simulate.py compiles and runs both in Icarus Verilog.

| Phase end | Cell | Update |
|---|---|---|
| p1 | a | a = pass1 (x + offset + trim + noise - d DAC1) - keep1 b, settled to SETTLE1 of its change |
| p1 | c | c = -keep2 d_cell - GAIN2 (COPY b + d DAC2) |
| p2 | b | b = -pass1 (x + offset + trim + noise - d DAC1) - keep1 a, settled as a |
| p2 | d_cell | d_cell = -keep2 c |
| p2 | comparator | d = sign(c + CMP_OFFSET), held for the next period |

keep = sqrt(1 - LEAK) is the share of a held current that one transfer passes, so a state loses
LEAK a period. pass1 = GAIN1 / (1 + keep1) makes b move by GAIN1 times the input a period. Every
cell holds at most RANGE a side of zero, twice its bias a side (110 uA in the first integrator, 40
uA in the second), since beyond that one side's memory device carries no current. The noise is
white, one Gaussian sample for each half period from a seeded generator, sized so that 1 Hz to
2 kHz holds the noise estimate, which also holds flicker noise. The trim code adds code x
TRIM_STEP to the input.

## Characterisation

model/characterise.py measures every parameter at the corner of the run, in the same command
bench that uses it (`transfer` and `model_sndr`), with five ngspice runs through signoff's header
and netlist, so the drawn first integrator and trim DAC are their extracted netlists.

| Parameter | Run | Reading |
|---|---|---|
| GAIN1, LEAK1, OFFSET, DAC1 | benches/model_blocks.sp, 14 periods, whose hold segments keep cell b at about -30 and +30 uA with no input for three and two periods, the leakage bench | cell b read through its 1/8 copy each period, with the input at 0, +7.5 uA in periods 2 and 3 and -7.5 uA in 7 to 10, the dac toggling every period. A least-squares fit of one period's change to the state, input, dac state and a constant (measure.integrator_fit) |
| COPY | the same run | slope of the copy against cell b, read from replicas of one memory finger on b's gates |
| GAIN2, LEAK2, DAC2 | the same run | the second integrator driven from switched sinks that carry the copy's common mode, its copy of c read in p2, fitted the same way |
| CMP_OFFSET | benches/model_comparator.sp, twice 22 periods | the comparator alone on 19 stairs of 250 nA over +-2250 nA, then on 19 stairs of 15 nA around that flip (measure.flip_point, then measure.refined_flip). Both passes run the same deck with only its parameters changed, so that under mismatch they draw the same devices. The level where its decision changes on the fine staircase, referred to c through its one-third copy |
| SETTLE1 | benches/settling.sp | the 0.1 % settling time of the peak-state step, taken as one pole over the sampling window |
| NOISE | benches/noise.sp and its post script | noise_na, the input-referred estimate over 1 Hz to 2 kHz |
| TRIM_STEP, RANGE1, RANGE2 | none | 25 nA, 110 uA and 40 uA. The runs of transfer and model_sndr use trim code 0 |

The characterisation took about 3.5 minutes of one core in each run of the CI run, with eight runs
at once. `make` has no target for it alone, but `signoff sim crossings/crossings.toml
model_parameters --corner tt` prints the parameters.

Parameters at each corner, printed by `model_sndr` in the CI run (README), extracted first
integrator and trim DAC in the schematic of the other blocks, each corner at its own temperature.
The two `transfer` runs at each corner printed the same values.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| GAIN1 | 2.0002 | 1.9999 | 2.0005 |
| LEAK1 (a period) | 2.65e-4 | 3.35e-4 | 2.85e-4 |
| SETTLE1 (settling time) | 4.8e-8 (193.6 ns) | 6.4e-8 (193.1 ns) | 3.0e-8 (190.0 ns) |
| OFFSET | -0.24 nA | 0.87 nA | -0.19 nA |
| NOISE | 3.347 nA | 3.347 nA | 3.438 nA |
| DAC1 | 12.499 uA | 12.489 uA | 12.505 uA |
| COPY | 0.12492 | 0.12491 | 0.12491 |
| GAIN2 | 1.0003 | 0.9902 | 1.0055 |
| LEAK2 (a period) | 2.58e-4 | 3.85e-4 | 2.28e-4 |
| DAC2 | 6.2486 uA | 6.2434 uA | 6.2519 uA |
| CMP_OFFSET (at c) | 7.5 nA | 7.5 nA | 7.5 nA |

The comparator's offset is resolved to within half a step of the fine staircase, 7.5 nA at its
input and 22.5 nA at c; without mismatch it reads 2.5 nA at its input. The first integrator's leakage sets a gain error of about 2 LEAK1 (0.05 % at tt), since
the second integrator holds the first's mean state at twice the bit mean. doc/img/model_dc_error.png
shows it over the input range. Before the first integrator was redrawn, its extracted LEAK1 was
6.53e-4 at tt (doc/notes/integrator1.md).

### Under mismatch

`transfer` and `model_sndr` take `--samples` like any bench, and each characterisation deck then
draws the sample's mismatch for its own devices, in the order that the deck lists them. The model
beside a mismatch sample therefore carries an offset of the first integrator and of the comparator
drawn from the same distributions as the transistor run's, but not from its devices. The
comparator's two staircases run in one deck, with only parameters changed, so that both read the
same draw. A first split of the staircases, the coarse one in the blocks deck and the fine one in
the comparator's deck, read two different comparators: with two samples at tt (`signoff sim
signoff/elvasi.toml transfer --corner tt --at input_fs=0.5 --samples 2 -j 2`, the commit named in
the README) sample 2 failed with "the decision stays 1 from -2.6e-07 to 1e-08, so the flip lies
outside the levels".
With both staircases in the comparator's deck, the same command on the commit "Model: both
comparator staircases in one deck, so that a mismatch sample draws the same comparator; CI figures,
CI time and its split, crossings, tester and datasheet runs in the documents" ran both samples:

| Sample | error_pct, transistors | decisions_against_state | CMP_OFFSET (at c) | OFFSET | model_error_pct |
|---|---|---|---|---|---|
| 1 | 0.48 % FS | 0 | -712.5 nA | 2.91 nA | 0.90 % FS |
| 2 | 0.48 % FS | 0 | 1627.5 nA | -57.56 nA | 0.72 % FS |

The model's error against the transistors under mismatch exceeds the 0.5 % FS of the
model_agreement row, which is judged without mismatch (0.06 % FS in the same run), since the
model's offsets come from other draws than the transistor run's devices. No row judges the model
under mismatch.

## Agreement with the transistors

`transfer` runs the model at the same input, for the same 160 periods and from zero state, and
prints model_error_pct, 125 times the difference of the two triangular means.

| Corner | -0.5 FS | +0.5 FS |
|---|---|---|
| tt | 0.120 % FS | 0.060 % FS |
| ss_cold | 0.180 % FS | 0.060 % FS |
| ff_hot | 0.240 % FS | 0.120 % FS |

These are the CI run's, against a limit of 0.5 % FS. The two bit streams differ in many of the
128 bits of the window, because the transistors start from a supply ramp and the model from zero
state, and a 1-bit loop's pattern shifts with its state. The triangular window suppresses such
shifts, and the means differ by no more than the 0.18 % FS that the start state alone can move
each of them.

## SNDR

`model_sndr` runs the model for 2056 words with a 5 uA sine at 500 Hz, drops 8 words and takes
the SNDR of the next 2048 (256 signal periods, Hann window, 1 Hz to 2 kHz, the three bins of the
main lobe as signal). In the CI run it gave 62.69, 62.69 and 62.45 dB at tt, ss_cold and ff_hot,
against 52 dB (stretch 57 dB). The model's noise sets it. With the noise at zero, the tt parameters
of `make datasheet-plots` gave 103.3 dB over 4096 words (model/simulate.py run directly). The
model takes about 12 s of one core for the 526,337 periods. doc/img/model_spectrum.png is the spectrum at tt.

## Planted fault

tests/faults/crossed_second_dac.patch steers the 6.25 uA level into the second integrator's
opposite nodes. The characterisation then reads DAC2 as -6.25 uA, the loop integrates the dac
against itself, both integrators sit at their range (110 and 40 uA) and `model_sndr` gave 37.1 to
40.1 dB over the three corners in the fault check of an earlier CI run (commit "Test of the blocks
deck's new drive schedule"); the CI run of the README caught it again, with figures not kept.

## Design failures

- The first blocks deck drove the second integrator from sinks that were on in both phases, so
  cell d took the input back in p2 and c did not integrate (LEAK2 read 0.5 in `signoff sim` of the characterisation at tt). The sinks are now
  switched in p1 and dumped to vdda in p2, as the first integrator's copy is.
- The first fit read the dac levels as magnitudes from current probes, so a crossed dac pair
  would have left the model a working loop. The fit now takes each level from the integrator's
  own response, with its sign.
- The first conversion of the second integrator's fit took its dac term with the first
  integrator's sign, so at tt it read DAC2 as -6.25 uA on a correct circuit (`signoff sim
  crossings/crossings.toml model_parameters --corner tt`). The fit writes the dac against the
  input, while the second integrator adds it to its input, so DAC2 is now the fit's level with its
  sign turned. The planted fault reads -6.25 uA, and the clean circuit +6.25 uA at every corner.
- The first octave sums of model/compare_recorded.py left out the bin at half the clock, the top
  edge of the last octave, so an alternating stream read -7.8 dB there in its test. Each octave now
  takes its upper edge.
- The first model held any state. With the first integrator's copy doubled (four memory fingers in
  place of two) it gave 60 dB, with model/simulate.py run directly on the tt parameters, and
  states of 458 and 1538 uA that no cell can hold. With each cell held to twice its bias it gave
  57.4 dB the same way, still above the 52 dB row, because the loop stays
  bounded. That slip is therefore not the planted fault, and the crossed dac is.
- The first deck ran 23 periods and took 3 minutes 14 s with the machine shared. With 18 periods
  the whole modulator's CI run took 30 min 31 s, over its 30 minutes, and the planted fault alone
  took 354 s, because signoff reruns the SNDR row at three corners two at a time. The deck now
  runs 14 periods (85 s of the characterisation's 118 s at tt, `signoff sim crossings/crossings.toml
  model_parameters --corner tt`), `model_sndr` takes 2048 words in
  place of 4096, and the comparator's rows, whose run at 85 C is the longest, come first among the
  project's own rows.
