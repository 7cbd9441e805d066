# ----------------------------------------------------------------------------
# test_fingers.py              known-answer tests of the finger joining
# ----------------------------------------------------------------------------

import pytest

from harsigma import fingers

NETLIST = """* amp, extracted by Magic
.subckt amp D S G B OUT
X0 D G S B sg13_lv_nmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.13u pre_layout=0
X1 S G D B sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X2 D G S B sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.13u pre_layout=0
X3 S G D B sg13_lv_nmos ad=0.85p pd=5.68u as=0.475p
+ ps=2.88u w=2.5u l=0.13u pre_layout=0
X4 D G S B sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X5 OUT G S B sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=5u l=0.5u pre_layout=0
X6 OUT B cap_cmim l=25.765u w=25.765u
Cw0 D S 1.5f
.ends amp
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XJ"):
            params = dict(word.split("=") for word in words[6:])
            found[(*words[1:6], params["w"])] = params
    return found


def test_fingers_of_one_device_become_one_multiplied_device():
    text, (count, joined) = fingers.join_netlist(NETLIST, "amp")
    assert (count, joined) == (6, 3)
    four = devices(text)[("D", "G", "S", "B", "sg13_lv_nmos", "2.5u")]
    assert four["m"] == "4"
    assert four["w"] == "2.5u" and four["l"] == "0.13u"
    assert float(four["ad"]) == pytest.approx(1.9e-12 / 4)
    assert float(four["as"]) == pytest.approx(2.65e-12 / 4)
    assert float(four["pd"]) == pytest.approx(11.52e-6 / 4)
    assert float(four["ps"]) == pytest.approx(17.12e-6 / 4)


def test_other_sizes_and_terminals_stay_apart():
    text, _ = fingers.join_netlist(NETLIST, "amp")
    found = devices(text)
    narrow = [params for params in found.values() if params["w"] == "2u"]
    assert len(narrow) == 1 and "m" not in narrow[0]
    assert "m" not in found[("OUT", "G", "S", "B", "sg13_lv_pmos", "5u")]
    assert "X6 OUT B cap_cmim" in text and "Cw0 D S 1.5f" in text


def test_reversed_finger_swaps_its_junctions():
    text, _ = fingers.join_netlist(NETLIST.replace("X5 OUT G S B", "X5 S G OUT B"), "amp")
    pmos = devices(text)[("OUT", "G", "S", "B", "sg13_lv_pmos", "5u")]
    assert float(pmos["ad"]) == pytest.approx(2e-12)
    assert float(pmos["as"]) == pytest.approx(1e-12)


def test_missing_subcircuit_fails():
    with pytest.raises(fingers.FingerError):
        fingers.join_netlist(NETLIST, "other")


def test_unterminated_subcircuit_fails():
    with pytest.raises(fingers.FingerError):
        fingers.join_netlist(NETLIST.replace(".ends amp\n", ""), "amp")


def test_garbled_value_fails():
    with pytest.raises(fingers.FingerError):
        fingers.join_netlist(NETLIST.replace("ad=0.4p", "ad=0.4q"), "amp")


def test_missing_junction_fails():
    with pytest.raises(fingers.FingerError):
        fingers.join_netlist(NETLIST.replace(" ad=0.4p", ""), "amp")


def test_cell_without_transistors_fails():
    bare = "* amp, extracted by Magic\n.subckt amp A B\nC1 A B 1f\n.ends amp\n"
    with pytest.raises(fingers.FingerError):
        fingers.join_netlist(bare, "amp")


def test_command_refuses_a_netlist_not_from_magic(tmp_path):
    source = tmp_path / "amp.spice"
    source.write_text(NETLIST.replace("extracted by Magic", "written by hand"))
    assert fingers.main(["amp", str(source), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_the_joined_netlist(tmp_path):
    source = tmp_path / "amp.spice"
    source.write_text(NETLIST)
    target = tmp_path / "joined" / "amp.spice"
    assert fingers.main(["amp", str(source), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* amp, extracted by Magic, with its 6 transistor fingers joined into 3 devices")
    assert text.count(".subckt amp") == 1 and "m=4" in text


# ----------------------------------------------------------------------------
# Against the kit's model
# ----------------------------------------------------------------------------
# Four fingers as Magic writes them, two of them reversed, against the same
# fingers joined, in one ngspice deck: drain current at DC, and the drain and
# source currents for an AC drive on the gate and on the drain.

SEPARATE = """.subckt four D G S B
X0 D G S B sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.5u pre_layout=0
X1 S G D B sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X2 D G S B sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
X3 S G D B sg13_lv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.5u pre_layout=0
.ends four
"""


def run_pair(tmp_path, drive):
    import os
    import shutil
    import subprocess
    root = fingers.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if shutil.which("ngspice") is None or not root.is_dir():
        pytest.fail("ngspice and the ihp-sg13g2 kit are needed")
    joined, _ = fingers.join_netlist(SEPARATE, "four")
    gate_ac, drain_ac = ("ac 1", "") if drive == "gate" else ("", "ac 1")
    deck = f"""finger joining against the kit model
.lib {root}/models/cornerMOSlv.lib mos_tt
{SEPARATE}
{joined.replace('.subckt four', '.subckt joined').replace('.ends four', '.ends joined')}
vg g 0 dc 0.55 {gate_ac}
vd1 d1 0 dc 0.5 {drain_ac}
vd2 d2 0 dc 0.5 {drain_ac}
vs1 s1 0 dc 1.1
vs2 s2 0 dc 1.1
vb b 0 dc 1.2
x1 d1 g s1 b four
x2 d2 g s2 b joined
.control
op
print i(vd1) i(vd2)
ac lin 1 10meg 10meg
print imag(i(vd1))
print imag(i(vd2))
print imag(i(vs1))
print imag(i(vs2))
.endc
.end
"""
    (tmp_path / ".spiceinit").write_text(
        "".join(f"osdi {root}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc")))
    (tmp_path / "pair.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120).stdout
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 3 and words[-2] == "=":
            values[words[0]] = float(words[-1])
    return values


@pytest.mark.parametrize("drive", ["gate", "drain"])
def test_joined_fingers_match_separate_fingers_in_ngspice(tmp_path, drive):
    values = run_pair(tmp_path, drive)
    for separate, joined in (("i(vd1)", "i(vd2)"), ("imag(i(vd1))", "imag(i(vd2))"), ("imag(i(vs1))", "imag(i(vs2))")):
        assert separate in values and joined in values, f"ngspice printed no {separate} or {joined}"
        assert values[separate] != 0
        assert values[joined] == pytest.approx(values[separate], rel=1e-6)
