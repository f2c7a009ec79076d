import math
import os

import pytest

from binbal import headroom, model
from binbal.model import (CommonSource, Feed, Follower, GateCoupling, InputStage, Model, Output, Sink, Source,
                          Wakeup, DrainNoise, ModelError)

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
THERMAL_290 = 4 * model.BOLTZMANN * 290.0


def balun(r_d=40.0):
    follower = Follower(gm=0.06, gmb=0.012, gds=0.002, sink=Sink(gds=0.001))
    common_source = CommonSource(gm=0.05, gmb=0.0, gds=0.0, r_d=r_d, r_s=20.0)
    return follower, common_source


def textbook(stage, r_d=40.0):
    follower, common_source = balun(r_d)
    return Model(Source(), stage, GateCoupling(), follower, common_source, temperature=290.0)


def case_netlist():
    text = open(os.path.join(CASES, "extracted.spice")).read()
    subckts = headroom.read_subckts(text)
    transistors, instances = [], []
    for name, path in headroom.PLACES.items():
        ports = {port: port for port in subckts[name][0]}
        transistors += headroom.transistors(subckts, name, path, ports)
        instances += headroom.instances(subckts, name, path, ports)
    wrapper = headroom.wrapper_lines(os.path.join(ROOT, "cells", "binbal.spice"), set(headroom.PLACES))
    instances += headroom.instances(headroom.read_subckts("\n".join(wrapper)), "binbal", "xdut", {})
    return text, transistors, instances


# Shunt-feedback stage

def test_shunt_feedback_stage_textbook():
    stage = InputStage(gm_n=0.08, gm_p=0.02, gds_n=0.0, gds_p=0.0, r_f=200.0)
    s = model.laplace(1e9)
    gain = model.stage_gain(s, stage, 0.01)
    assert gain.real == pytest.approx(-(0.1 - 0.005) / (0.005 + 0.01), rel=1e-9)
    assert gain.imag == pytest.approx(0.0, abs=1e-12)
    assert model.input_impedance(s, stage, 0.01).real == pytest.approx(200.0 / (1 - gain.real), rel=1e-9)


def test_output_conductance_loads_the_stage():
    stage = InputStage(gm_n=0.08, gm_p=0.02, gds_n=0.004, gds_p=0.006, r_f=200.0)
    gain = model.stage_gain(model.laplace(1e9), stage, 0.0)
    assert gain.real == pytest.approx(-0.095 / 0.015, rel=1e-9)


def test_mp1_counts_through_its_coupling_capacitor():
    # CP of 3 pF against 1 pF on GP passes three quarters of vin to the MP1 gate
    stage = InputStage(gm_n=0.08, gm_p=0.04, gds_n=0.0, gds_p=0.0, r_f=200.0, c_p=3e-12, c_gp=1e-12)
    gain = model.stage_gain(model.laplace(1e9), stage, 0.01)
    assert gain.real == pytest.approx(-(0.08 + 0.75 * 0.04 - 0.005) / 0.015, rel=1e-9)


def test_stage_noise_factor_textbook():
    # RF alone: F = 1 + RF (1 + gm Rs)^2 / (Rs (gm RF - 1)^2), matched at gm = 1/Rs
    stage = InputStage(gm_n=0.02, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=500.0)
    assert model.stage_noise_factor(1e9, textbook(stage)) == pytest.approx(1 + 500 * 4 / (50 * 81), rel=1e-9)

    # and a drain noise of 4kT gm adds (Rs + RF)^2 gm / (Rs (gm RF - 1)^2)
    stage.noise_n = DrainNoise(white=THERMAL_290 * 0.02)
    expected = 1 + 500 * 4 / (50 * 81) + 550 ** 2 * 0.02 / (50 * 81)
    assert model.stage_noise_factor(1e9, textbook(stage)) == pytest.approx(expected, rel=1e-9)


def test_circuit_temperature_scales_the_resistor_noise():
    stage = InputStage(gm_n=0.02, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=500.0)
    hot = textbook(stage)
    hot.temperature = 580.0
    assert model.stage_noise_factor(1e9, hot) - 1 == pytest.approx(2 * 500 * 4 / (50 * 81), rel=1e-9)


def test_flicker_falls_with_frequency():
    noise = DrainNoise(white=1e-22, flicker=1e-13)
    assert noise.at(1e9) * 1e22 == pytest.approx(2.0, rel=1e-9)
    assert noise.at(2e9) * 1e22 == pytest.approx(1.5, rel=1e-9)


