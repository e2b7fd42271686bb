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
        pump_cap_ff=cap * 1e15, vpark_v=0.9, pump_vctl_v=vctl, pump_current_ua=[current * 1e6] * len(vctl),
        pump_offset_ps=[0.0] * len(vctl), amp_duty_error_ps=0.0, line_rise_fall_ps=0.0,
        amp_noise_mv=0.0, line_shortest_ps=UI_PS * 0.3, line_pulse_kept_ps=UI_PS * 1.7, **centred())


def centred(rise_lead_ps=0.0, fall_lead_ps=0.0, rearm_ps=1e4):
    """Detector parameters that decide at coincidence on the line's Middle, or lead it by the given amounts."""
    return dict(pd_rise_decision_ps=-rise_lead_ps, pd_fall_decision_ps=-fall_lead_ps, pd_rise_middle_lag_ps=0.0,
                pd_fall_middle_lag_ps=0.0, pd_rise_rearm_dhalf_ps=rearm_ps, pd_fall_rearm_dhalf_ps=rearm_ps)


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
    rows = PortModel(dataclasses.replace(Params.nominal(), **centred())).lanes(1.0)
    assert len(rows) == LANES
    assert rows[0]["offset_mv"] == 1.0 and rows[0]["skew_ps"] == 0.0
    assert len({round(row["offset_mv"], 6) for row in rows}) == LANES
    assert all(row["locks"] and row["same_word_phase"] for row in rows)


def test_a_lifted_window_costs_the_word_phase():
    """With park 0.2 UI above the window's low end a drift of 0.2 UI can wrap from long side to long side,
    which the slips by parity and lock side cannot follow, though every lane still locks."""
    from model.port import PortModel
    params = dataclasses.replace(Params.nominal(), **centred(187.5, 187.5))
    rows = PortModel(params).lanes(1.0)
    assert all(row["locks"] for row in rows)
    assert not all(row["same_word_phase"] for row in rows)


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
    params = Params.nominal()
    loop = Loop(params)
    assert PARK_UI == 1.5
    assert loop.line_delay(loop.vpark) == pytest.approx(1.5, abs=1e-6)
    assert loop.line_dhalf(loop.vpark) == pytest.approx(0.5, abs=1e-6)
    leads = [(lag - decision) / UI_PS for lag, decision in ((params.pd_rise_middle_lag_ps, params.pd_rise_decision_ps),
                                                           (params.pd_fall_middle_lag_ps, params.pd_fall_decision_ps))]
    assert loop.lock_window() == pytest.approx((1.0 + min(leads), 2.0 + max(leads)), abs=1e-6)
    assert Loop(dataclasses.replace(params, **centred())).lock_window() == pytest.approx((1.0, 2.0), abs=1e-6)


def test_park_found_at_one_and_a_half_ui_on_a_measured_sweep():
    # a pulse lost at the start, a flat floor of 2.4 UI up to 0.3 V, then 1 UI less a volt
    vctl = [round(0.1 + 0.05 * n, 2) for n in range(30)]
    points = [None] + [{"vctl_v": v, "delay_ps": UI_PS * (2.7 - max(v, 0.3))} for v in vctl[1:]]
    table = blocks.line_table(points)
    assert table[0]["vctl_v"] == 0.15 and table[1]["vctl_v"] == 0.35
    assert blocks.line_park_vctl(table) == pytest.approx(1.2, abs=1e-6)
    assert park_vctl([0.5, 1.0, 1.5], [1200.0, 900.0, 600.0]) == pytest.approx(0.5 + 0.5 * 262.5 / 300.0)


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
    assert PortModel.static_range(None, loop) == pytest.approx((0.5, 1.5))
    shifted = dataclasses.replace(params, line_dhalf_ps=[0.25 * d for d in params.line_delay_ps])
    assert Loop(shifted).lock_window() == pytest.approx((0.75, 1.75))
    assert PortModel.static_range(None, Loop(shifted)) == pytest.approx((0.75, 1.7))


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


