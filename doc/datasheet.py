#!/usr/bin/env python3
"""Writes doc/datasheet.md from the record of a sign-off run, the model's figures and the project's sources."""
import argparse
import datetime
import math
import re
import struct
import subprocess
import sys
import tomllib
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "doc"))

from records import RecordError  # noqa: E402
from record import Record, csv_rows, under_header  # noqa: E402

MODEL_HEADER = ["figure", "corner", "value", "unit"]

# row figure of the transistor benches, and the model's figure for the same row
MODEL_FIGURES = {
    "model.agree_mv": "agree_mv",
    "inl.inl_pct": "inl_pct",
    "noise.vn_in_uv": "noise_uv",
    "wake.t_ready_us": "wake_us",
}

# design facts that no source file holds as a number
PIXEL_PITCH_UM = 10
COLUMN_TIME_CONSTANT_NS = 65
SMALL_PIXEL_UM = 3
GATE_RATING_V = 3.3
OTA_GAIN_TARGET_DB = 66

# the capacitor array's unit, cap_cmim 6.45 um square
UNIT_CAPACITANCE_FF = 62.5
UNIT_SIDE_UM = 6.45

PLOTS = ("settle", "inl", "wake", "noise", "offset", "supply")

SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise RecordError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def volts(value):
    """A supply or level in volts, with at least one decimal."""
    text = f"{value:.2f}".rstrip("0")
    return text + "0" if text.endswith(".") else text


def fmt(value):
    """A figure as the tables print it: four significant digits."""
    if not math.isfinite(value):
        raise RecordError(f"figure {value} is not finite")
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


# project sources

class Sources:
    """Project files, read at the recorded commit when one is given, else from the folder."""

    def __init__(self, root, commit=None):
        self.root, self.commit = Path(root), commit

    def text(self, path):
        if self.commit is None:
            file = self.root / path
            if not file.is_file():
                raise RecordError(f"{file}: no such source")
            return file.read_text()
        result = subprocess.run(["git", "-C", str(self.root), "show", f"{self.commit}:{path}"], capture_output=True)
        if result.returncode != 0:
            raise RecordError(f"{path} at commit {self.commit[:7]}: {result.stderr.decode().strip()}")
        return result.stdout.decode()

    def toml(self, path):
        try:
            return tomllib.loads(self.text(path))
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None


def subckt_ports(text, name):
    """Ports of a subcircuit, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise RecordError(f"no subcircuit {name}")


def device_size(text, name):
    """Width in um and finger count of one MOS instance line."""
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == name:
            values = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in values:
                raise RecordError(f"{name} has no width")
            return spice_number(values["w"]) * 1e6, int(values.get("ng", "1"))
    raise RecordError(f"no device {name}")


def capacitance_sum(text, name):
    """Sum of the capacitors inside one subcircuit, in farads."""
    inside, total, found = False, 0.0, 0
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("c") and len(words) >= 4:
            total += spice_number(words[3])
            found += 1
    if not found:
        raise RecordError(f"no capacitor in {name}")
    return total


def deck_parameter(text, name):
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            match = re.search(rf"\b{name}=(\S+)", line)
            if match:
                return spice_number(match.group(1))
    raise RecordError(f"no .param {name}")


def source_value(text, name):
    """Value of a plain dc voltage source line such as 'vvref vref_src 0 0.7'."""
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if len(words) == 4 and words[0] == name:
            return spice_number(words[3])
    raise RecordError(f"no dc source {name}")


def row_phases(text):
    """{signal: (first, last cycle)} from the deck's comment of row phases in cycles."""
    match = re.search(r"row phases in cycles: (.*)", text)
    if not match:
        raise RecordError("no comment of row phases in cycles")
    phases = {}
    for item in match.group(1).split(","):
        found = re.fullmatch(r"\s*(\w+) (\d+)-(\d+)\s*", item)
        if not found:
            raise RecordError(f"row phase {item.strip()!r} is not 'signal first-last'")
        phases[found.group(1)] = (int(found.group(2)), int(found.group(3)))
    for signal in ("sel", "rst", "flush", "az", "tx", "hold"):
        if signal not in phases:
            raise RecordError(f"no row phase for {signal}")
    return phases


def localparam(text, name, required=True):
    match = re.search(rf"localparam\s+(?:int\s+unsigned\s+|int\s+)?{name}\s*=\s*(\d+)", text)
    if not match:
        if required:
            raise RecordError(f"no localparam {name}")
        return None
    return int(match.group(1))


def python_constant(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"no constant {name}")
    return float(match.group(1))


def python_numbers(text, name):
    """A module constant that is a tuple of numbers, such as GAINS = (4.0, 8.0, 16.0)."""
    match = re.search(rf"^{name}\s*=\s*\(([^)]*)\)\s*$", text, re.MULTILINE)
    if not match:
        raise RecordError(f"no tuple constant {name}")
    words = [word.strip() for word in match.group(1).split(",") if word.strip()]
    try:
        numbers = tuple(float(word) for word in words)
    except ValueError:
        raise RecordError(f"{name} holds {match.group(1)!r}, not numbers") from None
    if not numbers or not all(math.isfinite(number) and number > 0 for number in numbers):
        raise RecordError(f"{name} must hold positive numbers")
    return numbers


def device_values(text, name):
    """Parameters of one instance line, {'w': '96u', ...}."""
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if words and words[0] == name:
            return dict(word.split("=", 1) for word in words if "=" in word)
    raise RecordError(f"no device {name}")


def array_units(text):
    """Units of Cs and of each feedback section of sc_array, e.g. {'cs': 16, 'a': 1, 'b': 1, 'c': 2}.

    Section a runs from the summing node to the amplifier output, and a switched section x between
    the plates x_inner and x_outer. Every unit must be the same square, and C_hold is left out."""
    inside, units, sizes = False, {}, set()
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "sc_array"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if not inside or "cap_cmim" not in words:
            continue
        nodes = tuple(words[1:3])
        plates = [re.fullmatch(r"([a-z]\w*)_(inner|outer)", node) for node in nodes]
        if set(nodes) == {"vout", "vss"}:
            continue
        if set(nodes) == {"sum", "col"}:
            part = "cs"
        elif set(nodes) == {"sum", "amp"}:
            part = "a"
        elif all(plates) and plates[0].group(1) == plates[1].group(1) and plates[0].group(2) != plates[1].group(2):
            part = plates[0].group(1)
        else:
            raise RecordError(f"capacitor {words[0]} of sc_array on {' '.join(nodes)} is in no section")
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "w" not in values or "l" not in values:
            raise RecordError(f"capacitor {words[0]} has no w or l")
        sizes.add((spice_number(values["w"]) * 1e6, spice_number(values["l"]) * 1e6))
        units[part] = units.get(part, 0) + 1
    if "cs" not in units or "a" not in units:
        raise RecordError("sc_array has no Cs or no fixed feedback section")
    if len(sizes) != 1 or not all(math.isclose(side, UNIT_SIDE_UM) for side in next(iter(sizes))):
        raise RecordError(f"the units of sc_array are not all {UNIT_SIDE_UM} um square")
    return units


def logic_value(expression, code):
    """Value of an assign of the sequencer on gain_code[0] and gain_code[1], for a code of 0 to 3."""
    if not re.fullmatch(r"(?:\s|~|&|\||\^|\(|\)|gain_code\[[01]\])+", expression):
        raise RecordError(f"the sequencer's {expression.strip()!r} is not logic of gain_code alone")
    python = re.sub(r"~\s*gain_code\[([01])\]", r"(1 - bit\1)", expression)
    python = re.sub(r"gain_code\[([01])\]", r"bit\1", python)
    if "~" in python:
        raise RecordError(f"the sequencer's {expression.strip()!r} inverts more than one bit")
    try:
        value = eval(python, {"__builtins__": {}}, {"bit0": code & 1, "bit1": code >> 1})
    except SyntaxError:
        raise RecordError(f"the sequencer's {expression.strip()!r} does not parse") from None
    return value


def rtl_assign(text, name):
    match = re.search(rf"^\s*assign\s+{name}\s*=\s*([^;]+);", text, re.MULTILINE)
    if not match:
        raise RecordError(f"the sequencer has no assign of {name}")
    return match.group(1)


def gain_codes(rtl, units):
    """[(code as gain_1 gain_0, sections in, gain)] for the four codes of the gain pins."""
    switched = sorted(part for part in units if part not in ("cs", "a"))
    expressions = {part: rtl_assign(rtl, f"section_{part}") for part in switched}
    codes = []
    for code in range(4):
        sections = ["a"] + [part for part in switched if logic_value(expressions[part], code)]
        feedback = sum(units[part] for part in sections)
        codes.append((f"{code >> 1}{code & 1}", sections, units["cs"] / feedback))
    return codes


def reset_code(rtl):
    """The code that pd loads into the sequencer, as gain_1 gain_0."""
    match = re.search(r"if\s*\(\s*pd\s*\)\s*gain_code\s*<=\s*2'b([01]{2})\s*;", rtl)
    if not match:
        raise RecordError("the sequencer loads no gain code on pd")
    return match.group(1)


