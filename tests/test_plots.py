import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
import plots  # noqa: E402
from record import Record  # noqa: E402
from records import RecordError  # noqa: E402
from waveforms import pulse, rows_record  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 1e-9


def settle_record(step=1.6, tau=100e-9):
    time = np.arange(0, 6e-6, STEP)
    start = 1.001e-6
    rising = np.clip((time - start) / tau, 0, None)
    return {"time": time, "tx": pulse(time, 1e-6, 1.1e-6, 3.3), "vout": 0.7 + step * (1 - np.exp(-rising))}


def test_settle_curve_known_answer():
    time, vout, distance = plots.settle_curve(settle_record())
    assert time[0] == pytest.approx(0, abs=2 * STEP)
    assert vout[0] == pytest.approx(0.7, abs=1e-3)
    at_800 = float(np.interp(800e-9, time, distance))
    assert at_800 == pytest.approx(100 * math.exp(-8), rel=0.02)
    assert time[-1] == pytest.approx(plots.SETTLE_SPAN, abs=2 * STEP)


def test_settle_curve_refuses_another_step():
    with pytest.raises(RecordError):
        plots.settle_curve(settle_record(step=1.2))


# two calibration rows lead each record, one past 0.4 V and both off the line, which must be left out
CALIBRATION = [{"step": 0.47, "error": 0.02}, {"step": 0.45, "error": -0.02}]


# and two dark rows end it: the first lags the full-scale row by 5 mV and must be left out, and the
# second is the zero of the line
DARK = [{"step": 0.0, "error": 5e-3}, {"step": 0.0, "error": 0.0}]


def with_calibration(rows):
    rows = CALIBRATION + rows + DARK
    return [dict(row, start=1e-6 + index * 5e-6) for index, row in enumerate(rows)]


def test_inl_points_known_answer():
    # the deck's own dark row at step 0 is left to the dark row at the end, so the steps run 0.1 to 0.4
    steps = [0.1, 0.2, 0.3, 0.4]
    rows = with_calibration([{"step": step, "error": 1e-3 if step == 0.2 else 0.0} for step in steps])
    found, deviations = plots.inl_points(rows_record(rows))
    assert found == pytest.approx([0.0] + steps, abs=1e-6)
    assert deviations == pytest.approx([0, 0, 100 * 1e-3 / 1.6, 0, 0], abs=1e-6)


def test_inl_points_sorted_by_step():
    steps = [0.3, 0.1, 0.2, 0.4]
    rows = with_calibration([{"step": step, "error": -2e-3 if step == 0.3 else 0.0} for step in steps])
    found, deviations = plots.inl_points(rows_record(rows))
    assert found == pytest.approx([0.0, 0.1, 0.2, 0.3, 0.4], abs=1e-6)
    assert deviations[3] == pytest.approx(-100 * 2e-3 / 1.6, abs=1e-6)


def test_inl_points_leave_out_the_lag_row():
    # with the lag row in, the 5 mV of lag at step 0 would move the line's zero by 0.31% of full scale
    rows = with_calibration([{"step": step, "error": 0.0} for step in (0.1, 0.2, 0.3, 0.4)])
    found, deviations = plots.inl_points(rows_record(rows))
    assert len(found) == 5
    assert max(abs(deviations)) == pytest.approx(0, abs=1e-6)


def wake_record(releases=1):
    time = np.arange(0, 14e-6, STEP)
    pd = np.full_like(time, 1.2) - pulse(time, 1e-6, 20e-6, 1.2)
    if releases == 2:
        pd += pulse(time, 1.5e-6, 1.6e-6, 1.2)
    after = np.clip(time - 1.001e-6, 0, None)
    record = {"time": time, "pd": pd, "ready": pulse(time, 2e-6, 20e-6, 1.2)}
    for index, name in enumerate(("i_vbn", "i_vcn", "i_vbp", "i_vcp", "i_avdd")):
        record[name] = (index + 1) * 1e-6 * (1 - np.exp(-after / ((index + 1) * 50e-9)))
    return record


