# ----------------------------------------------------------------------------
# test_testbench.py            xschem testbench netlisted and run briefly
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
TESTBENCH = ROOT / "xschem" / "testbench" / "harsigma_tb.sch"
TSTOP = "20n"

ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|error:|aborted|timestep too small|"
                   r"unable to open|could not find|can't find|unknown subckt")


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Netlist the testbench with a short tstop, run it, and return (folder, log)."""
    home = tmp_path_factory.mktemp("home")
    folder = tmp_path_factory.mktemp("run")
    (home / ".xschem").mkdir()
    environment = dict(
        os.environ,
        HOME=str(home),
        PDK_ROOT=str(PDK_ROOT),
        PDK="ihp-sg13g2",
        XSCHEM_USER_LIBRARY_PATH=str(ROOT / "xschem"),
        SPICE_USERINIT_DIR=str(KIT / "libs.tech" / "ngspice"),
        OMP_NUM_THREADS="1",
    )
    xschem, ngspice, make = tool("xschem"), tool("ngspice"), tool("make")

    # leaf subcircuits
    subprocess.run([make, "-s", "fixtures"], cwd=ROOT, env=environment, check=True, timeout=300)

    # netlist
    done = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(KIT / "libs.tech" / "xschem" / "xschemrc"),
         "--tcl", f"set undo_type memory; set tstop {TSTOP}",
         "-o", str(folder), "-N", "harsigma_tb.spice", str(TESTBENCH)],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (folder / "harsigma_tb.spice").exists(), done.stdout + done.stderr

    # transient
    done = subprocess.run([ngspice, "-b", "harsigma_tb.spice"], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / "harsigma_tb.log").write_text(done.stdout)
    assert done.returncode == 0, done.stdout[-2000:]
    return folder, done.stdout


def test_netlist_places_the_symbol(run):
    folder, _ = run
    netlist = (folder / "harsigma_tb.spice").read_text()
    assert re.search(r"(?m)^xdut VDD GND CLK RSTB INP INN VREFP VREFN DOUT harsigma$", netlist)
    assert re.search(r"(?m)^\.include \S+/spice/harsigma\.spice$", netlist)
    assert re.search(r"(?m)^\.param tstop\s*=\s*20n$", netlist)
    for path in re.findall(r"(?m)^\.(?:include|lib)\s+(\S+)", netlist):
        assert Path(path).is_file(), path


def test_run_is_clean(run):
    _, log = run
    assert not [line for line in log.splitlines() if ERROR.search(line)]
    assert "redefinition of .subckt" not in log.lower()


def test_transient_finished(run):
    folder, _ = run
    table = np.loadtxt(folder / "harsigma_tb.txt", skiprows=1, ndmin=2)
    assert table[-1, 0] == pytest.approx(20e-9, rel=1e-6)
