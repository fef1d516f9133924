import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("latch_sizing", ROOT / "benches/latch_sizing.py")
latch = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latch)

TT, SS = "tt_025C_1v80", "ss_100C_1v60"


# CHOICE

def rows_for(figures):
    """figures: name -> (tt extracted shift, ss extracted shift, GATE to Q at 160 fF), with the
    kit at 200 ps on both arcs and loads, and every other delay of ours at 120 ps."""
    rows = {}
    for name, (tt_shift, ss_shift, drive) in figures.items():
        rows[("layout", name)] = 12
        for corner, shift in ((TT, tt_shift), (SS, ss_shift)):
            rows[(corner, "capture", name)] = {"setup_ps": 125, "hold_passes": [0, 25]}
            rows[(corner, "shift", name)] = {"capture_shift_ps": 2.5}
            rows[(corner, "extracted shift", name)] = {"capture_shift_ps": shift}
            for job in latch.LOADS:
                rows[(corner, job, "kit")] = {"dq_mean_ps": 200.0, "gq_mean_ps": 200.0, "holds": True}
                rows[(corner, job, name)] = {"dq_mean_ps": 120.0, "holds": True, "e_dq_fj": 10.0,
                                             "e_gate_cycle_fj": 5.0,
                                             "gq_mean_ps": drive if job == "160f" else 120.0}
    return rows


def test_extracted_shift_at_the_margin_passes_and_just_past_it_is_refused():
    rows = rows_for({"one": (1.9, 1.9, 190.0), "two": (1.8, 1.91, 180.0)})
    chosen, reasons = latch.choose(rows, ["two", "one"])
    assert chosen == "one" and reasons["one"] == []
    assert reasons["two"] == ["extracted capture shift 1.91 ps at ss_100C_1v60"]


def test_the_schematic_shift_is_not_judged():
    rows = rows_for({"one": (1.5, 1.5, 190.0)})
    assert rows[(SS, "shift", "one")]["capture_shift_ps"] > latch.SHIFT_MARGIN_PS
    assert latch.choose(rows, ["one"])[0] == "one"


def test_stronger_drive_at_160_ff_is_chosen_in_either_order():
    rows = rows_for({"one": (1.5, 1.5, 190.0), "two": (1.5, 1.5, 180.0)})
    assert latch.choose(rows, ["one", "two"])[0] == "two"
    assert latch.choose(rows, ["two", "one"])[0] == "two"


def test_a_missing_extracted_shift_is_refused():
    rows = rows_for({"one": (1.5, 1.5, 190.0)})
    del rows[(TT, "extracted shift", "one")]
    chosen, reasons = latch.choose(rows, ["one"])
    assert chosen is None
    assert reasons["one"] == ["extracted capture shift not run at tt_025C_1v80"]


def test_a_13th_site_is_refused():
    rows = rows_for({"one": (1.5, 1.5, 190.0), "two": (1.5, 1.5, 180.0)})
    rows[("layout", "two")] = 13
    chosen, reasons = latch.choose(rows, ["two", "one"])
    assert chosen == "one" and reasons["two"] == ["13 sites"]
