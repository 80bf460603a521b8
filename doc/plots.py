#!/usr/bin/env python3
"""Plots of the datasheet, from the recorded sign-off run's waveforms, its record and the model's figures."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "doc"))

import inl  # noqa: E402
import settle  # noqa: E402
import wake  # noqa: E402
from datasheet import NOISE_SOURCES, Model, extracted_phrase, noise_sources, worst  # noqa: E402
from record import VALUES_HEADER, Record, csv_rows, read_values, run_folder, under_header  # noqa: E402
from records import RecordError, at, crossings, load  # noqa: E402
from rows import half  # noqa: E402

WIDTH_INCHES, DPI = 7.0, 100
SETTLE_SPAN = 1.5e-6
WAKE_SPAN = 2.0e-6
MODEL_INL_HEADER = ["corner", "step_v", "deviation_pct"]


# data of each plot

def settle_curve(record):
    """Time after the measured tx edge, the output, and its distance from the final value in % of the step."""
    time, vout = record["time"], record["vout"]
    start, final, step = settle.measured_step(record)
    window = (time >= start) & (time <= start + SETTLE_SPAN)
    return time[window] - start, vout[window], 100 * np.abs(vout[window] - final) / abs(step)


def inl_points(record):
    """Column steps of the measured rows and the held output's deviation from the end-point line, in % of full scale."""
    return inl.deviations(*inl.inl_points(record)[:2])


def wake_curves(record):
    """Time after the pd release, ready scaled to 1, and each bias current against its final value."""
    time = record["time"]
    releases = crossings(time, record["pd"], half(record["pd"]), rising=False)
    if len(releases) != 1:
        raise RecordError(f"expected one power-down release, found {len(releases)}")
    release = float(releases[0])
    if time[-1] < release + wake.FINAL_DELAY:
        raise RecordError("wake record ends before the final values are taken")
    window = (time >= release) & (time <= release + WAKE_SPAN)
    ready = record["ready"][window] / float(np.max(record["ready"]))
    currents = {}
    for name in wake.CURRENTS:
        final = at(time, record[name], release + wake.FINAL_DELAY)
        if final == 0:
            raise RecordError(f"{name} is zero at its final time")
        currents[name.removeprefix("i_")] = record[name][window] / final
    return time[window] - release, ready, currents


def read_model_inl(path):
    """{corner: (steps, deviations)} of the model's INL steps."""
    table = {}
    for number, fields in under_header(path, csv_rows(path, "no model INL steps"), MODEL_INL_HEADER):
        try:
            step, deviation = float(fields[1]), float(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number") from None
        table.setdefault(fields[0], ([], []))
        table[fields[0]][0].append(step)
        table[fields[0]][1].append(deviation)
    if not table:
        raise RecordError(f"{path}: no steps")
    return {corner: (np.array(steps), np.array(deviations)) for corner, (steps, deviations) in table.items()}


def check_run(run, record):
    """The run folder must be the one the record was made from."""
    rows = read_values(Path(run) / "spec" / "values.csv")
    recorded = [[entry[key] for key in VALUES_HEADER] for entry in record.values]
    if len(rows) != len(recorded) or any(
            row[:2] + row[3:] != entry[:2] + entry[3:] or float(row[2]) != entry[2] for row, entry in zip(rows, recorded)):
        raise RecordError(f"{run} is not the recorded run: its values.csv differs from the record's; run make record")


def corners_of(record, row):
    corners = [entry["where"] for entry in record.values if entry["row"] == row]
    if not corners:
        raise RecordError(f"the record holds no {row} figure")
    return corners


def bench_record(run, bench, where, required):
    """A run's waveforms, from its place as values.csv gives it (slow_hot gain=16 runs in slow_hot_gain_16)."""
    folder = Path(run) / "spec" / bench / run_folder(where)
    if not folder.is_dir():
        raise RecordError(f"{folder}: no run folder")
    return load(folder / f"{bench}.txt", required)


# drawing

def figure(height):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 9, "axes.grid": True, "grid.alpha": 0.3})
    return pyplot, pyplot.figure(figsize=(WIDTH_INCHES, height), dpi=DPI)


