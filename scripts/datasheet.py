#!/usr/bin/env python3
import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = ".. BEGIN GENERATED TABLE"
END = ".. END GENERATED TABLE"
EXTRACTED = "extracted"
MODEL = "model"
LOGS = ("post.log", "run.log", "command.log")
TYPICAL = "tt"

NONE = (None, None, False)

DISTORTION = tuple((f"{label}, {tone} kHz", "distortion", f"{name}_{tone}k_db", "dBc", EXTRACTED, (None, -62, True))
                   for tone in (100, 500)
                   for name, label in (("thd", "THD (harmonics 2 to 9)"), ("hd2", "HD2"), ("hd3", "HD3")))

# label, bench, figure, unit, netlist, limit (least, most, whether it is our own rather than the specification's)
FIGURES = (
    ("Closed-loop gain (10 mismatch samples a corner)", "gain", "gain", "V/V", EXTRACTED, (-2.02, -1.98, False)),
    ("Gain error against -2", "gain", "gain_error_pct", "%", EXTRACTED, (-1, 1, False)),
    ("-3 dB bandwidth (worst output level)", "ac", "bw_mhz", "MHz", EXTRACTED, (8, None, False)),
    ("Peaking", "ac", "peaking_db", "dB", EXTRACTED, (None, 1, False)),
    ("Phase margin", "loop", "phase_margin_deg", "deg", EXTRACTED, (45, None, False)),
    ("Gain margin", "loop", "gain_margin_db", "dB", EXTRACTED, (10, None, False)),
    ("Loop gain B·A0 (least output level)", "loop", "loop_gain", "V/V", EXTRACTED, NONE),
    ("Settling to 0.1 %, 0.9 to 1.4 V", "settle", "settling_edge1_ns", "ns", EXTRACTED, (None, 300, False)),
    ("Settling to 0.1 %, 1.4 to 0.9 V", "settle", "settling_edge2_ns", "ns", EXTRACTED, (None, 300, False)),
    ("Settling to 0.1 %, 0.9 to 0.4 V", "settle", "settling_edge3_ns", "ns", EXTRACTED, (None, 300, False)),
    ("Settling to 0.1 %, 0.4 to 0.9 V", "settle", "settling_edge4_ns", "ns", EXTRACTED, (None, 300, False)),
    ("Slew rate, rising", "model", "slew_rise_v_us", "V/us", MODEL, NONE),
    ("Slew rate, falling", "model", "slew_fall_v_us", "V/us", MODEL, NONE),
    ("Supply rejection at 1 MHz", "psrr", "psrr_db", "dB", EXTRACTED, (30, None, False)),
    ("Input offset, systematic", "loop", "offset_systematic_mv", "mV", EXTRACTED, NONE),
    ("Output noise, 1 Hz to 10 MHz (.noise estimate)", "noise", "noise_uvrms", "uVrms", EXTRACTED, (None, 350, False)),
    ("Supply current, on (VDD and IBIAS)", "supply", "idd_ua", "uA", EXTRACTED, (None, 300, False)),
    ("Supply current, power-down (VDD pin)", "powerdown", "idd_pd_ua", "uA", EXTRACTED, (None, 1, True)),
    ("Wake-up from PD release to 0.5 mV", "powerdown", "wakeup_ns", "ns", EXTRACTED, (None, 5000, True)),
    ("Overload recovery to 0.5 mV, from the clip at VDD", "overload", "recovery_high_clip_ns", "ns", EXTRACTED,
     (None, 1000, True)),
    ("Overload recovery to 0.5 mV, from the clip at VSS", "overload", "recovery_low_clip_ns", "ns", EXTRACTED,
     (None, 1000, True)),
    ("Output clipped at VDD, input at VSS", "overload", "vout_clip_high_v", "V", EXTRACTED, NONE),
    ("Output clipped at VSS, input at VDD", "overload", "vout_clip_low_v", "V", EXTRACTED, NONE),
    *DISTORTION,
    ("Output, least with the input overdriven", "model", "vout_min_v", "V", EXTRACTED, NONE),
    ("Output, most with the input overdriven", "model", "vout_max_v", "V", EXTRACTED, NONE),
    ("-3 dB bandwidth of the model", "model", "bw_model_mhz", "MHz", MODEL, (8, None, True)),
    ("Model against transistors, -3 dB bandwidth", "model", "bw_error_pct", "%", MODEL, (None, 10, False)),
    ("Closed-loop Q of the model's fit, 0.9 V out", "model", "q", "", MODEL, NONE),
)
# LP high: the same decks at lp = 1, at the eight corners of the low-power rows
FIGURES_LP = (
    ("Closed-loop gain (10 mismatch samples a corner)", "gain", "gain", "V/V", EXTRACTED, (-2.02, -1.98, True)),
    ("-3 dB bandwidth (worst output level)", "ac", "bw_mhz", "MHz", EXTRACTED, (6, None, True)),
    ("Peaking", "ac", "peaking_db", "dB", EXTRACTED, (None, 1, True)),
    ("Phase margin", "loop", "phase_margin_deg", "deg", EXTRACTED, (45, None, True)),
    ("Gain margin", "loop", "gain_margin_db", "dB", EXTRACTED, (10, None, True)),
    ("Loop gain B·A0 (least output level)", "loop", "loop_gain", "V/V", EXTRACTED, NONE),
    ("Settling to 0.1 %, worst of four 0.5 V edges", "settle", "settling_ns", "ns", EXTRACTED, (None, 600, True)),
    ("Slew rate, rising", "model", "slew_rise_v_us", "V/us", MODEL, NONE),
    ("Slew rate, falling", "model", "slew_fall_v_us", "V/us", MODEL, NONE),
    ("Supply rejection at 1 MHz", "psrr", "psrr_db", "dB", EXTRACTED, (30, None, True)),
    ("Output noise, 1 Hz to 10 MHz (.noise estimate)", "noise", "noise_uvrms", "uVrms", EXTRACTED, (None, 350, True)),
    ("Supply current, on (VDD and IBIAS)", "supply", "idd_ua", "uA", EXTRACTED, (None, 100, True)),
    ("Sampled error at 500 kS/s, 600 ns tracking", "function", "error_mv", "mV", EXTRACTED, (None, 10, True)),
    ("Overload recovery to 0.5 mV, from the clip at VDD", "overload", "recovery_high_clip_ns", "ns", EXTRACTED,
     (None, 1000, True)),
    ("Overload recovery to 0.5 mV, from the clip at VSS", "overload", "recovery_low_clip_ns", "ns", EXTRACTED,
     (None, 1000, True)),
    *DISTORTION,
    ("Model against transistors, -3 dB bandwidth", "model", "bw_error_pct", "%", MODEL, (None, 10, True)),
    ("Closed-loop Q of the model's fit, 0.9 V out", "model", "q", "", MODEL, NONE),
)
# the mode change toggles LP within one run, so its runs carry no mode
FIGURES_MODE_CHANGE = (
    ("Recovery to 0.5 mV after an LP edge", "modechange", "recovery_ns", "ns", EXTRACTED, (None, 5000, True)),
    ("Largest output excursion after an LP edge", "modechange", "excursion_mv", "mV", EXTRACTED, NONE),
)
# the rows of the locked limits that are judged on the whole drawn IP
WHOLE_IP = "whole IP"
FIGURES_IP = (
    ("-3 dB bandwidth, whole IP (worst output level)", "ac", "bw_mhz", "MHz", WHOLE_IP, (8, None, False)),
    ("Peaking, whole IP", "ac", "peaking_db", "dB", WHOLE_IP, (None, 1, False)),
    ("Supply rejection at 1 MHz, whole IP", "psrr", "psrr_db", "dB", WHOLE_IP, (30, None, False)),
)
LEAF_CELLS = ("bias_network", "opamp", "feedback_network")
TOP_CELL = "mahogany_driver"
LP_BEGIN = ".. BEGIN GENERATED LOW-POWER TABLE"
LP_END = ".. END GENERATED LOW-POWER TABLE"
PINS_BEGIN = ".. BEGIN GENERATED PINS"
PINS_END = ".. END GENERATED PINS"

