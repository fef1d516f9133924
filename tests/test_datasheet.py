import dataclasses
import json
import os
import re
from pathlib import Path

import pytest

from iglatchslice import datasheet
from iglatchslice.characterise import describe
from iglatchslice.datasheet import DatasheetError
from iglatchslice.views import ViewError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/datasheet"
CONFIG = CASES / "config.toml"
REPORT = CASES / "report/report.json"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]
LIBERTY = str(ROOT / "liberty/iglatchslice__{corner}.lib")
KIT_LIBERTY = str(PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib")
PROPERTIES = PDK_ROOT / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
LEF = str(ROOT / "cells/{cell}/{cell}.lef")
CDL = str(ROOT / "cells/{cell}/{cell}.cdl")
GDS = str(ROOT / "build/cells/{cell}.gds")
CELL = "igls_clkinv_2"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    path = tmp_path_factory.mktemp("figures") / "figures.csv"
    datasheet.copy_figures(REPORT, CONFIG, path)
    return path


@pytest.fixture(scope="module")
def sources(figures):
    return datasheet.read_sources(list(datasheet.COUNTERPART), CORNERS, LIBERTY, KIT_LIBERTY,
                                  ROOT / "liberty/cells.toml", CONFIG, figures, ROOT / "spec/template.toml",
                                  LEF, CDL)


def cells():
    return describe.load(ROOT / "liberty/cells.toml")


def pages(sources, out, names=(CELL,)):
    return datasheet.write_pages(list(names), sources, GDS, PROPERTIES, out)


def assert_nothing_written(out):
    assert not out.exists() or not list(out.iterdir())


# TRUTH TABLES
# Each expected table is written from the cell's function by hand.

def test_truth_table_of_the_inverter():
    assert datasheet.truth_table(cells()["igls_clkinv_2"]) == (["A", "Y"], [[0, 1], [1, 0]])


def test_truth_table_of_the_three_state_driver():
    assert datasheet.truth_table(cells()["igls_tbuf_1"]) == (
        ["A", "TE", "Z"], [["x", 0, "Z"], [0, 1, 0], [1, 1, 1]])


def test_truth_table_follows_the_described_enable():
    cell = cells()["igls_tbuf_1"]
    inverted = dataclasses.replace(cell, outputs=(describe.Output("Z", "!A", "TE"),))
    assert datasheet.truth_table(inverted) == (["A", "TE", "Z"], [[0, 0, 1], ["x", 1, "Z"], [1, 0, 0]])


def test_truth_table_of_the_latch():
    assert datasheet.truth_table(cells()["igls_latp_1"]) == (
        ["D", "GATE", "Q"], [["x", 0, "held"], [0, 1, 0], [1, 1, 1]])


def test_truth_table_of_the_clock_gate():
    assert datasheet.truth_table(cells()["igls_icg_1"]) == (
        ["CLK", "GATE", "SCE", "IQ", "GCLK"],
        [[0, 0, 0, 0, 0], [0, 0, 1, 1, 0], [0, 1, "x", 1, 0], [1, "x", "x", "held", "IQ"]])


# KIT POINTS
# Values read by hand from the kit's sky130_fd_sc_hd__tt_025C_1v80.lib.

def test_kit_delay_of_the_read_driver_counts_the_pin_in_the_load(sources):
    kit = sources.kit["tt_025C_1v80"]
    arc = datasheet.views.find_arc(kit, "sky130_fd_sc_hd__ebufn_1", "Z", "A", "combinational")
    shift = datasheet._kit_shift(kit, arc, "Z", 0.0005)
    assert shift == pytest.approx(0.00226)
    # cell_rise at slew 0.1224740 ns and the index's first load, 0.0027599 pF
    assert datasheet.table_point(kit, arc, "cell_rise", 0.1224745, 0.0005, shift) == pytest.approx(0.1300444)


def test_kit_energy_adds_the_clock_pin(sources):
    kit = sources.kit["tt_025C_1v80"]
    name = "sky130_fd_sc_hd__sdlclkp_1"
    arc = datasheet.views.find_arc(kit, name, "GCLK", "CLK", "combinational")
    power = datasheet._power_arc(kit, name, "GCLK", "CLK", "combinational")
    point = datasheet.arc_point(kit, arc, power, 0.1224745, 0.0005)
    # GCLK rise and fall power, then CLK rise and fall power
    assert point.energy == pytest.approx(0.0087090 + 0.0069928 + 0.0083598 + 0.0186450)


def test_our_hidden_power_is_not_added(sources):
    library = sources.liberty["tt_025C_1v80"]
    assert datasheet.input_energy(library, "igls_icg_1", "CLK", 0.1224745) == 0.0


def test_a_point_outside_the_kit_index_is_not_read(sources):
    kit = sources.kit["ss_100C_1v60"]
    arc = datasheet.views.find_arc(kit, "sky130_fd_sc_hd__clkinv_2", "Y", "A", "combinational")
    assert datasheet.table_point(kit, arc, "cell_rise", 0.1224745, 0.0005, required=False) is None
    with pytest.raises(DatasheetError, match="0.1224745 ns and load 0.0005 pF are not a point"):
        datasheet.table_point(kit, arc, "cell_rise", 0.1224745, 0.0005)


def test_constraint_takes_the_larger_table_in_both_orders(sources):
    library = sources.liberty["tt_025C_1v80"]
    # GATE to CLK at 0.01 ns: setup rise 0.243262 over fall 0.23877, hold rise -0.158659 under fall -0.122721
    assert datasheet.constraint_value(library, "igls_icg_1", "GATE", "CLK", "setup_rising", 0.01) == 0.243262
    assert datasheet.constraint_value(library, "igls_icg_1", "GATE", "CLK", "hold_rising", 0.01) == -0.122721
    assert datasheet.constraint_value(library, "igls_icg_1", "GATE", "CLK", "setup_rising", 0.1224745) is None


def test_shared_points(sources):
    arcs = {}
    for corner in CORNERS:
        ours = datasheet.views.find_arc(sources.liberty[corner], CELL, "Y", "A", "combinational")
        kit = datasheet.views.find_arc(sources.kit[corner], "sky130_fd_sc_hd__clkinv_2", "Y", "A", "combinational")
        arcs[corner] = datasheet.shared_points(sources.liberty[corner], ours, sources.kit[corner], kit, 0.0)
    assert len(arcs["tt_025C_1v80"]) == 49
    assert arcs["ss_100C_1v60"] == [(0.01, 0.0005)]


def test_a_row_names_its_cells():
    rows = {row.name: row for row in datasheet.read_rows(CONFIG)}
    assert rows["clkinv_pair_balance"].belongs_to("igls_clkinv_2")
    assert rows["clkinv_pair_balance"].belongs_to("igls_clkinv_4")
    assert not rows["clkinv_pair_balance"].belongs_to("igls_icg_1")
    assert rows["latp_1_capture_shift"].belongs_to("igls_latp_1")
    assert not rows["icg_1_glitch"].belongs_to("igls_icg_2")


# PAGES

def test_page_of_the_inverter(sources, tmp_path):
    written = pages(sources, tmp_path / "first")
    assert sorted(path.name for path in written) == ["igls_clkinv_2.md", "igls_clkinv_2.png"]
    text = (tmp_path / "first/igls_clkinv_2.md").read_text()
    first = text.splitlines()[0]
    assert first.startswith("<!-- Generated by python -m iglatchslice.datasheet")
    assert re.search(r"signoff run of \d{4}-\d\d-\d\d \d\d:\d\d UTC at commit [0-9a-f]{7}", first)
    assert "| clkinv_2_delay_vs_kit | versus_kit.clkinv_2_delay_ratio | at most 1 | — | not measured | — |" in text
    assert "| clkinv_2_balance_corners | clock_balance.clkinv_2_delay_mismatch_pct | at most 20 % | ss_100C_1v60 " \
           "| 13.5 % | met |" in text
    assert "| clkinv_2_balance_stretch (stretch) |" in text
    assert "| clkinv_pair_balance |" in text and "clkinv_2_area" not in text
    assert "| A to Y | tt_025C_1v80 | 0.1224745 | 4.62 |" in text
    size = (tmp_path / "first/igls_clkinv_2.png").stat().st_size
    assert 0 < size < 50_000

    pages(sources, tmp_path / "again")
    for name in ("igls_clkinv_2.md", "igls_clkinv_2.png"):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "again" / name).read_bytes()


