"""Draw the layouts of the drawn cells side by side on one PNG, with their areas."""

import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

WIDTH = 1600
HEIGHT = 520
GAP_UM = 12.0
CAPTION_LAYER = (63, 0)
CAPTION_UM = 6.0


def place(paths):
    """Return a layout holding every cell of paths in a row, and [(name, width, height)] in um."""
    sheet = kdb.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("sheet")
    caption = sheet.layer(*CAPTION_LAYER)
    x = 0.0
    sizes = []
    for path in paths:
        source = kdb.Layout()
        source.read(str(path))
        cells = list(source.top_cells())
        if len(cells) != 1:
            raise SystemExit(f"sheet: {path} has {len(cells)} top cells, not one")
        box = cells[0].dbbox()
        if box.empty():
            raise SystemExit(f"sheet: {path} is empty")
        target = sheet.create_cell(cells[0].name)
        target.copy_tree(cells[0])
        shift = kdb.DTrans(x - box.left, -box.bottom)
        top.insert(kdb.DCellInstArray(target.cell_index(), shift))
        text = kdb.DText(f"{cells[0].name} {box.width():.1f} x {box.height():.1f} um", x, -2 * CAPTION_UM)
        text.size = CAPTION_UM
        top.shapes(caption).insert(text)
        sizes.append((cells[0].name, box.width(), box.height()))
        x += box.width() + GAP_UM
    return sheet, sizes


def render(paths, png):
    sheet, sizes = place(paths)
    for name, width, height in sizes:
        print(f"sheet: {name} {width:.2f} x {height:.2f} um, {width * height:.0f} um2")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    colours = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(colours):
        raise SystemExit(f"sheet: no layer properties at {colours}")
    gds = Path(png).with_suffix(".sheet.gds")
    sheet.write(str(gds))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(colours)

    # draw the captions in black: the kit colours its text layer white
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if (props.source_layer, props.source_datatype) == CAPTION_LAYER:
            props.frame_color = props.fill_color = 0x000000
            view.set_layer_properties(layers, props)
        layers.next()
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("default-text-size", str(CAPTION_UM))
    view.max_hier()
    view.zoom_box(sheet.top_cell().dbbox().enlarged(0.07 * sheet.top_cell().dbbox().width(), 10.0))
    view.save_image(png, WIDTH, HEIGHT)
    gds.unlink()
    print(f"sheet: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: sheet.py OUT.png CELL.gds [CELL.gds ...]")
    render(sys.argv[2:], sys.argv[1])
