import argparse
import math
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from ortools.sat.python import cp_model

from . import GeneratorError
from .solver import CONFLICT_LIMIT, DETERMINISTIC_LIMIT, solve
from .tracks import passable, terminal_counts

BREAK_WEIGHT = 1000
ALIGN_WEIGHT = 50
ADJACENT_WEIGHT = 100
RAILS = {"VPWR", "VGND"}
KINDS = ("pfet", "nfet")


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str                # nfet or pfet
    gate: str
    drain: str
    source: str
    width: int

    @property
    def label(self):
        return "%s.%d" % (self.device, self.index)


@dataclass(frozen=True)
class Placed:
    finger: Finger
    flipped: bool            # source on the left when true

    @property
    def left(self):
        return self.finger.source if self.flipped else self.finger.drain

    @property
    def right(self):
        return self.finger.drain if self.flipped else self.finger.source


@dataclass
class Placement:
    cell: str
    gates: list              # gate net of each column, left to right
    p: list                  # Placed or None per column
    n: list
    breaks: int
    span: int
    aligned: int = 0
    counts: dict = field(default_factory=dict)    # solver effort, summed over the runs
    adjacent: int = 0        # breaks between two fingers side by side

    def row(self, kind):
        return self.p if kind == "pfet" else self.n

    @property
    def columns(self):
        return len(self.gates)

    @property
    def objective(self):
        return (BREAK_WEIGHT * self.breaks - ALIGN_WEIGHT * self.aligned
                + ADJACENT_WEIGHT * self.adjacent + self.span)


def expand(circuit, intent, limits):
    """Split devices into fingers, checking each finger against the row heights."""
    fingers = []
    for device in circuit.devices:
        count = intent.fingers.get(device.name, 1)
        width = device.width // count
        low, high = limits[device.kind]
        if not low <= width <= high:
            raise GeneratorError("%s finger W %.3f um lies outside %.3f to %.3f um for its row"
                                 % (device.name, width * 0.005, low * 0.005, high * 0.005),
                                 cell=circuit.name, step="placement")
        for index in range(count):
            fingers.append(Finger(device.name, index, device.kind, device.gate, device.drain,
                                  device.source, width))
    return fingers


