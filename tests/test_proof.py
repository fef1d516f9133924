import re
from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.geometry import Layout, Rect
from iglatchslice.magic import read_mag, write_mag
from iglatchslice.proof import main, prove
from iglatchslice.rules import RuleTable, load_rules

ROOT = Path(__file__).resolve().parents[1]
TABLE = load_rules(ROOT / "rules" / "sky130A.toml", kit="sky130A")
INVERTER = ROOT / "tests" / "cases" / "proof" / "exp_inv.mag"


def rules(*keys):
    """The table's own rules, picked by id or by (id, kind)."""
    picked = [rule for rule in TABLE.rules if rule.id in keys or (rule.id, rule.kind) in keys]
    assert picked, keys
    return RuleTable("picked", TABLE.kit, TABLE.tech, picked)


def layout(*shapes, hints=None):
    return Layout("t", 0, 0, [Rect(layer, *box) for layer, box in shapes], hints=hints or {})


def lines(findings):
    return [str(finding) for finding in findings]


def inverter(change=None):
    """The hand-drawn inverter, with one rect moved: (layer, old box, new box)."""
    cell = read_mag(INVERTER)
    if change:
        layer, old, new = change
        moved = [rect for rect in cell.rects if rect.layer == layer and rect.box() == old]
        assert len(moved) == 1
        moved[0].x0, moved[0].y0, moved[0].x1, moved[0].y1 = new
    return cell


def gate(length, width=84):
    return layout(("ndiff", (0, 0, 50, width)), ("nfet", (50, 0, 50 + length, width)),
                  ("ndiff", (50 + length, 0, 100 + length, width)),
                  ("poly", (50, width, 50 + length, width + 26)),
                  ("poly", (50, -26, 50 + length, 0)))


# SPACING
def test_spacing_at_the_rule_is_proved():
    cell = layout(("locali", (0, 0, 34, 100)), ("locali", (68, 0, 102, 100)))
    assert prove(cell, rules(("li.3", "spacing"))) == []


def test_spacing_one_unit_under_names_rule_and_shapes():
    cell = layout(("locali", (0, 0, 34, 100)), ("locali", (67, 0, 101, 100)))
    found = lines(prove(cell, rules(("li.3", "spacing"))))
    assert len(found) == 1
    assert found[0].startswith("t: sat: li.3 (spacing) between locali (0 0 34 100) and "
                               "locali (67 0 101 100) at (")
    assert "distance 33, rule 34" in found[0]


@pytest.mark.parametrize("order", [1, -1])
def test_two_violations_of_different_size_are_both_listed(order):
    shapes = [("locali", (0, 0, 34, 100)), ("locali", (67, 0, 101, 100)),
              ("locali", (131, 0, 165, 100))]
    found = " ".join(lines(prove(layout(*shapes[::order]), rules(("li.3", "spacing")))))
    assert "distance 33, rule 34" in found and "distance 30, rule 34" in found


def test_notch_in_one_region_fails_and_l_shape_is_proved():
    notch = layout(("locali", (0, 0, 34, 200)), ("locali", (64, 0, 98, 200)),
                   ("locali", (0, 0, 98, 34)))
    found = lines(prove(notch, rules(("li.3", "spacing"))))
    assert len(found) == 1 and "gap 30 within one region" in found[0]
    wide = layout(("locali", (0, 0, 34, 200)), ("locali", (68, 0, 102, 200)),
                  ("locali", (0, 0, 102, 34)))
    assert prove(wide, rules(("li.3", "spacing"))) == []
    ell = layout(("locali", (0, 0, 34, 200)), ("locali", (0, 0, 200, 34)))
    assert prove(ell, rules(("li.3", "spacing"), ("li.1", "width"))) == []


def test_corners_of_one_region_that_meet_fail():
    loop = [("locali", (0, -134, 34, 0)), ("locali", (0, -134, 200, -100)),
            ("locali", (166, -134, 200, 68)), ("locali", (68, 34, 200, 68))]
    touching = layout(("locali", (0, 0, 34, 34)), ("locali", (34, 34, 68, 68)), *loop)
    found = lines(prove(touching, rules(("li.3", "spacing"))))
    assert len(found) == 1 and "gap 0 within one region" in found[0]
    diagonal = layout(("locali", (0, 0, 34, 34)), ("locali", (44, 44, 78, 78)),
                      ("locali", (0, -134, 34, 0)), ("locali", (0, -134, 200, -100)),
                      ("locali", (166, -134, 200, 78)), ("locali", (78, 44, 200, 78)))
    found = lines(prove(diagonal, rules(("li.3", "spacing"))))
    assert len(found) == 1 and "gap 10 within one region" in found[0]


