"""Waveform helpers for the watsd2 bench scripts."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot give a trustworthy figure."""


def read_wrdata(path, columns, either_way=False):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale must rise, or with either_way it may instead fall throughout, as in
    a DC sweep with a negative step.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in columns if name.lower() not in table]
    if missing:
        raise MeasureError(f"{path}: columns {missing} not found in {header}")
    scale = data[:, 0]
    step = np.diff(scale)
    if np.any(step < 0) and not (either_way and np.all(step < 0)):
        raise MeasureError(f"{path}: scale is not monotonic")
    return scale, {name: table[name.lower()] for name in columns}


def crossings(time, value, level, rising):
    """Times where value crosses level, by linear interpolation."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, value, at):
    """Value at the given times, by linear interpolation inside the record."""
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("sample time outside the record")
    return np.interp(at, time, value)


def clock_edges(time, clock):
    """Rising and falling edges of a rail-to-rail clock, at mid-swing."""
    level = 0.5 * (clock.max() + clock.min())
    if clock.max() - clock.min() < 0.5:
        raise MeasureError("clock swing under 0.5 V")
    return crossings(time, clock, level, True), crossings(time, clock, level, False), level


def logic_levels(values, high):
    """Bits from logic samples; a sample between 30% and 70% of high is undecided."""
    ratio = np.asarray(values) / high
    undecided = np.nonzero((ratio > 0.3) & (ratio < 0.7))[0]
    if undecided.size:
        raise MeasureError(f"{undecided.size} undecided logic samples")
    return (ratio >= 0.5).astype(int)


def sine_fit(time, value, frequency):
    """Least-squares fit of DC, sine and cosine at a known frequency.

    Returns (amplitude, phase in radians, dc) of dc + amplitude*sin(2 pi f t + phase).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 4 or time.size != value.size:
        raise MeasureError("sine fit needs at least four paired samples")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(time), np.sin(omega * time), np.cos(omega * time)])
    (dc, b, c), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return math.hypot(b, c), math.atan2(c, b), dc


def report(name, value):
    """Print one figure in the form the sign-off reads."""
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def run(main):
    """Run a bench script; a measurement error exits non-zero."""
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(2)
