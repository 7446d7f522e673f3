#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import ngrun  # noqa: E402
from measure import MeasureError  # noqa: E402
from ngrun import RunError  # noqa: E402

PS = 1e-12
STEP = 0.02
EDGE = 6

# The reference that each line is timed with, and the one that must still pass at vctrl = 0 V.
LINES = {"fast": {"sel_fast": 1, "frequency": 800e6}, "slow": {"sel_fast": 0, "frequency": 600e6}}
STARVED_CLOCK = {"frequency": 800e6, "duty": 0.45}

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


def thresholds_body(vdd):
    """Trip points where the logic acts: cmp_hi rising on an upward ramp, cmp_lo rising on a downward one."""
    return f"""
{SUPPLY_AND_REFERENCES.format(vdd=vdd)}
vvctrl vctrl 0 pwl(0 0.6 2u 0.6 42u 1.4 44u 1.4 84u 0.6)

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
let v_hi_release = -1
let v_lo_release = -1
meas tran v_hi_trip find v(vctrl) when v(cmp_hi)={vdd / 2} rise=1
meas tran v_lo_release find v(vctrl) when v(cmp_lo)={vdd / 2} fall=1
meas tran v_hi_release find v(vctrl) when v(cmp_hi)={vdd / 2} fall=1
meas tran v_lo_trip find v(vctrl) when v(cmp_lo)={vdd / 2} rise=1
echo "v_hi = $&v_hi_trip"
echo "v_lo = $&v_lo_trip"
echo "v_hi_release = $&v_hi_release"
echo "v_lo_release = $&v_lo_release"
.endc
"""


def line_body(vdd, line, voltages):
    period = 1 / line["frequency"]
    starved_period = 1 / STARVED_CLOCK["frequency"]
    starved_high = STARVED_CLOCK["duty"] * starved_period - 40e-12
    loads = "\n".join(f"cload{n} clk{n} 0 20f\ncobs{n} obs{n} 0 15f" for n in range(9))
    points = []
    for tag, voltage in voltages.items():
        chain = "\n".join(
            f"let tap{n}_{tag} = -1\n"
            f"meas tran tap{n}_{tag} when v(clk{n})={vdd / 2} rise=1 td=$&tap{n - 1}_{tag}\n"
            f"let stage{n}_{tag}_ps = (tap{n}_{tag} - tap{n - 1}_{tag}) * 1e12\n"
            f'echo "stage{n}_{tag}_ps = $&stage{n}_{tag}_ps"'
            for n in range(1, 9))
        points.append(f"""alter vvctrl dc = {voltage:.5f}
tran 1p {(EDGE + 4) * period + 4e-9:.6g} 0 {period / 50:.6g}
let tap0_{tag} = -1
meas tran tap0_{tag} when v(clk0)={vdd / 2} rise={EDGE}
{chain}
meas tran ireg_{tag} avg i(vvreg_sense) from={(EDGE - 2) * period:.6g} to={EDGE * period:.6g}
let ireg_{tag}_ua = ireg_{tag} * 1e6
echo "ireg_{tag}_ua = $&ireg_{tag}_ua"
""")
    return f"""
{SUPPLY_AND_REFERENCES.format(vdd=vdd)}
vvctrl vctrl 0 1.0
vsel sel_src 0 {vdd if line["sel_fast"] else 0}
rsel sel_src sel_fast 1k
vref_in ref_src 0 pulse(0 {vdd} 0 40p 40p {period / 2 - 40e-12:.6g} {period:.6g})
rref ref_src ref_in 50
xinbuf vdd 0 ref_in ref refb inbuf
vvreg_sense vreg vreg_line 0
xline vreg_line 0 ref refb sel_fast vctrl nbias t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_pair
xbuf vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 clk0 clk1 clk2 clk3 clk4 clk5 clk6 clk7 clk8
+ obs0 obs1 obs2 obs3 obs4 obs5 obs6 obs7 obs8 phase_buf
{loads}

.control
option method=trap
{"".join(points)}
alter vvctrl dc = 0
alter @vref_in[pulse] = [ 0 {vdd} 0 40p 40p {starved_high:.6g} {starved_period:.6g} ]
tran 1p {24 * starved_period:.6g} 0 {starved_period / 50:.6g}
let starved_edges_last = -1
meas tran starved_edges_last when v(clk8)={vdd / 2} rise=16
let starved_at_ns = starved_edges_last * 1e9
echo "starved_clk8_16th_rise_ns = $&starved_at_ns"
.endc
"""


def valid_stages(stages, period):
    """True when every tap followed the one before within half a period, so the taps belong to one edge.

    The delay is summed tap by tap because a stage is far shorter than a period, while pairing CLK0 and CLK8
    edges by their count goes a whole period wrong when the line swallows its first edge.
    """
    return len(stages) == 8 and all(0 < stage < period / 2 for stage in stages)


