"""Transistor sizing of igls_tbuf_1 on the schematic, against sky130_fd_sc_hd__ebufn_1.

Candidates and the kit driver sit side by side in one deck per corner, load and
group of candidates, each copy with its own supply source. The candidates differ only in the
W values of the CDL, so topology, names and stack order stay as drawn.

    .venv/bin/python benches/tbuf_sizing.py --workers 8 --folder /tmp/tbuf_sizing

It prints one JSON line per candidate, corner and load, a table, and the choice.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import (CORNERS, ROOT, BuildFailure, arguments, conclude, copy_repository,  # noqa: E402
                    deck_head, draw, extract, is_device, measures, ngspice, pwl, record, set_columns, simulate)

sys.path.insert(0, str(ROOT / "python"))
from iglatchslice import waveform  # noqa: E402

CELL = "igls_tbuf_1"
CDL = ROOT / "cells" / CELL / ("%s.cdl" % CELL)
KIT = "sky130_fd_sc_hd__ebufn_1"
KIT_SITES = 8                  # 3.68 um in its LEF
KIT_EXTRACTED = ROOT / "build" / "extracted" / ("%s.spice" % KIT)

LOADS = {"5f": (5e-15, 2e-9), "30f": (30e-15, 3e-9)}    # load, time between edges
TIME_STEP = 5e-12              # print step and largest internal step
RATIO_LIMIT = 0.9              # of the kit at 5 fF, tbuf_1_delay_vs_kit is 1.0
ROW_LIMIT = 1.0                # tbuf_1_delay_vs_kit and tbuf_1_energy_vs_kit, on extracted netlists
SITES = 8                      # tbuf_1_area, as sky130_fd_sc_hd__ebufn_1
HELD = 0.1                     # of vdd, the most that a floating Z may move towards the other rail

# Disable copies pull Z towards vdd/2 through a resistor once the stack lets go.
PULL_OHMS = 10e3
DISABLE_STEP = 0.1             # of vdd away from the driven level


# CANDIDATES

def candidate(data, enable, stack_n, stack_p, enable_stack=None):
    """Widths in um by device name. Both devices of each stack half are the same width
    unless the enable devices get their own (nfet, pfet) widths."""
    enable_n, enable_p = enable_stack or (stack_n, stack_p)
    return {"MNA": data[0], "MPA": data[1], "MNT": enable[0], "MPT": enable[1],
            "MNZE": enable_n, "MNZA": stack_n, "MPZA": stack_p, "MPZE": enable_p}


def name_of(data, stack_n, stack_p, enable_stack=None, enable=(0.42, 0.42)):
    """A inverter pfet, then the data devices' nfet and pfet, in hundredths of a um, then
    the enable devices where they differ and the TE inverter where it is not 0.42/0.42."""
    name = "in%d_n%d_p%d" % (round(data[1] * 100), round(stack_n * 100), round(stack_p * 100))
    if enable_stack:
        name += "_e%d_%d" % (round(enable_stack[0] * 100), round(enable_stack[1] * 100))
    if enable != (0.42, 0.42):
        name += "_te%d_%d" % (round(enable[0] * 100), round(enable[1] * 100))
    return name


def sweep():
    found = {"first": candidate((0.42, 0.64), (0.42, 0.42), 0.65, 1.0)}
    for data in ((0.42, 0.64), (0.55, 0.80), (0.65, 1.0)):
        for stack_n in (0.42, 0.50, 0.55, 0.65):
            for stack_p in (0.64, 0.75, 0.84, 1.0):
                found[name_of(data, stack_n, stack_p)] = candidate(data, (0.42, 0.42), stack_n, stack_p)
    return found


def kit_order_sweep():
    """With the enable devices at the rails, their drains no longer swing on an A edge, so
    they may stay at the largest widths while the data devices shrink."""
    found = {}
    for data in ((0.42, 0.64), (0.55, 0.80)):
        for stack_n in (0.42, 0.50, 0.55, 0.65):
            for stack_p in (0.64, 0.75, 0.84, 1.0):
                for enable_stack in (None, (0.65, 1.0)):
                    if enable_stack != (stack_n, stack_p):
                        found[name_of(data, stack_n, stack_p, enable_stack)] = candidate(
                            data, (0.42, 0.42), stack_n, stack_p, enable_stack)
    for enable in ((0.42, 0.64), (0.42, 1.0)):
        for stack_n, stack_p in ((0.42, 0.64), (0.50, 0.84)):
            for enable_stack in (None, (0.65, 1.0)):
                found[name_of((0.42, 0.64), stack_n, stack_p, enable_stack, enable)] = candidate(
                    (0.42, 0.64), enable, stack_n, stack_p, enable_stack)
    return found


SWEEPS = {"rails": sweep(), "kit": kit_order_sweep()}
CANDIDATES = {**SWEEPS["kit"], **SWEEPS["rails"]}


# STACK ORDER

# Column orders of the layout intent. With the stack in the kit's order and the first
# sweep's widths, 6 of the 60 column orders route, all at 9 sites. This one and its
# mirror draw 8 sites once the A inverter is 0.42/0.64 um or 0.55/0.80 um.
ORDERS = {"rails": ["A", "A_B", "TE_B", "TE", "TE"], "kit": ["A", "TE_B", "A_B", "TE", "TE"]}
STACK_PAIRS = (("MPZA", "MPZE"), ("MNZA", "MNZE"))


def swap_stack(text):
    """The CDL with the data and enable devices of each stack half trading places, so
    that the data devices at the rails move next to Z and the other way round."""
    lines = text.split("\n")
    found = {}
    for index, line in enumerate(lines):
        words = line.split()
        if is_device(words):
            found[words[0].upper()] = index
    for first, second in STACK_PAIRS:
        if first not in found or second not in found:
            raise ValueError("the CDL lacks %s or %s" % (first, second))
        one, other = lines[found[first]].split(), lines[found[second]].split()
        lines[found[first]] = " ".join([one[0], other[1], one[2], other[3]] + one[4:])
        lines[found[second]] = " ".join([other[0], one[1], other[2], one[3]] + other[4:])
    return "\n".join(lines)


def order_of(text):
    """"rails" if the data pfet MPZA sits at VPWR, "kit" if the enable pfet MPZE does."""
    for line in text.split("\n"):
        words = line.split()
        if is_device(words) and words[0].upper() in ("MPZA", "MPZE") and "VPWR" in (words[1], words[3]):
            return "rails" if words[0].upper() == "MPZA" else "kit"
    raise ValueError("neither MPZA nor MPZE sits at VPWR")


def schematic(order=None):
    """The cell's CDL in the given stack order (or as drawn), whichever order it is drawn in."""
    text = CDL.read_text()
    return text if order in (None, order_of(text)) else swap_stack(text)