# Balun

def test_follower_textbook():
    follower, _ = balun()
    assert model.follower_gain(model.laplace(1e9), follower) == pytest.approx(0.06 / 0.075, rel=1e-9)


def test_degenerated_common_source_textbook():
    common_source = CommonSource(gm=0.05, gmb=0.01, gds=0.0, r_d=40.0, r_s=20.0)
    gain = model.common_source_gain(model.laplace(1e9), common_source)
    assert gain.real == pytest.approx(-0.05 * 40 / (1 + 0.06 * 20), rel=1e-9)


def test_sink_gate_lifted_through_its_drain_capacitance():
    sink = Sink(gm=0.04, gds=0.002, c_dg=1e-12, c_gate=3e-12)
    s = model.laplace(1e9)
    admittance = model.sink_admittance(s, sink)
    assert admittance.real == pytest.approx(0.002 + 0.04 * 0.25, rel=1e-9)
    assert admittance.imag == pytest.approx(2 * math.pi * 1e9 * 0.75e-12, rel=1e-9)


def test_gate_divider_of_cb_and_g():
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0))
    whole.coupling = GateCoupling(c_b=1e-12, c_g=1e-12)
    assert model.gate_divider(model.laplace(1e9), whole) == pytest.approx(0.5, rel=1e-9)


@pytest.mark.parametrize("r_d, cs_gain", [(40.0, 1.0), (25.6, 0.64)])
def test_imbalance_in_both_orders(r_d, cs_gain):
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0), r_d=r_d)
    assert model.imbalance_db(6e9, whole) == pytest.approx(abs(20 * math.log10(cs_gain / 0.8)), rel=1e-9)
    assert model.imbalance_db(6e9, whole) == pytest.approx(1.9382, abs=1e-4)


def test_rd_slip_moves_the_imbalance():
    stage = InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0)
    assert model.imbalance_db(6e9, textbook(stage, r_d=32.0)) < 0.1
    assert model.imbalance_db(6e9, textbook(stage, r_d=1.5)) > 20


def test_whole_gain_textbook():
    # Av = -19 and Zin = 10 ohm, so vin = EMF/6 and Vdiff = 19/6 (1 + 0.8)
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0))
    assert model.gain_db(2.4e9, whole) == pytest.approx(20 * math.log10(19 / 6 * 1.8 / 0.5), abs=1e-9)
    nodes = model.response(2.4e9, whole)
    assert nodes["outp"].real > 0 > nodes["outn"].real


# Output coupling and peaking

@pytest.mark.parametrize("c_o, c_pin, pin_share", [(3e-12, 1e-12, 0.75), (1e-12, 3e-12, 0.25)])
def test_coupling_divides_onto_the_pin(c_o, c_pin, pin_share):
    # CO over CO + Cpin of the output reaches the pin, and the pair loads it as the two in series, 0.75 pF
    s = model.laplace(1e9)
    load, share = model.output_load(s, Output(c_o=c_o, c_pin=c_pin))
    assert share == pytest.approx(pin_share, rel=1e-9)
    assert (load / s).real * 1e12 == pytest.approx(0.75, rel=1e-9)
    assert (load / s).imag * 1e12 == pytest.approx(0.0, abs=1e-9)


def test_bias_resistor_loads_the_pin():
    # 1 kohm of RV beside 1 pF of pin at 1 GHz, behind 3 pF of CO
    s = model.laplace(1e9)
    output = Output(c_o=3e-12, r_v=1e3, c_pin=1e-12)
    y_pin = 1e-3 + s * 1e-12
    y_o = s * 3e-12
    load, share = model.output_load(s, output)
    assert share == pytest.approx(y_o / (y_o + y_pin), rel=1e-9)
    assert load * 1e3 == pytest.approx(y_o * y_pin / (y_o + y_pin) * 1e3, rel=1e-9)
    assert model.pin_admittance(s, output) * 1e3 == pytest.approx(y_pin * 1e3, rel=1e-9)


