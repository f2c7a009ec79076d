import math

import numpy as np
import pytest

from binbal import gainswitch
from conftest import printed_figures, write_waveform as write

FREQUENCY = 2.4e9
EMF = 6.3246e-3
RATIO = 10 ** (1 / 20)


def ramp(time, at, start, stop):
    """A 200 ps edge from start to stop beginning at at."""
    return start + (stop - start) * np.clip((time - at) / 200e-12, 0, 1)


def switched_tone(first, second, tau_first, tau_second, rise_first=True,
                  edge_first=60e-9, edge_second=160e-9, stop=260e-9, step=5e-12):
    """A tone whose amplitude moves from first to second at the first edge and back at the
    second, each time exponentially with its own time constant."""
    time = np.arange(0, stop, step)
    amplitude = np.full_like(time, first)
    middle = (time > edge_first) & (time <= edge_second)
    amplitude[middle] = second + (first - second) * np.exp(-(time[middle] - edge_first) / tau_first)
    at_second = second + (first - second) * math.exp(-(edge_second - edge_first) / tau_first)
    late = time > edge_second
    amplitude[late] = first + (at_second - first) * np.exp(-(time[late] - edge_second) / tau_second)
    output = 0.02 + amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    high, low = (1.2, 0.0) if rise_first else (0.0, 1.2)
    control = ramp(time, edge_first, low, high) + ramp(time, edge_second, high, low) - high
    return time, output, control


def expected_settle(start, end, tau):
    """Exponential from start to end: time until it stays within 1 dB of end."""
    if start > end:
        return tau * math.log((start - end) / (end * (RATIO - 1)))
    return tau * math.log((end - start) / (end * (1 - 1 / RATIO)))


def run(tmp_path, capsys, time, columns, control="lgv"):
    path = tmp_path / "gain_switch.txt"
    write(path, time, columns)
    status = gainswitch.main([str(path), "--frequency", str(FREQUENCY), "--emf", str(EMF),
                              "--control", control])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out) if status == 0 else {}, captured.err


def test_slow_return_to_high_gain_sets_the_figure(tmp_path, capsys):
    time, output, control = switched_tone(20e-3, 2e-3, 3e-9, 10e-9)
    status, figures, _ = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 0
    down = expected_settle(20e-3, 2e-3, 3e-9)
    up = expected_settle(2e-3, 20e-3, 10e-9)
    assert figures["settle_down_ns"] == pytest.approx(down * 1e9 - 0.1, abs=0.5)
    assert figures["settle_up_ns"] == pytest.approx(up * 1e9 - 0.1, abs=0.5)
    assert figures["settle_ns"] == figures["settle_up_ns"]
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(20e-3 / (EMF / 2)), abs=0.02)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(2e-3 / (EMF / 2)), abs=0.02)


def test_slow_fall_to_low_gain_sets_the_figure(tmp_path, capsys):
    time, output, control = switched_tone(20e-3, 2e-3, 12e-9, 2e-9)
    status, figures, _ = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 0
    down = expected_settle(20e-3, 2e-3, 12e-9)
    assert figures["settle_down_ns"] == pytest.approx(down * 1e9 - 0.1, abs=0.5)
    assert figures["settle_ns"] == figures["settle_down_ns"]
    assert figures["settle_up_ns"] < figures["settle_down_ns"] / 2


def test_control_falling_first_starts_in_low_gain(tmp_path, capsys):
    # LOWGAIN high at the start, so the first edge raises the gain
    time, output, control = switched_tone(2e-3, 20e-3, 10e-9, 3e-9, rise_first=False)
    status, figures, _ = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 0
    up = expected_settle(2e-3, 20e-3, 10e-9)
    assert figures["settle_up_ns"] == pytest.approx(up * 1e9 - 0.1, abs=0.5)
    assert figures["gain_high_db"] > figures["gain_low_db"] + 19


def test_step_inside_one_period_settles_at_once(tmp_path, capsys):
    time, output, control = switched_tone(20e-3, 2e-3, 10e-12, 10e-12)
    status, figures, _ = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 0
    assert figures["settle_ns"] < 1.0


def test_no_step_fails(tmp_path, capsys):
    time, output, control = switched_tone(20e-3, 19e-3, 1e-9, 1e-9)
    status, _, error = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 1
    assert "moves only" in error


def test_unsettled_span_fails(tmp_path, capsys):
    time, output, control = switched_tone(20e-3, 2e-3, 3e-9, 40e-9)
    status, _, error = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 1
    assert "still moves" in error


def test_control_without_second_edge_fails(tmp_path, capsys):
    time, output, _ = switched_tone(20e-3, 2e-3, 3e-9, 3e-9)
    control = ramp(time, 60e-9, 0.0, 1.2)
    status, _, error = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 1
    assert "edge" in error


def test_first_edge_too_early_fails(tmp_path, capsys):
    time, output, control = switched_tone(20e-3, 2e-3, 3e-9, 3e-9, edge_first=10e-9)
    status, _, error = run(tmp_path, capsys, time, {"vdiff": output, "lgv": control})
    assert status == 1


def test_missing_column_fails(tmp_path, capsys):
    time, output, _ = switched_tone(20e-3, 2e-3, 3e-9, 3e-9)
    status, _, error = run(tmp_path, capsys, time, {"vdiff": output})
    assert status == 1
    assert "lgv" in error


def test_garbled_line_fails(tmp_path, capsys):
    path = tmp_path / "gain_switch.txt"
    path.write_text("time vdiff lgv\n0 0.1 0\n1e-12 x 0\n")
    status = gainswitch.main([str(path), "--frequency", str(FREQUENCY), "--emf", str(EMF),
                              "--control", "lgv"])
    assert status == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    status = gainswitch.main([str(tmp_path / "none.txt"), "--frequency", str(FREQUENCY),
                              "--emf", str(EMF), "--control", "lgv"])
    assert status == 1
