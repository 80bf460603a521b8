"""Waveform records written by ngspice's wrdata, and the edge and window helpers the figures share."""
import math
import os
from pathlib import Path

import numpy as np


class RecordError(Exception):
    """A record is missing, garbled or too short for the figure asked of it."""


def load(path, required=()):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise RecordError(f"{path}: fewer than two samples")
    names = lines[0].split()
    if names[0] != "time":
        raise RecordError(f"{path}: first column is {names[0]!r}, not time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {error}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise RecordError(f"{path}: time runs backwards")
    record = {name: table[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in record]
    if missing:
        raise RecordError(f"{path}: missing columns {', '.join(missing)}")
    return record


def run_dir(argv):
    """The folder of the run: the first argument, else $SIGNOFF_DIR."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("no run folder given and SIGNOFF_DIR is not set")
    return Path(folder)


def crossings(time, value, level, rising):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def at(time, value, when):
    """Value at a time inside the record."""
    if when < time[0] or when > time[-1]:
        raise RecordError(f"time {when:.4g} s lies outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    return float(np.interp(when, time, value))


def mean(time, value, start, stop):
    """Time average over [start, stop], trapezoidal on the record's own steps."""
    if stop <= start:
        raise RecordError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise RecordError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([at(time, value, start)], value[inside], [at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settled_after(time, value, start, final, tolerance):
    """First time after start from which value stays within tolerance of final, or None if it never does."""
    window = time >= start
    t, v = time[window], value[window]
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if len(outside) == 0:
        return float(start)
    last = outside[-1]
    if last == len(v) - 1:
        return None
    # interpolate the re-entry between the last sample outside and the next one
    v0, v1 = v[last], v[last + 1]
    bound = final + math.copysign(tolerance, v0 - final)
    fraction = (v0 - bound) / (v0 - v1) if v0 != v1 else 1.0
    return float(t[last] + fraction * (t[last + 1] - t[last]))


def emit(name, value):
    """Print a figure as the benches do: name = number."""
    if not math.isfinite(value):
        raise RecordError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")
