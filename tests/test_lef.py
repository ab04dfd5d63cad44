# LEF view of the array: its pins and obstructions against the drawn layout and a hand
# calculation, its refusals of bad input, and the OpenROAD read on good and bad LEF files.

import importlib.util
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import bitcell  # noqa: E402
import lef  # noqa: E402
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402

CASES = os.path.join(HERE, "cases")
DEFAULT = os.path.join(ROOT, "sizes", "gc2t_85c.tcl")
SCHEMATIC = os.path.join(ROOT, "cells", "gc2t_85c_array8.spice")
OPENROAD = os.path.join(HERE, "openroad_lef.sh")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    """The array drawn from the committed sizes, and its LEF text."""
    folder = tmp_path_factory.mktemp("array")
    gds = folder / "gc2t_85c_array8.gds"
    with tempfile.TemporaryDirectory() as scratch:
        environment = dict(os.environ, TMPDIR=scratch, PDK="ihp-sg13g2",
                           KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        run = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "array.py"), "-rd", f"sizes={DEFAULT}",
                              "-rd", f"out={gds}"], capture_output=True, text=True, env=environment, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return str(gds), lef.lef(str(gds), SCHEMATIC, "gc2t_85c_array8.gds")


def parse(text):
    """SIZE, and {pin: [(layer, [boxes of one PORT]), ...]} and {layer: [boxes]} of OBS, in nm."""
    pins, obstructions, size = {}, {}, None
    pin = layer = None
    port = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (round(float(words[1]) * 1000), round(float(words[3]) * 1000))
        elif words[0] == "PIN":
            pin = words[1]
            pins[pin] = []
        elif words[0] == "PORT":
            port = []
        elif words[0] == "OBS":
            pin = None
        elif words[0] == "LAYER":
            layer = words[1]
            if port is not None:
                pins[pin].append((layer, port))
        elif words[0] == "RECT":
            box = db.Box(*[round(float(value) * 1000) for value in words[1:5]])
            if port is not None:
                port.append(box)
            else:
                obstructions.setdefault(layer, []).append(box)
        elif words[0] == "END" and port is not None:
            port = None
    return size, pins, obstructions


def region(boxes):
    found = db.Region()
    for box in boxes:
        found.insert(box)
    return found.merged()


