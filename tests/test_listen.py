import math

import numpy as np
import pytest

from binbal import listen
from conftest import printed_figures, write_waveform as write

FREQUENCY = 2.4e9
FIRST_RELEASE = 50e-9
FIRST_END = 80e-9
RELEASE = 120e-9
CHANGE = 250e-9
STOP = 355e-9
TAU = 10e-9
GAIN_TAU = 5e-9
HIGH = 20e-3
LOW = 5e-3
EDGE = 200e-12
# the crossing of a 200 ps edge at half swing
HALF = EDGE / 2
# within 1 dB once exp(-t/tau) < 1 - 10**(-1/20)
SETTLE = RELEASE + TAU * math.log(1 / (1 - 10 ** (-1 / 20)))
# within 1 dB of LOW once (HIGH - LOW) exp(-t/tau) < LOW (10**(1/20) - 1)
GAIN_SETTLE = CHANGE + GAIN_TAU * math.log((HIGH - LOW) / (LOW * (10 ** (1 / 20) - 1)))


def level(time, edges, start_high=False):
    """1.2 V logic level toggled by a 200 ps ramp starting at each time in edges."""
    value = np.full_like(time, 1.2 if start_high else 0.0)
    for index, at in enumerate(edges):
        ramp = np.clip((time - at) / EDGE, 0, 1)
        rising = (index % 2 == 0) != start_high
        value = np.where(time >= at, 1.2 * (ramp if rising else 1 - ramp), value)
    return value


def waveforms(ready_edges=(220e-9, CHANGE, 350e-9), tau=TAU, step=5e-12):
    """A tone that wakes on each release of PD with TAU and steps down to LOW after LOWGAIN moves."""
    time = np.arange(0, STOP, step)
    first = np.where((time > FIRST_RELEASE) & (time <= FIRST_END),
                     1 - np.exp(-(time - FIRST_RELEASE) / tau), 0.0)
    second = np.where(time > RELEASE, 1 - np.exp(-np.clip(time - RELEASE, 0, None) / tau), 0.0)
    shape = HIGH * (first + second)
    shape = np.where(time > CHANGE,
                     LOW + (shape - LOW) * np.exp(-np.clip(time - CHANGE, 0, None) / GAIN_TAU),
                     shape)
    drift = 0.8 - 0.3 * np.exp(-np.clip(time - RELEASE, 0, None) / (2 * tau))
    output = drift + shape * np.sin(2 * math.pi * FREQUENCY * time)
    return time, {"vdiff": output,
                  "pdv": level(time, [FIRST_RELEASE, FIRST_END, RELEASE], start_high=True),
                  "lowgainv": level(time, [CHANGE]),
                  "readyv": level(time, list(ready_edges))}


def run(tmp_path, capsys, time, columns):
    path = tmp_path / "listen.txt"
    write(path, time, columns)
    status = listen.main([str(path), "--frequency", str(FREQUENCY), "--emf", "6.3246e-3"])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out), captured.err


def test_ready_after_settling_gives_known_margins(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *waveforms())
    assert status == 0
    assert figures["first_release_ns"] == pytest.approx((FIRST_RELEASE + HALF) * 1e9, abs=0.01)
    assert figures["release_ns"] == pytest.approx((RELEASE + HALF) * 1e9, abs=0.01)
    assert figures["ready_ns"] == pytest.approx(220.1, abs=0.01)
    assert figures["settled_ns"] == pytest.approx(SETTLE * 1e9, abs=0.6)
    assert figures["ready_margin_ns"] == pytest.approx((220.1e-9 - SETTLE) * 1e9, abs=0.6)
    assert figures["gain_change_ns"] == pytest.approx((CHANGE + HALF) * 1e9, abs=0.01)
    assert figures["gain_ready_ns"] == pytest.approx(350.1, abs=0.01)
    assert figures["gain_settled_ns"] == pytest.approx(GAIN_SETTLE * 1e9, abs=0.6)
    assert figures["gain_ready_margin_ns"] == pytest.approx((350.1e-9 - GAIN_SETTLE) * 1e9, abs=0.6)
    assert figures["listen_gain_db"] == pytest.approx(20 * math.log10(HIGH / 3.1623e-3), abs=0.02)
    assert figures["listen_low_gain_db"] == pytest.approx(20 * math.log10(LOW / 3.1623e-3), abs=0.02)


