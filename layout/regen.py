"""Draws regen with the SG13_dev PCells: $PYTHON_EXE layout/regen.py OUT.gds [PICTURE.png]"""
import os
import sys
from itertools import combinations

import klayout.db as db

import output

kit = os.path.join(os.environ["KLAYOUT_PATH"], "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

# device sizes, one line per instance of ip/regen.spice (um; nx for HBTs, ng for MOS, m for the varactor units)
SIZES = {
    "xrref": {"w": 2.0, "l": 8.3}, "xmr": {"w": 10, "ng": 2}, "xcref": {"w": 20, "l": 20},
    "xrd": {"w": 8.0, "l": 1.36}, "xqd": {"nx": 8}, "xmd": {"w": 10, "ng": 2}, "xcct": {"w": 25, "l": 25},
    "xclp": {"w": 18, "l": 18}, "xcln": {"w": 18, "l": 18},
    "xrbp": {"w": 0.5, "l": 3.8}, "xrbn": {"w": 0.5, "l": 3.8},
    "xq3": {"nx": 4}, "xq4": {"nx": 4}, "xq5": {"nx": 4}, "xq6": {"nx": 4},
    "xq1": {"nx": 4}, "xq2": {"nx": 4}, "xrdeg": {"w": 6.0, "l": 0.65},
    "xmt1": {"w": 40, "ng": 8}, "xmt2": {"w": 40, "ng": 8},
    "xrlp": {"w": 4.0, "l": 3.58}, "xrln": {"w": 4.0, "l": 3.58},
    "xqt1": {"nx": 4}, "xqt2": {"nx": 4}, "xmte": {"w": 100, "ng": 20},
    "xrcp": {"w": 4.0, "l": 1.42}, "xrcn": {"w": 4.0, "l": 1.42},
    "xrfp": {"w": 2.0, "l": 3.19}, "xrfn": {"w": 2.0, "l": 3.19},
    "xqf1": {"nx": 4}, "xqf2": {"nx": 4}, "xrcfp": {"w": 5.0, "l": 1.0}, "xrcfn": {"w": 5.0, "l": 1.0},
    "xrsp": {"w": 4.0, "l": 1.63}, "xrsn": {"w": 4.0, "l": 1.63},
    "xcsp": {"w": 11.3, "l": 11.3}, "xcsn": {"w": 11.3, "l": 11.3},
    "xmf1": {"w": 60, "ng": 12}, "xmf2": {"w": 60, "ng": 12},
    "xqg1": {"nx": 4}, "xqg2": {"nx": 4}, "xre": {"w": 6.0, "l": 0.65},
    "xmg1": {"w": 100, "ng": 20}, "xmg2": {"w": 100, "ng": 20},
    "xvar0p": {"w": 1.0, "l": 0.45, "m": 11}, "xvar0n": {"w": 1.0, "l": 0.45, "m": 11},
    "xvar1p": {"w": 1.0, "l": 0.45, "m": 22}, "xvar1n": {"w": 1.0, "l": 0.45, "m": 22},
    "xvar2p": {"w": 1.0, "l": 0.45, "m": 44}, "xvar2n": {"w": 1.0, "l": 0.45, "m": 44},
    "xvar3ap": {"w": 1.0, "l": 0.45, "m": 44}, "xvar3an": {"w": 1.0, "l": 0.45, "m": 44},
    "xvar3bp": {"w": 1.0, "l": 0.45, "m": 44}, "xvar3bn": {"w": 1.0, "l": 0.45, "m": 44},
    "xrob": {"w": 1.0, "l": 2.2}, "xmob": {"w": 10, "ng": 2}, "xcob": {"w": 15, "l": 15},
    "xcap": {"w": 10, "l": 10}, "xcan": {"w": 10, "l": 10},
    "xrap": {"w": 0.5, "l": 3.8}, "xran": {"w": 0.5, "l": 3.8},
    "xqa1": {"nx": 2}, "xqa2": {"nx": 2}, "xmat": {"w": 80, "ng": 16},
    "xrap2": {"w": 4.0, "l": 1.45}, "xran2": {"w": 4.0, "l": 1.45},
    "xqe1": {"nx": 2}, "xqe2": {"nx": 2}, "xme1": {"w": 60, "ng": 12}, "xme2": {"w": 60, "ng": 12},
}

# channels from the bottom up: Metal3 tracks, bottom track first
# A pair in parentheses shares one track, its first net left of x = 0 and its second right of it, so that both
# halves see the same neighbours.
CHANNELS = {
    "rails": ["ngain", "nbias", "vss"],
    "lower": ["obias", "qref", "tank_ct", "at", "out_n", "out_p", "te", ("e1", "e2"), ("ge1", "ge2"),
              ("fs_p", "fs_n"), "vss", "tune3", "tune2", "tune1", "tune0", "tank_n", "tank_p"],
    "middle": ["tank_n", "tank_p", ("ea", "eb"), ("ap", "an"), "qref", "qbn", "qbp", ("ao_p", "ao_n"),
               ("tp", "tn"), ("op", "on")],
    "upper": ["vss", ("fb_p", "fb_n"), "vcc", "vfol", "cd", "ao_n", "ao_p", "qref", ("tp", "tn"), "obias", "on", "op"],
    "top": ["lo_n", "lo_p", "vss", "vcc"],
}
PITCH = {"rails": 1.3, "top": 1.3}

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("regen")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "thickgateox": (44, 0), "m3pin": (30, 2), "m3label": (30, 25),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}

