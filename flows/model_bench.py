#!/usr/bin/env python3
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import blocks  # noqa: E402
from model.channel import Channel  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.params import PARK_UI, UI_PS, Params, ParamsError  # noqa: E402
from model.port import PortModel  # noqa: E402

DECKS = ROOT / "flows" / "model_decks"
LOGIC = ROOT / "flows" / "logic_bench.py"
EDGE_PS = 30.0
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
FAILURES = [r"(?m)^\s*Error", r"Timestep too small", r"simulation\(s\) aborted", r"(?mi)^\s*fatal",
            r"no such vector", r"(?m)^Warning: .*IC on non-existent node"]


class BenchError(Exception):
    pass


def need_env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set; run this under the sign-off tool")
    return value


def seconds(ps):
    return f"{ps * 1e-12:.6e}"


def pwl(changes, high, initial=0, edge_ps=EDGE_PS):
    """Piecewise-linear source from (time in ps, level 0 or 1) changes, edges centred on the change."""
    points = [f"0 {initial * high:g}"]
    level = initial
    for when, value in changes:
        if value == level:
            continue
        points.append(f"{seconds(when - edge_ps / 2)} {level * high:g}")
        points.append(f"{seconds(when + edge_ps / 2)} {value * high:g}")
        level = value
    return "pwl(" + " ".join(points) + ")"


