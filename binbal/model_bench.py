"""The model bench: block runs at the corner, the model's figures, and the whole circuit beside them."""

import argparse
import math
import os
import re
import sys

from binbal import headroom
from binbal.model import (BAND, BOLTZMANN, F_BALANCE, F_GAIN, PD_DRIVE_OHM, R_SOURCE, T_REFERENCE, CommonSource,
                          DrainNoise, Feed, Follower, GainStep, GateCoupling, GateFeed, InputStage, Model, Output,
                          Sink, Source, Wakeup, feed_settling, figures, gain_db, settling_target)

C_MIXER = 100e-15

# transistors by type, gate and channel (drain first, as biased)
DEVICES = {
    "mn1": ("nmos", "lgb", "lfb", "vss"),
    "mp1": ("pmos", "gp", "lfb", "vdd"),
    "msf": ("nmos", "g", "vdd", "bn"),
    "mcs": ("nmos", "g", "bp", "sc"),
    "msn": ("nmos", "gsn", "bn", "vss"),
    "mcn": ("nmos", "gcn", "sc", "vss"),
    "mbp1": ("pmos", "pd", "pdb", "vdd"),
    "mbn2": ("nmos", "pdb", "pdbuf", "vss"),
    "mbn": ("nmos", "vbn", "drop", "vss"),
    "mnp": ("nmos", "vbn", "vbp", "vss"),
    "mnl": ("nmos", "vbn", "leg", "vss"),
    "mpg": ("pmos", "leg", "vbg", "vdd"),
    "mtp": ("pmos", "step_lgoff", "step_fl", "lfb"),
    "mtn": ("nmos", "step_lgon", "step_fl", "lfb"),
    "msh": ("nmos", "step_lgon", "step_shb", "vss"),
}

# passives by model and the nets at their ends
PASSIVES = {
    "rf": ("rsil", "lgb", "lfa"),
    "rd": ("rsil", "vdd", "bpd"),
    "rdp": ("rppd", "bpd", "bp"),
    "rs": ("rsil", "sc", "sb"),
    "rp": ("rppd", "vbp", "gp"),
    "rb": ("rppd", "vbg", "g"),
    "rsn": ("rppd", "vbn", "gsn"),
    "rcn": ("rppd", "vbn", "gcn"),
    "rvp": ("rppd", "outp", "vcm"),
    "rvn": ("rppd", "outn", "vcm"),
    "cin": ("cap_cmim", "rfin", "lga"),
    "cp": ("cap_cmim", "lgb", "gp"),
    "rlp": ("rsil", "lpb", "cbt"),
    "cb": ("cap_cmim", "cbt", "g"),
    "csb": ("cap_cmim", "sb", "vss"),
    "cop": ("cap_cmim", "outp", "bp"),
    "con": ("cap_cmim", "outn", "bn"),
    "lg": ("inductor_q8", "lga", "lgb"),
    "lf": ("inductor_q8", "lfa", "lfb"),
    "lp": ("inductor_q8", "lfb", "lpb"),
    "rfl": ("rsil", "lgb", "step_fl"),
    "cfl": ("cap_cmim", "lgb", "step_fl"),
    "rsh": ("rsil", "lfb", "step_sh"),
    "csh": ("cap_cmim", "step_sh", "step_shb"),
}
RESISTORS = ("rsil", "rppd")

# Capacitance between these pairs enters the equations as a coupling. Every other
# capacitance of a net counts as capacitance to ground.
COUPLINGS = {
    frozenset(pair) for pair in [
        ("rfin", "lga"), ("lgb", "lfb"), ("lgb", "gp"), ("gp", "lfb"), ("cbt", "g"),
        ("g", "bn"), ("g", "sc"), ("g", "bp"), ("bp", "sc"), ("bn", "gsn"), ("sc", "gcn"),
        ("bp", "outp"), ("bn", "outn"), ("lgb", "step_fl"), ("step_fl", "lfb"), ("step_sh", "step_shb")]
}

# op figures of each finger, in the order echoed
FIGURES = ["ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd", "cdg", "sid", "sfl"]

# bias lines: the nets each one slews in turn, and the device whose current slews it
LINES = {
    "vbn": [("vbn", "mbn")],
    "vbp": [("vbp", "mnp")],
    "vbg": [("leg", "mnl"), ("vbg", "mpg")],
}

# gate feeds: resistor, line, the lines it waits for, the coupling capacitor on the gate, its block,
# and the side it settles from (GP is clamped to VDD in power-down, the others to VSS)
FEEDS = {
    "gp": ("rp", "vbp", ["vbn", "vbp"], "cp", "input", 1),
    "g": ("rb", "vbg", ["vbn", "vbg"], "cb", "balun", -1),
    "gsn": ("rsn", "vbn", ["vbn"], None, "balun", -1),
    "gcn": ("rcn", "vbn", ["vbn"], None, "balun", -1),
}

