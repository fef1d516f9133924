import dataclasses
import json
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

import iglatchslice.characterise.__main__ as command
from iglatchslice.characterise import deck, describe, liberty, plan, tables
from iglatchslice.characterise.describe import Cell, Output
from iglatchslice.characterise.errors import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTION = ROOT / "liberty/cells.toml"
CORNERS = ROOT / "signoff/iglatchslice.limits.toml"
COMMITTED = ROOT / "liberty/iglatchslice__tt_025C_1v80.lib"
EXTRACTED = ROOT / "build/extracted"
CORNER = "tt_025C_1v80"
VDD = 1.8
SLEWS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS = [0.0005, 0.00152056, 0.00462419, 0.0140627, 0.0427662, 0.130057, 0.395518]


def cells():
    return describe.load(DESCRIPTION)


def inverter(slew=(0.1,), load=(0.01,)):
    return Cell("inv_case", ("A",), (Output("Y", "!A"),), tuple(slew), tuple(load))


def reader(values, cell=None):
    return tables.Reader(values, cell or inverter(), CORNER, VDD)


def text_of(value):
    return getattr(value, "value", value)


# SLOWEST SIDE STATE

def candidate(delay, slew, energy):
    return {"delay": np.array(delay), "slew": np.array(slew), "energy": np.array(energy)}


def test_slowest_takes_slew_and_energy_of_the_slower_state():
    # the first state is slower at point 0, the second at point 1
    first = candidate([0.30, 0.10], [0.05, 0.06], [1.0, 2.0])
    second = candidate([0.20, 0.40], [0.07, 0.08], [3.0, 4.0])
    for order in ([first, second], [second, first]):
        chosen, _ = tables.slowest(order)
        assert chosen["delay"].tolist() == [0.30, 0.40]
        assert chosen["slew"].tolist() == [0.05, 0.08]
        assert chosen["energy"].tolist() == [1.0, 4.0]


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_slowest_fails_on_a_delay_that_is_not_finite(bad):
    with pytest.raises(CharacteriseError, match="not finite"):
        tables.slowest([candidate([0.1, 0.2], [0.1, 0.1], [0, 0]), candidate([bad, 0.1], [0.1, 0.1], [0, 0])])


def test_slowest_fails_without_candidates():
    with pytest.raises(CharacteriseError, match="no side state"):
        tables.slowest([])


# WINDOW LIMIT

LIMIT = plan.SETTLE_SHARE * VDD


@pytest.mark.parametrize("level, value", [(1, VDD - LIMIT - 1e-6), (0, LIMIT + 1e-6)])
def test_an_output_just_past_the_limit_fails(level, value):
    read = reader({"r0_i0_first_end": value})
    with pytest.raises(CharacteriseError, match="window is too short") as error:
        read.settled(0, "i0", "first_end", level, "A to Y")
    assert "inv_case" in str(error.value) and CORNER in str(error.value)


@pytest.mark.parametrize("level, value", [(1, VDD - LIMIT + 1e-6), (0, LIMIT - 1e-6)])
def test_an_output_just_inside_the_limit_passes(level, value):
    reader({"r0_i0_first_end": value}).settled(0, "i0", "first_end", level, "A to Y")


def test_an_output_that_is_not_a_number_fails():
    with pytest.raises(CharacteriseError):
        reader({"r0_i0_first_end": math.nan}).settled(0, "i0", "first_end", 0, "A to Y")


def test_a_missing_measure_names_cell_corner_and_step():
    with pytest.raises(CharacteriseError) as error:
        reader({"r0_i0_first_end": 0.0})(0, "i0", "first_delay")
    message = str(error.value)
    assert "inv_case" in message and CORNER in message and "step measure" in message
    assert "r0_i0_first_delay" in message


# NGSPICE OUTPUT

GOOD = "r0_i0_first_delay   =  1.551638e-11 targ=  2.023850e-09 trig=  2.008333e-09\n"


def test_parse_reads_a_measure():
    assert deck.parse(GOOD) == {"r0_i0_first_delay": 1.551638e-11}


