"""Transistor sizing of igls_latp_1 on the schematic, against sky130_fd_sc_hd__dlxtp_1.

Every candidate and the kit latch sit side by side in one deck per corner and
job, each copy with its own supply source. The candidates differ only in the
W values of the CDL, so topology, names and stack order stay as drawn.

    .venv/bin/python benches/latch_sizing.py --workers 6 --folder /tmp/latch_sizing

It prints one JSON line per candidate, corner and job, a table, and the choice.
"""
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sizing import (CORNERS, MODELS, ROOT, BuildFailure, arguments, check_widths, conclude,  # noqa: E402
                    copy_repository, deck_head, draw, extract, ngspice, pwl, record, simulate, sized_subckt)

CDL = ROOT / "cells" / "igls_latp_1" / "igls_latp_1.cdl"
KIT = "sky130_fd_sc_hd__dlxtp_1"
KIT_SITES = 12                 # 5.52 um in its LEF

LOADS = {"5f": (5e-15, 3e-9), "160f": (160e-15, 6e-9)}    # load, time between edges
SETUP_OFFSETS_PS = tuple(range(0, 251, 25))
HOLD_OFFSETS_PS = (0, 25, 50, 100)
TIME_STEP = 10e-12
STRETCH = 0.7                  # delay over the kit's, latp_1_delay_vs_kit_stretch
SHIFT_MARGIN_PS = 1.9          # latp_1_capture_shift is 2 ps, on the extracted layout
SITES = 12                     # latp_1_area, as sky130_fd_sc_hd__dlxtp_1
LATCH_LOAD = ROOT / "benches" / "latch_load.sp"

# CANDIDATES
# Widths in um by device name. The feedback stack stays at the minimum in every candidate.
FEEDBACK = {"MPFG": 0.42, "MPF": 0.42, "MNFG": 0.42, "MNF": 0.42}


def candidate(gate, input_stack, storage, output):
    widths = dict(FEEDBACK)
    widths.update(MNG=gate[0], MPG=gate[1])
    widths.update(MND=input_stack[0], MNDG=input_stack[0], MPD=input_stack[1], MPDG=input_stack[1])
    widths.update(MNS=storage[0], MPS=storage[1])
    widths.update(MNQ=output[0], MPQ=output[1])
    return widths


CANDIDATES = {
    "first": candidate((0.42, 0.64), (0.42, 0.64), (0.42, 0.64), (0.65, 1.0)),
    "gate_min": candidate((0.42, 0.42), (0.42, 0.64), (0.42, 0.42), (0.52, 0.80)),
    "wide_out_50": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 1.0), (0.50, 0.76)),
    "wide_out_47": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 1.0), (0.47, 0.72)),
    "wide_out_46": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 1.0), (0.46, 0.70)),
    "wide_out_44": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 1.0), (0.44, 0.70)),
    "storage_72_out_52": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 0.72), (0.52, 0.80)),
    "storage_72_out_50": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 0.72), (0.50, 0.76)),
    # a higher output trip point, so that Q moves after the loop has decided
    "high_trip_out_90": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 1.0), (0.42, 0.90)),
    "high_trip_out_100": candidate((0.42, 0.42), (0.65, 1.0), (0.65, 1.0), (0.42, 1.0)),
    # a faster GATE_B rise, which closes the input stack and opens the feedback stack
    # sooner; MPG past 0.72 um takes a 13th site
    "fast_gate_b": candidate((0.42, 0.72), (0.65, 1.0), (0.65, 1.0), (0.42, 1.0)),
    "fast_gate_b_out_80": candidate((0.42, 0.72), (0.65, 1.0), (0.65, 1.0), (0.42, 0.80)),
    "fast_gate_b_out_80_storage_95": candidate((0.42, 0.72), (0.65, 1.0), (0.65, 0.95), (0.42, 0.80)),
    "fast_gate_b_out_80_storage_90": candidate((0.42, 0.72), (0.65, 1.0), (0.65, 0.90), (0.42, 0.80)),
    "fast_gate_b_out_75_storage_90": candidate((0.42, 0.72), (0.65, 1.0), (0.65, 0.90), (0.42, 0.75)),
    "gate_80_out_80_storage_90": candidate((0.42, 0.80), (0.65, 1.0), (0.65, 0.90), (0.42, 0.80)),
}


def layout(folder, widths):
    """Width in unithd sites of the layout that our generator draws from the resized CDL,
    and the netlist that signoff extracts from it."""
    copy_repository(folder)
    out = folder / "drawn"
    count = draw(folder, "igls_latp_1", widths, out)[0]
    return count, extract(folder, "igls_latp_1", out / "igls_latp_1.gds")


# STIMULUS

