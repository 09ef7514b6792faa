# ==============================================================================
# picture.py  PNG of the drawn core from its GDS
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour (drawn back to front)
LAYERS = [
    ((31, 0), 0xd0d0a0),   # NWell
    ((1, 0), 0x40a040),    # Activ
    ((5, 0), 0xc03030),    # GatPoly
    ((128, 0), 0xe08030),  # PolyRes
    ((8, 0), 0x3050d0),    # Metal1
    ((10, 0), 0xa040c0),   # Metal2
    ((30, 0), 0x30b0b0),   # Metal3
    ((50, 0), 0xc0a020),   # Metal4
    ((67, 0), 0x808080),   # Metal5
    ((36, 0), 0x602060),   # MIM
    ((126, 0), 0x404040),  # TopMetal1
]


def main(source, target, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    for (layer, datatype), colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CORE.gds CORE.png")
    main(sys.argv[1], sys.argv[2])
