import math

import numpy as np
import pytest

from binbal import ringdown, waveform
from conftest import printed_figures

KICK = 5e-9
STEP = 1e-12


def decay(amplitude, tau, level=0.55, stop=35e-9):
    time = np.arange(0, stop, STEP)
    after = np.clip(time - KICK, 0, None)
    values = level + np.where(time >= KICK, amplitude * np.exp(-after / tau), 0.0)
    return time, values


def run(tmp_path, capsys, time, values, *extra, name="vx"):
    path = tmp_path / "ring.txt"
    with open(path, "w") as handle:
        handle.write(f"time {name}\n")
        for moment, value in zip(time, values):
            handle.write(f"{moment:.12e} {value:.12e}\n")
    status = ringdown.main([str(path), "--kick", str(KICK), *extra])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out), captured.err


def test_exponential_decay_gives_known_settling(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *decay(20e-3, 1e-9))
    assert status == 0
    assert figures["ring_settle_ns"] == pytest.approx(math.log(100), abs=0.005)
    assert figures["ring_peak_mv"] == pytest.approx(20.0, abs=0.01)


def test_negative_kick_keeps_its_sign(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *decay(-20e-3, 0.5e-9))
    assert status == 0
    assert figures["ring_settle_ns"] == pytest.approx(0.5 * math.log(100), abs=0.005)
    assert figures["ring_peak_mv"] == pytest.approx(-20.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(10e-3, -20e-3), (20e-3, -10e-3)])
def test_peak_is_the_larger_lobe_in_either_order(tmp_path, capsys, first, second):
    time = np.arange(0, 35e-9, STEP)
    values = np.full_like(time, 0.4)
    values[(time >= KICK) & (time < KICK + 0.1e-9)] += first
    values[(time >= KICK + 0.1e-9) & (time < KICK + 0.3e-9)] += second
    status, figures, _ = run(tmp_path, capsys, time, values)
    assert status == 0
    larger = first if abs(first) > abs(second) else second
    assert figures["ring_peak_mv"] == pytest.approx(larger * 1e3, abs=1e-6)
    assert figures["ring_settle_ns"] == pytest.approx(0.3, abs=0.002)


def test_fraction_sets_the_band(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *decay(20e-3, 1e-9), "--fraction", "0.1")
    assert status == 0
    assert figures["ring_settle_ns"] == pytest.approx(math.log(10), abs=0.005)


def test_ringing_past_the_record_fails(tmp_path, capsys):
    time = np.arange(0, 35e-9, STEP)
    values = np.where(time >= KICK, 0.01 * np.sin(2 * math.pi * 5e9 * time), 0.0)
    status, figures, error = run(tmp_path, capsys, time, values)
    assert status == 1
    assert not figures
    assert "end of the record" in error


def test_no_response_fails(tmp_path, capsys):
    time = np.arange(0, 35e-9, STEP)
    status, figures, error = run(tmp_path, capsys, time, np.full_like(time, 0.5))
    assert status == 1
    assert "no response" in error


def test_kick_before_the_record_fails(tmp_path, capsys):
    time, values = decay(20e-3, 1e-9)
    keep = time >= 4.5e-9
    status, _, error = run(tmp_path, capsys, time[keep], values[keep])
    assert status == 1
    assert "baseline" in error


def test_missing_column_fails(tmp_path, capsys):
    status, figures, error = run(tmp_path, capsys, *decay(20e-3, 1e-9), name="vy")
    assert status == 1
    assert "no column" in error


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "ring.txt"
    path.write_text("time vx\n0 0.5\n1e-12 nope\n")
    assert ringdown.main([str(path), "--kick", str(KICK)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    assert ringdown.main([str(tmp_path / "absent.txt"), "--kick", str(KICK)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
