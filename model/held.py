"""Python model of the held output, one function a term: vout = vref + vos + q_az/Cf + (Cs/Cf)(V_reset - V_signal)."""
import math

import numpy as np
from numpy.polynomial import chebyshev, polynomial

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    """A parameter is missing or outside the range the model was fitted over."""


# OTA

class InverseTransfer:
    """Input difference vid = v(inp) - v(inn) that holds the OTA output at vout, a Chebyshev series."""

    def __init__(self, coefficients, low, high):
        if not high > low or len(coefficients) < 2:
            raise ModelError("an inverse transfer needs a range and two coefficients or more")
        self.coefficients = np.asarray(coefficients, float)
        self.low, self.high = float(low), float(high)

    def __call__(self, vout):
        vout = np.asarray(vout, float)
        if np.any(vout < self.low) or np.any(vout > self.high):
            raise ModelError(f"output {vout} V outside the fitted {self.low} to {self.high} V")
        return chebyshev.chebval((2 * vout - self.low - self.high) / (self.high - self.low), self.coefficients)

    def slope(self, vout):
        derivative = chebyshev.chebder(self.coefficients)
        x = (2 * np.asarray(vout, float) - self.low - self.high) / (self.high - self.low)
        return chebyshev.chebval(x, derivative) * 2 / (self.high - self.low)

    @classmethod
    def fit(cls, vout, vid, low, high, degree):
        vout, vid = np.asarray(vout, float), np.asarray(vid, float)
        if vout.min() > low or vout.max() < high:
            raise ModelError(f"the sweep covers {vout.min():.3f} to {vout.max():.3f} V, short of {low} to {high} V")
        inside = (vout >= low) & (vout <= high)
        if np.count_nonzero(inside) < 2 * (degree + 1):
            raise ModelError(f"{np.count_nonzero(inside)} sweep points in {low} to {high} V, too few to fit")
        x = (2 * vout[inside] - low - high) / (high - low)
        return cls(chebyshev.chebfit(x, vid[inside], degree), low, high)


def large_signal_gain(inverse, start, stop):
    """Output span over the input change that moves the output across it."""
    change = float(inverse(stop) - inverse(start))
    if change <= 0:
        raise ModelError(f"the input does not rise from {start} to {stop} V")
    return (stop - start) / change


def feedback_factor(cs, cf, cp):
    if cs <= 0 or cf <= 0 or cp < 0:
        raise ModelError("the feedback factor needs positive Cs and Cf and a Cp of zero or more")
    return cf / (cs + cf + cp)


def offset(inverse, vref):
    """OTA output in auto-zero minus vref: the offset vos, which appears once at the output."""
    output = vref
    for _ in range(50):
        step = (vref - float(inverse(output)) - output) / (1 + float(inverse.slope(output)))
        output += step
        if abs(step) < 1e-12:
            return output - vref
    raise ModelError("the auto-zero output does not converge")


def gain_error(inverse, start, ideal, beta):
    """Final output minus its value at infinite gain, on a move from start towards ideal.

    The summing node follows vref - vid(vout), so the output settles where
    vout = ideal - (vid(vout) - vid(start)) / beta.
    """
    if not 0 < beta <= 1:
        raise ModelError(f"feedback factor {beta} outside 0 to 1")
    output = ideal
    for _ in range(50):
        residual = output - ideal + (float(inverse(output)) - float(inverse(start))) / beta
        step = residual / (1 + float(inverse.slope(output)) / beta)
        output -= step
        if abs(step) < 1e-12:
            return output - ideal
    raise ModelError("the amplify output does not converge")


def loop_load(c_ota, c_amp, c_vout, cs, cf, cp):
    """Load on the OTA in amplify with S_hold closed: its output, amp, vout and Cf in series with the summing node."""
    return c_ota + c_amp + c_vout + cf * (cs + cp) / (cs + cf + cp)


def autozero_load(c_ota, c_amp, c_vout, cs, cp):
    """Load on the OTA in auto-zero with S_hold closed: the summing node hangs on amp through S_az."""
    return c_ota + c_amp + c_vout + cs + cp


def unity_gain_frequency(gm, beta, load):
    return beta * gm / (2 * math.pi * load)


