import itertools
import subprocess
from pathlib import Path

import pytest
from liberty.boolean_functions import parse_boolean_function

from iglatchslice import views
from iglatchslice.views import ViewError
from test_verilog_models import compile_models, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
DESCRIPTION = ROOT / "liberty/cells.toml"
COMMITTED = ROOT / "liberty/iglatchslice__tt_025C_1v80.lib"
CELLS = ["igls_clkinv_2", "igls_clkinv_4", "igls_tbuf_1", "igls_latp_1", "igls_icg_1", "igls_icg_2"]
DELAY_COUNT = {"igls_clkinv_2": 2, "igls_clkinv_4": 2, "igls_tbuf_1": 8, "igls_latp_1": 4,
               "igls_icg_1": 2, "igls_icg_2": 2}
LIMIT_COUNT = {"igls_clkinv_2": 0, "igls_clkinv_4": 0, "igls_tbuf_1": 0, "igls_latp_1": 5,
               "igls_icg_1": 9, "igls_icg_2": 9}

# CASE LIBERTY
# Entry (i, j) of arc k is 0.05 k + 0.01 i + 0.001 j + 0.000063 ns, plus 0.3 ns for cell_fall,
# so rise and fall, arcs and neighbouring entries all differ in the fourth decimal or above.

SLEWS = [0.01, 0.02, 0.05, 0.12]
LOADS = [0.001, 0.002, 0.004]
ARCS = [
    ("igls_clkinv_2", "Y", "A", "combinational", "negative_unate"),       # 1
    ("igls_clkinv_4", "Y", "A", "combinational", "negative_unate"),       # 2
    ("igls_tbuf_1", "Z", "A", "combinational", "positive_unate"),         # 3
    ("igls_tbuf_1", "Z", "TE", "three_state_enable", "positive_unate"),   # 4
    ("igls_tbuf_1", "Z", "TE", "three_state_disable", "negative_unate"),  # 5
    ("igls_latp_1", "Q", "D", "combinational", "positive_unate"),         # 6
    ("igls_latp_1", "Q", "GATE", "rising_edge", "non_unate"),             # 7
    ("igls_icg_1", "GCLK", "CLK", "combinational", "positive_unate"),     # 8
    ("igls_icg_2", "GCLK", "CLK", "combinational", "positive_unate"),     # 9
]


def case_entry(number, table, row, column):
    return 0.05 * number + 0.3 * (table == "cell_fall") + 0.01 * row + 0.001 * column + 0.000063


# CASE CONSTRAINTS
# Entry (i, j) of group k is 0.1 k + 0.01 i + 0.001 j + 0.0004 i j + 0.000013 ns, plus 0.02 ns for
# fall_constraint, and negative for a hold. The case point, 0.12 ns, lies halfway between the first
# two index values, so a limit is the mean of the four entries around it: 0.1 k + 0.005613 ns
# (+ 0.02 ns), or of the two entries of a pulse width table: 0.1 k + 0.005013 ns (+ 0.02 ns).

CONSTRAINT_SLEWS = [0.02, 0.22, 1.5]
BOTH = ("rise_constraint", "fall_constraint")
CHECKS = [
    ("igls_latp_1", "D", "GATE", "setup_falling", BOTH),                  # 1
    ("igls_latp_1", "D", "GATE", "hold_falling", BOTH),                   # 2
    ("igls_latp_1", "GATE", "GATE", "min_pulse_width", BOTH[:1]),         # 3
    ("igls_icg_1", "CLK", "CLK", "min_pulse_width", BOTH[1:]),            # 4
    ("igls_icg_1", "GATE", "CLK", "setup_rising", BOTH),                  # 5
    ("igls_icg_1", "GATE", "CLK", "hold_rising", BOTH),                   # 6
    ("igls_icg_1", "SCE", "CLK", "setup_rising", BOTH),                   # 7
    ("igls_icg_1", "SCE", "CLK", "hold_rising", BOTH),                    # 8
    ("igls_icg_2", "CLK", "CLK", "min_pulse_width", BOTH[1:]),            # 9
    ("igls_icg_2", "GATE", "CLK", "setup_rising", BOTH),                  # 10
    ("igls_icg_2", "GATE", "CLK", "hold_rising", BOTH),                   # 11
    ("igls_icg_2", "SCE", "CLK", "setup_rising", BOTH),                   # 12
    ("igls_icg_2", "SCE", "CLK", "hold_rising", BOTH),                    # 13
]


def case_limit(number, table, row, column=0):
    value = (0.1 * number + 0.02 * (table == "fall_constraint") + 0.01 * row + 0.001 * column
             + 0.0004 * row * column + 0.000013)
    return -value if CHECKS[number - 1][3].startswith("hold") else value


