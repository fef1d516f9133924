import dataclasses
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from iglatchslice import waveform

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("icg_sizing", ROOT / "benches/icg_sizing.py")
icg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(icg)
sys.path.insert(0, str(ROOT / "benches"))
import sizing  # noqa: E402
from corners import kit_models  # noqa: E402

X1 = icg.CELLS["igls_icg_1"]
X2 = icg.CELLS["igls_icg_2"]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
VDD = 1.8


# WIDTHS AND FINGERS

def test_fingered_output_at_its_limits_is_split():
    widths = dict(icg.candidate((0.42, 0.42), (1.30, 2.00)))
    lines = icg.subckt(X2, "x2_a", widths).split("\n")
    assert [line.split()[0] for line in lines if line.startswith("XMPO")] == ["XMPO_0", "XMPO_1"]
    assert sum(" W=1.000 " in line for line in lines if line.startswith("XMPO")) == 2
    assert sum(" W=0.650 " in line for line in lines if line.startswith("XMNO")) == 2
    assert sum(line.startswith("XM") for line in lines) == 24


@pytest.mark.parametrize("cell, device, value", [
    (X2, "MPO", 2.02), (X2, "MNO", 1.32), (X2, "MNO", 0.82), (X2, "MPO", 1.25),
    (X1, "MPO", 1.01), (X1, "MNO", 0.66), (X1, "MNO", 0.41), (X1, "MPB", 0.995)])
def test_widths_just_past_a_limit_or_off_the_finger_grid_fail(cell, device, value):
    output = (0.84, 1.60) if cell.fingers else (0.42, 0.90)
    widths = dict(icg.candidate((0.42, 0.64), output), **{device: value})
    with pytest.raises(ValueError, match=device):
        icg.subckt(cell, "x_a", widths)


def test_a_cdl_missing_a_device_fails(tmp_path):
    path = tmp_path / "igls_icg_1.cdl"
    path.write_text("\n".join(line for line in X1.cdl.read_text().split("\n") if not line.startswith("MPO ")))
    with pytest.raises(ValueError, match="MPO"):
        icg.subckt(dataclasses.replace(X1, cdl=path), "x1_a", icg.CANDIDATES["igls_icg_1"]["first"])


def test_the_cdls_hold_sizes_from_the_study():
    for name, cell in icg.CELLS.items():
        widths = sizing.widths_of(cell.cdl.read_text())
        assert any(widths == sized for label, sized in icg.CANDIDATES[name].items() if label != "first"), name


# EXTRACTED NETLISTS

PINS = ["CLK", "GATE", "SCE", "VGND", "VNB", "VPB", "VPWR", "GCLK"]
EXTRACTED = """* igls_icg_1, extracted by Magic
.subckt igls_icg_1 CLK GATE SCE VGND VNB VPB VPWR GCLK
X0 GCLK gclk_b VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
Cw0 CLK VGND 1e-16
.ends igls_icg_1
"""


def test_an_extracted_netlist_is_renamed():
    text = icg.renamed(EXTRACTED, "igls_icg_1", "x1_n42", PINS)
    assert icg.pins_of(text, "x1_n42") == PINS
    assert text.count("x1_n42") == 2 and "igls_icg_1 CLK" not in text


@pytest.mark.parametrize("change", [
    lambda text: text.replace("VPWR GCLK", "GCLK VPWR"),
    lambda text: text.replace(" SCE VGND", " VGND"),
    lambda text: text.replace("igls_icg_1 CLK", "igls_icg_2 CLK"),
    lambda text: text + text.split("\n", 1)[1],
])
def test_an_extracted_netlist_with_other_pins_or_two_subcircuits_fails(change):
    with pytest.raises(ValueError, match="igls_icg_1"):
        icg.renamed(change(EXTRACTED), "igls_icg_1", "x1_n42", PINS)


def test_the_cdls_give_the_pins_that_the_decks_use():
    for cell in icg.CELLS.values():
        assert icg.pins_of(cell.cdl.read_text(), cell.name) == PINS


def test_a_kit_cell_that_cannot_be_extracted_fails(tmp_path):
    with pytest.raises(RuntimeError, match="sky130_fd_sc_hd__nocell"):
        icg.extract_kit(tmp_path, [dataclasses.replace(X1, kit="sky130_fd_sc_hd__nocell")])


# GLITCHES