class Design:
    """The numbers that the datasheet takes from the project's sources."""

    def __init__(self, sources):
        # gains first, because sources older than the programmable gain fail here with the plainest message
        rows = sources.text("measure/rows.py")
        if not re.search(r"^GAINS\s*=", rows, re.MULTILINE):
            where = f" at commit {sources.commit[:7]}" if sources.commit else ""
            raise RecordError(f"measure/rows.py{where} has no GAINS, so the sources predate the programmable gain")
        self.gains = python_numbers(rows, "GAINS")
        self.gain = self.gains[0]

        self.limits = sources.toml("signoff/crucds.limits.toml")
        self.config = sources.toml("signoff/crucds.toml")

        # macro and pixel
        self.ports = subckt_ports(sources.text("spice/column.sp"), "column")
        pixel = sources.text("spice/pixel.sp")
        self.follower = device_size(pixel, "xsf")
        self.select = device_size(pixel, "xsel")
        rtl = sources.text("rtl/sequencer.sv")
        self.wait_cycles = localparam(rtl, "WAIT_CYCLES")
        self.sync_cycles = localparam(rtl, "SYNC_CYCLES", required=False)

        # programmable gain
        self.units = array_units(sources.text("spice/sc_array.sp"))
        self.codes = gain_codes(rtl, self.units)
        self.reset_code = reset_code(rtl)
        ota = sources.text("spice/ota.sp")
        self.tail = device_values(ota, "xtail")
        self.boost = device_values(ota, "xboost")

        # bench conditions
        cycle = sources.text("benches/cycle.sp")
        self.cycle_time = deck_parameter(cycle, "tc")
        self.phases = row_phases(cycle)
        self.vref = source_value(sources.text("benches/harness.sp"), "vvref")
        self.line_capacitance = capacitance_sum(sources.text("benches/column_line.sp"), "column_line")
        pd_deck = sources.text("benches/pd.sp")
        self.pd_sleep = deck_parameter(pd_deck, "sleep")
        stop = re.search(r"^tran\s+\S+\s+(\S+)", pd_deck, re.MULTILINE)
        if not stop:
            raise RecordError("benches/pd.sp has no tran line")
        self.pd_stop = spice_number(stop.group(1))

        # what the measurement scripts take
        self.output_span = python_constant(rows, "OUTPUT_SPAN")
        self.settle_time = python_constant(sources.text("measure/settle.py"), "SETTLE_TIME")
        converter = sources.text("model/converter.py")
        self.count_period = python_constant(converter, "PERIOD")
        self.pedestal = python_constant(converter, "PEDESTAL")
        self.wake_tolerance = python_constant(sources.text("measure/wake.py"), "TOLERANCE")
        noise = sources.text("measure/noise_bench.py")
        fd_reset, fd_signal = python_constant(noise, "FD_RESET"), python_constant(noise, "FD_SIGNAL")
        self.fd_drops = (fd_reset, fd_reset + fd_signal * python_constant(noise, "REFERENCE_GAIN") / self.gain)
        power_down = sources.text("measure/pd.py")
        self.pd_window = python_constant(power_down, "WINDOW")
        self.pd_settled = python_constant(power_down, "SETTLED")

        self.corners = self.limits.get("corner", [])
        if not self.corners:
            raise RecordError("the limits file has no corners")
        for corner in self.corners:
            for key in ("name", "process", "vdd", "temp"):
                if key not in corner:
                    raise RecordError(f"corner {corner.get('name', '?')} has no {key}")
            if "vddl" not in corner.get("params", {}):
                raise RecordError(f"corner {corner['name']} has no vddl")

        by_code = {gain for _, _, gain in self.codes}
        if by_code != set(self.gains):
            raise RecordError(f"the gain codes give {sorted(by_code)}, measure/rows.py holds {list(self.gains)}")
        if self.code_gain(self.reset_code) != self.gain:
            raise RecordError(f"pd loads code {self.reset_code}, which is not gain {fmt(self.gain)}")

    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def code_gain(self, code):
        return next(gain for found, _, gain in self.codes if found == code)

    def feedback_units(self, gain):
        """Units of Cf at a gain, from the first code that gives it."""
        for _, sections, found in self.codes:
            if found == gain:
                return sum(self.units[part] for part in sections)
        raise RecordError(f"no code gives a gain of {fmt(gain)}")

    def boost_share(self):
        """The boost leg's current over the tail's, from their widths at one length and finger width."""
        tail, boost = self.tail, self.boost
        for device in (tail, boost):
            if not {"w", "l"} <= set(device):
                raise RecordError("the OTA's tail or boost device has no w or l")
        if spice_number(tail["l"]) != spice_number(boost["l"]):
            raise RecordError("the OTA's tail and boost devices differ in length")
        tail_finger = spice_number(tail["w"]) / int(tail.get("ng", "1"))
        boost_finger = spice_number(boost["w"]) / int(boost.get("ng", "1"))
        if not math.isclose(tail_finger, boost_finger):
            raise RecordError("the OTA's tail and boost devices differ in finger width")
        return spice_number(boost["w"]) / spice_number(tail["w"])

    def span(self, key):
        if key == "vddl":
            values = [corner["params"]["vddl"] for corner in self.corners]
        else:
            values = [corner[key] for corner in self.corners]
        return min(values), max(values)

    def clock_mhz(self):
        return 1e-6 / self.cycle_time

    def spec_rows(self):
        """Rows of the limits file in order, then the configuration's own rows."""
        rows = [dict(row, own=False) for row in self.limits.get("spec", [])]
        rows += [dict(row, own=True) for row in self.config.get("spec", [])]
        for row in rows:
            if "name" not in row or "figure" not in row or ("max" not in row and "min" not in row):
                raise RecordError(f"spec row {row.get('name', '?')} lacks a name, figure or limit")
        return rows

    def bench(self, name):
        for bench in self.config.get("bench", []):
            if bench.get("name") == name:
                return bench
        raise RecordError(f"no bench {name} in signoff/crucds.toml")


# model figures

def read_model(path):
    """{(figure, corner): (value, unit)} from the model's figures.csv."""
    rows = csv_rows(path, "no model figures (make model writes them)")
    table = {}
    for number, fields in under_header(path, rows, MODEL_HEADER):
        figure, corner, value, unit = fields
        try:
            value = float(value)
        except ValueError:
            raise RecordError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}:{number}: value is not finite")
        if (figure, corner) in table:
            raise RecordError(f"{path}:{number}: {figure} at {corner} given twice")
        table[(figure, corner)] = (value, unit)
    if not table:
        raise RecordError(f"{path}: no figures")
    return table


def checkout_commit():
    """Short commit of the project's checkout, which make datasheet has just run the model in."""
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise RecordError(f"no commit for the model run: {result.stderr.strip() or 'git printed nothing'}")
    return result.stdout.strip()


class Model:
    def __init__(self, path=None, reason=None):
        if (path is None) == (reason is None):
            raise RecordError("the model needs either a figures file or the reason it was not run")
        self.reason = reason
        self.table = read_model(path) if path is not None else {}
        self.date = None
        self.inl_steps = path is not None and (Path(path).parent / "inl_steps.csv").is_file()
        self.commit = None
        if path is not None:
            stamp = Path(path).stat().st_mtime
            self.date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
            self.commit = checkout_commit()

    def label(self):
        return f"make model at commit {self.commit}, {self.date}" if self.date else f"not run: {self.reason}"

    def values(self, figure, corners):
        return [(value, corner) for (name, corner), (value, _) in self.table.items() if name == figure and corner in corners]

    def terms(self, corner):
        """Noise terms that the model prints at one corner, {term: uV}."""
        terms = {}
        for (name, where), (value, _) in self.table.items():
            match = re.fullmatch(r"noise_(\w+)_uv", name)
            if match and where == corner:
                terms[match.group(1)] = value
        return terms


# picking and printing figures

def worst(values, larger_is_worse):
    """The worst (value, where) of a list; the first of equal values wins."""
    if not values:
        raise RecordError("no values to pick the worst from")
    chosen = values[0]
    for value, where in values[1:]:
        if (value > chosen[0]) if larger_is_worse else (value < chosen[0]):
            chosen = (value, where)
    return chosen


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {fmt(row['min'])}{unit}")
    if "max" in row:
        parts.append(f"at most {fmt(row['max'])}{unit}")
    return " and ".join(parts)


def larger_is_worse(row):
    if "max" in row and "min" in row:
        raise RecordError(f"row {row['name']} has both limits, so its worst side is not defined")
    return "max" in row


def figure_cell(values, row):
    if not values:
        return "not run"
    value, where = worst(values, larger_is_worse(row))
    return f"{fmt(value)} ({where})"


def row_corners(row, design):
    return row.get("corners", design.corner_names())


# Rows that their bench passes with a node held away from the level that the circuit gives it, and the
# level at which they miss. The noise bench holds fd below its soft-reset level (Noise).
MISSED_AT_OWN_LEVEL = {"noise_stretch": "the floating diffusion's soft-reset level"}


def status_text(row, status):
    if status is None:
        raise RecordError(f"row {row['name']} has no status in the record")
    if status["pending"]:
        return f"open: {status['pending']}"
    met = status["status"] == "pass"
    where = ""
    if met and row["name"] in MISSED_AT_OWN_LEVEL:
        met, where = False, f" at {MISSED_AT_OWN_LEVEL[row['name']]}"
    if status["stretch"] == "true" or row.get("stretch"):
        return "met (stretch)" if met else f"missed{where} (stretch, gates nothing)"
    if met:
        return "met"
    if status["status"] == "fail" or where:
        return f"missed{where}"
    return f"not measured: {status['text']}"


def row_label(row):
    return row["name"] + (" (own row)" if row["own"] else "")


def model_values(model, row, design):
    """The model's figures for a row; a row set away from its corners' own conditions has none."""
    figure = MODEL_FIGURES.get(row["figure"])
    if figure is None or "at" in row:
        return []
    return model.values(figure, row_corners(row, design))


def results_table(record, model, design):
    """Lines of the results table: one per row of the limits file and per own row."""
    schematic = record.schematic or []
    lines = [
        "| Row | Limit | Schematic [1] | Extracted OTA and bias [2] | Model [3] | Status |",
        "|---|---|---|---|---|---|",
    ]
    for row in design.spec_rows():
        name = row["name"]
        extracted = [(entry["value"], entry["where"]) for entry in record.values if entry["row"] == name]
        on_schematic = [(entry["value"], entry["where"]) for entry in schematic if entry["row"] == name]
        modelled = model_values(model, row, design)
        cells = [row_label(row), limit_text(row), figure_cell(on_schematic, row), figure_cell(extracted, row),
                 figure_cell(modelled, row), status_text(row, record.rows.get(name))]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


# the run and its netlists

def cell_list(cells):
    return word_list(sorted(cells))