def _constraint_lines(checks, check_tweak, constraint_slews):
    lines = []
    for pin, pin_checks in itertools.groupby(checks, key=lambda check: check[1]):
        lines += ['    pin ("%s") {' % pin, '      direction : "input";']
        for check in pin_checks:
            cell, _, related, timing_type, tables = check
            if not tables:
                continue
            number = CHECKS.index(check) + 1
            lines += ["      timing () {", '        related_pin : "%s";' % related,
                      '        timing_type : "%s";' % timing_type]
            for table in tables:
                index = ", ".join(str(slew) for slew in constraint_slews)
                if timing_type == "min_pulse_width":
                    indexes = ['          index_1 ("%s");' % index]
                    rows = ['"%s"' % ", ".join("%.6f" % case_limit(number, table, row)
                                               for row in range(len(constraint_slews)))]
                else:
                    indexes = ['          index_1 ("%s");' % index, '          index_2 ("%s");' % index]
                    rows = ['"%s"' % ", ".join("%.6f" % case_limit(number, table, row, column)
                                               for column in range(len(constraint_slews)))
                            for row in range(len(constraint_slews))]
                rows = (check_tweak or {}).get((cell, pin, timing_type, table), lambda rows: rows)(rows)
                if rows is None:
                    continue
                lines += ['        %s ("constraint_case") {' % table] + indexes
                lines += ["          values (%s);" % ", ".join(rows), "        }"]
            lines.append("      }")
        lines.append("    }")
    return lines


def case_liberty(path, arcs=ARCS, tweak=None, slews=SLEWS, checks=CHECKS, check_tweak=None,
                 constraint_slews=CONSTRAINT_SLEWS):
    """Write the case Liberty. tweak maps (cell, related, timing_type, table) to a function of a delay
    table's rows, and check_tweak (cell, pin, timing_type, table) to one of a constraint table's rows."""
    lines = ['library ("views_case") {', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
             "  capacitive_load_unit (1.0, pf);"]
    for cell in dict.fromkeys([arc[0] for arc in arcs] + [check[0] for check in checks]):
        lines.append('  cell ("%s") {' % cell)
        lines += _constraint_lines([check for check in checks if check[0] == cell], check_tweak,
                                   constraint_slews)
        cell_arcs = [arc for arc in arcs if arc[0] == cell]
        for pin, pin_arcs in itertools.groupby(cell_arcs, key=lambda arc: arc[1]):
            lines += ['    pin ("%s") {' % pin, '      direction : "output";']
            for _, _, related, timing_type, sense in pin_arcs:
                number = ARCS.index((cell, pin, related, timing_type, sense)) + 1
                lines += ["      timing () {", '        related_pin : "%s";' % related,
                          '        timing_type : "%s";' % timing_type, '        timing_sense : "%s";' % sense]
                for table in ("cell_rise", "cell_fall"):
                    rows = ['"%s"' % ", ".join("%.6f" % case_entry(number, table, row, column)
                                               for column in range(len(LOADS)))
                            for row in range(len(slews))]
                    rows = (tweak or {}).get((cell, related, timing_type, table), lambda rows: rows)(rows)
                    if rows is None:
                        continue
                    lines += ['        %s ("del_4_3") {' % table,
                              '          index_1 ("%s");' % ", ".join(str(slew) for slew in slews),
                              '          index_2 ("%s");' % ", ".join(str(load) for load in LOADS),
                              "          values (%s);" % ", ".join(rows), "        }"]
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def generated(tmp_path):
    liberty = case_liberty(tmp_path / "views_case.lib")
    views.write_models(CELLS, liberty, DESCRIPTION, tmp_path / "verilog")
    return liberty, tmp_path / "verilog"


REASON = ("// $setuphold, since $setup and $hold take no negative limit "
          "(IEEE 1364-2005 Verilog standard, section 15.3)")


def specify_lines(path):
    lines = path.read_text().splitlines()
    return [line.strip() for line in lines[lines.index("  specify") + 1:lines.index("  endspecify")]]


def behaviour(path):
    """A model's text without its generator line and its specify block."""
    lines, inside = [], False
    for line in path.read_text().splitlines():
        inside = inside or line.strip() == "specify"
        if not inside and line.strip() and not line.startswith("// Generated by"):
            lines.append(line)
        inside = inside and line.strip() != "endspecify"
    return lines


# BOOLEAN FUNCTIONS

class Bit:
    def __init__(self, value):
        self.value = bool(value)

    def __invert__(self):
        return Bit(not self.value)

    def __and__(self, other):
        return Bit(self.value and other.value)

    def __or__(self, other):
        return Bit(self.value or other.value)

    def __xor__(self, other):
        return Bit(self.value != other.value)


@pytest.mark.parametrize("function, expected", [
    ("!A", "~A"),
    ("A&B", "A & B"),
    ("A&B^C", "A & (B ^ C)"),
    ("A^B&C", "(A ^ B) & C"),
    ("(A|B)&!C", "(A | B) & ~C"),
    ("!(A^B)|C", "~(A ^ B) | C"),
    ("!!A", "~~A"),
    ("A&1", "A & 1'b1"),
])
def test_liberty_functions_become_verilog_with_the_same_truth_table(function, expected):
    verilog = views.to_verilog(function, ["A", "B", "C"])
    assert verilog == expected
    # Python binds ~, &, ^ and | in Verilog's order, so the text can be evaluated as it stands
    reference = parse_boolean_function(function)
    for values in itertools.product([0, 1], repeat=3):
        names = dict(zip("ABC", values))
        mine = eval(verilog.replace("1'b1", "Bit(1)"), {"Bit": Bit}, {k: Bit(v) for k, v in names.items()})
        assert mine.value == bool(reference.subs(names)), (function, names)


