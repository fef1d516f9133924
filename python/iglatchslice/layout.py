from .geometry import NOTCH, Label, Layout, Rect

PORT_CLASS = {
    "VPWR": "power bidirectional abutment",
    "VGND": "ground bidirectional abutment",
    "VPB": "power bidirectional",
    "VNB": "ground bidirectional",
}
SIGNAL_CLASS = {"input": "signal input", "output": "signal output", "inout": "signal bidirectional"}


def assemble(cell, rects, width, template, circuit, pins, hints=()):
    """Add the frame that every cell shares: rails, wells, implant bands, labels, properties.

    hints are the pads' npc bumps, added to the npc band, and psdm notches,
    cut out of the psdm band.
    """
    height = template.height
    layout = Layout(cell, width, height, list(rects))
    metal = template.value("rails", "metal1_width") // 2
    li = template.value("rails", "locali_width") // 2
    pitch = template.value("rails", "mcon_pitch")
    offset = template.value("rails", "mcon_offset")
    half = 17

    # RAILS
    for y in (0, height):
        layout.rects.append(Rect("metal1", 0, y - metal, width, y + metal,
                                 "VGND" if y == 0 else "VPWR", "rail"))
        layout.rects.append(Rect("locali", 0, y - li, width, y + li,
                                 "VGND" if y == 0 else "VPWR", "rail"))
        centre = offset
        while centre + half <= width:
            layout.rects.append(Rect("viali", centre - half, y - half, centre + half, y + half,
                                     "VGND" if y == 0 else "VPWR", "rail mcon"))
            centre += pitch

    # WELLS AND IMPLANT BANDS
    overhang = template.value("wells", "nwell_overhang")
    nwell = template.span("wells", "nwell")
    pwell = template.span("wells", "pwell")
    layout.rects.append(Rect("nwell", -overhang, nwell[0], width + overhang, nwell[1], "VPB", "nwell"))
    layout.rects.append(Rect("pwell", 0, pwell[0], width, pwell[1], "VNB", "pwell"))
    for band in ("nsdm", "psdm", "npc"):
        low, high = template.span("wells", band)
        layout.hints[band] = [(0, low, width, high)]
    layout.hints["npc"] += sorted(hint.box() for hint in hints if hint.layer == "npc")
    notches = [hint.box() for hint in hints if hint.layer == NOTCH]
    if notches:
        layout.hints["psdm"] = cut_out(layout.hints["psdm"][0], notches)

    # LABELS
    first = offset - half, offset + half
    boxes = {"VPWR": ("metal1", first[0], height - half, first[1], height + half),
             "VGND": ("metal1", first[0], -half, first[1], half),
             "VPB": ("nwell", first[0], height - half, first[1], height + half),
             "VNB": ("pwell", first[0], -half, first[1], half)}
    for number, port in enumerate(circuit.ports, start=1):
        if port in boxes:
            layer, *box = boxes[port]
            layout.labels.append(Label(layer, *box, port, number, PORT_CLASS[port]))
        else:
            shape = pins[port]
            layout.labels.append(Label(shape.layer, shape.x0, shape.y0, shape.x1, shape.y1, port,
                                       number, SIGNAL_CLASS[circuit.directions[port]]))

    # PROPERTIES
    layout.properties = {"FIXED_BBOX": "0 0 %d %d" % (width, height), "LEFclass": "CORE",
                         "LEFsite": template.site, "LEFsymmetry": template.symmetry}
    return layout


def cut_out(band, holes):
    """The boxes of a band less the holes, one row of boxes between each two
    heights where a hole starts or ends."""
    x0, y0, x1, y1 = band
    heights = sorted({y0, y1} | {y for hole in holes for y in (hole[1], hole[3]) if y0 < y < y1})
    boxes = []
    for low, high in zip(heights, heights[1:]):
        cuts = sorted((hole[0], hole[2]) for hole in holes if hole[1] <= low and hole[3] >= high)
        left = x0
        for start, end in cuts:
            if start > left:
                boxes.append((left, low, min(start, x1), high))
            left = max(left, end)
        if left < x1:
            boxes.append((left, low, x1, high))
    return boxes
