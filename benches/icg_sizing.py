"""Transistor sizing of igls_icg_1 and igls_icg_2 on the schematic, against sky130_fd_sc_hd__sdlclkp_1 and _2.

Every candidate and the kit clock gate of the same drive sit side by side in one deck per
corner, cell, job and group of candidates, each copy with its own supply and sources. The
candidates differ only in the W values of the CDL, so topology, names and stack order stay
as drawn.

    .venv/bin/python benches/icg_sizing.py --workers 3 --folder /tmp/icg_sizing

It prints one JSON line per candidate, corner and job, a table per cell and corner, and the choices.
"""
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import (CORNERS, ROOT, arguments, check_widths, conclude, deck_head, measures,  # noqa: E402
                    ngspice, pwl, record, sized_subckt)

sys.path.insert(0, str(ROOT / "python"))
from iglatchslice import waveform  # noqa: E402


@dataclass(frozen=True)
class Cell:
    name: str
    kit: str
    balance_load: float
    cdl: Path
    fingers: dict = field(default_factory=dict)      # device name to finger count in the layout

    @property
    def short(self):
        return "x%s" % self.name[-1]


def cdl_path(name):
    return ROOT / "cells" / name / ("%s.cdl" % name)


CELLS = {
    "igls_icg_1": Cell("igls_icg_1", "sky130_fd_sc_hd__sdlclkp_1", 20e-15, cdl_path("igls_icg_1")),
    "igls_icg_2": Cell("igls_icg_2", "sky130_fd_sc_hd__sdlclkp_2", 40e-15, cdl_path("igls_icg_2"),
                       {"MPO": 2, "MNO": 2}),
}

KIT_LOAD = 5e-15               # the delay_vs_kit and energy_vs_kit rows
HALF_PERIOD = 1e-9             # CLK high and low time of the timeline
TIME_STEP = 5e-12              # print step and largest internal step
CAPTURE_STEP = 10e-12          # the same for the capture job, which only tells pulses apart
BALANCE_LIMIT = 2.5            # %, icg_1_balance and icg_2_balance are 5, the rest is left to the layout
RATIO_LIMIT = 0.9              # delay and energy over the kit's at 5 fF, the rows are 1.0
WHOLE = 0.9                    # of vdd, see gated_pulses
ENERGY_STEP = 0.1              # fJ, energies closer than this count as equal in the choice

# GATE moves this far before (setup) or after (hold) a CLK rise, 50% to 50%
SETUP_OFFSETS_PS = tuple(range(75, 301, 25))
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

# the widths that the CDL had before this study
FIRST = dict(FIXED, MNC=0.42, MPC=0.64, MPI=0.42, MPIC=0.42, MPA=0.64, MPB=0.64, MNA=0.42, MNB=0.42,
             MNO=0.65, MPO=1.0)
FIRST_2 = dict(FIRST, MPA=0.84, MPB=0.84, MNA=0.55, MNB=0.55, MNO=1.30, MPO=2.0)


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


