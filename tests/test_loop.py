import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12


def errors(values):
    return [(index * 1e-9, value * PS) for index, value in enumerate(values)]


def test_overshoot_of_a_fast_start():
    assert loop.overshoot(errors([-100, -40, 20, 5, 0]), 0.0) == pytest.approx(0.2)


def test_overshoot_of_a_slow_start():
    assert loop.overshoot(errors([100, 40, -20, -5, 0]), 0.0) == pytest.approx(0.2)


def test_overshoot_counts_from_the_settled_error():
    assert loop.overshoot(errors([-100, 30, 10]), 10 * PS) == pytest.approx(20 / 110)


def test_monotonic_settling_has_no_overshoot():
    assert loop.overshoot(errors([-100, -50, -25, -12]), 0.0) == 0.0


def test_overshoot_needs_a_start_away_from_the_settled_error():
    with pytest.raises(MeasureError):
        loop.overshoot(errors([10, 10]), 10 * PS)


def test_swings_outside_the_band():
    assert loop.crossings_about(errors([-50, 20, -20, 2, -3]), 0.0, 5 * PS) == 2


def test_no_swings_inside_the_band():
    assert loop.crossings_about(errors([-50, -20, 3, -4, 2]), 0.0, 5 * PS) == 0
