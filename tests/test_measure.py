import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 1250 * PS


def square(period, duty, cycles, delay=0.0, edge=40 * PS, high=1.8, step=5 * PS):
    """Trapezoid clock sampled every step; rising edges centred at delay + k*period."""
    time, value = [], []
    count = int(cycles * period / step)
    for index in range(count + 1):
        moment = index * step
        phase = (moment - delay + edge / 2) % period
        if phase < edge:
            level = phase / edge
        elif phase < duty * period:
            level = 1.0
        elif phase < duty * period + edge:
            level = 1.0 - (phase - duty * period) / edge
        else:
            level = 0.0
        time.append(moment)
        value.append(high * level)
    return time, value


# EDGES

def test_rising_and_falling_edges_are_told_apart():
    time, value = square(PERIOD, 0.45, 4, delay=100 * PS)
    rises = measure.crossings(time, value, 0.9, "rise")
    falls = measure.crossings(time, value, 0.9, "fall")
    assert rises[0] == pytest.approx(100 * PS, abs=0.1 * PS)
    assert falls[0] == pytest.approx(100 * PS + 0.45 * PERIOD, abs=0.1 * PS)
    assert rises[1] - rises[0] == pytest.approx(PERIOD, abs=0.1 * PS)


def test_crossing_is_interpolated():
    assert measure.crossings([0.0, 1.0], [0.0, 2.0], 0.5) == [pytest.approx(0.25)]


def test_unknown_edge_kind_fails():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_glitch_is_dropped():
    edges = measure.settled_edges([0, 1, 2, 3, 4, 5], [0, 1, 0, 1, 0, 1], 0.5, "rise", min_gap=3)
    assert edges == [pytest.approx(0.5), pytest.approx(4.5)]


# PHASE ERROR

@pytest.mark.parametrize("offset", [30 * PS, -30 * PS])
def test_phase_error_has_the_sign_of_a_slow_line(offset):
    clk0 = [k * PERIOD for k in range(10)]
    clk8 = [k * PERIOD + PERIOD + offset for k in range(8)]
    errors = measure.phase_errors(clk0, clk8)
    assert [error for _, error in errors] == pytest.approx([offset] * 8, abs=1e-15)


def test_phase_error_pairs_with_the_next_reference_edge():
    clk0 = [k * PERIOD for k in range(6)]
    clk8 = [k * PERIOD + 1.2 * PERIOD for k in range(4)]
    errors = measure.phase_errors(clk0, clk8)
    assert errors[0][1] == pytest.approx(0.2 * PERIOD)


def test_worst_is_taken_in_either_order():
    assert measure.worst_abs([10 * PS, -30 * PS]) == pytest.approx(30 * PS)
    assert measure.worst_abs([-30 * PS, 10 * PS]) == pytest.approx(30 * PS)
    assert measure.worst_abs([40 * PS, -5 * PS]) == pytest.approx(40 * PS)


def test_lock_held_and_settling():
    errors = [(k * PERIOD, 200 * PS * 0.5 ** k) for k in range(20)]
    assert measure.lock_held(errors, 40 * PS, 5 * PERIOD)
    assert not measure.lock_held(errors, 40 * PS, 0.0)
    assert measure.first_settled(errors, 40 * PS) == pytest.approx(3 * PERIOD)


def test_lock_held_without_edges_fails():
    with pytest.raises(MeasureError):
        measure.lock_held([(0.0, 0.0)], 40 * PS, 1.0)


# SPACING

def test_spacing_error_of_a_late_tap():
    taps = [[k * PERIOD + n * PERIOD / 8 for k in range(3)] for n in range(9)]
    taps[3] = [moment + 10 * PS for moment in taps[3]]
    errors = measure.spacing_errors(taps, PERIOD)
    assert max(errors) == pytest.approx(10 * PS)
    assert min(errors) == pytest.approx(-10 * PS)
    assert len(errors) == 24


# POWER

def test_power_of_a_steady_load():
    time = [0.0, 1e-9, 2e-9]
    assert measure.mean_power(time, [1.8] * 3, [1e-3] * 3, 0.0, 2e-9) == pytest.approx(1.8e-3)


def test_power_of_a_quarter_duty_current():
    time, current = square(PERIOD, 0.25, 10, edge=2 * PS, high=2e-3, step=1 * PS)
    power = measure.mean_power(time, [1.5] * len(time), current, PERIOD, 9 * PERIOD)
    assert power == pytest.approx(1.5 * 2e-3 * 0.25, rel=0.01)