def test_coupled_pins_halve_the_whole_gain():
    stage = InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0)
    direct = textbook(stage)
    coupled = textbook(stage)
    coupled.follower.output = Output(c_o=1e-12, c_pin=1e-12)
    coupled.common_source.output = Output(c_o=1e-12, c_pin=1e-12)
    # the pins also load the halves through CO, so the drop is more than 6.02 dB
    assert model.gain_db(2.4e9, direct) - model.gain_db(2.4e9, coupled) > 6.02
    assert model.imbalance_db(6e9, coupled) != pytest.approx(model.imbalance_db(6e9, direct), abs=1e-6)


def test_bias_resistor_noise_at_low_frequency():
    # below the CO corner the pin sees RV alone, so the density is 4kT RV
    output = Output(c_o=1e-12, r_v=1e4, c_pin=1e-13)
    density = model.bias_resistor_noise(model.laplace(1.0), output, THERMAL_290)
    assert density / (THERMAL_290 * 1e4) == pytest.approx(1.0, rel=1e-6)


def test_bias_resistor_noise_behind_co():
    # at 1 GHz the balun output holds the far side of 3 pF of CO at AC ground
    s = model.laplace(1e9)
    output = Output(c_o=3e-12, r_v=1e3, c_pin=1e-12)
    expected = THERMAL_290 / 1e3 / abs(1e-3 + s * 4e-12) ** 2
    assert model.bias_resistor_noise(s, output, THERMAL_290) / expected == pytest.approx(1.0, rel=1e-9)


def test_each_pin_takes_its_own_share():
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0))
    whole.follower.output = Output(c_o=1e-12, c_pin=1e-12)
    whole.common_source.output = Output(c_o=3e-12, c_pin=1e-12)
    s = model.laplace(2.4e9)
    nodes = model.response(2.4e9, whole)
    assert nodes["outn"] / nodes["bn"] == pytest.approx(0.5, rel=1e-9)
    assert nodes["outp"] / nodes["bp"] == pytest.approx(0.75, rel=1e-9)
    assert model.pin_gains(s, whole)[1] / model.common_source_gain(s, whole.common_source) == \
        pytest.approx(0.75, rel=1e-9)


def test_peaking_resistance_divides_onto_lpb():
    # 10 ohm of LP against a 90 ohm gate feed: LPB follows X by 0.9 and X sees 0.01 S
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0))
    whole.coupling = GateCoupling(feed=Feed(r=90.0), r_lp=10.0)
    load, follow = model.peaking_load(model.laplace(1e9), whole)
    assert follow.real == pytest.approx(0.9, rel=1e-9)
    assert load.real == pytest.approx(0.01, rel=1e-9)


def peaked():
    """10 ohm and 1 nH of LP into 1 pF on LPB, then 2 pF of CB to a gate held by 90 ohm."""
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0))
    whole.coupling = GateCoupling(c_b=2e-12, feed=Feed(r=90.0), l_p=1e-9, r_lp=10.0, c_lpb=1e-12)
    return whole


def test_peaking_inductor_and_lpb_capacitance():
    s = model.laplace(1e9)
    y_b, y_g = s * 2e-12, 1 / 90.0
    y_lpb = s * 1e-12 + y_b * y_g / (y_b + y_g)
    z_lp = 10.0 + s * 1e-9
    load, follow = model.peaking_load(s, peaked())
    assert follow == pytest.approx(1 / (1 + z_lp * y_lpb), rel=1e-9)
    assert load * 1e3 == pytest.approx(y_lpb / (1 + z_lp * y_lpb) * 1e3, rel=1e-9)
    assert model.gate_divider(s, peaked()) == pytest.approx(y_b / (y_b + y_g), rel=1e-9)


def test_lpb_looks_back_through_lp_into_x():
    # 50 ohm out of the stage at X, then LP, with 1 pF on LPB
    s = model.laplace(1e9)
    expected = s * 1e-12 + 1 / (10.0 + s * 1e-9 + 50.0)
    assert model.lpb_driving_admittance(s, peaked(), 0.02) * 1e3 == pytest.approx(expected * 1e3, rel=1e-9)


