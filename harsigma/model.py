# ----------------------------------------------------------------------------
# model.py                     runner of the Verilated loop model
# ----------------------------------------------------------------------------
"""Builds model/harsigma_model.sv with Verilator, runs it from a parameter
dict and reads its bitstream. reference_loop is the same loop in plain
Python, without noise or mismatch, for the bit-exact test."""

import bisect
import fcntl
import hashlib
import math
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

from harsigma.measure import MeasureError
from harsigma.spectrum import read_bits

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "harsigma_model.sv", ROOT / "model" / "driver.cpp"]
BINARY = "harsigma_model"
FULL_SCALE = 0.70

# No -march flag is given, because -march=native miscompiles on some hosts.
# -ffp-contract=off keeps every product and sum rounded on its own, as in
# Python, so that the model and reference_loop agree bit for bit.
VERILATOR_FLAGS = [
    "--cc", "--exe", "--build", "-O2", "-j", "2",
    "--top-module", BINARY,
    "-CFLAGS", "-O2 -ffp-contract=off",
]

TABLES = ["gain1", "gain2"]
NOISE_AND_MISMATCH = ["noise1_rms_v", "noise2_rms_v",
                      "sigma_cs1", "sigma_cf1", "sigma_cs2", "sigma_cd2", "sigma_cf2"]


class ModelError(MeasureError):
    pass


def ideal_parameters():
    """The loop with ideal OTAs, matched capacitors and no noise."""
    flat = [[-0.6, 1e9], [0.6, 1e9]]
    return {
        "rs1": 0.2, "k1": 0.0, "u1_plus": FULL_SCALE, "u1_minus": -FULL_SCALE,
        "gain1": [list(row) for row in flat],
        "rs2": 0.5, "rd2": 0.2, "k2": 0.0, "w2_plus": 0.14, "w2_minus": -0.14,
        "gain2": [list(row) for row in flat],
        "noise1_rms_v": 0.0, "noise2_rms_v": 0.0, "noise_seed": 1,
        "sigma_cs1": 0.0, "sigma_cf1": 0.0, "sigma_cs2": 0.0, "sigma_cd2": 0.0, "sigma_cf2": 0.0,
        "mismatch_seed": 1, "input_cm_v": 0.0,
    }


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def verilator():
    path = os.environ.get("VERILATOR") or shutil.which("verilator")
    if not path:
        raise ModelError("verilator is not installed (set VERILATOR or put it on PATH)")
    return path


