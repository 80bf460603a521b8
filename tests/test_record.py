import hashlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import record  # noqa: E402
from records import RecordError  # noqa: E402

CASES = Path(__file__).parent / "cases"
GIT_ENVIRONMENT = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@localhost",
                       GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@localhost")
WHOLE = "* The cells of bench {bench}\n* bias, extracted by Magic\n.subckt bias a b\n.ends\n* pixel\n.subckt pixel a b\n.ends\n"


def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True,
                          env=GIT_ENVIRONMENT).stdout.decode().strip()


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def make_run(checkout, runs=None):
    """A checkout with one committed deck and a sign-off run folder that hashed it."""
    write(checkout / "spice" / "pixel.sp", "* pixel\n.subckt pixel a b\n.ends\n")
    write(checkout / ".gitignore", "build/\n")
    git(checkout, "init", "-q")
    git(checkout, "add", ".")
    git(checkout, "commit", "-q", "-m", "pixel")
    run = checkout / "build" / "signoff" / "crucds"
    digest = hashlib.sha256((checkout / "spice" / "pixel.sp").read_bytes()).hexdigest()
    report = json.loads((CASES / "record_report.json").read_text())
    report["inputs"] = {"benches/../spice/pixel.sp": digest, "build/seq/sequencer.sp": "0" * 64}
    write(run / "report.json", json.dumps(report))
    write(run / "spec" / "values.csv", (CASES / "record_values.csv").read_text())
    runs = runs or {
        ("cycle", "tt"): {"run.log": "Circuit: * run at tt\nNo. of Data Rows : 18072\n",
                          "post.log": "vout_err_pct = 0.17346\nidd_ua = 123.748\n"},
        ("cycle", "fast_hot"): {"post.log": "vout_err_pct = 0.384632\nidd_ua = 182.383\n"},
        ("noise", "slow_hot"): {"command.log": "cp_ff = 71.4176\nvn_in_uv = 312.641\nwarning: none\n"},
        ("offset", "tt_sample_1"): {"run.log": "vout_held           =  6.996083e-01\ngain_run = 4.000000e+00\n"
                                               "vos_in_mv = -0.097925\n"},
        ("offset", "tt_sample_2"): {"run.log": "gain_run = 4\nvos_in_mv = 0.5\n"},
        ("offset", "tt_sample_3"): {"run.log": "gain_run = 4\nvos_in_mv = 1.25\n"},
        ("seq_tb", "tt"): {"command.log": "errors = 0\nchecks = 3252\n"},
    }
    for (bench, corner), logs in runs.items():
        folder = run / "spec" / bench / corner
        for name, text in logs.items():
            write(folder / name, text)
        cells = WHOLE.format(bench=bench)
        if bench == "seq_tb":
            cells = "* The cells of bench seq_tb\n"
        elif bench == "noise":
            cells = "* The cells of bench noise\n* bias, extracted by Magic\n.subckt bias a b\n.ends\n"
        write(folder / "cells.spice", cells)
    for name in ("bias.spice", "pixel.schematic.spice"):
        write(run / "netlists" / name, "* netlist\n")
    return run


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "checkout")


def body(path):
    return path.read_text().split("\n", 1)[1]


