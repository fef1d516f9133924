import dataclasses
import math
from pathlib import Path

import numpy as np

DELAY_LEVEL = 0.5        # of vdd, as in the kit's Liberty
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


class WaveformError(Exception):
    """A waveform file that can't be read, or a waveform that can't be measured."""


# READING

def read(path):
    """Vectors of an ngspice ascii raw file or a wrdata file written with wr_vecnames, by name."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise WaveformError("can't read waveform file %s: %s" % (path, error.strerror)) from None
    if lines and lines[0].startswith("Title:"):
        vectors = _read_raw(path, lines)
    else:
        vectors = _read_wrdata(path, lines)
    time = vectors.get("time")
    if time is None:
        raise WaveformError("%s has no time vector" % path)
    if len(time) < 2:
        raise WaveformError("%s holds fewer than two time points" % path)
    if np.any(np.diff(time) < 0):
        raise WaveformError("%s: time goes backwards" % path)
    return vectors


def _number(path, number, word):
    try:
        value = float(word)
    except ValueError:
        raise WaveformError("%s:%d: %r is not a number" % (path, number, word)) from None
    if not math.isfinite(value):
        raise WaveformError("%s:%d: value %s is not finite" % (path, number, word))
    return value


def _read_wrdata(path, lines):
    names = lines[0].split() if lines else []
    if not names or names[0] != "time":
        raise WaveformError("%s: first line is not a wrdata header starting with 'time' "
                            "(write it with 'set wr_vecnames')" % path)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise WaveformError("%s:%d: %d columns where the header has %d"
                                % (path, number, len(words), len(names)))
        rows.append([_number(path, number, word) for word in words])
    if not rows:
        raise WaveformError("%s holds no data rows" % path)
    table = np.array(rows)

    # Without wr_singlescale every vector comes with its own copy of the time column.
    vectors = {}
    for column, name in enumerate(names):
        if name == "time":
            if column and not np.array_equal(table[:, column], table[:, 0]):
                raise WaveformError("%s: time column %d differs from the first" % (path, column + 1))
            if column:
                continue
        elif name in vectors:
            raise WaveformError("%s: vector %s appears twice" % (path, name))
        vectors[name] = table[:, column]
    return vectors


def _read_raw(path, lines):
    header = {}
    names = []
    number = 0
    while number < len(lines):
        line = lines[number]
        number += 1
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if "real" not in header.get("Flags", "").split():
        raise WaveformError("%s: only real (transient) raw files are read, Flags is %r"
                            % (path, header.get("Flags")))
    if not header.get("Plotname", "").startswith("Transient"):
        raise WaveformError("%s: plot %r is not a transient analysis" % (path, header.get("Plotname")))
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError("%s: raw header lacks a readable variable or point count" % path) from None
    if count < 1 or points < 0:
        raise WaveformError("%s: raw header gives %d variables and %d points" % (path, count, points))

    for _ in range(count):
        if number >= len(lines):
            raise WaveformError("%s: file ends inside the variable list" % path)
        words = lines[number].split()
        number += 1
        if len(words) < 3 or words[0] != str(len(names)):
            raise WaveformError("%s:%d: garbled variable line %r" % (path, number, lines[number - 1]))
        names.append(words[1])
    if number >= len(lines) or lines[number].strip() != "Values:":
        raise WaveformError("%s:%d: expected 'Values:'" % (path, number + 1))
    start = number + 1

    values = []
    for number, line in enumerate(lines[start:], start=start + 1):
        words = line.split()
        if not words:
            continue
        if len(values) % count == 0:
            if len(words) != 2 or words[0] != str(len(values) // count):
                raise WaveformError("%s:%d: expected point %d, found %r"
                                    % (path, number, len(values) // count, line))
            words = words[1:]
        elif len(words) != 1:
            raise WaveformError("%s:%d: expected one value, found %r" % (path, number, line))
        values.append(_number(path, number, words[0]))
        if len(values) > count * points:
            raise WaveformError("%s:%d: more than the %d points of the header" % (path, number, points))
    if len(values) != count * points:
        raise WaveformError("%s: %d values where the header promises %d points of %d variables"
                            % (path, len(values), points, count))
    table = np.array(values).reshape(points, count)
    if len(set(names)) != len(names):
        raise WaveformError("%s: a variable name appears twice" % path)
    return {name: table[:, column] for column, name in enumerate(names)}


# MEASURING

def crossings(time, value, level, direction):
    """Times at which value passes level rising (direction +1) or falling (-1), linearly interpolated."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise WaveformError("time has %s points and the signal %s" % (time.shape, value.shape))
    shifted = direction * (value - level)
    found = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    share = -shifted[found] / (shifted[found + 1] - shifted[found])
    return time[found] + share * (time[found + 1] - time[found])