# figures whose least and largest values are printed with their corners
WITH_CORNERS = ("q",)
LOW_POWER = "_lp_1"  # run folder suffix of the runs with LP high
RUN = re.compile(rf"^(?P<corner>\w+?)(?P<low_power>{LOW_POWER})?(?:_sample_\d+)?$")


class DatasheetError(Exception):
    pass


# RUN OUTPUTS

def printed(folder):
    """Figures that a run's logs print as 'name = number'."""
    values = {}
    found = False
    for name in LOGS:
        path = folder / name
        if not path.is_file():
            continue
        found = True
        for line in path.read_text(errors="replace").splitlines():
            match = re.fullmatch(r"\s*([a-z]\w*) = (\S+)\s*", line)
            if not match:
                continue
            try:
                value = float(match[2])
            except ValueError:
                continue
            if math.isfinite(value):
                values.setdefault(match[1], value)
    if not found:
        raise DatasheetError(f"{folder}: no log of a run")
    return values


def collect(spec, bench, figure, low_power=False):
    """Values of one figure by corner, over the run folders of the bench in one mode.

    A run with LP high is named CORNER_lp_1, and a mismatch sample adds
    _sample_N.
    """
    by_corner = {}
    folder = spec / bench
    runs = sorted(folder.iterdir()) if folder.is_dir() else []
    for run in runs:
        if not run.is_dir():
            continue
        match = RUN.match(run.name)
        if not match:
            raise DatasheetError(f"{run}: not a run folder name (CORNER, then _lp_1 and _sample_N if any)")
        if bool(match["low_power"]) != low_power:
            continue
        values = printed(run)
        name = "gain" if figure == "gain_error_pct" else figure
        if name not in values:
            raise DatasheetError(f"{run}: the bench printed no {name}")
        value = values[name]
        if figure == "gain_error_pct":
            value = (abs(value) - 2) / 2 * 100
        by_corner.setdefault(match["corner"], []).append(value)
    if not by_corner:
        raise DatasheetError(f"no run of bench {bench} {'with LP high ' if low_power else ''}in {spec}")
    return by_corner