def synthetic_line(delays_ps, dhalf_ps=300.0, vdd=1.8, widths_ps=None):
    """Line input pulses and outputs delayed by a known amount in each segment, the single-UI pulse
    leaving out with the given width (0 for lost)."""
    controls = [0.5 + 0.1 * k for k in range(len(delays_ps))]
    widths_ps = widths_ps or [UI_PS] * len(delays_ps)
    time = np.arange(0.0, len(controls) * blocks.LINE_SEGMENT_PS, 1.0)
    columns = {name: np.zeros_like(time) for name in ("line_in", "out", "data", "middle")}
    control = np.zeros_like(time)
    for k, (vctl, delay, width) in enumerate(zip(controls, delays_ps, widths_ps)):
        start = k * blocks.LINE_SEGMENT_PS
        control[time >= start] = vctl
        for name, lag in (("line_in", 0.0), ("out", delay), ("data", delay), ("middle", delay - dhalf_ps)):
            high = (time >= start + blocks.LINE_RISE_PS + lag) & (time < start + blocks.LINE_FALL_PS + lag)
            columns[name][high] = vdd
        single = start + blocks.LINE_SINGLE_PS
        columns["line_in"][(time >= single) & (time < single + UI_PS)] = vdd
        if width:
            columns["out"][(time >= single + delay) & (time < single + delay + width)] = vdd
    table = dict(columns, time=time, control=control, icp=np.full_like(time, -50e-6))
    return table, controls


def test_line_delays_out_to_the_floor_at_park():
    delays = [1800.0, 1500.0, 900.0, 500.0]
    table, controls = synthetic_line(delays)
    points = blocks.measure_line(table, 1.8, controls, single=True)
    assert [p["delay_ps"] for p in points] == pytest.approx(delays, abs=1.0)
    assert [p["dhalf_ps"] for p in points] == pytest.approx([300.0] * 4, abs=1.0)
    assert [p["pulse_ps"] for p in points] == pytest.approx([UI_PS] * 4, abs=1.0)
    assert blocks.park_bracket(controls, points) == (controls[1], controls[2])


@pytest.mark.parametrize("order", [1, -1])
def test_single_pulse_reach_in_both_orders(order):
    # the pulse is lost at the longest delay, narrowed under 0.8 UI at the next and kept below
    delays, widths = [1800.0, 1500.0, 900.0, 500.0], [0.0, 450.0, 600.0, UI_PS]
    table, controls = synthetic_line(delays, widths_ps=widths)
    points = blocks.measure_line(table, 1.8, controls, single=True)
    assert [p["pulse_ps"] for p in points] == pytest.approx(widths, abs=1.0)
    assert blocks.pulse_kept_ps(points[::order]) == pytest.approx(900.0, abs=1.0)


def test_single_pulse_lost_everywhere():
    table, controls = synthetic_line([1800.0, 1500.0], widths_ps=[0.0, 300.0])
    with pytest.raises(blocks.BlockError, match="lost its single-UI pulse at every point"):
        blocks.pulse_kept_ps(blocks.measure_line(table, 1.8, controls, single=True))
    with pytest.raises(blocks.BlockError, match="timed no single-UI pulse"):
        blocks.pulse_kept_ps(blocks.measure_line(table, 1.8, controls))


def test_park_bracket_after_lost_points_and_without_a_crossing():
    def point(delay):
        return {"delay_ps": delay}
    controls = [0.1, 0.2, 0.3, 0.4]
    assert blocks.park_bracket(controls, [None, None, point(800.0), point(600.0)]) == (0.2, 0.3)
    assert blocks.park_bracket(controls, [point(2000.0), point(1000.0), point(900.0), None]) == (0.2, 0.3)
    with pytest.raises(blocks.BlockError, match="never falls through park"):
        blocks.park_bracket(controls, [point(2000.0), point(1900.0), None, None])


# detector lead and re-arming

@pytest.mark.parametrize("rise_lead, fall_lead", [(62.5, 31.25), (31.25, 62.5)])
def test_decision_lead_lifts_each_window_by_exactly_its_lead(rise_lead, fall_lead):
    base = Loop(linear_params(0.2))
    params = dataclasses.replace(linear_params(0.2), **centred(rise_lead, fall_lead))
    params.pd_rise_middle_lag_ps, params.pd_rise_decision_ps = 20.0, 20.0 - rise_lead
    loop = Loop(params)
    for rising, lead in ((True, rise_lead), (False, fall_lead)):
        shifted = loop.polarity_window(rising)
        assert shifted == pytest.approx(tuple(end + lead / UI_PS for end in base.polarity_window(rising)))
    low, high = min(rise_lead, fall_lead) / UI_PS, max(rise_lead, fall_lead) / UI_PS
    assert loop.lock_window() == pytest.approx((0.5 + low, 1.5 + high))


