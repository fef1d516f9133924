import collections
import dataclasses
import math

import numpy as np

from iglatchslice.waveform import WaveformError

LEVEL = 0.5              # of vdd, for every signal
SLACK = 1e-12            # s, an input edge this close to a setup or hold limit is on it


def high_spans(time, value, level):
    """(start, end) of every stretch above level, linearly interpolated.

    A stretch that is already above level at the first point starts at -inf, and one that is
    still above it at the last point ends at +inf.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise WaveformError("time has %s points and the signal %s" % (time.shape, value.shape))
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("the waveform holds a value that is not finite")

    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[change]) / (value[change + 1] - value[change])
    edges = list(time[change] + share * (time[change + 1] - time[change]))
    if above[0]:
        edges.insert(0, -math.inf)
    if above[-1]:
        edges.append(math.inf)
    return list(zip(edges[0::2], edges[1::2]))


def clock_phases(time, clock, vdd):
    """The CLK-high phases. The record must begin and end with CLK low."""
    if not vdd > 0:
        raise WaveformError("vdd %.6g V is not positive" % vdd)
    phases = high_spans(time, clock, LEVEL * vdd)
    if not phases:
        raise WaveformError("CLK never rises through %.6g V" % (LEVEL * vdd))
    if math.isinf(phases[0][0]) or math.isinf(phases[-1][1]):
        raise WaveformError("CLK must be low at the start and the end of the record")
    return phases


# INPUT TIMING

def input_edges(time, clock, inputs, vdd, setup, hold):
    """Number of edges of each input in each CLK phase, keyed (name, "high" or "low").

    Fails when an edge lies less than setup before or hold after a rising CLK edge.
    """
    level = LEVEL * vdd
    phases = clock_phases(time, clock, vdd)
    rises = np.array([start for start, _ in phases])
    counts = collections.Counter()
    for name, value in inputs.items():
        counts[(name, "high")] += 0
        counts[(name, "low")] += 0
        for span in high_spans(time, value, level):
            for edge in span:
                if math.isinf(edge):
                    continue
                close = rises[(rises - setup + SLACK < edge) & (edge < rises + hold - SLACK)]
                if len(close):
                    raise WaveformError("%s moves at %.6g ns, %+.1f ps from the CLK rise at %.6g ns, "
                                        "inside the setup %.0f ps and hold %.0f ps"
                                        % (name, edge * 1e9, (edge - close[0]) * 1e12, close[0] * 1e9,
                                           setup * 1e12, hold * 1e12))
                high = any(start < edge < end for start, end in phases)
                counts[(name, "high" if high else "low")] += 1
    return dict(counts)


# GLITCHES

@dataclasses.dataclass(frozen=True)
class Glitches:
    glitches: int
    pulses: int               # GCLK pulses seen
    expected: int             # CLK-high phases with the enable sampled high


def count(time, clock, enables, gated, vdd, lag, tolerance):
    """Glitches of a gated clock against CLK and the enables (any one high enables).

    A GCLK pulse is whole when it rises within lag after a CLK rise, falls within lag after the
    next CLK fall, and its rise and fall delays each lie within tolerance of the median delays
    of all such pulses. Every pulse that is not whole is a glitch, and so is every whole pulse
    in a phase whose enable was low at the CLK rise, every pulse beyond the first in a phase,
    and every phase whose enable was high and that has no pulse at all.
    """
    if not (lag > 0 and tolerance >= 0):
        raise WaveformError("lag %.6g s must be positive and tolerance %.6g s not negative" % (lag, tolerance))
    level = LEVEL * vdd
    phases = clock_phases(time, clock, vdd)
    for enable in enables:
        high_spans(time, enable, level)
    rises = np.array([start for start, _ in phases])
    expected = [any(np.interp(rise, time, enable) > level for enable in enables) for rise in rises]
    pulses = high_spans(time, gated, level)

    # Each pulse belongs to the phase that starts last before it, or to none (-1).
    owner = np.searchsorted(rises, [start for start, _ in pulses], side="right") - 1
    delays = {}
    for index, (start, end) in enumerate(pulses):
        phase = owner[index]
        if phase < 0:
            continue
        rise_delay = start - phases[phase][0]
        fall_delay = end - phases[phase][1]
        if 0 <= rise_delay <= lag and 0 <= fall_delay <= lag:
            delays[index] = (rise_delay, fall_delay)

    whole = set()
    if delays:
        typical_rise = float(np.median([rise for rise, _ in delays.values()]))
        typical_fall = float(np.median([fall for _, fall in delays.values()]))
        whole = {index for index, (rise, fall) in delays.items()
                 if abs(rise - typical_rise) <= tolerance and abs(fall - typical_fall) <= tolerance}

    glitches = int(np.sum(owner < 0))
    for phase in range(len(phases)):
        members = [index for index in range(len(pulses)) if owner[index] == phase]
        glitches += len(members)
        if expected[phase]:
            if any(index in whole for index in members):
                glitches -= 1
            elif not members:
                glitches += 1
    return Glitches(glitches=glitches, pulses=len(pulses), expected=sum(expected))
