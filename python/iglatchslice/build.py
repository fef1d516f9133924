import argparse
import os
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import replace
from pathlib import Path

from . import GeneratorError
from .access import met2_patch, met2_straps
from .compaction import compact, fill_notches
from .geometry import NOTCH
from .intent import read_intent
from .jogs import clean_jogs
from .layout import assemble
from .magic import write_mag
from .netlist import read_cdl
from .placement import place
from .rules import load_rules
from .sketch import RowPlan, build_sketch
from .template import load_template
from .tracks import SUPPLY, pad_options, routings, staggers

# Routings of one placement that compaction tries; the narrowest is kept
LEVEL_CANDIDATES = 8          # level assignments, each with its cheapest pads
PAD_CANDIDATES = 8            # further pads and pad shapes under the narrowest

MAGIC_SCRIPT = """\
load {cell}
select top cell
gds write {cell}.gds
lef write {cell}.lef
quit -noprompt
"""


def narrower(best, candidate):
    """The candidate (sketch, (rects, width, least), rank) of smaller least width;
    on a tie the one kept first stays."""
    if best is None or candidate[1][2] < best[1][2]:
        return candidate
    return best


def refine_rows(placement, routing, result, plan, table, site_width, ports, limit):
    """Move pads of a routing to other keys and polycont rows while the least
    width falls, one pad at a time and then two neighbouring pads together.

    Levels stay, and each trunk is cut or stretched to its net's terminals. A
    move whose row clears no device at every key its bar crosses, or puts the
    polycont under its own net's via, is not tried, and a pad that carries a
    strap access stays. Compaction refuses any other clash in a slot. Stops
    after limit compactions. Returns the routing, its compaction and the
    number of compactions.
    """
    groups = routing.groups
    options = pad_options(placement, groups, routing.pieces, plan, list(plan.pads.values()))
    terminals = {}
    for piece in routing.pieces:
        if piece.contact and piece.net not in SUPPLY.values():
            terminals.setdefault(piece.net, set()).add(piece.key)

    def allowed(index):
        group = groups[index]
        strap = routing.straps.get(group.net)
        if strap is not None and strap[2] == "pad" and strap[3] == group.pad:
            return [(group.pad, group.height)]
        level = routing.level(group.net)
        if level is None or level.layer != "metal1":
            return options[index]
        via = plan.via_box(level.y)[0]
        return [(key, name) for key, name in options[index]
                if max(via[0], plan.pads[name].polycont[0])
                >= min(via[1], plan.pads[name].polycont[1])]

    def moved(base, move):
        trial = replace(base, groups=[replace(group) for group in base.groups],
                        trunks=dict(base.trunks))
        for index, key, name in move:
            trial.groups[index].pad, trial.groups[index].height = key, name
        for net, (level, _, _) in base.trunks.items():
            keys = terminals.get(net, set()) | {g.pad for g in trial.groups if g.net == net}
            trial.trunks[net] = (level, min(keys), max(keys))
        return trial

    choices = [allowed(index) for index in range(len(groups))]
    singles = [((index, key, name),) for index in range(len(groups))
               for key, name in choices[index]]
    pairs = [((index, key, name), (index + 1, other, row)) for index in range(len(groups) - 1)
             for key, name in choices[index] for other, row in choices[index + 1]]
    best, tried = (routing, result), 0
    for moves in (singles, pairs):
        improved = True
        while improved and tried < limit:
            improved = False
            for move in moves:
                current = best[0].groups
                if all((current[i].pad, current[i].height) == (k, n) for i, k, n in move):
                    continue
                if tried >= limit:
                    break
                trial = moved(best[0], move)
                tried += 1
                try:
                    found = compact(build_sketch(placement, trial, plan, ports), table, site_width)
                except GeneratorError:
                    continue
                if found[2] < best[1][2]:
                    best, improved = (trial, found), True
    return best[0], best[1], tried


