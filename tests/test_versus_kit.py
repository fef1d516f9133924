import csv
import dataclasses
import functools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from corners import corner_conditions
from liberty.parser import parse_liberty

from iglatchslice import views

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "versus_kit.sp"
RUNS = ROOT / "build" / "signoff" / "iglatchslice.sim.versus_kit" / "spec"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__%s.lib"
OUR_LIBERTY = "liberty/iglatchslice__%s.lib"
CORNERS = ["tt_025C_1v80", "ss_100C_1v60"]

# BENCH STIMULUS
SLEW = 0.1                      # ns, 20 to 80%
LOAD = 0.005                    # pF
FIRST = 1e-9
GAP = 2e-9
RAMP = 0.1e-9 / 0.6
RISE = FIRST + RAMP / 2         # 50% of the switched input's rise
FALL = FIRST + GAP + RAMP / 2
GATE_RISES = (FIRST + 3 * GAP + RAMP / 2, FIRST + 5 * GAP + RAMP / 2)

KIT_TOLERANCE = 0.10
OUR_TOLERANCE = 0.05


@dataclasses.dataclass(frozen=True)
class Arc:
    kit_cell: str
    our_cell: str
    output: str
    input: str
    timing_type: str
    starts: tuple                # input 50% times of the output's rise and fall
    kit_counts_own_pin: bool = False


ARCS = {
    "clkinv_2": Arc("sky130_fd_sc_hd__clkinv_2", "igls_clkinv_2", "Y", "A", "combinational", (FALL, RISE)),
    "clkinv_4": Arc("sky130_fd_sc_hd__clkinv_4", "igls_clkinv_4", "Y", "A", "combinational", (FALL, RISE)),
    "icg_1": Arc("sky130_fd_sc_hd__sdlclkp_1", "igls_icg_1", "GCLK", "CLK", "combinational", (RISE, FALL)),
    "icg_2": Arc("sky130_fd_sc_hd__sdlclkp_2", "igls_icg_2", "GCLK", "CLK", "combinational", (RISE, FALL)),
    "tbuf_1": Arc("sky130_fd_sc_hd__ebufn_1", "igls_tbuf_1", "Z", "A", "combinational", (RISE, FALL), True),
    "latp_1_d": Arc("sky130_fd_sc_hd__dlxtp_1", "igls_latp_1", "Q", "D", "combinational", (RISE, FALL)),
    "latp_1_gate": Arc("sky130_fd_sc_hd__dlxtp_1", "igls_latp_1", "Q", "GATE", "rising_edge", GATE_RISES),
}


def delay_name(arc, side, edge):
    """latp_1_d with side kit is latp_1_kit_d_rise_delay; clkinv_2 is clkinv_2_kit_rise_delay."""
    cell, _, pin = re.fullmatch(r"(\w+?_\d)(_(\w+))?", arc).groups()
    return "_".join(part for part in (cell, side, pin, edge, "delay") if part)


# LOG READING

MEASURE = re.compile(r"(\w+)\s*=\s*(\S+)(?:\s+targ=\s*(\S+)\s+trig=\s*(\S+)|\s+from=\s*\S+\s+to=\s*\S+)?")


class LogError(Exception):
    pass


def number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise LogError("%s: %r is not a number" % (where, word)) from None
    if not math.isfinite(value):
        raise LogError("%s: %r is not finite" % (where, word))
    return value


def read_measures(text):
    """{name: (value, targ, trig)} from the measurement block of an ngspice log. targ and trig are None
    for a measure that is not a trig/targ delay."""
    blocks = text.split("Measurements for Transient Analysis")
    if len(blocks) != 2:
        raise LogError("the log holds %d measurement blocks, not one" % (len(blocks) - 1))
    body = blocks[1].split("Total analysis time")
    if len(body) < 2:
        raise LogError("the measurement block has no end")
    found = {}
    for line in body[0].split("\n"):
        if not line.strip():
            continue
        match = MEASURE.fullmatch(line.strip())
        if not match:
            raise LogError("unread line in the measurement block: %r" % line)
        name = match[1].lower()
        if name in found:
            raise LogError("%s is printed twice" % name)
        value = number(match[2], name)
        times = (number(match[3], name + " targ"), number(match[4], name + " trig")) if match[3] else (None, None)
        found[name] = (value, *times)
    if not found:
        raise LogError("the measurement block is empty")
    return found


