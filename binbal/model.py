"""Small-signal model of binbal: gain, noise figure, 6 GHz balance and wake-up."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy

from binbal import headroom

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
R_SOURCE = 50.0
C_MIXER = 100e-15
F_GAIN = 2.4e9
F_BALANCE = 6e9
BAND = [0.3e9 + 0.1e9 * step for step in range(58)]
SETTLE_TAUS = 3.3

# PD as the tran bench drives it
PD_DRIVE_OHM = 500.0
PD_EDGE_S = 200e-12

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
}
RESISTORS = ("rsil", "rppd")

# Capacitance between these pairs enters the equations as a coupling. Every other
# capacitance of a net counts as capacitance to ground.
COUPLINGS = {
    frozenset(pair) for pair in [
        ("rfin", "lga"), ("lgb", "lfb"), ("lgb", "gp"), ("gp", "lfb"), ("cbt", "g"),
        ("g", "bn"), ("g", "sc"), ("g", "bp"), ("bp", "sc"), ("bn", "gsn"), ("sc", "gcn"),
        ("bp", "outp"), ("bn", "outn")]
}

# op figures of each finger, in the order echoed
FIGURES = ["ids", "gm", "gmb", "gds", "cgs", "cgd", "cgb", "cgsol", "cgdol", "cjs", "cjd", "cdg", "sid", "sfl"]

# bias lines: the nets each one slews in turn, and the device whose current slews it
LINES = {
    "vbn": [("vbn", "mbn")],
    "vbp": [("vbp", "mnp")],
    "vbg": [("leg", "mnl"), ("vbg", "mpg")],
}

# gate feeds: resistor, line, the lines it waits for, and the coupling capacitor on the gate
FEEDS = {
    "gp": ("rp", "vbp", ["vbn", "vbp"], "cp"),
    "g": ("rb", "vbg", ["vbn", "vbg"], "cb"),
    "gsn": ("rsn", "vbn", ["vbn"], None),
    "gcn": ("rcn", "vbn", ["vbn"], None),
}

# core and bias ports as the decks reach them through cells/binbal.spice
TOP_NODES = {"rfin": "rfin", "outp": "outp", "outn": "outn", "vcm": "vcm", "pd": "pd", "iref": "iref",
             "vdd": "vdd", "vss": "0"}


class ModelError(Exception):
    pass


# Parameters

@dataclass
class DrainNoise:
    """Drain current noise density, white plus flicker falling as 1/f from its 1 Hz value."""
    white: float = 0.0
    flicker: float = 0.0

    def at(self, frequency):
        return self.white + self.flicker / frequency


@dataclass
class Feed:
    """A gate feed resistor from a bias line, the line being its resistance in parallel with its capacitance."""
    r: float = math.inf
    r_line: float = 0.0
    c_line: float = 0.0
    line_noise: list = field(default_factory=list)


@dataclass
class Source:
    r_source: float = R_SOURCE
    c_rfin: float = 0.0
    c_in: float = math.inf
    c_lga: float = 0.0
    l_g: float = 0.0
    r_lg: float = 0.0


@dataclass
class InputStage:
    gm_n: float
    gm_p: float
    gds_n: float
    gds_p: float
    r_f: float
    r_lf: float = 0.0
    l_f: float = 0.0
    c_in: float = 0.0
    c_x: float = 0.0
    c_fb: float = 0.0
    c_p: float = math.inf
    c_gp: float = 0.0
    c_gdp: float = 0.0
    feed: Feed = field(default_factory=Feed)
    noise_n: DrainNoise = field(default_factory=DrainNoise)
    noise_p: DrainNoise = field(default_factory=DrainNoise)


@dataclass
class Sink:
    gm: float = 0.0
    gds: float = 0.0
    c_m: float = 0.0
    c_dg: float = 0.0
    c_gate: float = 0.0
    feed: Feed = field(default_factory=Feed)
    noise: DrainNoise = field(default_factory=DrainNoise)


@dataclass
class Output:
    """CO from a balun output to its pin, which carries the mixer, the wiring and RV to VCM.

    Without CO the pin is the balun output itself."""
    c_o: float = math.inf
    r_v: float = math.inf
    c_pin: float = 0.0


@dataclass
class Follower:
    gm: float
    gmb: float
    gds: float
    c_gs: float = 0.0
    c_out: float = 0.0
    noise: DrainNoise = field(default_factory=DrainNoise)
    sink: Sink = field(default_factory=Sink)
    output: Output = field(default_factory=Output)


@dataclass
class CommonSource:
    gm: float
    gmb: float
    gds: float
    r_d: float
    r_s: float
    c_sb: float = math.inf
    c_gs: float = 0.0
    c_gd: float = 0.0
    c_ds: float = 0.0
    c_source: float = 0.0
    c_out: float = 0.0
    noise: DrainNoise = field(default_factory=DrainNoise)
    sink: Sink = field(default_factory=Sink)
    output: Output = field(default_factory=Output)


@dataclass
class GateCoupling:
    """LP from X to LPB, then CB to G."""
    c_b: float = math.inf
    c_g: float = 0.0
    feed: Feed = field(default_factory=Feed)
    l_p: float = 0.0
    r_lp: float = 0.0
    c_lpb: float = 0.0


@dataclass
class Model:
    source: Source
    stage: InputStage
    coupling: GateCoupling
    follower: Follower
    common_source: CommonSource
    temperature: float = T_REFERENCE


# Small-signal equations

def laplace(frequency):
    return 2j * math.pi * frequency


def capacitor_impedance(s, c):
    return 0.0 if math.isinf(c) else 1 / (s * c)


def shunt(ratio, impedance, admittance):
    """A Thevenin source after a shunt admittance."""
    return ratio / (1 + impedance * admittance), impedance / (1 + impedance * admittance)


def thevenin_source(s, source):
    """EMF ratio and impedance of the source seen from IN: Rs, RFIN, CIN, LGA, then LG."""
    ratio, impedance = shunt(1.0, complex(source.r_source), s * source.c_rfin)
    ratio, impedance = shunt(ratio, impedance + capacitor_impedance(s, source.c_in), s * source.c_lga)
    return ratio, impedance + source.r_lg + s * source.l_g


def feed_admittance(s, feed):
    if math.isinf(feed.r):
        return 0.0
    return 1 / (feed.r + feed.r_line / (1 + s * feed.r_line * feed.c_line))


def feed_noise(s, feed, frequency, thermal):
    """Noise current that a feed drives into its gate, from the resistor and from the line.

    The line's noise voltage comes from the block run at the band's points. Without it
    the line counts as its resistance."""
    if math.isinf(feed.r):
        return 0.0
    if feed.line_noise:
        frequencies, densities = zip(*feed.line_noise)
        line = float(numpy.interp(frequency, frequencies, densities))
    else:
        line = thermal * (1 / feed_admittance(s, feed) - feed.r).real
    return (thermal * feed.r + line) * abs(feed_admittance(s, feed)) ** 2


def gate_follow(s, stage):
    """How far GP follows IN (a) and X (b) through CP and Cgd of MP1, and the GP node admittance."""
    if math.isinf(stage.c_p):
        return 1.0, 0.0, None
    sigma = s * (stage.c_p + stage.c_gp + stage.c_gdp) + feed_admittance(s, stage.feed)
    return s * stage.c_p / sigma, s * stage.c_gdp / sigma, sigma


def stage_admittances(s, stage, y_load):
    """Two-port of the shunt-feedback stage on IN and X, with GP eliminated.

    MP1 adds a*gm_p to the transconductance, and CP in series with Cgd of MP1 adds y_c
    across the stage. y11 and y22 are the node admittances, y12 and y21 the transfers."""
    a, b, sigma = gate_follow(s, stage)
    y_c = 0.0 if sigma is None else s * stage.c_p * b
    y_gate = 0.0 if sigma is None else s * stage.c_p * (1 - a)
    z_f = stage.r_f + stage.r_lf + s * stage.l_f
    y_f = 1 / z_f + s * stage.c_fb + y_c
    g_m = stage.gm_n + a * stage.gm_p
    y_in = s * stage.c_in + y_gate - y_c
    y_x = (stage.gds_n + stage.gds_p + b * stage.gm_p + s * stage.c_x
           + s * stage.c_gdp * (1 - b) - y_c + y_load)
    return {"y11": y_in + y_f, "y12": -y_f, "y21": g_m - y_f, "y22": y_x + y_f, "z_f": z_f, "sigma": sigma}


def stage_gain(s, stage, y_load):
    """Av = vx/vin = -(gm - Yf) / (Yf + Yx)."""
    y = stage_admittances(s, stage, y_load)
    return -y["y21"] / y["y22"]


def input_impedance(s, stage, y_load):
    """Zin = 1 / (Yin + Yf (1 - Av))."""
    y = stage_admittances(s, stage, y_load)
    return 1 / (y["y11"] - y["y12"] * y["y21"] / y["y22"])


def sink_gate(s, sink):
    """Gate admittance of a sink, and how far its drain lifts the gate through Cdg."""
    y_gate = s * (sink.c_dg + sink.c_gate) + feed_admittance(s, sink.feed)
    return y_gate, (0.0 if y_gate == 0 else s * sink.c_dg / y_gate)


def sink_admittance(s, sink):
    """Ysink = gds + (gm - sCm) k + sCdg (1 - k).

    The gate is held only by its feed and its own capacitance, so Cdg lifts it by k.
    Cm is cdg - cgd, the drain charge's own response to the gate, which is large in these long sinks."""
    _, k = sink_gate(s, sink)
    return sink.gds + (sink.gm - s * sink.c_m) * k + s * sink.c_dg * (1 - k)


