import dataclasses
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


PUMP_NULLS_PS = {0.36: -52.0, 0.55: -20.0, 0.75: -6.0, 0.95: 12.0, 1.1: 47.0}
PUMP_STEPS_FC_PER_PS = {0.36: 0.04, 0.55: 0.05, 0.75: 0.07, 0.95: 0.12, 1.1: 0.2}


def pump_waves(plan, late_ps=7.0, cap_ff=380.0):
    """clk_b, data and datab edges for the plan, data late_ps off its target, and each cycle's charge as a
    300 ps pulse of current into the held source; the ramp draws cap_ff times its 20 mV."""
    time = np.arange(0.0, blocks.pump_stop_ps(plan) + 100.0, 1.0)
    clock = np.zeros_like(time)
    data = np.zeros_like(time)
    datab = np.zeros_like(time)
    current = np.zeros_like(time)
    control = np.interp(time, *zip(*blocks.pump_control()))
    half_cycle = 0.5 * blocks.PUMP_CYCLE_UI * blocks.UI_PS
    for cycle in plan:
        edge, vctl = cycle["edge_ps"], cycle["vctl_v"]
        error = cycle["error_ps"] + late_ps
        for start in (edge, edge + half_cycle):
            clock[(time >= start) & (time < start + 300)] = 1.8
        data[(time >= edge + error) & (time < edge + error + half_cycle)] = 1.8
        datab[(time >= edge + half_cycle + error) & (time < edge + 2 * half_cycle + error)] = 1.8
        charge_fc = PUMP_STEPS_FC_PER_PS[vctl] * (error - PUMP_NULLS_PS[vctl])
        current[(time >= edge + 100) & (time < edge + 400)] += charge_fc * 1e-15 / 300e-12
    low, high = blocks.PUMP_RAMP_PS
    current[(time >= low) & (time < high)] -= cap_ff * 1e-15 * blocks.PUMP_RAMP_V / ((high - low) * 1e-12)
    return {"time": time, "clock": clock, "data": data, "datab": datab, "control": control, "current": current}


def test_pump_table_known_answer():
    plan = blocks.pump_plan()
    found = blocks.measure_pump_table(pump_waves(plan), 1.8, plan)
    assert found["pump_vctl_v"] == list(blocks.PUMP_VCTL_V)
    # nulls inside either bracket and beyond both ends of the errors
    assert found["pump_offset_ps"] == pytest.approx([PUMP_NULLS_PS[v] for v in blocks.PUMP_VCTL_V], abs=0.2)
    assert found["pump_current_ua"] == pytest.approx([500.0 * PUMP_STEPS_FC_PER_PS[v] for v in blocks.PUMP_VCTL_V],
                                                     rel=0.01)
    assert found["pump_cap_ff"] == pytest.approx(380.0, rel=0.01)
    for rows in found["pump_points"].values():
        assert sorted(rows["errors_ps"]) == pytest.approx([-33.0, 7.0, 47.0], abs=0.2)


def test_pump_null_in_both_orders():
    assert blocks.pump_null([0.0, -40.0, 40.0], [1.0, -1.0, 3.0]) == pytest.approx(-20.0)
    assert blocks.pump_null([40.0, 0.0, -40.0], [1.0, -1.0, -3.0]) == pytest.approx(20.0)
    assert blocks.pump_null([-40.0, 0.0, 40.0], [1.0, 2.0, 3.0]) == pytest.approx(-80.0)
    assert blocks.pump_null([40.0, -40.0, 0.0], [-1.0, -3.0, -2.0]) == pytest.approx(80.0)
    with pytest.raises(blocks.BlockError, match="does not rise"):
        blocks.pump_null([-40.0, 0.0, 40.0], [1.0, -1.0, -3.0])


def test_pump_cycle_without_data_fails():
    plan = blocks.pump_plan()
    waves = pump_waves(plan)
    edge = [c for c in plan if c["measured"]][4]["edge_ps"]
    waves["data"][(waves["time"] > edge - 300) & (waves["time"] < edge + 300)] = 0.0
    with pytest.raises(blocks.BlockError, match="no rise of data"):
        blocks.measure_pump_table(waves, 1.8, plan)


def test_pump_charge_falling_with_error_fails():
    plan = blocks.pump_plan()
    waves = pump_waves(plan)
    waves["current"] = -waves["current"]
    with pytest.raises(blocks.BlockError, match="charge falls"):
        blocks.measure_pump_table(waves, 1.8, plan)


def test_pump_ramp_missing_fails():
    plan = blocks.pump_plan()
    waves = pump_waves(plan)
    waves["control"] = np.full_like(waves["time"], 0.36)
    with pytest.raises(blocks.BlockError, match="over the ramp"):
        blocks.measure_pump_table(waves, 1.8, plan)


def test_pump_wave_without_current_column():
    with pytest.raises(blocks.BlockError, match="no column current"):
        blocks.read_table(CASES / "model_pump_no_current.txt", ["clock", "data", "datab", "control", "current"])


def test_pump_cycles_lie_on_clock_edges():
    """The deck's clk_b rises every UI, so every cycle's edge must lie on one."""
    for cycle in blocks.pump_plan():
        assert cycle["edge_ps"] % blocks.UI_PS == pytest.approx(0.0)


@pytest.mark.parametrize("changes, message", [
    (dict(pump_offset_ps=[0.0, 1.0]), "equal lengths"),
    (dict(pump_vctl_v=[0.4, 0.6], pump_current_ua=[10.0, 20.0], pump_offset_ps=[0.0, 1.0]), "three or more"),
    (dict(pump_vctl_v=[0.4, 0.8, 0.6]), "must rise"),
    (dict(pump_current_ua=[10.0, 0.0, 20.0]), "must be positive"),
])
def test_bad_pump_table(changes, message):
    base = dict(pump_vctl_v=[0.4, 0.6, 0.8], pump_current_ua=[10.0, 15.0, 20.0], pump_offset_ps=[-10.0, -12.0, -9.0])
    params = dataclasses.replace(Params.nominal(), **dict(base, **changes))
    with pytest.raises(ParamsError, match=message):
        params.check()


def test_garbled_pump_table_in_file(tmp_path):
    data = Params.nominal().to_dict()
    data["pump_offset_ps"] = ["-12.0"] + data["pump_offset_ps"][1:]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError, match="pump_offset_ps"):
        Params.load(path)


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
