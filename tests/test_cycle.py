import pytest

import cycle
from records import RecordError
from waveforms import rows_record, write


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
    result = cycle.figures(rows_record(frames({}, {}), gain=2.0, deck_gain=4.0))
    assert result["vout_err_pct"] == pytest.approx(50.0, rel=1e-3)


def small_frames(step, error):
    return [dict(start=1e-6, step=step, error=error), dict(start=6e-6, step=step, error=0.0)]


@pytest.mark.parametrize("gain, step", [(8.0, 0.2), (16.0, 0.1)])
def test_higher_gains_judge_their_own_step(gain, step):
    result = cycle.figures(rows_record(small_frames(step, 0.008), gain=gain))
    assert result["gain"] == gain
    assert result["vout_err_pct"] == pytest.approx(0.5, rel=1e-3)
    assert result["col_step_v"] == pytest.approx(step, rel=1e-6)


def test_gain_code_ignored_by_the_stage_is_seen():
    # the deck asked for 16, but the stage stayed at 4: 0.1 V gives 0.4 V, 1.2 V short
    result = cycle.figures(rows_record(small_frames(0.1, 0.0), gain=4.0, deck_gain=16.0))
    assert result["vout_err_pct"] == pytest.approx(75.0, rel=1e-3)


@pytest.mark.parametrize("deck_gain", [2.0, 0.0, 12.0])
def test_gain_column_not_a_stage_gain_fails(deck_gain):
    with pytest.raises(RecordError):
        cycle.figures(rows_record(frames({}, {}), deck_gain=deck_gain))


def test_gain_column_that_moves_fails():
    record = rows_record(frames({}, {}))
    record["gain"][len(record["gain"]) // 2:] = 16.0
    with pytest.raises(RecordError):
        cycle.figures(record)


def test_record_without_gain_column_fails(tmp_path):
    record = rows_record(frames({}, {}))
    del record["gain"]
    write(tmp_path / "cycle.txt", record)
    with pytest.raises(RecordError):
        cycle.main(["cycle.py", str(tmp_path)])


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
