#!/usr/bin/env python3
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import RunError  # noqa: E402

PS = 1e-12
NOMINAL_PERIOD = 1.25e-9
RATIOS = (0.5, 0.6, 0.75, 0.9, 1.0, 1.2, 1.4, 1.6, 1.8, 1.95, 2.03, 2.1, 2.2, 2.4, 2.7, 3.0, 3.5, 4.0)
DUTIES = (0.45, 0.55)
PILOT_VOLTAGES = (0.0, 0.4, 0.7, 0.9, 1.1, 1.3, 1.5)
CYCLES = 14
OBSERVED_CYCLES = 4
BOUNDARY = 0.02
PARALLEL = 4
SELECT = {"fast": 1, "slow": 0}
NAMES = ("under", "window", "upper")


def region(q2, q3, q4, q6):
    if not q2 or (q2 and not q4 and q6) or (q4 and not q3):
        return "upper"
    if q2 and q3 and q4 and q6:
        return "under"
    return "window"


def decode(ratio, duty):
    """Region that the flops' equations give for D/T = ratio and the reference duty.

    A flop whose sample lies within BOUNDARY of a CLK0 edge may read either level; the region is returned only
    when every such reading gives the same one, else None.
    """
    readings = []
    for tap in (2, 3, 4, 6):
        phase = (tap * ratio / 8) % 1
        if min(abs(phase - duty), phase, 1 - phase) < BOUNDARY:
            readings.append((False, True))
        else:
            readings.append((phase < duty,))
    regions = {region(q2, q3, q4, q6) for q2 in readings[0] for q3 in readings[1] for q4 in readings[2]
               for q6 in readings[3]}
    return regions.pop() if len(regions) == 1 else None


def netlist(vdd, sel_fast, vctrl, period, duty):
    loads = "\n".join(f"cload{n} clk{n} 0 20f" for n in range(9))
    return f"""
vvdd vdd 0 {vdd}
vvreg vreg 0 1.5
ibias vdd nbias 10u
xbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2
vvctrl vctrl 0 {vctrl:.5f}
vsel sel_src 0 {vdd if sel_fast else 0}
rsel sel_src sel_fast 1k
ven en_src 0 {vdd}
ren en_src en 1k
vkick kick 0 0
vclr clr 0 0

* TAP DRIVE: the real line behind the input buffer
vref ref_src 0 pulse(0 {vdd} 0 40p 40p {duty * period - 40e-12:.6g} {period:.6g})
rref ref_src ref_in 50
xinbuf vdd 0 ref_in ref refb inbuf
xline vreg 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuf vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf
{loads}

* UNDER TEST, WITH THE PFD AS LOAD
xaflc vdd 0 ref obs0 obs2 obs3 obs4 obs6 q3 en kick force_up force_dn upper under pd_en aflc
xlock vdd 0 obs0 obs1 obs3 obs8 upper clr in_win q3 late7 late3 lock_sampler
xpfd vdd 0 obs0 obs8 obs4 pd_en force_up force_dn up upb dn dnb pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
"""


def pilot_body(vdd, sel_fast):
    points = []
    for index, voltage in enumerate(PILOT_VOLTAGES):
        points.append(f"""alter vvctrl dc = {voltage}
tran 1p {10 * 1.667e-9:.6g} 0 30p
let d{index} = -1
meas tran d{index} trig v(clk0) val={vdd / 2} rise=4 targ v(clk8) val={vdd / 2} rise=4
echo "d{index} = $&d{index}"
""")
    return netlist(vdd, sel_fast, 1.0, 1.667e-9, 0.5) + f"""
.control
option method=trap
{"".join(points)}
.endc
"""


def run_body(vdd, sel_fast, vctrl, period, duty):
    return netlist(vdd, sel_fast, vctrl, period, duty) + f"""
.control
set numdgt=12
option method=trap
tran 1p {CYCLES * period:.6g} 0 {period / 50:.6g}
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(clk0) v(clk8) v(upper) v(pd_en) v(force_up) v(force_dn)
let points = length(time)
echo "points = $&points"
.endc
"""


def interpolate(curve, delay):
    """vctrl for a delay on a falling tuning curve [(vctrl, delay)], linear between points."""
    for (v1, d1), (v2, d2) in zip(curve, curve[1:]):
        if min(d1, d2) <= delay <= max(d1, d2) and d1 != d2:
            return v1 + (delay - d1) * (v2 - v1) / (d2 - d1)
    raise MeasureError(f"no point of the curve reaches {delay / PS:.0f} ps")


