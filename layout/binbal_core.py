# binbal_core layout: kit PCells in rows, every finger on its own via stack, supplies on TopMetal1
import math

import pya

# Device sizes (um)
# w is the total width and ng the total finger count, as in the schematic. A device
# is drawn as equal parallel pieces, a resistor as equal parallel strips and a capacitor
# as count equal plates.
SIZES = {
    "MN1": dict(kind="nmos", w=168, l=0.13, ng=84, pieces=1),
    "MP1": dict(kind="pmos", w=160, l=0.13, ng=80, pieces=2),
    "MSF": dict(kind="nmos", w=180, l=0.13, ng=90, pieces=2),
    "MCS": dict(kind="nmos", w=180, l=0.13, ng=90, pieces=2),
    "MSN": dict(kind="nmos", w=900, l=0.5, ng=90, pieces=6),
    "MCN": dict(kind="nmos", w=900, l=0.5, ng=90, pieces=6),
    "MBP1": dict(kind="pmos", w=2, l=0.13, ng=1, pieces=1),
    "MBN1": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "MBP2": dict(kind="pmos", w=4, l=0.13, ng=2, pieces=1),
    "MBN2": dict(kind="nmos", w=2, l=0.13, ng=1, pieces=1),
    "MCBN": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "MCBP": dict(kind="pmos", w=1, l=0.13, ng=1, pieces=1),
    "MCBG": dict(kind="nmos", w=0.5, l=0.13, ng=1, pieces=1),
    "MCGP": dict(kind="pmos", w=2, l=0.13, ng=1, pieces=1),
    "MCG": dict(kind="nmos", w=0.5, l=0.13, ng=1, pieces=1),
    "MCSN": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "MCCN": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "RF": dict(kind="rsil", w=1, l=30, strips=1),
    "RD": dict(kind="rsil", w=8, l=31, strips=2),
    "RDP": dict(kind="rppd", w=26, l=2, strips=1),
    "RS": dict(kind="rsil", w=4, l=25, strips=1),
    "RLP": dict(kind="rsil", w=4, l=6, strips=1),
    "RP": dict(kind="rppd", w=1, l=5.6, strips=1),
    "RB": dict(kind="rppd", w=1, l=3.4, strips=1),
    "RSN": dict(kind="rppd", w=1, l=10, strips=1),
    "RCN": dict(kind="rppd", w=1, l=10, strips=1),
    "RVP": dict(kind="rppd", w=1, l=38, strips=1),
    "RVN": dict(kind="rppd", w=1, l=38, strips=1),
    "CIN": dict(w=62, l=67.5, count=4),
    "CP": dict(w=56, l=56, count=1),
    "CB": dict(w=70, l=70, count=1),
    "CSB": dict(w=62, l=62, count=4),
    "CO": dict(w=51.6, l=51.6, count=1),
    "MTP": dict(kind="pmos", w=148, l=0.13, ng=74, pieces=2),
    "MTN": dict(kind="nmos", w=8, l=0.13, ng=4, pieces=1),
    "MSH": dict(kind="nmos", w=50, l=0.13, ng=50, pieces=1),
    "MLP1": dict(kind="pmos", w=2, l=0.13, ng=1, pieces=1),
    "MLN1": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "MLP2": dict(kind="pmos", w=4, l=0.13, ng=2, pieces=1),
    "MLN2": dict(kind="nmos", w=2, l=0.13, ng=2, pieces=1),
    "MLP3": dict(kind="pmos", w=4, l=0.13, ng=2, pieces=1),
    "MLN3": dict(kind="nmos", w=2, l=0.13, ng=2, pieces=1),
    "RFL": dict(kind="rsil", w=2, l=12, strips=1),
    "RSH": dict(kind="rsil", w=8, l=4, strips=1),
    "CFL": dict(w=25, l=25, count=1),
    "CSH1": dict(w=111.0, l=29.7, count=1),
    "CSH2": dict(w=54.0, l=68.0, count=1),
    "CSH3": dict(w=111.0, l=15.6, count=1),
    "CSH4": dict(w=20.4, l=37.4, count=1),
}

GDS = globals().get("gds", "build/gds/binbal_core.gds")
PNG = globals().get("png", "")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("binbal_core")
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
# metal fill exclusion, so no chip fill lands next to an RF net
NOFILL = [(8, 23), (10, 23), (30, 23), (50, 23), (67, 23), (126, 23), (134, 23)]
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, space and the metal enclosure kept on every side
# Via1 to Via4 keep the 0.29 um space of large arrays (V1.b1) everywhere.
CUTS = {"Cont": (0.16, 0.18, 0.07), "Via1": (0.19, 0.29, 0.04), "Via2": (0.19, 0.29, 0.04),
        "Via3": (0.19, 0.29, 0.04), "Via4": (0.19, 0.29, 0.04), "TopVia1": (0.42, 0.42, 0.42)}
pcells = {}
placed = {}


def grid(value):
    """Nearest 5 nm grid point, in database units."""
    return int(round(value / 0.005)) * 5


def rect(layer, x0, y0, x1, y1, datatype=None):
    number, kind = LAYERS[layer]
    index = layout.layer(number, kind if datatype is None else datatype)
    top.shapes(index).insert(pya.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))


def label(layer, name, x, y):
    index = layout.layer(LAYERS[layer][0], 25)
    top.shapes(index).insert(pya.Text(name, pya.Trans(grid(x), grid(y))))


def cuts(via, x0, y0, x1, y1, lattice=False):
    """An array of cuts in the box, its enclosure kept; returns the count.
    Centred arrays suit a lone pad. Arrays on the lattice land on one common grid, so
    stacks that overlap share their cuts instead of crowding them."""
    size, space, inset = CUTS[via]
    pitch = size + space
    x0, x1, y0, y1 = min(x0, x1), max(x0, x1), min(y0, y1), max(y0, y1)
    if lattice:
        # corners of large plates need the 0.05 um endcap on both sides
        inset = max(inset, 0.06)
        step = grid(pitch)
        xs = range(math.ceil(grid(x0 + inset) / step), math.floor((grid(x1 - inset) - grid(size)) / step) + 1)
        ys = range(math.ceil(grid(y0 + inset) / step), math.floor((grid(y1 - inset) - grid(size)) / step) + 1)
        origins = [(i * step, j * step) for i in xs for j in ys]
    if not lattice or not origins:
        columns = int((x1 - x0 - 2 * inset + space) / pitch + 1e-6)
        rows = int((y1 - y0 - 2 * inset + space) / pitch + 1e-6)
        left = grid((x0 + x1) / 2 - (columns * pitch - space) / 2)
        bottom = grid((y0 + y1) / 2 - (rows * pitch - space) / 2)
        origins = [(left + i * grid(pitch), bottom + j * grid(pitch)) for i in range(columns) for j in range(rows)]
    if not origins:
        raise ValueError(f"no room for {via} in {x1 - x0:.3f} x {y1 - y0:.3f} um at ({x0:.2f}, {y0:.2f})")
    index = layout.layer(*LAYERS[via])
    width = grid(size)
    for x, y in origins:
        if not claimed(via, x, y, width):
            top.shapes(index).insert(pya.Box(x, y, x + width, y + width))
    return len(origins)