def run_deck(folder, name, values, output=None, run=None):
    """Fill a deck from DECKS and run it in folder as run.sp (the deck's name unless given)."""
    template = (DECKS / f"{name}.sp").read_text()
    for key, value in values.items():
        template = template.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_]+@", template)
    if left:
        raise BenchError(f"deck {name}: no value for {', '.join(sorted(set(left)))}")
    deck = folder / f"{run or name}.sp"
    log = folder / f"{run or name}.log"
    deck.write_text(template)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if output:
        (folder / output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    for pattern in FAILURES:
        match = re.search(pattern, text)
        if match:
            raise BenchError(f"ngspice reported '{match.group(0).strip()}' in {log}")
    if output and not (folder / output).is_file():
        raise BenchError(f"ngspice wrote no {output} from {deck}, see {log}")
    return text


def sweep_line(folder, base, vdd, controls, park_node, vpark, single=False, pattern=None):
    """The line against vctl; with single, each segment also carries the single-UI pulse of the reach,
    and with a pattern ("1010" or "prbs") the pattern after the isolated edges."""
    segment = blocks.line_segment_ps(pattern)
    bits = blocks.line_pattern(pattern)[0] if pattern else []
    steps, changes = [f"0 {controls[0]}"], []
    for k, vctl in enumerate(controls):
        start = k * segment
        if k:
            steps += [f"{seconds(start)} {controls[k - 1]}", f"{seconds(start + 20)} {vctl}"]
        if single:
            changes += [(start + blocks.LINE_SINGLE_PS, 1), (start + blocks.LINE_SINGLE_PS + UI_PS, 0)]
        changes += [(start + blocks.LINE_RISE_PS, 1), (start + blocks.LINE_FALL_PS, 0)]
        changes += [(start + blocks.LINE_PATTERN_PS + n * UI_PS, bit) for n, bit in enumerate(bits)]
        if bits:
            changes.append((start + blocks.LINE_PATTERN_PS + len(bits) * UI_PS, 0))
    stop = len(controls) * segment
    run_deck(folder, "line", dict(base, VCTL="pwl(" + " ".join(steps) + ")", PATTERN=pwl(changes, vdd),
                                  STOP=seconds(stop), PARK_NODE=park_node, VPARK=f"{vpark:.4f}"), "line.txt",
             run=f"line_{pattern}" if pattern else "line")
    table = blocks.read_table(folder / "line.txt", ["line_in", "out", "data", "middle", "control", "icp"])
    return blocks.measure_line(table, vdd, controls, single, pattern)


def run_detector(folder, base, vdd, run, clock, middle, data, stop):
    """One run of the detector deck; the sources are (time in ps, level) changes."""
    output = f"{run}.txt"
    run_deck(folder, "detector", dict(base, CLOCK=clock, MIDDLE=pwl(middle, vdd, edge_ps=blocks.DETECTOR_EDGE_PS),
                                      DATA=pwl(data, vdd, edge_ps=blocks.DETECTOR_EDGE_PS), STOP=seconds(stop),
                                      OUTPUT=output), output, run)
    return blocks.read_table(folder / output, blocks.DETECTOR_COLUMNS)


def measure_decisions(folder, base, vdd):
    """Each detector's decision point: a coarse grid of Middle offsets, then finer passes inside the bracket."""
    targets = {name: list(blocks.DECISION_GRID_PS) for name in blocks.DETECTOR_PINS}
    leads = {name: {"lead_ps": blocks.DECISION_LEAD_PS, "clock_lead_ps": 0.0} for name in blocks.DETECTOR_PINS}
    rows = {name: [] for name in blocks.DETECTOR_PINS}
    # pulse at the clk_b source, its 50 % point on every whole UI
    clock = f"pulse(0 {vdd:g} {seconds(UI_PS - blocks.DETECTOR_EDGE_PS / 2)} 40p 40p 272.5p 625p)"
    for number, splits in enumerate((None,) + blocks.DECISION_SPLITS):
        if splits:
            targets = {name: blocks.decision_targets(rows[name], name, splits) for name in rows}
        pairs = [(blocks.DECISION_WARM_PS, blocks.DECISION_WARM_PS)] + list(zip(targets["rise"], targets["fall"]))
        cycles = [(name, offset) for pair in pairs for name, offset in zip(("rise", "fall"), pair)]
        edges = blocks.decision_edges(len(cycles))
        sources = [edge + leads[name]["clock_lead_ps"] + offset - leads[name]["lead_ps"]
                   for edge, (name, offset) in zip(edges, cycles)]
        middle = [(when, 1 if name == "rise" else 0) for when, (name, _) in zip(sources, cycles)]
        data = [(when + UI_PS / 2, level) for when, level in middle]
        table = run_detector(folder, base, vdd, f"decide{number + 1}", clock, middle, data,
                             edges[-1] + blocks.DECISION_PAIR_UI * UI_PS)
        found = blocks.measure_decisions(table, vdd, edges, sources, [when for when, _ in data])
        for name in rows:
            rows[name] += found[name][1:]
            leads[name] = blocks.mean_leads(rows[name])
    (folder / "decisions.json").write_text(json.dumps(rows, indent=1) + "\n")
    return {name: dict(blocks.decision(rows[name], name), **blocks.mean_leads(rows[name])) for name in rows}


def measure_rearm(folder, base, vdd, decisions):
    """Largest Dhalf at which each detector still takes every Middle edge, 2 UI apart with clk_b on data."""
    ramp = blocks.rearm_ramp()
    middle, data, clock = [], [], []
    for k, dhalf in enumerate(ramp):
        leads = decisions["rise" if k % 2 == 0 else "fall"]
        when = blocks.DETECTOR_FIRST_PS + k * UI_PS
        level = 1 - k % 2
        data_at = when + dhalf + leads["line_lead_ps"] - leads["line_data_lead_ps"]
        clock_at = data_at + leads["data_lead_ps"] - leads["clock_lead_ps"]
        middle.append((when, level))
        data.append((data_at, level))
        clock += [(clock_at, 1), (clock_at + UI_PS / 2, 0)]
    table = run_detector(folder, base, vdd, "rearm", pwl(clock, vdd, edge_ps=blocks.DETECTOR_EDGE_PS), middle, data,
                         middle[-1][0] + 2 * UI_PS)
    rows = blocks.measure_rearm(table, vdd, [when for when, _ in middle])
    (folder / "rearm.json").write_text(json.dumps(rows, indent=1) + "\n")
    found = {}
    for name in rows:
        found[name], found[f"{name}_missed"] = blocks.rearm_limit(rows[name], name)
    return found


def common(vdd, corner):
    return {"HEADER": need_env("SIGNOFF_HEADER"), "NETLIST": need_env("SIGNOFF_NETLIST"),
            "ROOT": ROOT, "VDD": f"{vdd:g}", "HALF": f"{vdd / 2:.4f}", "CORNER": corner}


def measure_blocks(folder, vdd, corner):
    base = common(vdd, corner)
    found = {}

    # driver, channel and termination
    run_deck(folder, "pad", dict(base, BITS=pwl(blocks.pad_bits(), vdd), STOP=seconds(blocks.PAD_TIMING["stop"]),
                                 FORCE_HIGH=f"{vdd / 2 + 0.1:.4f}", FORCE_LOW=f"{vdd / 2 - 0.1:.4f}"), "pad.txt")
    pad = blocks.measure_pad(blocks.read_table(folder / "pad.txt", ["pad", "open", "sense"]), vdd)
    channel = Channel()
    design = channel.gen.Design()
    dc_resistance = design.dc_resistance_per_mm * design.length_mm
    found.update(blocks.fit_driver(pad, vdd, channel, dc_resistance))
    found["termination_ohm"] = pad["termination_ohm"]
    step = 2.5
    grid = np.arange(pad["pulse_time_ps"][0], pad["pulse_time_ps"][-1], step)
    found["pad_pulse_mv"] = np.interp(grid, pad["pulse_time_ps"], pad["pulse_mv"]).round(4).tolist()
    found["pad_pulse_step_ps"] = step
    found["pad_midpoint_v"] = pad["midpoint_v"]

    # data amplifier
    ramp = 0.26
    run_deck(folder, "amp", dict(base, RAMP_LOW=f"{vdd / 2 - ramp:.4f}", RAMP_HIGH=f"{vdd / 2 + ramp:.4f}",
                                 DATA_LOW=f"{vdd / 2 - 0.45:.4f}", DATA_HIGH=f"{vdd / 2 + 0.45:.4f}"), "amp.txt")
    columns = ["pad", "midpoint", "ref", "zero", "plus", "minus", "data_pad", "dout"]
    found.update(blocks.measure_amp(blocks.read_table(folder / "amp.txt", columns), vdd))
    log = run_deck(folder, "noise", dict(base, INPUT=f"{vdd / 2 + found['amp_offset_mv'] * 1e-3:.5f}"))
    found.update(blocks.measure_noise(log))

    # line against vctl
    # The line's floor follows vpark, so park is found first with vpark on the control itself, as in
    # the master's replica, and the sweep is then repeated with vpark held there. Near park the delay
    # can change by a UI over one coarse step, so park is taken from a fine sweep across that step.
    # The table the loop runs on is the preamble's 1010, on which it locks. A PRBS segment takes 108 ns
    # against the 1010's 26, so the PRBS is timed only where the reach is read: at the longest delay
    # that keeps the pulse and at the top of the sweep.
    controls = blocks.line_controls(vdd)
    coarse = sweep_line(folder, base, vdd, controls, "vctl", vdd / 2)
    low, high = blocks.park_bracket(controls, coarse)
    fine = [round(x, 5) for x in np.linspace(low, high, 9)]
    vpark = blocks.line_park_vctl(blocks.line_table(sweep_line(folder, base, vdd, fine, "vctl", vdd / 2)))
    points = sweep_line(folder, base, vdd, controls, "vpark", vpark, single=True, pattern="1010")
    line = blocks.line_table(blocks.pattern_points(points, "1010"))
    longest = controls[points.index(blocks.kept_point(points))]
    top = controls[points.index(min((p for p in points if p is not None), key=lambda p: p["delay_ps"]))]
    prbs = sweep_line(folder, base, vdd, [longest, top], "vpark", vpark, single=True, pattern="prbs")
    if None in prbs:
        raise BenchError("the PRBS sweep lost its isolated edges at a point that the table sweep timed")
    reaches = {name: blocks.line_reach(points, name) for name in ("isolated", "1010")}
    reaches["prbs"] = blocks.line_reach(prbs, "prbs")
    nearest = min(points, key=lambda p: 1e9 if p is None else abs(p["delay_ps"] - PARK_UI * UI_PS))
    found["line"] = line
    found["line_reaches"] = reaches
    found["line_shortest_ps"], found["line_pulse_kept_ps"] = blocks.worst_reach(reaches)
    found["line_long_end"] = prbs[0]
    found["vpark_v"] = vpark
    found["line_rise_fall_ps"] = nearest["rise_fall_ps"]
    found["line_edge_ps"] = nearest["edge_ps"]

    # pump step and null against vctl, vctl held
    plan = blocks.pump_plan()
    middle, data = blocks.pump_sources(plan)
    control = "pwl(" + " ".join(f"{seconds(when)} {volts:.4f}" for when, volts in blocks.pump_control()) + ")"
    clock = f"pulse(0 {vdd:g} {seconds(UI_PS - blocks.DETECTOR_EDGE_PS / 2)} 40p 40p 272.5p 625p)"
    run_deck(folder, "pump", dict(base, VPARK=f"{vpark:.4f}", VCTL=control, CLOCK=clock,
                                  MIDDLE=pwl(middle, vdd, edge_ps=blocks.DETECTOR_EDGE_PS),
                                  DATA=pwl(data, vdd, edge_ps=blocks.DETECTOR_EDGE_PS),
                                  STOP=seconds(blocks.pump_stop_ps(plan))), "pump.txt")
    columns = ["clock", "data", "datab", "control", "current"]
    pump = blocks.measure_pump_table(blocks.read_table(folder / "pump.txt", columns), vdd, plan)
    for name in ("pump_vctl_v", "pump_offset_ps", "pump_current_ua", "pump_cap_ff"):
        found[name] = pump[name]
    found["pump"] = pump

    # detector decisions and re-arming
    decisions = measure_decisions(folder, base, vdd)
    rearm = measure_rearm(folder, base, vdd, decisions)
    for name in ("rise", "fall"):
        found[f"pd_{name}_decision_ps"] = decisions[name]["decision_ps"]
        found[f"pd_{name}_middle_lag_ps"] = decisions[name]["middle_lag_ps"]
        found[f"pd_{name}_rearm_dhalf_ps"] = rearm[name]

    # sampler
    clock_delay = 100.0
    edges = blocks.sampler_edges(clock_delay)
    changes = [(edge + offset, (k + 1) % 2) for k, (edge, offset) in enumerate(zip(edges, blocks.sampler_changes()))]
    stop = edges[-1] + 2 * UI_PS
    run_deck(folder, "sampler", dict(base, CLK_DELAY=seconds(clock_delay - EDGE_PS / 2), DATA=pwl(changes, vdd),
                                     STOP=seconds(stop)), "sampler.txt")
    found.update(blocks.measure_sampler(blocks.read_table(folder / "sampler.txt", ["clock", "inp", "inn", "q"]),
                                        vdd, edges))
    return found


def build_params(found, corner, vdd, temperature):
    params = Params.nominal()
    line = found["line"]
    values = dict(
        corner=corner, vdd_v=vdd, temperature_c=temperature, pad_swing_v=vdd,
        driver_ohm=found["driver_ohm"], termination_ohm=found["termination_ohm"],
        driver_edge_ps=found["driver_edge_ps"],
        pad_pulse_mv=found["pad_pulse_mv"], pad_pulse_step_ps=found["pad_pulse_step_ps"],
        amp_delay_ps=found["amp_delay_ps"], amp_duty_error_ps=found["amp_duty_error_ps"],
        amp_offset_mv=found["amp_offset_mv"], amp_noise_mv=found["amp_noise_mv"],
        dac_step_mv=found["dac_step_mv"], dac_range_positive_mv=found["dac_range_positive_mv"],
        dac_range_negative_mv=found["dac_range_negative_mv"],
        line_vctl_v=[p["vctl_v"] for p in line], line_delay_ps=[p["delay_ps"] for p in line],
        line_dhalf_ps=[p["dhalf_ps"] for p in line], line_icp_ua=[p["icp_ua"] for p in line],
        line_rise_fall_ps=found["line_rise_fall_ps"], line_edge_ps=found["line_edge_ps"],
        line_pulse_kept_ps=found["line_pulse_kept_ps"], line_shortest_ps=found["line_shortest_ps"],
        vpark_v=found["vpark_v"], pump_cap_ff=found["pump_cap_ff"], pump_scale=1.0,
        pump_vctl_v=found["pump_vctl_v"], pump_current_ua=found["pump_current_ua"],
        pump_offset_ps=found["pump_offset_ps"],
        pd_rise_decision_ps=found["pd_rise_decision_ps"], pd_fall_decision_ps=found["pd_fall_decision_ps"],
        pd_rise_middle_lag_ps=found["pd_rise_middle_lag_ps"], pd_fall_middle_lag_ps=found["pd_fall_middle_lag_ps"],
        pd_rise_rearm_dhalf_ps=found["pd_rise_rearm_dhalf_ps"], pd_fall_rearm_dhalf_ps=found["pd_fall_rearm_dhalf_ps"],
        sampler_aperture_ps=found["sampler_aperture_ps"], sampler_resolve_ps=found["sampler_resolve_ps"],
        sampler_decision_ps=found["sampler_decision_ps"],
    )
    for key, value in values.items():
        setattr(params, key, value)
    params.check("measured parameters")
    return params


def run_logic(folder, params_path, offset_mv):
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing, so cold training around the model cannot run")
    logic_folder = folder / "logic"
    logic_folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(LOGIC), "--params", str(params_path), "--offset-mv", f"{offset_mv:.3f}",
               "--folder", str(logic_folder)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (logic_folder / "logic_bench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the logic bench exited with {result.returncode}, see {logic_folder / 'logic_bench.log'}")
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = match.group(2)
    wanted = {}
    for name in ("offset_code", "offset_cal_failed", "training_word_clocks"):
        if name not in figures:
            raise BenchError(f"the logic bench printed no {name}")
        try:
            wanted[name] = int(float(figures[name]))
        except ValueError:
            raise BenchError(f"the logic bench printed a garbled {name}: {figures[name]!r}") from None
    return wanted


def line_figures(found, params):
    """Each pattern's reach, the 1010's delay and Dhalf at park, and the PRBS's delay and narrowest single-UI
    pulse at the long end, in UI."""
    figures = {}
    for name, (short, long) in found["line_reaches"].items():
        figures[f"line_reach_short_{name}_ui"] = short / UI_PS
        figures[f"line_reach_long_{name}_ui"] = long / UI_PS
    loop = Loop(params)
    figures["line_park_1010_ui"] = loop.line_delay(params.vpark_v)
    figures["line_dhalf_park_1010_ui"] = loop.line_dhalf(params.vpark_v)
    # edges lost at the long end score the narrowest pulse as lost
    long_end = found["line_long_end"]["prbs"]
    figures["line_prbs_pulse_ui"] = long_end["narrowest_ps"] / UI_PS if long_end else 0.0
    return figures


def line_details(found):
    """The line at the long end on each pattern, and the PRBS's delay by the run before each edge."""
    point = found["line_long_end"]
    details = {"vctl_v": point["vctl_v"], "isolated_ui": point["delay_ps"] / UI_PS}
    for name in ("1010", "prbs"):
        details[f"{name}_ui"] = point[name]["delay_ps"] / UI_PS if point[name] else None
    if point["prbs"]:
        details["prbs_runs"] = [{"edge": edge, "run": run, "delay_ui": mean / UI_PS, "edges": count}
                                for (edge, run), (mean, count) in point["prbs"]["groups"].items()]
    return {"long_end": details}


def rearm_figure(params):
    """The worse detector's re-arm limit."""
    return min(params.pd_rise_rearm_dhalf_ps, params.pd_fall_rearm_dhalf_ps)


def model_figures(params, offset_mv, folder):
    port = PortModel(params)
    starts, locks, (worst_arrival, worst) = port.relock()
    details = {"relock": [{"arrival_ui": a, "residual_ui": r.residual_ui, "delay_ui": r.delay_ui,
                           "long_side": r.long_side} for a, r in zip(starts, locks)]}
    short, long = port.loop_gains()
    window = port.loop.lock_window()
    low_margin, high_margin = port.window_margins()
    static_low_margin, static_high_margin = port.static_window_margins()
    reached = port.reached_range()
    end = port.preamble_end(worst_arrival)
    details["park"] = {"park_ui": PARK_UI, "vpark_v": params.vpark_v,
                       "dhalf_ui": port.loop.line_dhalf(params.vpark_v),
                       "window_ui": list(window), "reach_ui": list(port.line_reach()),
                       "table_reach_ui": list(port.loop.reach()),
                       "rising_window_ui": list(port.loop.polarity_window(True)),
                       "falling_window_ui": list(port.loop.polarity_window(False)),
                       "pulse_kept_ui": params.line_pulse_kept_ps / UI_PS}
    details["preamble_end"] = {"arrival_ui": worst_arrival, "errors_ui": end["lock"].errors_ui,
                               "rising": end["lock"].rising, "preamble_updates": end["lock"].updates,
                               "skipped": end["lock"].skipped}
    eye = port.eye_width()
    lanes, details["lanes"] = port.lane_check(offset_mv)
    (folder / "model_details.json").write_text(json.dumps(details, indent=1, default=float) + "\n")
    return {
        "relock_ui": worst.residual_ui,
        "relock_worst_arrival_ui": worst_arrival,
        "data_flight_ps": port.flight_ps,
        "data_amp_delay_ps": params.amp_delay_ps,
        "eye_width_ui": eye["eye_width_ui"],
        "eye_rj_ps": eye["eye_rj_ps"],
        "eye_noise_mv": eye["eye_noise_mv"],
        "eye_dj_pp_ps": eye["eye_dj_pp_ps"],
        "model_eye_height_mv": port.sampler_eye_mv(),
        "model_pad_eye_mv": port.pad_eye_mv(),
        "loop_gain_short": short,
        "loop_gain_long": long,
        "loop_gain_max": port.loop_gain_max(),
        "loop_gain_min": port.loop_gain_min(),
        "line_reach_short_ui": port.line_reach()[0],
        "line_reach_long_ui": port.line_reach()[1],
        **lanes,
        "rise_decision_ps": params.pd_rise_decision_ps,
        "fall_decision_ps": params.pd_fall_decision_ps,
        "rise_middle_lag_ps": params.pd_rise_middle_lag_ps,
        "fall_middle_lag_ps": params.pd_fall_middle_lag_ps,
        "rearm_dhalf_ps": rearm_figure(params),
        "window_low_margin_ui": low_margin,
        "window_high_margin_ui": high_margin,
        "window_static_low_margin_ui": static_low_margin,
        "window_static_high_margin_ui": static_high_margin,
        "lock_range_short_ui": reached[0],
        "lock_range_long_ui": reached[1],
        "model_preamble_end_error_ui": end["worst_ui"],
        "model_preamble_end_rising_ui": end["rising_ui"],
        "model_preamble_end_falling_ui": end["falling_ui"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="block measurements at the corner, the model and the logic around it")
    parser.add_argument("--folder", required=True)
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        corner = need_env("SIGNOFF_CORNER")
        vdd = float(need_env("SIGNOFF_VDD"))
        temperature = float(need_env("SIGNOFF_TEMP"))
        found = measure_blocks(folder, vdd, corner)
        params = build_params(found, corner, vdd, temperature)
        params_path = folder / "params.json"
        params.save(params_path)
        figures = model_figures(params, found["amp_offset_mv"], folder)
        figures.update(line_figures(found, params))
        (folder / "line_patterns.json").write_text(json.dumps(line_details(found), indent=1) + "\n")
        figures["frontend_offset_mv"] = found["amp_offset_mv"]
        figures["pad_pulse_rms_pct"] = found["pad_pulse_rms_pct"]
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
        sys.stdout.flush()
        logic = run_logic(folder, params_path, found["amp_offset_mv"])
        for name, value in logic.items():
            print(f"{name} = {value}")
    except (BenchError, blocks.BlockError, ParamsError, ValueError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