def test_poly_diagonal_to_diffusion_fails_without_a_transistor_in_the_corner():
    cell = layout(("ndiff", (0, 0, 100, 100)), ("poly", (105, 105, 135, 200)))
    found = lines(prove(cell, rules("poly.4")))
    assert len(found) == 1 and "poly.4 (spacing) between poly (105 105 135 200) and ndiff" \
        in found[0]
    assert prove(gate(30), rules("poly.4")) == []


# WIDTH AND AREA
def test_width_one_unit_under_fails():
    assert prove(layout(("locali", (0, 0, 34, 100))), rules(("li.1", "width"))) == []
    found = lines(prove(layout(("locali", (0, 0, 33, 100))), rules(("li.1", "width"))))
    assert found and all("li.1 (width) in locali (0 0 33 100)" in line for line in found)


def test_jog_narrower_than_the_rule_across_its_corner_fails():
    # Magic's width check flags this jog too (corner extension of the edge rule).
    cell = layout(("locali", (0, 0, 34, 100)), ("locali", (10, 100, 44, 200)))
    found = lines(prove(cell, rules(("li.1", "width"))))
    assert any("concave corner at (34 100)" in line for line in found)


def test_area_per_region():
    assert prove(layout(("locali", (0, 0, 66, 34))), rules("li.6")) == []
    found = lines(prove(layout(("locali", (0, 0, 65, 34))), rules("li.6")))
    assert len(found) == 1 and "area 2210, rule 2244" in found[0]
    joined = layout(("locali", (0, 0, 34, 34)), ("locali", (34, 0, 66, 34)))
    assert prove(joined, rules("li.6")) == []


# TRANSISTORS
def test_gate_of_exact_length_is_proved():
    assert prove(gate(30), rules("poly.1a", "diff/tap.2", "poly.7", "poly.8")) == []


def test_gate_one_unit_long_fails_exact_width():
    found = lines(prove(gate(31), rules("poly.1a")))
    assert len(found) == 2
    assert all("poly.1a (extend)" in line and "longer than 30 (exact_width)" in line
               for line in found)


def test_gate_one_unit_short_fails_width_and_extend():
    found = " ".join(lines(prove(gate(29), rules("poly.1a"))))
    assert "poly.1a (width)" in found
    assert "extension shorter than 30" in found


def test_transistor_width_under_the_rule_fails():
    assert prove(gate(30, 84), rules("diff/tap.2")) == []
    found = lines(prove(gate(30, 83), rules("diff/tap.2")))
    assert found and all("diff/tap.2 (extend)" in line for line in found)


def test_gate_side_against_nothing_fails_overhang():
    cell = layout(("ndiff", (0, 0, 50, 84)), ("nfet", (50, 0, 80, 84)),
                  ("poly", (50, 84, 80, 110)), ("poly", (50, -26, 80, 0)))
    found = lines(prove(cell, rules("poly.7", "poly.8")))
    assert len(found) == 2
    assert all("nfet (50 0 80 84) and nothing (right side)" in line for line in found)


def test_transistor_painted_over_strips_is_the_drawn_transistor():
    # ndiff and poly drawn as crossing strips, as Magic's paint table composes them
    crossing = layout(("ndiff", (0, 0, 130, 84)), ("poly", (50, -26, 80, 110)))
    painted = layout(("ndiff", (0, 0, 130, 84)), ("poly", (50, -26, 80, 110)),
                     ("nfet", (50, 0, 80, 84)))
    table = rules("poly.1a", "diff/tap.2", "poly.4", "poly.7", "poly.8", "diff/tap.1")
    assert prove(crossing, table) == []
    assert prove(painted, table) == []


def test_unmodelled_overlap_fails():
    cell = layout(("ndiff", (0, 0, 100, 84)), ("pdiff", (50, 0, 150, 84)))
    with pytest.raises(GeneratorError, match="does not model") as error:
        prove(cell, rules("diff/tap.1"))
    assert error.value.cell == "t" and error.value.step == "proof"


def test_unknown_layer_fails():
    with pytest.raises(GeneratorError, match="metal2 is not known"):
        prove(layout(("metal2", (0, 0, 100, 100))), rules("li.1"))


