import math

import numpy as np

from model.channel import prbs7
from model.params import PARK_UI, UI_PS, park_vctl


class BlockError(ValueError):
    pass


def read_table(path, columns):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) as time in ps and the named columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise BlockError(f"cannot read {path}: {error}") from None
    if not header or not rows:
        raise BlockError(f"{path} holds no table")
    names = [name.lower() for name in header]
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise BlockError(f"{path}:{number}: {len(row)} fields where the header has {len(names)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise BlockError(f"{path}: a field is not a number") from None
    if not np.all(np.isfinite(data)):
        raise BlockError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BlockError(f"{path}: time does not rise on every row")
    table = {"time": data[:, 0] * 1e12}
    for column in columns:
        if column.lower() not in names:
            raise BlockError(f"{path} has no column {column}")
        table[column] = data[:, names.index(column.lower())]
    return table


def crossings(time, value, level, direction):
    above = np.asarray(value) > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = value[index], value[index + 1]
    times = time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])
    rising = above[index + 1]
    return times[rising] if direction == "rise" else times[~rising]


def first_crossing(time, value, level, direction, start, stop, what):
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found <= stop)]
    if found.size == 0:
        raise BlockError(f"no {direction} of {what} through {level:.4g} between {start:.0f} and {stop:.0f} ps")
    return float(found[0])


def window_mean(table, column, start, stop):
    keep = (table["time"] >= start) & (table["time"] <= stop)
    if not np.any(keep):
        raise BlockError(f"no samples of {column} between {start:.0f} and {stop:.0f} ps")
    return float(np.mean(table[column][keep]))


# pad pulse of tx_drv, channel and rx_term

PAD_TIMING = {"pulse": 1000.0, "stop": 7000.0}


def pad_bits():
    """Source changes (ps, level) of the pad deck: one single-UI pulse from a settled low level.

    The pad settles over several nanoseconds after a long run, so the pulse starts from the operating point.
    """
    t = PAD_TIMING
    return [(t["pulse"], 1), (t["pulse"] + UI_PS, 0)]


def measure_pad(table, vdd):
    t = PAD_TIMING
    low = window_mean(table, "pad", 200, t["pulse"] - 100)
    current_high = window_mean(table, "sense", 1500, 1950)
    current_low = window_mean(table, "sense", 2600, 3900)
    midpoint = window_mean(table, "open", 500, t["stop"] - 100)
    if abs(current_high - current_low) < 1e-4:
        raise BlockError("the forced termination drew no current")
    termination = 0.2 / abs(current_high - current_low)
    keep = (table["time"] >= t["pulse"] - 200) & (table["time"] <= t["stop"])
    time = table["time"][keep]
    pulse = table["pad"][keep] - low

    # a step is the sum of its bits' pulses, so the pulse's area per UI is the swing of long runs
    swing = float(np.sum(0.5 * (pulse[1:] + pulse[:-1]) * np.diff(time))) / UI_PS
    if swing < 0.1 * vdd:
        raise BlockError(f"the pad pulse gives a swing of only {1e3 * swing:.1f} mV")
    return {
        "pad_high_v": low + swing,
        "pad_low_v": low,
        "termination_ohm": termination,
        "midpoint_v": midpoint,
        "pulse_time_ps": time - t["pulse"],
        "pulse_mv": 1e3 * pulse,
    }


def fit_driver(pad, vdd, channel, dc_resistance_ohm):
    """Driver resistance from the pad's levels and the source edge that best matches the pulse."""
    termination = pad["termination_ohm"]
    driver = vdd * termination / (pad["pad_high_v"] - pad["pad_low_v"]) - termination - dc_resistance_ohm
    if not 10.0 < driver < 200.0:
        raise BlockError(f"driver resistance {driver:.1f} ohm from the pad levels is not plausible")
    victim = channel.transfers(driver, termination)[0]
    from model.channel import PULSE_START_PS, time_axis
    time = time_axis() - PULSE_START_PS
    measured = np.interp(time, pad["pulse_time_ps"], pad["pulse_mv"], left=0.0, right=np.nan)
    use = np.isfinite(measured) & (time <= pad["pulse_time_ps"][-1])
    best = None
    for edge in np.arange(20.0, 200.0, 5.0):
        model = channel.pulse(victim, edge, vdd * 1e3)
        for shift in np.arange(-100.0, 300.0, 2.5):
            shifted = np.interp(time - shift, time, model)
            error = math.sqrt(np.mean((shifted[use] - measured[use]) ** 2))
            if best is None or error < best[0]:
                best = (error, edge, shift, shifted)
    error, edge, shift, shifted = best
    peak = float(np.max(measured[use]))
    return {
        "driver_ohm": float(driver),
        "driver_edge_ps": float(edge),
        "launch_ps": float(shift),
        "pad_pulse_rms_pct": 100 * error / peak,
        "pad_pulse_peak_pct": 100 * abs(float(np.max(shifted[use])) - peak) / peak,
        "pad_pulse_peak_mv": peak,
    }


