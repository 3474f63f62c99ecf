import cmath
import math
import os
import sys

from waveform import MeasureError, column, main, read_table

LEVELS = ("0v4", "0v9", "1v4")  # output levels of the ac, psrr and loop benches
RIPPLE_HZ = 1e6
HALF_POWER_DB = 10 * math.log10(2)
NOISE_BAND_HZ = (1.0, 10e6)


# CURVES

def frequencies(table, path):
    values = [value.real for value in column(table, "frequency", path)]
    if len(values) < 3:
        raise MeasureError(f"{path}: {len(values)} frequencies, too few for a sweep")
    if values[0] <= 0 or any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return values


def decibels(values, path):
    if any(value == 0 for value in values):
        raise MeasureError(f"{path}: a response is exactly zero")
    return [20 * math.log10(abs(value)) for value in values]


def unwrapped_degrees(values):
    phases = [math.degrees(cmath.phase(value)) for value in values]
    for index in range(1, len(phases)):
        step = phases[index] - phases[index - 1]
        phases[index] -= 360 * round(step / 360)
    return phases


def crossings(freqs, values, level):
    """Frequencies where the curve passes through level, interpolated on a log-frequency axis."""
    found = []
    for index in range(1, len(freqs)):
        before, after = values[index - 1] - level, values[index] - level
        if before == 0:
            found.append(freqs[index - 1])
        elif before * after < 0:
            share = before / (before - after)
            low, high = math.log10(freqs[index - 1]), math.log10(freqs[index])
            found.append(10 ** (low + share * (high - low)))
    if values[-1] == level:
        found.append(freqs[-1])
    return found


