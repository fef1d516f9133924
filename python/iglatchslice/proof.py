import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import z3

from . import GeneratorError
from .geometry import Rect
from .magic import read_mag
from .rules import load_rules

RLIMIT = 100_000_000         # z3 resource units for one check
CHUNK = 400                  # candidate violations posed in one query
LISTED = 50                  # violations listed for one rule before the listing stops
BUCKET = 128                 # side of a spatial index bucket, internal units

# Witness points are z3 integers in half units, so that a gap of one unit has
# a point strictly inside it. Shape coordinates stay in internal units.

# PLANES AND PAINT
PLANES = {
    "nwell": ("well",),
    "pwell": ("well",),
    "ndiff": ("active",),
    "pdiff": ("active",),
    "nfet": ("active",),
    "pfet": ("active",),
    "poly": ("active",),
    "ndiffc": ("active", "li"),
    "pdiffc": ("active", "li"),
    "polycont": ("active", "li"),
    "locali": ("li",),
    "viali": ("metal1", "li"),
    "metal1": ("metal1",),
    "nsdm": ("nsdm",),
    "psdm": ("psdm",),
    "npc": ("npc",),
}
HINTS = ("nsdm", "psdm", "npc")
RESIDUES = {
    "ndiffc": ("ndiff", "locali"),
    "pdiffc": ("pdiff", "locali"),
    "polycont": ("poly", "locali"),
    "viali": ("locali", "metal1"),
}
TRANSISTORS = {"nfet": ("poly", "ndiff"), "pfet": ("poly", "pdiff")}
CORNER_TYPES = {"allfets": ("nfet", "pfet")}

SIDES = {                    # outward normal of each side of a rectangle
    "left": (-1, 0),
    "right": (1, 0),
    "bottom": (0, -1),
    "top": (0, 1),
}
QUADRANTS = ((-1, -1), (1, -1), (-1, 1), (1, 1))


def _paint(under, over):
    """Type left after painting over on top of under, as Magic's paint table has
    it for a contact on its residue and for poly crossing diffusion. Any other
    overlap gives None, and the proof fails rather than guess."""
    if under is None or under == over:
        return over
    if under in RESIDUES.get(over, ()):
        return over
    if over in RESIDUES.get(under, ()):
        return under
    for fet, parts in TRANSISTORS.items():
        pair = {under, over}
        if pair == set(parts) or (fet in pair and pair - {fet} <= set(parts)):
            return fet
    return None


# SHAPES
@dataclass(eq=False)
class Tile:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    source: Rect
    number: int

    def box(self):
        return (self.x0, self.y0, self.x1, self.y1)

    def describe(self):
        text = "%s (%d %d %d %d)" % (self.layer, *self.box())
        if self.source.name == "mask hint":
            text = "%s mask hint (%d %d %d %d)" % (self.layer, *self.box())
        elif self.source.box() != self.box():
            text += " of %s (%d %d %d %d)" % (self.source.layer, *self.source.box())
        return text


def _gaps(first, second):
    """Gaps between two boxes in x and y; negative is an overlap."""
    gap_x = max(first.x0 - second.x1, second.x0 - first.x1)
    gap_y = max(first.y0 - second.y1, second.y0 - first.y1)
    return gap_x, gap_y


def _adjacent(first, second):
    gap_x, gap_y = _gaps(first, second)
    return (gap_x <= 0 and gap_y < 0) or (gap_x < 0 and gap_y <= 0)


