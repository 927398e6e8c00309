import sys

import klayout.lay as lay

# LAYERS SHOWN
# Diffusion, poly, the metals and the wells, each in its own colour; everything else is hidden.
COLOURS = {
    (31, 0): 0xd8d8d8,   # NWell
    (1, 0): 0x30b030,    # Activ
    (5, 0): 0xd04020,    # GatPoly
    (8, 0): 0x3050e0,    # Metal1
    (10, 0): 0xe03080,   # Metal2
    (30, 0): 0x20a0a0,   # Metal3
    (50, 0): 0xa040c0,   # Metal4
    (67, 0): 0xc09000,   # Metal5
    (126, 0): 0x606060,  # TopMetal1
}


def main(gds="build/gds/cbsc_core.gds", png="doc/core_layout.png", width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    item = view.begin_layers()
    while not item.at_end():
        layer = item.current()
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in COLOURS
        if layer.visible:
            layer.fill_color = layer.frame_color = COLOURS[key]
            layer.dither_pattern = 1 if key in ((31, 0), (126, 0)) else 5
        view.set_layer_properties(item, layer)
        item.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(int(width) * box.height() / box.width())
    view.resize(int(width), height)
    view.zoom_box(box)
    view.save_image(png, int(width), height)
    print(f"{png}: {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:])
