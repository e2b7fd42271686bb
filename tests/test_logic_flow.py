import subprocess
import sys
from pathlib import Path

import pytest

import logic_flow as lf

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"


def test_met_block():
    assert lf.figures(CASES / "met") == {"setup_slack_ns": 0.412, "hold_slack_ns": 0.087, "route_violations": 0}


def test_worst_corner_taken_in_both_orders():
    for case in ("corners", "corners_swapped"):
        found = lf.figures(CASES / case)
        assert found["setup_slack_ns"] == -0.25
        assert found["hold_slack_ns"] == 0.04
        assert found["route_violations"] == 3


@pytest.mark.parametrize("case", ["garbled", "no_hold", "text_slack", "fraction"])
def test_bad_reports_fail(case):
    with pytest.raises(lf.FlowError):
        lf.figures(CASES / case)


def test_missing_reports_fail(tmp_path):
    with pytest.raises(lf.FlowError, match="missing"):
        lf.figures(tmp_path)


def test_command_fails_without_reports(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flows" / "logic_flow.py"), "--reports-only",
                             "--work", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "setup_slack_ns" not in result.stdout
