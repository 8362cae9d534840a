# ------------------------------------------------------------------------------
# run_model.py
# Runs the real-number modulator model in Icarus
# ------------------------------------------------------------------------------

import argparse
import contextlib
import copy
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

# Run as a command, the script puts the work tree on the path and keeps its bytecode
# cache out of it.
ROOT = Path(__file__).resolve().parents[1]
if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.dont_write_bytecode = True

from model import spectrum  # noqa: E402

# ---------------------------------------------------------------- run constants
SOURCE          = ROOT / "model" / "modulator.sv"
INCLUDE         = "modulator_parameters.svh"
CLOCK           = 256e3               # Hz
BAND            = (1.0, 1e3)          # Hz, span of the flicker power
RECORD          = 1 << 16             # cycles of the spectrum
SETTLING        = 512                 # cycles before the record
TONE_BIN        = spectrum.TONE_BIN
SEED            = 1
SEEDS           = (1, 2, 3, 4, 5, 6)  # noise seeds of the command; the worst sets its figures
A1              = 0.2                 # Cs1 / Ci1, as A1 in modulator.sv
TABLE_POINTS    = 32                  # POINTS in modulator.sv
FLICKER_CORNERS = 10 ** (np.arange(-1, 8) / 2)   # Hz, two a decade from 0.32 Hz to 3.2 kHz
DC_SETTLING     = 16                  # cycles, as in the modulator_dc bench
DC_MEASURED     = 64

NOISE_KEYS       = ("input_white_v2", "input_flicker_v2", "int2_white_v2")
FEEDFORWARD_KEYS = ("c1", "c2")


class ModelError(Exception):
    pass


# ---------------------------------------------------------------- parameter file
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite: {value!r}")
    return float(value)


def entry(table, key, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is not a table")
    if key not in table:
        raise ModelError(f"{where} has no key {key!r}")
    return table[key]


def numbers(values, where):
    if not isinstance(values, list):
        raise ModelError(f"{where} is not a list")
    return [number(value, f"{where}[{index}]") for index, value in enumerate(values)]


def gain_curve(parameters, key):
    curve = entry(parameters, key, "the parameter file")
    outputs = numbers(entry(curve, "vod_v", key), f"{key}.vod_v")
    gains = numbers(entry(curve, "gain_vv", key), f"{key}.gain_vv")
    if len(outputs) != len(gains):
        raise ModelError(f"{key} has {len(outputs)} outputs and {len(gains)} gains")
    if not 5 <= len(outputs) <= TABLE_POINTS:
        raise ModelError(f"{key} has {len(outputs)} points, 5 to {TABLE_POINTS} are needed")
    if min(gains) <= 0.0:
        raise ModelError(f"{key} holds a gain that is not positive")

    order = np.argsort(outputs)
    outputs, gains = np.array(outputs)[order], np.array(gains)[order]
    if np.any(np.diff(outputs) <= 0.0):
        raise ModelError(f"{key} repeats an output voltage")
    return outputs, gains


def interpolate(x, xs, ys):
    return float(np.interp(x, xs, ys))


def settling_tables(rows):
    """E0 against step from the rows at y1 = 0, and the slope k against step from the others."""
    if not isinstance(rows, list):
        raise ModelError("settling is not a list")
    flat, sloped = {}, {}
    for index, row in enumerate(rows):
        where = f"settling[{index}]"
        step = number(entry(row, "step_v", where), f"{where}.step_v")
        start = number(entry(row, "y1_start_v", where), f"{where}.y1_start_v")
        error = number(entry(row, "error_v", where), f"{where}.error_v")
        if start == 0.0:
            if step in flat:
                raise ModelError(f"{where} repeats step {step} V from y1 = 0")
            flat[step] = error
        else:
            sloped.setdefault(step, []).append((start, error))

    if len(flat) < 2:
        raise ModelError(f"settling has {len(flat)} rows from y1 = 0, at least 2 are needed")
    if not sloped:
        raise ModelError("settling has no row from a non-zero y1")
    if len(flat) > TABLE_POINTS or len(sloped) > TABLE_POINTS:
        raise ModelError(f"settling has more than {TABLE_POINTS} steps")

    flat_steps = np.array(sorted(flat))
    flat_errors = np.array([flat[step] for step in flat_steps])
    slope_steps = np.array(sorted(sloped))
    slopes = np.array([np.mean([(error - interpolate(step, flat_steps, flat_errors)) / start
                                for start, error in sloped[step]]) for step in slope_steps])
    return flat_steps, flat_errors, slope_steps, slopes


def check_parameters(parameters):
    """The parameter file's content as the model uses it, or a ModelError."""
    if not isinstance(parameters, dict):
        raise ModelError("the parameter file does not hold a table")
    corner = entry(parameters, "corner", "the parameter file")
    source = entry(parameters, "source", "the parameter file")
    if not isinstance(corner, str) or not isinstance(source, str):
        raise ModelError("corner and source must be text")

    noise = entry(parameters, "noise", "the parameter file")
    powers = {key: number(entry(noise, key, "noise"), f"noise.{key}") for key in NOISE_KEYS}
    if min(powers.values()) < 0.0:
        raise ModelError("a noise power is negative")
    hysteresis = number(entry(parameters, "comparator_hysteresis_v", "the parameter file"), "comparator_hysteresis_v")

    # The weights are those of the sum over that of u. A weight that is not positive
    # is a sign error in the sum, on which the loop diverges.
    feedforward = entry(parameters, "feedforward", "the parameter file")
    weights = {key: number(entry(feedforward, key, "feedforward"), f"feedforward.{key}") for key in FEEDFORWARD_KEYS}
    for key, value in weights.items():
        if value <= 0.0:
            raise ModelError(f"feedforward.{key} is {value}, not positive")

    beta = number(entry(parameters, "svma1_beta", "the parameter file"), "svma1_beta")
    if not 0.5 < beta <= 1 / (1 + A1):
        raise ModelError(f"svma1_beta of {beta} lies outside 0.5 to {1 / (1 + A1):.4f} (Ci1 / (Ci1 + Cs1))")

    return {
        "corner":                corner,
        "source":                source,
        "gain1":                 gain_curve(parameters, "svma1_gain"),
        "gain2":                 gain_curve(parameters, "svma2_gain"),
        "svma1_offset":          number(entry(parameters, "svma1_offset_v", "the parameter file"), "svma1_offset_v"),
        "settling":              settling_tables(entry(parameters, "settling", "the parameter file")),
        "noise":                 powers,
        "comparator_offset":     number(entry(parameters, "comparator_offset_v", "the parameter file"),
                                        "comparator_offset_v"),
        "comparator_hysteresis": hysteresis,
        "feedforward":           weights,
        "int1_parasitic":        1 / beta - 1 - A1,
    }


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        parameters = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path} is not valid JSON: {error}") from None
    check_parameters(parameters)
    return parameters


