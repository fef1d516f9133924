from dataclasses import dataclass

from ortools.sat.python import cp_model

from . import GeneratorError
from .solver import solve

BREAK_WEIGHT = 1000
ALIGN_WEIGHT = 50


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

    def row(self, kind):
        return self.p if kind == "pfet" else self.n

    @property
    def columns(self):
        return len(self.gates)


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


def place(circuit, intent, limits):
    """Pair p and n fingers that share a gate net and order the columns with CP-SAT.

    Fewest diffusion breaks first, then least wiring span over the signal nets.
    """
    fingers = expand(circuit, intent, limits)
    pf = [f for f in fingers if f.kind == "pfet"]
    nf = [f for f in fingers if f.kind == "nfet"]
    gate_nets = sorted({f.gate for f in fingers})
    columns = 0
    for net in gate_nets:
        columns += max(sum(f.gate == net for f in pf), sum(f.gate == net for f in nf))
    positions = range(columns)
    model = cp_model.CpModel()

    # COLUMN GATE NETS
    gate_of = {(c, g): model.NewBoolVar("g%d_%s" % (c, g)) for c in positions for g in gate_nets}
    for c in positions:
        model.AddExactlyOne(gate_of[c, g] for g in gate_nets)

    # FINGER POSITIONS
    at = {}
    for row in (pf, nf):
        for f in row:
            for c in positions:
                at[f, c] = model.NewBoolVar("at_%s_%d" % (f.label, c))
                model.AddImplication(at[f, c], gate_of[c, f.gate])
            model.AddExactlyOne(at[f, c] for c in positions)
        for c in positions:
            model.AddAtMostOne(at[f, c] for f in row)
    for c in positions:
        model.AddBoolOr([at[f, c] for f in fingers])
    flip = {f: model.NewBoolVar("flip_%s" % f.label) for f in fingers}

    # SYMMETRY: fingers of one device are interchangeable, so keep them in order
    for row in (pf, nf):
        for f in row:
            if f.index == 0:
                continue
            prev = next(g for g in row if g.device == f.device and g.index == f.index - 1)
            place_f = sum(c * at[f, c] for c in positions)
            place_prev = sum(c * at[prev, c] for c in positions)
            model.Add(place_f > place_prev)

    # NET AT EACH SIDE OF A COLUMN
    # Upper bounds only: the objective pulls sharing and alignment up, and these
    # bounds keep either true only where a finger really brings the net.
    def side_literal(f, net, side):
        unflipped, flipped = (f.drain, f.source) if side == "left" else (f.source, f.drain)
        if unflipped == net and flipped == net:
            return True
        if unflipped == net:
            return flip[f].Not()
        if flipped == net:
            return flip[f]
        return False

    side_net = {}
    for row in (pf, nf):
        kind = row[0].kind if row else "none"
        nets = sorted({f.drain for f in row} | {f.source for f in row})
        for c in positions:
            for side in ("left", "right"):
                for net in nets:
                    terms = []
                    for f in row:
                        literal = side_literal(f, net, side)
                        if literal is False:
                            continue
                        term = model.NewBoolVar("")
                        model.AddImplication(term, at[f, c])
                        if literal is not True:
                            model.AddImplication(term, literal)
                        terms.append(term)
                    bound = model.NewBoolVar("%s_%s%d_%s" % (kind, side, c, net))
                    model.Add(bound <= sum(terms)) if terms else model.Add(bound == 0)
                    side_net[kind, side, c, net] = bound

    # DIFFUSION SHARING
    shares = []
    for row in (pf, nf):
        if not row:
            continue
        kind = row[0].kind
        nets = sorted({f.drain for f in row} | {f.source for f in row})
        for c in range(columns - 1):
            share = model.NewBoolVar("share_%s_%d" % (kind, c))
            options = []
            for net in nets:
                both = model.NewBoolVar("")
                model.Add(both <= side_net[kind, "right", c, net])
                model.Add(both <= side_net[kind, "left", c + 1, net])
                options.append(both)
            model.Add(share <= sum(options))
            shares.append(share)
    breaks = len(pf) + len(nf) - sum(shares)

    # ALIGNED SIGNAL CONTACTS
    # A signal net with p and n contacts in one region joins them with one
    # straight li1 strip, which leaves the middle track free elsewhere.
    aligned = []
    common = sorted(({f.drain for f in pf} | {f.source for f in pf})
                    & ({f.drain for f in nf} | {f.source for f in nf}) - {"VPWR", "VGND"})
    for region in range(columns + 1):
        for net in common:
            flags = {}
            for kind in ("pfet", "nfet"):
                present = model.NewBoolVar("")
                sides = []
                if region > 0:
                    sides.append(side_net[kind, "right", region - 1, net])
                if region < columns:
                    sides.append(side_net[kind, "left", region, net])
                model.Add(present <= sum(sides))
                flags[kind] = present
            both = model.NewBoolVar("aligned_%d_%s" % (region, net))
            model.Add(both <= flags["pfet"])
            model.Add(both <= flags["nfet"])
            aligned.append(both)

    # WIRING SPAN
    # Measured in slots, region r at 2r and gate column c at 2c + 1, so that a
    # net's span counts the middle track it will hold.
    spans = []
    nets = {f.drain for f in fingers} | {f.source for f in fingers} | set(gate_nets)
    for net in sorted(nets - {"VPWR", "VGND"}):
        touching = [f for f in fingers if net in (f.gate, f.drain, f.source)]
        low = model.NewIntVar(0, 2 * columns, "lo_%s" % net)
        high = model.NewIntVar(0, 2 * columns, "hi_%s" % net)
        for f in touching:
            for c in positions:
                places = []
                if f.gate == net:
                    places.append((2 * c + 1, [at[f, c]]))
                for side, region in (("left", c), ("right", c + 1)):
                    literal = side_literal(f, net, side)
                    if literal is False:
                        continue
                    places.append((2 * region, [at[f, c]] + ([] if literal is True else [literal])))
                for slot, condition in places:
                    model.Add(low <= slot).OnlyEnforceIf(condition)
                    model.Add(high >= slot).OnlyEnforceIf(condition)
        spans.append(high - low)
    span = sum(spans) if spans else 0
    model.Minimize(BREAK_WEIGHT * breaks - ALIGN_WEIGHT * sum(aligned) + span)

    solver = solve(model, circuit.name, "placement")
    p_row, n_row = [None] * columns, [None] * columns
    for row, out in ((pf, p_row), (nf, n_row)):
        for f in row:
            column = next(c for c in positions if solver.Value(at[f, c]))
            out[column] = Placed(f, bool(solver.Value(flip[f])))
    gates = [next(g for g in gate_nets if solver.Value(gate_of[c, g])) for c in positions]
    return Placement(circuit.name, gates, p_row, n_row, int(solver.Value(breaks)),
                     int(solver.Value(span)) if spans else 0)
