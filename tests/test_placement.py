from pathlib import Path

import pytest
from ortools.sat.python import cp_model

import iglatchslice.placement as placement_module
from iglatchslice import GeneratorError
from iglatchslice.intent import parse_intent, read_intent
from iglatchslice.netlist import parse_cdl, read_cdl
from iglatchslice.placement import Finger, main, place, strip_bound, twin_classes
from iglatchslice.solver import solve
from iglatchslice.rules import load_rules
from iglatchslice.sketch import RowPlan
from iglatchslice.template import load_template
from iglatchslice.tracks import assign, diffusion_pieces

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/placement"
LIMITS = {"pfet": (84, 200), "nfet": (84, 130)}
HEAD = ".SUBCKT {name} {ports} VGND VNB VPB VPWR\n*.PININFO {info} VGND:B VNB:B VPB:B VPWR:B\n"


@pytest.fixture(scope="module")
def template():
    return load_template(ROOT / "spec/template.toml")


def circuit(template, name, ports, info, devices):
    text = HEAD.format(name=name, ports=ports, info=info) + devices + ".ENDS\n"
    return parse_cdl(text, template)


def nand2(template):
    return circuit(template, "nand2", "A B Y", "A:I B:I Y:O",
                   "MN1 Y A X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                   "MN2 X B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                   "MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n"
                   "MP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n")


def inverter(template, p=3, n=2):
    c = circuit(template, "inv", "A Y", "A:I Y:O",
                "MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15\n"
                "MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.25 L=0.15\n")
    return c, parse_intent({"cell": "inv", "fingers": {"MP": p, "MN": n}}, c)


def test_fingered_inverter_shares_every_diffusion(template):
    c, intent = inverter(template)
    placement = place(c, intent, LIMITS)
    assert placement.columns == 3
    assert placement.breaks == 2                 # one diffusion strip in each row
    assert sum(x is not None for x in placement.p) == 3
    assert sum(x is not None for x in placement.n) == 2
    table = load_rules(ROOT / "rules/sky130A.toml", kit=template.kit)
    routing = assign(placement, {"A", "Y"}, RowPlan(template, table))
    assert set(routing.crossings.values()) == {"Y"}


def test_series_stack_shares_its_inner_node_without_a_contact(template):
    c = nand2(template)
    placement = place(c, parse_intent({"cell": "nand2"}, c), LIMITS)
    assert placement.breaks == 2
    pieces = diffusion_pieces(placement, {"A", "B", "Y"})
    inner = [p for p in pieces if p.net == "X"]
    assert len(inner) == 1 and not inner[0].contact


def test_finger_too_wide_for_its_row_fails(template):
    c, intent = inverter(template, p=2, n=1)      # 1.125 um p fingers, 0.84 um n finger
    with pytest.raises(GeneratorError, match="outside"):
        place(c, intent, LIMITS)


def test_uneven_finger_split_fails(template):
    c = circuit(template, "inv", "A Y", "A:I Y:O",
                "MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.845 L=0.15\n"
                "MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=2.25 L=0.15\n")
    with pytest.raises(GeneratorError, match="does not split"):
        parse_intent({"cell": "inv", "fingers": {"MN": 2}}, c)


@pytest.mark.parametrize("data, message", [
    ({"cell": "inv", "nets": {}}, "no connectivity"),
    ({"cell": "other"}, "names cell 'other'"),
    ({"cell": "inv", "fingers": {"MX": 2}}, "schematic lacks"),
    ({"cell": "inv", "fingers": {"MP": 0}}, "whole number"),
    ({"cell": "inv", "fingers": {"MP": "3"}}, "whole number"),
    ({"cell": "inv", "pins": {"VPWR": {}}}, "not a signal port"),
    ({"cell": "inv", "pins": {"A": {"layer": "metal3"}}}, "not supported"),
])
def test_bad_intent_fails(template, data, message):
    c, _ = inverter(template)
    with pytest.raises(GeneratorError, match=message):
        parse_intent(data, c)


