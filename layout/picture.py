# Writes doc/vga_core_layout.png, the picture of the drawn vga_core, from the built GDS.
import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400
MARGIN_UM = 2.0


def main():
    source, target = sys.argv[1:3]
    view = lay.LayoutView()
    view.load_layout(source)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    height = round(WIDTH_PX * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(target, WIDTH_PX, height)
    print(f"picture: {target}, {WIDTH_PX} x {height} px, {box.width():.0f} x {box.height():.0f} um")


if __name__ == "__main__":
    main()
