import math

import numpy as np
import pytest

from binbal import envelope, waveform
from conftest import printed_figures, write_waveform as write

FREQUENCY = 2.4e9
RELEASE = 50e-9


def settling_tone(amplitude, tau, overshoot=0.0, stop=400e-9, step=5e-12):
    """A tone that switches on at release and settles with time constant tau."""
    time = np.arange(0, stop, step)
    after = np.clip(time - RELEASE, 0, None)
    if overshoot:
        shape = np.where(time > RELEASE, 1 + overshoot * np.exp(-after / tau), 0.0)
    else:
        shape = np.where(time > RELEASE, 1 - np.exp(-after / tau), 0.0)
    # a settling DC level, as the outputs have while the bias comes up
    drift = 0.8 - 0.3 * np.exp(-after / (2 * tau))
    output = drift + amplitude * shape * np.sin(2 * math.pi * FREQUENCY * time)
    control = np.clip(1.2 * (1 - (time - RELEASE) / 200e-12), 0, 1.2)
    return time, output, control


def run(tmp_path, capsys, time, columns, *extra):
    path = tmp_path / "tran.txt"
    write(path, time, columns)
    status = envelope.main([str(path), "--frequency", str(FREQUENCY), "--emf", "6.3246e-3",
                            *extra])
    captured = capsys.readouterr()
    return status, printed_figures(captured.out), captured.err


def test_exponential_settling_gives_known_wakeup(tmp_path, capsys):
    tau = 10e-9
    time, output, control = settling_tone(20e-3, tau)
    status, figures, _ = run(tmp_path, capsys, time, {"vdiff": output, "pd": control},
                             "--control", "pd")
    assert status == 0
    # within 1 dB once exp(-t/tau) < 1 - 10**(-1/20)
    expected = tau * math.log(1 / (1 - 10 ** (-1 / 20)))
    assert figures["wakeup_ns"] == pytest.approx(expected * 1e9, abs=0.6)
    assert figures["release_ns"] == pytest.approx(50.1, abs=0.05)
    assert figures["gain_2g4_db"] == pytest.approx(20 * math.log10(20e-3 / 3.1623e-3), abs=0.02)


def test_overshoot_counts_until_it_falls_back(tmp_path, capsys):
    tau = 10e-9
    time, output, control = settling_tone(20e-3, tau, overshoot=0.5)
    status, figures, _ = run(tmp_path, capsys, time, {"vdiff": output, "pd": control},
                             "--control", "pd")
    assert status == 0
    expected = tau * math.log(0.5 / (10 ** (1 / 20) - 1))
    assert figures["wakeup_ns"] == pytest.approx(expected * 1e9, abs=0.6)


def test_wakeup_scales_with_settling(tmp_path, capsys):
    # the period windows add at most two carrier periods of delay
    for tau in (5e-9, 20e-9):
        time, output, control = settling_tone(20e-3, tau)
        _, figures, _ = run(tmp_path, capsys, time, {"vdiff": output, "pd": control},
                            "--control", "pd")
        expected = tau * math.log(1 / (1 - 10 ** (-1 / 20))) * 1e9
        assert expected - 0.2 <= figures["wakeup_ns"] <= expected + 2 / 2.4 + 0.6


def test_steady_tone_on_a_moving_dc_level_is_steady_in_every_period():
    time = np.arange(0, 400e-9, 5e-12)
    level = 0.8 - 0.3 * np.exp(-time / 20e-9)
    ends, amplitudes = envelope.envelope(time, level + 20e-3 * np.sin(2 * math.pi * FREQUENCY * time),
                                         FREQUENCY)
    settled = ends > 10e-9
    assert np.max(np.abs(amplitudes[settled] / 20e-3 - 1)) < 1e-3


def test_rising_control_is_refused(tmp_path, capsys):
    time, output, control = settling_tone(20e-3, 10e-9)
    status, _, error = run(tmp_path, capsys, time, {"vdiff": output, "pd": 1.2 - control},
                           "--control", "pd")
    assert status == 1
    assert "falling edge" in error


def test_unsettled_end_is_refused(tmp_path, capsys):
    time, output, control = settling_tone(20e-3, 150e-9)
    status, _, error = run(tmp_path, capsys, time, {"vdiff": output, "pd": control},
                           "--control", "pd")
    assert status == 1
    assert "still moves" in error


def test_missing_file_fails(tmp_path, capsys):
    status = envelope.main([str(tmp_path / "none.txt"), "--frequency", "2.4e9", "--emf", "1"])
    assert status == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "tran.txt"
    path.write_text("time vdiff\n0 0.1\n1e-12 nan-ish\n")
    status = envelope.main([str(path), "--frequency", "2.4e9", "--emf", "1"])
    assert status == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text("time v(outp)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(waveform.WaveformError, match="no column"):
        waveform.read(str(path), ["vdiff"])
