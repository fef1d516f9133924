import math
import os
import re
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from corners import corner_conditions, kit_models

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extracted/igls_tbuf_1.spice"
CELL = "igls_tbuf_1"
LIMIT = 0.05                   # of the simulated figure
SLEW = 0.1224745e-9            # s, 20 to 80 %
RAMP = SLEW / 0.6              # s, whole ramp
SERIES = 10.0                  # ohm between Z's source and Z
EDGES = {"rise": 1e-9, "fall": 6e-9}
# The node behind the conducting pass device keeps creeping in subthreshold for
# nanoseconds, so the charge is taken over a fixed window after each edge starts.
WINDOW = 5e-9                  # s
STATES = {"A low": 0, "A high": 1}
SUPPLIES = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}


class BenchError(Exception):
    pass


# DECK

def ports(text, cell):
    match = re.search(r"(?mi)^\.subckt\s+%s\s+([^\n]+)$" % re.escape(cell), text)
    if not match or "=" in match[1]:
        raise BenchError("no subcircuit %s with plain ports" % cell)
    return match[1].split()


def label(state):
    return state.split()[-1]


def deck(corner, netlist, models):
    """One copy of the cell for each state of A, TE low and Z driven through SERIES by a ramp."""
    order = ports(Path(netlist).read_text(), CELL)
    if sorted(order) != sorted(["A", "TE", "Z", *SUPPLIES]):
        raise BenchError("ports %s of %s do not fit the bench" % (" ".join(order), CELL))
    vdd = corner["vdd"]
    rise, fall = EDGES["rise"], EDGES["fall"]
    lines = ["* Z capacitance of %s with TE low at %s" % (CELL, corner["name"]),
             ".lib %s %s" % (models, corner["process"]),
             ".temp %g" % corner["temp"],
             ".option seed=1 method=gear reltol=1e-5",
             ".include %s" % Path(netlist).resolve(),
             "Vvp vp 0 %g" % vdd,
             "Vte te 0 0"]
    for state, level in STATES.items():
        tag = label(state)
        nodes = {"A": "a_" + tag, "TE": "te", "Z": "z_" + tag, **SUPPLIES}
        lines += ["Va_%s a_%s 0 %g" % (tag, tag, vdd * level),
                  "Vz_%s s_%s 0 PWL(0 0 %.6e 0 %.6e %g %.6e %g %.6e 0)"
                  % (tag, tag, rise, rise + RAMP, vdd, fall, vdd, fall + RAMP),
                  "R%s s_%s z_%s %g" % (tag, tag, tag, SERIES),
                  "X%s %s %s" % (tag, " ".join(nodes[port] for port in order), CELL)]
        for edge, start in EDGES.items():
            lines.append(".meas tran %s_%s integ i(vz_%s) from=%.6e to=%.6e"
                         % (edge, tag, tag, start, start + WINDOW))
    lines += [".tran 1p %.6e 0 5p" % (EDGES["fall"] + WINDOW), ".end", ""]
    return "\n".join(lines)


