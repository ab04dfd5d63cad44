# Bench measurements on stand-in cells whose answers follow in closed form.
#
# Each test runs a bench deck from benches/ as signoff would, with the kit's typical models, but
# with a stand-in for gc2t_85c_bit from tests/cases/ in place of the extracted cell.

import math
import os
import re
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice")

VDD = 1.2
with open(os.path.join(ROOT, "sizes", "gc2t_85c.tcl")) as sizes:
    VWWL = float(re.search(r"^set vwwl_on_v\s+(\S+)", sizes.read(), re.M).group(1))
MID = (VDD + VWWL) / 2
LN10 = math.log(10)

# stand-in parameters that leave each part of the cell out unless a test sets it
QUIET = {
    "csn": 2e-15, "rwrite1": 1e3, "rwrite0": 1e3, "kfinal1": 1.0, "kfinal0": 1.0,
    "gleak1": 1e-19, "gleak0": 1e-19, "cwwl1": 0.0, "cwwl0": 0.0,
    "gread": 0.0, "vread": 0.6, "crbl": 1e-15, "gsink1": 0.0, "gsink0": 0.0,
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def simulate(tmp_path, bench, params=None, cell="bench_cell_ideal.spice", edit=None, temp=27, deck=None):
    """Run benches/gc2t_85c_bit_BENCH.sp, or another deck, on a stand-in cell; returns exit code,
    figures and log."""
    deck = deck or os.path.join(ROOT, "benches", f"gc2t_85c_bit_{bench}.sp")
    body = open(deck).read().split("\n", 1)[1]
    if edit:
        body = edit(body)
    values = dict(QUIET, **(params or {}))
    lines = [
        f"* {bench} bench on {cell}",
        f".lib {KIT}/models/cornerMOSlv.lib mos_tt",
        f".lib {KIT}/models/cornerMOShv.lib mos_tt",
        f".temp {temp}",
        f".param vdd={VDD}",
        ".param " + " ".join(f"{name}={value!r}" for name, value in values.items()),
        f".include {os.path.join(HERE, 'cases', cell)}",
    ]
    if ".param vwwl=" not in body:
        lines.append(f".param vwwl={VWWL}")
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n" + body)
    shutil.copy(os.path.join(KIT, ".spiceinit"), tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1", HOME=str(tmp_path))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=env, capture_output=True,
                         text=True, timeout=600)
    log = run.stdout + run.stderr
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return run.returncode, figures, log


def failed(code, figures, name):
    return code != 0 or name not in figures


# write: SN settles exponentially from the 50% point of WWL, so 90% is reached after RC ln 10

@pytest.mark.parametrize("rwrite1, rwrite0", [(200e3, 100e3), (100e3, 200e3)])
def test_write_time_is_the_slower_write(tmp_path, rwrite1, rwrite0):
    code, figures, log = simulate(tmp_path, "write", {"rwrite1": rwrite1, "rwrite0": rwrite0})
    assert code == 0, log
    assert figures["t_write1_ns"] == pytest.approx(rwrite1 * 2e-15 * LN10 * 1e9, rel=0.02)
    assert figures["t_write0_ns"] == pytest.approx(rwrite0 * 2e-15 * LN10 * 1e9, rel=0.02)
    assert figures["t_write_ns"] == pytest.approx(max(rwrite1, rwrite0) * 2e-15 * LN10 * 1e9, rel=0.02)


def test_write_settling_just_past_90_percent(tmp_path):
    # from 0.099 VDD towards 0.901 VDD, 90% is crossed after RC ln(0.802 / 0.001)
    code, figures, log = simulate(tmp_path, "write", {"kfinal1": 0.901, "kfinal0": 0.901, "rwrite1": 100e3, "rwrite0": 100e3})
    assert code == 0, log
    assert figures["t_write_ns"] == pytest.approx(100e3 * 2e-15 * math.log(0.802 / 0.001) * 1e9, rel=0.02)


def test_write_settling_just_short_of_90_percent_fails(tmp_path):
    # a write of 1 that stops short; the WWL return then lifts SN past 90%, which must not count
    params = {"kfinal1": 0.899, "rwrite1": 100e3, "rwrite0": 100e3, "cwwl1": 0.1e-15, "cwwl0": 0.1e-15}
    code, figures, log = simulate(tmp_path, "write", params)
    assert failed(code, figures, "t_write_ns"), log


def test_write_on_a_cell_without_sn_fails(tmp_path):
    code, figures, log = simulate(tmp_path, "write", cell="bench_cell_no_sn.spice")
    assert failed(code, figures, "t_write_ns") and "dv_wwl_mv" not in figures, log


# disturb: after WWL passes its 50% point on the return, the stand-in injects cwwl for the
# remaining swing VDD - MID into csn

@pytest.mark.parametrize("cwwl1, cwwl0", [(0.1e-15, 0.05e-15), (0.05e-15, 0.1e-15)])
def test_disturb_is_the_larger_step(tmp_path, cwwl1, cwwl0):
    code, figures, log = simulate(tmp_path, "write", {"cwwl1": cwwl1, "cwwl0": cwwl0})
    assert code == 0, log
    step = (VDD - MID) / 2e-15 * 1e3
    assert figures["dv1_mv"] == pytest.approx(cwwl1 * step, rel=0.02)
    assert figures["dv0_mv"] == pytest.approx(cwwl0 * step, rel=0.02)
    assert figures["dv_wwl_mv"] == pytest.approx(max(cwwl1, cwwl0) * step, rel=0.02)


def test_disturb_is_a_size_when_the_step_falls(tmp_path):
    code, figures, log = simulate(tmp_path, "write", {"cwwl1": -0.1e-15, "cwwl0": -0.05e-15})
    assert code == 0, log
    assert figures["dv_wwl_mv"] == pytest.approx(0.1e-15 * (VDD - MID) / 2e-15 * 1e3, rel=0.02)


# disturb against the operating point: on kit devices and at the 1 ns return, the step of a held 1
# comes close to the WWL swing times MW's gate overlap over the whole SN capacitance, and a written 0
# steps more. Both include part of MW's channel charge, so the match holds at this edge only; it is
# there to catch a factor of 2 or a wrong edge (design review, finding 2).

def test_disturb_against_the_overlap_ratio(tmp_path):
    code, figures, log = simulate(tmp_path / "write", "write", cell="bench_cell_devices.spice")
    assert code == 0, log
    code, point, log = simulate(tmp_path / "op", "op", cell="bench_cell_devices.spice",
                                deck=os.path.join(HERE, "cases", "disturb_overlap_op.sp"))
    assert code == 0, log
    predicted = {level: (VDD - VWWL) * point[f"cov{level}"] / point[f"csn{level}"] * 1e3 for level in "10"}
    assert figures["dv1_mv"] == pytest.approx(predicted["1"], rel=0.1)
    assert 1.0 <= figures["dv0_mv"] / predicted["0"] <= 1.35
    assert 0.8 <= figures["dv_wwl_mv"] / max(predicted.values()) <= 1.35


# read: the stored 0 charges RBL with gread * vread * (1 - V / VDD) and the 15 other cells drain
# it with g * V, so V(t) = Vend (1 - exp(-t / tau)) from the 50% point of RWL

RBL_C = 16 * 40e-15


def read_time(current, drain):
    rate = current / VDD + 15 * drain
    tau = RBL_C / rate
    end = current / rate
    return -tau * math.log(1 - 0.1 / end) * 1e9


@pytest.mark.parametrize("gsink1, gsink0", [(2e-6, 1e-6), (1e-6, 2e-6)])
def test_read_time_is_the_slower_read(tmp_path, gsink1, gsink0):
    params = {"crbl": 40e-15, "gread": 64e-6 / 0.6, "gsink1": gsink1, "gsink0": gsink0}
    code, figures, log = simulate(tmp_path, "read", params)
    assert code == 0, log
    assert figures["t_read_a_ns"] == pytest.approx(read_time(64e-6, gsink1), rel=0.03)
    assert figures["t_read_b_ns"] == pytest.approx(read_time(64e-6, gsink0), rel=0.03)
    assert figures["t_read_ns"] == pytest.approx(read_time(64e-6, max(gsink1, gsink0)), rel=0.03)


def drain_for_end(current, end):
    return (current / end - current / VDD) / 15


def test_read_swing_just_past_100_mv(tmp_path):
    drain = drain_for_end(64e-6, 0.101)
    params = {"crbl": 40e-15, "gread": 64e-6 / 0.6, "gsink1": drain, "gsink0": drain}
    code, figures, log = simulate(tmp_path, "read", params)
    assert code == 0, log
    assert figures["t_read_ns"] == pytest.approx(read_time(64e-6, drain), rel=0.05)


def test_read_with_one_pattern_short_of_100_mv_fails(tmp_path):
    # the second read reaches 100 mV, which must not stand in for the first
    params = {"crbl": 40e-15, "gread": 64e-6 / 0.6, "gsink1": drain_for_end(64e-6, 0.099), "gsink0": 0.0}
    code, figures, log = simulate(tmp_path, "read", params)
    assert failed(code, figures, "t_read_ns"), log


def test_read_swing_just_short_of_100_mv_fails(tmp_path):
    drain = drain_for_end(64e-6, 0.099)
    params = {"crbl": 40e-15, "gread": 64e-6 / 0.6, "gsink1": drain, "gsink0": drain}
    code, figures, log = simulate(tmp_path, "read", params)
    assert failed(code, figures, "t_read_ns"), log


# MR stress: RBL charges to VDD during the long read and lifts a held 1 by VDD * crs / (csn + crs)

@pytest.mark.parametrize("row", ["X1", "X15"])
def test_stress_is_the_highest_held_1(tmp_path, row):
    params = {"crbl": 40e-15, "gread": 64e-6 / 0.6}
    code, figures, log = simulate(tmp_path, "read", params,
                                  edit=lambda deck: re.sub(rf"^({row} .* gc2t_85c_bit)$", r"\1 crs=0.5f",
                                                           deck, flags=re.M))
    assert code == 0, log
    assert figures["v_mr_gate_v"] == pytest.approx(VDD + VDD * 0.5 / 2.5, rel=0.01)


def test_stress_on_a_cell_without_sn_fails(tmp_path):
    # the stand-in reads, so only the missing node can fail the run
    code, figures, log = simulate(tmp_path, "read", cell="bench_cell_no_sn.spice")
    assert failed(code, figures, "v_mr_gate_v"), log
    assert "error: the SN of a held 1 was not found in every row" in log


# retention: SN leaks towards the opposite WBL with tau = csn / gleak; a read lasting 5 ns moves
# RBL by VDD (1 - exp(-5 ns * I / (C VDD))) with I = gread * (vread - SN)

RETENTION = {"crbl": 20e-15, "gread": 20e-6, "vread": 0.6, "csn": 2e-15}
RBL_RETENTION = 16 * 20e-15


def swing(current):
    return VDD * (1 - math.exp(-5e-9 * current / (RBL_RETENTION * VDD)))


def current_for(swing_v):
    return -RBL_RETENTION * VDD / 5e-9 * math.log(1 - swing_v / VDD)


def crossing_of_0(tau):
    """Hold time at which a stored 0, rising towards VDD, leaves a 100 mV difference."""
    level = 0.6 - current_for(0.1) / 20e-6
    return -tau * math.log(1 - level / VDD)


def retention(tmp_path, tau1, tau0):
    params = dict(RETENTION, gleak1=2e-15 / tau1, gleak0=2e-15 / tau0)
    return simulate(tmp_path, "retention", params)


def test_retention_bisects_to_the_crossing(tmp_path):
    expected = crossing_of_0(200e-6) * 1e6
    code, figures, log = retention(tmp_path, 1e6, 200e-6)
    assert code == 0, log
    assert expected * 0.99 <= figures["t_ret_us"] <= expected * 1.002


def test_retention_of_a_falling_1(tmp_path):
    # the stored 0 stays put; the stored 1 starts to conduct below vread and closes the difference
    current = current_for(swing(20e-6 * 0.6) - 0.1)
    expected = 1e-3 * math.log(VDD / (0.6 - current / 20e-6)) * 1e6
    code, figures, log = retention(tmp_path, 1e-3, 1e6)
    assert code == 0, log
    assert expected * 0.99 <= figures["t_ret_us"] <= expected * 1.002


def test_retention_just_after_the_first_read(tmp_path):
    # SN leaks from the WBL flip at 7.05 ns to about the middle of the read, 1.8 ns more than the
    # hold itself, which matters only at the shortest holds
    tau = 0.125e-6 / crossing_of_0(1.0)
    code, figures, log = retention(tmp_path, 1e6, tau)
    assert code == 0, log
    assert figures["t_ret_us"] == pytest.approx(0.125 - 1.825e-3, rel=0.01)
    assert "note:" not in log


def test_retention_failing_at_the_first_read(tmp_path):
    tau = 0.08e-6 / crossing_of_0(1.0)
    code, figures, log = retention(tmp_path, 1e6, tau)
    assert code == 0, log
    assert figures["t_ret_us"] == pytest.approx(0.1)
    assert "note: the cell fails at the first read" in log


def test_retention_just_inside_10_s(tmp_path):
    tau = 9.0 / crossing_of_0(1.0)
    code, figures, log = retention(tmp_path, 1e6, tau)
    assert code == 0, log
    assert figures["t_ret_us"] == pytest.approx(9e6, rel=0.01)


def test_retention_without_a_crossing_by_10_s_fails(tmp_path):
    tau = 11.0 / crossing_of_0(1.0)
    code, figures, log = retention(tmp_path, 1e6, tau)
    assert failed(code, figures, "t_ret_us"), log
    assert "error: the 1/0 read difference stays above 100 mV after a 10 s hold" in log


# leakage: with SN held at 0 and VDD and WBL opposite, the stand-in draws gleak * VDD

@pytest.mark.parametrize("gleak1, gleak0", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_leakage_is_the_larger_current(tmp_path, gleak1, gleak0):
    code, figures, log = simulate(tmp_path, "leakage", {"gleak1": gleak1, "gleak0": gleak0})
    assert code == 0, log
    assert figures["i_hold1_fa"] == pytest.approx(gleak1 * VDD * 1e15, rel=1e-6)
    assert figures["i_hold0_fa"] == pytest.approx(gleak0 * VDD * 1e15, rel=1e-6)
    assert figures["i_hold_fa"] == pytest.approx(max(gleak1, gleak0) * VDD * 1e15, rel=1e-6)


def test_leakage_on_a_cell_without_sn_fails(tmp_path):
    code, figures, log = simulate(tmp_path, "leakage", cell="bench_cell_no_sn.spice")
    assert failed(code, figures, "i_hold_fa"), log


# wordline edges as the decks drive them: 0.2 ns asserts and a 1 ns WWL return, 10% to 90%

SWING = VDD - VWWL
EDGES = {
    "write": ("wwl", [("assert", VDD - 0.1 * SWING, VWWL + 0.1 * SWING, "fall", 0.2),
                      ("return", VWWL + 0.1 * SWING, VDD - 0.1 * SWING, "rise", 1.0)]),
    "read": ("rwl", [("assert", 0.1 * VDD, 0.9 * VDD, "rise", 0.2)]),
    "retention": ("rwl", [("assert", 0.1 * VDD, 0.9 * VDD, "rise", 0.2)]),
}


@pytest.mark.parametrize("bench", sorted(EDGES))
def test_decks_keep_the_wordline_edges(tmp_path, bench):
    node, edges = EDGES[bench]
    lines = []
    for name, start, end, sense, width in edges:
        lines += [f"meas tran {name}_start when v({node})={start} {sense}=1",
                  f"meas tran {name}_end when v({node})={end} {sense}=1",
                  f"let {name}_ns = ({name}_end - {name}_start) * 1e9",
                  f"print {name}_ns"]
    code, figures, log = simulate(tmp_path, bench, edit=lambda deck: deck.replace(".endc", "\n".join(lines) + "\n.endc"))
    assert code == 0, log
    for name, start, end, sense, width in edges:
        assert figures[f"{name}_ns"] == pytest.approx(width, rel=0.01), name
    if bench == "retention":
        assert figures["t_ret_us"] > 0


# underdrive level of the decks against the sizes file

def test_decks_take_the_underdrive_of_the_sizes_file():
    sizes = open(os.path.join(ROOT, "sizes", "gc2t_85c.tcl")).read()
    level = float(re.search(r"^set vwwl_on_v\s+(\S+)", sizes, re.M).group(1))
    for bench in ("bit_write", "bit_read", "bit_retention", "array8_pattern"):
        deck = open(os.path.join(ROOT, "benches", f"gc2t_85c_{bench}.sp")).read()
        assert float(re.search(r"^\.param vwwl=(\S+)", deck, re.M).group(1)) == level, bench
