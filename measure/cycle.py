#!/usr/bin/env python3
"""Function and active current of the cycle bench: the worse of its frames."""
import sys

from records import RecordError, emit, load, mean, run_dir
from rows import OUTPUT_SPAN, column_step, find_rows, held_error, held_output, stage_gain


def figures(record):
    rows = find_rows(record)
    gain = stage_gain(record)
    errors = [abs(held_error(record, row, gain)) for row in rows]
    currents = [mean(record["time"], record["idd"], row.start, row.stop) for row in rows]
    last = rows[-1]
    return {
        "vout_err_pct": 100 * max(errors) / OUTPUT_SPAN,
        "idd_ua": 1e6 * max(currents),
        "col_step_v": column_step(record, last),
        "vout_held_v": held_output(record, last),
        "gain": gain,
    }


def main(argv):
    record = load(run_dir(argv) / "cycle.txt", ("sel", "az", "tx", "hold", "col", "vout", "vref", "idd", "gain"))
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"cycle: {error}")
