# Pattern bench on a stand-in 8x8 array whose reads follow in closed form, counted by its post script.
#
# In tests/cases/pattern_array_ideal.spice a read first sets RBL to a start level and then ramps it
# from RWL's 50% point by rise0 (stored 0) or rise1 (stored 1) in 5 ns.

import os
import re
import subprocess

import pytest

from test_benches import ROOT, simulate

DECK = os.path.join(ROOT, "benches", "gc2t_85c_array8_pattern.sp")
CELL = "pattern_array_ideal.spice"
PATTERN = ["11010101", "11101010", "01110101", "10111010", "01011101", "10101110", "01010111", "10101011"]


def count(folder):
    """Runs the post script on the run in folder; returns exit code, figures and output."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    run = subprocess.run(["tclsh", os.path.join(ROOT, "siret", "siret.tcl"), "pattern"], cwd=ROOT, env=env,
                         capture_output=True, text=True, timeout=60)
    output = run.stdout + run.stderr
    figures = dict(re.findall(r"^(errors|margin_mv) = (\S+)$", output, re.M))
    return run.returncode, figures, output


def pattern_run(tmp_path, rise0, rise1=0.0, start=-0.025, stuck=(-1, -1), edit=None):
    params = {"rise0": rise0, "rise1": rise1, "start": start, "stuck_row": stuck[0], "stuck_col": stuck[1]}

    # Gear integration, because the stand-in's RBL follower settles in a few ps, far below the
    # deck's time step, and trapezoidal integration rings on it by about 2 mV
    def gear(body):
        return ".option method=gear\n" + (edit(body) if edit else body)
    code, _, log = simulate(tmp_path, "pattern", params, cell=CELL, deck=DECK, edit=gear)
    (tmp_path / "run.log").write_text(log)
    return code, log


def test_rises_just_past_the_threshold_read_right(tmp_path):
    # a stored 0 rises 105 mV and a stored 1 95 mV, both from -25 mV, so a threshold at 100 mV
    # above 0 V would read every 0 wrong
    code, log = pattern_run(tmp_path, 0.105, rise1=0.095)
    assert code == 0, log
    status, figures, output = count(tmp_path)
    assert status == 0, output
    assert figures["errors"] == "0"
    assert float(figures["margin_mv"]) == pytest.approx(5.0, abs=0.5)


def test_rises_just_short_of_the_threshold_read_wrong(tmp_path):
    code, log = pattern_run(tmp_path, 0.095, rise1=0.105)
    assert code == 0, log
    status, figures, output = count(tmp_path)
    assert status == 0, output
    assert int(figures["errors"]) == 64
    assert float(figures["margin_mv"]) == pytest.approx(-5.0, abs=0.5)


def test_one_cell_stuck_at_1_is_one_error(tmp_path):
    # row 5 column 1 is written 0
    assert PATTERN[5][1] == "0"
    code, log = pattern_run(tmp_path, 0.105, stuck=(5, 1))
    assert code == 0, log
    status, figures, output = count(tmp_path)
    assert status == 0, output
    assert figures["errors"] == "1"
    assert re.findall(r"^wrong bit at .*$", output, re.M) == ["wrong bit at row 5 column 1"]
    assert float(figures["margin_mv"]) == pytest.approx(-100.0, abs=0.5)


def test_data_that_changes_before_the_wwl_return_ends_fails(tmp_path):
    # every data edge 3.6 ns early, so each row's WBLs move at +6.4 ns, during the WWL return
    def early(body):
        def shift(line):
            words = line.split(" ")
            return " ".join(f"{float(w[:-1]) - 3.6:g}n" if w.endswith("n") and w[:-1].replace(".", "").isdigit()
                            else w for w in words)
        return "\n".join(shift(line) if line.startswith("Vd") else line for line in body.split("\n"))
    code, log = pattern_run(tmp_path, 0.105, edit=early)
    assert code == 0, log
    status, figures, output = count(tmp_path)
    assert status != 0
    assert "not held at a rail" in output
    assert not figures


def test_a_run_without_the_last_read_fails(tmp_path):
    # RWL7 never asserted: its strobe has no time, so row 7 prints no reads
    def no_read(body):
        line = re.search(r"^Vrwl7 .*$", body, re.M).group(0)
        return body.replace(line, "Vrwl7 rwl7 0 0")
    pattern_run(tmp_path, 0.105, edit=no_read)
    status, figures, output = count(tmp_path)
    assert status != 0
    assert "t_rwl" in output
    assert not figures
