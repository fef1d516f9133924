from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import GeneratorError
from .solver import solve

SUPPLY = {"pfet": "VPWR", "nfet": "VGND"}


# Slot keys along x: region r at 4r, gate column c at 4c + 2, and the two
# ends of a broken region at 4r - 1 and 4r + 1.
def region_key(region):
    return 4 * region


def gate_key(column):
    return 4 * column + 2


@dataclass
class Piece:
    """One diffusion source/drain piece of a row, with its contact strip."""
    kind: str                # pfet or nfet
    region: int
    key: int
    net: str
    contact: bool
    left_gate: int = -1      # column of the gate on its left, or -1 at a diffusion end
    right_gate: int = -1
    to_middle: bool = False  # the li1 strip runs into the middle track


@dataclass
class PolyGroup:
    net: str
    first: int               # first and last gate column
    last: int
    pad: int = 0             # slot key of its polycont


@dataclass
class Routing:
    cell: str
    pieces: list
    groups: list
    segments: dict = field(default_factory=dict)    # net: (low key, high key) on the middle track
    crossings: dict = field(default_factory=dict)   # key: net whose p and n strips join there


def diffusion_pieces(placement, ports):
    """Split each row into source/drain pieces and decide which need a contact."""
    pieces = []
    for kind in ("pfet", "nfet"):
        row = placement.row(kind)
        for region in range(placement.columns + 1):
            left = row[region - 1] if region > 0 else None
            right = row[region] if region < placement.columns else None
            if left and right and left.right == right.left:
                pieces.append(Piece(kind, region, region_key(region), left.right, False,
                                    region - 1, region))
                continue
            if left:
                key = region_key(region) - (1 if right else 0)
                pieces.append(Piece(kind, region, key, left.right, False, region - 1, -1))
            if right:
                key = region_key(region) + (1 if left else 0)
                pieces.append(Piece(kind, region, key, right.left, False, -1, region))
    uses = {}
    for piece in pieces:
        uses[piece.net] = uses.get(piece.net, 0) + 1
    gate_nets = set(placement.gates)
    for piece in pieces:
        piece.contact = (piece.net == SUPPLY[piece.kind] or piece.net in ports
                         or piece.net in gate_nets or uses[piece.net] > 1
                         or piece.left_gate < 0 or piece.right_gate < 0)
        if piece.net in SUPPLY.values() and piece.net != SUPPLY[piece.kind]:
            raise GeneratorError("%s diffusion carries %s, which has no rail in its row"
                                 % (piece.kind, piece.net), cell=placement.cell, step="tracks")
    return pieces


def poly_groups(placement):
    groups = []
    for column, net in enumerate(placement.gates):
        if groups and groups[-1].net == net and groups[-1].last == column - 1:
            groups[-1].last = column
        else:
            groups.append(PolyGroup(net, column, column))
    return groups


def assign(placement, ports):
    """Put each signal net's joins and each polycont on the middle li1 track with CP-SAT."""
    pieces = diffusion_pieces(placement, ports)
    groups = poly_groups(placement)
    routing = Routing(placement.cell, pieces, groups)

    # TERMINALS
    terminals = {}
    for piece in pieces:
        if piece.contact and piece.net not in SUPPLY.values():
            terminals.setdefault(piece.net, {}).setdefault(piece.key, []).append(piece)
    for key_map in terminals.values():
        for key, at_key in key_map.items():
            kinds = {piece.kind for piece in at_key}
            if kinds == {"pfet", "nfet"}:
                routing.crossings[key] = at_key[0].net
                for piece in at_key:
                    piece.to_middle = True

    model = cp_model.CpModel()
    top = region_key(placement.columns) + 1
    intervals = {}

    # POLYCONT PADS
    pad_var = {}
    for index, group in enumerate(groups):
        choices = [gate_key(c) for c in range(group.first, group.last + 1)]
        choices += [region_key(r) for r in range(group.first, group.last + 2)]
        pad = model.NewIntVarFromDomain(cp_model.Domain.FromValues(sorted(choices)),
                                        "pad_%d_%s" % (index, group.net))
        pad_var[index] = pad
        # a pad cannot sit over a strip of another net that reaches the middle
        for piece in pieces:
            if piece.net != group.net and piece.key in choices and piece.net not in SUPPLY.values():
                if piece.key in routing.crossings:
                    model.Add(pad != piece.key)

    # NET SPANS ON THE MIDDLE TRACK
    nets = sorted(set(terminals) | {group.net for group in groups})
    for net in nets:
        keys = sorted(terminals.get(net, {}))
        pads = [pad_var[i] for i, group in enumerate(groups) if group.net == net]
        count = len(keys) + len(pads)
        low = model.NewIntVar(-1, top, "lo_%s" % net)
        high = model.NewIntVar(-1, top, "hi_%s" % net)
        if count >= 2:
            model.AddMinEquality(low, [model.NewConstant(k) for k in keys] + pads)
            model.AddMaxEquality(high, [model.NewConstant(k) for k in keys] + pads)
        elif pads:
            model.Add(low == pads[0])
            model.Add(high == pads[0])
        else:
            key = keys[0]
            if key in routing.crossings:
                model.Add(low == key)
                model.Add(high == key)
            else:
                continue             # one strip in its own row: nothing on the middle track
        intervals[net] = (low, high, count >= 2)

    # ONE NET AT A TIME ON THE TRACK
    names = sorted(intervals)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            a_low, a_high, _ = intervals[a]
            b_low, b_high, _ = intervals[b]
            before = model.NewBoolVar("%s_before_%s" % (a, b))
            model.Add(a_high < b_low).OnlyEnforceIf(before)
            model.Add(b_high < a_low).OnlyEnforceIf(before.Not())
    for key, net in routing.crossings.items():
        for other in names:
            if other != net:
                low, high, _ = intervals[other]
                inside = model.NewBoolVar("")
                model.Add(high < key).OnlyEnforceIf(inside)
                model.Add(low > key).OnlyEnforceIf(inside.Not())

    # SHORTEST TRACK USE
    # A pad on a gate column widens the cell more than one between gates.
    on_gate = []
    for index, group in enumerate(groups):
        flag = model.NewBoolVar("")
        gates = [gate_key(c) for c in range(group.first, group.last + 1)]
        model.AddAllowedAssignments([pad_var[index]], [[k] for k in gates]).OnlyEnforceIf(flag)
        model.AddForbiddenAssignments([pad_var[index]], [[k] for k in gates]).OnlyEnforceIf(flag.Not())
        on_gate.append(flag)
    model.Minimize(4 * sum(high - low for low, high, _ in intervals.values()) + sum(on_gate))
    try:
        solver = solve(model, placement.cell, "tracks")
    except GeneratorError as error:
        if "infeasible" in str(error):
            raise GeneratorError("the middle li1 track cannot hold every join and polycont; "
                                 "this cell needs met1 routing, which the generator does not "
                                 "draw yet", cell=placement.cell, step="tracks",
                                 solver="CP-SAT") from None
        raise

    for index, group in enumerate(groups):
        group.pad = solver.Value(pad_var[index])
    for net, (low, high, joined) in intervals.items():
        if joined:
            routing.segments[net] = (solver.Value(low), solver.Value(high))
    for piece in pieces:
        if piece.net in routing.segments:
            piece.to_middle = piece.contact
    return routing
