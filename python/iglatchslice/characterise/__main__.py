import argparse
import json
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from iglatchslice.characterise import deck, describe, liberty, plan, tables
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


def library(name, corner, cells, parts, lefs):
    group = None
    size = None
    for cell in cells.values():
        path = Path(str(parts).format(cell=cell.name, corner=corner["name"]))
        try:
            part = _arrays(json.loads(path.read_text()))
        except FileNotFoundError:
            raise CharacteriseError("no characterisation %s" % path, cell=cell.name, corner=corner["name"],
                                    step="library") from None
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise CharacteriseError("characterisation %s does not read: %s" % (path, error), cell=cell.name,
                                    corner=corner["name"], step="library") from None
        if part.get("corner") != corner["name"] or part.get("cell") != cell.name:
            raise CharacteriseError("%s holds %s at %s" % (path, part.get("cell"), part.get("corner")),
                                    cell=cell.name, corner=corner["name"], step="library")
        area = liberty.lef_area(str(lefs).format(cell=cell.name), cell.name)
        try:
            if group is None:
                group = liberty.header(name, corner, part["slew"], part["load"])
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
    parser.add_argument("--corner", required=True)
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
    many.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        corner = corner_of(arguments.corners, arguments.corner)
        if arguments.step == "cell":
            root = kit_root(arguments.kit)
            cell = describe.load(arguments.description, [arguments.cell])[arguments.cell]
            netlist = arguments.netlist.format(cell=cell.name)
            part = characterise(cell, corner, netlist, arguments.work, root)
            write_atomic(arguments.out, json.dumps(_plain(part), indent=1) + "\n")
            runs = part["runs"]
            print("%s %s: %d instances, %d transients in %d ngspice process, %.1f s of CPU"
                  % (cell.name, corner["name"], runs["instances"], runs["transients"], runs["processes"],
                     runs["cpu_s"]))
        else:
            kit_root(arguments.kit)
            cells = describe.load(arguments.description, arguments.cells)
            group = library(arguments.name, corner, cells, arguments.parts, arguments.lef)
            write_atomic(arguments.out, liberty.text(group, GENERATOR), liberty.read_back)
            print("wrote %s with %d cells" % (arguments.out, len(cells)))
    except CharacteriseError as error:
        print("characterise: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
