import cmath
import math

# Operating-point quantities that the parameters need, in SI units
INPUTS = ("gm1", "gm3", "gm4", "gm6", "gm9", "gmb9", "i5", "i7", "i10",
          "cc", "cx", "cxo", "cd", "cy", "cinn", "cl", "r1", "r2")
COUPLINGS = ("cxo",)  # zero where the probe resolves no coupling
SWEEP = (1e4, 1e10, 100)  # Hz, from, to, points per decade; bisection refines the crossing
VREF = 0.9  # V, the non-inverting input
OUTPUT_LOW = 0.4  # V, low end of the output range


class MethodError(Exception):
    pass


def check(point):
    missing = [name for name in INPUTS if name not in point]
    if missing:
        raise MethodError(f"operating point lacks {', '.join(missing)}")
    for name in INPUTS:
        value = point[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MethodError(f"{name} = {value!r} is not a number")
        if name in COUPLINGS:
            if value < 0:
                raise MethodError(f"{name} = {value!r} is negative")
        elif value <= 0:
            raise MethodError(f"{name} = {value!r} is not a positive number")


# SMALL-SIGNAL NETWORK

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting, for a few complex unknowns."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) == 0:
            raise MethodError("the small-signal network is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            share = rows[row][column] / rows[column][column]
            for place in range(column, size + 1):
                rows[row][place] -= share * rows[column][place]
    result = [0j] * size
    for row in reversed(range(size)):
        known = sum(rows[row][place] * result[place] for place in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def network(point, s, loop=False):
    """Node voltages of the small-signal amplifier, nodes INN, X, Y, OUT and D.

    This is the network of the method's Fig. 6 with the nodes that it leaves
    out: the capacitance of the inverting input, which puts a pole in the
    feedback path with R1 || R2, the common-gate source Y, whose pole
    gm9/(Cc + Cy) the condition (24) assumes away, and the mirror's diode
    node D, which delays the half of the pair's current that M1 carries.
    Cgd6 and the wires between X and OUT are kept as one capacitance.
    Output conductances are left out, as in the method. With loop, the pair
    is driven by a 1 V test source in place of INN and VIN is grounded;
    otherwise VIN carries 1 V.
    """
    g1, g2 = 1 / point["r1"], 1 / point["r2"]
    gm1, gm6, gy = point["gm1"], point["gm6"], point["gm9"] + point["gmb9"]
    cc = point["cc"]
    inn, x, y, out, d = range(5)
    matrix = [[0j] * 5 for _ in range(5)]
    vector = [0j] * 5

    def admittance(a, b, value):
        matrix[a][a] += value
        if b is not None:
            matrix[b][b] += value
            matrix[a][b] -= value
            matrix[b][a] -= value

    admittance(inn, None, g1 + s * point["cinn"])
    admittance(inn, out, g2)
    admittance(x, None, s * point["cx"])
    admittance(x, out, s * point["cxo"])
    admittance(d, None, point["gm3"] + s * point["cd"])
    admittance(y, None, s * point["cy"])
    admittance(out, y, s * cc)
    admittance(out, None, s * point["cl"])

    # M9 carries gy times -v(Y) from X into Y; M6 pulls OUT down as X rises
    matrix[y][y] += gy
    matrix[x][y] -= gy
    matrix[out][x] += gm6

    # Half of gm1 v(INN) leaves D through M1 and M4 mirrors it into X; the
    # other half enters X through M2.
    matrix[x][d] += point["gm4"]
    if loop:
        vector[d] = -gm1 / 2
        vector[x] = gm1 / 2
    else:
        matrix[d][inn] += gm1 / 2
        matrix[x][inn] -= gm1 / 2
        vector[inn] = g1
    return solve(matrix, vector)


def closed_loop_response(point, frequency):
    return network(point, 2j * math.pi * frequency)[3]


def loop_gain(point, frequency):
    return -network(point, 2j * math.pi * frequency, loop=True)[0]


def falls_below(magnitude, level):
    """First frequency in Hz of the sweep where magnitude(f) falls from level or more to below it, or None.

    The grid finds the step and bisection on a log scale refines it.
    """
    start, stop, density = SWEEP
    count = round(math.log10(stop / start) * density)
    previous = None
    for index in range(count + 1):
        frequency = start * 10 ** (index / density)
        below = magnitude(frequency) < level
        if below and previous is not None:
            low, high = previous, frequency
            for _ in range(60):
                middle = math.sqrt(low * high)
                if magnitude(middle) >= level:
                    low = middle
                else:
                    high = middle
            return math.sqrt(low * high)
        previous = None if below else frequency
    return None


def crossover(point):
    """Unity-gain frequency in Hz and phase margin in degrees of the loop gain."""
    frequency = falls_below(lambda at: abs(loop_gain(point, at)), 1)
    if frequency is None:
        raise MethodError(f"the loop gain does not cross unity between {SWEEP[0]:g} and {SWEEP[1]:g} Hz")
    return frequency, 180 + math.degrees(cmath.phase(loop_gain(point, frequency)))


def half_power(point):
    """-3 dB frequency in Hz of the closed-loop network, and its phase lag there in degrees."""
    reference = closed_loop_response(point, 0.0)
    frequency = falls_below(lambda at: abs(closed_loop_response(point, at)), abs(reference) / math.sqrt(2))
    if frequency is None:
        raise MethodError(f"the closed loop does not fall 3 dB between {SWEEP[0]:g} and {SWEEP[1]:g} Hz")
    response = closed_loop_response(point, frequency) / reference
    return frequency, -math.degrees(cmath.phase(response)) % 360


# PARAMETERS

def parameters(point):
    """Model parameters from one corner's operating point.

    Symbols and equation numbers are those of "New method to design feedback
    amplifier employing two-stage CMOS op amp", Section 3, with the total
    capacitance at X in place of Cgs6. wo and Q are those of the
    second-order response, zero included, that has the network's -3 dB
    frequency and the network's phase there. (34) and (35) and the
    network's loop crossover and phase margin are kept for comparison.
    """
    check(point)
    gm1, gm6 = point["gm1"], point["gm6"]
    cc, cx, cl = point["cc"], point["cx"], point["cl"]
    r1, r2 = point["r1"], point["r2"]

    # (33), (34), (35)
    z = gm6 * gm1 * r2 / cx
    wo_method = math.sqrt(gm1 * gm6 / ((1 + r2 / r1) * cl * cx))
    q_method = wo_method / (1 / ((r1 + r2) * cl) + gm6 * cc / (cx * cl))

    # second order through the network's half-power point
    frequency, lag = half_power(point)
    omega = 2 * math.pi * frequency
    zero_lag = math.atan(omega / z)
    poles_lag = math.radians(lag) - zero_lag
    spread = math.sqrt(2 * (1 + (omega / z) ** 2))
    ratio_squared = 1 - spread * math.cos(poles_lag)
    if not 0 < poles_lag < math.pi or ratio_squared <= 0:
        raise MethodError(f"no second-order response has a phase lag of {lag:.1f} deg at its -3 dB point")
    ratio = math.sqrt(ratio_squared)  # half-power frequency over wo
    wo = omega / ratio
    q = ratio / (spread * math.sin(poles_lag))
    crossing, margin = crossover(point)

    # Rising, the Cc current is taken from M10 once M9 cuts off, and M6
    # sources the current of R2 at the 1.4 V end with no limit of its own.
    # Falling, M7 discharges the load and Cc together with what R2 leaves
    # it at the 0.4 V end.
    resistor = (VREF - OUTPUT_LOW) / r2
    if point["i7"] <= resistor:
        raise MethodError(f"i7 = {point['i7']:.4g} A does not exceed the {resistor:.4g} A of R2 at "
                          f"{OUTPUT_LOW} V out, so the output cannot fall there")
    slew_rise = min(point["i5"], point["i10"]) / cc
    slew_fall = min(point["i5"] / cc, (point["i7"] - resistor) / (cc + cl))

    # (24): the buffer's pole against wT6
    pole_ratio = (point["gm9"] / (cc + point["cy"])) / (gm6 / cx)

    return {
        "gain": -r2 / r1,
        "wo": wo,
        "q": q,
        "z": z,
        "slew_rise": slew_rise,
        "slew_fall": slew_fall,
        "tau_pd": (r1 + r2) * cl,
        "gbw": gm1 / cc,
        "half_power": frequency,
        "crossover": crossing,
        "phase_margin": margin,
        "wo_method": wo_method,
        "q_method": q_method,
        "pole_ratio": pole_ratio,
    }


def response(params, frequency):
    """Closed-loop transfer (32) at a frequency in Hz, as a complex number."""
    s = 2j * math.pi * frequency
    wo, q, z = params["wo"], params["q"], params["z"]
    return params["gain"] * (1 - s / z) * wo * wo / (s * s + wo / q * s + wo * wo)
