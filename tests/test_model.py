import math

import numpy as np
import pytest

import held
from held import InverseTransfer, ModelError

TAU_UGF = 1 / (2 * math.pi * 10e-9)


def transfer(gain, offset=0.0, bow=0.0):
    """Inverse transfer of an OTA with a constant gain, an input offset and an optional bow."""
    vout = np.linspace(0.6, 2.4, 181)
    return InverseTransfer.fit(vout, (vout - 1.5) / gain + offset + bow * (vout - 0.6) ** 2, 0.6, 2.4, 4)


def stage(**changes):
    """Parameters of a stage with Cs 1 pF, Cf 250 fF, Cp 150 fF and an OTA of very high gain."""
    p = dict(inverse=transfer(1e9), cs=1e-12, cf=0.25e-12, cp=0.15e-12, c_ota=40e-15, c_amp=20e-15,
             c_hold=1.1e-12, q_az=0.0, q_hold=np.zeros(3), gm=300e-6, slew_rise=40e-6, slew_fall=40e-6)
    p.update(changes)
    return p


# gain

@pytest.mark.parametrize("gain, beta", [(1000, 0.2), (3000, 0.19), (500, 0.5)])
def test_gain_error_of_a_constant_gain_is_one_over_one_plus_a_beta(gain, beta):
    error = held.gain_error(transfer(gain), 0.7, 2.3, beta)
    assert error == pytest.approx(-1.6 / (1 + gain * beta), rel=1e-6)


def test_gain_error_of_a_falling_step_is_positive():
    assert held.gain_error(transfer(1000), 2.3, 0.7, 0.2) == pytest.approx(1.6 / 201, rel=1e-6)


def test_gain_error_follows_the_curve():
    inverse = transfer(2000, bow=2e-4)
    error = held.gain_error(inverse, 0.7, 2.3, 0.2)
    final = 2.3 + error
    assert final == pytest.approx(2.3 - (float(inverse(final)) - float(inverse(0.7))) / 0.2, abs=1e-9)
    assert error < held.gain_error(transfer(2000), 0.7, 2.3, 0.2)


def test_large_signal_gain():
    assert held.large_signal_gain(transfer(3000), 0.7, 2.3) == pytest.approx(3000, rel=1e-6)
    with pytest.raises(ModelError):
        held.large_signal_gain(transfer(-3000), 0.7, 2.3)


@pytest.mark.parametrize("offset", [-0.4e-3, 0.3e-3])
def test_offset_of_the_autozero_loop(offset):
    gain = 5000
    expected = (0.7 + 1.5 / gain - offset) / (1 + 1 / gain) - 0.7
    assert held.offset(transfer(gain, offset), 0.7) == pytest.approx(expected, abs=1e-9)
    assert held.offset(transfer(1e9, offset), 0.7) == pytest.approx(-offset, abs=1e-8)


def test_transfer_outside_its_range_fails():
    with pytest.raises(ModelError):
        transfer(1000)(2.5)
    with pytest.raises(ModelError):
        InverseTransfer.fit(np.linspace(0.6, 1.0, 10), np.zeros(10), 0.6, 2.4, 4)


def test_feedback_factor():
    assert held.feedback_factor(1e-12, 0.25e-12, 0.2e-12) == pytest.approx(0.25 / 1.45)
    with pytest.raises(ModelError):
        held.feedback_factor(1e-12, 0, 0.2e-12)
    with pytest.raises(ModelError):
        held.feedback_factor(1e-12, 0.25e-12, -1e-15)


# settling: 10 V/us and a 10 ns pole leave the linear region at 0.1 V, 150 ns into a 1.6 V step

def test_slew_then_one_pole():
    assert held.settling(1.6, 100e-9, TAU_UGF, 1e7) == pytest.approx(0.6)
    assert held.settling(1.6, 200e-9, TAU_UGF, 1e7) == pytest.approx(0.1 * math.exp(-5))
    assert held.settling(-1.6, 200e-9, TAU_UGF, 1e7) == pytest.approx(-0.1 * math.exp(-5))
    assert held.settling(1.6, 200e-9, TAU_UGF, 2e7) == pytest.approx(0.2 * math.exp(-13))


def test_small_step_settles_on_one_pole():
    assert held.settling(0.05, 30e-9, TAU_UGF, 1e7) == pytest.approx(0.05 * math.exp(-3))


def test_settling_needs_a_loop():
    with pytest.raises(ModelError):
        held.settling(1.6, 1e-7, 0, 1e7)


# switches

@pytest.mark.parametrize("charge, shift", [(0.25e-15, -1e-3), (-0.5e-15, 2e-3)])
def test_injection_az_is_minus_q_over_cf(charge, shift):
    assert held.injection_az(charge, 0.25e-12) == pytest.approx(shift)


