# ----------------------------------------------------------------------------
# test_leaf_netlists.py     every xschem leaf against its golden netlist
# ----------------------------------------------------------------------------
# The golden netlists in tests/cases/netlists are written by `make golden`.
# Ports and the named internal nets below must keep their names; every other
# net may be renamed, as long as the renaming is one to one over the device
# terminals. Model and every parameter of each device must stay as they are.
# The leaves hold kit devices only (no gate cells of their own), so no
# flattening is needed; a leaf that instantiates a subcircuit fails here.

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
GOLDEN = ROOT / "tests" / "cases" / "netlists"
LEAVES = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
KIT_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"}

# Internal nets that a deck, a post script, the layout script or a planted
# fault names: the ota bench's .nodeset lines (xota.*, xbias.*), the OTA net
# list of layout/integ1.py and the hunks of tests/cases/dac_swap.patch.
NAMED = {
    "ota1": {"TAIL", "FOLDP", "FOLDN", "GCP", "GCN", "SRCP", "SRCN", "VBN", "VBPC", "LSP", "LSN"},
    "ota2": {"TAIL", "FOLDP", "FOLDN", "GCP", "GCN", "SRCP", "SRCN", "VBN", "VBPC"},
    "bias": {"N1", "PG", "Y", "RS", "D1", "D2", "ST", "DET", "RD", "DX", "DETB", "DETC", "DETD",
             "NP", "GOOD", "RSTX", "NS", "VT"},
    "dac": {"HIGHNB", "HIGHPB", "LOWN", "LOWP"},
}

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
        elif fields[0].lower() == ".subckt":
            raise AssertionError(f"subcircuit {fields[1]} defined inside the leaf")
        elif not fields[0].startswith(("*", ".")):
            name = fields[0]
            assert name not in devices, f"{name} appears twice"
            plain = [field for field in fields[1:] if "=" not in field]
            values = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            devices[name] = {"nets": plain[:-1], "model": plain[-1], "parameters": values}
    assert ports is not None, "no .subckt line"
    return ports, sorted(pins), devices


def differences(golden_text, text, named=()):
    """List every way the second netlist differs from the golden one."""
    golden_ports, golden_pins, golden = parse(golden_text)
    ports, pins, devices = parse(text)
    found = []
    if ports != golden_ports:
        found.append(f"ports {ports} instead of {golden_ports}")
    if pins != golden_pins:
        found.append("pin directions differ")
    for name, device in sorted(devices.items()):
        if device["model"] not in KIT_MODELS:
            found.append(f"{name}: {device['model']} is not a kit device")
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


def netlist_of(sheet, folder, home):
    """Netlist one sheet with the command line of the Makefile rule build/netlists/%.spice."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    (home / ".xschem").mkdir(exist_ok=True)
    done = subprocess.run(
        [xschem, "-n", "-s", "-q", "-x", "--rcfile", str(KIT / "libs.tech" / "xschem" / "xschemrc"),
         "--tcl", "set undo_type memory", "-o", str(folder), "-N", sheet.stem + ".spice", str(sheet)],
        cwd=ROOT, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    path = folder / (sheet.stem + ".spice")
    assert path.exists(), done.stdout + done.stderr
    return path.read_text()


def sheet_labels(text):
    """Net names that labels and pins of an xschem sheet carry."""
    return set(re.findall(r"^C \{(?:lab_pin|lab_wire|ipin|opin|iopin)\.sym\}.*?\blab=([^\s}]+)", text, re.M))


def listed_nets(text):
    """The named internal nets that a sheet's description lists."""
    match = re.search(r"Named internal nets: ([^}\n]*)", text)
    assert match, "the description has no line 'Named internal nets: ...'"
    words = match.group(1).replace(",", " ").split()
    return set() if words == ["none"] else set(words)


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    home = tmp_path_factory.mktemp("home")
    folder = tmp_path_factory.mktemp("netlist")
    return {leaf: netlist_of(ROOT / "xschem" / f"{leaf}.sch", folder, home) for leaf in LEAVES}


def test_every_leaf_has_a_golden_netlist():
    assert LEAVES
    assert sorted(path.stem for path in GOLDEN.glob("*.spice")) == LEAVES


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_matches_golden_netlist(netlists, leaf):
    golden = (GOLDEN / f"{leaf}.spice").read_text()
    assert differences(golden, netlists[leaf], NAMED.get(leaf, ())) == []


@pytest.mark.parametrize("leaf", LEAVES)
def test_leaf_is_drawn_with_wires(leaf):
    text = (ROOT / "xschem" / f"{leaf}.sch").read_text()
    assert re.search(r"^N ", text, re.M), f"{leaf}.sch has no wire"
    ports, _, _ = parse((GOLDEN / f"{leaf}.spice").read_text())
    named = NAMED.get(leaf, set())
    assert listed_nets(text) == named
    # labels sit on ports and on the named nets only
    assert sheet_labels(text) - set(ports) - named == set()


def test_merged_nets_are_caught():
    golden = (GOLDEN / "ota1.spice").read_text()
    assert differences(golden, golden, NAMED["ota1"]) == []

    merged = re.sub(r"\bGCN\b", "GCP", golden)
    assert merged != golden
    assert differences(golden, merged, NAMED["ota1"])

    # with only the ports fixed, a renamed net passes and a merged one fails
    renamed = re.sub(r"\bGCN\b", "net1", golden)
    assert differences(golden, renamed) == []
    assert differences(golden, merged)


@pytest.mark.parametrize("leaf", ["cmfb1", "comparator", "clockgen"])
def test_merged_unnamed_nets_are_caught(leaf):
    # two internal nets that no file names, joined into one, must fail
    golden = (GOLDEN / f"{leaf}.spice").read_text()
    ports, _, devices = parse(golden)
    internal = sorted({net for device in devices.values() for net in device["nets"]}
                      - set(ports) - NAMED.get(leaf, set()))
    assert len(internal) >= 2
    first, second = internal[:2]
    merged = "\n".join(
        " ".join(first if field == second else field for field in line.split())
        if line and not line.startswith("*") else line
        for line in golden.splitlines())
    assert merged != golden
    assert differences(golden, merged, NAMED.get(leaf, ()))


def test_a_drawn_sheet_with_merged_nets_fails(tmp_path):
    # the same through xschem: every unlabelled net of a wire-drawn copy of
    # ota1.sch that reaches GCN's wires is relabelled GCP
    sheet = (ROOT / "xschem" / "ota1.sch").read_text()
    assert "lab=GCN" in sheet
    copy = tmp_path / "ota1.sch"
    copy.write_text(sheet.replace("lab=GCN", "lab=GCP"))
    home = tmp_path / "home"
    home.mkdir()
    folder = tmp_path / "out"
    folder.mkdir()
    text = netlist_of(copy, folder, home)
    assert differences((GOLDEN / "ota1.spice").read_text(), text, NAMED["ota1"])
