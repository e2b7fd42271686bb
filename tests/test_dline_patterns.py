import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.params import UI_PS  # noqa: E402

BENCH = ROOT / "bench" / "dline.sp"
START_UI = 38
UI = UI_PS * 1e-12

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def bench_code(first, last):
    text = BENCH.read_text()
    return text[text.index(first):text.index(last)]


def run(tmp_path, netlist, control):
    deck = "dline control test\n" + netlist + ".control\nset num_threads=1\n" + control + ".endc\n.end\n"
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}
    return figures, result.stdout


def vector(name, values):
    # compose reads "1 -2" as one value, 1 - 2, so negative values are bracketed
    return f"compose {name} values " + " ".join(f"({value:.6e})" for value in values) + "\n"


# the edges of one run: the bench's own code on sources of known delay

def edge_sources(delays, lose=None):
    """in, out, data and middle as sources: every edge of the pattern leaves out after delays(rising, run,
    preamble) and middle 300 ps before out. lose drops the single-UI pulse that starts at that timed edge."""
    bits, timed = blocks.line_pattern("prbs")
    lost = set()
    if lose is not None:
        lost = {timed[lose][0], timed[lose][0] + 1}
    inputs, outputs = [], []
    level = 0
    for n, bit in enumerate(bits):
        if bit == level:
            continue
        run = 1
        while n - run - 1 >= 0 and bits[n - run - 1] == level:
            run += 1
        when = (START_UI + n) * UI
        inputs.append((when, bit))
        if n not in lost:
            outputs.append((when + delays(bool(bit), run, n < blocks.LINE_PREAMBLE_UI), bit))
        level = bit

    def pwl(changes, shift=0.0):
        points = ["0 0"]
        for when, value in changes:
            points.append(f"{when + shift:.6e} {1.8 * (1 - value):g} {when + shift + 20e-12:.6e} {1.8 * value:g}")
        return "pwl(" + " ".join(points) + ")"

    return (f"vin in 0 {pwl(inputs)}\nvout out 0 {pwl(outputs)}\nvdata data 0 {pwl(outputs)}\n"
            f"vmiddle middle 0 {pwl(outputs, -300e-12)}\n")


def run_edges(tmp_path, delays, lose=None, reference_ps=1800.0):
    bits, timed = blocks.line_pattern("prbs")
    control = (
        "tran 10p 121n 0 10p\n"
        "set halfvalue = 0.9\nlet ui = 625e-12\n"
        f"let dr = {reference_ps}e-12\nlet df = {reference_ps}e-12\nlet hr = 300e-12\nlet hf = 300e-12\n"
        + vector("edgebit", [START_UI + bit for bit, _, _ in timed])
        + vector("edgerise", [int(rising) for _, rising, _ in timed])
        + vector("edgerun", [run for _, _, run in timed])
        + "let edges = length(edgebit)\nlet count = edges\nlet r = 0\nlet runs = 3\nlet points = 1\nlet k = 0\n"
          "let cv = 0\nlet edgedelay = vector(edges) * 0\nlet edgedhalf = vector(edges) * 0\n"
          "let edgeout = vector(edges) * 0\nlet groupsum = vector(16) * 0\nlet groupcount = vector(16) * 0\n"
          "let result = vector(9) * 0\nlet patterns = vector(27) * 0\nlet groupmeans = vector(48) * 0\n"
          "let measured = vector(1) * 0\nlet delay1010 = vector(1) * 0\nlet dhalf1010 = vector(1) * 0\n"
        + bench_code("* pattern edges", "    destroy")
        + "".join(f"let value = patterns[{n}]\necho \"pattern{n} = $&value\"\n" for n in range(9))
        + "".join(f"let value = groupmeans[{g}]\necho \"group{g} = $&value\"\n" for g in range(16))
    )
    figures, output = run(tmp_path, edge_sources(delays, lose), control)
    assert "pattern0" in figures, output[-3000:]
    return figures