def test_decision_lead_moves_the_wrap():
    """Park at 1 UI and Dhalf 0.5 UI there: the data edge wraps at 0.5 UI after clk_b, or at 0.4 UI with a
    0.1 UI lead, and a lock on either side of the wrap goes the opposite way."""
    lead = 0.1
    loop = Loop(dataclasses.replace(linear_params(0.2), **centred(lead * UI_PS, lead * UI_PS)))
    assert loop.wrap_arrival() == pytest.approx(0.5 - lead)
    assert Loop(linear_params(0.2)).wrap_arrival() == pytest.approx(0.5)
    below, above = loop.lock(0.5 - lead - 0.01), loop.lock(0.5 - lead + 0.01)
    assert below.errors_ui[0] == pytest.approx(0.39) and above.errors_ui[0] == pytest.approx(-0.59)
    assert not below.long_side and above.long_side


@pytest.mark.parametrize("rearm_ps, rising, falling, skipped", [
    (320.0, 16, 13, 0),   # Dhalf at park is 312.5 ps, under the limit
    (300.0, 8, 5, 13),    # over it: every update leaves the next Middle edge of its polarity untaken
])
def test_rearm_limit_halves_the_updates_above_it(rearm_ps, rising, falling, skipped):
    loop = Loop(dataclasses.replace(linear_params(0.2), **centred(rearm_ps=rearm_ps)))
    lock = loop.lock(0.0)
    assert lock.rising.count(True) == rising
    assert lock.rising.count(False) == falling
    assert lock.updates == rising + falling
    assert lock.skipped == skipped


def test_preamble_end_against_the_settled_error():
    """Errors fall as (1 - g)^k over the preamble's 29 updates and settle at 0: the rising detector's last
    two are updates 25 and 27, the falling one's 26 and 28."""
    gain, start = 0.2, 0.3
    end = Loop(linear_params(gain)).preamble_end(start)
    rising = 0.5 * start * ((1 - gain) ** 25 + (1 - gain) ** 27)
    falling = 0.5 * start * ((1 - gain) ** 26 + (1 - gain) ** 28)
    assert end["rising_ui"] == pytest.approx(rising, rel=1e-6)
    assert end["falling_ui"] == pytest.approx(falling, rel=1e-6)
    assert end["worst_ui"] == pytest.approx(rising, rel=1e-6)
    assert end["lock"].updates == 29
    assert len(end["lock"].errors_ui) > 29 + 1000


def test_preamble_end_picks_the_worse_polarity_in_both_orders():
    loop = Loop(linear_params(0.2))
    late = np.zeros(PREAMBLE_UI)
    late[-1] = 0.2
    plain = loop.preamble_end(0.3)
    falling_worse = loop.preamble_end(0.3, late)
    assert falling_worse["falling_ui"] == pytest.approx(plain["falling_ui"] + 0.1, rel=1e-6)
    assert falling_worse["worst_ui"] == pytest.approx(falling_worse["falling_ui"])
    assert plain["worst_ui"] == pytest.approx(plain["rising_ui"])
    assert abs(plain["rising_ui"]) > abs(plain["falling_ui"])


def test_preamble_end_needs_two_updates_of_each_polarity():
    with pytest.raises(ValueError, match="falling detector made 1 preamble"):
        Loop(linear_params(0.2)).preamble_end(0.3, edges=8)


@pytest.mark.parametrize("rise_lead, fall_lead", [(62.5, 0.0), (0.0, 62.5)])
def test_window_margins_take_the_outer_ends(linear_port, monkeypatch, rise_lead, fall_lead):
    params = dataclasses.replace(linear_port.params, **centred(rise_lead, fall_lead))
    monkeypatch.setattr(linear_port, "params", params)
    monkeypatch.setattr(linear_port, "loop", Loop(params))
    # window 0.5 to 1.5 UI lifted by 0.1 UI for one polarity, reach from 0.3 UI, pulse kept to 1.7 UI
    low, high = linear_port.static_window_margins()
    assert low == pytest.approx(0.5 - 0.3)
    assert high == pytest.approx(1.7 - 1.6)


@pytest.mark.parametrize("delays", [[1.2, 0.62, 1.45, 0.9], [0.9, 1.45, 0.62, 1.2]])
def test_window_margins_take_the_reached_lock_delays(linear_port, monkeypatch, delays):
    """The lane's own lock delays over its start phases, not its static window, in either order."""
    from model.loop import Lock
    locks = [Lock(delay_ui=d, residual_ui=0.0, long_side=d > 1.0, vctl_v=0.9, errors_ui=[], updates=0, rising=[],
                  skipped=0) for d in delays]
    monkeypatch.setattr(linear_port, "relock", lambda: (list(range(len(locks))), locks, (0, locks[0])))
    assert linear_port.reached_range() == pytest.approx((0.62, 1.45))
    low, high = linear_port.window_margins()
    assert low == pytest.approx(0.62 - linear_port.line_reach()[0])
    assert high == pytest.approx(linear_port.line_reach()[1] - 1.45)
    assert linear_port.lock_range() == pytest.approx((0.62, 1.45))