def settling(step, time, ugf, slew_rate):
    """Error left at time on an output step: slewing at slew_rate, then one pole at ugf."""
    if ugf <= 0 or slew_rate <= 0 or time < 0:
        raise ModelError("settling needs a positive unity-gain frequency and slew rate")
    tau = 1 / (2 * math.pi * ugf)
    linear = slew_rate * tau
    size = abs(step)
    if size <= linear:
        return step * math.exp(-time / tau)
    slewing = (size - linear) / slew_rate
    if time <= slewing:
        return math.copysign(size - slew_rate * time, step)
    return math.copysign(linear * math.exp(-(time - slewing) / tau), step)


# switches

def injection_az(q_az, cf):
    """Output shift from the charge S_az and its dummy leave on the summing node."""
    return -q_az / cf


def injection_hold(coefficients, level, c_hold, centre=1.5):
    """Output shift from the charge S_hold leaves on C_hold, a polynomial in the held level."""
    return float(polynomial.polyval(level - centre, coefficients)) / c_hold


# column

def column_levels(source, resistance, sink, centre):
    """Column voltage for a bench source behind resistance, with the sink current a polynomial of it."""
    level = source
    for _ in range(100):
        current = polynomial.polyval(level - centre, sink)
        conductance = polynomial.polyval(level - centre, polynomial.polyder(sink))
        step = (level - source + resistance * current) / (1 + resistance * conductance)
        level -= step
        if abs(step) < 1e-12:
            return float(level)
    raise ModelError("the column level does not converge")


def column_step(dark, step, resistance, sink, centre):
    """Reset level minus signal level at the column, for a bench step behind resistance."""
    return column_levels(dark, resistance, sink, centre) - column_levels(dark - step, resistance, sink, centre)


# noise

def ktc_reset(cs, cf, cp, kelvin):
    """kT/C of the reset sample at the column: the charge kT (Cs + Cf + Cp) over Cs, in V rms."""
    if kelvin <= 0:
        raise ModelError("kT/C needs a positive temperature")
    feedback_factor(cs, cf, cp)
    return math.sqrt(BOLTZMANN * kelvin * (cs + cf + cp)) / cs


def ktc_hold(c_hold, kelvin, gain):
    """kT/C of the hold sample, referred to the column by the stage gain, in V rms."""
    if c_hold <= 0 or kelvin <= 0 or gain <= 0:
        raise ModelError("kT/C needs a positive capacitance, temperature and gain")
    return math.sqrt(BOLTZMANN * kelvin / c_hold) / gain


def spectrum(frequency, white, corner, pole=None):
    """One-sided density in V^2/Hz: white with a 1/f corner, through one pole if given."""
    frequency = np.asarray(frequency, float)
    density = white * (1 + corner / frequency)
    if pole is not None:
        density = density / (1 + (frequency / pole) ** 2)
    return density


def sampled(density, interval):
    """Power of one sample of a process that the other sample of the pair, interval later, sees again.

    The weight 1 - cos(2 pi f T) is half the power of the difference of the two samples, so slow
    noise cancels and white noise keeps its whole power. Above 50/T the weight is taken at its mean
    of 1, and the grid below that is fine enough for the cosine.
    """
    if interval <= 0:
        raise ModelError("the sample interval must be positive")
    low = np.logspace(0, math.log10(0.01 / interval), 400)
    middle = np.linspace(0.01 / interval, 50 / interval, 40001)[1:]
    high = np.logspace(math.log10(50 / interval), 12, 2000)[1:]
    power = 0.0
    for frequency, weighted in ((np.concatenate((low, middle)), True), (high, False)):
        values = density(frequency)
        if weighted:
            values = values * (1 - np.cos(2 * np.pi * frequency * interval))
        power += float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2)
    return power


def noise_column(white, corner, pole, bandwidth, interval):
    """Noise of the follower, the line and the sink with its bias line, at the column, in V rms.

    The reset sample takes the column as it is, and the signal sample takes it through the amplify
    loop's bandwidth.
    """
    def density(frequency):
        return spectrum(frequency, white, corner, pole) * (1 + 1 / (1 + (frequency / bandwidth) ** 2))
    return math.sqrt(sampled(density, interval))


