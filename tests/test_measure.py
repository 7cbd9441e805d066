# ----------------------------------------------------------------------------
# test_measure.py              known-answer tests of the measurements
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from harsigma import measure

VDD = 1.2
PERIOD = 200e-9


def clock_wave(cycles, start=0.0, step=1e-9):
    time = np.arange(0, start + (cycles + 1) * PERIOD, step)
    phase = ((time - start) % PERIOD) < PERIOD / 2
    clock = np.where((time >= start) & phase, VDD, 0.0)
    return time, clock


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def test_crossings_direction_and_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(time, signal, 0.25, True), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, signal, 0.25, False), [1.75, 3.75])


def test_crossings_rejects_unequal_arrays():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1], 0.5)


# ----------------------------------------------------------------------------
# Bitstream
# ----------------------------------------------------------------------------

def test_bitstream_reads_each_cycle_before_the_next_edge():
    time, clock = clock_wave(300)
    edges = measure.crossings(time, clock, VDD / 2)
    pattern = np.array([1, 1, -1, 1] * 75)
    dout = np.zeros_like(time)
    for index, edge in enumerate(edges[:-1]):
        dout[(time > edge + 20e-9) & (time <= edges[index + 1] + 20e-9)] = VDD if pattern[index] > 0 else 0.0
    bits, _ = measure.bitstream(time, dout, clock, VDD, release=-1.0)
    assert bits.size == 256
    assert np.array_equal(bits, pattern[32:288])
    assert bits.mean() == pytest.approx(0.5)


def test_bitstream_needs_enough_cycles():
    time, clock = clock_wave(100)
    with pytest.raises(measure.MeasureError):
        measure.bitstream(time, np.zeros_like(time), clock, VDD, release=-1.0)


def test_mean_error_is_distance_in_percent_of_full_scale():
    bits = np.array([1] * 192 + [-1] * 64)
    assert measure.mean_error_pct(bits, 0.5) == pytest.approx(0.0)
    one_more = np.array([1] * 193 + [-1] * 63)
    assert measure.mean_error_pct(one_more, 0.5) == pytest.approx(100 * 2 / 256)
    one_less = np.array([1] * 191 + [-1] * 65)
    assert measure.mean_error_pct(one_less, 0.5) == pytest.approx(100 * 2 / 256)