# wires on Metal2 and Metal4 with their nets, for the crossing check at the end
wires = {"m2": [], "m4": []}


def box(name, x1, y1, x2, y2, net=None):
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer[name]).insert(shape)
    if net and name in wires:
        wires[name].append((shape, net))


def cut(name, x, y, size, net=None):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def via1(x, y, net):
    cut("via1", x, y, 0.19)
    box("m1", x - 0.155, y - 0.115, x + 0.155, y + 0.115)
    box("m2", x - 0.155, y - 0.115, x + 0.155, y + 0.115, net)


def via2(x, y, net):
    cut("via2", x, y, 0.19)
    cut("m2", x, y, 0.4, net)
    cut("m3", x, y, 0.4)


def via3(x, y, net):
    cut("via3", x, y, 0.19)
    cut("m3", x, y, 0.4)
    cut("m4", x, y, 0.4, net)


def vertical(name, x, y1, y2, net, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2, net)


def place(pcell, params, x, y, mirror=False, angle=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, angle, mirror, x, y)))


# rows and channels, bottom up
RAILS_Y = 0.0
SINK_Y = 9.0
LOWER_Y = SINK_Y + 1.6
BANK_ROWS, BANK_COLUMNS = 8, 11
UNIT = SIZES["xvar0p"]
BANK_ROW_PITCH, BANK_COLUMN_PITCH = UNIT["w"] + 1.4, UNIT["l"] + 0.95
VARACTOR_HALF = BANK_ROWS * BANK_ROW_PITCH / 2
ROW2_Y = LOWER_Y + 0.9 * (len(CHANNELS["lower"]) - 1) + 1.0 + VARACTOR_HALF
MIDDLE_Y = ROW2_Y + VARACTOR_HALF + 1.0
ROW1_Y = MIDDLE_Y + 0.9 * (len(CHANNELS["middle"]) - 1) + 3.6
UPPER_Y = ROW1_Y + 4.2
RESISTOR_Y = UPPER_Y + 0.9 * (len(CHANNELS["upper"]) - 1) + 1.2
TOP_Y = RESISTOR_Y + max(SIZES[name]["l"] for name in ("xrref", "xrob", "xrlp", "xrcp", "xrap2", "xrd")) + 1.6
CAP_Y = TOP_Y + 1.3 * (len(CHANNELS["top"]) - 1) + 6.5
BASES = {"rails": RAILS_Y, "lower": LOWER_Y, "middle": MIDDLE_Y, "upper": UPPER_Y, "top": TOP_Y}
SLOTS = {(channel, net): index for channel, entries in CHANNELS.items() for index, entry in enumerate(entries)
         for net in (entry if isinstance(entry, tuple) else (entry,))}
drops = {key: [] for key in SLOTS}
via_drops = {(channel, net, metal): [] for channel, net in SLOTS for metal in ("m2", "m4")}


def track(channel, net):
    return BASES[channel] + PITCH.get(channel, 0.9) * SLOTS[(channel, net)]


def drop(channel, net, x, y, metal="m2", width=0.3):
    """A vertical from (x, y) to the net's track, with the via onto Metal3."""
    y_track = track(channel, net)
    drops[(channel, net)].append(x)
    vertical(metal, x, y, y_track, net, width)
    # A via closer than a via pitch to one of the same net and metal would break V2.a or V3.a: join that one.
    near = [other for other in via_drops[(channel, net, metal)] if abs(other - x) < 0.6]
    if near:
        box(metal, x, y_track - 0.2, near[0], y_track + 0.2, net)
        return
    via_drops[(channel, net, metal)].append(x)
    (via2 if metal == "m2" else via3)(x, y_track, net)


