"""Picture of the drawn core: $PYTHON_EXE layout/png.py GDS PNG [WIDTH_PX]"""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: png.py GDS PNG [WIDTH_PX]")
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    if not os.path.isfile(gds):
        sys.exit(f"no layout: {gds}")
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px")


if __name__ == "__main__":
    main(sys.argv)
