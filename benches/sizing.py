import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
MODELS = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
KIT_CELLS = PDK / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

CORNERS = {
    "tt_025C_1v80": ("tt", 25, 1.8),
    "ss_100C_1v60": ("ss", 100, 1.6),
}
SLEW = 0.1e-9                  # 20 to 80%
RAMP = SLEW / 0.6              # 0 to 100%

NFET_RANGE = (0.42, 0.65)
PFET_RANGE = (0.42, 1.0)


# WIDTHS ON THE CDL

def check_widths(widths):
    for name, value in widths.items():
        low, high = PFET_RANGE if name.startswith("MP") else NFET_RANGE
        if not low - 1e-9 <= value <= high + 1e-9 or abs(round(value * 100) - value * 100) > 1e-6:
            raise ValueError("%s W=%g um is off the 0.01 um grid or outside [%g, %g]" % (name, value, low, high))


def is_device(words):
    return bool(words) and words[0][:1] in ("M", "m")


def widths_of(text):
    """W in um by device name, as the CDL has them."""
    widths = {}
    for line in text.split("\n"):
        words = line.split()
        if is_device(words):
            match = re.search(r"\bW=([0-9.]+)", line)
            if not match:
                raise ValueError("%s has no W= term" % words[0])
            widths[words[0].upper()] = float(match[1])
    if not widths:
        raise ValueError("no transistors in the CDL")
    return widths


def resized(text, widths):
    """The CDL with new W values and nothing else changed."""
    seen = set()
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if is_device(words):
            device = words[0].upper()
            if device not in widths:
                raise ValueError("no width for %s" % device)
            line, count = re.subn(r"\bW=[0-9.]+", "W=%.2f" % widths[device], line)
            if count != 1:
                raise ValueError("%s has no single W= term" % device)
            seen.add(device)
        lines.append(line)
    missing = set(widths) - seen
    if missing:
        raise ValueError("devices %s are not in the CDL" % ", ".join(sorted(missing)))
    return "\n".join(lines)


def sized_subckt(text, name, widths):
    """The resized CDL, renamed, with its transistors called as the models' subcircuits."""
    lines = []
    for line in resized(text, widths).split("\n"):
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            line = line.replace(words[1], name, 1)
        elif words and words[0].upper() == ".ENDS":
            line = ".ENDS %s" % name
        elif is_device(words):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines)


def write_cells(folder, text, prefix, candidates, kit):
    """cells.spice with one sized copy of the CDL per candidate. Returns the subcircuit
    of every copy by candidate name, the kit cell first."""
    cells = {"kit": kit}
    blocks = []
    for name, widths in candidates.items():
        check_widths(widths)
        blocks.append(sized_subckt(text, prefix + name, widths))
        cells[name] = prefix + name
    (folder / "cells.spice").write_text("\n".join(blocks) + "\n")
    return cells


def deck_head(title, corner, kit_library=True):
    """Title, models, temperature and supply of one corner, then the kit's cells and ours.
    Without the kit's library, cells.spice must hold the kit cell too."""
    process, temperature, vdd = CORNERS[corner]
    return ["* %s" % title,
            ".lib %s %s" % (MODELS, process),
            ".temp %g" % temperature,
            ".param vdd=%g" % vdd,
            *([".include %s" % KIT_CELLS] if kit_library else []),
            ".include cells.spice"]


# STIMULUS

def pwl(edges, vdd, start_high=False):
    """Ramps starting at the given times, alternating direction."""
    level = vdd if start_high else 0.0
    points = ["0 %g" % level]
    for time in edges:
        points.append("%.6e %g" % (time, level))
        level = 0.0 if level else vdd
        points.append("%.6e %g" % (time + RAMP, level))
    return "PWL(%s)" % " ".join(points)


# NGSPICE

def ngspice(folder, deck):
    """Runs one deck in batch with one thread. Returns the output, which is also kept in run.log."""
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "run.log").write_text(done.stdout)
    if done.returncode:
        raise RuntimeError("ngspice failed on %s, see %s" % (folder / deck, folder / "run.log"))
    return done.stdout


