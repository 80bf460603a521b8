#!/usr/bin/env python3
"""Loop phase margins of the CDS stage, with the OTA output cut for double injection."""
import sys
from pathlib import Path

from records import RecordError, emit, load
from spicerun import cut_instance, environment, run

ROOT = Path(__file__).resolve().parent.parent

# The cut sits at the OTA output ahead of Cf and S_az. The 10 Mohm pair only gives the amplify
# copy a dc path that holds its output near 1.5 V (corner near 60 kHz).
CUT = """
.subckt ota_cut inp inn out avdd vss vbp vcp vcn vbn pd_hv boost_b
xcore inp inn core avdd vss vbp vcp vcn vbn pd_hv boost_b ota
vprobe out core dc 0 ac {probe_v}
iprobe vss core dc 0 ac {probe_i}
rdc_feedback out inn 10meg
rdc_ground inn vss 8.75meg
.ends ota_cut
"""


# The bias has a dead state, with its loop off and vbn_core held high by junction leakage alone,
# which gmin and source stepping found for the extracted bias at slow_cold. A wake-up never
# reaches it, because every line starts clamped. So the same circuit is first woken from power-down
# in a transient, and its final node voltages seed the operating point of the ac runs.
WAKE_SOURCES = {
    "vpd pd_hv 0 0": "vpd pd_hv 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)",
    "vpdb pd_hv_b 0 {vdd}": "vpdb pd_hv_b 0 pwl(0 0 1u 0 1.01u {vdd})",
}
WAKE_CONTROL = """.control
set num_threads=1
option interp
tran 1u 30u 0 10n uic
set wr_singlescale
set wr_vecnames
wrdata wake.txt all
.endc
"""


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise RecordError(f"{old!r} found {text.count(old)} times in the stability loop")
    return text.replace(old, new)


def wake_loop(loop):
    """The stability loop with pd released at 1 us and a transient in place of the ac runs."""
    for old, new in WAKE_SOURCES.items():
        loop = replace_once(loop, old, new)
    start, end = loop.find(".control"), loop.find(".endc")
    if start < 0 or end < start:
        raise RecordError("the stability loop has no control section")
    return loop[:start] + WAKE_CONTROL + loop[end + len(".endc"):]


def nodesets(record):
    """.nodeset lines for every circuit node at the last sample of a wake record."""
    names = [name for name in record if name != "time" and "#" not in name and not name.startswith("n.")]
    if not names:
        raise RecordError("the wake record holds no node voltage")
    lines, line = [], ".nodeset"
    for name in sorted(names):
        item = f" v({name})={float(record[name][-1]):.6g}"
        if len(line) + len(item) > 200:
            lines.append(line)
            line = "+"
        line += item
    return "\n".join(lines + [line]) + "\n"


def deck(header, netlist, cds, loop, seeds=""):
    return "\n".join([
        "* cds loop phase margins",
        f".include {header}",
        f".include {netlist}",
        ".param probe_v=1 probe_i=0",
        # The capacitor array is not drawn, and a cell without a layout fails the ota configuration,
        # so the bench takes its schematic from spice/ as it takes the parent cds.
        (ROOT / "spice" / "sc_array.sp").read_text(),
        cut_instance(cds, "cds", "xota", "ota_cut"),
        CUT,
        seeds,
        loop,
        ".end",
        "",
    ])


def main():
    header, netlist, folder = environment()
    cds = (ROOT / "spice" / "cds.sp").read_text()
    loop = (ROOT / "benches" / "stability_loop.sp").read_text()
    run(deck(header, netlist, cds, wake_loop(loop)), folder, "wake")
    seeds = nodesets(load(Path(folder) / "wake.txt"))
    figures = run(deck(header, netlist, cds, loop, seeds), folder, "stability")
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"stability: {error}")
