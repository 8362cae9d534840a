# ------------------------------------------------------------------------------
# dcmean.py
# Bitstream mean error and decision check of the modulator_dc run
# ------------------------------------------------------------------------------

import os

import decisions
from measure import MeasureError, dc_error_fs, rising_crossings, run_folder, run_script
from measure import sample_after_edges, to_bits, undecided, weighted_mean

SETTLING  = 16
MEASURED  = 64
DELAY     = 20e-9      # s after the rising CLK edge, DOUT valid


def setting(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} = {value!r} is not a number") from None


def read_decisions(waves, vdd):
    """DOUT after each CLK edge from the last rise of EN, SETTLING + MEASURED of them, and their bits."""
    # DOUT after each CLK edge once EN is up. The last rise of EN counts, so a
    # run with EN toggled is measured after it was enabled again.
    enable = rising_crossings(waves["time"], waves["v(en)"], vdd / 2)
    if len(enable) == 0:
        raise MeasureError("EN never rises through VDD/2")
    samples = sample_after_edges(waves["time"], waves["v(clk)"], waves["v(dout)"], vdd, DELAY, start=enable[-1])
    if len(samples) < SETTLING + MEASURED:
        raise MeasureError(f"{len(samples)} CLK edges after EN, {SETTLING + MEASURED} are needed")
    samples = samples[:SETTLING + MEASURED]

    # The first sample is the latch preset, since the first strobe after EN is masked.
    return samples, to_bits(samples, vdd)


def main():
    vin_fs = setting("SIGNOFF_VIN_FS")
    vdd = setting("SIGNOFF_VDD")
    waves = decisions.read_record(run_folder())
    samples, bits = read_decisions(waves, vdd)
    faults = decisions.check(waves, vdd)

    measured = bits[SETTLING:]
    print(f"error_fs = {dc_error_fs(measured, vin_fs):.6g}")
    print(f"mean_fs = {weighted_mean(measured):.6g}")
    print(f"undecided = {undecided(samples, vdd)}")
    pattern = "".join("1" if bit > 0 else "0" for bit in bits)
    print(f"bitstream: {pattern[:SETTLING]} {pattern[SETTLING:]}")
    decisions.report(faults)


if __name__ == "__main__":
    run_script("dcmean", main)