def save(pyplot, canvas, path, label, footer=None):
    canvas.text(0.99, 0.005, footer or label, ha="right", va="bottom", fontsize=7, color="0.4")
    canvas.savefig(path, dpi=DPI, metadata={"Source": label, "Software": None})
    pyplot.close(canvas)


def draw_settle(run, record, path):
    pyplot, canvas = figure(4.2)
    output, error = canvas.subplots(1, 2)
    for corner in corners_of(record, "settling"):
        time, vout, distance = settle_curve(bench_record(run, "settle", corner, ("tx", "vout")))
        output.plot(time * 1e9, vout, label=corner, linewidth=1)
        error.semilogy(time * 1e9, np.maximum(distance, 1e-7), label=corner, linewidth=1)
    error.axhline(0.1, color="k", linestyle="--", linewidth=0.8)
    error.axvline(settle.SETTLE_TIME * 1e9, color="k", linestyle=":", linewidth=0.8)
    output.set(xlabel="time after the tx edge (ns)", ylabel="vout (V)", title="held output")
    error.set(xlabel="time after the tx edge (ns)", ylabel="distance from final (% of step)", title="settling",
              ylim=(1e-7, 200))
    output.legend()
    canvas.tight_layout(rect=(0, 0.03, 1, 1))
    save(pyplot, canvas, path, record.label())


def draw_inl(run, record, path, model_steps=None):
    pyplot, canvas = figure(3.6)
    axes = canvas.subplots()
    for corner in corners_of(record, "inl"):
        steps, deviations = inl_points(bench_record(run, "inl", corner, ("sel", "az", "tx", "hold", "col", "vout")))
        recorded = record.figure("inl", corner, "inl_pct")
        if not math.isclose(float(np.max(np.abs(deviations))), recorded, rel_tol=1e-4, abs_tol=1e-7):
            raise RecordError(f"inl record at {corner} gives {np.max(np.abs(deviations)):.6g}, the run printed {recorded:.6g}")
        line, = axes.plot(steps, deviations, "o", label=f"{corner}, transistors", markersize=4)
        if model_steps and corner in model_steps:
            axes.plot(model_steps[corner][0], model_steps[corner][1], "-", color=line.get_color(), linewidth=0.8,
                      label=f"{corner}, model")
    axes.set(xlabel="column step (V)", ylabel="deviation from end-point line (% of full scale)")
    axes.legend(fontsize=7)
    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, canvas, path, record.label())


def draw_wake(run, record, path):
    corner = worst([(entry["value"], entry["where"]) for entry in record.values if entry["row"] == "wake"], True)[1]
    time, ready, currents = wake_curves(bench_record(run, "wake", corner, ("pd", "ready") + wake.CURRENTS))
    pyplot, canvas = figure(3.6)
    axes = canvas.subplots()
    for name, values in currents.items():
        axes.plot(time * 1e6, values, label=name, linewidth=1)
    axes.plot(time * 1e6, ready, "k", label="ready", linewidth=1.2)
    axes.axhspan(1 - wake.TOLERANCE, 1 + wake.TOLERANCE, color="0.8")
    axes.axvline(record.figure("wake", corner, "t_ready_us"), color="k", linestyle=":", linewidth=0.8)
    axes.set(xlabel="time after the pd release (us)", ylabel="current / final, ready / high", ylim=(-0.05, 1.3),
             title=f"wake-up at {corner}")
    axes.legend(fontsize=7, ncol=3)
    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, canvas, path, record.label())


