#!/usr/bin/env python3
"""Measurements of the transistor lane: bit comparison, edge timing and energy."""

import argparse
import json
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
    """The latency with the fewest errors over count bits from sent[first], the run from there, and the errors.

    received[n + latency] is compared with sent[n]. A latency may be negative where the receiver's
    stream starts after the sender's. A bit missing from the received stream counts as an error. Equal
    error counts go to the longer run, then to the latency nearer zero.

    The latency is never the one that gives the longest run, because a run of a few bits also lines
    up by chance at another latency, which would hide the framing of a lane whose first bits are wrong.
    """
    if first + count > len(sent):
        raise MeasureError("the compared window runs past the sent bits")
    best = None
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
        if best is None or (errors, -run) < (best[2], -best[1]):
            best = (latency, run, errors)
    return best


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


LOCK_EDGES = 16


def lock_index(edge_times, edge_sense, falls, boundaries, senses, anchor, anchor_time):
    """Index in falls (sorted) of the Clk falling edge that the loop locked boundaries[anchor] to.

    The falling edge nearest anchor_time and its two neighbours are each tried as the lock, with the
    LOCK_EDGES boundaries from anchor held against the falling edges the same number of UI away. The
    one that finds the most data edges of their polarity within half a UI wins, and equal counts go
    to the smaller mean offset, so a lost or wrong first edge does not move the lock. The winner must
    find more than half of them.
    """
    if len(falls) < 2:
        raise MeasureError("too few Clk falling edges")
    chosen = slice(anchor, anchor + LOCK_EDGES)
    steps = boundaries[chosen] - boundaries[anchor]
    nearest = int(np.argmin(np.abs(falls - anchor_time)))
    best, best_score = None, (0, 0.0)
    for lock in (nearest, nearest - 1, nearest + 1):
        place = lock + steps
        if place.min() < 0 or place.max() >= len(falls):
            continue
        offsets = match_edges(edge_times, edge_sense, falls[place], senses[chosen], UI / 2) - falls[place]
        found = offsets[~np.isnan(offsets)]
        score = (len(found), -float(np.mean(np.abs(found))) if len(found) else 0.0)
        if score > best_score:
            best, best_score = lock, score
    if best is None or 2 * best_score[0] <= len(steps):
        raise MeasureError(f"no lock: at most {best_score[0]} of the {len(steps)} data edges at the start of "
                           "the settled window lie within half a UI of a Clk falling edge")
    return best


def held_offsets(edge_times, edge_sense, falls, lock, boundaries, senses, anchor_boundary):
    """Offset of each boundary's data edge from its falling edge, counted from falls[lock] at anchor_boundary.

    An edge is not taken against its own nearest falling edge, so an edge that drifts past half a UI
    reads as more than half a UI. An edge not found within a UI of its falling edge is nan.
    """
    place = lock + boundaries - anchor_boundary
    if place.min() < 0 or place.max() >= len(falls):
        raise MeasureError("the compared bits run past the Clk edges")
    if np.any(np.abs(np.diff(falls[place.min():place.max() + 1]) - UI) > 0.25 * UI):
        raise MeasureError("the Clk falling edges are not one a UI")
    references = falls[place]
    return match_edges(edge_times, edge_sense, references, senses) - references


def locked_offsets(edge_times, edge_sense, falls, boundaries, senses, anchor, anchor_time):
    """Offset of every data edge from the Clk falling edge that the loop locked to, at boundaries[anchor]."""
    falls = np.sort(falls)
    lock = lock_index(edge_times, edge_sense, falls, boundaries, senses, anchor, anchor_time)
    return held_offsets(edge_times, edge_sense, falls, lock, boundaries, senses, boundaries[anchor])


def preamble_end(offsets, senses, rising, falling):
    """Each polarity's mean offset over its last two preamble edges, less its settled mean."""
    ends = []
    for polarity, settled in ((1, rising), (-1, falling)):
        last = offsets[senses == polarity][-2:]
        if len(last) < 2:
            raise MeasureError("the preamble holds fewer than two edges of one polarity")
        if np.any(np.isnan(last)):
            raise MeasureError("a data edge at the preamble's end is lost")
        ends.append(float(np.mean(last)) - settled)
    return tuple(ends)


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


def movement(early, late):
    """Each polarity's mean over the later bits less its mean over the earlier, from (rising, falling) pairs."""
    return late[0] - early[0], late[1] - early[1]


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


