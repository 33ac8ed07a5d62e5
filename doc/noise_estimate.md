# Input-referred noise estimate

ngspice has no periodic noise analysis, and its devices make no noise in a transient. The noise
row of the first integrator is therefore an estimate from `.noise` analyses of static circuits
(`benches/noise.sp`), combined by `benches/noise_post.py`. Every figure it prints is an estimate
and is labelled so in the datasheet.

## Parts of the estimate

| Part | Circuit | Analysis | Into the band |
|---|---|---|---|
| input path | both `input_stage` cells on one `bias_mirror`, each with its 1 Mohm and 2 pF source, outputs held at 0.7 V and read by noiseless probes | input-referred density of the differential output, 1 Hz to 3 kHz | integral over 1 Hz to 2 kHz |
| DAC | `feedback_dac` with its 12.5 uA level read the same way, and a second copy on noiseless sources at the pb and pc voltages | output current density, 1 Hz to 3 kHz | integral over 1 Hz to 2 kHz |
| trim DAC | `trim_dac` at code 0, both outputs read | differential output current density | integral over 1 Hz to 2 kHz |
| held | `integrator1` held in p1: cell a samples, cell b holds its sampled gate voltage, with the second integrator, the DAC and the trim DAC attached | differential gate voltage density of cell a, 1 Hz to 10 GHz, with the share of each device | sum over odd multiples of the clock, see below |

The parts are uncorrelated and are added in power. The input stages, the DAC and the trim DAC feed
the first integrator through the steering, so their in-band noise enters the loop as input does.
Noise of the bias lines common to both pins cancels in the differential output of the pair, as it
does in the loop. The DAC part is counted as if the DAC were always on one side, which holds at
full scale and overstates it at small inputs, where its in-band noise is multiplied by a bit
stream of mean near zero. The bench prints the share of the pb and pc lines in the DAC part, from
the difference of the two copies.

## Held noise

At the end of each sampling window the memory gate holds the wideband noise that the
diode-connected cell saw. The node sources and the feedforward mirror are not steered, so their
low-frequency noise cancels between the two phases like their DC currents. The wideband noise of
the steered input stages and DAC is held in the same way, and is part of this figure.

Cell b takes a sample of the node half a period after cell a does, and moves by -2x a period plus
the difference of the two samples. With a gate density S(f), that difference has an in-band
density set only by S at odd multiples of the clock, each standing for a strip two clocks wide:

    v2 = 2 f_clk (S(f_clk) + S(3 f_clk) + S(5 f_clk) + ...)

White noise gives its plain integral, and noise well below the clock cancels
(`measure.sampled_variance`). The gate voltage per unit of input current, gate_ohm, comes from an
ac run of the same circuit at 10 Hz, so the held part referred to the input is

    i_rms = sqrt(v2 B / f_clk) / gate_ohm,   B = 2 kHz, f_clk = 1.024 MHz.

On the schematic the post script also reads the spectrum of every device and prints the held
part of the memory devices, of the node sources and feedforward outputs, of the input path and of
the DAC. An extracted netlist renames its devices, so that split is a schematic figure.

## What the estimate leaves out

The second integrator's noise, which the loop shapes, the comparator, and the jitter of the phase
generator's edges are not estimated. The flicker noise of the node sources is taken to cancel
exactly, which holds only as far as the two phases are equal.
