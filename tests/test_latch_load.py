import os
import re
import subprocess
from pathlib import Path

import pytest
from corners import corner_conditions, kit_models

from iglatchslice import capture, waveform
from iglatchslice.capture import CaptureError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.8


# BOUNDARY FROM SYNTHETIC SWEEPS

def test_boundary_of_a_rising_d():
    offsets = [96.0, 96.25, 96.5, 96.75, 97.0]
    finals = [0.0, 0.0, 0.0, VDD, VDD]
    assert capture.boundary(offsets, finals, VDD, "rise") == (96.75, 96.5)


def test_boundary_of_a_falling_d_and_unsorted_offsets():
    offsets = [54.0, 53.0, 53.5, 54.5]
    finals = [0.0, VDD, VDD, 0.0]
    assert capture.boundary(offsets, finals, VDD, "fall") == (54.0, 53.5)


def test_swapped_edge_reads_as_no_boundary():
    # A rising sweep read as a falling one stores at every offset below the boundary only.
    with pytest.raises(CaptureError, match="lost again"):
        capture.boundary([1.0, 2.0, 3.0], [0.0, 0.0, VDD], VDD, "fall")


@pytest.mark.parametrize("final, stores", [(0.1 * VDD - 1e-6, False), (0.9 * VDD + 1e-6, True)])
def test_just_inside_the_rails(final, stores):
    assert capture.stored(final, VDD, "rise") is stores


@pytest.mark.parametrize("final", [0.1 * VDD + 1e-6, VDD / 2, 0.9 * VDD - 1e-6])
def test_q_short_of_a_rail_fails(final):
    with pytest.raises(CaptureError, match="rail"):
        capture.stored(final, VDD, "rise")


@pytest.mark.parametrize("finals, message", [([VDD, VDD, VDD], "below the sweep"),
                                             ([0.0, 0.0, 0.0], "above the sweep"),
                                             ([0.0, VDD, 0.0], "lost again")])
def test_sweep_without_one_clean_step_fails(finals, message):
    with pytest.raises(CaptureError, match=message):
        capture.boundary([1.0, 2.0, 3.0], finals, VDD, "rise")


@pytest.mark.parametrize("offsets, finals, vdd, edge, message", [
    ([1.0, 2.0], [0.0, VDD, VDD], VDD, "rise", "offsets"),
    ([1.0, 1.0], [0.0, VDD], VDD, "rise", "twice"),
    ([1.0, 2.0], [0.0, float("nan")], VDD, "rise", "not a number"),
    ([1.0, 2.0], [0.0, VDD], 0.0, "rise", "vdd"),
    ([1.0, 2.0], [0.0, VDD], VDD, "up", "edge"),
])
def test_garbled_sweep_fails(offsets, finals, vdd, edge, message):
    with pytest.raises(CaptureError, match=message):
        capture.boundary(offsets, finals, vdd, edge)


# SHIFT

def boundaries(small_rise, small_fall, large_rise, large_fall):
    return {("small", "rise"): small_rise, ("small", "fall"): small_fall,
            ("large", "rise"): large_rise, ("large", "fall"): large_fall}


def test_worse_rising_edge_is_taken():
    assert capture.shift(boundaries(100.0, 50.0, 97.5, 49.0)) == pytest.approx((2.5, "rise"))


def test_worse_falling_edge_is_taken():
    assert capture.shift(boundaries(100.0, 50.0, 99.0, 52.5)) == pytest.approx((2.5, "fall"))


def test_shift_is_a_magnitude():
    assert capture.shift(boundaries(100.0, 50.0, 102.25, 49.0)) == pytest.approx((2.25, "rise"))


def test_missing_boundary_fails():
    partial = boundaries(100.0, 50.0, 97.5, 49.0)
    del partial[("large", "fall")]
    with pytest.raises(CaptureError, match="large fall"):
        capture.shift(partial)


# BENCH LOG

LOG = """small_rise_boundary_ps = 99.4171
small_fall_boundary_ps = 56.1394
large_rise_boundary_ps = 96.7697
large_fall_boundary_ps = 53.3966
rise_shift_ps = -2.6474
fall_shift_ps = -2.74277
capture_shift_ps = 2.74277
"""


