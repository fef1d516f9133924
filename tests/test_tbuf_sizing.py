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


# STACK ORDER

def connections(text):
    return {line.split()[0]: tuple(line.split()[1:4]) for line in text.split("\n") if line.startswith("M")}


def test_the_swap_moves_the_enable_devices_between_the_rails_and_z_and_back():
    text = CDL.read_text()
    drawn, swapped = connections(text), connections(tbuf.swap_stack(text))
    assert drawn["MPZE"] == ("ZP", "TE_B", "VPWR") and drawn["MPZA"] == ("Z", "A_B", "ZP")
    assert drawn["MNZE"] == ("ZN", "TE", "VGND") and drawn["MNZA"] == ("Z", "A_B", "ZN")
    assert swapped["MPZE"] == ("Z", "TE_B", "ZP") and swapped["MPZA"] == ("ZP", "A_B", "VPWR")
    assert swapped["MNZE"] == ("Z", "TE", "ZN") and swapped["MNZA"] == ("ZN", "A_B", "VGND")
    assert {name: swapped[name] for name in ("MNA", "MPA", "MNT", "MPT")} == {
        name: connections(text)[name] for name in ("MNA", "MPA", "MNT", "MPT")}
    assert tbuf.swap_stack(tbuf.swap_stack(text)) == text
    assert {tbuf.order_of(tbuf.schematic(order)) for order in tbuf.ORDERS} == set(tbuf.ORDERS)
    assert {tbuf.order_of(text), tbuf.order_of(tbuf.swap_stack(text))} == set(tbuf.ORDERS)
    assert tbuf.schematic() == text


def test_a_stack_without_its_enable_device_or_a_pfet_at_vpwr_fails():
    text = "\n".join(line for line in CDL.read_text().split("\n") if not line.startswith("MNZE"))
    with pytest.raises(ValueError, match="MNZE"):
        tbuf.swap_stack(text)
    with pytest.raises(ValueError, match="VPWR"):
        tbuf.order_of(CDL.read_text().replace("VPWR VPB", "VPX VPB"))


def test_the_cell_holds_the_chosen_kit_order_sizes():
    text = (ROOT / "cells/igls_tbuf_1/igls_tbuf_1.cdl").read_text()
    assert tbuf.order_of(text) == "kit"
    assert sizing.widths_of(text) == tbuf.CANDIDATES["in64_n42_p64_e65_100"]
    assert connections(text) == connections(sizing.resized(tbuf.schematic("kit"), sizing.widths_of(text)))


def test_an_extracted_netlist_is_renamed_and_a_foreign_or_missing_one_fails():
    text = "* x\n.subckt igls_tbuf_1 A TE VGND VNB VPB VPWR Z\nX0 Z a VGND VNB m w=1\n.ends igls_tbuf_1\n"
    assert tbuf.renamed(text, "igls_tbuf_1", "tbuf_one").split("\n")[1:4] == [
        ".subckt tbuf_one A TE VGND VNB VPB VPWR Z", "X0 Z a VGND VNB m w=1", ".ends tbuf_one"]
    with pytest.raises(ValueError, match="igls_latp_1"):
        tbuf.renamed(text.replace("subckt igls_tbuf_1", "subckt igls_latp_1"), "igls_tbuf_1", "tbuf_one")
    with pytest.raises(ValueError, match="two|only"):
        tbuf.renamed(text + text, "igls_tbuf_1", "tbuf_one")
    with pytest.raises(ValueError, match="no subcircuit"):
        tbuf.renamed("* empty\n", "igls_tbuf_1", "tbuf_one")


def test_names_follow_the_first_sweep_and_mark_uneven_stacks():
    assert tbuf.name_of((0.42, 0.64), 0.42, 0.64) == "in64_n42_p64"
    assert tbuf.name_of((0.42, 0.64), 0.5, 0.84, (0.65, 1.0)) == "in64_n50_p84_e65_100"
    assert tbuf.name_of((0.42, 0.64), 0.5, 0.84, None, (0.42, 1.0)) == "in64_n50_p84_te42_100"
    uneven = tbuf.CANDIDATES["in64_n50_p84_e65_100"]
    assert (uneven["MNZA"], uneven["MPZA"], uneven["MNZE"], uneven["MPZE"]) == (0.5, 0.84, 0.65, 1.0)
    assert len(tbuf.SWEEPS["rails"]) == 49 and "first" in tbuf.SWEEPS["rails"]
    for name, widths in tbuf.SWEEPS["kit"].items():
        assert tbuf.CANDIDATES[name] == widths


