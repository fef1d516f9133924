from dataclasses import dataclass

from . import GeneratorError
from .geometry import NOTCH, Rect
from .rules import Rule

SOURCE = 0


@dataclass
class Arc:
    tail: int
    head: int
    weight: int
    why: str
    between: str = ""        # the shapes, for messages


def node(shape, edge):
    return 1 + 2 * shape.id + edge


def margin(layer, table):
    """Half the largest spacing of a layer to itself, rounded up: room at each cell edge.

    An npc bump keeps the whole npc.2 from the edge, because an abutting
    cell's npc may reach its own side, and a psdm notch leaves psdm of full
    width between itself and the edge.
    """
    if layer == NOTCH:
        return max(r.value for r in table.of_kind("width") if "psdm" in r.a)
    values = [r.value for r in table.of_kind("spacing") if layer in r.a and layer in r.b]
    if layer == "npc" and values:
        return max(values)
    return -(-max(values) // 2) if values else 0


def notch_rules(table):
    """Spacing of psdm notches, from the psdm rules of the table: p diffusion
    stays psd.5a inside the psdm that is left, and psdm between two notches
    is psd.1 wide."""
    surround = [r for r in table.of_kind("surround") if "psdm" in r.b and "pdiff" in r.a]
    width = [r for r in table.of_kind("width") if "psdm" in r.a]
    if not surround or not width:
        raise GeneratorError("the rule table has no psdm surround of pdiff or psdm width",
                             step="compaction")
    return [Rule(surround[0].id, surround[0].magic, "spacing", (NOTCH,), surround[0].a,
                 surround[0].value, touching="illegal"),
            Rule(width[0].id, width[0].magic, "spacing", (NOTCH,), (NOTCH,), width[0].value,
                 touching="ok")]


def _x_neighbours(sketch, shape):
    for pair in sketch.touches:
        if shape.id in pair:
            (other_id,) = pair - {shape.id}
            yield sketch.shapes[other_id]


def _disjoint(a, b):
    return a.high < b.low or b.high < a.low


def regions(sketch, layers):
    """Connected regions of the shapes on the given layers, through the sketch's joins."""
    parent = {shape.id: shape.id for shape in sketch.shapes if shape.layer in layers}

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for pair in sketch.touches:
        a, b = tuple(pair)
        if a in parent and b in parent:
            parent[find(a)] = find(b)
    return {item: find(item) for item in parent}


def build_arcs(sketch, table):
    """One arc for each rule that two vertical edges meet, plus the sketch's own joins."""
    arcs = []
    shapes = sketch.shapes

    def arc(tail, head, weight, why):
        names = " / ".join(sorted({shapes[(n - 1) // 2].name for n in (tail, head) if n}))
        arcs.append(Arc(tail, head, weight, why, names))

    # CELL EDGE
    for shape in shapes:
        arc(SOURCE, node(shape, 0), margin(shape.layer, table),
            "left edge margin of %s" % shape.layer)
        arc(node(shape, 0), node(shape, 1), 0, "%s has no negative width" % shape.name)

    # JOINS OF THE SKETCH
    for a, edge_a, b, edge_b, offset in sketch.equal:
        arc(node(shapes[a], edge_a), node(shapes[b], edge_b), offset, "join")
        arc(node(shapes[b], edge_b), node(shapes[a], edge_a), -offset, "join")
    # joined shapes keep touching in x, whatever pulls them afterwards
    for pair in sketch.touches:
        a, b = (shapes[i] for i in sorted(pair))
        arc(node(a, 0), node(b, 1), 0, "join")
        arc(node(b, 0), node(a, 1), 0, "join")
    for shape_id, width in sketch.exact.items():
        shape = shapes[shape_id]
        arc(node(shape, 0), node(shape, 1), width, "contact size")
        arc(node(shape, 1), node(shape, 0), -width, "contact size")
    for shape_id, width in sketch.least.items():
        shape = shapes[shape_id]
        arc(node(shape, 0), node(shape, 1), width, "met2 access stub")

    # WIDTH
    for rule in table.of_kind("width"):
        for shape in shapes:
            if shape.layer in rule.a:
                arc(node(shape, 0), node(shape, 1), rule.value, rule.id)

    # EXTEND: in x where the two sets meet side by side, else a fixed check in y
    for rule in table.of_kind("extend"):
        for shape in shapes:
            if shape.layer not in rule.a:
                continue
            for other in _x_neighbours(sketch, shape):
                if other.layer not in rule.b:
                    continue
                if _disjoint(shape, other):
                    arc(node(shape, 0), node(shape, 1), rule.value, rule.id)
                    if rule.exact:
                        arc(node(shape, 1), node(shape, 0), -rule.value, rule.id + " exact")
                elif shape.y1 - shape.y0 < rule.value or (
                        rule.exact and shape.y1 - shape.y0 != rule.value):
                    raise GeneratorError("%s is %d tall, against %s" % (shape.name,
                                         shape.y1 - shape.y0, rule.name),
                                         cell=sketch.cell, step="compaction")

    # ENCLOSURE
    for outer_id, inner_id in sketch.encloses:
        outer, inner = shapes[outer_id], shapes[inner_id]
        arc(node(outer, 0), node(inner, 0), 0, "enclosure")
        arc(node(inner, 1), node(outer, 1), 0, "enclosure")
        for rule in table.of_kind("surround"):
            if inner.layer not in rule.a or outer.layer not in rule.b:
                continue
            in_y = min(inner.y0 - outer.y0, outer.y1 - inner.y1)
            if rule.mode == "directional" and in_y >= rule.value:
                continue
            if rule.mode == "all" and in_y < rule.value:
                raise GeneratorError("%s encloses %s by %d in y, against %s"
                                     % (outer.name, inner.name, in_y, rule.name),
                                     cell=sketch.cell, step="compaction")
            arc(node(outer, 0), node(inner, 0), rule.value, rule.id)
            arc(node(inner, 1), node(outer, 1), rule.value, rule.id)

    # OVERHANG: at a diffusion end beside a gate, in x
    for rule in table.of_kind("overhang"):
        for inner in shapes:
            if inner.layer not in rule.b:
                continue
            for outer in _x_neighbours(sketch, inner):
                if outer.layer not in rule.a:
                    continue
                if not _disjoint(inner, outer):
                    stacked = outer.y0 >= inner.y1 or outer.y1 <= inner.y0
                    reach = (outer.y1 - outer.y0 if stacked
                             else min(inner.y0 - outer.y0, outer.y1 - inner.y1))
                    if reach < rule.value:
                        raise GeneratorError("%s overhangs %s by too little in y, against %s"
                                             % (outer.name, inner.name, rule.name),
                                             cell=sketch.cell, step="compaction")
                    continue
                beyond = [g for g in _x_neighbours(sketch, outer)
                          if g.layer in rule.b and g.id != inner.id and _disjoint(g, outer)]
                if beyond:
                    continue
                if outer.low > inner.high:
                    arc(node(inner, 1), node(outer, 1), rule.value, rule.id)
                else:
                    arc(node(outer, 0), node(inner, 0), rule.value, rule.id)

    # SPACING
    # Under touching_ok, shapes of one region (joined through the rule's own
    # layers) are one piece of material and are not spaced from each other.
    spacings = table.of_kind("spacing")
    if any(shape.layer == NOTCH for shape in shapes):
        spacings += notch_rules(table)
    for rule in spacings:
        region = regions(sketch, set(rule.a) | set(rule.b)) if rule.touching == "ok" else {}
        # corner_ok: Magic skips the corner checks where a transistor fills the
        # corner, which in a row cell is where a poly end meets its gate's row
        corner_ok = "corner_ok" in rule.magic.split()
        for i, a in enumerate(shapes):
            for b in shapes[i + 1:]:
                if not ((a.layer in rule.a and b.layer in rule.b)
                        or (b.layer in rule.a and a.layer in rule.b)):
                    continue
                if sketch.joined(a, b):
                    continue
                if region and region[a.id] == region[b.id]:
                    continue
                gap_y = max(a.y0, b.y0) - min(a.y1, b.y1)
                if gap_y >= rule.value or (corner_ok and gap_y >= 0):
                    continue
                if a.high < b.low:
                    arc(node(a, 1), node(b, 0), rule.value, rule.id)
                elif b.high < a.low:
                    arc(node(b, 1), node(a, 0), rule.value, rule.id)
                elif a.net and a.net == b.net and gap_y < 0:
                    continue         # one piece of metal, drawn as two overlapping rects
                else:
                    raise GeneratorError("%s and %s share a slot and are %d apart in y, "
                                         "against %s" % (a.name, b.name, gap_y, rule.name),
                                         cell=sketch.cell, step="compaction")
    return arcs


def longest_paths(count, arcs, cell, previous=None):
    """Least positions that meet every arc, or an error naming the rules of a positive cycle.

    A list of count entries given as previous gets the last arc into each node.
    """
    minus = float("-inf")
    distance = [minus] * count
    if previous is None:
        previous = [None] * count
    distance[SOURCE] = 0
    for _ in range(count):
        changed = False
        for arc in arcs:
            if distance[arc.tail] == minus:
                continue
            candidate = distance[arc.tail] + arc.weight
            if candidate > distance[arc.head]:
                distance[arc.head] = candidate
                previous[arc.head] = arc
                changed = True
        if not changed:
            return distance
    # still relaxing after count passes: walk back into the cycle
    start = next(arc.head for arc in arcs
                 if distance[arc.tail] != minus and distance[arc.tail] + arc.weight > distance[arc.head])
    for _ in range(count):
        start = previous[start].tail
    cycle, here = [], start
    while True:
        arc = previous[here]
        cycle.append(arc)
        here = arc.tail
        if here == start:
            break
    rules = sorted({arc.why for arc in cycle})
    gain = sum(arc.weight for arc in cycle)
    detail = "; ".join("%s %+d (%s)" % (arc.why, arc.weight, arc.between)
                       for arc in reversed(cycle))
    raise GeneratorError("positive cycle of %d arcs (gain %d) through %s: %s"
                         % (len(cycle), gain, ", ".join(rules), detail),
                         cell=cell, step="compaction")


def pull_right(sketch, arcs, distance, least, table):
    """Move the sketch's pull shapes right as far as every arc allows.

    Longest paths put each edge at its least position, so a diffusion end
    that starts a row drifts left of its gate and leaves long diffusion. Each
    group of edges that joins hold equal moves as one, by the least slack of
    the arcs that leave the group, and the cell does not widen.
    """
    pulled = {node(sketch.shapes[i], e) for i in sketch.pull for e in (0, 1)}
    # The left edge of a poly or met1 pad, which nothing else holds, shrinks to
    # its contents. li1 pads stay, because one that shrinks away from a strip
    # of its own net can leave a notch.
    outer_left = {node(sketch.shapes[outer], 0) for outer, _ in sketch.encloses
                  if sketch.shapes[outer].layer in ("poly", "metal1")}
    if not pulled and not outer_left:
        return
    parent = {}

    def find(item):
        parent.setdefault(item, item)
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    for a, edge_a, b, edge_b, _ in sketch.equal:
        parent[find(node(sketch.shapes[a], edge_a))] = find(node(sketch.shapes[b], edge_b))
    for shape_id in sketch.exact:
        shape = sketch.shapes[shape_id]
        parent[find(node(shape, 0))] = find(node(shape, 1))
    groups = {}
    for item in range(1, 1 + 2 * len(sketch.shapes)):
        groups.setdefault(find(item), set()).add(item)
    fixed_layers = {"nfet", "pfet", "poly"}
    cut_layers = {"ndiffc", "pdiffc", "polycont", "viali"}
    movable = []
    for members in groups.values():
        shapes = [sketch.shapes[(n - 1) // 2] for n in members]
        if members & pulled:
            if not any(shape.layer in fixed_layers for shape in shapes):
                movable.append(members)
        elif members & outer_left:
            held = [n for n in members if sketch.shapes[(n - 1) // 2].layer in fixed_layers
                    and n not in outer_left]
            if not held and not any(shape.layer in cut_layers for shape in shapes):
                movable.append(members)
    right = {node(s, 1): least - margin(s.layer, table) for s in sketch.shapes}
    leaving = {id(members): [a for a in arcs if a.tail in members and a.head not in members]
               for members in movable}
    for _ in range(len(movable) + 1):
        moved = False
        for members in sorted(movable, key=lambda m: -max(distance[n] for n in m)):
            slack = min([distance[a.head] - distance[a.tail] - a.weight
                         for a in leaving[id(members)]]
                        + [right[n] - distance[n] for n in members if n in right])
            if slack > 0:
                for n in members:
                    distance[n] += slack
                moved = True
        if not moved:
            return


def compact(sketch, table, site_width):
    """Place every vertical edge as far left as the rules allow, then round up to whole sites."""
    arcs = build_arcs(sketch, table)
    count = 1 + 2 * len(sketch.shapes)
    distance = longest_paths(count, arcs, sketch.cell)
    least = max(distance[node(s, 1)] + margin(s.layer, table) for s in sketch.shapes)
    pull_right(sketch, arcs, distance, least, table)
    for arc in arcs:
        if distance[arc.head] < distance[arc.tail] + arc.weight:
            raise GeneratorError("arc %s not met after longest paths" % arc.why,
                                 cell=sketch.cell, step="compaction")
    width = -(-least // site_width) * site_width
    shift = (width - least) // 2
    rects = []
    for shape in sketch.shapes:
        rects.append(Rect(shape.layer, distance[node(shape, 0)] + shift, shape.y0,
                          distance[node(shape, 1)] + shift, shape.y1, shape.net, shape.name))
    return rects, width, least


def fill_notches(rects, table):
    """Fill each gap narrower than the spacing between two wiring shapes of one net.

    Compaction leaves shapes of one net free to overlap, so two of them that face
    each other across a gap under the layer's spacing would make a notch. The
    filler covers exactly the gap over the height where they face.
    """
    spacing = {}
    for layer in ("locali", "metal1"):
        values = [r.value for r in table.of_kind("spacing") if layer in r.a and layer in r.b]
        if not values:
            raise GeneratorError("the rule table has no spacing of %s" % layer, step="notches")
        spacing[layer] = max(values)
    fillers = []
    for layer, space in spacing.items():
        shapes = [r for r in rects if r.layer == layer and r.net]
        for a in shapes:
            for b in shapes:
                if a is b or a.net != b.net or not 0 < b.x0 - a.x1 < space:
                    continue
                low, high = max(a.y0, b.y0), min(a.y1, b.y1)
                if low < high:
                    fillers.append(Rect(layer, a.x1, low, b.x0, high, a.net,
                                        "notch fill %s" % a.net))
    return rects + fillers, len(fillers)