def test_missing_liberty_cell_fails(sources, tmp_path):
    text = (ROOT / "liberty/iglatchslice__tt_025C_1v80.lib").read_text()
    start = text.index('  cell ("igls_clkinv_2")')
    end = text.index('  cell ("igls_clkinv_4")')
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:start] + text[end:])
    liberty = dict(sources.liberty, tt_025C_1v80=datasheet.read_liberty(broken, "tt_025C_1v80"))
    with pytest.raises(ViewError, match="no cell igls_clkinv_2"):
        pages(dataclasses.replace(sources, liberty=liberty), tmp_path / "out")
    assert_nothing_written(tmp_path / "out")


def test_missing_lef_macro_fails(sources, tmp_path):
    lef = tmp_path / "igls_clkinv_2.lef"
    lef.write_text((ROOT / "cells/igls_clkinv_2/igls_clkinv_2.lef").read_text().replace("igls_clkinv_2", "other"))
    with pytest.raises(ViewError, match="has no MACRO igls_clkinv_2"):
        pages(dataclasses.replace(sources, lef=str(tmp_path / "{cell}.lef")), tmp_path / "out")
    assert_nothing_written(tmp_path / "out")


def test_garbled_table_fails(sources, tmp_path):
    text = (ROOT / "liberty/iglatchslice__ss_100C_1v60.lib").read_text()
    start = text.index('  cell ("igls_clkinv_2")')
    table = text.index("cell_fall", start)
    row = text.index('"', text.index("values", table)) + 1
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:row] + "abc, " + text[row:])
    liberty = dict(sources.liberty, ss_100C_1v60=datasheet.read_liberty(broken, "ss_100C_1v60"))
    with pytest.raises(ViewError, match="cell_fall"):
        pages(dataclasses.replace(sources, liberty=liberty), tmp_path / "out")
    assert_nothing_written(tmp_path / "out")