CANDIDATES = {
    "igls_icg_1": sweep(FIRST, (0.42,), (0.55, 0.60, 0.64), (0.42, 0.43, 0.44, 0.45), (0.84, 0.86, 0.88, 0.90, 0.92)),
    "igls_icg_2": sweep(FIRST_2, (0.42,), (0.44, 0.46, 0.50), (0.84, 0.86, 0.88), (1.46, 1.50, 1.54, 1.58, 1.62)),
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


def write_cells(folder, cell, candidates):
    """cells.spice with one copy per candidate. Returns each copy's subcircuit, the kit cell first."""
    cells = {"kit": cell.kit}
    blocks = []
    for name, widths in candidates.items():
        cells[name] = "%s_%s" % (cell.short, name)
        blocks.append(subckt(cell, cells[name], widths))
    (folder / "cells.spice").write_text("\n".join(blocks) + "\n")
    return cells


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
    lines = [
        # CLK to GCLK, 50% to 50%, and GCLK slew 20 to 80%, at the first CLK rise and fall
        ".meas tran %s_rise trig v(c_%s) %s rise=1 targ v(y_%s) %s rise=1" % (name, tag, half, tag, half),
        ".meas tran %s_fall trig v(c_%s) %s fall=1 targ v(y_%s) %s fall=1" % (name, tag, half, tag, half),
        ".meas tran %s_slew_rise trig v(y_%s) val='0.2*vdd' rise=1 targ v(y_%s) val='0.8*vdd' rise=1"
        % (name, tag, tag),
        ".meas tran %s_slew_fall trig v(y_%s) val='0.8*vdd' fall=1 targ v(y_%s) val='0.2*vdd' fall=1"
        % (name, tag, tag)]

    # Supply charge over a passing and a blocked CLK cycle, and CLK pin charge on the passing rise
    for label in ("cycle", "idle"):
        start, stop = times[label]
        lines.append(".meas tran %s_%s_q integ i(V%s) from=%.6e to=%.6e" % (name, label, tag, start, stop))
    start, stop = times["cycle"]
    lines.append(".meas tran %s_clk_q integ i(Vc%s) from=%.6e to=%.6e" % (name, tag, start, (start + stop) / 2))
    return lines


def deck(corner, cell, job, cells):
    vdd = CORNERS[corner][2]
    lines = deck_head("icg sizing, %s, %s, %s" % (corner, cell.name, job), corner)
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

def run(folder, corner, cell, job, candidates):
    """Runs one deck. Returns the measures, the waveforms and each copy's subcircuit."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = write_cells(folder, cell, candidates)
    (folder / "sizing.sp").write_text(deck(corner, cell, job, cells))
    output = ngspice(folder, "sizing.sp")
    values = {} if job == "capture" else measures(output)[0]
    return values, waveform.read(folder / "waves.txt"), cells


def vector(vectors, name):
    if name not in vectors:
        raise RuntimeError("vector %s is missing" % name)
    return vectors[name]


def pulses_of(vectors, tag, vdd):
    return gated_pulses(vector(vectors, "time"), vector(vectors, "v(c_%s)" % tag), vector(vectors, "v(y_%s)" % tag), vdd)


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
                   slew_rise_ps=get("slew_rise") * 1e12, slew_fall_ps=get("slew_fall") * 1e12)
        row["mean_ps"] = (row["rise_ps"] + row["fall_ps"]) / 2
        row["delay_mismatch_pct"] = waveform.mismatch_pct(row["rise_ps"], row["fall_ps"])
        row["signed_mismatch_pct"] = 200 * (row["rise_ps"] - row["fall_ps"]) / (row["rise_ps"] + row["fall_ps"])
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
    return max(job_row(rows, corner, cell, "balance_load", name)["delay_mismatch_pct"] for corner in CORNERS)


def misses(rows, cell, name, capture=True):
    """What keeps a candidate out, from the timeline jobs and, unless told not to, the capture job."""
    found = []
    for corner in CORNERS:
        for job in TIMELINE_JOBS:
            count = job_row(rows, corner, cell, job, name)["glitches"]
            if count:
                found.append("%d glitches at %s %s" % (count, corner, job))
        mismatch = job_row(rows, corner, cell, "balance_load", name)["delay_mismatch_pct"]
        if mismatch > BALANCE_LIMIT:
            found.append("mismatch %.2f%% at %s" % (mismatch, corner))
        for figure, label in (("mean_ps", "delay"), ("e_cycle_fj", "energy")):
            value = ratio(rows, corner, cell, name, figure)
            if value > RATIO_LIMIT:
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


def chooser(cell):
    def choose(rows, names):
        """Least energy per CLK cycle at tt, in steps of ENERGY_STEP, among the candidates that
        give no glitch, capture and hold, keep the mismatch within BALANCE_LIMIT at both
        corners and stay within RATIO_LIMIT of the kit's delay and energy at both corners.
        Ties go to the smaller worst-corner mismatch."""
        reasons = {name: misses(rows, cell, name) for name in names}
        fit = [name for name in names if not reasons[name]]
        if not fit:
            return None, reasons

        def order(name):
            energy = job_row(rows, "tt_025C_1v80", cell, "kit_load", name)["e_cycle_fj"]
            return round(energy / ENERGY_STEP), worst_mismatch(rows, cell, name)
        return min(fit, key=order), reasons
    return choose


def tabler(cell):
    def table(rows, names, corner):
        balance = "%.0f fF" % (cell.balance_load * 1e15)
        lines = ["| candidate | delay rise / fall, 5 fF (ps) | of kit | E per cycle (fJ) | of kit | E idle (fJ) "
                 "| CLK pin (fJ) | delay rise / fall, %s (ps) | rise less fall (%%) | slew rise / fall (ps) "
                 "| slew mismatch (%%) | setup / hold (ps) | glitches |" % balance,
                 "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for name in ["kit", *names]:
            small = job_row(rows, corner, cell, "kit_load", name)
            large = job_row(rows, corner, cell, "balance_load", name)
            capture = rows.get((corner, "%s capture" % cell.short, name))
            timing = "%s / %s" % (capture["setup_ps"], capture["hold_ps"]) if capture else "-"
            lines.append("| %s | %.1f / %.1f | %.3f | %.2f | %.3f | %.2f | %.2f | %.1f / %.1f | %+.2f | %.1f / %.1f "
                         "| %.1f | %s | %d |" % (
                             name, small["rise_ps"], small["fall_ps"], ratio(rows, corner, cell, name, "mean_ps"),
                             small["e_cycle_fj"], ratio(rows, corner, cell, name, "e_cycle_fj"), small["e_idle_fj"],
                             small["e_clk_pin_fj"], large["rise_ps"], large["fall_ps"], large["signed_mismatch_pct"],
                             large["slew_rise_ps"], large["slew_fall_ps"], large["slew_mismatch_pct"], timing,
                             small["glitches"] + large["glitches"]))
        return "\n".join(lines)
    return table


def groups_of(names, size):
    return [names[start:start + size] for start in range(0, len(names), size)] or [[]]


def main(argv=None):
    parser = arguments(__doc__, "/tmp/icg_sizing")
    parser.set_defaults(workers=3)
    parser.add_argument("--per-deck", type=int, default=8, help="candidates in one ngspice deck")
    args = parser.parse_args(argv)
    chosen = {cell: {name: every[name] for name in (args.only or every) if name in every}
              for cell, every in CANDIDATES.items()}
    folder = Path(args.folder)

    # Every deck has its own copy of the kit, and the first one is kept.
    def work(item):
        corner, cell_name, job, index, group = item
        cell = CELLS[cell_name]
        values, vectors, cells = run(folder / ("%s_%s_%s_%d" % (corner, cell.short, job, index)), corner, cell, job,
                                     {name: chosen[cell_name][name] for name in group})
        rows = summarize(corner, cell, job, values, vectors, cells)
        if index:
            del rows["kit"]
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
    stage(("capture",), lambda cell: [name for name in chosen[cell] if not misses(rows, CELLS[cell], name, False)])
    code = 0
    for cell_name, candidates in chosen.items():
        print("\n%s" % cell_name)
        code |= conclude(rows, candidates, tabler(CELLS[cell_name]), chooser(CELLS[cell_name]))
    return code


if __name__ == "__main__":
    sys.exit(main())
