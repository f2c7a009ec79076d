import math
import os

import pytest

from binbal import headroom
from binbal import model_bench as bench
from binbal.model_bench import ModelError

CASES = os.path.join(os.path.dirname(__file__), "cases", "model")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WRAPPER = os.path.join(ROOT, "cells", "binbal.spice")


def case_netlist():
    text = open(os.path.join(CASES, "extracted.spice")).read()
    subckts = headroom.read_subckts(text)
    transistors, instances = [], []
    for name, path in headroom.PLACES.items():
        ports = {port: port for port in subckts[name][0]}
        transistors += headroom.transistors(subckts, name, path, ports)
        instances += headroom.instances(subckts, name, path, ports)
    wrapper = headroom.wrapper_lines(WRAPPER, set(headroom.PLACES))
    instances += headroom.instances(headroom.read_subckts("\n".join(wrapper)), "binbal", "xdut", {})
    return text, transistors, instances


# Netlist

def test_passives_found_in_strips_and_in_the_wrapper():
    _, _, instances = case_netlist()
    pieces = bench.find_passives(instances)
    assert [piece[0] for piece in pieces["rd"]] == ["xdut.xcore.x9", "xdut.xcore.x10"]
    assert pieces["rs"][0][2] == ["xdut.xcore.xbalun_sc", "xdut.xcore.xbalun_sb", "vss"]
    assert pieces["lf"][0][1:] == ("inductor_q8", ["xdut.lfa", "xdut.lfb"], ["l=8.4n"])


def test_missing_passive_fails():
    _, _, instances = case_netlist()
    with pytest.raises(ModelError, match="no rd in the netlist"):
        bench.find_passives([item for item in instances if not item[0].endswith(("x9", "x10"))])


def test_strips_sit_in_parallel_in_the_passive_deck():
    _, _, instances = case_netlist()
    deck = bench.passive_deck("/run/header.spice", "/run/cells.spice", [], bench.find_passives(instances))
    assert "xrd0 p_rd 0 0 rsil l=31u w=4u" in deck.splitlines()
    assert "xrd1 p_rd 0 0 rsil l=31u w=4u" in deck.splitlines()
    assert "xcb0 p_cb 0 cap_cmim l=70u w=70u" in deck.splitlines()


def test_wiring_sums_by_net_pair():
    text, _, _ = case_netlist()
    table = bench.wiring(text, set(headroom.PLACES))
    assert bench.between(table, "lgb", "lfb") * 1e15 == pytest.approx(6.0, rel=1e-9)
    assert bench.grounded(table, "lfb") * 1e15 == pytest.approx(30.0, rel=1e-9)
    assert bench.grounded(table, "bn") * 1e15 == pytest.approx(40.0, rel=1e-9)


def test_wire_loads_join_their_routes():
    instances = [("xdut.xclgb", "cparasitic", ["xdut.lgb_core", "xdut.vss"], ["c=3.5f"]),
                 ("xdut.xrlgb", "rparasitic", ["xdut.lgb_core", "xdut.lgb"], ["r=0.24"]),
                 ("xdut.xbias.xcleg", "cparasitic", ["xdut.xbias.leg", "vss"], ["c=10f"])]
    table = {}
    bench.wire_loads(instances, table)
    assert bench.between(table, "lgb", "vss") * 1e15 == pytest.approx(3.5, rel=1e-9)
    assert bench.total(table, "leg") * 1e15 == pytest.approx(10.0, rel=1e-9)
    with pytest.raises(ModelError, match="no capacitance given for xdut.xclgb"):
        bench.wire_loads([("xdut.xclgb", "cparasitic", ["xdut.lgb", "xdut.vss"], ["w=1u"])], {})


def test_garbled_capacitor_fails():
    with pytest.raises(ModelError, match="cannot read the number"):
        bench.wiring(".subckt binbal_core A B\nC0 A B lots\n.ends\n", {"binbal_core"})


def printed_op(transistors, gm=0.01):
    figures = dict.fromkeys(bench.FIGURES, 1e-15)
    figures.update(ids=1e-3, gm=gm, gds=1e-3)
    return {device[0]: [figures[name] for name in bench.FIGURES] for device in transistors}


