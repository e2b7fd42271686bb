import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import lanemeasure as lm

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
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


def test_phase_means_by_polarity():
    falls = clock_falls()
    times = falls[10:300] + np.where(np.arange(290) % 2 == 0, 20e-12, -30e-12)
    sense = np.where(np.arange(290) % 2 == 0, 1, -1)
    rising, falling = lm.phase_means(times, sense, falls, 0, 1)
    assert rising == pytest.approx(20e-12, abs=1e-15)
    assert falling == pytest.approx(-30e-12, abs=1e-15)


def test_worse_polarity_in_either_order():
    assert lm.worse(20e-12, -30e-12) == pytest.approx(30e-12)
    assert lm.worse(-30e-12, 20e-12) == pytest.approx(30e-12)
    assert lm.worse(40e-12, -5e-12) == pytest.approx(40e-12)


def test_phase_window_without_one_polarity_fails():
    falls = clock_falls()
    with pytest.raises(lm.MeasureError):
        lm.phase_means(falls[:50] + 1e-12, np.ones(50, dtype=int), falls, 0, 1)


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
                           "--bytes", str(CASES / "garbled_table.txt"), "--supplies", str(CASES / "garbled_table.txt"), "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "lanemeasure:" in done.stderr
