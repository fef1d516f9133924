import argparse
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from . import GeneratorError
from .compaction import margin
from .geometry import Rect
from .rules import load_rules

ROUTING = ("locali", "metal1", "poly")   # diffusion and gates are never reshaped
EDGES = ("x0", "y0", "x1", "y1")


@dataclass(frozen=True)
class Jog:
    layer: str
    net: str
    side: str                # x0 for the left outline, x1 for the right
    step: int                # y of the horizontal step
    low: int                 # y span of the edge piece that moves
    high: int
    source: int              # x of that piece now
    target: int              # x of the piece it lines up with

    @property
    def grows(self):
        return (self.target > self.source) == (self.side == "x1")

    def region(self):
        """The area that straightening adds to or removes from the net."""
        return (min(self.source, self.target), self.low, max(self.source, self.target), self.high)

    def describe(self):
        return "%s %s %s jog at y %d (edge at x %d over y %d..%d to x %d)" % (
            self.layer, self.net or "(no net)", "left" if self.side == "x0" else "right",
            self.step, self.source, self.low, self.high, self.target)


# UNION OUTLINE
def _bands(boxes):
    """Union of boxes as horizontal bands (y0, y1, merged x spans), bottom up, empty bands left out."""
    ys = sorted({y for box in boxes for y in (box[1], box[3])})
    bands = []
    for low, high in zip(ys, ys[1:]):
        spans = sorted((box[0], box[2]) for box in boxes
                       if box[1] <= low and box[3] >= high and box[2] > box[0])
        merged = []
        for x0, x1 in spans:
            if merged and x0 <= merged[-1][1]:
                merged[-1][1] = max(merged[-1][1], x1)
            else:
                merged.append([x0, x1])
        if merged:
            bands.append((low, high, [tuple(span) for span in merged]))
    return bands


def _area(boxes):
    return sum((high - low) * sum(x1 - x0 for x0, x1 in spans) for low, high, spans in _bands(boxes))


def _right_steps(boxes, limit):
    """Steps of the right outline shorter than limit, as (step y, lower piece, upper piece).

    A piece is (x, y0, y1), a maximal vertical edge of the outline. Only plain
    steps count, where the span below and the span above meet each other and
    nothing else, so forks and T joins are left alone."""
    bands = _bands(boxes)
    start, end = {}, {}
    for index, (low, high, spans) in enumerate(bands):
        joined = index and bands[index - 1][1] == low
        for _, x1 in spans:
            start[index, x1] = start.get((index - 1, x1), low) if joined else low
    for index in range(len(bands) - 1, -1, -1):
        low, high, spans = bands[index]
        joined = index + 1 < len(bands) and bands[index + 1][0] == high
        for _, x1 in spans:
            end[index, x1] = end.get((index + 1, x1), high) if joined else high

    def meets(first, second):
        return first[0] < second[1] and second[0] < first[1]

    steps = []
    for index in range(1, len(bands)):
        below, above = bands[index - 1], bands[index]
        if below[1] != above[0]:
            continue
        for lower in below[2]:
            uppers = [span for span in above[2] if meets(lower, span)]
            if len(uppers) != 1:
                continue
            upper = uppers[0]
            if [span for span in below[2] if meets(span, upper)] != [lower]:
                continue
            if lower[1] == upper[1] or abs(lower[1] - upper[1]) >= limit:
                continue
            steps.append((above[0], (lower[1], start[index - 1, lower[1]], above[0]),
                          (upper[1], above[0], end[index, upper[1]])))
    return steps


def _mirror(box):
    return (-box[2], box[1], -box[0], box[3])


def jog_limit(layer, table):
    """Steps narrower than the layer's least width are jogs; wider ones are wiring."""
    values = [rule.value for rule in table.of_kind("width") if layer in rule.a]
    if not values:
        raise GeneratorError("the rule table has no width rule for %s, so no jog size is known"
                             % layer, step="jogs")
    return max(values)


def find_jogs(rects, table):
    """Jogs in the outline of each net's union on each routing layer, in a fixed order."""
    groups = {}
    for rect in rects:
        if rect.layer in ROUTING:
            groups.setdefault((rect.layer, rect.net), []).append(rect.box())
    jogs = []
    for (layer, net), boxes in sorted(groups.items()):
        limit = jog_limit(layer, table)
        for side, flip in (("x1", 1), ("x0", -1)):
            seen = [box if flip == 1 else _mirror(box) for box in boxes]
            for step, lower, upper in _right_steps(seen, limit):
                # the shorter piece moves; on a tie, the upper one
                short, long = (lower, upper) if lower[2] - lower[1] < upper[2] - upper[1] \
                    else (upper, lower)
                jogs.append(Jog(layer, net, side, step, short[1], short[2],
                                flip * short[0], flip * long[0]))
    return jogs