def test_missing_report_figure_fails(sources, figures, tmp_path):
    lines = [line for line in figures.read_text().splitlines(keepends=True)
             if not line.startswith("clkinv_2_balance_corners,")]
    short = tmp_path / "figures.csv"
    short.write_text("".join(lines))
    with pytest.raises(ViewError, match="no line for row clkinv_2_balance_corners, which the page of "
                                             "igls_clkinv_2 needs"):
        pages(dataclasses.replace(sources, figures=datasheet.read_figures(short)), tmp_path / "out")
    assert_nothing_written(tmp_path / "out")


def test_missing_gds_fails(sources, tmp_path):
    with pytest.raises(ViewError, match="GDS .*igls_clkinv_2.gds is missing"):
        datasheet.write_pages([CELL], sources, str(tmp_path / "{cell}.gds"), PROPERTIES, tmp_path / "out")
    assert_nothing_written(tmp_path / "out")


def test_missing_klayout_fails(sources, tmp_path):
    with pytest.raises(ViewError, match="no-such-klayout is missing"):
        datasheet.write_pages([CELL], sources, GDS, PROPERTIES, tmp_path / "out", klayout="no-such-klayout")
    assert_nothing_written(tmp_path / "out")


def test_pins_that_disagree_fail(sources, tmp_path):
    cdl = tmp_path / "igls_clkinv_2.cdl"
    cdl.write_text((ROOT / "cells/igls_clkinv_2/igls_clkinv_2.cdl").read_text().replace(" Y", " OUT"))
    with pytest.raises(ViewError, match="the pins of the LEF .* differ"):
        pages(dataclasses.replace(sources, cdl=str(tmp_path / "{cell}.cdl")), tmp_path / "out")
    assert_nothing_written(tmp_path / "out")


def test_area_that_disagrees_with_the_liberty_fails(sources, tmp_path):
    lef = tmp_path / "igls_clkinv_2.lef"
    lef.write_text((ROOT / "cells/igls_clkinv_2/igls_clkinv_2.lef").read_text()
                   .replace("SIZE 1.840 BY 2.720", "SIZE 2.300 BY 2.720"))
    with pytest.raises(ViewError, match="gives an area of 5.0048 um2 and the LEF 6.256 um2"):
        pages(dataclasses.replace(sources, lef=str(tmp_path / "{cell}.lef")), tmp_path / "out")
    assert_nothing_written(tmp_path / "out")


def test_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(DatasheetError, match="kit Liberty .* is missing"):
        datasheet.read_kit_liberty(tmp_path / "kit.lib", "tt_025C_1v80", ["sky130_fd_sc_hd__clkinv_2"])


@pytest.mark.parametrize("body, says", [
    ('  cell ("other") {\n    area : 1;\n  }\n', "no cell sky130_fd_sc_hd__clkinv_2"),
    ('  cell ("sky130_fd_sc_hd__clkinv_2") {\n    area : 1;\n', "is not closed"),
    ("", "holds no cell"),
])
def test_garbled_kit_liberty_fails(tmp_path, body, says):
    kit = tmp_path / "kit.lib"
    kit.write_text('library ("kit") {\n  time_unit : "1ns";\n' + body)
    with pytest.raises(DatasheetError, match=says):
        datasheet.read_kit_liberty(kit, "tt_025C_1v80", ["sky130_fd_sc_hd__clkinv_2"])