def entry(measures, name):
    if name not in measures:
        pytest.fail("the bench printed no %s" % name)
    return measures[name]


def value(measures, name):
    return entry(measures, name)[0]


def test_log_reader_takes_delays_and_parameters():
    text = ("Measurements for Transient Analysis\n\n"
            "icg_1_kit_rise_delay=  1.569226e-10 targ=  1.240256e-09 trig=  1.083333e-09\n"
            "icg_1_kit_supply_charge=   -3.65216e-14 from=  1.00000e-09 to=  5.00000e-09\n"
            "icg_1_energy_ratio  =  6.72194e-01\n\nTotal analysis time (seconds) = 26.9\n")
    measures = read_measures(text)
    assert measures["icg_1_kit_rise_delay"] == pytest.approx((1.569226e-10, 1.240256e-09, 1.083333e-09))
    assert measures["icg_1_kit_supply_charge"] == pytest.approx((-3.65216e-14, None, None))
    assert measures["icg_1_energy_ratio"][0] == pytest.approx(0.672194)


@pytest.mark.parametrize("body, message", [
    ("icg_1_delay_ratio   =   failed\n", "not a number"),
    ("icg_1_delay_ratio   =  9.5e-01x\n", "not a number"),
    ("icg_1_delay_ratio   =  nan\n", "not finite"),
    ("icg_1_delay_ratio   =  0.9\nicg_1_delay_ratio   =  0.8\n", "twice"),
    ("Error: measure  icg_1_kit_rise_delay  trig(TARG) : out of interval\n", "unread line"),
    ("\n", "empty"),
])
def test_garbled_or_failed_measure_fails(body, message):
    with pytest.raises(LogError, match=message):
        read_measures("Measurements for Transient Analysis\n" + body + "Total analysis time (seconds) = 1\n")


@pytest.mark.parametrize("text, message", [
    ("Total analysis time (seconds) = 1\n", "0 measurement blocks"),
    ("Measurements for Transient Analysis\nicg_1_delay_ratio = 0.9\n", "no end"),
])
def test_log_without_one_whole_block_fails(text, message):
    with pytest.raises(LogError, match=message):
        read_measures(text)


def test_missing_figure_fails():
    with pytest.raises(pytest.fail.Exception, match="no icg_2_delay_ratio"):
        value({"icg_1_delay_ratio": (0.9, None, None)}, "icg_2_delay_ratio")


# BENCH RUN

@dataclasses.dataclass
class Run:
    printed: str
    measures: dict               # {corner: {name: (value, targ, trig)}}
    rows: dict                   # {(row, corner): value} from values.csv


@pytest.fixture(scope="module")
def bench():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", "signoff/iglatchslice.toml", "versus_kit"], cwd=ROOT,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    # signoff sim exits with 1 while any row misses, so a failed run is told by its summary line.
    if done.returncode not in (0, 1):
        pytest.fail("signoff sim exited with %d:\n%s" % (done.returncode, done.stdout[-2000:]))
    measures = {}
    for corner in CORNERS:
        summary = re.search(r"(?m)^versus_kit %s: (.*)$" % corner, done.stdout)
        if not summary or not re.match(r"\w+=", summary[1]):
            pytest.fail("no figures from versus_kit at %s:\n%s" % (corner, done.stdout[-2000:]))
        log = RUNS / "versus_kit" / corner / "run.log"
        try:
            measures[corner] = read_measures(log.read_text())
        except (OSError, LogError) as error:
            pytest.fail("%s: %s" % (log, error))
    rows = {}
    with open(RUNS / "values.csv", newline="") as stream:
        for record in csv.DictReader(stream):
            rows[(record["row"], record["where"])] = float(record["value"])
    return Run(done.stdout, measures, rows)


