import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import fit  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
TABLE = [(0.0, 2.0 * NS), (0.5, 1.6 * NS), (1.0, 1.2 * NS), (1.5, 1.0 * NS)]


# TABLES

def test_interpolation_is_linear_and_held_beyond_the_ends():
    assert fit.interpolate(TABLE, 0.75) == pytest.approx(1.4 * NS)
    assert fit.interpolate(TABLE, -1.0) == pytest.approx(2.0 * NS)
    assert fit.interpolate(TABLE, 2.0) == pytest.approx(1.0 * NS)


def test_voltage_for_a_delay_inverts_the_table():
    assert fit.voltage_for_delay(TABLE, 1.4 * NS) == pytest.approx(0.75)
    assert fit.voltage_for_delay(TABLE, 3.0 * NS) is None


def test_line_gain_is_positive_for_a_line_that_speeds_up():
    assert fit.slope(TABLE, 0.75) == pytest.approx(800 * PS)
    assert fit.slope(TABLE, 1.2) == pytest.approx(400 * PS)


@pytest.mark.parametrize("table", [TABLE[:2], [(0.5, 1 * NS), (0.4, 0.9 * NS), (1.0, 0.8 * NS)],
                                   [(0.0, 1 * NS), (0.5, 0.0), (1.0, 0.5 * NS)]])
def test_a_garbled_tuning_table_fails(table):
    with pytest.raises(MeasureError):
        fit.check_table(table, "fast")


# EDGES AND DELAYS

def test_paired_delays_follow_a_delay_longer_than_the_period():
    launches = [index * 1.25 * NS for index in range(8)]
    arrivals = [launch + 1.4 * NS for launch in launches]
    found = fit.paired_delays(launches, arrivals, 0.0, 20 * NS, 1.3 * NS)
    assert [round(delay / PS) for _, delay in found] == [1400] * 8


def test_a_lost_clk8_edge_is_left_out():
    launches = [index * 1.25 * NS for index in range(6)]
    arrivals = [launch + 1.1 * NS for index, launch in enumerate(launches) if index != 3]
    found = fit.paired_delays(launches, arrivals, 0.0, 20 * NS, 1.1 * NS)
    assert [launch for launch, _ in found] == [launch for index, launch in enumerate(launches) if index != 3]


def test_pairing_starts_afresh_after_a_line_that_lost_its_edges():
    launches = [index * 1.25 * NS for index in range(10)]
    arrivals = [launch + (1.4 if index < 3 else 2.0) * NS for index, launch in enumerate(launches)
                if not 3 <= index < 6]
    found = fit.paired_delays(launches, arrivals, 0.0, 30 * NS, lambda launch: (1.4 if launch < 3 * NS else 2.0) * NS)
    assert [(round(launch / PS), round(delay / PS)) for launch, delay in found] == (
        [(index * 1250, 1400) for index in range(3)] + [(index * 1250, 2000) for index in range(6, 10)])


def chirp(delay, loss_ratio):
    """Cycles of a chirp from D/T 0.9 to 1.6, with CLK8 edges only while D/T stays under loss_ratio."""
    cycles, moment = [], 0.0
    for index in range(15):
        ratio = 0.9 if index < 3 else 0.9 + 0.7 * (index - 3) / 11
        period = delay / ratio
        cycles.append((moment, period, "rest" if index < 3 else "chirp"))
        moment += period
    clk8 = [launch + delay for launch, period, _ in cycles if delay / period < loss_ratio]
    return cycles, clk8


def test_edge_loss_is_the_last_carried_ratio():
    cycles, clk8 = chirp(1.75 * NS, 1.3)
    ratio, lost = fit.chirp_edge_loss(clk8, cycles, 1.75 * NS)
    assert lost
    assert 1.23 < ratio < 1.3


def test_a_line_that_carries_the_whole_chirp_gives_a_lower_bound():
    cycles, clk8 = chirp(1.75 * NS, 9.0)
    ratio, lost = fit.chirp_edge_loss(clk8, cycles, 1.75 * NS)
    assert not lost
    assert ratio == pytest.approx(1.6)


def test_a_line_dead_before_the_chirp_fails():
    cycles, _ = chirp(1.75 * NS, 0.5)
    with pytest.raises(MeasureError):
        fit.chirp_edge_loss([100 * NS], cycles, 1.75 * NS)


