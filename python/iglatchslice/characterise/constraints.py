import dataclasses
import hashlib
import math
import re
import tomllib
from pathlib import Path

import numpy as np

from iglatchslice.characterise import deck
from iglatchslice.characterise.errors import CharacteriseError
from iglatchslice.characterise.plan import FAST, SETTLE_SHARE, SLEW_SHARE

# CRITERION
# A constraint is the least offset at which the cell still does the right thing.
# An output that must switch crosses 50 % no later than PUSH_OUT past its
# nominal delay and ends within SETTLE_SHARE of its rail. An output that must
# stand never moves by more than GLITCH of vdd. The kit's hd Liberty states the
# same 10 % degradation (violation_delay_degrade_pct).
PUSH_OUT = 0.10
GLITCH = 0.10
# A slow data edge can move a latch's output before its own 50 % point, and
# 10 % of so short a delay would ask for more than the simulator resolves, so the
# push-out is taken of at least FLOOR.
FLOOR = 100e-12          # s

# SEARCH
# Each bracket reaches LEAD past both ramps on the side where the constrained
# edge comes first and LAG on the side where it comes last. Both ends are
# simulated and must pass and fail, then STEPS halvings leave the bracket at
# most 6.5 ns / 2**11, under 3.2 ps, wide, and under 1.2 ps where one slew is
# 0.01 ns and the other at most 0.5 ns.
LEAD = 1e-9              # s
LAG = 0.5e-9             # s
STEPS = 11

# TIMELINE
# One copy of the cell runs every search in a slot of its own, so that each time
# point evaluates one copy: the inputs are set to their starting levels, the
# cell settles for PRESET, the search's edges follow, and the output has SETTLE
# after the last of them.
PRESET = 1.5e-9          # s
# The middle nodes of a latch's feedback stacks float while it is open and keep
# what they held when it last closed, and that moves a setup or hold by up to
# 10 ps. Each setup and hold slot therefore closes the latch and opens it again
# during its settling, so that no slot inherits the state that the slot before
# it left at its own offset. A setup slot closes on the old level and a hold slot
# on the new one, which is the harder case for each.
CLOSE = 1.2e-9           # s before the end of the settling
SWAP = 0.9e-9            # s before, the data moves to its starting level
OPEN = 0.6e-9            # s before
SETUP_GAP = 0.4e-9       # s, between set-up steps of a pulse search
GUARD = 0.1e-9           # s
SETTLE = 2e-9            # s
TIME_STEP = 1e-11        # s
# With the characteriser's tight tolerances a long step is safe between edges.
# With ngspice's own, a slow data ramp let the step grow until a latch's setup
# came out at 1.70 ns where a 20 ps step gave 0.15 ns.
LONGEST_STEP = 5e-10     # s
QUANTUM = 1e-13          # s, the grid of every breakpoint
# A heavy load slows the output's own edges. At 0.16 pF and ss_100C_1v60 the
# latch's Q takes about 3.7 ns from GATE's edge to come within 10 % of vdd of its
# rail, so every wait of a slot in which the output settles is lengthened by
# STRETCH times the load.
STRETCH = 25e-9          # s per pF

NS = 1e9


@dataclasses.dataclass
class Search:
    """One table entry: the offset x of the constrained edge, found by bisection.

    setup: the constrained pin's 50 % point lies x before the related edge's (tclk).
    hold: it lies x after it.
    pulse: the pulse is x wide between its 50 % points, and its first edge is at tclk.
    levels: each pin's level from the start of the slot.
    waves: each pin's PWL points after that, as time expressions in ready (the end of the
    settling), tclk and X (the offset), with levels.
    The output either switches to level, its delay taken from anchor + sign * x, or stands
    at level from anchor + sign * x on (anchor: "tclk" or "ready").
    lead and lag: the room the slot needs before and after tclk.
    """
    kind: str                 # setup, hold, pulse
    pin: str
    related: str
    edge: str                 # of the constrained pin; for a pulse, rise is a high pulse
    position: tuple           # (related slew, constrained slew) indices, or (slew,) for a pulse
    related_slew: float       # ns
    pin_slew: float           # ns
    levels: dict
    waves: dict
    outcome: str              # switch, stand
    level: int
    anchor: str
    sign: int
    passing: float            # s, offset at the end that passes
    failing: float            # s, offset at the end that fails (a pulse's floor may pass)
    lead: float               # s
    lag: float                # s
    stored: int | None = None
    tag: str = ""
    load: float = 0.0         # pF on the output
    stretch: float = 0.0      # s added to each wait in which the output settles

    @property
    def label(self):
        slews = "%s slew %g ns" % (self.related, self.related_slew)
        if self.kind != "pulse":
            slews += ", %s slew %g ns" % (self.pin, self.pin_slew)
        extra = ", storing %d" % self.stored if self.stored is not None else ""
        return "%s %s of %s to %s (%s%s)" % (self.edge, self.kind, self.pin, self.related, slews, extra)


