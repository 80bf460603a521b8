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


def inl_rows(steps, errors):
    return [dict(start=1e-6 + 5e-6 * k, step=s, error=e) for k, (s, e) in enumerate(zip(steps, errors))]


def test_rows_of_a_record():
    # two calibration rows with a step past 0.4 V and a large error, which must not count, then the
    # steps, a dark row after full scale and a dark row after a dark row
    steps = [0.47, 0.45] + list(np.linspace(0.1, 0.4, 4)) + [0.0, 0.0]
    errors = [0.02, -0.02, 0, 0.002, 0, 0, 0.0003, 0]
    result = inl.figures(rows_record(inl_rows(steps, errors)))
    assert result["points"] == 5
    assert result["inl_pct"] == pytest.approx(100 * 0.002 / 1.6, rel=1e-3)
    assert result["lag_mv"] == pytest.approx(0.3, rel=1e-3)
    assert result["lag_signed_mv"] == pytest.approx(0.3, rel=1e-3)


def test_lag_is_the_first_dark_row_against_the_second():
    steps = [0.4, 0.4] + list(np.linspace(0.1, 0.4, 4)) + [0.0, 0.0]
    lower = inl.figures(rows_record(inl_rows(steps, [0] * 6 + [0.0, 0.0005])))
    assert lower["lag_mv"] == pytest.approx(0.5, rel=1e-3)
    assert lower["lag_signed_mv"] == pytest.approx(-0.5, rel=1e-3)
    # the zero step of the line is the second dark row, so its error moves the line and the first does not
    assert lower["inl_pct"] > 0
    assert inl.figures(rows_record(inl_rows(steps, [0] * 6 + [0.0005, 0.0])))["inl_pct"] == pytest.approx(0, abs=1e-6)


def test_dark_rows_that_are_not_dark_fail():
    steps = [0.4, 0.4] + list(np.linspace(0.0, 0.4, 5)) + [0.0]
    with pytest.raises(RecordError, match="not dark"):
        inl.figures(rows_record(inl_rows(steps, [0] * len(steps))))


def test_dark_rows_not_after_full_scale_fail():
    steps = [0.4, 0.4] + list(np.linspace(0.4, 0.1, 4)) + [0.0, 0.0]
    with pytest.raises(RecordError, match="largest step"):
        inl.figures(rows_record(inl_rows(steps, [0] * len(steps))))


def test_calibration_rows_alone_fail():
    rows = [dict(start=1e-6 + 5e-6 * k, step=s, error=0) for k, s in enumerate([0.4, 0.39])]
    with pytest.raises(RecordError):
        inl.figures(rows_record(rows))


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        inl.main(["inl", str(tmp_path)])
