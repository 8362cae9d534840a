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

# ---------------------------------------------------------------- capacitor array
# A unit of 1 pF (cap_cmim, 25.77 um square, perimeter term included).
# Cs1 is 2 units and Ci1 10 units a side, in a 4 x 6 core whose every group is
# point-symmetric about the centre, inside a ring of dummies tied to VSS.
UNIT = 25.77
PLATE = UNIT + 1.2              # Metal5 bottom plate, MIM.c 0.6 each side
PITCH_X = PLATE + 2.0
CHANNEL = 13.3                  # wiring channel between rows of units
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

# Tracks in a channel, from its lower edge: bottom-plate nets on Metal3 and
# top-plate nets on Metal4 above them.
BOTTOM_TRACK = {"OUTP": 1.5, "OUTN": 2.7, "lp": 3.9, "ln": 5.1}
TOP_TRACK = {"VGN": 6.9, "rp": 8.1, "rn": 10.1, "VGP": 11.3}
TOP_STUB_X = 4.0                # from the MIM's left edge
BOTTOM_STUB_X = 21.0

ARRAY_X, ARRAY_Y = 25.0, 50.0   # lower left of the first unit's plate

# Trunks beside the ring: x of the centre, layer, width
LEFT_TRUNKS = {"VGN": (-7.5, "Metal5", 2.0), "VGP": (-13.0, "Metal5", 2.0),
               "OUTP": (-16.0, "Metal4", 1.0), "OUTN": (-18.0, "Metal4", 1.0)}
RIGHT_TRUNKS = {"rp": (2.5, "Metal5", 2.0), "rn": (8.0, "Metal5", 2.0),
                "lp": (11.0, "Metal4", 1.0), "ln": (13.0, "Metal4", 1.0)}

# ---------------------------------------------------------------- switch strip
# One device a slot. NMOS sit below a band of Metal3 tracks and PMOS above it,
# and every terminal reaches its track by a Metal2 riser.
SLOT_X0, SLOT_PITCH = 26.0, 4.2
NMOS_Y, BAND_Y, TRACK_PITCH = 4.0, 6.5, 0.8
TRACKS = [
    "VGN", "VSS", "VCM", "VDD", "VGP", "rp", "VREFP", "rn", "lp", "VREFN", "ln",
    "INP", "INN", "P1", "P1B", "P1D", "P1DB", "P2", "P2B",
    "P2D", "P2DB", "RST", "RSTB", "D", "DB", "nandp", "nandn", "dacp", "dacn", "x1", "x2",
]
STRIP_PORTS = ["VSS", "VDD", "VCM", "VREFP", "VREFN", "INP", "INN", "P1", "P1B", "P1D",
               "P1DB", "P2", "P2B", "P2D", "P2DB", "RST", "RSTB", "D", "DB"]
PMOS_Y = BAND_Y + TRACK_PITCH * len(TRACKS) + 1.2