def placed(row, column, x, y):
    """A point of the bit cell drawn at the origin, as the array places it, in nm."""
    spec = importlib.util.spec_from_file_location("array_layout", os.path.join(ROOT, "layout", "array.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    geometry = bitcell.Geometry(sizefile.read(DEFAULT), DEFAULT, kit.load())
    return module.placement(geometry, row, column) * db.Point(bitcell.nm(x), bitcell.nm(y)), geometry


# against the drawn array

def test_size_is_the_drawn_box(array):
    gds, text = array
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().bbox()
    size, _, _ = parse(text)
    assert (box.left, box.bottom) == (0, 0)
    assert size == (box.width(), box.height())
    assert size == (10620, 21080)


def test_every_port_is_a_pin_with_its_direction(array):
    _, text = array
    _, pins, _ = parse(text)
    ports = lef.ports(SCHEMATIC, "gc2t_85c_array8")
    assert list(pins) == ports
    assert len(ports) == 33
    blocks = re.findall(r"PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;", text)
    kinds = {name: (direction, use) for name, direction, use in blocks}
    assert kinds["WWL3"] == ("INPUT", "SIGNAL")
    assert kinds["RWL0"] == ("INPUT", "SIGNAL")
    assert kinds["WBL7"] == ("INPUT", "SIGNAL")
    assert kinds["RBL5"] == ("OUTPUT", "SIGNAL")
    assert kinds["VDD"] == ("INOUT", "POWER")


def test_bit_lines_from_the_geometry(array):
    # RBL of column 3 (mirrored in x) is the Metal5 line at x_rbl, WBL of column 0 the Metal4 line at x_wbl,
    # each one piece from the bottom row to the top
    _, text = array
    _, pins, _ = parse(text)
    spot, g = placed(0, 3, 0, 0)
    centre = placed(0, 3, g.x_rbl, 0)[0].x
    half = bitcell.nm(g.rules["Mn_a"] / 2)
    [(layer, boxes)] = pins["RBL3"]
    assert layer == "Metal5" and len(boxes) == 1
    assert (boxes[0].left, boxes[0].right) == (centre - half, centre + half)
    assert boxes[0].height() > 7 * bitcell.nm(g.pitch_y)
    centre = placed(0, 0, g.x_wbl, 0)[0].x
    [(layer, boxes)] = pins["WBL0"]
    assert layer == "Metal4" and (boxes[0].left, boxes[0].right) == (centre - half, centre + half)


def test_write_word_line_ports_are_the_edge_contacts(array):
    # the WWL contacts on the column edges are joined only through the row's gate poly, and the three
    # inside the array are closed in by Metal1, so they are obstructions
    _, text = array
    _, pins, obstructions = parse(text)
    ports = pins["WWL2"]
    assert len(ports) == 2
    assert {layer for layer, _ in ports} == {"Metal1"}
    g = placed(0, 0, 0, 0)[1]
    for column in (0, 7):
        spot, _ = placed(2, column, 0, sum(g.mw_gate) / 2)
        assert any(box.contains(spot) for _, boxes in ports for box in boxes)
    inside, _ = placed(2, 2, 0, sum(g.mw_gate) / 2)
    assert not any(box.contains(inside) for _, boxes in ports for box in boxes)
    assert any(box.contains(inside) for box in obstructions["Metal1"])


def test_supply_pins_are_the_metal5_lines(array):
    _, text = array
    _, pins, _ = parse(text)
    assert len(pins["VDD"]) == 9
    assert {layer for layer, _ in pins["VDD"]} == {"Metal5"}


def test_pins_and_obstructions_cover_the_metal_exactly(array):
    gds, text = array
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    _, pins, obstructions = parse(text)
    for metal in lef.METALS:
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.LAYERS[metal]))).merged()
        pinned = region([box for ports in pins.values() for layer, boxes in ports if layer == metal for box in boxes])
        blocked = region(obstructions.get(metal, []))
        assert (pinned & blocked).is_empty(), metal
        assert ((pinned + blocked) ^ drawn).is_empty(), metal


def test_written_twice_the_same(array):
    gds, text = array
    assert lef.lef(gds, SCHEMATIC, "gc2t_85c_array8.gds") == text


# bad input, on small cells drawn here

