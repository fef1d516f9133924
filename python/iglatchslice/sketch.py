from dataclasses import dataclass

from . import GeneratorError
from .access import met2_grid, met2_straps, patch_size
from .geometry import NOTCH, Sketch
from .tracks import SUPPLY, gate_key

CONTACT = 34                 # licon, mcon squares (0.17 um)


class RowPlan:
    """Fixed y positions of the template's rows, in internal units."""

    def __init__(self, template, rules, row=None):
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
        # Pads take the one-direction overlaps of poly and li1 in y, where the
        # middle band has room, so that neighbouring pads sit closer in x.
        self.poly_over_pc = max(self.poly_over_pc_all,
                                self.rule("surround", "polycont", "poly", mode="directional"))
        self.li_over_pc = self.rule("surround", "polycont", "locali", mode="directional")
        self.li_pad = (self.polycont[0] - self.li_over_pc, self.polycont[1] + self.li_over_pc)
        self.gate_length = template.length
        self.met1_width = self.width("metal1")
        self.met1_space = self.rule("spacing", "metal1", "metal1", rule_id="met1.2")
        self.via_space = self.rule("spacing", "viali", "viali", rule_id="mcon.2")
        self.via_met1_all = self.rule("surround", "viali", "metal1", mode="all")
        self.via_met1_side = self.rule("surround", "viali", "metal1", mode="directional")
        self.met1_area = max(r.value for r in rules.of_kind("area") if "metal1" in r.a)
        self.levels, self.straps = routing_levels(template, self.polycont, row)
        # length and half height of a met1 stub that holds a via1 patch
        self.stub = (0, 0)
        if met2_straps(template):
            pitch, _ = met2_grid(template)
            half_x, half_y = patch_size(template)
            self.stub = (pitch + 2 * half_x, half_y)
        self.limits = {"nfet": (template.width_min, self.ndiff_top_max - self.ndiff_bottom),
                       "pfet": (template.width_min, self.pdiff_top - self.pdiff_bottom_min)}
        self.pads = pad_rows(template, self)
        self.poly_space = self.rule("spacing", "poly", "poly", rule_id="poly.2")
        self.npc_space = self.rule("spacing", "npc", "npc", rule_id="npc.2")
        self.npc_over_pc = self.rule("surround", "polycont", "npc")
        self.npc_to_gate = self.rule("spacing", "npc", "nfet", rule_id="npc.4")
        self.pc_to_n = self.rule("spacing", "polycont", "nfet", rule_id="licon.14")
        self.pc_to_p = self.rule("spacing", "polycont", "pfet", rule_id="licon.9")
        self.pc_to_psdm = self.rule("spacing", "polycont", "psdm", rule_id="licon.9")
        self.psdm_over_pdiff = self.rule("surround", "pdiff", "psdm")
        self.psdm_width = self.width("psdm")
        if self.ndiff_bottom - self.poly_over_gate < self.poly_end:
            raise GeneratorError("the n gate's poly end crosses the cell edge margin", step="sketch")
        if self.pdiff_top + self.poly_over_gate > self.height - self.poly_end:
            raise GeneratorError("the p gate's poly end crosses the cell edge margin", step="sketch")

    def pad_li(self, row):
        """A tall li1 pad over a polycont of the given row."""
        return row.polycont[0] - self.li_over_pc, row.polycont[1] + self.li_over_pc

    def pad_poly(self, row):
        return row.polycont[0] - self.poly_over_pc, row.polycont[1] + self.poly_over_pc

    def pad_meets_devices(self, row, n_top, p_bottom, gate_top, gate_bottom):
        """Whether a pad of the row comes within a rule in y of the devices at a
        neighbouring key, so that compaction must space them in x."""
        low, high = row.polycont
        if n_top is not None and low - n_top < self.pc_to_n:
            return True
        if p_bottom is not None and p_bottom - high < self.pc_to_p:
            return True
        if row.notch and p_bottom is not None and p_bottom - row.notch[1] < self.psdm_over_pdiff:
            return True
        if row.bump and gate_top is not None and row.bump[0] - gate_top < self.npc_to_gate:
            return True
        return bool(row.bump and gate_bottom is not None
                    and gate_bottom - row.bump[1] < self.npc_to_gate)

    def rule(self, kind, a, b, mode=None, rule_id=None):
        values = [r.value for r in self.rules.of_kind(kind)
                  if a in r.a and b in r.b and (mode is None or r.mode == mode)
                  and (rule_id is None or r.id == rule_id)]
        if not values:
            raise GeneratorError("the rule table has no %s rule%s of %s and %s"
                                 % (kind, " " + rule_id if rule_id else "", a, b), step="sketch")
        return max(values)

    def width(self, layer):
        values = [r.value for r in self.rules.of_kind("width") if layer in r.a]
        if not values:
            raise GeneratorError("the rule table has no width rule of %s" % layer, step="sketch")
        return max(values)

    def via_box(self, y):
        """li1-to-met1 via square centred on a track, and the met1 pad around it."""
        half = CONTACT // 2
        pad = half + self.via_met1_all
        return (y - half, y + half), (y - pad, y + pad)

    def track_box(self, level):
        if level.layer == "locali":
            return self.polycont
        half = self.met1_width // 2
        return level.y - half, level.y + half

    def piece_contacts(self, piece, row):
        """Diffusion box and contact cuts of a source/drain piece."""
        y0, y1 = self.diffusion_box(piece, row, min)
        if not piece.contact:
            return (y0, y1), []
        low, high = y0 + self.diff_over_contact, y1 - self.diff_over_contact
        if piece.net != SUPPLY[piece.kind]:
            if piece.kind == "nfet":
                low = max(low, self.rail_li[0] + self.li_space + self.li_over_contact)
            else:
                high = min(high, self.rail_li[1] - self.li_space - self.li_over_contact)
        cuts = self.contacts(low, high, "%s %s diffusion" % (piece.kind, piece.net))
        return (y0, y1), cuts

    def diffusion_box(self, piece, row, pick):
        """Rows grow from the cell edges; between unequal gates the piece is the
        narrower height, and pick=max gives the wider one."""
        height = pick(row[c].finger.width for c in (piece.left_gate, piece.right_gate) if c >= 0)
        if piece.kind == "nfet":
            return self.ndiff_bottom, self.ndiff_bottom + height
        return self.pdiff_top - height, self.pdiff_top

    def strip_base(self, piece, row):
        """li1 over a signal piece's contacts, before any reach to a track."""
        _, cuts = self.piece_contacts(piece, row)
        return cuts[0][0] - self.li_over_contact, cuts[-1][1] + self.li_over_contact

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