# core and bias ports as the decks reach them through cells/binbal.spice
TOP_NODES = {"rfin": "rfin", "outp": "outp", "outn": "outn", "vcm": "vcm", "pd": "pd", "lowgain": "lowgain",
             "iref": "iref", "vdd": "vdd", "vss": "0"}

# Block runs. Each block keeps its own nets and the bias bank's, so that it is biased as in the
# whole circuit. The input stage also keeps LPB, the far end of LP, where the bench puts the
# balun's input capacitance from the balun's run.
BLOCK_NETS = {
    "input": {"rfin", "lga", "lgb", "lfa", "lfb", "gp", "lowgain", "step_lgn", "step_lgon", "step_lgoff", "step_fl",
              "step_sh", "step_shb"},
    "balun": {"lpb", "cbt", "g", "bn", "bp", "bpd", "sc", "sb", "gsn", "gcn", "outp", "outn", "vcm"},
    "bias": {"pd", "pdb", "pdbuf", "vbn", "vbp", "vbg", "iref"},
}
LINKS = {"input": {"lpb"}, "balun": set(), "bias": set()}
RAILS = {"vdd", "vss", "0"}
BLOCK_ORDER = ["balun", "input", "bias"]

# A gate's level is moved by this much, towards the side it settles from, to read the gain's
# sensitivity to it. The bench drives LEVEL_STEP / R into the gate and draws it back at the
# line, so the line stays put.
LEVEL_STEP = 0.02


class ModelError(Exception):
    pass


# Netlist

def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def net_name(net):
    """A net's name in the model: the last part of its path, without the route's W_ and _CORE.

    The gain step's own nets keep a step_ prefix, because LGB and SB are also names of the
    input stage's and the balun's nets."""
    name = net.lower().rpartition(".")[2]
    if name.startswith("step_"):
        return name
    name = re.sub(r"^w_|_core$|_bank$", "", name)
    inside_step = re.search(r"(^|\.)xstep\.", net.lower()) or name.startswith("xstep_")
    name = re.sub(r"^x[a-z0-9]*_", "", name)
    return f"step_{name}" if inside_step else name


def spice_node(net):
    """Node of the decks for a net as headroom.transistors names it."""
    if net in TOP_NODES:
        return TOP_NODES[net]
    return net if "." in net else f"xdut.{net}"


def wiring(text, cells):
    """Capacitors of the listed cells (the extraction's wiring), summed by net pair."""
    table = {}
    current = None
    for raw in text.splitlines():
        tokens = raw.split(";")[0].lower().split()
        if not tokens:
            continue
        if tokens[0] == ".subckt":
            current = tokens[1]
        elif tokens[0] == ".ends":
            current = None
        elif current in cells and tokens[0].startswith("c"):
            if len(tokens) < 4:
                raise ModelError(f"cannot read {raw.strip()!r}")
            add(table, net_name(tokens[1]), net_name(tokens[2]), spice_number(tokens[3]))
    return table


def wire_loads(instances, table):
    """Add the schematic's wire-load estimates to the table.

    A cparasitic adds its capacitance. A route is an Rparasitic and a series L of a fraction of
    an ohm and a tenth of a nH, so its ends count as one net, named by the shortest (LGB for
    LGB_CORE, W_LGB and LGB). The netlist reader passes subcircuit calls only, so the plain L
    never arrives here: its end W_LGB is joined to LGB by name instead."""
    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    def join(a, b):
        first, second = sorted((root(a), root(b)), key=lambda net: (len(net), net))
        if first != second:
            joined[second] = first

    for _, model, nets, _ in instances:
        if model == "rparasitic":
            join(nets[0], nets[1])
    for _, _, nets, _ in instances:
        for net in nets:
            path, _, name = net.rpartition(".")
            if name.startswith("w_") and len(name) > 2:
                join(net, f"{path}.{name[2:]}" if path else name[2:])
    for path, model, nets, parameters in instances:
        if model != "cparasitic":
            continue
        values = [spice_number(parameter[2:]) for parameter in parameters if parameter.startswith("c=")]
        if len(values) != 1:
            raise ModelError(f"no capacitance given for {path}")
        add(table, net_name(root(nets[0])), net_name(root(nets[1])), values[0])


def add(table, first, second, value):
    if first != second:
        key = frozenset((first, second))
        table[key] = table.get(key, 0.0) + value


def between(table, first, second):
    return table.get(frozenset((first, second)), 0.0)


def grounded(table, net):
    """Capacitance of a net to everything but the nets it is coupled to in the equations."""
    return sum(value for pair, value in table.items() if net in pair and pair not in COUPLINGS)


def total(table, net):
    return sum(value for pair, value in table.items() if net in pair)


def find_passives(instances):
    """Instances of each passive, in parallel where the layout splits one into strips."""
    found = {role: [] for role in PASSIVES}
    for path, model, nets, parameters in instances:
        ends = {net_name(net) for net in nets[:2]}
        for role, (kind, first, second) in PASSIVES.items():
            if model == kind and ends == {first, second}:
                found[role].append((path, model, nets, parameters))
    missing = [role for role, pieces in found.items() if not pieces]
    if missing:
        raise ModelError(f"no {', '.join(missing)} in the netlist")
    return found



