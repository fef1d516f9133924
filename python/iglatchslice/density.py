import argparse
import re
import shutil
import sys
import tomllib
import traceback
from dataclasses import dataclass
from pathlib import Path

from . import GeneratorError
from .build import generate, run_magic
from .intent import read_intent
from .magic import read_mag, write_mag
from .netlist import read_cdl
from .proof import prove
from .rules import load_rules
from .template import load_template

KIT_LIBRARY = "sky130_fd_sc_hd"
STEPS = ("generation", "magic", "proof")


class DensityError(Exception):
    """An input or a tool that the score cannot do without."""


@dataclass
class Case:
    name: str
    folder: Path
    counterpart: str
    kit_sites: int


@dataclass
class Outcome:
    case: Case
    sites: int = None          # compacted width, once generation ends
    reached: str = None        # last step passed
    stopped: str = None        # step that failed
    reason: str = ""

    @property
    def built(self):
        return self.stopped is None

    @property
    def at_or_under(self):
        return self.built and self.sites <= self.case.kit_sites


# KIT LEF
def lef_widths(path):
    """SIZE width of every macro in a LEF file, in um."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DensityError("cannot read kit LEF %s: %s" % (path, error.strerror))
    widths, macro = {}, None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            if len(words) != 2:
                raise DensityError("%s line %d: MACRO without one name" % (path, number))
            macro = words[1]
        elif words[0] == "SIZE" and macro is not None:
            match = re.fullmatch(r"SIZE\s+([0-9]*\.?[0-9]+)\s+BY\s+([0-9]*\.?[0-9]+)\s*;",
                                 line.strip())
            if not match:
                raise DensityError("%s line %d: SIZE of %s is not 'SIZE W BY H ;': %r"
                                   % (path, number, macro, line.strip()))
            if macro in widths:
                raise DensityError("%s line %d: a second SIZE for %s" % (path, number, macro))
            widths[macro] = float(match.group(1))
        elif words[0] == "END" and len(words) == 2 and words[1] == macro:
            macro = None
    if not widths:
        raise DensityError("kit LEF %s holds no MACRO with a SIZE" % path)
    return widths


def kit_sites(widths, cell, site_um, source="kit LEF"):
    """Width of one kit cell in whole sites."""
    if cell not in widths:
        raise DensityError("%s has no MACRO %s" % (source, cell))
    sites = widths[cell] / site_um
    if abs(sites - round(sites)) > 1e-6 or round(sites) < 1:
        raise DensityError("%s: %s is %.3f um wide, not a whole number of %.3f um sites"
                           % (source, cell, widths[cell], site_um))
    return round(sites)


# CASES
def read_cases(folder, template, widths, site_um, lef_name="kit LEF"):
    """Every case of the folder with its counterpart; a garbled or unlisted case fails."""
    folder = Path(folder)
    table_path = folder / "counterparts.toml"
    try:
        table = tomllib.loads(table_path.read_text())
    except OSError as error:
        raise DensityError("cannot read %s: %s" % (table_path, error.strerror))
    except tomllib.TOMLDecodeError as error:
        raise DensityError("%s is not valid TOML: %s" % (table_path, error))
    entries = table.get("cases")
    if set(table) != {"cases"} or not isinstance(entries, dict) or not entries:
        raise DensityError("%s must hold one non-empty [cases] table" % table_path)

    folders = sorted(path.name for path in folder.iterdir() if path.is_dir())
    unlisted = sorted(set(folders) - set(entries))
    if unlisted:
        raise DensityError("%s names no counterpart for %s" % (table_path, ", ".join(unlisted)))
    cases = []
    for name, counterpart in entries.items():
        if not isinstance(counterpart, str):
            raise DensityError("%s: the counterpart of %s must be a cell name"
                               % (table_path, name))
        case_folder = folder / name
        if not case_folder.is_dir():
            raise DensityError("%s lists %s, which has no folder in %s"
                               % (table_path, name, folder))
        try:
            circuit = read_cdl(case_folder / ("%s.cdl" % name), template, expect=name)
            read_intent(case_folder / ("%s.toml" % name), circuit)
        except GeneratorError as error:
            raise DensityError("case %s cannot be read: %s" % (name, error)) from None
        cases.append(Case(name, case_folder, counterpart,
                          kit_sites(widths, counterpart, site_um, lef_name)))
    return cases


# ONE CASE
def build_case(case, root, work, through="proof", table=None):
    """Run the steps through `through` on one case; a failing step is a miss, not an error."""
    template = load_template(root / "spec/template.toml")
    table = table or load_rules(root / "rules/sky130A.toml", kit=template.kit)
    if through not in STEPS:
        raise DensityError("no step %r; the steps are %s" % (through, ", ".join(STEPS)))
    outcome = Outcome(case)

    # A private root, so that the generator finds the case as cells/CASE
    case_root = work / case.name
    if case_root.exists():
        shutil.rmtree(case_root)
    shutil.copytree(case.folder, case_root / "cells" / case.name)
    for part in ("spec", "rules"):
        shutil.copytree(root / part, case_root / part)
    out = case_root / "out"

    def stop(step, reason):
        outcome.stopped, outcome.reason = step, reason
        return outcome

    try:
        layout, _ = generate(case.name, case_root, template=template, table=table)
    except GeneratorError as error:
        return stop(error.step or "generation", str(error))
    except Exception as error:
        # A generator crash is still a case that did not build.
        last = traceback.extract_tb(error.__traceback__)[-1]
        return stop("generation", "internal error %s: %s (%s:%d)"
                    % (type(error).__name__, error, Path(last.filename).name, last.lineno))
    outcome.sites = layout.width // template.site_width
    outcome.reached = "generation"
    if through == "generation":
        return outcome

    mag = out / ("%s.mag" % case.name)
    try:
        write_mag(layout, mag)
        run_magic(case.name, mag, out, template.kit_root,
                  "# Generated by Magic lef write for the density score; do not edit")
    except GeneratorError as error:
        return stop("magic", str(error))
    outcome.reached = "magic"
    if through == "magic":
        return outcome

    try:
        findings = prove(read_mag(mag), table)
    except (GeneratorError, ValueError) as error:
        return stop("proof", str(error))
    if findings:
        return stop("proof", "%d violations, the first: %s" % (len(findings), findings[0]))
    outcome.reached = "proof"
    return outcome


# SCORE
def share(outcomes):
    """Cases at or under their counterpart's width, and all cases."""
    return sum(1 for outcome in outcomes if outcome.at_or_under), len(outcomes)