def link(net, x, channels):
    """Metal4 column joining one net's tracks in several channels."""
    ys = [track(channel, net) for channel in channels]
    vertical("m4", x, min(ys), max(ys), net)
    for channel in channels:
        drop(channel, net, x, track(channel, net), "m4")


# HBTs, npn13G2 unmirrored: collector up, base down, emitter on Metal4 to either channel
def hbt(name, x, y0, collector, base, emitter, up, down, emitter_to, collector_metal="m2"):
    nx = SIZES[name]["nx"]
    half = 0.925 * (nx - 1)
    place("npn13G2", {"Nx": nx}, x - half, y0)
    # The PCell's emitter bar is drawn once more, with its net, for the crossing check.
    box("m2", x - half - 0.925, y0 - 0.785, x + half + 0.925, y0 + 0.77, emitter)
    cx, bx = x - half - 0.45, x + 0.575
    via1(cx, y0 + 1.24, collector)
    if collector_metal == "m4":
        via2(cx, y0 + 1.24, collector)
        via3(cx, y0 + 1.24, collector)
    drop(up, collector, cx, y0 + 1.24, collector_metal)
    via1(bx, y0 - 1.14, base)
    drop(down, base, bx, y0 - 1.14)
    via2(x, y0, emitter)
    via3(x, y0, emitter)
    drop(emitter_to, emitter, x, y0, "m4")


def hbt_width(name):
    return 1.85 * (SIZES[name]["nx"] - 1) + 6.7


def emitter_edge(name, x):
    """Inner end of the emitter bar of an HBT centred at x, on the side facing x = 0."""
    reach = 0.925 * SIZES[name]["nx"]
    return x - reach if x > 0 else x + reach


# rppd with b=0, upright; its lower end drops to the channel below, its upper end to the channel above
def resistor(name, x_left, y_bottom, upper_net, lower_net, up, down, lower_metal="m2"):
    w, l = SIZES[name]["w"], SIZES[name]["l"]
    place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x_left, y_bottom)
    x = x_left + w / 2
    via1(x, y_bottom - 0.28, lower_net)
    if lower_metal == "m4":
        via2(x, y_bottom - 0.28, lower_net)
        via3(x, y_bottom - 0.28, lower_net)
    drop(down, lower_net, x, y_bottom - 0.28, lower_metal)
    via1(x, y_bottom + l + 0.28, upper_net)
    drop(up, upper_net, x, y_bottom + l + 0.28)


# rppd on its side, centred on x = 0 between the emitters of a pair, each end joined on Metal2 to one emitter bar
def bridge(name, y0, left_net, right_net, left_reach, right_reach):
    w, l = SIZES[name]["w"], SIZES[name]["l"]
    place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, l / 2, y0 - w / 2, angle=90)
    spread = max(w / 2 - 0.5, 0.0)
    for x, reach, net in ((-l / 2 - 0.28, left_reach, left_net), (l / 2 + 0.28, right_reach, right_net)):
        for dy in sorted({-spread, 0.0, spread}):
            via1(x, y0 + dy, net)
        box("m2", x - 0.15, y0 - spread - 0.115, x + 0.15, y0 + spread + 0.115, net)
        box("m2", x, y0 - 0.15, reach, y0 + 0.15, net)


def bridge_width(name):
    return SIZES[name]["l"] + 0.86 + 1.5


