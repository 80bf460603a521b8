#!/usr/bin/env python3
"""Comparator noise referred to vout, from .noise of its comparison state and of its auto-zero sample.

The comparison state has the first stage balanced at a level and the second stage still switched,
as just before the trip, and its noise is taken at the second stage's gates. The auto-zero sample
is what the storage capacitors keep when their switches open: the charge of a storage node,
(xa - xb) - k (oa - ob) with k the share of the first stage's output that reaches the gates. Both
are referred to vout by the gain from vout to the second stage's gates, and both spectra carry the
weight 1 - cos(2 pi f T) of two samples T apart, so the flicker noise that the auto-zero removes is
not counted.
"""
import math
import re
import sys
from pathlib import Path

import noise
from noise_bench import check_newton_start, printed_levels
from stability_bench import nodesets
from records import RecordError, emit
from spicerun import environment, run

CYCLE = 50e-9
AZ_LEVEL = 0.7
# levels of vout above its auto-zero level at which the comparison state is taken
LEVELS = {"dark": 0.0, "full": 1.6}
PROBE_FREQUENCY = 1e6
# The two samples of a conversion lie at most from caz's fall (cycle 19) to the end of the window
# (cycle 93.2) apart.
INTERVAL = (93.2 - 19) * CYCLE
# the second stage's gates apart, ramp side high, which holds that stage switched as before the trip
SWITCHED = 0.1
# largest distance of a floating node's operating point from the level it is set to
LEVEL_TOLERANCE = 1e-3

FLOATING = ("ga", "gb", "xa", "xb")
PROBE_PORTS = "g_dc xa_dc xb_dc store"
# Each path is 1 Gohm without noise, so it sets the dc level alone and shunts nothing above a few
# kHz. The storage expression is made of controlled sources, which are noiseless.
PROBE_LINES = """rdc_ga ga g_dc 1e9 noisy=0
rdc_gb gb g_dc 1e9 noisy=0
rdc_xa xa xa_dc 1e9 noisy=0
rdc_xb xb xb_dc 1e9 noisy=0
estore_x store_o vss xa xb 1
estore store store_o oa ob {-coupling}
"""

# nodes that move with the input level, whose starting level at full scale is the dark one's moved up
FOLLOWING = ("xn.ga", "xn.gb", "xn.tail1")
# nodes that the bench's sources set, which get no starting level
SOURCE_NODES = {"avdd", "vddl", "pd_hv", "pd_hv_b", "vout", "ramp", "caz", "caz_b", "g_dc", "xa_dc", "xb_dc", "store"}

# The input switches open before the storage switches, so the storage takes back whatever they
# sampled, and their share of the auto-zero sample is left out.
TAKEN_BACK = "input_switch"

# blocks by the instance names inside the comparator
BLOCKS = {
    "xa1": "pair", "xb1": "pair", "xna": "pair", "xnb": "pair",
    "xra": "load", "xrb": "load",
    "xt1": "tail", "xt1c": "tail",
    "xrst_xa": "storage_switch", "xrst_xb": "storage_switch",
    "xrst_a": "input_switch", "xrst_b": "input_switch",
    "xa2": "second_stage", "xb2": "second_stage", "xm2d": "second_stage", "xm2o": "second_stage",
    "xt2": "second_stage", "xt2c": "second_stage",
    "xvb_src": "reference", "xvb_pair": "reference", "xvb_tail": "reference",
}


