import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "flows"))

import model_bench  # noqa: E402
from model import blocks  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import UI_PS, Params  # noqa: E402

VDD = 1.8
DHALF_PS = 300.0


def prbs_delay(rising, run, base):
    """Known delay of a PRBS edge: 10 ps a bit of the run before it, falling edges 20 ps later."""
    return base + 10.0 * run + (0.0 if rising else 20.0)


def square(time, changes):
    """A level that steps between 0 and VDD at each (time, level) change."""
    changes = sorted(changes)
    level = np.zeros_like(time)
    for when, value in changes:
        level[time >= when] = value * VDD
    return level


def synthetic_sweep(delays_ps, pattern, preamble_shift_ps=-50.0, widths_ps=None, lose=None):
    """Line input and outputs over one segment a delay: the isolated edges and the single pulse leave
    out after the segment's delay, the 1010's edges preamble_shift_ps after that and the PRBS's edges
    after prbs_delay. lose=(segment, timed edge) drops that edge's whole pulse at out, data and middle."""
    controls = [0.5 + 0.1 * k for k in range(len(delays_ps))]
    widths_ps = widths_ps or [UI_PS] * len(delays_ps)
    segment = blocks.line_segment_ps(pattern)
    bits, timed = blocks.line_pattern(pattern)
    timed_bits = [bit for bit, _, _ in timed]
    time = np.arange(0.0, len(controls) * segment, 1.0)
    inputs, outputs = [], []
    for k, (delay, width) in enumerate(zip(delays_ps, widths_ps)):
        start = k * segment
        single = start + blocks.LINE_SINGLE_PS
        inputs += [(single, 1), (single + UI_PS, 0), (start + blocks.LINE_RISE_PS, 1), (start + blocks.LINE_FALL_PS, 0)]
        if width:
            outputs += [(single + delay, 1), (single + delay + width, 0)]
        outputs += [(start + blocks.LINE_RISE_PS + delay, 1), (start + blocks.LINE_FALL_PS + delay, 0)]
        origin = start + blocks.LINE_PATTERN_PS
        level = 0
        for n, bit in enumerate(bits + [0]):
            if bit == level:
                continue
            when = origin + n * UI_PS
            inputs.append((when, bit))
            run = 1
            while n - run - 1 >= 0 and bits[n - run - 1] == level:
                run += 1
            late = delay + preamble_shift_ps if n < blocks.LINE_PREAMBLE_UI else prbs_delay(bool(bit), run, delay)
            lost = lose is not None and lose[0] == k and n in (timed_bits[lose[1]], timed_bits[lose[1]] + 1)
            if not lost:
                outputs.append((when + late, bit))
            level = bit
    out = square(time, outputs)
    middle = square(time, [(when - DHALF_PS, level) for when, level in outputs])
    table = {"time": time, "line_in": square(time, inputs), "out": out, "data": out.copy(), "middle": middle,
             "control": np.concatenate([np.full(int(segment), v) for v in controls]),
             "icp": np.full_like(time, -50e-6)}
    return table, controls


# patterns

def test_prbs_holds_one_period_of_runs_after_the_preamble():
    bits, timed = blocks.line_pattern("prbs")
    assert bits[:blocks.LINE_PREAMBLE_UI] == [1, 0] * 10 + [1]
    assert [bit for bit, _, _ in timed[:4]] == [14, 15, 16, 17]
    prbs = timed[4:]
    assert len(prbs) == 64 and sum(rising for _, rising, _ in prbs) == 32
    runs = {}
    for _, rising, run in prbs:
        runs[(rising, run)] = runs.get((rising, run), 0) + 1
    assert runs == {(True, 1): 16, (True, 2): 8, (True, 3): 4, (True, 4): 2, (True, 5): 1, (True, 6): 1,
                    (False, 1): 16, (False, 2): 8, (False, 3): 4, (False, 4): 2, (False, 5): 1, (False, 7): 1}


