#!/usr/bin/env python3
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import core  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import noise  # noqa: E402
import pair  # noqa: E402
import spacing  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import RunError  # noqa: E402

PS = 1e-12
FC = 1e-15
FREQUENCY = 800e6
PERIOD = 1 / FREQUENCY
STAGE = PERIOD / 8
VREG = 1.5
BAND = (10e3, 400e6)
ROOT = Path(__file__).resolve().parents[1]

# KICKS
# Each kick is a 20 ps trapezoid of current into one node, in every second reference cycle, so the CLK8 (or obs8)
# edge it moves lies between two edges that no kick touched. The phases are counted from the node's own mid-swing
# crossing; a line node's in stage delays (T/8), a buffer node's in seconds.
SETTLE_CYCLES = 7
KICK_STEPS_PER_PERIOD = 80
KICK_RISE = 5 * PS
KICK_FLAT = 10 * PS
LINE_CHARGE = 4 * FC
NODES = {
    # name: (probe, mid-swing level, clock read, charge, phases)
    "rail_a": ("xline.a4_fast", "vreg", "clk8", LINE_CHARGE,
               [p * STAGE for p in (-1.8, -1.4, -1.0, -0.65, -0.35, -0.05, 0.3, 0.7, 1.1)]),
    "rail_b": ("xline.b4_fast", "vreg", "clk8", LINE_CHARGE,
               [p * STAGE for p in (-1.7, -1.25, -0.85, -0.5, -0.2, 0.1, 0.45, 0.85, 1.25)]),
    "clock_mid": ("xbuf.xclock8.mid", "vdd", "clk8", 1 * FC,
                  [p * PS for p in (-170, -130, -95, -65, -40, -15, 10, 35)]),
    "clock_out": ("clk8", "vdd", "clk8", 2 * FC, [p * PS for p in (-110, -75, -45, -20, 0, 20)]),
    "observer_mid": ("xbuf.xobserver8.mid", "vdd", "obs8", 0.5 * FC,
                     [p * PS for p in (-200, -160, -120, -85, -50, -20, 10, 40, 70)]),
    "observer_out": ("obs8", "vdd", "obs8", 1 * FC, [p * PS for p in (-140, -105, -70, -40, -15, 8)]),
}
# Linearity: rail a again at its fifth phase with the charge reversed and doubled.
LINEARITY = ("rail_a", 4, (-1.0, 2.0))
DECKS = (("rail_a", "rail_b", "clock_out"), ("clock_mid", "observer_mid", "observer_out", "linearity"))

# NOISE
# The last number of the sweep makes ngspice keep every device's own spectrum.
NOISE_SWEEP = "dec 6 1e3 1e9 1"
WHITE_BAND = (1e6, 100e6)
PIN = "1 noisy=0"
GRID_PER_DECADE = 20

# The stage kicked is stage 4 of the fast line. Rail a of stages 1 to 8 and rail b of stages 2 to 9 lie between the
# CLK0 and CLK8 taps, so inside the loop; rail a of stage 0 and rail b of stages 0 and 1 lie ahead of CLK0 and reach
# CLK8 and the detector's CLK0 alike. Counted in transitions a stage (one rail rises, the other falls).
STAGES_IN_LOOP = 8
STAGES_AHEAD = 1.5
OBSERVERS = 2


# DECKS

def schematic_subcircuit(name, renamed):
    """Text of a subcircuit of the line's schematic under a new name, for the .noise deck of one stage."""
    text = (ROOT / "cells" / "dline_pair.spice").read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M)
    if not match:
        raise MeasureError(f"no subcircuit {name} in cells/dline_pair.spice")
    return match.group(0).replace(f".subckt {name} ", f".subckt {renamed} ", 1)


def control_parameters():
    """ctl_w and min_w of the fast line's control, as the line's schematic instantiates it."""
    text = (ROOT / "cells" / "dline_pair.spice").read_text()
    match = re.search(r"^Xfast_control .*?dline_control (ctl_w=\S+ min_w=\S+)", text, re.M)
    if not match:
        raise MeasureError("no Xfast_control with ctl_w and min_w in cells/dline_pair.spice")
    return match.group(1)