def noiseless(parameters):
    quiet = copy.deepcopy(parameters)
    quiet["noise"] = {key: 0.0 for key in NOISE_KEYS}
    return quiet


def parameters_of(parameters):
    """A parameter table, read from a file when a path is given."""
    if isinstance(parameters, (str, Path)):
        return load_parameters(parameters)
    return parameters


# ---------------------------------------------------------------- flicker generator
def flicker_poles(corners=FLICKER_CORNERS, clock=CLOCK):
    return np.exp(-2 * np.pi * np.asarray(corners) / clock)


def process_band_power(pole, low=BAND[0], high=BAND[1], clock=CLOCK):
    """Power between low and high of a first-order process of unit variance, x(n) = r x(n-1) + sqrt(1 - r^2) w(n)."""
    ratio = (1 + pole) / (1 - pole)
    edges = [math.atan(ratio * math.tan(math.pi * frequency / clock)) for frequency in (low, high)]
    return 2 / math.pi * (edges[1] - edges[0])


def flicker_sigma(power, poles):
    """Standard deviation of each process, so that their sum holds power in the band."""
    return math.sqrt(power / sum(process_band_power(pole) for pole in poles))


# ---------------------------------------------------------------- model build
def real(value):
    return repr(float(value))


def parameters_include(model):
    poles = flicker_poles()
    noise = model["noise"]
    lines = [
        "// " + "-" * 78,
        f"// {INCLUDE}",
        f"// Corner parameters of the model, {model['corner']}".replace("\n", " "),
        "// " + "-" * 78,
        "",
        "task automatic load_parameters;",
    ]

    flat_steps, flat_errors, slope_steps, slopes = model["settling"]
    tables = (("GAIN1", *model["gain1"]), ("GAIN2", *model["gain2"]),
              ("SETTLE_FLAT", flat_steps, flat_errors), ("SETTLE_SLOPE", slope_steps, slopes))
    for name, xs, ys in tables:
        lines.append(f"    table_points[{name}] = {len(xs)};")
        for index, (x, y) in enumerate(zip(xs, ys)):
            lines.append(f"    table_x[{name}][{index}] = {real(x)};  table_y[{name}][{index}] = {real(y)};")

    lines += [
        f"    c1 = {real(model['feedforward']['c1'])};",
        f"    c2 = {real(model['feedforward']['c2'])};",
        f"    p1 = {real(model['int1_parasitic'])};",
        f"    svma1_offset = {real(model['svma1_offset'])};",
        f"    comparator_offset = {real(model['comparator_offset'])};",
        f"    comparator_hysteresis = {real(model['comparator_hysteresis'])};",
        f"    input_white = {real(math.sqrt(noise['input_white_v2']))};",
        f"    int2_white = {real(math.sqrt(noise['int2_white_v2']))};",
        f"    flicker_sigma = {real(flicker_sigma(noise['input_flicker_v2'], poles))};",
        f"    flicker_count = {len(poles)};",
    ]
    lines += [f"    flicker_pole[{index}] = {real(pole)};" for index, pole in enumerate(poles)]
    lines += ["endtask", ""]
    return "\n".join(lines)


