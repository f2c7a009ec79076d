# binbal_core layout: kit PCells placed in rows, joined by explicit M3 tracks and M4 spines
import pya

# Device sizes (um)
# w is the total width and ng the total finger count, as in the schematic. A device
# is drawn as equal parallel pieces, and a resistor as equal parallel strips.
SIZES = {
    "MN1": dict(kind="nmos", w=168, l=0.13, ng=84, pieces=2),
    "MP1": dict(kind="pmos", w=160, l=0.13, ng=80, pieces=2),
    "MSF": dict(kind="nmos", w=180, l=0.13, ng=90, pieces=2),
    "MCS": dict(kind="nmos", w=180, l=0.13, ng=90, pieces=2),
    "MSN": dict(kind="nmos", w=900, l=0.5, ng=90, pieces=6),
    "MCN": dict(kind="nmos", w=900, l=0.5, ng=90, pieces=6),
    "MBP1": dict(kind="pmos", w=2, l=0.13, ng=1, pieces=1),
    "MBN1": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "MBP2": dict(kind="pmos", w=4, l=0.13, ng=2, pieces=1),
    "MBN2": dict(kind="nmos", w=2, l=0.13, ng=1, pieces=1),
    "MCBN": dict(kind="nmos", w=16, l=0.13, ng=8, pieces=1),
    "MCBP": dict(kind="pmos", w=1, l=0.13, ng=1, pieces=1),
    "MCBG": dict(kind="nmos", w=0.5, l=0.13, ng=1, pieces=1),
    "MCGP": dict(kind="pmos", w=2, l=0.13, ng=1, pieces=1),
    "MCG": dict(kind="nmos", w=0.5, l=0.13, ng=1, pieces=1),
    "MCSN": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "MCCN": dict(kind="nmos", w=1, l=0.13, ng=1, pieces=1),
    "RF": dict(kind="rsil", w=1, l=30, strips=1),
    "RD": dict(kind="rsil", w=8, l=38, strips=2),
    "RS": dict(kind="rsil", w=4, l=12.5, strips=1),
    "RP": dict(kind="rppd", w=1, l=5.6, strips=1),
    "RB": dict(kind="rppd", w=1, l=3.4, strips=1),
    "RSN": dict(kind="rppd", w=1, l=10, strips=1),
    "RCN": dict(kind="rppd", w=1, l=10, strips=1),
    "CIN": dict(w=62, l=62, count=4),
    "CP": dict(w=48.5, l=48.5, count=1),
    "CB": dict(w=70, l=70, count=1),
    "CSB": dict(w=62, l=62, count=4),
}

GDS = globals().get("gds", "build/gds/binbal_core.gds")
PNG = globals().get("png", "")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("binbal_core")
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "NWell": 31,
}
pcells = {}


def um(value):
    return int(round(value * 1000))


def rect(layer, x0, y0, x1, y1):
    index = layout.layer(LAYERS[layer], 0)
    top.shapes(index).insert(pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))


def label(layer, name, x, y):
    index = layout.layer(LAYERS[layer], 25)
    top.shapes(index).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def place(name, params, x, y, rotation=0):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    trans = pya.Trans(rotation, False, um(x), um(y))
    top.insert(pya.CellInstArray(pcells[key].cell_index(), trans))
    return pcells[key].bbox().transformed(trans)


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(x, y, bottom, top_layer, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top_layer, "vn_columns": columns, "vn_rows": rows}
    if top_layer == "TopMetal1":
        params.update(vt1_columns=2, vt1_rows=2)
    place("via_stack", params, x, y)

    # landing pads in a stack are below the minimum metal area (M2.d, M3.d)
    for layer in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
        if layer in ("Metal2", "Metal3", "Metal4"):
            rect(layer, x - 0.3, y - 0.2, x + 0.3, y + 0.2)


def fmt(value):
    return "%gu" % value


# Rows of transistor pieces
# Each row has its active area at y = 0. The source bus and its tracks lie below,
# gate bars with their tracks lie above. Every drain finger reaches its track on its own,
# through a via where the track runs over the row or a Metal2 stub to one above or below.
GAP = 1.6
POWER = ("VDD", "VSS")


QUIET = ("IN", "X", "G", "OUTN", "SC", "OUTP")


def track_width(net):
    if net in POWER:
        return 1.2
    return 0.42 if net in QUIET else 0.6