@pytest.mark.parametrize("function", ["A'", "A+B", "A B", "A*B", "A&", "(A&B", "A&B)", "X", ""])
def test_an_unsupported_or_broken_function_fails(function):
    with pytest.raises(ValueError):
        views.to_verilog(function, ["A", "B"])


# GENERATED MODELS

def test_specify_lines_hold_the_case_entries(generated):
    _, out = generated
    assert specify_lines(out / "igls_clkinv_2.v")[1:] == ["(A -=> Y) = (0.0821, 0.3821);"]
    assert specify_lines(out / "igls_tbuf_1.v")[1:] == [
        "(A +=> Z) = (0.1821, 0.4821);",
        "// TE to Z: 01 and z1 are enable cell_rise, 10 and z0 enable cell_fall,",
        "// 0z is disable cell_rise and 1z disable cell_fall",
        "(TE => Z) = (0.2321, 0.5321, 0.2821, 0.2321, 0.5821, 0.5321);"]
    assert specify_lines(out / "igls_latp_1.v")[1:] == [
        "(D +=> Q) = (0.3321, 0.6321);", "(posedge GATE => (Q +: D)) = (0.3821, 0.6821);", "",
        "// Limits in ns at related and constrained pin slew 0.12 ns", REASON,
        "$setuphold(negedge GATE, posedge D, 0.1056, -0.2056);",
        "$setuphold(negedge GATE, negedge D, 0.1256, -0.2256);",
        "$width(posedge GATE, 0.3050);"]
    assert specify_lines(out / "igls_icg_2.v")[1:] == [
        "(CLK +=> GCLK) = (0.4821, 0.7821);", "",
        "// Limits in ns at related and constrained pin slew 0.12 ns", REASON,
        "$setuphold(posedge CLK, posedge GATE, 1.0056, -1.1056);",
        "$setuphold(posedge CLK, negedge GATE, 1.0256, -1.1256);",
        "$setuphold(posedge CLK, posedge SCE, 1.2056, -1.3056);",
        "$setuphold(posedge CLK, negedge SCE, 1.2256, -1.3256);",
        "$width(negedge CLK, 0.9250);"]
    for cell in CELLS:
        assert specify_lines(out / ("%s.v" % cell))[0] == \
            "// Delays in ns at input slew 0.12 ns and load 0.004 pF"


def test_generated_models_name_their_generator_and_keep_the_summary(generated):
    _, out = generated
    for cell in CELLS:
        lines = (out / ("%s.v" % cell)).read_text().splitlines()
        assert lines[0] == ("// Generated by python -m iglatchslice.views from views_case.lib; "
                            "do not edit.")
        assert lines[1] == "// " + views.SUMMARY[cell]
    assert not list(out.glob(".*"))


def test_cells_without_constraints_have_no_timing_checks(generated):
    _, out = generated
    for cell in ("igls_clkinv_2", "igls_clkinv_4", "igls_tbuf_1"):
        assert "$" not in (out / ("%s.v" % cell)).read_text()
        assert "Limits" not in (out / ("%s.v" % cell)).read_text()


def test_every_delay_and_limit_equals_the_value_it_claims(generated):
    liberty, out = generated
    for cell in CELLS:
        claims = views.claimed_entries(out / ("%s.v" % cell), liberty)
        assert sum(claim.quantity == "delay" for claim in claims) == DELAY_COUNT[cell]
        assert sum(claim.quantity == "limit" for claim in claims) == LIMIT_COUNT[cell]
        assert views.mismatches(claims) == []
    claims = views.claimed_entries(out / "igls_icg_1.v", liberty)
    assert [(claim.arc, claim.table, round(claim.entry, 6)) for claim in claims[2:4]] == [
        ("CLK to GATE (setup_rising)", "rise_constraint", 0.505613),
        ("CLK to GATE (hold_rising)", "rise_constraint", -0.605613)]
    # the claims are read from the Liberty, not from the model
    claims = views.claimed_entries(out / "igls_tbuf_1.v", liberty)
    assert [round(claim.entry, 6) for claim in claims] == [
        0.182063, 0.482063, 0.232063, 0.532063, 0.282063, 0.232063, 0.582063, 0.532063]


def _edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_swapped_rise_and_fall_fail_the_comparison(generated):
    liberty, out = generated
    model = _edited(out / "igls_clkinv_2.v", "(0.0821, 0.3821)", "(0.3821, 0.0821)")
    found = views.mismatches(views.claimed_entries(model, liberty))
    assert len(found) == 2 and "delay 0 is 0.3821" in found[0] and "delay 1 is 0.0821" in found[1]


