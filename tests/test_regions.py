import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import regions  # noqa: E402


@pytest.mark.parametrize(
    "ratio, duty, expected",
    [
        (0.5, 0.45, "under"),
        (0.5, 0.55, "under"),
        (1.0, 0.45, "window"),
        (1.0, 0.55, "window"),
        (1.6, 0.50, "upper"),
        (2.1, 0.55, "upper"),
        (2.03, 0.55, "upper"),
        (3.0, 0.45, "upper"),
    ],
)
def test_regions_of_the_decode(ratio, duty, expected):
    assert regions.decode(ratio, duty) == expected


def test_flop_readings_of_the_plan_near_2t():
    # At 2.03T and 55 % duty Q2, Q4 and Q6 are high and Q3 is low: under without Q3, upper with it.
    assert regions.region(True, False, True, True) == "upper"
    assert regions.region(True, True, True, True) == "under"
    assert regions.region(True, True, False, False) == "window"


def test_under_and_window_are_not_swapped_by_duty():
    assert regions.decode(0.55, 0.55) == "under"
    assert regions.decode(0.7, 0.45) == "window"


def test_ambiguous_sample_gives_no_region():
    assert regions.decode(0.6, 0.45) is None
