"""Current density and series resistance of the drawn core's wiring.

Runs as a signoff command bench. The core's GDS is cut into rectangular tiles per net
and metal, joined by the cuts between them, and the operating-point currents of the
core's transistors and resistors are fed in at their contacts. Every wire, cut and rppd
body is held to the kit's current limit, and every signal connection to its series
resistance. Current may enter or leave a net only at a port's pin, so any current left
over on an inner net fails the run."""

import argparse
import itertools
import math
import os
import re
import sys

import numpy
import scipy.sparse
import scipy.sparse.csgraph
import scipy.sparse.linalg

from binbal import headroom

# Kit figures: process specification, Maximum Current Densities and Contact and Via Resistances
SHEET = {"Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
         "TopMetal1": 0.018}
# Sheet temperature coefficients (Resistances, Line Width Deltas, Temperature Coefficients), taken
# about T0 = 300 K as the specification's resistor measurements are. It gives none for the cuts, so
# they keep their room values.
SHEET_TC1 = {"Metal1": 3400e-6, "Metal2": 3500e-6, "Metal3": 3500e-6, "Metal4": 3500e-6, "Metal5": 3500e-6,
             "TopMetal1": 3700e-6}
T0_C = 26.85
CUT_OHMS = {"Cont_active": 17.0, "Cont_poly": 15.0, "Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0,
            "TopVia1": 2.2}
CUT_OHMS_MAX = {"Cont_active": 22.0, "Cont_poly": 20.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0,
                "TopVia1": 4.0}
CUT_LIMIT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}
# Resistor bodies, from the Rppd and Rsil sections of the same specification. The kit gives
# rsil no body figure and says its current is limited by the contacts, so an rsil is held
# by its head contacts alone.
BODY_LIMIT_MA_PER_UM = {"rppd": 1.2, "rsil": None}
CUT_SIDE = {"Cont": 0.16, "Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}


def wire_limit_ma(layer, width):
    """The kit's current limit of a wire of the given width (um), in mA."""
    if layer == "Metal1":
        return 0.36 if width <= 0.36 else 1.0 * width
    if layer == "TopMetal1":
        return 15.0 * width
    return 0.6 if width <= 0.3 else 2.0 * width


# GDS layers
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal1": (126, 0)}
CUTS = {"Via1": ("Metal1", "Metal2", (19, 0)), "Via2": ("Metal2", "Metal3", (29, 0)),
        "Via3": ("Metal3", "Metal4", (49, 0)), "Via4": ("Metal4", "Metal5", (66, 0)),
        "TopVia1": ("Metal5", "TopMetal1", (125, 0))}
BASE = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "MIM": (36, 0), "Vmim": (129, 0),
        "PolyRes": (128, 0), "RES": (24, 0), "SalBlock": (28, 0)}
TEXT = 25
IDEAL = 1e-4
TILE = 2.0
BUCKET = 5.0


class WiringError(Exception):
    pass


