#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit on the kit's standard-cell SPICE."""
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VDD": "vddl", "VSS": "vss"}


def kit_cells(spice_path):
    pins, bodies = {}, {}
    text = Path(spice_path).read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n.*?^\.ends[^\n]*$", text, re.M | re.I | re.S):
        pins[match.group(1)] = match.group(2).split()
        bodies[match.group(1)] = match.group(0)
    return pins, bodies


def clean_name(name):
    """A SPICE node name: a bus bit gain[0] becomes gain_0."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")).strip("_") or "n"


def net_names(module):
    names = {}
    for name, port in module["ports"].items():
        for index, bit in enumerate(port["bits"]):
            names.setdefault(bit, clean_name(name) if len(port["bits"]) == 1 else f"{clean_name(name)}_{index}")
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        clean = clean_name(name)
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, clean if len(net["bits"]) == 1 else f"{clean}_{index}")
    return names


def convert(json_path, spice_path, top):
    design = json.loads(Path(json_path).read_text())
    module = design["modules"][top]
    pins, bodies = kit_cells(spice_path)
    names = net_names(module)
    ports = [clean_name(port) for port in module["ports"]]

    lines = [
        f"* {top}: gate netlist written by flow/gates_to_spice.py from the Yosys netlist",
        f".subckt {top} {' '.join(ports)} vddl vss",
    ]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in pins:
            raise SystemExit(f"cell {kind} of {instance} has no SPICE subcircuit")
        nodes = []
        for pin in pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1 or not isinstance(bits[0], int):
                raise SystemExit(f"pin {pin} of {instance} ({kind}) is unconnected or constant")
            nodes.append(names[bits[0]])
        lines.append(f"xg{len(lines) - 2} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")

    # kit cells used, copied from the kit at build time so one include serves the benches
    used = sorted({cell["type"] for cell in module["cells"].values()})
    lines.append("")
    lines.append(f"* kit cells copied from {Path(spice_path).name}")
    lines.extend(bodies[kind] + "\n" for kind in used)
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit("usage: gates_to_spice.py NETLIST.json CELLS.spice TOP OUT.sp")
    Path(sys.argv[4]).write_text(convert(sys.argv[1], sys.argv[2], sys.argv[3]))
