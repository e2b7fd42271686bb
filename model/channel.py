import importlib.util
import math
from pathlib import Path

import numpy as np
import skrf

from model.params import UI_PS

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "tools" / "channel" / "gen_channel.py"

STEP_PS = 2.5
POINTS = 8192
PULSE_START_PS = 100.0
SAMPLES_PER_UI = int(round(UI_PS / STEP_PS))

# aggressor patterns of the lane bench: PRBS7 seed and launch offset in UI
AGGRESSORS = ((0x35, 0.37), (0x5A, 0.71))


def generator():
    if not GENERATOR.is_file():
        raise FileNotFoundError(f"{GENERATOR}: channel generator not found")
    spec = importlib.util.spec_from_file_location("gen_channel", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


class Channel:
    """Victim and aggressor transfers of the generator's RLGC network, between real source and load."""

    def __init__(self, loss_scale=1.0, design=None, skin_coefficient=None):
        gen = generator()
        if design is None:
            design = gen.Design(loss_scale=loss_scale)
        if skin_coefficient is None:
            skin_coefficient = gen.solve_skin_coefficient(design)
        coefficient = skin_coefficient
        self.frequencies = np.arange(POINTS // 2 + 1) / (POINTS * STEP_PS * 1e-12)
        coupled, _ = gen.channel_networks(design, coefficient, self.frequencies)
        self.s = coupled.s
        self.loss_scale = loss_scale
        self.gen = gen

    def transfers(self, driver_ohm, termination_ohm):
        """Voltage at the victim's receive pad per volt of each Thevenin source (victim, agg_a, agg_b)."""
        old = np.full(6, 50.0)
        new = np.array([driver_ohm, 50.0, 50.0, termination_ohm, 50.0, 50.0])
        s = skrf.network.renormalize_s(self.s, old, new)
        rx = 3
        return [s[:, rx, port] * math.sqrt(new[rx] / new[port]) / 2 for port in (0, 1, 2)]

    def pulse(self, transfer, edge_ps, amplitude=1.0):
        """Response to a one-UI source pulse whose first edge starts at PULSE_START_PS."""
        spectrum = transfer * self.gen.trapezoid_spectrum(
            self.frequencies, UI_PS * 1e-12, edge_ps * 1e-12, PULSE_START_PS * 1e-12, amplitude)
        return np.fft.irfft(spectrum, n=POINTS) / (STEP_PS * 1e-12)


def time_axis(points=POINTS):
    return np.arange(points) * STEP_PS


def superpose(pulse, bits, offset_ui=0.0):
    """Sum of bit pulses, one UI apart, for a source swinging between 0 and 1 about 0.5."""
    length = len(bits) * SAMPLES_PER_UI + len(pulse)
    impulses = np.zeros(length)
    shift = int(round(offset_ui * SAMPLES_PER_UI))
    positions = np.arange(len(bits)) * SAMPLES_PER_UI + shift
    impulses[positions] = np.asarray(bits, dtype=float) - 0.5
    spectrum = np.fft.rfft(impulses) * np.fft.rfft(pulse, n=length)
    return np.fft.irfft(spectrum, n=length)


class PadModel:
    """The receive pad for the lane's burst, with both aggressors, relative to the termination's midpoint."""

    def __init__(self, params, channel=None):
        self.params = params
        self.channel = channel or Channel(params.channel_loss_scale)
        victim, agg_a, agg_b = self.channel.transfers(params.driver_ohm, params.termination_ohm)
        swing = params.pad_swing_v * 1e3
        if params.pad_pulse_mv:
            self.victim = self.measured_pulse(params)
        else:
            self.victim = self.channel.pulse(victim, params.driver_edge_ps, swing)
        # the bench's aggressor sources sit behind 50 ohm with 30 ps edges
        self.aggressors = [self.channel.pulse(agg_a, 30.0, swing), self.channel.pulse(agg_b, 30.0, swing)]

    def measured_pulse(self, params):
        """The simulated pad pulse on the model's grid, its first point at the pulse's start.

        A channel scaled from the generator's design passes it through the ratio of the two transfers,
        so the simulated driver and termination stay and only the trace changes.
        """
        pulse = np.asarray(params.pad_pulse_mv, dtype=float)
        source = np.arange(pulse.size) * params.pad_pulse_step_ps
        grid = np.arange(POINTS) * STEP_PS
        victim = np.interp(grid - PULSE_START_PS + 200.0, source, pulse, left=0.0, right=0.0)
        if self.channel.loss_scale != 1.0:
            nominal = Channel(1.0).transfers(params.driver_ohm, params.termination_ohm)[0]
            scaled = self.channel.transfers(params.driver_ohm, params.termination_ohm)[0]
            victim = np.fft.irfft(np.fft.rfft(victim) * scaled / nominal, n=POINTS)
        return victim

    def waveform(self, bits, aggressors=True):
        """Time in ps from the first bit's source edge and the pad in mV about the midpoint."""
        wave = superpose(self.victim, bits)
        if aggressors:
            for pulse, (seed, offset) in zip(self.aggressors, AGGRESSORS):
                pattern = prbs7(len(bits) + 4, seed)
                wave = wave + superpose(pulse, pattern, offset)[:len(wave)]
        time = np.arange(len(wave)) * STEP_PS - PULSE_START_PS
        return time, wave

    def lag_ps(self):
        """Time from a bit's source edge to its pulse's half height."""
        index = int(np.argmax(self.victim >= 0.5 * self.victim.max()))
        return index * STEP_PS - PULSE_START_PS

    def cursors(self):
        """Main cursor at the pulse's peak and the cursors one UI apart around it, in mV."""
        peak = int(np.argmax(self.victim))
        index = peak + SAMPLES_PER_UI * np.arange(-(peak // SAMPLES_PER_UI), (len(self.victim) - peak) // SAMPLES_PER_UI)
        return self.victim[index], int(np.nonzero(index == peak)[0][0])
