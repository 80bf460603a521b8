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


def test_short_record_fails():
    time = np.linspace(0, 3e-6, 301)
    with pytest.raises(RecordError):
        pd.figures({"time": time, "idd": np.full_like(time, 1e-7)})
