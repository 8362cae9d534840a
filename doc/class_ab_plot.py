# ------------------------------------------------------------------------------
# class_ab_plot.py
# SVMA1 class-AB transfer curve for the datasheet
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.dont_write_bytecode = True

from measure import MeasureError, read_wrdata   # noqa: E402
from peak import COLUMNS, SWEEP_START, peaks     # noqa: E402


def curve(path):
    """vid and the current sourced into OUTP over the sweep, each half over the
    tail that feeds its mirror (NMOS tail for positive vid, PMOS tail for negative)."""
    columns = read_wrdata(path, COLUMNS)
    tail_n, tail_p = peaks(columns)[:2]
    sweep = columns["time"] >= SWEEP_START
    vid = columns["v(vd)"][sweep]
    return vid, -columns["i(vhp)"][sweep] / np.where(vid > 0, tail_n, tail_p)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="SVMA1 output current against vid, from svma1_peak records")
    parser.add_argument("record", nargs="+", help="LABEL=PATH of a peak.txt written by the svma1_peak bench")
    parser.add_argument("--out", default=str(ROOT / "doc" / "svma1_class_ab.png"))
    options = parser.parse_args(arguments)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    try:
        for item in options.record:
            label, _, path = item.partition("=")
            if not path:
                raise MeasureError(f"{item} is not LABEL=PATH")
            vid, ratio = curve(Path(path))
            order = np.argsort(vid)
            axes.plot(vid[order], ratio[order], label=label)
    except MeasureError as error:
        print(f"class_ab_plot: {error}", file=sys.stderr)
        return 1
    axes.axhline(1.5, color="gray", linestyle="--", linewidth=0.8)
    axes.axhline(-1.5, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("OUTP current / tail of its mirror")
    axes.set_title("SVMA1 class-AB transfer, outputs held at VCM", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.out)
    pyplot.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
