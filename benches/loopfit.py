# ------------------------------------------------------------------------------
# loopfit.py
# Integrator updates fitted in the loop, against the model
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if __name__ == "__main__":
    sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

from measure import MeasureError, falling_crossings, read_wrdata, rising_crossings, run_folder, run_script  # noqa: E402

RECORD  = "loop.txt"
COLUMNS = ["time", "v(en)", "v(dout)", "v(inp)", "v(inn)", "v(xmod.p1)", "v(xmod.p2)",
           "v(xmod.y1p)", "v(xmod.y1n)", "v(xmod.y2p)", "v(xmod.y2n)"]
MODEL_SOURCE = ROOT / "model" / "modulator.sv"
CONSTANTS    = ("FULL_SCALE", "A1", "A2", "P2")

# Each output is read this long before its own phase falls, while its SVMA is still
# on; the input and y2 at the end of P1, y1 and the bit at the end of the P2 after it.
LEAD = 5e-9                # s

SKIP         = 8           # cycles after EN left out, the wake-up from reset
LEAST_CYCLES = 100         # fitted cycles, at least
LAGS         = (-1, 1)     # cycles by which the bit (int1) or y1 (int2) is moved to test the alignment
MARGIN       = 2.0         # a moved record must leave at least this times the residue

TERMS = ("input", "dac", "leak", "cubic", "constant")


# ---------------------------------------------------------------- record
def sample_states(waves, vdd):
    """Input, bit and integrator outputs of each cycle from the first P1 after EN.

    Cycle n holds u(n) and y2(n) at the end of its P1, and v(n) (the bit that its
    strobe decided) and y1(n) at the end of the P2 that follows.
    """
    time = waves["time"]
    level = vdd / 2
    enable = rising_crossings(time, waves["v(en)"], level)
    if len(enable) != 1:
        raise MeasureError(f"EN rises through VDD/2 {len(enable)} times, once is expected")
    p1_ends = falling_crossings(time, waves["v(xmod.p1)"], level)
    p2_ends = falling_crossings(time, waves["v(xmod.p2)"], level)
    p1_ends, p2_ends = p1_ends[p1_ends > enable[0]], p2_ends[p2_ends > enable[0]]
    if len(p1_ends) == 0:
        raise MeasureError("P1 never falls after EN rises")

    # Exactly one P2 ends between two P1 ends, and none before the first.
    following = np.searchsorted(p2_ends, p1_ends, side="right")
    if following[0] != 0:
        raise MeasureError(f"P2 falls {following[0]} times between EN and the first end of P1")
    count = int(np.count_nonzero(following < len(p2_ends)))
    steps = np.diff(following[:count])
    if np.any(steps != 1):
        cycle = int(np.nonzero(steps != 1)[0][0])
        raise MeasureError(f"P1 and P2 do not alternate after cycle {cycle}")
    if count < len(p1_ends) - 1:
        raise MeasureError(f"P2 does not fall after P1 in cycle {count}")

    ends1 = p1_ends[:count] - LEAD
    ends2 = p2_ends[following[:count]] - LEAD
    dout = np.interp(ends2, time, waves["v(dout)"])
    undecided = np.nonzero((dout > 0.1 * vdd) & (dout < 0.9 * vdd))[0]
    if len(undecided):
        raise MeasureError(f"DOUT is not within 10 % of a rail at the end of P2 in cycle {undecided[0]}")

    return {
        "input": np.interp(ends1, time, waves["v(inp)"] - waves["v(inn)"]),
        "y2":    np.interp(ends1, time, waves["v(xmod.y2p)"] - waves["v(xmod.y2n)"]),
        "y1":    np.interp(ends2, time, waves["v(xmod.y1p)"] - waves["v(xmod.y1n)"]),
        "bit":   np.where(dout > level, 1.0, -1.0),
    }


def read_states(folder, vdd):
    return sample_states(read_wrdata(Path(folder) / RECORD, COLUMNS), vdd)


