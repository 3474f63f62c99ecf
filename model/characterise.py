import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

from measure_frequency import closed_loop, closed_loop_transfer, frequencies  # noqa: E402
from method import VREF, MethodError, parameters  # noqa: E402
from waveform import MeasureError, read_table  # noqa: E402

LOAD_F = 2e-12  # the benches' sample capacitor
BIAS_A = 10e-6
PROBE_HZ = 10e6  # near the bandwidth, above the corner of the VCB filter
OVERDRIVE = (0.1, 1.7)  # input levels that drive the output to its rails
RESISTOR_STEP = 0.01
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")
MODEL_SOURCES = ("model/mahogany_driver.sv", "model/bandwidth_tb.sv")
DRIVER_NETS = ("vdd_pin", "0", "vin_pin", "vref_pin", "vout", "ibias_pin", "pd", "lp")  # the benches' names of its pins


# NETLIST

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subckts(text):
    """Subcircuits of a netlist: name -> (ports, elements), each element (name, nets, target, params)."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = subckts.setdefault(words[1].lower(), (ports, []))
            current[1].clear()
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword[0] in "xcr" and not keyword.startswith("."):
            fields = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if keyword[0] == "x":
                if len(fields) < 2:
                    raise MeasureError(f"{keyword}: an instance needs its nets and a subcircuit, in '{line}'")
                current[1].append((keyword, [net.lower() for net in fields[:-1]], fields[-1].lower(), params))
            else:
                # r= and c= forms name their value as a parameter, which the
                # capacitance and resistor readers do not take
                if len(fields) < 3:
                    raise MeasureError(f"{keyword}: two nets and a plain value are needed, in '{line}'")
                current[1].append((keyword, [net.lower() for net in fields[:2]], keyword[0], {"value": fields[2]}))
    return subckts


def flatten(subckts, instances, path=""):
    """Kit devices and plain resistors of a list of instances, with their nets named at the top level.

    Each device is (path, model, nets), and a plain resistor has the model r.
    A net local to a subcircuit gets the instance path as its prefix, as
    ngspice names it.
    """
    devices = []
    for name, nets, target, params in instances:
        if target not in subckts:
            if target.startswith("sky130_fd_pr__") or target == "r":
                devices.append((path + name, target, nets))
            continue
        ports, elements = subckts[target]
        if len(ports) != len(nets):
            raise MeasureError(f"{path + name}: {len(nets)} nets for the {len(ports)} ports of {target}")
        mapping = dict(zip(ports, nets))
        local = []
        for element, element_nets, element_target, element_params in elements:
            named = [mapping.get(net, net if net in ("0", "gnd") else f"{path}{name}.{net}") for net in element_nets]
            local.append((element, named, element_target, element_params))
        devices += flatten(subckts, [item for item in local if item[2] != "c"], f"{path}{name}.")
    return devices


def conductors(devices):
    """MOSFET channels and resistors of a device list, each (path, gate, ends).

    ends is the set of the two channel or resistor terminals, and a resistor
    has no gate.
    """
    found = []
    for path, model, terminals in devices:
        if "fet" in model:
            found.append((path, terminals[1], frozenset((terminals[0], terminals[2]))))
        elif model == "r" or model.startswith("sky130_fd_pr__res"):
            found.append((path, None, frozenset(terminals[:2])))
    return [item for item in found if len(item[2]) == 2]


def reaches_vss(elements, node, vss, above):
    """Whether node is VSS or reaches it through a chain of elements with no branch on its nodes.

    above holds the paths of the elements that end on node from above.
    Parallel elements between the same two nodes count as one link.
    """
    for _ in range(len(elements) + 1):
        if node == vss:
            return True
        below = [(path, ends) for path, _, ends in elements if node in ends and path not in above]
        onward = {net for _, ends in below for net in ends - {node}}
        if len(onward) != 1:
            return False
        above = {path for path, _ in below}
        node = onward.pop()
    return False


def sink(devices, y, vss, m9):
    """Paths of the buffer's sink M10, found by its place whatever its gate.

    The sink is a MOSFET from Y, other than M9, whose lower terminal is VSS
    or reaches VSS through degeneration: resistors or MOSFET channels in
    series, with no other branch on their nodes. Fingers with the same gate
    and the same lower node are one sink.
    """
    elements = conductors(devices)
    groups = {}
    for path, gate, ends in elements:
        if gate is not None and y in ends and path not in m9:
            (lower,) = ends - {y}
            groups.setdefault((gate, lower), []).append(path)
    found = {key: paths for key, paths in groups.items() if reaches_vss(elements, key[1], vss, set(paths))}
    if not found:
        raise MeasureError(f"no sink M10 from {y} down to {vss}")
    if len(found) > 1:
        described = "; ".join(f"{', '.join(paths)} (gate {gate}, lower terminal {lower})"
                              for (gate, lower), paths in found.items())
        raise MeasureError(f"{len(found)} devices from {y} down to {vss} could each be M10: {described}")
    return next(iter(found.values()))


def every_path_down(devices, top, vss, role, others=()):
    """Paths of every NMOS from top down to vss, whatever its gate, for a device in parallel sections.

    A section's lower terminal is VSS or reaches VSS through degeneration,
    as for the sink M10. Devices in others are never counted.
    """
    elements = conductors(devices)
    nmos = {path for path, model, _ in devices if "nfet" in model}
    below = {}
    for path, gate, ends in elements:
        if path in nmos and top in ends and path not in others:
            (lower,) = ends - {top}
            below.setdefault(lower, set()).add(path)
    down = {lower for lower, paths in below.items() if reaches_vss(elements, lower, vss, paths)}
    found = [path for path, _, ends in elements if path in nmos and path not in others and top in ends
             and next(iter(ends - {top})) in down]
    if not found:
        raise MeasureError(f"no NMOS path for {role} from {top} down to {vss}")
    return found


def roles(devices, nets):
    """Device paths of M1, M3 to M7, M9 and M10, and the nets X, Y and D, found by their terminals.

    nets names the top-level nets inn, inp, out, vcb and vss. Magic may
    write drain and source either way round, so both count alike. M5, M7
    and M10 are found by their place whatever their gates, because the
    low-power sections of M5 and M7 sit on a gate line of their own.
    """
    mosfets = [(path, model, terminals) for path, model, terminals in devices if "fet" in model]

    def gated(gate):
        return [(path, model, {terminals[0], terminals[2]}) for path, model, terminals in mosfets
                if terminals[1] == gate]

    pair_inn, pair_inp = gated(nets["inn"]), gated(nets["inp"])
    if not pair_inn or not pair_inp:
        raise MeasureError("no input pair device on INN or INP")
    common = set.intersection(*(sides for _, _, sides in pair_inn + pair_inp))
    if len(common) != 1:
        raise MeasureError(f"the input pair shares {len(common)} nets, not one tail")
    tail = common.pop()
    drains = set.union(*(sides for _, _, sides in pair_inp)) - {tail}
    if len(drains) != 1:
        raise MeasureError("the INP device of the pair has no single drain")
    x = drains.pop()

    def pick(found, role):
        if not found:
            raise MeasureError(f"no device found for {role}")
        return [path for path, _, _ in found]

    found = {
        "m1": pick(pair_inn, "M1"),
        "m6": pick([d for d in gated(x) if d[2] == {nets["out"], nets["vdd"]}], "M6"),
        "m9": pick([d for d in gated(nets["vcb"]) if x in d[2]], "M9"),
    }
    pair = {path for path, _, _ in pair_inn + pair_inp}
    found["m5"] = every_path_down(devices, tail, nets["vss"], "the tail M5", pair)
    found["m7"] = every_path_down(devices, nets["out"], nets["vss"], "the sink M7")
    y = set.union(*(d[2] for d in gated(nets["vcb"]) if x in d[2])) - {x}
    if len(y) != 1:
        raise MeasureError("M9 has no single source")
    y = y.pop()
    found["m10"] = sink(devices, y, nets["vss"], set(found["m9"]))
    mirror = set.union(*(sides for _, _, sides in pair_inn)) - {tail}
    if len(mirror) != 1:
        raise MeasureError("the INN device of the pair has no single drain")
    diode = mirror.pop()
    found["m3"] = pick([d for d in gated(diode) if diode in d[2]], "M3")
    found["m4"] = pick([d for d in gated(diode) if x in d[2]], "M4")
    models = {path: model for path, model, _ in mosfets}
    return found, models, x, y, diode


# DECKS

def top_level(subckts, opamp):
    """The driver's own instances at the top level of a deck, with the bench's net names.

    Each is (name, nets, subcircuit, parameters), as read_subckts gives them.
    """
    if "mahogany_driver" not in subckts:
        raise MeasureError("spice/mahogany_driver.spice holds no subcircuit mahogany_driver")
    ports, elements = subckts["mahogany_driver"]
    if len(ports) != len(DRIVER_NETS):
        raise MeasureError(f"mahogany_driver has {len(ports)} pins, and the decks drive {len(DRIVER_NETS)}")
    outside = dict(zip(ports, DRIVER_NETS))
    instances = []
    for name, nets, target, params in elements:
        named = [outside.get(net, net) for net in nets]
        if target == "opamp" and opamp != "opamp":
            named += ["x", "d"]
        instances.append((name, named, opamp if target == "opamp" else target, params))
    return instances


def instance_lines(instances):
    return "\n".join(" ".join([name, *nets, target]) for name, nets, target, _ in instances)


def probe_subckt(cells_text):
    """A copy of the opamp cell under the name opamp_probe, with X and D as two more ports."""
    found = re.search(r"^\.subckt\s+opamp\s+([^\n]*)\n(.*?)^\.ends", cells_text, re.M | re.S | re.I)
    if not found:
        raise MeasureError("the netlist holds no subcircuit opamp")
    return f".subckt opamp_probe {found[1].strip()} X D\n{found[2]}.ends opamp_probe\n"


POINT = ("gm1", "gm3", "gm4", "gm6", "gm9", "gmb9", "i5", "i7", "i10", "vx", "vy", "vd", "vinn", "vout_op")


def operating_point(x, y, d, role_paths, models):
    def total(role, quantity, absolute=False):
        terms = []
        for path in role_paths[role]:
            vector = f"@m.{path}.m{models[path]}[{quantity}]"
            terms.append(f"abs({vector})" if absolute else vector)
        return " + ".join(terms)

    lines = [f"let {role_name} = {total(role, quantity, absolute)}" for role_name, role, quantity, absolute in (
        ("gm1", "m1", "gm", False), ("gm3", "m3", "gm", False), ("gm4", "m4", "gm", False),
        ("gm6", "m6", "gm", False), ("gm9", "m9", "gm", False),
        ("gmb9", "m9", "gmbs", False), ("i5", "m5", "id", True), ("i7", "m7", "id", True),
        ("i10", "m10", "id", True))]
    lines += [f"let vx = v({x})", f"let vy = v({y})", f"let vd = v({d})", "let vinn = v(inn)", "let vout_op = v(vout)"]
    lines += [f"print {name}" for name in POINT]
    return "\n".join(lines)


FIXTURE = """\
* MODE
.param lp = {lp}