# data amplifier

AMP_RAMP = {"up": (500.0, 6500.0), "down": (7000.0, 13000.0)}


def measure_amp(table, vdd):
    half = vdd / 2
    midpoint = window_mean(table, "midpoint", 500, 13000)
    thresholds = {}
    for column in ("zero", "plus", "minus"):
        levels = []
        for name, (start, stop) in AMP_RAMP.items():
            found = np.concatenate([crossings(table["time"], table[column], half, "rise"),
                                    crossings(table["time"], table[column], half, "fall")])
            found = np.sort(found[(found >= start) & (found <= stop)])
            if found.size != 1:
                raise BlockError(f"rx_amp at code {column} switched {found.size} times on the {name} ramp")
            levels.append(float(np.interp(found[0], table["time"], table["pad"])))
        thresholds[column] = 1e3 * (0.5 * (levels[0] + levels[1]) - midpoint)
    step = (thresholds["plus"] - thresholds["minus"]) / 63.0
    if step <= 0:
        raise BlockError(f"a positive offset code lowers the pad threshold ({step:.2f} mV a code)")

    # delay and split on 1010 at 800 mhz
    reference = window_mean(table, "ref", 500, 13000)
    rises, falls = [], []
    for start in np.arange(1250.0, 5000.0, 1250.0):
        into = first_crossing(table["time"], table["data_pad"], reference, "rise", start, start + 1250, "the data pad")
        out = first_crossing(table["time"], table["dout"], half, "rise", into, into + 1000, "dout")
        rises.append(out - into)
        into = first_crossing(table["time"], table["data_pad"], reference, "fall", start, start + 1250, "the data pad")
        out = first_crossing(table["time"], table["dout"], half, "fall", into, into + 1000, "dout")
        falls.append(out - into)
    return {
        "amp_offset_mv": thresholds["zero"],
        "dac_step_mv": step,
        "dac_range_positive_mv": thresholds["plus"] - thresholds["zero"],
        "dac_range_negative_mv": thresholds["zero"] - thresholds["minus"],
        "amp_delay_ps": float(np.mean(rises + falls)),
        "amp_duty_error_ps": float(np.mean(rises) - np.mean(falls)),
    }


def measure_noise(log):
    values = {}
    for name in ("noise_gain", "noise_output_rms"):
        for line in log.splitlines():
            if line.startswith(name + " = "):
                try:
                    values[name] = float(line.split("=")[1])
                except ValueError:
                    raise BlockError(f"garbled figure in the noise log: {line!r}") from None
        if name not in values:
            raise BlockError(f"the noise run printed no {name}")
    if not values["noise_gain"] > 0.5:
        raise BlockError(f"the first stage's gain {values['noise_gain']:.3g} is too low for a noise figure")
    return {"amp_noise_mv": 1e3 * values["noise_output_rms"] / values["noise_gain"],
            "amp_first_gain": values["noise_gain"]}


# delay line against vctl

# The pulse starts 8 ns after each step of vctl, since the line's bias takes several ns to settle: 1 ns
# after a 60 mV step the delay still read 5 % long at tt. Each edge then has 4 UI to reach the output,
# enough for the floor with park at 1.5 UI (2.8 UI at tt on the line with its middle tap at five stages).
# The sweep that gives the table also sends a single-UI pulse 1.5 ns after the step, which only has to
# survive, so the unsettled bias matters less there. The bias recovers from it slowly, and at 4 ns it
# still lengthened the timed delay at the floor by 6 ps at ff, at 1.5 ns by 2.5 ps.
LINE_SEGMENT_PS = 13000.0
LINE_SINGLE_PS = 1500.0
LINE_RISE_PS = 8000.0
LINE_FALL_PS = 10500.0
LINE_ICP_PS = (12300.0, 12900.0)
PULSE_KEPT_UI = 0.8

# The preamble's 1010 and PRBS7 follow the isolated edges in the sweeps that time them. The 1010 starts
# with a rising edge and, where PRBS7 (the lane's seed) follows it, runs 21 UI and ends high, so that
# the PRBS's first edges see the history they have in its repeats. Edges 14 to 17 of the 1010 are timed,
# which at the floor at tt came within 1 ps of the settled 1010 with 1010 on both sides, and then every
# edge of one PRBS period. A segment ends once the last timed edge has had LINE_EDGE_UI to come out.
LINE_PATTERN_PS = 13000.0
LINE_PREAMBLE_UI = 21
LINE_PREAMBLE_TIMED = (14, 15, 16, 17)
LINE_PRBS_BITS = 133
LINE_EDGE_UI = 2.75
PATTERNS = ("isolated", "1010", "prbs")