# Blocks

def read_cells(text):
    """Ports and element lines of each subcircuit, lower case, continuation lines joined."""
    return headroom.read_subckts(text, keep=lambda tokens: not tokens[0].startswith("."))


def net_block(net):
    """The block that a net of the decks belongs to, or None for a rail or a floating piece of metal."""
    path, _, name = net.lower().rpartition(".")
    if name in RAILS or name.startswith("net_"):
        return None
    if path.endswith("xbias"):
        return "bias"
    name = net_name(net)
    for block, nets in BLOCK_NETS.items():
        if name in nets:
            return block
    raise ModelError(f"net {net} belongs to no block")


def element_nodes(tokens, cells):
    """Nodes of an element and, for a call of one of the netlist's subcircuits, its name."""
    if tokens[0][0] in "crl":
        return tokens[1:3], None
    if tokens[0][0] != "x":
        raise ModelError(f"cannot cut the element {' '.join(tokens)}")
    positional = [token for token in tokens[1:] if "=" not in token]
    model = positional[-1]
    return positional[:-1], (model if model in cells and model not in headroom.MOS else None)


def status(net, block, element_nets):
    """own, bias, neutral or foreign for a net of an element, seen from a block."""
    owner = net_block(net)
    if owner is None:
        return "neutral"
    if owner == block:
        return "own"
    if owner == "bias":
        return "bias"
    if net_name(net) in LINKS[block] and any(net_block(other) == block for other in element_nets):
        return "own"
    return "foreign"


def cut(cells, name, path, nets, block, copies):
    """A copy of a subcircuit with the elements that a block keeps, named NAME__BLOCK.

    An element stays when none of its nets is foreign to the block. A capacitor that reaches
    another block has that end put on ground, and any other element that does is left out.
    Returns the copy's name, or None when nothing stays."""
    ports, body = cells[name]
    kept = []
    for tokens in body:
        # When a layout differs from its schematic, as a planted fault's does, signoff joins each
        # label's bare name to its net by an Rlabel resistor. Nothing else uses that name.
        if tokens[0].startswith("rlabel"):
            continue
        nodes, child = element_nodes(tokens, cells)
        mapped = [nets.get(node, f"{path}.{node}") for node in nodes]
        if child:
            inner_ports = cells[child][0]
            if len(inner_ports) != len(mapped):
                raise ModelError(f"{path}.{tokens[0]}: {len(mapped)} nodes for {child}")
            copy = cut(cells, child, f"{path}.{tokens[0]}", dict(zip(inner_ports, mapped)), block, copies)
            if copy:
                kept.append(" ".join(copy if token == child else token for token in tokens))
            continue
        states = [status(net, block, mapped) for net in mapped]
        if "foreign" not in states:
            kept.append(" ".join(tokens))
        elif (tokens[0][0] == "c" or "cparasitic" in tokens) and {"own", "bias"} & set(states):
            ends = ["0" if state == "foreign" else node for node, state in zip(nodes, states)]
            kept.append(" ".join(ends[nodes.index(token)] if token in nodes else token for token in tokens))
    if not kept:
        return None
    copy = f"{name}__{block}"
    text = "\n".join([f".subckt {copy} {' '.join(ports)}", *kept, f".ends {copy}"])
    if copies.setdefault(copy, text) != text:
        raise ModelError(f"{name} is placed twice and cut differently for the {block} block")
    return copy


def block_cells(netlist_text, wrapper, block):
    """The subcircuits of one block, from the binbal subcircuit of the wrapper down, and the top's name."""
    cells = read_cells(netlist_text + "\n" + "\n".join(wrapper))
    if "binbal" not in cells:
        raise ModelError("no subcircuit binbal in the wrapper")
    ports = cells["binbal"][0]
    top = {port: TOP_NODES.get(port, port) for port in ports}
    copies = {}
    name = cut(cells, "binbal", "xdut", top, block, copies)
    if name is None:
        raise ModelError(f"the {block} block keeps nothing")
    return list(copies.values()), name, ports


def device_block(device):
    """The block whose run gives a transistor's operating point."""
    owners = {net_block(net) for net in device[2:5]} - {None}
    if {"input", "balun"} <= owners:
        raise ModelError(f"{device[0]} joins the input stage and the balun")
    for block in ("input", "balun"):
        if block in owners:
            return block
    return "bias"


# Decks

def device_vector(path, model, figure):
    return f"@n.{path}.{headroom.MOS[model]}[{figure}]"


def node_echo(prefix, nets):
    lines = []
    for net in nets:
        lines += [f"let level = v({spice_node(net)})", f'echo "{prefix} {net} $&level"']
    return lines


