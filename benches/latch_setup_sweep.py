"""Setup of D to the falling GATE edge of igls_latp_1, swept beside its Liberty entries.

    .venv/bin/python benches/latch_setup_sweep.py --folder /tmp/latch_setup_sweep

It prints, for each slew pair, history and D edge, the least passing offset at push-outs of 5,
10 and 20 % next to the Liberty's value, and the offset at which Q first fails to reach its new rail.
"""
import argparse
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = ROOT / "build" / "liberty" / "iglatchslice__tt_025C_1v80.lib"
NETLIST = ROOT / "build" / "extracted" / "igls_latp_1.spice"
LOADS = ROOT / "liberty" / "constraint_loads.toml"
CELL = "igls_latp_1"
SUPPLIES = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}

# CORNER
PROCESS = "tt"
TEMPERATURE = 25
VDD = 1.8
LOAD = 0.5e-15            # F on Q, the least of the delay table
OPTIONS = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"

# SLEWS
# A pair is (GATE, D), each a 20 to 80 % slew in ns.
INDEX = (0.01, 0.5, 1.5)  # both axes of the Liberty's setup tables
SLEW_SHARE = 0.6          # of the swing between the 20 and 80 % points
FAST = 50e-12             # s, whole ramp of the history steps

# CRITERION
PUSH_OUT = 0.10           # of the reference delay
STUDIED = (0.05, 0.10, 0.20)
FLOOR = 100e-12           # s, least delay that the push-out is taken of
SETTLE_SHARE = 0.10       # of vdd, from the new rail at the end

# HISTORIES
# The middle nodes of the two feedback stacks float while GATE is high, so the
# setup depends on what the latch held before it opened. In the "old" history
# GATE closes on D's old level and opens again, as in the settling of the
# characteriser's setup slot, and the Liberty is compared with it. In the "new"
# history it closes on the new level and opens on the old one, as in a hold
# slot. The "open" history starts from the operating point with GATE high.
HISTORIES = ("old", "new", "open")
COMPARED = "old"
EDGES = ("rise", "fall")

# TIMELINE
# The history steps fall 1.2, 0.9 and 0.6 ns before the end of a 1.5 ns
# settling, and the reference D ramp begins 0.1 ns after it, as in the
# characteriser's setup slot.
SHUT = 0.3e-9             # s, GATE falls in the old and new histories
SWAP = 0.6e-9             # s, D moves to the old level in the new history
OPEN = 0.9e-9             # s, GATE rises again
EARLIEST = 1.6e-9         # s, the reference D ramp begins
# Q's own edge after GATE opens again in the new history takes longer under a
# heavy load, so the reference D ramp begins STRETCH times the load over LOAD later.
STRETCH = 25e3            # s per F, 25 ns per pF
LEAD = 1e-9               # s, from the end of the reference D ramp to GATE's ramp
READ = 3e-9               # s after GATE's 50 % point, where the end level is read
TIME_STEP = 1e-11         # s
LONGEST_STEP = 1e-11      # s

# SWEEP
# Each pair's offsets run from the first number under its Liberty entry to the
# second over it, in ps. At GATE 0.01 ns the capture boundary sets the setup.
# At GATE 0.5 ns and D 0.01 ns the push-out sets it on both D edges, and the
# sweep reaches the setups at 5 and 20 % as well.
PAIRS = {(0.01, 0.5): (12, 16), (0.5, 0.01): (60, 60)}
STEP = 1                  # ps
# Offsets are whole picoseconds. Coarser steps are taken only outside FINE ps of
# the entry, and a boundary found between two of them is reported with both.
FINE = 3                  # ps

PS = 1e-12


class SweepError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Lane:
    """A history and D edge at one slew pair, run at each offset of its sweep in turn."""
    pair: tuple
    history: str
    edge: str                 # of D
    load: float = LOAD        # F on Q

    @property
    def name(self):
        return "%s_%s_%s_q%d" % (pair_name(self.pair), self.history, self.edge, round(self.load * 1e18))


def pair_name(pair):
    return "g%dd%d" % tuple(round(slew * 1000) for slew in pair)


def label(lane, offset):
    """Measure stem of a lane at an offset in s, or at its reference offset for None."""
    if offset is None:
        return lane.name + "_far"
    place = round(offset / PS)
    return "%s_%s%d" % (lane.name, "m" if place < 0 else "", abs(place))