def ramp(slew):
    """Whole ramp in s of an edge whose 20 to 80 % time is slew (ns)."""
    return slew / NS / SLEW_SHARE


def _centred(centre, old, new, whole):
    return [("%s-%.9g" % (centre, whole / 2), old), ("%s+%.9g" % (centre, whole / 2), new)]


def _step(time, old, new):
    return [("%s" % time, old), ("%s+%.9g" % (time, FAST), new)]


def _race(kind, related, constrained):
    """Offsets at the passing and failing ends, and the slot's room before and after tclk."""
    reach = (related + constrained) / 2
    if kind == "setup":
        passing, failing = reach + LEAD, -(reach + LAG)
        lead, lag = passing + constrained / 2, max(related / 2, -failing + constrained / 2)
    else:
        passing, failing = reach + LAG, -(reach + LEAD)
        lead, lag = -failing + constrained / 2, max(related / 2, passing + constrained / 2)
    return passing, failing, lead + GUARD, lag


def _conditioned(enable, data, opened, start, condition, stretch):
    """Starting levels and settling steps of a setup or hold slot: the latch closes on condition
    and opens again with data at start."""
    closed = 1 - opened
    levels = {enable: opened, data: condition}
    waves = {enable: _step("ready-%.9g" % (CLOSE + stretch), opened, closed)
             + _step("ready-%.9g" % (OPEN + stretch), closed, opened),
             data: _step("ready-%.9g" % (SWAP + stretch), condition, start) if condition != start else []}
    return levels, waves


def _pulse(whole, stretch):
    """Offsets and room of a pulse x wide between 50 % points, after two set-up steps. The
    floor keeps the two ramps apart, since a narrower pulse never reaches the other rail."""
    passing, failing = whole + LEAD, whole + 2 * QUANTUM
    return passing, failing, 2 * SETUP_GAP + stretch + whole / 2 + GUARD, passing + whole / 2


# PLANS

def plan(cell, load=None):
    """Every search of a latch or clock gate, with load pF on the output (the least of the
    delay table unless given)."""
    load = cell.load[0] if load is None else load
    if load not in cell.load:
        raise CharacteriseError("%g pF is not a load of the delay table" % load, cell=cell.name, step="plan")
    stretch = STRETCH * load
    if cell.latch:
        searches = _latch(cell, stretch)
    elif cell.clock_gate:
        searches = _clock_gate(cell, stretch)
    else:
        raise CharacteriseError("only a latch or a clock gate has constraints", cell=cell.name, step="plan")
    for number, search in enumerate(searches):
        search.tag = "k%d" % number
        search.load, search.stretch = load, stretch
    return searches


def _pairs(cell):
    slews = cell.constraint_slew
    return [((row, column), slews[row], slews[column]) for row in range(len(slews)) for column in range(len(slews))]


