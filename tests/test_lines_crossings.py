import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import lines  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_lines import write_clocks  # noqa: E402

PS = 1e-12
SLOW_STAGES = [375 * PS] * 8


def first_point(tag, period):
    return (tag, 1.25, period, 0.5, 3, (), None)


# FIRST PASS

def test_first_pass_reads_a_point_that_gets_through(tmp_path):
    write_clocks(tmp_path / "mid.txt", [170 * PS, 140 * PS] * 4, 1550 * PS, 3)
    delays, again = lines.read_first(tmp_path, [first_point("mid", 1550 * PS)], 1.8)
    assert delays["mid"] == pytest.approx(1240 * PS, abs=1 * PS)
    assert again == []


def test_first_pass_reruns_a_line_longer_than_its_guess(tmp_path):
    # 3000 ps through the taps at a 1150 ps guess, so no edge launched after the first half period gets through
    write_clocks(tmp_path / "hi.txt", SLOW_STAGES, 1150 * PS, 3)
    write_clocks(tmp_path / "mid.txt", [170 * PS, 140 * PS] * 4, 1550 * PS, 3)
    points = [first_point("hi", 1150 * PS), first_point("mid", 1550 * PS)]
    delays, again = lines.read_first(tmp_path, points, 1.8)
    assert list(delays) == ["mid"]
    assert len(again) == 1
    tag, control, period = again[0][:3]
    assert (tag, control) == ("hi", 1.25)
    assert period == pytest.approx(1150 * PS * lines.FIRST_STRETCH)
    assert again[0][3:] == points[0][3:]

    write_clocks(tmp_path / "hi.txt", SLOW_STAGES, period, 3)
    delays, again = lines.read_first(tmp_path, again, 1.8)
    assert delays["hi"] == pytest.approx(3000 * PS, abs=1 * PS)
    assert again == []


def test_first_pass_reruns_a_point_that_loses_edges(tmp_path):
    lost = {(8, k) for k in range(1, 3)}
    write_clocks(tmp_path / "lo.txt", [200 * PS] * 8, 1150 * PS, 3, skip=lost)
    delays, again = lines.read_first(tmp_path, [first_point("lo", 1150 * PS)], 1.8)
    assert delays == {}
    assert [point[0] for point in again] == ["lo"]


def test_first_pass_retries_are_few_and_longer():
    assert 1 <= lines.FIRST_RETRIES <= 5
    assert 1.2 <= lines.FIRST_STRETCH <= 2


def test_first_pass_of_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        lines.read_first(tmp_path, [first_point("absent", 1150 * PS)], 1.8)


def test_first_pass_of_a_garbled_run_fails(tmp_path):
    (tmp_path / "hi.txt").write_text("time v(clk0)\n0 0\n1e-12 x\n")
    with pytest.raises(MeasureError):
        lines.read_first(tmp_path, [first_point("hi", 1150 * PS)], 1.8)


# LOCK POINT AGAINST THE COMPARATOR WINDOW

def test_lock_inside_the_window():
    assert lines.lock_side(1250 * PS, 1300 * PS, 1200 * PS) is None
    assert lines.lock_side(1250 * PS, 1250 * PS, 1250 * PS - 1 * PS) is None


def test_lock_above_v_hi_on_a_slow_line():
    # fast line at ss, -40 C: 1687 ps at V_hi against 1250 ps for 800 MHz
    assert lines.lock_side(1250 * PS, 2360 * PS, 1687 * PS) == "above V_hi"
    assert lines.lock_side(2000 * PS, 2360 * PS, 1687 * PS) is None


def test_lock_below_v_lo_on_a_fast_line():
    # slow line at ff, 125 C: 1458 ps at V_lo against 1667 ps for 600 MHz
    assert lines.lock_side(1667 * PS, 1458 * PS, 1036 * PS) == "below V_lo"
    assert lines.lock_side(1667 * PS / 2, 1458 * PS, 1036 * PS) == "above V_hi"


def test_lock_side_refuses_swapped_or_garbled_band_ends():
    with pytest.raises(MeasureError):
        lines.lock_side(1250 * PS, 1200 * PS, 1300 * PS)
    with pytest.raises(MeasureError):
        lines.lock_side(1250 * PS, 1300 * PS, 0.0)
    with pytest.raises(MeasureError):
        lines.lock_side(1250 * PS, math.nan, 1200 * PS)
    with pytest.raises(MeasureError):
        lines.lock_side(math.nan, 1300 * PS, 1200 * PS)
    with pytest.raises(MeasureError):
        lines.lock_side(-1250 * PS, 1300 * PS, 1200 * PS)


# FIGURES OF THE PAIR

def test_pair_figure_picks_the_worse_line_either_order():
    figures = {"fast": {"lag_ns": 2.1}, "slow": {"lag_ns": 2.6}}
    swapped = {"fast": {"lag_ns": 2.6}, "slow": {"lag_ns": 2.1}}
    assert lines.pair_figure(figures, "lag_ns", max, []) == pytest.approx(2.6)
    assert lines.pair_figure(swapped, "lag_ns", max, []) == pytest.approx(2.6)
    assert lines.pair_figure(figures, "lag_ns", min, []) == pytest.approx(2.1)
    assert lines.pair_figure(swapped, "lag_ns", min, []) == pytest.approx(2.1)


def test_pair_figure_of_a_left_out_line_is_absent():
    figures = {"fast": {}, "slow": {"lag_ns": 2.6}}
    assert lines.pair_figure(figures, "lag_ns", max, ["fast"]) is None


def test_pair_figure_with_an_unexplained_gap_fails():
    with pytest.raises(MeasureError):
        lines.pair_figure({"fast": {}, "slow": {"lag_ns": 2.6}}, "lag_ns", max, [])
    with pytest.raises(MeasureError):
        lines.pair_figure({"fast": {"lag_ns": 2.1}, "slow": {}}, "lag_ns", max, ["nokit"])


# UNSTARVED FLOOR

def test_floor_reads_a_line_that_gets_through(tmp_path):
    write_clocks(tmp_path / "floor.txt", [110 * PS, 90 * PS] * 4, 1200 * PS, 4)
    assert lines.read_floor(tmp_path, 1200 * PS, 1.8) == pytest.approx(800 * PS, abs=1 * PS)


def test_floor_longer_than_its_period_asks_for_a_longer_one(tmp_path):
    # 3000 ps through the taps in four periods of 840 ps: no edge launched after the first half period gets through
    write_clocks(tmp_path / "floor.txt", SLOW_STAGES, 840 * PS, 4)
    assert lines.read_floor(tmp_path, 840 * PS, 1.8) is None


def test_floor_without_a_table_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        lines.read_floor(tmp_path, 840 * PS, 1.8)


def test_floor_job_holds_the_starving_devices_on(tmp_path):
    folder, line, points, options = lines.floor_job("fast_floor", lines.LINES["fast"], 1.25, 840 * PS, 1.5)
    assert (folder, line) == ("fast_floor", lines.LINES["fast"])
    assert points == [("floor", 1.25, 840 * PS, 0.5, 4, (), None)]
    assert options == {"regulator": False, "vreg": 1.5, "forced": True}
