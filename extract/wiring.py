# Wiring capacitance of a sized cell from our klayout.db extractor, and its comparison with Magic's
#
# python3 extract/wiring.py report SIZES BIT_GDS ARRAY_GDS
#     SN, RBL and WBL of the lone cell, SN of the inner array cell xr3c3 with its neighbours
#     named, and RBL and WBL of column 3, as "| NET to | fF |" tables
# python3 extract/wiring.py cells LIST
#     for each line "SIZES GDS REPORT" of LIST, SN and RBL of the lone cell into REPORT
# python3 extract/wiring.py compare MAGIC_REPORT OWN_REPORT
#     the figures held against Magic's extraction, both columns, and a line for each miss; a
#     miss is reported, not an error

import importlib.util
import os
import sys

import klayout.db

HERE = os.path.dirname(os.path.abspath(__file__))
LAYOUT = os.path.join(os.path.dirname(HERE), "layout")
sys.path.insert(0, HERE)
sys.path.insert(0, LAYOUT)
# the layout generators import KLayout's application module, whose geometry klayout.db also has
sys.modules.setdefault("pya", klayout.db)

import bitcell  # noqa: E402
import capacitance  # noqa: E402
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402
from tables import read_table, format_table, TableError  # noqa: E402

INNER = (3, 3)

# figures held against Magic: (table, coupling or total, bound)
HELD = (("sn", "total", 0.15), ("sn", "VDD", 0.15), ("sn", "RBL", 0.15), ("sn", "WBL", 0.15),
        ("xr3c3_sn", "total", 0.15), ("RBL", "total", 0.15))
COUPLING_BOUND = 0.25
COUPLING_FLOOR = 0.05
SUBSTRATE = {"untied_substrate": capacitance.SUBSTRATE}


def load_array():
    spec = importlib.util.spec_from_file_location("array_layout", os.path.join(LAYOUT, "array.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sn_point(geometry):
    """The middle of the SN finger on Metal3, in the cell drawn at the origin."""
    return (sum(geometry.finger) / 2, (geometry.finger_y0 + geometry.finger_y1) / 2)


def sn_points(geometry):
    """NAME=Metal3:X,Y of the lone cell's SN and of every array cell's SN, as Magic names them."""
    x, y = sn_point(geometry)
    placement = load_array().placement
    dbu = 0.001
    array = []
    for row in range(bitcell.ARRAY_ROWS):
        for column in range(bitcell.ARRAY_COLUMNS):
            spot = placement(geometry, row, column) * klayout.db.Point(bitcell.nm(x), bitcell.nm(y))
            array.append(f"xr{row}c{column}_sn=Metal3:{spot.x * dbu:.3f},{spot.y * dbu:.3f}")
    return f"sn=Metal3:{x:.3f},{y:.3f}", array


def report(sizes_path, bit_gds, array_gds):
    values = sizefile.read(sizes_path)
    geometry = bitcell.Geometry(values, sizes_path, kit.load())
    cell = geometry.cell
    lone, array = sn_points(geometry)
    inner = array[INNER[0] * bitcell.ARRAY_COLUMNS + INNER[1]]
    parts = []
    bit = capacitance.couplings(bit_gds, f"{cell}_bit", [lone, "RBL", "WBL"])
    for name in ("sn", "RBL", "WBL"):
        parts.append(format_table(name, bit[name]))
    column = INNER[1]
    inside = capacitance.couplings(array_gds, f"{cell}_array8", [inner, f"RBL{column}", f"WBL{column}"], array)
    for name in (inner.split("=")[0], f"RBL{column}", f"WBL{column}"):
        parts.append(format_table(name, inside[name]))
    return "\n\n".join(parts)


def lone(sizes_path, gds):
    """SN and RBL tables of a lone cell, as the sizing search reads them."""
    geometry = bitcell.Geometry(sizefile.read(sizes_path), sizes_path, kit.load())
    spot, _ = sn_points(geometry)
    found = capacitance.couplings(gds, f"{geometry.cell}_bit", [spot, "RBL"])
    return "\n\n".join(format_table(name, found[name]) for name in ("sn", "RBL"))


def cells(list_path):
    jobs = [words for _, words in sizefile.read_rows(list_path, "SIZES GDS REPORT", "cell list", "cells")]
    for sizes_path, gds, out in jobs:
        partial = out + ".part"
        with open(partial, "w") as handle:
            handle.write(f"<!-- written by extract/wiring.py cells from {os.path.basename(gds)}; do not edit -->\n\n")
            handle.write(lone(sizes_path, gds) + "\n")
        os.replace(partial, out)


def compare(magic_path, own_path):
    """Rows (table, figure, Magic fF, own fF, bound, held) of every figure held against Magic."""
    rows = []
    for table, figure, bound in HELD:
        magic, magic_total = read_table(magic_path, table)
        own, own_total = read_table(own_path, table)
        if figure == "total":
            pair = (magic_total, own_total)
        elif figure not in magic or magic[figure] <= 0:
            raise TableError(f"{magic_path}: the table of {table} has no coupling to {figure}")
        else:
            pair = (magic[figure], own.get(figure, 0.0))
        if pair[0] <= 0:
            raise TableError(f"{magic_path}: the table of {table} has a total of {pair[0]:.4f} fF")
        rows.append((table, figure, *pair, bound))
    for table in sorted({table for table, _, _ in HELD}):
        magic, _ = read_table(magic_path, table)
        own, _ = read_table(own_path, table)
        for other, value in sorted(magic.items(), key=lambda item: -item[1]):
            if value > COUPLING_FLOOR:
                name = SUBSTRATE.get(other, other)
                rows.append((table, name, value, own.get(name, 0.0), COUPLING_BOUND))
    return [row + (abs(row[3] - row[2]) <= row[4] * row[2],) for row in rows]


def format_comparison(rows):
    lines = ["| Net | To | Magic (fF) | klayout.db (fF) | Difference | Bound | Held |",
             "|---|---|---|---|---|---|---|"]
    for table, figure, magic, own, bound, held in rows:
        lines.append(f"| {table} | {figure} | {magic:.4f} | {own:.4f} | {100 * (own - magic) / magic:+.1f}% "
                     f"| {100 * bound:.0f}% | {'yes' if held else 'no'} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) == 5 and argv[1] == "report":
        print(report(*argv[2:]))
    elif len(argv) == 3 and argv[1] == "cells":
        cells(argv[2])
    elif len(argv) == 4 and argv[1] == "compare":
        rows = compare(argv[2], argv[3])
        print(format_comparison(rows))
        for table, figure, magic, own, bound, held in rows:
            if not held:
                print(f"\nmissed: {table} to {figure}, {own:.4f} fF against Magic's {magic:.4f} fF, outside {100 * bound:.0f}%")
    else:
        raise capacitance.CapacitanceError("usage: wiring.py report SIZES BIT_GDS ARRAY_GDS | cells LIST | compare MAGIC_REPORT OWN_REPORT")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (capacitance.CapacitanceError, TableError, bitcell.LayoutError, kit.RuleError, sizefile.SizesError) as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        sys.exit(2)
