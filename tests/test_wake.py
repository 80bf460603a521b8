import numpy as np
import pytest

import wake
from records import RecordError
from waveforms import pulse

RELEASE = 1e-6


def record(taus, ready_edges=((2.3e-6, None),), length=12e-6):
    time = np.arange(0, length, 1e-9)
    result = {"time": time, "pd": 1.2 - pulse(time, RELEASE, 1.0, 1.2)}
    result["ready"] = sum(pulse(time, rise, fall if fall else 1.0, 1.2) for rise, fall in ready_edges)
    for name in wake.CURRENTS:
        tau = taus.get(name, 20e-9)
        result[name] = np.where(time > RELEASE, 5e-6 * (1 - np.exp(-(time - RELEASE) / tau)), 0.0)
    return result


def test_ready_alone():
    assert wake.figures(record({}))["t_ready_us"] == pytest.approx(1.3, abs=0.002)


@pytest.mark.parametrize("slow", ["i_vbn", "i_vcp"])
def test_slowest_current_counts_whichever_it_is(slow):
    result = wake.figures(record({slow: 500e-9}))
    assert result["t_ready_us"] == pytest.approx(0.5 * np.log(100), rel=0.01)


def test_last_rising_edge_of_ready():
    edges = ((1.8e-6, 1.9e-6), (2.5e-6, None))
    assert wake.figures(record({}, edges))["t_ready_us"] == pytest.approx(1.5, abs=0.002)


def test_ready_that_falls_again_fails():
    with pytest.raises(RecordError):
        wake.figures(record({}, ((2.3e-6, 8e-6),)))


def test_short_record_fails():
    with pytest.raises(RecordError):
        wake.figures(record({}, length=8e-6))
