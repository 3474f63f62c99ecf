#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import measure_spectrum  # noqa: E402
from datasheet import LOW_POWER, simple_table  # noqa: E402
from waveform import MeasureError  # noqa: E402

CONFIGURATION = (ROOT / "signoff" / "driver.limits.toml", ROOT / "signoff" / "driver.toml")
FIGURES = ("thd", "hd2", "hd3", "floor")


def corners(paths=CONFIGURATION):
    """Every [[corner]] of the configuration, the locked ones first."""
    names = []
    for path in paths:
        try:
            with open(path, "rb") as handle:
                document = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{path}: {error}") from None
        names += [corner["name"] for corner in document.get("corner", [])]
    if not names:
        raise MeasureError("the configuration has no [[corner]]")
    return names


def measure(folder, names, low_power=False):
    """Figures of every corner in one mode, read again from its tables; a missing corner fails."""
    figures = {}
    for name in names:
        corner_folder = os.path.join(folder, name + (LOW_POWER if low_power else ""))
        if not os.path.isdir(corner_folder):
            raise MeasureError(f"{corner_folder}: no such corner folder")
        figures[name] = measure_spectrum.distortion(corner_folder)
    return figures


def worst(figures, name):
    """Corner with the highest (worst) value of a figure, the first in order on a tie."""
    return max(figures, key=lambda corner: figures[corner][name])


def table(figures, source):
    head = ["Corner"] + [f"{figure.upper() if figure != 'floor' else 'Floor'} {tone}"
                         for tone in measure_spectrum.TONES for figure in FIGURES]
    rows = [[corner] + [f"{values[f'{figure}_{tone}_db']:.1f}" for tone in measure_spectrum.TONES
                        for figure in FIGURES]
            for corner, values in figures.items()]
    return simple_table(head, rows, source, generator="scripts/distortion_table.py") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Distortion figures of a run at every corner, as an RST table in dBc.")
    parser.add_argument("folder", nargs="?", metavar="BENCH_FOLDER",
                        help="folder of CORNER/ folders, such as build/distortion/spec/distortion")
    parser.add_argument("--corners", action="store_true", help="print the configuration's corners, comma-separated")
    parser.add_argument("--low-power", action="store_true", help="the runs with LP high")
    args = parser.parse_args(argv)
    try:
        names = corners()
        if args.corners:
            print(",".join(names))
            return 0
        if not args.folder:
            parser.error("give the bench folder")
        figures = measure(args.folder, names, args.low_power)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    mode = "with LP high " if args.low_power else ""
    sys.stdout.write(table(figures, f"the distortion runs {mode}in {args.folder}"))
    for tone in measure_spectrum.TONES:
        corner = worst(figures, f"thd_{tone}_db")
        frequency = measure_spectrum.TONES[tone] / 1e3
        print(f"worst THD {mode}at {frequency:g} kHz: {figures[corner][f'thd_{tone}_db']:.2f} dBc at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
