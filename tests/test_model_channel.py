import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.channel import PULSE_START_PS, Channel, generator, time_axis  # noqa: E402
from model.params import UI_PS, Params  # noqa: E402
from model.port import PortModel  # noqa: E402

PAD_EYE_AGREEMENT = 0.20


def lossless():
    gen = generator()
    # the branch fit divides by the loss, so the loss is tiny rather than zero
    design = gen.Design(dc_resistance_per_mm=1e-9, loss_tangent=1e-9, pad_capacitance=1e-18)
    return Channel(design=design, skin_coefficient=1e-12), design


def test_lossless_pulse_is_half_the_source_delayed_by_the_flight():
    channel, design = lossless()
    victim = channel.transfers(50.0, 50.0)[0]
    edge = 40.0
    pulse = channel.pulse(victim, edge, 1.0)
    time = time_axis()
    flight = design.delay * 1e12
    middle = PULSE_START_PS + flight + edge / 2 + UI_PS / 2
    assert np.interp(middle, time, pulse) == pytest.approx(0.5, abs=0.01)
    rise = time[np.argmax(pulse > 0.25)]
    assert rise == pytest.approx(PULSE_START_PS + flight + edge / 2, abs=4.0)
    assert np.max(np.abs(pulse[time > middle + UI_PS])) < 0.02


def test_lossless_mismatch_divides_the_source():
    channel, _ = lossless()
    victim = channel.transfers(25.0, 75.0)[0]
    assert abs(victim[0]) == pytest.approx(75.0 / 100.0, rel=1e-3)


def test_scaled_loss_fails_pad_eye_agreement():
    params = Params.nominal()
    nominal = PortModel(params).pad_eye_mv()
    scaled = PortModel(dataclasses.replace(params, channel_loss_scale=1.4)).pad_eye_mv()
    assert nominal > 0
    assert abs(scaled - nominal) / nominal > PAD_EYE_AGREEMENT


def test_scaled_loss_moves_a_measured_pulse_too():
    params = Params.nominal()
    model = PortModel(params)
    pulse = model.pad.victim[:1800]
    measured = dataclasses.replace(params, pad_pulse_mv=np.interp(
        np.arange(0, 4500, 2.5) + PULSE_START_PS - 200.0, np.arange(pulse.size) * 2.5, pulse).tolist())
    nominal = PortModel(measured).pad_eye_mv()
    assert nominal == pytest.approx(model.pad_eye_mv(), rel=0.02)
    scaled = PortModel(dataclasses.replace(measured, channel_loss_scale=1.4)).pad_eye_mv()
    assert abs(scaled - nominal) / nominal > PAD_EYE_AGREEMENT