def sink_noise(s, sink, frequency, thermal):
    """Drain noise of a sink, with the noise of its feed and line reaching the gate."""
    y_gate, _ = sink_gate(s, sink)
    from_gate = 0.0 if y_gate == 0 else \
        feed_noise(s, sink.feed, frequency, thermal) * abs((sink.gm - s * sink.c_m) / y_gate) ** 2
    return sink.noise.at(frequency) + from_gate


def pin_admittance(s, output):
    return s * output.c_pin + (0.0 if math.isinf(output.r_v) else 1 / output.r_v)


def output_load(s, output):
    """Admittance that CO and the pin put on a balun output, and the pin's share of that output's voltage."""
    y_pin = pin_admittance(s, output)
    if math.isinf(output.c_o):
        return y_pin, 1.0
    y_o = s * output.c_o
    return y_o * y_pin / (y_o + y_pin), y_o / (y_o + y_pin)


def follower_output_admittance(s, follower):
    return (follower.gm + follower.gmb + follower.gds + sink_admittance(s, follower.sink)
            + s * (follower.c_gs + follower.c_out) + output_load(s, follower.output)[0])


def follower_gain(s, follower):
    """Asf = (gm + sCgs) / (gm + gmb + gds + Ysink + s(Cgs + Cout) + Yo), at BN."""
    return (follower.gm + s * follower.c_gs) / follower_output_admittance(s, follower)


