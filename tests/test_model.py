import math

import pytest

from binbal import model
from binbal.model import (CommonSource, DrainNoise, Feed, Follower, GainStep, GateCoupling, GateFeed, InputStage,
                          Model, Output, Sink, Source, Wakeup)

THERMAL_290 = 4 * model.BOLTZMANN * 290.0


def balun(r_d=40.0):
    follower = Follower(gm=0.06, gmb=0.012, gds=0.002, sink=Sink(gds=0.001))
    common_source = CommonSource(gm=0.05, gmb=0.0, gds=0.0, r_d=r_d, r_s=20.0)
    return follower, common_source


def textbook(stage, r_d=40.0):
    follower, common_source = balun(r_d)
    return Model(Source(), stage, GateCoupling(), follower, common_source, temperature=290.0)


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


def test_mp1_feed_noise_reaches_x_through_cp():
    # MP1 without gm, 2 pF of CP and 1 kohm of RP: the feed's 4kT/RP reaches X through
    # CP over GP's admittance, and GP loads IN with CP in series with the feed
    stage = InputStage(gm_n=0.02, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=500.0, c_p=2e-12, feed=Feed(r=1000.0))
    s = model.laplace(1e9)
    sigma = s * 2e-12 + 1e-3
    y11 = 0.02 + s * 2e-12 * 1e-3 / sigma + 0.002
    det = y11 * 0.002 + 0.002 * 0.018
    z_x_in, z_x_x = -0.018 / det, y11 / det
    at_x = THERMAL_290 / 500 * abs(z_x_in - z_x_x) ** 2 + THERMAL_290 / 1000 * abs(z_x_in * s * 2e-12 / sigma) ** 2
    expected = at_x / abs(z_x_in / 50) ** 2 / (THERMAL_290 * 50)
    assert model.stage_noise_factor(1e9, textbook(stage)) - 1 == pytest.approx(expected, rel=1e-9)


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



def test_follower_gate_feeds_forward_through_cgs():
    # 1 pF of Cgs at 1 GHz adds s Cgs to the numerator and the denominator alike
    follower = Follower(gm=0.06, gmb=0.012, gds=0.002, c_gs=1e-12, sink=Sink(gds=0.001))
    s = model.laplace(1e9)
    expected = (0.06 + s * 1e-12) / (0.075 + s * 1e-12)
    assert model.follower_gain(s, follower) == pytest.approx(expected, rel=1e-9)


def test_sink_transcapacitance_takes_back_its_gm():
    # k = 0.25 as above, and Cm of 2 pF at 1 GHz lowers the gm term to (gm - sCm) k
    sink = Sink(gm=0.04, gds=0.002, c_m=2e-12, c_dg=1e-12, c_gate=3e-12)
    s = model.laplace(1e9)
    expected = 0.002 + (0.04 - s * 2e-12) * 0.25 + s * 1e-12 * 0.75
    assert model.sink_admittance(s, sink) * 1e3 == pytest.approx(expected * 1e3, rel=1e-9)
    assert model.sink_admittance(s, sink).imag * 1e3 == pytest.approx(
        (2 * math.pi * 1e9 * (0.75e-12 - 0.5e-12)) * 1e3, rel=1e-9)


# Noise sources

def test_feed_noise_of_resistor_and_line():
    # 1 kohm feed on a 500 ohm line, 2 GHz halfway between the line's spectrum points
    s = model.laplace(2e9)
    feed = Feed(r=1000.0, r_line=500.0, line_noise=[(1e9, 4e-18), (3e9, 8e-18)])
    found = model.feed_noise(s, feed, 2e9, THERMAL_290)
    assert found * 1e24 == pytest.approx((THERMAL_290 * 1000 + 6e-18) / 1500 ** 2 * 1e24, rel=1e-9)

    # without a spectrum the line counts as its resistance
    feed.line_noise = []
    found = model.feed_noise(s, feed, 2e9, THERMAL_290)
    assert found * 1e24 == pytest.approx(THERMAL_290 / 1500 * 1e24, rel=1e-9)


