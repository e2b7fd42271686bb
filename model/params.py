import dataclasses
import json
import math
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

UI_PS = 625.0

# the master DLL holds every lane's parked line at this delay
PARK_UI = 1.5


class ParamsError(ValueError):
    pass


def _line_table():
    # starved-stage shape fitted to the dline bench at tt: 1 UI at 0.855 V, Kdl 3.00 ns/V there
    threshold, alpha = 0.585, 1.3
    vctl = [round(0.72 + 0.01 * n, 3) for n in range(41)]
    delay = [UI_PS * (0.27 / (v - threshold)) ** alpha for v in vctl]
    # middle tap three stages before the output
    dhalf = [d / 3 for d in delay]
    icp = [27.0 * ((v - threshold) / 0.27) ** 1.5 for v in vctl]
    return vctl, delay, dhalf, icp


def park_vctl(vctl, delay_ps):
    """Control voltage at which a line table, delay falling as vctl rises, gives the park delay."""
    delay = np.asarray(delay_ps, dtype=float)
    if delay.size < 2 or np.any(np.diff(delay) >= 0):
        raise ParamsError("a line table's delay must fall as vctl rises")
    if not delay[-1] <= PARK_UI * UI_PS <= delay[0]:
        raise ParamsError(f"the line table ({delay[-1]:.0f} to {delay[0]:.0f} ps) does not hold park at {PARK_UI:g} UI")
    # on the monotone cubic that the loop interpolates the table with
    curve = PchipInterpolator(np.asarray(vctl, dtype=float), delay)
    return float(curve.solve(PARK_UI * UI_PS, extrapolate=False)[0])