def check_pair(pair):
    if len(pair) != 2 or any(slew not in INDEX for slew in pair):
        raise SweepError("slews %s ns are not a pair of the index %s ns"
                         % (", ".join("%g" % slew for slew in pair), ", ".join("%g" % slew for slew in INDEX)))
    return tuple(pair)


def ramp(slew):
    """Whole length in s of a straight edge whose 20 to 80 % time is slew (ns)."""
    return slew * 1e-9 / SLEW_SHARE


def timeline(pair, load=LOAD):
    """The reference offset and GATE's 50 % point, in s, for a pair and a load on Q."""
    gate, data = ramp(pair[0]), ramp(pair[1])
    far = (gate + data) / 2 + LEAD
    return far, EARLIEST + STRETCH * (load - LOAD) + far + data / 2


# LIBERTY

def _group(text, head):
    """Body of the first group whose header matches the pattern head, or None."""
    match = re.search(head + r"\s*\{", text)
    if not match:
        return None
    depth, position = 1, match.end()
    while depth:
        opening, closing = text.find("{", position), text.find("}", position)
        if closing < 0:
            raise SweepError("unbalanced braces after %s" % match[0])
        if 0 <= opening < closing:
            depth, position = depth + 1, opening + 1
        else:
            depth, position = depth - 1, closing + 1
    return text[match.end():position - 1]


def _groups(text, head):
    found, rest = [], text
    while (body := _group(rest, head)) is not None:
        found.append(body)
        rest = rest[rest.index(body) + len(body):]
    return found


def _numbers(body, name):
    match = re.search(r"\b%s\s*\(([^()]*)\)" % name, body)
    if not match:
        raise SweepError("the table has no %s" % name)
    rows = []
    for row in re.findall(r"\"([^\"]*)\"", match[1]):
        try:
            rows.append([float(value) for value in row.split(",")])
        except ValueError:
            raise SweepError("%s does not read: %r" % (name, row)) from None
    return rows


def liberty_setup(text, edge, gate_slew, data_slew):
    """The setup_falling entry of D to GATE for one D edge, in ns."""
    cell = _group(text, r"cell\s*\(\s*\"?%s\"?\s*\)" % CELL)
    pin = cell and _group(cell, r"pin\s*\(\s*\"?D\"?\s*\)")
    if pin is None:
        raise SweepError("the Liberty has no pin D of %s" % CELL)
    timings = [body for body in _groups(pin, r"timing\s*\(\s*\)")
               if re.search(r"related_pin\s*:\s*\"?GATE\"?\s*;", body)
               and re.search(r"timing_type\s*:\s*\"?setup_falling\"?\s*;", body)]
    if len(timings) != 1:
        raise SweepError("pin D of %s has %d setup_falling groups to GATE" % (CELL, len(timings)))
    table = _group(timings[0], r"%s_constraint\s*\(\s*\"?\w*\"?\s*\)" % edge)
    if table is None:
        raise SweepError("the setup of D to GATE has no %s_constraint" % edge)
    first, second, values = _numbers(table, "index_1"), _numbers(table, "index_2"), _numbers(table, "values")
    if len(first) != 1 or len(second) != 1 or len(values) != len(first[0]) \
            or any(len(row) != len(second[0]) for row in values):
        raise SweepError("the %s_constraint table's shape does not match its indices" % edge)
    try:
        row, column = first[0].index(gate_slew), second[0].index(data_slew)
    except ValueError:
        raise SweepError("the %s_constraint table has no entry at GATE %g ns, D %g ns"
                         % (edge, gate_slew, data_slew)) from None
    return values[row][column]


# DECK

def offsets(centre, below, above, step=STEP, fine=FINE):
    """Whole-picosecond offsets in s from below under to above over centre (s), 1 ps apart
    within fine of it and step apart beyond."""
    if below < 0 or above < 0 or step < 1 or fine < 0:
        raise SweepError("a sweep of %d ps under and %d ps over in steps of %d ps, 1 ps within %d ps, "
                         "does not read" % (below, above, step, fine))
    middle = round(centre / PS)
    places = set(range(middle - min(fine, below), middle + min(fine, above) + 1))
    places |= set(range(middle, middle - below - 1, -step)) | set(range(middle, middle + above + 1, step))
    places |= {middle - below, middle + above}
    return [place * PS for place in sorted(places)]