def write_gds(path, shapes, labels, name="gc2t_85c_array8", top_cells=1, dbu=0.001):
    """A cell of metal boxes (layer, x0, y0, x1, y1) in um, with pin labels (text, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = dbu
    for index in range(top_cells):
        top = layout.create_cell(name if index == 0 else f"{name}_{index}")
        for layer, x0, y0, x1, y1 in shapes:
            top.shapes(layout.layer(*kit.LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))
        for text, layer, x, y in labels:
            top.shapes(layout.layer(kit.LAYERS[layer][0], kit.PIN)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return str(path)


def schematic(path, ports, cell="gc2t_85c_array8"):
    path.write_text(f"* test cell\n.subckt {cell} {' '.join(ports)}\n.ends\n")
    return str(path)


def test_small_cell_gives_its_pins(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2), ("Metal2", 0, 1, 5, 1.2), ("Metal2", 0, 2, 5, 2.2)],
                    [("WWL0", "Metal1", 1, 0.1), ("VDD", "Metal2", 1, 1.1)])
    text = lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0", "VDD"]), "c.gds")
    _, pins, obstructions = parse(text)
    assert pins["WWL0"] == [("Metal1", [db.Box(0, 0, 5000, 200)])]
    assert pins["VDD"] == [("Metal2", [db.Box(0, 1000, 5000, 1200)])]
    assert obstructions == {"Metal2": [db.Box(0, 2000, 5000, 2200)]}


def test_piece_closed_in_by_its_layer_is_an_obstruction(tmp_path):
    # two Metal1 pads of WWL0 joined through Metal2; the one ringed by other Metal1 is no port
    ring = [("Metal1", 3, 3, 7, 3.3), ("Metal1", 3, 4.7, 7, 5), ("Metal1", 3, 3.3, 3.3, 4.7), ("Metal1", 6.7, 3.3, 7, 4.7)]
    pads = [("Metal1", 0, 1, 1, 1.2), ("Metal1", 4.5, 3.9, 5.5, 4.1), ("Via1", 0.4, 1.01, 0.6, 1.19),
            ("Via1", 4.9, 3.91, 5.1, 4.09), ("Metal2", 0.3, 0.9, 5.6, 1.3), ("Metal2", 4.4, 0.9, 5.6, 4.2)]
    gds = write_gds(tmp_path / "c.gds", ring + pads + [("Metal1", 0, 0, 0.1, 0.1)], [("WWL0", "Metal1", 0.5, 1.1)])
    _, pins, obstructions = parse(lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds"))
    assert pins["WWL0"] == [("Metal1", [db.Box(0, 1000, 1000, 1200)])]
    assert db.Box(4500, 3900, 5500, 4100) in obstructions["Metal1"]


def test_port_labelled_on_two_nets_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2), ("Metal1", 0, 1, 5, 1.2)],
                    [("WWL0", "Metal1", 1, 0.1), ("WWL0", "Metal1", 1, 1.1)])
    with pytest.raises(lef.LefError, match=r"port WWL0 is labelled on two nets, the second at 1000,1100 on Metal1"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


def test_port_that_no_wire_reaches_fails(tmp_path):
    ring = [("Metal1", 3, 3, 7, 3.3), ("Metal1", 3, 4.7, 7, 5), ("Metal1", 3, 3.3, 3.3, 4.7), ("Metal1", 6.7, 3.3, 7, 4.7)]
    gds = write_gds(tmp_path / "c.gds", ring + [("Metal1", 4.5, 3.9, 5.5, 4.1), ("Metal1", 0, 0, 0.1, 0.1)],
                    [("WWL0", "Metal1", 5, 4)])
    with pytest.raises(lef.LefError, match=r"no piece of WWL0 on Metal1 can be reached from the edge of gc2t_85c_array8"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


def test_port_without_label_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1)])
    with pytest.raises(lef.LefError, match=r"c\.gds: no label on metal for RBL0 of .*c\.spice"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0", "RBL0"]), "c.gds")


def test_label_off_the_metal_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 3)])
    with pytest.raises(lef.LefError, match=r"c\.gds: label WWL0 at 1000,3000 is on no Metal1"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


def test_two_ports_on_one_net_fail(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1), ("WWL1", "Metal1", 4, 0.1)])
    with pytest.raises(lef.LefError, match=r"ports WWL0 and WWL1 are drawn on one net"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0", "WWL1"]), "c.gds")


def test_label_of_no_port_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL9", "Metal1", 1, 0.1)])
    with pytest.raises(lef.LefError, match=r"label WWL9 on Metal1 at 1000,100 is no port of gc2t_85c_array8"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


def test_corner_off_the_origin_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 1, 1, 5, 1.2)], [("WWL0", "Metal1", 2, 1.1)])
    with pytest.raises(lef.LefError, match=r"lower-left corner of gc2t_85c_array8 is at 1000,1000 nm"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


def test_two_top_cells_fail(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1)], top_cells=2)
    with pytest.raises(lef.LefError, match=r"expected one top cell, found 2"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


def test_unknown_port_fails_with_its_line(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1)])
    with pytest.raises(lef.LefError, match=r"c\.spice:2: port CLK is none of WWL, RWL, WBL, RBL, VDD"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0", "CLK"]), "c.gds")


def test_schematic_of_another_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1)])
    with pytest.raises(lef.LefError, match=r"c\.spice: no \.subckt gc2t_85c_array8"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"], cell="other"), "c.gds")


def test_missing_files_fail(tmp_path):
    with pytest.raises(lef.LefError, match=r"none\.gds: cannot read the layout"):
        lef.lef(str(tmp_path / "none.gds"), SCHEMATIC, "none.gds")
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1)])
    with pytest.raises(lef.LefError, match=r"none\.spice: cannot read the schematic"):
        lef.lef(gds, str(tmp_path / "none.spice"), "c.gds")


def test_failed_run_keeps_the_last_view(tmp_path):
    out = tmp_path / "view.lef"
    out.write_text("last view\n")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "lef.py"), str(tmp_path / "none.gds"), SCHEMATIC,
                          str(out)], capture_output=True, text=True)
    assert run.returncode == 1
    assert "none.gds: cannot read the layout" in run.stderr
    assert out.read_text() == "last view\n"


# the corridor from a piece to the block's edge

# WWL0's pad in the middle of a 10 um block, walled in except towards the left edge, with a neighbour
# below that corridor; the case is turned and mirrored about the middle for the other corridors and sides
PAD = (4.5, 4.9, 5.5, 5.1)
WALLS = [(4, 4, 6.2, 4.2), (4, 5.8, 6.2, 6), (6, 4.2, 6.2, 5.8), (0, 0, 0.1, 0.1), (9.9, 9.9, 10, 10)]
TURNS = {
    ("left", "below"): db.DTrans(0, False), ("left", "above"): db.DTrans(0, True),
    ("right", "below"): db.DTrans(2, True), ("right", "above"): db.DTrans(2, False),
    ("down", "left"): db.DTrans(1, True), ("down", "right"): db.DTrans(1, False),
    ("up", "left"): db.DTrans(3, False), ("up", "right"): db.DTrans(3, True),
}
# M1_b and Mn_b of the kit, in um
SPACE = {"Metal1": 0.18, "Metal3": 0.21}


def corridor_case(tmp_path, metal, corridor, side, gap):
    """GDS and schematic of the pad open towards one edge, with other metal GAP um beside that corridor,
    and the pad's box in nm."""
    turn = db.DTrans(db.DVector(5, 5)) * TURNS[corridor, side] * db.DTrans(db.DVector(-5, -5))
    neighbour = (1, PAD[1] - gap - 0.3, 3, PAD[1] - gap)
    boxes = [turn * db.DBox(*corners) for corners in [PAD, neighbour] + WALLS]
    gds = write_gds(tmp_path / "c.gds", [(metal, b.left, b.bottom, b.right, b.top) for b in boxes],
                    [("WWL0", metal, 5, 5)])
    return gds, schematic(tmp_path / "c.spice", ["WWL0"]), boxes[0].to_itype(0.001)