def test_launch_latency_is_the_median_delay_to_clk0():
    references = [0.0, 1.25 * NS, 2.5 * NS]
    clk0 = [0.86 * NS, 2.10 * NS, 3.37 * NS]
    assert fit.launch_latency(references, clk0, 1.25 * NS) == pytest.approx(0.86 * NS)


# LAG AND SETTLING

def exponential(settled, start, tau, spacing=1.3 * NS, count=8):
    return [(index * spacing, settled + (start - settled) * math.exp(-index * spacing / tau))
            for index in range(count)]


@pytest.mark.parametrize("tau", [1 * NS, 4 * NS])
def test_lag_constant_recovers_the_time_constant(tau):
    assert fit.lag_constant(exponential(1.3 * NS, 1.1 * NS, tau)) == pytest.approx(tau, rel=0.03)


def test_lag_constant_needs_four_edges():
    with pytest.raises(MeasureError):
        fit.lag_constant(exponential(1.3 * NS, 1.1 * NS, 2 * NS, count=3))


def test_settled_delay_extrapolates_with_a_known_lag():
    points = exponential(1.3 * NS, 1.1 * NS, 4 * NS, count=3)
    assert fit.settled_delay(points, 4 * NS) == pytest.approx(1.3 * NS, rel=1e-6)


def test_ramp_lag_from_two_branches_shifted_either_way():
    shift, rate = 0.12, 0.03e9
    down = [(v - shift, 2 * NS - NS * v) for v in (0.6, 0.8, 1.0, 1.2, 1.4)]
    up = [(v + shift, 2 * NS - NS * v) for v in (0.6, 0.8, 1.0, 1.2, 1.4)]
    assert fit.ramp_lag(sorted(down), sorted(up), 1.0, rate) == pytest.approx(shift / rate)
    with pytest.raises(MeasureError):
        fit.ramp_lag(sorted(up), sorted(down), 1.0, rate)


# WAVEFORM FIGURES

def test_first_order_time_of_a_reset():
    time = [index * 0.1 * NS for index in range(400)]
    value = [1.0 * (1 - math.exp(-moment / (8 * NS))) for moment in time]
    assert fit.first_order_time(time, value, 1.0) == pytest.approx(8 * NS, rel=0.02)


def test_a_dip_is_positive_when_vreg_falls_and_negative_when_it_rises():
    time = [index * 10 * NS for index in range(300)]
    falling = [1.5 if moment < 1e-6 else 1.5 - 0.04 * math.exp(-(moment - 1e-6) / 200e-9) for moment in time]
    rising = [1.5 if moment < 1e-6 else 1.5 + 0.02 * math.exp(-(moment - 1e-6) / 200e-9) for moment in time]
    dip, recovery = fit.dip_and_recovery(time, falling, 1e-6)
    assert dip == pytest.approx(0.04, rel=0.01)
    assert recovery == pytest.approx(200e-9, abs=20e-9)
    assert fit.dip_and_recovery(time, rising, 1e-6)[0] == pytest.approx(-0.02, rel=0.01)


@pytest.mark.parametrize("steps", [[(0.01, 100e-9), (-0.03, 50e-9)], [(-0.03, 50e-9), (0.01, 100e-9)]])
def test_the_largest_dip_is_kept_with_its_sign_in_either_order(steps):
    assert fit.largest_dip(steps) == (-0.03, 100e-9)


def test_window_edge_lies_between_the_last_inside_and_the_first_outside():
    assert fit.window_edge([20 * PS, 25 * PS, 30 * PS], [35 * PS, 40 * PS]) == pytest.approx(32.5 * PS)
    with pytest.raises(MeasureError):
        fit.window_edge([20 * PS, 25 * PS], [])


def test_zero_crossing_of_the_pfd_charge():
    assert fit.zero_crossing(-20 * PS, -1.0e-15, 20 * PS, 3.0e-15) == pytest.approx(-10 * PS)


LAW = [(60 * PS, 6.0e-15), (30 * PS, 3.0e-15), (12 * PS, 1.2e-15), (4 * PS, -0.4e-15), (-4 * PS, -2.0e-15),
       (-30 * PS, -6.0e-15)]


