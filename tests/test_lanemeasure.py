import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import arrival_figures
import lanemeasure as lm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(CASES))
import make_lane_cases as cases  # noqa: E402

UI = 625e-12


# patterns

def test_prbs7_has_period_127_and_64_ones():
    bits = lm.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert len(set(bits[:127])) == 2


def test_burst_layout():
    bits = lm.burst(4, 6, 10, 2)
    assert bits[:4] == [0] * 4
    assert bits[4:10] == [1, 0, 1, 0, 1, 0]
    assert bits[10:] == lm.prbs7(12)


def test_bad_seed_fails():
    with pytest.raises(lm.MeasureError):
        lm.prbs7(10, state=0)


# bit comparison

def sent_burst():
    return lm.burst(32, 32, 255, 64)


def test_align_finds_latency_and_full_run():
    sent = sent_burst()
    received = [0] * 5 + sent
    assert lm.align(received, sent, 64, 255, 96) == (5, 255, 0)


def test_align_finds_negative_latency():
    sent = sent_burst()
    assert lm.align(sent[20:], sent, 64, 255, 96) == (-20, 255, 0)


def test_align_stops_run_at_first_error():
    sent = sent_burst()
    received = [0] * 3 + sent
    received[3 + 64 + 40] ^= 1
    received[3 + 64 + 200] ^= 1
    latency, run, errors = lm.align(received, sent, 64, 255, 96)
    assert (latency, run, errors) == (3, 40, 2)


def test_stuck_receiver_fails():
    sent = sent_burst()
    for level in (0, 1):
        latency, run, errors = lm.align([level] * 600, sent, 64, 255, 96)
        assert run < 8
        assert errors >= 120


def test_missing_bits_count_as_errors():
    sent = sent_burst()
    latency, run, errors = lm.align(sent[:64 + 100], sent, 64, 255, 0)
    assert (run, errors) == (100, 155)


def test_align_picks_longer_run_in_either_order():
    sent = sent_burst()
    for latency in (3, 70):
        received = [1] * latency + sent
        latency_found, run, _ = lm.align(received, sent, 64, 255, 96)
        assert (latency_found, run) == (latency, 255)


def test_align_keeps_the_framing_when_the_first_bits_are_wrong():
    # the PRBS7's first one is wrong at latency 5, and other latencies line up longer runs by chance
    sent = sent_burst()
    received = [0] * 5 + sent
    received[5 + 64 + 6] ^= 1
    assert lm.align(received, sent, 64, 255, 96) == (5, 6, 1)


def test_align_takes_the_fewest_errors_near_zero_or_far_from_it():
    sent = sent_burst()
    for true in (2, 40):
        received = [0] * true + sent
        for n in (64 + 10, 64 + 90, 64 + 200):
            received[true + n] ^= 1
        assert lm.align(received, sent, 64, 255, 96) == (true, 10, 3)


def test_bytes_to_bits_sends_byte7_first():
    assert lm.bytes_to_bits([0b10000001, 0b01000000]) == [1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 0, 0, 0, 0, 0, 0]


# edge timing

def test_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 100001)
    value = np.sin(2 * np.pi * 1e9 * (time - 0.2e-9))
    rising, sense = lm.crossings(time, value, 0.0, "rise")
    assert np.allclose(rising, np.arange(10) * 1e-9 + 0.2e-9, atol=1e-13)
    assert np.all(sense == 1)
    falling, sense = lm.crossings(time, value, 0.0, "fall")
    assert np.allclose(falling, np.arange(10) * 1e-9 + 0.7e-9, atol=1e-13)
    assert np.all(sense == -1)


def clock_falls(count=400):
    return np.arange(count) * UI + UI / 2


def pattern_edges(bits, offset_rise, offset_fall, drift=0.0):
    """Data edges of a bit pattern placed on the Clk falling edges, each polarity at its own offset."""
    boundaries, senses = lm.transitions(bits, 1, len(bits))
    falls = clock_falls(len(bits) + 10)
    times = falls[boundaries] + np.where(senses > 0, offset_rise, offset_fall) + drift * (boundaries - boundaries[0])
    return boundaries, senses, times, falls


def test_transitions_of_a_pattern():
    boundaries, senses = lm.transitions([0, 1, 1, 0, 0, 0, 1], 1, 7)
    assert list(boundaries) == [1, 3, 6]
    assert list(senses) == [1, -1, 1]


def test_locked_offsets_by_polarity():
    bits = lm.prbs7(300)
    boundaries, senses, times, falls = pattern_edges(bits, 20e-12, -30e-12)
    offsets = lm.locked_offsets(times, senses, falls, boundaries, senses, 40, falls[boundaries[40]] + 100e-12)
    rising, falling = lm.polarity_means(offsets, senses)
    assert rising == pytest.approx(20e-12, abs=1e-15)
    assert falling == pytest.approx(-30e-12, abs=1e-15)
    assert lm.slips(offsets) == 0


def test_polarities_in_either_order():
    bits = lm.prbs7(300)
    boundaries, senses, times, falls = pattern_edges(bits, -45e-12, 12e-12)
    offsets = lm.locked_offsets(times, senses, falls, boundaries, senses, 0, falls[boundaries[0]])
    rising, falling = lm.polarity_means(offsets, senses)
    assert (rising, falling) == (pytest.approx(-45e-12, abs=1e-15), pytest.approx(12e-12, abs=1e-15))
    assert lm.worse(rising, falling) == pytest.approx(45e-12)


def test_worse_polarity_in_either_order():
    assert lm.worse(20e-12, -30e-12) == pytest.approx(30e-12)
    assert lm.worse(-30e-12, 20e-12) == pytest.approx(30e-12)
    assert lm.worse(40e-12, -5e-12) == pytest.approx(40e-12)


