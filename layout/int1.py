# ------------------------------------------------------------------------------
# int1.py
# Layout of the first integrator: SVMA1 beside int1_sc
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import int1_sc  # noqa: E402
import svma1  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- placement
# SVMA1 is mirrored so that its INP, INN, OUTP, OUTN and VCM edge faces the
# capacitor array, and sits beside the array's middle row of units.
AMPLIFIER_Y = 125.0
GAP = 8.0                       # between SVMA1 and int1_sc, for the risers below

# Metal4 risers in the gap (from SVMA1's edge) and left of SVMA1 (from its far edge)
GAP_RISERS = {"VSS": 2.0, "VDD": 3.5, "VCM": 5.0}
OUTER_RISERS = {"ON": 2.0, "ONB": 3.5}

# int1 nets joined to SVMA1 pins
AMPLIFIER_NET = {"INP": "VGP", "INN": "VGN", "OUTP": "OUTP", "OUTN": "OUTN", "VCM": "VCM",
                 "ON": "P2D", "ONB": "P2DB", "VDD": "VDD", "VSS": "VSS"}
PORTS_FROM_ARRAY = ["VDD", "VSS", "INP", "INN", "VREFP", "VREFN", "VCM", "OUTP", "OUTN", "D", "DB",
                    "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "RST", "RSTB"]
PORTS_FROM_AMPLIFIER = ["VBN", "VCASN", "VCASP"]


def pins(cell):
    """Labels of a cell's own metal: {text: (x, y, metal number)}."""
    found = {}
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        if info.datatype != int1_sc.LABEL:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.position()
                found[shape.text_string] = (position.x, position.y, info.layer)
    return found


def riser(draw, x, top, bottom):
    draw.box("Metal3", x - 0.145, top - 0.3, x + 0.145, top + 0.3)        # M3.d, minimum area
    draw.via("Via3", x, top)
    draw.box("Metal4", x - 0.15, bottom - 0.15, x + 0.15, top + 0.15)
    draw.via("Via3", x, bottom)


def draw_int1(layout):
    """Draw int1 with its two children into layout and return the three cells."""
    amplifier = svma1.draw(layout)
    width = amplifier.dbbox().width()
    amplifier_pins = pins(amplifier)

    # int1_sc ports facing the amplifier, level with its pins
    port_y = {AMPLIFIER_NET[pin]: AMPLIFIER_Y + amplifier_pins[pin][1] for pin in ("INP", "INN", "OUTP", "OUTN")}
    network = int1_sc.draw_int1_sc(layout, port_y)

    top = layout.create_cell("int1")
    draw = int1_sc.Drawer(layout, top)
    near = width                    # SVMA1's edge toward int1_sc
    left = near + GAP               # int1_sc's left edge
    top.insert(db.DCellInstArray(network.cell_index(), db.DTrans(left, 0.0)))
    top.insert(db.DCellInstArray(amplifier.cell_index(), db.DCplxTrans(1.0, 180, True, near, AMPLIFIER_Y)))

    def placed(pin):
        x, y, _ = amplifier_pins[pin]
        return near - x, AMPLIFIER_Y + y

    def band(net):
        return int1_sc.track_y(net)

    # virtual grounds and outputs, straight across on Metal3
    for pin in ("INP", "INN", "OUTP", "OUTN"):
        _, y = placed(pin)
        draw.box("Metal2", near - 0.5, y - 0.13, near + 0.95, y + 0.13)
        draw.via("Via2", near + 0.8, y)
        draw.box("Metal3", near + 0.8, y - 0.15, left + 0.5, y + 0.15)

    # VCM and the rails down the gap to the band of int1_sc
    for pin, offset in GAP_RISERS.items():
        _, y = placed(pin)
        x = near + offset
        half = 0.35 if pin in ("VDD", "VSS") else 0.13
        draw.box("Metal2", near - 0.5, y - half, x + 0.15, y + half)
        draw.via("Via2", x, y)
        riser(draw, x, y, band(AMPLIFIER_NET[pin]))
        draw.box("Metal3", x - 0.15, band(pin) - 0.145, left + 0.5, band(pin) + 0.145)

    # amplifier enables from the delayed P2 pair, round the far side of SVMA1
    for pin, offset in OUTER_RISERS.items():
        x_pin, y = placed(pin)
        x = near - width - offset
        draw.box("Metal2", x - 0.15, y - 0.13, x_pin + 0.5, y + 0.13)
        draw.via("Via2", x, y)
        net = AMPLIFIER_NET[pin]
        riser(draw, x, y, band(net))
        draw.box("Metal3", x - 0.15, band(net) - 0.145, left + 0.5, band(net) + 0.145)

    # ports of int1
    for net in PORTS_FROM_ARRAY:
        y = port_y[net] if net in ("OUTP", "OUTN") else band(net)
        draw.box("Metal3", left, y - 0.145, left + 0.5, y + 0.145)
        draw.label("Metal3", net, left + 0.2, y)
    for net in PORTS_FROM_AMPLIFIER:
        x, y = placed(net)
        draw.box("Metal2", x - 0.5, y - 0.13, x + 0.5, y + 0.13)
        draw.label("Metal2", net, x, y)
    return amplifier, network, top


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    for cell in draw_int1(layout):
        write(layout, cell, ROOT / f"build/gds/{cell.name}.gds")
        box = cell.dbbox()
        print(f"build/gds/{cell.name}.gds: {box.width():.2f} x {box.height():.2f} um")