def test_record_of_a_run(run, tmp_path):
    out = tmp_path / "record"
    record.record(run, out, "CI run", ".ci/run on a clean clone")
    assert (out / "figures.csv").read_text().splitlines()[0] == \
        "# Written by doc/record.py from build/signoff/crucds, do not edit"
    assert body(out / "figures.csv") == (
        "bench,corner,figure,value\n"
        "cycle,fast_hot,vout_err_pct,0.384632\n"
        "cycle,fast_hot,idd_ua,182.383\n"
        "cycle,tt,vout_err_pct,0.17346\n"
        "cycle,tt,idd_ua,123.748\n"
        "noise,slow_hot,cp_ff,71.4176\n"
        "noise,slow_hot,vn_in_uv,312.641\n"
        "offset,tt_sample_1,vout_held,6.996083e-01\n"
        "offset,tt_sample_1,gain_run,4.000000e+00\n"
        "offset,tt_sample_1,vos_in_mv,-0.097925\n"
        "offset,tt_sample_2,gain_run,4\n"
        "offset,tt_sample_2,vos_in_mv,0.5\n"
        "offset,tt_sample_3,gain_run,4\n"
        "offset,tt_sample_3,vos_in_mv,1.25\n"
        "seq_tb,tt,errors,0\n"
        "seq_tb,tt,checks,3252\n")
    assert body(out / "values.csv") == (CASES / "record_values.csv").read_text()
    assert body(out / "cells.csv") == ("bench,extracted,schematic\ncycle,bias,pixel\nnoise,bias,\noffset,bias,pixel\n"
                                       "seq_tb,,\n")
    rows = body(out / "rows.csv").splitlines()
    assert rows[1] == "function_typ,pass,false,,0.17346 % of 1.6 V (at most 1) at tt"
    assert rows[2] == ("model_agreement,error,false,the Python model is not built yet,"
                       "1 of 1 runs gave no value")
    assert rows[3] == "wake_stretch,fail,true,,1.02044 us (at most 1) at slow_hot"
    assert rows[4] == "noise_stretch,pass,true,,312.641 uV rms (at most 350) at slow_hot"

    recorded = record.Record(out)
    commit = git(run, "rev-parse", "HEAD")
    assert recorded.run["commit"] == commit
    assert recorded.run["verdict"] == "OPEN"
    assert recorded.run["extracted"] == ["bias"] and recorded.run["schematic"] == ["pixel"]
    assert recorded.run["inputs_checked"] == 1
    assert recorded.label() == f"CI run of commit {commit[:7]}, {recorded.run['date']}, .ci/run on a clean clone"
    assert recorded.figure("cycle", "fast_hot", "idd_ua") == 182.383
    assert recorded.corners("cycle") == ["fast_hot", "tt"]
    assert recorded.schematic is None and recorded.offsets is None


def test_record_is_rerunnable_and_drops_stale_tables(run, tmp_path):
    out = tmp_path / "record"
    record.record(run, out, offsets=run)
    first = {path.name: path.read_bytes() for path in out.iterdir()}
    assert "offsets.csv" in first
    record.record(run, out, offsets=run)
    assert {path.name: path.read_bytes() for path in out.iterdir()} == first
    record.record(run, out)
    assert not (out / "offsets.csv").exists()


def test_offsets_of_a_mismatch_run(run, tmp_path):
    out = tmp_path / "record"
    record.record(run, out, offsets=run)
    assert body(out / "offsets.csv") == "sample,vos_in_mv\n1,-0.097925\n2,0.5\n3,1.25\n"
    recorded = record.Record(out)
    assert recorded.offsets == [-0.097925, 0.5, 1.25]
    assert recorded.tables["offsets"]["samples"] == 3 and recorded.tables["offsets"]["corner"] == "tt"


def test_offsets_in_sample_order(tmp_path):
    runs = {("offset", f"tt_sample_{number}"): {"run.log": f"gain_run = 4\nvos_in_mv = {number / 10}\n"}
            for number in (3, 1, 2, 10, 9, 4, 5, 6, 7, 8)}
    run = make_run(tmp_path / "checkout", runs)
    out = tmp_path / "record"
    record.record(run, out, offsets=run)
    lines = body(out / "offsets.csv").splitlines()
    assert lines[0] == "sample,vos_in_mv"
    assert lines[1:] == [f"{number},{number / 10}" for number in range(1, 11)]
    figures = body(out / "figures.csv").splitlines()
    assert [line.split(",")[1] for line in figures[1::2]] == [f"tt_sample_{number}" for number in range(1, 11)]
    recorded = record.Record(out)
    assert recorded.offsets == [number / 10 for number in range(1, 11)]
    assert recorded.tables["offsets"]["same_netlists"] is True


