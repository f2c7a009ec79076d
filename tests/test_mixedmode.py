import math

import numpy as np
import pytest

from binbal import mixedmode
from conftest import printed_figures

ROOT2 = math.sqrt(2)


def three_port(through=0.5, common=0.0, common_return=0.0):
    """Single-ended S of RFIN to an ideal differential pair, written out by hand.

    through is Sd1 = S1d, common is Sc1 = S1c, and common_return is Scc. The
    differential mode is matched and does not convert to the common mode."""
    forward_p = (through + common) / ROOT2
    forward_n = (common - through) / ROOT2
    half = common_return / 2
    return np.array([[0, forward_p, forward_n],
                     [forward_p, half, half],
                     [forward_n, half, half]], dtype=complex)


def write(path, frequencies, matrices):
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + mixedmode.COLUMNS) + "\n")
        for frequency, matrix in zip(frequencies, matrices):
            fields = [f"{frequency:.10e}"]
            for value in matrix.reshape(-1):
                fields += [f"{value.real:.12e}", f"{value.imag:.12e}"]
            handle.write(" ".join(fields) + "\n")
    return path


def run(capsys, path, *extra):
    status = mixedmode.main([str(path), *extra])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out) if status == 0 else {}, captured.err


# Known answers

def test_matched_attenuator_gives_one_over_gain_squared(tmp_path, capsys):
    path = write(tmp_path / "s.txt", [1e9, 2e9], [three_port(0.5)] * 2)
    status, figures, _ = run(capsys, path)
    assert status == 0
    assert figures["mu_cm_min"] == pytest.approx(4.0, abs=1e-4)


def test_differential_sign_is_kept(tmp_path):
    # a pair driven in common mode only carries nothing to the differential port
    frequency, matrices = mixedmode.read(write(tmp_path / "s.txt", [1e9, 2e9],
                                               [three_port(0.5)] * 2))
    mixed = mixedmode.mixed_mode(matrices)
    assert mixed[0, 1, 0] == pytest.approx(0.5, abs=1e-9)
    assert mixed[0, 2, 0] == pytest.approx(0.0, abs=1e-9)


def test_common_mode_path_lowers_mu(tmp_path, capsys):
    # by hand: S'11 = c^2 G, S'22 = 0, S'21 = k, so mu = (1 - c^2) / k^2 on the unit circle
    path = write(tmp_path / "s.txt", [1e9, 2e9], [three_port(0.5, common=0.5)] * 2)
    status, figures, _ = run(capsys, path)
    assert status == 0
    assert figures["mu_cm_min"] == pytest.approx(3.0, abs=1e-4)

    # a matched common mode would give 1 / k^2
    frequency, matrices = mixedmode.read(path)
    matched = mixedmode.mu(mixedmode.terminate(mixedmode.mixed_mode(matrices), 0))
    assert matched[0] == pytest.approx(4.0, abs=1e-9)


@pytest.mark.parametrize("common_return, phase, expected", [(0.5, 0.0, 2.0), (-0.5, 180.0, 2.0)])
def test_reflection_picks_its_phase(tmp_path, capsys, common_return, phase, expected):
    # |S'11| = c^2 / |1 - s G| is largest at G = sign(s), and mu = (1 - |S'11|) / k^2
    path = write(tmp_path / "s.txt", [1e9, 2e9],
                 [three_port(0.5, 0.5, common_return)] * 2)
    status, figures, _ = run(capsys, path)
    assert status == 0
    assert figures["mu_cm_min"] == pytest.approx(expected, abs=1e-4)
    assert figures["mu_cm_phase_deg"] == phase


@pytest.mark.parametrize("returns", [(0.5, -0.3), (-0.3, 0.5)])
def test_worst_frequency_in_either_order(tmp_path, capsys, returns):
    # s = 0.5 gives mu = 2 at the open, s = -0.3 gives 2.571 at the short
    frequencies = [3e9, 7e9]
    path = write(tmp_path / "s.txt", frequencies,
                 [three_port(0.5, 0.5, value) for value in returns])
    status, figures, _ = run(capsys, path)
    assert status == 0
    assert figures["mu_cm_min"] == pytest.approx(2.0, abs=1e-4)
    assert figures["mu_cm_worst_ghz"] == frequencies[returns.index(0.5)] / 1e9
    assert figures["mu_cm_phase_deg"] == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_phase_in_either_order(order):
    matrices = np.array([three_port(0.5, 0.5, -0.5)] * 2)
    phases = np.array([0.0, 90.0, 180.0, 270.0])[::order]
    least, frequency, phase = mixedmode.worst(np.array([1e9, 2e9]), matrices, phases)
    assert least == pytest.approx(2.0, abs=1e-9)
    assert phase == 180.0


def test_band_limits_are_kept(tmp_path, capsys):
    path = write(tmp_path / "s.txt", [3e9, 7e9],
                 [three_port(0.5, 0.5, 0.5), three_port(0.5, 0.5, -0.3)])
    status, figures, _ = run(capsys, path, "--start", "5e9")
    assert status == 0
    assert figures["mu_cm_worst_ghz"] == 7.0
    assert figures["mu_cm_min"] == pytest.approx((1 - 0.25 / 0.7) / 0.25, abs=1e-4)


# Missing or garbled input

def test_missing_file_fails(tmp_path, capsys):
    status, _, error = run(capsys, tmp_path / "none.txt")
    assert status == 1
    assert "no such waveform file" in error


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path / "s.txt", [1e9, 2e9], [three_port(0.5)] * 2)
    with open(path, "a") as handle:
        handle.write("3e9 " + " ".join(["nan?"] * 18) + "\n")
    status, _, error = run(capsys, path)
    assert status == 1
    assert "not a number" in error


def test_missing_column_fails(tmp_path, capsys):
    path = write(tmp_path / "s.txt", [1e9, 2e9], [three_port(0.5)] * 2)
    text = path.read_text().replace("s33_im", "s33_imag")
    path.write_text(text)
    status, _, error = run(capsys, path)
    assert status == 1
    assert "s33_im" in error


def test_odd_phase_count_fails(tmp_path, capsys):
    path = write(tmp_path / "s.txt", [1e9, 2e9], [three_port(0.5)] * 2)
    status, _, _ = run(capsys, path, "--phases", "15")
    assert status == 1


def test_empty_band_fails(tmp_path, capsys):
    path = write(tmp_path / "s.txt", [1e9, 2e9], [three_port(0.5)] * 2)
    status, _, _ = run(capsys, path, "--start", "5e9")
    assert status == 1
