import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run_logic  # noqa: E402

HANDWRITTEN = ROOT / "tests" / "cases" / "params_tt_handwritten.spice"
CODES = range(8)
LAW_ERRORS_PS = [-90, -12, 12, 90]


def model_lines():
    """The names the model added after the hand-written file: two lags, the observer skew, the kick's losses and a
    PFD charge law that gives half the pump current for an early error and all of it for a late one."""
    lines = [".param lag_fast_short = 0.1e-9", ".param lag_slow_short = 0.1e-9", ".param observer_skew = 2e-12",
             ".param kick_short = 25e-12"]
    for code in CODES:
        current = 40e-6 * (code + 1)
        lines += [f".param kick_loss_{code} = 60e-12", f".param pfd_current_{code} = {current:.6g}",
                  f".param pfd_offset_{code} = 0"]
    lines.append(f".param pfd_n = {len(LAW_ERRORS_PS)}")
    lines += [f".param pfd_e{index} = {error}e-12" for index, error in enumerate(LAW_ERRORS_PS)]
    for code in CODES:
        current = 40e-6 * (code + 1)
        for index, error in enumerate(LAW_ERRORS_PS):
            charge = current * error * 1e-12 * (0.5 if error < 0 else 1.0)
            lines.append(f".param pfd_q_{code}_{index} = {charge:.6g}")
    return lines


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_logic.build(tmp_path_factory.mktemp("logic"))


@pytest.fixture(scope="module")
def params_text():
    return HANDWRITTEN.read_text() + "\n".join(model_lines()) + "\n"


@pytest.fixture
def params_file(tmp_path, params_text):
    path = tmp_path / "params.spice"
    path.write_text(params_text)
    return path


def probe(bench, path):
    result = subprocess.run([str(bench), "--probe", str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def test_known_answers_of_the_tt_file(bench, params_file):
    code, figures, _ = probe(bench, params_file)
    assert code == 0
    # Linear between 0.78 V (1477 ps) and 1.0 V (1201 ps) on the fast line, 1927 and 1555 ps on the slow line.
    assert figures["fast_delay_0v89_ps"] == pytest.approx(1339.0, abs=0.1)
    assert figures["slow_delay_0v89_ps"] == pytest.approx(1741.0, abs=0.1)
    # Lock at D = 1250 ps + 11 ps of phase offset, K_DL 276 ps / 0.22 V, 40 uA into 1 pF at code 0.
    assert figures["fast_lock_vctrl_800"] == pytest.approx(0.9522, abs=1e-3)
    assert figures["fast_gain_800_ps_per_v"] == pytest.approx(1254.5, abs=1.0)
    assert figures["fast_a0_800"] == pytest.approx(0.0502, abs=5e-4)


def test_charge_law_inside_and_beyond_its_errors(bench, params_file):
    code, figures, _ = probe(bench, params_file)
    assert code == 0
    # Code 1 is 80 uA: 20 ps late gives 1.6 fC; 150 ps early gives half of 90 ps, then 60 ps at the DN current.
    assert figures["charge_code1_plus20ps_fc"] == pytest.approx(1.6, abs=0.01)
    assert figures["charge_code1_minus150ps_fc"] == pytest.approx(-8.4, abs=0.01)


def test_engineering_suffixes_read_as_ngspice_does(bench, tmp_path, params_text):
    text = params_text.replace(".param c_loop = 1e-12", ".param c_loop = 2p")
    changed = tmp_path / "suffix.spice"
    changed.write_text(text)
    code, figures, _ = probe(bench, changed)
    assert code == 0
    assert figures["fast_a0_800"] == pytest.approx(0.0251, abs=5e-4)


def test_unparsed_line_fails(bench, tmp_path, params_text):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(params_text + ".param window 40e-12\n")
    code, _, error = probe(bench, garbled)
    assert code != 0
    assert "not a .param line" in error


def test_bad_number_fails(bench, tmp_path, params_text):
    garbled = tmp_path / "number.spice"
    garbled.write_text(params_text.replace(".param v_hi = 1.26", ".param v_hi = 1.26volt"))
    code, _, error = probe(bench, garbled)
    assert code != 0
    assert "not a number" in error


def test_missing_name_fails(bench, tmp_path, params_text):
    lines = [line for line in params_text.splitlines() if not line.startswith(".param pump_top")]
    short = tmp_path / "short.spice"
    short.write_text("\n".join(lines) + "\n")
    code, _, error = probe(bench, short)
    assert code != 0
    assert "missing pump_top" in error


def test_missing_tuning_point_fails(bench, tmp_path, params_text):
    lines = [line for line in params_text.splitlines() if not line.startswith(".param tune_slow_d3")]
    short = tmp_path / "point.spice"
    short.write_text("\n".join(lines) + "\n")
    code, _, error = probe(bench, short)
    assert code != 0
    assert "missing tune_slow_d3" in error


def test_missing_charge_point_fails(bench, tmp_path, params_text):
    lines = [line for line in params_text.splitlines() if not line.startswith(".param pfd_q_3_2 ")]
    short = tmp_path / "charge.spice"
    short.write_text("\n".join(lines) + "\n")
    code, _, error = probe(bench, short)
    assert code != 0
    assert "missing pfd_q_3_2" in error


def test_hand_written_file_without_the_model_names_fails(bench):
    code, _, error = probe(bench, HANDWRITTEN)
    assert code != 0
    assert "missing lag_slow_short" in error
