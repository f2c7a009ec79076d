import os

import pytest

from binbal import ctrl_sim

CASES = os.path.join(os.path.dirname(__file__), "cases", "ctrl_sim")


def case(name):
    return os.path.join(CASES, name)


def test_figure_is_read():
    assert ctrl_sim.read_figure("checks = 6830\nfailures = 7\n", "failures") == 7
    assert ctrl_sim.read_figure("unknown_outputs = 0", "unknown_outputs") == 0


@pytest.mark.parametrize("text", [
    "", "checks = 10", "failures = many", "failures = -1", "failures = 2\nfailures = 0"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ctrl_sim.BenchError):
        ctrl_sim.read_figure(text, "failures")


def test_known_count_from_a_testbench(tmp_path):
    count = ctrl_sim.run_bench(case("counted_tb.sv"), "counted_tb", "failures", [], str(tmp_path))
    assert count == 3


def test_testbench_without_figure_fails(tmp_path):
    with pytest.raises(ctrl_sim.BenchError, match="printed 0 times"):
        ctrl_sim.run_bench(case("silent_tb.sv"), "silent_tb", "failures", [], str(tmp_path))


def test_compile_error_fails(tmp_path):
    with pytest.raises(ctrl_sim.BenchError, match="iverilog failed"):
        ctrl_sim.run_bench(case("broken_tb.sv"), "broken_tb", "failures", [], str(tmp_path))


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ctrl_sim.main(["--folder", str(tmp_path)]) == 1


def test_clean_controller_passes_both_benches(tmp_path, capsys):
    assert ctrl_sim.main(["--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert ctrl_sim.read_figure(out, "failures") == 0
    assert ctrl_sim.read_figure(out, "unknown_outputs") == 0
