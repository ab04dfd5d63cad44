# 2T gain-cell bit cell from the kit's SG13_dev PCells.
#
# Run as: klayout -zz -r layout/bitcell.py -rd sizes=sizes/NAME.tcl -rd out=build/gds/NAME_bit.gds
#
# MR (core PMOS) sits at the bottom with its RBL contact on the cell's lower edge, MW
# (thick-oxide PMOS) above it with its WBL contact on the upper edge. Both edge contacts
# are shared with the row mirrored across that edge. The WWL runs in gate poly along
# the row, RWL on a Metal1 strap, WBL on Metal4 and RBL on Metal5. SN is a comb finger
# on Metal2 and Metal3 between VDD lines on the cell's side edges. Metal5 VDD lines on
# the side edges keep neighbouring RBLs apart.

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402

GRID = 5  # nm

# the array: rows and columns, mirrored in pairs
ARRAY_ROWS = 8
ARRAY_COLUMNS = 8


class LayoutError(Exception):
    pass


def nm(value_um):
    """um to database units (1 nm), snapped to the 5 nm grid."""
    return int(round(value_um * 1000 / GRID)) * GRID


def up(value_um):
    """Rounded up to the grid, for sizes that must reach a minimum."""
    return math.ceil(round(value_um * 1000 / GRID, 6)) * GRID / 1000