def test_lp_loss_noise_at_the_pins():
    # only RLP differs, and G has no feed, so the difference is 4kT RLP on LPB's own 1 pF,
    # passed whole through CB and taken by both halves
    lossy, lossless = peaked(), peaked()
    lossy.coupling.feed = lossless.coupling.feed = Feed()
    lossless.coupling.r_lp = 0.0
    s, thermal, y_x_out = model.laplace(1e9), THERMAL_290, 0.02
    z_lpb = 1 / (s * 1e-12)
    to_lpb = z_lpb / (z_lpb + 10.0 + s * 1e-9 + 50.0)
    a_sf, a_cs = model.pin_gains(s, lossy)
    assert (a_sf, a_cs) == (pytest.approx(0.8, rel=1e-9), pytest.approx(-1.0, rel=1e-9))
    expected = thermal * 10.0 * abs(to_lpb * 1.8) ** 2
    found = (model.balun_noise(s, lossy, 1e9, thermal, y_x_out)
             - model.balun_noise(s, lossless, 1e9, thermal, y_x_out))
    assert found / expected == pytest.approx(1.0, rel=1e-6)


# Wake-up

def test_wakeup_textbook():
    wakeup = Wakeup([(500.0, 1e-12)], {"vbn": [(1e-12, 1e-4)]}, {"gsn": (1000.0, 1e-12, ["vbn"])})
    expected = 100e-12 + 0.69 * 500 * 1e-12 + 10e-9 + 3.3 * 1e-9
    assert model.wakeup_time(wakeup) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("first, second", [(2000.0, 1000.0), (1000.0, 2000.0)])
def test_wakeup_takes_the_slowest_feed(first, second):
    wakeup = Wakeup([], {"vbn": [(0.0, 1e-4)], "vbg": [(1e-12, 1e-3)]},
                    {"gsn": (first, 1e-12, ["vbn"]), "g": (second, 1e-12, ["vbn", "vbg"])})
    slowest = max(3.3 * first * 1e-12, 1e-9 + 3.3 * second * 1e-12)
    assert model.wakeup_time(wakeup) == pytest.approx(100e-12 + slowest, rel=1e-9, abs=0)


# Netlist

def test_passives_found_in_strips_and_in_the_wrapper():
    _, _, instances = case_netlist()
    pieces = model.find_passives(instances)
    assert [piece[0] for piece in pieces["rd"]] == ["xdut.xcore.x9", "xdut.xcore.x10"]
    assert pieces["rs"][0][2] == ["xdut.xcore.xbalun_sc", "xdut.xcore.xbalun_sb", "vss"]
    assert pieces["lf"][0][1:] == ("inductor_q8", ["xdut.lfa", "xdut.lfb"], ["l=8.4n"])


def test_missing_passive_fails():
    _, _, instances = case_netlist()
    with pytest.raises(ModelError, match="no rd in the netlist"):
        model.find_passives([item for item in instances if not item[0].endswith(("x9", "x10"))])


def test_strips_sit_in_parallel_in_the_passive_deck():
    _, _, instances = case_netlist()
    deck = model.passive_deck("/run/header.spice", "/run/cells.spice", [], model.find_passives(instances))
    assert "xrd0 p_rd 0 0 rsil l=31u w=4u" in deck.splitlines()
    assert "xrd1 p_rd 0 0 rsil l=31u w=4u" in deck.splitlines()
    assert "xcb0 p_cb 0 cap_cmim l=70u w=70u" in deck.splitlines()


def test_wiring_sums_by_net_pair():
    text, _, _ = case_netlist()
    table = model.wiring(text, set(headroom.PLACES))
    assert model.between(table, "lgb", "lfb") * 1e15 == pytest.approx(6.0, rel=1e-9)
    assert model.grounded(table, "lfb") * 1e15 == pytest.approx(30.0, rel=1e-9)
    assert model.grounded(table, "bn") * 1e15 == pytest.approx(40.0, rel=1e-9)


def test_wire_loads_join_their_routes():
    instances = [("xdut.xclgb", "cparasitic", ["xdut.lgb_core", "xdut.vss"], ["c=3.5f"]),
                 ("xdut.xrlgb", "rparasitic", ["xdut.lgb_core", "xdut.lgb"], ["r=0.24"]),
                 ("xdut.xbias.xcleg", "cparasitic", ["xdut.xbias.leg", "vss"], ["c=10f"])]
    table = {}
    model.wire_loads(instances, table)
    assert model.between(table, "lgb", "vss") * 1e15 == pytest.approx(3.5, rel=1e-9)
    assert model.total(table, "leg") * 1e15 == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(ModelError, match="no capacitance given for xdut.xclgb"):
        model.wire_loads([("xdut.xclgb", "cparasitic", ["xdut.lgb", "xdut.vss"], ["w=1u"])], {})