def test_slipping_signal_fails_phase_error_and_counts_slips():
    # edges drift 1.2 UI over the pattern, so the later ones sit nearer the next falling edge
    bits = lm.prbs7(254)
    boundaries, senses = lm.transitions(bits, 1, len(bits))
    span = boundaries[-1] - boundaries[0]
    drift = 1.2 * UI / span
    _, _, times, falls = pattern_edges(bits, 0.0, 0.0, drift)
    offsets = lm.locked_offsets(times, senses, falls, boundaries, senses, 0, falls[boundaries[0]])
    late = (boundaries - boundaries[0]) * drift
    expected = int(np.sum((late > UI / 2) & (late < UI)) + np.sum(late >= UI))
    assert lm.slips(offsets) == expected
    assert expected > 40
    rising, falling = lm.polarity_means(offsets, senses)
    assert lm.worse(rising, falling) > 0.4 * UI
    # the nearest falling edge would have hidden it
    nearest = lm.nearest_offsets(times, falls)
    assert abs(np.mean(nearest)) < 0.25 * UI


def test_lost_edge_counts_as_slip():
    bits = lm.prbs7(200)
    boundaries, senses, times, falls = pattern_edges(bits, 5e-12, 5e-12)
    keep = np.ones(len(times), dtype=bool)
    keep[30] = False
    offsets = lm.locked_offsets(times[keep], senses[keep], falls, boundaries, senses, 0, falls[boundaries[0]])
    assert np.isnan(offsets[30])
    assert lm.slips(offsets) == 1


def test_lock_without_a_data_edge_fails():
    bits = lm.prbs7(200)
    boundaries, senses, times, falls = pattern_edges(bits, 0.0, 0.0)
    with pytest.raises(lm.MeasureError):
        lm.locked_offsets(times, senses, falls, boundaries, senses, 10, falls[boundaries[10]] + 20 * UI)


def test_lock_survives_a_lost_first_edge():
    bits = lm.prbs7(300)
    boundaries, senses, times, falls = pattern_edges(bits, 20e-12, -30e-12)
    keep = np.ones(len(times), dtype=bool)
    keep[40] = False
    offsets = lm.locked_offsets(times[keep], senses[keep], falls, boundaries, senses, 40, falls[boundaries[40]])
    assert np.isnan(offsets[40])
    assert offsets[41] == pytest.approx(20e-12 if senses[41] > 0 else -30e-12, abs=1e-15)
    rising, falling = lm.polarity_means(offsets, senses)
    assert (rising, falling) == (pytest.approx(20e-12, abs=1e-15), pytest.approx(-30e-12, abs=1e-15))


def test_lock_survives_a_late_first_edge_and_a_guess_a_ui_off():
    bits = lm.prbs7(300)
    boundaries, senses, times, falls = pattern_edges(bits, 10e-12, 10e-12)
    times[40] += 0.6 * UI
    for guess in (-UI, 0.0, UI):
        offsets = lm.locked_offsets(times, senses, falls, boundaries, senses, 40, falls[boundaries[40]] + guess)
        assert offsets[40] == pytest.approx(10e-12 + 0.6 * UI, abs=1e-15)
        assert offsets[41] == pytest.approx(10e-12, abs=1e-15)
        assert lm.slips(offsets) == 1


def test_broken_clock_fails():
    bits = lm.prbs7(200)
    boundaries, senses, times, falls = pattern_edges(bits, 0.0, 0.0)
    with pytest.raises(lm.MeasureError):
        lm.locked_offsets(times, senses, np.delete(falls, 50), boundaries, senses, 0, falls[boundaries[0]])


def test_phase_window_without_one_polarity_fails():
    with pytest.raises(lm.MeasureError):
        lm.polarity_means(np.full(5, 1e-12), np.ones(5, dtype=int))


def test_preamble_end_against_the_settled_means():
    offsets = np.array([90, -70, 30, -20, 50, -60]) * 1e-12
    senses = np.array([1, -1, 1, -1, 1, -1])
    rising, falling = lm.preamble_end(offsets, senses, 10e-12, -5e-12)
    assert rising == pytest.approx(30e-12, abs=1e-18)
    assert falling == pytest.approx(-35e-12, abs=1e-18)
    assert lm.worse(rising, falling) == pytest.approx(35e-12)
    # the same edges with the polarities swapped
    rising, falling = lm.preamble_end(offsets, -senses, 10e-12, -5e-12)
    assert rising == pytest.approx(-50e-12, abs=1e-18)
    assert falling == pytest.approx(45e-12, abs=1e-18)
    assert lm.worse(rising, falling) == pytest.approx(50e-12)


def test_preamble_end_needs_two_edges_of_each_polarity():
    with pytest.raises(lm.MeasureError):
        lm.preamble_end(np.array([1e-12, 2e-12, 3e-12]), np.array([1, -1, 1]), 0.0, 0.0)
    with pytest.raises(lm.MeasureError):
        lm.preamble_end(np.array([1e-12, 2e-12, np.nan, 4e-12]), np.array([1, -1, 1, -1]), 0.0, 0.0)


def test_sampling_margin_in_either_order():
    rises = np.arange(100) * UI
    edges = np.array([10 * UI + 250e-12, 20 * UI - 280e-12, 30 * UI + 300e-12])
    assert lm.sampling_margin(edges, rises, 0, 100 * UI) == pytest.approx(250e-12, abs=1e-15)
    assert lm.sampling_margin(edges[::-1], rises, 0, 100 * UI) == pytest.approx(250e-12, abs=1e-15)
    edges[0] = 10 * UI + 290e-12
    assert lm.sampling_margin(edges, rises, 0, 100 * UI) == pytest.approx(280e-12, abs=1e-15)
    with pytest.raises(lm.MeasureError):
        lm.sampling_margin(edges, rises, 50 * UI, 60 * UI)


