"""CDS rows found in a record from the bench's own phase signals."""
from dataclasses import dataclass

import numpy as np

from records import RecordError, at, crossings

OUTPUT_SPAN = 1.6
GAINS = (4.0, 8.0, 16.0)
# the held output is read this long after hold falls
HELD_READ = 500e-9


@dataclass
class Row:
    start: float
    stop: float
    sample: float
    hold: float
    transfer: float


def half(signal):
    return 0.5 * (float(np.min(signal)) + float(np.max(signal)))


def find_rows(record):
    """Rows from sel, with az falling (reset sample), tx rising (amplify) and hold falling inside each."""
    time = record["time"]
    starts = crossings(time, record["sel"], half(record["sel"]), rising=True)
    stops = crossings(time, record["sel"], half(record["sel"]), rising=False)
    az_falls = crossings(time, record["az"], half(record["az"]), rising=False)
    hold_falls = crossings(time, record["hold"], half(record["hold"]), rising=False)
    tx_rises = crossings(time, record["tx"], half(record["tx"]), rising=True)
    rows = []
    for start in starts:
        later = stops[stops > start]
        if len(later) == 0:
            raise RecordError(f"row at {start:.4g} s never ends")
        stop = later[0]
        inside = lambda edges: edges[(edges > start) & (edges < stop)]
        az, hold, tx = inside(az_falls), inside(hold_falls), inside(tx_rises)
        if len(az) != 1 or len(hold) != 1 or len(tx) != 1:
            raise RecordError(f"row at {start:.4g} s has {len(az)} az, {len(tx)} tx and {len(hold)} hold edges")
        if not az[0] < tx[0] < hold[0]:
            raise RecordError(f"row at {start:.4g} s has its phases out of order")
        rows.append(Row(start, stop, az[0], hold[0], tx[0]))
    if not rows:
        raise RecordError("no row in the record")
    return rows


def column_step(record, row):
    """Reset level minus signal level, on the column at the CDS input."""
    time, column = record["time"], record["col"]
    return at(time, column, row.sample) - at(time, column, row.hold)


def held_output(record, row):
    """Held output of a row, HELD_READ after hold falls."""
    return at(record["time"], record["vout"], row.hold + HELD_READ)


def stage_gain(record):
    """The gain that the deck set, from its gain column, which must hold one of the stage's gains."""
    values = record["gain"]
    if float(np.min(values)) != float(np.max(values)) or float(values[0]) not in GAINS:
        raise RecordError(f"gain column runs from {np.min(values):g} to {np.max(values):g}, not one of {GAINS}")
    return float(values[0])


def held_error(record, row, gain):
    """Held output against vref plus the gain times the column step, in volts."""
    expected = at(record["time"], record["vref"], row.sample) + gain * column_step(record, row)
    return held_output(record, row) - expected