def word_list(words, last="and"):
    words = list(words)
    if not words:
        raise RecordError("an empty list to name")
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + f" {last} " + words[-1]


def extracted_phrase(cells):
    """Short words for the netlists of a run, as the captions give them."""
    cells = set(cells)
    if not cells:
        return "every block from its schematic"
    if cells == {"ota", "bias"}:
        return "OTA and bias extracted"
    return f"{cell_list(cells)} extracted"


def run_netlists(record):
    """Sentence on what the run simulated, in the project's own words for the usual mix."""
    extracted = set(record.run["extracted"])
    schematic = {cell for cell in record.run["schematic"] if not cell.startswith("sg13g2_")}
    gates = any(cell.startswith("sg13g2_") for cell in record.run["schematic"])
    if extracted == {"ota", "bias"}:
        text = "It simulates the OTA and bias as extracted from their drawn layout and every other block from its schematic"
    elif not extracted:
        text = "It simulates every block from its schematic"
    else:
        text = (f"It simulates {cell_list(extracted)} as extracted from the drawn layout and "
                f"{cell_list(schematic)} from the schematic")
    if gates:
        return text + ", with the sequencer's gates as the kit's standard-cell SPICE."
    return text + ", with the gate netlists of the sequencer and the counter in Icarus through ngspice's d_cosim."


def bench_netlists(record, design):
    """Sentences for the benches that do not run the whole column."""
    whole = set(record.run["extracted"]) | set(record.run["schematic"])
    sentences = []
    for bench, entry in sorted(record.cells.items()):
        rows = [row["name"] for row in design.spec_rows() if row["figure"].split(".")[0] == bench]
        if not any(entry["row"] in rows for entry in record.values):
            continue
        extracted, schematic = entry["extracted"].split(), entry["schematic"].split()
        if set(extracted) | set(schematic) == whole:
            continue
        if not extracted and not schematic:
            reason = design.bench(bench).get("no_corners", "it simulates no transistor cell")
            sentences.append(f"The {bench} bench ({', '.join(rows)}) simulates no transistor, since {reason}.")
            continue
        parts = [f"the extracted {cell_list(extracted)}"] if extracted else []
        if schematic:
            parts.append(f"the schematic {cell_list(schematic)}")
        sentences.append(f"The {bench} bench ({', '.join(rows)}) simulates only {' and '.join(parts)}.")
    return sentences


def png_label(path):
    """The Source text that plots.py writes into a PNG."""
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise RecordError(f"{path}: not a PNG")
    position = 8
    while position + 8 <= len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        body = data[position + 8:position + 8 + length]
        if kind == b"tEXt":
            key, _, text = body.partition(b"\0")
            if key == b"Source":
                return text.decode("latin-1")
        elif kind == b"zTXt":
            key, _, rest = body.partition(b"\0")
            if key == b"Source":
                return zlib.decompress(rest[1:]).decode("latin-1")
        position += 12 + length
    return None


def check_plots(folder, label):
    for name in PLOTS:
        path = Path(folder) / f"{name}.png"
        if not path.is_file():
            raise RecordError(f"{path}: no plot (make plots draws it)")
        found = png_label(path)
        if found != label:
            raise RecordError(f"{path} was drawn from {found!r}, not from the recorded {label!r}; run make plots")
    for name in ("ota", "bias"):
        if not (Path(folder) / f"{name}.png").is_file():
            raise RecordError(f"{folder}/{name}.png: no picture of the drawn cell")


# the document

def pending_parts(text, row_names):
    """Lines of signoff/pending that name a part rather than a check, as (key, reason)."""
    parts = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = line.split(None, 1)
        if ":" in words[0] or words[0] in row_names:
            continue
        if len(words) < 2:
            raise RecordError(f"signoff/pending: {words[0]} has no reason")
        parts.append((words[0], words[1]))
    return parts


def pending_notes(text):
    notes = {}
    for line in text.splitlines():
        words = line.strip().split(None, 1)
        if len(words) == 2 and not words[0].startswith("#") and ":" not in words[0]:
            notes[words[0]] = words[1]
    return notes


def corner_table(design):
    lines = ["| Corner | MOS | avdd, vdd_pix | vddl | Temperature | Passives |", "|---|---|---|---|---|---|"]
    for corner in design.corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {volts(corner['vdd'])} V | "
                     f"{volts(corner['params']['vddl'])} V | {fmt(corner['temp'])} C | {passives} |")
    return lines


def pin_table(design):
    low, high = design.span("vdd")
    logic_low, logic_high = design.span("vddl")
    steps = [volts(design.output_span / gain) for gain in (max(design.gains), design.gain)]
    top = design.vref + design.output_span
    supply = f"{volts(low)} to {volts(high)} V"
    pins = {
        "avdd": ("supply", "", "analog supply of the bias, the CDS stage and the level shifters", supply),
        "vdd_pix": ("supply", "", "pixel supply, drain of the follower, quiet between the samples", supply),
        "vrd": ("in", "analog", "reset drain of the pixel, at vdd_pix but pulled to about 1 V while the reset "
                "flushes the floating diffusion", f"1 V to {volts(high)} V"),
        "vddl": ("supply", "", "logic supply of the sequencer and the low side of the level shifters",
                 f"{volts(logic_low)} to {volts(logic_high)} V"),
        "vss": ("ground", "", "common ground and substrate", "0 V"),
        "clk": ("in", "vddl", f"sequencer clock, {fmt(design.clock_mhz())} MHz, may stop while pd is high", ""),
        "pd": ("in", "vddl", "power-down, asynchronous, active high, held high while the supplies ramp", ""),
        "gain_0": ("in", "vddl", "gain code, low bit, static, taken while the stage is held in reset "
                   "(Programmable gain)", ""),
        "gain_1": ("in", "vddl", "gain code, high bit, static, taken while the stage is held in reset "
                   "(Programmable gain)", ""),
        "rst": ("in", "avdd", "pixel reset gate", ""),
        "tx": ("in", "avdd", "transfer gate, rising edge starts amplify", ""),
        "sel": ("in", "avdd", "row select, passed to the pixel only once ready is high", ""),
        "az": ("in", "avdd", "auto-zero phase, forced on while the sequencer holds the stage in reset", ""),
        "hold": ("in", "avdd", "hold switch closed while high, the output is held from its falling edge", ""),
        "vref": ("in", "analog", "reference of the CDS stage and the zero of the output",
                 f"{volts(design.vref)} V"),
        "pd_node": ("inout", "analog", "photodiode node of the pixel, where the bench puts the charge", ""),
        "pix_col": ("out", "analog", "pixel follower output, the far end of the column line", ""),
        "col": ("in", "analog", "column line at the CDS input and the sink",
                f"step below the reset level of up to {steps[1]} V (gain {fmt(design.gain)}) or {steps[0]} V "
                f"(gain {fmt(max(design.gains))})"),
        "vout": ("out", "analog", "held output, vref plus the gain times the column step",
                 f"{volts(design.vref)} to {volts(top)} V"),
        "ready": ("out", "vddl", "macro ready, raised by the sequencer once the bias has started", ""),
        "caz": ("in", "avdd", "comparator auto-zero phase, forced on while the sequencer holds the stage in reset "
                "(Converter)", ""),
        "ramp": ("in", "analog", "converter ramp, from the chip's ramp generator through its own line (Converter)",
                 f"{volts(design.vref)} V at rest"),
        "cnt_clk": ("in", "vddl", "counter clock, 400 MHz, may stop outside the conversion window (Converter)", ""),
        "conv": ("in", "vddl", "conversion window, launched half a clock period before a rising cnt_clk edge "
                 "(Converter)", ""),
        "code_valid": ("out", "vddl", "high once a window has ended and its code is held, cleared by pd and while "
                       "the sequencer holds the stage in reset", ""),
    }
    pins.update({f"code_{bit}": ("out", "vddl", f"converter code, bit {bit}, held from the end of a window to the end "
                                 "of the next", "") for bit in range(10)})
    if set(pins) != set(design.ports) or len(design.ports) != len(set(design.ports)):
        extra = sorted(set(design.ports) ^ set(pins))
        raise RecordError(f"the pins of column and the pin table differ: {', '.join(extra)}")
    lines = ["| Pin | Direction | Level | Function | Range |", "|---|---|---|---|---|"]
    for port in design.ports:
        direction, level, meaning, span = pins[port]
        lines.append(f"| {port} | {direction} | {level} | {meaning} | {span} |")
    return lines


def phase_table(design):
    phases = design.phases
    reset_end = phases["az"][1]
    tx_start, tx_end = phases["tx"]
    hold_start, hold_end = phases["hold"]
    nanoseconds = design.cycle_time * 1e9
    amplify = (hold_end - tx_start) * nanoseconds
    return [
        "| Phase | Cycles | What happens |",
        "|---|---|---|",
        f"| reset | {phases['sel'][0]} to {reset_end} | sel and az are high, and rst is high for cycles "
        f"{phases['rst'][0]} to {phases['rst'][1]}. vrd is pulled to about 1 V for cycles {phases['flush'][0]} to "
        f"{phases['flush'][1]}, which flushes the floating diffusion, and then returns to vdd_pix for a soft reset. "
        f"The auto-zero loop holds the output at vref plus the OTA offset. hold rises at cycle {hold_start}, "
        f"during the flush, so the loop precharges C_hold to vref while the column has time to settle. |",
        f"| sample reset | {reset_end} | az falls, and Cs keeps the reset level of the column. |",
        f"| signal | {tx_start} to {tx_end} | tx is high and moves the photodiode charge to the floating diffusion, "
        f"so the column falls by up to {volts(design.output_span)} V over the gain "
        f"({volts(design.output_span / design.gain)} V at gain {fmt(design.gain)}). |",
        f"| amplify | from {tx_start} | The output rises by the gain times the column step. The settling "
        f"row counts {fmt(design.settle_time * 1e9)} ns from the rising tx edge. |",
        f"| hold | {hold_end} | hold falls after {fmt(amplify)} ns of amplify, and C_hold keeps the output until "
        f"cycle {hold_start} of the next row. |",
    ]


