import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import jitter  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
FC = 1e-15
PERIOD = 1.25e-9
CASES = Path(__file__).resolve().parent / "cases" / "jitter"


# INTEGRATION

def test_flat_density_integrates_to_its_level_times_the_band():
    grid = noise.log_grid(10e3, 400e6, 20)
    level = 2e-30
    assert noise.integrate(grid, [level] * len(grid), 10e3, 400e6) == pytest.approx(level * (400e6 - 10e3),
                                                                                   rel=1e-9)


def test_integration_covers_only_the_band_asked_for():
    grid = noise.log_grid(1e3, 1e9, 10)
    level = 1e-30
    assert noise.integrate(grid, [level] * len(grid), 1e6, 2e6) == pytest.approx(level * 1e6, rel=1e-9)


def test_integration_outside_the_points_fails():
    grid = noise.log_grid(10e3, 100e6, 10)
    with pytest.raises(MeasureError):
        noise.integrate(grid, [1e-30] * len(grid), 10e3, 400e6)


def test_negative_density_fails():
    grid = noise.log_grid(10e3, 400e6, 5)
    density = [1e-30] * len(grid)
    density[3] = -1e-30
    with pytest.raises(MeasureError):
        noise.integrate(grid, density, 10e3, 400e6)


def test_phase_noise_of_a_known_jitter_density():
    # (2 pi 800 MHz)^2 * 1e-30 / 2 = 1.263e-11, -108.98 dBc/Hz
    assert noise.phase_noise_dbc(1e-30, 800e6) == pytest.approx(-108.985, abs=0.01)


# SAMPLED LOOP

NYQUIST = 1 / (2 * PERIOD)


@pytest.mark.parametrize("gain", [0.12, 0.4, 0.94])
def test_loop_transfers_at_dc_and_nyquist(gain):
    assert noise.line_transfer(0.0, gain, PERIOD) == pytest.approx(0.0, abs=1e-20)
    assert noise.line_transfer(NYQUIST, gain, PERIOD) == pytest.approx((2 / (2 - gain)) ** 2, rel=1e-9)
    assert noise.control_transfer(0.0, gain, PERIOD) == pytest.approx(1 / gain ** 2, rel=1e-9)
    assert noise.control_transfer(NYQUIST, gain, PERIOD) == pytest.approx(1 / (2 - gain) ** 2, rel=1e-9)
    assert noise.detector_transfer(0.0, gain, PERIOD) == pytest.approx(1.0, rel=1e-9)
    assert noise.detector_transfer(NYQUIST, gain, PERIOD) == pytest.approx((gain / (2 - gain)) ** 2, rel=1e-9)
    assert noise.common_transfer(0.0, gain, PERIOD) == pytest.approx(1.0, rel=1e-9)
    assert noise.common_transfer(NYQUIST, gain, PERIOD) == pytest.approx(((2 + gain) / (2 - gain)) ** 2, rel=1e-9)


def test_line_noise_is_high_passed_at_the_loop_pole():
    gain = 0.12
    pole = -math.log(1 - gain) / (2 * math.pi * PERIOD)
    assert noise.line_transfer(pole / 20, gain, PERIOD) < 0.01
    assert noise.line_transfer(pole * 20, gain, PERIOD) > 0.95


@pytest.mark.parametrize("gain", [0.0, -0.1, 2.0, 2.5])
def test_unstable_or_open_loop_fails(gain):
    with pytest.raises(MeasureError):
        noise.check_gain(gain)


# KICK SHIFTS

def edge_list(count, shifted=None, shift=0.0, creep=0.0, start=2e-9):
    """Rising edges a period apart with a creep that grows as the square of time, one edge moved by shift."""
    edges = []
    for index in range(count):
        moment = start + index * PERIOD + creep * (index * PERIOD) ** 2
        if index == shifted:
            moment += shift
        edges.append(moment)
    return edges


@pytest.mark.parametrize("shift", [3 * PS, -3 * PS])
def test_kick_shift_reads_a_known_shift_with_its_sign(shift):
    edges = edge_list(20, shifted=9, shift=shift, creep=2e6)
    found = noise.kick_shift(edges, edges[9], PERIOD)
    assert found == pytest.approx(shift, abs=0.001 * PS)


def test_kick_shift_near_the_end_uses_both_neighbours():
    edges = edge_list(12, shifted=10, shift=2 * PS)
    assert noise.kick_shift(edges, edges[10], PERIOD) == pytest.approx(2 * PS, abs=0.001 * PS)


def test_kick_shift_on_a_lost_edge_fails():
    edges = edge_list(20, shifted=9, shift=PS)
    del edges[11]
    with pytest.raises(MeasureError):
        noise.kick_shift(edges, edges[9], PERIOD)


def test_kick_shift_at_the_first_edge_fails():
    edges = edge_list(10)
    with pytest.raises(MeasureError):
        noise.kick_shift(edges, edges[0], PERIOD)