# sinks, nmosHV with l=0.5u, mirrored downwards: drains up to the lower channel, sources and gates to the rails
def sink(name, centre, drain, gate, toward):
    fingers = SIZES[name]["ng"]
    finger = SIZES[name]["w"] / fingers
    width = 0.88 * fingers + 0.3
    x0 = centre - width / 2

    def y(local):
        return SINK_Y - local

    place("nmosHV", {"w": f"{SIZES[name]['w']}u", "l": "0.5u", "ng": fingers}, x0, SINK_Y, mirror=True)
    strips = [x0 + 0.15 + 0.88 * k for k in range(fingers + 1)]
    for k, x in enumerate(strips):
        via1(x, y(0.65) if k % 2 else y(finger - 0.65), drain if k % 2 else "vss")
    box("m2", strips[1] - 0.2, y(0.35), strips[-2] + 0.2, y(0.95), drain)
    box("m2", strips[0] - 0.2, y(finger - 0.95), strips[-1] + 0.2, y(finger - 0.35), "vss")

    # gate strap
    # The PCell leaves each finger's poly on its own, so the fingers are joined here.
    for k in range(fingers):
        gate_x = x0 + 0.59 + 0.88 * k
        box("poly", gate_x - 0.25, y(finger + 0.1), gate_x + 0.25, y(finger + 0.6))
        cut("cont", gate_x, y(finger + 0.8), 0.16)
    box("poly", x0 + 0.34, y(finger + 0.6), x0 + 0.84 + 0.88 * (fingers - 1), y(finger + 1.0))
    box("m1", x0 + 0.34, y(finger + 0.65), x0 + 0.84 + 0.88 * (fingers - 1), y(finger + 0.95))

    # The drain comes up from the finger nearest the device it feeds, to keep its track short.
    drop("lower", drain, min(strips[1:-1:2], key=lambda x: abs(x - toward)), y(0.65))
    source_x = strips[0] if fingers < 4 else centre - 1.76
    gate_x = x0 + 1.5 if fingers < 4 else centre + 1.76
    drop("rails", "vss", source_x, y(finger - 0.65), width=0.6)
    via1(gate_x, y(finger + 0.8), gate)
    drop("rails", gate, gate_x, y(finger + 0.8))

    # substrate ties either side
    for side in (-1, 1):
        tie_x = centre + side * (width / 2 + 2.0)
        place("ptap1", {"w": "1u", "l": "1u"}, tie_x - 0.5, y(2.5) - 0.5)
        via1(tie_x, y(2.5), "vss")
        drop("rails", "vss", tie_x, y(2.5))


def sink_half(name):
    return (0.88 * SIZES[name]["ng"] + 0.3) / 2 + 2.75


def tie(x, y0, channel):
    place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, y0 - 0.5)
    via1(x, y0, "vss")
    drop(channel, "vss", x, y0)


# MIM capacitors, cmim: the bottom plate (Metal5) and the top plate (TopMetal1, through TopVia1 to a Metal5
# island) each come down on Metal4 from a tab below the plate
def capacitor(name, x_left, top_net, bottom_net, top_to, bottom_to, top_dx, bottom_dx):
    w, l = SIZES[name]["w"], SIZES[name]["l"]
    place("cmim", {"w": f"{w}u", "l": f"{l}u"}, x_left, CAP_Y)
    bottom_x = x_left + bottom_dx
    box("m5", bottom_x - 0.5, CAP_Y - 2.0, bottom_x + 0.5, CAP_Y - 0.6)
    cut("via4", bottom_x, CAP_Y - 1.5, 0.19)
    cut("m4", bottom_x, CAP_Y - 1.5, 0.4, bottom_net)
    drop(bottom_to, bottom_net, bottom_x, CAP_Y - 1.5, "m4")
    top_x = x_left + top_dx
    box("topmetal1", top_x - 1.0, CAP_Y - 5.0, top_x + 1.0, CAP_Y + 1.0)
    cut("topvia1", top_x, CAP_Y - 4.0, 0.42)
    cut("m5", top_x, CAP_Y - 4.0, 1.2)
    cut("via4", top_x, CAP_Y - 4.0, 0.19)
    cut("m4", top_x, CAP_Y - 4.0, 0.4, top_net)
    drop(top_to, top_net, top_x, CAP_Y - 4.0, "m4")


# row 1: output followers, output amplifier, loop followers, level shift, TIA and the quad, mirrored about x = 0
GAP = 0.45
x = 0.0
right_row1 = []
for name in ("xq5", "xq6", "xqt2", "xrfn", "xrsn", "xqf2", "xrbn", "xran", "xqa2", "xqe2"):
    size = SIZES[name]["w"] + 1.5 if name.startswith("xr") else hbt_width(name)
    right_row1.append((name, x + GAP + size / 2))
    x += GAP + size
ROW1_EDGE = x + GAP

PARTNER = {"xq5": "xq4", "xq6": "xq3", "xqt2": "xqt1", "xrfn": "xrfp", "xqf2": "xqf1", "xrsn": "xrsp", "xrbn": "xrbp",
           "xran": "xrap", "xqa2": "xqa1", "xqe2": "xqe1"}
