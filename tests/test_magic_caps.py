# Couplings read from Magic's extracted netlists.

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "extract"))

import magic_caps  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def test_couplings_summed_by_other_net():
    path = case("magic_caps_bit.spice")
    table = magic_caps.couplings(magic_caps.read(path), "sn", path)
    # sn appears first in one VDD capacitor and second in the other
    assert table == pytest.approx({"VDD": 1.5, "A": 0.05, "B": 0.025})
    assert "sn" not in table


def test_table_lists_largest_first(capsys):
    magic_caps.main(["magic_caps.py", case("magic_caps_bit.spice"), "sn"])
    rows = [line.split("|")[1].strip() for line in capsys.readouterr().out.splitlines() if line.startswith("| ")]
    assert rows == ["sn to", "VDD", "A", "B", "total"]


def test_order_does_not_depend_on_the_file(tmp_path):
    text = open(case("magic_caps_bit.spice")).read().replace("Cw2 A sn 5e-17", "Cw2 A sn 5e-15")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    table = magic_caps.couplings(magic_caps.read(str(path)), "sn", str(path))
    assert max(table, key=table.get) == "A"


def test_capacitor_from_a_net_to_itself_is_skipped(capsys):
    path = case("magic_caps_self.spice")
    table = magic_caps.couplings(magic_caps.read(path), "sn", path)
    assert "sn" not in table
    assert table == pytest.approx({"VDD": 1.0, "A": 0.2})
    magic_caps.main(["magic_caps.py", path, "sn"])
    assert "| total | 1.2000 |" in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("text, value", [("1e-15", 1e-15), ("0.3f", 0.3e-15), ("2p", 2e-12), ("4.5e-17", 4.5e-17)])
def test_values(text, value):
    assert magic_caps.farads(text, "f") == pytest.approx(value)


@pytest.mark.parametrize("name, message", [
    ("magic_caps_short_line.spice", r"magic_caps_short_line\.spice:3: expected 'Cname net net value'"),
    ("magic_caps_bad_value.spice", r"magic_caps_bad_value\.spice:3: capacitor value 1\.2x is not a number"),
    ("magic_caps_no_subckt.spice", r"no \.subckt"),
    ("no_such_netlist.spice", r"cannot read netlist"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(magic_caps.CapsError, match=message):
        magic_caps.read(case(name))


def test_missing_net_fails():
    path = case("magic_caps_bit.spice")
    with pytest.raises(magic_caps.CapsError, match="no capacitor on net xr0c0_sn"):
        magic_caps.couplings(magic_caps.read(path), "xr0c0_sn", path)


def test_command_line_fails_without_net():
    with pytest.raises(magic_caps.CapsError, match="usage"):
        magic_caps.main(["magic_caps.py", case("magic_caps_bit.spice")])