def noise_autozero(white, corner, bandwidth, cs, cp, interval, column=None):
    """OTA noise frozen on the summing node by the reset sample, at the column, in V rms.

    The sample keeps (Cs + Cp) times the summing node's noise, which follows the OTA's input noise
    up to the auto-zero loop's bandwidth. With column = (conductance, capacitance, load), the column
    node is no quiet node: above the corner of its conductance against Cs plus its capacitance it
    follows the summing node through Cs, which takes that part out of the sample, and Cs then loads
    the loop in series with the column. The load is the one that set the bandwidth with Cs to ground.
    """
    weight = (cs + cp) / cs
    if column is None:
        return weight * math.sqrt(sampled(lambda f: spectrum(f, white, corner, bandwidth), interval))
    conductance, capacitance, load = column
    if conductance < 0 or capacitance < 0 or not load > cs:
        raise ModelError("the column needs a conductance and capacitance of zero or more and a load above Cs")
    gm = 2 * math.pi * bandwidth * load

    def density(frequency):
        s = 2j * np.pi * frequency
        node = conductance + s * capacitance
        series = s * cs * node / (s * cs + node)
        summing = gm / (gm + s * (load - cs) + series)
        sample = summing * (weight - s * cs / (node + s * cs))
        return spectrum(frequency, white, corner) * np.abs(sample) ** 2
    return math.sqrt(sampled(density, interval))


def noise_amplify(white, corner, bandwidth, cs, cf, cp, interval):
    """OTA noise at the output in amplify, gain 1/beta up to the loop's bandwidth, at the column, in V rms."""
    weight = (cs + cf + cp) / cs
    return weight * math.sqrt(sampled(lambda f: spectrum(f, white, corner, bandwidth), interval))


def total_noise(terms):
    return math.sqrt(sum(value**2 for value in terms.values()))


# wake-up

def ready_time(bias_ok, period, phase, release_edges=2, count=16):
    """Ready after the release, with the first clock edge phase after it.

    The pd release takes release_edges edges. Ready rises on the count-th edge counting from the
    first edge after those that samples bias_ok high.
    """
    if not 0 < phase <= period:
        raise ModelError(f"clock phase {phase} outside (0, {period}]")
    edge = release_edges
    while phase + edge * period < bias_ok:
        edge += 1
    return phase + (edge + count - 1) * period


def wake_time(bias_ok, settled, period, steps=1000):
    """Worst ready time over the clock phase, or the bias currents' settling if that is later.

    The worst phase puts an edge just before bias_ok, so the scan includes the phase that brings
    an edge to bias_ok itself minus a picosecond.
    """
    if bias_ok < 0 or settled < 0 or period <= 0:
        raise ModelError("wake-up times must not be negative")
    phases = list(np.linspace(period / steps, period, steps))
    late = (bias_ok - 1e-12) % period
    if late > 0:
        phases.append(late)
    return max(max(ready_time(bias_ok, period, phase) for phase in phases), settled)


# held output

def held_output(parameters, step, vref, amplify_time):
    """Held output and its terms for a column step at the stage's input."""
    p = parameters
    inverse = p["inverse"]
    beta = feedback_factor(p["cs"], p["cf"], p["cp"])
    terms = {"offset": offset(inverse, vref)}
    autozero = vref + terms["offset"]
    terms["injection_az"] = injection_az(p["q_az"], p["cf"])
    terms["signal"] = p["cs"] / p["cf"] * step
    ideal = autozero + terms["injection_az"] + terms["signal"]
    terms["gain_error"] = gain_error(inverse, autozero, ideal, beta)
    final = ideal + terms["gain_error"]
    load = loop_load(p["c_ota"], p["c_amp"], p["c_hold"], p["cs"], p["cf"], p["cp"])
    slew_rate = (p["slew_rise"] if final > autozero else p["slew_fall"]) / load
    terms["settling"] = -settling(final - autozero, amplify_time, unity_gain_frequency(p["gm"], beta, load),
                                  slew_rate)
    level = final + terms["settling"]
    terms["injection_hold"] = injection_hold(p["q_hold"], level, p["c_hold"])
    return level + terms["injection_hold"], terms