CORRIDORS = [("Metal1", corridor, side) for corridor, side in TURNS] + [("Metal3", "left", "below")]


@pytest.mark.parametrize("metal, corridor, side", CORRIDORS)
def test_metal_within_spacing_of_the_corridor_closes_it(tmp_path, metal, corridor, side):
    gds, spice, _ = corridor_case(tmp_path, metal, corridor, side, round(SPACE[metal] - 0.01, 3))
    with pytest.raises(lef.LefError, match=rf"no piece of WWL0 on {metal} can be reached from the edge"):
        lef.lef(gds, spice, "c.gds")


@pytest.mark.parametrize("metal, corridor, side", CORRIDORS)
def test_metal_at_spacing_from_the_corridor_leaves_it_open(tmp_path, metal, corridor, side):
    gds, spice, pad = corridor_case(tmp_path, metal, corridor, side, SPACE[metal])
    _, pins, _ = parse(lef.lef(gds, spice, "c.gds"))
    assert pins["WWL0"] == [(metal, [pad])]


# the block's frame and the schematic's line

@pytest.mark.parametrize("x0, y0, corner", [(1, 0, "1000,0"), (0, 1, "0,1000"), (-1, 0, "-1000,0"), (0, -1, "0,-1000")],
                         ids=["right", "up", "left", "down"])
def test_corner_off_the_origin_in_one_coordinate_fails(tmp_path, x0, y0, corner):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", x0, y0, 5, y0 + 0.2)], [("WWL0", "Metal1", 2, y0 + 0.1)])
    with pytest.raises(lef.LefError, match=rf"c\.gds: the lower-left corner of gc2t_85c_array8 is at {corner} nm"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


@pytest.mark.parametrize("dbu", [0.0005, 0.005])
def test_database_unit_other_than_a_nanometre_fails(tmp_path, dbu):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1)], dbu=dbu)
    with pytest.raises(lef.LefError, match=rf"c\.gds: database unit {dbu} um, expected 0\.001"):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


