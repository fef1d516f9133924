import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from iglatchslice import waveform

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tbuf_sizing", ROOT / "benches/tbuf_sizing.py")
tbuf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tbuf)
sys.path.insert(0, str(ROOT / "benches"))
import sizing  # noqa: E402
from corners import kit_models  # noqa: E402

CDL = ROOT / "cells/igls_tbuf_1/igls_tbuf_1.cdl"
SMALLEST = tbuf.candidate((0.42, 0.42), (0.42, 0.42), 0.42, 0.42)


# NGSPICE OUTPUT

def test_a_missing_measure_fails():
    with pytest.raises(RuntimeError, match="kit_az_rise"):
        tbuf.summarize("tt_025C_1v80", "5f", {}, {}, {"kit": tbuf.KIT}, 1.8)


# DISABLE DELAY

def ramps(vdd, drop_at, level):
    time = np.linspace(0, 1e-9, 1001)
    enable = np.clip(vdd * (1 - (time - 0.2e-9) / 0.1e-9), 0, vdd)
    output = np.where(time < drop_at, level, level - (time - drop_at) * 1e9 * vdd)
    return time, enable, output


def test_disable_delay_counts_from_the_driven_level():
    time, enable, output = ramps(1.8, 0.4e-9, 1.7)
    delay, level = tbuf.disable_delay(time, enable, output, 1.8, True)
    assert level == pytest.approx(1.7)
    assert delay == pytest.approx(0.4e-9 + 0.1e-9 - 0.25e-9, abs=2e-12)


def test_disable_delay_without_movement_fails():
    time, enable, _ = ramps(1.8, 0.4e-9, 1.7)
    with pytest.raises(waveform.WaveformError):
        tbuf.disable_delay(time, enable, np.full_like(time, 1.7), 1.8, True)


# CHOICE

def rows_for(figures, sites):
    """figures: name -> (tt ratio, ss ratio, tt energy)."""
    rows = {}
    for corner, column in (("tt_025C_1v80", 0), ("ss_100C_1v60", 1)):
        for job in tbuf.LOADS:
            rows[(corner, job, "kit")] = {"az_mean_ps": 100.0, "holds": True}
            for name, values in figures.items():
                rows[(corner, job, name)] = {"az_mean_ps": 100.0 * values[column], "holds": True,
                                             "e_edge_fj": values[2]}
    for name in figures:
        rows[("layout", name)] = sites.get(name, tbuf.SITES)
    return rows


@pytest.fixture
def two_candidates(monkeypatch):
    monkeypatch.setitem(tbuf.CANDIDATES, "one", SMALLEST)
    monkeypatch.setitem(tbuf.CANDIDATES, "two", dict(SMALLEST, MPZA=0.5))


def test_least_energy_is_chosen_in_either_order(two_candidates):
    rows = rows_for({"one": (0.8, 0.85, 6.0), "two": (0.8, 0.85, 5.0)}, {})
    assert tbuf.choose(rows, ["one", "two"])[0] == "two"
    assert tbuf.choose(rows, ["two", "one"])[0] == "two"
    rows = rows_for({"one": (0.8, 0.85, 5.0), "two": (0.8, 0.85, 6.0)}, {})
    assert tbuf.choose(rows, ["two", "one"])[0] == "one"


def test_worst_corner_counts_in_either_order(two_candidates):
    rows = rows_for({"one": (0.95, 0.85, 5.0), "two": (0.85, 0.95, 5.0)}, {})
    assert tbuf.worst_ratio(rows, "one") == pytest.approx(0.95)
    assert tbuf.worst_ratio(rows, "two") == pytest.approx(0.95)
    assert tbuf.choose(rows, ["one", "two"])[0] is None


def test_ratio_just_past_the_limit_or_one_site_more_is_refused(two_candidates):
    rows = rows_for({"one": (0.9, 0.9, 6.0), "two": (0.9, 0.901, 5.0)}, {})
    chosen, reasons = tbuf.choose(rows, ["one", "two"])
    assert chosen == "one" and reasons["one"] == []
    assert reasons["two"] == ["0.901 of kit at ss_100C_1v60 5f"]
    rows = rows_for({"one": (0.8, 0.8, 6.0), "two": (0.8, 0.8, 5.0)}, {"two": tbuf.SITES + 1})
    assert tbuf.choose(rows, ["one", "two"])[0] == "one"


def test_a_floating_level_that_moves_is_refused(two_candidates):
    rows = rows_for({"one": (0.8, 0.8, 6.0), "two": (0.8, 0.8, 5.0)}, {})
    rows[("ss_100C_1v60", "30f", "two")]["holds"] = False
    chosen, reasons = tbuf.choose(rows, ["one", "two"])
    assert chosen == "one" and reasons["two"] == ["held level at ss_100C_1v60 30f"]


def test_a_failed_build_is_refused_in_either_order(two_candidates):
    rows = rows_for({"one": (0.8, 0.8, 5.0), "two": (0.8, 0.8, 6.0)}, {"one": None})
    rows[("build", "one")] = "the generator exited with 1: error: no routing"
    for names in (["one", "two"], ["two", "one"]):
        chosen, reasons = tbuf.choose(rows, names)
        assert chosen == "two"
        assert reasons["one"] == ["build failed: the generator exited with 1: error: no routing"]


def test_layout_columns_show_a_failed_build_and_three_decimals():
    rows = {("layout", "one"): 8, ("width", "one"): 3.6, ("layout", "two"): None, ("width", "two"): None,
            ("build", "two"): "the generator exited with 1: error: no routing"}
    assert tbuf.layout_columns(rows, "one") == (8, "3.600")
    assert tbuf.layout_columns(rows, "two") == ("failed", "-")
    assert tbuf.layout_columns(rows, "kit") == (tbuf.KIT_SITES, "-")


def test_layouts_go_on_past_a_failed_build(monkeypatch, tmp_path, two_candidates):
    def draw(copy, cell, widths, out):
        if widths["MPZA"] == 0.5:
            raise sizing.BuildFailure("the generator exited with 1: error: no routing")
        return 8, 3.665

    monkeypatch.setattr(tbuf, "copy_repository", lambda copy, source: None)
    monkeypatch.setattr(tbuf, "draw", draw)
    assert tbuf.sites(tmp_path, ["two", "one"], tmp_path) == {
        "two": (None, None, "the generator exited with 1: error: no routing"), "one": (8, 3.665, None)}


# SIMULATION

def test_schematic_delay_matches_its_waveform(tmp_path):
    assert sizing.MODELS == kit_models()
    widths = sizing.widths_of(CDL.read_text())
    vdd = tbuf.CORNERS["tt_025C_1v80"][2]
    values, vectors, cells = tbuf.run(tmp_path, "tt_025C_1v80", "5f", {"cdl": widths})
    row = tbuf.summarize("tt_025C_1v80", "5f", values, vectors, cells, vdd)["cdl"]

    # A second measure from the waveform file, with the first rising and falling A edges
    time, data, output = vectors["time"], vectors["v(a_m_cdl)"], vectors["v(z_m_cdl)"]
    balance = waveform.balance(time, data, output, vdd, inverting=False)
    assert row["az_rise_ps"] == pytest.approx(balance.rise_delay * 1e12, abs=2.0)
    assert row["az_fall_ps"] == pytest.approx(balance.fall_delay * 1e12, abs=2.0)
    assert row["slew_rise_ps"] == pytest.approx(balance.rise_slew * 1e12, abs=2.0)
    assert 40 < row["az_rise_ps"] < 400 and 40 < row["az_fall_ps"] < 400
    assert row["holds"]
