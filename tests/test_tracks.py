from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.placement import Finger, Placed, Placement
from iglatchslice.rules import load_rules
from iglatchslice.sketch import RowPlan
from iglatchslice.template import load_template
from iglatchslice.tracks import (_Model, assign, diffusion_pieces, gate_key, poly_groups,
                                  region_key, routings)

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def plan():
    template = load_template(ROOT / "spec/template.toml")
    return RowPlan(template, load_rules(ROOT / "rules/sky130A.toml", kit=template.kit))


def finger(kind, gate, drain, source, index=0, width=84):
    return Placed(Finger("M%s%s%d" % (kind[0], gate, index), 0, kind, gate, drain, source,
                         width), False)


def inverter_pair():
    """Two inverters side by side: A drives X, B drives Y."""
    p = [finger("pfet", "A", "X", "VPWR"), finger("pfet", "B", "Y", "VPWR")]
    n = [finger("nfet", "A", "X", "VGND"), finger("nfet", "B", "Y", "VGND")]
    p[1] = Placed(p[1].finger, True)
    n[1] = Placed(n[1].finger, True)
    return Placement("pair", ["A", "B"], p, n, 2, 0)


def split(gates, name="split"):
    """p fingers only, on a shared drain Z, with the given gate net per column."""
    p = [finger("pfet", g, "Z", "VPWR", i) for i, g in enumerate(gates)]
    return Placement(name, list(gates), p, [None] * len(gates), 0, 0)


def test_groups_are_runs_of_one_gate_net():
    placement = Placement("t", ["A", "A", "B", "A"], [None] * 4, [None] * 4, 0, 0)
    assert [(g.net, g.first, g.last) for g in poly_groups(placement)] == [
        ("A", 0, 1), ("B", 2, 2), ("A", 3, 3)]


def test_pads_keep_off_crossing_strips(plan):
    routing = assign(inverter_pair(), {"A", "B", "X", "Y"}, plan)
    assert routing.crossings == {region_key(0): "X", region_key(2): "Y"}
    pads = {g.net: g.pad for g in routing.groups}
    assert set(pads.values()).isdisjoint(routing.crossings)
    assert routing.trunks == {}


def test_split_gate_net_goes_over_the_other_pad_on_met1(plan):
    # A on columns 0 and 2 joins its two pads over B's pad
    routing = assign(split("ABA"), {"A", "B", "Z"}, plan)
    level, low, high = routing.trunks["A"]
    assert level.layer == "metal1"
    pad_b = [g.pad for g in routing.groups if g.net == "B"][0]
    assert low < pad_b < high


def test_more_crossing_nets_than_levels_fail(plan):
    # five nets each split around all the others need more levels than there are
    with pytest.raises(GeneratorError, match="many / tracks / CP-SAT.*cannot hold"):
        assign(split("ABCDEABCDE", "many"), set("ABCDEZ"), plan)


def test_alternatives_differ_and_come_cheapest_first(plan):
    found = routings(split("ABA"), {"A", "B", "Z"}, plan, count=4)
    assert len(found) >= 2
    costs = [r.counts["cost"] for r in found]
    assert costs == sorted(costs)
    keys = {(tuple((g.pad, g.tall) for g in r.groups), tuple(sorted((n, t[0].name)
             for n, t in r.trunks.items()))) for r in found}
    assert len(keys) == len(found)


def test_strap_pin_gets_its_access(plan):
    routing = assign(split("ABA"), {"A", "B", "Z"}, plan, {"B": "WD"})
    strap, y, what, key = routing.straps["B"]
    assert (strap, y, what) == ("WD", plan.straps["WD"], "pad")
    assert key == [g.pad for g in routing.groups if g.net == "B"][0]


def test_unknown_strap_fails(plan):
    with pytest.raises(GeneratorError, match="strap nokit_track"):
        assign(split("ABA"), {"A", "B", "Z"}, plan, {"B": "nokit_track"})


def test_supply_in_the_wrong_row_fails(plan):
    p = [finger("pfet", "A", "Y", "VGND")]
    n = [finger("nfet", "A", "Y", "VGND")]
    placement = Placement("bad", ["A"], p, n, 2, 0)
    with pytest.raises(GeneratorError, match="carries VGND"):
        assign(placement, {"A", "Y"}, plan)