def test_injection_hold_follows_the_level():
    coefficients = [1e-15, 2e-15, 0.5e-15]
    assert held.injection_hold(coefficients, 2.0, 1e-12) == pytest.approx(2.125e-3)
    assert held.injection_hold(coefficients, 1.0, 1e-12) == pytest.approx(0.125e-3)
    assert held.injection_hold(coefficients, 1.5, 0.5e-12) == pytest.approx(2e-3)


# column: 8.6 kohm to the bench source, a sink of 15 uA and 1.6 uA/V at 0.9 V

def test_column_level_with_a_linear_sink():
    sink = [15e-6, 1.6e-6]
    level = held.column_levels(1.2, 8.6e3, sink, 0.9)
    assert level == pytest.approx((1.2 - 8.6e3 * (15e-6 - 1.6e-6 * 0.9)) / (1 + 8.6e3 * 1.6e-6))


def test_column_step_is_shortened_by_the_sink():
    step = held.column_step(1.2, 0.4, 8.6e3, [15e-6, 1.6e-6], 0.9)
    assert step == pytest.approx(0.4 / (1 + 8.6e3 * 1.6e-6))
    assert held.column_step(1.2, 0.4, 8.6e3, [15e-6, 0.0], 0.9) == pytest.approx(0.4)


# kT/C

def test_ktc_hold_of_one_picofarad():
    assert held.ktc_hold(1e-12, 300, 1) == pytest.approx(64.4e-6, rel=0.01)
    assert held.ktc_hold(1e-12, 300, 4) == pytest.approx(16.1e-6, rel=0.01)


def test_ktc_reset_counts_the_whole_summing_node():
    assert held.ktc_reset(1e-12, 0.25e-12, 0.15e-12, 398.15) == pytest.approx(87.7e-6, rel=0.005)
    assert held.ktc_reset(2e-12, 0.5e-12, 0.3e-12, 398.15) == pytest.approx(87.7e-6 / math.sqrt(2), rel=0.005)
    with pytest.raises(ModelError):
        held.ktc_reset(1e-12, 0.25e-12, 0.15e-12, 0)


# noise

# white noise through a pole fp keeps (pi/2) fp (1 - exp(-2 pi fp T)) of its density, so slow noise cancels
@pytest.mark.parametrize("pole", [1e3, 1e6, 5e6])
def test_sampled_white_noise_through_a_pole(pole):
    interval, white = 1e-6, 1e-16
    expected = white * math.pi / 2 * pole * (1 - math.exp(-2 * math.pi * pole * interval))
    assert held.sampled(lambda f: held.spectrum(f, white, 0, pole), interval) == pytest.approx(expected, rel=0.01)


def test_noise_terms_carry_their_weights():
    white, corner, bandwidth, interval = 2e-16, 3e5, 7e6, 1e-6
    base = math.sqrt(held.sampled(lambda f: held.spectrum(f, white, corner, bandwidth), interval))
    assert held.noise_autozero(white, corner, bandwidth, 1e-12, 0.1e-12, interval) == pytest.approx(1.1 * base)
    amplify = held.noise_amplify(white, corner, bandwidth, 1e-12, 0.25e-12, 0.1e-12, interval)
    assert amplify == pytest.approx(1.35 * base)


# Cs 1 pF, Cp 0.1 pF, a 2.5 pF load with Cs to ground: a floating column of 1.5 pF follows the
# summing node by Cs/(Cs + Ccol) = 0.4 at every frequency, so the weight drops from 1.1 to 0.7,
# and the load falls to 1.5 pF + 0.6 pF, which widens the pole by 2.5/2.1
def test_a_floating_column_takes_its_share_out_of_the_reset_sample():
    white, bandwidth, interval = 2e-16, 7e6, 1e-6
    floating = held.noise_autozero(white, 0, bandwidth, 1e-12, 0.1e-12, interval, (0.0, 1.5e-12, 2.5e-12))
    pole = bandwidth * 2.5 / 2.1
    expected = 0.7 * math.sqrt(white * math.pi / 2 * pole * (1 - math.exp(-2 * math.pi * pole * interval)))
    assert floating == pytest.approx(expected, rel=0.01)


def test_a_stiff_column_is_a_quiet_node():
    white, corner, bandwidth, interval = 2e-16, 3e5, 7e6, 1e-6
    quiet = held.noise_autozero(white, corner, bandwidth, 1e-12, 0.1e-12, interval)
    stiff = held.noise_autozero(white, corner, bandwidth, 1e-12, 0.1e-12, interval, (1e3, 1.5e-12, 2.5e-12))
    assert stiff == pytest.approx(quiet, rel=1e-3)
    # 8.6 kohm and 1.22 pF, as the model takes the column, leave less than the quiet node
    column = held.noise_autozero(white, corner, bandwidth, 1e-12, 0.1e-12, interval, (1 / 8.6e3, 1.22e-12, 2.5e-12))
    assert 0.5 * quiet < column < quiet


