# Trim procedure

Each part is trimmed once on the production tester, at 27 C and 1.8 V. With the input zeroed, the
decimated words give the input-referred offset, and the nearest trim code that cancels it is
written to the trim pins (trim4 to trim0, two's complement, 25 nA a step from -400 to +375 nA,
doc/notes/trim_dac.md). tester/trim.py holds the procedure, both as a command and as functions that
the offset bench imports.

## Procedure

1. Hold the part at 27 C with vdda and vddd at 1.8 V, 10 uA into iref and the 1.024 MHz clock running.
2. Set the trim code to 0 (every trim pin low) and zero the input current.
3. Reset the decimator and record its words from reset on, one decimal word a line. At least 19
   words are needed (4.75 ms at 4 kHz).
4. Run `python3 tester/trim.py --words WORDS_FILE --out CODE_FILE`.
5. Drive trim4 to trim0 with the bits written to CODE_FILE.

The code file for a part with 60 nA of offset reads:

    words = 19
    fill_words = 3
    offset_na = 60.00
    trim_code = -2
    trim4..trim0 = 11110

| Step | Rule |
|---|---|
| Fill | The first 3 words after reset are filter fill and are dropped |
| Mean | Plain mean of the remaining words |
| Offset | mean / 2^23 x 12.5 uA, the feedback DAC level |
| Code | Nearest integer to -offset / 25 nA, halves rounded away from zero |
| Bits | Five-bit two's complement of the code, trim4 first |

The command refuses a record in the cases below. It then prints a message that begins with
`trim:` on stderr, writes no code and exits with status 1.

| Refusal | Cause |
|---|---|
| Record too short | fewer than 16 words after the fill |
| Garbled word | a line that is not a decimal integer |
| Not a 25-bit word | a line outside -2^24 to 2^24 - 1, checked on every line before the fill is dropped |
| Saturated word | a word after the fill with a magnitude of 2^23 or more, the modulator or filter at its rail |
| Out of range | a code outside -16 to 15, an offset beyond the trim range |
| Missing file | the word file cannot be read |

With `--model`, an `--offset-na` or `--step-na` that is not a finite number (nan, inf) is refused
by the argument parser, which exits with status 2.

## Minimum record

Sixteen words after the fill are the minimum. The specification allows 6 nA rms of input-referred
noise over 1 Hz to 2 kHz, and as white noise this falls to 6 / sqrt(16) = 1.5 nA rms in the mean of
16 words (4 ms). The nearest code is then missed only for an offset within about 4.5 nA (3 sigma)
of a half step, and the residual of such a part stays within 17 nA. The quantisation error of the
mean is far smaller. The noiseless model with 100 nA of offset reads 100.00 nA from 16 words
(`make trim TRIM_OFFSET_NA=100`).

## Runs on the model

`tester/trim.py --model` takes the words from one run of the real-number model at zero input
(model/simulate.py, 5120 periods and seed 1 unless `--periods` and `--seed` say otherwise), with
every parameter ideal except `--offset-na` and `--step-na`. `make trim` runs
`python3 tester/trim.py --model --offset-na 60` (`TRIM_OFFSET_NA` sets the offset) and printed the
code file above. The pytest case of tests/test_trim.py that runs the model at +100 nA gets code -4,
which fixes the sign of the whole chain from input offset to trim code.

## Run on the mismatch samples

After its trim search, the offset_trim bench runs the model at zero input with the sample's offset
at 27 C and 1.8 V before trim (untrimmed_27c_na) and the trim step seen in the search. That step is
the offset at the best code less the offset at code 0, divided by the code, or 25 nA where code 0
wins. Every other model parameter is ideal. The bench runs the procedure on the model's words,
then runs the model again with the code that it wrote and reads the residual offset from those
words in the same way. It prints three figures, which no row judges.

| Figure | Meaning |
|---|---|
| tester_code | code written by the procedure |
| tester_residual_na | signed offset of the model with that code |
| tester_agrees | 1 when tester_code equals the search's trim_code, else 0 |

A code out of range is printed as tester_agrees = 0 with the refusal on stderr, and leaves the
bench's other figures standing. Any other failure of the model or of the procedure fails the bench.

The figures below come from `signoff sim signoff/elvasi.toml offset_trim --corner tt -j 2 --out
build/runs/offset_tester`, 8 mismatch samples at tt. The transistor figures are from the extracted
first integrator and trim DAC inside the schematic of the other blocks, and the tester figures are
from the model with that extracted first integrator's offset. The step column is derived from the
printed transistor figures. The model added about 0.5 s a sample to 5 min 23 s of wall time.

| Sample | untrimmed_27c_na | Step (nA) | trim_code | trimmed_signed_na | tester_code | tester_residual_na | tester_agrees |
|---|---|---|---|---|---|---|---|
| 1 | 83.73 | 25.79 | -3 | 6.351 | -3 | 6.35 | 1 |
| 2 | 18.28 | 26.68 | -1 | -8.399 | -1 | -8.402 | 1 |
| 3 | 2.02 | 25 | 0 | 2.02 | 0 | 2.02 | 1 |
| 4 | 4.08 | 25 | 0 | 4.08 | 0 | 4.077 | 1 |
| 5 | 73.59 | 25.88 | -3 | -4.039 | -3 | -4.036 | 1 |
| 6 | 41.98 | 24.14 | -2 | -6.299 | -2 | -6.299 | 1 |
| 7 | -24.34 | 24.93 | 1 | 0.5899 | 1 | 0.5902 | 1 |
| 8 | 40.87 | 25.58 | -2 | -10.29 | -2 | -10.3 | 1 |

The procedure chose the search's code for every sample, and the model's residuals match the
transistors' trimmed offsets at 27 C to within 0.02 nA. The model is ideal apart from the offset
and the step, so this checks the procedure and its sign convention against the transistor search,
not the circuit.

`signoff sim signoff/elvasi.toml offset_trim --corner tt,ss_cold,ff_hot -j 2`, on the code of the
CI run (README) and with the same rows' figures, ran the same bench at all three corners, on the
redrawn first integrator and the trim DAC as extracted, with the tester figures from the model. At
ss_cold and ff_hot the offset before trim is read at 27 C and 1.8 V with that corner's process.
The procedure wrote the search's code for all 24 samples, and the model's residuals were -11.79 to
10.69 nA. The first drawing of the first integrator gave -24.34 to 84.20 nA before trim at 27 C in
an earlier CI run (commit "Test of the blocks deck's new drive schedule").

| Corner | untrimmed_27c_na | tester_code | tester_residual_na |
|---|---|---|---|
| tt | -38.77 to 5.23 | 0 to 2 | -7.72 to 9.98 |
| ss_cold | -34.58 to 7.22 | 0 to 1 | -11.79 to 10.69 |
| ff_hot | -41.33 to 4.09 | 0 to 2 | -7.38 to 9.73 |

## Design failures

- The first procedure dropped the three fill words before any check, so a record whose fill words
  were out of range (33554431, -33554432, 99999999999) gave a code and exit status 0. A fill word
  is not a word of the filter, and such a record comes from a broken capture. Every line is now
  checked against -2^24 to 2^24 - 1 before the fill is dropped, and pytest holds the three cases.
- `--offset-na nan` ran the model with a NaN offset. The model options now take finite numbers
  only.
