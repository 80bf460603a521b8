#!/usr/bin/env python3
"""The committed record of a sign-off run: its figures as small tables in doc/record/, no waveforms."""
import argparse
import csv
import datetime
import hashlib
import io
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from records import RecordError  # noqa: E402
from rows import GAINS  # noqa: E402
from spicerun import FIGURE  # noqa: E402

LOGS = ("run.log", "post.log", "command.log")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
OUTPUTS = ("run.toml", "values.csv", "figures.csv", "rows.csv", "cells.csv", "schematic.csv", "offsets.csv")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b[^:]*: (.*)$")
CELL_LINE = re.compile(r"^\*\s+([A-Za-z_][A-Za-z0-9_]*)(, extracted by \w+)?\s*$")
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


def natural(text):
    """Sort key that puts sample_2 before sample_10."""
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def run_folder(where):
    """Name of a run's folder under spec/BENCH, from its place as values.csv gives it (tt gain=16 is tt_gain_16)."""
    return re.sub(r"[^\w.+-]", "_", where)


def split_run(name, corners):
    """(corner, {condition: value}, sample or None) of a run folder's name, given the names of the corners.

    A condition's name must hold no underscore, since the folder name joins everything with them."""
    sample = None
    match = SAMPLE.match(name)
    if match:
        name, sample = match.group(1), int(match.group(2))
    base = max((corner for corner in corners if name == corner or name.startswith(corner + "_")), key=len, default=None)
    if base is None:
        raise RecordError(f"run {name} is at none of the corners {', '.join(corners)}")
    words = name[len(base) + 1:].split("_") if name != base else []
    if len(words) % 2:
        raise RecordError(f"run {name}: {'_'.join(words)} is not a list of conditions and values")
    changes = {}
    for key, value in zip(words[::2], words[1::2]):
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", key) or not value or key in changes:
            raise RecordError(f"run {name}: {key}_{value} is not a condition and its value")
        try:
            changes[key] = float(value)
        except ValueError:
            changes[key] = value
    return base, changes, sample


def point_text(corner, changes):
    """A corner and its conditions as values.csv writes them, e.g. tt gain=16."""
    shown = [f"{value:g}" if isinstance(value, float) else str(value) for value in changes.values()]
    return " ".join([corner] + [f"{key}={value}" for key, value in zip(changes, shown)])


def banner(source):
    return f"# Written by doc/record.py from {shown(source)}, do not edit\n"


def shown(folder):
    """A folder as the banner names it: from the root of its git checkout, else by its own name."""
    folder = Path(folder).resolve()
    result = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if result.returncode == 0:
        return folder.relative_to(Path(result.stdout.strip()).resolve()).as_posix()
    return f"{folder.name}, a folder outside any checkout"


def csv_text(header, rows):
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return stream.getvalue()


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return json.dumps(str(value))


def toml_text(tables):
    lines = []
    for name, table in tables.items():
        lines.append(f"[{name}]")
        lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
        lines.append("")
    return "\n".join(lines)


def file_date(path):
    stamp = Path(path).stat().st_mtime
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")


# figures printed by the runs

def read_figures(path):
    """(name, text) of every name = number line, in the order printed; text is kept as printed."""
    figures = []
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            float(match.group(2))
        except ValueError:
            raise RecordError(f"{path}: {match.group(1)} = {match.group(2)} is not a number") from None
        figures.append((match.group(1), match.group(2)))
    return figures


def run_folders(spec):
    """(bench, corner, folder) of every run under spec/, in a fixed order."""
    if not spec.is_dir():
        raise RecordError(f"{spec}: no spec folder")
    folders = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for corner in sorted((path for path in bench.iterdir() if path.is_dir()), key=lambda path: natural(path.name)):
            folders.append((bench.name, corner.name, corner))
    if not folders:
        raise RecordError(f"{spec}: no bench runs")
    return folders


def bench_figures(run):
    rows = []
    for bench, corner, folder in run_folders(run / "spec"):
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not logs:
            raise RecordError(f"{folder}: none of {', '.join(LOGS)}")
        for log in logs:
            rows += [(bench, corner, name, text) for name, text in read_figures(log)]
    return rows