def sites(folder, names, source, order=None, netlists=None):
    """Site count, least width in um and build failure (or None) of the layouts that our
    generator draws from the resized CDL, one candidate after another in one copy of
    source. A candidate whose build fails is reported and the others go on. A stack order
    other than the drawn one rewrites the CDL and the column order in the copy. With a
    netlists folder, each layout's extracted netlist is written there as NAME.spice."""
    copy = folder / "repo"
    copy_repository(copy, source)
    path = copy / "cells" / CELL / ("%s.cdl" % CELL)
    if order is not None and order_of(path.read_text()) != order:
        path.write_text(swap_stack(path.read_text()))
        set_columns(copy, CELL, ORDERS[order])
    found = {}
    for name in names:
        out = folder / ("cells_%s" % name)
        try:
            found[name] = (*draw(copy, CELL, CANDIDATES[name], out), None)
            if netlists is not None:
                text = extract(copy, CELL, out / ("%s.gds" % CELL))
                (netlists / ("%s.spice" % name)).write_text(text)
        except BuildFailure as failure:
            print("%s: build failed: %s" % (name, failure), file=sys.stderr)
            found[name] = (None, None, str(failure))
    return found


# STIMULUS

def timeline(step):
    """TE is high from the start, so Z starts low. A rises, falls and rises again, then TE
    drops, A falls, rises and falls while Z floats high, TE returns and Z falls, TE drops,
    A rises, falls and rises while Z floats low, and TE returns and Z rises. Z is read
    just before each move of A that follows a move under a floating Z, and before TE
    returns."""
    enable = [3.0 * step, 4.3 * step, 5.0 * step, 6.3 * step]
    floating = [0.0, 0.25 * step, 0.5 * step]
    data = [0.3 * step, 1.3 * step, 2.3 * step] + [3.45 * step + shift for shift in floating] \
        + [5.45 * step + shift for shift in floating]
    return {"te": enable, "a": data,
            "held_high": [3.69 * step + shift for shift in floating[:2]] + [4.25 * step],
            "held_low": [5.69 * step + shift for shift in floating[:2]] + [6.25 * step],
            "e_rise": (0.2 * step, 1.2 * step), "e_fall": (1.2 * step, 2.2 * step),
            "end": 7.0 * step}