def observe(table, period, vdd):
    time = measure.column(table, "time")
    start = time[-1] - OBSERVED_CYCLES * period
    seen = set()
    upper = [value for moment, value in zip(time, measure.column(table, "v(upper)")) if moment >= start]
    window = [value for moment, value in zip(time, measure.column(table, "v(pd_en)")) if moment >= start]
    if min(upper) > vdd / 2:
        seen.add("upper")
    if min(window) > vdd / 2:
        seen.add("window")
    pulses = {}
    for name in ("force_up", "force_dn"):
        values = measure.column(table, f"v({name})")
        rises = [moment for moment in measure.crossings(time, values, vdd / 2, "rise") if moment >= start]
        falls = [moment for moment in measure.crossings(time, values, vdd / 2, "fall") if moment >= start]
        widths = []
        for rise in rises:
            later = [fall for fall in falls if fall > rise]
            if later:
                widths.append(later[0] - rise)
        pulses[name] = widths
    if pulses["force_dn"]:
        seen.add("under")
    clk0 = measure.crossings(time, measure.column(table, "v(clk0)"), vdd / 2)
    clk8 = measure.crossings(time, measure.column(table, "v(clk8)"), vdd / 2)
    count = min(len(clk0), len(clk8))
    delays = [clk8[k] - clk0[k] for k in range(count)]
    steady = delays[-OBSERVED_CYCLES:]
    # A lost edge shifts the index pairing by a period, so the carried clock needs every edge and a steady delay.
    carried = (count > OBSERVED_CYCLES and len(clk8) >= len(clk0) - math.ceil(steady[-1] / period) - 1
               and max(steady) - min(steady) < 0.05 * period)
    delay = steady[-1] if carried else math.nan
    return seen, pulses, carried, delay


def main():
    corner = ngrun.corner_from_environment()
    vdd = corner.vdd

    jobs = []
    for name, select in SELECT.items():
        deck = ngrun.write_deck(corner.folder / f"pilot_{name}", f"tuning pilot, {name} line", corner,
                                pilot_body(vdd, select))
        jobs.append((deck, [f"d{index}" for index in range(len(PILOT_VOLTAGES))]))
    curves = {}
    cpu = time_points = 0
    for (name, _), result in zip(SELECT.items(), ngrun.run_all(jobs)):
        cpu += result.cpu_seconds
        curve = [(voltage, result.figures[f"d{index}"]) for index, voltage in enumerate(PILOT_VOLTAGES)
                 if result.figures[f"d{index}"] > 0]
        if len(curve) < 3:
            raise MeasureError(f"{name} line: fewer than three tuning points in the pilot")
        curves[name] = curve
    shortest = min(delay for curve in curves.values() for _, delay in curve)
    longest = max(delay for curve in curves.values() for _, delay in curve)

    points = []
    for ratio in RATIOS:
        wanted = min(max(ratio * NOMINAL_PERIOD, shortest), longest)
        name = "fast" if wanted <= min(delay for _, delay in curves["slow"]) else "slow"
        vctrl = interpolate(curves[name], wanted)
        for duty in DUTIES:
            points.append({"ratio": ratio, "duty": duty, "line": name, "vctrl": vctrl, "period": wanted / ratio})

    for batch in range(0, len(points), PARALLEL):
        group = points[batch:batch + PARALLEL]
        jobs = []
        for point in group:
            tag = f"r{point['ratio']:.2f}_d{point['duty']:.2f}".replace(".", "p")
            body = run_body(vdd, SELECT[point["line"]], point["vctrl"], point["period"], point["duty"])
            jobs.append((ngrun.write_deck(corner.folder / tag, f"regions {tag}", corner, body), ["points"]))
        for point, result in zip(group, ngrun.run_all(jobs)):
            cpu += result.cpu_seconds
            time_points += result.figures["points"]
            table = measure.read_table(result.log.parent / "wave.txt")
            point["seen"], point["pulses"], point["carried"], point["delay"] = observe(table, point["period"], vdd)
            # An edge lost early shifts the index pairing by whole periods, which shows as a delay far from the
            # pilot's; such a point did not carry the clock.
            if point["carried"] and abs(point["delay"] - point["ratio"] * point["period"]) > 0.3 * point["period"]:
                point["carried"] = False

    errors = doubles = dropped = 0
    widest_gap = 0.0
    shortest_force = math.inf
    longest_carried = 0.0
    for point in points:
        tag = f"r{point['ratio']:.2f}_d{point['duty']:.2f}".replace(".", "p")
        if not point["carried"]:
            dropped += 1
            ngrun.report(f"{tag}_region", -1)
            continue
        ratio = point["delay"] / point["period"]
        longest_carried = max(longest_carried, ratio)
        expected = decode(ratio, point["duty"])
        seen = point["seen"]
        if len(seen) > 1:
            doubles += 1
        observed = next(iter(seen)) if len(seen) == 1 else None
        if expected is not None and observed != expected:
            errors += 1
        ngrun.report(f"{tag}_d_over_t", ratio)
        ngrun.report(f"{tag}_region", NAMES.index(observed) if observed in NAMES else 9)
        ngrun.report(f"{tag}_expected", NAMES.index(expected) if expected else 9)
        widths = point["pulses"]["force_up"] + point["pulses"]["force_dn"]
        if widths:
            shortest_force = min(shortest_force, min(widths))
            if 1.9 < ratio < 2.4:
                widest_gap = max(widest_gap, point["duty"] * point["period"] - min(widths))
    ngrun.report("decode_errors", errors)
    ngrun.report("double_decodes", doubles)
    ngrun.report("points_run", len(points))
    ngrun.report("points_clock_lost", dropped)
    ngrun.report("longest_d_over_t_carried", longest_carried)
    ngrun.report("shortest_forcing_pulse_ps", shortest_force / PS if math.isfinite(shortest_force) else -1)
    ngrun.report("forcing_shortfall_near_2t_ps", widest_gap / PS)
    ngrun.report("cpu_s", cpu)
    ngrun.report("points", time_points)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"regions: {error}", file=sys.stderr)
        sys.exit(1)
