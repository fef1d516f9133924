"""Transistor sizing of igls_icg_1 and igls_icg_2, against sky130_fd_sc_hd__sdlclkp_1 and _2.

Every candidate and the kit clock gate of the same drive sit side by side in one deck per
corner, cell, job and group of candidates, each copy with its own supply and sources. The
candidates differ only in the W values of the CDL, so topology, names and stack order stay
as drawn. By default the copies are the resized CDL. With --extracted each candidate is
drawn by the generator and extracted by signoff, and the kit cells are extracted as well.

    .venv/bin/python benches/icg_sizing.py --workers 2 --extracted --folder /tmp/icg_sizing

It prints one JSON line per candidate, corner and job, a table per cell and corner, and the choices.
"""
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import (CORNERS, ROOT, arguments, check_widths, conclude, copy_repository, deck_head,  # noqa: E402
                    draw, extract, measures, ngspice, pwl, record, sized_subckt)

sys.path.insert(0, str(ROOT / "python"))
from iglatchslice import waveform  # noqa: E402


@dataclass(frozen=True)
class Cell:
    name: str
    kit: str
    balance_load: float
    cdl: Path
    sites: int                                       # the drawn width, which a candidate may not exceed
    fingers: dict = field(default_factory=dict)      # device name to finger count in the layout

    @property
    def short(self):
        return "x%s" % self.name[-1]


def cdl_path(name):
    return ROOT / "cells" / name / ("%s.cdl" % name)


CELLS = {
    "igls_icg_1": Cell("igls_icg_1", "sky130_fd_sc_hd__sdlclkp_1", 20e-15, cdl_path("igls_icg_1"), 19),
    "igls_icg_2": Cell("igls_icg_2", "sky130_fd_sc_hd__sdlclkp_2", 40e-15, cdl_path("igls_icg_2"), 20,
                       {"MPO": 2, "MNO": 2}),
}

KIT_LOAD = 5e-15               # the delay_vs_kit and energy_vs_kit rows
HALF_PERIOD = 1e-9             # CLK high and low time of the timeline
RUNNING_CYCLE = 2              # the CLK cycle whose delays and slews count, after a whole one with GATE high
TIME_STEP = 5e-12              # print step and largest internal step
CAPTURE_STEP = 10e-12          # the same for the capture job, which only tells pulses apart
BALANCE_LIMIT = 2.5            # %, icg_1_balance and icg_2_balance are 5
RATIO_LIMIT = 0.9              # delay and energy over the kit's at 5 fF on the schematic, the rows are 1.0
EXTRACTED_RATIO_LIMIT = 0.95   # the same on extracted netlists
WHOLE = 0.9                    # of vdd, see gated_pulses
MISMATCH_STEP = 0.5            # %, worst mismatches closer than this count as equal in the choice
ENERGY_STEP = 0.1              # fJ, the same for energies

# GATE moves this far before (setup) or after (hold) a CLK rise, 50% to 50%
SETUP_OFFSETS_PS = tuple(range(75, 501, 25))
HOLD_OFFSETS_PS = (-100, -50, 0, 50)

TIMELINE_JOBS = ("kit_load", "balance_load")


# CANDIDATES
# Widths in um by device name. The enable NOR, the latch and the CLK_B inverter keep one size in
# every candidate. M changes only while CLK is low, when MPB already holds GCLK_B high, so MPA
# never switches an edge and stays at the minimum. The input pfets of the latch are wide
# because they set the setup time of a rising enable.

FIXED = {"MPE1": 0.64, "MPE2": 0.64, "MNE1": 0.42, "MNE2": 0.42,
         "MNC": 0.42, "MPC": 0.42,
         "MPI": 1.0, "MPIC": 1.0, "MNIC": 0.42, "MNI": 0.42,
         "MNM": 0.42, "MPM": 0.42,
         "MPFC": 0.42, "MPF": 0.42, "MNFC": 0.42, "MNF": 0.42,
         "MPA": 0.42}

