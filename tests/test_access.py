from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.access import met2_patch, patch_size
from iglatchslice.geometry import Rect
from iglatchslice.template import Template, load_template

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "spec/template.toml")


def track(x0=0, x1=400):
    return Rect("metal1", x0, 156, x1, 184, "GATE", "met1 0.85 track GATE")


def test_patch_sits_on_a_met2_track_and_holds_via1(template):
    patch = met2_patch([track()], "GATE", "GCLK", template, 28, 400)
    centre = (patch.x0 + patch.x1) // 2
    assert (centre - 46) % 92 == 0
    assert (patch.x1 - patch.x0, patch.y1 - patch.y0) == (64, 52)
    assert patch.net == "GATE" and patch.y0 == 144
    assert patch_size(template) == (32, 26)


def test_patch_nearest_the_middle_wins(template):
    patch = met2_patch([track()], "GATE", "GCLK", template, 28, 400)
    assert (patch.x0 + patch.x1) // 2 == 230


def neighbour(x0):
    return Rect("metal1", x0, 140, x0 + 40, 200, "D", "other")


def test_neighbour_at_the_spacing_is_accepted_one_closer_is_not(template):
    # the middle line (230) patch spans 198 to 262
    right = met2_patch([track(), neighbour(262 + 28)], "GATE", "GCLK", template, 28, 400)
    assert (right.x0 + right.x1) // 2 == 230
    moved = met2_patch([track(), neighbour(262 + 27)], "GATE", "GCLK", template, 28, 400)
    assert (moved.x0 + moved.x1) // 2 != 230
    left = met2_patch([track(), neighbour(198 - 28 - 40)], "GATE", "GCLK", template, 28, 400)
    assert (left.x0 + left.x1) // 2 == 230


def test_no_room_fails(template):
    blockers = [Rect("metal1", x, 100, x + 10, 240, "D", "wall") for x in range(0, 400, 40)]
    with pytest.raises(GeneratorError, match="no met2 track crosses the met1 of GATE"):
        met2_patch([track()] + blockers, "GATE", "GCLK", template, 28, 400)


def test_keep_out_is_respected(template):
    with pytest.raises(GeneratorError, match="no met2 track"):
        met2_patch([track()], "GATE", "GCLK", template, 28, 400, keep_out=[(0, 150, 400, 160)])


def test_pin_without_a_met1_track_fails(template):
    with pytest.raises(GeneratorError, match="pin GATE has no met1 track"):
        met2_patch([Rect("locali", 0, 0, 40, 40, "GATE", "li1 pad GATE")], "GATE", "GCLK",
                   template, 28, 400)


def test_template_without_via1_sizes_fails(template):
    data = dict(template.data)
    data["pin_access"] = {"patch": "text only"}
    with pytest.raises(GeneratorError, match="via1 and via1_met1_enclosure"):
        met2_patch([track()], "GATE", "GCLK", Template(data), 28, 400)


def test_patch_reaches_over_a_short_gap_to_its_own_met1(template):
    # the middle line patch spans 198 to 262; the own via pad starts 7 further
    own = Rect("metal1", 269, 147, 327, 193, "GATE", "met1 via GATE")
    patch = met2_patch([track(), own], "GATE", "GCLK", template, 28, 400)
    assert patch.x1 == 269 and patch.x0 == 198
    far = Rect("metal1", 262 + 28, 147, 348, 193, "GATE", "met1 via GATE")
    assert met2_patch([track(), far], "GATE", "GCLK", template, 28, 400).x1 == 262
