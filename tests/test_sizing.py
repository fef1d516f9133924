import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import sizing  # noqa: E402

TBUF = ROOT / "cells/igls_tbuf_1/igls_tbuf_1.cdl"
INVERTER = """.SUBCKT inv A VGND VNB VPB VPWR Y
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
.ENDS inv"""


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / ("%s.py" % name))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# WIDTHS

def test_widths_at_the_limits_pass():
    sizing.check_widths({"MN": 0.42, "MNB": 0.65, "MP": 0.42, "MPB": 1.0})


@pytest.mark.parametrize("device, value", [("MN", 0.41), ("MN", 0.66), ("MP", 1.01), ("MP", 0.41),
                                           ("MP", 0.645)])
def test_widths_just_past_a_limit_or_off_grid_fail(device, value):
    with pytest.raises(ValueError, match=device):
        sizing.check_widths({device: value})


def test_widths_are_read_and_a_cdl_without_them_fails():
    assert sizing.widths_of(INVERTER) == {"MN": 0.42, "MP": 0.64}
    with pytest.raises(ValueError, match="MP"):
        sizing.widths_of(INVERTER.replace("W=0.64 ", ""))
    with pytest.raises(ValueError, match="no transistors"):
        sizing.widths_of(".SUBCKT inv A Y\n.ENDS inv")


def test_resize_changes_widths_only():
    text = TBUF.read_text()
    widths = dict(sizing.widths_of(text), MPZE=0.77, MNA=0.42)
    changed = sizing.resized(text, widths)
    assert sizing.widths_of(changed) == widths
    assert [line.split()[:5] for line in changed.split("\n")] == [line.split()[:5] for line in text.split("\n")]


def test_resize_with_a_missing_unknown_or_doubled_width_fails():
    with pytest.raises(ValueError, match="MP"):
        sizing.resized(INVERTER, {"MN": 0.42})
    with pytest.raises(ValueError, match="MNX"):
        sizing.resized(INVERTER, {"MN": 0.42, "MP": 0.64, "MNX": 0.42})
    with pytest.raises(ValueError, match="MN has no single"):
        sizing.resized(INVERTER.replace("L=0.15", "W=0.5 L=0.15", 1), {"MN": 0.42, "MP": 0.64})


def test_sized_copies_are_renamed_and_call_the_models(tmp_path):
    cells = sizing.write_cells(tmp_path, INVERTER, "inv_", {"a": {"MN": 0.5, "MP": 1.0}}, "kit_cell")
    assert list(cells.items()) == [("kit", "kit_cell"), ("a", "inv_a")]
    assert (tmp_path / "cells.spice").read_text().split("\n") == [
        ".SUBCKT inv_a A VGND VNB VPB VPWR Y",
        "XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.50 L=0.15",
        "XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15",
        ".ENDS inv_a", ""]
    with pytest.raises(ValueError):
        sizing.write_cells(tmp_path, INVERTER, "inv_", {"b": {"MN": 0.5, "MP": 1.05}}, "kit_cell")


# STIMULUS

def test_ramps_alternate_from_either_level():
    ramp = "%.6e" % (1e-9 + sizing.RAMP)
    assert sizing.pwl([1e-9], 1.8) == "PWL(0 0 1.000000e-09 0 %s 1.8)" % ramp
    assert sizing.pwl([1e-9], 1.8, start_high=True) == "PWL(0 1.8 1.000000e-09 1.8 %s 0)" % ramp


# NGSPICE OUTPUT

def test_measures_are_read():
    values, failed = sizing.measures("first_az_rise       =  1.500161e-10 targ=  8.3e-10 trig=  6.8e-10\n"
                                     "kit_held_low        =  -1.756172e-01\n")
    assert values == {"first_az_rise": pytest.approx(1.500161e-10), "kit_held_low": pytest.approx(-0.1756172)}
    assert failed == []


@pytest.mark.parametrize("line", [
    " .meas tran kit_az_rise trig v(a) val=2 rise=1 targ v(z) val=0.9 rise=1 failed!\n",
    "kit_az_rise         =   failed\n"])
def test_a_failed_measure_raises_unless_allowed(line):
    text = "kit_az_fall = 1.2e-10\n" + line
    with pytest.raises(RuntimeError, match="kit_az_rise"):
        sizing.measures(text)
    values, failed = sizing.measures(text, failed_ok=True)
    assert values == {"kit_az_fall": pytest.approx(1.2e-10)} and failed == ["kit_az_rise"]


