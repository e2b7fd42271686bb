import dataclasses

import numpy as np
from scipy.interpolate import PchipInterpolator

from model.params import UI_PS

PREAMBLE_UI = 32
HOLD_UPDATES = 4
SETTLE_EDGES = 1024


@dataclasses.dataclass
class Lock:
    delay_ui: float
    residual_ui: float
    long_side: bool
    vctl_v: float
    errors_ui: list
    updates: int
    rising: list = dataclasses.field(default_factory=list)
    skipped: int = 0


def wrap(error, dhalf):
    """The detector's view of an error: Data against the clk_b edge it takes, in [dhalf - 1, dhalf).

    dhalf is the effective one, Middle to Data less the lead at which the detector stops taking the
    clk_b edge after Middle.
    """
    return error - np.floor(error - dhalf + 1.0)


class Loop:
    """Line, detectors and pump stepped edge by edge, all times in UI."""

    def __init__(self, params, pump_scale=1.0):
        self.vctl = np.asarray(params.line_vctl_v, dtype=float)
        self.delay = np.asarray(params.line_delay_ps, dtype=float) / UI_PS
        self.dhalf = np.asarray(params.line_dhalf_ps, dtype=float) / UI_PS
        self.cap = params.pump_cap_ff * 1e-15
        self.vpark = params.vpark_v

        # pump step and null against vctl, held at the table's ends beyond them
        self.pump_vctl = np.asarray(params.pump_vctl_v, dtype=float)
        self.icp = np.asarray(params.pump_current_ua, dtype=float) * 1e-6 * params.pump_scale * pump_scale
        self.pump_null = np.asarray(params.pump_offset_ps, dtype=float) / UI_PS
        self.offset = self.pump_offset(self.vpark)
        self.split = (params.amp_duty_error_ps + params.line_rise_fall_ps) / UI_PS

        # the measured table bends sharply towards the floor, where straight segments run up to 9 ps
        # short of a dense sweep and monotone cubics stay within 2 ps
        self._delay = PchipInterpolator(self.vctl, self.delay, extrapolate=False)
        self._slope = self._delay.derivative()
        self._dhalf = PchipInterpolator(self.vctl, self.dhalf, extrapolate=False)

        # detector lead on the line's Middle and re-arm limit, by polarity (True for rising)
        self.lead = {True: (params.pd_rise_middle_lag_ps - params.pd_rise_decision_ps) / UI_PS,
                     False: (params.pd_fall_middle_lag_ps - params.pd_fall_decision_ps) / UI_PS}
        self.rearm = {True: params.pd_rise_rearm_dhalf_ps / UI_PS, False: params.pd_fall_rearm_dhalf_ps / UI_PS}

    def _held(self, vctl):
        return min(max(float(vctl), self.vctl[0]), self.vctl[-1])

    def line_delay(self, vctl):
        return float(self._delay(self._held(vctl)))

    def line_dhalf(self, vctl):
        return float(self._dhalf(self._held(vctl)))

    def effective_dhalf(self, vctl, rising):
        """Dhalf less the detector's lead, where the polarity's window wraps."""
        return self.line_dhalf(vctl) - self.lead[rising]

    def pump_current(self, vctl):
        return float(np.interp(vctl, self.pump_vctl, self.icp))

    def pump_offset(self, vctl):
        """Phase error in UI at which the pump delivers no charge at vctl."""
        return float(np.interp(vctl, self.pump_vctl, self.pump_null))

    def kdl(self, vctl):
        """Delay slope magnitude, UI per volt."""
        return abs(float(self._slope(self._held(vctl))))

    def gain(self, vctl):
        """Per-edge loop gain g = Icp Kdl / C."""
        return self.pump_current(vctl) * self.kdl(vctl) * UI_PS * 1e-12 / self.cap

    def vctl_for_delay(self, delay_ui):
        held = min(max(float(delay_ui), self.delay[-1]), self.delay[0])
        return float(self._delay.solve(held, extrapolate=False)[0])

    def reach(self):
        return float(self.delay[-1]), float(self.delay[0])

    def detect(self, vctl, edge_ui, rising):
        """Error that a detector sees for a data edge at the line's input, edge_ui after a clk_b rising edge."""
        polarity = 0.5 * self.split if rising else -0.5 * self.split
        error = edge_ui + self.line_delay(vctl) + polarity - self.pump_offset(vctl)
        return float(wrap(error, self.effective_dhalf(vctl, rising)))

    def misses_next(self, vctl, rising):
        """Whether an update at vctl leaves the detector unarmed for a Middle edge 2 UI later."""
        return self.line_dhalf(vctl) > self.rearm[rising]

    def step(self, vctl, error_ui):
        # Up (data after clk_b) charges vctl and shortens the line
        charge = self.pump_current(vctl) * error_ui * UI_PS * 1e-12
        return float(np.clip(vctl + charge / self.cap, self.vctl[0], self.vctl[-1]))

    def polarity_window(self, rising):
        """Line delays at both ends of one polarity's window around park, (P - Dh, P - Dh + 1]."""
        short = self.line_delay(self.vpark) - self.effective_dhalf(self.vpark, rising)
        return short, short + 1.0

    def lock_window(self):
        """The lowest low end and the highest high end of the two polarities' windows."""
        windows = [self.polarity_window(rising) for rising in (True, False)]
        return min(w[0] for w in windows), max(w[1] for w in windows)

    def lock(self, arrival_ui, edge_offsets_ui=None, edges=PREAMBLE_UI, settle=0):
        """Step the preamble's edges from park, then settle more 1010 edges. Edge n is rising for even n.

        arrival_ui is the data edge at the line's input against the clk_b rising edge, and preamble
        edge n comes edge_offsets_ui[n] later than that. A detector that updates while Dhalf exceeds
        its re-arm limit misses the next Middle edge of its polarity. The Lock describes the end of
        the preamble; errors after it are appended to errors_ui and rising but not counted in updates.
        """
        if edge_offsets_ui is None:
            edge_offsets_ui = np.zeros(edges)
        if len(edge_offsets_ui) < edges:
            raise ValueError(f"{len(edge_offsets_ui)} edge offsets for a preamble of {edges} edges")
        vctl = self.vpark
        errors, polarities = [], []
        rise_updates = 0
        skip = {True: False, False: False}
        skipped = 0
        result = None
        for n in range(edges + settle):
            if n == edges:
                result = self._lock_state(arrival_ui, vctl, errors, polarities, skipped)
            rising = n % 2 == 0
            if not rising and rise_updates < HOLD_UPDATES:
                continue
            if skip[rising]:
                skip[rising] = False
                skipped += n < edges
                continue
            late = edge_offsets_ui[n] if n < edges else 0.0
            error = self.detect(vctl, arrival_ui + late, rising)
            skip[rising] = self.misses_next(vctl, rising)
            errors.append(error)
            polarities.append(rising)
            vctl = self.step(vctl, error)
            rise_updates += rising
        if result is None:
            return self._lock_state(arrival_ui, vctl, errors, polarities, skipped)
        result.errors_ui = errors
        result.rising = polarities
        return result

    def _lock_state(self, arrival_ui, vctl, errors, polarities, skipped):
        delay = self.line_delay(vctl)
        centre = 0.5 * (self.effective_dhalf(vctl, True) + self.effective_dhalf(vctl, False))
        mean = wrap(arrival_ui + delay - self.pump_offset(vctl), centre)
        return Lock(delay_ui=delay, residual_ui=abs(float(mean)), long_side=bool(vctl < self.vpark),
                    vctl_v=vctl, errors_ui=list(errors), updates=len(errors), rising=list(polarities),
                    skipped=skipped)

    def preamble_end(self, arrival_ui, edge_offsets_ui=None, edges=PREAMBLE_UI, settle=SETTLE_EDGES):
        """Each polarity's mean of its last two preamble errors less its settled error, in UI.

        The settled error is the mean of the polarity's last two errors after settle more 1010 edges.
        """
        lock = self.lock(arrival_ui, edge_offsets_ui, edges, settle)
        ends = {}
        for rising in (True, False):
            preamble = [e for e, r in zip(lock.errors_ui[:lock.updates], lock.rising[:lock.updates]) if r == rising]
            settled = [e for e, r in zip(lock.errors_ui[lock.updates:], lock.rising[lock.updates:]) if r == rising]
            if len(preamble) < 2 or len(settled) < 2:
                raise ValueError(f"the {'rising' if rising else 'falling'} detector made {len(preamble)} "
                                 f"preamble and {len(settled)} settling updates, two of each needed")
            ends[rising] = float(np.mean(preamble[-2:]) - np.mean(settled[-2:]))
        return {"rising_ui": ends[True], "falling_ui": ends[False], "lock": lock,
                "worst_ui": max(abs(ends[True]), abs(ends[False]))}

    def wrap_arrival(self):
        """The arrival that puts the rising detector on its decision point at park, its wrap."""
        delay = self.line_delay(self.vpark)
        return float((self.effective_dhalf(self.vpark, True) - delay + self.offset) % 1.0)

    def start_phases(self, count=64):
        first = self.wrap_arrival()
        return [float((first + n / count) % 1.0) for n in range(count)]


def worst_lock(arrivals, locks):
    """The arrival whose lock leaves the largest residual, and that lock; the first of equals."""
    if not locks or len(arrivals) != len(locks):
        raise ValueError(f"{len(arrivals)} arrivals for {len(locks)} locks")
    index = max(range(len(locks)), key=lambda n: locks[n].residual_ui)
    return arrivals[index], locks[index]