def instance(tag, cell, kit, load, vdd, times):
    """One copy with its own supply and sources. The kit's enable is active low."""
    enable = pwl(times["te"], vdd, start_high=not kit)
    return ["V%s p_%s 0 {vdd}" % (tag, tag),
            "Va%s a_%s 0 %s" % (tag, tag, pwl(times["a"], vdd)),
            "Ve%s e_%s 0 %s" % (tag, tag, enable),
            "X%s a_%s e_%s 0 0 p_%s p_%s z_%s %s" % (tag, tag, tag, tag, tag, tag, cell),
            "C%s z_%s 0 %g" % (tag, tag, load)]


def enable_edge(kit, rise):
    """Which crossing of the enable source marks TE rising (or falling) at the cell."""
    return ("fall" if rise else "rise") if kit else ("rise" if rise else "fall")


def deck(corner, job, cells, kit_library=True):
    vdd = CORNERS[corner][2]
    load, step = LOADS[job]
    times = timeline(step)
    lines = deck_head("tbuf sizing, %s, %s" % (corner, job), corner, kit_library) + ["Vmid mid 0 {vdd/2}"]
    saved = []
    for name, cell in cells.items():
        kit = cell == KIT
        tag = "m_%s" % name
        lines += instance(tag, cell, kit, load, vdd, times)
        saved += ["v(a_%s)" % tag, "v(z_%s)" % tag]
        half = "val='vdd/2'"
        on = enable_edge(kit, True)

        # A to Z, 50% to 50%, and Z slew 20 to 80%
        lines += [".meas tran %s_az_rise trig v(a_%s) %s rise=1 targ v(z_%s) %s rise=1" % (name, tag, half, tag, half),
                  ".meas tran %s_az_fall trig v(a_%s) %s fall=1 targ v(z_%s) %s fall=1" % (name, tag, half, tag, half),
                  ".meas tran %s_slew_rise trig v(z_%s) val='0.2*vdd' rise=1 targ v(z_%s) val='0.8*vdd' rise=1"
                  % (name, tag, tag),
                  ".meas tran %s_slew_fall trig v(z_%s) val='0.8*vdd' fall=1 targ v(z_%s) val='0.2*vdd' fall=1"
                  % (name, tag, tag)]

        # TE to Z enable, Z leaving a floating level
        lines += [".meas tran %s_enable_fall trig v(e_%s) %s %s=1 targ v(z_%s) %s fall=2" % (name, tag, half, on, tag, half),
                  ".meas tran %s_enable_rise trig v(e_%s) %s %s=2 targ v(z_%s) %s rise=3" % (name, tag, half, on, tag, half)]

        # Held levels while TE is low
        for label in ("held_high", "held_low"):
            for index, at in enumerate(times[label], start=1):
                lines.append(".meas tran %s_%s_%d find v(z_%s) at=%.6e" % (name, label, index, tag, at))

        # Supply charge per A edge
        for label in ("e_rise", "e_fall"):
            start, stop = times[label]
            lines.append(".meas tran %s_%s_q integ i(V%s) from=%.6e to=%.6e" % (name, label, tag, start, stop))

        # Leakage with TE low, A against Z, and Z held by another driver
        for label, data, held in (("leak_high", 0, "{vdd}"), ("leak_low", "{vdd}", 0)):
            tag = "l%s_%s" % (label[5:], name)
            lines += ["V%s p_%s 0 {vdd}" % (tag, tag),
                      "Va%s a_%s 0 %s" % (tag, tag, data),
                      "Ve%s e_%s 0 %s" % (tag, tag, "{vdd}" if kit else 0),
                      "Vz%s z_%s 0 %s" % (tag, tag, held),
                      "X%s a_%s e_%s 0 0 p_%s p_%s z_%s %s" % (tag, tag, tag, tag, tag, tag, cell),
                      ".meas tran %s_%s_supply avg i(V%s) from=%.6e to=%.6e"
                      % (name, label, tag, times["end"] - step, times["end"]),
                      ".meas tran %s_%s_bus avg i(Vz%s) from=%.6e to=%.6e"
                      % (name, label, tag, times["end"] - step, times["end"])]

        # Disable copy, with a pull to vdd/2 on Z
        tag = "d_%s" % name
        lines += instance(tag, cell, kit, load, vdd, times)
        lines.append("R%s z_%s mid %g" % (tag, tag, PULL_OHMS))
        saved += ["v(e_%s)" % tag, "v(z_%s)" % tag]
    lines += [".tran %g %.6e 0 %g" % (TIME_STEP, times["end"], TIME_STEP),
              ".control", "set wr_vecnames", "set wr_singlescale", "run",
              "wrdata waves.txt %s" % " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING

def run(folder, corner, job, candidates, order=None):
    values, _, cells = simulate(folder, schematic(order), "tbuf_", candidates, KIT,
                                lambda cells: deck(corner, job, cells))
    return values, waveform.read(folder / "waves.txt"), cells


def renamed(text, old, new):
    """One subcircuit of an extracted netlist under a new name. Anything but exactly one
    subcircuit of that name fails."""
    lines = []
    count = 0
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1] != old or count:
                raise ValueError("the netlist holds subcircuit %s where only %s was expected" % (words[1], old))
            count += 1
            line = " ".join([words[0], new] + words[2:])
        elif words and words[0].lower() == ".ends":
            line = ".ends %s" % new
        lines.append(line)
    if not count:
        raise ValueError("the netlist holds no subcircuit %s" % old)
    return "\n".join(lines)


