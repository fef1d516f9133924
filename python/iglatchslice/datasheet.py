import argparse
import csv
import dataclasses
import datetime
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from liberty.parser import parse_liberty

from iglatchslice import views
from iglatchslice.characterise import describe
from iglatchslice.characterise.errors import CharacteriseError

GENERATOR = "python -m iglatchslice.datasheet"

COUNTERPART = {
    "igls_clkinv_2": "sky130_fd_sc_hd__clkinv_2",
    "igls_clkinv_4": "sky130_fd_sc_hd__clkinv_4",
    "igls_tbuf_1": "sky130_fd_sc_hd__ebufn_1",
    "igls_latp_1": "sky130_fd_sc_hd__dlxtp_1",
    "igls_icg_1": "sky130_fd_sc_hd__sdlclkp_1",
    "igls_icg_2": "sky130_fd_sc_hd__sdlclkp_2",
}
KIT_PIN = {"igls_tbuf_1": {"TE": "TE_B"}}    # our pin to the counterpart's, where the names differ

SLEW = 0.1224745                 # ns, the kit's fourth hd slew
LOAD_POSITIONS = (0, 2, 4)       # of each cell's load index, which is its counterpart's
CONSTRAINT_SLEWS = (0.01, 0.5)   # ns, on both pins, points of every constraint table
INDEX_TOLERANCE = 1e-4           # relative, for the kit's rounded index values
INDEX_FLOOR = 1e-6               # ns or pF, for a pin capacitance that the kit rounds apart from its index
DELAY_ARCS = ("combinational", "rising_edge", "falling_edge", "three_state_enable")
ARC_WORDS = {"combinational": "", "rising_edge": " (rising edge)", "falling_edge": " (falling edge)",
             "three_state_enable": " (enable)"}
SUPPLY_WORDS = {"primary_power": "power", "primary_ground": "ground", "nwell": "n-well bias",
                "pwell": "p-well bias"}

# The committed figures may lie this far from a fresh run's, whichever is larger
RELATIVE_TOLERANCE = 0.01
ABSOLUTE_TOLERANCE = 0.001       # in the row's own unit

