"""Core layout picture."""

import sys

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top, as GDS layer, datatype, colour
LAYERS = [
    (31, 0, 0x9fc5e8),  # NWell
    (1, 0, 0x6aa84f),  # Activ
    (5, 0, 0xcc0000),  # GatPoly
    (128, 0, 0xe69138),  # PolyRes
    (8, 0, 0x3d85c6),  # Metal1
    (10, 0, 0x8e7cc3),  # Metal2
    (30, 0, 0x45818e),  # Metal3
    (50, 0, 0xbf9000),  # Metal4
    (67, 0, 0x999999),  # Metal5
]


def main(gds, png, width=700):
    print(f"plot: reading {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if layer in (67, 31) else 0
        props.transparent = layer >= 30
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"plot: wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