def test_failed_run_removes_the_pages_of_an_earlier_one(figures, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    for suffix in (".md", ".png"):
        (out / (CELL + suffix)).write_text("earlier run")
    status = datasheet.main(["pages", CELL, "--corners", *CORNERS, "--liberty", LIBERTY,
                             "--kit-liberty", KIT_LIBERTY, "--description", str(ROOT / "liberty/cells.toml"),
                             "--config", str(CONFIG), "--figures", str(figures),
                             "--template", str(ROOT / "spec/template.toml"), "--lef", str(tmp_path / "{cell}.lef"),
                             "--cdl", CDL, "--gds", GDS, "--layer-properties", str(PROPERTIES), "--out", str(out)])
    assert status == 1
    assert_nothing_written(out)


# FIGURES

def write_report(folder, values, figures=None, **changes):
    """A report of the shape of tests/cases/datasheet/report, with values as (row, where, value, unit)."""
    report = json.loads(REPORT.read_text()) | changes
    rows = {row.name: row for row in datasheet.read_rows(CONFIG)}
    report["figures"] = figures if figures is not None else {
        "spec." + name: max(value for row, _, value, _ in values if row == name)
        for name in dict.fromkeys(row for row, _, _, _ in values)}
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps(report, indent=1))
    lines = ["row,where,value,unit,netlist"] + ["%s,%s,%r,%s,layout" % (row, where, value, rows[row].unit)
                                                 for row, where, value, _ in values]
    (folder / "spec/values.csv").write_text("\n".join(lines) + "\n")
    return folder / "report.json"


def case_values():
    text = (CASES / "report/spec/values.csv").read_text().splitlines()[1:]
    return [(row, where, float(value), unit) for row, where, value, unit, _ in (line.split(",") for line in text)]


def moved(row_name, where, value):
    return [(row, place, value if (row, place) == (row_name, where) else number, unit)
            for row, place, number, unit in case_values()]


def check(figures, report):
    return datasheet.main(["check", "--figures", str(figures), "--report", str(report), "--config", str(CONFIG)])


def test_copied_figures_read_back(figures):
    copied = datasheet.read_figures(figures)
    _, fresh = datasheet.read_report(REPORT, datasheet.read_rows(CONFIG))
    assert list(copied.figures) == fresh
    assert copied.header.startswith("# Copied by make figures from tests/cases/datasheet/report/report.json "
                                    "(signoff 1.6c, verdict OPEN) of the signoff run of ")
    assert [figure.value for figure in copied.figures if figure.row == "clkinv_2_delay_vs_kit"] == [None]


def test_check_passes_on_the_same_run(figures):
    assert check(figures, REPORT) == 0


@pytest.mark.parametrize("value, status", [(13.5 * 1.0099, 0), (13.5 * 1.0101, 1),
                                           (13.5 * 0.9901, 0), (13.5 * 0.9899, 1)])
def test_check_tolerance_is_one_percent(figures, tmp_path, capsys, value, status):
    report = write_report(tmp_path, moved("clkinv_2_balance_corners", "ss_100C_1v60", value))
    assert check(figures, report) == status
    if status:
        assert "row clkinv_2_balance_corners (clock_balance.clkinv_2_delay_mismatch_pct) at ss_100C_1v60 " \
               "is committed as 13.5" in capsys.readouterr().err


@pytest.mark.parametrize("value, status", [(0.0009, 0), (0.0011, 1), (-0.0009, 0), (-0.0011, 1)])
def test_check_tolerance_at_zero_is_a_thousandth(figures, tmp_path, value, status):
    values = moved("icg_1_glitch", "tt_025C_1v80", value)
    report = write_report(tmp_path, values)
    assert check(figures, report) == status


def test_check_fails_on_a_newly_measured_row(figures, tmp_path, capsys):
    values = case_values() + [("clkinv_2_delay_vs_kit", "tt_025C_1v80", 0.8, "")]
    assert check(figures, write_report(tmp_path, values)) == 1
    assert "row clkinv_2_delay_vs_kit (versus_kit.clkinv_2_delay_ratio) at tt_025C_1v80 was measured as 0.8, " \
           "and is not committed" in capsys.readouterr().err


