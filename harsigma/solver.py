# ----------------------------------------------------------------------------
# solver.py                    local-path and loop coefficient solver
# ----------------------------------------------------------------------------
"""Leakage-compensated loop coefficients.

Each integrator follows v[n+1] = c v[n] + b x[n]. The local path adds k v[n],
so the compensated pole is c + k. The path is a T-network of unit MIMs whose
shunt sets k; one set of units serves every corner, so k is held at no more
than half of the smallest leakage 1 - c that any corner shows. The path bench
measures the charge of each path on transistors against the same network on
ideal switches, and the largest of those ratios scales the capacitor ratio.
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize

# ----------------------------------------------------------------------------
# Kit and design constants
# ----------------------------------------------------------------------------

MIM_DENSITY = 1.5e-3         # F/m2, cap_cmim area term
MIM_FRINGE = 40e-12          # F/m, cap_cmim perimeter term
UNIT_SIDE = 1.14e-6          # m, smallest legal cap_cmim
SHARE = 0.5                  # k at most this share of the smallest leakage
MID_WIRE = 1.0e-15           # F, wire on the middle node; the switch junctions are in the path ratio

FEEDBACK = {1: 10.0e-12, 2: 0.5e-12}
SAMPLING = {1: 2.0e-12, 2: 0.25e-12}
DAC2 = 0.1e-12


def mim(width, length):
    return width * length * MIM_DENSITY + 2 * (width + length) * MIM_FRINGE


UNIT = mim(UNIT_SIDE, UNIT_SIDE)


# ----------------------------------------------------------------------------
# Local path
# ----------------------------------------------------------------------------

def local_coefficient(b, c, share=1.0):
    """Local feedback coefficient g, taken through the integrator gain b, that
    moves the pole from c by share * (1 - c). Negative, as the reference
    thesis writes it, because the path is positive feedback around an
    inverting summer."""
    if not 0 < b:
        raise ValueError(f"integrator gain b must be positive, got {b}")
    if not 0 < c <= 1:
        raise ValueError(f"integrator pole c must lie in (0, 1], got {c}")
    return -share * (1.0 - c) / b


GRID = 5e-9                  # m, drawing grid


def shunt_side(shunt_units):
    """Side of the one square MIM that stands for shunt_units units, on grid."""
    return round(UNIT_SIDE * math.sqrt(shunt_units) / GRID) * GRID


def shunt_capacitance(shunt_units):
    return mim(shunt_side(shunt_units), shunt_side(shunt_units)) if shunt_units else 0.0


def t_network(shunt_units, unit=UNIT, parasitic=MID_WIRE):
    """Effective coupling capacitance of two series units with a shunt at the middle node."""
    return unit * unit / (2 * unit + shunt_capacitance(shunt_units) + parasitic)


def path_k(shunt_units, stage, scale=1.0):
    return scale * t_network(shunt_units) / FEEDBACK[stage]


def shunt_for(k_target, stage, scale=1.0, most=1000):
    """Fewest shunt units whose k does not exceed k_target."""
    for units in range(0, most + 1):
        if path_k(units, stage, scale) <= k_target:
            return units
    raise ValueError(f"stage {stage}: no shunt up to {most} units brings k below {k_target:.3g}")


def path_scale(fits, stage):
    """Largest path ratio that the path bench measured for the stage, or 1
    where none was measured."""
    ratios = [fit.ratios[stage] for fit in fits if fit.ratios.get(stage) is not None]
    if not ratios:
        return 1.0
    if min(ratios) <= 0:
        raise ValueError(f"stage {stage}: the local path lowers the pole at some corner")
    return max(ratios)


# ----------------------------------------------------------------------------
# Remaining coefficients
# ----------------------------------------------------------------------------

def ntf_denominator(b1, c1, b2, c2, dac2, gain):
    """Denominator of the linearised NTF in powers of z^-1, quantiser gain included."""
    return np.array([1.0, -(c1 + c2) + gain * dac2, c1 * c2 + gain * (b1 * b2 - dac2 * c1)])


def dac_weight(b1, c1, b2, c2):
    """DAC weight into integ2 (Cd2/Cf2) and quantiser gain that make the NTF
    denominator 1, so that the NTF is (1 - c1 z^-1)(1 - c2 z^-1)."""

    def residual(x):
        return ntf_denominator(b1, c1, b2, c2, x[0], x[1])[1:]

    guess = [2 * b1 * b2, 1.0 / (b1 * b2)]
    found = optimize.least_squares(residual, guess, xtol=1e-14, ftol=1e-14)
    if not found.success or np.max(np.abs(found.fun)) > 1e-9:
        raise ValueError("no DAC weight makes the NTF denominator 1")
    return float(found.x[0]), float(found.x[1])


# ----------------------------------------------------------------------------
# Solve over corners
# ----------------------------------------------------------------------------

@dataclass
class Fit:
    corner: str
    b1: float
    c1: float
    b2: float
    c2: float
    compensated: dict = field(default_factory=dict)
    units: dict = field(default_factory=dict)
    ratios: dict = field(default_factory=dict)


def solve(fits, share=SHARE):
    if not fits:
        raise ValueError("no corner fits to solve from")
    result = {"corners": [fit.corner for fit in fits]}
    for stage in (1, 2):
        # a corner whose bare fit was not accepted carries None for that stage
        poles = [getattr(fit, f"c{stage}") for fit in fits if getattr(fit, f"c{stage}") is not None]
        if not poles:
            raise ValueError(f"stage {stage}: no corner has an accepted fit")
        if any(c > 1 for c in poles):
            raise ValueError(f"stage {stage}: a pole without the local path already exceeds 1")
        smallest = min(1 - c for c in poles)
        target = share * smallest
        scale = path_scale(fits, stage)
        units = shunt_for(target, stage, scale)
        k = path_k(units, stage, scale)
        result[f"stage{stage}"] = {
            "smallest_leakage": smallest,
            "k_target": target,
            "scale": scale,
            "shunt_units": units,
            "k": k,
            "compensated": {fit.corner: getattr(fit, f"c{stage}") + k for fit in fits
                            if getattr(fit, f"c{stage}") is not None},
            # compensated less bare pole, both fitted on one stimulus, under the units then present
            "fitted_k": {fit.corner: fit.compensated[stage] - getattr(fit, f"c{stage}") for fit in fits
                         if fit.compensated.get(stage) is not None and getattr(fit, f"c{stage}") is not None},
        }
    complete = [fit for fit in fits if None not in (fit.b1, fit.c1, fit.b2, fit.c2)]
    if not complete:
        raise ValueError("no corner has accepted fits of both integrators")
    worst = min(complete, key=lambda fit: fit.c1)
    k1, k2 = result["stage1"]["k"], result["stage2"]["k"]
    dac2, gain = dac_weight(worst.b1, worst.c1 + k1, worst.b2, worst.c2 + k2)
    result["dac2_over_b2"] = dac2 / worst.b2
    result["dac2_capacitor"] = dac2 / worst.b2 * SAMPLING[2]
    result["quantiser_gain"] = gain
    return result


# ----------------------------------------------------------------------------
# Generated capacitor file
# ----------------------------------------------------------------------------

def unit_lines(name, top, bottom):
    side = f"{UNIT_SIDE * 1e6:.2f}u"
    return f"X{name} {top} {bottom} cap_cmim w={side} l={side} m=1"


def capacitor_file(result):
    lines = [
        "* " + "-" * 76,
        "* lpcaps.spice                local-path T-network capacitors",
        "* " + "-" * 76,
        "* Generated by harsigma/solver.py from the corner fits listed below; do not edit.",
        f"* corners: {', '.join(result['corners'])}",
        f"* ideal Cd2/Cs2 around the compensated poles: {result['dac2_over_b2']:.5f}",
        "",
    ]
    for stage in (1, 2):
        solved = result[f"stage{stage}"]
        lines += [
            f"* stage {stage}: smallest leakage {solved['smallest_leakage']:.4g}, "
            f"k {solved['k']:.4g} (target {solved['k_target']:.4g}), "
            f"path ratio {solved['scale']:.3f}, shunt of {solved['shunt_units']} units",
            f".subckt lpcaps{stage} INPLATE MID OUTPLATE VSS",
            unit_lines("CA", "MID", "INPLATE"),
            unit_lines("CB", "OUTPLATE", "MID"),
        ]
        if solved["shunt_units"]:
            side = f"{shunt_side(solved['shunt_units']) * 1e6:.3f}u"
            lines.append(f"XCS MID VSS cap_cmim w={side} l={side} m=1")
        lines += [".ends", ""]
    return "\n".join(lines)


def read_fits(path):
    rows = json.loads(Path(path).read_text())
    fits = []
    for row in rows:
        values = [row[key] for key in ("b1", "c1", "b2", "c2")]
        for stage in (1, 2):
            pair = (row[f"b{stage}"], row[f"c{stage}"])
            if pair == (None, None):
                continue
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in pair):
                raise ValueError(f"{path}: corner {row.get('corner')} has a missing or non-numeric fit")
        compensated = {stage: row.get(f"c{stage}_compensated") for stage in (1, 2)}
        units = {stage: row[f"shunt_units{stage}"] for stage in (1, 2) if f"shunt_units{stage}" in row}
        ratios = {stage: row.get(f"path{stage}_ratio") for stage in (1, 2)}
        fits.append(Fit(row["corner"], *values, compensated, units, ratios))
    return fits


def present_units(path):
    """Shunt units of each stage in a generated capacitor file."""
    text = Path(path).read_text()
    units = {}
    for stage in (1, 2):
        marker = f".subckt lpcaps{stage} "
        if marker not in text:
            raise ValueError(f"{path}: no subcircuit lpcaps{stage}")
        block = text.split(marker)[1].split(".ends")[0]
        units[stage] = 0
        for line in block.splitlines():
            if line.startswith("XCS"):
                side = float(line.split("w=")[1].split("u")[0]) * 1e-6
                units[stage] += round((side / UNIT_SIDE) ** 2)
    return units


def main(argv=None):
    parser = argparse.ArgumentParser(description="solve the local-path units from integrator fits")
    parser.add_argument("fits", help="JSON list of {corner, b1, c1, b2, c2} without the local paths")
    parser.add_argument("--out", default="spice/lpcaps.spice")
    args = parser.parse_args(argv)
    result = solve(read_fits(args.fits))
    Path(args.out).write_text(capacitor_file(result))
    print(json.dumps(result, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
