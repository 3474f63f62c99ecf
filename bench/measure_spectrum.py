import bisect
import cmath
import math
import os
import sys

from waveform import MeasureError, column, main, read_table

TONES = {"100k": 100e3, "500k": 500e3}  # Hz, the sine of each run of the deck
GRID_LIMITS = {"100k": 15e-9, "500k": 3e-9}  # s, coarsest resampling step
HARMONICS = range(2, 10)
MIN_PERIODS = 2
FLOOR_MARGIN = 10.0  # dB, least distance of the floor below the THD
GAIN_RANGE = (1.5, 3.0)  # output tone over input tone, as a magnitude
STEP_TOLERANCE = 1e-3  # share of the grid step; ngspice can overrun tmax by a few ppm


def decibels(ratio):
    if ratio <= 0:
        raise MeasureError("a bin of exactly zero has no level in dB")
    return 20 * math.log10(ratio)


# RESAMPLING

def check_time(time, path):
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise MeasureError(f"{path}: time does not increase at row {index + 2}")


def points_per_period(frequency, limit):
    """The least power of two that puts the grid step at or under the limit."""
    points = 1
    while 1 / (frequency * points) > limit:
        points *= 2
    return points


def window(time, frequency, step, path):
    """Start and count of the whole periods that end at the last point.

    ngspice writes its first point at the first step after tstart, so the
    grid runs from one step after this start up to the last point. Over
    whole periods that is the same set of phases as a grid from the start.
    """
    period = 1 / frequency
    span = time[-1] - time[0]
    periods = round(span / period)
    if periods < MIN_PERIODS:
        raise MeasureError(
            f"{path}: record holds {span / period:.3g} periods of {frequency:.6g} Hz, "
            f"at least {MIN_PERIODS} are needed"
        )
    if abs(span - periods * period) > step:
        raise MeasureError(
            f"{path}: record of {span:.6g} s is not a whole number of periods of {frequency:.6g} Hz "
            f"({span / period:.4f})"
        )
    return time[-1] - periods * period, periods


def cubic(time, values, index, at):
    """Lagrange cubic through the four points around the interval that starts at index."""
    first = min(max(index - 1, 0), len(time) - 4)
    points = range(first, first + 4)
    total = 0.0
    for point in points:
        weight = 1.0
        for other in points:
            if other != point:
                weight *= (at - time[other]) / (time[point] - time[other])
        total += weight * values[point]
    return total


def resample(time, values, start, step, count):
    grid = [start + (number + 1) * step for number in range(count)]
    if grid[0] < time[0]:
        raise MeasureError(f"window starts at {grid[0]:.6g} s, before the data ({time[0]:.6g} s)")
    resampled = []
    for at in grid:
        index = min(bisect.bisect_right(time, at) - 1, len(time) - 2)
        resampled.append(cubic(time, values, index, at))
    return resampled


# SPECTRUM

def transform(values):
    """Discrete Fourier transform, radix 2 down to an odd length, summed directly there."""
    count = len(values)
    if count % 2:
        return [
            sum(value * cmath.exp(-2j * math.pi * bin_index * number / count) for number, value in enumerate(values))
            for bin_index in range(count)
        ]
    even = transform(values[0::2])
    odd = transform(values[1::2])
    half = count // 2
    turned = [cmath.exp(-2j * math.pi * bin_index / count) * odd[bin_index] for bin_index in range(half)]
    return [even[k] + turned[k] for k in range(half)] + [even[k] - turned[k] for k in range(half)]


def amplitudes(values):
    """Peak amplitude of each bin from DC to just below Nyquist."""
    count = len(values)
    bins = transform(values)
    return [abs(bins[0]) / count] + [2 * abs(value) / count for value in bins[1:count // 2]]


def spectrum(time, vin, vout, frequency, limit, path):
    check_time(time, path)
    if len(time) < 4:
        raise MeasureError(f"{path}: {len(time)} rows, too few to resample")

    points = points_per_period(frequency, limit)
    step = 1 / (frequency * points)
    largest = max(later - earlier for earlier, later in zip(time, time[1:]))
    if largest > step * (1 + STEP_TOLERANCE):
        raise MeasureError(f"{path}: time step of {largest:.4g} s is coarser than the {step:.4g} s grid")
    start, periods = window(time, frequency, step, path)
    count = points * periods

    output = amplitudes(resample(time, vout, start, step, count))
    into = amplitudes(resample(time, vin, start, step, count))

    # Fundamental from the input
    loudest = max(range(1, len(into)), key=lambda bin_index: into[bin_index])
    if loudest != periods:
        raise MeasureError(
            f"{path}: input tone lies in bin {loudest}, {frequency:.6g} Hz over {periods} periods is bin {periods}"
        )
    fundamental = output[periods]
    ratio = fundamental / into[periods]
    if not GAIN_RANGE[0] <= ratio <= GAIN_RANGE[1]:
        raise MeasureError(f"{path}: output tone is {ratio:.3g} times the input tone, the amplifier is not working")

    harmonics = {order: output[order * periods] for order in HARMONICS}
    distortion = math.sqrt(sum(value * value for value in harmonics.values()))
    thd = decibels(distortion / fundamental)

    others = [output[bin_index] for bin_index in range(1, len(output)) if bin_index % periods]
    floor = decibels(max(others) / fundamental)
    if floor > thd - FLOOR_MARGIN:
        raise MeasureError(
            f"{path}: largest bin that is not a harmonic is at {floor:.1f} dBc, "
            f"within {FLOOR_MARGIN:g} dB of the THD of {thd:.1f} dBc"
        )
    return {
        "thd_db": thd,
        "hd2_db": decibels(harmonics[2] / fundamental),
        "hd3_db": decibels(harmonics[3] / fundamental),
        "floor_db": floor,
        "amplitude_v": fundamental,
        "bins": output,
        "periods": periods,
    }


# DISTORTION BENCH

def load(folder, tone):
    path = os.path.join(folder, f"distortion_{tone}.txt")
    table = read_table(path)
    time = column(table, "time", path)
    vin = column(table, "v(vin_pin)", path)
    vout = column(table, "v(vout)", path)
    return spectrum(time, vin, vout, TONES[tone], GRID_LIMITS[tone], path)


def distortion(folder):
    figures = {}
    for tone in TONES:
        result = load(folder, tone)
        for name in ("thd", "hd2", "hd3", "floor"):
            figures[f"{name}_{tone}_db"] = result[f"{name}_db"]
        figures[f"amplitude_{tone}_v"] = result["amplitude_v"]
    return figures


MEASURES = {"distortion": distortion}

if __name__ == "__main__":
    sys.exit(main(MEASURES, sys.argv))