def test_swapped_three_state_delays_fail_the_comparison(generated):
    liberty, out = generated
    model = _edited(out / "igls_tbuf_1.v", "0.2821, 0.2321, 0.5821", "0.5821, 0.2321, 0.2821")
    found = views.mismatches(views.claimed_entries(model, liberty))
    assert len(found) == 2 and "three_state_disable" in found[0]


def test_a_doubled_delay_fails_the_comparison(generated):
    liberty, out = generated
    model = _edited(out / "igls_latp_1.v", "(0.3821, 0.6821)", "(0.7642, 0.6821)")
    found = views.mismatches(views.claimed_entries(model, liberty))
    assert len(found) == 1 and "GATE to Q (rising_edge) cell_rise" in found[0]


@pytest.mark.parametrize("written, count", [("0.0821", 0), ("0.0820", 1), ("0.0822", 1)])
def test_a_delay_one_digit_off_fails(generated, written, count):
    # the entry is 0.082063 ns, so only 0.0821 is within half the last digit
    liberty, out = generated
    model = _edited(out / "igls_clkinv_2.v", "(0.0821,", "(%s," % written)
    assert len(views.mismatches(views.claimed_entries(model, liberty))) == count


def test_a_wrong_polarity_fails_the_comparison(generated):
    liberty, out = generated
    model = _edited(out / "igls_clkinv_2.v", "(A -=> Y)", "(A +=> Y)")
    found = views.mismatches(views.claimed_entries(model, liberty))
    assert found == ["igls_clkinv_2: (A +=> Y) is written positive_unate, "
                     "the arc A to Y (combinational) is negative_unate"]


@pytest.mark.parametrize("old, new, message", [
    ("slew 0.12 ns", "slew 0.05 ns", None),          # another table point, read and compared
    ("slew 0.12 ns", "slew 0.1 ns", "not a point of the table"),
    ("    // Delays in ns", "    // Delays", "must state its slew and load"),
    ("(A -=> Y) = (0.0821, 0.3821);", "(A -=> Y) = (0.0821, 0.3821)", "cannot read the specify line"),
    ("(A -=> Y) = (0.0821, 0.3821);", "(A -=> Y) = (0.0821);", "not 2 or 6"),
    ("(A -=> Y) = (0.0821, 0.3821);", "(B -=> Y) = (0.0821, 0.3821);", "arc B to Y"),
    ("  specify\n", "", "no single specify block"),
])
def test_a_model_the_check_cannot_read_fails(generated, old, new, message):
    liberty, out = generated
    model = _edited(out / "igls_clkinv_2.v", old, new)
    if message is None:
        assert len(views.mismatches(views.claimed_entries(model, liberty))) == 2
        return
    with pytest.raises(ViewError, match=message):
        views.claimed_entries(model, liberty)


# FAILURES OF THE GENERATOR

def _drop_row(rows):
    return rows[:-1]


def _garble(rows):
    return rows[:3] + [rows[3].replace("0.582063", "0.58x063")]


@pytest.mark.parametrize("arcs, tweak, message", [
    ([arc for arc in ARCS if arc[0] != "igls_tbuf_1"], None, "no cell igls_tbuf_1"),
    ([arc for arc in ARCS if arc[3] != "three_state_disable"], None,
     "cell igls_tbuf_1, arc TE to Z \\(three_state_disable\\): no timing group"),
    (ARCS, {("igls_tbuf_1", "TE", "three_state_disable", "cell_fall"): lambda rows: None},
     "cell igls_tbuf_1, arc TE to Z \\(three_state_disable\\), cell_fall: no table"),
    (ARCS, {("igls_tbuf_1", "TE", "three_state_disable", "cell_fall"): _garble},
     "cell igls_tbuf_1, arc TE to Z \\(three_state_disable\\), cell_fall: values is not a list of numbers"),
    (ARCS, {("igls_tbuf_1", "TE", "three_state_disable", "cell_fall"): _drop_row},
     "cell igls_tbuf_1, arc TE to Z \\(three_state_disable\\), cell_fall: values are 3 by 3, "
     "the indexes 4 by 3"),
    (ARCS, {("igls_tbuf_1", "TE", "three_state_disable", "cell_fall"):
            lambda rows: rows[:3] + [rows[3].replace("0.582063", "-0.012")]},
     "cell igls_tbuf_1, arc TE to Z \\(three_state_disable\\), cell_fall: entry \\(3, 2\\) is negative"),
    (ARCS, {("igls_tbuf_1", "TE", "three_state_disable", "cell_fall"):
            lambda rows: rows[:3] + [rows[3].replace("0.582063", "nan")]},
     "values holds a value that is not a finite number"),
])
def test_a_missing_or_garbled_liberty_fails_and_writes_no_model(tmp_path, capsys, arcs, tweak, message):
    liberty = case_liberty(tmp_path / "views_case.lib", arcs=arcs, tweak=tweak)
    out = tmp_path / "verilog"
    out.mkdir()
    (out / "igls_tbuf_1.v").write_text("// a model from an earlier run\n")
    status = views.main(["verilog", "--liberty", str(liberty), "--description", str(DESCRIPTION),
                         "--out", str(out)] + CELLS)
    assert status == 1
    error = capsys.readouterr().err
    assert "views_case.lib" in error
    with pytest.raises(ViewError, match=message):
        views.write_models(CELLS, liberty, DESCRIPTION, tmp_path / "again")
    assert list(out.iterdir()) == []
    assert not (tmp_path / "again").exists()


