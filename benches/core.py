import statistics

import measure
import ngrun
from measure import MeasureError

PS = 1e-12

LINES = {
    "fast": {"frequency": 800e6, "sel_fast": 1},
    "slow": {"frequency": 600e6, "sel_fast": 0},
}
PILOT_SECONDS = 15e-9
# Gates of the PFD, AFLC, lock sampler and edge divider on an observer output, with its wire.
PILOT_OBSERVER_LOAD = "10f"
PILOT_VOLTAGES = (0.95, 1.15)

# A line that starts switching dips vreg by tens of mV for about 200 ns, longer than a pilot and a good part of a
# loop run. A bench load on vreg, equal to the line's switching current and released at the first reference edge,
# starts the regulator settled instead. The current comes from the vreg slope of a run with a guessed load, over the
# regulator's decoupling.
REGULATOR_CAPACITANCE = 400e-12
FIRST_GUESS_LOAD = 0.7e-3

# Pump as built: I_cp = (code + 1) * PUMP_UNIT into LOOP_CAPACITANCE, the 0.25 pF MIM capacitor with the gates
# and junctions on vctrl, taken from a charge step on the vctrl node of dll_core at tt.
PUMP_UNIT = 10e-6
LOOP_CAPACITANCE = 0.44e-12


# KLU gives the same time points as the default solver on these decks, in 65 to 85 % of its CPU time.
SOLVER = ".options klu"


def loop_gain(line_gain, code):
    """a = K_DL * I_cp / C_loop, the share of a phase error that one cycle removes."""
    return line_gain * (code + 1) * PUMP_UNIT / LOOP_CAPACITANCE


def transient(stop, period, probes, steps=50):
    """Control block of a run: the transient, its probes written to wave.txt, and the point count."""
    return f"""
{SOLVER}

.control
set numdgt=12
option method=trap
tran 1p {stop:.6g} 0 {period / steps:.6g}
set wr_singlescale
set wr_vecnames
wrdata wave.txt {probes}
let points = length(time)
echo "points = $&points"
.endc
"""


def core_body(line, vdd, vctrl, stop, probes, preload, aflc_on=True, code=0, kick_at=None, clear_until=None,
              duty=0.5, edge=40e-12):
    """dll_core with its controls held at their locked values, started from vctrl.

    kick_at, when given, raises the kick request at that time for eight reference cycles; clear_until holds clr
    high from the start to that time.
    """
    period = 1 / line["frequency"]
    level = {True: vdd, False: 0.0}
    controls = {
        "bias_en": True, "ldo_en": True, "aflc_en": aflc_on, "sel_fast": bool(line["sel_fast"]),
        "code0": bool(code & 1), "code1": bool(code & 2), "code2": bool(code & 4),
        "rst": False, "rstb": True,
    }
    sources = "\n".join(f"v{name} {name}_src 0 {level[on]}\nr{name} {name}_src {name} 1k"
                        for name, on in controls.items())
    if kick_at is None:
        kick = "vkick kick_src 0 0"
    else:
        kick = (f"vkick kick_src 0 pulse(0 {vdd} {kick_at:.6g} 100p 100p {8 * period:.6g} 1)")
    if clear_until is None:
        clear = "vclr clr_src 0 0"
    else:
        clear = f"vclr clr_src 0 pulse({vdd} 0 {clear_until:.6g} 100p 100p 1 2)"
    loads = "\n".join(f"cload{n} clk{n} 0 20f" for n in range(9))
    return f"""
vvdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 0 {edge:.6g} {edge:.6g} {duty * period - edge:.6g} {period:.6g})
rref ref_src ref_in 50

* CONTROLS
{sources}
{kick}
rkick kick_src kick 1k
{clear}
rclr clr_src clr 1k

xcore vdd 0 ref_in bias_en ldo_en aflc_en sel_fast code0 code1 code2 rst kick clr rstb
+ clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8 clk_div cmp_hi cmp_lo in_win late7 late3 upper under edge_clk dll_core

* TDC AND LOGIC LOADS
{loads}
cload_div clk_div 0 20f
cload_flags in_win 0 5f
cload_late7 late7 0 5f
cload_late3 late3 0 5f
cload_upper upper 0 5f
cload_under under 0 5f
cload_edge edge_clk 0 5f

* REGULATOR PRESET
ipreload xcore.vreg 0 pwl(0 {preload:.6g} 20p 0)

.ic v(xcore.vctrl)={vctrl:.5f}

{transient(stop, period, probes)}"""


def line_delay(table, vdd, period):
    """Line delay T + (CLK8 - nearest CLK0) over the second half of an open-loop run.

    Pairing each CLK8 edge with the nearest CLK0 edge holds for delays within half a period of T, which the pilot
    voltages give, and does not slip when the line swallows its first edge.
    """
    time = measure.column(table, "time")
    clk0 = measure.crossings(time, measure.column(table, "v(clk0)"), vdd / 2)
    clk8 = measure.crossings(time, measure.column(table, "v(clk8)"), vdd / 2)
    late = [moment for moment in clk0 if moment >= time[-1] / 2]
    errors = [error for moment, error in measure.phase_errors(clk0, clk8) if moment >= time[-1] / 2]
    if len(errors) < len(late) - 2 or len(errors) < 4:
        raise MeasureError(f"the line lost edges: {len(errors)} CLK8 edges against {len(late)} of CLK0")
    return period + statistics.median(errors)


