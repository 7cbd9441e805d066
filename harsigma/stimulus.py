# ----------------------------------------------------------------------------
# stimulus.py                  pole bench input, bit and reset sequences
# ----------------------------------------------------------------------------
"""Writes benches/pole_stimulus.spice: the input, DAC bit and reset sequences
that the pole bench applies open-loop."""

import argparse
import sys
from pathlib import Path

import numpy as np

PERIOD = 195.3125e-9
FULL_SCALE = 0.70
COMMON_MODE = 0.60
EDGE = 1e-9
START = 5.1e-6
RAMP = 1e-6

# ideal loop gains, states in full-scale units
B1, B2, DAC2 = 0.2, 0.5, 0.2

# Reset is released PRE cycles before START. In those cycles the input
# equals the reference that the bit selects and the bit alternates, so both
# states stay near zero while the common-mode loops settle. The last of them
# runs under reset again.
PRE = 12

# ----------------------------------------------------------------------------
# Fitted segments
# ----------------------------------------------------------------------------
# Input levels (full-scale units) and bits, one pair per cycle. Each segment
# starts from reset states, and the four were picked on the ideal loop for the
# smallest variance of the fitted c1 and c2 with the states held in range. The
# bits are no function of the states, so an effect of the bit that the fit
# does not model cannot pass for a pole. Each segment holds as many bits of
# either sign, so integ2 stays in range with its DAC reversed.

SEGMENTS = [
    ("+1.0 -1.0 +0.3 -0.6 +0.0 -0.3 +0.3 +0.6 -0.3 -0.3 -0.6 -1.0", "+ - - + - + - + + + - -"),
    ("+0.0 -0.6 -0.3 +1.0 +0.0 +0.6 +0.0 -0.3 +0.6 -0.3 +0.6 -0.3", "+ - + - - + + - + - - +"),
    ("+0.3 -1.0 +0.3 +0.6 +0.3 -0.6 -0.6 +0.6 -1.0 -1.0 +0.3 +1.0", "+ - - - + + + - - + - +"),
    ("-0.6 +1.0 -1.0 -0.3 +0.6 +0.0 +1.0 -0.6 +1.0 +0.3 +0.6 -0.6", "+ - - - + + + + - - + -"),
]

# Largest state drift per cycle seen under mismatch (about 0.8 mV in v1 and
# 4 mV in v2), and the state magnitudes that the ideal loop must keep under it
DRIFT = (1.2e-3, 6e-3)
LIMITS = (0.55, 0.5)
REVERSED_LIMIT = 0.65

# Each reset is asserted in the middle of PH2 and released 10 ns into the
# next PH1, as the first release is.
RESET_AT = 0.75 * PERIOD
RELEASE_AT = 10e-9

# Inputs change in the middle of PH2, while integ1's sampling switches are
# open, and bits in the middle of PH1, while the DAC is idle. An input step
# still moves the drawn integ1 at once through its input wiring, which the
# pole fit takes up.
INPUT_CHANGE = -0.25 * PERIOD
BIT_CHANGE = 0.25 * PERIOD


def segments():
    parsed = []
    for levels, bits in SEGMENTS:
        inputs = np.array([float(word) for word in levels.split()])
        signs = np.array([1.0 if word == "+" else -1.0 for word in bits.split()])
        if inputs.size != signs.size:
            raise ValueError("a segment needs one bit for each input level")
        parsed.append((inputs, signs))
    return parsed


def schedule():
    """Inputs, bits and reset flags of every cycle from the release. A reset
    flag marks a cycle whose PH2 runs under reset, and one precedes every
    segment, the first one included, so each segment starts from zero."""
    alternate = np.array([1.0 if index % 2 == 0 else -1.0 for index in range(PRE - 1)])
    inputs, bits, resets = [alternate], [alternate], [np.zeros(PRE - 1, bool)]
    for levels, signs in segments():
        inputs.append([-bits[-1][-1]])
        bits.append([-bits[-1][-1]])
        resets.append([True])
        inputs.append(levels)
        bits.append(signs)
        resets.append(np.zeros(levels.size, bool))
    return np.concatenate(inputs), np.concatenate(bits), np.concatenate(resets)


def fitted():
    """Transitions counted from START, and the ones that span a reset."""
    _, _, resets = schedule()
    return resets.size - PRE, [int(index) for index in np.nonzero(resets[PRE:])[0]]


# ----------------------------------------------------------------------------
# Ideal loop
# ----------------------------------------------------------------------------