def degeneration_admittance(s, cs):
    return 1 / (cs.r_s + capacitor_impedance(s, cs.c_sb))


def common_source_nodes(s, cs, v_gate=1.0, i_source=0.0, i_drain=0.0):
    """SC and BP voltages of the degenerated half for a gate voltage and currents injected there.

    Without capacitances and gds this is Acs = -gm RD / (1 + (gm + gmb) Zs)."""
    y_s = sink_admittance(s, cs.sink) + s * cs.c_source + degeneration_admittance(s, cs)
    y_d = 1 / cs.r_d + s * cs.c_out + output_load(s, cs.output)[0]
    m11 = y_s + cs.gm + cs.gmb + cs.gds + s * (cs.c_gs + cs.c_ds)
    m12 = -(cs.gds + s * cs.c_ds)
    m21 = -(cs.gm + cs.gmb + cs.gds + s * cs.c_ds)
    m22 = y_d + cs.gds + s * (cs.c_gd + cs.c_ds)
    r1 = (cs.gm + s * cs.c_gs) * v_gate + i_source
    r2 = (s * cs.c_gd - cs.gm) * v_gate + i_drain
    det = m11 * m22 - m12 * m21
    return (r1 * m22 - m12 * r2) / det, (m11 * r2 - m21 * r1) / det