def _resolve(cell, rects, number, by_source=True):
    """Paint rects in file order on one plane and cut the result into tiles.

    Tiles keep apart the parts of different drawn rects unless by_source is
    false, which gives maximal horizontal strips as Magic's planes do."""
    rects = [rect for rect in rects if rect.width and rect.height]
    xs = sorted({rect.x0 for rect in rects} | {rect.x1 for rect in rects})
    ys = sorted({rect.y0 for rect in rects} | {rect.y1 for rect in rects})
    column = {x: i for i, x in enumerate(xs)}
    row = {y: j for j, y in enumerate(ys)}
    grid = {}
    for rect in rects:
        for j in range(row[rect.y0], row[rect.y1]):
            for i in range(column[rect.x0], column[rect.x1]):
                old = grid.get((i, j))
                layer = _paint(old[0] if old else None, rect.layer)
                if layer is None:
                    raise GeneratorError(
                        "%s %s painted over %s %s at (%d %d) is an overlap that the proof "
                        "does not model" % (rect.layer, rect.box(), old[1].layer, old[1].box(),
                                            xs[i], ys[j]), cell=cell, step="proof")
                keep = old is not None and layer == old[0] and layer != rect.layer
                grid[(i, j)] = (layer, old[1] if keep else rect)

    # runs along each row, then runs of equal runs up the rows
    tiles = []
    open_runs = {}
    for j in range(len(ys) - 1):
        runs = []
        i = 0
        while i < len(xs) - 1:
            cell_paint = grid.get((i, j))
            if cell_paint is None:
                i += 1
                continue
            start = i
            while i < len(xs) - 1 and grid.get((i, j)) is not None \
                    and grid[(i, j)][0] == cell_paint[0] \
                    and (grid[(i, j)][1] is cell_paint[1] or not by_source):
                i += 1
            key = id(cell_paint[1]) if by_source else 0
            runs.append((start, i, cell_paint[0], key, cell_paint[1]))
        still_open = {}
        for start, stop, layer, key, source in runs:
            run_key = (start, stop, layer, key)
            if run_key in open_runs:
                still_open[run_key] = open_runs.pop(run_key)
            else:
                still_open[run_key] = [j, source]
        for (start, stop, layer, _), (first_row, source) in open_runs.items():
            tiles.append(Tile(layer, xs[start], ys[first_row], xs[stop], ys[j], source, 0))
        open_runs = still_open
    for (start, stop, layer, _), (first_row, source) in open_runs.items():
        tiles.append(Tile(layer, xs[start], ys[first_row], xs[stop], ys[-1], source, 0))
    tiles.sort(key=lambda tile: (tile.y0, tile.x0, tile.layer))
    for tile in tiles:
        tile.number = number
        number += 1
    return tiles, number