# netlists

def bench_cells(cells_spice):
    """{cell: 'extracted' or 'schematic'} from the comment lines of a run's cells.spice."""
    lines = Path(cells_spice).read_text().splitlines()
    if not lines or not lines[0].startswith("* The cells of bench"):
        raise RecordError(f"{cells_spice}: not a netlist of bench cells")
    cells = {}
    for line in lines[1:]:
        match = CELL_LINE.match(line)
        if match:
            cells[match.group(1)] = "extracted" if match.group(2) else "schematic"
    return cells


def cells_table(run):
    """Rows of bench, extracted cells, schematic cells; every corner of a bench must agree."""
    by_bench = {}
    for bench, corner, folder in run_folders(run / "spec"):
        path = folder / "cells.spice"
        if not path.is_file():
            raise RecordError(f"{path}: no netlist")
        cells = bench_cells(path)
        if bench in by_bench and by_bench[bench] != cells:
            raise RecordError(f"{bench}: the netlists of its runs differ ({corner})")
        by_bench[bench] = cells
    rows = []
    for bench, cells in by_bench.items():
        extracted = sorted(cell for cell, view in cells.items() if view == "extracted")
        schematic = sorted(cell for cell, view in cells.items() if view == "schematic")
        rows.append((bench, " ".join(extracted), " ".join(schematic)))
    return rows


def netlist_views(run):
    """Cells of a run folder's netlists/, split into extracted and schematic."""
    folder = run / "netlists"
    if not folder.is_dir():
        raise RecordError(f"{folder}: no netlists folder")
    extracted, schematic = [], []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            schematic.append(path.name.removesuffix(".schematic.spice"))
        else:
            extracted.append(path.name.removesuffix(".spice"))
    if not extracted and not schematic:
        raise RecordError(f"{folder}: no netlists")
    return extracted, schematic


# the run, its report and its checkout

def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise RecordError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        verdict, items, notes = report["verdict"], spec["items"], spec["notes"]
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a report of a run with a spec check ({error})") from None
    return report, verdict, items, notes


def row_statuses(items, notes):
    """Rows of row, status, stretch, pending reason and signoff's text."""
    rows = []
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise RecordError(f"report item without name, status or text: {item!r}") from None
        rows.append((name, status, "false", item.get("pending", ""), text))
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            status = "pass" if match.group(2) == "met" else "fail"
            rows.append((match.group(1), status, "true", "", match.group(3)))
    names = [row[0] for row in rows]
    if len(set(names)) != len(names):
        raise RecordError("a row appears twice in the report")
    return rows


def git(checkout, *arguments):
    result = subprocess.run(["git", "-C", str(checkout), *arguments], capture_output=True)
    if result.returncode != 0:
        raise RecordError(f"git {' '.join(arguments)} in {checkout}: {result.stderr.decode().strip()}")
    return result.stdout


def checkout_of(run):
    """Root and commit of the git checkout that holds the run folder."""
    root = Path(git(run, "rev-parse", "--show-toplevel").decode().strip())
    commit = git(root, "rev-parse", "HEAD").decode().strip()
    return root, commit


def check_inputs(root, commit, inputs):
    """Every tracked input that the run hashed must be the commit's own file."""
    checked = 0
    for name, digest in sorted(inputs.items()):
        path = (root / name).resolve()
        if not path.is_relative_to(root.resolve()):
            raise RecordError(f"the run read {name}, which lies outside its checkout")
        relative = path.relative_to(root.resolve()).as_posix()
        if relative.startswith("build/"):
            continue
        blob = git(root, "show", f"{commit}:{relative}")
        if hashlib.sha256(blob).hexdigest() != digest:
            raise RecordError(f"{relative} of commit {commit[:7]} is not the file that the run simulated")
        checked += 1
    if checked == 0:
        raise RecordError("the report lists no tracked input to tie the run to a commit")
    return checked