def test_bench_log_is_read():
    figures = capture.read_figures("Reset re-loads circuit\n" + LOG)
    assert figures["capture_shift_ps"] == pytest.approx(2.74277)
    assert figures["small_fall_boundary_ps"] == pytest.approx(56.1394)


@pytest.mark.parametrize("change, message", [
    (("capture_shift_ps = 2.74277\n", ""), "no capture_shift_ps"),
    (("fall_shift_ps = -2.74277", "fall_shift_ps = -2.7x"), "not a number"),
    (("rise_shift_ps = -2.6474", "rise_shift_ps = nan"), "nan"),
    (("rise_shift_ps = -2.6474\n", "rise_shift_ps = -2.6474\nrise_shift_ps = 1\n"), "twice"),
])
def test_garbled_or_missing_figure_fails(change, message):
    with pytest.raises(CaptureError, match=message):
        capture.read_figures(LOG.replace(*change))


def test_empty_log_fails():
    with pytest.raises(CaptureError, match="printed no"):
        capture.read_figures("")


# BENCH AGAINST A SWEEP

CORNER = "tt_025C_1v80"
BENCH = ROOT / "benches" / "latch_load.sp"
CDL = ROOT / "cells" / "igls_latp_1" / "igls_latp_1.cdl"
SWEEP_STEP_PS = 0.25
SWEEP_STEPS = 3                  # copies each side of the bench's boundary
COPIES = {("small", "rise"): "0.5f", ("small", "fall"): "0.5f",
          ("large", "rise"): "160f", ("large", "fall"): "160f"}

# A stand-in that follows D whatever GATE does, so it never holds.
BUFFER = """.SUBCKT igls_latp_1 D GATE VGND VNB VPB VPWR Q
XN1 N D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP1 N D VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XN2 Q N VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XP2 Q N VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
.ENDS igls_latp_1
"""


def schematic_cell():
    """The CDL with the kit's transistors called as the subcircuits they are in its models."""
    return "\n".join("X" + line if line[:1] in ("M", "m") else line for line in CDL.read_text().split("\n")) + "\n"


def run_ngspice(folder, name, lines, cells):
    corner = corner_conditions(CORNER)
    models = kit_models()
    (folder / "cells.spice").write_text(cells)
    deck = ["* %s at %s, schematic" % (name, CORNER),
            ".lib %s %s" % (models, corner["process"]),
            ".temp %g" % corner["temp"],
            ".include cells.spice",
            *lines,
            ".param vdd=%g" % corner["vdd"],
            ".end"]
    (folder / (name + ".sp")).write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset filetype=ascii\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    problems = [line for line in done.stdout.split("\n") if re.search(r"(?i)\berror\b|failed", line)]
    if done.returncode or problems:
        pytest.fail("ngspice failed (exit %d): %s; see %s" % (done.returncode, problems[:3], folder / "run.log"))
    return done.stdout, corner["vdd"]


def bench_lines():
    return [line for line in BENCH.read_text().split("\n")[1:] if line.strip().lower() != ".end"]


@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    log, _ = run_ngspice(tmp_path_factory.mktemp("latch_load"), "latch_load", bench_lines(), schematic_cell())
    return capture.read_figures(log)


# A written latch holds the old D from 0.2 to 1.2 ns and is open again when its D moves.
WRITTEN = "PWL(0 {vdd} {tclose} {vdd} {tclose+ramp} 0 {topen} 0 {topen+ramp} {vdd} {tgate} {vdd} {tgate+ramp} 0)"
LEFT_OPEN = "PWL(0 {vdd} {tgate} {vdd} {tgate+ramp} 0)"


