from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.compaction import compact
from iglatchslice.geometry import Sketch
from iglatchslice.rules import load_rules, parse_rules
from iglatchslice.sketch import RowPlan
from iglatchslice.template import load_template

ROOT = Path(__file__).resolve().parents[1]
BASE = {"kit": "sky130A", "tech": "libs.tech/magic/sky130A.tech", "unit_um": 0.005}


def table(*rules):
    return parse_rules(dict(BASE, rule=list(rules)))


SURROUND_ALL = dict(id="licon.5a", magic="surround", kind="surround", a=["ndiffc"],
                    b=["ndiff"], value=8, mode="all")
SURROUND_DIR = dict(id="licon.5c", magic="surround", kind="surround", a=["ndiffc"],
                    b=["ndiff"], value=12, mode="directional")
OVERHANG = dict(id="poly.7", magic="overhang", kind="overhang", a=["ndiff"], b=["nfet"],
                value=50)
WIDTH_Y = dict(id="diff/tap.2", magic="extend", kind="extend", a=["nfet"], b=["poly"],
               value=84)


@pytest.fixture(scope="module")
def plan():
    template = load_template(ROOT / "spec/template.toml")
    return RowPlan(template, load_rules(ROOT / "rules/sky130A.toml"))


def enclosed(y_margin, *rules):
    sketch = Sketch("t")
    outer = sketch.add("ndiff", 0, 34 + 2 * y_margin, 0, name="diffusion")
    inner = sketch.add("ndiffc", y_margin, y_margin + 34, 0, name="contact")
    sketch.exact[inner.id] = 34
    sketch.encloses.append((outer.id, inner.id))
    sketch.join(outer, inner)
    rects, _, _ = compact(sketch, table(*rules), 92)
    return rects[1].x0 - rects[0].x0


def test_directional_surround_met_in_y_needs_nothing_in_x():
    assert enclosed(12, SURROUND_DIR) == 0


def test_directional_surround_one_short_in_y_moves_to_x():
    assert enclosed(11, SURROUND_DIR) == 12


def test_surround_on_every_side_at_the_rule_and_one_under():
    assert enclosed(8, SURROUND_ALL) == 8
    with pytest.raises(GeneratorError, match="by 7 in y.*licon.5a"):
        enclosed(7, SURROUND_ALL)


def gate_end(width=84):
    sketch = Sketch("t")
    gate = sketch.add("nfet", 0, width, 2, name="gate")
    poly = sketch.add("poly", width, width + 30, 2, name="poly")
    end = sketch.add("ndiff", 0, width, 4, name="diffusion end")
    sketch.join(gate, end)
    sketch.join(gate, poly)
    sketch.same(gate, 1, end, 0)
    return sketch


def test_diffusion_end_reaches_the_overhang_exactly():
    rects, _, _ = compact(gate_end(), table(OVERHANG), 92)
    assert rects[2].x1 - rects[0].x1 == 50


def test_gate_width_in_y_at_the_rule_and_one_under():
    compact(gate_end(84), table(WIDTH_Y), 92)
    with pytest.raises(GeneratorError, match="83 tall.*diff/tap.2"):
        compact(gate_end(83), table(WIDTH_Y), 92)


def test_rule_lookup_takes_the_larger_value_in_either_order(plan):
    small = dict(id="li.3", magic="spacing", kind="spacing", a=["locali"], b=["locali"],
                 value=34, touching="ok")
    large = dict(small, id="li.3b", value=40)
    for rules in ((small, large), (large, small)):
        plan.rules = table(*rules)
        assert plan.rule("spacing", "locali", "locali") == 40
        assert plan.rule("spacing", "locali", "locali", rule_id="li.3") == 34
    with pytest.raises(GeneratorError, match="no spacing rule li.9"):
        plan.rule("spacing", "locali", "locali", rule_id="li.9")


def test_contacts_at_an_exact_fit_and_one_unit_short(plan):
    pitch = 34 + plan.contact_space
    assert len(plan.contacts(0, 34 + pitch, "t")) == 2
    assert len(plan.contacts(0, 33 + pitch, "t")) == 1
    assert plan.contacts(0, 34, "t") == [(0, 34)]
    with pytest.raises(GeneratorError, match="no room"):
        plan.contacts(0, 33, "t")