def ideal_states(inputs, bits, resets, drift=(0.0, 0.0), dac_sign=1.0):
    """States at the end of each PH1, from zero, in full-scale units."""
    v1 = v2 = 0.0
    states = [(v1, v2)]
    for u, y, reset in zip(inputs, bits, resets):
        if reset:
            v1 = v2 = 0.0
        else:
            v1, v2 = v1 + B1 * (u - y) + drift[0], v2 + B2 * v1 - dac_sign * DAC2 * y + drift[1]
        states.append((v1, v2))
    return np.array(states)


def ranges():
    """Largest |v1| and |v2| over the fitted cycles with the DAC as drawn, and
    the largest |v2| with it reversed, each under every sign of the drifts."""
    inputs, bits, resets = schedule()
    worst = np.zeros(3)
    for first in (-DRIFT[0], 0.0, DRIFT[0]):
        for second in (-DRIFT[1], 0.0, DRIFT[1]):
            drawn = np.abs(ideal_states(inputs, bits, resets, (first, second))[PRE:])
            reversed_dac = np.abs(ideal_states(inputs, bits, resets, (first, second), -1.0)[PRE:])
            worst = np.maximum(worst, [drawn[:, 0].max(), drawn[:, 1].max(), reversed_dac[:, 1].max()])
    return worst


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def pwl(times_values):
    body = " ".join(f"{time:.6e} {value if isinstance(value, str) else format(value, '.6g')}" for time, value in times_values)
    return f"pwl({body})"


def steps(start, levels, change_at):
    """PWL points of a level sequence that changes change_at seconds from the
    start of each cycle. Every level ramps up from 0 V with the supply, so that
    no source forward-biases a junction of the unpowered circuit."""
    points = [(0.0, 0.0), (RAMP, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            moment = start + index * PERIOD + change_at
            points += [(moment, levels[index - 1]), (moment + EDGE, levels[index])]
    return points


def reset_points(release, resets):
    points = [(0.0, "0"), (release + RELEASE_AT, "0"), (release + RELEASE_AT + 2 * EDGE, "{vdd}")]
    for cycle in np.nonzero(resets)[0]:
        begin = release + cycle * PERIOD + RESET_AT
        end = release + (cycle + 1) * PERIOD + RELEASE_AT
        points += [(begin, "{vdd}"), (begin + 2 * EDGE, "0"), (end, "0"), (end + 2 * EDGE, "{vdd}")]
    return points


def stop_time():
    """Just past the PH2 edge after the last state, which the post needs."""
    cycles, _ = fitted()
    return START + (cycles + 0.6) * PERIOD


def stimulus():
    inputs, bits, resets = schedule()
    release = START - PRE * PERIOD
    data = steps(release, ["{vdd}" if bit > 0 else "0" for bit in bits], BIT_CHANGE)
    complement = steps(release, ["0" if bit > 0 else "{vdd}" for bit in bits], BIT_CHANGE)
    plus = steps(release, [COMMON_MODE + u * FULL_SCALE / 2 for u in inputs], INPUT_CHANGE)
    minus = steps(release, [COMMON_MODE - u * FULL_SCALE / 2 for u in inputs], INPUT_CHANGE)
    cycles, spanned = fitted()
    worst = ranges()
    lines = [
        "* " + "-" * 76,
        "* pole_stimulus.spice         pole bench inputs, DAC bits and resets",
        "* " + "-" * 76,
        "* Generated by harsigma/stimulus.py; do not edit.",
        f"* {PRE} settling cycles, then {cycles - len(spanned)} fitted transitions in "
        f"{len(spanned) + 1} segments split by resets.",
        f"* Ideal loop under the offset drifts: |v1| up to {worst[0]:.3f} FS, |v2| up to "
        f"{worst[1]:.3f} FS, {worst[2]:.3f} FS with the DAC reversed.",
        f"* The run must last {stop_time() * 1e6:.3f} us.",
        "",
        f".param start   = {START:.6e}",
        f".param release = {release:.6e}",
        "",
        f"vbit   bit_source 0 {pwl(data)}",
        f"vbitb  bitb_source 0 {pwl(complement)}",
        f"vinp   inp_source 0 {pwl(plus)}",
        f"vinn   inn_source 0 {pwl(minus)}",
        f"vrstb  rstb_source 0 {pwl(reset_points(release, resets))}",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the pole bench stimulus")
    parser.add_argument("--out", default="benches/pole_stimulus.spice")
    args = parser.parse_args(argv)
    worst = ranges()
    if np.any(worst > [*LIMITS, REVERSED_LIMIT]):
        print(f"Error: ideal states reach {worst[0]:.3f}, {worst[1]:.3f} and {worst[2]:.3f} FS")
        return 1
    Path(args.out).write_text(stimulus())
    cycles, spanned = fitted()
    print(f"{cycles - len(spanned)} fitted transitions written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
