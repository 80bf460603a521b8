#!/usr/bin/env python3
"""SPICE subcircuit that runs a module's compiled gate netlist in Icarus through ngspice's d_cosim."""
import json
import re
import sys
from pathlib import Path

# Every input bridge has the same delay, so edges keep their order and spacing, and the outputs
# rise and fall in about the time a kit cell's output takes at vddl.
INPUT_DELAY = "1p"
OUTPUT_EDGE = "100p"


def clean_name(name):
    """A SPICE node name: a bus bit gain[0] becomes gain_0."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_") or "n"


def ports(json_path, top):
    """(pins, inputs, outputs) of the module as SPICE node names, each in the order the gate netlist declares them."""
    path = Path(json_path)
    if not path.is_file():
        raise SystemExit(f"cosim_spice: {path}: no such netlist")
    design = json.loads(path.read_text())
    module = design.get("modules", {}).get(top)
    if module is None:
        raise SystemExit(f"cosim_spice: {path} has no module {top}")
    pins, inputs, outputs = [], [], []
    for name, port in module["ports"].items():
        names = [clean_name(name)] if len(port["bits"]) == 1 else \
            [f"{clean_name(name)}_{index}" for index in range(len(port["bits"]))]
        if port["direction"] == "input":
            inputs += names
        elif port["direction"] == "output":
            outputs += names
        else:
            raise SystemExit(f"cosim_spice: port {name} of {top} is {port['direction']}, which d_cosim cannot bridge")
        pins += names
    if not inputs or not outputs:
        raise SystemExit(f"cosim_spice: {top} needs inputs and outputs")
    return pins, inputs, outputs


def subcircuit(json_path, top, vvp):
    pins, inputs, outputs = ports(json_path, top)
    digital = lambda names: " ".join(f"d_{name}" for name in names)
    return "\n".join([
        f"* {top}: gate netlist in Icarus through d_cosim, written by flow/cosim_spice.py",
        f".subckt {top} {' '.join(pins)} vddl vss",
        "* The logic draws no supply current here, and vddl and vss only name the pins.",
        f".model {top}_cosim d_cosim simulation=\"ivlng\" sim_args=[\"{Path(vvp).resolve()}\"]",
        f".model {top}_in adc_bridge(in_low={{vddl/2}} in_high={{vddl/2}} rise_delay={INPUT_DELAY} fall_delay={INPUT_DELAY})",
        f".model {top}_out dac_bridge(out_low=0 out_high={{vddl}} t_rise={OUTPUT_EDGE} t_fall={OUTPUT_EDGE})",
        f"a_in [{' '.join(inputs)}] [{digital(inputs)}] {top}_in",
        f"a_logic [{digital(inputs)}] [{digital(outputs)}] {top}_cosim",
        f"a_out [{digital(outputs)}] [{' '.join(outputs)}] {top}_out",
        f".ends {top}",
        "",
    ])


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: cosim_spice.py NETLIST.json TOP COMPILED.vvp OUT.sp")
    Path(sys.argv[4]).write_text(subcircuit(sys.argv[1], sys.argv[2], sys.argv[3]))
