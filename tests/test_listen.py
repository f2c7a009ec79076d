import math

import numpy as np
import pytest

from binbal import listen
from conftest import printed_figures

FREQUENCY = 2.4e9
RELEASE = 50e-9
TAU = 10e-9
# within 1 dB once exp(-t/tau) < 1 - 10**(-1/20)
SETTLE = RELEASE + TAU * math.log(1 / (1 - 10 ** (-1 / 20)))


def edge(time, at, rising):
    ramp = np.clip((time - at) / 200e-12, 0, 1)
    return 1.2 * (ramp if rising else 1 - ramp)


def waveforms(ready_at, stop=400e-9, step=5e-12):
    """A tone that switches on as PD falls and settles with TAU, and ready rising at ready_at."""
    time = np.arange(0, stop, step)
    after = np.clip(time - RELEASE, 0, None)
    shape = np.where(time > RELEASE, 1 - np.exp(-after / TAU), 0.0)
    drift = 0.8 - 0.3 * np.exp(-after / (2 * TAU))
    output = drift + 20e-3 * shape * np.sin(2 * math.pi * FREQUENCY * time)
    return time, {"vdiff": output, "pdv": edge(time, RELEASE, False),
                  "readyv": edge(time, ready_at, True)}


def write(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        for row in zip(time, *columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run(tmp_path, capsys, time, columns):
    path = tmp_path / "listen.txt"
    write(path, time, columns)
    status = listen.main([str(path), "--frequency", str(FREQUENCY), "--emf", "6.3246e-3"])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out), captured.err


def test_ready_after_settling_gives_known_margin(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *waveforms(150e-9))
    assert status == 0
    assert figures["release_ns"] == pytest.approx(50.1, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(150.1, abs=0.05)
    assert figures["settled_ns"] == pytest.approx(SETTLE * 1e9, abs=0.6)
    assert figures["ready_margin_ns"] == pytest.approx((150.1e-9 - SETTLE) * 1e9, abs=0.6)
    assert figures["listen_gain_db"] == pytest.approx(20 * math.log10(20e-3 / 3.1623e-3), abs=0.02)


def test_early_ready_gives_negative_margin(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *waveforms(60e-9))
    assert status == 0
    assert figures["ready_margin_ns"] == pytest.approx((60.1e-9 - SETTLE) * 1e9, abs=0.6)
    assert figures["ready_margin_ns"] < -10


def test_falling_ready_is_refused(tmp_path, capsys):
    time, columns = waveforms(150e-9)
    columns["readyv"] = 1.2 - columns["readyv"]
    status, figures, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert not figures
    assert "high from the start" in error


def test_rising_pd_is_refused(tmp_path, capsys):
    time, columns = waveforms(150e-9)
    columns["pdv"] = 1.2 - columns["pdv"]
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "falling edge" in error


def test_ready_that_never_rises_fails(tmp_path, capsys):
    time, columns = waveforms(150e-9)
    columns["readyv"] = np.zeros_like(time)
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "never rises" in error


def test_ready_before_release_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, *waveforms(20e-9))
    assert status == 1
    assert "before PD falls" in error


def test_missing_ready_column_fails(tmp_path, capsys):
    time, columns = waveforms(150e-9)
    del columns["readyv"]
    status, _, error = run(tmp_path, capsys, time, columns)
    assert status == 1
    assert "no column 'readyv'" in error


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "listen.txt"
    path.write_text("time vdiff pdv readyv\n0 0.1 1.2 0\n1e-12 0.1 1.2 O.0\n")
    status = listen.main([str(path), "--frequency", "2.4e9", "--emf", "1"])
    assert status == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    status = listen.main([str(tmp_path / "none.txt"), "--frequency", "2.4e9", "--emf", "1"])
    assert status == 1
    assert "no such waveform file" in capsys.readouterr().err