HBT_NETS = {
    "xq3": ("op", "qbp", "ea"), "xq4": ("on", "qbn", "ea"), "xq5": ("on", "qbp", "eb"), "xq6": ("op", "qbn", "eb"),
    "xqt1": ("tp", "op", "te"), "xqt2": ("tn", "on", "te"),
    "xqf1": ("vfol", "tp", "fb_p"), "xqf2": ("vfol", "tn", "fb_n"),
    "xqa1": ("ao_n", "ap", "at"), "xqa2": ("ao_p", "an", "at"), "xqe1": ("vcc", "ao_p", "out_p"),
    "xqe2": ("vcc", "ao_n", "out_n"), "xq1": ("ea", "tank_p", "e1"), "xq2": ("eb", "tank_n", "e2"),
    "xqg1": ("tank_n", "fs_p", "ge1"), "xqg2": ("tank_p", "fs_n", "ge2"), "xqd": ("cd", "qref", "tank_ct"),
}
# emitters that feed a sink go straight down to the lower channel, the loop followers' up to the level shift
EMITTER_TO = {"te": "lower", "at": "lower", "out_p": "lower", "out_n": "lower", "tank_ct": "lower",
              "fb_p": "upper", "fb_n": "upper"}
ROW1_RESISTORS = {"xrfp": ("tp", "op"), "xrfn": ("tn", "on"), "xrsp": ("fb_p", "fs_p"), "xrsn": ("fb_n", "fs_n"),
                  "xrbp": ("qref", "qbp"), "xrbn": ("qref", "qbn"), "xrap": ("obias", "ap"), "xran": ("obias", "an")}
# the level shift's lower end goes straight down on Metal4 to the loop pair's bases and sinks
ROW1_DOWN = {"xrsp": ("lower", "m4"), "xrsn": ("lower", "m4")}

centres = {}
for name, centre in right_row1:
    centres[name] = centre
    centres[PARTNER[name]] = -centre
for name, centre in centres.items():
    if name in ROW1_RESISTORS:
        w, l = SIZES[name]["w"], SIZES[name]["l"]
        down, metal = ROW1_DOWN.get(name, ("middle", "m2"))
        resistor(name, centre - w / 2, ROW1_Y - l / 2, *ROW1_RESISTORS[name], "upper", down, metal)
    else:
        collector, base, emitter = HBT_NETS[name]
        hbt(name, centre, ROW1_Y, collector, base, emitter, "upper", "middle", EMITTER_TO.get(emitter, "middle"))

# the centre-tap follower sits alone past the right end of row 1
QD_X = ROW1_EDGE + hbt_width("xqd") / 2
hbt("xqd", QD_X, ROW1_Y, *HBT_NETS["xqd"], "upper", "middle", "lower")
for x in (-ROW1_EDGE - 1.0, QD_X + hbt_width("xqd") / 2 + 1.0):
    tie(x, ROW1_Y, "upper")

# row 2: the loop pair low in the row and the RF pair above it, each with its degeneration resistor between the
# emitters, the varactor bank outside
# The RF pair sits wider than the loop pair, so that its base and emitter drops pass the loop pair on the outside.
# The loop pair's collectors come down on Metal4 over their own HBTs to the tank tracks of the lower channel.
LOOP_Y, RF_Y = ROW2_Y - 4.0, ROW2_Y + 4.0
LOOP_X = bridge_width("xre") / 2 + GAP + hbt_width("xqg2") / 2
RF_X = max(bridge_width("xrdeg") / 2 + GAP + hbt_width("xq2") / 2, LOOP_X + 4.7)
for name, sign in (("xqg1", -1), ("xqg2", 1)):
    hbt(name, sign * LOOP_X, LOOP_Y, *HBT_NETS[name], "lower", "lower", "lower", collector_metal="m4")
bridge("xre", LOOP_Y, "ge1", "ge2", emitter_edge("xqg1", -LOOP_X), emitter_edge("xqg2", LOOP_X))
for name, sign in (("xq1", -1), ("xq2", 1)):
    hbt(name, sign * RF_X, RF_Y, *HBT_NETS[name], "middle", "lower", "lower")
bridge("xrdeg", RF_Y, "e1", "e2", emitter_edge("xq1", -RF_X), emitter_edge("xq2", RF_X))
ROW2_EDGE = RF_X + hbt_width("xq2") / 2 + GAP
for x in (-ROW2_EDGE - 0.5, ROW2_EDGE + 0.5):
    tie(x, ROW2_Y, "lower")