def read_json(path):
    """The JSON of a parameter file, with a ParamsError naming the file when it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: parameter file not found")
    try:
        return json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParamsError(f"{path}: not a readable JSON parameter file ({error})") from error


@dataclasses.dataclass
class Params:
    corner: str
    vdd_v: float
    temperature_c: float

    # driver, channel and termination
    driver_ohm: float
    termination_ohm: float
    driver_edge_ps: float
    channel_loss_scale: float
    pad_swing_v: float
    pad_pulse_mv: list
    pad_pulse_step_ps: float

    # data amplifier
    amp_delay_ps: float
    amp_duty_error_ps: float
    amp_offset_mv: float
    amp_noise_mv: float
    dac_step_mv: float
    dac_range_positive_mv: float
    dac_range_negative_mv: float

    # line, detector and pump
    line_vctl_v: list
    line_delay_ps: list
    line_dhalf_ps: list
    line_icp_ua: list
    line_rise_fall_ps: float
    line_edge_ps: float
    # over the isolated edges, the preamble's 1010 and PRBS7, the longest of their shortest delays and
    # the shortest of their longest delays whose single-UI pulse stays 0.8 UI wide
    line_shortest_ps: float
    line_pulse_kept_ps: float
    vpark_v: float
    # the pump with vctl held: the capacitance on vctl, and against vctl the charge that one detector
    # update delivers per ps of phase error (as a current) and the phase error at which it delivers none
    pump_cap_ff: float
    pump_scale: float
    pump_vctl_v: list
    pump_current_ua: list
    pump_offset_ps: list
    # each detector's Middle at its pin against clk_b where it turns to the next clk_b edge (negative for
    # Middle ahead), its pin's Middle edge behind the line sweep's, and the largest Dhalf, as the sweep
    # times it, at which it still takes Middle edges 2 UI apart
    pd_rise_decision_ps: float
    pd_fall_decision_ps: float
    pd_rise_middle_lag_ps: float
    pd_fall_middle_lag_ps: float
    pd_rise_rearm_dhalf_ps: float
    pd_fall_rearm_dhalf_ps: float

    # clock and sampler
    clk_skew_ps: float
    clk_duty_error_ps: float
    sampler_aperture_ps: float
    sampler_resolve_ps: float
    sampler_decision_ps: float

    # assumptions of the statistical eye
    random_jitter_ps: float
    lane_offset_sigma_mv: float
    lane_skew_sigma_ps: float
    pipeline_latency_ui: int

    @classmethod
    def nominal(cls):
        vctl, delay, dhalf, icp = _line_table()
        return cls(
            corner="nominal",
            vdd_v=1.8,
            temperature_c=25.0,
            driver_ohm=49.7,  # bench tx at tt, pull-up and pull-down mean
            termination_ohm=49.9,  # bench rxfront at tt
            driver_edge_ps=45.0,  # tx_drv pad edge into the channel, lane run at tt
            channel_loss_scale=1.0,  # tools/channel/gen_channel.py design
            pad_swing_v=1.8,
            pad_pulse_mv=[],  # empty: the pulse comes from scikit-rf with the driver above
            pad_pulse_step_ps=2.5,
            amp_delay_ps=336.0,  # bench rxfront at tt
            amp_duty_error_ps=27.6,  # bench rxfront at tt
            amp_offset_mv=1.0,  # systematic offset of the nominal front end, design review DR-17
            amp_noise_mv=0.6,  # input-referred estimate of the 1.2 kohm loaded pair
            dac_step_mv=2.80,  # bench rxfront at tt
            dac_range_positive_mv=80.6,  # bench rxfront at tt
            dac_range_negative_mv=96.1,  # bench rxfront at tt
            line_vctl_v=vctl,
            line_delay_ps=delay,
            line_dhalf_ps=dhalf,
            line_icp_ua=icp,
            line_rise_fall_ps=12.0,  # the line_rise_fall row's limit
            line_edge_ps=60.0,  # out and outb 20-80 % edge at park, estimate
            line_shortest_ps=delay[-1],
            line_pulse_kept_ps=delay[0],  # the single-UI pulse kept over the whole table
            vpark_v=park_vctl(vctl, delay),
            pump_cap_ff=520.0,  # cp, cap_mim_m3_1
            pump_scale=1.0,
            pump_vctl_v=vctl,
            pump_current_ua=icp,
            pump_offset_ps=[14.0] * len(vctl),  # common static phase error of the timing budget
            # model bench detector decks at tt, extracted detector
            pd_rise_decision_ps=-55.2,
            pd_fall_decision_ps=-55.1,
            pd_rise_middle_lag_ps=40.9,
            pd_fall_middle_lag_ps=38.4,
            pd_rise_rearm_dhalf_ps=499.8,  # no Middle edge missed up to the top of the ramp
            pd_fall_rearm_dhalf_ps=495.8,  # no Middle edge missed up to the top of the ramp
            clk_skew_ps=15.8,  # bench rxfront at tt
            clk_duty_error_ps=1.2,  # bench rxfront at tt
            sampler_aperture_ps=50.0,  # 0.08 UI of the timing budget
            sampler_resolve_ps=131.9,  # bench sampler at tt
            sampler_decision_ps=0.0,
            random_jitter_ps=2.0,  # assumed clock and data random jitter, rms
            lane_offset_sigma_mv=2.7,  # untrimmed sigma of the front end, design review DR-17
            lane_skew_sigma_ps=10.0,  # lane-to-lane skew of the port's traces, assumed
            pipeline_latency_ui=0,
        )

    # persistence

    def to_dict(self):
        return dataclasses.asdict(self)

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def from_dict(cls, data, where="params"):
        if not isinstance(data, dict):
            raise ParamsError(f"{where}: expected a JSON object")
        values = {}
        for field in dataclasses.fields(cls):
            if field.name not in data:
                raise ParamsError(f"{where}: missing key {field.name}")
            values[field.name] = _check(field, data[field.name], where)
        unknown = sorted(set(data) - set(values))
        if unknown:
            raise ParamsError(f"{where}: unknown keys {', '.join(unknown)}")
        params = cls(**values)
        params.check(where)
        return params

    @classmethod
    def load(cls, path):
        return cls.from_dict(read_json(path), str(path))

    def check(self, where="params"):
        tables = [self.line_vctl_v, self.line_delay_ps, self.line_dhalf_ps, self.line_icp_ua]
        if len({len(t) for t in tables}) != 1 or len(self.line_vctl_v) < 3:
            raise ParamsError(f"{where}: the line tables need equal lengths of three or more")
        if any(b <= a for a, b in zip(self.line_vctl_v, self.line_vctl_v[1:])):
            raise ParamsError(f"{where}: line_vctl_v must rise")
        if any(b >= a for a, b in zip(self.line_delay_ps, self.line_delay_ps[1:])):
            raise ParamsError(f"{where}: line_delay_ps must fall as vctl rises")
        if min(self.line_icp_ua) <= 0 or min(self.line_dhalf_ps) <= 0:
            raise ParamsError(f"{where}: line_icp_ua and line_dhalf_ps must be positive")
        pump = [self.pump_vctl_v, self.pump_current_ua, self.pump_offset_ps]
        if len({len(t) for t in pump}) != 1 or len(self.pump_vctl_v) < 3:
            raise ParamsError(f"{where}: the pump tables need equal lengths of three or more")
        if any(b <= a for a, b in zip(self.pump_vctl_v, self.pump_vctl_v[1:])):
            raise ParamsError(f"{where}: pump_vctl_v must rise")
        if min(self.pump_current_ua) <= 0:
            raise ParamsError(f"{where}: pump_current_ua must be positive")
        positive = ["vdd_v", "driver_ohm", "termination_ohm", "driver_edge_ps", "channel_loss_scale",
                    "pad_swing_v", "amp_delay_ps", "dac_step_mv", "pump_cap_ff", "pump_scale",
                    "sampler_resolve_ps", "line_edge_ps", "pad_pulse_step_ps", "line_shortest_ps",
                    "line_pulse_kept_ps"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ParamsError(f"{where}: {name} must be positive")
        for name in ["amp_noise_mv", "random_jitter_ps", "sampler_aperture_ps", "lane_offset_sigma_mv",
                     "lane_skew_sigma_ps", "dac_range_positive_mv", "dac_range_negative_mv",
                     "pd_rise_rearm_dhalf_ps", "pd_fall_rearm_dhalf_ps"]:
            if getattr(self, name) < 0:
                raise ParamsError(f"{where}: {name} must not be negative")
        if not self.line_vctl_v[0] <= self.vpark_v <= self.line_vctl_v[-1]:
            raise ParamsError(f"{where}: vpark_v {self.vpark_v} lies outside the line table")


def _check(field, value, where):
    name = field.name
    kind = field.type
    if kind in ("str", str):
        if not isinstance(value, str) or not value:
            raise ParamsError(f"{where}: {name} must be a non-empty string")
        return value
    if kind in ("int", int):
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParamsError(f"{where}: {name} must be an integer, not {value!r}")
        return value
    if kind in ("list", list):
        if not isinstance(value, list) or (not value and name != "pad_pulse_mv"):
            raise ParamsError(f"{where}: {name} must be a non-empty list")
        return [_number(f"{name}[{n}]", item, where) for n, item in enumerate(value)]
    return _number(name, value, where)


def _number(name, value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamsError(f"{where}: {name} must be a finite number, not {value!r}")
    return float(value)
