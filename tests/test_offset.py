import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import offset  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
PERIOD = 1250 * PS


def edges(errors, start=2000 * PS):
    """CLK0 at every reference edge, and CLK8 of each edge one period plus its error later."""
    clk0 = [start + index * PERIOD for index in range(len(errors) + 1)]
    clk8 = [start + (index + 1) * PERIOD + error for index, error in enumerate(errors)]
    return clk0, clk8


# HELD ERRORS

def test_held_errors_are_the_last_edges_with_their_sign():
    errors = [-200 * PS, -60 * PS] + [-51 * PS, -52 * PS, -50 * PS]
    clk0, clk8 = edges(errors)
    assert offset.held_errors(clk0, clk8, 3) == pytest.approx([-51 * PS, -52 * PS, -50 * PS], abs=1e-3 * PS)


def test_a_late_clk8_reads_positive():
    clk0, clk8 = edges([30 * PS] * 4)
    assert offset.held_errors(clk0, clk8, 2) == pytest.approx([30 * PS, 30 * PS], abs=1e-3 * PS)


def test_a_clk8_edge_whose_partner_lies_beyond_the_run_is_dropped():
    clk0, clk8 = edges([-4 * PS] * 5)
    assert offset.held_errors(clk0[:-1], clk8, 3) == pytest.approx([-4 * PS] * 3, abs=1e-3 * PS)


def test_too_few_edges_fail():
    clk0, clk8 = edges([5 * PS] * 4)
    with pytest.raises(MeasureError):
        offset.held_errors(clk0, clk8, 5)
    with pytest.raises(MeasureError):
        offset.held_errors([], clk8, 2)


# SUMMARY

def test_summary_takes_the_largest_magnitude_in_either_order():
    for errors in ([-53 * PS, 16 * PS, -49 * PS], [16 * PS, -49 * PS, -53 * PS]):
        found = offset.summary(errors)
        assert found["worst"] == pytest.approx(53 * PS)
        assert found["mean"] == pytest.approx(-86 / 3 * PS)
        assert found["spread"] == pytest.approx(69 * PS)
    assert offset.summary([12 * PS, -3 * PS])["worst"] == pytest.approx(12 * PS)


def test_summary_of_nothing_fails():
    with pytest.raises(MeasureError):
        offset.summary([])


# WAVEFORMS

def square(time, rises, vdd, high):
    return [vdd if any(rise <= moment < rise + high for rise in rises) else 0.0 for moment in time]


def test_judge_reads_clock_and_observer_pairs(tmp_path):
    vdd = 1.8
    step = 5 * PS
    count = offset.CYCLES
    time = [index * step for index in range(int((count + 2) * PERIOD / step))]
    launches = [100 * PS + index * PERIOD for index in range(count + 1)]
    table = {
        "time": time,
        "v(clk0)": square(time, launches, vdd, PERIOD / 2),
        "v(clk8)": square(time, [launch + PERIOD - 40 * PS for launch in launches], vdd, PERIOD / 2),
        "v(xcore.obs0)": square(time, [launch + 10 * PS for launch in launches], vdd, PERIOD / 2),
        "v(xcore.obs8)": square(time, [launch + PERIOD + 5 * PS for launch in launches], vdd, PERIOD / 2),
    }
    clocks, observers = offset.judge(table, vdd)
    assert clocks["worst"] == pytest.approx(40 * PS, abs=step)
    assert clocks["mean"] == pytest.approx(-40 * PS, abs=step)
    assert observers["mean"] == pytest.approx(-5 * PS, abs=step)


def test_judge_without_a_clock_fails():
    vdd = 1.8
    time = [index * 5 * PS for index in range(100)]
    table = {"time": time, "v(clk0)": [0.0] * 100, "v(clk8)": [0.0] * 100, "v(xcore.obs0)": [0.0] * 100,
             "v(xcore.obs8)": [0.0] * 100}
    with pytest.raises(MeasureError):
        offset.judge(table, vdd)