# LIBERTY

def plain(word):
    return str(getattr(word, "value", word)).strip('"')


def cell_text(text, name):
    start = text.find('cell ("%s")' % name)
    if start < 0:
        raise views.ViewError("no cell %s" % name)
    depth = 0
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            return text[start:end + 1]
    raise views.ViewError("cell %s is not closed" % name)


@functools.cache
def kit_library(corner):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / (KIT_LIBERTY % corner)
    if not path.is_file():
        pytest.fail("the kit's Liberty %s is missing" % path)
    text = path.read_text()
    # The whole file takes about 16 s to parse, so only its header and the kit cells of the bench are.
    header = text[:text.index("cell (")]
    cells = sorted({arc.kit_cell for arc in ARCS.values()})
    library = parse_liberty(header + "\n".join(cell_text(text, name) for name in cells) + "\n}\n")
    load_unit = library.get_attributes("capacitive_load_unit")
    if plain(library.get("time_unit")) != "1ns" or len(load_unit) != 1 or plain(load_unit[0][-1]).lower() != "pf":
        pytest.fail("%s: the units are not ns and pF" % path)
    library.source = path
    return library


@functools.cache
def our_library(corner):
    return views.read_liberty(ROOT / (OUR_LIBERTY % corner))


def table_delay(library, cell, arc, edge, own_load=0.0):
    """The cell_rise or cell_fall table at the bench's slew and load, bilinear, in s."""
    timing = views.find_arc(library, cell, arc.output, arc.input, arc.timing_type)
    groups = timing.group.get_groups("cell_" + edge)
    if len(groups) != 1:
        pytest.fail("%s %s: %d cell_%s tables" % (cell, timing.label, len(groups), edge))
    table = groups[0]
    indexes = [table.get_array("index_1")[0], table.get_array("index_2")[0]]
    return views.interpolate(indexes, table.get_array("values"), (SLEW, LOAD + own_load)) * 1e-9


def kit_delay(corner, arc, edge):
    library = kit_library(corner)
    own = 0.0
    if arc.kit_counts_own_pin:
        # The ebufn_1 tables count Z's own capacitance in their load index.
        pins = [pin for pin in views.find_cell(library, arc.kit_cell).get_groups("pin")
                if plain(pin.args[0]) == arc.output]
        if len(pins) != 1 or pins[0].get("capacitance") is None:
            pytest.fail("%s: no capacitance on pin %s" % (arc.kit_cell, arc.output))
        own = float(pins[0].get("capacitance"))
    return table_delay(library, arc.kit_cell, arc, edge, own)


# HAND CHECK AGAINST THE LIBERTY

SS_MISS = ("the kit's ss_100C_1v60 Liberty is slower than the kit cell's extracted layout in the kit's ss "
           "models (deck 0.82 to 1.00 of the table at ss, 0.97 to 1.07 at tt); our own side agrees with our "
           "Liberty within 3% at ss")
KIT_MISSES = {("ss_100C_1v60", "clkinv_2", "fall"), ("ss_100C_1v60", "icg_1", "fall"),
              ("ss_100C_1v60", "icg_2", "rise"), ("ss_100C_1v60", "icg_2", "fall"),
              ("ss_100C_1v60", "tbuf_1", "rise"), ("ss_100C_1v60", "tbuf_1", "fall"),
              ("ss_100C_1v60", "latp_1_d", "rise"), ("ss_100C_1v60", "latp_1_gate", "rise")}
CASES = [(corner, arc, edge) for corner in CORNERS for arc in ARCS for edge in ("rise", "fall")]


@pytest.mark.parametrize("corner, arc, edge", [
    pytest.param(*case, marks=pytest.mark.xfail(strict=True, reason=SS_MISS)) if case in KIT_MISSES else case
    for case in CASES])
