# Sizes reader and bit-cell geometry of the layout generators.

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "layout"))

import bitcell  # noqa: E402
import rules as kit  # noqa: E402
import sizes as sizefile  # noqa: E402

CASES = os.path.join(HERE, "cases")
DEFAULT = os.path.join(ROOT, "sizes", "gc2t_85c.tcl")

def case(name):
    return os.path.join(CASES, name)


def with_values(tmp_path, **changes):
    """The default sizes file with some values replaced."""
    lines = []
    for text in open(DEFAULT).read().splitlines():
        words = text.split()
        if len(words) >= 3 and words[0] == "set" and words[1] in changes:
            text = f"set {words[1]} {changes.pop(words[1])}"
        lines.append(text)
    assert not changes, f"not in the default sizes file: {changes}"
    path = tmp_path / "sizes.tcl"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# sizes file

def test_default_sizes_read():
    values = sizefile.read(DEFAULT)
    assert values["cell"] == "gc2t_85c"
    assert values["comb_layers"] == ["Metal2", "Metal3"]
    assert sizefile.number(values, "mw_l_um", DEFAULT) == 0.4


def test_garbled_line_names_file_and_line():
    path = case("layout_sizes_garbled.tcl")
    with pytest.raises(sizefile.SizesError, match=r"layout_sizes_garbled\.tcl:4: expected 'set NAME VALUE'"):
        sizefile.read(path)


def test_repeated_name_fails():
    with pytest.raises(sizefile.SizesError, match=r"layout_sizes_repeated\.tcl:3: mw_w_um set twice"):
        sizefile.read(case("layout_sizes_repeated.tcl"))


def test_missing_file_fails():
    with pytest.raises(sizefile.SizesError, match="cannot read sizes file"):
        sizefile.read(case("no_such_sizes.tcl"))


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.tcl"
    path.write_text("# nothing\n\n")
    with pytest.raises(sizefile.SizesError, match="no sizes in file"):
        sizefile.read(str(path))


@pytest.mark.parametrize("value", ["0.4u", "four", "0x10", "nan", ["0.4"]])
def test_non_number_fails(value):
    with pytest.raises(sizefile.SizesError, match="is not a number"):
        sizefile.number({"mw_l_um": value}, "mw_l_um", "f")


def test_missing_number_fails():
    with pytest.raises(sizefile.SizesError, match="mw_l_um is missing"):
        sizefile.number({}, "mw_l_um", "f")


@pytest.mark.parametrize("text, ok", [("0.395", False), ("0.4", True), ("2.0", True), ("2.005", False)])
def test_number_range_limits(text, ok):
    values = {"mw_l_um": text}
    if ok:
        assert sizefile.number(values, "mw_l_um", "f", 0.4, 2.0) == float(text)
    else:
        with pytest.raises(sizefile.SizesError, match="is (below|above)"):
            sizefile.number(values, "mw_l_um", "f", 0.4, 2.0)


# kit rules

def test_rules_come_from_the_kit():
    rules = kit.load()
    assert rules["Gat_c"] == pytest.approx(0.18)
    assert rules["TGO_b"] == pytest.approx(0.27)


def test_rules_without_kit_fail():
    with pytest.raises(kit.RuleError, match="cannot read the kit's rule table"):
        kit.load(os.path.join(CASES, "nokit"))


def test_unknown_rule_fails():
    with pytest.raises(kit.RuleError, match="rule Gat_z is not in the kit's table"):
        kit.load()["Gat_z"]


# geometry

def geometry(path):
    return bitcell.Geometry(sizefile.read(path), path, kit.load())


def test_default_geometry():
    g = geometry(DEFAULT)
    # edge contacts centred on the cell edges, gates in between
    assert g.mr_y0 + 0.15 == pytest.approx(0.0)
    assert g.mw_y1 - 0.15 == pytest.approx(g.pitch_y)
    assert g.mr_gate[1] - g.mr_gate[0] == pytest.approx(0.3)
    assert g.mw_gate[1] - g.mw_gate[0] == pytest.approx(0.4)
    assert g.mr_gate[1] < g.mw_gate[0]