def test_garbled_capacitor_fails():
    with pytest.raises(ModelError, match="cannot read the number"):
        model.wiring(".subckt binbal_core A B\nC0 A B lots\n.ends\n", {"binbal_core"})


def printed_op(transistors, gm=0.01):
    figures = dict.fromkeys(model.FIGURES, 1e-15)
    figures.update(ids=1e-3, gm=gm, gds=1e-3)
    return {device[0]: [figures[name] for name in model.FIGURES] for device in transistors}


LEVELS = {"lfb": 0.5, "lgb": 0.5, "xdut.xcore.bn": 0.27, "xdut.xcore.bp": 1.1, "iref": 0.6, "vbn": 0.5, "xdut.xcore.xbalun_sc": 0.27, "vdd": 1.2,
          "pdb": 1.2, "xdut.xcore.xswitch_pdbuf": 0.0, "vbp": 0.7, "vbg": 0.75, "xdut.xbias.drop": 0.5,
          "xdut.xbias.leg": 0.6, "xdut.xbias.source": 0.2}


def test_fingers_summed_and_oriented():
    _, transistors, _ = case_netlist()
    table = {}
    roles = model.collect(transistors, printed_op(transistors), LEVELS, table)
    assert roles["mn1"]["gm"] == pytest.approx(0.02)
    assert roles["msn"]["gm"] == pytest.approx(0.01)

    # X1 is drawn source first, so its cgd + cgdol still lands between LGB and LFB
    assert model.between(table, "lgb", "lfb") * 1e15 == pytest.approx(4.0, rel=1e-9)
    assert model.orient(transistors[1], LEVELS)[:3] == ("lfb", "lgb", "vss")


def test_missing_finger_fails():
    _, transistors, _ = case_netlist()
    printed = printed_op(transistors)
    del printed["xdut.xcore.x3"]
    with pytest.raises(ModelError, match="no op figures printed for xdut.xcore.x3"):
        model.collect(transistors, printed, LEVELS, {})


def test_missing_role_fails():
    _, transistors, _ = case_netlist()
    kept = [device for device in transistors if device[0] != "xdut.xcore.x4"]
    with pytest.raises(ModelError, match="no fingers of mcs"):
        model.collect(kept, printed_op(kept), LEVELS, {})


def block_values():
    """Block-run figures for build_model, each passive with its own value."""
    roles = {role: dict.fromkeys(model.FIGURES, 0.0) for role in model.DEVICES}
    for number, role in enumerate(model.DEVICES):
        roles[role].update(gm=0.01 * (number + 1), gmb=0.001 * (number + 1), gds=0.0001 * (number + 1))
    values = {}
    for number, (role, (kind, _, _)) in enumerate(model.PASSIVES.items()):
        if kind in model.RESISTORS:
            values[(role, "r")], values[(role, "c")] = 100.0 + number, (2.0 + number) * 1e-15
        elif kind == "cap_cmim":
            values[(role, "c")] = (1.0 + number) * 1e-12
        else:
            values[(role, "r")], values[(role, "l")] = 0.5 + number, (1.0 + number) * 1e-9
    values[("rd", "r")], values[("rdp", "r")] = 20.0, 5.0
    values[("rd", "c")], values[("rdp", "c")] = 14e-15, 10e-15
    values[("lp", "r")], values[("rlp", "r")], values[("rlp", "c")] = 0.7, 3.0, 6e-15
    values[("rvp", "c")], values[("rvn", "c")] = 8e-15, 12e-15
    lines = dict.fromkeys(model.LINES, 100.0)
    spectra = {line: [(0.3e9, 1e-18), (6e9, 1e-18)] for line in model.LINES}
    return roles, values, lines, spectra


