import io
import shutil
import tomllib
from pathlib import Path

import pytest

from iglatchslice import GeneratorError, build
from iglatchslice.compaction import Arc
from iglatchslice.geometry import Layout, Rect, Sketch
from iglatchslice.placement import Finger, Placed, Placement
from iglatchslice.rules import load_rules, parse_rules
from iglatchslice.template import load_template
from iglatchslice.tracks import Piece
from iglatchslice.widthpath import (gate_edges, longest_path, main, report,
                                    row_needs, row_pairs, rule_totals, study)

ROOT = Path(__file__).resolve().parents[1]


# HAND-MADE ARCS
def diamond(order):
    """0 -> 1, then 1 -> 4 through 2 (3 + 4) or through 3 (2 + 6), then 4 -> 5."""
    short = [Arc(1, 2, 3, "short.a"), Arc(2, 4, 4, "short.b")]
    long = [Arc(1, 3, 2, "long.a"), Arc(3, 4, 6, "long.b")]
    middle = short + long if order else long + short
    return [Arc(0, 1, 10, "start")] + middle + [Arc(4, 5, 1, "end")]


@pytest.mark.parametrize("order", [True, False])
def test_longer_of_two_parallel_routes_wins_in_either_order(order):
    path = longest_path(6, diamond(order), {5: 7})
    assert path.length == 10 + 2 + 6 + 1 + 7
    assert [arc.why for arc in path.arcs] == ["start", "long.a", "long.b", "end",
                                              "right edge margin"]
    assert sum(arc.weight for arc in path.arcs) == path.length


@pytest.mark.parametrize("weights", [(5, 9), (9, 5)])
def test_larger_of_two_arcs_between_one_pair_wins_in_either_order(weights):
    arcs = [Arc(0, 1, weights[0], "first"), Arc(0, 1, weights[1], "second")]
    path = longest_path(2, arcs, {1: 0})
    assert path.length == 9
    assert path.arcs[0].weight == 9


@pytest.mark.parametrize("margins", [(3, 4), (4, 3)])
def test_end_of_greater_reach_with_its_margin_is_taken(margins):
    arcs = [Arc(0, 1, 10, "a"), Arc(0, 2, 10, "b")]
    path = longest_path(3, arcs, {1: margins[0], 2: margins[1]})
    assert path.length == 14
    assert path.arcs[0].why == ("b" if margins[1] > margins[0] else "a")


def test_equal_ends_take_the_first_node():
    arcs = [Arc(0, 2, 10, "b"), Arc(0, 1, 10, "a")]
    assert longest_path(3, arcs, {2: 0, 1: 0}).arcs[0].why == "a"


def test_negative_join_does_not_shorten_the_path():
    arcs = [Arc(0, 1, 4, "a"), Arc(1, 2, 5, "b"), Arc(2, 1, -5, "join"), Arc(0, 2, 8, "c")]
    path = longest_path(3, arcs, {2: 0})
    assert path.length == 9
    assert [arc.why for arc in path.arcs] == ["a", "b", "right edge margin"]


def test_rule_totals_count_arcs_and_sum_them():
    totals = rule_totals(longest_path(6, diamond(True), {5: 7}))
    assert totals["long.a"] == (1, 2)
    assert totals["right edge margin"] == (1, 7)
    assert "short.a" not in totals


def test_positive_cycle_fails():
    arcs = [Arc(0, 1, 0, "start"), Arc(1, 2, 10, "rule.a"), Arc(2, 1, -9, "rule.b")]
    with pytest.raises(GeneratorError, match="positive cycle.*rule.a, rule.b"):
        longest_path(3, arcs, {2: 0}, cell="t")


def test_zero_gain_cycle_is_no_cycle():
    arcs = [Arc(0, 1, 0, "start"), Arc(1, 2, 10, "rule.a"), Arc(2, 1, -10, "rule.b")]
    assert longest_path(3, arcs, {2: 0}).length == 10