class Geometry:
    """The layout as Magic holds it: one set of disjoint tiles per plane."""

    def __init__(self, layout):
        self.cell = layout.cell
        by_plane = {}
        for rect in layout.rects:
            if rect.layer not in PLANES or rect.layer in HINTS:
                raise GeneratorError("layer %s is not known to the proof" % rect.layer,
                                     cell=self.cell, step="proof")
            for plane in PLANES[rect.layer]:
                by_plane.setdefault(plane, []).append(rect)
        for layer, boxes in layout.hints.items():
            if layer not in HINTS:
                raise GeneratorError("mask hint %s is not known to the proof" % layer,
                                     cell=self.cell, step="proof")
            for box in boxes:
                try:
                    by_plane.setdefault(layer, []).append(Rect(layer, *box, name="mask hint"))
                except ValueError as error:
                    raise GeneratorError("mask hint %s: %s" % (layer, error),
                                         cell=self.cell, step="proof")
        self.tiles = {}
        self.buckets = {}
        self.count = 0
        for plane in sorted(by_plane):
            tiles, self.count = _resolve(self.cell, by_plane[plane], self.count)
            self._keep(plane, tiles)

    def _keep(self, plane, tiles):
        self.tiles[plane] = tiles
        buckets = {}
        for tile in tiles:
            for key in self._keys(tile.box(), 0):
                buckets.setdefault(key, []).append(tile)
        self.buckets[plane] = buckets

    def union(self, plane, layers):
        """Name of a plane holding the union of the layers as maximal strips."""
        name = "%s:%s" % (plane, ",".join(layers))
        if name not in self.tiles:
            parts = self.of(plane, layers)
            rects = [Rect("union", *tile.box()) for tile in parts]
            tiles, self.count = _resolve(self.cell, rects, self.count, by_source=False)
            for tile in tiles:
                below = {part.layer for part in self.near(plane, tile.box(), 0, layers)
                         if min(part.x1, tile.x1) > max(part.x0, tile.x0)
                         and min(part.y1, tile.y1) > max(part.y0, tile.y0)}
                tile.layer = "+".join(layer for layer in layers if layer in below)
                tile.source = Rect(tile.layer, *tile.box())
            self._keep(name, tiles)
        return name

    @staticmethod
    def _keys(box, margin):
        x0, y0, x1, y1 = box
        for bx in range((x0 - margin) // BUCKET, (x1 + margin) // BUCKET + 1):
            for by in range((y0 - margin) // BUCKET, (y1 + margin) // BUCKET + 1):
                yield bx, by

    def of(self, plane, layers=None):
        return [tile for tile in self.tiles.get(plane, ())
                if layers is None or tile.layer in layers]

    def near(self, plane, box, margin, layers=None):
        """Tiles of a plane within margin of box (closed), in a fixed order."""
        buckets = self.buckets.get(plane, {})
        x0, y0, x1, y1 = box
        found = {}
        for key in self._keys(box, margin):
            for tile in buckets.get(key, ()):
                if layers is not None and tile.layer not in layers:
                    continue
                if tile.x1 >= x0 - margin and tile.x0 <= x1 + margin \
                        and tile.y1 >= y0 - margin and tile.y0 <= y1 + margin:
                    found[tile.number] = tile
        return [found[number] for number in sorted(found)]

    def regions(self, plane, layers=None):
        """Connected regions of the layers, joined where tiles share an edge."""
        tiles = self.of(plane, layers)
        parent = {tile.number: tile.number for tile in tiles}

        def root(number):
            while parent[number] != number:
                parent[number] = parent[parent[number]]
                number = parent[number]
            return number

        for tile in tiles:
            for other in self.near(plane, tile.box(), 0, layers):
                if other.number > tile.number and _adjacent(tile, other):
                    parent[root(other.number)] = root(tile.number)
        region = {tile.number: root(tile.number) for tile in tiles}
        members = {}
        for tile in tiles:
            members.setdefault(region[tile.number], []).append(tile)
        return region, [members[key] for key in sorted(members)]


def _planes(rule):
    """Plane of each list of a rule; a list of contacts alone takes the plane of
    the other list where the contacts have one."""
    def options(types):
        known = [t for t in types if t in PLANES]
        if not known:
            return None, []
        shared = set.intersection(*(set(PLANES[t]) for t in known))
        if not shared:
            raise GeneratorError("rule %s: the types %s share no plane"
                                 % (rule.name, ", ".join(known)), step="proof")
        return known, [plane for plane in PLANES[known[0]] if plane in shared]

    def choose(types, other):
        known, planes = options(types)
        if not known:
            return None
        single = [PLANES[t][0] for t in known if len(PLANES[t]) == 1]
        if single:
            return single[0]
        return other if other in planes else planes[0]

    hint = None
    if rule.b:
        known, planes = options(rule.b)
        hint = planes[0] if known and len(planes) == 1 else None
    first = choose(rule.a, hint)
    second = choose(rule.b, first) if rule.b else None
    return first, second


# FINDINGS
def _half(value):
    return "%d" % (value // 2) if value % 2 == 0 else "%.1f" % (value / 2)


@dataclass
class Finding:
    cell: str
    rule: object
    first: str
    second: str
    point: tuple             # witness, half units
    detail: str = ""

    def __str__(self):
        text = "%s: sat: %s (%s) " % (self.cell, self.rule.id, self.rule.kind)
        if self.second:
            text += "between %s and %s" % (self.first, self.second)
        else:
            text += "in %s" % self.first
        text += " at (%s %s)" % (_half(self.point[0]), _half(self.point[1]))
        return text + (", " + self.detail if self.detail else "")


class Findings(list):
    """Violations of one layout, with the number of rules and of z3 checks run."""

    def __init__(self, items=(), rules=0, queries=0):
        super().__init__(items)
        self.rules = rules
        self.queries = queries


# Z3 QUERY
def _num(value):
    return str(value) if value >= 0 else "(- %d)" % -value


def _plus(term, offset):
    if offset == 0:
        return term
    return "(+ %s %d)" % (term, offset) if offset > 0 else "(- %s %d)" % (term, -offset)


def _and(terms):
    terms = list(terms)
    if not terms:
        return "true"
    return terms[0] if len(terms) == 1 else "(and %s)" % " ".join(terms)


def _or(terms):
    terms = list(terms)
    if not terms:
        return "false"
    return terms[0] if len(terms) == 1 else "(or %s)" % " ".join(terms)


class Query:
    """One z3 query for one rule: is any of its candidate violations possible?

    Formulas are written as SMT-LIB text and parsed once, which is far quicker
    than building them term by term through the Python API."""

    WITNESSES = ("px", "py", "qx", "qy", "mx", "my", "step")

    def __init__(self, cell, rule):
        self.cell = cell
        self.rule = rule
        self.fixed = {}
        self.pending = set()
        self.items = []

    def half(self, tile):
        """Doubled coordinates of a tile, as terms over its fixed z3 constants."""
        if tile.number not in self.fixed:
            names = tuple("t%d_%s" % (tile.number, end) for end in ("x0", "y0", "x1", "y1"))
            self.fixed[tile.number] = (tile, names, tuple("(* 2 %s)" % name for name in names))
        self.pending.add(tile.number)
        return self.fixed[tile.number][2]

    def consts(self, tile):
        self.half(tile)
        return self.fixed[tile.number][1]

    def inside(self, x, y, tile):
        x0, y0, x1, y1 = self.half(tile)
        return "(and (<= %s %s) (<= %s %s) (<= %s %s) (<= %s %s))" % (x0, x, x, x1, y0, y, y, y1)

    def outside(self, x, y, tile):
        x0, y0, x1, y1 = self.half(tile)
        return "(or (< %s %s) (> %s %s) (< %s %s) (> %s %s))" % (x, x0, x, x1, y, y0, y, y1)

    def in_any(self, x, y, tiles):
        return _or(self.inside(x, y, tile) for tile in tiles)

    def in_none(self, x, y, tiles):
        return _and(self.outside(x, y, tile) for tile in tiles)

    def on_side(self, x, y, tile, side):
        """A point of the open side of a tile."""
        x0, y0, x1, y1 = self.half(tile)
        if side in ("left", "right"):
            edge = x0 if side == "left" else x1
            return "(and (= %s %s) (< %s %s) (< %s %s))" % (x, edge, y0, y, y, y1)
        edge = y0 if side == "bottom" else y1
        return "(and (= %s %s) (< %s %s) (< %s %s))" % (y, edge, x0, x, x, x1)

    def add(self, formula, report):
        self.items.append((formula, report, self.pending))
        self.pending = set()

    def text(self, items):
        lines = ["(declare-const %s Int)" % name for name in self.WITNESSES + ("item",)]
        for number in sorted(set().union(*(used for _, _, used in items))):
            tile, names, _ = self.fixed[number]
            for name, value in zip(names, tile.box()):
                lines.append("(declare-const %s Int)" % name)
                lines.append("(assert (= %s %s))" % (name, _num(value)))
        lines.append("(assert (and (>= item 0) (< item %d)))" % len(items))
        for number, (formula, _, _) in enumerate(items):
            lines.append("(assert (=> (= item %d) %s))" % (number, formula))
        return "\n".join(lines)

    def solve(self, rlimit):
        """Pose the candidates, CHUNK at a time; return the findings and the z3 checks."""
        findings = []
        checks = 0
        for start in range(0, max(len(self.items), 1), CHUNK):
            found, count = self._solve(self.items[start:start + CHUNK], rlimit,
                                       LISTED - len(findings))
            findings.extend(found)
            checks += count
            if len(findings) >= LISTED:
                findings.append(Finding(self.cell, self.rule, "the layout", "",
                                        findings[-1].point,
                                        "listing stopped after %d violations" % LISTED))
                break
        return findings, checks

    def _solve(self, items, rlimit, room):
        solver = z3.Solver()
        solver.set("random_seed", 1)
        solver.set("rlimit", rlimit)
        solver.from_string(self.text(items))
        pick = z3.Int("item")
        findings = []
        checks = 0
        while len(findings) < room:
            checks += 1
            result = solver.check()
            if result == z3.unsat:
                break
            if result != z3.sat:
                raise GeneratorError("rule %s: z3 returned %s (%s)"
                                     % (self.rule.name, result, solver.reason_unknown()),
                                     cell=self.cell, step="proof", solver="z3")
            model = solver.model()
            number = model.eval(pick).as_long()

            def value(name):
                return model.eval(z3.Int(name), model_completion=True).as_long()

            findings.append(items[number][1](value))
            solver.add(pick != number)
        return findings, checks


# RULE KINDS
# Each kind lists candidate violations among tiles near each other and z3
# decides every one. Distances are Chebyshev (square corners), which is
# stricter than the Euclidean corners of Magic's DRC. Where the checks depart
# from Magic's edge rules they are stricter:
#   width is checked from every edge in all four directions and at every
#   concave corner, where Magic checks one way and one end of each edge;
#   directional surround needs the whole x or the whole y expansion covered,
#   where Magic asks for one of the two sides at each corner of the contact.
# The corner extensions of Magic's overhang rule are not posed. Only the cell
# itself is checked, never its neighbours at abutment.

def _spacing(query, geometry, rule):
    plane_a, plane_b = _planes(rule)
    corner_ok = _corner_types(rule)
    both = set(rule.a) | set(rule.b)
    symmetric = set(rule.a) == set(rule.b) and plane_a == plane_b
    layers_a, layers_b, cover_layers = rule.a, rule.b, both
    region = {}
    if rule.touching == "ok":
        if plane_a != plane_b:
            raise GeneratorError("rule %s: touching_ok across planes is not modelled"
                                 % rule.name, cell=geometry.cell, step="proof")
        if symmetric:
            plane_a = plane_b = geometry.union(plane_a, rule.a)
            layers_a = layers_b = cover_layers = None
        region, _ = geometry.regions(plane_a, cover_layers)
    for first in geometry.of(plane_a, layers_a):
        for second in geometry.near(plane_b, first.box(), rule.value, layers_b):
            if second is first or (symmetric and second.number < first.number):
                continue
            if region and region[first.number] == region[second.number]:
                if not _adjacent(first, second):
                    _notch(query, geometry, rule, plane_a, cover_layers, first, second)
                continue
            if corner_ok and _filled_corner(geometry, plane_a, first, second,
                                            set(rule.a) | set(corner_ok)):
                continue
            _pair(query, rule, first, second)


def _corner_types(rule):
    words = rule.magic.split()
    if "corner_ok" not in words:
        return ()
    name = words[words.index("corner_ok") + 1]
    if name not in CORNER_TYPES:
        raise GeneratorError("rule %s: corner_ok %s is not modelled" % (rule.name, name),
                             step="proof")
    return CORNER_TYPES[name]


def _filled_corner(geometry, plane, first, second, fill):
    """Magic skips the corner of first that faces second when fill lies beside it."""
    gap_x, gap_y = _gaps(first, second)
    if gap_x < 0 or gap_y < 0:
        return False
    dx = 1 if second.x0 >= first.x1 else -1
    dy = 1 if second.y0 >= first.y1 else -1
    corner_x = first.x1 if dx > 0 else first.x0
    corner_y = first.y1 if dy > 0 else first.y0
    for ox, oy in ((dx, -dy), (-dx, dy)):
        x, y = 2 * corner_x + ox, 2 * corner_y + oy
        for tile in geometry.near(plane, (corner_x, corner_y, corner_x, corner_y), 0, fill):
            if 2 * tile.x0 <= x <= 2 * tile.x1 and 2 * tile.y0 <= y <= 2 * tile.y1:
                return True
    return False


def _pair(query, rule, first, second):
    q = query
    limit = 2 * rule.value
    formula = _and([q.inside("px", "py", first), q.inside("qx", "qy", second),
                    "(< (- px qx) %d)" % limit, "(< (- qx px) %d)" % limit,
                    "(< (- py qy) %d)" % limit, "(< (- qy py) %d)" % limit])

    def report(value):
        gap_x, gap_y = _gaps(first, second)
        return Finding(query.cell, rule, first.describe(), second.describe(),
                       (value("px"), value("py")),
                       "distance %d, rule %d" % (max(gap_x, gap_y, 0), rule.value))

    q.add(formula, report)


def _notch(query, geometry, rule, plane, layers, first, second):
    """A gap narrower than the rule between two parts of one connected region."""
    q = query
    gap_x, gap_y = _gaps(first, second)
    low_x, high_x = (first, second) if first.x1 <= second.x0 else (second, first)
    low_y, high_y = (first, second) if first.y1 <= second.y0 else (second, first)
    limit = 2 * rule.value
    f0, f1 = q.half(first), q.half(second)
    if gap_x == 0 and gap_y == 0:
        # corners that touch at one point: the two other quadrants must be filled
        hx, hy = q.half(low_x)[2], q.half(low_y)[3]
        offsets = ((1, -1), (-1, 1)) if low_x is low_y else ((-1, -1), (1, 1))
        box = (low_x.x1, low_y.y1, low_x.x1, low_y.y1)
        covers = geometry.near(plane, box, 0, layers)
        (ax, ay), (bx, by) = offsets
        formula = _and(["(= mx %s)" % _plus(hx, ax), "(= my %s)" % _plus(hy, ay),
                        "(= qx %s)" % _plus(hx, bx), "(= qy %s)" % _plus(hy, by),
                        q.in_none("mx", "my", covers), q.in_none("qx", "qy", covers)])
    else:
        lx, hx = q.half(low_x)[2], q.half(high_x)[0]
        ly, hy = q.half(low_y)[3], q.half(high_y)[1]
        if gap_x > 0 and gap_y > 0:
            witness = ["(< %s mx)" % lx, "(< mx %s)" % hx, "(< %s my)" % ly, "(< my %s)" % hy,
                       "(< (- %s %s) %d)" % (hx, lx, limit), "(< (- %s %s) %d)" % (hy, ly, limit)]
            box = (low_x.x1, low_y.y1, high_x.x0, high_y.y0)
        elif gap_x > 0:
            witness = ["(< %s mx)" % lx, "(< mx %s)" % hx,
                       "(<= %s my)" % f0[1], "(<= %s my)" % f1[1],
                       "(<= my %s)" % f0[3], "(<= my %s)" % f1[3],
                       "(< (- %s %s) %d)" % (hx, lx, limit)]
            box = (low_x.x1, max(first.y0, second.y0), high_x.x0, min(first.y1, second.y1))
        else:
            witness = ["(< %s my)" % ly, "(< my %s)" % hy,
                       "(<= %s mx)" % f0[0], "(<= %s mx)" % f1[0],
                       "(<= mx %s)" % f0[2], "(<= mx %s)" % f1[2],
                       "(< (- %s %s) %d)" % (hy, ly, limit)]
            box = (max(first.x0, second.x0), low_y.y1, min(first.x1, second.x1), high_y.y0)
        covers = geometry.near(plane, box, 0, layers)
        formula = _and(witness + [q.in_none("mx", "my", covers)])

    def report(value):
        return Finding(query.cell, rule, first.describe(), second.describe(),
                       (value("mx"), value("my")),
                       "gap %d within one region, rule %d" % (max(gap_x, gap_y, 0), rule.value))

    q.add(formula, report)


def _surround(query, geometry, rule):
    plane_a, plane_b = _planes(rule)
    q = query
    reach = 2 * rule.value
    for inner in geometry.of(plane_a, rule.a):
        covers = geometry.near(plane_b, inner.box(), rule.value, rule.b)
        if plane_a == plane_b:
            covers += [tile for tile in geometry.near(plane_a, inner.box(), rule.value, rule.a)
                       if tile not in covers]
        x0, y0, x1, y1 = q.half(inner)
        if rule.mode == "all":
            formula = _and(["(<= (- %s %d) px)" % (x0, reach), "(<= px (+ %s %d))" % (x1, reach),
                            "(<= (- %s %d) py)" % (y0, reach), "(<= py (+ %s %d))" % (y1, reach),
                            q.in_none("px", "py", covers)])
        else:
            formula = _and(["(<= (- %s %d) px)" % (x0, reach), "(<= px (+ %s %d))" % (x1, reach),
                            "(<= %s py)" % y0, "(<= py %s)" % y1, q.in_none("px", "py", covers),
                            "(<= %s qx)" % x0, "(<= qx %s)" % x1,
                            "(<= (- %s %d) qy)" % (y0, reach), "(<= qy (+ %s %d))" % (y1, reach),
                            q.in_none("qx", "qy", covers)])
        q.add(formula, _surround_report(query, geometry, rule, plane_b, inner))


def _surround_report(query, geometry, rule, plane, inner):
    def report(value):
        outer = geometry.near(plane, inner.box(), 0, rule.b)
        second = outer[0].describe() if outer else "no %s" % ",".join(rule.b)
        detail = "rule %d%s" % (rule.value, " in neither x nor y" if rule.mode == "directional"
                                else "")
        return Finding(query.cell, rule, inner.describe(), second,
                       (value("px"), value("py")), detail)
    return report


def _walk(nx, ny):
    """Terms of the witness m, step half units from p along (nx, ny)."""
    def along(base, n):
        return base if n == 0 else "(%s %s step)" % ("+" if n > 0 else "-", base)
    return "(= mx %s)" % along("px", nx), "(= my %s)" % along("py", ny)


def _overhang(query, geometry, rule):
    """Every side of b that faces a or nothing has a, or b, beyond it for value."""
    plane, other = _planes(rule)
    if plane is None or other is None:
        return
    if plane != other:
        raise GeneratorError("rule %s: overhang across planes is not modelled" % rule.name,
                             cell=geometry.cell, step="proof")
    q = query
    reach = 2 * rule.value
    cover_layers = set(rule.a) | set(rule.b)
    for tile in geometry.of(plane, rule.b):
        for side, (nx, ny) in SIDES.items():
            strip = _strip(tile, side, rule.value)
            stoppers = [near for near in geometry.near(plane, _strip(tile, side, 1), 0)
                        if near.layer not in rule.a]
            covers = geometry.near(plane, strip, 0, cover_layers)
            formula = _and([q.on_side("px", "py", tile, side),
                            q.in_none(_plus("px", nx), _plus("py", ny), stoppers),
                            "(>= step 1)", "(<= step %d)" % reach, *_walk(nx, ny),
                            q.in_none("mx", "my", covers)])
            q.add(formula, _edge_report(query, geometry, rule, plane, tile, side, rule.a,
                                        "overhang shorter than %d" % rule.value))


def _extend(query, geometry, rule):
    """Where a abuts b, a reaches value away from b (exactly value with exact)."""
    plane, other = _planes(rule)
    if plane is None or other is None:
        return
    if plane != other:
        raise GeneratorError("rule %s: extend across planes is not modelled" % rule.name,
                             cell=geometry.cell, step="proof")
    q = query
    reach = 2 * rule.value
    for tile in geometry.of(plane, rule.a):
        for side, (nx, ny) in SIDES.items():
            bases = geometry.near(plane, _strip(tile, side, 1), 0, rule.b)
            if not bases:
                continue
            body = geometry.near(plane, _strip(tile, side, -rule.value - 1), 0, rule.a)
            touching = [q.on_side("px", "py", tile, side),
                        q.in_any(_plus("px", nx), _plus("py", ny), bases)]
            short = _and(touching + ["(>= step 1)", "(<= step %d)" % reach, *_walk(-nx, -ny),
                                     q.in_none("mx", "my", body)])
            q.add(short, _edge_report(query, geometry, rule, plane, tile, side, rule.b,
                                      "extension shorter than %d" % rule.value))
            if rule.exact:
                overlong = _and(touching + ["(= step %d)" % (reach + 1), *_walk(-nx, -ny),
                                            q.in_any("mx", "my", body)])
                q.add(overlong, _edge_report(query, geometry, rule, plane, tile, side, rule.b,
                                             "extension longer than %d (exact_width)"
                                             % rule.value))


def _strip(tile, side, depth):
    """Box of the band beside a side, depth outward (inward when negative)."""
    x0, y0, x1, y1 = tile.box()
    if side == "left":
        return (min(x0 - depth, x0), y0, max(x0 - depth, x0), y1)
    if side == "right":
        return (min(x1, x1 + depth), y0, max(x1, x1 + depth), y1)
    if side == "bottom":
        return (x0, min(y0 - depth, y0), x1, max(y0 - depth, y0))
    return (x0, min(y1, y1 + depth), x1, max(y1, y1 + depth))


def _edge_report(query, geometry, rule, plane, tile, side, layers, detail):
    def report(value):
        nx, ny = SIDES[side]
        x, y = value("px") + nx, value("py") + ny
        beside = [near for near in geometry.near(plane, _strip(tile, side, 1), 0, layers)
                  if 2 * near.x0 <= x <= 2 * near.x1 and 2 * near.y0 <= y <= 2 * near.y1]
        second = beside[0].describe() if beside else "nothing (%s side)" % side
        return Finding(query.cell, rule, tile.describe(), second,
                       (value("px"), value("py")), detail)
    return report


def _width(query, geometry, rule):
    """Width of the union of the listed types, checked as Magic's edge rule does
    but four ways: from every edge the union reaches value inward, and at every
    concave corner, or where two corners touch, the value square across the
    corner lies in the union."""
    plane, _ = _planes(rule)
    if plane is None:
        return
    q = query
    reach = 2 * rule.value
    plane = geometry.union(plane, rule.a)
    tiles = geometry.of(plane)

    def local(box):
        return geometry.near(plane, box, 0)

    for tile in tiles:
        for side, (nx, ny) in SIDES.items():
            beyond = [near for near in local(_strip(tile, side, 1)) if near is not tile]
            if _covered(tile, side, beyond):
                continue
            body = [tile] + [near for near in local(_strip(tile, side, -rule.value))
                             if near is not tile]
            formula = _and([q.on_side("px", "py", tile, side),
                            q.in_none(_plus("px", nx), _plus("py", ny), beyond),
                            "(>= step 1)", "(<= step %d)" % reach, *_walk(-nx, -ny),
                            q.in_none("mx", "my", body)])
            q.add(formula, _width_report(query, rule, tile, "narrower than %d from its "
                                         "%s edge" % (rule.value, side)))

    # corners where two or more tiles meet, which holds every concave corner
    corners = {}
    for tile in tiles:
        for corner in ((tile.x0, tile.y0), (tile.x1, tile.y0), (tile.x0, tile.y1),
                       (tile.x1, tile.y1)):
            corners.setdefault(corner, []).append(tile)
    for (cx, cy), owners in sorted(corners.items()):
        touching = local((cx, cy, cx, cy))
        if len(touching) < 2:
            continue
        owner = owners[0]
        hx = q.half(owner)[0 if cx == owner.x0 else 2]
        hy = q.half(owner)[1 if cy == owner.y0 else 3]
        for ox, oy in QUADRANTS:
            square = (min(cx, cx - ox * rule.value), min(cy, cy - oy * rule.value),
                      max(cx, cx - ox * rule.value), max(cy, cy - oy * rule.value))
            concave = [q.in_none(_plus(hx, ox), _plus(hy, oy), touching),
                       q.in_any(_plus(hx, ox), _plus(hy, -oy), touching),
                       q.in_any(_plus(hx, -ox), _plus(hy, oy), touching)]
            low_x, high_x = sorted((0, -ox * reach))
            low_y, high_y = sorted((0, -oy * reach))
            formula = _and(concave + ["(<= %s mx)" % _plus(hx, low_x),
                                      "(<= mx %s)" % _plus(hx, high_x),
                                      "(<= %s my)" % _plus(hy, low_y),
                                      "(<= my %s)" % _plus(hy, high_y),
                                      q.in_none("mx", "my", local(square))])
            q.add(formula, _width_report(query, rule, owner,
                                         "concave corner at (%d %d) without a %d square "
                                         "across it" % (cx, cy, rule.value)))


def _covered(tile, side, others):
    """True when others cover the whole outer side of tile, so it is no edge."""
    if side in ("left", "right"):
        edge = tile.x0 if side == "left" else tile.x1
        spans = sorted((t.y0, t.y1) for t in others if t.x0 <= edge <= t.x1)
        low, high = tile.y0, tile.y1
    else:
        edge = tile.y0 if side == "bottom" else tile.y1
        spans = sorted((t.x0, t.x1) for t in others if t.y0 <= edge <= t.y1)
        low, high = tile.x0, tile.x1
    reached = low
    for start, stop in spans:
        if start > reached:
            return False
        reached = max(reached, stop)
    return reached >= high


def _width_report(query, rule, tile, detail):
    def report(value):
        return Finding(query.cell, rule, tile.describe(), "",
                       (value("mx"), value("my")), detail)
    return report


def _area(query, geometry, rule):
    plane, _ = _planes(rule)
    if plane is None:
        return
    q = query
    _, regions = geometry.regions(geometry.union(plane, rule.a))
    for members in regions:
        terms = []
        for tile in members:
            x0, y0, x1, y1 = q.consts(tile)
            terms.append("(* (- %s %s) (- %s %s))" % (x1, x0, y1, y0))
        formula = "(< (+ 0 %s) %d)" % (" ".join(terms), rule.value)
        total = sum((tile.x1 - tile.x0) * (tile.y1 - tile.y0) for tile in members)

        def report(value, members=members, total=total):
            return Finding(query.cell, rule, members[0].describe(), "",
                           (2 * members[0].x0, 2 * members[0].y0),
                           "region of %d shapes has area %d, rule %d"
                           % (len(members), total, rule.value))
        q.add(formula, report)


CHECKS = {
    "width": _width,
    "spacing": _spacing,
    "surround": _surround,
    "overhang": _overhang,
    "extend": _extend,
    "area": _area,
}


def prove(layout, table, rlimit=RLIMIT):
    """Prove every rule of the table on the layout; return the violations found."""
    if not isinstance(rlimit, int) or rlimit <= 0:
        raise GeneratorError("rlimit must be a positive whole number", cell=layout.cell,
                             step="proof")
    z3.set_param("smt.random_seed", 1)
    z3.set_param("sat.random_seed", 1)
    geometry = Geometry(layout)
    findings = Findings()
    for rule in table.rules:
        query = Query(layout.cell, rule)
        CHECKS[rule.kind](query, geometry, rule)
        found, checks = query.solve(rlimit)
        findings.extend(found)
        findings.rules += 1
        findings.queries += checks
    return findings


# COMMAND LINE
def _template_kit(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise GeneratorError("cannot read template %s: %s" % (path, error.strerror),
                             step="proof")
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError("template %s is not valid TOML: %s" % (path, error), step="proof")
    if not isinstance(data.get("kit"), str):
        raise GeneratorError("template %s names no kit" % path, step="proof")
    return data["kit"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m iglatchslice.proof",
        description="Prove built Magic layouts against the design-rule table with z3.")
    parser.add_argument("--rules", required=True, help="design-rule table (TOML)")
    parser.add_argument("--template", default="spec/template.toml",
                        help="template whose kit the table must be for")
    parser.add_argument("--rlimit", type=int, default=RLIMIT,
                        help="z3 resource limit of one check (default %(default)d)")
    parser.add_argument("layouts", nargs="+", help=".mag files")
    args = parser.parse_args(argv)

    try:
        table = load_rules(args.rules, kit=_template_kit(args.template))
    except GeneratorError as error:
        print("proof: %s" % error)
        return 1

    failed = False
    for path in args.layouts:
        name = Path(path).stem
        try:
            layout = read_mag(path)
            findings = prove(layout, table, rlimit=args.rlimit)
        except (GeneratorError, ValueError) as error:
            prefix = "" if getattr(error, "cell", None) else name + ": "
            print("%s%s" % (prefix, error))
            failed = True
            continue
        for finding in findings:
            print(finding)
        if findings:
            failed = True
        else:
            print("%s: proved, %d rules, %d queries" % (layout.cell, findings.rules,
                                                         findings.queries))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
