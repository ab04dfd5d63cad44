# LEF abstract of a drawn block, from its GDS and its schematic's ports.
#
# python3 layout/lef.py GDS SCHEMATIC OUT
#
# A pin has the shapes of its net on the metal where the port is labelled, a PORT for each piece
# that is joined to the others only below that metal and that a straight wire on that metal can
# reach from the block's edge. Every other shape of Metal1 to Metal5 goes into OBS. Nets are
# traced through metal, vias, contacts and gate poly, so the WWL contacts of a row, joined only by
# their poly, are one pin, and only the contacts on the array's left and right edges are ports.

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitcell  # noqa: E402
import rules as kit  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
SPACING = {"Metal1": "M1_b", "Metal2": "Mn_b", "Metal3": "Mn_b", "Metal4": "Mn_b", "Metal5": "Mn_b"}
CONDUCTORS = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5"]

# direction and use of each group of ports
PORTS = {
    "WWL": ("INPUT", "SIGNAL"),
    "RWL": ("INPUT", "SIGNAL"),
    "WBL": ("INPUT", "SIGNAL"),
    "RBL": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
}


class LefError(Exception):
    pass


def ports(schematic, cell):
    """Port names of CELL's .subckt line, with its continuations."""
    try:
        with open(schematic) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise LefError(f"{schematic}: cannot read the schematic ({error.strerror})")
    for number, text in enumerate(lines, 1):
        words = text.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        names = [(name, number) for name in words[2:]]
        for line, more in enumerate(lines[number:], number + 1):
            if not more.startswith("+"):
                break
            names += [(name, line) for name in more[1:].split()]
        if not names:
            raise LefError(f"{schematic}:{number}: .subckt {cell} has no ports")
        for name, line in names:
            if name.lower() == "params:":
                raise LefError(f"{schematic}:{line}: .subckt {cell} has parameters ({name}) among its ports")
            if "=" in name:
                raise LefError(f"{schematic}:{line}: .subckt {cell} has a parameter {name} among its ports")
            if group(name) not in PORTS:
                raise LefError(f"{schematic}:{line}: port {name} is none of {', '.join(PORTS)}")
        return [name for name, _ in names]
    raise LefError(f"{schematic}: no .subckt {cell}")


def group(port):
    return re.sub(r"[0-9]+$", "", port)


def labels(layout, top):
    """(name, metal, point) of each pin label on a metal of the top cell."""
    found = []
    for metal in METALS:
        index = layout.find_layer(kit.LAYERS[metal][0], kit.PIN)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, metal, shape.text_pos))
    return found


