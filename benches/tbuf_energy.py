"""Energy of igls_tbuf_1 and sky130_fd_sc_hd__ebufn_1 per A edge, stage by stage.

    .venv/bin/python benches/tbuf_energy.py --folder /tmp/tbuf_energy

Both cells sit in one deck per corner, flattened from their netlists, with a zero-volt
source in every drain, gate and source. It prints one JSON line per cell and corner and a
table per corner.
"""
import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import CORNERS, MODELS, ROOT, ngspice, pwl  # noqa: E402

sys.path.insert(0, str(ROOT / "python"))
from iglatchslice import waveform  # noqa: E402

OURS = "igls_tbuf_1"
KIT = "sky130_fd_sc_hd__ebufn_1"
EXTRACTED = ROOT / "build" / "extracted"

LOAD = 5e-15
EDGE_TIME = 2e-9               # between A edges
TIME_STEP = 1e-12              # largest internal step
SETTLED = 0.02                 # of vdd, how far Z may be from its rail at the end of a window

SVT = "sky130_fd_pr__pfet_01v8"
HVT = "sky130_fd_pr__pfet_01v8_hvt"

RAILS = {"VPWR", "VGND"}
BODIES = {"VPB", "VNB"}


# NETLIST

class NetlistError(ValueError):
    """A netlist that can't be read or split into stages."""


class Device:
    def __init__(self, name, drain, gate, source, body, model, parameters):
        self.name, self.drain, self.gate, self.source, self.body = name, drain, gate, source, body
        self.model, self.parameters = model, parameters

    @property
    def channel(self):
        return (self.drain, self.source)

    @property
    def is_pfet(self):
        return "pfet" in self.model


def parse(text, cell):
    """Pins, transistors and capacitors of one subcircuit, from an extracted netlist or a
    CDL whose transistors are M lines. Every other line in the subcircuit fails."""
    pins, devices, capacitors = None, [], []
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if words[1] == cell:
                pins = words[2:]
            continue
        if pins is None:
            continue
        if keyword == ".ends":
            break
        if keyword[0] in "xm" and len(words) >= 6:
            parameters = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                if not value:
                    raise NetlistError("%s line %d: %r is not a parameter" % (cell, number, word))
                parameters[key.lower()] = value
            devices.append(Device(words[0], *words[1:6], parameters))
        elif keyword[0] == "c" and len(words) == 4:
            capacitors.append((words[0], words[1], words[2], farads(words[3])))
        else:
            raise NetlistError("%s line %d: can't read %r" % (cell, number, line.strip()))
    if pins is None:
        raise NetlistError("no subcircuit %s" % cell)
    if not devices:
        raise NetlistError("%s has no transistors" % cell)
    return pins, devices, capacitors


def farads(word):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnu]?)", word.strip().lower())
    if not match:
        raise NetlistError("capacitance %r" % word)
    return float(match[1]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match[2]]


def stages(devices, data, output):
    """Devices grouped by the nets that their channels join, rails apart. The group that
    holds the output is the stack, the one gated by the data pin is the input stage, and
    any other is the enable stage. Returns {stage: (output net, devices)}."""
    parent = {}

    def root(net):
        while parent.setdefault(net, net) != net:
            net = parent[net]
        return net

    for device in devices:
        ends = [net for net in device.channel if net not in RAILS]
        for net in ends[1:]:
            parent[root(net)] = root(ends[0])
        if not ends:
            raise NetlistError("%s joins two rails" % device.name)
    groups = {}
    for device in devices:
        net = next(net for net in device.channel if net not in RAILS)
        groups.setdefault(root(net), []).append(device)
    found = {}
    for members in groups.values():
        nets = {net for device in members for net in device.channel} - RAILS
        if output in nets:
            name, net = "stack", output
        else:
            name = "input" if any(device.gate == data for device in members) else "enable"
            if len(nets) != 1:
                raise NetlistError("%s stage drives %s, where one net was expected" % (name, ", ".join(sorted(nets))))
            net = nets.pop()
        if name in found:
            raise NetlistError("two %s stages" % name)
        found[name] = (net, members)
    for name in ("input", "enable", "stack"):
        if name not in found:
            raise NetlistError("no %s stage" % name)
    return found


# DECK

def node(tag, net, pins):
    """Top-level node of a net of the copy tagged tag."""
    if net in ("VGND", "VNB"):
        return "0"
    if net in pins:
        return pins[net]
    return "%s_%s" % (tag, net.lower())


def ammeter(tag, device, terminal):
    return "Vt_%s_%s_%s" % (tag, device.name.lower(), terminal)