def ngspice(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "zcap.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "zcap.sp"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "zcap.log").write_text(done.stdout)
    if done.returncode:
        raise BenchError("ngspice stopped with code %d, see %s" % (done.returncode, folder / "zcap.log"))
    return done.stdout


# READING

def measures(text):
    """Measured values by lower-case name. An error, a failed measure or a value that is
    not a finite number fails."""
    if re.search(r"(?im)^\s*error\b|timestep too small|no convergence|failed", text):
        raise BenchError("ngspice reported an error or a failed measure")
    values = {}
    for match in re.finditer(r"(?m)^((?:rise|fall)_\w+)\s*=\s*(\S+)", text):
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError("measure %s has the value %r" % (match[1], match[2]))
        values[match[1].lower()] = value
    return values


def capacitances(values, vdd):
    """Rise and fall capacitance in fF of each state, the charge of Z's source over vdd."""
    result = {}
    for state in STATES:
        figures = {}
        for edge in EDGES:
            key = "%s_%s" % (edge, label(state))
            if key not in values:
                raise BenchError("no measure %s" % key)
            # a source delivering charge carries a negative current
            charge = -values[key] if edge == "rise" else values[key]
            figures[edge] = charge / vdd * 1e15
            if not figures[edge] > 0:
                raise BenchError("%s: Z takes no charge on its %s (%.4g fF)" % (state, edge, figures[edge]))
        result[state] = figures
    return result


def liberty_capacitance(path, cell=CELL, pin="Z"):
    """Rise and fall capacitance of a pin in fF, as the Liberty gives them in pF."""
    try:
        library = parse_liberty(Path(path).read_text())
        group = library.get_group("cell", cell).get_group("pin", pin)
    except Exception as error:
        raise BenchError("%s gives no pin %s of %s: %s" % (path, pin, cell, error)) from None
    result = {}
    for edge in EDGES:
        value = group.get("%s_capacitance" % edge)
        if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
            raise BenchError("%s: %s_capacitance of %s/%s is %r" % (path, edge, cell, pin, value))
        result[edge] = value * 1e3
    return result


# JUDGING

def larger(states):
    """The larger figure of each edge over the states."""
    if not states:
        raise BenchError("no state to judge")
    return {edge: max(figures[edge] for figures in states.values()) for edge in EDGES}


def shortfalls(liberty, figures):
    """Edges on which the Liberty lies more than LIMIT below one state's figure."""
    return ["%s: Liberty %.4g fF, %.1f %% below %.4g fF" % (edge, liberty[edge],
                                                            100 * (1 - liberty[edge] / figures[edge]), figures[edge])
            for edge in EDGES if liberty[edge] < (1 - LIMIT) * figures[edge]]


def misses(liberty, states):
    """Where the Liberty is not within LIMIT of the larger state's figure on an edge, or its
    rise less fall is further than LIMIT of that figure from the simulated one."""
    worst = larger(states)
    found = ["%s: Liberty %.4g fF against %.4g fF, %+.1f %%" % (edge, liberty[edge], worst[edge],
                                                                 100 * (liberty[edge] / worst[edge] - 1))
             for edge in EDGES if abs(liberty[edge] - worst[edge]) > LIMIT * worst[edge]]
    split = liberty["rise"] - liberty["fall"]
    simulated = worst["rise"] - worst["fall"]
    if abs(split - simulated) > LIMIT * max(worst.values()):
        found.append("rise less fall: Liberty %.4g fF against %.4g fF" % (split, simulated))
    return found


# UNIT CASES

def test_larger_takes_each_edge_from_its_own_state_in_either_order():
    low, high = {"rise": 2.0, "fall": 3.0}, {"rise": 2.5, "fall": 2.8}
    assert larger({"A low": low, "A high": high}) == {"rise": 2.5, "fall": 3.0}
    assert larger({"A high": high, "A low": low}) == {"rise": 2.5, "fall": 3.0}


def test_larger_of_no_state_fails():
    with pytest.raises(BenchError, match="no state"):
        larger({})


STATES_CASE = {"A low": {"rise": 2.0, "fall": 2.0}, "A high": {"rise": 3.0, "fall": 2.8}}


@pytest.mark.parametrize("rise, fall", [(3.0, 2.8), (3.0 * 1.0499, 2.8 * 1.0499), (3.0 * 0.9501, 2.8 * 0.9501)])
def test_a_liberty_within_the_limit_of_the_larger_state_passes(rise, fall):
    assert misses({"rise": rise, "fall": fall}, STATES_CASE) == []


@pytest.mark.parametrize("rise, fall, edge", [(3.0 * 1.0501, 2.8, "rise"), (3.0 * 0.9499, 2.8, "rise"),
                                              (3.0, 2.8 * 1.0501, "fall"), (3.0, 2.8 * 0.9499, "fall")])
def test_a_liberty_just_past_the_limit_fails(rise, fall, edge):
    assert any(miss.startswith(edge) for miss in misses({"rise": rise, "fall": fall}, STATES_CASE))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails(factor):
    assert misses({"rise": 3.0 * factor, "fall": 2.8 * factor}, STATES_CASE)


def test_a_swapped_rise_and_fall_fails():
    # each edge alone is within 5 %, and the split is 0.1 fF the wrong way
    states = {"A high": {"rise": 3.0, "fall": 2.9}}
    assert not misses({"rise": 3.0, "fall": 2.9}, states)
    assert misses({"rise": 2.9, "fall": 3.0}, states) == ["rise less fall: Liberty -0.1 fF against 0.1 fF"]


@pytest.mark.parametrize("rise, fall", [(2.7805, 2.6845), (2.9466, 2.8699)])
def test_a_swap_of_the_simulated_figures_fails(rise, fall):
    # A high at tt_025C_1v80 and ss_100C_1v60, whose rise and fall differ by 3.5 and 2.6 %
    states = {"A high": {"rise": rise, "fall": fall}}
    assert not misses({"rise": rise, "fall": fall}, states)
    assert misses({"rise": fall, "fall": rise}, states)


def test_the_smaller_state_alone_fails():
    assert misses({"rise": 2.0, "fall": 2.0}, STATES_CASE)


def test_a_shortfall_just_past_the_limit_fails_and_one_just_inside_passes():
    figures = {"rise": 2.0, "fall": 3.0}
    assert shortfalls({"rise": 2.0 * 0.9499, "fall": 3.0}, figures) == ["rise: Liberty 1.9 fF, 5.0 % below 2 fF"]
    assert shortfalls({"rise": 2.0, "fall": 3.0 * 0.9499}, figures)[0].startswith("fall")
    assert shortfalls({"rise": 2.0 * 0.9501, "fall": 3.0 * 0.9501}, figures) == []
    assert shortfalls({"rise": 4.0, "fall": 6.0}, figures) == []


def test_capacitance_is_charge_over_vdd():
    values = {"rise_low": -3.6e-15, "fall_low": 3.6e-15, "rise_high": -5.4e-15, "fall_high": 4.5e-15}
    result = capacitances(values, 1.8)
    assert result["A low"] == pytest.approx({"rise": 2.0, "fall": 2.0})
    assert result["A high"] == pytest.approx({"rise": 3.0, "fall": 2.5})


@pytest.mark.parametrize("change, match", [
    (lambda values: values.pop("fall_high"), "no measure fall_high"),
    (lambda values: values.update(rise_low=3.6e-15), "no charge"),
    (lambda values: values.update(fall_high=0.0), "no charge")])
def test_a_missing_or_wrong_measure_fails(change, match):
    values = {"rise_low": -3.6e-15, "fall_low": 3.6e-15, "rise_high": -5.4e-15, "fall_high": 4.5e-15}
    change(values)
    with pytest.raises(BenchError, match=match):
        capacitances(values, 1.8)


GOOD = "rise_low            =   -4.11020e-15 from=  1.00000e-09 to=  6.00000e-09\n"


def test_measures_reads_a_line():
    assert measures(GOOD) == {"rise_low": -4.1102e-15}


@pytest.mark.parametrize("text", [GOOD + "fall_low = 4.1O0e-15\n", GOOD + "fall_low = nan\n",
                                  GOOD + "Error: no such vector i(vz_low)\n", GOOD + "fall_low failed!\n",
                                  GOOD + "doAnalyses: TRAN:  Timestep too small; time = 2e-09\n"])
def test_garbled_or_failed_measures_fail(text):
    with pytest.raises(BenchError):
        measures(text)


LIBERTY = """library (case) {
  cell (igls_tbuf_1) {
    pin (Z) {
      rise_capacitance : 0.00229021;
      fall_capacitance : 0.00228879;
    }
  }
}
"""


def test_liberty_gives_fF(tmp_path):
    path = tmp_path / "case.lib"
    path.write_text(LIBERTY)
    assert liberty_capacitance(path) == pytest.approx({"rise": 2.29021, "fall": 2.28879})


@pytest.mark.parametrize("text", [LIBERTY.replace("rise_capacitance : 0.00229021;\n", ""),
                                  LIBERTY.replace("0.00228879", "abc"),
                                  LIBERTY.replace("0.00228879", "-0.00228879"),
                                  LIBERTY.replace("pin (Z)", "pin (Q)"),
                                  LIBERTY.replace("cell (igls_tbuf_1)", "cell (igls_tbuf_2)"),
                                  LIBERTY[:-4],
                                  ""])
def test_a_garbled_or_incomplete_liberty_fails(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    with pytest.raises(BenchError):
        liberty_capacitance(path)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(BenchError, match="absent.lib"):
        liberty_capacitance(tmp_path / "absent.lib")


@pytest.mark.parametrize("header, match", [(".subckt other A TE VGND VNB VPB VPWR Z", "no subcircuit"),
                                           (".subckt igls_tbuf_1 A TE VGND VNB VPB VPWR", "do not fit"),
                                           (".subckt igls_tbuf_1 A TE VGND VNB VPB VPWR Z Y", "do not fit")])
def test_a_netlist_that_does_not_fit_fails(tmp_path, header, match):
    path = tmp_path / "case.spice"
    path.write_text(header + "\n.ends\n")
    with pytest.raises(BenchError, match=match):
        deck(corner_conditions("tt_025C_1v80"), path, "models")


# SIMULATION

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """Capacitance of each state at a corner, one ngspice run per corner."""
    if not NETLIST.is_file():
        pytest.fail("%s is missing; run signoff extract signoff/iglatchslice.toml" % NETLIST)
    runs = {}

    def figures(name):
        if name not in runs:
            corner = corner_conditions(name)
            text = ngspice(tmp_path_factory.mktemp(name), deck(corner, NETLIST, kit_models()))
            runs[name] = capacitances(measures(text), corner["vdd"])
        return runs[name]
    return figures


def liberty_of(name):
    return liberty_capacitance(ROOT / corner_conditions(name)["lib"][0])


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("state", ["A low", "A high"], ids=lambda value: value.replace(" ", "_"))
def test_liberty_covers_each_floating_state(simulated, corner, state):
    assert shortfalls(liberty_of(corner), simulated(corner)[state]) == []


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_liberty_is_the_larger_floating_state(simulated, corner):
    assert misses(liberty_of(corner), simulated(corner)) == []