# resistor row: loads and the bias dividers, lower ends into the upper channel
# Their drops are on Metal4, so that they pass over the collector drops of row 1 in the same channel.
RESISTOR_ROW = [("xrln", "vcc", "on"), ("xrob", "vcc", "obias"), ("xran2", "vcc", "ao_n"), ("xrcn", "vcc", "tn"),
                ("xrcfn", "vcc", "vfol")]
x = 2.2
for name, upper_net, lower_net in RESISTOR_ROW:
    w = SIZES[name]["w"]
    resistor(name, x, RESISTOR_Y, upper_net, lower_net, "top", "upper", "m4")
    partner = {"xrln": ("xrlp", "op"), "xrcn": ("xrcp", "tp"), "xran2": ("xrap2", "ao_p"), "xrob": ("xrref", "qref"),
               "xrcfn": ("xrcfp", "vfol")}
    other, other_net = partner[name]
    resistor(other, -x - SIZES[other]["w"], RESISTOR_Y, upper_net, other_net, "top", "upper", "m4")
    x += max(w, SIZES[other]["w"]) + 1.5
resistor("xrd", x + 3.0, RESISTOR_Y, "vcc", "cd", "top", "upper", "m4")

# sink row from the centre out, left and right, the split tails under their pairs
# Each step starts both sides at the same distance from x = 0, so the pairs stay mirror images.
SINKS = [(("xmt1", "e1", "nbias"), ("xmt2", "e2", "nbias")),
         (("xmg1", "ge1", "ngain"), ("xmg2", "ge2", "ngain")),
         (("xmf1", "fs_p", "nbias"), ("xmf2", "fs_n", "nbias")),
         (("xmat", "at", "nbias"), ("xmte", "te", "ngain")),
         (("xme1", "out_p", "nbias"), ("xme2", "out_n", "nbias")),
         (("xmr", "qref", "nbias"), ("xmd", "tank_ct", "nbias")),
         ((None, None, None), ("xmob", "obias", "nbias"))]
SINK_TOWARD = {"e1": -RF_X, "e2": RF_X, "ge1": -LOOP_X, "ge2": LOOP_X}
reach = 0.0
ends = {-1: 0.0, 1: 0.0}
for step in SINKS:
    for (name, drain, gate), sign in zip(step, (-1, 1)):
        if name:
            sink(name, sign * (reach + sink_half(name)), drain, gate, SINK_TOWARD.get(drain, 0.0))
            ends[sign] = reach + 2 * sink_half(name)
    reach = max(ends.values())
SINK_LEFT, SINK_RIGHT = -ends[-1], ends[1]

# capacitors over the top channel, LO couplers outermost
CAPACITORS = [("xclp", "lo_p", "qbp", "top", "middle"), ("xcap", "fb_p", "ap", "upper", "middle"),
              ("xcsp", "fb_p", "fs_p", "upper", "lower"), ("xcref", "vcc", "qref", "top", "upper"),
              ("xcct", "tank_ct", "vss", "lower", "top"), ("xcob", "vcc", "obias", "top", "upper"),
              ("xcsn", "fb_n", "fs_n", "upper", "lower"), ("xcan", "fb_n", "an", "upper", "middle"),
              ("xcln", "lo_n", "qbn", "top", "middle")]
# drops of the top and bottom plates, from each capacitor's left edge, clear of the emitter drops and links below
CAP_OFFSETS = {"xclp": (15.4, 3.0), "xcap": (7.9, 1.4), "xcsp": (6.5, 1.5), "xcref": (16.3, 3.1),
               "xcct": (20.5, 1.5), "xcob": (11.3, 3.0), "xcsn": (4.8, 6.5), "xcan": (2.1, 8.6), "xcln": (2.6, 15.0)}
widths = sum(SIZES[name]["w"] for name, *_ in CAPACITORS) + 3.0 * (len(CAPACITORS) - 1)
x = -widths / 2
# The bypass caps' lower plates come down in line with the level shift's own drop, where the plate is over it.
# Offsets past a plate that has shrunk are pulled back under it.
BYPASSED = {"xcsp": "xrsp", "xcsn": "xrsn"}
for name, top_net, bottom_net, top_to, bottom_to in CAPACITORS:
    top_dx, bottom_dx = (min(dx, SIZES[name]["w"] - 1.0) for dx in CAP_OFFSETS[name])
    if name in BYPASSED:
        bottom_dx = min(max(centres[BYPASSED[name]] - x, 1.0), SIZES[name]["w"] - 1.0)
    capacitor(name, x, top_net, bottom_net, top_to, bottom_to, top_dx, bottom_dx)
    x += SIZES[name]["w"] + 3.0

