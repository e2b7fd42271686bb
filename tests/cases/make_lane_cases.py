#!/usr/bin/env python3
"""Synthetic lane runs in the lane bench's table formats, for lanemeasure's tests.

Every signal is piecewise linear on one time grid of UI/4, and each edge is placed exactly by moving
the grid point nearer to it towards the midpoint, so a run of 200 UI stays a few tens of kB.
"""

import argparse
import json
from pathlib import Path

import numpy as np

UI = 625e-12
STEP = UI / 4
VDD = 1.8
BURST = {"zeros": 4, "preamble": 16, "prbs": 150, "tail": 12}
LATENCY = 3
BYTE_PHASE = 1
RISE_OFFSET = 15e-12
FALL_OFFSET = -25e-12
LINE_DELAY = 1.5 * UI
VCTL = (0.7, 0.6)
LINE_TABLE = {"line_vctl_v": [0.0, 1.8], "line_delay_ps": [2000.0, 200.0]}
AMP_DELAY = 0.25 * UI
CURRENTS = {"tx": 10e-3, "txclk": 8e-3, "rx": 6e-3, "rxclk": 4e-3}
MODEL = {"offset_code": -3, "frontend_offset_mv": 1.2, "model_eye_height_mv": 1710, "model_pad_eye_mv": 330}
PREDICTED = {"model_preamble_end_error_ui": 0.7, "model_preamble_end_rising_ui": 0.7,
             "model_preamble_end_falling_ui": 0.65, "model_lock_delay_ui": 1.45}
HERE = Path(__file__).resolve().parent


def burst_bits(zeros, preamble, prbs, tail):
    bits, state = [], 0x7F
    for _ in range(prbs + tail):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return [0] * zeros + [1 - n % 2 for n in range(preamble)] + bits


def logic_wave(grid, edges, senses, low, high):
    """Grid values whose linear interpolation crosses the midpoint at exactly each edge time."""
    values = np.full(len(grid), float(low))
    for when, sense in zip(edges, senses):
        values[grid > when] = high if sense > 0 else low
    middle, half = (low + high) / 2, (high - low) / 2
    used = set()
    for when, sense in zip(edges, senses):
        index = int(np.searchsorted(grid, when)) - 1
        before, after = when - grid[index], grid[index + 1] - when
        if before <= 0 or after <= 0 or {index, index + 1} & used:
            raise ValueError(f"the edge at {when:.4e} s sits on a grid point or shares one with another edge")
        used |= {index, index + 1}
        if before < after:
            values[index] = middle - sense * half * before / after
        else:
            values[index + 1] = middle + sense * half * after / before
    return values