def test_isf_integrals_of_a_flat_sensitivity():
    # three samples of 1 s/C a second apart, zero one spacing beyond: area 3, square area 2 + 2/3
    first, second = noise.isf_integrals([0.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    assert first == pytest.approx(3.0)
    assert second == pytest.approx(2 + 2 / 3)


def test_isf_integrals_keep_the_sign_and_ignore_order():
    first, second = noise.isf_integrals([2.0, 0.0, 1.0], [-1.0, -1.0, -1.0])
    assert first == pytest.approx(-3.0)
    assert second == pytest.approx(2 + 2 / 3)


def test_isf_with_one_phase_fails():
    with pytest.raises(MeasureError):
        noise.isf_integrals([0.0], [1.0])


def test_linearity_error_of_reversed_and_doubled_kicks():
    assert noise.linearity_error(-2.0, [-1.9, -2.1]) == pytest.approx(0.05)
    with pytest.raises(MeasureError):
        noise.linearity_error(0.0, [1.0])


# SPECTRA

def test_block_spectra_split_white_and_flicker_by_instance():
    table = noise.read_spectra(CASES / "spectra.txt")
    sums = noise.block_spectra(table, {"stage": ["xstage"], "other": ["xother"]})
    frequencies = table["frequency"]
    stage_white, stage_flicker = sums["stage"]
    assert stage_white == pytest.approx([5e-18] * len(frequencies), rel=1e-6)
    assert stage_flicker == pytest.approx([9e-18 / f for f in frequencies], rel=1e-6)
    other_white, other_flicker = sums["other"]
    assert other_white == pytest.approx([1e-18] * len(frequencies), rel=1e-6)
    assert other_flicker == pytest.approx([1e-18 / f for f in frequencies], rel=1e-6)


def test_referral_divides_by_the_node_impedance():
    table = noise.read_spectra(CASES / "spectra.txt")
    assert noise.referral(table) == pytest.approx([1e-6] * len(table["frequency"]), rel=1e-6)


def test_a_block_without_devices_fails():
    table = noise.read_spectra(CASES / "spectra.txt")
    with pytest.raises(MeasureError):
        noise.block_spectra(table, {"stage": ["xstage"], "pump": ["xpump"]})


def test_negative_thermal_noise_fails():
    table = noise.read_spectra(CASES / "spectra_negative.txt")
    with pytest.raises(MeasureError):
        noise.block_spectra(table, {"stage": ["xstage"]})


def test_garbled_spectra_fail():
    with pytest.raises(MeasureError):
        noise.read_spectra(CASES / "spectra_garbled.txt")


def test_missing_spectra_fail():
    with pytest.raises(MeasureError):
        noise.read_spectra(CASES / "no_such_spectra.txt")


def test_white_level_is_the_median_of_the_band():
    frequencies = [1e5, 1e6, 1e7, 1e8, 1e9]
    assert noise.white_level(frequencies, [9.0, 2.0, 1.0, 3.0, 0.1], 1e6, 1e8) == 2.0
    with pytest.raises(MeasureError):
        noise.white_level(frequencies, [1.0] * 5, 2e9, 3e9)


def test_log_interpolation_of_a_power_law():
    assert noise.log_interpolate([1e3, 1e5], [1e-20, 1e-22], 1e4) == pytest.approx(1e-21, rel=1e-9)


# SUM

def test_edge_density_of_white_and_flicker_parts():
    frequencies = [1e3, 1e6, 1e7, 1e8, 1e9]
    white = [4e-23] * 5
    flicker = [4e-23 * 1e6 / f for f in frequencies]
    grid = [1e4, 1e6]
    first, second = 0.4e-6, 2e-25
    density = jitter.edge_density(frequencies, white, flicker, first, second, grid)
    expected = [4e-23 * second * PERIOD + first ** 2 * 4e-23 * 1e6 / f for f in grid]
    assert density == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("values, expected", [({0: 1.0, 7: 2.0}, 7), ({7: 2.0, 0: 1.0}, 7),
                                              ({3: 5.0, 4: 1.0}, 3), ({4: 1.0, 3: 5.0}, 3)])
def test_worst_code_in_either_order(values, expected):
    assert noise.worst(values) == expected


def test_kicks_leave_an_unkicked_cycle_between_them():
    aims = {name: (0.3e-9, "rise", 0.6e-9) for name in jitter.NODES}
    kicks, stop = jitter.plan_kicks(aims, jitter.DECKS[1])
    times = sorted(kick["crossing"] for kick in kicks)
    assert all(later - earlier == pytest.approx(2 * PERIOD) for earlier, later in zip(times, times[1:]))
    assert times[0] > jitter.SETTLE_CYCLES * PERIOD
    assert stop > max(kick["target"] for kick in kicks) + 2 * PERIOD
    linear = [kick["charge"] for kick in kicks if kick["name"] == jitter.LINEARITY[0]]
    assert sorted(linear) == pytest.approx([-jitter.LINE_CHARGE, 2 * jitter.LINE_CHARGE])


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        noise.worst({})
