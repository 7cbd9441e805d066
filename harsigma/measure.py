# ----------------------------------------------------------------------------
# measure.py                   waveform measurements for the benches
# ----------------------------------------------------------------------------
"""Measurements on sampled waveforms: edges, phase-end samples, the bitstream
mean, settling, overshoot, phase margin, start time and the integrator fit.
Every function raises MeasureError rather than return a number it could not
find."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, as {name: array}. Names are lower case."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0].lower() != "time" and header[0].lower() != "frequency":
        raise MeasureError(f"{path}: first line is not a vector-name header")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: {len(rows)} rows, or rows of the wrong length")
    table = np.array(rows)
    data = {name.lower(): table[:, index] for index, name in enumerate(header)}
    if np.any(np.diff(data[header[0].lower()]) < 0):
        raise MeasureError(f"{path}: the scale is not monotonic")
    for name in names or []:
        if name.lower() not in data:
            raise MeasureError(f"{path}: no vector {name}")
    return data


# ----------------------------------------------------------------------------
# Edges and samples
# ----------------------------------------------------------------------------

def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level in the given direction, interpolated."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two or more points")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def sample(time, signal, instants):
    time = np.asarray(time, float)
    instants = np.asarray(instants, float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("a sampling instant lies outside the waveform")
    return np.interp(instants, time, signal)


def first_after(edges, moment):
    later = np.asarray(edges)[np.asarray(edges) > moment]
    if not later.size:
        raise MeasureError(f"no edge after {moment:.4g} s")
    return later[0]


# ----------------------------------------------------------------------------
# Bitstream
# ----------------------------------------------------------------------------

def bitstream(time, dout, clock, vdd, release, settling=32, counted=256, before=1e-9):
    """Bits (+1/-1) of the counted cycles and the instant that closes the
    settling cycles. Cycle k starts at the k-th rising clock edge after
    release; its bit is read just before the next rising edge, where DOUT is
    still valid."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges > release]
    if edges.size < settling + counted + 1:
        raise MeasureError(f"{edges.size} clock edges after release, {settling + counted + 1} needed")
    reads = edges[settling + 1:settling + counted + 1] - before
    levels = sample(time, dout, reads)
    if np.any(np.abs(levels - vdd / 2) < 0.2 * vdd):
        raise MeasureError("DOUT is between the rails at a read instant")
    return np.where(levels > vdd / 2, 1, -1), edges[settling] - before


def mean_error_pct(bits, ideal):
    """Distance of the bitstream mean (in +/-1 units, so 1 is full scale) from
    its ideal value, in percent of full scale."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all(np.isin(bits, (-1, 1))):
        raise MeasureError("bits must be a non-empty sequence of +1 and -1")
    return abs(float(bits.mean()) - ideal) * 100.0


def phase_end_states(time, plus, minus, clock, vdd, start, end, before=1e-9):
    """Differential states sampled just before every clock edge in [start, end]."""
    edges = np.sort(np.concatenate([crossings(time, clock, vdd / 2, True), crossings(time, clock, vdd / 2, False)]))
    edges = edges[(edges > start) & (edges <= end)]
    if edges.size == 0:
        raise MeasureError("no clock edge in the window")
    instants = edges - before
    return instants, sample(time, plus, instants) - sample(time, minus, instants)


def largest(values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


# ----------------------------------------------------------------------------
# Settling, overshoot, residual
# ----------------------------------------------------------------------------

def settle_time(time, signal, start, end, tolerance=1e-3):
    """Time from start until signal stays within tolerance of the step (its
    own final value at end minus its value at start) around the final value."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("settling window outside the waveform")
    initial, final = np.interp([start, end], time, signal)
    step = final - initial
    if step == 0:
        raise MeasureError("no step in the settling window")
    inside = (time >= start) & (time <= end)
    window_t, window_s = time[inside], signal[inside]
    outside = np.nonzero(np.abs(window_s - final) > tolerance * abs(step))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_t.size:
        raise MeasureError("the signal is still outside the band at the end of the window")
    band = tolerance * abs(step)
    t0, t1 = window_t[last], window_t[last + 1]
    e0, e1 = abs(window_s[last] - final), abs(window_s[last + 1] - final)
    crossing = t0 + (e0 - band) * (t1 - t0) / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def kick(time, signal, start, end):
    """Largest excursion against the direction of the step from start to end."""
    initial, final = np.interp([start, end], time, signal)
    inside = (np.asarray(time) >= start) & (np.asarray(time) <= end)
    excursion = (np.asarray(signal)[inside] - initial) * -np.sign(final - initial)
    return max(0.0, float(excursion.max()))


def overshoot_pct(values, initial, final):
    """Overshoot of a step response beyond its final value, in percent of the step."""
    values = np.asarray(values, float)
    step = final - initial
    if step == 0 or values.size == 0:
        raise MeasureError("no step, or no samples")
    beyond = (values - final) * np.sign(step)
    return max(0.0, float(beyond.max()) / abs(step) * 100.0)


def residual_pct(value, initial, final):
    step = final - initial
    if step == 0:
        raise MeasureError("no step")
    return abs(value - final) / abs(step) * 100.0


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def phase_margin(frequency, gain):
    """Phase margin in degrees of a complex loop gain T(f), whose magnitude
    crosses 1 once. Phase is unwrapped from the lowest frequency, where a
    negative-feedback loop has T near +A (0 degrees)."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls below 1")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * round(phase[0] / 360.0)
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    m0, m1 = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = m0 / (m0 - m1)
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + crossing_phase, math.exp(f0 + share * (f1 - f0))


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def start_time(time, current, ramp_end, share=0.9):
    """Time after ramp_end at which current first reaches share of its final
    value for good, or 0 when it is already there at ramp_end."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    final = current[-1]
    if not final > 0:
        raise MeasureError("no final current")
    low = np.nonzero(current < share * final)[0]
    if low.size and low[-1] + 1 >= time.size:
        raise MeasureError("the current is below its threshold at the end")
    settled_from = time[low[-1] + 1] if low.size else time[0]
    return max(0.0, float(settled_from - ramp_end))


# ----------------------------------------------------------------------------
# Integrator fit
# ----------------------------------------------------------------------------

def fit_integrator(states, inputs, keep=None):
    """Least-squares fit of v[n+1] = c v[n] + sum(b_i x_i[n]) + offset.
    states has N + 1 samples, inputs is a list of N-sample regressors, and
    keep, when given, marks the N transitions to fit (False for one that
    spans a reset). Returns (c, [b_i], offset, rms residual)."""
    states = np.asarray(states, float)
    columns = [np.asarray(x, float) for x in inputs]
    count = states.size - 1
    if any(x.size != count for x in columns):
        raise MeasureError("regressors of the wrong length")
    keep = np.ones(count, bool) if keep is None else np.asarray(keep)
    if keep.dtype != bool or keep.shape != (count,):
        raise MeasureError("keep must mark each transition True or False")
    if keep.sum() < len(columns) + 3:
        raise MeasureError("too few transitions to fit")
    if not np.all(np.isfinite(states)) or not all(np.all(np.isfinite(x)) for x in columns):
        raise MeasureError("a state or input is not finite")
    matrix = np.column_stack([states[:-1], *columns, np.ones(count)])[keep]
    target = states[1:][keep]
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasureError("the regressors are collinear, so c and b can't be separated")
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ solution
    return float(solution[0]), [float(x) for x in solution[1:-1]], float(solution[-1]), float(np.sqrt(np.mean(residual ** 2)))
