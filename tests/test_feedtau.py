import math

import numpy as np
import pytest

from binbal import feedtau
from conftest import printed_figures


def rc(resistance, capacitance, start=1e3, stop=10e9, per_decade=100):
    frequency = np.logspace(math.log10(start), math.log10(stop),
                            int(round(per_decade * math.log10(stop / start))) + 1)
    impedance = resistance / np.abs(1 + 2j * math.pi * frequency * resistance * capacitance)
    return frequency, impedance


def write(path, frequency, impedance):
    with open(path, "w") as handle:
        handle.write("frequency z\n")
        for point, value in zip(frequency, impedance):
            handle.write(f"{point:.10e} {value:.10e}\n")
    return path


def run(capsys, *feeds):
    status = feedtau.main([f"{name}={path}" for name, path in feeds])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out) if status == 0 else {}, captured.err


# Known answers

@pytest.mark.parametrize("resistance, capacitance, tau_ns", [(2e3, 5e-12, 10.0), (2e3, 10e-12, 20.0)])
def test_rc_gives_its_time_constant(tmp_path, capsys, resistance, capacitance, tau_ns):
    path = write(tmp_path / "gp.txt", *rc(resistance, capacitance))
    status, figures, _ = run(capsys, ("gp", path))
    assert status == 0
    assert figures["tau_gp_ns"] == pytest.approx(tau_ns, rel=2e-3)
    assert figures["feed_tau_max_ns"] == figures["tau_gp_ns"]


def test_reference_is_the_curve_own_dc_level(tmp_path, capsys):
    # ten times the resistance and a tenth of the capacitance: same corner
    path = write(tmp_path / "g.txt", *rc(20e3, 0.5e-12))
    status, figures, _ = run(capsys, ("g", path))
    assert status == 0
    assert figures["tau_g_ns"] == pytest.approx(10.0, rel=2e-3)


def test_sweep_starting_past_the_plateau_fails(tmp_path, capsys):
    # from 10 MHz the first sample of a 10 ns RC is already 1.7 dB down
    path = write(tmp_path / "gp.txt", *rc(2e3, 5e-12, start=10e6))
    status, _, error = run(capsys, ("gp", path))
    assert status == 1
    assert "not the DC level" in error


@pytest.mark.parametrize("order", [1, -1])
def test_largest_feed_in_either_order(tmp_path, capsys, order):
    feeds = [("gp", write(tmp_path / "gp.txt", *rc(2e3, 9e-12))),
             ("gsn", write(tmp_path / "gsn.txt", *rc(2e3, 6e-12)))][::order]
    status, figures, _ = run(capsys, *feeds)
    assert status == 0
    assert figures["tau_gp_ns"] == pytest.approx(18.0, rel=2e-3)
    assert figures["tau_gsn_ns"] == pytest.approx(12.0, rel=2e-3)
    assert figures["feed_tau_max_ns"] == figures["tau_gp_ns"]


# Missing or garbled input

def test_missing_file_fails(tmp_path, capsys):
    status, _, error = run(capsys, ("gp", tmp_path / "none.txt"))
    assert status == 1
    assert "no such waveform file" in error


def test_garbled_line_fails(tmp_path, capsys):
    path = write(tmp_path / "gp.txt", *rc(2e3, 5e-12))
    with open(path, "a") as handle:
        handle.write("2e10 ohm\n")
    status, _, error = run(capsys, ("gp", path))
    assert status == 1
    assert "not a number" in error


def test_no_corner_in_the_sweep_fails(tmp_path, capsys):
    path = write(tmp_path / "gp.txt", *rc(2e3, 5e-12, stop=1e6))
    status, _, error = run(capsys, ("gp", path))
    assert status == 1
    assert "never falls 3 dB" in error


def test_feed_without_a_file_fails():
    with pytest.raises(SystemExit):
        feedtau.main(["gp"])