def build(folder):
    """Path of the model binary in folder, built again whenever the sources,
    the flags or the Verilator version change."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    tool = verilator()
    version = subprocess.run([tool, "--version"], capture_output=True, text=True).stdout.strip()
    digest = hashlib.sha256()
    for source in SOURCES:
        digest.update(source.read_bytes())
    digest.update(" ".join(VERILATOR_FLAGS + [version]).encode())
    stamp = folder / "stamp"
    binary = folder / "obj" / BINARY

    # A lock keeps two runners from building into the same folder at once.
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.is_file() and stamp.is_file() and stamp.read_text() == digest.hexdigest():
            return binary
        shutil.rmtree(folder / "obj", ignore_errors=True)
        stamp.unlink(missing_ok=True)
        command = [tool, *VERILATOR_FLAGS, "--Mdir", str(folder / "obj"), "-o", BINARY,
                   *[str(source) for source in SOURCES]]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0 or not binary.is_file():
            raise ModelError(f"Verilator build failed:\n{result.stdout[-3000:]}{result.stderr[-3000:]}")
        stamp.write_text(digest.hexdigest())
    return binary


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def _number(value):
    if isinstance(value, (bool, np.bool_)):
        raise ModelError(f"{value!r} is not a number")
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    try:
        return repr(float(value))
    except (TypeError, ValueError):
        return str(value)


def parameter_text(parameters, cycles, dc_v, amplitude_v, tone_cycles, v1_0=0.0, v2_0=0.0):
    """The model's parameter file: one name and value a line, and one line
    per table row as gain1 or gain2, volts, gain. The model itself checks
    names, order and values."""
    lines = []
    for name, value in parameters.items():
        if name in TABLES:
            for row in value:
                try:
                    volts, gain = row
                except (TypeError, ValueError):
                    raise ModelError(f"{name} row {row!r} is not a pair of volts and gain") from None
                lines.append(f"{name} {_number(volts)} {_number(gain)}")
        else:
            lines.append(f"{name} {_number(value)}")
    run = {"cycles": int(cycles), "dc_v": dc_v, "amplitude_v": amplitude_v,
           "tone_cycles": tone_cycles, "v1_0": v1_0, "v2_0": v2_0}
    lines += [f"{name} {_number(value)}" for name, value in run.items()]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run(parameters, folder, cycles, dc_v, amplitude_v, tone_cycles, v1_0=0.0, v2_0=0.0,
        states=False):
    """Bits (+1/-1) of cycles model cycles, and with states=True also an
    array of shape (cycles, 2) holding v1 and v2 at the start of each cycle."""
    folder = Path(folder).resolve()
    binary = build(folder)
    if int(cycles) < 1:
        raise ModelError("cycles must be 1 or more")
    with tempfile.TemporaryDirectory(dir=folder, prefix="run_") as work:
        work = Path(work)
        (work / "parameters.txt").write_text(
            parameter_text(parameters, cycles, dc_v, amplitude_v, tone_cycles, v1_0, v2_0))
        command = [str(binary), f"+parameters={work / 'parameters.txt'}", f"+bits={work / 'bits.txt'}"]
        if states:
            command.append(f"+states={work / 'states.txt'}")
        result = subprocess.run(command, capture_output=True, text=True, cwd=work)
        if result.returncode != 0:
            message = (result.stdout + result.stderr).strip()
            raise ModelError(f"model stopped with status {result.returncode}: {message[-2000:]}")

        try:
            bits = read_bits(work / "bits.txt")
        except MeasureError as error:
            raise ModelError(f"model output: {error}") from None
        if bits.size != int(cycles):
            raise ModelError(f"model wrote {bits.size} bits, {int(cycles)} expected")
        if not states:
            return bits

        try:
            table = np.loadtxt(work / "states.txt", ndmin=2)
        except ValueError as error:
            raise ModelError(f"model states: {error}") from None
        if table.shape != (int(cycles), 2) or not np.all(np.isfinite(table)):
            raise ModelError(f"model states of shape {table.shape}, ({int(cycles)}, 2) expected")
        return bits, table


# ----------------------------------------------------------------------------
# Reference
# ----------------------------------------------------------------------------

def _gain_at(volts, gains, v):
    if v <= volts[0]:
        return gains[0]
    if v >= volts[-1]:
        return gains[-1]
    i = bisect.bisect_right(volts, v) - 1
    return gains[i] + (gains[i + 1] - gains[i]) * (v - volts[i]) / (volts[i + 1] - volts[i])


def reference_loop(parameters, cycles, dc_v, amplitude_v, tone_cycles, v1_0=0.0, v2_0=0.0):
    """The model's loop in Python, in the same order of operations, so that
    its bits equal the model's exactly. Noise and mismatch must be off."""
    for name in NOISE_AND_MISMATCH:
        if parameters.get(name, 0.0) != 0.0:
            raise ModelError(f"reference_loop has no noise or mismatch, but {name} is {parameters[name]}")

    names = ["rs1", "k1", "u1_plus", "u1_minus", "rs2", "rd2", "k2", "w2_plus", "w2_minus"]
    scalar = {name: float(parameters[name]) for name in names}
    volts1 = [float(row[0]) for row in parameters["gain1"]]
    gains1 = [float(row[1]) for row in parameters["gain1"]]
    volts2 = [float(row[0]) for row in parameters["gain2"]]
    gains2 = [float(row[1]) for row in parameters["gain2"]]
    low1, high1, low2, high2 = volts1[0], volts1[-1], volts2[0], volts2[-1]
    rs1, rs2, rd2 = scalar["rs1"], scalar["rs2"], scalar["rd2"]

    cycles = int(cycles)
    v1 = min(max(float(v1_0), low1), high1)
    v2 = min(max(float(v2_0), low2), high2)
    bits = np.empty(cycles, dtype=np.int8)

    for n in range(cycles):
        d = v2 >= 0.0
        bits[n] = 1 if d else -1
        x = dc_v + amplitude_v * math.sin(2.0 * math.pi * tone_cycles * float(n) / float(cycles))

        gain1 = _gain_at(volts1, gains1, v1)
        den1 = 1.0 + (1.0 + rs1) / gain1
        c1 = (1.0 + 1.0 / gain1) / den1 + scalar["k1"]
        b1 = rs1 / den1
        u1 = scalar["u1_plus"] if d else scalar["u1_minus"]
        v1_next = c1 * v1 + b1 * (x - u1)

        gain2 = _gain_at(volts2, gains2, v2)
        den2 = 1.0 + (1.0 + rs2 + rd2) / gain2
        c2 = (1.0 + 1.0 / gain2) / den2 + scalar["k2"]
        b2 = rs2 / den2
        w2 = scalar["w2_plus"] if d else scalar["w2_minus"]
        v2_next = c2 * v2 + b2 * v1 - w2

        v1 = min(max(v1_next, low1), high1)
        v2 = min(max(v2_next, low2), high2)

    return bits.astype(int)