# ROUTING LEVELS AND PADS
def test_levels_are_the_li1_track_and_the_free_met1_tracks(plan):
    names = [level.name for level in plan.levels]
    assert names == ["li1", "met1 0.85", "met1 1.19", "met1 1.53"]
    assert plan.straps == {"WD": 102, "RBL_NEAR": 374, "RBL_FAR": 442}


def test_icg_row_keeps_its_own_straps_free():
    template = load_template(ROOT / "spec/template.toml")
    plan = RowPlan(template, load_rules(ROOT / "rules/sky130A.toml"), "icg")
    names = [level.name for level in plan.levels]
    assert names == ["li1", "met1 0.85", "met1 1.19", "met1 1.53", "met1 1.87"]
    assert plan.straps == {"CLK": 102, "TE": 442}


def test_unknown_row_fails():
    template = load_template(ROOT / "spec/template.toml")
    with pytest.raises(GeneratorError, match="no reserved tracks for row norow"):
        RowPlan(template, load_rules(ROOT / "rules/sky130A.toml"), "norow")


@pytest.mark.parametrize("y, message", [(0.50, "reserved track CLK at 0.500 um is not a met1 track"),
                                        (0.503, "tracks.met1.rows.icg.CLK")])
def test_row_track_off_the_tracks_or_the_grid_fails(y, message):
    from iglatchslice.template import Template
    template = load_template(ROOT / "spec/template.toml")
    data = dict(template.data)
    met1 = dict(template.data["tracks"]["met1"], rows={"icg": {"CLK": y}})
    data["tracks"] = dict(template.data["tracks"], met1=met1)
    with pytest.raises(GeneratorError, match=message):
        RowPlan(Template(data), load_rules(ROOT / "rules/sky130A.toml"), "icg")


def test_reserved_track_off_the_grid_fails():
    from iglatchslice.template import Template
    template = load_template(ROOT / "spec/template.toml")
    data = dict(template.data)
    data["tracks"] = {"met1": dict(template.data["tracks"]["met1"],
                                   reserved={"WD": 0.52})}
    with pytest.raises(GeneratorError, match="reserved track WD at 0.520 um"):
        RowPlan(Template(data), load_rules(ROOT / "rules/sky130A.toml"))


def test_pads_take_their_one_direction_overlap_in_y(plan):
    low, high = plan.polycont
    assert plan.li_pad == (low - 16, high + 16)
    assert plan.poly_over_pc == 16


def test_via_pad_keeps_met1_spacing_to_the_next_track(plan):
    (v0, v1), (p0, p1) = plan.via_box(170)
    assert (v0, v1) == (153, 187)
    assert p1 - p0 == 34 + 2 * plan.via_met1_all
    track_above = 170 + 68 - plan.met1_width // 2
    assert track_above - p1 >= plan.met1_space


def test_unequal_gates_share_a_narrow_piece_with_a_shoulder(plan):
    from iglatchslice.placement import Finger, Placed, Placement
    from iglatchslice.tracks import assign
    table = load_rules(ROOT / "rules/sky130A.toml")
    wide = Placed(Finger("MPA", 0, "pfet", "A", "Y", "VPWR", 200), False)
    narrow = Placed(Finger("MPB", 0, "pfet", "B", "Z", "VPWR", 84), True)
    placement = Placement("shoulder", ["A", "B"], [wide, narrow], [None, None], 2, 0)
    routing = assign(placement, {"A", "B", "Y", "Z"}, plan)
    shared = [p for p in routing.pieces if p.left_gate == 0 and p.right_gate == 1]
    assert [p.net for p in shared] == ["VPWR"]
    from iglatchslice.sketch import build_sketch
    sketch = build_sketch(placement, routing, plan, [])
    shoulders = [s for s in sketch.shapes if "shoulder" in s.name]
    assert len(shoulders) == 1 and shoulders[0].y1 - shoulders[0].y0 == 200
    piece = next(s for s in sketch.shapes if s.name == "pfet diffusion VPWR" and s.low == 4)
    assert piece.y1 - piece.y0 == 84
    rects, width, _ = compact(sketch, table, 92)
    by_name = {r.name: r for r in rects}
    gate_a = by_name["pfet MPA.0"]
    gate_b = by_name["pfet MPB.0"]
    shoulder = next(r for r in rects if "shoulder" in r.name)
    assert shoulder.x0 == gate_a.x1
    assert shoulder.x1 - gate_a.x1 >= 50                 # poly.7 overhang of the wide gate
    assert gate_b.x0 - shoulder.x1 >= 15                 # poly.4 to the narrow gate's poly
