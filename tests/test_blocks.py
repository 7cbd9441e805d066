# ----------------------------------------------------------------------------
# test_blocks.py               known-answer tests of the block simulations
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from harsigma import blocks

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Noise of the bench's own elements
# ----------------------------------------------------------------------------

# An amplifier whose only noise is a 10 kohm resistor in series with its
# input, in an integrator of Cs = 2 pF and Cf = 10 pF whose summing node has
# a 100 Mohm DC path, as the OTA loops have.
NOISE_DECK = """noise share test
.subckt amp inp inn out
rn      inp x 10k
e1      out 0 inn x 1e4
.ends amp

.subckt loop sig out rpath=100Meg
vnoise  spin sp dc 0 ac 1
xota    spin 0 out amp
cs      sig sp 2p
cf      sp out 10p
rdc     sp 0 {rpath} NOISY
.ends loop

vsig    sig 0 0
x1n     sig out loop

.control
noise v(out) v.x1n.vnoise dec 20 20 20k 1
print all
.endc
.end
"""


def noise_run(tmp_path, noisy):
    deck = NOISE_DECK.replace("NOISY", "" if noisy else "noisy=0")
    (tmp_path / "noise.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    blocks_found = blocks.noise_blocks(result.stdout)
    assert len(blocks_found) == 1
    return blocks_found[0], blocks.loop_elements(deck)


def test_noiseless_dc_path_leaves_the_amplifier_noise(tmp_path):
    block, elements = noise_run(tmp_path, noisy=False)
    own, total = blocks.ota_noise(block, "x1n", "loop", {"amp"}, elements)
    # 4kTR of 10 kohm at 27 C over 20 Hz to 20 kHz
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e4 * (20e3 - 20))
    assert own == pytest.approx(expected, rel=0.02)
    assert own == pytest.approx(total, rel=1e-6)


def test_noisy_dc_path_fails_the_share_check(tmp_path):
    block, elements = noise_run(tmp_path, noisy=True)
    with pytest.raises(blocks.BlockError, match="rdc"):
        blocks.ota_noise(block, "x1n", "loop", {"amp"}, elements)


def test_device_totals_drop_sub_generators():
    block = {"": 3.0, "r1": 2.0, "r1_thermal": 2.0, "r1_1overf": 0.0, "n.x.m1.nmos": 1.0,
             "n.x.m1.nmos_flicker": 0.9}
    assert blocks.device_totals(block) == {"r1": 2.0, "n.x.m1.nmos": 1.0}


def test_noise_contribution_before_a_total_fails():
    with pytest.raises(blocks.BlockError):
        blocks.noise_blocks("inoise_total_r1 = 1e-6\n")


def test_loop_elements_of_the_ota_loops_name_their_cells():
    elements = blocks.loop_elements()
    assert elements["loop1"]["xota"] == "ota1"
    assert elements["loop2"]["xota"] == "ota2"
    assert elements["loop1"]["rdcp"] == "r"
    assert elements["loop1"]["xload"] == "sg13_lv_pmos"


# ----------------------------------------------------------------------------
# OTA tables
# ----------------------------------------------------------------------------

def ota_log(levels, gains1, gains2):
    lines = []
    for level, one, two in zip(levels, gains1, gains2):
        lines += [f"output {level:g} {level:g}", f"gain {one:g} {two:g}"]
    return "\n".join(lines)


def test_ota_tables_sort_and_drop_the_repeated_zero():
    levels = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.0, -0.1, -0.2, -0.3, -0.4, -0.5]
    gains1 = [3000, 2900, 2800, 2700, 2600, 2500, 3000, 2950, 2850, 2750, 2650, 2550]
    gains2 = [g + 1000 for g in gains1]
    table1, table2 = blocks.ota_tables(ota_log(levels, gains1, gains2))
    assert [row[0] for row in table1] == pytest.approx([-0.5, -0.4, -0.3, -0.2, -0.1, 0, 0.1, 0.2, 0.3, 0.4, 0.5])
    assert table1[0][1] == 2550 and table1[-1][1] == 2500
    assert table2[5][1] == 4000
    assert blocks.gain_at(table1, 0.05) == pytest.approx(2950)


