# ------------------------------------------------------------------------------
# loop.py
# Return ratio and phase margins of an SVMA loop bench
# ------------------------------------------------------------------------------

# The differential loop is broken at the amplifier's input gates and read by two
# injections (R. D. Middlebrook, "Measurement of loop gain in feedback systems",
# Int. J. Electronics, 1975). A voltage source in series with each gate gives
# Tv = -v(network) / v(gate); a current injected at each gate, with those sources
# at zero, gives Ti = i(network) / i(gate), the current that enters the network
# over the current that enters the gate. The return ratio is
#
#     T = (Tv Ti - 1) / (Tv + Ti + 2),
#
# which holds whatever the impedance into the gate. Tv alone is T only where that
# impedance is far above the network's.
#
# The common-mode loop is opened at the CMFB node, which only capacitors drive,
# so one injection reads it.

import math
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata, run_folder, run_script

PARTS = ("re", "im")
DM_SIGNALS = ("v_net", "v_gate", "i_net", "i_inj")
CM_SIGNALS = ("v_cmout", "v_cmin")
DM_COLUMNS = ["frequency"] + [f"{name}_{part}" for name in DM_SIGNALS for part in PARTS]
CM_COLUMNS = ["frequency"] + [f"{name}_{part}" for name in CM_SIGNALS for part in PARTS]
OUTSIDE_PENALTY = 1000.0      # deg taken off the least margin when a margin is outside 0 to 180


def complex_columns(columns, names):
    return {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in names}


def return_ratio(tv, ti):
    """Return ratio from the voltage and current return ratios."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise MeasureError("Tv + Ti + 2 is zero at some frequency")
    return (tv * ti - 1) / denominator


def dm_return_ratio(signals):
    """Tv, Ti and T of the differential loop from the bench's raw signals.

    v_net and v_gate are the network-side and gate-side differential voltages of
    the voltage injection; i_net is the differential current from the gates into
    the network and i_inj the injected differential current of the current
    injection, so the gates take i_inj - i_net.
    """
    v_gate, i_gate = signals["v_gate"], signals["i_inj"] - signals["i_net"]
    if np.any(np.abs(v_gate) == 0) or np.any(np.abs(i_gate) == 0):
        raise MeasureError("the gate voltage or current of an injection is zero")
    tv = -signals["v_net"] / v_gate
    ti = signals["i_net"] / i_gate
    return tv, ti, return_ratio(tv, ti)


def margin(frequency, loop):
    """Unity-gain frequency and phase margin at the first falling 0 dB crossing.

    The phase is unwrapped along the sweep and wrapped into (-360, 0] at the
    crossing before 180 deg is added, so that a loop carried a full turn up
    cannot read a margin above 360 deg.
    """
    frequency, loop = np.asarray(frequency, dtype=float), np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the sweep needs at least two rising frequencies")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("the loop is zero at some frequency")
    level = np.log10(magnitude)
    index = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if len(index) == 0:
        raise MeasureError(f"the loop does not fall through 0 dB between "
                           f"{frequency[0]:.3g} and {frequency[-1]:.3g} Hz")
    k = int(index[0])
    fraction = level[k] / (level[k] - level[k + 1])
    log_f = np.log10(frequency)
    ugf = 10 ** (log_f[k] + fraction * (log_f[k + 1] - log_f[k]))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at = phase[k] + fraction * (phase[k + 1] - phase[k])
    wrapped = at - 360 * math.ceil(at / 360)
    return float(ugf), float(180 + wrapped)


def least_margin(margins):
    """Least of the margins, OUTSIDE_PENALTY lower when any lies outside 0 to 180 deg."""
    margins = list(margins)
    if not margins:
        raise MeasureError("no margins to take the least of")
    outside = any(value < 0 or value > 180 for value in margins)
    return min(margins) - OUTSIDE_PENALTY * outside, outside


def measure(dm_path, cm_path):
    dm = read_wrdata(dm_path, DM_COLUMNS)
    cm = read_wrdata(cm_path, CM_COLUMNS)
    tv, ti, loop = dm_return_ratio(complex_columns(dm, DM_SIGNALS))
    ugf_dm, pm_dm = margin(dm["frequency"], loop)
    _, pm_voltage_only = margin(dm["frequency"], tv)
    signals = complex_columns(cm, CM_SIGNALS)
    if np.any(np.abs(signals["v_cmin"]) == 0):
        raise MeasureError("the common-mode injection is zero at some frequency")
    ugf_cm, pm_cm = margin(cm["frequency"], -signals["v_cmout"] / signals["v_cmin"])
    pm, outside = least_margin([pm_dm, pm_cm])
    return {
        "ugf_mhz": ugf_dm / 1e6,
        "pm_dm_deg": pm_dm,
        "pm_dm_voltage_only_deg": pm_voltage_only,
        "ugf_cm_mhz": ugf_cm / 1e6,
        "pm_cm_deg": pm_cm,
        "pm_deg": pm,
        "pm_outside": int(outside),
    }


def main():
    folder = run_folder()
    figures = measure(folder / "loop_dm.txt", folder / "loop_cm.txt")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_script("loop", main)
