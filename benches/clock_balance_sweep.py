"""P/N sweep of the clock inverters on extracted netlists, with the clock_balance bench.

Each point sets the finger widths of both inverters, rebuilds them in a worker's
own copy of the repository and runs `signoff sim ... clock_balance` there. It
prints one JSON line per point with the signed rise-minus-fall mismatch of
each figure at each corner.

    python benches/clock_balance_sweep.py --workers 3 0.5,0.92,0.5,0.81 ...

A point is nfet,pfet finger W of igls_clkinv_2, then of igls_clkinv_4, in um.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FINGERS = {"igls_clkinv_2": (2, 3), "igls_clkinv_4": (4, 6)}   # nfet, pfet
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
FIGURES = ("clkinv_2", "clkinv_4", "clkinv_pair")

SCHEMATIC = """\
* Clock inverter, sweep point
.SUBCKT {cell} A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:B VNB:B VPB:B VPWR:B Y:O
MN Y A VGND VNB sky130_fd_pr__nfet_01v8 W={nfet:.3f} L=0.15
MP Y A VPWR VPB sky130_fd_pr__pfet_01v8 W={pfet:.3f} L=0.15
.ENDS {cell}
"""


def signed_mismatch(rise, fall):
    """Rise delay less fall delay over their mean, in percent."""
    if rise <= 0 or fall <= 0:
        raise ValueError("delays must be positive, got rise %g and fall %g" % (rise, fall))
    return 200.0 * (rise - fall) / (rise + fall)


def parse_sim(text):
    """Signed mismatch of each figure at each corner from the text of `signoff sim`."""
    result = {}
    for corner in CORNERS:
        match = re.search(r"^clock_balance %s: (.*)$" % corner, text, re.MULTILINE)
        if not match:
            raise ValueError("no figures for %s" % corner)
        values = {}
        for item in match.group(1).split(", "):
            name, _, number = item.partition("=")
            values[name] = float(number)
        result[corner] = {figure: round(signed_mismatch(values[figure + "_rise_delay"],
                                                        values[figure + "_fall_delay"]), 2)
                          for figure in FIGURES}
    return result


def run_point(folder, point):
    widths = dict(zip(("igls_clkinv_2", "igls_clkinv_4"), (point[:2], point[2:])))
    for cell, (nfet, pfet) in widths.items():
        count_n, count_p = FINGERS[cell]
        path = folder / "cells" / cell / ("%s.cdl" % cell)
        path.write_text(SCHEMATIC.format(cell=cell, nfet=nfet * count_n, pfet=pfet * count_p))
    env = dict(os.environ, PYTHONPATH=str(folder / "python"))
    build = subprocess.run([sys.executable, "-m", "iglatchslice.build", *widths], cwd=folder,
                           env=env, capture_output=True, text=True)
    if build.returncode:
        raise RuntimeError("build failed at %s: %s" % (point, build.stderr.strip()))
    sim = subprocess.run(["signoff", "sim", "signoff/iglatchslice.toml", "clock_balance"],
                         cwd=folder, capture_output=True, text=True)
    return parse_sim(sim.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("points", nargs="+")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    points = [tuple(float(v) for v in text.split(",")) for text in args.points]
    if any(len(point) != 4 for point in points):
        parser.error("a point has four widths")
    with tempfile.TemporaryDirectory(prefix="clkbal_") as scratch:
        folders = []
        for worker in range(args.workers):
            folder = Path(scratch) / ("worker%d" % worker)
            subprocess.run(["rsync", "-a", "--exclude", "build", "--exclude", ".venv",
                            "--exclude", ".git", "%s/" % ROOT, "%s/" % folder], check=True)
            folders.append(folder)

        def chunk(worker):
            return [(point, run_point(folders[worker], point))
                    for point in points[worker::args.workers]]

        with ThreadPoolExecutor(args.workers) as pool:
            results = [item for part in pool.map(chunk, range(args.workers)) for item in part]
    for point, result in sorted(results):
        print(json.dumps({"point": point, "signed_pct": result}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
