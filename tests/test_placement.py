from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from iglatchslice import GeneratorError
from iglatchslice.intent import parse_intent
from iglatchslice.netlist import parse_cdl
from iglatchslice.placement import place
from iglatchslice.solver import solve
from iglatchslice.rules import load_rules
from iglatchslice.sketch import RowPlan
from iglatchslice.template import load_template
from iglatchslice.tracks import assign, diffusion_pieces

ROOT = Path(__file__).resolve().parents[1]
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
