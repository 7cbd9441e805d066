# ----------------------------------------------------------------------------
# test_model.py                Verilated loop model against its equations
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from harsigma import model, spectrum

FOLDER = model.ROOT / "build" / "model" / "verilated"
HALF_SCALE = 0.35


@pytest.fixture(scope="module")
def folder():
    model.build(FOLDER)
    return FOLDER


def shaped_parameters():
    parameters = model.ideal_parameters()
    parameters.update({
        "gain1": [[-0.45, 1000.0], [-0.2, 2200.0], [0.0, 3000.0], [0.2, 2200.0], [0.45, 1000.0]],
        "gain2": [[-0.3, 1500.0], [0.0, 4000.0], [0.1, 3600.0], [0.3, 2000.0]],
        "k1": 2.0e-4, "k2": -1.0e-4,
        "u1_plus": 0.7042, "u1_minus": -0.6967,
        "w2_plus": 0.1411, "w2_minus": -0.1394,
    })
    return parameters


# ----------------------------------------------------------------------------
# Bit-exact against the Python loop
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["ideal", "shaped", "swapped"])
def test_model_matches_the_reference_loop_bit_for_bit(folder, case):
    parameters = model.ideal_parameters() if case == "ideal" else shaped_parameters()
    if case == "swapped":
        parameters.update({"w2_plus": -0.14, "w2_minus": 0.14})
    cycles = 2 ** 15
    tone = spectrum.coherent_bin(cycles)
    arguments = (cycles, 0.003, HALF_SCALE, tone, 0.01, -0.02)
    bits = model.run(parameters, folder, *arguments)
    assert bits.size == cycles
    assert np.array_equal(bits, model.reference_loop(parameters, *arguments))


def test_states_decide_the_bits(folder):
    bits, states = model.run(shaped_parameters(), folder, 4096, 0.0, HALF_SCALE, 3, states=True)
    assert states.shape == (4096, 2)
    assert np.array_equal(bits, np.where(states[:, 1] >= 0.0, 1, -1))
    assert np.all(np.abs(states[:, 0]) <= 0.45)


def test_reference_loop_refuses_noise():
    parameters = dict(model.ideal_parameters(), noise1_rms_v=1e-5)
    with pytest.raises(model.ModelError):
        model.reference_loop(parameters, 100, 0.0, HALF_SCALE, 1)


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def test_ideal_loop_sndr_at_minus_6_dbfs(folder):
    cycles = 2 ** 18
    tone = spectrum.coherent_bin(cycles)
    result = spectrum.measure(model.run(model.ideal_parameters(), folder, cycles, 0.0, HALF_SCALE, tone), tone)
    assert 80.0 < result["sndr_db"] < 90.0
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.05)


def test_swapped_dac_into_integ2_runs_away_without_an_error(folder):
    cycles = 2 ** 18
    tone = spectrum.coherent_bin(cycles)
    parameters = dict(model.ideal_parameters(), w2_plus=-0.14, w2_minus=0.14)
    bits, states = model.run(parameters, folder, cycles, 0.0, HALF_SCALE, tone, states=True)
    assert spectrum.measure(bits, tone)["sndr_db"] < 40.0
    assert np.max(np.abs(states)) <= 0.6


# ----------------------------------------------------------------------------
# Noise and mismatch
# ----------------------------------------------------------------------------

def test_noise_follows_its_seed(folder):
    parameters = dict(model.ideal_parameters(), noise1_rms_v=50e-6, noise2_rms_v=200e-6, noise_seed=7)
    first = model.run(parameters, folder, 8192, 0.0, HALF_SCALE, 5)
    again = model.run(parameters, folder, 8192, 0.0, HALF_SCALE, 5)
    other = model.run(dict(parameters, noise_seed=8), folder, 8192, 0.0, HALF_SCALE, 5)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_mismatch_follows_its_seed(folder):
    parameters = dict(model.ideal_parameters(), sigma_cs1=2e-3, sigma_cf1=2e-3, sigma_cs2=2e-3,
                      sigma_cd2=2e-3, sigma_cf2=2e-3, mismatch_seed=3, input_cm_v=0.05)
    nominal = model.run(model.ideal_parameters(), folder, 8192, 0.0, HALF_SCALE, 5)
    first = model.run(parameters, folder, 8192, 0.0, HALF_SCALE, 5)
    again = model.run(parameters, folder, 8192, 0.0, HALF_SCALE, 5)
    other = model.run(dict(parameters, mismatch_seed=4), folder, 8192, 0.0, HALF_SCALE, 5)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, nominal)
    assert not np.array_equal(first, other)


# ----------------------------------------------------------------------------
# Broken parameter files
# ----------------------------------------------------------------------------

def broken(change):
    parameters = model.ideal_parameters()
    change(parameters)
    return parameters


@pytest.mark.parametrize("parameters", [
    broken(lambda p: p.update(rs3=0.1)),
    broken(lambda p: p.pop("rd2")),
    broken(lambda p: p.update(gain1=[[0.6, 1e9], [-0.6, 1e9]])),
    broken(lambda p: p.update(gain2=[])),
    broken(lambda p: p.update(gain2=[[0.0, 1e9]])),
    broken(lambda p: p.update(gain1=[[-0.6, 1e9], [0.0, -5.0], [0.6, 1e9]])),
    broken(lambda p: p.update(k1=float("nan"))),
    broken(lambda p: p.update(rs1=float("inf"))),
    broken(lambda p: p.update(rs1="0.2x")),
    broken(lambda p: p.update(noise_seed=1.5)),
], ids=["unknown", "missing", "unsorted", "empty", "one_point", "negative_gain", "nan", "inf",
        "garbled", "seed"])
def test_a_broken_parameter_file_raises(folder, parameters):
    with pytest.raises(model.ModelError):
        model.run(parameters, folder, 1000, 0.0, HALF_SCALE, 1)


def test_ideal_case_file_holds_the_ideal_parameters():
    text = (model.ROOT / "tests" / "cases" / "model_ideal.json").read_text()
    assert json.loads(text)["parameters"] == model.ideal_parameters()
