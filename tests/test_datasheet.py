"""The committed CACE datasheet source, read by CACE 2.13.0's own reader."""
from pathlib import Path

import yaml
import cace.parameter  # noqa: F401  (loaded before the reader, which imports it back)
from cace.common.cace_read import validate_datasheet

ROOT = Path(__file__).resolve().parent.parent


def read(path):
    return validate_datasheet(yaml.safe_load(path.read_text()))


def test_cace_accepts_the_source():
    datasheet = read(ROOT / "cace" / "gc2t_85c.yaml")
    assert datasheet is not None
    assert datasheet["cace_format"] == 5.2
    assert list(datasheet["pins"]) == ["WWL", "WBL", "RWL", "RBL", "VDD"]
    templates = ROOT / datasheet["paths"]["templates"]
    for name, parameter in datasheet["parameters"].items():
        assert (templates / parameter["tool"]["ngspice"]["template"]).is_file(), name


def test_limits_and_scaling():
    parameters = read(ROOT / "cace" / "gc2t_85c.yaml")["parameters"]
    assert parameters["write"]["spec"]["t_write"] == {"display": "write", "unit": "ns", "maximum": {"value": 2}}
    assert parameters["retention_100"]["spec"]["t_ret"]["minimum"] == {"value": 100, "fail": False}
    assert parameters["retention_mc"]["conditions"]["seed"]["enumerate"] == list(range(1, 41))
    assert parameters["mr_stress"]["conditions"]["vdd"]["enumerate"] == [1.32]
    histogram = parameters["retention_mc"]
    assert histogram["spec"]["t_ret_us"]["minimum"] == {"value": 10, "fail": False}
    assert histogram["plot"]["retention_mc_histogram"]["xaxis"] == "t_ret_us"
    assert histogram["plot"]["retention_mc_histogram"]["limits"] is True


def test_cace_refuses_a_parameter_without_a_tool(tmp_path):
    text = (ROOT / "cace" / "gc2t_85c.yaml").read_text().replace("    tool:\n      ngspice:\n        template: bit_write.sch", "    nothing:\n      ngspice:\n        template: bit_write.sch", 1)
    broken = tmp_path / "broken.yaml"
    broken.write_text(text)
    assert read(broken) is None