def describe_run(run, name, how):
    report, verdict, items, notes = read_report(run)
    root, commit = checkout_of(run)
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise RecordError(f"{run}/report.json: no input hashes")
    checked = check_inputs(root, commit, inputs)
    extracted, schematic = netlist_views(run)
    table = {
        "name": name,
        "commit": commit,
        "date": file_date(run / "report.json"),
        "verdict": verdict,
        "release": bool(report.get("release", False)),
        "spec_seconds": float(report["checks"]["spec"].get("seconds", 0.0)),
        "inputs_checked": checked,
        "extracted": extracted,
        "schematic": schematic,
    }
    if how:
        table["how"] = how
    return table, row_statuses(items, notes)


# make core's schematic run

def csv_rows(path, missing):
    """Every line of a CSV file as a list of fields; missing says what the absent file should have held."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: {missing}")
    with path.open(newline="") as stream:
        return list(csv.reader(stream))


def under_header(path, rows, header, first=2):
    """(line number, fields) of the rows below a header line that must equal header, each with as many fields."""
    if not rows or rows[0] != header:
        raise RecordError(f"{path}: header is not {','.join(header)}")
    table = []
    for number, fields in enumerate(rows[1:], start=first):
        if len(fields) != len(header):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        table.append((number, fields))
    return table


def read_values(path):
    """The rows of a values.csv, checked for its header and numbers, as printed."""
    rows = under_header(path, csv_rows(path, "no values table"), VALUES_HEADER)
    for number, fields in rows:
        try:
            float(fields[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
    if not rows:
        raise RecordError(f"{path}: no figures")
    return [fields for _, fields in rows]


def describe_schematic(folder):
    extracted, schematic = netlist_views(folder)
    if extracted:
        raise RecordError(f"{folder}: {', '.join(extracted)} extracted, so it is not a schematic run")
    read_values(folder / "spec" / "values.csv")
    return {"date": file_date(folder / "spec" / "values.csv"), "cells": schematic}


# the mismatch run

def single_figure(figures, name, log):
    values = [value for figure, value in figures if figure == name]
    if len(values) != 1:
        raise RecordError(f"{log}: {len(values)} {name} lines, one expected")
    return values[0]


def describe_offsets(folder, run):
    """Offsets of the samples at the specification's gain in a mismatch run of the offset bench.

    The run may hold samples at other gains too, each point in folders of its own. Each sample prints
    the gain it ran at, and exactly one point must have run at the specification's gain, with its
    samples numbered from 1 without a gap."""
    points = {}
    for bench, name, path in run_folders(folder / "spec"):
        if bench != "offset":
            continue
        match = SAMPLE.match(name)
        if not match:
            raise RecordError(f"{path}: not a sample folder")
        log = path / "run.log"
        if not log.is_file():
            raise RecordError(f"{log}: no log")
        figures = read_figures(log)
        offset = single_figure(figures, "vos_in_mv", log)
        gain = float(single_figure(figures, "gain_run", log))
        points.setdefault(match.group(1), {})[int(match.group(2))] = (offset, gain, path)
    if not points:
        raise RecordError(f"{folder}: no offset samples")

    chosen = []
    for point, samples in points.items():
        gains = sorted({gain for _, gain, _ in samples.values()})
        if len(gains) > 1:
            shown = ", ".join(f"{gain:g}" for gain in gains)
            raise RecordError(f"{folder}: the samples at {point} ran at gains {shown}")
        if gains[0] == GAINS[0]:
            chosen.append(point)
    if len(chosen) != 1:
        raise RecordError(f"{folder}: {len(chosen)} points with samples at gain {GAINS[0]:g}, one expected")
    point = chosen[0]
    samples = points[point]
    if sorted(samples) != list(range(1, len(samples) + 1)):
        raise RecordError(f"{folder}: the samples at {point} are not numbered 1 to {len(samples)}")

    extracted, schematic = netlist_views(folder)
    first = samples[1][2] / "cells.spice"
    signoff = run / "spec" / "offset" / f"{point}_sample_1" / "cells.spice"
    same = signoff.is_file() and first.read_bytes() == signoff.read_bytes()
    table = {
        "samples": len(samples),
        "corner": point,
        "gain": GAINS[0],
        "date": max(file_date(path / "run.log") for _, _, path in samples.values()),
        "extracted": extracted,
        "schematic": schematic,
        "same_netlists": same,
    }
    return table, [(number, samples[number][0]) for number in sorted(samples)]


def copied(path):
    """A table's text as signoff wrote it, with plain line ends."""
    return "\n".join(Path(path).read_text().splitlines()) + "\n"