def test_early_ready_after_the_change_gives_negative_margin(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *waveforms((220e-9, CHANGE, 258e-9)))
    assert status == 0
    assert figures["gain_ready_margin_ns"] == pytest.approx((258.1e-9 - GAIN_SETTLE) * 1e9, abs=0.6)
    assert figures["gain_ready_margin_ns"] < -5
    assert figures["ready_margin_ns"] > 70


def test_early_ready_on_the_wake_gives_negative_margin(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *waveforms((130e-9, CHANGE, 350e-9)))
    assert status == 0
    assert figures["ready_margin_ns"] == pytest.approx((130.1e-9 - SETTLE) * 1e9, abs=0.6)
    assert figures["ready_margin_ns"] < -10
    assert figures["gain_ready_margin_ns"] > 80


def test_ready_kept_high_across_the_change_counts_from_the_change(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *waveforms((220e-9,)))
    assert status == 0
    assert figures["gain_ready_ns"] == pytest.approx((CHANGE + HALF) * 1e9, abs=0.01)
    assert figures["gain_ready_margin_ns"] == pytest.approx((CHANGE + HALF - GAIN_SETTLE) * 1e9,
                                                            abs=0.6)
    assert figures["gain_ready_margin_ns"] < -10


def test_ready_falling_before_the_change_is_taken(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *waveforms((220e-9, 240e-9, 350e-9)))
    assert status == 0
    assert figures["gain_ready_ns"] == pytest.approx(350.1, abs=0.01)


def test_glitch_before_an_edge_is_not_an_edge(tmp_path, capsys):
    time, columns = waveforms(step=1e-12)
    glitch = (time >= RELEASE - 3e-12) & (time < RELEASE - 2e-12)
    columns["pdv"] = np.where(glitch, 0.0, columns["pdv"])
    status, figures, _ = run(tmp_path, capsys, time, columns)
    assert status == 0
    assert figures["release_ns"] == pytest.approx((RELEASE + HALF) * 1e9, abs=0.01)


def test_ready_during_the_first_request_fails(tmp_path, capsys):
    status, figures, error = run(tmp_path, capsys,
                                 *waveforms((70e-9, 80e-9, 220e-9, CHANGE, 350e-9)))
    assert status == 1
    assert not figures
    assert "before PD falls the second time" in error


def test_single_release_fails(tmp_path, capsys):
    time, columns = waveforms()
    columns["pdv"] = level(time, [RELEASE], start_high=True)
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "falls 1 times" in error


def test_inverted_pd_fails(tmp_path, capsys):
    time, columns = waveforms()
    columns["pdv"] = 1.2 - columns["pdv"]
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "low from the start" in error


def test_inverted_lowgain_fails(tmp_path, capsys):
    time, columns = waveforms()
    columns["lowgainv"] = 1.2 - columns["lowgainv"]
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "high from the start" in error


def test_lowgain_that_never_moves_fails(tmp_path, capsys):
    time, columns = waveforms()
    columns["lowgainv"] = np.zeros_like(time)
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "rises 0 times" in error


def test_lowgain_before_ready_fails(tmp_path, capsys):
    time, columns = waveforms()
    columns["lowgainv"] = level(time, [200e-9])
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "before ready rises" in error


def test_falling_ready_is_refused(tmp_path, capsys):
    time, columns = waveforms()
    columns["readyv"] = 1.2 - columns["readyv"]
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "high from the start" in error


def test_ready_that_never_rises_fails(tmp_path, capsys):
    time, columns = waveforms()
    columns["readyv"] = np.zeros_like(time)
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "ready never rises" in error


def test_ready_that_never_returns_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, *waveforms((220e-9, CHANGE)))
    assert status == 1
    assert "never rises after LOWGAIN moves" in error


def test_unsettled_wake_before_the_change_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, *waveforms(tau=40e-9))
    assert status == 1
    assert "still moves" in error


def test_missing_lowgain_column_fails(tmp_path, capsys):
    time, columns = waveforms()
    del columns["lowgainv"]
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "no column 'lowgainv'" in error


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "listen.txt"
    path.write_text("time vdiff pdv lowgainv readyv\n0 0.1 1.2 0 0\n1e-12 0.1 1.2 0 O.0\n")
    status = listen.main([str(path), "--frequency", "2.4e9", "--emf", "1"])
    assert status == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    status = listen.main([str(tmp_path / "none.txt"), "--frequency", "2.4e9", "--emf", "1"])
    assert status == 1
    assert "no such waveform file" in capsys.readouterr().err