@pytest.mark.parametrize("column", [(-1e-3, 1e-12, 2.5e-12), (1e-3, -1e-12, 2.5e-12), (1e-3, 1e-12, 0.5e-12)])
def test_bad_column_fails(column):
    with pytest.raises(ModelError):
        held.noise_autozero(2e-16, 0, 7e6, 1e-12, 0.1e-12, 1e-6, column)


def test_column_noise_is_seen_by_both_samples():
    white, corner, pole, interval = 4e-15, 1.5e5, 5e6, 1e-6
    one = held.sampled(lambda f: held.spectrum(f, white, corner, pole), interval)
    assert held.noise_column(white, corner, pole, 1e12, interval) == pytest.approx(math.sqrt(2 * one), rel=1e-3)
    narrow = held.noise_column(white, corner, pole, 1e6, interval)
    assert math.sqrt(one) < narrow < math.sqrt(2 * one)


def test_total_noise_is_the_power_sum():
    assert held.total_noise({"a": 3e-6, "b": 4e-6}) == pytest.approx(5e-6)


# wake-up at 20 MHz: the release takes edges 1 and 2, edge 3 samples bias_ok, ready on edge 18

def test_ready_time_at_a_known_phase():
    assert held.ready_time(16e-9, 50e-9, 50e-9) == pytest.approx(900e-9)
    assert held.ready_time(16e-9, 50e-9, 1e-9) == pytest.approx(851e-9)


def test_ready_time_waits_for_a_late_bias_ok():
    assert held.ready_time(160e-9, 50e-9, 50e-9) == pytest.approx(950e-9)
    assert held.ready_time(160e-9, 50e-9, 9e-9) == pytest.approx(959e-9)


def test_wake_time_at_the_worst_phase():
    assert held.wake_time(16e-9, 0.25e-6, 50e-9) == pytest.approx(900e-9)
    assert held.wake_time(160e-9, 0.25e-6, 50e-9) == pytest.approx(960e-9, abs=1e-11)


@pytest.mark.parametrize("settled, expected", [(1.2e-6, 1.2e-6), (0.3e-6, 0.9e-6)])
def test_wake_time_takes_the_later_of_ready_and_the_currents(settled, expected):
    assert held.wake_time(16e-9, settled, 50e-9) == pytest.approx(expected)


def test_phase_outside_the_period_fails():
    with pytest.raises(ModelError):
        held.ready_time(16e-9, 50e-9, 0)
    with pytest.raises(ModelError):
        held.ready_time(16e-9, 50e-9, 60e-9)


# held output

def test_held_output_of_an_ideal_stage_is_vref_plus_four_steps():
    output, terms = held.held_output(stage(), 0.4, 0.7, 900e-9)
    assert output == pytest.approx(2.3, abs=1e-6)
    assert terms["signal"] == pytest.approx(1.6)


def test_held_output_carries_every_term():
    p = stage(inverse=transfer(3000, offset=-0.4e-3), q_az=0.25e-15, q_hold=np.array([1e-15, 0, 0]))
    output, terms = held.held_output(p, 0.4, 0.7, 900e-9)
    assert terms["injection_az"] == pytest.approx(-1e-3)
    assert terms["injection_hold"] == pytest.approx(1e-3 / 1.1)
    assert terms["offset"] == pytest.approx((0.7 + 1.5 / 3000 + 0.4e-3) / (1 + 1 / 3000) - 0.7, abs=1e-9)
    assert terms["gain_error"] == pytest.approx(-1.6 / (1 + 3000 * 0.25 / 1.4), rel=0.01)
    assert output == pytest.approx(0.7 + sum(terms.values()), abs=1e-12)


@pytest.mark.parametrize("rise, fall", [(10e-6, 40e-6), (40e-6, 10e-6)])
def test_held_output_slews_with_the_current_of_its_direction(rise, fall):
    p = stage(slew_rise=rise, slew_fall=fall)
    up = held.held_output(p, 0.4, 0.7, 20e-9)[1]["settling"]
    down = held.held_output(p, -0.4, 2.3, 20e-9)[1]["settling"]
    load = held.loop_load(40e-15, 20e-15, 1.1e-12, 1e-12, 0.25e-12, 0.15e-12)
    assert -up == pytest.approx(1.6 - rise / load * 20e-9, rel=1e-3)
    assert down == pytest.approx(1.6 - fall / load * 20e-9, rel=1e-3)