def draw_noise(record, model, path):
    corner = corners_of(record, "noise")[0]
    texts = {name: text for name, text, _ in NOISE_SOURCES}
    sources = noise_sources(record, corner)
    names = [("- " if part else "") + texts[name] for name, _, part in sources] + ["total"]
    values = [value for _, value, _ in sources] + [record.figure("noise", corner, "vn_in_uv")]
    pyplot, canvas = figure(3.6)
    axes = canvas.subplots()
    positions = np.arange(len(names))
    axes.barh(positions, values, color="tab:blue", label="noise bench")
    terms = model.terms(corner)
    if terms:
        model_names = sorted(terms)
        model_positions = len(names) + np.arange(len(model_names))
        axes.barh(model_positions, [terms[name] for name in model_names], color="tab:orange", label="model")
        positions = np.concatenate([positions, model_positions])
        names += [f"model: {name.replace('_', ' ')}" for name in model_names]
    axes.set_yticks(positions, names, fontsize=7)
    axes.invert_yaxis()
    axes.set(xlabel=f"uV rms at the column, per CDS sample, {corner}")
    axes.legend(fontsize=7)
    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, canvas, path, record.label())


def draw_offset(record, path):
    if record.offsets is None:
        raise RecordError("the record holds no mismatch run (make record --offsets)")
    offsets = np.array(record.offsets)
    spread = float(np.std(offsets, ddof=1))
    run = record.tables["offsets"]
    pyplot, canvas = figure(3.4)
    axes = canvas.subplots()
    axes.hist(offsets, bins=30, color="tab:blue")
    axes.set(xlabel="column offset (mV)", ylabel="samples",
             title=f"{len(offsets)} samples at {run['corner']}: mean {offsets.mean():.3g} mV, sigma {spread:.3g} mV")
    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    footer = f"mismatch run of {len(offsets)} samples, {run['date']}, {extracted_phrase(run['extracted'])}"
    save(pyplot, canvas, path, record.label(), footer)


def draw_supply(record, path):
    corners = corners_of(record, "powerdown_current")
    active = [record.figure("cycle", corner, "idd_ua") for corner in corners]
    sleeping = [record.figure("pd", corner, "idd_na") for corner in corners]
    pyplot, canvas = figure(3.2)
    left, right = canvas.subplots(1, 2)
    left.bar(corners, active, color="tab:blue")
    left.set(ylabel="active current (uA)", title="active, averaged over a row")
    right.bar(corners, sleeping, color="tab:gray")
    right.set_yscale("log")
    right.set(ylabel="power-down current (nA)", title="power-down, clock stopped")
    for axes in (left, right):
        axes.tick_params(axis="x", labelsize=7)
    canvas.tight_layout(rect=(0, 0.04, 1, 1))
    save(pyplot, canvas, path, record.label())


def plots(run, record_folder, out, model, model_steps=None):
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise RecordError(f"{run}: no run folder (make signoff, then make record)")
    record = Record(record_folder)
    check_run(run, record)
    out.mkdir(parents=True, exist_ok=True)
    draw_settle(run, record, out / "settle.png")
    draw_inl(run, record, out / "inl.png", model_steps)
    draw_wake(run, record, out / "wake.png")
    draw_noise(record, model, out / "noise.png")
    draw_offset(record, out / "offset.png")
    draw_supply(record, out / "supply.png")
    return record.label()


def main(argv):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots.")
    parser.add_argument("run", help="the recorded sign-off run folder, e.g. build/signoff/crucds")
    parser.add_argument("--record", default=str(ROOT / "doc" / "record"))
    parser.add_argument("--model", help="the model's figures.csv")
    parser.add_argument("--no-model", help="why there are no model figures")
    parser.add_argument("--model-inl", help="the model's INL steps, corner,step_v,deviation_pct")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv[1:])
    model = Model(arguments.model, arguments.no_model)
    steps = read_model_inl(arguments.model_inl) if arguments.model_inl else None
    label = plots(arguments.run, arguments.record, arguments.out, model, steps)
    print(f"plots: {arguments.out} from {label}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"plots: {error}")
