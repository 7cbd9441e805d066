# ----------------------------------------------------------------------------
# test_ota1_netlist.py         ota1 schematic against its golden netlist
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
GOLDEN = ROOT / "tests" / "cases" / "ota1_netlist.spice"

# Internal nets that benches and the layout refer to by name. Every other
# internal net may be renamed, as long as the renaming is one to one.
NAMED = {"TAIL", "FOLDP", "FOLDN", "GCP", "GCN", "SRCP", "SRCN",
         "VBN", "VBPC", "LSP", "LSN", "VBCM"}
PARAMETERS = ("w", "l", "ng", "m")

# ----------------------------------------------------------------------------
# Netlist parsing and comparison
# ----------------------------------------------------------------------------


def parse(text):
    """Return (ports, pin lines, devices) of a top-level xschem netlist."""
    ports, pins, devices = None, [], {}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "**.subckt":
            ports = fields[2:]
        elif re.match(r"\*\.(i|o|io)pin$", fields[0]):
            pins.append(" ".join(fields))
        elif not fields[0].startswith(("*", ".")):
            name = fields[0]
            assert name not in devices, f"{name} appears twice"
            plain = [field for field in fields[1:] if "=" not in field]
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices[name] = {
                "nets": plain[:-1],
                "model": plain[-1],
                "parameters": {key: values.get(key) for key in PARAMETERS},
            }
    assert ports is not None, "no .subckt line"
    return ports, sorted(pins), devices


def differences(golden_text, text, named=NAMED):
    """List every way the second netlist differs from the golden one."""
    golden_ports, golden_pins, golden = parse(golden_text)
    ports, pins, devices = parse(text)
    found = []
    if ports != golden_ports:
        found.append(f"ports {ports} instead of {golden_ports}")
    if pins != golden_pins:
        found.append("pin directions differ")
    if sorted(devices) != sorted(golden):
        found.append(f"devices {sorted(devices)} instead of {sorted(golden)}")
        return found

    fixed = set(golden_ports) | set(named)
    forward, backward = {}, {}
    for name in sorted(golden):
        want, have = golden[name], devices[name]
        if have["model"] != want["model"]:
            found.append(f"{name}: model {have['model']} instead of {want['model']}")
        if have["parameters"] != want["parameters"]:
            found.append(f"{name}: {have['parameters']} instead of {want['parameters']}")
        if len(have["nets"]) != len(want["nets"]):
            found.append(f"{name}: {len(have['nets'])} terminals instead of {len(want['nets'])}")
            continue
        for terminal, (old, new) in enumerate(zip(want["nets"], have["nets"])):
            if old in fixed or new in fixed:
                if old != new:
                    found.append(f"{name} terminal {terminal}: {new} instead of {old}")
            elif forward.setdefault(old, new) != new or backward.setdefault(new, old) != old:
                found.append(f"{name} terminal {terminal}: {new} breaks the map of {old}")
    return found


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    home = tmp_path_factory.mktemp("home")
    (home / ".xschem").mkdir()
    folder = tmp_path_factory.mktemp("netlist")

    # same command line as the Makefile rule build/netlists/%.spice
    done = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(KIT / "libs.tech" / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory", "-o", str(folder), "-N", "ota1.spice", "xschem/ota1.sch"],
        cwd=ROOT, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    path = folder / "ota1.spice"
    assert path.exists(), done.stdout + done.stderr
    return path.read_text()


def test_schematic_matches_golden_netlist(netlist):
    assert differences(GOLDEN.read_text(), netlist) == []


def test_merged_nets_are_caught():
    golden = GOLDEN.read_text()
    assert differences(golden, golden) == []

    merged = re.sub(r"\bGCN\b", "GCP", golden)
    assert merged != golden
    assert differences(golden, merged)

    # with only the ports fixed, a renamed net passes and a merged one fails
    renamed = re.sub(r"\bGCN\b", "net1", golden)
    assert differences(golden, renamed, named=()) == []
    assert differences(golden, merged, named=())