def test_ota_tables_fail_on_a_gain_below_one_or_a_garbled_line():
    levels = [0.05 * index for index in range(12)]
    with pytest.raises(blocks.BlockError):
        blocks.ota_tables(ota_log(levels, [1000] * 11 + [0.5], [1000] * 12))
    with pytest.raises(blocks.BlockError):
        blocks.ota_tables(ota_log(levels, [1000] * 12, [1000] * 12).replace("gain 1000", "gain x", 1))
    with pytest.raises(blocks.BlockError):
        blocks.ota_tables(ota_log(levels[:5], [1000] * 5, [1000] * 5))


# ----------------------------------------------------------------------------
# DAC weights
# ----------------------------------------------------------------------------

PERIOD = blocks.PERIOD


def dac_waveforms(c2, b2, w2_plus, w2_minus, u1_plus, u1_minus, cycles=16, start=2.0e-6, v2_start=0.0):
    """The dac deck's vectors for an ideal integ2 under an alternating bit,
    v1 held at a small offset, each state changing 10 ns into PH2."""
    time = np.arange(0, start + (cycles + 1) * PERIOD, 0.25e-9)
    phase = (time - start) % PERIOD
    cycle = np.floor((time - start) / PERIOD).astype(int)
    vdd = 1.2
    ph1 = np.where((phase > 5e-9) & (phase < PERIOD / 2 - 5e-9), vdd, 0.0)
    ph2 = np.where((phase > PERIOD / 2 + 5e-9) & (phase < PERIOD - 5e-9), vdd, 0.0)
    # bit of cycle k is set a quarter period in, and is +1 on even cycles
    bit_cycle = np.where(phase >= PERIOD / 4, cycle, cycle - 1)
    bit = np.where(bit_cycle % 2 == 0, vdd, 0.0)
    v1 = 1e-3
    states = [v2_start]
    for index in range(cycles + 2):
        d = 1 if index % 2 == 0 else -1
        states.append(c2 * states[-1] + b2 * v1 - (w2_plus if d > 0 else w2_minus))
    updated = np.where(phase >= PERIOD / 2 + 10e-9, cycle + 1, cycle)
    v2 = np.array(states)[np.clip(updated, 0, len(states) - 1)]
    level = np.where(bit > vdd / 2, u1_plus, u1_minus)
    return {"time": time, "ph1": ph1, "ph2": ph2, "bit": bit, "v1p": np.full_like(time, 0.6 + v1 / 2),
            "v1n": np.full_like(time, 0.6 - v1 / 2), "v2p": 0.6 + v2 / 2, "v2n": 0.6 - v2 / 2,
            "botp": 0.6 + level / 2, "botn": 0.6 - level / 2}


def test_dac_weights_are_recovered_from_an_ideal_integrator():
    data = dac_waveforms(0.99986, 0.5034, 0.14132, -0.13891, 0.70, -0.6995)
    found = blocks.dac_levels(data, 0.99986, 0.5034)
    assert found["w2_plus"] == pytest.approx(0.14132, rel=1e-3)
    assert found["w2_minus"] == pytest.approx(-0.13891, rel=1e-3)
    assert found["u1_plus"] == pytest.approx(0.70, rel=1e-6)
    assert found["u1_minus"] == pytest.approx(-0.6995, rel=1e-6)


def test_swapped_dac_weights_keep_their_signs():
    data = dac_waveforms(0.99986, 0.5034, -0.14132, 0.14132, 0.70, -0.70, v2_start=0.0)
    found = blocks.dac_levels(data, 0.99986, 0.5034)
    assert found["w2_plus"] == pytest.approx(-0.14132, rel=1e-3)
    assert found["w2_minus"] == pytest.approx(0.14132, rel=1e-3)