class Geometry:
    """Every coordinate of the cell, in um, from the sizes file and the kit's rules."""

    def __init__(self, sizes, path, rules):
        self.cell = sizes.get("cell")
        if not self.cell:
            raise LayoutError(f"{path}: cell is missing")
        for name, model in (("mw_model", "sg13_hv_pmos"), ("mr_model", "sg13_lv_pmos")):
            if sizes.get(name) != model:
                raise LayoutError(f"{path}: {name} {sizes.get(name)} is not {model}, the only device this generator draws")
        if sizes.get("sn_cap") != "comb" or sizes.get("comb_layers") != ["Metal2", "Metal3"] \
                or sizes.get("comb_fingers") != "1":
            raise LayoutError(f"{path}: only a comb of one finger on Metal2 and Metal3 is drawn")
        for name, layer in (("wwl_layer", "GatPoly"), ("rwl_layer", "Metal1"),
                            ("wbl_layer", "Metal4"), ("rbl_layer", "Metal5")):
            if sizes.get(name) != layer:
                raise LayoutError(f"{path}: {name} {sizes.get(name)} is not {layer}, the only routing this generator draws")

        self.mw_w = sizefile.number(sizes, "mw_w_um", path, 0.3, 1.0)
        self.mw_l = sizefile.number(sizes, "mw_l_um", path, rules["Gat_a4"], 2.0)
        self.mr_w = sizefile.number(sizes, "mr_w_um", path, 0.3, 1.0)
        self.mr_l = sizefile.number(sizes, "mr_l_um", path, rules["Gat_a2"], 1.0)
        self.comb_finger = sizefile.number(sizes, "comb_finger_um", path, 0.5, 5.0)
        for name in ("pitch_x_um", "pitch_y_um"):
            if name in sizes:
                raise LayoutError(f"{path}: {name} is set, but the generator derives the pitch from the sizes and the kit's rules")
        self.rules = rules
        self.path = path

        # Every position across the row moves one for one with pitch_x, and every position up the
        # cell with pitch_y, so each constraint on the pitch is read off the cell at zero pitch.
        self.pitch_x = self.pitch_y = 0.0
        self.derive()
        self.pitch_x, self.pitch_y = self.pitch()
        self.derive()

    def pitch(self):
        """The smallest pitch, on a 10 nm grid so that the cell's centre lines fall on the 5 nm grid."""
        r = self.rules
        # across the row: the Metal5 VDD line between the RBLs of mirrored cells, Act.b from MW
        # to the n-well tap, and M1.b from the SN Metal1 bar to the tap's Metal1
        width = max(self.x_rbl + r["Mn_a"] + r["Mn_b"],
                    self.x0 + self.mw_w + r["Act_b"] - self.tap[0],
                    self.sn_m1_x1 + r["M1_b"] + self.via1_side)
        # up the cell: TGO.b from MR to the thick oxide below the tap and MW, and the SN finger
        # between the bit-line pads
        height = max(self.mr_y1 + r["TGO_b"] - self.tgo_y0,
                     self.comb_finger - (self.finger_y1 - self.finger_y0))
        return math.ceil(round(width * 100, 6)) / 100, math.ceil(round(height * 100, 6)) / 100

    def derive(self):
        r = self.rules
        cont = r["Cnt_a"]
        cont_end = r["Cnt_c"] + cont / 2  # active end to contact centre
        to_gate = r["Cnt_c"] + cont + r["Cnt_f"]  # active end to gate edge
        W, H = self.pitch_x, self.pitch_y

        # device column: MR gate endcaps facing the mirrored neighbour set its x
        self.x0 = r["Gat_b"] / 2 + r["Gat_c"]
        self.x_col = self.x0 + self.mr_w / 2

        # MR: RBL contact centred on y = 0, gate, RWL contact
        self.mr_y0 = -cont_end
        self.mr_gate = (self.mr_y0 + to_gate, self.mr_y0 + to_gate + self.mr_l)
        self.mr_y1 = self.mr_gate[1] + to_gate
        self.y_rwl = self.mr_y1 - cont_end

        # MW: WBL contact centred on y = H, gate below it, SN contact
        self.mw_y1 = H + cont_end
        self.mw_gate = (self.mw_y1 - to_gate - self.mw_l, self.mw_y1 - to_gate)
        self.mw_y0 = self.mw_gate[0] - to_gate
        self.y_sn = self.mw_y0 + cont_end

        # n-well tap on the right edge beside MW's SN contact, below the WWL poly
        tap_h = 2 * r["Cnt_c"] + cont
        tap_w = max(tap_h, r["Act_d"] / tap_h)
        self.tap = (W - tap_w / 2, self.mw_gate[0] - r["Gat_d"] - tap_h, W + tap_w / 2, self.mw_gate[0] - r["Gat_d"])
        self.tgo_y0 = min(self.tap[1], self.mw_y0) - r["TGO_a"]

        # Metal1 around a contact or Via1: side and end enclosures
        self.cont_end = cont_end
        self.via1_side = r["V1_a"] / 2 + r["V1_c"]
        self.via1_end = r["V1_a"] / 2 + r["V1_c1"]

        # SN poly: MR gate extended right, then up beside the RWL contact to a poly contact
        self.sn_poly_x = (self.x0 + self.mr_w + r["Gat_d"], self.x0 + self.mr_w + r["Gat_d"] + cont + 2 * r["Cnt_d"])
        self.sn_bar = (self.mr_y1 + r["M1_b"], self.mr_y1 + r["M1_b"] + 2 * self.via1_side)
        self.sn_cont_y = (self.sn_bar[0] + self.sn_bar[1]) / 2
        self.sn_m1_x1 = sum(self.sn_poly_x) / 2 + cont / 2 + r["M1_c1"]

        # bit-line stacks: WBL straight above the column, RBL to its right
        self.x_wbl = self.x_col
        self.x_rbl = self.x_wbl + r["Mn_a"] + r["Mn_b"]
        self.pad_half_h = up(r["Mn_d"] / r["Mn_a"] / 2 + GRID / 1000)

        # comb: VDD lines on the side edges, one SN finger between them
        self.edge_half = r["Mn_a"] / 2
        self.finger = (self.edge_half + r["Mn_e"], W - self.edge_half - r["Mn_e"])
        self.finger_y0 = self.pad_half_h + r["Mn_b"]
        self.finger_y1 = H - self.pad_half_h - r["Mn_b"]


def core_box(g):
    """The bounding box of the core cell as draw_core draws it, from the geometry alone: the
    merged n-well and thick oxide beyond the devices and the tap, and the metal on the edges."""
    r = g.rules
    e = g.edge_half
    left = min(g.x0 - r["NW_c1"], g.x0 - r["TGO_c"], g.x0 - r["pSD_i1"], -e, -(r["Cnt_a"] / 2 + r["Cnt_d"]))
    right = max(nm(g.tap[2]) / 1000 + r["NW_e1"], nm(g.tap[2]) / 1000 + r["TGO_a"], g.pitch_x + e)
    bottom = min(g.mr_y0 - r["NW_c"], g.mr_y0 - r["pSD_c"], -g.pad_half_h)
    top = max(g.mw_y1 + r["NW_c1"], g.mw_y1 + r["TGO_a"], g.mw_y1 + r["pSD_c"], g.pitch_y + g.pad_half_h)
    return left, bottom, right, top


