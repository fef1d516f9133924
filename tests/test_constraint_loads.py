import json
import tomllib
from pathlib import Path

import pytest

import iglatchslice.characterise.__main__ as command
from iglatchslice.characterise import constraints, describe
from iglatchslice.characterise.errors import CharacteriseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/constraints"
DESCRIPTION = CASES / "cells.toml"
NETLIST = CASES / "ideal_latch.spice"
CORNERS = ROOT / "signoff/iglatchslice.limits.toml"
CORNER = "tt_025C_1v80"
LIGHT, HEAVY = 0.0005, 0.001       # pF, the case latch's two loads

TRANSISTORS = """\
.subckt case_cell A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=1.9 as=0.2 ps=1.9 w=1 l=0.15
Cw0 A Y 1e-16
.ends
"""


def case_cell():
    return describe.load(DESCRIPTION)["case_latch"]


def labels(cell=None):
    return [search.label for search in constraints.plan(cell or case_cell())]


def write(folder, text, name="case.spice"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# DEVICES

def test_device_digest_ignores_order_names_and_parasitics(tmp_path):
    first = constraints.devices(write(tmp_path, TRANSISTORS), "case_cell")
    lines = TRANSISTORS.splitlines()
    shuffled = "\n".join([lines[0], lines[2].replace("X1", "X7"), lines[1].replace("X0", "X3"),
                          "Cw0 A Y 3e-16"] + lines[4:]) + "\n"
    assert constraints.devices(write(tmp_path, shuffled, "other.spice"), "case_cell") == first


@pytest.mark.parametrize("change", [("w=1 l", "w=1.01 l"), ("w=0.42 l=0.15", "w=0.42 l=0.18"),
                                    ("pfet_01v8 ", "pfet_01v8_hvt ")])
def test_device_digest_follows_a_size_or_a_model(tmp_path, change):
    changed = TRANSISTORS.replace(*change)
    assert changed != TRANSISTORS
    assert constraints.devices(write(tmp_path, changed, "other.spice"), "case_cell") \
        != constraints.devices(write(tmp_path, TRANSISTORS), "case_cell")


def test_device_digest_of_a_code_model_netlist():
    assert len(constraints.devices(NETLIST, "case_latch")) == 16


@pytest.mark.parametrize("text, name, match", [
    (TRANSISTORS, "case_cel", "no subcircuit case_cel"),
    (TRANSISTORS.replace(" w=0.42", ""), "case_cell", "does not read"),
    (TRANSISTORS.replace("w=1 ", "w=1x "), "case_cell", "does not read"),
    (TRANSISTORS.replace("sky130_fd_pr__nfet_01v8", "nfet"), "case_cell", "does not read"),
    (".subckt case_cell A Y\nR1 A Y 1k\n.ends\n", "case_cell", "holds no device"),
])
def test_device_digest_fails(tmp_path, text, name, match):
    with pytest.raises(CharacteriseError, match=match):
        constraints.devices(write(tmp_path, text), name)


def test_device_digest_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        constraints.devices(tmp_path / "none.spice", "case_cell")


# CHOICE

def study(first, second):
    """Study runs at both loads, with first and second as every search's offset."""
    return {LIGHT: {label: first for label in labels()}, HEAVY: {label: second for label in labels()}}


def widest():
    """The widest last bracket of the case latch's searches, in s."""
    return max((search.passing - search.failing) / 2 ** constraints.STEPS for search in constraints.plan(case_cell()))


@pytest.mark.parametrize("first, second, load", [(50e-12, 55e-12, HEAVY), (55e-12, 50e-12, LIGHT),
                                                 (-20e-12, -15e-12, HEAVY), (-15e-12, -20e-12, LIGHT)])
def test_choice_takes_the_larger_offset_in_both_orders(first, second, load):
    assert set(constraints.choose(case_cell(), study(first, second)).values()) == {load}


def test_choice_of_equal_offsets_keeps_the_lesser_load():
    assert set(constraints.choose(case_cell(), study(5e-11, 5e-11)).values()) == {LIGHT}


@pytest.mark.parametrize("share, load", [(0.999, LIGHT), (1.001, HEAVY)])
def test_choice_within_a_bracket_keeps_the_lesser_load(share, load):
    cell = case_cell()
    runs = study(50e-12, 50e-12)
    for search in constraints.plan(cell):
        runs[HEAVY][search.label] += share * (search.passing - search.failing) / 2 ** constraints.STEPS
    assert set(constraints.choose(cell, runs).values()) == {load}
    assert widest() < 2e-12


def test_choice_is_made_for_each_search_on_its_own():
    runs = study(50e-12, 40e-12)
    picked = labels()[3]
    runs[HEAVY][picked] = 60e-12
    chosen = constraints.choose(case_cell(), runs)
    assert chosen[picked] == HEAVY
    assert [label for label, load in chosen.items() if load == HEAVY] == [picked]


def test_choice_without_a_load_of_the_table_fails():
    runs = study(1e-12, 2e-12)
    del runs[HEAVY]
    with pytest.raises(CharacteriseError, match="delay table's loads"):
        constraints.choose(case_cell(), runs)


def test_choice_without_a_search_fails():
    runs = study(1e-12, 2e-12)
    del runs[HEAVY][labels()[5]]
    with pytest.raises(CharacteriseError, match="no offset for"):
        constraints.choose(case_cell(), runs)


# FILE

def loads_file(folder, chosen=None, digest="0123456789abcdef", change=None):
    cell = case_cell()
    chosen = chosen or {label: HEAVY if number % 2 else LIGHT for number, label in enumerate(labels())}
    text = constraints.text({cell.name: {CORNER: chosen}}, {cell.name: digest}, [CORNER], "the tests")
    if change:
        text = change(text)
    return write(folder, text, "loads.toml"), chosen


def test_file_reads_back(tmp_path):
    path, chosen = loads_file(tmp_path)
    assert path.read_text().startswith("# Generated by the tests")
    assert constraints.assigned(path, case_cell(), CORNER, "0123456789abcdef") == chosen


@pytest.mark.parametrize("change, digest, match", [
    (None, "fedcba9876543210", "device list 0123456789abcdef"),
    (lambda text: text.replace("[case_latch.tt_025C_1v80]", "[case_latch.ss_100C_1v60]"), None, "no loads"),
    (lambda text: text.replace("[case_latch]", "[other_latch]").replace("[case_latch.", "[other_latch."), None,
     "no loads"),
    (lambda text: text.replace(" = 0.0005\n", " = 0.0007\n", 1), None, "not a load of the delay table"),
    (lambda text: text.replace(" = 0.0005\n", " = true\n", 1), None, "not a load of the delay table"),
    (lambda text: text.replace(" = 0.0005\n", " = \"0.0005\"\n", 1), None, "not a load of the delay table"),
    (lambda text: text.replace("storing 1)\"", "storing 2)\""), None, "lacks .*storing 1.*has no search"),
    (lambda text: text.replace("\n\"", "\nx\"", 1), None, "Expected"),
    (lambda text: text + "\"rise setup of D to GATE (GATE slew 9 ns, D slew 9 ns)\" = 0.0005\n", None,
     "has no search"),
])
def test_file_fails(tmp_path, change, digest, match):
    path, _ = loads_file(tmp_path, change=change)
    with pytest.raises(CharacteriseError, match=match):
        constraints.assigned(path, case_cell(), CORNER, digest or "0123456789abcdef")


def test_missing_file_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="missing"):
        constraints.assigned(tmp_path / "none.toml", case_cell(), CORNER, "0123456789abcdef")