def sweeps(entries, pairs=PAIRS, histories=HISTORIES, step=STEP, fine=FINE, loads=None):
    """Offsets of every lane, from the Liberty entries {(pair, edge): s} and {pair: (below, above)},
    each at its load from {(pair, edge): F} (LOAD where none is given)."""
    found = {}
    for pair, (below, above) in pairs.items():
        for history in histories:
            if history not in HISTORIES:
                raise SweepError("history %r is not one of %s" % (history, ", ".join(HISTORIES)))
            for edge in EDGES:
                lane = Lane(check_pair(pair), history, edge, (loads or {}).get((pair, edge), LOAD))
                found[lane] = offsets(entries[(pair, edge)], below, above, step, fine)
    return found


def ports(netlist):
    match = re.search(r"(?mi)^\.subckt\s+%s\s+([^\n]*)$" % CELL, netlist)
    if not match:
        raise SweepError("the netlist holds no subcircuit %s" % CELL)
    names = match[1].split()
    if sorted(name for name in names if name not in SUPPLIES) != ["D", "GATE", "Q"]:
        raise SweepError("ports %s of %s are not D, GATE, Q and supplies" % (" ".join(names), CELL))
    return names


def _pwl(points):
    return "PWL(%s)" % " ".join("%.3fp %g" % (time / PS, level) for time, level in points)


def _vector(points):
    return "[ %s ]" % " ".join("%.3fe-12 %g" % (time / PS, level) for time, level in points)


def _edge(centre, old, new, whole):
    return [(centre - whole / 2, old), (centre + whole / 2, new)]


def _step(start, old, new):
    return [(start, old), (start + FAST, new)]


# Every history gives GATE and D the same number of points, so that one source
# of each can be altered from lane to lane. The steps that a history does not
# take stay at their level.

def gate_points(lane, vdd=VDD):
    _, close = timeline(lane.pair, lane.load)
    shut = vdd if lane.history == "open" else 0
    return [(0, vdd)] + _step(SHUT, vdd, shut) + _step(OPEN, shut, vdd) + _edge(close, vdd, 0, ramp(lane.pair[0]))


def data_points(lane, offset, vdd=VDD):
    """D's points with its 50 % point offset (s) before GATE's, or the reference offset for None."""
    far, close = timeline(lane.pair, lane.load)
    old, new = (0, vdd) if lane.edge == "rise" else (vdd, 0)
    first = new if lane.history == "new" else old
    edge = _edge(close - (far if offset is None else offset), old, new, ramp(lane.pair[1]))
    if edge[0][0] < OPEN + FAST or edge[1][0] > close + READ:
        raise SweepError("an offset of %.4g ps puts D's edge outside the timeline of %s"
                         % ((far if offset is None else offset) / PS, lane.name))
    return [(0, first)] + _step(SWAP, first, old) + edge


def measures(lane, offset, vdd=VDD):
    """The last crossing of vdd/2 towards the new level after D starts to move, and the end level."""
    far, close = timeline(lane.pair, lane.load)
    start = close - (far if offset is None else offset) - ramp(lane.pair[1]) / 2
    stem = label(lane, offset)
    return ["meas tran %s_cross when v(q)=%g %s=last from=%.3fp" % (stem, vdd / 2, lane.edge, start / PS),
            "meas tran %s_end find v(q) at=%.3fp" % (stem, (close + READ) / PS)]


