import os
import sys

import klayout.db as db
import klayout.lay as lay

# Writes doc/sram_column.png, which is generated, so rerun `make layout-png` instead of editing it.

SHOWN = [(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)]
PIECES = 4      # the column is cut into this many lengths, set side by side from the foot
GAP = 1.5       # um between the lengths
PIXELS = (760, 900)


def side_by_side(path, top):
    source = db.Layout()
    source.read(path)
    cell = source.cell(top)
    cell.flatten(True)
    box = cell.dbbox()
    length = box.height() / PIECES
    shown = db.Layout()
    shown.dbu = source.dbu
    out = shown.create_cell(top)
    for layer, datatype in SHOWN:
        region = db.Region(cell.begin_shapes_rec(source.layer(layer, datatype)))
        target = out.shapes(shown.layer(layer, datatype))
        for piece in range(PIECES):
            bottom = box.bottom + piece * length
            window = db.DBox(box.left, bottom, box.right, bottom + length).to_itype(source.dbu)
            move = db.DTrans(piece * (box.width() + GAP) - box.left, -bottom).to_itype(source.dbu)
            target.insert((region & db.Region(window)).transformed(move))
    return shown


def main(gds, png):
    layout = side_by_side(gds, "sram_column")
    scratch = png + ".gds"
    layout.write(scratch)
    view = lay.LayoutView()
    view.load_layout(scratch, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, *PIXELS)
    os.remove(scratch)


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/gds/sram_column.gds", "doc/sram_column.png"]))
