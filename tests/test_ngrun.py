import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ngrun  # noqa: E402
from ngrun import RunError  # noqa: E402


def test_figures_are_read():
    figures = ngrun.read_log("Doing analysis\nd_lo_ps = 1477.01\npoints = 1002\n", ["d_lo_ps"])
    assert figures == {"d_lo_ps": pytest.approx(1477.01), "points": 1002}


def test_a_missing_figure_fails():
    with pytest.raises(RunError):
        ngrun.read_log("points = 1002\n", ["d_lo_ps"])


def test_a_failed_measure_fails_unless_allowed():
    text = "Error: measure  d_zero  trig(TARG) : out of interval\nd_zero_ps = -1E+12\n"
    with pytest.raises(RunError):
        ngrun.read_log(text, ["d_zero_ps"])
    assert ngrun.read_log(text, ["d_zero_ps"], may_fail=["d_zero"])["d_zero_ps"] < 0


def test_an_allowed_measure_does_not_cover_another():
    text = "Error: measure  d_lo  trig(TARG) : out of interval\n"
    with pytest.raises(RunError):
        ngrun.read_log(text, [], may_fail=["d_lo_m"])


def test_the_resistor_body_overflow_is_passed_over():
    text = ("Error: 2.21127e+174, 2 out of range for ^\n    in line b.xcore.xldo.xrbot1.x0.brbody\n\n"
            "Note: Starting dynamic gmin stepping\npoints = 10\n")
    assert ngrun.read_log(text, ["points"])["points"] == 10


@pytest.mark.parametrize(
    "line",
    [
        "Error: 2.2e+174, 2 out of range for ^\n    in line b.xcore.xother\n",
        "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xbias.xqref\n",
        "Simulation interrupted due to error!\n",
    ],
)
def test_other_errors_fail(line):
    with pytest.raises(RunError):
        ngrun.read_log(line + "points = 10\n", ["points"])
