#!/usr/bin/env python3
"""Noise per CDS sample at the column, from .noise of the auto-zero and amplify configurations."""
import math
import os
import sys
from pathlib import Path

import noise
from records import RecordError, emit
from spicerun import cut_instance, environment, run

ROOT = Path(__file__).resolve().parent.parent
HOLD_CAPACITANCE = 1.0e-12
SAMPLE_INTERVAL = 1.0e-6

# The amplify copy needs a dc path across the open S_az. These resistors are noiseless and set
# the OTA output near 1.5 V, their corner is near 60 kHz.
DC_PATH = """
.subckt ota_dc inp inn out avdd vss vbp vcp vcn vbn pd_hv
xcore inp inn out avdd vss vbp vcp vcn vbn pd_hv ota
rdc_feedback out inn 10meg noisy=0
rdc_ground inn vss 8.75meg noisy=0
.ends ota_dc
"""

# The held copy measures the capacitance on the summing node as it is just after S_az opens:
# S_az off, its dummy on, the OTA output and amp held, 1 V of ac on the summing node.
HELD = """
.subckt ota_held inp inn out avdd vss vbp vcp vcn vbn pd_hv
xcore inp inn core avdd vss vbp vcp vcn vbn pd_hv ota
vcore core vss dc 0.7
vsum inn vss dc 0.7 ac 1
vamp out vss dc 0.7
.ends ota_held
"""
PROBE_FREQUENCY = 1e6

# the switch's own spectra, taken out of the auto-zero spectrum before kT/C is added
SWITCHES = ("onoise_n.xc.xsaz.nsg13_hv_nmos", "onoise_n.xc.xsaz_dummy.nsg13_hv_nmos")
SWITCH_NAMES = ("switch", "dummy")

CONFIGURATIONS = {
    "autozero": dict(az="{vdd}", az_b="0", output="v(reset_sample)", vfd="{vdd-1.1}"),
    "amplify": dict(az="0", az_b="{vdd}", output="v(xc.amp)", vfd="{vdd-1.6}"),
}


def follower(pixel):
    """The pixel's follower and select devices, with fd and sel on bench nodes."""
    lines = [line for line in pixel.splitlines() if line.split()[:1] in (["xsf"], ["xsel"])]
    if len(lines) != 2:
        raise RecordError("pixel has no single xsf and xsel device")
    rename = {"fd": "fd", "vdd_pix": "avdd", "src": "src", "col": "col_pix", "sel": "sel", "vss": "0"}
    devices = []
    for line in lines:
        words = line.split("$")[0].split()
        nodes = [rename[node] for node in words[1:5]]
        devices.append(" ".join([words[0]] + nodes + words[5:]))
    return "\n".join(devices)


def column(vfd):
    """The pixel's follower on a noiseless fd, the line and the sink."""
    return f"""vfd fd 0 dc {vfd} ac 1
vsel sel 0 {{vdd}}
{follower((ROOT / 'spice' / 'pixel.sp').read_text())}
xline col_pix col rows 0 column_line
vrows rows 0 1.0
xsink col vbn 0 col_sink"""


def fixture(header, netlist, cds, az, az_b, column_lines):
    """Bias, column and the cds stage."""
    return f"""* crucds noise
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'column_line.sp'}
{cds}
{DC_PATH}
{HELD}
vavdd avdd 0 {{vdd}}
vpdb pd_b 0 {{vdd}}
xbias avdd 0 0 pd_b vbp vcp vcn vbn bias_ok bias

* column
{column_lines}

* cds with hold closed, as at both samples
vvref vref_src 0 0.7
rvref vref_src vref 2k
cvref vref 0 10p
vaz az 0 {az}
vazb az_b 0 {az_b}
vhold hold 0 {{vdd}}
vholdb hold_b 0 0
xc col vref vout az az_b hold hold_b 0 avdd 0 vbp vcp vcn vbn cds
xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f
"""


def capacitance_deck(header, netlist):
    cds = cut_instance((ROOT / "spice" / "cds.sp").read_text(), "cds", "xota", "ota_held")
    return fixture(header, netlist, cds, "0", "{vdd}", "vcol_probe col 0 dc 1.2") + f"""
.control
set num_threads=1
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let i_sum = imag(i(v.xc.xota.vsum))
let i_amp = imag(i(v.xc.xota.vamp))
let i_col = imag(i(vcol_probe))
echo "i_sum_imag = $&i_sum"
echo "i_amp_imag = $&i_amp"
echo "i_col_imag = $&i_col"
.endc
.end
"""


