"""binbal_ctrl through the kit's OpenROAD flow, then timing at the slow and fast corners.

Runs the stock ORFS flow on flow/binbal_ctrl, times the routed database in one
OpenROAD session for each corner with a 5% derate, and prints the worst slacks,
the router's remaining and antenna violations, and the cell count and areas. Runs
as a signoff command bench, and from `make ctrl-flow`."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "binbal_ctrl")
PLATFORM = "ihp-sg13g2"

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
STA_FIGURES = ["setup_slack_ns", "hold_slack_ns", "cells", "cell_area_um2", "core_area_um2"]

# OpenSTA reports 1e30 for a slack with no constrained path behind it.
UNCONSTRAINED = 1e20


class FlowError(Exception):
    pass


def read_figures(text, names):
    """Each named 'name = number' line, which must appear exactly once."""
    figures = {}
    for name in names:
        found = [line for line in text.splitlines() if line.split(" = ")[0].strip() == name]
        if len(found) != 1:
            raise FlowError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0].split(" = ", 1)[1])
        except (IndexError, ValueError):
            raise FlowError(f"cannot read {found[0].strip()!r}") from None
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FlowError(f"{name} is {value}, so nothing was timed")
        figures[name] = value
    return figures


def worst_slacks(corners):
    """Least setup and hold slack over the corners, with the corner of each."""
    if not corners:
        raise FlowError("no corner was timed")
    worst = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        corner = min(corners, key=lambda key: corners[key][name])
        worst[name] = (corners[corner][name], corner)
    return worst


def route_violations(report, log):
    """Violations left by the detailed router.

    The report lists one 'violation type:' entry for each violation and is empty when
    none is left. The router's log gives the count after each run; the last one must
    agree with the report."""
    if report is None:
        raise FlowError("the detailed router's report is missing")
    if log is None:
        raise FlowError("the detailed router's log is missing")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def antenna_violations(report, log):
    """Nets that break an antenna rule after detailed routing.

    The report of the router's last antenna check lists each violating net under a
    'Net:' line and is empty when none is left. The count in the log's last ANT-0002
    line, which comes from that same check, must agree with it."""
    if report is None:
        raise FlowError("the detailed router's antenna report is missing")
    if log is None:
        raise FlowError("the detailed router's log is missing")
    listed = len(re.findall(r"^Net: ", report, re.MULTILINE))
    counts = re.findall(r"ANT-0002\]\s+Found (\d+) net violations\.", log)
    if not counts:
        raise FlowError("the detailed router's log gives no antenna count")
    if int(counts[-1]) != listed:
        raise FlowError(f"the router's log counts {counts[-1]} antenna violations, its report lists {listed}")
    return listed


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except FileNotFoundError:
        return None


def check_tools(flow_home):
    for tool in ("yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no flow at {flow_home}")
    if not os.path.isdir(os.path.join(flow_home, "platforms", PLATFORM)):
        raise FlowError(f"the flow at {flow_home} has no {PLATFORM} platform")


def run_flow(flow_home, work, cores):
    log = os.path.join(work, "flow.log")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN}/config.mk",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    with open(log, "w") as file:
        done = subprocess.run(command, stdout=file, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"the flow failed (make exit {done.returncode}), see {log}")


def time_corner(flow_home, results, work, corner):
    environment = dict(os.environ)
    environment.update({
        "CTRL_CORNER": corner,
        "CTRL_LIBERTY": os.path.join(flow_home, "platforms", PLATFORM, "lib", LIBERTY[corner]),
        "CTRL_ODB": os.path.join(results, "6_final.odb"),
        "CTRL_SPEF": os.path.join(results, "6_final.spef"),
        "CTRL_SDC": os.path.join(DESIGN, "constraint.sdc"),
    })
    for key in ("CTRL_LIBERTY", "CTRL_ODB", "CTRL_SPEF"):
        if not os.path.isfile(environment[key]):
            raise FlowError(f"{environment[key]} is missing")

    log = os.path.join(work, f"sta_{corner}.log")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
               os.path.join(DESIGN, "sta.tcl")]
    done = subprocess.run(command, env=environment, capture_output=True, text=True)
    with open(log, "w") as file:
        file.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise FlowError(f"timing at {corner} failed, see {log}")
    return read_figures(done.stdout, STA_FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "ctrl_flow"),
                        help="work and results folder, emptied first")
    parser.add_argument("--cores", type=int, default=2)
    args = parser.parse_args(argv)

    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    work = os.path.abspath(args.work)
    results = os.path.join(work, "results", PLATFORM, "binbal_ctrl", "base")
    reports = os.path.join(work, "reports", PLATFORM, "binbal_ctrl", "base")
    logs = os.path.join(work, "logs", PLATFORM, "binbal_ctrl", "base")

    start = time.monotonic()
    try:
        check_tools(flow_home)
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        run_flow(flow_home, work, args.cores)
        route_log = read_text(os.path.join(logs, "5_2_route.log"))
        violations = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")), route_log)
        antennas = antenna_violations(read_text(os.path.join(reports, "drt_antennas.log")), route_log)
        corners = {corner: time_corner(flow_home, results, work, corner) for corner in LIBERTY}
        worst = worst_slacks(corners)
    except FlowError as error:
        print(f"ctrl_flow: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"{corner}: setup slack {figures['setup_slack_ns']:.3f} ns, "
              f"hold slack {figures['hold_slack_ns']:.3f} ns")
    print(f"wall time of the flow and timing: {time.monotonic() - start:.0f} s")
    print(f"setup_slack_ns = {worst['setup_slack_ns'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns'][0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antennas}")
    print(f"cells = {corners['slow']['cells']:.0f}")
    print(f"cell_area_um2 = {corners['slow']['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {corners['slow']['core_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