def line_pattern(pattern):
    """Bits of a sweep's pattern from LINE_PATTERN_PS, and its timed edges as (bit, rising, run before it).

    "1010" is the preamble alone, which ends low; "prbs" is the preamble and one period of PRBS7 behind
    it, whose first four timed edges are the preamble's. Rising edges follow runs of one to six zeros and
    falling edges runs of one to five or seven ones, which is all that PRBS7 holds.
    """
    preamble = [1 - n % 2 for n in range(LINE_PREAMBLE_UI)]
    timed = [(n, n % 2 == 0, 1) for n in LINE_PREAMBLE_TIMED]
    if pattern == "1010":
        return preamble[:-1], timed
    if pattern != "prbs":
        raise BlockError(f"no line pattern {pattern!r}")
    bits = preamble + prbs7(LINE_PRBS_BITS)
    for n in range(LINE_PREAMBLE_UI + 1, LINE_PREAMBLE_UI + 128):
        if bits[n] != bits[n - 1]:
            start = n - 1
            while bits[start - 1] == bits[n - 1]:
                start -= 1
            timed.append((n, bool(bits[n]), n - start))
    return bits, timed


def line_segment_ps(pattern):
    if pattern is None:
        return LINE_SEGMENT_PS
    last = line_pattern(pattern)[1][-1][0]
    return LINE_PATTERN_PS + math.ceil((last + LINE_EDGE_UI) * UI_PS / 1000.0) * 1000.0


def line_controls(vdd, count=25):
    return [round(x, 4) for x in np.linspace(0.15 * vdd, 0.95 * vdd, count)]


def park_bracket(controls, points):
    """The neighbouring controls between which the measured delay falls through park."""
    park = PARK_UI * UI_PS
    for k in range(1, len(points)):
        here, before = points[k], points[k - 1]
        if here is not None and here["delay_ps"] <= park and (before is None or before["delay_ps"] > park):
            return controls[k - 1], controls[k]
    delays = [None if p is None else round(p["delay_ps"], 1) for p in points]
    raise BlockError(f"the line sweep never falls through park at {PARK_UI:g} UI (delays {delays} ps)")


def measure_line(table, vdd, controls, single=False, pattern=None):
    half = vdd / 2
    time = table["time"]
    segment = line_segment_ps(pattern)
    points = []
    for k, vctl in enumerate(controls):
        start = k * segment
        try:
            in_rise = first_crossing(time, table["line_in"], half, "rise", start + LINE_RISE_PS - 200,
                                     start + LINE_RISE_PS + 300, "the line input")
            in_fall = first_crossing(time, table["line_in"], half, "fall", start + LINE_FALL_PS - 200,
                                     start + LINE_FALL_PS + 300, "the line input")
            out_rise = first_crossing(time, table["out"], half, "rise", in_rise, in_fall, "out")
            out_fall = first_crossing(time, table["out"], half, "fall", in_fall, start + LINE_SEGMENT_PS, "out")
            data_rise = first_crossing(time, table["data"], half, "rise", in_rise, in_fall, "data")
            data_fall = first_crossing(time, table["data"], half, "fall", in_fall, start + LINE_SEGMENT_PS, "data")
            middle_rise = first_crossing(time, table["middle"], half, "rise", in_rise, data_rise, "middle")
            middle_fall = first_crossing(time, table["middle"], half, "fall", in_fall, data_fall, "middle")
        except BlockError:
            points.append(None)
            continue
        low = first_crossing(time, table["out"], 0.2 * vdd, "rise", in_rise, in_fall, "out")
        high = first_crossing(time, table["out"], 0.8 * vdd, "rise", low, in_fall, "out")
        point = {
            "pulse_ps": single_pulse(table, half, start + LINE_SINGLE_PS, in_rise) if single else None,
            "vctl_v": float(window_mean(table, "control", start + 500, start + LINE_SEGMENT_PS - 100)),
            "delay_ps": 0.5 * (out_rise - in_rise + out_fall - in_fall),
            "rise_fall_ps": (out_rise - in_rise) - (out_fall - in_fall),
            "dhalf_ps": 0.5 * (data_rise - middle_rise + data_fall - middle_fall),
            "icp_ua": 1e6 * abs(window_mean(table, "icp", start + LINE_ICP_PS[0], start + LINE_ICP_PS[1])),
            "edge_ps": high - low,
        }
        if pattern:
            edges = pattern_edges(table, half, start + LINE_PATTERN_PS, line_pattern(pattern)[1],
                                  point["delay_ps"], point["dhalf_ps"])
            point.update(pattern_figures(edges, pattern))
        points.append(point)
    return points


def pattern_edges(table, half, origin, timed, delay_ps, dhalf_ps):
    """Each timed edge's delay from in to out, Middle to data and out time, or None where it was lost.

    Out, data and Middle are each looked for within half a UI of where the isolated edges' delay and
    Dhalf put them, so a lost edge is never taken for its neighbour.
    """
    time = table["time"]
    rows = []
    for bit, rising, run in timed:
        direction = "rise" if rising else "fall"
        source = origin + bit * UI_PS
        into = first_crossing(time, table["line_in"], half, direction, source - 0.25 * UI_PS, source + 0.75 * UI_PS,
                              "the line input")
        found = {}
        for column, lead in (("out", 0.0), ("data", 0.0), ("middle", dhalf_ps)):
            centre = into + delay_ps - lead
            hits = crossings(time, table[column], half, direction)
            hits = hits[(hits >= centre - 0.5 * UI_PS) & (hits < centre + 0.5 * UI_PS)]
            found[column] = float(hits[0]) if hits.size == 1 else None
        if None in found.values():
            rows.append(None)
            continue
        rows.append({"rising": rising, "run": run, "delay_ps": found["out"] - into,
                     "dhalf_ps": found["data"] - found["middle"], "out_ps": found["out"]})
    return rows


