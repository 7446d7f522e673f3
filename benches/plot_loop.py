#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import measure  # noqa: E402

LINES = {"fast": 800e6, "slow": 600e6}


def draw(run, errors_axis, control_axis):
    for name, frequency in LINES.items():
        table = measure.read_table(run / name / "wave.txt")
        time = table["time"]
        period = 1 / frequency
        vdd = max(table["v(clk0)"])
        clk0 = measure.settled_edges(time, table["v(clk0)"], vdd / 2, "rise", period / 4)
        clk8 = measure.settled_edges(time, table["v(clk8)"], vdd / 2, "rise", period / 4)
        errors = measure.phase_errors(clk0, clk8)
        label = f"{name} line, {frequency / 1e6:.0f} MHz"
        errors_axis.plot([moment * 1e9 for moment, _ in errors], [error * 1e12 for _, error in errors],
                         ".-", markersize=3, label=label)
        control_axis.plot([moment * 1e9 for moment in time], table["v(xcore.vctrl)"], label=label)
    errors_axis.axhspan(-40, 40, color="0.9", label="lock window")
    errors_axis.set_title(run.name, fontsize=9)
    control_axis.set_xlabel("time (ns)")


def main():
    parser = argparse.ArgumentParser(description="lock transient of loop runs, one column a corner")
    parser.add_argument("runs", type=Path, nargs="+", help="the loop bench's run folder at each corner")
    parser.add_argument("png", type=Path)
    parser.add_argument("--source", default="extracted pair", help="what the line in the runs is")
    arguments = parser.parse_args()

    columns = len(arguments.runs)
    figure, axes = plt.subplots(2, columns, figsize=(4.2 * columns, 5.5), sharex="col", squeeze=False)
    for column, run in enumerate(arguments.runs):
        draw(run, axes[0][column], axes[1][column])
    axes[0][0].set_ylabel("CLK8 - CLK0 - T (ps)")
    axes[1][0].set_ylabel("vctrl (V)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle(f"Closed transistor loop from a T/5 phase error (loop bench, {arguments.source})")
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=80)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        sys.exit(1)
