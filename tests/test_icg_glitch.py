import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from corners import corner_conditions, kit_models

from iglatchslice import glitch
from iglatchslice.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "icg_glitch.py"
VDD = 1.8
PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS
FIRST = 2 * NS                 # first CLK rise, 50%
RAMP = 0.1 * NS / 0.6
CYCLES = 6
TIME = np.arange(0, FIRST + CYCLES * PERIOD + PS / 2, PS)
LAG = 1 * NS
TOLERANCE = 20 * PS
RISE_DELAY = 200 * PS
FALL_DELAY = 160 * PS


# SYNTHETIC WAVEFORMS

def rise(cycle):
    return FIRST + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2


def signal(edges, start=0.0, ramp=RAMP):
    """A signal that starts at `start` and moves to each new level at the given 50% times."""
    times = [TIME[0]]
    values = [start]
    for at, level in edges:
        times += [at - ramp / 2, at + ramp / 2]
        values += [values[-1], level]
    return np.interp(TIME, times + [TIME[-1]], values + [values[-1]])


CLOCK = signal([edge for cycle in range(CYCLES) for edge in ((rise(cycle), VDD), (fall(cycle), 0.0))])


def enable(cycles):
    """High at the CLK rise of each listed cycle, moving 1.5 ns before that rise."""
    edges = []
    level = 0.0
    for cycle in range(CYCLES):
        wanted = VDD if cycle in cycles else 0.0
        if wanted != level:
            edges.append((rise(cycle) - 1.5 * NS, wanted))
            level = wanted
    return signal(edges)


def pulses(cycles, rise_delay=RISE_DELAY, fall_delay=FALL_DELAY):
    return [(rise(cycle) + rise_delay, fall(cycle) + fall_delay) for cycle in cycles]


def gated(spans, peak=VDD):
    return signal([edge for start, end in spans for edge in ((start, peak), (end, 0.0))], ramp=60 * PS)


def runt(centre, peak, width=60 * PS):
    return np.interp(TIME, [centre - width / 2, centre, centre + width / 2], [0.0, peak, 0.0])


def count(gate, gclk, sce=None):
    sce = np.zeros_like(TIME) if sce is None else sce
    return glitch.count(TIME, CLOCK, [gate, sce], gclk, VDD, LAG, TOLERANCE)


ON = [1, 2, 4]


def test_whole_pulses_give_no_glitch():
    result = count(enable(ON), gated(pulses(ON)))
    assert (result.glitches, result.pulses, result.expected) == (0, 3, 3)


@pytest.mark.parametrize("peak, glitches", [(VDD / 2 - 1e-6, 0), (VDD / 2 + 1e-6, 1)])
def test_runt_counts_from_half_supply(peak, glitches):
    gclk = gated(pulses(ON)) + runt(rise(3) + 1 * NS, peak)
    assert count(enable(ON), gclk).glitches == glitches


@pytest.mark.parametrize("early, glitches", [(TOLERANCE - 1 * PS, 0), (TOLERANCE + 1 * PS, 1)])
def test_pulse_just_short_of_a_whole_phase(early, glitches):
    spans = pulses(ON)
    spans[1] = (spans[1][0], spans[1][1] - early)
    assert count(enable(ON), gated(spans)).glitches == glitches


@pytest.mark.parametrize("late, glitches", [(TOLERANCE - 1 * PS, 0), (TOLERANCE + 1 * PS, 1)])
def test_pulse_that_starts_late(late, glitches):
    spans = pulses(ON)
    spans[2] = (spans[2][0] + late, spans[2][1])
    assert count(enable(ON), gated(spans)).glitches == glitches


@pytest.mark.parametrize("rise_delay, fall_delay, glitches", [
    (LAG - 1 * PS, FALL_DELAY, 0), (LAG + 1 * PS, FALL_DELAY, 3),
    (RISE_DELAY, LAG - 1 * PS, 0), (RISE_DELAY, LAG + 1 * PS, 3),
    (RISE_DELAY, 1 * PS, 0), (RISE_DELAY, -1 * PS, 3),
])
def test_delay_limits_of_a_whole_pulse(rise_delay, fall_delay, glitches):
    # Every pulse has the same delays, so only the lag and the CLK fall can reject them.
    assert count(enable(ON), gated(pulses(ON, rise_delay, fall_delay))).glitches == glitches


