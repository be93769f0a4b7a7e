"""Layout picture of a drawn block.

    $PYTHON_EXE layout/render_png.py build/layout/dqs_rx.gds doc/dqs_rx_layout.png

Renders the GDS with KLayout's layout view: diffusion, poly, local
interconnect, metals 1 to 4 and their vias, the n-well, in fixed colours.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer (GDS layer, datatype), fill colour, frame colour, dither pattern
LAYERS = [
    ((64, 20), 0xb0b0ff, 0x6060c0, 1, "nwell"),
    ((65, 20), 0x30c030, 0x208020, 0, "diff"),
    ((65, 44), 0x80ff80, 0x208020, 0, "tap"),
    ((66, 20), 0xff3030, 0xc00000, 0, "poly"),
    ((67, 20), 0xb070ff, 0x7040c0, 5, "li1"),
    ((68, 20), 0x3070ff, 0x2050c0, 9, "met1"),
    ((69, 20), 0xff70ff, 0xc040c0, 10, "met2"),
    ((70, 20), 0x40e0e0, 0x20a0a0, 11, "met3"),
    ((71, 20), 0xffc040, 0xc09020, 12, "met4"),
    ((68, 44), 0x000000, 0x000000, 0, "via"),
    ((69, 44), 0x000000, 0x000000, 0, "via2"),
    ((70, 44), 0x000000, 0x000000, 0, "via3"),
]


def main(gds, png, width=1400, height=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(gds, True)
    view.clear_layers()
    for (ld, fill, frame, dither, name) in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{ld[0]}/{ld[1]}@{idx + 1}"
        p.fill_color = fill
        p.frame_color = frame
        p.dither_pattern = dither
        p.name = name
        view.insert_layer(view.end_layers(), p)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"render_png: wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
