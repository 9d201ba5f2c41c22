"""Layout picture from a GDS file."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# name, GDS layer, datatype, colour, KLayout dither pattern (0 solid, 1 hollow, 2 dotted, 5 and 9 hatched)
LAYERS = [
    ("NWell", 31, 0, 0x6f8fd0, 1),
    ("nBuLay", 32, 0, 0x4060a0, 1),
    ("ThickGateOx", 44, 0, 0x808000, 1),
    ("pSD", 14, 0, 0xd08080, 1),
    ("Activ", 1, 0, 0x20a020, 2),
    ("GatPoly", 5, 0, 0xd02020, 0),
    ("SalBlock", 28, 0, 0xb070b0, 1),
    ("Cont", 6, 0, 0x000000, 0),
    ("Metal1", 8, 0, 0x2040ff, 5),
    ("Via1", 19, 0, 0x202080, 0),
    ("Metal2", 10, 0, 0xd0a000, 9),
    ("Via2", 29, 0, 0x806000, 0),
    ("Metal3", 30, 0, 0xa040c0, 5),
    ("Via3", 49, 0, 0x602080, 0),
    ("Metal4", 50, 0, 0xff7000, 9),
    ("Via4", 66, 0, 0xa04000, 0),
    ("Metal5", 67, 0, 0x00a0a0, 5),
    ("MIM", 36, 0, 0xff40a0, 2),
    ("Vmim", 129, 0, 0x800040, 0),
    ("TopVia1", 125, 0, 0x404040, 0),
    ("TopMetal1", 126, 0, 0x808080, 9),
    ("TopVia2", 133, 0, 0x404040, 0),
    ("TopMetal2", 134, 0, 0xa0a0a0, 5),
]
CAPTION = (1000, 0)
WIDTH_PX = 800


def fail(message):
    print(f"png.py: {message}", file=sys.stderr)
    sys.exit(1)


def add_text(cell, layer, text, dbu, height, x, y):
    """Draw text as polygons with its lower left corner at (x, y), in um."""
    region = db.TextGenerator.default_generator().text(text, dbu, height)
    region.move(db.DVector(x, y).to_itype(dbu))
    cell.shapes(layer).insert(region)


def main():
    if len(sys.argv) != 3:
        fail("usage: png.py CELL.gds OUT.png")
    gds, out = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        fail(f"no such GDS: {gds}")

    # read the layout and find its one top cell
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{gds} has {len(tops)} top cells, expected 1")
    top = tops[0]
    box = top.dbbox()
    if box.empty():
        fail(f"{gds} is empty")
    print(f"png.py: {top.name} is {box.width():.2f} x {box.height():.2f} um")

    # keep only the layers that the layout uses
    used = {(info.layer, info.datatype) for info in
            (layout.get_info(index) for index in layout.layer_indices())
            if not top.bbox_per_layer(layout.layer(info)).empty()}
    shown = [entry for entry in LAYERS if (entry[1], entry[2]) in used]

    # write title, source and legend below the cell
    # Text is drawn as polygons on a spare layer of this copy only, so no font is needed.
    dbu = layout.dbu
    size = box.width() / 40.0
    caption = layout.layer(*CAPTION)
    y = box.bottom - 2.0 * size
    add_text(top, caption, top.name, dbu, 1.5 * size, box.left, y)
    y -= 1.6 * size
    add_text(top, caption, f"Generated from {gds} by layout/png.py", dbu, size, box.left, y)
    y -= 2.0 * size
    x = box.left
    for name, layer, datatype, _colour, _pattern in shown:
        swatch = db.DBox(x, y, x + size, y + size)
        top.shapes(layout.layer(layer, datatype)).insert(swatch.to_itype(dbu))
        add_text(top, caption, name, dbu, 0.8 * size, x + 1.3 * size, y)
        x += 1.3 * size + 0.8 * size * 0.75 * len(name) + size
        if x > box.right - 6.0 * size:
            x = box.left
            y -= 1.5 * size
    frame = db.DBox(box.left, y, box.right, box.top).enlarged(size, size)

    # render with one style a layer
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in shown + [("caption", *CAPTION, 0x000000, 0)]:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(frame)
    # fit the longer side to WIDTH_PX
    scale = WIDTH_PX / max(frame.width(), frame.height())
    width_px = max(100, int(frame.width() * scale))
    height_px = max(100, int(frame.height() * scale))
    view.save_image(out, width_px, height_px)
    print(f"png.py: wrote {out}, {width_px} x {height_px} px, {os.path.getsize(out) // 1024} kB")


if __name__ == "__main__":
    main()