# derived pitch: each constraint binds at some point, with less than the 10 nm of rounding left,
# and none is broken anywhere on the corners of the sizing grid

def slacks(g):
    r = g.rules
    tap_m1_x0 = g.pitch_x - g.via1_side
    return {
        "rbl_shield": g.pitch_x - r["Mn_a"] / 2 - r["Mn_b"] - (g.x_rbl + r["Mn_a"] / 2),
        "mw_to_tap": g.tap[0] - (g.x0 + g.mw_w) - r["Act_b"],
        "sn_bar_to_tap": tap_m1_x0 - g.sn_m1_x1 - r["M1_b"],
        "thick_oxide": g.tgo_y0 - g.mr_y1 - r["TGO_b"],
        "sn_contact": g.mw_y0 - (g.sn_cont_y + r["Cnt_a"] / 2) - r["Cnt_e"],
        "comb": g.finger_y1 - g.finger_y0 - g.comb_finger,
    }


@pytest.mark.parametrize("changes, binding, pitch", [
    ({}, ("rbl_shield", "comb"), (1.24, 2.52)),
    ({"mw_w_um": "1.0"}, ("mw_to_tap",), (1.69, 2.52)),
    ({"mr_w_um": "0.5"}, ("sn_bar_to_tap",), (1.41, 2.52)),
    ({"mr_l_um": "0.13", "comb_finger_um": "1.01"}, ("comb", "thick_oxide"), (1.24, 2.16)),
    ({"mw_l_um": "1.0", "comb_finger_um": "0.5"}, ("thick_oxide",), (1.24, 2.93)),
])
def test_each_pitch_constraint_binds(tmp_path, changes, binding, pitch):
    g = geometry(with_values(tmp_path, **changes))
    assert (g.pitch_x, g.pitch_y) == pytest.approx(pitch)
    for name, slack in slacks(g).items():
        assert slack > -1e-9, name
        if name in binding:
            assert slack < 0.01, name


@pytest.mark.parametrize("point", ["mw_min_mr_min", "mw_min_mr_max", "mw_max_mr_min", "mw_max_mr_max"])
def test_grid_corners_keep_every_constraint(point):
    g = geometry(case(f"sizes_extreme_{point}.tcl"))
    assert min(slacks(g).values()) > -1e-9


def test_a_pitch_in_the_sizes_file_is_refused(tmp_path):
    path = tmp_path / "sizes.tcl"
    path.write_text(open(DEFAULT).read() + "set pitch_x_um 1.3\n")
    with pytest.raises(bitcell.LayoutError, match="pitch_x_um is set, but the generator derives the pitch"):
        geometry(str(path))


# array area from the geometry alone

def test_array_area_by_hand():
    # the core overhangs the pitch by 0.35 um on the left (n-well around MW) and 0.46 um at the
    # bottom (n-well below MR), and mirroring puts that overhang on every side
    g = geometry(DEFAULT)
    assert bitcell.array_area(g, 8, 8) == pytest.approx((8 * 1.24 + 0.70) * (8 * 2.52 + 0.92))
    assert bitcell.array_area(g, 8, 8) == pytest.approx(223.8696)


def test_odd_array_is_refused():
    with pytest.raises(bitcell.LayoutError, match="not mirrored onto itself"):
        bitcell.array_area(geometry(DEFAULT), 7, 8)


@pytest.mark.parametrize("name, value", [("mw_model", "sg13_lv_pmos"), ("mr_model", "sg13_lv_nmos")])
def test_other_devices_are_refused(tmp_path, name, value):
    with pytest.raises(bitcell.LayoutError, match=f"{name} {value} is not"):
        geometry(with_values(tmp_path, **{name: value}))


@pytest.mark.parametrize("name, value", [("comb_layers", "{Metal3}"), ("comb_fingers", "2"), ("sn_cap", "mos")])
def test_other_comb_refused(tmp_path, name, value):
    with pytest.raises(bitcell.LayoutError, match="only a comb of one finger on Metal2 and Metal3"):
        geometry(with_values(tmp_path, **{name: value}))


