# ------------------------------------------------------------------------------
# int1_sc.py
# Layout of the first-integrator capacitors and switches
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

PCELLS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(PCELLS), str(PCELLS / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL, PIN = 25, 2

# The cell is drawn anti-symmetric about the array's vertical axis: the
# negative side on the left, the positive side on the right, each device,
# stub, track and trunk with its image across the axis and the nets exchanged.
MIRROR = [("INN", "INP"), ("ln", "lp"), ("rn", "rp"), ("VGP", "VGN"), ("OUTN", "OUTP"),
          ("DB", "D"), ("nandn", "nandp"), ("dacn", "dacp"), ("x2", "x1")]
SWAP = {left: right for left, right in MIRROR} | {right: left for left, right in MIRROR}
LEFT = {left for left, _ in MIRROR}


def swap(net):
    return SWAP.get(net, net)


# ---------------------------------------------------------------- capacitor array
# A unit of 1 pF (cap_cmim, 25.77 um square, perimeter term included).
# Cs1 is 2 units and Ci1 10 units a side, in a 4 x 6 core whose every group is
# point-symmetric about the centre, inside a ring of dummies tied to VSS. The
# core is also its own mirror image with A and B, S and T exchanged.
UNIT = 25.77
PLATE = UNIT + 1.2              # Metal5 bottom plate, MIM.c 0.6 each side
PITCH_X = PLATE + 2.0
CHANNEL = 16.0                  # wiring channel between rows of units
PITCH_Y = PLATE + CHANNEL
COLUMNS, ROWS = 8, 6            # core and dummy ring

CORE = [                        # bottom row first
    "ABABAB",
    "BASTBA",
    "ABTSAB",
    "BABABA",
]
GROUPS = {                      # top plate (PLUS), bottom plate (MINUS)
    "A": ("VGN", "OUTP"),       # Ci1 positive side
    "B": ("VGP", "OUTN"),       # Ci1 negative side
    "S": ("rp", "lp"),          # Cs1 positive side
    "T": ("rn", "ln"),          # Cs1 negative side
}

ARRAY_X, ARRAY_Y = 25.0, 50.0   # lower left of the first unit's plate
CENTRE_GAP = 6.0                # added between the middle columns, where S and T face each other
AXIS = ARRAY_X + (PITCH_X * (COLUMNS - 1) + CENTRE_GAP + PLATE) / 2

# Channel levels: the top-plate nets of the row below on Metal4 from the
# channel's foot, the bottom-plate nets of the row above on Metal3 from its
# head, so that no stub crosses the other plate's tracks.
LEVEL_PITCH = 0.8
TOP_FOOT = 2.4
BOTTOM_HEAD = CHANNEL - 2.4
TOP_STUB_X = 4.0                # from the MIM's left edge, mirrored right of the axis
BOTTOM_STUB_X = 21.0
ARRAY_JOG = 0.75                # from the axis to the jogs of a twin's upper track
SHIELD_CUT = 0.75               # from those jogs to the ends of the shield between
TWIN_SPAN = 3                   # levels from a twin's lower track to its upper one
SHIELD_HALF = 0.65              # half the height of the shield between them

# Trunks left of the ring, from its outer edge: offset, layer, width. Their
# images lie right of the ring for the positive nets. The Metal5 trunks are
# nearer the ring, so that the Metal3 tracks of the Metal4 trunks pass under them.
TRUNKS = {"rn": (3.5, "Metal5", 2.0), "VGP": (8.0, "Metal5", 2.0),
          "ln": (11.0, "Metal4", 1.0), "OUTN": (13.5, "Metal4", 1.0)}
RING = 5.0                      # from the array to the ring's outer edge

# ---------------------------------------------------------------- switch strip
# One device a slot. NMOS sit below a band of Metal3 tracks and PMOS above it,
# and every terminal reaches its track by a Metal2 riser. The left half holds
# the negative side, the right half its image. The clocks of NMOS gates lie at
# the band's foot and those of PMOS gates at its head, so that their risers
# stay short, and the inputs and virtual grounds lie among quiet nets.
SLOT_PITCH = 4.2
STRIP_GAP = 5.0                 # between the two middle slots, room for the twist
NMOS_Y, BAND_Y, TRACK_PITCH = 4.0, 6.5, 0.8
BAND = [                        # from the foot; a twin takes three levels
    ["P1D"], ["P1"], ["RST"], ["P2"], ["dacn", "dacp", "twin"], [], [],
    ["x2", "x1"], ["nandn", "nandp"], ["VSS"], ["VREFN"], ["ln", "lp"], ["INN", "INP"], ["VCM"],
    ["rn", "rp"], ["VGP", "VGN"], ["VREFP"], ["VDD"], ["P2D"], ["DB", "D"], ["P2DB"],
    ["RSTB"], ["P2B"], ["P1B"], ["P1DB"],
]
BAND_JOG = 0.7
STRIP_PORTS = ["VSS", "VDD", "VCM", "VREFP", "VREFN", "INP", "INN", "P1", "P1B", "P1D",
               "P1DB", "P2", "P2B", "P2D", "P2DB", "RST", "RSTB", "D", "DB"]

# kind, w, ng, source and drain nets from the left, gate; the negative side from
# the outer end inward. A switch's signal net is its middle column, between the
# other net's columns, away from the gate riser.
N_SWITCH = "2u", 2
P_SWITCH = "4u", 2
SLOTS = [
    # input sampling and DAC switches of the bottom plate
    ("n", *N_SWITCH, ["ln", "INN", "ln"], "P1D"),
    ("p", *P_SWITCH, ["ln", "INN", "ln"], "P1DB"),
    ("n", *N_SWITCH, ["VREFN", "ln", "VREFN"], "dacp"),
    ("p", *P_SWITCH, ["VREFP", "ln", "VREFP"], "nandn"),
    # top plate to VCM, to the virtual ground, and its reset
    ("n", *N_SWITCH, ["VCM", "rn", "VCM"], "P1"),
    ("p", *P_SWITCH, ["VCM", "rn", "VCM"], "P1B"),
    ("n", *N_SWITCH, ["rn", "VGP", "rn"], "P2"),
    ("p", *P_SWITCH, ["rn", "VGP", "rn"], "P2B"),
    ("n", *N_SWITCH, ["VCM", "VGP", "VCM"], "RST"),
    ("p", *P_SWITCH, ["VCM", "VGP", "VCM"], "RSTB"),
    # DAC gating: nandn = not (P2D and DB), dacn its inverse
    ("n", "0.5u", 1, ["nandn", "x2"], "P2D"),
    ("n", "0.5u", 1, ["x2", "VSS"], "DB"),
    ("p", "0.5u", 1, ["nandn", "VDD"], "P2D"),
    ("p", "0.5u", 1, ["VDD", "nandn"], "DB"),
    ("n", "0.5u", 1, ["dacn", "VSS"], "nandn"),
    ("p", "1u", 1, ["dacn", "VDD"], "nandn"),
]
PMOS_Y = BAND_Y + TRACK_PITCH * len(BAND) + 1.2
STRIP_HALF = STRIP_GAP / 2 + SLOT_PITCH * len(SLOTS)

# ---------------------------------------------------------------- drawing helpers


class Drawer:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, params, x, y, rotation=0):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        trans = db.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), trans))
        return pcell

    def via(self, cut, x, y):
        # single cut with 0.05 um of metal on every side (Vn.c1)
        lower, upper = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
                        "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}[cut]
        self.square(cut, x, y, 0.19)
        self.square(lower, x, y, 0.29)
        self.square(upper, x, y, 0.29)

    def stack(self, bottom, top, x, y):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2,
                                 "vt1_columns": 2, "vt1_rows": 2}, x, y)

    def stack_via(self, x, y, metal3=True):
        """Via3 and Via4 at one point, Metal4 pad large enough alone (M4.d)."""
        if metal3:
            self.square("Via3", x, y, 0.19)
            self.square("Metal3", x, y, 0.29)
        self.square("Metal4", x, y, 0.45)
        self.square("Via4", x, y, 0.19)
        self.square("Metal5", x, y, 0.29)

    def top_stack(self, x, y):
        """TopMetal1 down to Metal4 at one point, single cuts."""
        self.square("TopVia1", x, y, 0.42)
        self.square("Metal5", x, y, 0.62)
        self.via("Via4", x, y)

    def label(self, layer, text, x, y, size=0.2):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, x, y))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(
            db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def mirror_x(x):
    return 2 * AXIS - x


def draw_twin(draw, y1, y2, near, far, jog, tracks, vertical, half):
    """A twin's four segments, crossing at the axis: the left net's track is at
    y1 left of the axis, out to near, and at y2 right of it, out to the image of
    far; its image's the other way round. The left net jogs on the next metal up."""
    middle = (y1 + y2) / 2
    for y, start, end in ((y1, near, AXIS), (y2, AXIS, mirror_x(far)),
                          (y2, far, AXIS - jog), (y1, AXIS + jog, mirror_x(near))):
        draw.box(tracks, start - half, y - half, end + half, y + half)
    cut = {"Metal3": "Via3", "Metal4": "Via4"}[tracks]
    draw.via(cut, AXIS, y1)
    draw.via(cut, AXIS, y2)
    draw.box(vertical, AXIS - half, y1 - half, AXIS + half, y2 + half)
    draw.box(tracks, AXIS - jog - half, middle - half, AXIS - jog + half, y2 + half)
    draw.box(tracks, AXIS - jog - half, middle - half, AXIS + jog + half, middle + half)
    draw.box(tracks, AXIS + jog - half, y1 - half, AXIS + jog + half, middle + half)


# ---------------------------------------------------------------- band

def band_level(net):
    for index, entry in enumerate(BAND):
        if net in entry[:2]:
            return index
    raise KeyError(f"{net} has no track in the band")


def track_y(net, x=None):
    """Height of net's band track, at x for the twin, which crosses at the axis."""
    index = band_level(net)
    entry = BAND[index]
    y = BAND_Y + TRACK_PITCH * index
    if entry[-1] != "twin":
        return y
    left_low = (net == entry[0]) == (x < AXIS)
    return y if left_low else y + 2 * TRACK_PITCH


# ---------------------------------------------------------------- switches


def draw_device(draw, kind, width, fingers, nets, gate, x, flipped, taps):
    """One MOS in its slot, with risers from every terminal to the band. A flipped
    device is the mirror image, its gate contact on the right."""
    name = "nmos" if kind == "n" else "pmos"
    draw.place(name, {"w": width, "l": "0.13u", "ng": fingers}, x, NMOS_Y if kind == "n" else PMOS_Y)
    height = float(width[:-1]) / fingers
    span = 0.3 + 0.51 * fingers             # active width
    last_poly = 0.47 + 0.51 * (fingers - 1)

    # n devices face the band with their top edge, p devices with their bottom edge
    if kind == "n":
        edge, outward = NMOS_Y + height, 1
    else:
        edge, outward = PMOS_Y, -1

    def point(offset):
        return x + span - offset if flipped else x + offset

    # source and drain risers
    for index, net in enumerate(nets):
        strip = point(0.15 + 0.51 * index)
        pad = edge - outward * 0.145
        draw.via("Via1", strip, pad)
        draw.box("Metal2", strip - 0.145, pad, strip + 0.145, track_y(net, strip))
        draw.via("Via2", strip, track_y(net, strip))
        taps.setdefault(net, []).append(strip)

    # gate strap, contact and riser
    bar = edge + outward * 0.1, edge + outward * 0.4
    draw.box("GatPoly", point(-0.68), bar[0], point(last_poly), bar[1])
    contact = point(-0.5), edge + outward * 0.25
    draw.square("GatPoly", *contact, 0.36)
    draw.square("Cont", *contact, 0.16)
    draw.square("Metal1", *contact, 0.36)
    draw.via("Via1", *contact)
    draw.box("Metal2", contact[0] - 0.145, contact[1], contact[0] + 0.145, track_y(gate, contact[0]))
    draw.via("Via2", contact[0], track_y(gate, contact[0]))
    taps.setdefault(gate, []).append(contact[0])


def draw_strip(draw):
    """Switches, DAC gating, body ties and rail risers. Returns {net: [x of every tap]}."""
    taps = {}
    for index, (kind, width, fingers, nets, gate) in enumerate(SLOTS):
        x = AXIS - STRIP_HALF + SLOT_PITCH * index + 0.9
        span = 0.3 + 0.51 * fingers
        draw_device(draw, kind, width, fingers, nets, gate, x, False, taps)
        draw_device(draw, kind, width, fingers, [swap(net) for net in nets], swap(gate),
                    mirror_x(x + span), True, taps)

    # body ties along both rows
    ties = AXIS - STRIP_HALF - 2.0, AXIS + STRIP_HALF + 2.0
    draw.place("ptap1", {"w": "1u", "l": f"{ties[1] - ties[0]:.2f}u"}, ties[1], 1.0, 90)
    ntap_y = PMOS_Y + 2.0 + 1.5
    draw.place("ntap1", {"w": "1u", "l": f"{ties[1] - ties[0]:.2f}u"}, ties[1], ntap_y, 90)
    draw.box("NWell", ties[0] - 0.6, PMOS_Y - 1.0, ties[1] + 0.6, ntap_y + 1.24)

    # rails to their tracks at both ends
    for net, rail in (("VSS", 1.5), ("VDD", ntap_y + 0.5)):
        for x in (ties[0] + 0.5, mirror_x(ties[0] + 0.5)):
            draw.via("Via1", x, rail)
            draw.box("Metal2", x - 0.145, rail, x + 0.145, track_y(net))
            draw.via("Via2", x, track_y(net))
            taps[net].append(x)
    return taps


def draw_band(draw, taps, labels):
    """Band tracks over every tap, shared nets symmetric about the axis."""
    half = 0.145
    for index, entry in enumerate(BAND):
        if not entry:
            continue
        y = BAND_Y + TRACK_PITCH * index
        if entry[-1] == "twin":
            folded = [x if x < AXIS else mirror_x(x) for net in entry[:2] for x in taps.get(net, [])]
            low = min(folded + [AXIS - BAND_JOG - 1.0])
            draw_twin(draw, y, y + 2 * TRACK_PITCH, low, low, BAND_JOG, "Metal3", "Metal4", half)
            continue
        if len(entry) == 1:
            net = entry[0]
            xs = taps.get(net, [AXIS - 2.0])
            low = min(min(xs), mirror_x(max(xs)))
            draw.box("Metal3", low - half, y - half, mirror_x(low) + half, y + half)
            labels[net] = ("Metal3", low, y)
            continue
        left, right = entry
        folded = taps.get(left, []) + [mirror_x(x) for x in taps.get(right, [])]
        low, high = min(folded), max(folded)
        draw.box("Metal3", low - half, y - half, high + half, y + half)
        draw.box("Metal3", mirror_x(high) - half, y - half, mirror_x(low) + half, y + half)
        labels[left] = ("Metal3", low, y)
        labels[right] = ("Metal3", mirror_x(low), y)


# ---------------------------------------------------------------- capacitor array


def plate(column, row):
    """Lower left of a unit's Metal5 plate."""
    return ARRAY_X + PITCH_X * column + CENTRE_GAP * (column >= COLUMNS // 2), ARRAY_Y + PITCH_Y * row


def stub_x(column, offset):
    x, _ = plate(column, 0)
    return x + 0.6 + (offset if column < COLUMNS // 2 else UNIT - offset)


def trunk_x(net):
    if net in TRUNKS:
        return ARRAY_X - RING - TRUNKS[net][0]
    return mirror_x(trunk_x(swap(net)))


def trunk_layer(net):
    return TRUNKS[net if net in TRUNKS else swap(net)][1:]


def channel_entries(stubs):
    """Pairs of one part of a channel from its edge inward. A twin takes three
    levels with a shield in the middle, a pair whose nets keep to their own sides
    one, and a shield lies between any two."""
    entries = []
    for left, right in MIRROR:
        if left not in stubs and right not in stubs:
            continue
        confined = all(x < AXIS for x in stubs.get(left, [])) and all(x > AXIS for x in stubs.get(right, []))
        entries.append((left, right, "confined" if confined else "twin"))
    entries.sort(key=lambda entry: entry[2] == "confined")
    return entries


def draw_array(draw, taps, bottom):
    unit = {"w": f"{UNIT}u", "l": f"{UNIT}u"}
    left = ARRAY_X - RING
    right = mirror_x(left)
    ring_bottom = ARRAY_Y - RING
    top = ARRAY_Y + PITCH_Y * ROWS - CHANNEL + RING

    # units
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = plate(column, row)
            draw.place("cmim", unit, x + 0.6, y + 0.6)

    # dummy ring on Metal5 and TopMetal1, joined at the corners
    for layer in ("Metal5", "TopMetal1"):
        draw.box(layer, left, ring_bottom, right, ring_bottom + 3.0)
        draw.box(layer, left, top - 3.0, right, top)
        draw.box(layer, left, ring_bottom, left + 3.0, top)
        draw.box(layer, right - 3.0, ring_bottom, right, top)
    for x in (left + 1.5, right - 1.5):
        for y in (ring_bottom + 1.5, top - 1.5):
            draw.stack("Metal5", "TopMetal1", x, y)

    # dummies tied to the ring by both plates
    for row in range(ROWS):
        for column in range(COLUMNS):
            if 0 < row < ROWS - 1 and 0 < column < COLUMNS - 1:
                continue
            x, y = plate(column, row)
            middle_x, middle_y = x + PLATE / 2, y + PLATE / 2
            if column == 0:
                draw.box("Metal5", left + 1.0, middle_y - 2.0, x + 1.0, middle_y + 2.0)
                draw.box("TopMetal1", left + 1.0, middle_y - 2.0, x + 2.0, middle_y + 2.0)
            elif column == COLUMNS - 1:
                draw.box("Metal5", x + PLATE - 1.0, middle_y - 2.0, right - 1.0, middle_y + 2.0)
                draw.box("TopMetal1", x + PLATE - 2.0, middle_y - 2.0, right - 1.0, middle_y + 2.0)
            elif row == 0:
                draw.box("Metal5", middle_x - 2.0, ring_bottom + 1.0, middle_x + 2.0, y + 1.0)
                draw.box("TopMetal1", middle_x - 2.0, ring_bottom + 1.0, middle_x + 2.0, y + 2.0)
            else:
                draw.box("Metal5", middle_x - 2.0, y + PLATE - 1.0, middle_x + 2.0, top - 1.0)
                draw.box("TopMetal1", middle_x - 2.0, y + PLATE - 2.0, middle_x + 2.0, top - 1.0)

    # ring to the VSS track at both lower corners
    for drop in (left + 1.5, right - 1.5):
        draw.stack("Metal4", "Metal5", drop, ring_bottom + 1.5)
        draw.box("Metal4", drop - 0.4, ring_bottom + 1.5, drop + 0.4, track_y("VSS"))
        draw.via("Via3", drop, track_y("VSS"))
        taps["VSS"].append(drop)

    # stubs of the core units into the channels: top plates up, bottom plates down
    tops, bottoms = {}, {}
    for row, pattern in enumerate(CORE, start=1):
        for column, group in enumerate(pattern, start=1):
            top_net, bottom_net = GROUPS[group]
            tops.setdefault(row, {}).setdefault(top_net, []).append(stub_x(column, TOP_STUB_X))
            bottoms.setdefault(row - 1, {}).setdefault(bottom_net, []).append(stub_x(column, BOTTOM_STUB_X))

    levels = {}                     # (channel, net) -> height at the left of the axis and right of it
    spans = {}
    for channel in range(ROWS - 1):
        foot = plate(0, channel)[1] + PLATE
        for stubs, start, step, tracks, vertical in ((tops.get(channel, {}), foot + TOP_FOOT, LEVEL_PITCH,
                                                      "Metal4", "Metal5"),
                                                     (bottoms.get(channel, {}), foot + BOTTOM_HEAD, -LEVEL_PITCH,
                                                      "Metal3", "Metal4")):
            cursor = start
            for index, (left_net, right_net, kind) in enumerate(channel_entries(stubs)):
                if index:
                    # shield between the entries, tied to the ring at both ends
                    draw.box(tracks, left + 1.25, cursor - 0.25, right - 1.25, cursor + 0.25)
                    for x in (left + 1.5, right - 1.5):
                        if tracks == "Metal3":
                            draw.stack_via(x, cursor)
                        else:
                            draw.via("Via4", x, cursor)
                    cursor += step
                if kind == "confined":
                    y = cursor
                    levels[(channel, left_net)] = levels[(channel, right_net)] = (y, y)
                    cursor += step
                else:
                    y1, y2 = sorted((cursor, cursor + TWIN_SPAN * step))
                    levels[(channel, left_net)] = (y1, y2)
                    levels[(channel, right_net)] = (y2, y1)
                    cursor += (TWIN_SPAN + 1) * step
                folded = [x if x < AXIS else mirror_x(x)
                          for net in (left_net, right_net) for x in stubs.get(net, [])]
                outer = trunk_x(left_net) - trunk_layer(left_net)[1] / 2 + 0.25
                if kind == "confined":
                    inner = max(stubs.get(left_net, []) + [mirror_x(x) for x in stubs.get(right_net, [])])
                    draw.box(tracks, outer - 0.25, y - 0.25, inner + 0.35, y + 0.25)
                    draw.box(tracks, mirror_x(inner) - 0.35, y - 0.25, mirror_x(outer) + 0.25, y + 0.25)
                else:
                    draw_twin(draw, y1, y2, outer, min(folded), ARRAY_JOG, tracks, vertical, 0.25)
                    # shield between the two, cut at the axis, tied to the ring
                    middle = (y1 + y2) / 2
                    for start_x, end_x in ((left + 1.5, AXIS - ARRAY_JOG - SHIELD_CUT),
                                           (mirror_x(AXIS - ARRAY_JOG - SHIELD_CUT), right - 1.5)):
                        draw.box(tracks, start_x - 0.25, middle - SHIELD_HALF, end_x + 0.25, middle + SHIELD_HALF)
                    for x in (left + 1.5, right - 1.5):
                        if tracks == "Metal3":
                            draw.stack_via(x, middle)
                        else:
                            draw.via("Via4", x, middle)
                for net in (left_net, right_net):
                    span = spans.setdefault(net, [])
                    span += list(levels[(channel, net)])

    # stubs
    for row, pattern in enumerate(CORE, start=1):
        for column, group in enumerate(pattern, start=1):
            x, y = plate(column, row)
            top_net, bottom_net = GROUPS[group]
            on_left = column < COLUMNS // 2

            stub = stub_x(column, TOP_STUB_X)
            level = levels[(row, top_net)][0 if on_left else 1]
            draw.box("TopMetal1", stub - 1.0, y + PLATE - 2.0, stub + 1.0, level + 0.82)
            draw.top_stack(stub, level)

            stub = stub_x(column, BOTTOM_STUB_X)
            level = levels[(row - 1, bottom_net)][0 if on_left else 1]
            draw.box("Metal5", stub - 0.75, level - 0.4, stub + 0.75, y + 1.0)
            draw.stack_via(stub, level)

    # trunks, from the band or the cell's foot up to their highest track
    for net in [net for pair in MIRROR[1:5] for net in pair]:
        x = trunk_x(net)
        layer, width = trunk_layer(net)
        for channel in range(ROWS - 1):
            if (channel, net) not in levels:
                continue
            y = levels[(channel, net)][0 if x < AXIS else 1]
            cut = "Via4" if layer == "Metal5" else "Via3"
            for offset in (-width / 4, width / 4):
                draw.via(cut, x + offset, y)
        low = bottom if net in ("VGP", "VGN", "OUTP", "OUTN") else track_y(net)
        if net in ("rn", "rp", "ln", "lp", "VGP", "VGN"):
            if layer == "Metal5":
                draw.stack_via(x, track_y(net))
            else:
                draw.via("Via3", x, track_y(net))
            taps[net].append(x)
        draw.box(layer, x - width / 2, low, x + width / 2, max(spans[net]) + 0.5)


# ---------------------------------------------------------------- cell


def draw_int1_sc(layout, drops=None, bottom=0.0):
    """Draw cell int1_sc into layout and return it with its port labels
    {net: (layer, x, y)}. drops gives x of the band tracks where int1 meets
    them from below; bottom is where the trunks of the virtual grounds and the
    outputs end."""
    cell = layout.create_cell("int1_sc")
    draw = Drawer(layout, cell)
    taps = draw_strip(draw)
    for net, xs in (drops or {}).items():
        taps.setdefault(net, []).extend(xs)
    draw_array(draw, taps, bottom)
    labels = {}
    draw_band(draw, taps, labels)
    for net in ("VGP", "VGN", "OUTP", "OUTN"):
        layer, _ = trunk_layer(net)
        labels[net] = (layer, trunk_x(net), bottom + 0.3)
    for net in [net for net in STRIP_PORTS if net in labels] + ["VGP", "VGN", "OUTP", "OUTN"]:
        draw.label(*labels[net][:1], net, *labels[net][1:])
    return cell, labels
