# ------------------------------------------------------------------------------
# characterise.py
# Block characterisation of the modulator at one corner
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT    = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CELLS   = ROOT / "cells"
if __name__ == "__main__":
    sys.dont_write_bytecode = True
sys.path.insert(0, str(BENCHES))

import noise    # noqa: E402
from measure import MeasureError, settle_error_pct, worst   # noqa: E402

# ---------------------------------------------------------------- constants
BOLTZMANN        = 1.380649e-23     # J/K
OSR              = 128
FULL_SCALE_POWER = 0.18             # V^2, full-scale sine, differential
GAIN_SPAN        = 0.3              # V, differential output range of the gain curves
GAIN_POINTS      = 7                # least points of a curve within the range

# Step (input minus DAC, V) and nominal starting y1 of each settling frame
STEPS = {
    "p12":          (1.2, 0.0),
    "m12":          (-1.2, 0.0),
    "p09":          (0.9, 0.0),
    "m09":          (-0.9, 0.0),
    "p03":          (0.3, 0.0),
    "m03":          (-0.3, 0.0),
    "m12_from_p02": (-1.2, 0.2),
    "p12_from_m02": (1.2, -0.2),
    "p03_from_p02": (0.3, 0.2),
    "m03_from_m02": (-0.3, -0.2),
}

DECKS = {
    "svma1_gain":   BENCHES / "svma1_gain.sp",
    "svma2_gain":   BENCHES / "model" / "svma2_gain.sp",
    "svma1_offset": BENCHES / "svma1_offset.sp",
    "settling":     BENCHES / "model" / "int1_settling.sp",
    "noise":        BENCHES / "svma1_noise.sp",
    "caps":         BENCHES / "model" / "sampling_caps.sp",
    "ffsum":        BENCHES / "ffsum.sp",
    "comparator":   BENCHES / "model" / "comparator_trip.sp",
}

# ngspice reports a broken run in these forms, and still exits with 0.
FAILURE = re.compile(r"^\s*error\b|failed!\s*$|timestep too small|simulation\(s\) aborted|singular matrix",
                     re.IGNORECASE)
VALUE   = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)")
CURVE   = re.compile(r"^\s*curve\s+(?P<vod>\S+)\s+(?P<gain>\S+)\s*$")
TRIP    = re.compile(r"^\s*trip\s+(?P<first>\S+)\s+(?P<trip>\S+)\s+(?P<width>\S+)\s*$")
INNER   = re.compile(r"\b(?P<instance>x\w+)\.(?P<path>\w+(?:\.\w+)+)", re.IGNORECASE)


# ---------------------------------------------------------------- decks and runs
def statements(lines):
    """Words of each SPICE statement in lower case, continuation lines joined."""
    joined = []
    for line in lines:
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+") and joined:
            joined[-1] += [word for word in [words[0][1:]] + words[1:] if word]
        else:
            joined.append(words)
    return joined


def read_subcircuits(netlist):
    """Instance and node names of every subcircuit in a netlist, in lower case."""
    cells, current = {}, None
    for words in statements(Path(netlist).read_text(errors="replace").splitlines()):
        if words[0] == ".subckt" and len(words) > 1:
            current = cells.setdefault(words[1], {"instances": set(), "nodes": set(words[2:])})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0][0].isalpha():
            current["instances"].add(words[0])
            current["nodes"].update(word for word in words[1:] if "=" not in word)
    return cells


def map_inner_nets(lines, cells):
    """Inner net paths of the schematic made to fit flattened cells.

    An extracted cell has no inner instances, so a deck's v(xa.xcm.ref) names the
    node xcm_ref of xa there. A path is rewritten only where the cell lacks the
    instance and holds the flattened node.
    """
    instances = {}
    for words in statements(lines):
        words = [word for word in words if "=" not in word]
        if len(words) > 2 and words[0].startswith("x") and words[-1] in cells:
            instances[words[0]] = cells[words[-1]]

    def rewrite(match):
        cell = instances.get(match["instance"].lower())
        parts = match["path"].split(".")
        if cell is None or parts[0].lower() in cell["instances"]:
            return match[0]
        flat = "_".join(parts)
        if flat.lower() not in cell["nodes"]:
            return match[0]
        return f"{match['instance']}.{flat}"

    return [line if line.lstrip().startswith("*") else INNER.sub(rewrite, line) for line in lines]


