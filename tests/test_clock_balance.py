import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from corners import corner_conditions, kit_models

from iglatchslice import waveform
from iglatchslice.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8
PS = 1e-12


# SYNTHETIC WAVEFORMS

def ramp_pair(first, second, width):
    """Corners of a ramp starting at `first` and a ramp back starting at `second`, each `width` long."""
    return [first, first + width, second, second + width]


def pulse(time, corners, low, high):
    first, first_end, second, second_end = corners
    return np.interp(time, [0, first, first_end, second, second_end, time[-1]], [low, low, high, high, low, low])


def inverter_waves(fall_start=1.12e-9, fall_width=100 * PS, rise_start=3.08e-9, rise_width=200 * PS):
    """Input pulse with 50% points at 1.05 and 3.05 ns, and an inverted output whose edges are set by the caller."""
    time = np.arange(0, 5e-9 + PS / 2, PS)
    source = pulse(time, ramp_pair(1.0e-9, 3.0e-9, 100 * PS), 0, VDD)
    target = VDD - pulse(time, [fall_start, fall_start + fall_width, rise_start, rise_start + rise_width], 0, VDD)
    return time, source, target


def test_known_delays_and_slews():
    time, source, target = inverter_waves()
    result = waveform.balance(time, source, target, VDD)
    assert result.fall_delay == pytest.approx(120 * PS, abs=1e-15)
    assert result.rise_delay == pytest.approx(130 * PS, abs=1e-15)
    assert result.fall_slew == pytest.approx(60 * PS, abs=1e-15)
    assert result.rise_slew == pytest.approx(120 * PS, abs=1e-15)
    assert result.delay_mismatch_pct == pytest.approx(8.0, abs=1e-9)
    assert result.slew_mismatch_pct == pytest.approx(200 * 60 / 180, abs=1e-9)


def test_rise_slower_and_fall_slower_give_the_same_mismatch_with_opposite_sign():
    rise_slow = waveform.balance(*inverter_waves(fall_start=1.12e-9, rise_start=3.13e-9, rise_width=100 * PS), VDD)
    fall_slow = waveform.balance(*inverter_waves(fall_start=1.13e-9, rise_start=3.12e-9, rise_width=100 * PS), VDD)
    assert rise_slow.rise_delay == pytest.approx(130 * PS, abs=1e-15)
    assert fall_slow.fall_delay == pytest.approx(130 * PS, abs=1e-15)
    assert rise_slow.delay_mismatch_pct == pytest.approx(fall_slow.delay_mismatch_pct, abs=1e-9)
    assert rise_slow.delay_mismatch_pct == pytest.approx(8.0, abs=1e-9)
    assert rise_slow.rise_minus_fall == pytest.approx(10 * PS, abs=1e-15)
    assert fall_slow.rise_minus_fall == pytest.approx(-10 * PS, abs=1e-15)


def test_interpolates_between_coarse_samples():
    time = np.array([0.0, 1e-9, 2e-9])
    assert waveform.crossing(time, [0.0, 0.0, 1.8], 0.9, 1) == pytest.approx(1.5e-9, abs=1e-18)
    assert waveform.crossing(time, [1.8, 0.6, 0.0], 0.9, -1) == pytest.approx(0.75e-9, abs=1e-18)


def test_non_inverting_pair_and_wrong_sense():
    time = np.arange(0, 5e-9 + PS / 2, PS)
    source = pulse(time, ramp_pair(1.0e-9, 3.0e-9, 100 * PS), 0, VDD)
    target = pulse(time, ramp_pair(1.15e-9, 3.14e-9, 100 * PS), 0, VDD)
    result = waveform.balance(time, source, target, VDD, inverting=False)
    assert result.rise_delay == pytest.approx(150 * PS, abs=1e-15)
    assert result.fall_delay == pytest.approx(140 * PS, abs=1e-15)

    # Taken as inverting, the output never rises after the input falls.
    with pytest.raises(WaveformError, match="never crosses"):
        waveform.balance(time, source, target, VDD, inverting=True)


