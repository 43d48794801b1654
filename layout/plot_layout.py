# ==============================================================================
# plot_layout.py : writes doc/islet_core_layout.png from the core's GDS
# ==============================================================================

import os
import sys

import klayout.lay as lay

GDS = "build/layout/islet_core.gds"
PNG = "doc/islet_core_layout.png"
WIDTH = 1400
HEIGHT = 1100

# implants and the cell boundary only cover what is drawn under them
HIDDEN = {"pSD", "nSD", "prBoundary"}


def main():
    if not os.path.exists(GDS):
        sys.exit(f"{GDS} is missing; run make layout first")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("PDK_ROOT is not set; the kit's folder comes from the environment")
    lyp = os.path.join(os.environ["PDK_ROOT"],
                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    view.load_layer_props(lyp)
    view.max_hier()

    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.name.split(".")[0] in HIDDEN:
            node.visible = False
        iterator.next()

    view.zoom_fit()
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