@pytest.mark.parametrize("subckt, says", [
    ("WWL0 w=1", r"c\.spice:2: \.subckt gc2t_85c_array8 has a parameter w=1 among its ports"),
    ("WWL0 PARAMS: w=1", r"c\.spice:2: \.subckt gc2t_85c_array8 has parameters \(PARAMS:\) among its ports"),
    ("WWL0\n+ params: w=1", r"c\.spice:3: \.subckt gc2t_85c_array8 has parameters \(params:\) among its ports"),
    ("WWL0\n+ RBL0\n+ w=1", r"c\.spice:4: \.subckt gc2t_85c_array8 has a parameter w=1 among its ports"),
    ("WWL0\n+ CLK", r"c\.spice:3: port CLK is none of WWL, RWL, WBL, RBL, VDD"),
], ids=["parameter", "params-keyword", "params-keyword-continued", "parameter-continued", "unknown-port-continued"])
def test_parameter_or_unknown_word_fails_at_its_line(tmp_path, subckt, says):
    gds = write_gds(tmp_path / "c.gds", [("Metal1", 0, 0, 5, 0.2)], [("WWL0", "Metal1", 1, 0.1)])
    (tmp_path / "c.spice").write_text(f"* test cell\n.subckt gc2t_85c_array8 {subckt}\n.ends\n")
    with pytest.raises(lef.LefError, match=says):
        lef.lef(gds, str(tmp_path / "c.spice"), "c.gds")


# shapes other than rectangles

def polygon_gds(path, polygons, labels):
    """A cell of metal polygons (layer, [(x, y), ...]) in um, with pin labels (text, layer, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("gc2t_85c_array8")
    for layer, points in polygons:
        top.shapes(layout.layer(*kit.LAYERS[layer])).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    for text, layer, x, y in labels:
        top.shapes(layout.layer(kit.LAYERS[layer][0], kit.PIN)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return str(path)


def test_l_shaped_pieces_are_written_as_rectangles(tmp_path):
    ell = [(0, 0), (5, 0), (5, 0.2), (0.4, 0.2), (0.4, 2), (0, 2)]
    gds = polygon_gds(tmp_path / "c.gds", [("Metal1", ell), ("Metal2", [(x + 1, y + 1) for x, y in ell])],
                      [("WWL0", "Metal1", 1, 0.1)])
    _, pins, obstructions = parse(lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds"))
    assert pins["WWL0"] == [("Metal1", [db.Box(0, 0, 400, 2000), db.Box(400, 0, 5000, 200)])]
    assert obstructions == {"Metal2": [db.Box(1000, 1000, 1400, 3000), db.Box(1400, 1000, 6000, 1200)]}


@pytest.mark.parametrize("bevelled, says", [
    ("Metal1", r"c\.gds: pin WWL0 on Metal1 has a shape at \(0,200;300,400\) that is not Manhattan"),
    ("Metal2", r"c\.gds: OBS on Metal2 has a shape at \(0,200;300,400\) that is not Manhattan"),
], ids=["pin", "obstruction"])
def test_shape_that_is_not_manhattan_fails(tmp_path, bevelled, says):
    bevel = [(0, 0), (5, 0), (5, 0.2), (0.3, 0.2), (0.1, 0.4), (0, 0.4)]
    bar = [(0, 1), (5, 1), (5, 1.2), (0, 1.2)]
    polygons = [("Metal1", bevel if bevelled == "Metal1" else bar), ("Metal2", bevel if bevelled == "Metal2" else bar)]
    gds = polygon_gds(tmp_path / "c.gds", polygons, [("WWL0", "Metal1", 1, 0.1 if bevelled == "Metal1" else 1.1)])
    with pytest.raises(lef.LefError, match=says):
        lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0"]), "c.gds")


# the order of what is written

ORDERED = """\
  PIN WWL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.5 3.8 6 4 ;
    END
  END WWL0
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 0 1 1 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 4 0 5 0.3 ;
    END
    PORT
      LAYER Metal1 ;
        RECT 0 3 1 3.3 ;
    END
    PORT
      LAYER Metal2 ;
        RECT 0.3 0 0.7 3.3 ;
        RECT 0.7 0 4.7 0.3 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 2 2 3 2.2 ;
    LAYER Metal3 ;
      RECT 2 1 6 1.2 ;
      RECT 1 3 3 3.5 ;
  END