# SLOT CONFLICTS
def solve_pair(box_a, box_b, spacing=34):
    m = _Model(Placement("pair", [], [], [], 0, 0))
    a, b = m.model.NewBoolVar("a"), m.model.NewBoolVar("b")
    m.add("locali", 4, "X", box_a, a)
    m.add("locali", 4, "Y", box_b, b)
    m.forbid_conflicts({"locali": spacing, "metal1": 28, "viali": 38})
    m.model.Add(a == 1)
    m.model.Add(b == 1)
    from ortools.sat.python import cp_model
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    return solver.Solve(m.model) == cp_model.OPTIMAL


def test_boxes_at_the_spacing_share_a_slot():
    assert solve_pair((0, 100), (134, 200))
    assert solve_pair((134, 200), (0, 100))


def test_boxes_one_unit_closer_do_not():
    assert not solve_pair((0, 100), (133, 200))
    assert not solve_pair((133, 200), (0, 100))


def test_fixed_boxes_that_clash_fail():
    m = _Model(Placement("clash", [], [], [], 0, 0))
    m.add("locali", 4, "X", (0, 100))
    m.add("locali", 4, "Y", (120, 200))
    with pytest.raises(GeneratorError, match="clash / tracks.*X and Y meet at slot 4"):
        m.forbid_conflicts({"locali": 34, "metal1": 28, "viali": 38})


def test_crowding_counts_neighbours_in_either_order():
    for first, second in ((4, 6), (6, 4)):
        m = _Model(Placement("crowd", [], [], [], 0, 0))
        flag = m.model.NewBoolVar("f")
        m.add("locali", first, "X", (0, 100), flag)
        m.add("locali", second, "Y", (120, 200))
        assert len(m.crowding({"locali": 34, "metal1": 28, "viali": 38})) == 1
        m.add("locali", first + 5, "Z", (120, 200))
        assert len(m.crowding({"locali": 34, "metal1": 28, "viali": 38}, reach=2)) == 1


def test_two_vias_of_one_net_in_a_slot_keep_their_spacing():
    m = _Model(Placement("vias", [], [], [], 0, 0))
    m.add("viali", 4, "X", (85, 119))
    m.add("viali", 4, "X", (153, 187))
    with pytest.raises(GeneratorError, match="viali of X and X meet at slot 4"):
        m.forbid_conflicts({"locali": 34, "metal1": 28, "viali": 38})
    apart = _Model(Placement("vias", [], [], [], 0, 0))
    apart.add("viali", 4, "X", (85, 119))
    apart.add("viali", 4, "X", (157, 191))
    apart.forbid_conflicts({"locali": 34, "metal1": 28, "viali": 38})


def test_near_counts_pairs_of_the_two_nets_only():
    m = _Model(Placement("near", [], [], [], 0, 0))
    flag = m.model.NewBoolVar("f")
    m.add("locali", 4, "Q", (0, 100), flag)
    m.add("locali", 6, "STORE", (120, 200))       # two slots away, 20 apart in y
    m.add("locali", 7, "OTHER", (0, 100), flag)
    m.add("metal1", 9, "STORE", (0, 100))         # five slots away
    assert len(m.near("Q", "STORE", 2, 68)) == 1
    assert len(m.near("Q", "STORE", 1, 68)) == 0
    assert len(m.near("Q", "STORE", 2, 20)) == 0   # exactly at the distance is not near


def test_apart_pair_moves_a_pad_away(plan):
    # B's pad may sit next to strip Z or a slot further; apart pays for next to
    alone = assign(split("ABA"), {"A", "B", "Z"}, plan)
    kept = routings(split("ABA"), {"A", "B", "Z"}, plan, apart=[("A", "B")])[0]
    assert kept.counts["cost"] >= alone.counts["cost"]


