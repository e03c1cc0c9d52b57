"""Render the core layout to a PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 440


def render(gds, png):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    colours = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(colours):
        raise SystemExit(f"render: no layer properties at {colours}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"render: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py CORE.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