def edge_figures(rows):
    """Mean of the rising and falling delays, rising less falling, and mean Dhalf of timed edges."""
    rise = [row["delay_ps"] for row in rows if row["rising"]]
    fall = [row["delay_ps"] for row in rows if not row["rising"]]
    if not rise or not fall:
        raise BlockError("the timed edges of a line pattern hold only one polarity")
    return {"delay_ps": 0.5 * (float(np.mean(rise)) + float(np.mean(fall))),
            "rise_fall_ps": float(np.mean(rise) - np.mean(fall)),
            "dhalf_ps": float(np.mean([row["dhalf_ps"] for row in rows]))}


def pattern_figures(rows, pattern):
    """The 1010's figures, and with the PRBS its own, its run groups and its narrowest single-UI pulse.

    A pattern that lost any timed edge gets None.
    """
    count = len(LINE_PREAMBLE_TIMED)
    preamble, prbs = rows[:count], rows[count:]
    found = {"1010": None if None in preamble else edge_figures(preamble)}
    if pattern == "prbs":
        found["prbs"] = None
        if None not in prbs:
            found["prbs"] = edge_figures(prbs)
            groups = {}
            for row in prbs:
                groups.setdefault(("rise" if row["rising"] else "fall", row["run"]), []).append(row["delay_ps"])
            found["prbs"]["groups"] = {key: (float(np.mean(value)), len(value))
                                       for key, value in sorted(groups.items())}
            widths = [b["out_ps"] - a["out_ps"] for a, b in zip(prbs, prbs[1:]) if b["run"] == 1]
            found["prbs"]["narrowest_ps"] = min(widths)
    return found


def pattern_points(points, pattern):
    """The sweep's points with the delay, rise-fall and Dhalf of one pattern, None where it was not timed."""
    if pattern not in PATTERNS:
        raise BlockError(f"no line pattern {pattern!r}")
    if pattern == "isolated":
        return list(points)
    picked = []
    for point in points:
        figures = None if point is None else point.get(pattern)
        picked.append(None if figures is None else dict(point, **{key: figures[key] for key in
                                                                  ("delay_ps", "rise_fall_ps", "dhalf_ps")}))
    return picked


def single_pulse(table, half, start, stop):
    """Width at out of the single-UI pulse that enters the line after start, 0 where it is lost."""
    time = table["time"]
    into = first_crossing(time, table["line_in"], half, "rise", start - 200, start + 300, "the line input")
    rises = crossings(time, table["out"], half, "rise")
    rises = rises[(rises > into) & (rises < stop)]
    if rises.size == 0:
        return 0.0
    falls = crossings(time, table["out"], half, "fall")
    falls = falls[(falls > rises[0]) & (falls < stop)]
    return float(falls[0] - rises[0]) if falls.size else 0.0


def pulse_kept_ps(points, pattern="isolated"):
    """Longest delay of the pattern where the single-UI pulse stays PULSE_KEPT_UI wide, as bench dline takes
    its reach."""
    return kept_point(pattern_points(points, pattern))["delay_ps"]


def kept_point(points):
    """The point with the longest delay among those whose single-UI pulse stays PULSE_KEPT_UI wide."""
    timed = [p for p in points if p is not None and p["pulse_ps"] is not None]
    if not timed:
        raise BlockError("the line sweep timed no single-UI pulse")
    kept = [p for p in timed if p["pulse_ps"] >= PULSE_KEPT_UI * UI_PS]
    if not kept:
        raise BlockError("the line lost its single-UI pulse at every point of the sweep")
    return max(kept, key=lambda p: p["delay_ps"])


def line_reach(points, pattern):
    """Shortest delay of the pattern over the sweep, and its longest where the single-UI pulse is kept."""
    timed = [p for p in pattern_points(points, pattern) if p is not None]
    if not timed:
        raise BlockError(f"the line sweep timed no {pattern} edges")
    return min(p["delay_ps"] for p in timed), pulse_kept_ps(points, pattern)


def worst_reach(reaches):
    """Over the patterns, the longest of their shortest delays and the shortest of their longest ones."""
    if not reaches:
        raise BlockError("no line pattern to take the reach from")
    return max(short for short, _ in reaches.values()), min(long for _, long in reaches.values())