def common_source_gain(s, cs):
    return common_source_nodes(s, cs)[1]


def gate_admittance(s, model):
    """Yg: RB from its line, the capacitance of G, and each half's gate with its own gain across it."""
    follower, cs = model.follower, model.common_source
    v_source, v_drain = common_source_nodes(s, cs)
    return (feed_admittance(s, model.coupling.feed) + s * model.coupling.c_g
            + s * follower.c_gs * (1 - follower_gain(s, follower))
            + s * cs.c_gs * (1 - v_source) + s * cs.c_gd * (1 - v_drain))


def through_cb(s, model, admittance):
    """An admittance seen through CB."""
    if math.isinf(model.coupling.c_b):
        return admittance
    y_b = s * model.coupling.c_b
    return y_b * admittance / (y_b + admittance)


def lpb_admittance(s, model):
    """LPB to ground: its own capacitance and the balun gate through CB."""
    return s * model.coupling.c_lpb + through_cb(s, model, gate_admittance(s, model))


def peaking_impedance(s, model):
    return model.coupling.r_lp + s * model.coupling.l_p


def peaking_load(s, model):
    """What the balun puts on X through LP, and how far LPB follows X: 1 / (1 + Zlp Ylpb)."""
    y_lpb = lpb_admittance(s, model)
    follow = 1 / (1 + peaking_impedance(s, model) * y_lpb)
    return y_lpb * follow, follow


def lpb_driving_admittance(s, model, y_x_out):
    """LPB to ground looking back through LP into the stage's output at X."""
    return s * model.coupling.c_lpb + 1 / (peaking_impedance(s, model) + 1 / y_x_out)


def gate_divider(s, model):
    """vg/vlpb = sCB / (sCB + Yg)."""
    if math.isinf(model.coupling.c_b):
        return 1.0
    y_b = s * model.coupling.c_b
    return y_b / (y_b + gate_admittance(s, model))


def response(frequency, model):
    """Node voltages per volt of source EMF."""
    s = laplace(frequency)
    ratio, z_th = thevenin_source(s, model.source)
    y_load, follow = peaking_load(s, model)
    z_in = input_impedance(s, model.stage, y_load)
    v_in = ratio * z_in / (z_th + z_in)
    v_x = v_in * stage_gain(s, model.stage, y_load)
    v_g = v_x * follow * gate_divider(s, model)
    v_bn = v_g * follower_gain(s, model.follower)
    v_bp = v_g * common_source_gain(s, model.common_source)
    return {"z_in": z_in, "in": v_in, "x": v_x, "g": v_g, "bn": v_bn, "bp": v_bp,
            "outn": v_bn * output_load(s, model.follower.output)[1],
            "outp": v_bp * output_load(s, model.common_source.output)[1]}


def gain_db(frequency, model):
    """Vdiff over half the source EMF."""
    nodes = response(frequency, model)
    return 20 * math.log10(abs(nodes["outp"] - nodes["outn"]) / 0.5)


def pin_gains(s, model):
    """Gains from G to OUTN and OUTP."""
    return (follower_gain(s, model.follower) * output_load(s, model.follower.output)[1],
            common_source_gain(s, model.common_source) * output_load(s, model.common_source.output)[1])


def imbalance_db(frequency, model):
    a_sf, a_cs = pin_gains(laplace(frequency), model)
    return abs(20 * math.log10(abs(a_cs) / abs(a_sf)))