def deck_supply(folder):
    """The supply that signoff set in the run's deck (V)."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text(errors="replace"),
                            re.MULTILINE | re.IGNORECASE))
    if len(values) != 1:
        raise MeasureError(f"{path} sets vdd {len(values)} ways, once is expected")
    try:
        return float(values.pop())
    except ValueError:
        raise MeasureError(f"{path} sets vdd to a value that is not a number") from None


def read_run_log(folder):
    """ngspice's own count of iterations and time points and its analysis time (s)."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for key, label in (("iterations", "Transient iterations"), ("points", "Transient timepoints"),
                       ("seconds", "Transient analysis time")):
        match = re.search(rf"^\s*{label}\s*=\s*(\S+)", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"{path} has no line '{label} = ...'")
        try:
            found[key] = float(match[1])
        except ValueError:
            raise MeasureError(f"{path}: {label} reads '{match[1]}'") from None
    return found


# ---------------------------------------------------------------- least squares
def least_squares(target, columns):
    """Coefficients, their standard errors and the rms residue of target against named columns."""
    names = list(columns)
    matrix = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    target = np.asarray(target, dtype=float)
    if matrix.shape[0] != len(target):
        raise MeasureError(f"{len(target)} updates against {matrix.shape[0]} rows of terms")
    if len(target) <= 2 * len(names):
        raise MeasureError(f"{len(target)} updates are too few to fit {len(names)} terms")
    if not (np.all(np.isfinite(matrix)) and np.all(np.isfinite(target))):
        raise MeasureError("the fit's updates or terms hold a value that is not finite")

    scale = np.sqrt(np.mean(matrix ** 2, axis=0))
    if np.any(scale == 0):
        raise MeasureError(f"the term {names[int(np.argmin(scale))]} is zero in every update")
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    if rank < len(names):
        raise MeasureError(f"the terms {', '.join(names)} are not independent over these updates")
    solution = solution / scale

    residue = target - matrix @ solution
    variance = residue @ residue / (len(target) - len(names))
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    return {
        "coefficients": dict(zip(names, solution.tolist())),
        "errors":       dict(zip(names, np.sqrt(np.diag(covariance)).tolist())),
        "residue":      float(np.sqrt(np.mean(residue ** 2))),
    }


def fit_rows(count):
    """Cycles n whose update is fitted, so that n - 2 and n + 1 exist for the moved records."""
    rows = np.arange(max(SKIP + 1, 2), count - 1)
    if len(rows) < LEAST_CYCLES:
        raise MeasureError(f"{len(rows)} cycles to fit, at least {LEAST_CYCLES} are needed")
    return rows


# ---------------------------------------------------------------- loop equations
# y1(n) = y1(n-1) + a1 (u(n) - v(n)) and y2(n) = y2(n-1) + a2 y1(n-1), with the leak,
# cubic and constant terms of each integrator's own output. The bit that is held
# while SVMA2 integrates in cycle n is v(n-1).
def int1_terms(states, rows, full_scale, lag=0):
    y1 = states["y1"]
    previous = y1[rows - 1]
    target = y1[rows] - previous
    return target, {"input": states["input"][rows], "dac": full_scale * states["bit"][rows + lag],
                    "leak": previous, "cubic": previous ** 3, "constant": np.ones(len(rows))}


def int2_terms(states, rows, full_scale, lag=0):
    y2 = states["y2"]
    previous = y2[rows - 1]
    target = y2[rows] - previous
    return target, {"input": states["y1"][rows - 1 + lag], "dac": full_scale * states["bit"][rows - 1],
                    "leak": previous, "cubic": previous ** 3, "constant": np.ones(len(rows))}


def check_alignment(name, terms, states, rows, full_scale):
    """The fit as aligned, failing unless every moved record leaves MARGIN times its residue."""
    aligned = least_squares(*terms(states, rows, full_scale))
    moved = {lag: least_squares(*terms(states, rows, full_scale, lag))["residue"] for lag in LAGS}
    best = min(moved, key=moved.get)
    if moved[best] < MARGIN * aligned["residue"]:
        raise MeasureError(f"{name} moved by {best:+d} cycle leaves {moved[best] * 1e6:.3g} uV rms against "
                           f"{aligned['residue'] * 1e6:.3g} uV as aligned; the record is not aligned with the loop")
    aligned["moved_residue"] = moved[best]
    return aligned


