"""Writes docs/plots/layout_grs_rx_fe.png, a picture of the drawn front end (build/layout/grs_rx_fe.gds).

Run from the repository root after `make layout`, with the Python that has the klayout module:
    $PYTHON_EXE layout/plot_layout.py [GDS] [PNG]
Only the layers that show the floorplan are drawn (diffusion, poly, poly-resistor marker, li,
metal1..metal4, MIM); implants and pin layers are left out.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/grs_rx_fe.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "docs/plots/layout_grs_rx_fe.png"

# (GDS layer, datatype): name, fill colour, dither pattern index
LAYERS = [
    ((65, 20), "diff", 0x2E8B57, 5),
    ((65, 44), "tap", 0x9ACD32, 5),
    ((66, 20), "poly", 0xD02020, 9),
    ((66, 13), "poly res", 0xFF8C00, 1),
    ((67, 20), "li", 0x9370DB, 13),
    ((68, 20), "met1", 0x1E90FF, 2),
    ((69, 20), "met2", 0xFF69B4, 3),
    ((70, 20), "met3", 0x20B2AA, 4),
    ((71, 20), "met4", 0xDAA520, 6),
    ((89, 44), "capm", 0x8B4513, 7),
]


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing: run `make layout` first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(GDS, False)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (ln, dt), name, colour, dither in LAYERS:
        if layout.find_layer(ln, dt) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{ln}/{dt}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    os.makedirs(os.path.dirname(PNG), exist_ok=True)
    view.save_image(PNG, 1400, 700)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