def clock_and_gated(pulses, shape=None, step=1e-12):
    """CLK with rises at 1, 3, 5 ... ns, and a GCLK that follows it 0.1 ns later in the
    cycles that pulses marks, with shape(time, gated) applied last."""
    time = np.arange(0, 2e-9 * len(pulses) + 1e-9, step)
    clock = np.zeros_like(time)
    gated = np.zeros_like(time)
    ramp = 50e-12
    for index, wanted in enumerate(pulses):
        rise = 1e-9 + 2e-9 * index
        clock += VDD * (np.clip((time - rise) / ramp, 0, 1) - np.clip((time - rise - 1e-9) / ramp, 0, 1))
        if wanted:
            delay = 0.1e-9
            gated += VDD * (np.clip((time - rise - delay) / ramp, 0, 1)
                            - np.clip((time - rise - 1e-9 - delay) / ramp, 0, 1))
    if shape:
        shape(time, gated)
    return time, clock, gated


def test_whole_pulses_and_quiet_cycles_are_told_apart():
    found = icg.gated_pulses(*clock_and_gated([True, False, True]), VDD)
    assert found == [True, False, True]
    assert icg.glitches(found, [True, False, True]) == 0
    assert icg.glitches(found, [False, False, True]) == 1


def dip(depth, start, stop):
    def shape(time, gated):
        gated[(time > start) & (time < stop)] = depth
    return shape


def test_a_dip_just_past_the_held_level_is_a_glitch():
    assert icg.gated_pulses(*clock_and_gated([True], dip(0.91 * VDD, 1.5e-9, 1.6e-9)), VDD) == [True]
    assert icg.gated_pulses(*clock_and_gated([True], dip(0.89 * VDD, 1.5e-9, 1.6e-9)), VDD) == [None]


def test_a_bump_just_past_the_quiet_level_is_a_glitch():
    assert icg.gated_pulses(*clock_and_gated([False], dip(0.09 * VDD, 1.5e-9, 1.6e-9)), VDD) == [False]
    assert icg.gated_pulses(*clock_and_gated([False], dip(0.11 * VDD, 1.5e-9, 1.6e-9)), VDD) == [None]


def test_a_cut_pulse_a_fall_into_the_next_cycle_and_a_high_start_are_glitches():
    cut = icg.gated_pulses(*clock_and_gated([True, True], dip(0.0, 1.5e-9, 2.5e-9)), VDD)
    assert cut == [None, True]
    late = icg.gated_pulses(*clock_and_gated([True, True], dip(VDD, 2.0e-9, 3.05e-9)), VDD)
    assert late == [None, None]
    early = icg.gated_pulses(*clock_and_gated([True, False], dip(VDD, 0.2e-9, 0.4e-9)), VDD)
    assert early == [None, None]


def test_a_clock_that_never_rises_fails():
    time = np.linspace(0, 5e-9, 501)
    with pytest.raises(waveform.WaveformError):
        icg.gated_pulses(time, np.zeros_like(time), np.zeros_like(time), VDD)
    with pytest.raises(RuntimeError):
        icg.glitches([True], [True, False])


def test_setup_boundary_is_the_least_offset_past_the_last_failure():
    offsets = (75, 100, 125, 150, 175)
    assert icg.boundary(offsets, [125, 150, 175]) == 125
    assert icg.boundary(offsets, [175, 150, 75]) == 150
    assert icg.boundary(offsets, [75, 100, 125, 150]) is None
    assert icg.boundary(tuple(reversed(offsets)), [100, 125, 150, 175]) == 100


# CHOICE

def rows_for(figures, capture=None):
    """figures: name -> (tt mismatch, ss mismatch, tt energy), with the kit at 100 ps and
    20 fJ, every delay at 85 ps, every energy at 15 fJ and every first-edge mismatch equal to
    the running one unless changed afterwards."""
    rows = {}
    for corner, column in ((TT, 0), (SS, 1)):
        for job in icg.TIMELINE_JOBS:
            key = "x1 %s" % job
            rows[(corner, key, "kit")] = {"mean_ps": 100.0, "e_cycle_fj": 20.0, "glitches": 0,
                                         "delay_mismatch_pct": 20.0, "first_mismatch_pct": 20.0}
            for name, values in figures.items():
                rows[(corner, key, name)] = {"mean_ps": 85.0, "e_cycle_fj": values[2] if corner == TT else 15.0,
                                             "glitches": 0, "delay_mismatch_pct": values[column],
                                             "first_mismatch_pct": values[column]}
        for name in figures:
            rows[(corner, "x1 capture", name)] = dict({"setup_ps": 150, "hold_ps": -100}, **(capture or {}))
    return rows