class Net:
    """Tiles, device terminals and the resistors between them, for one net."""

    def __init__(self, name):
        self.name = name
        self.count = 0
        self.links = []
        self.places = []
        self.buckets = {}
        self.tiles = []
        self.terminals = {}
        self.shapes = {}

    def node(self, place):
        self.places.append(place)
        self.count += 1
        return self.count - 1

    def link(self, a, b, ohms, kind, layer, width, place):
        self.links.append((a, b, ohms, kind, layer, width, place))

    def add_tile(self, layer, box):
        x0, y0, x1, y1 = box
        index = self.node(((x0 + x1) / 2, (y0 + y1) / 2))
        self.tiles.append((layer, box, index))
        for bx in range(int(math.floor(x0 / BUCKET)), int(math.floor(x1 / BUCKET)) + 1):
            for by in range(int(math.floor(y0 / BUCKET)), int(math.floor(y1 / BUCKET)) + 1):
                self.buckets.setdefault((layer, bx, by), []).append(len(self.tiles) - 1)
        return index

    def add_terminal(self, kind, polygon):
        """A device terminal (a diffusion, a gate or resistor head, a MIM top plate) as one node."""
        box = polygon.bbox().to_dtype(1e-3)
        index = self.node((box.center().x, box.center().y))
        self.terminals.setdefault(kind, []).append((box, index))
        self.shapes.setdefault(kind, []).append(polygon)
        for bx in range(int(math.floor(box.left / BUCKET)), int(math.floor(box.right / BUCKET)) + 1):
            for by in range(int(math.floor(box.bottom / BUCKET)), int(math.floor(box.top / BUCKET)) + 1):
                self.buckets.setdefault((kind, bx, by), []).append(len(self.terminals[kind]) - 1)
        return index

    def terminal_at(self, kind, x, y):
        for position in self.buckets.get((kind, int(math.floor(x / BUCKET)), int(math.floor(y / BUCKET))), []):
            box, index = self.terminals[kind][position]
            if box.left - 1e-6 <= x <= box.right + 1e-6 and box.bottom - 1e-6 <= y <= box.top + 1e-6:
                point = self.shapes[kind][position].bbox().center().__class__(int(round(x * 1e3)), int(round(y * 1e3)))
                if self.shapes[kind][position].inside(point):
                    return index
        return None

    def find(self, layer, x, y):
        for tile in self.buckets.get((layer, int(math.floor(x / BUCKET)), int(math.floor(y / BUCKET))), []):
            _, (x0, y0, x1, y1), index = self.tiles[tile]
            if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6:
                return index
        return None

    def neighbours(self, layer, box):
        x0, y0, x1, y1 = box
        found = set()
        for bx in range(int(math.floor(x0 / BUCKET)), int(math.floor(x1 / BUCKET)) + 1):
            for by in range(int(math.floor(y0 / BUCKET)), int(math.floor(y1 / BUCKET)) + 1):
                found.update(self.buckets.get((layer, bx, by), []))
        return found

    def matrix(self, extra=(), size=None):
        size = self.count if size is None else size
        rows, columns, values = [], [], []
        for a, b, ohms, *_ in list(self.links) + list(extra):
            g = 1.0 / ohms
            rows += [a, b, a, b]
            columns += [a, b, b, a]
            values += [g, g, -g, -g]
        return scipy.sparse.csc_matrix((values, (rows, columns)), shape=(size, size))

    @staticmethod
    def grounded(matrix, grounds):
        """The matrix with each ground node held at 0 V, ready to factor."""
        matrix = matrix.tolil()
        for node in grounds:
            matrix[node, :] = 0
            matrix[node, node] = 1.0
        return matrix.tocsc()

    @staticmethod
    def islands(matrix):
        count, labels = scipy.sparse.csgraph.connected_components(matrix, directed=False)
        return count, labels

    def solve(self, injections, pins=()):
        """Node voltages for the injected currents (A into each node).
        Each island of the net is held at 0 V at a pin if it has one, else at its first node,
        and an island without a pin must take in exactly what it gives out."""
        matrix = self.matrix()
        count, labels = self.islands(matrix)
        vector = numpy.zeros(self.count)
        for node, current in injections.items():
            vector[node] += current
        grounds = {}
        for node in pins:
            grounds.setdefault(labels[node], node)
        for island in range(count):
            members = numpy.flatnonzero(labels == island)
            if island in grounds:
                continue
            balance = vector[members].sum()
            largest = numpy.abs(vector[members]).max()
            # A net that carries leakage alone also feeds gate current, which the operating
            # point does not report, so its balance is not held below a microampere; its
            # island is still held at its first node, or the matrix would be singular.
            if largest >= LEAKAGE and abs(balance) > 1e-3 * largest + 1e-9:
                x, y = self.places[members[0]]
                where = "" if count == 1 else f" in its island at ({x:.2f}, {y:.2f})"
                raise WiringError(f"{self.name} has {balance * 1e3:.3f} mA left over{where} and no port pin to take it")
            grounds[island] = members[0]
        for node in grounds.values():
            vector[node] = 0.0
        voltages = scipy.sparse.linalg.spsolve(self.grounded(matrix, grounds.values()), vector)
        if not numpy.all(numpy.isfinite(voltages)):
            raise WiringError(f"the network of {self.name} cannot be solved")
        return voltages

    def resistance(self, pairs):
        """Two-point resistance between the nodes of each pair (a, b, links): the pair's own
        links join its terminals, and nodes past the net's count are the terminals' own."""
        found, factors = [], {}
        for a, b, links in pairs:
            key = tuple(sorted(links))
            if key not in factors:
                size = max([self.count] + [max(link[0], link[1]) + 1 for link in links])
                matrix = self.matrix(links, size)
                count, labels = self.islands(matrix)
                grounds = [numpy.flatnonzero(labels == island)[0] for island in range(count)]
                factors[key] = (scipy.sparse.linalg.splu(self.grounded(matrix, grounds)), labels, grounds, size)
            factor, labels, grounds, size = factors[key]
            if labels[a] != labels[b]:
                raise WiringError(f"no path on {self.name} between nodes {a} and {b}")
            vector = numpy.zeros(size)
            vector[a] += 1.0
            vector[b] -= 1.0
            vector[grounds] = 0.0
            voltages = factor.solve(vector)
            found.append(voltages[a] - voltages[b])
        return found


def rectangles(region):
    """Manhattan pieces of a merged region, in um."""
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(0):
            box = piece.bbox()
            boxes.append((box.left * 1e-3, box.bottom * 1e-3, box.right * 1e-3, box.top * 1e-3))
    return boxes


