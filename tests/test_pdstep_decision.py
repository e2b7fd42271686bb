import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "bench" / "pdstep.sp"

# the bench's own control code, with each simulation replaced by steps of known size:
# clean up steps of +0.1 V, clean down steps of -0.1 V, and test steps that flip from up to down
# at a chosen decision point and drift by a tenth of slope % of a clean step for each ps of offset


def control_code():
    text = BENCH.read_text()
    start = text.index(".control")
    end = text.index("* cut cycle, released")
    # the buffer-delay run needs the circuit, so it is left out
    lead_start = text.index("* buffer delay of middle")
    lead_end = text.index("while sweeping > 0")
    return text[start:lead_start] + text[lead_end:end]


def step(decision_ps, slope):
    at = f"(offset - {decision_ps}e-12)"
    return (f"0.1 - 0.1 * ({at} / (abs({at}) + 1e-18) + 1)"
            f" + {slope} * 0.0001 * offset / 1e-12")


def run(tmp_path, rise, fall, failing_offset=None):
    code = control_code()
    first = code.index("  alterparam offset")
    last = code.index("  let index = floor")
    synthetic = [
        "  let steps = vector(6)",
        "  let steps[0] = 0.1",
        "  let steps[1] = 0.1",
        "  let steps[2] = -0.1",
        "  let steps[3] = -0.1",
        f"  let steps[4] = {step(*rise)}",
        f"  let steps[5] = {step(*fall)}",
    ]
    if failing_offset is not None:
        synthetic += [
            f"  if abs(offset - {failing_offset}e-12) < 0.25e-12",
            "    let failed = failed + 1",
            "  end",
        ]
    deck = "pdstep control test\n" + code[:first] + "\n".join(synthetic) + "\n" + code[last:] + ".endc\n.end\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    for name in ("step_error_pct", "decision_step_error_pct", "rise_decision_ps", "fall_decision_ps"):
        assert name in figures, f"{name} missing from the deck's output:\n{result.stdout[-2000:]}"
    return {name: float(value) for name, value in figures.items()}


pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def test_decision_inside_window(tmp_path):
    figures = run(tmp_path, rise=(7.3, 1), fall=(10.3, 0))
    assert figures["rise_decision_ps"] == pytest.approx(7.5)
    assert figures["fall_decision_ps"] == pytest.approx(10.5)
    assert figures["step_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["decision_step_error_pct"] == pytest.approx(2.7, abs=0.01)


def test_worst_taken_from_either_detector(tmp_path):
    figures = run(tmp_path, rise=(10.3, 0), fall=(7.3, 1))
    assert figures["rise_decision_ps"] == pytest.approx(10.5)
    assert figures["fall_decision_ps"] == pytest.approx(7.5)
    assert figures["step_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["decision_step_error_pct"] == pytest.approx(2.7, abs=0.01)


def test_sweep_follows_decision_above_window(tmp_path):
    figures = run(tmp_path, rise=(35.3, 1), fall=(38.3, 0))
    assert figures["rise_decision_ps"] == pytest.approx(35.5)
    assert figures["fall_decision_ps"] == pytest.approx(38.5)
    assert figures["decision_step_error_pct"] == pytest.approx(5.5, abs=0.01)
    assert figures["step_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_sweep_follows_decision_below_window(tmp_path):
    figures = run(tmp_path, rise=(-48.3, 1), fall=(-45.3, 0))
    assert figures["rise_decision_ps"] == pytest.approx(-48.5)
    assert figures["fall_decision_ps"] == pytest.approx(-45.5)
    assert figures["decision_step_error_pct"] == pytest.approx(6.8, abs=0.01)
    assert figures["step_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_no_decision_fails(tmp_path):
    figures = run(tmp_path, rise=(500.3, 0), fall=(7.3, 0))
    assert figures["step_error_pct"] == 1000
    assert figures["decision_step_error_pct"] == 1000


def test_failed_measure_fails(tmp_path):
    figures = run(tmp_path, rise=(7.3, 0), fall=(7.3, 0), failing_offset=3)
    assert figures["step_error_pct"] == 1000
    assert figures["decision_step_error_pct"] == 1000