def test_power_outside_the_run_fails():
    with pytest.raises(MeasureError):
        measure.mean_power([0.0, 1.0], [1.0, 1.0], [1.0, 1.0], 0.5, 2.0)


# LINE GAIN

def test_line_gain_is_positive_and_order_free():
    forward = measure.line_gain(0.8, 1490 * PS, 1.25, 930 * PS)
    backward = measure.line_gain(1.25, 930 * PS, 0.8, 1490 * PS)
    assert forward == pytest.approx(560 * PS / 0.45)
    assert backward == pytest.approx(forward)


def test_hyperbolic_fit_recovers_its_curve():
    def delay(v):
        return 400 * PS + 300 * PS / (v - 0.35)

    fit = measure.hyperbolic_fit([(0.8, delay(0.8)), (1.25, delay(1.25)), (1.0, delay(1.0))])
    assert fit[0] == pytest.approx(400 * PS)
    assert fit[1] == pytest.approx(300 * PS)
    assert fit[2] == pytest.approx(0.35)
    share = measure.starved_share(fit, 0.8)
    assert share == pytest.approx((300 / 0.45) / (400 + 300 / 0.45))


def test_hyperbolic_fit_refuses_a_rising_curve():
    with pytest.raises(MeasureError):
        measure.hyperbolic_fit([(0.8, 1.0), (1.0, 2.0), (1.25, 4.0)])


# TABLES

def test_table_reads_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 0.9 1.7\n 2e-9 1.8 1.6\n")
    table = measure.read_table(path)
    assert table["v(a)"] == [0.0, 0.9, 1.8]
    assert measure.column(table, "v(b)")[2] == pytest.approx(1.6)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize(
    "text",
    [
        "time v(a)\n0 0\n1e-9 x\n",
        "time v(a)\n0 0\n1e-9 0.5 0.7\n",
        "time v(a)\n0 0\n1e-9 nan\n",
        "time v(a)\n0 0\n0 1\n",
        "time v(a)\n",
    ],
)
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 0\n1e-9 1\n")
    with pytest.raises(MeasureError):
        measure.column(measure.read_table(path), "v(b)")


def test_hyperbolic_fit_refuses_a_negative_fixed_delay():
    with pytest.raises(MeasureError):
        measure.hyperbolic_fit([(0.78, 1927 * PS), (1.0, 1555 * PS), (1.26, 1172 * PS)])


def test_pilot_delay_survives_a_swallowed_first_edge():
    import core

    time, clk0 = square(PERIOD, 0.5, 16)
    _, clk8 = square(PERIOD, 0.5, 16, delay=1.1 * PERIOD)
    clk8 = [0.0 if moment < 2 * PERIOD else value for moment, value in zip(time, clk8)]
    table = {"time": time, "v(clk0)": clk0, "v(clk8)": clk8}
    assert core.line_delay(table, 1.8, PERIOD) == pytest.approx(1.1 * PERIOD, abs=0.5 * PS)
    early = {"time": time, "v(clk0)": clk0, "v(clk8)": square(PERIOD, 0.5, 16, delay=0.85 * PERIOD)[1]}
    assert core.line_delay(early, 1.8, PERIOD) == pytest.approx(0.85 * PERIOD, abs=0.5 * PS)


def test_pilot_delay_fails_when_the_line_drops_edges():
    import core

    time, clk0 = square(PERIOD, 0.5, 16)
    _, clk8 = square(PERIOD, 0.5, 16, delay=1.1 * PERIOD)
    clk8 = [0.0 if 6 * PERIOD < moment < 14 * PERIOD else value for moment, value in zip(time, clk8)]
    with pytest.raises(MeasureError):
        core.line_delay({"time": time, "v(clk0)": clk0, "v(clk8)": clk8}, 1.8, PERIOD)


def test_lock_point_reads_the_local_slope_of_a_bent_curve():
    import core

    def delay(v):
        return (900 + 300 / (v - 0.4)) * PS

    points = {v: {"delay": delay(v)} for v in (0.95, 1.15, 1.55)}
    voltage, gain = core.lock_point(points, delay(1.05))
    assert voltage == pytest.approx(1.05, abs=0.02)
    local = 300 * PS / (1.05 - 0.4) ** 2
    assert gain == pytest.approx(local, rel=0.15)
    chord = (delay(1.15) - delay(1.55)) / 0.4
    assert abs(gain - local) < abs(chord - local)


def test_lock_point_refuses_a_rising_curve():
    import core

    points = {v: {"delay": (1000 + 500 * v) * PS} for v in (0.9, 1.1, 1.3)}
    with pytest.raises(MeasureError):
        core.lock_point(points, 1600 * PS)