def test_preamble_alone_ends_low():
    bits, timed = blocks.line_pattern("1010")
    assert bits[-1] == 0 and len(timed) == 4
    assert blocks.line_segment_ps("1010") == 26000.0
    assert blocks.line_segment_ps("prbs") == 108000.0
    assert blocks.line_segment_ps(None) == blocks.LINE_SEGMENT_PS
    with pytest.raises(blocks.BlockError, match="no line pattern 'prbs15'"):
        blocks.line_pattern("prbs15")


def test_bench_dline_carries_the_same_pattern():
    """bench/dline.sp writes the pattern out by hand 38 UI after its start: the same bits and timed edges."""
    text = (ROOT / "bench" / "dline.sp").read_text()
    bits, timed = blocks.line_pattern("prbs")
    vectors = {}
    for name in ("edgebit", "edgerise", "edgerun"):
        line = next(line for line in text.splitlines() if line.startswith(f"compose {name} values"))
        vectors[name] = [int(value) for value in line.split()[3:]]
    assert vectors["edgebit"] == [38 + bit for bit, _, _ in timed]
    assert vectors["edgerise"] == [int(rising) for _, rising, _ in timed]
    assert vectors["edgerun"] == [run for _, _, run in timed]
    source = text[text.index("vpatterns pattern isolated pwl("):text.index("rsource")]
    values = source.replace("{pon * vdd}", "1").replace("pwl(", " ").replace("+", " ").replace(")", " ").split()[3:]
    when = np.array([float(value[:-1]) if value.endswith("n") else float(value) for value in values[0::2]])
    level = np.array([float(value) for value in values[1::2]])
    centres = (38 + np.arange(len(bits)) + 0.5) * UI_PS * 1e-3
    assert np.interp(centres, when, level).tolist() == bits


# figures of each pattern

def test_preamble_and_prbs_delays_and_run_groups():
    table, controls = synthetic_sweep([1800.0, 900.0], "prbs")
    points = blocks.measure_line(table, VDD, controls, single=True, pattern="prbs")
    for point, delay in zip(points, (1800.0, 900.0)):
        assert point["delay_ps"] == pytest.approx(delay, abs=0.01)
        assert point["1010"]["delay_ps"] == pytest.approx(delay - 50.0, abs=0.01)
        assert point["1010"]["dhalf_ps"] == pytest.approx(DHALF_PS, abs=0.01)
        prbs = point["prbs"]
        groups = prbs["groups"]
        assert groups[("rise", 6)] == pytest.approx((delay + 60.0, 1), abs=0.01)
        assert groups[("fall", 7)] == pytest.approx((delay + 90.0, 1), abs=0.01)
        assert groups[("fall", 1)] == pytest.approx((delay + 30.0, 16), abs=0.01)
        # rising runs 1 to 6 weighted 16, 8, 4, 2, 1, 1 and falling runs 1 to 5 and 7 likewise, over 32 each
        rise = delay + 10.0 * (16 + 16 + 12 + 8 + 5 + 6) / 32
        fall = delay + 20.0 + 10.0 * (16 + 16 + 12 + 8 + 5 + 7) / 32
        assert prbs["delay_ps"] == pytest.approx(0.5 * (rise + fall), abs=0.01)
        assert prbs["rise_fall_ps"] == pytest.approx(rise - fall, abs=0.01)
        assert prbs["dhalf_ps"] == pytest.approx(DHALF_PS, abs=0.01)
        # the narrowest is the single zero after five ones (bits 70 to 75): its falling edge comes 70 ps
        # late and its rising edge 10 ps late, as no single one follows six zeros
        assert blocks.line_pattern("prbs")[0][69:77] == [0, 1, 1, 1, 1, 1, 0, 1]
        assert prbs["narrowest_ps"] == pytest.approx(UI_PS + 10.0 - 70.0, abs=0.01)