LEVELS = {"lfb": 0.5, "lgb": 0.5, "xdut.xcore.bn": 0.27, "xdut.xcore.bp": 1.1, "iref": 0.6, "vbn": 0.5,
          "xdut.xcore.xbalun_sc": 0.27, "vdd": 1.2, "xdut.xcore.xstep_fl": 0.5, "xdut.xcore.xstep_shb": 0.0,
          "xdut.xcore.xstep_lgn": 1.2,
          "pdb": 1.2, "xdut.xcore.xswitch_pdbuf": 0.0, "vbp": 0.7, "vbg": 0.75, "xdut.xbias.drop": 0.5,
          "xdut.xbias.leg": 0.6, "xdut.xbias.source": 0.2}


def test_fingers_summed_and_oriented():
    _, transistors, _ = case_netlist()
    table = {}
    roles = bench.collect(transistors, printed_op(transistors), LEVELS, table)
    assert roles["mn1"]["gm"] == pytest.approx(0.02)
    assert roles["msn"]["gm"] == pytest.approx(0.01)

    # X1 is drawn source first, so its cgd + cgdol still lands between LGB and LFB
    assert bench.between(table, "lgb", "lfb") * 1e15 == pytest.approx(4.0, rel=1e-9)
    assert bench.orient(transistors[1], LEVELS)[:3] == ("lfb", "lgb", "vss")


def test_missing_finger_fails():
    _, transistors, _ = case_netlist()
    printed = printed_op(transistors)
    del printed["xdut.xcore.x3"]
    with pytest.raises(ModelError, match="no op figures printed for xdut.xcore.x3"):
        bench.collect(transistors, printed, LEVELS, {})


def test_low_gain_takes_the_input_stage_from_its_own_run():
    _, transistors, _ = case_netlist()
    printed = printed_op(transistors)
    inputs = [device[0] for device in transistors if bench.device_block(device) == "input"]
    printed_low = {path: [2.0] * len(bench.FIGURES) for path in inputs}
    merged = bench.low_gain_figures(printed, printed_low, transistors)
    assert merged["xdut.xcore.x29"][0] == 2.0 and merged["xdut.xcore.x3"] == printed["xdut.xcore.x3"]
    del printed_low["xdut.xcore.x29"]
    with pytest.raises(ModelError, match="no low-gain op figures printed for xdut.xcore.x29"):
        bench.low_gain_figures(printed, printed_low, transistors)


def test_missing_role_fails():
    _, transistors, _ = case_netlist()
    kept = [device for device in transistors if device[0] != "xdut.xcore.x4"]
    with pytest.raises(ModelError, match="no fingers of mcs"):
        bench.collect(kept, printed_op(kept), LEVELS, {})


def block_values():
    """Block-run figures for build_model, each passive with its own value."""
    roles = {role: dict.fromkeys(bench.FIGURES, 0.0) for role in bench.DEVICES}
    for number, role in enumerate(bench.DEVICES):
        roles[role].update(gm=0.01 * (number + 1), gmb=0.001 * (number + 1), gds=0.0001 * (number + 1))
    values = {}
    for number, (role, (kind, _, _)) in enumerate(bench.PASSIVES.items()):
        if kind in bench.RESISTORS:
            values[(role, "r")], values[(role, "c")] = 100.0 + number, (2.0 + number) * 1e-15
        elif kind == "cap_cmim":
            values[(role, "c")] = (1.0 + number) * 1e-12
        else:
            values[(role, "r")], values[(role, "l")] = 0.5 + number, (1.0 + number) * 1e-9
    values[("rd", "r")], values[("rdp", "r")] = 20.0, 5.0
    values[("rd", "c")], values[("rdp", "c")] = 14e-15, 10e-15
    values[("lp", "r")], values[("rlp", "r")], values[("rlp", "c")] = 0.7, 3.0, 6e-15
    values[("rvp", "c")], values[("rvn", "c")] = 8e-15, 12e-15
    lines = dict.fromkeys(bench.LINES, 100.0)
    spectra = {line: [(0.3e9, 1e-18), (6e9, 1e-18)] for line in bench.LINES}
    return roles, values, lines, spectra


