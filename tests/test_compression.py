import math

import numpy as np
import pytest

from binbal import compression
from conftest import printed_figures

FREQUENCY = 2.4e9
STEP = 30e-9
WINDOW = 10e-9
LEVELS_DBM = [-40, -30, -26, -23, -20, -18, -17, -16, -14, -12, -10, -8, -6]


def emf_of(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def stepped(levels, a1, a3, sample=5e-12):
    """Output of y = a1*x + a3*x^3, with x the matched input (half the EMF), one level a step."""
    time = np.arange(0, len(levels) * STEP + sample / 2, sample)
    index = np.minimum((time // STEP).astype(int), len(levels) - 1)
    envelope = np.array([emf_of(level) for level in levels])[index]
    x = envelope / 2 * np.sin(2 * math.pi * FREQUENCY * time)
    return time, a1 * x + a3 * x ** 3, envelope


def write(path, time, output, envelope):
    with open(path, "w") as handle:
        handle.write("time vdiff emf\n")
        for row in zip(time, output, envelope):
            handle.write(f"{row[0]:.12e} {row[1]:.12e} {row[2]:.12e}\n")


def expected_p1db(a1, a3):
    # x amplitude where a1 + 3/4 a3 x^2 is 1 dB under a1, as available power of twice that EMF
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * a1 / (0.75 * abs(a3)))
    return 10 * math.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def run(tmp_path, capsys, time, output, envelope, window=WINDOW):
    path = tmp_path / "compression.txt"
    write(path, time, output, envelope)
    status = compression.main([str(path), "--frequency", str(FREQUENCY), "--step", str(STEP),
                               "--window", str(window)])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out), captured.err


def test_cubic_gives_known_compression_point(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, *stepped(LEVELS_DBM, 5.0, -400.0))
    assert status == 0
    assert figures["gain_small_db"] == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert figures["input_1_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["p1db_in_dbm"] == pytest.approx(expected_p1db(5.0, -400.0), abs=0.1)


def test_stronger_cubic_compresses_earlier(tmp_path, capsys):
    # four times a3 halves the compression amplitude, 6 dB lower
    status, figures, _ = run(tmp_path, capsys, *stepped(LEVELS_DBM, 5.0, -1600.0))
    assert status == 0
    assert figures["p1db_in_dbm"] == pytest.approx(expected_p1db(5.0, -400.0) - 6.02, abs=0.1)


def test_first_fall_is_taken_whatever_follows():
    inputs = np.array([-40.0, -30.0, -20.0, -10.0])
    assert compression.compression_point(inputs, np.array([10.0, 9.5, 8.5, 9.8])) == pytest.approx(-25.0)
    assert compression.compression_point(inputs, np.array([10.0, 9.8, 9.5, 8.5])) == pytest.approx(-15.0)


def test_gain_that_never_falls_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, *stepped(LEVELS_DBM, 5.0, 0.0))
    assert status == 1
    assert "never falls" in error


def test_falling_levels_fail(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, *stepped(LEVELS_DBM[::-1], 5.0, -400.0))
    assert status == 1
    assert "do not increase" in error


def test_envelope_moving_in_the_window_fails(tmp_path, capsys):
    time, output, envelope = stepped(LEVELS_DBM, 5.0, -400.0)
    drifting = envelope * (1 + 0.1 * time / time[-1])
    status, _, error = run(tmp_path, capsys, time, output, drifting)
    assert status == 1
    assert "not flat" in error


def test_incoherent_window_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, *stepped(LEVELS_DBM, 5.0, -400.0), window=10.1e-9)
    assert status == 1
    assert "coherent" in error


def test_missing_file_fails(tmp_path, capsys):
    status = compression.main([str(tmp_path / "none.txt"), "--frequency", "2.4e9", "--step", "30e-9",
                               "--window", "10e-9"])
    assert status == 1
    assert "no such" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    path = tmp_path / "compression.txt"
    path.write_text("time vdiff emf\n0 0 1e-3\n1e-12 nan? 1e-3\n")
    status = compression.main([str(path), "--frequency", "2.4e9", "--step", "30e-9", "--window", "10e-9"])
    assert status == 1
    assert "not a number" in capsys.readouterr().err
