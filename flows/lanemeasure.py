#!/usr/bin/env python3
"""Measurements of the transistor lane: bit comparison, edge timing and energy."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.channel import prbs7 as model_prbs7  # noqa: E402
from model.eye import EyeError, eye_height  # noqa: E402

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
    return model_prbs7(count, state)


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


def transitions(bits, first, stop):
    """Bit indices n in [first, stop) where bits[n] differs from bits[n - 1], with +1 for a rise."""
    index = np.array([n for n in range(max(first, 1), stop) if bits[n] != bits[n - 1]], dtype=int)
    sense = np.array([1 if bits[n] else -1 for n in index], dtype=int)
    return index, sense


def match_edges(edge_times, edge_sense, references, senses, reach=UI):
    """For each reference, the edge of its polarity nearest to it within reach, or nan."""
    found = np.full(len(references), np.nan)
    for polarity in (1, -1):
        times = np.sort(edge_times[edge_sense == polarity])
        chosen = np.nonzero(senses == polarity)[0]
        if len(times) == 0 or len(chosen) == 0:
            continue
        place = np.clip(np.searchsorted(times, references[chosen]), 1, max(len(times) - 1, 1))
        before = times[np.minimum(place - 1, len(times) - 1)]
        after = times[np.minimum(place, len(times) - 1)]
        best = np.where(np.abs(references[chosen] - before) <= np.abs(after - references[chosen]), before, after)
        near = np.abs(best - references[chosen]) < reach
        found[chosen[near]] = best[near]
    return found


def locked_offsets(edge_times, edge_sense, falls, boundaries, senses, anchor, anchor_time):
    """Offset of every data edge from the Clk falling edge that the loop locked to.

    The edge of boundaries[anchor] is found near anchor_time, and the falling edge nearest to it is
    the lock. Every other boundary n is then held against the falling edge n - boundaries[anchor]
    UI away from that one, never against its own nearest edge, so an edge that drifts past half a
    UI reads as more than half a UI. An edge not found within a UI of its falling edge is nan.
    """
    falls = np.sort(falls)
    if len(falls) < 2:
        raise MeasureError("too few Clk falling edges")
    start = match_edges(edge_times, edge_sense, np.array([anchor_time]), senses[anchor:anchor + 1], UI / 2)[0]
    if np.isnan(start):
        raise MeasureError("no data edge at the start of the settled window")
    lock = int(np.argmin(np.abs(falls - start)))
    place = lock + boundaries - boundaries[anchor]
    if place.min() < 0 or place.max() >= len(falls):
        raise MeasureError("the compared bits run past the Clk edges")
    if np.any(np.abs(np.diff(falls[place.min():place.max() + 1]) - UI) > 0.25 * UI):
        raise MeasureError("the Clk falling edges are not one a UI")
    references = falls[place]
    return match_edges(edge_times, edge_sense, references, senses) - references


def slips(offsets):
    """Edges more than half a UI from their locked falling edge, or lost."""
    offsets = np.asarray(offsets, dtype=float)
    return int(np.sum(np.isnan(offsets) | (np.abs(offsets) > UI / 2)))


def polarity_means(offsets, senses):
    """Mean offsets of rising and of falling edges, lost edges left out."""
    kept = ~np.isnan(offsets)
    if not np.any(kept & (senses > 0)) or not np.any(kept & (senses < 0)):
        raise MeasureError("the window holds no edge of one polarity")
    return float(np.mean(offsets[kept & (senses > 0)])), float(np.mean(offsets[kept & (senses < 0)]))


def worse(rising, falling):
    return max(abs(rising), abs(falling))


def sampling_margin(edge_times, rises, start, stop):
    """Smallest distance of a data edge in [start, stop) from a Clk rising edge."""
    chosen = edge_times[(edge_times >= start) & (edge_times < stop)]
    if len(chosen) == 0:
        raise MeasureError("no data edge in the margin window")
    return float(np.min(np.abs(nearest_offsets(chosen, rises))))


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


def path_delay(time, early, late, start, stop, longest, step=1e-12):
    """Delay of late behind early, from the peak of the correlation of their signs over [start, stop)."""
    if stop - start <= longest or start < time[0] or stop + longest > time[-1]:
        raise MeasureError("the delay window lies outside the run")
    grid = np.arange(start, stop + longest, step)
    first = np.sign(np.interp(grid, time, early))
    second = np.sign(np.interp(grid, time, late))
    count = int((stop - start) / step)
    size = 1 << int(np.ceil(np.log2(2 * len(grid))))
    spectrum = np.conj(np.fft.rfft(first[:count], size)) * np.fft.rfft(second, size)
    correlation = np.fft.irfft(spectrum, size)[:int(longest / step)] / count
    if np.max(correlation) < 0.5:
        raise MeasureError("the two signals do not follow each other")
    return float(np.argmax(correlation) * step)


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


def arrival_phase(time, data, clock_b, level, start, edges):
    """Mean phase of data edges after clk_b rising edges, in UI from 0 to 1.

    Each of the first edges data crossings at or after start is taken against the clk_b rising edge
    before it, and the phases are averaged on the circle, so edges on both sides of a clk_b edge
    do not average to half a UI.
    """
    if edges < 1:
        raise MeasureError("the arrival needs at least one edge")
    edge_times, _ = crossings(time, data, level)
    edge_times = edge_times[edge_times >= start][:edges]
    if len(edge_times) < edges:
        raise MeasureError(f"{len(edge_times)} data edges after {start:.4g} s, {edges} wanted")
    rises, _ = crossings(time, clock_b, level, "rise")
    if len(rises) < 2 or rises[0] > edge_times[0]:
        raise MeasureError("no clk_b rising edge before the first data edge")
    if np.any(np.abs(np.diff(rises[(rises >= rises[0]) & (rises <= edge_times[-1] + UI)]) - UI) > 0.25 * UI):
        raise MeasureError("the clk_b rising edges are not one a UI")
    before = rises[np.searchsorted(rises, edge_times, side="right") - 1]
    angle = 2 * np.pi * (edge_times - before) / UI
    mean = np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)
    return float(mean % 1.0)


def forwarded_phase(measured_phase, measured_arrival, wanted_arrival):
    """Forwarded clock phase that moves the arrival from measured to wanted: a later clock is an earlier arrival."""
    for name, value in (("measured phase", measured_phase), ("measured arrival", measured_arrival),
                        ("wanted arrival", wanted_arrival)):
        if not np.isfinite(value):
            raise MeasureError(f"the {name} is not finite")
    return float((measured_phase + measured_arrival - wanted_arrival) % 1.0)


# model comparison

def read_figures(path, names):
    """Named figures from lines 'name = number'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: {name} is not a number: {text!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: {name} is not finite")
        if name in found and found[name] != value:
            raise MeasureError(f"{path}: {name} is given twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} gives no {', '.join(missing)}")
    return found


def offset_levels(code):
    """The offset code as ofs0 to ofs5, six-bit two's complement with ofs5 the sign."""
    if code != int(code) or not -32 <= code <= 31:
        raise MeasureError(f"offset code {code} is not a six-bit signed integer")
    word = int(code) & 0x3F
    return [(word >> n) & 1 for n in range(6)]


def eye_error_pct(model, lane):
    """Model against transistors on an eye height, in percent of the transistors' figure."""
    if not (np.isfinite(model) and np.isfinite(lane)):
        raise MeasureError("an eye height is not finite")
    if lane <= 0:
        raise MeasureError(f"the transistor eye is closed ({lane:.4g} mV), so no agreement can be taken")
    return 100.0 * abs(model - lane) / lane


# lane figures

def sampler_bits(table, clock, plus, minus, level):
    """The sampler's decisions read at its inputs on each Clk rising edge."""
    edges, _ = crossings(table["time"], table[clock], level, "rise")
    difference = table[plus] - table[minus]
    return edges, [int(value > 0) for value in sample(table["time"], difference, edges)]


COMPARED = 127


def lane_figures(table, byte_table, sent, first, count, vdd, latency_limit):
    figures = {}
    level = vdd / 2
    time = table["time"]

    strobe, _ = crossings(byte_table["time"], byte_table["clk_byte"], level, "fall")
    words = read_bytes(byte_table, [f"byte{n}" for n in range(8)], strobe, level)
    latency, run, errors = align(bytes_to_bits(words), sent, first, count, latency_limit)
    figures |= {"errorfree_bits": run, "bits_simulated": count, "bit_errors": errors, "byte_latency_bits": latency}

    rises, decided = sampler_bits(table, "clk", "out", "outb", level)
    at_sampler, run_sampler, _ = align(decided, sent, first, count, latency_limit)
    figures["sampler_errorfree_bits"] = run_sampler
    if first + at_sampler < 0 or first + count + at_sampler > len(rises):
        raise MeasureError("the sampler's Clk edges do not cover the compared bits")
    instants = rises[first + at_sampler:first + count + at_sampler]

    # every data edge against the falling edge locked at the settled window's start
    data_times, data_sense = crossings(time, table["out"] - table["outb"], 0.0)
    falls, _ = crossings(time, table["clk"], level, "fall")
    boundaries, senses = transitions(sent, first, first + count)
    settled = first + count - COMPARED
    anchor = int(np.searchsorted(boundaries, settled))
    if anchor >= len(boundaries):
        raise MeasureError("the settled window holds no data edge")
    offsets = locked_offsets(data_times, data_sense, falls, boundaries, senses, anchor,
                             instants[boundaries[anchor] - first] - UI / 2)
    figures["cycle_slips"] = slips(offsets)
    windows = {"": (count - COMPARED, count), "_first64": (1, 65), "_last64": (count - 64, count)}
    for suffix, (low, high) in windows.items():
        chosen = (boundaries >= first + low) & (boundaries < first + high)
        rising, falling = polarity_means(offsets[chosen], senses[chosen])
        figures[f"phase_error{suffix}_ps"] = worse(rising, falling) * 1e12
        figures[f"phase_rising{suffix}_ps"] = rising * 1e12
        figures[f"phase_falling{suffix}_ps"] = falling * 1e12

    start, stop = instants[count - COMPARED] - UI, instants[count - 1]
    figures["sampling_margin_ps"] = sampling_margin(data_times, rises, start, stop) * 1e12

    # eye heights at the sampler's inputs and the pad, on the compared bits
    bits = sent[first + count - COMPARED:first + count]
    at = instants[count - COMPARED:]
    difference = (table["out"] - table["outb"]) * 1e3
    pad = (table["pad"] - table["vref"]) * 1e3
    delay = path_delay(time, pad, difference, start - 4 * UI, stop, 8 * UI)
    figures["pad_to_sampler_ps"] = delay * 1e12
    try:
        figures["eye_height_mv"] = eye_height(time, difference, at, bits)
        figures["pad_eye_mv"] = eye_height(time, pad, at - delay, bits)
    except EyeError as error:
        raise MeasureError(f"eye height: {error}") from None

    clock_b_rises, _ = crossings(time, table["clk_b"], level, "rise")
    figures["clk_b_skew_ps"] = mean_skew(clock_b_rises, falls, start, stop) * 1e12
    clock_pad = table["clk_pad"]
    pad_rises, _ = crossings(time, clock_pad, float(np.mean(clock_pad[time >= start])), "rise")
    figures["clk_pad_period_ps"] = mean_period(pad_rises, start, stop) * 1e12
    return figures, (start, stop)


MODEL_FIGURES = ["offset_code", "frontend_offset_mv", "model_eye_height_mv", "model_pad_eye_mv"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lanemeasure")
    verbs = parser.add_subparsers(dest="verb", required=True)
    pattern = verbs.add_parser("burst", help="print the transmitted burst, one bit a line")
    for name, default in (("zeros", 64), ("preamble", 32), ("prbs", 255), ("tail", 64)):
        pattern.add_argument(f"--{name}", type=int, default=default)
    code = verbs.add_parser("code", help="print the model bench's offset code and its ofs0 to ofs5 levels")
    code.add_argument("--model", required=True)
    lane = verbs.add_parser("lane", help="figures of a lane run")
    lane.add_argument("--waves", required=True)
    lane.add_argument("--bytes", required=True)
    lane.add_argument("--supplies", required=True)
    lane.add_argument("--model", required=True)
    lane.add_argument("--vdd", type=float, required=True)
    lane.add_argument("--zeros", type=int, default=64)
    lane.add_argument("--preamble", type=int, default=32)
    lane.add_argument("--prbs", type=int, default=255)
    lane.add_argument("--tail", type=int, default=64)
    lane.add_argument("--latency-limit", type=int, default=96)
    arrival = verbs.add_parser("arrival", help="mean phase of the line input's edges after clk_b, in UI")
    arrival.add_argument("--waves", required=True)
    arrival.add_argument("--vdd", type=float, required=True)
    arrival.add_argument("--start", type=float, required=True)
    arrival.add_argument("--edges", type=int, default=8)
    phase = verbs.add_parser("phase", help="forwarded clock phase that puts the arrival on the model's worst")
    phase.add_argument("--model", required=True)
    phase.add_argument("--measured-phase", type=float, required=True)
    phase.add_argument("--measured-arrival", type=float, required=True)
    arguments = parser.parse_args(argv)

    if arguments.verb == "burst":
        print("\n".join(map(str, burst(arguments.zeros, arguments.preamble, arguments.prbs, arguments.tail))))
        return 0

    if arguments.verb == "arrival":
        waves = read_table(arguments.waves, ["sliced", "clk_b"])
        value = arrival_phase(waves["time"], waves["sliced"], waves["clk_b"], arguments.vdd / 2, arguments.start,
                              arguments.edges)
        print(f"arrival_ui = {value:.6g}")
        return 0

    if arguments.verb == "phase":
        worst = read_figures(arguments.model, ["relock_worst_arrival_ui"])["relock_worst_arrival_ui"]
        value = forwarded_phase(arguments.measured_phase, arguments.measured_arrival, worst)
        print(f"{value:.6f}")
        return 0

    model = read_figures(arguments.model, MODEL_FIGURES)
    if arguments.verb == "code":
        levels = offset_levels(model["offset_code"])
        print(f"{int(model['offset_code'])} {' '.join(map(str, levels))}")
        return 0

    sent = burst(arguments.zeros, arguments.preamble, arguments.prbs, arguments.tail)
    first = arguments.zeros + arguments.preamble
    waves = read_table(arguments.waves, ["out", "outb", "clk", "clk_b", "clk_pad", "pad", "vref"])
    words = read_table(arguments.bytes, [f"byte{n}" for n in range(8)] + ["clk_byte"])
    figures, (start, stop) = lane_figures(waves, words, sent, first, arguments.prbs, arguments.vdd, arguments.latency_limit)
    figures["eye_height_error_pct"] = eye_error_pct(model["model_eye_height_mv"], figures["eye_height_mv"])
    figures["pad_eye_error_pct"] = eye_error_pct(model["model_pad_eye_mv"], figures["pad_eye_mv"])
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
