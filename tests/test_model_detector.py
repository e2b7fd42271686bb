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
from model.params import UI_PS  # noqa: E402

VDD = 1.8
RAMP_PS = 10.0


def square(time, changes, initial=0):
    """0 to VDD from (time, level) changes, each a linear ramp centred on its time."""
    wave = np.full_like(time, initial * VDD)
    level = initial
    for when, value in sorted(changes):
        wave += (value - level) * VDD * np.clip((time - when) / RAMP_PS + 0.5, 0.0, 1.0)
        level = value
    return wave


def pulses(starts, width=200.0):
    return [change for start in starts for change in ((start, 1), (start + width, 0))]


class Detectors:
    """Sources to pins with fixed delays, and detectors that take the clk_b edge when Middle at the pin
    leads it by more than their decision point, or the Middle edge when the line's Dhalf is within
    their re-arm limit."""

    def __init__(self, decision=(-61.3, -47.8), rearm=(411.0, 389.0)):
        self.decision = dict(zip(("rise", "fall"), decision))
        self.rearm = dict(zip(("rise", "fall"), rearm))
        self.lead = {"rise": 123.0, "fall": 119.5}
        self.line_lead, self.data_lead, self.line_data_lead, self.clock_lead = 68.0, 69.5, 64.0, 0.7
        self.runs = []

    def table(self, middle, data, stop, judge):
        time = np.arange(0.0, stop, 1.0)
        clock = [n * UI_PS + self.clock_lead for n in range(int(stop / UI_PS) + 1)]
        columns = {"clock": square(time, [c for edge in clock for c in ((edge, 1), (edge + UI_PS / 2, 0))])}
        columns["middle"] = square(time, [(w + self.lead["rise" if v else "fall"], v) for w, v in middle])
        columns["middleb"] = square(time, [(w + self.lead["rise" if v else "fall"], 1 - v) for w, v in middle], 1)
        columns["middle_line"] = square(time, [(w + self.line_lead, v) for w, v in middle])
        columns["data"] = square(time, [(w + self.data_lead, v) for w, v in data])
        columns["datab"] = square(time, [(w + self.data_lead, 1 - v) for w, v in data], 1)
        columns["data_line"] = square(time, [(w + self.line_data_lead, v) for w, v in data])
        ups = {"rise": [], "fall": []}
        dns = {"rise": [], "fall": []}
        for (when, level), (data_when, _) in zip(middle, data):
            name = "rise" if level else "fall"
            up, dn = judge(name, when + self.lead[name], data_when + self.data_lead, when, data_when, clock)
            ups[name] += up
            dns[name] += dn
        for name in ("rise", "fall"):
            columns[f"up_{name}"] = square(time, pulses(ups[name]))
            columns[f"dn_{name}"] = square(time, pulses(dns[name]))
        return dict(columns, time=time)

    def decide(self, name, pin, data_pin, source, data_source, clock):
        edge = min(clock, key=lambda c: abs(c - pin))
        taken = pin - edge < self.decision[name]
        return [edge + (300.0 if taken else UI_PS + 300.0)], [data_pin + 280.0]

    def arm(self, name, pin, data_pin, source, data_source, clock):
        dhalf = (data_source + self.line_data_lead) - (source + self.line_lead)
        return ([data_pin + 300.0], [data_pin + 320.0]) if dhalf <= self.rearm[name] + 1e-6 else ([], [])

    def run(self, folder, base, vdd, run, clock, middle, data, stop):
        self.runs.append(run)
        return self.table(middle, data, stop, self.arm if run == "rearm" else self.decide)

    def leads(self):
        return {name: {"line_lead_ps": self.line_lead, "line_data_lead_ps": self.line_data_lead,
                       "data_lead_ps": self.data_lead, "clock_lead_ps": self.clock_lead} for name in self.lead}


@pytest.mark.parametrize("decision", [(-61.3, -47.8), (-47.8, -61.3)])
def test_decision_points_by_polarity(tmp_path, monkeypatch, decision):
    detectors = Detectors(decision=decision)
    monkeypatch.setattr(model_bench, "run_detector", detectors.run)
    found = model_bench.measure_decisions(tmp_path, {}, VDD)
    assert detectors.runs == ["decide1", "decide2", "decide3"]
    for name, expected in zip(("rise", "fall"), decision):
        assert found[name]["decision_ps"] == pytest.approx(expected, abs=0.6)
        assert found[name]["bracket_ps"] <= 1.1
        assert found[name]["middle_lag_ps"] == pytest.approx(detectors.lead[name] - detectors.line_lead, abs=0.1)
        assert found[name]["lead_ps"] == pytest.approx(detectors.lead[name], abs=0.1)
    assert (tmp_path / "decisions.json").is_file()


