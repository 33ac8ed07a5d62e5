# Input-referred noise estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The noise
row of the first integrator is therefore an estimate from three `.noise` analyses of static
circuits (`benches/noise.sp`), combined by `benches/noise_post.py`. Every figure it prints is an
estimate and is labelled so in the datasheet.

## Parts of the estimate

| Part | Circuit | Analysis | Into the band |
|---|---|---|---|
| input path | one `input_stage` with its 1 Mohm and 2 pF source, its output held at 0.7 V and read by a noiseless probe | input-referred current density, 1 Hz to 3 kHz | integral over 1 Hz to 2 kHz, times sqrt(2) for the two pins |
| DAC | `feedback_dac` with its 12.5 uA level read the same way | output current density, 1 Hz to 3 kHz | integral over 1 Hz to 2 kHz |
| sampled | `integrator1` held in p1: cell a samples, cell b holds its sampled gate voltage, with the second integrator, the DAC and the trim DAC attached | differential gate voltage density of cell a, 1 Hz to 10 GHz | see below |

The three parts are uncorrelated and are added in power.

## Input path and DAC

The input stages, the DAC and the trim DAC feed the first integrator through the steering, so
their low-frequency noise enters the loop as input does. Their in-band integral counts in full.
The DAC noise is counted as if the DAC were always on one side, which overstates it slightly.

The node sources and the feedforward mirror of the first integrator are not steered. Like their
DC currents, their low-frequency noise cancels between the two phases, so the in-band part of the
static analysis is not used for them. Their wideband noise is sampled and is in the third part.

## Sampled noise

At the end of each sampling window the memory gate holds the wideband noise that the diode-connected
cell saw, integrated over all frequencies. With a differential gate variance v2 and the memory
device's transconductance gm, a sample carries an error of rms s = gm sqrt(v2).

Cell b moves by -2x per period plus the difference of the errors of its own sample and of cell a's,
so each period adds an input error of variance s^2/2. This is white up to half the clock
frequency, and its in-band part is

    i_rms = s sqrt(B / f_clk),   B = 2 kHz, f_clk = 1.024 MHz,

that is s / 22.6. The gate density is integrated from 1 Hz to 10 GHz with a power law between the
analysis points (`measure.band_rms`).

## What the estimate leaves out

Noise folded by the sampling of the steered input path above the band, the second integrator's
noise (shaped by the loop and not counted), the comparator, and the noise of the phase
generator's edges are not estimated. Flicker noise of the node sources is assumed to cancel
exactly, which holds only as far as the two phases are equal.