def test_path_delay_of_a_shifted_pattern():
    bits = lm.prbs7(200)
    time = np.arange(0, 200 * UI, 1e-12)
    early = np.array([1.0 if bits[int(t / UI)] else -1.0 for t in time])
    for delay in (987e-12, 140e-12):
        late = np.interp(time - delay, time, early)
        assert lm.path_delay(time, early, late, 20 * UI, 150 * UI, 8 * UI) == pytest.approx(delay, abs=1.5e-12)
    with pytest.raises(lm.MeasureError):
        lm.path_delay(time, early, -early, 20 * UI, 150 * UI, 8 * UI)
    with pytest.raises(lm.MeasureError):
        lm.path_delay(time, early, early, 20 * UI, 199 * UI, 8 * UI)


# model comparison

def test_eye_error_against_the_transistors():
    assert lm.eye_error_pct(240.0, 200.0) == pytest.approx(20.0)
    assert lm.eye_error_pct(200.0, 240.0) == pytest.approx(100 * 40 / 240)
    assert lm.eye_error_pct(100.0, 200.0) == pytest.approx(50.0)
    for model, lane in ((100.0, 0.0), (100.0, -20.0), (float("nan"), 100.0)):
        with pytest.raises(lm.MeasureError):
            lm.eye_error_pct(model, lane)


def test_eye_height_is_the_model_definition():
    time = np.arange(10) * UI
    wave = np.array([300, -250, 280, -200, 320, -260, 310, -240, 290, -230], dtype=float)
    bits = [1, 0] * 5
    assert lm.eye_height(time, wave, time, bits) == pytest.approx(280 + 200)


def test_offset_levels_are_twos_complement():
    assert lm.offset_levels(5) == [1, 0, 1, 0, 0, 0]
    assert lm.offset_levels(-1) == [1, 1, 1, 1, 1, 1]
    assert lm.offset_levels(-2) == [0, 1, 1, 1, 1, 1]
    assert lm.offset_levels(-32) == [0, 0, 0, 0, 0, 1]
    assert lm.offset_levels(31) == [1, 1, 1, 1, 1, 0]
    assert lm.offset_levels(0) == [0] * 6
    for code in (32, -33, 2.5):
        with pytest.raises(lm.MeasureError):
            lm.offset_levels(code)


def test_model_figures_read():
    figures = lm.read_figures(CASES / "model_figures.txt", lm.MODEL_FIGURES)
    assert figures == {"offset_code": -3, "frontend_offset_mv": 1.2, "model_eye_height_mv": 3410, "model_pad_eye_mv": 212.5}


@pytest.mark.parametrize("case", ["model_figures_missing.txt", "model_figures_garbled.txt", "model_figures_twice.txt", "absent.txt"])
def test_bad_model_figures_fail(case):
    with pytest.raises(lm.MeasureError):
        lm.read_figures(CASES / case, lm.MODEL_FIGURES)


