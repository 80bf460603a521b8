import pytest

import cycle
from records import RecordError
from waveforms import rows_record


def frames(first, second):
    return [dict(start=1e-6, step=0.4, **first), dict(start=6e-6, step=0.4, **second)]


@pytest.mark.parametrize("order", [0, 1])
def test_worse_frame_counts_in_both_orders(order):
    pair = [dict(error=0.008, current=100e-6), dict(error=-0.0032, current=120e-6)]
    if order:
        pair.reverse()
    result = cycle.figures(rows_record(frames(*pair)))
    assert result["vout_err_pct"] == pytest.approx(0.5, rel=1e-3)
    assert result["idd_ua"] == pytest.approx(120, rel=1e-3)
    assert result["col_step_v"] == pytest.approx(0.4, rel=1e-6)
    assert result["vout_held_v"] == pytest.approx(0.7 + 1.6 + pair[1]["error"], rel=1e-6)


def test_negative_error_counts_by_size():
    result = cycle.figures(rows_record(frames(dict(error=-0.016), dict(error=0.0))))
    assert result["vout_err_pct"] == pytest.approx(1.0, rel=1e-3)


def test_wrong_gain_is_seen():
    # an output built with a gain of 2 misses vref + 4 x 0.4 V by 0.8 V
    result = cycle.figures(rows_record(frames({}, {}), gain=2.0))
    assert result["vout_err_pct"] == pytest.approx(50.0, rel=1e-3)


def test_swapped_phases_fail():
    record = rows_record(frames({}, {}))
    record["az"], record["hold"] = record["hold"].copy(), record["az"].copy()
    with pytest.raises(RecordError):
        cycle.figures(record)


def test_no_rows_fail():
    record = rows_record(frames({}, {}))
    record["sel"][:] = 0.0
    with pytest.raises(RecordError):
        cycle.figures(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        cycle.main(["cycle.py", str(tmp_path)])
