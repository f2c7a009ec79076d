import math

import numpy as np
import pytest

from binbal import twotone
from conftest import printed_figures

LOW, HIGH = 2.40e9, 2.42e9
WINDOW = 100e-9


def write(path, time, output):
    with open(path, "w") as handle:
        handle.write("time vdiff\n")
        for row in zip(time, output):
            handle.write(f"{row[0]:.12e} {row[1]:.12e}\n")


def cubic(emf, gain, a3_low, a3_high=None, step=2e-12, stop=130e-9):
    """Output of y = gain*x + a3*x^3 with x the matched input, half the EMF.

    a3_high, when given, scales the upper IM3 product on its own, to make the
    two sides unequal."""
    time = np.arange(0, stop, step)
    x_low = emf / 2 * np.cos(2 * math.pi * LOW * time)
    x_high = emf / 2 * np.cos(2 * math.pi * HIGH * time)
    amplitude = emf / 2
    output = gain * (x_low + x_high)
    # cubic products at the two IM3 frequencies, 3/4 a3 A^3 each
    im = 0.75 * amplitude ** 3
    output += im * a3_low * np.cos(2 * math.pi * (2 * LOW - HIGH) * time)
    output += im * (a3_low if a3_high is None else a3_high) * np.cos(
        2 * math.pi * (2 * HIGH - LOW) * time)
    return time, output


def expected_iip3(gain, a3):
    # matched input amplitude where fundamental and IM3 meet, as available power
    amplitude = math.sqrt(4 / 3 * gain / abs(a3))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def run(tmp_path, capsys, time, output):
    path = tmp_path / "iip3.txt"
    write(path, time, output)
    status = twotone.main([str(path), "--low", str(LOW), "--high", str(HIGH), "--emf", "20e-3",
                           "--start", "20e-9", "--window", str(WINDOW)])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out), captured.err


def test_cubic_gives_known_intercept(tmp_path, capsys):
    time, output = cubic(20e-3, 5.0, -400.0)
    status, figures, _ = run(tmp_path, capsys, time, output)
    assert status == 0
    assert figures["tone_dbm"] == pytest.approx(-30.0, abs=0.01)
    assert figures["iip3_dbm"] == pytest.approx(expected_iip3(5.0, -400.0), abs=0.1)


def test_worst_side_is_taken_in_either_order(tmp_path, capsys):
    strong, weak = -4000.0, -400.0
    for low, high in ((strong, weak), (weak, strong)):
        time, output = cubic(20e-3, 5.0, low, high)
        status, figures, _ = run(tmp_path, capsys, time, output)
        assert status == 0
        assert figures["iip3_dbm"] == pytest.approx(expected_iip3(5.0, strong), abs=0.1)
        assert max(figures["iip3_low_dbm"], figures["iip3_high_dbm"]) == pytest.approx(
            expected_iip3(5.0, weak), abs=0.1)


def test_incoherent_window_is_refused(tmp_path, capsys):
    time, output = cubic(20e-3, 5.0, -400.0)
    path = tmp_path / "iip3.txt"
    write(path, time, output)
    status = twotone.main([str(path), "--low", str(LOW), "--high", str(HIGH), "--emf", "20e-3",
                           "--start", "20e-9", "--window", "97e-9"])
    assert status == 1
    assert "not coherent" in capsys.readouterr().err


def test_linear_output_is_refused(tmp_path, capsys):
    time, output = cubic(20e-3, 5.0, 0.0)
    status, _, error = run(tmp_path, capsys, time, output)
    assert status == 1
    assert "numerical floor" in error


def test_short_waveform_is_refused(tmp_path, capsys):
    time, output = cubic(20e-3, 5.0, -400.0, stop=80e-9)
    status, _, error = run(tmp_path, capsys, time, output)
    assert status == 1
    assert "outside the waveform" in error


def test_missing_file_fails(tmp_path, capsys):
    status = twotone.main([str(tmp_path / "none.txt"), "--low", "1", "--high", "2", "--emf", "1",
                           "--start", "0", "--window", "1"])
    assert status == 1
    assert "no such waveform file" in capsys.readouterr().err