def edge_times(time, data, clock_b, level, start, stop):
    """Data edges in [start, stop) in UI after the last clk_b rising edge before the first, with their senses."""
    times, senses = crossings(time, data, level)
    chosen = (times >= start) & (times < stop)
    times, senses = times[chosen], senses[chosen]
    if len(times) < 2:
        raise MeasureError(f"{len(times)} data edges between {start:.4g} and {stop:.4g} s, two or more wanted")
    rises, _ = crossings(time, clock_b, level, "rise")
    rises = rises[rises <= times[0]]
    if not len(rises):
        raise MeasureError("no clk_b rising edge before the first data edge")
    return (times - rises[-1]) / UI, senses


def levels_at_first_edge(table, data, level, start, columns):
    """Values of columns at the first data crossing of level at or after start."""
    times, _ = crossings(table["time"], table[data], level)
    times = times[times >= start]
    if not len(times):
        raise MeasureError(f"no {data} edge after {start:.4g} s")
    return times[0], {name: float(np.interp(times[0], table["time"], table[name])) for name in columns}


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
PHASE_FIGURES = [f"phase_{kind}{suffix}_ps" for suffix in ("", "_first64", "_last64")
                 for kind in ("error", "rising", "falling")]
PREAMBLE_FIGURES = ["preamble_end_rising_ui", "preamble_end_falling_ui", "preamble_end_error_ui"]
OFFSET_CHANGE_FIGURES = ["offset_change_rising_ps", "offset_change_falling_ps"]
EDGE_FIGURES = ["cycle_slips"] + PHASE_FIGURES + PREAMBLE_FIGURES + OFFSET_CHANGE_FIGURES
WINDOW_FIGURES = EDGE_FIGURES + ["sampling_margin_ps", "pad_to_sampler_ps", "eye_height_mv", "pad_eye_mv",
                                 "clk_b_skew_ps", "clk_pad_period_ps"]


