#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure_frequency  # noqa: E402
import measure_spectrum  # noqa: E402
import measure_time  # noqa: E402
from datasheet import LOW_POWER  # noqa: E402
from waveform import MeasureError, column, read_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BENCHES = ("ac", "loop", "settle", "function", "overload")
LEVEL = "0v9"  # output level of the ac and loop curves
FUNCTION_CORNER = "tt"
STEP_WINDOW = (0.25e-6, 1.0e-6)  # shown before and after the worst edge
OVERLOAD_WINDOW = (0.2e-6, 2.0e-6)  # shown before and after the slower return
OVERLOAD_ZOOM = 5.0  # mV each side of the reference in the lower panel
PLOTS = ("closed_loop", "loop_gain", "step", "function", "overload")  # from the whole run
SPECTRUM_TONE = "500k"
SPECTRUM_ORDERS = 10  # harmonics shown


# FOLDERS

def corner_folder(spec, bench, corner):
    bench_folder = os.path.join(spec, bench)
    if not os.path.isdir(bench_folder):
        raise MeasureError(f"{bench_folder}: no such bench folder")
    folder = os.path.join(bench_folder, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"{folder}: no such corner folder")
    return folder


# CLOSED LOOP

def closed_loop_curve(folder):
    path = os.path.join(folder, f"ac_{LEVEL}.txt")
    table = read_table(path)
    freqs = measure_frequency.frequencies(table, path)
    transfer = measure_frequency.closed_loop_transfer(table, path)
    gain = measure_frequency.decibels(transfer, path)
    bandwidth, _ = measure_frequency.closed_loop(freqs, transfer, path)
    return {
        "freqs": freqs,
        "gain_db": gain,
        "bandwidth_hz": bandwidth,
        "half_power_db": gain[0] - measure_frequency.HALF_POWER_DB,
    }


# LOOP GAIN

def loop_curve(folder):
    freqs, loop, path = measure_frequency.loop_curve(folder, LEVEL)
    phase_margin, gain_margin = measure_frequency.margins(freqs, loop, path)
    return {
        "freqs": freqs,
        "gain_db": measure_frequency.decibels(loop, path),
        "phase_deg": measure_frequency.unwrapped_degrees(loop),
        "phase_margin_deg": phase_margin,
        "gain_margin_db": gain_margin,
    }


# STEP

def worst_corner(figures):
    """Corner of the largest figure (the longest settling or recovery, the worst THD), the first in order on a tie."""
    if not figures:
        raise MeasureError("no figures to compare")
    return max(figures, key=figures.get)


def step_curve(folder, figures):
    """The slowest edge of a settle table that measure_time.settle gave figures for."""
    path = os.path.join(folder, "settle.txt")
    table = read_table(path)
    time = column(table, "time", path)
    vin = column(table, "v(vin_pin)", path)
    vout = column(table, "v(vout)", path)
    edges = measure_time.input_edges(time, vin)
    edge = edges[figures["settling_worst_edge"] - 1][0]

    before, after = STEP_WINDOW
    shown = [index for index, now in enumerate(time) if edge - before <= now <= edge + after]
    return {
        "time": [time[index] for index in shown],
        "vin": [vin[index] for index in shown],
        "vout": [vout[index] for index in shown],
        "edge_s": edge,
        "settling_ns": figures["settling_ns"],
    }


# SAMPLED FUNCTION

def function_curve(folder):
    path = os.path.join(folder, "function.txt")
    figures = measure_time.function(folder)
    table = read_table(path)
    vin = column(table, "v(vin_pin)", path)
    vref = column(table, "v(vref_pin)", path)
    return {
        "time": column(table, "time", path),
        "sample": column(table, "v(sample)", path),
        "ideal": [ref - 2 * (into - ref) for into, ref in zip(vin, vref)],
        "error_mv": figures["error_mv"],
    }


# OVERLOAD RECOVERY

RAIL_NAMES = {"high": "VDD", "low": "VSS"}  # rail of the clipped output


