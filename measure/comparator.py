#!/usr/bin/env python3
"""Trip linearity, delay, kickback, current and codes of the comparator bench's ten lanes."""
import sys

import numpy as np

import converter_codes
from records import RecordError, at, crossings, emit, load, mean, run_dir
from rows import half

LANES = 10
DARK, TOP = 0, LANES - 1
# the held output is read this long before conv rises
HELD_READ = 1e-9
# dark to top must span most of the 1.6 V output range
LEAST_SPAN = 1.0
COLUMNS = ("caz", "conv", "sel") + tuple(f"{name}_{lane}" for lane in range(LANES)
                                         for name in ("vout", "ramp", "cmp", "idd"))


def single(edges, what):
    if len(edges) != 1:
        raise RecordError(f"{len(edges)} {what} in the record, one expected")
    return float(edges[0])


def window(record):
    """Times of the row (sel), of caz's last fall before conv, and of conv's rise and fall."""
    time = record["time"]
    sel, conv, caz = record["sel"], record["conv"], record["caz"]
    row = (single(crossings(time, sel, half(sel), rising=True), "row starts"),
           single(crossings(time, sel, half(sel), rising=False), "row ends"))
    t_conv = single(crossings(time, conv, half(conv), rising=True), "conv rises")
    t_stop = single(crossings(time, conv, half(conv), rising=False), "conv falls")
    falls = crossings(time, caz, half(caz), rising=False)
    falls = falls[falls < t_conv]
    if len(falls) == 0:
        raise RecordError("caz never falls before conv")
    if not row[0] < falls[-1] < t_conv < t_stop <= row[1]:
        raise RecordError("caz, conv and the row are out of order")
    return row, float(falls[-1]), t_conv, t_stop


def lane(record, index, t_caz, t_conv, t_stop, threshold):
    """One lane's levels, output crossings and delay.

    A lane whose output never rises inside the window, though the ramp passes its vout there, has
    no trip level. Its delay is then the time from the pass to the window's end, which its real
    delay exceeds. An output that rises before the pass has a negative delay, and its trip lies off
    the line by as much.
    """
    time = record["time"]
    vout, ramp, cmp = record[f"vout_{index}"], record[f"ramp_{index}"], record[f"cmp_{index}"]
    rises = crossings(time, cmp, threshold, rising=True)
    falls = crossings(time, cmp, threshold, rising=False)
    inside = rises[(rises > t_conv) & (rises < t_stop)]
    edge = float(inside[0]) if len(inside) else None

    az, ramp_az = at(time, vout, t_caz), at(time, ramp, t_caz)
    level = at(time, vout, t_conv - HELD_READ) - az

    # the ramp above its auto-zero level passes vout above its own
    after = time >= t_conv
    difference = (ramp[after] - ramp_az) - (vout[after] - az)
    passes = crossings(time[after], difference, 0.0, rising=True)
    passes = passes[passes < t_stop]
    if len(passes) == 0:
        raise RecordError(f"lane {index}: the ramp never passes vout inside the window")

    end = t_stop if edge is None else edge
    before = (time >= t_conv) & (time <= end)
    later = (time >= end) & (time <= t_stop)
    return {
        "level": level,
        "trip": None if edge is None else at(time, ramp, edge) - ramp_az,
        "edge": edge,
        "delay": end - float(passes[0]),
        "kickback": float(np.max(np.abs(vout[before] - at(time, vout, t_conv)))),
        "kickback_after": None if edge is None else float(np.max(np.abs(vout[later] - at(time, vout, edge)))),
        "code": converter_codes.count(rises, falls, bool(cmp[0] > threshold), t_conv, t_stop),
    }


def endpoint_deviation(levels, trips):
    """Largest distance of the trips, less the dark one's, from the line through the dark and the top lane."""
    levels, trips = np.asarray(levels, float), np.asarray(trips, float) - trips[DARK]
    span = levels[TOP] - levels[DARK]
    if span < LEAST_SPAN:
        raise RecordError(f"dark to top spans {span:.3f} V, under {LEAST_SPAN} V")
    line = trips[TOP] * (levels - levels[DARK]) / span
    return float(np.max(np.abs(trips - line)))


def figures(record):
    for name in COLUMNS:
        if name not in record:
            raise RecordError(f"the record has no {name}")
    time = record["time"]
    (row_start, row_stop), t_caz, t_conv, t_stop = window(record)
    threshold = half(record["conv"])
    lanes = [lane(record, index, t_caz, t_conv, t_stop, threshold) for index in range(LANES)]

    levels = [item["level"] for item in lanes]
    trips = [item["trip"] for item in lanes]
    missing = sum(trip is None for trip in trips)
    # without every trip level there is no trip linearity, and its row is left without a figure
    result = {} if missing else {"trip_inl_mv": 1e3 * endpoint_deviation(levels, trips)}
    result |= {
        "lanes_without_edge": missing,
        "delay_ns": 1e9 * max(item["delay"] for item in lanes),
        "kickback_mv": 1e3 * max(item["kickback"] for item in lanes),
        # the comparator that draws most, which is the one that trips first
        "current_ua": 1e6 * max(mean(time, record[f"idd_{index}"], row_start, row_stop) for index in range(LANES)),
    }
    after = [item["kickback_after"] for item in lanes if item["kickback_after"] is not None]
    if after:
        result["kickback_after_mv"] = 1e3 * max(after)
    for index, item in enumerate(lanes):
        result[f"level_{index}_mv"] = 1e3 * item["level"]
        if not missing:
            result[f"trip_{index}_mv"] = 1e3 * (item["trip"] - trips[DARK])
    for index, item in enumerate(lanes):
        result[f"code_{index}"] = item["code"]
    return result


def main(argv):
    record = load(run_dir(argv) / "comparator.txt", COLUMNS)
    for name, value in figures(record).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"comparator: {error}")
