from dataclasses import dataclass, field, replace

from ortools.sat.python import cp_model

from . import GeneratorError
from .solver import Infeasible, solve

SUPPLY = {"pfet": "VPWR", "nfet": "VGND"}
CROWDING_WEIGHT = 20         # per pair of boxes that compaction must spread in x
APART_WEIGHT = 40            # per pair of boxes of two nets that the intent keeps apart
FLAT_PAD_WEIGHT = 20         # per flat li1 pad, which is 0.16 um wider than a tall one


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
    span: tuple = ()         # first and last slot key, for a piece that passes a column

    @property
    def keys(self):
        return self.span or (self.key, self.key)


@dataclass
class PolyGroup:
    net: str
    first: int               # first and last gate column
    last: int
    pad: int = 0             # slot key of its polycont
    tall: bool = True        # li1 pad overlaps the polycont in y rather than in x
    height: str = "middle"   # polycont row, a name of RowPlan.pads


@dataclass
class Routing:
    cell: str
    pieces: list
    groups: list
    trunks: dict = field(default_factory=dict)      # net: (Level, low key, high key)
    crossings: dict = field(default_factory=dict)   # key: net whose p and n strips join there
    straps: dict = field(default_factory=dict)      # pin: (strap, y, "pad" or "strip", key)
    counts: dict = field(default_factory=dict)      # solver figures for the build report

    def level(self, net):
        return self.trunks[net][0] if net in self.trunks else None


def passable(net, ports, gate_nets, terminals):
    """A net that may pass under a column whose gate is in the other row only:
    no rail, pin or gate, and no terminal but the two fingers either side."""
    return (net not in SUPPLY.values() and net not in ports and net not in gate_nets
            and terminals.get(net, 0) == 2)


def terminal_counts(fingers):
    counts = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            counts[net] = counts.get(net, 0) + 1
    return counts


def diffusion_pieces(placement, ports):
    """Split each row into source/drain pieces and decide which need a contact.

    Where a row has no finger in a column and the fingers either side meet on a
    passable net, one uncontacted piece runs under that column, whose poly
    stops in the polycont row.
    """
    pieces = []
    gate_nets = set(placement.gates)
    terminals = terminal_counts(placed.finger for placed in placement.p + placement.n
                                if placed is not None)
    for kind in ("pfet", "nfet"):
        row = placement.row(kind)
        passed = set()
        for column in range(1, placement.columns - 1):
            left, right = row[column - 1], row[column + 1]
            if (row[column] is None and left and right and left.right == right.left
                    and passable(left.right, ports, gate_nets, terminals)):
                pieces.append(Piece(kind, column, gate_key(column), left.right, False,
                                    column - 1, column + 1,
                                    span=(region_key(column), region_key(column + 1))))
                passed.update((column, column + 1))
        for region in range(placement.columns + 1):
            if region in passed:
                continue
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


def _gap(a, b):
    return max(a[0], b[0]) - min(a[1], b[1])


def _cover(box, target):
    return min(box[0], target[0]), max(box[1], target[1])


def device_extents(placement, pieces, plan):
    """Top of the n and bottom of the p diffusion at each slot key, gates and
    shoulders included, and the same for the gates alone."""
    n_top, p_bottom, gate_top, gate_bottom = {}, {}, {}, {}
    for column in range(placement.columns):
        key = gate_key(column)
        if placement.n[column]:
            top = plan.ndiff_bottom + placement.n[column].finger.width
            n_top[key] = gate_top[key] = top
        if placement.p[column]:
            bottom = plan.pdiff_top - placement.p[column].finger.width
            p_bottom[key] = gate_bottom[key] = bottom
    for piece in pieces:
        low, high = plan.diffusion_box(piece, placement.row(piece.kind), max)
        for key in range(piece.keys[0], piece.keys[1] + 1):
            if piece.kind == "nfet":
                n_top[key] = max(n_top.get(key, high), high)
            else:
                p_bottom[key] = min(p_bottom.get(key, low), low)
    return n_top, p_bottom, gate_top, gate_bottom


def pad_options(placement, groups, pieces, plan, rows):
    """Each group's legal (key, row name) pairs: the row must clear the
    devices at every key that its poly bar crosses."""
    n_top, p_bottom, _, _ = device_extents(placement, pieces, plan)
    options = {}
    for index, group in enumerate(groups):
        choices = [gate_key(c) for c in range(group.first, group.last + 1)]
        choices += [region_key(r) for r in range(group.first, group.last + 2)]
        found = []
        for key in choices:
            span = range(min(key, gate_key(group.first)), max(key, gate_key(group.last)) + 1)
            for row in rows:
                if all(row.fits(n_top.get(k, -1), p_bottom.get(k, plan.height)) for k in span):
                    found.append((key, row.name))
        options[index] = found
    return options


