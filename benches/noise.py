# ------------------------------------------------------------------------------
# noise.py
# SVMA1 noise entries from the svma1_noise summaries
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError, run_folder, run_script

FULL_SCALE_POWER = 0.18     # V^2, full-scale sine, differential
OSR              = 128
CI_OVER_CS       = 5.0      # Ci1 over Cs1 in the bench
THERMAL_TOP      = 1e12     # Hz, end of the thermal integral
ROW_TOP          = 1e9      # Hz, end of the thermal integral of the row
TAIL_SHARE       = 0.02     # largest share of the thermal integral in its last decade

# ngspice names a source of a kit MOS "onoise_n.<path>.nsg13_lv_nmos_<source>"
SOURCE = re.compile(r"^onoise_n\.(?P<path>\S+)\.nsg13_lv_[np]mos_(?P<source>\w+)$")
PREFIXES = ("frequency", "onoise_", "inoise_")

# Instance prefixes inside svma1, longest first
GROUPS = [
    ("xmi", "input"),
    ("xmt", "tail"), ("xmb3", "tail"), ("xmbs", "tail"), ("xmbw", "tail"), ("xmpu", "tail"),
    ("xmu", "diode"), ("xmz", "diode"), ("xmd", "diode"),
    ("xml", "output"), ("xmg", "output"),
    ("xmc", "cascode"),
    ("xmr", "reset"),
]
GROUP_ORDER = ["input", "diode", "output", "cascode", "tail", "cmfb", "bias", "reset", "drawn"]


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{name} = {text} is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{name} = {text} is not a finite noise figure")
    return value


def group_of(path):
    """Role of an amplifier device from its instance path, None for bench devices."""
    parts = path.lower().split(".")
    if parts[0] == "xba":
        return "bias"
    if parts[0] != "xa" or len(parts) < 2:
        return None
    if parts[1] == "xcm":
        return "cmfb"
    for prefix, group in GROUPS:
        if parts[1].startswith(prefix):
            return group
    # An extracted SVMA1 has its devices renumbered, so they count as one group.
    return "drawn"