def supply_table(record, design):
    lines = ["| Corner | Active (uA) | Power-down (nA) |", "|---|---|---|"]
    for corner in design.corner_names():
        active = record.figure("cycle", corner, "idd_ua")
        sleeping = record.figure("pd", corner, "idd_na")
        lines.append(f"| {corner} | {fmt(active)} | {fmt(sleeping)} |")
    return lines


def spec_row(design, name):
    for row in design.spec_rows():
        if row["name"] == name:
            return row
    raise RecordError(f"no row {name}")


NOISE_TERMS = (
    ("vn_autozero_uv", "reset sample: column, bias and OTA noise frozen by the auto-zero loop"),
    ("vn_reset_uv", "kT/C of the reset sample"),
    ("vn_amplify_uv", "held sample: column, bias and OTA noise in amplify, divided by the gain"),
    ("vn_hold_uv", "kT/C of the hold sample, divided by the gain"),
)

# the noise bench's terms by source, referred to the column; a part names the source it belongs to
NOISE_SOURCES = (
    ("column", "column: the follower and select device, the line and the sink", None),
    ("column_bias", "of which the bias's noise that the sink takes from vbn", "column"),
    ("ota", "OTA", None),
    ("ota_autozero", "of which in the reset sample", "ota"),
    ("ota_amplify", "of which in the held sample, divided by the gain", "ota"),
    ("reset", "kT/C of the reset sample", None),
    ("reference", "source resistance of vref", None),
    ("ota_bias", "the bias's noise on the OTA's four bias lines", None),
    ("switch", "the switches in the sample where they stay closed", None),
    ("hold", "kT/C of the hold sample, divided by the gain", None),
    ("other", "every other device", None),
)

# The noise row's bench run once outside CI at the fast corner's models at the low supply (ff MOS,
# bcs passives, 125 C, avdd and vdd_pix at 3.0 V): signoff sim of the noise bench at commit 9e7156f,
# 2026-12-26, with the OTA and bias extracted from their drawn layout and every other block from its
# schematic.
FAST_LOW_SUPPLY_NOISE_UV = 350.85
FAST_LOW_SUPPLY_RUN = ("signoff sim of the noise bench at fast_hot with avdd and vdd_pix at 3.0 V, commit 9e7156f, "
                       "2026-12-26, extracted OTA and bias")


def noise_sources(record, corner):
    """[(source, uV rms, the source it is a part of or None)] in NOISE_SOURCES' order."""
    return [(name, record.figure("noise", corner, f"vn_{name}_uv"), part) for name, _, part in NOISE_SOURCES]


def dominant_noise(record, corner):
    """The source with the most power, its share of the sum of the sources, and the share of its largest part."""
    sources = noise_sources(record, corner)
    tops = [(value, name) for name, value, part in sources if part is None]
    total = sum(value ** 2 for value, _ in tops)
    if not total > 0:
        raise RecordError(f"the noise bench at {corner} printed no noise by source")
    value, name = max(tops)
    parts = [(part_value, part_name) for part_name, part_value, part in sources if part == name]
    largest = max(parts) if parts else None
    return name, value ** 2 / total, (largest[1], largest[0] ** 2 / value ** 2) if largest and value > 0 else None


def split_phrase(error_pct):
    """How far the power sum of the sources lies from the total, from the bench's split error in %."""
    if abs(error_pct) < 0.005:
        return "whose power sum is the total"
    return f"whose power sum lies {fmt(abs(error_pct))}% {'above' if error_pct > 0 else 'below'} the total"


def noise_table(record, model, corner):
    lines = ["| Source | Noise bench (uV rms) |", "|---|---|"]
    texts = {name: text for name, text, _ in NOISE_SOURCES}
    for name, value, part in noise_sources(record, corner):
        label = f"- {texts[name]}" if part else texts[name]
        lines.append(f"| {label} | {fmt(value)} |")
    lines.append(f"| total, power sum | {fmt(record.figure('noise', corner, 'vn_in_uv'))} |")
    lines += ["", "| Sample | Noise bench (uV rms) |", "|---|---|"]
    for figure, text in NOISE_TERMS:
        lines.append(f"| {text} | {fmt(record.figure('noise', corner, figure))} |")
    terms = model.terms(corner)
    if terms:
        lines += ["", "| Model term | Model (uV rms) |", "|---|---|"]
        lines += [f"| {term.replace('_', ' ')} | {fmt(value)} |" for term, value in sorted(terms.items())]
        total = model.values("noise_uv", [corner])
        if total:
            lines.append(f"| total | {fmt(total[0][0])} |")
    return lines


def sigma(values):
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


class Context:
    """What every section reads: the record, the model, the design and the pending list."""

    def __init__(self, record, model, design, pending, plots):
        self.record, self.model, self.design, self.pending, self.plots = record, model, design, pending, plots
        self.label = record.label()
        self.netlists = extracted_phrase(record.run["extracted"])
        self.rows = design.spec_rows()

    def values(self, row):
        return [(entry["value"], entry["where"]) for entry in self.record.values if entry["row"] == row]

    def changes(self, gain):
        """The conditions of a run at a gain: none at the specification's gain, else the gain parameter."""
        return {} if gain == self.design.gain else {"gain": float(gain)}

    def gain_figure(self, bench, corner, gain, name):
        run = self.record.run_name(bench, corner, self.changes(gain), self.design.corner_names())
        return self.record.figure(bench, run, name)

    def caption_netlists(self, bench):
        """The run's short words for a bench that simulates its whole set of cells, else the bench's own."""
        entry = self.record.cells.get(bench)
        whole = set(self.record.run["extracted"]) | set(self.record.run["schematic"])
        if entry is not None and set(entry["extracted"].split()) | set(entry["schematic"].split()) == whole:
            return self.netlists
        return self.bench_phrase(bench)

    def bench_phrase(self, bench):
        entry = self.record.cells.get(bench)
        if entry is None:
            raise RecordError(f"the record holds no netlists of bench {bench}")
        phrase = extracted_phrase(entry["extracted"].split())
        if entry["extracted"] and entry["schematic"]:
            phrase += f", {cell_list(entry['schematic'].split())} from the schematic"
        return phrase


def section_design(context):
    design = context.design
    step = design.output_span / design.gain
    top = design.vref + design.output_span
    gains = word_list([fmt(gain) for gain in design.gains], "or")
    model_source = ", build/model/figures.csv" if context.model.date else ""
    return [
        f"*Generated by doc/datasheet.py from doc/record ({context.label}){model_source} and the project's sources "
        "at that commit. Do not edit.*",
        "",
        "# crucds column readout",
        "",
        "crucds reads one pixel column of an automotive CMOS image sensor on IHP SG13G2. A 4T pixel drives the "
        f"column line, which a current sink biases. A switched-capacitor stage with a gain of {gains}, set by two "
        "pins, takes the difference between the reset and the signal level of the column (correlated double "
        f"sampling) and leaves it on a hold capacitor. At gain {fmt(design.gain)} a column step of 0 to "
        f"{volts(step)} V gives a held output from {volts(design.vref)} V up to {volts(top)} V. A constant-gm bias "
        "feeds the amplifier and "
        "the sink. It powers down to leakage between frames and restarts on every frame, and a small sequencer on "
        "the standard cells keeps the stage in reset until the bias has started, then raises ready.",
        "",
        "The macro is the subcircuit column of spice/column.sp: the pixel, the sink, the bias, the level shifters, "
        "the CDS stage and the sequencer. The column line and the photodiode charge are bench models and not part "
        "of the macro.",
        "",
    ]


def section_pins(context):
    return ["## Pins", ""] + pin_table(context.design) + [""]


def section_conditions(context):
    design = context.design
    low, high = design.span("vdd")
    logic_low, logic_high = design.span("vddl")
    cold, hot = design.span("temp")
    return [
        "## Operating conditions",
        "",
        f"avdd and vdd_pix run from {volts(low)} to {volts(high)} V, vddl from {volts(logic_low)} to "
        f"{volts(logic_high)} V, and the junction from {fmt(cold)} to {fmt(hot)} C. The clock runs at "
        f"{fmt(design.clock_mhz())} MHz and vref is {volts(design.vref)} V. Every figure below is given at the "
        "corners of the specification:",
        "",
    ] + corner_table(design) + [
        "",
        f"The kit rates the hv MOS gates for {volts(GATE_RATING_V)} V. At a {volts(high)} V supply every switch "
        "driver and level shifter puts the full swing on its gates, which exceeds that rating.",
        "",
    ]


def section_timing(context):
    design = context.design
    row_cycles = design.phases["sel"][1] - design.phases["sel"][0]
    return [
        "## Row timing",
        "",
        f"One row takes {row_cycles} cycles, {fmt(row_cycles * design.cycle_time * 1e6)} us at "
        f"{fmt(design.clock_mhz())} MHz. The phases are driven at avdd level and counted in clock cycles from the "
        "rising edge of sel:",
        "",
    ] + phase_table(design) + [
        "",
        f"The held output is vout = vref + vos + q_az/Cf + G (V_reset - V_signal), with G the gain of "
        f"{word_list([fmt(gain) for gain in design.gains], 'or')}. The OTA offset vos appears once at the output, "
        "and the residual charge of the auto-zero switch q_az/Cf counts in the function rows.",
        "",
    ]


WAKE_PARTS = {"flag": "the ready flag", "avdd": "the avdd total", "vbn": "the vbn line", "vcn": "the vcn line",
              "vbp": "the vbp line", "vcp": "the vcp line"}


def wake_setters(record):
    """{corner: (the part that sets the wake-up figure, ready flag time, figure)} from the wake bench's times."""
    setters = {}
    for corner in record.corners("wake"):
        times = {row["figure"][2:-3]: row["value"] for row in record.figures
                 if row["bench"] == "wake" and row["corner"] == corner and row["figure"].startswith("t_")
                 and row["figure"].endswith("_us") and row["figure"] != "t_ready_us"}
        if "flag" not in times:
            raise RecordError(f"the wake run at {corner} printed no t_flag_us")
        part = worst([(value, name) for name, value in times.items()], True)[1]
        setters[corner] = (part, times["flag"], record.figure("wake", corner, "t_ready_us"))
    return setters


