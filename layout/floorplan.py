"""Render the macro floorplan: drawn cells from their GDS, the others as boxes."""

import csv
import os
import sys

import klayout.db as db
import klayout.lay as lay

import plot

WIDTH = 720

# outlines and names on prBoundary
BOUNDARY = (235, 4)
TEXT = (235, 4)


def read_plan(path):
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader(row for row in handle if not row.startswith("#"))]
    if not rows:
        sys.exit(f"no cells in {path}")
    return rows


def main():
    plan, gds_folder, png = sys.argv[1], sys.argv[2], sys.argv[3]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("hortrack_floorplan")
    boundary = layout.layer(*BOUNDARY)
    text = layout.layer(*TEXT)

    for row in read_plan(plan):
        name = row["cell"]
        x, y = float(row["x_um"]), float(row["y_um"])
        width, height = float(row["width_um"]), float(row["height_um"])
        box = db.DBox(x, y, x + width, y + height)
        top.shapes(boundary).insert(box)
        top.shapes(text).insert(db.DText(name.replace("hortrack_", ""), db.DTrans(x + 2.0, y + height - 8.0), 6.0, 0))

        # a drawn cell must exist and fit its place
        if row["state"] == "drawn":
            gds = os.path.join(gds_folder, f"{name}.gds")
            source = db.Layout()
            source.read(gds)
            cell = source.top_cell()
            extent = cell.dbbox()
            if extent.width() > width + 0.01 or extent.height() > height + 0.01:
                sys.exit(f"{name} is {extent.width():.2f} x {extent.height():.2f} um, larger than its place")
            target = layout.create_cell(name)
            target.copy_tree(cell)
            shift = db.DTrans(x - extent.left, y - extent.bottom)
            top.insert(db.DCellInstArray(target.cell_index(), shift))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.load_layer_props(plot.layer_properties())
    view.select_cell(view.cellview(index).layout().cell("hortrack_floorplan").cell_index(), index)
    view.max_hier()
    plot.save(view, top.dbbox().enlarged(3.0, 3.0), png, WIDTH)

if __name__ == "__main__":
    main()