def split(box):
    """Cut a rectangle along its long side into tiles of about TILE um."""
    x0, y0, x1, y1 = box
    horizontal = x1 - x0 >= y1 - y0
    length = x1 - x0 if horizontal else y1 - y0
    count = max(1, int(math.ceil(length / max(TILE, min(x1 - x0, y1 - y0)) - 1e-9)))
    step = length / count
    if horizontal:
        return [(x0 + k * step, y0, x0 + (k + 1) * step, y1) for k in range(count)]
    return [(x0, y0 + k * step, x1, y0 + (k + 1) * step) for k in range(count)]


def touching(first, second):
    """Shared edge of two touching boxes: (length, axis), or None."""
    ax0, ay0, ax1, ay1 = first
    bx0, by0, bx1, by1 = second
    overlap_x = min(ax1, bx1) - max(ax0, bx0)
    overlap_y = min(ay1, by1) - max(ay0, by0)
    eps = 1e-6
    if abs(overlap_y) < eps and overlap_x > eps:
        return overlap_x, "y"
    if abs(overlap_x) < eps and overlap_y > eps:
        return overlap_y, "x"
    return None


class Wiring:
    """The nets of a GDS cell as resistor networks."""

    def __init__(self, path, cut_ohms=None, temperature=T0_C):
        import klayout.db as db
        self.db = db
        self.cut_ohms = dict(CUT_OHMS if cut_ohms is None else cut_ohms)
        self.temperature = temperature
        self.sheet = {layer: ohms * (1.0 + SHEET_TC1[layer] * (temperature - T0_C)) for layer, ohms in SHEET.items()}
        if not os.path.isfile(path):
            raise WiringError(f"no layout at {path}")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise WiringError(f"cannot read {path}: {error}") from None
        tops = layout.top_cells()
        if len(tops) != 1:
            raise WiringError(f"{path} has {len(tops)} top cells")
        self.layout, self.top = layout, tops[0]
        self.extract()

    def region(self, spec):
        return self.db.Region(self.top.begin_shapes_rec(self.layout.layer(*spec)))

    def extract(self):
        db, layout = self.db, self.layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))
        layers = {}
        for name, spec in list(METALS.items()) + [(via, spec) for via, (_, _, spec) in CUTS.items()]:
            layers[name] = l2n.make_layer(layout.layer(*spec), name)
        for name, spec in BASE.items():
            layers[name] = l2n.make_layer(layout.layer(*spec), name)
        body = self.region(BASE["PolyRes"])
        poly = layers["GatPoly"]
        diffusion = layers["Activ"] - poly
        l2n.register(diffusion, "diffusion")
        order = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
                 "TopMetal1"]
        for name in order + ["Cont", "MIM", "Vmim"]:
            l2n.connect(layers[name])
        l2n.connect(diffusion)
        l2n.connect(poly)
        for lower, upper in zip(order, order[1:]):
            l2n.connect(layers[lower], layers[upper])
        l2n.connect(diffusion, layers["Cont"])
        l2n.connect(poly, layers["Cont"])
        l2n.connect(layers["Cont"], layers["Metal1"])
        l2n.connect(layers["MIM"], layers["Vmim"])
        l2n.connect(layers["Vmim"], layers["TopMetal1"])
        self.labels = []
        for name, (number, _) in METALS.items():
            text = l2n.make_text_layer(layout.layer(number, TEXT), name + "_text")
            l2n.connect(layers[name], text)
            for shape in self.region_texts(number):
                self.labels.append((name,) + shape)
        l2n.extract_netlist()
        self.l2n, self.layers, self.diffusion = l2n, layers, diffusion

        circuit = l2n.netlist().top_circuit()
        if circuit is None:
            raise WiringError("no circuit extracted from the layout")
        channels = (self.region(BASE["Activ"]) & self.region(BASE["GatPoly"])).merged()
        wells = self.region(BASE["NWell"])
        heads = self.region(BASE["GatPoly"]).interacting(body)
        self.nets = {}
        self.fingers = []
        self.resistors = []
        self.plates = []
        for cluster in circuit.each_net():
            name = cluster.name or f"${cluster.cluster_id}"
            net = self.nets.setdefault(name.upper(), Net(name.upper()))
            for layer in METALS:
                shapes = l2n.shapes_of_net(cluster, layers[layer], True).merged()
                for box in rectangles(shapes):
                    for tile in split(box):
                        net.add_tile(layer, tile)
            for polygon in l2n.shapes_of_net(cluster, diffusion, True).merged().each():
                net.add_terminal("diffusion", polygon)
            # a gate bar joins its fingers, so each gate node is one transistor piece
            for polygon in l2n.shapes_of_net(cluster, poly, True).merged().each():
                kind = "head" if db.Region(polygon).interacting(body).count() else "gate"
                net.add_terminal(kind, polygon)
            for polygon in l2n.shapes_of_net(cluster, layers["MIM"], True).merged().each():
                net.add_terminal("top", polygon)
            self.cuts(net, cluster)
        self.join_tiles()
        self.find_devices(channels, wells, body)

    def region_texts(self, number):
        index = self.layout.layer(number, TEXT)
        found = []
        for shape in self.top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                found.append((text.string.upper(), text.x * 1e-3, text.y * 1e-3))
        return found

    def cuts(self, net, cluster):
        # Overlapping via arrays draw the same cut twice, so the cuts are merged first and
        # each merged piece counts by its area.
        for via, (lower, upper, _) in CUTS.items():
            for x0, y0, x1, y1 in rectangles(self.l2n.shapes_of_net(cluster, self.layers[via], True).merged()):
                x, y = (x0 + x1) / 2, (y0 + y1) / 2
                a, b = net.find(lower, x, y), net.find(upper, x, y)
                if a is None or b is None:
                    raise WiringError(f"{via} cut at ({x:.3f}, {y:.3f}) on {net.name} lands on no metal")
                area = (x1 - x0) * (y1 - y0) / CUT_SIDE[via] ** 2
                net.link(a, b, self.cut_ohms[via] / area, "cut", via, area, (x, y))

        # contacts reach the device terminals
        for x0, y0, x1, y1 in rectangles(self.l2n.shapes_of_net(cluster, self.layers["Cont"], True).merged()):
            x, y = (x0 + x1) / 2, (y0 + y1) / 2
            metal = net.find("Metal1", x, y)
            if metal is None:
                raise WiringError(f"contact at ({x:.3f}, {y:.3f}) on {net.name} lands on no Metal1")
            area = (x1 - x0) * (y1 - y0) / CUT_SIDE["Cont"] ** 2
            for kind in ("diffusion", "gate", "head"):
                index = net.terminal_at(kind, x, y)
                if index is None:
                    continue
                if kind == "head":
                    # the resistor's model holds its head contacts, so they add no resistance
                    # here but still carry their current against the contact limit
                    net.link(metal, index, IDEAL, "cut", "Cont", area, (x, y))
                else:
                    ohms = self.cut_ohms["Cont_active" if kind == "diffusion" else "Cont_poly"]
                    net.link(metal, index, ohms / area, "cut", "Cont", area, (x, y))
                break
            else:
                raise WiringError(f"contact at ({x:.3f}, {y:.3f}) on {net.name} lands on no diffusion, gate or head")
        for box, index in net.terminals.get("top", []):
            for layer, tile, node in net.tiles:
                if layer == "TopMetal1" and tile[0] < box.right and tile[2] > box.left \
                        and tile[1] < box.top and tile[3] > box.bottom:
                    net.link(index, node, IDEAL, "device", "Vmim", 1.0, (box.center().x, box.center().y))

    def join_tiles(self):
        for net in self.nets.values():
            for position, (layer, box, index) in enumerate(net.tiles):
                for other in net.neighbours(layer, box):
                    if other <= position:
                        continue
                    other_layer, other_box, other_index = net.tiles[other]
                    shared = touching(box, other_box)
                    if shared is None:
                        continue
                    length, axis = shared
                    if axis == "y":
                        reach = (box[3] - box[1]) / 2 + (other_box[3] - other_box[1]) / 2
                        place = ((max(box[0], other_box[0]) + min(box[2], other_box[2])) / 2,
                                 box[3] if box[3] <= other_box[1] + 1e-6 else box[1])
                    else:
                        reach = (box[2] - box[0]) / 2 + (other_box[2] - other_box[0]) / 2
                        place = (box[2] if box[2] <= other_box[0] + 1e-6 else box[0],
                                 (max(box[1], other_box[1]) + min(box[3], other_box[3])) / 2)
                    net.link(index, other_index, self.sheet[layer] * reach / length, "wire", layer, length, place)

    def find_devices(self, channels, wells, body):
        """Transistor fingers with their gate and diffusion nodes, resistor heads and MIM plates."""
        db = self.db
        def lookup(kind, x, y):
            for net in self.nets.values():
                index = net.terminal_at(kind, x, y)
                if index is not None:
                    return net.name, index
            return None

        for channel in channels.each():
            box = channel.bbox().to_dtype(1e-3)
            x, y = box.center().x, box.center().y
            across = [lookup("diffusion", box.left - 0.01, y), lookup("diffusion", box.right + 0.01, y)]
            along = [lookup("diffusion", x, box.bottom - 0.01), lookup("diffusion", x, box.top + 0.01)]
            sides = [side for side in across if side] if all(across) else [side for side in along if side]
            gate = lookup("gate", x, y)
            if len(sides) != 2 or gate is None:
                raise WiringError(f"transistor finger at ({x:.2f}, {y:.2f}) has {len(sides)} diffusions "
                                  f"and {'a' if gate else 'no'} gate")
            width = box.height() if all(across) else box.width()
            kind = "pmos" if wells.interacting(db.Region(channel)).count() else "nmos"
            self.fingers.append(dict(kind=kind, gate=gate[0], piece=gate[1], width=width, sides=sides, place=(x, y)))
        markers = {"rsil": self.region(BASE["RES"]), "rppd": self.region(BASE["SalBlock"])}
        for polygon in body.merged().each():
            box = polygon.bbox().to_dtype(1e-3)
            place = (box.center().x, box.center().y)
            ends, widths = [], []
            for net in self.nets.values():
                for head, index in net.terminals.get("head", []):
                    shared = touching((box.left, box.bottom, box.right, box.top),
                                      (head.left, head.bottom, head.right, head.top))
                    if shared or head.overlaps(box):
                        ends.append((net.name, index))
                        widths.append(shared[0] if shared else min(box.width(), box.height()))
            if len(ends) != 2:
                raise WiringError(f"resistor at ({place[0]:.2f}, {place[1]:.2f}) has {len(ends)} heads")
            kinds = [kind for kind, marker in markers.items() if marker.interacting(db.Region(polygon)).count()]
            if len(kinds) != 1:
                raise WiringError(f"resistor at ({place[0]:.2f}, {place[1]:.2f}) is neither rsil nor rppd")
            self.resistors.append(dict(ends=ends, kind=kinds[0], width=min(widths), place=place))
        mims = self.region(BASE["MIM"]).merged()
        for polygon in mims.each():
            box = polygon.bbox().to_dtype(1e-3)
            top = bottom = None
            for net in self.nets.values():
                for plate, index in net.terminals.get("top", []):
                    if plate.contains(box.center()):
                        top = (net.name, index)
                below = [tile for layer, tile, tile_index in net.tiles if layer == "Metal5"
                         and tile[0] < box.right and tile[2] > box.left and tile[1] < box.top and tile[3] > box.bottom]
                if below:
                    bottom = (net.name, [tile_index for layer, tile, tile_index in net.tiles if layer == "Metal5"
                                         and tile[0] < box.right and tile[2] > box.left and tile[1] < box.top
                                         and tile[3] > box.bottom])
            if top is None or bottom is None:
                raise WiringError(f"MIM plate at ({box.center().x:.2f}, {box.center().y:.2f}) lacks a terminal")
            self.plates.append(dict(top=top, bottom=bottom, place=(box.center().x, box.center().y)))

    def pin(self, name):
        """Node of a labelled pin: (net, node)."""
        for layer, text, x, y in self.labels:
            if text == name.upper():
                net = self.nets.get(text)
                node = net.find(layer, x, y) if net else None
                if node is None:
                    raise WiringError(f"label {name} is on no {layer} of its net")
                return net, node
        raise WiringError(f"no label {name} in the layout")