def wake_sentence(record, tolerance):
    setters = wake_setters(record)
    parts = {part for part, _, _ in setters.values()}
    flags = [flag for _, flag, _ in setters.values()]
    text = f"In the sign-off run ready rises {fmt(min(flags))} to {fmt(max(flags))} us after the release"
    if len(parts) == 1 and parts != {"flag"}:
        part = WAKE_PARTS.get(next(iter(parts)), next(iter(parts)))
        gaps = [1e3 * (figure - flag) for _, flag, figure in setters.values()]
        return (text + f", and at every corner {part} sets the figure: it enters its {fmt(tolerance * 100)}% band "
                f"{fmt(min(gaps))} to {fmt(max(gaps))} ns after ready rises and the sequencer releases the stage.")
    return text + "."


def section_wake(context):
    design = context.design
    if design.sync_cycles is None:
        count = f"then counts {design.wait_cycles} clock edges with the synchronised bias_ok high"
    else:
        count = (f"then counts {design.wait_cycles} clock edges from the first one that samples bias_ok high, "
                 f"the synchroniser's {design.sync_cycles} included")
    lines = [
        "## Power-down and wake-up",
        "",
        "pd is asynchronous. It reaches the bias through its own level shifter, so the bias powers down and wakes "
        "without a clock, and the clock may stop while pd is high. In power-down every bias line is clamped to its "
        "rail, bias_ok is low, and the sequencer is held in reset with the stage in auto-zero, sel blocked and "
        "ready low. pd must be high while the supplies ramp.",
        "",
        "When pd falls, the start-up circuit kicks the bias loop and bias_ok rises once the loop runs. The sequencer "
        f"leaves reset two clock edges after pd falls, passes bias_ok through a two-flop synchroniser and {count}. "
        "Every cycle with the synchronised bias_ok low clears the count. Then the stage leaves auto-zero, sel is "
        "let through and ready rises. The wake-up figure is the later of the last rising edge of ready and the "
        f"moment every bias current enters and stays within {fmt(design.wake_tolerance * 100)}% of its final value. "
        + wake_sentence(context.record, design.wake_tolerance),
        "",
    ]
    if context.plots:
        corner = worst(context.values("wake"), True)[1]
        lines += [
            "![Wake-up](wake.png)",
            "",
            f"*Wake-up at {corner}, the slowest corner: ready and the bias currents against the time after the "
            f"release of pd, each current against its final value ({context.label}, {context.netlists}).*",
            "",
        ]
    return lines


# names of the gain-16 figures that the noise and stability benches print beside their gain-4 ones, with
# vn_in_gain16_uv the noise total. The noise bench's names may still change, so they live here alone.
BENCH_GAIN = 16.0
NOISE_GAIN16 = "vn_{}_gain16_uv"
STABILITY_GAIN16 = ("pm_{}_gain16_deg", "fc_{}_gain16_mhz")
STABILITY_LOOPS = (("az", "auto-zero"), ("amp", "amplify"))


def feedback_factors(design, cs, cf, cp):
    """beta = Cf/(Cs + Cf + Cp) at each gain, from Cs, Cf and Cp at the specification's gain, Cf scaled by its units."""
    if not (cs > 0 and cf > 0 and cp >= 0):
        raise RecordError(f"Cs {cs}, Cf {cf} and Cp {cp} fF give no feedback factor")
    units = design.feedback_units(design.gain)
    factors = {}
    for gain in design.gains:
        feedback = cf * design.feedback_units(gain) / units
        factors[gain] = feedback / (cs + feedback + cp)
    return factors


def code_table(design, factors):
    lines = ["| gain_1 | gain_0 | Gain | Sections in | Cf (fF) | beta | Column step for a "
             f"{volts(design.output_span)} V output (V) |", "|---|---|---|---|---|---|---|"]
    for code, sections, gain in design.codes:
        capacitance = sum(design.units[part] for part in sections) * UNIT_CAPACITANCE_FF
        lines.append(f"| {code[0]} | {code[1]} | {fmt(gain)} | {word_list(part.upper() for part in sections)} | "
                     f"{fmt(capacitance)} | {fmt(factors[gain])} | {volts(design.output_span / gain)} |")
    return lines


def section_gain(context):
    design, record = context.design, context.record
    units = design.units
    switched = sorted(part for part in units if part not in ("cs", "a"))
    corner = design.corner_names()[0]
    capacitance = {name: record.figure("model", corner, f"{name}_ff") for name in ("cs", "cf", "cp")}
    factors = feedback_factors(design, **capacitance)
    sections = word_list(f"{part.upper()} ({units[part]} unit{'s' * (units[part] > 1)})" for part in switched)
    high = max(design.gains)
    tail_width, boost_width = spice_number(design.tail["w"]) * 1e6, spice_number(design.boost["w"]) * 1e6
    return [
        "## Programmable gain",
        "",
        f"The pins gain_1 and gain_0 select the feedback capacitor Cf of the CDS stage. Cs is {units['cs']} units of "
        f"{fmt(UNIT_CAPACITANCE_FF)} fF (cap_cmim, {fmt(UNIT_SIDE_UM)} um square). Cf is made of section A "
        f"({units['a']} unit{'s' * (units['a'] > 1)}), which is always in, and the switched sections {sections}. A "
        "switched section has a series NMOS on its plate at the summing node and a transmission gate on its plate at "
        "the output. While the section is out, both are open and both plates are tied to vref. The section then "
        "holds no charge and its switches see no voltage.",
        "",
    ] + code_table(design, factors) + [
        "",
        f"beta is the feedback factor Cf/(Cs + Cf + Cp). It is taken from the model bench's Cs of "
        f"{fmt(capacitance['cs'])} fF, Cf of {fmt(capacitance['cf'])} fF and Cp of {fmt(capacitance['cp'])} fF at "
        f"{corner} and gain {fmt(design.gain)} ({context.label}), with Cf scaled by its units. At gains "
        f"{word_list([fmt(gain) for gain in design.gains[1:]])} it therefore leaves out any change of Cp when "
        "sections are out.",
        "",
        "The sequencer takes the code on every clock edge while it holds the stage in reset, the edge that ends the "
        f"wake-up wait included, and keeps it until the next pd, which loads code {design.reset_code} (gain "
        f"{fmt(design.code_gain(design.reset_code))}). A change of the pins within a frame takes effect at the next "
        "wake-up. If bias_ok dips after ready, the sequencer returns the stage to reset and takes the code again "
        "until its wait ends once more. The pins have no synchroniser, and the code that counts is the one sampled "
        "on the edge that raises ready. They must be steady around that edge, and the simple rule is to hold them "
        "from the fall of pd until ready is high.",
        "",
        f"At gain {fmt(high)} beta is smallest and the loop is slowest. The OTA then adds a tail boost leg on vbp, "
        f"{fmt(boost_width)} um wide beside the tail's {fmt(tail_width)} um at the same length, which raises the tail "
        f"current by {fmt(100 * design.boost_share())}% and the input pair's gm with it. The level shifters turn "
        f"the leg on (boost_b low) only at gain {fmt(high)} and only once the sequencer has released the stage, so "
        "the wake-up runs without the boost, in auto-zero with hold open. The folding sinks set the OTA's total "
        "current, and the leg takes its current from the output branches rather than from the supply. The section "
        "controls reach the array through two more up-shifters in the level shifters, which count in the power-down "
        "current.",
        "",
    ]


def offset_by_gain(context, row):
    """(gain, corner, samples, column-referred sigma, output-referred sigma) of an offset row, from its samples.

    The row's own value must be the sigma of its figure over the same samples, which catches samples of two
    gains taken for one."""
    design, record = context.design, context.record
    gain = float(row.get("at", {}).get("gain", design.gain))
    corner = row_corners(row, design)[0]
    runs = record.samples("offset", corner, context.changes(gain), design.corner_names())
    if len(runs) != row.get("samples"):
        raise RecordError(f"{row['name']}: {len(runs)} samples in the record, the row asks for {row.get('samples')}")
    spreads = {name: sigma([record.figure("offset", run, name) for run in runs])[1]
               for name in ("vos_in_mv", "vos_out_mv")}
    figure = row["figure"].split(".", 1)[1]
    entries = context.values(row["name"])
    if figure not in spreads or len(entries) != 1:
        raise RecordError(f"{row['name']}: {len(entries)} figures of {row['figure']} in the record, one expected")
    if not math.isclose(entries[0][0], spreads[figure], rel_tol=1e-6):
        raise RecordError(f"{row['name']} gives {entries[0][0]:.6g} mV, its samples a sigma of "
                          f"{spreads[figure]:.6g} mV")
    return gain, corner, len(runs), spreads["vos_in_mv"], spreads["vos_out_mv"]


def holding_rows(design, bench, names, what):
    """A sentence naming the spec rows that judge any of a bench's figures, or saying that none does."""
    rows = [row for row in design.spec_rows() if row["figure"] in {f"{bench}.{name}" for name in names}]
    if not rows:
        return f"No row holds the {what}."
    limits = {limit_text(row) for row in rows}
    subject = ("The row " if len(rows) == 1 else "The rows ") + word_list([row["name"] for row in rows])
    verb = " holds" if len(rows) == 1 else " hold"
    return subject + verb + f" the {what}" + (f", {limits.pop()}." if len(limits) == 1 else ".")


def stability_cell(context, corner, loop, gain):
    if gain == context.design.gain:
        names = (f"pm_{loop}_deg", f"fc_{loop}_mhz")
    elif gain == BENCH_GAIN:
        names = tuple(name.format(loop) for name in STABILITY_GAIN16)
    else:
        raise RecordError(f"the stability bench prints no figures at gain {fmt(gain)}")
    margin, crossover = (context.record.figure("stability", corner, name) for name in names)
    return margin, f"{fmt(margin)} ({fmt(crossover)} MHz)"


