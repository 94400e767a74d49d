#!/usr/bin/env python3
"""Writes docs/plots/logic_routed.png: the routed logic (jiroa_ctrl through the stock OpenROAD flow,
flow/run_flow.py) drawn from the flow's 6_final.gds with the platform's layer colours.

    $PYTHON_EXE flow/plot_routed.py [--work DIR] [--out PNG] [--size PIXELS]

KLayout's Python module (klayout.lay, in $PYTHON_EXE) renders the top cell with every level of
hierarchy, only the five routing metals (met1..met5, GDS layers 68..72 datatype 20) and the cells'
boundary shown, no text.
DIR is the flow's run folder (default build/flow); the picture is square, 900 pixels by default.
"""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--work", default=str(ROOT / "build" / "flow"))
    ap.add_argument("--out", default=str(ROOT / "docs" / "plots" / "logic_routed.png"))
    ap.add_argument("--size", type=int, default=900)
    args = ap.parse_args(argv)
    try:
        import klayout.lay as lay
    except ImportError:
        print("plot_routed: the klayout module is missing (run with $PYTHON_EXE)", file=sys.stderr)
        return 1
    gds = Path(args.work) / "results" / "sky130hd" / "jiroa" / "base" / "6_final.gds"
    lyp = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "sky130hd" / "sky130hd.lyp"
    if not gds.is_file():
        print(f"plot_routed: {gds} not written (run flow/run_flow.py)", file=sys.stderr)
        return 1
    if not lyp.is_file():
        print(f"plot_routed: {lyp} missing (is FLOW_HOME set?)", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), str(lyp), True)
    shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (235, 4)}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in shown
        view.set_layer_properties(it, node)
        it.next()
    view.max_hier()
    view.zoom_fit()
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.size, args.size)
    if not out.is_file() or out.stat().st_size == 0:
        print(f"plot_routed: {out} not written", file=sys.stderr)
        return 1
    print(f"plot_routed: wrote {out} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