def bias_resistor_noise(s, output, thermal):
    """Noise of RV at its pin, with the balun output taken as AC ground behind CO."""
    if math.isinf(output.r_v):
        return 0.0
    y_o = 0.0 if math.isinf(output.c_o) else s * output.c_o
    return thermal / output.r_v / abs(pin_admittance(s, output) + y_o) ** 2


def balun_noise(s, model, frequency, thermal, y_x_out):
    """Noise density of Vdiff at the pins from the balun's devices, RD, RS, RB, LP's loss and RV.

    G is held by CB, LPB and the stage's output at X."""
    follower, cs = model.follower, model.common_source
    to_outn = abs(output_load(s, follower.output)[1]) ** 2
    to_outp_pin = abs(output_load(s, cs.output)[1]) ** 2
    at_outn = ((follower.noise.at(frequency) + sink_noise(s, follower.sink, frequency, thermal))
               / abs(follower_output_admittance(s, follower)) ** 2 * to_outn)

    def to_outp(i_source, i_drain):
        return abs(common_source_nodes(s, cs, 0.0, i_source, i_drain)[1]) ** 2 * to_outp_pin

    at_outp = (cs.noise.at(frequency) * to_outp(1.0, -1.0)
               + sink_noise(s, cs.sink, frequency, thermal) * to_outp(1.0, 0.0)
               + thermal / cs.r_d * to_outp(0.0, 1.0)
               + thermal * cs.r_s * abs(degeneration_admittance(s, cs)) ** 2 * to_outp(1.0, 0.0))
    at_pins = bias_resistor_noise(s, follower.output, thermal) + bias_resistor_noise(s, cs.output, thermal)

    a_sf, a_cs = pin_gains(s, model)
    z_g = 1 / (gate_admittance(s, model) + through_cb(s, model, lpb_driving_admittance(s, model, y_x_out)))
    at_g = feed_noise(s, model.coupling.feed, frequency, thermal) * abs(z_g * (a_cs - a_sf)) ** 2

    z_lpb = 1 / lpb_admittance(s, model)
    to_lpb = z_lpb / (z_lpb + peaking_impedance(s, model) + 1 / y_x_out)
    at_lp = thermal * model.coupling.r_lp * abs(to_lpb * gate_divider(s, model) * (a_cs - a_sf)) ** 2
    return at_outn + at_outp + at_pins + at_g + at_lp


def stage_noise(s, model, frequency):
    """Noise density at X from the input stage's own sources, with the source and the balun in place.

    Also returns the gain from the source EMF to X and the stage's output admittance at X."""
    stage = model.stage
    thermal = 4 * BOLTZMANN * model.temperature
    ratio, z_th = thevenin_source(s, model.source)
    y_load = peaking_load(s, model)[0]
    y = stage_admittances(s, stage, y_load)
    y11 = y["y11"] + 1 / z_th
    det = y11 * y["y22"] - y["y12"] * y["y21"]
    z_x_in, z_x_x = -y["y21"] / det, y11 / det

    at_x = thermal * model.source.r_lg * abs(z_x_in / z_th) ** 2
    at_x += thermal * (stage.r_f + stage.r_lf) * abs((z_x_in - z_x_x) / y["z_f"]) ** 2
    at_x += (stage.noise_n.at(frequency) + stage.noise_p.at(frequency)) * abs(z_x_x) ** 2
    if y["sigma"] is not None:
        through_gp = (z_x_in * s * stage.c_p + z_x_x * (s * stage.c_gdp - stage.gm_p)) / y["sigma"]
        at_x += feed_noise(s, stage.feed, frequency, thermal) * abs(through_gp) ** 2

    y_x_out = y["y22"] - y_load - y["y12"] * y["y21"] / y11
    return at_x, z_x_in * ratio / z_th, y_x_out


def source_noise(model):
    return 4 * BOLTZMANN * T_REFERENCE * model.source.r_source


