#!/usr/bin/env python3
"""Integral nonlinearity of the held output against the column step, from the end-point line."""
import sys

import numpy as np

from records import RecordError, emit, load, run_dir
from rows import column_step, find_rows

SETTLE = 500e-9
LEAST_POINTS = 3


def endpoint_inl(steps, outputs):
    steps, outputs = np.asarray(steps, float), np.asarray(outputs, float)
    order = np.argsort(steps)
    steps, outputs = steps[order], outputs[order]
    if len(steps) < LEAST_POINTS:
        raise RecordError(f"{len(steps)} points, at least {LEAST_POINTS} needed")
    span = outputs[-1] - outputs[0]
    if steps[-1] - steps[0] <= 0 or span == 0:
        raise RecordError("end points do not span a range")
    line = outputs[0] + span * (steps - steps[0]) / (steps[-1] - steps[0])
    return 100 * float(np.max(np.abs(outputs - line))) / abs(span)


def figures(record):
    time = record["time"]
    rows = find_rows(record)
    steps = [column_step(record, row) for row in rows]
    outputs = [float(np.interp(row.hold + SETTLE, time, record["vout"])) for row in rows]
    return {"inl_pct": endpoint_inl(steps, outputs), "points": len(rows)}


def main(argv):
    record = load(run_dir(argv) / "inl.txt", ("sel", "az", "tx", "hold", "col", "vout"))
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"inl: {error}")