def noise_name(figure, gain, design):
    """A noise bench figure at a gain: vn_in_uv at the specification's gain, NOISE_GAIN16's form at 16."""
    if gain == design.gain:
        return figure
    if gain == BENCH_GAIN:
        return NOISE_GAIN16.format(figure.removeprefix("vn_").removesuffix("_uv"))
    raise RecordError(f"the noise bench prints no figures at gain {fmt(gain)}")


def section_gain_results(context):
    record, design = context.record, context.design
    high = max(design.gains)
    typical = design.corner_names()[0]
    others = word_list([fmt(gain) for gain in design.gains[1:]])
    lines = [
        "## Results at each gain",
        "",
        f"The rows above run at gain {fmt(design.gain)}, the specification's gain, except the rows of our own at gains "
        f"{others}. These run the same benches with the bench's gain parameter set, which drives gain_0 and gain_1 "
        "(the offset bench has no sequencer and sets the sections itself). Every figure here comes from the "
        f"{context.label}.",
        "",
    ]

    # settling at every corner
    settle_row = spec_row(design, "settling")
    bench, figure = settle_row["figure"].split(".", 1)
    corners = row_corners(settle_row, design)
    table = {gain: [(context.gain_figure(bench, corner, gain, figure), corner) for corner in corners]
             for gain in design.gains}
    worst_text = word_list(f"{fmt(value)} at {corner} for gain {fmt(gain)}"
                           for gain, (value, corner) in ((gain, worst(table[gain], True)) for gain in design.gains))
    lines += [
        f"The settling rows read the held output {fmt(design.settle_time * 1e9)} ns after the rising tx edge on a "
        f"{volts(design.output_span)} V output step, in % of the step ({limit_text(settle_row)}). The worst is "
        f"{worst_text}.",
        "",
        "| Corner | " + " | ".join(f"Gain {fmt(gain)}" for gain in design.gains) + " |",
        "|---|" + "---|" * len(design.gains),
    ] + [f"| {corner} | " + " | ".join(fmt(table[gain][index][0]) for gain in design.gains) + " |"
         for index, corner in enumerate(corners)] + [
        "",
        f"({bench} bench, {context.caption_netlists(bench)}.)",
        "",
    ]

    # the cycle bench at the typical corner
    rows = []
    for gain in design.gains:
        printed = context.gain_figure("cycle", typical, gain, "gain")
        if printed != gain:
            raise RecordError(f"the cycle run at {typical} and gain {fmt(gain)} printed a gain of {fmt(printed)}")
        figures = [context.gain_figure("cycle", typical, gain, name)
                   for name in ("col_step_v", "vout_err_pct", "idd_ua")]
        rows.append(f"| {fmt(gain)} | " + " | ".join(fmt(value) for value in figures) + " |")
    lines += [
        f"The cycle bench wakes the column from power-down twice and reads one row each time. Its photodiode charge "
        f"is scaled with the gain, so every gain gives a held output of about {volts(design.output_span)} V. The "
        f"function figure is the worse error of the two rows in % of {volts(design.output_span)} V, and the active "
        "current is avdd and vdd_pix together, averaged over a row.",
        "",
        f"| Gain | Column step at {typical} (V) | Function error (% of {volts(design.output_span)} V) | "
        "Active current (uA) |",
        "|---|---|---|---|",
    ] + rows + [
        "",
        f"(cycle bench, {context.caption_netlists('cycle')}.)",
        "",
    ]

    # offset sigma from the samples of each offset row
    offsets = [offset_by_gain(context, row) for row in design.spec_rows()
               if row["figure"].startswith("offset.") and row.get("statistic") == "sigma"]
    if len({gain for gain, *_ in offsets}) < 2:
        raise RecordError("the offset rows hold no second gain")
    lines += [
        "The offset bench prints each sample's offset at the output and referred to the column, which is the output "
        f"offset over the gain. The offset row holds the column-referred sigma at gain {fmt(design.gain)}. The row at "
        f"gain {fmt(high)} holds the output-referred sigma instead, because there the auto-zero charge lands on the "
        "smallest Cf and the output offset grows. Both are given here from the same samples.",
        "",
        "| Gain | Samples | Column-referred sigma (mV) | Output-referred sigma (mV) |",
        "|---|---|---|---|",
    ] + [f"| {fmt(gain)} | {count} at {corner} | {fmt(column)} | {fmt(output)} |"
         for gain, corner, count, column, output in offsets] + [
        "",
        f"(offset bench, {context.caption_netlists('offset')}.)",
        "",
    ]

    # noise beside the specification's gain
    noise_corner = row_corners(spec_row(design, "noise"), design)[0]
    noise = {gain: [record.figure("noise", noise_corner, noise_name(name, gain, design)) for name, _ in NOISE_TERMS]
             + [record.figure("noise", noise_corner, noise_name("vn_in_uv", gain, design))]
             for gain in (design.gain, BENCH_GAIN)}
    low, high = fmt(design.gain), fmt(BENCH_GAIN)
    lines += [
        f"The noise bench runs gain {high} beside gain {low} at {noise_corner}, with Cs, Cf and Cp "
        f"measured again with the sections out. Both are referred to the column per CDS sample. "
        f"{holding_rows(design, 'noise', [noise_name('vn_in_uv', BENCH_GAIN, design)], f'gain-{high} total')} "
        f"The total is {fmt(noise[BENCH_GAIN][-1])} uV rms at gain {high} against "
        f"{fmt(noise[design.gain][-1])} uV rms at gain {low}, both with the floating diffusion held below its "
        "soft-reset level (Noise).",
        "",
        f"| Sample | Gain {low} (uV rms) | Gain {high} (uV rms) |",
        "|---|---|---|",
    ] + [f"| {label} | {fmt(noise[design.gain][index])} | {fmt(noise[BENCH_GAIN][index])} |"
         for index, (_, label) in enumerate(NOISE_TERMS + (("vn_in_uv", "total, power sum"),))] + [
        "",
        f"(noise bench, {context.caption_netlists('noise')}.)",
        "",
    ]

    # loop stability beside the specification's gain
    margins, rows = [], []
    for corner in ordered_corners(record, design, "stability"):
        cells = []
        for loop, name in STABILITY_LOOPS:
            for gain in (design.gain, BENCH_GAIN):
                margin, cell = stability_cell(context, corner, loop, gain)
                cells.append(cell)
                if gain == BENCH_GAIN:
                    margins.append((margin, f"{name} at {corner}"))
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    least, where = worst(margins, False)
    lines += [
        f"The stability bench runs gain-{high} copies of its two loops beside the gain-{low} ones, auto-zero and "
        "amplify, both with hold closed and the boost on. The table gives the phase margin in degrees and the "
        "crossover frequency. "
        + holding_rows(design, "stability", [STABILITY_GAIN16[0].format(loop) for loop, _ in STABILITY_LOOPS],
                       f"gain-{high} margins")
        + f" The least is {fmt(least)} deg, in {where}.",
        "",
        "| Corner | " + " | ".join(f"{name.capitalize()}, gain {fmt(gain)}" for _, name in STABILITY_LOOPS
                                  for gain in (design.gain, BENCH_GAIN)) + " |",
        "|---|---|---|---|---|",
    ] + rows + [
        "",
        f"(stability bench, {context.caption_netlists('stability')}.)",
        "",
    ]
    return lines


def section_results(context):
    record, model, design = context.record, context.model, context.design
    verdict = record.run["verdict"]
    lines = [
        "## Results",
        "",
        f"The figures come from the {context.label}. {run_netlists(record)} Its verdict was SIGNOFF {verdict}"
        + (", not signed off." if verdict != "PASS" else "."),
        "",
        "Each figure is the worst over the row's corners, with the corner where it was found. A place such as "
        f"tt gain={fmt(max(design.gains))} is the corner with the bench's gain parameter set, which drives the gain "
        "pins.",
        "",
    ] + results_table(record, model, design) + [""]
    if record.schematic is None:
        lines.append("[1] make core's schematic run is not in the record, so no row was run on the schematic here.")
    else:
        rows_run = sorted({entry["row"] for entry in record.schematic})
        lines.append(f"[1] The schematic run of settle and noise as make core runs it, "
                     f"{record.tables['schematic']['date']}, every block from its schematic. It gives "
                     f"{cell_list(rows_run)}, and every other row reads not run.")
    lines += ["", f"[2] {context.label}. " + " ".join(bench_netlists(record, design)), ""]
    if model.date:
        lines.append(f"[3] {model.label()}, from build/model/figures.csv. The column takes the model's "
                     f"{cell_list(MODEL_FIGURES.values())} for their rows, and every other row reads not run. "
                     "The model's wake_us is the time of the ready flag, while the wake rows also wait for the "
                     "avdd total.")
    else:
        lines.append(f"[3] The model was {model.label()}.")
    lines.append("")
    for row in context.rows:
        if row["own"]:
            lines += [f"{row['name']} is a row of our own, {row.get('about', row['figure'])}. It was added because "
                      f"{row.get('reason', 'the specification does not hold the case')}.", ""]
    if context.plots:
        points = sorted({int(record.figure("inl", corner, "points")) for corner in record.corners("inl")})
        lines += [
            "![Settling](settle.png)",
            "",
            f"*Held output on the {volts(design.output_span)} V step at every corner, and its distance from its own "
            f"final value in % of the step. The settling row reads it {fmt(design.settle_time * 1e9)} ns after the "
            f"rising tx edge ({context.label}, {context.netlists}).*",
            "",
            "![INL](inl.png)",
            "",
            "*Deviation of the held output from the end-point line against the column step, in % of full scale, at "
            f"every corner. The points are the {' or '.join(str(count) for count in points)} measured rows of the inl "
            f"bench, after its two calibration rows ({context.label}, {context.netlists})"
            + (". The lines are the model's steps.*" if model.inl_steps else ".*"),
            "",
        ]
    return lines


