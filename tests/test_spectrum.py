# ------------------------------------------------------------------------------
# test_spectrum.py
# Known answers for the SNDR and SFDR measurement
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import budget, spectrum  # noqa: E402

AMPLITUDE = 0.3                      # V, -6 dBFS
SIGNAL    = AMPLITUDE**2 / 2


def sine(tone_bin, count, amplitude=AMPLITUDE):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


def white(sndr_db, count, seed):
    """White noise whose power in the band sits sndr_db below the tone."""
    in_band = SIGNAL / 10 ** (sndr_db / 10)
    return np.random.default_rng(seed).normal(0.0, math.sqrt(in_band * spectrum.OSR), count)


def with_spurs(spurs, count=1 << 16, floor_db=130.0):
    """The tone at bin 67, spurs given as {bin: level in dBc}, and a low noise floor."""
    x = sine(67, count) + white(floor_db, count, seed=5)
    for tone_bin, level in spurs.items():
        x += sine(tone_bin, count, AMPLITUDE * 10 ** (level / 20))
    return x


# ---------------------------------------------------------------- SNDR
def test_sndr_of_sine_in_white_noise():
    count = 1 << 18
    x = sine(269, count) + white(70.0, count, seed=2)
    assert spectrum.sndr_db(x, 269, bitstream=False) == pytest.approx(70.0, abs=0.5)


def test_doubled_noise_reads_3_db_lower():
    count = 1 << 18
    noise = white(70.0, count, seed=2)
    once = spectrum.sndr_db(sine(269, count) + noise, 269, bitstream=False)
    twice = spectrum.sndr_db(sine(269, count) + math.sqrt(2) * noise, 269, bitstream=False)
    assert once - twice == pytest.approx(3.01, abs=0.05)


def test_tone_power_is_kept_whole():
    signal, _ = spectrum.band_powers(sine(67, 1 << 16) + white(90.0, 1 << 16, seed=3), 67)
    assert 10 * math.log10(signal / SIGNAL) == pytest.approx(0.0, abs=0.02)


def test_neighbouring_tone_bin_reads_far_off():
    count = 1 << 18
    x = sine(269, count) + white(70.0, count, seed=2)
    assert spectrum.sndr_db(x, 268, bitstream=False) < 20.0
    assert spectrum.sndr_db(x, 270, bitstream=False) < 20.0


def test_tone_elsewhere_fails():
    with pytest.raises(spectrum.SpectrumError, match="not the tone bin"):
        spectrum.sndr_db(with_spurs({}), 131, bitstream=False)


def test_ideal_loop_bitstream():
    bits, _, _ = budget.simulate(budget.tone())
    assert spectrum.sndr_db(bits) == pytest.approx(85.0, abs=1.0)


# ---------------------------------------------------------------- SFDR
def test_sfdr_of_one_spur():
    assert spectrum.sfdr_db(with_spurs({201: -85.0}), 67, bitstream=False) == pytest.approx(85.0, abs=1.0)


def test_sfdr_of_spur_off_harmonics():
    assert spectrum.sfdr_db(with_spurs({113: -85.0}), 67, bitstream=False) == pytest.approx(85.0, abs=1.0)


def test_sfdr_takes_the_larger_spur_in_either_order():
    low_first = with_spurs({134: -85.0, 201: -92.0})
    high_first = with_spurs({134: -92.0, 201: -85.0})
    assert spectrum.sfdr_db(low_first, 67, bitstream=False) == pytest.approx(85.0, abs=1.0)
    assert spectrum.sfdr_db(high_first, 67, bitstream=False) == pytest.approx(85.0, abs=1.0)


def test_spur_beyond_band_is_ignored():
    assert spectrum.sfdr_db(with_spurs({201: -95.0, 400: -60.0}), 67, bitstream=False) == pytest.approx(95.0, abs=1.0)


# ---------------------------------------------------------------- bad records
@pytest.mark.parametrize("measure", [spectrum.sndr_db, spectrum.sfdr_db])
def test_missing_record_fails(measure):
    with pytest.raises(spectrum.SpectrumError):
        measure(None)
    with pytest.raises(spectrum.SpectrumError):
        measure([])


@pytest.mark.parametrize("measure", [spectrum.sndr_db, spectrum.sfdr_db])
def test_short_record_fails(measure):
    bits, _, _ = budget.simulate(budget.tone(count=4096))
    with pytest.raises(spectrum.SpectrumError, match="at least"):
        measure(bits, 67)


@pytest.mark.parametrize("measure", [spectrum.sndr_db, spectrum.sfdr_db])
def test_garbled_record_fails(measure):
    bits, _, _ = budget.simulate(budget.tone())
    for bad in (0.0, 0.5, np.nan):
        garbled = bits.copy()
        garbled[1000] = bad
        with pytest.raises(spectrum.SpectrumError):
            measure(garbled)
    with pytest.raises(spectrum.SpectrumError):
        measure(["1"] * 8191 + ["x"])
    with pytest.raises(spectrum.SpectrumError):
        measure(np.vstack([bits, bits]))


def test_analog_record_with_nan_fails():
    x = with_spurs({})
    x[5] = np.inf
    with pytest.raises(spectrum.SpectrumError, match="not finite"):
        spectrum.sndr_db(x, 67, bitstream=False)


@pytest.mark.parametrize("tone_bin", [0, 2, 256, 300, 67.5])
def test_tone_bin_outside_band_fails(tone_bin):
    bits, _, _ = budget.simulate(budget.tone())
    with pytest.raises(spectrum.SpectrumError, match="outside"):
        spectrum.sndr_db(bits, tone_bin)
