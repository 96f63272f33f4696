"""Waveform measurements"""

import math

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}")
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    expected = ["time", *names]
    if [h.lower() for h in header] != [e.lower() for e in expected]:
        raise MeasureError(f"{path}: columns {header}, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if len(values) != len(expected) or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}:{number}: garbled row {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, column] for column, name in enumerate(expected)}


def crossing(time, value, level, direction, after, before):
    """First time in [after, before] where value passes level going up or down."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"direction {direction}")
    sign = 1 if direction == "rise" else -1
    above = sign * (value - level) > 0
    for k in range(1, len(time)):
        if time[k] < after or time[k - 1] > before:
            continue
        if above[k] and not above[k - 1]:
            v0, v1 = value[k - 1], value[k]
            t = time[k - 1] + (level - v0) / (v1 - v0) * (time[k] - time[k - 1])
            if after <= t <= before:
                return t
    raise MeasureError(f"no {direction} through {level:.4g} between {after:.4g} and {before:.4g} s")


def transition(time, value, vdd, direction, after, before, low=0.2, high=0.8):
    """Time between the low and high thresholds of one edge."""
    first, second = (low, high) if direction == "rise" else (high, low)
    start = crossing(time, value, first * vdd, direction, after, before)
    end = crossing(time, value, second * vdd, direction, start, before)
    return end - start


def delay(time, source, target, vdd, source_direction, target_direction, after, before):
    start = crossing(time, source, 0.5 * vdd, source_direction, after, before)
    return crossing(time, target, 0.5 * vdd, target_direction, start, before) - start


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((t[1:] - t[:-1]) * (v[1:] + v[:-1]) / 2))


def slowest(values):
    """The largest of several figures, such as a time over corners or slews."""
    values = list(values)
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError(f"no finite value among {values}")
    return max(values)