def test_mean_error_rejects_garbled_bits():
    with pytest.raises(measure.MeasureError):
        measure.mean_error_pct([1, 0, -1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.mean_error_pct([], 0.5)


def test_largest_takes_magnitude_in_both_orders():
    assert measure.largest([0.1, -0.4, 0.3]) == pytest.approx(0.4)
    assert measure.largest([0.3, -0.4, 0.1][::-1]) == pytest.approx(0.4)
    assert measure.largest([-0.2, 0.44]) == pytest.approx(0.44)
    with pytest.raises(measure.MeasureError):
        measure.largest([0.1, math.nan])


def test_phase_end_states_sample_before_each_edge():
    time, clock = clock_wave(4)
    plus = 0.6 + 0.1 * np.floor(time / (PERIOD / 2))
    minus = np.full_like(time, 0.6)
    instants, states = measure.phase_end_states(time, plus, minus, clock, VDD, 0.0, 4 * PERIOD)
    assert np.allclose(states, 0.1 * np.arange(states.size))


# ----------------------------------------------------------------------------
# Settling, overshoot, residual
# ----------------------------------------------------------------------------

def test_settle_time_of_a_first_order_step():
    tau = 10e-9
    time = np.linspace(0, 200e-9, 20001)
    signal = 0.2 * (1 - np.exp(-time / tau))
    expected = tau * math.log(1e3)
    assert measure.settle_time(time, signal, 0.0, 200e-9) == pytest.approx(expected, rel=0.01)
    falling = -signal
    assert measure.settle_time(time, falling, 0.0, 200e-9) == pytest.approx(expected, rel=0.01)
    slower = 0.2 * (1 - np.exp(-time / (2 * tau)))
    assert measure.settle_time(time, slower, 0.0, 200e-9) == pytest.approx(2 * expected, rel=0.01)


def test_settle_time_counts_from_the_kick():
    time = np.linspace(0, 100e-9, 10001)
    signal = np.where(time < 1e-9, 0.0, np.where(time < 20e-9, -0.3, 0.2))
    assert measure.settle_time(time, signal, 0.0, 100e-9) == pytest.approx(20e-9, abs=0.02e-9)
    assert measure.kick(time, signal, 0.0, 100e-9) == pytest.approx(0.3)


def test_overshoot_and_residual():
    values = np.array([0.0, 0.5, 1.04, 1.01, 0.995, 1.0])
    assert measure.overshoot_pct(values, 0.0, 1.0) == pytest.approx(4.0)
    assert measure.overshoot_pct(-values, 0.0, -1.0) == pytest.approx(4.0)
    assert measure.overshoot_pct(values[:2], 0.0, 1.0) == pytest.approx(0.0)
    assert measure.residual_pct(0.995, 0.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(measure.MeasureError):
        measure.residual_pct(1.0, 1.0, 1.0)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------

def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(0, 10, 4001)
    s = 2j * np.pi * frequency
    dc, pole1, pole2 = 1e4, 1e3, 20e6
    loop = dc / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    margin, crossover = measure.phase_margin(frequency, loop)
    unity = np.abs(loop) < 1
    reference = 180 + np.degrees(np.angle(loop[np.nonzero(unity)[0][0]]))
    assert margin == pytest.approx(reference, abs=0.5)
    assert 55 < margin < 70
    assert crossover == pytest.approx(frequency[np.nonzero(unity)[0][0]], rel=0.01)


def test_phase_margin_sign_of_an_inverted_loop_is_caught():
    frequency = np.logspace(0, 10, 2001)
    loop = -1e4 / (1 + 1j * frequency / 1e3)
    margin, _ = measure.phase_margin(frequency, loop)
    assert margin < 0 or margin > 250


def test_phase_margin_needs_a_crossing():
    frequency = np.logspace(0, 3, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, np.full(100, 10.0 + 0j))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def test_start_time_after_the_ramp():
    time = np.linspace(0, 30e-6, 3001)
    current = np.where(time > 6e-6, 10e-6, 1e-6)
    assert measure.start_time(time, current, 1e-6) == pytest.approx(5e-6, abs=0.02e-6)
    assert measure.start_time(time, current, 10e-6) == 0.0


def test_start_time_fails_without_current():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.start_time(time, np.zeros(11), 0.5e-6)


# ----------------------------------------------------------------------------
# Integrator fit
# ----------------------------------------------------------------------------

def integrator_run(c, b, offset, inputs, start=0.0):
    states = [start]
    for x in inputs:
        states.append(c * states[-1] + b * x + offset)
    return np.array(states)


def test_fit_recovers_pole_gain_and_offset():
    rng = np.random.default_rng(7)
    inputs = rng.choice([-0.7, 0.7], size=200)
    states = integrator_run(0.99987, 0.2, 3e-5, inputs)
    c, (b,), offset, rms = measure.fit_integrator(states, [inputs])
    assert c == pytest.approx(0.99987, abs=1e-9)
    assert b == pytest.approx(0.2, rel=1e-9)
    assert offset == pytest.approx(3e-5, abs=1e-9)
    assert rms < 1e-12


def test_fit_tells_two_inputs_apart():
    rng = np.random.default_rng(11)
    first = rng.choice([-1.0, 1.0], size=300)
    second = rng.choice([0.0, 0.28], size=300)
    states = np.zeros(301)
    for n in range(300):
        states[n + 1] = 0.9996 * states[n] - 0.14 * first[n] + 0.5 * second[n] - 1e-4
    c, (dac, gain), offset, _ = measure.fit_integrator(states, [first, second])
    assert (c, dac, gain) == pytest.approx((0.9996, -0.14, 0.5), abs=1e-9)


def test_fit_rejects_collinear_inputs():
    inputs = np.ones(50)
    states = integrator_run(1.0, 0.2, 0.0, inputs)
    with pytest.raises(measure.MeasureError):
        measure.fit_integrator(states, [inputs])


def test_fit_joins_segments_across_resets():
    rng = np.random.default_rng(5)
    inputs = rng.choice([-0.7, 0.0, 0.7], size=90)
    segments = [integrator_run(0.99985, 0.2, -2e-5, inputs[begin:end]) for begin, end in ((0, 29), (30, 59), (60, 90))]
    states = np.concatenate(segments)
    keep = np.ones(90, bool)
    keep[[29, 59]] = False
    c, (b,), offset, rms = measure.fit_integrator(states, [inputs], keep)
    assert (c, b, offset) == pytest.approx((0.99985, 0.2, -2e-5), abs=1e-9)
    assert rms < 1e-12
    _, _, _, spoiled = measure.fit_integrator(states, [inputs])
    assert spoiled > 1e-3


@pytest.mark.parametrize("keep", [np.ones(49, bool), np.ones(50, int), np.zeros(50, bool)])
def test_fit_rejects_a_garbled_transition_mask(keep):
    inputs = np.random.default_rng(3).choice([-0.7, 0.7], size=50)
    states = integrator_run(0.9999, 0.2, 0.0, inputs)
    with pytest.raises(measure.MeasureError):
        measure.fit_integrator(states, [inputs], keep)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = measure.read_wrdata(path, ["v(a)"])
    assert np.allclose(data["v(b)"], [2, 4])


@pytest.mark.parametrize("text", ["", "0 1 2\n1 2 3\n", " time a\n 0 1\n 1e-9 x\n", " time a b\n 0 1\n 1 2\n"])
def test_read_wrdata_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_rejects_missing_file_and_vector(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    path = tmp_path / "wave.txt"
    path.write_text(" time a\n 0 1\n 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["b"])
