# ------------------------------------------------------------------------------
# sweep.py
# Model SNDR and SFDR against tone level
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

# Run as a command, the script puts the work tree on the path and keeps its bytecode
# cache out of it.
ROOT = Path(__file__).resolve().parents[1]
if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    sys.dont_write_bytecode = True

from model import run_model, spectrum  # noqa: E402

LEVELS = (-60.0, -40.0, -20.0, -12.0, -6.0, -3.0, -1.0, 0.0)     # dBFS


def sweep(parameters, levels, folder, seed):
    """Rows of (level, SNDR, SFDR, failure) for one compiled model."""
    program = run_model.build(parameters, folder)
    rows = []
    for level in levels:
        try:
            sndr, sfdr = run_model.tone_figures(parameters, level, seed=seed, program=program)
            rows.append((level, sndr, sfdr, ""))
        except (run_model.ModelError, spectrum.SpectrumError) as error:
            rows.append((level, None, None, str(error).splitlines()[0]))
    return rows


def table(parameters, rows, seed):
    header = ("Tone (dBFS)", "SNDR (dB)", "SFDR (dB)", "Note")
    body = [(f"{level:.1f}", "" if sndr is None else f"{sndr:.1f}", "" if sfdr is None else f"{sfdr:.1f}",
             failure or "") for level, sndr, sfdr, failure in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    widths = [max(width, 1) for width in widths]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    title = f"Model SNDR against tone level, corner {parameters['corner']}"
    lines = [
        title,
        "~" * len(title),
        "",
        f"The table below was made by the real-number model with the parameters of corner {parameters['corner']} "
        f"({parameters['source']}), a coherent tone at bin {run_model.TONE_BIN} of {run_model.RECORD} cycles after "
        f"{run_model.SETTLING} settling cycles, and seed {seed}.",
        "",
        rule, line(header), rule, *[line(cells) for cells in body], rule, "",
    ]
    return "\n".join(lines)


def plot(parameters, rows, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    measured = [row for row in rows if row[1] is not None]
    figure, axes = pyplot.subplots(figsize=(5, 3.5), dpi=100)
    axes.plot([row[0] for row in measured], [row[1] for row in measured], "o-", label="SNDR")
    axes.plot([row[0] for row in measured], [row[2] for row in measured], "s--", label="SFDR")
    axes.set_xlabel("tone level (dBFS)")
    axes.set_ylabel("dB")
    axes.set_title(f"Model, corner {parameters['corner']}")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model SNDR and SFDR against tone level")
    parser.add_argument("parameters", help="parameter file (JSON) of one corner")
    parser.add_argument("--out", required=True, help="folder for the table, the plot and the build")
    parser.add_argument("--levels", type=float, nargs="+", default=LEVELS, help="tone levels (dBFS)")
    parser.add_argument("--seed", type=int, default=run_model.SEED)
    options = parser.parse_args(arguments)

    out = Path(options.out)
    try:
        parameters = run_model.load_parameters(options.parameters)
        rows = sweep(parameters, options.levels, out / "build", options.seed)
    except (run_model.ModelError, OSError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1

    (out / "sndr_sweep.rst").write_text(table(parameters, rows, options.seed))
    plot(parameters, rows, out / "sndr_sweep.png")
    print((out / "sndr_sweep.rst").read_text())

    # A level that could not be measured is kept in the table and fails the sweep.
    return 1 if any(failure for *_, failure in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