def test_a_short_table_without_the_entry_fails(tmp_path):
    liberty = case_liberty(tmp_path / "views_case.lib", slews=SLEWS[:3])
    with pytest.raises(ViewError, match="igls_clkinv_2, arc A to Y \\(combinational\\), cell_rise: "
                                        "no entry \\(3, 2\\) in a 3 by 3 table"):
        views.write_models(["igls_clkinv_2"], liberty, DESCRIPTION, tmp_path / "verilog")
    assert not (tmp_path / "verilog").exists()


def test_a_missing_liberty_or_description_cell_fails(tmp_path):
    with pytest.raises(ViewError, match="Liberty .*nokit.lib is missing"):
        views.write_models(CELLS, tmp_path / "nokit.lib", DESCRIPTION, tmp_path / "verilog")
    liberty = case_liberty(tmp_path / "views_case.lib")
    with pytest.raises(ViewError, match="describes no cell igls_nand2_1"):
        views.write_models(["igls_nand2_1"], liberty, DESCRIPTION, tmp_path / "verilog")
    broken = tmp_path / "broken.lib"
    broken.write_text(liberty.read_text()[:-40])
    with pytest.raises(ViewError, match="does not parse"):
        views.write_models(CELLS, broken, DESCRIPTION, tmp_path / "verilog")
    assert not (tmp_path / "verilog").exists()


# TIMING CHECKS

def test_interpolation_at_a_grid_point_is_the_entry():
    assert views.interpolate([[0.0, 1.0, 3.0]], [5.0, 7.0, 8.0], (1.0,)) == 7.0
    assert views.interpolate([[0.0, 1.0, 3.0]], [5.0, 7.0, 8.0], (3.0,)) == 8.0
    assert views.interpolate([[0.0, 1.0], [0.0, 2.0]], [[0.0, 10.0], [100.0, 110.0]], (1.0, 0.0)) == 100.0


def test_interpolation_between_points_is_linear_on_each_axis():
    # a quarter of the way along index_1, three quarters along index_2:
    # 0.75 * 0.75 * 10 + 0.25 * 0.25 * 100 + 0.25 * 0.75 * 110 = 32.5
    value = views.interpolate([[0.0, 1.0], [0.0, 2.0]], [[0.0, 10.0], [100.0, 110.0]], (0.25, 1.5))
    assert value == pytest.approx(32.5, abs=1e-12)
    assert views.interpolate([[0.0, 1.0, 3.0]], [5.0, 7.0, 8.0], (2.5,)) == pytest.approx(7.75, abs=1e-12)


@pytest.mark.parametrize("point", [(3.000001, 1.0), (-0.000001, 1.0), (1.0, 2.000001), (float("nan"), 1.0)])
def test_interpolation_just_outside_the_index_fails(point):
    with pytest.raises(ValueError, match="lies outside the index"):
        views.interpolate([[0.0, 1.0, 3.0], [0.0, 2.0]], [[0.0, 1.0], [2.0, 3.0], [4.0, 5.0]], point)


def test_limits_at_a_grid_point_are_its_entries(tmp_path):
    # the case point, 0.12 ns, is the second index value, so each limit is entry (1, 1)
    liberty = case_liberty(tmp_path / "views_case.lib", constraint_slews=[0.01, 0.12, 1.5])
    views.write_models(["igls_latp_1"], liberty, DESCRIPTION, tmp_path / "verilog")
    assert specify_lines(tmp_path / "verilog/igls_latp_1.v")[-3:] == [
        "$setuphold(negedge GATE, posedge D, 0.1114, -0.2114);",
        "$setuphold(negedge GATE, negedge D, 0.1314, -0.2314);",
        "$width(posedge GATE, 0.3100);"]
    claims = views.claimed_entries(tmp_path / "verilog/igls_latp_1.v", liberty)
    assert views.mismatches(claims) == []


