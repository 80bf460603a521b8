#!/usr/bin/env python3
"""Code of the conversion bench's counter against the count predicted from the comparator's edge."""
import sys

import numpy as np

import converter_codes
from records import RecordError, at, crossings, emit, load, run_dir

BITS = 10
# the clock's edges may lie this far from their place on the grid
CLOCK_SKEW = 50e-12
# a logic level must lie within this fraction of vddl from its rail
LEVEL_MARGIN = 0.2
READ_AFTER = 10e-9
# the bench's row must put the held output this far over its auto-zero level, in V
HELD_STEP = (0.02, 0.3)
HELD_READ = 1e-9
COLUMNS = ("conv", "cnt_clk", "cmp", "vddl", "code_valid") + tuple(f"code_{bit}" for bit in range(BITS))


def clock_on_grid(clock_rises, window_start, window_stop, period=converter_codes.PERIOD):
    """The clock's rising edges in the window must fall half a period after conv's edges, as the code rule takes them."""
    clock_rises = np.asarray(clock_rises, float)
    inside = clock_rises[(clock_rises > window_start) & (clock_rises < window_stop)]
    expected = window_start + (np.arange(1, converter_codes.edges_inside(window_start, window_stop, period) + 1) - 0.5) * period
    if len(inside) != len(expected) or np.max(np.abs(inside - expected)) > CLOCK_SKEW:
        raise RecordError(f"{len(inside)} clock edges in the window, not the {len(expected)} a period of "
                          f"{1e9 * period:g} ns half a period after conv's rise gives")


def held_step(record, window_start):
    """Held output just before the window less its level at caz's last fall, in V."""
    time = record["time"]
    falls = crossings(time, record["caz"], 0.5 * float(np.max(record["caz"])), rising=False)
    falls = falls[falls < window_start]
    if len(falls) == 0:
        raise RecordError("caz never falls before the window")
    return at(time, record["vout"], window_start - HELD_READ) - at(time, record["vout"], falls[-1])


def logic_level(value, vddl):
    """0 or 1 of a vddl signal, which must sit near a rail."""
    if value < LEVEL_MARGIN * vddl:
        return 0
    if value > (1 - LEVEL_MARGIN) * vddl:
        return 1
    raise RecordError(f"logic level {value:.3f} V of a {vddl:.3f} V supply is neither low nor high")


def read_code(record, when):
    vddl = at(record["time"], record["vddl"], when)
    bits = [logic_level(at(record["time"], record[f"code_{bit}"], when), vddl) for bit in range(BITS)]
    return sum(bit << index for index, bit in enumerate(bits))


def figures(record):
    time = record["time"]
    vddl = float(np.max(record["vddl"]))
    middle = vddl / 2
    starts = crossings(time, record["conv"], middle, rising=True)
    stops = crossings(time, record["conv"], middle, rising=False)
    if len(starts) != 1 or len(stops) != 1 or not stops[0] > starts[0]:
        raise RecordError(f"conv has {len(starts)} rising and {len(stops)} falling edges, not one window")
    start, stop = starts[0], stops[0]
    clock_rises = crossings(time, record["cnt_clk"], middle, rising=True)
    cmp_rises = crossings(time, record["cmp"], middle, rising=True)
    window_edges = cmp_rises[(cmp_rises > start) & (cmp_rises < stop)]
    if len(window_edges) > 1:
        raise RecordError(f"the comparator rises {len(window_edges)} times in the window")
    if at(time, record["cmp"], start) > middle:
        raise RecordError("the comparator is high when the window opens")
    edge = float(window_edges[0]) if len(window_edges) else None
    clock_on_grid(clock_rises, start, stop)
    predicted = converter_codes.code(edge, start, stop)

    read_time = time[-1]
    if read_time < stop + READ_AFTER:
        raise RecordError(f"the record ends {1e9 * (read_time - stop):.3g} ns after the window, too early to read")
    if logic_level(at(time, record["code_valid"], start), vddl) != 0:
        raise RecordError("code_valid is high before the first window ends")
    if logic_level(at(time, record["code_valid"], read_time), vddl) != 1:
        raise RecordError("code_valid is low after the window")
    code = read_code(record, read_time)

    figures = {"code": code, "code_predicted": predicted, "code_error": abs(code - predicted)}
    if edge is not None:
        figures["cmp_edge_ns"] = 1e9 * (edge - start)
    return figures


def main(argv):
    record = load(run_dir(argv) / "convert.txt", COLUMNS + ("vout", "caz"))
    result = figures(record)
    # The bench's row puts the comparator's edge inside the window. Without it the counter reads
    # the whole window, the count predicted from no edge, and the code would agree for a dead
    # comparator. A row that transfers no charge would leave only the lowest codes to count.
    if "cmp_edge_ns" not in result:
        raise RecordError("the comparator never rises inside the window, where the bench's row puts its edge")
    step = held_step(record, float(crossings(record["time"], record["conv"], 0.5 * float(np.max(record["vddl"])),
                                             rising=True)[0]))
    if not HELD_STEP[0] <= step <= HELD_STEP[1]:
        raise RecordError(f"the held output lies {1e3 * step:.3g} mV over its auto-zero level, outside "
                          f"{1e3 * HELD_STEP[0]:g} to {1e3 * HELD_STEP[1]:g} mV")
    result["held_mv"] = 1e3 * step
    for name, value in result.items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"convert: {error}")