# Signal connections: each group of terminals must be joined through at most the bound
# in series, pair by pair. A terminal is a pin, the gate or the source/drain of every
# transistor piece of a role (gate net, the two source/drain nets), a resistor head on a
# net (the resistor named by its two nets) or a MIM plate (named by its top and bottom nets).
SIGNALS = {
    "LGB": [("pin", "lgb"), ("gate", "lgb", ("lfb", "vss")), ("head", "lgb", ("lgb", "lfa")), ("top", "lgb", "gp"),
            ("head", "lgb", ("lgb", "fl")), ("top", "lgb", "fl")],
    "LFA": [("pin", "lfa"), ("head", "lfa", ("lgb", "lfa"))],
    "GP": [("bottom", "lgb", "gp"), ("gate", "gp", ("lfb", "vdd"))],
    "LFB": [("pin", "lfb"), ("sd", "lfb", "lgb", ("lfb", "vss")), ("sd", "lfb", "gp", ("lfb", "vdd"))],
    # Second gain setting: the feedback branch and the shunt, each tapping X at its pin. The
    # gate's NMOS half is left out, because its channel is 0.8 kohm or more at every corner
    # against at most 130 ohm for the PMOS, so it carries under 3% of the branch current.
    "LFB/branch": [("pin", "lfb"), ("sd", "lfb", "lgoff", ("fl", "lfb"))],
    "LFB/shunt": [("pin", "lfb"), ("head", "lfb", ("lfb", "sh"))],
    "FL": [("sd", "fl", "lgoff", ("fl", "lfb")), ("head", "fl", ("lgb", "fl")), ("bottom", "lgb", "fl")],
    "SH": [("head", "sh", ("lfb", "sh")), ("top", "sh", "shb")],
    "SHB": [("bottom", "sh", "shb"), ("sd", "shb", "lgon", ("shb", "vss"))],
    "LPB": [("pin", "lpb"), ("head", "lpb", ("lpb", "cbt"))],
    "CBT": [("head", "cbt", ("lpb", "cbt")), ("top", "cbt", "g")],
    "G": [("bottom", "cbt", "g"), ("gate", "g", ("vdd", "bn")), ("gate", "g", ("bp", "sc"))],
    "BP": [("sd", "bp", "g", ("bp", "sc")), ("head", "bp", ("bp", "bpd")), ("bottom", "outp", "bp")],
    "BPD": [("head", "bpd", ("bpd", "vdd")), ("head", "bpd", ("bp", "bpd"))],
    "BN": [("sd", "bn", "g", ("vdd", "bn")), ("bottom", "outn", "bn")],
    "SC": [("sd", "sc", "g", ("bp", "sc")), ("head", "sc", ("sc", "sb"))],
    "SB": [("head", "sb", ("sc", "sb")), ("top", "sb", "vss")],
    "OUTP": [("pin", "outp"), ("top", "outp", "bp")],
    "OUTN": [("pin", "outn"), ("top", "outn", "bn")],
    "RFIN": [("pin", "rfin"), ("top", "rfin", "lga")],
    "LGA": [("pin", "lga"), ("bottom", "rfin", "lga")],
}
MOS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
LEAKAGE = 1e-6


