#!/usr/bin/env python3
"""Crossings record: tables of the signoff sim runs that make crossings leaves in build/crossings."""

import argparse
import os
import re
import sys
import tomllib

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
DECK_SECTIONS = {
    "cornerMOSlv.lib": ("process", "mos_"),
    "cornerRES.lib": ("res", "res_"),
    "cornerCAP.lib": ("cap", "cap_"),
    "cornerHBT.lib": ("hbt", "hbt_"),
}
COMMAND = ("signoff sim {config} {bench} --corner {case} --out {runs}/{bench}/{case} -j 1"
           " > {runs}/{bench}/{case}.log")


class RecordError(Exception):
    pass


def load_config(path, root):
    """Corners and rows of a configuration, with its includes."""
    try:
        with open(os.path.join(root, path), "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    corners = []
    rows = []
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        more_corners, more_rows = load_config(include, root)
        corners += more_corners
        rows += more_rows
    return corners + config.get("corner", []), rows + config.get("spec", [])


# Reading one run

def read_figures(log_path, bench, case):
    """Figures of the bench's own line in the output of signoff sim."""
    prefix = f"{bench} {case}: "
    try:
        with open(log_path) as handle:
            lines = [line.rstrip("\n") for line in handle if line.startswith(prefix)]
    except OSError as error:
        raise RecordError(f"{log_path}: {error}") from error
    if len(lines) != 1:
        raise RecordError(f"{log_path}: {len(lines)} lines of figures for {bench} at {case}")

    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        name, equals, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            equals = ""
        if not equals or not name:
            raise RecordError(f"{log_path}: cannot read figure '{item}'")
    return figures


def read_table(table_path):
    """Rows of spec/table.md, keyed by their description."""
    try:
        with open(table_path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"{table_path}: {error}") from error

    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise RecordError(f"{table_path}: not a table line: {line}")
        # a cell may hold an escaped bar, as in |dB(OUTP) - dB(OUTN)|
        return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    if not lines or cells(lines[0]) != TABLE_HEADER:
        raise RecordError(f"{table_path}: unexpected header")
    rows = {}
    for line in lines[2:]:
        row = dict(zip(TABLE_HEADER, cells(line)))
        if len(row) != len(TABLE_HEADER) or not row["Status"]:
            raise RecordError(f"{table_path}: short row: {line}")
        rows[row["Row"]] = row
    return rows


def read_deck(deck_path):
    """Process, passives, supply and temperature that signoff wrote into a run deck."""
    found = {}
    try:
        with open(deck_path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise RecordError(f"{deck_path}: {error}") from error
    for line in lines:
        words = line.split()
        try:
            if len(words) == 3 and words[0].lower() == ".lib":
                key = DECK_SECTIONS.get(os.path.basename(words[1]))
                if key and words[2].startswith(key[1]):
                    found.setdefault(key[0], words[2][len(key[1]):])
            elif len(words) == 2 and words[0].lower() == ".temp":
                found.setdefault("temp", float(words[1]))
            elif len(words) == 2 and words[0].lower() == ".param" and words[1].startswith("vdd="):
                found.setdefault("vdd", float(words[1][4:]))
        except ValueError as error:
            raise RecordError(f"{deck_path}: {line.strip()}: {error}") from error
    missing = [key for key in ("process", "res", "cap", "hbt", "vdd", "temp") if key not in found]
    if missing:
        raise RecordError(f"{deck_path}: no {', '.join(missing)}")
    return found


def expected_setting(corner):
    return {
        "process": corner["process"],
        "res": corner.get("res", "typ"),
        "cap": corner.get("cap", "typ"),
        "hbt": corner.get("hbt", "typ"),
        "vdd": float(corner["vdd"]),
        "temp": float(corner["temp"]),
    }


# Record

def row_cell(row):
    """Figure and status of a row, and whether it counts as a miss."""
    status = row["Status"]
    stretch = "stretch" in status
    if status.startswith("met"):
        word = "met"
    elif status.startswith("missed"):
        word = "missed" if stretch else "**missed**"
    else:
        return f"**{status}**", not stretch
    sample = re.search(r"sample \d+", row["Where"])
    cell = f"{row['Worst']} {word}" + (f" ({sample.group(0)})" if sample else "")
    return cell, word == "**missed**"


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return lines + [""]


def build(config_path, runs, root, benches, cases):
    corners, rows = load_config(config_path, root)
    corner_by_name = {corner["name"]: corner for corner in corners}
    unknown = [case for case in cases if case not in corner_by_name]
    if unknown:
        raise RecordError(f"no corner named {', '.join(unknown)} in {config_path}")
    name_by_about = {row.get("about", row["name"]): row["name"] for row in rows}

    lines = [
        ".. Generated by scripts/crossings.py from the runs of make crossings, do not edit.",
        "",
        "Settings read back from the run decks",
        "-------------------------------------",
        "",
    ]
    settings = []
    misses = []
    sections = []
    for bench in benches:
        judged = {}
        figures = {}
        for case in cases:
            folder = os.path.join(runs, bench, case)
            run_folder = os.path.join(folder, "spec", bench, case)
            deck_path = os.path.join(run_folder, "run.sp")
            if not os.path.exists(deck_path):
                # a command bench gets the corner in header.spice instead of a deck
                deck_path = os.path.join(run_folder, "header.spice")
            deck = read_deck(deck_path)
            if deck != expected_setting(corner_by_name[case]):
                raise RecordError(f"{bench} at {case} ran with {deck}, "
                                  f"not {expected_setting(corner_by_name[case])}")
            if bench == benches[0]:
                settings.append([case, deck["process"], deck["res"], deck["cap"], deck["hbt"],
                                 f"{deck['vdd']:g}", f"{deck['temp']:g}"])
            figures[case] = read_figures(folder + ".log", bench, case)
            for about, row in read_table(os.path.join(folder, "spec", "table.md")).items():
                if about not in name_by_about:
                    raise RecordError(f"{folder}: no row described as '{about}'")
                name = name_by_about[about]
                limit = f"{row['Limit']} {row['Unit']}".strip()
                if "stretch" in row["Status"]:
                    limit += " (stretch)"
                judged.setdefault(name, {"limit": limit})
                judged[name][case], missed = row_cell(row)
                if missed:
                    misses.append(f"{name} at {case}: {row['Worst'] or row['Status']} "
                                  f"{row['Unit']}".strip())

        body = [[f"``{name}``", row["limit"]] + [row.get(case, "not judged") for case in cases]
                for name, row in judged.items()]
        shown = {row["figure"] for row in rows if row["name"] in judged}
        names = list(dict.fromkeys(name for case in cases for name in figures[case]
                                   if f"{bench}.{name}" not in shown))
        body += [[f"``{name}``", ""] + [f"{figures[case][name]:g}" if name in figures[case]
                                        else "none" for case in cases] for name in names]
        title = f"Bench {bench}"
        sections += [title, "-" * len(title), "", "Each case was made by::", "",
                     "   " + COMMAND.format(config=config_path, bench=bench, case="CASE",
                                             runs=runs), ""]
        sections += list_table(["Figure", "Limit"] + cases, body)

    lines += list_table(["Case", "Transistors", "Resistors", "cap_cmim", "HBT", "VDD (V)",
                         "Temperature (C)"], settings)
    return "\n".join(lines + sections), misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--root", default=".")
    parser.add_argument("--benches", required=True, nargs="+")
    parser.add_argument("--cases", required=True, nargs="+")
    arguments = parser.parse_args(argv)
    try:
        text, misses = build(arguments.config, arguments.runs, arguments.root,
                             arguments.benches, arguments.cases)
    except RecordError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    with open(arguments.output, "w") as handle:
        handle.write(text)
    for miss in misses:
        print(f"crossings: missed {miss}")
    print(f"crossings: {len(misses)} binding misses, record in {arguments.output}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
