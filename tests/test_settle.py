import numpy as np
import pytest

import settle
from records import RecordError
from waveforms import pulse


def amplify(tau, step=1.6, transfers=(1e-6,)):
    time = np.arange(0, 6e-6, 0.5e-9)
    tx = sum(pulse(time, start, start + 100e-9, 3.3) for start in transfers)
    start = transfers[0]
    rise = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0)
    return {"time": time, "tx": tx, "vout": 0.7 + step * rise}


@pytest.mark.parametrize("tau, expected", [(100e-9, 100 * np.exp(-8)), (200e-9, 100 * np.exp(-4))])
def test_exponential_settling(tau, expected):
    assert settle.figures(amplify(tau))["err_pct"] == pytest.approx(expected, rel=0.01)


def test_falling_step_same_error():
    rising = settle.figures(amplify(150e-9))["err_pct"]
    falling = settle.figures(amplify(150e-9, step=-1.6))["err_pct"]
    assert falling == pytest.approx(rising, rel=1e-6)


def test_small_step_fails():
    with pytest.raises(RecordError):
        settle.figures(amplify(100e-9, step=0.1))


def test_two_transfers_fail():
    with pytest.raises(RecordError):
        settle.figures(amplify(100e-9, transfers=(1e-6, 1.5e-6)))
