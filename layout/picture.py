import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("agor_input", "agor_postamp")
GAP_UM = 4.0


def main(output):
    # both drawn cells side by side in one scratch layout, as the picture's only view
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("agor_core_picture")
    x = 0
    for name in CELLS:
        path = os.path.join(ROOT, "build", "gds", name + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"picture: {path} is missing; run make layout first")
        source = db.Layout()
        source.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(GAP_UM / layout.dbu)

    scratch = os.path.join(ROOT, "build", "gds", "agor_core_picture.gds")
    layout.write(scratch)
    view = lay.LayoutView()
    view.load_layout(scratch, True)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.zoom_fit()
    view.save_image(output, 900, 420)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "layout.png"))