def track_space(net, other):
    """Signal tracks keep 1.5 um from their neighbours to cut the coupling along the row."""
    return 1.5 if net in QUIET or other in QUIET else 0.6


def stack(nets):
    """Offsets of the tracks in a stack, from the first edge outwards, and its total depth."""
    offsets, edge = [], 0
    for index, net in enumerate(nets):
        if index:
            edge += track_space(nets[index - 1], net)
        offsets.append((edge, edge + track_width(net)))
        edge += track_width(net)
    return offsets, edge + 0.6


class Row:
    def __init__(self, name, pieces, top_nets, over_nets, bottom_nets):
        self.name = name
        self.pieces = pieces
        self.top_nets = top_nets
        self.over_nets = over_nets
        self.bottom_nets = bottom_nets
        self.tracks = {}
        self.points = {}
        self.gates = {}
        self.wmax = max(self.finger(entry) for entry in pieces if entry[0] in SIZES)

    def finger(self, entry):
        size = SIZES[entry[0]]
        return size["w"] / size["ng"]

    def depth(self):
        return 1.3 + stack(self.bottom_nets)[1]

    def height(self):
        return self.wmax + 1.2 + stack(self.top_nets)[1]

    def layout_tracks(self, y):
        edge = y + self.wmax + 1.2
        for net, (low, high) in zip(self.top_nets, stack(self.top_nets)[0]):
            self.tracks[net] = (edge + low, edge + high)
        edge = y - 1.3
        for net, (low, high) in zip(self.bottom_nets, stack(self.bottom_nets)[0]):
            self.tracks[net] = (edge - high, edge - low)
        if len(self.over_nets) == 1:
            self.tracks[self.over_nets[0]] = (y + 0.2, y + self.wmax - 0.2)
        elif self.over_nets:
            middle = y + self.wmax / 2
            self.tracks[self.over_nets[0]] = (y + 0.1, middle - 0.2)
            self.tracks[self.over_nets[1]] = (y + self.wmax - 0.1 - track_width(self.over_nets[1]), y + self.wmax - 0.1)

    def track_y(self, net):
        low, high = self.tracks[net]
        return (low + high) / 2

    def attach(self, net, x):
        self.points.setdefault(net, []).append(x)


def draw_row(row, x, y):
    row.layout_tracks(y)
    row.x0 = x
    well = []
    for entry in row.pieces:
        if entry[0] == "gap":
            x += entry[1]
            continue
        if entry[0] in ("ptap", "ntap"):
            cell = "ptap1" if entry[0] == "ptap" else "ntap1"
            place(cell, {"w": "1u", "l": fmt(row.wmax)}, x, y)
            rect("Metal1", x + 0.35, y + 0.3, x + 0.65, row.track_y(entry[1]))
            via(x + 0.5, row.track_y(entry[1]), "Metal1", "Metal3")
            row.attach(entry[1], x + 0.5)
            if entry[0] == "ntap":
                well.append(x)
                well.append(x + 1)
            x += 1 + GAP
            continue
        device, index, gate, drain, source = entry
        size = SIZES[device]
        fingers = size["ng"] // size["pieces"]
        finger = size["w"] / size["ng"]
        length = size["l"]
        pitch = length + 0.38
        width = fingers * pitch + 0.3
        place(size["kind"], {"w": fmt(finger * fingers), "l": fmt(length), "ng": str(fingers)}, x, y)
        if size["kind"] == "pmos":
            well.append(x)
            well.append(x + width)

        # gate bar and stub
        bar = y + finger + 0.35
        right = x + width - 0.34
        rect("GatPoly", x - 0.9, bar - 0.23, right, bar + 0.23)
        contact = x - 0.8
        while contact + 0.23 <= right:
            rect("Cont", contact, bar - 0.08, contact + 0.16, bar + 0.08)
            contact += 0.5
        rect("Metal1", x - 0.85, bar - 0.13, contact - 0.5 + 0.21, bar + 0.13)
        if gate:
            rect("Metal1", x - 0.75, bar, x - 0.45, row.track_y(gate))
            via(x - 0.6, row.track_y(gate), "Metal1", "Metal3")
            row.attach(gate, x - 0.6)

        # source bus
        stripes = [x + 0.15 + k * pitch for k in range(fingers + 1)]
        for stripe in stripes[0::2]:
            rect("Metal1", stripe - 0.08, y - 0.6, stripe + 0.08, y + 0.05)
        rect("Metal1", x + 0.07, y - 0.9, x + width - 0.07, y - 0.5)
        middle = x + width / 2
        rect("Metal1", middle - 0.15, y - 0.7, middle + 0.15, row.track_y(source))
        via(middle, row.track_y(source), "Metal1", "Metal3")
        row.attach(source, middle)

        # drain stripes
        # Each drain finger takes its own via and a narrow Metal2 stub to the track, because a
        # Metal2 plate over the whole device doubled the capacitance of OUTN and SC.
        drains = stripes[1::2]
        track = row.track_y(drain)
        for stripe in drains:
            if drain in row.over_nets:
                via(stripe, track, "Metal1", "Metal3")
            else:
                if track > y:
                    end = y + max(finger / 2, finger - 0.3)
                else:
                    end = y + min(finger / 2, 0.3)
                via(stripe, end, "Metal1", "Metal2")
                rect("Metal2", stripe - 0.14, end, stripe + 0.14, track)
                via(stripe, track, "Metal2", "Metal3")
            row.attach(drain, stripe)
        row.gates[(device, index)] = (x - 0.6, bar)
        x += width + GAP

    if well:
        rect("NWell", min(well) - 0.5, y - 0.5, max(well) + 0.5, y + row.wmax + 0.5)
    row.x1 = x - GAP


