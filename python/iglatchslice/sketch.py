from . import GeneratorError
from .geometry import Sketch
from .tracks import SUPPLY, gate_key

CONTACT = 34                 # licon, mcon squares (0.17 um)


class RowPlan:
    """Fixed y positions of the template's rows, in internal units."""

    def __init__(self, template, rules):
        self.height = template.height
        self.ndiff_bottom = template.value("rows", "ndiff_bottom")
        self.pdiff_top = template.value("rows", "pdiff_top")
        self.ndiff_top_max = template.value("rows", "ndiff_top_max")
        self.pdiff_bottom_min = template.value("rows", "pdiff_bottom_min")
        self.polycont = template.span("rows", "polycont")
        self.poly_end = template.value("rows", "poly_end_min")
        if self.polycont[1] - self.polycont[0] != CONTACT:
            raise GeneratorError("template polycont row is not one contact tall", step="sketch")
        rail = template.value("rails", "locali_width")
        self.rail_li = (rail // 2, self.height - rail // 2)   # inner edges of the li1 rails
        self.rules = rules
        self.li_space = self.rule("spacing", "locali", "locali", rule_id="li.3")
        self.contact_space = self.rule("spacing", "ndiffc", "ndiffc", rule_id="licon.2")
        self.contact_to_gate = self.rule("spacing", "ndiffc", "nfet", rule_id="licon.11")
        self.li_over_contact = self.rule("surround", "ndiffc", "locali", mode="directional")
        self.diff_over_contact = self.rule("surround", "ndiffc", "ndiff", mode="directional")
        self.diff_around_contact = self.rule("surround", "ndiffc", "ndiff", mode="all")
        self.diff_past_gate = self.rule("overhang", "ndiff", "nfet")
        self.poly_over_gate = self.rule("overhang", "poly", "nfet")
        self.poly_over_pc_all = self.rule("surround", "polycont", "poly", mode="all")
        self.limits = {"nfet": (template.width_min, self.ndiff_top_max - self.ndiff_bottom),
                       "pfet": (template.width_min, self.pdiff_top - self.pdiff_bottom_min)}
        if self.ndiff_bottom - self.poly_over_gate < self.poly_end:
            raise GeneratorError("the n gate's poly end crosses the cell edge margin", step="sketch")
        if self.pdiff_top + self.poly_over_gate > self.height - self.poly_end:
            raise GeneratorError("the p gate's poly end crosses the cell edge margin", step="sketch")

    def rule(self, kind, a, b, mode=None, rule_id=None):
        values = [r.value for r in self.rules.of_kind(kind)
                  if a in r.a and b in r.b and (mode is None or r.mode == mode)
                  and (rule_id is None or r.id == rule_id)]
        if not values:
            raise GeneratorError("the rule table has no %s rule%s of %s and %s"
                                 % (kind, " " + rule_id if rule_id else "", a, b), step="sketch")
        return max(values)

    def contacts(self, low, high, what):
        """Centre as many contacts as fit in [low, high] at the contact pitch."""
        pitch = CONTACT + self.contact_space
        if high - low < CONTACT:
            raise GeneratorError("no room for a contact in %s (%d to %d)" % (what, low, high),
                                 step="sketch")
        count = (high - low - CONTACT) // pitch + 1
        used = CONTACT + (count - 1) * pitch
        start = low + (high - low - used) // 2
        return [(start + i * pitch, start + i * pitch + CONTACT) for i in range(count)]


def build_sketch(placement, routing, plan, ports):
    """Rectangles on Magic's layers, their y fixed by the row plan and x left to compaction."""
    sketch = Sketch(placement.cell)
    pc_low, pc_high = plan.polycont
    middle = (pc_low, pc_high)
    gates = {}

    # GATES AND POLY COLUMNS
    # A column is drawn as its gates and the plain poly between and beyond
    # them, so that poly-to-diffusion rules see only poly that is no gate.
    for column, net in enumerate(placement.gates):
        key = gate_key(column)
        p, n = placement.p[column], placement.n[column]
        gates[column] = {}
        for placed, kind in ((n, "nfet"), (p, "pfet")):
            if not placed:
                continue
            width = placed.finger.width
            y0, y1 = ((plan.ndiff_bottom, plan.ndiff_bottom + width) if kind == "nfet"
                      else (plan.pdiff_top - width, plan.pdiff_top))
            gates[column][kind] = sketch.add(kind, y0, y1, key, net=net,
                                             name="%s %s" % (kind, placed.finger.label))
        low = gates[column]["nfet"].y1 if n else pc_low - plan.poly_over_pc_all
        high = gates[column]["pfet"].y0 if p else pc_high + plan.poly_over_pc_all
        parts = [sketch.add("poly", low, high, key, net=net, name="gate column %d" % column)]
        if n:
            parts.append(sketch.add("poly", plan.ndiff_bottom - plan.poly_over_gate,
                                    plan.ndiff_bottom, key, net=net,
                                    name="gate column %d n end" % column))
        if p:
            parts.append(sketch.add("poly", plan.pdiff_top, plan.pdiff_top + plan.poly_over_gate,
                                    key, net=net, name="gate column %d p end" % column))
        gates[column]["poly"] = parts[0]
        gates[column]["parts"] = parts
        for kind in ("nfet", "pfet"):
            if kind in gates[column]:
                for part in parts:
                    if part.y0 == gates[column][kind].y1 or part.y1 == gates[column][kind].y0:
                        sketch.join(part, gates[column][kind])
                        sketch.same(part, 0, gates[column][kind], 0)
                        sketch.same(part, 1, gates[column][kind], 1)
        for part in parts[1:]:
            sketch.same(part, 0, parts[0], 0)
            sketch.same(part, 1, parts[0], 1)

    # DIFFUSION PIECES AND CONTACTS
    # A diffusion end is tied to its gate, so that an end with slack does not
    # drift away from the gate and leave long diffusion behind.
    end_reach = max(plan.diff_past_gate,
                    plan.contact_to_gate + CONTACT + plan.diff_around_contact)
    stacks = {}
    for piece in routing.pieces:
        diff = "ndiff" if piece.kind == "nfet" else "pdiff"
        row = placement.row(piece.kind)
        widths = [row[c].finger.width for c in (piece.left_gate, piece.right_gate) if c >= 0]
        height = max(widths)
        y0, y1 = ((plan.ndiff_bottom, plan.ndiff_bottom + height) if piece.kind == "nfet"
                  else (plan.pdiff_top - height, plan.pdiff_top))
        area = sketch.add(diff, y0, y1, piece.key, net=piece.net,
                          name="%s diffusion %s" % (piece.kind, piece.net))
        for side, column in ((0, piece.left_gate), (1, piece.right_gate)):
            if column >= 0:
                gate = gates[column][piece.kind]
                if side == 0:
                    sketch.same(gate, 1, area, 0)
                else:
                    sketch.same(area, 1, gate, 0)
                sketch.join(area, gate)
        if piece.left_gate < 0 <= piece.right_gate:
            sketch.same(area, 0, gates[piece.right_gate][piece.kind], 0, end_reach)
        if piece.right_gate < 0 <= piece.left_gate:
            sketch.same(gates[piece.left_gate][piece.kind], 1, area, 1, end_reach)
        if not piece.contact:
            continue
        low, high = y0 + plan.diff_over_contact, y1 - plan.diff_over_contact
        supply = piece.net == SUPPLY[piece.kind]
        if not supply:
            if piece.kind == "nfet":
                low = max(low, plan.rail_li[0] + plan.li_space + plan.li_over_contact)
            else:
                high = min(high, plan.rail_li[1] - plan.li_space - plan.li_over_contact)
        cuts = []
        contact_layer = "ndiffc" if piece.kind == "nfet" else "pdiffc"
        for c0, c1 in plan.contacts(low, high, "%s %s diffusion" % (piece.kind, piece.net)):
            cut = sketch.add(contact_layer, c0, c1, piece.key, net=piece.net,
                             name="%s contact %s" % (piece.kind, piece.net))
            sketch.exact[cut.id] = CONTACT
            sketch.encloses.append((area.id, cut.id))
            sketch.join(cut, area)
            if cuts:
                sketch.same(cuts[0], 0, cut, 0)
            cuts.append(cut)
        stacks.setdefault((piece.net, piece.key), []).append((piece, cuts))

    # LI1 STRIPS
    # One strip per net and slot: where p and n contacts of a net share a slot,
    # a single strip crosses the middle track and joins them.
    strips = {}
    for (net, key), members in stacks.items():
        low, high = None, None
        for piece, cuts in members:
            piece_low = cuts[0].y0 - plan.li_over_contact
            piece_high = cuts[-1].y1 + plan.li_over_contact
            if net == SUPPLY[piece.kind]:
                if piece.kind == "nfet":
                    piece_low = -plan.rail_li[0]
                else:
                    piece_high = plan.height + plan.rail_li[0]
            if piece.to_middle:
                if piece.kind == "nfet":
                    piece_high = max(piece_high, middle[1])
                else:
                    piece_low = min(piece_low, middle[0])
            low = piece_low if low is None else min(low, piece_low)
            high = piece_high if high is None else max(high, piece_high)
        kinds = "/".join(sorted(piece.kind for piece, _ in members))
        strip = sketch.add("locali", low, high, key, net=net, name="%s strip %s" % (kinds, net))
        for piece, cuts in members:
            sketch.same(cuts[0], 0, strip, 0)
            sketch.same(cuts[0], 1, strip, 1)
            for cut in cuts:
                sketch.encloses.append((strip.id, cut.id))
                sketch.join(cut, strip)
        strips.setdefault(net, []).append((key, strip))

    # POLYCONT PADS AND POLY BARS
    pads = {}
    for group in routing.groups:
        cut = sketch.add("polycont", pc_low, pc_high, group.pad, net=group.net,
                         name="polycont %s" % group.net)
        sketch.exact[cut.id] = CONTACT
        poly_pad = sketch.add("poly", pc_low - plan.poly_over_pc_all,
                              pc_high + plan.poly_over_pc_all, group.pad, net=group.net,
                              name="poly pad %s" % group.net)
        li_pad = sketch.add("locali", pc_low, pc_high, group.pad, net=group.net,
                            name="li1 pad %s" % group.net)
        for outer in (poly_pad, li_pad):
            sketch.encloses.append((outer.id, cut.id))
            sketch.join(outer, cut)
        members = [(gate_key(c), gates[c]["poly"]) for c in range(group.first, group.last + 1)]
        members.append((group.pad, poly_pad))
        members.sort(key=lambda item: item[0])
        bar = sketch.add("poly", pc_low - plan.poly_over_pc_all, pc_high + plan.poly_over_pc_all,
                         members[0][0], members[-1][0], net=group.net, name="poly bar %s" % group.net)
        sketch.same(members[0][1], 0, bar, 0)
        sketch.same(members[-1][1], 1, bar, 1)
        for _, member in members:
            sketch.join(bar, member)
        pads.setdefault(group.net, []).append((group.pad, li_pad))

    # MIDDLE TRACK SEGMENTS
    segments = {}
    for net, (low, high) in routing.segments.items():
        items = [(key, shape) for key, shape in strips.get(net, []) + pads.get(net, [])
                 if low <= key <= high]
        items.sort(key=lambda item: item[0])
        segment = sketch.add("locali", middle[0], middle[1], low, high, net=net,
                             name="li1 track %s" % net)
        sketch.same(items[0][1], 0, segment, 0)
        sketch.same(items[-1][1], 1, segment, 1)
        for _, shape in items:
            sketch.join(segment, shape)
        segments[net] = segment

    # PIN SHAPES
    for pin in ports:
        if pin in pads:
            sketch.pins[pin] = pads[pin][0][1]
        elif pin in segments:
            sketch.pins[pin] = segments[pin]
        elif pin in strips:
            sketch.pins[pin] = strips[pin][0][1]
        else:
            raise GeneratorError("pin %s has no li1 shape to carry its label" % pin,
                                 cell=placement.cell, step="sketch")
    return sketch
