import numpy as np

from iglatchslice.characterise.deck import CAPACITANCE_SLEW, input_direction, name
from iglatchslice.characterise.errors import CharacteriseError
from iglatchslice.characterise.plan import SETTLE_SHARE, times

NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9


class Reader:
    """Measured values of one cell and corner, failing on any that is missing."""

    def __init__(self, values, cell, corner, vdd):
        self.values = values
        self.cell = cell
        self.corner = corner
        self.vdd = vdd

    def __call__(self, run, tag, what):
        key = name(run, tag, what)
        if key not in self.values:
            slew = " (slew %g ns)" % self.cell.slew[run] if run < len(self.cell.slew) else ""
            raise CharacteriseError("ngspice printed no value for %s%s" % (key, slew),
                                    cell=self.cell.name, corner=self.corner, step="measure")
        return self.values[key]

    def settled(self, run, tag, what, level, purpose):
        """The output at the end of a window must lie within SETTLE_SHARE of vdd from its rail."""
        value = self(run, tag, what)
        target = self.vdd * level
        if not abs(value - target) <= SETTLE_SHARE * self.vdd:
            raise CharacteriseError("%s: %s is %.4g V at the end of its window, not within %g %% of %g V "
                                    "(slew %g ns); the window is too short for this point"
                                    % (purpose, tag, value, 100 * SETTLE_SHARE, target, self.cell.slew[run]),
                                    cell=self.cell.name, corner=self.corner, step="measure")


def slowest(candidates):
    """Per table point, the delay and slew of the candidate with the largest delay.

    candidates: list of dicts with equal-shaped arrays "delay", "slew" and "energy".
    Returns one such dict and an array of the chosen candidate's position at each point.
    """
    if not candidates:
        raise CharacteriseError("no side state to choose from", step="measure")
    delays = np.stack([candidate["delay"] for candidate in candidates])
    if not np.all(np.isfinite(delays)):
        raise CharacteriseError("a side state has a delay that is not finite", step="measure")
    choice = np.argmax(delays, axis=0)
    chosen = {}
    for key in candidates[0]:
        stack = np.stack([candidate[key] for candidate in candidates])
        chosen[key] = np.take_along_axis(stack, choice[None], axis=0)[0]
    return chosen, choice


def _edge(read, instances, word, direction, cell, purpose):
    """delay, slew and internal energy tables (slew x load) of one output edge over the
    instances of one side state, one instance per load."""
    shape = (len(cell.slew), len(cell.load))
    delay, slew, energy = np.zeros(shape), np.zeros(shape), np.zeros(shape)
    for column, instance in enumerate(instances):
        for row in range(len(cell.slew)):
            tag = instance.tag
            read.settled(row, tag, word + "_end", 1 if direction == "rise" else 0, purpose)
            delay[row, column] = read(row, tag, word + "_delay") * NS
            slew[row, column] = read(row, tag, word + "_slew") * NS
            energy[row, column] = _internal(read, row, tag, word, instance.load if direction == "rise" else 0.0)
    if np.any(slew <= 0):
        raise CharacteriseError("%s: a slew is not positive" % purpose, cell=cell.name, corner=read.corner,
                                step="measure")
    return {"delay": delay, "slew": slew, "energy": energy}


def _internal(read, run, tag, word, charged_pf):
    """Energy in pJ drawn from the supply over an edge's window, less leakage and the energy
    that charging the load takes from the supply."""
    span = times(read.cell.slew[run])
    begin, finish = (span["t1"], span["t2"]) if word == "first" else (span["t2"], span["stop"])
    vdd = read.vdd
    drawn = -vdd * read(run, tag, word + "_charge")
    # the window is the state after its edge, which is the state before the other edge
    after = "second" if word == "first" else "first"
    leakage = -vdd * read(run, tag, after + "_leak") * (finish - begin)
    load = charged_pf / PF * vdd * vdd
    return (drawn - leakage - load) * PJ