def trace(layout, top):
    """Nets of the top cell through its conductors, and the layer of each conductor in it."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in CONDUCTORS:
        layers[name] = l2n.make_layer(layout.layer(*kit.LAYERS[name]), name)
        l2n.connect(layers[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def abstract(gds, schematic):
    """The macro of the GDS's top cell: its name, box, pins and obstructions in database units."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LefError(f"{gds}: cannot read the layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{gds}: expected one top cell, found {len(tops)}")
    top = tops[0]
    if layout.dbu != 0.001:
        raise LefError(f"{gds}: database unit {layout.dbu} um, expected 0.001")
    names = ports(schematic, top.name)
    rules = kit.load()
    l2n, layers = trace(layout, top)

    box = top.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{gds}: the lower-left corner of {top.name} is at {box.p1} nm, not at the origin")
    drawn = {}
    for metal in METALS:
        index = layout.find_layer(*kit.LAYERS[metal])
        drawn[metal] = (db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()).merged()

    # pins: the reachable pieces of each labelled net on the labelled metal
    pins = {}
    nets = {}
    ports_of = {}
    for name, metal, point in labels(layout, top):
        if name not in names:
            raise LefError(f"{gds}: label {name} on {metal} at {point} is no port of {top.name} in {schematic}")
        net = l2n.probe_net(layers[metal], point)
        if net is None:
            raise LefError(f"{gds}: label {name} at {point} is on no {metal}")
        key = net.cluster_id
        if key in nets and nets[key] != name:
            raise LefError(f"{gds}: ports {nets[key]} and {name} are drawn on one net")
        if name in ports_of and ports_of[name] != key:
            raise LefError(f"{gds}: port {name} is labelled on two nets, the second at {point} on {metal}")
        nets[key] = name
        ports_of[name] = key
        shapes = l2n.shapes_of_net(net, layers[metal], True).merged()
        spacing = bitcell.nm(rules[SPACING[metal]])
        reached = db.Region()
        for piece in shapes.each():
            if reachable(db.Region(piece), drawn[metal], box, spacing):
                reached.insert(piece)
        if reached.is_empty():
            raise LefError(f"{gds}: no piece of {name} on {metal} can be reached from the edge of {top.name}")
        pins.setdefault(name, {}).setdefault(metal, db.Region()).insert(reached)
    missing = [name for name in names if name not in pins]
    if missing:
        raise LefError(f"{gds}: no label on metal for {', '.join(missing)} of {schematic}")

    obstructions = {}
    for metal in METALS:
        rest = drawn[metal].dup()
        for layers_of_pin in pins.values():
            if metal in layers_of_pin:
                rest -= layers_of_pin[metal]
        obstructions[metal] = rest.merged()
    return top.name, box, names, {name: {metal: region.merged() for metal, region in shapes.items()}
                                  for name, shapes in pins.items()}, obstructions


def reachable(piece, drawn, box, spacing):
    """Whether a straight corridor from PIECE to an edge of BOX, as wide as the piece and the
    layer's spacing on each side, is free of the layer's other metal."""
    b = piece.bbox()
    others = drawn - piece
    corridors = (db.Box(box.left, b.bottom - spacing, b.left, b.top + spacing),
                 db.Box(b.right, b.bottom - spacing, box.right, b.top + spacing),
                 db.Box(b.left - spacing, box.bottom, b.right + spacing, b.bottom),
                 db.Box(b.left - spacing, b.top, b.right + spacing, box.top))
    return any((others & db.Region(corridor)).is_empty() for corridor in corridors)


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def pieces(region):
    """The separate polygons of a region, lowest first, each as a region of its own."""
    found = [db.Region(polygon) for polygon in region.each_merged()]
    return sorted(found, key=lambda piece: (piece.bbox().bottom, piece.bbox().left))


def rectangles(region, where):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise LefError(f"{where} has a shape at {piece.bbox()} that is not Manhattan")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def lef(gds, schematic, shown):
    name, box, names, pins, obstructions = abstract(gds, schematic)
    lines = [f"# Written by python3 layout/lef.py from {shown}; do not edit",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;", "  SYMMETRY X Y ;"]
    for port in names:
        direction, use = PORTS[group(port)]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        for metal in METALS:
            for piece in pieces(pins[port].get(metal, db.Region())):
                lines += ["    PORT", f"      LAYER {metal} ;"]
                lines += [f"        RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;"
                          for b in rectangles(piece, f"{gds}: pin {port} on {metal}")]
                lines.append("    END")
        lines.append(f"  END {port}")
    lines.append("  OBS")
    for metal in METALS:
        boxes = rectangles(obstructions[metal], f"{gds}: OBS on {metal}")
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]
    lines += ["  END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        raise LefError("usage: python3 layout/lef.py GDS SCHEMATIC OUT")
    gds, schematic, out = argv[1:]
    shown = os.path.relpath(gds) if not os.path.isabs(gds) else os.path.basename(gds)
    text = lef(gds, schematic, shown)
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    partial = out + ".part"
    with open(partial, "w") as handle:
        handle.write(text)
    os.replace(partial, out)
    print(out)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except LefError as error:
        print(f"lef.py: {error}", file=sys.stderr)
        sys.exit(1)
