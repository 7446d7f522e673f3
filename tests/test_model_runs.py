import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import agreement  # noqa: E402
import blocks  # noqa: E402
import runs  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
PS = 1e-12
PERIOD = 1.25 * NS


@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_the_smooth_reference_is_high_for_its_duty(duty):
    assert runs.ref_area(PERIOD, duty) == pytest.approx(duty * PERIOD, rel=0.01)


def register_rows(run):
    text = runs.register_file(run, lambda tick: tick * 8 * run.period)
    return [line.split() for line in text.splitlines()]


def test_warm_start_on_the_slow_line_writes_its_control_bits():
    rows = register_rows(runs.Run("warm", PERIOD, line="slow", forced=True, warm=True))
    control = [row for row in rows if row[2] == "1s" and row[3:6] == ["0s", "0s", "0s"]]
    assert len(control) == 1
    value = int("".join(bit[0] for bit in control[0][6:]), 2)
    assert value == runs.ENABLE | runs.CALIBRATE | runs.FORCE_LINE | runs.WARM_START


def test_reset_is_released_before_any_write_and_the_state_is_read_last():
    rows = register_rows(runs.Run("cold", PERIOD, line="fast", forced=True))
    times = [float(row[0]) for row in rows]
    assert times == sorted(times)
    assert rows[0][1] == "0s" and all(row[1] == "1s" for row in rows[1:])
    assert rows[-1][2:6] == ["0s", "1s", "1s", "1s"]


def test_held_controls_raise_the_kick_for_eight_cycles():
    text = runs.held_file(runs.Run("held", PERIOD, line="fast", logic=False, code=5, kick_at=10 * NS))
    rows = [line.split() for line in text.splitlines()]
    assert rows[0][1:5] == ["1s", "1s", "0s", "1s"]
    assert [float(row[0]) for row in rows if row[7] == "1s"] == [pytest.approx(10 * NS)]
    assert float(rows[-1][0]) - float(rows[-2][0]) == pytest.approx(8 * PERIOD)


def pfd_table(current, offset, capacitance=1e-12):
    """vctrl of a PFD run whose charge per cycle is current * (shift - offset)."""
    time, level, value = [], 1.0, []
    for cycle in range(2 * blocks.PFD_CYCLES):
        shift = -blocks.PFD_SHIFT if cycle < blocks.PFD_CYCLES else blocks.PFD_SHIFT
        for step in range(10):
            time.append(blocks.PFD_START + (cycle + step / 10) * blocks.PFD_PERIOD)
            value.append(level)
        level += current * (shift - offset) / capacitance
    return {"time": time, "v(ctrl)": value}


def test_pfd_current_and_offset_from_vctrl():
    found = blocks.read_pfd(pfd_table(90e-6, 5 * PS), 1e-12)
    assert found["current"] == pytest.approx(90e-6, rel=0.01)
    assert found["offset"] == pytest.approx(5 * PS, abs=0.1 * PS)


def test_step_error_is_the_largest_difference_over_the_step():
    transistor = [(index * PERIOD, error) for index, error in enumerate([0, 50e-12, 80e-12, 60e-12, 30e-12])]
    model = [0, 40e-12, 90e-12, 45e-12, 30e-12]
    assert agreement.compare_step(transistor, model, 0, 10 * NS, 100e-12) == pytest.approx(15)
    with pytest.raises(MeasureError):
        agreement.compare_step(transistor, model, 0, 2 * PERIOD, 100e-12)


def test_kick_rise_is_measured_from_the_edges_before_it():
    errors = [(index * PERIOD, 10e-12 if index < 5 else 70e-12) for index in range(10)]
    assert agreement.kick_rise(errors, 5 * PERIOD - 1e-12, 10 * PERIOD) == pytest.approx(60e-12)