@pytest.mark.parametrize("text", ["", "Error: no such file\n", "kit_az_rise = 1.2e-10\nkit_az_fall = nan0x\n"])
def test_missing_or_garbled_measures_fail(text):
    with pytest.raises(RuntimeError):
        sizing.measures(text, failed_ok=True)


# GENERATOR

def test_site_count_is_read_and_a_garbled_or_foreign_report_fails():
    line = "igls_tbuf_1: 9 sites (least width 3.820 um), 120 rects; cpu 5.88 s"
    assert sizing.parse_sites(line, "igls_tbuf_1") == (9, 3.82)
    with pytest.raises(RuntimeError):
        sizing.parse_sites("igls_tbuf_1: sites unknown", "igls_tbuf_1")
    with pytest.raises(RuntimeError):
        sizing.parse_sites(line.replace("tbuf", "latp"), "igls_tbuf_1")


@pytest.fixture(scope="module")
def copy(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing") / "repo"
    sizing.copy_repository(folder)
    return folder


def test_copy_holds_the_generator_rules_and_layout_intent(copy):
    for path in ("python/iglatchslice/build.py", "python/iglatchslice/intent.py", "spec/template.toml",
                 "rules/sky130A.toml", "cells/igls_tbuf_1/igls_tbuf_1.toml", "cells/igls_tbuf_1/igls_tbuf_1.cdl"):
        assert (copy / path).read_bytes() == (ROOT / path).read_bytes(), path
    assert not any((copy / name).exists() for name in (".venv", ".git", "build"))


def test_a_drawn_layout_reports_sites_that_hold_its_least_width(copy, tmp_path):
    count, least = sizing.draw(copy, "igls_tbuf_1", sizing.widths_of(TBUF.read_text()), tmp_path)
    assert (count - 1) * 0.46 < least <= count * 0.46


def test_a_refused_build_raises_with_the_generator_message(copy, tmp_path):
    intent = copy / "cells/igls_tbuf_1/igls_tbuf_1.toml"
    original = intent.read_text()
    intent.write_text(original.replace('columns = ["A"', 'columns = ["NOSUCH"'))
    try:
        with pytest.raises(sizing.BuildFailure, match="columns names NOSUCH"):
            sizing.draw(copy, "igls_tbuf_1", sizing.widths_of(TBUF.read_text()), tmp_path)
    finally:
        intent.write_text(original)


# BOTH BENCHES

@pytest.mark.parametrize("name, cell", [("latch_sizing", "igls_latp_1"), ("tbuf_sizing", "igls_tbuf_1")])
def test_every_candidate_resizes_its_cdl(name, cell):
    module = bench(name)
    text = (ROOT / "cells" / cell / ("%s.cdl" % cell)).read_text()
    for widths in module.CANDIDATES.values():
        sizing.check_widths(widths)
        assert sizing.widths_of(sizing.resized(text, widths)) == widths


# EXTRACTED NETLISTS

def test_a_deck_without_the_kit_library_includes_only_our_cells():
    head = sizing.deck_head("t", "tt_025C_1v80", kit_library=False)
    assert ".include cells.spice" in head and not any(str(sizing.KIT_CELLS) in line for line in head)
    assert ".include %s" % sizing.KIT_CELLS in sizing.deck_head("t", "tt_025C_1v80")


def test_columns_are_rewritten_and_an_intent_without_them_fails(tmp_path):
    intent = tmp_path / "cells" / "igls_tbuf_1" / "igls_tbuf_1.toml"
    intent.parent.mkdir(parents=True)
    intent.write_text('cell = "igls_tbuf_1"\ncolumns = ["A", "A_B"]\n')
    sizing.set_columns(tmp_path, "igls_tbuf_1", ["A_B", "A"])
    assert intent.read_text() == 'cell = "igls_tbuf_1"\ncolumns = ["A_B", "A"]\n'
    intent.write_text('cell = "igls_tbuf_1"\n')
    with pytest.raises(ValueError, match="no single columns line"):
        sizing.set_columns(tmp_path, "igls_tbuf_1", ["A"])


def test_a_drawn_layout_is_extracted_and_a_garbled_one_fails(copy, tmp_path):
    sizing.draw(copy, "igls_tbuf_1", sizing.widths_of(TBUF.read_text()), tmp_path)
    text = sizing.extract(copy, "igls_tbuf_1", tmp_path / "igls_tbuf_1.gds")
    assert ".subckt igls_tbuf_1 A TE VGND VNB VPB VPWR Z" in text
    assert sum(line.startswith("X") for line in text.split("\n")) == 8
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(sizing.BuildFailure, match="signoff extract"):
        sizing.extract(copy, "igls_tbuf_1", garbled)
