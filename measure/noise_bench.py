#!/usr/bin/env python3
"""Noise per CDS sample at the column, from .noise of the auto-zero and amplify configurations."""
import math
import os
import sys
from pathlib import Path

import numpy as np

import noise
from records import RecordError, emit
from spicerun import cut_instance, environment, run

ROOT = Path(__file__).resolve().parent.parent
HOLD_CAPACITANCE = 1.0e-12
SAMPLE_INTERVAL = 1.0e-6
SPLIT_TOLERANCE = 1e-3
DC_OUT = {"autozero": 0.7, "amplify": 1.5}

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

# Each device's share of the output goes to the block it belongs to, found by its instance path
# (top level, or below xc in the cds stage). Anything unlisted is counted as other.
SOURCES = {
    "xsf": "column", "xsel": "column", "xline": "column", "xsink": "column",
    "xbias": "bias", "rvref": "reference",
    "xc.xota": "ota",
    "xc.xsaz": "reset_switch", "xc.xsaz_dummy": "reset_switch",
    "xc.xshold_n": "hold_switch", "xc.xshold_p": "hold_switch",
}
BIAS_LINES = ("vbp", "vcp", "vcn", "vbn")

CONFIGURATIONS = {
    "autozero": dict(az="{vdd}", az_b="0", output="v(reset_sample)", vfd="{vdd-1.1}"),
    "amplify": dict(az="0", az_b="{vdd}", output="v(vout)", vfd="{vdd-1.6}"),
}

# The bias reaches the output through the sink's gate line and through the OTA's four lines. Each
# path alone is seen with the other path's lines replaced by quiet copies. A quiet copy passes the
# line's dc through a noiseless 1 Mohm into 1 F, so its noise is gone from 1 Hz up and every
# operating point stays the same.
QUIET = "r{line}_quiet {line} {line}_quiet 1meg noisy=0\nc{line}_quiet {line}_quiet 0 1\n"


def source(name):
    """Source block of a per-device spectrum such as onoise_n.xc.xota.x3.nsg13_hv_nmos or onoise_rvref."""
    device = name.removeprefix("onoise_")
    path = device.split(".")[1:] if "." in device else [device]
    for depth in (2, 1):
        block = SOURCES.get(".".join(path[:depth]))
        if block:
            return block
    return "other"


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


def column(vfd, quiet=None):
    """The pixel's follower on a noiseless fd, the line and the sink."""
    gate = "vbn_quiet" if quiet == "sink" else "vbn"
    return f"""vfd fd 0 dc {vfd} ac 1
vsel sel 0 {{vdd}}
{follower((ROOT / 'spice' / 'pixel.sp').read_text())}
xline col_pix col rows 0 column_line
vrows rows 0 1.0
xsink col {gate} 0 col_sink
""" + (QUIET.format(line="vbn") if quiet == "sink" else "")


def fixture(header, netlist, cds, az, az_b, column_lines, quiet=None):
    """Bias, column and the cds stage."""
    suffix = "_quiet" if quiet == "ota" else ""
    lines = " ".join(line + suffix for line in BIAS_LINES)
    quiet_lines = "".join(QUIET.format(line=line) for line in BIAS_LINES) if quiet == "ota" else ""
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
xc col vref vout az az_b hold hold_b 0 avdd 0 {lines} cds
{quiet_lines}xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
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


def deck(header, netlist, configuration, weights=None, quiet=None):
    settings = CONFIGURATIONS[configuration]
    cds = (ROOT / "spice" / "cds.sp").read_text()
    if configuration == "amplify":
        cds = cut_instance(cds, "cds", "xota", "ota_dc")
    text = fixture(header, netlist, cds, settings["az"], settings["az_b"], column(settings["vfd"], quiet), quiet)
    if configuration == "autozero":
        on_column, on_output, on_summing = weights
        text += (f"breset reset_sample 0 v = {on_column:.6g} * (v(xc.sum) - v(col))"
                 f" + {on_output:.6g} * (v(xc.sum) - v(xc.amp)) + {on_summing:.6g} * v(xc.sum)\n")
    name = run_name(configuration, quiet)
    return text + f"""
.control
set num_threads=1
op
let dc_out = v(xc.amp)
echo "dc_out_v = $&dc_out"
noise {settings['output']} vfd dec 20 1 1e10 1
setplot noise1
set filetype=binary
write {name}.raw
.endc
.end
"""


