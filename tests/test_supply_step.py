import numpy as np
import pytest

import supply_step
from records import RecordError
from waveforms import CYCLE, rows_record, write

STARTS = [1e-6 + 5e-6 * k for k in range(3)]


def stepped(record, start, supply, size=0.05):
    time = record["time"]
    inside = (time >= start + 28 * CYCLE) & (time < start + 53 * CYCLE)
    record[supply][inside] += size


def step_record(errors, steps=(None, "avdd", "vdd_pix"), size=0.05):
    record = rows_record([dict(start=start, step=0.0, error=error) for start, error in zip(STARTS, errors)])
    for supply in ("avdd", "vdd_pix"):
        record[supply] = np.full_like(record["time"], 3.3)
    for start, supply in zip(STARTS, steps):
        if supply:
            stepped(record, start, supply, size)
    return record


def test_moves_of_each_supply():
    result = supply_step.figures(step_record([0.0, 0.002, -0.03]))
    assert result["avdd_step_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["avdd_signed_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["pixel_step_mv"] == pytest.approx(30.0, rel=1e-6)
    assert result["pixel_signed_mv"] == pytest.approx(-30.0, rel=1e-6)
    assert result["pixel_sensitivity"] == pytest.approx(-0.6, rel=1e-6)


def test_reference_row_is_subtracted():
    result = supply_step.figures(step_record([0.001, 0.003, 0.001]))
    assert result["avdd_step_mv"] == pytest.approx(2.0, rel=1e-6)
    assert result["pixel_step_mv"] == pytest.approx(0.0, abs=1e-9)


def test_swapped_steps_fail():
    with pytest.raises(RecordError, match="avdd row"):
        supply_step.figures(step_record([0, 0, 0], steps=(None, "vdd_pix", "avdd")))


def test_step_of_the_wrong_size_fails():
    with pytest.raises(RecordError, match="not 50 mV"):
        supply_step.figures(step_record([0, 0, 0], size=0.1))


def test_step_in_the_reference_row_fails():
    with pytest.raises(RecordError, match="reference row"):
        supply_step.figures(step_record([0, 0, 0], steps=("avdd", "avdd", "vdd_pix")))


def test_missing_row_fails():
    record = step_record([0, 0, 0])
    cut = record["time"] < STARTS[2]
    with pytest.raises(RecordError):
        supply_step.figures({name: values[cut] for name, values in record.items()})


def test_record_without_a_supply_fails(tmp_path):
    record = step_record([0, 0, 0])
    del record["vdd_pix"]
    write(tmp_path / "supply_step.txt", record)
    with pytest.raises(RecordError, match="missing columns"):
        supply_step.main(["supply_step", str(tmp_path)])
