# ----------------------------------------------------------------------------
# amplifier.py                 figures of the ota and cmfb benches
# ----------------------------------------------------------------------------
"""Run after the ota or cmfb deck with SIGNOFF_DIR naming the run folder.
Prints 'name = value' lines, or one line that starts with 'Error:' and exits 1."""

import math
import sys

import numpy as np

from . import measure, report

# ----------------------------------------------------------------------------
# Operating point
# ----------------------------------------------------------------------------

FALLBACKS = (
    ("transient op", "a transient operating point"),
    ("source stepping", "source stepping"),
    ("gmin stepping", "gmin stepping"),
)


def operating_point_fallback(log):
    """Name of the first fallback from plain Newton iteration that ngspice
    reports in its log, or None."""
    for line in log.splitlines():
        lowered = line.lower()
        for pattern, name in FALLBACKS:
            if pattern in lowered:
                return name
    return None


def check_log(folder):
    """Reject the run unless every operating point came from plain Newton
    iteration."""
    path = folder / "run.log"
    if not path.is_file():
        raise measure.MeasureError(f"no simulator log {path}")
    log = path.read_text(errors="replace")
    if "No. of Data Rows" not in log:
        raise measure.MeasureError(f"{path} holds no finished analysis")
    fallback = operating_point_fallback(log)
    if fallback:
        raise measure.MeasureError(f"the operating point needed {fallback}, so it is not trusted")


# ----------------------------------------------------------------------------
# Loop and open-loop gain
# ----------------------------------------------------------------------------

LOWEST_LOOP_HZ = 1e4


def dc_gain_db(frequency, gain):
    """Open-loop gain in dB at the lowest frequency. A negative real part
    means the output moves against the input, which is an error."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.size == 0 or frequency.shape != gain.shape:
        raise measure.MeasureError("gain and frequency must be equal, non-empty arrays")
    first = gain[np.argmin(frequency)]
    if not np.isfinite(first) or first.real <= 0:
        raise measure.MeasureError(f"open-loop gain {first:.4g} at the lowest frequency is not positive")
    return 20.0 * math.log10(abs(first))


def loop_margin(frequency, loop, lowest=LOWEST_LOOP_HZ):
    """Phase margin and crossover of T(f), ignoring the frequencies below
    lowest where the bench DC paths pull the loop gain down."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    keep = frequency >= lowest
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError(f"fewer than two loop-gain points above {lowest:g} Hz")
    if not np.all(np.isfinite(loop[keep])):
        raise measure.MeasureError("loop gain is not finite")
    return measure.phase_margin(frequency[keep], loop[keep])


def worst(values):
    """Lowest of named figures, as (name, value)."""
    if not values:
        raise measure.MeasureError("no figures to compare")
    name = min(values, key=values.get)
    return name, values[name]


def read_case(folder, case):
    data = measure.read_wrdata(folder / f"{case}.txt", ["loop_re", "loop_im", "gain_re", "gain_im"])
    loop = data["loop_re"] + 1j * data["loop_im"]
    gain = data["gain_re"] + 1j * data["gain_im"]
    return data["frequency"], loop, gain


def ota(folder):
    check_log(folder)
    figures = {}
    for number in (1, 2):
        frequency, _, gain = read_case(folder, f"x{number}ph2")
        figures[f"ota{number}_gain_db"] = dc_gain_db(frequency, gain)
        frequency, _, gain = read_case(folder, f"x{number}swing")
        figures[f"ota{number}_gain_swing_db"] = dc_gain_db(frequency, gain)
        margins = {}
        for phase in (1, 2):
            frequency, loop, _ = read_case(folder, f"x{number}ph{phase}")
            margin, crossover = loop_margin(frequency, loop)
            margins[phase] = margin
            figures[f"ota{number}_pm_ph{phase}_deg"] = margin
            figures[f"ota{number}_crossover_ph{phase}_mhz"] = crossover / 1e6
        figures[f"ota{number}_pm_deg"] = worst(margins)[1]
    return figures


# ----------------------------------------------------------------------------
# Common-mode step
# ----------------------------------------------------------------------------

SETTLED_CYCLES = 10
CLOCK_START = 1e-6


def step_instant(time, reference, after=None):
    """Time at which a stepped reference crosses halfway between its value at
    after (default the first sample) and its last value. A reference that
    ramps up with the supply is read from the clock start on."""
    time, reference = np.asarray(time, float), np.asarray(reference, float)
    after = time[0] if after is None else after
    if not time[0] <= after < time[-1]:
        raise measure.MeasureError("the step search starts outside the record")
    later = time >= after
    start, end = float(np.interp(after, time, reference)), reference[-1]
    if abs(end - start) < 1e-3:
        raise measure.MeasureError("the reference holds no step")
    found = measure.crossings(time[later], reference[later], (start + end) / 2, rising=end > start)
    if found.size == 0:
        raise measure.MeasureError("the reference never crosses its midpoint")
    return float(found[0])


def common_mode_step(time, plus, minus, clock, moment, cycles=SETTLED_CYCLES, before=1e-9):
    """Overshoot and residual in percent of a common-mode step, from the
    output common mode sampled at the end of every PH2 (just before each
    rising clock edge). The step runs from the last sample before moment to
    the last sample of the record; the residual is read cycles edges later."""
    time = np.asarray(time, float)
    clock = np.asarray(clock, float)
    common = (np.asarray(plus, float) + np.asarray(minus, float)) / 2
    edges = measure.crossings(time, clock, (clock.max() + clock.min()) / 2, rising=True)
    earlier, later = edges[edges < moment], edges[edges > moment]
    if earlier.size == 0:
        raise measure.MeasureError("no clock edge before the step")
    if later.size < 2 * cycles:
        raise measure.MeasureError(f"{later.size} clock edges after the step, {2 * cycles} needed")
    initial = measure.sample(time, common, [earlier[-1] - before])[0]
    values = measure.sample(time, common, later - before)
    final = values[-1]
    return (measure.overshoot_pct(values, initial, final),
            measure.residual_pct(values[cycles - 1], initial, final))


def cmfb(folder):
    check_log(folder)
    data = measure.read_wrdata(folder / "cmfb.txt", ["clk", "o1p", "o1n", "o2p", "o2n", "vcmo"])
    moment = step_instant(data["time"], data["vcmo"], CLOCK_START)
    figures = {}
    for number in (1, 2):
        overshoot, residual = common_mode_step(data["time"], data[f"o{number}p"], data[f"o{number}n"],
                                               data["clk"], moment)
        figures[f"ota{number}_overshoot_pct"] = overshoot
        figures[f"ota{number}_residual_pct"] = residual
    return figures


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

BENCHES = {"ota": ota, "cmfb": cmfb}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"Error: usage: python3 -m harsigma.amplifier {{{','.join(BENCHES)}}}")
        return 1
    return report.run(arguments[0], BENCHES[arguments[0]], digits=6)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
