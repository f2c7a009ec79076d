"""The model's reading of the route estimates, series L included."""

from pathlib import Path

import pytest

from binbal import headroom
from binbal import model_bench as bench

ROOT = Path(__file__).resolve().parents[1]


def test_route_with_inductance_counts_as_one_net():
    # LGB_CORE -R- W_LGB -L- LGB, the L dropped by the reader as in the bench
    instances = [("xdut.xclgb", "cparasitic", ["xdut.lgb_core", "xdut.vss"], ["c=5.04f"]),
                 ("xdut.xrlgb", "rparasitic", ["xdut.lgb_core", "xdut.w_lgb"], ["r=0.33"]),
                 ("xdut.xclfb", "cparasitic", ["xdut.w_lfb", "xdut.vss"], ["c=2f"]),
                 ("xdut.xlg", "inductor_q8", ["xdut.lga", "xdut.lgb"], ["l=1.0n"])]
    table = {}
    bench.wire_loads(instances, table)
    assert bench.between(table, "lgb", "vss") * 1e15 == pytest.approx(5.04, rel=1e-9)
    assert bench.between(table, "lfb", "vss") * 1e15 == pytest.approx(2.0, rel=1e-9)
    assert bench.total(table, "core") == 0.0
    assert bench.total(table, "w") == 0.0


def test_wrapper_routes_land_on_their_nets():
    wrapper = headroom.wrapper_lines(str(ROOT / "cells" / "binbal.spice"), set(headroom.PLACES))
    instances = headroom.instances(headroom.read_subckts("\n".join(wrapper)), "binbal", "xdut", {})
    table = {}
    bench.wire_loads(instances, table)
    # LPB 106 um and LGB 55 um of 3 um TopMetal1, VBN 20 um of 1 um Metal4
    assert bench.total(table, "lpb") * 1e15 == pytest.approx(9.72, rel=1e-9)
    assert bench.total(table, "lgb") * 1e15 == pytest.approx(5.04, rel=1e-9)
    assert bench.total(table, "vbn") * 1e15 == pytest.approx(1.34, rel=1e-9)
    assert {name for pair in table for name in pair} <= {
        "lga", "lgb", "lfa", "lfb", "lpb", "outp", "outn", "vcm", "pd", "lowgain", "iref", "pdb", "vbn", "vbp", "vbg", "vss"}


def test_unnamed_capacitance_fails():
    with pytest.raises(bench.ModelError, match="no capacitance given for xdut.xclgb"):
        bench.wire_loads([("xdut.xclgb", "cparasitic", ["xdut.w_lgb", "xdut.vss"], ["r=1"])], {})