def main():
    corner = ngrun.corner_from_environment()
    vdd = corner.vdd

    deck = ngrun.write_deck(corner.folder / "thresholds", "comparator thresholds", corner, thresholds_body(vdd))
    levels = ngrun.run_all([(deck, ["v_hi", "v_lo", "vmid", "vreg", "vref"])])[0].figures
    v_lo, v_hi, v_mid = levels["v_lo"], levels["v_hi"], levels["vmid"]
    if not 0.3 < v_lo < v_mid < v_hi < vdd:
        raise MeasureError(f"comparator thresholds out of order: {v_lo:.3f} {v_mid:.3f} {v_hi:.3f}")

    voltages = {"lo": v_lo, "lo_m": v_lo - STEP, "lo_p": v_lo + STEP, "mid": v_mid,
                "hi": v_hi, "hi_m": v_hi - STEP, "hi_p": v_hi + STEP, "zero": 0.0}
    jobs = []
    for name, line in LINES.items():
        deck = ngrun.write_deck(corner.folder / name, f"line {name}", corner, line_body(vdd, line, voltages))
        needed = ([f"stage{n}_{tag}_ps" for tag in voltages for n in range(1, 9)]
                  + ["starved_clk8_16th_rise_ns", "ireg_mid_ua"])
        jobs.append((deck, needed))
    measures = [f"tap{n}_{tag}" for n in range(9) for tag in voltages]
    results = ngrun.run_all(jobs, may_fail=["starved_edges_last"] + measures)

    delays, cpu = {}, sum(result.cpu_seconds for result in results)
    for (name, line), result in zip(LINES.items(), results):
        figures = result.figures
        period = 1 / line["frequency"]
        delay = {}
        for tag in voltages:
            stages = [figures[f"stage{n}_{tag}_ps"] * PS for n in range(1, 9)]
            if valid_stages(stages, period):
                delay[tag] = sum(stages)
        delays[name] = delay
        ngrun.report(f"{name}_points_without_clock", len(voltages) - len(delay))
        if {"lo", "hi"} <= delay.keys():
            ngrun.report(f"{name}_tuning_ratio", delay["lo"] / delay["hi"])
        for tag in ("lo", "mid", "hi"):
            if tag in delay:
                ngrun.report(f"{name}_d_v{tag}_ps", delay[tag] / PS)
                ngrun.report(f"{name}_stage_v{tag}_ps", delay[tag] / 8 / PS)
        gains = {}
        for tag, centre in (("lo", v_lo), ("hi", v_hi)):
            if {f"{tag}_m", f"{tag}_p"} <= delay.keys():
                gains[tag] = measure.line_gain(centre - STEP, delay[f"{tag}_m"], centre + STEP, delay[f"{tag}_p"])
                ngrun.report(f"{name}_kdl_v{tag}_ps_per_v", gains[tag] / PS)
        if len(gains) == 2:
            ngrun.report(f"{name}_kdl_ratio", gains["lo"] / gains["hi"])
        fit = None
        if {"lo", "mid", "hi"} <= delay.keys():
            try:
                fit = measure.hyperbolic_fit([(v_lo, delay["lo"]), (v_mid, delay["mid"]), (v_hi, delay["hi"])])
            except MeasureError as error:
                print(f"note: {name} line, no starved share: {error}")
        ngrun.report(f"{name}_starved_share_fitted", int(fit is not None))
        if fit is not None:
            ngrun.report(f"{name}_starved_share_vlo", measure.starved_share(fit, v_lo))
            ngrun.report(f"{name}_starved_share_vhi", measure.starved_share(fit, v_hi))
        ngrun.report(f"{name}_clock_reaches_clk8_at_0v_50pct", int("zero" in delay))
        if "zero" in delay:
            ngrun.report(f"{name}_d_zero_ps", delay["zero"] / PS)
        ngrun.report(f"{name}_vreg_current_vmid_ua", figures["ireg_mid_ua"])
        starved_rise = figures["starved_clk8_16th_rise_ns"] * 1e-9
        ngrun.report(f"{name}_clock_reaches_clk8_at_0v", int(starved_rise > 0))

    ngrun.report("v_lo", v_lo)
    ngrun.report("v_hi", v_hi)
    ngrun.report("vmid", v_mid)
    ngrun.report("vreg", levels["vreg"])
    # A range end where the line lost the clock has no figure, and its row reads as not measured.
    if "lo" in delays["slow"]:
        ngrun.report("slow_fmin_mhz", 1 / delays["slow"]["lo"] / 1e6)
    if "hi" in delays["fast"]:
        ngrun.report("fast_fmax_mhz", 1 / delays["fast"]["hi"] / 1e6)
    if "lo" in delays["fast"] and "hi" in delays["slow"]:
        ngrun.report("overlap_pct", 100 * (delays["fast"]["lo"] / delays["slow"]["hi"] - 1))
    ngrun.report("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"lines: {error}", file=sys.stderr)
        sys.exit(1)
