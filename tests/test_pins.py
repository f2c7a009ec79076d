"""Pins of the drawn core against the floorplan and the route estimates of cells/binbal.spice."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "binbal_core.py"
WRAPPER = ROOT / "cells" / "binbal.spice"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# Floorplan: each edge's pins in order, left to right along the bottom and top edges and top
# to bottom along the side edges
EDGES = {
    "left": ["RFIN"],
    "bottom": ["LGA", "LGB", "LFA", "LFB", "LPB"],
    "top": ["LOWGAIN", "PD", "PDB", "VBN", "VBP", "VBG"],
    "right": ["OUTP", "OUTN", "VCM"],
}
RAILS = ["VDD", "VSS"]
TOP_METAL1 = 126
LABEL_DATATYPE = 25
ON_EDGE_UM = 0.01
PH_PER_UM = 1.0

ROUTE = re.compile(r"^\* route (\S+) (.*)$")
ROUTE_BODY = re.compile(r"^(\d+(?:\.\d+)?) um to \((-?\d+(?:\.\d+)?), (-?\d+(?:\.\d+)?)\)(?:, .+)?$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class FloorplanError(Exception):
    pass


def build_gds(folder):
    """The core GDS from the layout script, run as the Makefile runs it."""
    gds = Path(folder) / "binbal_core.gds"
    temporary = Path(folder) / "tmp"
    temporary.mkdir()
    environment = dict(os.environ, TMPDIR=str(temporary),
                       KLAYOUT_PATH=f"{PDK_ROOT}/ihp-sg13g2/libs.tech/klayout")
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FloorplanError("klayout is not on the path")
    result = subprocess.run([klayout, "-zz", "-t", "-r", str(SCRIPT), "-rd", f"gds={gds}"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not gds.exists():
        raise FloorplanError(f"the layout script failed: {result.stdout[-2000:]} {result.stderr[-2000:]}")
    return gds


def read_pins(path):
    """Labels of the top cell as {name: (x, y, layer)} in um, and the cell's box."""
    if not Path(path).exists():
        raise FloorplanError(f"no GDS at {path}")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if top is None:
        raise FloorplanError(f"{path} has no top cell")
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != LABEL_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                if text.string in pins:
                    raise FloorplanError(f"label {text.string} drawn twice")
                pins[text.string] = (text.x * layout.dbu, text.y * layout.dbu, info.layer)
    if not pins:
        raise FloorplanError(f"{path} has no labels")
    return pins, top.dbbox()


