import math
import os
import re
import subprocess
from pathlib import Path

from iglatchslice.characterise.errors import CharacteriseError
from iglatchslice.characterise.plan import FAST, SETTLE, SLEW_SHARE, T1, times

SUPPLY_PORTS = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
PROCESSES = {"tt", "ss", "ff", "sf", "fs"}
TIME_STEP = 1e-11        # s
LONGEST_STEP = 1e-10     # s
# Tight truncation and charge tolerances keep the 20 and 80 % crossings of fast
# edges within 1 % of a run with a 5 ps step, at a third of its time. Gear
# integration, because the trapezoidal rule leaves capacitor currents ringing
# long after an edge and spoils the leakage read before the next one.
OPTIONS = "method=gear reltol=1e-4 trtol=1 chgtol=1e-16"
LEAK_WINDOW = 0.5e-9     # s, averaged before each edge
CAPACITANCE_SLEW = 3     # index of the slew at which pin capacitance is taken
DISABLE_SHARE = 0.1      # of vdd that a disabled output moves from its driven level, pulled to the other rail
PULL = 100e3             # ohm, the pull of a disabled output


def kit_models(kit_root=None):
    root = Path(kit_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise CharacteriseError("extracted netlist %s is missing" % netlist, step="netlist") from None
    match = re.search(r"(?mi)^\.subckt\s+%s\s+([^\n]*)$" % re.escape(cell), text)
    end = match and re.search(r"(?mi)^\.(ends|subckt)\b", text[match.end():])
    if not end or end[1].lower() != "ends":
        raise CharacteriseError("%s holds no whole subcircuit %s" % (netlist, cell), step="netlist")
    names = match[1].split()
    if not names or any("=" in name for name in names):
        raise CharacteriseError("%s: the ports of %s do not parse" % (netlist, cell), step="netlist")
    return names


def _point(time, level):
    return "{%s} {%s}" % (time, "vdd" if level else "0")


def write(cell, corner, instances, netlist, kit_root=None):
    """The deck's text: models, the cell, one copy per instance, and one transient per slew."""
    models = kit_models(kit_root)
    if not models.is_file():
        raise CharacteriseError("kit models %s are missing" % models, step="deck")
    if corner["process"] not in PROCESSES:
        raise CharacteriseError("process %r is not one of the kit's corners" % corner["process"], step="deck")
    order = ports(netlist, cell.name)
    pins = set(cell.inputs) | {output.name for output in cell.outputs}
    unknown = [port for port in order if port not in pins and port not in SUPPLY_PORTS]
    missing = [pin for pin in pins if pin not in order]
    if unknown or missing:
        raise CharacteriseError("ports %s of the netlist against pins %s of the description"
                                % (" ".join(order), " ".join(sorted(pins))), step="netlist")

    vdd = corner["vdd"]
    lines = ["* characterisation of %s at %s" % (cell.name, corner["name"]),
             ".lib %s %s" % (models, corner["process"]),
             ".temp %g" % corner["temp"],
             ".option seed=1 %s" % OPTIONS,
             ".include %s" % Path(netlist).resolve(),
             ".param vdd=%g" % vdd,
             ".param slew=%gn" % cell.slew[0],
             ".param ramp='slew/%g'" % SLEW_SHARE,
             ".param fast=%gp" % (FAST * 1e12),
             ".param t1=%gn" % (T1 * 1e9),
             ".param hold='%gn+2*ramp'" % (SETTLE * 1e9),
             ".param half='hold/2'",
             ".param t2='t1+hold'"]
    output = cell.outputs[0].name
    for instance in instances:
        tag = instance.tag
        lines.append("* %s %s" % (tag, instance.purpose))
        lines.append("V%s %s_vp 0 {vdd}" % (tag, tag))
        for pin, points in instance.waves.items():
            lines.append("V%s_%s %s_%s 0 PWL(%s)" % (tag, pin.lower(), tag, pin.lower(),
                                                       " ".join(_point(*point) for point in points)))
        nodes = []
        for port in order:
            if port in SUPPLY_PORTS:
                nodes.append("0" if SUPPLY_PORTS[port] == "0" else "%s_vp" % tag)
            else:
                nodes.append("%s_%s" % (tag, port.lower()))
        lines.append("X%s %s %s" % (tag, " ".join(nodes), cell.name))
        if instance.load:
            lines.append("C%s %s_%s 0 %gp" % (tag, tag, output.lower(), instance.load))
        if instance.purpose == "disable":
            rail = "%s_vp" % tag if instance.arc["pull"] else "0"
            lines.append("R%s %s_%s %s %g" % (tag, tag, output.lower(), rail, PULL))
        if instance.initial is not None and output not in instance.waves:
            lines.append(".ic v(%s_%s)=%g" % (tag, output.lower(), vdd * instance.initial))
    lines += [".control", "set num_threads=1"] + leakage_lines(instances)
    for number, slew in enumerate(cell.slew):
        span = times(slew)
        lines += ["alterparam slew=%gn" % slew, "reset",
                  "tran %g %g 0 %g" % (TIME_STEP, span["stop"], LONGEST_STEP)]
        lines += measures(cell, instances, number, vdd)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# MEASURES

def name(run, tag, what):
    return "r%d_%s_%s" % (run, tag, what)


def measures(cell, instances, run, vdd):
    span = times(cell.slew[run])
    output = cell.outputs[0].name.lower()
    lines = []
    for instance in instances:
        tag = instance.tag
        node = "%s_%s" % (tag, output)
        supply = "v%s" % tag
        if instance.purpose in ("arc", "disable"):
            related = "%s_%s" % (tag, instance.arc["related"].lower())
            for (start, direction), end, word in zip(instance.edges, ("t2", "stop"), ("first", "second")):
                begin, finish = span[start], span[end]
                into = input_direction(instance, start)
                if instance.purpose == "disable":
                    # The pull already lowers the driven level, by 12 % of vdd for igls_tbuf_1 at
                    # ss_100C_1v60, so the move is taken from the level before the edge.
                    held, target = name(run, tag, word + "_held"), name(run, tag, word + "_target")
                    lines.append("meas tran %s find v(%s) at=%.6e" % (held, node, begin))
                    lines.append("let %s = %s %s %g" % (target, held, "+" if direction == "rise" else "-",
                                                        DISABLE_SHARE * vdd))
                    lines.append(_delay(name(run, tag, word + "_delay"), related, into, node, "$&" + target,
                                        direction, begin, vdd))
                    continue
                lines.append(_delay(name(run, tag, word + "_delay"), related, into, node, vdd / 2, direction, begin, vdd))
                low, high = (0.2 * vdd, 0.8 * vdd) if direction == "rise" else (0.8 * vdd, 0.2 * vdd)
                lines.append("meas tran %s trig v(%s) val=%g %s=1 td=%.6e targ v(%s) val=%g %s=1 td=%.6e"
                             % (name(run, tag, word + "_slew"), node, low, direction, begin, node, high, direction, begin))
                lines.append("meas tran %s find v(%s) at=%.6e" % (name(run, tag, word + "_end"), node, finish - 1e-12))
            if instance.purpose == "arc":
                for start, end, word in (("t1", "t2", "first"), ("t2", "stop", "second")):
                    begin, finish = span[start], span[end]
                    lines.append("meas tran %s integ i(%s) from=%.6e to=%.6e" % (name(run, tag, word + "_charge"), supply, begin, finish))
                    lines.append("meas tran %s avg i(%s) from=%.6e to=%.6e" % (name(run, tag, word + "_leak"), supply,
                                                                              begin - LEAK_WINDOW, begin))
                    if run == CAPACITANCE_SLEW:
                        # up to the middle of the window, where a set-up edge may follow
                        lines.append("meas tran %s integ i(%s) from=%.6e to=%.6e"
                                     % (name(run, tag, word + "_input"), "v%s" % related, begin,
                                        begin + span["half"] - 1e-12))
        elif instance.purpose in ("hidden", "zcap"):
            source = "v%s_%s" % (tag, instance.pin.lower())
            for start, end, word in (("t1", "t2", "first"), ("t2", "stop", "second")):
                begin, finish = span[start], span[end]
                lines.append("meas tran %s integ i(%s) from=%.6e to=%.6e" % (name(run, tag, word + "_input"), source, begin, finish))
                if instance.purpose == "hidden":
                    lines.append("meas tran %s integ i(%s) from=%.6e to=%.6e" % (name(run, tag, word + "_charge"), supply, begin, finish))
                    lines.append("meas tran %s avg i(%s) from=%.6e to=%.6e" % (name(run, tag, word + "_leak"), supply,
                                                                              begin - LEAK_WINDOW, begin))
                    lines.append("meas tran %s find v(%s) at=%.6e" % (name(run, tag, word + "_end"), node, finish - 1e-12))
    return lines


def leakage_lines(instances):
    """Supply and pin currents at the operating point of every copy whose starting state is a
    leakage state. A transient would not do: a node left floating between two off devices
    settles over microseconds."""
    names = []
    for instance in instances:
        if not instance.rest:
            continue
        names.append(("r0_%s_leak" % instance.tag, "i(v%s)" % instance.tag))
        for pin in instance.waves:
            label = "r0_%s_leak_%s" % (instance.tag, pin.lower())
            names.append((label + "_current", "i(v%s_%s)" % (instance.tag, pin.lower())))
            names.append((label + "_level", "v(%s_%s)" % (instance.tag, pin.lower())))
    lines = ["op"] + ["let %s = %s" % pair for pair in names]
    lines += ["print %s" % label for label, _ in names]
    return lines


def _delay(label, related, into, node, level, direction, begin, vdd):
    level = level if isinstance(level, str) else "%g" % level
    return ("meas tran %s trig v(%s) val=%g %s=1 td=%.6e targ v(%s) val=%s %s=1 td=%.6e"
            % (label, related, vdd / 2, into, begin, node, level, direction, begin))


def input_direction(instance, start):
    """Direction of the related input's measured edge that starts at t1 or t2."""
    points = instance.waves[instance.arc["related"]]
    for (time, level), (later, new) in zip(points, points[1:]):
        if time == start and later.startswith(start + "+ramp"):
            return "rise" if new > level else "fall"
    raise CharacteriseError("instance %s has no measured edge at %s" % (instance.tag, start), step="deck")


# RUNNING

def run(folder, deck_text, cell, corner):
    """Runs the deck with one thread in its own folder. Returns measured values per run number
    and the process's CPU seconds."""
    output, cpu = execute(folder, "char", deck_text, cell, corner)
    return parse(output, cell, corner, folder), cpu


def execute(folder, stem, deck_text, cell, corner):
    """Runs STEM.sp with one thread in folder, keeping STEM.log. Returns the output and the
    process's CPU seconds; a process that stops with an error code fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / (stem + ".sp")).write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", stem + ".sp"], cwd=folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH", cell=cell, corner=corner, step="ngspice") from None
    after = os.times()
    (folder / (stem + ".log")).write_text(done.stdout)
    if done.returncode:
        raise CharacteriseError("ngspice stopped with code %d, see %s" % (done.returncode, folder / (stem + ".log")),
                                cell=cell, corner=corner, step="ngspice")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return done.stdout, cpu


def failures(text, where="", cell=None, corner=None):
    """An error, a non-convergence or a timestep too small in ngspice's output fails."""
    for pattern, what in ((r"(?i)timestep too small", "a timestep too small"),
                          (r"(?i)no convergence", "no convergence"),
                          (r"(?i)singular matrix", "a singular matrix"),
                          (r"(?im)^\s*error[: ]", "an error")):
        if re.search(pattern, text):
            raise CharacteriseError("ngspice reported %s%s" % (what, where), cell=cell, corner=corner, step="ngspice")


def parse(text, cell=None, corner=None, folder=None):
    """Measured values keyed by name. A value that does not parse or is not finite, an error
    and a non-convergence all fail here; a missing measure fails where it is read."""
    where = " (see %s)" % (Path(folder) / "char.log") if folder else ""
    failures(text, where, cell, corner)
    values = {}
    for match in re.finditer(r"(?m)^(r\d+_i\d+_\w+)\s*=\s*(\S+)", text):
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise CharacteriseError("measure %s has the value %r%s" % (match[1], match[2], where),
                                    cell=cell, corner=corner, step="ngspice")
        values[match[1].lower()] = value
    if not values:
        raise CharacteriseError("ngspice printed no measurement%s" % where, cell=cell, corner=corner, step="ngspice")
    return values
