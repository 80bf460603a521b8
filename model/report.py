#!/usr/bin/env python3
"""make model: INL, noise, wake-up and code density of the Python model at every corner, from the model bench's logs."""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import converter
import figures
import held
import parameters
from held import ModelError
from records import RecordError

LIMITS = ROOT / "signoff" / "crucds.limits.toml"
HEADER = ("figure", "corner", "value", "unit")
STEPS_HEADER = ("corner", "step_v", "deviation_pct")
TERMS = ("column", "autozero", "amplify", "ktc_reset", "ktc_hold")
CONVERTER = {"code_inl_lsb": "LSB", "code_dnl_lsb": "LSB", "missing_codes": "codes", "code_dark": "code",
             "code_full": "code", "cmp_delay_ns": "ns", "cmp_noise_uv": "uV rms", "vout_az_noise_uv": "uV rms",
             "trip_noise_uv": "uV rms"}
TRIP_CURVE = {re.compile(r"cmp_level_\d+_mv"): "mV", re.compile(r"cmp_trip_error_\d+_uv"): "uV"}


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
    missing = [name for name in ("agree_mv", *CONVERTER) if name not in printed]
    if missing:
        raise ModelError(f"the bench printed no {', '.join(missing)}")
    bad = [name for name in CONVERTER if not math.isfinite(printed[name])]
    if bad:
        raise ModelError(f"converter figures that are not finite: {', '.join(bad)}")
    converter.from_figures(printed)
    p = parameters.from_figures(printed)
    terms = figures.noise_terms(p)
    steps, deviations = figures.inl_steps(p)
    rows = [("agree_mv", printed["agree_mv"], "mV"),
            ("inl_pct", float(max(abs(deviations))), "% of full scale"),
            ("noise_uv", 1e6 * held.total_noise(terms), "uV rms")]
    rows += [(f"noise_{name}_uv", 1e6 * terms[name], "uV rms") for name in TERMS]
    rows.append(("wake_us", 1e6 * figures.wake(p), "us"))
    rows += [(name, printed[name], unit) for name, unit in CONVERTER.items()]
    rows += [(name, value, unit) for name, value in printed.items()
             for pattern, unit in TRIP_CURVE.items() if pattern.fullmatch(name)]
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
    shown = ("agree_mv", "inl_pct", "noise_uv", *(f"noise_{name}_uv" for name in TERMS), "wake_us", "ota_gain_db",
             "code_inl_lsb", "code_dnl_lsb", "missing_codes")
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
