#==============================================================================
# table.py   rows of signoff sim runs as an RST table
#==============================================================================

import argparse
import csv
import math
import sys
from pathlib import Path


COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(Exception):
    pass


#------------------------------------------------------------------------------
# values.csv reader
#------------------------------------------------------------------------------

def read_values(path):
    """Values of a run folder's values.csv as {row: {corner: [(value, unit, conditions)]}},
    a list because a row with a list of conditions holds a value for each."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error

    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path} does not start with the columns {','.join(COLUMNS)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path} line {number} has {len(line)} fields, not {len(COLUMNS)}")
        row, where, text, unit, _ = line
        words = where.split()
        if not row or not words:
            raise TableError(f"{path} line {number} has no row or no corner")
        try:
            value = float(text)
        except ValueError as error:
            raise TableError(f"{path} line {number} holds {text!r}, not a number") from error
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} holds a value that is not finite")
        corner, conditions = words[0], " ".join(words[1:])
        values.setdefault(row, {}).setdefault(corner, []).append((value, unit, conditions))
    return values


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------

def gather(build, name, wanted, corners):
    """Table lines (label, unit, values by corner) for each BENCH:ROW, and the gaps."""

    # signoff writes no value of a bench's rows once one of its runs fails,
    # so a missing row or corner is a gap in the table, reported as a failure.
    lines, missing = [], []
    for item in wanted:
        bench, _, row = item.partition(":")
        if not bench or not row:
            raise TableError(f"{item!r} is not BENCH:ROW")
        path = Path(build) / f"{name}.sim.{bench}" / "spec" / "values.csv"
        found = read_values(path).get(row, {})
        for corner in corners:
            if len(found.get(corner, [])) > 1:
                raise TableError(f"{path} holds more than one value of {row} at {corner}")
        found = {corner: entries[0] for corner, entries in found.items()}
        absent = [corner for corner in corners if corner not in found]
        if absent:
            missing.append(f"{path} has no value of {row} at {', '.join(absent)}")
        present = [found[corner] for corner in corners if corner in found]
        units = {unit for _, unit, _ in present}
        conditions = {condition for _, _, condition in present}
        if len(units) > 1 or len(conditions) > 1:
            raise TableError(f"{path} gives {row} in more than one unit or condition")
        condition = conditions.pop() if conditions else ""
        label = f"{row} ({condition})" if condition else row
        values = [found[corner][0] if corner in found else None for corner in corners]
        lines.append((label, units.pop() if units else "", values))
    return lines, missing


def list_table(lines, corners, title="Row"):
    cells = [[title, "Unit", *corners]]
    for label, unit, values in lines:
        cells.append([label, unit, *("no value" if value is None else f"{value:.4g}" for value in values)])
    text = [".. list-table::", "   :header-rows: 1", ""]
    for row in cells:
        text.append(f"   * - {row[0]}")
        text += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(text) + "\n"


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laiclamp.table",
                                     description="Print rows of signoff sim runs as an RST list-table.")
    parser.add_argument("name", help="configuration name, as in build/signoff/NAME.sim.BENCH")
    parser.add_argument("rows", nargs="+", metavar="BENCH:ROW")
    parser.add_argument("--corners", required=True, help="columns, with commas between them")
    parser.add_argument("--build", default="build/signoff", help="folder of the run folders")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        lines, missing = gather(arguments.build, arguments.name, arguments.rows, corners)
    except TableError as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    print(f".. Generated by python -m laiclamp.table from the signoff sim runs of {arguments.name}.")
    print()
    print(list_table(lines, corners), end="")
    for problem in missing:
        print(f"table: {problem}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