def simple(net, names=None):
    """The core's own name of a simulator node: its port name, or the last part of an inner node."""
    if names and net in names:
        return names[net]
    name = headroom.short_name(net).lower()
    return "vss" if name == "0" else name


def role(gate, first, second):
    return (gate, tuple(sorted((first, second))))


def op_currents(log, devices, names=None):
    """Current through each role from its first to its second source/drain net (A), from the echo lines.
    A role is the gate net with the two source/drain nets, so fingers that an extraction
    draws with drain and source exchanged still add up."""
    printed = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "current":
            try:
                ids, drain, source = (float(field) for field in fields[2:])
            except ValueError:
                raise WiringError(f"cannot read {line.strip()!r}") from None
            # the model reports the channel current without its direction, which runs
            # from the higher of drain and source to the lower
            printed[fields[1]] = abs(ids) * (1.0 if drain >= source else -1.0)
    currents = {}
    for path, model, drain, gate, source in devices:
        if path not in printed:
            raise WiringError(f"no current printed for {path}")
        key = role(simple(gate, names), simple(drain, names), simple(source, names))
        sign = 1.0 if simple(drain, names) == key[1][0] else -1.0
        currents[key] = currents.get(key, 0.0) + sign * printed[path]
    return currents


def voltage(node):
    return "0" if node == "0" else f"$&v({node})"