def candidate(nand, output):
    """nand: MNA and MNB (n), MPB (p); output: MNO, MPO."""
    return dict(FIXED, MNA=nand[0], MNB=nand[0], MPB=nand[1], MNO=output[0], MPO=output[1])


def sweep(first, stacks, pulls, nfets, pfets):
    found = {"first": first}
    for stack in stacks:
        for pull in pulls:
            for nfet in nfets:
                for pfet in pfets:
                    name = "n%d_p%d_o%d_%d" % tuple(round(value * 100) for value in (stack, pull, nfet, pfet))
                    found[name] = candidate((stack, pull), (nfet, pfet))
    return found


# the widths that the CDLs had before this study, chosen on the schematic at the first CLK edges
FIRST = candidate((0.42, 0.55), (0.42, 0.84))
FIRST_2 = candidate((0.42, 0.44), (0.84, 1.46))

CANDIDATES = {
    "igls_icg_1": sweep(FIRST, (0.42,), (0.55, 0.60, 0.64), (0.46, 0.48, 0.50), (0.92, 0.96, 1.00)),
    "igls_icg_2": sweep(FIRST_2, (0.42,), (0.50, 0.52, 0.55, 0.58), (0.88, 0.92), (1.60, 1.68, 1.76)),
}


# NETLIST

def per_finger(cell, widths):
    return {name: value / cell.fingers.get(name, 1) for name, value in widths.items()}


def subckt(cell, name, widths):
    """The resized CDL, with each fingered device split into parallel devices of one finger
    each, because a device's threshold in the kit's models depends on its own width."""
    check_widths(per_finger(cell, widths))
    lines = []
    for line in sized_subckt(cell.cdl.read_text(), name, widths).split("\n"):
        words = line.split()
        device = words[0][1:].upper() if words and words[0][:2].upper() == "XM" else None
        count = cell.fingers.get(device, 1)
        if count == 1:
            lines.append(line)
            continue
        finger = line.replace(" W=%.2f " % widths[device], " W=%.3f " % (widths[device] / count))
        if finger == line:
            raise ValueError("%s has no W term to split into fingers" % device)
        lines += [finger.replace(words[0], "%s_%d" % (words[0], index), 1) for index in range(count)]
    return "\n".join(lines)


def pins_of(text, name):
    """Pin names of one subcircuit, in order."""
    match = re.search(r"(?mi)^\.subckt\s+%s\s+(.*)$" % re.escape(name), text)
    if not match:
        raise ValueError("no subcircuit %s" % name)
    return match[1].split()


def renamed(text, old, new, pins):
    """An extracted subcircuit under a new name, after checking that its pins are the CDL's in
    the CDL's order, because every instance line follows that order."""
    found = pins_of(text, old)
    if found != pins:
        raise ValueError("%s has the pins %s where the CDL has %s" % (old, " ".join(found), " ".join(pins)))
    text, heads = re.subn(r"(?mi)^(\.subckt\s+)%s\b" % re.escape(old), lambda match: match[1] + new, text)
    text, ends = re.subn(r"(?mi)^\.ends\b.*$", ".ends %s" % new, text)
    if heads != 1 or ends != 1:
        raise ValueError("%s is not one subcircuit with one .ends" % old)
    return text


def write_cells(folder, cell, candidates, netlists=None, kit=None):
    """cells.spice with one copy per candidate, the resized CDL or, given netlists, the
    candidate's extracted netlist, and the kit cell's netlist if one is given. Returns each
    copy's subcircuit, the kit cell first."""
    cells = {"kit": cell.kit}
    blocks = [] if kit is None else [kit]
    pins = pins_of(cell.cdl.read_text(), cell.name)
    for name, widths in candidates.items():
        cells[name] = "%s_%s" % (cell.short, name)
        if netlists is None:
            blocks.append(subckt(cell, cells[name], widths))
        else:
            blocks.append(renamed(netlists[name], cell.name, cells[name], pins))
    (folder / "cells.spice").write_text("\n".join(blocks) + "\n")
    return cells


# EXTRACTION

