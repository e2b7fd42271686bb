#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.params import Params, ParamsError  # noqa: E402
from model.port import PortModel  # noqa: E402


def arrival_value(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"the arrival {text!r} is not a number") from None
    if not math.isfinite(value) or not 0.0 <= value < 1.0:
        raise ValueError(f"the arrival {text} UI lies outside [0, 1)")
    return value


def predict(params, arrival_ui):
    end = PortModel(params).preamble_end(arrival_ui)
    return {
        "model_preamble_end_error_ui": end["worst_ui"],
        "model_preamble_end_rising_ui": end["rising_ui"],
        "model_preamble_end_falling_ui": end["falling_ui"],
        "model_lock_delay_ui": end["lock"].delay_ui,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's preamble-end errors and lock delay at one arrival")
    parser.add_argument("--params", required=True, help="params.json written by flows/model_bench.py")
    parser.add_argument("--arrival", required=True,
                        help="data at the line's input after the clk_b rising edge, UI in [0, 1)")
    args = parser.parse_args(argv)
    try:
        arrival = arrival_value(args.arrival)
        figures = predict(Params.load(args.params), arrival)
    except (ParamsError, ValueError, OSError) as error:
        print(f"model_predict: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