def arc_group(step):
    """GATE is high from the start, so Q starts low. D rises and falls through, GATE opens twice
    on a new D, then once on the same D."""
    gate = [2.3 * step, 4 * step, 5 * step, 6.7 * step, 7.7 * step, 8.3 * step, 9.0 * step]
    data = [0.3 * step, 1.3 * step, 3.0 * step, 5.7 * step]
    return gate, data, 9.5 * step


def instance_lines(tag, cell, load):
    return ["V%s p_%s 0 {vdd}" % (tag, tag),
            "X%s d_%s g_%s 0 0 p_%s p_%s q_%s %s" % (tag, tag, tag, tag, tag, tag, cell),
            "C%s q_%s 0 %g" % (tag, tag, load)]


def deck(corner, job, cells):
    vdd = CORNERS[corner][2]
    lines = deck_head("latch sizing, %s, %s" % (corner, job), corner)
    if job == "capture":
        lines += capture_lines(cells, vdd)
        end = 12e-9
    else:
        load, step = LOADS[job]
        lines += arc_lines(cells, vdd, load, step)
        end = arc_group(step)[2]
    lines += [".tran %g %.6e" % (TIME_STEP, end), ".end"]
    return "\n".join(lines) + "\n"


def arc_lines(cells, vdd, load, step):
    gate, data, end = arc_group(step)
    lines = []
    for name in cells:
        tag = "a_%s" % name
        lines += ["Vg%s g_%s 0 %s" % (tag, tag, pwl(gate, vdd, True)),
                  "Vd%s d_%s 0 %s" % (tag, tag, pwl(data, vdd))]
        lines += instance_lines(tag, cells[name], load)

        # Delays, 50% to 50%
        lines += [".meas tran %s_dq_rise trig v(d_%s) val='vdd/2' rise=1 targ v(q_%s) val='vdd/2' rise=1" % (name, tag, tag),
                  ".meas tran %s_dq_fall trig v(d_%s) val='vdd/2' fall=1 targ v(q_%s) val='vdd/2' fall=1" % (name, tag, tag),
                  ".meas tran %s_gq_rise trig v(g_%s) val='vdd/2' rise=1 targ v(q_%s) val='vdd/2' rise=2" % (name, tag, tag),
                  ".meas tran %s_gq_fall trig v(g_%s) val='vdd/2' rise=2 targ v(q_%s) val='vdd/2' fall=2" % (name, tag, tag)]

        # Held values while GATE is low
        for label, time in (("held_low", 3.9 * step), ("held_high", 6.6 * step), ("final_low", end - 0.05 * step)):
            lines.append(".meas tran %s_%s find v(q_%s) at=%.6e" % (name, label, tag, time))

        # Supply energy per D-to-Q edge, and per GATE cycle with Q unchanged
        windows = {"e_dq_rise": (0.2 * step, 1.2 * step), "e_dq_fall": (1.2 * step, 2.2 * step),
                   "e_gate_cycle": (7.6 * step, 8.9 * step)}
        for label, (start, stop) in windows.items():
            lines.append(".meas tran %s_%s_q integ i(V%s) from=%.6e to=%.6e" % (name, label, tag, start, stop))
            lines.append(".meas tran %s_%s param='-vdd*%s_%s_q'" % (name, label, name, label))
    return lines


def capture_lines(cells, vdd):
    """D moves before GATE falls (setup) or after it (hold), one copy per offset."""
    lines = []
    gate = [3e-9, 6e-9, 9e-9]
    for name in cells:
        for offset in SETUP_OFFSETS_PS:
            tag = "s%d_%s" % (offset, name)
            lead = offset * 1e-12
            data = [3e-9 - lead, 4.5e-9, 7e-9, 9e-9 - lead]
            lines += ["Vg%s g_%s 0 %s" % (tag, tag, pwl(gate, vdd, True)),
                      "Vd%s d_%s 0 %s" % (tag, tag, pwl(data, vdd))]
            lines += instance_lines(tag, cells[name], LOADS["5f"][0])
            lines.append(".meas tran %s_setup%d_one find v(q_%s) at=5.9e-9" % (name, offset, tag))
            lines.append(".meas tran %s_setup%d_zero find v(q_%s) at=11.9e-9" % (name, offset, tag))
        for offset in HOLD_OFFSETS_PS:
            tag = "h%d_%s" % (offset, name)
            lag = offset * 1e-12
            data = [1e-9, 3e-9 + lag, 9e-9 + lag]
            lines += ["Vg%s g_%s 0 %s" % (tag, tag, pwl(gate, vdd, True)),
                      "Vd%s d_%s 0 %s" % (tag, tag, pwl(data, vdd))]
            lines += instance_lines(tag, cells[name], LOADS["5f"][0])
            lines.append(".meas tran %s_hold%d_one find v(q_%s) at=5.9e-9" % (name, offset, tag))
            lines.append(".meas tran %s_hold%d_zero find v(q_%s) at=11.9e-9" % (name, offset, tag))
    return lines