def build(parameters, folder):
    """Compile the model with the parameters into folder and return the path of its vvp file."""
    model = check_parameters(parameters)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / INCLUDE).write_text(parameters_include(model))
    program = folder / "modulator.vvp"
    try:
        result = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(program), str(SOURCE)],
                                cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not on PATH") from None
    if result.returncode != 0 or not program.is_file():
        raise ModelError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return program


@contextlib.contextmanager
def work_folder(folder=None):
    """The caller's folder, else the signoff run folder, else a temporary folder."""
    if folder is None and os.environ.get("SIGNOFF_DIR"):
        folder = os.environ["SIGNOFF_DIR"]
    if folder is not None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        yield Path(folder)
        return
    with tempfile.TemporaryDirectory(prefix="modulator_model_") as temporary:
        yield Path(temporary)


def stream_seeds(seed):
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 0:
        raise ModelError(f"the seed must be a whole number of at least 0, got {seed!r}")
    states = np.random.SeedSequence(int(seed)).generate_state(3, dtype=np.uint32)
    return [int(state) & 0x7FFFFFFF for state in states]


def read_bits(path, cycles):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no {path.name}")
    lines = path.read_text().split()
    if len(lines) != cycles:
        raise ModelError(f"the model wrote {len(lines)} bits, {cycles} were asked for")
    if any(line not in ("0", "1") for line in lines):
        raise ModelError(f"{path.name} holds a line that is not 0 or 1")
    return np.array([1.0 if line == "1" else -1.0 for line in lines])


def read_noise(path, cycles):
    try:
        noise = np.loadtxt(path, dtype=float, ndmin=1)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read the model's noise record: {error}") from None
    if len(noise) != cycles or not np.all(np.isfinite(noise)):
        raise ModelError(f"the noise record holds {len(noise)} finite values, {cycles} were asked for")
    return noise


def execute(program, cycles, seed=SEED, level=0.0, amplitude=0.0, tone_bin=0, record=1, noise=False):
    """Run a compiled model and return its bits (+-1), and the input noise per cycle when asked."""
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ModelError(f"cycles must be a whole number of at least 1, got {cycles!r}")
    program = Path(program)
    folder = program.parent
    bits_path, noise_path = folder / "modulator_bits.txt", folder / "modulator_noise.txt"
    for path in (bits_path, noise_path):
        path.unlink(missing_ok=True)

    input_seed, int2_seed, flicker_seed = stream_seeds(seed)
    command = ["vvp", "-n", str(program), f"+cycles={int(cycles)}", f"+bits={bits_path}",
               f"+level={real(level)}", f"+amplitude={real(amplitude)}", f"+bin={int(tone_bin)}",
               f"+record={int(record)}", f"+input_seed={input_seed}", f"+int2_seed={int2_seed}",
               f"+flicker_seed={flicker_seed}"]
    if noise:
        command.append(f"+noise={noise_path}")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not on PATH") from None
    if result.returncode != 0:
        raise ModelError(f"the model run failed:\n{result.stdout}{result.stderr}")

    bits = read_bits(bits_path, cycles)
    if noise:
        return bits, read_noise(noise_path, cycles)
    return bits


def simulate(parameters, cycles, folder=None, **stimulus):
    """Compile and run the model once; stimulus takes the keywords of execute."""
    parameters = parameters_of(parameters)
    with work_folder(folder) as place:
        return execute(build(parameters, place), cycles, **stimulus)


