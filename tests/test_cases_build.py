import shutil
from pathlib import Path


from iglatchslice.build import generate
from iglatchslice.magic import read_mag, write_mag
from iglatchslice.proof import prove
from iglatchslice.rules import load_rules

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def build_and_prove(tmp_path, cell, source):
    """Generate a cell from a copy of its folder and prove the written layout."""
    for part in ("spec", "rules"):
        shutil.copytree(ROOT / part, tmp_path / part)
    shutil.copytree(source, tmp_path / "cells" / cell)
    layout, _ = generate(cell, tmp_path)
    path = tmp_path / "build" / ("%s.mag" % cell)
    write_mag(layout, path)
    table = load_rules(tmp_path / "rules" / "sky130A.toml", kit="sky130A")
    written = read_mag(path)
    return written, prove(written, table)


def test_committed_inverter_builds_and_proves(tmp_path):
    layout, findings = build_and_prove(tmp_path, "igls_clkinv_2", ROOT / "cells" / "igls_clkinv_2")
    assert [str(finding) for finding in findings] == []
    assert {label.text for label in layout.labels} >= {"A", "Y"}


def test_nand2_builds_and_proves(tmp_path):
    layout, findings = build_and_prove(tmp_path, "nand2", CASES / "nand2")
    assert [str(finding) for finding in findings] == []
    assert {label.text for label in layout.labels} >= {"A", "B", "Y"}
