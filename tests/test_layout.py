# Sizes reader and bit-cell geometry of the layout generators.

import os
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


def test_pitch_y_at_the_thick_oxide_limit(tmp_path):
    # the lowest pitch keeps exactly TGO.b between MR and the thick oxide
    g = geometry(DEFAULT)
    rules = kit.load()
    slack = g.tgo_y0 - g.mr_y1 - rules["TGO_b"]
    lowest = round(g.pitch_y - slack, 3)
    geometry(with_values(tmp_path, pitch_y_um=f"{lowest:.3f}"))
    with pytest.raises(bitcell.LayoutError, match="below TGO.b"):
        geometry(with_values(tmp_path, pitch_y_um=f"{lowest - 0.005:.3f}"))


def test_pitch_x_at_the_rbl_shield_limit(tmp_path):
    # the lowest pitch keeps exactly Mn.b between the RBL line and the Metal5 shield on the edge
    rules = kit.load()
    g = geometry(DEFAULT)
    lowest = round(g.x_rbl + rules["Mn_a"] + rules["Mn_b"], 3)
    geometry(with_values(tmp_path, pitch_x_um=f"{lowest:.3f}"))
    with pytest.raises(bitcell.LayoutError, match="no room for the Metal5 VDD shield"):
        geometry(with_values(tmp_path, pitch_x_um=f"{lowest - 0.005:.3f}"))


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


def test_grid_snap():
    assert bitcell.nm(0.1234) == 125
    assert bitcell.nm(2.64) == 2640
    assert bitcell.nm(-0.146) == -145