def lane_figures(table, byte_table, sent, first, count, vdd, latency_limit, preamble=32, lost=None):
    """The lane's figures, and the start and stop of the compared window.

    A figure that the run does not give (a closed eye, no lock) raises MeasureError. Where lost is a
    dict, it is left out instead, with its reason in lost, and the other figures are still taken;
    the window is then None if the sampler's Clk edges do not cover the compared bits.
    """
    def drop(names, error):
        if lost is None:
            raise error
        for name in names:
            lost.setdefault(name, str(error))

    figures = {}
    level = vdd / 2
    time = table["time"]

    strobe, _ = crossings(byte_table["time"], byte_table["clk_byte"], level, "fall")
    words = read_bytes(byte_table, [f"byte{n}" for n in range(8)], strobe, level)
    latency, run, errors = align(bytes_to_bits(words), sent, first, count, latency_limit)
    figures |= {"errorfree_bits": run, "bits_simulated": count, "bit_errors": errors, "byte_latency_bits": latency}

    # the sampler's framing over the compared bits gives their sampling instants
    rises, decided = sampler_bits(table, "clk", "out", "outb", level)
    figures["sampler_errorfree_bits"] = align(decided, sent, first, count, latency_limit)[1]
    settled = first + count - COMPARED
    framing = align(decided, sent, settled, COMPARED, latency_limit)[0]
    if settled + framing < 0 or first + count + framing > len(rises):
        drop(WINDOW_FIGURES, MeasureError("the sampler's Clk edges do not cover the compared bits"))
        return figures, None
    instants = rises[settled + framing:first + count + framing]
    start, stop = instants[0] - UI, instants[-1]

    # every data edge, preamble included, against the falling edge locked at the settled window's start
    data_times, data_sense = crossings(time, table["out"] - table["outb"], 0.0)
    falls = np.sort(crossings(time, table["clk"], level, "fall")[0])
    boundaries, senses = transitions(sent, first - preamble, first + count)
    prbs = boundaries >= first
    try:
        anchor = int(np.searchsorted(boundaries, settled))
        if anchor >= len(boundaries):
            raise MeasureError("the settled window holds no data edge")
        lock = lock_index(data_times, data_sense, falls, boundaries, senses, anchor,
                          instants[boundaries[anchor] - settled] - UI / 2)
        offsets = held_offsets(data_times, data_sense, falls, lock, boundaries[prbs], senses[prbs], boundaries[anchor])
    except MeasureError as error:
        drop(EDGE_FIGURES, error)
        offsets = None
    if offsets is not None:
        figures["cycle_slips"] = slips(offsets)
        # the compared bits' first and last 64 give how far the loop still moves while it is judged
        windows = {"": (count - COMPARED, count), "_first64": (1, 65), "_last64": (count - 64, count),
                   "_compared_first64": (count - COMPARED, count - COMPARED + 64)}
        means = {}
        for suffix, (low, high) in windows.items():
            chosen = (boundaries[prbs] >= first + low) & (boundaries[prbs] < first + high)
            try:
                rising, falling = polarity_means(offsets[chosen], senses[prbs][chosen])
            except MeasureError as error:
                if suffix != "_compared_first64":
                    drop([f"phase_{kind}{suffix}_ps" for kind in ("error", "rising", "falling")], error)
                continue
            means[suffix] = rising, falling
            if suffix == "_compared_first64":
                continue
            figures[f"phase_error{suffix}_ps"] = worse(rising, falling) * 1e12
            figures[f"phase_rising{suffix}_ps"] = rising * 1e12
            figures[f"phase_falling{suffix}_ps"] = falling * 1e12
        if "_compared_first64" in means and "_last64" in means:
            rising, falling = movement(means["_compared_first64"], means["_last64"])
            figures |= {"offset_change_rising_ps": rising * 1e12, "offset_change_falling_ps": falling * 1e12}
        else:
            drop(OFFSET_CHANGE_FIGURES, MeasureError("the compared bits give no mean at one end"))

        # the preamble counted back from the same lock, each polarity against its settled mean
        try:
            if "" not in means:
                raise MeasureError("the settled window gives no mean offset")
            if np.all(prbs):
                raise MeasureError("the burst holds no preamble edge")
            before = held_offsets(data_times, data_sense, falls, lock, boundaries[~prbs], senses[~prbs],
                                  boundaries[anchor])
            rising, falling = preamble_end(before, senses[~prbs], *means[""])
            figures |= {"preamble_end_rising_ui": rising / UI, "preamble_end_falling_ui": falling / UI,
                        "preamble_end_error_ui": worse(rising, falling) / UI}
        except MeasureError as error:
            drop(PREAMBLE_FIGURES, error)

    try:
        figures["sampling_margin_ps"] = sampling_margin(data_times, rises, start, stop) * 1e12
    except MeasureError as error:
        drop(["sampling_margin_ps"], error)

    # eye heights at the sampler's inputs and the pad, on the compared bits
    bits = sent[settled:first + count]
    difference = (table["out"] - table["outb"]) * 1e3
    pad = (table["pad"] - table["vref"]) * 1e3
    try:
        figures["eye_height_mv"] = eye_height(time, difference, instants, bits)
    except EyeError as error:
        drop(["eye_height_mv"], MeasureError(f"eye height: {error}"))
    try:
        delay = path_delay(time, pad, difference, start - 4 * UI, stop, 8 * UI)
        figures["pad_to_sampler_ps"] = delay * 1e12
        figures["pad_eye_mv"] = eye_height(time, pad, instants - delay, bits)
    except MeasureError as error:
        drop(["pad_to_sampler_ps", "pad_eye_mv"], error)
    except EyeError as error:
        drop(["pad_eye_mv"], MeasureError(f"pad eye height: {error}"))

    try:
        clock_b_rises, _ = crossings(time, table["clk_b"], level, "rise")
        figures["clk_b_skew_ps"] = mean_skew(clock_b_rises, falls, start, stop) * 1e12
    except MeasureError as error:
        drop(["clk_b_skew_ps"], error)
    try:
        clock_pad = table["clk_pad"]
        pad_rises, _ = crossings(time, clock_pad, float(np.mean(clock_pad[time >= start])), "rise")
        figures["clk_pad_period_ps"] = mean_period(pad_rises, start, stop) * 1e12
    except MeasureError as error:
        drop(["clk_pad_period_ps"], error)
    return figures, (start, stop)


def read_line_table(path):
    """The line's delay (s) against vctl (V) from the model bench's params.json, vctl rising."""
    try:
        params = json.loads(Path(path).read_text())
        vctl = np.asarray(params["line_vctl_v"], dtype=float)
        delay = np.asarray(params["line_delay_ps"], dtype=float) * 1e-12
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path} holds no line table: {error}") from None
    if vctl.ndim != 1 or vctl.shape != delay.shape or len(vctl) < 2:
        raise MeasureError(f"{path}: the line table's columns differ in length or hold under two points")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(delay)) and np.all(np.diff(vctl) > 0)):
        raise MeasureError(f"{path}: the line table's vctl does not rise on every point")
    return vctl, delay


