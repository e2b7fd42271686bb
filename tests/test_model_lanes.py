import dataclasses
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.params import Params  # noqa: E402
from model.port import LANE_DRIFTS_UI, LANES, PortModel, drift_name, lane_figures  # noqa: E402


def rows(locked, kept):
    """Sixteen lanes, the first `locked` locking and the first `kept` of those keeping the word phase."""
    return [{"lane": n, "locks": n < locked, "same_word_phase": n < kept} for n in range(LANES)]


def centred(rise_lead_ps=0.0, fall_lead_ps=0.0):
    return dict(pd_rise_decision_ps=-rise_lead_ps, pd_fall_decision_ps=-fall_lead_ps, pd_rise_middle_lag_ps=0.0,
                pd_fall_middle_lag_ps=0.0, pd_rise_rearm_dhalf_ps=1e4, pd_fall_rearm_dhalf_ps=1e4)


def test_drift_names():
    assert [drift_name(drift) for drift in LANE_DRIFTS_UI] == ["up_20", "down_20", "up_24", "down_24"]
    with pytest.raises(ValueError, match="do not drift"):
        drift_name(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_drift_in_either_order(order):
    drifting = dict(list({0.2: rows(16, 16), -0.24: rows(14, 9), 0.24: rows(15, 15)}.items())[::order])
    figures = lane_figures(drifting)
    assert figures["lanes_locked"] == 14
    assert figures["lanes_same_word_phase"] == 0
    assert (figures["lanes_kept_up_20"], figures["lanes_kept_up_24"], figures["lanes_kept_down_24"]) == (16, 15, 9)


def test_word_phase_needs_every_lane_locked_at_every_drift():
    assert lane_figures({0.2: rows(16, 16), -0.2: rows(16, 16)})["lanes_same_word_phase"] == 1
    # a lane that keeps its phase but does not lock counts against both figures
    unlocked = rows(16, 16)
    unlocked[5]["locks"] = False
    figures = lane_figures({0.2: rows(16, 16), -0.2: unlocked})
    assert (figures["lanes_locked"], figures["lanes_same_word_phase"], figures["lanes_kept_down_20"]) == (15, 0, 15)


@pytest.mark.parametrize("drifting", [{}, {0.2: rows(16, 16), 0.24: []}])
def test_no_lanes_is_an_error(drifting):
    with pytest.raises(ValueError, match="gave no lanes"):
        lane_figures(drifting)


def test_check_runs_each_drift_both_ways():
    port = PortModel(dataclasses.replace(Params.nominal(), **centred()))
    figures, details = port.lane_check(1.0)
    assert list(details) == ["up_20", "down_20", "up_24", "down_24"]
    assert all(len(lanes) == LANES for lanes in details.values())
    assert figures["lanes_locked"] == LANES and figures["lanes_same_word_phase"] == 1
    assert details["up_24"][0]["first_latency_ui"] == details["down_24"][0]["first_latency_ui"]


def test_a_lifted_window_loses_the_phase_at_every_drift():
    """With both detectors' windows lifted by 0.4 UI, park lies so near the low end of the window that the
    lanes reach from the preamble that every lane still locks, but no drift keeps the phase."""
    port = PortModel(dataclasses.replace(Params.nominal(), **centred(250.0, 250.0)))
    figures, _ = port.lane_check(1.0)
    assert figures["lanes_locked"] == LANES
    assert figures["lanes_same_word_phase"] == 0
    assert [figures[f"lanes_kept_{drift_name(drift)}"] for drift in LANE_DRIFTS_UI] == [0, 0, 0, 0]