def _latch(cell, stretch):
    enable, data = cell.latch["enable"], cell.latch["data_in"]
    if enable not in cell.inputs:
        raise CharacteriseError("only a latch that is open while its enable is high is planned",
                                cell=cell.name, step="plan")
    searches = []
    for position, related, constrained in _pairs(cell):
        gate_ramp, data_ramp = ramp(related), ramp(constrained)
        closing = _centred("tclk", 1, 0, gate_ramp)
        for edge, start in (("rise", 0), ("fall", 1)):
            # setup: the new level must get in, with the delay from D's edge
            passing, failing, lead, lag = _race("setup", gate_ramp, data_ramp)
            levels, waves = _conditioned(enable, data, 1, start, start, stretch)
            waves[enable] += closing
            waves[data] += _centred("tclk-X", start, 1 - start, data_ramp)
            searches.append(Search("setup", data, enable, edge, position, related, constrained,
                                   levels, waves, "switch", 1 - start, "tclk", -1,
                                   passing, failing, lead, lag))
            # hold: the stored level must stay
            passing, failing, lead, lag = _race("hold", gate_ramp, data_ramp)
            levels, waves = _conditioned(enable, data, 1, start, 1 - start, stretch)
            waves[enable] += closing
            waves[data] += _centred("tclk+X", start, 1 - start, data_ramp)
            searches.append(Search("hold", data, enable, edge, position, related, constrained,
                                   levels, waves, "stand", start, "ready", 0,
                                   passing, failing, lead, lag))
    for row, slew in enumerate(cell.constraint_slew):
        whole = ramp(slew)
        passing, failing, lead, lag = _pulse(whole, stretch)
        for stored in (1, 0):
            # closed on the other level with D already at the new one, then a high pulse
            waves = {enable: _step("ready", 1, 0) + _centred("tclk", 0, 1, whole) + _centred("tclk+X", 1, 0, whole),
                     data: _step("ready+%.9g" % SETUP_GAP, 1 - stored, stored)}
            searches.append(Search("pulse", enable, enable, "rise", (row,), slew, slew,
                                   {enable: 1, data: 1 - stored}, waves, "switch", stored, "tclk", 0,
                                   passing, failing, lead, lag, stored))
    return searches


def _clock_gate(cell, stretch):
    clock = cell.clock_gate["clock"]
    enable, test = cell.clock_gate["enable"], cell.clock_gate["test"]
    searches = []
    for pin, other in ((enable, test), (test, enable)):
        for position, related, constrained in _pairs(cell):
            clock_ramp, pin_ramp = ramp(related), ramp(constrained)
            closing = _centred("tclk", 0, 1, clock_ramp)
            for edge, start in (("rise", 0), ("fall", 1)):
                # a rising enable passes the clock's pulse, a falling one stops it
                for kind, centre in (("setup", "tclk-X"), ("hold", "tclk+X")):
                    passing, failing, lead, lag = _race(kind, clock_ramp, pin_ramp)
                    levels, waves = _conditioned(clock, pin, 0, start, start if kind == "setup" else 1 - start, stretch)
                    levels[other] = 0
                    waves[clock] += closing
                    waves[pin] += _centred(centre, start, 1 - start, pin_ramp)
                    kept = 1 - start if kind == "setup" else start
                    if kept:
                        search = Search(kind, pin, clock, edge, position, related, constrained, levels, waves,
                                        "switch", 1, "tclk", 0, passing, failing, lead, lag)
                    else:
                        search = Search(kind, pin, clock, edge, position, related, constrained, levels, waves,
                                        "stand", 0, "ready", 0, passing, failing, lead, lag)
                    searches.append(search)
    for row, slew in enumerate(cell.constraint_slew):
        whole = ramp(slew)
        passing, failing, lead, lag = _pulse(whole, stretch)
        for stored in (1, 0):
            # latched on the other level while CLK is high, then a low pulse lets the new one in
            waves = {clock: _step("ready", 0, 1) + _centred("tclk", 1, 0, whole) + _centred("tclk+X", 0, 1, whole),
                     enable: _step("ready+%.9g" % SETUP_GAP, 1 - stored, stored)}
            levels = {clock: 0, enable: 1 - stored, test: 0}
            if stored:
                search = Search("pulse", clock, clock, "fall", (row,), slew, slew, levels, waves, "switch", 1,
                                "tclk", 1, passing, failing, lead, lag, stored)
            else:
                search = Search("pulse", clock, clock, "fall", (row,), slew, slew, levels, waves, "stand", 0,
                                "tclk", 1, passing, failing, lead, lag, stored)
            searches.append(search)
    return searches


