import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from model.loop import HOLD_UPDATES, PREAMBLE_UI, Lock, Loop, worst_lock, wrap  # noqa: E402
from model.params import PARK_UI, UI_PS, Params, ParamsError, park_vctl  # noqa: E402


def linear_params(gain):
    """A line whose delay falls 1 UI a volt, and a pump current that gives exactly the per-edge gain."""
    params = Params.nominal()
    vctl = [0.2 + 0.05 * n for n in range(29)]
    cap = 500e-15
    current = gain * cap / (UI_PS * 1e-12)
    return dataclasses.replace(
        params, line_vctl_v=vctl, line_delay_ps=[UI_PS * (1.9 - v) for v in vctl],
        line_dhalf_ps=[0.5 * UI_PS * (1.9 - v) for v in vctl], line_icp_ua=[current * 1e6] * len(vctl),
        pump_cap_ff=cap * 1e15, vpark_v=0.9, pump_offset_ps=0.0, amp_duty_error_ps=0.0, line_rise_fall_ps=0.0,
        amp_noise_mv=0.0)


@pytest.mark.parametrize("gain", [0.1, 0.25])
def test_error_falls_as_power_of_one_minus_gain(gain):
    loop = Loop(linear_params(gain))
    assert loop.gain(0.9) == pytest.approx(gain, rel=1e-6)
    start = 0.3
    lock = loop.lock(start)
    updates = HOLD_UPDATES + (PREAMBLE_UI - 2 * HOLD_UPDATES + 1)
    assert lock.updates == updates
    for n, error in enumerate(lock.errors_ui):
        assert error == pytest.approx(start * (1 - gain) ** n, rel=1e-6)
    assert lock.residual_ui == pytest.approx(start * (1 - gain) ** updates, rel=1e-6)


def test_late_data_shortens_the_line():
    loop = Loop(linear_params(0.2))
    late = loop.lock(0.2)
    early = loop.lock(-0.2)
    assert late.delay_ui < 1.0 < early.delay_ui
    assert early.long_side and not late.long_side


def test_detector_window():
    assert wrap(0.49, 0.5) == pytest.approx(0.49)
    assert wrap(0.5, 0.5) == pytest.approx(-0.5)
    assert wrap(-0.51, 0.5) == pytest.approx(0.49)


def test_hold_lets_the_rising_polarity_choose():
    params = dataclasses.replace(linear_params(0.2), amp_duty_error_ps=40.0)
    loop = Loop(params)
    lock = loop.lock(loop.wrap_arrival())
    first = lock.errors_ui[:HOLD_UPDATES]
    assert all(error < 0 for error in first) or all(error > 0 for error in first)
    assert lock.residual_ui < 0.15


def test_lane_threshold_and_vote():
    params = dataclasses.replace(Params.nominal(), amp_noise_mv=0.0, dac_step_mv=3.0)
    lane = LaneModel(params, offset_mv=7.0)
    assert lane.sample_at_vref(-2) == 0
    assert lane.sample_at_vref(-3) == 1
    with pytest.raises(ValueError):
        lane.sample_at_vref(32)


def test_sample_index_keeps_away_from_the_lock_point():
    lane = LaneModel(linear_params(0.2))
    early = lane.loop.lock(0.3)
    late = lane.loop.lock(0.3 + 0.04)
    assert early.delay_ui + 0.3 == pytest.approx(1.0, abs=0.01)
    assert lane.sample_index(5, 0.3, early) == lane.sample_index(5, 0.34, late) == 6


def test_port_lanes_keep_their_word_phase():
    from model.port import LANES, PortModel
    rows = PortModel(Params.nominal()).lanes(1.0)
    assert len(rows) == LANES
    assert rows[0]["offset_mv"] == 1.0 and rows[0]["skew_ps"] == 0.0
    assert len({round(row["offset_mv"], 6) for row in rows}) == LANES
    assert all(row["locks"] and row["same_word_phase"] for row in rows)