def search_body(vdd, vctrl, gain, probes):
    """The spacing bench's search for D = T at 800 MHz, writing the nodes to be kicked as well."""
    body = spacing.deck_body(vdd, vctrl, gain, sampled=False)
    if "wrdata sampled.txt " not in body or "print points" not in body:
        raise MeasureError("the spacing deck no longer writes sampled.txt or prints points")
    body = body.replace("wrdata sampled.txt ", f"wrdata sampled.txt {probes} ", 1)
    return body.replace("print points", "print points\nprint preload\nprint static", 1)


def kick_sources(kicks):
    """One bench current source a node, a trapezoid pulse at each of its kicks."""
    by_node = {}
    for kick in kicks:
        by_node.setdefault(kick["probe"], []).append(kick)
    text = []
    for number, (probe, node_kicks) in enumerate(sorted(by_node.items())):
        points = ["0 0"]
        for kick in sorted(node_kicks, key=lambda item: item["time"]):
            level = kick["charge"] / (KICK_RISE + KICK_FLAT)
            start = kick["time"] - KICK_RISE - KICK_FLAT / 2
            for moment, value in ((start, 0), (start + KICK_RISE, level), (start + KICK_RISE + KICK_FLAT, level),
                                  (start + 2 * KICK_RISE + KICK_FLAT, 0)):
                points.append(f"{moment:.6g} {value:.6g}")
        text.append(f"ikick{number} 0 {probe} pwl({' '.join(points)})")
    return "\n".join(text)


def kick_body(vdd, vctrl, preload, kicks, stop, probes):
    return f"""{spacing.line_on_regulator(vdd, vctrl, preload)}
* KICKS
{kick_sources(kicks)}
{core.transient(stop, PERIOD, probes, KICK_STEPS_PER_PERIOD)}"""


def noise_runs(runs, before=None):
    """Control lines for .noise runs, each writing its spectra; runs holds (file, output node, input source), and
    before, where given, the control lines that go ahead of each run."""
    text = []
    for number, (name, output, source) in enumerate(runs):
        if before:
            text += before[number]
        text += [f"noise v({output}) {source} {NOISE_SWEEP}", f"setplot noise{2 * number + 1}",
                 f"wrdata {name}.txt all"]
    return "\n".join(text)


LINE_RUNS = (("stage_rise", "out_a", "iprobe_a"), ("stage_fall", "out_b", "iprobe_b"),
             ("control_p", "pstarve", "vvctrl"), ("control_n", "nstarve", "vvctrl"),
             ("clock_mid", "xclock_mid.mid", "iprobe_clock_mid"), ("clock_out", "clock_out", "iprobe_clock_out"),
             ("observer_mid", "xobserver_mid.mid", "iprobe_observer_mid"),
             ("observer_out", "observer_out", "iprobe_observer_out"))


def line_noise_body(vdd, vctrl):
    """One stage of the fast line mid-transition on a quiet vreg: input a low and output a held at mid-swing
    (rising), input b high and output b held (falling). The other stages hang on pstarve and nstarve idle. The
    buffers are biased the same way at their mid and output nodes. Each node is held by a noiseless 1 ohm resistor
    and probed by a unit current source, so the noise referred to that source is the node's own noise current."""
    others = "\n".join(f"xidle{index} vreg 0 0 vreg idle_a{index} idle_b{index} pstarve nstarve jitter_stage"
                       for index in range(21))
    buffers = []
    for kind in ("clock", "observer"):
        buffers += [
            f"x{kind}_mid vdd 0 vreg {kind}_mid_out phase_buf_{kind}",
            f"rpin_{kind}_mid half x{kind}_mid.mid {PIN}",
            f"iprobe_{kind}_mid 0 x{kind}_mid.mid dc 0 ac 1",
            f"x{kind}_out vdd 0 vreg {kind}_out phase_buf_{kind}",
            f"rpin_{kind}_out half {kind}_out {PIN}",
            f"iprobe_{kind}_out 0 {kind}_out dc 0 ac 1",
        ]
    return f"""
{schematic_subcircuit("dline_stage", "jitter_stage")}
{schematic_subcircuit("dline_control", "jitter_control")}

vvdd vdd 0 {vdd}
vvreg vreg 0 {VREG}
vhalf_line half_line 0 {VREG / 2}
vhalf half 0 {vdd / 2}
vvctrl vctrl 0 {vctrl:.5f} ac 1
xcontrol vreg 0 vctrl 0 vdd 0 pstarve nstarve jitter_control {control_parameters()}
xstage vreg 0 0 vreg out_a out_b pstarve nstarve jitter_stage
rpin_a half_line out_a {PIN}
rpin_b half_line out_b {PIN}
iprobe_a 0 out_a dc 0 ac 1
iprobe_b 0 out_b dc 0 ac 1
{others}

* BUFFERS
{chr(10).join(buffers)}

.control
set wr_singlescale
set wr_vecnames
{noise_runs(LINE_RUNS)}
.endc
"""