# DECK

@dataclasses.dataclass(frozen=True)
class Slot:
    start: float              # s, where the inputs move to the search's starting levels
    ready: float              # s, the end of the settling
    clock: float              # s, tclk
    end: float                # s


def slots(searches):
    """Each search's slot, one after the other, and the end of the transient."""
    found, start = [], 0.0
    for search in searches:
        ready = start + PRESET + 2 * search.stretch
        clock = ready + search.lead
        end = clock + search.lag + SETTLE + search.stretch
        found.append(Slot(start, ready, clock, end))
        start = end
    return found, start


def _time(expression, search, slot):
    """A PWL time: the slot's own times and the search's offset, rounded to QUANTUM. Times that
    are equal in exact arithmetic but reached by different sums may differ in their last bit,
    and ngspice stops on two breakpoints so close."""
    text = (expression.replace("tclk", "%.9g" % slot.clock).replace("ready", "%.9g" % slot.ready)
            .replace("X", "%s_x" % search.tag))
    return "%g*nint((%s)/%g)" % (QUANTUM, text, QUANTUM)


def waves(cell, searches, layout):
    """Each input's PWL points over every slot: a fast step to the starting level at the slot's
    start, then the search's own points."""
    points = {pin: [] for pin in cell.inputs}
    for search, slot in zip(searches, layout):
        for pin in cell.inputs:
            if pin not in search.levels:
                raise CharacteriseError("%s gives no starting level for %s" % (search.label, pin),
                                        cell=cell.name, step="plan")
            level = search.levels[pin]
            if not points[pin]:
                points[pin].append(("0", level))
            elif points[pin][-1][1] != level:
                points[pin] += [("%.9g" % slot.start, points[pin][-1][1]), ("%.9g" % (slot.start + FAST), level)]
            for time, value in search.waves.get(pin, []):
                points[pin].append((_time(time, search, slot), value))
    return points