def flattened(tag, devices, capacitors, pins):
    """Devices and capacitors of one copy at the top level, with an ammeter between every
    drain, gate and source and its net. An ammeter's current is positive from the net
    into the device."""
    lines = []
    for device in devices:
        terminals = []
        for label, net in (("d", device.drain), ("g", device.gate), ("s", device.source)):
            inner = "%s_%s_%s" % (tag, device.name.lower(), label)
            lines.append("%s %s %s 0" % (ammeter(tag, device, label), node(tag, net, pins), inner))
            terminals.append(inner)
        parameters = " ".join("%s=%s" % item for item in device.parameters.items())
        lines.append("X%s_%s %s %s %s %s" % (tag, device.name.lower(), " ".join(terminals),
                                                node(tag, device.body, pins), device.model, parameters))
    for name, first, second, value in capacitors:
        lines.append("C%s_%s %s %s %g" % (tag, name.lower(), node(tag, first, pins), node(tag, second, pins), value))
    return lines


def timeline():
    """A rises and falls twice. The first pair starts from the operating point, as in the
    versus_kit bench, and the second from the state that the first left."""
    edges = [(0.25 + index) * EDGE_TIME for index in range(4)]
    windows = {"rise_1": (0.2, 1.2), "fall_1": (1.2, 2.2), "rise_2": (2.2, 3.2), "fall_2": (3.2, 4.2)}
    return {"a": edges, "end": 4.2 * EDGE_TIME,
            **{label: (start * EDGE_TIME, stop * EDGE_TIME) for label, (start, stop) in windows.items()}}


def pin_nodes(tag, kit):
    return {"A": "%s_a" % tag, "Z": "%s_z" % tag, "VPWR": "%s_vpwr" % tag, "VPB": "%s_vpb" % tag,
            ("TE_B" if kit else "TE"): "%s_e" % tag}


def copy_lines(tag, netlist, kit, vdd, times):
    """Supplies, sources, load and the flattened cell. The kit's enable is active low."""
    _, devices, capacitors = netlist
    return (["V%s_pwr %s_vpwr 0 {vdd}" % (tag, tag),
             "V%s_pb %s_vpb 0 {vdd}" % (tag, tag),
             "V%s_a %s_a 0 %s" % (tag, tag, pwl(times["a"], vdd)),
             "V%s_e %s_e 0 %s" % (tag, tag, 0 if kit else "{vdd}"),
             "C%s_load %s_z 0 %g" % (tag, tag, LOAD)]
            + flattened(tag, devices, capacitors, pin_nodes(tag, kit)))


def signal_nets(netlist):
    return sorted({net for device in netlist[1] for net in (device.drain, device.gate, device.source)}
                  - RAILS - BODIES)