def generate(cell, root=Path("."), template=None, table=None, rules=None):
    """Steps 1 to 7: schematic to compacted layout. Returns the layout and step times."""
    times = {}
    start = time.process_time()
    template = template or load_template(root / "spec/template.toml")
    table = table or load_rules(rules or root / "rules/sky130A.toml", kit=template.kit)
    circuit = read_cdl(root / "cells" / cell / ("%s.cdl" % cell), template, expect=cell)
    intent = read_intent(root / "cells" / cell / ("%s.toml" % cell), circuit)
    plan = RowPlan(template, table, intent.row)
    times["read"] = time.process_time() - start

    start = time.process_time()
    placement = place(circuit, intent, plan.limits)
    times["placement"] = time.process_time() - start

    start = time.process_time()
    ports = set(circuit.signal_ports())
    straps = {pin: entry["strap"] for pin, entry in intent.pins.items() if "strap" in entry}
    upper = {pin: strap for pin, strap in straps.items() if strap in met2_straps(template)}
    straps = {pin: strap for pin, strap in straps.items() if pin not in upper}

    # ROUTINGS, EACH COMPACTED; THE NARROWEST IS KEPT
    # First one routing for each of several level assignments, then more pads
    # and pad shapes under the level assignment of the narrowest, every pad in
    # the middle row. Pads of the narrowest then move to other polycont rows,
    # and the result is kept only if it takes fewer sites.
    tracks_time, compact_time = 0.0, 0.0
    candidates, failures = [], []
    counts = {}

    def try_all(found, best):
        nonlocal compact_time
        clock = time.process_time()
        for routing in found:
            rank = len(candidates)
            candidates.append(routing)
            sketch = build_sketch(placement, routing, plan, circuit.signal_ports())
            try:
                result = compact(sketch, table, template.site_width)
            except GeneratorError as error:
                failures.append(error)
                continue
            best = narrower(best, (sketch, result, rank))
        compact_time += time.process_time() - clock
        return best

    def search(level_count, pad_count):
        nonlocal tracks_time
        options = dict(on_met1=sorted(upper), apart=intent.apart)
        clock = time.process_time()
        first = routings(placement, ports, plan, straps, count=level_count,
                         distinct_levels=True, **options)
        tracks_time += time.process_time() - clock
        best = try_all(first, None)
        more = []
        if best is not None:
            chosen = {net: trunk[0].name for net, trunk in candidates[best[2]].trunks.items()}
            clock = time.process_time()
            more = routings(placement, ports, plan, straps, count=pad_count + 1,
                            levels_of=chosen, **options)[1:]
            tracks_time += time.process_time() - clock
            best = try_all(more, best)
        counts["solves"] = [(r.counts["conflicts"], r.counts["time"]) for r in first + more]
        return best

    best = search(LEVEL_CANDIDATES, PAD_CANDIDATES)
    moves = template.value_count("rows", "pad_moves")
    counts["moves"], counts["moved"] = 0, None
    moved = None
    if best is not None and moves and len(plan.pads) > 1 and staggers(placement, ports, plan):
        sketch, result, rank = best
        clock = time.process_time()
        routing, found, counts["moves"] = refine_rows(
            placement, candidates[rank], result, plan, table, template.site_width,
            circuit.signal_ports(), moves)
        compact_time += time.process_time() - clock
        counts["moved"] = found[2]
        moved = (routing, build_sketch(placement, routing, plan, circuit.signal_ports()), found)
        if found[1] < result[1]:
            candidates.append(routing)
            best = (moved[1], found, len(candidates) - 1)
    if best is None:
        raise GeneratorError("no routing of %d compacts; the first failed with: %s"
                             % (len(candidates), failures[0]), cell=cell, step="compaction")
    times["tracks"] = tracks_time
    start = time.process_time() - compact_time
    sketch, (rects, width, least), rank = best
    jog_start = time.process_time()
    hints = [rect for rect in rects if rect.layer in ("npc", NOTCH)]
    rects = [rect for rect in rects if rect.layer not in ("npc", NOTCH)]
    rects, straightened, refused = clean_jogs(rects, table, width, cell=cell)
    rects, filled = fill_notches(rects, table)
    times["jogs"] = time.process_time() - jog_start

    # MET2 STRAP ACCESS
    # The reserved met1 straps and the rails stay clear of every patch.
    keep_out = [(0, y - plan.met1_width // 2, width, y + plan.met1_width // 2)
                for y in plan.straps.values()]
    rail = template.value("rails", "metal1_width") // 2
    keep_out += [(0, -rail, width, rail), (0, template.height - rail, width,
                                           template.height + rail)]
    for pin, strap in sorted(upper.items()):
        rects.append(met2_patch(rects, pin, strap, template, plan.met1_space, width, cell,
                                keep_out))
    pins = {pin: next(r for r in rects if r.name == shape.name and r.layer == shape.layer
                      and r.y0 == shape.y0 and r.net == pin)
            for pin, shape in sketch.pins.items()}
    layout = assemble(cell, rects, width, template, circuit, pins, hints)
    times["compaction"] = time.process_time() - start - times["jogs"]
    layout.properties_extra = {"least_width": least, "placement": placement,
                               "routing": (rank, len(candidates)), "solves": counts,
                               "kept": (candidates[rank], sketch), "moved": moved,
                               "pads": [(g.net, g.pad, g.height) for g in candidates[rank].groups],
                               "jogs": (straightened, refused), "notches": filled}
    return layout, times


def run_magic(cell, mag, out, tech_root, lef_note):
    """Step 9: Magic in batch writes GDS and LEF; nothing lands in out unless both exist."""
    rcfile = tech_root / "libs.tech/magic/sky130A.magicrc"
    if shutil.which("magic") is None:
        raise GeneratorError("magic is not on PATH", cell=cell, step="magic")
    with tempfile.TemporaryDirectory(prefix="igls_magic_") as work:
        work = Path(work)
        shutil.copy(mag, work / mag.name)
        (work / "write.tcl").write_text(MAGIC_SCRIPT.format(cell=cell))
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                                 "write.tcl"], cwd=work, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
        gds, lef = work / ("%s.gds" % cell), work / ("%s.lef" % cell)
        if result.returncode or not gds.is_file() or not lef.is_file():
            tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
            raise GeneratorError("Magic did not write GDS and LEF: %s" % " | ".join(tail),
                                 cell=cell, step="magic")
        lef_text = lef.read_text()
        (work / "final.lef").write_text(lef_note + "\n" + lef_text)
        out.mkdir(parents=True, exist_ok=True)
        shutil.move(str(gds), out / gds.name)
        shutil.move(str(work / "final.lef"), out / lef.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate row cells into build/cells.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/cells")
    parser.add_argument("--root", default=".")
    parser.add_argument("--rules", default=None, help="rule table (default rules/sky130A.toml)")
    args = parser.parse_args(argv)
    root, out = Path(args.root), Path(args.out)
    status = 0
    for cell in args.cells:
        start = time.process_time()
        wall = time.perf_counter()
        written = [out / ("%s.%s" % (cell, ext)) for ext in ("mag", "gds", "lef")]
        try:
            for path in written:
                path.unlink(missing_ok=True)
            layout, times = generate(cell, root, rules=args.rules)
            write_mag(layout, out / ("%s.mag" % cell))
            template = load_template(root / "spec/template.toml")
            note = ("# Generated by Magic lef write from build/cells/%s.mag "
                    "(python -m iglatchslice.build); do not edit" % cell)
            magic_start = time.perf_counter()
            run_magic(cell, out / ("%s.mag" % cell), out, template.kit_root, note)
            times["magic"] = time.perf_counter() - magic_start
        except GeneratorError as error:
            for path in written:
                path.unlink(missing_ok=True)
            print("error: %s" % error, file=sys.stderr)
            status = 1
            continue
        cpu = time.process_time() - start
        placement_counts = layout.properties_extra["placement"].counts
        rank, total = layout.properties_extra["routing"]
        print("%s: %d sites (least width %.3f um), %d rects; cpu %.2f s, wall %.2f s "
              "(placement %.2f, tracks %.2f, compaction %.2f, jogs %.2f, magic %.2f wall); "
              "%d jogs straightened, %d refused; placement proved in %d conflicts and %.2f "
              "deterministic units; routing %d of %d kept"
              % (cell, layout.width // 92, layout.properties_extra["least_width"] * 0.005,
                 len(layout.rects), cpu, time.perf_counter() - wall, times["placement"],
                 times["tracks"], times["compaction"], times["jogs"], times["magic"],
                 *layout.properties_extra["jogs"], placement_counts["conflicts"],
                 placement_counts["deterministic_time"], rank + 1, total))
        off = ["%s %s" % (net, row) for net, _, row in layout.properties_extra["pads"]
               if row != "middle"]
        solves = layout.properties_extra["solves"]
        print("%s: %d track solves, at most %d conflicts and %.2f deterministic units; "
              "%d pad moves compacted%s; pads off the middle row: %s"
              % (cell, len(solves["solves"]), max(c for c, _ in solves["solves"]),
                 max(t for _, t in solves["solves"]), solves["moves"],
                 "" if solves["moved"] is None else
                 " (least width %.3f um after moves)" % (solves["moved"] * 0.005),
                 ", ".join(off) or "none"))
    return status


if __name__ == "__main__":
    sys.exit(main())