def extract_kit(folder, cells):
    """The kit cells' netlists, extracted from their layouts by signoff as the versus_kit bench has them."""
    names = [cell.kit for cell in cells]
    done = subprocess.run(["signoff", "extract", "signoff/iglatchslice.toml", *names, "--to", str(folder),
                           "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
    netlists = {}
    for name in names:
        path = folder / ("%s.spice" % name)
        if done.returncode or not path.is_file():
            raise RuntimeError("signoff extract of %s exited with %d: %s"
                               % (name, done.returncode, (done.stdout + done.stderr).strip()[-400:]))
        netlists[name] = path.read_text()
    return netlists


def extract_candidates(folder, cell, candidates, workers):
    """Each candidate drawn by the generator and extracted by signoff, in one repository copy
    per worker. Returns the netlist text and the width in sites of each candidate."""
    names = list(candidates)

    def work(worker):
        copy = folder / ("copy%d" % worker)
        copy_repository(copy)
        found = {}
        for name in names[worker::workers]:
            drawn = folder / "drawn" / name
            sites, _ = draw(copy, cell.name, candidates[name], drawn)
            found[name] = (extract(copy, cell.name, drawn / ("%s.gds" % cell.name)), sites)
        return found

    with ThreadPoolExecutor(workers) as pool:
        parts = list(pool.map(work, range(min(workers, len(names)))))
    found = {name: item for part in parts for name, item in part.items()}
    return {name: found[name][0] for name in names}, {name: found[name][1] for name in names}


# STIMULUS

def timeline():
    """CLK rises at odd and falls at even half periods. GATE is high from the start, falls and
    later rises in the middle of a high phase, then falls in a low phase. SCE then rises and
    later falls in the middle of a high phase. Each cycle's expected GCLK pulse follows the
    enable latched at its CLK rise."""
    half = HALF_PERIOD
    return {"clk": [index * half for index in range(1, 23)],
            "gate": [5.5 * half, 9.5 * half, 12.5 * half], "sce": [13.5 * half, 17.5 * half],
            "pulses": [True, True, True, False, False, True, False, True, True, False, False],
            "cycle": (2.5 * half, 4.5 * half), "idle": (18.5 * half, 20.5 * half), "end": 22.5 * half}


def capture_timeline(offset, setup):
    """CLK rises at 2, 6 and 10 ns. For setup GATE rises offset ps before the first rise and falls
    offset ps before the second. For hold GATE falls offset ps after the first rise and rises
    offset ps after the second."""
    clock = [2e-9, 4e-9, 6e-9, 8e-9, 10e-9, 12e-9]
    shift = -offset * 1e-12 if setup else offset * 1e-12
    return {"clk": clock, "gate": [2e-9 + shift, 6e-9 + shift], "gate_high": not setup,
            "pulses": [True, False, not setup], "end": 13e-9}


def capture_tag(name, offset, setup):
    return "%s%s_%s" % ("s" if setup else "h", ("%d" % offset).replace("-", "m"), name)


def load_of(cell, job):
    return KIT_LOAD if job == "kit_load" else cell.balance_load


def instance(tag, subcircuit, load, vdd, times):
    """One copy with its own supply and sources."""
    return ["V%s p_%s 0 {vdd}" % (tag, tag),
            "Vc%s c_%s 0 %s" % (tag, tag, pwl(times["clk"], vdd)),
            "Vg%s g_%s 0 %s" % (tag, tag, pwl(times["gate"], vdd, start_high=times.get("gate_high", True))),
            "Vs%s s_%s 0 %s" % (tag, tag, pwl(times.get("sce", []), vdd)),
            "X%s c_%s g_%s s_%s 0 0 p_%s p_%s y_%s %s" % (tag, tag, tag, tag, tag, tag, tag, subcircuit),
            "C%s y_%s 0 %g" % (tag, tag, load)]


def timeline_measures(name, tag, times):
    half = "val='vdd/2'"
    lines = []

    # CLK to GCLK, 50% to 50%, at the first CLK rise and fall and at those of the running cycle
    for label, cycle in (("first_", 1), ("", RUNNING_CYCLE)):
        for edge in ("rise", "fall"):
            lines.append(".meas tran %s_%s%s trig v(c_%s) %s %s=%d targ v(y_%s) %s %s=%d"
                         % (name, label, edge, tag, half, edge, cycle, tag, half, edge, cycle))

    # GCLK slew, 20 to 80%, in the running cycle
    lines += [
        ".meas tran %s_slew_rise trig v(y_%s) val='0.2*vdd' rise=%d targ v(y_%s) val='0.8*vdd' rise=%d"
        % (name, tag, RUNNING_CYCLE, tag, RUNNING_CYCLE),
        ".meas tran %s_slew_fall trig v(y_%s) val='0.8*vdd' fall=%d targ v(y_%s) val='0.2*vdd' fall=%d"
        % (name, tag, RUNNING_CYCLE, tag, RUNNING_CYCLE)]

    # Supply charge over a passing and a blocked CLK cycle, and CLK pin charge on the passing rise
    for label in ("cycle", "idle"):
        start, stop = times[label]
        lines.append(".meas tran %s_%s_q integ i(V%s) from=%.6e to=%.6e" % (name, label, tag, start, stop))
    start, stop = times["cycle"]
    lines.append(".meas tran %s_clk_q integ i(Vc%s) from=%.6e to=%.6e" % (name, tag, start, (start + stop) / 2))
    return lines


def deck(corner, cell, job, cells, kit_library=True):
    vdd = CORNERS[corner][2]
    lines = deck_head("icg sizing, %s, %s, %s" % (corner, cell.name, job), corner, kit_library)
    saved = []
    if job == "capture":
        end = capture_timeline(0, True)["end"]
        for name, subcircuit in cells.items():
            for setup, offsets in ((True, SETUP_OFFSETS_PS), (False, HOLD_OFFSETS_PS)):
                for offset in offsets:
                    tag = capture_tag(name, offset, setup)
                    lines += instance(tag, subcircuit, KIT_LOAD, vdd, capture_timeline(offset, setup))
                    saved += ["v(c_%s)" % tag, "v(y_%s)" % tag]
    else:
        times = timeline()
        end = times["end"]
        for name, subcircuit in cells.items():
            tag = "t_%s" % name
            lines += instance(tag, subcircuit, load_of(cell, job), vdd, times)
            lines += timeline_measures(name, tag, times)
            saved += ["v(c_%s)" % tag, "v(y_%s)" % tag]
    step = CAPTURE_STEP if job == "capture" else TIME_STEP
    lines += [".tran %g %.6e 0 %g" % (step, end, step),
              ".control", "set wr_vecnames", "set wr_singlescale", "run",
              "wrdata waves.txt %s" % " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# GLITCHES

def gated_pulses(time, clock, gated, vdd):
    """What GCLK does in each CLK cycle, from one CLK rise to the next: True for one whole pulse,
    False for none, None for anything else. A whole pulse rises through vdd/2 once while CLK
    is high, stays above WHOLE*vdd from its first time there until CLK falls, falls through
    vdd/2 once after that, and stays under (1 - WHOLE)*vdd from its first time there until
    the next CLK rise. No pulse means GCLK stays under (1 - WHOLE)*vdd throughout. Before the
    first CLK rise GCLK must be low as well, or every cycle counts as neither."""
    high, low = WHOLE * vdd, (1 - WHOLE) * vdd
    rises = waveform.crossings(time, clock, vdd / 2, 1)
    falls = waveform.crossings(time, clock, vdd / 2, -1)
    if not len(rises):
        raise waveform.WaveformError("CLK never rises")
    if np.max(gated[time <= rises[0]]) >= low:
        return [None] * len(rises)
    found = []
    for index, start in enumerate(rises):
        later = falls[falls > start]
        if not len(later):
            raise waveform.WaveformError("CLK does not fall after its rise at %.6g s" % start)
        stop = later[0]
        end = rises[index + 1] if index + 1 < len(rises) else time[-1]
        inside = (time >= start) & (time <= end)
        if np.max(gated[inside]) < low:
            found.append(False)
            continue
        ups = waveform.crossings(time[inside], gated[inside], vdd / 2, 1)
        downs = waveform.crossings(time[inside], gated[inside], vdd / 2, -1)
        if len(ups) != 1 or len(downs) != 1 or not start < ups[0] < stop < downs[0]:
            found.append(None)
            continue
        try:
            top = waveform.crossing(time, gated, high, 1, after=start)
            bottom = waveform.crossing(time, gated, low, -1, after=downs[0])
        except waveform.WaveformError:
            found.append(None)
            continue
        whole = (top < stop and bottom < end and np.min(gated[(time > top) & (time <= stop)]) >= high
                 and np.max(gated[(time > bottom) & (time <= end)]) < low)
        found.append(True if whole else None)
    return found


def glitches(found, expected):
    """CLK cycles whose GCLK is not what the latched enable asks for."""
    if len(found) != len(expected):
        raise RuntimeError("%d CLK cycles where the stimulus has %d" % (len(found), len(expected)))
    return sum(1 for seen, wanted in zip(found, expected) if seen is not wanted)


def boundary(offsets, passes):
    """Least offset from which every larger offset of the sweep passes, or None."""
    least = None
    for offset in sorted(offsets, reverse=True):
        if offset not in passes:
            break
        least = offset
    return least


# RUNNING

def run(folder, corner, cell, job, candidates, netlists=None, kit=None):
    """Runs one deck. Returns the measures, the waveforms and each copy's subcircuit."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = write_cells(folder, cell, candidates, netlists, kit)
    (folder / "sizing.sp").write_text(deck(corner, cell, job, cells, kit is None))
    output = ngspice(folder, "sizing.sp")
    values = {} if job == "capture" else measures(output)[0]
    return values, waveform.read(folder / "waves.txt"), cells


def vector(vectors, name):
    if name not in vectors:
        raise RuntimeError("vector %s is missing" % name)
    return vectors[name]


def pulses_of(vectors, tag, vdd):
    return gated_pulses(vector(vectors, "time"), vector(vectors, "v(c_%s)" % tag), vector(vectors, "v(y_%s)" % tag), vdd)


def signed(rise, fall):
    return 200 * (rise - fall) / (rise + fall)


def summarize(corner, cell, job, values, vectors, cells):
    vdd = CORNERS[corner][2]
    rows = {}
    for name in cells:
        row = {"corner": corner, "job": "%s %s" % (cell.short, job), "cell": name}
        if job == "capture":
            for setup, offsets, label in ((True, SETUP_OFFSETS_PS, "setup"), (False, HOLD_OFFSETS_PS, "hold")):
                passes = [offset for offset in offsets
                          if not glitches(pulses_of(vectors, capture_tag(name, offset, setup), vdd),
                                          capture_timeline(offset, setup)["pulses"])]
                row[label + "_passes"] = passes
                row[label + "_ps"] = boundary(offsets, passes)
            rows[name] = row
            continue

        def get(key):
            full = "%s_%s" % (name, key)
            if full not in values:
                raise RuntimeError("measure %s is missing" % full)
            return values[full]
        load = load_of(cell, job)
        row.update(rise_ps=get("rise") * 1e12, fall_ps=get("fall") * 1e12,
                   first_rise_ps=get("first_rise") * 1e12, first_fall_ps=get("first_fall") * 1e12,
                   slew_rise_ps=get("slew_rise") * 1e12, slew_fall_ps=get("slew_fall") * 1e12)

        # The delay that is set against the kit's is that of the first edges, as in the versus_kit bench.
        row["mean_ps"] = (row["first_rise_ps"] + row["first_fall_ps"]) / 2
        row["delay_mismatch_pct"] = waveform.mismatch_pct(row["rise_ps"], row["fall_ps"])
        row["signed_mismatch_pct"] = signed(row["rise_ps"], row["fall_ps"])
        row["first_mismatch_pct"] = waveform.mismatch_pct(row["first_rise_ps"], row["first_fall_ps"])
        row["first_signed_mismatch_pct"] = signed(row["first_rise_ps"], row["first_fall_ps"])
        row["slew_mismatch_pct"] = waveform.mismatch_pct(row["slew_rise_ps"], row["slew_fall_ps"])
        row["e_cycle_fj"] = (-vdd * get("cycle_q") - load * vdd * vdd) * 1e15
        row["e_idle_fj"] = -vdd * get("idle_q") * 1e15
        row["e_clk_pin_fj"] = -vdd * get("clk_q") * 1e15
        row["glitches"] = glitches(pulses_of(vectors, "t_%s" % name, vdd), timeline()["pulses"])
        rows[name] = row
    return rows


# CHOICE

def job_row(rows, corner, cell, job, name):
    return rows[(corner, "%s %s" % (cell.short, job), name)]


def ratio(rows, corner, cell, name, figure):
    return job_row(rows, corner, cell, "kit_load", name)[figure] / job_row(rows, corner, cell, "kit_load", "kit")[figure]


def worst_mismatch(rows, cell, name):
    """The larger of the running and the first-edge mismatch, at the worse corner."""
    return max(max(row["delay_mismatch_pct"], row["first_mismatch_pct"])
               for row in (job_row(rows, corner, cell, "balance_load", name) for corner in CORNERS))


def misses(rows, cell, name, capture=True, ratio_limit=RATIO_LIMIT):
    """What keeps a candidate out, from the timeline jobs and, unless told not to, the capture job."""
    found = []
    sites = job_row(rows, "tt_025C_1v80", cell, "balance_load", name).get("sites")
    if sites is not None and sites > cell.sites:
        found.append("%d sites" % sites)
    for corner in CORNERS:
        for job in TIMELINE_JOBS:
            count = job_row(rows, corner, cell, job, name)["glitches"]
            if count:
                found.append("%d glitches at %s %s" % (count, corner, job))
        row = job_row(rows, corner, cell, "balance_load", name)
        for key, label in (("delay_mismatch_pct", "mismatch"), ("first_mismatch_pct", "first-edge mismatch")):
            if row[key] > BALANCE_LIMIT:
                found.append("%s %.2f%% at %s" % (label, row[key], corner))
        for figure, label in (("mean_ps", "delay"), ("e_cycle_fj", "energy")):
            value = ratio(rows, corner, cell, name, figure)
            if value > ratio_limit:
                found.append("%s %.3f of kit at %s" % (label, value, corner))
    if not capture:
        return found
    for corner in CORNERS:
        row = rows.get((corner, "%s capture" % cell.short, name))
        if row is None:
            if not found:
                found.append("capture not run at %s" % corner)
        elif row["setup_ps"] is None or row["hold_ps"] is None:
            found.append("no clean setup or hold at %s" % corner)
    return found


def chooser(cell, ratio_limit=RATIO_LIMIT):
    def choose(rows, names):
        """Least worst mismatch, in steps of MISMATCH_STEP, then least energy per CLK cycle at tt,
        in steps of ENERGY_STEP, among the candidates that keep their width, give no glitch,
        capture and hold, keep the running and the first-edge mismatch within BALANCE_LIMIT at
        both corners and stay within ratio_limit of the kit's delay and energy at both corners."""
        reasons = {name: misses(rows, cell, name, ratio_limit=ratio_limit) for name in names}
        fit = [name for name in names if not reasons[name]]
        if not fit:
            return None, reasons

        def order(name):
            energy = job_row(rows, "tt_025C_1v80", cell, "kit_load", name)["e_cycle_fj"]
            return round(worst_mismatch(rows, cell, name) / MISMATCH_STEP), round(energy / ENERGY_STEP)
        return min(fit, key=order), reasons
    return choose


def tabler(cell):
    def table(rows, names, corner):
        balance = "%.0f fF" % (cell.balance_load * 1e15)
        lines = ["| candidate | first delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) "
                 "| CLK pin (fJ) | delay rise / fall, %s (ps) | rise less fall (%%) | first edge (%%) "
                 "| slew rise / fall (ps) | slew mismatch (%%) | setup / hold (ps) | glitches | sites |" % balance,
                 "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for name in ["kit", *names]:
            small = job_row(rows, corner, cell, "kit_load", name)
            large = job_row(rows, corner, cell, "balance_load", name)
            capture = rows.get((corner, "%s capture" % cell.short, name))
            timing = "%s / %s" % (capture["setup_ps"], capture["hold_ps"]) if capture else "-"
            sites = large.get("sites")
            lines.append("| %s | %.1f / %.1f | %.3f | %.2f | %.3f | %.2f | %.2f | %.1f / %.1f | %+.2f | %+.2f "
                         "| %.1f / %.1f | %.1f | %s | %d | %s |" % (
                             name, small["first_rise_ps"], small["first_fall_ps"],
                             ratio(rows, corner, cell, name, "mean_ps"), small["e_cycle_fj"],
                             ratio(rows, corner, cell, name, "e_cycle_fj"), small["e_idle_fj"], small["e_clk_pin_fj"],
                             large["rise_ps"], large["fall_ps"], large["signed_mismatch_pct"],
                             large["first_signed_mismatch_pct"], large["slew_rise_ps"], large["slew_fall_ps"],
                             large["slew_mismatch_pct"], timing, small["glitches"] + large["glitches"],
                             "-" if sites is None else sites))
        return "\n".join(lines)
    return table


def groups_of(names, size):
    return [names[start:start + size] for start in range(0, len(names), size)] or [[]]


def main(argv=None):
    parser = arguments(__doc__, "/tmp/icg_sizing")
    parser.set_defaults(workers=3)
    parser.add_argument("--per-deck", type=int, default=8, help="candidates in one ngspice deck")
    parser.add_argument("--extracted", action="store_true", help="draw and extract every candidate and the kit cells")
    args = parser.parse_args(argv)
    chosen = {cell: {name: every[name] for name in (args.only or every) if name in every}
              for cell, every in CANDIDATES.items()}
    folder = Path(args.folder)
    ratio_limit = EXTRACTED_RATIO_LIMIT if args.extracted else RATIO_LIMIT

    netlists = {cell: None for cell in chosen}
    sites = {cell: {} for cell in chosen}
    kits = {}
    if args.extracted:
        kits = extract_kit(folder / "kit", [CELLS[cell] for cell in chosen])
        for cell in chosen:
            netlists[cell], sites[cell] = extract_candidates(folder / CELLS[cell].short, CELLS[cell], chosen[cell],
                                                             args.workers)

    # Every deck has its own copy of the kit, and the first one is kept.
    def work(item):
        corner, cell_name, job, index, group = item
        cell = CELLS[cell_name]
        values, vectors, cells = run(folder / ("%s_%s_%s_%d" % (corner, cell.short, job, index)), corner, cell, job,
                                     {name: chosen[cell_name][name] for name in group}, netlists[cell_name],
                                     kits.get(cell.kit))
        rows = summarize(corner, cell, job, values, vectors, cells)
        if index:
            del rows["kit"]
        for name, row in rows.items():
            if name in sites[cell_name] and job != "capture":
                row["sites"] = sites[cell_name][name]
        return rows

    def stage(jobs, names_of):
        items = [(corner, cell, job, index, group) for cell in chosen for corner in CORNERS for job in jobs
                 for index, group in enumerate(groups_of(names_of(cell), args.per_deck))]
        with ThreadPoolExecutor(args.workers) as pool:
            for part in pool.map(work, items):
                record(rows, part)

    # The capture job runs only on the candidates that meet every other limit, because it is
    # the slowest and changes little from one candidate to the next.
    rows = {}
    stage(TIMELINE_JOBS, lambda cell: list(chosen[cell]))
    stage(("capture",), lambda cell: [name for name in chosen[cell]
                                      if not misses(rows, CELLS[cell], name, False, ratio_limit)])
    code = 0
    for cell_name, candidates in chosen.items():
        print("\n%s" % cell_name)
        code |= conclude(rows, candidates, tabler(CELLS[cell_name]), chooser(CELLS[cell_name], ratio_limit))
    return code


if __name__ == "__main__":
    sys.exit(main())