# RUNNING

def run_shift(folder, corner, name, widths=None, netlist=None):
    """The latch_load bench on one candidate, with the models and the cell written into the deck:
    the resized CDL, or the netlist extracted from its layout."""
    folder.mkdir(parents=True, exist_ok=True)
    process, temperature, vdd = CORNERS[corner]
    if netlist is None:
        check_widths(widths)
        netlist = sized_subckt(CDL.read_text(), "igls_latp_1", widths)
    (folder / "cells.spice").write_text(netlist + "\n")
    body = LATCH_LOAD.read_text().split("\n")[1:]
    body = [".param vdd=%g" % vdd if line.startswith(".param vdd=") else line for line in body]
    lines = ["* latch_load, %s, %s" % (name, corner), ".lib %s %s" % (MODELS, process),
             ".temp %g" % temperature, ".include cells.spice", *body]
    (folder / "latch_load.sp").write_text("\n".join(lines) + "\n")
    output = ngspice(folder, "latch_load.sp")
    values = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+_ps) = (\S+)$", output)}
    if "capture_shift_ps" not in values:
        raise RuntimeError("latch_load failed for %s at %s, see %s" % (name, corner, folder / "run.log"))
    return values


def run(folder, corner, job, candidates):
    return simulate(folder, CDL.read_text(), "latp_", candidates, KIT,
                    lambda cells: deck(corner, job, cells), failed_ok=True)


def captured(values, key, vdd):
    """True when Q holds one in the first check and zero in the second."""
    one, zero = values.get(key + "_one"), values.get(key + "_zero")
    return one is not None and zero is not None and one > 0.9 * vdd and zero < 0.1 * vdd


def summarize(corner, job, values, cells, vdd):
    rows = {}
    for name in cells:
        def get(key):
            return values.get("%s_%s" % (name, key))
        row = {"corner": corner, "job": job, "cell": name}
        if job == "capture":
            row["setup_ps"] = min((offset for offset in SETUP_OFFSETS_PS
                                   if captured(values, "%s_setup%d" % (name, offset), vdd)), default=None)
            row["setup_passes"] = [offset for offset in SETUP_OFFSETS_PS
                                   if captured(values, "%s_setup%d" % (name, offset), vdd)]
            row["hold_passes"] = [offset for offset in HOLD_OFFSETS_PS
                                  if captured(values, "%s_hold%d" % (name, offset), vdd)]
            rows[name] = row
            continue
        load = LOADS[job][0]
        delays = [get(key) for key in ("dq_rise", "dq_fall", "gq_rise", "gq_fall")]
        if None in delays:
            row["error"] = "delay measure failed"
        else:
            row.update(dq_rise_ps=delays[0] * 1e12, dq_fall_ps=delays[1] * 1e12,
                       gq_rise_ps=delays[2] * 1e12, gq_fall_ps=delays[3] * 1e12,
                       dq_mean_ps=(delays[0] + delays[1]) * 5e11, gq_mean_ps=(delays[2] + delays[3]) * 5e11)
        # At 160 fF the energy is a small difference of two large figures, so it is left out.
        energies = [get(key) for key in ("e_dq_rise", "e_dq_fall", "e_gate_cycle")]
        if job == "5f" and None not in energies:
            row["e_dq_fj"] = (energies[0] + energies[1] - load * vdd * vdd) * 0.5e15
            row["e_gate_cycle_fj"] = energies[2] * 1e15
        held = [get(key) for key in ("held_low", "held_high", "final_low")]
        row["holds"] = None not in held and held[0] < 0.1 * vdd and held[1] > 0.9 * vdd and held[2] < 0.1 * vdd
        rows[name] = row
    return rows


# CHOICE

def kit_ratios(rows, corner, job, name):
    ours, kit = rows[(corner, job, name)], rows[(corner, job, "kit")]
    return {arc: ours[arc + "_mean_ps"] / kit[arc + "_mean_ps"] for arc in ("dq", "gq")}


