import dataclasses

import numpy as np

from model.params import UI_PS

PREAMBLE_UI = 32
HOLD_UPDATES = 4


@dataclasses.dataclass
class Lock:
    delay_ui: float
    residual_ui: float
    long_side: bool
    vctl_v: float
    errors_ui: list
    updates: int


def wrap(error, dhalf):
    """The detector's view of an error: Data against the first clk_b edge after Middle, in [dhalf - 1, dhalf)."""
    return error - np.floor(error - dhalf + 1.0)


class Loop:
    """Line, detectors and pump stepped edge by edge, all times in UI."""

    def __init__(self, params, pump_scale=1.0):
        self.vctl = np.asarray(params.line_vctl_v, dtype=float)
        self.delay = np.asarray(params.line_delay_ps, dtype=float) / UI_PS
        self.dhalf = np.asarray(params.line_dhalf_ps, dtype=float) / UI_PS
        self.icp = np.asarray(params.line_icp_ua, dtype=float) * 1e-6 * params.pump_scale * pump_scale
        self.cap = params.pump_cap_ff * 1e-15
        self.vpark = params.vpark_v
        self.offset = params.pump_offset_ps / UI_PS
        self.split = (params.amp_duty_error_ps + params.line_rise_fall_ps) / UI_PS

    def line_delay(self, vctl):
        return float(np.interp(vctl, self.vctl, self.delay))

    def line_dhalf(self, vctl):
        return float(np.interp(vctl, self.vctl, self.dhalf))

    def pump_current(self, vctl):
        return float(np.interp(vctl, self.vctl, self.icp))

    def kdl(self, vctl):
        """Delay slope magnitude, UI per volt, from the table's neighbouring points."""
        step = 1e-3
        return (self.line_delay(vctl - step) - self.line_delay(vctl + step)) / (2 * step)

    def gain(self, vctl):
        """Per-edge loop gain g = Icp Kdl / C."""
        return self.pump_current(vctl) * self.kdl(vctl) * UI_PS * 1e-12 / self.cap

    def vctl_for_delay(self, delay_ui):
        return float(np.interp(delay_ui, self.delay[::-1], self.vctl[::-1]))

    def reach(self):
        return float(self.delay[-1]), float(self.delay[0])

    def step(self, vctl, error_ui):
        # Up (data after clk_b) charges vctl and shortens the line
        charge = self.pump_current(vctl) * error_ui * UI_PS * 1e-12
        return float(np.clip(vctl + charge / self.cap, self.vctl[0], self.vctl[-1]))

    def lock_window(self):
        """Line delays at both ends of the detector's window around park, (P - Dhalf, P - Dhalf + 1]."""
        short = self.line_delay(self.vpark) - self.line_dhalf(self.vpark)
        return short, short + 1.0

    def lock(self, arrival_ui, edge_offsets_ui=None, edges=PREAMBLE_UI):
        """Step the preamble's edges from park. Edge n is rising for even n, the first edge is rising.

        arrival_ui is the data edge at the line's input against the clk_b rising edge, and edge n
        comes edge_offsets_ui[n] later than that.
        """
        if edge_offsets_ui is None:
            edge_offsets_ui = np.zeros(edges)
        if len(edge_offsets_ui) < edges:
            raise ValueError(f"{len(edge_offsets_ui)} edge offsets for a preamble of {edges} edges")
        vctl = self.vpark
        errors = []
        rise_updates = 0
        for n in range(edges):
            rising = n % 2 == 0
            if not rising and rise_updates < HOLD_UPDATES:
                continue
            polarity = 0.5 * self.split if rising else -0.5 * self.split
            error = arrival_ui + self.line_delay(vctl) + polarity + edge_offsets_ui[n] - self.offset
            error = wrap(error, self.line_dhalf(vctl))
            errors.append(float(error))
            vctl = self.step(vctl, error)
            rise_updates += rising
        delay = self.line_delay(vctl)
        mean = wrap(arrival_ui + delay - self.offset, self.line_dhalf(vctl))
        return Lock(delay_ui=delay, residual_ui=abs(float(mean)), long_side=bool(vctl < self.vpark),
                    vctl_v=vctl, errors_ui=errors, updates=len(errors))

    def wrap_arrival(self):
        """The arrival that puts Middle on a clk_b edge at park, the detector's wrap."""
        delay = self.line_delay(self.vpark)
        return float((self.line_dhalf(self.vpark) - delay + self.offset) % 1.0)

    def start_phases(self, count=64):
        first = self.wrap_arrival()
        return [float((first + n / count) % 1.0) for n in range(count)]


def worst_lock(arrivals, locks):
    """The arrival whose lock leaves the largest residual, and that lock; the first of equals."""
    if not locks or len(arrivals) != len(locks):
        raise ValueError(f"{len(arrivals)} arrivals for {len(locks)} locks")
    index = max(range(len(locks)), key=lambda n: locks[n].residual_ui)
    return arrivals[index], locks[index]
