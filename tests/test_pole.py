# ----------------------------------------------------------------------------
# test_pole.py                 pole stimulus and fit on a synthetic run
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from harsigma import fits, measure, post, stimulus

VDD = 1.2
PERIOD = stimulus.PERIOD
ROOT = Path(__file__).resolve().parents[1]

C1, B1, DAC1 = 0.99988, 0.2026, 0.2027
C2, B2, DAC2 = 0.99987, 0.503, 0.202
OFFSETS = (-3e-5, 2e-5)
# DAC charge that reaches integ2 only as PH2 ends, after the PH2 sample
LATE = 3e-5
# share of each input step that the input wiring couples into integ1 at once
FEEDTHROUGH = -4e-4


# ----------------------------------------------------------------------------
# Synthetic run
# ----------------------------------------------------------------------------

def level(points, time):
    moments = [moment for moment, _ in points]
    values = [VDD if value == "{vdd}" else float(value) for _, value in points]
    return np.interp(time, moments, values)


def phase(time, clock0, begin, end):
    """Square phase high from begin to end within each cycle."""
    offset = np.mod(time - clock0, PERIOD)
    return np.where((time > clock0) & (offset > begin) & (offset < end), VDD, 0.0)


def synthetic_run(c2=C2, late=LATE, feedthrough=FEEDTHROUGH, resets_at=None):
    """Phases, sources and integrator outputs of the pole bench as the ideal
    loop with the given poles would give them. Each state moves in the middle
    of PH2, where the input steps too, and integ2's again as PH2 ends."""
    inputs, bits, resets = stimulus.schedule()
    if resets_at is not None:
        resets = np.zeros_like(resets)
        resets[resets_at] = True
    release = stimulus.START - stimulus.PRE * PERIOD
    clock0 = release - 8 * PERIOD
    time = np.arange(0.0, stimulus.stop_time(), 0.25e-9)

    data = {"time": time}
    data["ph1"] = phase(time, clock0, 5.1e-9, PERIOD / 2 + 0.1e-9)
    data["ph2"] = phase(time, clock0, PERIOD / 2 + 5.1e-9, PERIOD + 0.1e-9)
    data["bit"] = level(stimulus.steps(release, ["{vdd}" if bit > 0 else "0" for bit in bits], stimulus.BIT_CHANGE), time)
    plus = [stimulus.COMMON_MODE + u * stimulus.FULL_SCALE / 2 for u in inputs]
    minus = [stimulus.COMMON_MODE - u * stimulus.FULL_SCALE / 2 for u in inputs]
    data["inp"] = level(stimulus.steps(release, plus, stimulus.INPUT_CHANGE), time)
    data["inn"] = level(stimulus.steps(release, minus, stimulus.INPUT_CHANGE), time)
    data["rstb"] = level(stimulus.reset_points(release, resets), time)

    v1 = np.zeros_like(time)
    v2 = np.zeros_like(time)
    state1 = state2 = 0.0
    for cycle, (u, y, reset) in enumerate(zip(inputs, bits, resets)):
        begin = release + cycle * PERIOD
        transfer = begin + 0.75 * PERIOD
        ending = begin + PERIOD + 0.5e-9
        if reset:
            state1 = state2 = 0.0
            v1[time >= transfer] = v2[time >= transfer] = 0.0
            continue
        state1, state2 = (C1 * state1 + B1 * u * stimulus.FULL_SCALE - DAC1 * y * stimulus.FULL_SCALE + OFFSETS[0],
                          c2 * state2 + B2 * state1 - DAC2 * y * stimulus.FULL_SCALE + OFFSETS[1])
        if cycle + 1 < len(inputs):
            state1 += feedthrough * (inputs[cycle + 1] - u) * stimulus.FULL_SCALE
        v1[time >= transfer] = state1
        v2[time >= transfer] = state2 - late * y
        v2[time >= ending] = state2
    data["v1p"], data["v1n"] = 0.6 + v1 / 2, 0.6 - v1 / 2
    data["v2p"], data["v2n"] = 0.6 + v2 / 2, 0.6 - v2 / 2
    return data


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def test_fit_recovers_both_integrators():
    cycles, spanned = stimulus.fitted()
    fit = post.pole_fit(synthetic_run(), cycles, spanned)
    assert fit["c1"] == pytest.approx(C1, abs=1e-8)
    assert fit["b1"] == pytest.approx(B1, rel=1e-6)
    assert fit["dac1"] == pytest.approx(DAC1, rel=1e-6)
    assert fit["c2"] == pytest.approx(C2, abs=1e-8)
    assert fit["b2"] == pytest.approx(B2, rel=1e-6)
    assert fit["dac2"] == pytest.approx(DAC2, rel=1e-6)
    assert fit["rms1"] < 1e-9 and fit["rms2"] < 1e-9