def test_arc_to_a_missing_edge_node_fails():
    arcs = [Arc(0, 1, 5, "a"), Arc(1, 3, 5, "li.3")]
    with pytest.raises(GeneratorError, match="li.3.*edge node 3.*3 nodes"):
        longest_path(3, arcs, {1: 0}, cell="t")


def test_right_edge_outside_the_nodes_fails():
    with pytest.raises(GeneratorError, match="right edge node 4 is not one of"):
        longest_path(3, [Arc(0, 1, 5, "a")], {4: 0}, cell="t")


def test_right_edge_that_the_left_edge_does_not_reach_fails():
    arcs = [Arc(0, 1, 5, "a"), Arc(2, 1, 5, "b")]
    with pytest.raises(GeneratorError, match="node 2 is not reached from the left edge"):
        longest_path(3, arcs, {1: 0, 2: 0}, cell="t")


# DEVICE ROW NEEDS
def project_needs(rules=None):
    template = load_template(ROOT / "spec/template.toml")
    table = rules or load_rules(ROOT / "rules/sky130A.toml", kit=template.kit)
    return row_needs(table, template)


def test_row_needs_of_the_rule_table_are_043_036_095():
    for kind, needs in project_needs().items():
        assert needs["contact"] * 0.005 == pytest.approx(0.43), kind
        assert needs["plain"] * 0.005 == pytest.approx(0.36), kind
        assert needs["break"] * 0.005 == pytest.approx(0.95), kind
        assert needs["left"] * 0.005 == pytest.approx(0.40), kind
        assert needs["right"] * 0.005 == pytest.approx(0.55), kind


def edited_table(rule_id, value=None):
    data = tomllib.loads((ROOT / "rules/sky130A.toml").read_text())
    if value is None:
        data["rule"] = [rule for rule in data["rule"] if rule["id"] != rule_id]
    else:
        for rule in data["rule"]:
            if rule["id"] == rule_id:
                rule["value"] = value
    return parse_rules(data)


def test_row_needs_follow_the_table():
    needs = project_needs(edited_table("licon.11", 12))["nfet"]
    assert (needs["contact"], needs["plain"], needs["break"]) == (88, 72, 192)
    needs = project_needs(edited_table("poly.2", 43))["pfet"]
    assert (needs["contact"], needs["plain"], needs["break"]) == (86, 73, 190)


def test_row_needs_without_poly_spacing_fail():
    with pytest.raises(GeneratorError, match="poly.2"):
        project_needs(edited_table("poly.2"))


# ROW PAIRS
def placed(kind, gate):
    return Placed(Finger("M" + gate, 0, kind, gate, "D", "S", 84), False)


def three_columns():
    """p row: gates 0, 1, 2; n row: gates 0 and 2 only."""
    p = [placed("pfet", g) for g in "ABC"]
    n = [placed("nfet", "A"), None, placed("nfet", "C")]
    return Placement("t", ["A", "B", "C"], p, n, 0, 0)


def pieces(*extra):
    return [Piece("pfet", 0, 0, "VPWR", True, -1, 0), Piece("pfet", 1, 4, "X", True, 0, 1),
            Piece("pfet", 2, 8, "Y", False, 1, 2), Piece("pfet", 3, 12, "VPWR", True, 2, -1),
            Piece("nfet", 0, 0, "VGND", True, -1, 0), Piece("nfet", 1, 3, "Z", True, 0, -1),
            Piece("nfet", 2, 9, "W", True, -1, 2), Piece("nfet", 3, 12, "VGND", True, 2, -1),
            *extra]


def test_row_pairs_name_contact_plain_break_and_edges():
    assert row_pairs(three_columns(), pieces()) == [
        ("pfet", -1, 0, "left"), ("pfet", 0, 1, "contact"), ("pfet", 1, 2, "plain"),
        ("pfet", 2, 3, "right"),
        ("nfet", -1, 0, "left"), ("nfet", 0, 2, "break"), ("nfet", 2, 3, "right")]


def test_row_pairs_refuse_a_gap_with_no_piece():
    broken = [piece for piece in pieces() if piece.net != "Y"]
    with pytest.raises(GeneratorError, match="pfet row .* columns 1 and 2"):
        row_pairs(three_columns(), broken, cell="t")


