#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from datasheet import DatasheetError, simple_table, splice  # noqa: E402
from results_table import TableError, corner_of, limit_text, margin, read_specification, read_values  # noqa: E402

CONFIGURATION = (ROOT / "signoff" / "driver.limits.toml", ROOT / "signoff" / "driver.toml")
SUFFIX = "_lp"
OWN_MODE_ROWS = ("mode_change",)  # toggles LP within its own run
DISTORTION_ROWS = ("thd_", "hd2_", "hd3_")  # tabled in doc/distortion.rst by make distortion
BEGIN = ".. BEGIN GENERATED LOW-POWER TABLES"
END = ".. END GENERATED LOW-POWER TABLES"


def low_power_rows(rows):
    return {name: row for name, row in rows.items()
            if (name.endswith(SUFFIX) or name in OWN_MODE_ROWS) and not name.startswith(DISTORTION_ROWS)}


def read_corner_values(paths, rows, roles):
    """Worst value of each low-power row at each corner, over its samples, from values.csv files.

    Every line is read and checked by results_table.read_values against the
    whole specification, rows and roles as read_specification gives them.
    """
    for path in paths:
        read_values(path, rows, roles)
    found = {}
    for name, row in low_power_rows(rows).items():
        by_corner = found[name] = {}
        for value, where in row["values"] + row["crossings"]:
            corner = corner_of(where)
            if corner not in by_corner or margin(row, value) < margin(row, by_corner[corner]):
                by_corner[corner] = value
        if missing := [corner for corner in roles if corner not in by_corner]:
            raise TableError(f"row {name} has no value at {', '.join(missing)}")
    return found


def worst_corner(row, by_corner):
    """Corner of the least margin, the first in order on a tie."""
    return min(by_corner, key=lambda corner: margin(row, by_corner[corner]))


def tables(rows, found, corners, source):
    names = list(rows)
    head = ["Corner"] + [f"{name.removesuffix(SUFFIX)} ({rows[name]['unit']})" for name in names]
    lines = [[corner] + [f"{found[name][corner]:.4g}" for name in names] for corner in corners]
    generator = "scripts/lowpower_table.py"
    values = simple_table(head, lines, source, generator=generator)

    summary = []
    for name in names:
        row = rows[name]
        corner = worst_corner(row, found[name])
        over = [place for place in corners if margin(row, found[name][place]) < 0]
        summary.append([name, limit_text(row), f"{found[name][corner]:.4g}", corner,
                        ", ".join(over) if over else "none", "stretch" if row["stretch"] else ""])
    worst = simple_table(["Row", "Limit", "Worst", "Corner", "Outside the limit at", "Kind"], summary, source,
                         generator=generator)
    return values + "\n\n" + worst + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Low-power rows of sim runs at every corner, as RST tables")
    parser.add_argument("values", nargs="+", type=Path, help="spec/values.csv of each run")
    parser.add_argument("--run", required=True, help="the runs, as they are to be named above the tables")
    parser.add_argument("--document", type=Path, help="document whose generated tables are replaced")
    args = parser.parse_args(argv)
    try:
        rows, roles = read_specification(CONFIGURATION)
        if not low_power_rows(rows):
            raise TableError("the configuration has no low-power row")
        found = read_corner_values(args.values, rows, roles)
        text = tables(low_power_rows(rows), found, list(roles), args.run)
        if args.document:
            splice(args.document, text.rstrip("\n"), BEGIN, END)
    except (TableError, DatasheetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
