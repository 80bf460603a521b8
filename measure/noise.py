"""Noise per CDS sample, referred to the column line, from .noise spectra and kT/C.

When S_az opens, the summing node keeps the charge Cs (sum - col) + Cf (sum - amp) + Cp sum,
so the reset sample seen at the column is (sum - col) + (Cf/Cs)(sum - amp) + (Cp/Cs) sum. A
switched feedback section holds its share of Cf between its own plates, so its term takes those
plates in place of sum and amp. The auto-zero spectrum of that expression carries the OTA noise
sampled by the loop and the column's noise. Each sample's kT/C is counted once: the own share of
the switch that opens (S_az and its dummy for the reset sample, S_hold for the hold sample) is
taken out of its spectrum and kT/C of the node is added, or the switch's share where that is
larger. The amplify spectrum at the held output and the hold kT/C are divided by the stage gain
of the run (4, 8 or 16). Both spectra are weighted by 1 - cos(2 pi f T), the correlated double
sampling of a process seen twice T apart, which keeps white noise at weight 1 on average and
removes slow drift. Each term is an integral over frequency of a stationary spectrum, so the
figure is an estimate for a clocked circuit.
"""
import math
from collections import Counter
from pathlib import Path

import numpy as np

from records import RecordError

BOLTZMANN = 1.380649e-23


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


def weighted_power(frequency, density, interval):
    """Power (V^2) of a one-sided density weighted by 1 - cos(2 pi f interval), the density linear between points.

    The weight swings once every 1/interval, far faster than a .noise grid of 20 points a decade
    resolves above 1/interval, so each interval is integrated in closed form. Only where the
    weight is still a smooth parabola (2 pi f interval of 1 or less) is the trapezoid used.
    """
    integrate(frequency, density)
    if interval <= 0:
        raise RecordError("the sample interval must be positive")
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    k = 2 * np.pi * interval
    low, high = frequency[:-1], frequency[1:]
    start, stop = density[:-1], density[1:]
    width = high - low
    slope = (stop - start) / width
    cosine = ((stop * np.sin(k * high) - start * np.sin(k * low)) / k
              + slope * (np.cos(k * high) - np.cos(k * low)) / k**2)
    closed = width * (start + stop) / 2 - cosine
    smooth = width * (start * (1 - np.cos(k * low)) + stop * (1 - np.cos(k * high))) / 2
    return float(np.sum(np.where(k * high <= 1, smooth, closed)))