def summary(by_corner):
    """Least, typical and largest value, and the corners of the two extremes."""
    every = [(value, corner) for corner, values in by_corner.items() for value in values]
    least = min(every, key=lambda pair: (pair[0], pair[1]))
    most = max(every, key=lambda pair: (pair[0], pair[1]))
    typical = statistics.fmean(by_corner[TYPICAL]) if TYPICAL in by_corner else None
    return least, typical, most, len(by_corner)


def offset_sigma(values_csv):
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"{values_csv}: {error.strerror}") from None
    for row in rows:
        if row.get("row") == "offset" and "sigma" in row.get("where", ""):
            try:
                return float(row["value"]), row["where"]
            except ValueError:
                raise DatasheetError(f"{values_csv}: offset value {row['value']!r} is not a number") from None
    raise DatasheetError(f"{values_csv}: no offset sigma")


def layout(report_path, cells):
    """Summed area of the cells and the status of DRC and LVS, from a run's report.json."""
    try:
        report = json.loads(Path(report_path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{report_path}: {error}") from None
    figures, checks = report.get("figures", {}), report.get("checks", {})
    try:
        area = sum(figures[f"{cell}.area_um2"] for cell in cells)
        status = {check: checks[check]["status"] for check in ("drc", "lvs")}
    except KeyError as error:
        raise DatasheetError(f"{report_path}: no {error.args[0]}") from None
    return area, status


# TABLE

def limit_text(limit):
    least, most, own = limit
    if least is not None and most is not None:
        text = f"{least:g} to {most:g}"
    elif least is not None:
        text = f"at least {least:g}"
    elif most is not None:
        text = f"at most {most:g}"
    else:
        return ""
    return f"{text} (own)" if own else text


def status(limit, least, most):
    """Whether every value over the corners meets the limit."""
    low, high, _ = limit
    if low is None and high is None:
        return ""
    if (low is not None and least < low) or (high is not None and most > high):
        return "unmet, see signoff/pending"
    return "met"


def number(value):
    if value is None:
        return ""
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def extremes(figure, least, most):
    """Min and Max cells of a figure, with their corners where the figure asks for them."""
    low, high = number(least[0]), number(most[0])
    if figure in WITH_CORNERS:
        return f"{low} ({least[1]})", f"{high} ({most[1]})"
    return low, high


def figure_lines(spec, figures, low_power=False):
    lines = []
    for label, bench, figure, unit, netlist, limit in figures:
        least, typical, most, corners = summary(collect(spec, bench, figure, low_power))
        low, high = extremes(figure, least, most)
        lines.append((label, low, number(typical), high, unit, netlist,
                      f"{corners} corners" if corners > 1 else least[1], limit_text(limit),
                      status(limit, least[0], most[0])))
    return lines


def table(spec, values_csv, core_report, ip_spec, ip_report):
    lines = figure_lines(spec, FIGURES) + figure_lines(ip_spec, FIGURES_IP)

    sigma, where = offset_sigma(values_csv)
    offset_limit = (None, 4, False)
    lines.append(("Input offset, sigma (30 mismatch samples)", "", number(sigma), "", "mV", EXTRACTED,
                  where.split(",")[0], limit_text(offset_limit), status(offset_limit, sigma, sigma)))
    for name, report, cells in (("the three leaf cells", core_report, LEAF_CELLS),
                                ("the whole IP", ip_report, (TOP_CELL,))):
        area, checks = layout(report, cells)
        lines.append((f"Area of {name}", "", number(area), "", "um2", "layout", "", "", ""))
        for check in ("drc", "lvs"):
            result = "met" if checks[check] == "pass" else "unmet, see signoff/pending"
            lines.append((f"{check.upper()} of {name}", "", checks[check], "", "", "layout", "", "clean", result))
    return lines


def table_lp(spec):
    return figure_lines(spec, FIGURES_LP, low_power=True) + figure_lines(spec, FIGURES_MODE_CHANGE)


# PINS

def lef_pins(path):
    """[(pin, edge, layer, position, width)] of a LEF macro: the edge that each pin's shape meets, and the
    centre and width of that shape along the edge, in um from the cell's lower left corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    origin = re.search(r"^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;", text, re.MULTILINE)
    try:
        width, height = float(size[1]), float(size[2])
        shift = (float(origin[1]), float(origin[2])) if origin else (0.0, 0.0)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: no readable SIZE or ORIGIN") from None

    pins = []
    for name, body in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        found = []
        layer = None
        for line in body.splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                try:
                    left, bottom, right, top = (float(word) for word in words[1:5])
                except ValueError:
                    raise DatasheetError(f"{path}: pin {name} has a garbled RECT: {line.strip()}") from None
                if len(words) != 5 or layer is None:
                    raise DatasheetError(f"{path}: pin {name} has a garbled RECT: {line.strip()}")
                left, right = left + shift[0], right + shift[0]
                bottom, top = bottom + shift[1], top + shift[1]
                edges = [edge for edge, meets in (("left", left <= 0), ("right", right >= width),
                                                  ("bottom", bottom <= 0), ("top", top >= height)) if meets]
                for edge in edges:
                    along = (bottom, top) if edge in ("left", "right") else (left, right)
                    found.append((name, edge, layer, (along[0] + along[1]) / 2, along[1] - along[0]))
        if len(found) != 1:
            raise DatasheetError(f"{path}: pin {name} meets {len(found)} cell edges, not one")
        pins.append(found[0])
    if not pins:
        raise DatasheetError(f"{path}: no PIN")
    return pins


def simple_table(header, lines, source, generator="scripts/datasheet.py"):
    """An RST simple table, headed by a comment that names its generator and source."""
    rows = [header] + [tuple(str(cell) for cell in line) for line in lines]
    widths = [max(len(row[column]) for row in rows) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    text = [f".. Generated by {generator} from {source}. Do not edit by hand.", "", rule,
            " ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    text.append(rule)
    return "\n".join(text)


def render_pins(pins, source):
    lines = [(name, edge, layer, f"{position:.3f}", f"{width:.3f}") for name, edge, layer, position, width in pins]
    return simple_table(("Pin", "Edge", "Layer", "Position (um)", "Width (um)"), lines, source)


def render(lines, run):
    return simple_table(("Figure", "Min", "Typ", "Max", "Unit", "Netlist", "Over", "Limit", "Status"), lines, run)


def splice(document, generated, begin=BEGIN, end=END):
    text = document.read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetError(f"{document}: needs one '{begin}' line and one '{end}' line after it")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    document.write_text(f"{head}{begin}\n\n{generated}\n\n{end}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet table from the outputs of the sign-off runs")
    parser.add_argument("--spec", type=Path, required=True, help="spec folder of the driver's run")
    parser.add_argument("--core", type=Path, required=True, help="report.json of the core run")
    parser.add_argument("--ip", type=Path, required=True, help="folder of the whole IP's run")
    parser.add_argument("--lef", type=Path, default=ROOT / "lef" / f"{TOP_CELL}.lef", help="LEF of the top cell")
    parser.add_argument("--run", required=True, help="the runs, named as they were made")
    parser.add_argument("--document", type=Path, help="document whose generated table is replaced")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run is empty")
    try:
        for folder in (args.spec, args.ip / "spec"):
            if not folder.is_dir():
                raise DatasheetError(f"{folder}: no such folder")
        generated = render(table(args.spec, args.spec / "values.csv", args.core, args.ip / "spec",
                                 args.ip / "report.json"), args.run)
        generated_lp = render(table_lp(args.spec), args.run)
        pins = render_pins(lef_pins(args.lef), args.lef.relative_to(ROOT) if args.lef.is_relative_to(ROOT)
                           else args.lef)
        if args.document:
            splice(args.document, generated)
            splice(args.document, generated_lp, LP_BEGIN, LP_END)
            splice(args.document, pins, PINS_BEGIN, PINS_END)
        else:
            print(generated)
            print()
            print(generated_lp)
            print()
            print(pins)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