def sweep_around(folder, bench_figures, gate):
    """Copies of the latch at fixed offsets around each boundary of the bench, in one run,
    with the given GATE waveform. Returns the (stores, keeps) step of each copy, or the
    CaptureError of a copy whose sweep holds no single step."""
    lines = [".param tclose=0.2n topen=1.2n tgate=5.2n ramp='0.1n/0.6'",
             "Vpwr vpwr 0 {vdd}",
             "Vgate gate 0 %s" % gate]
    offsets = {}
    for (load, edge), capacitance in COPIES.items():
        middle = bench_figures["%s_%s_boundary_ps" % (load, edge)]
        offsets[(load, edge)] = [middle + (step + 0.5) * SWEEP_STEP_PS for step in range(-SWEEP_STEPS, SWEEP_STEPS)]
        old, new = ("0", "{vdd}") if edge == "rise" else ("{vdd}", "0")
        for index, offset in enumerate(offsets[(load, edge)]):
            tag = "%s_%s_%d" % (load, edge, index)
            start = "{tgate-%.4fp}" % offset
            lines += ["Vd_%s d_%s 0 PWL(0 %s %s %s {tgate-%.4fp+ramp} %s)" % (tag, tag, old, start, old, offset, new),
                      "X%s d_%s gate 0 0 vpwr vpwr q_%s igls_latp_1" % (tag, tag, tag),
                      "C%s q_%s 0 %s" % (tag, tag, capacitance)]
    lines += [".tran 1p 9.2n 0 1p",
              ".control", "run", "write sweep.raw", "quit", ".endc"]
    _, vdd = run_ngspice(folder, "sweep", lines, schematic_cell())
    vectors = waveform.read(folder / "sweep.raw")
    found = {}
    for (load, edge), values in offsets.items():
        finals = []
        for index in range(len(values)):
            name = "v(q_%s_%s_%d)" % (load, edge, index)
            if name not in vectors:
                pytest.fail("the sweep wrote no %s" % name)
            finals.append(vectors[name][-1])
        try:
            found[(load, edge)] = capture.boundary(values, finals, vdd, edge)
        except CaptureError as error:
            found[(load, edge)] = error
    return found


@pytest.fixture(scope="module")
def sweep(tmp_path_factory, bench_figures):
    found = sweep_around(tmp_path_factory.mktemp("latch_sweep"), bench_figures, WRITTEN)
    for copy, step in found.items():
        if isinstance(step, CaptureError):
            pytest.fail("%s %s: %s" % (*copy, step))
    return found


@pytest.mark.parametrize("copy", sorted(COPIES))
def test_bench_boundary_lies_in_the_sweep_step(bench_figures, sweep, copy):
    stores, keeps = sweep[copy]
    bench = bench_figures["%s_%s_boundary_ps" % copy]
    # The copies sit half a step off the bench's figure, so it must fall between the two that differ.
    assert keeps < bench < stores, (copy, keeps, bench, stores)


def test_bench_shift_matches_the_sweep(bench_figures, sweep):
    middles = {copy: (stores + keeps) / 2 for copy, (stores, keeps) in sweep.items()}
    value, _ = capture.shift(middles)
    assert bench_figures["capture_shift_ps"] == pytest.approx(value, abs=SWEEP_STEP_PS)
    assert bench_figures["rise_shift_ps"] == pytest.approx(
        bench_figures["large_rise_boundary_ps"] - bench_figures["small_rise_boundary_ps"], abs=1e-3)
    assert bench_figures["fall_shift_ps"] == pytest.approx(
        bench_figures["large_fall_boundary_ps"] - bench_figures["small_fall_boundary_ps"], abs=1e-3)


def test_sweep_tells_a_latch_left_open_from_a_written_one(tmp_path, bench_figures):
    # Left open from the operating point, the feedback stacks' middle nodes start elsewhere,
    # and the bench's boundaries fall outside the steps of that sweep.
    found = sweep_around(tmp_path, bench_figures, LEFT_OPEN)
    outside = [copy for copy, step in found.items() if isinstance(step, CaptureError)
               or not step[1] < bench_figures["%s_%s_boundary_ps" % copy] < step[0]]
    assert outside, found


def test_latch_that_never_holds_prints_no_figure(tmp_path):
    log, _ = run_ngspice(tmp_path, "latch_load", bench_lines(), BUFFER)
    assert "below the bracket" in log
    with pytest.raises(CaptureError, match="printed no"):
        capture.read_figures(log)
