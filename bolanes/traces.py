"""Figures from simulated traces: windows of a cycle, their variance, crossings and energy.

Times are in seconds, voltages in volts and currents in amperes throughout.
"""

import re

import numpy

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class TraceError(Exception):
    """A trace is missing, garbled or too short for what is asked of it."""


def read(text, columns):
    """{column: array} from a wrdata table whose first line names exactly these columns."""
    lines = [line.split() for line in text.split("\n") if line.strip()]
    if not lines:
        raise TraceError("the trace is empty")
    if [word.lower() for word in lines[0]] != [column.lower() for column in columns]:
        raise TraceError(f"the trace's columns are {' '.join(lines[0][:6])}..., not {' '.join(columns[:6])}...")
    rows = []
    for line, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise TraceError(f"line {line} of the trace has {len(words)} values, not {len(columns)}")
        if not all(NUMBER.fullmatch(word) for word in words):
            raise TraceError(f"line {line} of the trace is not a row of numbers: {' '.join(words[:4])}")
        rows.append([float(word) for word in words])
    if len(rows) < 3:
        raise TraceError("the trace has fewer than three rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise TraceError("the trace holds a value that is not a finite number")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise TraceError("the trace's time column does not increase")
    return {column.lower(): table[:, index] for index, column in enumerate(columns)}


def windows(times, values, starts, length, step):
    """One row per start: the trace resampled every `step` over [start, start + length)."""
    offsets = numpy.arange(0, length - step / 2, step)
    if not len(offsets):
        raise TraceError("a window must be longer than one step")
    for start in starts:
        # a millionth of a step to spare, so that rounding can't refuse a window that ends on the last sample
        if start < times[0] or start + offsets[-1] > times[-1] + step * 1e-6:
            raise TraceError(f"a window from {start * 1e12:.0f} ps runs past the trace, which ends at {times[-1] * 1e12:.0f} ps")
    return offsets, numpy.array([numpy.interp(start + offsets, times, values) for start in starts])


def peak_variance(rows):
    """(largest variance across the rows, index of the sample where it occurs).

    Each column is one instant of the cycle, and its variance is over all rows, the
    population variance with a divisor of the row count.
    """
    rows = numpy.asarray(rows)
    if rows.ndim != 2 or rows.shape[0] < 2:
        raise TraceError("the variance needs two or more windows")
    spread = rows.var(axis=0)
    index = int(numpy.argmax(spread))
    return float(spread[index]), index


def crossing(times, volts, level, rising, start, stop):
    """The first time in [start, stop) at which the trace crosses `level` in the given sense, or None."""
    times, volts = numpy.asarray(times), numpy.asarray(volts)
    inside = numpy.nonzero((times[1:] >= start) & (times[:-1] < stop))[0]
    for index in inside:
        v0, v1 = volts[index], volts[index + 1]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            at = times[index] + (times[index + 1] - times[index]) * (level - v0) / (v1 - v0)
            if start <= at < stop:
                return float(at)
    return None


def integral(times, values, start, stop):
    """Trapezoidal integral of the trace over [start, stop], interpolated at both ends."""
    if start < times[0] or stop > times[-1] or stop <= start:
        raise TraceError(f"can't integrate from {start * 1e12:.0f} to {stop * 1e12:.0f} ps over a trace of "
                         f"{times[0] * 1e12:.0f} to {times[-1] * 1e12:.0f} ps")
    inside = (times > start) & (times < stop)
    points = numpy.concatenate(([start], times[inside], [stop]))
    samples = numpy.interp(points, times, values)
    return float(numpy.sum((samples[1:] + samples[:-1]) * numpy.diff(points)) / 2)


def mean(times, values, start, stop):
    return integral(times, values, start, stop) / (stop - start)


def spread(energies):
    """(NED, NSD) of per-transition energies: (max - min) / max and standard deviation / mean."""
    energies = numpy.asarray(energies, dtype=float)
    if len(energies) < 2:
        raise TraceError("NED and NSD need two or more energies")
    if energies.max() <= 0 or energies.mean() <= 0:
        raise TraceError("NED and NSD need positive energies")
    return float((energies.max() - energies.min()) / energies.max()), float(energies.std() / energies.mean())