def array_area(g, rows, columns):
    """Bounding-box area of the mirrored array in um2. With an even count of rows and columns,
    mirroring puts the core's left and bottom overhang on all four sides."""
    if rows % 2 or columns % 2:
        raise LayoutError(f"an array of {rows} by {columns} cells is not mirrored onto itself")
    left, bottom, _, _ = core_box(g)
    return (columns * g.pitch_x - 2 * left) * (rows * g.pitch_y - 2 * bottom)


def box(x0, y0, x1, y1):
    return pya.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def square(x, y, size):
    # from the snapped corner, so that a centre between grid points keeps the cut's exact size
    x0, y0, side = nm(x - size / 2), nm(y - size / 2), nm(size)
    return pya.Box(x0, y0, x0 + side, y0 + side)


class Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in kit.LAYERS.items()}

    def add(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)

    def label(self, layer, text, x, y, size=0.16):
        number = kit.LAYERS[layer][0]
        pin = self.layout.layer(number, kit.PIN)
        note = self.layout.layer(number, kit.TEXT)
        self.cell.shapes(pin).insert(square(x, y, size))
        for index in (pin, note):
            self.cell.shapes(index).insert(pya.Text(text, pya.Trans(pya.Point(nm(x), nm(y)))))


def place_device(layout, cell, pcell_name, w, l, x0, y_first, first_offset):
    """Place a PCell turned by 90 degrees: active from x0, first contact centred on y_first."""
    master = layout.create_cell(pcell_name, "SG13_dev", {"w": f"{w:.3f}u", "l": f"{l:.3f}u", "ng": "1"})
    if master is None:
        raise LayoutError(f"the kit's SG13_dev library has no PCell {pcell_name}")
    active = layout.layer(*kit.LAYERS["Activ"])
    local = master.bbox_per_layer(active)
    if local.empty():
        raise LayoutError(f"PCell {pcell_name} drew no Activ for w={w} l={l}")
    # R90 maps (x, y) to (-y, x): the active's length now runs up the cell
    turned = pya.Trans(pya.Trans.R90, 0, 0) * local
    first = turned.bottom + nm(first_offset)
    shift = pya.Trans(nm(x0) - turned.left, nm(y_first) - first)
    cell.insert(pya.CellInstArray(master.cell_index(), shift * pya.Trans(pya.Trans.R90, 0, 0)))