def expand(source, depth=0):
    """Lines of a deck or include file with its includes inlined, less those of cells/."""
    source = Path(source)
    if not source.is_file():
        raise MeasureError(f"{source} is missing")
    if depth > 8:
        raise MeasureError(f"{source} is included too deeply")
    lines = []
    for line in source.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (source.parent / words[1]).resolve()
            if target.parent != CELLS.resolve():
                lines += expand(target, depth + 1)
            continue
        lines.append(line)
    return lines


def prepare_deck(source, header, netlist):
    """Deck text with the corner's header and netlist in place of the project's cells.

    Other includes are inlined, since the deck runs in the corner's own folder and
    inner net paths are mapped in the whole text.
    """
    lines = expand(source)
    title = Path(source).read_text().splitlines()[:1]
    if not title or not title[0].strip() or title[0].lstrip().startswith((".", "*")):
        raise MeasureError(f"{source} has no title line")
    body = map_inner_nets(lines[1:], read_subcircuits(netlist))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def check_log(text, name):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise MeasureError(f"{name}: ngspice reports '{line.strip()}'")


def run_deck(name, folder, header, netlist):
    """Run one deck in folder with ngspice; return its log and the CPU seconds it took."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text(prepare_deck(DECKS[name], header, netlist))

    # ngspice's notes on stderr would split the printed lines, so the streams are kept apart.
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=err,
                                stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, name)
    check_log(errors.read_text(errors="replace"), name)
    return text, cpu


# ---------------------------------------------------------------- log readers
def finite(text, what):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{what} reads '{text}', not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{what} reads '{text}', not a finite number")
    return value


def read_values(text, names):
    """Values printed as 'name = value', each exactly once or repeated unchanged."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match["name"] not in names:
            continue
        value = finite(match["value"], match["name"])
        if match["name"] in found and found[match["name"]] != value:
            raise MeasureError(f"{match['name']} is printed twice with different values")
        found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"no value printed for {', '.join(missing)}")
    return found


def read_curve(text):
    """Gain curve from 'curve VOD GAIN' lines, sorted by output voltage."""
    points = []
    for line in text.splitlines():
        if not line.lstrip().startswith("curve"):
            continue
        match = CURVE.match(line)
        if not match:
            raise MeasureError(f"a curve line reads '{line.strip()}'")
        points.append((finite(match["vod"], "a curve output"), finite(match["gain"], "a curve gain")))
    if not points:
        raise MeasureError("no gain curve printed")
    points.sort()
    vod = np.array([point[0] for point in points])
    gain = np.array([point[1] for point in points])
    if np.any(gain <= 0):
        raise MeasureError("the gain curve holds a gain that is not positive")
    if np.any(np.diff(vod) <= 0):
        raise MeasureError("the gain curve repeats an output voltage")
    inside = np.count_nonzero(np.abs(vod) <= GAIN_SPAN + 1e-3)
    if inside < GAIN_POINTS:
        raise MeasureError(f"the gain curve has {inside} points within +-{GAIN_SPAN} V, {GAIN_POINTS} are needed")
    if vod[0] > -0.9 * GAIN_SPAN or vod[-1] < 0.9 * GAIN_SPAN:
        raise MeasureError(f"the gain curve spans {vod[0]:.3f} to {vod[-1]:.3f} V, short of +-{GAIN_SPAN} V")
    return vod, gain


def read_trips(text):
    """Trip points (V) after a high and after a low first decision, and the bisection's resolution."""
    found, widths = {}, []
    for line in text.splitlines():
        if not line.lstrip().startswith("trip"):
            continue
        match = TRIP.match(line)
        if not match:
            raise MeasureError(f"a trip line reads '{line.strip()}'")
        first = finite(match["first"], "a first decision")
        key = "high" if first > 0 else "low"
        if key in found:
            raise MeasureError(f"two trip points after a {key} decision")
        found[key] = finite(match["trip"], f"the trip point after a {key} decision")
        widths.append(finite(match["width"], "a bisection width"))
    missing = [key for key in ("high", "low") if key not in found]
    if missing:
        raise MeasureError(f"no trip point after a {' or '.join(missing)} decision")
    if not 0 < max(widths) < 1e-3:
        raise MeasureError(f"a bisection ends {max(widths)} V wide")
    return found["high"], found["low"], max(widths)


