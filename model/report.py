#!/usr/bin/env python3
"""make model: INL, noise and wake-up of the Python model at every corner, from the model bench's logs."""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import figures
import held
import parameters
from held import ModelError
from records import RecordError

LIMITS = ROOT / "signoff" / "crucds.limits.toml"
HEADER = ("figure", "corner", "value", "unit")
STEPS_HEADER = ("corner", "step_v", "deviation_pct")
TERMS = ("column", "autozero", "amplify", "ktc_reset", "ktc_hold")


def corners(limits):
    """Names of the specification's corners, in the order of the limits file."""
    path = Path(limits)
    if not path.is_file():
        raise ModelError(f"{path}: no limits file")
    try:
        names = [corner["name"] for corner in tomllib.loads(path.read_text()).get("corner", [])]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not names:
        raise ModelError(f"{path}: no corners")
    return names


def model_figures(printed):
    """(figure, value, unit) of the model at one corner, from the figures its bench printed, and its INL steps."""
    if "agree_mv" not in printed:
        raise ModelError("the bench printed no agree_mv")
    p = parameters.from_figures(printed)
    terms = figures.noise_terms(p)
    steps, deviations = figures.inl_steps(p)
    rows = [("agree_mv", printed["agree_mv"], "mV"),
            ("inl_pct", float(max(abs(deviations))), "% of full scale"),
            ("noise_uv", 1e6 * held.total_noise(terms), "uV rms")]
    rows += [(f"noise_{name}_uv", 1e6 * terms[name], "uV rms") for name in TERMS]
    rows.append(("wake_us", 1e6 * figures.wake(p), "us"))
    taken = {name for name, _, _ in rows}
    rows += [(name, printed[name], unit) for name, unit in parameters.UNITS.items()
             if name in printed and name not in taken]
    return rows, list(zip(steps, deviations))


def main(argv):
    """Prints the main figures, and writes the figures table with inl_steps.csv beside it."""
    if len(argv) not in (3, 4):
        raise ModelError("usage: report.py RUNS FIGURES_CSV [LIMITS]")
    runs, table = Path(argv[1]), Path(argv[2])
    names = corners(argv[3] if len(argv) == 4 else LIMITS)
    rows, steps = [], []
    for corner in names:
        printed = parameters.read_log(runs / "spec" / "model" / corner / "command.log")
        corner_rows, corner_steps = model_figures(printed)
        rows += [(figure, corner, value, unit) for figure, value, unit in corner_rows]
        steps += [(corner, step, deviation) for step, deviation in corner_steps]

    print(f"== Python model, parameters from the block runs in {runs}")
    shown = ("agree_mv", "inl_pct", "noise_uv", *(f"noise_{name}_uv" for name in TERMS), "wake_us", "ota_gain_db")
    for figure, corner, value, unit in rows:
        if figure in shown:
            print(f"model {corner}: {figure} = {value:.4g} {unit}")

    table.parent.mkdir(parents=True, exist_ok=True)
    with table.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(HEADER)
        writer.writerows((figure, corner, f"{value:.6g}", unit) for figure, corner, value, unit in rows)
    with (table.parent / "inl_steps.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(STEPS_HEADER)
        writer.writerows((corner, f"{step:.6g}", f"{deviation:.6g}") for corner, step, deviation in steps)
    print(f"== {len(rows)} model figures written to {table}, its INL steps beside it")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ModelError, RecordError) as error:
        sys.exit(f"model report: {error}")
