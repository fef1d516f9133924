import importlib.util
from pathlib import Path

import pytest
from corners import kit_models

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("latch_setup_sweep", ROOT / "benches" / "latch_setup_sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

SweepError = sweep.SweepError
Lane = sweep.Lane
PS = 1e-12
VDD = sweep.VDD
FAST_GATE = (0.01, 0.5)   # the capture boundary sets the setup
SLOW_GATE = (0.5, 0.01)   # the push-out sets it
# The sweep's least passing offset lies up to 1 ps over the bench's own boundary,
# and the characteriser's bisection ends 1.15 ps wide at both pairs. The other
# 0.85 ps is for the differences between the two decks.
BOUND = 2 * PS
COARSE = 4                # ps, the step of the tests' own sweep outside FINE of each entry
ABOVE = 16                # ps over the Liberty value plus BOUND, swept in the other histories


# LIBERTY

TABLE = """\
library (test) {
  cell ("igls_latp_1") {
    pin ("D") {
      timing () {
        related_pin : "GATE";
        timing_type : "hold_falling";
        rise_constraint ("constraint_3_3") {
          index_1 ( "0.01, 0.5, 1.5" );
          index_2 ( "0.01, 0.5, 1.5" );
          values ( "-1, -2, -3", "-4, -5, -6", "-7, -8, -9" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : "setup_falling";
        rise_constraint ("constraint_3_3") {
          index_1 ( \\
            "0.01, 0.5, 1.5" \\
          );
          index_2 ( \\
            "0.01, 0.5, 1.5" \\
          );
          values ( \\
            "0.0553385, 0.155908, 0.216659", \\
            "0.303931, 0.282471, 0.301921", \\
            "0.842301, 0.646484, 0.681641" \\
          );
        }
        fall_constraint ("constraint_3_3") {
          index_1 ( "0.01, 0.5, 1.5" );
          index_2 ( "0.01, 0.5, 1.5" );
          values ( "0.0635742, 0.198364, 0.348063", "-0.0368652, 0.0675456, 0.195719", \\
                   "-0.10695, -0.0473633, 0.0532227" );
        }
      }
    }
  }
}
"""


@pytest.mark.parametrize("edge, pair, value", [("rise", FAST_GATE, 0.155908), ("fall", FAST_GATE, 0.198364),
                                               ("rise", SLOW_GATE, 0.303931), ("fall", SLOW_GATE, -0.0368652)])
def test_liberty_entry_of_each_edge_and_pair(edge, pair, value):
    assert sweep.liberty_setup(TABLE, edge, *pair) == value


def test_liberty_entry_follows_gate_slew_down_the_rows():
    assert sweep.liberty_setup(TABLE, "rise", 0.5, 1.5) == 0.301921
    assert sweep.liberty_setup(TABLE, "rise", 1.5, 0.5) == 0.646484


@pytest.mark.parametrize("change, message", [
    (("fall_constraint", "fall_power"), "no fall_constraint"),
    (("setup_falling", "setup_rising"), "0 setup_falling"),
    (('cell ("igls_latp_1")', 'cell ("igls_latp_2")'), "no pin D"),
    (('"0.0635742, 0.198364', '"0.0635742, 0.19x364'), "values does not read"),
    (('"0.0635742, 0.198364, 0.348063", ', ""), "shape"),
    (('0.5, 1.5" );\n          values ( "0.0635742', '0.4, 1.5" );\n          values ( "0.0635742'), "no entry"),
])
def test_garbled_liberty_fails(change, message):
    text = TABLE.replace(*change)
    assert text != TABLE
    with pytest.raises(SweepError, match=message):
        sweep.liberty_setup(text, "fall", *FAST_GATE)


def test_liberty_entries_of_every_pair_in_seconds(tmp_path):
    path = tmp_path / "table.lib"
    path.write_text(TABLE)
    entries = sweep.liberty_entries(path, {FAST_GATE: (1, 1), SLOW_GATE: (1, 1)})
    assert entries[(SLOW_GATE, "fall")] == pytest.approx(-36.8652 * PS)
    assert len(entries) == 4


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        sweep.liberty_entries(tmp_path / "none.lib")


# LOADS

LOADS = """\
[igls_latp_1]
devices = "0123456789abcdef"

[igls_latp_1.tt_025C_1v80]
"rise setup of D to GATE (GATE slew 0.01 ns, D slew 0.5 ns)" = 0.0234143
"fall setup of D to GATE (GATE slew 0.01 ns, D slew 0.5 ns)" = 0.0612504
"rise setup of D to GATE (GATE slew 0.5 ns, D slew 0.01 ns)" = 0.0005
"fall setup of D to GATE (GATE slew 0.5 ns, D slew 0.01 ns)" = 0.00342157
"""


def test_loads_of_each_pair_and_edge(tmp_path):
    path = tmp_path / "loads.toml"
    path.write_text(LOADS)
    loads = sweep.liberty_loads(path)
    assert loads[(FAST_GATE, "fall")] == pytest.approx(61.2504e-15)
    assert loads[(SLOW_GATE, "rise")] == pytest.approx(0.5e-15)
    assert len(loads) == 4


@pytest.mark.parametrize("change, message", [
    (("[igls_latp_1.tt_025C_1v80]", "[igls_latp_1.ss_100C_1v60]"), "no loads"),
    (("D slew 0.01 ns)\" = 0.0005", "D slew 0.01 ns)\" = 0"), "no load for rise setup"),
    (("D slew 0.01 ns)\" = 0.0005", "D slew 0.01 ns)\" = true"), "no load for rise setup"),
    (("\"fall setup of D to GATE (GATE slew 0.01", "\"fall setup of D to GATE (GATE slew 0.02"), "no load for fall"),
    (("= 0.0612504", "= 0.06125x"), "no loads"),
])
def test_garbled_loads_fail(tmp_path, change, message):
    path = tmp_path / "loads.toml"
    text = LOADS.replace(*change)
    assert text != LOADS
    path.write_text(text)
    with pytest.raises(SweepError, match=message):
        sweep.liberty_loads(path)


def test_missing_loads_fail(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        sweep.liberty_loads(tmp_path / "none.toml")


@pytest.mark.parametrize("loads", [None, {(FAST_GATE, "rise"): 2e-15}])
def test_lanes_take_the_load_of_their_entry(loads):
    entries = {(FAST_GATE, edge): 150 * PS for edge in sweep.EDGES}
    lanes = sweep.sweeps(entries, {FAST_GATE: (1, 1)}, ("old",), loads=loads)
    found = {lane.edge: lane.load for lane in lanes}
    assert found == {"rise": 2e-15 if loads else sweep.LOAD, "fall": sweep.LOAD}


# PAIRS

@pytest.mark.parametrize("pair", [FAST_GATE, SLOW_GATE, (1.5, 1.5)])
def test_pair_of_the_index_reads(pair):
    assert sweep.check_pair(pair) == pair


@pytest.mark.parametrize("pair", [(0.5, 0.4), (0.02, 0.5), (0.5,), (0.01, 0.5, 1.5), (0.5, 0.5000001)])
def test_pair_off_the_index_fails(pair):
    with pytest.raises(SweepError, match="not a pair of the index"):
        sweep.check_pair(pair)


def test_sweep_of_a_pair_off_the_index_fails_before_ngspice(tmp_path):
    with pytest.raises(SweepError, match="not a pair of the index"):
        sweep.sweep(tmp_path / "run", pairs={(0.5, 0.4): (1, 1)})
    assert not (tmp_path / "run").exists()


def test_timeline_puts_the_reference_ramp_lead_before_gate():
    far, close = sweep.timeline(SLOW_GATE)
    gate, data = sweep.ramp(0.5), sweep.ramp(0.01)
    assert close - far + data / 2 == pytest.approx(close - gate / 2 - sweep.LEAD)
    assert close - far - data / 2 == pytest.approx(sweep.EARLIEST)


# MEASURES

LANE = Lane(FAST_GATE, "old", "rise")


def chosen(lane=LANE, places=(150, 151)):
    return {lane: [place * PS for place in places]}


def printed(values):
    return "\n".join("%s = %s" % pair for pair in values.items()) + "\n"


COMPLETE = {"g10d500_old_rise_q500_far_cross": "3.18e-09", "g10d500_old_rise_q500_far_end": "1.8",
            "g10d500_old_rise_q500_150_cross": "5.05e-09", "g10d500_old_rise_q500_150_end": "1.2e-06",
            "g10d500_old_rise_q500_151_cross": "5.03e-09", "g10d500_old_rise_q500_151_end": "1.799"}


def test_measures_are_read():
    measured = sweep.parse(printed(COMPLETE), chosen())
    assert measured["g10d500_old_rise_q500_far"] == (3.18e-9, 1.8)
    assert measured["g10d500_old_rise_q500_151"] == (5.03e-9, 1.799)


def test_label_of_a_negative_offset():
    assert sweep.label(Lane(SLOW_GATE, "new", "fall"), -37 * PS) == "g500d10_new_fall_q500_m37"
    assert sweep.label(Lane(SLOW_GATE, "new", "fall"), None) == "g500d10_new_fall_q500_far"


def test_crossing_that_ngspice_reports_as_failed_reads_as_none():
    values = {key: value for key, value in COMPLETE.items() if key != "g10d500_old_rise_q500_150_cross"}
    text = "Error: measure  g10d500_old_rise_q500_150_cross  when(WHEN) : out of interval\n" + printed(values)
    assert sweep.parse(text, chosen())["g10d500_old_rise_q500_150"] == (None, 1.2e-06)


@pytest.mark.parametrize("missing", ["g10d500_old_rise_q500_150_cross", "g10d500_old_rise_q500_151_end",
                                     "g10d500_old_rise_q500_far_end"])
def test_missing_measure_fails(missing):
    values = {key: value for key, value in COMPLETE.items() if key != missing}
    with pytest.raises(SweepError, match="no measure %s" % missing):
        sweep.parse(printed(values), chosen())


@pytest.mark.parametrize("value", ["5.03e-0x9", "nan", "inf", "failed"])
def test_garbled_measure_fails(value):
    with pytest.raises(SweepError, match="g10d500_old_rise_q500_151_cross"):
        sweep.parse(printed(dict(COMPLETE, g10d500_old_rise_q500_151_cross=value)), chosen())


def test_measure_printed_twice_fails():
    text = printed(COMPLETE) + "g10d500_old_rise_q500_151_end = 1.8\n"
    with pytest.raises(SweepError, match="printed 2 times"):
        sweep.parse(text, chosen())


@pytest.mark.parametrize("line", ["Error: measure  g10d500_old_rise_q500_151_end  find : out of interval",
                                  "Error: no such vector q",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: no convergence in transient analysis"])
def test_ngspice_trouble_fails(line):
    with pytest.raises(SweepError, match="ngspice reported"):
        sweep.parse(line + "\n" + printed(COMPLETE), chosen())


# CRITERION

def measures(delays, ends, reference=180 * PS, edge="rise", pair=FAST_GATE, places=None):
    """Crossings of the reference and of offsets 150, 151, ... ps with the given delays."""
    lane = Lane(pair, "old", edge)
    lanes = chosen(lane, places or [150 + number for number in range(len(delays))])
    far, close = sweep.timeline(pair)
    rail = VDD if edge == "rise" else 0.0
    measured = {sweep.label(lane, None): (close - far + reference, rail)}
    for offset, delay, end in zip(lanes[lane], delays, ends):
        measured[sweep.label(lane, offset)] = (None if delay is None else close - offset + delay, end)
    return lane, lanes, measured


def outcomes(lane, lanes, measured, push_out=sweep.PUSH_OUT):
    return [(round(place / PS), good, stored) for place, good, stored
            in sweep.judge(lanes, measured, lane, push_out)]


def test_push_out_limit_is_a_tenth_of_the_reference_delay():
    late = 198 * PS
    assert outcomes(*measures([late + 1e-15, late - 1e-15], [VDD, VDD])) == [(150, False, True), (151, True, True)]


def test_push_out_of_a_short_delay_is_taken_of_the_floor():
    found = outcomes(*measures([60 * PS + 1e-15, 60 * PS - 1e-15, 55.5 * PS], [VDD] * 3, reference=50 * PS))
    assert found == [(150, False, True), (151, True, True), (152, True, True)]


@pytest.mark.parametrize("edge, end, stored", [("rise", 0.9 * VDD + 1e-6, True), ("rise", 0.9 * VDD - 1e-6, False),
                                               ("fall", 0.1 * VDD - 1e-6, True), ("fall", 0.1 * VDD + 1e-6, False)])
def test_end_level_just_inside_and_outside_the_rail(edge, end, stored):
    assert outcomes(*measures([190 * PS], [end], edge=edge)) == [(150, stored, stored)]


def test_offset_without_a_crossing_fails():
    assert outcomes(*measures([None], [VDD])) == [(150, False, True)]


def test_reference_that_does_not_switch_fails():
    lane, lanes, measured = measures([190 * PS], [VDD])
    measured[sweep.label(lane, None)] = (None, 0.0)
    with pytest.raises(SweepError, match="reference transient"):
        sweep.judge(lanes, measured, lane)


def test_missing_reference_fails():
    lane, lanes, measured = measures([190 * PS], [VDD])
    del measured[sweep.label(lane, None)]
    with pytest.raises(SweepError, match="no reference measure"):
        sweep.judge(lanes, measured, lane)


# SEARCH

@pytest.mark.parametrize("places", [[147, 148, 149, 150, 151], [151, 149, 147, 150, 148], [148, 150, 147, 151, 149]])
def test_least_passing_offset_from_synthetic_numbers(places):
    passes = [place >= 149 for place in places]
    assert sweep.boundary([place * PS for place in places], passes) == (149 * PS, 148 * PS)


@pytest.mark.parametrize("passes, message", [([True, True, True], "above the boundary"),
                                             ([False, False, False], "below the boundary"),
                                             ([False, True, True], "below the boundary"),
                                             ([True, False, True], "passes again"),
                                             ([True, False, False, True], "passes again")])
def test_sweep_that_does_not_hold_one_boundary_fails(passes, message):
    # outcomes from the top offset down
    places = [(len(passes) - number) * PS for number in range(len(passes))]
    with pytest.raises(SweepError, match=message):
        sweep.boundary(places, passes)


@pytest.mark.parametrize("places, passes, message", [([1 * PS, 2 * PS], [False, True, True], "offsets against"),
                                                     ([], [], "offsets against"),
                                                     ([1 * PS, 1 * PS], [False, True], "twice")])
def test_garbled_search_input_fails(places, passes, message):
    with pytest.raises(SweepError, match=message):
        sweep.boundary(places, passes)


@pytest.mark.parametrize("delays, word, place", [([190 * PS] * 3, "under", 150), ([220 * PS] * 3, "over", 152)])
def test_summary_outside_the_sweep(delays, word, place):
    lane, lanes, measured = measures(delays, [VDD] * 3)
    with pytest.raises(SweepError, match="sweep lies %s the boundary" % ("above" if word == "under" else "below")):
        sweep.summary({(FAST_GATE, "rise"): 151 * PS}, lanes, measured)
    row = sweep.summary({(FAST_GATE, "rise"): 151 * PS}, lanes, measured, outside=True)[lane]
    assert (row["fails"], round(row["setup"] / PS)) == (word, place)
    assert sweep._setup(row) == "%s %d" % (word, place)


@pytest.mark.parametrize("places", [[150, 151, 152, 153], [153, 151, 150, 152]])
def test_summary_of_a_lane_that_stores_at_every_offset(places):
    delays = {150: 200 * PS, 151: 199 * PS, 152: 197 * PS, 153: 196 * PS}
    lane, lanes, measured = measures([delays[place] for place in places], [VDD] * 4, places=places)
    row = sweep.summary({(FAST_GATE, "rise"): 152.5 * PS}, lanes, measured)[lane]
    assert (round(row["setup"] / PS), round(row["fails"] / PS)) == (152, 151)
    assert row["lost"] is None and row["stores"] == 150 * PS


def test_summary_finds_the_capture_boundary():
    lane, lanes, measured = measures([300 * PS, 199 * PS, 197 * PS], [0.0, VDD, VDD])
    row = sweep.summary({(FAST_GATE, "rise"): 151.5 * PS}, lanes, measured)[lane]
    assert (row["setup"], row["stores"], row["lost"]) == (152 * PS, 151 * PS, 150 * PS)


def test_table_shows_a_bracket_wider_than_a_picosecond():
    lane, lanes, measured = measures([200 * PS, 199 * PS, 197 * PS], [VDD] * 3, places=[150, 152, 154])
    results = {sweep.PUSH_OUT: sweep.summary({(FAST_GATE, "rise"): 152 * PS}, lanes, measured)}
    assert "| 0.01, 0.5 | 0.5 | old | rise | 180.00 | 154 (fails at 152) | 152.000 | +2.000 | under 150 |" \
        in sweep.table(results)


# DECK

def test_offsets_are_whole_picoseconds_around_the_entry():
    places = sweep.offsets(150.708 * PS, below=2, above=3)
    assert [round(place / PS, 6) for place in places] == [149, 150, 151, 152, 153, 154]


def test_sweep_of_no_width_is_the_entry_alone():
    assert [round(place / PS, 6) for place in sweep.offsets(150.2 * PS, 0, 0, 1, 0)] == [150]


def test_offsets_are_coarse_outside_the_fine_stretch():
    places = sweep.offsets(150.708 * PS, below=8, above=9, step=4, fine=2)
    assert [round(place / PS, 6) for place in places] == [143, 147, 149, 150, 151, 152, 153, 155, 159, 160]


@pytest.mark.parametrize("below, above, step, fine", [(-1, 2, 1, 0), (2, -1, 1, 0), (2, 2, 0, 0), (2, 2, 1, -1)])
def test_offsets_that_do_not_read_fail(below, above, step, fine):
    with pytest.raises(SweepError, match="does not read"):
        sweep.offsets(150 * PS, below, above, step, fine)


def test_unknown_history_fails():
    with pytest.raises(SweepError, match="history 'older'"):
        sweep.sweeps({(FAST_GATE, "rise"): 150 * PS, (FAST_GATE, "fall"): 190 * PS},
                     {FAST_GATE: (1, 1)}, ("older",))


@pytest.mark.parametrize("history, shut", [("old", 0), ("new", 0), ("open", VDD)])
def test_gate_of_each_history(history, shut):
    points = sweep.gate_points(Lane(SLOW_GATE, history, "rise"))
    assert [level for _, level in points] == [VDD, VDD, shut, shut, VDD, VDD, 0]
    assert len(points) == 7


@pytest.mark.parametrize("history, edge, levels", [("old", "rise", [0, 0, 0, 0, VDD]),
                                                   ("new", "rise", [VDD, VDD, 0, 0, VDD]),
                                                   ("open", "fall", [VDD, VDD, VDD, VDD, 0]),
                                                   ("new", "fall", [0, 0, VDD, VDD, 0])])
def test_data_of_each_history(history, edge, levels):
    points = sweep.data_points(Lane(SLOW_GATE, history, edge), -37 * PS)
    assert [level for _, level in points] == levels
    _, close = sweep.timeline(SLOW_GATE)
    assert (points[-2][0] + points[-1][0]) / 2 == pytest.approx(close + 37 * PS)


@pytest.mark.parametrize("offset, inside", [(2.076e-9, False), (2.074e-9, True), (-2.991e-9, True),
                                            (-2.992e-9, False)])
def test_offset_just_inside_and_outside_the_timeline(offset, inside):
    lane = Lane(SLOW_GATE, "old", "rise")
    if inside:
        assert len(sweep.data_points(lane, offset)) == 5
    else:
        with pytest.raises(SweepError, match="outside the timeline"):
            sweep.data_points(lane, offset)


def test_deck_runs_one_copy_at_each_offset_of_each_lane(tmp_path):
    lanes = {Lane(FAST_GATE, "old", "rise"): [150 * PS, 151 * PS], Lane(SLOW_GATE, "new", "fall", 2e-15): [-37 * PS]}
    text = sweep.deck(lanes, tmp_path / "models.lib")
    assert text.count(" igls_latp_1\n") == 1
    assert "Xlatch d gate 0 0 vp vp q igls_latp_1" in text and "Cload q 0 5e-16" in text
    assert text.index("alter cload = 5e-16") < text.index("alter cload = 2e-15") \
        < text.index("meas tran g500d10_new_fall_q2000_m37_cross")
    assert "set num_threads=1" in text and sweep.OPTIONS in text
    assert text.count("\ntran ") == 5 and text.count("alter @vgate[pwl]") == 2
    assert text.count("alter @vd[pwl]") == 5
    assert "meas tran g500d10_new_fall_q2000_m37_cross when v(q)=0.9 fall=last" in text


def test_deck_without_a_lane_fails(tmp_path):
    with pytest.raises(SweepError, match="no lane"):
        sweep.deck({}, tmp_path / "models.lib")


@pytest.mark.parametrize("places", [[], [150 * PS, 150.2 * PS]])
def test_deck_of_empty_or_repeated_offsets_fails(tmp_path, places):
    with pytest.raises(SweepError, match="empty or repeat"):
        sweep.deck({LANE: places}, tmp_path / "models.lib")


def test_netlist_without_the_latch_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt igls_latp_2 D GATE VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(SweepError, match="no subcircuit"):
        sweep.deck(chosen(), tmp_path / "models.lib", netlist)


def test_missing_kit_fails(tmp_path):
    with pytest.raises(SweepError, match="nokit"):
        sweep.simulate(tmp_path / "run", chosen(), models=tmp_path / "nokit" / "sky130.lib.spice")


def test_missing_netlist_fails(tmp_path):
    models = tmp_path / "models.lib"
    models.write_text("* models\n")
    with pytest.raises(SweepError, match="none.spice is missing"):
        sweep.simulate(tmp_path / "run", chosen(), models=models, netlist=tmp_path / "none.spice")


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SweepError, match="ngspice is not on PATH"):
        sweep.execute(tmp_path / "run", "* empty\n.end\n")


def test_ngspice_that_stops_with_an_error_code_fails(tmp_path, monkeypatch):
    (tmp_path / "ngspice").write_text("#!/bin/sh\nexit 3\n")
    (tmp_path / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SweepError, match="stopped with code 3"):
        sweep.execute(tmp_path / "run", "* empty\n.end\n")


# AGAINST THE LIBERTY
# One ngspice run shared by the tests below. The compared history is swept over
# each pair's whole range, and the others only from the Liberty value plus the
# bound upwards.

def holding(entry):
    """Offsets from the Liberty entry plus 5 % or 2 ps, whichever is more, to ABOVE ps over it."""
    return sweep.offsets(entry + max(0.05 * abs(entry), BOUND), 0, ABOVE, COARSE, 0)


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    kit_models()
    entries = sweep.liberty_entries()
    loads = sweep.liberty_loads()
    lanes = sweep.sweeps(entries, histories=(sweep.COMPARED,), step=COARSE, loads=loads)
    others = [history for history in sweep.HISTORIES if history != sweep.COMPARED]
    for pair in sweep.PAIRS:
        for history in others:
            for edge in sweep.EDGES:
                lanes[Lane(pair, history, edge, loads[(pair, edge)])] = \
                    sweep.offsets(entries[(pair, edge)] + BOUND, 0, ABOVE, COARSE, 0)
    heavy = sweep.liberty_entries(pairs={sweep.HEAVY_PAIR: (0, 0)})[(sweep.HEAVY_PAIR, sweep.HEAVY_EDGE)]
    for load in HEAVY:
        lanes[Lane(sweep.HEAVY_PAIR, sweep.COMPARED, sweep.HEAVY_EDGE, load)] = holding(heavy)
    measured, _ = sweep.simulate(tmp_path_factory.mktemp("latch_setup_sweep"), lanes)
    compared = {lane: places for lane, places in lanes.items()
                if lane.history == sweep.COMPARED and lane.pair in sweep.PAIRS}
    return entries, lanes, measured, compared, sweep.summary(entries, compared, measured), loads, heavy


def row(swept, pair, edge):
    return swept[4][Lane(pair, sweep.COMPARED, edge, swept[5][(pair, edge)])]


@pytest.mark.parametrize("pair", sweep.PAIRS, ids=sweep.pair_name)
@pytest.mark.parametrize("edge", sweep.EDGES)
def test_sweep_agrees_with_the_liberty(swept, pair, edge):
    found = row(swept, pair, edge)
    assert found["setup"] - found["fails"] < 1.5 * PS
    assert abs(found["setup"] - found["liberty"]) <= BOUND


@pytest.mark.parametrize("pair", sweep.PAIRS, ids=sweep.pair_name)
@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_bound_rejects_swapped_entries(swept, pair, edge, other):
    # 43.1 and 43.4 ps apart at GATE 0.01 ns, 339.9 and 340.9 ps at GATE 0.5 ns in the run of 2026-12-21
    assert abs(row(swept, pair, edge)["setup"] - swept[0][(pair, other)]) > BOUND


@pytest.mark.parametrize("pair", sweep.PAIRS, ids=sweep.pair_name)
@pytest.mark.parametrize("edge", sweep.EDGES)
def test_bound_rejects_a_wrong_sign(swept, pair, edge):
    found = row(swept, pair, edge)
    assert abs(found["setup"] + found["liberty"]) > BOUND


def caught(found):
    """The whole bracket of the least passing offset lies more than the bound from the Liberty,
    or beyond the sweep, which reaches at least 12 ps either side of it."""
    if isinstance(found["fails"], str):
        return True
    return found["fails"] >= found["liberty"] + BOUND or found["setup"] < found["liberty"] - BOUND


@pytest.mark.parametrize("pair, factor", [(FAST_GATE, 0.5), (FAST_GATE, 2.0), (SLOW_GATE, 0.5), (SLOW_GATE, 2.0)],
                         ids=["g10d500-0.5", "g10d500-2.0", "g500d10-0.5", "g500d10-2.0"])
def test_bound_rejects_a_push_out_off_by_two(swept, pair, factor):
    entries, _, measured, compared = swept[:4]
    loads = swept[5]
    result = sweep.summary(entries, compared, measured, sweep.PUSH_OUT * factor, outside=True)
    assert any(caught(result[Lane(pair, sweep.COMPARED, edge, loads[(pair, edge)])]) for edge in sweep.EDGES)


@pytest.mark.parametrize("pair", sweep.PAIRS, ids=sweep.pair_name)
@pytest.mark.parametrize("history", [history for history in sweep.HISTORIES if history != sweep.COMPARED])
@pytest.mark.parametrize("edge", sweep.EDGES)
def test_liberty_covers_every_history(swept, pair, history, edge):
    lanes, measured, loads = swept[1], swept[2], swept[5]
    lane = Lane(pair, history, edge, loads[(pair, edge)])
    late = [sweep.label(lane, place) for place, good, _ in sweep.judge(lanes, measured, lane) if not good]
    assert not late


# At GATE and D 0.01 ns, with D rising, Q loaded by 2 or 5 fF: one mux2_1 input and
# its wire in rtl/igls_block.v, and a little more. The Liberty's setup must hold
# there within 5 % or 2 ps, whichever is more.
HEAVY = (2e-15, 5e-15)


@pytest.mark.parametrize("load", HEAVY, ids=["2fF", "5fF"])
def test_liberty_setup_holds_at_a_heavier_load(swept, load):
    lanes, measured = swept[1], swept[2]
    lane = Lane(sweep.HEAVY_PAIR, sweep.COMPARED, sweep.HEAVY_EDGE, load)
    late = [round(place / PS) for place, good, _ in sweep.judge(lanes, measured, lane) if not good]
    assert not late, "the setup of %.1f ps fails at %s ps with %g fF on Q" % (swept[6] / PS, late, load * 1e15)


def test_push_out_sets_the_setup_at_the_slow_gate(swept):
    for edge in sweep.EDGES:
        found = row(swept, SLOW_GATE, edge)
        assert found["stores"] < found["setup"] - 10 * PS


def test_capture_boundary_lies_under_the_setup(swept):
    for found in swept[4].values():
        assert found["stores"] <= found["setup"]
        assert found["lost"] is None or found["lost"] < found["stores"]


@pytest.mark.parametrize("pair", sweep.PAIRS, ids=sweep.pair_name)
@pytest.mark.parametrize("edge", sweep.EDGES)
def test_reference_delay_does_not_depend_on_the_history(swept, pair, edge, request):
    spread = {(FAST_GATE, "rise"): "at 8.95 fF the D to Q delay is 253.07 ps after the old history and 254.88 and "
                                   "254.70 ps after the new and open ones",
              (SLOW_GATE, "fall"): "at 61.3 fF the D to Q delay is 482.06 ps after the old history and 480.94 and "
                                   "482.11 ps after the new and open ones"}
    if (pair, edge) in spread:
        request.applymarker(pytest.mark.xfail(strict=True, reason=spread[(pair, edge)] + " in the run of 2026-12-21"))
    measured, loads = swept[2], swept[5]
    delays = [sweep.reference_delay(measured, Lane(pair, history, edge, loads[(pair, edge)]))
              for history in sweep.HISTORIES]
    assert max(delays) - min(delays) < 0.5 * PS