def known_delays(rising, run, preamble):
    """1010 edges 50 ps before 1800 ps, PRBS edges 10 ps a bit of the run before them, falling 20 ps later."""
    if preamble:
        return 1750e-12
    return (1800 + 10 * run + (0 if rising else 20)) * 1e-12


def test_edges_grouped_by_run_and_polarity(tmp_path):
    figures = run_edges(tmp_path, known_delays)
    assert figures["pattern0"] == pytest.approx(1750e-12, abs=0.2e-12)
    assert figures["pattern1"] == pytest.approx(300e-12, abs=0.2e-12)
    assert figures["pattern2"] == pytest.approx(0.0, abs=0.2e-12)
    assert figures["pattern3"] == 0
    rise = 1800 + 10 * (16 + 16 + 12 + 8 + 5 + 6) / 32
    fall = 1820 + 10 * (16 + 16 + 12 + 8 + 5 + 7) / 32
    assert figures["pattern4"] == pytest.approx(0.5 * (rise + fall) * 1e-12, abs=0.2e-12)
    assert figures["pattern6"] == pytest.approx((rise - fall) * 1e-12, abs=0.2e-12)
    assert figures["pattern7"] == 0
    # the single zero after five ones: falling 70 ps late, rising 10 ps late
    assert figures["pattern8"] == pytest.approx((UI_PS + 10 - 70) * 1e-12, abs=0.2e-12)
    for run, count in ((1, 16), (2, 8), (6, 1)):
        assert figures[f"group{run}"] == pytest.approx((1800 + 10 * run) * 1e-12, abs=0.2e-12)
    assert figures["group15"] == pytest.approx(1890e-12, abs=0.2e-12)
    assert figures["group7"] == 0 and figures["group14"] == 0


def test_edges_of_a_line_slower_than_the_reference(tmp_path):
    """PRBS edges up to 290 ps later than the isolated delay are still each paired with their own input
    edge, though the next edge of that polarity comes out 2 UI less 290 ps later."""
    figures = run_edges(tmp_path, lambda rising, run, preamble: known_delays(rising, run, preamble) + 200e-12)
    assert figures["pattern0"] == pytest.approx(1950e-12, abs=0.2e-12)
    assert figures["pattern3"] == 0 and figures["pattern7"] == 0


def single_pulse(first):
    """The first timed edge from index first on that starts a single-UI pulse, both of whose edges are timed."""
    timed = blocks.line_pattern("prbs")[1]
    return next(j for j in range(first, len(timed) - 1) if timed[j + 1][0] == timed[j][0] + 1)


@pytest.mark.parametrize("first, lost1010, lostprbs", [(1, 2, 0), (30, 0, 2)])
def test_a_lost_pulse_is_counted(tmp_path, first, lost1010, lostprbs):
    figures = run_edges(tmp_path, known_delays, lose=single_pulse(first))
    assert figures["pattern3"] == lost1010
    assert figures["pattern7"] == lostprbs


# the reduction: the bench's own code on a sweep of known delays