def strip_bound(row):
    """Fewest diffusion strips a row of fingers can form.

    A strip is a trail in the graph with nets as nodes and fingers as edges, and a
    connected graph with k nodes of odd degree needs max(1, k / 2) trails.
    """
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    degree = defaultdict(int)
    for finger in row:
        degree[finger.drain] += 1
        degree[finger.source] += 1
        parent[root(finger.drain)] = root(finger.source)
    odd = defaultdict(int)
    for net, count in degree.items():
        odd[root(net)] += count % 2
    return sum(max(1, count // 2) for count in odd.values())


def twin_classes(fingers):
    """Fingers that can trade places, in label order.

    Fingers of one device always can. Whole devices can when they share kind, gate,
    drain and source nets (in either order), finger width and finger count.
    """
    devices = {}
    for finger in fingers:
        devices.setdefault(finger.device, []).append(finger)
    classes = {}
    for name, members in devices.items():
        first = members[0]
        key = (first.kind, first.gate, frozenset((first.drain, first.source)), first.width,
               len(members))
        classes.setdefault(key, []).append(members)
    return list(classes.values())


class _Model:
    """One CP-SAT model of the placement; breaks are fixed to a range when given."""

    def __init__(self, problem, objective, breaks=None):
        self.problem = problem
        columns = problem.columns
        positions = range(columns)
        model = self.model = cp_model.CpModel()

        # COLUMN GATE NETS
        gate_of = self.gate_of = {(c, g): model.NewBoolVar("g%d_%s" % (c, g))
                                  for c in positions for g in problem.gate_nets}
        for c in positions:
            model.AddExactlyOne(gate_of[c, g] for g in problem.gate_nets)

        # FINGER POSITIONS
        at = self.at = {}
        position = self.position = {}
        for row in problem.rows.values():
            for f in row:
                for c in positions:
                    at[f, c] = model.NewBoolVar("at_%s_%d" % (f.label, c))
                    model.AddImplication(at[f, c], gate_of[c, f.gate])
                model.AddExactlyOne(at[f, c] for c in positions)
                position[f] = model.NewIntVar(0, columns - 1, "pos_%s" % f.label)
                model.Add(position[f] == sum(c * at[f, c] for c in positions))
            for c in positions:
                model.AddAtMostOne(at[f, c] for f in row)
        for c in positions:
            model.AddBoolOr([at[f, c] for f in problem.fingers])
        flip = self.flip = {f: model.NewBoolVar("flip_%s" % f.label) for f in problem.fingers}
        for f in problem.fingers:
            if f.drain == f.source:
                model.Add(flip[f] == 0)

        # SYMMETRY
        # Twin fingers keep label order, twin devices the order of their first
        # fingers, and the mirror image is cut off by keeping the columns of the
        # rarest gate net in the left half on average.
        for members in problem.twins:
            for device in members:
                for before, after in zip(device, device[1:]):
                    model.Add(position[after] > position[before])
            for before, after in zip(members, members[1:]):
                model.Add(position[after[0]] > position[before[0]])
        # A column order from the layout intent fixes the gate nets and the mirror.
        if problem.order:
            for c, g in enumerate(problem.order):
                model.Add(gate_of[c, g] == 1)
        else:
            rare = min(problem.gate_nets, key=lambda g: (problem.gate_columns[g], g))
            fuller = max(problem.rows.values(), key=lambda row: sum(f.gate == rare for f in row))
            model.Add(2 * sum(position[f] for f in fuller if f.gate == rare)
                      <= problem.gate_columns[rare] * (columns - 1))

        # NET AT EACH SIDE OF A COLUMN
        side = self.side = {}
        for kind, row in problem.rows.items():
            for c in positions:
                for end in ("left", "right"):
                    terms = defaultdict(list)
                    for f in row:
                        for net in sorted({f.drain, f.source}):
                            terms[net].append(self._both(at[f, c], self._side_literal(f, net, end)))
                    for net, found in terms.items():
                        if len(found) == 1:
                            side[kind, end, c, net] = found[0]
                        else:
                            present = model.NewBoolVar("")
                            model.Add(present == sum(found))
                            side[kind, end, c, net] = present

        # DIFFUSION SHARING
        # Exact, so that a fixed break count is the real one. The strip bound and
        # the sharing limit of each net are redundant, and cut the search.
        shares = []
        direct = {}
        for kind, row in problem.rows.items():
            row_shares = direct[kind] = []
            per_net = defaultdict(list)
            for c in range(columns - 1):
                options = []
                for net in problem.diffusion_nets[kind]:
                    right = side.get((kind, "right", c, net))
                    left = side.get((kind, "left", c + 1, net))
                    if right is None or left is None:
                        continue
                    both = self._both(right, left)
                    options.append(both)
                    per_net[net].append(both)
                share = model.NewBoolVar("share_%s_%d" % (kind, c))
                model.Add(share == sum(options))
                row_shares.append(share)
            # a passable net shares across a column that has no finger in this row
            passing = []
            for c in range(1, columns - 1) if len(row) < columns else ():
                empty = model.NewBoolVar("empty_%s_%d" % (kind, c))
                model.Add(sum(at[f, c] for f in row) == 0).OnlyEnforceIf(empty)
                model.AddBoolOr([at[f, c] for f in row] + [empty])
                for net in problem.passable[kind]:
                    right = side.get((kind, "right", c - 1, net))
                    left = side.get((kind, "left", c + 1, net))
                    if right is None or left is None:
                        continue
                    both = self._both(self._both(right, left), empty)
                    per_net[net].append(both)
                    passing.append(both)
            for net, found in per_net.items():
                model.Add(sum(found) <= problem.degree[kind, net] // 2)
            if row:
                model.Add(len(row) - sum(row_shares) - sum(passing) >= strip_bound(row))
            shares += row_shares + passing
        self.breaks = len(problem.fingers) - sum(shares)
        if breaks:
            model.Add(self.breaks >= breaks[0])
            model.Add(self.breaks <= breaks[1])
        if objective == "breaks":
            model.Minimize(self.breaks)
            self.aligned = self.span = self.adjacent = 0
            return

        # ALIGNED SIGNAL CONTACTS
        # A signal net with p and n contacts in one region joins them with one
        # straight li1 strip, which leaves the middle track free elsewhere.
        aligned = []
        for region in range(columns + 1):
            for net in problem.common:
                both = model.NewBoolVar("aligned_%d_%s" % (region, net))
                for kind in KINDS:
                    found = [side.get((kind, "right", region - 1, net)),
                             side.get((kind, "left", region, net))]
                    model.Add(both <= sum(x for x in found if x is not None))
                aligned.append(both)
        self.aligned = sum(aligned)

        # WIRING SPAN
        # Measured in slots, region r at 2r and gate column c at 2c + 1, so that a
        # net's span counts the middle track it will hold.
        spans = []
        for net in problem.signal_nets:
            low = model.NewIntVar(0, 2 * columns, "lo_%s" % net)
            high = model.NewIntVar(0, 2 * columns, "hi_%s" % net)
            for f in problem.fingers:
                slots = []
                if f.gate == net:
                    slots.append(2 * position[f] + 1)
                if f.drain == net and f.source == net:
                    slots += [2 * position[f], 2 * position[f] + 2]
                elif f.drain == net:
                    slots.append(2 * position[f] + 2 * flip[f])
                elif f.source == net:
                    slots.append(2 * position[f] + 2 - 2 * flip[f])
                for slot in slots:
                    model.Add(low <= slot)
                    model.Add(high >= slot)
            spans.append(high - low)
        self.span = sum(spans)

        # ADJACENT BREAKS
        # A break between two fingers side by side costs two contacts and the
        # diffusion spacing, where a break at a column empty in that row costs
        # little more than the column. The term is counted only under a column
        # order from the intent: with free columns it made the folded latch of
        # tests/cases/placement run past its count limit, and with both rows
        # full every break is adjacent and the term is a constant.
        adjacent = []
        if problem.order and any(len(row) < columns for row in problem.rows.values()):
            for kind, row in problem.rows.items():
                for c in range(columns - 1):
                    both = model.NewBoolVar("adjacent_%s_%d" % (kind, c))
                    model.Add(both >= sum(at[f, c] for f in row) + sum(at[f, c + 1] for f in row)
                              - direct[kind][c] - 1)
                    adjacent.append(both)
        self.adjacent = sum(adjacent)
        model.Minimize(BREAK_WEIGHT * self.breaks - ALIGN_WEIGHT * self.aligned
                       + ADJACENT_WEIGHT * self.adjacent + self.span)

    def _side_literal(self, f, net, end):
        unflipped, flipped = (f.drain, f.source) if end == "left" else (f.source, f.drain)
        if unflipped == net and flipped == net:
            return True
        return self.flip[f] if flipped == net else self.flip[f].Not()

    def _both(self, a, b):
        if b is True:
            return a
        both = self.model.NewBoolVar("")
        self.model.AddBoolAnd([a, b]).OnlyEnforceIf(both)
        self.model.AddBoolOr([a.Not(), b.Not(), both])
        return both

    def hint(self, other, solver):
        for key, variable in self.at.items():
            self.model.AddHint(variable, solver.Value(other.at[key]))
        for key, variable in self.flip.items():
            self.model.AddHint(variable, solver.Value(other.flip[key]))

    def read(self, solver):
        columns = self.problem.columns
        rows = {kind: [None] * columns for kind in KINDS}
        for kind, row in self.problem.rows.items():
            for f in row:
                column = solver.Value(self.position[f])
                rows[kind][column] = Placed(f, bool(solver.Value(self.flip[f])))
        gates = [next(g for g in self.problem.gate_nets if solver.Value(self.gate_of[c, g]))
                 for c in range(columns)]
        return Placement(self.problem.cell, gates, rows["pfet"], rows["nfet"],
                         int(solver.Value(self.breaks)), int(solver.Value(self.span)),
                         int(solver.Value(self.aligned)),
                         adjacent=int(solver.Value(self.adjacent)))


class _Problem:

    def __init__(self, cell, fingers, ports=(), order=()):
        self.cell = cell
        self.fingers = fingers
        self.rows = {kind: [f for f in fingers if f.kind == kind] for kind in KINDS}
        self.gate_nets = sorted({f.gate for f in fingers})
        self.gate_columns = {g: max(sum(f.gate == g for f in row) for row in self.rows.values())
                             for g in self.gate_nets}
        self.columns = sum(self.gate_columns.values())
        # An order from the intent may give a gate net more columns than its
        # fullest row needs, so that its p and n fingers sit in half columns.
        self.order = list(order)
        if self.order:
            given = {g: self.order.count(g) for g in set(self.order)}
            if set(given) != set(self.gate_nets) or any(
                    given[g] < count for g, count in self.gate_columns.items()):
                raise GeneratorError("the intent's columns %s do not hold the columns that the "
                                     "fingers need (%s)"
                                     % (" ".join(self.order),
                                        ", ".join("%s %d" % item
                                                  for item in sorted(self.gate_columns.items()))),
                                     cell=cell, step="placement")
            self.gate_columns = given
            self.columns = len(self.order)
        self.degree = defaultdict(int)
        for f in fingers:
            self.degree[f.kind, f.drain] += 1
            self.degree[f.kind, f.source] += 1
        self.diffusion_nets = {kind: sorted({net for f in row for net in (f.drain, f.source)})
                               for kind, row in self.rows.items()}
        self.common = sorted(set(self.diffusion_nets["pfet"]) & set(self.diffusion_nets["nfet"])
                             - RAILS)
        self.signal_nets = sorted(({f.drain for f in fingers} | {f.source for f in fingers}
                                   | set(self.gate_nets)) - RAILS)
        self.twins = twin_classes(fingers)
        terminals = terminal_counts(fingers)
        self.passable = {kind: [net for net in self.diffusion_nets[kind]
                                if passable(net, ports, self.gate_nets, terminals)]
                         for kind in KINDS}

    def floor(self):
        """Least value alignment and span can add to the objective, at any break count."""
        aligned = sum(min(self.degree["pfet", net], self.degree["nfet", net])
                      for net in self.common)
        span = sum(2 * (count - 1) for net, count in self.gate_columns.items() if net not in RAILS)
        return span - ALIGN_WEIGHT * aligned


class _Budget:
    """The solver limits, shared by every run of one placement."""

    def __init__(self, cell, conflicts, deterministic):
        self.cell = cell
        self.conflicts = conflicts
        self.deterministic = deterministic
        self.runs = []

    def solve(self, model, name):
        used = sum(run[1] for run in self.runs)
        spent = sum(run[2] for run in self.runs)
        if used >= self.conflicts or spent >= self.deterministic:
            raise GeneratorError("a count limit was hit before optimality was proved "
                                 "(%d conflicts, %.1f deterministic units)" % (used, spent),
                                 cell=self.cell, step="placement", solver="CP-SAT")
        solver = solve(model.model, self.cell, "placement", conflicts=self.conflicts - used,
                       deterministic=self.deterministic - spent)
        self.runs.append((name, solver.num_conflicts, solver.deterministic_time))
        return solver

    def counts(self):
        return {"conflicts": sum(run[1] for run in self.runs),
                "deterministic_time": sum(run[2] for run in self.runs),
                "runs": list(self.runs)}


def place(circuit, intent, limits, conflicts=CONFLICT_LIMIT, deterministic=DETERMINISTIC_LIMIT):
    """Pair p and n fingers that share a gate net and order the columns with CP-SAT.

    The objective is BREAK_WEIGHT per diffusion break, less ALIGN_WEIGHT per aligned
    signal contact, plus the wiring span. It is minimised in runs that together prove
    the optimum: the fewest breaks, then the best placement at that count, then, only
    if a placement with more breaks could still be better, every count up to there.
    """
    problem = _Problem(circuit.name, expand(circuit, intent, limits), set(circuit.signal_ports()),
                       intent.columns)
    budget = _Budget(circuit.name, conflicts, deterministic)

    # FEWEST BREAKS
    least = round(budget.solve(_Model(problem, "breaks"), "breaks").ObjectiveValue())

    # BEST PLACEMENT AT THAT COUNT
    model = _Model(problem, "weighted", (least, least))
    solver = budget.solve(model, "weighted")

    # MORE BREAKS
    # A placement with b breaks costs at least BREAK_WEIGHT * b + floor.
    best = round(solver.ObjectiveValue())
    most = math.ceil((best - problem.floor()) / BREAK_WEIGHT) - 1
    if most > least:
        wider = _Model(problem, "weighted", (least, most))
        wider.hint(model, solver)
        solver = budget.solve(wider, "weighted, %d to %d breaks" % (least, most))
        model = wider

    placement = oriented(model.read(solver), problem.twins, mirror_ok=not problem.order)
    placement.counts = budget.counts()
    return placement


def oriented(placement, twins, mirror_ok=True):
    """The placement or its mirror image, whichever has the greater column list.

    Both are labelled afresh, twins in label order from left to right. The greater
    list is taken because it keeps the columns the committed cells had before the
    mirror was cut off in the model. With mirror_ok false (a column order from the
    intent) the placement keeps its own orientation.
    """
    def flipped(placed):
        if placed is None or placed.finger.drain == placed.finger.source:
            return placed
        return Placed(placed.finger, not placed.flipped)

    mirror = Placement(placement.cell, placement.gates[::-1],
                       [flipped(x) for x in placement.p[::-1]],
                       [flipped(x) for x in placement.n[::-1]],
                       placement.breaks, placement.span, placement.aligned,
                       adjacent=placement.adjacent)
    for candidate in (placement, mirror):
        for row in (candidate.p, candidate.n):
            relabel(row, twins)
    return max((placement, mirror), key=column_key) if mirror_ok else placement


def relabel(row, twins):
    """Give each class of twins its labels in order, keeping the net at each side."""
    for members in twins:
        labels = [f for device in members for f in device]
        names = {f.device for f in labels}
        columns = [c for c, placed in enumerate(row)
                   if placed is not None and placed.finger.device in names]
        for c, f in zip(columns, labels):
            left = row[c].left
            row[c] = Placed(f, left != f.drain if f.drain != f.source else False)


def column_key(placement):
    def part(placed):
        return ("", False) if placed is None else (placed.finger.label, placed.flipped)

    return [(gate, *part(p), *part(n))
            for gate, p, n in zip(placement.gates, placement.p, placement.n)]


def main(argv=None):
    from .intent import read_intent
    from .netlist import read_cdl
    from .rules import load_rules
    from .sketch import RowPlan
    from .template import load_template

    parser = argparse.ArgumentParser(description="Place cells and print the solver effort.")
    parser.add_argument("cdl", nargs="+", help="CDL file, with its layout intent beside it")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    root = Path(args.root)
    template = load_template(root / "spec/template.toml")
    plan = RowPlan(template, load_rules(root / "rules/sky130A.toml", kit=template.kit))
    status = 0
    print("| cell | fingers | columns | breaks | aligned | span | conflicts | deterministic units"
          " | CPU |\n|---|---|---|---|---|---|---|---|---|")
    for path in map(Path, args.cdl):
        start = time.process_time()
        try:
            circuit = read_cdl(path, template, expect=path.stem)
            intent = read_intent(path.with_suffix(".toml"), circuit)
            placement = place(circuit, intent, plan.limits)
        except GeneratorError as error:
            print("error: %s" % error, file=sys.stderr)
            status = 1
            continue
        counts = placement.counts
        print("| %s | %d | %d | %d | %d | %d | %d (%s) | %.3f (%s) | %.2f s |"
              % (placement.cell, sum(x is not None for x in placement.p + placement.n),
                 placement.columns, placement.breaks, placement.aligned, placement.span,
                 counts["conflicts"], " + ".join("%d" % run[1] for run in counts["runs"]),
                 counts["deterministic_time"],
                 " + ".join("%.3f" % run[2] for run in counts["runs"]),
                 time.process_time() - start))
    return status


if __name__ == "__main__":
    sys.exit(main())