# SURROUND
def test_surround_at_the_rule_and_one_under():
    table = rules("met1.4")
    inside = layout(("viali", (0, 0, 34, 34)), ("metal1", (-6, -6, 40, 40)))
    assert prove(inside, table) == []
    short = layout(("viali", (0, 0, 34, 34)), ("metal1", (-5, -6, 40, 40)))
    found = lines(prove(short, table))
    assert len(found) == 1
    assert found[0].startswith("t: sat: met1.4 (surround) between viali (0 0 34 34) and metal1")


def test_surround_needs_its_corners():
    # Magic flags this plus-shaped cover at the contact corners as well.
    plus = layout(("viali", (0, 0, 34, 34)), ("metal1", (-6, 0, 40, 34)),
                  ("metal1", (0, -6, 34, 40)))
    assert len(prove(plus, rules("met1.4"))) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_two_short_surrounds_are_both_listed(order):
    shapes = [("viali", (0, 0, 34, 34)), ("viali", (200, 0, 234, 34)),
              ("metal1", (-5, -6, 40, 40)), ("metal1", (197, -6, 240, 40))]
    found = lines(prove(layout(*shapes[::order]), rules("met1.4")))
    assert len(found) == 2
    assert any("viali (0 0 34 34)" in line for line in found)
    assert any("viali (200 0 234 34)" in line for line in found)


def test_directional_surround_in_x_only_is_proved():
    table = rules("met1.5")
    assert prove(layout(("viali", (0, 0, 34, 34)), ("metal1", (-12, -6, 46, 40))), table) == []
    assert prove(layout(("viali", (0, 0, 34, 34)), ("metal1", (-6, -12, 40, 46))), table) == []


def test_directional_surround_in_neither_direction_fails():
    found = lines(prove(layout(("viali", (0, 0, 34, 34)), ("metal1", (-11, -6, 46, 40))),
                        rules("met1.5")))
    assert len(found) == 1 and "in neither x nor y" in found[0]


def test_mask_hint_band_must_enclose_diffusion():
    cell = layout(("ndiff", (40, 47, 176, 131)), hints={"nsdm": [(0, -38, 276, 156)]})
    assert prove(cell, rules("nsd.5a")) == []
    cell.hints["nsdm"] = [(0, -38, 276, 155)]
    found = lines(prove(cell, rules("nsd.5a")))
    assert len(found) == 1 and "nsdm mask hint (0 -38 276 155)" in found[0]


def test_reversed_mask_hint_fails():
    with pytest.raises(GeneratorError, match="mask hint nsdm"):
        prove(layout(hints={"nsdm": [(10, 0, 0, 10)]}), rules("nsd.1"))


# THE HAND-DRAWN INVERTER
def test_inverter_is_proved_with_the_whole_table():
    findings = prove(inverter(), TABLE)
    assert findings == []
    assert findings.rules == len(TABLE.rules) and findings.queries >= len(TABLE.rules)


@pytest.mark.parametrize("change, rule", [
    (("ndiffc", (48, 72, 82, 106), (49, 72, 83, 106)), "licon.11 (spacing)"),
    (("locali", (32, 215, 98, 249), (32, 215, 101, 249)), "li.3 (spacing)"),
    (("viali", (121, -17, 155, 17), (100, -17, 134, 17)), "mcon.2 (spacing)"),
])
def test_inverter_with_a_spacing_one_unit_under_fails(change, rule):
    found = lines(prove(inverter(change), TABLE))
    assert any(rule in line for line in found)


@pytest.mark.parametrize("change", [
    ("locali", (32, 215, 98, 249), (32, 215, 100, 249)),
    ("viali", (121, -17, 155, 17), (101, -17, 135, 17)),
])
def test_inverter_with_a_spacing_at_the_rule_is_proved(change):
    assert prove(inverter(change), TABLE) == []


# FAILURES
def test_solver_limit_is_a_failure():
    with pytest.raises(GeneratorError, match="z3 returned unknown") as error:
        prove(inverter(), rules("li.1"), rlimit=1)
    assert (error.value.cell, error.value.step, error.value.solver) == ("exp_inv", "proof", "z3")


def test_listing_stops_after_fifty_violations():
    squares = [("locali", (100 * k, 0, 100 * k + 20, 20)) for k in range(60)]
    found = lines(prove(layout(*squares), rules(("li.1", "width"))))
    assert len(found) == 51 and "listing stopped after 50 violations" in found[-1]


# COMMAND LINE
def run(capsys, *arguments):
    code = main(["--rules", str(ROOT / "rules" / "sky130A.toml"),
                 "--template", str(ROOT / "spec" / "template.toml"), *map(str, arguments)])
    return code, capsys.readouterr().out.splitlines()


