"""Drawn core picture"""

import os
import sys

import klayout.lay as lay

# The committed doc/pumob_core_layout.png is written by this script (make layout-png).
WIDTH = 900
HEIGHT = 1500


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(properties):
        sys.exit(f"the kit's layer properties {properties} are missing")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pumob_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/pumob_core_layout.png"
    if not os.path.exists(gds):
        sys.exit(f"{gds} is missing; build the layout first")
    render(gds, png)
