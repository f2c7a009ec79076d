import os

import pytest

from binbal import headroom

CASES = os.path.join(os.path.dirname(__file__), "cases", "headroom")


def devices(name):
    subckts = headroom.read_subckts(open(os.path.join(CASES, name)).read())
    found = []
    for cell, path in headroom.PLACES.items():
        ports = subckts[cell][0]
        found += headroom.transistors(subckts, cell, path, {port: port for port in ports})
    return found


def test_extracted_fingers_keep_their_own_names():
    found = devices("extracted.spice")
    assert [device[0] for device in found] == [
        "xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2", "xdut.xcore.x3",
        "xdut.xbias.xmpg", "xdut.xbias.xmclg"]
    assert found[1] == ("xdut.xcore.x1", "sg13_lv_nmos", "vss", "xdut.xcore.gsn", "outn")
    assert found[4] == ("xdut.xbias.xmpg", "sg13_lv_pmos", "vbg", "xdut.xbias.leg", "vdd")


def test_switches_are_left_out():
    kept = [device[0] for device in headroom.saturated(devices("extracted.spice"))]
    assert kept == ["xdut.xcore.x0", "xdut.xcore.x1", "xdut.xcore.x2", "xdut.xbias.xmpg"]


def test_schematic_hierarchy_is_followed():
    found = devices("schematic.spice")
    assert found[0] == ("xdut.xcore.xinput.xmn1", "sg13_lv_nmos", "lfb", "lgb", "vss")
    kept = [device[0] for device in headroom.saturated(found)]
    assert kept == ["xdut.xcore.xinput.xmn1"]


def test_fingers_of_one_device_share_a_role():
    first, second = devices("extracted.spice")[:2]
    assert headroom.role(first) == headroom.role(second) == "nmos gate gsn between outn and vss"


def test_margins_take_magnitudes_for_both_types():
    found = headroom.saturated(devices("extracted.spice"))
    log = "\n".join([
        "device xdut.xcore.x0 0.30 0.12",
        "device xdut.xcore.x1 0.28 0.12",
        "device xdut.xcore.x2 0.53 0.32",
        "device xdut.xbias.xmpg -0.20 -0.14",
    ])
    figures = headroom.margins(log, found)
    assert figures["xdut.xcore.x0"] == pytest.approx(180.0)
    assert figures["xdut.xcore.x2"] == pytest.approx(210.0)
    assert figures["xdut.xbias.xmpg"] == pytest.approx(60.0)


@pytest.mark.parametrize("first, second", [(0.30, 0.25), (0.25, 0.30)])
def test_least_margin_in_either_order(first, second):
    found = headroom.saturated(devices("extracted.spice"))[:2]
    log = f"device xdut.xcore.x0 {first} 0.1\ndevice xdut.xcore.x1 {second} 0.1\n"
    assert min(headroom.margins(log, found).values()) == pytest.approx(150.0)


def test_missing_device_fails():
    found = headroom.saturated(devices("extracted.spice"))
    with pytest.raises(headroom.HeadroomError, match="no margin printed for 3 devices"):
        headroom.margins("device xdut.xcore.x0 0.3 0.1\n", found)


def test_garbled_line_fails():
    found = headroom.saturated(devices("extracted.spice"))[:1]
    with pytest.raises(headroom.HeadroomError, match="cannot read"):
        headroom.margins("device xdut.xcore.x0 0.3 nan?\n", found)


def test_missing_subcircuit_fails():
    with pytest.raises(headroom.HeadroomError, match="no subcircuit binbal_core"):
        headroom.transistors({}, "binbal_core", "xdut.xcore", {})


def test_deck_replaces_the_include_and_the_control_block():
    template = ("* binbal op: levels\n.include cells/binbal.spice\nxdut a b binbal\n"
                ".control\nop\necho hello\n.endc\n.end\n")
    found = headroom.saturated(devices("extracted.spice"))[:1]
    text = headroom.deck(template, "/run/header.spice", "/run/cells.spice", [".subckt binbal a b", ".ends"],
                         found)
    lines = text.splitlines()
    assert lines[:5] == ["* binbal op: levels", ".include /run/header.spice", ".include /run/cells.spice",
                         ".subckt binbal a b", ".ends"]
    assert "echo hello" not in text
    assert ".include cells/binbal.spice" not in text
    assert 'echo "device xdut.xcore.x0 $&@n.xdut.xcore.x0.nsg13_lv_nmos[vds] ' \
           '$&@n.xdut.xcore.x0.nsg13_lv_nmos[vdss]"' in lines
    assert lines[-1] == ".end"


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert headroom.main([]) == 1
    assert "is not set" in capsys.readouterr().err