def deck(chosen, models, netlist=NETLIST, vdd=VDD):
    """One copy of the latch, run once for each lane of {lane: offsets} at its reference offset
    and once at each of its offsets."""
    order = ports(Path(netlist).read_text())
    if not chosen:
        raise SweepError("no lane to sweep")
    for lane, places in chosen.items():
        stems = [label(lane, offset) for offset in places]
        if not stems or len(set(stems)) != len(stems):
            raise SweepError("the offsets of %s are empty or repeat a picosecond" % lane.name)
    first = next(iter(chosen))
    nodes = {"D": "d", "Q": "q", "GATE": "gate"}
    lines = ["* setup of D to GATE of %s, %s %g C %g V" % (CELL, PROCESS, TEMPERATURE, vdd),
             ".lib %s %s" % (models, PROCESS),
             ".temp %g" % TEMPERATURE,
             ".option seed=1 %s" % OPTIONS,
             ".include %s" % Path(netlist).resolve(),
             "Vsupply vp 0 %g" % vdd,
             "Vgate gate 0 %s" % _pwl(gate_points(first, vdd)),
             "Vd d 0 %s" % _pwl(data_points(first, None, vdd)),
             "Xlatch %s %s" % (" ".join(SUPPLIES.get(port) or nodes[port] for port in order), CELL),
             "Cload q 0 %g" % first.load,
             ".control",
             "set num_threads=1",
             "save v(q)"]
    for lane, places in chosen.items():
        _, close = timeline(lane.pair, lane.load)
        lines.append("alter cload = %g" % lane.load)
        lines.append("alter @vgate[pwl] = %s" % _vector(gate_points(lane, vdd)))
        for offset in [None] + list(places):
            lines += ["alter @vd[pwl] = %s" % _vector(data_points(lane, offset, vdd)),
                      "tran %g %.3fp 0 %g" % (TIME_STEP, (close + READ) / PS + 10, LONGEST_STEP)]
            lines += measures(lane, offset, vdd) + ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def execute(folder, text):
    """Runs sweep.sp with one thread in folder; returns ngspice's output and its CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SweepError("ngspice is not on PATH") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (folder / "sweep.log").write_text(done.stdout)
    if done.returncode:
        raise SweepError("ngspice stopped with code %d, see %s" % (done.returncode, folder / "sweep.log"))
    return done.stdout, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


# MEASURES

def _value(text, name):
    found = re.findall(r"(?m)^%s\s*=\s*(\S+)\s*$" % name, text)
    if not found:
        return None
    if len(found) > 1:
        raise SweepError("measure %s is printed %d times" % (name, len(found)))
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SweepError("measure %s has the value %r" % (name, found[0]))
    return value


def parse(text, chosen):
    """For each lane of {lane: offsets} at its reference and each offset, the last crossing of
    vdd/2 towards the new level in s, None where ngspice reports that Q makes none, and Q at
    the end in V, keyed by the measure stem."""
    failed = set(re.findall(r"(?im)^[ \t]*error: measure\s+(\S+)", text))
    others = [line.strip() for line in re.findall(r"(?im)^[ \t]*error\b.*$", text)
              if not re.match(r"(?i)\s*error: measure\s+\S+_cross\s", line)]
    for pattern in (r"(?i)timestep too small", r"(?i)no convergence", r"(?i)singular matrix"):
        others += re.findall(pattern, text)
    if others:
        raise SweepError("ngspice reported: %s" % others[0])
    found = {}
    for lane, places in chosen.items():
        for offset in [None] + list(places):
            stem = label(lane, offset)
            cross, end = _value(text, stem + "_cross"), _value(text, stem + "_end")
            if end is None:
                raise SweepError("no measure %s_end" % stem)
            if cross is None and stem + "_cross" not in failed:
                raise SweepError("no measure %s_cross" % stem)
            found[stem] = (cross, end)
    return found


# CRITERION

def settled(end, edge, vdd=VDD):
    return end > (1 - SETTLE_SHARE) * vdd if edge == "rise" else end < SETTLE_SHARE * vdd


def reference_delay(measured, lane):
    """D to Q delay in s of a lane at its reference offset, from D's 50 % point."""
    stem = label(lane, None)
    if stem not in measured:
        raise SweepError("no reference measure for %s" % lane.name)
    cross, end = measured[stem]
    far, close = timeline(lane.pair, lane.load)
    if cross is None or not settled(end, lane.edge):
        raise SweepError("the reference transient of %s, D %.4g ns early, does not switch Q" % (lane.name, far * 1e9))
    return cross - (close - far)


def judge(chosen, measured, lane, push_out=PUSH_OUT, vdd=VDD):
    """(offset, passes the setup criterion, Q ends at its new rail) for each offset of a lane."""
    delay = reference_delay(measured, lane)
    allowed = delay + push_out * max(abs(delay), FLOOR)
    _, close = timeline(lane.pair, lane.load)
    rows = []
    for offset in chosen[lane]:
        stem = label(lane, offset)
        if stem not in measured:
            raise SweepError("no measure for %s" % stem)
        cross, end = measured[stem]
        stored = settled(end, lane.edge, vdd)
        rows.append((offset, stored and cross is not None and cross - (close - offset) <= allowed, stored))
    return rows