def run_extracted(folder, corner, job, netlists, kit_netlist):
    """The same deck on extracted netlists (name -> text of igls_tbuf_1), beside the kit's."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = {"kit": KIT}
    blocks = [renamed(kit_netlist, KIT, KIT)]
    for name, text in netlists.items():
        cells[name] = "tbuf_%s" % name
        blocks.append(renamed(text, CELL, cells[name]))
    (folder / "cells.spice").write_text("\n".join(blocks) + "\n")
    (folder / "sizing.sp").write_text(deck(corner, job, cells, kit_library=False))
    values, _ = measures(ngspice(folder, "sizing.sp"))
    return values, waveform.read(folder / "waves.txt"), cells


def disable_delay(time, enable, output, vdd, falling, fraction=DISABLE_STEP):
    """From the enable source's 50% crossing (falling or rising) to Z moving fraction*vdd
    away from the level it had there."""
    direction = -1 if falling else 1
    start = waveform.crossing(time, enable, vdd / 2, direction, what="enable")
    index = int((abs(time - start)).argmin())
    level = float(output[index])
    if level > vdd / 2:
        stop = waveform.crossing(time, output, level - fraction * vdd, -1, after=start, what="Z")
    else:
        stop = waveform.crossing(time, output, level + fraction * vdd, 1, after=start, what="Z")
    return stop - start, level


def held(high, low, vdd):
    """The lowest of the readings while Z floats high, the highest while it floats low,
    and whether Z holds in both."""
    worst_high, worst_low = min(high), max(low)
    return worst_high, worst_low, worst_high > (1 - HELD) * vdd and worst_low < HELD * vdd


def summarize(corner, job, values, vectors, cells, vdd):
    load = LOADS[job][0]
    rows = {}
    for name, cell in cells.items():
        def get(key):
            full = "%s_%s" % (name, key)
            if full not in values:
                raise RuntimeError("measure %s is missing" % full)
            return values[full]
        row = {"corner": corner, "job": job, "cell": name}
        row.update(az_rise_ps=get("az_rise") * 1e12, az_fall_ps=get("az_fall") * 1e12,
                   slew_rise_ps=get("slew_rise") * 1e12, slew_fall_ps=get("slew_fall") * 1e12,
                   enable_rise_ps=get("enable_rise") * 1e12, enable_fall_ps=get("enable_fall") * 1e12)
        row["az_mean_ps"] = (row["az_rise_ps"] + row["az_fall_ps"]) / 2
        row["e_edge_fj"] = (-vdd * (get("e_rise_q") + get("e_fall_q")) - load * vdd * vdd) * 0.5e15

        # Current drawn from VPWR, and from the bus where it is held high
        row["leak_high_pa"] = -(get("leak_high_supply") + get("leak_high_bus")) * 1e12
        row["leak_low_pa"] = -get("leak_low_supply") * 1e12
        readings = range(1, len(timeline(1.0)["held_high"]) + 1)
        row["held_high_v"], row["held_low_v"], row["holds"] = held(
            [get("held_high_%d" % index) for index in readings], [get("held_low_%d" % index) for index in readings], vdd)

        # Disable from high at the first drop of TE, from low at the second
        time = vectors["time"]
        enable = vectors["v(e_d_%s)" % name]
        output = vectors["v(z_d_%s)" % name]
        kit = cell == KIT
        direction = 1 if kit else -1
        starts = waveform.crossings(time, enable, vdd / 2, direction)
        if len(starts) != 2:
            raise RuntimeError("%s: %d disabling edges of TE where 2 were driven" % (name, len(starts)))
        for label, start in zip(("disable_high", "disable_low"), starts):
            window = time >= start - 0.05e-9
            delay, level = disable_delay(time[window], enable[window], output[window], vdd, not kit)
            row[label + "_ps"] = delay * 1e12
            row[label + "_from_v"] = level
        rows[name] = row
    return rows


# CHOICE

def ratio(rows, corner, job, name):
    return rows[(corner, job, name)]["az_mean_ps"] / rows[(corner, job, "kit")]["az_mean_ps"]


def worst_ratio(rows, name, job="5f"):
    return max(ratio(rows, corner, job, name) for corner in CORNERS)


def energy_ratio(rows, corner, name, job="5f"):
    return rows[(corner, job, name)]["e_edge_fj"] / rows[(corner, job, "kit")]["e_edge_fj"]


def misses(rows, name, delay_limit=RATIO_LIMIT, energy_limit=None):
    found = []
    if rows.get(("build", name)):
        found.append("build failed: %s" % rows[("build", name)])
    elif rows[("layout", name)] > SITES:
        found.append("%d sites" % rows[("layout", name)])
    for corner in CORNERS:
        for job in LOADS:
            if not rows[(corner, job, name)]["holds"]:
                found.append("held level at %s %s" % (corner, job))
        value = ratio(rows, corner, "5f", name)
        if value > delay_limit:
            found.append("%.3f of kit at %s 5f" % (value, corner))
        if energy_limit is not None and energy_ratio(rows, corner, name) > energy_limit:
            found.append("%.3f of kit's energy at %s 5f" % (energy_ratio(rows, corner, name), corner))
    return found


def total_width(name):
    return sum(CANDIDATES[name].values())


def choose(rows, names, delay_limit=RATIO_LIMIT, energy_limit=None):
    """Least energy per A edge at tt among the candidates that fit the site count, hold Z,
    and meet the delay ratio (and the energy ratio, if given) at both corners. Ties go to
    the smaller total width."""
    reasons = {name: misses(rows, name, delay_limit, energy_limit) for name in names}
    fit = [name for name in names if not reasons[name]]
    if not fit:
        return None, reasons
    return min(fit, key=lambda name: (round(rows[("tt_025C_1v80", "5f", name)]["e_edge_fj"], 2),
                                      total_width(name))), reasons


def layout_columns(rows, name):
    """Sites and least width as the table gives them. The kit has no least width here."""
    if rows.get(("build", name)):
        return "failed", "-"
    if rows.get(("width", name)) is None:
        return KIT_SITES, "-"
    return rows[("layout", name)], "%.3f" % rows[("width", name)]


def table(rows, names, corner):
    lines = ["| candidate | sites | least width (um) | A to Z rise / fall (ps) | of kit, 5 fF | slew rise / fall (ps) "
             "| A to Z, 30 fF (ps) | of kit, 30 fF | enable rise / fall (ps) | disable high / low (ps) "
             "| E per A edge (fJ) | of kit | leak, Z high / low (pA) | floating Z high / low (V) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in ["kit", *names]:
        small = rows[(corner, "5f", name)]
        large = rows[(corner, "30f", name)]
        lines.append("| %s | %s | %s | %.1f / %.1f | %.3f | %.1f / %.1f | %.1f | %.2f | %.1f / %.1f | %.1f / %.1f "
                     "| %.2f | %.3f | %.0f / %.0f | %.2f / %.2f |" % (
                         name, *layout_columns(rows, name),
                         small["az_rise_ps"], small["az_fall_ps"],
                         ratio(rows, corner, "5f", name), small["slew_rise_ps"], small["slew_fall_ps"],
                         large["az_mean_ps"], ratio(rows, corner, "30f", name),
                         small["enable_rise_ps"], small["enable_fall_ps"],
                         small["disable_high_ps"], small["disable_low_ps"], small["e_edge_fj"],
                         energy_ratio(rows, corner, name), small["leak_high_pa"], small["leak_low_pa"],
                         small["held_high_v"], small["held_low_v"]))
    return "\n".join(lines)


def main(argv=None):
    parser = arguments(__doc__, "/tmp/tbuf_sizing")
    parser.add_argument("--per-deck", type=int, default=8, help="candidates in one ngspice deck")
    parser.add_argument("--order", choices=ORDERS, default=order_of(CDL.read_text()),
                        help="data devices at the rails, or the kit's order with the enable devices there "
                             "(default: as drawn)")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the netlist that signoff extracts from each drawn candidate, beside the kit's "
                             "extracted netlist, and judge by the versus_kit rows")
    args = parser.parse_args(argv)
    candidates = {name: CANDIDATES[name] for name in (args.only or SWEEPS[args.order])}
    names = list(candidates)
    folder = Path(args.folder)

    # Every layout worker copies one snapshot, so edits to the tree during the run do not split it.
    source = folder / "source"
    copy_repository(source)
    netlists = None
    if args.extracted:
        kit_netlist = KIT_EXTRACTED.read_text()
        netlists = folder / "netlists"
        netlists.mkdir(parents=True, exist_ok=True)

    def layout(index):
        return sites(folder / ("layout_%d" % index), names[index::args.workers], source, args.order, netlists)

    def work(item):
        corner, job, index = item
        group = {name: candidates[name] for name in groups[index]}
        if args.extracted:
            texts = {name: (netlists / ("%s.spice" % name)).read_text() for name in group}
            values, vectors, cells = run_extracted(folder / ("%s_%s_%d" % item), corner, job, texts, kit_netlist)
        else:
            values, vectors, cells = run(folder / ("%s_%s_%d" % item), corner, job, group, args.order)
        rows = summarize(corner, job, values, vectors, cells, CORNERS[corner][2])
        if index:
            del rows["kit"]
        return rows

    # Extracted netlists exist only once their layouts are drawn, and a failed build has none.
    with ThreadPoolExecutor(args.workers) as pool:
        counted = [pool.submit(layout, index) for index in range(min(args.workers, len(names)))]
        if args.extracted:
            counts = {}
            for future in counted:
                counts.update(future.result())
            names = [name for name in names if counts[name][2] is None]
        groups = [names[start:start + args.per_deck] for start in range(0, len(names), args.per_deck)]
        jobs = [(corner, job, index) for corner in CORNERS for job in LOADS for index in range(len(groups))]
        pending = [pool.submit(work, item) for item in jobs]
        results = [future.result() for future in pending]
        if not args.extracted:
            counts = {}
            for future in counted:
                counts.update(future.result())
    rows = {}
    for part in results:
        record(rows, part)
    for name, (count, width, failure) in counts.items():
        rows[("layout", name)] = count
        rows[("width", name)] = width
        rows[("build", name)] = failure
        if failure and name not in names:
            print("%s: build failed: %s" % (name, failure))
    if args.extracted:
        return conclude(rows, {name: candidates[name] for name in names}, table,
                        lambda rows, names: choose(rows, names, ROW_LIMIT, ROW_LIMIT))
    return conclude(rows, candidates, table, choose)


if __name__ == "__main__":
    sys.exit(main())