# codes over the 1.6 V output span, and the count's synchroniser edges
CONVERTER_CODES = 960
CONVERTER_SYNC = 2
CONVERTER_ROW = (
    ("0 to 40", "hold is high from cycle 1, and the stage auto-zeroes until az falls at cycle 20, as in an analog row"),
    ("16 to 19", "caz is high. The comparator resets its inputs and stores its offset, with vout at its auto-zero "
                 "level and the ramp at rest. caz falls 50 ns before az"),
    ("22 to 40", "tx moves the charge and the stage amplifies. hold falls at cycle 40 and vout holds the row"),
    ("41", "the ramp steps down by the pedestal"),
    ("42 to 93.2", "conv is high. The ramp rises one LSB a count for 1024 counts, and the counter counts cnt_clk "
                   "until the synchronised comparator output rises"),
    ("93.2", "conv falls. On the next cnt_clk edge the code register takes the count and code_valid rises, and "
             "both hold until the next window ends"),
    ("100", "the next row's sel rises. hold rises at its cycle 1"),
)


def section_converter(context):
    record, design = context.record, context.design
    corners = design.corner_names()
    figure = lambda bench, corner, name: float(record.figure(bench, corner, name))
    noise_corner = row_corners(spec_row(design, "comparator_noise"), design)[0]
    lsb = design.output_span / CONVERTER_CODES
    lines = [
        "## Converter",
        "",
        "A 10-bit single-slope converter digitises the held output. The comparator takes vout and the ramp through "
        "input capacitors of 250 fF each. While caz is high both gates are reset to one level and the first stage's "
        "offset is stored on the capacitors into the second stage, so the comparator compares the move of the ramp "
        "since caz with the move of vout since caz. Its output, at vddl, rises when the ramp passes vout. The "
        "counter counts cnt_clk while conv is high, until the comparator's edge has passed two synchroniser flops, "
        "and stops at 1023. When conv falls its count goes to code[9:0] and code_valid rises. pd clears both, and "
        "so does the sequencer while it holds the stage in reset. The ramp comes from the chip's ramp generator "
        "through its own line, cnt_clk runs at 400 MHz and conv is launched half a clock period before a rising "
        "cnt_clk edge.",
        "",
        "A converter row takes 100 cycles of clk (5 us), because the window does not fit before cycle 80.",
        "",
        "| Cycles | What happens |",
        "|---|---|",
    ] + [f"| {cycles} | {text}. |" for cycles, text in CONVERTER_ROW] + [
        "",
        f"With LSB = {volts(design.output_span)} V / {CONVERTER_CODES} ({fmt(1e3 * lsb)} mV at vout, a quarter of that "
        f"at the column at gain 4), T = {fmt(1e9 * design.count_period)} ns and t_d the comparator's delay, the code is",
        "",
        f"code = (v_held - v_az) / LSB + {fmt(design.pedestal)} + t_d / T + {CONVERTER_SYNC}, rounded up to the next "
        "clock edge and limited to 0 to 1023,",
        "",
        "where v_az is vout in auto-zero. The OTA's offset and the comparator's own cancel, and the auto-zero charge "
        f"of the stage stays in the code, as it does in vout. A 1.6 V step reads about 984, which leaves some 40 "
        "codes for gain error, and 1023 means over range. A dark row holds its output a few millivolts under its "
        "auto-zero level, and the pedestal a cycle before conv lets the comparator settle low before the count "
        "starts.",
        "",
        f"Figures of the {context.label}. The comparator bench runs ten comparators on one converter row, at the dark "
        "level and at nine held levels up to 1.6 V, without cnt_clk; the trip linearity is the ramp level at each "
        "output edge against the held vout, both less their levels at caz. The conversion bench wakes the whole "
        "column and counts a short window with the 400 MHz clock. INL and DNL come from the model's code density at "
        "each corner, with the comparator's trip levels, delay and noise from the model bench's own transistor runs.",
        "",
        "| Corner | Delay (ns) | Trip linearity (mV) | Kickback before the edge (mV) | Current (uA) | Dark code | "
        "1.6 V code | Conversion code, read / predicted | INL (LSB) | DNL (LSB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(
            f"| {corner} | {fmt(figure('comparator', corner, 'delay_ns'))} | "
            f"{fmt(figure('comparator', corner, 'trip_inl_mv'))} | {fmt(figure('comparator', corner, 'kickback_mv'))} | "
            f"{fmt(figure('comparator', corner, 'current_ua'))} | {fmt(figure('comparator', corner, 'code_0'))} | "
            f"{fmt(figure('comparator', corner, 'code_9'))} | {fmt(figure('convert', corner, 'code'))} / "
            f"{fmt(figure('convert', corner, 'code_predicted'))} | {fmt(figure('model', corner, 'code_inl_lsb'))} | "
            f"{fmt(figure('model', corner, 'code_dnl_lsb'))} |")
    after = [figure("comparator", corner, "kickback_after_mv") for corner in corners]
    lines += [
        "",
        f"The comparator's noise, referred to vout with its own auto-zero sample counted, is "
        f"{fmt(figure('comparator_noise', noise_corner, 'noise_mv'))} mV rms at {noise_corner}, against the "
        f"{fmt(1e3 * 0.3 * lsb)} mV of 0.3 LSB. After its edge the comparator moves vout by "
        f"{fmt(min(after))} to {fmt(max(after))} mV until the ramp returns, so vout is no longer the row's value "
        "once the code is taken.",
        "",
    ]
    return lines


def section_supply(context):
    record, design = context.record, context.design
    active_row, sleep_row = spec_row(design, "active_current"), spec_row(design, "powerdown_current")
    actives = [(record.figure("cycle", corner, "idd_ua"), corner) for corner in design.corner_names()]
    peak, peak_corner = worst(actives, True)
    lines = [
        "## Supply current",
        "",
        f"The active-current row is set at {', '.join(row_corners(active_row, design))} alone "
        f"({limit_text(active_row)}), but a supply must be sized for the spread, which the constant-gm bias widens. "
        f"The column draws up to {fmt(peak)} uA, at {peak_corner}. The active current is avdd and vdd_pix "
        "together, averaged over a CDS row of the cycle bench. The power-down current is the same sum with the "
        f"clock stopped ({limit_text(sleep_row)} at every corner).",
        "",
    ] + supply_table(record, design) + [""]
    if context.plots:
        lines += [
            "![Supply current](supply.png)",
            "",
            f"*Active and power-down supply current at every corner (cycle and pd benches, {context.label}, "
            f"{context.netlists}).*",
            "",
        ]
    return lines


def section_noise(context):
    record, model, design = context.record, context.model, context.design
    row = spec_row(design, "noise")
    corner = row_corners(row, design)[0]
    capacitance = {name: fmt(record.figure("noise", corner, f"{name}_ff")) for name in ("cs", "cf", "cp")}
    texts = {name: text for name, text, _ in NOISE_SOURCES}
    name, share, part = dominant_noise(record, corner)
    fd_reset, fd_amplify = design.fd_drops
    dominance = (f"At {corner} the {texts[name].split(':')[0]} gives {fmt(100 * share)}% of the noise power")
    if part:
        dominance += f", and {texts[part[0]].removeprefix('of which ')} makes {fmt(100 * part[1])}% of that"
    lines = [
        "## Noise",
        "",
        "Noise is an estimate from .noise plus kT/C, because ngspice has no periodic noise analysis. The noise "
        "bench integrates the .noise spectra of the auto-zero and amplify configurations through the CDS transfer "
        f"function and adds the kT/C of both samples. It is referred to the column line, per CDS sample, at {corner}. "
        f"The summing-node capacitances from the same run are Cs {capacitance['cs']} fF, Cf {capacitance['cf']} fF "
        f"and Cp {capacitance['cp']} fF. The bench holds the floating diffusion at vdd - {fmt(fd_reset)} V in "
        f"auto-zero and vdd - {fmt(fd_amplify)} V in amplify, below the level that the soft reset leaves, and the "
        "estimate is higher at that level, so the figures of this section are low.",
        "",
        "The bench splits each spectrum by the device that makes it and groups the devices by source. The first "
        f"table gives the sources, {split_phrase(record.figure('noise', corner, 'vn_split_error_pct'))}, and the "
        f"second the same total by sample. {dominance}.",
        "",
    ] + noise_table(record, model, corner) + [
        "",
        f"Away from the corners of the specification, the fast models at 125 C with avdd and vdd_pix at 3.0 V give "
        f"{fmt(FAST_LOW_SUPPLY_NOISE_UV)} uV rms ({FAST_LOW_SUPPLY_RUN}, not part of the sign-off run), against "
        f"the noise row's {limit_text(row)} and {fmt(record.figure('noise', corner, 'vn_in_uv'))} uV rms at "
        f"{corner}.",
        "",
    ]
    if context.plots:
        lines += [
            "![Noise terms](noise.png)",
            "",
            f"*Noise by source at {corner} ({context.label}, {context.bench_phrase('noise')})"
            + (", beside the model's terms.*" if model.terms(corner) else ".*"),
            "",
        ]
    return lines


# a supply's noise between the samples may add at most this share of the temporal noise's rms at the
# output: it is the same in every column of a row, and row noise shows at about a tenth of the temporal
# noise
ROW_NOISE_SHARE = 0.1


def ordered_corners(record, design, bench):
    """Corners at which a bench ran, in the specification's order; a corner the specification lacks fails."""
    ran = record.corners(bench)
    names = design.corner_names()
    unknown = [corner for corner in ran if corner not in names]
    if unknown:
        raise RecordError(f"{bench} ran at {', '.join(unknown)}, which is no corner of the specification")
    return [corner for corner in names if corner in ran]


def allowed_supply_noise(gain, noise_uv, sensitivity):
    """rms supply noise between the samples, in uV, that moves the output by ROW_NOISE_SHARE of the temporal noise."""
    if not noise_uv > 0:
        raise RecordError("the temporal noise must be positive")
    if sensitivity == 0:
        raise RecordError("a supply sensitivity of zero allows any noise")
    return ROW_NOISE_SHARE * gain * noise_uv / abs(sensitivity)


