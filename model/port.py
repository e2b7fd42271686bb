import math

import numpy as np
from scipy.special import erfc

from model.channel import SAMPLES_PER_UI, STEP_PS, PadModel, prbs7
from model.eye import eye_height
from model.lane import LaneModel
from model.loop import Loop, worst_lock
from model.params import UI_PS

TARGET_BER = 1e-12
LANES = 16
ZEROS, PREAMBLE, PRBS, TAIL = 32, 32, 255, 17
COMPARED = 127
RELOCK_LIMIT_UI = 0.15

# 0.24 UI stands in for the plan's 0.25 UI, whose bursts would revisit only four phases against the wrap
LANE_DRIFTS_UI = (0.2, -0.2, 0.24, -0.24)


def burst_bits():
    return [0] * ZEROS + [1 - (n % 2) for n in range(PREAMBLE)] + prbs7(PRBS + TAIL)


def q_function(x):
    return 0.5 * erfc(np.asarray(x) / math.sqrt(2.0))


def pad_edges(time, wave, bits, threshold_mv=0.0, lag_ps=0.0):
    """Crossing time of each bit boundary where the bits change, as offsets from n UI, with its polarity.

    The crossing is searched from half a UI before to a UI after the boundary delayed by lag_ps.
    """
    offsets, rising, slopes, index = [], [], [], []
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = int(round((n * UI_PS + lag_ps - time[0]) / STEP_PS))
        low, high = centre - SAMPLES_PER_UI // 2, centre + SAMPLES_PER_UI // 2 + SAMPLES_PER_UI // 2
        segment = wave[max(low, 0):high] - threshold_mv
        up = bits[n] == 1
        sign = segment > 0 if up else segment < 0
        change = np.nonzero(sign[1:] & ~sign[:-1])[0]
        if change.size == 0:
            raise ValueError(f"the pad never crosses the threshold at bit {n}")
        k = change[0]
        fraction = segment[k] / (segment[k] - segment[k + 1])
        when = time[max(low, 0) + k] + fraction * STEP_PS
        offsets.append(when - n * UI_PS)
        rising.append(up)
        slopes.append(abs(segment[k + 1] - segment[k]) / STEP_PS)
        index.append(n)
    return np.array(offsets), np.array(rising), np.array(slopes), np.array(index)


