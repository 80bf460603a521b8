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
    total, terms = noise.per_sample(autozero_power=(100e-6) ** 2, amplify_power=(200e-6) ** 2,
                                    hold_capacitance=1e-12, kelvin=300)
    assert terms["autozero"] == pytest.approx(100e-6)
    assert terms["amplify"] == pytest.approx(50e-6)
    assert terms["hold"] == pytest.approx(64.4e-6 / 4, rel=0.01)
    assert total == pytest.approx(math.sqrt(100e-6**2 + 50e-6**2 + (64.4e-6 / 4) ** 2), rel=0.01)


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