def test_solver_limit_hit_fails_and_names_the_solver():
    # a small quadratic assignment, which CP-SAT cannot close in ten conflicts
    model = cp_model.CpModel()
    size = 9
    at = [[model.NewBoolVar("") for _ in range(size)] for _ in range(size)]
    for i in range(size):
        model.AddExactlyOne(at[i])
        model.AddExactlyOne(at[k][i] for k in range(size))
    position = [model.NewIntVar(0, size - 1, "") for _ in range(size)]
    for i in range(size):
        model.Add(position[i] == sum(j * at[i][j] for j in range(size)))
    cost = []
    for i in range(size):
        for k in range(i + 1, size):
            gap = model.NewIntVar(-size, size, "")
            model.Add(gap == position[i] - position[k])
            distance = model.NewIntVar(0, size, "")
            model.AddAbsEquality(distance, gap)
            cost.append(((i * 7 + k * 13) % 11 + 1) * distance)
    model.Minimize(sum(cost))
    with pytest.raises(GeneratorError, match="t / placement / CP-SAT.*limit was hit"):
        solve(model, "t", "placement", conflicts=10, deterministic=0.01)


def test_infeasible_model_fails_and_names_the_solver():
    model = cp_model.CpModel()
    x = model.NewBoolVar("x")
    model.Add(x == 1)
    model.Add(x == 0)
    with pytest.raises(GeneratorError, match="t / tracks / CP-SAT.*infeasible"):
        solve(model, "t", "tracks")


# PROOF EFFORT

def read_case(template, folder, cell):
    circuit = read_cdl(folder / ("%s.cdl" % cell), template, expect=cell)
    return circuit, read_intent(folder / ("%s.toml" % cell), circuit)


def short(row):
    return [None if x is None else x.finger.label + ("<" if x.flipped else "") for x in row]


@pytest.mark.parametrize("cell, fingers, breaks, objective, conflicts, units", [
    ("latp_folded", 20, 4, 3913, 15000, 2.0),
    ("latp_wide_folded", 20, 4, 3913, 50000, 7.0),
    ("icg_folded", 28, 5, 4885, 15000, 3.0),
])
def test_folded_cells_prove_the_optimum_inside_the_limits(template, cell, fingers, breaks,
                                                          objective, conflicts, units):
    placement = place(*read_case(template, CASES, cell), LIMITS)
    assert sum(x is not None for x in placement.p + placement.n) == fingers
    assert (placement.breaks, placement.objective) == (breaks, objective)
    assert placement.counts["conflicts"] <= conflicts
    assert placement.counts["deterministic_time"] <= units
    assert [run[0] for run in placement.counts["runs"]] == ["breaks", "weighted"]


def test_limits_just_short_of_the_proof_fail(template):
    # OR-Tools 9.15.6755 with one worker and seed 1 proves the committed latch
    # with a limit of 936 conflicts but not 935, and of 0.199 deterministic units
    # but not 0.195. The search depends on the limits, so these were found by
    # trying limits, not read off a run.
    case = read_case(template, ROOT / "cells/igls_latp_1", "igls_latp_1")
    assert place(*case, LIMITS, conflicts=936).objective == 4877
    assert place(*case, LIMITS, deterministic=0.199).objective == 4877
    for limits in ({"conflicts": 935}, {"deterministic": 0.195}):
        with pytest.raises(GeneratorError, match="igls_latp_1 / placement / CP-SAT: a count limit"):
            place(*case, LIMITS, **limits)


# COMMITTED CELLS
# Columns as placed when the cells were committed; "<" marks a flipped finger.
COMMITTED = {
    "igls_clkinv_2": (["A"] * 3, ["MP.0<", "MP.1", "MP.2<"], [None, "MN.0", "MN.1<"]),
    "igls_clkinv_4": (["A"] * 6, ["MP.0<", "MP.1", "MP.2<", "MP.3", "MP.4<", "MP.5"],
                      [None, "MN.0", "MN.1<", "MN.2", "MN.3<", None]),
    "igls_latp_1": (["STORE", "STORE", "STORE_B", "GATE", "D", "GATE_B", "GATE"],
                    ["MPQ.0", "MPS.0<", "MPF.0<", "MPFG.0<", "MPD.0", "MPDG.0", "MPG.0<"],
                    ["MNQ.0", "MNS.0<", "MNF.0", "MNDG.0<", "MND.0<", "MNFG.0", "MNG.0<"]),
}


