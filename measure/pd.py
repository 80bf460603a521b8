#!/usr/bin/env python3
"""Power-down supply current, printed only once it has stopped moving."""
import sys

from records import RecordError, emit, load, mean, run_dir

WINDOW = 2e-6
SETTLED = 0.02
# A falling current may move by up to FLOOR, a 300th of the limit, since its last value bounds the
# settled one from above. A rising current gets no floor: it must move by less than SETTLED.
FLOOR = 1e-9


def figures(record):
    time, current = record["time"], record["idd"]
    stop = float(time[-1])
    if stop - time[0] < 2 * WINDOW:
        raise RecordError("record too short for two averaging windows")
    last = mean(time, current, stop - WINDOW, stop)
    before = mean(time, current, stop - 2 * WINDOW, stop - WINDOW)
    rising = last - before > SETTLED * abs(last)
    moving = rising or abs(last - before) > max(SETTLED * abs(last), FLOOR)
    result = {"idd_last_na": 1e9 * last, "idd_before_na": 1e9 * before}
    if not moving:
        result["idd_na"] = 1e9 * last
    return result


def main(argv):
    record = load(run_dir(argv) / "pd.txt", ("idd",))
    result = figures(record)
    for name, value in result.items():
        emit(name, value)
    if "idd_na" not in result:
        print("pd: supply current still moving, no figure", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"pd: {error}")
