#!/usr/bin/env python3
# Generates doc/pd_layout.png from the GDS that `make layout` builds and doc/logic_layout.png from the
# one that `make flow` builds; run with $PYTHON_EXE, whose klayout module draws them:
#   $PYTHON_EXE flows/plot_layout.py --gds build/layout/pd.gds --out doc/pd_layout.png
#   $PYTHON_EXE flows/plot_layout.py --gds build/flow/results/sky130hd/lane_logic/base/6_final.gds \
#     --out doc/logic_layout.png --pixels 600
import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of a drawn cell")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        print(f"plot_layout: no layout at {args.gds}; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        print(f"plot_layout: {args.gds} holds no top cell", file=sys.stderr)
        return 1
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.out, args.pixels, args.pixels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