def control(devices):
    lines = [".control", "op"]
    for path, model, drain, gate, source in devices:
        vector = f"@n.{path}.{MOS[model]}"
        lines.append(f'echo "current {path} $&{vector}[ids] {voltage(drain)} {voltage(source)}"')
    return lines + [".endc", ".end"]


def core_nodes(template, wrapper):
    """Simulator node of each binbal_core port, through the binbal subcircuit and the bench's xdut line."""
    bench = re.search(r"(?im)^xdut\s+(.*?)\s+binbal\s*$", template)
    if not bench:
        raise WiringError("no xdut line in the bench template")
    subckts = headroom.read_subckts(wrapper)
    if "binbal" not in subckts:
        raise WiringError("no binbal subcircuit in the wrapper")
    ports, body = subckts["binbal"]
    outer = dict(zip(ports, bench.group(1).lower().split()))
    for tokens in body:
        if tokens[-1] == "binbal_core":
            inner = [token for token in tokens[1:-1] if "=" not in token]
            return [outer.get(net, f"xdut.{net}") for net in inner]
    raise WiringError("no binbal_core instance in the binbal subcircuit")


class Bench:
    """The wiring of one layout under one set of device currents. Only the cell's ports
    (their labelled pins) may take in or give out current."""

    def __init__(self, wiring, ports):
        self.wiring = wiring
        self.ports = {name.upper() for name in ports}
        self.injections = {name: {} for name in wiring.nets}
        self.body_currents = [0.0] * len(wiring.resistors)

    def inject(self, net, node, current):
        self.injections[net][node] = self.injections[net].get(node, 0.0) + current

    def feed_transistors(self, currents):
        widths = {}
        for finger in self.wiring.fingers:
            (first, _), (second, _) = finger["sides"]
            key = role(finger["gate"].lower(), first.lower(), second.lower())
            widths[key] = widths.get(key, 0.0) + finger["width"]
        missing = sorted(set(currents) - set(widths))
        if missing:
            raise WiringError(f"no drawn transistor for {missing[0]}")
        unfed = sorted(key for key in widths if key not in currents and key[1][0] != key[1][1])
        if unfed:
            raise WiringError(f"no current for the drawn transistors of {unfed[0]}")
        for finger in self.wiring.fingers:
            (first, first_node), (second, second_node) = finger["sides"]
            key = role(finger["gate"].lower(), first.lower(), second.lower())
            if first == second:
                continue
            share = currents[key] * finger["width"] / widths[key]
            a, b = key[1]
            for name, node in ((first, first_node), (second, second_node)):
                self.inject(name, node, -share if name.lower() == a else share)

    def feed_resistors(self):
        """Resistor currents from the balance of each inner net, resistor by resistor along a
        chain towards a port; a resistor between two ports carries none."""
        groups = {}
        for number, resistor in enumerate(self.wiring.resistors):
            nets = tuple(sorted(name for name, _ in resistor["ends"]))
            groups.setdefault(nets, []).append(number)
        settled = set()
        changed = True
        while changed:
            changed = False
            for nets, strips in groups.items():
                if nets in settled or nets[0] == nets[1]:
                    continue
                for inner, outer in (nets, nets[::-1]):
                    others = [key for key in groups if inner in key and key != nets and key not in settled]
                    if inner in self.ports or others:
                        continue
                    balance = sum(self.injections[inner].values())
                    for strip in strips:
                        self.body_currents[strip] = balance / len(strips)
                        for name, node in self.wiring.resistors[strip]["ends"]:
                            self.inject(name, node, -balance / len(strips) if name == inner
                                        else balance / len(strips))
                    settled.add(nets)
                    changed = True
                    break

    def pins(self, name):
        """Nodes where a net may take in or give out current: its port pin, if it is a port."""
        if name not in self.ports:
            return []
        net, node = self.wiring.pin(name)
        return [node]

    def densities(self):
        """(ratio, current mA, kind, layer, place, net) of every wire, cut and resistor body
        that carries current."""
        items = []
        for name, net in self.wiring.nets.items():
            injections = self.injections[name]
            if not any(abs(value) > 1e-9 for value in injections.values()):
                continue
            voltages = net.solve(injections, self.pins(name))
            for a, b, ohms, kind, layer, width, place in net.links:
                if kind == "device":
                    continue
                current = abs(voltages[a] - voltages[b]) / ohms * 1e3
                if kind == "wire":
                    limit = wire_limit_ma(layer, width)
                else:
                    limit = CUT_LIMIT_MA[layer] * width
                items.append((current / limit, current, kind, layer, place, name))
        for resistor, current in zip(self.wiring.resistors, self.body_currents):
            per_um = BODY_LIMIT_MA_PER_UM[resistor["kind"]]
            if per_um is None or current == 0.0:
                continue
            current = abs(current) * 1e3
            names = "-".join(sorted(name for name, _ in resistor["ends"]))
            items.append((current / (per_um * resistor["width"]), current, "body", resistor["kind"],
                          resistor["place"], names))
        return items

    def terminals(self, selector, spare):
        """(net, [(label, node, links)]) of one terminal selector. A terminal of several nodes
        gets a node of its own from spare (an iterator of unused node numbers), joined to its
        nodes by ideal links that only its own pairs see."""
        wiring = self.wiring
        kind = selector[0]
        found = []
        if kind == "pin":
            net, node = wiring.pin(selector[1])
            return net, [(f"pin {selector[1].upper()}", node, ())]
        if kind in ("gate", "sd"):
            if kind == "gate":
                gate, pair = selector[1], selector[2]
                wanted, on = role(gate, *pair), gate
            else:
                on, gate, pair = selector[1], selector[2], selector[3]
                wanted = role(gate, *pair)
            pieces = {}
            for finger in wiring.fingers:
                (first, first_node), (second, second_node) = finger["sides"]
                if role(finger["gate"].lower(), first.lower(), second.lower()) != wanted:
                    continue
                entry = pieces.setdefault(finger["piece"], dict(nodes=set(), place=finger["place"]))
                if kind == "gate":
                    entry["nodes"].add(finger["piece"])
                else:
                    entry["nodes"].update(node for name, node in finger["sides"] if name.lower() == on)
            net = wiring.nets.get(on.upper())
            if net is None or not pieces:
                raise WiringError(f"no transistor piece for {selector}")
            for entry in pieces.values():
                nodes = sorted(entry["nodes"])
                place = entry["place"]
                links = ()
                if len(nodes) == 1:
                    node = nodes[0]
                else:
                    node = next(spare)
                    links = tuple((node, other, IDEAL, "device", "", 0, place) for other in nodes)
                found.append((f"{kind} of piece at ({place[0]:.0f}, {place[1]:.0f})", node, links))
            return net, found
        if kind == "head":
            on, pair = selector[1], tuple(sorted(selector[2]))
            net = wiring.nets.get(on.upper())
            for resistor in wiring.resistors:
                names = tuple(sorted(name.lower() for name, _ in resistor["ends"]))
                if names == pair:
                    node = [index for name, index in resistor["ends"] if name.lower() == on][0]
                    found.append((f"{pair[0]}-{pair[1]} resistor head", node, ()))
            if not found:
                raise WiringError(f"no resistor between {pair[0]} and {pair[1]}")
            return net, found
        top_net, bottom_net = selector[1], selector[2]
        net = None
        for plate in wiring.plates:
            if plate["top"][0].lower() != top_net or plate["bottom"][0].lower() != bottom_net:
                continue
            place = plate["place"]
            if kind == "top":
                net = wiring.nets[plate["top"][0]]
                found.append((f"top plate at ({place[0]:.0f}, {place[1]:.0f})", plate["top"][1], ()))
            else:
                net = wiring.nets[plate["bottom"][0]]
                node = next(spare)
                links = tuple((node, other, IDEAL, "device", "", 0, place) for other in plate["bottom"][1])
                found.append((f"bottom plate at ({place[0]:.0f}, {place[1]:.0f})", node, links))
        if not found:
            raise WiringError(f"no MIM plate from {top_net} to {bottom_net}")
        return net, found

    def resistances(self, signals=SIGNALS):
        """(ohms, net, first terminal, second terminal) of every pair of every signal connection.
        Each pair is solved with its own two terminals' joins only, so the other pieces
        cannot short the track between them."""
        results = []
        for key, selectors in signals.items():
            # a key NET/PART is one connection of several on that net
            name = key.split("/")[0]
            if name not in self.wiring.nets:
                raise WiringError(f"no net {name} in the layout")
            terminals, nets = [], set()
            spare = itertools.count(self.wiring.nets[name].count)
            for group, selector in enumerate(selectors):
                net, found = self.terminals(selector, spare)
                nets.add(net.name)
                terminals += [(label, node, links, group) for label, node, links in found]
            if nets != {name}:
                raise WiringError(f"the terminals of signal {name} lie on {', '.join(sorted(nets))}")
            # pieces of one device are one element in parallel, so only pairs of elements count
            pairs = [(a, b) for a, b in itertools.combinations(terminals, 2) if a[3] != b[3]]
            values = net.resistance([(a[1], b[1], a[2] + b[2]) for a, b in pairs])
            results += [(value, name, a[0], b[0]) for value, (a, b) in zip(values, pairs)]
        return results


