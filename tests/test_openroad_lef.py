import os
import re
import shlex
import shutil
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases")
OPENROAD = os.path.join(HERE, "openroad_lef.sh")


def case(name):
    return os.path.join(CASES, name)


def openroad(tmp_path, lef_file, path=None):
    environment = dict(os.environ, PATH=path) if path else None
    return subprocess.run(["sh", OPENROAD, lef_file, "lef_case", case("lef_case.spice"), str(tmp_path / "openroad.log")],
                          capture_output=True, text=True, timeout=600, env=environment)


def wrapped(tmp_path, body):
    """A PATH whose openroad is the shell text body, in which $real names the installed OpenROAD."""
    real = shutil.which("openroad")
    assert real, "openroad is not on PATH"
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "openroad"
    script.write_text("#!/bin/sh\nreal=%s\n%s\n" % (shlex.quote(real), body))
    script.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


# bad LEF files

def test_openroad_refuses_a_pin_port_with_no_access_point(tmp_path):
    # The port is narrower than Metal2's width, so pin access gives it no point; the pin's other
    # port keeps OpenROAD from stopping with DRT-0073, which leaves the count as the only sign.
    run = openroad(tmp_path, case("openroad_no_access.lef"))
    assert run.returncode == 1
    assert run.stdout.splitlines()[0] == "pin ports with no access point: 1 (#macroNoAp)"
    assert "OpenROAD did not read and place lef_case cleanly (exit 0)" in run.stdout


def test_openroad_refuses_a_block_moved_outside_its_size_by_its_origin(tmp_path):
    run = openroad(tmp_path, case("openroad_origin.lef"))
    assert run.returncode == 1
    assert "ERROR: pin VDD reaches outside the block: 1000 820 7000 1020 against 0 0 6000 4000" in run.stdout


def test_openroad_names_the_line_of_a_garbled_lef(tmp_path):
    run = openroad(tmp_path, case("openroad_garbled.lef"))
    assert run.returncode == 1
    assert "Lef parser has encountered an error in file %s at line 25, on token ;." % case("openroad_garbled.lef") \
        in run.stdout


# runs that end badly

def test_openroad_refuses_a_failing_exit_after_a_clean_log(tmp_path):
    run = openroad(tmp_path, case("lef_good.lef"), wrapped(tmp_path, '"$real" "$@"\nexit 139'))
    log = open(tmp_path / "openroad.log").read()
    assert re.search(r"^placed lef_case, ", log, re.MULTILINE)
    assert re.search(r"^#macroNoAp *= 0$", log, re.MULTILINE)
    assert run.returncode == 1
    assert run.stdout == ("%s: OpenROAD did not read and place lef_case cleanly (exit 139); see %s\n"
                          % (case("lef_good.lef"), tmp_path / "openroad.log"))


def test_openroad_refuses_a_log_with_no_access_point_count(tmp_path):
    run = openroad(tmp_path, case("lef_good.lef"), wrapped(tmp_path, '"$real" "$@" | grep -v "^#macroNoAp"'))
    assert re.search(r"^placed lef_case, ", open(tmp_path / "openroad.log").read(), re.MULTILINE)
    assert run.returncode == 1
    assert run.stdout.splitlines()[0] == "pin access printed no #macroNoAp count"
