import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

from . import UNIT_UM, GeneratorError
from . import build
from .compaction import SOURCE, Arc, build_arcs, longest_paths, margin, node
from .rules import load_rules
from .sketch import RowPlan
from .template import load_template
from .tracks import gate_key

ROWS = (("pfet", "pdiff", "pdiffc"), ("nfet", "ndiff", "ndiffc"))


@dataclass
class LongestPath:
    length: int
    arcs: list               # from the cell's left edge to its right edge


# LONGEST PATH WITH PREDECESSORS
def longest_path(count, arcs, ends, cell=None):
    """The longest path from the left edge through the compaction arcs.

    ends maps each right-edge node to the margin that follows it. The path ends at
    the end of greatest reach, the first of equals. Relaxation follows the arc
    order with a strict test, as compaction does, so that ties resolve the same way.
    """
    for arc in arcs:
        for end in (arc.tail, arc.head):
            if not 0 <= end < count:
                raise GeneratorError("arc %s (%s) names edge node %d, which is not one of "
                                     "the %d nodes" % (arc.why, arc.between, end, count),
                                     cell=cell, step="width path")
    for end in ends:
        if not 0 <= end < count:
            raise GeneratorError("right edge node %d is not one of the %d nodes"
                                 % (end, count), cell=cell, step="width path")
    minus = float("-inf")
    previous = [None] * count
    distance = longest_paths(count, arcs, cell, previous)

    missing = [end for end in ends if distance[end] == minus]
    if missing:
        raise GeneratorError("right edge node %d is not reached from the left edge"
                             % missing[0], cell=cell, step="width path")
    last = max(ends, key=lambda end: (distance[end] + ends[end], -end))
    path = [Arc(last, SOURCE, ends[last], "right edge margin")]
    here = last
    while here != SOURCE:
        arc = previous[here]
        path.append(arc)
        here = arc.tail
        if len(path) > count:
            raise GeneratorError("the predecessor chain does not end at the left edge",
                                 cell=cell, step="width path")
    path.reverse()
    length = distance[last] + ends[last]
    if sum(arc.weight for arc in path) != length:
        raise GeneratorError("the path sums to %d, its end lies at %d"
                             % (sum(arc.weight for arc in path), length),
                             cell=cell, step="width path")
    return LongestPath(length, path)


