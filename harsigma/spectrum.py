# ----------------------------------------------------------------------------
# spectrum.py                  SNDR and THD of a bitstream
# ----------------------------------------------------------------------------
"""In-band SNDR and THD of a coherent single-tone test, from a windowed FFT
of the whole record. Powers are in units of the mean square of the
samples, so a full-scale sine of amplitude 1 reads 0.5 (0 dBFS)."""

import math
from pathlib import Path

import numpy as np

from harsigma.measure import MeasureError

FS = 5.12e6
BAND = 20e3
FULL_SCALE_POWER = 0.5
MINIMUM = 4096

# Every bin's power is raised to this floor (-197 dBFS), so an empty band
# or a constant bitstream still gives a finite figure.
FLOOR = 1e-20

# Hann, taken periodic so that a coherent tone falls on exactly three bins.
# Its sidelobes fall 60 dB a decade, faster than the 40 dB a decade at which
# second-order shaping lifts the noise toward fs/2, so the out-of-band noise
# does not leak into the band. HALF is its main-lobe half width in bins.
HALF = 2


# ----------------------------------------------------------------------------
# Bitstreams
# ----------------------------------------------------------------------------

def read_bits(path):
    """Bits of a file of '0' and '1' characters (whitespace ignored), as +1/-1."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read bits from {path} ({error})") from None
    codes = np.frombuffer("".join(text.split()).encode(), dtype=np.uint8)
    if codes.size == 0:
        raise MeasureError(f"{path} holds no bits")
    if not np.all((codes == ord("0")) | (codes == ord("1"))):
        raise MeasureError(f"{path} holds characters other than 0 and 1")
    return np.where(codes == ord("1"), 1, -1)


def as_levels(bits):
    """A bitstream of +1/-1 or of 0/1 as float levels +1/-1."""
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("bits must be numbers") from None
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("bits must be a non-empty one-dimensional sequence")
    if not np.all(np.isfinite(bits)):
        raise MeasureError("bits hold a value that is not finite")
    if np.all((bits == 1) | (bits == -1)):
        return bits
    if np.all((bits == 0) | (bits == 1)):
        return 2.0 * bits - 1.0
    raise MeasureError("bits must all be +1/-1 or all 0/1")


# ----------------------------------------------------------------------------
# Tone and bins
# ----------------------------------------------------------------------------

def coherent_bin(samples, frequency=1e3, fs=FS):
    """The odd bin nearest to frequency. An odd count of periods shares no
    factor with a power-of-two record, so every sample falls on its own phase."""
    exact = frequency * samples / fs
    below = 2 * math.floor((exact - 1) / 2) + 1
    return below if exact - below <= below + 2 - exact else below + 2


def band_bin(samples, fs=FS, band=BAND):
    return int(math.floor(band * samples / fs))


def bins(samples, tone_cycles, fs=FS, band=BAND):
    """Bin sets of the measurement.

    edge        floor(band * samples / fs), the last bin in the band
    signal      tone_cycles +/- HALF
    dc          0 to HALF, never counted
    harmonics   h * tone_cycles +/- HALF for h = 2 up to the last harmonic
                whose centre lies in the band, clipped at the edge
    noise       HALF + 1 to the edge, less the signal bins (harmonic bins
                included, so SNDR counts distortion as noise)
    """
    edge = band_bin(samples, fs, band)
    signal = np.arange(tone_cycles - HALF, tone_cycles + HALF + 1)
    if signal[0] <= HALF or signal[-1] > edge:
        raise MeasureError(f"tone at bin {tone_cycles} is not clear of DC inside the band (edge at bin {edge})")
    harmonics = []
    for order in range(2, edge // tone_cycles + 1):
        centre = order * tone_cycles
        harmonics.append(np.arange(centre - HALF, min(centre + HALF, edge) + 1))
    harmonics = np.concatenate(harmonics) if harmonics else np.array([], dtype=int)
    inband = np.arange(HALF + 1, edge + 1)
    noise = inband[(inband < signal[0]) | (inband > signal[-1])]
    return {"edge": edge, "dc": np.arange(0, HALF + 1), "signal": signal,
            "harmonics": harmonics, "noise": noise}


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def analyse(samples, tone_cycles, fs=FS, band=BAND):
    """SNDR and THD of a real record that holds tone_cycles whole periods.
    Returns sndr_db, thd_dbc, signal_dbfs, the bin sets and the one-sided
    spectrum (frequency_hz, power_dbfs per bin)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < MINIMUM:
        raise MeasureError(f"{samples.size} samples, {MINIMUM} or more needed")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    if tone_cycles != int(tone_cycles):
        raise MeasureError("tone_cycles must be a whole number for a coherent tone")
    tone_cycles = int(tone_cycles)
    count = samples.size
    sets = bins(count, tone_cycles, fs, band)

    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(samples * window)
    power = np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[1:-1] *= 2.0
    power = np.maximum(power, FLOOR)

    signal = power[sets["signal"]].sum()
    noise = power[sets["noise"]].sum()
    distortion = power[sets["harmonics"]].sum() if sets["harmonics"].size else FLOOR
    sndr = 10.0 * math.log10(signal / noise)

    # A tone that clearly stands above the band must peak at the stated bin.
    peak = int(sets["signal"][np.argmax(power[sets["signal"]])])
    if sndr > 0.0 and peak != tone_cycles:
        raise MeasureError(f"the tone peaks at bin {peak}, not at bin {tone_cycles}")

    return {
        "sndr_db": sndr,
        "thd_dbc": 10.0 * math.log10(distortion / signal),
        "signal_dbfs": 10.0 * math.log10(signal / FULL_SCALE_POWER),
        "tone_bin": tone_cycles,
        "bins": sets,
        "frequency_hz": np.arange(power.size) * fs / count,
        "power_dbfs": 10.0 * np.log10(power / FULL_SCALE_POWER),
    }


def measure(bits, tone_cycles, fs=FS, band=BAND):
    """analyse() of a bitstream of +1/-1 or 0/1."""
    return analyse(as_levels(bits), tone_cycles, fs, band)
