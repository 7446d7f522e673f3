#!/usr/bin/env python3
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from core import LINES, PS  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import RunError  # noqa: E402

LINE = LINES["fast"]
PERIOD = 1 / LINE["frequency"]
CODE = 3  # the code calibration sets for the fast line at 800 MHz at tt on the drawn pair
START_VCTRL = 0.945  # where that line locks 800 MHz at tt, so the held cycles are in lock
EDGE = 50e-12
CYCLES = 56
HELD = 20
# The fast line switching at 800 MHz draws about 0.78 mA from vreg above its idle current; the regulator starts
# carrying it, so it does not dip for the first 200 ns of the run.
PRELOAD = 0.78e-3

PROBES = "v(clk0) v(clk8) v(xcore.obs0) v(xcore.obs8) v(xcore.vctrl)"


def held_errors(clk0, clk8, count):
    """CLK8 - CLK0 - T of the last count edges, each CLK8 edge against the CLK0 edge of the next reference edge.

    A CLK8 edge more than half a period after the last CLK0 edge has its partner beyond the run, so it is dropped.
    """
    if not clk0:
        raise MeasureError("no CLK0 edges")
    paired = [moment for moment in clk8 if moment <= clk0[-1] + PERIOD / 2]
    errors = [error for _, error in measure.phase_errors(clk0, paired)]
    if len(errors) < count:
        raise MeasureError(f"{len(errors)} CLK8 edges, {count} needed")
    return errors[-count:]


def summary(errors):
    """Largest |error|, mean and spread of the held errors."""
    return {
        "worst": measure.worst_abs(errors),
        "mean": statistics.mean(errors),
        "spread": max(errors) - min(errors),
    }


def judge(table, vdd):
    time = measure.column(table, "time")
    edges = {}
    for name in ("clk0", "clk8", "xcore.obs0", "xcore.obs8"):
        edges[name] = measure.settled_edges(time, measure.column(table, f"v({name})"), vdd / 2, "rise", PERIOD / 4)
    if len(edges["clk0"]) < CYCLES - 2:
        raise MeasureError(f"{len(edges['clk0'])} CLK0 edges in {CYCLES} reference cycles")
    clocks = summary(held_errors(edges["clk0"], edges["clk8"], HELD))
    observers = summary(held_errors(edges["xcore.obs0"], edges["xcore.obs8"], HELD))
    return clocks, observers


def main():
    corner = ngrun.corner_from_environment()
    body = core.core_body(LINE, corner.vdd, START_VCTRL, CYCLES * PERIOD, PROBES, PRELOAD, code=CODE, edge=EDGE)
    deck = ngrun.write_deck(corner.folder / "offset", "static phase error in lock, fast line at 800 MHz", corner,
                            body, ["cells/dll_core.spice"])
    result = ngrun.run_all([(deck, ["points"])])[0]
    table = measure.read_table(deck.parent / "wave.txt")
    clocks, observers = judge(table, corner.vdd)
    vctrl = measure.column(table, "v(xcore.vctrl)")

    ngrun.report("phase_error_ps", clocks["worst"] / PS)
    ngrun.report("mean_phase_error_ps", clocks["mean"] / PS)
    ngrun.report("held_spread_ps", clocks["spread"] / PS)
    ngrun.report("observer_error_ps", observers["mean"] / PS)
    ngrun.report("buffer_skew_ps", (clocks["mean"] - observers["mean"]) / PS)
    ngrun.report("vctrl_end_v", vctrl[-1])
    ngrun.report("points", result.figures["points"], digits=8)
    ngrun.report("cpu_s", result.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
