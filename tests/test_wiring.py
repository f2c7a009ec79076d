import pytest

klayout_db = pytest.importorskip("klayout.db")

from binbal import wiring  # noqa: E402

DBU = 0.001
LAYERS = {"Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50,
          "Metal5": 67, "TopMetal1": 126, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125,
          "RES": 24, "SalBlock": 28, "PolyRes": 128, "MIM": 36, "Vmim": 129}


def write_gds(path, boxes, labels):
    """boxes: (layer, datatype, x0, y0, x1, y1) in um, or a layer name for datatype 0;
    labels: (layer, text, x, y)."""
    layout = klayout_db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("strap")
    for entry in boxes:
        if isinstance(entry[0], str):
            entry = (LAYERS[entry[0]], 0) + tuple(entry[1:])
        layer, datatype, x0, y0, x1, y1 = entry
        box = klayout_db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))
        top.shapes(layout.layer(layer, datatype)).insert(box)
    for layer, text, x, y in labels:
        if isinstance(layer, str):
            layer = LAYERS[layer]
        top.shapes(layout.layer(layer, 25)).insert(klayout_db.Text(text, round(x / DBU), round(y / DBU)))
    layout.write(str(path))
    return str(path)


def strap(name, width, length=20.0, y=0.0, layer=10):
    return [(layer, 0, 0.0, y, length, y + width)], [(layer, name, length - 0.1, y + width / 2)]


def fed(path, feeds, ports, layer="Metal2"):
    """A bench with current (A) fed into the named nets at the given points."""
    bench = wiring.Bench(wiring.Wiring(path), ports)
    for name, x, y, current in feeds:
        net = bench.wiring.nets[name]
        bench.inject(name, net.find(layer, x, y), current)
    return bench


def worst(bench, kind=None):
    items = [item for item in bench.densities() if kind is None or item[2] == kind]
    return max(items)


# metal straps, pin at the far end, fed near the first tile
@pytest.mark.parametrize("layer, number, sheet, width, current, ratio", [
    ("Metal1", 8, 0.110, 1.0, 0.5e-3, 0.5),
    ("Metal1", 8, 0.110, 0.3, 0.18e-3, 0.5),
    ("Metal2", 10, 0.088, 1.0, 1.0e-3, 0.5),
    ("Metal3", 30, 0.088, 0.25, 0.3e-3, 0.5),
    ("Metal4", 50, 0.088, 1.0, 1.0e-3, 0.5),
    ("Metal5", 67, 0.088, 1.0, 1.0e-3, 0.5),
    ("TopMetal1", 126, 0.018, 2.0, 15e-3, 0.5),
])
def test_strap_ratio_and_resistance(tmp_path, layer, number, sheet, width, current, ratio):
    boxes, labels = strap("S", width, layer=number)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    bench = fed(path, [("S", 0.1, width / 2, current)], ["S"], layer)
    found, milliamps, kind, found_layer, place, net = worst(bench)
    assert (found, milliamps, kind, found_layer, net) == (
        pytest.approx(ratio, rel=1e-6), pytest.approx(current * 1e3, rel=1e-6), "wire", layer, "S")
    net = bench.wiring.nets["S"]
    first, last = net.find(layer, 1.0, width / 2), net.find(layer, 19.0, width / 2)
    # first and last tile centres are 18 um apart
    assert net.resistance([(first, last, ())])[0] == pytest.approx(sheet * 18 / width, rel=1e-6)


def test_vertical_strap_resistance(tmp_path):
    path = write_gds(tmp_path / "riser.gds", [(10, 0, 0.0, 0.0, 1.0, 20.0)], [(10, "S", 0.5, 19.9)])
    net = wiring.Wiring(path).nets["S"]
    first, last = net.find("Metal2", 0.5, 1.0), net.find("Metal2", 0.5, 19.0)
    assert net.resistance([(first, last, ())])[0] == pytest.approx(0.088 * 18, rel=1e-6)


# sheets follow the corner temperature about 300 K, each metal with its own coefficient
@pytest.mark.parametrize("layer, number, sheet, tc1", [
    ("Metal1", 8, 0.110, 3400e-6), ("Metal3", 30, 0.088, 3500e-6), ("TopMetal1", 126, 0.018, 3700e-6)])
