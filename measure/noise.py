"""Noise per CDS sample, referred to the column line, from .noise spectra and kT/C.

When S_az opens, the summing node keeps the charge Cs (sum - col) + Cf (sum - amp) + Cp sum,
so the reset sample seen at the column is (sum - col) + (Cf/Cs)(sum - amp) + (Cp/Cs) sum. The
auto-zero spectrum of that expression carries the OTA noise sampled by the loop. The reset
sample's kT/C is counted once: the switch's own share is taken out of the spectrum and
kT (Cs + Cf + Cp) / Cs^2 is added, or the switch's share where that is larger. The amplify
spectrum at the OTA output is divided by the gain of 4, and the hold sample adds kT/C_hold at
the output. Both spectra are weighted by 1 - cos(2 pi f T), the correlated double sampling of a
process seen twice T apart, which keeps white noise at weight 1 on average and removes slow
drift. Each term is an integral over frequency of a stationary spectrum, so the figure is an
estimate for a clocked circuit.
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


def load_spectra(path, names=("onoise_spectrum",)):
    """Frequency and densities in V^2/Hz from a wrdata file of noise spectra (V/sqrt(Hz))."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such spectrum")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or lines[0][:1] != ["frequency"] or lines[0][1:] != list(names):
        raise RecordError(f"{path}: not a record of frequency and {', '.join(names)}")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names) + 1:
        raise RecordError(f"{path}: rows of unequal length")
    return table[:, 0], {name: table[:, index + 1] ** 2 for index, name in enumerate(names)}


def load_spectrum(path):
    """Frequency and density in V^2/Hz of a record of onoise_spectrum alone."""
    frequency, densities = load_spectra(path)
    return frequency, densities["onoise_spectrum"]


def capacitance(current, frequency):
    """Capacitance in F from the complex ac current through a 1 V ac source at frequency."""
    if frequency <= 0:
        raise RecordError("the frequency must be positive")
    value = abs(complex(current).imag) / (2 * math.pi * frequency)
    if not value > 0 or not math.isfinite(value):
        raise RecordError(f"no capacitance in a current of {current}")
    return value


def reset_weights(cs, cf, cp):
    """Weights of (sum - col), (sum - amp) and sum in the reset sample, referred to the column."""
    if cs <= 0 or cf <= 0 or cp < 0:
        raise RecordError("the reset weights need positive Cs and Cf and a Cp of zero or more")
    return 1.0, cf / cs, cp / cs


def reset_sample(summing, column, output, cs, cf, cp):
    """The reset sample at the column for node voltages of the summing node, column and OTA output."""
    weight_column, weight_output, weight_summing = reset_weights(cs, cf, cp)
    return weight_column * (summing - column) + weight_output * (summing - output) + weight_summing * summing


def reset_ktc(cs, cf, cp, kelvin):
    """kT/C of the reset sample at the column in V^2: the charge kT (Cs + Cf + Cp) over Cs^2."""
    reset_weights(cs, cf, cp)
    if kelvin <= 0:
        raise RecordError("kT/C needs a positive temperature")
    return BOLTZMANN * kelvin * (cs + cf + cp) / cs**2


def ktc(capacitance, kelvin):
    """kT/C noise power in V^2."""
    if capacitance <= 0 or kelvin <= 0:
        raise RecordError("kT/C needs a positive capacitance and temperature")
    return BOLTZMANN * kelvin / capacitance


def per_sample(autozero_power, reset_power, amplify_power, hold_capacitance, kelvin):
    """Input-referred noise per CDS sample in V rms, with its terms in V rms."""
    if min(autozero_power, reset_power, amplify_power) < 0:
        raise RecordError("a noise power is negative")
    terms = {
        "autozero": autozero_power,
        "reset": reset_power,
        "amplify": amplify_power / GAIN**2,
        "hold": ktc(hold_capacitance, kelvin) / GAIN**2,
    }
    total = math.sqrt(sum(terms.values()))
    return total, {name: math.sqrt(power) for name, power in terms.items()}
