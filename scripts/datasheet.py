#!/usr/bin/env python3
"""Datasheet tables, from the values.csv that a signoff run leaves in its spec folder."""

import argparse
import csv
import re
import sys
import tomllib

from crossings import RecordError, load_config, read_figures

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
MISSING = "missing"

# benches whose figures come from something other than the transistors
SOURCES = {
    "model": "model",
    "ctrl_sim": "logic simulation (Icarus)",
    "ctrl_flow": "routed layout (OpenROAD)",
}

LEVELS = [
    ("bp_v", "BP, common-source output (V)"),
    ("bn_v", "BN, follower output (V)"),
    ("outp_v", "OUTP pin, output common mode (V)"),
    ("outn_v", "OUTN pin, output common mode (V)"),
    ("x_v", "X, input stage output (V)"),
    ("supply_ma", "Supply current (mA)"),
]


class TableError(Exception):
    pass


# Reading

def read_values(path):
    """Figures by row and place, with the netlist each came from."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
                raise TableError(f"{path}: unexpected header {reader.fieldnames}")
            for number, record in enumerate(reader, start=2):
                try:
                    value = float(record["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}:{number}: not a number: {record['value']!r}") from None
                values.setdefault(record["row"], {})[record["where"]] = (value, record["netlist"])
    except OSError as error:
        raise TableError(f"{path}: {error}") from error
    if not values:
        raise TableError(f"{path}: no figures")
    return values


def locked_names(config_path):
    """Names of the rows that the configuration takes from its included files."""
    try:
        with open(config_path, "rb") as handle:
            includes = tomllib.load(handle).get("include", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{config_path}: {error}") from error
    if isinstance(includes, str):
        includes = [includes]
    names = set()
    for include in includes:
        names |= {row["name"] for row in load_config(include, "")[1]}
    return names


def drawn_cells(config_path):
    with open(config_path, "rb") as handle:
        cells = tomllib.load(handle).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


# Cells of the table

def limit_text(row, locked):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts)
    if row.get("stretch"):
        text += " (stretch)"
    if row["name"] not in locked:
        text += " (project)"
    return text


def number(value):
    return f"{value:#.3g}" if abs(value) < 100 else f"{value:.0f}"


def source(row, netlists, drawn):
    """What the figure was simulated on."""
    bench = row["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    # signoff calls a run "schematic" when any cell is, and the bias bank is never drawn
    if netlists == {"layout"}:
        return "extracted layout"
    if drawn and netlists <= {"schematic"}:
        return "extracted core, schematic bias"
    if not drawn and netlists <= {"schematic"}:
        return "schematic"
    raise TableError(f"{row['name']}: netlists {', '.join(sorted(netlists))} mixed")


def corner_cells(row, found):
    """One cell a corner, and the netlists behind them."""
    corners = row.get("corners", CORNERS)
    if found is None:
        return [MISSING if corner in corners else "" for corner in CORNERS], set()
    for corner in corners:
        if corner not in found:
            raise TableError(f"{row['name']}: no figure at {corner}")
    cells = []
    for corner in CORNERS:
        cells.append(number(found[corner][0]) if corner in found else "")
    return cells, {netlist for _, netlist in found.values()}


def sample_cells(row, found):
    """The worst sample at each corner that has samples."""
    if found is None:
        return [MISSING if corner == "tt" else "" for corner in CORNERS], set()
    by_corner = {}
    for where, (value, _) in found.items():
        match = re.fullmatch(r"(\S+) sample (\d+)", where)
        if not match:
            raise TableError(f"{row['name']}: {where!r} is not a sample")
        by_corner.setdefault(match.group(1), []).append(value)
    worst = min if "min" in row else max
    cells = []
    for corner in CORNERS:
        figures = by_corner.get(corner)
        cells.append(f"{number(worst(figures))} (worst of {len(figures)})" if figures else "")
    return cells, {netlist for _, netlist in found.values()}


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return lines


def corner_table(rows, values, locked, drawn):
    """Every row, a column a corner, with its limit, source and bench, and the rows missing."""
    body = []
    missing = []
    for row in rows:
        found = values.get(row["name"])
        if found is None:
            missing.append(row["name"])
        cells, netlists = (sample_cells if row.get("samples") else corner_cells)(row, found)
        unit = f" ({row['unit']})" if row.get("unit") else ""
        body.append([f"``{row['name']}``", f"{row['about']}{unit}", *cells, limit_text(row, locked),
                     source(row, netlists, drawn), row["figure"].split(".")[0]])
    header = ["Row", "Figure", *CORNERS, "Limit", "Source", "Bench"]
    return list_table(header, body), missing


def sample_ranges(rows, values):
    """Least and greatest figure of each row that has samples."""
    lines = []
    for row in rows:
        if row.get("samples") and row["name"] in values:
            figures = [value for value, _ in values[row["name"]].values()]
            lines.append(f"Row {row['name']} over {len(figures)} mismatch samples: "
                         f"{number(min(figures))} to {number(max(figures))}.")
    return lines


def level_table(log_path):
    """DC levels at each corner from the output of signoff sim op."""
    body = []
    figures = {corner: read_figures(log_path, "op", corner) for corner in CORNERS}
    for name, label in LEVELS:
        for corner in CORNERS:
            if name not in figures[corner]:
                raise TableError(f"{log_path}: no {name} at {corner}")
        body.append([label, *[f"{figures[corner][name]:.2f}" if name.endswith("_v")
                              else f"{figures[corner][name]:.1f}" for corner in CORNERS]])
    return list_table(["Level", *CORNERS], body)


def generated(run):
    return [f".. Generated by scripts/datasheet.py from the figures of ``{run}``, do not edit.", ""]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="signoff configuration with the rows")
    parser.add_argument("--values", required=True, help="spec/values.csv of its run")
    parser.add_argument("--run", required=True, help="the command that made the values, quoted in the file")
    parser.add_argument("--output", required=True)
    parser.add_argument("--op-log", help="output of signoff sim for bench op at the four corners")
    parser.add_argument("--op-run", help="the command that made the op log")
    parser.add_argument("--levels-output", help="table of the DC levels")
    args = parser.parse_args(argv)
    level_arguments = [args.op_log, args.op_run, args.levels_output]
    if any(level_arguments) and not all(level_arguments):
        parser.error("--op-log, --op-run and --levels-output go together")

    try:
        _, rows = load_config(args.config, "")
        locked = locked_names(args.config)
        drawn = drawn_cells(args.config)
        values = read_values(args.values)
        table, missing = corner_table(rows, values, locked, drawn)
        lines = generated(args.run) + table
        ranges = sample_ranges(rows, values)
        if ranges:
            lines += [""] + ranges
        levels = generated(args.op_run) + level_table(args.op_log) if args.op_log else None
    except (TableError, RecordError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    with open(args.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    if levels:
        with open(args.levels_output, "w") as handle:
            handle.write("\n".join(levels) + "\n")
    for name in missing:
        print(f"datasheet: no figure for row {name}, printed as missing", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