def test_command_line_proves_the_inverter(capsys):
    code, out = run(capsys, INVERTER)
    assert code == 0
    assert re.fullmatch(r"exp_inv: proved, %d rules, \d+ queries" % len(TABLE.rules), out[0])


def test_command_line_lists_violations(capsys, tmp_path):
    path = tmp_path / "narrow.mag"
    write_mag(inverter(("ndiffc", (48, 72, 82, 106), (49, 72, 83, 106))), path)
    code, out = run(capsys, INVERTER, path)
    assert code == 1
    assert out[0].startswith("exp_inv: proved")
    assert any(line.startswith("narrow: sat: licon.11 (spacing) between ndiffc (49 72 83 106) "
                               "and nfet (93 47 123 131) at (") for line in out[1:])


def test_command_line_fails_on_a_missing_layout(capsys, tmp_path):
    code, out = run(capsys, tmp_path / "missing.mag", INVERTER)
    assert code == 1
    assert out[0].startswith("missing: magic: cannot read")
    assert out[1].startswith("exp_inv: proved")


@pytest.mark.parametrize("line, message", [
    ("rect 93 47 12x 131", "not a list of whole numbers"),
    ("rect 123 47 93 131", "negative size"),
    ("rect 93 47 123", "unexpected"),
])
def test_command_line_fails_on_a_garbled_layout(capsys, tmp_path, line, message):
    path = tmp_path / "garbled.mag"
    path.write_text(INVERTER.read_text().replace("rect 93 47 123 131", line))
    code, out = run(capsys, path)
    assert code == 1 and out[0].startswith("garbled: ") and message in out[0]


def test_command_line_fails_on_a_table_for_another_kit(capsys, tmp_path):
    path = tmp_path / "nokit.toml"
    path.write_text((ROOT / "rules" / "sky130A.toml").read_text()
                    .replace('kit = "sky130A"', 'kit = "nokit"'))
    code = main(["--rules", str(path), "--template", str(ROOT / "spec" / "template.toml"),
                 str(INVERTER)])
    assert code == 1 and "nokit" in capsys.readouterr().out


# POLYCONT ROWS OFF THE MIDDLE
LOW_PAD = ROOT / "tests" / "cases" / "proof" / "low_pad.mag"


def low_pad(down=0):
    """The hand-drawn low pad over a 0.42 um nfet, with the pad moved down."""
    cell = read_mag(LOW_PAD)
    for rect in cell.rects:
        if rect.layer in ("polycont", "locali") or (rect.layer == "poly" and rect.x0 == 81):
            rect.y0, rect.y1 = rect.y0 - down, rect.y1 - down
    band, bump = cell.hints["npc"]
    cell.hints["npc"] = [band, (bump[0], bump[1] - down, bump[2], bump[3])]
    return cell


def test_low_pad_at_the_rule_is_proved():
    assert prove(low_pad(), TABLE) == []


def test_low_pad_one_unit_too_close_fails_licon14_and_npc4_on_the_nfet():
    found = lines(prove(low_pad(1), TABLE))
    assert any("licon.14" in line and "nfet (93 47 123 131)" in line for line in found)
    assert any("npc.4" in line and "nfet (93 47 123 131)" in line for line in found)
    assert all("licon.14" in line or "npc.4" in line for line in found)


def high_pad(notch_top=None):
    """A polycont of the high row under the psdm band, cut back to notch_top."""
    band = (-100, 271, 200, 582)
    boxes = [band]
    if notch_top is not None:
        boxes = [(-100, 271, -22, notch_top), (56, 271, 200, notch_top), (-100, notch_top, 200, 582)]
    return layout(("polycont", (0, 283, 34, 317)), hints={"psdm": boxes})


@pytest.mark.parametrize("notch_top, refused", [(None, True), (338, True), (339, False)])
def test_polycont_keeps_licon9_from_psdm_as_drawn(notch_top, refused):
    found = lines(prove(high_pad(notch_top), rules(("licon.9", "spacing"))))
    assert bool(found) == refused
    assert all("licon.9" in line and "polycont (0 283 34 317)" in line
               and "psdm mask hint" in line for line in found)


@pytest.mark.parametrize("bottom, refused", [(312, True), (269, False)])
def test_top_bump_must_join_the_npc_band(bottom, refused):
    cell = layout(hints={"npc": [(0, 195, 300, 269), (113, bottom, 187, 386)]})
    found = lines(prove(cell, rules("npc.2")))
    assert bool(found) == refused
    assert all("npc.2" in line for line in found)