@pytest.mark.parametrize("logs", [
    {("offset", "tt_sample_1"): {"run.log": "gain_run = 4\nvos_in_mv = 1\n"},
     ("offset", "tt_sample_3"): {"run.log": "gain_run = 4\nvos_in_mv = 2\n"}},
    {("offset", "tt_sample_1"): {"run.log": "gain_run = 4\nvos_in_mv = 1\n"},
     ("offset", "tt_sample_2"): {"run.log": "timestep too small\n"}},
    {("offset", "tt_sample_1"): {"run.log": "gain_run = 4\nvos_in_mv = 1\nvos_in_mv = 2\n"}},
    # no gain printed, two gains at one point, no point at gain 4, two points at gain 4
    {("offset", "tt_sample_1"): {"run.log": "vos_in_mv = 1\n"}},
    {("offset", "tt_sample_1"): {"run.log": "gain_run = 4\nvos_in_mv = 1\n"},
     ("offset", "tt_sample_2"): {"run.log": "gain_run = 16\nvos_in_mv = 2\n"}},
    {("offset", "tt_gain_16_sample_1"): {"run.log": "gain_run = 16\nvos_in_mv = 1\n"}},
    {("offset", "tt_sample_1"): {"run.log": "gain_run = 4\nvos_in_mv = 1\n"},
     ("offset", "tt_vdd_3.0_sample_1"): {"run.log": "gain_run = 4\nvos_in_mv = 2\n"}},
    {("offset", "tt_sample_1"): {"run.log": "gain_run = four\nvos_in_mv = 1\n"}},
])
def test_broken_mismatch_runs_fail(tmp_path, logs):
    run = make_run(tmp_path / "checkout", logs)
    with pytest.raises(RecordError):
        record.record(run, tmp_path / "record", offsets=run)


def test_schematic_run(run, tmp_path):
    schematic = tmp_path / "schematic"
    write(schematic / "spec" / "values.csv", "row,where,value,unit,netlist\nnoise,slow_hot,323.6,uV rms,schematic\n")
    write(schematic / "netlists" / "ota.schematic.spice", "* ota\n")
    out = tmp_path / "record"
    record.record(run, out, schematic=schematic)
    recorded = record.Record(out)
    assert recorded.schematic[0]["row"] == "noise" and recorded.schematic[0]["value"] == 323.6
    assert recorded.tables["schematic"]["cells"] == ["ota"]
    write(schematic / "netlists" / "bias.spice", "* extracted bias\n")
    with pytest.raises(RecordError):
        record.record(run, out, schematic=schematic)


def test_run_of_another_commit_fails(run, tmp_path):
    checkout = run.parents[2]
    write(checkout / "spice" / "pixel.sp", "* pixel, changed after the run\n.subckt pixel a b c\n.ends\n")
    git(checkout, "commit", "-q", "-am", "changed")
    with pytest.raises(RecordError):
        record.record(run, tmp_path / "record")


def test_run_outside_a_checkout_fails(run, tmp_path):
    moved = tmp_path / "moved"
    shutil.copytree(run, moved)
    with pytest.raises(RecordError):
        record.record(moved, tmp_path / "record")