def test_wake_curves_known_answer():
    time, ready, currents = plots.wake_curves(wake_record())
    assert time[0] == pytest.approx(0, abs=2 * STEP)
    assert ready.max() == pytest.approx(1.0)
    assert float(np.interp(0.5e-6, time, ready)) == 0
    assert float(np.interp(1.5e-6, time, ready)) == pytest.approx(1.0)
    assert set(currents) == {"vbn", "vcn", "vbp", "vcp", "avdd"}
    assert currents["vbn"][-1] == pytest.approx(1.0, abs=1e-6)
    assert float(np.interp(100e-9, time, currents["vcn"])) == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_wake_curves_need_one_release():
    with pytest.raises(RecordError):
        plots.wake_curves(wake_record(releases=2))


def test_run_folder_must_be_the_recorded_one(record_folder, tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    values = (record_folder / "values.csv").read_text().split("\n", 1)[1]
    (run / "spec" / "values.csv").write_text(values)
    recorded = Record(record_folder)
    plots.check_run(run, recorded)
    (run / "spec" / "values.csv").write_text(values.replace("settling,tt,0.002,", "settling,tt,0.003,"))
    with pytest.raises(RecordError):
        plots.check_run(run, recorded)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(RecordError):
        plots.check_run(run, recorded)


def test_missing_run_folder_fails(record_folder, tmp_path):
    model = datasheet.Model(reason="not run")
    with pytest.raises(RecordError):
        plots.plots(tmp_path / "absent", record_folder, tmp_path / "out", model)


def test_model_inl_steps(tmp_path):
    path = tmp_path / "steps.csv"
    path.write_text("corner,step_v,deviation_pct\ntt,0.0,0\ntt,0.2,-0.04\nfast_hot,0.2,-0.07\n")
    steps = plots.read_model_inl(path)
    assert list(steps["tt"][0]) == [0.0, 0.2] and list(steps["tt"][1]) == [0, -0.04]
    assert list(steps["fast_hot"][1]) == [-0.07]
    for text in ("corner,step_v\ntt,0\n", "corner,step_v,deviation_pct\ntt,0,x\n", "corner,step_v,deviation_pct\n"):
        path.write_text(text)
        with pytest.raises(RecordError):
            plots.read_model_inl(path)
    with pytest.raises(RecordError):
        plots.read_model_inl(tmp_path / "absent.csv")


def test_drawn_plots_carry_the_run(record_folder, tmp_path):
    recorded = Record(record_folder)
    plots.draw_supply(recorded, tmp_path / "supply.png")
    plots.draw_offset(recorded, tmp_path / "offset.png")
    plots.draw_noise(recorded, datasheet.Model(CASES / "datasheet_model.csv"), tmp_path / "noise.png")
    for name in ("supply", "offset", "noise"):
        assert datasheet.png_label(tmp_path / f"{name}.png") == recorded.label()


def test_bench_record_of_an_at_run(tmp_path):
    # values.csv gives the place as slow_hot gain=16, and signoff runs it in slow_hot_gain_16
    folder = tmp_path / "run" / "spec" / "settle" / "slow_hot_gain_16"
    folder.mkdir(parents=True)
    (folder / "settle.txt").write_text("time tx vout\n0 0 0.7\n1e-9 3.3 0.8\n2e-9 3.3 0.9\n")
    found = plots.bench_record(tmp_path / "run", "settle", "slow_hot gain=16", ("tx", "vout"))
    assert list(found["vout"]) == [0.7, 0.8, 0.9]
    with pytest.raises(RecordError):
        plots.bench_record(tmp_path / "run", "settle", "slow_hot gain=8", ("tx", "vout"))
    with pytest.raises(RecordError):
        plots.bench_record(tmp_path / "run", "settle", "slow_hot gain=16", ("tx", "vout", "col"))


def test_drawn_plots_leave_the_gain_runs_out(record_folder, tmp_path):
    # the supply plot takes the corners of its rows, not the cycle runs at gains 8 and 16
    recorded = Record(record_folder)
    assert plots.corners_of(recorded, "powerdown_current") == ["tt", "slow_hot", "fast_hot"]
    assert plots.corners_of(recorded, "settling") == ["tt", "slow_hot", "fast_hot"]
    plots.draw_supply(recorded, tmp_path / "supply.png")
    assert datasheet.png_label(tmp_path / "supply.png") == recorded.label()
