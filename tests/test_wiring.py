import pytest

klayout_db = pytest.importorskip("klayout.db")

from binbal import wiring  # noqa: E402

DBU = 0.001


def write_gds(path, boxes, labels):
    """boxes: (layer, datatype, x0, y0, x1, y1) in um; labels: (layer, text, x, y)."""
    layout = klayout_db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("strap")
    for layer, datatype, x0, y0, x1, y1 in boxes:
        box = klayout_db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))
        top.shapes(layout.layer(layer, datatype)).insert(box)
    for layer, text, x, y in labels:
        top.shapes(layout.layer(layer, 25)).insert(klayout_db.Text(text, round(x / DBU), round(y / DBU)))
    layout.write(str(path))
    return str(path)


def strap(tmp_path, name, width, length=20.0, y=0.0):
    return [(10, 0, 0.0, y, length, y + width)], [(10, name, 0.1, y + width / 2)]


def fed(path, feeds):
    """A bench with current (A) fed into the far end of each named strap."""
    bench = wiring.Bench(wiring.Wiring(path))
    for name, x, y, current in feeds:
        net = bench.wiring.nets[name]
        bench.inject(name, net.find("Metal2", x, y), current)
    return bench


def test_strap_at_half_the_limit(tmp_path):
    boxes, labels = strap(tmp_path, "S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    bench = fed(path, [("S", 19.9, 0.5, 1e-3)])
    ratio, current, kind, layer, place, net = max(bench.densities())
    # 1 mA in 1 um of Metal2 against 2 mA/um
    assert (ratio, current, kind, layer, net) == (pytest.approx(0.5, rel=1e-6), pytest.approx(1.0, rel=1e-6),
                                                  "wire", "Metal2", "S")


def test_half_width_doubles_the_ratio(tmp_path):
    boxes, labels = strap(tmp_path, "S", 0.5)
    path = write_gds(tmp_path / "narrow.gds", boxes, labels)
    bench = fed(path, [("S", 19.9, 0.25, 1e-3)])
    assert max(bench.densities())[0] == pytest.approx(1.0, rel=1e-6)


def test_strap_resistance_from_the_sheet(tmp_path):
    boxes, labels = strap(tmp_path, "S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    net = wiring.Wiring(path).nets["S"]
    first, last = net.find("Metal2", 0.5, 0.5), net.find("Metal2", 19.5, 0.5)
    # tile centres 18 um apart, 88 mohm/sq
    assert net.resistance([(first, last)])[0] == pytest.approx(0.088 * 18, rel=1e-6)


def test_worst_strap_in_either_order(tmp_path):
    for order in ((("W", 2.0), ("N", 1.0)), (("N", 1.0), ("W", 2.0))):
        boxes, labels = [], []
        for index, (net, width) in enumerate(order):
            more_boxes, more_labels = strap(tmp_path, net, width, y=10.0 * index)
            boxes += more_boxes
            labels += more_labels
        path = write_gds(tmp_path / f"two_{order[0][0]}.gds", boxes, labels)
        feeds = [(net, 19.9, 10.0 * index + width / 2, 1e-3) for index, (net, width) in enumerate(order)]
        worst = max(fed(path, feeds).densities())
        assert (worst[5], worst[0]) == ("N", pytest.approx(0.5, rel=1e-6))


def test_via_array_shares_the_current(tmp_path):
    boxes = [(8, 0, 0.0, 0.0, 3.0, 3.0), (10, 0, 0.0, 0.0, 3.0, 3.0)]
    for x in (1.0, 1.5):
        for y in (1.0, 1.5):
            boxes.append((19, 0, x, y, x + 0.19, y + 0.19))
    path = write_gds(tmp_path / "vias.gds", boxes, [(8, "V", 0.2, 0.2)])
    bench = wiring.Bench(wiring.Wiring(path))
    net = bench.wiring.nets["V"]
    bench.inject("V", net.find("Metal2", 1.5, 1.5), 1e-3)
    cuts = [item for item in bench.densities() if item[2] == "cut"]
    # four cuts of 0.4 mA each carry 0.25 mA
    assert len(cuts) == 4
    assert max(cuts)[0] == pytest.approx(0.25 / 0.4, rel=1e-6)
    assert net.resistance([(net.find("Metal1", 1.5, 1.5), net.find("Metal2", 1.5, 1.5))])[0] == \
        pytest.approx(9.0 / 4, rel=1e-6)


def test_fingers_drawn_either_way_add_up():
    devices = [("xdut.xcore.x1", "sg13_lv_nmos", "xdut.lfb", "xdut.lgb", "0"),
               ("xdut.xcore.x2", "sg13_lv_nmos", "0", "xdut.lgb", "xdut.lfb")]
    log = "current xdut.xcore.x1 1.0e-4 0.6 0\ncurrent xdut.xcore.x2 3.0e-4 0 0.6\n"
    currents = wiring.op_currents(log, devices)
    # both from LFB down to VSS
    assert list(currents) == [("lgb", ("lfb", "vss"))]
    assert currents[("lgb", ("lfb", "vss"))] * 1e6 == pytest.approx(400.0, rel=1e-9)


def test_garbled_current_fails():
    devices = [("xdut.xcore.x1", "sg13_lv_nmos", "xdut.lfb", "xdut.lgb", "0")]
    with pytest.raises(wiring.WiringError):
        wiring.op_currents("current xdut.xcore.x1 nan? 0.6 0\n", devices)
    with pytest.raises(wiring.WiringError):
        wiring.op_currents("", devices)


def test_core_nodes_follow_the_bench():
    template = "* op\nxdut rfin outp outn vcm pd iref vdd 0 binbal\n"
    wrapper = (".subckt binbal RFIN OUTP OUTN VCM PD IREF VDD VSS\n"
               "xcore RFIN LGA OUTP VSS binbal_core\n.ends binbal\n")
    assert wiring.core_nodes(template, wrapper) == ["rfin", "xdut.lga", "outp", "0"]


@pytest.mark.parametrize("content", [None, b"not a layout at all"])
def test_missing_or_garbled_layout_fails(tmp_path, monkeypatch, capsys, content):
    path = tmp_path / "core.gds"
    if content is not None:
        path.write_bytes(content)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    assert wiring.main(["--gds", str(path)]) != 0
    output = capsys.readouterr().out
    assert "em_ratio_max" not in output and "signal_r_max_ohm" not in output


def test_port_nodes_take_their_port_names():
    devices = [("xdut.xcore.x1", "sg13_lv_nmos", "xdut.lfb_core", "xdut.lgb_core", "0")]
    log = "current xdut.xcore.x1 2.0e-4 0.6 0\n"
    names = {"xdut.lfb_core": "lfb", "xdut.lgb_core": "lgb"}
    currents = wiring.op_currents(log, devices, names)
    assert list(currents) == [("lgb", ("lfb", "vss"))]
    assert currents[("lgb", ("lfb", "vss"))] * 1e6 == pytest.approx(200.0, rel=1e-9)
    # without the names the wrapper's suffix would stand for both nets
    assert list(wiring.op_currents(log, devices)) == [("core", ("core", "vss"))]


def layered_load():
    """BP drains into BPD and BPD into the VDD port, as RDP and RD do; every net labelled."""
    from types import SimpleNamespace
    return SimpleNamespace(nets={"BP": None, "BPD": None, "VDD": None},
                           labels=[("Metal3", "BP", 0, 0), ("Metal2", "BPD", 0, 0), ("TopMetal1", "VDD", 0, 0)],
                           resistors=[dict(ends=[("BP", 1), ("BPD", 2)]), dict(ends=[("BPD", 3), ("VDD", 4)])])


def test_resistor_chain_carries_the_inner_balance_to_the_port():
    bench = wiring.Bench(layered_load(), ports=["VDD", "VSS"])
    bench.inject("BP", 0, 3e-3)
    bench.feed_resistors()
    found = {net: {node: value * 1e3 for node, value in nodes.items()} for net, nodes in bench.injections.items()}
    assert found["BP"] == {0: pytest.approx(3.0), 1: pytest.approx(-3.0)}
    assert found["BPD"] == {2: pytest.approx(3.0), 3: pytest.approx(-3.0)}
    assert found["VDD"] == {4: pytest.approx(3.0)}


def test_labels_alone_stop_the_chain():
    bench = wiring.Bench(layered_load())
    bench.inject("BP", 0, 3e-3)
    bench.feed_resistors()
    assert bench.injections["BPD"] == {} and bench.injections["VDD"] == {}