def staggers(placement, ports, plan):
    """Whether any pad of the placement may leave the middle row."""
    rows = list(plan.pads.values())
    options = pad_options(placement, poly_groups(placement), diffusion_pieces(placement, ports),
                          plan, rows)
    return any(name != "middle" for found in options.values() for _, name in found)


class _Model:
    """CP-SAT model of the routing levels, with the shapes that each choice puts at each key."""

    def __init__(self, placement):
        self.model = cp_model.CpModel()
        self.cell = placement.cell
        # layer: key: [(net, box, literal)]; "cut" holds contacts and vias, which
        # must not stack whatever their nets
        self.shapes = {"locali": {}, "metal1": {}, "viali": {}, "cut": {}}
        # poly, npc and notch (psdm cut back) hold the pad shapes of rows off the middle

    def both(self, *literals):
        literals = [x for x in literals if x is not True]
        if not literals:
            return True
        if len(literals) == 1:
            return literals[0]
        flag = self.model.NewBoolVar("")
        self.model.AddBoolAnd(literals).OnlyEnforceIf(flag)
        self.model.AddBoolOr([x.Not() for x in literals] + [flag])
        return flag

    def add(self, layer, key, net, box, literal=True):
        self.shapes.setdefault(layer, {}).setdefault(key, []).append((net, box, literal))

    def crowding(self, spacing, reach=2):
        """Pairs of boxes of two nets a slot or two apart that compaction must space in x."""
        pairs = []
        for layer, keys in self.shapes.items():
            if layer == "cut":
                continue
            for key, items in keys.items():
                for other in range(key + 1, key + reach + 1):
                    for net_a, box_a, lit_a in items:
                        for net_b, box_b, lit_b in keys.get(other, []):
                            if net_a == net_b or _gap(box_a, box_b) >= spacing[layer]:
                                continue
                            if lit_a is True and lit_b is True:
                                continue
                            pairs.append(self.both(lit_a, lit_b))
        return pairs

    def near(self, net_a, net_b, reach, within):
        """Boxes of two given nets in one slot or a few slots apart, closer than within in y."""
        pairs = []
        for layer in ("locali", "metal1"):
            keys = self.shapes[layer]
            for key, items in keys.items():
                for other in range(key - reach, key + reach + 1):
                    for net_1, box_1, lit_1 in items:
                        if net_1 != net_a:
                            continue
                        for net_2, box_2, lit_2 in keys.get(other, []):
                            if net_2 != net_b or _gap(box_1, box_2) >= within:
                                continue
                            if lit_1 is True and lit_2 is True:
                                continue
                            pairs.append(self.both(lit_1, lit_2))
        return pairs

    def forbid_conflicts(self, spacing):
        for layer, keys in self.shapes.items():
            for key, items in keys.items():
                for i, (net_a, box_a, lit_a) in enumerate(items):
                    for net_b, box_b, lit_b in items[i + 1:]:
                        # vias of one net are still separate cuts
                        same = net_a == net_b and (layer not in ("viali", "cut")
                                                   or box_a == box_b)
                        if same or _gap(box_a, box_b) >= spacing[layer]:
                            continue
                        literals = [x.Not() for x in (lit_a, lit_b) if x is not True]
                        if not literals:
                            raise GeneratorError(
                                "%s of %s and %s meet at slot %d whatever the routing"
                                % (layer, net_a, net_b, key), cell=self.cell, step="tracks")
                        self.model.AddBoolOr(literals)


