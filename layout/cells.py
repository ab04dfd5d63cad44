# Bit cells of the sizing search, several in one KLayout run
#
# Run as: klayout -zz -r layout/cells.py -rd list=FILE
# Each line of FILE is "SIZES OUT", a sizes file and the GDS to write its lone bit cell to.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitcell  # noqa: E402
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402


def main():
    path = globals().get("list")
    if not path:
        raise bitcell.LayoutError("usage: klayout -zz -r layout/cells.py -rd list=FILE")
    for _, (sizes_path, out) in sizefile.read_rows(path, "SIZES OUT", "cell list", "cells"):
        layout, top, _ = bitcell.build(sizes_path)
        bitcell.write_gds(layout, out)
        print(f"{top.name}: {out}")


if __name__ == "__main__":
    try:
        main()
    except (bitcell.LayoutError, kit.RuleError, sizefile.SizesError) as error:
        print(f"cells.py: {error}", file=sys.stderr)
        sys.exit(1)