def record(run, out, name="sign-off run", how="", schematic=None, offsets=None):
    """Write the record of run (and of the optional schematic and mismatch runs) into out."""
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise RecordError(f"{run}: no run folder")
    description, statuses = describe_run(run, name, how)
    read_values(run / "spec" / "values.csv")
    figures = bench_figures(run)
    cells = cells_table(run)
    tables = {"run": description}
    files = {
        "values.csv": copied(run / "spec" / "values.csv"),
        "figures.csv": csv_text(["bench", "corner", "figure", "value"], figures),
        "rows.csv": csv_text(["row", "status", "stretch", "pending", "text"], statuses),
        "cells.csv": csv_text(["bench", "extracted", "schematic"], cells),
    }
    if schematic is not None:
        tables["schematic"] = describe_schematic(Path(schematic))
        files["schematic.csv"] = copied(Path(schematic) / "spec" / "values.csv")
    if offsets is not None:
        tables["offsets"], rows = describe_offsets(Path(offsets), run)
        files["offsets.csv"] = csv_text(["sample", "vos_in_mv"], rows)

    out.mkdir(parents=True, exist_ok=True)
    for stale in OUTPUTS:
        (out / stale).unlink(missing_ok=True)
    sources = {"schematic.csv": schematic, "offsets.csv": offsets}
    for file_name, text in files.items():
        (out / file_name).write_text(banner(sources.get(file_name) or run) + text)
    (out / "run.toml").write_text(banner(run) + toml_text(tables))
    return sorted(files) + ["run.toml"]


# reading the record back

def strip_banner(text, path):
    if not text.startswith("# Written by doc/record.py"):
        raise RecordError(f"{path}: not written by doc/record.py")
    return text.split("\n", 1)[1]


