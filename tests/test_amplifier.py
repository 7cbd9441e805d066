# ----------------------------------------------------------------------------
# test_amplifier.py            OTA and CMFB bench measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from harsigma import amplifier
from harsigma.measure import MeasureError

# ----------------------------------------------------------------------------
# Operating-point log
# ----------------------------------------------------------------------------

CLEAN_LOG = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 181\n"


def test_clean_log_has_no_fallback():
    assert amplifier.operating_point_fallback(CLEAN_LOG) is None


@pytest.mark.parametrize("line, name", [
    ("Note: Starting dynamic gmin stepping", "gmin stepping"),
    ("Warning: Dynamic gmin stepping failed", "gmin stepping"),
    ("Note: Starting source stepping", "source stepping"),
    ("Note: Transient op started", "a transient operating point"),
])
def test_fallbacks_are_named(line, name):
    assert amplifier.operating_point_fallback(CLEAN_LOG + line + "\n") == name


def test_completed_gmin_stepping_fails(tmp_path):
    stepped = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    (tmp_path / "run.log").write_text(stepped + CLEAN_LOG)
    with pytest.raises(MeasureError):
        amplifier.check_log(tmp_path)
    (tmp_path / "run.log").write_text(CLEAN_LOG)
    amplifier.check_log(tmp_path)


def test_transient_operating_point_fails(tmp_path):
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + CLEAN_LOG)
    with pytest.raises(MeasureError):
        amplifier.check_log(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        amplifier.check_log(tmp_path)


def test_unfinished_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\n")
    with pytest.raises(MeasureError):
        amplifier.check_log(tmp_path)


# ----------------------------------------------------------------------------
# Gain and phase margin
# ----------------------------------------------------------------------------

def test_dc_gain_known_answer():
    frequency = np.array([10.0, 100.0])
    assert amplifier.dc_gain_db(frequency, np.array([1000.0 + 0j, 900.0])) == pytest.approx(60.0)
    assert amplifier.dc_gain_db(frequency[::-1], np.array([900.0, 1000.0 + 0j])) == pytest.approx(60.0)


def test_inverted_gain_fails():
    with pytest.raises(MeasureError):
        amplifier.dc_gain_db(np.array([10.0, 100.0]), np.array([-1000.0 + 0j, -900.0]))


def test_empty_gain_fails():
    with pytest.raises(MeasureError):
        amplifier.dc_gain_db(np.array([]), np.array([]))


def two_pole_loop(unity, pole):
    frequency = np.logspace(3, 10, 1401)
    return frequency, unity / (1j * frequency) / (1 + 1j * frequency / pole)


def test_phase_margin_known_answer():
    # Pole at the unity-gain frequency: crossover at 0.786 of it, margin 51.83 deg
    frequency, loop = two_pole_loop(1e7, 1e7)
    margin, crossover = amplifier.loop_margin(frequency, loop)
    ratio = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(ratio)), abs=0.05)
    assert crossover == pytest.approx(ratio * 1e7, rel=1e-3)


def test_phase_margin_moves_with_the_pole():
    frequency, loop = two_pole_loop(1e7, 5e6)
    margin, _ = amplifier.loop_margin(frequency, loop)
    assert margin < 45


def test_loop_below_the_bench_paths_fails():
    frequency, loop = two_pole_loop(1e7, 1e7)
    with pytest.raises(MeasureError):
        amplifier.loop_margin(frequency[:5], loop[:5], lowest=1e4 * 10)


def test_worst_in_both_orders():
    assert amplifier.worst({"ph1": 61.0, "ph2": 75.0}) == ("ph1", 61.0)
    assert amplifier.worst({"ph2": 75.0, "ph1": 61.0}) == ("ph1", 61.0)
    with pytest.raises(MeasureError):
        amplifier.worst({})


# ----------------------------------------------------------------------------
# Common-mode step
# ----------------------------------------------------------------------------

PERIOD = 200e-9


def clocked_response(levels):
    """Clock and a common mode that holds levels[k] through cycle k."""
    time = np.arange(0, len(levels) * PERIOD, PERIOD / 100)
    cycle = np.minimum((time // PERIOD).astype(int), len(levels) - 1)
    clock = np.where((time % PERIOD) < PERIOD / 2, 1.2, 0.0)
    common = np.asarray(levels, float)[cycle]
    return time, common + 0.1, common - 0.1, clock


def test_first_order_step():
    levels = [0.60] * 10 + [0.65 - 0.05 * 0.5 ** k for k in range(1, 31)]
    time, plus, minus, clock = clocked_response(levels)
    overshoot, residual = amplifier.common_mode_step(time, plus, minus, clock, 10 * PERIOD + PERIOD / 4)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert residual == pytest.approx(100 * 0.5 ** 10, rel=0.01)


def test_ringing_step():
    levels = [0.60] * 10 + [0.65 + 0.01 * (-0.5) ** k for k in range(0, 30)]
    time, plus, minus, clock = clocked_response(levels)
    overshoot, _ = amplifier.common_mode_step(time, plus, minus, clock, 10 * PERIOD + PERIOD / 4)
    assert overshoot == pytest.approx(20.0, rel=0.01)


def test_falling_step():
    levels = [0.65] * 10 + [0.60 + 0.05 * 0.5 ** k for k in range(1, 31)]
    time, plus, minus, clock = clocked_response(levels)
    overshoot, residual = amplifier.common_mode_step(time, plus, minus, clock, 10 * PERIOD + PERIOD / 4)
    assert overshoot == pytest.approx(0.0, abs=1e-6)
    assert residual == pytest.approx(100 * 0.5 ** 10, rel=0.01)


def test_short_record_fails():
    levels = [0.60] * 10 + [0.65] * 5
    time, plus, minus, clock = clocked_response(levels)
    with pytest.raises(MeasureError):
        amplifier.common_mode_step(time, plus, minus, clock, 10 * PERIOD + PERIOD / 4)


def test_step_instant():
    time = np.linspace(0, 1e-6, 101)
    reference = np.where(time < 0.4e-6, 0.60, 0.65)
    assert amplifier.step_instant(time, reference) == pytest.approx(0.395e-6, abs=6e-9)
    with pytest.raises(MeasureError):
        amplifier.step_instant(time, np.full_like(time, 0.6))


def test_step_instant_after_supply_ramp():
    time = np.linspace(0, 3e-6, 301)
    ramp = np.clip(time / 1e-6, 0, 1) * 0.60
    reference = np.where(time < 2e-6, ramp, 0.65)
    assert amplifier.step_instant(time, reference, 1e-6) == pytest.approx(1.995e-6, abs=6e-9)
    with pytest.raises(MeasureError):
        amplifier.step_instant(time, reference, 4e-6)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        amplifier.cmfb(tmp_path)
