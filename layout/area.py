# Pitch and 8x8 array area of the bit cell over a grid of device sizes, from the generator's
# geometry and without drawing.
#
# Run as: klayout -zz -r layout/area.py -rd sizes=sizes/NAME.tcl -rd grid=FILE
# Each line of FILE is one point, "mw_w_um mw_l_um mr_w_um mr_l_um comb_finger_um"; the other
# sizes come from the sizes file. The first printed line is "bits N", the bits of the array; each
# line after it repeats a point and adds pitch_x_um, pitch_y_um, the drawn SN finger in um and the
# array's area in um2. The finger fills the cell's free height, so where the devices need a taller
# cell it is drawn longer than comb_finger_um.

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitcell  # noqa: E402
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402

NAMES = ("mw_w_um", "mw_l_um", "mr_w_um", "mr_l_um", "comb_finger_um")
NUMBER = r"[0-9]+(\.[0-9]+)?"


def read_grid(path):
    """The points of a grid file, as tuples of the size strings, with their line numbers."""
    rows = sizefile.read_rows(path, " ".join(NAMES), "grid file", "points",
                              lambda words: all(re.fullmatch(NUMBER, word) for word in words))
    return [(number, tuple(words)) for number, words in rows]


def areas(sizes_path, grid_path):
    """Lines of the point, the pitch and the array area, one for each point of the grid."""
    base = sizefile.read(sizes_path)
    rules = kit.load()
    lines = []
    for number, point in read_grid(grid_path):
        values = dict(base, **dict(zip(NAMES, point)))
        geometry = bitcell.Geometry(values, f"{grid_path}:{number}", rules)
        area = bitcell.array_area(geometry, bitcell.ARRAY_ROWS, bitcell.ARRAY_COLUMNS)
        finger = geometry.finger_y1 - geometry.finger_y0
        lines.append(" ".join(point) + f" {geometry.pitch_x:.2f} {geometry.pitch_y:.2f} {finger:.2f} {area:.4f}")
    return lines


def main():
    sizes_path = globals().get("sizes")
    grid_path = globals().get("grid")
    if not sizes_path or not grid_path:
        raise bitcell.LayoutError("usage: klayout -zz -r layout/area.py -rd sizes=sizes/NAME.tcl -rd grid=FILE")
    lines = areas(sizes_path, grid_path)
    print(f"bits {bitcell.ARRAY_ROWS * bitcell.ARRAY_COLUMNS}")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except (bitcell.LayoutError, kit.RuleError, sizefile.SizesError) as error:
        print(f"area.py: {error}", file=sys.stderr)
        sys.exit(1)
