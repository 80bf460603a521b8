#!/usr/bin/env python3
"""Move of the held output under a supply step between the two samples, against a row without one."""
import sys

from records import RecordError, at, emit, load, run_dir
from rows import column_step, find_rows, held_output

STEP = 0.05
# a supply that moves less than this between the samples counts as steady
STEADY = 0.005
# the stepped supply must move by the step within this share
STEP_TOLERANCE = 0.2
# rows in the deck's order, and the supply that steps in each
ROWS = (("reference", None), ("avdd", "avdd"), ("pixel", "vdd_pix"))
SUPPLIES = ("avdd", "vdd_pix")


def supply_move(record, row, supply):
    """Change of a supply from the reset sample to the end of amplify, in volts."""
    time = record["time"]
    return at(time, record[supply], row.hold) - at(time, record[supply], row.sample)


def check_steps(record, rows):
    """Fails unless each row steps exactly the supply that the deck's order gives it."""
    for (name, stepped), row in zip(ROWS, rows):
        for supply in SUPPLIES:
            move = supply_move(record, row, supply)
            if supply == stepped:
                if abs(move - STEP) > STEP_TOLERANCE * STEP:
                    raise RecordError(f"{name} row: {supply} moves {1e3 * move:.1f} mV, not {1e3 * STEP:.0f} mV")
            elif abs(move) > STEADY:
                raise RecordError(f"{name} row: {supply} moves {1e3 * move:.1f} mV where it must stay steady")


def figures(record):
    rows = find_rows(record)
    if len(rows) != len(ROWS):
        raise RecordError(f"{len(rows)} rows, the deck has {len(ROWS)}")
    check_steps(record, rows)
    held = [held_output(record, row) for row in rows]
    steps = [column_step(record, row) for row in rows]
    result = {}
    for index, (name, _) in enumerate(ROWS[1:], start=1):
        move = held[index] - held[0]
        result[f"{name}_step_mv"] = 1e3 * abs(move)
        result[f"{name}_signed_mv"] = 1e3 * move
        result[f"{name}_column_mv"] = 1e3 * (steps[index] - steps[0])
        result[f"{name}_sensitivity"] = move / STEP
    return result


def main(argv):
    record = load(run_dir(argv) / "supply_step.txt", ("sel", "az", "tx", "hold", "col", "vout") + SUPPLIES)
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"supply_step: {error}")