def choose(rows, names):
    return icg.chooser(X1)(rows, names)


def test_least_energy_is_chosen_in_either_order():
    rows = rows_for({"one": (1.0, 1.0, 15.0), "two": (1.0, 1.0, 14.8)})
    assert choose(rows, ["one", "two"])[0] == "two"
    assert choose(rows, ["two", "one"])[0] == "two"


def test_the_better_balance_goes_before_less_energy_in_either_order():
    rows = rows_for({"one": (2.0, 0.5, 14.0), "two": (0.5, 1.5, 15.0)})
    assert choose(rows, ["one", "two"])[0] == "two"
    rows = rows_for({"one": (0.5, 1.5, 15.0), "two": (2.0, 0.5, 14.0)})
    assert choose(rows, ["two", "one"])[0] == "one"


def test_mismatches_within_a_step_go_to_less_energy_in_either_order():
    rows = rows_for({"one": (1.6, 0.5, 14.0), "two": (1.4, 0.5, 15.0)})
    assert choose(rows, ["one", "two"])[0] == "one"
    rows = rows_for({"one": (1.4, 0.5, 15.0), "two": (1.6, 0.5, 14.0)})
    assert choose(rows, ["one", "two"])[0] == "two"


def test_worst_corner_mismatch_counts_in_either_order():
    rows = rows_for({"one": (2.4, 0.1, 15.0), "two": (0.1, 2.4, 15.0)})
    assert icg.worst_mismatch(rows, X1, "one") == pytest.approx(2.4)
    assert icg.worst_mismatch(rows, X1, "two") == pytest.approx(2.4)


@pytest.mark.parametrize("running, first", [(0.5, 2.4), (2.4, 0.5)])
def test_the_first_edge_counts_as_much_as_the_running_clock(running, first):
    rows = rows_for({"one": (0.1, 0.1, 15.0)})
    rows[(SS, "x1 balance_load", "one")].update(delay_mismatch_pct=running, first_mismatch_pct=first)
    assert icg.worst_mismatch(rows, X1, "one") == pytest.approx(2.4)


def test_mismatch_just_past_the_limit_is_refused():
    rows = rows_for({"one": (2.5, 2.5, 16.0), "two": (2.5, 2.51, 15.0)})
    for key, row in rows.items():
        row["first_mismatch_pct"] = 1.0
    chosen, reasons = choose(rows, ["two", "one"])
    assert chosen == "one" and reasons["one"] == []
    assert reasons["two"] == ["mismatch 2.51% at ss_100C_1v60"]


def test_a_first_edge_mismatch_just_past_the_limit_is_refused():
    rows = rows_for({"one": (1.0, 1.0, 16.0), "two": (1.0, 1.0, 15.0)})
    rows[(TT, "x1 balance_load", "one")]["first_mismatch_pct"] = 2.5
    rows[(TT, "x1 balance_load", "two")]["first_mismatch_pct"] = 2.51
    chosen, reasons = choose(rows, ["two", "one"])
    assert chosen == "one"
    assert reasons["two"] == ["first-edge mismatch 2.51% at tt_025C_1v80"]


@pytest.mark.parametrize("limit", [icg.RATIO_LIMIT, icg.EXTRACTED_RATIO_LIMIT])
@pytest.mark.parametrize("figure, label", [("mean_ps", "delay"), ("e_cycle_fj", "energy")])
def test_a_ratio_just_past_the_limit_is_refused(figure, label, limit):
    rows = rows_for({"one": (1.0, 1.0, 16.0), "two": (1.0, 1.0, 15.0)})
    kit = rows[(SS, "x1 kit_load", "kit")][figure]
    rows[(SS, "x1 kit_load", "one")][figure] = kit * limit
    rows[(SS, "x1 kit_load", "two")][figure] = kit * (limit + 0.001)
    chosen, reasons = icg.chooser(X1, limit)(rows, ["two", "one"])
    assert chosen == "one"
    assert reasons["two"] == ["%s %.3f of kit at ss_100C_1v60" % (label, limit + 0.001)]


def test_a_candidate_wider_than_the_cell_is_refused():
    rows = rows_for({"one": (1.0, 1.0, 16.0), "two": (1.0, 1.0, 15.0)})
    for corner in (TT, SS):
        rows[(corner, "x1 balance_load", "one")]["sites"] = X1.sites
        rows[(corner, "x1 balance_load", "two")]["sites"] = X1.sites + 1
    chosen, reasons = choose(rows, ["two", "one"])
    assert chosen == "one"
    assert reasons["two"] == ["%d sites" % (X1.sites + 1)]


