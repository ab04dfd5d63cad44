# The klayout.db extractor against a hand calculation, against Magic, and on bad input.

import math
import os
import re
import subprocess
import sys
import tempfile

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "extract"))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import capacitance  # noqa: E402
import tables  # noqa: E402
import wiring  # noqa: E402
import bitcell  # noqa: E402
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402

RULES = os.path.join(os.environ.get("PDK_ROOT", ""), capacitance.RULES)
DEFAULT = os.path.join(ROOT, "sizes", "gc2t_85c.tcl")
MAGIC = os.path.join(ROOT, "doc", "reports", "gc2t_85c_sn.md")

# figures held against Magic that miss, with the reason; none today
MISSES = {}


def kit_value(kind, *words):
    """One number of the nominal variant of the kit's rules, read apart from the extractor."""
    lines = open(RULES).read().splitlines()
    start = next(n for n, text in enumerate(lines) if text.split() == ["variants", "()"])
    pattern = re.compile(r"^\s*" + kind + r"\s+" + r"\s+".join(map(re.escape, words)) + r"\s+(\S+)(\s+(\S+))?\s*$")
    for text in lines[start:]:
        match = pattern.match(text)
        if match:
            return (float(match.group(1)), float(match.group(3))) if match.group(3) else float(match.group(1))
    raise AssertionError(f"{kind} {' '.join(words)} not in {RULES}")


def share(reach, distance):
    return 2 / math.pi * math.atan(distance / reach)


