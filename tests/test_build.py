import functools
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iglatchslice import GeneratorError
from iglatchslice.access import met2_grid, patch_size
from iglatchslice.build import generate, main
from iglatchslice.compaction import margin
from iglatchslice.rules import load_rules
from iglatchslice.template import load_template

ROOT = Path(__file__).resolve().parents[1]


@functools.lru_cache(maxsize=None)
@functools.lru_cache(maxsize=None)
def built(cell):
    """The committed cell as the generator draws it, once per test session."""
    return generate(cell, ROOT)[0]


def value(table, rule_id):
    values = {r.value for r in table.rules if r.id == rule_id}
    assert len(values) == 1, rule_id
    return values.pop()


def test_clkinv_2_width_matches_the_hand_sum():
    table = load_rules(ROOT / "rules/sky130A.toml")
    layout = built("igls_clkinv_2")
    contact = value(table, "licon.1")
    around = value(table, "licon.5a")
    to_gate = value(table, "licon.11")
    gate = 30
    edge = margin("pdiff", table)
    assert edge == -(-value(table, "diff/tap.3") // 2)
    hand = 2 * (edge + around + contact + to_gate) + 3 * gate + 2 * (to_gate + contact + to_gate)
    assert hand == 362
    assert layout.properties_extra["least_width"] == hand
    assert layout.width == 4 * 92


def test_clkinv_4_fits_seven_sites():
    layout = built("igls_clkinv_4")
    assert layout.width <= 7 * 92


def makefile_cells():
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith("CELLS :="):
            return line.split(":=")[1].split()
    raise AssertionError("the Makefile names no CELLS")


@pytest.fixture(scope="module")
def latch():
    return built("igls_latp_1")


def test_latch_fits_twelve_sites(latch):
    assert latch.width <= 12 * 92


def test_latch_keeps_the_strap_tracks_free_but_for_its_wd_patch(latch):
    template = load_template(ROOT / "spec/template.toml")
    reserved = {name: template.units(y, name)
                for name, y in template.data["tracks"]["met1"]["reserved"].items()}
    band = 14 + 28                   # half a strap plus met1 spacing
    patches = []
    for rect in latch.on("metal1"):
        if rect.name == "rail":
            continue
        for name, y in reserved.items():
            if rect.y0 < y + band and rect.y1 > y - band:
                assert (name, rect.net) == ("WD", "D"), rect.describe()
                assert rect.y0 <= y - 14 and rect.y1 >= y + 14
                patches.append(rect)
    assert len(patches) == 1


@pytest.fixture(scope="module")
def driver():
    return built("igls_tbuf_1")


def test_driver_fits_the_eight_sites_of_ebufn_1(driver):
    assert driver.width == 8 * 92


def test_driver_te_stub_holds_its_re_patch_on_a_met2_line(driver):
    # TE has one polycont pad, so its met1 is a stub as tall as the via1
    # patch and one met2 pitch longer than the patch
    template = load_template(ROOT / "spec/template.toml")
    pitch, offset = met2_grid(template)
    half_x, half_y = patch_size(template)
    stubs = [r for r in driver.on("metal1") if r.net == "TE" and "track" in r.name]
    patches = [r for r in driver.on("metal1") if r.name == "RE access TE"]
    assert len(stubs) == 1 and len(patches) == 1
    stub, patch = stubs[0], patches[0]
    assert stub.width >= pitch + 2 * half_x
    assert stub.height == 2 * half_y == patch.height
    lines = [x for x in range(offset, driver.width, pitch)
             if stub.x0 <= x - half_x and x + half_x <= min(stub.x1, patch.x1)
             and patch.x0 <= x - half_x]
    assert lines


def test_clock_gate_keeps_its_row_straps_free_but_for_clk_and_sce():
    # the ICG row's CLK trunk and TE line take the place of the bit rows' straps
    layout = built("igls_icg_1")
    template = load_template(ROOT / "spec/template.toml")
    reserved = {name: template.units(y, name)
                for name, y in template.data["tracks"]["met1"]["rows"]["icg"].items()}
    owner = {"CLK": "CLK", "TE": "SCE"}
    band = 14 + 28
    patches = []
    for rect in layout.on("metal1"):
        if rect.name == "rail":
            continue
        for name, y in reserved.items():
            if rect.y0 < y + band and rect.y1 > y - band:
                assert rect.net == owner[name], rect.describe()
                patches.append(name)
    assert sorted(set(patches)) == ["CLK", "TE"]
    assert [r.net for r in layout.on("metal1") if r.name == "GCLK access GCLK"] == ["GCLK"]


def test_no_cell_draws_hvtp():
    # the abutment array's hvtp findings are between kit cells; ours draw none
    cells = makefile_cells()
    assert "igls_latp_1" in cells
    for cell in cells:
        layout = built(cell)
        assert not {rect.layer for rect in layout.rects} & {"hvtp", "hvtr", "lvtn"}, cell


def copy_cell(tmp_path, cell="igls_clkinv_2"):
    for part in ("spec", "rules"):
        shutil.copytree(ROOT / part, tmp_path / part)
    shutil.copytree(ROOT / "cells" / cell, tmp_path / "cells" / cell)
    return tmp_path / "cells" / cell


@pytest.mark.parametrize("target, text, message", [
    ("cdl", "MN Y A VGND\n", "igls_clkinv_2"),
    ("toml", "cell = [\n", "not valid TOML"),
    ("toml", None, "cannot read layout intent"),
    ("cdl", None, "cannot read"),
])
def test_bad_input_leaves_no_view(tmp_path, capsys, target, text, message):
    cell_dir = copy_cell(tmp_path)
    path = cell_dir / ("igls_clkinv_2.%s" % target)
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    out = tmp_path / "build"
    out.mkdir()
    for ext in ("mag", "gds", "lef"):
        (out / ("igls_clkinv_2.%s" % ext)).write_text("stale")
    status = main(["--root", str(tmp_path), "--out", str(out), "igls_clkinv_2"])
    assert status == 1
    assert message in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_garbled_rule_table_fails(tmp_path, capsys):
    copy_cell(tmp_path)
    (tmp_path / "rules/sky130A.toml").write_text("[[rule]]\nid = 'x'\n")
    status = main(["--root", str(tmp_path), "--out", str(tmp_path / "build"), "igls_clkinv_2"])
    assert status == 1
    assert "rules" in capsys.readouterr().err


def test_build_writes_gds_and_lef(tmp_path):
    copy_cell(tmp_path)
    out = tmp_path / "build"
    assert main(["--root", str(tmp_path), "--out", str(out), "igls_clkinv_2"]) == 0
    lef = (out / "igls_clkinv_2.lef").read_text()
    assert lef.startswith("# Generated by Magic lef write")
    for line in ("CLASS CORE ;", "SITE unithd ;", "SYMMETRY X Y ;", "SIZE 1.840 BY 2.720 ;",
                 "USE POWER ;", "USE GROUND ;", "SHAPE ABUTMENT ;"):
        assert line in lef
    assert (out / "igls_clkinv_2.gds").stat().st_size > 0


# INTENT SWAP (design review R6)
def swapped_root(tmp_path, intent):
    cell = copy_cell(tmp_path, "igls_latp_1")
    shutil.copy(ROOT / "tests/cases/latch_intent_swap" / intent, cell / "igls_latp_1.toml")
    return tmp_path


def labels_on_their_nets(layout):
    for label in layout.labels:
        if label.text in ("D", "GATE", "Q"):
            under = [r for r in layout.rects if r.layer == label.layer
                     and r.x0 <= label.x0 and label.x1 <= r.x1
                     and r.y0 <= label.y0 and label.y1 <= r.y1]
            assert under and all(r.net == label.text for r in under), label.text


def test_intent_swap_of_the_straps_stops_the_build(tmp_path):
    # D's one polycont would need a met1 stub for the GCLK patch
    with pytest.raises(GeneratorError, match="igls_latp_1 / tracks / CP-SAT: the li1 track and "
                       "the free met1 tracks cannot hold"):
        generate("igls_latp_1", swapped_root(tmp_path, "swapped.toml"))


def test_wd_on_gate_moves_the_patch_and_keeps_every_label(tmp_path):
    layout, _ = generate("igls_latp_1", swapped_root(tmp_path, "wd_on_gate.toml"))
    patches = [r for r in layout.on("metal1") if "WD patch" in r.name]
    assert [r.net for r in patches] == ["GATE"]
    labels_on_their_nets(layout)


# THE NARROWEST ROUTING
def test_narrower_keeps_the_least_width_in_either_order():
    from iglatchslice.build import narrower
    wide = ("wide", ([], 184, 150), 0)
    thin = ("thin", ([], 184, 149), 1)
    assert narrower(narrower(None, wide), thin) is thin
    assert narrower(narrower(None, thin), wide) is thin


def test_narrower_keeps_the_first_on_a_tie():
    from iglatchslice.build import narrower
    first = ("first", ([], 184, 150), 0)
    later = ("later", ([], 184, 150), 1)
    assert narrower(narrower(None, first), later) is first


def test_no_routing_that_compacts_fails_and_says_why(monkeypatch):
    from iglatchslice import build

    def refuse(sketch, table, site_width):
        raise GeneratorError("positive cycle of 2 arcs", cell=sketch.cell, step="compaction")

    monkeypatch.setattr(build, "compact", refuse)
    with pytest.raises(GeneratorError, match="igls_clkinv_2 / compaction: no routing of \\d+ "
                                             "compacts; the first failed with: .*positive cycle"):
        generate("igls_clkinv_2", ROOT)
