# ------------------------------------------------------------------------------
# plot.py
# PNG of the drawn first integrator
# ------------------------------------------------------------------------------

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def plot(gds, png, width=700):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = round(width * box.height() / box.width())
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", type=Path, default=ROOT / "build/gds/int1.gds")
    parser.add_argument("--png", type=Path, default=ROOT / "doc/int1_layout.png")
    arguments = parser.parse_args()
    if not arguments.gds.is_file():
        raise SystemExit(f"{arguments.gds} is missing: run layout/int1.py first")
    plot(arguments.gds, arguments.png)
    print(f"{arguments.png}: {arguments.png.stat().st_size // 1024} kB")