def test_committed_files_name_every_search_of_each_cell():
    for description, loads, corners in ((ROOT / "liberty/cells.toml", ROOT / "liberty/constraint_loads.toml",
                                         ["tt_025C_1v80", "ss_100C_1v60"]),
                                        (ROOT / "liberty/kitref.toml", ROOT / "liberty/kitref_constraint_loads.toml",
                                         ["tt_025C_1v80"])):
        for cell in describe.load(description).values():
            if not (cell.latch or cell.clock_gate):
                continue
            digest = tomllib.loads(loads.read_text())[cell.name]["devices"]
            for corner in corners:
                assert set(constraints.assigned(loads, cell, corner, digest)) == set(labels(cell))


# GROUPS AND DECKS

def test_groups_plan_each_search_at_its_load():
    cell = case_cell()
    chosen = {label: HEAVY if number % 3 == 0 else LIGHT for number, label in enumerate(labels())}
    groups = constraints.grouped(cell, chosen)
    assert sorted(groups) == [LIGHT, HEAVY]
    every = [search for group in groups.values() for search in group]
    assert sorted(search.label for search in every) == sorted(labels())
    assert len({search.tag for search in every}) == len(every)
    for load, group in groups.items():
        assert all(search.load == load and search.stretch == constraints.STRETCH * load for search in group)


def test_plan_at_a_load_off_the_table_fails():
    with pytest.raises(CharacteriseError, match="not a load of the delay table"):
        constraints.plan(case_cell(), 0.0007)


