#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
UNITS = {"_mv": ("mV", "uV", 1e3), "_ns": ("ns", "ns", 1.0)}  # figure unit, difference unit, scale


class ComparisonError(Exception):
    pass


# READING

def read_figures(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ComparisonError(f"{path}: {error.strerror}") from None

    figures = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ComparisonError(f"{path}:{number}: not a figure line: '{line.strip()}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ComparisonError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise ComparisonError(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise ComparisonError(f"{path}:{number}: {name} appears twice")
        figures[name] = value
    if not figures:
        raise ComparisonError(f"{path}: no figures")
    return figures


def read_run(folder, bench):
    """Figures of every corner of one signoff sim run, from spec/BENCH/CORNER/post.log."""
    bench_folder = Path(folder) / "spec" / bench
    if not bench_folder.is_dir():
        raise ComparisonError(f"{bench_folder}: no such folder")
    corners = sorted(path.name for path in bench_folder.iterdir() if path.is_dir())
    if not corners:
        raise ComparisonError(f"{bench_folder}: no corner folders")
    return {corner: read_figures(bench_folder / corner / "post.log") for corner in corners}


# COMPARISON

def unit_of(figure):
    for suffix, unit in UNITS.items():
        if figure.endswith(suffix):
            return unit
    return None


def largest_differences(reference, other, label):
    """For each figure, the largest magnitude of other minus reference and its corner."""
    if set(other) != set(reference):
        missing = sorted(set(reference) ^ set(other))
        raise ComparisonError(f"{label}: corners differ from the reference run ({', '.join(missing)})")

    found = {}
    for corner in reference:
        if set(other[corner]) != set(reference[corner]):
            missing = sorted(set(reference[corner]) ^ set(other[corner]))
            raise ComparisonError(f"{label}, {corner}: figures differ from the reference run ({', '.join(missing)})")
        for figure, value in reference[corner].items():
            difference = abs(other[corner][figure] - value)
            if figure not in found or difference > found[figure][0]:
                found[figure] = (difference, corner)
    return found


def changed_corners(reference, other):
    return {
        figure: sum(1 for corner in reference if other[corner][figure] != reference[corner][figure])
        for figure in next(iter(reference.values()))
    }


# TABLE

def cell(text):
    return f"     - {text}"


def table(bench, reference, compared):
    """An RST list-table: each figure's range in the reference run and its largest difference in the others."""
    figures = list(next(iter(reference.values())))
    for corner, values in reference.items():
        if list(values) != figures:
            raise ComparisonError(f"reference, {corner}: figures differ from the other corners")

    found = {label: largest_differences(reference, run, label) for label, run in compared}
    changed = {label: changed_corners(reference, run) for label, run in compared}

    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {bench} figure", cell("Today")]
    lines += [cell(f"{label}, largest difference") for label, _ in compared]
    for figure in figures:
        values = [reference[corner][figure] for corner in reference]
        unit = unit_of(figure)
        lines.append(f"   * - {figure}")
        if unit:
            figure_unit, difference_unit, scale = unit
            lines.append(cell(f"{min(values):.5g} to {max(values):.5g} {figure_unit}"))
            for label, _ in compared:
                difference, corner = found[label][figure]
                where = f" ({corner})" if difference else ""
                lines.append(cell(f"{difference * scale:.3g} {difference_unit}{where}"))
        else:
            lines.append(cell(f"{min(values):g} to {max(values):g}"))
            for label, _ in compared:
                count = changed[label][figure]
                if not count:
                    lines.append(cell("same at every corner"))
                else:
                    lines.append(cell(f"differs at {count} corner{'s' if count > 1 else ''}"))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Compare the figures of signoff sim runs of one bench with a reference run.")
    parser.add_argument("bench", help="bench name, as in spec/BENCH/ under each run folder")
    parser.add_argument("reference", help="run folder of today's deck")
    parser.add_argument("compared", nargs="+", metavar="LABEL=FOLDER", help="run folders to compare, with their column labels")
    arguments = parser.parse_args(argv[1:])

    try:
        reference = read_run(arguments.reference, arguments.bench)
        compared = []
        for entry in arguments.compared:
            label, separator, folder = entry.partition("=")
            if not separator or not label or not folder:
                raise ComparisonError(f"'{entry}' is not LABEL=FOLDER")
            compared.append((label, read_run(folder, arguments.bench)))
        print(table(arguments.bench, reference, compared))
    except ComparisonError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
