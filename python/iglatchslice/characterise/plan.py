import dataclasses

from iglatchslice.characterise.describe import logic, names, states, when
from iglatchslice.characterise.errors import CharacteriseError

# TIMELINE
# Set-up edges use a fixed fast ramp before T1, and every measured input edge
# starts at T1 or T2. An output must have settled within SETTLE_SHARE of its rail
# before the next edge, so HOLD bounds the slowest delay plus slew that a table
# point can have.
T1 = 2e-9                # s
FAST = 50e-12            # s, whole ramp of a set-up edge
SETUP_EDGES = (0.4e-9, 0.8e-9)
# The operating point leaves a clock gate's NAND stack node high, and a running
# clock pulls it low in every high phase, so the first CLK rise from the operating
# point is slower than every later one. The CLK arcs follow a CLK pulse between
# these times, which leaves GCLK within 1 % of vdd of ground at T1 under 0.3 pF.
PRECONDITION = (0.4e-9, 0.6e-9)
SETTLE = 10e-9           # s
SLEW_SHARE = 0.6         # of the swing between the 20 % and 80 % points
SETTLE_SHARE = 0.1       # of vdd


def ramp(slew):
    """Whole ramp in s of a straight input edge whose 20 to 80 % time is slew (ns)."""
    return slew * 1e-9 / SLEW_SHARE


def hold(slew):
    return SETTLE + 2 * ramp(slew)


def times(slew):
    """Start of the two measured edges, the middle of each half, and the end, in s."""
    length = hold(slew)
    return {"t1": T1, "t2": T1 + length, "half": length / 2, "stop": T1 + 2 * length}


@dataclasses.dataclass
class Instance:
    """One copy of the cell in the deck, with its own inputs, supply and load.

    waves: pin -> PWL points (time expression in the deck's parameters, level 0 or 1).
    edges: the output's measured edges, as (start key "t1" or "t2", direction "rise" or "fall"),
    empty where the output must not move.
    """
    tag: str
    purpose: str                      # arc, disable, hidden, leakage, zcap
    waves: dict
    load: float = 0.0                 # pF on the output
    initial: int | None = None        # output level set before the run
    arc: dict | None = None
    edges: tuple = ()
    pin: str | None = None            # the toggled pin of hidden, and of capacitance
    when: str | None = None
    rest: str | None = None           # its state at the operating point, where leakage is read


# WAVES

def constant(level):
    return [("0", level)]


def toggle(start=0):
    """Measured edges at t1 and t2, starting at a level."""
    other = 1 - start
    return [("0", start), ("t1", start), ("t1+ramp", other), ("t2", other), ("t2+ramp", start)]


def preconditioned():
    """A clock's measured edges at t1 and t2, starting low, after a pulse at PRECONDITION."""
    high, low = ("%.4gn" % (time * 1e9) for time in PRECONDITION)
    return [("0", 0), (high, 0), (high + "+fast", 1), (low, 1), (low + "+fast", 0)] + toggle(0)[1:]


def stepped(levels):
    """Set-up steps at the fixed set-up times, from levels[0], then held."""
    points = [("0", levels[0])]
    level = levels[0]
    for time, new in zip(SETUP_EDGES, levels[1:]):
        if new != level:
            points += [("%.4gn" % (time * 1e9), level), ("%.4gn+fast" % (time * 1e9), new)]
            level = new
    return points


# PLANS PER KIND

def plan(cell):
    """Every instance that the cell's deck holds."""
    if cell.kind == "latch":
        instances = _latch(cell)
    elif cell.kind == "clock_gate":
        instances = _clock_gate(cell)
    else:
        instances = _combinational(cell)
    for number, instance in enumerate(instances):
        instance.tag = "i%d" % number
    return instances


def _arc_instances(cell, arc, waves, edges, initial=None):
    return [Instance("", "arc", dict(waves), load, initial, dict(arc, load_index=index), edges)
            for index, load in enumerate(cell.load)]


def _combinational(cell):
    output = cell.outputs[0]
    instances = []
    for related in cell.inputs:
        others = [pin for pin in cell.inputs if pin != related]
        for side in states(others):
            low = logic(cell, dict(side, **{related: 0}))
            high = logic(cell, dict(side, **{related: 1}))
            if low is None and high is None or low == high:
                continue
            waves = {pin: constant(level) for pin, level in side.items()}
            if low is None or high is None:
                # enabled at t1 from the other rail, disabled at t2
                value = high if low is None else low
                enable_on = "rise" if low is None else "fall"
                waves[related] = toggle(0 if enable_on == "rise" else 1)
                arc = {"kind": "three_state", "related": related, "side": side, "value": value,
                       "enable_on": enable_on}
                instances += _arc_instances(cell, arc, waves, (("t1", "rise" if value else "fall"),), 1 - value)
                waves = dict(waves, **{related: toggle(1 if enable_on == "rise" else 0)})
                instances.append(Instance("", "disable", waves, 0.0, value, dict(arc, pull=1 - value),
                                          (("t1", "fall" if value else "rise"),)))
                continue
            waves[related] = toggle(0)
            sense = "positive_unate" if high == 1 else "negative_unate"
            first = "rise" if high == 1 else "fall"
            second = "fall" if first == "rise" else "rise"
            instances += _arc_instances(cell, {"kind": "combinational", "related": related, "side": side,
                                               "sense": sense}, waves, (("t1", first), ("t2", second)))
    for pin in cell.inputs:
        instances += _hidden(cell, pin)
    instances += _leakage_combinational(cell)
    if output.three_state:
        instances += _zcap(cell)
    return instances