def write(cell, corner, searches, netlist, kit_root=None):
    """The deck's text: one copy of the cell that runs every search in its own slot, a transient
    at each end of every bracket, and STEPS more that halve them."""
    models = deck.kit_models(kit_root)
    if not models.is_file():
        raise CharacteriseError("kit models %s are missing" % models, step="deck")
    if corner["process"] not in deck.PROCESSES:
        raise CharacteriseError("process %r is not one of the kit's corners" % corner["process"], step="deck")
    order = deck.ports(netlist, cell.name)
    pins = set(cell.inputs) | {output.name for output in cell.outputs}
    unknown = [port for port in order if port not in pins and port not in deck.SUPPLY_PORTS]
    missing = [pin for pin in pins if pin not in order]
    if unknown or missing:
        raise CharacteriseError("ports %s of the netlist against pins %s of the description"
                                % (" ".join(order), " ".join(sorted(pins))), step="netlist")

    vdd = corner["vdd"]
    layout, stop = slots(searches)
    output = cell.outputs[0].name.lower()
    lines = ["* constraints of %s at %s" % (cell.name, corner["name"]),
             ".lib %s %s" % (models, corner["process"]),
             ".temp %g" % corner["temp"],
             ".option seed=1 %s" % deck.OPTIONS,
             ".include %s" % Path(netlist).resolve(),
             ".param vdd=%g" % vdd]
    lines += [".param %s_x=%.9g" % (search.tag, search.passing) for search in searches]
    for search, slot in zip(searches, layout):
        lines.append("* %s %s, %.6g to %.6g ns" % (search.tag, search.label, slot.start * NS, slot.end * NS))
    lines.append("Vsupply vp 0 {vdd}")
    for pin, points in waves(cell, searches, layout).items():
        lines.append("V%s %s 0 PWL(%s)" % (pin.lower(), pin.lower(),
                                          " ".join("{%s} {%s}" % (time, "vdd" if level else "0")
                                                   for time, level in points)))
    nodes = [("0" if deck.SUPPLY_PORTS[port] == "0" else "vp") if port in deck.SUPPLY_PORTS else port.lower()
             for port in order]
    lines.append("Xcell %s %s" % (" ".join(nodes), cell.name))
    loads = {search.load for search in searches}
    if len(loads) != 1:
        raise CharacteriseError("one deck runs its searches at one load, and these ask for %s pF"
                                % ", ".join("%g" % load for load in sorted(loads)), cell=cell.name, step="deck")
    lines.append("Cload %s 0 %gp" % (output, loads.pop()))

    transient = "tran %g %.9g 0 %g" % (TIME_STEP, stop, LONGEST_STEP)
    lines += [".control", "set num_threads=1", "save %s" % output]
    for search in searches:
        lines.append("let %s_p = %.9g" % (search.tag, search.passing))
        lines.append("let %s_f = %.9g" % (search.tag, search.failing))
        lines += ["let %s_%s = -1" % (search.tag, word) for word in ("c", "d", "a", "s", "first", "second", "ok")]

    # the passing end, which also gives each switching output its nominal delay
    lines += [transient]
    for search, slot in zip(searches, layout):
        if search.outcome == "switch":
            lines += _nominal(search, slot, output, vdd)
        elif search.kind == "pulse":
            lines += _settled(search, slot, output, vdd)
        lines += _judge(search, slot, output, vdd, "%.9g" % search.passing, "first")
    lines += ["destroy all"]

    # the failing end
    lines += ["alterparam %s_x=%.9g" % (search.tag, search.failing) for search in searches]
    lines += ["reset", transient]
    for search, slot in zip(searches, layout):
        lines += _judge(search, slot, output, vdd, "%.9g" % search.failing, "second")
    lines += ["destroy all"]

    # bisection
    lines += ["repeat %d" % STEPS]
    for search in searches:
        lines += ["let %s_m = (%s_p + %s_f) / 2" % ((search.tag,) * 3), "alterparam %s_x=$&%s_m" % ((search.tag,) * 2)]
    lines += ["reset", transient]
    for search, slot in zip(searches, layout):
        tag = search.tag
        lines += _judge(search, slot, output, vdd, "%s_m" % tag, "ok")
        lines += ["let %s_p = %s_ok * %s_m + (1 - %s_ok) * %s_p" % ((tag,) * 5),
                  "let %s_f = %s_ok * %s_f + (1 - %s_ok) * %s_m" % ((tag,) * 5)]
    lines += ["destroy all", "end"]
    lines += ['echo "constraint %s $&%s_p $&%s_f $&%s_c $&%s_first $&%s_second"' % ((search.tag,) * 6)
              for search in searches]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _anchor(search, slot):
    return slot.clock if search.anchor == "tclk" else slot.ready


def _nominal(search, slot, output, vdd):
    """The output's delay at the passing end, from the reference edge's 50 % point, and the
    push-out that it allows. The output makes its one edge of the slot after the settling, and
    that edge may come before the reference's 50 % point. Where it never comes, the delay is
    taken as 0, so that the judge still measures inside the slot and parse names the search."""
    tag = search.tag
    start = _anchor(search, slot) + search.sign * search.passing
    direction = "rise" if search.level else "fall"
    return ["let %s_c = -1" % tag,
            "meas tran %s_c when v(%s)=%g %s=1 from=%.9g to=%.9g"
            % (tag, output, vdd / 2, direction, slot.ready, slot.end),
            "let %s_d = (%s_c - %.9g) * (%s_c gt 0)" % (tag, tag, start, tag),
            "let %s_a = abs(%s_d)" % (tag, tag),
            "let %s_a = %g * (%s_a + (%g - %s_a) * (%s_a lt %g))" % (tag, PUSH_OUT, tag, FLOOR, tag, tag, FLOOR)]