# RULES AROUND A MOVED EDGE
def _gaps(first, second):
    return (max(first.x0 - second.x1, second.x0 - first.x1),
            max(first.y0 - second.y1, second.y0 - first.y1))


def _touch(first, second):
    gap_x, gap_y = _gaps(first, second)
    return (gap_x <= 0 and gap_y < 0) or (gap_x < 0 and gap_y <= 0)


def _overlap(first, second):
    gap_x, gap_y = _gaps(first, second)
    return gap_x < 0 and gap_y < 0


def _pairs(rule, shape, other):
    return (shape.layer in rule.a and other.layer in rule.b) or \
        (shape.layer in rule.b and other.layer in rule.a)


def _inside_x(inner, outer):
    return min(inner.x0 - outer.x0, outer.x1 - inner.x1)


def _beyond_x(outer, inner):
    """How far outer reaches past inner in x where the two sit side by side."""
    return outer.x1 - inner.x1 if outer.x0 >= inner.x1 else inner.x0 - outer.x0


def _component(rects, index, layers):
    found, frontier = {index}, [index]
    while frontier:
        here = rects[frontier.pop()]
        for other, rect in enumerate(rects):
            if other not in found and rect.layer in layers and _touch(here, rect):
                found.add(other)
                frontier.append(other)
    return sorted(found)


def _readings(rule, index, before, after):
    """(what, limit, before, after) for each measure of a rule that moving one shape can change."""
    old, new = before[index], after[index]
    if rule.kind == "width" and old.layer in rule.a:
        yield "width", rule.value, old.width, new.width

    if rule.kind == "spacing":
        corner_ok = "corner_ok" in rule.magic.split()
        for other, shape in enumerate(before):
            if other == index or not _pairs(rule, old, shape):
                continue
            if rule.touching == "ok" and _touch(old, shape):
                continue
            gap_y = _gaps(old, shape)[1]
            if gap_y >= rule.value:
                continue
            # Magic's corner_ok spares two shapes that meet at a corner, not
            # one that a move pushes over or under the other along an edge
            if corner_ok and gap_y >= 0 and _gaps(new, after[other])[0] >= 0:
                continue
            yield ("space to %s" % shape.describe(), rule.value, _gaps(old, shape)[0],
                   _gaps(new, after[other])[0])

    if rule.kind == "surround":
        for other, shape in enumerate(before):
            if other == index or not _overlap(old, shape):
                continue
            if old.layer in rule.b and shape.layer in rule.a:
                inner_old, outer_old, inner_new, outer_new = shape, old, after[other], new
            elif old.layer in rule.a and shape.layer in rule.b:
                inner_old, outer_old, inner_new, outer_new = old, shape, new, after[other]
            else:
                continue
            in_y = min(inner_old.y0 - outer_old.y0, outer_old.y1 - inner_old.y1)
            if rule.mode == "directional" and in_y >= rule.value:
                continue
            yield ("surround of %s" % inner_old.describe(), rule.value,
                   _inside_x(inner_old, outer_old), _inside_x(inner_new, outer_new))

    if rule.kind in ("overhang", "extend"):
        for other, shape in enumerate(before):
            gap_x, gap_y = _gaps(old, shape)
            if other == index or gap_x != 0 or gap_y >= 0 or not _pairs(rule, old, shape):
                continue
            if rule.kind == "extend" and old.layer in rule.a:
                yield "length beside %s" % shape.describe(), rule.value, old.width, new.width
            elif rule.kind == "overhang":
                outer_is_old = old.layer in rule.a
                outer_old, inner_old = (old, shape) if outer_is_old else (shape, old)
                outer_new, inner_new = (new, after[other]) if outer_is_old else (after[other], new)
                yield ("overhang past %s" % inner_old.describe(), rule.value,
                       _beyond_x(outer_old, inner_old), _beyond_x(outer_new, inner_new))

    if rule.kind == "area" and old.layer in rule.a:
        piece = _component(before, index, rule.a)
        yield ("area of the %s piece" % old.layer, rule.value,
               _area([before[i].box() for i in piece]), _area([after[i].box() for i in piece]))


