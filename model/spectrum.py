# ------------------------------------------------------------------------------
# spectrum.py
# SNDR and SFDR of a bitstream by coherent FFT
# ------------------------------------------------------------------------------

import math

import numpy as np

OSR         = 128
TONE_BIN    = 67            # 262 Hz in 2^16 cycles, prime, so the tone is coherent
MIN_RECORD  = 1 << 13       # cycles, 32 bins in the band


class SpectrumError(ValueError):
    pass


# ---------------------------------------------------------------- record checks
def checked_record(x, tone_bin, osr=OSR, bitstream=False):
    """The record as a float array and the last bin of the band, or a SpectrumError."""
    if x is None:
        raise SpectrumError("no record")
    try:
        x = np.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise SpectrumError("the record is not numeric") from None
    if x.ndim != 1:
        raise SpectrumError(f"the record must be one-dimensional, got shape {x.shape}")
    if len(x) < MIN_RECORD:
        raise SpectrumError(f"the record holds {len(x)} samples, at least {MIN_RECORD} are needed")
    if not np.all(np.isfinite(x)):
        raise SpectrumError("the record holds a value that is not finite")
    if bitstream and not np.all(np.abs(x) == 1.0):
        raise SpectrumError("a bitstream must hold only +1 and -1")

    edge = len(x) // (2 * osr)
    if int(tone_bin) != tone_bin or not 3 <= tone_bin <= edge - 1:
        raise SpectrumError(f"tone bin {tone_bin} is outside bins 3 to {edge - 1} of the band")
    return x, edge


# ---------------------------------------------------------------- spectrum
def power_spectrum(x):
    """One-sided power per bin (V^2) with a Hann window, so that the three bins of a coherent tone add to its power."""
    count = len(x)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    spectrum = np.fft.rfft(x * window)
    return 2 * np.abs(spectrum) ** 2 / (count * np.sum(window**2))


def band_powers(x, tone_bin=TONE_BIN, osr=OSR):
    """Signal and in-band noise plus distortion power (V^2) of a coherent tone."""
    x, edge = checked_record(x, tone_bin, osr)
    power = power_spectrum(x)

    # Hann spreads DC and the tone over three bins each
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    kept = [k for k in range(2, edge + 1) if abs(k - tone_bin) > 1]
    noise = power[kept].sum() * (edge - 1) / len(kept)
    return signal, noise


def largest_spur(power, tone_bin, edge):
    """Power of the largest in-band spur other than the tone, as three bins about its centre.

    Centres lie from bin 3 to edge - 1 and at least three bins from the tone, so that no
    sum takes a bin of DC, of the tone or beyond the band.
    """
    centres = [k for k in range(3, edge) if abs(k - tone_bin) >= 3]
    sums = [power[k - 1:k + 2].sum() for k in centres]
    return max(sums)


def check_tone(power, tone_bin, edge):
    peak = 2 + int(np.argmax(power[2:edge + 1]))
    if abs(peak - tone_bin) > 1:
        raise SpectrumError(f"the largest in-band bin is {peak}, not the tone bin {tone_bin}")


# ---------------------------------------------------------------- figures
def sndr_db(record, tone_bin=TONE_BIN, osr=OSR, bitstream=True):
    record, edge = checked_record(record, tone_bin, osr, bitstream)
    check_tone(power_spectrum(record), tone_bin, edge)
    signal, noise = band_powers(record, tone_bin, osr)
    if noise <= 0.0:
        raise SpectrumError("the band holds no noise")
    return 10 * math.log10(signal / noise)


def sfdr_db(record, tone_bin=TONE_BIN, osr=OSR, bitstream=True):
    record, edge = checked_record(record, tone_bin, osr, bitstream)
    power = power_spectrum(record)
    check_tone(power, tone_bin, edge)
    signal = power[tone_bin - 1:tone_bin + 2].sum()
    spur = largest_spur(power, tone_bin, edge)
    if spur <= 0.0:
        raise SpectrumError("the band holds no spur or noise")
    return 10 * math.log10(signal / spur)
