#!/usr/bin/env python3
"""Integral nonlinearity of the held output against the column step, from the end-point line."""
import sys

import numpy as np

from records import RecordError, emit, load, run_dir
from rows import column_step, find_rows

SETTLE = 500e-9
LEAST_POINTS = 3
# The deck's first two rows only trim the photodiode charge, and their steps can fall outside 0 to 0.4 V.
CALIBRATION_ROWS = 2


def deviations(steps, outputs):
    """Steps in ascending order and the held output's distance from the end-point line, in % of full scale."""
    steps, outputs = np.asarray(steps, float), np.asarray(outputs, float)
    order = np.argsort(steps)
    steps, outputs = steps[order], outputs[order]
    if len(steps) < LEAST_POINTS:
        raise RecordError(f"{len(steps)} points, at least {LEAST_POINTS} needed")
    span = outputs[-1] - outputs[0]
    if steps[-1] - steps[0] <= 0 or span == 0:
        raise RecordError("end points do not span a range")
    line = outputs[0] + span * (steps - steps[0]) / (steps[-1] - steps[0])
    return steps, 100 * (outputs - line) / abs(span)


def endpoint_inl(steps, outputs):
    return float(np.max(np.abs(deviations(steps, outputs)[1])))


def measured_points(record):
    """Column step and held output of every measured row."""
    time = record["time"]
    rows = find_rows(record)
    if len(rows) <= CALIBRATION_ROWS:
        raise RecordError(f"{len(rows)} rows, the first {CALIBRATION_ROWS} of which only calibrate")
    rows = rows[CALIBRATION_ROWS:]
    steps = [column_step(record, row) for row in rows]
    outputs = [float(np.interp(row.hold + SETTLE, time, record["vout"])) for row in rows]
    return steps, outputs


def figures(record):
    steps, outputs = measured_points(record)
    return {"inl_pct": endpoint_inl(steps, outputs), "points": len(steps)}


def main(argv):
    record = load(run_dir(argv) / "inl.txt", ("sel", "az", "tx", "hold", "col", "vout"))
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"inl: {error}")
