# ------------------------------------------------------------------------------
# plots.py
# Model spectrum and SVMA gain curves for the datasheet
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.dont_write_bytecode = True

from model import run_model, spectrum   # noqa: E402

CLOCK = 256e3       # Hz
LEVEL = -6.0        # dBFS


def spectrum_plot(parameters, path, folder):
    from matplotlib import pyplot

    bits = run_model.tone_bits(parameters, 10 ** (LEVEL / 20), folder=folder)
    power = spectrum.power_spectrum(spectrum.checked_record(bits, spectrum.TONE_BIN, bitstream=True)[0])
    frequency = np.arange(len(power)) * CLOCK / len(bits)
    sndr, sfdr = spectrum.sndr_db(bits), spectrum.sfdr_db(bits)

    figure, axes = pyplot.subplots(figsize=(5.5, 3.5), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.5 + 1e-30), linewidth=0.6)
    axes.axvline(CLOCK / (2 * spectrum.OSR), color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(frequency[1], CLOCK / 2)
    axes.set_ylim(-170, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBFS, Hann)")
    axes.set_title(f"Model, {parameters['corner']}, {LEVEL:.0f} dBFS: SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dB",
                   fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def gain_plot(parameters, path):
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for key, label in (("svma1_gain", "SVMA1"), ("svma2_gain", "SVMA2")):
        curve = parameters[key]
        axes.plot(curve["vod_v"], 20 * np.log10(curve["gain_vv"]), "o-", markersize=3, label=label)
    axes.axhline(46, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential output (V)")
    axes.set_ylabel("open-loop DC gain (dB)")
    axes.set_title(f"SVMA gain curves, {parameters['corner']}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="model spectrum and SVMA gain curves from one parameter file")
    parser.add_argument("parameters", help="params.json written by the model bench")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--build", required=True, help="folder for the model's build")
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    try:
        parameters = run_model.load_parameters(options.parameters)
        spectrum_plot(parameters, Path(options.out) / "model_spectrum.png", Path(options.build))
    except (run_model.ModelError, spectrum.SpectrumError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    gain_plot(parameters, Path(options.out) / "svma_gain.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