def test_a_negative_setup_or_hold_is_written_as_it_stands(tmp_path):
    # a zero that rounds from below is written without its sign
    flipped = {("igls_latp_1", "D", "setup_falling", "rise_constraint"):
               lambda rows: [row.replace("0.1", "-0.1") for row in rows],
               ("igls_latp_1", "D", "hold_falling", "fall_constraint"):
               lambda rows: ['"-0.000020, -0.000020, 0.0"'] * 2 + rows[2:]}
    liberty = case_liberty(tmp_path / "views_case.lib", check_tweak=flipped)
    views.write_models(["igls_latp_1"], liberty, DESCRIPTION, tmp_path / "verilog")
    lines = specify_lines(tmp_path / "verilog/igls_latp_1.v")
    assert lines[-3:-1] == ["$setuphold(negedge GATE, posedge D, -0.1056, -0.2056);",
                            "$setuphold(negedge GATE, negedge D, 0.1256, 0.0000);"]
    assert views.mismatches(views.claimed_entries(tmp_path / "verilog/igls_latp_1.v", liberty)) == []


def _fails_and_writes_no_model(tmp_path, capsys, liberty, message):
    out = tmp_path / "verilog"
    out.mkdir()
    (out / "igls_latp_1.v").write_text("// a model from an earlier run\n")
    status = views.main(["verilog", "--liberty", str(liberty), "--description", str(DESCRIPTION),
                         "--out", str(out)] + CELLS)
    assert status == 1
    assert "views_case.lib" in capsys.readouterr().err
    with pytest.raises(ViewError, match=message):
        views.write_models(CELLS, liberty, DESCRIPTION, tmp_path / "again")
    assert list(out.iterdir()) == []
    assert not (tmp_path / "again").exists()


LATCH_SETUP = ("igls_latp_1", "D", "GATE", "setup_falling", BOTH)
LATCH_PULSE = ("igls_latp_1", "GATE", "GATE", "min_pulse_width", BOTH[:1])
GATE_HOLD = ("igls_icg_2", "SCE", "CLK", "hold_rising", BOTH)


def _without(check):
    """CHECKS without one group, its pin kept."""
    return [other if other != check else check[:4] + ((),) for other in CHECKS]


LATCH_HOLD_FALL = ("igls_latp_1", "D", "hold_falling", "fall_constraint")
LATCH_PULSE_RISE = ("igls_latp_1", "GATE", "min_pulse_width", "rise_constraint")


@pytest.mark.parametrize("checks, check_tweak, constraint_slews, message", [
    (_without(LATCH_SETUP), None, CONSTRAINT_SLEWS,
     "cell igls_latp_1, arc GATE to D \\(setup_falling\\): no timing group"),
    (_without(GATE_HOLD), None, CONSTRAINT_SLEWS,
     "cell igls_icg_2, arc CLK to SCE \\(hold_rising\\): no timing group"),
    (_without(LATCH_PULSE), None, CONSTRAINT_SLEWS,
     "cell igls_latp_1, arc GATE to GATE \\(min_pulse_width\\): no timing group"),
    (CHECKS, {("igls_icg_1", "GATE", "setup_rising", "rise_constraint"): lambda rows: None},
     CONSTRAINT_SLEWS, "cell igls_icg_1, arc CLK to GATE \\(setup_rising\\), rise_constraint: no table"),
    (CHECKS, {("igls_icg_1", "CLK", "min_pulse_width", "fall_constraint"): lambda rows: None},
     CONSTRAINT_SLEWS, "cell igls_icg_1, arc CLK to CLK \\(min_pulse_width\\), fall_constraint: no table"),
    (CHECKS, {LATCH_HOLD_FALL: lambda rows: rows[:2] + [rows[2].replace("0.240013", "0.24x013")]},
     CONSTRAINT_SLEWS,
     "cell igls_latp_1, arc GATE to D \\(hold_falling\\), fall_constraint: values is not a list of numbers"),
    (CHECKS, {LATCH_HOLD_FALL: lambda rows: rows[:2]}, CONSTRAINT_SLEWS,
     "cell igls_latp_1, arc GATE to D \\(hold_falling\\), fall_constraint: values are 2 by 3, "
     "the indexes 3 by 3"),
    (CHECKS, {LATCH_PULSE_RISE: lambda rows: [rows[0].replace("0.3", "-0.3")]}, CONSTRAINT_SLEWS,
     "cell igls_latp_1, arc GATE to GATE \\(min_pulse_width\\), rise_constraint: the pulse width at "
     "slew 0.12 ns is negative"),
    (CHECKS, None, [0.1201, 0.5, 1.5],
     "cell igls_latp_1, arc GATE to D \\(setup_falling\\), rise_constraint: slew 0.12 lies outside the "
     "index, 0.1201 to 1.5"),
    (CHECKS, None, [0.01, 0.05, 0.1199], "slew 0.12 lies outside the index, 0.01 to 0.1199"),
    (CHECKS, None, [0.01, 0.5, 0.3], "rise_constraint: index_1 does not rise"),
])
def test_a_missing_or_garbled_constraint_fails_and_writes_no_model(tmp_path, capsys, checks, check_tweak,
                                                                   constraint_slews, message):
    liberty = case_liberty(tmp_path / "views_case.lib", checks=checks, check_tweak=check_tweak,
                           constraint_slews=constraint_slews)
    _fails_and_writes_no_model(tmp_path, capsys, liberty, message)