def value_at(freqs, values, frequency, path):
    if not freqs[0] <= frequency <= freqs[-1]:
        raise MeasureError(f"{path}: sweep from {freqs[0]:g} to {freqs[-1]:g} Hz misses {frequency:g} Hz")
    for index in range(1, len(freqs)):
        if freqs[index] >= frequency:
            low, high = math.log10(freqs[index - 1]), math.log10(freqs[index])
            share = (math.log10(frequency) - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def peak(freqs, values):
    """Largest value, refined by a parabola through the top grid point and its neighbours."""
    index = max(range(len(values)), key=values.__getitem__)
    if index in (0, len(values) - 1):
        return values[index]
    x = [math.log10(freqs[index + offset]) for offset in (-1, 0, 1)]
    y = [values[index + offset] for offset in (-1, 0, 1)]
    left, right = (y[1] - y[0]) / (x[1] - x[0]), (y[2] - y[1]) / (x[2] - x[1])
    curvature = (right - left) / (x[2] - x[0])
    if curvature >= 0:
        return y[1]
    slope = left + curvature * (x[1] - x[0])
    return y[1] - slope * slope / (4 * curvature)


# FIGURES

def closed_loop(freqs, transfer, path="table"):
    """Half-power bandwidth in Hz and peaking in dB of a low-pass response, both against its lowest swept frequency."""
    gain = decibels(transfer, path)
    below = crossings(freqs, gain, gain[0] - HALF_POWER_DB)
    if not below:
        raise MeasureError(f"{path}: gain stays within 3 dB of its low-frequency value up to {freqs[-1]:g} Hz")
    return below[0], max(0.0, peak(freqs, gain) - gain[0])


def rejection(freqs, supply, output, frequency=RIPPLE_HZ, path="table"):
    """Output-referred supply rejection in dB, supply ripple over output ripple."""
    ratio = [a - b for a, b in zip(decibels(supply, path), decibels(output, path))]
    return value_at(freqs, ratio, frequency, path)


def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two probe runs (Tian et al., Striving for small-signal stability).

    Each run gives (v, i): the voltage of the node on the positive side of the
    zero-volt source, where the current is injected, and the current through
    that source from its positive side. The voltage run drives the source
    with 1 V, the current run injects 1 A. Negative feedback gives a loop
    gain near 0 deg at low frequency.
    """
    loop = []
    for (v1, i1), (v2, i2) in zip(voltage_run, current_run):
        mixed = 2 * (i1 * v2 - v1 * i2) + v1 + i2
        if mixed == 0 or mixed == 1:
            raise MeasureError("probe runs give a loop gain of zero or infinity")
        loop.append(-1 / (1 - 1 / mixed))
    return loop


def margins(freqs, loop, path="table"):
    """Phase margin in degrees and gain margin in dB, the worst over every crossing in the sweep.

    A phase that never reaches -180 deg in the sweep is an error, not a large
    margin, because the sweep then says nothing about the gain margin.
    """
    gain, phase = decibels(loop, path), unwrapped_degrees(loop)
    if loop[0].real <= 0:
        raise MeasureError(f"{path}: loop gain at {freqs[0]:g} Hz has phase {phase[0]:.0f} deg, not negative feedback")
    if gain[0] <= 0:
        raise MeasureError(f"{path}: loop gain at {freqs[0]:g} Hz is {gain[0]:.1f} dB, below unity")
    unity = crossings(freqs, gain, 0.0)
    if not unity:
        raise MeasureError(f"{path}: loop gain stays above unity up to {freqs[-1]:g} Hz")
    phase_margin = min(180 + value_at(freqs, phase, frequency, path) for frequency in unity)

    turns = range(math.floor((min(phase) + 180) / 360), math.floor((max(phase) + 180) / 360) + 1)
    inverted = [frequency for turn in turns for frequency in crossings(freqs, phase, 360 * turn - 180)]
    if not inverted:
        raise MeasureError(f"{path}: loop phase stays above -180 deg up to {freqs[-1]:g} Hz, so no gain margin")
    gain_margin = min(-value_at(freqs, gain, frequency, path) for frequency in inverted)
    return phase_margin, gain_margin


def integrated_noise(freqs, density, band=NOISE_BAND_HZ, path="table"):
    """RMS of a noise density in V/sqrt(Hz) over the band, taken as a power law between points."""
    low, high = band
    if freqs[0] > low * (1 + 1e-9) or freqs[-1] < high * (1 - 1e-9):
        raise MeasureError(f"{path}: sweep from {freqs[0]:g} to {freqs[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if any(value < 0 for value in density):
        raise MeasureError(f"{path}: negative noise density")
    power = [value * value for value in density]
    total = 0.0
    for index in range(1, len(freqs)):
        f1, f2 = freqs[index - 1], freqs[index]
        start, stop = max(f1, low), min(f2, high)
        if start >= stop:
            continue
        p1, p2 = power[index - 1], power[index]
        if p1 <= 0 or p2 <= 0:
            total += (stop - start) * (p1 + p2) / 2
            continue
        rise = math.log(p2 / p1) / math.log(f2 / f1) + 1
        if abs(rise) < 1e-9:
            total += p1 * f1 * math.log(stop / start)
        else:
            total += p1 * f1 * ((stop / f1) ** rise - (start / f1) ** rise) / rise
    return math.sqrt(total)


# BENCHES

def worst(figures, name, lowest):
    """The worst of the per-level figures under name, after each level's own."""
    pick = min if lowest else max
    values = {f"{name}_{level}": figures[level] for level in LEVELS}
    return {name: pick(values.values()), **values}


def per_level(folder, stem, measure):
    figures = {}
    for level in LEVELS:
        path = os.path.join(folder, f"{stem}_{level}.txt")
        table = read_table(path)
        figures[level] = measure(table, frequencies(table, path), path)
    return figures


def closed_loop_transfer(table, path):
    """VOUT over the input pin, point by point, from a table that holds both."""
    output, source = column(table, "v(vout)", path), column(table, "v(vin_pin)", path)
    return [out / into for out, into in zip(output, source)]


def ac(folder):
    def measure(table, freqs, path):
        bandwidth, peaking = closed_loop(freqs, closed_loop_transfer(table, path), path)
        return bandwidth / 1e6, peaking

    figures = per_level(folder, "ac", measure)
    bandwidth = worst({level: pair[0] for level, pair in figures.items()}, "bw_mhz", lowest=True)
    peaking = worst({level: pair[1] for level, pair in figures.items()}, "peaking_db", lowest=False)
    return {**bandwidth, **peaking}


def psrr(folder):
    def measure(table, freqs, path):
        return rejection(freqs, column(table, "v(vdd_pin)", path), column(table, "v(vout)", path), path=path)

    return worst(per_level(folder, "psrr", measure), "psrr_db", lowest=True)


def loop_curve(folder, level):
    """Frequencies, loop gain and the voltage run's path, from the two probe tables of one output level."""
    runs = []
    for run in ("voltage", "current"):
        path = os.path.join(folder, f"loop_{level}_{run}.txt")
        table = read_table(path)
        runs.append((path, frequencies(table, path),
                     list(zip(column(table, "v(inn_fb)", path), column(table, "i(vprobe)", path)))))
    (path, freqs, voltage_run), (other, other_freqs, current_run) = runs
    if len(freqs) != len(other_freqs) or any(abs(a - b) > 1e-9 * a for a, b in zip(freqs, other_freqs)):
        raise MeasureError(f"{path} and {other} have different frequencies")
    return freqs, tian_loop_gain(voltage_run, current_run), path


def loop(folder):
    figures = {}
    for level in LEVELS:
        freqs, gain, path = loop_curve(folder, level)
        figures[level] = (*margins(freqs, gain, path), abs(gain[0]))
    phase = worst({level: values[0] for level, values in figures.items()}, "phase_margin_deg", lowest=True)
    gain = worst({level: values[1] for level, values in figures.items()}, "gain_margin_db", lowest=True)
    low = worst({level: values[2] for level, values in figures.items()}, "loop_gain", lowest=True)
    return {**phase, **gain, **low, **offset(folder)}


def offset(folder):
    """Systematic input offset in mV, V(INN) - V(INP) of the op-amp at the operating point with VIN = VREF.

    The probe source carries no DC, so the loop is closed. With VIN = VREF the
    divider puts INN at (2 VREF + VOUT)/3, so this difference is the output
    error referred to the input, with the sign of the offset bench.
    """
    path = os.path.join(folder, "loop_offset.txt")
    table = read_table(path)
    inverting = column(table, "v(inn_amp)", path)
    reference = column(table, "v(vref_pin)", path)
    if len(inverting) != 1 or len(reference) != 1:
        raise MeasureError(f"{path}: {len(inverting)} rows, expected one operating point")
    return {"offset_systematic_mv": (inverting[0] - reference[0]) * 1e3}


def noise(folder):
    path = os.path.join(folder, "noise.txt")
    table = read_table(path)
    density = [abs(value) for value in column(table, "onoise_spectrum", path)]
    return {"noise_uvrms": integrated_noise(frequencies(table, path), density, path=path) * 1e6}


MEASURES = {"ac": ac, "psrr": psrr, "loop": loop, "noise": noise}

if __name__ == "__main__":
    sys.exit(main(MEASURES, sys.argv))
