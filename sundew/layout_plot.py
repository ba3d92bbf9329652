import os
import sys

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (86, 20), (125, 44)}


def main(out, gds_files):
    # both cells side by side in one view
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("opamp_layout")
    x = 0
    for path in gds_files:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 10000
    merged = "build/gds/opamp_layout.gds"
    layout.write(merged)

    view = lay.LayoutView()
    view.load_layout(merged, True)
    view.load_layer_props(PROPERTIES)
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        node.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(out, 1200, 560)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
