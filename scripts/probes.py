#!/usr/bin/env python3
"""Figures of the signoff sim runs that make probes leaves in its run folder, checked and tabled."""

import argparse
import glob
import os
import re
import sys

COMMAND = ("signoff sim CONFIG {benches} --corner CASE --at probes=1 --samples 0"
           " --out {runs}/CASE > {runs}/CASE.log")
BENCH_LINE = re.compile(r"^(\S+) (\S+)((?: \S+=\S+)*)( mismatch)?: (.*)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]*)")
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


def read_status(path):
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise RunError(f"{path}: {error}") from error
    if not re.fullmatch(r"\d+", text):
        raise RunError(f"{path}: not an exit status: {text!r}")
    return int(text)


def pairs(text, where):
    """name=value items of a figure line, values kept as printed."""
    figures = {}
    for item in text.split(", "):
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            raise RunError(f"{where}: cannot read figure '{item}'")
        figures[name] = value
    return figures


def read_log(path, case, benches):
    """Nominal and mismatch figures of each bench, and the status word of each row."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle]
    except OSError as error:
        raise RunError(f"{path}: {error}") from error

    nominal = {bench: [] for bench in benches}
    mismatch = {bench: [] for bench in benches}
    rows = {}
    for number, line in enumerate(lines, start=1):
        where = f"{path}:{number}"
        found = BENCH_LINE.match(line)
        if found and found.group(1) in nominal and found.group(2) == case:
            bench = found.group(1)
            target = mismatch if found.group(4) else nominal
            target[bench].append(pairs(found.group(5), where))
            continue
        found = ROW_LINE.match(line)
        if found:
            status = found.group(2).split()
            if not status or status[0] not in ("met", "missed"):
                raise RunError(f"{where}: row {found.group(1)} is {found.group(2).strip()!r}")
            rows[found.group(1)] = status[0]

    for bench in benches:
        if len(nominal[bench]) != 1:
            raise RunError(f"{path}: {len(nominal[bench])} lines of figures for {bench} at {case}")
    return ({bench: nominal[bench][0] for bench in benches},
            {bench: mismatch[bench] for bench in benches}, rows)


def printed_in(folder, figure):
    """Whether a run folder's own logs print the figure as 'name = number'."""
    for log in glob.glob(os.path.join(folder, "*.log")):
        with open(log) as handle:
            for line in handle:
                found = PRINTED.match(line)
                if found and found.group(1) == figure:
                    try:
                        float(found.group(2))
                    except ValueError:
                        continue
                    return True
    return False


def check_samples(runs, case, bench, mismatch, figures, samples):
    if len(mismatch) != 1:
        raise RunError(f"{case}: {len(mismatch)} mismatch lines for {bench}, one expected")
    for figure in figures:
        if figure not in mismatch[0]:
            raise RunError(f"{case}: no mismatch figure {figure} from {bench}")
    for sample in range(1, samples + 1):
        folder = os.path.join(runs, case, "spec", bench, f"{case}_sample_{sample}")
        if not os.path.isdir(folder):
            raise RunError(f"{folder}: no run folder for sample {sample}")
        for figure in figures:
            if not printed_in(folder, figure):
                raise RunError(f"{folder}: sample {sample} printed no {figure}")


def read_case(runs, case, benches, figures, samples=0):
    """Figures asked for at one case, and the rows it missed."""
    status = read_status(os.path.join(runs, f"{case}.status"))
    if status not in (0, 1):
        raise RunError(f"{case}: signoff sim exited {status}")
    nominal, mismatch, rows = read_log(os.path.join(runs, f"{case}.log"), case, benches)
    missed = [name for name, word in rows.items() if word == "missed"]
    # signoff sim exits 1 for a missed row and for a run that failed alike
    if status == 1 and not missed:
        raise RunError(f"{case}: signoff sim exited 1 with no missed row")

    found = {}
    for bench in benches:
        for name, value in nominal[bench].items():
            found.setdefault(name, value)
    absent = [figure for figure in figures if figure not in found]
    if absent:
        raise RunError(f"{case}: no figure {', '.join(absent)}")
    for value in (found[figure] for figure in figures):
        try:
            float(value)
        except ValueError:
            raise RunError(f"{case}: figure value {value!r} is not a number") from None

    if samples:
        for bench in benches:
            owned = [figure for figure in figures if figure in nominal[bench]]
            check_samples(runs, case, bench, mismatch[bench], owned, samples)
    return {figure: found[figure] for figure in figures}, missed


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header] + body:
        lines.append(f"   * - {line[0]}")
        lines += [f"     - {cell}" for cell in line[1:]]
    return lines + [""]


def build(runs, cases, benches, figures, samples=0):
    results = [(case, *read_case(runs, case, benches, figures, samples)) for case in cases]
    header = ["Case"] + figures + ["Missed rows"]
    body = [[case] + [values[figure] for figure in figures]
            + [", ".join(f"``{name}``" for name in missed) or "none"]
            for case, values, missed in results]
    text = "\n".join([
        ".. Generated by scripts/probes.py from the runs of make probes, do not edit.",
        "",
        "Each case was made by the command below, with CONFIG the configuration that holds",
        "the case's corner::",
        "",
        "   " + COMMAND.format(benches=" ".join(benches), runs=runs),
        "",
    ] + list_table(header, body))
    markdown = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    markdown += ["| " + " | ".join(line[:-1] + [line[-1].replace("``", "")]) + " |" for line in body]
    return text, "\n".join(markdown), results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder with CASE.log, CASE.status and CASE/")
    parser.add_argument("--cases", required=True, nargs="+")
    parser.add_argument("--benches", required=True, nargs="+")
    parser.add_argument("--figures", required=True, nargs="+")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples that every bench must have run")
    parser.add_argument("--output", help="rst table to write")
    arguments = parser.parse_args(argv)
    try:
        text, markdown, results = build(arguments.runs, arguments.cases, arguments.benches,
                                        arguments.figures, arguments.samples)
    except RunError as error:
        print(f"probes: {error}", file=sys.stderr)
        return 2
    print(markdown)
    if arguments.output:
        with open(arguments.output, "w") as handle:
            handle.write(text)
        print(f"probes: table in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