@pytest.mark.parametrize("level, glitches", [(VDD / 2 + 1e-6, 0), (VDD / 2 - 1e-6, CYCLES)])
def test_enable_is_sampled_at_half_supply(level, glitches):
    steady = np.full_like(TIME, level)
    assert count(steady, gated(pulses(range(CYCLES)))).glitches == glitches


@pytest.mark.parametrize("odd", [0, 2])
def test_odd_pulse_first_or_last_gives_one_glitch(odd):
    # The typical delays are medians, so the odd pulse counts the same wherever it is.
    spans = pulses(ON)
    spans[odd] = (spans[odd][0], spans[odd][1] + 3 * TOLERANCE)
    assert count(enable(ON), gated(spans)).glitches == 1


def test_pulse_that_falls_before_clk_is_not_whole():
    spans = pulses(ON, fall_delay=-5 * PS)
    spans[0] = pulses([1])[0]
    assert count(enable(ON), gated(spans)).glitches == 2


def test_missing_pulse():
    assert count(enable(ON), gated(pulses([1, 4]))).glitches == 1


def test_extra_pulse():
    result = count(enable(ON), gated(pulses([1, 2, 3, 4])))
    assert (result.glitches, result.pulses, result.expected) == (1, 4, 3)


def test_cut_pulse_counts_once():
    spans = pulses(ON)
    spans[1] = (spans[1][0], spans[1][0] + 0.5 * NS)
    assert count(enable(ON), gated(spans)).glitches == 1


def test_second_pulse_in_a_phase():
    gclk = gated(pulses(ON)) + runt(fall(2) + 1 * NS, VDD)
    assert count(enable(ON), gclk).glitches == 1


def test_pulse_before_the_first_clk_rise():
    gclk = gated([(1 * NS, 1.5 * NS)] + pulses(ON))
    assert count(enable(ON), gclk).glitches == 1


def test_gclk_still_high_at_the_end():
    gclk = gated(pulses(ON)) + np.where(TIME > fall(5) + 1 * NS, VDD, 0.0)
    assert count(enable(ON), gclk).glitches == 1


@pytest.mark.parametrize("order", ["gate", "sce"])
def test_either_input_enables(order):
    first, second = enable([1, 2]), enable([4])
    if order == "sce":
        first, second = second, first
    assert count(first, gated(pulses(ON)), sce=second).glitches == 0
    assert count(first, gated(pulses([1, 2])), sce=second).glitches == 1


def test_clock_that_starts_high_fails():
    with pytest.raises(WaveformError, match="low at the start"):
        glitch.count(TIME, VDD - CLOCK, [enable(ON)], gated(pulses(ON)), VDD, LAG, TOLERANCE)


def test_clock_that_never_rises_fails():
    with pytest.raises(WaveformError, match="never rises"):
        glitch.count(TIME, np.zeros_like(TIME), [enable(ON)], gated(pulses(ON)), VDD, LAG, TOLERANCE)


@pytest.mark.parametrize("vdd, lag, tolerance, message", [
    (0.0, LAG, TOLERANCE, "vdd"),
    (VDD, 0.0, TOLERANCE, "lag"),
    (VDD, LAG, -1 * PS, "tolerance"),
])
def test_bad_settings_fail(vdd, lag, tolerance, message):
    with pytest.raises(WaveformError, match=message):
        glitch.count(TIME, CLOCK, [enable(ON)], gated(pulses(ON)), vdd, lag, tolerance)


def test_signal_of_another_length_or_not_finite_fails():
    with pytest.raises(WaveformError, match="points"):
        count(enable(ON), gated(pulses(ON))[:-1])
    with pytest.raises(WaveformError, match="points"):
        count(enable(ON)[:-1], gated(pulses(ON)))
    broken = gated(pulses(ON))
    broken[100] = np.nan
    with pytest.raises(WaveformError, match="finite"):
        count(enable(ON), broken)


# INPUT TIMING

SETUP = 0.8 * NS
HOLD = 0.2 * NS