def test_a_lost_preamble_edge_takes_only_that_point():
    table, controls = synthetic_sweep([1800.0, 900.0], "1010", lose=(0, 0))
    points = blocks.measure_line(table, VDD, controls, single=True, pattern="1010")
    assert points[0]["1010"] is None and points[1]["1010"] is not None
    assert blocks.pattern_points(points, "1010")[0] is None
    table, controls = synthetic_sweep([1800.0, 900.0], "prbs", lose=(1, 30))
    points = blocks.measure_line(table, VDD, controls, single=True, pattern="prbs")
    assert points[1]["prbs"] is None and points[1]["1010"] is not None and points[0]["prbs"] is not None


def test_a_garbled_pattern_input_fails():
    table, controls = synthetic_sweep([1800.0], "1010")
    origin = blocks.LINE_PATTERN_PS
    table["line_in"][(table["time"] > origin + 13.5 * UI_PS) & (table["time"] < origin + 15.5 * UI_PS)] = 0.0
    with pytest.raises(blocks.BlockError, match="no rise of the line input"):
        blocks.measure_line(table, VDD, controls, single=True, pattern="1010")


# reach over the patterns

@pytest.mark.parametrize("shift", [-50.0, 50.0])
def test_preamble_edges_move_the_reach_by_exactly_their_shift(shift):
    """1010 edges 50 ps earlier than the isolated ones shorten the long end by exactly that, and 50 ps
    later ones lengthen the short end by exactly that; the other end stays with the isolated edges."""
    delays = [1800.0, 1500.0, 900.0, 500.0]
    table, controls = synthetic_sweep(delays, "1010", preamble_shift_ps=shift, widths_ps=[0.0, UI_PS, UI_PS, UI_PS])
    points = blocks.measure_line(table, VDD, controls, single=True, pattern="1010")
    reaches = {name: blocks.line_reach(points, name) for name in ("isolated", "1010")}
    assert reaches["isolated"] == pytest.approx((500.0, 1500.0), abs=0.01)
    assert reaches["1010"] == pytest.approx((500.0 + shift, 1500.0 + shift), abs=0.01)
    short, long = blocks.worst_reach(reaches)
    assert short == pytest.approx(500.0 + max(shift, 0.0), abs=0.01)
    assert long == pytest.approx(1500.0 + min(shift, 0.0), abs=0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reach_in_both_orders(order):
    reaches = {"isolated": (430.0, 1409.0), "1010": (432.0, 1376.0), "prbs": (431.0, 1388.0)}
    assert blocks.worst_reach(dict(list(reaches.items())[::order])) == (432.0, 1376.0)
    reaches = {"isolated": (433.0, 1370.0), "1010": (432.0, 1376.0), "prbs": (431.0, 1388.0)}
    assert blocks.worst_reach(dict(list(reaches.items())[::order])) == (433.0, 1370.0)
    with pytest.raises(blocks.BlockError, match="no line pattern"):
        blocks.worst_reach({})


def test_reach_of_a_pattern_never_timed():
    table, controls = synthetic_sweep([1800.0, 900.0], "1010")
    points = blocks.measure_line(table, VDD, controls, single=True, pattern="1010")
    with pytest.raises(blocks.BlockError, match="timed no prbs edges"):
        blocks.line_reach(points, "prbs")
    with pytest.raises(blocks.BlockError, match="no line pattern 'burst'"):
        blocks.pattern_points(points, "burst")


# the model on the worst pattern

def test_window_margins_take_the_worst_pattern():
    """A linear line parked at 1 UI with Dhalf 0.5 UI there: window 0.5 to 1.5 UI, and the margins from the
    worst pattern's reach, not from the table's ends."""
    from model.port import PortModel
    from tests.test_model_loop import linear_params
    params = dataclasses.replace(linear_params(0.2), line_shortest_ps=0.3 * UI_PS + 50.0,
                                 line_pulse_kept_ps=1.7 * UI_PS - 50.0)
    port = PortModel.__new__(PortModel)
    port.params, port.loop = params, Loop(params)
    low, high = port.static_window_margins()
    assert low == pytest.approx(0.2 - 50.0 / UI_PS)
    assert high == pytest.approx(0.2 - 50.0 / UI_PS)
    assert port.line_reach() == pytest.approx((0.3 + 50.0 / UI_PS, 1.7 - 50.0 / UI_PS))
    assert Loop(params).reach() == pytest.approx((0.3, 1.7))


@pytest.mark.parametrize("depth, expected_min, expected_max", [(-0.75, 0.05, 0.2), (2.0, 0.2, 0.6)])
def test_loop_gain_min_takes_the_dip_inside_the_range(depth, expected_min, expected_max):
    """A pump current 0.2 of gain at both ends of the lock range that dips to 0.05 mid-range, or peaks at 0.6."""
    from model.port import PortModel
    from tests.test_model_loop import gain_holder, linear_params
    params = linear_params(0.2)
    vctl = np.asarray(params.line_vctl_v)
    scale = 1.0 + depth * np.exp(-((vctl - 0.9) / 0.05) ** 2)
    params = dataclasses.replace(params, pump_current_ua=(np.asarray(params.pump_current_ua) * scale).tolist())
    holder = gain_holder(params)
    short, long = PortModel.loop_gains(holder)
    assert short == pytest.approx(0.2, rel=1e-3) and long == pytest.approx(0.2, rel=1e-3)
    assert PortModel.loop_gain_min(holder) == pytest.approx(expected_min, rel=1e-3)
    assert PortModel.loop_gain_max(holder) == pytest.approx(expected_max, rel=1e-3)


def test_nominal_parameters_carry_the_line_reach():
    params = Params.nominal()
    assert params.line_shortest_ps == params.line_delay_ps[-1]
    with pytest.raises(Exception, match="line_shortest_ps must be positive"):
        dataclasses.replace(params, line_shortest_ps=0.0).check()


# the model bench's line figures

def long_end(prbs=True):
    point = {"vctl_v": 0.3, "delay_ps": 1400.0, "1010": {"delay_ps": 1370.0, "rise_fall_ps": 2.0, "dhalf_ps": 460.0}}
    point["prbs"] = None
    if prbs:
        point["prbs"] = {"delay_ps": 1385.0, "rise_fall_ps": -1.0, "dhalf_ps": 462.0, "narrowest_ps": 525.0,
                         "groups": {("fall", 1): (1350.0, 16), ("rise", 2): (1420.0, 8)}}
    return point


def test_model_bench_prints_each_pattern_and_the_long_end(tmp_path):
    params = Params.nominal()
    found = {"line_reaches": {"isolated": (430.0, 1400.0), "1010": (431.0, 1370.0), "prbs": (430.5, 1385.0)},
             "line_long_end": long_end()}
    figures = model_bench.line_figures(found, params)
    assert figures["line_reach_long_1010_ui"] == pytest.approx(1370.0 / UI_PS)
    assert figures["line_reach_short_prbs_ui"] == pytest.approx(430.5 / UI_PS)
    assert figures["line_prbs_pulse_ui"] == pytest.approx(0.84)
    assert figures["line_park_1010_ui"] == pytest.approx(1.5, abs=1e-6)
    details = model_bench.line_details(found)["long_end"]
    assert details["prbs_runs"][0] == {"edge": "fall", "run": 1, "delay_ui": 1350.0 / UI_PS, "edges": 16}
    # a PRBS that lost edges at the long end scores its narrowest pulse as lost
    found["line_long_end"] = long_end(prbs=False)
    assert model_bench.line_figures(found, params)["line_prbs_pulse_ui"] == 0.0
    assert model_bench.line_details(found)["long_end"]["prbs_ui"] is None