@pytest.mark.parametrize("text, match", [
    (GOOD + "r0_i0_first_slew = 8.4O7e-12\n", "has the value"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09\n", "timestep too small"),
    (GOOD + "Warning: no convergence in transient\n", "no convergence"),
    (GOOD + "Error: measure  r0_i0_first_slew  trig(TARG) : out of interval\n", "an error"),
    (GOOD + "r0_i0_first_slew = nan\n", "has the value"),
    (GOOD + "r0_i0_first_slew = -inf\n", "has the value"),
    ("No. of Data Rows : 520\n", "no measurement"),
    ("", "no measurement"),
])
def test_parse_fails(text, match):
    with pytest.raises(CharacteriseError, match=match) as error:
        deck.parse(text, "inv_case", CORNER)
    assert "step ngspice" in str(error.value)


# DESCRIPTION

CASE = """slew = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]

[cell.case_inv]
inputs = ["A"]
outputs = { Y = { function = "!A" } }
load = [0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]
"""


def write_case(tmp_path, text):
    path = tmp_path / "cells.toml"
    path.write_text(text)
    return path


def test_load_reads_the_case(tmp_path):
    cell = describe.load(write_case(tmp_path, CASE))["case_inv"]
    assert cell.slew[-1] == 1.5 and cell.load[0] == 0.001 and cell.outputs[0].function == "!A"


@pytest.mark.parametrize("change, names", [
    (lambda text: text.replace("[0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]", "[0.01]"), "file"),
    (lambda text: text.replace("[0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064]", "[0.001]"), "cell"),
    (lambda text: text.replace("0.01, 0.02,", "true, 0.02,"), "file"),
    (lambda text: text.replace("0.05, 0.1,", "0.1, 0.05,"), "file"),
    (lambda text: text.replace("0.008, 0.016", "0.016, 0.016"), "cell"),
    (lambda text: text + "drive = 2\n", "cell"),
    (lambda text: text.replace('function = "!A"', 'three_state = "!A"'), "cell"),
    (lambda text: text.replace("[cell.case_inv]", "[cell.case_inv"), "file"),
])
def test_load_fails_on_a_bad_description(tmp_path, change, names):
    path = write_case(tmp_path, change(CASE))
    with pytest.raises(CharacteriseError) as error:
        describe.load(path)
    assert (str(path) if names == "file" else "case_inv") in str(error.value)


def test_load_fails_on_a_missing_file(tmp_path):
    with pytest.raises(CharacteriseError, match="missing") as error:
        describe.load(tmp_path / "absent.toml")
    assert "absent.toml" in str(error.value)


def test_load_fails_on_a_cell_it_does_not_describe(tmp_path):
    with pytest.raises(CharacteriseError, match="no cell case_nand"):
        describe.load(write_case(tmp_path, CASE), ["case_inv", "case_nand"])


def test_tbuf_floats_while_te_is_low():
    tbuf = cells()["igls_tbuf_1"]
    assert [describe.logic(tbuf, {"A": a, "TE": 0}) for a in (0, 1)] == [None, None]
    assert [describe.logic(tbuf, {"A": a, "TE": 1}) for a in (0, 1)] == [0, 1]


# DECK

def corner(process="tt"):
    return {"name": CORNER, "process": process, "vdd": VDD, "temp": 25}


def case_netlist(tmp_path, header):
    path = tmp_path / "case.spice"
    path.write_text("* case netlist\n%s\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n.ends\n" % header)
    return path


def test_write_gives_a_deck(tmp_path):
    cell = cells()["igls_clkinv_2"]
    netlist = case_netlist(tmp_path, ".subckt igls_clkinv_2 A VGND VNB VPB VPWR Y")
    text = deck.write(cell, corner(), plan.plan(cell), netlist)
    assert text.startswith("* characterisation of igls_clkinv_2")
    assert text.count("\ntran ") == len(cell.slew)


def test_write_fails_without_kit_models(tmp_path):
    cell = cells()["igls_clkinv_2"]
    netlist = case_netlist(tmp_path, ".subckt igls_clkinv_2 A VGND VNB VPB VPWR Y")
    empty = tmp_path / "kit"
    empty.mkdir()
    with pytest.raises(CharacteriseError, match="kit models .* are missing"):
        deck.write(cell, corner(), plan.plan(cell), netlist, empty)


@pytest.mark.parametrize("header, match", [
    (".subckt igls_clkinv_4 A VGND VNB VPB VPWR Y", "no whole subcircuit igls_clkinv_2"),
    (".subckt igls_clkinv_2 A VGND VNB VPB VPWR Z", "ports .* against pins"),
    (".subckt igls_clkinv_2 A VGND VNB VPB VPWR", "ports .* against pins"),
    (".subckt igls_clkinv_2 A B VGND VNB VPB VPWR Y", "ports .* against pins"),
])
def test_write_fails_on_a_netlist_that_does_not_fit(tmp_path, header, match):
    cell = cells()["igls_clkinv_2"]
    with pytest.raises(CharacteriseError, match=match):
        deck.write(cell, corner(), plan.plan(cell), case_netlist(tmp_path, header))


def test_write_fails_on_a_subcircuit_without_its_own_ends(tmp_path):
    # the .ends that follows belongs to the next subcircuit
    cell = cells()["igls_clkinv_2"]
    path = tmp_path / "case.spice"
    path.write_text(".subckt igls_clkinv_2 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n"
                    ".subckt other A Y\n.ends\n")
    with pytest.raises(CharacteriseError, match="no whole subcircuit igls_clkinv_2"):
        deck.write(cell, corner(), plan.plan(cell), path)


def test_write_fails_on_a_missing_netlist(tmp_path):
    cell = cells()["igls_clkinv_2"]
    with pytest.raises(CharacteriseError, match="is missing"):
        deck.write(cell, corner(), plan.plan(cell), tmp_path / "absent.spice")


def test_write_fails_on_a_process_the_kit_lacks(tmp_path):
    cell = cells()["igls_clkinv_2"]
    netlist = case_netlist(tmp_path, ".subckt igls_clkinv_2 A VGND VNB VPB VPWR Y")
    with pytest.raises(CharacteriseError, match="'nokit' is not one of the kit's corners"):
        deck.write(cell, corner("nokit"), plan.plan(cell), netlist)


# COMMAND LINE

def test_unknown_kit_fails(tmp_path, capsys):
    code = command.main(["--description", str(DESCRIPTION), "--corners", str(CORNERS), "--corner", CORNER,
                         "--kit", "nokit", "cell", "igls_clkinv_2", "--netlist", str(tmp_path / "x.spice"),
                         "--work", str(tmp_path / "work"), "--out", str(tmp_path / "part.json")])
    assert code == 1
    assert "kit nokit" in capsys.readouterr().err
    assert not (tmp_path / "part.json").exists()


def test_corner_of_fails_on_a_missing_corner(tmp_path):
    with pytest.raises(CharacteriseError, match="no corner ff_n40C_1v95"):
        command.corner_of(CORNERS, "ff_n40C_1v95")
    with pytest.raises(CharacteriseError, match="corners file"):
        command.corner_of(tmp_path / "absent.toml", CORNER)
    (tmp_path / "short.toml").write_text('[[corner]]\nname = "%s"\nprocess = "tt"\nvdd = 1.8\n' % CORNER)
    with pytest.raises(CharacteriseError, match="gives no temp"):
        command.corner_of(tmp_path / "short.toml", CORNER)


# SYNTHETIC PARTS
# Entry (i, j) of a table is base + 0.0123456789 i + 0.00101010101 j, so rows and columns
# differ, a transposed table reads differently, and every value needs rounding to six digits.

def table(base):
    rows, columns = np.meshgrid(np.arange(len(SLEWS)), np.arange(len(LOADS)), indexing="ij")
    return base + 0.0123456789 * rows + 0.00101010101 * columns


def arc(related, timing_type, sense, base, power=True):
    entry = {"related_pin": related, "timing_type": timing_type, "timing_sense": sense,
             "cell_rise": table(base), "cell_fall": table(base + 0.5),
             "rise_transition": table(base + 0.25), "fall_transition": table(base + 0.75)}
    if power:
        entry["rise_power"] = table(base + 0.0031)
        entry["fall_power"] = table(base - 0.0077)
    return entry


def clkinv_part():
    return {"cell": "igls_clkinv_2", "corner": CORNER, "slew": SLEWS, "load": LOADS,
            "arcs": [arc("A", "combinational", "negative_unate", 0.0133543217)],
            "capacitance": {"A": {"rise_capacitance": 0.00552268123, "fall_capacitance": 0.00552319456}},
            "hidden": [], "leakage": [{"when": "!A", "value": 0.00669337123}, {"when": "A", "value": 1.34358666}]}


def tbuf_part():
    enable = arc("TE", "three_state_enable", "positive_unate", 0.0412345678, power=False)
    enable["power_by_value"] = {0: (table(0.0021234567), table(0.0001234567)),
                                1: (table(0.0031234567), table(0.0002345678))}
    disable = {"related_pin": "TE", "timing_type": "three_state_disable", "timing_sense": "negative_unate",
               "cell_rise": table(0.0612345678), "cell_fall": table(0.0712345678)}
    hidden = {"pin": "A", "when": "!TE", "rise_power": np.linspace(0.0011111111, 0.0019999999, len(SLEWS)),
              "fall_power": np.linspace(0.0021111111, 0.0029999999, len(SLEWS))}
    return {"cell": "igls_tbuf_1", "corner": CORNER, "slew": SLEWS, "load": LOADS,
            "arcs": [arc("A", "combinational", "positive_unate", 0.0512345678), enable, disable],
            "capacitance": {pin: {"rise_capacitance": 0.0021234567 + index * 0.001,
                                  "fall_capacitance": 0.0022345678 + index * 0.001}
                            for index, pin in enumerate(("A", "TE", "Z"))},
            "hidden": [hidden], "leakage": [{"when": state, "value": 0.01234567 * (index + 1)}
                                            for index, state in enumerate(("!A&!TE", "!A&TE", "A&!TE", "A&TE"))]}


LEF = """VERSION 5.7 ;
MACRO igls_clkinv_20
  SIZE 9.99 BY 2.72 ;
END igls_clkinv_20
MACRO igls_clkinv_2
  CLASS CORE ;
  SIZE 1.84 BY 2.72 ;
END igls_clkinv_2
MACRO igls_tbuf_1
  SIZE 3.68 BY 2.72 ;
END igls_tbuf_1
END LIBRARY
"""


def write_parts(tmp_path, parts):
    folder = tmp_path / "parts"
    folder.mkdir()
    for part in parts:
        (folder / ("%s.json" % part["cell"])).write_text(json.dumps(command._plain(part)) + "\n")
    (tmp_path / "case.lef").write_text(LEF)
    return str(folder / "{cell}.json")


def run_library(tmp_path, parts, names=("igls_clkinv_2", "igls_tbuf_1"), kit="sky130A"):
    return command.main(["--description", str(DESCRIPTION), "--corners", str(CORNERS), "--corner", CORNER,
                         "--kit", kit, "library", *names, "--name", "case_lib", "--parts", parts,
                         "--lef", str(tmp_path / "case.lef"), "--out", str(tmp_path / "out/case.lib")])


def no_output(tmp_path):
    return not (tmp_path / "out/case.lib").exists() and not (tmp_path / "out/case.lib.part").exists()


def test_library_fails_on_a_missing_part(tmp_path, capsys):
    parts = write_parts(tmp_path, [clkinv_part()])
    assert run_library(tmp_path, parts) == 1
    message = capsys.readouterr().err
    assert "cell igls_tbuf_1" in message and "corner %s" % CORNER in message and "step library" in message
    assert no_output(tmp_path)


def test_library_fails_on_a_garbled_part(tmp_path, capsys):
    parts = write_parts(tmp_path, [clkinv_part(), tbuf_part()])
    path = tmp_path / "parts/igls_tbuf_1.json"
    path.write_text(path.read_text()[:-40])
    assert run_library(tmp_path, parts) == 1
    message = capsys.readouterr().err
    assert "cell igls_tbuf_1" in message and "corner %s" % CORNER in message and "step library" in message
    assert no_output(tmp_path)


def test_library_fails_on_a_part_of_another_corner(tmp_path, capsys):
    part = clkinv_part()
    part["corner"] = "ss_100C_1v60"
    assert run_library(tmp_path, write_parts(tmp_path, [part]), names=["igls_clkinv_2"]) == 1
    assert "holds igls_clkinv_2 at ss_100C_1v60" in capsys.readouterr().err
    assert no_output(tmp_path)


def test_library_fails_on_a_part_without_leakage(tmp_path, capsys):
    part = clkinv_part()
    del part["leakage"]
    assert run_library(tmp_path, write_parts(tmp_path, [part]), names=["igls_clkinv_2"]) == 1
    assert "step library" in capsys.readouterr().err
    assert no_output(tmp_path)


def test_library_that_does_not_read_back_leaves_no_file(tmp_path, monkeypatch):
    def refuse(path):
        raise CharacteriseError("%s does not read back" % path, step="library")
    monkeypatch.setattr(command.liberty, "read_back", refuse)
    parts = write_parts(tmp_path, [clkinv_part()])
    assert run_library(tmp_path, parts, names=["igls_clkinv_2"]) == 1
    assert no_output(tmp_path)


# LIBERTY

def six_digits(values):
    return np.vectorize(lambda value: float("%.6g" % value))(np.asarray(values, dtype=float))


def assert_table(group, kind, values):
    got = group.get_group(kind).get_array("values")
    assert np.array_equal(got, six_digits(values)), kind
    assert np.allclose(got, values, rtol=5.1e-6, atol=0), kind


def timing(pin, related, timing_type):
    found = [group for group in pin.get_groups("timing")
             if text_of(group["related_pin"]) == related and text_of(group["timing_type"]) == timing_type]
    assert len(found) == 1, (related, timing_type)
    return found[0]


def power(pin, related, when=None):
    found = [group for group in pin.get_groups("internal_power")
             if text_of(group["related_pin"]) == related
             and (when is None or text_of(group.get("when")) == when)]
    assert len(found) == 1, (related, when)
    return found[0]


def test_library_tables_read_back_as_the_parts(tmp_path, capsys):
    clkinv, tbuf = clkinv_part(), tbuf_part()
    assert run_library(tmp_path, write_parts(tmp_path, [clkinv, tbuf])) == 0, capsys.readouterr().err
    text = (tmp_path / "out/case.lib").read_text()
    assert text.startswith("/* Generated by python -m iglatchslice.characterise")
    library = parse_liberty(text)

    # inverter
    cell = library.get_group("cell", "igls_clkinv_2")
    assert cell["area"] == pytest.approx(1.84 * 2.72)
    pin_a = cell.get_group("pin", "A")
    assert pin_a["rise_capacitance"] == float("%.6g" % 0.00552268123)
    assert pin_a["fall_capacitance"] == float("%.6g" % 0.00552319456)
    output = cell.get_group("pin", "Y")
    arc_y = timing(output, "A", "combinational")
    assert text_of(arc_y["timing_sense"]) == "negative_unate"
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert_table(arc_y, kind, clkinv["arcs"][0][kind])
        assert np.array_equal(arc_y.get_group(kind).get_array("index_1")[0], six_digits(SLEWS))
        assert np.array_equal(arc_y.get_group(kind).get_array("index_2")[0], six_digits(LOADS))
    for kind in ("rise_power", "fall_power"):
        assert_table(power(output, "A"), kind, clkinv["arcs"][0][kind])
    leakage = {text_of(group["when"]): group["value"] for group in cell.get_groups("leakage_power")}
    assert leakage == {"!A": float("%.6g" % 0.00669337123), "A": float("%.6g" % 1.34358666)}

    # three-state buffer
    cell = library.get_group("cell", "igls_tbuf_1")
    assert cell["area"] == pytest.approx(3.68 * 2.72)
    output = cell.get_group("pin", "Z")
    for kind in ("rise_capacitance", "fall_capacitance"):
        assert output[kind] == float("%.6g" % tbuf["capacitance"]["Z"][kind])
    by_type = {entry["timing_type"]: entry for entry in tbuf["arcs"]}
    for timing_type, related in (("combinational", "A"), ("three_state_enable", "TE"),
                                 ("three_state_disable", "TE")):
        group = timing(output, related, timing_type)
        for kind in ("cell_rise", "cell_fall"):
            assert_table(group, kind, by_type[timing_type][kind])
    disable = timing(output, "TE", "three_state_disable")
    assert disable.get_group("rise_transition").get_array("values").tolist() == [[0.0]]

    # enable power: value 1 enables to a rise and disables to a fall, value 0 the other way round
    pairs = by_type["three_state_enable"]["power_by_value"]
    assert_table(power(output, "TE", "A"), "rise_power", pairs[1][0])
    assert_table(power(output, "TE", "A"), "fall_power", pairs[1][1])
    assert_table(power(output, "TE", "!A"), "rise_power", pairs[0][1])
    assert_table(power(output, "TE", "!A"), "fall_power", pairs[0][0])

    hidden = cell.get_group("pin", "A").get_groups("internal_power")
    assert len(hidden) == 1 and text_of(hidden[0]["when"]) == "!TE"
    assert_table(hidden[0], "rise_power", tbuf["hidden"][0]["rise_power"][None, :])
    assert_table(hidden[0], "fall_power", tbuf["hidden"][0]["fall_power"][None, :])


def test_lef_area_takes_the_named_macro(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(LEF)
    assert liberty.lef_area(path, "igls_clkinv_2") == pytest.approx(1.84 * 2.72)
    assert liberty.lef_area(path, "igls_tbuf_1") == pytest.approx(3.68 * 2.72)


def test_lef_area_fails_without_the_macro(tmp_path):
    path = tmp_path / "case.lef"
    path.write_text(LEF)
    with pytest.raises(CharacteriseError, match="no SIZE for macro igls_latp_1"):
        liberty.lef_area(path, "igls_latp_1")
    with pytest.raises(CharacteriseError, match="missing"):
        liberty.lef_area(tmp_path / "absent.lef", "igls_clkinv_2")


# PLAN

def test_tbuf_enables_to_and_disables_from_both_levels():
    tbuf = cells()["igls_tbuf_1"]
    instances = plan.plan(tbuf)
    enable = [instance for instance in instances if instance.purpose == "arc"
              and instance.arc["kind"] == "three_state"]
    disable = [instance for instance in instances if instance.purpose == "disable"]
    for value in (0, 1):
        arcs = [instance for instance in enable if instance.arc["value"] == value]
        assert sorted(instance.arc["load_index"] for instance in arcs) == list(range(len(tbuf.load)))
        for instance in arcs:
            assert instance.arc["related"] == "TE" and instance.arc["side"] == {"A": value}
            assert instance.initial == 1 - value
            assert instance.edges == (("t1", "rise" if value else "fall"),)
            assert deck.input_direction(instance, "t1") == "rise"
        copies = [instance for instance in disable if instance.arc["value"] == value]
        assert len(copies) == 1
        assert copies[0].initial == value and copies[0].arc["pull"] == 1 - value
        assert copies[0].edges == (("t1", "fall" if value else "rise"),)
        assert deck.input_direction(copies[0], "t1") == "fall"


def test_disable_moves_are_taken_from_the_level_before_the_edge():
    # a pull that sags the driven level below 90 % of vdd must not hide the move
    tbuf = cells()["igls_tbuf_1"]
    instances = plan.plan(tbuf)
    lines = deck.measures(tbuf, instances, 0, VDD)
    for instance in [instance for instance in instances if instance.purpose == "disable"]:
        fall = instance.edges[0][1] == "fall"
        held, target = deck.name(0, instance.tag, "first_held"), deck.name(0, instance.tag, "first_target")
        assert "meas tran %s find v(%s_z) at=%.6e" % (held, instance.tag, plan.T1) in lines
        assert "let %s = %s %s %g" % (target, held, "-" if fall else "+", 0.1 * VDD) in lines
        delay = [line for line in lines if line.startswith("meas tran %s " % deck.name(0, instance.tag, "first_delay"))]
        assert len(delay) == 1 and "targ v(%s_z) val=$&%s %s=1" % (instance.tag, target, "fall" if fall else "rise") in delay[0]


def test_icg_clock_arcs_cover_the_enabling_states():
    for name in ("igls_icg_1", "igls_icg_2"):
        gate = cells()[name]
        arcs = [instance for instance in plan.plan(gate) if instance.purpose == "arc"]
        assert {instance.arc["related"] for instance in arcs} == {"CLK"}
        sides = sorted((instance.arc["side"]["GATE"], instance.arc["side"]["SCE"]) for instance in arcs)
        assert sides == sorted([(0, 1), (1, 0), (1, 1)] * len(gate.load))


def time_of(expression, slew):
    span = plan.times(slew)
    names = {"t1": span["t1"], "t2": span["t2"], "half": span["half"], "stop": span["stop"],
             "ramp": plan.ramp(slew), "fast": plan.FAST}
    total = 0.0
    for term in expression.split("+"):
        total += names[term] if term in names else float(term.rstrip("n")) * (1e-9 if term.endswith("n") else 1)
    return total


def stored(cell, levels, state):
    """IQ after a step: a latch follows D while GATE is high, a clock gate's latch follows
    GATE or SCE while CLK is low."""
    if cell.latch and levels[cell.latch["enable"]]:
        return levels[cell.latch["data_in"]]
    if cell.clock_gate and not levels[cell.clock_gate["clock"]]:
        return int(levels[cell.clock_gate["enable"]] or levels[cell.clock_gate["test"]])
    return state


@pytest.mark.parametrize("name", ["igls_clkinv_2", "igls_tbuf_1", "igls_latp_1", "igls_icg_1", "igls_icg_2"])
def test_hidden_copies_move_no_output(name):
    # The waves are stepped at their points in time order, with IQ kept as the cell's
    # latch would keep it, and the output is taken from describe.logic at every step.
    cell = cells()[name]
    hidden = [instance for instance in plan.plan(cell) if instance.purpose == "hidden"]
    expected = {"igls_clkinv_2": set(), "igls_tbuf_1": {"A"}, "igls_latp_1": {"D", "GATE"},
                "igls_icg_1": {"CLK", "GATE", "SCE"}, "igls_icg_2": {"CLK", "GATE", "SCE"}}[name]
    assert {instance.pin for instance in hidden} == expected
    for slew in (SLEWS[0], SLEWS[-1]):
        for instance in hidden:
            events = sorted((time_of(time, slew), order, pin, level, time) for pin, points in instance.waves.items()
                            for order, (time, level) in enumerate(points))
            levels, state, outputs, toggles = {}, None, [], []
            for _, _, pin, level, time in events:
                if pin == instance.pin and pin in levels and levels[pin] != level:
                    toggles.append(time)
                levels[pin] = level
                if len(levels) == len(instance.waves):
                    state = stored(cell, levels, state)
                    values = dict(levels, IQ=state) if state is not None else levels
                    outputs.append(describe.logic(cell, values))
            assert toggles[-2:] == ["t1+ramp", "t2+ramp"], instance.tag
            assert set(outputs) == {outputs[0]}, (instance.tag, outputs)
            assert instance.initial == (0 if outputs[0] is None else outputs[0])


def test_floating_leakage_state_holds_the_data_level():
    cell = Cell("case_tbuf", ("E", "TE"), (Output("Z", "E", "!TE"),), tuple(SLEWS), tuple(LOADS))
    leakage = {instance.when: instance for instance in plan.plan(cell) if instance.purpose == "leakage"}
    assert leakage["!E&!TE"].waves["Z"] == plan.constant(0)
    assert leakage["E&!TE"].waves["Z"] == plan.constant(1)


def test_floating_leakage_state_holds_the_data_level_of_the_tbuf():
    leakage = {instance.when: instance for instance in plan.plan(cells()["igls_tbuf_1"])
               if instance.purpose == "leakage"}
    assert leakage["!A&!TE"].waves["Z"] == plan.constant(0)
    assert leakage["A&!TE"].waves["Z"] == plan.constant(1)
    assert "Z" not in leakage["A&TE"].waves


# ENERGY

def energy_values(cell, tag, charges, leaks, ends):
    """Measures of one arc copy at run 0. charges and leaks per window, in C and A."""
    values = {}
    for word, charge, leak, end in zip(("first", "second"), charges, leaks, ends):
        values.update({deck.name(0, tag, word + "_charge"): charge, deck.name(0, tag, word + "_leak"): leak,
                       deck.name(0, tag, word + "_end"): end, deck.name(0, tag, word + "_delay"): 20e-12,
                       deck.name(0, tag, word + "_slew"): 30e-12})
    return values


def test_internal_energy_by_hand():
    # slew 0.1 ns: ramp 0.1/0.6 ns, window 10 + 2 * 0.16667 = 10.3333 ns
    # drawn 1.8 V * 20 fC = 36 fJ, leakage 1.8 V * 2 nA * 10.3333 ns = 0.0372 fJ,
    # load 0.01 pF * 1.8 V^2 = 32.4 fJ
    # the first window is the state after its edge, whose leakage is read before the second edge
    read = reader({"r0_i0_first_charge": -20e-15, "r0_i0_second_leak": -2e-9})
    window = 10e-9 + 2 * 0.1e-9 / 0.6
    assert window == pytest.approx(10.33333e-9)
    assert tables._internal(read, 0, "i0", "first", 0.01) == pytest.approx(
        (36e-15 - 1.8 * 2e-9 * window - 32.4e-15) * 1e12, rel=1e-9)
    assert tables._internal(read, 0, "i0", "first", 0.0) == pytest.approx(
        (36e-15 - 1.8 * 2e-9 * window) * 1e12, rel=1e-9)


def test_inverter_subtracts_the_load_on_its_rising_output_only():
    # A rises at t1, so Y falls in the first window and rises in the second
    cell = inverter()
    instances = plan.plan(cell)
    copy = [instance for instance in instances if instance.purpose == "arc"][0]
    assert copy.edges == (("t1", "fall"), ("t2", "rise")) and copy.load == 0.01
    values = energy_values(cell, copy.tag, (2e-15, -25e-15), (-1e-9, -3e-9), (0.0, VDD))
    (entry,) = tables.arcs(reader(values, cell), instances)
    window = 10e-9 + 2 * 0.1e-9 / 0.6
    fall = -1.8 * 2e-15 - 1.8 * 3e-9 * window
    rise = 1.8 * 25e-15 - 1.8 * 1e-9 * window - 0.01e-12 * 1.8 ** 2
    assert entry["fall_power"][0, 0] == pytest.approx(fall * 1e12, rel=1e-9)
    assert entry["rise_power"][0, 0] == pytest.approx(rise * 1e12, rel=1e-9)
    assert entry["cell_rise"][0, 0] == pytest.approx(0.02) and entry["fall_transition"][0, 0] == pytest.approx(0.03)


def test_arcs_fail_on_an_output_that_has_not_settled():
    cell = inverter()
    instances = plan.plan(cell)
    copy = [instance for instance in instances if instance.purpose == "arc"][0]
    values = energy_values(cell, copy.tag, (2e-15, -25e-15), (-1e-9, -3e-9), (0.0, VDD - LIMIT - 1e-6))
    with pytest.raises(CharacteriseError, match="window is too short"):
        tables.arcs(reader(values, cell), instances)


# INPUT CAPACITANCE BY HAND

def kit_bin(device, width, length):
    """toxe, epsrox, cgso and cgdo of the kit's model bin that holds a device size in um."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_fet.spice"
    if not models.is_file():
        pytest.fail("kit models %s are missing" % models)
    section = re.search(r"(?ms)^\.subckt\s+%s\s.*?^\.ends" % device, models.read_text())
    if not section:
        pytest.fail("%s holds no subcircuit %s" % (models, device))
    for model in re.split(r"(?m)^\.model\s+", section[0])[1:]:
        found = {}
        for key in ("lmin", "lmax", "wmin", "wmax", "toxe", "epsrox", "cgso", "cgdo"):
            match = re.search(r"(?i)\b%s\s*=\s*\{?([-+0-9.eE]+)" % key, model)
            if not match:
                pytest.fail("model %s gives no %s" % (model.split()[0], key))
            found[key] = float(match[1])
        if found["lmin"] <= length * 1e-6 < found["lmax"] and found["wmin"] <= width * 1e-6 < found["wmax"]:
            return found
    pytest.fail("no bin of %s holds w=%g l=%g" % (device, width, length))


def test_clkinv_2_input_capacitance_against_a_hand_sum():
    # Summed for every device whose gate is A: drawn gate area W*L times Cox = epsrox*eps0/toxe
    # of its model bin, plus gate-source and gate-drain overlap (cgso + cgdo) * W, plus the
    # extracted wiring capacitance from A to every other net. Miller doubling of the
    # gate-drain overlap and the lower gate capacitance below threshold are left out, so the
    # sum comes out near 1.1 of the table; a table off by a factor of 2 either way falls
    # outside 0.6 to 1.6. The overlap ratio sw_func_tox_lv_ratio is 1 at the tt corner.
    netlist = EXTRACTED / "igls_clkinv_2.spice"
    if not netlist.is_file():
        pytest.fail("%s is missing; run signoff extract signoff/iglatchslice.toml" % netlist)
    hand, gates = 0.0, 0
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if line.startswith("X") and fields[2] == "A":
            size = dict(field.split("=") for field in fields[6:])
            width, length = float(size["w"]), float(size["l"])
            model = kit_bin(fields[5], width, length)
            oxide = model["epsrox"] * 8.854e-12 / model["toxe"]                     # F/m2
            hand += oxide * width * length * 1e-12 + (model["cgso"] + model["cgdo"]) * width * 1e-6
            gates += 1
        elif line.startswith("C") and "A" in fields[1:3]:
            hand += float(fields[3])
    assert gates == 5

    library = parse_liberty(COMMITTED.read_text())
    table = library.get_group("cell", "igls_clkinv_2").get_group("pin", "A")["capacitance"] * 1e-12
    assert 0.6 * table <= hand <= 1.6 * table, (hand, table)


# SHORT NGSPICE RUN

def test_short_run_of_clkinv_2_matches_the_committed_liberty(tmp_path):
    # The first four slews, so that the capacitance slew is among them, and two of the
    # seven loads. Each transient is independent, so the points must match the full run.
    netlist = EXTRACTED / "igls_clkinv_2.spice"
    if not netlist.is_file():
        pytest.fail("%s is missing; run signoff extract signoff/iglatchslice.toml" % netlist)
    full = cells()["igls_clkinv_2"]
    columns = [0, 3]
    cell = dataclasses.replace(full, slew=full.slew[:deck.CAPACITANCE_SLEW + 1],
                               load=tuple(full.load[column] for column in columns))
    conditions = command.corner_of(CORNERS, CORNER)
    instances = plan.plan(cell)
    text = deck.write(cell, conditions, instances, netlist)
    values, _ = deck.run(tmp_path, text, cell.name, CORNER)
    read = tables.Reader(values, cell, CORNER, conditions["vdd"])
    (entry,) = tables.arcs(read, instances)
    capacitance = tables.capacitance(read, instances)["A"]
    leakage = {state["when"]: state["value"] for state in tables.leakage(read, instances)}

    committed = parse_liberty(COMMITTED.read_text()).get_group("cell", "igls_clkinv_2")
    output = committed.get_group("pin", "Y")
    arc_y = timing(output, "A", "combinational")
    rows = len(cell.slew)
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        expected = arc_y.get_group(kind).get_array("values")[:rows, columns]
        assert np.allclose(entry[kind], expected, rtol=0.02), kind
    assert not np.allclose(entry["cell_rise"], entry["cell_fall"], rtol=0.02)
    pin_a = committed.get_group("pin", "A")
    assert capacitance["rise_capacitance"] == pytest.approx(pin_a["rise_capacitance"], rel=0.02)
    assert capacitance["fall_capacitance"] == pytest.approx(pin_a["fall_capacitance"], rel=0.02)
    expected = {text_of(group["when"]): group["value"] for group in committed.get_groups("leakage_power")}
    assert leakage.keys() == expected.keys()
    for state, value in leakage.items():
        assert value == pytest.approx(expected[state], rel=0.02), state


def test_library_tables_are_seven_by_seven():
    cells = describe.load(ROOT / "liberty" / "cells.toml")
    assert cells
    for cell in cells.values():
        assert (len(cell.slew), len(cell.load)) == (7, 7), cell.name


def test_arcs_fail_on_a_related_pin_of_both_senses():
    # an exclusive OR moves Y up in one side state and down in the other
    cell = dataclasses.replace(inverter(), inputs=("A", "B"), outputs=(describe.Output("Y", "A^B"),))
    instances = plan.plan(cell)
    values = {}
    for copy in instances:
        if copy.purpose == "arc":
            ends = tuple(VDD if direction == "rise" else 0.0 for _, direction in copy.edges)
            values.update(energy_values(cell, copy.tag, (0.0, 0.0), (-1e-9, -1e-9), ends))
    with pytest.raises(CharacteriseError, match="other way in another side state"):
        tables.arcs(reader(values, cell), instances)


def test_library_fails_on_parts_of_unequal_table_sizes(tmp_path, capsys):
    small = clkinv_part()
    small["slew"] = small["slew"][:6]
    assert run_library(tmp_path, write_parts(tmp_path, [small, tbuf_part()])) == 1
    assert "templates" in capsys.readouterr().err
    assert no_output(tmp_path)


# CAPACITANCE AND LEAKAGE

def capacitance_case(rise_charge, fall_charge, slews=4):
    cell = inverter(slew=SLEWS[:slews])
    instances = plan.plan(cell)
    copy = [instance for instance in instances if instance.purpose == "arc"][0]
    values = {deck.name(deck.CAPACITANCE_SLEW, copy.tag, "first_input"): rise_charge,
              deck.name(deck.CAPACITANCE_SLEW, copy.tag, "second_input"): fall_charge}
    return reader(values, cell), instances


def test_capacitance_is_charge_over_swing():
    # 9 fC into A on its rise and 7.2 fC out on its fall, at 1.8 V
    read, instances = capacitance_case(-9e-15, 7.2e-15)
    result = tables.capacitance(read, instances)
    assert result["A"]["rise_capacitance"] == pytest.approx(0.005)
    assert result["A"]["fall_capacitance"] == pytest.approx(0.004)


@pytest.mark.parametrize("rise, fall", [(9e-15, 7.2e-15), (-9e-15, -7.2e-15), (0.0, 7.2e-15)])
def test_capacitance_fails_on_charge_of_the_wrong_sign(rise, fall):
    read, instances = capacitance_case(rise, fall)
    with pytest.raises(CharacteriseError, match="draws no charge") as error:
        tables.capacitance(read, instances)
    assert "step capacitance" in str(error.value)


def test_capacitance_fails_on_an_index_too_short_for_its_slew():
    read, instances = capacitance_case(-9e-15, 7.2e-15, slews=3)
    with pytest.raises(CharacteriseError, match="taken at slew 4"):
        tables.capacitance(read, instances)



def test_larger_takes_each_edge_from_its_own_state_in_either_order():
    first = {"rise_capacitance": 0.002, "fall_capacitance": 0.003}
    second = {"rise_capacitance": 0.0025, "fall_capacitance": 0.0028}
    for order in ([first, second], [second, first]):
        assert tables.larger(order) == {"rise_capacitance": 0.0025, "fall_capacitance": 0.003}


def test_larger_of_no_state_fails():
    with pytest.raises(CharacteriseError, match="no state"):
        tables.larger([])


def zcap_case(charges):
    """The tbuf's plan with the Z charges (rise, fall) of each floating state, in C."""
    tbuf = dataclasses.replace(cells()["igls_tbuf_1"], slew=tuple(SLEWS[:4]))
    instances = plan.plan(tbuf)
    values = {}
    for copy in instances:
        charge = charges.get(copy.when, (-1e-15, 1e-15)) if copy.purpose == "zcap" else (-1e-15, 1e-15)
        values[deck.name(deck.CAPACITANCE_SLEW, copy.tag, "first_input")] = charge[0]
        values[deck.name(deck.CAPACITANCE_SLEW, copy.tag, "second_input")] = charge[1]
    return reader(values, tbuf), instances


@pytest.mark.parametrize("low, high", [((-3.6e-15, 5.4e-15), (-4.5e-15, 4.5e-15)),
                                       ((-4.5e-15, 4.5e-15), (-3.6e-15, 5.4e-15))])
def test_z_capacitance_takes_the_larger_floating_state_on_each_edge(low, high):
    read, instances = zcap_case({"!A&!TE": low, "A&!TE": high})
    result = tables.capacitance(read, instances)["Z"]
    assert result == {"rise_capacitance": pytest.approx(0.0025), "fall_capacitance": pytest.approx(0.003)}


@pytest.mark.parametrize("state", ["!A&!TE", "A&!TE"])
def test_z_capacitance_fails_on_a_floating_state_without_charge(state):
    read, instances = zcap_case({state: (0.0, 4.5e-15)})
    with pytest.raises(CharacteriseError, match="pin Z draws no charge on an edge with %s" % re.escape(state)):
        tables.capacitance(read, instances)


def test_z_capacitance_fails_without_a_floating_state_copy():
    read, instances = zcap_case({})
    with pytest.raises(CharacteriseError, match="no instance toggles Z"):
        tables.capacitance(read, [copy for copy in instances if copy.purpose != "zcap"])


def test_every_floating_state_is_planned():
    tbuf = cells()["igls_tbuf_1"]
    zcap = [copy for copy in plan.plan(tbuf) if copy.purpose == "zcap"]
    assert sorted(copy.when for copy in zcap) == ["!A&!TE", "A&!TE"]
    wide = Cell("case_tbuf", ("A", "B", "TE"), (Output("Z", "A&B", "!TE"),), tuple(SLEWS), tuple(LOADS))
    zcap = [copy for copy in plan.plan(wide) if copy.purpose == "zcap"]
    assert sorted(copy.when for copy in zcap) == ["!A&!B&!TE", "!A&B&!TE", "A&!B&!TE", "A&B&!TE"]
    for copy in zcap:
        assert copy.pin == "Z" and copy.waves["Z"] == plan.toggle(0) and copy.waves["TE"] == plan.constant(0)


def test_an_output_that_never_floats_fails():
    cell = Cell("case_tbuf", ("A", "TE"), (Output("Z", "A", "TE&!TE"),), tuple(SLEWS), tuple(LOADS))
    with pytest.raises(CharacteriseError, match="never floats"):
        plan.plan(cell)

def leakage_case(supply, input_current=0.0):
    cell = inverter()
    instances = plan.plan(cell)
    values = {}
    for copy in instances:
        if copy.rest:
            values[deck.name(0, copy.tag, "leak")] = supply
            values[deck.name(0, copy.tag, "leak_a_current")] = input_current
            values[deck.name(0, copy.tag, "leak_a_level")] = VDD if copy.rest == "A" else 0.0
    return reader(values, cell), instances


def test_leakage_is_the_power_of_all_sources():
    # 1 nA from VPWR, and 0.25 nA from A where it is held at vdd
    read, instances = leakage_case(-1e-9, -0.25e-9)
    result = {state["when"]: state["value"] for state in tables.leakage(read, instances)}
    assert result == {"!A": pytest.approx(1.8), "A": pytest.approx(1.8 * 1.25)}


@pytest.mark.parametrize("supply", [1e-12, 0.0])
def test_leakage_fails_on_a_power_that_is_not_positive(supply):
    read, instances = leakage_case(supply)
    with pytest.raises(CharacteriseError, match="not a positive power") as error:
        tables.leakage(read, instances)
    assert "step leakage" in str(error.value)


def test_leakage_fails_on_a_missing_pin_current():
    read, instances = leakage_case(-1e-9)
    del read.values[deck.name(0, [copy for copy in instances if copy.rest][0].tag, "leak_a_current")]
    with pytest.raises(CharacteriseError, match="no value for r0_i"):
        tables.leakage(read, instances)


def test_clock_gate_arcs_follow_a_clock_pulse():
    cell = cells()["igls_icg_1"]
    instances = plan.plan(cell)
    arcs = [instance for instance in instances if instance.purpose == "arc"]
    assert arcs and all(instance.arc["related"] == "CLK" for instance in arcs)
    for instance in arcs:
        points = instance.waves["CLK"]
        assert [level for _, level in points[:5]] == [0, 0, 1, 1, 0]
        assert [time for time, _ in points[1:5]] == ["0.4n", "0.4n+fast", "0.6n", "0.6n+fast"]
        assert points[5:] == plan.toggle(0)[1:]
        assert deck.input_direction(instance, "t1") == "rise" and deck.input_direction(instance, "t2") == "fall"
    hidden = [instance for instance in instances if instance.purpose == "hidden" and instance.pin == "CLK"]
    assert hidden and all(instance.waves["CLK"] == plan.toggle(0) for instance in hidden)
    assert plan.PRECONDITION[1] + plan.FAST < plan.T1
