# ------------------------------------------------------------------------------
# settle.py
# Settling errors of the int1_settle run
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

from measure import MeasureError, run_folder, run_script, settle_error_pct, worst

# ngspice prints measures as "end_p12 = 2.4e-01" and may add "at= 1.2e-06" or more.
MEASURE = re.compile(r"^\s*(end|ref)_(\w+)\s*=\s*(\S+)", re.IGNORECASE)

# Steps of the bench, input minus DAC (p12 is +1.2 V), from reset and from y1 = +-0.2 V
STEPS = ("p12", "m12", "p09", "m09", "p03", "m03",
         "m12_from_p02", "p12_from_m02", "p03_from_p02", "m03_from_m02")


def read_pairs(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {"end": {}, "ref": {}}
    for line in path.read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        kind, tag, text = match[1].lower(), match[2].lower(), match[3]
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{kind}_{tag} = {text} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{kind}_{tag} = {text} is not finite")
        # ngspice repeats every measure when the analysis runs twice
        if tag in found[kind] and found[kind][tag] != value:
            raise MeasureError(f"{kind}_{tag} is printed twice with different values")
        found[kind][tag] = value

    unpaired = sorted(set(found["end"]) ^ set(found["ref"]))
    if unpaired:
        raise MeasureError(f"no end_/ref_ pair for {', '.join(unpaired)}")
    if not found["end"]:
        raise MeasureError(f"{path} holds no end_/ref_ pair")
    missing = [tag for tag in STEPS if tag not in found["end"]]
    if missing:
        raise MeasureError(f"no end_/ref_ pair for the step {', '.join(missing)}")
    unknown = sorted(set(found["end"]) - set(STEPS))
    if unknown:
        raise MeasureError(f"{', '.join(unknown)} is not a step of the bench")
    return {tag: (found["end"][tag], found["ref"][tag]) for tag in STEPS}


def main():
    errors = {tag: settle_error_pct(end, ref) for tag, (end, ref) in read_pairs(run_folder() / "run.log").items()}
    print(f"error_pct = {worst(errors.values()):.6g}")
    for tag, error in errors.items():
        print(f"error_pct_{tag} = {error:.6g}")


if __name__ == "__main__":
    run_script("settle", main)
