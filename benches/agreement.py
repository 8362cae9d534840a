# ------------------------------------------------------------------------------
# agreement.py
# Model against transistors, DC bitstream mean at typical
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import decisions                                                               # noqa: E402
from dcmean import MEASURED, SETTLING, read_decisions                          # noqa: E402
from measure import MeasureError, run_folder, run_script, undecided, weighted_mean  # noqa: E402

INPUTS = (-0.5, 0.0, 0.5)          # FS


def tag(vin_fs):
    return f"{'m' if vin_fs < 0 else 'p'}{abs(vin_fs) * 10:02.0f}"


# ---------------------------------------------------------------- transistors
def write_deck(folder, vin_fs):
    """The modulator_dc deck on the signed-off netlists, from the same supply ramp and EN release."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(
        f"agreement: whole modulator at vin_fs = {vin_fs}\n"
        f".include {os.environ['SIGNOFF_HEADER']}\n"
        f".include {os.environ['SIGNOFF_NETLIST']}\n"
        f".include {ROOT / 'cells' / 'int1.spice'}\n"
        f".include {ROOT / 'cells' / 'modulator.spice'}\n"
        f".param vin_fs={vin_fs} en_toggle=0 cycles={SETTLING + MEASURED}\n"
        f".include {ROOT / 'benches' / 'modulator_dc.inc'}\n"
        ".end\n")
    return deck


def run_transistors(folder):
    """One ngspice process per input, side by side, one thread each."""
    runs = {}
    for vin_fs in INPUTS:
        run = folder / tag(vin_fs)
        deck = write_deck(run, vin_fs)
        log = open(run / "run.log", "w")
        runs[vin_fs] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=run, stdout=log,
                                         stderr=subprocess.STDOUT), log, run)
    failed = []
    for vin_fs, (process, log, run) in runs.items():
        if process.wait() != 0:
            failed.append(f"{tag(vin_fs)} (exit {process.returncode}, see {run / 'run.log'})")
        log.close()
    if failed:
        raise MeasureError(f"whole-modulator run failed: {', '.join(failed)}")

    return read_runs({vin_fs: run for vin_fs, (_, _, run) in runs.items()}, float(os.environ["SIGNOFF_VDD"]))


def read_runs(runs, vdd):
    """Bits and decision faults of the run folder of each input."""
    bits, faults = {}, {name: [] for name in decisions.FIGURES}
    for vin_fs, run in runs.items():
        waves = decisions.read_record(run)
        samples, stream = read_decisions(waves, vdd)
        count = undecided(samples, vdd)
        if count:
            raise MeasureError(f"{count} undecided decisions at vin_fs = {vin_fs}")
        bits[vin_fs] = stream
        for name, found in decisions.check(waves, vdd).items():
            faults[name] += [f"{tag(vin_fs)}: {line}" for line in found]
    return bits, faults


# ---------------------------------------------------------------- comparison
def as_sampled(bits):
    """The model's bits as the bench samples DOUT: each decision shows from the CLK edge
    after it, so the first sample after EN is the latch preset ahead of the masked strobe."""
    return np.concatenate(([1.0], np.asarray(bits, dtype=float)[:-1]))


def first_difference(model, transistors):
    """Index of the first bit at which two bitstreams differ, -1 if none does."""
    if len(model) != len(transistors):
        raise MeasureError(f"bitstreams of {len(model)} and {len(transistors)} bits")
    for index, (left, right) in enumerate(zip(model, transistors)):
        if left != right:
            return index
    return -1


def compare(model_bits, transistor_bits):
    """Largest difference of the triangle-weighted means, and the first differing bit of each input."""
    if sorted(model_bits) != sorted(transistor_bits):
        raise MeasureError("the model and the transistors ran different inputs")
    differences, first = {}, {}
    for vin_fs in model_bits:
        model, transistors = model_bits[vin_fs], transistor_bits[vin_fs]
        if len(model) < SETTLING + MEASURED or len(transistors) < SETTLING + MEASURED:
            raise MeasureError(f"fewer than {SETTLING + MEASURED} bits at vin_fs = {vin_fs}")
        model, transistors = model[:SETTLING + MEASURED], transistors[:SETTLING + MEASURED]
        differences[vin_fs] = abs(weighted_mean(model[SETTLING:]) - weighted_mean(transistors[SETTLING:]))
        first[vin_fs] = first_difference(model, transistors)
    return max(differences.values()), differences, first


def main():
    from model.characterise import characterise
    from model.run_model import ModelError, dc_bits

    # The model takes this corner's parameters from its own characterisation,
    # written to params.json in the run folder.
    folder = run_folder()
    parameters = characterise()
    try:
        model_bits = {vin_fs: as_sampled(dc_bits(parameters, vin_fs, cycles=SETTLING + MEASURED,
                                                 folder=folder / f"model_{tag(vin_fs)}"))
                      for vin_fs in INPUTS}
    except ModelError as error:
        raise MeasureError(f"model: {error}") from None
    transistor_bits, faults = run_transistors(folder / "transistors")

    worst, differences, first = compare(model_bits, transistor_bits)
    print(f"dc_mean_diff_fs = {worst:.6g}")
    for vin_fs in INPUTS:
        print(f"diff_fs_{tag(vin_fs)} = {differences[vin_fs]:.6g}")
        print(f"first_diff_bit_{tag(vin_fs)} = {first[vin_fs]}")
        for name, bits in (("transistors", transistor_bits), ("model", model_bits)):
            pattern = "".join("1" if bit > 0 else "0" for bit in bits[vin_fs])
            print(f"{name:<11} {tag(vin_fs)}: {pattern}")
    decisions.report(faults)


if __name__ == "__main__":
    run_script("agreement", main)