def test_kit_delay_agrees_with_the_kit_liberty(bench, corner, arc, edge):
    deck = value(bench.measures[corner], delay_name(arc, "kit", edge))
    table = kit_delay(corner, ARCS[arc], edge)
    assert abs(deck / table - 1) <= KIT_TOLERANCE, "%s %s: deck %.1f ps, Liberty %.1f ps" % (
        arc, edge, deck * 1e12, table * 1e12)


@pytest.mark.parametrize("corner, arc, edge", CASES)
def test_our_delay_agrees_with_our_liberty(bench, corner, arc, edge):
    deck = value(bench.measures[corner], delay_name(arc, "ours", edge))
    table = table_delay(our_library(corner), ARCS[arc].our_cell, ARCS[arc], edge)
    assert abs(deck / table - 1) <= OUR_TOLERANCE, "%s %s: deck %.1f ps, Liberty %.1f ps" % (
        arc, edge, deck * 1e12, table * 1e12)


# At tt these arcs' rise and fall differ enough that the Liberty checks above fail them exchanged.
@pytest.mark.parametrize("arc, side", [("clkinv_4", "kit"), ("latp_1_d", "kit"), ("latp_1_d", "ours"),
                                       ("latp_1_gate", "ours"), ("icg_2", "ours"), ("tbuf_1", "ours")])
def test_exchanged_edges_miss_the_liberty(bench, arc, side):
    corner = "tt_025C_1v80"
    measures = bench.measures[corner]
    rise, fall = (value(measures, delay_name(arc, side, edge)) for edge in ("rise", "fall"))
    if side == "kit":
        tables = [kit_delay(corner, ARCS[arc], edge) for edge in ("rise", "fall")]
        tolerance = KIT_TOLERANCE
    else:
        tables = [table_delay(our_library(corner), ARCS[arc].our_cell, ARCS[arc], edge) for edge in ("rise", "fall")]
        tolerance = OUR_TOLERANCE
    assert abs(fall / tables[0] - 1) > tolerance or abs(rise / tables[1] - 1) > tolerance


@pytest.mark.parametrize("corner", CORNERS)
def test_delays_start_at_their_input_edge(bench, corner):
    """Every delay is triggered at vdd/2 of the input edge that its arc names, and ends within 1 ns."""
    measures = bench.measures[corner]
    for arc, details in ARCS.items():
        for side in ("ours", "kit"):
            for edge, start in zip(("rise", "fall"), details.starts):
                name = delay_name(arc, side, edge)
                delay, targ, trig = entry(measures, name)
                assert trig == pytest.approx(start, abs=0.5e-12), name
                assert 0 < targ - trig < GAP / 2, name
                assert delay == pytest.approx(targ - trig, abs=2e-14), name


# FIGURES FROM THE ABSOLUTE VALUES

PINS = {"clkinv_2": ["a"], "clkinv_4": ["a"], "icg_1": ["clk"], "icg_2": ["clk"], "tbuf_1": ["a"],
        "latp_1": ["d", "gate"]}


