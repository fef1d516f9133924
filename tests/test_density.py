import shutil
from pathlib import Path

import pytest

from iglatchslice import GeneratorError, density
from iglatchslice.density import (Case, DensityError, Outcome, build_case, kit_sites,
                                  lef_widths, read_cases, run, share)
from iglatchslice.template import load_template

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "density"
SITE = 0.46

LEF = """\
VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END cell_a
MACRO cell_b
  SIZE 2.760 BY 2.720 ;
END cell_b
END LIBRARY
"""


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "spec" / "template.toml")


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# KIT LEF WIDTHS
def test_lef_widths_in_sites(tmp_path):
    widths = lef_widths(write(tmp_path / "kit.lef", LEF))
    assert widths == {"cell_a": 1.38, "cell_b": 2.76}
    assert kit_sites(widths, "cell_a", SITE) == 3
    assert kit_sites(widths, "cell_b", SITE) == 6


def test_cell_missing_from_lef_fails(tmp_path):
    widths = lef_widths(write(tmp_path / "kit.lef", LEF))
    with pytest.raises(DensityError, match="no MACRO cell_c"):
        kit_sites(widths, "cell_c", SITE)


@pytest.mark.parametrize("size", ["SIZE 1.380 2.720 ;", "SIZE wide BY 2.720 ;",
                                  "SIZE 1.380 BY 2.720", "SIZE -1.380 BY 2.720 ;"])
def test_garbled_size_fails(tmp_path, size):
    path = write(tmp_path / "kit.lef", LEF.replace("SIZE 1.380 BY 2.720 ;", size))
    with pytest.raises(DensityError, match="SIZE of cell_a"):
        lef_widths(path)


def test_width_off_the_site_fails(tmp_path):
    widths = lef_widths(write(tmp_path / "kit.lef", LEF.replace("1.380", "1.385")))
    with pytest.raises(DensityError, match="not a whole number"):
        kit_sites(widths, "cell_a", SITE)


def test_missing_or_empty_lef_fails(tmp_path):
    with pytest.raises(DensityError, match="cannot read kit LEF"):
        lef_widths(tmp_path / "none.lef")
    with pytest.raises(DensityError, match="holds no MACRO"):
        lef_widths(write(tmp_path / "empty.lef", "VERSION 5.7 ;\nEND LIBRARY\n"))


def test_missing_kit_lef_stops_the_command(tmp_path, capsys):
    status = density.main(["--root", str(ROOT), "--cases", str(CASES),
                           "--kit-lef", str(tmp_path / "none.lef"), "--work", str(tmp_path / "w")])
    assert status == 1
    assert "cannot read kit LEF" in capsys.readouterr().err


# SHARE AT THE LIMIT
def outcome(sites, kit, stopped=None):
    return Outcome(Case("case", Path("."), "kit_cell", kit), sites=sites,
                   reached="proof" if stopped is None else None, stopped=stopped)


def test_equal_width_counts_and_one_site_over_does_not():
    assert outcome(4, 4).at_or_under
    assert outcome(3, 4).at_or_under
    assert not outcome(5, 4).at_or_under
    assert share([outcome(4, 4), outcome(5, 4)]) == (1, 2)
    assert share([outcome(5, 4), outcome(4, 4)]) == (1, 2)


def test_narrow_case_that_stopped_is_a_miss():
    assert not outcome(3, 4, stopped="proof").at_or_under
    assert share([outcome(3, 4, stopped="proof"), outcome(None, 4, stopped="tracks")]) == (0, 2)


# CASES
def test_committed_cases_read_with_their_counterparts(template):
    widths = lef_widths(template.kit_root / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef")
    cases = read_cases(CASES, template, widths, SITE)
    assert len(cases) >= 8
    names = {case.name for case in cases}
    assert {"density_nand3", "density_nor3", "density_a21oi", "density_xor2"} <= names
    assert all(case.counterpart.startswith("sky130_fd_sc_hd__") for case in cases)


def case_folder(tmp_path, counterpart="cell_a", cdl=None):
    folder = tmp_path / "cases"
    shutil.copytree(CASES / "density_inv", folder / "density_inv")
    if cdl is not None:
        write(folder / "density_inv" / "density_inv.cdl", cdl)
    write(folder / "counterparts.toml", '[cases]\ndensity_inv = "%s"\n' % counterpart)
    return folder


def test_case_reads(tmp_path, template):
    widths = {"cell_a": 1.38}
    [case] = read_cases(case_folder(tmp_path), template, widths, SITE)
    assert (case.name, case.counterpart, case.kit_sites) == ("density_inv", "cell_a", 3)


def test_counterpart_missing_from_lef_fails(tmp_path, template):
    with pytest.raises(DensityError, match="no MACRO cell_z"):
        read_cases(case_folder(tmp_path, "cell_z"), template, {"cell_a": 1.38}, SITE)


def test_garbled_case_fails(tmp_path, template):
    folder = case_folder(tmp_path, cdl="* not a subcircuit\nMN Y A VGND VNB\n")
    with pytest.raises(DensityError, match="case density_inv cannot be read"):
        read_cases(folder, template, {"cell_a": 1.38}, SITE)


def test_garbled_or_incomplete_table_fails(tmp_path, template):
    folder = case_folder(tmp_path)
    write(folder / "counterparts.toml", "[cases\ndensity_inv = 1\n")
    with pytest.raises(DensityError, match="not valid TOML"):
        read_cases(folder, template, {"cell_a": 1.38}, SITE)
    write(folder / "counterparts.toml", "[cases]\ndensity_inv = 1\n")
    with pytest.raises(DensityError, match="must be a cell name"):
        read_cases(folder, template, {"cell_a": 1.38}, SITE)
    shutil.copytree(folder / "density_inv", folder / "density_other")
    write(folder / "counterparts.toml", '[cases]\ndensity_inv = "cell_a"\n')
    with pytest.raises(DensityError, match="no counterpart for density_other"):
        read_cases(folder, template, {"cell_a": 1.38}, SITE)


# A CASE THAT FAILS TO BUILD
def test_failing_case_is_a_miss_and_the_others_go_on(tmp_path, monkeypatch):
    real = density.generate

    def generate(cell, root, **options):
        if cell == "density_stuck":
            raise GeneratorError("no routing fits", cell=cell, step="tracks")
        if cell == "density_broken":
            raise KeyError("column")
        return real(cell, root, **options)

    monkeypatch.setattr(density, "generate", generate)
    folder = tmp_path / "cases"
    for name in ("density_stuck", "density_broken"):
        text = (CASES / "density_inv" / "density_inv.cdl").read_text()
        write(folder / name / ("%s.cdl" % name), text.replace("density_inv", name))
        write(folder / name / ("%s.toml" % name), 'cell = "%s"\n' % name)
    shutil.copytree(CASES / "density_inv", folder / "density_inv")
    cases = [Case(name, folder / name, "cell_a", 3)
             for name in ("density_stuck", "density_broken", "density_inv")]
    printed = []
    outcomes = run(cases, ROOT, tmp_path / "work", "generation", build=build_case,
                   report=printed.append)

    stuck, broken, inverter = outcomes
    assert (stuck.stopped, stuck.sites) == ("tracks", None)
    assert "no routing fits" in stuck.reason
    assert broken.stopped == "generation" and "internal error KeyError" in broken.reason
    assert inverter.built and inverter.reached == "generation" and inverter.sites >= 1
    assert share(outcomes)[1] == 3
    assert "stopped at tracks" in printed[0]