def overload_curve(folder):
    """The slower of the two returns to mid-scale in an overload table."""
    path = os.path.join(folder, "overload.txt")
    table = read_table(path)
    recoveries = measure_time.overload_recoveries(table, path)
    clip = max(measure_time.CLIPS, key=lambda name: recoveries[name]["recovery"])
    recovery = recoveries[clip]
    time = column(table, "time", path)
    vout = column(table, "v(vout)", path)

    edge = recovery["edge"]
    before, after = OVERLOAD_WINDOW
    shown = [index for index, now in enumerate(time) if edge - before <= now <= edge + after]
    return {
        "clip": clip,
        "time": [time[index] for index in shown],
        "vout": [vout[index] for index in shown],
        "error_mv": [(vout[index] - recovery["reference"]) * 1e3 for index in shown],
        "edge_s": edge,
        "reference_v": recovery["reference"],
        "recovery_ns": recovery["recovery"] * 1e9,
    }


# OUTPUT SPECTRUM

def distortion_corners(spec):
    """The five corners, then any other corner that the distortion bench ran at with LP low."""
    for corner in CORNERS:
        corner_folder(spec, "distortion", corner)
    others = sorted(name for name in os.listdir(os.path.join(spec, "distortion"))
                    if name not in CORNERS and not name.endswith(LOW_POWER)
                    and os.path.isdir(os.path.join(spec, "distortion", name)))
    return list(CORNERS) + others


def spectrum_curve(spec):
    """Output spectrum at the corner of the worst THD at 500 kHz, in dBc."""
    results = {corner: measure_spectrum.load(corner_folder(spec, "distortion", corner), SPECTRUM_TONE)
               for corner in distortion_corners(spec)}
    thd = {corner: result["thd_db"] for corner, result in results.items()}
    corner = worst_corner(thd)
    result = results[corner]
    fundamental = result["bins"][result["periods"]]
    shown = result["periods"] * SPECTRUM_ORDERS + result["periods"] // 2
    bins = result["bins"][1:shown + 1]
    resolution = measure_spectrum.TONES[SPECTRUM_TONE] / result["periods"]
    return {
        "corner": corner,
        "thd": thd,
        "freqs": [resolution * number for number in range(1, shown + 1)],
        "level_db": [measure_spectrum.decibels(max(value, 1e-20) / fundamental) for value in bins],
        "harmonic": [number % result["periods"] == 0 for number in range(1, shown + 1)],
        "thd_db": result["thd_db"],
        "hd2_db": result["hd2_db"],
        "hd3_db": result["hd3_db"],
        "floor_db": result["floor_db"],
        "periods": result["periods"],
    }


# ALL DATA

def closed_loop_data(spec):
    return {corner: closed_loop_curve(corner_folder(spec, "ac", corner)) for corner in CORNERS}


def loop_data(spec):
    return {corner: loop_curve(corner_folder(spec, "loop", corner)) for corner in CORNERS}


def step_data(spec):
    settle = {corner: measure_time.settle(corner_folder(spec, "settle", corner)) for corner in CORNERS}
    settling = {corner: figures["settling_ns"] for corner, figures in settle.items()}
    step_corner = worst_corner(settling)
    step = step_curve(corner_folder(spec, "settle", step_corner), settle[step_corner])
    return {"corner": step_corner, "settling": settling, **step}


def function_data(spec):
    return {"corner": FUNCTION_CORNER, **function_curve(corner_folder(spec, "function", FUNCTION_CORNER))}


def overload_data(spec):
    recovery = {
        corner: measure_time.overload(corner_folder(spec, "overload", corner))["recovery_ns"] for corner in CORNERS
    }
    overload_corner = worst_corner(recovery)
    return {"corner": overload_corner, "recovery": recovery,
            **overload_curve(corner_folder(spec, "overload", overload_corner))}


COLLECT = {
    "closed_loop": closed_loop_data,
    "loop_gain": loop_data,
    "step": step_data,
    "function": function_data,
    "overload": overload_data,
    "spectrum": spectrum_curve,
}


def collect(spec, names=PLOTS):
    if not os.path.isdir(spec):
        raise MeasureError(f"{spec}: no such folder")
    return {name: COLLECT[name](spec) for name in names}


# DRAWING

def figure(pyplot, run, rows=1):
    # 6.4 x 4 in at 100 dpi gives the 640 x 400 pixels of the doc pictures
    fig, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True, squeeze=False)
    fig.text(0.01, 0.01, f"Generated by scripts/datasheet_plots.py from {run}", fontsize=6, color="0.4")
    return fig, [row[0] for row in axes]


