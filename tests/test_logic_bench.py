import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flows"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import logic_bench  # noqa: E402
import plot_training  # noqa: E402
import lane_env  # noqa: E402
from lane_env import line_latency  # noqa: E402

XML = """<testsuites><testsuite name="all">
<testcase classname="test_lane" name="reset_unknowns"/>
<testcase classname="test_lane" name="cold_training"><failure message="2 failed checks"/></testcase>
<testcase classname="test_lane" name="registers"><error message="stopped"/></testcase>
</testsuite></testsuites>
"""

RECORDS = """{"case": "reset_unknowns", "checks": 1, "failures": 0, "failed": [], "figures": {"unknown_outputs": 0}}
{"case": "cold_training", "checks": 9, "failures": 2, "failed": ["a", "b"], "figures": {"training_word_clocks": 174}}
"""


def write_results(folder, xml=XML, records=RECORDS):
    (folder / "results.xml").write_text(xml)
    (folder / "results.jsonl").write_text(records)
    return folder / "results.jsonl"


def test_failures_summed_and_a_stopped_case_counts_once(tmp_path):
    cases = logic_bench.collect(tmp_path, write_results(tmp_path))
    assert [entry["case"] for entry in cases] == ["reset_unknowns", "cold_training", "registers"]
    assert [entry["failures"] for entry in cases] == [0, 2, 1]
    assert logic_bench.figure(cases, "cold_training", "training_word_clocks") == 174


def test_failed_case_without_failed_checks_still_fails(tmp_path):
    records = RECORDS.replace('"failures": 2', '"failures": 0')
    cases = logic_bench.collect(tmp_path, write_results(tmp_path, records=records))
    assert cases[1]["failures"] == 1


def test_missing_figure_is_an_error(tmp_path):
    cases = logic_bench.collect(tmp_path, write_results(tmp_path))
    with pytest.raises(logic_bench.BenchError, match="gave no unknown_outputs"):
        logic_bench.figure(cases, "cold_training", "unknown_outputs")


@pytest.mark.parametrize("xml, records, message", [
    (None, RECORDS, "did not finish"),
    ("<testsuites><testcase", RECORDS, "unreadable"),
    ("<testsuites></testsuites>", RECORDS, "lists no case"),
    (XML, RECORDS + "{not json\n", "garbled"),
    (XML.replace("<failure message=\"2 failed checks\"/>", ""), RECORDS.splitlines()[0] + "\n",
     "passed without recording"),
])
def test_garbled_results_fail(tmp_path, xml, records, message):
    results = write_results(tmp_path, xml or "", records)
    if xml is None:
        (tmp_path / "results.xml").unlink()
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.collect(tmp_path, results)


def test_slip_figures_take_the_fewer_reference_errors_and_every_flag():
    cases = [{"case": "framing_slip_reference7", "figures": {"slip_errors": 176, "slip_flagged": 1}},
             {"case": "framing_slip_reference15", "figures": {"slip_errors": 128, "slip_flagged": 1}},
             {"case": "framing_slip_seeded", "figures": {"slip_errors": 0, "slip_flagged": 0}}]
    assert logic_bench.slip_figures(cases) == ["slip_errors_reference = 128", "slip_errors_seeded = 0",
                                               "slip_flagged = 0"]
    with pytest.raises(logic_bench.BenchError, match="framing_slip_seeded gave no slip_errors"):
        logic_bench.slip_figures(cases[:2])


def test_line_latency_known_answers():
    # short side at 0.35 UI (delay 0.67) and long side at 0.55 UI (delay 1.47) differ by one bit
    assert line_latency(0, 0.35, 0.67, 0) == 1
    assert line_latency(0, 0.55, 1.47, 0) == 2
    assert line_latency(5, 0.55, 1.47, 3) == 10
    # a drift of one whole UI adds one bit, and a transition just past the rising edge samples later
    assert line_latency(0, 1.35, 0.67, 0) == 2
    assert line_latency(0, 0.0, 0.49, 0) == 0
    assert line_latency(0, 0.0, 0.51, 0) == 1
    with pytest.raises(ValueError, match="negative"):
        line_latency(0, -2.0, 0.5, 0)


def test_bench_lane_locks_as_the_port_relocks(monkeypatch):
    monkeypatch.delenv("LOGIC_PARAMS", raising=False)
    lane_env.bench_port.cache_clear()
    env = lane_env.LaneEnv(None, None, offset_mv=1.0)
    port = lane_env.bench_port()
    assert np.array_equal(env.model.edge_offsets_ui, port.preamble_offsets_ui)
    starts, locks, _ = port.relock()
    assert [env.model.lock(a).residual_ui for a in starts] == [lock.residual_ui for lock in locks]
    assert not env.model.lock(env.wrap_ui - 0.001).long_side
    assert env.model.lock(env.wrap_ui + 0.001).long_side


def test_trace_read_and_plotted(tmp_path):
    trace = tmp_path / "trace.csv"
    trace.write_text("word_clock,state,code,lock\n0,off,0,0\n1,powerup,0,0\n2,cal,-16,0\n3,burst,-1,1\n")
    clocks, states, codes, locks = plot_training.read_trace(trace)
    assert clocks == [0, 1, 2, 3]
    assert states == [0, 1, 2, 4]
    assert codes == [0, 0, -16, -1]
    assert locks == [0, 0, 0, 1]
    out = tmp_path / "trace.png"
    plot_training.plot((clocks, states, codes, locks), out, "test")
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("text, message", [
    ("word_clock,state,code,lock\n", "empty"),
    ("word_clock,state,code,lock\n0,asleep,0,0\n", "line 2"),
    ("word_clock,state,code\n0,off,0\n", "line 2"),
    ("word_clock,state,code,lock\n0,off,x,0\n", "line 2"),
])
def test_garbled_trace_fails(tmp_path, text, message):
    trace = tmp_path / "trace.csv"
    trace.write_text(text)
    with pytest.raises(plot_training.TraceError, match=message):
        plot_training.read_trace(trace)


def test_missing_trace_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "flows" / "plot_training.py"), "--trace",
                             str(tmp_path / "none.csv"), "--out", str(tmp_path / "out.png")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such trace" in result.stderr


def test_bench_refuses_half_of_the_training_mode():
    result = subprocess.run([sys.executable, str(ROOT / "flows" / "logic_bench.py"), "--params", "x.json"],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode != 0
    assert "needs --offset-mv and --folder" in result.stderr