def run_reduction(tmp_path, isolated_ps, preamble_ps, prbs, lost=(0, 0), widths_ps=None, splits_ps=None,
                  prbs_splits_ps=(0.0, 0.0, 0.0), prbs_pulse_ps=0.85 * UI_PS):
    """Five sweep points from 0 to 1 V at 100 ua of pump current, park at 1.5 UI with Dhalf 0.5 UI
    (window 1.0 to 2.0 UI); the 1010 timed at every point, the PRBS at the top and the long end."""
    points = len(isolated_ps)
    widths_ps = widths_ps or [UI_PS] * points
    longest = max(range(points), key=lambda k: isolated_ps[k] if widths_ps[k] >= 0.8 * UI_PS else -1)
    patterns = [0.0] * 27
    patterns[0:2] = [1.5 * UI, 0.5 * UI]
    patterns[4:6] = [1.5 * UI, 0.5 * UI]
    patterns[9 + 4], patterns[9 + 7] = prbs[0] * 1e-12, lost[0]
    patterns[18 + 4], patterns[18 + 7], patterns[18 + 8] = prbs[1] * 1e-12, lost[1], prbs_pulse_ps * 1e-12
    for slot, split in enumerate(prbs_splits_ps):
        patterns[9 * slot + 6] = split * 1e-12
    splits_ps = splits_ps or [0.0] * points
    control = (
        "let ui = 625e-12\nlet cloop = 520e-15\n"
        f"let points = {points}\nlet vstep = 1 / (points - 1)\nlet control = vector(points) * vstep\n"
        + vector("delay", [d * 1e-12 for d in isolated_ps])
        + vector("delay1010", [d * 1e-12 for d in preamble_ps])
        + vector("width", [w * 1e-12 for w in widths_ps])
        + vector("split1010", [split * 1e-12 for split in splits_ps])
        + f"let skew = vector(points) * 0\nlet dhalf = delay / 3\nlet icurrent = vector(points) * 0 + 100e-6\n"
          "let alignment = vector(points) * 0\nlet measured = vector(points) * 0 + 1\n"
          "let window = vector(2)\nlet window[0] = ui\nlet window[1] = 2 * ui\n"
        + vector("patterns", patterns)
        + f"let groupmeans = vector(48) * 0\nlet groupcount = vector(16) * 0\nlet longest = {longest}\n"
        + bench_code("setplot const\nlet windowlow", ".endc")
    )
    figures, output = run(tmp_path, "", control)
    assert "reach_high_ui" in figures, output[-3000:]
    return figures, output


ISOLATED = [1400.0, 1300.0, 1000.0, 700.0, 430.0]


@pytest.mark.parametrize("shift", [-50.0, 50.0])
def test_reach_moves_with_the_preamble_by_exactly_its_shift(tmp_path, shift):
    preamble = [d + shift for d in ISOLATED]
    figures, _ = run_reduction(tmp_path, ISOLATED, preamble, prbs=(430.0, 1400.0))
    assert figures["reach_high_isolated_ui"] == pytest.approx(1400 / UI_PS, abs=1e-5)
    assert figures["reach_high_1010_ui"] == pytest.approx((1400 + shift) / UI_PS, abs=1e-5)
    assert figures["reach_low_1010_ui"] == pytest.approx((430 + shift) / UI_PS, abs=1e-5)
    assert figures["reach_high_ui"] == pytest.approx((1400 + min(shift, 0)) / UI_PS, abs=1e-5)
    assert figures["reach_low_ui"] == pytest.approx((430 + max(shift, 0)) / UI_PS, abs=1e-5)
    assert figures["reach_high_margin_ui"] == pytest.approx(figures["reach_high_ui"] - 2.0, abs=1e-5)
    assert figures["reach_low_margin_ui"] == pytest.approx(1.0 - figures["reach_low_ui"], abs=1e-5)
    assert figures["range_ui"] == pytest.approx(figures["reach_high_ui"] - figures["reach_low_ui"], abs=1e-5)
    assert figures["range_isolated_ui"] == pytest.approx((1400 - 430) / UI_PS, abs=1e-5)


@pytest.mark.parametrize("prbs, worst", [((432.0, 1380.0), (432.0, 1380.0)), ((429.0, 1395.0), (431.0, 1390.0))])
def test_worst_pattern_in_both_orders(tmp_path, prbs, worst):
    preamble = [1390.0, 1290.0, 990.0, 690.0, 431.0]
    figures, _ = run_reduction(tmp_path, ISOLATED, preamble, prbs=prbs)
    assert figures["reach_low_ui"] == pytest.approx(worst[0] / UI_PS, abs=1e-5)
    assert figures["reach_high_ui"] == pytest.approx(worst[1] / UI_PS, abs=1e-5)
    assert figures["reach_low_prbs_ui"] == pytest.approx(prbs[0] / UI_PS, abs=1e-5)
    assert figures["reach_high_prbs_ui"] == pytest.approx(prbs[1] / UI_PS, abs=1e-5)