def test_code_command():
    done = subprocess.run([sys.executable, str(ROOT / "flows" / "lanemeasure.py"), "code", "--model", str(CASES / "model_figures.txt")],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.split() == ["-3", "1", "0", "1", "1", "1", "1"]
    done = subprocess.run([sys.executable, str(ROOT / "flows" / "lanemeasure.py"), "code", "--model", str(CASES / "model_figures_garbled.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lanemeasure:" in done.stderr


def test_period_and_skew():
    rises = np.arange(200) * UI + 3e-12
    assert lm.mean_period(rises, 0, 1) == pytest.approx(UI, rel=1e-9)
    falls = clock_falls()
    assert lm.mean_skew(falls + 8e-12, falls, 0, 1) == pytest.approx(8e-12, abs=1e-15)
    assert lm.mean_skew(falls - 8e-12, falls, 0, 1) == pytest.approx(-8e-12, abs=1e-15)


# energy

def test_energy_of_a_steady_supply():
    time = np.linspace(0, 200 * UI, 1001)
    volts = np.full_like(time, 1.8)
    current = np.full_like(time, -0.010)
    energy = lm.energy_per_bit(time, [(volts, current, 1)], 10 * UI, 110 * UI)
    assert energy == pytest.approx(18e-3 * UI, rel=1e-6)
    shared = lm.energy_per_bit(time, [(volts, current, 1), (volts, current, 1 / 16)], 10 * UI, 110 * UI)
    assert shared == pytest.approx(18e-3 * UI * 17 / 16, rel=1e-6)


def test_energy_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(lm.MeasureError):
        lm.energy_per_bit(time, [(time, time, 1)], 0, 2e-9)


# tables

def test_table_reads(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.5 1\n2e-12 1 1\n")
    table = lm.read_table(path, ["v(a)"])
    assert list(table["v(a)"]) == [0, 0.5, 1]


@pytest.mark.parametrize("case", ["garbled_table.txt", "short_row_table.txt", "backward_time_table.txt", "empty_table.txt"])
def test_bad_table_fails(case):
    with pytest.raises(lm.MeasureError):
        lm.read_table(CASES / case, ["v(a)"])


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(lm.MeasureError):
        lm.read_table(tmp_path / "absent.txt", ["v(a)"])
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 0\n1e-12 1\n")
    with pytest.raises(lm.MeasureError):
        lm.read_table(path, ["v(b)"])


def test_command_fails_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "flows" / "lanemeasure.py"), "lane", "--waves", str(CASES / "garbled_table.txt"),
                           "--bytes", str(CASES / "garbled_table.txt"), "--supplies", str(CASES / "garbled_table.txt"), "--model", str(CASES / "model_figures.txt"), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lanemeasure:" in done.stderr


# a whole lane on synthetic waveforms

def ramp(time, edges, senses, width, low, high, start):
    """A logic waveform from its edge times, each edge a linear ramp of the given width."""
    level = np.full(time.shape, float(start))
    for when, sense in zip(edges, senses):
        level += sense * np.clip((time - when) / width + 0.5, 0.0, 1.0)
    return low + (high - low) * level


def synthetic_lane(offset_rise, offset_fall, delay, pad_swing, drift_rise=0.0, drift_fall=0.0):
    vdd, zeros, preamble, prbs, tail = 1.8, 64, 32, 255, 25
    sent = lm.burst(zeros, preamble, prbs, tail)
    first = zeros + preamble
    latency = 3
    count = len(sent) + 10
    time = np.arange(0, count * UI, 1e-12)
    # clk rises at n UI + UI/2, so bit n - latency sits on rising edge n
    rises = np.arange(count) * UI + UI / 2
    clock = ramp(time, np.sort(np.concatenate([rises, rises + UI / 2])), np.tile([1, -1], count), 20e-12, 0, vdd, 0)
    boundaries, senses = lm.transitions(sent, 1, len(sent))
    drift = np.where(senses > 0, drift_rise, drift_fall) * (boundaries - first)
    data_edges = rises[boundaries + latency] - UI / 2 + np.where(senses > 0, offset_rise, offset_fall) + drift
    out = ramp(time, data_edges, senses, 40e-12, 0, vdd, sent[0])
    pad_level = ramp(time, data_edges - delay, senses, 150e-12, -pad_swing / 2, pad_swing / 2, sent[0])
    waves = {"time": time, "out": out, "outb": vdd - out, "clk": clock, "clk_b": vdd - clock,
             "clk_pad": clock, "pad": 0.9 + pad_level, "vref": np.full(time.shape, 0.9)}
    # bytes: byte7 holds the earliest bit, read on the falling edges of clk_byte
    strobes = np.arange(12, count - 8, 8)
    byte_clock = ramp(time, np.sort(np.concatenate([rises[strobes] - UI, rises[strobes]])),
                      np.tile([1, -1], len(strobes)), 20e-12, 0, vdd, 0)
    byte_table = {"time": time, "clk_byte": byte_clock}
    for n in range(8):
        level = np.zeros(time.shape)
        for k, strobe in enumerate(strobes):
            bit = strobe - 8 - latency + (7 - n)
            window = (time >= rises[strobe] - 4 * UI) & (time < rises[strobe] + 4 * UI)
            level[window] = sent[bit] if 0 <= bit < len(sent) else 0
        byte_table[f"byte{n}"] = level * vdd
    return waves, byte_table, sent, first, prbs, vdd


def test_lane_figures_of_a_known_lane():
    waves, byte_table, sent, first, prbs, vdd = synthetic_lane(15e-12, -25e-12, 900e-12, 0.3)
    figures, _ = lm.lane_figures(waves, byte_table, sent, first, prbs, vdd, 96)
    assert figures["bit_errors"] == 0
    assert figures["errorfree_bits"] == 255
    assert figures["cycle_slips"] == 0
    assert figures["phase_rising_ps"] == pytest.approx(15, abs=0.5)
    assert figures["phase_falling_ps"] == pytest.approx(-25, abs=0.5)
    assert figures["phase_error_ps"] == pytest.approx(25, abs=0.5)
    assert figures["sampling_margin_ps"] == pytest.approx(UI / 2 * 1e12 - 25, abs=0.5)
    assert figures["pad_to_sampler_ps"] == pytest.approx(900, abs=3)
    assert figures["eye_height_mv"] == pytest.approx(2 * vdd * 1e3, rel=1e-3)
    assert figures["pad_eye_mv"] == pytest.approx(300, rel=0.02)


def expected_movement(sent, first, prbs, sense, drift):
    """A polarity's mean drift over the last 64 compared bits less that over the first 64 of them."""
    boundaries, senses = lm.transitions(sent, first, first + prbs)
    chosen = boundaries[senses == sense] - first
    early = chosen[(chosen >= prbs - 127) & (chosen < prbs - 63)]
    late = chosen[(chosen >= prbs - 64) & (chosen < prbs)]
    return drift * (late.mean() - early.mean())


def test_settled_lane_keeps_its_offsets():
    waves, byte_table, sent, first, prbs, vdd = synthetic_lane(15e-12, -25e-12, 900e-12, 0.3)
    figures, _ = lm.lane_figures(waves, byte_table, sent, first, prbs, vdd, 96)
    assert figures["offset_change_rising_ps"] == pytest.approx(0, abs=0.3)
    assert figures["offset_change_falling_ps"] == pytest.approx(0, abs=0.3)


@pytest.mark.parametrize("drift_rise, drift_fall", [(0.3e-12, -0.45e-12), (-0.45e-12, 0.3e-12)])
def test_loop_movement_of_a_drifting_lane(drift_rise, drift_fall):
    waves, byte_table, sent, first, prbs, vdd = synthetic_lane(5e-12, -5e-12, 900e-12, 0.3, drift_rise, drift_fall)
    figures, _ = lm.lane_figures(waves, byte_table, sent, first, prbs, vdd, 96)
    rising = expected_movement(sent, first, prbs, 1, drift_rise) * 1e12
    falling = expected_movement(sent, first, prbs, -1, drift_fall) * 1e12
    assert min(abs(rising), abs(falling)) > 15 and abs(abs(rising) - abs(falling)) > 5
    assert figures["offset_change_rising_ps"] == pytest.approx(rising, abs=0.3)
    assert figures["offset_change_falling_ps"] == pytest.approx(falling, abs=0.3)


def test_lane_figures_of_a_smaller_pad_eye():
    waves, byte_table, sent, first, prbs, vdd = synthetic_lane(-20e-12, 10e-12, 1100e-12, 0.15)
    figures, _ = lm.lane_figures(waves, byte_table, sent, first, prbs, vdd, 96)
    assert figures["phase_error_ps"] == pytest.approx(20, abs=0.5)
    assert figures["pad_to_sampler_ps"] == pytest.approx(1100, abs=3)
    assert figures["pad_eye_mv"] == pytest.approx(150, rel=0.02)


# arrival phase at the line's input

def square(time, first_rise, width=UI / 2, period=UI):
    return np.where(((time - first_rise) % period) < width, 1.8, 0.0)


def arrival_waves(phase, clock_first_rise=0.1 * UI, edges=12):
    time = np.arange(0, 20 * UI, 1e-12)
    clock_b = square(time, clock_first_rise)
    data = square(time, clock_first_rise + phase * UI, width=UI, period=2 * UI)
    return time, data, clock_b


@pytest.mark.parametrize("phase", [0.3, 0.7])
def test_edge_times_after_a_clock_edge(phase):
    time, data, clock_b = arrival_waves(phase)
    times, senses = lm.edge_times(time, data, clock_b, 0.9, 2 * UI, 6 * UI)
    assert times == pytest.approx(phase + np.arange(len(times)), abs=0.005)
    assert len(times) == 4
    assert list(senses) == [1, -1, 1, -1]


def test_edge_times_fail_without_a_clock_edge_or_edges():
    time, data, clock_b = arrival_waves(0.3)
    with pytest.raises(lm.MeasureError, match="no clk_b rising edge"):
        lm.edge_times(time, data, np.where(time < 3 * UI, 0.0, clock_b), 0.9, 0.2 * UI, 6 * UI)
    time, data, clock_b = arrival_waves(0.3)
    with pytest.raises(lm.MeasureError, match="two or more wanted"):
        lm.edge_times(time, data, clock_b, 0.9, 2 * UI, 2.5 * UI)


def test_arrival_known_phase():
    time, data, clock_b = arrival_waves(0.3)
    assert lm.arrival_phase(time, data, clock_b, 0.9, 2 * UI, 8) == pytest.approx(0.3, abs=0.005)


def test_arrival_tells_phases_apart():
    low = lm.arrival_phase(*arrival_waves(0.2), 0.9, 2 * UI, 8)
    high = lm.arrival_phase(*arrival_waves(0.4), 0.9, 2 * UI, 8)
    assert low == pytest.approx(0.2, abs=0.005)
    assert high == pytest.approx(0.4, abs=0.005)


def test_arrival_takes_rising_clk_b_edges():
    time, data, clock_b = arrival_waves(0.3)
    # the same waves with clk_b inverted put the edges 0.5 UI later after a rising edge
    assert lm.arrival_phase(time, data, 1.8 - clock_b, 0.9, 2 * UI, 8) == pytest.approx(0.8, abs=0.005)


def test_arrival_averages_across_the_clock_edge():
    time = np.arange(0, 20 * UI, 1e-12)
    clock_b = square(time, 0.1 * UI)
    # rising edges 0.02 UI after a clk_b edge, falling edges 0.02 UI before one
    data = np.zeros_like(time)
    for k in range(2, 18, 2):
        rise = (k + 0.12) * UI
        fall = (k + 1 + 0.08) * UI
        data[(time >= rise) & (time < fall)] = 1.8
    value = lm.arrival_phase(time, data, clock_b, 0.9, 2 * UI, 8)
    assert min(value, 1 - value) < 0.005


def test_arrival_fails_on_too_few_edges():
    time, data, clock_b = arrival_waves(0.3)
    with pytest.raises(lm.MeasureError):
        lm.arrival_phase(time, data, clock_b, 0.9, 18 * UI, 8)


def test_arrival_fails_without_clock_edges():
    time, data, _ = arrival_waves(0.3)
    with pytest.raises(lm.MeasureError):
        lm.arrival_phase(time, data, np.zeros_like(time), 0.9, 2 * UI, 8)


def test_forwarded_phase_moves_the_clock_the_right_way():
    assert lm.forwarded_phase(0.3, 0.6, 0.2) == pytest.approx(0.7)
    assert lm.forwarded_phase(0.3, 0.2, 0.6) == pytest.approx(0.9)


def test_forwarded_phase_rejects_nan():
    with pytest.raises(lm.MeasureError):
        lm.forwarded_phase(0.3, float("nan"), 0.2)


def run_measure(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "flows" / "lanemeasure.py"), *arguments],
                          capture_output=True, text=True)


def test_arrival_command_on_a_table(tmp_path):
    time, data, clock_b = arrival_waves(0.35)
    table = tmp_path / "waves.txt"
    rows = ["time sliced clk_b"] + [f"{t:.6e} {d:.3f} {c:.3f}" for t, d, c in zip(time[::5], data[::5], clock_b[::5])]
    table.write_text("\n".join(rows) + "\n")
    result = run_measure("arrival", "--waves", str(table), "--vdd", "1.8", "--start", str(2 * UI))
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(0.35, abs=0.01)


@pytest.mark.parametrize("name, text, arguments, message", [
    ("waves.txt", "time sliced\n0 0\n1e-12 1.8\n", ["arrival", "--vdd", "1.8", "--start", "0", "--waves"],
     "no column clk_b"),
    ("model.txt", "relock_ui = 0.1\n", ["phase", "--measured-phase", "0.3", "--measured-arrival", "0.5", "--model"],
     "relock_worst_arrival_ui"),
])
def test_arrival_and_phase_commands_fail_on_a_missing_input(tmp_path, name, text, arguments, message):
    path = tmp_path / name
    path.write_text(text)
    result = run_measure(*arguments, str(path))
    assert result.returncode != 0
    assert message in result.stderr


def test_phase_command_reads_the_worst_arrival(tmp_path):
    figures = tmp_path / "model.txt"
    figures.write_text("relock_ui = 0.1\nrelock_worst_arrival_ui = 0.25\n")
    result = run_measure("phase", "--model", str(figures), "--measured-phase", "0.3", "--measured-arrival", "0.5")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(0.55)


def test_phase_command_takes_a_wanted_arrival():
    result = run_measure("phase", "--arrival", "0.2", "--measured-phase", "0.3", "--measured-arrival", "0.6")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(0.7)
    result = run_measure("phase", "--arrival", "0.6", "--measured-phase", "0.3", "--measured-arrival", "0.2")
    assert float(result.stdout) == pytest.approx(0.9)


@pytest.mark.parametrize("arguments", [["--arrival", "1.5"], ["--arrival", "-0.1"], ["--arrival", "nan"],
                                       ["--arrival", "half"], ["--arrival", "0.2", "--model", "model.txt"], []])
def test_phase_command_refuses_a_bad_wanted_arrival(arguments):
    result = run_measure("phase", *arguments, "--measured-phase", "0.3", "--measured-arrival", "0.6")
    assert result.returncode != 0
    assert result.stdout == ""


# lanes from the case generator

LATE_LOCK = CASES / "lane_late_lock"
CASE_BURST = ["--zeros", "4", "--preamble", "16", "--prbs", "150", "--tail", "12"]


def lane_command(folder, **replaced):
    files = {"waves": folder / "waves.txt", "bytes": folder / "bytes.txt", "supplies": folder / "supplies.txt",
             "model": folder / "model_figures.txt", "predicted": folder / "predicted.txt",
             "params": folder / "params.json"} | replaced
    arguments = ["lane", "--vdd", "1.8", *CASE_BURST]
    for name, path in files.items():
        arguments += [f"--{name}", str(path)]
    return run_measure(*arguments)


def printed(result):
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


LINE_TABLE = (np.array([0.0, 1.8]), np.array([2000e-12, 200e-12]))


def generated_lane(lags, line_table=LINE_TABLE, **delays):
    bits = cases.burst_bits(**cases.BURST)
    waves, words, supplies = cases.lane_tables(bits, lags(bits), **delays)
    model = lm.read_figures(LATE_LOCK / "model_figures.txt", lm.MODEL_FIGURES)
    return lm.lane_run(waves, words, supplies, model, {"model_preamble_end_error_ui": 0.7}, lm.burst(**cases.BURST),
                       4 + 16, 16, 150, 1.8, 96, line_table)


def test_late_lock_case_is_its_generator_output(tmp_path):
    cases.main(["--out", str(tmp_path)])
    for path in LATE_LOCK.iterdir():
        if path.suffix in (".txt", ".json"):
            assert (tmp_path / "lane_late_lock" / path.name).read_text() == path.read_text(), path.name


def test_case_burst_is_the_bench_burst():
    assert cases.burst_bits(**cases.BURST) == lm.burst(**cases.BURST)


def test_lane_with_wrong_first_prbs_bits_prints_every_figure():
    # the preamble ends 0.82 UI (rising) and 0.81 UI (falling) late, and the first three PRBS edges
    # (bits 6, 7 and 12) come over half a UI late, so those bits are wrong
    result = lane_command(LATE_LOCK)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert (figures["errorfree_bits"], figures["bit_errors"], figures["byte_latency_bits"]) == (6, 3, 2)
    assert (figures["sampler_errorfree_bits"], figures["cycle_slips"]) == (6, 3)
    assert figures["phase_rising_ps"] == pytest.approx(15, abs=0.01)
    assert figures["phase_falling_ps"] == pytest.approx(-25, abs=0.01)
    assert figures["phase_error_ps"] == pytest.approx(25, abs=0.01)
    assert figures["phase_error_first64_ps"] > 70
    assert figures["preamble_end_rising_ui"] == pytest.approx(0.82, abs=1e-4)
    assert figures["preamble_end_falling_ui"] == pytest.approx(0.81, abs=1e-4)
    assert figures["preamble_end_error_ui"] == pytest.approx(0.82, abs=1e-4)
    assert figures["model_preamble_end_error_ui"] == pytest.approx(0.7)
    assert figures["preamble_end_model_difference_ui"] == pytest.approx(0.12, abs=1e-4)
    assert figures["line_delay_ui"] == pytest.approx(1.5, abs=0.002)
    assert figures["sampling_margin_ps"] == pytest.approx(312.5 - 25, abs=0.01)
    assert figures["pad_to_sampler_ps"] == pytest.approx(1.75 * 625, abs=1)
    assert figures["eye_height_mv"] == pytest.approx(1800, abs=0.1)
    assert figures["pad_eye_mv"] == pytest.approx(300, abs=0.1)
    assert figures["eye_height_error_pct"] == pytest.approx(5, abs=0.01)
    assert figures["pad_eye_error_pct"] == pytest.approx(10, abs=0.01)
    assert figures["clk_pad_period_ps"] == pytest.approx(625, abs=0.01)
    assert figures["energy_pj_per_bit"] == pytest.approx(11.25 + 6.75 + (9 + 4.5) / 16, rel=1e-5)
    assert figures["energy_txclk_pj_per_bit"] == pytest.approx(9, rel=1e-5)


def test_slipping_lane_prints_its_figures_and_names_the_ones_it_cannot_give(tmp_path):
    cases.write_case(tmp_path, cases.slipping_lags)
    result = lane_command(tmp_path)
    assert result.returncode == lm.TAKEN_IN_PART
    assert result.stderr.splitlines() == ["lanemeasure: eye_height_error_pct not taken: the transistor eye is closed "
                                          "(-1800 mV), so no agreement can be taken"]
    figures = printed(result)
    bits = cases.burst_bits(**cases.BURST)
    lags = cases.slipping_lags(bits)
    late = [lags[n] * UI + (cases.RISE_OFFSET if bits[n] else cases.FALL_OFFSET)
            for n in range(20, len(bits) - 12) if bits[n] != bits[n - 1]]
    assert figures["cycle_slips"] == sum(offset > UI / 2 for offset in late) > 20
    assert figures["bit_errors"] > 20
    assert 0 < figures["errorfree_bits"] < 127
    assert figures["phase_error_ps"] > 250
    assert figures["eye_height_mv"] < 0
    assert "sampling_margin_ps" in figures and "preamble_end_error_ui" in figures


def test_lane_without_a_clock_still_prints_its_bits(tmp_path):
    cases.write_case(tmp_path, cases.late_lock_lags)
    lines = (tmp_path / "waves.txt").read_text().splitlines()
    column = lines[0].split().index("clk")
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = "0"
    (tmp_path / "waves.txt").write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    result = lane_command(tmp_path)
    assert result.returncode == lm.TAKEN_IN_PART
    figures = printed(result)
    assert (figures["errorfree_bits"], figures["bit_errors"]) == (6, 3)
    assert "phase_error_ps" not in figures and "energy_pj_per_bit" not in figures
    assert ("lanemeasure: phase_error_ps not taken: the sampler's Clk edges do not cover the compared bits"
            in result.stderr)
    assert "lanemeasure: line_delay_ui not taken:" in result.stderr


@pytest.mark.parametrize("preamble, rising, falling", [((0.10, -0.20), 0.10, -0.20), ((-0.30, 0.05), -0.30, 0.05)])
def test_preamble_end_of_a_generated_lane_in_either_order(preamble, rising, falling):
    def lags(bits):
        values = np.zeros(len(bits))
        for n in range(4, 20):
            values[n] = preamble[0] if bits[n] else preamble[1]
        return values
    figures, lost = generated_lane(lags)
    assert lost == {}
    assert figures["preamble_end_rising_ui"] == pytest.approx(rising, abs=1e-4)
    assert figures["preamble_end_falling_ui"] == pytest.approx(falling, abs=1e-4)
    assert figures["preamble_end_error_ui"] == pytest.approx(max(abs(rising), abs(falling)), abs=1e-4)
    assert figures["preamble_end_model_difference_ui"] == pytest.approx(abs(max(abs(rising), abs(falling)) - 0.7),
                                                                        abs=1e-4)


@pytest.mark.parametrize("delay", [0.8, 1.6, 2.37])
def test_line_delay_of_a_generated_lane(delay):
    figures, lost = generated_lane(cases.late_lock_lags, line_delay=delay * UI, amp_delay=0.3 * UI)
    assert lost == {}
    assert figures["line_delay_ui"] == pytest.approx(delay, abs=0.002)
    assert figures["pad_to_sampler_ps"] == pytest.approx((delay + 0.3) * 625, abs=1)


def test_model_difference_in_either_order(tmp_path):
    for model, difference in ((0.7, 0.12), (0.95, 0.13)):
        predicted = tmp_path / "predicted.txt"
        predicted.write_text(f"model_lock_delay_ui = 1.4\nmodel_preamble_end_error_ui = {model}\n")
        figures = printed(lane_command(LATE_LOCK, predicted=predicted))
        assert figures["preamble_end_model_difference_ui"] == pytest.approx(difference, abs=1e-4)


def rewritten(tmp_path, name, change):
    text = (LATE_LOCK / name).read_text()
    path = tmp_path / name
    path.write_text(change(text))
    return path


@pytest.mark.parametrize("name, change, file, message", [
    ("waves.txt", lambda text: text.replace(" sliced", " line", 1), "waves", "no column sliced"),
    ("bytes.txt", lambda text: text.replace("\n1.8", "\n1.8x", 1), "bytes", "a field is not a number"),
    ("supplies.txt", lambda text: text.replace("\n0 ", "\n2e-7 ", 1), "supplies", "time does not rise"),
    ("predicted.txt", lambda text: text.replace("model_preamble_end_error_ui", "model_preamble_end_ui"), "predicted",
     "gives no model_preamble_end_error_ui"),
    ("predicted.txt", lambda text: text.replace("= 0.7\n", "= 0.7.1\n", 1), "predicted", "is not a number"),
    ("absent.txt", None, "waves", "cannot read"),
])
def test_lane_command_fails_on_a_bad_input(tmp_path, name, change, file, message):
    path = tmp_path / name if change is None else rewritten(tmp_path, name, change)
    result = lane_command(LATE_LOCK, **{file: path})
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# arrival sweep collection

def sweep_run(folder, corner, arrival, text):
    log = folder / f"{corner}.{arrival}" / "spec" / "lane" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    return log.parent.parent.parent.parent


SWEEP_LOG = """relock_worst_arrival_ui = 0.8968
errorfree_bits = 255
bit_errors = {errors}
cycle_slips = 0
phase_error_ps = 10.82
preamble_end_error_ui = 0.061
line_delay_ui = 1.52
loop_movement_ps = 3.1
vctl_end_v = 0.612
transistor_wrap_ui = 0.81
arrival_past_wrap_ui = {past}
wanted_arrival_ui = {arrival}
arrival_ui = {measured}
"""


def test_arrival_sweep_collects_one_row_a_run(tmp_path):
    runs = [sweep_run(tmp_path, "tt", "0.05", SWEEP_LOG.format(errors=0, arrival=0.05, measured=0.0512, past=0.2412)),
            sweep_run(tmp_path, "ss", "0.95", SWEEP_LOG.format(errors=4, arrival=0.95, measured=0.9471, past=0.1371))]
    out = tmp_path / "figures.txt"
    assert arrival_figures.main(["--out", str(out), *map(str, runs)]) == 0
    rows = [line.split() for line in out.read_text().splitlines()]
    assert rows[0] == ["corner"] + arrival_figures.FIGURES
    assert rows[1] == ["tt", "0.0512", "0.81", "0.2412", "10.82", "3.1", "0.061", "1.52", "0.612", "0", "0", "0.8968"]
    assert rows[2][:4] == ["ss", "0.9471", "0.81", "0.1371"] and rows[2][9] == "4"


def test_arrival_sweep_fails_on_a_run_without_figures(tmp_path, capsys):
    good = sweep_run(tmp_path, "tt", "0.05", SWEEP_LOG.format(errors=0, arrival=0.05, measured=0.0512, past=0.2))
    short = sweep_run(tmp_path, "tt", "0.15", SWEEP_LOG.format(errors=0, arrival=0.15, measured=0.15, past=0.3)
                      .replace("line_delay_ui = 1.52\n", ""))
    stopped = tmp_path / "ff.0.25"
    out = tmp_path / "figures.txt"
    assert arrival_figures.main(["--out", str(out), *map(str, (good, short, stopped))]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 2
    assert "tt.0.15/spec/lane/tt/command.log gives no line_delay_ui" in errors[0]
    assert "ff.0.25/spec/lane/ff/command.log" in errors[1]
    assert not out.exists()


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 101)
    assert lm.window_mean(time, 1 + time / 10e-9, 2e-9, 6e-9) == pytest.approx(1.4, abs=1e-9)
    with pytest.raises(lm.MeasureError, match="outside the run"):
        lm.window_mean(time, time, 8e-9, 12e-9)


def test_control_voltage_over_the_compared_bits():
    figures, lost = generated_lane(lambda bits: np.zeros(len(bits)))
    assert "vctl_start_v" not in lost and "vctl_end_v" not in lost
    bits = cases.burst_bits(**cases.BURST)
    span = 4 * (len(bits) + cases.LATENCY + 8) * cases.STEP
    slope = (cases.VCTL[1] - cases.VCTL[0]) / span
    assert figures["vctl_end_v"] - figures["vctl_start_v"] == pytest.approx(slope * 64 * UI, rel=0.02)
    assert cases.VCTL[1] < figures["vctl_end_v"] < figures["vctl_start_v"] < cases.VCTL[0]


def write_params(folder, vctl, delay_ps, **extra):
    path = folder / "params.json"
    path.write_text(json.dumps({"line_vctl_v": vctl, "line_delay_ps": delay_ps, **extra}))
    return path


def test_line_table_delay_between_points(tmp_path):
    table = lm.read_line_table(write_params(tmp_path, [0.3, 0.6, 0.9], [1400.0, 1000.0, 700.0]))
    assert lm.table_delay(table, 0.45) == pytest.approx(1200e-12)
    assert lm.table_delay(table, 0.75) == pytest.approx(850e-12)
    # below the sweep's first point the line sits on its floor, above its last at the pump's top
    assert lm.table_delay(table, 0.25) == pytest.approx(1400e-12)
    assert lm.table_delay(table, 0.95) == pytest.approx(700e-12)
    with pytest.raises(lm.MeasureError, match="not finite"):
        lm.table_delay(table, float("nan"))


@pytest.mark.parametrize("vctl, delay, message", [
    ([0.3, 0.6], [1400.0], "differ in length"),
    ([0.6, 0.3], [1000.0, 1400.0], "does not rise"),
    ([0.3, "x"], [1400.0, 1000.0], "holds no line table"),
])
def test_bad_line_tables_fail(tmp_path, vctl, delay, message):
    with pytest.raises(lm.MeasureError, match=message):
        lm.read_line_table(write_params(tmp_path, vctl, delay))
    with pytest.raises(lm.MeasureError, match="cannot read"):
        lm.read_line_table(tmp_path / "none.json")


@pytest.mark.parametrize("slope", [-0.0004, 0.0007])
def test_loop_movement_from_the_control_voltage(tmp_path, slope):
    bits = cases.burst_bits(**cases.BURST)
    waves, words, supplies = cases.lane_tables(bits, cases.late_lock_lags(bits))
    span = waves["time"][-1]
    waves["vctl"] = 0.6 + slope * waves["time"] / UI
    table = lm.read_line_table(write_params(tmp_path, [0.0, 0.6, 1.8], [2000.0, 1400.0, 200.0]))
    model = lm.read_figures(LATE_LOCK / "model_figures.txt", lm.MODEL_FIGURES)
    figures, lost = lm.lane_run(waves, words, supplies, model, None, lm.burst(**cases.BURST), 4 + 16, 16, 150, 1.8, 96,
                                table)
    assert "loop_movement_ps" not in lost and span > 0
    # 1000 ps a volt on both sides of 0.6 V, and the halves' means lie 64 UI apart
    assert figures["loop_movement_signed_ps"] == pytest.approx(-slope * 64 * 1000, rel=0.02)
    assert figures["loop_movement_ps"] == pytest.approx(abs(slope) * 64 * 1000, rel=0.02)


def test_loop_movement_needs_a_line_table():
    figures, lost = generated_lane(lambda bits: np.zeros(len(bits)), line_table=None)
    assert "vctl_end_v" in figures
    assert lost["loop_movement_ps"] == "no line table given"


def test_levels_at_the_first_edge():
    time, data, clock_b = arrival_waves(0.3)
    table = {"time": time, "sliced": data, "vctl": 0.5 + time / time[-1], "vpark": np.full(time.shape, 0.8)}
    when, values = lm.levels_at_first_edge(table, "sliced", 0.9, 2 * UI, ["vctl", "vpark"])
    assert when == pytest.approx(2.4 * UI, abs=2e-12)
    assert values["vctl"] == pytest.approx(0.5 + 2.4 / 20, abs=1e-3)
    assert values["vpark"] == pytest.approx(0.8)
    with pytest.raises(lm.MeasureError, match="no sliced edge"):
        lm.levels_at_first_edge(table, "sliced", 0.9, 25 * UI, ["vctl"])


def test_levels_command_fails_on_a_missing_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time sliced vctl\n0 0 0.8\n1e-9 1.8 0.8\n")
    result = run_measure("levels", "--waves", str(path), "--vdd", "1.8", "--start", "0", "vctl", "vpark")
    assert result.returncode != 0
    assert "no column vpark" in result.stderr
