# 8x8 array of mirrored gain-cell bit cells.
#
# Run as: klayout -zz -r layout/array.py -rd sizes=sizes/NAME.tcl -rd out=build/gds/NAME_array8.gds
#
# Odd columns are mirrored in x and odd rows in y, so that neighbours share the tap
# edge, the WBL and RBL contacts, and merge their n-well, thick oxide and pSD. The array's
# lower-left corner is at the origin, as its LEF view has it.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitcell  # noqa: E402
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402

ROWS = bitcell.ARRAY_ROWS
COLUMNS = bitcell.ARRAY_COLUMNS


def placement(geometry, row, column):
    """Transformation of the bit cell at row and column, in database units."""
    W, H = bitcell.nm(geometry.pitch_x), bitcell.nm(geometry.pitch_y)
    left, bottom, _, _ = bitcell.core_box(geometry)
    mirror_x = column % 2 == 1
    mirror_y = row % 2 == 1
    x = ((column + 1) * W if mirror_x else column * W) - bitcell.nm(left)
    y = ((row + 1) * H if mirror_y else row * H) - bitcell.nm(bottom)
    if mirror_x and mirror_y:
        return pya.Trans(pya.Trans.R180, x, y)
    if mirror_x:
        return pya.Trans(pya.Trans.M90, x, y)
    if mirror_y:
        return pya.Trans(pya.Trans.M0, x, y)
    return pya.Trans(x, y)


def build(sizes_path):
    values = sizefile.read(sizes_path)
    geometry = bitcell.Geometry(values, sizes_path, kit.load())
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    core = bitcell.draw_core(layout, geometry, f"{geometry.cell}_bit_core")
    top = layout.create_cell(f"{geometry.cell}_array8")
    for row in range(ROWS):
        for column in range(COLUMNS):
            top.insert(pya.CellInstArray(core.cell_index(), placement(geometry, row, column)))

    # ports: word lines in column 0, bit lines in row 0, each name with its row or column
    drawer = bitcell.Drawer(layout, top)
    points = bitcell.label_points(geometry)
    dbu = layout.dbu
    for row in range(ROWS):
        for port in ("WWL", "RWL"):
            layer, x, y = points[port]
            spot = placement(geometry, row, 0) * pya.Point(bitcell.nm(x), bitcell.nm(y))
            drawer.label(layer, f"{port}{row}", spot.x * dbu, spot.y * dbu)
    for column in range(COLUMNS):
        for port in ("WBL", "RBL"):
            layer, x, y = points[port]
            spot = placement(geometry, 0, column) * pya.Point(bitcell.nm(x), bitcell.nm(y))
            drawer.label(layer, f"{port}{column}", spot.x * dbu, spot.y * dbu)

    # VDD on the Metal5 line of the left edge, the top metal of the array, for a supply grid above
    _, x, y = points["VDD"]
    spot = placement(geometry, 0, 0) * pya.Point(bitcell.nm(x), bitcell.nm(y))
    drawer.label("Metal5", "VDD", spot.x * dbu, spot.y * dbu)

    # the sizing search takes its area from the geometry, so it must be the drawn one
    drawn = top.dbbox()
    expected = bitcell.array_area(geometry, ROWS, COLUMNS)
    if abs(drawn.area() - expected) > 1e-6:
        raise bitcell.LayoutError(f"{sizes_path}: the array was drawn with {drawn.area():.4f} um2, but its geometry gives {expected:.4f} um2")
    if drawn.left != 0 or drawn.bottom != 0:
        raise bitcell.LayoutError(f"{sizes_path}: the array's lower-left corner was drawn at {drawn.p1}, not at the origin")
    return layout, top, geometry


def main():
    sizes_path = globals().get("sizes")
    out = globals().get("out")
    if not sizes_path or not out:
        raise bitcell.LayoutError("usage: klayout -zz -r layout/array.py -rd sizes=sizes/NAME.tcl -rd out=FILE.gds")
    layout, top, geometry = build(sizes_path)
    bitcell.write_gds(layout, out)
    box = top.dbbox()
    print(f"{top.name}: {box.width():.3f} um by {box.height():.3f} um, {box.area():.2f} um2, "
          f"{box.area() / (ROWS * COLUMNS):.3f} um2 a bit")


if __name__ == "__main__":
    try:
        main()
    except (bitcell.LayoutError, kit.RuleError, sizefile.SizesError) as error:
        print(f"array.py: {error}", file=sys.stderr)
        sys.exit(1)