def section_rejection(context):
    record, design = context.record, context.design
    lag_row, step_row = spec_row(design, "lag"), spec_row(design, "supply_step")
    noise_corner = row_corners(spec_row(design, "noise"), design)[0]
    noise_uv = record.figure("noise", noise_corner, "vn_in_uv")
    lags = [(record.figure("inl", corner, "lag_mv"), corner) for corner in ordered_corners(record, design, "inl")]
    lag, lag_corner = worst(lags, True)
    lines = [
        "## Image lag and supply rejection",
        "",
        "The inl bench reads one more dark row after its full-scale row. The lag row takes that row's held output "
        f"against the dark row after it ({limit_text(lag_row)}); the worst is {fmt(lag)} mV, at {lag_corner}. The "
        "flushed reset on vrd and hold rising inside the reset take it there: the floating diffusion starts every "
        "row from the same level, and C_hold is precharged while the column still settles.",
        "",
        "| Corner | Lag (mV) | Signed (mV) |",
        "|---|---|---|",
    ] + [f"| {corner} | {fmt(value)} | {fmt(record.figure('inl', corner, 'lag_signed_mv'))} |"
         for value, corner in lags] + [
        "",
        "The supply_step bench reads three rows: one with steady supplies, one with a 50 mV step on avdd and one "
        "with a 50 mV step on vdd_pix, each 300 ns into amplify. A step between the samples is the same in every "
        "column of a row, so it shows as row noise. The figures are the move of the held output and of the column "
        f"against the steady row; the supply_step row asks for {limit_text(step_row)} for the avdd step at "
        f"{' and '.join(row_corners(step_row, design))}.",
        "",
        "| Corner | avdd step: output (mV) | column (mV) | vdd_pix step: output (mV) | column (mV) | "
        "vdd_pix sensitivity | allowed vdd_pix noise (uV rms) |",
        "|---|---|---|---|---|---|---|",
    ]
    allowed = []
    for corner in ordered_corners(record, design, "supply_step"):
        figure = {name: record.figure("supply_step", corner, name) for name in
                  ("avdd_step_mv", "avdd_column_mv", "pixel_step_mv", "pixel_column_mv", "pixel_sensitivity")}
        limit = allowed_supply_noise(design.gain, noise_uv, figure["pixel_sensitivity"])
        allowed.append((limit, corner))
        lines.append(f"| {corner} | {fmt(figure['avdd_step_mv'])} | {fmt(figure['avdd_column_mv'])} | "
                     f"{fmt(figure['pixel_step_mv'])} | {fmt(figure['pixel_column_mv'])} | "
                     f"{fmt(figure['pixel_sensitivity'])} | {fmt(limit)} |")
    least, least_corner = worst(allowed, False)
    lines += [
        "",
        "The select device's gate is driven from vdd_pix, so an avdd step leaves the column alone and reaches the "
        "output only through the CDS stage. The pixel supply is another matter: the follower's gate-drain overlap "
        "couples vdd_pix onto the floating diffusion, and the follower passes it to the column. The vdd_pix sensitivity is the output's move over the step. vdd_pix must therefore be quiet "
        f"between the samples: noise on it of at most {fmt(least)} uV rms ({least_corner}) adds a tenth of the "
        f"temporal noise's rms at the output ({fmt(ROW_NOISE_SHARE)} x {fmt(design.gain)} x {fmt(noise_uv)} uV "
        f"at {noise_corner}, over the sensitivity). The noise bench's figure is low (Noise), so this allowance is "
        "low too.",
        "",
        "The select driver's output stage runs from vdd_pix and its input from avdd, so vdd_pix must not exceed "
        "avdd by more than 0.3 V. The corners run both supplies equal; a vdd_pix above avdd was not simulated.",
        "",
        f"(inl and supply_step benches, {context.label}, {context.netlists}.)",
        "",
    ]
    return lines


def section_offset(context):
    record = context.record
    row = spec_row(context.design, "offset")
    entries = context.values("offset")
    if len(entries) != 1:
        raise RecordError(f"the record holds {len(entries)} offset figures, one expected")
    text = (f"The column offset is referred to the column line, after auto-zero and before digital correction. The "
            f"offset row takes the sigma of {row['samples']} mismatch samples at "
            f"{', '.join(row_corners(row, context.design))}, {fmt(entries[0][0])} mV in the {context.label}.")
    lines = ["## Offset", ""]
    if record.offsets is not None:
        run = record.tables["offsets"]
        mean, spread = sigma(record.offsets)
        same = ("with the netlists of the sign-off run" if run["same_netlists"]
                else "with netlists that differ from the sign-off run's")
        at_gain = f" and gain {fmt(run['gain'])}" if "gain" in run else ""
        text += (f" A longer run of {run['samples']} samples at {run['corner']}{at_gain} ({run['date']}, {same}) gives "
                 f"a mean of {fmt(mean)} mV and a sigma of {fmt(spread)} mV.")
    text += (" The pixel's own share, mostly the charge of the transfer gate, is pixel fixed-pattern noise and is "
             "left out of the column offset.")
    lines += [text, ""]
    if context.plots and record.offsets is not None:
        run = record.tables["offsets"]
        lines += [
            "![Offset](offset.png)",
            "",
            f"*Column offset of the {run['samples']}-sample mismatch run at {run['corner']}, {run['date']}, "
            f"{extracted_phrase(run['extracted'])}.*",
            "",
        ]
    return lines


def section_pitch(context):
    design = context.design
    follower_width, follower_fingers = design.follower
    select_width, select_fingers = design.select
    return [
        "## Column settling and the pixel pitch",
        "",
        f"The pixel's follower ({fmt(follower_width)} um in {follower_fingers} fingers) and select device "
        f"({fmt(select_width)} um in {select_fingers} fingers) were sized for a pixel of about {PIXEL_PITCH_UM} um "
        f"pitch or more. They set the column settling: with the {fmt(design.line_capacitance * 1e12)} pF column "
        f"line the column settles with a time constant of about {COLUMN_TIME_CONSTANT_NS} ns at tt. The column "
        f"figures here are those of such a pixel and must not be taken for a {SMALL_PIXEL_UM} um pixel's, whose "
        "smaller follower would settle the line more slowly.",
        "",
    ]


def section_core(context):
    return [
        "## Drawn core",
        "",
        "The OTA and the bias are drawn with the kit's PCells by layout/core.py, with a common-centroid input pair "
        "and interdigitated mirrors with dummies. The sign-off run simulates their extracted netlists.",
        "",
        "![OTA](ota.png) ![bias](bias.png)",
        "",
        "*The drawn OTA (left) and bias (right), as layout/snapshot.py draws them from the GDS.*",
        "",
    ]


def section_limits(context):
    design, model = context.design, context.model
    notes = pending_notes(context.pending)
    lines = ["## Known limits", ""]
    table = ["| Row | Limit | Best figure | Status |", "|---|---|---|---|"]
    for row in context.rows:
        text = status_text(row, context.record.rows.get(row["name"]))
        if text in ("met", "met (stretch)"):
            continue
        values = context.values(row["name"])
        best = figure_cell(values, row)
        if not values and model_values(model, row, design):
            best = figure_cell(model_values(model, row, design), row) + " from the model"
        if row["name"] in notes:
            text += f": {notes[row['name']]}"
        table.append(f"| {row_label(row)} | {limit_text(row)} | {best} | {text} |")
    if len(table) > 2:
        lines += table + [""]
    else:
        lines += ["Every row of the specification and every row of our own is met in the sign-off run.", ""]
    parts = pending_parts(context.pending, {row["name"] for row in context.rows})
    if parts:
        lines += ["signoff/pending also lists parts that are not built yet:", ""]
        lines += [f"- {key}: {reason}" for key, reason in parts] + [""]
    window, settled = fmt(design.pd_window * 1e6), fmt(design.pd_settled * 100)
    least, corner = worst([(context.record.figure("model", where, "ota_gain_min_db"), where)
                           for where in context.record.corners("model")], False)
    lines += [
        f"The OTA's least small-signal gain over the output swing is {fmt(least)} dB, at {corner} (model bench, "
        f"extracted OTA, {context.label}), short of the plan's {OTA_GAIN_TARGET_DB} dB. It is not a row of the "
        "specification. The ota_gain row holds the gain over the whole 1.6 V swing, and the function, INL and "
        "model rows carry the effect of its variation.",
        "",
        "The power-down current is a transient reading, not an operating point. The pd bench holds the column in "
        f"power-down for {fmt((design.pd_stop - design.pd_sleep) * 1e6)} us with the clock stopped and takes the "
        f"mean of the last {window} us. It prints a figure only if that mean is within {settled}% of the {window} us "
        "before it, so a leakage path far slower than the run would not show.",
        "",
        "The noise figure is an estimate from .noise plus kT/C, as above.",
    ]
    return lines


SECTIONS = (section_design, section_pins, section_conditions, section_timing, section_wake, section_gain,
            section_results, section_gain_results, section_converter, section_supply, section_noise, section_rejection, section_offset,
            section_pitch, section_core, section_limits)


def render(record, model, design, pending, plots=True):
    context = Context(record, model, design, pending, plots)
    lines = []
    for section in SECTIONS:
        lines += section(context)
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet.")
    parser.add_argument("--record", default=str(ROOT / "doc" / "record"))
    parser.add_argument("--model", help="the model's figures.csv")
    parser.add_argument("--no-model", help="why the model column is empty")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    arguments = parser.parse_args(argv[1:])
    record = Record(arguments.record)
    model = Model(arguments.model, arguments.no_model)
    design = Design(Sources(ROOT, record.run["commit"]))
    check_plots(Path(arguments.out).parent, record.label())
    text = render(record, model, design, (ROOT / "signoff" / "pending").read_text())
    Path(arguments.out).write_text(text)
    print(f"datasheet: {arguments.out} from {record.label()}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"datasheet: {error}")
