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
STEP = 0.02
LAG_STEP = 0.05
TAPS = 9

# The bias of a line moves for about 8 ns after it starts to switch (ss), and the delay with it by 20 to 60 ps,
# so a band point runs ten periods and both points of a pair are read on the same late edge. The band runs on
# vreg held at the regulator's own level: the regulator's recovery from the start of the line lasts hundreds of
# nanoseconds and moves the two points of a pair by different amounts, while at lock it sits within 0.2 mV of the
# level at rest.
BAND_CYCLES = 10

# Each line is locked at its own end of the specification's range, and its band ends are taken at the period it would
# lock to there. The first guesses only start the period search.
LINES = {
    "fast": {"sel_fast": 1, "lock": 800e6, "edges_at_lock": True,
             "guess": {"lo": 2.1e-9, "mid": 1.55e-9, "hi": 1.15e-9}},
    "slow": {"sel_fast": 0, "lock": 600e6, "edges_at_lock": False,
             "guess": {"lo": 2.7e-9, "mid": 1.95e-9, "hi": 1.4e-9}},
}
DUTIES = (0.45, 0.55)

# A first-pass point that carries no complete edge is run again at a period this much longer, at most this often.
FIRST_RETRIES = 3
FIRST_STRETCH = 1.4

# The unstarved floor runs first at this fraction of the line's delay at V_hi.
FLOOR_PERIOD = 0.7

# KLU gives the same time points as the default solver on these decks, in 60 to 90 % of its CPU time.
SOLVER = ".options klu"

SUPPLY_AND_REFERENCES = """
vvdd vdd 0 {vdd}
xbias vdd 0 on vref nbias pbias bias
xldo vdd 0 on vref nbias vreg ldo
xcmp vdd 0 vref nbias vctrl vmid cmp_hi cmp_lo vcmp
von on_src 0 {vdd}
ron on_src on 1k
ccmp_hi cmp_hi 0 5f
ccmp_lo cmp_lo 0 5f
"""

LINE_AND_LOADS = """
vsel sel_src 0 {select}
rsel sel_src sel_fast 1k
vref_in ref_src 0 pulse(0 {vdd} 0 40p 40p 585p 1.25n)
rref ref_src ref_in 50
xinbuf vdd 0 ref_in ref refb inbuf
cdivider ref 0 20f
vvreg_sense vreg vreg_line 0
xline vreg_line 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuf vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf
"""

CLOCKS = " ".join(f"v(clk{n})" for n in range(TAPS))


class NoCompleteEdge(MeasureError):
    """A run in which no edge got through every tap."""


def thresholds_body(vdd):
    """Trip points where the logic acts: cmp_hi rising on an upward ramp, cmp_lo rising on a downward one."""
    return f"""
{SUPPLY_AND_REFERENCES.format(vdd=vdd)}
vvctrl vctrl 0 pwl(0 0.6 2u 0.6 42u 1.4 44u 1.4 84u 0.6)

{SOLVER}

.control
op
let vmid_op = v(vmid)
let vreg_op = v(vreg)
let vref_op = v(vref)
echo "vmid = $&vmid_op"
echo "vreg = $&vreg_op"
echo "vref = $&vref_op"
tran 2n 84u 0 20n
let v_hi_trip = -1
let v_lo_trip = -1
meas tran v_hi_trip find v(vctrl) when v(cmp_hi)={vdd / 2} rise=1
meas tran v_lo_trip find v(vctrl) when v(cmp_lo)={vdd / 2} rise=1
echo "v_hi = $&v_hi_trip"
echo "v_lo = $&v_lo_trip"
.endc
"""


