#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
GDS = WORK / "results" / "ihp-sg13g2" / "haber_lume_ctrl" / "base" / "6_final.gds"
PRODUCT = ROOT / "doc" / "controller_layout.png"
RTL = ROOT / "rtl" / "haber_lume_ctrl.sv"
MAX_BYTES = 150_000
WIDTHS = (1000, 800, 640, 480)


def fail(message):
    print(f"ctrl_png: {message}", file=sys.stderr)
    sys.exit(1)


def layer_properties():
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    path = flow_home / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if not path.is_file():
        fail(f"no layer properties at {path}")
    return path


# The product image comes only from a run on the project's own RTL.
def check_source(gds, out):
    if out.resolve() != PRODUCT or gds.resolve() != GDS:
        return
    record = WORK / "rtl_source"
    source = record.read_text().strip() if record.is_file() else "an unknown RTL file"
    if Path(source) != RTL.resolve():
        fail(f"the layout in build/flow comes from {source}, not {RTL.relative_to(ROOT)}; "
             "run make flow on it first, or give --out for a trial image")


def render(gds, out, properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    for width in WIDTHS:
        height = max(1, round(width * box.height() / box.width()))
        view.save_image_with_options(str(out), width, height, 0, 1, 0, db.DBox(), False)
        if out.stat().st_size < MAX_BYTES:
            return width, height
    out.unlink()
    fail(f"no width in {WIDTHS} gives an image under {MAX_BYTES} bytes")


def main():
    parser = argparse.ArgumentParser(description="PNG of the placed and routed controller")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--out", type=Path, default=PRODUCT)
    args = parser.parse_args()

    if not args.gds.is_file():
        fail(f"no GDS at {args.gds}; make flow writes it")
    check_source(args.gds, args.out)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    width, height = render(args.gds, args.out, layer_properties())
    print(f"{args.out}: {width} x {height} px, {args.out.stat().st_size} bytes")


if __name__ == "__main__":
    main()
