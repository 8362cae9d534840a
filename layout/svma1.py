# ------------------------------------------------------------------------------
# svma1.py
# Layout of the first integrator's SVMA with its CMFB
# ------------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass, field, replace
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
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN, TEXT = 2, 25

# ---------------------------------------------------------------- pitches (um)
TRACK_PITCH = 0.5       # Metal2 tracks and Metal3 spines
TRACK_WIDTH = 0.26
STUB_WIDTH = 0.22       # Metal1 drops, wide enough to hold a Via1
VIA = 0.19
UNIT_GAP = 0.5          # between the units of one group
GROUP_GAP = 1.5         # between groups of a row
TAP_GAP = 0.8           # between a well tap and the PMOS beside it
AXIS_GAP = 3.0          # between the two middle units of a mirrored row, room for the twists
TWIST_JOG = 0.7         # from the axis to the jogs of a twist's upper track
SPINE_CLEAR = 1.5       # spines keep this far from the axis, where the twists are
CAPACITOR_OFFSET = 45.0 # CMFB capacitors from the axis, clear of the spines that reach the top
LATCHUP_SPACE = 20.0    # LU.a, from any PMOS to an n-well tap
TIE_REACH = 18.0        # taps placed within the row, with margin
MARGIN = 0.6            # from a row or rail to the nearest track
RAIL_HEIGHT = 0.7

# The cell is drawn anti-symmetric about its vertical axis: every mirrored
# device, drop, track and spine has its image on the other side, with the
# nets exchanged. Pair nets whose spines lie left of the axis are listed here,
# since int1 meets INP and OUTN from the left; of the other pairs, the net
# first in alphabetical order has its spine on the left.
LEFT_NETS = {"INP", "OUTN"}
SEEDS = [("INP", "INN"), ("OUTP", "OUTN")]

# Ports reached from int1_sc at the top edge; the others are labelled inside.
TOP_PORTS = ["INP", "INN", "OUTP", "OUTN", "VCM", "ON", "ONB", "VDD", "VSS"]

# The switch controls keep away from the CMFB's sense node (cm), since 2 fF
# between ONB and cm shifts the output common mode by about 5 mV at wake-up,
# and away from the inputs.
CLOCKS = {"ON", "ONB"}
INPUTS = {"INP", "INN"}
SPACED = CLOCKS | {"cm"}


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


def read_devices(path=None):
    """svma1's devices by instance name, with cmfb's flattened in, and its ports."""
    ports, devices = read_subcircuit(path or ROOT / "cells/svma1.spice", "svma1")
    for name, device in list(devices.items()):
        if device.model != "cmfb":
            continue
        inner_ports, inner = read_subcircuit(ROOT / "cells/cmfb.spice", "cmfb")
        mapping = dict(zip(inner_ports, device.nets))
        for inner_name, inner_device in inner.items():
            inner_device.nets = [mapping.get(net, net) for net in inner_device.nets]
            devices[inner_name] = inner_device
        del devices[name]
    return ports, devices


def mirror_map(devices):
    """Net -> its mirror image and device -> its partner, found from the input and
    output ports inward. A device pairs with the one device of its model and size
    whose nets are the images of its own, where at least one image is known; nets
    that stay unpaired are shared, and devices that stay unpaired are single."""
    swap, partner = {}, {}
    for first, second in SEEDS:
        swap[first], swap[second] = second, first

    def binding(device, other):
        found, crossed = {}, False
        for net, image in zip(device.nets, other.nets):
            known = swap.get(net, found.get(net))
            if known is not None:
                if known != image:
                    return None
                crossed |= net != image
            elif net == image:
                continue
            elif image in swap or image in found:
                return None
            else:
                found[net], found[image] = image, net
        return found if crossed else None

    changed = True
    while changed:
        changed = False
        for name, device in devices.items():
            if name in partner:
                continue
            matches = []
            for other_name, other in devices.items():
                if other_name == name or other_name in partner:
                    continue
                if (other.model, other.width, other.length, other.fingers) != \
                        (device.model, device.width, device.length, device.fingers):
                    continue
                found = binding(device, other)
                if found is not None:
                    matches.append((other_name, found))
            if len(matches) == 1:
                other_name, found = matches[0]
                partner[name], partner[other_name] = other_name, name
                swap.update(found)
                changed = True
    return swap, partner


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
    device: str = ""
    mirrored: bool = False
    x: float = 0.0
    size: tuple = (0.0, 0.0)
    origin: tuple = (0.0, 0.0)
    fingers_x: list = field(default_factory=list)
    cell: object = None