# kind, w, ng, source and drain nets from the left, gate
N_SWITCH = "2u", 2
P_SWITCH = "4u", 2
SLOTS = [
    # reset and integrating switches
    ("n", *N_SWITCH, ["VCM", "VGN", "VCM"], "RST"),
    ("p", *P_SWITCH, ["VCM", "VGN", "VCM"], "RSTB"),
    ("n", *N_SWITCH, ["VCM", "VGP", "VCM"], "RST"),
    ("p", *P_SWITCH, ["VCM", "VGP", "VCM"], "RSTB"),
    ("n", *N_SWITCH, ["rp", "VGN", "rp"], "P2"),
    ("p", *P_SWITCH, ["rp", "VGN", "rp"], "P2B"),
    ("n", *N_SWITCH, ["rn", "VGP", "rn"], "P2"),
    ("p", *P_SWITCH, ["rn", "VGP", "rn"], "P2B"),
    # DAC gating
    ("n", "0.5u", 1, ["nandp", "x1"], "P2D"),
    ("n", "0.5u", 1, ["x1", "VSS"], "D"),
    ("p", "0.5u", 1, ["nandp", "VDD"], "P2D"),
    ("p", "0.5u", 1, ["VDD", "nandp"], "D"),
    ("n", "0.5u", 1, ["dacp", "VSS"], "nandp"),
    ("p", "1u", 1, ["dacp", "VDD"], "nandp"),
    ("n", "0.5u", 1, ["nandn", "x2"], "P2D"),
    ("n", "0.5u", 1, ["x2", "VSS"], "DB"),
    ("p", "0.5u", 1, ["nandn", "VDD"], "P2D"),
    ("p", "0.5u", 1, ["VDD", "nandn"], "DB"),
    ("n", "0.5u", 1, ["dacn", "VSS"], "nandn"),
    ("p", "1u", 1, ["dacn", "VDD"], "nandn"),
    # DAC switches
    ("p", *P_SWITCH, ["VREFP", "lp", "VREFP"], "nandp"),
    ("n", *N_SWITCH, ["VREFN", "lp", "VREFN"], "dacn"),
    ("p", *P_SWITCH, ["VREFP", "ln", "VREFP"], "nandn"),
    ("n", *N_SWITCH, ["VREFN", "ln", "VREFN"], "dacp"),
    # top-plate and input sampling switches
    ("n", *N_SWITCH, ["VCM", "rp", "VCM"], "P1"),
    ("p", *P_SWITCH, ["VCM", "rp", "VCM"], "P1B"),
    ("n", *N_SWITCH, ["VCM", "rn", "VCM"], "P1"),
    ("p", *P_SWITCH, ["VCM", "rn", "VCM"], "P1B"),
    ("n", *N_SWITCH, ["INP", "lp", "INP"], "P1D"),
    ("p", *P_SWITCH, ["INP", "lp", "INP"], "P1DB"),
    ("n", *N_SWITCH, ["INN", "ln", "INN"], "P1D"),
    ("p", *P_SWITCH, ["INN", "ln", "INN"], "P1DB"),
]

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
                        "Via3": ("Metal3", "Metal4")}[cut]
        self.square(cut, x, y, 0.19)
        self.square(lower, x, y, 0.29)
        self.square(upper, x, y, 0.29)

    def stack(self, bottom, top, x, y):
        self.place("via_stack", {"b_layer": bottom, "t_layer": top, "vn_columns": 2, "vn_rows": 2,
                                 "vt1_columns": 2, "vt1_rows": 2}, x, y)

    def label(self, layer, text, x, y, size=0.2):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL)).insert(db.DText(text, x, y))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(
            db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def track_y(net):
    return BAND_Y + TRACK_PITCH * TRACKS.index(net)


# ---------------------------------------------------------------- switches


def draw_device(draw, kind, width, fingers, nets, gate, x, taps):
    """One MOS in its slot, with risers from every terminal to the band."""
    name = "nmos" if kind == "n" else "pmos"
    draw.place(name, {"w": width, "l": "0.13u", "ng": fingers}, x, NMOS_Y if kind == "n" else PMOS_Y)
    height = float(width[:-1]) / fingers
    last_poly = 0.47 + 0.51 * (fingers - 1)

    # n devices face the band with their top edge, p devices with their bottom edge
    if kind == "n":
        edge, outward = NMOS_Y + height, 1
    else:
        edge, outward = PMOS_Y, -1

    # source and drain risers
    for index, net in enumerate(nets):
        strip = x + 0.15 + 0.51 * index
        pad = edge - outward * 0.145
        draw.via("Via1", strip, pad)
        draw.box("Metal2", strip - 0.145, pad, strip + 0.145, track_y(net))
        draw.via("Via2", strip, track_y(net))
        taps.setdefault(net, []).append(strip)

    # gate strap, contact and riser
    bar = edge + outward * 0.1, edge + outward * 0.4
    draw.box("GatPoly", x - 0.68, bar[0], x + last_poly, bar[1])
    contact = x - 0.5, edge + outward * 0.25
    draw.square("GatPoly", *contact, 0.36)
    draw.square("Cont", *contact, 0.16)
    draw.square("Metal1", *contact, 0.36)
    draw.via("Via1", *contact)
    draw.box("Metal2", contact[0] - 0.145, contact[1], contact[0] + 0.145, track_y(gate))
    draw.via("Via2", contact[0], track_y(gate))
    taps.setdefault(gate, []).append(contact[0])


def draw_strip(draw):
    """Switches, DAC gating, body ties and the track band. Returns {net: [x of every tap]}."""
    taps = {}
    for index, (kind, width, fingers, nets, gate) in enumerate(SLOTS):
        draw_device(draw, kind, width, fingers, nets, gate, SLOT_X0 + SLOT_PITCH * index, taps)
    end = SLOT_X0 + SLOT_PITCH * len(SLOTS)

    # body ties along both rows
    ties = 20.0, end
    draw.place("ptap1", {"w": "1u", "l": f"{ties[1] - ties[0]:.2f}u"}, ties[1], 1.0, 90)
    ntap_y = PMOS_Y + 2.0 + 1.5
    draw.place("ntap1", {"w": "1u", "l": f"{ties[1] - ties[0]:.2f}u"}, ties[1], ntap_y, 90)
    draw.box("NWell", ties[0] - 0.6, PMOS_Y - 1.0, ties[1] + 0.6, ntap_y + 1.24)

    # rails to their tracks
    for net, x, rail in (("VSS", 23.0, 1.5), ("VDD", 24.0, ntap_y + 0.5)):
        draw.via("Via1", x, rail)
        draw.box("Metal2", x - 0.145, rail, x + 0.145, track_y(net))
        draw.via("Via2", x, track_y(net))
        taps[net].append(x)
    return taps


def draw_tracks(draw, taps):
    # P2DB only passes through to the amplifier, so its track is a stub
    for net in STRIP_PORTS:
        taps.setdefault(net, [2.0])
    for net, xs in taps.items():
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if net in STRIP_PORTS:
            low = 0.0
            draw.label("Metal3", net, 0.2, track_y(net))
        draw.box("Metal3", low, track_y(net) - 0.145, high, track_y(net) + 0.145)


# ---------------------------------------------------------------- capacitor array


def plate(column, row):
    """Lower left of a unit's Metal5 plate."""
    return ARRAY_X + PITCH_X * column, ARRAY_Y + PITCH_Y * row


def draw_array(draw, taps, port_y):
    # A port stub level with a row of units crosses no channel track.
    for net, y in port_y.items():
        row, offset = divmod(y - ARRAY_Y, PITCH_Y)
        if not (0 <= row < ROWS and 1.0 < offset < PLATE - 1.0):
            raise ValueError(f"port {net} at y = {y:.2f} um is not beside a row of units")

    unit = {"w": f"{UNIT}u", "l": f"{UNIT}u"}
    left = ARRAY_X - 5.0
    right = ARRAY_X + PITCH_X * COLUMNS - 2.0 + 5.0
    bottom = ARRAY_Y - 5.0
    top = ARRAY_Y + PITCH_Y * ROWS - CHANNEL + 5.0

    # units
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = plate(column, row)
            draw.place("cmim", unit, x + 0.6, y + 0.6)

    # dummy ring on Metal5 and TopMetal1, joined at the corners
    for layer in ("Metal5", "TopMetal1"):
        draw.box(layer, left, bottom, right, bottom + 3.0)
        draw.box(layer, left, top - 3.0, right, top)
        draw.box(layer, left, bottom, left + 3.0, top)
        draw.box(layer, right - 3.0, bottom, right, top)
    for x in (left + 1.5, right - 1.5):
        for y in (bottom + 1.5, top - 1.5):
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
                draw.box("Metal5", middle_x - 2.0, bottom + 1.0, middle_x + 2.0, y + 1.0)
                draw.box("TopMetal1", middle_x - 2.0, bottom + 1.0, middle_x + 2.0, y + 2.0)
            else:
                draw.box("Metal5", middle_x - 2.0, y + PLATE - 1.0, middle_x + 2.0, top - 1.0)
                draw.box("TopMetal1", middle_x - 2.0, y + PLATE - 2.0, middle_x + 2.0, top - 1.0)

    # ring to the VSS track
    drop = left + 1.5
    draw.stack("Metal4", "Metal5", drop, bottom + 1.5)
    draw.box("Metal4", drop - 0.4, bottom + 1.5, drop + 0.4, track_y("VSS"))
    draw.via("Via3", drop, track_y("VSS"))
    taps["VSS"].append(drop)

    # stubs from the core units into the channels
    reach = {}                      # (channel, net) -> x of its stubs
    for row, pattern in enumerate(CORE, start=1):
        for column, group in enumerate(pattern, start=1):
            x, y = plate(column, row)
            top_net, bottom_net = GROUPS[group]

            # top plate up into the channel above, onto its Metal4 track
            stub = x + 0.6 + TOP_STUB_X
            level = y + PLATE + TOP_TRACK[top_net]
            draw.box("TopMetal1", stub - 1.0, y + PLATE - 2.0, stub + 1.0, level + 0.82)
            draw.stack("Metal4", "TopMetal1", stub, level)
            reach.setdefault((row, top_net), []).append(stub)

            # bottom plate down into the channel below, onto its Metal3 track
            stub = x + 0.6 + BOTTOM_STUB_X
            level = y - CHANNEL + BOTTOM_TRACK[bottom_net]
            draw.box("Metal5", stub - 0.75, level - 0.4, stub + 0.75, y + 1.0)
            draw.stack("Metal3", "Metal5", stub, level)
            reach.setdefault((row - 1, bottom_net), []).append(stub)

    # channel tracks out to the trunks
    trunks = {}
    for net, (offset, layer, width) in LEFT_TRUNKS.items():
        trunks[net] = (left + offset, layer, width)
    for net, (offset, layer, width) in RIGHT_TRUNKS.items():
        trunks[net] = (right + offset, layer, width)
    span = {}
    for (channel, net), xs in reach.items():
        trunk_x, trunk_layer, _ = trunks[net]
        channel_y = plate(0, channel)[1] + PLATE
        if net in TOP_TRACK:
            level, layer = channel_y + TOP_TRACK[net], "Metal4"
        else:
            level, layer = channel_y + BOTTOM_TRACK[net], "Metal3"
        draw.box(layer, min(xs + [trunk_x]) - 0.35, level - 0.25, max(xs + [trunk_x]) + 0.35, level + 0.25)
        if trunk_layer == "Metal5":
            draw.stack("Metal4", "Metal5", trunk_x, level)
        else:
            draw.via("Via3", trunk_x - 0.25, level)
            draw.via("Via3", trunk_x + 0.25, level)
        low, high = span.get(net, (level, level))
        span[net] = min(low, level), max(high, level)

    # trunks, down to the band where the switches need them
    for net, (x, layer, width) in trunks.items():
        low, high = span[net]
        if net in TRACKS:
            low = track_y(net)
            if layer == "Metal5":
                draw.stack("Metal3", "Metal5", x, low)
            else:
                draw.via("Via3", x, low)
            taps[net].append(x)
        if net in ("OUTP", "OUTN", "VGP", "VGN"):
            low = min(low, port_y[net])
        draw.box(layer, x - width / 2, low - 0.5, x + width / 2, high + 0.5)

    # ports toward the amplifier, on Metal3 under the trunks to the left edge
    for net in ("VGN", "VGP", "OUTP", "OUTN"):
        x, layer, _ = trunks[net]
        draw.box("Metal3", 0.0, port_y[net] - 0.15, x, port_y[net] + 0.15)
        if layer == "Metal5":
            draw.stack("Metal3", "Metal5", x, port_y[net])
        else:
            draw.via("Via3", x, port_y[net])
        draw.label("Metal3", net, 0.2, port_y[net])


# ---------------------------------------------------------------- cell


def draw_int1_sc(layout, port_y):
    """Draw cell int1_sc into layout and return it. port_y places the ports
    toward the amplifier (VGN, VGP, OUTP, OUTN) on the left edge."""
    cell = layout.create_cell("int1_sc")
    draw = Drawer(layout, cell)
    taps = draw_strip(draw)
    draw_array(draw, taps, port_y)
    draw_tracks(draw, taps)
    return cell