def test_fit_follows_a_pole_above_one():
    cycles, spanned = stimulus.fitted()
    fit = post.pole_fit(synthetic_run(c2=1.00002), cycles, spanned)
    assert fit["c2"] == pytest.approx(1.00002, abs=1e-8)


def test_input_feedthrough_leaves_the_pole_alone():
    cycles, spanned = stimulus.fitted()
    fit = post.pole_fit(synthetic_run(feedthrough=10 * FEEDTHROUGH), cycles, spanned)
    assert fit["c1"] == pytest.approx(C1, abs=1e-8)
    assert fit["b1"] == pytest.approx(B1, rel=1e-6)


def test_late_charge_leaves_the_pole_alone():
    cycles, spanned = stimulus.fitted()
    early = post.pole_fit(synthetic_run(late=0.0), cycles, spanned)
    late = post.pole_fit(synthetic_run(late=10 * LATE), cycles, spanned)
    assert late["c2"] == pytest.approx(early["c2"], abs=1e-9)


def test_fit_rejects_resets_where_the_stimulus_has_none():
    cycles, spanned = stimulus.fitted()
    _, _, resets = stimulus.schedule()
    moved = np.nonzero(resets)[0] + 1
    with pytest.raises(measure.MeasureError):
        post.pole_fit(synthetic_run(resets_at=moved), cycles, spanned)


def test_fit_rejects_a_short_run():
    cycles, spanned = stimulus.fitted()
    data = synthetic_run()
    short = data["time"] < stimulus.START + (cycles - 5) * PERIOD
    with pytest.raises(measure.MeasureError):
        post.pole_fit({name: values[short] for name, values in data.items()}, cycles, spanned)


def test_fit_rejects_a_missing_reset_vector():
    cycles, spanned = stimulus.fitted()
    data = synthetic_run()
    data["rstb"] = np.full_like(data["time"], VDD)
    with pytest.raises(measure.MeasureError):
        post.pole_fit(data, cycles, spanned)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

def test_states_stay_in_range_for_either_dac_sign():
    worst = stimulus.ranges()
    assert np.all(worst <= [*stimulus.LIMITS, stimulus.REVERSED_LIMIT])


def test_segments_hold_as_many_bits_of_each_sign():
    for _, bits in stimulus.segments():
        assert bits.sum() == 0


def test_every_segment_starts_after_a_reset():
    _, _, resets = stimulus.schedule()
    cycles, spanned = stimulus.fitted()
    assert resets[stimulus.PRE - 1]
    assert list(np.nonzero(resets[stimulus.PRE:])[0]) == spanned
    assert cycles - len(spanned) == sum(bits.size for _, bits in stimulus.segments())


def test_ideal_states_keep_their_drift():
    inputs, bits, resets = stimulus.schedule()
    still = stimulus.ideal_states(inputs, bits, resets)
    drifting = stimulus.ideal_states(inputs, bits, resets, (1e-3, 0.0))
    moved = drifting[stimulus.PRE + 1, 0] - still[stimulus.PRE + 1, 0]
    assert moved == pytest.approx(1e-3)


def test_deck_runs_past_the_last_state():
    deck = (ROOT / "benches/pole.sp").read_text()
    stop = re.search(r"^tran \S+ (\S+)u ", deck, re.M)
    assert stop and float(stop.group(1)) * 1e-6 >= stimulus.stop_time()
    assert fits.BASE_TRAN in deck


def test_committed_stimulus_is_current():
    assert (ROOT / "benches/pole_stimulus.spice").read_text() == stimulus.stimulus()


# ----------------------------------------------------------------------------
# Simulator log
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bench", [post.pole, post.path])
def test_fallback_log_is_refused(tmp_path, bench):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 9\n")
    with pytest.raises(measure.MeasureError, match="gmin"):
        bench(tmp_path)


@pytest.mark.parametrize("bench", [post.pole, post.path])
def test_missing_log_is_refused(tmp_path, bench):
    with pytest.raises(measure.MeasureError, match="no simulator log"):
        bench(tmp_path)