def test_sink_noise_adds_its_gate_feed():
    # no Cdg, so the gate sees 1 mS of feed alone and its noise comes out times (gm / 1 mS)^2
    sink = Sink(gm=0.04, gds=0.001, feed=Feed(r=1000.0), noise=DrainNoise(white=1e-22, flicker=1e-13))
    found = model.sink_noise(model.laplace(1e9), sink, 1e9, THERMAL_290)
    expected = 1e-22 + 1e-13 / 1e9 + THERMAL_290 / 1000 * 40 ** 2
    assert found * 1e22 == pytest.approx(expected * 1e22, rel=1e-9)


def noisy_balun():
    """Resistive halves at 290 K, each noise source with its own size.

    The follower's output admittance is 0.075 S. The common-source half has gm = 0.05, RD = 40
    and RS = 20 ohm, so a current into SC gives 20 V/A at BP, into BP 40 V/A, and the device's
    own current (drain to source) 20 V/A. G is held by 500 ohm of RB and 50 ohm out of X."""
    follower = Follower(gm=0.06, gmb=0.012, gds=0.002, noise=DrainNoise(white=1e-22),
                        sink=Sink(gm=0.04, gds=0.001, feed=Feed(r=1000.0), noise=DrainNoise(white=2e-22)))
    common_source = CommonSource(gm=0.05, gmb=0.0, gds=0.0, r_d=40.0, r_s=20.0, noise=DrainNoise(white=3e-22),
                                 sink=Sink(gm=0.03, feed=Feed(r=2000.0), noise=DrainNoise(white=4e-22)))
    stage = InputStage(gm_n=0.02, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=500.0)
    coupling = GateCoupling(feed=Feed(r=500.0))
    return Model(Source(), stage, coupling, follower, common_source, temperature=290.0)


def test_balun_noise_known_answer():
    whole = noisy_balun()
    s, thermal = model.laplace(1e9), THERMAL_290
    at_outn = (1e-22 + 2e-22 + thermal / 1000 * 40 ** 2) / 0.075 ** 2
    at_outp = (3e-22 * 20 ** 2 + (4e-22 + thermal / 2000 * 60 ** 2) * 20 ** 2
               + thermal / 40 * 40 ** 2 + thermal / 20 * 20 ** 2)
    # G: 2 mS of RB and 20 mS out of X, times the 1.8 between the pins' gains
    at_g = thermal / 500 * (1.8 / 0.022) ** 2
    found = model.balun_noise(s, whole, 1e9, thermal, 0.02)
    assert found * 1e18 == pytest.approx((at_outn + at_outp + at_g) * 1e18, rel=1e-9)


def test_whole_noise_factor_known_answer():
    # RB's 2 mS loads X, so Av = -4.5, and with the 50 ohm source X has 0.022 S at IN,
    # 0.004 S at X and det = 124 uS^2 on the two-port. RF's noise current gives X (z_xin - z_xx).
    whole = noisy_balun()
    s, thermal = model.laplace(1e9), THERMAL_290
    det = 0.022 * 0.004 + 0.002 * 0.018
    z_x_in, z_x_x = -0.018 / det, 0.022 / det
    to_x = z_x_in / 50
    stage_part = thermal / 500 * (z_x_in - z_x_x) ** 2 / to_x ** 2 / (thermal * 50)

    y_x_out = 0.002 + 0.002 * 0.018 / 0.022
    at_outn = (1e-22 + 2e-22 + thermal / 1000 * 40 ** 2) / 0.075 ** 2
    at_outp = (3e-22 * 20 ** 2 + (4e-22 + thermal / 2000 * 60 ** 2) * 20 ** 2
               + thermal / 40 * 40 ** 2 + thermal / 20 * 20 ** 2)
    at_g = thermal / 500 * (1.8 / (0.002 + y_x_out)) ** 2
    balun_part = (at_outn + at_outp + at_g) / (to_x * 1.8) ** 2 / (thermal * 50)

    assert model.stage_noise_factor(1e9, whole) - 1 == pytest.approx(stage_part, rel=1e-9)
    assert model.noise_factor(1e9, whole) - 1 == pytest.approx(stage_part + balun_part, rel=1e-9)
    assert balun_part > 0.1


