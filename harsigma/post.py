# ----------------------------------------------------------------------------
# post.py                      figures from the benches' waveform files
# ----------------------------------------------------------------------------
"""Run after a bench's deck, in the project root, with SIGNOFF_DIR naming the
run folder. Prints 'name = value' lines; on any failure prints a line that
starts with 'Error:' and exits 1, so the run carries no figure."""

import sys

import numpy as np

from . import measure, report
from .stimulus import START, fitted

# ----------------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------------

HALF_SCALE = 0.5


def modulator(folder):
    return modulator_run(folder)[0]


def modulator_run(folder):
    """Figures of the transistor run, with its counted bits and the
    differential states of both integrators at cycle 32."""
    from .amplifier import check_log
    check_log(folder)
    data = measure.read_wrdata(folder / "modulator.txt",
                               ["clk", "dout", "xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n", "xdut.rst", "vdd"])
    time = data["time"]
    current = _supply_current(data)
    vdd = float(np.median(data["vdd"][time > time[-1] / 2]))

    releases = measure.crossings(time, data["xdut.rst"], vdd / 2, rising=False)
    if releases.size == 0:
        raise measure.MeasureError("RST is never released")
    release = releases[-1]

    bits, settled = measure.bitstream(time, data["dout"], data["clk"], vdd, release)
    edges = measure.crossings(time, data["clk"], vdd / 2, True)
    edges = edges[edges > release]
    end = edges[32 + 256]

    _, states1 = measure.phase_end_states(time, data["xdut.v1p"], data["xdut.v1n"], data["clk"], vdd, release, end)
    _, states2 = measure.phase_end_states(time, data["xdut.v2p"], data["xdut.v2n"], data["clk"], vdd, release, end)
    window = (time >= release) & (time <= end)
    continuous = data["xdut.v1p"][window] - data["xdut.v1n"][window]

    counted = (time >= settled) & (time <= end)
    supply = _average(time[counted], (data["vdd"] * current)[counted])

    state1 = measure.sample(time, data["xdut.v1p"] - data["xdut.v1n"], [settled])[0]
    state2 = measure.sample(time, data["xdut.v2p"] - data["xdut.v2n"], [settled])[0]
    figures = {
        "mean_error_pct": measure.mean_error_pct(bits, HALF_SCALE),
        "bit_mean": float(bits.mean()),
        "int1_swing_v": measure.largest(states1),
        "int2_swing_v": measure.largest(states2),
        "int1_peak_v": measure.largest(continuous),
        "power_mw": supply * 1e3,
        "int1_state32_v": float(state1),
        "int2_state32_v": float(state2),
        "release_us": release * 1e6,
    }
    return figures, bits, float(state1), float(state2)


def _supply_current(data):
    for name in ("i(vsupply)", "vsupply#branch"):
        if name in data:
            return -data[name]
    raise measure.MeasureError("no supply current in the waveform file")


def _average(time, values):
    if time.size < 2:
        raise measure.MeasureError("averaging window holds fewer than two points")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

SETTLE_STEPS = (0, 3)
SETTLE_FIRST = 4e-6


def settle(folder):
    """Both full-scale steps: PH2 of cycles 0 and 3 after the clock start."""
    from .amplifier import check_log
    check_log(folder)
    data = measure.read_wrdata(folder / "settle.txt", ["ph2", "v1p", "v1n"])
    time, phase = data["time"], data["ph2"]
    vdd = float(phase.max())
    starts = measure.crossings(time, phase, vdd / 2, True)
    ends = measure.crossings(time, phase, vdd / 2, False)
    starts = starts[starts > SETTLE_FIRST - 5e-9]
    if starts.size <= max(SETTLE_STEPS):
        raise measure.MeasureError("fewer PH2 phases than steps")
    settles, kicks, steps = [], [], []
    for index in SETTLE_STEPS:
        begin = starts[index]
        end = measure.first_after(ends, begin)
        differential = data["v1p"] - data["v1n"]
        settles.append(measure.settle_time(time, differential, begin, end - 0.5e-9) * 1e9)
        kicks.append(max(measure.kick(time, data["v1p"], begin, end), measure.kick(time, data["v1n"], begin, end)))
        initial, final = np.interp([begin, end], time, differential)
        steps.append(final - initial)
    if not (steps[0] > 0 > steps[1]):
        raise measure.MeasureError(f"steps of {steps[0]:.3g} V and {steps[1]:.3g} V, expected rising then falling")
    return {"int1_settle_ns": settles, "int1_kick_v": kicks, "int1_step_v": steps}


# ----------------------------------------------------------------------------
# Pole fit
# ----------------------------------------------------------------------------

FULL_SCALE = 0.70
POLE_DIGITS = 6
POLE_VECTORS = ["ph1", "ph2", "inp", "inn", "bit", "rstb", "v1p", "v1n", "v2p", "v2n"]
# PH1 and PH2 cross half supply 5.1 ns into their half cycles, and the samples
# are timed from 0.5 ns into them
PHASE_LEAD = 4.6e-9

# States are read 0.5 ns before PH1 falls, where integ2 takes integ1's state.
# A state read at the end of PH2 misses the part of the DAC charge that
# reaches integ2 as its top-plate switch opens (2e-5 to 3e-5 V at 1.32 V).
STATE_LEAD = 1e-9
INPUT_LEAD = 2e-9
BIT_DELAY = 21e-9


