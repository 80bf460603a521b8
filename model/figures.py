"""Figures of the model from its parameters: gains, loop, wake-up, noise per CDS sample and INL."""
import numpy as np

import held
from blocks import CYCLE, FOLLOWER_OHM, LINE_FARAD, LINE_OHM, VREF
from inl import deviations

MIDSWING = 1.5
SWING = (0.7, 2.3)
SAMPLE_INTERVAL = 20 * CYCLE
INL_STEPS = 64
FULL_STEP = 0.4
AMPLIFY_TIME = 18 * CYCLE


def gains(p):
    """OTA gains in dB: over the 1.6 V swing, small-signal at mid-swing and the least over the swing."""
    inverse = p["inverse"]
    swing = np.linspace(*SWING, 321)
    return {
        "ota_gain_db": 20 * np.log10(held.large_signal_gain(inverse, *SWING)),
        "ota_gain_mid_db": -20 * np.log10(float(inverse.slope(MIDSWING))),
        "ota_gain_min_db": -20 * np.log10(float(np.max(inverse.slope(swing)))),
    }


def loop(p):
    """Feedback factor, unity-gain frequencies of the amplify and auto-zero loops and the slew rate, in SI units."""
    beta = held.feedback_factor(p["cs"], p["cf"], p["cp"])
    load = held.loop_load(p["c_ota"], p["c_amp"], p["c_hold"], p["cs"], p["cf"], p["cp"])
    autozero = held.autozero_load(p["c_ota"], p["c_amp"], p["c_hold"], p["cs"], p["cp"])
    return {
        "beta": beta,
        "ugf": held.unity_gain_frequency(p["gm"], beta, load),
        "ugf_az": held.unity_gain_frequency(p["gm"], 1.0, autozero),
        "slew_rate": min(p["slew_rise"], p["slew_fall"]) / load,
    }


def noise_terms(p):
    """Noise per CDS sample at the column, each term in V rms."""
    dynamics = loop(p)
    ota = (p["ota_noise"] ** 2, p["ota_corner"])
    load = held.autozero_load(p["c_ota"], p["c_amp"], p["c_hold"], p["cs"], p["cp"])
    column = (1 / (FOLLOWER_OHM + LINE_OHM), LINE_FARAD, load)
    return {
        "column": held.noise_column(p["column_noise"] ** 2, p["column_corner"], p["column_pole"], dynamics["ugf"],
                                    SAMPLE_INTERVAL),
        "autozero": held.noise_autozero(*ota, dynamics["ugf_az"], p["cs"], p["cp"], SAMPLE_INTERVAL, column),
        "amplify": held.noise_amplify(*ota, dynamics["ugf"], p["cs"], p["cf"], p["cp"], SAMPLE_INTERVAL),
        "ktc_reset": held.ktc_reset(p["cs"], p["cf"], p["cp"], p["kelvin"]),
        "ktc_hold": held.ktc_hold(p["c_hold"], p["kelvin"], p["cs"] / p["cf"]),
    }


def wake(p):
    return held.wake_time(p["bias_ok"], p["settled"], CYCLE)


def inl_steps(p, steps=INL_STEPS):
    """Column steps from 0 to FULL_STEP and the held output's deviation from the end-point line, in % of its span."""
    column = np.linspace(0, FULL_STEP, steps)
    return deviations(column, [held.held_output(p, step, VREF, AMPLIFY_TIME)[0] for step in column])


def inl(p, steps=INL_STEPS):
    return float(np.max(np.abs(inl_steps(p, steps)[1])))