def test_a_glitch_or_a_missing_capture_is_refused():
    rows = rows_for({"one": (1.0, 1.0, 16.0), "two": (1.0, 1.0, 15.0)})
    rows[(TT, "x1 balance_load", "two")]["glitches"] = 1
    chosen, reasons = choose(rows, ["two", "one"])
    assert chosen == "one" and reasons["two"] == ["1 glitches at tt_025C_1v80 balance_load"]

    rows = rows_for({"one": (1.0, 1.0, 16.0), "two": (1.0, 1.0, 15.0)})
    rows[(SS, "x1 capture", "two")]["setup_ps"] = None
    del rows[(TT, "x1 capture", "one")]
    chosen, reasons = choose(rows, ["one", "two"])
    assert chosen is None
    assert reasons == {"one": ["capture not run at tt_025C_1v80"], "two": ["no clean setup or hold at ss_100C_1v60"]}


# NGSPICE OUTPUT

def test_a_missing_measure_or_vector_fails():
    with pytest.raises(RuntimeError, match="kit_rise"):
        icg.summarize(TT, X1, "kit_load", {}, {"time": np.zeros(3)}, {"kit": X1.kit})
    with pytest.raises(RuntimeError, match="v\\(c_s75_kit\\)"):
        icg.summarize(TT, X1, "capture", {}, {"time": np.zeros(3)}, {"kit": X1.kit})


def test_a_garbled_waveform_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(c_t_kit)\n0 0\n1e-9 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read(tmp_path / "waves.txt")


# SIMULATION

def wrong_phase(text):
    """The latch made transparent while CLK is high, by swapping CLK and CLK_B on its gates."""
    swap = {"MPIC": ("CLK", "CLK_B"), "MNIC": ("CLK_B", "CLK"), "MPFC": ("CLK_B", "CLK"), "MNFC": ("CLK", "CLK_B")}
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] in swap:
            assert words[2] == swap[words[0]][0]
            words[2] = swap[words[0]][1]
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def test_schematic_delays_match_the_waveform_and_a_wrong_phase_latch_glitches(tmp_path):
    assert sizing.MODELS == kit_models()
    widths = sizing.widths_of(X1.cdl.read_text())
    wrong = tmp_path / "wrong.cdl"
    wrong.write_text(wrong_phase(X1.cdl.read_text()))
    values, vectors, cells = icg.run(tmp_path / "right", TT, X1, "balance_load", {"cdl": widths})
    row = icg.summarize(TT, X1, "balance_load", values, vectors, cells)["cdl"]

    # A second measure from the waveform file, in the running cycle and at the first CLK edges
    time, clock, gated = vectors["time"], vectors["v(c_t_cdl)"], vectors["v(y_t_cdl)"]
    balance = waveform.balance(time, clock, gated, VDD, inverting=False, edge=icg.RUNNING_CYCLE)
    assert row["rise_ps"] == pytest.approx(balance.rise_delay * 1e12, abs=1.0)
    assert row["fall_ps"] == pytest.approx(balance.fall_delay * 1e12, abs=1.0)
    assert row["slew_rise_ps"] == pytest.approx(balance.rise_slew * 1e12, abs=1.0)
    assert row["slew_fall_ps"] == pytest.approx(balance.fall_slew * 1e12, abs=1.0)
    assert row["delay_mismatch_pct"] == pytest.approx(balance.delay_mismatch_pct, abs=0.5)
    first = waveform.balance(time, clock, gated, VDD, inverting=False)
    assert row["first_rise_ps"] == pytest.approx(first.rise_delay * 1e12, abs=1.0)
    assert row["first_fall_ps"] == pytest.approx(first.fall_delay * 1e12, abs=1.0)
    assert row["mean_ps"] == pytest.approx((first.rise_delay + first.fall_delay) / 2 * 1e12, abs=1.0)
    assert 50 < row["rise_ps"] < 400 and 50 < row["fall_ps"] < 400
    assert row["glitches"] == 0

    values, vectors, cells = icg.run(tmp_path / "wrong", TT, dataclasses.replace(X1, cdl=wrong), "balance_load",
                                     {"cdl": widths})
    assert icg.summarize(TT, X1, "balance_load", values, vectors, cells)["cdl"]["glitches"] > 0