def fit_transistors(states, full_scale):
    """Both integrators' fits from the sampled states."""
    for key in ("input", "bit", "y1", "y2"):
        if key not in states:
            raise MeasureError(f"the states have no {key}")
    rows = fit_rows(len(states["y1"]))
    fits = {
        "cycles": len(rows),
        "int1":   check_alignment("the bit", int1_terms, states, rows, full_scale),
        "int2":   check_alignment("y1 into int2", int2_terms, states, rows, full_scale),
    }

    # A loop with either sign swapped would not be stable, so a negative gain is a
    # sign error of the record (a swapped side or an inverted bit).
    gains = {"a1 from the input": fits["int1"]["coefficients"]["input"],
             "a1 from the DAC": -fits["int1"]["coefficients"]["dac"],
             "a2": fits["int2"]["coefficients"]["input"]}
    for name, gain in gains.items():
        if not gain > 0:
            raise MeasureError(f"{name} fits as {gain:.5g}, not positive; a sign of the record is swapped")
    return fits


# ---------------------------------------------------------------- model
def design_constants(source=MODEL_SOURCE):
    """FULL_SCALE, A1, A2 and P2 as the model's source sets them."""
    source = Path(source)
    if not source.is_file():
        raise MeasureError(f"{source} is missing")
    text = source.read_text()
    found = {}
    for name in CONSTANTS:
        match = re.search(rf"localparam\s+real\s+{name}\s*=\s*([-+0-9.eE]+)\s*;", text)
        if not match:
            raise MeasureError(f"{source.name} sets no real {name}")
        found[name] = float(match[1])
    return found


def model_of(parameters, constants):
    """The parameter file as the model reads it, or a MeasureError."""
    from model import run_model

    if run_model.A1 != constants["A1"]:
        raise MeasureError(f"run_model.py takes A1 = {run_model.A1} and modulator.sv {constants['A1']}")
    try:
        if isinstance(parameters, (str, Path)):
            parameters = run_model.load_parameters(parameters)
        return run_model.check_parameters(parameters)
    except run_model.ModelError as error:
        raise MeasureError(f"parameter file: {error}") from None


def integrate(previous, step, gain_factor, parasitic, gain):
    """The model's charge balance with finite gain at the previous output (modulator.sv)."""
    return (previous * (1 + (1 + parasitic) / gain) + gain_factor * step) / (1 + (1 + gain_factor + parasitic) / gain)


def model_updates(model, constants, states, rows, settling=True):
    """The model's y1 and y2 updates from the transistors' own states, without noise."""
    full_scale = constants["FULL_SCALE"]
    y1, y2 = states["y1"][rows - 1], states["y2"][rows - 1]

    step = states["input"][rows] + model["svma1_offset"] - full_scale * states["bit"][rows]
    next_y1 = integrate(y1, step, constants["A1"], model["int1_parasitic"], np.interp(y1, *model["gain1"]))
    if settling:
        flat_steps, flat_errors, slope_steps, slopes = model["settling"]
        next_y1 = next_y1 + np.interp(step, flat_steps, flat_errors) + np.interp(step, slope_steps, slopes) * y1

    next_y2 = integrate(y2, y1, constants["A2"], constants["P2"], np.interp(y2, *model["gain2"]))
    return next_y1 - y1, next_y2 - y2


def fit_model(model, constants, states, rows, settling=True):
    """The model's updates fitted on the same terms as the transistors'."""
    full_scale = constants["FULL_SCALE"]
    update1, update2 = model_updates(model, constants, states, rows, settling)
    _, terms1 = int1_terms(states, rows, full_scale)
    _, terms2 = int2_terms(states, rows, full_scale)
    return {"int1": least_squares(update1, terms1), "int2": least_squares(update2, terms2)}


# ---------------------------------------------------------------- figures
def figures(fit, integrator):
    """Named figures of one integrator's fit; the DAC term of int1 is a1, hence its sign."""
    coefficients, errors = fit["coefficients"], fit["errors"]
    if integrator == "int1":
        names = {"a1_input": ("input", 1), "a1_dac": ("dac", -1)}
    else:
        names = {"a2": ("input", 1), "dac": ("dac", 1)}
    names.update({"leak": ("leak", 1), "cubic": ("cubic", 1), "constant": ("constant", 1)})
    found = {name: sign * coefficients[term] for name, (term, sign) in names.items()}
    found.update({f"{name}_error": errors[term] for name, (term, _) in names.items()})
    found["residue"] = fit["residue"]
    return found