@dataclass(frozen=True)
class PadRow:
    """One polycont row, with what it needs of the devices at its key."""
    name: str
    polycont: tuple
    n_top: int               # highest n diffusion or gate top at the pad's key
    p_bottom: int            # lowest p diffusion or gate bottom
    bump: tuple = None       # npc beyond the band, from the band edge
    notch: tuple = None      # psdm cut back over the polycont, from the band bottom

    def fits(self, n_top, p_bottom):
        return n_top <= self.n_top and p_bottom >= self.p_bottom


def pad_rows(template, plan):
    """The middle row and the rows of [rows.pads], with limits from the rule table."""
    spacing = lambda a, b, rule_id: plan.rule("spacing", a, b, rule_id=rule_id)
    to_n = spacing("polycont", "nfet", "licon.14")
    to_p = spacing("polycont", "pfet", "licon.9")
    to_psdm = spacing("polycont", "psdm", "licon.9")
    npc_over = plan.rule("surround", "polycont", "npc")
    npc_to_gate = spacing("npc", "nfet", "npc.4")
    poly_to_diff = spacing("poly", "ndiff", "poly.4")
    psdm_over = plan.rule("surround", "pdiff", "psdm")
    psdm_space = spacing("psdm", "psdm", "psd.2")
    npc_band = template.span("wells", "npc")
    psdm_band = template.span("wells", "psdm")
    if CONTACT + 2 * to_psdm < psdm_space:
        raise GeneratorError("a psdm notch over one polycont is narrower than psd.2",
                             step="template")

    spans = {"middle": plan.polycont}
    table = template.data["rows"].get("pads", {})
    if not isinstance(table, dict):
        raise GeneratorError("%s: [rows.pads] must be a table of spans" % template.path,
                             step="template")
    for name in table:
        if name == "middle":
            raise GeneratorError("%s: [rows.pads] middle is the polycont row of [rows]"
                                 % template.path, step="template")
        spans[name] = _pad_span(template, name)
    rows = {}
    for name, (low, high) in spans.items():
        if high - low != CONTACT:
            raise GeneratorError("%s: pad row %s is not one contact tall"
                                 % (template.path, name), step="template")
        bump = None
        if low - npc_over < npc_band[0]:
            bump = (low - npc_over, npc_band[0])
        elif high + npc_over > npc_band[1]:
            bump = (npc_band[1], high + npc_over)
        notch = (psdm_band[0], high + to_psdm) if high + to_psdm > psdm_band[0] else None
        npc_low = min(npc_band[0], bump[0]) if bump else npc_band[0]
        npc_high = max(npc_band[1], bump[1]) if bump else npc_band[1]
        n_top = min(low - to_n, npc_low - npc_to_gate, low - plan.poly_over_pc - poly_to_diff)
        p_bottom = max(high + to_p, npc_high + npc_to_gate,
                       high + plan.poly_over_pc + poly_to_diff)
        if notch:
            p_bottom = max(p_bottom, notch[1] + psdm_over)
        row = PadRow(name, (low, high), n_top, p_bottom, bump, notch)
        if name == "middle" and not row.fits(plan.ndiff_top_max, plan.pdiff_bottom_min):
            raise GeneratorError("the middle polycont row does not clear the widest devices "
                                 "of the template", step="template")
        if not row.fits(plan.ndiff_bottom + template.width_min, plan.pdiff_bottom_min) and \
                not row.fits(plan.ndiff_top_max, plan.pdiff_top - template.width_min):
            raise GeneratorError("%s: pad row %s clears no device of the template's widths"
                                 % (template.path, name), step="template")
        rows[name] = row
    return rows