def test_preamble_gain_over_the_window(tmp_path):
    """1010 delays 300 ps a step of 0.25 V inside the window: Kdl 1.2 ns/V, gain 100 ua x 1.2 ns/V / 520 ff."""
    preamble = [1400.0, 1250.0, 950.0, 650.0, 430.0]
    figures, _ = run_reduction(tmp_path, ISOLATED, preamble, prbs=(430.0, 1400.0))
    gain = 100e-6 * 1.2e-9 / 520e-15
    # steps with mean delays 1325 ps (2.12 UI) and 800 ps (1.28 UI) lie outside the window
    assert figures["loop_gain_min_1010"] == pytest.approx(gain, rel=1e-4)
    assert figures["loop_gain_max_1010"] == pytest.approx(gain, rel=1e-4)


def test_gain_skips_points_without_the_preamble(tmp_path):
    preamble = [1400.0, 1250.0, 950.0, 650.0, 430.0]
    figures, output = run_reduction(tmp_path, ISOLATED, preamble, prbs=(430.0, 1400.0))
    assert "no step of the 1010" not in output
    control = bench_code("setplot const\nlet windowlow", ".endc")
    assert "if measured[k] = 1" in control


@pytest.mark.parametrize("lost, figure, value", [((0, 2), "reach_high_prbs_ui", 0.0),
                                                 ((3, 0), "reach_low_prbs_ui", 10.0)])
def test_lost_prbs_edges_fail_the_margin(tmp_path, lost, figure, value):
    figures, output = run_reduction(tmp_path, ISOLATED, ISOLATED, prbs=(430.0, 1400.0), lost=lost)
    assert figures[figure] == pytest.approx(value)
    assert "error: the prbs lost edges" in output
    assert figures["reach_high_margin_ui"] < 0 or figures["reach_low_margin_ui"] < 0


def test_long_end_follows_the_kept_pulse(tmp_path):
    """With the pulse lost at the first point, the long end is the second point's, for every pattern."""
    figures, _ = run_reduction(tmp_path, ISOLATED, [d - 20 for d in ISOLATED], prbs=(430.0, 1290.0),
                               widths_ps=[300.0] + [UI_PS] * 4)
    assert figures["reach_high_isolated_ui"] == pytest.approx(1300 / UI_PS, abs=1e-5)
    assert figures["reach_high_1010_ui"] == pytest.approx(1280 / UI_PS, abs=1e-5)
    assert figures["reach_high_ui"] == pytest.approx(1280 / UI_PS, abs=1e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_rise_fall_difference_of_each_pattern(tmp_path, order):
    splits = [2.0, -7.0, 4.0, 0.5, 1.0][::order]
    prbs_splits = (3.0, -1.0, -9.0)[::order]
    figures, _ = run_reduction(tmp_path, ISOLATED, ISOLATED, prbs=(430.0, 1400.0), splits_ps=splits,
                               prbs_splits_ps=prbs_splits)
    assert figures["rise_fall_1010_ps"] == pytest.approx(7.0, abs=1e-6)
    assert figures["rise_fall_prbs_ps"] == pytest.approx(9.0, abs=1e-6)


@pytest.mark.parametrize("isolated_pulse, prbs_pulse", [(0.82, 0.9), (0.9, 0.82)])
def test_narrowest_pulse_of_isolated_and_prbs(tmp_path, isolated_pulse, prbs_pulse):
    widths = [UI_PS, isolated_pulse * UI_PS, UI_PS, 0.95 * UI_PS, UI_PS]
    figures, _ = run_reduction(tmp_path, ISOLATED, ISOLATED, prbs=(430.0, 1400.0), widths_ps=widths,
                               prbs_pulse_ps=prbs_pulse * UI_PS)
    assert figures["pulse_width_ui"] == pytest.approx(0.82, abs=1e-6)
    assert figures["pulse_width_prbs_ui"] == pytest.approx(prbs_pulse, abs=1e-6)


def test_prbs_edge_lost_at_the_long_end_loses_the_pulse(tmp_path):
    figures, _ = run_reduction(tmp_path, ISOLATED, ISOLATED, prbs=(430.0, 1400.0), lost=(0, 1))
    assert figures["pulse_width_ui"] == 0
