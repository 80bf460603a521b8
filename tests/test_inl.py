import numpy as np
import pytest

import inl
from records import RecordError
from waveforms import rows_record


def test_straight_line_has_no_inl():
    steps = np.linspace(0, 0.4, 9)
    assert inl.endpoint_inl(steps, 0.7 + 4 * steps) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("bow", [0.1, 0.2])
def test_bow_gives_known_inl(bow):
    steps = np.linspace(0, 0.4, 9)
    outputs = 0.7 + 4 * steps + bow * steps * (0.4 - steps)
    assert inl.endpoint_inl(steps, outputs) == pytest.approx(100 * bow * 0.04 / 1.6, rel=1e-9)


def test_order_of_points_does_not_matter():
    steps = np.linspace(0, 0.4, 9)
    outputs = 0.7 + 4 * steps + 0.1 * steps * (0.4 - steps)
    order = np.random.default_rng(3).permutation(9)
    assert inl.endpoint_inl(steps[order], outputs[order]) == pytest.approx(inl.endpoint_inl(steps, outputs))


def test_too_few_points_fail():
    with pytest.raises(RecordError):
        inl.endpoint_inl([0.0, 0.4], [0.7, 2.3])


def test_rows_of_a_record():
    # two calibration rows with a step past 0.4 V and a large error, which must not count
    steps = [0.47, 0.45] + list(np.linspace(0.0, 0.4, 5))
    errors = [0.02, -0.02, 0, 0, 0.002, 0, 0]
    rows = [dict(start=1e-6 + 5e-6 * k, step=s, error=e) for k, (s, e) in enumerate(zip(steps, errors))]
    result = inl.figures(rows_record(rows))
    assert result["points"] == 5
    assert result["inl_pct"] == pytest.approx(100 * 0.002 / 1.6, rel=1e-3)


def test_calibration_rows_alone_fail():
    rows = [dict(start=1e-6 + 5e-6 * k, step=s, error=0) for k, s in enumerate([0.4, 0.39])]
    with pytest.raises(RecordError):
        inl.figures(rows_record(rows))
