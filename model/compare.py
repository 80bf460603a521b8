#!/usr/bin/env python3
"""Model bench: block runs at the corner, fitted parameters, held output against the transistors', code density."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import blocks
import comparator as comparator_bench
import comparator_noise
import converter
import figures
import fit
import held
import noise_bench
import parameters
from held import ModelError
from records import RecordError, load
from rows import half
from spicerun import cut_instance, environment, run
from stability_bench import nodesets

READERS = ("i_vbn", "i_vcn", "i_vbp", "i_vcp")
SWITCHING = ("pd", "ok") + READERS + ("col", "vref", "sum", "amp", "vout")
HOLD_BEFORE, HOLD_AFTER = 5e-9, 40e-9
AZ_BEFORE, AZ_AFTER = 5e-9, 150e-9
WAKE_WINDOW = 100e-9
HELD_READ = 200e-9


def printed(name, value):
    """Print a figure and return it as printed, so that the model here uses what make model reads back."""
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    text = f"{value:.6g}"
    print(f"{name} = {text}")
    return float(text)


def block_parameters(header, netlist, folder):
    """Every fitted parameter of the model, in SI units, from the block runs."""
    cds = (ROOT / "spice" / "cds.sp").read_text()
    held_stage = cut_instance(cds, "cds", "xota", "ota_held")
    follower = noise_bench.follower((ROOT / "spice" / "pixel.sp").read_text())
    p = {}

    # OTA, sink, capacitances and noise
    run(blocks.seed_deck(header, netlist, held_stage, follower), folder, "seed")
    seeds = nodesets(load(folder / "seed.txt"))
    probes = run(blocks.sweep_deck(header, netlist, held_stage, follower, seeds), folder, "sweep")
    p["transfer"] = fit.inverse_transfer(fit.read_sweep(folder, "open_loop", ("vout", "vid"))).coefficients
    p["gm"], p["slew_rise"], p["slew_fall"] = fit.drive(fit.read_sweep(folder, "drive", ("vdrive", "iout")))
    p["sink"] = fit.sink(fit.read_sweep(folder, "sink", ("vcolumn", "isink")))
    coupling = fit.coupling(Path(netlist).read_text(), "ota", "inn", "out")
    p.update(fit.capacitances(probes, coupling, blocks.PROBE_FREQUENCY))
    spectrum = fit.read_table(folder / "ota_noise.txt", ("inoise_spectrum",))
    white, p["ota_corner"] = fit.ota_noise(spectrum["scale"], spectrum["inoise_spectrum"] ** 2)
    p["ota_noise"] = math.sqrt(white)
    spectrum = fit.read_table(folder / "column_noise.txt", ("onoise_spectrum",))
    white, p["column_corner"], p["column_pole"] = fit.column_noise(spectrum["scale"], spectrum["onoise_spectrum"] ** 2)
    p["column_noise"] = math.sqrt(white)

    # wake-up and switch injection
    run(blocks.switching_deck(header, netlist, cds), folder, "switching")
    record = load(folder / "switching.txt", SWITCHING)
    phases = blocks.switching_phases()
    window = (phases["az_rise"] - WAKE_WINDOW, phases["az_rise"])
    p["bias_ok"], p["settled"] = fit.wake(record, READERS, window)
    p["q_az"] = fit.injection_az(record, phases["az_fall"] - AZ_BEFORE, phases["az_fall"] + AZ_AFTER,
                                 p["cs"], p["cf"], p["cp"])
    _, _, p["q_hold"] = fit.injection_hold(record, phases["opens"], HOLD_BEFORE, HOLD_AFTER, p["c_hold"])
    return p


def transistor_cycle(header, netlist, folder):
    """Held output and column step of the transistor cycle, in V."""
    cds = (ROOT / "spice" / "cds.sp").read_text()
    run(blocks.cycle_deck(header, netlist, cds), folder, "cycle")
    record = load(folder / "cycle.txt", ("col", "vref", "vout", "amp"))
    phases = blocks.cycle_phases()
    step = fit.at(record, "col", phases["az_fall"]) - fit.at(record, "col", phases["hold_fall"])
    return fit.at(record, "vout", phases["hold_fall"] + HELD_READ), step


def comparator_deck(header, netlist):
    """The comparator's leaf deck on the bench's header and netlist, which replace its own includes."""
    title, _, body = (ROOT / "benches" / "comparator.sp").read_text().partition("\n")
    kept = [line for line in body.splitlines() if not re.match(r"\s*\.include\b", line, re.I)]
    return "\n".join([title, f".include {header}", f".include {netlist}", *kept]) + "\n"


def comparator_runs(header, netlist, folder):
    """Levels and trip errors of the comparator, its delay at the ramp slope and its noise at vout, in SI units.

    The leaf deck gives each lane's level and output edge, and the delay is the lanes' mean, so the
    model reproduces every lane's edge.
    """
    run(comparator_deck(header, netlist), folder, "comparator")
    record = load(folder / "comparator.txt", comparator_bench.COLUMNS)
    _, caz_fall, conv_rise, conv_fall = comparator_bench.window(record)
    threshold = half(record["conv"])
    lanes = [comparator_bench.lane(record, index, caz_fall, conv_rise, conv_fall, threshold)
             for index in range(comparator_bench.LANES)]
    stuck = [index for index, lane in enumerate(lanes) if lane["edge"] is None]
    if stuck:
        raise ModelError(f"the comparator never rises in the window of lanes {stuck}, so it has no trip level there")
    levels = np.array([lane["level"] for lane in lanes])
    delay = float(np.mean([lane["delay"] for lane in lanes]))
    errors = converter.trip_errors(levels, [lane["edge"] for lane in lanes], conv_rise, delay)

    noise = comparator_noise.noise_figures(header, netlist, folder).get("noise_mv")
    if noise is None:
        raise ModelError("the comparator's noise run printed no noise_mv")
    return levels, errors, delay, 1e-3 * noise


def converter_figures(p, levels, errors, delay, noise):
    """Prints the comparator figures that the model uses, the codes of a dark and a full row, and the code density."""
    levels = [1e-3 * printed(f"cmp_level_{index}_mv", 1e3 * level) for index, level in enumerate(levels)]
    errors = [1e-6 * printed(f"cmp_trip_error_{index}_uv", 1e6 * error) for index, error in enumerate(errors)]
    comparator = converter.Comparator(levels, errors, 1e-9 * printed("cmp_delay_ns", 1e9 * delay),
                                      1e-6 * printed("cmp_noise_uv", 1e6 * noise))
    vout = 1e-6 * printed("vout_az_noise_uv", 1e6 * converter.autozero_noise(p))
    sigma = 1e-6 * printed("trip_noise_uv", 1e6 * converter.trip_noise(comparator.noise, vout))
    printed("code_dark", converter.row_code(p, comparator, 0.0))
    printed("code_full", converter.row_code(p, comparator, figures.FULL_STEP))
    density = converter.code_density(p, comparator, sigma)
    printed("code_inl_lsb", density["inl_lsb"])
    printed("code_dnl_lsb", density["dnl_lsb"])
    printed("missing_codes", density["missing"])


def main():
    header, netlist, folder = environment()
    temperature = os.environ.get("SIGNOFF_TEMP", "")
    try:
        temperature = float(temperature)
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP is {temperature!r}, not a temperature") from None

    fitted = block_parameters(header, netlist, Path(folder))
    fitted["temperature"] = temperature
    p = parameters.from_figures({name: printed(name, value) for name, value in parameters.figures(fitted).items()})

    # derived figures
    for name, value in figures.gains(p).items():
        printed(name, value)
    printed("vos_mv", 1e3 * held.offset(p["inverse"], blocks.VREF))
    dynamics = figures.loop(p)
    printed("beta", dynamics["beta"])
    printed("ugf_mhz", 1e-6 * dynamics["ugf"])
    printed("ugf_az_mhz", 1e-6 * dynamics["ugf_az"])
    printed("slew_v_per_us", 1e-6 * dynamics["slew_rate"])
    printed("wake_us", 1e6 * figures.wake(p))

    # model against transistors on the 1.6 V step
    resistance = blocks.FOLLOWER_OHM + blocks.LINE_OHM
    step = held.column_step(blocks.COLUMN_DARK, blocks.COLUMN_STEP, resistance, p["sink"], fit.SINK_CENTRE)
    model, terms = held.held_output(p, step, blocks.VREF, figures.AMPLIFY_TIME)
    for name in ("offset", "injection_az", "gain_error", "injection_hold"):
        printed(f"{name}_mv", 1e3 * terms[name])
    printed("settling_uv", 1e6 * terms["settling"])
    transistors, column = transistor_cycle(header, netlist, Path(folder))
    printed("col_step_model_mv", 1e3 * step)
    printed("col_step_tran_mv", 1e3 * column)
    printed("vout_model_v", model)
    printed("vout_tran_v", transistors)
    printed("agree_mv", 1e3 * abs(model - transistors))

    # converter on the comparator's own runs
    converter_figures(p, *comparator_runs(header, netlist, Path(folder)))


if __name__ == "__main__":
    try:
        main()
    except (ModelError, RecordError) as error:
        sys.exit(f"model: {error}")