class PortModel:
    """The statistical eye, the loop's relock and the 16 lanes of one corner."""

    def __init__(self, params, channel=None):
        self.params = params
        self.pad = PadModel(params, channel)
        self.loop = Loop(params)
        self.bits = burst_bits()
        self.time, self.wave = self.pad.waveform(self.bits)
        self.lag_ps = self.pad.lag_ps()
        offsets, rising, slopes, index = pad_edges(self.time, self.wave, self.bits, lag_ps=self.lag_ps)
        steady = (index >= ZEROS + PREAMBLE // 2) & (index < ZEROS + PREAMBLE)
        self.flight_ps = float(np.mean(offsets[steady]))
        preamble = (index >= ZEROS) & (index < ZEROS + PREAMBLE)
        self.preamble_offsets_ui = (offsets[preamble] - self.flight_ps) / UI_PS

    # loop

    def lane(self, offset_mv=0.0, skew_ps=0.0, seed=1):
        """A lane of this port, whose loop sees the pad's preamble edges.

        Every lane takes the edges at the midpoint. A trimmed threshold lies within half a DAC step of it,
        which moves an edge by about a picosecond.
        """
        return LaneModel(self.params, offset_mv, skew_ps, seed, edge_offsets_ui=self.preamble_offsets_ui)

    def relock(self):
        """The nominal lane's lock from each start phase, and the start that leaves the largest residual."""
        lane = self.lane()
        starts = lane.loop.start_phases()
        locks = [lane.lock(arrival) for arrival in starts]
        return starts, locks, worst_lock(starts, locks)

    def static_range(self, loop=None):
        """Line delays at both ends of the detectors' outer window around park, held inside the reach."""
        loop = loop or self.loop
        short, long = loop.lock_window()
        shortest, longest = loop.reach()
        return max(short, shortest), min(long, longest)

    def reached_range(self):
        """The shortest and longest line delay at which the nominal lane ends the preamble over every start
        phase. The preamble's first edges after the static 0 come late (rising) or early (falling), and the
        leading detector decides on them alone, so the lane's window lies off the static one."""
        _, locks, _ = self.relock()
        delays = [lock.delay_ui for lock in locks]
        return min(delays), max(delays)

    def lock_range(self, loop=None):
        """The range the lane locks over, or for another loop its static window held inside the reach."""
        return self.reached_range() if loop is None else self.static_range(loop)

    def line_reach(self):
        """The line's shortest delay and its longest that keeps a single-UI pulse, each the worse over the
        isolated edges, the 1010 and the PRBS, in UI."""
        return self.params.line_shortest_ps / UI_PS, self.params.line_pulse_kept_ps / UI_PS

    def window_margins(self):
        """The reached range's low end above the line's shortest delay, and the line's longest delay that
        keeps a single-UI pulse above its high end, in UI."""
        low, high = self.reached_range()
        shortest, longest = self.line_reach()
        return low - shortest, longest - high

    def static_window_margins(self):
        """The same against the detectors' static window around park."""
        low, high = self.loop.lock_window()
        shortest, longest = self.line_reach()
        return low - shortest, longest - high

    def preamble_end(self, arrival_ui):
        """The nominal lane's preamble-end error against its settled error, by polarity."""
        lane = self.lane()
        return lane.loop.preamble_end(arrival_ui, lane.edge_offsets_ui)

    def loop_gains(self, loop=None):
        loop = loop or self.loop
        short, long = self.lock_range(loop)
        return loop.gain(loop.vctl_for_delay(short)), loop.gain(loop.vctl_for_delay(long))

    def loop_gain_max(self, loop=None, points=201):
        """Largest per-edge gain over the lock range.

        The window's top can reach the line's floor, where the gain at the end of the range falls to
        zero, so the range is sampled rather than read at its ends.
        """
        return max(self.loop_gain_samples(loop, points))

    def loop_gain_min(self, loop=None, points=201):
        """Smallest per-edge gain over the lock range, sampled as loop_gain_max samples it."""
        return min(self.loop_gain_samples(loop, points))

    def loop_gain_samples(self, loop=None, points=201):
        loop = loop or self.loop
        short, long = self.lock_range(loop)
        return [loop.gain(loop.vctl_for_delay(delay)) for delay in np.linspace(short, long, points)]

    # timing at the sampler

    def sampler_edges(self, threshold_mv, bits=None, arrival_ui=0.3):
        """Data edges at the line output against the locked Clk falling edge, ps, through the PRBS with wander."""
        if bits is None:
            bits = burst_bits()[:ZEROS + PREAMBLE] + prbs7(1016)
        time, wave = self.pad.waveform(bits)
        offsets, rising, slopes, index = pad_edges(time, wave, bits, threshold_mv, self.lag_ps)
        p = self.params
        split = np.where(rising, 0.5, -0.5) * (p.amp_duty_error_ps + p.line_rise_fall_ps)
        edges = (offsets - self.flight_ps) / UI_PS
        lock = self.lane().lock(arrival_ui)
        vctl = lock.vctl_v
        start_delay = self.loop.line_delay(vctl)
        placed = []
        unarmed = {True: None, False: None}
        for n, edge, up, shift in zip(index, edges, rising.tolist(), split / UI_PS):
            delay = self.loop.line_delay(vctl)
            if n >= ZEROS + PREAMBLE:
                placed.append(edge + shift + delay - start_delay)

            # a detector that could not re-arm lets a Middle edge 2 UI after its update pass
            if unarmed[up] == n - 2:
                unarmed[up] = None
                continue
            error = self.loop.detect(vctl, arrival_ui + edge, up)
            unarmed[up] = n if self.loop.misses_next(vctl, up) else None
            vctl = self.loop.step(vctl, error)
        keep = index >= ZEROS + PREAMBLE
        return np.array(placed) * UI_PS, float(np.mean(slopes[keep]))

    def bathtub(self, edges_ps, sigma_ps, points=625):
        """Bit error ratio against the sampling instant, 0 to 1 UI after the Clk falling edge."""
        centre = float(np.mean(edges_ps))
        instants = np.linspace(0.0, UI_PS, points)
        left = np.mean(q_function((instants[:, None] - (edges_ps[None, :] - centre)) / sigma_ps), axis=1)
        right = np.mean(q_function((UI_PS + edges_ps[None, :] - centre - instants[:, None]) / sigma_ps), axis=1)
        return instants, 0.5 * (left + right)

    def eye_width(self):
        p = self.params
        residual = 0.5 * p.dac_step_mv
        edges, slope = self.sampler_edges(residual)
        noise_ps = p.amp_noise_mv / slope
        sigma = math.sqrt(p.random_jitter_ps ** 2 + noise_ps ** 2)
        instants, ratio = self.bathtub(edges, sigma)
        open_ = instants[ratio <= TARGET_BER]
        width = (open_[-1] - open_[0] if open_.size else 0.0) - p.sampler_aperture_ps
        return {
            "eye_width_ui": max(width, 0.0) / UI_PS,
            "eye_rj_ps": p.random_jitter_ps,
            "eye_noise_mv": p.amp_noise_mv,
            "eye_sigma_ps": sigma,
            "eye_dj_pp_ps": float(edges.max() - edges.min()),
            "instants": instants,
            "ratio": ratio,
        }

    # eye heights over the compared bits

    def sampling_instants(self):
        """Pad-referred sampling instant of each compared bit, and the bits."""
        first = ZEROS + PREAMBLE + PRBS - COMPARED
        bits = np.array(self.bits[first:first + COMPARED])
        # Clk rising edges half a UI after the falling edges that the data's transitions lock to
        shift = 0.5 * UI_PS - self.loop.offset * UI_PS
        instants = (np.arange(first, first + COMPARED)) * UI_PS + self.flight_ps + shift
        return instants, bits

    def pad_eye_mv(self):
        instants, bits = self.sampling_instants()
        return eye_height(self.time, self.wave, instants, bits)

    def sampler_wave_mv(self, times):
        """out - outb from the amplifier and line as a timed limiter with the line's edge."""
        p = self.params
        offsets, rising, _, index = pad_edges(self.time, self.wave, self.bits, lag_ps=self.lag_ps)
        split = np.where(rising, 0.5, -0.5) * (p.amp_duty_error_ps + p.line_rise_fall_ps)
        edges = index * UI_PS + offsets + split
        ramp = p.line_edge_ps / 0.6
        times = np.asarray(times, dtype=float)
        level = np.full(times.shape, -1.0 if self.bits[0] == 0 else 1.0)
        for when, up in zip(edges, rising):
            fraction = np.clip((times - when) / ramp + 0.5, 0.0, 1.0)
            level = level + (2.0 if up else -2.0) * fraction
        return level * p.vdd_v * 1e3

    def sampler_eye_mv(self):
        instants, bits = self.sampling_instants()
        level = self.sampler_wave_mv(instants)
        time = np.concatenate([[instants[0] - 1.0], instants, [instants[-1] + 1.0]])
        wave = np.concatenate([[level[0]], level, [level[-1]]])
        return eye_height(time, wave, instants, bits)

    # lanes of the port

    def lanes(self, nominal_offset_mv, arrival_ui=0.3, drift_ui=0.2, bursts=12):
        """Each lane's relock and word phase over bursts whose arrival drifts across the detector's wrap.

        align slips +1 when a burst's parity changed and the lock moved to the long side, -1 when it
        moved to the short side; the lane keeps its word phase when the latency less the slips never
        moves. Lane 0 carries the nominal front end's offset, the others seeded offsets and skews.
        """
        p = self.params
        rows = []
        for lane in range(LANES):
            random = np.random.default_rng(1000 + lane)
            offset = nominal_offset_mv if lane == 0 else random.normal(0.0, p.lane_offset_sigma_mv)
            skew = 0.0 if lane == 0 else random.normal(0.0, p.lane_skew_sigma_ps)
            model = self.lane(offset, skew, seed=lane + 1)
            worst, kept, slips, history = 0.0, True, 0, []
            for burst in range(bursts):
                absolute = arrival_ui + drift_ui * burst + skew / UI_PS
                lock = model.lock(absolute % 1.0 - skew / UI_PS)
                worst = max(worst, lock.residual_ui)
                latency = model.sample_index(0, absolute, lock)
                if history:
                    previous, was_long = history[-1]
                    if (latency - previous) % 2:
                        if lock.long_side and not was_long:
                            slips += 1
                        elif was_long and not lock.long_side:
                            slips -= 1
                        else:
                            kept = False
                    kept = kept and latency - slips == history[0][0]
                history.append((latency, lock.long_side))
            rows.append({"lane": lane, "offset_mv": offset, "skew_ps": skew, "worst_residual_ui": worst,
                         "locks": worst <= RELOCK_LIMIT_UI, "same_word_phase": kept,
                         "first_latency_ui": history[0][0]})

        # one word boundary serves every lane when their first latencies differ by a bit at most
        spread = max(r["first_latency_ui"] for r in rows) - min(r["first_latency_ui"] for r in rows)
        for row in rows:
            row["same_word_phase"] = row["same_word_phase"] and spread <= 1
        return rows

    def lane_check(self, nominal_offset_mv, drifts=LANE_DRIFTS_UI):
        """The 16-lane figures over every drift a burst, and each drift's lanes under its name."""
        drifting = {drift: self.lanes(nominal_offset_mv, drift_ui=drift) for drift in drifts}
        return lane_figures(drifting), {drift_name(drift): rows for drift, rows in drifting.items()}


def drift_name(drift_ui):
    if not drift_ui:
        raise ValueError("bursts that do not drift never cross the wrap")
    return f"{'up' if drift_ui > 0 else 'down'}_{round(100 * abs(drift_ui))}"


def lane_figures(drifting):
    """The 16-lane figures over every drift: lanes locked at the worst drift, the word phase kept at all of
    them, and the lanes that lock and keep it at each drift."""
    if not drifting or any(not rows for rows in drifting.values()):
        raise ValueError("the 16-lane check gave no lanes")
    figures = {
        "lanes_locked": min(sum(row["locks"] for row in rows) for rows in drifting.values()),
        "lanes_same_word_phase": int(all(row["locks"] and row["same_word_phase"]
                                         for rows in drifting.values() for row in rows)),
    }
    for drift, rows in drifting.items():
        figures[f"lanes_kept_{drift_name(drift)}"] = sum(row["locks"] and row["same_word_phase"] for row in rows)
    return figures
