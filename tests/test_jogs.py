from dataclasses import replace
from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.geometry import Rect
from iglatchslice.jogs import check_unmoved, clean_jogs, find_jogs, main, read_case
from iglatchslice.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/jogs"
TABLE = load_rules(ROOT / "rules/sky130A.toml")
WIDTH = 460


def boxes(rects):
    return [rect.box() for rect in rects]


def notched(neighbour_x0, layer="locali"):
    """Net A is 44 wide below and 34 wide above, so the upper right edge is a 10-unit jog."""
    return [Rect(layer, 100, 100, 144, 300, "A", "A lower"),
            Rect(layer, 100, 300, 134, 340, "A", "A upper"),
            Rect(layer, neighbour_x0, 334, neighbour_x0 + 34, 440, "B", "B strip")]


# STRAIGHTENING
def test_free_jog_is_straightened():
    rects, width = read_case(CASES / "beside_neighbour.toml")
    cleaned, straightened, refused = clean_jogs(rects, TABLE, width)
    assert (straightened, refused) == (1, 0)
    assert boxes(cleaned) == [(100, 100, 134, 300), (100, 300, 134, 340), (200, 100, 234, 340)]
    assert rects[1].box() == (100, 300, 144, 340)


def test_crowding_jog_is_refused_and_nothing_moves():
    rects, width = read_case(CASES / "crowded.toml")
    notes = []
    cleaned, straightened, refused = clean_jogs(rects, TABLE, width, notes=notes)
    assert (straightened, refused) == (0, 1)
    assert boxes(cleaned) == boxes(rects)
    assert "li.3" in notes[0] and "B strip" in notes[0]


@pytest.mark.parametrize("neighbour_x0, straightened", [(177, 0), (178, 1)])
def test_spacing_limit_after_the_move(neighbour_x0, straightened):
    rects = notched(neighbour_x0)
    cleaned, done, refused = clean_jogs(rects, TABLE, WIDTH)
    assert (done, refused) == (straightened, 1 - straightened)
    assert cleaned[1].x1 == (144 if straightened else 134)
    assert boxes(cleaned)[::2] == boxes(rects)[::2]


def test_shorter_piece_moves_in_either_order():
    upper_short = [Rect("locali", 100, 100, 134, 300, "A", "long"),
                   Rect("locali", 100, 300, 144, 340, "A", "short")]
    lower_short = [Rect("locali", 100, 100, 144, 140, "A", "short"),
                   Rect("locali", 100, 140, 134, 340, "A", "long")]
    for rects in (upper_short, lower_short):
        cleaned, done, _ = clean_jogs(rects, TABLE, WIDTH)
        assert done == 1
        moved = [new for old, new in zip(rects, cleaned) if old != new]
        assert [rect.name for rect in moved] == ["short"]
        assert moved[0].x1 == 134


def test_left_jog_is_straightened():
    rects = [Rect("metal1", 100, 100, 134, 300, "A", "long"),
             Rect("metal1", 90, 300, 134, 340, "A", "short")]
    cleaned, done, refused = clean_jogs(rects, TABLE, WIDTH)
    assert (done, refused) == (1, 0)
    assert cleaned[1].box() == (100, 300, 134, 340)


@pytest.mark.parametrize("step, jogs", [(33, 1), (34, 0)])
def test_a_step_as_wide_as_the_least_width_is_wiring(step, jogs):
    rects = [Rect("locali", 100, 100, 134, 300, "A", "long"),
             Rect("locali", 100, 300, 134 + step, 340, "A", "short")]
    assert len(find_jogs(rects, TABLE)) == jogs


def test_diffusion_is_never_reshaped():
    rects = [Rect("ndiff", 100, 100, 134, 300, "A", "long"),
             Rect("ndiff", 100, 300, 144, 340, "A", "short")]
    assert find_jogs(rects, TABLE) == []
    assert clean_jogs(rects, TABLE, WIDTH)[1:] == (0, 0)


def test_narrowing_that_breaks_width_waits_for_the_other_side():
    # The right edge alone would leave 24 units; after the left edge grows it leaves 34.
    rects = [Rect("locali", 100, 100, 134, 300, "A", "long"),
             Rect("locali", 110, 300, 144, 340, "A", "short")]
    cleaned, done, refused = clean_jogs(rects, TABLE, WIDTH)
    assert (done, refused) == (2, 0)
    assert cleaned[1].box() == (100, 300, 134, 340)


def test_contact_surround_blocks_the_move():
    rects = [Rect("locali", 100, 100, 134, 300, "A", "strip"),
             Rect("locali", 100, 300, 166, 334, "A", "pad"),
             Rect("polycont", 116, 300, 150, 334, "A", "contact")]
    notes = []
    cleaned, done, refused = clean_jogs(rects, TABLE, WIDTH, notes=notes)
    assert (done, refused) == (0, 1)
    assert boxes(cleaned) == boxes(rects)
    assert "li.5" in notes[0]


