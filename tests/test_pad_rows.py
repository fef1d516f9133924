from pathlib import Path
from types import SimpleNamespace

import pytest

from iglatchslice import GeneratorError
from iglatchslice.build import generate, refine_rows
from iglatchslice.compaction import compact
from iglatchslice.geometry import NOTCH, Sketch
from iglatchslice.intent import read_intent
from iglatchslice.layout import assemble, cut_out
from iglatchslice.magic import write_mag
from iglatchslice.netlist import read_cdl
from iglatchslice.placement import Finger, Placed, Placement, place
from iglatchslice.proof import prove
from iglatchslice.rules import load_rules
from iglatchslice.sketch import RowPlan, build_sketch
from iglatchslice.template import Template, load_template
from iglatchslice.tracks import (diffusion_pieces, gate_key, pad_options, poly_groups,
                                  region_key, routings)

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = load_template(ROOT / "spec/template.toml")
TABLE = load_rules(ROOT / "rules/sky130A.toml", kit="sky130A")
ALL_ROWS = ("middle", "low", "high", "top")


@pytest.fixture(scope="module")
def plan():
    return RowPlan(TEMPLATE, TABLE)


def with_pads(pads=None, moves=None):
    rows = dict(TEMPLATE.data["rows"])
    if pads is not None:
        rows["pads"] = pads
    if moves is not None:
        rows["pad_moves"] = moves
    return Template(dict(TEMPLATE.data, rows=rows))


# TEMPLATE DERIVATION
def test_rows_take_their_limits_from_the_rule_table(plan):
    limits = {name: (row.n_top - plan.ndiff_bottom, plan.pdiff_top - row.p_bottom)
              for name, row in plan.pads.items()}
    assert limits == {"middle": (130, 201), "low": (84, 210), "high": (130, 133),
                      "top": (130, 84)}
    assert set(plan.pads) == set(ALL_ROWS)


def test_every_bump_joins_the_npc_band(plan):
    band = TEMPLATE.span("wells", "npc")
    assert plan.pads["middle"].bump is None
    assert plan.pads["low"].bump == (169 - 20, band[0])
    for name in ("high", "top"):
        row = plan.pads[name]
        assert row.bump == (band[1], row.polycont[1] + 20)


def test_psdm_is_cut_back_over_high_and_top_pads_only(plan):
    psdm = TEMPLATE.span("wells", "psdm")
    assert psdm[0] - plan.pads["middle"].polycont[1] == 22
    assert plan.pads["middle"].notch is None and plan.pads["low"].notch is None
    assert plan.pads["high"].notch == (psdm[0], 317 + 22)
    assert plan.pads["top"].notch == (psdm[0], 366 + 22)


@pytest.mark.parametrize("name", ALL_ROWS)
@pytest.mark.parametrize("side", ["n", "p"])
def test_a_row_fits_its_device_limit_and_not_one_unit_past(plan, name, side):
    row = plan.pads[name]
    if side == "n":
        assert row.fits(row.n_top, plan.height) and not row.fits(row.n_top + 1, plan.height)
    else:
        assert row.fits(0, row.p_bottom) and not row.fits(0, row.p_bottom - 1)


@pytest.mark.parametrize("span, message", [
    ([0.8475, 1.0175], "rows.pads.low"),
    ([0.845, 1.02], "not one contact tall"),
    ([2.0, 2.17], "clears no device"),
    ([0.5, 0.67], "clears no device"),
])
def test_bad_pad_row_fails(span, message):
    with pytest.raises(GeneratorError, match=message):
        RowPlan(with_pads({"low": span}), TABLE)


def test_middle_row_is_the_polycont_row_of_rows():
    with pytest.raises(GeneratorError, match="middle is the polycont row"):
        RowPlan(with_pads({"middle": [1.075, 1.245]}), TABLE)


def test_empty_pad_table_leaves_the_middle_row_alone():
    assert list(RowPlan(with_pads({}), TABLE).pads) == ["middle"]


# LEGAL ROWS OF A PLACED CELL
def test_half_column_rows_follow_every_shape_at_its_key(plan):
    circuit = read_cdl(ROOT / "cells/igls_icg_1/igls_icg_1.cdl", TEMPLATE, expect="igls_icg_1")
    intent = read_intent(ROOT / "cells/igls_icg_1/igls_icg_1.toml", circuit)
    icg_plan = RowPlan(TEMPLATE, TABLE, intent.row)
    placement = place(circuit, intent, icg_plan.limits)
    groups = poly_groups(placement)
    options = pad_options(placement, groups, diffusion_pieces(placement, set(circuit.signal_ports())),
                          icg_plan, list(icg_plan.pads.values()))
    by_column = {group.first: options[index] for index, group in enumerate(groups)}
    assert placement.p[3] is None and placement.n[5] is None
    # the p piece that passes under column 3 keeps its pad low or middle
    assert {name for key, name in by_column[3] if key == gate_key(3)} == {"low", "middle"}
    assert {name for key, name in by_column[5] if key == gate_key(5)} == set(ALL_ROWS)


