import math
import re

LOADS = ("small", "large")       # Q loads of the latch_load bench, 0.5 fF and 160 fF
EDGES = ("rise", "fall")         # the edge of D that brings the new value
RESOLVED = 0.1                   # of vdd, how near a rail a settled Q must be


class CaptureError(Exception):
    """A capture sweep or a bench log that can't be read, or a boundary that can't be found."""


# BOUNDARY FROM A SWEEP

def stored(final, vdd, edge):
    """Whether a settled Q holds the new D, which is high after a rising D edge."""
    if not math.isfinite(final):
        raise CaptureError("final Q %r is not a number" % final)
    if RESOLVED * vdd < final < (1 - RESOLVED) * vdd:
        raise CaptureError("final Q %.4g V is not within %g%% of a rail" % (final, 100 * RESOLVED))
    high = final > vdd / 2
    return high if edge == "rise" else not high


def boundary(offsets, finals, vdd, edge):
    """(least offset that stores, greatest that does not) from copies at several offsets.

    An offset is how long D moves before GATE falls. Every copy below the boundary must
    keep the old value and every copy above it must store the new one.
    """
    if edge not in EDGES:
        raise CaptureError("edge %r is not rise or fall" % edge)
    if not vdd > 0:
        raise CaptureError("vdd %r is not positive" % vdd)
    if len(offsets) != len(finals):
        raise CaptureError("%d offsets and %d final values" % (len(offsets), len(finals)))
    pairs = sorted(zip(offsets, finals))
    if len({offset for offset, _ in pairs}) != len(pairs):
        raise CaptureError("an offset appears twice")
    outcome = [stored(final, vdd, edge) for _, final in pairs]
    if not outcome or all(outcome):
        raise CaptureError("every copy stores the new D, so the boundary is below the sweep")
    if not any(outcome):
        raise CaptureError("no copy stores the new D, so the boundary is above the sweep")
    first = outcome.index(True)
    if not all(outcome[first:]):
        lost = [offset for (offset, _), kept in zip(pairs[first:], outcome[first:]) if not kept]
        raise CaptureError("the new D is lost again at %s after being stored at %g"
                           % (", ".join("%g" % offset for offset in lost), pairs[first][0]))
    return pairs[first][0], pairs[first - 1][0]


# SHIFT BETWEEN THE LOADS

def shift(boundaries):
    """Worst movement of the boundary between the loads, over both D edges, with its edge.

    boundaries maps (load, edge) to an offset in ps.
    """
    missing = [key for key in ((load, edge) for load in LOADS for edge in EDGES) if key not in boundaries]
    if missing:
        raise CaptureError("no boundary for %s" % ", ".join("%s %s" % key for key in missing))
    moves = {edge: boundaries[("large", edge)] - boundaries[("small", edge)] for edge in EDGES}
    worst = max(EDGES, key=lambda edge: abs(moves[edge]))
    return abs(moves[worst]), worst


# BENCH LOG

FIGURES = ("small_rise_boundary_ps", "small_fall_boundary_ps", "large_rise_boundary_ps",
           "large_fall_boundary_ps", "rise_shift_ps", "fall_shift_ps", "capture_shift_ps")


def read_figures(text):
    """The figures that latch_load prints, each exactly once."""
    figures = {}
    for number, line in enumerate(text.split("\n"), start=1):
        match = re.match(r"\s*(\w+_ps)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in FIGURES:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise CaptureError("line %d: %s is %r, not a number" % (number, match[1], match[2])) from None
        if not math.isfinite(value):
            raise CaptureError("line %d: %s is %s" % (number, match[1], match[2]))
        if match[1] in figures:
            raise CaptureError("line %d: %s is printed twice" % (number, match[1]))
        figures[match[1]] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise CaptureError("the bench printed no %s" % ", ".join(missing))
    return figures