def read_spectra(path):
    """Frequency, closed-loop gain and squared output density (V^2/Hz) by group and by flicker or not."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds {max(len(lines) - 1, 0)} rows, at least 2 are needed")

    # Some sources of the kit resistor have spaces in their names, so a word that
    # starts no vector name continues the one before it.
    names = []
    for word in lines[0]:
        if word.startswith(PREFIXES) or not names:
            names.append(word)
        else:
            names[-1] += " " + word
    try:
        table = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a field that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path}: the rows do not have the {len(names)} columns that the header names")
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise MeasureError(f"{path} holds a density that is negative or not finite")

    frequency = table[:, 0]
    if names[0] != "frequency" or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the first column is not a rising frequency")
    columns = {name: index for index, name in enumerate(names)}
    for name in ("onoise_spectrum", "inoise_spectrum"):
        if name not in columns:
            raise MeasureError(f"{path} has no column {name}")
    output = table[:, columns["onoise_spectrum"]]
    if np.any(table[:, columns["inoise_spectrum"]] <= 0):
        raise MeasureError(f"{path}: the input-referred density is zero")
    gain = output / table[:, columns["inoise_spectrum"]]

    densities = {}
    for index, name in enumerate(names):
        match = SOURCE.match(name)
        if not match:
            continue
        group = group_of(match["path"])
        if group is None:
            continue
        part = "flicker" if match["source"] == "flicker" else "thermal"
        # A name that repeats is another source of the same device.
        densities[(group, part)] = densities.get((group, part), 0.0) + table[:, index] ** 2
    if not densities:
        raise MeasureError(f"{path} holds no device of svma1")
    return frequency, gain, output**2, densities


def integrate(frequency, density, low, high):
    """Integral of a density between two frequencies, trapezoids on a linear axis."""
    if low < frequency[0] or high > frequency[-1] or low >= high:
        raise MeasureError(f"{low} to {high} Hz is outside the spectrum")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(points, frequency, density)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def tail_share(frequency, densities, top):
    """Share of the thermal output noise up to top that lies in the decade below it."""
    total = sum(density for (_, part), density in densities.items() if part == "thermal")
    if np.isscalar(total):
        raise MeasureError("the spectra hold no thermal source of svma1")
    whole = integrate(frequency, total, frequency[0], top)
    if whole <= 0:
        raise MeasureError("a thermal noise integral of zero")
    return integrate(frequency, total, top / 10, top) / whole


def dbfs(power):
    if power <= 0:
        raise MeasureError("a noise entry of zero power")
    return 10 * math.log10(power / FULL_SCALE_POWER)


def entries(frequency, gain, densities, band=1e3, middle=1e5, top=THERMAL_TOP, tail=TAIL_SHARE):
    """Thermal and flicker entries referred to the modulator input, with their split by group.

    Flicker is integrated at the amplifier's input over 1 Hz to the band edge. The thermal
    output noise is integrated up to top, sampled once a cycle and folded white into the
    Nyquist band. The closed-loop gain in mid-band is 1/beta, Cp included, since the
    bench's resistors set it only below about 10 kHz. With tail given, the decade below
    top must hold less than that share of the thermal integral.
    """
    beta_inverse = float(np.interp(middle, frequency, gain))
    if beta_inverse <= 1 + 1 / CI_OVER_CS:
        raise MeasureError(f"a mid-band gain of {beta_inverse} is below 1 + Cs/Ci")
    referral = (CI_OVER_CS * (beta_inverse - 1)) ** 2
    flicker = {group: integrate(frequency, density / gain**2, frequency[0], band)
               for (group, part), density in densities.items() if part == "flicker"}
    thermal = {group: integrate(frequency, density, frequency[0], top) / beta_inverse**2 / OSR
               for (group, part), density in densities.items() if part == "thermal"}
    if tail is not None:
        share = tail_share(frequency, densities, top)
        if not share < tail:
            raise MeasureError(f"the decade below {top:.3g} Hz holds {100 * share:.3g} % of the thermal noise, "
                               f"so the integral has not converged")
    return {
        "gain": beta_inverse,
        "referral": referral,
        "flicker": sum(flicker.values()) * referral,
        "thermal": sum(thermal.values()) * referral,
        "flicker_groups": flicker,
        "thermal_groups": thermal,
    }


def main():
    frequency, gain, output, densities = read_spectra(run_folder() / "spectra.txt")

    # The induced gate noise of the PSP models keeps the output density flat to about
    # 1 GHz, and it falls off only above a few GHz. The row keeps the 1 GHz integral
    # on which the budget's target was set. thermal_wide_dbfs runs on to THERMAL_TOP
    # and is the entry that the model takes.
    wide = entries(frequency, gain, densities)
    found = entries(frequency, gain, densities, top=ROW_TOP, tail=None)
    total_in_band = integrate(frequency, output / gain**2, frequency[0], 1e3)
    amplifier = integrate(frequency, sum(densities.values()) / gain**2, frequency[0], 1e3)

    print(f"thermal_dbfs = {dbfs(found['thermal']):.3f}")
    print(f"thermal_wide_dbfs = {dbfs(wide['thermal']):.3f}")
    print(f"flicker_dbfs = {dbfs(found['flicker']):.3f}")
    print(f"input_uv_rms = {1e6 * math.sqrt(amplifier):.4g}")
    print(f"flicker_uv_rms = {1e6 * math.sqrt(sum(found['flicker_groups'].values())):.4g}")
    print(f"density_1hz_uv = {1e6 * math.sqrt(sum(densities.values())[0]) / gain[0]:.4g}")
    print(f"gain_mid = {found['gain']:.5g}")
    print(f"referral_db = {10 * math.log10(found['referral']):.3f}")
    print(f"bench_pct = {100 * max(total_in_band - amplifier, 0.0) / total_in_band:.3g}")
    for part in ("flicker", "thermal"):
        groups = found[f"{part}_groups"]
        whole = sum(groups.values())
        for group in GROUP_ORDER:
            if group in groups:
                print(f"{part}_{group}_pct = {100 * groups[group] / whole:.3g}")


if __name__ == "__main__":
    run_script("noise", main)