def split(name, device, per_unit):
    """The device as units of per_unit fingers, each with sources at its ends."""
    drain, gate, source, _ = device.nets
    finger = device.width / device.fingers
    columns = [source if index % 2 == 0 else drain for index in range(per_unit + 1)]
    return [Unit(device.model[-4:], snap(finger * per_unit), device.length, per_unit, gate, columns, name)
            for _ in range(device.fingers // per_unit)]


def whole(devices, name):
    return split(name, devices[name], devices[name].fingers)[0]


def capacitor(devices, name):
    plus, minus = devices[name].nets
    return Unit("cmim", devices[name].width, devices[name].length, columns=[plus, minus], device=name)


def dummy(like, rail):
    return Unit(like.kind, like.width / like.fingers, like.length, 1, rail, [rail, rail])


def image(unit, swap, partner):
    """The unit's mirror image: its partner's unit, drawn flipped."""
    columns = [swap.get(net, net) for net in unit.columns]
    if unit.kind != "cmim":
        columns.reverse()
    return replace(unit, gate=swap.get(unit.gate, unit.gate), columns=columns,
                   device=partner.get(unit.device, unit.device), mirrored=not unit.mirrored)


def interleave(devices, names, swap, partner, per_unit=1):
    """Units of the named devices and of their partners, anti-symmetric about the
    middle, from left to right. The unit k places left of the axis has its image
    k places right of it. A device of an odd unit count takes the innermost places,
    the others are spread over the rest, and each device's own units are put on
    the side that brings its centroid nearest the axis, from the outside in."""
    groups = [split(name, devices[name], per_unit if devices[name].fingers % per_unit == 0 else 1)
              for name in names]
    counts = [len(units) for units in groups]
    slots = [index for index, count in enumerate(counts) if count % 2]
    rest = [count - count % 2 for count in counts]
    spread = sum(rest)
    placed = [0] * len(names)
    for slot in range(spread):
        index = max((index for index in range(len(names)) if placed[index] < rest[index]),
                    key=lambda index: (rest[index] * (slot + 1) / spread - placed[index], -index))
        placed[index] += 1
        slots.append(index)

    own_left, balance = [False] * len(slots), [0.0] * len(names)
    for slot in reversed(range(len(slots))):
        index = slots[slot]
        own_left[slot] = balance[index] > 0
        balance[index] += -(slot + 0.5) if own_left[slot] else slot + 0.5

    taken = [0] * len(names)
    half = []
    for slot, index in enumerate(slots):
        unit = groups[index][taken[index]]
        taken[index] += 1
        half.append(unit if own_left[slot] else image(unit, swap, partner))
    return list(reversed(half)) + [image(unit, swap, partner) for unit in half]


def tap(net, height):
    return Unit("ntap", 0.78, height, columns=[net])


def tied(drawing, units, net):
    """PMOS units in a separate n-well, between dummies, with taps at both ends
    and at symmetric breaks, so that no PMOS lies beyond TIE_REACH of a tap."""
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


def with_dummies(units, rail):
    return [dummy(units[0], rail)] + units + [dummy(units[-1], rail)]


# ---------------------------------------------------------------- floorplan
# A row is its middle, either a mirrored group or a block of single devices
# centred on the axis, and pairs of mirrored devices placed outward from it,
# each given by its right-hand device. A device added to the netlist must be
# named in one row here, and one whose partner is found is drawn with it.

def floorplan(drawing, devices, swap, partner):
    """Rails and rows from bottom to top. A row is (middle, pairs) and at times the
    distance of its first pair from the axis: the middle as groups of units from
    left to right, and the right-hand units of its pairs."""
    def paired(names):
        lonely = [name for name in names if name not in partner]
        if lonely:
            raise ValueError(f"no mirror image found for {', '.join(lonely)}")
        return names

    def mirrored_group(names, rail, per_unit=1):
        return [with_dummies(interleave(devices, paired(names), swap, partner, per_unit), rail)]

    def singles(*groups):
        return [[whole(devices, name) for name in group] for group in groups]

    def outward(*names):
        return [capacitor(devices, name) if devices[name].model == "cap_cmim" else whole(devices, name)
                for name in paired(names)]

    nmos_mirror = ["xmu2p", "xmz2p", "xmd2p", "xml2p", "xmg2p", "xmc2p"]
    pmos_mirror = ["xmup", "xmzp", "xmdp", "xmlp", "xmgp", "xmcp"]
    pmos_pair = tied(drawing, interleave(devices, paired(["xmi3"]), swap, partner, 2), "tp")

    rows = [
        ("rail", "VSS"),
        ("row", singles(["xmt1", "xmd", "xmpd"], ["xmbs", "xmbw", "xmrs", "xmsn"]), outward("xmrnp")),
        ("row", mirrored_group(nmos_mirror, "VSS"), []),
        ("row", mirrored_group(["xmi1"], "VSS", per_unit=2), []),
        ("rail", "VSS"),
        ("row", [pmos_pair], []),
        ("row", mirrored_group(pmos_mirror, "VDD"), []),
        ("rail", "VDD"),
        ("row", singles(["xmt2", "xmtk", "xmb3", "xmpu"], ["xmb", "xmf"], ["xmfs", "xmsp"]), outward("xmrpp")),
        ("rail", "VDD"),
        ("row", [], outward("xccp", "xclp"), CAPACITOR_OFFSET),
    ]

    drawn = set()
    for row in rows:
        if row[0] == "row":
            drawn |= {unit.device for group in row[1] for unit in group}
            drawn |= {name for unit in row[2] for name in (unit.device, partner.get(unit.device))}
    missing = sorted(set(devices) - drawn)
    if missing:
        raise ValueError(f"devices with no place in the floorplan: {', '.join(missing)}")
    return rows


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

    def label(self, net, left, bottom, right, top, metal=METAL2):
        self.box((metal[0], PIN), left, bottom, right, top)
        text = db.DText(net, db.DTrans(snap((left + right) / 2), snap((bottom + top) / 2)))
        self.cell.shapes(self.layout.layer(metal[0], TEXT)).insert(text)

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
        width = unit.width + 1.2
        plate, top = (width - 1.2, width - unit.width + 1.0) if unit.mirrored else (1.2, unit.width - 1.0)
        return width, unit.length + 1.2, [(minus, plate, 0.0, "plate"), (plus, top, 0.0, "top")]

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


# ---------------------------------------------------------------- channels
# Each channel holds the tracks for the row below (its lower half) and the row
# above. A pair of mirror nets whose drops lie on both sides of the axis gets a
# twin of two levels with a free one between: the left net's track is on the
# lower level left of the axis and on the upper one right of it, its image the
# other way round, and the two cross at the axis. A pair whose nets each keep
# to their own side shares one level. Shared nets get one level each, spanning
# symmetrically about the axis.

@dataclass
class Level:
    kind: str               # shared, confined or twin
    nets: tuple             # (net,) or (left, right)
    y: float = 0.0


def channel_half(drops, swap, left_of, axis):
    """Levels of one half from its row outward, None for an empty level."""
    nets = list(dict.fromkeys(net for net, _ in drops))
    sides = {}
    for net, x in drops:
        sides.setdefault(net, set()).add(x < axis)
    pairs, shared, spaced, seen = [], [], [], set()
    for net in nets:
        other = swap.get(net, net)
        if other == net:
            (spaced if net in SPACED else shared).append(Level("shared", (net,)))
        elif net not in seen:
            seen |= {net, other}
            left, right = (net, other) if left_of(net) else (other, net)
            confined = sides.get(left, set()) <= {True} and sides.get(right, set()) <= {False}
            pairs.append(Level("confined" if confined else "twin", (left, right)))
    pairs.sort(key=lambda level: (not set(level.nets) & INPUTS, level.kind != "twin"))

    levels = []
    for level in pairs:
        if level.kind == "twin":
            levels += [level, None, level]
        else:
            levels.append(level)
    levels += shared
    for level in spaced:
        if levels and levels[-1] is not None:
            levels.append(None)
        levels += [level, None]
    while levels and levels[-1] is None:
        levels.pop()
    return levels


class Channel:
    def __init__(self, lower, upper, axis):
        self.lower, self.upper, self.axis = lower, upper, axis
        self.twins = {}

    def levels(self):
        return list({id(level): level for level in self.lower + self.upper if level is not None}.values())

    def place(self, bottom):
        """Heights from bottom up, a free level between the halves. Returns the top."""
        cursor = bottom
        for level in self.lower + [None] + list(reversed(self.upper)):
            if level is not None and level.kind == "twin":
                self.twins.setdefault(id(level), []).append(snap(cursor))
                level.y = self.twins[id(level)][0]
            elif level is not None:
                level.y = snap(cursor)
            cursor += TRACK_PITCH
        return cursor - TRACK_PITCH

    def height(self, level, net, x):
        if level.kind != "twin":
            return level.y
        low, high = self.twins[id(level)]
        return low if (net == level.nets[0]) == (x < self.axis) else high

    def y(self, net, x, side):
        """Height at x of the track that net's drops reach from the row below
        (side up) or above (side down)."""
        half = self.lower if side == "up" else self.upper
        level = next(level for level in half if level is not None and net in level.nets)
        return self.height(level, net, x)

    def heights(self, net, x):
        """Heights at x of every track of net in this channel."""
        return [self.height(level, net, x) for level in self.levels() if net in level.nets]


# ---------------------------------------------------------------- spines

def spine_positions(nets, swap, left_of, wanted, spans, drops, blocked, left, right, axis):
    """Metal3 columns for each net, the nearest free ones to the middle of its drops.
    A pair net's column has its image across the axis for the other net, and a
    shared net gets a column on each side, so that every column has its image.
    The switch controls keep well clear of the inputs and of the CMFB's sense node,
    and of their drops."""
    positions = {}

    def apart(net, other):
        if {net, other} in ({"cm", "ON"}, {"cm", "ONB"}):
            return 6.0
        if (net in CLOCKS and other in INPUTS) or (net in INPUTS and other in CLOCKS):
            return 12.0
        if net in SPACED or other in SPACED or net in INPUTS or other in INPUTS:
            return 1.5
        if net in TOP_PORTS and other in TOP_PORTS:
            return 1.5
        return TRACK_PITCH - 0.01

    def guarded(net, other):
        return (net in CLOCKS and other in INPUTS | {"cm"}) or (net in INPUTS | {"cm"} and other in CLOCKS)

    def clear(net, x):
        if abs(x - axis) < SPINE_CLEAR or not left <= x <= right:
            return False
        low, high = spans[net]
        for other, columns in positions.items():
            if spans[other][0] < high and spans[other][1] > low and \
                    any(abs(x - column) < apart(net, other) for column in columns):
                return False
        if any(start - 0.6 < x < end + 0.6 for start, end in blocked):
            return False
        return not any(abs(x - drop) < 0.45 and bottom < high and top > low
                       for other in drops if other != net and guarded(net, other)
                       for drop, bottom, top in drops[other])

    slots = [snap(left + index * 0.05) for index in range(int((axis - left) / 0.05) + 1)]
    for net in sorted(nets, key=lambda net: (net not in INPUTS, net not in CLOCKS, wanted[net])):
        if net in positions:
            continue
        other = swap.get(net, net)
        if other != net and not left_of(net):
            net, other = other, net
        spans.setdefault(other, spans[net])
        found = [x for x in slots if clear(net, x) and clear(other, snap(2 * axis - x))]
        if not found:
            raise ValueError(f"no room for the spine of {net}")
        x = min(found, key=lambda x: abs(x - wanted[net]))
        if other == net:
            positions[net] = [x, snap(2 * axis - x)]
        else:
            positions[net], positions[other] = [x], [snap(2 * axis - x)]
    return positions


# ---------------------------------------------------------------- cell

def place_row(drawing, middle, pairs, offset=0.0, swap=None, partner=None):
    """Units of a row with x relative to the axis. Returns the units and the groups."""
    def gap(first, second, same_group):
        if first.kind == "ntap" or second.kind == "ntap":
            return TAP_GAP
        return UNIT_GAP if same_group else GROUP_GAP

    units, cursor, previous = [], 0.0, None
    for group in middle:
        for index, unit in enumerate(group):
            if previous is not None:
                cursor += gap(previous, unit, index > 0)
            unit.size = measure(drawing, unit)[:2]
            unit.x = cursor
            cursor += unit.size[0]
            units.append(unit)
            previous = unit
    count = len(units)
    if len(middle) == 1 and count % 2 == 0 and units[count // 2].kind != "ntap":
        middle_gap = units[count // 2].x - units[count // 2 - 1].x - units[count // 2 - 1].size[0]
        for unit in units[count // 2:]:
            unit.x += max(AXIS_GAP - middle_gap, 0.0)
        cursor = units[-1].x + units[-1].size[0]
    for unit in units:
        unit.x = snap(unit.x - cursor / 2)

    groups = [list(group) for group in middle]
    edge = max(cursor / 2, offset - GROUP_GAP)
    for unit in pairs:
        left = image(unit, swap, partner)
        for member in (unit, left):
            member.size = measure(drawing, member)[:2]
        edge += GROUP_GAP
        unit.x = snap(edge)
        left.x = snap(-edge - left.size[0])
        edge += unit.size[0]
        units += [unit, left]
        groups = [[left]] + groups + [[unit]]
    return units, groups


def draw(layout, netlist=None):
    """Draw cell svma1 into layout and return it."""
    drawing = Drawing(layout)
    ports, devices = read_devices(netlist)
    swap, partner = mirror_map(devices)

    def left_of(net):
        other = swap.get(net, net)
        if net in LEFT_NETS or other in LEFT_NETS:
            return net in LEFT_NETS
        return net < other

    # Rows about the axis at x = 0, then moved right by the axis
    items = []
    for row in floorplan(drawing, devices, swap, partner):
        if row[0] == "rail":
            items.append({"rail": row[1], "bottom": 0.0, "top": RAIL_HEIGHT, "up": [], "down": []})
            continue
        units, groups = place_row(drawing, *row[1:], swap=swap, partner=partner)
        items.append({"units": units, "groups": groups, "bottom": -0.46,
                      "top": max(unit.size[1] for unit in units) + 0.18})
    half_width = max(max(abs(unit.x), abs(unit.x + unit.size[0])) for item in items for unit in item.get("units", []))
    axis = snap(half_width + 1.5)
    width = 2 * axis
    for item in items:
        if "units" not in item:
            continue
        item["up"], item["down"] = [], []
        for unit in item["units"]:
            unit.x = snap(unit.x + axis)
            for net, x, y, side in measure(drawing, unit)[2]:
                (item["up"] if side == "up" else item["down"]).append((net, snap(unit.x + x), y, side))

    # Channels and heights from the bottom rail up
    channels = [Channel(channel_half([(net, x) for net, x, *_ in below["up"]], swap, left_of, axis),
                        channel_half([(net, x) for net, x, *_ in above["down"]], swap, left_of, axis), axis)
                for below, above in zip(items, items[1:])]
    cursor = 0.0
    for index, item in enumerate(items):
        item["y"] = snap(cursor - item["bottom"])
        cursor = item["y"] + item["top"] + MARGIN
        if index < len(channels):
            cursor = channels[index].place(cursor) + MARGIN
    height = items[-1]["y"] + items[-1]["top"]

    # Nets with a spine: more than one track or rail, or reached at the top edge
    count = {}
    for channel in channels:
        for level in channel.levels():
            for net in level.nets:
                count[net] = count.get(net, 0) + 1
    for item in items:
        if "rail" in item:
            count[item["rail"]] = count.get(item["rail"], 0) + 1
    spine_nets = [net for net in count if count[net] > 1 or net in TOP_PORTS]

    drops, spans = {}, {}
    for index, item in enumerate(items):
        for net, x, start, side in item.get("up", []) + item.get("down", []):
            channel = channels[index] if side == "up" else channels[index - 1]
            end = channel.y(net, x, side)
            drops.setdefault(net, []).append((x, min(item["y"] + start, end), max(item["y"] + start, end)))
    for channel in channels:
        for level in channel.levels():
            for net in level.nets:
                heights = channel.twins[id(level)] if level.kind == "twin" else [level.y]
                spans.setdefault(net, []).extend(heights)
    for item in items:
        if "rail" in item:
            item["spine_y"] = item["y"] + RAIL_HEIGHT / 2
            spans.setdefault(item["rail"], []).append(item["spine_y"])
    for net in TOP_PORTS:
        spans.setdefault(net, []).append(height)
    spans = {net: (min(spans[net]), max(spans[net])) for net in spine_nets}

    def wanted(net):
        """Median of the drops, folded onto the side of the net's left column."""
        xs = [x for x, *_ in drops.get(net, [])]
        left = swap.get(net, net) == net or left_of(net)
        xs = sorted(min(x, 2 * axis - x) if left else max(x, 2 * axis - x) for x in xs)
        return xs[len(xs) // 2] if xs else axis

    blocked = [(unit.x, unit.x + unit.size[0]) for item in items
               for unit in item.get("units", []) if unit.kind == "cmim"]
    spine_x = spine_positions(spine_nets, swap, left_of, {net: wanted(net) for net in spine_nets},
                              spans, drops, blocked, 1.5, width - 1.5, axis)

    # Rails with Metal1 and Metal2 over their taps
    for item in items:
        if "rail" not in item:
            continue
        bottom, top = item["y"], item["y"] + RAIL_HEIGHT
        drawing.box(ACTIV, 0.3, bottom, width - 0.3, top)
        if item["rail"] == "VSS":
            drawing.box(PSD, 0.2, bottom - 0.1, width - 0.2, top + 0.1)
        reach = int((axis - 0.6) / 0.5)
        for step in range(-reach, reach + 1):
            x = axis + 0.5 * step
            drawing.box(CONT, x - 0.08, bottom + 0.27, x + 0.08, bottom + 0.43)
            if step % 4 == 0:
                drawing.square(VIA1, x, bottom + 0.35, VIA)
        drawing.box(METAL1, 0.0, bottom, width, top)
        drawing.box(METAL2, 0.0, bottom, width, top)
        for x in spine_x.get(item["rail"], []):
            drawing.square(VIA2, x, item["spine_y"], VIA)

    # Devices, implants and drops
    for index, item in enumerate(items):
        if "units" not in item:
            continue
        y = item["y"]
        for unit in item["units"]:
            draw_unit(drawing, unit, unit.x, y)
        for group in item["groups"]:
            run = []
            for unit in group + [None]:
                if unit is not None and unit.kind == "pmos":
                    run.append(unit)
                    continue
                if run:
                    tallest = max(member.size[1] for member in run)
                    drawing.box(PSD, run[0].x - 0.3, y - 0.7, run[-1].x + run[-1].size[0] + 0.3, y + tallest + 0.3)
                run = []
        for net, x, start, side in item["up"] + item["down"]:
            channel = channels[index] if side == "up" else channels[index - 1]
            track_y = channel.y(net, x, side)
            if side == "up":
                drawing.box(METAL1, x - STUB_WIDTH / 2, y + start - 0.1, x + STUB_WIDTH / 2, track_y + 0.15)
                drawing.square(VIA1, x, track_y, VIA)
            elif side == "down":
                drawing.box(METAL1, x - STUB_WIDTH / 2, track_y - 0.15, x + STUB_WIDTH / 2, y + start - 0.04)
                drawing.square(VIA1, x, track_y, VIA)
            elif side == "plate":
                drawing.box(METAL5, x - 0.25, track_y - 0.25, x + 0.25, y + 0.3)
                drawing.via_stack(x, track_y, METAL5)
            else:
                drawing.box(TOPMETAL1, x - 0.82, track_y - 0.63, x + 0.82, y + 1.5)
                drawing.square(TOPVIA1, x, track_y, 0.42)
                drawing.square(METAL5, x, track_y, 0.62)
                drawing.via_stack(x, track_y, METAL5)

    # Wells: the PMOS pair's own, and one of VDD from the first row above it
    rows = [index for index, item in enumerate(items) if "units" in item]
    pair_index = next(index for index in rows if any(unit.kind == "ntap" for unit in items[index]["units"]))
    pair_row = items[pair_index]
    taps = [unit for unit in pair_row["units"] if unit.kind == "ntap"]
    well_top = pair_row["y"] + max(unit.size[1] for unit in taps) + 0.6
    drawing.box(NWELL, taps[0].x - 0.5, pair_row["y"] - 1.0, taps[-1].x + taps[-1].size[0] + 0.5, well_top)
    supply_rows = [items[index] for index in rows if index > pair_index]
    drawing.box(NWELL, 0.0, supply_rows[0]["y"] - 1.0, width, height + 0.3)
    if supply_rows[0]["y"] - 1.0 - well_top < 1.8:
        raise ValueError("the two wells are too close")
    supply_rails = [item["y"] for item in items if item.get("rail") == "VDD"]
    for row in supply_rows:
        if any(unit.kind == "pmos" for unit in row["units"]) and \
                min(abs(rail - row["y"]) for rail in supply_rails) > LATCHUP_SPACE:
            raise ValueError("a PMOS row is beyond the reach of the VDD taps")

    # Tracks of every level, with the twists at the axis
    def extent(xs, symmetric):
        low, high = min(xs), max(xs)
        return (min(low, 2 * axis - high), max(high, 2 * axis - low)) if symmetric else (low, high)

    def track(y, low, high):
        drawing.box(METAL2, low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)

    points = {}
    for index, item in enumerate(items):
        for net, x, *_, side in item.get("up", []) + item.get("down", []):
            points.setdefault((index if side == "up" else index - 1, net), []).append(x)
    first_track = {}
    for index, channel in enumerate(channels):
        for level in channel.levels():
            xs = {net: points.get((index, net), []) + spine_x.get(net, [])
                  for net in level.nets}
            if level.kind == "shared":
                net = level.nets[0]
                low, high = extent(xs[net], True)
                track(level.y, low, high)
                first_track.setdefault(net, (low, level.y))
            elif level.kind == "confined":
                left, right = level.nets
                mirrored = xs[left] + [2 * axis - x for x in xs[right]]
                low, high = min(mirrored), max(mirrored + [min(mirrored) + 0.2])  # M2.d
                track(level.y, low, high)
                track(level.y, 2 * axis - high, 2 * axis - low)
                first_track.setdefault(left, (low, level.y))
                first_track.setdefault(right, (2 * axis - high, level.y))
            else:
                lower, upper = level.nets
                y1, y2 = channel.twins[id(level)]
                mirrored = [x if x < axis else 2 * axis - x for net in level.nets for x in xs[net]]
                low = min(mirrored + [axis - TWIST_JOG - 1.0])
                track(y1, low, axis)
                track(y2, axis, 2 * axis - low)
                track(y2, low, axis - TWIST_JOG)
                track(y1, axis + TWIST_JOG, 2 * axis - low)
                middle = (y1 + y2) / 2
                drawing.square(VIA2, axis, y1, VIA)
                drawing.square(VIA2, axis, y2, VIA)
                # Metal3 ends of 0.145 keep 0.21 um (M3.b) between the twists of adjacent twins
                drawing.box(METAL3, axis - TRACK_WIDTH / 2, y1 - 0.145, axis + TRACK_WIDTH / 2, y2 + 0.145)
                half = TRACK_WIDTH / 2
                drawing.box(METAL2, axis - TWIST_JOG - half, middle - half, axis - TWIST_JOG + half, y2 + half)
                drawing.box(METAL2, axis - TWIST_JOG - half, middle - half, axis + TWIST_JOG + half, middle + half)
                drawing.box(METAL2, axis + TWIST_JOG - half, y1 - half, axis + TWIST_JOG + half, middle + half)
                first_track.setdefault(lower, (low, y1))
                first_track.setdefault(upper, (low, y2))

    # Spines, with a via wherever they meet their net's track or rail
    for net, columns in spine_x.items():
        for x in columns:
            ys = [y for channel in channels for y in channel.heights(net, x)]
            for y in ys:
                drawing.square(VIA2, x, y, VIA)
            ys += [item["spine_y"] for item in items if item.get("rail") == net]
            top = height if net in TOP_PORTS else max(ys) + 0.15
            drawing.box(METAL3, x - TRACK_WIDTH / 2, min(ys) - 0.15, x + TRACK_WIDTH / 2, top)

    # Ports: at the top edge on Metal3, VDD on its rail, the others on a track
    for net in ports:
        if net in TOP_PORTS:
            for x in spine_x[net]:
                drawing.label(net, x - TRACK_WIDTH / 2, height - 0.5, x + TRACK_WIDTH / 2, height, METAL3)
        else:
            low, y = first_track[net]
            drawing.label(net, low - 0.2, y - TRACK_WIDTH / 2, low + 0.8, y + TRACK_WIDTH / 2)
    return drawing.cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell = draw(layout, sys.argv[1] if len(sys.argv) > 1 else None)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    target = ROOT / "build/gds/svma1.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target), options)
    box = cell.dbbox()
    print(f"{target.relative_to(ROOT)}: {box.width():.2f} x {box.height():.2f} um")