def sketch_path(sketch, table):
    arcs = build_arcs(sketch, table)
    ends = {node(shape, 1): margin(shape.layer, table) for shape in sketch.shapes}
    path = longest_path(1 + 2 * len(sketch.shapes), arcs, ends, sketch.cell)
    last = path.arcs[-1]
    last.why = "right edge margin of %s" % sketch.shapes[(last.tail - 1) // 2].layer
    return path


def rule_totals(path):
    """Rule: (arcs, summed length) over the path."""
    totals = {}
    for arc in path.arcs:
        count, total = totals.get(arc.why, (0, 0))
        totals[arc.why] = (count + 1, total + arc.weight)
    return totals


# DEVICE ROW NEEDS
def row_needs(table, template):
    """Least left-edge-to-left-edge distances that a device row needs, per row kind.

    contact: a shared contact between two gates; plain: shared diffusion and no
    contact; break: two diffusion ends; left and right: a row end at the cell edge.
    """
    plan = RowPlan(template, table)
    needs = {}
    for kind, diff, cut in ROWS:
        length = template.length
        to_gate = plan.rule("spacing", cut, kind, rule_id="licon.11")
        contact = plan.width(cut)
        around = plan.rule("surround", cut, diff, mode="all")
        past = plan.rule("overhang", diff, kind)
        poly = plan.rule("spacing", "poly", "poly", rule_id="poly.2")
        diff_space = plan.rule("spacing", diff, diff, rule_id="diff/tap.3")
        end = max(past, to_gate + contact + around)
        edge = margin(diff, table)
        needs[kind] = {"contact": length + 2 * to_gate + contact,
                       "plain": length + poly,
                       "break": length + 2 * end + diff_space,
                       "left": edge + end,
                       "right": length + end + edge}
    return needs


def row_pairs(placement, pieces, cell=None):
    """Neighbouring gates of each row and what lies between them.

    Columns -1 and placement.columns stand for the cell edges.
    """
    pairs = []
    for kind, _, _ in ROWS:
        row = placement.row(kind)
        columns = [c for c in range(placement.columns) if row[c] is not None]
        if not columns:
            continue
        pairs.append((kind, -1, columns[0], "left"))
        for left, right in zip(columns, columns[1:]):
            shared = [p for p in pieces if p.kind == kind and p.left_gate == left
                      and p.right_gate == right]
            ends = ([p for p in pieces if p.kind == kind and p.left_gate == left
                     and p.right_gate < 0],
                    [p for p in pieces if p.kind == kind and p.right_gate == right
                     and p.left_gate < 0])
            if len(shared) == 1 and not any(ends):
                pairs.append((kind, left, right, "contact" if shared[0].contact else "plain"))
            elif not shared and all(len(side) == 1 for side in ends):
                pairs.append((kind, left, right, "break"))
            else:
                raise GeneratorError("the %s row has no single diffusion piece or break "
                                     "between columns %d and %d" % (kind, left, right),
                                     cell=cell, step="width path")
        pairs.append((kind, columns[-1], placement.columns, "right"))
    return pairs


def gate_edges(layout, sketch, columns, cell=None):
    """Left edge of each column's gates in the built layout."""
    keys = {gate_key(c): c for c in range(columns)}
    names = {}
    for shape in sketch.shapes:
        if shape.layer in ("nfet", "pfet"):
            if shape.low not in keys:
                raise GeneratorError("gate %s sits at slot %s, which is no gate column"
                                     % (shape.name, shape.low), cell=cell, step="width path")
            names[(shape.layer, shape.name)] = keys[shape.low]
    edges = {}
    for rect in layout.rects:
        column = names.get((rect.layer, rect.name))
        if column is None:
            continue
        if edges.setdefault(column, rect.x0) != rect.x0:
            raise GeneratorError("the gates of column %d do not line up" % column,
                                 cell=cell, step="width path")
    if sorted(edges) != list(range(columns)):
        raise GeneratorError("columns %s have no gate in the layout"
                             % sorted(set(range(columns)) - set(edges)),
                             cell=cell, step="width path")
    return edges


@dataclass
class Span:
    left: int                # column, -1 for the cell edge
    right: int               # column, columns for the cell edge
    built: int
    need: int                # 0 where no row has gates on both sides
    kinds: dict              # row kind: contact, plain, break, left or right


def spans(layout, sketch, placement, pieces, needs):
    """Neighbouring gate columns: built distance against the device rows' own need.

    A row that has no gate in a column needs its distance across both spans; those
    pairs are returned apart, as (kind, left, right, what, built, need).
    """
    cell = placement.cell
    columns = placement.columns
    edges = gate_edges(layout, sketch, columns, cell)
    edges[-1], edges[columns] = 0, layout.width
    found = [Span(c, c + 1, edges[c + 1] - edges[c], 0, {}) for c in range(-1, columns)]
    wide = []
    for kind, left, right, what in row_pairs(placement, pieces, cell):
        need = needs[kind][what]
        if right == left + 1:
            span = found[left + 1]
            span.need = max(span.need, need)
            span.kinds[kind] = what
        else:
            wide.append((kind, left, right, what, edges[right] - edges[left], need))
    return found, wide


# KEPT ROUTING
# The study reads the kept routing and its sketch, its rank and least width
# from the layout's properties_extra, the layout's gate rects, and
# compaction's build_arcs, node and margin. The path must come to the least
# width that generation reports, or the study stops.
def study(cell, root=Path("."), moved=False):
    """The kept routing's path, or with moved the routing that pad moves ended
    on, which the build keeps only when it saves a site."""
    template = load_template(root / "spec/template.toml")
    table = load_rules(root / "rules/sky130A.toml", kit=template.kit)
    layout, _ = build.generate(cell, root, template=template, table=table)
    rank, total = layout.properties_extra["routing"]
    placement = layout.properties_extra["placement"]
    routing, sketch = layout.properties_extra["kept"]
    least = layout.properties_extra["least_width"]
    if moved:
        if layout.properties_extra["moved"] is None:
            raise GeneratorError("no pad moves ran (pad_moves is 0, or no pad may leave the "
                                 "middle row)", cell=cell, step="width path")
        routing, sketch, (rects, width, least) = layout.properties_extra["moved"]
        layout = SimpleNamespace(rects=rects, width=width)
    path = sketch_path(sketch, table)
    if path.length != least:
        raise GeneratorError("the path of routing %d is %d long, the kept least width is %d"
                             % (rank + 1, path.length, least), cell=cell, step="width path")
    needs = row_needs(table, template)
    found, wide = spans(layout, sketch, placement, routing.pieces, needs)
    return dict(cell=cell, layout=layout, sketch=sketch, placement=placement, path=path,
                spans=found, wide=wide, needs=needs, rank=rank, total=total,
                sites=layout.width // template.site_width, moved=moved)


# REPORT
def um(value):
    return "%.3f" % (value * UNIT_UM)


def edge_name(sketch, end):
    if end == SOURCE:
        return "cell left edge"
    shape = sketch.shapes[(end - 1) // 2]
    return "%s %s" % (shape.name or shape.layer, ("left", "right")[(end - 1) % 2])


def report(result, out=sys.stdout):
    sketch, placement, path = result["sketch"], result["placement"], result["path"]

    def write(line=""):
        print(line, file=out)

    write("%s: least width %s um, %d sites (%s um), %s"
          % (result["cell"], um(path.length), result["sites"], um(result["layout"].width),
             "after pad moves from routing %d of %d" % (result["rank"] + 1, result["total"])
             if result["moved"] else
             "routing %d of %d kept" % (result["rank"] + 1, result["total"])))

    write()
    write("LONGEST PATH (%d arcs)" % len(path.arcs))
    write("%-5s %-44s %-44s %-32s %8s %8s" % ("arc", "from", "to", "rule", "um", "at"))
    position = 0
    for index, arc in enumerate(path.arcs):
        position += arc.weight
        head = ("cell right edge" if index == len(path.arcs) - 1
                else edge_name(sketch, arc.head))
        write("%-5d %-44s %-44s %-32s %8s %8s" % (index + 1, edge_name(sketch, arc.tail)[:44],
                                                  head[:44], arc.why[:32], um(arc.weight),
                                                  um(position)))

    write()
    write("RULES ON THE PATH")
    write("%-32s %5s %8s" % ("rule", "arcs", "um"))
    totals = rule_totals(path)
    for why, (count, total) in sorted(totals.items(), key=lambda item: (-item[1][1], item[0])):
        write("%-32s %5d %8s" % (why[:32], count, um(total)))
    write("%-32s %5d %8s" % ("total", len(path.arcs), um(path.length)))

    write()
    needs = result["needs"]
    write("DEVICE ROW NEEDS (um): " + "; ".join(
        "%s %s" % (kind, ", ".join("%s %s" % (what, um(value)) for what, value in row.items()))
        for kind, row in needs.items()))
    write("COLUMNS")
    for column, net in enumerate(placement.gates):
        devices = ["%s %s" % (kind[0], placed.finger.label)
                   for kind, placed in (("pfet", placement.p[column]),
                                        ("nfet", placement.n[column])) if placed]
        write("%-4d %-10s %s" % (column, net, ", ".join(devices)))
    write("SPANS BETWEEN NEIGHBOURING GATES")
    write("%-12s %-22s %-26s %8s %8s %8s" % ("span", "gates", "rows", "built", "need",
                                             "excess"))
    columns = placement.columns

    def gate(column):
        if column < 0 or column >= columns:
            return "edge"
        half = "" if placement.p[column] and placement.n[column] else (
            " (p)" if placement.p[column] else " (n)")
        return placement.gates[column] + half

    built_sum = need_sum = 0
    for span in result["spans"]:
        left = "edge" if span.left < 0 else str(span.left)
        right = "edge" if span.right >= columns else str(span.right)
        rows = ", ".join("%s %s" % (kind[0], what) for kind, what in sorted(span.kinds.items()))
        write("%-12s %-22s %-26s %8s %8s %8s"
              % ("%s to %s" % (left, right), ("%s, %s" % (gate(span.left), gate(span.right)))[:22],
                 rows or "none", um(span.built), um(span.need) if span.kinds else "-",
                 um(span.built - span.need) if span.kinds else "-"))
        built_sum += span.built
        need_sum += span.need
    write("%-12s %-22s %-26s %8s %8s %8s" % ("total", "", "", um(built_sum), um(need_sum),
                                             um(built_sum - need_sum)))
    if result["wide"]:
        write()
        write("ROW PAIRS ACROSS A HALF COLUMN")
        for kind, left, right, what, built, need in result["wide"]:
            write("%s row, %s to %s, %s: built %s, need %s"
                  % (kind, "edge" if left < 0 else left,
                     "edge" if right >= columns else right, what, um(built), um(need)))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Longest path of the compaction arcs of a cell's kept routing, the rules "
                    "on it, and the spans between gates against the device rows' need.")
    parser.add_argument("cell")
    parser.add_argument("--root", default=".")
    parser.add_argument("--moved", action="store_true",
                        help="the routing that pad moves ended on, kept or not")
    args = parser.parse_args(argv)
    try:
        result = study(args.cell, Path(args.root), moved=args.moved)
    except GeneratorError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