def switching_load(table, preload, probe="v(xcore.vreg)"):
    """Line switching current from the vreg slope over the second half of a run started with preload."""
    time = measure.column(table, "time")
    vreg = measure.column(table, probe)
    half = len(time) // 2
    slope = (vreg[-1] - vreg[half]) / (time[-1] - time[half])
    return preload - REGULATOR_CAPACITANCE * slope


def pilot_body(line, vdd, vctrl, stop, preload):
    """The line with its supply, input buffer and phase buffers, vctrl from the bench, taps loaded as in dll_core.

    The pilot only presets the loop run, so it leaves out the loop blocks, which would double its cost. Their
    inputs on the observer buffers are a lumped capacitance.
    """
    period = 1 / line["frequency"]
    loads = "\n".join(f"cwire{n} t{n} 0 4f\ncload{n} clk{n} 0 20f\ncobs{n} obs{n} 0 {PILOT_OBSERVER_LOAD}"
                      for n in range(9))
    return f"""
vvdd vdd 0 {vdd}
von on_src 0 {vdd}
ron on_src on 1k
vsel sel_src 0 {vdd if line["sel_fast"] else 0}
rsel sel_src sel_fast 1k
vvctrl vctrl 0 {vctrl:.5f}
vref ref_src 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})
rref ref_src ref_in 50

xbias vdd 0 on vref nbias pbias bias
xldo vdd 0 on vref nbias vreg ldo
xinbuf vdd 0 ref_in ref refb inbuf
xline vreg 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuf vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf
{loads}

* REGULATOR PRESET
ipreload vreg 0 pwl(0 {preload:.6g} 20p 0)

{transient(stop, period, "v(clk0) v(clk8) v(vreg)")}"""


def pilot(corner, targets):
    """Open-loop runs of each line at fixed vctrl.

    Two runs at PILOT_VOLTAGES, then one at the secant estimate for each line's delay target. Returns, for each
    line, the measured points {vctrl: {"delay", "load", "cpu", "points"}}.
    """
    found = {name: {} for name in LINES}
    rounds = [{name: voltage for name in LINES} for voltage in PILOT_VOLTAGES] + [None]
    for voltages in rounds:
        if voltages is None:
            voltages = {name: clamp(secant(found[name], targets[name])[0]) for name in LINES}
        jobs, loads = [], {}
        for name, line in LINES.items():
            loads[name] = load_at(found[name], voltages[name]) if found[name] else FIRST_GUESS_LOAD
            folder = corner.folder / f"pilot_{name}_{voltages[name]:.4f}"
            body = pilot_body(line, corner.vdd, voltages[name], PILOT_SECONDS, loads[name])
            deck = ngrun.write_deck(folder, f"open loop pilot, {name} line", corner, body)
            jobs.append((deck, ["points"]))
        for name, result in zip(LINES, ngrun.run_all(jobs)):
            table = measure.read_table(result.log.parent / "wave.txt")
            period = 1 / LINES[name]["frequency"]
            found[name][voltages[name]] = {"delay": line_delay(table, corner.vdd, period),
                                           "load": switching_load(table, loads[name], "v(vreg)"),
                                           "cpu": result.cpu_seconds, "points": result.figures["points"]}
    return found


def load_at(points, voltage):
    """Switching current at a control voltage, linear between the two nearest pilot points."""
    ranked = sorted(points.items(), key=lambda item: abs(item[0] - voltage))[:2]
    if len(ranked) == 1:
        return ranked[0][1]["load"]
    (v1, p1), (v2, p2) = ranked
    return p1["load"] + (voltage - v1) * (p2["load"] - p1["load"]) / (v2 - v1)


def secant(points, target):
    """Control voltage for a line delay of target, and K_DL, from the two measured points nearest to it."""
    (v1, p1), (v2, p2) = sorted(points.items(), key=lambda item: abs(item[1]["delay"] - target))[:2]
    gain = measure.line_gain(v1, p1["delay"], v2, p2["delay"])
    if gain <= 0:
        raise MeasureError("the line did not get faster with a higher vctrl in the pilot")
    return v1 + (p1["delay"] - target) / gain, gain


def lock_point(points, target):
    """Control voltage for a line delay of target and K_DL there, from a parabola through three pilot points.

    A chord between two points far apart misreads the slope where the tuning curve bends, and the code picked from
    it then lands far from the calibrated one. With fewer than three points the secant serves.
    """
    if len(points) < 3:
        return secant(points, target)
    nearest = sorted(points.items(), key=lambda item: abs(item[1]["delay"] - target))[:3]
    (v1, p1), (v2, p2), (v3, p3) = sorted(nearest)
    d1, d2, d3 = p1["delay"], p2["delay"], p3["delay"]
    # D(v) = a (v - v2)^2 + b (v - v2) + d2
    s1, s3 = (d1 - d2) / (v1 - v2), (d3 - d2) / (v3 - v2)
    a = (s3 - s1) / (v3 - v1)
    b = s1 - a * (v1 - v2)
    voltage, _ = secant(points, target)
    for _ in range(20):
        delay = a * (voltage - v2) ** 2 + b * (voltage - v2) + d2
        slope = 2 * a * (voltage - v2) + b
        if slope >= 0:
            raise MeasureError("the pilot parabola does not fall at the lock point")
        voltage -= (delay - target) / slope
    return voltage, -(2 * a * (voltage - v2) + b)


def clamp(voltage):
    """Keep a preset inside the range where the pump still sources and sinks its current."""
    return min(max(voltage, 0.5), 1.4)