def test_heavier_load_lengthens_every_wait_of_a_slot():
    cell = describe.load(ROOT / "liberty/cells.toml")["igls_latp_1"]
    light, heavy = constraints.plan(cell), constraints.plan(cell, cell.load[-1])
    stretch = constraints.STRETCH * cell.load[-1] - constraints.STRETCH * cell.load[0]
    (light_slots, light_stop), (heavy_slots, heavy_stop) = constraints.slots(light), constraints.slots(heavy)
    for one, other in zip(light_slots, heavy_slots):
        assert (other.ready - other.start) - (one.ready - one.start) == pytest.approx(2 * stretch)
        assert (other.end - other.clock) - (one.end - one.clock) == pytest.approx(stretch)
    hold = next(search for search in heavy if search.kind == "hold")
    opening = [time for time, level in hold.waves["GATE"] if time.startswith("ready-") and "+" not in time][-1]
    assert float(opening[len("ready-"):]) == pytest.approx(constraints.OPEN + constraints.STRETCH * cell.load[-1])


def test_deck_holds_the_load_of_its_searches(tmp_path):
    cell = case_cell()
    searches = constraints.plan(cell, HEAVY)[:2]
    text = constraints.write(cell, command.corner_of(CORNERS, CORNER), searches, NETLIST)
    assert "Cload q 0 0.001p" in text


def test_deck_of_two_loads_fails():
    cell = case_cell()
    searches = constraints.plan(cell, LIGHT)[:1] + constraints.plan(cell, HEAVY)[1:2]
    with pytest.raises(CharacteriseError, match="one load"):
        constraints.write(cell, command.corner_of(CORNERS, CORNER), searches, NETLIST)


def test_standing_pulse_is_judged_from_where_the_output_settles():
    cell = describe.load(ROOT / "liberty/cells.toml")["igls_icg_1"]
    searches = constraints.plan(cell)
    standing = next(search for search in searches if search.kind == "pulse" and search.outcome == "stand")
    layout, _ = constraints.slots(searches)
    slot = layout[searches.index(standing)]
    settled = constraints._settled(standing, slot, "gclk", 1.8)
    assert settled == ["meas tran %s_s when v(gclk)=0.09 fall=1 from=%.9g to=%.9g"
                       % (standing.tag, slot.ready, slot.end)]
    judged = constraints._judge(standing, slot, "gclk", 1.8, "%s_m" % standing.tag, "ok")
    tag = standing.tag
    assert judged[1] == "let %s_from = %s_from + (%s_s - %s_from) * (%s_s gt %s_from)" % ((tag,) * 6)
    hold = next(search for search in searches if search.kind == "hold" and search.outcome == "stand")
    assert not any("_s " in line for line in constraints._judge(hold, slot, "gclk", 1.8, "x", "ok"))


# STUDY PARTS

def part(folder, index, load, offsets, digest="0123456789abcdef", cell="case_latch", corner=CORNER):
    path = Path(folder) / ("%s.%s.%d.json" % (corner, cell, index))
    path.write_text(json.dumps({"cell": cell, "corner": corner, "devices": digest,
                                "searches": {label: {"load": load, "offset": offset}
                                             for label, offset in offsets.items()}}))
    return path


def study_parts(folder, heavier):
    part(folder, 0, LIGHT, {label: 0.05 for label in labels()})
    part(folder, 1, HEAVY, {label: 0.05 + (0.005 if label in heavier else -0.005) for label in labels()})
    return str(Path(folder) / "{corner}.{cell}.{index}.json")


def test_study_writes_the_worst_loads(tmp_path):
    heavier = set(labels()[::4])
    pattern = study_parts(tmp_path, heavier)
    out = tmp_path / "loads.toml"
    chosen = command.worst_loads(DESCRIPTION, [CORNER], ["case_latch"], pattern, out)
    assert {label for label, load in chosen["case_latch"][CORNER].items() if load == HEAVY} == heavier
    assert constraints.assigned(out, case_cell(), CORNER, "0123456789abcdef") == chosen["case_latch"][CORNER]


@pytest.mark.parametrize("spoil, match", [
    (lambda folder: (Path(folder) / ("%s.case_latch.1.json" % CORNER)).unlink(), "no study part"),
    (lambda folder: (Path(folder) / ("%s.case_latch.1.json" % CORNER)).write_text("{"), "does not read"),
    (lambda folder: part(folder, 1, LIGHT, {label: 0.05 for label in labels()}), "is not case_latch"),
    (lambda folder: part(folder, 1, HEAVY, {label: 0.05 for label in labels()}, corner="ss_100C_1v60").rename(
        Path(folder) / ("%s.case_latch.1.json" % CORNER)), "is not case_latch"),
    (lambda folder: part(folder, 1, HEAVY, {label: 0.05 for label in labels()}, digest="fedcba9876543210"),
     "two device lists"),
    (lambda folder: (Path(folder) / ("%s.case_latch.1.json" % CORNER)).write_text('{"cell": "case_latch"}'),
     "lacks its searches"),
])
def test_study_fails_on_a_bad_part(tmp_path, spoil, match):
    pattern = study_parts(tmp_path, set())
    spoil(tmp_path)
    with pytest.raises(CharacteriseError, match=match):
        command.worst_loads(DESCRIPTION, [CORNER], ["case_latch"], pattern, tmp_path / "loads.toml")
    assert not (tmp_path / "loads.toml").exists()