def boundary(places, passes):
    """The least passing offset and the greatest failing one below it. The sweep must pass
    at its top, fail below, and never pass again under its first failure."""
    if len(places) != len(passes) or not places:
        raise SweepError("%d offsets against %d outcomes" % (len(places), len(passes)))
    if len(set(places)) != len(places):
        raise SweepError("an offset is given twice")
    pairs = sorted(zip(places, passes), reverse=True)
    if not pairs[0][1]:
        raise SweepError("the top offset, %.4g ps, fails; the sweep lies below the boundary" % (pairs[0][0] / PS))
    failing = next((number for number, (_, good) in enumerate(pairs) if not good), None)
    if failing is None:
        raise SweepError("every offset passes; the sweep lies above the boundary")
    again = [place for place, good in pairs[failing:] if good]
    if again:
        raise SweepError("the sweep passes again at %.4g ps under a failure at %.4g ps"
                         % (again[0] / PS, pairs[failing][0] / PS))
    return pairs[failing - 1][0], pairs[failing][0]


# RUNNING

def liberty_entries(liberty=LIBERTY, pairs=PAIRS):
    """The Liberty's setup in s at each pair and D edge."""
    for pair in pairs:
        check_pair(pair)
    if not Path(liberty).is_file():
        raise SweepError("%s is missing" % liberty)
    text = Path(liberty).read_text()
    return {(pair, edge): liberty_setup(text, edge, *pair) * 1e-9 for pair in pairs for edge in EDGES}


def liberty_loads(path=LOADS, pairs=PAIRS):
    """The load in F at which the characteriser searched each pair's setup, for each D edge, at
    the bench's corner."""
    for pair in pairs:
        check_pair(pair)
    try:
        table = tomllib.loads(Path(path).read_text())[CELL]["%s_025C_1v80" % PROCESS]
    except FileNotFoundError:
        raise SweepError("%s is missing" % path) from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SweepError("%s gives no loads of %s at tt_025C_1v80: %s" % (path, CELL, error)) from None
    found = {}
    for pair in pairs:
        for edge in EDGES:
            key = "%s setup of D to GATE (GATE slew %g ns, D slew %g ns)" % (edge, pair[0], pair[1])
            load = table.get(key)
            if isinstance(load, bool) or not isinstance(load, (int, float)) or not load > 0:
                raise SweepError("%s gives no load for %s" % (path, key))
            found[(pair, edge)] = load * 1e-12
    return found


def simulate(folder, chosen, models=None, netlist=NETLIST):
    """The measures of every lane of {lane: offsets} and ngspice's CPU seconds, from one run."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    models = Path(models or kit / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")
    for path in (models, Path(netlist)):
        if not path.is_file():
            raise SweepError("%s is missing" % path)
    output, cpu = execute(folder, deck(chosen, models, netlist))
    return parse(output, chosen), cpu


def sweep(folder, liberty=LIBERTY, models=None, netlist=NETLIST, pairs=PAIRS, histories=HISTORIES,
          step=STEP, fine=FINE, loads=LOADS, extra=None):
    """Liberty values {(pair, edge): s}, the offsets of every lane, their measures and
    ngspice's CPU seconds. Each pair and edge runs at the load of its Liberty entry, and the
    lanes of extra {lane: offsets} run with them."""
    entries = liberty_entries(liberty, pairs)
    chosen = sweeps(entries, pairs, histories, step, fine, liberty_loads(loads, pairs))
    chosen.update(extra or {})
    measured, cpu = simulate(folder, chosen, models, netlist)
    return entries, chosen, measured, cpu


# OTHER LOADS
# The Liberty's setup must hold at any load that Q drives. Its entry at GATE and
# D 0.01 ns with D rising is swept at loads off the table as well.

HEAVY_PAIR = (0.01, 0.01)
HEAVY_EDGE = "rise"
HEAVY_LOADS = (0.5e-15, 2e-15, 5e-15)       # F
HEAVY_RANGE = (48, 48)                      # ps under and over the Liberty entry


def heavy_lanes(liberty=LIBERTY, loads=HEAVY_LOADS, span=HEAVY_RANGE, step=STEP, fine=FINE):
    """The Liberty entry in s and {lane: offsets} of the entry's pair and edge at each load."""
    entry = liberty_entries(liberty, {HEAVY_PAIR: span})[(HEAVY_PAIR, HEAVY_EDGE)]
    return entry, {Lane(HEAVY_PAIR, COMPARED, HEAVY_EDGE, load): offsets(entry, *span, step, fine) for load in loads}