def _settled(search, slot, output, vdd):
    """Where an output that must stand after a pulse comes within half of GLITCH of its level,
    at the passing end. The pulse's first edge moves it there (a clock gate's GCLK follows CLK
    down), and under a heavy load it may still be on its way when the pulse ends, so its
    standing is judged from the later of the two. Half the band leaves the judge a margin
    where the output enters the band itself."""
    tag = search.tag
    if search.level:
        band, direction = (1 - GLITCH / 2) * vdd, "rise"
    else:
        band, direction = GLITCH / 2 * vdd, "fall"
    return ["meas tran %s_s when v(%s)=%g %s=1 from=%.9g to=%.9g"
            % (tag, output, band, direction, slot.ready, slot.end)]


def _judge(search, slot, output, vdd, offset, result):
    """Lines that set TAG_result to 1 where the cell does the right thing at the offset."""
    tag = search.tag
    node = "v(%s)" % output
    at = "%.9g + %d * %s" % (_anchor(search, slot), search.sign, offset)
    if search.outcome == "switch":
        if search.level:
            test = "(%s_v gt %g) and (%s_e gt %g)" % (tag, vdd / 2, tag, (1 - SETTLE_SHARE) * vdd)
        else:
            test = "(%s_v lt %g) and (%s_e lt %g)" % (tag, vdd / 2, tag, SETTLE_SHARE * vdd)
        return ["let %s_at = %s + %s_d + %s_a" % (tag, at, tag, tag),
                "meas tran %s_v find %s at=$&%s_at" % (tag, node, tag),
                "meas tran %s_e find %s at=%.9g" % (tag, node, slot.end - 1e-12),
                "let %s_%s = %s" % (tag, result, test)]
    if search.level:
        reading, test = "min", "%s_w gt %g" % (tag, (1 - GLITCH) * vdd)
    else:
        reading, test = "max", "%s_w lt %g" % (tag, GLITCH * vdd)
    lines = ["let %s_from = %s" % (tag, at)]
    if search.kind == "pulse":
        lines.append("let %s_from = %s_from + (%s_s - %s_from) * (%s_s gt %s_from)" % ((tag,) * 6))
    return lines + [
            "meas tran %s_w %s %s from=$&%s_from to=%.9g" % (tag, reading, node, tag, slot.end),
            "let %s_%s = %s" % (tag, result, test)]


# RESULTS

_LINE = re.compile(r"(?m)^constraint (k\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")
_NOMINAL = re.compile(r"(?im)^\s*error: measure\s+k\d+_c\s+when.*$")


def parse(text, searches, cell=None, corner=None, folder=None):
    """Each search's offset in s, from the printed ends of its bracket. A bracket whose ends do
    not pass and fail, a missing line and any ngspice error but a missing nominal edge fail here."""
    where = " (see %s)" % (Path(folder) / "constraints.log") if folder else ""
    deck.failures(_NOMINAL.sub("", text), where, cell, corner)
    found = {}
    for match in _LINE.finditer(text):
        if match[1] in found:
            raise CharacteriseError("ngspice printed two results for %s%s" % (match[1], where), cell=cell,
                                    corner=corner, step="constraints")
        found[match[1]] = match.groups()[1:]
    offsets = {}
    for search in searches:
        if search.tag not in found:
            raise CharacteriseError("ngspice printed no result for %s%s" % (search.label, where),
                                    cell=cell, corner=corner, step="constraints")
        try:
            values = [float(value) for value in found[search.tag]]
        except ValueError:
            values = [math.nan]
        if not all(math.isfinite(value) for value in values):
            raise CharacteriseError("the result for %s does not read: %s%s" % (search.label, " ".join(found[search.tag]), where),
                                    cell=cell, corner=corner, step="constraints")
        passing, failing, crossing, first, second = values
        if search.outcome == "switch" and not crossing > 0:
            raise CharacteriseError("%s: the output does not switch at the passing end, %.4g ns; the bracket does "
                                    "not hold the answer%s" % (search.label, search.passing * NS, where),
                                    cell=cell, corner=corner, step="constraints")
        if first != 1:
            raise CharacteriseError("%s: the passing end, %.4g ns, fails; the bracket does not hold the answer%s"
                                    % (search.label, search.passing * NS, where), cell=cell, corner=corner,
                                    step="constraints")
        if second != 0 and search.kind != "pulse":
            raise CharacteriseError("%s: the failing end, %.4g ns, passes; the bracket does not hold the answer%s"
                                    % (search.label, search.failing * NS, where), cell=cell, corner=corner,
                                    step="constraints")
        if not failing <= passing:
            raise CharacteriseError("%s: the bracket ends crossed (%.4g and %.4g ns)%s"
                                    % (search.label, failing * NS, passing * NS, where), cell=cell,
                                    corner=corner, step="constraints")
        # the printed ends keep six digits
        if passing - failing > (search.passing - search.failing) / 2 ** STEPS + 1e-5 * abs(passing) + 1e-16:
            raise CharacteriseError("%s: the bracket is still %.4g ps wide after %d halvings%s"
                                    % (search.label, (passing - failing) * 1e12, STEPS, where), cell=cell,
                                    corner=corner, step="constraints")
        offsets[search.tag] = passing
    return offsets