# ---------------------------------------------------------------- entry points
def dc_bits(parameters, vin_fs, cycles=DC_SETTLING + DC_MEASURED, seed=SEED, folder=None):
    """Bits from reset and EN release at a DC input; bit 0 is the latch preset, bit 1 the first decision."""
    vin_fs = number(vin_fs, "vin_fs")
    return simulate(parameters, cycles, folder, seed=seed, level=vin_fs)


def tone_bits(parameters, amplitude_fs, tone_bin=TONE_BIN, record=RECORD, settling=SETTLING, seed=SEED,
              folder=None, program=None):
    """The record of a coherent tone, after the settling cycles."""
    amplitude_fs = number(amplitude_fs, "amplitude_fs")
    if amplitude_fs <= 0.0:
        raise ModelError(f"the tone amplitude must be positive, got {amplitude_fs}")
    stimulus = dict(seed=seed, amplitude=amplitude_fs, tone_bin=tone_bin, record=record)
    if program is not None:
        bits = execute(program, settling + record, **stimulus)
    else:
        bits = simulate(parameters, settling + record, folder, **stimulus)
    return bits[settling:]


def tone_figures(parameters, tone_dbfs, tone_bin=TONE_BIN, record=RECORD, seed=SEED, folder=None, program=None):
    """SNDR and SFDR (dB) of a coherent tone at tone_dbfs."""
    bits = tone_bits(parameters, 10 ** (tone_dbfs / 20), tone_bin, record, seed=seed, folder=folder, program=program)
    return spectrum.sndr_db(bits, tone_bin), spectrum.sfdr_db(bits, tone_bin)


def worst_of(values, what):
    """Lowest, mean and spread (highest minus lowest) of one figure over the seeds."""
    values = [number(value, what) for value in values]
    if not values:
        raise ModelError(f"no {what} to summarise")
    return min(values), sum(values) / len(values), max(values) - min(values)


def seed_figures(parameters, tone_dbfs, tone_bin=TONE_BIN, record=RECORD, seeds=SEEDS, folder=None):
    """SNDR and SFDR (dB) of each seed, from one compiled model."""
    if not seeds or len(set(seeds)) != len(seeds):
        raise ModelError(f"the seeds must be given once each, got {list(seeds)}")
    parameters = parameters_of(parameters)
    with work_folder(folder) as place:
        program = build(parameters, place)
        figures = [tone_figures(parameters, tone_dbfs, tone_bin, record, seed=seed, program=program) for seed in seeds]
    return [sndr for sndr, _ in figures], [sfdr for _, sfdr in figures]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SNDR and SFDR of the modulator model for one parameter file")
    parser.add_argument("parameters", help="parameter file (JSON) of one corner")
    parser.add_argument("--tone-dbfs", type=float, required=True, help="tone level (dBFS)")
    parser.add_argument("--tone-bin", type=int, default=TONE_BIN)
    parser.add_argument("--record", type=int, default=RECORD, help="cycles of the spectrum")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS), help="noise seeds, the worst is printed")
    parser.add_argument("--noiseless", action="store_true", help="set every noise power to zero")
    parser.add_argument("--folder", help="build folder (default: $SIGNOFF_DIR, else a temporary folder)")
    options = parser.parse_args(arguments)

    try:
        parameters = load_parameters(options.parameters)
        if options.noiseless:
            parameters = noiseless(parameters)
        if not math.isfinite(options.tone_dbfs):
            raise ModelError("the tone level is not finite")
        sndrs, sfdrs = seed_figures(parameters, options.tone_dbfs, options.tone_bin, options.record,
                                    options.seeds, options.folder)
        sndr = worst_of(sndrs, "SNDR")
        sfdr = worst_of(sfdrs, "SFDR")
    except (ModelError, spectrum.SpectrumError, OSError) as error:
        print(f"run_model: {error}", file=sys.stderr)
        return 1

    # The source text is for the record, so an equals sign in it is dropped to keep it from reading as a figure.
    note = f"model of corner {parameters['corner']}, noise from {parameters['source']}".replace("=", " ")
    print(note)
    print("seeds " + " ".join(str(seed) for seed in options.seeds) + ", SNDR "
          + " ".join(f"{value:.2f}" for value in sndrs) + " dB, SFDR " + " ".join(f"{value:.2f}" for value in sfdrs) + " dB")
    print(f"sndr_db = {sndr[0]:.2f}")
    print(f"sndr_mean_db = {sndr[1]:.2f}")
    print(f"sndr_spread_db = {sndr[2]:.2f}")
    print(f"sfdr_db = {sfdr[0]:.2f}")
    print(f"sfdr_mean_db = {sfdr[1]:.2f}")
    print(f"sfdr_spread_db = {sfdr[2]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