def _related(table):
    """Layer pairs that some rule names together, so that touching means connection."""
    pairs = set()
    for rule in table.rules:
        layers = set(rule.a) | set(rule.b)
        pairs.update(frozenset((a, b)) for a in layers for b in layers)
    return pairs


def _breaks(before, after, moved, table, width):
    """The first rule a straightening breaks, as text, or None."""
    related = _related(table)
    for index in sorted({index for index, _ in moved}):
        old, new = before[index], after[index]
        if width is not None:
            edge = margin(old.layer, table)
            for what, was, now in (("cell edge margin left", old.x0, new.x0),
                                   ("cell edge margin right", width - old.x1, width - new.x1)):
                if now < edge and now < was:
                    return "%s of %s: %d, needs %d" % (what, old.describe(), now, edge)

        for rule in table.rules:
            for what, limit, was, now in _readings(rule, index, before, after):
                if rule.kind == "extend" and rule.exact and now != was:
                    return "%s: %s changes from %d to %d, against %s" % (
                        old.describe(), what, was, now, rule.name)
                if now < limit and now < was:
                    return "%s: %s %d, was %d, against %s" % (old.describe(), what, now, was,
                                                             rule.name)

        # connection to shapes of the same net on other layers
        for other, shape in enumerate(before):
            if other == index or not old.net or shape.net != old.net or \
                    shape.layer == old.layer or not _touch(old, shape) or \
                    frozenset((old.layer, shape.layer)) not in related:
                continue
            was = min(old.x1, shape.x1) - max(old.x0, shape.x0)
            now = min(new.x1, after[other].x1) - max(new.x0, after[other].x0)
            if now < was:
                return "%s would cover less of %s" % (old.describe(), shape.describe())
    return None


# STRAIGHTENING
def _owners(rects, jog):
    return [index for index, rect in enumerate(rects)
            if rect.layer == jog.layer and rect.net == jog.net
            and getattr(rect, jog.side) == jog.source and rect.y0 < jog.high and rect.y1 > jog.low]


def _reshapes(before, after, jog):
    """Whether the net's material on the layer changes by exactly the jog's region."""
    def boxes(rects):
        return [r.box() for r in rects if r.layer == jog.layer and r.net == jog.net]

    old, new, region = boxes(before), boxes(after), jog.region()
    if jog.grows:
        return _area(new) == _area(old) + _area([region]) == _area(old + [region]) \
            and _area(new + old + [region]) == _area(new)
    return _area(new) == _area(old) - _area([region]) and _area(old + [region]) == _area(old) \
        and _area(new + [region]) == _area(old) and _area(new + old) == _area(old)


def straighten(rects, jog, table, width=None):
    """Move the jog's short edge piece onto its neighbour's line.

    Returns the new list and the set of (index, edge) moved, or None and the
    reason when the move would reshape more than the jog or break a rule."""
    owners = _owners(rects, jog)
    if not owners:
        return None, "no rectangle has the edge of %s" % jog.describe()
    after = list(rects)
    for index in owners:
        rect = rects[index]
        x0, x1 = (jog.target, rect.x1) if jog.side == "x0" else (rect.x0, jog.target)
        if x1 < x0:
            return None, "%s would turn inside out" % rect.describe()
        after[index] = replace(rect, x0=x0, x1=x1)
    moved = {(index, jog.side) for index in owners}
    if not _reshapes(rects, after, jog):
        return None, "moving %s reshapes more than the jog" % ", ".join(
            rects[index].describe() for index in owners)
    broken = _breaks(rects, after, moved, table, width)
    if broken:
        return None, broken
    return after, moved


def check_unmoved(before, after, moved, cell=None):
    """Every edge outside moved, a set of (index, edge), must stand where it stood."""
    if len(before) != len(after):
        raise GeneratorError("jog cleanup changed the number of rectangles from %d to %d"
                             % (len(before), len(after)), cell=cell, step="jogs")
    changed = []
    for index, (old, new) in enumerate(zip(before, after)):
        if (old.layer, old.net, old.name) != (new.layer, new.net, new.name):
            changed.append("%s became %s" % (old.describe(), new.describe()))
            continue
        for edge in EDGES:
            if (index, edge) not in moved and getattr(old, edge) != getattr(new, edge):
                changed.append("%s %s %d -> %d" % (old.describe(), edge, getattr(old, edge),
                                                   getattr(new, edge)))
    if changed:
        raise GeneratorError("jog cleanup moved an edge it was not straightening: %s"
                             % "; ".join(changed), cell=cell, step="jogs")