@pytest.mark.parametrize("cell", sorted(COMMITTED))
def test_committed_cells_keep_their_columns(template, cell):
    placement = place(*read_case(template, ROOT / "cells" / cell, cell), LIMITS)
    assert (placement.gates, short(placement.p), short(placement.n)) == COMMITTED[cell]


# STAGES AND BOUNDS

def and2(template):
    return circuit(template, "and2", "A B Y", "A:I B:I Y:O",
                   "MN1 X A M VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                   "MN2 M B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                   "MP1 X A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
                   "MP2 X B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n"
                   "MN3 Y X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                   "MP3 Y X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15\n")


def test_light_break_weight_runs_every_count_that_could_win(template, monkeypatch):
    # At 30 per break an aligned contact outweighs a break, so the optimum has
    # more breaks than the least; the staged runs must match one plain solve.
    monkeypatch.setattr(placement_module, "BREAK_WEIGHT", 30)
    c = and2(template)
    placement = place(c, parse_intent({"cell": "and2"}, c), LIMITS)
    assert [run[0] for run in placement.counts["runs"]][-1] == "weighted, 2 to 3 breaks"
    assert placement.breaks == 3
    problem = placement_module._Problem("and2", placement_module.expand(
        c, parse_intent({"cell": "and2"}, c), LIMITS))
    plain = solve(placement_module._Model(problem, "weighted").model, "and2", "placement")
    assert placement.objective == round(plain.ObjectiveValue())


def test_default_weights_need_no_third_run(template):
    c = and2(template)
    placement = place(c, parse_intent({"cell": "and2"}, c), LIMITS)
    assert [run[0] for run in placement.counts["runs"]] == ["breaks", "weighted"]
    assert placement.breaks == 2


def finger(device, drain, source, kind="nfet", gate="A", width=84):
    return Finger(device, 0, kind, gate, drain, source, width)


@pytest.mark.parametrize("row, strips", [
    ([], 0),
    ([finger("M1", "Y", "VGND")], 1),
    ([finger("M1", "Y", "X"), finger("M2", "X", "VGND")], 1),            # odd ends Y, VGND
    ([finger("M%d" % i, "Y", "VGND") for i in range(4)], 1),             # no odd net
    ([finger("M1", "A", "B"), finger("M2", "A", "C"), finger("M3", "A", "D")], 2),
    ([finger("M1", "A", "B"), finger("M2", "C", "D")], 2),               # two components
    ([finger("M1", "A", "A")], 1),                                       # a loop
])
def test_strip_bound(row, strips):
    assert strip_bound(row) == strips


def test_twin_devices_keep_label_order_and_their_nets(template):
    c = circuit(template, "inv2", "A Y", "A:I Y:O",
                "MN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                "MN2 VGND A Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                "MN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15\n"
                "MP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n"
                "MP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n")
    intent = parse_intent({"cell": "inv2", "fingers": {"MN3": 2}}, c)
    classes = twin_classes(placement_module.expand(c, intent, LIMITS))
    assert [[device[0].device for device in members] for members in classes] == \
        [["MN1", "MN2"], ["MN3"], ["MP1", "MP2"]]
    placement = place(c, intent, LIMITS)
    assert placement.breaks == 2
    for row in (placement.p, placement.n):
        placed = [x for x in row if x is not None]
        for kind in ("MN1", "MN2", "MN3", "MP"):
            labels = [x.finger.label for x in placed if x.finger.label.startswith(kind)]
            assert labels == sorted(labels)
        for left, right in zip(placed, placed[1:]):
            assert left.right == right.left                          # one strip each row
        for x in placed:
            assert {x.left, x.right} == {x.finger.drain, x.finger.source}


def test_command_prints_the_effort_and_fails_on_a_missing_cell(capsys):
    assert main(["--root", str(ROOT), str(ROOT / "tests/cases/nand2/nand2.cdl")]) == 0
    assert "| nand2 | 4 | 2 | 2 |" in capsys.readouterr().out
    assert main(["--root", str(ROOT), str(ROOT / "tests/cases/nand2/nokit.cdl")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_limit_before_any_solution_reads_as_a_count_limit():
    model = cp_model.CpModel()
    values = [model.NewIntVar(0, 50, "") for _ in range(12)]
    model.AddAllDifferent(values)
    model.Maximize(sum((i + 1) * v for i, v in enumerate(values)))
    with pytest.raises(GeneratorError, match="t / placement / CP-SAT: a count limit was hit"):
        solve(model, "t", "placement", conflicts=0, deterministic=0.0)


# COLUMN ORDER FROM THE INTENT
def tbuf(template, columns=None, cdl=ROOT / "cells/igls_tbuf_1/igls_tbuf_1.cdl"):
    c = read_cdl(cdl, template, expect="igls_tbuf_1")
    data = {"cell": "igls_tbuf_1"}
    if columns is not None:
        data["columns"] = columns
    return c, parse_intent(data, c)


def test_column_order_is_kept_and_breaks_fall_on_empty_columns(template):
    # the read driver as first drawn, with its data devices at the rails
    order = ["A", "A_B", "TE_B", "TE", "TE"]
    placement = place(*tbuf(template, order, CASES / "tbuf_rails.cdl"), LIMITS)
    assert placement.gates == order
    # the p row breaks at the n-only column, and the stack's inner n node
    # passes under the p-only column uncontacted
    assert short(placement.p)[3] is None and short(placement.n)[2] is None
    assert placement.adjacent == 1
    pieces = diffusion_pieces(placement, {"A", "TE", "Z"})
    inner = [p for p in pieces if p.net == "ZN"]
    assert len(inner) == 1 and inner[0].span and not inner[0].contact


def test_the_mirror_of_an_intent_order_is_not_taken(template):
    order = ["TE", "TE", "TE_B", "A_B", "A"]
    assert place(*tbuf(template, order), LIMITS).gates == order


@pytest.mark.parametrize("columns, message", [
    (["A", "A_B", "TE_B", "TE"], "do not hold the columns that the fingers need"),
    (["A", "A_B", "TE_B", "TE", "A"], "do not hold the columns that the fingers need"),
    (["A", "A_B", "TE", "TE"], "do not hold the columns that the fingers need"),
])
def test_an_intent_order_that_misses_a_column_fails(template, columns, message):
    with pytest.raises(GeneratorError, match="igls_tbuf_1 / placement: the intent's columns.*"
                       + message):
        place(*tbuf(template, columns), LIMITS)


def test_an_order_with_a_spare_column_puts_the_inverter_in_half_columns(template):
    c, _ = inverter(template, p=1, n=1)
    c = circuit(template, "inv", "A Y", "A:I Y:O",
                "MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15\n"
                "MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15\n")
    placement = place(c, parse_intent({"cell": "inv", "columns": ["A", "A"]}, c), LIMITS)
    assert placement.gates == ["A", "A"]
    assert [x is None for x in placement.p] != [x is None for x in placement.n]
    assert sum(x is not None for x in placement.p + placement.n) == 2


@pytest.mark.parametrize("row", [3, ["icg"]])
def test_garbled_row_fails(template, row):
    c, _ = inverter(template)
    with pytest.raises(GeneratorError, match="row must be the name of a bank row"):
        parse_intent({"cell": "inv", "row": row}, c)


@pytest.mark.parametrize("columns, message", [
    ("A A_B", "must be a list of gate nets"),
    ([1, 2], "must be a list of gate nets"),
    (["A", "Z", "TE_B", "TE", "TE"], "names Z, which gates no device"),
])
def test_garbled_column_order_fails(template, columns, message):
    with pytest.raises(GeneratorError, match=message):
        tbuf(template, columns)