def load_raw(path):
    """Frequency and densities in V^2/Hz of every vector in an ngspice binary rawfile of noise spectra."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such rawfile")
    data = path.read_bytes()
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise RecordError(f"{path}: not a binary rawfile")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise RecordError(f"{path}: no variable or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise RecordError(f"{path}: flags {fields.get('Flags', '').strip()!r}, real spectra expected")
    names = [line.split("\t")[2] if line.count("\t") >= 3 else "" for line in lines[start:start + count]]
    if len(names) != count or "" in names or names[0] != "frequency":
        raise RecordError(f"{path}: garbled variable list")

    # PSP lists its flicker source twice under one name, harmless unless a whole share repeats
    repeated = {name for name, times in Counter(names).items() if times > 1}
    if repeated & (set(device_totals(names)) | {"frequency", "onoise_spectrum"}):
        raise RecordError(f"{path}: a spectrum is listed twice: {', '.join(sorted(repeated))}")
    if len(body) < 8 * count * points or points < 2:
        raise RecordError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise RecordError(f"{path}: values that are not finite")
    return table[:, 0].copy(), {name: table[:, index] ** 2 for index, name in enumerate(names) if index}


def device_totals(names):
    """Names of the per-device output spectra, leaving out each device's own noise sources.

    ngspice names a device's whole share onoise_<device> and each of its sources
    onoise_<device>_<source>.
    """
    devices = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    return sorted(name for name in devices
                  if not any(name[:index] in devices for index, letter in enumerate(name) if letter == "_"))


def by_source(densities, source_of, tolerance=1e-6):
    """{source: density} summed over the devices that source_of maps to it.

    The per-device shares must add up to onoise_spectrum at every frequency, or a device has been
    missed or counted twice.
    """
    if "onoise_spectrum" not in densities:
        raise RecordError("no onoise_spectrum among the spectra")
    total = densities["onoise_spectrum"]
    sources = {}
    for name in device_totals(densities):
        source = source_of(name)
        sources[source] = sources.get(source, 0) + densities[name]
    if not sources:
        raise RecordError("no per-device spectra")
    summed = sum(sources.values())
    if np.any(np.abs(summed - total) > tolerance * np.maximum(total, np.max(total) * 1e-12)):
        worst = float(np.max(np.abs(summed / np.maximum(total, 1e-300) - 1)))
        raise RecordError(f"the per-device spectra miss the whole output by up to {100 * worst:.3g}%")
    return sources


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


def section_weights(output_weight, units):
    """{section: weight} of each feedback section in the reset sample, the weight Cf/Cs shared by unit count.

    The series switch of a section moves charge between the summing node and the section's inner
    plate, which leaves the charge of the whole node unchanged. Weighing every section on sum - amp
    would count that switch's noise as frozen, so each section is weighed on its own plates.
    """
    if not output_weight > 0:
        raise RecordError("the section weights need a positive Cf/Cs")
    if not units or any(not count > 0 for count in units.values()):
        raise RecordError(f"feedback sections of no units: {units!r}")
    total = sum(units.values())
    return {section: output_weight * count / total for section, count in units.items()}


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


def stage_gain(gain):
    """The stage gain as a float; anything but a finite number of 1 or more fails."""
    try:
        value = float(gain)
    except (TypeError, ValueError):
        raise RecordError(f"no stage gain in {gain!r}") from None
    if not math.isfinite(value) or value < 1:
        raise RecordError(f"a stage gain of {gain!r}")
    return value


def per_sample(autozero_power, reset_power, amplify_power, hold_capacitance, kelvin, gain, hold_switch_power=0.0):
    """Input-referred noise per CDS sample in V rms, with its terms in V rms.

    The amplify sample's powers at the held output are divided by the square of the stage gain. The
    hold sample takes kT/C_hold, or the hold switch's own share at the output where that is larger.
    """
    gain = stage_gain(gain)
    if min(autozero_power, reset_power, amplify_power, hold_switch_power) < 0:
        raise RecordError("a noise power is negative")
    terms = {
        "autozero": autozero_power,
        "reset": reset_power,
        "amplify": amplify_power / gain**2,
        "hold": max(ktc(hold_capacitance, kelvin), hold_switch_power) / gain**2,
    }
    total = math.sqrt(sum(terms.values()))
    return total, {name: math.sqrt(power) for name, power in terms.items()}


def split_shared(whole, first, second):
    """A power shared by two correlated paths, split in proportion to each path's power alone."""
    if min(whole, first, second) < 0:
        raise RecordError("a noise power is negative")
    if whole == 0:
        return 0.0, 0.0
    if first + second <= 0:
        raise RecordError("a shared power with no path of its own")
    return whole * first / (first + second), whole * second / (first + second)


# blocks of the per-device spectra, with the bias already split between its two paths
BLOCKS = ("column", "bias_column", "bias_ota", "ota", "reference", "reset_switch", "hold_switch", "section_switch",
          "other")


def referred(shares, block, gain):
    """Power of a block over both samples, referred to the column, the amplify sample divided by the gain squared."""
    return shares["autozero"].get(block, 0.0) + shares["amplify"].get(block, 0.0) / stage_gain(gain)**2


def source_terms(shares, reset_power, hold_power, gain):
    """Input-referred power (V^2) of each source from {"autozero": {block: power}, "amplify": {...}}.

    The switch that opens at a sample is counted by that sample's kT/C term, so its share in that
    sample's spectrum is left out, and its share in the other sample counts with the switches. The
    feedback sections' switches never open within a frame, so both samples of theirs count there.
    """
    gain = stage_gain(gain)
    if set(shares) != {"autozero", "amplify"}:
        raise RecordError("the terms by source need the autozero and amplify spectra")
    unknown = (set(shares["autozero"]) | set(shares["amplify"])) - set(BLOCKS)
    if unknown:
        raise RecordError(f"blocks with no source term: {', '.join(sorted(unknown))}")
    if min([reset_power, hold_power] + [value for sample in shares.values() for value in sample.values()]) < 0:
        raise RecordError("a noise power is negative")
    sample_switches = shares["autozero"].get("hold_switch", 0.0) + shares["amplify"].get("reset_switch", 0.0) / gain**2
    return {
        "column": referred(shares, "column", gain) + referred(shares, "bias_column", gain),
        "ota": referred(shares, "ota", gain),
        "ota_bias": referred(shares, "bias_ota", gain),
        "reference": referred(shares, "reference", gain),
        "switch": sample_switches + referred(shares, "section_switch", gain),
        "other": referred(shares, "other", gain),
        "reset": reset_power,
        "hold": hold_power,
    }


def split_error(terms, total):
    """Power sum of the terms over the square of the total, less one."""
    if not total > 0:
        raise RecordError("the total noise must be positive")
    return sum(terms.values()) / total**2 - 1
