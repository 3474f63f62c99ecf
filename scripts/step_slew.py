#!/usr/bin/env python3
import argparse
import bisect
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure_time  # noqa: E402
from waveform import MeasureError, column, report  # noqa: E402

SPAN = (0.2, 0.8)  # shares of the output step between which the rate is read
EDGES = 4
GAIN = -2
GAIN_TOLERANCE = 0.05  # share of the output step, which must have ended before the next edge


def crossing_after(time, values, level, direction, start, stop, path):
    first = max(bisect.bisect_right(time, start) - 1, 0)
    last = bisect.bisect_right(time, stop) + 1
    found = [at for at in measure_time.crossings(time[first:last], values[first:last], level, direction)
             if start <= at <= stop]
    if not found:
        raise MeasureError(f"{path}: the output does not pass {level:.4g} V between {start:.6g} and {stop:.6g} s")
    return found[0]


def edge_rates(folder):
    """Slew rate of each output step of the settle bench, in V/s, read between 20 and 80 % of the step."""
    table, path = measure_time.load(folder, "settle")
    time = column(table, "time", path)
    vin = column(table, "v(vin_pin)", path)
    vout = column(table, "v(vout)", path)
    measure_time.check_time(time, path)
    found = measure_time.counted_edges(time, vin, EDGES, path)
    edges = [edge for edge, _, _ in found]

    # levels held before each edge and after the last one
    stretch, guard = measure_time.SETTLE_STRETCH, measure_time.SETTLE_GUARD
    ends = [edge - guard for edge in edges] + [time[-1]]
    levels = []
    for end in ends:
        if end - stretch < time[0]:
            raise MeasureError(f"{path}: no hold of {stretch * 1e9:.0f} ns before {end:.6g} s")
        levels.append(measure_time.average(time, vout, end - stretch, end))

    rates = {}
    for number, edge in enumerate(edges, start=1):
        before, after = levels[number - 1], levels[number]
        step = after - before
        expected = GAIN * (found[number - 1][2] - found[number - 1][1])
        if abs(step - expected) > GAIN_TOLERANCE * abs(expected):
            raise MeasureError(f"{path}: edge {number} at {edge:.6g} s moves the output by {step:.4g} V, "
                               f"not the {expected:.4g} V of the input step")
        direction = 1 if step > 0 else -1
        low = crossing_after(time, vout, before + SPAN[0] * step, direction, edge, ends[number], path)
        high = crossing_after(time, vout, before + SPAN[1] * step, direction, low, ends[number], path)
        for at in (low, high):
            if measure_time.largest_step(time, at, at) > measure_time.SETTLE_STEP:
                raise MeasureError(f"{path}: edge {number} is read at {at:.6g} s, where the data step is coarse")
        rates[number] = (before, after, (SPAN[1] - SPAN[0]) * abs(step) / (high - low))
    return rates


def main(argv):
    parser = argparse.ArgumentParser(description="Slew rates of the settle bench's output steps")
    parser.add_argument("folder", help="run folder of the settle bench, holding settle.txt")
    arguments = parser.parse_args(argv)
    try:
        rates = edge_rates(arguments.folder)
        figures = {}
        for number, (before, after, rate) in rates.items():
            figures[f"edge{number}_from_v"] = before
            figures[f"edge{number}_to_v"] = after
            figures[f"slew_edge{number}_v_us"] = rate / 1e6
        report(figures)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
