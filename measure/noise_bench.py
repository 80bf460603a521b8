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
from stability_bench import nodesets

ROOT = Path(__file__).resolve().parent.parent
HOLD_CAPACITANCE = 1.0e-12
SAMPLE_INTERVAL = 1.0e-6
SPLIT_TOLERANCE = 1e-3
SUMMING_LEVEL = 0.7
DC_OUT = {"autozero": SUMMING_LEVEL, "amplify": 1.5}

# gains of a run, and the one whose figures carry no gain in their names
GAINS = (4, 16)
REFERENCE_GAIN = 4

# sections B and C in at each gain, the unit count of every section, and its two plates
SECTIONS = {4: (True, True), 8: (True, False), 16: (False, False)}
FEEDBACK_UNITS = {"A": 1, "B": 1, "C": 2}
PLATES = {
    "A": ("xc.sum", "xc.amp"),
    "B": ("xc.xarray.b_inner", "xc.xarray.b_outer"),
    "C": ("xc.xarray.c_inner", "xc.xarray.c_outer"),
}
RATIO_TOLERANCE = 0.1

# fd below vdd in auto-zero, and its further drop for the amplify copy at gain 4
FD_RESET = 1.1
FD_SIGNAL = 0.5

# The amplify copy needs a dc path across the open S_az. These resistors are noiseless and set
# the OTA output near 1.5 V. The feedback resistor scales with the gain, so its corner with Cf
# stays near 60 kHz at every gain.
FEEDBACK_RESISTANCE = 10e6
DC_PATH = """
.subckt ota_dc inp inn out avdd vss vbp vcp vcn vbn pd_hv boost_b
xcore inp inn out avdd vss vbp vcp vcn vbn pd_hv boost_b ota
rdc_feedback out inn {feedback:.6g} noisy=0
rdc_ground inn vss {ground:.6g} noisy=0
.ends ota_dc
"""

# The held copy measures the capacitance on the summing node as it is just after S_az opens:
# S_az off, its dummy on, the OTA output and amp held, 1 V of ac on the summing node.
HELD = """
.subckt ota_held inp inn out avdd vss vbp vcp vcn vbn pd_hv boost_b
xcore inp inn core avdd vss vbp vcp vcn vbn pd_hv boost_b ota
vcore core vss dc 0.7
vsum inn vss dc 0.7 ac 1
vamp out vss dc 0.7
.ends ota_held
"""
PROBE_FREQUENCY = 1e6

# Each device's share of the output goes to the block it belongs to, found by the longest listed
# start of its instance path (top level, xc.xota, or xc.xarray for the capacitors and switches of
# the cds stage). Anything unlisted is counted as other.
SECTION_SWITCHES = [f"x{section}{switch}" for section in "bc"
                    for switch in ("ser", "out_n", "out_p", "tie_i", "tie_o")]
SOURCES = {
    "xsf": "column", "xsel": "column", "xline": "column", "xsink": "column",
    "xbias": "bias", "rvref": "reference",
    "xc.xota": "ota",
    "xc.xarray.xsaz": "reset_switch", "xc.xarray.xsaz_dummy": "reset_switch",
    "xc.xarray.xshold_n": "hold_switch", "xc.xarray.xshold_p": "hold_switch",
    **{f"xc.xarray.{switch}": "section_switch" for switch in SECTION_SWITCHES},
}
BIAS_LINES = ("vbp", "vcp", "vcn", "vbn")

