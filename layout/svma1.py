# ------------------------------------------------------------------------------
# svma1.py
# Layout of the first integrator's SVMA with its CMFB
# ------------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path.append(str(KIT))
sys.path.append(str(KIT / "pycell4klayout-api/source/python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ---------------------------------------------------------------- layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

# ---------------------------------------------------------------- pitches (um)
TRACK_PITCH = 0.5       # Metal2 tracks and Metal3 spines
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.22       # Metal1 drops, wide enough to hold a Via1
VIA = 0.19
UNIT_GAP = 0.5          # between the units of one group
GROUP_GAP = 1.5         # between groups of a row
TAP_GAP = 0.8           # between a well tap and the PMOS beside it
LATCHUP_SPACE = 20.0    # LU.a, from any PMOS to an n-well tap
TIE_REACH = 18.0        # taps placed within the row, with margin
MARGIN = 0.6            # from a row or rail to the nearest track
RAIL_HEIGHT = 0.7

# Ports reached from int1_sc come in on the west edge, the controls and biases
# on the east edge. VDD and VSS are the top and bottom rails.
WEST_PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM"]
EAST_PORTS = ["ON", "ONB", "VBN", "VCASN", "VCASP"]

# Tracks and spines of ON and ONB are kept away from the CMFB's sense node (cm),
# since 2 fF between ONB and cm shifts the output common mode by about 5 mV at
# wake-up.
SPACED = {"ON", "ONB", "cm"}


def snap(value):
    return round(value / 0.005) * 0.005


# ---------------------------------------------------------------- netlists

@dataclass
class Device:
    nets: list
    model: str
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1


def microns(text):
    number, suffix = re.fullmatch(r"([0-9.eE+-]+)([a-z]*)", text.lower()).groups()
    return float(number) * {"": 1e6, "m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}[suffix]


def read_subcircuit(path, name):
    """Instance name -> Device for one .subckt, with its port list."""
    ports, devices, inside = [], {}, False
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            values = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            device = Device(plain[:-1], plain[-1])
            if "w" in values:
                device.width = microns(values["w"])
                device.length = microns(values["l"])
                device.fingers = int(values.get("ng", 1))
            devices[words[0]] = device
    if not ports:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


def read_devices():
    """svma1's devices by instance name, with cmfb's flattened in."""
    _, devices = read_subcircuit(ROOT / "cells/svma1.spice", "svma1")
    for name, device in list(devices.items()):
        if device.model != "cmfb":
            continue
        ports, inner = read_subcircuit(ROOT / "cells/cmfb.spice", "cmfb")
        mapping = dict(zip(ports, device.nets))
        for inner_name, inner_device in inner.items():
            inner_device.nets = [mapping.get(net, net) for net in inner_device.nets]
            devices[inner_name] = inner_device
        del devices[name]
    return devices


# ---------------------------------------------------------------- units
# A unit is one PCell: some fingers of a device, a dummy, a well tap or a
# capacitor. Its terminals drop to the channel above (sources and drains)
# or below (gates, capacitor plates).

@dataclass
class Unit:
    kind: str
    width: float = 0.0
    length: float = 0.0
    fingers: int = 1
    gate: str = ""
    columns: list = field(default_factory=list)
    gap: float = UNIT_GAP
    x: float = 0.0
    size: tuple = (0.0, 0.0)
    origin: tuple = (0.0, 0.0)
    fingers_x: list = field(default_factory=list)
    cell: object = None


def split(device, per_unit):
    """The device as units of per_unit fingers, each with sources at its ends."""
    drain, gate, source, _ = device.nets
    finger = device.width / device.fingers
    columns = [source if index % 2 == 0 else drain for index in range(per_unit + 1)]
    return [Unit(device.model[-4:], snap(finger * per_unit), device.length, per_unit, gate, columns)
            for _ in range(device.fingers // per_unit)]


def whole(device):
    return split(device, device.fingers)[0]


def dummy(like, rail):
    return Unit(like.kind, like.width / like.fingers, like.length, 1, rail, [rail, rail])


def pair(devices, first, second, per_unit=2):
    """Common-centroid pair A B B A ..., in units of two fingers where the count allows."""
    if devices[first].fingers % per_unit:
        per_unit = 1
    units_a, units_b = split(devices[first], per_unit), split(devices[second], per_unit)
    order = []
    for index, (unit_a, unit_b) in enumerate(zip(units_a, units_b)):
        order += [unit_a, unit_b] if index % 2 == 0 else [unit_b, unit_a]
    return order


def mirror(devices, first_side, second_side, rail):
    """Both sides' mirror devices interdigitated finger by finger, with dummies."""
    order, swap = [], False
    for name_a, name_b in zip(first_side, second_side):
        for unit_a, unit_b in zip(split(devices[name_a], 1), split(devices[name_b], 1)):
            order += [unit_b, unit_a] if swap else [unit_a, unit_b]
            swap = not swap
    return [dummy(order[0], rail)] + order + [dummy(order[-1], rail)]


def tap(net, height):
    return Unit("ntap", 0.78, height, gate="", columns=[net], gap=TAP_GAP)


def tied(drawing, units, net):
    """PMOS units in a separate n-well, between dummies, with taps at both ends
    and at symmetric breaks, so that no PMOS lies beyond TIE_REACH of a tap.
    The breaks fall between pairs of units where possible, which leaves each
    stretch of an A B B A pair with both devices equally."""
    widths = [measure(drawing, unit)[0] for unit in units]
    ends = [dummy(units[0], net), dummy(units[-1], net)]
    extra = [measure(drawing, unit)[0] + UNIT_GAP for unit in ends]
    count = len(units)
    step = 2 if count % 2 == 0 else 1

    def stretch(start, end):
        return (sum(widths[start:end]) + UNIT_GAP * (end - start - 1)
                + extra[0] * (start == 0) + extra[1] * (end == count))

    for parts in range(1, count + 1):
        breaks = [step * int(index * count / step / parts + 0.5) for index in range(parts // 2 + 1)]
        if parts % 2 == 0:
            breaks[-1] = count // 2
        breaks += [count - index for index in reversed(breaks[:(parts + 1) // 2])]
        if all(TAP_GAP + stretch(start, end) / 2 <= TIE_REACH for start, end in zip(breaks, breaks[1:])):
            break
    else:
        raise ValueError(f"{units[0].kind} units of {widths[0]:.2f} um are too wide for the well taps")

    height = max(unit.width / unit.fingers for unit in units)
    row = [tap(net, height), ends[0]]
    for start, end in zip(breaks, breaks[1:]):
        row += units[start:end] + [tap(net, height)]
    row.insert(-1, ends[1])
    return row


# ---------------------------------------------------------------- floorplan

def floorplan(drawing, devices):
    """Rails and rows from bottom to top; a row is a list of groups of units."""
    mirror_p = ["xmup", "xmzp", "xmdp", "xmlp", "xmgp", "xmcp"]
    mirror_n = ["xmun", "xmzn", "xmdn", "xmln", "xmgn", "xmcn"]
    mirror2_p = ["xmu2p", "xmz2p", "xmd2p", "xml2p", "xmg2p", "xmc2p"]
    mirror2_n = ["xmu2n", "xmz2n", "xmd2n", "xml2n", "xmg2n", "xmc2n"]

    nmos_pair = pair(devices, "xmi1", "xmi2")
    nmos_pair = [dummy(nmos_pair[0], "VSS")] + nmos_pair + [dummy(nmos_pair[-1], "VSS")]

    # PMOS pair in the tp well
    pmos_pair = tied(drawing, pair(devices, "xmi3", "xmi4"), "tp")

    # xmb and xmf set the CMFB's offset. Each is a single finger, so they are
    # placed side by side and do not share a centroid.
    cmfb_pair = pair(devices, "xmb", "xmf", per_unit=1)

    def capacitor(name):
        plus, minus = devices[name].nets
        return Unit("cmim", devices[name].width, devices[name].length, gate="", columns=[plus, minus], gap=GROUP_GAP)

    return [
        ("rail", "VSS"),
        ("row", [mirror(devices, mirror2_p, mirror2_n, "VSS")]),
        ("row", [nmos_pair,
                 [whole(devices["xmt1"]), whole(devices["xmd"]), whole(devices["xmpd"])],
                 [whole(devices["xmbs"]), whole(devices["xmbw"]), whole(devices["xmrs"]), whole(devices["xmsn"])],
                 [whole(devices["xmrnp"]), whole(devices["xmrnn"])]]),
        ("rail", "VSS"),
        ("row", [pmos_pair, [capacitor("xccp"), capacitor("xccn")], [capacitor("xclp"), capacitor("xcln")]]),
        ("row", [mirror(devices, mirror_p, mirror_n, "VDD"),
                 [whole(devices["xmt2"]), whole(devices["xmtk"]), whole(devices["xmb3"]), whole(devices["xmpu"])],
                 cmfb_pair + [whole(devices["xmfs"]), whole(devices["xmsp"])],
                 [whole(devices["xmrpp"]), whole(devices["xmrpn"])]]),
        ("rail", "VDD"),
    ]


# ---------------------------------------------------------------- drawing

class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("svma1")
        self.variants = {}

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(left), snap(bottom), snap(right), snap(top)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, **parameters):
        # One PCell is evaluated at a time, and each variant only once.
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", parameters)
        return self.variants[key]

    def region(self, cell, layer):
        return db.Region(cell.begin_shapes_rec(self.layout.layer(*layer)))

    def place(self, cell, x, y):
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def label(self, net, left, bottom, right, top):
        self.box(METAL2_PIN, left, bottom, right, top)
        text = db.DText(net, db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2)))
        self.cell.shapes(self.layout.layer(*METAL2_TEXT)).insert(text)

    def via_stack(self, x, y, top):
        """Vias from Metal2 up to Metal4 or Metal5 at one point, with their pads."""
        self.square(VIA2, x, y, VIA)
        self.square(METAL3, x, y, 0.45)
        self.square(VIA3, x, y, VIA)
        self.square(METAL4, x, y, 0.45)
        if top == METAL5:
            self.square(VIA4, x, y, VIA)


# ---------------------------------------------------------------- units drawn

def measure(drawing, unit):
    """Create the unit's PCell and give its size and terminals, relative to its
    lower-left corner. Returns (width, height, [(net, x, y, side)])."""
    if unit.kind == "ntap":
        return unit.width, unit.length, [(unit.columns[0], unit.width / 2, unit.length, "up")]

    if unit.kind == "cmim":
        unit.cell = drawing.pcell("cmim", w=f"{unit.width:g}u", l=f"{unit.length:g}u")
        plus, minus = unit.columns
        return unit.width + 1.2, unit.length + 1.2, [(minus, 1.2, 0.0, "plate"), (plus, unit.width - 1.0, 0.0, "top")]

    unit.cell = drawing.pcell(unit.kind, w=f"{unit.width:g}u", l=f"{unit.length:g}u", ng=unit.fingers)
    scale = drawing.layout.dbu
    active = drawing.region(unit.cell, ACTIV).bbox()
    columns = sorted(drawing.region(unit.cell, METAL1).merged().each(), key=lambda shape: shape.bbox().left)
    fingers = sorted(drawing.region(unit.cell, POLY).merged().each(), key=lambda shape: shape.bbox().left)
    if len(columns) != unit.fingers + 1 or len(fingers) != unit.fingers:
        raise ValueError(f"{unit.kind} w={unit.width} ng={unit.fingers}: unexpected PCell")

    def relative_x(value):
        return (value - active.left) * scale

    width, height = active.width() * scale, active.height() * scale
    terminals = [(net, relative_x(column.bbox().center().x), height, "up")
                 for net, column in zip(unit.columns, columns)]
    unit.fingers_x = [(relative_x(finger.bbox().left), relative_x(finger.bbox().right)) for finger in fingers]
    unit.origin = (-active.left * scale, -active.bottom * scale)
    center = snap((unit.fingers_x[0][0] + unit.fingers_x[-1][1]) / 2)
    terminals.append((unit.gate, center, -0.21, "down"))
    return width, height, terminals


def draw_unit(drawing, unit, x, y):
    if unit.kind == "ntap":
        drawing.box(ACTIV, x, y, x + unit.width, y + unit.length)
        center = x + unit.width / 2
        count = int((unit.length - 0.14 + 0.18) / 0.36)
        start = y + (unit.length - (count * 0.36 - 0.2)) / 2
        for index in range(count):
            drawing.box(CONT, center - 0.08, start + index * 0.36, center + 0.08, start + index * 0.36 + 0.16)
        drawing.box(METAL1, center - 0.13, y, center + 0.13, y + unit.length)
        return

    if unit.kind == "cmim":
        drawing.place(unit.cell, x + 0.6, y + 0.6)
        return

    drawing.place(unit.cell, x + unit.origin[0], y + unit.origin[1])

    # Gates joined by a poly bar under the active area, contacted once
    center = snap(x + (unit.fingers_x[0][0] + unit.fingers_x[-1][1]) / 2)
    left = min(x + unit.fingers_x[0][0], center - 0.15)
    right = max(x + unit.fingers_x[-1][1], center + 0.15)
    drawing.box(POLY, left, y - 0.46, right, y - 0.12)
    drawing.box(CONT, center - 0.08, y - 0.37, center + 0.08, y - 0.21)
    drawing.box(METAL1, center - 0.13, y - 0.42, center + 0.13, y - 0.21)


# ---------------------------------------------------------------- cell

@dataclass
class Track:
    net: str
    y: float = 0.0
    xs: list = field(default_factory=list)
    pin: str = ""


def channel_half(nets, pins_done):
    """Tracks for one side of a channel. A port's first track is its pin. A spare
    track keeps the pins a micron apart. The switch controls go first and the
    CMFB's sense node last, so that the other tracks lie between them."""
    tracks = []
    for net in sorted(nets, key=lambda net: (net not in ("ON", "ONB"), net == "cm")):
        track = Track(net)
        if net in WEST_PORTS + EAST_PORTS and net not in pins_done:
            track.pin = "west" if net in WEST_PORTS else "east"
            pins_done.add(net)
        spaced = track.pin or net in SPACED
        if spaced and tracks and tracks[-1] is not None:
            tracks.append(None)
        tracks.append(track)
        if spaced:
            tracks.append(None)
    return tracks


def spine_positions(spans, wanted, drops, blocked, left, right):
    """A free Metal3 column for each net, the nearest to the middle of its drops.
    The switch controls and the CMFB's sense node keep clear of other nets'
    drops and spines, and the sense node's spine stays 6 um from theirs."""
    positions = {}
    for net in sorted(spans, key=lambda net: wanted[net]):
        low, high = spans[net]

        def clear(x):
            for other, other_x in positions.items():
                apart = TRACK_PITCH - 0.01
                if spans[other][0] < high and spans[other][1] > low:
                    if {net, other} in ({"cm", "ON"}, {"cm", "ONB"}):
                        apart = 6.0
                    elif net in SPACED or other in SPACED:
                        apart = 1.5
                if abs(x - other_x) < apart:
                    return False
            if any(start - 0.6 < x < end + 0.6 for start, end in blocked):
                return False
            return not any(abs(x - drop) < 0.45 and bottom < high and top > low
                           for other in drops if other != net and (net in SPACED or other in SPACED)
                           for drop, bottom, top in drops[other])

        slots = [snap(left + index * 0.05) for index in range(int((right - left) / 0.05) + 1)]
        positions[net] = min((x for x in slots if clear(x)), key=lambda x: abs(x - wanted[net]))
    return positions


def draw(layout):
    """Draw cell svma1 into layout and return it."""
    drawing = Drawing(layout)
    devices = read_devices()

    # Units in place along x, terminals relative to each row's left end
    items = []
    for kind, content in floorplan(drawing, devices):
        if kind == "rail":
            items.append({"rail": content, "bottom": 0.0, "top": RAIL_HEIGHT, "up": [], "down": []})
            continue
        units, cursor, up, down, top = [], 0.0, [], [], 0.0
        for group in content:
            for index, unit in enumerate(group):
                if units:
                    cursor += unit.gap if index else GROUP_GAP
                    if index and group[index - 1].kind == "ntap":
                        cursor += TAP_GAP - unit.gap
                width, height, terminals = measure(drawing, unit)
                unit.x, unit.size = cursor, (width, height)
                for net, x, y, side in terminals:
                    (up if side == "up" else down).append((net, cursor + x, y, side))
                units.append(unit)
                top = max(top, height)
                cursor += width
        items.append({"units": units, "groups": content, "width": cursor, "bottom": -0.46,
                      "top": top + 0.18, "up": up, "down": down})

    # Channel tracks, the lower half for the item below and the upper half for the item above
    pins_done, channels = set(), []
    for below, above in zip(items, items[1:]):
        lower = channel_half(dict.fromkeys(net for net, *_ in below["up"]), pins_done)
        upper = channel_half(dict.fromkeys(net for net, *_ in above["down"]), pins_done)
        channels.append((lower, upper))

    # Heights from the bottom rail up
    cursor = 0.0
    for index, item in enumerate(items):
        item["y"] = snap(cursor - item["bottom"])
        cursor = item["y"] + item["top"] + MARGIN
        if index == len(items) - 1:
            break
        lower, upper = channels[index]
        for track in lower + [None] + upper:
            if track:
                track.y = snap(cursor)
            cursor += TRACK_PITCH
        cursor += MARGIN - TRACK_PITCH
    height = items[-1]["y"] + RAIL_HEIGHT

    # Metal3 spines for nets with more than one track or rail
    count = {}
    for lower, upper in channels:
        for track in lower + upper:
            if track:
                count[track.net] = count.get(track.net, 0) + 1
    for item in items:
        if "rail" in item:
            count[item["rail"]] = count.get(item["rail"], 0) + 1
    spine_nets = [net for net in count if count[net] > 1]
    left = 1.5
    width = snap(left + max(item.get("width", 0.0) for item in items) + 1.5)
    drops, spans = {}, {}
    for index, item in enumerate(items):
        for net, x, start, side in item["up"] + item["down"]:
            tracks = channels[index][0] if side == "up" else channels[index - 1][1]
            end = next(track.y for track in tracks if track and track.net == net)
            drops.setdefault(net, []).append((left + x, min(item["y"] + start, end), max(item["y"] + start, end)))
    for lower, upper in channels:
        for track in lower + upper:
            if track:
                spans.setdefault(track.net, []).append(track.y)
    for item in items:
        if "rail" in item:
            spans.setdefault(item["rail"], []).append(item["y"] + 0.35)
    wanted = {net: sorted(x for x, *_ in drops[net])[len(drops[net]) // 2] for net in spine_nets}
    spans = {net: (min(spans[net]), max(spans[net])) for net in spine_nets}
    blocked = [(left + unit.x, left + unit.x + unit.size[0]) for item in items
               for unit in item.get("units", []) if unit.kind == "cmim"]
    spine_x = spine_positions(spans, wanted, drops, blocked, left, width - 1.5)

    # Rails with Metal1 and Metal2 over their taps
    for item in items:
        if "rail" not in item:
            continue
        bottom, top = item["y"], item["y"] + RAIL_HEIGHT
        drawing.box(ACTIV, 0.3, bottom, width - 0.3, top)
        if item["rail"] == "VSS":
            drawing.box(PSD, 0.2, bottom - 0.1, width - 0.2, top + 0.1)
        x = 0.5
        while x + 0.16 < width - 0.4:
            drawing.box(CONT, x, bottom + 0.27, x + 0.16, bottom + 0.43)
            if int(x * 2) % 4 == 1:
                drawing.square(VIA1, x + 0.08, bottom + 0.35, VIA)
            x += 0.5
        drawing.box(METAL1, 0.0, bottom, width, top)
        drawing.box(METAL2, 0.0, bottom, width, top)
        if item is items[0] or item is items[-1]:
            drawing.label(item["rail"], 0.0, bottom, 1.0, top)
        if item["rail"] in spine_x:
            drawing.square(VIA2, spine_x[item["rail"]], bottom + 0.35, VIA)
        item["spine_y"] = bottom + 0.35

    # Devices, implants and drops
    for index, item in enumerate(items):
        if "units" not in item:
            continue
        y = item["y"]
        for unit in item["units"]:
            draw_unit(drawing, unit, left + unit.x, y)
        for group in item["groups"]:
            run = []
            for unit in group + [None]:
                if unit is not None and unit.kind == "pmos":
                    run.append(unit)
                    continue
                if run:
                    tallest = max(member.size[1] for member in run)
                    drawing.box(PSD, left + run[0].x - 0.3, y - 0.7, left + run[-1].x + run[-1].size[0] + 0.3,
                                y + tallest + 0.3)
                run = []
        below = channels[index - 1][1]
        above = channels[index][0] if index < len(channels) else []
        for net, x, start, side in item["up"] + item["down"]:
            tracks = above if side == "up" else below
            track = next(track for track in tracks if track and track.net == net)
            x = snap(left + x)
            track.xs.append(x)
            if side == "up":
                drawing.box(METAL1, x - STUB_WIDTH / 2, y + start - 0.1, x + STUB_WIDTH / 2, track.y + 0.15)
                drawing.square(VIA1, x, track.y, VIA)
            elif side == "down":
                drawing.box(METAL1, x - STUB_WIDTH / 2, track.y - 0.15, x + STUB_WIDTH / 2, y + start - 0.04)
                drawing.square(VIA1, x, track.y, VIA)
            elif side == "plate":
                drawing.box(METAL5, x - 0.25, track.y - 0.25, x + 0.25, y + 0.3)
                drawing.via_stack(x, track.y, METAL5)
            else:
                drawing.box(TOPMETAL1, x - 0.82, track.y - 0.63, x + 0.82, y + 1.5)
                drawing.square(TOPVIA1, x, track.y, 0.42)
                drawing.square(METAL5, x, track.y, 0.62)
                drawing.via_stack(x, track.y, METAL5)

    # Wells of the PMOS pair and of VDD
    pair_row = next(item for item in items if "units" in item and any(unit.kind == "ntap" for unit in item["units"]))
    taps = [unit for unit in pair_row["units"] if unit.kind == "ntap"]
    well_top = pair_row["y"] + max(unit.size[1] for unit in taps) + 0.6
    drawing.box(NWELL, left + taps[0].x - 0.5, pair_row["y"] - 1.0, left + taps[-1].x + taps[-1].size[0] + 0.5, well_top)
    supply_row = items[-2]
    drawing.box(NWELL, 0.0, supply_row["y"] - 1.0, width, height + 0.3)
    if supply_row["y"] - 1.0 - well_top < 1.8:
        raise ValueError("the two wells are too close")
    if items[-1]["y"] - supply_row["y"] > LATCHUP_SPACE:
        raise ValueError("the PMOS row under the VDD rail is beyond the reach of its taps")

    # Tracks, spines and pins
    for lower, upper in channels:
        for track in lower + upper:
            if not track:
                continue
            xs = list(track.xs)
            if track.net in spine_x:
                xs.append(spine_x[track.net])
                drawing.square(VIA2, spine_x[track.net], track.y, VIA)
            if track.pin == "west":
                xs.append(0.2)
            if track.pin == "east":
                xs.append(width - 0.2)
            half = TRACK_WIDTH / 2
            drawing.box(METAL2, min(xs) - 0.2, track.y - half, max(xs) + 0.2, track.y + half)
            if track.pin == "west":
                drawing.label(track.net, 0.0, track.y - half, 1.0, track.y + half)
            if track.pin == "east":
                drawing.label(track.net, width - 1.0, track.y - half, width, track.y + half)
    for net, x in spine_x.items():
        ys = [track.y for lower, upper in channels for track in lower + upper if track and track.net == net]
        ys += [item["spine_y"] for item in items if item.get("rail") == net]
        drawing.box(METAL3, x - TRACK_WIDTH / 2, min(ys) - 0.15, x + TRACK_WIDTH / 2, max(ys) + 0.15)

    return drawing.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    target = ROOT / "build/gds/svma1.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target), options)
    box = cell.dbbox()
    print(f"{target.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")