def write_gds(path, shapes):
    """A cell "t" of (layer, x0, y0, x1, y1, label) boxes in um; a label names the box's net."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("t")
    for layer, x0, y0, x1, y1, label in shapes:
        number = capacitance.GDS[layer][0]
        top.shapes(layout.layer(number, 0)).insert(db.DBox(x0, y0, x1, y1))
        if label:
            text = db.DText(label, (x0 + x1) / 2, (y0 + y1) / 2)
            top.shapes(layout.layer(number, capacitance.TEXT)).insert(text)
    layout.write(str(path))
    return str(path)


def draw(script, sizes, out):
    """A cell drawn by a layout generator, in a temporary folder of its own."""
    with tempfile.TemporaryDirectory() as scratch:
        environment = dict(os.environ, TMPDIR=scratch, PDK="ihp-sg13g2",
                           KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
        run = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", script), "-rd", f"sizes={sizes}",
                              "-rd", f"out={out}"], capture_output=True, text=True, env=environment, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return str(out)


def with_comb(tmp_path, length):
    text = re.sub(r"(?m)^set comb_finger_um .*$", f"set comb_finger_um  {length}", open(DEFAULT).read())
    path = tmp_path / f"sizes_{length}.tcl"
    path.write_text(text)
    return str(path)


# hand calculation

def test_plate_of_metal2_over_metal1(tmp_path):
    # Metal2 4 x 4 um centred on Metal1 5 x 5 um: Metal2's edges fringe onto the 0.5 um of Metal1
    # beyond them and keep the rest for the substrate
    gds = write_gds(tmp_path / "plate.gds", [("Metal1", 0, 0, 5, 5, "P1"), ("Metal2", 0.5, 0.5, 4.5, 4.5, "P2")])
    found = capacitance.couplings(gds, "t", ["P1", "P2"])
    overlap = kit_value("defaultoverlap", "allm2", "metal2", "allm1", "metal1")
    fringe = kit_value("defaultsideoverlap", "allm2", "metal2", "allm1", "metal1")
    area2 = kit_value("defaultareacap", "allm2", "metal2")
    perimeter2 = kit_value("defaultperimeter", "allm2", "metal2")
    area1 = kit_value("defaultareacap", "allm1", "metal1")
    perimeter1 = kit_value("defaultperimeter", "allm1", "metal1")
    plates = overlap * 16 + fringe * 16 * share(capacitance.REACH / overlap, 0.5)
    top = perimeter2 * 16 * (1 - share(capacitance.REACH / area2, 0.5))
    bottom = area1 * 25 + perimeter1 * 20
    assert found["P2"]["P1"] == pytest.approx(plates / 1000, rel=0.02)
    assert found["P2"]["substrate"] == pytest.approx(top / 1000, rel=0.02)
    assert found["P1"]["substrate"] == pytest.approx(bottom / 1000, rel=0.02)


def test_parallel_lines_of_metal3(tmp_path):
    # two lines 10 um by 0.2 um, 1 um apart: the facing edges couple laterally, and each line's
    # facing edge keeps for the substrate only the field short of the other line
    gds = write_gds(tmp_path / "lines.gds", [("Metal3", 0, 0, 10, 0.2, "A"), ("Metal3", 0, 1.2, 10, 1.4, "B")])
    found = capacitance.couplings(gds, "t", ["A", "B"])
    sidewall, offset = kit_value("defaultsidewall", "allm3", "metal3")
    area = kit_value("defaultareacap", "allm3", "metal3")
    perimeter = kit_value("defaultperimeter", "allm3", "metal3")
    lateral = sidewall * 10 / (1.0 + offset)
    substrate = area * 2 + perimeter * (20.4 - 10 + 10 * share(capacitance.REACH / area, 1.0))
    assert found["A"]["B"] == pytest.approx(lateral / 1000, rel=0.02)
    assert found["B"]["A"] == pytest.approx(lateral / 1000, rel=0.02)
    assert found["A"]["substrate"] == pytest.approx(substrate / 1000, rel=0.02)


@pytest.mark.parametrize("order", [("B", "C"), ("C", "B")])
def test_nearest_line_hides_the_one_behind_it(tmp_path, order):
    # B is 0.5 um above A and C 0.5 um above B, drawn in both orders
    boxes = {"B": ("Metal3", 0, 0.7, 10, 0.9, "B"), "C": ("Metal3", 0, 1.4, 10, 1.6, "C")}
    gds = write_gds(tmp_path / "three.gds", [("Metal3", 0, 0, 10, 0.2, "A")] + [boxes[name] for name in order])
    found = capacitance.couplings(gds, "t", ["A"])["A"]
    sidewall, offset = kit_value("defaultsidewall", "allm3", "metal3")
    assert found["B"] == pytest.approx(sidewall * 10 / (0.5 + offset) / 1000, rel=0.02)
    assert "C" not in found


def test_metal1_line_fringes_up_onto_a_wider_metal2_plate(tmp_path):
    # Metal1 line 10 x 0.2 um under the middle of a Metal2 plate 4.2 um wide: the plate takes the
    # line's area, and each long edge of the line fringes up onto the 2 um of plate beside it
    gds = write_gds(tmp_path / "under.gds", [("Metal1", 0, 0, 10, 0.2, "L"), ("Metal2", 0, -2, 10, 2.2, "P")])
    found = capacitance.couplings(gds, "t", ["L", "P"])
    overlap = kit_value("defaultoverlap", "allm2", "metal2", "allm1", "metal1")
    upward = kit_value("defaultsideoverlap", "allm1", "metal1", "allm2", "metal2")
    plate = overlap * 2 + upward * 2 * 10 * share(capacitance.REACH / overlap, 2.0)
    assert found["L"]["P"] == pytest.approx(plate / 1000, rel=0.02)
    assert found["P"]["L"] == pytest.approx(plate / 1000, rel=0.02)


def test_metal2_hides_the_metal1_under_it_from_the_fringe(tmp_path):
    # below the lower edge of Metal3 line A, Metal2 B lies from 0.2 to 1.2 um out and Metal1 C
    # from 0.2 to 5 um out, under B
    gds = write_gds(tmp_path / "stack.gds", [("Metal3", 0, 0, 10, 0.2, "A"), ("Metal2", 0, -1.2, 10, -0.2, "B"),
                                             ("Metal1", 0, -5, 10, -0.2, "C")])
    found = capacitance.couplings(gds, "t", ["A"])["A"]

    def fringe(side, overlap, near, far):
        reach = capacitance.REACH / overlap
        return side * 10 * (share(reach, far) - share(reach, near)) / 1000

    over2 = kit_value("defaultoverlap", "allm3", "metal3", "allm2", "metal2")
    over1 = kit_value("defaultoverlap", "allm3", "metal3", "allm1", "metal1")
    down2 = kit_value("defaultsideoverlap", "allm3", "metal3", "allm2", "metal2")
    down1 = kit_value("defaultsideoverlap", "allm3", "metal3", "allm1", "metal1")
    up2 = kit_value("defaultsideoverlap", "allm2", "metal2", "allm3", "metal3")
    up1 = kit_value("defaultsideoverlap", "allm1", "metal1", "allm3", "metal3")

    # A's edge reaches C only beyond B, and the upper edges of B and C fringe up onto A
    to_b = fringe(down2, over2, 0.2, 1.2) + fringe(up2, over2, 0.2, 0.4)
    to_c = fringe(down1, over1, 1.2, 5.0) + fringe(up1, over1, 0.2, 0.4)
    assert found["C"] == pytest.approx(to_c, rel=0.02)
    assert found["B"] == pytest.approx(to_b, rel=0.02)


def test_line_near_the_edge_of_the_halo_still_couples(tmp_path):
    # two Metal3 lines 10 x 0.2 um, 7.5 um apart
    halo = next(float(text.split()[1]) for text in open(RULES) if text.split()[:1] == ["sidehalo"])
    assert 7.5 < halo
    gds = write_gds(tmp_path / "far.gds", [("Metal3", 0, 0, 10, 0.2, "A"), ("Metal3", 0, 7.7, 10, 7.9, "B")])
    found = capacitance.couplings(gds, "t", ["A"])["A"]
    sidewall, offset = kit_value("defaultsidewall", "allm3", "metal3")
    assert found.get("B", 0.0) == pytest.approx(sidewall * 10 / (7.5 + offset) / 1000, rel=0.02)


def test_tap_ties_the_well_to_its_net(tmp_path):
    # n-well 10 x 10 um with an n+ tap wired to VDD in one corner, and a Metal1 plate 5 x 5 um over
    # the well away from the tap, whose edges fringe onto 1 um of well on two sides and 4 um on two
    gds = write_gds(tmp_path / "well.gds", [("NWell", 0, 0, 10, 10, None), ("Activ", 1, 1, 2, 2, None),
                                            ("Cont", 1.42, 1.42, 1.58, 1.58, None), ("Metal1", 1, 1, 2, 2, "VDD"),
                                            ("Metal1", 4, 4, 9, 9, "P")])
    found = capacitance.couplings(gds, "t", ["P"])["P"]
    overlap = kit_value("defaultoverlap", "allm1", "metal1", "nwell", "well")
    fringe = kit_value("defaultsideoverlap", "allm1", "metal1", "nwell", "well")
    reach = capacitance.REACH / overlap
    well = overlap * 25 + fringe * 5 * (2 * share(reach, 1.0) + 2 * share(reach, 4.0))
    assert sorted(found) == ["VDD", "substrate"]
    assert found["VDD"] == pytest.approx(well / 1000, rel=0.02)


@pytest.mark.parametrize("values, first", [({"X": 0.2, "Y": 0.1}, "X"), ({"X": 0.1, "Y": 0.2}, "Y")])
def test_table_lists_largest_first(values, first):
    lines = tables.format_table("A", values).splitlines()
    assert lines[2].startswith(f"| {first} |")
    assert lines[-1] == "| total | 0.3000 |"


# the committed cell against Magic

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drawn")
    bit = draw("bitcell.py", DEFAULT, folder / "bit.gds")
    array = draw("array.py", DEFAULT, folder / "array.gds")
    report = folder / "wiring.md"
    report.write_text(wiring.report(DEFAULT, bit, array) + "\n")
    return str(report)


def test_committed_cell_against_magic(drawn, capsys):
    rows = wiring.compare(MAGIC, drawn)
    assert len(rows) > len(wiring.HELD)
    for table, figure, magic, own, bound, held in rows:
        if (table, figure) in MISSES:
            print(f"listed miss: {table} to {figure}, {own:.4f} fF against {magic:.4f} fF ({MISSES[table, figure]})")
            continue
        assert held, f"{table} to {figure}: {own:.4f} fF against Magic's {magic:.4f} fF, outside {100 * bound:.0f}%"


def test_inner_cell_names_its_neighbours(drawn):
    table, _ = tables.read_table(drawn, "xr3c3_sn")
    for neighbour in ("xr3c4_sn", "xr4c3_sn", "xr3c2_sn", "xr2c3_sn"):
        assert table[neighbour] > 0.01
    column, _ = tables.read_table(drawn, "RBL3")
    assert column["xr3c3_sn"] == pytest.approx(column["xr4c3_sn"], rel=0.05)


def sn_report(path, value, couplings=("RBL", "WBL")):
    rest = "".join(f"\n| {name} to | fF |\n|---|---|\n| VDD | 1.0000 |\n| total | 1.0000 |\n"
                   for name in ("xr3c3_sn", "RBL"))
    rows = "".join(f"| {name} | 0.1000 |\n" for name in couplings)
    vdd = value - 0.1 * len(couplings)
    path.write_text(f"| sn to | fF |\n|---|---|\n| VDD | {vdd:.4f} |\n{rows}| total | {value:.4f} |\n" + rest)
    return str(path)


@pytest.mark.parametrize("own, held", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_sn_total_bound_of_15_percent(tmp_path, own, held):
    rows = {(row[0], row[1]): row[5] for row in wiring.compare(sn_report(tmp_path / "magic.md", 1.0),
                                                               sn_report(tmp_path / "own.md", own))}
    assert rows[("sn", "total")] is held
    assert rows[("RBL", "total")] is True


@pytest.mark.parametrize("magic, own", [(1.0, 1.2), (1.2, 1.0)])
def test_a_miss_is_found_with_either_report_higher(tmp_path, magic, own):
    rows = {(row[0], row[1]): row[5] for row in wiring.compare(sn_report(tmp_path / "magic.md", magic),
                                                               sn_report(tmp_path / "own.md", own))}
    assert rows[("sn", "total")] is False


def test_shorter_comb_has_less_sn_capacitance(tmp_path):
    # one grid step shorter: the SN finger on Metal2 and Metal3 loses its lateral coupling to the
    # VDD lines on both sides, and a little fringe to the shields above and below
    totals = {}
    for length in ("1.49", "1.37"):
        sizes = with_comb(tmp_path, length)
        geometry = bitcell.Geometry(sizefile.read(sizes), sizes, kit.load())
        gds = draw("bitcell.py", sizes, tmp_path / f"bit_{length}.gds")
        x, y = wiring.sn_point(geometry)
        totals[length] = sum(capacitance.couplings(gds, "gc2t_85c_bit", [f"sn=Metal3:{x:.3f},{y:.3f}"])["sn"].values())
    space = geometry.finger[0] - geometry.edge_half
    lateral = 0.0
    for layer, words in (("Metal2", ("allm2", "metal2")), ("Metal3", ("allm3", "metal3"))):
        sidewall, offset = kit_value("defaultsidewall", *words)
        lateral += 2 * sidewall / (space + offset) / 1000
    drop = totals["1.49"] - totals["1.37"]
    assert lateral * 0.12 <= drop <= 1.5 * lateral * 0.12


# bad input

def test_missing_gds_fails(tmp_path):
    with pytest.raises(capacitance.CapacitanceError, match=r"none\.gds: no such GDS file"):
        capacitance.couplings(str(tmp_path / "none.gds"), "t", ["A"])


def test_unknown_label_fails(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=r"no net B in t of \S*one\.gds"):
        capacitance.couplings(gds, "t", ["B"])


def test_point_off_the_layout_fails(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=r"nothing on Metal3 at 5, 3 um in t"):
        capacitance.couplings(gds, "t", ["S=Metal3:5,3"])


def test_unknown_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=r"one\.gds: no cell u"):
        capacitance.couplings(gds, "u", ["A"])


def test_layer_the_rules_do_not_describe_fails(tmp_path):
    # the kit's rules without any Metal3 line
    text = "\n".join(line for line in open(RULES).read().splitlines() if "allm3" not in line)
    rules = tmp_path / "no_metal3.tech"
    rules.write_text(text + "\n")
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=r"no_metal3\.tech: no area rule for Metal3"):
        capacitance.couplings(gds, "t", ["A"], rules_path=str(rules))


def test_layer_above_metal5_fails(tmp_path):
    gds = write_gds(tmp_path / "top.gds", [("Metal3", 0, 0, 10, 0.2, "A"), ("TopMetal1", 0, 0, 10, 2, None)])
    with pytest.raises(capacitance.CapacitanceError, match=r"TopMetal1 is drawn"):
        capacitance.couplings(gds, "t", ["A"])


def test_garbled_rule_line_names_file_and_line(tmp_path):
    lines = open(RULES).read().splitlines()
    number = next(n for n, text in enumerate(lines) if re.match(r"^\s*defaultareacap\s+allm3\s", text))
    lines[number] = " defaultareacap     allm3 metal3 1l.994"
    rules = tmp_path / "garbled.tech"
    rules.write_text("\n".join(lines) + "\n")
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=rf"garbled\.tech:{number + 1}: expected a number"):
        capacitance.couplings(gds, "t", ["A"], rules_path=str(rules))


def test_rule_without_default_fails(tmp_path):
    # a capacitance rule of another form in the nominal variant must not be dropped unread
    lines = open(RULES).read().splitlines()
    number = next(n for n, text in enumerate(lines) if re.match(r"^\s*defaultareacap\s+allm3\s", text))
    lines.insert(number + 1, " sideoverlap allm3 metal3 allm2 metal2 40")
    rules = tmp_path / "plain.tech"
    rules.write_text("\n".join(lines) + "\n")
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError,
                       match=rf"plain\.tech:{number + 2}: sideoverlap is a capacitance rule this extractor does not read"):
        capacitance.couplings(gds, "t", ["A"], rules_path=str(rules))


def test_label_on_two_nets_fails(tmp_path):
    gds = write_gds(tmp_path / "two.gds", [("Metal3", 0, 0, 10, 0.2, "A"), ("Metal3", 0, 1.2, 10, 1.4, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=r"2 separate nets are labelled A in t"):
        capacitance.couplings(gds, "t", ["A"])


def test_two_targets_on_one_net_fail(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=r"targets A and S are one net"):
        capacitance.couplings(gds, "t", ["A", "S=Metal3:5,0.1"])


def test_magic_table_without_a_held_coupling_fails(tmp_path):
    magic = sn_report(tmp_path / "magic.md", 1.0, couplings=("WBL",))
    with pytest.raises(tables.TableError, match=r"magic\.md: the table of sn has no coupling to RBL"):
        wiring.compare(magic, magic)


def test_missing_rules_fail(tmp_path):
    gds = write_gds(tmp_path / "one.gds", [("Metal3", 0, 0, 10, 0.2, "A")])
    with pytest.raises(capacitance.CapacitanceError, match=r"none\.tech: cannot read the extraction rules"):
        capacitance.couplings(gds, "t", ["A"], rules_path=str(tmp_path / "none.tech"))


@pytest.mark.parametrize("text, message", [
    ("sizes.tcl cell.gds\n", r"cells\.txt:1: expected SIZES GDS REPORT, got 'sizes.tcl cell.gds'"),
    ("# none\n", r"cells\.txt: no cells in cell list"),
])
def test_garbled_cell_list_fails(tmp_path, text, message):
    path = tmp_path / "cells.txt"
    path.write_text(text)
    with pytest.raises(sizefile.SizesError, match=message):
        wiring.cells(str(path))


def test_garbled_report_line_fails(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("| sn to | fF |\n|---|---|\n| VDD | 1.2x |\n| total | 1.2 |\n")
    with pytest.raises(tables.TableError, match=r"report\.md:3: expected"):
        tables.read_table(str(path), "sn")


def test_report_total_off_its_rows_fails(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("| sn to | fF |\n|---|---|\n| VDD | 1.0000 |\n| RBL | 0.2000 |\n| total | 1.3000 |\n")
    with pytest.raises(tables.TableError, match=r"report\.md:5: the couplings of sn add up to 1\.2000 fF, not 1\.3000"):
        tables.read_table(str(path), "sn")


def test_report_without_the_table_fails(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("| RBL to | fF |\n|---|---|\n| VDD | 1.2 |\n| total | 1.2 |\n")
    with pytest.raises(tables.TableError, match=r"report\.md: no table of sn"):
        tables.read_table(str(path), "sn")