# one lock for relock, the 16 lanes and the logic bench

@pytest.fixture(scope="module")
def linear_port():
    from model.port import PortModel
    return PortModel(linear_params(0.2))


def test_relock_and_lanes_lock_on_the_preamble_edges(linear_port, monkeypatch):
    """A constant 0.1 UI on every preamble edge is left as the residual, less (1 - g)^29 of it."""
    monkeypatch.setattr(linear_port, "preamble_offsets_ui", np.full(PREAMBLE_UI, 0.1))
    updates = HOLD_UPDATES + (PREAMBLE_UI - 2 * HOLD_UPDATES + 1)
    expected = 0.1 * (1 - 0.8 ** updates)
    starts, locks, _ = linear_port.relock()
    # arrival 0 puts the data edge on the clk_b edge at park (1 UI)
    index = min(range(len(starts)), key=lambda n: abs(starts[n]))
    assert starts[index] == pytest.approx(0.0, abs=1e-9)
    assert locks[index].residual_ui == pytest.approx(expected, rel=1e-6)
    rows = linear_port.lanes(0.0, arrival_ui=0.0, drift_ui=0.0, bursts=1)
    assert rows[0]["skew_ps"] == 0.0
    assert rows[0]["worst_residual_ui"] == pytest.approx(expected, rel=1e-6)
    assert Loop(linear_port.params).lock(0.0).residual_ui == pytest.approx(0.0, abs=1e-9)


def test_every_lock_of_the_port_carries_the_pad_edges(linear_port, monkeypatch):
    seen = []
    original = Loop.lock

    def recording(self, arrival_ui, edge_offsets_ui=None, edges=PREAMBLE_UI):
        seen.append(edge_offsets_ui)
        return original(self, arrival_ui, edge_offsets_ui, edges)

    monkeypatch.setattr(Loop, "lock", recording)
    linear_port.relock()
    linear_port.lanes(0.0, bursts=2)
    assert len(seen) == 64 + 16 * 2
    assert np.any(linear_port.preamble_offsets_ui != 0.0)
    assert all(edges is not None and np.array_equal(edges, linear_port.preamble_offsets_ui) for edges in seen)


def test_too_few_edge_offsets():
    lane = LaneModel(linear_params(0.2), edge_offsets_ui=np.zeros(PREAMBLE_UI - 1))
    with pytest.raises(ValueError, match="31 edge offsets"):
        lane.lock(0.3)


# park

def test_nominal_line_parks_at_one_and_a_half_ui():
    loop = Loop(Params.nominal())
    assert PARK_UI == 1.5
    assert loop.line_delay(loop.vpark) == pytest.approx(1.5, abs=1e-6)
    assert loop.line_dhalf(loop.vpark) == pytest.approx(0.5, abs=1e-6)
    assert loop.lock_window() == pytest.approx((1.0, 2.0), abs=1e-6)


def test_park_found_at_one_and_a_half_ui_on_a_measured_sweep():
    # a pulse lost at the start, a flat floor of 2.4 UI up to 0.3 V, then 1 UI less a volt
    vctl = [round(0.1 + 0.05 * n, 2) for n in range(30)]
    points = [None] + [{"vctl_v": v, "delay_ps": UI_PS * (2.7 - max(v, 0.3))} for v in vctl[1:]]
    table = blocks.line_table(points)
    assert table[0]["vctl_v"] == 0.15 and table[1]["vctl_v"] == 0.35
    assert blocks.line_park_vctl(table) == pytest.approx(1.2, abs=1e-6)
    assert park_vctl([0.5, 1.0, 1.5], [1200.0, 900.0, 700.0]) == pytest.approx(0.5 + 0.5 * 262.5 / 300.0)