def _by_arc(instances):
    groups = {}
    for instance in instances:
        if instance.purpose in ("arc", "disable"):
            arc = instance.arc
            key = (instance.purpose, arc["kind"], arc["related"])
            side = tuple(sorted(arc["side"].items()))
            groups.setdefault(key, {}).setdefault(side, []).append(instance)
    return groups


def arcs(read, instances):
    """Timing arcs of the cell's output: a list of dicts in Liberty terms."""
    cell = read.cell
    result = []
    groups = _by_arc(instances)
    for (purpose, kind, related), sides in groups.items():
        if purpose == "disable":
            continue
        if kind == "three_state":
            result += _three_state(read, related, sides, groups.get(("disable", kind, related), {}))
            continue
        first = sides[next(iter(sides))][0].edges
        if any(members[0].edges != first for members in sides.values()):
            raise CharacteriseError("%s moves the output the other way in another side state; a non-unate "
                                    "arc needs one timing group for each state, which is not written"
                                    % related, cell=cell.name, corner=read.corner, step="measure")
        edges = {}
        for (start, direction), word in zip(first, ("first", "second")):
            candidates = [_edge(read, members, word, direction, cell, "%s to %s" % (related, cell.outputs[0].name))
                          for members in sides.values()]
            edges[direction], _ = slowest(candidates)
        arc = next(iter(sides.values()))[0].arc
        result.append({"related_pin": related, "timing_type": "rising_edge" if kind == "rising_edge" else "combinational",
                       "timing_sense": arc["sense"],
                       "cell_rise": edges["rise"]["delay"], "cell_fall": edges["fall"]["delay"],
                       "rise_transition": edges["rise"]["slew"], "fall_transition": edges["fall"]["slew"],
                       "rise_power": edges["rise"]["energy"], "fall_power": edges["fall"]["energy"]})
    return result


def _three_state(read, related, sides, disables):
    """Enable and disable arcs of a three-state output, from the instances that enable to
    each level and those that disable from it."""
    cell = read.cell
    enable = {}
    power = {}
    for side, members in sides.items():
        arc = members[0].arc
        direction = "rise" if arc["value"] else "fall"
        enable[direction] = _edge(read, members, "first", direction, cell, "%s enable" % related)
        power[arc["value"]] = (enable[direction]["energy"],
                               np.array([[_internal(read, row, member.tag, "second", 0.0) for member in members]
                                         for row in range(len(cell.slew))]))
    if set(enable) != {"rise", "fall"}:
        raise CharacteriseError("%s enables the output to only one level" % related, cell=cell.name,
                                corner=read.corner, step="measure")
    disable = {}
    for side, members in disables.items():
        value = members[0].arc["value"]
        delays = np.array([read(row, members[0].tag, "first_delay") * NS for row in range(len(cell.slew))])
        # the disabled output moves only through the pull, so the delay does not depend on the load
        disable["fall" if value else "rise"] = np.repeat(delays[:, None], len(cell.load), axis=1)
    if set(disable) != {"rise", "fall"}:
        raise CharacteriseError("%s disables the output from only one level" % related, cell=cell.name,
                                corner=read.corner, step="measure")
    sense = "positive_unate" if members[0].arc["enable_on"] == "rise" else "negative_unate"
    opposite = "negative_unate" if sense == "positive_unate" else "positive_unate"
    return [{"related_pin": related, "timing_type": "three_state_enable", "timing_sense": sense,
             "cell_rise": enable["rise"]["delay"], "cell_fall": enable["fall"]["delay"],
             "rise_transition": enable["rise"]["slew"], "fall_transition": enable["fall"]["slew"],
             "power_by_value": power},
            {"related_pin": related, "timing_type": "three_state_disable", "timing_sense": opposite,
             "cell_rise": disable["rise"], "cell_fall": disable["fall"]}]