def line_table(points, flat_ps=0.5):
    """The longest run of measured points with the delay falling as vctl rises; it must hold park.

    A point that shortens the delay by less than flat_ps is left out, as at the line's floor, and a
    point that lengthens it by more starts a new run.
    """
    park = PARK_UI * UI_PS
    runs, run = [], []
    for point in points:
        if point is not None and (not run or point["delay_ps"] < run[-1]["delay_ps"] - flat_ps):
            run.append(point)
            continue
        if point is not None and point["delay_ps"] <= run[-1]["delay_ps"] + flat_ps:
            continue
        if run:
            runs.append(run)
        run = [point] if point is not None else []
    if run:
        runs.append(run)
    runs = [r for r in runs if len(r) >= 3 and r[-1]["delay_ps"] <= park <= r[0]["delay_ps"]]
    if not runs:
        delays = [None if p is None else round(p["delay_ps"], 1) for p in points]
        raise BlockError(f"no monotonic stretch of the line sweep holds park at {PARK_UI:g} UI (delays {delays} ps)")
    return max(runs, key=len)


def line_park_vctl(table):
    return park_vctl([p["vctl_v"] for p in table], [p["delay_ps"] for p in table])


# pump step and null against vctl, with vctl held

# The points run from the line near its floor at ff to the short end of the window at ss, as in bench
# pump. Errors are data against clk_b at the pins, and the sources lead the pins by about the line's
# buffers at tt; each cycle's error is measured, so the lead need not be exact.
PUMP_VCTL_V = (0.36, 0.55, 0.75, 0.95, 1.1)
PUMP_ERRORS_PS = (0.0, -40.0, 40.0)
PUMP_LEAD_PS = 55.0
PUMP_CYCLE_UI = 4
PUMP_SETTLE_UI = 4
PUMP_RAMP_V = 0.02
PUMP_RAMP_PS = (1000.0, 1500.0)
PUMP_START_PS = 4 * UI_PS


def pump_segment_ps(errors=PUMP_ERRORS_PS):
    return (PUMP_SETTLE_UI + 2 * len(errors) * PUMP_CYCLE_UI) * UI_PS


def pump_plan(points=PUMP_VCTL_V, errors=PUMP_ERRORS_PS):
    """Every cycle: held vctl, target error and the clk_b rising edge that pd_rise takes.

    Each point starts with vctl stepped and PUMP_SETTLE_UI of settling, and each error runs a warm cycle
    before the one that is measured. pd_fall takes the clk_b edge 2 UI later.
    """
    plan = []
    for k, vctl in enumerate(points):
        start = PUMP_START_PS + k * pump_segment_ps(errors)
        for n, error in enumerate(errors):
            for warm in (True, False):
                cycle = 2 * n + (0 if warm else 1)
                edge = start + (PUMP_SETTLE_UI + 1 + cycle * PUMP_CYCLE_UI) * UI_PS
                plan.append({"vctl_v": float(vctl), "error_ps": float(error), "edge_ps": edge, "measured": not warm})
    return plan


def pump_sources(plan, lead_ps=PUMP_LEAD_PS):
    """Middle and data changes (time in ps, level) for the plan, Middle half a UI ahead of data."""
    middle, data = [], []
    for cycle in plan:
        rise = cycle["edge_ps"] + cycle["error_ps"] - lead_ps
        fall = rise + 0.5 * PUMP_CYCLE_UI * UI_PS
        middle += [(rise - 0.5 * UI_PS, 1), (fall - 0.5 * UI_PS, 0)]
        data += [(rise, 1), (fall, 0)]
    return middle, data


def pump_control(points=PUMP_VCTL_V, errors=PUMP_ERRORS_PS, step_ps=20.0):
    """Held vctl as (time in ps, volts): the ramp that times the capacitance, then each point in turn."""
    low, high = PUMP_RAMP_PS
    control = [(0.0, points[0] - PUMP_RAMP_V), (low, points[0] - PUMP_RAMP_V), (high, points[0])]
    for k in range(1, len(points)):
        start = PUMP_START_PS + k * pump_segment_ps(errors)
        control += [(start, points[k - 1]), (start + step_ps, points[k])]
    return control


def pump_stop_ps(plan):
    return plan[-1]["edge_ps"] + (PUMP_CYCLE_UI - 1) * UI_PS + 50.0


