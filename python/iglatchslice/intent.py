import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import GeneratorError

KEYS = {"cell", "row", "fingers", "pins", "apart", "columns"}
PIN_KEYS = {"layer", "strap"}
PIN_LAYERS = {"locali"}


@dataclass
class Intent:
    cell: str
    fingers: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    apart: list = field(default_factory=list)    # net pairs kept out of neighbouring slots
    columns: list = field(default_factory=list)  # gate net of each column, left to right
    row: str = None                              # bank row other than a bit row


def parse_intent(data, circuit, source="layout intent"):
    unknown = set(data) - KEYS
    if unknown:
        raise GeneratorError("%s: unknown keys %s (the intent holds no connectivity)"
                             % (source, ", ".join(sorted(unknown))), cell=circuit.name,
                             step="intent")
    if data.get("cell") != circuit.name:
        raise GeneratorError("%s names cell %r, the schematic is %s"
                             % (source, data.get("cell"), circuit.name), cell=circuit.name,
                             step="intent")
    intent = Intent(circuit.name)
    row = data.get("row")
    if row is not None and not isinstance(row, str):
        raise GeneratorError("%s: row must be the name of a bank row" % source,
                             cell=circuit.name, step="intent")
    intent.row = row
    fingers = data.get("fingers", {})
    if not isinstance(fingers, dict):
        raise GeneratorError("%s: [fingers] must be a table" % source, cell=circuit.name,
                             step="intent")
    names = {device.name for device in circuit.devices}
    for name, count in fingers.items():
        if name not in names:
            raise GeneratorError("%s: fingers for %s, which the schematic lacks" % (source, name),
                                 cell=circuit.name, step="intent")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise GeneratorError("%s: fingers of %s must be a whole number from 1" % (source, name),
                                 cell=circuit.name, step="intent")
    for device in circuit.devices:
        count = fingers.get(device.name, 1)
        if device.width % count:
            raise GeneratorError("%s: %s W = %.3f um does not split into %d fingers on the grid"
                                 % (source, device.name, device.width * 0.005, count),
                                 cell=circuit.name, step="intent")
        intent.fingers[device.name] = count
    pins = data.get("pins", {})
    if not isinstance(pins, dict):
        raise GeneratorError("%s: [pins] must be a table" % source, cell=circuit.name,
                             step="intent")
    for pin, entry in pins.items():
        if pin not in circuit.signal_ports():
            raise GeneratorError("%s: pin %s is not a signal port" % (source, pin),
                                 cell=circuit.name, step="intent")
        if not isinstance(entry, dict) or set(entry) - PIN_KEYS:
            raise GeneratorError("%s: pin %s takes only %s" % (source, pin, ", ".join(sorted(PIN_KEYS))),
                                 cell=circuit.name, step="intent")
        if entry.get("layer", "locali") not in PIN_LAYERS:
            raise GeneratorError("%s: pin %s layer %s is not supported"
                                 % (source, pin, entry.get("layer")), cell=circuit.name,
                                 step="intent")
        if "strap" in entry and not isinstance(entry["strap"], str):
            raise GeneratorError("%s: pin %s strap must be a track name" % (source, pin),
                                 cell=circuit.name, step="intent")
        intent.pins[pin] = dict(entry)
    apart = data.get("apart", [])
    nets = circuit.nets()
    if not isinstance(apart, list):
        raise GeneratorError("%s: apart must be a list of net pairs" % source,
                             cell=circuit.name, step="intent")
    for pair in apart:
        if (not isinstance(pair, list) or len(pair) != 2 or pair[0] == pair[1]
                or not all(isinstance(net, str) for net in pair)):
            raise GeneratorError("%s: apart entry %r is not a pair of two nets" % (source, pair),
                                 cell=circuit.name, step="intent")
        for net in pair:
            if net not in nets:
                raise GeneratorError("%s: apart names %s, which the schematic lacks"
                                     % (source, net), cell=circuit.name, step="intent")
        intent.apart.append(tuple(pair))
    columns = data.get("columns", [])
    gate_nets = {device.gate for device in circuit.devices}
    if not isinstance(columns, list) or not all(isinstance(net, str) for net in columns):
        raise GeneratorError("%s: columns must be a list of gate nets" % source,
                             cell=circuit.name, step="intent")
    for net in columns:
        if net not in gate_nets:
            raise GeneratorError("%s: columns names %s, which gates no device" % (source, net),
                                 cell=circuit.name, step="intent")
    intent.columns = list(columns)
    return intent


def read_intent(path, circuit):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GeneratorError("cannot read layout intent %s: %s" % (path, error.strerror),
                             cell=circuit.name, step="intent")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise GeneratorError("layout intent %s is not valid TOML: %s" % (path, error),
                             cell=circuit.name, step="intent")
    return parse_intent(data, circuit, str(path))
