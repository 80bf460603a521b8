"""Python model of the single-slope converter, one function a term: ramp, comparator trip, counter and code density."""
import math

import numpy as np

import held
from blocks import CYCLE, VREF
from figures import AMPLIFY_TIME, FULL_STEP, loop
from held import ModelError

# converter row, times from sel's rise
CAZ_FALL = 19 * CYCLE
HOLD_FALL = 40 * CYCLE
CONV_RISE = 42 * CYCLE
CONV_FALL = 93.2 * CYCLE

# ramp and counter
LSB = 1.6 / 960
PERIOD = 2.5e-9
PEDESTAL = 16
TOP_CODE = 1023
RAMP_REST = 0.7
FULL_SCALE = 1.6

# The trip curve is held at its end values this far past its first and last level, so that the
# code density can sweep a few codes past the 0 to 1.6 V output.
CURVE_REACH = 0.02

# code density
HITS = 1024
LEAST_HITS = 64
MARGIN = 8
TRANSFER_POINTS = 401
TRANSFER_REACH = 0.006


# ramp

def ramp(time, conv_rise=CONV_RISE, conv_fall=CONV_FALL, rest=RAMP_REST):
    """Ramp voltage: rest outside the window, a pedestal down from a cycle before conv's rise, then one LSB a count."""
    time = np.asarray(time, float)
    pedestal = rest - PEDESTAL * LSB
    early = (time >= conv_rise - CYCLE) & (time < conv_rise)
    inside = (time >= conv_rise) & (time < conv_fall)
    return np.where(inside, pedestal + LSB * (time - conv_rise) / PERIOD, np.where(early, pedestal, rest))


def crossing_time(trip, conv_rise=CONV_RISE):
    """Time at which the ramp, less its rest level, reaches trip.

    A trip level under the pedestal leaves cmp high from the auto-zero on, so its edge comes before
    the window, and it is returned as minus infinity.
    """
    trip = np.asarray(trip, float)
    if np.any(np.isnan(trip)):
        raise ModelError("a trip level is not a number")
    counts = trip / LSB + PEDESTAL
    return np.where(counts < 0, -np.inf, conv_rise + counts * PERIOD)


# comparator

class TripCurve:
    """Trip error of the comparator against the level it compares, vout less its auto-zero level, in V."""

    def __init__(self, levels, errors):
        levels, errors = np.asarray(levels, float), np.asarray(errors, float)
        if levels.ndim != 1 or levels.shape != errors.shape or len(levels) < 2:
            raise ModelError("a trip curve needs two levels or more, each with its error")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors))):
            raise ModelError("a trip curve has levels or errors that are not finite")
        order = np.argsort(levels)
        self.levels, self.errors = levels[order], errors[order]
        if np.any(np.diff(self.levels) <= 0):
            raise ModelError("a trip curve has the same level twice")
        self.low, self.high = float(self.levels[0]), float(self.levels[-1])

    def __call__(self, level):
        level = np.asarray(level, float)
        if np.any(level < self.low - CURVE_REACH) or np.any(level > self.high + CURVE_REACH):
            raise ModelError(f"level outside the trip curve's {self.low:.3f} to {self.high:.3f} V")
        return np.interp(level, self.levels, self.errors)


class Comparator:
    """The comparator as the transistor runs give it: trip curve, delay at the ramp slope and noise at vout."""

    def __init__(self, levels, errors, delay, noise):
        self.curve = TripCurve(levels, errors)
        if not (math.isfinite(delay) and delay >= 0):
            raise ModelError(f"comparator delay {delay} s is not a time of zero or more")
        if not (math.isfinite(noise) and noise >= 0):
            raise ModelError(f"comparator noise {noise} V is not zero or more")
        self.delay, self.noise = float(delay), float(noise)


def trip_errors(levels, edges, conv_rise, delay):
    """Trip errors that give the comparator's edges of a transistor run with a constant delay, in V.

    The ramp is the ideal one from conv's rise, so the errors take in the lag of the ramp line and
    the part of the delay that changes with the level.
    """
    levels, edges = np.asarray(levels, float), np.asarray(edges, float)
    if levels.shape != edges.shape or not np.all(np.isfinite(edges)):
        raise ModelError("every level needs one finite edge time")
    return ((edges - delay - conv_rise) / PERIOD - PEDESTAL) * LSB - levels


def from_figures(printed):
    """The comparator and the trip noise from the figures that the model bench printed."""
    count = 0
    while f"cmp_level_{count}_mv" in printed:
        count += 1
    names = ["cmp_delay_ns", "cmp_noise_uv", "trip_noise_uv"] + [f"cmp_trip_error_{index}_uv" for index in range(count)]
    missing = [name for name in names if name not in printed]
    if missing or count < 2:
        raise ModelError(f"no figure {', '.join(missing) or f'cmp_level_{count}_mv'}")
    levels = [1e-3 * printed[f"cmp_level_{index}_mv"] for index in range(count)]
    errors = [1e-6 * printed[f"cmp_trip_error_{index}_uv"] for index in range(count)]
    comparator = Comparator(levels, errors, 1e-9 * printed["cmp_delay_ns"], 1e-6 * printed["cmp_noise_uv"])
    sigma = 1e-6 * printed["trip_noise_uv"]
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ModelError(f"trip noise {sigma} V is not zero or more")
    return comparator, sigma


def trip_level(curve, level):
    """Ramp level, less its rest level, at which the comparator trips for vout at level above its auto-zero level."""
    return np.asarray(level, float) + curve(level)


def edge_time(comparator, trip, conv_rise=CONV_RISE):
    return crossing_time(trip, conv_rise) + comparator.delay


# counter