def capacitance(read, instances):
    """Rise and fall capacitance of each input pin in pF, and of a three-state output while
    it floats: charge over swing at one slew."""
    cell = read.cell
    run = CAPACITANCE_SLEW
    if run >= len(cell.slew):
        raise CharacteriseError("pin capacitance is taken at slew %d, and the index has %d"
                                % (run + 1, len(cell.slew)), cell=cell.name, corner=read.corner, step="capacitance")
    edges = {"rise": "first", "fall": "second"}
    sources = {}
    for instance in instances:
        if instance.purpose == "arc" and instance.arc["load_index"] == 0:
            # only an input that rises on one measured edge and falls on the other gives both
            directions = {input_direction(instance, start): word for start, word in (("t1", "first"), ("t2", "second"))}
            if set(directions) == {"rise", "fall"}:
                sources.setdefault(instance.arc["related"], [(instance, directions)])
    for instance in instances:
        if instance.purpose == "hidden":
            sources.setdefault(instance.pin, [(instance, edges)])

    # floating output, every state in which it floats
    for instance in instances:
        if instance.purpose == "zcap":
            sources.setdefault(instance.pin, []).append((instance, edges))

    result = {}
    for pin, copies in sources.items():
        figures = []
        for instance, words in copies:
            rise = -read(run, instance.tag, words["rise"] + "_input") / read.vdd * PF
            fall = read(run, instance.tag, words["fall"] + "_input") / read.vdd * PF
            if not (rise > 0 and fall > 0):
                state = " with %s" % instance.when if instance.purpose == "zcap" else ""
                raise CharacteriseError("pin %s draws no charge on an edge%s (%.4g and %.4g pF)"
                                        % (pin, state, rise, fall), cell=cell.name, corner=read.corner,
                                        step="capacitance")
            figures.append({"rise_capacitance": rise, "fall_capacitance": fall})
        result[pin] = larger(figures)
    pins = list(cell.inputs) + [output.name for output in cell.outputs if output.three_state]
    missing = [pin for pin in pins if pin not in result]
    if missing:
        raise CharacteriseError("no instance toggles %s" % ", ".join(missing), cell=cell.name,
                                corner=read.corner, step="capacitance")
    return result


def larger(figures):
    """Rise and fall capacitance, each the larger over the states read."""
    if not figures:
        raise CharacteriseError("no state to take a capacitance from", step="capacitance")
    return {key: max(figure[key] for figure in figures) for key in ("rise_capacitance", "fall_capacitance")}


def hidden(read, instances):
    """Input pin energy, per slew, where the pin's edges move no output."""
    cell = read.cell
    result = []
    for instance in instances:
        if instance.purpose != "hidden":
            continue
        rise, fall = [], []
        for run in range(len(cell.slew)):
            for word in ("first", "second"):
                read.settled(run, instance.tag, word + "_end", instance.initial, "%s hidden" % instance.pin)
            rise.append(_internal(read, run, instance.tag, "first", 0.0))
            fall.append(_internal(read, run, instance.tag, "second", 0.0))
        result.append({"pin": instance.pin, "when": instance.when,
                       "rise_power": np.array(rise), "fall_power": np.array(fall)})
    return result


def leakage(read, instances):
    """Leakage in nW of each state, the power of all sources at the operating point."""
    result = {}
    for instance in instances:
        readings = [(instance.rest, "leak")] if instance.rest else []
        for state, label in readings:
            power = -read.vdd * read(0, instance.tag, label)
            for pin in instance.waves:
                key = "%s_%s" % (label, pin.lower())
                power -= read(0, instance.tag, key + "_level") * read(0, instance.tag, key + "_current")
            value = power * NW
            if not value > 0:
                raise CharacteriseError("state %s leaks %.4g nW, not a positive power" % (state, value),
                                        cell=read.cell.name, corner=read.corner, step="leakage")
            result.setdefault(state, value)
    if not result:
        raise CharacteriseError("no leakage state", cell=read.cell.name, corner=read.corner, step="leakage")
    return [{"when": state, "value": value} for state, value in result.items()]