CODES = range(8)


def supply_noise_body(vdd, vctrl, line_current, vmid):
    """The regulator and its bias under the line's current; the pump and its own bias with vctrl held at the lock
    point, at every code with UP and DN both on (the detector's reset pulse) and both off; and the detector on a
    pump at 800 MHz with both inputs aligned, for the width of that pulse."""
    runs = [("regulator", "vreg", "vvdd_reg")]
    alters = []
    # The idle pump is run at the top code alone: its noise at vctrl is five orders below the running pump's at tt.
    states = [("on", code, vdd) for code in CODES] + [("off", CODES[-1], 0.0)]
    for state, code, level in states:
        runs.append((f"pump_{state}_{code}", "vctrl_pump", "iprobe_pump"))
        alters.append([f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(3)]
                      + [f"alter vup dc = {level}", f"alter vdn dc = {level}",
                         f"alter vupb dc = {vdd - level}", f"alter vdnb dc = {vdd - level}"])
    start, half = 0.2e-9, PERIOD / 2 - 40e-12
    return f"""
* REGULATOR
vvdd_reg vdd_reg 0 {vdd} ac 1
xbias_reg vdd_reg 0 vdd_reg vref_reg nbias_reg pbias_reg bias
xldo vdd_reg 0 vdd_reg vref_reg nbias_reg vreg ldo
iline vreg 0 {line_current:.6g}

* PUMP STATES
vvdd vdd 0 {vdd}
xbias_pump vdd 0 vdd vref_pump nbias_pump pbias_pump bias
xpump vdd 0 nbias_pump up upb dn dnb code0 code1 code2 0 vmid vctrl_pump cpump
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vvmid vmid 0 {vmid:.5f}
vhold hold 0 {vctrl:.5f}
rpin_pump hold vctrl_pump {PIN}
iprobe_pump 0 vctrl_pump dc 0 ac 1

* RESET PULSE
xbias_pfd vdd 0 vdd vref_pfd nbias_pfd pbias_pfd bias
vref_pfd ref_src 0 pulse(0 {vdd} {start:.6g} 40p 40p {half:.6g} {PERIOD:.6g})
vfb_pfd fb_src 0 pulse(0 {vdd} {start + PERIOD:.6g} 40p 40p {half:.6g} {PERIOD:.6g})
vclk4_pfd clk4_src 0 pulse(0 {vdd} {start + PERIOD / 2:.6g} 40p 40p {half:.6g} {PERIOD:.6g})
rref_pfd ref_src ref_pfd 50
rfb_pfd fb_src fb_pfd 50
rclk4_pfd clk4_src clk4_pfd 50
ven_pfd en_pfd 0 pwl(0 0 2n 0 2.05n {vdd})
xpfd vdd 0 ref_pfd fb_pfd clk4_pfd en_pfd 0 0 up_pfd upb_pfd dn_pfd dnb_pfd pfd
vhold_pfd hold_pfd 0 {vctrl:.5f}
xpump_pfd vdd 0 nbias_pfd up_pfd upb_pfd dn_pfd dnb_pfd 0 0 0 0 vmid vctrl_pfd cpump
vsense_pfd hold_pfd vctrl_pfd 0

.control
set wr_singlescale
set wr_vecnames
tran 2p 7.2n
meas tran up_rise when v(up_pfd)={vdd / 2} td=6.4n rise=1
meas tran up_fall when v(up_pfd)={vdd / 2} td=6.4n fall=1
meas tran dn_rise when v(dn_pfd)={vdd / 2} td=6.4n rise=1
meas tran dn_fall when v(dn_pfd)={vdd / 2} td=6.4n fall=1
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
print up_width dn_width
{noise_runs(runs, [[]] + alters)}
.endc
"""