# CHOICE ON EXTRACTED NETLISTS

def rows_with_energy(figures):
    """figures: name -> (tt delay ratio, ss delay ratio, tt energy ratio, ss energy ratio)."""
    rows = {}
    for corner, column in (("tt_025C_1v80", 0), ("ss_100C_1v60", 1)):
        for job in tbuf.LOADS:
            rows[(corner, job, "kit")] = {"az_mean_ps": 100.0, "holds": True, "e_edge_fj": 10.0}
            for name, values in figures.items():
                rows[(corner, job, name)] = {"az_mean_ps": 100.0 * values[column], "holds": True,
                                             "e_edge_fj": 10.0 * values[column + 2]}
    for name in figures:
        rows[("layout", name)] = tbuf.SITES
    return rows


def test_energy_just_past_the_row_is_refused_at_either_corner(two_candidates):
    for figures in ({"one": (0.9, 0.9, 0.9, 0.9), "two": (0.8, 0.8, 0.8, 1.001)},
                    {"one": (0.9, 0.9, 0.9, 0.9), "two": (0.8, 0.8, 1.001, 0.8)}):
        rows = rows_with_energy(figures)
        for names in (["one", "two"], ["two", "one"]):
            chosen, reasons = tbuf.choose(rows, names, tbuf.ROW_LIMIT, tbuf.ROW_LIMIT)
            assert chosen == "one" and len(reasons["two"]) == 1 and "energy" in reasons["two"][0]


def test_delay_at_the_row_passes_and_just_past_it_is_refused(two_candidates):
    rows = rows_with_energy({"one": (1.0, 0.95, 0.9, 0.9), "two": (0.95, 1.001, 0.5, 0.5)})
    chosen, reasons = tbuf.choose(rows, ["two", "one"], tbuf.ROW_LIMIT, tbuf.ROW_LIMIT)
    assert chosen == "one" and reasons["two"] == ["1.001 of kit at ss_100C_1v60 5f"]


def test_the_kit_order_is_drawn_and_extracted_in_that_order(tmp_path):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    found = tbuf.sites(tmp_path, ["in64_n50_p84"], tbuf.ROOT, "kit", netlists)
    count, least, failure = found["in64_n50_p84"]
    assert failure is None and (count - 1) * 0.46 < least <= count * 0.46
    intent = (tmp_path / "repo/cells/igls_tbuf_1/igls_tbuf_1.toml").read_text()
    assert 'columns = ["A", "TE_B", "A_B", "TE", "TE"]' in intent
    devices = [line.split() for line in (netlists / "in64_n50_p84.spice").read_text().split("\n")
               if line.startswith("X")]
    assert len(devices) == 8
    for words in devices:
        channel = {words[1], words[3]}
        if words[2] == "a_b":
            assert "Z" in channel, words
        if words[2] in ("te_b", "TE"):
            assert "Z" not in channel, words


# HELD LEVEL

def test_the_worst_reading_is_judged_in_either_order():
    high, low = [1.75, 1.63, 1.97], [0.03, 0.17, -0.05]
    assert tbuf.held(high, low, 1.8) == (pytest.approx(1.63), pytest.approx(0.17), True)
    assert tbuf.held(high[::-1], low[::-1], 1.8) == (pytest.approx(1.63), pytest.approx(0.17), True)
    assert tbuf.held([1.75, 1.619], low, 1.8)[2] is False
    assert tbuf.held(high, [0.181, 0.0], 1.8)[2] is False
    assert tbuf.held(high, [0.0, 0.181], 1.8)[2] is False


def test_z_is_read_after_a_moves_both_ways_under_it():
    times = tbuf.timeline(1.0)
    for label, (start, stop) in (("held_high", (times["te"][0], times["te"][1])),
                                 ("held_low", (times["te"][2], times["te"][3]))):
        moves = [edge for edge in times["a"] if start < edge < stop]
        assert len(moves) == 3
        readings = times[label]
        assert all(move + sizing.RAMP < reading < following for move, reading, following
                   in zip(moves, readings, moves[1:] + [stop]))