def table_delay(table, vctl):
    """The line's delay at vctl, linear between the table's points and held at its ends: the sweep starts
    on the line's floor and ends at the pump's top, so a vctl beyond them gives the end's delay."""
    controls, delays = table
    if not np.isfinite(vctl):
        raise MeasureError("vctl is not finite")
    return float(np.interp(vctl, controls, delays))


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def line_delay(table, vdd, start, stop):
    """Delay from the line's input (sliced) to the sampler's inputs over a window, by correlation."""
    return path_delay(table["time"], table["sliced"] - vdd / 2, table["out"] - table["outb"], start - 4 * UI, stop,
                      8 * UI)


MODEL_FIGURES = ["offset_code", "frontend_offset_mv", "model_eye_height_mv", "model_pad_eye_mv"]
PREDICTED_FIGURES = ["model_preamble_end_error_ui"]
SUPPLIES = {"tx": 1, "txclk": 1 / 16, "rx": 1, "rxclk": 1 / 16}
MOVEMENT_FIGURES = ["loop_movement_ps", "loop_movement_signed_ps"]
TAKEN_IN_PART = 3


def lane_run(waves, words, power, model, predicted, sent, first, preamble, count, vdd, latency_limit,
             line_table=None):
    """Every figure of a lane run, and the reason for each that the run does not give."""
    lost = {}
    figures, window = lane_figures(waves, words, sent, first, count, vdd, latency_limit, preamble, lost)

    for name, lane_name in (("eye_height_error_pct", "eye_height_mv"), ("pad_eye_error_pct", "pad_eye_mv")):
        if lane_name not in figures:
            lost[name] = lost[lane_name]
            continue
        try:
            figures[name] = eye_error_pct(model[f"model_{lane_name}"], figures[lane_name])
        except MeasureError as error:
            lost[name] = str(error)

    if predicted is not None:
        figures["model_preamble_end_error_ui"] = predicted["model_preamble_end_error_ui"]
        if "preamble_end_error_ui" in figures:
            difference = abs(figures["preamble_end_error_ui"] - predicted["model_preamble_end_error_ui"])
            figures["preamble_end_model_difference_ui"] = difference
        else:
            lost["preamble_end_model_difference_ui"] = lost["preamble_end_error_ui"]

    windowed = (["line_delay_ui", "vctl_start_v", "vctl_end_v"] + MOVEMENT_FIGURES + ["energy_pj_per_bit"]
                + [f"energy_{name}_pj_per_bit" for name in SUPPLIES])
    if window is None:
        lost |= dict.fromkeys(windowed, lost["sampling_margin_ps"])
        return figures, lost
    start, stop = window
    try:
        figures["line_delay_ui"] = line_delay(waves, vdd, start, stop) / UI
    except MeasureError as error:
        lost["line_delay_ui"] = str(error)

    # control voltage over the compared bits' first and last 64, and the loop's movement between them
    # as the line's delay at each; the edges' own offsets also carry pattern-dependent jitter, of the
    # channel and of the line near its floor, which differs between the two halves of a PRBS7 period
    try:
        figures["vctl_start_v"] = window_mean(waves["time"], waves["vctl"], start, start + 64 * UI)
        figures["vctl_end_v"] = window_mean(waves["time"], waves["vctl"], stop - 64 * UI, stop)
    except MeasureError as error:
        lost |= dict.fromkeys(["vctl_start_v", "vctl_end_v"] + MOVEMENT_FIGURES, str(error))
    else:
        if line_table is None:
            lost |= dict.fromkeys(MOVEMENT_FIGURES, "no line table given")
        else:
            try:
                moved = table_delay(line_table, figures["vctl_end_v"]) - table_delay(line_table, figures["vctl_start_v"])
                figures |= {"loop_movement_ps": abs(moved) * 1e12, "loop_movement_signed_ps": moved * 1e12}
            except MeasureError as error:
                lost |= dict.fromkeys(MOVEMENT_FIGURES, str(error))
    supplies = [(power[f"v_{name}"], power[f"i_{name}"], share) for name, share in SUPPLIES.items()]
    figures["energy_pj_per_bit"] = energy_per_bit(power["time"], supplies, start, stop) * 1e12
    for name in SUPPLIES:
        alone = energy_per_bit(power["time"], [(power[f"v_{name}"], power[f"i_{name}"], 1)], start, stop)
        figures[f"energy_{name}_pj_per_bit"] = alone * 1e12
    return figures, lost


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lanemeasure")
    verbs = parser.add_subparsers(dest="verb", required=True)
    pattern = verbs.add_parser("burst", help="print the transmitted burst, one bit a line")
    for name, default in (("zeros", 64), ("preamble", 32), ("prbs", 255), ("tail", 64)):
        pattern.add_argument(f"--{name}", type=int, default=default)
    code = verbs.add_parser("code", help="print the model bench's offset code and its ofs0 to ofs5 levels")
    code.add_argument("--model", required=True)
    lane = verbs.add_parser("lane", help="figures of a lane run",
                            epilog=f"Exits {TAKEN_IN_PART} where the run does not give some figures: the others "
                                   "are printed, and each one left out is named on standard error.")
    lane.add_argument("--waves", required=True)
    lane.add_argument("--bytes", required=True)
    lane.add_argument("--supplies", required=True)
    lane.add_argument("--model", required=True)
    lane.add_argument("--predicted", help="the model's figures at the measured arrival")
    lane.add_argument("--params", help="the model bench's params.json, whose line table turns vctl into delay")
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
    edges = verbs.add_parser("edges", help="the line input's edges in UI after a clk_b rising edge, and their senses")
    edges.add_argument("--waves", required=True)
    edges.add_argument("--vdd", type=float, required=True)
    edges.add_argument("--start", type=float, required=True)
    edges.add_argument("--stop", type=float, required=True)
    levels = verbs.add_parser("levels", help="columns at the line input's first edge after a time")
    levels.add_argument("--waves", required=True)
    levels.add_argument("--vdd", type=float, required=True)
    levels.add_argument("--start", type=float, required=True)
    levels.add_argument("columns", nargs="+")
    phase = verbs.add_parser("phase", help="forwarded clock phase that puts the arrival on the model's worst, "
                                           "or on a given one")
    wanted = phase.add_mutually_exclusive_group(required=True)
    wanted.add_argument("--model", help="figures holding relock_worst_arrival_ui")
    wanted.add_argument("--arrival", type=float, help="the wanted arrival, 0 to 1 UI")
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

    if arguments.verb == "edges":
        waves = read_table(arguments.waves, ["sliced", "clk_b"])
        times, senses = edge_times(waves["time"], waves["sliced"], waves["clk_b"], arguments.vdd / 2,
                                   arguments.start, arguments.stop)
        print("\n".join(f"{when:.6f} {int(sense)}" for when, sense in zip(times, senses)))
        return 0

    if arguments.verb == "levels":
        waves = read_table(arguments.waves, ["sliced"] + arguments.columns)
        when, values = levels_at_first_edge(waves, "sliced", arguments.vdd / 2, arguments.start, arguments.columns)
        print(f"edge_s = {when:.6e}")
        print("\n".join(f"{name} = {value:.6g}" for name, value in values.items()))
        return 0

    if arguments.verb == "phase":
        if arguments.model is not None:
            target = read_figures(arguments.model, ["relock_worst_arrival_ui"])["relock_worst_arrival_ui"]
        elif not 0 <= arguments.arrival <= 1:
            raise MeasureError(f"the wanted arrival {arguments.arrival:g} UI is not within 0 to 1 UI")
        else:
            target = arguments.arrival
        value = forwarded_phase(arguments.measured_phase, arguments.measured_arrival, target)
        print(f"{value:.6f}")
        return 0

    model = read_figures(arguments.model, MODEL_FIGURES)
    if arguments.verb == "code":
        levels = offset_levels(model["offset_code"])
        print(f"{int(model['offset_code'])} {' '.join(map(str, levels))}")
        return 0

    predicted = read_figures(arguments.predicted, PREDICTED_FIGURES) if arguments.predicted else None
    sent = burst(arguments.zeros, arguments.preamble, arguments.prbs, arguments.tail)
    first = arguments.zeros + arguments.preamble
    waves = read_table(arguments.waves, ["out", "outb", "clk", "clk_b", "clk_pad", "vctl", "pad", "vref", "sliced"])
    words = read_table(arguments.bytes, [f"byte{n}" for n in range(8)] + ["clk_byte"])
    power = read_table(arguments.supplies, [f"{kind}_{name}" for kind in "vi" for name in SUPPLIES])
    line_table = read_line_table(arguments.params) if arguments.params else None
    figures, lost = lane_run(waves, words, power, model, predicted, sent, first, arguments.preamble, arguments.prbs,
                             arguments.vdd, arguments.latency_limit, line_table)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, reason in lost.items():
        print(f"lanemeasure: {name} not taken: {reason}", file=sys.stderr)
    return TAKEN_IN_PART if lost else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"lanemeasure: {error}", file=sys.stderr)
        sys.exit(1)
