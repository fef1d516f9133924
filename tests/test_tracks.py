import pytest

from iglatchslice import GeneratorError
from iglatchslice.placement import Finger, Placed, Placement
from iglatchslice.tracks import assign, gate_key, poly_groups, region_key


def finger(kind, gate, drain, source, index=0):
    return Placed(Finger("M%s%s%d" % (kind[0], gate, index), 0, kind, gate, drain, source, 84),
                  False)


def inverter_pair():
    """Two inverters side by side: A drives X, B drives Y."""
    p = [finger("pfet", "A", "X", "VPWR"), finger("pfet", "B", "Y", "VPWR")]
    n = [finger("nfet", "A", "X", "VGND"), finger("nfet", "B", "Y", "VGND")]
    p[1] = Placed(p[1].finger, True)
    n[1] = Placed(n[1].finger, True)
    return Placement("pair", ["A", "B"], p, n, 2, 0)


def test_groups_are_runs_of_one_gate_net():
    placement = Placement("t", ["A", "A", "B", "A"], [None] * 4, [None] * 4, 0, 0)
    assert [(g.net, g.first, g.last) for g in poly_groups(placement)] == [
        ("A", 0, 1), ("B", 2, 2), ("A", 3, 3)]


def test_pads_keep_off_crossing_strips():
    routing = assign(inverter_pair(), {"A", "B", "X", "Y"})
    assert routing.crossings == {region_key(0): "X", region_key(2): "Y"}
    pads = {g.net: g.pad for g in routing.groups}
    assert set(pads.values()).isdisjoint(routing.crossings)
    assert pads["A"] in (gate_key(0), region_key(1))


def test_split_gate_net_without_room_asks_for_met1():
    # A on columns 0 and 2 must join its two pads over B's pad
    p = [finger("pfet", g, "Z", "VPWR", i) for i, g in enumerate("ABA")]
    n = [None] * 3
    placement = Placement("split", ["A", "B", "A"], p, n, 0, 0)
    with pytest.raises(GeneratorError, match="split / tracks / CP-SAT.*met1"):
        assign(placement, {"A", "B", "Z"})


def test_supply_in_the_wrong_row_fails():
    p = [finger("pfet", "A", "Y", "VGND")]
    n = [finger("nfet", "A", "Y", "VGND")]
    placement = Placement("bad", ["A"], p, n, 2, 0)
    with pytest.raises(GeneratorError, match="carries VGND"):
        assign(placement, {"A", "Y"})