def line_deck(vdd, line, points, regulator=True, vreg=None, forced=False, preload=0.0):
    """One line on the regulator (or on a fixed vreg), the reference at the pad, every tap loaded.

    points holds (tag, control, period, duty, cycles, extra nodes, current window); control is a vctrl level or a
    list of pwl pairs. Each point writes its clocks to <tag>.txt and prints the mean vreg current over its window.
    The operating point carries preload on vreg, so the regulator starts near its loaded state instead of dipping
    for hundreds of nanoseconds once the line switches.
    """
    name = "fast" if line["sel_fast"] else "slow"
    loads = "\n".join(f"cload{n} clk{n} 0 20f\ncobs{n} obs{n} 0 15f" for n in range(TAPS))
    if regulator:
        supply = SUPPLY_AND_REFERENCES.format(vdd=vdd) + f"ipreload vreg 0 pwl(0 {preload:.4g} 10p 0)\n"
    else:
        supply = (f"vvdd vdd 0 {vdd}\nvon on 0 {vdd}\nxbias vdd 0 on vref nbias pbias bias\n"
                  f"vvreg vreg 0 {vreg:.5f}\n")
    if forced:
        # Starving devices fully on: the gates are held at the rails, as the idle state of a line also does.
        supply += f"vforce_p xline.pstarve_{name} 0 0\nvforce_n xline.nstarve_{name} 0 {vreg:.5f}\n"
    runs = []
    for tag, control, period, duty, cycles, extra, window in points:
        high = duty * period - 40e-12
        stop = cycles * period
        nodes = CLOCKS + "".join(f" v({node})" for node in extra)
        if isinstance(control, (list, tuple)):
            pairs = " ".join(f"{moment:.6g} {level:.5f}" for moment, level in control)
            set_control = f"alter @vvctrl[pwl] = [ {pairs} ]\n"
        else:
            set_control = f"alter @vvctrl[pwl] = [ 0 {control:.5f} 1 {control:.5f} ]\n"
        start, end = window if window else (stop - 4 * period, stop)
        runs.append(f"""{set_control}alter @vref_in[pulse] = [ 0 {vdd} 0 40p 40p {high:.6g} {period:.6g} ]
tran 5p {stop:.6g} 0 {period / 40:.4g}
wrdata {tag}.txt {nodes}
meas tran ireg_{tag} avg i(vvreg_sense) from={start:.6g} to={end:.6g}
let ireg_{tag}_ua = ireg_{tag} * 1e6
echo "ireg_{tag}_ua = $&ireg_{tag}_ua"
""")
    return f"""
{supply}
vvctrl vctrl 0 pwl(0 1.0 1 1.0)
{LINE_AND_LOADS.format(vdd=vdd, select=vdd if line["sel_fast"] else 0)}
{loads}

{SOLVER}

.control
option method=trap reltol=2e-3
set wr_singlescale
set wr_vecnames
op
let vreg_line_op = v(vreg_line)
let static_op = i(vvreg_sense) * 1e6
echo "vreg_line = $&vreg_line_op"
echo "static_ua = $&static_op"
{"".join(runs)}
.endc
"""


def clock_edges(table, vdd):
    time = measure.column(table, "time")
    return [measure.crossings(time, measure.column(table, f"v(clk{n})"), vdd / 2, edge)
            for edge in ("rise", "fall") for n in range(TAPS)]


def timing(folder, tag, vdd, period, settle, launch=None):
    """Delay and stage delays of the last complete rising and falling edges through the taps.

    With launch given, the rising chain is the one launched nearest that moment and the falling chain the one
    launched nearest that rising edge.
    """
    table = measure.read_table(folder / f"{tag}.txt")
    edges = clock_edges(table, vdd)
    rising, falling = edges[:TAPS], edges[TAPS:]
    limit = period * 0.6
    rises = measure.edge_chains(rising, settle, limit)
    falls = measure.edge_chains(falling, settle, limit)
    if not rises or not falls:
        raise NoCompleteEdge(f"{folder / tag}: no complete edge through the taps after {settle:g} s")
    rise, fall = rises[-1], falls[-1]
    if launch is not None:
        rise = min(rises, key=lambda chain: abs(chain[0] - launch))
        fall = min(falls, key=lambda chain: abs(chain[0] - rise[0]))
        if abs(rise[0] - launch) > period / 2:
            raise MeasureError(f"{folder / tag}: no complete edge launched near {launch:g} s")
    return {"delay": rise[-1] - rise[0], "rise": measure.stage_delays(rise), "fall": measure.stage_delays(fall),
            "table": table}


