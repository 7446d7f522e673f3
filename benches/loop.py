#!/usr/bin/env python3
import argparse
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

WINDOW = 40 * PS

# The run starts with the line a fifth of a period too fast. A slow start would sit where the first-cut line loses
# edges at 45 to 55 % duty (see the regions bench), which is a line fault of its own and not what this run judges.
START_ERROR = -0.2
CYCLES = 100
HOLD_CYCLES = 40

# The kick calibration keeps the first code whose a passes about 0.125; the bench holds that code. A run at the
# highest a calibration can leave (about 0.36) shows whether the line's lag makes the loop ring.
CALIBRATED_GAIN = 0.125
RINGING_BAND = 5 * PS

PROBES = "v(clk0) v(clk8) v(in_win) v(cmp_hi) v(cmp_lo) v(xcore.vctrl) v(xcore.vreg) i(vvdd)"


def calibrated_code(gain, target):
    for code in range(8):
        if core.loop_gain(gain, code) >= target:
            return code
    return 7


def level_at(time, value, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return value[index - 1] + share * (value[index] - value[index - 1])
    raise MeasureError(f"{moment:g} s is after the run")


def overshoot(errors, final):
    """Largest excursion past the settled error, as a share of the start's distance from it."""
    start = errors[0][1] - final
    if start == 0:
        raise MeasureError("the run started at its settled error")
    beyond = [-(error - final) / start for _, error in errors]
    return max(0.0, max(beyond))


def crossings_about(errors, final, band):
    """Times the error swings from one side of final +-band to the other."""
    sides = [1 if error > final + band else -1 for _, error in errors if abs(error - final) > band]
    return sum(1 for before, after in zip(sides, sides[1:]) if before != after)


def judge(table, line, vdd):
    period = 1 / line["frequency"]
    time = measure.column(table, "time")
    clk0 = measure.settled_edges(time, measure.column(table, "v(clk0)"), vdd / 2, "rise", period / 4)
    clk8 = measure.settled_edges(time, measure.column(table, "v(clk8)"), vdd / 2, "rise", period / 4)
    errors = measure.phase_errors(clk0, clk8)
    hold_from = time[-1] - HOLD_CYCLES * period
    held = [error for moment, error in errors if moment >= hold_from]

    in_window = measure.column(table, "v(in_win)")
    samples = [moment - period / 8 for moment in clk0 if moment - period / 8 >= hold_from]
    in_window_low = sum(1 for moment in samples if level_at(time, in_window, moment) < vdd / 2)

    trips = 0
    for name in ("v(cmp_hi)", "v(cmp_lo)"):
        levels = measure.column(table, name)
        trips += sum(1 for moment in measure.crossings(time, levels, vdd / 2) if moment >= hold_from)
        trips += int(level_at(time, levels, hold_from) > vdd / 2)

    supply = [-current for current in measure.column(table, "i(vvdd)")]
    power = measure.mean_power(time, [vdd] * len(time), supply, hold_from, time[-1])
    settled = measure.first_settled(errors, WINDOW)
    final = statistics.mean(held)
    locked = (measure.lock_held(errors, WINDOW, hold_from) and in_window_low == 0 and trips == 0
              and len(held) >= HOLD_CYCLES - 2)
    return {
        "locked": locked,
        "error": measure.worst_abs(held),
        "mean_error": statistics.mean(held),
        "start_error": errors[0][1],
        "settle_cycles": -1 if settled is None else settled / period,
        "overshoot": overshoot(errors, final),
        "ringing": crossings_about(errors, final, RINGING_BAND),
        "in_window_low": in_window_low,
        "trips": trips,
        "power": power,
        "vctrl_end": level_at(time, measure.column(table, "v(xcore.vctrl)"), time[-1]),
        "vreg_drift": level_at(time, measure.column(table, "v(xcore.vreg)"), time[-1])
        - level_at(time, measure.column(table, "v(xcore.vreg)"), hold_from),
    }


def main():
    parser = argparse.ArgumentParser(description="closed transistor loop from a preset phase error")
    parser.add_argument("--gain", type=float, default=CALIBRATED_GAIN, help="least loop gain a of the code held")
    arguments = parser.parse_args()
    corner = ngrun.corner_from_environment()
    targets = {name: (1 + START_ERROR) / line["frequency"] for name, line in LINES.items()}
    found = core.pilot(corner, targets)
    cpu = sum(point["cpu"] for points in found.values() for point in points.values())

    jobs, settings = [], {}
    for name, line in LINES.items():
        period = 1 / line["frequency"]
        lock_voltage, gain = core.lock_point(found[name], period)
        start = core.clamp(core.secant(found[name], targets[name])[0])
        code = calibrated_code(gain, arguments.gain)
        stop = CYCLES * period
        preload = core.load_at(found[name], lock_voltage)
        settings[name] = {"gain": gain, "start": start, "code": code, "preload": preload}
        body = core.core_body(line, corner.vdd, start, stop, PROBES, preload, code=code)
        deck = ngrun.write_deck(corner.folder / name, f"closed loop, {name} line", corner, body,
                                ["cells/dll_core.spice"])
        jobs.append((deck, ["points"]))
    results = ngrun.run_all(jobs)

    verdicts, points = {}, 0
    for (name, line), result in zip(LINES.items(), results):
        verdicts[name] = judge(measure.read_table(result.log.parent / "wave.txt"), line, corner.vdd)
        cpu += result.cpu_seconds
        points += result.figures["points"]

    for name in LINES:
        setting, verdict = settings[name], verdicts[name]
        ngrun.report(f"{name}_locked", int(verdict["locked"]))
        ngrun.report(f"{name}_phase_error_ps", verdict["error"] / PS)
        ngrun.report(f"{name}_mean_phase_error_ps", verdict["mean_error"] / PS)
        ngrun.report(f"{name}_start_error_ps", verdict["start_error"] / PS)
        ngrun.report(f"{name}_settle_cycles", verdict["settle_cycles"])
        ngrun.report(f"{name}_overshoot_pct", 100 * verdict["overshoot"])
        ngrun.report(f"{name}_ringing_swings", verdict["ringing"])
        ngrun.report(f"{name}_in_win_misses", verdict["in_window_low"])
        ngrun.report(f"{name}_cmp_trips", verdict["trips"])
        ngrun.report(f"{name}_code", setting["code"])
        ngrun.report(f"{name}_loop_gain", core.loop_gain(setting["gain"], setting["code"]))
        ngrun.report(f"{name}_kdl_ps_per_v", setting["gain"] / PS)
        ngrun.report(f"{name}_vctrl_start_v", setting["start"])
        ngrun.report(f"{name}_vctrl_end_v", verdict["vctrl_end"])
        ngrun.report(f"{name}_vreg_preload_ua", setting["preload"] * 1e6)
        ngrun.report(f"{name}_vreg_drift_in_hold_mv", verdict["vreg_drift"] * 1e3)
    ngrun.report("locked", int(all(verdict["locked"] for verdict in verdicts.values())))
    ngrun.report("phase_error_ps", max(verdict["error"] for verdict in verdicts.values()) / PS)
    ngrun.report("power_mw", verdicts["fast"]["power"] * 1e3)
    ngrun.report("overshoot_pct", 100 * max(verdict["overshoot"] for verdict in verdicts.values()))
    ngrun.report("cmp_trips", sum(verdict["trips"] for verdict in verdicts.values()))
    ngrun.report("cpu_s", cpu)
    ngrun.report("points", points, digits=8)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