def deck(corner, copies):
    """copies: tag -> (cell, parsed netlist, is the kit)."""
    process, temperature, vdd = CORNERS[corner]
    times = timeline()
    lines = ["* tbuf energy, %s" % corner, ".lib %s %s" % (MODELS, process), ".temp %g" % temperature,
             ".param vdd=%g" % vdd]
    vectors = []
    for tag, (cell, netlist, kit) in copies.items():
        lines += copy_lines(tag, netlist, kit, vdd, times)
        vectors += ["i(%s)" % ammeter(tag, device, label) for device in netlist[1] for label in "dgs"]
        vectors += ["i(V%s_%s)" % (tag, source) for source in ("pwr", "pb", "a")]
        vectors += ["v(%s)" % node(tag, net, pin_nodes(tag, kit)) for net in signal_nets(netlist)]
    lines += [".tran %g %.6e 0 %g" % (TIME_STEP, times["end"], TIME_STEP),
              ".control", "set wr_vecnames", "set wr_singlescale", "run",
              "wrdata waves.txt %s" % " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# FIGURES

def charge(time, current, window):
    """Integral of current over window, by the trapezoid rule on the simulated points."""
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise waveform.WaveformError("window %g to %g holds fewer than two points" % window)
    return float(np.trapezoid(current[inside], time[inside]))


def vector(vectors, name):
    key = name.lower()
    if key not in vectors:
        raise waveform.WaveformError("vector %s is missing" % name)
    return vectors[key]


def terminal_current(vectors, tag, device, net):
    """Current from net into device through every channel terminal on that net."""
    total = np.zeros_like(vectors["time"])
    for label, end in (("d", device.drain), ("s", device.source)):
        if end == net:
            total = total + vector(vectors, "i(%s)" % ammeter(tag, device, label))
    return total


def level(vectors, name, at):
    return float(np.interp(at, vectors["time"], vector(vectors, name)))


def stage_figures(vectors, tag, members, output, output_node, pair, vdd):
    """Energy that a stage draws from VPWR over one pair of A edges, its crowbar part (the
    charge that flows from VPWR and into VGND at the same instant, the lesser of the two),
    and the charge that it passes into its output net while that net rises."""
    time = vectors["time"]
    pull_up = sum(terminal_current(vectors, tag, device, "VPWR") for device in members)
    pull_down = -sum(terminal_current(vectors, tag, device, "VGND") for device in members)
    through = np.minimum(np.maximum(pull_up, 0), np.maximum(pull_down, 0))
    into_output = -sum(terminal_current(vectors, tag, device, output) for device in members)
    drawn = crowbar = delivered = 0.0
    for label in ("rise_%d" % pair, "fall_%d" % pair):
        window = timeline()[label]
        drawn += charge(time, pull_up, window)
        crowbar += charge(time, through, window)
        if level(vectors, output_node, window[1]) > level(vectors, output_node, window[0]) + vdd / 2:
            delivered += charge(time, into_output, window)
    return drawn * vdd, crowbar * vdd, delivered * vdd


def summarize(corner, tag, cell, netlist, kit, vectors):
    """Energy per A edge (half of one rise and one fall, load C*V^2 taken out) by stage,
    with the crowbar part, per device charges, net swings and the A to Z delays."""
    vdd = CORNERS[corner][2]
    times = timeline()
    time = vectors["time"]
    _, devices, capacitors = netlist
    nodes = pin_nodes(tag, kit)
    output = "v(%s_z)" % tag
    for label in times:
        if label.startswith(("rise", "fall")):
            final = level(vectors, output, times[label][1])
            want = vdd if label.startswith("rise") else 0.0
            if abs(final - want) > SETTLED * vdd:
                raise waveform.WaveformError("%s %s: Z is at %.3f V at the end of A's %s window"
                                             % (corner, cell, final, label))

    data = vector(vectors, "v(%s_a)" % tag)
    row = {"corner": corner, "cell": cell, "tag": tag,
           "az_rise_ps": waveform.edge_delay(time, data, vector(vectors, output), vdd, 1, 1, ("A", "Z")) * 1e12,
           "az_fall_ps": waveform.edge_delay(time, data, vector(vectors, output), vdd, -1, -1, ("A", "Z")) * 1e12}
    row["az_mean_ps"] = (row["az_rise_ps"] + row["az_fall_ps"]) / 2
    split = stages(devices, "A", "Z")
    for pair in (1, 2):
        windows = [times["rise_%d" % pair], times["fall_%d" % pair]]
        supply = -vdd * sum(charge(time, vector(vectors, "i(v%s_%s)" % (tag, source)), window)
                            for source in ("pwr", "pb") for window in windows)
        figures = {"e_edge_fj": (supply - LOAD * vdd * vdd) / 2 * 1e15}
        staged = 0.0
        for name, (net, members) in split.items():
            drawn, crowbar, delivered = stage_figures(vectors, tag, members, net, "v(%s)" % node(tag, net, nodes),
                                                      pair, vdd)
            staged += drawn
            entry = {"drawn_fj": drawn / 2 * 1e15, "crowbar_fj": crowbar / 2 * 1e15,
                     "delivered_fj": delivered / 2 * 1e15}
            if name == "stack":
                for key in ("drawn_fj", "delivered_fj"):
                    entry[key] -= LOAD * vdd * vdd / 2 * 1e15
            entry["own_fj"] = entry["drawn_fj"] - entry["crowbar_fj"] - entry["delivered_fj"]
            figures[name] = entry
        figures["other_fj"] = (supply - staged) / 2 * 1e15
        figures["a_pin_fc"] = -charge(time, vector(vectors, "i(v%s_a)" % tag), windows[0]) * 1e15
        row["pair_%d" % pair] = figures
    row["stages"] = {name: {"net": net, "devices": [device.name for device in members]}
                     for name, (net, members) in split.items()}

    # Devices: VPWR and VGND charge and gate charge over the first A rise and fall
    for device in devices:
        entry = {"model": device.model, "w": float(device.parameters.get("w", "nan")), "gate": device.gate,
                 "drain": device.drain, "source": device.source}
        for label in ("rise_1", "fall_1"):
            window = times[label]
            entry["vpwr_fc_" + label] = charge(time, terminal_current(vectors, tag, device, "VPWR"), window) * 1e15
            entry["vgnd_fc_" + label] = -charge(time, terminal_current(vectors, tag, device, "VGND"), window) * 1e15
            entry["gate_fc_" + label] = charge(time, vector(vectors, "i(%s)" % ammeter(tag, device, "g")),
                                               window) * 1e15
        row.setdefault("devices", {})[device.name] = entry

    # Nets: swing, gate width, wiring and diffusion on them
    for net in signal_nets(netlist):
        values = vector(vectors, "v(%s)" % node(tag, net, nodes))
        entry = {}
        for label in ("rise_1", "fall_1", "rise_2", "fall_2"):
            start, stop = times[label]
            inside = (time >= start) & (time <= stop)
            entry["min_" + label] = float(values[inside].min())
            entry["max_" + label] = float(values[inside].max())
        entry["gate_um"] = sum(float(device.parameters.get("w", 0)) for device in devices if device.gate == net)
        entry["wiring_ff"] = sum(value for _, first, second, value in capacitors
                                 if net in (first, second) and first != second) * 1e15
        entry["diffusion_um2"] = sum(float(device.parameters.get("ad" if device.drain == net else "as", 0))
                                     for device in devices if net in device.channel)
        row.setdefault("nets", {})[net] = entry
    return row


# RUNNING

def read_netlist(path, cell):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError("can't read %s: %s" % (path, error.strerror)) from None
    return parse(text, cell)


def run(folder, corner, copies):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "energy.sp").write_text(deck(corner, copies))
    ngspice(folder, "energy.sp")
    vectors = {name.lower(): values for name, values in waveform.read(folder / "waves.txt").items()}
    return {tag: summarize(corner, tag, cell, netlist, kit, vectors) for tag, (cell, netlist, kit) in copies.items()}


