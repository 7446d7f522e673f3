#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import core  # noqa: E402
import fit  # noqa: E402
import lines  # noqa: E402
import measure  # noqa: E402
import ngrun  # noqa: E402
import pair  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import RunError  # noqa: E402

PS = 1e-12
TAPS = 9
PERIOD = 1.25e-9
CLOCKS = [f"clk{tap}" for tap in range(TAPS)]
# Three periods settle the spacing to within about 0.5 ps on the regulator; two edges are read after them.
SETTLE = 3
LAUNCHES = 2
# A delay within 1 ps of T moves each spacing by about 0.1 ps. A sample whose mismatch moves the delay by 170 ps
# takes four rounds.
TOLERANCE = 1.0 * PS
ROUNDS = 8
# Both ends of the search stay where the control still steers the fast line.
VCTRL_RANGE = (0.3, 1.6)
FALLBACK_GAIN = 500e-12
# The fast line switching at 800 MHz draws about 0.78 mA from vreg above its idle 0.17 mA. The first round starts
# on this guess, and later rounds on the current of the round before.
FIRST_LOAD = 0.78e-3
# Without mismatch the spacings are read wherever the delay first comes within 2 % of T, and scaled to T.
NOMINAL_SHIFT = 0.02 * PERIOD


def line_on_regulator(vdd, vctrl, preload):
    """Supply, bias and regulator with a preload released at 10 ps, the fast line at vctrl, taps loaded as in dll_core."""
    loads = "\n".join(f"cw_t{tap} t{tap} 0 {pair.TAP_WIRE}\ncload{tap} clk{tap} 0 20f\n"
                      f"cobs{tap} obs{tap} 0 {core.PILOT_OBSERVER_LOAD}" for tap in range(TAPS))
    return f"""
vvdd vdd 0 {vdd}
von on_src 0 {vdd}
ron on_src on 1k
xbias vdd 0 on vref nbias pbias bias
xldo vdd 0 on vref nbias vreg ldo
ipreload vreg 0 pwl(0 {preload:.6g} 10p 0)
vvctrl vctrl 0 {vctrl:.5f}
{lines.LINE_AND_LOADS.format(vdd=vdd, select=vdd)}
{loads}
"""


def deck_body(vdd, vctrl, gain, sampled):
    """The fast line on its regulator at 800 MHz, vctrl from the bench, taps loaded as in dll_core.

    Each search round starts from an operating point that carries the line's current measured in the round before,
    so the regulator starts near its switching state. A sampled run then searches again with the mismatch switched
    off, from the same start, which the first round may already end.
    """
    stop = (SETTLE + LAUNCHES + 1.5) * PERIOD
    settle = SETTLE * PERIOD
    run = f"""alter @vvctrl[dc] = $&control
  alter @ipreload[pwl] = [ 0 $&preload 10p 0 ]
  tran 1p {stop:.6g} 0 {PERIOD / 50:.6g}
  let static = i(vvreg_sense)[0]
  meas tran line_current avg i(vvreg_sense) from={settle:.6g} to={stop:.6g}
  let preload = line_current - static
  if preload lt 0
    let preload = 0
  end
  {pair.chain_text(CLOCKS, vdd / 2, "rise", f"{settle:.6g}", LAUNCHES)}"""
    # The first round runs on a guessed regulator load, so the second moves by the line gain as well, not by a
    # secant through the first.
    search = pair.search_text("control", f"{vctrl:.5f}", f"control + miss / {gain:.6g}", run, f"delay - {PERIOD:.6g}",
                              ROUNDS, TOLERANCE, *VCTRL_RANGE, secant_from=2)
    nominal_search = pair.search_text("control", f"{vctrl:.5f}", f"control + miss / {gain:.6g}", run,
                                      f"delay - {PERIOD:.6g}", ROUNDS, NOMINAL_SHIFT / 2, *VCTRL_RANGE,
                                      decisive_from=0)
    kept = pair.SEARCH_VECTORS + ("control", "preload", "static", "vctrl_sampled", "vctrl_nominal")
    probes = " ".join(f"v({clock})" for clock in CLOCKS)
    nominal = ""
    if sampled:
        nominal = f"""
* SAME DECK WITHOUT MISMATCH
alterparam MC_MM_SWITCH = 0
reset
{nominal_search}
let vctrl_nominal = used
print vctrl_nominal
wrdata nominal.txt {probes}"""
    return f"""{line_on_regulator(vdd, vctrl, FIRST_LOAD)}
.control
set numdgt=12
option method=trap
{pair.declare(kept)}
let preload = {FIRST_LOAD:.4g}
{search}
let vctrl_sampled = used
print vctrl_sampled
set wr_singlescale
set wr_vecnames
wrdata sampled.txt {probes}
{nominal}
print points
.endc
"""


# MEASUREMENT