def integral(table, column, start, stop):
    """Trapezoidal integral of a column over time in ps, with the ends interpolated."""
    time = table["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BlockError(f"no samples of {column} over {start:.0f} to {stop:.0f} ps")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, table[column])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))


def pump_null(errors, charges):
    """Error at which the charge is zero: between the errors that bracket it, else along the nearer end pair."""
    order = np.argsort(errors)
    errors, charges = np.asarray(errors, dtype=float)[order], np.asarray(charges, dtype=float)[order]
    pair = None
    for n in range(len(errors) - 1):
        if charges[n] <= 0 <= charges[n + 1]:
            pair = n
            break
    if pair is None:
        pair = 0 if charges[0] > 0 else len(errors) - 2
    (e0, e1), (q0, q1) = errors[pair:pair + 2], charges[pair:pair + 2]
    if q1 <= q0:
        raise BlockError(f"the pump charge does not rise from {e0:.1f} to {e1:.1f} ps of error")
    return float(e0 - q0 * (e1 - e0) / (q1 - q0))


def measure_pump_table(table, vdd, plan):
    """Null, step and capacitance of the pump with vctl held, from the clk_b, data, datab, control and
    current columns (current into the held source, that is the charge the pump delivers to vctl)."""
    half = vdd / 2
    time = table["time"]
    points = {}
    for cycle in plan:
        if not cycle["measured"]:
            continue
        edge = cycle["edge_ps"]
        errors = []
        for offset, column in ((0.0, "data"), (0.5 * PUMP_CYCLE_UI * UI_PS, "datab")):
            clock = first_crossing(time, table["clock"], half, "rise", edge + offset - 200, edge + offset + 300,
                                   "clk_b")
            arrival = first_crossing(time, table[column], half, "rise", edge + offset - 250,
                                     edge + offset + 250, column)
            errors.append(arrival - clock)
        charge = 1e3 * integral(table, "current", edge - UI_PS, edge + (PUMP_CYCLE_UI - 1) * UI_PS)
        rows = points.setdefault(cycle["vctl_v"], {"errors_ps": [], "charges_fc": []})
        rows["errors_ps"].append(float(np.mean(errors)))
        rows["charges_fc"].append(charge)

    vctl, nulls, currents = [], [], []
    for value in sorted(points):
        rows = points[value]
        if len(rows["errors_ps"]) < 2:
            raise BlockError(f"the pump at vctl {value:.3f} V has fewer than two errors")
        low, high = int(np.argmin(rows["errors_ps"])), int(np.argmax(rows["errors_ps"]))
        step = ((rows["charges_fc"][high] - rows["charges_fc"][low])
                / (rows["errors_ps"][high] - rows["errors_ps"][low]))
        if not step > 0:
            raise BlockError(f"the pump charge falls as data comes later at vctl {value:.3f} V ({step:.4g} fC/ps)")
        vctl.append(value)
        nulls.append(pump_null(rows["errors_ps"], rows["charges_fc"]))
        # a cycle holds one update of each detector
        currents.append(1e3 * step / 2)

    low, high = PUMP_RAMP_PS
    before = window_mean(table, "control", low - 200, low - 20)
    after = window_mean(table, "control", high + 300, high + 480)
    if not after - before > 0.5 * PUMP_RAMP_V:
        raise BlockError(f"vctl moved {1e3 * (after - before):.2f} mV over the ramp, not {1e3 * PUMP_RAMP_V:.0f} mV")
    # the held source supplies the ramp, so the current into it is negative there
    cap = -1e3 * integral(table, "current", low - 200, high + 480) / (after - before)
    if not cap > 0:
        raise BlockError(f"the ramp gave a capacitance of {cap:.4g} fF on vctl")
    return {"pump_vctl_v": vctl, "pump_offset_ps": nulls, "pump_current_ua": currents, "pump_cap_ff": cap,
            "pump_points": points}


# sampler

SAMPLER_OFFSETS_PS = tuple(float(x) for x in range(-60, 130, 10))
SAMPLER_FIRST_EDGE = 4


def sampler_changes():
    """Each offset twice, so that both polarities of the data meet it."""
    return [offset for offset in SAMPLER_OFFSETS_PS for _ in range(2)]


def sampler_edges(clock_delay_ps):
    return [clock_delay_ps + (SAMPLER_FIRST_EDGE + 2 * k) * UI_PS for k in range(len(sampler_changes()))]


def measure_sampler(table, vdd, clock_edges):
    """Decision point of a data change against the clk rising edge for each polarity, resolve time, aperture."""
    half = vdd / 2
    time = table["time"]
    difference = table["inp"] - table["inn"]
    changes = np.sort(np.concatenate([crossings(time, difference, 0.0, "rise"),
                                      crossings(time, difference, 0.0, "fall")]))
    q_moves = np.sort(np.concatenate([crossings(time, table["q"], half, "rise"),
                                      crossings(time, table["q"], half, "fall")]))
    cases = []
    for edge in clock_edges:
        clock = first_crossing(time, table["clock"], half, "rise", edge - 200, edge + 200, "clk")
        near = changes[(changes > clock - 1.5 * UI_PS) & (changes < clock + 1.5 * UI_PS)]
        if near.size != 1:
            raise BlockError(f"{near.size} data changes near the clk edge at {clock:.0f} ps")
        rising = float(np.interp(near[0] + 150, time, difference)) > 0
        q_after = float(np.interp(clock + UI_PS - 20, time, table["q"])) > half
        moved = q_moves[(q_moves > clock) & (q_moves < clock + UI_PS - 20)]
        cases.append((near[0] - clock, rising, q_after == rising, float(moved[0] - clock) if moved.size else None))
    if not all(case[2] for case in cases if case[0] < -40):
        if not any(case[2] for case in cases if case[0] < -40):
            cases = [(o, r, not t, d) for o, r, t, d in cases]
        else:
            raise BlockError("the sampler does not take data that changed well before its edge")

    decisions, slowest = [], []
    clean = [d for o, r, t, d in cases if t and d is not None and o < -40]
    if not clean:
        raise BlockError("no clean clk to q delay in the sampler run")
    resolve = float(np.mean(clean))
    for polarity in (True, False):
        rows = sorted((o, t, d) for o, r, t, d in cases if r == polarity)
        missed = [o for o, t, d in rows if not t]
        if not missed:
            raise BlockError("the sampler took data that changed 120 ps after its edge")
        first_missed = min(missed)
        taken = [o for o, t, d in rows if t and o < first_missed]
        if not taken:
            raise BlockError("the sampler missed data that changed well before its edge")
        decisions.append(0.5 * (first_missed + max(taken)))
        # changes that still resolve but take half as long again lie inside the aperture
        slow = [o for o, t, d in rows if t and d is not None and d > 1.5 * resolve and o < first_missed]
        slowest.append(decisions[-1] - min(slow) if slow else 0.5 * (first_missed - max(taken)))
    split = decisions[0] - decisions[1]
    return {"sampler_decision_ps": float(np.mean(decisions)), "sampler_split_ps": float(split),
            "sampler_resolve_ps": resolve, "sampler_aperture_ps": float(abs(split) + max(slowest))}


# detector decisions and re-arming

# The detector runs drive each detector through the line's split and output buffers, as bench pdstep
# does, and a copy of them loaded as in the line deck. The detector's own Middle pin is far more heavily
# loaded (the 4 um precharge and 3 um edge gates), so its Middle edge comes later than the line sweep's
# by a lag, which the model takes off the line's Dhalf as well as the decision point's lead.
DETECTOR_COLUMNS = ["clock", "middle", "middleb", "data", "datab", "middle_line", "data_line",
                    "up_rise", "dn_rise", "up_fall", "dn_fall"]
DETECTOR_PINS = {
    "rise": {"middle": "middle", "data": "data", "up": "up_rise", "dn": "dn_rise", "line": "rise"},
    "fall": {"middle": "middleb", "data": "datab", "up": "up_fall", "dn": "dn_fall", "line": "fall"},
}
DETECTOR_FIRST_PS = 3 * UI_PS
DETECTOR_EDGE_PS = 40.0

# Middle at the pin against clk_b: a grid, then two passes inside the bracket, each one run. Each
# run opens with a cycle of each polarity that is not judged, since a detector's first decision after
# power-up came a picosecond or two off. A detector sees its Middle edge every DECISION_PAIR_UI, so
# a late up pulse near the decision is over before the next.
DECISION_GRID_PS = tuple(float(x) for x in range(-175, 26, 25))
DECISION_SPLITS = (5, 5)
DECISION_PAIR_UI = 3
DECISION_FALL_UI = 1
DECISION_WARM_PS = -150.0
DECISION_LEAD_PS = 110.0

# Dhalf, as the line sweep times it, ramped by REARM_STEP_PS a Middle edge of each polarity after
# REARM_SETTLE edges at the first value, which are not judged
REARM_RANGE_PS = (300.0, 500.0)
REARM_STEP_PS = 8.0
REARM_SETTLE = 2


def decision_edges(count):
    """Nominal clk_b rising edge at the pins of each decision cycle; even cycles arm pd_rise, odd pd_fall."""
    return [DETECTOR_FIRST_PS + (k // 2) * DECISION_PAIR_UI * UI_PS + (k % 2) * DECISION_FALL_UI * UI_PS
            for k in range(count)]


def measure_decisions(table, vdd, edges, sources, data_sources):
    """Each cycle's Middle against the clk_b edge nearest it, at the detector's pin and on the line's copy,
    and whether the detector took that edge.

    Data comes half a UI after Middle, so up rising before dn means that clk_b edge was taken.
    """
    half = vdd / 2
    time = table["time"]
    rows = {"rise": [], "fall": []}
    for k, (edge, source, data_source) in enumerate(zip(edges, sources, data_sources)):
        name = "rise" if k % 2 == 0 else "fall"
        pins = DETECTOR_PINS[name]
        clock = first_crossing(time, table["clock"], half, "rise", edge - UI_PS / 2, edge + UI_PS / 2, "clk_b")
        middle = first_crossing(time, table[pins["middle"]], half, "rise", source, source + UI_PS, pins["middle"])
        line = first_crossing(time, table["middle_line"], half, pins["line"], source, source + UI_PS,
                              "the line copy's middle")
        data = first_crossing(time, table[pins["data"]], half, "rise", data_source, data_source + UI_PS,
                              pins["data"])
        line_data = first_crossing(time, table["data_line"], half, pins["line"], data_source,
                                   data_source + UI_PS, "the line copy's data")
        up = first_crossing(time, table[pins["up"]], half, "rise", middle, middle + 3 * UI_PS, pins["up"])
        dn = first_crossing(time, table[pins["dn"]], half, "rise", middle, middle + 3 * UI_PS, pins["dn"])
        rows[name].append({"pin_ps": middle - clock, "line_ps": line - clock, "taken": bool(up < dn),
                           "lead_ps": middle - source, "line_lead_ps": line - source,
                           "data_lead_ps": data - data_source, "line_data_lead_ps": line_data - data_source,
                           "clock_lead_ps": clock - edge})
    return rows


def decision_bracket(rows, name):
    """The cycles either side of the offset at which the detector turns from this clk_b edge to the next."""
    ordered = sorted(rows, key=lambda row: row["pin_ps"])
    if not ordered:
        raise BlockError(f"no decision cycles of the {name} detector")
    taken = [row["taken"] for row in ordered]
    if not taken[0]:
        raise BlockError(f"the {name} detector takes the next clk_b edge at every Middle offset from "
                         f"{ordered[0]['pin_ps']:.1f} ps")
    if taken[-1]:
        raise BlockError(f"the {name} detector takes the nearest clk_b edge at every Middle offset up to "
                         f"{ordered[-1]['pin_ps']:.1f} ps")
    flips = sum(a != b for a, b in zip(taken, taken[1:]))
    if flips != 1:
        offsets = [f"{row['pin_ps']:.1f}{'+' if row['taken'] else '-'}" for row in ordered]
        raise BlockError(f"the {name} detector's choice of clk_b edge changes {flips} times over the Middle "
                         f"offsets ({', '.join(offsets)} ps, + where it takes this edge)")
    index = taken.index(False)
    return ordered[index - 1], ordered[index]


def decision_targets(rows, name, splits):
    """Pin offsets that cut the present bracket into splits equal steps."""
    low, high = decision_bracket(rows, name)
    return [float(x) for x in np.linspace(low["pin_ps"], high["pin_ps"], splits + 1)[1:-1]]


def decision(rows, name):
    """Decision point at the pin and the Middle lag of the pin behind the line copy, halfway across the bracket."""
    low, high = decision_bracket(rows, name)
    pin = 0.5 * (low["pin_ps"] + high["pin_ps"])
    line = 0.5 * (low["line_ps"] + high["line_ps"])
    return {"decision_ps": pin, "middle_lag_ps": pin - line, "bracket_ps": high["pin_ps"] - low["pin_ps"]}


def mean_leads(rows):
    """Mean source-to-pin delays of one detector's cycles."""
    if not rows:
        raise BlockError("no detector cycles to take the buffer delays from")
    keys = ("lead_ps", "line_lead_ps", "data_lead_ps", "line_data_lead_ps", "clock_lead_ps")
    return {key: float(np.mean([row[key] for row in rows])) for key in keys}


def rearm_ramp():
    """Dhalf of each Middle edge of the re-arm run; edges alternate rising and falling, rising first."""
    low, high = REARM_RANGE_PS
    steps = int(round((high - low) / REARM_STEP_PS))
    return [low] * (2 * REARM_SETTLE) + [low + 0.5 * REARM_STEP_PS * k for k in range(2 * steps + 1)]


def measure_rearm(table, vdd, sources):
    """Each judged Middle edge's Dhalf on the line copy and whether its detector took it.

    Taken means up and dn both rose within a UI after the pin's data edge, with clk_b on data as in
    lock. A detector that is armed late fires on a later clk_b edge, which falls outside.
    """
    half = vdd / 2
    time = table["time"]
    rows = {"rise": [], "fall": []}
    for k, source in enumerate(sources):
        if k < 2 * REARM_SETTLE:
            continue
        name = "rise" if k % 2 == 0 else "fall"
        pins = DETECTOR_PINS[name]
        middle = first_crossing(time, table["middle_line"], half, pins["line"], source, source + UI_PS / 2,
                                "the line copy's middle")
        line_data = first_crossing(time, table["data_line"], half, pins["line"], middle, middle + 1.5 * UI_PS,
                                   "the line copy's data")
        data = first_crossing(time, table[pins["data"]], half, "rise", middle, middle + 1.5 * UI_PS, pins["data"])
        taken = True
        for output in (pins["up"], pins["dn"]):
            found = crossings(time, table[output], half, "rise")
            taken = taken and bool(np.any((found > data - UI_PS / 4) & (found < data + UI_PS)))
        rows[name].append({"dhalf_ps": line_data - middle, "taken": taken})
    return rows


def rearm_limit(rows, name):
    """Largest Dhalf up to which every Middle edge was taken, and whether any was missed.

    The last edge before the first miss sets it, 0 when the first judged edge was missed, and the top
    of the ramp when none was.
    """
    if not rows:
        raise BlockError(f"no judged Middle edges of the {name} detector in the re-arm run")
    for n, row in enumerate(rows):
        if not row["taken"]:
            return (rows[n - 1]["dhalf_ps"] if n else 0.0), True
    return max(row["dhalf_ps"] for row in rows), False