FIGURE_COLUMNS = ["row", "figure", "where", "value", "unit"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED = "not measured"
REPORT_KEYS = {"version", "name", "verdict", "not_run", "figures", "checks"}
SIZES = ("area_um2", "width_um", "height_um")
HEADER = re.compile(r"^# Copied by make figures from (?P<report>\S+) \(signoff (?P<version>[^,()]+), "
                    r"verdict (?P<verdict>\w+)\) of the signoff run of (?P<date>\d{4}-\d\d-\d\d \d\d:\d\d UTC) "
                    r"at commit (?P<commit>[0-9a-f]{40})(?P<changed>, with uncommitted changes in that checkout)?$")

# Layers drawn: outline, nwell, diffusion, poly, licon, li1, mcon, met1, via, met2 and the li1 and met1 labels
DRAWN_LAYERS = "235/4,64/20,65/20,66/20,66/44,67/20,67/44,68/20,68/44,69/20,67/5,68/5"
PIXELS_PER_UM = 100
MARGIN = 0.2                     # um around the layout's bounding box

DRAWING = """\
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()
shown = {tuple(int(number) for number in pair.split("/")) for pair in layers.split(",")}
node = view.begin_layers()
while not node.at_end():
    layer = node.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    node.next()
layout = view.cellview(0).layout()
tops = [top.name for top in layout.top_cells()]
if tops != [cell]:
    raise RuntimeError("%s holds the top cells %s, not %s alone" % (gds, ", ".join(tops), cell))
box = layout.top_cell().dbbox().enlarged(float(margin), float(margin))
width = int(round(box.width() * float(scale)))
height = int(round(box.height() * float(scale)))
view.save_image_with_options(png, width, height, 1, 1, 0, box, False)
"""


class DatasheetError(views.ViewError):
    pass


# LIBERTY

def read_liberty(path, corner):
    try:
        library = views.read_liberty(path)
    except views.ViewError as error:
        raise DatasheetError(str(error)) from None
    _check_corner(library, path, corner)
    return library


def _check_corner(library, path, corner):
    if _text(library.get("leakage_power_unit")) != "1nW":
        raise DatasheetError("Liberty %s: leakage_power_unit must be 1nW" % path)
    if _text(library.get("default_operating_conditions")) != corner:
        raise DatasheetError("Liberty %s: default_operating_conditions is not %s" % (path, corner))


def _text(value):
    return views._text(value).strip('"')


def _group_end(text, start, path):
    """The index just past the group whose { is at start, skipping strings and comments."""
    depth, position = 0, start
    while position < len(text):
        if text[position] == '"':
            position = text.find('"', position + 1)
        elif text.startswith("/*", position):
            position = text.find("*/", position + 2)
            position = position + 1 if position >= 0 else -1
        elif text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position + 1
        if position < 0:
            break
        position += 1
    raise DatasheetError("Liberty %s: the group opened at character %d is not closed" % (path, start))


def read_kit_liberty(path, corner, names):
    """The kit's Liberty header with only the named cells, which spares parsing the whole 12 MB file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError("kit Liberty %s is missing" % path) from None
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise DatasheetError("kit Liberty %s holds no cell" % path)
    parts = [text[:first.start()]]
    for name in names:
        match = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(name), text, re.M)
        if not match:
            raise DatasheetError("kit Liberty %s: no cell %s" % (path, name))
        parts.append(text[match.start():_group_end(text, match.end() - 1, path)])
    try:
        library = parse_liberty("\n".join(parts) + "\n}\n")
    except Exception as error:
        raise DatasheetError("kit Liberty %s does not parse: %s" % (path, error)) from None
    if _text(library.get("time_unit")) != "1ns":
        raise DatasheetError("kit Liberty %s: time_unit must be 1ns" % path)
    load_unit = library.get_attributes("capacitive_load_unit")
    if len(load_unit) != 1 or [float(load_unit[0][0]), _text(load_unit[0][1]).lower()] != [1.0, "pf"]:
        raise DatasheetError("kit Liberty %s: capacitive_load_unit must be (1.0, pf)" % path)
    library.source = path
    _check_corner(library, path, corner)
    return library


def _pins(library, cell_name, kind="pin"):
    cell = views.find_cell(library, cell_name)
    return {_text(group.args[0]): group for group in cell.get_groups(kind) if group.args}


def _pin(library, cell_name, pin):
    pins = _pins(library, cell_name)
    if pin not in pins:
        raise DatasheetError("%s: cell %s has no pin %s" % (library.source, cell_name, pin))
    return pins[pin]


def _number(group, key, where):
    value = group.get(key)
    try:
        number = float(_text(value))
    except (TypeError, ValueError):
        raise DatasheetError("%s: %s is not a number" % (where, key)) from None
    if not math.isfinite(number):
        raise DatasheetError("%s: %s is not finite" % (where, key))
    return number


def _optional_number(group, key, where):
    return None if group.get(key) is None else _number(group, key, where)


def _position(index, value, shift=0.0):
    found = [position for position, entry in enumerate(index)
             if math.isclose(entry, value + shift, rel_tol=INDEX_TOLERANCE, abs_tol=INDEX_FLOOR)]
    return found[0] if len(found) == 1 else None


def table_point(library, arc, table, slew, load, shift=0.0, required=True):
    """The entry of a slew by load table at a point of both its indexes, with shift added to the load,
    or None where the table has no such point and none is required."""
    slews, loads, values, where = views._table(library, arc, table)
    row, column = _position(slews, slew), _position(loads, load, shift)
    if row is None or column is None:
        if required:
            raise DatasheetError("%s: slew %.7g ns and load %.7g pF are not a point of the table"
                                 % (where, slew, load + shift))
        return None
    return float(values[row, column])


def shared_points(library, arc, kit, kit_arc, shift):
    """(slew, load) of every point of our delay table that the kit's table also holds."""
    slews, loads, _, _ = views._table(library, arc, "cell_rise")
    kit_slews, kit_loads, _, _ = views._table(kit, kit_arc, "cell_rise")
    return [(float(slew), float(load)) for slew in slews for load in loads
            if _position(kit_slews, slew) is not None and _position(kit_loads, load, shift) is not None]


def _power_groups(library, cell_name, pin, related):
    return [group for group in _pin(library, cell_name, pin).get_groups("internal_power")
            if _text(group.get("related_pin")) == related]


def _power_arc(library, cell_name, pin, related, timing_type):
    """The internal power of a combinational arc where one group holds it in every state, or None."""
    groups = _power_groups(library, cell_name, pin, related)
    if timing_type == "combinational" and len(groups) == 1 and groups[0].get("when") is None:
        return views.Arc(cell_name, pin, related, "internal_power", groups[0])
    return None


def input_energy(library, cell_name, pin, slew, required=True):
    """Rise plus fall internal energy of an input pin's groups that hold in every state, at slew; None where
    a table has no such point and none is required. A group with a when condition is left out."""
    total = 0.0
    for group in _pin(library, cell_name, pin).get_groups("internal_power"):
        if group.get("when") is not None:
            continue
        arc = views.Arc(cell_name, pin, pin, "internal_power", group)
        for table in ("rise_power", "fall_power"):
            found, where = views._table_group(library, arc, table)
            arrays = views._arrays(found, ("index_1", "values"), where)
            index, values = arrays["index_1"], arrays["values"]
            if index.ndim != 2 or index.shape[0] != 1 or values.size != index.shape[1]:
                raise DatasheetError("%s: values and index_1 differ in size" % where)
            views._finite(arrays, where)
            position = _position(index[0], slew)
            if position is None:
                if required:
                    raise DatasheetError("%s: slew %.7g ns is not a point of the table" % (where, slew))
                return None
            total += float(values.flat[position])
    return total


@dataclasses.dataclass(frozen=True)
class Point:
    rise: float                  # ns
    fall: float                  # ns
    energy: float | None         # pJ, of a rise and a fall of the output


def arc_point(library, arc, power, slew, load, shift=0.0, required=True):
    rise = table_point(library, arc, "cell_rise", slew, load, shift, required)
    fall = table_point(library, arc, "cell_fall", slew, load, shift, required)
    if rise is None or fall is None:
        return None
    energy = None
    if power:
        # The kit's power tables index the load outside the pin, so no shift applies to them.
        parts = [table_point(library, power, table, slew, load, 0.0, required)
                 for table in ("rise_power", "fall_power")]
        parts.append(input_energy(library, arc.cell, arc.related, slew, required))
        energy = None if None in parts else sum(parts)
    return Point(rise, fall, energy)


def delay_arcs(library, cell_name, output):
    found = []
    for timing in _pin(library, cell_name, output).get_groups("timing"):
        timing_type = _text(timing.get("timing_type", "combinational"))
        if timing_type in DELAY_ARCS:
            found.append((_text(timing.get("related_pin")), timing_type))
    if not found:
        raise DatasheetError("%s: cell %s has no delay arc to %s" % (library.source, cell_name, output))
    return found


def constraint_checks(library, cell_name):
    """(pin, related pin, timing type) of every setup, hold and pulse width group, in the file's order."""
    found = []
    for name, pin in _pins(library, cell_name).items():
        for timing in pin.get_groups("timing"):
            timing_type = _text(timing.get("timing_type", "combinational"))
            if timing_type.startswith(("setup_", "hold_")) or timing_type == "min_pulse_width":
                found.append((name, _text(timing.get("related_pin")), timing_type))
    return found


def constraint_value(library, cell_name, pin, related, timing_type, slew):
    """The larger of the rise and fall constraint tables of a group, with every axis at slew, which must be a
    point of each index; None where it is not."""
    arc = views.find_arc(library, cell_name, pin, related, timing_type)
    tables = [table for table in ("rise_constraint", "fall_constraint") if arc.group.get_groups(table)]
    if not tables:
        raise DatasheetError("%s: cell %s, arc %s: no constraint table" % (library.source, cell_name, arc.label))
    values = []
    for table in tables:
        group, where = views._table_group(library, arc, table)
        keys = [key for key in ("index_1", "index_2") if group.get(key) is not None]
        indexes = [views._arrays(group, [key], where)[key] for key in keys]
        if not all(index.ndim == 2 and index.shape[0] == 1 for index in indexes):
            raise DatasheetError("%s: every index must be one row" % where)
        if any(_position(index[0], slew) is None for index in indexes):
            return None
        # Only a point of every index is read, so constraint_value interpolates nothing here.
        values.append(views.constraint_value(library, arc, table, slew))
    return max(values)


def leakage(library, cell_name):
    cell = views.find_cell(library, cell_name)
    where = "%s: cell %s" % (library.source, cell_name)
    states = {}
    for group in cell.get_groups("leakage_power"):
        states[_text(group.get("when"))] = _number(group, "value", where + ", leakage_power")
    return _number(cell, "cell_leakage_power", where), states


# LEF AND CDL

@dataclasses.dataclass(frozen=True)
class Macro:
    width: float                 # um
    height: float                # um
    site: str
    pins: dict                   # name to (direction, use)


def read_lef(path, cell_name):
    path = Path(path)
    try:
        text = re.sub(r"#.*", "", path.read_text())
    except FileNotFoundError:
        raise DatasheetError("LEF %s is missing" % path) from None
    name = re.escape(cell_name)
    macro = re.search(r"^\s*MACRO\s+%s\s*$(.*?)^\s*END\s+%s\s*$" % (name, name), text, re.M | re.S)
    if not macro:
        raise DatasheetError("LEF %s has no MACRO %s" % (path, cell_name))
    body = macro.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", body, re.M)
    if not size or not site:
        raise DatasheetError("LEF %s: MACRO %s has no %s" % (path, cell_name, "SIZE" if not size else "SITE"))
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise DatasheetError("LEF %s: MACRO %s: SIZE is not two numbers" % (path, cell_name)) from None
    pins = {}
    for pin, block in re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION\s+([A-Z]+)", block)
        use = re.search(r"USE\s+([A-Z]+)", block)
        if not direction or not use:
            raise DatasheetError("LEF %s: MACRO %s, PIN %s has no DIRECTION or USE" % (path, cell_name, pin))
        pins[pin] = (direction.group(1).lower(), use.group(1).lower())
    if not pins:
        raise DatasheetError("LEF %s: MACRO %s has no PIN" % (path, cell_name))
    return Macro(width, height, site.group(1), pins)


@dataclasses.dataclass(frozen=True)
class Schematic:
    summary: str
    pins: tuple
    transistors: int


def read_cdl(path, cell_name):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError("CDL %s is missing" % path) from None
    starts = [number for number, line in enumerate(lines)
              if re.match(r"\.SUBCKT\s+%s(\s|$)" % re.escape(cell_name), line, re.I)]
    if len(starts) != 1:
        raise DatasheetError("CDL %s: %s .SUBCKT %s" % (path, "no" if not starts else "more than one", cell_name))
    start = starts[0]
    ends = [number for number in range(start + 1, len(lines)) if re.match(r"\.ENDS\b", lines[number], re.I)]
    if not ends:
        raise DatasheetError("CDL %s: .SUBCKT %s has no .ENDS" % (path, cell_name))
    comments = [line for line in lines[:start] if line.startswith("* ")]
    if not comments:
        raise DatasheetError("CDL %s: no comment line says what %s is" % (path, cell_name))
    body = lines[start + 1:ends[0]]
    transistors = sum(bool(re.match(r"M\S*\s", line, re.I)) for line in body)
    return Schematic(comments[0][2:].strip(), tuple(lines[start].split()[2:]), transistors)


def read_template(path):
    path = Path(path)
    try:
        frame = tomllib.loads(path.read_text())["frame"]
        return frame["site"], float(frame["site_width"]), float(frame["height"])
    except FileNotFoundError:
        raise DatasheetError("template %s is missing" % path) from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError("template %s: no frame site, site_width and height (%s)" % (path, error)) from None


# TRUTH TABLES

HELD = "held"


def _stored(cell, values):
    """The latch state IQ for these inputs: 0 or 1 while it is open, HELD while it is closed."""
    if cell.latch:
        if describe.evaluate(cell.latch["enable"], values, cell.name):
            return describe.evaluate(cell.latch["data_in"], values, cell.name)
        return HELD
    if cell.clock_gate:
        gate = cell.clock_gate
        # latch_posedge_precontrol: the enable latch is open while the clock is low
        if not values[gate["clock"]]:
            return values[gate["enable"]] | values[gate["test"]]
        return HELD
    return None


def _output(cell, values, state):
    output = cell.outputs[0]
    if output.three_state and describe.evaluate(output.three_state, values, cell.name):
        return "Z"
    if state is None:
        return describe.evaluate(output.function, values, cell.name)
    if state != HELD:
        return describe.evaluate(output.function, values | {"IQ": state}, cell.name)
    low, high = (describe.evaluate(output.function, values | {"IQ": stored}, cell.name) for stored in (0, 1))
    if low == high:
        return low
    if output.function.strip() == "IQ":
        return HELD
    return "IQ" if high else "!IQ"


def truth_table(cell):
    """(header, rows) of a described cell, with x for an input that the row does not depend on."""
    inputs = list(cell.inputs)
    rows = []
    for values in describe.states(inputs):
        state = _stored(cell, values)
        rows.append(([values[pin] for pin in inputs], state, _output(cell, values, state)))
    changed = True
    while changed:
        changed = False
        for column in reversed(range(len(inputs))):
            merged = []
            for row in rows:
                partner = next((other for other in merged if other[1:] == row[1:]
                                and all(a == b for position, (a, b) in enumerate(zip(other[0], row[0]))
                                        if position != column)
                                and {other[0][column], row[0][column]} == {0, 1}), None)
                if partner:
                    partner[0][column] = "x"
                    changed = True
                else:
                    merged.append(([*row[0]], row[1], row[2]))
            rows = merged
    stored = (cell.latch or cell.clock_gate) and cell.outputs[0].function.strip() != "IQ"
    header = inputs + (["IQ"] if stored else []) + [cell.outputs[0].name]
    return header, [[*bits] + ([state] if stored else []) + [output] for bits, state, output in rows]


def function_sentence(cell):
    output = cell.outputs[0]
    text = "%s = %s" % (output.name, output.function)
    if cell.latch:
        text += ", where IQ follows %s while %s is high and holds while it is low" % (
            cell.latch["data_in"], cell.latch["enable"])
    if cell.clock_gate:
        gate = cell.clock_gate
        text += (", where the enable latch IQ follows %s | %s while %s is low and holds while it is high"
                 % (gate["enable"], gate["test"], gate["clock"]))
    if output.three_state:
        text += ", and %s is high impedance while %s" % (output.name, output.three_state)
    return text + "."


# SIGN-OFF ROWS AND FIGURES

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    cell: str

    @property
    def limit(self):
        words = [("at least %g" % self.minimum) if self.minimum is not None else "",
                 ("at most %g" % self.maximum) if self.maximum is not None else ""]
        return " and ".join(word for word in words if word) + (" %s" % self.unit if self.unit else "")

    def holds(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def belongs_to(self, cell_name):
        short = cell_name.removeprefix("igls_")
        return (self.name.startswith(short + "_") or self.figure.startswith(cell_name + ".")
                or self.cell == cell_name or re.search(r"\b%s\b" % re.escape(cell_name), self.about) is not None)

    @property
    def size(self):
        return self.figure.rpartition(".")[2] in SIZES


def _config(path, seen):
    path = Path(path)
    if path.resolve() in seen:
        raise DatasheetError("configuration %s includes itself" % path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError("configuration %s is missing" % path) from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError("configuration %s: %s" % (path, error)) from None
    included = data.get("include", [])
    entries = []
    # signoff reads include paths from the project's root, which is where this runs
    for other in [included] if isinstance(included, str) else included:
        entries += _config(other, seen | {path.resolve()})
    return entries + data.get("spec", [])


def read_rows(config):
    rows = []
    for entry in _config(config, frozenset()):
        if not isinstance(entry.get("name"), str) or not isinstance(entry.get("figure"), str):
            raise DatasheetError("configuration %s: a [[spec]] row lacks its name or figure" % config)
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                        entry.get("about", ""), bool(entry.get("stretch", False)), entry.get("cell", "")))
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DatasheetError("configuration %s: rows %s appear twice" % (config, ", ".join(twice)))
    return rows


@dataclasses.dataclass(frozen=True)
class Figure:
    row: str
    figure: str
    where: str                   # empty when the row was not measured
    value: float | None
    unit: str


@dataclasses.dataclass(frozen=True)
class Figures:
    header: str
    run: str
    figures: tuple

    def of(self, row):
        return [figure for figure in self.figures if figure.row == row]


def _finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError("%s: %r is not a number" % (where, text)) from None
    if not math.isfinite(value):
        raise DatasheetError("%s: %r is not finite" % (where, text))
    return value


def read_report(path, rows):
    """The figure of every row at each place where it was measured, from report.json and the
    spec/values.csv that the same run wrote beside it."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError("report %s is missing" % path) from None
    except ValueError as error:
        raise DatasheetError("report %s is not JSON: %s" % (path, error)) from None
    if not isinstance(report, dict) or not REPORT_KEYS <= report.keys():
        keys = set(report) if isinstance(report, dict) else set()
        raise DatasheetError("report %s lacks %s" % (path, ", ".join(sorted(REPORT_KEYS - keys))))
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if "spec" in report["not_run"] or not isinstance(spec, dict):
        raise DatasheetError("report %s: the spec check was not run" % path)
    if spec.get("status") == "n/a":
        raise DatasheetError("report %s: the spec check had nothing to judge" % path)
    if not isinstance(report["figures"], dict):
        raise DatasheetError("report %s: figures is not a table of names and values" % path)

    values_path = path.parent / "spec" / "values.csv"
    try:
        lines = list(csv.reader(io.StringIO(values_path.read_text())))
    except FileNotFoundError:
        raise DatasheetError("report %s: %s is missing" % (path, values_path)) from None
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError("%s: the first line must be %s" % (values_path, ",".join(VALUE_COLUMNS)))
    by_row = {row.name: row for row in rows}
    measured = {}
    for number, line in enumerate(lines[1:], 2):
        where = "%s, line %d" % (values_path, number)
        if len(line) != len(VALUE_COLUMNS):
            raise DatasheetError("%s: %d fields, not %d" % (where, len(line), len(VALUE_COLUMNS)))
        name, place, value, unit, netlist = line
        if name not in by_row:
            raise DatasheetError("%s: row %s is not in the configuration" % (where, name))
        if netlist != "layout":
            raise DatasheetError("%s: row %s was measured on the %s netlist, not the layout's" % (where, name, netlist))
        if unit != by_row[name].unit:
            raise DatasheetError("%s: row %s is in %r, the configuration says %r"
                                 % (where, name, unit, by_row[name].unit))
        measured.setdefault(name, []).append((place, _finite(value, where)))

    figures = []
    for row in rows:
        found, key = measured.get(row.name, []), "spec." + row.name
        if found and key not in report["figures"]:
            raise DatasheetError("report %s: row %s has values in %s but no figure %s"
                                 % (path, row.name, values_path, key))
        if found and report["figures"][key] not in [value for _, value in found]:
            raise DatasheetError("report %s: figure %s is %r, which is not among the values of %s"
                                 % (path, key, report["figures"][key], values_path))
        if not found and key in report["figures"]:
            raise DatasheetError("report %s: figure %s has no value in %s" % (path, key, values_path))
        figures += [Figure(row.name, row.figure, place, value, row.unit) for place, value in found]
        if not found:
            figures.append(Figure(row.name, row.figure, "", None, row.unit))
    return report, figures


def _git(folder, *arguments):
    try:
        done = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("git is missing, so the run's commit cannot be told") from None
    if done.returncode:
        raise DatasheetError("git %s in %s failed: %s" % (" ".join(arguments), folder, done.stderr.strip()))
    return done.stdout.strip()


def copy_figures(report_path, config, out):
    """Write the figures file of a run, whose commit is that of the checkout that holds the report."""
    report_path = Path(report_path)
    report, figures = read_report(report_path, read_rows(config))
    folder = report_path.resolve().parent
    root = Path(_git(folder, "rev-parse", "--show-toplevel"))
    commit = _git(folder, "rev-parse", "HEAD")
    changed = _git(folder, "status", "--porcelain", "--untracked-files=no")
    stamp = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    shown = report_path.resolve().relative_to(root.resolve())
    header = ("# Copied by make figures from %s (signoff %s, verdict %s) of the signoff run of %s at commit %s%s"
              % (shown, report["version"], report["verdict"], stamp.strftime("%Y-%m-%d %H:%M UTC"), commit,
                 ", with uncommitted changes in that checkout" if changed else ""))
    if not HEADER.match(header):
        raise DatasheetError("report %s: its version or verdict cannot be written in the header" % report_path)
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(FIGURE_COLUMNS)
    for figure in figures:
        value = NOT_MEASURED if figure.value is None else repr(figure.value)
        writer.writerow([figure.row, figure.figure, figure.where, value, figure.unit])
    _write_atomic(Path(out), header + "\n" + stream.getvalue())
    return figures


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError("figures %s are missing" % path) from None
    first, _, rest = text.partition("\n")
    header = HEADER.match(first)
    if not header:
        raise DatasheetError("figures %s: the first line does not say which run they were copied from" % path)
    lines = list(csv.reader(io.StringIO(rest)))
    if not lines or lines[0] != FIGURE_COLUMNS:
        raise DatasheetError("figures %s: line 2 must be %s" % (path, ",".join(FIGURE_COLUMNS)))
    figures = []
    for number, line in enumerate(lines[1:], 3):
        where = "figures %s, line %d" % (path, number)
        if len(line) != len(FIGURE_COLUMNS):
            raise DatasheetError("%s: %d fields, not %d" % (where, len(line), len(FIGURE_COLUMNS)))
        row, figure, place, value, unit = line
        if value == NOT_MEASURED:
            if place:
                raise DatasheetError("%s: a row that was not measured has no place" % where)
            figures.append(Figure(row, figure, "", None, unit))
        else:
            if not place:
                raise DatasheetError("%s: a measured value needs its place" % where)
            figures.append(Figure(row, figure, place, _finite(value, where), unit))
    run = "%s at commit %s%s" % (header["date"], header["commit"][:7],
                                 " with uncommitted changes" if header["changed"] else "")
    return Figures(first, run, tuple(figures))


def near(committed, fresh):
    return abs(fresh - committed) <= max(RELATIVE_TOLERANCE * abs(committed), ABSOLUTE_TOLERANCE)


def stale_figures(committed, fresh):
    """Every difference between the committed figures and a fresh run's, beyond the tolerance."""
    def table(figures):
        rows = {}
        for figure in figures:
            _, values = rows.setdefault(figure.row, (figure.figure, {}))
            if figure.value is not None:
                values[figure.where] = figure.value
        return rows

    old, new = table(committed), table(fresh)
    found = []
    for row in dict.fromkeys([*old, *new]):
        if row not in new:
            found.append("row %s (%s) is committed, and the run has no such row" % (row, old[row][0]))
            continue
        figure = new[row][0]
        if row not in old:
            found.append("row %s (%s) was run, and is not committed" % (row, figure))
            continue
        if old[row][0] != figure:
            found.append("row %s is committed with the figure %s, and the run's is %s" % (row, old[row][0], figure))
            continue
        before, after = old[row][1], new[row][1]
        for place in dict.fromkeys([*before, *after]):
            if place not in after:
                found.append("row %s (%s) at %s is committed as %.7g, and the run measured nothing there"
                             % (row, figure, place, before[place]))
            elif place not in before:
                found.append("row %s (%s) at %s was measured as %.7g, and is not committed"
                             % (row, figure, place, after[place]))
            elif not near(before[place], after[place]):
                found.append("row %s (%s) at %s is committed as %.7g, and the run measured %.7g"
                             % (row, figure, place, before[place], after[place]))
    return found


# PAGES

@dataclasses.dataclass
class Sources:
    corners: list
    liberty: dict                # corner to our library
    kit: dict                    # corner to the kit's library
    cells: dict                  # name to describe.Cell
    rows: list
    figures: Figures
    site: tuple                  # name, width and height in um
    lef: str                     # patterns with {cell}
    cdl: str
    figures_path: str


def _ps(value):
    return "%.1f" % (value * 1e3)


def _ff(value):
    return "—" if value is None else "%.2f" % (value * 1e3)


def _nw(value):
    return ("%#.3g" % value).rstrip(".")


def _ratio(value):
    return "%.2f" % value


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def _pins_section(sources, name, macro, schematic, kit_name):
    cell = sources.cells[name]
    kit_pin = KIT_PIN.get(name, {})
    first = sources.liberty[sources.corners[0]]
    ours = _pins(first, name)
    supplies = {pin: _text(group.get("pg_type")) for pin, group in _pins(first, name, "pg_pin").items()}
    liberty_pins = set(ours) - {pin for pin, group in ours.items() if _text(group.get("direction")) == "internal"}
    if set(macro.pins) != liberty_pins | set(supplies) or set(macro.pins) != set(schematic.pins):
        raise DatasheetError("cell %s: the pins of the LEF (%s), the CDL (%s) and the Liberty (%s) differ"
                             % (name, " ".join(sorted(macro.pins)), " ".join(sorted(schematic.pins)),
                                " ".join(sorted(liberty_pins | set(supplies)))))
    order = list(cell.inputs) + [cell.outputs[0].name] + [pin for pin in schematic.pins if pin in supplies]
    rows = []
    for pin in order:
        if pin in supplies:
            rows.append([pin, SUPPLY_WORDS.get(supplies[pin], supplies[pin]), "—", "—", pin, "—", "—"])
            continue
        direction = _text(ours[pin].get("direction"))
        if macro.pins[pin][0] != direction:
            raise DatasheetError("cell %s, pin %s: the LEF says %s and the Liberty %s"
                                 % (name, pin, macro.pins[pin][0], direction))
        row = [pin, direction]
        row += [_ff(_optional_number(_pin(sources.liberty[corner], name, pin), "capacitance",
                                     "%s: cell %s, pin %s" % (sources.liberty[corner].source, name, pin)))
                for corner in sources.corners]
        other = kit_pin.get(pin, pin)
        row.append(other)
        row += [_ff(_optional_number(_pin(sources.kit[corner], kit_name, other), "capacitance",
                                     "%s: cell %s, pin %s" % (sources.kit[corner].source, kit_name, other)))
                for corner in sources.corners]
        rows.append(row)
    header = (["pin", "direction"] + ["%s (fF)" % corner for corner in sources.corners] + ["kit pin"]
              + ["kit %s (fF)" % corner for corner in sources.corners])
    lines = ["## Pins", "", "Capacitance is the Liberty's mean of the rise and fall capacitance.", ""]
    return lines + _table(header, rows)


def _size_section(sources, name, macro, schematic, kit_name):
    site_name, site_width, site_height = sources.site
    sites = macro.width / site_width
    if macro.site != site_name or abs(sites - round(sites)) > 1e-6 or abs(macro.height - site_height) > 1e-6:
        raise DatasheetError("cell %s: the LEF's %g x %g um on site %s is not a row of whole %s sites"
                             % (name, macro.width, macro.height, macro.site, site_name))
    area = macro.width * macro.height
    for corner in sources.corners:
        library = sources.liberty[corner]
        stated = _number(views.find_cell(library, name), "area", "%s: cell %s" % (library.source, name))
        if abs(stated - area) > 1e-4 * area:
            raise DatasheetError("cell %s: the Liberty %s gives an area of %g um2 and the LEF %g um2"
                                 % (name, library.source, stated, area))
    kit = sources.kit[sources.corners[0]]
    kit_area = _number(views.find_cell(kit, kit_name), "area", "%s: cell %s" % (kit.source, kit_name))
    kit_sites = kit_area / (site_width * site_height)
    return ["## Size", "",
            "%s is %d %s sites, %.2f x %.2f um or %.4f um², and its schematic holds %d transistors. %s is "
            "%d sites, %.4f um²." % (name, round(sites), site_name, macro.width, macro.height, area,
                                     schematic.transistors, kit_name, round(kit_sites), kit_area)]


def _arc_label(related, output, timing_type):
    return "%s to %s%s" % (related, output, ARC_WORDS[timing_type])


def _kit_shift(kit, kit_arc, output, load):
    """0, or the output pin's own capacitance where the kit counts it in the delay tables' load index."""
    _, loads, _, _ = views._table(kit, kit_arc, "cell_rise")
    if _position(loads, load) is not None:
        return 0.0
    own = _optional_number(_pin(kit, kit_arc.cell, output), "capacitance",
                           "%s: cell %s, pin %s" % (kit.source, kit_arc.cell, output))
    return own if own is not None and _position(loads, load, own) is not None else 0.0


def _timing_section(sources, name, kit_name):
    cell = sources.cells[name]
    output = cell.outputs[0].name
    kit_pin = KIT_PIN.get(name, {})
    kit_output = kit_pin.get(output, output)
    preferred = [(SLEW, cell.load[position]) for position in LOAD_POSITIONS]
    rows, notes, sparse, shifts = [], [], {}, {}
    for related, timing_type in delay_arcs(sources.liberty[sources.corners[0]], name, output):
        kit_related = kit_pin.get(related, related)
        label = _arc_label(related, output, timing_type)
        for corner in sources.corners:
            library, kit = sources.liberty[corner], sources.kit[corner]
            arc = views.find_arc(library, name, output, related, timing_type)
            kit_arc = views.find_arc(kit, kit_name, kit_output, kit_related, timing_type)
            power = _power_arc(library, name, output, related, timing_type)
            kit_power = _power_arc(kit, kit_name, kit_output, kit_related, timing_type)
            shift = _kit_shift(kit, kit_arc, kit_output, preferred[0][1])
            if shift:
                shifts[corner] = shift
            points = list(preferred)
            if any(arc_point(kit, kit_arc, kit_power, slew, load, shift, False) is None for slew, load in points):
                shared = shared_points(library, arc, kit, kit_arc, shift)
                if shared:
                    points.append(max(shared))
                    sparse[corner] = max(shared)
                else:
                    sparse[corner] = None
            for slew, load in points:
                mine = arc_point(library, arc, power, slew, load)
                kits = arc_point(kit, kit_arc, kit_power, slew, load, shift, False)
                row = [label, corner, "%.7g" % slew, _ff(load), _ps(mine.rise), _ps(mine.fall)]
                if kits is None:
                    row += ["—", "—", "—"]
                else:
                    row += [_ps(kits.rise), _ps(kits.fall), _ratio((mine.rise + mine.fall) / (kits.rise + kits.fall))]
                row.append("—" if mine.energy is None else "%.1f" % (mine.energy * 1e3))
                if kits is None or kits.energy is None:
                    row += ["—", "—"]
                else:
                    row.append("%.1f" % (kits.energy * 1e3))
                    row.append("—" if mine.energy is None else _ratio(mine.energy / kits.energy))
                rows.append(row)
        if timing_type != "combinational":
            notes.append("The energy of %s depends on the other edges of the inputs, so it is not given." % label)
        elif not (_power_arc(sources.liberty[sources.corners[0]], name, output, related, timing_type)
                  and _power_arc(sources.kit[sources.corners[0]], kit_name, kit_output, kit_related, timing_type)):
            notes.append("The energy of %s is tabulated in more than one state or not at all, so it is not given."
                         % label)
    if shifts:
        notes.append("The kit's delay tables count %s's own capacitance in their load (%s), so they are read at "
                     "the load plus that." % (kit_output, ", ".join("%.2f fF at %s" % (shift * 1e3, corner)
                                                                   for corner, shift in shifts.items())))
    for corner, point in sparse.items():
        if point:
            notes.append("The kit's %s tables have other slews and loads, so its side is given only at the "
                         "largest point that both tables hold, %.4g ns and %.2f fF."
                         % (corner, point[0], point[1] * 1e3))
        else:
            notes.append("The kit's %s tables share no point with ours, so its side is not given there." % corner)
    header = ["arc", "corner", "slew (ns)", "load (fF)", "rise (ps)", "fall (ps)", "kit rise (ps)",
              "kit fall (ps)", "delay ratio", "energy (fJ)", "kit energy (fJ)", "energy ratio"]
    lines = ["## Delay and energy", "",
             "Both sides are read from their Liberty tables at points of both indexes, so nothing is "
             "interpolated. The slew is 20 to 80% and the load is outside the cell. Rise and fall are those "
             "of the output, from 50% to 50%, and the delay ratio is ours over the kit's, of the mean of rise "
             "and fall. The energy is that of one rising and one falling output, the sum of the two internal "
             "power entries of the output, which leave out the load's C·V². Where a Liberty gives the input pin "
             "internal power with no when condition, STA adds it on every edge of the pin, so it is added here "
             "too. Ours is hidden power, tabulated only in states where the output stands, and is not added. The "
             "kit's fall entries turn negative as the load grows, so single edges are not compared.", ""]
    lines += _table(header, rows)
    return lines + ([""] + [" ".join(notes)] if notes else [])


def _constraint_label(library, cell_name, pin, related, timing_type):
    if timing_type == "min_pulse_width":
        group = views.find_arc(library, cell_name, pin, related, timing_type).group
        levels = [level for level, table in (("high", "rise_constraint"), ("low", "fall_constraint"))
                  if group.get_groups(table)]
        return "%s %s pulse width" % (pin, " or ".join(levels))
    kind, _, edge = timing_type.partition("_")
    return "%s of %s to %s %s" % (kind, pin, related, edge)


def _constraint_section(sources, name, kit_name):
    checks = constraint_checks(sources.liberty[sources.corners[0]], name)
    if not checks:
        return []
    kit_pin = KIT_PIN.get(name, {})
    rows, missing = [], set()
    for pin, related, timing_type in checks:
        for corner in sources.corners:
            label = _constraint_label(sources.liberty[corner], name, pin, related, timing_type)
            kit_label = _constraint_label(sources.kit[corner], kit_name, kit_pin.get(pin, pin),
                                          kit_pin.get(related, related), timing_type)
            if timing_type == "min_pulse_width" and kit_label.split()[1] != label.split()[1]:
                raise DatasheetError("cell %s at %s: ours is a %s and the kit's a %s"
                                     % (name, corner, label, kit_label))
            row = [label, corner]
            for slew in CONSTRAINT_SLEWS:
                ours = constraint_value(sources.liberty[corner], name, pin, related, timing_type, slew)
                if ours is None:
                    raise DatasheetError("%s: cell %s: the %s tables hold no point at %g ns"
                                         % (sources.liberty[corner].source, name, label, slew))
                kits = constraint_value(sources.kit[corner], kit_name, kit_pin.get(pin, pin),
                                        kit_pin.get(related, related), timing_type, slew)
                if kits is None:
                    missing.add(corner)
                row += [_ps(ours), "—" if kits is None else _ps(kits)]
            rows.append(row)
    header = ["check", "corner"]
    for slew in CONSTRAINT_SLEWS:
        header += ["%g ns (ps)" % slew, "kit %g ns (ps)" % slew]
    lines = ["## Constraints", "",
             "Setup, hold and pulse width from the Liberty, with both pins at the slew named in each column, a "
             "point of our tables, so nothing is interpolated. A setup or hold is the larger of the tables of a "
             "rising and a falling constrained pin.", ""]
    lines += _table(header, rows)
    if missing:
        lines += ["", "The kit's %s tables hold no such point where a dash stands." % " and ".join(sorted(missing))]
    return lines


def _leakage_section(sources, name, kit_name):
    means, states = {}, {}
    for corner in sources.corners:
        means[corner], states[corner] = leakage(sources.liberty[corner], name)
    first = states[sources.corners[0]]
    for corner in sources.corners[1:]:
        if set(states[corner]) != set(first):
            raise DatasheetError("cell %s: the leakage states at %s differ from those at %s"
                                 % (name, corner, sources.corners[0]))
    rows = [[state] + [_nw(states[corner][state]) for corner in sources.corners] for state in first]
    rows.append(["cell_leakage_power"] + [_nw(means[corner]) for corner in sources.corners])
    kit_states = len(leakage(sources.kit[sources.corners[0]], kit_name)[1])
    rows.append(["%s cell_leakage_power, over its %d states" % (kit_name, kit_states)]
                + [_nw(leakage(sources.kit[corner], kit_name)[0]) for corner in sources.corners])
    header = ["state"] + ["%s (nW)" % corner for corner in sources.corners]
    return (["## Leakage", "", "The states are those that the Liberty holds.", ""] + _table(header, rows))


def _rows_section(sources, name):
    chosen = [row for row in sources.rows if row.belongs_to(name) and not row.size]
    if not chosen:
        return []
    table = []
    for row in chosen:
        figures = sources.figures.of(row.name)
        if not figures:
            raise DatasheetError("figures %s have no line for row %s, which the page of %s needs"
                                 % (sources.figures_path, row.name, name))
        for figure in figures:
            if figure.figure != row.figure or figure.unit != row.unit:
                raise DatasheetError("figures %s: row %s is %s in %r there and %s in %r in the configuration"
                                     % (sources.figures_path, row.name, figure.figure, figure.unit,
                                        row.figure, row.unit))
            if figure.value is None:
                value, status = NOT_MEASURED, "—"
            else:
                value = ("%.4g %s" % (figure.value, row.unit)).strip()
                status = "met" if row.holds(figure.value) else "missed"
            table.append([row.name + " (stretch)" * row.stretch, row.figure, row.limit, figure.where or "—",
                          value, status])
    lines = ["## Sign-off rows", "",
             "The rows of the specification that name this cell, with the figures of the signoff run of %s. "
             "A stretch row gates nothing." % sources.figures.run, ""]
    return lines + _table(["row", "figure", "limit", "where", "value", "status"], table)


def _layout_section(name, gds, version):
    return ["## Layout", "",
            "![%s layout](%s.png)" % (name, name), "",
            "Drawn by %s from %s (`make datasheets`), showing the outline, nwell, diffusion, poly, licon, li1, "
            "mcon, met1, via and met2 in the kit's layer colours, and the li1 and met1 labels."
            % (version, gds)]


def page_text(sources, name, gds, version):
    if name not in COUNTERPART:
        raise DatasheetError("cell %s has no kit counterpart in iglatchslice.datasheet.COUNTERPART" % name)
    kit_name = COUNTERPART[name]
    cell = sources.cells[name]
    macro = read_lef(sources.lef.format(cell=name), name)
    schematic = read_cdl(sources.cdl.format(cell=name), name)
    for corner in sources.corners:
        library = sources.liberty[corner]
        output = _pin(library, name, cell.outputs[0].name)
        written = output.get("function") or output.get("state_function")
        if written is None or re.sub(r"\s", "", _text(written)) != re.sub(r"\s", "", cell.outputs[0].function):
            raise DatasheetError("%s: cell %s, pin %s has the function %s, and the description %s"
                                 % (library.source, name, cell.outputs[0].name,
                                    written and _text(written), cell.outputs[0].function))
        if cell.clock_gate and _text(views.find_cell(library, name).get("clock_gating_integrated_cell")) \
                != "latch_posedge_precontrol":
            raise DatasheetError("%s: cell %s is not a latch_posedge_precontrol clock gate" % (library.source, name))

    header, rows = truth_table(cell)
    lines = ["<!-- Generated by %s (make datasheets) from the committed Liberty, LEF, CDL, cell descriptions "
             "and %s, which holds the figures of the signoff run of %s; do not edit. -->"
             % (GENERATOR, sources.figures_path, sources.figures.run),
             "# %s" % name, "",
             "%s. Its counterpart in the kit is %s." % (schematic.summary, kit_name), "",
             "## Function", "", function_sentence(cell), ""]
    lines += _table(header, rows)
    if "x" in [entry for row in rows for entry in row]:
        lines += ["", "An x stands for either level."]
    for section in (_pins_section(sources, name, macro, schematic, kit_name),
                    _size_section(sources, name, macro, schematic, kit_name),
                    _timing_section(sources, name, kit_name),
                    _constraint_section(sources, name, kit_name),
                    _leakage_section(sources, name, kit_name),
                    _rows_section(sources, name),
                    _layout_section(name, gds, version)):
        if section:
            lines += [""] + section
    return "\n".join(lines) + "\n"


# DRAWING

def klayout_version(klayout):
    try:
        done = subprocess.run([klayout, "-b", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise DatasheetError("%s is missing, so the layouts cannot be drawn" % klayout) from None
    version = done.stdout.strip()
    if done.returncode or not re.fullmatch(r"KLayout \S+", version):
        raise DatasheetError("%s -v gave %r" % (klayout, version or done.stderr.strip()))
    return version


def draw(klayout, gds, cell_name, properties, png):
    gds, properties = Path(gds), Path(properties)
    for path, what in ((gds, "GDS"), (properties, "layer properties")):
        if not path.is_file():
            raise DatasheetError("%s %s is missing" % (what, path))
    with tempfile.TemporaryDirectory() as folder:
        script = Path(folder) / "draw.py"
        script.write_text(DRAWING)
        arguments = {"gds": gds.resolve(), "properties": properties.resolve(), "png": Path(png).resolve(),
                     "cell": cell_name, "layers": DRAWN_LAYERS, "scale": PIXELS_PER_UM, "margin": MARGIN}
        command = [klayout, "-b", "-r", str(script)]
        for key, value in arguments.items():
            command += ["-rd", "%s=%s" % (key, value)]
        done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode or not Path(png).is_file():
        raise DatasheetError("KLayout could not draw %s: %s" % (gds, (done.stderr or done.stdout).strip()[-400:]))


# WRITING

def _write_atomic(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".%s." % path.name, suffix=".tmp")
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.chmod(temporary, 0o644)
    os.replace(temporary, path)


def read_sources(names, corners, liberty, kit_liberty, description, config, figures, template, lef, cdl):
    try:
        cells = describe.load(description, names)
    except CharacteriseError as error:
        raise DatasheetError(str(error)) from None
    kit_names = [COUNTERPART[name] for name in names if name in COUNTERPART]
    return Sources(
        corners=list(corners),
        liberty={corner: read_liberty(liberty.format(corner=corner), corner) for corner in corners},
        kit={corner: read_kit_liberty(kit_liberty.format(corner=corner), corner, kit_names) for corner in corners},
        cells=cells, rows=read_rows(config), figures=read_figures(figures), site=read_template(template),
        lef=lef, cdl=cdl, figures_path=str(figures))


def write_pages(names, sources, gds, properties, out, klayout="klayout"):
    """Write out/CELL.md and out/CELL.png for every cell, or nothing when one of them fails."""
    version = klayout_version(klayout)
    texts = {name: page_text(sources, name, gds.format(cell=name), version) for name in names}
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out, prefix=".drawing.") as folder:
        for name in names:
            draw(klayout, gds.format(cell=name), name, properties, Path(folder) / ("%s.png" % name))
        written = []
        for name, text in texts.items():
            picture = out / ("%s.png" % name)
            os.replace(Path(folder) / picture.name, picture)
            os.chmod(picture, 0o644)
            _write_atomic(out / ("%s.md" % name), text)
            written += [out / ("%s.md" % name), picture]
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="One-page datasheets of the cells, and the sign-off figures "
                                                 "that they quote.")
    commands = parser.add_subparsers(dest="command", required=True)
    pages = commands.add_parser("pages", help="write CELL.md and CELL.png for each cell")
    pages.add_argument("cells", nargs="+")
    pages.add_argument("--corners", nargs="+", required=True)
    pages.add_argument("--liberty", required=True, help="our Liberty, with {corner}")
    pages.add_argument("--kit-liberty", required=True, help="the kit's Liberty, with {corner}")
    pages.add_argument("--description", required=True)
    pages.add_argument("--config", required=True, help="the signoff configuration, for its spec rows")
    pages.add_argument("--figures", required=True)
    pages.add_argument("--template", required=True, help="the cell template, for the site")
    pages.add_argument("--lef", required=True, help="with {cell}")
    pages.add_argument("--cdl", required=True, help="with {cell}")
    pages.add_argument("--gds", required=True, help="with {cell}")
    pages.add_argument("--layer-properties", required=True, help="a KLayout .lyp file")
    pages.add_argument("--klayout", default="klayout")
    pages.add_argument("--out", required=True)
    figures = commands.add_parser("figures", help="copy the spec figures of a signoff run")
    figures.add_argument("--report", required=True)
    figures.add_argument("--config", required=True)
    figures.add_argument("--out", required=True)
    check = commands.add_parser("check", help="compare the committed figures with a signoff run's")
    check.add_argument("--figures", required=True)
    check.add_argument("--report", required=True)
    check.add_argument("--config", required=True)
    args = parser.parse_args(argv)

    try:
        if args.command == "pages":
            try:
                sources = read_sources(args.cells, args.corners, args.liberty, args.kit_liberty, args.description,
                                       args.config, args.figures, args.template, args.lef, args.cdl)
                for path in write_pages(args.cells, sources, args.gds, args.layer_properties, args.out,
                                        args.klayout):
                    print("wrote %s" % path)
            except views.ViewError:
                # A page left from an earlier run would pass for this one, so the targets go too.
                for name in args.cells:
                    for suffix in (".md", ".png"):
                        (Path(args.out) / (name + suffix)).unlink(missing_ok=True)
                raise
        elif args.command == "figures":
            copied = copy_figures(args.report, args.config, args.out)
            print("wrote %s: %d figures of %d rows" % (args.out, sum(figure.value is not None for figure in copied),
                                                       len({figure.row for figure in copied})))
        else:
            committed = read_figures(args.figures)
            _, fresh = read_report(args.report, read_rows(args.config))
            found = stale_figures(committed.figures, fresh)
            for line in found:
                print("error: %s: %s" % (args.figures, line), file=sys.stderr)
            print("%s: %d figures compared with %s, %d stale (tolerance %g%% or %g in the row's unit)"
                  % (args.figures, sum(figure.value is not None for figure in fresh), args.report, len(found),
                     RELATIVE_TOLERANCE * 100, ABSOLUTE_TOLERANCE))
            return int(bool(found))
    except views.ViewError as error:
        print("error: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
