#!/usr/bin/env python3
"""Measurements of the transistor lane: bit comparison, edge timing and energy."""

import argparse
import sys

import numpy as np

UI = 625e-12


class MeasureError(Exception):
    pass


# waveform tables

def read_table(path, columns):
    """Read an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if not header or not rows:
        raise MeasureError(f"{path} holds no table")
    names = [name.lower() for name in header]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields where the header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise on every row")
    table = {"time": time}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path} has no column {column}")
        table[column] = data[:, names.index(column.lower())]
    return table


def crossings(time, value, level, direction="both"):
    """Times where value crosses level, linearly interpolated, with +1 for rising and -1 for falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if len(index) == 0:
        return np.array([]), np.array([], dtype=int)
    v0, v1 = value[index], value[index + 1]
    times = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
    sense = np.where(above[index + 1], 1, -1)
    keep = {"both": sense != 0, "rise": sense > 0, "fall": sense < 0}[direction]
    return times[keep], sense[keep]


def sample(time, value, at):
    return np.interp(at, time, value)


# bit patterns

def prbs7(count, state=0x7F):
    """PRBS7, x^7 + x^6 + 1, from a nonzero seed."""
    if not 0 < state < 128:
        raise MeasureError("a PRBS7 seed must be 1 to 127")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def burst(zeros, preamble, prbs, tail):
    """The transmitted burst: static zeros, a 1010 preamble, then PRBS7 continued through the tail."""
    return [0] * zeros + [1 - (n % 2) for n in range(preamble)] + prbs7(prbs + tail)


# bit comparison

def align(received, sent, first, count, max_latency):
    """The latency that gives the longest error-free run from sent[first], and that run.

    received[n + latency] is compared with sent[n]. A latency may be negative where the receiver's
    stream starts after the sender's. A bit missing from the received stream counts as an error, and
    equal runs go to the latency nearer zero.
    """
    if first + count > len(sent):
        raise MeasureError("the compared window runs past the sent bits")
    best = (-1, 0, count)
    for latency in sorted(range(-first, max_latency + 1), key=abs):
        run, errors, counting = 0, 0, True
        for n in range(count):
            place = first + n + latency
            good = 0 <= place < len(received) and received[place] == sent[first + n]
            errors += not good
            if counting and good:
                run += 1
            else:
                counting = False
        if run > best[0]:
            best = (run, latency, errors)
    run, latency, errors = best
    return latency, run, errors


def bytes_to_bits(words):
    """Deserialised bytes, byte7 first, into one bit stream."""
    bits = []
    for word in words:
        bits += [(word >> (7 - n)) & 1 for n in range(8)]
    return bits


def read_bytes(table, names, strobe, level):
    """Each byte as the byte outputs read at the strobe times."""
    bits = np.array([sample(table["time"], table[name], strobe) > level for name in names])
    return [int(sum(int(bits[n, k]) << n for n in range(8))) for k in range(bits.shape[1])]


# edge timing

def nearest_offsets(times, reference):
    """Offset of each time from the nearest reference edge."""
    reference = np.sort(reference)
    if len(reference) < 2:
        raise MeasureError("too few reference edges")
    place = np.clip(np.searchsorted(reference, times), 1, len(reference) - 1)
    before, after = reference[place - 1], reference[place]
    return np.where(times - before < after - times, times - before, times - after)


def phase_means(edge_times, edge_sense, clock_falls, start, stop):
    """Mean offsets of rising and of falling data edges from the Clk falling edge, in a time window."""
    chosen = (edge_times >= start) & (edge_times < stop)
    offsets = nearest_offsets(edge_times[chosen], clock_falls)
    sense = edge_sense[chosen]
    if not np.any(sense > 0) or not np.any(sense < 0):
        raise MeasureError("the window holds no edge of one polarity")
    return float(np.mean(offsets[sense > 0])), float(np.mean(offsets[sense < 0]))


def worse(rising, falling):
    return max(abs(rising), abs(falling))


def mean_period(times, start, stop):
    chosen = np.sort(times[(times >= start) & (times < stop)])
    if len(chosen) < 3:
        raise MeasureError("too few edges for a period")
    return float((chosen[-1] - chosen[0]) / (len(chosen) - 1))


def mean_skew(late, early, start, stop):
    """Mean offset of each edge of one clock from the nearest edge of another."""
    chosen = late[(late >= start) & (late < stop)]
    if len(chosen) == 0:
        raise MeasureError("no clock edge in the window")
    return float(np.mean(nearest_offsets(chosen, early)))


# energy

def energy_per_bit(time, supplies, start, stop, bit_time=UI):
    """Energy a bit over a window from (volts, current into the supply source, share) triples.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers power
    shows a negative current.
    """
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("the energy window lies outside the run")
    grid = np.linspace(start, stop, 20001)
    total = 0.0
    for volts, current, share in supplies:
        power = -np.interp(grid, time, volts * current)
        total += share * np.trapezoid(power, grid)
    return total / ((stop - start) / bit_time)


