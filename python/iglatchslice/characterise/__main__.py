import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from iglatchslice.characterise import constraints, deck, describe, liberty, plan, tables
from iglatchslice.characterise.errors import CharacteriseError

GENERATOR = "python -m iglatchslice.characterise"


def corner_of(path, name):
    """A corner's process, vdd and temperature from a configuration or limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError("corners file %s: %s" % (path, error), corner=name, step="corner") from None
    for corner in data.get("corner", []):
        if corner.get("name") == name:
            missing = [key for key in ("process", "vdd", "temp") if key not in corner]
            if missing:
                raise CharacteriseError("%s gives no %s" % (path, ", ".join(missing)), corner=name, step="corner")
            return corner
    raise CharacteriseError("%s has no corner %s" % (path, name), corner=name, step="corner")


def kit_root(kit):
    """The process kit's folder under PDK_ROOT; a kit that is not on this machine fails."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / kit).is_dir():
        raise CharacteriseError("kit %s is not in %s" % (kit, root), step="kit")
    return root


def characterise(cell, corner, netlist, work, root):
    """Every table of one cell at one corner, as a dict that JSON can hold."""
    try:
        instances = plan.plan(cell)
        text = deck.write(cell, corner, instances, netlist, root)
        values, cpu = deck.run(work, text, cell.name, corner["name"])
        read = tables.Reader(values, cell, corner["name"], corner["vdd"])
        part = {"cell": cell.name, "corner": corner["name"], "slew": list(cell.slew), "load": list(cell.load),
                "arcs": tables.arcs(read, instances), "capacitance": tables.capacitance(read, instances),
                "hidden": tables.hidden(read, instances), "leakage": tables.leakage(read, instances),
                "runs": {"processes": 1, "transients": len(cell.slew), "instances": len(instances),
                         "cpu_s": round(cpu, 2)}}
    except CharacteriseError as error:
        raise error.at(cell=cell.name, corner=corner["name"]) from None
    return part


def constrain(cell, corner, netlist, work, root, loads=None, at=None):
    """Setup, hold and pulse width tables of a latch or clock gate at one corner. Each search
    runs at its load from the worst-loads file, one ngspice process a load, or every search at
    the delay table's load number at, for the study."""
    try:
        digest = constraints.devices(netlist, cell.name)
        if at is not None:
            if not 0 <= at < len(cell.load):
                raise CharacteriseError("the delay table has no load number %d" % at, step="loads")
            groups = {cell.load[at]: constraints.plan(cell, cell.load[at])}
        elif loads is None:
            raise CharacteriseError("no constraint loads file is given", step="loads")
        else:
            groups = constraints.grouped(cell, constraints.assigned(loads, cell, corner["name"], digest))
        searches, offsets, cpu = [], {}, 0.0
        for load, group in groups.items():
            text = constraints.write(cell, corner, group, netlist, root)
            found, spent = constraints.run(Path(work) / ("load%d" % cell.load.index(load)), text, group,
                                           cell.name, corner["name"])
            searches += group
            offsets.update(found)
            cpu += spent
        searches.sort(key=lambda search: int(search.tag[1:]))
        part = {"cell": cell.name, "corner": corner["name"], "slew": list(cell.constraint_slew),
                "devices": digest,
                "constraints": constraints.tables(cell, searches, offsets),
                "searches": {search.label: {"load": search.load, "offset": offsets[search.tag] * constraints.NS}
                             for search in searches},
                "runs": {"processes": len(groups), "transients": (constraints.STEPS + 2) * len(groups),
                         "instances": 1, "searches": len(searches), "cpu_s": round(cpu, 2)}}
    except CharacteriseError as error:
        raise error.at(cell=cell.name, corner=corner["name"]) from None
    return part


def worst_loads(description, corners, names, pattern, out):
    """The worst-loads file of every cell and corner, from the study's parts at every load."""
    cells = describe.load(description, names)
    chosen, digests = {}, {}
    for cell in cells.values():
        chosen[cell.name] = {}
        for corner in corners:
            runs = {}
            for number, load in enumerate(cell.load):
                path = Path(str(pattern).format(cell=cell.name, corner=corner, index=number))
                try:
                    part = json.loads(path.read_text())
                except FileNotFoundError:
                    raise CharacteriseError("no study part %s" % path, cell=cell.name, corner=corner,
                                            step="loads") from None
                except json.JSONDecodeError as error:
                    raise CharacteriseError("study part %s does not read: %s" % (path, error), cell=cell.name,
                                            corner=corner, step="loads") from None
                try:
                    found = {label: entry["offset"] / constraints.NS for label, entry in part["searches"].items()
                             if entry["load"] == load}
                    digest = part["devices"]
                except (KeyError, TypeError, AttributeError):
                    raise CharacteriseError("study part %s lacks its searches or devices" % path, cell=cell.name,
                                            corner=corner, step="loads") from None
                if part.get("cell") != cell.name or part.get("corner") != corner or len(found) != len(part["searches"]):
                    raise CharacteriseError("study part %s is not %s at %s and %g pF" % (path, cell.name, corner, load),
                                            cell=cell.name, corner=corner, step="loads")
                if digests.setdefault(cell.name, digest) != digest:
                    raise CharacteriseError("study parts of %s hold two device lists" % cell.name, cell=cell.name,
                                            step="loads")
                runs[load] = found
            chosen[cell.name][corner] = constraints.choose(cell, runs)
    write_atomic(out, constraints.text(chosen, digests, corners, GENERATOR + " worst-loads"))
    return chosen


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def _arrays(part):
    for arc in part["arcs"]:
        for key, value in list(arc.items()):
            if key == "power_by_value":
                arc[key] = {int(level): tuple(np.array(table) for table in pair) for level, pair in value.items()}
            elif isinstance(value, list):
                arc[key] = np.array(value)
    for entry in part["hidden"]:
        entry["rise_power"] = np.array(entry["rise_power"])
        entry["fall_power"] = np.array(entry["fall_power"])
    return part


