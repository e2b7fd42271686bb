import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flows"))

import model_bench  # noqa: E402
from model import blocks  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402


def test_round_trip(tmp_path):
    params = Params.nominal()
    params.save(tmp_path / "params.json")
    assert Params.load(tmp_path / "params.json") == params


def test_missing_file(tmp_path):
    with pytest.raises(ParamsError, match="not found"):
        Params.load(tmp_path / "absent.json")


@pytest.mark.parametrize("name", ["model_params_truncated.json", "model_params_garbled.json"])
def test_garbled_file(name):
    with pytest.raises(ParamsError, match="JSON"):
        Params.load(CASES / name)


@pytest.mark.parametrize("key, value, message", [
    ("dac_step_mv", None, "missing key dac_step_mv"),
    ("dac_step_mv", "2.8", "finite number"),
    ("amp_noise_mv", float("nan"), "finite number"),
    ("line_delay_ps", [600.0, 700.0, 500.0], "equal lengths"),
    ("pipeline_latency_ui", 1.5, "integer"),
    ("dac_step_mv", -2.8, "positive"),
])
def test_bad_value(tmp_path, key, value, message):
    data = Params.nominal().to_dict()
    if value is None:
        del data[key]
    else:
        data[key] = value
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match=message):
        Params.load(path)


def test_garbled_waveform():
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_table(CASES / "model_wave_garbled.txt", ["pad", "open", "sense"])


def test_missing_waveform(tmp_path):
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.read_table(tmp_path / "pad.txt", ["pad"])


def test_missing_column(tmp_path):
    path = tmp_path / "pad.txt"
    path.write_text("time pad\n0 1\n1e-12 1\n")
    with pytest.raises(blocks.BlockError, match="no column open"):
        blocks.read_table(path, ["pad", "open"])


def test_noise_log():
    figures = blocks.measure_noise("noise_gain = 2.0\nnoise_output_rms = 0.002\n")
    assert figures["amp_noise_mv"] == pytest.approx(1.0)
    with pytest.raises(blocks.BlockError, match="garbled"):
        blocks.measure_noise("noise_gain = 2.0\nnoise_output_rms = nan(ind)x\n")
    with pytest.raises(blocks.BlockError, match="no noise_gain"):
        blocks.measure_noise("noise_output_rms = 0.002\n")


def test_pump_slope_and_offset():
    time = np.arange(0, 30000.0, 1.0)
    edges = blocks.pump_edges(100.0)
    clock = np.zeros_like(time)
    data = np.zeros_like(time)
    control = np.full_like(time, 0.9)
    for edge, error in zip(edges, blocks.PUMP_ERRORS_PS):
        clock[(time > edge) & (time < edge + 300)] = 1.8
        data[(time > edge + error) & (time < edge + 600)] = 1.8
        control[time > edge] += 0.05e-3 * (error + 8.0)
    figures = blocks.measure_pump({"time": time, "clock": clock, "data": data, "control": control}, 1.8, edges)
    assert figures["pump_slope_mv_per_ps"] == pytest.approx(0.05, rel=0.02)
    assert figures["detector_offset_ps"] == pytest.approx(-8.0, abs=1.5)


def test_pump_edges_lie_on_clock_edges():
    """The deck's clk_b rises every UI from the clock delay, so each target edge must lie on one."""
    for edge in blocks.pump_edges(100.0):
        assert (edge - 100.0) % blocks.UI_PS == pytest.approx(0.0)


def test_line_table_takes_the_longest_run_holding_park():
    def point(vctl, delay):
        return {"vctl_v": vctl, "delay_ps": delay}
    short = [point(0.5, 900.0), point(0.6, 700.0), point(0.7, 600.0)]
    long = [point(0.9, 1300.0), point(1.0, 800.0), point(1.1, 620.0), point(1.2, 400.0)]
    assert blocks.line_table(short + [None] + long) == long
    assert blocks.line_table(long + [None] + short) == long
    with pytest.raises(blocks.BlockError, match="park at 1.5 UI"):
        blocks.line_table([point(0.5, 500.0), point(0.6, 400.0), point(0.7, 300.0)])
    # a run that holds 1 UI but not 1.5 UI
    with pytest.raises(blocks.BlockError, match="park at 1.5 UI"):
        blocks.line_table(short)
    floor = [point(0.8, 1400.0), point(0.85, 1400.2)]
    assert blocks.line_table(floor + long) == [floor[0]] + long


