#!/usr/bin/env python3
"""Draw the routed logic from the flow's GDS into doc/plots/logic_layout.png (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "paltick_logic" / "base" / "6_final.gds"
LAYER_PROPERTIES = FLOW_HOME / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
OUTPUT = ROOT / "doc" / "plots" / "logic_layout.png"

# Metals only, in colours of their own, because the front-end layers hide the routing at this
# scale and the platform's pastel outlines can hardly be told apart.
COLOURS = {19: 0x9e9e9e, 20: 0x1f77b4, 30: 0xd62728, 40: 0x2ca02c, 50: 0xff7f0e, 60: 0x9467bd, 70: 0x8c564b}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--size", type=int, default=640)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"plot_layout: {args.gds} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    layout = view.active_cellview().layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        index = node.layer_index()
        if index >= 0:
            info = layout.get_info(index)
            colour = COLOURS.get(info.layer) if info.datatype == 0 else None
            if colour is None:
                node.visible = False
            else:
                node.fill_color = colour
                node.frame_color = colour
                node.dither_pattern = 0
            view.set_layer_properties(iterator, node)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.out), args.size, args.size, 0, 0, 0, db.DBox(), False)
    print(f"{args.out}: {args.out.stat().st_size // 1024} KB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
