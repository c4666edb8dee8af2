"""Generates doc/tia_core_layout.png from build/layout/tia_core.gds (run by hand with $PYTHON_EXE)."""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/layout/tia_core.gds")
    parser.add_argument("--out", default="doc/tia_core_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no layout at {args.gds}; run make build first")
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({os.path.getsize(args.out) // 1024} kB), "
          f"{box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
