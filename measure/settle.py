#!/usr/bin/env python3
"""Settling of the held output 800 ns into amplify, against its own final value."""
import sys

from records import RecordError, at, crossings, emit, load, mean, run_dir
from rows import half

SETTLE_TIME = 800e-9
AMPLIFY = 4e-6
FINAL_WINDOW = 100e-9
NOMINAL_STEP = 1.6
STEP_TOLERANCE = 0.1


def measured_step(record):
    """Time of the measured transfer edge, the output's final value and its step on that edge."""
    time, vout = record["time"], record["vout"]
    rises = crossings(time, record["tx"], half(record["tx"]), rising=True)
    if len(rises) == 0:
        raise RecordError("no transfer in the record")
    # the last transfer is the measured one, earlier rows only trim the charge
    start = rises[-1]
    final = mean(time, vout, start + AMPLIFY - FINAL_WINDOW, start + AMPLIFY)
    step = final - at(time, vout, start)
    if abs(abs(step) - NOMINAL_STEP) > STEP_TOLERANCE * NOMINAL_STEP:
        raise RecordError(f"output step of {step:.3f} V is not the {NOMINAL_STEP} V step")
    return start, final, step


def figures(record):
    start, final, step = measured_step(record)
    return {
        "err_pct": 100 * abs(at(record["time"], record["vout"], start + SETTLE_TIME) - final) / abs(step),
        "step_v": step,
    }


def main(argv):
    record = load(run_dir(argv) / "settle.txt", ("tx", "vout"))
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"settle: {error}")
