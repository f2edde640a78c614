"""Datasheet figure tables, one per sign-off run, from the run's values.csv."""

import argparse
import csv
import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

PROJECT = Path(__file__).resolve().parent.parent
CONFIG = PROJECT / "signoff" / "tilref.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "ff_lowv", "ff_hot_lowr")
TWIN_SUFFIX = "_corners"
HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_RUN = "not run"
NOT_HELD = "n/a"
DIGITS = 3
CONDITION_UNITS = {"temp": "C", "vdd": "V"}

WHERE = re.compile(
    r"^(?P<corner>[a-z0-9_]+)(?: [a-z_]+=\S+)*"
    r"(?: sample (?P<sample>\d+)|, (?P<statistic>[a-z/0-9]+) of (?P<count>\d+) samples)?$")


class TableError(Exception):
    pass


def condition(key, value):
    values = value if isinstance(value, list) else [value]
    unit = CONDITION_UNITS.get(key)
    text = " and ".join(f"{item:g}" if isinstance(item, (int, float)) else str(item) for item in values)
    return f"{text} {unit}" if unit else f"{key} {text}"


class Row:
    def __init__(self, entry, own):
        self.name = entry["name"]
        self.low = entry.get("min")
        self.high = entry.get("max")
        self.unit = entry.get("unit", "")
        self.samples = entry.get("samples", 0)
        self.statistic = entry.get("statistic")
        self.stretch = entry.get("stretch", False)
        self.own = own
        self.condition = ", ".join(
            condition(key, value) for key, value in entry.get("at", {}).items())
        if "corners" in entry:
            self.corners = list(entry["corners"])
        elif self.samples:
            self.corners = ["tt"]
        else:
            self.corners = list(CORNERS)
        self.limit = self.limit_text()

    def limit_text(self):
        if self.low is not None and self.high is not None:
            text = f"{self.low:g} to {self.high:g}"
        elif self.high is not None:
            text = f"at most {self.high:g}"
        elif self.low is not None:
            text = f"at least {self.low:g}"
        else:
            raise TableError(f"row {self.name} has no limit")
        if self.statistic:
            text = f"{self.statistic} {text}"
        if self.stretch:
            text += " (stretch)"
        return text


def load_rows(config=CONFIG):
    """Rows of the specification, then our own, each with its corners."""
    try:
        with open(config, "rb") as handle:
            own = tomllib.load(handle)
        with open(PROJECT / own["include"], "rb") as handle:
            specification = tomllib.load(handle)
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read the configuration: {error}") from None

    rows = [Row(entry, False) for entry in specification.get("spec", [])]
    rows += [Row(entry, True) for entry in own.get("spec", [])]
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError("the configurations name a row twice")
    return rows


def merge_twins(rows):
    """Pairs of (row, twin or None), a twin holding the same limit at the other corners."""
    by_name = {row.name: row for row in rows}
    twins = {}
    for row in rows:
        base = by_name.get(row.name.removesuffix(TWIN_SUFFIX))
        if not row.name.endswith(TWIN_SUFFIX) or base is None:
            continue
        if (row.low, row.high, row.unit) != (base.low, base.high, base.unit):
            raise TableError(f"{row.name} does not hold the limit of {base.name}")
        if set(row.corners) & set(base.corners):
            raise TableError(f"{row.name} repeats a corner of {base.name}")
        twins[base.name] = row

    twin_names = {twin.name for twin in twins.values()}
    return [(row, twins.get(row.name)) for row in rows if row.name not in twin_names]


