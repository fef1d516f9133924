import re
from pathlib import Path

from . import GeneratorError
from .geometry import Label, Layout, Rect

# Paint order: a contact or a transistor painted over plain diffusion or poly
# replaces it, so those sections come after the layers they sit on.
SECTION_ORDER = ["nwell", "pwell", "ndiff", "pdiff", "poly", "nfet", "pfet", "ndiffc",
                 "pdiffc", "polycont", "locali", "viali", "metal1", "via1", "metal2"]


# WRITER
def write_mag(layout, path):
    layers = {}
    for rect in layout.rects:
        layers.setdefault(rect.layer, []).append(rect)
    unknown = set(layers) - set(SECTION_ORDER)
    if unknown:
        raise GeneratorError("no Magic section order for %s" % ", ".join(sorted(unknown)),
                             cell=layout.cell, step="magic")
    lines = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    for layer in SECTION_ORDER:
        if layer not in layers:
            continue
        lines.append("<< %s >>" % layer)
        for rect in sorted(layers[layer], key=lambda r: (r.y0, r.x0, r.y1, r.x1)):
            lines.append("rect %d %d %d %d" % rect.box())
    if layout.labels:
        lines.append("<< labels >>")
        for label in layout.labels:
            lines.append("flabel %s s %d %d %d %d 0 FreeSans 200 0 0 0 %s"
                         % (label.layer, label.x0, label.y0, label.x1, label.y1, label.text))
            if label.port:
                lines.append("port %d nsew %s" % (label.port, label.klass))
    lines.append("<< properties >>")
    for key, value in layout.properties.items():
        lines.append("string %s %s" % (key, value))
    for layer, boxes in layout.hints.items():
        coords = " ".join("%d %d %d %d" % box for box in boxes)
        lines.append("string MASKHINTS_%s %s" % (layer.upper(), coords))
    lines.append("<< end >>")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".mag.partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


# READER
def read_mag(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeneratorError("cannot read %s: %s" % (path, error.strerror), step="magic")
    lines = text.splitlines()
    if not lines or lines[0].strip() != "magic":
        raise GeneratorError("%s is not a Magic layout" % path, step="magic")
    layout = Layout(path.stem, 0, 0)
    section = None
    pending_label = None
    for number, raw in enumerate(lines[1:], start=2):
        line = raw.strip()
        where = "%s line %d" % (path, number)
        if not line:
            continue
        match = re.fullmatch(r"<< (\w+) >>", line)
        if match:
            section = match.group(1)
            pending_label = None
            if section == "end":
                break
            continue
        words = line.split()
        if section is None:
            if words[0] in ("tech", "magscale", "timestamp"):
                if words[0] == "magscale" and words[1:] != ["1", "2"]:
                    raise GeneratorError("%s: magscale %s is not 1 2" % (where, " ".join(words[1:])),
                                         step="magic")
                continue
            raise GeneratorError("%s: unexpected %r" % (where, line), step="magic")
        if section == "labels":
            if words[0] in ("flabel", "rlabel"):
                layer = words[1]
                box = _ints(words[3:7] if words[0] == "flabel" else words[2:6], where)
                text_word = words[-1]
                pending_label = Label(layer, *box, text=text_word)
                layout.labels.append(pending_label)
            elif words[0] == "port" and pending_label is not None:
                pending_label.port = _ints(words[1:2], where)[0]
                pending_label.klass = " ".join(words[3:])
            else:
                raise GeneratorError("%s: unexpected %r" % (where, line), step="magic")
            continue
        if section == "properties":
            if words[0] != "string" or len(words) < 3:
                raise GeneratorError("%s: unexpected %r" % (where, line), step="magic")
            key, values = words[1], words[2:]
            if key.startswith("MASKHINTS_"):
                numbers = _ints(values, where)
                if len(numbers) % 4:
                    raise GeneratorError("%s: %s does not hold whole boxes" % (where, key),
                                         step="magic")
                layout.hints[key[len("MASKHINTS_"):].lower()] = [
                    tuple(numbers[i:i + 4]) for i in range(0, len(numbers), 4)]
            else:
                layout.properties[key] = " ".join(values)
            continue
        if words[0] != "rect" or len(words) != 5:
            raise GeneratorError("%s: unexpected %r in section %s" % (where, line, section),
                                 step="magic")
        try:
            layout.rects.append(Rect(section, *_ints(words[1:], where)))
        except ValueError as error:
            raise GeneratorError("%s: %s" % (where, error), step="magic")
    else:
        raise GeneratorError("%s has no << end >>" % path, step="magic")
    bbox = layout.properties.get("FIXED_BBOX")
    if bbox:
        x0, y0, x1, y1 = _ints(bbox.split(), str(path))
        layout.width, layout.height = x1 - x0, y1 - y0
    return layout


def _ints(words, where):
    try:
        return [int(word) for word in words]
    except ValueError:
        raise GeneratorError("%s: %r is not a list of whole numbers" % (where, " ".join(words)),
                             step="magic")
