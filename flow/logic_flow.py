#!/usr/bin/env python3
"""A logic block through the stock OpenROAD flow to a routed design, then timing at the slow and fast corners.

The argument NAME picks flow/NAME_config.mk and flow/NAME.sdc, and the run goes to build/NAME_flow.
"""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
THREADS = 1
SLACK_LINE = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
TIME_UNIT_LINE = re.compile(r"^\s*time\s+(\S+)\s*$")
DESIGN_LINE = re.compile(r"^export\s+DESIGN_NAME\s*=\s*(\S+)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such report")
    return path.read_text()


def design_name(path):
    """Module name that an ORFS configuration sets in its one DESIGN_NAME line."""
    names = [match.group(1) for match in map(DESIGN_LINE.match, read_text(path).splitlines()) if match]
    if len(names) != 1 or not re.fullmatch(r"[A-Za-z_]\w*", names[0]):
        raise ReportError(f"{path}: DESIGN_NAME lines {names!r}, expected one module name")
    return names[0]


def route_figures(path):
    """Routing violations and antenna pins from the flow's metrics of detailed routing."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    figures = {}
    for figure, key in (("drc_errors", "detailedroute__route__drc_errors"),
                        ("antenna_violations", "detailedroute__antenna__violating__pins")):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        figures[figure] = value
    return figures


def time_unit_ns(path):
    """Time unit of OpenSTA's report_units in ns."""
    scale = {"1ns": 1.0, "1ps": 1e-3}
    units = [match.group(1) for match in map(TIME_UNIT_LINE.match, read_text(path).splitlines()) if match]
    if len(units) != 1 or units[0] not in scale:
        raise ReportError(f"{path}: time unit {units!r} not understood")
    return scale[units[0]]


def worst_slack(path, corner, check):
    """Worst slack of an OpenSTA report_checks file, every path of which must be of this corner and check."""
    path_type = {"setup": "max", "hold": "min"}[check]
    slacks, corners, types = [], [], []
    for line in read_text(path).splitlines():
        if "No paths found" in line:
            raise ReportError(f"{path}: no paths")
        if "slack" in line:
            match = SLACK_LINE.match(line)
            if not match:
                raise ReportError(f"{path}: slack line not understood: {line.strip()!r}")
            value = float(match.group(1))
            if (match.group(2) == "MET") != (value >= 0):
                raise ReportError(f"{path}: slack {value} marked {match.group(2)}")
            slacks.append(value)
        elif line.startswith("Corner:"):
            corners.append(line.split(":", 1)[1].strip())
        elif line.startswith("Path Type:"):
            types.append(line.split(":", 1)[1].strip())
    if not slacks:
        raise ReportError(f"{path}: no slack")
    if len(corners) != len(slacks) or set(corners) != {corner}:
        raise ReportError(f"{path}: {len(slacks)} slacks with corners {corners}, expected {corner}")
    if len(types) != len(slacks) or set(types) != {path_type}:
        raise ReportError(f"{path}: {len(slacks)} slacks with path types {types}, expected {path_type}")
    return min(slacks)


def run(command, log, env, cwd, tag):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise SystemExit(f"{tag}: {command[0]} stopped with status {status}, log in {log}")


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or not re.fullmatch(r"\w+", arguments[0]):
        raise SystemExit("usage: logic_flow.py NAME, for flow/NAME_config.mk and flow/NAME.sdc")
    block = arguments[0]
    tag = f"{block}_flow"
    config = ROOT / "flow" / f"{block}_config.mk"
    sdc = ROOT / "flow" / f"{block}.sdc"
    for path in (config, sdc):
        if not path.is_file():
            raise SystemExit(f"{tag}: {path} does not exist")
    try:
        design = design_name(config)
    except ReportError as error:
        raise SystemExit(f"{tag}: {error}") from None
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise SystemExit(f"{tag}: {name} is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / "ihp-sg13g2"
    kit_lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

    # Parallel corners of one sign-off run each get their own folder.
    work = ROOT / "build" / tag / os.environ.get("SIGNOFF_CORNER", "base")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results/ihp-sg13g2" / design / "base"
    logs = work / "logs/ihp-sg13g2" / design / "base"
    timing = work / "timing"
    timing.mkdir()

    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={config}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "route"], work / "flow.log", env, work, tag)

    env.update(STA_DESIGN=design, STA_RESULTS=str(results), STA_REPORTS=str(timing), STA_SDC=str(sdc),
               SLOW_LIB=str(kit_lib / "sg13g2_stdcell_slow_1p08V_125C.lib"),
               FAST_LIB=str(kit_lib / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
               RCX_RULES=str(platform / "rcx_patterns.rules"))
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/sta.tcl")],
        work / "sta.log", env, work, tag)

    figures, failed = {}, []
    try:
        figures.update(route_figures(logs / "5_2_route.json"))
    except ReportError as error:
        failed.append(str(error))
    try:
        scale = time_unit_ns(timing / "units.rpt")
    except ReportError as error:
        failed.append(str(error))
        scale = None
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            if scale is None:
                continue
            try:
                figures[f"{check}_slack_{corner}_ns"] = scale * worst_slack(
                    timing / f"{check}_{corner}.rpt", corner, check)
            except ReportError as error:
                failed.append(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    for message in failed:
        print(f"{tag}: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
