"""Decks that a command bench writes around the sign-off tool's header and netlist, and their runs."""
import os
import re
import subprocess
from pathlib import Path

from records import RecordError

# any name = value line, so that a value that is not a number fails rather than goes unseen
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def environment():
    """Header, netlist and run folder given by the sign-off tool."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RecordError(f"not run by the sign-off tool: {', '.join(missing)} unset")
    return [Path(os.environ[name]) for name in names]


def cut_instance(netlist, parent, instance, new_cell):
    """Point one instance of a parent subcircuit at another cell, leaving the rest unchanged."""
    lines = netlist.splitlines()
    inside, found = False, 0
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            inside = words[1] == parent
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == instance:
            lines[index] = " ".join(words[:-1] + [new_cell])
            found += 1
    if found != 1:
        raise RecordError(f"{instance} found {found} times in {parent}")
    return "\n".join(lines) + "\n"


def run(deck, folder, name):
    """Run a deck in ngspice and return the figures it printed; any ngspice error fails."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise RecordError(f"{name}: ngspice failed: {(errors or ['exit %d' % result.returncode])[0]}")
    return read_figures(Path(folder) / f"{name}.log")


def read_figures(path):
    """{name: value} of the name = value lines that a deck printed into its log; a value that is not a number fails."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such log")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RecordError(f"{path}:{number}: {match.group(1)} = {match.group(2)!r} is not a number") from None
    return figures
