import sys

import klayout.lay as lay

USAGE = "usage: $PYTHON_EXE layout/plot_layout.py GDS PNG [WIDTH]\n"

# sky130 GDS layer/datatype, colour, drawn in this order
LAYERS = [
    ((64, 20), "#c8c8c8", "nwell"),
    ((65, 20), "#3cb371", "diff"),
    ((65, 44), "#2e8b57", "tap"),
    ((66, 20), "#d2342a", "poly"),
    ((67, 20), "#8a2be2", "li1"),
    ((68, 20), "#1e64dc", "met1"),
    ((69, 20), "#e6a01e", "met2"),
    ((70, 20), "#20b2aa", "met3"),
    ((89, 44), "#9acd32", "capm"),
    ((71, 20), "#c71585", "met4"),
]


def main(argv):
    if len(argv) not in (3, 4) or (len(argv) == 4 and not argv[3].isdigit()):
        sys.stderr.write(USAGE)
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(gds, True)
    layout = view.cellview(idx).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        sys.stderr.write(f"{gds}: no top cell with shapes\n")
        return 1
    view.clear_layers()
    for (layer, dtype), colour, name in LAYERS:
        lp = lay.LayerPropertiesNode()
        lp.source = f"{layer}/{dtype}@1"
        lp.name = name
        lp.fill_color = int(colour[1:], 16)
        lp.frame_color = int(colour[1:], 16)
        lp.dither_pattern = 0 if name in ("nwell",) else 2
        lp.transparent = True
        view.insert_layer(view.end_layers(), lp)
    view.max_hier()
    view.zoom_fit()
    bb = top.dbbox()
    height = max(200, int(width * bb.height() / bb.width()))
    view.save_image(png, width, height)
    print(f"{png}: {bb.width():.1f} x {bb.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
