"""Noise per CDS sample, referred to the column line, from .noise spectra and kT/C.

The reset sample freezes the difference between the column and the summing node, so the
auto-zero spectrum of v(col) - v(sum) counts with weight 1 at the input. It carries the OTA
noise sampled by the loop and the S_az channel noise, which is the reset sample's kT/C. The
amplify spectrum at the OTA output is divided by the gain of 4, and the hold sample adds
kT/C_hold at the output. Both spectra are weighted by 1 - cos(2 pi f T), the correlated double
sampling of a process seen twice T apart, which keeps white noise at weight 1 on average and
removes slow drift. Each term is an integral over frequency of a stationary spectrum, so the
figure is an estimate for a clocked circuit.
"""
import math
from pathlib import Path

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


def cds_weight(frequency, interval):
    """Weight of a stationary spectrum in the difference of two samples taken interval apart, per sample."""
    if interval <= 0:
        raise RecordError("the sample interval must be positive")
    return 1 - np.cos(2 * np.pi * np.asarray(frequency, float) * interval)


def load_spectrum(path):
    """Frequency and density in V^2/Hz from a wrdata file of onoise_spectrum (V/sqrt(Hz))."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such spectrum")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != ["frequency", "onoise_spectrum"]:
        raise RecordError(f"{path}: not a frequency and onoise_spectrum record")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2:
        raise RecordError(f"{path}: rows of unequal length")
    return table[:, 0], table[:, 1] ** 2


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
