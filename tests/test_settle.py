import numpy as np
import pytest

import settle
from records import RecordError
from waveforms import pulse


def amplify(tau, step=1.6, transfers=(1e-6,)):
    time = np.arange(0, 6e-6, 0.5e-9)
    tx = sum(pulse(time, start, start + 100e-9, 3.3) for start in transfers)
    start = transfers[-1]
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


def test_last_transfer_is_measured():
    # an earlier row is only the charge trim; the answer is that of the last transfer
    one = settle.figures(amplify(200e-9, transfers=(1.5e-6,)))["err_pct"]
    two = settle.figures(amplify(200e-9, transfers=(0.2e-6, 1.5e-6)))["err_pct"]
    assert two == pytest.approx(one, rel=1e-6)


def test_no_transfer_fails():
    record = amplify(100e-9)
    record["tx"][:] = 0.0
    with pytest.raises(RecordError):
        settle.figures(record)


def test_step_far_from_nominal_fails():
    with pytest.raises(RecordError):
        settle.figures(amplify(100e-9, step=1.2))