def test_edges_are_counted_by_phase():
    gate = signal([(rise(1) + HOLD, VDD), (rise(2) + 3 * NS, 0.0)])
    sce = signal([(rise(3) + 2 * NS + 0.1 * NS, VDD), (rise(4) + PERIOD - SETUP, 0.0)])
    edges = glitch.input_edges(TIME, CLOCK, {"GATE": gate, "SCE": sce}, VDD, SETUP, HOLD)
    assert edges == {("GATE", "high"): 1, ("GATE", "low"): 1, ("SCE", "high"): 0, ("SCE", "low"): 2}


@pytest.mark.parametrize("offset", [HOLD - 2 * PS, 0.0, PERIOD - SETUP + 2 * PS])
def test_edge_inside_setup_or_hold_fails(offset):
    gate = signal([(rise(1) + offset, VDD)])
    with pytest.raises(WaveformError, match="GATE moves .* inside the setup 800 ps and hold 200 ps"):
        glitch.input_edges(TIME, CLOCK, {"GATE": gate}, VDD, SETUP, HOLD)


# POST SCRIPT

NAMES = ["v(clk)", "v(gate)", "v(sce)", "v(gclk_1)", "v(gclk_2)", "v(vpwr)"]


def legal_record():
    """GATE and SCE each move once in each CLK phase, and both GCLKs are whole."""
    gate = signal([(rise(0) + 1 * NS, VDD), (rise(2) + 2.5 * NS, 0.0)])
    sce = signal([(rise(3) + 0.5 * NS, VDD), (rise(4) + 2.5 * NS, 0.0)])
    on = [1, 2, 4]
    return {"v(clk)": CLOCK, "v(gate)": gate, "v(sce)": sce, "v(gclk_1)": gated(pulses(on)),
            "v(gclk_2)": gated(pulses(on, 220 * PS, 170 * PS)), "v(vpwr)": np.full_like(TIME, VDD)}


def write_wrdata(path, vectors, step=10):
    names = ["time", *vectors]
    columns = [TIME[::step]] + [values[::step] for values in vectors.values()]
    lines = [" ".join("%-18s" % name for name in names)]
    lines += [" ".join("%.10e" % value for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, environment=None):
    arguments = [sys.executable, str(POST)] + ([] if folder is None else [str(folder)])
    done = subprocess.run(arguments, cwd=ROOT, env=environment, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return done.returncode, figures, done.stderr


def test_post_prints_both_figures(tmp_path):
    write_wrdata(tmp_path / "icg_glitch.dat", legal_record())
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert figures["icg_1_glitches"] == "0" and figures["icg_2_glitches"] == "0"
    assert figures["icg_1_pulses"] == "3" and figures["icg_2_expected_pulses"] == "3"


def test_post_counts_a_glitch_of_one_cell(tmp_path):
    vectors = legal_record()
    vectors["v(gclk_2)"] = gated(pulses([1, 4], 220 * PS, 170 * PS))
    write_wrdata(tmp_path / "icg_glitch.dat", vectors)
    code, figures, _ = run_post(tmp_path)
    assert code == 0
    assert (figures["icg_1_glitches"], figures["icg_2_glitches"]) == ("0", "1")


def garble_number(path):
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))


def cut_short(path):
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 1)[0] + "\n")


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "can't read"),
    (garble_number, "not a number"),
    (cut_short, "columns"),
    (lambda path: path.write_text(""), "wrdata header"),
])
def test_post_fails_on_a_missing_or_garbled_file(tmp_path, damage, message):
    write_wrdata(tmp_path / "icg_glitch.dat", legal_record())
    damage(tmp_path / "icg_glitch.dat")
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures
    assert message in error


@pytest.mark.parametrize("change, message", [
    (lambda vectors: vectors.pop("v(gclk_2)"), "has no v(gclk_2)"),
    (lambda vectors: vectors.__setitem__("v(vpwr)", np.linspace(1.6, 1.8, len(TIME))), "one positive supply"),
    (lambda vectors: vectors.__setitem__("v(sce)", np.zeros_like(TIME)), "no edge of SCE high, SCE low"),
    (lambda vectors: vectors.__setitem__("v(gate)", signal([(rise(1) + 0.1 * NS, VDD)])), "inside the setup"),
])
def test_post_fails_on_a_record_it_cannot_judge(tmp_path, change, message):
    vectors = legal_record()
    change(vectors)
    write_wrdata(tmp_path / "icg_glitch.dat", vectors)
    code, figures, error = run_post(tmp_path)
    assert code != 0 and not figures
    assert message in error