def common_launch(folder, tags, vdd, period, settle):
    """Latest launch whose rising edge gets through the taps in every run of tags.

    Two points of a pair that straddle the period would otherwise be read one edge apart, and a line that is still
    settling then moves between them as much as K_DL does.
    """
    launches = []
    for tag in tags:
        rising = clock_edges(measure.read_table(folder / f"{tag}.txt"), vdd)[:TAPS]
        launches.append([chain[0] for chain in measure.edge_chains(rising, settle, period * 0.6)])
    common = [moment for moment in launches[0]
              if all(any(abs(moment - other) < period / 2 for other in others) for others in launches[1:])]
    if not common:
        raise MeasureError(f"{folder}: no launch gets through the taps in every run of {', '.join(tags)}")
    return common[-1]


def ramp_limit(folder, tag, vdd, period, settle):
    """Longest D/T of an edge that got through before the first lost edge, on a run whose vctrl ramps down."""
    table = measure.read_table(folder / f"{tag}.txt")
    rising = clock_edges(table, vdd)[:TAPS]
    end = measure.column(table, "time")[-1]
    lost = end
    for edges in rising:
        kept = [moment for moment in edges if moment >= settle]
        gaps = [later for earlier, later in zip(kept, kept[1:]) if later - earlier > 1.5 * period]
        if not kept or kept[0] > settle + 1.5 * period:
            lost = min(lost, settle)
        if gaps:
            lost = min(lost, gaps[0])
        if kept and end - kept[-1] > 1.5 * period:
            lost = min(lost, kept[-1] + period)
    chains = measure.edge_chains(rising, settle, period * 0.6)
    points = [((chain[-1] - chain[0]) / period, True) for chain in chains if chain[-1] < lost]
    if lost < end:
        points.append((None, False))
    return measure.edge_limit(points)


def rail_rise_fall(table, name, vdd_line, period):
    """Rise and fall delay of one rail inverter in the middle of the line (rail a, stage 4 to stage 5)."""
    time = measure.column(table, "time")
    start = time[-1] - 3 * period
    level = vdd_line / 2
    node4 = measure.column(table, f"v(xline.a4_{name})")
    node5 = measure.column(table, f"v(xline.a5_{name})")
    up4 = [t for t in measure.crossings(time, node4, level, "rise") if t >= start]
    down4 = [t for t in measure.crossings(time, node4, level, "fall") if t >= start]
    up5 = measure.crossings(time, node5, level, "rise")
    down5 = measure.crossings(time, node5, level, "fall")
    if not up4 or not down4:
        raise MeasureError("no edge on the rail node a4 in the last periods")
    fall = min(t for t in down5 + [math.inf] if t > up4[0]) - up4[0]
    rise = min(t for t in up5 + [math.inf] if t > down4[0]) - down4[0]
    if not (0 < fall < period / 2 and 0 < rise < period / 2):
        raise MeasureError("rail a4 to a5 edges do not pair within half a period")
    return rise, fall


def read_first(folder, points, vdd):
    """Delays of first-pass points, and the points without a complete edge again at a longer period."""
    delays, again = {}, []
    for point in points:
        tag, control, period = point[:3]
        try:
            delays[tag] = timing(folder, tag, vdd, period, period / 2)["delay"]
        except NoCompleteEdge:
            again.append((tag, control, period * FIRST_STRETCH) + tuple(point[3:]))
    return delays, again


def floor_job(folder, line, v_hi, period, vreg):
    """The line with its starving devices held fully on, four periods at V_hi."""
    options = {"regulator": False, "vreg": vreg, "forced": True}
    return (folder, line, [("floor", v_hi, period, 0.5, 4, (), None)], options)


def read_floor(folder, period, vdd):
    """Delay of the floor run, or None when no edge got through the taps."""
    try:
        return timing(folder, "floor", vdd, period, period / 2)["delay"]
    except NoCompleteEdge:
        return None


