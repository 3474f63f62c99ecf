import bisect
import os
import sys

from waveform import MeasureError, column, main, read_table


def load(folder, bench):
    path = os.path.join(folder, f"{bench}.txt")
    return read_table(path), path


# WAVEFORM ARITHMETIC

def check_time(time, path):
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise MeasureError(f"{path}: time does not increase at row {index + 2}")


def interpolate(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:.6g} s lies outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    index = bisect.bisect_right(time, at)
    if index == len(time):
        return values[-1]
    before = index - 1
    share = (at - time[before]) / (time[index] - time[before])
    return values[before] + share * (values[index] - values[before])


def average(time, values, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window from {start:.6g} to {stop:.6g} s")
    points = [(start, interpolate(time, values, start))]
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points += [(time[index], values[index]) for index in range(first, last)]
    points.append((stop, interpolate(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def crossings(time, values, level, direction):
    """Interpolated times where values pass level, rising (+1) or falling (-1)."""
    found = []
    for index in range(len(time) - 1):
        before = (values[index] - level) * direction
        after = (values[index + 1] - level) * direction
        if before < 0 <= after:
            share = (level - values[index]) / (values[index + 1] - values[index])
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


# DC BENCHES

def gain(folder):
    table, path = load(folder, "gain")
    vin = column(table, "v(vin_pin)", path)
    vout = column(table, "v(vout)", path)
    if len(vin) < 2:
        raise MeasureError(f"{path}: one sweep point, two are needed")

    span = vin[-1] - vin[0]
    if abs(span) < 0.1:
        raise MeasureError(f"{path}: input pin moved only {span:.3g} V")
    return {"gain": (vout[-1] - vout[0]) / span}


def offset(folder):
    table, path = load(folder, "offset")
    vin = column(table, "v(vin_pin)", path)[-1]
    vref = column(table, "v(vref_pin)", path)[-1]
    vout = column(table, "v(vout)", path)[-1]

    # Referred to the non-inverting input with the ideal 20k and 40k divider,
    # which also takes out the small difference between the VIN and VREF pins.
    error = ((vout - vref) + 2 * (vin - vref)) / 3
    return {"offset_mv": error * 1e3}


# QUIESCENT CURRENT

SUPPLY_WINDOW = (2e-6, 5e-6)
SUPPLY_ALIVE = 0.05  # V, output against VREF


def supply(folder):
    table, path = load(folder, "supply")
    time = column(table, "time", path)
    board = column(table, "i(vboard)", path)
    bias = column(table, "i(vbias_meter)", path)
    vref = column(table, "v(vref_pin)", path)
    vout = column(table, "v(vout)", path)
    check_time(time, path)

    start, stop = SUPPLY_WINDOW
    if time[-1] < stop:
        raise MeasureError(f"{path}: data end at {time[-1]:.6g} s, before the window ends")

    # A dead bias draws little current, so the output must sit at VREF
    # before the current counts.
    difference = [out - ref for out, ref in zip(vout, vref)]
    away = average(time, [abs(value) for value in difference], start, stop)
    if away > SUPPLY_ALIVE:
        raise MeasureError(f"{path}: output is {away * 1e3:.1f} mV from VREF, amplifier not working")

    # The board source delivers current, so its branch current is negative.
    total = -average(time, board, start, stop)
    bias_current = average(time, bias, start, stop)
    return {
        "idd_ua": total * 1e6,
        "bias_ua": bias_current * 1e6,
        "vdd_pin_ua": (total - bias_current) * 1e6,
    }


# SETTLING

SETTLE_BAND = 0.5e-3  # V, 0.1 % of the 0.5 V output step
SETTLE_EDGES = 4
SETTLE_STRETCH = 200e-9  # end of each hold that gives the final value
SETTLE_GUARD = 5e-9  # hold ends this long before the next input edge
SETTLE_STEP = 2e-9  # largest data step at an exit from the band and in a reference window
EDGE_THRESHOLD = 0.05  # V on the input pin that marks an edge
EDGE_LEVEL_DELAY = 20e-9  # after the threshold, where the new input level is read
STEP_RATIO = (1.0, 3.0)  # output step over input step, as a magnitude


def input_edges(time, vin):
    """Input edges as (time of the 50 % point, level before, level after)."""
    edges = []
    level = vin[0]
    index = 0
    while index < len(time):
        if abs(vin[index] - level) <= EDGE_THRESHOLD:
            index += 1
            continue
        settled_at = time[index] + EDGE_LEVEL_DELAY
        if settled_at > time[-1]:
            raise MeasureError(f"input edge at {time[index]:.6g} s too close to the end of the data")
        new_level = interpolate(time, vin, settled_at)
        direction = 1 if new_level > level else -1
        start = max(index - 1, 0)
        stop = bisect.bisect_right(time, settled_at) + 1
        middle = crossings(time[start:stop], vin[start:stop], (level + new_level) / 2, direction)
        if not middle:
            raise MeasureError(f"input edge at {time[index]:.6g} s has no 50 % point")
        edges.append((middle[0], level, new_level))
        level = new_level
        index = bisect.bisect_right(time, settled_at)
    return edges


def counted_edges(time, vin, count, path):
    edges = input_edges(time, vin)
    if len(edges) != count:
        raise MeasureError(f"{path}: {len(edges)} input edges, expected {count}")
    return edges


def settling_time(time, vout, edge, end, final):
    """From the edge to the last exit from the band, or the whole hold if it never enters."""
    first = bisect.bisect_right(time, edge)
    last = bisect.bisect_right(time, end)
    times = [edge] + time[first:last]
    values = [interpolate(time, vout, edge)] + vout[first:last]

    outside = [index for index, value in enumerate(values) if abs(value - final) > SETTLE_BAND]
    if not outside:
        return 0.0
    index = outside[-1]
    if index == len(values) - 1:
        return end - edge

    boundary = final + (SETTLE_BAND if values[index] > final else -SETTLE_BAND)
    share = (boundary - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index]) - edge


def largest_step(time, start, stop):
    """Largest step between the data points that span start to stop, or the one step around a point."""
    first = max(bisect.bisect_right(time, start) - 1, 0)
    last = min(max(bisect.bisect_left(time, stop), first + 1), len(time) - 1)
    return max(time[index + 1] - time[index] for index in range(first, last))


def settle(folder):
    table, path = load(folder, "settle")
    time = column(table, "time", path)
    vin = column(table, "v(vin_pin)", path)
    vout = column(table, "v(vout)", path)
    check_time(time, path)

    edges = counted_edges(time, vin, SETTLE_EDGES, path)

    # Each hold ends a guard time before the next edge, the last one at the end of the data.
    ends = [edge - SETTLE_GUARD for edge, _, _ in edges] + [time[-1]]
    starts = [time[0]] + [edge for edge, _, _ in edges]
    finals = []
    for start, end in zip(starts, ends):
        if end - start < SETTLE_STRETCH:
            raise MeasureError(f"{path}: hold from {start:.6g} to {end:.6g} s is too short")
        final = average(time, vout, end - SETTLE_STRETCH, end)

        # The deck keeps its fine step only near the edges, and a coarse
        # stretch here would blur the final value.
        step = largest_step(time, end - SETTLE_STRETCH, end)
        if step > SETTLE_STEP:
            raise MeasureError(f"{path}: {step * 1e9:.3g} ns step in the reference window ending at {end:.6g} s")
        finals.append(final)

    figures = {}
    for number, (edge, before, after) in enumerate(edges, start=1):
        output_step = finals[number] - finals[number - 1]
        input_step = after - before
        ratio = -output_step / input_step
        if not STEP_RATIO[0] <= ratio <= STEP_RATIO[1]:
            raise MeasureError(
                f"{path}: edge {number} at {edge:.6g} s, output step {output_step:.4g} V "
                f"does not follow the input step {input_step:.4g} V"
            )
        seconds = settling_time(time, vout, edge, ends[number], finals[number])
        if 0 < seconds < ends[number] - edge:
            step = largest_step(time, edge + seconds, edge + seconds)
            if step > SETTLE_STEP:
                raise MeasureError(
                    f"{path}: edge {number} leaves the band {seconds * 1e9:.1f} ns after it, "
                    f"where the data step is {step * 1e9:.3g} ns"
                )
        figures[f"settling_edge{number}_ns"] = seconds * 1e9

    worst = max(figures, key=figures.get)
    return {
        "settling_ns": figures[worst],
        "settling_worst_edge": list(figures).index(worst) + 1,
        **figures,
    }


# SAMPLED FUNCTION

HOLD_MARGIN = 20e-9  # after the switch opens and before the reset closes
MIN_SAMPLES = 5
MIN_SPAN = 0.9  # V of expected output across the samples
MIN_SWING = 0.5  # V on a clock


def clock_edges(time, values, name, direction):
    low, high = min(values), max(values)
    if high - low < MIN_SWING:
        raise MeasureError(f"{name} never switches (swing {high - low:.3g} V)")
    return crossings(time, values, (low + high) / 2, direction)


def function(folder):
    table, path = load(folder, "function")
    time = column(table, "time", path)
    vin = column(table, "v(vin_pin)", path)
    vref = column(table, "v(vref_pin)", path)
    sample = column(table, "v(sample)", path)
    track = column(table, "v(track)", path)
    reset = column(table, "v(reset)", path)
    check_time(time, path)

    openings = clock_edges(time, track, "track", -1)
    closings = clock_edges(time, track, "track", 1)
    resets = clock_edges(time, reset, "reset", 1)
    if len(openings) < MIN_SAMPLES:
        raise MeasureError(f"{path}: {len(openings)} samples, at least {MIN_SAMPLES} are needed")

    errors = []
    expected_levels = []
    for opened in openings:
        following = [edge for edge in resets if edge > opened]
        if not following:
            raise MeasureError(f"{path}: no reset after the sample at {opened:.6g} s")
        reset_at = following[0]
        if any(opened < edge < reset_at for edge in closings):
            raise MeasureError(f"{path}: switch closes again before the reset after {opened:.6g} s")

        held = average(time, sample, opened + HOLD_MARGIN, reset_at - HOLD_MARGIN)
        vin_pin = interpolate(time, vin, opened)
        vref_pin = interpolate(time, vref, opened)
        expected = vref_pin - 2 * (vin_pin - vref_pin)
        expected_levels.append(expected)
        errors.append(held - expected)

    span = max(expected_levels) - min(expected_levels)
    if span < MIN_SPAN:
        raise MeasureError(f"{path}: samples span only {span:.3g} V of output")

    figures = {f"error_sample{number}_mv": error * 1e3 for number, error in enumerate(errors, start=1)}
    return {
        "error_mv": max(abs(error) for error in errors) * 1e3,
        "samples": len(errors),
        **figures,
    }


# POWER-DOWN AND WAKE-UP

WAKE_LEVELS = ("1v4", "0v4")  # output levels once awake
POWERDOWN_WINDOW = (10e-6, 19e-6)
WAKE_STRETCH = 200e-9  # end of the run that gives the final value
WAKE_QUIET = 5e-6  # in the band at least this long before the data end
LEVEL_TOLERANCE = 0.05  # V, output against VIN asleep and against -2 x input awake


def wake_run(table, path):
    time = column(table, "time", path)
    pin = column(table, "i(vpin_meter)", path)
    bias = column(table, "i(vbias_meter)", path)
    pd = column(table, "v(pd)", path)
    vin = column(table, "v(vin_pin)", path)
    vref = column(table, "v(vref_pin)", path)
    vout = column(table, "v(vout)", path)
    check_time(time, path)

    start, stop = POWERDOWN_WINDOW
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"{path}: data from {time[0]:.6g} to {time[-1]:.6g} s miss the power-down window")

    # PD edge
    high = average(time, pd, start, stop)
    if high < MIN_SWING:
        raise MeasureError(f"{path}: PD is at {high:.3g} V in the power-down window, not high")
    falling = crossings(time, pd, high / 2, -1)
    if len(falling) != 1:
        raise MeasureError(f"{path}: {len(falling)} falling PD edges, expected 1")
    edge = falling[0]
    if edge <= stop:
        raise MeasureError(f"{path}: PD falls at {edge:.6g} s, inside the power-down window")

    # Asleep, the output must sit at VIN, or the wake-up below times nothing.
    away = average(time, [abs(out - into) for out, into in zip(vout, vin)], start, stop)
    if away > LEVEL_TOLERANCE:
        raise MeasureError(f"{path}: output is {away * 1e3:.1f} mV from VIN in power-down")
    current = average(time, pin, start, stop)
    bias_current = average(time, bias, start, stop)

    # Final level
    end = time[-1]
    if end - edge < WAKE_QUIET + WAKE_STRETCH:
        raise MeasureError(f"{path}: data end only {(end - edge) * 1e9:.0f} ns after PD falls")
    final = average(time, vout, end - WAKE_STRETCH, end)
    expected = vref[-1] - 2 * (vin[-1] - vref[-1])
    if abs(final - expected) > LEVEL_TOLERANCE:
        raise MeasureError(f"{path}: output ends at {final:.4g} V, {expected:.4g} V expected, amplifier not awake")

    seconds = settling_time(time, vout, edge, end, final)
    if seconds > end - edge - WAKE_QUIET:
        raise MeasureError(
            f"{path}: output settles {seconds * 1e9:.0f} ns after PD falls, "
            f"less than {WAKE_QUIET * 1e9:.0f} ns before the data end"
        )
    return {"idd": current, "ibias": bias_current, "wakeup": seconds}


def powerdown(folder):
    runs = {}
    for level in WAKE_LEVELS:
        table, path = load(folder, f"powerdown_{level}")
        runs[level] = wake_run(table, path)

    slowest = max(WAKE_LEVELS, key=lambda level: runs[level]["wakeup"])
    highest = max(WAKE_LEVELS, key=lambda level: runs[level]["idd"])
    figures = {
        "wakeup_ns": runs[slowest]["wakeup"] * 1e9,
        "idd_pd_ua": runs[highest]["idd"] * 1e6,
        "ibias_pd_ua": runs[highest]["ibias"] * 1e6,
    }
    for level in WAKE_LEVELS:
        figures[f"wakeup_ns_{level}"] = runs[level]["wakeup"] * 1e9
        figures[f"idd_pd_ua_{level}"] = runs[level]["idd"] * 1e6
    return figures


# OVERLOAD RECOVERY

OVERLOAD_EDGES = 4  # into a clip, back, into the other clip, back
OVERLOAD_HOLD = 5e-6  # least length of every clipped and returned hold
MID_SCALE = 0.9  # V, input and output between the clips
MID_SCALE_TOLERANCE = 0.05  # V
RAIL_TOLERANCE = 0.05  # V, input pin against the rail that it is driven to
OUTPUT_RANGE = (0.4, 1.4)  # V
# With LP high at 1.98 V the sink's 35 uA holds the low clip near 0.28 V
# against the feedback current from an input at VDD, so the clipped output
# is judged against the end of the range that it was driven past.
CLIP_BEYOND = 0.05  # V
REFERENCE_LEAD = 1e-6  # the reference must agree with the window this much earlier
REFERENCE_AGREEMENT = 0.05e-3  # V
CLIPS = ("high", "low")  # output at VDD (input at VSS), output at VSS


def held_reference(time, vout, end, path):
    """Mean output over the window that ends at END, which must lie in the fine step, as must the window
    REFERENCE_LEAD earlier."""
    for stop_at in (end, end - REFERENCE_LEAD):
        step = largest_step(time, stop_at - SETTLE_STRETCH, stop_at)
        if step > SETTLE_STEP:
            raise MeasureError(f"{path}: {step * 1e9:.3g} ns step in the window ending at {stop_at:.6g} s")
    return average(time, vout, end - SETTLE_STRETCH, end)


def reference_settled(time, vout, end, path, after):
    """The held reference less the window REFERENCE_LEAD earlier, which must agree within REFERENCE_AGREEMENT."""
    reference = average(time, vout, end - SETTLE_STRETCH, end)
    earlier = average(time, vout, end - REFERENCE_LEAD - SETTLE_STRETCH, end - REFERENCE_LEAD)
    if abs(reference - earlier) > REFERENCE_AGREEMENT:
        raise MeasureError(
            f"{path}: output still moves {(reference - earlier) * 1e3:.3g} mV in the last "
            f"{REFERENCE_LEAD * 1e6:.0f} us after {after}, so its reference is not settled"
        )
    return reference - earlier


def overload_recoveries(table, path):
    """The return from each clip, by the output's rail, with its edge, reference and clipped level."""
    time = column(table, "time", path)
    vin = column(table, "v(vin_pin)", path)
    vdd = column(table, "v(vdd_pin)", path)
    vout = column(table, "v(vout)", path)
    check_time(time, path)

    edges = counted_edges(time, vin, OVERLOAD_EDGES, path)
    if abs(edges[0][1] - MID_SCALE) > MID_SCALE_TOLERANCE:
        raise MeasureError(f"{path}: input starts at {edges[0][1]:.4g} V, not at mid-scale")

    # Each hold lasts until the next edge, the last one until the end of the
    # data. Its windows end a guard time before that edge.
    starts = [edge for edge, _, _ in edges]
    stops = starts[1:] + [time[-1]]
    ends = [edge - SETTLE_GUARD for edge in starts[1:]] + [time[-1]]
    for start, stop in zip(starts, stops):
        if stop - start < OVERLOAD_HOLD:
            raise MeasureError(
                f"{path}: hold from {start:.6g} to {stop:.6g} s is shorter than {OVERLOAD_HOLD * 1e6:.0f} us"
            )

    recoveries = {}
    for number in range(0, OVERLOAD_EDGES, 2):
        clip_edge = starts[number]
        return_edge = starts[number + 1]

        # Clipped hold
        clip_end = ends[number]
        window = (clip_end - SETTLE_STRETCH, clip_end)
        input_level = average(time, vin, *window)
        supply = average(time, vdd, *window)
        if abs(input_level) <= RAIL_TOLERANCE:
            clip, rail = "high", supply
        elif abs(input_level - supply) <= RAIL_TOLERANCE:
            clip, rail = "low", 0.0
        else:
            raise MeasureError(
                f"{path}: input at {input_level:.4g} V after the edge at {clip_edge:.6g} s, "
                f"neither VSS nor VDD ({supply:.4g} V)"
            )
        if clip in recoveries:
            raise MeasureError(f"{path}: the output clips {clip} twice and never at the other rail")
        level = average(time, vout, *window)
        beyond = level - OUTPUT_RANGE[1] if clip == "high" else OUTPUT_RANGE[0] - level
        if beyond < CLIP_BEYOND:
            raise MeasureError(
                f"{path}: output at {level:.4g} V with the input at {input_level:.4g} V, "
                f"not clipped at {rail:.4g} V"
            )

        # Returned hold
        end = ends[number + 1]
        returned = average(time, vin, end - SETTLE_STRETCH, end)
        if abs(returned - MID_SCALE) > MID_SCALE_TOLERANCE:
            raise MeasureError(
                f"{path}: input at {returned:.4g} V after the edge at {return_edge:.6g} s, not at mid-scale"
            )
        reference = held_reference(time, vout, end, path)
        if abs(reference - MID_SCALE) > MID_SCALE_TOLERANCE:
            raise MeasureError(f"{path}: output returns to {reference:.4g} V after the {clip} clip, not to mid-scale")
        drift = reference_settled(time, vout, end, path, f"the {clip} clip")

        # A last exit from the band in the coarse stretch would be timed coarsely.
        recovery = settling_time(time, vout, return_edge, end, reference)
        if 0 < recovery < end - return_edge:
            step = largest_step(time, return_edge + recovery, return_edge + recovery)
            if step > SETTLE_STEP:
                raise MeasureError(
                    f"{path}: output leaves the band {recovery * 1e9:.0f} ns after the return from the {clip} "
                    f"clip, where the data step is {step * 1e9:.3g} ns"
                )

        recoveries[clip] = {
            "edge": return_edge,
            "end": end,
            "clipped": level,
            "reference": reference,
            "drift": drift,
            "recovery": recovery,
        }
    return recoveries


def overload(folder):
    table, path = load(folder, "overload")
    recoveries = overload_recoveries(table, path)
    worst = max(CLIPS, key=lambda clip: recoveries[clip]["recovery"])
    figures = {"recovery_ns": recoveries[worst]["recovery"] * 1e9}
    for clip in CLIPS:
        figures[f"recovery_{clip}_clip_ns"] = recoveries[clip]["recovery"] * 1e9
    for clip in CLIPS:
        figures[f"vout_clip_{clip}_v"] = recoveries[clip]["clipped"]
    for clip in CLIPS:
        figures[f"reference_drift_{clip}_clip_mv"] = recoveries[clip]["drift"] * 1e3
    return figures


# MODE CHANGE

MODE_LEVELS = {"0v4": 0.4, "1v4": 1.4}  # V, output held with the track gate closed
MODE_EDGES = {1: "rise", -1: "fall"}  # LP into the low-power mode, and out of it
MODE_HOLD = 6e-6  # least time from each LP edge to the next edge or the data end


def mode_recoveries(table, path, level):
    """Recovery from each LP edge and the largest excursion after it, by the edge's direction."""
    time = column(table, "time", path)
    lp = column(table, "v(lp)", path)
    vout = column(table, "v(vout)", path)
    check_time(time, path)

    edges = []
    for direction, name in MODE_EDGES.items():
        found = clock_edges(time, lp, f"{path}: LP", direction)
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} {name} edges of LP, expected 1")
        edges.append((found[0], name))
    edges.sort()

    # Each hold lasts until the next edge, the last one until the end of the
    # data. Its windows end a guard time before that edge.
    starts = [edge for edge, _ in edges]
    stops = starts[1:] + [time[-1]]
    ends = [edge - SETTLE_GUARD for edge in starts[1:]] + [time[-1]]

    recoveries = {}
    for (edge, name), stop, end in zip(edges, stops, ends):
        if stop - edge < MODE_HOLD:
            raise MeasureError(
                f"{path}: hold after the LP {name} at {edge:.6g} s lasts {(stop - edge) * 1e6:.3g} us, "
                f"less than {MODE_HOLD * 1e6:.0f} us"
            )

        # Reference
        reference = held_reference(time, vout, end, path)
        if abs(reference - MODE_LEVELS[level]) > LEVEL_TOLERANCE:
            raise MeasureError(
                f"{path}: output holds {reference:.4g} V after the LP {name}, not {MODE_LEVELS[level]:.4g} V"
            )
        reference_settled(time, vout, end, path, f"the LP {name}")

        # Recovery and excursion
        # The whole recovery, with its excursion, must lie in the fine step,
        # or both would be read from a coarse stretch.
        recovery = settling_time(time, vout, edge, end, reference)
        if 0 < recovery < end - edge:
            step = largest_step(time, edge, edge + recovery)
            if step > SETTLE_STEP:
                raise MeasureError(
                    f"{path}: output leaves the band {recovery * 1e9:.0f} ns after the LP {name}, "
                    f"and the data step is {step * 1e9:.3g} ns before that"
                )
        first = bisect.bisect_right(time, edge)
        last = bisect.bisect_right(time, end)
        values = [interpolate(time, vout, edge)] + vout[first:last]
        excursion = max((value - reference for value in values), key=abs)

        recoveries[name] = {"recovery": recovery, "excursion": excursion}
    return recoveries


def modechange(folder):
    runs = {}
    for level in MODE_LEVELS:
        table, path = load(folder, f"modechange_{level}")
        runs[level] = mode_recoveries(table, path, level)

    cases = [(edge, level) for level in MODE_LEVELS for edge in MODE_EDGES.values()]
    slowest = max(cases, key=lambda case: runs[case[1]][case[0]]["recovery"])
    widest = max(cases, key=lambda case: abs(runs[case[1]][case[0]]["excursion"]))
    figures = {
        "recovery_ns": runs[slowest[1]][slowest[0]]["recovery"] * 1e9,
        "excursion_mv": abs(runs[widest[1]][widest[0]]["excursion"]) * 1e3,
    }
    for edge, level in cases:
        figures[f"recovery_{edge}_{level}_ns"] = runs[level][edge]["recovery"] * 1e9
    for edge, level in cases:
        figures[f"excursion_{edge}_{level}_mv"] = runs[level][edge]["excursion"] * 1e3
    return figures


MEASURES = {
    "gain": gain,
    "offset": offset,
    "supply": supply,
    "settle": settle,
    "function": function,
    "powerdown": powerdown,
    "overload": overload,
    "modechange": modechange,
}

if __name__ == "__main__":
    sys.exit(main(MEASURES, sys.argv))