def compare(states, model, constants):
    """Transistor and model figures of both integrators on the same states."""
    full_scale = constants["FULL_SCALE"]
    transistors = fit_transistors(states, full_scale)
    rows = fit_rows(len(states["y1"]))
    terms = {"int1": int1_terms(states, rows, full_scale), "int2": int2_terms(states, rows, full_scale)}
    predicted = dict(zip(("int1", "int2"), model_updates(model, constants, states, rows)))
    with_table = fit_model(model, constants, states, rows)
    without_table = fit_model(model, constants, states, rows, settling=False)

    result = {"cycles": transistors["cycles"]}
    for integrator in ("int1", "int2"):
        update, columns = terms[integrator]
        error = update - predicted[integrator]
        # The same with the model's linear terms replaced by the transistors', which
        # leaves the part of the error that the cubic term and the curves carry
        fitted, own = transistors[integrator]["coefficients"], with_table[integrator]["coefficients"]
        linear = error - sum((fitted[term] - own[term]) * columns[term] for term in TERMS if term != "cubic")
        result[integrator] = {
            "transistors":        figures(transistors[integrator], integrator),
            "model":              figures(with_table[integrator], integrator),
            "model_no_settling":  figures(without_table[integrator], integrator),
            "one_step_error":     float(np.sqrt(np.mean(error ** 2))),
            "linear_error":       float(np.sqrt(np.mean(linear ** 2))),
            "moved_residue":      transistors[integrator]["moved_residue"],
        }
    return result


# ---------------------------------------------------------------- table
# Label, figure, scale, format and the entries of the model that set it
ROWS = {
    "int1": [
        ("a1 from the input", "a1_input", 1, "{:.6f}",
         "A1 with ``svma1_gain`` and ``svma1_beta``, less the slope of ``settling``"),
        ("a1 from the DAC", "a1_dac", 1, "{:.6f}", "the same"),
        ("Leak (1e-3)", "leak", 1e3, "{:.3f}", "``svma1_gain`` and the rows of ``settling`` from a non-zero y1"),
        ("Cubic term (V^-2)", "cubic", 1, "{:.4f}", "the curvature of ``svma1_gain``"),
        ("Constant (uV)", "constant", 1e6, "{:.1f}", "``svma1_offset_v`` times a1, ``settling`` at zero step"),
        ("Rms residue (uV)", "residue", 1e6, "{:.1f}", "the model's terms beyond the fit"),
    ],
    "int2": [
        ("a2", "a2", 1, "{:.6f}", "A2 and P2 with ``svma2_gain``"),
        ("DAC term (1e-6)", "dac", 1e6, "{:.2f}", "none"),
        ("Leak (1e-3)", "leak", 1e3, "{:.3f}", "``svma2_gain``"),
        ("Cubic term (V^-2)", "cubic", 1, "{:.4f}", "the curvature of ``svma2_gain``"),
        ("Constant (uV)", "constant", 1e6, "{:.1f}", "none"),
        ("Rms residue (uV)", "residue", 1e6, "{:.1f}", "the model's terms beyond the fit"),
    ],
}
TITLES = {"int1": "First integrator", "int2": "Second integrator"}


def cell(figures, key, scale, form, with_error=False):
    text = form.format(figures[key] * scale)
    if with_error and f"{key}_error" in figures:
        text += " +- " + form.format(figures[f"{key}_error"] * scale)
    return text


def table(record):
    """reStructuredText list-table of one corner's record."""
    for key in ("corner", "commit", "cycles", "int1", "int2"):
        if key not in record:
            raise MeasureError(f"the record has no {key}")
    for integrator in ("int1", "int2"):
        for key in ("transistors", "model", "model_no_settling", "one_step_error", "linear_error"):
            if key not in record[integrator]:
                raise MeasureError(f"the record's {integrator} has no {key}")
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 20 13 13 32", "",
             "   * - Term", "     - Transistors", "     - Model", "     - Model, no settling table",
             "     - Model's entries"]
    for integrator in ("int1", "int2"):
        found = record[integrator]
        lines += [f"   * - *{TITLES[integrator]}*", "     -", "     -", "     -", "     -"]
        for label, key, scale, form, entries in ROWS[integrator]:
            lines += [f"   * - {label}",
                      f"     - {cell(found['transistors'], key, scale, form, with_error=key != 'residue')}",
                      f"     - {cell(found['model'], key, scale, form)}",
                      f"     - {cell(found['model_no_settling'], key, scale, form)}",
                      f"     - {entries}"]
        lines += ["   * - One-step error of the model, rms (uV)",
                  f"     - {found['one_step_error'] * 1e6:.1f}", "     -", "     -",
                  "     - the model's update on the transistors' states",
                  "   * - The same with the transistors' linear terms (uV)",
                  f"     - {found['linear_error'] * 1e6:.1f}", "     -", "     -",
                  "     - the model's gain, DAC, leak and constant terms replaced by the fit's"]
    return "\n".join(lines) + "\n"


