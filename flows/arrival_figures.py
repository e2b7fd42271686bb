#!/usr/bin/env python3
"""Figures of the arrival sweep's lane runs, one row a run, from the bench output that each run keeps."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lanemeasure import MeasureError, read_figures  # noqa: E402

FIGURES = ["arrival_ui", "transistor_wrap_ui", "arrival_past_wrap_ui", "phase_error_ps", "loop_movement_ps",
           "preamble_end_error_ui", "line_delay_ui", "vctl_end_v",
           "bit_errors", "cycle_slips", "relock_worst_arrival_ui"]


def run_log(run):
    """The lane bench's own output in a run folder named CORNER.ARRIVAL."""
    corner = run.name.split(".", 1)[0]
    return run / "spec" / "lane" / corner / "command.log"


def collect(runs):
    rows, failures = [], []
    for run in runs:
        try:
            figures = read_figures(run_log(run), FIGURES)
        except MeasureError as error:
            failures.append(str(error))
            continue
        rows.append([run.name.split(".", 1)[0]] + [f"{figures[name]:g}" for name in FIGURES])
    return rows, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arrival_figures")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("runs", type=Path, nargs="+", help="run folders, each named CORNER.ARRIVAL")
    arguments = parser.parse_args(argv)

    rows, failures = collect(arguments.runs)
    if failures:
        for failure in failures:
            print(f"arrival_figures: {failure}", file=sys.stderr)
        return 1
    table = [["corner"] + FIGURES] + rows
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    lines = ["  ".join(word.ljust(width) for word, width in zip(row, widths)).rstrip() for row in table]
    arguments.out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