* SUPPLY AND BIAS
vboard vdd_board 0 {{vdd}}
xpackage vdd_board vdd_pin 0 package
ibias vdd_board ibias_pin {bias}
vpd pd 0 0
vlp lp_source 0 {{lp*vdd}}
xsourcelp lp_source lp source_50

* INPUTS
vin vin_source 0 dc {vref} ac 1
xsourcein vin_source vin_pin source_50
vref vref_source 0 {vref}
xsourceref vref_source vref_pin source_50
"""


def loop_deck(header, netlist, top, points, lp):
    return f"""* mahogany-driver model characterisation, operating point and closed loop
.include {header}
.include {netlist}
.include {ROOT}/bench/fixture.spice

{FIXTURE.format(bias=BIAS_A, vref=VREF, lp=lp)}
{instance_lines(top)}
cload vout 0 {LOAD_F}

.control
set wr_singlescale
set wr_vecnames
op
{points}
ac dec 50 100k 1g
wrdata closed_loop.txt v(vin_pin) v(vout)
alter vin dc = {OVERDRIVE[0]}
op
let vout_high = v(vout)
print vout_high
alter vin dc = {OVERDRIVE[1]}
op
let vout_low = v(vout)
print vout_low
.endc

.end
"""


PROBES = (
    # driven source, then (name, source, sign) of each printed capacitance
    ("vforcex", (("cx_total", "vforcex", -1),)),
    ("vforceout", (("cout_total", "vforceout", -1), ("cc", "vforcey", 1), ("cxo", "vforcex", 1))),
    ("vforcey", (("cy_total", "vforcey", -1),)),
    ("vforceinn", (("cinn", "vforceinn", -1),)),
    ("vforced", (("cd", "vforced", -1),)),
)


# Node totals and Cc must read positive. The X to OUT coupling is a few fF,
# near what the probe resolves, and can read slightly below zero.
TOTALS = ("cx_total", "cout_total", "cy_total", "cinn", "cd", "cc")
COUPLING_FLOOR = 0.01  # most negative cxo, as a share of cx_total, that counts as zero


def node_capacitances(readings):
    """Capacitances of the small-signal network from the probes' readings, and the readings clipped to zero.

    A coupling that reads below zero is taken as zero, which means that the
    probe cannot tell it from no coupling at all. One below the floor is a
    broken reading and fails, as does a total that is not positive.
    """
    for name in TOTALS + ("cxo",):
        value = readings.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} = {value!r} is not a number")
    for name in TOTALS:
        if readings[name] <= 0:
            raise MeasureError(f"{name} = {readings[name]:.4g} F is not a positive capacitance")
    clipped = {}
    cxo = readings["cxo"]
    if cxo < 0:
        if cxo < -COUPLING_FLOOR * readings["cx_total"]:
            raise MeasureError(f"cxo = {cxo:.4g} F is more negative than {COUPLING_FLOOR:.0%} of cx_total "
                               f"({readings['cx_total']:.4g} F)")
        clipped["cxo"] = cxo
        cxo = 0.0
    capacitances = {
        "cxo": cxo,
        "cx": readings["cx_total"] - cxo,
        "cy": readings["cy_total"] - readings["cc"],
        "cl": LOAD_F + readings["cout_total"] - readings["cc"] - cxo,
    }
    return capacitances, clipped


def probe_lines(omega):
    lines, previous = [], None
    for driven, readings in PROBES:
        if previous:
            lines.append(f"alter {previous} ac = 0")
        lines += [f"alter {driven} ac = 1", f"ac lin 1 {PROBE_HZ} {PROBE_HZ}"]
        for name, source, sign in readings:
            lines += [f"let {name} = {'-' if sign < 0 else ''}imag(i({source})) / {omega}", f"print {name}"]
        previous = driven
    return "\n".join(lines)


def capacitance_deck(header, netlist, top, probe, point, lp):
    omega = 2 * math.pi * PROBE_HZ
    probes = probe_lines(omega)
    return f"""* mahogany-driver model characterisation, node capacitances and resistors