CONFIGURATIONS = {
    "autozero": dict(az="{vdd}", az_b="0", output="v(reset_sample)"),
    "amplify": dict(az="0", az_b="{vdd}", output="v(vout)"),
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
    for depth in range(len(path), 0, -1):
        block = SOURCES.get(".".join(path[:depth]))
        if block:
            return block
    return "other"


def sections_in(gain):
    """Names of the feedback sections in at a gain, A first."""
    if gain not in SECTIONS:
        raise RecordError(f"no feedback sections for a gain of {gain!r}")
    return ["A"] + [section for section, inside in zip("BC", SECTIONS[gain]) if inside]


def sections(gain):
    """Sources on the four section controls and the OTA's tail boost at a gain, avdd-level.

    The boost is on, boost_b low, wherever section B is out, as lvlshift sets it in a row.
    """
    sections_in(gain)
    lines = []
    for section, inside in zip(("section_b", "section_c"), SECTIONS[gain]):
        high, low = ("{vdd}", "0") if inside else ("0", "{vdd}")
        lines += [f"v{section} {section} 0 {high}", f"v{section}_b {section}_b 0 {low}"]
    lines.append(f"vboost boost_b 0 {'{vdd}' if SECTIONS[gain][0] else '0'}")
    return "\n".join(lines) + "\n"


def fd_level(configuration, gain):
    """The fd level of a configuration. The amplify copy's drop stands for the same output step at every gain."""
    if gain not in SECTIONS:
        raise RecordError(f"no fd level for a gain of {gain!r}")
    if configuration not in CONFIGURATIONS:
        raise RecordError(f"no configuration {configuration!r}")
    drop = FD_RESET + (FD_SIGNAL * REFERENCE_GAIN / gain if configuration == "amplify" else 0)
    return f"{{vdd-{drop:.6g}}}"


def dc_path(gain):
    """The OTA with the noiseless dc path of the amplify copy at a gain."""
    if gain not in SECTIONS:
        raise RecordError(f"no dc path for a gain of {gain!r}")
    feedback = FEEDBACK_RESISTANCE * gain / REFERENCE_GAIN
    ground = feedback * SUMMING_LEVEL / (DC_OUT["amplify"] - SUMMING_LEVEL)
    return DC_PATH.format(feedback=feedback, ground=ground)


def plate_nodesets(gain, output):
    """Starting levels of the switched sections' plates, at the summing node and OTA output, or at vref when out.

    Without them the auto-zero copy at gain 4 falls back to a transient operating point, which costs
    about 1.5 s a run.
    """
    lines = []
    for section in ("B", "C"):
        inner, outer = PLATES[section]
        level = output if section in sections_in(gain) else SUMMING_LEVEL
        lines.append(f".nodeset v({inner})={SUMMING_LEVEL:g} v({outer})={level:g}\n")
    return "".join(lines)


def check_ratio(cs, cf, gain):
    """Cs over Cf must lie within 10% of the gain, or the sections are not in as set."""
    if not (cs > 0 and cf > 0):
        raise RecordError("the gain check needs positive Cs and Cf")
    ratio = cs / cf
    if abs(ratio / noise.stage_gain(gain) - 1) > RATIO_TOLERANCE:
        raise RecordError(f"Cs over Cf is {ratio:.3g} at a gain of {gain}")
    return ratio


def figure_name(name, gain):
    """A figure's name at a gain: unchanged at gain 4, else with gainN before its unit (vn_in_gain16_uv)."""
    stem, _, unit = name.rpartition("_")
    if not stem or not unit:
        raise RecordError(f"the figure {name!r} has no unit at its end")
    noise.stage_gain(gain)
    return name if gain == REFERENCE_GAIN else f"{stem}_gain{gain}_{unit}"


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


def fixture(header, netlist, cds, az, az_b, column_lines, gain, quiet=None):
    """Bias, column and the cds stage with its sections set for a gain."""
    suffix = "_quiet" if quiet == "ota" else ""
    lines = " ".join(line + suffix for line in BIAS_LINES)
    quiet_lines = "".join(QUIET.format(line=line) for line in BIAS_LINES) if quiet == "ota" else ""
    return f"""* crucds noise
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'column_line.sp'}
{cds}
{dc_path(gain)}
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
{sections(gain)}xc col vref vout az az_b hold hold_b section_b section_b_b section_c section_c_b boost_b 0 avdd 0 {lines} cds
{quiet_lines}xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f
"""


def capacitance_deck(header, netlist, gain):
    cds = cut_instance((ROOT / "spice" / "cds.sp").read_text(), "cds", "xota", "ota_held")
    return fixture(header, netlist, cds, "0", "{vdd}", "vcol_probe col 0 dc 1.2", gain) + f"""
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


def deck(header, netlist, configuration, gain, weights=None, quiet=None, seeds=None):
    settings = CONFIGURATIONS[configuration]
    cds = (ROOT / "spice" / "cds.sp").read_text()
    if configuration == "amplify":
        cds = cut_instance(cds, "cds", "xota", "ota_dc")
    column_lines = column(fd_level(configuration, gain), quiet)
    text = fixture(header, netlist, cds, settings["az"], settings["az_b"], column_lines, gain, quiet)
    text += seeds or plate_nodesets(gain, DC_OUT[configuration])
    if configuration == "autozero":
        text += reset_source(weights, gain)
    name = run_name(configuration, gain, quiet)
    save_point = "" if quiet else f"print all > {name}_op.txt\n"
    return text + f"""
.control
set num_threads=1
op
{save_point}let dc_out = v(xc.amp)
echo "dc_out_v = $&dc_out"
noise {settings['output']} vfd dec 20 1 1e10 1
setplot noise1
set filetype=binary
write {name}.raw
.endc
.end
"""


def reset_source(weights, gain):
    """The source whose voltage is the reset sample at the column, the summing node's charge over Cs."""
    on_column, on_output, on_summing = weights
    units = {section: FEEDBACK_UNITS[section] for section in sections_in(gain)}
    terms = [f"{on_column:.6g} * (v(xc.sum) - v(col))"]
    for section, weight in noise.section_weights(on_output, units).items():
        inner, outer = PLATES[section]
        terms.append(f"{weight:.6g} * (v({inner}) - v({outer}))")
    terms.append(f"{on_summing:.6g} * v(xc.sum)")
    return f"breset reset_sample 0 v = {' + '.join(terms)}\n"


def run_name(configuration, gain, quiet=None):
    name = f"{configuration}_{quiet}_quiet" if quiet else configuration
    return name if gain == REFERENCE_GAIN else f"{name}_gain{gain}"


def printed_levels(path):
    """{node: volts} of an operating point that ngspice printed as name = value."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such operating point")
    levels = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            levels[name.strip()] = float(value)
        except ValueError:
            raise RecordError(f"{path}: {line.strip()!r} is not a number") from None
    return levels


def operating_point(path):
    """.nodeset lines for every circuit node of an operating point that ngspice printed as name = value."""
    return nodesets({name: [value] for name, value in printed_levels(path).items()})


def check_newton_start(log, what):
    """The operating point in a log must come from Newton's method, not from a transient."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no such log")
    if "Transient op started" in log.read_text():
        raise RecordError(f"{log.name}: the operating point of {what} came from a transient")


def check_quiet_start(log):
    """A quiet copy's operating point must not come from a transient.

    The .noise analysis solves its own operating point after the op that prints dc_out_v. Where that
    one falls back to a transient, the 1 F of every quiet line is left uncharged and the spectra
    belong to another circuit, although dc_out_v looks right.
    """
    check_newton_start(log, "a quiet copy")


def spectra(header, netlist, folder, configuration, gain, weights, quiet=None, seeds=None):
    """Weighted power of the whole output and of each source block, in V^2 at the output.

    The per-device rawfile is large, so it is reduced to the source blocks' spectra and removed.
    """
    name = run_name(configuration, gain, quiet)
    figures = run(deck(header, netlist, configuration, gain, weights, quiet, seeds), folder, name)
    expected = DC_OUT[configuration]
    if abs(figures.get("dc_out_v", -1) - expected) > 0.2:
        raise RecordError(f"{name}: OTA output at {figures.get('dc_out_v')} V, not near {expected} V")
    if quiet:
        check_quiet_start(Path(folder) / f"{name}.log")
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


def gain_figures(gain, node_capacitances, whole, shares, kelvin):
    """{figure: value} at one gain, from Cs, Cf and Cp in F and the weighted powers of both samples.

    whole holds each sample's power in V^2 at its output, and shares the same by block, the bias
    already split between its two paths.
    """
    if set(whole) != set(CONFIGURATIONS) or set(shares) != set(CONFIGURATIONS):
        raise RecordError("the figures need the whole and the shared power of the autozero and amplify samples")
    cs, cf, cp = node_capacitances
    figures = {"cs_ff": 1e15 * cs, "cf_ff": 1e15 * cf, "cp_ff": 1e15 * cp}
    gain = noise.stage_gain(gain)

    # each sample's kT/C counted once
    reset_switch = shares["autozero"].get("reset_switch", 0.0)
    hold_switch = shares["amplify"].get("hold_switch", 0.0)
    expected_reset = noise.reset_ktc(cs, cf, cp, kelvin)
    figures["vn_reset_switch_uv"] = 1e6 * math.sqrt(reset_switch)
    figures["vn_reset_ktc_uv"] = 1e6 * math.sqrt(expected_reset)
    figures["vn_hold_switch_uv"] = 1e6 * math.sqrt(hold_switch) / gain
    autozero = whole["autozero"] - reset_switch
    amplify = whole["amplify"] - hold_switch
    if autozero < 0 or amplify < 0:
        raise RecordError("a switch's share exceeds the whole spectrum of its sample")
    total, terms = noise.per_sample(autozero, max(reset_switch, expected_reset), amplify,
                                    HOLD_CAPACITANCE, kelvin, gain, hold_switch)
    for name, value in terms.items():
        figures[f"vn_{name}_uv"] = 1e6 * value
    figures["vn_in_uv"] = 1e6 * total

    # the same power by source, referred to the column
    sources = noise.source_terms(shares, terms["reset"] ** 2, terms["hold"] ** 2, gain)
    for name, value in sources.items():
        if name not in terms:
            figures[f"vn_{name}_uv"] = 1e6 * math.sqrt(value)
    figures["vn_column_bias_uv"] = 1e6 * math.sqrt(noise.referred(shares, "bias_column", gain))
    figures["vn_section_switch_uv"] = 1e6 * math.sqrt(noise.referred(shares, "section_switch", gain))
    figures["vn_ota_autozero_uv"] = 1e6 * math.sqrt(shares["autozero"].get("ota", 0.0))
    figures["vn_ota_amplify_uv"] = 1e6 * math.sqrt(shares["amplify"].get("ota", 0.0)) / gain
    figures["vn_split_error_pct"] = 100 * noise.split_error(sources, total)
    return figures


def heading(gain):
    """The line printed ahead of a gain's figures, naming its sections and how its figures are named."""
    in_use = sections_in(gain)
    listed = f"sections {', '.join(in_use[:-1])} and {in_use[-1]}" if len(in_use) > 1 else "section A alone"
    naming = "no gain in their names" if gain == REFERENCE_GAIN else f"gain{gain} before the unit"
    return f"gain {gain}, feedback {listed} in, figures with {naming}"


def noise_at(header, netlist, folder, kelvin, gain):
    """Simulate the stage at one gain and print its figures."""
    printed = run(capacitance_deck(header, netlist, gain), folder, run_name("capacitance", gain))
    cs, cf, cp = capacitances(printed)
    check_ratio(cs, cf, gain)

    # spectra of both samples, and of each bias path alone
    # Gmin and source stepping take most of a run's time, so the runs of the bias paths start from
    # the whole run's operating point, which their quiet copies leave unchanged.
    weights = noise.reset_weights(cs, cf, cp)
    whole, shares = {}, {}
    for configuration in CONFIGURATIONS:
        arguments = (header, netlist, folder, configuration, gain, weights if configuration == "autozero" else None)
        whole[configuration], shares[configuration] = spectra(*arguments)
        seeds = operating_point(Path(folder) / f"{run_name(configuration, gain)}_op.txt")
        through_sink = spectra(*arguments, quiet="ota", seeds=seeds)[1].get("bias", 0.0)
        through_ota = spectra(*arguments, quiet="sink", seeds=seeds)[1].get("bias", 0.0)
        shares[configuration]["bias_column"], shares[configuration]["bias_ota"] = noise.split_shared(
            shares[configuration].pop("bias", 0.0), through_sink, through_ota)

    figures = gain_figures(gain, (cs, cf, cp), whole, shares, kelvin)
    for name, value in figures.items():
        emit(figure_name(name, gain), value)
    error = figures["vn_split_error_pct"] / 100
    if abs(error) > SPLIT_TOLERANCE:
        raise RecordError(f"at a gain of {gain} the terms by source miss the total by {100 * error:.3g}%")


def main():
    header, netlist, folder = environment()
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not kelvin > 0:
        raise RecordError("SIGNOFF_TEMP is not set")

    for gain in GAINS:
        print(heading(gain))
        noise_at(header, netlist, folder, kelvin, gain)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"noise: {error}")