def deck(header, netlist, configuration, weights=None):
    settings = CONFIGURATIONS[configuration]
    cds = (ROOT / "spice" / "cds.sp").read_text()
    if configuration == "amplify":
        cds = cut_instance(cds, "cds", "xota", "ota_dc")
    text = fixture(header, netlist, cds, settings["az"], settings["az_b"], column(settings["vfd"]))
    saved, lets = "onoise_spectrum", ""
    if configuration == "autozero":
        on_column, on_output, on_summing = weights
        text += (f"breset reset_sample 0 v = {on_column:.6g} * (v(xc.sum) - v(col))"
                 f" + {on_output:.6g} * (v(xc.sum) - v(xc.amp)) + {on_summing:.6g} * v(xc.sum)\n")
        saved += " " + " ".join(SWITCH_NAMES)
        lets = "".join(f"let {name} = {vector}\n" for name, vector in zip(SWITCH_NAMES, SWITCHES))
    return text + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let dc_out = v(xc.amp)
echo "dc_out_v = $&dc_out"
noise {settings['output']} vfd dec 20 1 1e10 1
setplot noise1
{lets}wrdata {configuration}.txt {saved}
.endc
.end
"""


def capacitances(figures):
    """Cs, Cf and Cp in F from the imaginary parts of the probe currents that the capacitance deck printed."""
    values = {name: figures[f"{name}_imag"] for name in ("i_sum", "i_amp", "i_col") if f"{name}_imag" in figures}
    missing = [name for name in ("i_sum", "i_amp", "i_col") if name not in values]
    if missing:
        raise RecordError(f"the capacitance run printed no {', '.join(missing)}")
    total = noise.capacitance(1j * values["i_sum"], PROBE_FREQUENCY)
    cs = noise.capacitance(1j * values["i_col"], PROBE_FREQUENCY)
    cf = noise.capacitance(1j * values["i_amp"], PROBE_FREQUENCY)
    cp = total - cs - cf
    if cp < 0:
        raise RecordError(f"summing node total {total:.4g} F is below Cs plus Cf")
    return cs, cf, cp


def main():
    header, netlist, folder = environment()
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not kelvin > 0:
        raise RecordError("SIGNOFF_TEMP is not set")

    # summing node capacitances
    cs, cf, cp = capacitances(run(capacitance_deck(header, netlist), folder, "capacitance"))
    emit("cs_ff", 1e15 * cs)
    emit("cf_ff", 1e15 * cf)
    emit("cp_ff", 1e15 * cp)

    # spectra of both samples
    power, switch_power = {}, 0.0
    for configuration, expected in (("autozero", 0.7), ("amplify", 1.5)):
        weights = noise.reset_weights(cs, cf, cp) if configuration == "autozero" else None
        figures = run(deck(header, netlist, configuration, weights), folder, configuration)
        if abs(figures.get("dc_out_v", -1) - expected) > 0.2:
            raise RecordError(f"{configuration}: OTA output at {figures.get('dc_out_v')} V, not near {expected} V")
        names = ("onoise_spectrum",) + (SWITCH_NAMES if configuration == "autozero" else ())
        frequency, densities = noise.load_spectra(Path(folder) / f"{configuration}.txt", names)
        weight = noise.cds_weight(frequency, SAMPLE_INTERVAL)
        power[configuration] = noise.integrate(frequency, densities["onoise_spectrum"] * weight)
        if configuration == "autozero":
            switch_power = sum(noise.integrate(frequency, densities[name] * weight) for name in SWITCH_NAMES)

    # reset kT/C, counted once
    expected_reset = noise.reset_ktc(cs, cf, cp, kelvin)
    emit("vn_reset_switch_uv", 1e6 * math.sqrt(switch_power))
    emit("vn_reset_ktc_uv", 1e6 * math.sqrt(expected_reset))
    autozero = power["autozero"] - switch_power
    if autozero < 0:
        raise RecordError("the switch's share exceeds the whole auto-zero spectrum")
    total, terms = noise.per_sample(autozero, max(switch_power, expected_reset), power["amplify"],
                                    HOLD_CAPACITANCE, kelvin)
    for name, value in terms.items():
        emit(f"vn_{name}_uv", 1e6 * value)
    emit("vn_in_uv", 1e6 * total)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"noise: {error}")