# READING

def crossing_times(table, probe, level, edge):
    return measure.crossings(measure.column(table, "time"), measure.column(table, f"v({probe})"), level, edge)


def transitions(table, probe, level):
    """(time, edge) of every mid-swing crossing of a node, in order; they must alternate."""
    merged = sorted([(moment, "rise") for moment in crossing_times(table, probe, level, "rise")]
                    + [(moment, "fall") for moment in crossing_times(table, probe, level, "fall")])
    if any(first[1] == second[1] for first, second in zip(merged, merged[1:])):
        raise MeasureError(f"{probe} crosses mid-swing twice the same way in a row")
    return merged


def aim(table, vdd, name):
    """(phase of the node's crossing within the period, its edge, time from it to the read clock's edge) for the
    wave of the line that makes the read clock rise.

    The search run starts from rest with the reference low, so the k-th transition of every node belongs to the
    k-th reference edge. A node's mid-swing crossing can come after the tap it feeds has already turned, because the
    tap's buffer trips early on the slow starved edge, so the wave is found by this count and not by time.
    """
    probe, level_name, read, _, _ = NODES[name]
    level = (VREG if level_name == "vreg" else vdd) / 2
    node = transitions(table, probe, level)
    clock = transitions(table, read, vdd / 2)
    for index in reversed(range(min(len(node), len(clock)))):
        if clock[index][1] == "rise":
            crossing, edge = node[index]
            to_read = clock[index][0] - crossing
            if not -PERIOD / 2 < to_read < 1.5 * PERIOD:
                raise MeasureError(f"{read} turns {to_read:g} s after {probe} in the same wave")
            return crossing % PERIOD, edge, to_read
    raise MeasureError(f"no rising edge of {read} in the search run")


def plan_kicks(aims, names):
    kicks = []
    cycle = SETTLE_CYCLES + 1
    for name in names:
        if name == "linearity":
            node, index, factors = LINEARITY
            settings = [(NODES[node][4][index], factor * NODES[node][3]) for factor in factors]
        else:
            node = name
            settings = [(phase, NODES[node][3]) for phase in NODES[node][4]]
        probe, _, read, _, _ = NODES[node]
        base, edge, to_read = aims[node]
        for phase, amount in settings:
            crossing = base + cycle * PERIOD
            kicks.append({"name": node, "probe": probe, "read": read, "charge": amount, "time": crossing + phase,
                          "crossing": crossing, "edge": edge, "target": crossing + to_read, "phase": phase})
            cycle += 2
    return kicks, (cycle + 3) * PERIOD


def read_kicks(table, vdd, kicks):
    """Each kick's shift of the edge read, its sensitivity (s/C) and its phase from the node's own crossing in the
    cycles either side."""
    edges = {read: crossing_times(table, read, vdd / 2, "rise") for read in {kick["read"] for kick in kicks}}
    for kick in kicks:
        level = (VREG if NODES[kick["name"]][1] == "vreg" else vdd) / 2
        crossings = crossing_times(table, kick["probe"], level, kick["edge"])
        near = []
        for side in (-1, 1):
            expected = kick["crossing"] + side * PERIOD
            index = noise.nearest_index(crossings, expected)
            if abs(crossings[index] - expected) > PERIOD / 4:
                raise MeasureError(f"{kick['probe']} has no {kick['edge']} crossing near {expected:g} s")
            near.append(crossings[index])
        kick["measured_phase"] = kick["time"] - sum(near) / 2
        kick["shift"] = noise.kick_shift(edges[kick["read"]], kick["target"], PERIOD)
        kick["isf"] = kick["shift"] / kick["charge"]
    return kicks


