"""Delay from clk rising at the modulator's pin to p2 falling and to each change of dout."""
import os
from pathlib import Path

import runner
from runner import BenchError, figure

# start-up: supply ramp and the loop's first periods
FIRST_TIME = 7.8e-6


def crossings(times, values, threshold, rising):
    """Times at which values cross threshold upward (or downward), interpolated linearly."""
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("a waveform needs two points and a value at each time")
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before == after or times[index] <= times[index - 1]:
            continue
        if (rising and before < threshold <= after) or (not rising and before > threshold >= after):
            share = (threshold - before) / (after - before)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def delays_after(edges, events, period=runner.PERIOD):
    """Delay of each event after the latest edge before it; an event more than a period after its
    edge, or before the first edge, fails."""
    result = []
    for event in events:
        earlier = [edge for edge in edges if edge <= event]
        if not earlier:
            raise BenchError(f"an event at {event * 1e9:.3f} ns comes before the first clock edge")
        delay = event - max(earlier)
        if delay >= period:
            raise BenchError(f"an event at {event * 1e9:.3f} ns is a whole period after its clock edge")
        result.append(delay)
    return result


def body():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    times, clock, p2, dout = runner.read_columns(folder / "dout_timing.dat", 3)
    level = max(clock)
    if level < 1.0:
        raise BenchError(f"clk reaches only {level:.3f} V")
    half = level / 2
    window = [index for index, when in enumerate(times) if when >= FIRST_TIME]
    if len(window) < 2:
        raise BenchError(f"the run ended at {times[-1] * 1e6:.3f} us, before its window")
    first = window[0]
    times, clock, p2, dout = (column[first:] for column in (times, clock, p2, dout))

    clock_edges = crossings(times, clock, half, True)
    p2_edges = crossings(times, p2, half, False)
    p2_falls = delays_after(clock_edges, p2_edges)
    rise_times, fall_times = crossings(times, dout, half, True), crossings(times, dout, half, False)
    rises = delays_after(clock_edges, rise_times)
    falls = delays_after(clock_edges, fall_times)
    if len(clock_edges) < 8 or len(p2_falls) < 8:
        raise BenchError(f"{len(clock_edges)} clk edges and {len(p2_falls)} p2 falls in the window")
    if not rises or not falls:
        raise BenchError(f"dout rose {len(rises)} and fell {len(falls)} times in the window")
    changes = rises + falls
    figure("clk_p2_min_ns", min(p2_falls) * 1e9, 4)
    figure("clk_p2_max_ns", max(p2_falls) * 1e9, 4)
    figure("p2_dout_min_ns", min(delays_after(p2_edges, rise_times + fall_times)) * 1e9, 4)
    figure("clk_dout_min_ns", min(changes) * 1e9, 4)
    figure("clk_dout_max_ns", max(changes) * 1e9, 4)
    figure("clk_dout_rise_max_ns", max(rises) * 1e9, 4)
    figure("clk_dout_fall_max_ns", max(falls) * 1e9, 4)
    figure("dout_changes", len(changes))


if __name__ == "__main__":
    runner.main(body)