def test_growth_past_the_cell_edge_margin_is_refused():
    # locali margin is 17 (half of li.3); the lower piece already sits at 17 from the right edge
    rects = [Rect("locali", 400, 100, WIDTH - 17, 300, "A", "lower"),
             Rect("locali", 400, 300, WIDTH - 27, 340, "A", "upper")]
    cleaned, done, refused = clean_jogs(rects, TABLE, WIDTH)
    assert (done, refused) == (1, 0)
    assert cleaned[1].x1 == WIDTH - 17
    assert clean_jogs(rects, TABLE, WIDTH - 1)[1:] == (0, 1)


# INVARIANT
def test_invariant_sees_a_moved_neighbour():
    before = notched(200)
    after = list(before)
    after[1] = replace(before[1], x1=144)
    check_unmoved(before, after, {(1, "x1")})
    after[2] = replace(before[2], x0=190)
    with pytest.raises(GeneratorError, match="moved an edge it was not straightening.*B strip") \
            as caught:
        check_unmoved(before, after, {(1, "x1")})
    assert caught.value.step == "jogs"


def test_invariant_sees_another_edge_of_the_moved_rectangle():
    before = notched(200)
    after = list(before)
    after[1] = replace(before[1], x0=90, x1=144)
    with pytest.raises(GeneratorError, match="A upper.*x0 100 -> 90"):
        check_unmoved(before, after, {(1, "x1")})


def test_invariant_sees_a_lost_rectangle():
    before = notched(200)
    with pytest.raises(GeneratorError, match="number of rectangles"):
        check_unmoved(before, before[:2], set())


# GARBLED INPUT
def test_inside_out_rectangle_fails():
    rects = notched(200)
    rects[0].x0 = 200
    with pytest.raises(GeneratorError, match="negative size"):
        clean_jogs(rects, TABLE, WIDTH)


def test_unknown_layer_fails():
    rects = notched(200) + [Rect("metal7", 0, 0, 10, 10, "A", "odd")]
    with pytest.raises(GeneratorError, match="metal7"):
        clean_jogs(rects, TABLE, WIDTH)


def test_fractional_coordinate_fails():
    rects = notched(200)
    rects[2].x1 = 234.5
    with pytest.raises(GeneratorError, match="whole number"):
        clean_jogs(rects, TABLE, WIDTH)


@pytest.mark.parametrize("text, message", [
    ("width = 460\n[[rect]]\nlayer = 'locali'\nbox = [50, 0, 40, 10]\n", "negative size"),
    ("width = 460\n[[rect]]\nlayer = 'locali'\nbox = [0, 0, 10]\n", "four whole numbers"),
    ("width = 460\n[[rect]]\nlayer = 'locali'\nbox = [0, 0, 10, 10]\ncolour = 1\n",
     "unknown keys"),
    ("width = 460\n", "no \\[\\[rect\\]\\]"),
    ("width = [\n", "not valid TOML"),
])
def test_garbled_case_file_fails(tmp_path, text, message):
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(GeneratorError, match=message):
        read_case(path)


def test_command_line(tmp_path, capsys):
    assert main([str(CASES / "beside_neighbour.toml"),
                 "--rules", str(ROOT / "rules/sky130A.toml")]) == 0
    assert "1 jogs straightened, 0 refused" in capsys.readouterr().out
    assert main([str(tmp_path / "missing.toml"),
                 "--rules", str(ROOT / "rules/sky130A.toml")]) == 1
    assert "cannot read" in capsys.readouterr().err


# CORNERS THAT MAGIC SPARES
# poly.4 carries corner_ok: a poly end that meets the diffusion beside its gate
# at a corner is legal, but poly pushed under the diffusion's edge is not.
def under_gate(diff_bottom, poly_top):
    """A p gate between two diffusions, its poly column and a wider pad below it."""
    return [Rect("pdiff", 236, diff_bottom, 314, 497, "A", "left diffusion"),
            Rect("pfet", 314, diff_bottom, 344, 497, "G", "gate"),
            Rect("pdiff", 344, diff_bottom, 422, 497, "B", "right diffusion"),
            Rect("poly", 314, 199, 344, poly_top, "G", "gate column"),
            Rect("poly", 302, 199, 356, 265, "G", "poly pad")]


def test_poly_under_the_diffusion_beside_its_gate_is_refused():
    rects = under_gate(297, 297)
    notes = []
    cleaned, straightened, refused = clean_jogs(rects, TABLE, WIDTH, notes=notes)
    assert (straightened, refused) == (0, 2)
    assert boxes(cleaned) == boxes(rects)
    assert all("poly.4" in note for note in notes)


@pytest.mark.parametrize("diff_bottom, straightened", [(296, 0), (297, 2)])
def test_poly_spacing_limit_below_the_diffusion(diff_bottom, straightened):
    # a poly end 14 or 15 below two diffusions (poly.4 is 15), with no gate
    rects = [rect for rect in under_gate(diff_bottom, 282) if rect.layer != "pfet"]
    cleaned, done, refused = clean_jogs(rects, TABLE, WIDTH)
    assert (done, refused) == (straightened, 2 - straightened)
    assert cleaned[2].box() == ((302, 199, 356, 282) if straightened else (314, 199, 344, 282))