@pytest.mark.parametrize("damage", [
    lambda run: (run / "report.json").unlink(),
    lambda run: (run / "report.json").write_text("{\"verdict\": \"OPEN\"}"),
    lambda run: (run / "report.json").write_text("not json"),
    lambda run: (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nnoise,slow_hot,low,uV,schematic\n"),
    lambda run: (run / "spec" / "values.csv").write_text("row,where,value\nnoise,slow_hot,1\n"),
    lambda run: (run / "spec" / "values.csv").unlink(),
    lambda run: (run / "spec" / "cycle" / "fast_hot" / "post.log").unlink(),
    lambda run: (run / "spec" / "cycle" / "fast_hot" / "post.log").write_text("idd_ua = 1.2.3\n"),
    lambda run: (run / "spec" / "cycle" / "fast_hot" / "cells.spice").write_text(WHOLE.format(bench="cycle").replace(", extracted by Magic", "")),
    lambda run: (run / "spec" / "cycle" / "tt" / "cells.spice").unlink(),
    lambda run: shutil.rmtree(run / "netlists"),
])
def test_damaged_runs_fail(run, tmp_path, damage):
    damage(run)
    with pytest.raises(RecordError):
        record.record(run, tmp_path / "record")


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(RecordError):
        record.record(tmp_path / "absent", tmp_path / "record")


def test_input_outside_the_checkout_fails(run, tmp_path):
    report = json.loads((run / "report.json").read_text())
    report["inputs"]["../../outside.sp"] = "0" * 64
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(RecordError):
        record.record(run, tmp_path / "record")


# runs at conditions and at two gains

CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot")


@pytest.mark.parametrize("name, expected", [
    ("tt", ("tt", {}, None)),
    ("slow_hot_gain_16", ("slow_hot", {"gain": 16.0}, None)),
    ("slow_hot_gain_16.0", ("slow_hot", {"gain": 16.0}, None)),
    ("fast_hot_temp_-40", ("fast_hot", {"temp": -40.0}, None)),
    ("tt_sample_12", ("tt", {}, 12)),
    ("tt_gain_16_sample_3", ("tt", {"gain": 16.0}, 3)),
    ("tt_gain_8.0_sample_30", ("tt", {"gain": 8.0}, 30)),
    ("slow_cold_gain_16_vdd_3.0", ("slow_cold", {"gain": 16.0, "vdd": 3.0}, None)),
    ("tt_cload_1p", ("tt", {"cload": "1p"}, None)),
])
def test_split_run_known_answers(name, expected):
    assert record.split_run(name, CORNERS) == expected


def test_split_run_takes_the_longest_corner():
    assert record.split_run("slow_hot_gain_8", ("slow", "slow_hot")) == ("slow_hot", {"gain": 8.0}, None)
    assert record.split_run("slow_gain_8", ("slow", "slow_hot")) == ("slow", {"gain": 8.0}, None)


@pytest.mark.parametrize("name", ["nokit_corner", "ttx", "tt_gain", "tt_gain_16_gain_8", "tt_gain__16", "tt_1_2"])
def test_garbled_run_names_fail(name):
    with pytest.raises(RecordError):
        record.split_run(name, CORNERS)


@pytest.mark.parametrize("where, folder", [
    ("tt", "tt"),
    ("tt gain=16", "tt_gain_16"),
    ("tt gain=16.0", "tt_gain_16.0"),
    ("fast_hot temp=-40", "fast_hot_temp_-40"),
])
def test_run_folder_from_the_place(where, folder):
    assert record.run_folder(where) == folder


def test_point_text():
    assert record.point_text("tt", {}) == "tt"
    assert record.point_text("tt", {"gain": 16.0, "cload": "1p"}) == "tt gain=16 cload=1p"


def two_gains(gain_folder):
    """A sign-off run with offset samples at gains 4 and 16 and a settle run at each."""
    runs = {}
    for number in (1, 2, 3):
        low = f"gain_run = 4\nvos_out_mv = {4 * number}\nvos_in_mv = {number}\n"
        high = f"gain_run = 16\nvos_out_mv = {-5 * number}\nvos_in_mv = {-5 * number / 16}\n"
        runs[("offset", f"tt_sample_{number}")] = {"run.log": low}
        runs[("offset", f"tt_{gain_folder}_sample_{number}")] = {"run.log": high}
    runs[("settle", "tt")] = {"post.log": "err_pct = 0.002\n"}
    runs[("settle", f"tt_{gain_folder}")] = {"post.log": "err_pct = 0.009\n"}
    return runs


@pytest.mark.parametrize("gain_folder", ["gain_16", "gain_16.0"])
def test_offsets_at_two_gains(tmp_path, gain_folder):
    run = make_run(tmp_path / "checkout", two_gains(gain_folder))
    out = tmp_path / "record"
    record.record(run, out, offsets=run)
    assert body(out / "offsets.csv") == "sample,vos_in_mv\n1,1\n2,2\n3,3\n"
    recorded = record.Record(out)
    assert recorded.offsets == [1.0, 2.0, 3.0]
    assert recorded.tables["offsets"]["corner"] == "tt" and recorded.tables["offsets"]["gain"] == 4.0
    assert recorded.tables["offsets"]["same_netlists"] is True
    # figures.csv keeps both points apart
    high = recorded.samples("offset", "tt", {"gain": 16.0}, CORNERS)
    assert high == [f"tt_{gain_folder}_sample_{number}" for number in (1, 2, 3)]
    assert [recorded.figure("offset", name, "vos_out_mv") for name in high] == [-5.0, -10.0, -15.0]
    low = recorded.samples("offset", "tt", {}, CORNERS)
    assert [recorded.figure("offset", name, "vos_out_mv") for name in low] == [4.0, 8.0, 12.0]
    assert recorded.run_name("settle", "tt", {"gain": 16.0}, CORNERS) == f"tt_{gain_folder}"
    assert recorded.figure("settle", recorded.run_name("settle", "tt", {}, CORNERS), "err_pct") == 0.002


def test_offsets_in_either_order_of_the_points(tmp_path):
    # the gain-16 point sorts first by name, and must still not be taken
    runs = two_gains("gain_16")
    runs = dict(sorted(runs.items(), key=lambda item: "gain" not in item[0][1]))
    run = make_run(tmp_path / "checkout", runs)
    out = tmp_path / "record"
    record.record(run, out, offsets=run)
    assert record.Record(out).offsets == [1.0, 2.0, 3.0]


def test_runs_that_are_not_one_fail(tmp_path):
    runs = two_gains("gain_16")
    runs[("settle", "tt_gain_16.0")] = {"post.log": "err_pct = 0.01\n"}
    del runs[("offset", "tt_gain_16_sample_2")]
    run = make_run(tmp_path / "checkout", runs)
    out = tmp_path / "record"
    record.record(run, out, offsets=run)
    recorded = record.Record(out)
    with pytest.raises(RecordError):
        recorded.run_name("settle", "tt", {"gain": 16.0}, CORNERS)
    with pytest.raises(RecordError):
        recorded.run_name("settle", "slow_hot", {}, CORNERS)
    with pytest.raises(RecordError):
        recorded.samples("offset", "tt", {"gain": 16.0}, CORNERS)
    with pytest.raises(RecordError):
        recorded.samples("offset", "tt", {"gain": 8.0}, CORNERS)


def test_one_sample_under_two_names_fails(tmp_path):
    runs = two_gains("gain_16")
    runs[("offset", "tt_gain_16.0_sample_2")] = runs[("offset", "tt_gain_16_sample_2")]
    run = make_run(tmp_path / "checkout", runs)
    out = tmp_path / "record"
    record.record(run, out)
    with pytest.raises(RecordError, match="same sample"):
        record.Record(out).samples("offset", "tt", {"gain": 16.0}, CORNERS)


def test_same_netlists_compares_the_points_own_sample(tmp_path):
    run = make_run(tmp_path / "checkout", two_gains("gain_16"))
    mismatch = tmp_path / "mc"
    shutil.copytree(run / "spec", mismatch / "spec")
    shutil.copytree(run / "netlists", mismatch / "netlists")
    out = tmp_path / "record"
    for sample, same in (("tt_gain_16_sample_1", True), ("tt_sample_1", False)):
        cells = run / "spec" / "offset" / sample / "cells.spice"
        cells.write_text(cells.read_text() + ".param spare=1\n")
        record.record(run, out, offsets=mismatch)
        assert record.Record(out).tables["offsets"]["same_netlists"] is same