def test_charge_law_gives_the_zero_and_the_slope_through_it():
    law, offset, current = fit.charge_law(LAW)
    assert [error for error, _ in law] == sorted(error for error, _ in LAW)
    assert offset == pytest.approx(6 * PS)
    assert current == pytest.approx(200e-6)


@pytest.mark.parametrize("levels", [LAW[:3], [(error, -charge) for error, charge in LAW], LAW + [(4 * PS, 0.0)]])
def test_a_charge_law_without_a_clean_zero_fails(levels):
    with pytest.raises(MeasureError):
        fit.charge_law(levels)


def test_a_law_that_crosses_zero_three_times_settles_at_the_rising_crossing_nearest_zero():
    law = [(-40 * PS, -4e-15), (-12 * PS, 1e-15), (-4 * PS, 2e-15), (4 * PS, -1e-15), (12 * PS, 1e-15), (40 * PS, 4e-15)]
    _, offset, current = fit.charge_law(law)
    assert offset == pytest.approx(8 * PS)
    assert current == pytest.approx(250e-6)


def cascade_edges(short, long, before=1.25 * NS, change=100 * PS, step_at=10 * NS, period=1.25 * NS):
    edges = []
    for index in range(30):
        launch = index * period
        delay = before
        for _ in range(3):
            delay = before + change * fit.cascade_step(launch + delay / 2 - step_at, short, long)
        edges.append((launch, delay))
    return edges, step_at, before


def step_drive(step_at, rise=1e-12):
    return [(0.0, 0.0), (step_at, 0.0), (step_at + rise, 1.0), (40 * NS, 1.0)]


def test_cascade_lag_recovers_both_lags_the_step_and_the_reading_point():
    edges, step_at, before = cascade_edges(0.5 * NS, 4 * NS)
    short, long, after, fraction = fit.cascade_lag(edges, step_drive(step_at), before)
    assert fraction == 0.5
    assert short == pytest.approx(0.5 * NS, rel=0.25)
    assert long == pytest.approx(4 * NS, rel=0.12)
    assert after == pytest.approx(1.35 * NS, rel=2e-3)


def test_a_single_lag_is_followed_within_two_picoseconds():
    # The short lag and the reading point trade against each other here, so the fit is judged on the edges.
    edges, step_at, before = cascade_edges(0.02 * NS, 1.2 * NS)
    short, long, after, fraction = fit.cascade_lag(edges, step_drive(step_at), before)
    levels = fit.sampled(step_drive(step_at), 0.0, 40 * NS)
    found = fit.cascade_drive(levels, 0.0, [launch + fraction * delay for launch, delay in edges], short, long)
    assert max(abs(before + (after - before) * value - delay) for value, (_, delay) in zip(found, edges)) < 2 * PS
    assert after == pytest.approx(1.35 * NS, rel=2e-3)


def test_a_slow_drive_is_not_mistaken_for_a_lag():
    drive = step_drive(10 * NS, rise=1 * NS)
    edges = []
    for index in range(30):
        launch = index * 1.25 * NS
        response = fit.cascade_drive(fit.sampled(drive, 0.0, 40 * NS), 0.0, [launch + 0.625 * NS], 0.3 * NS, 2 * NS)
        edges.append((launch, 1.25 * NS + 100 * PS * response[0]))
    found_short, found_long, _, _ = fit.cascade_lag(edges, drive, 1.25 * NS)
    assert found_short == pytest.approx(0.3 * NS, rel=0.4)
    assert found_long == pytest.approx(2 * NS, rel=0.12)


def test_the_cascade_step_response_is_slow_to_start():
    assert fit.cascade_step(-1 * NS, 0.5 * NS, 4 * NS) == 0
    assert fit.cascade_step(0.5 * NS, 0.5 * NS, 4 * NS) < 1 - math.exp(-0.5 / 4.5)
    assert fit.cascade_step(40 * NS, 0.5 * NS, 4 * NS) == pytest.approx(1, abs=1e-4)
    assert fit.cascade_step(2 * NS, 1 * NS, 1 * NS) == pytest.approx(1 - 3 * math.exp(-2))


def test_a_cascade_fit_without_a_step_fails():
    edges, step_at, before = cascade_edges(0.5 * NS, 4 * NS)
    with pytest.raises(MeasureError):
        fit.cascade_lag([(launch, before) for launch, _ in edges], step_drive(step_at), before)
    with pytest.raises(MeasureError):
        fit.cascade_lag(edges[:9], step_drive(step_at), before)
    with pytest.raises(MeasureError):
        fit.cascade_lag(edges, [(0.0, 1.0), (40 * NS, 1.0)], before)