def read_values(path, rows):
    """Values of each row by corner, checked against the rows' names and units."""
    by_name = {row.name: row for row in rows}
    values = {}
    seen = set()
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path} does not begin with the header {','.join(HEADER)}")

    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise TableError(f"{path} line {number} is garbled: {','.join(fields)!r}")
        name, where, text, unit, netlist = fields
        match = WHERE.match(where)
        if not match or match["corner"] not in CORNERS or not netlist:
            raise TableError(f"{path} line {number} is garbled: {','.join(fields)!r}")
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path} line {number} has the value {text!r}") from None
        if not math.isfinite(value):
            raise TableError(f"{path} line {number} has the value {text!r}")
        row = by_name.get(name)
        if row is None:
            raise TableError(f"{path} line {number} names {name}, a row of no configuration")
        if unit != row.unit:
            raise TableError(f"{path} line {number} gives {name} in {unit!r}, not {row.unit!r}")
        if match["statistic"] != row.statistic or (row.statistic and match["sample"]):
            raise TableError(f"{path} line {number} does not give {name} as its configuration does")
        if match["corner"] not in row.corners:
            raise TableError(f"{path} line {number} gives {name} at {match['corner']}, "
                             "a corner that its configuration does not name")
        if (name, where) in seen:
            raise TableError(f"{path} line {number} repeats {name} at {where}")
        seen.add((name, where))

        entry = values.setdefault(name, {}).setdefault(match["corner"], {"values": [], "samples": 0})
        entry["values"].append(value)
        if match["sample"]:
            entry["samples"] += 1
        elif match["count"]:
            entry["samples"] += int(match["count"])
    return values


def number(value):
    if value == 0:
        return "0"
    decimals = max(0, DIGITS - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def span(values):
    low, high = number(min(values)), number(max(values))
    return low if low == high else f"{low} to {high}"


def cell(row, corner, values):
    if corner not in row.corners:
        return NOT_HELD

    entry = values.get(row.name, {}).get(corner)
    if entry is None:
        return NOT_RUN
    text = span(entry["values"])
    if row.samples and entry["samples"] != row.samples:
        text += f" ({entry['samples']} of {row.samples} samples)"
    return text


def table_lines(rows, values):
    lines = []
    for row, twin in merge_twins(rows):
        cells = []
        for corner in CORNERS:
            holder = twin if twin is not None and corner in twin.corners else row
            cells.append(cell(holder, corner, values))
        lines.append((row, cells))
    return lines


def render(runs, command):
    out = [f".. Generated by {command}, not written by hand.", ""]
    for label, lines in runs:
        out += [f".. list-table:: {label}", "   :header-rows: 1", "",
                "   * - Row", "     - Unit", "     - Limit"]
        out += [f"     - {corner}" for corner in CORNERS]
        for row, cells in lines:
            out.append(f"   * - {row.name} ({row.condition})" if row.condition else f"   * - {row.name}")
            out.append(f"     - {row.unit}")
            out.append(f"     - {row.limit}")
            out += [f"     - {text}" for text in cells]
        out.append("")

    own = [row.name for row, _ in runs[0][1] if row.own]
    out.append(
        "At tt, a row with mismatch samples gives the range over its samples, and a "
        "statistic row gives its statistic over them. Every other corner is one "
        "simulation. A twin row named with _corners holds the same limit at the other "
        "corners and is shown on the line of its row. "
        f'"{NOT_HELD}" marks a corner at which a row is not held, and "{NOT_RUN}" '
        "a corner that the run did not simulate.")
    if own:
        out += ["", f"The last {len(own)} rows, from {own[0]} on, are our own."]
    return "\n".join(out) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m tilref.datasheet_tables")
    parser.add_argument("--run", nargs=2, action="append", metavar=("VALUES_CSV", "LABEL"),
                        required=True, help="a run's values.csv and the label of its table")
    parser.add_argument("--out", default="doc/datasheet_rows.rst")
    args = parser.parse_args(argv)
    if len(args.run) > 2:
        parser.error("give one or two runs")
    if not all(label.strip() for _, label in args.run):
        parser.error("every run needs a label that names it")

    command = shlex.join(["python3", "-m", "tilref.datasheet_tables"] + argv)
    try:
        rows = load_rows()
        runs = []
        for path, label in args.run:
            runs.append((label, table_lines(rows, read_values(Path(path), rows))))
        Path(args.out).write_text(render(runs, command))
    except (TableError, OSError) as error:
        print(f"tilref.datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
