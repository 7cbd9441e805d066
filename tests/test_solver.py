# ----------------------------------------------------------------------------
# test_solver.py               coefficient solver against known cases
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from harsigma import solver

# Low-performance op-amp case of "An Automatic Architecture Generator for
# Sigma-Delta Modulators Considering Component Non-idealities", section 5.2.3
THESIS_B = 0.496
THESIS_C = 0.98
THESIS_LOCAL = 0.0403


def test_thesis_low_performance_case():
    local = solver.local_coefficient(THESIS_B, THESIS_C)
    assert local < 0
    assert abs(local) == pytest.approx(THESIS_LOCAL, abs=5e-5)
    assert THESIS_C + THESIS_B * abs(local) == pytest.approx(1.0, abs=1e-12)


def test_half_share_halves_the_coefficient():
    assert solver.local_coefficient(0.2, 0.9998, share=0.5) == pytest.approx(-0.5 * 2e-4 / 0.2)


@pytest.mark.parametrize("b, c", [(0.0, 0.99), (0.2, 1.2), (0.2, 0.0)])
def test_local_coefficient_rejects_bad_fits(b, c):
    with pytest.raises(ValueError):
        solver.local_coefficient(b, c)


def test_t_network_shrinks_with_the_shunt():
    none, some = solver.t_network(0), solver.t_network(10)
    assert none == pytest.approx(solver.UNIT ** 2 / (2 * solver.UNIT + solver.MID_WIRE))
    assert some < none / 4
    # one square shunt of 100 units has a tenth of their perimeter
    assert solver.shunt_capacitance(100) == pytest.approx(
        100 * solver.UNIT - 90 * 4 * solver.UNIT_SIDE * solver.MIM_FRINGE, rel=1e-3)


def test_solve_holds_k_under_half_the_smallest_leakage_in_both_orders():
    fits = [solver.Fit("a", 0.1996, 0.99980, 0.499, 0.99930), solver.Fit("b", 0.1998, 0.99992, 0.4995, 0.99970)]
    for order in (fits, fits[::-1]):
        result = solver.solve(order)
        assert result["stage1"]["smallest_leakage"] == pytest.approx(8e-5, rel=1e-6)
        assert result["stage2"]["smallest_leakage"] == pytest.approx(3e-4, rel=1e-6)
        for stage in (1, 2):
            solved = result[f"stage{stage}"]
            assert 0 < solved["k"] <= solved["k_target"]
            assert max(solved["compensated"].values()) < 1
            # one unit fewer would overshoot the target
            assert solver.path_k(solved["shunt_units"] - 1, stage) > solved["k_target"]


def test_solve_rejects_a_pole_above_one():
    with pytest.raises(ValueError):
        solver.solve([solver.Fit("a", 0.2, 1.00001, 0.5, 0.999)])


def test_dac_weight_restores_the_ideal_loop():
    dac2, gain = solver.dac_weight(0.2, 1.0, 0.5, 1.0)
    assert dac2 == pytest.approx(0.2, rel=1e-9)
    assert gain == pytest.approx(10.0, rel=1e-9)
    assert np.allclose(solver.ntf_denominator(0.2, 1.0, 0.5, 1.0, dac2, gain), [1, 0, 0], atol=1e-12)


def test_read_fits_rejects_missing_values(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text(json.dumps([{"corner": "tt", "b1": 0.2, "c1": None, "b2": 0.5, "c2": 0.999}]))
    with pytest.raises((ValueError, KeyError)):
        solver.read_fits(path)
    path.write_text(json.dumps([{"corner": "tt", "b1": 0.2, "c1": "0.9999", "b2": 0.5, "c2": 0.999}]))
    with pytest.raises(ValueError):
        solver.read_fits(path)
    path.write_text(json.dumps([{"corner": "tt", "b1": 0.2, "b2": 0.5, "c2": 0.999}]))
    with pytest.raises(KeyError):
        solver.read_fits(path)


def test_a_stage_left_out_at_one_corner_uses_the_others():
    fits = [solver.Fit("a", None, None, 0.5, 0.9997), solver.Fit("b", 0.2, 0.9999, 0.5, 0.9998)]
    result = solver.solve(fits)
    assert result["stage1"]["smallest_leakage"] == pytest.approx(1e-4, rel=1e-6)
    assert result["stage2"]["smallest_leakage"] == pytest.approx(2e-4, rel=1e-6)


def test_generated_file_lists_each_unit(tmp_path):
    result = solver.solve([solver.Fit("tt", 0.1998, 0.9999, 0.4995, 0.99965)])
    text = solver.capacitor_file(result)
    for stage in (1, 2):
        block = text.split(f".subckt lpcaps{stage}")[1].split(".ends")[0]
        assert block.count("cap_cmim") == 2 + (result[f"stage{stage}"]["shunt_units"] > 0)
        assert " m=1" in block and " m=2" not in block


def test_largest_path_ratio_scales_the_units_in_both_orders():
    low = solver.Fit("low", 0.2, 0.99980, 0.5, 0.99940, ratios={1: 0.97, 2: 1.20})
    high = solver.Fit("high", 0.2, 0.99990, 0.5, 0.99970, ratios={1: 1.40, 2: 1.05})
    for order in ([low, high], [high, low]):
        result = solver.solve(order)
        assert result["stage1"]["scale"] == pytest.approx(1.40, rel=1e-12)
        assert result["stage2"]["scale"] == pytest.approx(1.20, rel=1e-12)
        for stage in (1, 2):
            solved = result[f"stage{stage}"]
            scale = solved["scale"]
            assert solved["k"] <= solved["k_target"]
            assert solver.path_k(solved["shunt_units"] - 1, stage, scale) > solved["k_target"]
            assert solved["shunt_units"] > solver.shunt_for(solved["k_target"], stage)


def test_fitted_k_is_compensated_less_bare():
    fit = solver.Fit("tt", 0.2, 0.9999, 0.5, 0.9998, {1: 0.99993, 2: 0.99982}, ratios={1: 1.0, 2: 1.0})
    result = solver.solve([fit])
    assert result["stage1"]["fitted_k"]["tt"] == pytest.approx(3e-5, rel=1e-6)
    assert result["stage2"]["fitted_k"]["tt"] == pytest.approx(2e-5, rel=1e-6)


def test_a_path_ratio_that_lowers_the_pole_is_rejected():
    fit = solver.Fit("tt", 0.2, 0.9999, 0.5, 0.9998, ratios={1: 1.0, 2: -0.1})
    with pytest.raises(ValueError):
        solver.solve([fit])


def test_path_ratios_are_read_from_the_fits(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text(json.dumps([{"corner": "tt", "b1": 0.2, "c1": 0.9999, "b2": 0.5, "c2": 0.9998,
                                 "path1_ratio": 0.97, "path2_ratio": 1.0}]))
    assert solver.read_fits(path)[0].ratios == {1: 0.97, 2: 1.0}


def test_present_units_are_read_back(tmp_path):
    result = solver.solve([solver.Fit("tt", 0.1998, 0.9999, 0.4995, 0.99965)])
    path = tmp_path / "lpcaps.spice"
    path.write_text(solver.capacitor_file(result))
    assert solver.present_units(path) == {stage: result[f"stage{stage}"]["shunt_units"] for stage in (1, 2)}
