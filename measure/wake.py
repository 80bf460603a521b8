#!/usr/bin/env python3
"""Time from power-down release to the ready flag and to every bias current within 1%."""
import sys

from records import RecordError, at, crossings, emit, load, run_dir, settled_after
from rows import half

FINAL_DELAY = 10e-6
TOLERANCE = 0.01
CURRENTS = ("i_vbn", "i_vcn", "i_vbp", "i_vcp", "i_avdd")


def ready_time(time, ready, release):
    """Last rising edge of ready after the release; ready must then stay high to the end."""
    level = 0.5 * float(max(ready))
    rises = crossings(time, ready, level, rising=True)
    rises = rises[rises > release]
    if len(rises) == 0:
        raise RecordError("ready never rises after the release")
    falls = crossings(time, ready, level, rising=False)
    if ready[-1] < level or len(falls[falls > rises[-1]]):
        raise RecordError("ready falls again after its last rising edge")
    return float(rises[-1])


def figures(record, currents=CURRENTS):
    time = record["time"]
    releases = crossings(time, record["pd"], half(record["pd"]), rising=False)
    if len(releases) != 1:
        raise RecordError(f"expected one power-down release, found {len(releases)}")
    release = float(releases[0])
    end = release + FINAL_DELAY
    if time[-1] < end:
        raise RecordError("record ends before the final values are taken")

    times = {"flag": ready_time(time, record["ready"], release)}
    window = time <= end
    for name in currents:
        final = at(time, record[name], end)
        if final == 0:
            raise RecordError(f"{name} is zero at its final time")
        when = settled_after(time[window], record[name][window], release, final, TOLERANCE * abs(final))
        if when is None:
            raise RecordError(f"{name} is not within 1% at its final time")
        times[name] = when

    result = {"t_ready_us": 1e6 * (max(times.values()) - release)}
    for name, when in times.items():
        result[f"t_{name.removeprefix('i_')}_us"] = 1e6 * (when - release)
    return result


def main(argv):
    record = load(run_dir(argv) / "wake.txt", ("pd", "ready") + CURRENTS)
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"wake: {error}")