def run(folder, text, searches, cell, corner):
    """Runs the deck in its own folder; returns each search's offset in s and the CPU seconds."""
    folder = Path(folder)
    output, cpu = deck.execute(folder, "constraints", text, cell, corner)
    return parse(output, searches, cell, corner, folder), cpu


# TABLES

TIMING_TYPES = {("latch", "setup"): "setup_falling", ("latch", "hold"): "hold_falling",
                ("clock_gate", "setup"): "setup_rising", ("clock_gate", "hold"): "hold_rising"}


def worst(values):
    """The largest of the offsets found for one entry in several side states."""
    if not values:
        raise CharacteriseError("no offset to choose from", step="constraints")
    return max(values)


def expected(cell):
    """The (pin, related pin, timing type, edge) of every table that the cell's Liberty needs."""
    found = set()
    for search in plan(cell):
        timing = "min_pulse_width" if search.kind == "pulse" else TIMING_TYPES[(cell.kind, search.kind)]
        found.add((search.pin, search.related, timing, search.edge))
    return found


def tables(cell, searches, offsets):
    """Liberty constraint groups: setup and hold over (related slew, constrained slew), and
    pulse width over slew, in ns."""
    size = len(cell.constraint_slew)
    groups = {}
    for search in searches:
        if search.tag not in offsets:
            raise CharacteriseError("no offset for %s" % search.label, cell=cell.name, step="constraints")
        timing = "min_pulse_width" if search.kind == "pulse" else TIMING_TYPES[(cell.kind, search.kind)]
        key = (search.pin, search.related, timing)
        entries = groups.setdefault(key, {}).setdefault(search.edge, {})
        entries.setdefault(search.position, []).append(offsets[search.tag] * NS)
    result = []
    for (pin, related, timing), edges in groups.items():
        group = {"pin": pin, "related_pin": related, "timing_type": timing}
        for edge, entries in edges.items():
            shape = (size,) if timing == "min_pulse_width" else (size, size)
            values = np.full(shape, np.nan)
            for position, found in entries.items():
                values[position] = worst(found)
            if np.isnan(values).any():
                raise CharacteriseError("%s %s of %s to %s lacks entries" % (edge, timing, pin, related),
                                        cell=cell.name, step="constraints")
            group["%s_constraint" % edge] = values
        result.append(group)
    return result


# LOADS
# Each search runs at the load of the delay table at which it needs the largest
# offset. A study runs every search at every load (worst-loads) and writes the
# choice for each cell and corner, with the cell's device list, so that a resized
# cell fails until the study is run again.

