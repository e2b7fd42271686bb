import dataclasses
import json
import re
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flows"))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import bench_params  # noqa: E402
import lane_env  # noqa: E402
import logic_bench  # noqa: E402
import logic_params  # noqa: E402
import plot_training  # noqa: E402
import test_lane  # noqa: E402
from lane_env import line_latency  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402
from model.port import PortModel  # noqa: E402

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


def opening(words, start_bit=160):
    burst = lane_env.Burst(0, start_bit, 10, 0.0, types.SimpleNamespace(long_side=True), 3)
    burst.tx_words = [(10 + n, word, start_bit + 16 * n) for n, word in enumerate(words)]
    return burst


@pytest.mark.parametrize("zeros", [4, 7])
def test_burst_finds_its_preamble_after_the_static_zero(zeros):
    training = opening([0] * zeros + [0xAAAA, 0xAAAA, 0xF628, 0, 0x1234, 0x5678])
    assert training.zero_words == zeros
    assert training.preamble_bit == 160 + 16 * zeros
    assert training.preamble_end_bit == 160 + 16 * zeros + 31
    assert training.training
    assert [word for _, word, _ in training.payload] == [0x1234, 0x5678]
    warm = opening([0] * zeros + [0xAAAA, 0xAAAA, 0x1234])
    assert not warm.training
    assert [word for _, word, _ in warm.payload] == [0x1234]


def test_burst_still_waiting_puts_its_preamble_past_every_zero_sent():
    assert opening([0] * 2).zero_words == 4
    assert opening([0] * 9).zero_words == 9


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


def bench(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flows" / "logic_bench.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_refuses_half_of_the_training_mode():
    result = bench("--offset-mv", "1.0", "--params", str(bench_params.GENERATED))
    assert result.returncode != 0
    assert "needs --params and --folder" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("absent.json", "parameter file not found"),
    ("model_params_garbled.json", "not a readable JSON"),
])
def test_bench_refuses_a_bad_parameter_file(tmp_path, name, message):
    result = bench("--params", str(CASES / name), "--folder", str(tmp_path))
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "results.xml").exists()


# parameters

def tt_params():
    return bench_params.load(bench_params.GENERATED)


def test_generated_parameters_come_from_a_named_tt_run():
    params = tt_params()
    assert params.corner == "tt"
    named = bench_params.source(bench_params.GENERATED)
    assert named["generator"].startswith("python3 flows/logic_params.py")
    assert "--corner tt" in named["run"]


def test_plain_and_generated_files_load_alike(tmp_path):
    params = tt_params()
    params.save(tmp_path / "params.json")
    logic_params.generate(tmp_path / "params.json", "run of the test", tmp_path / "generated.json")
    assert bench_params.load(tmp_path / "params.json") == params
    assert bench_params.load(tmp_path / "generated.json") == params
    assert bench_params.source(tmp_path / "generated.json")["run"] == "run of the test"
    assert bench_params.source(tmp_path / "params.json") is None


def test_generator_takes_only_a_named_tt_run(tmp_path):
    ss = dataclasses.replace(tt_params(), corner="ss")
    ss.save(tmp_path / "ss.json")
    with pytest.raises(ParamsError, match="measured at ss"):
        logic_params.generate(tmp_path / "ss.json", "run", tmp_path / "out.json")
    tt_params().save(tmp_path / "tt.json")
    with pytest.raises(ParamsError, match="--run"):
        logic_params.generate(tmp_path / "tt.json", "  ", tmp_path / "out.json")
    assert not (tmp_path / "out.json").exists()
    assert logic_params.main([str(tmp_path / "absent.json"), "--run", "x", "--out", str(tmp_path / "out.json")]) == 1


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("run"), "must name its run"),
    (lambda data: data.update(generator=""), "must name its generator"),
    (lambda data: data.update(notes="x"), "unknown keys notes"),
    (lambda data: data["params"].pop("pd_rise_decision_ps"), "missing key pd_rise_decision_ps; rerun the model bench"),
    (lambda data: data.update(params=[]), "expected a JSON object"),
])
def test_garbled_generated_file_fails(tmp_path, change, message):
    data = json.loads(bench_params.GENERATED.read_text())
    change(data)
    path = tmp_path / "generated.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match=re.escape(message)):
        bench_params.load(path)


def test_bench_takes_the_tt_file_unless_given_one(monkeypatch, tmp_path):
    monkeypatch.delenv("LOGIC_PARAMS", raising=False)
    assert lane_env.bench_params() == tt_params()
    nominal = Params.nominal()
    nominal.save(tmp_path / "nominal.json")
    monkeypatch.setenv("LOGIC_PARAMS", str(tmp_path / "nominal.json"))
    assert lane_env.bench_params() == nominal


# drift cases

def judged(params, cases, phase=7):
    """For each case's arrivals, the arrivals whose burst changes parity with no change of lock side, which
    align cannot follow, and the bits that the boundary moved."""
    model = PortModel(params).lane(params.amp_offset_mv)
    wrap_ui = lane_env.detector_wrap(model)
    results = []
    for arrivals in cases:
        bursts = []
        for arrival in arrivals:
            lock = model.lock(wrap_ui + arrival)
            bursts.append((line_latency(phase, wrap_ui + arrival, lock.delay_ui, 0), lock.long_side))
        wrong = [arrival for arrival, before, after in zip(arrivals[1:], bursts, bursts[1:])
                 if (after[0] - before[0]) % 2 and after[1] == before[1]]
        results.append((wrong, bursts[-1][0] - bursts[0][0]))
    return results


def test_steep_cases_cross_two_wraps_from_every_side():
    rising = [test_lane.steep_arrivals(True, lowest) for lowest in test_lane.STEEP_LOWEST]
    assert rising[0] == [-0.34, -0.1, 0.14, 0.38, 0.62, 0.86, 1.1]
    assert test_lane.steep_arrivals(False, -0.34) == rising[0][::-1]
    before_wrap = sorted(round(-max(a for a in arrivals if a < 0), 2) for arrivals in rising)
    assert before_wrap == [0.02, 0.06, 0.1, 0.14, 0.18, 0.22]
    assert all(arrivals[-1] - arrivals[0] == pytest.approx(1.44) and 1.0 < arrivals[-1] < 2.0 for arrivals in rising)


def test_steep_cases_catch_a_lifted_window():
    """With the detectors deciding 0.3 UI early, park stands 0.2 UI above the window's low end, and a step
    of 0.24 UI can change parity with no change of side; at the tt run's detectors it never does."""
    cases = [test_lane.steep_arrivals(rising, lowest) for rising in (True, False) for lowest in test_lane.STEEP_LOWEST]
    early = dict(pd_rise_decision_ps=-187.5, pd_fall_decision_ps=-187.5, pd_rise_middle_lag_ps=0.0,
                 pd_fall_middle_lag_ps=0.0)
    lifted = judged(dataclasses.replace(tt_params(), **early), cases)
    measured = judged(tt_params(), cases)
    assert [bool(wrong) for wrong, _ in lifted] == [False, False, False, True, True, True] * 2
    assert all(not wrong for wrong, _ in measured)
    assert [moved for _, moved in measured] == [2] * 6 + [-2] * 6
