# ------------------------------------------------------------------------------
# int1.py
# Layout of the first integrator: SVMA1 below int1_sc
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import int1_sc  # noqa: E402
import svma1  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ---------------------------------------------------------------- placement
# SVMA1 sits below the switch strip, on the array's axis, with the top edge
# that holds its inputs, outputs, VCM, enables and rails facing the strip.
# The virtual grounds and the outputs come down the trunks beside the array
# and turn in along the gap on Metal5, the outputs lower, since their trunks
# lie outside those of the virtual grounds.
GAP = 6.0                       # between SVMA1's top edge and int1_sc's foot
JOIN_Y = {"OUTN": 2.0, "VGP": 4.0}  # heights of the turns above SVMA1, and those of their images

# int1 nets joined to SVMA1 pins
AMPLIFIER_NET = {"INP": "VGP", "INN": "VGN", "OUTP": "OUTP", "OUTN": "OUTN", "VCM": "VCM",
                 "ON": "P2D", "ONB": "P2DB", "VDD": "VDD", "VSS": "VSS"}
PORTS_FROM_STRIP = ["VDD", "VSS", "INP", "INN", "VREFP", "VREFN", "VCM", "D", "DB",
                    "P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "RST", "RSTB"]
PORTS_FROM_AMPLIFIER = ["VBN", "VCASN", "VCASP"]


def pins(cell):
    """Labels of a cell's own metal: {text: [(x, y, metal number)]}."""
    found = {}
    for index in cell.layout().layer_indexes():
        info = cell.layout().get_info(index)
        if info.datatype != int1_sc.LABEL:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                position = shape.dtext.position()
                found.setdefault(shape.text_string, []).append((position.x, position.y, info.layer))
    return found


def layer_name(number):
    return next(name for name, (layer, _) in int1_sc.LAYERS.items() if layer == number)


def draw_int1(layout, netlist=None):
    """Draw int1 with its two children into layout and return the three cells."""
    amplifier = svma1.draw(layout, netlist)
    own = pins(amplifier)
    (axis, _, _), = [((first[0] + second[0]) / 2, 0, 0) for first, second in zip(own["INP"], own["INN"])]
    edge = own["INP"][0][1] + 0.25
    origin_x, origin_y = int1_sc.AXIS - axis, -GAP - edge
    top = -GAP
    amplifier_pins = {pin: [(origin_x + x, origin_y + y, layer) for x, y, layer in places]
                      for pin, places in own.items()}

    # The strip's tracks meet SVMA1's shared pins from below
    drops = {AMPLIFIER_NET[pin]: [x for x, *_ in amplifier_pins[pin]]
             for pin in ("VCM", "ON", "ONB", "VDD", "VSS")}
    network, labels = int1_sc.draw_int1_sc(layout, drops)

    cell = layout.create_cell("int1")
    draw = int1_sc.Drawer(layout, cell)
    cell.insert(db.DCellInstArray(network.cell_index(), db.DTrans(0.0, 0.0)))
    cell.insert(db.DCellInstArray(amplifier.cell_index(), db.DTrans(origin_x, origin_y)))

    # shared nets straight up on Metal4 from SVMA1's spines to their band tracks
    for pin in ("VCM", "ON", "ONB", "VDD", "VSS"):
        net = AMPLIFIER_NET[pin]
        for x, *_ in amplifier_pins[pin]:
            draw.via("Via3", x, top - 0.25)
            draw.box("Metal4", x - 0.15, top - 0.4, x + 0.15, int1_sc.track_y(net) + 0.15)
            draw.via("Via3", x, int1_sc.track_y(net))

    # virtual grounds and outputs: trunk down, along the gap on Metal5, down to the spine
    for pin in ("INP", "OUTN", "INN", "OUTP"):
        net = AMPLIFIER_NET[pin]
        left_net = net if net in int1_sc.TRUNKS else int1_sc.swap(net)
        y = top + JOIN_Y[left_net]
        trunk = int1_sc.trunk_x(net)
        layer, width = int1_sc.trunk_layer(net)
        (x, _, _), = amplifier_pins[pin]
        draw.box(layer, trunk - width / 2, y - 0.5, trunk + width / 2, 0.5)
        if layer == "Metal4":
            draw.via("Via4", trunk, y)
        draw.box("Metal5", min(trunk, x) - 0.5, y - 0.5, max(trunk, x) + 0.5, y + 0.5)
        draw.stack_via(x, y)
        draw.box("Metal3", x - 0.145, top - 0.3, x + 0.145, y + 0.145)

    # ports of int1 on their children's metal
    for net in PORTS_FROM_STRIP + ["OUTP", "OUTN"]:
        layer, x, y = labels[net]
        draw.box(layer, x - 0.2, y - 0.145, x + 0.2, y + 0.145)
        draw.label(layer, net, x, y)
    for net in PORTS_FROM_AMPLIFIER:
        x, y, number = amplifier_pins[net][0]
        draw.box(layer_name(number), x - 0.2, y - 0.13, x + 0.2, y + 0.13)
        draw.label(layer_name(number), net, x, y)
    return amplifier, network, cell


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    options.select_cell(cell.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    for cell in draw_int1(layout, sys.argv[1] if len(sys.argv) > 1 else None):
        write(layout, cell, ROOT / f"build/gds/{cell.name}.gds")
        box = cell.dbbox()
        print(f"build/gds/{cell.name}.gds: {box.width():.2f} x {box.height():.2f} um")