def lock_side(period, d_vlo, d_vhi):
    """Where a line's lock period lies against its band: "below V_lo", "above V_hi", or None inside the window."""
    if not 0 < d_vhi < d_vlo:
        raise MeasureError(f"band ends out of order: {d_vhi:g} s at V_hi, {d_vlo:g} s at V_lo")
    if not period > 0:
        raise MeasureError(f"lock period {period:g} s is not positive")
    if period > d_vlo:
        return "below V_lo"
    if period < d_vhi:
        return "above V_hi"
    return None


def pair_figure(figures, key, pick, left_out):
    """The worse line's figure under key, or None when a line's run for it was left out; any other gap fails."""
    if any(name in left_out for name in figures):
        return None
    return measure.worst_of_lines(figures, key, pick)


def run_line_points(corner, vdd, jobs):
    """jobs: (folder name, line, points, options). Decks run side by side, two at a time."""
    decks = []
    for folder, line, points, options in jobs:
        body = line_deck(vdd, line, points, **options)
        deck = ngrun.write_deck(corner.folder / folder, f"lines {folder}", corner, body)
        decks.append((deck, ["vreg_line", "static_ua"] + [f"ireg_{point[0]}_ua" for point in points]))
    results = []
    for index in range(0, len(decks), 2):
        results += ngrun.run_all(decks[index:index + 2])
    return results


def preload(current, static):
    return max(current - static, 0.0) * 1e-6