def draw_core(layout, geometry, name):
    """The bit cell without labels, as placed by the array."""
    g = geometry
    r = g.rules
    W, H = g.pitch_x, g.pitch_y
    cell = layout.create_cell(name)
    d = Drawer(layout, cell)

    # devices, flattened so that well, implant and oxide can be redrawn merged
    place_device(layout, cell, "pmos", g.mr_w, g.mr_l, g.x0, 0.0, g.cont_end)
    place_device(layout, cell, "pmosHV", g.mw_w, g.mw_l, g.x0, g.mw_y0 + g.cont_end, g.cont_end)
    cell.flatten(True)
    for layer in ("NWell", "ThickGateOx", "pSD"):
        cell.shapes(d.index[layer]).clear()
    for spec in ((40, 0), (51, 0)):
        # the PCells' substrate and heat markers; Magic reads 40/0 as a substrate cut
        cell.shapes(layout.layer(*spec)).clear()

    xa, xb = g.x0, g.x0 + g.mw_w
    cont = r["Cnt_a"]
    inset = r["Cnt_c"]  # contact column inside the active

    def m1_half_length(half_width):
        # Metal1 pad length for M1.d at a given width, at least the Via1 end enclosure
        return up(max(g.via1_end, r["M1_d"] / (2 * half_width) / 2))

    # n-well tap
    d.add("Activ", box(*g.tap))
    tap_x, tap_y = W, (g.tap[1] + g.tap[3]) / 2
    d.add("Cont", square(tap_x, tap_y, cont))
    tap_half = m1_half_length(g.via1_side)
    d.add("Metal1", box(tap_x - g.via1_side, tap_y - tap_half, tap_x + g.via1_side, tap_y + tap_half))
    d.add("Via1", square(tap_x, tap_y, r["V1_a"]))

    # WWL: gate poly along the row, contacted on the left edge
    wwl_y = sum(g.mw_gate) / 2
    d.add("GatPoly", box(-(cont / 2 + r["Cnt_d"]), g.mw_gate[0], W, g.mw_gate[1]))
    d.add("Cont", square(0, wwl_y, cont))
    jumper_half = g.via1_side
    jumper_len = m1_half_length(jumper_half)
    d.add("Metal1", box(-jumper_half, wwl_y - jumper_len, jumper_half, wwl_y + jumper_len))

    # SN: MR gate poly out to the right and up to its contact
    px0, px1 = g.sn_poly_x
    d.add("GatPoly", box(xb, g.mr_gate[0], px1, g.mr_gate[1]))
    d.add("GatPoly", box(px0, g.mr_gate[0], px1, g.sn_cont_y + cont / 2 + r["Cnt_d"]))
    sn_cx = (px0 + px1) / 2
    d.add("Cont", square(sn_cx, g.sn_cont_y, cont))
    sn_m1_x1 = g.sn_m1_x1
    d.add("Metal1", box(xa + inset, g.sn_bar[0], sn_m1_x1, g.sn_bar[1]))
    d.add("Metal1", box(xa + inset, g.sn_bar[0], xb - inset, g.mw_y0 + 2 * g.cont_end))
    # inside both the Metal1 bar and the Metal2 finger, whose end a wide MR brings close
    sn_via_x = min(sn_m1_x1 - r["V1_c1"], g.finger[1] - r["Mn_c"]) - r["V1_a"] / 2
    d.add("Via1", square(sn_via_x, g.sn_cont_y, r["V1_a"]))

    # RWL strap through MR's upper contact
    d.add("Metal1", box(0, g.y_rwl - cont / 2, W, g.y_rwl + cont / 2))

    # RBL: Metal1 jog from the shared contact to its stack, Metal2 to Metal4 pads, Metal5 line
    xr = g.x_rbl
    d.add("Metal1", box(xa + inset, -g.via1_side, xr + g.via1_end, g.via1_side))
    d.add("Via1", square(xr, 0, r["V1_a"]))
    for layer, via in (("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
        d.add(layer, box(xr - r["Mn_a"] / 2, -g.pad_half_h, xr + r["Mn_a"] / 2, g.pad_half_h))
        d.add(via, square(xr, 0, r["Vn_a"]))
    d.add("Metal5", box(xr - r["Mn_a"] / 2, -g.pad_half_h, xr + r["Mn_a"] / 2, H))

    # WBL: stack on the shared contact, Metal4 line
    xw = g.x_wbl
    wbl_half = m1_half_length(g.via1_side)
    d.add("Metal1", box(xw - g.via1_side, H - wbl_half, xw + g.via1_side, H + wbl_half))
    d.add("Via1", square(xw, H, r["V1_a"]))
    for layer, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
        d.add(layer, box(xw - r["Mn_a"] / 2, H - g.pad_half_h, xw + r["Mn_a"] / 2, H + g.pad_half_h))
        d.add(via, square(xw, H, r["Vn_a"]))
    d.add("Metal4", box(xw - r["Mn_a"] / 2, 0, xw + r["Mn_a"] / 2, H + g.pad_half_h))

    # comb: VDD edge lines on Metal2 and Metal3
    e = g.edge_half
    right_y0 = g.pad_half_h + r["Mn_b"]
    f0, f1 = g.finger
    bar_y1 = H - g.pad_half_h - r["Mn_b"]
    bar_y0 = bar_y1 - r["Mn_a"] - GRID / 1000
    for layer in ("Metal2", "Metal3"):
        d.add(layer, box(-e, 0, e, H))
        d.add(layer, box(W - e, 0, W + e, H))
    d.add("Via2", square(0, H / 2, r["Vn_a"]))
    d.add("Via2", square(W, H / 2, r["Vn_a"]))

    # Metal2: SN finger, and VDD over the WWL beside the WBL pad to shield it
    sn2_y1 = bar_y0 - r["Mn_e"]
    d.add("Metal2", box(f0, g.finger_y0, f1, sn2_y1))
    d.add("Metal2", box(0, bar_y0, W, bar_y1))
    d.add("Metal2", box(xr - r["Mn_a"] / 2, bar_y0, W, H))

    # Metal4: VDD shield between the SN finger and RBL, tied to the right VDD line, and an edge
    # strip down to the RBL pads, so that from Metal2 to Metal5 VDD runs between the RBL stacks
    # of mirrored cells
    shield_x0 = xw + r["Mn_a"] / 2 + r["Mn_e"]
    d.add("Metal4", box(shield_x0, right_y0, W + e, H))
    d.add("Metal4", box(W - e, 0, W + e, right_y0))
    d.add("Via3", square(W, (right_y0 + H) / 2, r["Vn_a"]))

    # Metal5: VDD shields on both side edges, so that no two RBLs face each other. On the left a
    # Metal4 pad joins the shield to the Metal3 VDD line, on the right the Metal4 VDD shield does.
    for x in (0, W):
        d.add("Metal5", box(x - e, 0, x + e, H))
    pad_y = H / 2
    via_shift = g.pad_half_h - r["Vn_c1"] - r["Vn_a"] / 2
    d.add("Metal4", box(-e, pad_y - g.pad_half_h, e, pad_y + g.pad_half_h))
    d.add("Via3", square(0, pad_y - via_shift, r["Vn_a"]))
    d.add("Via4", square(0, pad_y + via_shift, r["Vn_a"]))
    d.add("Via4", square(W, nm((right_y0 + H) / 2 + r["Vn_a"] + r["Vn_b"]) / 1000, r["Vn_a"]))

    # Metal3: SN finger over the full free length
    d.add("Metal3", box(f0, g.finger_y0, f1, g.finger_y1))
    via2_y = (g.finger_y0 + sn2_y1) / 2
    d.add("Via2", square((f0 + f1) / 2, via2_y, r["Vn_a"]))

    # wells and implants, merged over the cell and bloated for the cell drawn alone
    d.add("NWell", box(xa - r["NW_c1"], g.mr_y0 - r["NW_c"], g.tap[2] + r["NW_e1"], g.mw_y1 + r["NW_c1"]))
    d.add("ThickGateOx", box(xa - r["TGO_c"], g.tgo_y0, g.tap[2] + r["TGO_a"], g.mw_y1 + r["TGO_a"]))
    psd = pya.Region(box(xa - r["pSD_i1"], g.mr_y0 - r["pSD_c"], W, g.mw_y1 + r["pSD_c"]))
    # the tap's hole in pSD is shared by two cells in the array, so size it for pSD.l there
    hole_w = g.tap[2] - g.tap[0] + 2 * r["pSD_d1"]
    hole_h = max(g.tap[3] - g.tap[1] + 2 * r["pSD_d1"], r["pSD_l"] / hole_w)
    hole_y1 = g.tap[3] + r["pSD_d1"]
    psd -= pya.Region(box(g.tap[0] - r["pSD_d1"], hole_y1 - up(hole_h), W, hole_y1))
    cell.shapes(d.index["pSD"]).insert(psd)
    return cell


def label_points(geometry):
    """Where each port is labelled in a cell drawn at the origin, unmirrored."""
    g = geometry
    return {
        "WWL": ("Metal1", 0.0, sum(g.mw_gate) / 2),
        "WBL": ("Metal4", g.x_wbl, g.pitch_y / 2),
        "RWL": ("Metal1", g.x0 / 2, g.y_rwl),
        "RBL": ("Metal5", g.x_rbl, g.pitch_y / 2),
        "VDD": ("Metal2", 0.0, g.pitch_y / 2),
    }


def build(sizes_path):
    values = sizefile.read(sizes_path)
    geometry = Geometry(values, sizes_path, kit.load())
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    name = f"{geometry.cell}_bit"
    core = draw_core(layout, geometry, f"{name}_core")
    drawn = core.dbbox()
    expected = core_box(geometry)
    if max(abs(a - b) for a, b in zip((drawn.left, drawn.bottom, drawn.right, drawn.top), expected)) > 1e-6:
        raise LayoutError(f"{sizes_path}: the core cell was drawn as {drawn}, but its geometry gives {expected}")
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(core.cell_index(), pya.Trans()))
    top.flatten(True)
    drawer = Drawer(layout, top)
    for port, (layer, x, y) in label_points(geometry).items():
        drawer.label(layer, port, x, y)
    return layout, top, geometry


def write_gds(layout, out):
    """Written under a partial name and renamed, so that a failed run leaves no GDS behind."""
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    partial = out + ".part.gds"
    layout.write(partial)
    os.replace(partial, out)


def main():
    sizes_path = globals().get("sizes")
    out = globals().get("out")
    if not sizes_path or not out:
        raise LayoutError("usage: klayout -zz -r layout/bitcell.py -rd sizes=sizes/NAME.tcl -rd out=FILE.gds")
    layout, top, geometry = build(sizes_path)
    write_gds(layout, out)
    area = top.dbbox().area()
    print(f"{top.name}: {top.dbbox().width():.3f} um by {top.dbbox().height():.3f} um, {area:.3f} um2")


if __name__ == "__main__":
    try:
        main()
    except (LayoutError, kit.RuleError, sizefile.SizesError) as error:
        print(f"bitcell.py: {error}", file=sys.stderr)
        sys.exit(1)
