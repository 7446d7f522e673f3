#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "dll_ctrl"
PLATFORM = "sky130hd"
CORES = 2
DERATE = 0.05
FLOW_MINUTES = 45
TIMING_MINUTES = 5
TIMING_NAMES = ("setup_slack_ns", "hold_slack_ns", "derate_pct")
FIGURE_LINE = re.compile(r"^([a-z_]+) = (-?\d+(?:\.\d+)?)$")


class FlowError(Exception):
    pass


# PARSERS

def read_figures(path, names):
    """Name = number lines, every one of them readable, each name once and all of the given ones present."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no figure file {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise FlowError(f"{path}:{number}: {name} given twice")
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}:{number}: {name} = {value} is no timed figure")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    return figures


def count_drc_report(path):
    """Violations in a detailed-route DRC report; each starts with 'violation type:' and its details are indented."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no DRC report {path}")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{path}:{number}: unreadable line {line!r}")
    return count


def read_route_metric(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no route metrics {path}")
    try:
        value = json.loads(path.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{path}: no DRC count ({error})") from error
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: DRC count {value!r}")
    return value


def route_violations(report, metrics):
    counted = count_drc_report(report)
    recorded = read_route_metric(metrics)
    if counted != recorded:
        raise FlowError(f"the DRC report lists {counted} violations, the route metrics {recorded}")
    return counted


def worst_corner(corners):
    """Setup and hold slack as the worse of the corners, with each corner's own figures under a suffix."""
    if not corners:
        raise FlowError("no corner was timed")
    result = {}
    for corner, figures in corners.items():
        for name in ("setup_slack", "hold_slack"):
            result[f"{name}_{corner}_ns"] = figures[f"{name}_ns"]
    for name in ("setup_slack_ns", "hold_slack_ns"):
        result[name] = min(figures[name] for figures in corners.values())
    result["derate_pct"] = min(figures["derate_pct"] for figures in corners.values())
    return result


# FLOW

def run(command, log, minutes, cwd, env=None):
    with open(log, "w") as stream:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=60 * minutes)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}") from error
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} failed ({result.returncode}), see {log}")


def make_command(work, flow_home, *targets):
    return [
        "make", "-f", str(flow_home / "Makefile"), "--no-print-directory",
        f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", f"PROJECT_ROOT={ROOT}",
        f"NUM_CORES={CORES}", *targets,
    ]


def make_variables(work, flow_home, *names):
    command = make_command(work, flow_home, *[f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=work, env=dict(os.environ, FLOW_HOME=str(flow_home)),
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        sys.stderr.write(result.stderr[-2000:])
        raise FlowError("the flow's configuration can't be read")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.split()
    missing = [name for name in names if name not in values]
    if missing:
        raise FlowError(f"the flow's configuration has no {', '.join(missing)}")
    return values


def corner_libraries(work, flow_home):
    corners = make_variables(work, flow_home, "CORNERS")["CORNERS"]
    if not corners:
        raise FlowError("the flow's configuration names no corners")
    names = [f"{corner.upper()}_LIB_FILES" for corner in corners]
    files = make_variables(work, flow_home, *names)
    libraries = {}
    for corner, name in zip(corners, names):
        if len(files[name]) != 1 or not Path(files[name][0]).is_file():
            raise FlowError(f"{name} is not one Liberty file: {files[name]}")
        libraries[corner] = Path(files[name][0])
    return libraries


def run_flow(work, flow_home):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    run(make_command(work, flow_home, "finish"), work / "flow.log", FLOW_MINUTES, work, environment)


def time_corner(work, corner, liberty, results):
    figures = work / f"timing_{corner}.txt"
    figures.unlink(missing_ok=True)
    environment = dict(
        os.environ,
        TIMING_ODB=str(results / "6_final.odb"),
        TIMING_SPEF=str(results / "6_final.spef"),
        TIMING_LIBERTY=str(liberty),
        TIMING_SDC=str(FLOW / "constraint.sdc"),
        TIMING_DERATE=str(DERATE),
        TIMING_REPORT=str(work / f"timing_{corner}.rpt"),
        TIMING_FIGURES=str(figures),
    )
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", str(CORES), str(FLOW / "timing.tcl")]
    run(command, work / f"timing_{corner}.log", TIMING_MINUTES, work, environment)
    return read_figures(figures, TIMING_NAMES)


def main():
    started = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    libraries = corner_libraries(work, flow_home)

    run_flow(work, flow_home)
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    violations = route_violations(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt",
                                  work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")

    corners = {corner: time_corner(work, corner, liberty, results) for corner, liberty in libraries.items()}
    figures = {"route_violations": violations, **worst_corner(corners)}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