def lane_tables(bits, lags, line_delay=LINE_DELAY, amp_delay=AMP_DELAY):
    """Waves, bytes and supplies of a lane whose data edges lag their locked Clk falling edges by lags (UI).

    The edge into bit n is locked to the Clk falling edge half a UI before the rising edge LATENCY UI
    later, which samples it. Rising data edges sit RISE_OFFSET and falling ones FALL_OFFSET from that
    edge, at the line's input (sliced) as at the sampler, and the loop's lag adds to the sampler's
    edges alone. The pad leads the line's input by amp_delay.
    """
    first_step = 4 * (len(bits) + LATENCY + 8)
    grid = np.arange(first_step + 1) * STEP
    clock = np.where(np.isin(np.arange(len(grid)) % 4, (1, 2)), VDD, 0.0)

    boundaries = np.array([n for n in range(1, len(bits)) if bits[n] != bits[n - 1]])
    senses = np.array([1 if bits[n] else -1 for n in boundaries])
    locked = (boundaries + LATENCY) * UI - 3 * UI / 8 + np.where(senses > 0, RISE_OFFSET, FALL_OFFSET)
    lagged = locked + np.asarray(lags, dtype=float)[boundaries] * UI
    out = logic_wave(grid, lagged, senses, 0.0, VDD)
    waves = {"time": grid, "out": out, "outb": np.full(len(grid), VDD / 2), "clk": clock, "clk_b": VDD - clock,
             "clk_pad": clock, "pad": logic_wave(grid, locked - line_delay - amp_delay, senses, 0.75, 1.05),
             "vref": np.full(len(grid), 0.9), "sliced": logic_wave(grid, locked - line_delay, senses, 0.0, VDD),
             "vctl": np.interp(grid, [grid[0], grid[-1]], VCTL)}

    # the deserialiser's bytes are the sampler's decisions, byte7 the earliest, read on clk_byte falling
    rises = np.arange(len(bits) + LATENCY + 7) * UI + UI / 8
    decided = (np.interp(rises, grid, out) > VDD / 2).astype(int)
    count = (len(decided) - BYTE_PHASE) // 8
    strobes = (BYTE_PHASE + 8 * np.arange(count) + 8) * UI + UI / 8 + 2 * UI
    corners = np.sort(np.concatenate([strobes - 2 * UI, strobes + 2 * UI]))
    words = {"time": corners, "clk_byte": np.where(np.arange(len(corners)) % 2 == 0, VDD, 0.0)}
    for bit in range(8):
        levels = decided[BYTE_PHASE + 8 * np.arange(count) + 7 - bit]
        words[f"byte{bit}"] = np.repeat(levels, 2) * VDD

    supplies = {"time": np.array([0.0, grid[-1]])}
    for name, current in CURRENTS.items():
        supplies[f"v_{name}"] = np.full(2, VDD)
        supplies[f"i_{name}"] = np.full(2, -current)
    return waves, words, supplies


def late_lock_lags(bits):
    """A loop that ends the preamble 0.8 UI late and pulls in over the first six PRBS transitions.

    The preamble's edges come 0.95 UI late, less 0.01 UI at each edge, so its last two rising edges
    average 0.82 UI and its last two falling edges 0.81 UI. The first three PRBS transitions (bits
    6, 7 and 12 of the PRBS) come more than half a UI late and are sampled wrong.
    """
    lags = np.zeros(len(bits))
    first = BURST["zeros"] + BURST["preamble"]
    for edge, n in enumerate(range(BURST["zeros"], first)):
        lags[n] = 0.95 - 0.01 * edge
    prbs_edges = [n for n in range(first, len(bits)) if bits[n] != bits[n - 1]]
    for n, lag in zip(prbs_edges, [0.75, 0.65, 0.55, 0.3, 0.1, 0.03]):
        lags[n] = lag
    return lags


def slipping_lags(bits):
    """A loop that locks in the preamble and then lets its edges drift late, by 0.9 UI at the last PRBS bit."""
    first = BURST["zeros"] + BURST["preamble"]
    return np.clip((np.arange(len(bits)) - first) / BURST["prbs"], 0.0, None) * 0.9


def write_table(path, table):
    lines = [" ".join(table)]
    for row in zip(*table.values()):
        lines.append(" ".join([f"{row[0]:.8g}"] + [f"{value:.6g}" for value in row[1:]]))
    path.write_text("\n".join(lines) + "\n")


def write_figures(path, figures):
    path.write_text("".join(f"{name} = {value:g}\n" for name, value in figures.items()))


def write_case(folder, lags_of):
    folder.mkdir(parents=True, exist_ok=True)
    bits = burst_bits(**BURST)
    waves, words, supplies = lane_tables(bits, lags_of(bits))
    write_table(folder / "waves.txt", waves)
    write_table(folder / "bytes.txt", words)
    write_table(folder / "supplies.txt", supplies)
    write_figures(folder / "model_figures.txt", MODEL)
    write_figures(folder / "predicted.txt", PREDICTED)
    (folder / "params.json").write_text(json.dumps(LINE_TABLE) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the synthetic lane cases of tests/cases")
    parser.add_argument("--out", type=Path, default=HERE)
    arguments = parser.parse_args(argv)
    write_case(arguments.out / "lane_late_lock", late_lock_lags)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
