#!/usr/bin/env python3
"""Noise per CDS sample at the column, from .noise of the auto-zero and amplify configurations."""
import os
import re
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

CONFIGURATIONS = {
    "autozero": dict(az="{vdd}", az_b="0", output="v(col,xc.sum)", vfd="{vdd-1.1}"),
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


def deck(header, netlist, configuration):
    settings = CONFIGURATIONS[configuration]
    cds = (ROOT / "spice" / "cds.sp").read_text()
    if configuration == "amplify":
        cds = cut_instance(cds, "cds", "xota", "ota_dc")
    return f"""* crucds noise, {configuration}
.include {header}
.include {netlist}
.include {ROOT / 'benches' / 'column_line.sp'}
{cds}
{DC_PATH}
vavdd avdd 0 {{vdd}}
vpdb pd_b 0 {{vdd}}
xbias avdd 0 0 pd_b vbp vcp vcn vbn bias_ok bias

* column: the pixel's follower on a noiseless fd, the line and the sink
vfd fd 0 dc {settings['vfd']} ac 1
vsel sel 0 {{vdd}}
{follower((ROOT / 'spice' / 'pixel.sp').read_text())}
xline col_pix col rows 0 column_line
vrows rows 0 1.0
xsink col vbn 0 col_sink

* cds with hold closed, as at both samples
vvref vref_src 0 0.7
rvref vref_src vref 2k
cvref vref 0 10p
vaz az 0 {settings['az']}
vazb az_b 0 {settings['az_b']}
vhold hold 0 {{vdd}}
vholdb hold_b 0 0
xc col vref vout az az_b hold hold_b 0 avdd 0 vbp vcp vcn vbn cds
xnext 0 vout 0 0 sg13_hv_nmos w=4u l=1u
cnext vout 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let dc_out = v(xc.amp)
echo "dc_out_v = $&dc_out"
noise {settings['output']} vfd dec 20 1 1e10
setplot noise1
wrdata {configuration}.txt onoise_spectrum
.endc
.end
"""


def main():
    header, netlist, folder = environment()
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "nan")) + 273.15
    if not kelvin > 0:
        raise RecordError("SIGNOFF_TEMP is not set")
    power = {}
    for configuration, expected in (("autozero", 0.7), ("amplify", 1.5)):
        figures = run(deck(header, netlist, configuration), folder, configuration)
        if abs(figures.get("dc_out_v", -1) - expected) > 0.2:
            raise RecordError(f"{configuration}: OTA output at {figures.get('dc_out_v')} V, not near {expected} V")
        frequency, density = noise.load_spectrum(Path(folder) / f"{configuration}.txt")
        power[configuration] = noise.integrate(frequency, density * noise.cds_weight(frequency, SAMPLE_INTERVAL))
    total, terms = noise.per_sample(power["autozero"], power["amplify"], HOLD_CAPACITANCE, kelvin)
    for name, value in terms.items():
        emit(f"vn_{name}_uv", 1e6 * value)
    emit("vn_in_uv", 1e6 * total)


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"noise: {error}")