def run_name(configuration, quiet=None):
    return f"{configuration}_{quiet}_quiet" if quiet else configuration


def spectra(header, netlist, folder, configuration, weights, quiet=None):
    """Weighted power of the whole output and of each source block, in V^2 at the output.

    The per-device rawfile is large, so it is reduced to the source blocks' spectra and removed.
    """
    name = run_name(configuration, quiet)
    figures = run(deck(header, netlist, configuration, weights, quiet), folder, name)
    expected = DC_OUT[configuration]
    if abs(figures.get("dc_out_v", -1) - expected) > 0.2:
        raise RecordError(f"{name}: OTA output at {figures.get('dc_out_v')} V, not near {expected} V")
    raw = Path(folder) / f"{name}.raw"
    frequency, densities = noise.load_raw(raw)
    sources = noise.by_source(densities, source)
    blocks = sorted(sources)
    table = np.column_stack([frequency] + [np.sqrt(sources[block]) for block in blocks])
    np.savetxt(Path(folder) / f"{name}_sources.txt", table, fmt="%.6e", header=" ".join(["frequency"] + blocks),
               comments="")
    raw.unlink()
    total = noise.weighted_power(frequency, densities["onoise_spectrum"], SAMPLE_INTERVAL)
    return total, {block: noise.weighted_power(frequency, sources[block], SAMPLE_INTERVAL) for block in blocks}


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

    # spectra of both samples, and of each bias path alone
    weights = noise.reset_weights(cs, cf, cp)
    whole, shares = {}, {}
    for configuration in CONFIGURATIONS:
        arguments = (header, netlist, folder, configuration, weights if configuration == "autozero" else None)
        whole[configuration], shares[configuration] = spectra(*arguments)
        through_sink = spectra(*arguments, quiet="ota")[1].get("bias", 0.0)
        through_ota = spectra(*arguments, quiet="sink")[1].get("bias", 0.0)
        shares[configuration]["bias_column"], shares[configuration]["bias_ota"] = noise.split_shared(
            shares[configuration].pop("bias", 0.0), through_sink, through_ota)

    # each sample's kT/C counted once
    reset_switch = shares["autozero"].get("reset_switch", 0.0)
    hold_switch = shares["amplify"].get("hold_switch", 0.0)
    expected_reset = noise.reset_ktc(cs, cf, cp, kelvin)
    emit("vn_reset_switch_uv", 1e6 * math.sqrt(reset_switch))
    emit("vn_reset_ktc_uv", 1e6 * math.sqrt(expected_reset))
    emit("vn_hold_switch_uv", 1e6 * math.sqrt(hold_switch) / noise.GAIN)
    autozero = whole["autozero"] - reset_switch
    amplify = whole["amplify"] - hold_switch
    if autozero < 0 or amplify < 0:
        raise RecordError("a switch's share exceeds the whole spectrum of its sample")
    total, terms = noise.per_sample(autozero, max(reset_switch, expected_reset), amplify,
                                    HOLD_CAPACITANCE, kelvin, hold_switch)
    for name, value in terms.items():
        emit(f"vn_{name}_uv", 1e6 * value)
    emit("vn_in_uv", 1e6 * total)

    # the same power by source, referred to the column
    sources = noise.source_terms(shares, terms["reset"] ** 2, terms["hold"] ** 2)
    for name, value in sources.items():
        if name not in terms:
            emit(f"vn_{name}_uv", 1e6 * math.sqrt(value))
    emit("vn_column_bias_uv", 1e6 * math.sqrt(noise.referred(shares, "bias_column")))
    emit("vn_ota_autozero_uv", 1e6 * math.sqrt(shares["autozero"].get("ota", 0.0)))
    emit("vn_ota_amplify_uv", 1e6 * math.sqrt(shares["amplify"].get("ota", 0.0)) / noise.GAIN)
    error = noise.split_error(sources, total)
    emit("vn_split_error_pct", 100 * error)
    if abs(error) > SPLIT_TOLERANCE:
        raise RecordError(f"the terms by source miss the total by {100 * error:.3g}%")


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"noise: {error}")