# ---------------------------------------------------------------- conversions
def settling_rows(errors, starts):
    """Rows of the settling table from the err_ measures and the measured starting y1 of the held steps."""
    rows = []
    for tag, (step, nominal) in STEPS.items():
        if f"err_{tag}" not in errors:
            raise MeasureError(f"no settling error for {tag}")
        # At slow_cold the frame's reset leaves about a third of the previous output on
        # Ci1, so a held step may start short of +-0.2 V. Its measured start is kept,
        # and it must lie on its nominal side and at least halfway there.
        start = 0.0
        if nominal != 0.0:
            start = starts[f"start_{tag}"]
            if start / nominal < 0.5:
                raise MeasureError(f"{tag} starts from {start:.4f} V, not between half of {nominal} V and beyond")
        rows.append({"step_v": step, "y1_start_v": start, "error_v": errors[f"err_{tag}"]})
    return rows


def noise_entries(thermal, flicker, cs1, cs2, temperature):
    """Noise entries of the parameter file from the in-band .noise entries and kT/C.

    thermal and flicker are SVMA1's in-band powers at the modulator input (V^2). The
    thermal entry is white over the Nyquist band, so its variance per cycle is OSR
    times the in-band power. kT/C is 2 kT/C a side per cycle (sampling and transfer)
    on both sides, so 4 kT/C differential.
    """
    for name, value in (("thermal", thermal), ("flicker", flicker)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} noise entry is {value}")
    for name, value in (("Cs1", cs1), ("Cs2", cs2)):
        if not math.isfinite(value) or not 0.1e-12 < value < 20e-12:
            raise MeasureError(f"{name} of {value} F is not a sampling capacitor")
    kt = BOLTZMANN * (temperature + 273.15)
    return {
        "input_white_v2":   thermal * OSR + 4 * kt / cs1,
        "input_flicker_v2": flicker,
        "int2_white_v2":    4 * kt / cs2,
    }


def svma1_offset(offset_mv):
    """Offset added to u from the svma1_offset measure (vgp - vgn, mV).

    Cs1 moves the charge Cs1 (INP - DAC + vgn - VCM) onto the positive Ci1 in P2, and
    the negative side likewise with vgp, so the integrator takes u - (vgp - vgn). The
    model adds the returned value to u.
    """
    return -offset_mv / 1000


def comparator_entries(trip_high, trip_low, resolution, weight_u, sum_offset):
    """Comparator offset and hysteresis at the modulator's input scale (V).

    The sum node carries weight_u (u + c1 y1 + c2 y2) + sum_offset and the comparator
    decides high above its trip point, so the offset added to the sum is
    (sum_offset - trip) / weight_u, with the trip point taken midway between the two
    previous decisions. The hysteresis is the full width between them, positive when
    the comparator favours its previous decision and negative when it favours the
    other one.
    """
    if not weight_u > 0:
        raise MeasureError(f"the weight of u is {weight_u}, not positive")
    hysteresis = trip_low - trip_high
    # The trip points are printed to six digits, so one step may read a little wide.
    if abs(hysteresis) <= resolution * 1.01:
        hysteresis = 0.0
    trip = (trip_high + trip_low) / 2
    return (sum_offset - trip) / weight_u, hysteresis / weight_u


def feedback_factor(gain_mid):
    """SVMA1's feedback factor in P2 from the noise bench's mid-band closed-loop gain (1/beta)."""
    if not math.isfinite(gain_mid) or gain_mid <= 1.0:
        raise MeasureError(f"a mid-band gain of {gain_mid} gives no feedback factor")
    return 1.0 / gain_mid


def feedforward_weights(values):
    """c1 and c2 relative to c0 from the ffsum ratios, each positive, since Cff1 is cross-coupled."""
    weights = {"c1": values["ratio_y1"], "c2": values["ratio_y2"]}
    for key, value in weights.items():
        if not value > 0:
            raise MeasureError(f"the ffsum bench gives {key} = {value}, not positive")
    return weights


def dbfs(power):
    return 10 * math.log10(power / FULL_SCALE_POWER)


# ---------------------------------------------------------------- characterisation
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; the script runs as a signoff command bench")
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasureError(f"{os.environ[name]} is missing")
    return (folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            os.environ["SIGNOFF_CORNER"], finite(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))


