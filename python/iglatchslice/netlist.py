import re
from dataclasses import dataclass, field
from pathlib import Path

from . import GeneratorError
from .units import to_units

SUPPLIES = {"VPWR": "power", "VGND": "ground", "VPB": "power", "VNB": "ground"}
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


@dataclass
class Device:
    name: str
    kind: str                # nfet or pfet
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int               # internal units
    length: int


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list
    directions: dict = field(default_factory=dict)

    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLIES]

    def nets(self):
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        return found

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if not lines:
                raise GeneratorError("line %d continues nothing" % number, step="netlist")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def _size(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([unm]?)", text.strip().lower())
    if not match:
        raise GeneratorError("%s: %r is not a size" % (where, text), step="netlist")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_cdl(text, template, expect=None, source="CDL"):
    """Read one hand-written subcircuit and check every device against the template."""
    circuit = None
    ended = False
    for number, line in _logical_lines(text):
        where = "%s line %d" % (source, number)
        upper = line.upper()
        if upper.startswith("*.PININFO"):
            if circuit is None:
                raise GeneratorError("%s: .PININFO before .SUBCKT" % where, step="netlist")
            for item in line.split()[1:]:
                pin, _, code = item.partition(":")
                if code not in DIRECTIONS or pin not in circuit.ports:
                    raise GeneratorError("%s: bad pin entry %r" % (where, item), step="netlist")
                circuit.directions[pin] = DIRECTIONS[code]
            continue
        if line.startswith("*"):
            continue
        words = line.split()
        if upper.startswith(".SUBCKT"):
            if circuit is not None:
                raise GeneratorError("%s: a second .SUBCKT; one cell per file" % where,
                                     step="netlist")
            if len(words) < 3:
                raise GeneratorError("%s: .SUBCKT without ports" % where, step="netlist")
            ports = words[2:]
            if len(set(ports)) != len(ports):
                raise GeneratorError("%s: a port is listed twice" % where, step="netlist")
            circuit = Circuit(words[1], ports, [])
            continue
        if upper.startswith(".ENDS"):
            if circuit is None:
                raise GeneratorError("%s: .ENDS before .SUBCKT" % where, step="netlist")
            ended = True
            continue
        if ended:
            raise GeneratorError("%s: text after .ENDS" % where, step="netlist")
        if circuit is None:
            raise GeneratorError("%s: %r outside a subcircuit" % (where, line), step="netlist")
        if upper[0] == "X":
            _check_call(words, where, template)
        elif upper[0] != "M":
            raise GeneratorError("%s: only MOS devices are allowed, not %r" % (where, words[0]),
                                 step="netlist")
        circuit.devices.append(_device(words, where, template))
    if circuit is None:
        raise GeneratorError("%s holds no .SUBCKT" % source, step="netlist")
    if not ended:
        raise GeneratorError("%s: .SUBCKT %s has no .ENDS" % (source, circuit.name), step="netlist")
    if expect and circuit.name != expect:
        raise GeneratorError("%s defines %s, expected %s" % (source, circuit.name, expect),
                             step="netlist")
    if not circuit.devices:
        raise GeneratorError("%s: %s has no devices" % (source, circuit.name), step="netlist")
    names = [device.name for device in circuit.devices]
    if len(set(names)) != len(names):
        raise GeneratorError("%s: device names repeat" % source, step="netlist")
    for supply in SUPPLIES:
        if supply not in circuit.ports:
            raise GeneratorError("%s: %s has no %s port" % (source, circuit.name, supply),
                                 step="netlist")
    for port in circuit.signal_ports():
        circuit.directions.setdefault(port, "")
        if not circuit.directions[port]:
            raise GeneratorError("%s: port %s has no direction in *.PININFO" % (source, port),
                                 step="netlist")
    used = {net for device in circuit.devices
            for net in (device.drain, device.gate, device.source, device.body)}
    for port in circuit.ports:
        if port not in used:
            raise GeneratorError("%s: port %s connects to no device" % (source, port),
                                 step="netlist")
    return circuit


def _check_call(words, where, template):
    """An X line is a MOS device only when it calls one of the template's models.

    As in SPICE, the subcircuit is the last word before the first key=value."""
    positional = [word for word in words if "=" not in word]
    if words[:len(positional)] != positional:
        raise GeneratorError("%s: a node or model follows a key=value parameter" % where,
                             step="netlist")
    called = positional[-1] if len(positional) > 1 else "nothing"
    if called not in template.models:
        raise GeneratorError("%s: only MOS devices are allowed, not %r, which calls %s"
                             % (where, words[0], called), step="netlist")
    if len(positional) != 6:
        raise GeneratorError("%s: a MOS line needs drain gate source body model, %s has %d nodes"
                             % (where, words[0], len(positional) - 2), step="netlist")


def _device(words, where, template):
    if len(words) < 6:
        raise GeneratorError("%s: a MOS line needs drain gate source body model" % where,
                             step="netlist")
    name, drain, gate, source, body, model = words[:6]
    params = {}
    for item in words[6:]:
        key, sep, value = item.partition("=")
        if not sep or not value:
            raise GeneratorError("%s: %r is not key=value" % (where, item), step="netlist")
        params[key.lower()] = value
    unknown = set(params) - {"w", "l"}
    if unknown:
        raise GeneratorError("%s: parameters %s are not allowed; fingers go in the layout intent"
                             % (where, ", ".join(sorted(unknown))), step="netlist")
    if model not in template.models:
        raise GeneratorError("%s: model %s is not one of the template's %s"
                             % (where, model, ", ".join(template.models)), step="netlist")
    kind = "nfet" if "nfet" in model else "pfet"
    if "w" not in params or "l" not in params:
        raise GeneratorError("%s: W and L are required" % where, step="netlist")
    width = to_units(_size(params["w"], where), "%s: W" % where)
    length = to_units(_size(params["l"], where), "%s: L" % where)
    if length != template.length:
        raise GeneratorError("%s: L = %s um, the template allows only %.3f um"
                             % (where, params["l"], template.length * 0.005), step="netlist")
    if width < template.width_min:
        raise GeneratorError("%s: W = %s um is under the template's %.2f um"
                             % (where, params["w"], template.width_min * 0.005), step="netlist")
    expected_body = "VNB" if kind == "nfet" else "VPB"
    if body != expected_body:
        raise GeneratorError("%s: the body of an %s must be %s, not %s"
                             % (where, kind, expected_body, body), step="netlist")
    return Device(name, kind, drain, gate, source, body, model, width, length)


def read_cdl(path, template, expect=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeneratorError("cannot read %s: %s" % (path, error.strerror), step="netlist",
                             cell=expect)
    try:
        return parse_cdl(text, template, expect, source=str(path))
    except GeneratorError as error:
        if error.cell is None and expect:
            raise GeneratorError(str(error), cell=expect) from None
        raise