def spice_number(text):
    match = re.fullmatch(r"(-?\d+(?:\.\d+)?(?:e-?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise FloorplanError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def read_routes(text):
    """Route estimates as {net: (length um, (x, y) of the far end, L in henry)}.
    Each '* route' comment must parse and be followed by its net's series L."""
    routes = {}
    lines = text.splitlines()
    for number, line in enumerate(lines):
        match = ROUTE.match(line)
        if not match:
            continue
        net, body = match.groups()
        parsed = ROUTE_BODY.match(body)
        if not parsed:
            raise FloorplanError(f"line {number + 1}: cannot read the route {line!r}")
        length, x, y = (float(value) for value in parsed.groups())
        inductance = None
        for following in lines[number + 1:number + 5]:
            tokens = following.split()
            if tokens and tokens[0].lower() == f"l{net.lower()}":
                if len(tokens) != 4:
                    raise FloorplanError(f"cannot read the inductance {following!r}")
                inductance = spice_number(tokens[3])
        if inductance is None:
            raise FloorplanError(f"route {net} has no series L after it")
        routes[net] = (length, (x, y), inductance)
    if not routes:
        raise FloorplanError("no route estimates in the netlist")
    return routes


def check_floorplan(pins, box, routes):
    """Every way the drawn pins miss the floorplan, as messages; none means it holds."""
    problems = []
    edges = {"left": ("x", box.left), "right": ("x", box.right), "bottom": ("y", box.bottom),
             "top": ("y", box.top)}
    for edge, names in EDGES.items():
        axis, value = edges[edge]
        placed = []
        for name in names:
            if name not in pins:
                problems.append(f"{name} is missing")
                continue
            x, y, _ = pins[name]
            if abs((x if axis == "x" else y) - value) > ON_EDGE_UM:
                problems.append(f"{name} at ({x:.2f}, {y:.2f}) is not on the {edge} edge")
            placed.append((name, x if axis == "y" else -y))
        order = [name for name, _ in sorted(placed, key=lambda item: item[1])]
        if order != [name for name, _ in placed]:
            problems.append(f"{edge} edge reads {', '.join(order)}")
    for name in RAILS:
        if name not in pins:
            problems.append(f"{name} is missing")
        elif pins[name][2] != TOP_METAL1:
            problems.append(f"{name} is not on TopMetal1")
    for name in [name for names in EDGES.values() for name in names if name != "RFIN"]:
        if name not in routes:
            problems.append(f"{name} has no route estimate")
            continue
        length, (x, y), inductance = routes[name]
        if abs(inductance * 1e12 - length * PH_PER_UM) > 1e-3 * length:
            problems.append(f"{name} has {inductance * 1e12:g} pH for {length:g} um")
        if name in pins:
            distance = abs(pins[name][0] - x) + abs(pins[name][1] - y)
            if distance > length + ON_EDGE_UM:
                problems.append(f"{name} is {distance:.1f} um from its far end, its route {length:g} um")
    return problems


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    gds = build_gds(tmp_path_factory.mktemp("pins"))
    pins, box = read_pins(gds)
    return gds, pins, box


def routes_of_wrapper():
    return read_routes(WRAPPER.read_text())


def test_drawn_pins_face_what_they_join(drawn):
    _, pins, box = drawn
    assert check_floorplan(pins, box, routes_of_wrapper()) == []


def test_pin_moved_along_its_edge_is_caught(drawn):
    _, pins, box = drawn
    moved = dict(pins)
    x, y, layer = pins["LFB"]
    moved["LFB"] = (x + 140.0, y, layer)
    problems = check_floorplan(moved, box, routes_of_wrapper())
    assert any(problem.startswith("LFB is") and "from its far end" in problem for problem in problems)
    assert "bottom edge reads LGA, LGB, LFA, LPB, LFB" in problems


def test_label_moved_in_a_copied_layout_is_caught(drawn, tmp_path):
    gds, _, _ = drawn
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string == "OUTN":
                shape.text = db.Text("OUTN", db.Trans(shape.text.x - 100000, shape.text.y))
    copy = tmp_path / "moved.gds"
    layout.write(str(copy))
    pins, box = read_pins(copy)
    problems = check_floorplan(pins, box, routes_of_wrapper())
    assert any(problem.startswith("OUTN at (") and "not on the right edge" in problem for problem in problems)
    assert any(problem.startswith("OUTN is") and "from its far end" in problem for problem in problems)


def test_missing_pin_and_rail_are_caught(drawn):
    _, pins, box = drawn
    short = {name: place for name, place in pins.items() if name not in ("LGA", "VSS")}
    problems = check_floorplan(short, box, routes_of_wrapper())
    assert "LGA is missing" in problems and "VSS is missing" in problems


def test_garbled_route_fails():
    text = WRAPPER.read_text()
    garbled = text.replace("* route LGB 55 um to (95, -20)", "* route LGB fifty-five um to (95, -20)")
    assert garbled != text
    with pytest.raises(FloorplanError, match="cannot read the route"):
        read_routes(garbled)
    bad_value = text.replace("llgb W_LGB LGB 55p", "llgb W_LGB LGB lots")
    assert bad_value != text
    with pytest.raises(FloorplanError, match="cannot read the number"):
        read_routes(bad_value)
    short = text.replace("llpb W_LPB LPB 106p", "llpb W_LPB LPB 6p")
    problems = check_floorplan({}, db.DBox(0, 0, 1, 1), read_routes(short))
    assert "LPB has 6 pH for 106 um" in problems


def test_route_longer_than_its_estimate_is_caught(drawn):
    _, pins, box = drawn
    routes = routes_of_wrapper()
    length, far, inductance = routes["LGA"]
    routes["LGA"] = (length - 20.0, far, (length - 20.0) * 1e-12)
    problems = check_floorplan(pins, box, routes)
    assert any(problem.startswith("LGA is") and "its route 35 um" in problem for problem in problems)


def test_missing_or_unlabelled_gds_fails(tmp_path):
    with pytest.raises(FloorplanError, match="no GDS"):
        read_pins(tmp_path / "absent.gds")
    layout = db.Layout()
    cell = layout.create_cell("binbal_core")
    cell.shapes(layout.layer(126, 0)).insert(db.Box(0, 0, 1000, 1000))
    blank = tmp_path / "blank.gds"
    layout.write(str(blank))
    with pytest.raises(FloorplanError, match="has no labels"):
        read_pins(blank)