@pytest.mark.parametrize("name, value", [("wbl_layer", "Metal2"), ("rbl_layer", "Metal4"), ("wwl_layer", "Metal1")])
def test_other_routing_refused(tmp_path, name, value):
    with pytest.raises(bitcell.LayoutError, match=f"{name} {value} is not"):
        geometry(with_values(tmp_path, **{name: value}))


@pytest.mark.parametrize("offset", [0.0, 0.0025, 0.00249999, 0.00250001, 0.004])
def test_cut_keeps_its_size_between_grid_points(offset):
    # a centre between grid points, as the SN Via2 of a 2.52 um pitch has, must not widen the cut
    cut = bitcell.square(0.62, 1.035 + offset, 0.19)
    assert (cut.width(), cut.height()) == (190, 190)


def test_grid_snap():
    assert bitcell.nm(0.1234) == 125
    assert bitcell.nm(2.64) == 2640
    assert bitcell.nm(-0.146) == -145


# area of a grid of points, as the sizing search asks for it

import area  # noqa: E402


def grid(tmp_path, text, name="grid.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_grid_area_in_either_order(tmp_path):
    small, large = "0.30 0.40 0.30 0.30 1.49", "0.50 1.00 0.50 0.30 1.49"
    forward = area.areas(DEFAULT, grid(tmp_path, f"{small}\n{large}\n", "forward.txt"))
    backward = area.areas(DEFAULT, grid(tmp_path, f"{large}\n{small}\n", "backward.txt"))
    assert forward == backward[::-1]
    assert forward[0] == f"{small} 1.24 2.64 1.49 234.0648"
    # MW's length sets the pitch here, and the finger fills it
    assert forward[1] == f"{large} 1.41 2.93 1.78 {(8 * 1.41 + 0.70) * (8 * 2.93 + 0.92):.4f}"


@pytest.mark.parametrize("comb, pitch, finger", [("1.49", "2.64", "1.49"), ("1.37", "2.52", "1.37"),
                                                 ("1.13", "2.33", "1.18"), ("1.01", "2.33", "1.18")])
def test_comb_sets_the_pitch_down_to_the_devices(tmp_path, comb, pitch, finger):
    # at the committed devices the cell is 2.33 um tall with a 1.18 um finger; a longer comb adds
    # its length to the pitch, a shorter one is drawn at 1.18 um
    line = area.areas(DEFAULT, grid(tmp_path, f"0.30 0.40 0.30 0.30 {comb}\n"))[0]
    assert line.split()[5:8] == ["1.24", pitch, finger]


@pytest.mark.parametrize("text, message", [
    ("0.30 0.40 0.30 0.30\n", r"grid.txt:1: expected mw_w_um mw_l_um mr_w_um mr_l_um comb_finger_um"),
    ("# points\n0.30 0.40 0.30 0.30 1.4u\n", r"grid.txt:2: expected mw_w_um mw_l_um mr_w_um mr_l_um comb_finger_um"),
    ("# no points\n", r"grid.txt: no points in grid file"),
])
def test_garbled_grid_fails(tmp_path, text, message):
    with pytest.raises(sizefile.SizesError, match=message):
        area.areas(DEFAULT, grid(tmp_path, text))


def test_missing_grid_fails(tmp_path):
    with pytest.raises(sizefile.SizesError, match="cannot read grid file"):
        area.areas(DEFAULT, str(tmp_path / "none.txt"))


def test_refused_point_names_its_line(tmp_path):
    # MW below the kit's minimum thick-oxide length
    with pytest.raises(sizefile.SizesError, match=r"^\S*grid.txt:2: mw_l_um 0.35 is below 0.4$"):
        area.areas(DEFAULT, grid(tmp_path, "0.30 0.40 0.30 0.30 1.49\n0.30 0.35 0.30 0.30 1.49\n"))


def test_area_command_fails_on_a_refused_point(tmp_path):
    path = grid(tmp_path, "0.30 0.40 0.30 0.30 1.49\n0.30 0.35 0.30 0.30 1.49\n")
    run = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "area.py"), "-rd", f"sizes={DEFAULT}",
                          "-rd", f"grid={path}"], capture_output=True, text=True, timeout=120)
    assert run.returncode == 1
    assert "grid.txt:2:" in run.stderr