def window_edges(conv_rise=CONV_RISE, conv_fall=CONV_FALL):
    """Rising edges of cnt_clk inside the window, at conv_rise + (k - 1/2) T for k = 1, 2, ..."""
    if not conv_fall > conv_rise:
        raise ModelError("conv must fall after it rises")
    return math.ceil((conv_fall - conv_rise) / PERIOD + 0.5 - 1e-9) - 1


def first_edge(edge, conv_rise=CONV_RISE):
    """Index of the first rising edge of cnt_clk after the comparator's edge."""
    return np.floor((np.asarray(edge, float) - conv_rise) / PERIOD + 0.5) + 1


def code(edge, conv_rise=CONV_RISE, conv_fall=CONV_FALL):
    """Counter's code for the comparator's edge: max(0, min(m + 1, 1023, edges in the window)).

    The two synchroniser flops let the count run on to edge m + 1. An edge that never comes is
    plus infinity. The rule takes cmp low as the window opens, which the pedestal a cycle ahead of
    conv gives for any trip level above the pedestal's.
    """
    edge = np.asarray(edge, float)
    if np.any(np.isnan(edge)):
        raise ModelError("a comparator edge is not a time")
    counted = np.minimum(first_edge(edge, conv_rise) + 1, min(TOP_CODE, window_edges(conv_rise, conv_fall)))
    return np.maximum(counted, 0).astype(int)


def level_code(comparator, level, noise=0.0):
    """Code for vout at level above its auto-zero level, with noise added to the trip level."""
    return code(edge_time(comparator, trip_level(comparator.curve, level) + noise))


# row

def autozero_level(p):
    """vout in auto-zero, vref + vos, which the comparator stores against the ramp's rest level."""
    return VREF + held.offset(p["inverse"], VREF)


def held_level(p, step):
    """Held output less its auto-zero level for a column step, in V."""
    return held.held_output(p, step, VREF, AMPLIFY_TIME)[0] - autozero_level(p)


def row_code(p, comparator, step, noise=0.0):
    return int(level_code(comparator, held_level(p, step), noise))


# noise

def noise_vout_autozero(white, corner, bandwidth, c_hold, kelvin, interval):
    """Noise of vout that the comparator stores at caz's fall, in V rms.

    vout follows the OTA at unity gain up to the auto-zero loop's bandwidth. The held output takes
    the same OTA noise again at hold's fall, interval later, so its slow part cancels. S_hold's own
    noise leaves kT/C on C_hold, which the hold sample draws afresh.
    """
    ota = held.sampled(lambda f: held.spectrum(f, white, corner, bandwidth), interval)
    return math.sqrt(ota + held.ktc_hold(c_hold, kelvin, 1) ** 2)


def autozero_noise(p):
    return noise_vout_autozero(p["ota_noise"] ** 2, p["ota_corner"], loop(p)["ugf_az"], p["c_hold"], p["kelvin"],
                               HOLD_FALL - CAZ_FALL)


def trip_noise(comparator_noise, vout_noise):
    """The comparator's own noise and that of the vout it stores, summed in power, in V rms."""
    return math.hypot(comparator_noise, vout_noise)


# code density

def transfer(p, low=-TRANSFER_REACH, high=FULL_STEP + TRANSFER_REACH, points=TRANSFER_POINTS):
    """Column steps on a grid and the held level at each, for interpolation."""
    steps = np.linspace(low, high, points)
    levels = np.array([held_level(p, step) for step in steps])
    if np.any(np.diff(levels) <= 0):
        raise ModelError("the held level does not rise with the column step")
    return steps, levels


def histogram_test(codes, first, last):
    """DNL and INL in LSB of codes first to last from a uniform sweep's codes, and the missing ones among them.

    DNL is each code's hits over their mean, less one. INL is the distance of each transition that
    the hits imply from the line through the first and last transitions.
    """
    if last - first < 2:
        raise ModelError(f"codes {first} to {last} are too few for a histogram")
    hits = np.bincount(np.asarray(codes), minlength=last + 1)[first:last + 1]
    if hits.sum() < LEAST_HITS * len(hits):
        raise ModelError(f"{hits.sum()} hits over {len(hits)} codes, fewer than {LEAST_HITS} a code")
    width = hits / hits.mean()
    transitions = np.concatenate(([0.0], np.cumsum(width)))
    return {"codes": np.arange(first, last + 1), "dnl": width - 1,
            "inl": transitions - np.arange(len(transitions)), "missing": int(np.count_nonzero(hits == 0))}


def code_density(p, comparator, sigma, hits=HITS, margin=MARGIN, seed=1):
    """Histogram test of the model: a linear sweep of the column step with noise of sigma on every trip level.

    The sweep runs margin LSB past both ends of the 0 to 1.6 V output, and the test takes the
    codes of 0 and 1.6 V and those between them.
    """
    if hits < LEAST_HITS:
        raise ModelError(f"{hits} hits a code, fewer than {LEAST_HITS}")
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ModelError(f"noise {sigma} V is not zero or more")
    steps, levels = transfer(p)
    low, high = -margin * LSB, FULL_SCALE + margin * LSB
    if low < levels[0] or high > levels[-1]:
        raise ModelError(f"the held level spans {levels[0]:.4f} to {levels[-1]:.4f} V, short of the sweep")
    first, last = (int(level_code(comparator, level)) for level in (0.0, FULL_SCALE))

    count = hits * (round((high - low) / LSB) + 1)
    column = np.linspace(np.interp(low, levels, steps), np.interp(high, levels, steps), count)
    noise = np.random.default_rng(seed).normal(0.0, sigma, count)
    result = histogram_test(level_code(comparator, np.interp(column, steps, levels), noise), first, last)
    result.update(dnl_lsb=float(np.max(np.abs(result["dnl"]))), inl_lsb=float(np.max(np.abs(result["inl"]))))
    return result