def pair_errors(chains, period):
    """Spacing error of each adjacent pair of taps against period/8, from chains of tap times (CLK0 first).

    Each pair's spacing is its mean over the chains, scaled by period over the mean chain delay, so the errors are
    those of a line whose delay equals the period, and they sum to zero.
    """
    if not chains:
        raise MeasureError("no complete edge through the taps")
    count = len(chains[0]) - 1
    if count < 1 or any(len(chain) != count + 1 for chain in chains):
        raise MeasureError("chains of unequal or too short length")
    sums = [0.0] * count
    for chain in chains:
        for index, stage in enumerate(measure.stage_delays(chain)):
            if stage <= 0:
                raise MeasureError("a tap edge at or before the one it follows")
            sums[index] += stage
    scale = period / sum(sums) * len(chains)
    return [total / len(chains) * scale - period / count for total in sums]


def spacing_summary(errors, nominal=None):
    """Largest |error| and its pair, with the systematic part (the largest |error| without mismatch) and the random
    part (the largest change that the mismatch makes to any pair). Without a nominal run the whole error is
    systematic."""
    if not errors:
        raise MeasureError("no spacing errors")
    if nominal is None:
        nominal = errors
    if len(nominal) != len(errors):
        raise MeasureError(f"{len(errors)} pairs against {len(nominal)} without mismatch")
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {
        "error": abs(errors[worst]),
        "worst_pair": worst,
        "worst_signed": errors[worst],
        "systematic": measure.worst_abs(nominal),
        "random": max(abs(a - b) for a, b in zip(errors, nominal)),
    }


def read_run(path, vdd, start, agreement):
    """Spacing errors of the taps, and the CLK8 - CLK0 delay, over the launches of one written run. The delay must
    lie within agreement of the period."""
    table = measure.read_table(path)
    time = measure.column(table, "time")
    edges = [measure.crossings(time, measure.column(table, f"v({clock})"), vdd / 2, "rise") for clock in CLOCKS]
    chains = measure.edge_chains(edges, start, PERIOD)[:LAUNCHES]
    if len(chains) < LAUNCHES:
        raise MeasureError(f"{path}: {len(chains)} complete edges through the taps, {LAUNCHES} needed")
    delay = sum(chain[-1] - chain[0] for chain in chains) / len(chains)
    return pair_errors(chains, PERIOD), pair.matched_delay(delay, PERIOD, agreement)


def start_point(corner_name, folder=pair.PARAMS):
    """vctrl for D = T and K_DL there from the model's tuning curve of the fast line, or a mid-range guess.

    The curve is flat near 0 V, so only its falling part above the last flat or rising step is used.
    """
    try:
        params = fit.read_params(Path(folder) / f"{corner_name}.spice")
    except MeasureError:
        return 1.1, FALLBACK_GAIN
    curve = fit.tuning_table(params, "fast")
    first = len(curve) - 1
    while first > 0 and curve[first - 1][1] > curve[first][1]:
        first -= 1
    falling = curve[first:]
    if len(falling) < 2 or not falling[-1][1] < PERIOD < falling[0][1]:
        return 1.1, FALLBACK_GAIN
    voltage = measure.control_for_delay(falling, PERIOD)
    below, above = voltage - 0.02, voltage + 0.02
    gain = measure.line_gain(below, fit.interpolate(falling, below), above, fit.interpolate(falling, above))
    return voltage, gain if gain > 0 else FALLBACK_GAIN


def main():
    corner = ngrun.corner_from_environment()
    vdd = corner.vdd
    sampled = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    vctrl, gain = start_point(corner.name)
    needed = ["vctrl_sampled", "points"] + (["vctrl_nominal"] if sampled else [])
    deck = ngrun.write_deck(corner.folder / "spacing", "phase spacing at 800 MHz, vctrl searched for D = T", corner,
                            deck_body(vdd, vctrl, gain, sampled))
    result = ngrun.run_all([(deck, needed)])[0]

    start = SETTLE * PERIOD
    errors, delay = read_run(deck.parent / "sampled.txt", vdd, start, 2 * TOLERANCE)
    nominal = None
    if sampled:
        nominal, nominal_delay = read_run(deck.parent / "nominal.txt", vdd, start, NOMINAL_SHIFT)
    summary = spacing_summary(errors, nominal)

    ngrun.report("error_ps", summary["error"] / PS)
    ngrun.report("worst_pair", summary["worst_pair"])
    ngrun.report("worst_pair_error_ps", summary["worst_signed"] / PS)
    ngrun.report("systematic_ps", summary["systematic"] / PS)
    ngrun.report("random_ps", summary["random"] / PS)
    for index, error in enumerate(errors):
        ngrun.report(f"pair{index}_error_ps", error / PS)
    ngrun.report("delay_ps", delay / PS)
    ngrun.report("vctrl", result.figures["vctrl_sampled"])
    if sampled:
        ngrun.report("vctrl_nominal", result.figures["vctrl_nominal"])
        ngrun.report("nominal_delay_ps", nominal_delay / PS)
    ngrun.report("points", result.figures["points"])
    ngrun.report("cpu_s", result.cpu_seconds)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        sys.exit(1)
