#!/usr/bin/env python3
# Generates doc/training_trace.png from the training_trace.csv that flows/logic_bench.py writes:
#   python3 flows/plot_training.py --trace build/scratch/logic/training_trace.csv --out doc/training_trace.png
import argparse
import csv
import sys
from pathlib import Path

STATES = ["off", "powerup", "cal", "train", "burst", "sleep", "wake", "fail"]
SHOWN = ["off", "powerup", "cal", "train", "burst"]


class TraceError(ValueError):
    pass


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such trace")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TraceError(f"{path}: empty trace")
    clocks, states, codes, locks = [], [], [], []
    for number, row in enumerate(rows, start=2):
        try:
            clocks.append(int(row["word_clock"]))
            states.append(STATES.index(row["state"]))
            codes.append(int(row["code"]))
            locks.append(int(row["lock"]))
        except (KeyError, TypeError, ValueError) as error:
            raise TraceError(f"{path}, line {number}: unreadable row {row} ({error})") from error
    return clocks, states, codes, locks


def plot(trace, out, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    clocks, states, codes, locks = trace
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.2), dpi=90,
                                gridspec_kw={"height_ratios": [2, 2, 1]})
    axes[0].step(clocks, states, where="post", color="tab:blue")
    axes[0].set_yticks(range(len(SHOWN)), SHOWN)
    axes[0].set_ylabel("state")
    axes[1].step(clocks, codes, where="post", color="tab:orange")
    axes[1].set_ylabel("offset code")
    axes[1].set_ylim(-34, 33)
    axes[2].step(clocks, locks, where="post", color="tab:green")
    axes[2].set_yticks([0, 1])
    axes[2].set_ylabel("lock")
    axes[2].set_xlabel("word clocks (10 ns) from the start of the case")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="plot a cold training trace of the logic bench")
    parser.add_argument("--trace", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="cold training of the RTL around the model (bench logic, nominal parameters)")
    args = parser.parse_args()
    try:
        plot(read_trace(args.trace), args.out, args.title)
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
