# Crossing pair layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, with their fill colours
SHOWN = {
    (64, 18): 0xc8c8ff, (64, 20): 0xa0c8ff, (65, 20): 0x40c040, (66, 20): 0xe04040,
    (67, 20): 0x9060c0, (68, 20): 0x4080ff, (69, 20): 0xe0a000, (70, 20): 0x40c0c0,
    (89, 44): 0x808080, (71, 20): 0xc04080,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: picture.py BUILD_GDS_DIR OUT.png")
    folder, out = argv

    # Place both cells side by side in one layout
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("crossing_pair")
    x = 0
    for name in ("ls_up", "ls_dn"):
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            sys.exit(f"picture: {path} is missing; run make layout first")
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(part.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(x - box.left, -box.bottom))))
        x += box.width() + 4000
    path = os.path.join(folder, "crossing_pair.gds")
    layout.write(path)

    # Draw the chosen layers on white
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(path)
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        if key in SHOWN:
            node.fill_color = SHOWN[key]
            node.frame_color = SHOWN[key]
            node.dither_pattern = 5
        view.set_layer_properties(iterator, node)
        iterator.next()
    view.zoom_fit()
    view.save_image(out, 1200, 420)
    print(f"picture: wrote {out}")


if __name__ == "__main__":
    main()