def main():
    corner = ngrun.corner_from_environment()
    vdd = corner.vdd
    cpu, points = 0.0, 0

    # COMPARATOR THRESHOLDS
    deck = ngrun.write_deck(corner.folder / "thresholds", "comparator thresholds", corner, thresholds_body(vdd))
    result = ngrun.run_all([(deck, ["v_hi", "v_lo", "vmid", "vreg", "vref"])])[0]
    cpu += result.cpu_seconds
    levels = result.figures
    v_lo, v_hi, v_mid = levels["v_lo"], levels["v_hi"], levels["vmid"]
    if not 0.3 < v_lo < v_mid < v_hi < vdd:
        raise MeasureError(f"comparator thresholds out of order: {v_lo:.3f} {v_mid:.3f} {v_hi:.3f}")
    voltages = {"lo": v_lo, "mid": v_mid, "hi": v_hi}
    ngrun.report("v_lo", v_lo)
    ngrun.report("v_hi", v_hi)
    ngrun.report("vmid", v_mid)
    ngrun.report("vreg", levels["vreg"])

    # FIRST PASS FROM THE GUESSED PERIODS
    # The guesses are too short where the line is slow (ss, cold), and a run of three periods then ends before any
    # edge has passed every tap. Such points run again at longer periods.
    waiting = {}
    for name, line in LINES.items():
        waiting[name] = [(tag, voltage, line["guess"][tag], 0.5, 3, (), None) for tag, voltage in voltages.items()]
        waiting[name].append(("zero", 0.0, 3.5e-9, 0.5, 3, (), None))
    first = {name: {} for name in LINES}
    current, vreg_line, static = {name: {} for name in LINES}, {}, {}
    for attempt in range(FIRST_RETRIES + 1):
        suffix = f"_retry{attempt}" if attempt else ""
        names = [name for name in LINES if waiting[name]]
        if not names:
            break
        jobs = [(f"{name}_first{suffix}", LINES[name], waiting[name], {"preload": 400e-6}) for name in names]
        results = run_line_points(corner, vdd, jobs)
        cpu += sum(result.cpu_seconds for result in results)
        points += sum(len(job[2]) for job in jobs)
        for name, job, result in zip(names, jobs, results):
            if name not in vreg_line:
                vreg_line[name] = result.figures["vreg_line"]
                static[name] = result.figures["static_ua"]
            delays, waiting[name] = read_first(result.log.parent, job[2], vdd)
            first[name].update(delays)
            for tag in delays:
                current[name][tag] = result.figures[f"ireg_{tag}_ua"]
            for tag, _, period, *_ in waiting[name]:
                if attempt < FIRST_RETRIES:
                    print(f"note: {name} line, {tag} point: no complete edge, run again at {period * 1e9:.3f} ns")
    for name in LINES:
        if waiting[name]:
            tags = ", ".join(point[0] for point in waiting[name])
            raise MeasureError(f"{name} line, first pass: no complete edge at {tags} after {FIRST_RETRIES} "
                               f"longer periods")

    # BAND ENDS AT THEIR OWN PERIOD, K_DL AND THE UNSTARVED FLOOR
    jobs = []
    for name, line in LINES.items():
        band = []
        # The band end is the mean of the two points 20 mV to either side, which differs from the delay at the
        # threshold by under 0.2 % on these curves.
        for tag in ("lo", "hi"):
            period = first[name][tag]
            rail = (f"xline.a4_{name}", f"xline.a5_{name}") if tag == "hi" else ()
            band.append((f"{tag}_m", voltages[tag] - STEP, period, 0.5, BAND_CYCLES, rail, None))
            band.append((f"{tag}_p", voltages[tag] + STEP, period, 0.5, BAND_CYCLES, (), None))
        jobs.append((f"{name}_band", line, band, {"regulator": False, "vreg": vreg_line[name]}))
    floor_period = {name: FLOOR_PERIOD * first[name]["hi"] for name in LINES}
    for name, line in LINES.items():
        jobs.append(floor_job(f"{name}_floor", line, v_hi, floor_period[name], vreg_line[name]))
    results = run_line_points(corner, vdd, jobs)
    cpu += sum(result.cpu_seconds for result in results)
    points += sum(len(job[2]) for job in jobs)

    # UNSTARVED FLOOR
    # Where the starved share is near 0.3 (ss, cold) the floor is near the period of its run and no edge gets
    # through, so the floor runs again at a longer period, as the first pass does.
    floors = {name: read_floor(result.log.parent, floor_period[name], vdd)
              for name, result in zip(LINES, results[2:])}
    for attempt in range(1, FIRST_RETRIES + 1):
        names = [name for name in LINES if floors[name] is None]
        if not names:
            break
        retry = []
        for name in names:
            floor_period[name] *= FIRST_STRETCH
            print(f"note: {name} line, floor: no complete edge, run again at {floor_period[name] * 1e9:.3f} ns")
            retry.append(floor_job(f"{name}_floor_retry{attempt}", LINES[name], v_hi, floor_period[name],
                                   vreg_line[name]))
        retried = run_line_points(corner, vdd, retry)
        cpu += sum(result.cpu_seconds for result in retried)
        points += len(retry)
        for name, result in zip(names, retried):
            floors[name] = read_floor(result.log.parent, floor_period[name], vdd)
    for name in LINES:
        if floors[name] is None:
            raise MeasureError(f"{name} line, floor: no complete edge after {FIRST_RETRIES} longer periods")

    figures, curves = {}, {}
    for (name, line), band, band_job in zip(LINES.items(), results[:2], jobs[:2]):
        delay, measured = {}, {}
        periods = {tag: period for tag, _, period, _, _, _, _ in band_job[2]}
        for tag in ("lo", "hi"):
            pair = (f"{tag}_m", f"{tag}_p")
            period = periods[pair[0]]
            launch = common_launch(band.log.parent, pair, vdd, period, period / 2)
            for point in pair:
                measured[point] = timing(band.log.parent, point, vdd, period, period / 2, launch)
                delay[point] = measured[point]["delay"]
        delay["mid"] = first[name]["mid"]
        for tag in ("lo", "hi"):
            delay[tag] = (delay[f"{tag}_m"] + delay[f"{tag}_p"]) / 2
        floor_delay = floors[name]
        gains = {tag: measure.line_gain(voltages[tag] - STEP, delay[f"{tag}_m"], voltages[tag] + STEP,
                                        delay[f"{tag}_p"]) for tag in ("lo", "hi")}
        if min(gains.values()) <= 0:
            raise MeasureError(f"{name} line: the delay does not fall with vctrl at a threshold")
        rise, fall = rail_rise_fall(measured["hi_m"]["table"], name, vreg_line[name], delay["hi"])
        curves[name] = [(0.0, first[name]["zero"])] + [(voltages[tag], delay[tag]) for tag in voltages]
        figures[name] = {
            "d_vlo_ps": delay["lo"] / PS, "d_vmid_ps": delay["mid"] / PS, "d_vhi_ps": delay["hi"] / PS,
            "d_floor_ps": floor_delay / PS, "starved_share": 1 - floor_delay / delay["hi"],
            "tuning_ratio": delay["lo"] / delay["hi"],
            "kdl_vlo_ps_per_v": gains["lo"] / PS, "kdl_vhi_ps_per_v": gains["hi"] / PS,
            "kdl_ratio": gains["lo"] / gains["hi"],
            "stage_vlo_ps": delay["lo"] / 8 / PS, "stage_vmid_ps": delay["mid"] / 8 / PS,
            "stage_vhi_ps": delay["hi"] / 8 / PS,
            "d_zero_ps": first[name]["zero"] / PS,
            "rise_fall_pct": 100 * measure.worst_mismatch([rise], [fall]),
            "tap_rise_fall_pct": 100 * measure.worst_mismatch(measured["hi_m"]["rise"], measured["hi_m"]["fall"]),
        }

    # BAND FIGURES
    for name in LINES:
        ngrun.report(f"{name}_vreg_line", vreg_line[name])
        for key, value in figures[name].items():
            ngrun.report(f"{name}_{key}", value)
    fast, slow = figures["fast"], figures["slow"]
    ngrun.report("slow_fmin_mhz", 1e6 / slow["d_vlo_ps"])
    ngrun.report("fast_fmax_mhz", 1e6 / fast["d_vhi_ps"])
    ngrun.report("overlap_pct", 100 * (fast["d_vlo_ps"] / slow["d_vhi_ps"] - 1))
    for key, pick in (("starved_share", min), ("kdl_ratio", max), ("rise_fall_pct", max)):
        ngrun.report(key, measure.worst_of_lines(figures, key, pick))

    # LOCK POINTS
    # Outside [V_lo, V_hi] a comparator trips and the logic leaves the line, so no lock is held there and the runs
    # at that lock point would measure a state the loop never reaches.
    locking = {}
    for name, line in LINES.items():
        band = figures[name]
        side = lock_side(1 / line["lock"], band["d_vlo_ps"] * PS, band["d_vhi_ps"] * PS)
        if side is None:
            locking[name] = line
            continue
        runs = "lag, line current and edge runs" if line["edges_at_lock"] else "lag and line current runs"
        absent = "lag_ns, vreg_current_ua and edge_limit" if line["edges_at_lock"] else "lag_ns and vreg_current_ua"
        print(f"note: {name} line: its {line['lock'] / 1e6:.0f} MHz lock point lies {side}, outside the comparator "
              f"window (the line spans {1e6 / band['d_vlo_ps']:.1f} to {1e6 / band['d_vhi_ps']:.1f} MHz between "
              f"the thresholds), where the logic would switch lines, so the {runs} at that lock point are not run "
              f"and {absent} are not printed")

    # EDGES, CONTROL LAG AND LINE CURRENT
    # Each edge run ramps vctrl down from D = 1.1 T to D = 1.6 T over six periods, so one run finds the D/T at
    # which the first edge is lost. The lag run lets the bias of the line settle for eight periods before its step.
    jobs, lags, steps = [], [], {}
    for name, line in LINES.items():
        curve = curves[name]
        periods = {"top": figures[name]["d_vhi_ps"] * PS}
        if line["edges_at_lock"] and name in locking:
            periods["lock"] = 1 / line["lock"]
        ramps = []
        for where, period in periods.items():
            begin = measure.control_for_delay(curve, 1.1 * period)
            end = max(0.0, measure.control_for_delay(curve, 1.6 * period))
            ramp = [(0.0, begin), (2 * period, begin), (8 * period, end), (9 * period, end)]
            for duty in DUTIES:
                ramps.append((f"edge_{where}_{round(duty * 100)}", ramp, period, duty, 9, (), None))
        load = preload(current[name]["mid"], static[name]) * first[name]["mid"] * line["lock"]
        jobs.append((f"{name}_edges", line, ramps, {"preload": load}))
        if name not in locking:
            continue
        period = 1 / line["lock"]
        voltage = measure.control_for_delay(curve, period)
        step_at = 8.3 * period
        step = [(0.0, voltage), (step_at, voltage), (step_at + 20e-12, voltage + LAG_STEP)]
        lags.append((f"{name}_lag", line, [("lag", step, period, 0.5, 15, (), (4 * period, 8 * period))],
                     {"preload": load}))
        steps[name] = (voltage, step_at)
    jobs += lags
    results = run_line_points(corner, vdd, jobs)
    cpu += sum(result.cpu_seconds for result in results)
    points += sum(len(job[2]) for job in jobs)

    later = {name: {} for name in LINES}
    for (name, line), edges, job in zip(LINES.items(), results[:2], jobs[:2]):
        limits = {}
        for tag, _, period, duty, _, _, _ in job[2]:
            where = tag.split("_")[1]
            limits[(where, duty)] = ramp_limit(edges.log.parent, tag, vdd, period, 1.5 * period)
        for duty in DUTIES:
            percent = round(duty * 100)
            found = {where: value for (where, of), value in limits.items() if of == duty}
            # A line whose lock-point run was left out gets only the top's figure, not a limit of its own.
            if name in locking or not line["edges_at_lock"]:
                later[name][f"edge_limit_{percent}"] = min(found.values())
            for where, value in found.items():
                later[name][f"edge_limit_{percent}_{where}"] = value

    for name, lag in zip(steps, results[2:]):
        period = 1 / LINES[name]["lock"]
        voltage, step_at = steps[name]
        table = measure.read_table(lag.log.parent / "lag.txt")
        rising = clock_edges(table, vdd)[:TAPS]
        chains = measure.edge_chains(rising, step_at - 3 * period, period * 0.6)
        if len(chains) < 6:
            raise MeasureError(f"{name} line lag run: only {len(chains)} complete edges")
        launches = [chain[0] for chain in chains]
        delays = [chain[-1] - chain[0] for chain in chains]
        tau = measure.lag_fit(launches, delays, step_at)
        before = [chain for chain in chains if chain[-1] < step_at]
        later[name]["lock_vctrl"] = voltage
        later[name]["lag_tau_ns"] = tau * 1e9
        later[name]["lag_ns"] = measure.lag_settling(launches, delays, step_at) * 1e9
        later[name]["spacing_ps"] = measure.spacing_spread(measure.stage_delays(before[-1])) / PS
        later[name]["lock_delay_ps"] = (before[-1][-1] - before[-1][0]) / PS
        later[name]["vreg_current_ua"] = lag.figures["ireg_lag_ua"]

    # EDGE AND LAG FIGURES
    for name in LINES:
        for key, value in later[name].items():
            ngrun.report(f"{name}_{key}", value)

    # WORST LINE
    # A figure that a line lacks because its lock point was left out is not printed for the pair either.
    left_out = [name for name in LINES if name not in locking]
    for key, pick in (("lag_ns", max), ("vreg_current_ua", max)):
        value = pair_figure(later, key, pick, left_out)
        if value is not None:
            ngrun.report(key, value)
    left_out = [name for name in left_out if LINES[name]["edges_at_lock"]]
    limits = [pair_figure(later, f"edge_limit_{round(duty * 100)}", min, left_out) for duty in DUTIES]
    if None not in limits:
        ngrun.report("edge_limit", min(limits))
    ngrun.report("points", points)
    ngrun.report("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"lines: {error}", file=sys.stderr)
        sys.exit(1)