def floor_shift(table, vdd, read, kicks):
    """rms shift read on the edges that carry no kick, each against the unkicked edges two periods either side: the
    reading's own floor, with what a kick leaves on the next edge."""
    edges = crossing_times(table, read, vdd / 2, "rise")
    kicked = {noise.nearest_index(edges, kick["target"]) for kick in kicks if kick["read"] == read}
    first, last = min(kicked), max(kicked)
    values = []
    for index in range(first + 1, last, 2):
        if index in kicked or index - 2 in kicked or index + 2 in kicked:
            continue
        values.append(edges[index] - (edges[index - 2] + edges[index + 2]) / 2)
    if not values:
        raise MeasureError(f"no unkicked {read} edge between kicks to read the floor on")
    return math.sqrt(sum(value * value for value in values) / len(values))


def node_integrals(kicks, name):
    chosen = [kick for kick in kicks if kick["name"] == name and kick.get("nominal", True)]
    return noise.isf_integrals([kick["measured_phase"] for kick in chosen], [kick["isf"] for kick in chosen])


def spectra(folder, name, blocks, refer):
    """{block: (white, flicker)} of one noise run, referred to its input source where refer is set."""
    table = noise.read_spectra(folder / f"{name}.txt")
    sums = noise.block_spectra(table, blocks)
    if refer:
        factors = noise.referral(table)
        sums = {block: (noise.scaled(white, factors), noise.scaled(flicker, factors))
                for block, (white, flicker) in sums.items()}
    return table["frequency"], sums


# SUM

def edge_density(frequencies, white, flicker, first, second, grid):
    """Timing density (s^2/Hz, one-sided up to half the reference) of one node: white current noise through the
    integral of g squared, flicker through the square of the integral of g."""
    level = noise.white_level(frequencies, white, *WHITE_BAND)
    slow = noise.on_grid(frequencies, flicker, grid)
    return [level * second * PERIOD + first * first * value for value in slow]


