import pytest

from iglatchslice import GeneratorError
from iglatchslice.compaction import compact, longest_paths, margin, Arc
from iglatchslice.geometry import Sketch
from iglatchslice.rules import parse_rules

BASE = {"kit": "sky130A", "tech": "libs.tech/magic/sky130A.tech", "unit_um": 0.005}


def table(*rules):
    return parse_rules(dict(BASE, rule=list(rules)))


LI_SPACE = dict(id="li.3", magic="spacing", kind="spacing", a=["locali"], b=["locali"],
                value=34, touching="ok")
LI_WIDTH = dict(id="li.1", magic="width", kind="width", a=["locali"], value=34)
GATE_EXACT = dict(id="gate.L", magic="extend exact_width", kind="extend", a=["nfet"],
                  b=["ndiff"], value=30, exact=True)


def two_strips(net_a="A", net_b="B"):
    sketch = Sketch("t")
    left = sketch.add("locali", 0, 100, 0, net=net_a, name="left")
    right = sketch.add("locali", 0, 100, 4, net=net_b, name="right")
    return sketch, left, right


def test_spacing_lands_exactly_on_the_rule():
    sketch, left, right = two_strips()
    rects, width, least = compact(sketch, table(LI_SPACE, LI_WIDTH), 92)
    a, b = rects
    assert b.x0 - a.x1 == 34
    assert a.x1 - a.x0 == 34
    assert least == 17 + 34 + 34 + 34 + 17
    assert width == 184


def test_shapes_apart_in_y_are_not_spaced():
    sketch = Sketch("t")
    sketch.add("locali", 0, 100, 0, name="low")
    sketch.add("locali", 134, 200, 4, name="high")
    rects, _, least = compact(sketch, table(LI_SPACE, LI_WIDTH), 92)
    assert rects[1].x0 == rects[0].x0


def test_one_grid_step_closer_is_a_positive_cycle():
    sketch, left, right = two_strips()
    sketch.same(left, 1, right, 0, 33)          # a join that holds them 33 apart
    with pytest.raises(GeneratorError, match="positive cycle.*li.3"):
        compact(sketch, table(LI_SPACE, LI_WIDTH), 92)


def gate_sketch(length=None):
    sketch = Sketch("t")
    source = sketch.add("ndiff", 0, 84, 0, net="S", name="source")
    gate = sketch.add("nfet", 0, 84, 2, net="G", name="gate")
    drain = sketch.add("ndiff", 0, 84, 4, net="D", name="drain")
    for a, b in ((source, gate), (gate, drain)):
        sketch.join(a, b)
    sketch.same(source, 1, gate, 0)
    sketch.same(gate, 1, drain, 0)
    if length is not None:
        sketch.same(gate, 0, gate, 1, length)
    return sketch


def test_exact_gate_length_holds_at_015():
    rects, _, _ = compact(gate_sketch(), table(GATE_EXACT), 92)
    assert rects[1].x1 - rects[1].x0 == 30
    rects, _, _ = compact(gate_sketch(30), table(GATE_EXACT), 92)
    assert rects[1].x1 - rects[1].x0 == 30


@pytest.mark.parametrize("length", [31, 29])
def test_exact_gate_length_refuses_0155_and_0145(length):
    with pytest.raises(GeneratorError, match="gate.L"):
        compact(gate_sketch(length), table(GATE_EXACT), 92)


def test_positive_cycle_names_every_rule_in_it():
    arcs = [Arc(0, 1, 0, "start"), Arc(1, 2, 10, "rule.a"), Arc(2, 1, -5, "rule.b")]
    with pytest.raises(GeneratorError, match="gain 5.*rule.a, rule.b"):
        longest_paths(3, arcs, "t")


def test_longest_path_takes_the_larger_of_two_arcs_in_either_order():
    for order in ((5, 9), (9, 5)):
        arcs = [Arc(0, 1, order[0], "a"), Arc(0, 1, order[1], "b")]
        assert longest_paths(2, arcs, "t")[1] == 9


def test_margin_takes_the_largest_self_spacing_in_either_order():
    wide = dict(LI_SPACE, id="wide", value=50)
    for rules in ((LI_SPACE, wide), (wide, LI_SPACE)):
        assert margin("locali", table(*rules)) == 25
    odd = dict(LI_SPACE, value=35)
    assert margin("locali", table(odd)) == 18
    assert margin("metal1", table(LI_SPACE)) == 0


def test_cell_width_follows_the_rightmost_shape_in_either_order():
    for keys in ((0, 4), (4, 0)):
        sketch = Sketch("t")
        sketch.add("locali", 0, 100, keys[0], name="first")
        wide = sketch.add("locali", 0, 100, keys[1], name="wide")
        sketch.exact[wide.id] = 200
        rects, width, least = compact(sketch, table(LI_SPACE, LI_WIDTH), 92)
        assert least == 17 + 34 + 34 + 200 + 17
        assert width == 368
        assert max(r.x1 for r in rects) <= width - 17


def test_same_slot_conflict_is_an_error():
    sketch = Sketch("t")
    sketch.add("locali", 0, 100, 0, net="A", name="one")
    sketch.add("locali", 110, 200, 0, net="B", name="two")
    with pytest.raises(GeneratorError, match="share a slot"):
        compact(sketch, table(LI_SPACE, LI_WIDTH), 92)


