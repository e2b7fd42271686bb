import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.lane import LaneModel  # noqa: E402
from model.loop import HOLD_UPDATES, PREAMBLE_UI, Loop, wrap  # noqa: E402
from model.params import UI_PS, Params  # noqa: E402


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
