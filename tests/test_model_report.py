import csv
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import compare
import figures
import held
import parameters
import report
from held import ModelError

CASES = Path(__file__).resolve().parent / "cases"
LOG = CASES / "model_tt.log"
LIMITS = """kind = "models"
[[corner]]
name = "tt"
[[corner]]
name = "fast_hot"
"""


def runs(tmp_path, corners=("tt", "fast_hot"), log=LOG):
    for corner in corners:
        folder = tmp_path / "runs" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(log, folder / "command.log")
    (tmp_path / "limits.toml").write_text(LIMITS)
    return tmp_path / "runs"


# parameters as printed

def test_parameters_survive_printing_and_reading_back():
    printed = parameters.read_log(LOG)
    p = parameters.from_figures(printed)
    again = parameters.figures(p)
    for name in parameters.NAMES:
        assert again[name] == pytest.approx(printed[name], rel=1e-12, abs=1e-15)
    assert p["cs"] == pytest.approx(printed["cs_ff"] * 1e-15)
    assert p["kelvin"] == pytest.approx(printed["temp_c"] + 273.15)


def test_a_missing_or_infinite_parameter_fails():
    printed = parameters.read_log(LOG)
    del printed["q_az_fc"]
    with pytest.raises(ModelError):
        parameters.from_figures(printed)
    printed = parameters.read_log(LOG)
    printed["cp_ff"] = math.inf
    with pytest.raises(ModelError):
        parameters.from_figures(printed)


def test_a_garbled_or_missing_log_fails(tmp_path):
    (tmp_path / "bad.log").write_text(LOG.read_text().replace("cp_ff = ", "cp_ff = x"))
    with pytest.raises(ModelError):
        parameters.read_log(tmp_path / "bad.log")
    with pytest.raises(ModelError):
        parameters.read_log(tmp_path / "absent.log")


def test_printed_figures_are_rounded_as_the_log_keeps_them(capsys):
    assert compare.printed("vos_mv", 0.3591912345) == pytest.approx(0.359191)
    assert capsys.readouterr().out == "vos_mv = 0.359191\n"
    with pytest.raises(ModelError):
        compare.printed("vos_mv", math.nan)


# figures of the model at the logged corner

def test_model_figures_of_the_logged_corner():
    p = parameters.from_figures(parameters.read_log(LOG))
    gains = figures.gains(p)
    assert gains["ota_gain_mid_db"] > gains["ota_gain_db"] > gains["ota_gain_min_db"] > 60
    assert figures.wake(p) == pytest.approx(0.9e-6)
    terms = figures.noise_terms(p)
    charge = math.sqrt(1.380649e-23 * 300.15 * (p["cs"] + p["cf"] + p["cp"]))
    assert terms["ktc_reset"] == pytest.approx(charge / p["cs"])
    assert 0 < figures.inl(p) < 0.2


def test_inl_steps_run_from_zero_to_the_full_step():
    p = parameters.from_figures(parameters.read_log(LOG))
    steps, deviations = figures.inl_steps(p)
    assert len(steps) == 64 and steps[0] == 0 and steps[-1] == pytest.approx(0.4)
    assert deviations[0] == pytest.approx(0) and deviations[-1] == pytest.approx(0, abs=1e-9)
    assert figures.inl(p) == pytest.approx(float(np.max(np.abs(deviations))))


# A bow k (v - 1.5)^2 of the inverse transfer bends the output by k/beta times the square of its
# swing, so the end-point INL of a 1.6 V span is 100 (k/beta) 0.8^2 / 1.6 %.
@pytest.mark.parametrize("bow", [1e-4, -2e-4])
def test_a_bowed_transfer_gives_its_inl(bow):
    vout = np.linspace(0.6, 2.4, 181)
    inverse = held.InverseTransfer.fit(vout, 1e-9 * (vout - 1.5) + bow * (vout - 1.5) ** 2, 0.6, 2.4, 4)
    p = dict(inverse=inverse, cs=1e-12, cf=0.25e-12, cp=0.15e-12, c_ota=40e-15, c_amp=20e-15, c_hold=1.1e-12,
             q_az=0.0, q_hold=np.zeros(3), gm=300e-6, slew_rise=40e-6, slew_fall=40e-6)
    beta = 0.25 / 1.4
    assert figures.inl(p) == pytest.approx(100 * abs(bow) / beta * 0.64 / 1.6, rel=0.02)


# make model's report

def test_corners_come_from_the_limits_file(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    assert report.corners(tmp_path / "limits.toml") == ["tt", "fast_hot"]
    (tmp_path / "empty.toml").write_text('kind = "models"\n')
    with pytest.raises(ModelError):
        report.corners(tmp_path / "empty.toml")
    with pytest.raises(ModelError):
        report.corners(tmp_path / "absent.toml")


def test_report_writes_every_figure_of_every_corner(tmp_path, capsys):
    folder = runs(tmp_path)
    table = tmp_path / "out" / "figures.csv"
    report.main(["report.py", str(folder), str(table), str(tmp_path / "limits.toml")])
    with table.open(newline="") as stream:
        rows = list(csv.reader(stream))
    assert rows[0] == ["figure", "corner", "value", "unit"]
    names = {(figure, corner) for figure, corner, _, _ in rows[1:]}
    for corner in ("tt", "fast_hot"):
        for figure in ("agree_mv", "inl_pct", "noise_uv", "noise_autozero_uv", "noise_ktc_hold_uv", "wake_us",
                       "ota_gain_db", "cp_ff", "q_az_fc"):
            assert (figure, corner) in names
    with (tmp_path / "out" / "inl_steps.csv").open(newline="") as stream:
        steps = list(csv.reader(stream))
    assert steps[0] == ["corner", "step_v", "deviation_pct"] and len(steps) == 1 + 2 * 64
    assert all(line.startswith("model ") or line.startswith("==") for line in capsys.readouterr().out.splitlines())


def test_report_fails_on_a_missing_corner(tmp_path):
    folder = runs(tmp_path, corners=("tt",))
    with pytest.raises(ModelError):
        report.main(["report.py", str(folder), str(tmp_path / "f.csv"), str(tmp_path / "limits.toml")])


def test_report_fails_on_a_log_without_agreement(tmp_path):
    log = tmp_path / "short.log"
    log.write_text("".join(line + "\n" for line in LOG.read_text().splitlines() if not line.startswith("agree_mv")))
    folder = runs(tmp_path, log=log)
    with pytest.raises(ModelError):
        report.main(["report.py", str(folder), str(tmp_path / "f.csv"), str(tmp_path / "limits.toml")])