def characterise():
    folder, header, netlist, corner, temperature = environment()
    cpu = {}

    def run(name):
        text, seconds = run_deck(name, folder, header, netlist)
        cpu[name] = seconds
        return text

    # SVMA gain curves and offset
    vod1, gain1 = read_curve(run("svma1_gain"))
    vod2, gain2 = read_curve(run("svma2_gain"))
    offset = svma1_offset(read_values(run("svma1_offset"), ["offset_mv"])["offset_mv"])

    # first integrator settling
    text = run("settling")
    errors = read_values(text, [f"err_{tag}" for tag in STEPS])
    starts = read_values(text, [f"start_{tag}" for tag, (_, y1) in STEPS.items() if y1 != 0.0])
    rows = settling_rows(errors, starts)

    # SVMA1's noise is a .noise estimate in its P2 configuration plus kT/C, because
    # ngspice has no periodic noise analysis. The thermal integral runs to the end of
    # the sweep and fails unless the density has fallen off there.
    run("noise")
    frequency, gain, _, densities = noise.read_spectra(folder / "spectra.txt")
    found = noise.entries(frequency, gain, densities)
    # The bench holds the design's Cs1 and Ci1 with 20 fF of wiring, not the drawn
    # virtual grounds, so beta leaves the layout's share of Cp out.
    beta = feedback_factor(found["gain"])
    capacitors = read_values(run("caps"), ["cs1_f", "cs2_f"])
    powers = noise_entries(found["thermal"], found["flicker"], capacitors["cs1_f"], capacitors["cs2_f"], temperature)

    # feedforward sum and comparator
    weights = read_values(run("ffsum"), ["weight_u", "ratio_y1", "ratio_y2", "offset_mv"])
    feedforward = feedforward_weights(weights)
    trip_high, trip_low, resolution = read_trips(run("comparator"))
    comparator_offset, hysteresis = comparator_entries(trip_high, trip_low, resolution, weights["weight_u"],
                                                       weights["offset_mv"] / 1000)

    parameters = {
        "corner":     corner,
        "source":     "ngspice .noise estimate to 1 THz plus kT/C; block transients and DC at this corner",
        "svma1_gain": {"vod_v": vod1.tolist(), "gain_vv": gain1.tolist()},
        "svma2_gain": {"vod_v": vod2.tolist(), "gain_vv": gain2.tolist()},
        "svma1_offset_v": offset,
        "settling":   rows,
        "noise":      powers,
        "comparator_offset_v":     comparator_offset,
        "comparator_hysteresis_v": hysteresis,
        "feedforward":             feedforward,
        "svma1_beta":              beta,
    }
    path = folder / "params.json"
    path.write_text(json.dumps(parameters, indent=2) + "\n")

    inside = np.abs(vod1) <= GAIN_SPAN + 1e-3
    print(f"gain_min_db = {20 * math.log10(gain1[inside].min()):.3f}")
    print(f"svma2_gain_min_db = {20 * math.log10(gain2.min()):.3f}")
    print(f"input_offset_mv = {1000 * offset:.4g}")
    print(f"settle_worst_pct = {worst(settle_error_pct(error, 0.0) for error in errors.values()):.4g}")
    print(f"white_noise_dbfs = {dbfs(powers['input_white_v2'] / OSR):.2f}")
    print(f"flicker_noise_dbfs = {dbfs(powers['input_flicker_v2']):.2f}")
    print(f"comparator_offset_mv = {1000 * comparator_offset:.4g}")
    print(f"comparator_hysteresis_mv = {1000 * hysteresis:.4g}")
    print(f"model_c1 = {feedforward['c1']:.4f}")
    print(f"model_c2 = {feedforward['c2']:.4f}")
    print(f"model_beta = {beta:.4f}")
    print("CPU seconds by part: " + ", ".join(f"{name} {seconds:.1f}" for name, seconds in cpu.items())
          + f", total {sum(cpu.values()):.1f}")
    return path


def run_model(path):
    """SNDR and SFDR of the model with these parameters, from the model's own runner."""
    runner = ROOT / "model" / "run_model.py"
    result = subprocess.run([sys.executable, str(runner), str(path), "--tone-dbfs", "-6"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise MeasureError(f"the model runner exited with {result.returncode}")


def main():
    try:
        run_model(characterise())
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