def test_build_model_takes_rdp_rlp_and_the_wire_loads():
    # wire loads as cells/binbal.spice gives them, one pin reached through its route
    def load(net, femtofarads, other="xdut.vss"):
        return (f"xdut.xc{net}", "cparasitic", [f"xdut.{net}", other], [f"c={femtofarads}f"])

    instances = [load("lpb", 7), load("xbalun_cbt", 3), load("outp_core", 12), load("outn", 11),
                 load("xbalun_bpd", 9), load("bp", 5), load("bn", 4), load("bp", 2, "xdut.outp_core"),
                 ("xdut.xroutp", "rparasitic", ["xdut.outp_core", "xdut.outp"], ["r=0.1"])]
    table = {}
    bench.wire_loads(instances, table)
    roles, values, lines, spectra = block_values()
    built = bench.build_model(roles, values, lines, spectra, table, 300.0)

    # RD is its rsil and rppd parts, and LP takes RLP in series
    assert built.common_source.r_d == pytest.approx(25.0, rel=1e-12)
    assert built.coupling.r_lp == pytest.approx(3.7, rel=1e-12)
    assert built.coupling.l_p * 1e9 == pytest.approx(values[("lp", "l")] * 1e9, rel=1e-12)

    # LPB: its route, CBT's route and RLP's body; BP: its route, BPD's, RDP and half of RD
    assert built.coupling.c_lpb * 1e15 == pytest.approx(7 + 3 + 6, rel=1e-9)
    assert built.common_source.c_out * 1e15 == pytest.approx(5 + 9 + 10 + 7, rel=1e-9)
    assert built.follower.c_out * 1e15 == pytest.approx(4, rel=1e-9)

    # each pin: its route, the mixer and half of RV's body, behind CO and the route beside it
    cop, con = values[("cop", "c")], values[("con", "c")]
    assert built.common_source.output.c_pin * 1e15 == pytest.approx(12 + 100 + 4, rel=1e-9)
    assert built.follower.output.c_pin * 1e15 == pytest.approx(11 + 100 + 6, rel=1e-9)
    assert built.common_source.output.c_o * 1e15 == pytest.approx(cop * 1e15 + 2, rel=1e-9)
    assert built.follower.output.c_o * 1e15 == pytest.approx(con * 1e15, rel=1e-9)
    assert (built.common_source.output.r_v, built.follower.output.r_v) == (values[("rvp", "r")], values[("rvn", "r")])
    assert built.temperature == 300.0


# Reading the runs

def test_printed_lines_read():
    log = "op xdut.xcore.x0 1 2e-3\nnoise\nop xdut.xcore.x1 3 4\n"
    assert bench.read_lines(log, "op", 2) == {"xdut.xcore.x0": [1.0, 2e-3], "xdut.xcore.x1": [3.0, 4.0]}


@pytest.mark.parametrize("line", ["op xdut.xcore.x0 1 nan", "op xdut.xcore.x0 1", "op xdut.xcore.x0 1 two",
                                  "op xdut.xcore.x0 "])
def test_garbled_line_fails(line):
    with pytest.raises(ModelError, match="cannot read"):
        bench.read_lines(line + "\n", "op", 2)


def test_short_spectrum_fails():
    log = "linenoise vbn 3e8 1e-18\nlinenoise vbp 3e8 1e-18\n"
    with pytest.raises(ModelError, match="0 noise points printed for vbg"):
        bench.read_spectra(log, "linenoise", ["vbn", "vbp", "vbg"], 1)


def test_missing_passive_value_fails():
    _, _, instances = case_netlist()
    pieces = bench.find_passives(instances)
    log = "\n".join(f"passive {role} {quantity} 1e-12" for role in pieces for quantity in "rcl")
    assert bench.read_passives(log, pieces)[("rd", "r")] == 1e-12
    with pytest.raises(ModelError, match="no r printed for rd"):
        bench.read_passives(log.replace("passive rd r", "passive rdx r"), pieces)
    with pytest.raises(ModelError, match="cannot read"):
        bench.read_passives(log.replace("passive rd r 1e-12", "passive rd r -34"), pieces)


