#!/usr/bin/env python3
"""Integral nonlinearity of the held output against the column step, and the lag of a dark row after full scale."""
import sys

import numpy as np

from records import RecordError, emit, load, run_dir
from rows import column_step, find_rows, held_output

LEAST_POINTS = 3
# The deck's first two rows only trim the photodiode charge, and their steps can fall outside 0 to 0.4 V.
CALIBRATION_ROWS = 2
# The measured rows end on a dark row right after the full-scale row and a dark row after that one.
DARK_ROWS = 2
DARK_STEP = 0.02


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
    """Column step and held output of every measured row, in the deck's order."""
    rows = find_rows(record)
    if len(rows) < CALIBRATION_ROWS + DARK_ROWS + LEAST_POINTS - 1:
        raise RecordError(f"{len(rows)} rows, too few for {CALIBRATION_ROWS} calibration rows, "
                          f"{DARK_ROWS} dark rows and {LEAST_POINTS - 1} more steps")
    rows = rows[CALIBRATION_ROWS:]
    steps = [column_step(record, row) for row in rows]
    outputs = [held_output(record, row) for row in rows]
    return steps, outputs


def inl_points(record):
    """Steps and held outputs of the INL, with the second dark row as zero and the first left out, and the
    held outputs of the dark row after full scale and of the dark row after it."""
    steps, outputs = measured_points(record)
    if max(abs(steps[-2]), abs(steps[-1])) > DARK_STEP:
        raise RecordError(f"the last two rows step the column {steps[-2]:.3g} and {steps[-1]:.3g} V, not dark")
    if steps[-3] < max(steps[:-2]):
        raise RecordError("the row before the dark rows is not the largest step")
    return steps[:-2] + steps[-1:], outputs[:-2] + outputs[-1:], outputs[-2], outputs[-1]


def figures(record):
    """INL over the steps with the second dark row as zero, and the first dark row's lag behind it."""
    steps, outputs, after_full, after_dark = inl_points(record)
    lag = 1e3 * (after_full - after_dark)
    return {"inl_pct": endpoint_inl(steps, outputs), "points": len(steps),
            "lag_mv": abs(lag), "lag_signed_mv": lag}


def main(argv):
    record = load(run_dir(argv) / "inl.txt", ("sel", "az", "tx", "hold", "col", "vout"))
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"inl: {error}")