def test_row_pairs_refuse_a_piece_and_a_break_at_once():
    with pytest.raises(GeneratorError, match="nfet row .* columns 0 and 2"):
        row_pairs(three_columns(), pieces(Piece("nfet", 1, 4, "V", False, 0, 2)), cell="t")


# REAL CELL
@pytest.fixture(scope="module")
def nand2_root(tmp_path_factory):
    root = tmp_path_factory.mktemp("nand2")
    for part in ("spec", "rules"):
        shutil.copytree(ROOT / part, root / part)
    shutil.copytree(ROOT / "tests/cases/nand2", root / "cells" / "nand2")
    return root


def test_nand2_path_sums_to_its_least_width(nand2_root):
    result = study("nand2", nand2_root)
    least = result["layout"].properties_extra["least_width"]
    assert result["path"].length == least
    assert sum(arc.weight for arc in result["path"].arcs) == least
    assert result["path"].arcs[0].tail == 0
    assert result["path"].arcs[-1].why.startswith("right edge margin of ")
    assert sum(span.built for span in result["spans"]) == result["layout"].width
    assert [(span.left, span.right) for span in result["spans"]] == [(-1, 0), (0, 1), (1, 2)]
    for span in result["spans"]:
        assert span.built >= span.need
    text = io.StringIO()
    report(result, text)
    assert "least width %.3f um" % (least * 0.005) in text.getvalue()


def test_kept_width_that_the_path_does_not_reach_fails(nand2_root, monkeypatch):
    original = build.generate

    def wider(*args, **kwargs):
        layout, times = original(*args, **kwargs)
        layout.properties_extra["least_width"] += 1
        return layout, times

    monkeypatch.setattr(build, "generate", wider)
    with pytest.raises(GeneratorError, match="the kept least width is"):
        study("nand2", nand2_root)


def test_command_fails_on_a_cell_that_is_not_there(nand2_root, capsys):
    assert main(["nokit_cell", "--root", str(nand2_root)]) == 1
    assert "error:" in capsys.readouterr().err


# BUILT GATES
def test_gate_off_its_column_fails():
    sketch = Sketch("t")
    sketch.add("nfet", 0, 84, 4, net="A", name="nfet MA.0")
    with pytest.raises(GeneratorError, match="slot 4, which is no gate column"):
        gate_edges(Layout("t", 92, 544), sketch, 1, cell="t")


def test_column_without_a_gate_in_the_layout_fails():
    sketch = Sketch("t")
    sketch.add("nfet", 0, 84, 2, net="A", name="nfet MA.0")
    sketch.add("nfet", 0, 84, 6, net="B", name="nfet MB.0")
    layout = Layout("t", 184, 544, rects=[Rect("nfet", 40, 0, 70, 84, "A", "nfet MA.0")])
    with pytest.raises(GeneratorError, match=r"columns \[1\] have no gate"):
        gate_edges(layout, sketch, 2, cell="t")


def test_moved_path_fails_when_no_pad_moves_ran(nand2_root):
    with pytest.raises(GeneratorError, match="no pad moves ran"):
        study("nand2", nand2_root, moved=True)


def test_moved_path_of_the_read_driver_sums_to_its_width_after_moves(tmp_path):
    for part in ("spec", "rules"):
        shutil.copytree(ROOT / part, tmp_path / part)
    shutil.copytree(ROOT / "cells/igls_tbuf_1", tmp_path / "cells/igls_tbuf_1")
    template = tmp_path / "spec/template.toml"
    text = template.read_text()
    assert "\npad_moves = 0 " in text
    template.write_text(text.replace("\npad_moves = 0 ", "\npad_moves = 4 "))
    result = study("igls_tbuf_1", tmp_path, moved=True)
    moved = result["layout"]
    assert result["path"].length == sum(arc.weight for arc in result["path"].arcs)
    assert result["path"].arcs[-1].why.startswith("right edge margin of ")
    assert sum(span.built for span in result["spans"]) == moved.width
    text = io.StringIO()
    report(result, text)
    assert "after pad moves from routing" in text.getvalue()