def document(records):
    """Text of the generated table file, one table per corner in the order given."""
    lines = [".. " + "-" * 78, ".. loopfit.rst", ".. Loop fit against the model, written by benches/loopfit.py",
             ".. " + "-" * 78, ""]
    for record in records:
        run = record.get("run", {})
        lines += [f"The table below is that of {record['corner']}, from {record['cycles']} fitted cycles of the "
                  f"run on commit {record['commit']}"
                  + (f" ({run['points']:,.0f} time points, {run['iterations']:,.0f} Newton iterations, "
                     f"{run['seconds']:,.0f} s of transient analysis)." if run else "."), ""]
        lines.append(table(record))
    return "\n".join(lines)


def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        record = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(record, dict):
        raise MeasureError(f"{path} does not hold a table")
    table(record)
    return record


# ---------------------------------------------------------------- entry points
def print_figures(fits):
    print(f"fitted_cycles = {fits['cycles']}")
    for integrator in ("int1", "int2"):
        found = figures(fits[integrator], integrator)
        for name in [name for name in found if not name.endswith("_error")]:
            value = found[name] * (1e6 if name in ("constant", "residue") else 1)
            unit = "_uv" if name in ("constant", "residue") else ("_per_v2" if name == "cubic" else "")
            print(f"{integrator}_{name}{unit} = {value:.6g}")
        print(f"{integrator}_moved_residue_uv = {fits[integrator]['moved_residue'] * 1e6:.6g}")


def post():
    """Fit of the transistors alone, printed as figures, after the sine run."""
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    constants = design_constants()
    print_figures(fit_transistors(read_states(run_folder(), float(vdd)), constants["FULL_SCALE"]))


def main(arguments):
    parser = argparse.ArgumentParser(description="Loop fit of the sine run against the model")
    commands = parser.add_subparsers(dest="command", required=True)
    against = commands.add_parser("compare", help="one corner's run against its parameter file")
    against.add_argument("run", help="run folder of modulator_sine (loop.txt, run.log)")
    against.add_argument("parameters", help="params.json of the model bench at the same corner")
    against.add_argument("--corner", required=True)
    against.add_argument("--vdd", type=float, help="supply of the corner (V), else that of the run's deck")
    against.add_argument("--commit", required=True, help="commit of the tree that was run")
    against.add_argument("--out", required=True, help="folder for loopfit.json and loopfit.rst")
    together = commands.add_parser("table", help="table file from the records of several corners")
    together.add_argument("records", nargs="+", help="loopfit.json of each corner")
    together.add_argument("--out", required=True, help="table file to write")
    options = parser.parse_args(arguments)

    if options.command == "compare":
        if not options.commit.strip():
            raise MeasureError("the commit is empty")
        constants = design_constants()
        model = model_of(options.parameters, constants)
        if model["corner"] != options.corner:
            raise MeasureError(f"the parameter file is of {model['corner']}, the run of {options.corner}")
        vdd = options.vdd if options.vdd is not None else deck_supply(options.run)
        record = compare(read_states(options.run, vdd), model, constants)
        record.update({"corner": options.corner, "commit": options.commit.strip(), "run": read_run_log(options.run)})
        out = Path(options.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "loopfit.json").write_text(json.dumps(record, indent=2) + "\n")
        text = document([record])
        (out / "loopfit.rst").write_text(text)
        print(text, end="")
    else:
        records = [load_record(path) for path in options.records]
        corners = [record["corner"] for record in records]
        if len(set(corners)) != len(corners):
            raise MeasureError(f"a corner is given twice: {', '.join(corners)}")
        Path(options.out).write_text(document(records))


if __name__ == "__main__":
    if len(sys.argv) == 1:
        run_script("loopfit", post)
    else:
        run_script("loopfit", lambda: main(sys.argv[1:]))