def _pad_span(template, name):
    pair = template.data["rows"]["pads"][name]
    if not isinstance(pair, list) or len(pair) != 2:
        raise GeneratorError("%s: [rows.pads] %s must be [low, high]" % (template.path, name),
                             step="template")
    low, high = (template.units(v, "rows.pads.%s" % name) for v in pair)
    if low >= high:
        raise GeneratorError("%s: [rows.pads] %s is empty" % (template.path, name),
                             step="template")
    return low, high


@dataclass(frozen=True)
class Level:
    """A horizontal routing level: the middle li1 track or a free met1 track."""
    name: str
    layer: str
    y: int                   # centre, internal units


def routing_levels(template, polycont, row=None):
    """The middle li1 track and the met1 tracks that no strap reserves, low to high.

    Bit-row cells keep the tracks of [tracks.met1] reserved; a cell of another
    row of the bank keeps that row's own, from [tracks.met1.rows].
    """
    section = template.data.get("tracks", {}).get("met1")
    if not section or "inside" not in section or "reserved" not in section:
        raise GeneratorError("%s has no [tracks.met1] inside and reserved" % template.path,
                             step="sketch")
    table, where = section["reserved"], "tracks.met1.reserved"
    if row is not None:
        rows = section.get("rows", {})
        if row not in rows:
            raise GeneratorError("%s has no reserved tracks for row %s in [tracks.met1.rows]"
                                 % (template.path, row), step="sketch")
        table, where = rows[row], "tracks.met1.rows.%s" % row
    reserved = {name: template.units(y, "%s.%s" % (where, name)) for name, y in table.items()}
    inside = [template.units(y, "tracks.met1.inside") for y in section["inside"]]
    for name, y in reserved.items():
        if y not in inside:
            raise GeneratorError("%s: reserved track %s at %.3f um is not a met1 track inside "
                                 "the cell" % (template.path, name, y * 0.005), step="sketch")
    levels = [Level("li1", "locali", (polycont[0] + polycont[1]) // 2)]
    levels += [Level("met1 %.2f" % (y * 0.005), "metal1", y)
               for y in inside if y not in reserved.values()]
    return levels, reserved


def build_sketch(placement, routing, plan, ports):
    """Rectangles on Magic's layers, their y fixed by the row plan and x left to compaction."""
    sketch = Sketch(placement.cell)
    middle = plan.polycont
    gates = {}
    row_of = {c: plan.pads[group.height] for group in routing.groups
              for c in range(group.first, group.last + 1)}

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
        pc_low, pc_high = row_of[column].polycont
        low = gates[column]["nfet"].y1 if n else pc_low - plan.poly_over_pc
        high = gates[column]["pfet"].y0 if p else pc_high + plan.poly_over_pc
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
    starts = set()           # stacks at the left end of a diffusion
    for piece in routing.pieces:
        diff = "ndiff" if piece.kind == "nfet" else "pdiff"
        (y0, y1), boxes = plan.piece_contacts(piece, placement.row(piece.kind))
        area = sketch.add(diff, y0, y1, *piece.keys, net=piece.net,
                          name="%s diffusion %s" % (piece.kind, piece.net))
        for side, column in ((0, piece.left_gate), (1, piece.right_gate)):
            if column >= 0:
                gate = gates[column][piece.kind]
                if side == 0:
                    sketch.same(gate, 1, area, 0)
                else:
                    sketch.same(area, 1, gate, 0)
                sketch.join(area, gate)
        if piece.left_gate < 0 <= piece.right_gate and not piece.contact:
            sketch.same(area, 0, gates[piece.right_gate][piece.kind], 0, end_reach)
        if piece.right_gate < 0 <= piece.left_gate and not piece.contact:
            sketch.same(gates[piece.left_gate][piece.kind], 1, area, 1, end_reach)

        # UNEQUAL GATES
        # The wider gate gets a diffusion shoulder of its own height, which
        # the overhang rule sizes and poly spacing keeps off the narrower gate.
        wide = plan.diffusion_box(piece, placement.row(piece.kind), max)
        if wide != (y0, y1):
            row = placement.row(piece.kind)
            side = 0 if row[piece.left_gate].finger.width > row[piece.right_gate].finger.width else 1
            column = piece.left_gate if side == 0 else piece.right_gate
            gate = gates[column][piece.kind]
            shoulder = sketch.add(diff, wide[0], wide[1], *piece.keys, net=piece.net,
                                  name="%s shoulder %s" % (piece.kind, piece.net))
            if side == 0:
                sketch.same(gate, 1, shoulder, 0)
            else:
                sketch.same(shoulder, 1, gate, 0)
            sketch.join(shoulder, gate)
            sketch.join(shoulder, area)
        if not piece.contact:
            continue
        cuts = []
        contact_layer = "ndiffc" if piece.kind == "nfet" else "pdiffc"
        for c0, c1 in boxes:
            cut = sketch.add(contact_layer, c0, c1, piece.key, net=piece.net,
                             name="%s contact %s" % (piece.kind, piece.net))
            sketch.exact[cut.id] = CONTACT
            sketch.encloses.append((area.id, cut.id))
            sketch.join(cut, area)
            if cuts:
                sketch.same(cuts[0], 0, cut, 0)
            cuts.append(cut)
        stacks.setdefault((piece.net, piece.key), []).append((piece, cuts))
        if piece.left_gate < 0 <= piece.right_gate:
            starts.add((piece.net, piece.key))
            sketch.pull.add(area.id)

    met1_pads = {}

    def add_via(net, key, li_shape, anchor, y, name):
        """A viali on a track, under a met1 pad, lined up with a contact-wide anchor."""
        (v0, v1), (p0, p1) = plan.via_box(y)
        via = sketch.add("viali", v0, v1, key, net=net, name="viali %s %s" % (name, net))
        sketch.exact[via.id] = CONTACT
        sketch.same(anchor, 0, via, 0)
        sketch.encloses.append((li_shape.id, via.id))
        sketch.join(via, li_shape)
        pad = sketch.add("metal1", p0, p1, key, net=net, name="met1 %s %s" % (name, net))
        sketch.encloses.append((pad.id, via.id))
        sketch.join(pad, via)
        return via, pad

    def add_strap_patch(net, key, li_shape, anchor, y, strap):
        # one via alone: widen its met1 so that the patch meets the area rule
        via, pad = add_via(net, key, li_shape, anchor, y, "%s patch" % strap)
        side = -(-plan.met1_area // (pad.y1 - pad.y0))
        extra = max(0, -(-(side - CONTACT) // 2))
        extra = max(extra, plan.via_met1_side)
        sketch.same(pad, 0, via, 0, extra)
        sketch.same(via, 1, pad, 1, extra)
        return pad

    # LI1 STRIPS
    # One strip per net and slot. A strip whose net has a trunk reaches the
    # middle track or a via under the met1 trunk; a strap pin's strip may also
    # reach down or up to its strap's via.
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
            low = piece_low if low is None else min(low, piece_low)
            high = piece_high if high is None else max(high, piece_high)
        level = routing.level(net)
        if level is not None:
            target = middle if level.layer == "locali" else plan.via_box(level.y)[0]
            low, high = min(low, target[0]), max(high, target[1])
        strap = routing.straps.get(net)
        strap_here = strap is not None and strap[2] == "strip" and strap[3] == key
        if strap_here:
            target = plan.via_box(strap[1])[0]
            low, high = min(low, target[0]), max(high, target[1])
        kinds = "/".join(sorted(piece.kind for piece, _ in members))
        strip = sketch.add("locali", low, high, key, net=net, name="%s strip %s" % (kinds, net))
        anchor = members[0][1][0]
        for piece, cuts in members:
            sketch.same(cuts[0], 0, strip, 0)
            sketch.same(cuts[0], 1, strip, 1)
            for cut in cuts:
                sketch.encloses.append((strip.id, cut.id))
                sketch.join(cut, strip)
        strips.setdefault(net, []).append((key, strip))
        first = len(sketch.shapes)
        if level is not None and level.layer == "metal1":
            met1_pads.setdefault(net, []).append(
                (key, add_via(net, key, strip, anchor, level.y, "via")[1]))
        if strap_here:
            add_strap_patch(net, key, strip, anchor, strap[1], strap[0])
        if (net, key) in starts:
            sketch.pull.add(strip.id)
            sketch.pull.update(cut.id for _, cuts in members for cut in cuts)
            sketch.pull.update(range(first, len(sketch.shapes)))

    # POLYCONT PADS AND POLY BARS
    # A pad reaches a via, or the li1 track from a row off the middle, through
    # a contact-wide li1 drop.
    pads = {}
    for index, group in enumerate(routing.groups):
        row = plan.pads[group.height]
        pc_low, pc_high = row.polycont
        cut = sketch.add("polycont", pc_low, pc_high, group.pad, net=group.net,
                         name="polycont %s" % group.net)
        sketch.exact[cut.id] = CONTACT
        poly_pad = sketch.add("poly", pc_low - plan.poly_over_pc,
                              pc_high + plan.poly_over_pc, group.pad, net=group.net,
                              name="poly pad %s" % group.net)
        li_pad = sketch.add("locali", *(plan.pad_li(row) if group.tall else row.polycont),
                            group.pad, net=group.net,
                            name="li1 pad %s" % group.net)
        for outer in (poly_pad, li_pad):
            sketch.encloses.append((outer.id, cut.id))
            sketch.join(outer, cut)
        members = [(gate_key(c), gates[c]["poly"]) for c in range(group.first, group.last + 1)]
        for c in range(group.first, group.last + 1):
            if gate_key(c) == group.pad:
                # a pad on a gate sits centred on the gate's poly
                column = gates[c]["poly"]
                sketch.same(column, 0, cut, 0, -((CONTACT - plan.gate_length) // 2))
                sketch.join(poly_pad, column)
        members.append((group.pad, poly_pad))
        members.sort(key=lambda item: item[0])
        bar = sketch.add("poly", pc_low - plan.poly_over_pc, pc_high + plan.poly_over_pc,
                         members[0][0], members[-1][0], net=group.net, name="poly bar %s" % group.net)
        sketch.same(members[0][1], 0, bar, 0)
        sketch.same(members[-1][1], 1, bar, 1)
        for _, member in members:
            sketch.join(bar, member)

        # npc past the band and psdm cut back, both centred on the polycont
        if row.bump:
            bump = sketch.add("npc", *row.bump, group.pad, net=group.net,
                              name="npc bump %s" % group.net)
            sketch.same(bump, 0, cut, 0, plan.npc_over_pc)
            sketch.same(cut, 1, bump, 1, plan.npc_over_pc)
        if row.notch:
            notch = sketch.add(NOTCH, *row.notch, group.pad, net=group.net,
                               name="psdm notch %s" % group.net)
            sketch.same(notch, 0, cut, 0, plan.pc_to_psdm)
            sketch.same(cut, 1, notch, 1, plan.pc_to_psdm)

        def reach(y, target=None):
            v0, v1 = target or plan.via_box(y)[0]
            if v0 >= pc_low and v1 <= pc_high:
                return li_pad
            low, high = min(v0, pc_low), max(v1, pc_high)
            drop = sketch.add("locali", low, high, group.pad, net=group.net,
                              name="li1 drop %s" % group.net)
            sketch.same(cut, 0, drop, 0)
            sketch.same(cut, 1, drop, 1)
            sketch.join(drop, li_pad)
            sketch.join(drop, cut)
            return drop

        level = routing.level(group.net)
        link = li_pad
        if level is not None and level.layer == "locali" and row.polycont != middle:
            link = reach(None, middle)
        pads.setdefault(group.net, []).append((group.pad, link))
        if level is not None and level.layer == "metal1":
            shape = reach(level.y)
            met1_pads.setdefault(group.net, []).append(
                (group.pad, add_via(group.net, group.pad, shape, cut, level.y, "via")[1]))
        strap = routing.straps.get(group.net)
        if strap is not None and strap[2] == "pad" and strap[3] == group.pad:
            add_strap_patch(group.net, group.pad, reach(strap[1]), cut, strap[1], strap[0])

    # TRUNKS
    segments = {}
    for net, (level, low, high) in routing.trunks.items():
        if level.layer == "locali":
            items = strips.get(net, []) + pads.get(net, [])
        else:
            items = met1_pads.get(net, [])
        items = sorted((item for item in items if low <= item[0] <= high), key=lambda i: i[0])
        stub = len(items) == 1 and low == high and level.layer == "metal1"
        if (len(items) < 2 and not stub) or items[0][0] != low or items[-1][0] != high:
            raise GeneratorError("trunk of %s on %s does not end on its terminals"
                                 % (net, level.name), cell=placement.cell, step="sketch")
        y0, y1 = plan.track_box(level)
        if stub:
            # a met2 strap's only terminal: the stub is as tall as the via1
            # patch and long enough that a met2 grid line crosses it with room
            # for the patch, so that compaction spaces the patch's neighbours
            y0, y1 = level.y - plan.stub[1], level.y + plan.stub[1]
        segment = sketch.add(level.layer, y0, y1, low, high, net=net,
                             name="%s track %s" % (level.name, net))
        if stub:
            sketch.encloses.append((segment.id, items[0][1].id))
            sketch.least[segment.id] = plan.stub[0]
        else:
            sketch.same(items[0][1], 0, segment, 0)
            sketch.same(items[-1][1], 1, segment, 1)
        for _, shape in items:
            sketch.join(segment, shape)
        segments[net] = segment

    # PIN SHAPES
    for pin in ports:
        if pin in pads:
            sketch.pins[pin] = pads[pin][0][1]
        elif pin in strips:
            sketch.pins[pin] = strips[pin][0][1]
        elif pin in segments:
            sketch.pins[pin] = segments[pin]
        else:
            raise GeneratorError("pin %s has no li1 shape to carry its label" % pin,
                                 cell=placement.cell, step="sketch")
    return sketch
