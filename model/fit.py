"""Model parameters fitted from the records of the block runs."""
import math
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial

from held import InverseTransfer, ModelError

# ranges of the fits
TRANSFER_LOW, TRANSFER_HIGH, TRANSFER_DEGREE = 0.65, 2.35, 14
# 20 uV at the input moves the modelled output by about 0.1 mV, through 1/beta
TRANSFER_RESIDUAL = 20e-6
SERVO_LIMIT = 9e-3
GM_SPAN = 5e-3
SATURATED = 0.02
SINK_LOW, SINK_HIGH, SINK_CENTRE, SINK_DEGREE = 0.4, 1.4, 0.9, 3
HOLD_CENTRE, HOLD_DEGREE = 1.5, 2
OTA_NOISE_BAND = (1e3, 3e7)
COLUMN_FLAT_BAND = (1e3, 3e5)
SETTLED = 0.01


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than two rows")
    header = lines[0]
    if header[1:] != list(columns):
        raise ModelError(f"{path}: columns {' '.join(header[1:])}, expected {' '.join(columns)}")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise ModelError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: values that are not finite")
    return {name: table[:, index] for index, name in enumerate(["scale"] + list(columns))}


def read_sweep(folder, name, columns):
    """The down and up halves of a sweep joined in order of the swept source."""
    down = read_table(Path(folder) / f"{name}_down.txt", columns)
    up = read_table(Path(folder) / f"{name}_up.txt", columns)
    joined = {key: np.concatenate((down[key][::-1], up[key][1:])) for key in down}
    if not math.isclose(down["scale"][0], up["scale"][0], abs_tol=1e-12) or np.any(np.diff(joined["scale"]) <= 0):
        raise ModelError(f"{name}: the two halves do not meet at the seed")
    return joined


# OTA

def inverse_transfer(sweep):
    vout, vid = sweep["vout"], sweep["vid"]
    if np.any(np.abs(vid) > SERVO_LIMIT):
        raise ModelError("the open-loop servo reached its limit, the OTA did not follow")
    inverse = InverseTransfer.fit(vout, vid, TRANSFER_LOW, TRANSFER_HIGH, TRANSFER_DEGREE)
    inside = (vout >= TRANSFER_LOW) & (vout <= TRANSFER_HIGH)
    residual = float(np.max(np.abs(inverse(vout[inside]) - vid[inside])))
    if residual > TRANSFER_RESIDUAL:
        raise ModelError(f"the inverse transfer fits within {1e6 * residual:.2f} uV, "
                         f"worse than {1e6 * TRANSFER_RESIDUAL:g} uV")
    return inverse


def drive(sweep):
    """Transconductance at zero input and the output currents of the fully switched pair, in S and A."""
    vdrive, iout = sweep["vdrive"], sweep["iout"]
    small = np.abs(vdrive) <= GM_SPAN
    if np.count_nonzero(small) < 3:
        raise ModelError("too few drive points near zero for the transconductance")
    gm = float(np.polyfit(vdrive[small], iout[small], 1)[0])
    rise, fall = float(iout[-1]), float(-iout[0])
    for name, end, inner in (("rising", iout[-1], np.interp(0.8 * vdrive[-1], vdrive, iout)),
                             ("falling", iout[0], np.interp(0.8 * vdrive[0], vdrive, iout))):
        if abs(end - inner) > SATURATED * abs(end):
            raise ModelError(f"the {name} output current is still moving at the end of the drive sweep")
    if gm <= 0 or rise <= 0 or fall <= 0:
        raise ModelError(f"drive gives gm {gm:.3g} S and currents {rise:.3g}, {fall:.3g} A, not all positive")
    return gm, rise, fall


def sink(sweep):
    """Sink current as a polynomial of the column voltage about SINK_CENTRE, in A."""
    level, current = sweep["vcolumn"], sweep["isink"]
    inside = (level >= SINK_LOW) & (level <= SINK_HIGH)
    if np.count_nonzero(inside) < 10:
        raise ModelError("too few sink points in the column range")
    coefficients = polynomial.polyfit(level[inside] - SINK_CENTRE, current[inside], SINK_DEGREE)
    if not coefficients[0] > 0:
        raise ModelError("the sink draws no current")
    return coefficients


# capacitances

def capacitances(figures, coupling, frequency):
    """Cs, Cf, Cp, OTA output, amp and vout capacitances in F from the probes' imaginary currents.

    Cf takes the coupling from the OTA's inverting input to its output as well, which the held
    stage leaves out, because it acts in the loop exactly as Cf does.
    """
    names = ("sum_total", "sum_col", "sum_amp", "amp_total", "vout_total", "ota_out_total")
    missing = [name for name in names if f"{name}_imag" not in figures]
    if missing:
        raise ModelError(f"the sweep run printed no {', '.join(missing)}")
    value = {name: abs(figures[f"{name}_imag"]) / (2 * math.pi * frequency) for name in names}
    cs, direct = value["sum_col"], value["sum_amp"]
    cf = direct + coupling
    cp = value["sum_total"] - cs - cf
    amp = value["amp_total"] - direct
    if min(cs, direct, value["vout_total"], value["ota_out_total"]) <= 0 or cp < 0 or amp < 0:
        raise ModelError("a probe gives a capacitance of zero or less")
    return dict(cs=cs, cf=cf, cp=cp, c_amp=amp, c_hold=value["vout_total"], c_ota=value["ota_out_total"])