.include {header}
.include {netlist}
.include {ROOT}/bench/fixture.spice

{probe}
{FIXTURE.format(bias=BIAS_A, vref=VREF, lp=lp)}
{instance_lines(top)}

* FORCED NODES
* X, D, Y, INN and VOUT sit at their closed-loop operating point. Each
* probe in turn carries 1 V of AC, so the imaginary part of its current is
* the node's own capacitance to every other node, and that of a grounded
* probe the coupling between the two.
vforcex x 0 dc {point['vx']} ac 0
vforced d 0 dc {point['vd']} ac 0
vforcey y 0 dc {point['vy']} ac 0
vforceinn inn 0 dc {point['vinn']} ac 0
vforceout vout 0 dc {point['vout_op']} ac 0

* RESISTORS
xfeedbackcopy rvin rinn rvout ry 0 feedback_network
vrvin rvin 0 {VREF + RESISTOR_STEP}
vrinn rinn 0 {VREF}
vrvout rvout 0 {VREF - RESISTOR_STEP}
vry ry 0 {VREF}

.control
op
let r1 = {RESISTOR_STEP} / (-i(vrvin))
let r2 = {RESISTOR_STEP} / i(vrvout)
print r1
print r2
alter vin ac = 0
{probes}
.endc

.end
"""


# SIMULATION

def simulate(deck, name, folder):
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=600)
    except FileNotFoundError:
        raise MeasureError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past 600 s") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b|singular|timestep too small|no convergence|failed", line, re.I)]
    if result.returncode != 0 or failed:
        raise MeasureError(f"{name}: ngspice failed ({failed[0] if failed else f'exit {result.returncode}'}), see {log}")
    return log


def read_printed(path, names):
    """Values that ngspice printed as 'name = number', one line each."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    values = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found or found[1].lower() not in names:
            continue
        name = found[1].lower()
        if name in values:
            raise MeasureError(f"{path}: {name} is printed twice")
        try:
            value = float(found[2])
        except ValueError:
            raise MeasureError(f"{path}: {name} = {found[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return values


# MODEL

def model_response(params, limits, folder):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise MeasureError(f"{tool} is not installed")
    values = {
        "GAIN": params["gain"], "WO": params["wo"], "Q": params["q"], "Z": params["z"],
        "SR_RISE": params["slew_rise"], "SR_FALL": params["slew_fall"],
        "VOUT_MIN": limits[0], "VOUT_MAX": limits[1], "TAU_PD": params["tau_pd"],
    }
    command = ["iverilog", "-g2012", "-o", "bandwidth.vvp"]
    command += [f"-Pbandwidth_tb.{name}={value:.10e}" for name, value in values.items()]
    command += [str(ROOT / source) for source in MODEL_SOURCES]
    for step in (command, ["vvp", "-n", "bandwidth.vvp"]):
        result = subprocess.run(step, cwd=folder, capture_output=True, text=True, timeout=600)
        (folder / f"{step[0]}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise MeasureError(f"{step[0]} failed with exit {result.returncode}, see {folder / (step[0] + '.log')}")
    return read_tones(folder / "vvp.log")


def read_tones(path):
    """Frequencies and gains of the model's tone lines, 'tone FREQ_HZ GAIN PHASE_DEG'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    freqs, gains = [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0] != "tone":
            continue
        try:
            frequency, gain, _ = (float(word) for word in words[1:])
        except ValueError:
            raise MeasureError(f"{path}:{number}: garbled tone line '{line}'") from None
        if not all(math.isfinite(value) for value in (frequency, gain)) or frequency <= 0 or gain <= 0:
            raise MeasureError(f"{path}:{number}: tone line out of range '{line}'")
        freqs.append(frequency)
        gains.append(gain)
    if len(freqs) < 3:
        raise MeasureError(f"{path}: {len(freqs)} tones, too few for a bandwidth")
    return freqs, gains


def error_pct(model_hz, transistor_hz):
    if transistor_hz <= 0 or model_hz <= 0:
        raise MeasureError("a bandwidth is not positive")
    return abs(model_hz - transistor_hz) / transistor_hz * 100


# COMMAND

def low_power(environment):
    """The LP level of the run, 0 or 1, from SIGNOFF_LP.

    signoff sets SIGNOFF_LP only where a row's at (or a corner) names lp,
    so the full-power rows run without it. It then takes the decks' own
    default, lp = 0.
    """
    text = environment.get("SIGNOFF_LP")
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LP = {text!r} is not 0 or 1") from None
    if value not in (0, 1):
        raise MeasureError(f"SIGNOFF_LP = {text!r} is not 0 or 1")
    return int(value)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set; run this as a signoff command bench") from None
    lp = low_power(os.environ)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    try:
        cells = netlist.read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}") from None
    if not header.is_file():
        raise MeasureError(f"{header}: no such file")

    subckts = read_subckts(cells)
    subckts.update({name: body for name, body in read_subckts((ROOT / "spice/mahogany_driver.spice").read_text()).items()
                    if name == "mahogany_driver"})
    top = top_level(subckts, "opamp")
    devices = flatten(subckts, top)
    nets = {"inn": "inn", "inp": "vref_pin", "out": "vout", "vcb": "vcb", "vss": "0", "vdd": "vdd_pin"}
    role_paths, models, x, y, d = roles(devices, nets)
    if (x, y, d) != ("xamp.x", "y", "xamp.d"):
        raise MeasureError(f"X, Y and D are {x}, {y} and {d}, not the opamp's nets x, y and d")

    # closed loop
    points = operating_point(x, y, d, role_paths, models)
    log = simulate(loop_deck(header, netlist, top, points, lp), "loop", folder)
    point = read_printed(log, POINT + ("vout_high", "vout_low"))
    path = str(folder / "closed_loop.txt")
    table = read_table(path)
    transistor_hz, _ = closed_loop(frequencies(table, path), closed_loop_transfer(table, path), path)

    # passives and node capacitances
    probe_top = top_level(subckts, "opamp_probe")
    log = simulate(capacitance_deck(header, netlist, probe_top, probe_subckt(cells), point, lp), "capacitance", folder)
    point.update(read_printed(log, ("r1", "r2") + tuple(name for _, readings in PROBES for name, _, _ in readings)))
    cxo_read = point["cxo"]
    capacitances, clipped = node_capacitances(point)
    point.update(capacitances)
    for name, value in clipped.items():
        print(f"note: {name} read {value:.4g} F and is taken as zero", file=sys.stderr)

    params = parameters(point)
    freqs, gains = model_response(params, (point["vout_low"], point["vout_high"]), folder)
    model_hz, _ = closed_loop(freqs, gains, "vvp.log")

    figures = {
        "bw_error_pct": error_pct(model_hz, transistor_hz),
        "bw_model_mhz": model_hz / 1e6,
        "bw_transistor_mhz": transistor_hz / 1e6,
        "wo_mhz": params["wo"] / (2 * math.pi) / 1e6,
        "q": params["q"],
        "z_mhz": params["z"] / (2 * math.pi) / 1e6,
        "gbw_mhz": params["gbw"] / (2 * math.pi) / 1e6,
        "slew_rise_v_us": params["slew_rise"] / 1e6,
        "slew_fall_v_us": params["slew_fall"] / 1e6,
        "crossover_mhz": params["crossover"] / 1e6,
        "phase_margin_deg": params["phase_margin"],
        "wo_method_mhz": params["wo_method"] / (2 * math.pi) / 1e6,
        "q_method": params["q_method"],
        "pole_ratio": params["pole_ratio"],
        "gm1_us": point["gm1"] * 1e6,
        "gm3_us": point["gm3"] * 1e6,
        "gm6_us": point["gm6"] * 1e6,
        "gm9_us": point["gm9"] * 1e6,
        "i5_ua": point["i5"] * 1e6,
        "i7_ua": point["i7"] * 1e6,
        "i10_ua": point["i10"] * 1e6,
        "cc_pf": point["cc"] * 1e12,
        "cx_pf": point["cx"] * 1e12,
        "cxo_pf": point["cxo"] * 1e12,
        "cxo_read_pf": cxo_read * 1e12,
        "cd_pf": point["cd"] * 1e12,
        "cy_pf": point["cy"] * 1e12,
        "cinn_pf": point["cinn"] * 1e12,
        "cl_pf": point["cl"] * 1e12,
        "r1_kohm": point["r1"] / 1e3,
        "r2_kohm": point["r2"] / 1e3,
        "vout_min_v": point["vout_low"],
        "vout_max_v": point["vout_high"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, MethodError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
