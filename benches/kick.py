#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import core  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
from core import LINES, PS  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import RunError  # noqa: E402

# The loop locks for KICK_CYCLE cycles with the flags cleared, is kicked, and runs on to STOP_CYCLE.
CLEAR_CYCLE = 4
KICK_CYCLE = 7
STOP_CYCLE = 24
DEEP_GAIN = 0.6
# Runs side by side, for the pilot as well; KICK_JOBS=1 runs them one at a time.
PARALLEL = int(os.environ.get("KICK_JOBS", "4"))
RUN_ALL = ngrun.run_all

PROBES = "v(clk0) v(clk8) v(xcore.force_dn) v(late7) v(xcore.vctrl)"


def kicked(table, period, vdd, kick_at):
    """One-shot width and closing, CLK8 edges after it, and late7 at the end of the run."""
    time = measure.column(table, "time")
    force = measure.column(table, "v(xcore.force_dn)")
    rises = [moment for moment in measure.crossings(time, force, vdd / 2, "rise") if moment > kick_at]
    if not rises:
        raise MeasureError("the kick request gave no DN pulse")
    falls = [moment for moment in measure.crossings(time, force, vdd / 2, "fall") if moment > rises[0]]
    width = falls[0] - rises[0] if falls else None
    clk8 = [moment for moment in measure.crossings(time, measure.column(table, "v(clk8)"), vdd / 2)
            if moment > rises[0]]
    expected = (time[-1] - rises[0]) / period
    late7 = measure.column(table, "v(late7)")[-1] > vdd / 2
    return {
        "width": width,
        "closed": width is not None and width <= 2 * period,
        "clk8_kept": len(clk8) >= expected - 3,
        "late7": late7,
        "pulses": len(rises),
    }


def run_in_batches(decks_and_needs, may_fail=()):
    """ngrun.run_all with at most PARALLEL runs side by side."""
    results = []
    for start in range(0, len(decks_and_needs), PARALLEL):
        results += RUN_ALL(decks_and_needs[start:start + PARALLEL], may_fail)
    return results


def main():
    if PARALLEL < 1:
        raise RunError(f"KICK_JOBS must be at least 1, not {PARALLEL}")
    ngrun.run_all = run_in_batches
    corner = ngrun.corner_from_environment()
    targets = {name: 1 / line["frequency"] for name, line in LINES.items()}
    found = core.pilot(corner, targets)

    steepest = max(LINES, key=lambda name: core.lock_point(found[name], targets[name])[1])
    line = LINES[steepest]
    period = 1 / line["frequency"]
    lock_voltage, gain = core.lock_point(found[steepest], period)
    deep_code = min(range(8), key=lambda code: abs(core.loop_gain(gain, code) - DEEP_GAIN))

    cpu = sum(point["cpu"] for points in found.values() for point in points.values())
    time_points = sum(point["points"] for points in found.values() for point in points.values())
    outcomes = {}
    codes = list(range(8))
    for batch in range(0, len(codes), PARALLEL):
        jobs = []
        for code in codes[batch:batch + PARALLEL]:
            body = core.core_body(line, corner.vdd, lock_voltage, STOP_CYCLE * period, PROBES,
                                  core.load_at(found[steepest], lock_voltage), code=code,
                                  kick_at=KICK_CYCLE * period, clear_until=CLEAR_CYCLE * period)
            deck = ngrun.write_deck(corner.folder / f"code{code}", f"kick at code {code}, {steepest} line",
                                    corner, body, ["cells/dll_core.spice"])
            jobs.append((code, deck))
        results = run_in_batches([(deck, ["points"]) for _, deck in jobs])
        for (code, _), result in zip(jobs, results):
            table = measure.read_table(result.log.parent / "wave.txt")
            outcomes[code] = kicked(table, period, corner.vdd, KICK_CYCLE * period)
            cpu += result.cpu_seconds
            time_points += result.figures["points"]

    deep = outcomes[deep_code]
    late_codes = [code for code in codes if outcomes[code]["late7"]]
    ngrun.report("steepest_is_slow_line", int(steepest == "slow"))
    ngrun.report("kdl_ps_per_v", gain / PS)
    ngrun.report("vctrl_lock_v", lock_voltage)
    ngrun.report("deep_code", deep_code)
    ngrun.report("deep_a", core.loop_gain(gain, deep_code))
    ngrun.report("deep_oneshot_closed", int(deep["closed"]))
    ngrun.report("deep_pulse_ps", -1 if deep["width"] is None else deep["width"] / PS)
    ngrun.report("deep_clk8_kept", int(deep["clk8_kept"]))
    ngrun.report("deep_passes", int(deep["closed"] and deep["clk8_kept"]))
    for code in codes:
        ngrun.report(f"code{code}_a", core.loop_gain(gain, code))
        ngrun.report(f"code{code}_late7", int(outcomes[code]["late7"]))
        ngrun.report(f"code{code}_dn_pulses", outcomes[code]["pulses"])
    ngrun.report("late7_first_a", core.loop_gain(gain, late_codes[0]) if late_codes else -1)
    ngrun.report("late7_monotonic", int(late_codes == list(range(late_codes[0], 8)) if late_codes else 0))
    ngrun.report("cpu_s", cpu)
    ngrun.report("points", time_points)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"kick: {error}", file=sys.stderr)
        sys.exit(1)