def report(bench, worst=8, signals=SIGNALS):
    """Print the worst items; returns the worst current ratio and the worst series resistance."""
    items = sorted(bench.densities(), reverse=True)
    if not items:
        raise WiringError("no current reached the wiring")
    for ratio, current, kind, layer, (x, y), net in items[:worst]:
        print(f"current {ratio:.3f} of the limit: {net} {layer} {kind} at ({x:.2f}, {y:.2f}), {current:.3f} mA")
    resistances = sorted(bench.resistances(signals), reverse=True)
    if not resistances:
        raise WiringError("no signal connection found")
    for ohms, net, first, second in resistances[:worst]:
        print(f"series resistance {ohms:.3f} ohm: {net}, {first} to {second}")
    return items[0][0], resistances[0][0]


def measure(wiring, path, ports, currents, signals=SIGNALS):
    """em_ratio_max, signal_r_max_ohm and signal_r_worst_cut_ohm of a layout under the
    transistor currents, with the worst items printed."""
    bench = Bench(wiring, ports)
    bench.feed_transistors(currents)
    bench.feed_resistors()
    em, ohms = report(bench, signals=signals)
    cuts = max(Bench(Wiring(path, CUT_OHMS_MAX, wiring.temperature), ports).resistances(signals))
    print(f"series resistance with every cut at the kit's most: {cuts[0]:.3f} ohm, {cuts[1]}, "
          f"{cuts[2]} to {cuts[3]}")
    return em, ohms, cuts[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/binbal_core.gds")
    parser.add_argument("--template", default="benches/op.sp")
    parser.add_argument("--wrapper", default="cells/binbal.spice")
    args = parser.parse_args(argv)

    try:
        header, netlist, folder, temperature = headroom.signoff_environment(
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
        try:
            temperature = float(temperature)
        except ValueError:
            raise WiringError(f"SIGNOFF_TEMP is {temperature!r}, not a temperature") from None
        wiring = Wiring(args.gds, temperature=temperature)
        subckts = headroom.read_subckts(open(netlist).read())
        ports = subckts.get("binbal_core", ([], []))[0]
        nodes = core_nodes(open(args.template).read(), open(args.wrapper).read())
        if len(nodes) != len(ports):
            raise WiringError(f"binbal_core has {len(ports)} ports and its instance {len(nodes)} nodes")
        devices = headroom.transistors(subckts, "binbal_core", headroom.PLACES["binbal_core"], dict(zip(ports, nodes)))
        if not devices:
            raise WiringError("no transistor of binbal_core in the netlist")
        text = headroom.deck(open(args.template).read(), header, netlist,
                             headroom.wrapper_lines(args.wrapper, set(headroom.PLACES)), devices, control(devices))
        # a port's node is named by the wrapper (LFB_CORE), so it goes back to the port's name
        names = {node: port.lower() for port, node in zip(ports, nodes)}
        currents = op_currents(headroom.run_ngspice(folder, "wiring", text), devices, names)

        figures = measure(wiring, args.gds, ports, currents)
    except (OSError, WiringError, headroom.HeadroomError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1

    for name, value in zip(("em_ratio_max", "signal_r_max_ohm", "signal_r_worst_cut_ohm"), figures):
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
