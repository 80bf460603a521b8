import math

import numpy as np
import pytest

import noise
from records import RecordError


def single_pole(level, corner):
    frequency = np.logspace(0, 11, 20001)
    return frequency, level / (1 + (frequency / corner) ** 2)


@pytest.mark.parametrize("corner", [1e6, 2e6])
def test_single_pole_integral(corner):
    frequency, density = single_pole(1e-16, corner)
    assert noise.integrate(frequency, density) == pytest.approx(1e-16 * corner * math.pi / 2, rel=0.01)


def test_ktc_of_one_picofarad():
    assert math.sqrt(noise.ktc(1e-12, 300)) == pytest.approx(64.4e-6, rel=0.01)


def test_terms_are_referred_to_the_input():
    total, terms = noise.per_sample(autozero_power=(100e-6) ** 2, reset_power=(80e-6) ** 2,
                                    amplify_power=(200e-6) ** 2, hold_capacitance=1e-12, kelvin=300)
    assert terms["autozero"] == pytest.approx(100e-6)
    assert terms["reset"] == pytest.approx(80e-6)
    assert terms["amplify"] == pytest.approx(50e-6)
    assert terms["hold"] == pytest.approx(64.4e-6 / 4, rel=0.01)
    assert total == pytest.approx(math.sqrt(100e-6**2 + 80e-6**2 + 50e-6**2 + (64.4e-6 / 4) ** 2), rel=0.01)


def test_negative_power_fails():
    with pytest.raises(RecordError):
        noise.per_sample(-1e-12, 0, 0, 1e-12, 300)


# Cs 1 pF, Cf 250 fF, Cp 150 fF: the frozen charge weighs the summing node by 1.4, not 1
def test_reset_sample_weighs_feedback_and_parasitic_charge():
    assert noise.reset_weights(1e-12, 0.25e-12, 0.15e-12) == pytest.approx((1.0, 0.25, 0.15))
    assert noise.reset_sample(1.0, 0.0, 0.0, 1e-12, 0.25e-12, 0.15e-12) == pytest.approx(1.4)
    assert noise.reset_sample(0.0, 1.0, 0.0, 1e-12, 0.25e-12, 0.15e-12) == pytest.approx(-1.0)
    assert noise.reset_sample(0.0, 0.0, 1.0, 1e-12, 0.25e-12, 0.15e-12) == pytest.approx(-0.25)


def test_reset_ktc_counts_the_whole_summing_node():
    # kT (Cs + Cf + Cp) / Cs^2 at 125 C is 87.7 uV; kT/Cs alone would be 74.1 uV
    value = math.sqrt(noise.reset_ktc(1e-12, 0.25e-12, 0.15e-12, 398.15))
    assert value == pytest.approx(87.7e-6, rel=0.005)
    assert math.sqrt(noise.reset_ktc(2e-12, 0.5e-12, 0.3e-12, 398.15)) == pytest.approx(87.7e-6 / math.sqrt(2), rel=0.005)


@pytest.mark.parametrize("cs, cf, cp", [(0, 0.25e-12, 0.1e-12), (1e-12, 0, 0.1e-12), (1e-12, 0.25e-12, -1e-15)])
def test_bad_reset_capacitances_fail(cs, cf, cp):
    with pytest.raises(RecordError):
        noise.reset_weights(cs, cf, cp)
    with pytest.raises(RecordError):
        noise.reset_ktc(cs, cf, cp, 300)


def test_capacitance_from_an_ac_current():
    current = 2j * math.pi * 1e6 * 1e-12
    assert noise.capacitance(current, 1e6) == pytest.approx(1e-12)
    assert noise.capacitance(current, 2e6) == pytest.approx(0.5e-12)
    assert noise.capacitance(-current, 1e6) == pytest.approx(1e-12)
    with pytest.raises(RecordError):
        noise.capacitance(1e-6 + 0j, 1e6)
    with pytest.raises(RecordError):
        noise.capacitance(current, 0)


@pytest.mark.parametrize("frequency, density", [
    ([1.0], [1.0]),
    ([2.0, 1.0], [1.0, 1.0]),
    ([1.0, 2.0], [1.0, -1.0]),
    ([1.0, 2.0], [1.0, float("nan")]),
    ([1.0, 2.0, 3.0], [1.0, 1.0]),
])
def test_bad_spectra_fail(frequency, density):
    with pytest.raises(RecordError):
        noise.integrate(frequency, density)


def test_bad_ktc_fails():
    with pytest.raises(RecordError):
        noise.ktc(0.0, 300)


def test_cds_weight_keeps_white_noise_and_removes_drift():
    frequency = np.linspace(0, 100e6, 2000001)
    white = noise.integrate(frequency, np.full_like(frequency, 1e-16) * noise.cds_weight(frequency, 1e-6))
    assert white == pytest.approx(1e-16 * 100e6, rel=0.01)
    assert noise.cds_weight([1e3], 1e-6)[0] == pytest.approx((2 * math.pi * 1e-3) ** 2 / 2, rel=1e-3)


def test_cds_weight_interval_matters():
    # doubling the interval quadruples the weight of slow noise
    assert noise.cds_weight([1e3], 2e-6)[0] == pytest.approx(4 * noise.cds_weight([1e3], 1e-6)[0], rel=1e-3)
    with pytest.raises(RecordError):
        noise.cds_weight([1e3], 0)


def test_load_spectrum_squares_the_density(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("frequency onoise_spectrum\n1 2e-8\n10 1e-8\n")
    frequency, density = noise.load_spectrum(path)
    assert list(frequency) == [1, 10]
    assert density == pytest.approx([4e-16, 1e-16])


def test_load_spectra_reads_each_named_column(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text("frequency onoise_spectrum switch\n1 2e-8 1e-9\n10 1e-8 3e-9\n")
    frequency, densities = noise.load_spectra(path, ("onoise_spectrum", "switch"))
    assert list(frequency) == [1, 10]
    assert densities["onoise_spectrum"] == pytest.approx([4e-16, 1e-16])
    assert densities["switch"] == pytest.approx([1e-18, 9e-18])
    with pytest.raises(RecordError):
        noise.load_spectra(path, ("onoise_spectrum", "dummy"))
    with pytest.raises(RecordError):
        noise.load_spectra(path)


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n1 x\n2 3\n", "time vout\n1 2\n2 3\n"])
def test_bad_spectrum_files_fail(tmp_path, text):
    path = tmp_path / "s.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        noise.load_spectrum(path)
    with pytest.raises(RecordError):
        noise.load_spectrum(tmp_path / "absent.txt")