def passive_deck(header, netlist, wrapper, pieces):
    """Each passive alone: R at 1 kHz, then C, L and the resistors' body capacitance at 2.4 GHz."""
    lines = ["* binbal model: passives at the corner", f".include {header}", f".include {netlist}", *wrapper]
    for role, found in pieces.items():
        lines.append(f"v_{role} p_{role} 0 dc 0 ac 1")
        for index, (_, model, nets, parameters) in enumerate(found):
            kept = [parameter for parameter in parameters if not parameter.startswith("pre_layout")]
            lines.append(" ".join([f"x{role}{index} p_{role} 0", *["0"] * (len(nets) - 2), model, *kept]))
            if model in RESISTORS:
                lines.append(" ".join([f"x{role}{index}c c_{role} c_{role} 0", model, *kept]))
        if found[0][1] in RESISTORS:
            lines.append(f"v_{role}c c_{role} 0 dc 0 ac 1")

    lines += [".control", "ac lin 1 1k 1k"]
    for role, found in pieces.items():
        if found[0][1] in RESISTORS:
            lines += [f"let value = real(-1 / i(v_{role}))", f'echo "passive {role} r $&value"']

    omega = 2 * math.pi * F_GAIN
    lines.append(f"ac lin 1 {F_GAIN:g} {F_GAIN:g}")
    for role, found in pieces.items():
        model = found[0][1]
        if model in RESISTORS:
            lines += [f"let value = imag(-i(v_{role}c)) / {omega:.6e}", f'echo "passive {role} c $&value"']
        elif model == "cap_cmim":
            lines += [f"let value = -1 / ({omega:.6e} * imag(-1 / i(v_{role})))",
                      f'echo "passive {role} c $&value"']
        else:
            lines += [f"let value = real(-1 / i(v_{role}))", f'echo "passive {role} r $&value"',
                      f"let value = imag(-1 / i(v_{role})) / {omega:.6e}", f'echo "passive {role} l $&value"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def circuit_control(vdd):
    """The whole circuit as benches/ac.sp measures it, at 2.4 and 6 GHz, then its gain in low gain."""
    # ngspice gives one point for lin 2, so three are asked for.
    return [".control", f"ac lin 3 {F_GAIN:g} {F_BALANCE:g}", "let gain = db((v(outp) - v(outn)) / 0.5)",
            "let split = vdb(outp) - vdb(outn)", "let gain_2g4_db = gain[0]", "let split_6g_db = split[2]",
            'echo "circuit gain_2g4_db $&gain_2g4_db"', 'echo "circuit split_6g_db $&split_6g_db"',
            f"alter @vlg[dc] = {vdd}", f"ac lin 1 {F_GAIN:g} {F_GAIN:g}",
            "let gain_low = db((v(outp) - v(outn)) / 0.5)", 'echo "circuit gain_low_2g4_db $&gain_low"',
            ".endc", ".end"]


def noise_control():
    """The whole circuit as benches/noise.sp measures it, at 2.4 GHz.

    A noise run at one frequency makes no integrated plot, so its spectra stay current."""
    return [".control", f"noise v(outp, outn) vsrc lin 1 {F_GAIN:g} {F_GAIN:g}",
            f"let factor = 1 + inoise_spectrum^2 / (4 * {BOLTZMANN} * {T_REFERENCE:g} * {R_SOURCE:g})",
            "let nf = 10 * log10(factor)", 'echo "circuit nf_2g4_db $&nf"', ".endc", ".end"]


def core_port(line):
    """Node of a bias line at the core's port, where the feed resistors start."""
    return f"xdut.{line}_core"


def gate_node(gate):
    return f"xdut.xcore.{gate}"


def bench_lines(block, vdd, load):
    """Supply, bench reference and PD drive, then what drives and loads the block."""
    lines = [f"vdd vdd 0 {vdd}", f"vref vref 0 {vdd}", "xref iref vref bench_reference",
             "vpd pdsrc 0 0", f"rpd pdsrc pd {PD_DRIVE_OHM:g}", "vlg lgsrc 0 0", f"rlg lgsrc lowgain {PD_DRIVE_OHM:g}"]
    if block == "input":
        lines += ["vsrc src 0 dc 0 ac 1", f"rsrc src rfin {R_SOURCE:g}", f"cbalun xdut.lpb 0 {load:.6e}"]
    elif block == "balun":
        lines += ["vsrc xdut.lpb 0 dc 0 ac 1", f"cloadp outp 0 {C_MIXER:.6e}", f"cloadn outn 0 {C_MIXER:.6e}",
                  "vvcm vcmsrc 0 0.6", "rvcm vcmsrc vcm 1k"]
    else:
        lines += [f"iline_{line} 0 {spice_node(line)} dc 0 ac 0" for line in LINES]
    for gate, (_, line, _, _, owner, _) in FEEDS.items():
        if owner == block:
            lines += [f"istep_{gate} 0 {gate_node(gate)} dc 0", f"iback_{gate} {core_port(line)} 0 dc 0"]
    return lines


def gain_vector(block):
    """Gain of a block at 2.4 GHz in dB: the source EMF to LPB, or LPB to the pins."""
    return "db(v(xdut.lpb))" if block == "input" else "db(v(outp) - v(outn))"


def block_control(block, transistors, steps, vdd):
    """Operating point, the gain at 2.4 GHz as it is and with each gate's level moved, then power-down.

    steps gives the current that moves each gate of the block by LEVEL_STEP through its feed,
    negative for a gate that settles from below.
    The input stage's run also takes its operating point in low gain. The bias bank's run
    measures each line's resistance at 100 kHz and its noise over the band."""
    own = [device for device in transistors if device_block(device) == block]
    nets = sorted({net for device in own for net in device[2:5]} - {"vss"})
    lines = [".control", "op", *node_echo("node", nets)]
    for path, model, *_ in own:
        values = " ".join(f"$&{device_vector(path, model, figure)}" for figure in FIGURES)
        lines.append(f'echo "op {path} {values}"')

    if block == "bias":
        for line in LINES:
            lines += [f"alter @iline_{line}[acmag] = 1", "ac lin 1 100k 100k",
                      f"let line = real(v({spice_node(line)}))", f'echo "line {line} $&line"',
                      f"alter @iline_{line}[acmag] = 0"]
        # A noise run leaves its integrated plot current, with the spectra just before it.
        for line in LINES:
            lines += [f"noise v({spice_node(line)}) iline_{line} lin {len(BAND)} {BAND[0]:g} {BAND[-1]:g}",
                      "setplot previous", "let point = 0", "dowhile point < length(onoise_spectrum)",
                      "let at = real(frequency[point])", "let density = onoise_spectrum[point]^2",
                      f'echo "linenoise {line} $&at $&density"', "let point = point + 1", "end"]
    else:
        lines += [f"ac lin 1 {F_GAIN:g} {F_GAIN:g}", f"let gain = {gain_vector(block)}"]
        lines += [f'echo "stepgain {gate}_base $&gain"' for gate in steps]
        if block == "balun":
            omega = 2 * math.pi * F_GAIN
            lines += [f"let load = imag(-i(vsrc)) / {omega:.6e}", 'echo "load lpb $&load"']
        for gate, current in steps.items():
            lines += [f"alter @istep_{gate}[dc] = {current:.6e}", f"alter @iback_{gate}[dc] = {current:.6e}",
                      f"ac lin 1 {F_GAIN:g} {F_GAIN:g}", f"let gain = {gain_vector(block)}",
                      f'echo "stepgain {gate}_moved $&gain"', f"alter @istep_{gate}[dc] = 0",
                      f"alter @iback_{gate}[dc] = 0"]

    if block == "input":
        lines += [f"alter @vlg[dc] = {vdd}", "op"]
        for path, model, *_ in own:
            values = " ".join(f"$&{device_vector(path, model, figure)}" for figure in FIGURES)
            lines.append(f'echo "oplow {path} {values}"')
        lines.append("alter @vlg[dc] = 0")

    lines += [f"alter @vpd[dc] = {vdd}", "op", *node_echo("pdnode", nets)]
    return lines + [".endc", ".end"]


def block_deck(block, header, netlist, wrapper, reference, transistors, steps, vdd, load=0.0):
    """One block alone at the corner, cut from the simulated netlist, with its bench around it."""
    copies, top, ports = block_cells(open(netlist).read(), wrapper, block)
    nodes = " ".join(TOP_NODES.get(port, port) for port in ports)
    return "\n".join([f"* binbal model: {block} block at the corner", f".include {header}", f".include {netlist}",
                      *wrapper, f".include {reference}", *copies, f"xdut {nodes} {top}",
                      *bench_lines(block, vdd, load), *block_control(block, transistors, steps, vdd)]) + "\n"


# Reading the runs

def numbers(line, fields):
    try:
        values = [float(value) for value in fields]
    except ValueError:
        raise ModelError(f"cannot read {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ModelError(f"cannot read {line.strip()!r}")
    return values


def read_lines(log, prefix, width):
    """Values printed after a prefix and a name, by name."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != [prefix]:
            continue
        if len(fields) != width + 2:
            raise ModelError(f"cannot read {line.strip()!r}")
        values = numbers(line, fields[2:])
        found[fields[1]] = values if width > 1 else values[0]
    return found


def read_spectra(log, prefix, names, points):
    """(frequency, density) points of each name, exactly as many as asked."""
    found = {name: [] for name in names}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != [prefix]:
            continue
        if len(fields) != 4 or fields[1] not in found:
            raise ModelError(f"cannot read {line.strip()!r}")
        frequency, density = numbers(line, fields[2:])
        if density < 0:
            raise ModelError(f"cannot read {line.strip()!r}")
        found[fields[1]].append((frequency, density))
    for name, spectrum in found.items():
        if len(spectrum) != points:
            raise ModelError(f"{len(spectrum)} noise points printed for {name}, not {points}")
    return found


def read_passives(log, pieces):
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["passive"]:
            continue
        if len(fields) != 4:
            raise ModelError(f"cannot read {line.strip()!r}")
        value, = numbers(line, fields[3:])
        if value <= 0:
            raise ModelError(f"cannot read {line.strip()!r}")
        found[(fields[1], fields[2])] = value
    for role, instances in pieces.items():
        model = instances[0][1]
        wanted = "rc" if model in RESISTORS else ("c" if model == "cap_cmim" else "rl")
        for quantity in wanted:
            if (role, quantity) not in found:
                raise ModelError(f"no {quantity} printed for {role}")
    return found


def read_circuit(log, names):
    figures = read_lines(log, "circuit", 1)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"no {', '.join(missing)} printed for the whole circuit")
    return figures


def orient(device, levels):
    """Drain, gate, source and bulk as biased: the drain is the higher end of an NMOS, the lower of a PMOS."""
    path, model, drain, gate, source = device
    for end in (drain, source):
        if end not in levels and end != "vss":
            raise ModelError(f"no level printed for {end} of {path}")
    if (levels.get(drain, 0.0) < levels.get(source, 0.0)) == model.endswith("nmos"):
        drain, source = source, drain
    return drain, gate, source, "vss" if model.endswith("nmos") else "vdd"


def collect(transistors, printed, levels, table):
    """Each role's figures summed over its fingers, with every finger's capacitances put in the table."""
    roles = {role: dict.fromkeys(FIGURES, 0.0) for role in DEVICES}
    counts = dict.fromkeys(DEVICES, 0)
    for device in transistors:
        path, model = device[:2]
        if path not in printed:
            raise ModelError(f"no op figures printed for {path}")
        values = dict(zip(FIGURES, printed[path]))
        drain, gate, source, bulk = (net_name(net) for net in orient(device, levels))
        add(table, gate, source, values["cgs"] + values["cgsol"])
        add(table, gate, drain, values["cgd"] + values["cgdol"])
        add(table, gate, bulk, values["cgb"])
        add(table, drain, bulk, values["cjd"])
        add(table, source, bulk, values["cjs"])
        for role, (kind, role_gate, role_drain, role_source) in DEVICES.items():
            if model.endswith(kind) and gate == role_gate and {drain, source} == {role_drain, role_source}:
                counts[role] += 1
                for name in FIGURES:
                    roles[role][name] += abs(values[name])
    missing = [role for role, count in counts.items() if count == 0]
    if missing:
        raise ModelError(f"no fingers of {', '.join(missing)} found")
    return roles


def gain_step(roles, values, table):
    """The branch and shunt in the setting whose operating point gave the roles' gds and the table."""
    return GainStep(
        r_branch=values[("rfl", "r")], c_branch=values[("cfl", "c")] + between(table, "lgb", "step_fl"),
        c_branch_node=grounded(table, "step_fl") + values[("rfl", "c")] / 2,
        g_switch=roles["mtp"]["gds"] + roles["mtn"]["gds"], c_switch=between(table, "step_fl", "lfb"),
        r_shunt=values[("rsh", "r")], c_shunt_node=grounded(table, "step_sh") + values[("rsh", "c")] / 2,
        c_shunt=values[("csh", "c")] + between(table, "step_sh", "step_shb"),
        c_shunt_switch=grounded(table, "step_shb"), g_shunt_switch=roles["msh"]["gds"])


def build_model(roles, values, lines, spectra, table, temperature):
    def noise(role):
        return DrainNoise(roles[role]["sid"], roles[role]["sfl"])

    def feed(resistor, line):
        return Feed(r=values[(resistor, "r")], r_line=lines[line], c_line=total(table, line),
                    line_noise=spectra[line])

    def sink(role, drain, gate, resistor):
        return Sink(gm=roles[role]["gm"], gds=roles[role]["gds"], c_m=roles[role]["cdg"] - roles[role]["cgd"],
                    c_dg=between(table, drain, gate), c_gate=grounded(table, gate) + values[(resistor, "c")] / 2,
                    feed=feed(resistor, "vbn"), noise=noise(role))

    # resistor bodies count half at each end
    source = Source(c_rfin=grounded(table, "rfin"), c_in=values[("cin", "c")] + between(table, "rfin", "lga"),
                    c_lga=grounded(table, "lga"), l_g=values[("lg", "l")], r_lg=values[("lg", "r")])
    stage = InputStage(
        gm_n=roles["mn1"]["gm"], gm_p=roles["mp1"]["gm"], gds_n=roles["mn1"]["gds"], gds_p=roles["mp1"]["gds"],
        r_f=values[("rf", "r")], r_lf=values[("lf", "r")], l_f=values[("lf", "l")],
        c_in=grounded(table, "lgb") + values[("rf", "c")] / 2, c_x=grounded(table, "lfb"),
        c_fb=between(table, "lgb", "lfb"), c_p=values[("cp", "c")] + between(table, "lgb", "gp"),
        c_gp=grounded(table, "gp") + values[("rp", "c")] / 2, c_gdp=between(table, "gp", "lfb"),
        feed=feed("rp", "vbp"), noise_n=noise("mn1"), noise_p=noise("mp1"), step=gain_step(roles, values, table))
    stage.c_in += values[("rfl", "c")] / 2
    stage.c_x += values[("rsh", "c")] / 2
    # RLP joins LP in series, and the small node between them counts at LPB
    coupling = GateCoupling(c_b=values[("cb", "c")] + between(table, "cbt", "g"),
                            c_g=grounded(table, "g") + values[("rb", "c")] / 2, feed=feed("rb", "vbg"),
                            l_p=values[("lp", "l")], r_lp=values[("lp", "r")] + values[("rlp", "r")],
                            c_lpb=grounded(table, "lpb") + grounded(table, "cbt") + values[("rlp", "c")])

    def output(capacitor, resistor, pin, balun_output):
        return Output(c_o=values[(capacitor, "c")] + between(table, pin, balun_output), r_v=values[(resistor, "r")],
                      c_pin=grounded(table, pin) + C_MIXER + values[(resistor, "c")] / 2)

    follower = Follower(gm=roles["msf"]["gm"], gmb=roles["msf"]["gmb"], gds=roles["msf"]["gds"],
                        c_gs=between(table, "g", "bn"), c_out=grounded(table, "bn"),
                        noise=noise("msf"), sink=sink("msn", "bn", "gsn", "rsn"),
                        output=output("con", "rvn", "outn", "bn"))
    common_source = CommonSource(
        gm=roles["mcs"]["gm"], gmb=roles["mcs"]["gmb"], gds=roles["mcs"]["gds"],
        r_d=values[("rd", "r")] + values[("rdp", "r")], r_s=values[("rs", "r")],
        c_sb=values[("csb", "c")] + grounded(table, "sb") + values[("rs", "c")] / 2,
        c_gs=between(table, "g", "sc"), c_gd=between(table, "g", "bp"), c_ds=between(table, "bp", "sc"),
        c_source=grounded(table, "sc") + values[("rs", "c")] / 2,
        c_out=(grounded(table, "bp") + grounded(table, "bpd") + values[("rdp", "c")]
               + values[("rd", "c")] / 2),
        noise=noise("mcs"), sink=sink("mcn", "sc", "gcn", "rcn"), output=output("cop", "rvp", "outp", "bp"))
    return Model(source, stage, coupling, follower, common_source, temperature)


def sensitivities(log, sides):
    """dB of gain per volt of each gate's level, from the run with the level moved against the run without.

    Each gate is moved towards the side it settles from (1 up, -1 down). No DC current flows at
    a gate but the bench's, so its level moves by exactly LEVEL_STEP."""
    gains = read_lines(log, "stepgain", 1)
    found = {}
    for gate, side in sides.items():
        names = [f"{gate}_moved", f"{gate}_base"]
        missing = [name for name in names if name not in gains]
        if missing:
            raise ModelError(f"no gain printed for {missing[0]}")
        found[gate] = (gains[names[0]] - gains[names[1]]) / (side * LEVEL_STEP)
    return found


def low_gain_figures(printed, printed_low, transistors):
    """Op figures in low gain: the input stage's from its low-gain run, every other block's as in high gain."""
    missing = [device[0] for device in transistors if device_block(device) == "input" and device[0] not in printed_low]
    if missing:
        raise ModelError(f"no low-gain op figures printed for {missing[0]}")
    return {**printed, **printed_low}


def build_wakeup(roles, values, lines, table, active, powered_down, sensitivity):
    def level(net, levels):
        for name, value in levels.items():
            if net_name(name) == net:
                return value
        raise ModelError(f"no level printed for {net}")

    def positive(value, what):
        if value <= 0:
            raise ModelError(f"{what} is {value:g}")
        return value

    buffer_stages = [(PD_DRIVE_OHM, total(table, "pd")),
                     (1 / positive(roles["mbp1"]["gds"], "gds of MBP1"), total(table, "pdb")),
                     (1 / positive(roles["mbn2"]["gds"], "gds of MBN2"), total(table, "pdbuf"))]
    slews = {line: [(total(table, net) * abs(level(net, active) - level(net, powered_down)),
                     positive(roles[device]["ids"], f"current of {device.upper()}")) for net, device in stages]
             for line, stages in LINES.items()}
    feeds = {}
    for gate, (resistor, line, waits, coupling, _, side) in FEEDS.items():
        c_gate = total(table, gate) + (values[(coupling, "c")] if coupling else 0.0)
        if (level(gate, powered_down) - level(gate, active)) * side <= 0:
            raise ModelError(f"{gate} does not power down on the side its sensitivity was read from")
        feeds[gate] = GateFeed(r_feed=values[(resistor, "r")] + lines[line], c_gate=c_gate, line=line, waits=waits,
                               step=abs(level(gate, active) - level(gate, powered_down)),
                               sensitivity=sensitivity[gate])
    return Wakeup(buffer_stages, slews, feeds)


# Bench

def simulate(args, header, netlist, folder, temperature, vdd):
    """Block runs and the whole circuit at the corner, then the model's figures and the transistors'."""
    text = open(netlist).read()
    subckts = headroom.read_subckts(text)
    transistors, instances = [], []
    for name, path in headroom.PLACES.items():
        ports = {port: port for port in subckts.get(name, ([], []))[0]}
        transistors += headroom.transistors(subckts, name, path, ports)
        instances += headroom.instances(subckts, name, path, ports)
    wrapper = headroom.wrapper_lines(args.wrapper, set(headroom.PLACES))
    instances += headroom.instances(headroom.read_subckts("\n".join(wrapper)), "binbal", "xdut", {})
    pieces = find_passives(instances)
    table = wiring(text, set(headroom.PLACES))
    wire_loads(instances, table)

    values = read_passives(headroom.run_ngspice(
        folder, "model_passives", passive_deck(header, netlist, wrapper, pieces)), pieces)
    reference = os.path.abspath(args.reference)
    logs, load = {}, 0.0
    for block in BLOCK_ORDER:
        steps = {gate: side * LEVEL_STEP / values[(resistor, "r")]
                 for gate, (resistor, _, _, _, owner, side) in FEEDS.items() if owner == block}
        logs[block] = headroom.run_ngspice(folder, f"model_{block}", block_deck(
            block, header, netlist, wrapper, reference, transistors, steps, vdd, load))
        if block == "balun":
            load = read_lines(logs[block], "load", 1).get("lpb")
            if load is None or load <= 0:
                raise ModelError("no positive input capacitance printed for the balun")

    template = open(args.template).read()
    circuit = read_circuit(headroom.run_ngspice(folder, "model_circuit", headroom.deck(
        template, header, netlist, wrapper, [], circuit_control(vdd))),
        ["gain_2g4_db", "split_6g_db", "gain_low_2g4_db"])
    circuit.update(read_circuit(headroom.run_ngspice(folder, "model_noise", headroom.deck(
        open(args.noise_template).read(), header, netlist, wrapper, [], noise_control())), ["nf_2g4_db"]))

    blocks = "\n".join(logs.values())
    active, powered_down = read_lines(blocks, "node", 1), read_lines(blocks, "pdnode", 1)
    lines = read_lines(logs["bias"], "line", 1)
    if set(lines) != set(LINES):
        raise ModelError("no line resistance printed for " + ", ".join(sorted(set(LINES) - set(lines))))
    printed = read_lines(blocks, "op", len(FIGURES))
    roles = collect(transistors, printed, active, table)
    table_low = wiring(text, set(headroom.PLACES))
    wire_loads(instances, table_low)
    roles_low = collect(transistors, low_gain_figures(printed, read_lines(logs["input"], "oplow", len(FIGURES)),
                                                      transistors), active, table_low)
    spectra = read_spectra(logs["bias"], "linenoise", LINES, len(BAND))
    model = build_model(roles, values, lines, spectra, table, temperature + 273.15)
    model_low = build_model(roles_low, values, lines, spectra, table_low, temperature + 273.15)
    sensitivity = sensitivities(blocks, {gate: feed[5] for gate, feed in FEEDS.items()})
    wakeup = build_wakeup(roles, values, lines, table, active, powered_down, sensitivity)

    for gate, feed in wakeup.feeds.items():
        print(f"gate {gate}: {feed.sensitivity:.2f} dB/V, step {feed.step * 1e3:.0f} mV, "
              f"target {settling_target(wakeup, gate) * 1e3:.1f} mV, tau {feed.r_feed * feed.c_gate * 1e9:.2f} ns, "
              f"settled {feed_settling(wakeup, gate) * 1e9:.1f} ns")
    results = figures(model, wakeup)
    results["gain_low_2g4_db"] = gain_db(F_GAIN, model_low)
    results["sim_gain_2g4_db"] = circuit["gain_2g4_db"]
    results["sim_gain_low_2g4_db"] = circuit["gain_low_2g4_db"]
    results["sim_nf_2g4_db"] = circuit["nf_2g4_db"]
    results["sim_imbalance_6g_db"] = abs(circuit["split_6g_db"])
    results["gain_error_db"] = abs(results["gain_2g4_db"] - circuit["gain_2g4_db"])
    results["gain_error_low_db"] = abs(results["gain_low_2g4_db"] - circuit["gain_low_2g4_db"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--template", default="benches/ac.sp")
    parser.add_argument("--noise-template", default="benches/noise.sp")
    parser.add_argument("--wrapper", default="cells/binbal.spice")
    parser.add_argument("--reference", default="benches/reference.spice")
    args = parser.parse_args(argv)

    try:
        header, netlist, folder, temperature, vdd = headroom.signoff_environment(
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        results = simulate(args, header, netlist, folder, float(temperature), float(vdd))
    except (OSError, ValueError, ZeroDivisionError, ModelError, headroom.HeadroomError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
