#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import bench_params  # noqa: E402
from model.params import Params, ParamsError  # noqa: E402

GENERATOR = "python3 flows/logic_params.py PARAMS --run RUN"


def generate(source, run, out=bench_params.GENERATED):
    """Wraps the params.json of a model bench run at tt, with the run named, as the logic bench's default."""
    params = Params.load(source)
    if params.corner != "tt":
        raise ParamsError(f"{source}: measured at {params.corner}, and the logic bench's default comes from tt")
    if not run.strip():
        raise ParamsError("--run must name the model bench run that wrote the file")
    # one parameter a line, so a regenerated file diffs by parameter
    lines = [f"  {json.dumps(key)}: {json.dumps(value)}" for key, value in params.to_dict().items()]
    text = (f'{{\n "generator": {json.dumps(GENERATOR)},\n "run": {json.dumps(run.strip())},\n "params": {{\n'
            + ",\n".join(lines) + "\n }\n}\n")
    Path(out).write_text(text)
    bench_params.load(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the logic bench's tt parameters from a model bench run")
    parser.add_argument("params", help="params.json written by the model bench at tt")
    parser.add_argument("--run", required=True, help="the run: command, corner, commit or tree, and what it simulated")
    parser.add_argument("--out", default=str(bench_params.GENERATED))
    args = parser.parse_args(argv)
    try:
        generate(args.params, args.run, args.out)
    except (ParamsError, OSError) as error:
        print(f"logic_params: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