# TRACKS
def finger(kind, gate, drain, source, width=84):
    return Placed(Finger("M%s%s" % (kind[0], gate), 0, kind, gate, drain, source, width), False)


def series_pair(order):
    """Two gates in series in both rows, joined at each end, so that only the
    slot between the gates can hold a pad off the gates."""
    first, second = order
    p = [finger("pfet", first, "W", "M"), finger("pfet", second, "M", "Y")]
    n = [finger("nfet", first, "W", "K"), finger("nfet", second, "K", "Y")]
    return Placement("stagger", list(order), p, n, 0, 0)


def narrowest(placement, plan, rows):
    best = None
    for routing in routings(placement, {"A", "B", "W", "Y"}, plan, count=6, pad_rows=rows):
        sketch = build_sketch(placement, routing, plan, ["A", "B", "W", "Y"])
        result = compact(sketch, TABLE, TEMPLATE.site_width)
        if best is None or result[2] < best[1][2]:
            best = (routing, result)
    return best


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_neighbouring_pads_take_rows_that_clear_each_other(plan, order):
    placement = series_pair(order)
    _, (_, _, middle_least) = narrowest(placement, plan, ("middle",))
    routing, (rects, width, least) = narrowest(placement, plan, ALL_ROWS)
    first, second = routing.groups
    assert first.height != second.height
    rows = sorted((plan.pads[g.height] for g in routing.groups), key=lambda r: r.polycont)
    poly = [plan.pad_poly(row) for row in rows]
    assert poly[1][0] - poly[0][1] >= plan.poly_space
    assert least < middle_least

    # the staggered pads prove with the whole table
    assert [str(finding) for finding in prove(as_layout((rects, width, least)), TABLE)] == []


def as_layout(compacted):
    rects, width, _ = compacted
    hints = [rect for rect in rects if rect.layer in ("npc", NOTCH)]
    drawn = [rect for rect in rects if rect.layer not in ("npc", NOTCH)]
    return assemble("stagger", drawn, width, TEMPLATE, SimpleNamespace(ports=[]), {}, hints)


def blocked_pad():
    """A's column is too wide for any row but the middle one, crossing strips
    of W and Y take the slots either side, and Z's li1 trunk passes over it."""
    p = [finger("pfet", "Z", "W", "VPWR"), finger("pfet", "A", "W", "Y", 200),
         finger("pfet", "Z", "Y", "VPWR")]
    n = [finger("nfet", "Z", "W", "VGND"), finger("nfet", "A", "W", "Y", 130),
         finger("nfet", "Z", "Y", "VGND")]
    p[0] = Placed(p[0].finger, True)
    n[0] = Placed(n[0].finger, True)
    return Placement("blocked", ["Z", "A", "Z"], p, n, 0, 0)


def test_a_pad_that_no_row_holds_fails_with_its_net(plan):
    placement = blocked_pad()
    assert [(g.net, g.first) for g in poly_groups(placement)] == [("Z", 0), ("A", 1), ("Z", 2)]
    with pytest.raises(GeneratorError) as error:
        routings(placement, {"A", "W", "Y", "Z"}, plan, levels_of={"Z": "li1"},
                 pad_rows=ALL_ROWS)
    message = str(error.value)
    assert message.startswith("blocked / tracks / CP-SAT: ")
    assert "no routing holds the pads of A (columns 1 to 1), Z (columns 0 to 0), Z (columns 2 to 2) together" in message


def test_the_same_pad_routes_when_the_trunk_may_leave_li1(plan):
    found = routings(blocked_pad(), {"A", "W", "Y", "Z"}, plan, pad_rows=ALL_ROWS)
    assert found[0].trunks["Z"][0].layer == "metal1"


def test_a_pad_never_takes_the_row_under_its_own_via(plan):
    p = [finger("pfet", g, "Z", "VPWR") for g in "ABA"]
    placement = Placement("via", list("ABA"), p, [None] * 3, 0, 0)
    for rows in (ALL_ROWS, ("middle", "low")):
        routing = routings(placement, {"A", "B", "Z"}, plan, levels_of={"A": "met1 0.85"},
                           pad_rows=rows)[0]
        assert routing.trunks["A"][0].name == "met1 0.85"
        assert all(g.height != "low" for g in routing.groups if g.net == "A")
    with pytest.raises(GeneratorError, match="via / tracks / CP-SAT.*no routing holds the pads? of .*A "):
        routings(placement, {"A", "B", "Z"}, plan, levels_of={"A": "met1 0.85"},
                 pad_rows=("low",))


def test_unknown_row_fails(plan):
    with pytest.raises(GeneratorError, match="polycont row nokit"):
        routings(series_pair("AB"), {"A", "B", "W", "Y"}, plan, pad_rows=("middle", "nokit"))


