# ------------------------------------------------------------------------------
# measure.py
# Measurements shared by the post scripts
# ------------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_STEP = 0.24     # V, first integrator output step of a full-scale input


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------- bitstream mean
def triangle_weights(count=64):
    weights = np.minimum(np.arange(count) + 1, count - np.arange(count)).astype(float)
    return weights / weights.sum()


def weighted_mean(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 2:
        raise MeasureError(f"a bitstream of at least 2 bits is needed, got {bits.shape}")
    if not np.all(np.abs(bits) == 1):
        raise MeasureError("bits must be +1 or -1")
    return float(triangle_weights(len(bits)) @ bits)


def dc_error_fs(bits, vin_fs):
    return abs(weighted_mean(bits) - vin_fs)


def settle_error_pct(v_end, v_ref, step=FULL_SCALE_STEP):
    return 100 * abs(v_end - v_ref) / step


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick a worst from")
    return max(values, key=abs)


# ---------------------------------------------------------------- wrdata files
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {max(len(lines) - 1, 0)} rows, at least 2 are needed")

    header = lines[0]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path} repeats a column name: {' '.join(header)}")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} values, the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not all numbers: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: the first column does not rise monotonically")
    return {name: table[:, header.index(name)] for name in names}


# ---------------------------------------------------------------- logic waveforms
def rising_crossings(time, signal, level):
    """Times at which signal rises through level, by linear interpolation."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_crossings(time, signal, level):
    """Times at which signal falls through level."""
    return rising_crossings(time, -np.asarray(signal, dtype=float), -level)


def sample_after_edges(time, clock, signal, vdd, delay, start=-math.inf):
    """Signal at each rising crossing of clock at VDD/2 after start, plus delay.

    Edges whose sample would fall beyond the end of the record are dropped.
    """
    edges = rising_crossings(time, clock, vdd / 2)
    instants = edges[edges > start] + delay
    instants = instants[instants <= time[-1]]
    return np.interp(instants, time, signal)


def undecided(samples, vdd):
    """Samples that are not within 10 % of a rail."""
    samples = np.asarray(samples, dtype=float)
    return int(np.count_nonzero((samples > 0.1 * vdd) & (samples < 0.9 * vdd)))


def to_bits(samples, vdd):
    return np.where(np.asarray(samples, dtype=float) > vdd / 2, 1.0, -1.0)


# ---------------------------------------------------------------- post scripts
def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def run_script(name, main):
    """Run a post script's main; a measurement error exits non-zero."""
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