def main():
    corner = ngrun.corner_from_environment()
    vdd = corner.vdd
    folder = corner.folder
    cpu, points = 0.0, 0

    # MODEL OF THE LOOP
    params = fit.read_params(pair.PARAMS / f"{corner.name}.spice")
    table = fit.tuning_table(params, "fast")
    model_vctrl = fit.voltage_for_delay(table, PERIOD)
    if model_vctrl is None:
        raise MeasureError("the model's fast line never reaches a delay of one period at 800 MHz")
    kdl = measure.line_gain(model_vctrl - 0.02, fit.interpolate(table, model_vctrl - 0.02),
                            model_vctrl + 0.02, fit.interpolate(table, model_vctrl + 0.02))
    if kdl <= 0:
        raise MeasureError(f"K_DL of {kdl:g} s/V at the model's lock point")
    c_loop, vreg_gain = params["c_loop"], params["vreg_gain_fast"]
    gains = {code: noise.check_gain(fit.loop_gain(kdl, params[f"pfd_current_{code}"], c_loop)) for code in CODES}

    # LOCK POINT
    probes = " ".join(f"v({NODES[name][0]})" for name in NODES if NODES[name][0] not in ("clk8", "obs8"))
    probes += " v(obs8)"
    deck = ngrun.write_deck(folder / "search", "fast line at 800 MHz, vctrl searched for D = T", corner,
                            search_body(vdd, model_vctrl, kdl, probes))
    search = ngrun.run_all([(deck, ["vctrl_sampled", "points", "preload", "static"])])[0]
    cpu += search.cpu_seconds
    points += search.figures["points"]
    vctrl = search.figures["vctrl_sampled"]
    _, delay = spacing.read_run(deck.parent / "sampled.txt", vdd, spacing.SETTLE * PERIOD, 2 * spacing.TOLERANCE)
    found = measure.read_table(deck.parent / "sampled.txt")
    aims = {name: aim(found, vdd, name) for name in NODES}
    print(f"note: lock point vctrl {vctrl:.4f} V, D {delay / PS:.2f} ps, cpu {search.cpu_seconds:.1f} s")

    # KICKS
    jobs, plans = [], []
    wave_probes = "v(clk8) v(obs8) " + " ".join(f"v({NODES[name][0]})" for name in NODES
                                                if NODES[name][0] not in ("clk8", "obs8"))
    for number, names in enumerate(DECKS):
        kicks, stop = plan_kicks(aims, names)
        body = kick_body(vdd, vctrl, search.figures["preload"], kicks, stop, wave_probes)
        deck = ngrun.write_deck(folder / f"kicks{number}", "charge kicks on the fast line at its 800 MHz lock point",
                                corner, body)
        jobs.append((deck, ["points"]))
        plans.append(kicks)
    results = ngrun.run_all(jobs)
    kicks, floors = [], []
    for (deck, _), result, planned in zip(jobs, results, plans):
        cpu += result.cpu_seconds
        points += result.figures["points"]
        print(f"note: {deck.parent.name}, cpu {result.cpu_seconds:.1f} s")
        wave = measure.read_table(deck.parent / "wave.txt")
        kicks += read_kicks(wave, vdd, planned)
        floors += [floor_shift(wave, vdd, read, planned) for read in sorted({kick["read"] for kick in planned})]

    nominal_charge = {name: NODES[name][3] for name in NODES}
    for kick in kicks:
        kick["nominal"] = kick["charge"] == nominal_charge[kick["name"]]
    reference = [kick for kick in kicks if kick["name"] == LINEARITY[0] and kick["nominal"]
                 and kick["phase"] == NODES[LINEARITY[0]][4][LINEARITY[1]]][0]
    others = [kick["isf"] for kick in kicks if kick["name"] == LINEARITY[0] and not kick["nominal"]]
    linearity = noise.linearity_error(reference["isf"], others)
    integrals = {name: node_integrals(kicks, name) for name in NODES}

    # NOISE SOURCES
    line_deck = ngrun.write_deck(folder / "line_noise", "noise of a line stage, its control and the buffers", corner,
                                 line_noise_body(vdd, vctrl))
    supply_deck = ngrun.write_deck(folder / "supply_noise", "noise of the regulator, the pump and the bias", corner,
                                   supply_noise_body(vdd, vctrl, search.figures["static"] + search.figures["preload"],
                                                     params["vmid"]))
    line_result, supply_result = ngrun.run_all([(line_deck, []), (supply_deck, ["up_width", "dn_width"])])
    cpu += line_result.cpu_seconds + supply_result.cpu_seconds
    reset = (supply_result.figures["up_width"] + supply_result.figures["dn_width"]) / 2
    if not 0 < reset < PERIOD / 2:
        raise MeasureError(f"a reset pulse of {reset / PS:.1f} ps")
    duty = reset / PERIOD

    grid = noise.log_grid(*BAND, GRID_PER_DECADE)
    line_folder, supply_folder = line_deck.parent, supply_deck.parent
    stage_blocks = {"stage": ["xstage"]}
    contributions = {}

    # line stages
    rail_of = {aims[name][1]: name for name in ("rail_a", "rail_b")}
    if set(rail_of) != {"rise", "fall"}:
        raise MeasureError("both rails of the kicked stage make the same edge")
    stage_density = [0.0] * len(grid)
    for edge, run in (("rise", "stage_rise"), ("fall", "stage_fall")):
        frequencies, sums = spectra(line_folder, run, stage_blocks, refer=True)
        first, second = integrals[rail_of[edge]]
        density = edge_density(frequencies, *sums["stage"], first, second, grid)
        stage_density = [a + b for a, b in zip(stage_density, density)]

    # line control
    # Referred to vctrl, with half of K_DL taken on pstarve and half on nstarve, as rise and fall are matched.
    control_density = [0.0] * len(grid)
    for run in ("control_p", "control_n"):
        frequencies, sums = spectra(line_folder, run, {"control": ["xcontrol"]}, refer=True)
        white, flicker = sums["control"]
        total = noise.on_grid(frequencies, [w + f for w, f in zip(white, flicker)], grid)
        control_density = [a + (kdl / 2) ** 2 * b for a, b in zip(control_density, total)]

    # buffers
    buffer_density = {}
    for kind in ("clock", "observer"):
        density = [0.0] * len(grid)
        for node in ("mid", "out"):
            frequencies, sums = spectra(line_folder, f"{kind}_{node}", {"buffer": [f"x{kind}_{node}"]}, refer=True)
            first, second = integrals[f"{kind}_{node}"]
            part = edge_density(frequencies, *sums["buffer"], first, second, grid)
            density = [a + b for a, b in zip(density, part)]
        buffer_density[kind] = density

    # regulator and its bias
    frequencies, sums = spectra(supply_folder, "regulator", {"regulator": ["xldo"], "bias": ["xbias_reg"]},
                                refer=False)
    vreg_density = {block: noise.on_grid(frequencies, [vreg_gain ** 2 * (w + f) for w, f in zip(*parts)], grid)
                    for block, parts in sums.items()}

    # pump and its bias at each code
    # The pump drives vctrl only during the reset pulse, so its white noise counts by the pulse's share of the
    # period and its flicker, steady over a cycle, by the square of that share.
    pump_density = {}
    for code in CODES:
        parts = {"pump": [0.0] * len(grid), "bias": [0.0] * len(grid)}
        for run, share in ((f"pump_on_{code}", duty), (f"pump_off_{CODES[-1]}", 1 - duty)):
            frequencies, sums = spectra(supply_folder, run, {"pump": ["xpump"], "bias": ["xbias_pump"]}, refer=True)
            for block, (white, flicker) in sums.items():
                level = noise.white_level(frequencies, white, *WHITE_BAND)
                slow = noise.on_grid(frequencies, flicker, grid)
                change = (kdl / c_loop * PERIOD) ** 2
                parts[block] = [a + change * (share * level + share ** 2 * value) for a, value in zip(parts[block],
                                                                                                        slow)]
        pump_density[code] = parts

    # LOOP AND SUM
    results_by_code = {}
    for code, gain in gains.items():
        line_hp = [noise.line_transfer(f, gain, PERIOD) for f in grid]
        ahead = [noise.common_transfer(f, gain, PERIOD) for f in grid]
        control_lp = [noise.control_transfer(f, gain, PERIOD) for f in grid]
        detector = [noise.detector_transfer(f, gain, PERIOD) for f in grid]
        sources = {
            "line_stages": [s * (STAGES_IN_LOOP * h + STAGES_AHEAD * c) for s, h, c in zip(stage_density, line_hp,
                                                                                           ahead)],
            "line_control": [s * h for s, h in zip(control_density, line_hp)],
            "regulator": [s * h for s, h in zip(vreg_density["regulator"], line_hp)],
            "pump": [s * h for s, h in zip(pump_density[code]["pump"], control_lp)],
            "bias": [a * h + b * l for a, b, h, l in zip(vreg_density["bias"], pump_density[code]["bias"], line_hp,
                                                          control_lp)],
            "buffer": [c + OBSERVERS * o * d for c, o, d in zip(buffer_density["clock"], buffer_density["observer"],
                                                              detector)],
        }
        variances = {name: noise.integrate(grid, density, *BAND) for name, density in sources.items()}
        results_by_code[code] = (sum(variances.values()), variances, sources)

    worst = noise.worst({code: result[0] for code, result in results_by_code.items()})
    total, variances, sources = results_by_code[worst]

    # PHASE NOISE TABLE
    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in sources] + ["total_dbc_hz"])
        for index, frequency in enumerate(grid):
            row = [noise.phase_noise_dbc(density[index], FREQUENCY) for density in sources.values()]
            row.append(noise.phase_noise_dbc(sum(density[index] for density in sources.values()), FREQUENCY))
            writer.writerow([f"{frequency:.6g}"] + [f"{value:.3f}" for value in row])

    # FIGURES
    print("note: an estimate from .noise at the switching bias points and charge-kick sensitivities of the "
          "extracted line, with the loop of the fitted model; ngspice has no periodic noise analysis")
    groups = {"line": variances["line_stages"] + variances["line_control"], "pump": variances["pump"],
              "regulator": variances["regulator"], "buffer": variances["buffer"], "bias": variances["bias"]}
    ngrun.report("rj_ps", noise.rms(total) / PS)
    for name, variance in groups.items():
        ngrun.report(f"rj_{name}_ps", noise.rms(variance) / PS)
        ngrun.report(f"rj_{name}_pct", 100 * variance / total)
    ngrun.report("rj_line_stage_ps", noise.rms(variances["line_stages"]) / PS)
    ngrun.report("rj_line_control_ps", noise.rms(variances["line_control"]) / PS)
    ngrun.report("worst_code", worst)
    ngrun.report("loop_gain", gains[worst])
    for code in CODES:
        ngrun.report(f"rj_code{code}_ps", noise.rms(results_by_code[code][0]) / PS)
    ngrun.report("kdl_ps_per_v", kdl / PS)
    ngrun.report("vctrl", vctrl)
    ngrun.report("delay_ps", delay / PS)
    ngrun.report("reset_pulse_ps", reset / PS)
    for name in NODES:
        first, second = integrals[name]
        peak = max((kick for kick in kicks if kick["name"] == name and kick["nominal"]), key=lambda k: abs(k["isf"]))
        ngrun.report(f"isf_{name}_peak_ps_per_fc", peak["isf"] * FC / PS)
        ngrun.report(f"isf_{name}_area_ps_per_ua", first * 1e-6 / PS)
        ends = sorted((kick for kick in kicks if kick["name"] == name and kick["nominal"]),
                      key=lambda k: k["measured_phase"])
        ngrun.report(f"isf_{name}_end_pct", 100 * max(abs(ends[0]["isf"]), abs(ends[-1]["isf"])) / abs(peak["isf"]))
    ngrun.report("isf_linearity_pct", 100 * linearity)
    ngrun.report("kick_floor_ps", max(floors) / PS)
    ngrun.report("kicks", len(kicks))
    ngrun.report("cpu_s", cpu)
    ngrun.report("points", points, digits=8)

    # The spectra hold every device's own columns, tens of megabytes a corner; the sums above are what is kept.
    for spectrum in list(line_folder.glob("*.txt")) + list(supply_folder.glob("*.txt")):
        spectrum.unlink()

    with open(folder / "kicks.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "probe", "charge_fc", "phase_ps", "shift_ps", "isf_ps_per_fc"])
        for kick in kicks:
            writer.writerow([kick["name"], kick["probe"], f"{kick['charge'] / FC:.3g}",
                             f"{kick['measured_phase'] / PS:.2f}", f"{kick['shift'] / PS:.4f}",
                             f"{kick['isf'] * FC / PS:.4f}"])


def plot(tables, output):
    """Phase noise by source from the first phase_noise.csv, with the totals of the others dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4.5))
    for number, path in enumerate(tables):
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise MeasureError(f"{path} holds no rows")
        offsets = [float(row["offset_hz"]) for row in rows]
        corner = Path(path).parent.name
        columns = [name for name in rows[0] if name.endswith("_dbc_hz")]
        if number == 0:
            for name in columns:
                axes.semilogx(offsets, [float(row[name]) for row in rows],
                              label=f"{name[:-len('_dbc_hz')].replace('_', ' ')} ({corner})",
                              linewidth=2 if name.startswith("total") else 1)
        else:
            axes.semilogx(offsets, [float(row["total_dbc_hz"]) for row in rows], "--", label=f"total ({corner})")
    axes.set_xlim(*BAND)
    axes.set_ylim(bottom=-200)
    axes.set_xlabel("offset from 800 MHz (Hz)")
    axes.set_ylabel("phase noise added at CLK8 (dBc/Hz)")
    axes.set_title("Phase noise added at CLK8 at 800 MHz, an estimate (extracted line, model loop)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--plot"]:
            if len(sys.argv) < 4:
                raise MeasureError("usage: jitter.py --plot PHASE_NOISE.CSV [MORE.CSV ...] OUTPUT.PNG")
            plot(sys.argv[2:-1], sys.argv[-1])
            sys.exit(0)
        main()
    except (RunError, MeasureError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