def test_a_state_beyond_the_fitted_range_fails():
    data = dac_waveforms(0.99986, 0.5034, 0.14132, -0.14132, 0.70, -0.70, v2_start=0.4)
    with pytest.raises(blocks.BlockError, match="0.3 V"):
        blocks.dac_levels(data, 0.99986, 0.5034)


# ----------------------------------------------------------------------------
# Capacitors, decks and logs
# ----------------------------------------------------------------------------

def units(path, pattern):
    found = []
    for line in Path(path).read_text().splitlines():
        match = re.match(pattern, line)
        if match:
            found.append((match.group(1), match.group(2)))
    return found


def test_capacitor_deck_holds_the_integrators_units():
    deck = ROOT / "benches" / "blocks" / "caps.sp"
    geometry = r"x{}\w*\s+\S+\s+\S+\s+cap_cmim\s+w=([\d.]+u)\s+l=([\d.]+u)"
    for bank, source, name in (("cs1", "integ1", "csp"), ("cf1", "integ1", "cfp"), ("cs2", "integ2", "csp"),
                               ("cd2", "integ2", "cdp"), ("cf2", "integ2", "cfp")):
        assert units(deck, geometry.format(bank)) == units(ROOT / "spice" / f"{source}.spice",
                                                           geometry.format(name)), bank


def test_mismatch_sigmas_follow_the_unit_areas():
    sigma = blocks.mismatch_sigmas()
    assert sigma["cs1"] == pytest.approx(0.01 / 25.765 / math.sqrt(2))
    assert sigma["cf1"] == pytest.approx(0.01 / 25.765 / math.sqrt(10))
    assert sigma["cd2"] == pytest.approx(0.01 / 8.15)


def test_capacitances_need_every_bank():
    log = "capacitance cs1 2e-12\ncapacitance cf1 1e-11\ncapacitance cs2 2.5e-13\ncapacitance cd2 1e-13\n"
    with pytest.raises(blocks.BlockError, match="cf2"):
        blocks.capacitances(log)
    assert blocks.capacitances(log + "capacitance cf2 5e-13\n")["cf2"] == 5e-13


def test_assemble_puts_models_and_cells_first_and_makes_includes_absolute(tmp_path):
    deck = tmp_path / "benches" / "deck.sp"
    deck.parent.mkdir()
    deck.write_text("title line\n.include ../spice/top.spice\nr1 a 0 1k\n")
    text = blocks.assemble(deck, "/run/header.spice", "/run/cells.spice").splitlines()
    assert text[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert text[3] == f".include {(tmp_path / 'spice' / 'top.spice').resolve()}"


@pytest.mark.parametrize("line", ["Warning: redefinition of .subckt dac, ignored",
                                  "Error: no such vector ph1", "Note: transient op started",
                                  "gmin stepping failed"])
def test_log_problems_void_a_block(line):
    assert blocks.log_problem(f"Circuit: x\n{line}\nNo. of Data Rows : 9\n")


def test_clean_log_has_no_problem():
    assert blocks.log_problem("Circuit: x\nNo. of Data Rows : 9\n") is None


def test_integrator_coefficients():
    b, c = blocks.integrator(1000.0, 0.2, 0.2, 0.0)
    assert c == pytest.approx(1 - 0.2 / 1000 / (1 + 1.2 / 1000))
    assert b == pytest.approx(0.2 / (1 + 1.2 / 1000))
    assert blocks.integrator(1000.0, 0.2, 0.2, 1e-5)[1] == pytest.approx(c + 1e-5)


def test_gmin_stepping_is_accepted_only_after_the_first_point():
    done = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    late = f"output 0 0\ngain 3000 4000\n{done}output 0.4 0.4\ngain 2000 1000\n"
    early = f"{done}output 0 0\ngain 3000 4000\n"
    assert blocks.log_problem(late, gmin_after="gain ") is None
    assert blocks.log_problem(early, gmin_after="gain ")
    assert blocks.log_problem(late)
    broken = "output 0 0\ngain 3000 4000\nNote: Starting dynamic gmin stepping\nWarning: gmin stepping failed\n"
    assert blocks.log_problem(broken, gmin_after="gain ")