def routings(placement, ports, plan, straps=None, count=1, on_met1=(), apart=(),
             distinct_levels=False, levels_of=None, pad_rows=("middle",), explain=False):
    """Give each net with two or more terminals one trunk on a routing level, with CP-SAT.

    The levels are the middle li1 track and the free met1 tracks of the template.
    Every choice puts li1 and met1 boxes at slot keys, and boxes of two nets at
    one key must keep their spacing in y, because compaction only spreads
    different keys. Pins with a strap get an access via on the strap's track.
    Returns up to count routings, cheapest first, each differing from the
    ones before in a pad, a pad's shape or a level, or with distinct_levels in
    the level of some net. levels_of fixes the level of each net it names. Nets
    in on_met1 take a met1 level, and each pair in apart pays for its boxes in
    neighbouring slots. pad_rows names the polycont rows a pad may take; with
    the middle row alone the model is the one of a single row.
    """
    straps = straps or {}
    pieces = diffusion_pieces(placement, ports)
    groups = poly_groups(placement)
    crossings = {}
    levels = plan.levels
    middle = plan.polycont
    top = region_key(placement.columns) + 1
    keys = range(top + 1)
    m = _Model(placement)
    model = m.model

    # STRIP TERMINALS
    strips = {}
    for piece in pieces:
        if piece.contact and piece.net not in SUPPLY.values():
            strips.setdefault(piece.net, {}).setdefault(piece.key, []).append(piece)
    bases = {}
    for net, by_key in strips.items():
        for key, at_key in by_key.items():
            boxes = [plan.strip_base(piece, placement.row(piece.kind)) for piece in at_key]
            box = (min(b[0] for b in boxes), max(b[1] for b in boxes))
            if {piece.kind for piece in at_key} == {"pfet", "nfet"}:
                crossings[key] = net
            bases[net, key] = box

    # POLYCONT PADS
    for name in pad_rows:
        if name not in plan.pads:
            raise GeneratorError("polycont row %s is not in the template" % name,
                                 cell=placement.cell, step="tracks")
    rows = [plan.pads[name] for name in pad_rows]
    several = len(rows) > 1
    options = pad_options(placement, groups, pieces, plan, rows)
    pad_at, placed = {}, {}
    for index, group in enumerate(groups):
        if not options[index]:
            raise GeneratorError("no polycont row clears the devices of %s (columns %d to %d)"
                                 % (group.net, group.first, group.last),
                                 cell=placement.cell, step="tracks")
        for key, name in options[index]:
            label = "pad_%d_%d" % (index, key) + ("" if name == "middle" else "_" + name)
            pad_at[index, key, name] = model.NewBoolVar(label)
        literals = [pad_at[index, key, name] for key, name in options[index]]
        if explain:
            placed[index] = model.NewBoolVar("placed_%d" % index)
            model.Add(sum(literals) == 1).OnlyEnforceIf(placed[index])
            model.Add(sum(literals) == 0).OnlyEnforceIf(placed[index].Not())
        else:
            model.AddExactlyOne(literals)
    pad_key = {}
    for index, group in enumerate(groups):
        chosen = sorted((k, name) for (i, k, name) in pad_at if i == index)
        choices = sorted({k for k, _ in chosen} | ({0} if explain else set()))
        pad_key[index] = model.NewIntVarFromDomain(cp_model.Domain.FromValues(choices),
                                                   "padkey_%d" % index)
        model.Add(pad_key[index] == sum(k * pad_at[index, k, name] for k, name in chosen))

    # TRUNKS
    nets = sorted(set(strips) | {group.net for group in groups})
    level_of, low_of, high_of = {}, {}, {}
    for net in nets:
        fixed = sorted(strips.get(net, {}))
        pads = [pad_key[i] for i, group in enumerate(groups) if group.net == net]
        # one terminal needs no trunk, unless a met2 strap reaches it: then a
        # met1 stub over it holds the via1 patch
        if len(fixed) + len(pads) < 2 and net not in on_met1:
            continue
        choice = {level.name: model.NewBoolVar("%s_on_%s" % (net, level.name))
                  for level in levels}
        model.AddExactlyOne(choice.values())
        low = model.NewIntVar(0, top, "lo_%s" % net)
        high = model.NewIntVar(0, top, "hi_%s" % net)
        terms = [model.NewConstant(k) for k in fixed] + pads
        model.AddMinEquality(low, terms)
        model.AddMaxEquality(high, terms)
        level_of[net], low_of[net], high_of[net] = choice, low, high

    # pins that a met2 strap reaches need met1 for its via1 patch
    for net in on_met1:
        if net not in level_of:
            raise GeneratorError("pin %s has no terminal for its met2 access" % net,
                                 cell=placement.cell, step="tracks")
        for level in levels:
            if level.layer != "metal1":
                model.Add(level_of[net][level.name] == 0)

    covers = {}
    for net, choice in level_of.items():
        for key in keys:
            after = model.NewBoolVar("")
            model.Add(low_of[net] <= key).OnlyEnforceIf(after)
            model.Add(low_of[net] > key).OnlyEnforceIf(after.Not())
            before = model.NewBoolVar("")
            model.Add(high_of[net] >= key).OnlyEnforceIf(before)
            model.Add(high_of[net] < key).OnlyEnforceIf(before.Not())
            for level in levels:
                flag = m.both(choice[level.name], after, before)
                covers[net, level.name, key] = flag
                m.add(level.layer, key, net, plan.track_box(level), flag)

    def reach(net, key, base, literal, polycont=None):
        """Boxes of a terminal for each level its net may take."""
        if net not in level_of:
            return
        for level in levels:
            chosen = m.both(literal, level_of[net][level.name])
            if level.layer == "locali":
                m.add("locali", key, net, _cover(base, middle), chosen)
                continue
            via, pad = plan.via_box(level.y)
            if polycont is not None and _gap(via, polycont) < 0:
                # a via over the polycont would stack two contacts
                if several or explain:
                    model.AddBoolOr([literal.Not(), level_of[net][level.name].Not()])
                else:
                    model.Add(level_of[net][level.name] == 0)
                continue
            m.add("locali", key, net, _cover(base, via), chosen)
            m.add("viali", key, net, via, chosen)
            m.add("cut", key, net, via, chosen)
            m.add("metal1", key, net, pad, chosen)

    for piece in pieces:
        if piece.contact and piece.net == SUPPLY[piece.kind]:
            low, high = plan.strip_base(piece, placement.row(piece.kind))
            box = (min(low, 0), high) if piece.kind == "nfet" else (low, max(high, plan.height))
            m.add("locali", piece.key, piece.net, box)
    for piece in pieces:
        if piece.contact:
            for cut in plan.piece_contacts(piece, placement.row(piece.kind))[1]:
                m.add("cut", piece.key, piece.net, cut)
    for (net, key), base in bases.items():
        m.add("locali", key, net, base)
        reach(net, key, base, True)
    # A tall li1 pad is narrow but reaches strips of wide devices in y; a
    # flat one keeps clear of them in y and is wider.
    tall = {index: model.NewBoolVar("tall_%d" % index) for index in range(len(groups))}
    for (index, key, name), literal in pad_at.items():
        net, row = groups[index].net, plan.pads[name]
        for shape, flag in ((plan.pad_li(row), tall[index]), (row.polycont, tall[index].Not())):
            chosen = m.both(literal, flag)
            m.add("locali", key, net, shape, chosen)
            reach(net, key, shape, chosen, polycont=row.polycont)

    # PADS OFF THE MIDDLE ROW
    # Their poly, npc bump and psdm notch meet those of other pads, and the
    # polycont, bump and notch meet devices at the neighbouring keys.
    beside = []
    if several:
        n_top, p_bottom, gate_top, gate_bottom = device_extents(placement, pieces, plan)
        for (index, key, name), literal in pad_at.items():
            net, row = groups[index].net, plan.pads[name]
            m.add("poly", key, net, plan.pad_poly(row), literal)
            if row.bump:
                m.add("npc", key, net, row.bump, literal)
            if row.notch:
                m.add("notch", key, net, row.notch, literal)
            for other in (key - 2, key - 1, key + 1, key + 2):
                if plan.pad_meets_devices(row, n_top.get(other), p_bottom.get(other),
                                          gate_top.get(other), gate_bottom.get(other)):
                    beside.append(literal)

    # STRAP ACCESS
    chosen_strap = {}
    for pin, strap in sorted(straps.items()):
        if strap not in plan.straps:
            raise GeneratorError("pin %s names strap %s, which has no reserved met1 track"
                                 % (pin, strap), cell=placement.cell, step="tracks")
        via, pad = plan.via_box(plan.straps[strap])
        options = [(("strip", key), True, bases[pin, key]) for key in strips.get(pin, {})]
        options += [(("pad", key), literal, plan.pad_li(plan.pads[name]))
                    for (index, key, name), literal in pad_at.items()
                    if groups[index].net == pin and _gap(via, plan.pads[name].polycont) >= 0]
        if not options:
            raise GeneratorError("pin %s has no terminal for its %s access" % (pin, strap),
                                 cell=placement.cell, step="tracks")
        flags = []
        for (what, key), literal, base in options:
            flag = model.NewBoolVar("strap_%s_%s_%d" % (pin, what, key))
            if literal is not True:
                model.AddImplication(flag, literal)
            m.add("locali", key, pin, _cover(base, via), flag)
            m.add("viali", key, pin, via, flag)
            m.add("cut", key, pin, via, flag)
            m.add("metal1", key, pin, pad, flag)
            flags.append(((what, key), flag))
        model.AddExactlyOne(flag for _, flag in flags)
        chosen_strap[pin] = (strap, plan.straps[strap], flags)

    spacing = {"locali": plan.li_space, "metal1": plan.met1_space, "viali": plan.via_space,
               "cut": 0}
    if several:
        spacing.update(poly=plan.poly_space, npc=plan.npc_space, notch=plan.psdm_width)
    m.forbid_conflicts(spacing)
    crowded = m.crowding(spacing) + beside
    coupled = [pair for a, b in apart for pair in m.near(a, b, 2, 2 * plan.li_space)]

    # COST
    # Span on li1 and met1 alike; a met1 trunk adds its vias, and a pad on a
    # gate column widens the cell more than one between gates.
    cost = []
    for net, choice in level_of.items():
        cost.append(4 * (high_of[net] - low_of[net]))
        for level in levels:
            if level.layer == "metal1":
                cost.append(6 * choice[level.name])
    for (index, key, name), literal in pad_at.items():
        if key % 4 == 2:
            cost.append(literal)
    cost.append(CROWDING_WEIGHT * sum(crowded))
    cost.append(FLAT_PAD_WEIGHT * sum(x.Not() for x in tall.values()))
    cost.append(APART_WEIGHT * sum(coupled))
    # ties go to tall pads, then to the rightmost, so that a rebuild picks the same layout
    ties = (top + 1) * sum(x.Not() for x in tall.values()) - sum(pad_key.values())
    model.Minimize(2 * (top + 1) * (len(groups) + 1) * sum(cost) + ties)
    for net, name in (levels_of or {}).items():
        if net in level_of:
            model.Add(level_of[net][name] == 1)
    found = []
    level_decisions = [x for choice in level_of.values() for x in choice.values()]
    decisions = level_decisions if distinct_levels else (
        list(pad_at.values()) + list(tall.values()) + level_decisions)
    if explain:
        names = {literal: "%s (columns %d to %d)" % (groups[index].net, groups[index].first,
                                                      groups[index].last)
                 for index, literal in placed.items()}
        solve(model, placement.cell, "tracks", assumptions=names)
        return []
    for _ in range(count):
        try:
            solver = solve(model, placement.cell, "tracks")
        except Infeasible:
            if found:
                break        # every routing of this placement is listed
            message = ("the li1 track and the free met1 tracks cannot hold every join, "
                       "polycont and strap access of this placement")
            try:
                routings(placement, ports, plan, straps, on_met1=on_met1, apart=apart,
                         levels_of=levels_of, pad_rows=pad_rows, explain=True)
            except Infeasible as error:
                if error.core:
                    message += ("; no routing holds the pad of %s" % error.core[0]
                                if len(error.core) == 1 else
                                "; no routing holds the pads of %s together" % ", ".join(error.core))
            raise Infeasible(message, cell=placement.cell, step="tracks",
                             solver="CP-SAT") from None
        routing = Routing(placement.cell, pieces, [replace(g) for g in groups],
                          crossings=dict(crossings))
        for index, group in enumerate(routing.groups):
            group.pad = solver.Value(pad_key[index])
            group.tall = bool(solver.Value(tall[index]))
            group.height = next(name for (i, _, name), literal in pad_at.items()
                                if i == index and solver.Value(literal))
        for net, choice in level_of.items():
            level = next(lv for lv in levels if solver.Value(choice[lv.name]))
            routing.trunks[net] = (level, solver.Value(low_of[net]), solver.Value(high_of[net]))
        for pin, (strap, y, flags) in chosen_strap.items():
            (what, key), _ = next(item for item in flags if solver.Value(item[1]))
            routing.straps[pin] = (strap, y, what, key)
        routing.counts = {"conflicts": solver.num_conflicts, "time": solver.deterministic_time,
                          "cost": solver.ObjectiveValue()}
        found.append(routing)
        # the next solve must differ in a decision
        chosen = [x for x in decisions if solver.Value(x)]
        model.AddBoolOr([x.Not() for x in chosen])
    for piece in pieces:
        piece.to_middle = piece.contact and piece.net in found[0].trunks
    return found


def assign(placement, ports, plan, straps=None):
    """The cheapest routing of a placement; see routings."""
    return routings(placement, ports, plan, straps)[0]