# links between channels
# Each sits in a gap of the rows it crosses, next to the devices that need it.
LINKS = [
    ("op", -1.0, ("upper", "middle")), ("on", 1.0, ("upper", "middle")),
    ("tp", -centres["xrfn"] - 1.1, ("upper", "middle")), ("tn", centres["xrfn"] + 1.1, ("upper", "middle")),
    ("qref", centres["xrbn"] + 1.0, ("upper", "middle", "lower")),
    ("ao_p", -centres["xqe2"] + 4.7, ("upper", "middle")), ("ao_n", centres["xqe2"] - 4.7, ("upper", "middle")),
    ("obias", centres["xran"] + 1.0, ("upper", "lower")),
    ("tank_p", -6.0, ("middle", "lower")), ("tank_n", 6.0, ("middle", "lower")),
]
for net, x, channels in LINKS:
    link(net, x, channels)


# varactor bank
# Single-finger nmosHV units in a grid on each side of row 2, tank_p on the left and tank_n on the right as mirror
# images. Every row carries one tune line: its units' sources and drains join on a Metal1 comb below the row, their
# gates on a Metal1 bar above it, and Metal2 columns take both down to the lower channel. Every unit has UNIT's
# size.
BANK = {-1: [("xvar3ap", "tune3"), ("xvar3bp", "tune3"), ("xvar2p", "tune2"), ("xvar1p", "tune1"),
             ("xvar0p", "tune0")],
        1: [("xvar3an", "tune3"), ("xvar3bn", "tune3"), ("xvar2n", "tune2"), ("xvar1n", "tune1"),
            ("xvar0n", "tune0")]}
BANK_TANK = {-1: "tank_p", 1: "tank_n"}
BLOCK_GAP = 1.0
BANK_X0 = ROW2_EDGE + 2.0
BANK_Y0 = ROW2_Y - VARACTOR_HALF + 0.6
UNIT_SPAN = UNIT["l"] + 0.68


def unit_left(side, block, column):
    """Left edge of a unit's active, mirrored about x = 0 for the tank_p side."""
    x = BANK_X0 + block * (BANK_COLUMNS * BANK_COLUMN_PITCH + BLOCK_GAP) + column * BANK_COLUMN_PITCH
    return x if side > 0 else -x - UNIT_SPAN


def unit(x, y):
    w, l = UNIT["w"], UNIT["l"]
    place("nmosHV", {"w": f"{w}u", "l": f"{l}u", "ng": 1}, x, y)
    for strip in (0.07, UNIT_SPAN - 0.23):
        box("m1", x + strip, y - 0.3, x + strip + 0.16, y + 0.1)
    box("poly", x + 0.34, y + w + 0.1, x + 0.34 + l, y + w + 0.52)
    cut("cont", x + 0.34 + l / 2, y + w + 0.37, 0.16)


