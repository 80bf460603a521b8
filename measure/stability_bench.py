#!/usr/bin/env python3
"""Loop phase margins of the CDS stage, with the OTA output cut for double injection."""
import sys
from pathlib import Path

from records import RecordError, emit
from spicerun import cut_instance, environment, run

ROOT = Path(__file__).resolve().parent.parent

# The cut sits at the OTA output ahead of Cf and S_az. The 10 Mohm pair only gives the amplify
# copy a dc path that holds its output near 1.5 V (corner near 60 kHz).
CUT = """
.subckt ota_cut inp inn out avdd vss vbp vcp vcn vbn pd_hv
xcore inp inn core avdd vss vbp vcp vcn vbn pd_hv ota
vprobe out core dc 0 ac {probe_v}
iprobe vss core dc 0 ac {probe_i}
rdc_feedback out inn 10meg
rdc_ground inn vss 8.75meg
.ends ota_cut
"""


def deck(header, netlist, cds):
    return "\n".join([
        "* cds loop phase margins",
        f".include {header}",
        f".include {netlist}",
        ".param probe_v=1 probe_i=0",
        cut_instance(cds, "cds", "xota", "ota_cut"),
        CUT,
        f".include {ROOT / 'benches' / 'stability_loop.sp'}",
        ".end",
        "",
    ])


def main():
    header, netlist, folder = environment()
    figures = run(deck(header, netlist, (ROOT / "spice" / "cds.sp").read_text()), folder, "stability")
    for name, value in figures.items():
        emit(name, value)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"stability: {error}")