def stage_noise_factor(frequency, model):
    """F of the input stage alone, referred to the source EMF with the source at 290 K."""
    at_x, to_x, _ = stage_noise(laplace(frequency), model, frequency)
    return 1 + at_x / abs(to_x) ** 2 / source_noise(model)


def noise_factor(frequency, model):
    """F of the whole LNA: the input stage's noise and the balun's, both referred to the source EMF."""
    s = laplace(frequency)
    thermal = 4 * BOLTZMANN * model.temperature
    at_x, to_x, y_x_out = stage_noise(s, model, frequency)
    a_sf, a_cs = pin_gains(s, model)
    to_output = to_x * peaking_load(s, model)[1] * gate_divider(s, model) * (a_cs - a_sf)
    at_output = balun_noise(s, model, frequency, thermal, y_x_out)
    return 1 + (at_x / abs(to_x) ** 2 + at_output / abs(to_output) ** 2) / source_noise(model)


def nf_db(frequency, model):
    return 10 * math.log10(noise_factor(frequency, model))


# Wake-up

@dataclass
class Wakeup:
    buffer_stages: list
    lines: dict
    feeds: dict


def buffer_delay(wakeup):
    """Half the PD edge, then 0.69 RC for the bench drive and each buffer stage."""
    return PD_EDGE_S / 2 + sum(0.69 * r * c for r, c in wakeup.buffer_stages)


def line_slew(wakeup, line):
    """Charge over current for each net that the line moves."""
    return sum(charge / current for charge, current in wakeup.lines[line])


def feed_settling(wakeup, gate):
    r_feed, c_gate, waits = wakeup.feeds[gate]
    return sum(line_slew(wakeup, line) for line in waits) + SETTLE_TAUS * r_feed * c_gate


def wakeup_time(wakeup):
    """Buffer delay, then the slowest gate: its lines' slew and 3.3 time constants of its feed."""
    return buffer_delay(wakeup) + max(feed_settling(wakeup, gate) for gate in wakeup.feeds)


# Netlist

def spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
              "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ModelError(f"cannot read the number {text!r}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def net_name(net):
    return headroom.short_name(net)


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


# Decks

def device_vector(path, model, figure):
    return f"@n.{path}.{headroom.MOS[model]}[{figure}]"


def node_echo(prefix, nets):
    lines = []
    for net in nets:
        lines += [f"let level = v({spice_node(net)})", f'echo "{prefix} {net} $&level"']
    return lines


def probe_lines():
    return [f"iline_{line} 0 {spice_node(line)} dc 0 ac 0" for line in LINES]


def block_control(transistors, vdd):
    """Operating point, each line's resistance at 100 kHz and noise over the band, then power-down."""
    nets = sorted({net for device in transistors for net in (device[2], device[4])} - {"vss"})
    lines = [".control", "op", *node_echo("node", nets)]
    for path, model, *_ in transistors:
        values = " ".join(f"$&{device_vector(path, model, figure)}" for figure in FIGURES)
        lines.append(f'echo "op {path} {values}"')

    lines.append("alter @vsrc[acmag] = 0")
    for line in LINES:
        lines += [f"alter @iline_{line}[acmag] = 1", "ac lin 1 100k 100k",
                  f"let line = real(v({spice_node(line)}))", f'echo "line {line} $&line"',
                  f"alter @iline_{line}[acmag] = 0"]
    lines.append("alter @vsrc[acmag] = 1")

    # A noise run leaves its integrated plot current, with the spectra just before it.
    for line in LINES:
        lines += [f"noise v({spice_node(line)}) vsrc lin {len(BAND)} {BAND[0]:g} {BAND[-1]:g}",
                  "setplot previous", "let point = 0", "dowhile point < length(onoise_spectrum)",
                  "let at = real(frequency[point])", "let density = onoise_spectrum[point]^2",
                  f'echo "linenoise {line} $&at $&density"', "let point = point + 1", "end"]

    lines += [f"alter @vpd[dc] = {vdd}", "op", *node_echo("pdnode", nets)]
    return lines + [".endc", ".end"]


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


