"""Draws a built layout as a PNG for the documents, by default doc/layout.png of the core, with KLayout."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, fill colour, frame colour, dither pattern
LAYERS = [
    ((31, 0), 0xc8e6c9, 0x66bb6a, 0),   # NWell
    ((1, 0), 0x81c784, 0x2e7d32, 0),    # Activ
    ((14, 0), 0xffcc80, 0xef6c00, 5),   # pSD
    ((5, 0), 0xe57373, 0xc62828, 0),    # GatPoly
    ((128, 0), 0xf48fb1, 0xad1457, 0),  # PolyRes
    ((8, 0), 0x64b5f6, 0x1565c0, 5),    # Metal1
    ((10, 0), 0xba68c8, 0x6a1b9a, 5),   # Metal2
    ((30, 0), 0x4db6ac, 0x00695c, 9),   # Metal3
    ((50, 0), 0xfff176, 0xf9a825, 9),   # Metal4
    ((67, 0), 0xa1887f, 0x4e342e, 13),  # Metal5
    ((36, 0), 0x90a4ae, 0x37474f, 3),   # MIM
    ((126, 0), 0xbdbdbd, 0x424242, 13), # TopMetal1
    ((134, 0), 0xffab91, 0xbf360c, 9),  # TopMetal2
]


def main(gds="build/layout/core.gds", png="doc/layout.png", width=900):
    layout = db.Layout()
    layout.read(gds)
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        sys.exit(f"{gds} holds no drawn cell")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3.0")
    # Only the top cell's port labels are drawn; the device cells' own labels would crowd them
    top = layout.top_cell()
    for cell in layout.each_cell():
        if cell.cell_index() != top.cell_index():
            for layer in layout.layer_indexes():
                for shape in [shape for shape in cell.shapes(layer).each() if shape.is_text()]:
                    cell.shapes(layer).erase(shape)
    index = view.show_layout(layout, False)
    view.max_hier()
    for (layer, datatype), fill, frame, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = int(width)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:])