def pole_fit(data, cycles, spanned):
    """b and c of both integrators over the transitions from START, each from
    the state at the end of one PH1 to that at the end of the next, so that a
    transition holds one whole charge transfer. integ2 integrates integ1's
    state at the same instants. The transitions that span a reset (spanned,
    as the stimulus lists them) are left out, and the segments between them
    are fitted together."""
    time = data["time"]
    vdd = float(data["ph1"].max())
    starts = measure.crossings(time, data["ph1"], vdd / 2, True) - PHASE_LEAD
    transfers = measure.crossings(time, data["ph2"], vdd / 2, True) - PHASE_LEAD
    first = measure.first_after(starts, START - 5e-9)
    zero = int(np.nonzero(starts == first)[0][0])
    if starts.size < zero + cycles + 1:
        raise measure.MeasureError(f"{starts.size - zero} counted cycles, {cycles + 1} needed")
    ends = np.array([measure.first_after(transfers, start) for start in starts[zero:zero + cycles + 1]]) - STATE_LEAD

    asserted = measure.crossings(time, data["rstb"], vdd / 2, rising=False)
    found = [index for index in range(cycles) if np.any((asserted > ends[index]) & (asserted < ends[index + 1]))]
    if found != list(spanned):
        raise measure.MeasureError(f"resets span transitions {found}, the stimulus has them at {list(spanned)}")
    if np.any(measure.sample(time, data["rstb"], ends) < vdd / 2):
        raise measure.MeasureError("a state is read under reset")
    keep = np.ones(cycles, bool)
    keep[list(spanned)] = False

    states1 = measure.sample(time, data["v1p"] - data["v1n"], ends)
    states2 = measure.sample(time, data["v2p"] - data["v2n"], ends)
    inputs = measure.sample(time, data["inp"] - data["inn"], ends - INPUT_LEAD)
    bits = np.where(measure.sample(time, data["bit"], ends[:-1] + BIT_DELAY) > vdd / 2, 1.0, -1.0)

    # The input wiring of the drawn integ1 couples about 4 fF into its summing
    # nodes, so the input step within each transition moves v1 at once by
    # some 4e-4 of the step. The next input is a regressor of the integ1 fit,
    # and b1 is the sum of both input terms, the gain of the integration.
    fit1 = measure.fit_integrator(states1, [inputs[:-1], bits * FULL_SCALE, inputs[1:]], keep)
    c1, (present, dac1, through), _, rms1 = fit1
    b1 = present + through
    c2, (b2, dac2), _, rms2 = measure.fit_integrator(states2, [states1[:-1], bits * FULL_SCALE], keep)
    return {"c1": c1, "b1": b1, "dac1": -dac1, "c2": c2, "b2": b2, "dac2": -dac2, "rms1": rms1, "rms2": rms2}


def pole_figures(folder, name="pole.txt"):
    cycles, spanned = fitted()
    fit = pole_fit(measure.read_wrdata(folder / name, POLE_VECTORS), cycles, spanned)
    order = ("c1", "b1", "rms1", "c2", "b2", "dac2", "rms2")
    return {key: fit[key] for key in order}


def pole(folder):
    """Figures rounded to the digits that the step-limit check holds."""
    from .amplifier import check_log
    check_log(folder)
    return {key: float(f"{value:.{POLE_DIGITS}g}") for key, value in pole_figures(folder).items()}


# ----------------------------------------------------------------------------
# Local-path charge
# ----------------------------------------------------------------------------

PATH_CYCLES = (4, 10)
PATH_SWING = 0.1            # V, the deck's swing about VDD/2


def path(folder):
    """Charge ratio of each path against its network on ideal switches, from
    the difference between a high and a low input level, over whole cycles
    counted from PH2 rising edges."""
    from .amplifier import check_log
    check_log(folder)
    names = [f"v{kind}{stage}{level}#branch" for kind in "qr" for stage in "12" for level in "hl"]
    data = measure.read_wrdata(folder / "path.txt", ["ph2", *names])
    time = data["time"]
    vdd = float(data["ph2"].max())
    rising = measure.crossings(time, data["ph2"], vdd / 2, True)
    first, last = PATH_CYCLES
    if rising.size <= last:
        raise measure.MeasureError(f"{rising.size} PH2 phases, {last + 1} needed")
    window = (time >= rising[first]) & (time <= rising[last])
    count = last - first

    def charge(name):
        return float(np.trapezoid(data[name][window], time[window])) / count

    figures = {}
    for stage in "12":
        circuit = charge(f"vq{stage}h#branch") - charge(f"vq{stage}l#branch")
        ideal = charge(f"vr{stage}h#branch") - charge(f"vr{stage}l#branch")
        if ideal == 0:
            raise measure.MeasureError(f"path {stage} moves no charge on ideal switches")
        figures[f"path{stage}_ratio"] = circuit / ideal
        figures[f"path{stage}_charge_fc"] = -circuit * 1e15
    return figures


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

BENCHES = {"modulator": modulator, "path": path, "pole": pole, "settle": settle}


def main(argv=None):
    return report.dispatch("post", BENCHES, sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