def test_output_that_never_reaches_half_supply_fails():
    time, source, _ = inverter_waves()
    stuck = np.full_like(time, 0.8)
    with pytest.raises(WaveformError, match="never crosses 0.9 V"):
        waveform.balance(time, source, stuck, VDD)


@pytest.mark.parametrize("peak, crosses", [(0.8999, False), (0.9001, True)])
def test_just_short_of_and_just_past_half_supply(peak, crosses):
    time = np.arange(0, 5e-9 + PS / 2, PS)
    source = pulse(time, ramp_pair(1.0e-9, 3.0e-9, 100 * PS), 0, VDD)
    target = pulse(time, ramp_pair(1.1e-9, 3.1e-9, 100 * PS), 0, peak)
    if crosses:
        assert waveform.edge_delay(time, source, target, VDD, 1, 1) > 0
    else:
        with pytest.raises(WaveformError, match="never crosses"):
            waveform.edge_delay(time, source, target, VDD, 1, 1)


def test_output_edge_before_the_input_edge_is_not_taken():
    time, source, _ = inverter_waves()
    early = VDD - pulse(time, ramp_pair(0.5e-9, 0.7e-9, 100 * PS), 0, VDD)
    with pytest.raises(WaveformError, match="after"):
        waveform.balance(time, source, early, VDD)


@pytest.mark.parametrize("first, second", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (1.0, -1.0)])
def test_mismatch_of_a_non_positive_figure_fails(first, second):
    with pytest.raises(WaveformError, match="positive"):
        waveform.mismatch_pct(first, second)


def test_signal_of_another_length_fails():
    time, source, target = inverter_waves()
    with pytest.raises(WaveformError, match="points"):
        waveform.balance(time, source, target[:-1], VDD)


def test_non_positive_supply_fails():
    with pytest.raises(WaveformError, match="vdd"):
        waveform.balance(*inverter_waves(), 0.0)


