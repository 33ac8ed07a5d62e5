# Recorded runs

Three runs of the whole modulator or of the offset bench are too long or too wide for CI. Each is a
make target, runs on the schematic (`--schematic`), and keeps its output under build/runs/, which
is not committed. The figures below are from the last run of each target on this machine, with the
benches of the commit "Merged-finger netlists of the drawn cells for the models configuration"
(run_offset_drift ran one commit earlier, with the same circuits and ngspice's default solver).

## Full scale

`make run_full_scale JOBS=4` runs `transfer` for 160 periods at +-0.9 FS DC at tt and ss_cold,
then again at tt with the comparator's worst mismatch sample stood in for by a -6.07 mV threshold
shift on one latch device (`COMPARATOR_SHIFT_MV`, doc/notes/comparator.md). Each integrator's memory
current is read from a replica of one finger, scaled to the whole device, and its peak and minimum
are over the 160 periods.

| Case | Bit mean | First integrator, peak and minimum (uA) | Second integrator, peak and minimum (uA) |
|---|---|---|---|
| tt, -0.9 FS | -0.7202 | 91.7 and 20.7 | 29.8 and 11.2 |
| tt, +0.9 FS | 0.7202 | 89.3 and 23.1 | 28.0 and 13.1 |
| ss_cold, -0.9 FS | -0.7202 | 85.2 and 21.0 | 27.0 and 12.2 |
| ss_cold, +0.9 FS | 0.7202 | 85.3 and 20.9 | 27.2 and 12.1 |
| tt, -0.9 FS, -6.07 mV on the latch | -0.7197 | 90.7 and 21.7 | 30.0 and 11.1 |
| tt, +0.9 FS, -6.07 mV on the latch | 0.7207 | 92.1 and 20.3 | 29.5 and 11.6 |

Neither integrator's memory device comes near cut-off at 0.9 FS. The smallest memory current is
20.3 uA of 55 uA in the first integrator and 11.1 uA of 20 uA in the second. The comparator's worst
offset moves the second integrator's extremes by at most 1.5 uA, and its smaller side stays at
11.1 uA, above the 5.9 uA that the comparator_offset row's limit allows for (doc/notes/comparator.md). error_pct was 0.024 % FS
in the four cases without the shift, and 0.036 and 0.084 % FS with it.

## -6 dBFS sine

`make run_minus6dbfs` runs `transfer` at tt with a 1 kHz sine of 0.5 FS amplitude and no DC, for
2080 periods (two signal periods and the 32 of the start). It runs through
crossings/crossings.toml, whose patience covers the 55 minutes that it took. The bit stream is
written to build/runs/minus6dbfs/bits.txt and the held memory currents to held.csv in the run
folder, for the comparison with the model.

| Figure | Value |
|---|---|
| first integrator memory current, peak and minimum | 85.9 and 26.5 uA |
| second integrator memory current, peak and minimum | 27.7 and 13.4 uA |
| seconds per period | 1.59 |

Both integrators' extremes stay inside those of the DC runs at 0.9 FS above, so the loop held the
sine without the growth that the first plan's loop showed at this level (doc/design_review.rst,
case 1).

`make compare_minus6dbfs` sets the model beside that run. It characterises the blocks at tt on the
schematic, as the recorded run was made, runs the model at the same input for the same 2080
periods, and prints the comparison through model/compare_recorded.py. The words are the sinc3
decimator's, computed from each bit stream by tb/sinc3_reference.py, in % of the +-1 range.

| Figure | Transistors | Model |
|---|---|---|
| bit mean after bit 32 | 0.0000 | 0.0000 |
| largest first integrator state, differential | 59.4 uA | 59.8 uA |
| largest second integrator state, differential | 10.3 uA | 10.4 uA |
| words 3 to 7 (after the filter fill) | -20.541, -20.732, +20.541, +20.732, -20.541 % | -20.585, -20.720, +20.570, +20.706, -20.562 % |

The in-band words differ by 0.045 % of the range at most, 0.056 % FS. Two signal periods give too
few words for an in-band spectrum, so the bit streams are compared by octave above the band
(Hann window over bits 32 to 2079, power of the +-1 stream).

| Octave | Transistors | Model | Model without noise |
|---|---|---|---|
| 2 to 4 kHz | -94.8 dB | -75.9 dB | -97.6 dB |
| 4 to 8 kHz | -81.7 dB | -71.2 dB | -83.2 dB |
| 8 to 16 kHz | -67.3 dB | -62.6 dB | -67.7 dB |
| 16 to 32 kHz | -55.5 dB | -51.7 dB | -52.6 dB |
| 32 to 64 kHz | -38.6 dB | -39.2 dB | -37.3 dB |
| 64 to 128 kHz | -20.4 dB | -22.7 dB | -20.6 dB |
| 128 to 256 kHz | -9.1 dB | -9.0 dB | -9.2 dB |
| 256 to 512 kHz | -4.9 dB | -4.8 dB | -4.8 dB |

ngspice's devices are silent in a transient, so the recorded stream holds only the shaped
quantisation noise. The silent model agrees with it within 3 dB in every octave and follows its
40 dB a decade. The model with its noise lies up to 19 dB higher in the lowest octaves, where its
white 3.4 nA rms (over 2 kHz) noise sits above the shaped quantisation noise. The parameters
came from the schematic at tt, where LEAK1 is 2.4e-4 and the settling time 85 ns against 6.5e-4
and 179 ns on the extracted cell.

When the sine source went into benches/modulator_bench.sp for this run, benches/supply.sp, which
includes it, did not set sine_fs and sine_hz, and its runs stopped on an undefined parameter. The
first CI run with the extracted cells showed it. supply.sp now sets both, to no sine.

## Offset drift

`make run_offset_drift JOBS=3` runs `offset_trim` on 8 mismatch samples at tt and -40 C. Each
sample's session first measures the offset at 27 C and 1.8 V and then at -40 C, and
benches/offset_drift.py takes the drift of each sample between the two.

| Sample | Offset at 27 C (nA) | Offset at -40 C (nA) | Drift (nA/K) |
|---|---|---|---|
| 1 | 84.46 | 96.41 | -0.178 |
| 2 | 1.58 | 1.84 | -0.004 |
| 3 | 38.49 | 45.06 | -0.098 |
| 4 | 24.10 | 32.52 | -0.126 |
| 5 | 43.14 | 46.25 | -0.046 |
| 6 | 66.59 | 75.61 | -0.135 |
| 7 | -31.33 | -37.31 | 0.089 |
| 8 | 26.41 | 31.53 | -0.076 |

The worst drift is -0.178 nA/K. Every offset grows in magnitude when cold, the largest by 14 %.
Trimmed at 27 C, the 8 samples kept 1.8 to 23.1 nA at -40 C against the 50 nA limit.