def _hidden(cell, pin):
    """Toggles of pin that move no output, in the first such state; none where every toggle does."""
    others = [other for other in cell.inputs if other != pin]
    for side in states(others):
        low = logic(cell, dict(side, **{pin: 0}))
        high = logic(cell, dict(side, **{pin: 1}))
        if low == high:
            waves = {other: constant(level) for other, level in side.items()}
            waves[pin] = toggle(0)
            if low is None:
                # a floating output is held low, as another driver holds a bus
                waves[cell.outputs[0].name] = constant(0)
                return [Instance("", "hidden", waves, 0.0, 0, pin=pin, when=when(side) or None)]
            return [Instance("", "hidden", waves, cell.load[0], low, pin=pin, when=when(side) or None)]
    return []


def _leakage_combinational(cell):
    instances = []
    output = cell.outputs[0]
    for values in states(list(cell.inputs)):
        value = logic(cell, values)
        condition = when(values)
        waves = {pin: constant(level) for pin, level in values.items()}
        if value is None:
            # A floating output would sit where coupling left it, past a rail, so it is held
            # at the level that the data input drove, as another driver holds a bus.
            enable = [pin for pin in cell.inputs if pin in names(output.three_state)]
            driven = dict(values, **{pin: 1 - values[pin] for pin in enable})
            if logic(cell, driven) is None:
                raise CharacteriseError("no enabling level for the leakage state %s" % condition,
                                        cell=cell.name, step="plan")
            waves[output.name] = constant(logic(cell, driven))
        instances.append(Instance("", "leakage", waves, 0.0 if value is None else cell.load[0], when=condition,
                                  rest=condition))
    return instances


def _zcap(cell):
    """The output toggled in every state in which it floats. The data input decides which
    pass device conducts, and so which inner node loads the pin."""
    output = cell.outputs[0]
    instances = []
    for values in states(list(cell.inputs)):
        if logic(cell, values) is None:
            waves = {pin: constant(level) for pin, level in values.items()}
            waves[output.name] = toggle(0)
            instances.append(Instance("", "zcap", waves, 0.0, pin=output.name, when=when(values)))
    if not instances:
        raise CharacteriseError("the three-state output never floats", cell=cell.name, step="plan")
    return instances


def _latch(cell):
    enable = cell.latch["enable"]
    data = cell.latch["data_in"]
    instances = []

    # D to Q while transparent
    waves = {enable: constant(1), data: toggle(0)}
    instances += _arc_instances(cell, {"kind": "combinational", "related": data, "side": {enable: 1},
                                       "sense": "positive_unate"}, waves, (("t1", "rise"), ("t2", "fall")))

    # GATE to Q: opens on a stored 0 with D high at t1, and on a stored 1 with D low at t2
    waves = {enable: [("0", 1), ("0.4n", 1), ("0.4n+fast", 0), ("t1", 0), ("t1+ramp", 1),
                      ("t1+half", 1), ("t1+half+fast", 0), ("t2", 0), ("t2+ramp", 1)],
             data: [("0", 0), ("0.8n", 0), ("0.8n+fast", 1), ("t1+half+1n", 1), ("t1+half+1n+fast", 0)]}
    instances += _arc_instances(cell, {"kind": "rising_edge", "related": enable, "side": {},
                                       "sense": "non_unate"}, waves, (("t1", "rise"), ("t2", "fall")))

    # hidden: D while closed on a stored 0, GATE while D and Q are 1
    waves = {enable: stepped([1, 0]), data: toggle(0)}
    instances.append(Instance("", "hidden", waves, cell.load[0], 0, pin=data, when="!%s" % enable))
    # opened first, so that the closed latch holds 1 and not what the operating point chose
    waves = {enable: [("0", 1), ("0.4n", 1), ("0.4n+fast", 0)] + toggle(0)[1:], data: constant(1)}
    instances.append(Instance("", "hidden", waves, cell.load[0], 1, pin=enable,
                              when="%s&%s" % (data, cell.outputs[0].name)))

    # Leakage is taken at the operating point, where the latch is open. A closed latch has
    # nodes between off devices whose level the operating point does not settle.
    output = cell.outputs[0].name
    for instance in instances:
        if not (instance.arc and instance.arc["load_index"]):
            start = {pin: points[0][1] for pin, points in instance.waves.items()}
            instance.rest = when({data: start[data], enable: start[enable], output: start[data]})
    return instances


def _clock_gate(cell):
    clock = cell.clock_gate["clock"]
    enable = cell.clock_gate["enable"]
    test = cell.clock_gate["test"]
    output = cell.outputs[0].name
    instances = []

    # CLK to GCLK in each enabling state, latched while CLK is low, on a running clock
    for side in states([enable, test]):
        if not (side[enable] or side[test]):
            continue
        waves = {pin: constant(level) for pin, level in side.items()}
        waves[clock] = preconditioned()
        instances += _arc_instances(cell, {"kind": "combinational", "related": clock, "side": side,
                                           "sense": "positive_unate"}, waves, (("t1", "rise"), ("t2", "fall")))

    # hidden: CLK while gated off, each enable input while CLK is low and the other is low
    waves = {enable: constant(0), test: constant(0), clock: toggle(0)}
    instances.append(Instance("", "hidden", waves, cell.load[0], 0, pin=clock,
                              when="!%s&!%s" % (enable, test)))
    for pin, other in ((enable, test), (test, enable)):
        waves = {clock: constant(0), other: constant(0), pin: toggle(0)}
        instances.append(Instance("", "hidden", waves, cell.load[0], 0, pin=pin,
                                  when="!%s&!%s" % (clock, other)))

    # leakage at the operating point, where CLK is low and the latch open, as in the latch
    for instance in instances:
        if not (instance.arc and instance.arc["load_index"]):
            start = {pin: points[0][1] for pin, points in instance.waves.items()}
            instance.rest = when({clock: start[clock], enable: start[enable], test: start[test], output: 0})
    return instances
