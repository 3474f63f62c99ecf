"""Reading of the tables that the benches write with ngspice's wrdata."""

import math
import sys


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector fills two columns under the same name; it comes back as
    a list of complex numbers, a real one as a list of floats.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(row)

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[name] = [row[index] for row in rows]
            index += 1
    return columns


def column(table, name, path="table"):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"{path}: no column {name}") from None


def report(values):
    """Print figures as name = value, the form that the sign-off reads."""
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def main(measures, argv):
    """Run one named measure on the run folder given by SIGNOFF_DIR or the second argument."""
    import os

    if len(argv) < 2 or argv[1] not in measures:
        print(f"usage: {argv[0]} {{{','.join(measures)}}} [RUN_FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: no run folder (set SIGNOFF_DIR or pass one)", file=sys.stderr)
        return 2
    try:
        report(measures[argv[1]](folder))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