def test_bench_without_environment(tmp_path):
    environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "flows" / "model_bench.py"), "--folder", str(tmp_path)],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_CORNER is not set" in result.stderr


def test_missing_logic_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "LOGIC", tmp_path / "logic_bench.py")
    with pytest.raises(model_bench.BenchError, match="logic_bench.py is missing"):
        model_bench.run_logic(tmp_path, tmp_path / "params.json", 0.0)


def test_logic_bench_garbled_figure(tmp_path, monkeypatch):
    script = tmp_path / "logic_bench.py"
    script.write_text("print('offset_code = -1')\nprint('offset_cal_failed = 0')\nprint('training_word_clocks = lots')\n")
    monkeypatch.setattr(model_bench, "LOGIC", script)
    with pytest.raises(model_bench.BenchError, match="garbled training_word_clocks"):
        model_bench.run_logic(tmp_path, tmp_path / "params.json", 0.0)


@pytest.mark.parametrize("printed, code, message", [
    ("doAnalyses: TRAN:  Timestep too small", 0, "Timestep too small"),
    ("Error: unknown subckt: tx_drv", 0, "Error"),
    ("", 1, "exited with 1"),
    ("", 0, "wrote no out.txt"),
])
def test_ngspice_failures(tmp_path, monkeypatch, printed, code, message):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "deck.sp").write_text("* deck\nr1 a 0 @VALUE@\n.end\n")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\necho '{printed}'\nexit {code}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.run_deck(tmp_path, "deck", {"VALUE": "1k"}, "out.txt")
    with pytest.raises(model_bench.BenchError, match="no value for @VALUE@"):
        model_bench.run_deck(tmp_path, "deck", {})


def synthetic_sampler(rising_decision, falling_decision):
    """Clock, complementary data and q of a sampler that takes a change made before its polarity's decision point."""
    edges = blocks.sampler_edges(100.0)
    time = np.arange(0.0, edges[-1] + 1500.0, 1.0)
    clock = np.zeros_like(time)
    for edge in edges:
        for n in (-1, 0, 1):
            clock[(time >= edge + n * 625.0) & (time < edge + n * 625.0 + 312.0)] = 1.8
    level, q_level = 0, 0
    data = np.zeros_like(time)
    q = np.zeros_like(time)
    for k, (edge, offset) in enumerate(zip(edges, blocks.sampler_changes())):
        level = (k + 1) % 2
        data[time >= edge + offset] = level
        decision = rising_decision if level else falling_decision
        when = edge + 140.0 if offset < decision else edge + 625.0 + 140.0
        q[time >= when] = level
    inp = 1.8 * data
    return {"time": time, "clock": clock, "inp": inp, "inn": 1.8 - inp, "q": 1.8 * q}, edges


@pytest.mark.parametrize("rising, falling", [(55.0, 35.0), (35.0, 55.0)])
def test_sampler_decision_points(rising, falling):
    table, edges = synthetic_sampler(rising, falling)
    figures = blocks.measure_sampler(table, 1.8, edges)
    assert figures["sampler_decision_ps"] == pytest.approx(0.5 * (rising + falling), abs=5.0)
    assert figures["sampler_split_ps"] == pytest.approx(rising - falling, abs=10.0)
    assert figures["sampler_resolve_ps"] == pytest.approx(140.0, abs=2.0)
    assert figures["sampler_aperture_ps"] == pytest.approx(abs(rising - falling) + 5.0, abs=10.0)
