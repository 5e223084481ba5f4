# ---------------------------------------------------------------------------
# measure.py  waveform measurements of the model bench
# ---------------------------------------------------------------------------
"""Measurements on the ngspice records of the model bench's block runs.

Every function raises MeasureError when its input is missing, garbled or
does not hold what is measured, so that the bench never prints a figure that
was not measured.
"""

import math
import re

import numpy as np


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- records
def read_record(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    by name, the scale first."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path} line {number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(record, name):
    try:
        return record[name.lower()]
    except KeyError as error:
        raise MeasureError(f"no vector {name} in the record") from error


# ---------------------------------------------------------------- waveforms
def crossing(time, signal, level, after=None, direction="either"):
    """Time of the first crossing of level after the given time, linearly
    interpolated. direction is rise, fall or either."""
    if direction not in ("rise", "fall", "either"):
        raise MeasureError(f"no crossing direction {direction}")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasureError("crossing: too few or unequal samples")
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    for index in range(max(start, 1), time.size):
        before, now = signal[index - 1] - level, signal[index] - level
        rising = before < 0.0 <= now
        falling = before > 0.0 >= now
        if (direction in ("rise", "either") and rising) or \
           (direction in ("fall", "either") and falling):
            fraction = before / (before - now)
            found = time[index - 1] + fraction * (time[index] - time[index - 1])
            if after is not None and found < after:
                continue
            return float(found)
    raise MeasureError(f"no {direction} crossing of {level:g} after {after}")


def edge_time(time, signal, swing, after):
    """Full-swing ramp time of a rising edge, from its 20% to 80% time."""
    low = crossing(time, signal, 0.2 * swing, after, "rise")
    high = crossing(time, signal, 0.8 * swing, low, "rise")
    return (high - low) / 0.6


def time_constant(time, signal, step_at, least_step):
    """Time from a step until the signal has made 63% of its move to its
    final value, the last sample."""
    start = value_at(time, signal, step_at)
    final = float(np.asarray(signal)[-1])
    if abs(final - start) < least_step:
        raise MeasureError(f"the step of {final - start:g} V is smaller than {least_step:g} V")
    level = start + (1.0 - math.exp(-1.0)) * (final - start)
    direction = "rise" if final > start else "fall"
    return crossing(time, signal, level, step_at, direction) - step_at


def value_at(time, signal, instant):
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not time[0] <= instant <= time[-1]:
        raise MeasureError(f"instant {instant:g} outside the record")
    return float(np.interp(instant, time, signal))


def capacitance(charge, level_before, level_after):
    """Charge drawn off a node over the fall of its level."""
    drop = level_before - level_after
    if not drop > 0.0:
        raise MeasureError(f"no fall of the node ({level_before:g} V to {level_after:g} V)")
    return charge / drop


# ---------------------------------------------------------------- cell
def leakage_fit(levels, currents, low, high):
    """Fits I = I_ref exp((V - V_ref) / V_slope) over low <= V <= high by
    least squares on ln I. Returns (V_ref, I_ref, V_slope), V_ref the middle
    of the range."""
    levels = np.asarray(levels, dtype=float)
    currents = np.abs(np.asarray(currents, dtype=float))
    inside = (levels >= low) & (levels <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three leakage points in {low:g} to {high:g} V")
    if np.any(currents[inside] <= 0.0):
        raise MeasureError("leakage of zero in the fit range")
    slope, intercept = np.polyfit(levels[inside], np.log(currents[inside]), 1)
    if not slope > 0.0:
        raise MeasureError("leakage does not rise with the storage level")
    middle = 0.5 * (low + high)
    return middle, float(math.exp(intercept + slope * middle)), float(1.0 / slope)


def read_threshold(levels, lines, reference):
    """Lowest stored level whose bit line is below the reference at the sense
    instant, interpolated between the levels run. The line must fall as the
    level rises."""
    levels = np.asarray(levels, dtype=float)
    lines = np.asarray(lines, dtype=float)
    order = np.argsort(levels)
    levels, lines = levels[order], lines[order]
    if np.any(np.diff(lines) > 1e-3):
        raise MeasureError("bit line does not fall as the stored level rises")
    below = lines < reference
    if not below.any():
        raise MeasureError("no stored level reads 1")
    first = int(np.argmax(below))
    if first == 0:
        raise MeasureError("every stored level run reads 1, the threshold lies below them")
    high_line, low_line = lines[first - 1], lines[first]
    fraction = (high_line - reference) / (high_line - low_line)
    return float(levels[first - 1] + fraction * (levels[first] - levels[first - 1]))


# ---------------------------------------------------------------- spread
def sample_sigma(values):
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("too few samples for a spread")
    return float(np.std(values, ddof=1))


def log_sigma(currents):
    currents = np.abs(np.asarray(currents, dtype=float))
    if np.any(currents <= 0.0):
        raise MeasureError("a leakage of zero has no logarithm")
    return sample_sigma(np.log(currents))


# ---------------------------------------------------------------- figures
def worst_access(accesses):
    """The longest access of the reads measured."""
    if len(accesses) == 0:
        raise MeasureError("no access measured")
    return float(max(accesses))


def access_error_pct(model, reference):
    if not reference > 0.0 or not model > 0.0:
        raise MeasureError("access times must be positive")
    return abs(model - reference) / reference * 100.0


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, required):
    """name = number lines of the model's run. Every required name must be
    there exactly once with a finite number."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise MeasureError(f"figure {name} is not a number: {value}") from error
        if not math.isfinite(number):
            raise MeasureError(f"figure {name} is not finite")
        if name in figures:
            raise MeasureError(f"figure {name} printed twice")
        figures[name] = number
    missing = [name for name in required if name not in figures]
    if missing:
        raise MeasureError("missing figures: " + ", ".join(missing))
    return figures