def write_atomic(path, text, check=None):
    """Writes through a temporary name, so a failed run or check leaves no half-made file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    try:
        if check:
            check(temporary)
    except BaseException:
        temporary.unlink()
        raise
    temporary.replace(path)


def _read_part(pattern, cell, corner, what):
    path = Path(str(pattern).format(cell=cell.name, corner=corner["name"]))
    try:
        part = json.loads(path.read_text())
    except FileNotFoundError:
        raise CharacteriseError("no %s %s" % (what, path), cell=cell.name, corner=corner["name"],
                                step="library") from None
    except json.JSONDecodeError as error:
        raise CharacteriseError("%s %s does not read: %s" % (what, path, error), cell=cell.name,
                                corner=corner["name"], step="library") from None
    if not isinstance(part, dict) or part.get("corner") != corner["name"] or part.get("cell") != cell.name:
        held = (part.get("cell"), part.get("corner")) if isinstance(part, dict) else (None, None)
        raise CharacteriseError("%s holds %s at %s" % ((path,) + held), cell=cell.name, corner=corner["name"],
                                step="library")
    return path, part


def _constraint_arrays(part, cell, corner, path):
    """The constraint groups of a part with their tables as arrays. A part over other slews than
    the description's, a table of another shape or with a value that is not finite, and a missing
    or extra table fail."""
    def fail(message):
        return CharacteriseError("constraint characterisation %s: %s" % (path, message), cell=cell.name,
                                 corner=corner["name"], step="library")

    if list(part.get("slew", [])) != list(cell.constraint_slew):
        raise fail("made over the slews %s, and the description gives %s" % (part.get("slew"), list(cell.constraint_slew)))
    groups = part.get("constraints")
    if not isinstance(groups, list):
        raise fail("no list of constraints")
    size = len(cell.constraint_slew)
    found = set()
    for group in groups:
        try:
            key = (group["pin"], group["related_pin"], group["timing_type"])
        except (KeyError, TypeError):
            raise fail("a group lacks its pin, related pin or timing type") from None
        for edge in ("rise", "fall"):
            name = "%s_constraint" % edge
            if name not in group:
                continue
            shape = (size,) if key[2] == "min_pulse_width" else (size, size)
            try:
                group[name] = np.array(group[name], dtype=float)
            except (TypeError, ValueError):
                raise fail("%s of %s %s is not a table of numbers" % (name, key[0], key[2])) from None
            if group[name].shape != shape or not np.all(np.isfinite(group[name])):
                raise fail("%s of %s %s is not a finite %s table" % (name, key[0], key[2],
                                                                     " by ".join(str(count) for count in shape)))
            if key + (edge,) in found:
                raise fail("%s of %s %s is given twice" % (name, key[0], key[2]))
            found.add(key + (edge,))
    wanted = constraints.expected(cell)
    if found != wanted:
        gaps = ["%s %s of %s to %s" % (edge, timing, pin, related) for pin, related, timing, edge in sorted(wanted - found)]
        extra = ["%s %s of %s to %s" % (edge, timing, pin, related) for pin, related, timing, edge in sorted(found - wanted)]
        raise fail("; ".join(part for part in ("lacks " + ", ".join(gaps) if gaps else "",
                                                "has no place for " + ", ".join(extra) if extra else "") if part))
    return groups


def library(name, corner, cells, parts, lefs, constraint_parts=None):
    group = None
    size = None
    for cell in cells.values():
        path, part = _read_part(parts, cell, corner, "characterisation")
        try:
            part = _arrays(part)
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError("characterisation %s does not read: %s" % (path, error), cell=cell.name,
                                    corner=corner["name"], step="library") from None
        if cell.latch or cell.clock_gate:
            if constraint_parts is None:
                raise CharacteriseError("no constraint parts are given for a latch or clock gate",
                                        cell=cell.name, corner=corner["name"], step="library")
            where, extra = _read_part(constraint_parts, cell, corner, "constraint characterisation")
            part["constraints"] = _constraint_arrays(extra, cell, corner, where)
        area = liberty.lef_area(str(lefs).format(cell=cell.name), cell.name)
        try:
            if group is None:
                constraint_slew = next((one.constraint_slew for one in cells.values() if one.constraint_slew), ())
                group = liberty.header(name, corner, part["slew"], part["load"], constraint_slew)
                size = (len(part["slew"]), len(part["load"]))
            elif (len(part["slew"]), len(part["load"])) != size:
                raise CharacteriseError("%s has %d slews and %d loads where the library's templates have %d and %d"
                                        % ((path, len(part["slew"]), len(part["load"])) + size), cell=cell.name,
                                        corner=corner["name"], step="library")
            group.groups.append(liberty.cell_group(cell, part, area))
        except (KeyError, TypeError, ValueError) as error:
            raise CharacteriseError("characterisation %s lacks or garbles %s" % (path, error), cell=cell.name,
                                    corner=corner["name"], step="library") from None
    return group


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--description", required=True, help="cell description TOML")
    parser.add_argument("--corners", required=True, help="TOML file whose [[corner]] entries give the corner")
    parser.add_argument("--corner", action="append", required=True, help="one, or each corner of the study")
    parser.add_argument("--kit", default="sky130A")
    sub = parser.add_subparsers(dest="step", required=True)
    one = sub.add_parser("cell", help="characterise one cell into a JSON part")
    one.add_argument("cell")
    one.add_argument("--netlist", required=True, help="extracted netlist, {cell} is replaced")
    one.add_argument("--work", required=True, help="run folder of this cell and corner")
    one.add_argument("--out", required=True, help="JSON part")
    many = sub.add_parser("library", help="gather parts into a Liberty file")
    many.add_argument("cells", nargs="+")
    many.add_argument("--name", required=True)
    many.add_argument("--parts", required=True, help="JSON parts, {cell} and {corner} are replaced")
    many.add_argument("--lef", required=True, help="LEF of each cell, {cell} is replaced")
    many.add_argument("--constraints", help="JSON constraint parts, {cell} and {corner} are replaced")
    many.add_argument("--out", required=True)
    limits = sub.add_parser("constraints", help="setup, hold and pulse width of one latch or clock gate")
    limits.add_argument("cell")
    limits.add_argument("--netlist", required=True, help="extracted netlist, {cell} is replaced")
    limits.add_argument("--work", required=True, help="run folder of this cell and corner")
    limits.add_argument("--out", required=True, help="JSON part")
    where = limits.add_mutually_exclusive_group(required=True)
    where.add_argument("--loads", help="worst-loads file that gives each search its load")
    where.add_argument("--at", type=int, help="run every search at this load number of the delay table")
    study = sub.add_parser("worst-loads", help="the load of each constraint search, from the study's parts")
    study.add_argument("cells", nargs="+")
    study.add_argument("--parts", required=True, help="JSON parts, {cell}, {corner} and {index} are replaced")
    study.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "worst-loads":
            for name in arguments.corner:
                corner_of(arguments.corners, name)
            worst_loads(arguments.description, arguments.corner, arguments.cells, arguments.parts, arguments.out)
            print("wrote %s for %d cells at %d corners" % (arguments.out, len(arguments.cells), len(arguments.corner)))
            return 0
        if len(arguments.corner) != 1:
            raise CharacteriseError("%s takes one corner, and %d are given" % (arguments.step, len(arguments.corner)),
                                    step="corner")
        corner = corner_of(arguments.corners, arguments.corner[0])
        if arguments.step in ("cell", "constraints"):
            root = kit_root(arguments.kit)
            cell = describe.load(arguments.description, [arguments.cell])[arguments.cell]
            netlist = arguments.netlist.format(cell=cell.name)
            if arguments.step == "cell":
                part = characterise(cell, corner, netlist, arguments.work, root)
            else:
                part = constrain(cell, corner, netlist, arguments.work, root, arguments.loads, arguments.at)
            write_atomic(arguments.out, json.dumps(_plain(part), indent=1) + "\n")
            runs = part["runs"]
            searches = " with %d searches" % runs["searches"] if "searches" in runs else ""
            print("%s %s: %d instances%s, %d transients in %d ngspice processes, %.1f s of CPU"
                  % (cell.name, corner["name"], runs["instances"], searches, runs["transients"], runs["processes"],
                     runs["cpu_s"]))
        else:
            kit_root(arguments.kit)
            cells = describe.load(arguments.description, arguments.cells)
            group = library(arguments.name, corner, cells, arguments.parts, arguments.lef, arguments.constraints)
            write_atomic(arguments.out, liberty.text(group, GENERATOR), liberty.read_back)
            print("wrote %s with %d cells" % (arguments.out, len(cells)))
    except CharacteriseError as error:
        print("characterise: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