# PULL RIGHT
def pulled(extra_left, pull=True):
    """A start strip whose right neighbour is pushed far right by a wide strip above."""
    sketch = Sketch("t")
    start = sketch.add("locali", 0, 100, 0, net="A", name="start")
    push = sketch.add("locali", 200, 300, 0, net="P", name="push")
    sketch.same(push, 0, push, 1, extra_left)
    stop = sketch.add("locali", 0, 100, 4, net="B", name="stop")
    fence = sketch.add("locali", 200, 300, 4, net="B", name="fence")
    sketch.same(fence, 0, stop, 0)
    sketch.join(fence, stop)
    if pull:
        sketch.pull.add(start.id)
    return compact(sketch, table(LI_SPACE, LI_WIDTH), 92)


def test_pull_moves_a_start_up_to_its_neighbour():
    rects, width, least = pulled(200)
    start, push, stop, fence = rects
    assert stop.x0 - start.x1 == 34           # moved right until the spacing binds
    assert start.x1 - start.x0 == 34


def test_pull_leaves_the_width_and_every_rule():
    plain, _, plain_least = pulled(200, pull=False)
    moved, _, least = pulled(200)
    assert least == plain_least
    assert moved[0].x0 > plain[0].x0
    assert [r.box() for r in moved[1:]] == [r.box() for r in plain[1:]]


def test_pull_without_slack_stays():
    moved, _, _ = pulled(34)
    plain, _, _ = pulled(34, pull=False)
    assert moved[0].box() == plain[0].box()


# PADS SHRINK TO THEIR CONTENTS
PC_SURROUND = dict(id="licon.8", magic="surround", kind="surround", a=["polycont"],
                   b=["poly"], value=10, mode="all")


def test_poly_pad_left_edge_shrinks_to_its_contact():
    sketch = Sketch("t")
    wall = sketch.add("locali", 0, 100, 0, net="W", name="wall")
    far = sketch.add("locali", 0, 100, 4, net="F", name="far")
    sketch.same(wall, 0, wall, 1, 150)
    pad = sketch.add("poly", 0, 60, 2, net="P", name="pad")
    cut = sketch.add("polycont", 10, 44, 4, net="P", name="cut")
    sketch.exact[cut.id] = 34
    sketch.same(far, 0, cut, 0)
    sketch.encloses.append((pad.id, cut.id))
    sketch.join(pad, cut)
    rules = table(LI_SPACE, LI_WIDTH, PC_SURROUND)
    rects, _, _ = compact(sketch, rules, 92)
    by = {r.name: r for r in rects}
    assert by["cut"].x0 - by["pad"].x0 == 10
    assert by["pad"].x1 - by["cut"].x1 == 10


def test_joined_shapes_keep_touching():
    sketch = Sketch("t")
    left = sketch.add("locali", 0, 100, 0, net="A", name="left")
    right = sketch.add("locali", 0, 100, 4, net="A", name="right")
    other = sketch.add("locali", 0, 100, 2, net="B", name="other")
    sketch.join(left, right)
    with pytest.raises(GeneratorError, match="positive cycle"):
        compact(sketch, table(LI_SPACE, LI_WIDTH), 92)


# NOTCH FILL
def notch_table():
    met1 = dict(id="met1.2", magic="spacing", kind="spacing", a=["metal1"], b=["metal1"],
                value=28, touching="ok")
    return table(LI_SPACE, met1)


@pytest.mark.parametrize("gap, filled", [(1, 1), (33, 1), (34, 0), (0, 0)])
def test_notch_under_the_spacing_is_filled(gap, filled):
    from iglatchslice.compaction import fill_notches
    from iglatchslice.geometry import Rect
    left = Rect("locali", 0, 0, 34, 100, "A", "left")
    right = Rect("locali", 34 + gap, 50, 68 + gap, 300, "A", "right")
    for order in ([left, right], [right, left]):
        rects, count = fill_notches(order, notch_table())
        assert count == filled
        if filled:
            filler = rects[-1]
            assert filler.box() == (34, 50, 34 + gap, 100) and filler.net == "A"


def test_other_nets_and_apart_heights_are_left_alone():
    from iglatchslice.compaction import fill_notches
    from iglatchslice.geometry import Rect
    rects = [Rect("metal1", 0, 0, 34, 100, "A"), Rect("metal1", 40, 0, 74, 100, "B"),
             Rect("metal1", 80, 101, 114, 200, "B")]
    assert fill_notches(rects, notch_table())[1] == 0


def test_notch_fill_needs_the_spacing_rules():
    from iglatchslice.compaction import fill_notches
    with pytest.raises(GeneratorError, match="no spacing of metal1"):
        fill_notches([], table(LI_SPACE))


# LEAST WIDTH OF A MET1 STUB
@pytest.mark.parametrize("least, drawn", [(33, 34), (34, 34), (35, 35), (156, 156)])
def test_least_width_holds_above_the_width_rule(least, drawn):
    sketch, left, _ = two_strips()
    sketch.least[left.id] = least
    rects, _, _ = compact(sketch, table(LI_SPACE, LI_WIDTH), 92)
    assert rects[0].x1 - rects[0].x0 == drawn
    assert rects[1].x0 - rects[0].x1 == 34


def test_least_width_that_a_join_cannot_give_is_a_positive_cycle():
    sketch, left, right = two_strips()
    sketch.least[left.id] = 40
    sketch.exact[left.id] = 34
    with pytest.raises(GeneratorError, match="positive cycle"):
        compact(sketch, table(LI_SPACE, LI_WIDTH), 92)
