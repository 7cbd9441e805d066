# ----------------------------------------------------------------------------
# test_spectrum.py             known-answer tests of SNDR and THD
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from harsigma import spectrum
from harsigma.measure import MeasureError


def tone(count, cycles, amplitude, phase=0.0):
    return amplitude * np.sin(2.0 * np.pi * cycles * np.arange(count) / count + phase)


# ----------------------------------------------------------------------------
# Tone and bins
# ----------------------------------------------------------------------------

def test_coherent_bin_is_the_odd_bin_nearest_1_khz():
    assert spectrum.coherent_bin(2 ** 18) == 51
    assert 51 * spectrum.FS / 2 ** 18 == pytest.approx(996.1, abs=0.05)
    assert spectrum.coherent_bin(2 ** 20) == 205
    assert spectrum.coherent_bin(2 ** 22) == 819


def test_bin_sets_of_a_2_18_record():
    sets = spectrum.bins(2 ** 18, 51)
    assert sets["edge"] == 1024
    assert list(sets["dc"]) == [0, 1, 2]
    assert list(sets["signal"]) == [49, 50, 51, 52, 53]
    centres = sets["harmonics"][2::5]
    assert list(centres) == [51 * order for order in range(2, 21)]
    assert sets["noise"].size == 1022 - 5
    assert sets["noise"][0] == 3 and sets["noise"][-1] == 1024


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_sndr_and_thd_of_a_sine_with_noise_and_harmonics():
    count = 2 ** 22
    cycles = spectrum.coherent_bin(count)
    amplitude, second, third, sigma = 0.5, 2e-3, 1e-3, 0.0057
    rng = np.random.default_rng(1)
    samples = (tone(count, cycles, amplitude) + tone(count, 2 * cycles, second, 0.3)
               + tone(count, 3 * cycles, third, 1.1) + rng.normal(0.0, sigma, count))

    # White noise puts 2 sigma^2 / N into each one-sided bin. The band holds
    # bins 3 to 16384 less the five signal bins, and the 19 harmonics of the
    # band take five bins each.
    per_bin = 2.0 * sigma ** 2 / count
    harmonics = (second ** 2 + third ** 2) / 2.0
    signal = amplitude ** 2 / 2.0
    sndr = 10.0 * math.log10(signal / (harmonics + per_bin * (16382 - 5)))
    thd = 10.0 * math.log10((harmonics + per_bin * 19 * 5) / signal)

    result = spectrum.analyse(samples, cycles)
    assert result["sndr_db"] == pytest.approx(sndr, abs=0.1)
    assert result["thd_dbc"] == pytest.approx(thd, abs=0.1)
    assert result["signal_dbfs"] == pytest.approx(10.0 * math.log10(signal / 0.5), abs=0.01)


def test_a_tone_one_bin_off_is_caught():
    count = 2 ** 18
    samples = tone(count, 52, 0.5) + np.random.default_rng(2).normal(0.0, 1e-4, count)
    with pytest.raises(MeasureError):
        spectrum.analyse(samples, 51)


def test_both_bit_codings_read_the_same():
    count = 2 ** 16
    cycles = spectrum.coherent_bin(count)
    bits = np.where(tone(count, cycles, 0.5) + np.random.default_rng(3).uniform(-1, 1, count) >= 0, 1, -1)
    plus_minus = spectrum.measure(bits, cycles)
    zero_one = spectrum.measure((bits + 1) // 2, cycles)
    assert plus_minus["sndr_db"] == zero_one["sndr_db"]


def test_a_constant_bitstream_gives_a_finite_figure():
    for level in (1, -1, 0):
        result = spectrum.measure(np.full(2 ** 16, level), spectrum.coherent_bin(2 ** 16))
        assert math.isfinite(result["sndr_db"]) and math.isfinite(result["thd_dbc"])
        assert result["sndr_db"] <= 0.5
        assert np.all(np.isfinite(result["power_dbfs"]))


# ----------------------------------------------------------------------------
# Rejects
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("bits", [
    [],
    np.r_[np.ones(4096), np.nan],
    np.r_[np.ones(4095), 2],
    np.r_[np.ones(4095), 0, -1],
    np.ones(1024),
])
def test_garbled_bitstreams_raise(bits):
    with pytest.raises(MeasureError):
        spectrum.measure(bits, 3)


def test_bit_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0110\n")
    assert list(spectrum.read_bits(good)) == [-1, 1, 1, -1]
    for name, text in [("empty.txt", ""), ("letters.txt", "0101x1\n"), ("signed.txt", "1 -1 1\n")]:
        (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            spectrum.read_bits(tmp_path / name)
    (tmp_path / "binary.bin").write_bytes(b"\xff\xfe\x00")
    with pytest.raises(MeasureError):
        spectrum.read_bits(tmp_path / "binary.bin")
    with pytest.raises(MeasureError):
        spectrum.read_bits(tmp_path / "absent.txt")