END gc2t_85c_array8
"""


def test_pins_ports_and_rectangles_are_written_in_order(tmp_path):
    # VDD is labelled on Metal1 and Metal2, and its three Metal1 pads are joined by a Metal2 L. KLayout
    # gives merged pieces by their top edges, so the pad at the origin is drawn taller than the one at x 4 um.
    pads = [("Metal1", 0, 3, 1, 3.3), ("Metal1", 4, 0, 5, 0.3), ("Metal1", 0, 0, 1, 1)]
    vias = [("Via1", 0.4, 3.05, 0.6, 3.25), ("Via1", 4.4, 0.05, 4.6, 0.25), ("Via1", 0.4, 0.05, 0.6, 0.25)]
    strap = [("Metal2", 0.3, 0, 0.7, 3.3), ("Metal2", 0.7, 0, 4.7, 0.3)]
    others = [("Metal1", 2, 2, 3, 2.2), ("Metal3", 2, 1, 6, 1.2), ("Metal1", 5.5, 3.8, 6, 4), ("Metal3", 1, 3, 3, 3.5)]
    gds = write_gds(tmp_path / "c.gds", pads + vias + strap + others,
                    [("VDD", "Metal1", 0.5, 3.15), ("VDD", "Metal2", 2, 0.15), ("WWL0", "Metal1", 5.8, 3.9)])
    text = lef.lef(gds, schematic(tmp_path / "c.spice", ["WWL0", "VDD"]), "c.gds")
    assert text.endswith("  SYMMETRY X Y ;\n" + ORDERED + "\nEND LIBRARY\n")


# OpenROAD's read of a LEF

def openroad(tmp_path, lef_file, schematic="lef_case.spice"):
    return subprocess.run(["sh", OPENROAD, lef_file, "lef_case", case(schematic), str(tmp_path / "openroad.log")],
                          capture_output=True, text=True, timeout=600)


def test_openroad_places_a_good_block(tmp_path):
    run = openroad(tmp_path, case("lef_good.lef"))
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout == ("placed lef_case, 6 by 4 um: 2 signal pins, 1 supply pins, 1 obstructions, "
                          "an access point on every signal pin\n")


@pytest.mark.parametrize("name, schematic, says", [
    ("lef_garbled.lef", "lef_case.spice", "lef_garbled.lef at line 22, on token USE."),
    ("lef_core.lef", "lef_case.spice", "lef_case is a CORE, not a BLOCK"),
    ("lef_two_pieces.lef", "lef_case.spice", "DRT-6000"),
    ("lef_outside.lef", "lef_case.spice", "pin WBL0 reaches outside the block"),
    ("lef_no_supply.lef", "lef_case_no_supply.spice", "lef_case has no supply pin"),
    ("lef_no_supply.lef", "lef_case.spice", "lef_case has the pins RBL0 WBL0, but"),
    ("lef_missing_pin.lef", "lef_case.spice", "lef_case has the pins VDD WBL0, but"),
    ("lef_direction.lef", "lef_case.spice", "pin RBL0 is INPUT SIGNAL, expected OUTPUT SIGNAL"),
    ("lef_use.lef", "lef_case.spice", "pin VDD is INOUT GROUND, expected INOUT POWER"),
    ("lef_obs_over_pin.lef", "lef_case.spice", "an obstruction on Metal2 at 500 500 1500 1000 covers pin WBL0"),
    ("lef_obs_outside.lef", "lef_case.spice", "an obstruction on Metal1 at 2000 1000 7000 3000 reaches outside the block"),
])
def test_openroad_refuses_a_bad_block(tmp_path, name, schematic, says):
    run = openroad(tmp_path, case(name), schematic)
    assert run.returncode == 1
    assert says in run.stdout + open(tmp_path / "openroad.log").read()


def test_openroad_refuses_a_missing_lef(tmp_path):
    run = openroad(tmp_path, str(tmp_path / "none.lef"))
    assert run.returncode == 1
    assert "none.lef: no such LEF" in run.stderr


def test_openroad_refuses_a_missing_schematic(tmp_path):
    run = openroad(tmp_path, case("lef_good.lef"), "none.spice")
    assert run.returncode == 1
    assert "none.spice: cannot read the schematic" in run.stdout