# LAYOUT
def test_notches_are_cut_out_of_the_psdm_band():
    band = (0, 271, 400, 582)
    boxes = cut_out(band, [(50, 271, 128, 339), (200, 271, 278, 388)])
    area = sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in boxes)
    assert area == 400 * 311 - 78 * 68 - 78 * 117
    assert all(not (x0 < 128 and x1 > 50 and y0 < 339) for x0, y0, x1, y1 in boxes)


# BUILD
@pytest.mark.parametrize("cell", ["igls_clkinv_2", "igls_clkinv_4", "igls_latp_1",
                                  "igls_tbuf_1"])
def test_a_cell_that_gains_nothing_keeps_its_middle_row_layout(cell, tmp_path):
    moved, _ = generate(cell, ROOT, template=with_pads(moves=400), table=TABLE)
    middle, _ = generate(cell, ROOT, template=with_pads(moves=0), table=TABLE)
    assert all(row == "middle" for _, _, row in moved.properties_extra["pads"])
    write_mag(moved, tmp_path / "moved.mag")
    write_mag(middle, tmp_path / "middle.mag")
    moved_lines = (tmp_path / "moved.mag").read_text().splitlines()
    assert moved_lines[1:] == (tmp_path / "middle.mag").read_text().splitlines()[1:]


def test_moves_find_the_stagger_that_the_middle_row_misses(plan):
    placement = series_pair("AB")
    ports = ["A", "B", "W", "Y"]
    routing = routings(placement, set(ports), plan)[0]
    start = compact(build_sketch(placement, routing, plan, ports), TABLE, TEMPLATE.site_width)
    moved, found, tried = refine_rows(placement, routing, start, plan, TABLE,
                                      TEMPLATE.site_width, ports, 50)
    assert found[2] < start[2] and 0 < tried <= 50
    assert len({g.height for g in moved.groups}) == 2
    assert {g.height for g in routing.groups} == {"middle"}
    assert prove(as_layout(found), TABLE) == []
    _, short, used = refine_rows(placement, routing, start, plan, TABLE, TEMPLATE.site_width,
                                 ports, 1)
    assert used == 1


@pytest.mark.parametrize("moves", [-1, 1.5, "many", True])
def test_garbled_move_count_fails(moves):
    with pytest.raises(GeneratorError, match="pad_moves must be a whole count"):
        with_pads(moves=moves).value_count("rows", "pad_moves")


# COMPACTION
def pads_in_a_row(layer, box, over, nets):
    sketch = Sketch("t")
    for key, net in enumerate(nets):
        cut = sketch.add("polycont", 283, 317, 2 * key, net=net, name="cut %s" % net)
        sketch.exact[cut.id] = 34
        hint = sketch.add(layer, *box, 2 * key, net=net, name="%s %s" % (layer, net))
        sketch.same(hint, 0, cut, 0, over)
        sketch.same(cut, 1, hint, 1, over)
    return compact(sketch, TABLE, TEMPLATE.site_width)


def test_a_bump_keeps_npc2_from_the_cell_edge(plan):
    rects, width, least = pads_in_a_row("npc", plan.pads["high"].bump, 20, ["A"])
    assert least == 54 + 74 + 54


def test_a_notch_leaves_psdm_of_full_width_at_the_cell_edge(plan):
    rects, width, least = pads_in_a_row(NOTCH, plan.pads["high"].notch, 22, ["A"])
    assert least == 76 + 78 + 76


@pytest.mark.parametrize("layer, over, space", [("npc", 20, 54), (NOTCH, 22, 76)])
def test_bumps_and_notches_of_two_pads_keep_their_spacing(plan, layer, over, space):
    box = plan.pads["high"].bump if layer == "npc" else plan.pads["high"].notch
    rects, _, _ = pads_in_a_row(layer, box, over, ["A", "B"])
    first, second = sorted((r for r in rects if r.layer == layer), key=lambda r: r.x0)
    assert second.x0 - first.x1 == space


def test_a_count_limit_in_the_rows_model_fails_with_cell_step_and_solver(plan, monkeypatch):
    import iglatchslice.tracks as tracks
    from iglatchslice.solver import solve
    circuit = read_cdl(ROOT / "cells/igls_latp_1/igls_latp_1.cdl", TEMPLATE, expect="igls_latp_1")
    intent = read_intent(ROOT / "cells/igls_latp_1/igls_latp_1.toml", circuit)
    placement = place(circuit, intent, plan.limits)
    monkeypatch.setattr(tracks, "solve", lambda *args, **kw: solve(*args, conflicts=1, **kw))
    with pytest.raises(GeneratorError, match="igls_latp_1 / tracks / CP-SAT: a count limit"):
        routings(placement, set(circuit.signal_ports()), plan, pad_rows=ALL_ROWS)
