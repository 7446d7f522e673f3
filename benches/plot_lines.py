#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import RunError  # noqa: E402

CORNERS = {"tt": "-", "ss_125C_1v71": "--", "ff_n40C_1v89": ":"}
LINES = {"fast": "tab:blue", "slow": "tab:red"}
POINT = re.compile(r"^(fast|slow)_tune_(\d)v(\d\d)_ps$")
SOURCES = {"extracted pair": "dline_pair.spice", "schematic": "dline_pair.schematic.spice"}


def tuning_curves(log):
    """(vctrl, delay) points of both lines from one dline_sweep log, vctrl rising."""
    figures = ngrun.read_log(log.read_text(errors="replace"), ["failed_points"], log=log)
    if figures["failed_points"] != 0:
        raise MeasureError(f"{log}: {figures['failed_points']:g} points without a clock")
    curves = {line: [] for line in LINES}
    for name, value in figures.items():
        match = POINT.match(name)
        if match:
            curves[match.group(1)].append((int(match.group(2)) + int(match.group(3)) / 100, value))
    for line, points in curves.items():
        if len(points) < 4:
            raise MeasureError(f"{log}: only {len(points)} points on the {line} line")
        points.sort()
    return curves


def source(run):
    """What the dline_pair of a run folder was: the extracted pair or its schematic."""
    netlists = run / "netlists"
    found = [name for name, file in SOURCES.items() if (netlists / file).is_file()]
    if len(found) != 1:
        raise MeasureError(f"{netlists} holds {len(found)} dline_pair netlists, not one")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description="tuning curves of both lines at three corners")
    parser.add_argument("runs", type=Path, help="folder with one dline_sweep run folder for each corner")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    sources = set()
    for corner, style in CORNERS.items():
        sources.add(source(arguments.runs / corner))
        log = arguments.runs / corner / "spec" / "dline_sweep" / corner / "run.log"
        if not log.is_file():
            raise MeasureError(f"no dline_sweep log at {log}")
        for line, points in tuning_curves(log).items():
            axis.plot([v for v, _ in points], [d / 1000 for _, d in points], style, color=LINES[line],
                      label=f"{line}, {corner}")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("line delay D (ns)")
    if len(sources) != 1:
        raise MeasureError(f"the corners mix {' and '.join(sorted(sources))}")
    axis.set_title(f"Tuning curves of the {sources.pop()}, vreg 1.5 V, input period near D")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, RunError, OSError) as error:
        print(f"plot_lines: {error}", file=sys.stderr)
        sys.exit(1)