def circuit_control():
    """The whole circuit as benches/ac.sp measures it."""
    return [".control", "ac lin 115 0.3G 6G", "let gain = (v(outp) - v(outn)) / 0.5",
            "meas ac gain_2g4_db find vdb(gain) at=2.4G", "let split = vdb(outp) - vdb(outn)",
            "meas ac split_6g_db find split at=6G",
            'echo "circuit gain_2g4_db $&gain_2g4_db"', 'echo "circuit split_6g_db $&split_6g_db"',
            ".endc", ".end"]


def noise_control():
    """The whole circuit as benches/noise.sp measures it, at 2.4 GHz.

    A noise run at one frequency makes no integrated plot, so its spectra stay current."""
    return [".control", f"noise v(outp, outn) vsrc lin 1 {F_GAIN:g} {F_GAIN:g}",
            f"let factor = 1 + inoise_spectrum^2 / (4 * {BOLTZMANN} * {T_REFERENCE:g} * {R_SOURCE:g})",
            "let nf = 10 * log10(factor)", 'echo "circuit nf_2g4_db $&nf"', ".endc", ".end"]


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
        feed=feed("rp", "vbp"), noise_n=noise("mn1"), noise_p=noise("mp1"))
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


def build_wakeup(roles, values, lines, table, active, powered_down):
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
    for gate, (resistor, line, waits, coupling) in FEEDS.items():
        c_gate = total(table, gate) + (values[(coupling, "c")] if coupling else 0.0)
        feeds[gate] = (values[(resistor, "r")] + lines[line], c_gate, waits)
    return Wakeup(buffer_stages, slews, feeds)


def figures(model, wakeup):
    return {
        "gain_2g4_db": gain_db(F_GAIN, model),
        "nf_db": nf_db(F_GAIN, model),
        "nf_max_db": max(nf_db(frequency, model) for frequency in BAND),
        "imbalance_6g_db": imbalance_db(F_BALANCE, model),
        "wakeup_ns": wakeup_time(wakeup) * 1e9,
    }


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

    template = open(args.template).read()
    blocks = headroom.run_ngspice(folder, "model_blocks", headroom.deck(
        template, header, netlist, wrapper + probe_lines(), [], block_control(transistors, vdd)))
    values = read_passives(headroom.run_ngspice(
        folder, "model_passives", passive_deck(header, netlist, wrapper, pieces)), pieces)
    circuit = read_circuit(headroom.run_ngspice(folder, "model_circuit", headroom.deck(
        template, header, netlist, wrapper, [], circuit_control())), ["gain_2g4_db", "split_6g_db"])
    circuit.update(read_circuit(headroom.run_ngspice(folder, "model_noise", headroom.deck(
        open(args.noise_template).read(), header, netlist, wrapper, [], noise_control())), ["nf_2g4_db"]))

    active, powered_down = read_lines(blocks, "node", 1), read_lines(blocks, "pdnode", 1)
    lines = read_lines(blocks, "line", 1)
    if set(lines) != set(LINES):
        raise ModelError("no line resistance printed for " + ", ".join(sorted(set(LINES) - set(lines))))
    roles = collect(transistors, read_lines(blocks, "op", len(FIGURES)), active, table)
    spectra = read_spectra(blocks, "linenoise", LINES, len(BAND))
    model = build_model(roles, values, lines, spectra, table, temperature + 273.15)

    results = figures(model, build_wakeup(roles, values, lines, table, active, powered_down))
    results["sim_gain_2g4_db"] = circuit["gain_2g4_db"]
    results["sim_nf_2g4_db"] = circuit["nf_2g4_db"]
    results["sim_imbalance_6g_db"] = abs(circuit["split_6g_db"])
    results["gain_error_db"] = abs(results["gain_2g4_db"] - circuit["gain_2g4_db"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--template", default="benches/ac.sp")
    parser.add_argument("--noise-template", default="benches/noise.sp")
    parser.add_argument("--wrapper", default="cells/binbal.spice")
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
