"""Codes of the column counter from the comparator's output, for benches that run without cnt_clk.

cnt_clk rises at t_conv + (k - 0.5) T for every integer k, so conv, launched half a period ahead,
is high at the edges k = 1, 2, ... before it falls. cmp passes two synchroniser flops, and an edge
with conv high counts when the second flop still holds 0, that is when cmp was low at the edge two
periods earlier. The count stops at 1023.
"""
import math

import numpy as np

from records import RecordError

PERIOD = 2.5e-9
FULL_SCALE = 1023


def _window(t_conv, t_stop, period):
    if not (math.isfinite(t_conv) and math.isfinite(t_stop) and math.isfinite(period)):
        raise RecordError("the conversion window needs finite times")
    if period <= 0 or t_stop <= t_conv:
        raise RecordError(f"no conversion window from {t_conv:.4g} s to {t_stop:.4g} s at a period of {period:.4g} s")


def edges_inside(t_conv, t_stop, period=PERIOD):
    """Number of rising edges t_conv + (k - 0.5) period, k >= 1, before conv falls at t_stop."""
    _window(t_conv, t_stop, period)
    return max(0, math.ceil((t_stop - t_conv) / period + 0.5) - 1)


def first_edge_after(when, t_conv, period=PERIOD):
    """Index k of the first rising edge strictly after a time; 0 or negative before the window."""
    return math.floor((when - t_conv) / period + 0.5) + 1


def code(t_edge, t_conv, t_stop, period=PERIOD):
    """The code for a comparator that rises once at t_edge and is low before it, or never rises (None).

    With m the first edge after t_edge, the code is max(0, min(m + 1, 1023, edges inside the window)).
    """
    inside = edges_inside(t_conv, t_stop, period)
    if t_edge is None:
        return min(FULL_SCALE, inside)
    if not math.isfinite(t_edge):
        raise RecordError("the comparator's edge time is not finite")
    return max(0, min(first_edge_after(t_edge, t_conv, period) + 1, FULL_SCALE, inside))


def count(rises, falls, high_at_start, t_conv, t_stop, period=PERIOD):
    """The code for any cmp waveform, given by its rising and falling crossing times and its level before them.

    It equals code() for a single rise from low, and counts fewer where cmp is high as the window opens.
    """
    inside = edges_inside(t_conv, t_stop, period)
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise RecordError("the comparator's crossing times are not finite")
    times = np.concatenate([rises, falls])
    levels = np.concatenate([np.ones(len(rises), bool), np.zeros(len(falls), bool)])
    order = np.argsort(times, kind="stable")
    times, levels = times[order], levels[order]
    if np.any(levels[1:] == levels[:-1]) or (len(levels) and levels[0] == high_at_start):
        raise RecordError("the comparator's rising and falling crossings do not alternate")

    # the edge two periods ahead of each counting edge, k = 1 ... inside
    sampled = t_conv + (np.arange(1, inside + 1) - 2.5) * period
    before = np.searchsorted(times, sampled, side="left")
    last = np.concatenate([[high_at_start], levels])
    high = last[before]
    return int(min(FULL_SCALE, np.count_nonzero(~high)))
