from . import GeneratorError
from .geometry import Rect


def met2_grid(template):
    section = template.data.get("tracks", {}).get("met2", {})
    if "pitch" not in section or "offset" not in section:
        raise GeneratorError("%s has no [tracks.met2] pitch and offset" % template.path,
                             step="access")
    return (template.units(section["pitch"], "tracks.met2.pitch"),
            template.units(section["offset"], "tracks.met2.offset"))


def met2_straps(template):
    section = template.data.get("tracks", {}).get("met2", {})
    return set(section.get("reserved_per_column", []))


def patch_size(template):
    """Half width and half height of a met1 patch with room for via1."""
    section = template.data.get("pin_access", {})
    if "via1" not in section or "via1_met1_enclosure" not in section:
        raise GeneratorError("%s: [pin_access] needs via1 and via1_met1_enclosure"
                             % template.path, step="access")
    via = template.units(section["via1"], "pin_access.via1")
    low, high = (template.units(v, "pin_access.via1_met1_enclosure")
                 for v in section["via1_met1_enclosure"])
    return via // 2 + high, via // 2 + low


def _gaps(box, other):
    return (max(box[0], other[0]) - min(box[2], other[2]),
            max(box[1], other[1]) - min(box[3], other[3]))


def _clear(box, other, space):
    return max(_gaps(box, other)) >= space


def _no_notch(box, other, space):
    """A shape of the pin's own net either meets the patch or keeps the spacing."""
    gap_x, gap_y = _gaps(box, other)
    if gap_x <= 0 and gap_y <= 0:
        return True
    return max(gap_x, gap_y) >= space


def met2_patch(rects, pin, strap, template, space, width, cell=None, keep_out=()):
    """A met1 patch on the pin's met1 track where a met2 grid line crosses it.

    The patch is centred on the grid line and on the track, holds via1 with
    its enclosures, and keeps met1 spacing to every met1 shape of another net
    and to the keep-out boxes (the reserved met1 straps). Met1 of the pin's
    own net either meets the patch or keeps the spacing, so that no notch is
    left. The grid line nearest the track's middle wins.
    """
    tracks = [r for r in rects if r.layer == "metal1" and r.net == pin and "track" in r.name]
    if not tracks:
        raise GeneratorError("pin %s has no met1 track for its %s access" % (pin, strap),
                             cell=cell, step="access")
    pitch, offset = met2_grid(template)
    half_x, half_y = patch_size(template)
    others = [r.box() for r in rects if r.layer in ("metal1", "viali") and r.net != pin]
    others += list(keep_out)
    own = [r.box() for r in rects if r.layer == "metal1" and r.net == pin]
    options = []
    for track in tracks:
        y = (track.y0 + track.y1) // 2
        middle = (track.x0 + track.x1) / 2
        x = offset
        while x + half_x <= width:
            if track.x0 <= x - half_x and x + half_x <= track.x1:
                options.append((abs(x - middle), x, y))
            x += pitch
    for _, x, y in sorted(options):
        box = (x - half_x, y - half_y, x + half_x, y + half_y)
        # reach over a short gap in x to the pin's own met1 beside the patch
        for other in own:
            gap_x, gap_y = _gaps(box, other)
            if 0 < gap_x < space and gap_y < 0:
                box = (min(box[0], other[2]), box[1], max(box[2], other[0]), box[3])
        if (all(_clear(box, other, space) for other in others)
                and all(_no_notch(box, other, space) for other in own)):
            return Rect("metal1", *box, net=pin, name="%s access %s" % (strap, pin))
    raise GeneratorError("no met2 track crosses the met1 of %s with room for a %s via1 patch"
                         % (pin, strap), cell=cell, step="access")
