#!/usr/bin/env python3
"""Model bench: block runs at the corner, fitted parameters, and the model's held output against the transistors'."""
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import blocks
import figures
import fit
import held
import noise_bench
import parameters
from held import ModelError
from records import RecordError, load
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


if __name__ == "__main__":
    try:
        main()
    except (ModelError, RecordError) as error:
        sys.exit(f"model: {error}")