def run(cases, root, work, through="proof", build=build_case, report=print):
    """Build every case in turn; one that fails stays in the list as a miss."""
    outcomes = []
    for case in cases:
        outcome = build(case, root, work, through)
        outcomes.append(outcome)
        report(line(outcome))
    return outcomes


def line(outcome):
    case = outcome.case
    if outcome.sites is None:
        sites, ratio = "-", "-"
    else:
        sites, ratio = str(outcome.sites), "%.2f" % (outcome.sites / case.kit_sites)
    if not outcome.built:
        result = "miss, stopped at %s: %s" % (outcome.stopped, outcome.reason)
    elif outcome.at_or_under:
        result = "at or under, through %s" % outcome.reached
    else:
        over = outcome.sites - case.kit_sites
        result = "miss, %d site%s over, through %s" % (over, "" if over == 1 else "s",
                                                      outcome.reached)
    return "%-15s %-26s %4s %4s %6s  %s" % (case.name, case.counterpart, sites, case.kit_sites,
                                            ratio, result)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m iglatchslice.density",
        description="Width in sites of small cases of our own against their kit counterparts.")
    parser.add_argument("--root", default=".", help="project root with spec/ and rules/")
    parser.add_argument("--cases", default="tests/cases/density")
    parser.add_argument("--kit-lef", default=None,
                        help="kit LEF (default: the template kit's %s LEF)" % KIT_LIBRARY)
    parser.add_argument("--work", default="build/density",
                        help="run folder; each case's folder in it is emptied first")
    parser.add_argument("--through", choices=STEPS, default="proof",
                        help="last step to run (default %(default)s)")
    args = parser.parse_args(argv)
    root, work = Path(args.root), Path(args.work)

    try:
        template = load_template(root / "spec/template.toml")
        table = load_rules(root / "rules/sky130A.toml", kit=template.kit)
        lef = Path(args.kit_lef) if args.kit_lef else (
            template.kit_root / "libs.ref" / KIT_LIBRARY / "lef" / ("%s.lef" % KIT_LIBRARY))
        site_um = template.site_width * 0.005
        cases = read_cases(args.cases, template, lef_widths(lef), site_um, lef.name)
    except (DensityError, GeneratorError) as error:
        print("density: %s" % error, file=sys.stderr)
        return 1

    work.mkdir(parents=True, exist_ok=True)
    steps = STEPS[:STEPS.index(args.through) + 1]
    print("density: %d cases of %s against %s; steps %s"
          % (len(cases), args.cases, lef, ", ".join(steps)))
    print("%-15s %-26s %4s %4s %6s  %s" % ("case", "kit cell", "ours", "kit", "ratio", "result"))
    try:
        outcomes = run(cases, root, work, args.through,
                       build=lambda case, root, work, through:
                       build_case(case, root, work, through, table))
    except DensityError as error:
        print("density: %s" % error, file=sys.stderr)
        return 1

    met, total = share(outcomes)
    ratios = [outcome.sites / outcome.case.kit_sites for outcome in outcomes
              if outcome.sites is not None]
    print("score: %d of %d cases at or under the kit's width (%.0f%%)"
          % (met, total, 100.0 * met / total))
    if ratios:
        print("mean width ratio of the %d cases that compacted: %.2f"
              % (len(ratios), sum(ratios) / len(ratios)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
