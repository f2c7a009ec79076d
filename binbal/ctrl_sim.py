"""Icarus benches of the power-down controller, binbal_ctrl.

Compiles and runs the self-checking testbench and the reset test, and prints the
figure that each testbench counts. Runs as a signoff command bench."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = ["rtl/binbal_ctrl.sv"]

# testbench, top module, the figure it prints
BENCHES = [
    ("tb/binbal_ctrl_tb.sv", "binbal_ctrl_tb", "failures"),
    ("tb/binbal_ctrl_reset_tb.sv", "binbal_ctrl_reset_tb", "unknown_outputs"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The count printed as 'name = N', which must appear exactly once."""
    found = [line for line in text.splitlines() if line.split(" = ")[0].strip() == name]
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", found[0])
    if not match:
        raise BenchError(f"cannot read {found[0].strip()!r}")
    return int(match.group(1))


def run_bench(testbench, top, figure, sources, folder):
    """Compile and run one testbench, and return its figure."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not on PATH")

    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, f"{top}.vvp")
    log = os.path.join(folder, f"{top}.log")

    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", top, "-o", image, testbench, *sources],
        capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench}:\n{compiled.stderr.strip()}")

    ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    with open(log, "w") as file:
        file.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"vvp exited {ran.returncode} on {top}, see {log}")
    return read_figure(ran.stdout, figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="work folder (default: $SIGNOFF_DIR or build/ctrl_sim)")
    args = parser.parse_args(argv)

    folder = args.folder or os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "ctrl_sim")
    sources = [os.path.join(ROOT, path) for path in RTL]
    try:
        figures = [(figure, run_bench(os.path.join(ROOT, testbench), top, figure, sources, folder))
                   for testbench, top, figure in BENCHES]
    except BenchError as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
