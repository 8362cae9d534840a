# ------------------------------------------------------------------------------
# peak.py
# Class-AB peak output current of an SVMA against its tails
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata, run_folder, run_script

COLUMNS = ["time", "v(vd)", "i(vhp)", "i(vhn)", "i(vrtn)", "i(vrtp)"]
REST = (2.8e-6, 3.0e-6)     # s, on and at vid = 0, before the sweep
SWEEP_START = 3.0e-6
SWEEP_MIN = 0.25            # V, the sweep must reach +-0.25 V on both sides

PARAMETER = re.compile(r"^\s*(kz|kb)\s*=\s*(\S+)\s*$")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = PARAMETER.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{match[1]} = {match[2]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{match[1]} = {match[2]} is not a positive ratio")
        found[match[1]] = value
    missing = [name for name in ("kz", "kb") if name not in found]
    if missing:
        raise MeasureError(f"{path} does not print {', '.join(missing)}")
    return found["kz"], found["kb"]


def eq348(kz, kb):
    """Largest class-AB output current over the tail current, (1 + kz/2) kb."""
    return (1 + kz / 2) * kb


def peaks(columns):
    """Quiescent tails and the peak output current of each mirror.

    The PMOS mirror takes the NMOS pair's current, so its peak is the current
    sourced into OUTP at positive vid and into OUTN at negative vid; the NMOS
    mirror's peak is the current sunk from OUTN at positive vid and from OUTP at
    negative vid. Each is the smaller of its two halves of the sweep.
    """
    time = columns["time"]
    vid = columns["v(vd)"]
    rest = (time >= REST[0]) & (time <= REST[1])
    if not np.any(rest):
        raise MeasureError("the record holds no point between 2.8 and 3.0 us")
    tail_n = float(np.mean(columns["i(vrtn)"][rest]))
    tail_p = float(np.mean(columns["i(vrtp)"][rest]))
    if tail_n <= 0 or tail_p <= 0:
        raise MeasureError(f"a tail current is not positive ({tail_n:.3g}, {tail_p:.3g} A)")

    sweep = time >= SWEEP_START
    positive, negative = sweep & (vid > 0), sweep & (vid < 0)
    if not np.any(positive) or not np.any(negative) or vid[positive].max() < SWEEP_MIN or -vid[negative].min() < SWEEP_MIN:
        raise MeasureError(f"the sweep does not reach +-{SWEEP_MIN} V")
    out_p, out_n = columns["i(vhp)"], columns["i(vhn)"]
    peak_pmos = min(float(np.max(-out_p[positive])), float(np.max(-out_n[negative])))
    peak_nmos = min(float(np.max(out_n[positive])), float(np.max(out_p[negative])))
    if peak_pmos <= 0 or peak_nmos <= 0:
        raise MeasureError(f"an output current has the wrong sign ({peak_pmos:.3g}, {peak_nmos:.3g} A)")
    return tail_n, tail_p, peak_pmos, peak_nmos


def main():
    folder = run_folder()
    kz, kb = read_parameters(folder / "run.log")
    tail_n, tail_p, peak_pmos, peak_nmos = peaks(read_wrdata(folder / "peak.txt", COLUMNS))
    ratio_pmos, ratio_nmos = peak_pmos / tail_n, peak_nmos / tail_p
    print(f"tail_n_ua = {1e6 * tail_n:.4g}")
    print(f"tail_p_ua = {1e6 * tail_p:.4g}")
    print(f"peak_pmos_ua = {1e6 * peak_pmos:.4g}")
    print(f"peak_nmos_ua = {1e6 * peak_nmos:.4g}")
    print(f"ratio_pmos = {ratio_pmos:.4g}")
    print(f"ratio_nmos = {ratio_nmos:.4g}")
    print(f"eq348 = {eq348(kz, kb):.4g}")
    print(f"peak_ratio = {min(ratio_pmos, ratio_nmos):.4g}")


if __name__ == "__main__":
    run_script("peak", main)