@pytest.mark.parametrize("corner", CORNERS)
def test_ratios_follow_from_the_printed_figures(bench, corner):
    measures = bench.measures[corner]
    vdd = corner_conditions(corner)["vdd"]

    def close(name, expected):
        assert value(measures, name) == pytest.approx(expected, rel=1e-4), name

    def delay_sum(arc, side):
        return sum(value(measures, delay_name(arc, side, edge)) for edge in ("rise", "fall"))

    for cell, pins in PINS.items():
        for side in ("ours", "kit"):
            energy = -vdd * value(measures, "%s_%s_supply_charge" % (cell, side)) - LOAD * 1e-12 * vdd ** 2
            close("%s_%s_energy" % (cell, side), energy)
            assert energy > 0, (cell, side)
            for pin in pins:
                charges = [value(measures, "%s_%s_%s_%s_charge" % (cell, side, pin, edge)) for edge in ("rise", "fall")]
                assert charges[0] < 0 < charges[1], (cell, side, pin)
                close("%s_%s_%s_cap" % (cell, side, pin), (charges[1] - charges[0]) / (2 * vdd))
        close(cell + "_energy_ratio", value(measures, cell + "_ours_energy") / value(measures, cell + "_kit_energy"))
        for pin in pins:
            close("%s_%s_cap_ratio" % (cell, pin),
                  value(measures, "%s_ours_%s_cap" % (cell, pin)) / value(measures, "%s_kit_%s_cap" % (cell, pin)))

    for cell in ("clkinv_2", "clkinv_4", "icg_1", "icg_2", "tbuf_1"):
        close(cell + "_delay_ratio", delay_sum(cell, "ours") / delay_sum(cell, "kit"))
    latch = [delay_sum(arc, "ours") / delay_sum(arc, "kit") for arc in ("latp_1_d", "latp_1_gate")]
    close("latp_1_d_delay_ratio", latch[0])
    close("latp_1_gate_delay_ratio", latch[1])
    close("latp_1_delay_ratio", max(latch))


@pytest.mark.parametrize("corner", CORNERS)
def test_rows_judge_the_printed_ratios(bench, corner):
    for cell in PINS:
        for figure in ("delay", "energy"):
            row = "%s_%s_vs_kit" % (cell, figure)
            if (row, corner) not in bench.rows:
                pytest.fail("values.csv has no %s at %s" % (row, corner))
            printed = value(bench.measures[corner], "%s_%s_ratio" % (cell, figure))
            assert bench.rows[(row, corner)] == pytest.approx(printed, rel=1e-5), row
            assert printed > 0, row
            assert re.search(r"(?m)^row %s, (met|missed): " % row, bench.printed), row


# WORSE OF THE TWO LATCH RATIOS

def latch_ratio_line():
    lines = [line for line in BENCH.read_text().split("\n") if re.match(r"\.meas tran latp_1_delay_ratio ", line)]
    if len(lines) != 1:
        pytest.fail("the bench has %d latp_1_delay_ratio lines" % len(lines))
    return lines[0]


def run_latch_ratio(folder, d_line, gate_line):
    """The bench's own latp_1_delay_ratio line after two stand-ins for the ratios it reads."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    # ngspice runs nothing in batch mode unless some measure reads a vector.
    deck = ["* latch ratio", "V1 a 0 1", "R1 a 0 1k", ".tran 1n 10n", ".meas tran level find v(a) at=5n",
            d_line, gate_line, latch_ratio_line(), ".end"]
    (folder / "ratio.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    if done.returncode:
        pytest.fail("ngspice exited with %d:\n%s" % (done.returncode, done.stdout[-2000:]))
    return done.stdout


@pytest.mark.parametrize("d_ratio, gate_ratio", [(0.53, 0.58), (0.58, 0.53), (1.2, 0.9), (0.9, 1.2)])
def test_latch_takes_the_worse_ratio(tmp_path, d_ratio, gate_ratio):
    log = run_latch_ratio(tmp_path, ".meas tran latp_1_d_delay_ratio param='%g'" % d_ratio,
                          ".meas tran latp_1_gate_delay_ratio param='%g'" % gate_ratio)
    measures = read_measures(log)
    assert value(measures, "latp_1_delay_ratio") == pytest.approx(max(d_ratio, gate_ratio), rel=1e-6)


def test_latch_ratio_fails_with_a_failed_part(tmp_path):
    log = run_latch_ratio(tmp_path, ".meas tran latp_1_d_delay_ratio param='0.53'",
                          ".meas tran latp_1_gate_delay_ratio trig v(a) val=0.5 rise=1 targ v(a) val=0.5 fall=1")
    with pytest.raises(LogError):
        read_measures(log)
    assert re.search(r"(?m)^latp_1_delay_ratio\s*=\s*failed", log)
