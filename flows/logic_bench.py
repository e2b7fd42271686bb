#!/usr/bin/env python3
import argparse
import json
import os
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
TOP = "tb_lane"
MODULE = "test_lane"

# guard against a hung simulator; a whole run takes about 10 s
TIME_LIMIT_S = 900

# cases of this bench that fail and are kept as listed misses
MISSES = ()

SLIP_REFERENCE = ("framing_slip_reference7", "framing_slip_reference15")
SLIP_SEEDED = "framing_slip_seeded"


class BenchError(Exception):
    pass


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise BenchError("no rtl/*.sv")
    return files + [BENCH / "tb_lane.sv"]


def simulate(folder, testcase, extra_env):
    """Child process: build with Icarus and run the cocotb cases."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ns", "1ps"),
                 build_args=["-g2012"], always=True, log_file=folder / "build.log")
    runner.test(test_module=MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                results_xml=str(folder / "results.xml"), testcase=testcase, extra_env=extra_env,
                log_file=folder / "sim.log", seed=1)


def run(folder, params, testcase=None, offset_mv=None, trace=None):
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.jsonl"
    for stale in (results, folder / "results.xml"):
        stale.unlink(missing_ok=True)
    env = dict(os.environ)
    env["PYTHONPATH"] = os.pathsep.join([str(BENCH), str(ROOT)] + [p for p in [env.get("PYTHONPATH")] if p])
    extra = {"PYTHONPATH": env["PYTHONPATH"], "LOGIC_RESULTS": str(results), "LOGIC_PARAMS": str(params),
             "LOGIC_OFFSET_MV": "" if offset_mv is None else repr(offset_mv), "LOGIC_TRACE": str(trace or "")}
    request = {"folder": str(folder), "testcase": testcase, "extra": extra}
    process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--child", json.dumps(request)],
                               cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               start_new_session=True, text=True)
    try:
        output, _ = process.communicate(timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise BenchError(f"the simulation ran past {TIME_LIMIT_S} s")
    (folder / "bench.log").write_text(output)
    if process.returncode != 0:
        raise BenchError(f"the simulation exited with {process.returncode}; see {folder / 'bench.log'}")
    return collect(folder, results)


def collect(folder, results):
    xml = folder / "results.xml"
    if not xml.is_file():
        raise BenchError(f"no {xml}: the simulation did not finish")
    try:
        tree = ElementTree.parse(xml)
    except ElementTree.ParseError as error:
        raise BenchError(f"{xml} unreadable: {error}") from error
    outcome = {}
    for case in tree.iter("testcase"):
        name = case.get("name", "").split(".")[-1]
        outcome[name] = not any(child.tag in ("failure", "error", "skipped") for child in case)
    if not outcome:
        raise BenchError(f"{xml} lists no case")
    records = {}
    if results.is_file():
        for line in results.read_text().splitlines():
            try:
                entry = json.loads(line)
                records[entry["case"]] = entry
            except (json.JSONDecodeError, KeyError, TypeError) as error:
                raise BenchError(f"{results} garbled: {error}") from error
    cases = []
    for name, passed in outcome.items():
        entry = records.get(name)
        if entry is None:
            # a case that stopped before it could record counts as one failure
            cases.append({"case": name, "failures": 0 if passed else 1, "figures": {}, "recorded": False})
            if passed:
                raise BenchError(f"case {name} passed without recording its checks")
            continue
        failures = entry["failures"] if entry["failures"] or passed else 1
        cases.append({"case": name, "failures": failures, "figures": entry.get("figures", {}), "recorded": True,
                      "failed": entry.get("failed", [])})
    return cases


def figure(cases, case, name):
    for entry in cases:
        if entry["case"] == case and name in entry["figures"]:
            return entry["figures"][name]
    raise BenchError(f"case {case} gave no {name}")


def slip_figures(cases):
    """Errors counted in the burst after a one-bit slip, the fewest of the reference checks, and align's flag."""
    reference = min(int(figure(cases, case, "slip_errors")) for case in SLIP_REFERENCE)
    seeded = int(figure(cases, SLIP_SEEDED, "slip_errors"))
    flagged = min(int(figure(cases, case, "slip_flagged")) for case in SLIP_REFERENCE + (SLIP_SEEDED,))
    return [f"slip_errors_reference = {reference}", f"slip_errors_seeded = {seeded}", f"slip_flagged = {flagged}"]


def whole(folder, params):
    cases = run(folder, params, trace=folder / "training_trace.csv")
    names = [entry["case"] for entry in cases]
    for needed in ("reset_unknowns", "cold_training"):
        if needed not in names:
            raise BenchError(f"case {needed} did not run")
    failures = sum(entry["failures"] for entry in cases)
    for entry in cases:
        if entry["failures"]:
            print(f"logic_bench: {entry['case']} failed: {'; '.join(entry.get('failed', [])) or 'stopped'}",
                  file=sys.stderr)
    lines = [f"failures = {failures}", f"cases = {len(cases)}",
             f"unknown_outputs = {int(figure(cases, 'reset_unknowns', 'unknown_outputs'))}",
             f"training_word_clocks = {int(figure(cases, 'cold_training', 'training_word_clocks'))}"]
    lines += slip_figures(cases)
    missed = [entry["case"] for entry in cases if entry["failures"] and entry["case"] in MISSES]
    if missed:
        lines.append(f"misses = {','.join(missed)}")
    print("\n".join(lines))


def training(folder, params, offset_mv):
    cases = run(folder, params, testcase="cold_training", offset_mv=offset_mv, trace=folder / "training_trace.csv")
    if [entry["case"] for entry in cases] != ["cold_training"]:
        raise BenchError("cold training did not run alone")
    if not (folder / "training_trace.csv").is_file():
        raise BenchError("no training trace was written")
    print(f"offset_code = {int(figure(cases, 'cold_training', 'offset_code'))}")
    print(f"offset_cal_failed = {int(figure(cases, 'cold_training', 'offset_cal_failed'))}")
    print(f"training_word_clocks = {int(figure(cases, 'cold_training', 'training_word_clocks'))}")
    if cases[0]["failures"]:
        raise BenchError(f"cold training failed its checks: {'; '.join(cases[0].get('failed', []))}")


def main():
    parser = argparse.ArgumentParser(description="logic testbench closed around the lane model")
    parser.add_argument("--params", help="model parameter file, a model bench's params.json or a generated one "
                                         "(default tests/logic/params_tt.json)")
    parser.add_argument("--offset-mv", type=float, help="pad-referred offset of the lane: run cold training alone, "
                                                        "with --params and --folder")
    parser.add_argument("--folder", help="working folder")
    parser.add_argument("--child", help=argparse.SUPPRESS)
    args = parser.parse_args()

    if args.child:
        request = json.loads(args.child)
        simulate(Path(request["folder"]), request["testcase"], request["extra"])
        return

    sys.path[:0] = [str(ROOT), str(BENCH)]
    try:
        import bench_params

        if args.offset_mv is not None and not (args.params and args.folder):
            raise BenchError("--offset-mv needs --params and --folder")
        params = Path(args.params or bench_params.GENERATED).resolve()
        # a missing or garbled file stops here rather than in every case
        corner = bench_params.load(params).corner
        named = bench_params.source(params)
        print(f"logic_bench: {corner} parameters from {params}" + (f", run {named['run']}" if named else ""),
              file=sys.stderr)
        if args.offset_mv is not None:
            training(Path(args.folder).resolve(), params, args.offset_mv)
        else:
            place = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "scratch" / "logic"
            whole(Path(place).resolve(), params)
    except (BenchError, ValueError, OSError, ImportError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