def probe_cell(netlist):
    """The comparator of a netlist as comparator_probe, with noiseless dc paths and the storage expression."""
    match = re.search(r"^\.subckt\s+comparator\s+([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise RecordError("the netlist holds no comparator subcircuit")
    ports, body = match.group(1).strip(), match.group(2)
    nodes = set(re.findall(r"[A-Za-z_][\w.]*", body))
    missing = [node for node in FLOATING + ("oa", "ob", "vb") if node not in nodes]
    if missing:
        raise RecordError(f"the comparator has no node {', '.join(missing)}")
    return f".subckt comparator_probe {ports} {PROBE_PORTS} coupling=0\n{body}{PROBE_LINES}.ends comparator_probe\n"


def block(name):
    """Block of a per-device spectrum such as onoise_n.xn.xa1.nsg13_hv_nmos, by its comparator instance."""
    parts = name.removeprefix("onoise_").split(".")
    if len(parts) >= 3 and parts[1] == "xn":
        return BLOCKS.get(parts[2], "other")
    if len(parts) >= 3 and parts[1] == "xbias":
        return "bias"
    return "other"


def fixture(header, netlist, caz, level, floating, weight=0.0, seeds=""):
    """Bias and comparator with vout and ramp at a level above auto-zero and the floating nodes set."""
    on, off = ("{vdd}", "0") if caz else ("0", "{vdd}")
    return f"""* crucds comparator noise
.include {header}
.include {netlist}
{probe_cell(Path(netlist).read_text())}
* From its starting levels at full scale, Newton's method took more than the default 100 steps at
* slow_cold, and a transient operating point would leave the gates where they were.
.option itl1=1000
vavdd avdd 0 {{vdd}}
vvddl vddl 0 {{vddl}}
vpd pd_hv 0 0
vpdb pd_hv_b 0 {{vdd}}
xbias avdd 0 pd_hv pd_hv_b vbp vcp vcn vbn bias_ok bias
vin vout 0 dc {AZ_LEVEL + level:.6g} ac 1
vramp ramp 0 dc {AZ_LEVEL + level:.6g}
vcaz caz 0 {on}
vcazb caz_b 0 {off}
vg g_dc 0 {floating['ga']:.6g}
vxa xa_dc 0 {floating['xa']:.6g}
vxb xb_dc 0 {floating['xb']:.6g}
xn vout ramp caz caz_b cmp pd_hv pd_hv_b avdd vddl 0 vbp vcp vcn vbn g_dc xa_dc xb_dc store comparator_probe
+ coupling={weight:.6g}
cload cmp 0 5f
{seeds}"""


def levels(reset, level):
    """Levels of the floating nodes in the comparison state: the gates up by the step, stage 2 switched."""
    return {"ga": reset + level, "gb": reset + level, "xa": reset, "xb": reset + SWITCHED}


def reference_deck(header, netlist):
    return fixture(header, netlist, True, 0.0, {node: 0.0 for node in FLOATING}) + """
.control
set num_threads=1
op
print all > reference_op.txt
let vb = v(xn.vb)
echo "vb_v = $&vb"
.endc
.end
"""


def op_lines():
    return "\n".join(f'let {node}_level = v(xn.{node})\necho "{node}_v = $&{node}_level"' for node in FLOATING)


def spectrum(name, output):
    return f"""noise {output} vin dec 20 1 10g 1
setplot noise1
set filetype=binary
write {name}.raw
"""


def comparison_deck(header, netlist, name, level, reset, seeds):
    return fixture(header, netlist, False, level, levels(reset, level), seeds=seeds) + f"""
.control
set num_threads=1
op
print all > {name}_op.txt
{op_lines()}
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let gain = abs(v(xn.xa) - v(xn.xb))
let coupling = abs((v(xn.xa) - v(xn.xb)) / (v(xn.oa) - v(xn.ob)))
echo "gain = $&gain"
echo "coupling = $&coupling"
{spectrum(name, "v(xn.xa, xn.xb)")}.endc
.end
"""


def sample_deck(header, netlist, name, reset, coupling, seeds):
    # store is a port and has its top-level name alone. ngspice's .noise ends in a segmentation fault
    # on an output node that does not exist, such as xn.store.
    return fixture(header, netlist, True, 0.0, {node: reset for node in FLOATING}, coupling, seeds) + f"""
.control
set num_threads=1
{spectrum(name, "v(store)")}.endc
.end
"""


def seeds(path, shift=0.0):
    """.nodeset lines from an operating point that ngspice printed as name = value, leaving out the bench's own sources.

    The nodes that follow the input level are moved up by shift.
    """
    return nodesets({name: [value + (shift if name in FOLLOWING else 0.0)]
                     for name, value in printed_levels(path).items() if name not in SOURCE_NODES})


def check_levels(printed, expected, name):
    """Every floating node must sit at its level, or the spectra belong to another state."""
    for node, level in expected.items():
        value = printed.get(f"{node}_v")
        if value is None:
            raise RecordError(f"{name} printed no level for {node}")
        if abs(value - level) > LEVEL_TOLERANCE:
            raise RecordError(f"{name}: {node} at {value:.4f} V, set to {level:.4f} V")


def check_direct_start(log):
    """The operating point must come from Newton's method, since a transient one leaves the gates where they were."""
    check_newton_start(log, "the comparator")


def shares(path):
    """Frequency, the whole spectrum and the spectra by block of a rawfile, in V^2/Hz."""
    frequency, densities = noise.load_raw(path)
    return frequency, densities["onoise_spectrum"], noise.by_source(densities, block)


def weighted(frequency, density):
    return noise.weighted_power(frequency, density, INTERVAL)


def comparison_power(frequency, total, by_block, gain):
    """Power referred to vout of the comparison state. The load resistors must make noise."""
    if "load" not in by_block or not weighted(frequency, by_block["load"]) > 0:
        raise RecordError("the load resistors make no noise")
    if not gain > 0:
        raise RecordError("no gain from vout to the second stage")
    return weighted(frequency, total) / gain**2


def sample_power(frequency, total, by_block, gain):
    """Power referred to vout that the storage keeps, and the storage switches' share of it.

    The input switches' share is left out, since the storage takes it back.
    """
    if "storage_switch" not in by_block or not weighted(frequency, by_block["storage_switch"]) > 0:
        raise RecordError("the storage switches make no noise")
    if not gain > 0:
        raise RecordError("no gain from vout to the second stage")
    kept = total - by_block.get(TAKEN_BACK, 0 * total)
    return weighted(frequency, kept) / gain**2, weighted(frequency, by_block["storage_switch"]) / gain**2


def figures(compared, sampled, switches):
    """{figure: value} in mV from the powers in V^2 of each comparison level, of the sample and of its switches."""
    if not compared or not all(value >= 0 for value in compared.values()) or not 0 <= switches <= sampled:
        raise RecordError("the noise terms need a comparison power, a sample power and its switches' share")
    result = {f"noise_{level}_mv": 1e3 * math.sqrt(power) for level, power in compared.items()}
    result["noise_sample_mv"] = 1e3 * math.sqrt(sampled)
    result["noise_sample_switches_mv"] = 1e3 * math.sqrt(switches)
    result["noise_mv"] = 1e3 * math.sqrt(max(compared.values()) + sampled)
    return result


def noise_figures(header, netlist, folder):
    """Every figure of the noise runs in folder, in the order the bench prints them."""
    folder = Path(folder)
    result = {}
    printed = run(reference_deck(header, netlist), folder, "reference")
    if "vb_v" not in printed:
        raise RecordError("the reference run printed no vb_v")
    reset = printed["vb_v"]
    base = seeds(folder / "reference_op.txt")

    # comparison state at each level, each started from the one before
    compared, gains = {}, {}
    start, previous = base, None
    for level_name, level in LEVELS.items():
        name = f"compare_{level_name}"
        expected = levels(reset, level)
        if previous:
            start = seeds(folder / f"compare_{previous[0]}_op.txt", level - previous[1])
        start += "".join(f".nodeset v(xn.{node})={value:.6g}\n" for node, value in expected.items())
        values = run(comparison_deck(header, netlist, name, level, reset, start), folder, name)
        check_direct_start(folder / f"{name}.log")
        check_levels(values, expected, name)
        missing = [key for key in ("gain", "coupling") if key not in values]
        if missing:
            raise RecordError(f"{name} printed no {', '.join(missing)}")
        gains[level_name] = values
        frequency, total, by_block = shares(folder / f"{name}.raw")
        compared[level_name] = comparison_power(frequency, total, by_block, values["gain"])
        result[f"gain_{level_name}"] = values["gain"]
        previous = (level_name, level)

    # auto-zero sample, with the dark level's coupling, since auto-zero sits at the dark level
    coupling = gains["dark"]["coupling"]
    run(sample_deck(header, netlist, "sample", reset, coupling, base), folder, "sample")
    check_direct_start(folder / "sample.log")
    frequency, total, by_block = shares(folder / "sample.raw")
    sampled, switches = sample_power(frequency, total, by_block, gains["dark"]["gain"])
    result["coupling"] = coupling
    return result | figures(compared, sampled, switches)


def main():
    for name, value in noise_figures(*environment()).items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"comparator_noise: {error}")
