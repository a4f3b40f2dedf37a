"""Render a drawn block's GDS to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = ("areaid", "pr.bound", "npc", "hvtp", "lvtn", "nsdm", "psdm", "text", "label", "pin")


def render(gds_path, png_path, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, True)
    layer_props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(layer_props)
    view.max_hier()

    # implant and marker layers only cover the drawing
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        if any(word in props.source.lower() or word in props.name.lower() for word in HIDDEN):
            props.visible = False
            view.set_layer_properties(node, props)
        node.next()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(200, int(width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render_layout.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
