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


def main():
    parser = argparse.ArgumentParser(description="lock transient of a loop run")
    parser.add_argument("run", type=Path, help="the loop bench's run folder at one corner")
    parser.add_argument("png", type=Path)
    arguments = parser.parse_args()

    figure, (errors_axis, control_axis) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for name, frequency in LINES.items():
        table = measure.read_table(arguments.run / name / "wave.txt")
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
    errors_axis.set_ylabel("CLK8 - CLK0 - T (ps)")
    errors_axis.legend(fontsize=8)
    control_axis.set_ylabel("vctrl (V)")
    control_axis.set_xlabel("time (ns)")
    figure.suptitle(f"Closed transistor loop from a T/5 phase error ({arguments.run.name}, schematic)")
    figure.tight_layout()
    arguments.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.png, dpi=90)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        sys.exit(1)