# PUMP

def test_branch_currents_add_up_by_code():
    currents = fit.branch_currents({0: 40e-6, 1: 80e-6, 3: 160e-6, 7: 320e-6})
    assert currents[2] == pytest.approx(120e-6)
    assert currents[5] == pytest.approx(240e-6)
    with pytest.raises(MeasureError):
        fit.branch_currents({0: 40e-6, 1: 80e-6})


def test_pump_ends_from_a_ramp():
    up = [(v / 100, 40e-6 if v < 150 else 40e-6 * max(0.0, (170 - v) / 20)) for v in range(181)]
    down = [(v / 100, 40e-6 if v > 20 else 40e-6 * v / 20) for v in range(181)]
    assert fit.pump_end(up, 40e-6, 1.0, "top") == pytest.approx(1.6, abs=0.01)
    assert fit.pump_end(down, 40e-6, 1.0, "bottom") == pytest.approx(0.1, abs=0.01)
    assert fit.pump_end([(v / 100, 40e-6) for v in range(181)], 40e-6, 1.0, "top") == pytest.approx(1.8)


# LOOP FIGURES

def test_pole_window_ends():
    assert fit.ref_over_pole(0.118) == pytest.approx(50, rel=0.01)
    assert fit.ref_over_pole(0.407) == pytest.approx(12, rel=0.01)


def test_an_overshooting_gain_gives_a_pole_beyond_the_window():
    # z = 1 - a = -0.304: |ln z| = sqrt(ln(0.304)^2 + pi^2)
    assert fit.ref_over_pole(1.304) == pytest.approx(1.871, rel=1e-3)
    assert fit.ref_over_pole(1.6) < 2
    assert fit.ref_over_pole(1.9) < 2
    assert fit.ref_over_pole(2.5) < 12


def test_a_gain_that_does_not_pull_toward_lock_has_no_pole():
    for gain in (0.0, -0.2):
        with pytest.raises(MeasureError):
            fit.ref_over_pole(gain)


def test_loop_gain_is_kdl_times_current_over_capacitance():
    assert fit.loop_gain(1.2e-9, 100e-6, 1.1e-12) == pytest.approx(0.1091, rel=1e-3)


# PARAMETER FILE

def params():
    values = {"tune_fast_n": 2, "tune_slow_n": 2, "pfd_n": 2}
    for line in fit.LINES:
        for index, (voltage, delay) in enumerate(TABLE[:2]):
            values[f"tune_{line}_v{index}"] = voltage
            values[f"tune_{line}_d{index}"] = delay
    for name in fit.parameter_names(values):
        values.setdefault(name, 1.5e-9)
    return values


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "tt.spice"
    fit.write_params(path, params(), ["generated for a test"])
    assert path.read_text().startswith("* generated for a test\n.param tune_fast_n = 2\n")
    assert fit.read_params(path)["tune_slow_d1"] == pytest.approx(1.6e-9)


@pytest.mark.parametrize("line", [".param c_loop = abc", "c_loop = 1e-12", ".include other.spice"])
def test_a_garbled_parameter_line_fails(tmp_path, line):
    path = tmp_path / "tt.spice"
    fit.write_params(path, params(), [])
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasureError):
        fit.read_params(path)


def test_the_charge_table_reads_back_by_code(tmp_path):
    values = params()
    values.update({"pfd_e0": -10 * PS, "pfd_e1": 10 * PS, "pfd_q_3_0": -2e-15, "pfd_q_3_1": 1e-15})
    path = tmp_path / "tt.spice"
    fit.write_params(path, values, [])
    assert fit.charge_table(fit.read_params(path), 3) == [(pytest.approx(-10 * PS), pytest.approx(-2e-15)),
                                                           (pytest.approx(10 * PS), pytest.approx(1e-15))]


def test_a_missing_parameter_fails(tmp_path):
    path = tmp_path / "tt.spice"
    fit.write_params(path, params(), [])
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "reg_tau" not in line))
    with pytest.raises(MeasureError):
        fit.read_params(path)
    with pytest.raises(MeasureError):
        fit.read_params(tmp_path / "none.spice")