def devices(netlist, name):
    """A digest of the subcircuit's devices (a transistor's model, width and length, a code
    model's name), whatever their order and names."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharacteriseError("netlist %s is missing" % netlist, cell=name, step="netlist") from None
    match = re.search(r"(?ims)^\.subckt\s+%s\s[^\n]*\n(.*?)^\.ends" % re.escape(name), text)
    if not match:
        raise CharacteriseError("%s holds no subcircuit %s" % (netlist, name), cell=name, step="netlist")
    found = []
    for line in match[1].splitlines():
        fields = line.split()
        if not fields or fields[0][0].upper() not in "XMA":
            continue
        if fields[0][0].upper() == "A":
            found.append(fields[-1])
            continue
        model = next((field for field in fields[1:] if "=" not in field and "__" in field), None)
        try:
            sizes = {key.lower(): float(value) for key, value in
                     (field.split("=", 1) for field in fields if "=" in field)}
        except ValueError:
            sizes = {}
        if model is None or "w" not in sizes or "l" not in sizes:
            raise CharacteriseError("%s: a device line does not read: %s" % (netlist, line.strip()),
                                    cell=name, step="netlist")
        found.append("%s w=%.4g l=%.4g" % (model, sizes["w"], sizes["l"]))
    if not found:
        raise CharacteriseError("%s: subcircuit %s holds no device" % (netlist, name), cell=name, step="netlist")
    return hashlib.sha256("\n".join(sorted(found)).encode()).hexdigest()[:16]


def choose(cell, runs):
    """The load of the largest offset for each search, from {load: {label: offset}} with every
    load of the delay table. An offset is known only to the width of its last bracket, so of
    the loads within that width of the largest the least is kept."""
    if sorted(runs) != sorted(cell.load):
        raise CharacteriseError("the study ran at %s pF and the delay table's loads are %s pF"
                                % (", ".join("%g" % load for load in sorted(runs)),
                                   ", ".join("%g" % load for load in cell.load)), cell=cell.name, step="loads")
    chosen = {}
    for search in plan(cell):
        found = {}
        for load in cell.load:
            if search.label not in runs[load]:
                raise CharacteriseError("the study at %g pF has no offset for %s" % (load, search.label),
                                        cell=cell.name, step="loads")
            found[load] = runs[load][search.label]
        width = (search.passing - search.failing) / 2 ** STEPS
        largest = max(found.values())
        chosen[search.label] = min(load for load, offset in found.items() if offset >= largest - width)
    return chosen


def assigned(path, cell, corner, digest):
    """{label: load} of one cell and corner from a worst-loads file. A missing or garbled file,
    another device list, and a missing, extra or unknown entry fail."""
    def fail(message):
        return CharacteriseError("constraint loads %s: %s" % (path, message), cell=cell.name, corner=corner,
                                 step="loads")

    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise fail("missing") from None
    except tomllib.TOMLDecodeError as error:
        raise fail(str(error)) from None
    entry = data.get(cell.name)
    if not isinstance(entry, dict) or not isinstance(entry.get(corner), dict):
        raise fail("no loads for %s at %s" % (cell.name, corner))
    if entry.get("devices") != digest:
        raise fail("chosen for the device list %s, and the netlist's is %s; run make constraint-loads"
                   % (entry.get("devices"), digest))
    table = entry[corner]
    labels = [search.label for search in plan(cell)]
    missing = [label for label in labels if label not in table]
    extra = sorted(set(table) - set(labels))
    if missing or extra:
        raise fail("; ".join(part for part in ("lacks %s" % ", ".join(missing) if missing else "",
                                                "has no search %s" % ", ".join(extra) if extra else "") if part))
    for label, load in table.items():
        if isinstance(load, bool) or not isinstance(load, (int, float)) or float(load) not in cell.load:
            raise fail("%r for %s is not a load of the delay table" % (load, label))
    return {label: float(load) for label, load in table.items()}


def grouped(cell, loads):
    """The searches at each load, from {label: load}, each planned at its own load."""
    groups = {}
    for load in sorted(set(loads.values())):
        groups[load] = [search for search in plan(cell, load) if loads[search.label] == load]
    return groups


def text(loads, digests, corners, generator):
    """The worst-loads file from {cell: {corner: {label: load}}} and {cell: digest}."""
    lines = ["# Generated by %s from searches at every load of each cell's delay table" % generator]
    for name, by_corner in loads.items():
        lines += ["", "[%s]" % name, 'devices = "%s"' % digests[name]]
        for corner in corners:
            lines += ["", "[%s.%s]" % (name, corner)]
            lines += ['"%s" = %.9g' % (label, load) for label, load in by_corner[corner].items()]
    return "\n".join(lines) + "\n"