def test_a_via_never_stacks_on_a_contact():
    m = _Model(Placement("stack", [], [], [], 0, 0))
    flag = m.model.NewBoolVar("via")
    m.add("cut", 4, "Z", (342, 376))
    m.add("cut", 4, "Z", (357, 391), flag)
    m.forbid_conflicts({"locali": 34, "metal1": 28, "viali": 38, "cut": 0})
    m.model.Add(flag == 1)
    from ortools.sat.python import cp_model
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    assert solver.Solve(m.model) == cp_model.INFEASIBLE
    touching = _Model(Placement("stack", [], [], [], 0, 0))
    touching.add("cut", 4, "Z", (342, 376))
    touching.add("cut", 4, "Z", (376, 410))
    touching.forbid_conflicts({"locali": 34, "metal1": 28, "viali": 38, "cut": 0})


def test_distinct_levels_differ_in_some_level(plan):
    found = routings(split("ABA"), {"A", "B", "Z"}, plan, count=4, distinct_levels=True)
    levels = [tuple(sorted((n, t[0].name) for n, t in r.trunks.items())) for r in found]
    assert len(set(levels)) == len(found) >= 2


def test_fixed_levels_hold(plan):
    found = routings(split("ABA"), {"A", "B", "Z"}, plan, count=3,
                     levels_of={"A": "met1 1.53"})
    assert found and all(r.trunks["A"][0].name == "met1 1.53" for r in found)
    with pytest.raises(GeneratorError, match="cannot hold"):
        routings(split("ABA"), {"A", "B", "Z"}, plan, levels_of={"A": "li1"})


# DIFFUSION THAT PASSES A COLUMN
# A p gate on B sits between two n fingers on A and C that meet on net X.
def passing(net="X", ports=("A", "B", "C", "Y", "Z"), extra=None):
    p = [None, finger("pfet", "B", "Z", "VPWR"), None]
    n = [Placed(Finger("MNA", 0, "nfet", "A", net, "VGND", 84), True), None,
         Placed(Finger("MNC", 0, "nfet", "C", "Y", net, 84), True)]
    if extra:
        p[0] = extra
    return Placement("pass", ["A", "B", "C"], p, n, 0, 0), set(ports)


def test_internal_net_passes_the_column_uncontacted():
    placement, ports = passing()
    pieces = [p for p in diffusion_pieces(placement, ports) if p.net == "X"]
    assert len(pieces) == 1
    piece = pieces[0]
    assert (piece.left_gate, piece.right_gate, piece.contact) == (0, 2, False)
    assert piece.keys == (region_key(1), region_key(2))
    assert piece.key == gate_key(1)


@pytest.mark.parametrize("case", ["pin", "gate", "third terminal"])
def test_a_net_that_needs_a_contact_does_not_pass(case):
    if case == "pin":
        placement, ports = passing(ports=("A", "B", "C", "X", "Y", "Z"))
    elif case == "gate":
        placement, ports = passing(net="B")
    else:
        placement, ports = passing(extra=finger("pfet", "A", "X", "VPWR"))
    net = "B" if case == "gate" else "X"
    pieces = [p for p in diffusion_pieces(placement, ports) if p.net == net and p.kind == "nfet"]
    assert len(pieces) == 2
    assert all(not p.span for p in pieces)
    assert all(p.contact for p in pieces)


def test_rail_does_not_pass():
    p = [None, finger("pfet", "B", "Z", "VPWR"), None]
    n = [finger("nfet", "A", "Y", "VGND"), None,
         Placed(Finger("MNC", 0, "nfet", "C", "W", "VGND", 84), True)]
    placement = Placement("rail", ["A", "B", "C"], p, n, 0, 0)
    pieces = [p for p in diffusion_pieces(placement, {"A", "B", "C", "W", "Y", "Z"})
              if p.net == "VGND"]
    assert len(pieces) == 2 and all(p.contact and not p.span for p in pieces)


def test_an_empty_column_at_the_row_end_is_no_pass():
    # column 2 is the last: nothing lies beyond it for X to pass to
    p = [None, None, finger("pfet", "C", "Z", "VPWR")]
    n = [Placed(Finger("MNA", 0, "nfet", "A", "X", "VGND", 84), True),
         Placed(Finger("MNB", 0, "nfet", "B", "Y", "X", 84), True), None]
    placement = Placement("end", ["A", "B", "C"], p, n, 0, 0)
    pieces = diffusion_pieces(placement, {"A", "B", "C", "Y", "Z"})
    assert not any(piece.span for piece in pieces)
    assert [(p.left_gate, p.right_gate) for p in pieces if p.net == "X"] == [(0, 1)]
