"""Synthetic bench records with known answers."""
import numpy as np

CYCLE = 50e-9
STEP = 1e-9


def write(path, record):
    names = ["time"] + [name for name in record if name != "time"]
    table = np.column_stack([record[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def pulse(time, start, stop, high):
    """A 2 ns edged pulse from start to stop."""
    rise = np.clip((time - start) / 2e-9, 0, 1)
    fall = np.clip((time - stop) / 2e-9, 0, 1)
    return high * (rise - fall)


def rows_record(rows, vdd=3.3, vref=0.7, gain=4.0, deck_gain=None):
    """CDS rows, each a dict of step, error (added to the held output), current and start.

    The output is built with gain, and the gain column that the deck writes holds deck_gain, by
    default the same.
    """
    end = max(row["start"] for row in rows) + 90 * CYCLE
    time = np.arange(0, end, STEP)
    record = {name: np.zeros_like(time) for name in ("sel", "az", "tx", "hold", "col", "vout", "idd")}
    record["time"] = time
    record["vref"] = np.full_like(time, vref)
    record["gain"] = np.full_like(time, gain if deck_gain is None else deck_gain)
    record["col"][:] = 1.2
    record["vout"][:] = vref
    for row in rows:
        start = row["start"]
        cycle = lambda n: start + n * CYCLE
        record["sel"] += pulse(time, cycle(0), cycle(80), vdd)
        record["az"] += pulse(time, cycle(0), cycle(20), vdd)
        record["tx"] += pulse(time, cycle(22), cycle(24), vdd)
        record["hold"] += pulse(time, cycle(1), cycle(40), vdd)
        inside = (time >= cycle(22)) & (time < cycle(80))
        record["col"][inside] = 1.2 - row["step"]
        after = time >= cycle(22)
        record["vout"][after] = vref + gain * row["step"] + row.get("error", 0.0)
        active = (time >= cycle(0)) & (time < cycle(80))
        record["idd"][active] = row.get("current", 100e-6)
    return record