def choose(rows, names):
    """Strongest drive at 160 fF among the candidates that fit the site count, capture and hold,
    meet the stretch delay at 5 fF, and keep the latch_load shift of their extracted layout
    0.1 ps under its limit."""
    reasons = {}
    for name in names:
        misses = []
        if rows[("layout", name)] > SITES:
            misses.append("%d sites" % rows[("layout", name)])
        for corner in CORNERS:
            capture = rows[(corner, "capture", name)]
            if capture["setup_ps"] is None or not capture["hold_passes"]:
                misses.append("capture at %s" % corner)
            for job in LOADS:
                if not rows[(corner, job, name)]["holds"]:
                    misses.append("held value at %s %s" % (corner, job))
            misses += ["%s %.3f of kit at %s 5f" % (arc, ratio, corner)
                       for arc, ratio in kit_ratios(rows, corner, "5f", name).items() if ratio > STRETCH]
            shift = rows.get((corner, "extracted shift", name))
            if shift is None:
                misses.append("extracted capture shift not run at %s" % corner)
            elif shift["capture_shift_ps"] > SHIFT_MARGIN_PS:
                misses.append("extracted capture shift %.2f ps at %s" % (shift["capture_shift_ps"], corner))
        reasons[name] = misses
    fit = [name for name in names if not reasons[name]]
    if not fit:
        return None, reasons

    def order(name):
        drive = max(ratio for corner in CORNERS for ratio in kit_ratios(rows, corner, "160f", name).values())
        row = rows[("tt_025C_1v80", "5f", name)]
        return round(drive, 3), row["e_dq_fj"] + row["e_gate_cycle_fj"]
    return min(fit, key=order), reasons


def table(rows, names, corner):
    lines = ["| candidate | sites | D to Q mean (ps) | GATE to Q mean (ps) | of kit, 5 fF | of kit, 160 fF "
             "| E per D edge (fJ) | E per GATE cycle (fJ) | setup (ps) | hold (ps) | shift, schematic (ps) "
             "| shift, extracted (ps) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name in ["kit", *names]:
        small = rows[(corner, "5f", name)]
        capture = rows[(corner, "capture", name)]
        ratio_small = kit_ratios(rows, corner, "5f", name)
        ratio_large = kit_ratios(rows, corner, "160f", name)
        shifts = ["%.2f" % rows[key]["capture_shift_ps"] if key in rows else "-"
                  for key in ((corner, "shift", name), (corner, "extracted shift", name))]
        lines.append("| %s | %s | %.1f | %.1f | %.2f / %.2f | %.2f / %.2f | %.2f | %.2f | %s | %s | %s | %s |" % (
            name, rows.get(("layout", name), KIT_SITES), small["dq_mean_ps"], small["gq_mean_ps"],
            ratio_small["dq"], ratio_small["gq"],
            ratio_large["dq"], ratio_large["gq"], small["e_dq_fj"], small["e_gate_cycle_fj"],
            capture["setup_ps"], min(capture["hold_passes"], default=None), *shifts))
    return "\n".join(lines)


def main(argv=None):
    args = arguments(__doc__, "/tmp/latch_sizing").parse_args(argv)
    candidates = {name: CANDIDATES[name] for name in (args.only or CANDIDATES)}
    jobs = [(corner, job) for corner in CORNERS for job in (*LOADS, "capture")]

    def work(item):
        corner, job = item
        values, failed, cells = run(Path(args.folder) / ("%s_%s" % item), corner, job, candidates)
        return summarize(corner, job, values, cells, CORNERS[corner][2]), failed

    def shift(item):
        corner, name = item
        values = run_shift(Path(args.folder) / ("%s_shift_%s" % item), corner, name, candidates[name])
        return {name: dict(corner=corner, job="shift", cell=name, **values)}, []

    def extracted_shift(item):
        corner, name = item
        values = run_shift(Path(args.folder) / ("%s_extracted_shift_%s" % item), corner, name,
                           netlist=layouts[name][1])
        return {name: dict(corner=corner, job="extracted shift", cell=name, **values)}, []

    def drawn(name):
        try:
            return name, layout(Path(args.folder) / ("layout_%s" % name), candidates[name])
        except BuildFailure as failure:
            raise RuntimeError("%s: %s" % (name, failure)) from None

    # Layouts first, since the extracted shift runs on their netlists.
    shift_jobs = [(corner, name) for corner in CORNERS for name in candidates]
    with ThreadPoolExecutor(args.workers) as pool:
        layouts = dict(pool.map(drawn, candidates))
        pending = ([pool.submit(work, item) for item in jobs] + [pool.submit(shift, item) for item in shift_jobs]
                   + [pool.submit(extracted_shift, item) for item in shift_jobs])
        results = [future.result() for future in pending]
    rows = {}
    failures = []
    for part, failed in results:
        failures += failed
        record(rows, part)
        failures += ["%s %s %s" % (row["corner"], row["job"], row["cell"]) for row in part.values() if "error" in row]
    for name, (count, _) in layouts.items():
        rows[("layout", name)] = count
    if failures:
        print("failed measures: %s" % ", ".join(failures[:20]), file=sys.stderr)
        return 1
    return conclude(rows, candidates, table, choose)


if __name__ == "__main__":
    sys.exit(main())