def bank_side(side):
    tank = BANK_TANK[side]
    units = [(name, tune) for name, tune in BANK[side] for _ in range(SIZES[name]["m"])]
    rows = {}
    for index, (name, tune) in enumerate(units):
        block, row = divmod(index // BANK_COLUMNS, BANK_ROWS)
        net, count = rows.get((block, row), (tune, 0))
        if net != tune:
            sys.exit(f"varactor bank: {name} shares a row with {net}; keep each tune line's units a multiple of "
                     f"{BANK_COLUMNS}")
        rows[(block, row)] = (tune, count + 1)
        unit(unit_left(side, block, index % BANK_COLUMNS), BANK_Y0 + row * BANK_ROW_PITCH)

    def row_y(row):
        return BANK_Y0 + row * BANK_ROW_PITCH

    # combs, gate bars and one ThickGateOx
    # The units' own ThickGateOx leaves narrow gaps, which TGO.e flags at the short row, so one box covers them.
    for (block, row), (tune, count) in rows.items():
        ends = (unit_left(side, block, 0), unit_left(side, block, count - 1))
        box("m1", min(ends) + 0.07, row_y(row) - 0.55, max(ends) + UNIT_SPAN - 0.07, row_y(row) - 0.25)
    blocks = max(block for block, _ in rows) + 1
    for row in {row for _, row in rows}:
        ends = (unit_left(side, 0, 0), unit_left(side, max(block for block, each in rows if each == row),
                                                  BANK_COLUMNS - 1))
        box("m1", min(ends) + 0.3, row_y(row) + UNIT["w"] + 0.23, max(ends) + UNIT_SPAN - 0.3,
            row_y(row) + UNIT["w"] + 0.51)
    ends = (unit_left(side, 0, 0), unit_left(side, blocks - 1, BANK_COLUMNS - 1))
    box("thickgateox", min(ends) - 0.27, row_y(0) - 0.52, max(ends) + UNIT_SPAN + 0.27,
        row_y(max(row for _, row in rows)) + UNIT["w"] + 0.52)

    # columns down to the lower channel: the tank in column 1 of each block, tune lines in 3, 5, 7, 9
    for block in range(blocks):
        block_rows = sorted(row for each, row in rows if each == block)
        x = unit_left(side, block, 1) + 0.34 + UNIT["l"] / 2
        for row in block_rows:
            via1(x, row_y(row) + UNIT["w"] + 0.37, tank)
        drop("lower", tank, x, row_y(block_rows[-1]) + UNIT["w"] + 0.37)
        tunes = list(dict.fromkeys(rows[(block, row)][0] for row in block_rows))
        if len(tunes) > 4:
            sys.exit(f"varactor bank: more than four tune lines in block {block}")
        for column, tune in zip((3, 5, 7, 9), tunes):
            x = unit_left(side, block, column) + 0.34 + UNIT["l"] / 2
            tune_rows = [row for row in block_rows if rows[(block, row)][0] == tune]
            for row in tune_rows:
                via1(x, row_y(row) - 0.4, tune)
            drop("lower", tune, x, row_y(tune_rows[-1]) - 0.4)
    return abs(unit_left(1, blocks - 1, BANK_COLUMNS - 1)) + UNIT_SPAN


outer = {side: bank_side(side) for side in (-1, 1)}
for side in (-1, 1):
    for dy in (-6.0, 0.0, 6.0):
        tie(side * (outer[side] + 1.5), ROW2_Y + dy, "lower")
ROW2_LEFT, ROW2_RIGHT = -outer[-1] - 2.0, outer[1] + 2.0

# supplies joined down the sides on Metal4
LEFT = min(-ROW1_EDGE, ROW2_LEFT, SINK_LEFT) - 3.0
RIGHT = max(QD_X + hbt_width("xqd") / 2 + 2.0, ROW2_RIGHT, SINK_RIGHT) + 3.0
link("vss", LEFT, ("rails", "lower", "upper", "top"))
link("vcc", RIGHT, ("upper", "top"))

# Metal3 tracks over the span of their drops
for (channel, net), xs in drops.items():
    if xs:
        half = 0.4 if channel in PITCH else 0.2
        y = track(channel, net)
        box("m3", min(xs) - 0.4, y - half, max(xs) + 0.4, y + half)
for channel, entries in CHANNELS.items():
    for left, right in (entry for entry in entries if isinstance(entry, tuple)):
        if max(drops[(channel, left)], default=-1.0) + 0.4 > min(drops[(channel, right)], default=1.0) - 0.4 - 0.21:
            sys.exit(f"{channel} channel: {left} and {right} share a track and meet")

# port labels
PORTS = [("vcc", "top"), ("vss", "top"), ("lo_p", "top"), ("lo_n", "top"), ("out_p", "lower"), ("out_n", "lower"),
         ("tank_p", "middle"), ("tank_n", "middle"), ("tank_ct", "lower"), ("tune0", "lower"), ("tune1", "lower"),
         ("tune2", "lower"), ("tune3", "lower"), ("ngain", "rails"), ("nbias", "rails")]
for net, channel in PORTS:
    x, y = min(drops[(channel, net)]) - 0.2, track(channel, net)
    box("m3pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(layer["m3label"]).insert(db.DText(net, db.DTrans(x, y)))

# crossing check
# Metal2 or Metal4 shapes of different nets that touch, or come closer than the metal spacing, stop the script.
for metal, shapes in wires.items():
    for (one, net_one), (other, net_other) in combinations(shapes, 2):
        if net_one != net_other and one.enlarged(0.105, 0.105).overlaps(other.enlarged(0.105, 0.105)):
            sys.exit(f"{metal}: {net_one} at {one} meets {net_other} at {other}")

output.write(layout, sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None, (900, 700))