def draw_closed_loop(pyplot, data, run):
    fig, (axis,) = figure(pyplot, run)
    for corner, curve in data.items():
        line, = axis.semilogx([f / 1e6 for f in curve["freqs"]], curve["gain_db"],
                              label=f"{corner} ({curve['bandwidth_hz'] / 1e6:.1f} MHz)")
        axis.plot(curve["bandwidth_hz"] / 1e6, curve["half_power_db"], "o", color=line.get_color(), markersize=4)
    level = data["tt"]["half_power_db"]
    axis.axhline(level, color="0.3", linestyle="--", linewidth=0.8)
    axis.annotate("-3 dB", (1.5e-2, level), textcoords="offset points", xytext=(0, 3), fontsize=8)
    axis.set_xlim(1e-2, 1e3)
    axis.set_ylim(-30, 12)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("|VOUT/VIN| (dB)")
    axis.set_title(f"Closed-loop response, output at {LEVEL.replace('v', '.')} V", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    return fig


def draw_loop_gain(pyplot, data, run):
    fig, (magnitude, phase) = figure(pyplot, run, rows=2)
    for corner, curve in data.items():
        freqs = curve["freqs"]
        magnitude.semilogx(freqs, curve["gain_db"], linewidth=1,
                           label=f"{corner} (PM {curve['phase_margin_deg']:.1f} deg, "
                                 f"GM {curve['gain_margin_db']:.1f} dB)")
        phase.semilogx(freqs, curve["phase_deg"], linewidth=1)
    magnitude.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("Gain (dB)")
    magnitude.set_title(f"Loop gain, output at {LEVEL.replace('v', '.')} V", fontsize=10)
    magnitude.legend(fontsize=6, loc="lower left")
    magnitude.set_ylim(-80, 70)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_xlim(100, 1e9)
    phase.set_ylim(-270, 20)
    phase.set_yticks([-270, -180, -90, 0])
    for axis in (magnitude, phase):
        axis.grid(True, which="both", linewidth=0.3)
    return fig


def draw_step(pyplot, data, run):
    fig, (into, out) = figure(pyplot, run, rows=2)
    time = [(now - data["edge_s"]) * 1e9 for now in data["time"]]
    into.plot(time, data["vin"], color="tab:gray", linewidth=1)
    out.plot(time, data["vout"], color="tab:blue", linewidth=1)
    out.axvline(data["settling_ns"], color="tab:red", linestyle=":", linewidth=1)
    out.annotate(f"settled to 0.5 mV after {data['settling_ns']:.0f} ns", (data["settling_ns"], 0.5),
                 xycoords=("data", "axes fraction"), textcoords="offset points", xytext=(4, 0), fontsize=8)
    into.set_ylabel("VIN (V)")
    into.set_title(f"Slowest step, {data['corner']}", fontsize=10)
    out.set_ylabel("VOUT (V)")
    out.set_xlabel("Time from the input edge (ns)")
    for axis in (into, out):
        axis.grid(True, linewidth=0.3)
    return fig


def draw_function(pyplot, data, run):
    fig, (axis,) = figure(pyplot, run)
    time = [now * 1e6 for now in data["time"]]
    axis.plot(time, data["sample"], color="tab:blue", linewidth=1, label="V(sample)")
    axis.plot(time, data["ideal"], color="tab:orange", linestyle="--", linewidth=1,
              label="VREF - 2 (VIN - VREF)")
    axis.set_xlabel("Time (us)")
    axis.set_ylabel("Voltage (V)")
    axis.set_title(f"Sampled staircase at {data['corner']}, largest error {data['error_mv']:.2f} mV",
                   fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    return fig


def draw_overload(pyplot, data, run):
    fig, (out, error) = figure(pyplot, run, rows=2)
    time = [(now - data["edge_s"]) * 1e9 for now in data["time"]]
    out.plot(time, data["vout"], color="tab:blue", linewidth=1)
    error.plot(time, data["error_mv"], color="tab:blue", linewidth=1)
    for band in (-measure_time.SETTLE_BAND * 1e3, measure_time.SETTLE_BAND * 1e3):
        error.axhline(band, color="0.3", linestyle="--", linewidth=0.8)
    error.axvline(data["recovery_ns"], color="tab:red", linestyle=":", linewidth=1)
    error.annotate(f"within 0.5 mV after {data['recovery_ns']:.0f} ns", (data["recovery_ns"], 0.85),
                   xycoords=("data", "axes fraction"), textcoords="offset points", xytext=(4, 0), fontsize=8)
    out.set_ylabel("VOUT (V)")
    out.set_title(f"Slowest overload recovery, {data['corner']}, output clipped at {RAIL_NAMES[data['clip']]}",
                  fontsize=10)
    error.set_ylim(-OVERLOAD_ZOOM, OVERLOAD_ZOOM)
    error.set_ylabel(f"VOUT - {data['reference_v']:.4f} V (mV)", fontsize=8)
    error.set_xlabel("Time from the input's return to mid-scale (ns)")
    for axis in (out, error):
        axis.grid(True, linewidth=0.3)
    return fig


def draw_spectrum(pyplot, data, run):
    fig, (axis,) = figure(pyplot, run)
    bottom = -160  # dBc, below every harmonic and above the numerical floor
    freqs = [freq / 1e6 for freq in data["freqs"]]
    for freq, level, harmonic in zip(freqs, data["level_db"], data["harmonic"]):
        if level > bottom:
            axis.vlines(freq, bottom, level, color="tab:blue" if harmonic else "0.5", linewidth=1.5)
    for order in range(2, SPECTRUM_ORDERS + 1):
        index = order * data["periods"] - 1
        if data["level_db"][index] > bottom:
            axis.annotate(f"H{order}", (freqs[index], data["level_db"][index]), textcoords="offset points",
                          xytext=(0, 3), ha="center", fontsize=7)
    axis.text(0.98, 0.96, f"THD {data['thd_db']:.1f} dBc\nHD2 {data['hd2_db']:.1f} dBc\n"
                          f"HD3 {data['hd3_db']:.1f} dBc\nlargest other bin {data['floor_db']:.0f} dBc",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    axis.set_xlim(0, freqs[-1])
    axis.set_ylim(bottom, 10)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("VOUT (dBc)")
    axis.set_title(f"Output spectrum, 0.4 to 1.4 V sine at {measure_spectrum.TONES[SPECTRUM_TONE] / 1e3:.0f} kHz "
                   f"into 2 pF, {data['corner']}", fontsize=10)
    axis.grid(True, linewidth=0.3)
    return fig


DRAW = {
    "closed_loop": draw_closed_loop,
    "loop_gain": draw_loop_gain,
    "step": draw_step,
    "function": draw_function,
    "overload": draw_overload,
    "spectrum": draw_spectrum,
}


def write_plots(data, run, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Draw every picture to a scratch name first and rename them together at
    # the end, so a failure while drawing leaves the old set in place.
    written = []
    try:
        for name in data:
            fig = DRAW[name](pyplot, data[name], run)
            fig.tight_layout(rect=(0, 0.03, 1, 1))
            scratch = os.path.join(out, f".{name}.png.part")
            fig.savefig(scratch, format="png", dpi=100)
            pyplot.close(fig)
            written.append((scratch, os.path.join(out, f"{name}.png")))
    except BaseException:
        for scratch, _ in written:
            os.remove(scratch)
        raise
    for scratch, png in written:
        os.replace(scratch, png)
    return [png for _, png in written]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the BENCH/CORNER/ tables of a sign-off run.")
    parser.add_argument("spec", metavar="SPEC_FOLDER", help="folder of BENCH/CORNER/ folders, such as build/signoff/driver/spec")
    parser.add_argument("--run", required=True, help="the run that made the tables, printed under each plot")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files")
    parser.add_argument("--plot", action="append", choices=sorted(COLLECT), dest="plots",
                        help=f"draw only this plot (repeatable); the default is {', '.join(PLOTS)}")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run is empty")
    if not os.path.isdir(args.out):
        parser.error(f"{args.out}: no such folder")

    # Every table is read and checked before the first plot is drawn, so a
    # missing or broken table leaves doc/ as it was.
    try:
        data = collect(args.spec, args.plots or PLOTS)
    except MeasureError as error:
        print(f"error: {error}; no plot written", file=sys.stderr)
        return 1

    for png in write_plots(data, args.run.strip(), args.out):
        print(f"wrote {os.path.relpath(png)} ({os.path.getsize(png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