def summary(entries, chosen, measured, push_out=PUSH_OUT, outside=False):
    """Per lane: reference delay, least passing offset, the greatest failing offset under it,
    least storing offset, the offset where Q first misses its new rail (None where Q stores
    at every offset), and the Liberty value, in s. With outside, a lane whose sweep passes
    or fails everywhere gives its top or bottom offset with the word "over" or "under"
    instead of failing."""
    result = {}
    for lane in chosen:
        rows = judge(chosen, measured, lane, push_out)
        places = [place for place, _, _ in rows]
        passes = [good for _, good, _ in rows]
        if outside and all(passes):
            setup, fails = min(places), "under"
        elif outside and not any(passes):
            setup, fails = max(places), "over"
        else:
            setup, fails = boundary(places, passes)
        if all(stored for _, _, stored in rows):
            stores, lost = min(places), None
        else:
            stores, lost = boundary(places, [stored for _, _, stored in rows])
        result[lane] = {"delay": reference_delay(measured, lane), "setup": setup, "fails": fails,
                        "stores": stores, "lost": lost, "liberty": entries[(lane.pair, lane.edge)]}
    return result


def _setup(row):
    """The least passing offset in ps, with the width of its bracket where that is over 1 ps."""
    text = "%.0f" % (row["setup"] / PS)
    if isinstance(row["fails"], str):
        return "%s %s" % (row["fails"], text)
    if row["setup"] - row["fails"] > 1.5 * PS:
        text += " (fails at %.0f)" % (row["fails"] / PS)
    return text


def table(results):
    """Markdown rows from {push_out: summary}, with the setup at each push-out."""
    shares = list(results)
    compared = results[PUSH_OUT]
    lines = ["| GATE, D slew (ns) | Q load (fF) | history | D edge | D to Q delay (ps) | %s | Liberty setup (ps) "
             "| sweep less Liberty at %g %% (ps) | Q first misses its new rail at (ps) |"
             % (" | ".join("setup at %g %% (ps)" % (share * 100) for share in shares), PUSH_OUT * 100),
             "|---|---|---|---|---|%s---|---|---|" % ("---|" * len(shares))]
    for lane, row in compared.items():
        lines.append("| %g, %g | %g | %s | %s | %.2f | %s | %.3f | %+.3f | %s |" % (
            lane.pair[0], lane.pair[1], lane.load * 1e15, lane.history, lane.edge, row["delay"] / PS,
            " | ".join(_setup(results[share][lane]) for share in shares), row["liberty"] / PS,
            (row["setup"] - row["liberty"]) / PS,
            "under %.0f" % (row["stores"] / PS) if row["lost"] is None else "%.0f" % (row["lost"] / PS)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="/tmp/latch_setup_sweep")
    parser.add_argument("--step", type=int, default=STEP, help="ps, outside --fine of each entry")
    parser.add_argument("--fine", type=int, default=FINE, help="ps each side of the entry swept in 1 ps steps")
    parser.add_argument("--history", action="append", choices=HISTORIES, help="the default is all three")
    args = parser.parse_args(argv)
    try:
        entry, heavy = heavy_lanes(step=args.step, fine=args.fine)
        entries, chosen, measured, cpu = sweep(args.folder, histories=args.history or HISTORIES,
                                               step=args.step, fine=args.fine, extra=heavy)
        entries[(HEAVY_PAIR, HEAVY_EDGE)] = entry
        results = {share: summary(entries, chosen, measured, share, outside=True) for share in STUDIED}
    except SweepError as error:
        print("latch_setup_sweep: %s" % error, file=sys.stderr)
        return 1
    print(table(results))
    print("\n%d transients, %.1f s of ngspice CPU" % (sum(1 + len(places) for places in chosen.values()), cpu))
    return 0


if __name__ == "__main__":
    sys.exit(main())