def crossing(time, value, level, direction, after=None, what="signal"):
    """The first crossing in one direction, at or after a given time."""
    times = crossings(time, value, level, direction)
    if after is not None:
        times = times[times >= after]
    if not len(times):
        edge = "rising" if direction > 0 else "falling"
        since = "" if after is None else " after %.6g s" % after
        raise WaveformError("%s never crosses %.6g V %s%s" % (what, level, edge, since))
    return float(times[0])


def nth_crossing(time, value, level, direction, count, what="signal"):
    """The count-th crossing in one direction, counting from 1."""
    if count < 1:
        raise WaveformError("edge %r of %s: edges are counted from 1" % (count, what))
    times = crossings(time, value, level, direction)
    if len(times) < count:
        edge = "rising" if direction > 0 else "falling"
        raise WaveformError("%s crosses %.6g V %s %d times, not %d" % (what, level, edge, len(times), count))
    return float(times[count - 1])


def mismatch_pct(first, second):
    """|first - second| over their mean, in percent. Both must be positive."""
    if not (first > 0 and second > 0):
        raise WaveformError("mismatch of %.6g and %.6g: both must be positive" % (first, second))
    return 200.0 * abs(first - second) / (first + second)


@dataclasses.dataclass(frozen=True)
class Balance:
    rise_delay: float            # to the output's rising edge, s
    fall_delay: float
    rise_slew: float             # output, 20 to 80%, s
    fall_slew: float

    @property
    def rise_minus_fall(self):
        return self.rise_delay - self.fall_delay

    @property
    def delay_mismatch_pct(self):
        return mismatch_pct(self.rise_delay, self.fall_delay)

    @property
    def slew_mismatch_pct(self):
        return mismatch_pct(self.rise_slew, self.fall_slew)


def edge_times(time, source, target, vdd, source_direction, target_direction, names=("input", "output"), edge=1):
    """The source's edge-th 50% crossing in its direction and the target's first one after it."""
    level = DELAY_LEVEL * vdd
    start = nth_crossing(time, source, level, source_direction, edge, what=names[0])
    return start, crossing(time, target, level, target_direction, after=start, what=names[1])


def edge_delay(time, source, target, vdd, source_direction, target_direction, names=("input", "output"), edge=1):
    """From the source's edge-th 50% crossing to the target's first one after it."""
    start, stop = edge_times(time, source, target, vdd, source_direction, target_direction, names, edge)
    return stop - start


def edge_slew(time, value, vdd, direction, what="output", through=None):
    """20 to 80% time of the first edge in one direction, or of the edge that passes vdd/2 at
    the time through."""
    first, last = (SLEW_LOW, SLEW_HIGH) if direction > 0 else (SLEW_HIGH, SLEW_LOW)
    if through is None:
        start = crossing(time, value, first * vdd, direction, what=what)
    else:
        starts = crossings(time, value, first * vdd, direction)
        starts = starts[starts <= through]
        if not len(starts):
            raise WaveformError("%s does not cross %.6g V before its edge at %.6g s" % (what, first * vdd, through))
        start = float(starts[-1])
    return crossing(time, value, last * vdd, direction, after=start, what=what) - start


def balance(time, source, target, vdd, inverting=True, names=("input", "output"), edge=1):
    """Rise and fall delay of the target after the source's edge-th rising and falling edge,
    and the slews of those target edges."""
    if not vdd > 0:
        raise WaveformError("vdd %.6g V is not positive" % vdd)
    sense = -1 if inverting else 1
    rise_start, rise_stop = edge_times(time, source, target, vdd, sense, 1, names, edge)
    fall_start, fall_stop = edge_times(time, source, target, vdd, -sense, -1, names, edge)
    return Balance(
        rise_delay=rise_stop - rise_start,
        fall_delay=fall_stop - fall_start,
        rise_slew=edge_slew(time, target, vdd, 1, names[1], through=rise_stop),
        fall_slew=edge_slew(time, target, vdd, -1, names[1], through=fall_stop),
    )


def measure(path, source, target, vdd, inverting=True, edge=1):
    """balance() of two named vectors of a waveform file."""
    vectors = read(path)
    for name in (source, target):
        if name not in vectors:
            raise WaveformError("%s has no vector %s (it has %s)" % (path, name, ", ".join(sorted(vectors))))
    return balance(vectors["time"], vectors[source], vectors[target], vdd, inverting, (source, target), edge)
