"""Small-signal model of binbal: gain, noise figure, 6 GHz balance and wake-up."""

import math
from dataclasses import dataclass, field

import numpy

BOLTZMANN = 1.380649e-23
T_REFERENCE = 290.0
R_SOURCE = 50.0
F_GAIN = 2.4e9
F_BALANCE = 6e9
BAND = [0.3e9 + 0.1e9 * step for step in range(58)]

# PD as the tran bench drives it
PD_DRIVE_OHM = 500.0
PD_EDGE_S = 200e-12

# wake-up ends when the gain is within this much of its final value
ENVELOPE_DB = 1.0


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
class GainStep:
    """The second gain setting's feedback branch and shunt, in either setting.

    The branch is RFL with CFL across it from IN to FL, then the transmission gate to X. The
    shunt is RSH from X to SH, then CSH to SB and the shunt switch to VSS. A switch that is off
    has no conductance, and only its capacitance remains."""
    r_branch: float = math.inf
    c_branch: float = 0.0
    c_branch_node: float = 0.0
    g_switch: float = 0.0
    c_switch: float = 0.0
    r_shunt: float = math.inf
    c_shunt_node: float = 0.0
    c_shunt: float = 0.0
    c_shunt_switch: float = 0.0
    g_shunt_switch: float = 0.0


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
    step: GainStep = field(default_factory=GainStep)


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


def series(first, second):
    return 0.0 if first == 0 or second == 0 else first * second / (first + second)


def gain_step_admittances(s, step):
    """The branch as a pi between IN and X (across, at IN, at X), and the shunt at X.

    The branch is a T with FL in the middle, so its pi has y1 y2 / (y1 + y2 + y3) across."""
    if math.isinf(step.r_branch):
        y_across = y_in = y_x = 0.0
    else:
        y1 = 1 / step.r_branch + s * step.c_branch
        y2 = step.g_switch + s * step.c_switch
        y3 = s * step.c_branch_node
        y_sum = y1 + y2 + y3
        y_across, y_in, y_x = y1 * y2 / y_sum, y1 * y3 / y_sum, y2 * y3 / y_sum
    if math.isinf(step.r_shunt):
        y_shunt = 0.0
    else:
        y_sb = step.g_shunt_switch + s * step.c_shunt_switch
        y_sh = s * step.c_shunt_node + series(s * step.c_shunt, y_sb)
        y_shunt = series(1 / step.r_shunt, y_sh)
    return y_across, y_in, y_x + y_shunt


def stage_admittances(s, stage, y_load):
    """Two-port of the shunt-feedback stage on IN and X, with GP eliminated.

    MP1 adds a*gm_p to the transconductance, and CP in series with Cgd of MP1 adds y_c
    across the stage. y11 and y22 are the node admittances, y12 and y21 the transfers."""
    a, b, sigma = gate_follow(s, stage)
    y_c = 0.0 if sigma is None else s * stage.c_p * b
    y_gate = 0.0 if sigma is None else s * stage.c_p * (1 - a)
    y_step, y_step_in, y_step_x = gain_step_admittances(s, stage.step)
    z_f = stage.r_f + stage.r_lf + s * stage.l_f
    y_f = 1 / z_f + s * stage.c_fb + y_c + y_step
    g_m = stage.gm_n + a * stage.gm_p
    y_in = s * stage.c_in + y_gate - y_c + y_step_in
    y_x = (stage.gds_n + stage.gds_p + b * stage.gm_p + s * stage.c_x
           + s * stage.c_gdp * (1 - b) - y_c + y_load + y_step_x)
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

    to_lpb = 1 / (1 + lpb_admittance(s, model) * (peaking_impedance(s, model) + 1 / y_x_out))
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
class GateFeed:
    """A gate's feed on release: its resistance and load, its line and the lines it waits for, and how much it matters.

    step is the distance between the gate's powered-down and active levels, and sensitivity
    the gain's change in dB per volt of the gate's level."""
    r_feed: float
    c_gate: float
    line: str
    waits: list
    step: float
    sensitivity: float


@dataclass
class Wakeup:
    buffer_stages: list
    lines: dict
    feeds: dict


def buffer_delay(wakeup):
    """Half the PD edge, then 0.69 RC for the bench drive and each buffer stage."""
    return PD_EDGE_S / 2 + sum(0.69 * r * c for r, c in wakeup.buffer_stages)


def line_slew(wakeup, line):
    """Charge over current for each net that the line moves, the gates it feeds counted on its last net."""
    stages = wakeup.lines[line]
    gates = sum(feed.c_gate * feed.step for feed in wakeup.feeds.values() if feed.line == line)
    return sum(charge / current for charge, current in stages) + gates / stages[-1][1]


def settling_target(wakeup, gate):
    """Level error that moves the gain by this gate's equal share of the envelope criterion."""
    sensitivity = abs(wakeup.feeds[gate].sensitivity)
    return math.inf if sensitivity == 0 else ENVELOPE_DB / len(wakeup.feeds) / sensitivity


def feed_settling(wakeup, gate):
    """The slew of the gate's lines, then its feed's RC from the lag it has left down to the target.

    The gate follows its lines' ramp through its RC, so at the end of the ramp it still lags by
    the ramp's rate times tau (the whole step when there is no ramp)."""
    feed = wakeup.feeds[gate]
    slew = sum(line_slew(wakeup, line) for line in feed.waits)
    tau = feed.r_feed * feed.c_gate
    lag = feed.step if slew == 0 else feed.step * tau / slew * (1 - math.exp(-slew / tau))
    target = settling_target(wakeup, gate)
    return slew if lag <= target else slew + tau * math.log(lag / target)


def wakeup_time(wakeup):
    """Buffer delay, then the slowest gate."""
    return buffer_delay(wakeup) + max(feed_settling(wakeup, gate) for gate in wakeup.feeds)


def figures(model, wakeup):
    return {
        "gain_2g4_db": gain_db(F_GAIN, model),
        "nf_db": nf_db(F_GAIN, model),
        "nf_max_db": max(nf_db(frequency, model) for frequency in BAND),
        "imbalance_6g_db": imbalance_db(F_BALANCE, model),
        "wakeup_ns": wakeup_time(wakeup) * 1e9,
    }