@pytest.mark.parametrize("delay_ps, message", [
    ([900.0, 700.0, 500.0], "does not hold park"),
    ([1200.0, 1300.0, 700.0], "must fall"),
    ([1200.0], "must fall"),
])
def test_park_outside_a_line_table(delay_ps, message):
    with pytest.raises(ParamsError, match=message):
        park_vctl([0.5, 1.0, 1.5][:len(delay_ps)], delay_ps)


def test_lock_range_follows_the_line_dhalf():
    from model.port import PortModel
    params = linear_params(0.2)
    loop = Loop(params)
    # park at 1 UI, Dhalf 0.5 UI there, reach 0.45 to 1.8 UI
    assert loop.lock_window() == pytest.approx((0.5, 1.5))
    assert PortModel.lock_range(None, loop) == pytest.approx((0.5, 1.5))
    shifted = dataclasses.replace(params, line_dhalf_ps=[0.25 * d for d in params.line_delay_ps])
    assert Loop(shifted).lock_window() == pytest.approx((0.75, 1.75))
    assert PortModel.lock_range(None, Loop(shifted)) == pytest.approx((0.75, 1.7))


# worst start phase

def make_lock(residual):
    return Lock(delay_ui=1.0, residual_ui=residual, long_side=False, vctl_v=0.9, errors_ui=[], updates=0)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_start_in_both_orders(order):
    arrivals, locks = [0.2, 0.7], [make_lock(0.03), make_lock(0.11)]
    if order:
        arrivals, locks = arrivals[::-1], locks[::-1]
    arrival, lock = worst_lock(arrivals, locks)
    assert arrival == 0.7 and lock.residual_ui == 0.11


def test_worst_start_needs_one_lock_a_start():
    with pytest.raises(ValueError, match="2 arrivals for 1 locks"):
        worst_lock([0.2, 0.7], [make_lock(0.03)])
    with pytest.raises(ValueError):
        worst_lock([], [])


def synthetic_line(delays_ps, dhalf_ps=300.0, vdd=1.8):
    """Line input pulses and outputs delayed by a known amount in each segment."""
    controls = [0.5 + 0.1 * k for k in range(len(delays_ps))]
    time = np.arange(0.0, len(controls) * blocks.LINE_SEGMENT_PS, 1.0)
    columns = {name: np.zeros_like(time) for name in ("line_in", "out", "data", "middle")}
    control = np.zeros_like(time)
    for k, (vctl, delay) in enumerate(zip(controls, delays_ps)):
        start = k * blocks.LINE_SEGMENT_PS
        control[time >= start] = vctl
        for name, lag in (("line_in", 0.0), ("out", delay), ("data", delay), ("middle", delay - dhalf_ps)):
            high = (time >= start + blocks.LINE_RISE_PS + lag) & (time < start + blocks.LINE_FALL_PS + lag)
            columns[name][high] = vdd
    table = dict(columns, time=time, control=control, icp=np.full_like(time, -50e-6))
    return table, controls


def test_line_delays_out_to_the_floor_at_park():
    delays = [1800.0, 1500.0, 900.0, 500.0]
    table, controls = synthetic_line(delays)
    points = blocks.measure_line(table, 1.8, controls)
    assert [p["delay_ps"] for p in points] == pytest.approx(delays, abs=1.0)
    assert [p["dhalf_ps"] for p in points] == pytest.approx([300.0] * 4, abs=1.0)
    assert blocks.park_bracket(controls, points) == (controls[1], controls[2])


def test_park_bracket_after_lost_points_and_without_a_crossing():
    def point(delay):
        return {"delay_ps": delay}
    controls = [0.1, 0.2, 0.3, 0.4]
    assert blocks.park_bracket(controls, [None, None, point(800.0), point(600.0)]) == (0.2, 0.3)
    assert blocks.park_bracket(controls, [point(2000.0), point(1000.0), point(900.0), None]) == (0.2, 0.3)
    with pytest.raises(blocks.BlockError, match="never falls through park"):
        blocks.park_bracket(controls, [point(2000.0), point(1900.0), None, None])