# lane figures

def sampler_bits(table, clock, plus, minus, level):
    """The sampler's decisions read at its inputs on each Clk rising edge."""
    edges, _ = crossings(table["time"], table[clock], level, "rise")
    difference = table[plus] - table[minus]
    return edges, [int(value > 0) for value in sample(table["time"], difference, edges)]


def lane_figures(table, byte_table, sent, first, count, vdd, latency_limit):
    figures = {}
    level = vdd / 2

    strobe, _ = crossings(byte_table["time"], byte_table["clk_byte"], level, "fall")
    words = read_bytes(byte_table, [f"byte{n}" for n in range(8)], strobe, level)
    latency, run, errors = align(bytes_to_bits(words), sent, first, count, latency_limit)
    figures |= {"errorfree_bits": run, "bits_simulated": count, "bit_errors": errors, "byte_latency_bits": latency}

    edges, decided = sampler_bits(table, "clk", "out", "outb", level)
    at_sampler, run_sampler, _ = align(decided, sent, first, count, latency_limit)
    figures["sampler_errorfree_bits"] = run_sampler

    def edge_time(bit):
        return edges[min(first + at_sampler + bit, len(edges) - 1)] - UI / 2

    data_times, data_sense = crossings(table["time"], table["out"] - table["outb"], 0.0)
    falls, _ = crossings(table["time"], table["clk"], level, "fall")
    windows = {"": (count - 127, count), "_first64": (1, 65), "_last64": (count - 64, count)}
    for suffix, (low, high) in windows.items():
        rising, falling = phase_means(data_times, data_sense, falls, edge_time(low) - UI / 2, edge_time(high) - UI / 2)
        figures[f"phase_error{suffix}_ps"] = worse(rising, falling) * 1e12
        figures[f"phase_rising{suffix}_ps"] = rising * 1e12
        figures[f"phase_falling{suffix}_ps"] = falling * 1e12

    start, stop = edge_time(count - 127) - UI / 2, edge_time(count) - UI / 2
    clock_b_rises, _ = crossings(table["time"], table["clk_b"], level, "rise")
    figures["clk_b_skew_ps"] = mean_skew(clock_b_rises, falls, start, stop) * 1e12
    pad = table["clk_pad"]
    pad_rises, _ = crossings(table["time"], pad, float(np.mean(pad[table["time"] >= start])), "rise")
    figures["clk_pad_period_ps"] = mean_period(pad_rises, start, stop) * 1e12
    return figures, (start, stop)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lanemeasure")
    verbs = parser.add_subparsers(dest="verb", required=True)
    pattern = verbs.add_parser("burst", help="print the transmitted burst, one bit a line")
    for name, default in (("zeros", 32), ("preamble", 32), ("prbs", 255), ("tail", 64)):
        pattern.add_argument(f"--{name}", type=int, default=default)
    lane = verbs.add_parser("lane", help="figures of a lane run")
    lane.add_argument("--waves", required=True)
    lane.add_argument("--bytes", required=True)
    lane.add_argument("--supplies", required=True)
    lane.add_argument("--vdd", type=float, required=True)
    lane.add_argument("--zeros", type=int, default=32)
    lane.add_argument("--preamble", type=int, default=32)
    lane.add_argument("--prbs", type=int, default=255)
    lane.add_argument("--tail", type=int, default=64)
    lane.add_argument("--latency-limit", type=int, default=96)
    arguments = parser.parse_args(argv)

    if arguments.verb == "burst":
        print("\n".join(map(str, burst(arguments.zeros, arguments.preamble, arguments.prbs, arguments.tail))))
        return 0

    sent = burst(arguments.zeros, arguments.preamble, arguments.prbs, arguments.tail)
    first = arguments.zeros + arguments.preamble
    waves = read_table(arguments.waves, ["out", "outb", "clk", "clk_b", "clk_pad"])
    words = read_table(arguments.bytes, [f"byte{n}" for n in range(8)] + ["clk_byte"])
    figures, (start, stop) = lane_figures(waves, words, sent, first, arguments.prbs, arguments.vdd, arguments.latency_limit)
    names = ["tx", "txclk", "rx", "rxclk"]
    power = read_table(arguments.supplies, [f"v_{name}" for name in names] + [f"i_{name}" for name in names])
    shares = {"tx": 1, "rx": 1, "txclk": 1 / 16, "rxclk": 1 / 16}
    supplies = [(power[f"v_{name}"], power[f"i_{name}"], shares[name]) for name in names]
    figures["energy_pj_per_bit"] = energy_per_bit(power["time"], supplies, start, stop) * 1e12
    for name in names:
        alone = energy_per_bit(power["time"], [(power[f"v_{name}"], power[f"i_{name}"], 1)], start, stop)
        figures[f"energy_{name}_pj_per_bit"] = alone * 1e12
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"lanemeasure: {error}", file=sys.stderr)
        sys.exit(1)