def test_decision_read_from_one_grid():
    detectors = Detectors(decision=(-55.0, -35.0))
    detectors.clock_lead = 0.0
    edges = blocks.decision_edges(2 * 9)
    offsets = [-95.0, -85.0, -75.0, -65.0, -45.0, -25.0, -15.0, 5.0, 15.0]
    sources = [edge + offset - detectors.lead["rise" if k % 2 == 0 else "fall"]
               for k, (edge, offset) in enumerate(zip(edges, np.repeat(offsets, 2)))]
    middle = [(when, 1 - k % 2) for k, when in enumerate(sources)]
    data = [(when + UI_PS / 2, level) for when, level in middle]
    table = detectors.table(middle, data, edges[-1] + 3 * UI_PS, detectors.decide)
    rows = blocks.measure_decisions(table, VDD, edges, sources, [when for when, _ in data])
    assert [row["pin_ps"] for row in rows["rise"]] == pytest.approx(offsets, abs=0.1)
    assert [row["taken"] for row in rows["rise"]] == [True] * 4 + [False] * 5
    assert [row["taken"] for row in rows["fall"]] == [True] * 5 + [False] * 4
    assert blocks.decision(rows["rise"], "rise")["decision_ps"] == pytest.approx(-55.0, abs=0.1)
    assert blocks.decision(rows["fall"], "fall")["decision_ps"] == pytest.approx(-35.0, abs=0.1)
    assert blocks.decision_targets(rows["rise"], "rise", 5) == pytest.approx([-61.0, -57.0, -53.0, -49.0], abs=0.1)


def rows_of(*cases):
    return [{"pin_ps": offset, "line_ps": offset - 50.0, "taken": taken} for offset, taken in cases]


@pytest.mark.parametrize("rows, message", [
    (rows_of((-80.0, True), (-60.0, True)), "nearest clk_b edge at every Middle offset up to -60.0 ps"),
    (rows_of((-80.0, False), (-60.0, False)), "next clk_b edge at every Middle offset from -80.0 ps"),
    (rows_of((-80.0, True), (-70.0, False), (-60.0, True), (-50.0, False)), "changes 3 times"),
    ([], "no decision cycles"),
])
def test_decision_that_cannot_be_read(rows, message):
    with pytest.raises(blocks.BlockError, match=message):
        blocks.decision(rows, "rise")


def test_decision_without_an_up_pulse():
    detectors = Detectors()
    edges = blocks.decision_edges(2)
    sources = [edge - 100.0 - detectors.lead["rise" if k == 0 else "fall"] for k, edge in enumerate(edges)]
    middle = [(sources[0], 1), (sources[1], 0)]
    data = [(when + UI_PS / 2, level) for when, level in middle]
    table = detectors.table(middle, data, edges[-1] + 3 * UI_PS, lambda *args: ([], [args[2] + 280.0]))
    with pytest.raises(blocks.BlockError, match="no rise of up_rise"):
        blocks.measure_decisions(table, VDD, edges, sources, [when for when, _ in data])


def expected_limit(limit, rising):
    """The last ramp value of the polarity within the limit, the top when none passes it, 0 when the first does."""
    ramp = blocks.rearm_ramp()[2 * blocks.REARM_SETTLE:]
    values = ramp[0::2] if rising else ramp[1::2]
    if values[0] > limit:
        return 0.0
    return max(value for value in values if value <= limit)


@pytest.mark.parametrize("rearm", [(411.0, 389.0), (389.0, 411.0)])
def test_rearm_limit_by_polarity(tmp_path, monkeypatch, rearm):
    detectors = Detectors(rearm=rearm)
    monkeypatch.setattr(model_bench, "run_detector", detectors.run)
    found = model_bench.measure_rearm(tmp_path, {}, VDD, detectors.leads())
    assert detectors.runs == ["rearm"]
    for name, limit in zip(("rise", "fall"), rearm):
        assert found[name] == pytest.approx(expected_limit(limit, name == "rise"), abs=0.1)
        assert found[f"{name}_missed"]
    assert (tmp_path / "rearm.json").is_file()


def test_rearm_limit_at_both_ends_of_the_ramp(tmp_path, monkeypatch):
    detectors = Detectors(rearm=(1000.0, 100.0))
    monkeypatch.setattr(model_bench, "run_detector", detectors.run)
    found = model_bench.measure_rearm(tmp_path, {}, VDD, detectors.leads())
    # no edge missed up to the top of the ramp, and the first judged edge missed
    assert found["rise"] == pytest.approx(blocks.REARM_RANGE_PS[1], abs=0.1) and not found["rise_missed"]
    assert found["fall"] == 0.0 and found["fall_missed"]


def test_rearm_limit_readers():
    rows = [{"dhalf_ps": 300.0, "taken": True}, {"dhalf_ps": 308.0, "taken": False}, {"dhalf_ps": 316.0, "taken": True}]
    assert blocks.rearm_limit(rows, "rise") == (300.0, True)
    with pytest.raises(blocks.BlockError, match="no judged Middle edges of the fall detector"):
        blocks.rearm_limit([], "fall")


@pytest.mark.parametrize("rise, fall", [(420.0, 380.0), (380.0, 420.0)])
def test_worse_rearm_limit_in_both_orders(rise, fall):
    from model.params import Params
    params = Params.nominal()
    params.pd_rise_rearm_dhalf_ps, params.pd_fall_rearm_dhalf_ps = rise, fall
    assert model_bench.rearm_figure(params) == 380.0


def test_garbled_detector_table():
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.read_table(CASES / "model_detector_garbled.txt", blocks.DETECTOR_COLUMNS)


def test_detector_table_without_a_column(tmp_path):
    path = tmp_path / "decide1.txt"
    path.write_text("time " + " ".join(blocks.DETECTOR_COLUMNS[:-1]) + "\n" + " ".join(["0"] * 11) + "\n")
    with pytest.raises(blocks.BlockError, match="no column dn_fall"):
        blocks.read_table(path, blocks.DETECTOR_COLUMNS)
