#!/usr/bin/env python3
"""Picture of the NOTAR logic's routed layout: the stock flow's 6_final.gds drawn by KLayout's
Python module (in $PYTHON_EXE): the metal layers M1 to M7 in solid colours (M1 grey, M2 blue,
M3 red, M4 green, M5 orange, M6 purple, M7 cyan), the whole top cell, every level of hierarchy,
as a PNG of SIZE pixels a side.

    $PYTHON_EXE flow/plot_layout.py GDS PNG [SIZE]     (default 700; flow/run.py calls it)

Exits non-zero when the GDS is missing, has no top cell, or draws nothing.
"""
import os
import sys


# ASAP7's GDS layers of the metals (M1 = 19, M2 = 20, M3 = 30 ... M7 = 70) and their colours
METALS = {19: 0x9e9e9e, 20: 0x1f77b4, 30: 0xd62728, 40: 0x2ca02c, 50: 0xff7f0e, 60: 0x9467bd, 70: 0x17becf}


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: plot_layout.py GDS PNG [SIZE]")
        return 2
    gds, png = argv[0], argv[1]
    size = int(argv[2]) if len(argv) == 3 else 700
    if not os.path.isfile(gds):
        print("plot_layout: no GDS %s" % gds)
        return 1
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    cv = view.active_cellview()
    if cv is None or not cv.is_valid() or cv.layout().top_cell() is None:
        print("plot_layout: %s has no top cell" % gds)
        return 1
    # The routing layers alone (GDS layers of M1 to M7), each in a colour of its own, solid;
    # the cells' own shapes, vias and the rest are hidden so that the wires show.
    shown = 0
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        colour = METALS.get(lp.source_layer)
        lp.visible = colour is not None
        if colour is not None:
            lp.fill_color = lp.frame_color = colour
            lp.dither_pattern = 0
            lp.transparent = False
            shown += 1
        view.set_layer_properties(it, lp)
        it.next()
    if shown == 0:
        print("plot_layout: %s holds none of the metal layers" % gds)
        return 1
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    top = cv.layout().top_cell()
    box = top.dbbox()
    if box.empty():
        print("plot_layout: the top cell %s is empty" % top.name)
        return 1
    view.save_image(png, size, size)
    if not os.path.isfile(png) or os.path.getsize(png) == 0:
        print("plot_layout: no picture written")
        return 1
    print("plot_layout: %s (%.1f x %.1f um) -> %s, %d bytes" % (top.name, box.width(), box.height(),
                                                                   png, os.path.getsize(png)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