def read_table(path, header):
    """Rows of a record table as dicts, after its banner; the header must match."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: not in the record")
    rows = list(csv.reader(io.StringIO(strip_banner(path.read_text(), path))))
    return [dict(zip(header, fields)) for _, fields in under_header(path, rows, header, first=3)]


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None


class Record:
    """The tables of doc/record/, checked as they are read."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "run.toml"
        if not path.is_file():
            raise RecordError(f"{path}: not in the record")
        try:
            self.tables = tomllib.loads(strip_banner(path.read_text(), path))
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{path}: {error}") from None
        self.run = self.table("run", ("name", "commit", "date", "verdict", "extracted", "schematic"))
        self.values = read_table(self.folder / "values.csv", VALUES_HEADER)
        for row in self.values:
            row["value"] = number(row["value"], f"{self.folder}/values.csv, {row['row']}")
        self.figures = read_table(self.folder / "figures.csv", ["bench", "corner", "figure", "value"])
        for row in self.figures:
            row["value"] = number(row["value"], f"{self.folder}/figures.csv, {row['bench']}.{row['figure']}")
        self.rows = {row["row"]: row for row in read_table(self.folder / "rows.csv", ["row", "status", "stretch", "pending", "text"])}
        self.cells = {row["bench"]: row for row in read_table(self.folder / "cells.csv", ["bench", "extracted", "schematic"])}
        self.schematic = None
        if "schematic" in self.tables:
            self.table("schematic", ("date", "cells"))
            self.schematic = read_table(self.folder / "schematic.csv", VALUES_HEADER)
            for row in self.schematic:
                row["value"] = number(row["value"], f"{self.folder}/schematic.csv, {row['row']}")
        self.offsets = None
        if "offsets" in self.tables:
            self.table("offsets", ("samples", "corner", "date", "extracted", "schematic", "same_netlists"))
            rows = read_table(self.folder / "offsets.csv", ["sample", "vos_in_mv"])
            self.offsets = [number(row["vos_in_mv"], f"{self.folder}/offsets.csv, sample {row['sample']}") for row in rows]
            if len(self.offsets) != self.tables["offsets"]["samples"]:
                raise RecordError(f"{self.folder}/offsets.csv: {len(self.offsets)} samples, run.toml says {self.tables['offsets']['samples']}")

    def table(self, name, keys):
        table = self.tables.get(name)
        if not isinstance(table, dict):
            raise RecordError(f"{self.folder}/run.toml: no [{name}] table")
        missing = [key for key in keys if key not in table]
        if missing:
            raise RecordError(f"{self.folder}/run.toml: [{name}] lacks {', '.join(missing)}")
        return table

    def label(self):
        """Short name of the run, as figures and plots cite it."""
        text = f"{self.run['name']} of commit {self.run['commit'][:7]}, {self.run['date']}"
        if self.run.get("how"):
            text += f", {self.run['how']}"
        return text

    def figure(self, bench, corner, name):
        """One figure that one run printed; it must have printed it exactly once."""
        found = [row["value"] for row in self.figures
                 if row["bench"] == bench and row["corner"] == corner and row["figure"] == name]
        if len(found) != 1:
            raise RecordError(f"{bench} at {corner} printed {name} {len(found)} times in the record, once expected")
        return found[0]

    def corners(self, bench):
        """Run folders of a bench (corners, at-runs and samples), in the record's order."""
        corners = []
        for row in self.figures:
            if row["bench"] == bench and row["corner"] not in corners:
                corners.append(row["corner"])
        return corners

    def run_name(self, bench, corner, changes, corners):
        """The one run of a bench at a corner with exactly these conditions (none for the corner itself)."""
        found = [name for name in self.corners(bench) if split_run(name, corners) == (corner, changes, None)]
        if len(found) != 1:
            shown = point_text(corner, changes)
            raise RecordError(f"{bench} at {shown}: {len(found)} runs in the record, one expected")
        return found[0]

    def samples(self, bench, corner, changes, corners):
        """Runs of the mismatch samples of a bench at one point, in sample order, numbered from 1 without a gap."""
        numbered = {}
        for name in self.corners(bench):
            base, found, sample = split_run(name, corners)
            if sample is not None and (base, found) == (corner, changes):
                if sample in numbered:
                    raise RecordError(f"{bench}: {numbered[sample]} and {name} are the same sample")
                numbered[sample] = name
        shown = point_text(corner, changes)
        if not numbered:
            raise RecordError(f"{bench} at {shown}: no samples in the record")
        if sorted(numbered) != list(range(1, len(numbered) + 1)):
            raise RecordError(f"{bench} at {shown}: the samples are not numbered 1 to {len(numbered)}")
        return [numbered[number] for number in sorted(numbered)]


def main(argv):
    parser = argparse.ArgumentParser(description="Record the figures of a sign-off run.")
    parser.add_argument("run", help="sign-off run folder, e.g. build/signoff/crucds")
    parser.add_argument("--out", required=True, help="record folder, e.g. doc/record")
    parser.add_argument("--name", default="sign-off run", help="what the run was, e.g. 'CI run'")
    parser.add_argument("--how", default="", help="how it was run, e.g. '.ci/run on a clean clone'")
    parser.add_argument("--schematic", help="make core's schematic run folder")
    parser.add_argument("--offsets", help="folder of a mismatch run of the offset bench")
    arguments = parser.parse_args(argv[1:])
    written = record(arguments.run, arguments.out, arguments.name, arguments.how,
                     arguments.schematic, arguments.offsets)
    print(f"record: {', '.join(written)} in {arguments.out}")
    for flag, text in (("schematic", "make core's schematic run"), ("offsets", "the mismatch run")):
        if getattr(arguments, flag) is None:
            print(f"record: {text} not given, so not recorded")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RecordError as error:
        sys.exit(f"record: {error}")