def gain_holder(params):
    """A port with only the loop, for the gain figures."""
    from model.port import PortModel
    holder = type("Holder", (), {})()
    holder.loop = Loop(params)
    holder.lock_range = lambda loop=None: PortModel.static_range(holder, loop)
    holder.loop_gain_samples = lambda loop=None, points=201: PortModel.loop_gain_samples(holder, loop, points)
    return holder


def test_loop_gain_max_takes_the_peak_inside_the_range():
    """A pump current that peaks mid-range, 0.3 there and 0.1 at both ends of the lock range."""
    from model.port import PortModel
    params = linear_params(0.1)
    vctl = np.asarray(params.line_vctl_v)
    base = 0.1 * params.pump_cap_ff * 1e-15 / (UI_PS * 1e-12) * 1e6
    peak = base * (1.0 + 2.0 * np.exp(-((vctl - 0.9) / 0.05) ** 2))
    params = dataclasses.replace(params, pump_current_ua=peak.tolist())
    holder = gain_holder(params)
    short, long = PortModel.loop_gains(holder)
    assert short == pytest.approx(0.1, rel=1e-3) and long == pytest.approx(0.1, rel=1e-3)
    assert PortModel.loop_gain_max(holder) == pytest.approx(0.3, rel=1e-3)


def test_loop_gain_max_is_not_the_zero_at_the_floor():
    """A window whose top passes the floor reads the gain inside the range, not the flat end's zero."""
    from model.port import PortModel
    params = linear_params(0.2)
    vctl = np.asarray(params.line_vctl_v)
    delay = np.where(vctl < 0.5, UI_PS * 1.4, UI_PS * (1.9 - vctl))
    params = dataclasses.replace(params, line_delay_ps=delay.tolist())
    holder = gain_holder(params)
    assert PortModel.loop_gains(holder)[1] == pytest.approx(0.0, abs=1e-6)
    # the interpolation rounds the kink, where the slope reaches 4/3 of the straight part's
    assert 0.2 <= PortModel.loop_gain_max(holder) <= 0.27


def test_pump_tables_are_interpolated_against_vctl():
    params = dataclasses.replace(linear_params(0.2), pump_vctl_v=[0.5, 1.0, 1.5], pump_current_ua=[10.0, 30.0, 50.0],
                                 pump_offset_ps=[-20.0, 0.0, 40.0])
    loop = Loop(params)
    assert loop.pump_current(0.75) == pytest.approx(20e-6)
    assert loop.pump_offset(1.25) * UI_PS == pytest.approx(20.0)
    assert loop.pump_offset(0.2) * UI_PS == pytest.approx(-20.0)
    assert loop.pump_offset(1.8) * UI_PS == pytest.approx(40.0)
    assert loop.offset * UI_PS == pytest.approx(-4.0)
    assert loop.gain(1.25) == pytest.approx(2.0 * loop.gain(0.75))


def test_lock_settles_on_the_null_at_its_own_vctl():
    """With the null 40 ps a volt, the loop settles where data leads the clock by the null at the lock vctl."""
    vctl = [0.2 + 0.05 * n for n in range(29)]
    params = dataclasses.replace(linear_params(0.2), pump_offset_ps=[40.0 * (v - 0.9) for v in vctl])
    loop = Loop(params)
    lock = loop.lock(0.3, edges=400)
    null_ui = 40.0 * (lock.vctl_v - 0.9) / UI_PS
    # the line's delay is 1.9 - vctl UI, so an arrival of 0.3 UI locks at 0.3 + 1.9 - v = null (mod 1)
    assert (0.3 + 1.9 - lock.vctl_v - null_ui) % 1.0 == pytest.approx(0.0, abs=1e-4)
    assert lock.vctl_v == pytest.approx((1.2 + 40.0 * 0.9 / UI_PS) / (1.0 + 40.0 / UI_PS), abs=1e-3)
    flat = Loop(linear_params(0.2)).lock(0.3, edges=400)
    assert flat.vctl_v == pytest.approx(1.2, abs=1e-3)