def simulate(folder, text, prefix, candidates, kit, deck, failed_ok=False):
    """Sized copies of the CDL text and the kit cell in the deck that deck(cells) makes, run in
    folder. Returns the measures, the failed ones and the subcircuit of every copy."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = write_cells(folder, text, prefix, candidates, kit)
    (folder / "sizing.sp").write_text(deck(cells))
    values, failed = measures(ngspice(folder, "sizing.sp"), failed_ok)
    return values, failed, cells


def measures(text, failed_ok=False):
    """Measured values by lower-case name, and the names of failed measures. A failed
    measure raises unless failed_ok, and so do a garbled value and an output with no
    measures at all."""
    # ngspice 4 reports a failed measure by echoing its card with "failed!" after it
    failed = re.findall(r"(?mi)^\s*\.meas\w*\s+\w+\s+(\w+)\b.*\bfailed!?\s*$", text)
    failed += re.findall(r"(?m)^\s*(\w+)\s*=?\s*failed", text)
    if failed and not failed_ok:
        raise RuntimeError("failed measures: %s" % ", ".join(failed[:20]))
    values = {}
    for match in re.finditer(r"(?m)^(\w+)\s*=\s*(\S+)", text):
        if match[1] in failed:
            continue
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise RuntimeError("measure %s has the value %r" % (match[1], match[2])) from None
    if not values and not failed:
        raise RuntimeError("no measures in the ngspice output")
    return values, failed


# GENERATOR

class BuildFailure(RuntimeError):
    """The generator ran and refused or crashed on one set of widths."""


def copy_repository(copy, source=ROOT):
    """The working tree without build output, the virtualenv and git, so the generator,
    its rules and every cell's CDL and layout intent are those of the moment."""
    copy.mkdir(parents=True, exist_ok=True)
    subprocess.run(["rsync", "-a", "--delete", "--exclude", "/build", "--exclude", "/.venv",
                    "--exclude", "/.git", "%s/" % source, "%s/" % copy], check=True)


def parse_sites(text, cell):
    """Site count and least width in um from the generator's report line."""
    match = re.search(r"(?m)^%s: (\d+) sites \(least width ([0-9.]+) um\)" % re.escape(cell), text)
    if not match:
        raise RuntimeError("no site count for %s in the generator's output: %s" % (cell, text.strip()[-500:]))
    return int(match[1]), float(match[2])


def draw(copy, cell, widths, out):
    """Site count and least width of the layout that the generator in copy draws from the
    cell's CDL with new W values. The CDL in copy is rewritten, which is safe to repeat
    because every W is replaced."""
    path = copy / "cells" / cell / ("%s.cdl" % cell)
    path.write_text(resized(path.read_text(), widths))
    environment = dict(os.environ, PYTHONPATH=str(copy / "python"))
    done = subprocess.run([sys.executable, "-m", "iglatchslice.build", "--out", str(out), cell],
                          cwd=copy, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode:
        last = [line for line in output.strip().split("\n") if line.strip()][-1:] or ["no output"]
        raise BuildFailure("the generator exited with %d: %s" % (done.returncode, last[0].strip()[:400]))
    return parse_sites(output, cell)


def set_columns(copy, cell, columns):
    """Rewrites the column order in the cell's layout intent in copy."""
    path = copy / "cells" / cell / ("%s.toml" % cell)
    text, count = re.subn(r"(?m)^columns = .*$", "columns = %s" % json.dumps(columns), path.read_text())
    if count != 1:
        raise ValueError("%s has no single columns line" % path)
    path.write_text(text)


def extract(copy, cell, layout):
    """The netlist that signoff extracts from one drawn layout, run in copy with the
    project's configuration cut down to that cell."""
    config = copy / "signoff" / "iglatchslice.toml"
    text, count = re.subn(r"(?m)^cells = \[.*\]$", 'cells = ["%s"]' % cell, config.read_text(), count=1)
    if count != 1:
        raise ValueError("%s has no cells line" % config)
    (copy / "signoff" / "candidate.toml").write_text(text)
    built = copy / "build" / "cells" / ("%s.gds" % cell)
    built.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(layout, built)
    netlist = copy / "build" / "extracted" / ("%s.spice" % cell)
    netlist.unlink(missing_ok=True)
    done = subprocess.run(["signoff", "extract", "signoff/candidate.toml"], cwd=copy, capture_output=True, text=True)
    if done.returncode or not netlist.is_file():
        output = (done.stdout + done.stderr).strip().split("\n")[-1:] or ["no output"]
        raise BuildFailure("signoff extract exited with %d: %s" % (done.returncode, output[0].strip()[:400]))
    return netlist.read_text()


# COMMAND LINE AND REPORT

def arguments(doc, folder):
    parser = argparse.ArgumentParser(description=doc.splitlines()[0])
    parser.add_argument("--folder", default=folder)
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--only", nargs="*", help="candidate names")
    return parser


def record(rows, part):
    """Prints every row of one job as JSON and files it by corner, job and cell."""
    for row in part.values():
        print(json.dumps(row))
        rows[(row["corner"], row["job"], row["cell"])] = row


def conclude(rows, candidates, table, choose):
    """Prints a table per corner, each candidate's misses and the choice. Returns the exit code."""
    names = list(candidates)
    for corner in CORNERS:
        print("\n%s\n\n%s" % (corner, table(rows, names, corner)))
    chosen, reasons = choose(rows, names)
    print()
    for name, found in reasons.items():
        print("%s: %s" % (name, "; ".join(found) or "fits"))
    if chosen is None:
        print("no candidate fits")
        return 1
    print("chosen: %s %s" % (chosen, json.dumps(candidates[chosen], sort_keys=True)))
    return 0