# ONE PROCESS A LOAD
# The ideal latch's offsets do not depend on its load, so splitting its searches
# over two loads must give the offsets of one run at either load.

def test_constraints_run_one_process_for_each_load(tmp_path):
    cell = case_cell()
    corner = command.corner_of(CORNERS, CORNER)
    digest = constraints.devices(NETLIST, cell.name)
    path, chosen = loads_file(tmp_path, digest=digest)
    split = command.constrain(cell, corner, str(NETLIST), tmp_path / "split", command.kit_root("sky130A"), path)
    whole = command.constrain(cell, corner, str(NETLIST), tmp_path / "whole", command.kit_root("sky130A"), at=1)
    assert split["runs"]["processes"] == 2 and whole["runs"]["processes"] == 1
    assert sorted(path.name for path in (tmp_path / "split").iterdir()) == ["load0", "load1"]
    for label, entry in split["searches"].items():
        assert entry["load"] == chosen[label]
        assert entry["offset"] == pytest.approx(whole["searches"][label]["offset"], abs=0.004)


def test_constraints_without_a_loads_file_fail(tmp_path):
    with pytest.raises(CharacteriseError, match="no constraint loads file"):
        command.constrain(case_cell(), command.corner_of(CORNERS, CORNER), str(NETLIST), tmp_path,
                          command.kit_root("sky130A"))


@pytest.mark.parametrize("at", [-1, 2])
def test_study_at_a_load_number_off_the_table_fails(tmp_path, at):
    with pytest.raises(CharacteriseError, match="no load number"):
        command.constrain(case_cell(), command.corner_of(CORNERS, CORNER), str(NETLIST), tmp_path,
                          command.kit_root("sky130A"), at=at)


# COMMAND LINE

def command_line(tmp_path, *extra, corners=(CORNER,), step="constraints"):
    arguments = ["--description", str(DESCRIPTION), "--corners", str(CORNERS)]
    for corner in corners:
        arguments += ["--corner", corner]
    if step == "constraints":
        arguments += ["constraints", "case_latch", "--netlist", str(NETLIST), "--work", str(tmp_path / "run"),
                      "--out", str(tmp_path / "part.json")]
    else:
        arguments += ["worst-loads", "case_latch", "--parts", str(tmp_path / "{corner}.{cell}.{index}.json"),
                      "--out", str(tmp_path / "loads.toml")]
    return arguments + list(extra)


def test_constraints_at_two_corners_fail(tmp_path, capsys):
    path, _ = loads_file(tmp_path)
    assert command.main(command_line(tmp_path, "--loads", str(path), corners=(CORNER, "ss_100C_1v60"))) == 1
    assert "takes one corner, and 2 are given" in capsys.readouterr().err
    assert not (tmp_path / "part.json").exists()


@pytest.mark.parametrize("extra", [(), ("--loads", "loads.toml", "--at", "1")], ids=["neither", "both"])
def test_constraints_take_either_a_loads_file_or_a_load_number(tmp_path, extra):
    with pytest.raises(SystemExit):
        command.main(command_line(tmp_path, *extra))


def test_study_at_a_corner_that_the_file_lacks_fails(tmp_path, capsys):
    study_parts(tmp_path, set())
    assert command.main(command_line(tmp_path, corners=(CORNER, "nokit_corner"), step="worst-loads")) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
    assert not (tmp_path / "loads.toml").exists()


def test_study_from_the_command_line(tmp_path, capsys):
    study_parts(tmp_path, set(labels()[:2]))
    assert command.main(command_line(tmp_path, step="worst-loads")) == 0
    chosen = constraints.assigned(tmp_path / "loads.toml", case_cell(), CORNER, "0123456789abcdef")
    assert {label for label, load in chosen.items() if load == HEAVY} == set(labels()[:2])


# A standing output that never comes within half the band at the passing end has no
# point to be judged from, and that run fails, where a missing nominal edge does not.

@pytest.mark.parametrize("name, fails", [("k1_c", False), ("k1_s", True)])
def test_a_missing_settle_point_fails(name, fails):
    searches = constraints.plan(case_cell())
    setup = searches[0]
    text = "Error: measure  %s  when(WHEN) : out of interval\n" % name
    text += "constraint %s %g %g 1.2E-09 1 0\n" % (setup.tag, setup.passing / 2 ** constraints.STEPS,
                                                    setup.passing / 2 ** constraints.STEPS - 1e-13)
    if fails:
        with pytest.raises(CharacteriseError, match="ngspice reported an error"):
            constraints.parse(text, [setup], "case_latch", CORNER)
    else:
        assert set(constraints.parse(text, [setup], "case_latch", CORNER)) == {setup.tag}
