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