def coupling(netlist, cell, first, second):
    """Sum of the capacitors between two ports inside a cell of a netlist, in F."""
    total, inside, found = 0.0, False, False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            inside = words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(words) >= 4 and {words[1], words[2]} == {first, second}:
            try:
                total += float(words[3])
            except ValueError:
                raise ModelError(f"capacitor value {words[3]!r} in {cell} is not a number") from None
    if not found:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    return total


# noise

def white_and_corner(frequency, density, band):
    """White density and 1/f corner, fitted to density = white (1 + corner/f) in band with relative weights."""
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 5:
        raise ModelError("too few noise points in the fit band")
    f, s = frequency[inside], density[inside]
    matrix = np.column_stack((np.ones_like(f), 1 / f)) / s[:, None]
    white, flicker = np.linalg.lstsq(matrix, np.ones_like(f), rcond=None)[0]
    if not white > 0 or flicker < 0:
        raise ModelError("the noise spectrum does not fit a white floor with a 1/f rise")
    return float(white), float(flicker / white)


def ota_noise(frequency, density):
    return white_and_corner(frequency, density, OTA_NOISE_BAND)


def column_noise(frequency, density):
    """White density, 1/f corner and pole of the column's noise.

    The column's spectrum peaks near 2 MHz and falls faster than one pole, so the pole is the one
    whose noise bandwidth, pi/2 times the pole, equals the spectrum's own over the whole .noise run.
    """
    white, corner = white_and_corner(frequency, density, COLUMN_FLAT_BAND)
    ratio = density / (white * (1 + corner / frequency))
    bandwidth = float(np.sum((ratio[1:] + ratio[:-1]) * np.diff(frequency)) / 2)
    return white, corner, 2 * bandwidth / math.pi


# switching record

def at(record, name, when):
    time = record["time"]
    if when < time[0] or when > time[-1]:
        raise ModelError(f"{when:.4g} s lies outside the record")
    return float(np.interp(when, time, record[name]))


def crossing(time, value, level, rising, after):
    above = value > level
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    times = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    times = times[times > after]
    if len(times) == 0:
        raise ModelError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} after {after:.4g} s")
    return float(times[0])


def wake(record, currents, settle_window):
    """Times from the pd release to bias_ok and to every reader current within 1% for good, in s."""
    time = record["time"]
    release = crossing(time, record["pd"], 0.5 * float(np.max(record["pd"])), rising=False, after=0)
    bias_ok = crossing(time, record["ok"], 0.5 * float(np.max(record["ok"])), rising=True, after=release)
    start, stop = settle_window
    window = (time >= release) & (time <= stop)
    span = (time >= start) & (time <= stop)
    settled = 0.0
    for name in currents:
        final = float(np.mean(record[name][span]))
        if final <= 0:
            raise ModelError(f"{name} is not positive at the end of the wake window")
        outside = np.nonzero(np.abs(record[name][window] - final) > SETTLED * final)[0]
        if len(outside) and time[window][outside[-1]] >= start:
            raise ModelError(f"{name} is not within 1% by {start:.4g} s")
        if len(outside):
            settled = max(settled, float(time[window][outside[-1] + 1]) - release)
    return bias_ok - release, settled


def summing_charge(record, when, cs, cf, cp):
    """Charge on the summing node, Cs (sum - col) + Cf (sum - amp) + Cp sum."""
    summing = at(record, "sum", when)
    return cs * (summing - at(record, "col", when)) + cf * (summing - at(record, "amp", when)) + cp * summing


def injection_az(record, before, after, cs, cf, cp):
    """Charge that S_az and its dummy leave on the summing node, in C."""
    return summing_charge(record, after, cs, cf, cp) - summing_charge(record, before, cs, cf, cp)


def injection_hold(record, opens, before, after, c_hold):
    """Held levels and the charge S_hold leaves on C_hold at each, and its polynomial about HOLD_CENTRE."""
    levels, charges = [], []
    for when in opens:
        level = at(record, "vout", when - before)
        levels.append(level)
        charges.append(c_hold * (at(record, "vout", when + after) - level))
    levels = np.array(levels)
    if levels.max() - levels.min() < 1.0:
        raise ModelError(f"the hold levels span {levels.max() - levels.min():.3f} V, too little for a fit")
    return levels, np.array(charges), polynomial.polyfit(levels - HOLD_CENTRE, charges, HOLD_DEGREE)