def test_whole_noise_factor_rd_alone():
    # Only RD and RS are noisy: 60 kT of density at BP over 8.1^2 and 4kT0 50 ohm
    whole = textbook(InputStage(gm_n=0.02, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=500.0))
    expected = 500 * 4 / (50 * 81) + 60 / 8.1 ** 2 / 50
    assert model.noise_factor(1e9, whole) - 1 == pytest.approx(expected, rel=1e-9)


# Figures

@pytest.mark.parametrize("rising", [True, False])
def test_nf_max_is_the_worst_in_both_orders(monkeypatch, rising):
    monkeypatch.setattr(model, "nf_db", lambda frequency, _: frequency / 1e9 if rising else 10 - frequency / 1e9)
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0))
    found = model.figures(whole, Wakeup([], {}, {"g": GateFeed(1.0, 1e-12, "vbg", [], 0.0, 0.0)}))
    assert found["nf_max_db"] == pytest.approx(6.0 if rising else 9.7, rel=1e-9)
    assert found["nf_db"] == pytest.approx(2.4 if rising else 7.6, rel=1e-9)


def test_imbalance_figure_is_taken_at_6_ghz(monkeypatch):
    monkeypatch.setattr(model, "imbalance_db", lambda frequency, _: frequency / 1e9)
    monkeypatch.setattr(model, "gain_db", lambda frequency, _: frequency / 1e9)
    whole = textbook(InputStage(gm_n=0.1, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=200.0))
    found = model.figures(whole, Wakeup([], {}, {"g": GateFeed(1.0, 1e-12, "vbg", [], 0.0, 0.0)}))
    assert found["imbalance_6g_db"] == pytest.approx(6.0, rel=1e-9)
    assert found["gain_2g4_db"] == pytest.approx(2.4, rel=1e-9)


# Second gain setting

def test_branch_on_lowers_the_stage_gain():
    # 100 ohm of branch with a 100 ohm switch across 500 ohm of RF: Yf = 2 + 5 mS
    stage = InputStage(gm_n=0.08, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=500.0,
                       step=GainStep(r_branch=100.0, g_switch=0.01))
    gain = model.stage_gain(model.laplace(1e9), stage, 0.01)
    assert gain.real == pytest.approx(-(0.08 - 0.007) / (0.007 + 0.01), rel=1e-9)


def test_shunt_on_loads_x():
    # 3 ohm, 1 nF and a 7 ohm switch: 10 ohm at X, nearly resistive at 1 GHz
    stage = InputStage(gm_n=0.08, gm_p=0.0, gds_n=0.0, gds_p=0.0, r_f=500.0,
                       step=GainStep(r_shunt=3.0, c_shunt=1e-9, g_shunt_switch=1 / 7.0))
    s = model.laplace(1e9)
    z = 3.0 + 1 / (s * 1e-9) + 7.0
    assert model.gain_step_admittances(s, stage.step)[2] * 1e3 == pytest.approx(1 / z * 1e3, rel=1e-9)


def test_branch_off_is_a_tee_of_capacitances():
    # switch off: 100 ohm to FL, 1 pF from FL to ground and 0.1 pF on to X
    s = model.laplace(1e9)
    step = GainStep(r_branch=100.0, c_branch_node=1e-12, c_switch=0.1e-12)
    y1, y2, y3 = 1 / 100.0, s * 0.1e-12, s * 1e-12
    across, at_in, at_x = model.gain_step_admittances(s, step)
    total = y1 + y2 + y3
    assert across * 1e6 == pytest.approx(y1 * y2 / total * 1e6, rel=1e-9)
    assert at_in * 1e6 == pytest.approx(y1 * y3 / total * 1e6, rel=1e-9)
    assert at_x * 1e6 == pytest.approx(y2 * y3 / total * 1e6, rel=1e-9)


# Wake-up

def feeds(**gates):
    return {gate: GateFeed(*values) for gate, values in gates.items()}