def test_post_without_a_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, figures, error = run_post(None, environment)
    assert code != 0 and not figures
    assert "SIGNOFF_DIR" in error


# SECOND SIMULATION

CORNER = "tt_025C_1v80"
BENCH = ROOT / "benches" / "icg_glitch.sp"
KNOWN = ROOT / "tests" / "cases" / "icg_glitch" / "known_glitches.sp"
CELLS = ["igls_icg_1", "igls_icg_2"]

# Gate terminals of the latch's clocked inverters, and what they become in a latch that is
# transparent while CLK is high.
WRONG_PHASE = {"MPIC": ("CLK", "CLK_B"), "MNIC": ("CLK_B", "CLK"), "MPFC": ("CLK_B", "CLK"), "MNFC": ("CLK", "CLK_B")}


def schematic_cells(wrong_phase=False):
    """The CDLs with the kit's transistors called as subcircuits, and the latch phase swapped if asked."""
    lines = []
    for cell in CELLS:
        swapped = set()
        for line in (ROOT / "cells" / cell / ("%s.cdl" % cell)).read_text().split("\n"):
            words = line.split()
            if wrong_phase and words and words[0] in WRONG_PHASE:
                drawn, swap = WRONG_PHASE[words[0]]
                if words[2] != drawn:
                    pytest.fail("%s %s has its gate on %s, not %s" % (cell, words[0], words[2], drawn))
                words[2] = swap
                swapped.add(words[0])
                line = " ".join(words)
            lines.append("X" + line if line[:1] in ("M", "m") else line)
        if wrong_phase and swapped != set(WRONG_PHASE):
            pytest.fail("%s lacks %s" % (cell, ", ".join(sorted(set(WRONG_PHASE) - swapped))))
    return "\n".join(lines) + "\n"


def simulate(folder, deck, cells):
    """Runs a bench deck on the given cells at tt and its post script on the dump."""
    corner = corner_conditions(CORNER)
    models = kit_models()
    (folder / "cells.spice").write_text(cells)
    body = [line for line in deck.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    lines = ["* %s at %s, schematic" % (deck.stem, CORNER),
             ".lib %s %s" % (models, corner["process"]),
             ".temp %g" % corner["temp"],
             ".include cells.spice",
             *body,
             ".param vdd=%g" % corner["vdd"],
             ".end"]
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    problems = [line for line in done.stdout.split("\n") if re.search(r"(?i)\berror\b|failed", line)]
    if done.returncode or problems:
        pytest.fail("ngspice failed (exit %d): %s; see %s" % (done.returncode, problems[:3], folder / "run.log"))

    code, figures, error = run_post(folder)
    if code:
        pytest.fail("the post script failed: %s" % error.strip())
    return {name: int(value) for name, value in figures.items()}


def test_known_stimulus_on_the_drawn_cells(tmp_path):
    figures = simulate(tmp_path, KNOWN, schematic_cells())
    for cell in ("icg_1", "icg_2"):
        assert figures[cell + "_glitches"] == 0, figures
        assert figures[cell + "_pulses"] == figures[cell + "_expected_pulses"] == 8, figures


def test_known_stimulus_on_a_latch_of_the_wrong_phase(tmp_path):
    # Four enable changes while CLK is high, each a late or a cut pulse.
    figures = simulate(tmp_path, KNOWN, schematic_cells(wrong_phase=True))
    assert figures["icg_1_glitches"] == 4, figures
    assert figures["icg_2_glitches"] == 4, figures


def test_bench_stimulus_on_a_latch_of_the_wrong_phase(tmp_path):
    # The bench moves the enable 18 times between 0.2 and 1.5 ns after a CLK rise, each a sure
    # glitch with this latch. Changes nearer the CLK fall or in the low phase may add more.
    figures = simulate(tmp_path, BENCH, schematic_cells(wrong_phase=True))
    assert figures["icg_1_glitches"] >= 18, figures
    assert figures["icg_2_glitches"] >= 18, figures