def table(rows, kit):
    lines = ["| copy | A to Z rise / fall (ps) | of kit | E per A edge (fJ) | of kit | input stage, drawn / crowbar (fJ) "
             "| stack less load, drawn / crowbar / to Z / own (fJ) | other (fJ) | A pin charge (fC) "
             "| E per A edge, second pair (fJ) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for tag, row in rows.items():
        first = row["pair_1"]
        lines.append("| %s | %.1f / %.1f | %.3f | %.2f | %.3f | %.2f / %.2f | %.2f / %.2f / %.2f / %.2f | %.2f | %.2f "
                     "| %.2f |" % (
                         tag, row["az_rise_ps"], row["az_fall_ps"], row["az_mean_ps"] / kit["az_mean_ps"],
                         first["e_edge_fj"], first["e_edge_fj"] / kit["pair_1"]["e_edge_fj"],
                         first["input"]["drawn_fj"], first["input"]["crowbar_fj"],
                         first["stack"]["drawn_fj"], first["stack"]["crowbar_fj"], first["stack"]["delivered_fj"],
                         first["stack"]["own_fj"], first["other_fj"], first["a_pin_fc"],
                         row["pair_2"]["e_edge_fj"]))
    return "\n".join(lines)


# VARIANTS

def with_model(netlist, old, new):
    """The netlist with every device of model old given model new."""
    pins, devices, capacitors = netlist
    changed = [Device(device.name, device.drain, device.gate, device.source, device.body,
                      new if device.model == old else device.model, device.parameters) for device in devices]
    if all(device.model != old for device in devices):
        raise NetlistError("no device of model %s" % old)
    return pins, changed, capacitors


def swapped_stack(netlist):
    """The netlist with the gates of the two pfets of the stack exchanged, and those of the
    two nfets, so that the devices at the rails and those at Z trade places in the order.
    Wiring and diffusion stay where they were drawn."""
    pins, devices, capacitors = netlist
    _, members = stages(devices, "A", "Z")["stack"]
    gates = {}
    for is_pfet in (True, False):
        pair = [device for device in members if device.is_pfet == is_pfet]
        if len(pair) != 2:
            raise NetlistError("the stack has %d %s where two were expected"
                               % (len(pair), "pfets" if is_pfet else "nfets"))
        gates[pair[0].name], gates[pair[1].name] = pair[1].gate, pair[0].gate
    changed = [Device(device.name, device.drain, gates.get(device.name, device.gate), device.source, device.body,
                      device.model, device.parameters) for device in devices]
    return pins, changed, capacitors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="/tmp/tbuf_energy")
    parser.add_argument("--ours", default=str(EXTRACTED / ("%s.spice" % OURS)), help="netlist of %s" % OURS)
    parser.add_argument("--kit", default=str(EXTRACTED / ("%s.spice" % KIT)), help="netlist of %s" % KIT)
    parser.add_argument("--variants", action="store_true",
                        help="add the kit with pfet_01v8, ours with pfet_01v8_hvt, and ours in the kit's stack order")
    args = parser.parse_args(argv)
    ours, kit = read_netlist(args.ours, OURS), read_netlist(args.kit, KIT)
    copies = {"ours": (OURS, ours, False), "kit": (KIT, kit, True)}
    if args.variants:
        copies["kit_svt"] = (KIT, with_model(kit, HVT, SVT), True)
        copies["ours_hvt"] = (OURS, with_model(ours, SVT, HVT), False)
        copies["ours_kit_order"] = (OURS, swapped_stack(ours), False)
    for corner in CORNERS:
        rows = run(Path(args.folder) / corner, corner, copies)
        for row in rows.values():
            print(json.dumps(row))
        print("\n%s\n\n%s\n" % (corner, table(rows, rows["kit"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