@pytest.mark.parametrize("written, count", [("-0.2056", 0), ("-0.2055", 1), ("-0.2057", 1), ("0.2056", 1)])
def test_a_limit_one_digit_off_fails(generated, written, count):
    # the hold is -0.205613 ns, so only -0.2056 is within half the last digit
    liberty, out = generated
    model = _edited(out / "igls_latp_1.v", "posedge D, 0.1056, -0.2056)",
                    "posedge D, 0.1056, %s)" % written)
    found = views.mismatches(views.claimed_entries(model, liberty))
    assert len(found) == count
    assert all("$setuphold(negedge GATE, posedge D) limit 1 is %s ns, the GATE to D (hold_falling) "
               "rise_constraint value is -0.205613 ns" % written in line for line in found)


def test_swapped_setup_and_hold_fail_the_comparison(generated):
    liberty, out = generated
    model = _edited(out / "igls_icg_1.v", "negedge SCE, 0.7256, -0.8256", "negedge SCE, -0.8256, 0.7256")
    found = views.mismatches(views.claimed_entries(model, liberty))
    assert len(found) == 2
    assert "limit 0 is -0.8256 ns, the CLK to SCE (setup_rising) fall_constraint" in found[0]
    assert "limit 1 is 0.7256 ns, the CLK to SCE (hold_rising) fall_constraint" in found[1]


def test_swapped_data_edges_fail_the_comparison(generated):
    liberty, out = generated
    model = _edited(out / "igls_latp_1.v", "posedge D, 0.1056, -0.2056", "posedge D, 0.1256, -0.2256")
    model = _edited(model, "negedge D, 0.1256, -0.2256", "negedge D, 0.1056, -0.2056")
    assert len(views.mismatches(views.claimed_entries(model, liberty))) == 4


def test_a_limit_at_another_slew_is_read_and_compared(generated):
    # 0.22 ns is an index value, where every limit is entry (1, 1) and none is the written one
    liberty, out = generated
    model = _edited(out / "igls_latp_1.v", "pin slew 0.12 ns", "pin slew 0.22 ns")
    assert len(views.mismatches(views.claimed_entries(model, liberty))) == 5


@pytest.mark.parametrize("old, new, message", [
    ("    // Limits in ns", "    // Limits", "the timing checks must state their slew once"),
    ("pin slew 0.12 ns", "pin slew 0.12x ns", "cannot read the slew line of the timing checks"),
    ("pin slew 0.12 ns", "pin slew 0.01 ns", "slew 0.01 lies outside the index, 0.02 to 1.5"),
    ("posedge D, 0.1056, -0.2056);", "posedge D, 0.1056);", "cannot read the timing check"),
    ("posedge D, 0.1056, -0.2056);", "posedge D, 0.1056, -0.2056)", "cannot read the timing check"),
    ("posedge D, 0.1056, -0.2056);", "posedge D, 0.1056, -0.2O56);", "cannot read the timing check"),
    ("$setuphold(negedge GATE, posedge D", "$setuphold(GATE, posedge D", "cannot read the timing check"),
    ("$width(posedge GATE, 0.3050);", "$period(posedge GATE, 0.3050);", "cannot read the timing check"),
    ("$setuphold(negedge GATE, posedge D", "$setuphold(posedge GATE, posedge D",
     "arc GATE to D \\(setup_rising\\): no timing group"),
    ("$setuphold(negedge GATE, posedge D", "$setuphold(negedge GATE, posedge Q",
     "arc GATE to Q \\(setup_falling\\): no timing group"),
    ("$width(posedge GATE, 0.3050);", "$width(negedge GATE, 0.3050);",
     "arc GATE to GATE \\(min_pulse_width\\), fall_constraint: no table"),
    ("    $width(posedge GATE, 0.3050);\n", "",
     "no timing check claims the GATE to GATE \\(min_pulse_width\\) rise_constraint"),
    ("    $width(posedge GATE, 0.3050);\n", "    $width(posedge GATE, 0.3050);\n" * 2,
     "more than one timing check claims the GATE to GATE \\(min_pulse_width\\) rise_constraint"),
])
def test_a_timing_check_the_check_cannot_read_fails(generated, old, new, message):
    liberty, out = generated
    model = _edited(out / "igls_latp_1.v", old, new)
    with pytest.raises(ViewError, match=message):
        views.claimed_entries(model, liberty)


def test_a_model_without_the_checks_of_its_liberty_fails(generated, tmp_path):
    # as the committed models are until they are rebuilt from a Liberty with constraints
    liberty, out = generated
    lines = (out / "igls_icg_1.v").read_text().splitlines()
    model = tmp_path / "igls_icg_1.v"
    model.write_text("\n".join(line for line in lines if "$" not in line and "Limits" not in line) + "\n")
    with pytest.raises(ViewError, match="no timing check claims the CLK to CLK \\(min_pulse_width\\)"):
        views.claimed_entries(model, liberty)


