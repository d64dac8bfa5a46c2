"""Render a drawn block's GDS to a small PNG for the documents."""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, and whether it is filled
LAYERS = [
    ((31, 0), 0x8ec07c, True),    # NWell
    ((1, 0), 0x2e7d32, True),     # Activ
    ((5, 0), 0xd32f2f, True),     # GatPoly
    ((128, 0), 0xff7043, True),   # PolyRes
    ((8, 0), 0x1e88e5, False),    # Metal1
    ((10, 0), 0x8e24aa, False),   # Metal2
    ((30, 0), 0x00897b, False),   # Metal3
    ((50, 0), 0x6d4c41, False),   # Metal4
    ((67, 0), 0x546e7a, False),   # Metal5
    ((36, 0), 0xfbc02d, True),    # MIM
    ((126, 0), 0x37474f, False),  # TopMetal1
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, filled in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if filled else 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} from {gds}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