def claimed(via, x, y, width):
    """Marks a cut as placed, and tells whether a cut of the same layer already covers part of it.
    Overlapping arrays share those cuts, so the wiring bench and the extraction see each once."""
    found = placed.setdefault(via, {})
    bucket = (x // 1000, y // 1000)
    for bx in (bucket[0] - 1, bucket[0], bucket[0] + 1):
        for by in (bucket[1] - 1, bucket[1], bucket[1] + 1):
            for ox, oy in found.get((bx, by), ()):
                if ox < x + width and x < ox + width and oy < y + width and y < oy + width:
                    return True
    found.setdefault(bucket, []).append((x, y))
    return False


def stack(x0, y0, x1, y1, bottom, upper, cut_box=None):
    """The same box on every metal from bottom to upper, joined by full via arrays."""
    first, last = METALS.index(bottom), METALS.index(upper)
    for layer in METALS[first:last + 1]:
        rect(layer, x0, y0, x1, y1)
    for via in VIAS[first:last]:
        cuts(via, *(cut_box or (x0, y0, x1, y1)), lattice=via != "TopVia1")


def place(name, params, x, y, mirror=False, rotation=0):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    trans = pya.Trans(rotation, mirror, grid(x), grid(y))
    top.insert(pya.CellInstArray(pcells[key].cell_index(), trans))
    return pcells[key].bbox().transformed(trans)


def fmt(value):
    return "%gu" % value


# Tracks
# A track is a horizontal Metal3 wire. A stacked track doubles it on Metal4, and a tower
# carries it through Metal5 to TopMetal1, where the supplies run.
TRACK_SPACE = 0.5
TOWER_SPACE = 1.7


class Track:
    def __init__(self, net, width, kind="track"):
        self.net, self.width, self.kind = net, width, kind
        self.shared = False
        self.top = False
        self.points = []
        self.reach = []

    def upper(self):
        """Carries TopMetal1, so it keeps a TopMetal1 space from its neighbour."""
        return self.kind == "tower" or self.top

    def middle(self):
        return (self.y0 + self.y1) / 2


class Band:
    """Tracks stacked upwards in the order given."""

    def __init__(self, name, tracks):
        self.name = name
        self.tracks = tracks

    def place(self, y):
        for index, track in enumerate(self.tracks):
            if index:
                previous = self.tracks[index - 1]
                if previous.upper() and track.upper():
                    y += TOWER_SPACE
                else:
                    y += TRACK_SPACE if max(previous.width, track.width) >= 0.9 else 0.4
            track.y0, track.y1 = y, y + track.width
            y += track.width
        return y

    def get(self, net):
        for track in self.tracks:
            if track.net == net:
                return track
        raise KeyError(f"no {net} track in band {self.name}")


def draw_track(track, spines):
    xs = track.points + track.reach
    low, high = min(xs) - 0.6, max(xs) + 0.6
    if track.kind == "track":
        rect("Metal3", low, track.y0, high, track.y1)
    elif track.kind == "stack":
        stack(low, track.y0, high, track.y1, "Metal3", "Metal4")
    else:
        # the tower stands over the devices alone, and TopMetal1 goes on to its spine
        devices = [min(track.points) - 0.6, max(track.points) + 0.6]
        stack(devices[0], track.y0, devices[1], track.y1, "Metal3", "TopMetal1")
        if track.reach:
            rect("Metal3", low, track.y0, high, track.y1)
        spine = spines[track.net]
        rect("TopMetal1", min(devices[0], spine), track.y0, max(devices[1], spine), track.y1)


# Transistor rows
# The active area has its source/drain side towards the band that holds the row's
# source and drain tracks, and its gate bar on the other side. A flipped row is mirrored
# in y. Every source and drain finger takes two Via1 cuts and its own Metal2 stub to its
# track, where two Via2 cuts land it. The gate bar is stacked to Metal3 along its whole
# length, so a gate net is reached without a single cut.
GAP = 1.6
PAD = (0.1, 0.9)
BAR = (0.2, 1.0)


class Row:
    def __init__(self, name, pieces, flip=False, gate=None, zone=0.0):
        self.name, self.pieces, self.flip, self.gate, self.zone = name, pieces, flip, gate, zone
        self.wmax = max(SIZES[entry[0]]["w"] / SIZES[entry[0]]["ng"] for entry in pieces
                        if entry[0] in SIZES)
        self.gates = {}
        self.segments = []

    def height(self):
        return self.wmax + BAR[1] + self.zone

    def local(self, value):
        return self.base - value if self.flip else self.base + value

    def span(self, low, high):
        return sorted((self.local(low), self.local(high)))

    def gate_track(self):
        low, high = self.span(self.wmax + BAR[0], self.wmax + BAR[1])
        return low, high

    def bus(self):
        """The gate bus beyond the bar: its span across the row."""
        return self.span(self.wmax + BAR[1], self.wmax + BAR[1] + self.zone)


def stub(row, x, track, finger, outward=0):
    """Via1 cuts along a finger at x, and a Metal2 stub down to Via2 cuts across the track.
    A finger too short for two cuts in a column gets a second column on the outward side."""
    if finger >= 1.0:
        pad = (PAD[0], finger - PAD[0])
    else:
        pad = (finger / 2 - 0.15, finger / 2 + 0.15)
    left = x - 0.135 + min(0.0, 0.48 * outward)
    right = x + 0.135 + max(0.0, 0.48 * outward)
    # a long finger has its Via1 column already, and a wide Metal2 beside it would need more space
    wide_pad = outward and finger < 1.0
    low, high = row.span(*pad)
    rect("Metal1", left if wide_pad else x - 0.135, low, right if wide_pad else x + 0.135, high)
    cuts("Via1", left if wide_pad else x - 0.135, low, right if wide_pad else x + 0.135, high)
    near, far = (track.y0, track.y1) if row.flip else (track.y1, track.y0)
    if track.shared:
        # rows on both sides land here, so each keeps to its own half
        far = (near + far) / 2 + (0.15 if near > far else -0.15)
    end = far
    rect("Metal2", x - 0.14, min(low, high, end), x + 0.14, max(low, high, end))
    # Metal1 doubles the stub, joined along its length, so a long stub costs about half
    rect("Metal1", x - 0.135, min(low, high, end), x + 0.135, max(low, high, end))
    if end < min(low, high) - 0.8:
        cuts("Via1", x - 0.135, end + 0.1, x + 0.135, min(low, high) - 0.3)
    elif end > max(low, high) + 0.8:
        cuts("Via1", x - 0.135, max(low, high) + 0.3, x + 0.135, end - 0.1)
    if wide_pad:
        rect("Metal2", left - 0.005, low, right + 0.005, high)
    if outward:
        rect("Metal2", left - 0.005, min(near, far), right + 0.005, max(near, far))
    cuts("Via2", left - 0.005 if outward else x - 0.14, near,
         right + 0.005 if outward else x + 0.14, far + (0.05 if far < near else -0.05))
    track.points.append(x)


def draw_row(row, x, band, gate_band=None):
    row.x0 = x
    well = []
    for entry in row.pieces:
        if entry[0] == "gap":
            x += entry[1]
            continue
        if entry[0] in ("ptap", "ntap"):
            cell = "ptap1" if entry[0] == "ptap" else "ntap1"
            place(cell, {"w": "1u", "l": fmt(row.wmax)}, x, row.base, row.flip)
            stub(row, x + 0.5, band.get(entry[1]), row.wmax)
            if entry[0] == "ntap":
                well += [x, x + 1]
            x += 1 + GAP
            continue
        device, index, gate, drain, source = entry
        size = SIZES[device]
        fingers = size["ng"] // size["pieces"]
        finger = size["w"] / size["ng"]
        pitch = size["l"] + 0.38
        width = fingers * pitch + 0.3
        place(size["kind"], {"w": fmt(finger * fingers), "l": fmt(size["l"]), "ng": str(fingers)},
              x, row.base, row.flip)
        if size["kind"] == "pmos":
            well += [x, x + width]

        # gate bar with two rows of contacts, stacked to its Metal3 segment
        low, high = row.span(finger + 0.12, finger + 0.92)
        rect("GatPoly", x, low, x + width, high)
        for row_low in (0.27, 0.61):
            contact_low, contact_high = row.span(finger + row_low, finger + row_low + 0.16)
            contact = x + 0.1
            while contact + 0.26 <= x + width:
                rect("Cont", contact, contact_low, contact + 0.16, contact_high)
                contact += 0.5
        low, high = row.span(finger + BAR[0], finger + BAR[1])
        stack(x, low, x + width, high, "Metal1", "Metal3")
        row.gates[(device, index)] = (x, x + width)
        if row.gate is None:
            row.segments.append((gate, x, x + width, low, high))
        else:
            # a shorter finger leaves a step between its bar and the row's gate track
            track_low, track_high = row.gate_track()
            rect("Metal3", x, min(low, track_low), x + width, max(high, track_high))

        # sources on even stripes, drains on odd ones
        for k in range(fingers + 1):
            stripe = x + 0.15 + k * pitch
            # the small switches land on narrow tracks, so their outer stripes take two columns
            small = finger < 1.0 or fingers <= 2
            outward = 0 if not small else (-1 if k == 0 else 1 if k == fingers else 0)
            stub(row, stripe, band.get(source if k % 2 == 0 else drain), finger, outward)
        x += width + GAP

    row.x1 = x - GAP
    if well:
        low, high = row.span(-0.5, row.wmax + 0.5)
        rect("NWell", min(well) - 0.5, low, max(well) + 0.5, high)

    # per-piece gates rise on Metal4 to their tracks in the gate band
    for net, left, right, low, high in row.segments:
        track = gate_band.get(net)
        # the two sink rows share their gate band, so their risers are set apart
        middle = (left + right) / 2
        if right - left > 6:
            middle += 2.0 if row.flip else -2.0
        ends = [low, high, track.y0, track.y1]
        rect("Metal4", middle - 0.4, min(ends), middle + 0.4, max(ends))
        cuts("Via3", middle - 0.4, low, middle + 0.4, high)
        cuts("Via3", middle - 0.4, track.y0, middle + 0.4, track.y1)
        track.points.append(middle)
    if row.gate is not None:
        row.gate_x = (row.x0, row.x1)


POOLS = {name: list(range(size["pieces"])) for name, size in SIZES.items() if "pieces" in size}


def interleaved(pair, order, gates, drains, sources):
    pieces = []
    for letter in order:
        side = "AB".index(letter)
        device = pair[side]
        pieces.append((device, POOLS[device].pop(0), gates[side], drains[side], sources[side]))
    return pieces


def tapped(pieces, tap=("ptap", "VSS")):
    """A substrate tie on both sides of every piece, for the latch-up rule LU.b."""
    entries = [tap]
    for piece in pieces:
        entries += [piece, tap]
    return entries


def mim(name, x, y):
    size = SIZES[name]
    place("cmim", {"w": fmt(size["w"]), "l": fmt(size["l"])}, x, y)


def mim_bank(name, x, y, ranks):
    """Equal plates in columns of the given ranks, bottom plates merged on Metal5 and top plates on TopMetal1."""
    size = SIZES[name]
    pitch_x, pitch_y = size["w"] + 2, size["l"] + 2
    columns = (size["count"] + ranks - 1) // ranks
    for k in range(size["count"]):
        column, rank = k // ranks, k % ranks
        left, bottom = x + column * pitch_x, y + rank * pitch_y
        mim(name, left, bottom)
        if k + ranks < size["count"]:
            rect("TopMetal1", left + size["w"] - 5, bottom + 5, left + pitch_x + 5, bottom + size["l"] - 5)
        if rank + 1 < ranks and k + 1 < size["count"]:
            rect("TopMetal1", left + 5, bottom + size["l"] - 5, left + size["w"] - 5, bottom + pitch_y + 5)
    right = x + (columns - 1) * pitch_x + size["w"]
    high = y + (min(ranks, size["count"]) - 1) * pitch_y + size["l"]
    rect("Metal5", x - 0.6, y - 0.6, right + 0.6, high + 0.6)
    return right, high


def resistor(name, x, y, horizontal=False):
    """Strips of a resistor from (x, y), the lower left of its first strip body.
    Returns the two head boxes on Metal1, first the one at (x, y), then the far one."""
    size = SIZES[name]
    strip = size["w"] / size["strips"]
    params = {"w": fmt(strip), "l": fmt(size["l"])}
    if size["kind"] == "rppd":
        params["b"] = "0"
    head = 0.33 if size["kind"] == "rsil" else 0.43
    span = size["strips"] * strip + (size["strips"] - 1) * 1.0
    for k in range(size["strips"]):
        offset = k * (strip + 1.0)
        if horizontal:
            place(size["kind"], params, x, y + offset + strip, rotation=3)
        else:
            place(size["kind"], params, x + offset, y)
    if horizontal:
        near = (x - head, y, x, y + span)
        far = (x + size["l"], y, x + size["l"] + head, y + span)
    else:
        near = (x, y - head, x + span, y)
        far = (x, y + size["l"], x + span, y + size["l"] + head)
    return near, far


def head_pad(box, side, depth, bottom="Metal1", upper="Metal3"):
    """A pad beyond a resistor head, stacked to the upper metal with full arrays.
    side is the direction away from the body: 'down', 'up', 'left' or 'right'."""
    x0, y0, x1, y1 = box
    if side == "down":
        pad = (x0, y0 - depth, x1, y1)
    elif side == "up":
        pad = (x0, y0, x1, y1 + depth)
    elif side == "left":
        pad = (x0 - depth, y0, x1, y1)
    else:
        pad = (x0, y0, x1 + depth, y1)
    stack(*pad, bottom, upper)
    return pad


def spine(net, x, width, tracks, layer="Metal4"):
    """A vertical wire over the listed tracks, with via arrays down to each."""
    ys = [value for track in tracks for value in (track.y0, track.y1)]
    rect(layer, x - width / 2, min(ys), x + width / 2, max(ys))
    for track in tracks:
        assert track.net == net, (net, track.net)
        box = (x - width / 2, track.y0, x + width / 2, track.y1)
        if layer == "Metal5":
            rect("Metal4", *box)
            cuts("Via4", *box)
        if track.kind != "stack":
            cuts("Via3", *box)
        track.reach.append(x)

def gate_bus(row, start, clear=(), top_spans=(), end=None):
    """The gate bars of a row joined across its zone: Metal1 to Metal4 over each piece, and a
    bus along the row on Metal4, Metal5 and TopMetal1. Metal5 and its cuts keep out of the
    clear spans, where another net crosses on Metal5; TopMetal1 runs over the top spans."""
    low, high = row.bus()
    bar_low, bar_high = row.gate_track()
    for x0, x1 in row.gates.values():
        stack(x0, min(low, bar_low), x1, max(high, bar_high), "Metal1", "Metal4")
    end = row.x1 if end is None else end
    edges = [start] + [value for span in sorted(clear) for value in span] + [end]
    for a, b in zip(edges[::2], edges[1::2]):
        if b - a < 2.0:
            continue
        # no Metal4 under a crossing tab, which would couple the gate to that output
        rect("Metal4", a, low, b, high)
        rect("Metal5", a, low, b, high)
        cuts("Via4", a, low, b, high, lattice=True)
        for t0, t1 in top_spans:
            if min(b, t1) - max(a, t0) > 2.0:
                cuts("TopVia1", max(a, t0), low, min(b, t1), high)
    for t0, t1 in top_spans:
        rect("TopMetal1", t0, low, t1, high)
    return low, high


# Floorplan
# Along the bottom edge, from the pad: the input coupling bank, the input stage under CP,
# RF, the X drop, RLP, CB, and the balun column with its channel. The output plates stand
# at the right edge. The power-down row sits above CP at the top edge, and the bypass bank
# fills the top between it and the output plates. The inductors lie in a row under the
# bottom edge, so LGA to LPB leave the core there in the order of their routes.
cin, cb, cp, co, csb = (SIZES[name] for name in ("CIN", "CB", "CP", "CO", "CSB"))
TM_SPACE = 1.7
# The kit's plates draw their TopMetal1 up to 0.05 um past the MIM edge at some sizes.
TM_REACH = 0.05

# Input coupling bank, its bottom plates on the bottom edge
cin_right, cin_top = mim_bank("CIN", 0, 0.6, 2)
rect("TopMetal1", -0.6, 26.0, 2.0, 36.0)
label("TopMetal1", "RFIN", -0.6, 31.0)
label("Metal5", "LGA", cin_right - 6.0, 0.0)

# Supply straps of the input stage, between the bank and CP
STRAP_VSS = (cin_right + TM_REACH + TM_SPACE, cin_right + TM_REACH + TM_SPACE + 2.2)
STRAP_VDD = (STRAP_VSS[1] + TM_SPACE, STRAP_VSS[1] + TM_SPACE + 2.2)
XCP = STRAP_VDD[1] + TM_SPACE + TM_REACH
XR = XCP

# Input stage: the IN bus on the bottom edge, MN1, the X band, MP1 and the GP bus under CP
mn1 = Row("mn1", [("ptap", "VSS"), ("MN1", 0, "IN", "X", "VSS"), ("ptap", "VSS")], flip=True, gate="IN", zone=3.0)
band_x = Band("input", [Track("VSS", 1.8, "tower"), Track("X", 3.0, "stack"), Track("VDD", 1.8, "tower")])
band_x.get("X").shared = True
band_x.get("X").top = True
# MP1 keeps two pieces, so no P+ lies more than 20 um from an n-tie (LU.a)
mp1 = Row("mp1", [("ntap", "VDD"), ("MP1", 0, "GP", "X", "VDD"), ("ntap", "VDD"), ("MP1", 1, "GP", "X", "VDD"),
                  ("ntap", "VDD")], gate="GP", zone=3.0)
# the ring's bottom side runs under the IN bus, clear of the gate stacks
mn1.base = mn1.height() + 0.9
mp1.base = band_x.place(mn1.base + 0.4) + 0.4
draw_row(mn1, XR, band_x)
draw_row(mp1, XR, band_x)
R_IN = max(mn1.x1, mp1.x1)
CP_Y = mp1.bus()[1] + 1.2
mim("CP", XCP, CP_Y)
CP_TOP = CP_Y + cp["l"] + 0.6

# the ring drops to the VSS tower of the input band
ring = (XR - 1.8, 0.1, R_IN + 1.8, mp1.bus()[1] + 1.2)


def ring_side(x0, y0, x1, y1):
    rect("Activ", x0, y0, x1, y1)
    rect("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect("Metal1", x0, y0, x1, y1)
    cuts("Cont", x0, y0, x1, y1)


left, bottom, right, high = ring
# the bottom side ends 0.22 um below the IN bus (M1.e)
side_start = mn1.bus()[0] - 0.22
ring_side(left, bottom, right, side_start)
ring_side(left, high - 0.6, right, high)
ring_side(left, side_start, left + 0.6, high - 0.6)
ring_side(right - 0.6, side_start, right, high - 0.6)
vss_x = band_x.get("VSS")
stack(left, vss_x.y0, left + 0.6, vss_x.y1, "Metal1", "Metal3")
vss_x.reach.append(left + 0.3)

# Input node: the IN bus under MN1, its TopMetal1 from the LGB pin to a strap up into CP
in_strap = (R_IN + 2.0, R_IN + 4.4)
assert in_strap[1] < XCP + cp["w"] - 0.35, "the IN strap must land inside the CP top plate"
in_low, in_high = gate_bus(mn1, XR - 0.5, (), [(STRAP_VSS[0], in_strap[1])])
rect("TopMetal1", in_strap[0], in_low, in_strap[1], CP_Y + 4.0)
rect("TopMetal1", STRAP_VSS[0], 0.0, STRAP_VSS[0] + 4.0, in_high)
label("TopMetal1", "LGB", STRAP_VSS[0] + 0.2, 0.0)

# MP1 gates: the GP bus rises on Metal5 into the CP bottom plate
gp_low, gp_high = gate_bus(mp1, XR - 0.5, ())
rect("Metal5", XR - 0.5, gp_low, mp1.x1, CP_Y)

# RF beside CP, its far head on the bottom edge (LFA) and its near head on the CP top plate
rf = SIZES["RF"]
x_rf = XCP + cp["w"] + 0.6 + 0.8
rf_near, rf_far = resistor("RF", x_rf + 1.5, 2.0)
# The LFA pad spreads sideways under the head, and on Metal2 and Metal3 over RF's body
lfa_pad = (R_IN + 2.6, x_rf + 4.0)
stack(lfa_pad[0], 0.0, lfa_pad[1], rf_near[3], "Metal1", "Metal3")
stack(lfa_pad[0], rf_near[3], lfa_pad[1], in_high + 0.6, "Metal2", "Metal3")
label("Metal3", "LFA", x_rf + 2.0, 0.0)
# The head is only 1 um wide, so its pad is large: the current spreads over many cuts
# on each level and converges on Metal1 and Metal2 just next to the head.
stack(x_rf, rf_far[1], x_rf + 10.0, rf_far[3] + 9.0, "Metal1", "TopMetal1")
rect("TopMetal1", XCP + cp["w"] - 4.0, rf_far[1], x_rf + 4.0, rf_far[3] + 3.0)
# and straight down to the IN bus, which runs on over the LFA head on TopMetal1 alone
RF_STRAP = x_rf + 4.0
rect("TopMetal1", x_rf, in_low, RF_STRAP, rf_far[1])
rect("TopMetal1", in_strap[1], in_low, RF_STRAP, in_high)

# X to the bottom edge past RF (LFB)
x_track = band_x.get("X")
x_drop = x_rf + 5.0
x_track.reach.append(x_drop + 1.5)
# X keeps to its track height under the LGB straps, since X to LGB is Miller capacitance
stack(R_IN, x_track.y0, x_drop + 3.7, x_track.y1, "Metal3", "Metal5")
stack(x_drop - 0.6, 0.0, x_drop + 3.7, x_track.y1, "Metal3", "Metal5")
label("Metal5", "LFB", x_drop + 1.5, 0.0)

# Second gain setting, in a column between the X drop and RLP
# From the bottom: the NMOS gate band, the NMOS row, the switch band with X level with the
# X drop, the PMOS row and its gate band. The transmission gate's two halves share their X and
# FL stripes, so stubs that meet on Metal2 are on one net, and the buffer's NMOS and PMOS
# lie apart, since their stubs would meet on different nets. XRSH stands left of the rows under X, XCFL and XRFL sit over the
# rows' left end beside the IN pad, and the lower shunt plate covers the buffer.
LG_X = x_drop + 7.0
LG_W = 122.0
LG_ROWS = LG_X + 10.0
lg_gn = Band("step n gates", [Track("LOWGAIN", 0.6), Track("LGN", 0.6), Track("LGON", 0.6)])
lg_n = Row("step n", [("ptap", "VSS"), ("MTN", 0, "LGON", "FL", "X"), ("ptap", "VSS"), ("gap", 10.2),
                      ("MSH", 0, "LGON", "SHB", "VSS"), ("ptap", "VSS"), ("MLN1", 0, "LOWGAIN", "LGN", "VSS"),
                      ("MLN2", 0, "LGN", "LGON", "VSS"), ("MLN3", 0, "LGON", "LGOFF", "VSS"), ("ptap", "VSS")], flip=True)
lg_band = Band("step", [Track("VSS", 0.6), Track("SHB", 3.4, "stack"), Track("X", 3.0, "stack"), Track("FL", 3.4, "stack"),
                        Track("LGN", 0.6), Track("LGON", 0.6), Track("LGOFF", 0.6), Track("VDD", 0.6)])
lg_p = Row("step p", [("ntap", "VDD"), ("MTP", 0, "LGOFF", "FL", "X"), ("ntap", "VDD"), ("MTP", 1, "LGOFF", "FL", "X"),
                      ("ntap", "VDD"), ("gap", 9.0), ("MLP1", 0, "LOWGAIN", "LGN", "VDD"),
                      ("MLP2", 0, "LGN", "LGON", "VDD"), ("MLP3", 0, "LGON", "LGOFF", "VDD"), ("ntap", "VDD")])
lg_gp = Band("step p gates", [Track("LGOFF", 0.6), Track("LOWGAIN", 0.6), Track("LGN", 0.6), Track("LGON", 0.6)])
lg_n.base = lg_gn.place(0.6) + 0.4 + lg_n.height()
lg_p.base = lg_band.place(lg_n.base + 0.4) + 0.4
lg_gp.place(lg_p.base + lg_p.height() + 0.4)
draw_row(lg_n, LG_ROWS, lg_band, lg_gn)
draw_row(lg_p, LG_ROWS, lg_band, lg_gp)
assert lg_n.gates[("MTN", 0)][0] == lg_p.gates[("MTP", 0)][0], "the gate's halves must share their stripes"
LG_ROWS_END = max(lg_n.x1, lg_p.x1)

# X from the drop along its own height into the band
lg_x = lg_band.get("X")
lg_x.reach.append(LG_ROWS + 1.0)
stack(x_drop - 0.6, min(lg_x.y0, x_track.y0), LG_ROWS + 1.0, max(lg_x.y1, x_track.y1), "Metal3", "Metal5")

# Shunt resistor under X: its top head on X, its bottom head on the SH strip to the plate
rsh_near, rsh_far = resistor("RSH", LG_X + 0.5, 3.5)
stack(rsh_far[0], rsh_far[1], rsh_far[2], lg_x.y0 + 1.0, "Metal1", "Metal3")
sh_pad = head_pad(rsh_near, "down", 3.1, "Metal1", "TopMetal1")
# the lower plate covers the buffer and the gate lines' spines
X_CSH2 = lg_n.gates[("MLN1", 0)][0] - 1.0
Y_CSH2 = 1.0
mim("CSH2", X_CSH2, Y_CSH2)
assert Y_CSH2 + SIZES["CSH2"]["l"] + 0.6 + 0.3 <= 0.6 + cb["l"] + 0.2, "the lower shunt plate must clear the G line"
CSH2_RIGHT = X_CSH2 + SIZES["CSH2"]["w"]
assert CSH2_RIGHT + 0.6 + 1.0 <= LG_X + LG_W - 7.4 + 1e-6, "the lower shunt plate crowds the supply lines"
rect("TopMetal1", sh_pad[0], sh_pad[1], X_CSH2 + 4.0, sh_pad[1] + 3.4)

# SHB along its track, then on Metal5 into the lower plate's bottom plate
lg_sb = lg_band.get("SHB")
lg_sb.reach.append(X_CSH2 + 1.0)
sb_start = lg_n.gates[("MSH", 0)][0] + 2.0
rect("Metal5", sb_start, lg_band.get("VSS").y0, X_CSH2 + 1.0, lg_sb.y1)
cuts("Via4", sb_start, lg_sb.y0, X_CSH2 - 1.0, lg_sb.y1, lattice=True)

# Feedback branch: XCFL's top plate on the IN pad, its bottom plate on FL, which rises on
# Metal5 over the PMOS row, and XRFL beside it
lg_fl = lg_band.get("FL")
cfl = SIZES["CFL"]
X_CFL = LG_X + 0.6
Y_CFL = lg_gp.tracks[-1].y1 + 1.6
mim("CFL", X_CFL, Y_CFL)
rect("TopMetal1", x_rf + 9.0, Y_CFL + 4.0, X_CFL + 2.0, Y_CFL + cfl["l"] - 4.0)
fl_rise = (LG_ROWS + 4.5, LG_ROWS + 12.5)
lg_fl.reach += list(fl_rise)
rect("Metal5", fl_rise[0], lg_fl.y0, fl_rise[1], Y_CFL)
# X and FL run on Metal5 too along the gate, so the far stripes stay within the 1 ohm bound
fl_end = lg_p.gates[("MTP", 1)][1]
# X keeps 0.6 um from its wide neighbours on Metal5 (M5.f)
for track, start, inset in ((lg_fl, fl_rise[0], 0.0), (lg_x, LG_ROWS + 1.0, 0.1)):
    rect("Metal5", start, track.y0 + inset, fl_end, track.y1 - inset)
    cuts("Via4", start, track.y0 + inset, fl_end, track.y1 - inset, lattice=True)
# X doubles on TopMetal1 from a space past the RF strap, and FL rises straight into XRFL's pad
x_top = (RF_STRAP + TM_SPACE + 0.1, fl_end)
rect("TopMetal1", x_top[0], lg_x.y0, x_top[1], lg_x.y1)
rect("TopMetal1", x_top[0], min(lg_x.y0, x_track.y0), LG_ROWS + 1.0, max(lg_x.y1, x_track.y1))
cuts("TopVia1", x_top[0], min(lg_x.y0, x_track.y0), LG_ROWS + 1.0, max(lg_x.y1, x_track.y1))
cuts("TopVia1", LG_ROWS + 1.0, lg_x.y0, x_top[1], lg_x.y1)
rfl_near, rfl_far = resistor("RFL", X_CFL + cfl["w"] + 2.5, Y_CFL + 4.0)
# the heads are only 2 um wide, so their pads spread the current over many cuts on each level
rfl_low = (rfl_near[0] - 9.0, rfl_near[1] - 3.0, rfl_near[2] + 3.0, rfl_near[3])
stack(*rfl_low, "Metal1", "Metal5")
rect("Metal5", X_CFL + cfl["w"], rfl_low[1], rfl_low[2], rfl_low[3])
rect("Metal5", rfl_low[0], lg_fl.y0, rfl_low[2], rfl_low[3])
# the far pad keeps clear of XCFL's bottom plate, which is FL
rfl_pad = (X_CFL + cfl["w"] + 0.6 + 0.3, rfl_far[1], rfl_far[2] + 4.5, rfl_far[3] + 4.0)
stack(*rfl_pad, "Metal1", "TopMetal1")
rect("TopMetal1", X_CFL + cfl["w"] - 4.0, rfl_pad[1], rfl_pad[2], rfl_pad[3])

# a fourth plate fills the space over the gate, beside XRFL, its plates joined to the lower one
X_CSH4 = rfl_pad[2] + 2.1
Y_CSH4 = lg_gp.tracks[-1].y1 + 1.2
mim("CSH4", X_CSH4, Y_CSH4)
assert X_CSH4 + SIZES["CSH4"]["w"] <= X_CSH2 - 1.2 + 1e-6 and Y_CSH4 + SIZES["CSH4"]["l"] <= Y_CSH2 + SIZES["CSH2"]["l"] + 1e-6
rect("Metal5", X_CSH4 + SIZES["CSH4"]["w"], Y_CSH4 - 0.6, X_CSH2, Y_CSH4 + SIZES["CSH4"]["l"] + 0.6)
rect("TopMetal1", X_CSH4 + SIZES["CSH4"]["w"] - 4.0, Y_CSH4 + 4.0, X_CSH2 + 4.0, Y_CSH4 + SIZES["CSH4"]["l"] - 4.0)

# Gate lines of the buffer, joined across the three bands at the rows' right end
LG_SPINES = {net: LG_ROWS_END + 1.6 + 1.6 * k for k, net in enumerate(("LOWGAIN", "LGN", "LGON", "LGOFF"))}
for net, x in LG_SPINES.items():
    tracks = [band.get(net) for band in (lg_gn, lg_band, lg_gp) if net in [track.net for track in band.tracks]]
    spine(net, x, 0.8, tracks)

# Peaking damper between the column and CB, its near head on the bottom edge (LPB)
x_rlp = LG_X + LG_W
rlp_near, rlp_far = resistor("RLP", x_rlp + 1.0, 7.0)
stack(x_rlp, 0.0, x_rlp + 6.0, rlp_near[3], "Metal1", "TopMetal1")
label("TopMetal1", "LPB", x_rlp + 3.0, 0.0)
stack(x_rlp, rlp_far[1], x_rlp + 6.0, rlp_far[1] + 6.0, "Metal1", "TopMetal1")
XCB = x_rlp + 8.0
rect("TopMetal1", x_rlp, rlp_far[1], XCB + 5.0, rlp_far[1] + 6.0)
mim("CB", XCB, 0.6)
CB_TOP = 0.6 + cb["l"] + 0.6
label("TopMetal1", "CBT", XCB + cb["w"] / 2, cb["l"] / 2)

# Power-down buffer and clamps in one row above CP, with the gate feeds at its right end
# and the bias pins on the top edge at its left end
clamp = Row("clamp", [("ptap", "VSS"), ("MBN1", 0, "PD", "PDB", "VSS"), ("MBN2", 0, "PDB", "PDBUF", "VSS"),
                      ("MCBN", 0, "PDBUF", "VBN", "VSS"), ("ptap", "VSS"),
                      ("MCBG", 0, "PDBUF", "VBG", "VSS"), ("MCG", 0, "PDBUF", "G", "VSS"),
                      ("MCSN", 0, "PDBUF", "GSN", "VSS"), ("MCCN", 0, "PDBUF", "GCN", "VSS"), ("ptap", "VSS"), ("gap", 1.0),
                      ("ntap", "VDD"), ("MBP1", 0, "PD", "PDB", "VDD"), ("MBP2", 0, "PDB", "PDBUF", "VDD"),
                      ("MCBP", 0, "PDB", "VBP", "VDD"), ("MCGP", 0, "PDB", "GP", "VDD"), ("ntap", "VDD")],
            flip=True)
clamp_gates = Band("clamp gates", [Track("PDBUF", 0.6), Track("PDB", 0.6), Track("PD", 0.6)])
# Each gate track with a feed has a bias line next to it, so the feeds lie 2 um apart.
clamp_band = Band("clamp", [Track("PDB", 0.6), Track("PDBUF", 0.6), Track("G", 0.6), Track("VBG", 0.6),
                            Track("GSN", 0.6), Track("VBN", 0.6), Track("GCN", 0.6), Track("VBP", 0.6),
                            Track("GP", 0.6), Track("VDD", 1.8, "tower"), Track("VSS", 1.8, "tower")])
PINS = ["PD", "PDB", "VBN", "VBP", "VBG"]
PIN_X = {net: STRAP_VSS[0] + 0.4 + 1.6 * k for k, net in enumerate(PINS)}
CLAMP_X = PIN_X[PINS[-1]] + 4.0
# the gate lines turn right over CP's top edge and drop beside it to the line over CB
turn = {"G": CP_TOP + 0.8, "GSN": CP_TOP + 2.0, "GCN": CP_TOP + 3.2}
clamp.base = clamp_gates.place(turn["GCN"] + 1.4) + 0.4 + clamp.height()
clamp_band.place(clamp.base + 0.4)
draw_row(clamp, CLAMP_X, clamp_band, clamp_gates)

spine("PDB", CLAMP_X - 1.2, 0.8, [clamp_gates.get("PDB"), clamp_band.get("PDB")])
spine("PDBUF", CLAMP_X - 2.4, 0.8, [clamp_gates.get("PDBUF"), clamp_band.get("PDBUF")])

# GP drops from its clamp track onto the top edge of the CP bottom plate
X_RISE = clamp.x1 + 1.2
gp_track = clamp_band.get("GP")
rect("Metal5", X_RISE - 0.5, CP_TOP - 1.2, X_RISE + 0.5, gp_track.y1)
rect("Metal4", X_RISE - 0.5, gp_track.y0, X_RISE + 0.5, gp_track.y1)
cuts("Via3", X_RISE - 0.5, gp_track.y0, X_RISE + 0.5, gp_track.y1)
cuts("Via4", X_RISE - 0.5, gp_track.y0, X_RISE + 0.5, gp_track.y1)
gp_track.reach.append(X_RISE)

# Gate feeds at the right end of the clamp band, each next to its own bias line
feeds = [("RB", "G", "VBG"), ("RP", "GP", "VBP"), ("RSN", "GSN", "VBN"), ("RCN", "GCN", "VBN")]
X_FEED = X_RISE + 1.4 * 3 + 1.6
for name, net, line in feeds:
    track, source = clamp_band.get(net), clamp_band.get(line)
    near, far = resistor(name, X_FEED, track.y0, horizontal=True)
    stack(near[0] - 0.8, track.y0, near[2], track.y1, "Metal1", "Metal3")
    track.reach.append(near[0] - 0.4)
    pad = (far[0], track.y0, far[2] + 0.8, track.y1)
    stack(*pad, "Metal1", "Metal4")
    x_jog = pad[2] - 0.4
    rect("Metal4", x_jog - 0.4, min(pad[1], source.y0), x_jog + 0.4, max(pad[3], source.y1))
    cuts("Via3", x_jog - 0.4, source.y0, x_jog + 0.4, source.y1)
    source.reach.append(x_jog)
FEEDS_END = X_FEED + max(SIZES[name]["l"] for name, _, _ in feeds) + 1.3

# Balun column, from the bottom: the sink band, the two sink rows on their shared gate band,
# the balun bands and the balun row with the G bus on top, level with CB
XT = XCB + cb["w"] + 2.6
X_VSS = XT + 1.5
XB = XT + 10
SINK_ORDER = "ABBAAB"
balun = Row("balun", tapped(interleaved(("MSF", "MCS"), "ABBA", ("G", "G"), ("VDD", "BP"), ("BN", "SC"))),
            gate="G", zone=4.0)
band_a = Band("balun", [Track("VSS", 0.6), Track("VDD", 1.8, "tower"), Track("BN", 3.4, "stack"),
                        Track("SC", 3.6, "stack"), Track("BP", 4.2, "stack")])
for net in ("BP", "SC", "BN"):
    band_a.get(net).top = True
# the first sink row has a band of its own, so no stub crosses one coming the other way
band_a2 = Band("sinks below", [Track("VSS", 1.8, "tower"), Track("BN", 1.4, "stack"), Track("SC", 1.4, "stack")])
sink1 = Row("sink1", tapped(interleaved(("MSN", "MCN"), SINK_ORDER, ("GSN", "GCN"), ("BN", "SC"), ("VSS", "VSS"))),
            flip=True)
band_b = Band("sink gates", [Track("GSN", 0.6), Track("GCN", 0.6)])
sink2 = Row("sink2", tapped(interleaved(("MSN", "MCN"), SINK_ORDER[::-1], ("GSN", "GCN"), ("BN", "SC"), ("VSS", "VSS"))))
band_c = Band("sinks", [Track("VSS", 1.8, "tower"), Track("SC", 1.4, "stack"), Track("BN", 1.4, "stack")])
sink2.base = band_c.place(0.6) + 0.4
sink1.base = band_b.place(sink2.base + sink2.height() + 0.4) + 0.4 + sink1.height()
y = band_a2.place(sink1.base + 0.4) + 0.4
balun.base = band_a.place(y) + 0.4
draw_row(balun, XB, band_a)
draw_row(sink1, XB, band_a2, band_b)
draw_row(sink2, XB, band_c, band_b)
ROWS_END = max(row.x1 for row in (balun, sink1, sink2))
assert balun.bus()[1] < CB_TOP - 1.0, "the G bus must meet the CB bottom plate"

# Channel: the SC spine and RS, the sink gate spines, RD under BP, and the VDD spine
X_SC = ROWS_END + 3.5
X_GSN = X_SC + 8.0
X_GCN = X_GSN + 1.6
X_RD = X_GCN + 2.6
rd, rdp, rs = SIZES["RD"], SIZES["RDP"], SIZES["RS"]
rd_span = rd["w"] + rd["strips"] - 1
X_VDD = X_RD + rdp["w"] + 2.5
# the bypass bank spans the top from the feeds to the output plates
# The column of the second setting widens the top by its own width, for its upper plates.
X_CO = max(X_VDD + 1.3 + TM_SPACE + TM_REACH,
           FEEDS_END + 7.0 + 4 * csb["w"] + 6.0 + 0.6 + 2.0 + 0.6 + x_rlp - (x_drop + 4.0))

# G: CB bottom plate and the balun gates on the bus above the balun row. The bus passes
# the VSS spine on Metal4 and Metal5 alone, and its TopMetal1 starts a space clear of CB.
g_low, g_high = gate_bus(balun, XCB + cb["w"] - 2.0, (),
                         [(X_VSS + 3.1, balun.x1)])

# BN and SC spines, and the sink gates up to the line over the column
spine("BN", XT + 5.5, 5.0, [band_a.get("BN"), band_a2.get("BN"), band_c.get("BN")])
sc = band_a.get("SC")
rs_y = band_a.get("BP").y1 + 2.0
spine("SC", X_SC, 4.0, [band_a.get("SC"), band_a2.get("SC"), band_c.get("SC")], "Metal5")
Y_LINE = CB_TOP + 0.6
GATE_LINES = {"GSN": Y_LINE + 1.6, "GCN": Y_LINE + 2.8}
for net, x in (("GSN", X_GSN), ("GCN", X_GCN)):
    track = band_b.get(net)
    rect("Metal4", x - 0.4, track.y0, x + 0.4, GATE_LINES[net] + 0.6)
    cuts("Via3", x - 0.4, track.y0, x + 0.4, track.y1)
    cuts("Via3", x - 0.4, GATE_LINES[net], x + 0.4, GATE_LINES[net] + 0.6)
    track.reach.append(x)

# Degeneration: RS lies across the channel above BP, from the SC spine to the bypass bank
rs_near, rs_far = resistor("RS", X_SC + 2.6, rs_y, horizontal=True)
RS_PAD_TOP = rs_y + rs["w"] + 6.0
stack(X_SC - 2.0, rs_y, rs_near[2], RS_PAD_TOP, "Metal1", "Metal5")
rect("TopMetal1", X_SC - 0.7, rs_y, rs_near[2], RS_PAD_TOP)
# SC also climbs to the RS head on Metal1 and Metal2, under the BP crossing
stack(X_SC - 2.0, sc.y0, rs_near[2], rs_y, "Metal1", "Metal2")
rect("Metal3", X_SC - 2.0, sc.y0, rs_near[2], sc.y1)
cuts("Via2", X_SC - 2.0, sc.y0, rs_near[2], sc.y1, lattice=True)
rect("Metal5", X_SC - 2.0, sc.y0, X_SC + 2.0, rs_y + rs["w"])
# the 3 mA of SC turns into its spine here, so the corner stands 0.8 um proud of the track
rect("Metal5", X_SC - 6.0, sc.y0 - 0.8, X_SC + 2.0, sc.y1 + 0.8)
sb_pad = (rs_far[0], rs_y, rs_far[2] + 6.0, rs_y + rs["w"] + 4.0)
stack(*sb_pad, "Metal1", "TopMetal1")
label("Metal5", "SB", (sb_pad[0] + sb_pad[2]) / 2, (sb_pad[1] + sb_pad[3]) / 2)

# Load resistor under BP, fed from the foot of the VDD spine: the rppd part right under
# the track, the rsil part below it
bp = band_a.get("BP")
y_rdp = bp.y0 - 1.0 - rdp["l"]
rdp_near, rdp_far = resistor("RDP", X_RD, y_rdp)
stack(X_RD, rdp_far[1], X_RD + rdp["w"], bp.y1, "Metal1", "Metal4")
# The kit draws each head's contacts as one bar, so the 3 mA leaves RDP at the middle of its
# head. RD sits under that middle and the strap between them is tall, so each side of the
# strap carries half the current well inside the Metal1 limit.
x_rd = X_RD + (rdp["w"] - rd_span) / 2
rd_near, rd_far = resistor("RD", x_rd, rdp_near[1] - 4.0 - 0.33 - rd["l"])
stack(X_RD, rd_far[1], X_RD + rdp["w"], rdp_near[3], "Metal1", "Metal3")
label("Metal2", "BPD", x_rd + rd_span / 2, (rd_far[1] + rdp_near[3]) / 2)
pad = head_pad(rd_near, "down", 2.6, "Metal1", "TopMetal1")
rect("TopMetal1", min(X_RD, x_rd), pad[1], max(X_VDD + 0.9, pad[2]), pad[3])
VDD_FOOT = pad[1]

# Output plates at the right edge, OUTN level with BN and OUTP above it, with the pin
# bias resistors and VCM in the gap between them
CO_GAP = 10.6
Y_CON = 0.6
Y_COP = Y_CON + co["l"] + CO_GAP
mim("CO", X_CO, Y_CON)
mim("CO", X_CO, Y_COP)
EDGE = X_CO + co["w"] + 0.6
for net, y_plate in (("OUTN", Y_CON), ("OUTP", Y_COP)):
    middle = y_plate + co["l"] / 2
    rect("TopMetal1", X_CO + co["w"] - 4.0, middle - 5.0, EDGE, middle + 5.0)
    label("TopMetal1", net, EDGE, middle)
bn = band_a.get("BN")
assert bn.y1 < Y_CON + co["l"] - 1.0 and bp.y1 + 1.0 < Y_COP + 0.6, "BN and BP must face their plates"
# BN and BP run on, widened on TopMetal1 and Metal5, over the channel to their plates: BN
# into the side of OUTN, BP up into the bottom of OUTP. BN crosses the SC spine on
# TopMetal1 and BP under it on Metal3 and Metal4, so SC can rise on TopMetal1 past BP to
# the RS pad.
X_RUN = X_SC + 2.6 + TM_SPACE
BN_TOP = bn.y1 + 2.6
runs = {"BN": (bn.y0, BN_TOP, X_CO + 2.0), "BP": (BN_TOP + TM_SPACE, rs_y - TM_SPACE, X_CO - 1.0)}
for net, (low, high, end) in runs.items():
    track = band_a.get(net)
    if net == "BN":
        rect("TopMetal1", X_SC - 3.0, track.y0, X_RUN, track.y1)
    # both also pass on Metal3 and Metal4 under the SC spine, up to the gate spines
    track.reach.append(X_SC + 6.6)
    cuts("Via4", X_SC + 2.4, track.y0, X_SC + 7.2, track.y1, lattice=True)
    rect("Metal5", X_SC + 2.4, low, end, high)
    rect("TopMetal1", X_RUN, low, X_CO - TM_REACH - TM_SPACE, high)
    cuts("TopVia1", X_RUN, low, X_CO - TM_REACH - TM_SPACE, high)
sc_rise = (X_SC - 0.7, sc.y0, X_SC + 2.6, RS_PAD_TOP)
rect("TopMetal1", X_SC - 2.4, sc.y0, sc_rise[2], sc.y1)
rect("TopMetal1", *sc_rise)
cuts("TopVia1", sc_rise[0], sc.y0, X_SC + 2.0, sc.y1 + 1.0)
cuts("TopVia1", sc_rise[0], rs_y, X_SC + 2.0, RS_PAD_TOP)
# BP keeps 0.6 um from the OUTN plate's Metal5 (M5.f)
rect("Metal5", X_CO - 6.0, max(bp.y0, Y_CON + co["l"] + 1.2), X_CO + 40.0, Y_COP + 1.0)
# Beside the plates BN widens down the side of OUTN and BP up the side of OUTP. BP's part
# reaches back to the SB pad, since BN alone has the sink tracks and their spine: so the
# two outputs keep equal wiring capacitance. The TopVia1 arrays of BN's part stay clear
# of those of its run, which are not on one grid.
SIDE_BN, SIDE_BP = 8.0, 17.5
X_SIDE = X_VDD + 1.3 + TM_SPACE
rect("Metal5", X_VDD + 3.0, BN_TOP - SIDE_BN, X_CO + 2.0, BN_TOP)
stack(X_SIDE, BN_TOP - SIDE_BN, X_CO - TM_REACH - TM_SPACE, BN_TOP, "Metal5", "TopMetal1",
      cut_box=(X_SIDE, BN_TOP - SIDE_BN, X_CO - TM_REACH - TM_SPACE, bn.y0 - 0.5))
bp_side = (sb_pad[2] + TM_SPACE, rs_y - TM_SPACE, X_CO - TM_REACH - TM_SPACE, rs_y - TM_SPACE + SIDE_BP)
stack(*bp_side, "Metal5", "TopMetal1", cut_box=(bp_side[0], bp_side[1] + 0.5, bp_side[2], bp_side[3]))
rect("Metal5", bp_side[0], bp_side[1], X_CO + 2.0, bp_side[3])
# RDP's strap meets BP's run on Metal5, and BP's Metal3 under the gate spines
cuts("Via4", X_RD, bp.y0, X_RD + rdp["w"], bp.y1, lattice=True)
rect("Metal3", X_SC + 6.0, bp.y0, X_RD + 1.0, bp.y1)

gap_low = Y_CON + co["l"] + 0.6
vcm = []
for name, y_res, plate_y in (("RVN", gap_low + 1.2, Y_CON + co["l"] - 0.35),
                             ("RVP", gap_low + 6.0, Y_COP + 0.35)):
    near, far = resistor(name, X_CO + 4.0, y_res, horizontal=True)
    pad = (far[0], y_res, far[2] + 2.6, y_res + 1.0)
    stack(pad[0], pad[1] - 0.8, pad[2], pad[3] + 0.8, "Metal1", "TopMetal1")
    rect("TopMetal1", pad[0], min(plate_y, pad[1] - 0.8), pad[2], max(plate_y, pad[3] + 0.8))
    vcm.append(head_pad(near, "left", 1.0))
rect("Metal3", vcm[0][0], vcm[0][1], vcm[0][0] + 1.0, vcm[1][3])
# VCM leaves below OUTN, so the right edge reads OUTP, OUTN, VCM from the top. It runs
# under the OUTN plate on Metal2, where it couples least to BN.
x_vcm = vcm[0][0] + 0.5
rect("Metal2", x_vcm - 0.3, 1.5, x_vcm + 0.3, vcm[0][3])
rect("Metal2", x_vcm - 0.3, 1.5, EDGE, 2.5)
rect("Metal3", EDGE - 2.0, 1.5, EDGE, 2.5)
cuts("Via2", EDGE - 2.0, 1.5, EDGE, 2.5)
label("Metal3", "VCM", EDGE, 2.0)

# G, GSN and GCN drop from their clamp tracks, turn over CP and reach the line over CB
X_DOWN = XCP + cp["w"] + 0.6 + 1.0
for k, net in enumerate(("G", "GSN", "GCN")):
    track = clamp_band.get(net)
    x = X_RISE + 1.4 + 1.4 * k
    y_turn = turn[net]
    rect("Metal4", x - 0.4, y_turn, x + 0.4, track.y1)
    cuts("Via3", x - 0.4, track.y0, x + 0.4, track.y1)
    cuts("Via3", x - 0.4, y_turn, x + 0.4, y_turn + 0.6)
    track.reach.append(x)
    x_down = X_DOWN + 1.4 * k
    rect("Metal3", x - 0.4, y_turn, x_down + 0.4, y_turn + 0.6)
    y_line = Y_LINE if net == "G" else GATE_LINES[net]
    rect("Metal4", x_down - 0.4, y_line, x_down + 0.4, y_turn + 0.6)
    cuts("Via3", x_down - 0.4, y_turn, x_down + 0.4, y_turn + 0.6)
    if net == "G":
        # G lands on the top edge of the CB bottom plate
        rect("Metal5", x_down - 0.4, CB_TOP - 1.0, XCB + cb["w"] - 10.0, y_line + 0.6)
        rect("Metal4", x_down - 0.4, y_line, x_down + 0.4, y_line + 0.6)
        cuts("Via4", x_down - 0.4, y_line, x_down + 0.4, y_line + 0.6)
    else:
        rect("Metal3", x_down - 0.4, y_line, (X_GSN if net == "GSN" else X_GCN) + 0.4, y_line + 0.6)
        cuts("Via3", x_down - 0.4, y_line, x_down + 0.4, y_line + 0.6)

# Bypass bank over the column, from the feeds to the output plates
X_CSB = X_CO - 0.6 - 2.0 - (4 * csb["w"] + 6.0)
assert X_CSB >= FEEDS_END + 7.0 - 1e-6, f"the bypass bank at {X_CSB:.1f} crowds the feeds ending at {FEEDS_END:.1f}"
Y_CSB = GATE_LINES["GCN"] + 0.6 + 1.0
csb_right, csb_top = mim_bank("CSB", X_CSB, Y_CSB, 1)
TOP_EDGE = csb_top + 0.6
# SB rises from the RS pad into the last top plate
rect("TopMetal1", sb_pad[0], sb_pad[1], sb_pad[2], Y_CSB + 5.0)

# Supplies
# The input stage and the clamp row take VSS and VDD on straps beside CP. VSS reaches the
# balun column through the bypass bank's bottom plates, and VDD on a wide Metal3 and Metal4
# bus under the bank.
SPINES = {"VSS": X_VSS, "VDD": X_VDD}
LEFT_SPINES = {"VSS": sum(STRAP_VSS) / 2, "VDD": sum(STRAP_VDD) / 2}
vss_a = band_a.get("VSS")
vss_a.reach.append(X_VSS)
stack(X_VSS - 0.9, vss_a.y0 - 0.6, X_VSS + 0.9, vss_a.y1 + 0.6, "Metal3", "TopMetal1")
for band in (band_a, band_a2, band_b, band_c):
    for track in band.tracks:
        if track.points:
            draw_track(track, SPINES)
for band in (band_x, clamp_band, clamp_gates):
    for track in band.tracks:
        if track.points:
            draw_track(track, LEFT_SPINES)
vss_in, vdd_in = band_x.get("VSS"), band_x.get("VDD")
vss_clamp, vdd_clamp = clamp_band.get("VSS"), clamp_band.get("VDD")
assert vdd_clamp.kind == "tower" and vdd_clamp.y1 + TM_SPACE <= vss_clamp.y0
# The straps are drawn 1.9 um wide in their slots. The wiring bench cuts each tower into
# tiles of just under 2 um from the strap's outer edge, and a wider strap would meet the
# second tile on a 0.2 um sliver that it reads as a neck.
rect("TopMetal1", STRAP_VSS[0], vss_in.y0, STRAP_VSS[0] + 1.9, vss_clamp.y1)
rect("TopMetal1", STRAP_VDD[0], vdd_in.y0, STRAP_VDD[0] + 1.9, vdd_clamp.y1)

# the clamp VSS tower runs on over the feeds and down into the bypass bottom plates
rect("TopMetal1", CLAMP_X, vss_clamp.y0, LG_X + 0.2, vss_clamp.y1)
stack(X_CSB - 9.0, vss_clamp.y0, X_CSB - 2.4, vss_clamp.y0 + 16.0, "Metal5", "TopMetal1")
rect("Metal5", X_CSB - 9.0, vss_clamp.y0, X_CSB + 1.0, vss_clamp.y0 + 16.0)
# the balun column's VSS spine rises past the G bus into the same plates
VSS_TOP = Y_CSB - TM_REACH - TM_SPACE
vss_tab = (X_VSS - 1.3, g_high + TM_SPACE, X_VSS + 8.0, VSS_TOP)
stack(*vss_tab, "Metal5", "TopMetal1")
rect("Metal5", vss_tab[0], vss_tab[1], vss_tab[2], Y_CSB + 2.0)
# The left half of the core returns its VSS current through the bank's bottom plates, so the
# tab widens under the bank's edge to spread it (em_ratio_max 0.595 at ff_hot without).
rect("Metal5", vss_tab[0] - 4.0, Y_CSB - 3.6, vss_tab[2] + 4.0, Y_CSB + 2.0)

# VDD: the clamp VDD tower drops to the bus beside the bank, and the bus comes down the
# channel on Metal3 and Metal4 to the VDD spine under BN and BP
bus_low, bus_high = vdd_clamp.y1 - 10.0, vdd_clamp.y1
x_drop_vdd = FEEDS_END + 1.0
stack(x_drop_vdd, bus_low, x_drop_vdd + 4.5, vdd_clamp.y1, "Metal3", "TopMetal1")
rect("TopMetal1", CLAMP_X, vdd_clamp.y0, x_drop_vdd + 4.5, vdd_clamp.y1)
stack(x_drop_vdd, bus_low, X_VDD + 1.3, bus_high, "Metal3", "Metal4")
vdd_a = band_a.get("VDD")
VDD_TOP = vdd_a.y1
stack(X_VDD - 1.3, VDD_TOP - 10.0, X_VDD + 5.7, bus_high, "Metal3", "Metal4")
stack(X_VDD - 1.3, VDD_TOP - 10.0, X_VDD + 1.3, VDD_TOP, "Metal3", "TopMetal1")

# Second gain setting: supplies, the LOWGAIN pin and the upper shunt plates
# VDD rises on Metal4 to the bus, and VSS on Metal2 into the bypass bank's bottom plates.
LG_VDD = LG_X + LG_W - 7.0
LG_VSS = LG_X + LG_W - 5.0
LG_PIN = LG_X + LG_W - 3.0
spine("VDD", LG_VDD, 0.8, [lg_band.get("VDD")])
rect("Metal4", LG_VDD - 0.4, lg_band.get("VDD").y0, LG_VDD + 0.4, bus_low + 1.0)
lg_vss = lg_band.get("VSS")
lg_vss.reach.append(LG_VSS)
rect("Metal2", LG_VSS - 0.4, lg_vss.y0, LG_VSS + 0.4, Y_CSB + 3.0)
cuts("Via2", LG_VSS - 0.4, lg_vss.y0, LG_VSS + 0.4, lg_vss.y1)
stack(LG_VSS - 0.4, Y_CSB + 1.0, LG_VSS + 0.4, Y_CSB + 3.0, "Metal2", "Metal5")
rect("Metal5", LG_VSS - 0.4, Y_CSB + 1.0, X_CSB + 3.0, Y_CSB + 3.0)

# LOWGAIN comes down beside PD, runs over the power-down row on Metal3 and drops on Metal2
# to the PMOS gate band
LOWGAIN_X = PIN_X["PD"] - 1.1
lg_pin_track = lg_gp.get("LOWGAIN")
lg_pin_track.reach.append(LG_PIN)
Y_LG = vss_clamp.y1 + 0.7
rect("Metal4", LOWGAIN_X - 0.3, Y_LG, LOWGAIN_X + 0.3, TOP_EDGE)
rect("Metal3", LOWGAIN_X - 0.3, Y_LG, LG_PIN + 0.4, Y_LG + 0.6)
cuts("Via3", LOWGAIN_X - 0.3, Y_LG, LOWGAIN_X + 0.3, Y_LG + 0.6)
rect("Metal2", LG_PIN - 0.4, lg_pin_track.y0, LG_PIN + 0.4, Y_LG + 0.6)
cuts("Via2", LG_PIN - 0.4, Y_LG, LG_PIN + 0.4, Y_LG + 0.6)
cuts("Via2", LG_PIN - 0.4, lg_pin_track.y0, LG_PIN + 0.4, lg_pin_track.y1)
label("Metal4", "LOWGAIN", LOWGAIN_X, TOP_EDGE)

for band in (lg_gn, lg_band, lg_gp):
    for track in band.tracks:
        if track.points:
            draw_track(track, {})

# The upper plates fill the top between the VSS link and the bypass bank, one under the
# VDD bus and one over it, so the bus couples to neither. VSS reaches the bank along the
# top edge instead of across them.
X_LINK = LG_X - 1.5
rect("TopMetal1", X_LINK, vss_clamp.y0, X_LINK + 1.7, TOP_EDGE - 0.6)
rect("TopMetal1", X_LINK, TOP_EDGE - 2.3, X_CSB - 2.4, TOP_EDGE - 0.6)
rect("TopMetal1", X_CSB - 9.0, vss_clamp.y0, X_CSB - 2.4, TOP_EDGE - 0.6)
X_UPPER = X_LINK + 1.7 + TM_SPACE + TM_REACH
Y_CSH3 = Y_CSB
Y_CSH1 = bus_high + 1.6
mim("CSH3", X_UPPER, Y_CSH3)
mim("CSH1", X_UPPER, Y_CSH1)
upper_right = X_UPPER + SIZES["CSH1"]["w"]
assert upper_right + TM_REACH + TM_SPACE <= X_CSB - 9.0, "the upper plates crowd the VSS block"
assert Y_CSH3 + SIZES["CSH3"]["l"] + 0.6 <= bus_low - 0.9, "the lower upper plate must stay under the VDD bus"
assert Y_CSH1 + SIZES["CSH1"]["l"] + TM_REACH + TM_SPACE <= TOP_EDGE - 2.3, "the top plate must clear the VSS link"
# top plates joined on TopMetal1 and bottom plates on Metal4, past the G line and the bus
bridge = (X_CSH2 + 2.0, X_CSH2 + 14.0)
rect("TopMetal1", bridge[0], Y_CSH2 + SIZES["CSH2"]["l"] - 4.0, bridge[1], Y_CSH1 + 4.0)
sb_bridge = (X_CSH2 + 0.5, X_CSH2 + 24.5)
wide_bridge = (X_CSH2 + 0.5, X_CSH2 + SIZES["CSH2"]["w"] - 0.5)
rect("Metal4", wide_bridge[0], Y_CSH2 + SIZES["CSH2"]["l"] - 6.0, wide_bridge[1], Y_CSH3 + 6.0)
cuts("Via4", wide_bridge[0], Y_CSH2 + SIZES["CSH2"]["l"] - 6.0, wide_bridge[1], Y_CSH2 + SIZES["CSH2"]["l"], lattice=True)
cuts("Via4", wide_bridge[0], Y_CSH3, wide_bridge[1], Y_CSH3 + 6.0, lattice=True)
rect("Metal5", sb_bridge[0], Y_CSH3 + SIZES["CSH3"]["l"] - 2.0, sb_bridge[1], Y_CSH1 + 2.0)

# Upper layers of the tracks
stack(min(bn.points) - 0.6, bn.y0, X_SC - 2.4, bn.y1, "Metal4", "TopMetal1")
# X doubles on TopMetal1 along the input stage, up to a space before the IN strap
stack(min(x_track.points) - 0.6, x_track.y0, max(x_track.points) + 0.6, x_track.y1, "Metal4", "Metal5")
stack(min(x_track.points) - 0.6, x_track.y0, in_strap[0] - TM_SPACE, x_track.y1, "Metal5", "TopMetal1")
rect("Metal5", in_strap[0] - TM_SPACE, x_track.y0, R_IN + 1.0, x_track.y1)
for net in ("BP", "SC"):
    track = band_a.get(net)
    start, end = min(track.points) - 0.6, X_SC - 2.4
    stack(start, track.y0, end, track.y1, "Metal4", "Metal5")
    rect("TopMetal1", start, track.y0, end, track.y1)
    cuts("TopVia1", start, track.y0, end, track.y1)
# the 3 mA of SC turns into its spine here, so the corner is a wide block
rect("Metal5", X_SC - 6.0, sc.y0, X_SC + 2.0, sc.y1 + 1.0)
for row in (balun, mp1, mn1):
    low, high = row.gate_track()
    rect("Metal3", row.x0, low, row.x1, high)
towers = [track for band in (band_a, band_a2, band_c) for track in band.tracks if track.kind == "tower"]
for net, x in SPINES.items():
    ys = [value for track in towers if track.net == net for value in (track.y0, track.y1)]
    if net == "VDD":
        ys += [VDD_FOOT, VDD_TOP]
    else:
        ys += [vss_a.y0 - 0.6, VSS_TOP]
    rect("TopMetal1", x - 1.3, min(ys), x + 1.3, max(ys))
    label("TopMetal1", net, x, min(ys) + 0.9)

# Pins of the power-down buffer and the bias lines, on the top edge
for net in PINS:
    track = (clamp_gates if net == "PD" else clamp_band).get(net)
    x = PIN_X[net]
    track.reach.append(x)
    rect("Metal3", x - 0.4, track.y0, min(track.points) - 0.6, track.y1)
    rect("Metal4", x - 0.4, track.y0, x + 0.4, TOP_EDGE)
    cuts("Via3", x - 0.4, track.y0, x + 0.4, track.y1)
    label("Metal4", net, x, TOP_EDGE)

# Names of the inner nets, read by the wiring bench
for band, net in ((band_a, "BP"), (band_a, "BN"), (band_a, "SC"), (band_b, "GSN"), (band_b, "GCN"),
                  (clamp_band, "PDBUF")):
    track = band.get(net)
    label("Metal3", net, min(track.points), track.middle())
for band, net in ((lg_band, "SHB"), (lg_band, "FL"), (lg_band, "LGON"), (lg_band, "LGOFF"), (lg_band, "LGN")):
    track = band.get(net)
    label("Metal3", net, min(track.points), track.middle())
label("TopMetal1", "SH", sh_pad[0] + 1.0, sh_pad[1] + 1.2)
for row, net in ((balun, "G"), (mp1, "GP")):
    low, high = row.gate_track()
    label("Metal3", net, row.x0 + 0.3, (low + high) / 2)

# Fill exclusion over the whole core in two areas, since one area may be at most 400 um
# across (GFil.i). They meet in a 2 um gap through CB and the bypass bank, whose plates
# cover it on Metal5 and TopMetal1.
core = top.bbox()
split = grid(XCB + 45.0)
for number, kind in NOFILL:
    index = layout.layer(number, kind)
    top.shapes(index).insert(pya.Box(core.left, core.bottom, split - 1000, core.top))
    top.shapes(index).insert(pya.Box(split + 1000, core.bottom, core.right, core.top))
assert max(split - 1000 - core.left, core.right - split - 1000) <= 400000
box = pya.DBox(core.left * 0.001, core.bottom * 0.001, core.right * 0.001, core.top * 0.001)
drawn = pya.Region()
for name in ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
    drawn += pya.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
empty = pya.Region(core) - drawn.sized(2000)
area = box.width() * box.height()
print(f"core {box.width():.2f} x {box.height():.2f} um, area {area:.0f} um2, "
      f"more than 2 um from any shape {empty.area() * 1e-6:.0f} um2 ({100 * empty.area() * 1e-6 / area:.2f}%)")

layout.write(GDS)

if PNG:
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1600, 900)
if globals().get("debug"):
    for band in (band_x, band_a, band_a2, band_b, band_c, clamp_gates, clamp_band):
        print(band.name, [(t.net, round(t.y0, 2), round(t.y1, 2), round(min(t.points + t.reach or [0]), 2), round(max(t.points + t.reach or [0]), 2)) for t in band.tracks])
    for name in ("XR", "R_IN", "XCP", "CP_Y", "CP_TOP", "x_rf", "x_drop", "x_rlp", "XCB", "XT", "X_VSS", "XB", "ROWS_END", "X_SC", "X_GSN", "X_GCN", "X_RD", "X_VDD", "X_CO", "X_CSB", "Y_CSB", "CLAMP_X", "X_RISE", "X_FEED", "FEEDS_END", "Y_LINE", "rs_y"):
        print(name, round(globals()[name], 3))
    print("rows", [(r.name, round(r.x0, 2), round(r.x1, 2), round(r.base, 2)) for r in (mn1, mp1, balun, sink1, sink2, clamp)])
    print("buses", mn1.bus(), mp1.bus(), balun.bus())
