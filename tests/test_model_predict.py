import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flows"))

import model_predict  # noqa: E402
from model.params import Params  # noqa: E402
from model.port import PortModel  # noqa: E402

NAMES = ["model_preamble_end_error_ui", "model_preamble_end_rising_ui", "model_preamble_end_falling_ui",
         "model_lock_delay_ui"]


def predict(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flows" / "model_predict.py"), *arguments],
                          capture_output=True, text=True)


def test_prints_each_figure_once(tmp_path):
    params = Params.nominal()
    params.save(tmp_path / "params.json")
    result = predict("--params", str(tmp_path / "params.json"), "--arrival", "0.25")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    figures = {name: float(value) for name, value in (line.split(" = ") for line in lines)}
    end = PortModel(params).preamble_end(0.25)
    assert figures["model_preamble_end_rising_ui"] == pytest.approx(end["rising_ui"], rel=1e-5, abs=1e-9)
    assert figures["model_preamble_end_falling_ui"] == pytest.approx(end["falling_ui"], rel=1e-5, abs=1e-9)
    assert figures["model_preamble_end_error_ui"] == pytest.approx(
        max(abs(end["rising_ui"]), abs(end["falling_ui"])), rel=1e-5, abs=1e-9)
    assert figures["model_lock_delay_ui"] == pytest.approx(end["lock"].delay_ui, rel=1e-5)


@pytest.mark.parametrize("params, arrival, message", [
    ("absent.json", "0.3", "parameter file not found"),
    (str(CASES / "model_params_garbled.json"), "0.3", "not a readable JSON parameter file"),
    (str(CASES / "model_params_truncated.json"), "0.3", "not a readable JSON parameter file"),
    (None, "1.0", "outside [0, 1)"),
    (None, "-0.01", "outside [0, 1)"),
    (None, "nan", "outside [0, 1)"),
    (None, "late", "is not a number"),
])
def test_bad_input_fails(tmp_path, params, arrival, message):
    if params is None:
        Params.nominal().save(tmp_path / "params.json")
        params = str(tmp_path / "params.json")
    elif params == "absent.json":
        params = str(tmp_path / params)
    result = predict("--params", params, "--arrival", arrival)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_arrival_bounds():
    assert model_predict.arrival_value("0") == 0.0
    assert model_predict.arrival_value("0.999") == 0.999