@pytest.mark.parametrize("check_tweak, message", [
    ({LATCH_HOLD_FALL: lambda rows: None}, "arc GATE to D \\(hold_falling\\), fall_constraint: no table"),
    ({LATCH_HOLD_FALL: lambda rows: [rows[0], '"0.1, nan, 0.2"', rows[2]]},
     "values holds a value that is not a finite number"),
])
def test_a_model_checked_against_a_broken_liberty_fails(generated, tmp_path, check_tweak, message):
    _, out = generated
    broken = case_liberty(tmp_path / "broken.lib", check_tweak=check_tweak)
    with pytest.raises(ViewError, match=message):
        views.claimed_entries(out / "igls_latp_1.v", broken)


def test_the_check_command_reports_limits_and_fails_on_a_mismatch(generated, capsys):
    liberty, out = generated
    model = out / "igls_latp_1.v"
    assert views.main(["check", "--liberty", str(liberty), str(model)]) == 0
    assert capsys.readouterr().out == "%s: 4 delays, 5 limits, 0 mismatches\n" % model
    _edited(model, "$width(posedge GATE, 0.3050);", "$width(posedge GATE, 0.3060);")
    assert views.main(["check", "--liberty", str(liberty), str(model)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "%s: 4 delays, 5 limits, 1 mismatches\n" % model
    assert "$width(posedge GATE) limit 0 is 0.3060 ns" in captured.err


# SIMULATION

def test_iverilog_compiles_every_generated_model(generated, tmp_path):
    _, out = generated
    compile_models(tmp_path, [out / ("%s.v" % cell) for cell in CELLS])


def test_generated_behaviour_equals_the_committed_models(generated):
    _, out = generated
    for cell in CELLS:
        assert behaviour(out / ("%s.v" % cell)) == behaviour(ROOT / "cells" / cell / ("%s.v" % cell))


def test_generated_tbuf_passes_the_model_bench(generated, tmp_path):
    _, out = generated
    errors, text = simulate(tmp_path, out / "igls_tbuf_1.v", CASES / "verilog/tbuf_1_tb.v")
    assert errors == 0, text
    model = _edited(out / "igls_tbuf_1.v", "TE ? A : 1'bz", "A")
    assert simulate(tmp_path, model, CASES / "verilog/tbuf_1_tb.v")[0] == 3


def test_generated_icgs_pass_the_model_bench(generated, tmp_path):
    _, out = generated
    models = [out / ("%s.v" % cell) for cell in ("igls_icg_1", "igls_icg_2")]
    errors, text = simulate(tmp_path, models, CASES / "verilog/icg_tb.v")
    assert errors == 0, text
    for model in models:
        _edited(model, "if (!CLK)", "if (1'b1)")
    assert simulate(tmp_path, models, CASES / "verilog/icg_tb.v")[0] == 2


def test_simulated_edges_follow_the_specify_delays(generated, tmp_path):
    # timescale precision is 1 ps, so each delay is the entry rounded to whole ps
    _, out = generated
    binary = tmp_path / "delays"
    models = [str(out / ("%s.v" % cell)) for cell in ("igls_clkinv_2", "igls_tbuf_1", "igls_latp_1")]
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(binary)] + models
                   + [str(CASES / "views/delays_tb.v")], check=True, capture_output=True, text=True)
    run = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True)
    events = [tuple(line.split()) for line in run.stdout.splitlines() if line[:2] in ("Y ", "Z ", "Q ")]
    assert events == [
        ("Y", "0", "10382"),     # A rises, Y falls: clkinv_2 cell_fall
        ("Y", "1", "20082"),     # cell_rise
        ("Z", "z", "30282"),     # 0z, tbuf disable cell_rise
        ("Z", "0", "40532"),     # z0, enable cell_fall
        ("Z", "1", "50182"),     # A to Z cell_rise
        ("Z", "z", "60582"),     # 1z, disable cell_fall
        ("Z", "1", "70232"),     # z1, enable cell_rise
        ("Q", "1", "90382"),     # GATE rises, latch rising_edge cell_rise
        ("Q", "0", "100632"),    # D falls, latch D to Q cell_fall
    ], run.stdout


# COMMITTED LIBERTY

def test_models_from_the_committed_liberty_hold_its_entries(tmp_path):
    written = views.write_models(CELLS, COMMITTED, DESCRIPTION, tmp_path)
    for path in written:
        claims = views.claimed_entries(path, COMMITTED)
        assert sum(claim.quantity == "delay" for claim in claims) == DELAY_COUNT[path.stem]
        assert sum(claim.quantity == "limit" for claim in claims) == LIMIT_COUNT[path.stem]
        assert views.mismatches(claims) == []
        assert behaviour(path) == behaviour(ROOT / "cells" / path.stem / path.name)


def test_models_from_the_committed_ss_liberty(tmp_path):
    slow = ROOT / "liberty/iglatchslice__ss_100C_1v60.lib"
    written = views.write_models(CELLS, slow, DESCRIPTION, tmp_path)
    assert sorted(path.stem for path in written) == sorted(CELLS)
    for path in written:
        assert views.mismatches(views.claimed_entries(path, slow)) == []