def clock_waves(rise_delays, fall_delays, slews=None):
    """A 4 ns clock with its 50% points at 1.05 + 4k and 3.05 + 4k ns, and a buffered copy whose
    delay and 20 to 80% time in each cycle are set by the caller."""
    time = np.arange(0, 1e-9 + 4e-9 * len(rise_delays) + PS / 2, PS)
    times, levels = [0.0], [0.0]
    for cycle in range(len(rise_delays)):
        start = 1e-9 + 4e-9 * cycle
        times += [start, start + 100 * PS, start + 2e-9, start + 2e-9 + 100 * PS]
        levels += [0.0, VDD, VDD, 0.0]
    clock = np.interp(time, times, levels)
    slews = slews or [100 * PS] * len(rise_delays)
    times, levels = [0.0], [0.0]
    for cycle, (rise, fall, slew) in enumerate(zip(rise_delays, fall_delays, slews)):
        ramp = slew / 0.6
        rise_at = 1.05e-9 + 4e-9 * cycle + rise
        fall_at = 3.05e-9 + 4e-9 * cycle + fall
        times += [rise_at - ramp / 2, rise_at + ramp / 2, fall_at - ramp / 2, fall_at + ramp / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return time, clock, np.interp(time, times, levels)


def test_a_later_edge_is_read_from_its_own_cycle():
    time, clock, gated = clock_waves([240 * PS, 230 * PS, 231 * PS], [250 * PS, 250 * PS, 252 * PS],
                                     [100 * PS, 100 * PS, 120 * PS])
    first = waveform.balance(time, clock, gated, VDD, inverting=False)
    third = waveform.balance(time, clock, gated, VDD, inverting=False, edge=3)
    assert first.rise_delay == pytest.approx(240 * PS, abs=1e-15)
    assert third.rise_delay == pytest.approx(231 * PS, abs=1e-15)
    assert third.fall_delay == pytest.approx(252 * PS, abs=1e-15)
    assert first.rise_slew == pytest.approx(100 * PS, abs=1e-15)
    assert third.rise_slew == pytest.approx(120 * PS, abs=1e-15)
    assert third.fall_slew == pytest.approx(120 * PS, abs=1e-15)


def test_a_later_rise_faster_or_slower_than_the_fall_keeps_its_sign():
    faster = waveform.balance(*clock_waves([250 * PS, 240 * PS], [260 * PS, 260 * PS]), VDD, False, edge=2)
    slower = waveform.balance(*clock_waves([260 * PS, 270 * PS], [250 * PS, 250 * PS]), VDD, False, edge=2)
    assert faster.rise_minus_fall == pytest.approx(-20 * PS, abs=1e-15)
    assert slower.rise_minus_fall == pytest.approx(20 * PS, abs=1e-15)
    assert faster.delay_mismatch_pct == pytest.approx(200 * 20 / 500, abs=1e-9)
    assert slower.delay_mismatch_pct == pytest.approx(200 * 20 / 520, abs=1e-9)


@pytest.mark.parametrize("edge", [0, 4])
def test_an_edge_the_clock_does_not_have_fails(edge):
    time, clock, gated = clock_waves([240 * PS] * 3, [250 * PS] * 3)
    with pytest.raises(WaveformError, match="3 times, not 4" if edge else "counted from 1"):
        waveform.balance(time, clock, gated, VDD, inverting=False, edge=edge)


def test_a_slew_is_that_of_the_edge_through_the_delay_crossing():
    time, source, target = inverter_waves(rise_start=3.08e-9, rise_width=200 * PS)
    assert waveform.edge_slew(time, target, VDD, 1, through=3.2e-9) == pytest.approx(120 * PS, abs=1e-15)
    with pytest.raises(WaveformError, match="before its edge"):
        waveform.edge_slew(time, target, VDD, 1, through=3.0e-9)


def test_an_output_that_misses_its_last_cycle_fails():
    time, clock, gated = clock_waves([240 * PS] * 3, [250 * PS] * 3)
    gated[time > 9e-9] = 0.0
    assert waveform.balance(time, clock, gated, VDD, inverting=False, edge=2).rise_delay > 0
    with pytest.raises(WaveformError, match="never crosses"):
        waveform.balance(time, clock, gated, VDD, inverting=False, edge=3)


# FILE READING

def write_wrdata(path, time, vectors, single_scale):
    names = ["time"]
    columns = [time]
    for name, values in vectors.items():
        if not single_scale:
            names.append("time")
            columns.append(time)
        names.append(name)
        columns.append(values)
    lines = [" ".join("%-15s" % name for name in names)]
    lines += [" ".join("%.8e" % value for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_raw(path, time, vectors, points=None):
    names = ["time", *vectors]
    lines = ["Title: * synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % (points or len(time)), "Variables:"]
    lines += ["\t%d\t%s\t%s" % (index, name, "time" if index == 0 else "voltage") for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(zip(time, *vectors.values())):
        lines.append("%d\t\t%.15e" % (index, row[0]))
        lines += ["\t%.15e" % value for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("kind", ["wrdata", "wrdata_single_scale", "raw"])
def test_file_round_trip(tmp_path, kind):
    time, source, target = inverter_waves()
    path = tmp_path / "wave"
    if kind == "raw":
        write_raw(path, time, {"v(a)": source, "v(y2)": target})
    else:
        write_wrdata(path, time, {"v(a)": source, "v(y2)": target}, kind == "wrdata_single_scale")
    result = waveform.measure(path, "v(a)", "v(y2)", VDD)
    assert result.fall_delay == pytest.approx(120 * PS, abs=1e-15)
    assert result.rise_delay == pytest.approx(130 * PS, abs=1e-15)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="can't read"):
        waveform.read(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    time, source, target = inverter_waves()
    write_wrdata(tmp_path / "wave", time, {"v(a)": source, "v(y2)": target}, True)
    with pytest.raises(WaveformError, match="no vector v\\(y4\\)"):
        waveform.measure(tmp_path / "wave", "v(a)", "v(y4)", VDD)


@pytest.mark.parametrize("bad", ["1.0e-12 0.5 zz", "1.0e-12 0.5", "1.0e-12 0.5 nan"])
def test_garbled_wrdata_line_fails(tmp_path, bad):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a) v(y2)\n0 0 1.8\n%s\n2e-12 1.8 0\n" % bad)
    with pytest.raises(WaveformError, match=":3:"):
        waveform.read(path)


def test_wrdata_without_names_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("0 0 1.8\n1e-12 1.8 0\n")
    with pytest.raises(WaveformError, match="wr_vecnames"):
        waveform.read(path)


def test_time_going_backwards_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a)\n0 0\n2e-12 1\n1e-12 1.8\n")
    with pytest.raises(WaveformError, match="backwards"):
        waveform.read(path)


def test_garbled_raw_value_fails(tmp_path):
    time, source, target = inverter_waves()
    path = tmp_path / "wave.raw"
    write_raw(path, time, {"v(a)": source, "v(y2)": target})
    lines = path.read_text().split("\n")
    lines[20] = "\t1.0e-0x"
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match=":21:"):
        waveform.read(path)


@pytest.mark.parametrize("line, replacement", [("Flags: real", "Flags: complex"),
                                               ("Plotname: Transient Analysis", "Plotname: AC Analysis"),
                                               ("No. Variables: 3", "No. Variables: 0")])
def test_raw_that_is_not_a_transient_fails(tmp_path, line, replacement):
    time, source, target = inverter_waves()
    path = tmp_path / "wave.raw"
    write_raw(path, time, {"v(a)": source, "v(y2)": target})
    path.write_text(path.read_text().replace(line, replacement))
    with pytest.raises(WaveformError):
        waveform.read(path)


def test_truncated_raw_fails(tmp_path):
    time, source, target = inverter_waves()
    path = tmp_path / "wave.raw"
    write_raw(path, time, {"v(a)": source, "v(y2)": target}, points=len(time) + 1)
    with pytest.raises(WaveformError, match="promises"):
        waveform.read(path)


# BENCH AGAINST THE WAVEFORM

CORNER = "tt_025C_1v80"
BENCH = ROOT / "benches" / "clock_balance.sp"
CELLS = ["igls_clkinv_2", "igls_clkinv_4", "igls_icg_1", "igls_icg_2"]
PERIOD = 4e-9            # the bench's CLK of the clock gates
ICG_EDGE = 3             # the clock gates' figures are taken in the third CLK cycle
PAIRS = {                # source, output, inverting, edge
    "clkinv_2": ("v(a)", "v(y2)", True, 1),
    "clkinv_4": ("v(a)", "v(y4)", True, 1),
    "clkinv_pair": ("v(a)", "v(yp)", False, 1),
    "icg_1": ("v(clk)", "v(gclk_1)", False, ICG_EDGE),
    "icg_2": ("v(clk)", "v(gclk_2)", False, ICG_EDGE),
    "icg_1_first": ("v(clk)", "v(gclk_1)", False, 1),
    "icg_2_first": ("v(clk)", "v(gclk_2)", False, 1),
}


def schematic_cells():
    """The CDL subcircuits, with the kit's transistors called as the subcircuits they are in its models."""
    lines = []
    for cell in CELLS:
        text = (ROOT / "cells" / cell / ("%s.cdl" % cell)).read_text()
        lines += ["X" + line if line[:1] in ("M", "m") else line for line in text.split("\n")]
    return "\n".join(lines) + "\n"


def deck_head(title, corner):
    return ["* %s at %s, schematic" % (title, CORNER),
            ".lib %s %s" % (kit_models(), corner["process"]),
            ".temp %g" % corner["temp"],
            ".include cells.spice"]


def run_deck(folder, name, deck, spiceinit):
    """Write the deck beside the schematic cells and run ngspice on one thread; fail on any error."""
    (folder / "cells.spice").write_text(schematic_cells())
    (folder / name).write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text(spiceinit)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", name], cwd=folder,
                          env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    problems = [line for line in done.stdout.split("\n") if re.search(r"(?i)\berror\b|failed", line)]
    if done.returncode or problems:
        pytest.fail("ngspice failed (exit %d): %s; see %s" % (done.returncode, problems[:3], folder / "run.log"))
    return done


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory):
    corner = corner_conditions(CORNER)
    folder = tmp_path_factory.mktemp("clock_balance")
    body = [line for line in BENCH.read_text().split("\n")[1:] if line.strip().lower() != ".end"]
    # ngspice refuses .meas in batch mode with -r, so the waveforms are written from a control
    # block. It ends in quit because batch mode would otherwise run the analysis a second time,
    # and there every param measure fails.
    deck = deck_head("clock_balance", corner) + [
        *body,
        ".param vdd=%g" % corner["vdd"],
        ".control",
        "run",
        "write clock_balance.raw",
        "wrdata clock_balance.dat v(a) v(clk) v(y2) v(y4) v(yp) v(gclk_1) v(gclk_2)",
        "quit",
        ".endc",
        ".end"]
    done = run_deck(folder, "clock_balance.sp", deck,
                    "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                    "set filetype=ascii\nset wr_vecnames\nset wr_singlescale\n")

    figures = {}
    for match in re.finditer(r"(?m)^((?:clkinv|icg)\w+)\s*=\s*(\S+)", done.stdout):
        if match[1].lower() in figures:
            pytest.fail("%s was printed twice, so the run held more than one analysis" % match[1])
        figures[match[1].lower()] = float(match[2])
    if not figures:
        pytest.fail("the bench printed no clkinv or icg figure; see %s" % (folder / "run.log"))
    return folder, figures, corner["vdd"]


def bench_figure(figures, name):
    assert name in figures, "the bench printed no %s (it printed %s)" % (name, ", ".join(sorted(figures)))
    return figures[name]


@pytest.mark.parametrize("file", ["clock_balance.raw", "clock_balance.dat"])
@pytest.mark.parametrize("stage", sorted(PAIRS))
def test_bench_mismatch_matches_the_waveform(bench_run, stage, file):
    folder, figures, vdd = bench_run
    measured = waveform.measure(folder / file, *PAIRS[stage][:2], vdd, *PAIRS[stage][2:])

    for edge in ("rise", "fall"):
        name = "%s_%s_delay" % (stage, edge)
        assert getattr(measured, edge + "_delay") == pytest.approx(bench_figure(figures, name), abs=0.5 * PS), name
    assert measured.delay_mismatch_pct == pytest.approx(bench_figure(figures, stage + "_delay_mismatch_pct"), abs=0.1)


@pytest.mark.parametrize("stage", ["clkinv_2", "clkinv_4", "icg_1", "icg_2"])
def test_bench_slew_mismatch_matches_the_waveform(bench_run, stage):
    folder, figures, vdd = bench_run
    measured = waveform.measure(folder / "clock_balance.raw", *PAIRS[stage][:2], vdd, *PAIRS[stage][2:])
    for edge in ("rise", "fall"):
        name = "%s_%s_slew" % (stage, edge)
        assert getattr(measured, edge + "_slew") == pytest.approx(bench_figure(figures, name), abs=0.5 * PS), name
    assert measured.slew_mismatch_pct == pytest.approx(bench_figure(figures, stage + "_slew_mismatch_pct"), abs=0.1)


# CLOCK GATES IN A DECK OF THEIR OWN

ICG_LOADS = {"icg_1": ("igls_icg_1", "20f"), "icg_2": ("igls_icg_2", "40f")}   # the balance rows' loads
ALONE_TOLERANCE = 0.1 * PS


def clock_pwl(cycles):
    """PWL points of the bench's CLK: rising at 1 ns, 50% duty, every edge 0.1 ns from 20 to 80%."""
    points = ["0 0"]
    for cycle in range(cycles):
        start = "%gn" % (1 + PERIOD * 1e9 * cycle)
        middle = "%gn" % (1 + PERIOD * 1e9 * (cycle + 0.5))
        points += ["%s 0" % start, "{%s+ramp} {vdd}" % start, "%s {vdd}" % middle, "{%s+ramp} 0" % middle]
    return "PWL(%s)" % " ".join(points)


@pytest.fixture(scope="module")
def icg_alone(tmp_path_factory):
    """Each clock gate enabled by a GATE source and driven by a PWL copy of the bench's CLK."""
    corner = corner_conditions(CORNER)
    folder = tmp_path_factory.mktemp("icg_alone")
    deck = deck_head("clock gates alone", corner) + [
        ".param vdd=%g ramp='0.1n/0.6'" % corner["vdd"],
        "Vpwr vpwr 0 {vdd}",
        "Vgate gate 0 {vdd}",
        "Vsce sce 0 0",
        "Vclk clk 0 %s" % clock_pwl(ICG_EDGE)]
    for stage, (cell, load) in ICG_LOADS.items():
        deck += ["X%s clk gate sce 0 0 vpwr vpwr out_%s %s" % (stage, stage, cell),
                 "C%s out_%s 0 %s" % (stage, stage, load)]
    deck += [".tran 1p %gn" % (1 + PERIOD * 1e9 * ICG_EDGE), ".control", "run", "write icg_alone.raw", "quit",
             ".endc", ".end"]
    run_deck(folder, "icg_alone.sp", deck,
             "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset filetype=ascii\n")
    return folder, corner["vdd"]


@pytest.mark.parametrize("stage", sorted(ICG_LOADS))
def test_icg_figures_match_a_deck_of_their_own(bench_run, icg_alone, stage):
    _, figures, _ = bench_run
    folder, vdd = icg_alone
    path = folder / "icg_alone.raw"
    alone = waveform.measure(path, "v(clk)", "v(out_%s)" % stage, vdd, inverting=False, edge=ICG_EDGE)
    for edge in ("rise", "fall"):
        for kind in ("delay", "slew"):
            name = "%s_%s_%s" % (stage, edge, kind)
            assert getattr(alone, edge + "_" + kind) == pytest.approx(bench_figure(figures, name),
                                                                       abs=ALONE_TOLERANCE), name
    assert alone.delay_mismatch_pct == pytest.approx(bench_figure(figures, stage + "_delay_mismatch_pct"), abs=0.1)
    assert alone.slew_mismatch_pct == pytest.approx(bench_figure(figures, stage + "_slew_mismatch_pct"), abs=0.1)

    first = waveform.measure(path, "v(clk)", "v(out_%s)" % stage, vdd, inverting=False)
    for edge in ("rise", "fall"):
        name = "%s_first_%s_delay" % (stage, edge)
        assert getattr(first, edge + "_delay") == pytest.approx(bench_figure(figures, name), abs=ALONE_TOLERANCE), name
    assert first.delay_mismatch_pct == pytest.approx(bench_figure(figures, stage + "_first_delay_mismatch_pct"),
                                                     abs=0.1)


@pytest.mark.parametrize("stage", sorted(ICG_LOADS))
def test_the_first_and_a_later_clk_rise_differ_by_more_than_the_tolerance(icg_alone, stage):
    """Otherwise the comparison above could not tell which cycle the bench reads."""
    folder, vdd = icg_alone
    path = folder / "icg_alone.raw"
    first = waveform.measure(path, "v(clk)", "v(out_%s)" % stage, vdd, inverting=False)
    later = waveform.measure(path, "v(clk)", "v(out_%s)" % stage, vdd, inverting=False, edge=ICG_EDGE)
    assert abs(first.rise_delay - later.rise_delay) > 2 * ALONE_TOLERANCE