def test_build_model_takes_rdp_rlp_and_the_wire_loads():
    # wire loads as cells/binbal.spice gives them, one pin reached through its route
    def load(net, femtofarads, other="xdut.vss"):
        return (f"xdut.xc{net}", "cparasitic", [f"xdut.{net}", other], [f"c={femtofarads}f"])

    instances = [load("lpb", 7), load("xbalun_cbt", 3), load("outp_core", 12), load("outn", 11),
                 load("xbalun_bpd", 9), load("bp", 5), load("bn", 4), load("bp", 2, "xdut.outp_core"),
                 ("xdut.xroutp", "rparasitic", ["xdut.outp_core", "xdut.outp"], ["r=0.1"])]
    table = {}
    model.wire_loads(instances, table)
    roles, values, lines, spectra = block_values()
    built = model.build_model(roles, values, lines, spectra, table, 300.0)

    # RD is its rsil and rppd parts, and LP takes RLP in series
    assert built.common_source.r_d == pytest.approx(25.0, rel=1e-12)
    assert built.coupling.r_lp == pytest.approx(3.7, rel=1e-12)
    assert built.coupling.l_p * 1e9 == pytest.approx(values[("lp", "l")] * 1e9, rel=1e-12)

    # LPB: its route, CBT's route and RLP's body; BP: its route, BPD's, RDP and half of RD
    assert built.coupling.c_lpb * 1e15 == pytest.approx(7 + 3 + 6, rel=1e-9)
    assert built.common_source.c_out * 1e15 == pytest.approx(5 + 9 + 10 + 7, rel=1e-9)
    assert built.follower.c_out * 1e15 == pytest.approx(4, rel=1e-9)

    # each pin: its route, the mixer and half of RV's body, behind CO and the route beside it
    cop, con = values[("cop", "c")], values[("con", "c")]
    assert built.common_source.output.c_pin * 1e15 == pytest.approx(12 + 100 + 4, rel=1e-9)
    assert built.follower.output.c_pin * 1e15 == pytest.approx(11 + 100 + 6, rel=1e-9)
    assert built.common_source.output.c_o * 1e15 == pytest.approx(cop * 1e15 + 2, rel=1e-9)
    assert built.follower.output.c_o * 1e15 == pytest.approx(con * 1e15, rel=1e-9)
    assert (built.common_source.output.r_v, built.follower.output.r_v) == (values[("rvp", "r")], values[("rvn", "r")])
    assert built.temperature == 300.0


# Reading the runs

def test_printed_lines_read():
    log = "op xdut.xcore.x0 1 2e-3\nnoise\nop xdut.xcore.x1 3 4\n"
    assert model.read_lines(log, "op", 2) == {"xdut.xcore.x0": [1.0, 2e-3], "xdut.xcore.x1": [3.0, 4.0]}


@pytest.mark.parametrize("line", ["op xdut.xcore.x0 1 nan", "op xdut.xcore.x0 1", "op xdut.xcore.x0 1 two",
                                  "op xdut.xcore.x0 "])
def test_garbled_line_fails(line):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_lines(line + "\n", "op", 2)


def test_short_spectrum_fails():
    log = "linenoise vbn 3e8 1e-18\nlinenoise vbp 3e8 1e-18\n"
    with pytest.raises(ModelError, match="0 noise points printed for vbg"):
        model.read_spectra(log, "linenoise", ["vbn", "vbp", "vbg"], 1)


def test_missing_passive_value_fails():
    _, _, instances = case_netlist()
    pieces = model.find_passives(instances)
    log = "\n".join(f"passive {role} {quantity} 1e-12" for role in pieces for quantity in "rcl")
    assert model.read_passives(log, pieces)[("rd", "r")] == 1e-12
    with pytest.raises(ModelError, match="no r printed for rd"):
        model.read_passives(log.replace("passive rd r", "passive rdx r"), pieces)
    with pytest.raises(ModelError, match="cannot read"):
        model.read_passives(log.replace("passive rd r 1e-12", "passive rd r -34"), pieces)


def test_missing_circuit_figure_fails():
    with pytest.raises(ModelError, match="no gain_2g4_db printed"):
        model.read_circuit("circuit split_6g_db 0.3\n", ["gain_2g4_db", "split_6g_db"])


# The bench

def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def fake_ngspice(folder, body):
    path = os.path.join(folder, "ngspice")
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, 0o755)


@pytest.mark.parametrize("body, says", [
    ("exit 1", "ngspice failed on model_blocks.sp"),
    ("echo 'Error: no such vector'", "ngspice failed on model_blocks.sp"),
    ("echo 'passive rf r 21x4'", "cannot read"),
    ("exit 0", "no r printed for rf"),
])
def test_failed_or_silent_simulation_fails(tmp_path, monkeypatch, capsys, body, says):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    for name, value in [("SIGNOFF_HEADER", "/run/header.spice"),
                        ("SIGNOFF_NETLIST", os.path.join(CASES, "extracted.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.2")]:
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)
    assert model.main([]) == 1
    assert says in capsys.readouterr().err