def test_wakeup_textbook():
    # One gate on VBN: 25 dB/V and the whole 1 dB give a 40 mV target. The line ramps for
    # 10 ns on its own charge and 4 ns on the gate's, and the 10 ns feed lags by 215 mV at its end.
    wakeup = Wakeup([(500.0, 1e-12)], {"vbn": [(1e-12, 1e-4)]},
                    feeds(gsn=(1e4, 1e-12, "vbn", ["vbn"], 0.4, 25.0)))
    assert model.settling_target(wakeup, "gsn") * 1e3 == pytest.approx(40.0, rel=1e-9)
    assert model.line_slew(wakeup, "vbn") * 1e9 == pytest.approx(14.0, rel=1e-9)
    lag = 0.4 * 10 / 14 * (1 - math.exp(-1.4))
    expected = 0.1 + 0.69 * 500 * 1e-3 + 14 + 10 * math.log(lag / 0.04)
    assert model.wakeup_time(wakeup) * 1e9 == pytest.approx(expected, rel=1e-9)


def test_gate_without_a_ramp_settles_from_its_whole_step():
    # 0.5 V to 50 mV is ln(10) time constants
    wakeup = Wakeup([], {}, feeds(gp=(1e3, 1e-12, "vbp", [], 0.5, 20.0)))
    assert model.feed_settling(wakeup, "gp") * 1e9 == pytest.approx(math.log(10), rel=1e-9)


def test_each_gate_takes_an_equal_share():
    # four gates share 1 dB, so 0.25 dB over 25 dB/V is 10 mV, whatever the sign
    wakeup = Wakeup([], {"vbn": [(0.0, 1e-4)]},
                    feeds(gp=(1.0, 1e-12, "vbp", [], 0.5, -1.0), g=(1.0, 1e-12, "vbg", [], 0.5, 1.0),
                          gsn=(1.0, 1e-12, "vbn", [], 0.5, 5.0), gcn=(1.0, 1e-12, "vbn", [], 0.5, -25.0)))
    assert model.settling_target(wakeup, "gcn") * 1e3 == pytest.approx(10.0, rel=1e-9)
    assert model.settling_target(wakeup, "gp") * 1e3 == pytest.approx(250.0, rel=1e-9)


def test_line_carries_the_charge_of_its_gates():
    # 1 pC of its own and 0.1 pC for each of two gates, at 1 mA; the gate on VBG does not count
    wakeup = Wakeup([], {"vbn": [(1e-12, 1e-3)], "vbg": [(0.0, 1e-3)]},
                    feeds(gsn=(1e3, 1e-12, "vbn", ["vbn"], 0.1, 1.0), gcn=(1e3, 1e-12, "vbn", ["vbn"], 0.1, 0.0),
                          g=(1e3, 3e-12, "vbg", ["vbg"], 1.0, 0.0)))
    assert model.line_slew(wakeup, "vbn") * 1e9 == pytest.approx(1.2, rel=1e-9)
    # GSN's 0.33 V target is more than its lag, and GCN has none, so both wait for the line alone
    assert model.feed_settling(wakeup, "gsn") * 1e9 == pytest.approx(1.2, rel=1e-9)
    assert model.feed_settling(wakeup, "gcn") * 1e9 == pytest.approx(1.2, rel=1e-9)


@pytest.mark.parametrize("first, second", [(2000.0, 1000.0), (1000.0, 2000.0)])
def test_wakeup_takes_the_slowest_feed(first, second):
    # two gates at 10 dB/V share 1 dB, so each settles to 50 mV; VBN ramps for 5 ns on GSN's
    # charge, and VBG for 1 ns on its own and 0.5 ns on G's
    wakeup = Wakeup([], {"vbn": [(0.0, 1e-4)], "vbg": [(1e-12, 1e-3)]},
                    feeds(gsn=(first, 1e-12, "vbn", ["vbn"], 0.5, 10.0),
                          g=(second, 1e-12, "vbg", ["vbn", "vbg"], 0.5, 10.0)))

    def settled(ramp, tau):
        lag = 0.5 * tau / ramp * (1 - math.exp(-ramp / tau))
        return ramp + tau * math.log(lag / 0.05)

    slowest = max(settled(5.0, first * 1e-3), settled(6.5, second * 1e-3))
    assert model.wakeup_time(wakeup) * 1e9 == pytest.approx(0.1 + slowest, rel=1e-9)
