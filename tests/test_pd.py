import numpy as np
import pytest

import pd
from records import RecordError


def test_settled_current_is_printed():
    time = np.linspace(0, 20e-6, 2001)
    result = pd.figures({"time": time, "idd": np.full_like(time, 120e-9)})
    assert result["idd_na"] == pytest.approx(120, rel=1e-6)


def test_moving_current_prints_nothing():
    time = np.linspace(0, 20e-6, 2001)
    idd = 100e-9 + 200e-9 * np.exp(-time / 5e-6)
    assert "idd_na" not in pd.figures({"time": time, "idd": idd})


def small_drift(start, end):
    """A current of some tens of picoamperes drifting linearly, well under the floor."""
    time = np.linspace(0, 20e-6, 2001)
    return {"time": time, "idd": start + (end - start) * time / time[-1]}


def test_small_rising_current_prints_nothing():
    assert "idd_na" not in pd.figures(small_drift(50e-12, 80e-12))


def test_small_falling_current_is_printed_as_its_last_value():
    result = pd.figures(small_drift(80e-12, 50e-12))
    assert result["idd_na"] == pytest.approx(0.0515, rel=0.02)


def test_short_record_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(RecordError):
        pd.figures({"time": time, "idd": np.full_like(time, 1e-7)})