def _check_input(rects, table, width, cell):
    known = table.layers()
    if width is not None and (not isinstance(width, int) or isinstance(width, bool) or width <= 0):
        raise GeneratorError("cell width %r is not a positive whole number" % (width,),
                             cell=cell, step="jogs")
    for rect in rects:
        if not isinstance(rect, Rect):
            raise GeneratorError("%r is not a rectangle" % (rect,), cell=cell, step="jogs")
        if rect.layer not in known:
            raise GeneratorError("%s is on layer %r, which the rule table does not know"
                                 % (rect.name or "a rectangle", rect.layer), cell=cell, step="jogs")
        if not all(isinstance(value, int) and not isinstance(value, bool) for value in rect.box()):
            raise GeneratorError("%s has a coordinate that is not a whole number of units"
                                 % rect.describe(), cell=cell, step="jogs")
        if rect.x1 < rect.x0 or rect.y1 < rect.y0:
            raise GeneratorError("%s has negative size" % rect.describe(), cell=cell, step="jogs")


def clean_jogs(rects, table, width=None, cell=None, notes=None):
    """Straighten each jog that moves no other edge; returns (rects, straightened, refused).

    Rects are not changed in place. Each jog left in place adds a line to notes
    when a list is given."""
    _check_input(rects, table, width, cell)
    current = list(rects)
    straightened = 0

    # Each straightening removes two corners from one outline and adds none,
    # so the loop ends; the count bound turns a fault into an error.
    for _ in range(4 * len(rects) ** 2 + 1):
        refused = []
        for jog in find_jogs(current, table):
            after, moved = straighten(current, jog, table, width)
            if after is None:
                refused.append("%s left in place: %s" % (jog.describe(), moved))
                continue
            check_unmoved(current, after, moved, cell)
            current = after
            straightened += 1
            break
        else:
            if notes is not None:
                notes.extend(refused)
            return current, straightened, len(refused)
    raise GeneratorError("jog cleanup did not settle after %d straightenings" % straightened,
                         cell=cell, step="jogs")


# CASE FILES
def read_case(path):
    """A TOML case: width and [[rect]] entries with layer, net, name and box = [x0, y0, x1, y1]."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise GeneratorError("cannot read %s: %s" % (path, error.strerror), step="jogs")
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError("%s is not valid TOML: %s" % (path, error), step="jogs")
    entries = data.get("rect")
    if not isinstance(entries, list) or not entries:
        raise GeneratorError("%s holds no [[rect]] entries" % path, step="jogs")
    rects = []
    for number, entry in enumerate(entries, 1):
        box = entry.get("box")
        if not isinstance(entry.get("layer"), str) or not isinstance(box, list) or len(box) != 4 \
                or not all(isinstance(v, int) and not isinstance(v, bool) for v in box):
            raise GeneratorError("%s rect %d needs a layer and a box of four whole numbers"
                                 % (path, number), step="jogs")
        unknown = set(entry) - {"layer", "net", "name", "box"}
        if unknown:
            raise GeneratorError("%s rect %d: unknown keys %s" % (path, number,
                                 ", ".join(sorted(unknown))), step="jogs")
        try:
            rects.append(Rect(entry["layer"], *box, net=entry.get("net", ""),
                              name=entry.get("name", "rect %d" % number)))
        except ValueError as error:
            raise GeneratorError("%s rect %d: %s" % (path, number, error), step="jogs")
    return rects, data.get("width")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run jog cleanup on a case file.")
    parser.add_argument("case")
    parser.add_argument("--rules", default="rules/sky130A.toml")
    args = parser.parse_args(argv)
    notes = []
    try:
        table = load_rules(args.rules)
        rects, width = read_case(args.case)
        cleaned, straightened, refused = clean_jogs(rects, table, width, cell=Path(args.case).stem,
                                                    notes=notes)
    except GeneratorError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    print("%s: %d jogs straightened, %d refused" % (args.case, straightened, refused))
    for line in notes:
        print("  " + line)
    for old, new in zip(rects, cleaned):
        if old.box() != new.box():
            print("  %s -> (%d %d %d %d)" % (old.describe(), *new.box()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