def test_check_fails_on_a_row_no_longer_measured(figures, tmp_path, capsys):
    values = [value for value in case_values() if value[0] != "latp_1_capture_shift"]
    assert check(figures, write_report(tmp_path, values)) == 1
    assert "row latp_1_capture_shift (latch_load.capture_shift_ps) at tt_025C_1v80 is committed as 0.4, and the " \
           "run measured nothing there" in capsys.readouterr().err


def test_check_fails_on_missing_figures(tmp_path, capsys):
    assert check(tmp_path / "figures.csv", REPORT) == 1
    assert "are missing" in capsys.readouterr().err


@pytest.mark.parametrize("garble, says", [
    (lambda lines: ["# copied by hand"] + lines[1:], "does not say which run"),
    (lambda lines: lines[:1] + ["row,where,value"] + lines[2:], "line 2 must be"),
    (lambda lines: lines + ["clkinv_2_balance,clock_balance.x,tt_025C_1v80,1.8"], "4 fields, not 5"),
    (lambda lines: lines + ["clkinv_2_balance,clock_balance.x,tt_025C_1v80,one,%"], "'one' is not a number"),
    (lambda lines: lines + ["clkinv_2_balance,clock_balance.x,tt_025C_1v80,nan,%"], "'nan' is not finite"),
    (lambda lines: lines + ["clkinv_2_balance,clock_balance.x,,1.8,%"], "a measured value needs its place"),
])
def test_check_fails_on_garbled_figures(figures, tmp_path, capsys, garble, says):
    garbled = tmp_path / "figures.csv"
    garbled.write_text("\n".join(garble(figures.read_text().splitlines())) + "\n")
    assert check(garbled, REPORT) == 1
    assert says in capsys.readouterr().err


def test_check_fails_on_a_missing_report(figures, tmp_path, capsys):
    assert check(figures, tmp_path / "report.json") == 1
    assert "is missing" in capsys.readouterr().err


@pytest.mark.parametrize("damage, says", [
    (lambda folder: (folder / "report.json").write_text("{\"version\": "), "is not JSON"),
    (lambda folder: (folder / "report.json").write_text("{}"), "lacks checks, figures, name, not_run, verdict"),
    (lambda folder: (folder / "spec/values.csv").unlink(), "values.csv is missing"),
    (lambda folder: (folder / "spec/values.csv").write_text("row,value\n"), "the first line must be"),
    (lambda folder: (folder / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\nclkinv_2_balance,tt_025C_1v80,x,%,layout\n"), "'x' is not a number"),
    (lambda folder: (folder / "spec/values.csv").write_text(
        "row,where,value,unit,netlist\nno_such_row,tt_025C_1v80,1,%,layout\n"), "row no_such_row is not in"),
])
def test_check_fails_on_a_garbled_report(figures, tmp_path, capsys, damage, says):
    write_report(tmp_path, case_values())
    damage(tmp_path)
    assert check(figures, tmp_path / "report.json") == 1
    assert says in capsys.readouterr().err


def test_check_fails_when_the_spec_check_did_not_run(figures, tmp_path, capsys):
    report = write_report(tmp_path, case_values(), not_run=["spec"])
    assert check(figures, report) == 1
    assert "the spec check was not run" in capsys.readouterr().err


@pytest.mark.parametrize("changes, says", [
    ({"spec.clkinv_2_balance": 2.0}, "figure spec.clkinv_2_balance is 2.0, which is not among the values"),
    ({"spec.clkinv_2_delay_vs_kit": 0.8}, "figure spec.clkinv_2_delay_vs_kit has no value in"),
    ({"spec.clkinv_2_balance": None}, "row clkinv_2_balance has values in"),
])
def test_report_and_its_values_must_agree(figures, tmp_path, capsys, changes, says):
    report = json.loads(REPORT.read_text())["figures"] | changes
    report = write_report(tmp_path, case_values(), figures={key: value for key, value in report.items()
                                                            if value is not None})
    assert check(figures, report) == 1
    assert says in capsys.readouterr().err


def test_figures_refuse_a_report_from_another_configuration(tmp_path):
    other = tmp_path / "other.toml"
    other.write_text('kind = "cells"\n\n[[spec]]\nname = "icg_1_glitch"\n'
                     'figure = "icg_glitch.icg_1_glitches"\nmax = 0\n')
    with pytest.raises(DatasheetError, match="row clkinv_2_area is not in the configuration"):
        datasheet.copy_figures(REPORT, other, tmp_path / "figures.csv")
    assert not (tmp_path / "figures.csv").exists()
