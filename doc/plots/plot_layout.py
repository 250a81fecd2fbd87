"""Picture of a drawn cell."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS written by make layout")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    gds, out = Path(args.gds), Path(args.out)
    if not gds.is_file() or gds.stat().st_size == 0:
        print(f"error: {gds} is missing or empty; run make layout", file=sys.stderr)
        return 1
    if not LAYERS.is_file():
        print(f"error: no layer properties at {LAYERS}", file=sys.stderr)
        return 1

    # Draw the top cell with the kit's layer colours
    print(f"plot_layout: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYERS))
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0:
        print(f"error: {gds} has an empty top cell", file=sys.stderr)
        return 1
    height = max(1, int(args.width * box.height() / box.width()))
    view.zoom_box(box)

    # Write to a temporary name first, so a failed run leaves the old picture
    temporary = out.with_suffix(".tmp.png")
    view.save_image(str(temporary), args.width, height)
    if not temporary.is_file() or temporary.stat().st_size == 0:
        print(f"error: no picture written for {gds}", file=sys.stderr)
        return 1
    temporary.replace(out)
    print(f"plot_layout: wrote {out} ({args.width} x {height})", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