@pytest.mark.parametrize("temperature", [85.0, -40.0])
def test_sheet_follows_temperature(tmp_path, layer, number, sheet, tc1, temperature):
    boxes, labels = strap("S", 1.0, layer=number)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    net = wiring.Wiring(path, temperature=temperature).nets["S"]
    first, last = net.find(layer, 1.0, 0.5), net.find(layer, 19.0, 0.5)
    expected = sheet * 18 * (1 + tc1 * (temperature - 26.85))
    assert net.resistance([(first, last, ())])[0] == pytest.approx(expected, rel=1e-6)


def test_garbled_temperature_fails(tmp_path, monkeypatch, capsys):
    boxes, labels = strap("S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    assert wiring.main(["--gds", path]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert wiring.main(["--gds", path]) == 1
    assert "SIGNOFF_TEMP is not set" in capsys.readouterr().err


def test_half_width_doubles_the_ratio(tmp_path):
    boxes, labels = strap("S", 0.5)
    path = write_gds(tmp_path / "narrow.gds", boxes, labels)
    bench = fed(path, [("S", 0.1, 0.25, 1e-3)], ["S"])
    assert worst(bench)[0] == pytest.approx(1.0, rel=1e-6)


def test_ground_is_the_pin_not_the_first_node(tmp_path):
    # fed at the first tile, so a ground there would leave the strap without current
    boxes, labels = strap("S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    bench = fed(path, [("S", 0.1, 0.5, 1e-3)], ["S"])
    wires = [item for item in bench.densities() if item[2] == "wire"]
    assert len(wires) == 9
    assert min(wires)[1] == pytest.approx(1.0, rel=1e-6)


def test_worst_strap_in_either_order(tmp_path):
    for order in ((("W", 2.0), ("N", 1.0)), (("N", 1.0), ("W", 2.0))):
        boxes, labels = [], []
        for index, (net, width) in enumerate(order):
            more_boxes, more_labels = strap(net, width, y=10.0 * index)
            boxes += more_boxes
            labels += more_labels
        path = write_gds(tmp_path / f"two_{order[0][0]}.gds", boxes, labels)
        feeds = [(net, 0.1, 10.0 * index + width / 2, 1e-3) for index, (net, width) in enumerate(order)]
        found = worst(fed(path, feeds, ["W", "N"]))
        assert (found[5], found[0]) == ("N", pytest.approx(0.5, rel=1e-6))


# via arrays
def via_array(layer, lower, upper, side, positions, repeat=1):
    boxes = [(lower, 0.0, 0.0, 3.0, 3.0), (upper, 0.0, 0.0, 3.0, 3.0)]
    for _ in range(repeat):
        boxes += [(layer, x, y, x + side, y + side) for x, y in positions]
    return boxes


QUAD = [(0.5, 0.5), (0.5, 1.5), (1.5, 0.5), (1.5, 1.5)]


@pytest.mark.parametrize("layer, lower, upper, side, ohms, limit", [
    ("Via1", "Metal1", "Metal2", 0.19, 9.0, 0.4),
    ("Via2", "Metal2", "Metal3", 0.19, 9.0, 0.4),
    ("Via3", "Metal3", "Metal4", 0.19, 9.0, 0.4),
    ("Via4", "Metal4", "Metal5", 0.19, 9.0, 0.4),
    ("TopVia1", "Metal5", "TopMetal1", 0.42, 2.2, 1.4),
])
def test_via_array_shares_the_current(tmp_path, layer, lower, upper, side, ohms, limit):
    path = write_gds(tmp_path / "vias.gds", via_array(layer, lower, upper, side, QUAD), [(lower, "V", 0.2, 0.2)])
    bench = fed(path, [("V", 2.5, 2.5, 1e-3)], ["V"], upper)
    cuts = [item for item in bench.densities() if item[2] == "cut"]
    # four cuts carry a quarter each
    assert len(cuts) == 4
    assert max(cuts)[0] == pytest.approx(0.25 / limit, rel=1e-6)
    net = bench.wiring.nets["V"]
    pair = (net.find(lower, 1.5, 1.5), net.find(upper, 1.5, 1.5), ())
    assert net.resistance([pair])[0] == pytest.approx(ohms / 4, rel=1e-6)


def test_duplicate_cuts_count_once(tmp_path):
    path = write_gds(tmp_path / "twice.gds", via_array("Via2", "Metal2", "Metal3", 0.19, QUAD, repeat=2),
                     [("Metal2", "V", 0.2, 0.2)])
    bench = fed(path, [("V", 2.5, 2.5, 1e-3)], ["V"], "Metal3")
    cuts = [item for item in bench.densities() if item[2] == "cut"]
    assert len(cuts) == 4
    assert max(cuts)[0] == pytest.approx(0.25 / 0.4, rel=1e-6)
    net = bench.wiring.nets["V"]
    pair = (net.find("Metal2", 1.5, 1.5), net.find("Metal3", 1.5, 1.5), ())
    assert net.resistance([pair])[0] == pytest.approx(9.0 / 4, rel=1e-6)


def test_overlapping_cuts_merge_by_area(tmp_path):
    # a fifth cut half over the first makes it one cut of 1.5 times the area
    boxes = via_array("Via1", "Metal1", "Metal2", 0.19, QUAD) + [("Via1", 0.5, 0.595, 0.69, 0.785)]
    path = write_gds(tmp_path / "overlap.gds", boxes, [("Metal1", "V", 0.2, 0.2)])
    bench = fed(path, [("V", 2.5, 2.5, 1e-3)], ["V"])
    cuts = [item for item in bench.densities() if item[2] == "cut"]
    assert len(cuts) == 4
    assert max(cuts)[0] == pytest.approx(1.0 / 4.5 / 0.4, rel=1e-6)
    net = bench.wiring.nets["V"]
    pair = (net.find("Metal1", 1.5, 1.5), net.find("Metal2", 1.5, 1.5), ())
    assert net.resistance([pair])[0] == pytest.approx(9.0 / 4.5, rel=1e-6)


def test_worst_cut_table_takes_the_kit_maximum(tmp_path):
    path = write_gds(tmp_path / "vias.gds", via_array("Via3", "Metal3", "Metal4", 0.19, QUAD),
                     [("Metal3", "V", 0.2, 0.2)])
    net = wiring.Wiring(path, wiring.CUT_OHMS_MAX).nets["V"]
    pair = (net.find("Metal3", 1.5, 1.5), net.find("Metal4", 1.5, 1.5), ())
    assert net.resistance([pair])[0] == pytest.approx(20.0 / 4, rel=1e-6)
    assert wiring.CUT_OHMS_MAX == {"Cont_active": 22.0, "Cont_poly": 20.0, "Via1": 20.0, "Via2": 20.0,
                                   "Via3": 20.0, "Via4": 20.0, "TopVia1": 4.0}


# contacts to diffusion and to poly
def contacted(tmp_path, repeat=1):
    """Net D: a 2 x 2 um diffusion under four contacts; net P: a poly pad under two."""
    boxes = [("Activ", 0.0, 0.0, 2.0, 2.0), ("Metal1", 0.0, 0.0, 2.0, 2.0),
             ("GatPoly", 10.0, 0.0, 12.0, 2.0), ("Metal1", 10.0, 0.0, 12.0, 2.0)]
    boxes += [("Cont", x, y, x + 0.16, y + 0.16) for x, y in QUAD] * repeat
    boxes += [("Cont", 10.5, 0.9, 10.66, 1.06), ("Cont", 11.5, 0.9, 11.66, 1.06)]
    return write_gds(tmp_path / "contacts.gds", boxes, [("Metal1", "D", 1.0, 1.9), ("Metal1", "P", 11.0, 1.9)])


# the specification gives the cuts no temperature coefficient, so a hot corner keeps them
@pytest.mark.parametrize("temperature", [26.85, 85.0])
@pytest.mark.parametrize("table, active, poly", [(None, 17.0, 15.0), (wiring.CUT_OHMS_MAX, 22.0, 20.0)])
def test_contact_resistance(tmp_path, table, active, poly, temperature):
    layout = wiring.Wiring(contacted(tmp_path), table, temperature)
    diffusion, pad = layout.nets["D"], layout.nets["P"]
    pair = (diffusion.terminal_at("diffusion", 1.0, 1.0), diffusion.find("Metal1", 1.0, 1.0), ())
    assert diffusion.resistance([pair])[0] == pytest.approx(active / 4, rel=1e-6)
    pair = (pad.terminal_at("gate", 11.0, 1.0), pad.find("Metal1", 11.0, 1.0), ())
    assert pad.resistance([pair])[0] == pytest.approx(poly / 2, rel=1e-6)


@pytest.mark.parametrize("repeat", [1, 2])
def test_contact_current_against_the_limit(tmp_path, repeat):
    bench = wiring.Bench(wiring.Wiring(contacted(tmp_path, repeat)), ["D", "P"])
    net = bench.wiring.nets["D"]
    bench.inject("D", net.terminal_at("diffusion", 1.0, 1.0), 0.6e-3)
    cuts = [item for item in bench.densities() if item[2] == "cut"]
    # 0.15 mA in each contact against 0.3 mA
    assert len(cuts) == 4
    assert max(cuts)[:4] == (pytest.approx(0.5, rel=1e-6), pytest.approx(0.15, rel=1e-6), "cut", "Cont")


def test_contact_on_no_terminal_fails(tmp_path):
    boxes = [("Metal1", 0.0, 0.0, 2.0, 2.0), ("Cont", 0.5, 0.5, 0.66, 0.66)]
    path = write_gds(tmp_path / "floating.gds", boxes, [("Metal1", "D", 1.0, 1.0)])
    with pytest.raises(wiring.WiringError, match="lands on no diffusion"):
        wiring.Wiring(path)


# resistors: inner net A fed on its metal, port B takes the current at its pin
def resistor(tmp_path, kind, width=2.0, strips=1):
    marker = "RES" if kind == "rsil" else "SalBlock"
    boxes = []
    for x in [4.0 * strip for strip in range(strips)]:
        boxes += [("PolyRes", x, 1.0, x + width, 5.0), (marker, x, 1.0, x + width, 5.0),
                  ("GatPoly", x, 0.5, x + width, 1.0), ("GatPoly", x, 5.0, x + width, 5.5),
                  ("Cont", x + 0.2, 0.67, x + width - 0.2, 0.83), ("Cont", x + 0.2, 5.17, x + width - 0.2, 5.33)]
    right = 4.0 * (strips - 1) + width + 1.0
    boxes += [("Metal1", -1.0, -2.0, right, 1.0), ("Metal1", -1.0, 5.0, right, 8.0)]
    labels = [("Metal1", "A", -0.9, -1.9), ("Metal1", "B", -0.9, 7.9)]
    path = write_gds(tmp_path / f"{kind}.gds", boxes, labels)
    bench = wiring.Bench(wiring.Wiring(path), ["B"])
    net = bench.wiring.nets["A"]
    return bench, net.find("Metal1", -0.9, -1.9)


def test_rsil_head_contacts_at_the_contact_limit(tmp_path):
    bench, node = resistor(tmp_path, "rsil")
    bench.inject("A", node, 1e-3)
    bench.feed_resistors()
    items = bench.densities()
    # a 1.6 um contact bar is ten contacts, 3 mA
    heads = [item for item in items if item[3] == "Cont"]
    assert sorted(item[5] for item in heads) == ["A", "B"]
    for item in heads:
        assert (item[0], item[1]) == (pytest.approx(1 / 3, rel=1e-6), pytest.approx(1.0, rel=1e-6))
    assert not [item for item in items if item[2] == "body"]
    assert bench.wiring.resistors[0]["kind"] == "rsil"
    # the head contacts belong to the resistor's model
    net = bench.wiring.nets["A"]
    head = [index for name, index in bench.wiring.resistors[0]["ends"] if name == "A"][0]
    assert net.resistance([(head, net.find("Metal1", 1.0, 0.75), ())])[0] < 1e-3


def test_rppd_body_at_its_own_limit(tmp_path):
    bench, node = resistor(tmp_path, "rppd", width=2.0)
    bench.inject("A", node, 1.2e-3)
    bench.feed_resistors()
    bodies = [item for item in bench.densities() if item[2] == "body"]
    # 1.2 mA in 2 um of rppd against 1.2 mA/um
    assert len(bodies) == 1
    assert bodies[0][:4] == (pytest.approx(0.5, rel=1e-6), pytest.approx(1.2, rel=1e-6), "body", "rppd")
    assert worst(bench) == bodies[0]


def test_parallel_rppd_strips_share_the_current(tmp_path):
    bench, node = resistor(tmp_path, "rppd", width=2.0, strips=2)
    bench.inject("A", node, 1.2e-3)
    bench.feed_resistors()
    bodies = [item for item in bench.densities() if item[2] == "body"]
    assert len(bodies) == 2
    for body in bodies:
        assert body[:2] == (pytest.approx(0.25, rel=1e-6), pytest.approx(0.6, rel=1e-6))


def test_resistor_without_a_marker_fails(tmp_path):
    boxes = [("PolyRes", 0.0, 1.0, 2.0, 5.0), ("GatPoly", 0.0, 0.5, 2.0, 1.0), ("GatPoly", 0.0, 5.0, 2.0, 5.5)]
    path = write_gds(tmp_path / "bare.gds", boxes, [])
    with pytest.raises(wiring.WiringError, match="neither rsil nor rppd"):
        wiring.Wiring(path)


# current left over
def test_leftover_on_a_labelled_inner_net_fails(tmp_path):
    boxes, labels = strap("S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    bench = fed(path, [("S", 0.1, 0.5, 1e-3)], ["VDD", "VSS"])
    with pytest.raises(wiring.WiringError, match="S has 1.000 mA left over"):
        bench.densities()


def test_leakage_alone_on_an_inner_net_is_not_balanced(tmp_path):
    # 0.4 uA in and 0.3 uA out, as an inverter output that also feeds gate leakage
    boxes, labels = strap("S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    bench = fed(path, [("S", 0.1, 0.5, 0.4e-6), ("S", 19.9, 0.5, -0.3e-6)], ["VDD", "VSS"])
    assert worst(bench)[0] < 1e-3


def test_microampere_left_over_fails(tmp_path):
    # just above the leakage floor, the balance is held again
    boxes, labels = strap("S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    bench = fed(path, [("S", 0.1, 0.5, 2e-6), ("S", 19.9, 0.5, -1e-6)], ["VDD", "VSS"])
    with pytest.raises(wiring.WiringError, match="S has 0.001 mA left over"):
        bench.densities()


def test_balanced_inner_net_passes(tmp_path):
    boxes, labels = strap("S", 1.0)
    path = write_gds(tmp_path / "strap.gds", boxes, labels)
    bench = fed(path, [("S", 0.1, 0.5, 1e-3), ("S", 19.9, 0.5, -1e-3)], ["VDD", "VSS"])
    assert worst(bench)[0] == pytest.approx(0.5, rel=1e-6)


def test_leftover_on_an_island_of_a_port_fails(tmp_path):
    # two straps of one name: only the island with the pin may take current
    boxes = [(10, 0, 0.0, 0.0, 20.0, 1.0), (10, 0, 0.0, 10.0, 20.0, 11.0)]
    labels = [(10, "S", 19.9, 0.5), (10, "S", 19.9, 10.5)]
    path = write_gds(tmp_path / "islands.gds", boxes, labels)
    layout = wiring.Wiring(path)
    net, pin = layout.pin("S")
    here = net.places[pin][1]
    there = 10.5 if here < 5 else 0.5
    assert fed(path, [("S", 0.1, here, 1e-3)], ["S"]).densities()
    with pytest.raises(wiring.WiringError, match="left over in its island"):
        fed(path, [("S", 0.1, there, 1e-3)], ["S"]).densities()


def test_resistance_across_islands_fails(tmp_path):
    boxes = [(10, 0, 0.0, 0.0, 20.0, 1.0), (10, 0, 0.0, 10.0, 20.0, 11.0)]
    path = write_gds(tmp_path / "islands.gds", boxes, [(10, "S", 19.9, 0.5), (10, "S", 19.9, 10.5)])
    net = wiring.Wiring(path).nets["S"]
    with pytest.raises(wiring.WiringError, match="no path"):
        net.resistance([(net.find("Metal2", 1.0, 0.5), net.find("Metal2", 1.0, 10.5), ())])


def test_port_without_its_pin_fails(tmp_path):
    path = write_gds(tmp_path / "bare.gds", [(10, 0, 0.0, 0.0, 20.0, 1.0)], [])
    layout = wiring.Wiring(path)
    (name,) = layout.nets
    bench = wiring.Bench(layout, [name])
    bench.inject(name, layout.nets[name].find("Metal2", 0.1, 0.5), 1e-3)
    with pytest.raises(wiring.WiringError, match="no label"):
        bench.densities()


# transistor fingers: a 2 um finger with a vertical gate and a 1 um one with a horizontal gate
def two_fingers(tmp_path):
    boxes = [("Activ", 0.0, 0.0, 3.0, 2.0), ("GatPoly", 1.4, -0.5, 1.6, 2.5),
             ("Activ", 10.0, 0.0, 11.0, 3.0), ("GatPoly", 9.5, 1.4, 11.5, 1.6)]
    # sources left and below, drains right and above, each with one contact
    boxes += [("Cont", 0.5, 0.9, 0.66, 1.06), ("Cont", 2.3, 0.9, 2.46, 1.06),
              ("Cont", 10.4, 0.4, 10.56, 0.56), ("Cont", 10.4, 2.4, 10.56, 2.56),
              ("Cont", 1.42, 2.3, 1.58, 2.46), ("Cont", 11.3, 1.42, 11.46, 1.58)]
    boxes += [("Metal1", 0.3, -3.0, 0.9, 1.2), ("Metal1", 0.3, -3.0, 10.8, -2.4), ("Metal1", 10.2, -3.0, 10.8, 0.7),
              ("Metal1", 2.1, 0.7, 2.7, 5.0), ("Metal1", 2.1, 4.4, 10.8, 5.0), ("Metal1", 10.2, 2.2, 10.8, 5.0),
              ("Metal1", 1.3, 2.2, 1.7, 6.5), ("Metal1", 1.3, 6.0, 12.0, 6.5), ("Metal1", 11.2, 1.3, 12.0, 6.5)]
    labels = [("Metal1", "S", 5.0, -2.7), ("Metal1", "D", 5.0, 4.7), ("Metal1", "G", 5.0, 6.2)]
    return wiring.Wiring(write_gds(tmp_path / "fingers.gds", boxes, labels))


def test_finger_currents_follow_their_widths(tmp_path):
    layout = two_fingers(tmp_path)
    widths = sorted((finger["width"], finger["gate"]) for finger in layout.fingers)
    assert widths == [(pytest.approx(1.0), "G"), (pytest.approx(2.0), "G")]
    bench = wiring.Bench(layout, ["S", "D"])
    bench.feed_transistors({wiring.role("g", "d", "s"): 3e-3})
    drains = layout.nets["D"]
    wide = drains.terminal_at("diffusion", 2.5, 1.0)
    narrow = drains.terminal_at("diffusion", 10.5, 2.5)
    # from D into the channel, so D gives out current
    assert bench.injections["D"][wide] * 1e3 == pytest.approx(-2.0, rel=1e-9)
    assert bench.injections["D"][narrow] * 1e3 == pytest.approx(-1.0, rel=1e-9)
    sources = layout.nets["S"]
    assert bench.injections["S"][sources.terminal_at("diffusion", 0.5, 1.0)] * 1e3 == pytest.approx(2.0, rel=1e-9)


# signal connections
def plates(tmp_path):
    """Net S: a 60 um Metal5 track under three MIM plates, at 0-10, 20-40 and 50-60 um."""
    boxes = [("Metal5", 0.0, 0.0, 60.0, 1.0)]
    labels = [("Metal5", "S", 30.0, 0.5)]
    for name, x0, x1 in (("TA", 0.0, 10.0), ("TB", 20.0, 40.0), ("TC", 50.0, 60.0)):
        boxes += [("MIM", x0, -2.0, x1, 3.0), ("Vmim", x0 + 1.0, -1.0, x1 - 1.0, 2.0),
                  ("TopMetal1", x0 + 0.5, -1.5, x1 - 0.5, 2.5)]
        labels.append(("TopMetal1", name, x0 + 1.0, 0.5))
    return wiring.Bench(wiring.Wiring(write_gds(tmp_path / "plates.gds", boxes, labels)), ["S"])


def test_each_pair_sees_its_own_joins_only(tmp_path):
    bench = plates(tmp_path)
    signals = {"S": [("bottom", "ta", "s"), ("bottom", "tc", "s"), ("bottom", "tb", "s")]}
    found = {(first, second): ohms for ohms, net, first, second in bench.resistances(signals)}
    ends = found[("bottom plate at (5, 0)", "bottom plate at (55, 0)")]
    # the joins under each end plate reach the tile centres at 9 and 51 um, and the middle
    # plate's joins must not short its 18 um of track; each join adds 0.1 mohm
    assert ends == pytest.approx(0.088 * 42, rel=1e-4)
    assert found[("bottom plate at (5, 0)", "bottom plate at (30, 0)")] == pytest.approx(0.088 * 12, rel=1e-3)


def test_part_of_a_net_is_its_own_connection(tmp_path):
    # S/part names net S, and its terminals pair among themselves alone
    bench = plates(tmp_path)
    whole = bench.resistances({"S": [("bottom", "ta", "s"), ("bottom", "tb", "s")]})
    part = bench.resistances({"S/part": [("bottom", "ta", "s"), ("bottom", "tb", "s")]})
    assert [item[0] for item in part] == [item[0] for item in whole]
    assert part[0][1] == "S"


def test_part_of_a_missing_net_fails(tmp_path):
    bench = plates(tmp_path)
    with pytest.raises(wiring.WiringError, match="no net Q in the layout"):
        bench.resistances({"Q/part": [("bottom", "ta", "s")]})


def test_signal_terminals_on_another_net_fail(tmp_path):
    bench = plates(tmp_path)
    with pytest.raises(wiring.WiringError, match="lie on"):
        bench.resistances({"S": [("bottom", "ta", "s"), ("top", "tb", "s")]})


def test_every_signal_net_is_listed():
    # the signal path of the core, each connection with all of its terminals
    assert wiring.SIGNALS == {
        "LGB": [("pin", "lgb"), ("gate", "lgb", ("lfb", "vss")), ("head", "lgb", ("lgb", "lfa")),
                ("top", "lgb", "gp"), ("head", "lgb", ("lgb", "fl")), ("top", "lgb", "fl")],
        "LFA": [("pin", "lfa"), ("head", "lfa", ("lgb", "lfa"))],
        "GP": [("bottom", "lgb", "gp"), ("gate", "gp", ("lfb", "vdd"))],
        "LFB": [("pin", "lfb"), ("sd", "lfb", "lgb", ("lfb", "vss")), ("sd", "lfb", "gp", ("lfb", "vdd"))],
        "LFB/branch": [("pin", "lfb"), ("sd", "lfb", "lgoff", ("fl", "lfb"))],
        "LFB/shunt": [("pin", "lfb"), ("head", "lfb", ("lfb", "sh"))],
        "FL": [("sd", "fl", "lgoff", ("fl", "lfb")), ("head", "fl", ("lgb", "fl")), ("bottom", "lgb", "fl")],
        "SH": [("head", "sh", ("lfb", "sh")), ("top", "sh", "shb")],
        "SHB": [("bottom", "sh", "shb"), ("sd", "shb", "lgon", ("shb", "vss"))],
        "LPB": [("pin", "lpb"), ("head", "lpb", ("lpb", "cbt"))],
        "CBT": [("head", "cbt", ("lpb", "cbt")), ("top", "cbt", "g")],
        "G": [("bottom", "cbt", "g"), ("gate", "g", ("vdd", "bn")), ("gate", "g", ("bp", "sc"))],
        "BP": [("sd", "bp", "g", ("bp", "sc")), ("head", "bp", ("bp", "bpd")), ("bottom", "outp", "bp")],
        "BPD": [("head", "bpd", ("bpd", "vdd")), ("head", "bpd", ("bp", "bpd"))],
        "BN": [("sd", "bn", "g", ("vdd", "bn")), ("bottom", "outn", "bn")],
        "SC": [("sd", "sc", "g", ("bp", "sc")), ("head", "sc", ("sc", "sb"))],
        "SB": [("head", "sb", ("sc", "sb")), ("top", "sb", "vss")],
        "OUTP": [("pin", "outp"), ("top", "outp", "bp")],
        "OUTN": [("pin", "outn"), ("top", "outn", "bn")],
        "RFIN": [("pin", "rfin"), ("top", "rfin", "lga")],
        "LGA": [("pin", "lga"), ("bottom", "rfin", "lga")],
    }


# report
class Stub:
    def __init__(self, items, resistances):
        self.items, self.found = items, resistances

    def densities(self):
        return list(self.items)

    def resistances(self, signals):
        return list(self.found)


@pytest.mark.parametrize("reverse", [False, True])
def test_report_picks_the_worst_in_either_order(capsys, reverse):
    items = [(0.2, 1.0, "wire", "Metal2", (0.0, 0.0), "A"), (0.4, 2.0, "cut", "Via1", (1.0, 1.0), "B")]
    found = [(0.3, "A", "pin A", "head"), (0.9, "B", "pin B", "head")]
    if reverse:
        items, found = items[::-1], found[::-1]
    assert wiring.report(Stub(items, found), worst=1) == (0.4, 0.9)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["current 0.400 of the limit: B Via1 cut at (1.00, 1.00), 2.000 mA",
                     "series resistance 0.900 ohm: B, pin B to head"]


def test_report_without_current_or_connections_fails():
    with pytest.raises(wiring.WiringError, match="no current"):
        wiring.report(Stub([], [(0.3, "A", "pin A", "head")]))
    with pytest.raises(wiring.WiringError, match="no signal"):
        wiring.report(Stub([(0.2, 1.0, "wire", "Metal2", (0.0, 0.0), "A")], []))


def test_measure_prints_the_three_figures(tmp_path, capsys):
    layout = two_fingers(tmp_path)
    path = str(tmp_path / "fingers.gds")
    signals = {"D": [("pin", "d"), ("sd", "d", "g", ("d", "s"))]}
    em, ohms, cuts = wiring.measure(layout, path, ["S", "D"], {wiring.role("g", "d", "s"): 0.15e-3}, signals)
    # 0.1 mA through the wide finger's single contact against 0.3 mA
    assert em == pytest.approx(1 / 3, rel=1e-6)
    typical = max(wiring.Bench(wiring.Wiring(path), ["S", "D"]).resistances(signals))[0]
    highest = max(wiring.Bench(wiring.Wiring(path, wiring.CUT_OHMS_MAX), ["S", "D"]).resistances(signals))[0]
    # one contact to active in series, 17 ohm typical and 22 ohm at most
    assert (ohms, cuts) == (pytest.approx(typical, rel=1e-9), pytest.approx(highest, rel=1e-9))
    assert highest - typical == pytest.approx(5.0, rel=1e-3)
    assert "series resistance with every cut" in capsys.readouterr().out


# operating-point currents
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


@pytest.mark.parametrize("content, message", [(None, "no layout at"), (b"not a layout at all", "cannot read")])
def test_missing_or_garbled_layout_fails(tmp_path, monkeypatch, capsys, content, message):
    path = tmp_path / "core.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.Wiring(str(path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert wiring.main(["--gds", str(path)]) == 1
    output = capsys.readouterr()
    assert output.err.startswith(f"wiring: {message}") and str(path) in output.err
    assert "em_ratio_max" not in output.out and "signal_r" not in output.out


def test_port_nodes_take_their_port_names():
    devices = [("xdut.xcore.x1", "sg13_lv_nmos", "xdut.lfb_core", "xdut.lgb_core", "0")]
    log = "current xdut.xcore.x1 2.0e-4 0.6 0\n"
    names = {"xdut.lfb_core": "lfb", "xdut.lgb_core": "lgb"}
    currents = wiring.op_currents(log, devices, names)
    assert list(currents) == [("lgb", ("lfb", "vss"))]
    assert currents[("lgb", ("lfb", "vss"))] * 1e6 == pytest.approx(200.0, rel=1e-9)
    # without the names the wrapper's suffix would stand for both nets
    assert list(wiring.op_currents(log, devices)) == [("core", ("core", "vss"))]


# resistor chains
def layered_load():
    """BP drains into BPD and BPD into the VDD port, as RDP and RD do; every net labelled."""
    from types import SimpleNamespace
    return SimpleNamespace(nets={"BP": None, "BPD": None, "VDD": None},
                           labels=[("Metal3", "BP", 0, 0), ("Metal2", "BPD", 0, 0), ("TopMetal1", "VDD", 0, 0)],
                           resistors=[dict(ends=[("BP", 1), ("BPD", 2)]), dict(ends=[("BPD", 3), ("VDD", 4)])])


def test_resistor_chain_carries_the_inner_balance_to_the_port():
    bench = wiring.Bench(layered_load(), ["VDD", "VSS"])
    bench.inject("BP", 0, 3e-3)
    bench.feed_resistors()
    found = {net: {node: value * 1e3 for node, value in nodes.items()} for net, nodes in bench.injections.items()}
    assert found["BP"] == {0: pytest.approx(3.0), 1: pytest.approx(-3.0)}
    assert found["BPD"] == {2: pytest.approx(3.0), 3: pytest.approx(-3.0)}
    assert found["VDD"] == {4: pytest.approx(3.0)}
    assert [current * 1e3 for current in bench.body_currents] == [pytest.approx(3.0), pytest.approx(3.0)]


def test_a_port_stops_the_chain():
    bench = wiring.Bench(layered_load(), ["BPD", "VDD"])
    bench.inject("BP", 0, 3e-3)
    bench.feed_resistors()
    assert bench.injections["BPD"] == {2: pytest.approx(3e-3, abs=0)} and bench.injections["VDD"] == {}
