import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_logic  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "params_tt_handwritten.spice"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_logic.build(tmp_path_factory.mktemp("logic"))


def probe(bench, path):
    result = subprocess.run([str(bench), "--probe", str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_known_answers_of_the_tt_file(bench):
    code, figures, _ = probe(bench, PARAMS)
    assert code == 0
    # Linear between 0.78 V (1477 ps) and 1.0 V (1201 ps) on the fast line, 1927 and 1555 ps on the slow line.
    assert figures["fast_delay_0v89_ps"] == pytest.approx(1339.0, abs=0.1)
    assert figures["slow_delay_0v89_ps"] == pytest.approx(1741.0, abs=0.1)
    # Lock at D = 1250 ps + 11 ps of phase offset, K_DL 276 ps / 0.22 V, 40 uA into 1 pF at code 0.
    assert figures["fast_lock_vctrl_800"] == pytest.approx(0.9522, abs=1e-3)
    assert figures["fast_gain_800_ps_per_v"] == pytest.approx(1254.5, abs=1.0)
    assert figures["fast_a0_800"] == pytest.approx(0.0502, abs=5e-4)


def test_engineering_suffixes_read_as_ngspice_does(bench, tmp_path):
    text = PARAMS.read_text().replace(".param c_loop = 1e-12", ".param c_loop = 2p")
    changed = tmp_path / "suffix.spice"
    changed.write_text(text)
    code, figures, _ = probe(bench, changed)
    assert code == 0
    assert figures["fast_a0_800"] == pytest.approx(0.0251, abs=5e-4)


def test_unparsed_line_fails(bench, tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(PARAMS.read_text() + ".param window 40e-12\n")
    code, _, error = probe(bench, garbled)
    assert code != 0
    assert "not a .param line" in error


def test_bad_number_fails(bench, tmp_path):
    garbled = tmp_path / "number.spice"
    garbled.write_text(PARAMS.read_text().replace(".param v_hi = 1.26", ".param v_hi = 1.26volt"))
    code, _, error = probe(bench, garbled)
    assert code != 0
    assert "not a number" in error


def test_missing_name_fails(bench, tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith(".param pump_top")]
    short = tmp_path / "short.spice"
    short.write_text("\n".join(lines) + "\n")
    code, _, error = probe(bench, short)
    assert code != 0
    assert "missing pump_top" in error


def test_missing_tuning_point_fails(bench, tmp_path):
    lines = [line for line in PARAMS.read_text().splitlines() if not line.startswith(".param tune_slow_d3")]
    short = tmp_path / "point.spice"
    short.write_text("\n".join(lines) + "\n")
    code, _, error = probe(bench, short)
    assert code != 0
    assert "missing tune_slow_d3" in error