def draw_tracks(row, extents):
    for net, (low, high) in row.tracks.items():
        xs = row.points.get(net, []) + extents.get((row.name, net), [])
        if xs:
            rect("Metal3", min(xs) - 0.6, low, max(xs) + 0.6, high)


POOLS = {name: list(range(size["pieces"])) for name, size in SIZES.items() if "pieces" in size}


# Row contents: (device, piece, gate, drain, source); A and B name the two devices of a pair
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


ROWS = [
    Row("input",
        [("ptap", "VSS"), ("MN1", 0, "IN", "X", "VSS"), ("ptap", "VSS"), ("MN1", 1, None, "X", "VSS"),
         ("gap", 2), ("ntap", "VDD"), ("MP1", 0, "GP", "X", "VDD"), ("ntap", "VDD"), ("MP1", 1, "GP", "X", "VDD"),
         ("ntap", "VDD")],
        ["IN", "GP"], ["X"], ["VSS", "VDD"]),
    Row("balun",
        tapped(interleaved(("MSF", "MCS"), "ABBA", ("G", "G"), ("VDD", "OUTP"), ("OUTN", "SC"))),
        ["G"], ["VDD", "OUTP"], ["OUTN", "VSS", "SC"]),
]
# Sinks in rows of ABBAAB and BAABBA, common-centroid over each pair of rows
SINK_ORDER = "ABBAAB"
SINKS = ["sink%d" % rank for rank in range(2 * SIZES["MSN"]["pieces"] // len(SINK_ORDER))]
for rank, name in enumerate(SINKS):
    order = SINK_ORDER if rank % 2 == 0 else SINK_ORDER[::-1]
    pieces = interleaved(("MSN", "MCN"), order, ("GSN", "GCN"), ("OUTN", "SC"), ("VSS", "VSS"))
    ROWS.append(Row(name, tapped(pieces), ["OUTN", "GSN", "GCN"], [], ["SC", "VSS"]))
ROWS += [
    Row("clamp_n",
        [("ptap", "VSS"), ("MBN1", 0, "PD", "PDB", "VSS"), ("MBN2", 0, "PDB", "PDBUF", "VSS"),
         ("MCBN", 0, "PDBUF", "VBN", "VSS"), ("ptap", "VSS"), ("MCBG", 0, "PDBUF", "VBG", "VSS"),
         ("MCG", 0, "PDBUF", "G", "VSS"), ("MCSN", 0, "PDBUF", "GSN", "VSS"),
         ("MCCN", 0, "PDBUF", "GCN", "VSS"), ("ptap", "VSS")],
        ["PD", "PDB", "PDBUF", "VBN", "VBG", "G", "GSN", "GCN"], [], ["VSS"]),
    Row("clamp_p",
        [("ntap", "VDD"), ("MBP1", 0, "PD", "PDB", "VDD"), ("MBP2", 0, "PDB", "PDBUF", "VDD"),
         ("MCBP", 0, "PDB", "VBP", "VDD"), ("MCGP", 0, "PDB", "GP", "VDD"), ("ntap", "VDD")],
        ["PD", "PDB", "PDBUF", "VBP", "GP"], [], ["VDD"]),
]
BY_NAME = {row.name: row for row in ROWS}


# Passive helpers
def resistor(name, x, y, horizontal=False):
    """Place the strips of a resistor with its first pad centred at (x, y); return both pad centres."""
    size = SIZES[name]
    strip = size["w"] / size["strips"]
    pad = 0.2 if size["kind"] == "rsil" else 0.28
    params = {"w": fmt(strip), "l": fmt(size["l"])}
    if size["kind"] == "rppd":
        params["b"] = "0"
    for k in range(size["strips"]):
        offset = k * (strip + 1.0)
        if horizontal:
            place(size["kind"], params, x - pad, y - strip / 2 - offset, 1)
        else:
            place(size["kind"], params, x - strip / 2 + offset, y + pad)
    span = size["strips"] * strip + (size["strips"] - 1) * 1.0
    if horizontal:
        far = x - size["l"] - 2 * pad
        if size["strips"] > 1:
            rect("Metal1", x - 0.13, y + strip / 2, x + 0.13, y + strip / 2 - span)
            rect("Metal1", far - 0.13, y + strip / 2, far + 0.13, y + strip / 2 - span)
        return (x, y), (far, y)
    far = y + size["l"] + 2 * pad
    if size["strips"] > 1:
        rect("Metal1", x - strip / 2, y - 0.13, x - strip / 2 + span, y + 0.13)
        rect("Metal1", x - strip / 2, far - 0.13, x - strip / 2 + span, far + 0.13)
    return (x, y), (x, far)


def pad_columns(name):
    size = SIZES[name]
    return max(1, int((size["w"] / size["strips"] - 0.2) / 0.6))


def mim(name, x, y):
    size = SIZES[name]
    place("cmim", {"w": fmt(size["w"]), "l": fmt(size["l"])}, x, y)


def top_plate_tap(x, plate_top, y):
    """TopMetal1 tab from a top plate up to a stack down to Metal4 at (x, y)."""
    rect("TopMetal1", x - 1.05, plate_top - 3, x + 1.05, y)
    via(x, y, "Metal4", "TopMetal1", 2, 2)


def bottom_plate_tap(x, plate_top, y, lowest):
    """Metal5 tab from a bottom plate up to a stack down to the lowest layer at (x, y)."""
    rect("Metal5", x - 0.8, plate_top, x + 0.8, y + 0.8)
    via(x, y, lowest, "Metal5", 2, 2)


EXTENTS = {}


def extend(row, net, x):
    EXTENTS.setdefault((row, net), []).append(x)


def spine(net, x, rows, ends=(), width=1.0):
    ys = [BY_NAME[name].track_y(net) for name in rows] + list(ends)
    rect("Metal4", x - width / 2, min(ys) - 0.5, x + width / 2, max(ys) + 0.5)
    for name in rows:
        low, high = BY_NAME[name].tracks[net]
        via(x, (low + high) / 2, "Metal3", "Metal4", max(1, int((width - 0.1) / 0.41)),
            max(1, int((high - low - 0.1) / 0.41)))
        extend(name, net, x)


def mim_bank(name, x, y, columns):
    """Equal plates in a grid, bottom plates merged on Metal5 and top plates bridged on TopMetal1."""
    size = SIZES[name]
    pitch_x, pitch_y = size["w"] + 2, size["l"] + 2
    ranks = (size["count"] + columns - 1) // columns
    for k in range(size["count"]):
        column, rank = k % columns, k // columns
        left, bottom = x + column * pitch_x, y + rank * pitch_y
        mim(name, left, bottom)
        if column + 1 < columns and k + 1 < size["count"]:
            rect("TopMetal1", left + size["w"] - 5, bottom + 5, left + pitch_x + 5, bottom + size["l"] - 5)
        if k + columns < size["count"]:
            rect("TopMetal1", left + 5, bottom + size["l"] - 5, left + size["w"] - 5, bottom + pitch_y + 5)
    right, high = x + (columns - 1) * pitch_x + size["w"], y + (ranks - 1) * pitch_y + size["l"]
    rect("Metal5", x - 0.6, y - 0.6, right + 0.6, high + 0.6)
    return right, high


# Input coupling plates
cin = SIZES["CIN"]
cin_right, cin_top = mim_bank("CIN", 0, 0, 2)
label("TopMetal1", "RFIN", cin["w"] / 2, cin["l"] / 2)
label("Metal5", "LGA", -0.3, cin["l"] / 2)

# Middle column: CP and CB under the rows
X0 = cin_right + 8
mim("CP", X0, 0)
CB_X = X0 + SIZES["CP"]["w"] + 7
mim("CB", CB_X, 0)
PLATES_TOP = max(SIZES["CP"]["l"], SIZES["CB"]["l"])

# Transistor rows
XR = X0 + 29
y = PLATES_TOP + 6 + ROWS[0].depth()
for index, row in enumerate(ROWS):
    draw_row(row, XR, y)
    if index + 1 < len(ROWS):
        y += row.height() + 1.5 + ROWS[index + 1].depth()
XE = max(row.x1 for row in ROWS) + 2
TOP = y + ROWS[-1].height()

# MN1 halves joined on the IN track
x_gate, bar = BY_NAME["input"].gates[("MN1", 1)]
rect("Metal1", x_gate - 0.15, bar, x_gate + 0.15, BY_NAME["input"].track_y("IN"))
via(x_gate, BY_NAME["input"].track_y("IN"), "Metal1", "Metal3")
extend("input", "IN", x_gate)

# Input node: RF, CP top plate
y_in = BY_NAME["input"].track_y("IN")
rf_bottom, rf_top = resistor("RF", X0 - 4, y_in - SIZES["RF"]["l"] - 0.4)
via(rf_top[0], rf_top[1], "Metal1", "Metal3")
extend("input", "IN", rf_top[0])
via(rf_bottom[0], rf_bottom[1], "Metal1", "Metal3")
rect("Metal3", rf_bottom[0] - 0.5, rf_bottom[1] - 0.5, rf_bottom[0] + 0.5, rf_bottom[1] + 0.5)
label("Metal3", "LFA", rf_bottom[0], rf_bottom[1])
label("Metal3", "LGB", rf_top[0], y_in)
x_in = X0 + 35
top_plate_tap(x_in, SIZES["CP"]["l"], SIZES["CP"]["l"] + 4.5)
rect("Metal4", x_in - 0.5, SIZES["CP"]["l"] + 4.5, x_in + 0.5, y_in)
via(x_in, y_in, "Metal3", "Metal4", 2, 1)
extend("input", "IN", x_in)

# X node: MN1 and MP1 drains, CB top plate
y_x = BY_NAME["input"].track_y("X")
x_x = CB_X + 40
top_plate_tap(x_x, SIZES["CB"]["l"], SIZES["CB"]["l"] + 4.5)
rect("Metal4", x_x - 0.5, SIZES["CB"]["l"] + 4.5, x_x + 0.5, y_x)
via(x_x, y_x, "Metal3", "Metal4", 2, 2)
extend("input", "X", x_x)
label("Metal3", "LFB", x_x, y_x)

# G: CB bottom plate to the G spine
X_G = X0 + 14
y_jumper = PLATES_TOP + 2.8
bottom_plate_tap(CB_X + 6, SIZES["CB"]["l"] + 0.6, y_jumper, "Metal3")
rect("Metal3", X_G - 0.5, y_jumper - 0.3, CB_X + 6, y_jumper + 0.3)
via(X_G, y_jumper, "Metal3", "Metal4", 2, 1)

# GP: CP bottom plate
X_GP = X0 + 20
bottom_plate_tap(X_GP, SIZES["CP"]["l"] + 0.6, SIZES["CP"]["l"] + 2.5, "Metal4")

# Gate feeds beside the gates they feed
X_VBN, X_VBG, X_VBP = X0 + 1.5, X0 + 3.5, X0 + 5.5
feeds = [("RP", "input", "GP", X_VBP), ("RB", "balun", "G", X_VBG),
         ("RSN", SINKS[0], "GSN", X_VBN), ("RCN", SINKS[1], "GCN", X_VBN)]
feed_y = {}
for name, row, net, x_line in feeds:
    y_gate = BY_NAME[row].track_y(net)
    x_near = x_line + SIZES[name]["l"] + 0.56
    near, far = resistor(name, x_near, y_gate, horizontal=True)
    via(near[0], near[1], "Metal1", "Metal3")
    extend(row, net, near[0])
    via(far[0], far[1], "Metal1", "Metal4")
    feed_y[name] = y_gate

# Left spines: bias lines, gates and the PD buffer
spine("VBN", X_VBN, ["clamp_n"], [feed_y["RSN"], feed_y["RCN"]])
spine("VBG", X_VBG, ["clamp_n"], [feed_y["RB"]])
spine("VBP", X_VBP, ["clamp_p"], [feed_y["RP"]])
spine("G", X_G, ["balun", "clamp_n"], [y_jumper], width=0.6)
spine("GSN", X0 + 16, SINKS + ["clamp_n"])
spine("GCN", X0 + 18, SINKS + ["clamp_n"])
spine("GP", X_GP, ["input", "clamp_p"], [SIZES["CP"]["l"] + 2.5])
spine("PD", X0 + 22, ["clamp_n", "clamp_p"])
spine("PDB", X0 + 24, ["clamp_n", "clamp_p"])
spine("PDBUF", X0 + 26, ["clamp_n", "clamp_p"])

# Balun load and degeneration: RD and RS from one rsil width, side by side
y_outp = BY_NAME["balun"].track_y("OUTP")
y_sc = BY_NAME["balun"].track_y("SC")
strip = SIZES["RD"]["w"] / SIZES["RD"]["strips"]
X_VSS, X_OUTN, X_SC, X_VDD = XE + 1.5, XE + 4.5, XE + 7.5, XE + 10.5
rd_bottom, rd_top = resistor("RD", XE + 13 + strip / 2, y_outp)
via(rd_bottom[0], y_outp, "Metal1", "Metal3", pad_columns("RD"), 1)
extend("balun", "OUTP", rd_bottom[0])
via(rd_top[0], rd_top[1], "Metal1", "Metal4", pad_columns("RD"), 1)
rect("Metal4", X_VDD, rd_top[1] - 0.5, rd_top[0], rd_top[1] + 0.5)
x_rs = XE + 13 + SIZES["RD"]["strips"] * (strip + 1) + SIZES["RS"]["w"] / 2
rs_bottom, rs_top = resistor("RS", x_rs, y_sc - SIZES["RS"]["l"] - 0.4)
via(x_rs, y_sc, "Metal1", "Metal3", pad_columns("RS"), 1)
extend("balun", "SC", x_rs)

# Degeneration bypass
CSB_X = x_rs + SIZES["RS"]["w"] / 2 + 6
mim_bank("CSB", CSB_X, 0, 2)
via(x_rs, rs_bottom[1], "Metal1", "TopMetal1", pad_columns("RS"), 1)
rect("TopMetal1", x_rs - 1.05, rs_bottom[1] - 1.05, CSB_X + 10, rs_bottom[1] + 1.05)
rect("Metal5", CSB_X - 4, 3, CSB_X, 7)
via(CSB_X - 3, 5, "Metal4", "Metal5", 2, 2)
rect("Metal4", X_VSS, 4.5, CSB_X - 3, 5.5)

# Right spines: supplies and balun outputs
spine("VSS", X_VSS, ["input", "balun", "clamp_n"] + SINKS, [5], width=2)
spine("OUTN", X_OUTN, ["balun"] + SINKS, width=0.6)
spine("SC", X_SC, ["balun"] + SINKS, width=0.6)
spine("VDD", X_VDD, ["input", "balun", "clamp_p"], [rd_top[1]], width=2)

for row in ROWS:
    draw_tracks(row, EXTENTS)

# Ports
label("Metal3", "OUTP", rd_bottom[0], y_outp)
label("Metal4", "OUTN", X_OUTN, BY_NAME["balun"].track_y("OUTN"))
for net, x, row in [("PD", X0 + 22, "clamp_n"), ("PDB", X0 + 24, "clamp_n"), ("VBN", X_VBN, "clamp_n"), ("VBG", X_VBG, "clamp_n"),
                    ("VBP", X_VBP, "clamp_p"), ("VSS", X_VSS, "input"), ("VDD", X_VDD, "input")]:
    label("Metal4", net, x, BY_NAME[row].track_y(net))

layout.write(GDS)

if PNG:
    view = pya.LayoutView()
    view.load_layout(GDS, "sg13g2")
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 1600, 900)
