"""Noise per CDS sample, referred to the column line, from .noise spectra and kT/C.

The reset sample freezes the difference between the column and the summing node, so the
auto-zero spectrum of v(col) - v(sum) counts with weight 1 at the input. The amplify
spectrum at the OTA output is divided by the gain of 4, and the hold sample adds kT/C_hold
at the output. Each term is an integral over frequency of a stationary spectrum, which is
only an estimate for a clocked circuit.
"""
import math

import numpy as np

from records import RecordError

BOLTZMANN = 1.380649e-23
GAIN = 4.0


def integrate(frequency, density):
    """Integrated power (V^2) of a one-sided density in V^2/Hz over the given frequencies."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise RecordError("a spectrum needs matching frequency and density arrays of two or more points")
    if np.any(np.diff(frequency) <= 0):
        raise RecordError("spectrum frequencies must rise")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise RecordError("spectrum has negative or non-finite density")
    return float(np.sum((density[1:] + density[:-1]) * np.diff(frequency)) / 2)


def ktc(capacitance, kelvin):
    """kT/C noise power in V^2."""
    if capacitance <= 0 or kelvin <= 0:
        raise RecordError("kT/C needs a positive capacitance and temperature")
    return BOLTZMANN * kelvin / capacitance


def per_sample(autozero_power, amplify_power, hold_capacitance, kelvin):
    """Input-referred noise per CDS sample in V rms, with its terms in V rms."""
    terms = {
        "autozero": autozero_power,
        "amplify": amplify_power / GAIN**2,
        "hold": ktc(hold_capacitance, kelvin) / GAIN**2,
    }
    total = math.sqrt(sum(terms.values()))
    return total, {name: math.sqrt(power) for name, power in terms.items()}
