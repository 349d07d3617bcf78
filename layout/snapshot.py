# writes the layout pictures of the datasheet
import os
import sys

import klayout.lay as lay

WIDTH = 800
MAX_BYTES = 100_000


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: snapshot.py CELL.gds CELL.png")
    gds, png = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()

    # implants and markers hide the devices under them
    hidden = {"nsdm", "psdm", "hvtp", "npc", "areaid", "boundary", "prbndry"}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if any(word in node.name.lower() for word in hidden):
            node.visible = False
        layers.next()

    cell = view.cellview(0).cell.dbbox()
    target = cell.enlarged(0.02 * cell.width(), 0.02 * cell.width())
    width = WIDTH
    while True:
        height = max(100, round(width * target.height() / target.width()))
        view.save_image_with_options(png, width, height, 0, 1, 0, target, False)
        if os.path.getsize(png) < MAX_BYTES or width <= 200:
            break
        width = width * 3 // 4
    if os.path.getsize(png) >= MAX_BYTES:
        sys.exit(f"{png}: {os.path.getsize(png)} bytes, over {MAX_BYTES}")


main()