def test_missing_circuit_figure_fails():
    with pytest.raises(ModelError, match="no gain_2g4_db printed"):
        bench.read_circuit("circuit split_6g_db 0.3\n", ["gain_2g4_db", "split_6g_db"])


# The bench

def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert bench.main([]) == 1
    assert "is not set" in capsys.readouterr().err


def fake_ngspice(folder, body):
    path = os.path.join(folder, "ngspice")
    with open(path, "w") as handle:
        handle.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, 0o755)


def run_bench(tmp_path, monkeypatch, body):
    fake_ngspice(tmp_path, body)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    for name, value in [("SIGNOFF_HEADER", "/run/header.spice"),
                        ("SIGNOFF_NETLIST", os.path.join(CASES, "extracted.spice")),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.2")]:
        monkeypatch.setenv(name, value)
    monkeypatch.chdir(ROOT)


@pytest.mark.parametrize("body, says", [
    ("exit 1", "ngspice failed on model_passives.sp"),
    ("echo 'Error: no such vector'", "ngspice failed on model_passives.sp"),
    ("echo 'passive rf r 21x4'", "cannot read"),
    ("exit 0", "no r printed for rf"),
])
def test_failed_or_silent_simulation_fails(tmp_path, monkeypatch, capsys, body, says):
    run_bench(tmp_path, monkeypatch, body)
    assert bench.main([]) == 1
    assert says in capsys.readouterr().err


def passives_printed():
    _, _, instances = case_netlist()
    lines = []
    for role, found in bench.find_passives(instances).items():
        quantities = "rc" if found[0][1] in bench.RESISTORS else ("c" if found[0][1] == "cap_cmim" else "rl")
        lines += [f"passive {role} {quantity} 1e-12" for quantity in quantities]
    return "\n".join(lines)


@pytest.mark.parametrize("block_output, says", [
    ("", "no positive input capacitance printed for the balun"),
    ("load lpb -3e-13", "no positive input capacitance printed for the balun"),
    ("load lpb 3e-13x", "cannot read"),
])
def test_failed_block_run_fails(tmp_path, monkeypatch, capsys, block_output, says):
    # the passives print, then the balun's run does not
    (tmp_path / "passives.txt").write_text(passives_printed() + "\n")
    (tmp_path / "block.txt").write_text(block_output + "\n")
    run_bench(tmp_path, monkeypatch, f'case "$2" in *model_passives.sp) cat {tmp_path}/passives.txt;; '
                                     f'*) cat {tmp_path}/block.txt;; esac')
    assert bench.main([]) == 1
    assert says in capsys.readouterr().err


# Blocks

@pytest.mark.parametrize("net, name, block", [
    ("xdut.xcore.xbalun_sc", "sc", "balun"), ("xdut.lfb_core", "lfb", "input"), ("xdut.w_lgb", "lgb", "input"),
    ("xdut.xcore.xstep_shb", "step_shb", "input"), ("xdut.xcore.xstep.sh", "step_sh", "input"),
    ("xdut.xcore.xbalun.sb", "sb", "balun"), ("xdut.iref_bank", "iref", "bias"), ("xdut.xbias.leg", "leg", "bias"),
    ("xdut.xcore.net_1_2", "2", None), ("vdd", "vdd", None)])
def test_nets_named_and_placed(net, name, block):
    if block:
        assert bench.net_name(net) == name
    assert bench.net_block(net) == block


def test_net_of_no_block_fails():
    with pytest.raises(ModelError, match="net xdut.xcore.mystery belongs to no block"):
        bench.net_block("xdut.xcore.mystery")


def case_block(block):
    wrapper = headroom.wrapper_lines(WRAPPER, set(headroom.PLACES))
    copies, top, ports = bench.block_cells(open(os.path.join(CASES, "extracted.spice")).read(), wrapper, block)
    return {text.split()[1]: text.splitlines()[1:-1] for text in copies}, top


def test_balun_block_keeps_its_own_and_the_bias():
    copies, top = case_block("balun")
    core = copies["binbal_core__balun"]
    assert top == "binbal__balun"
    assert "x3 vdd g bn vss sg13_lv_nmos w=2u l=0.13u" in core
    assert not any(line.startswith(("x0 ", "x27 ", "x29 ")) for line in core)
    # the buffer and the bias bank stay, the gain step's coupling goes to ground
    assert "x7 pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u" in core
    assert "cw4 0 xbalun_sb 2f" in core
    assert "cw5 vbn gsn 3f" in core
    assert "xmnp vbp vbn vss vss sg13_lv_nmos w=120u l=0.5u ng=12" in copies["binbal_bias__balun"]
    assert not any(line.startswith("xlp ") for line in copies["binbal__balun"])


def test_input_block_reaches_lpb_through_lp():
    copies, _ = case_block("input")
    core = copies["binbal_core__input"]
    assert "x0 lfb lgb vss vss sg13_lv_nmos w=2u l=0.13u" in core
    assert "x29 xstep_fl xstep_lgoff lfb vdd sg13_lv_pmos w=2u l=0.13u" in core
    assert "cw4 xstep_shb 0 2f" in core
    assert "cw6 net_1_2 lfa 1f" in core
    assert not any(line.startswith(("x3 ", "x26 ")) for line in core)
    assert not any(line.startswith("rlabel") for line in core)
    assert "xlp lfb lpb inductor_q8 l=0.5n" in copies["binbal__input"]
    assert not any(line.startswith("xclpb ") for line in copies["binbal__input"])


def test_bias_block_leaves_the_feeds_out():
    copies, _ = case_block("bias")
    core = copies["binbal_core__bias"]
    assert "cw5 vbn 0 3f" in core
    assert not any(line.startswith(("x13 ", "x15 ", "x16 ")) for line in core)
    assert "x8 xswitch_pdbuf pdb vss vss sg13_lv_nmos w=2u l=0.13u" in core


def test_cell_cut_two_ways_fails():
    netlist = """.subckt pair A B VSS
C1 A B 1f
.ends pair
.subckt binbal_core LFB G VSS
X1 LFB G VSS pair
X2 G G VSS pair
.ends binbal_core
.subckt binbal RFIN VSS
xcore LFB G VSS binbal_core
.ends binbal
"""
    with pytest.raises(ModelError, match="pair is placed twice and cut differently for the balun block"):
        bench.block_cells(netlist, [], "balun")


def test_devices_run_in_their_blocks():
    _, transistors, _ = case_netlist()
    blocks = {device[0]: bench.device_block(device) for device in transistors}
    assert blocks["xdut.xcore.x0"] == "input"
    assert blocks["xdut.xcore.x29"] == "input"
    assert blocks["xdut.xcore.x3"] == "balun"
    assert blocks["xdut.xcore.x7"] == "bias"
    assert blocks["xdut.xbias.xmpg"] == "bias"


def test_device_across_blocks_fails():
    with pytest.raises(ModelError, match="joins the input stage and the balun"):
        bench.device_block(("xdut.xcore.x99", "sg13_lv_nmos", "lfb", "xdut.xcore.g", "vss"))


def test_block_decks_drive_and_step_their_gates():
    _, transistors, _ = case_netlist()
    netlist = os.path.join(CASES, "extracted.spice")
    wrapper = headroom.wrapper_lines(WRAPPER, set(headroom.PLACES))
    with pytest.raises(ModelError, match="no subcircuit binbal in the wrapper"):
        bench.block_deck("balun", "/run/header.spice", netlist, [], "/run/reference.spice", transistors, {}, 1.2)
    balun = bench.block_deck("balun", "/run/header.spice", netlist, wrapper, "/run/reference.spice", transistors,
                             {"g": -2e-5}, 1.2).splitlines()
    assert "xdut rfin outp outn vcm pd lowgain iref vdd 0 binbal__balun" in balun
    assert "vsrc xdut.lpb 0 dc 0 ac 1" in balun
    assert "istep_g 0 xdut.xcore.g dc 0" in balun and "iback_g xdut.vbg_core 0 dc 0" in balun
    assert "alter @istep_g[dc] = -2.000000e-05" in balun and 'echo "stepgain g_base $&gain"' in balun
    assert any(line.startswith("echo \"op xdut.xcore.x3 ") for line in balun)
    assert not any(line.startswith("echo \"op xdut.xcore.x0 ") for line in balun)

    feed = bench.block_deck("input", "/run/header.spice", netlist, wrapper, "/run/reference.spice", transistors,
                            {"gp": 1e-5}, 1.2, load=3e-13).splitlines()
    assert "cbalun xdut.lpb 0 3.000000e-13" in feed
    assert "alter @vlg[dc] = 1.2" in feed
    assert any(line.startswith("echo \"oplow xdut.xcore.x29 ") for line in feed)


def test_sensitivity_is_read_on_the_settling_side():
    # GP moved up by 20 mV gains 0.05 dB, GCN moved down by 20 mV loses 0.5 dB
    log = "stepgain gp_base 2.0\nstepgain gp_moved 2.05\nstepgain gcn_moved 1.5\nstepgain gcn_base 2.0\n"
    found = bench.sensitivities(log, {"gp": 1, "gcn": -1})
    assert found["gp"] == pytest.approx(2.5, rel=1e-9)
    assert found["gcn"] == pytest.approx(25.0, rel=1e-9)
    assert bench.sensitivities(log, {"gcn": 1})["gcn"] == pytest.approx(-25.0, rel=1e-9)
    with pytest.raises(ModelError, match="no gain printed for gsn_moved"):
        bench.sensitivities(log, {"gsn": -1})
    with pytest.raises(ModelError, match="no gain printed for g_base"):
        bench.sensitivities("stepgain g_moved 2.05\n", {"g": -1})
    with pytest.raises(ModelError, match="cannot read"):
        bench.sensitivities("stepgain g_moved 2.0\nstepgain g_base low\n", {"g": -1})


# Mapping the block figures into the model

def test_gate_capacitances_land_on_their_own_ends():
    # Cgs of 1 fF and Cgd of 3 fF on each of MN1's two fingers, the second drawn source first
    _, transistors, _ = case_netlist()
    printed = {}
    for device in transistors:
        figures = dict.fromkeys(bench.FIGURES, 0.0)
        figures.update(ids=1e-3, gm=0.01, gds=1e-3, cgs=1e-15, cgd=3e-15)
        printed[device[0]] = [figures[name] for name in bench.FIGURES]
    table = {}
    bench.collect(transistors, printed, LEVELS, table)
    mn1 = [device for device in transistors if device[3] == "lgb"]
    assert len(mn1) == 2
    assert bench.between(table, "lgb", "lfb") * 1e15 == pytest.approx(6.0, rel=1e-9)
    assert bench.between(table, "lgb", "vss") * 1e15 == pytest.approx(2.0, rel=1e-9)


def test_block_figures_map_onto_the_model():
    roles, values, lines, spectra = block_values()
    roles["msn"].update(cdg=5e-15, cgd=2e-15, sid=3e-22, sfl=4e-13)
    roles["mcn"].update(cdg=7e-15, cgd=1e-15)
    roles["mn1"].update(sid=1e-22, sfl=2e-13)
    roles["mtp"]["gds"], roles["mtn"]["gds"], roles["msh"]["gds"] = 0.004, 0.001, 0.1
    table = {}
    for first, second, femtofarads in [("g", "sc", 1), ("g", "bp", 2), ("g", "bn", 3), ("bp", "sc", 4),
                                       ("lgb", "step_fl", 5), ("step_fl", "lfb", 6), ("step_fl", "vss", 7),
                                       ("step_sh", "step_shb", 8), ("step_shb", "vss", 9)]:
        bench.add(table, first, second, femtofarads * 1e-15)
    built = bench.build_model(roles, values, lines, spectra, table, 300.0)

    cs, follower = built.common_source, built.follower
    assert (cs.c_gs * 1e15, cs.c_gd * 1e15, cs.c_ds * 1e15) == (
        pytest.approx(1, rel=1e-9), pytest.approx(2, rel=1e-9), pytest.approx(4, rel=1e-9))
    assert follower.c_gs * 1e15 == pytest.approx(3, rel=1e-9)
    assert follower.sink.c_m * 1e15 == pytest.approx(3, rel=1e-9)
    assert cs.sink.c_m * 1e15 == pytest.approx(6, rel=1e-9)
    assert (follower.sink.noise.white * 1e22, follower.sink.noise.flicker * 1e13) == (
        pytest.approx(3, rel=1e-9), pytest.approx(4, rel=1e-9))
    assert (built.stage.noise_n.white * 1e22, built.stage.noise_n.flicker * 1e13) == (
        pytest.approx(1, rel=1e-9), pytest.approx(2, rel=1e-9))
    assert (built.stage.gm_n, cs.gm, follower.gm) == (roles["mn1"]["gm"], roles["mcs"]["gm"], roles["msf"]["gm"])
    assert cs.sink.gm == roles["mcn"]["gm"] and follower.sink.gds == roles["msn"]["gds"]

    step = built.stage.step
    assert step.r_branch == values[("rfl", "r")] and step.r_shunt == values[("rsh", "r")]
    assert step.g_switch == pytest.approx(0.005, rel=1e-9)
    assert step.g_shunt_switch == pytest.approx(0.1, rel=1e-9)
    assert step.c_branch * 1e15 == pytest.approx(values[("cfl", "c")] * 1e15 + 5, rel=1e-9)
    assert step.c_switch * 1e15 == pytest.approx(6, rel=1e-9)
    assert step.c_branch_node * 1e15 == pytest.approx(7 + values[("rfl", "c")] * 1e15 / 2, rel=1e-9)
    assert step.c_shunt * 1e15 == pytest.approx(values[("csh", "c")] * 1e15 + 8, rel=1e-9)
    assert step.c_shunt_switch * 1e15 == pytest.approx(9, rel=1e-9)
    assert built.stage.feed.line_noise == spectra["vbp"]
    assert built.coupling.feed.r == values[("rb", "r")] and built.coupling.feed.r_line == lines["vbg"]


def test_wakeup_takes_each_gate_from_its_block():
    roles, values, lines, _ = block_values()
    for role in ("mbp1", "mbn2", "mbn", "mnp", "mnl", "mpg"):
        roles[role].update(ids=1e-4, gds=1e-3)
    table = {}
    for net, femtofarads in [("g", 100), ("gsn", 200), ("vbn", 300), ("pd", 10)]:
        bench.add(table, net, "vss", femtofarads * 1e-15)
    active = {"xdut.xcore.g": 0.8, "xdut.xcore.gp": 0.45, "xdut.xcore.gsn": 0.34, "xdut.xcore.gcn": 0.34,
              "vbn": 0.34, "vbp": 0.6, "vbg": 1.0, "xdut.xbias.leg": 0.7}
    down = {"xdut.xcore.g": 0.0, "xdut.xcore.gp": 1.2, "xdut.xcore.gsn": 0.0, "xdut.xcore.gcn": 0.0,
            "vbn": 0.0, "vbp": 1.2, "vbg": 0.0, "xdut.xbias.leg": 1.2}
    sensitivity = {"gp": -1.0, "g": 2.0, "gsn": 3.0, "gcn": 25.0}
    wakeup = bench.build_wakeup(roles, values, lines, table, active, down, sensitivity)
    g = wakeup.feeds["g"]
    assert g.step == pytest.approx(0.8, rel=1e-9)
    assert wakeup.feeds["gp"].step == pytest.approx(0.75, rel=1e-9)
    assert g.sensitivity == 2.0 and wakeup.feeds["gcn"].sensitivity == 25.0
    assert g.r_feed == values[("rb", "r")] + lines["vbg"]
    assert (g.line, g.waits, wakeup.feeds["gcn"].line) == ("vbg", ["vbn", "vbg"], "vbn")
    assert g.c_gate * 1e15 == pytest.approx(100 + values[("cb", "c")] * 1e15, rel=1e-9)
    assert wakeup.feeds["gsn"].c_gate * 1e15 == pytest.approx(200, rel=1e-9)
    assert wakeup.lines["vbn"] == [(pytest.approx(300e-15 * 0.34, rel=1e-9), 1e-4)]
    assert wakeup.buffer_stages[0] == (500.0, pytest.approx(10e-15, rel=1e-9))

    # GP read from above must power down above
    down["xdut.xcore.gp"] = 0.2
    with pytest.raises(ModelError, match="gp does not power down on the side"):
        bench.build_wakeup(roles, values, lines, table, active, down, sensitivity)
