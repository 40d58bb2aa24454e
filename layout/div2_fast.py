"""Draws div2_fast with the SG13_dev PCells: $PYTHON_EXE layout/div2_fast.py OUT.gds [PICTURE.png]"""
import os
import sys

import klayout.db as db

import output

kit = os.path.join(os.environ["KLAYOUT_PATH"], "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("div2_fast")

LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "m3pin": (30, 2),
}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    cut("via1", x, y, 0.19)
    box("m1", x - 0.155, y - 0.115, x + 0.155, y + 0.115)
    box("m2", x - 0.155, y - 0.115, x + 0.155, y + 0.115)


def via2(x, y):
    cut("via2", x, y, 0.19)
    cut("m2", x, y, 0.4)
    cut("m3", x, y, 0.4)


def via3(x, y):
    cut("via3", x, y, 0.19)
    cut("m3", x, y, 0.4)
    cut("m4", x, y, 0.4)


def vertical(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, y1, x + width / 2, y2)


def place(pcell, params, trans):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


# tracks: net -> y of a horizontal Metal3 wire, filled with the x of every drop onto it
TRACKS = {
    "top": {"mas_data": 4.6, "mas_hold": 5.5, "mas_p": 6.4, "mas_n": 7.3, "mas_tail": 8.2},
    "middle": {"clk_p": -4.0, "clk_n": -4.9, "mas_p": -5.8, "mas_n": -6.7, "sla_p": -7.6, "sla_n": -8.5},
    "bottom": {"sla_data": -17.0, "sla_hold": -17.9, "sla_p": -18.8, "sla_n": -19.7,
               "sla_tail": -20.6, "out_p": -21.5, "out_n": -22.4},
    "top_rails": {"vcc": 17.0, "vss": 18.3, "nbias": 19.4},
    "bottom_rails": {"vcc": -31.0, "vss": -32.5, "nbias": -33.8},
}
drops = {(group, net): [] for group, nets in TRACKS.items() for net in nets}


def drop(group, net, x, layer_name):
    y = TRACKS[group][net]
    drops[(group, net)].append(x)
    if layer_name == "m2":
        via2(x, y)
    else:
        via3(x, y)
    return y


# HBT rows
# The slave row is mirrored so that every base, and so the whole cross-coupling, lands in the middle channel.
# The two rows take their base drops at different offsets because their devices share the same x grid.
PITCH = 9.0
ROW_S_Y = -12.45
row_m = [("mas_data", "clk_p", "mas_tail"), ("mas_n", "sla_n", "mas_data"), ("mas_n", "mas_p", "mas_hold"),
         ("mas_p", "mas_n", "mas_hold"), ("mas_p", "sla_p", "mas_data"), ("mas_hold", "clk_n", "mas_tail")]
row_s = [("vcc", "sla_p", "out_p"), ("sla_data", "clk_n", "sla_tail"), ("sla_n", "mas_p", "sla_data"),
         ("sla_n", "sla_p", "sla_hold"), ("sla_p", "sla_n", "sla_hold"), ("sla_p", "mas_n", "sla_data"),
         ("sla_hold", "clk_p", "sla_tail"), ("vcc", "sla_n", "out_n")]


def hbt(centre, y0, flip_x, flip_y, nets, base_dx, outer, inner):
    """One npn13G2 Nx=2; local pins: C bar y 1.24, B bar y -1.14, E bar on Metal2 at y 0."""
    sx = -1 if flip_x else 1
    sy = -1 if flip_y else 1
    trans = db.DCplxTrans(1, 180 if flip_x else 0, flip_x != flip_y, centre - sx * 0.925, y0)
    place("npn13G2", {"Nx": 2}, trans)
    collector, base, emitter = nets

    # collector to the outer channel, or to the supply rail for the followers
    cx, cy = centre - sx * 1.375, y0 + sy * 1.24
    via1(cx, cy)
    if collector == "vcc":
        rails = "bottom_rails" if flip_y else "top_rails"
        vertical("m2", cx, cy, drop(rails, "vcc", cx, "m2"))
    else:
        vertical("m2", cx, cy, drop(outer, collector, cx, "m2"))

    # base to the middle channel
    bx, by = centre + sx * base_dx, y0 - sy * 1.14
    via1(bx, by)
    vertical("m2", bx, by, drop(inner, base, bx, "m2"))

    # emitter up through Via2 and Via3 to the outer channel
    via2(centre, y0)
    via3(centre, y0)
    vertical("m4", centre, y0, drop(outer, emitter, centre, "m4"))


for index, nets in enumerate(row_m):
    hbt((index - 2.5) * PITCH, 0.0, index >= 3, False, nets, 1.525, "top", "middle")
for index, nets in enumerate(row_s):
    hbt((index - 3.5) * PITCH, ROW_S_Y, index >= 4, True, nets, 0.575, "bottom", "middle")

# collector nets that are also bases: links from the outer channels to the middle one
for net, x in (("mas_p", -9.0), ("mas_n", 9.0)):
    vertical("m4", x, drop("top", net, x, "m4"), drop("middle", net, x, "m4"))
for net, x in (("sla_p", -18.0), ("sla_n", 18.0)):
    vertical("m4", x, drop("bottom", net, x, "m4"), drop("middle", net, x, "m4"))


# loads, rppd w=2.1u l=0.5u; pins at local y -0.28 (node) and 0.78 (vcc)
def load(centre, y0, flip_y, group, net, rails):
    sy = -1 if flip_y else 1
    trans = db.DCplxTrans(1, 0, flip_y, centre - 1.05, y0)
    place("rppd", {"w": "2.1u", "l": "0.5u", "b": 0}, trans)
    node_y, vcc_y = y0 - sy * 0.28, y0 + sy * 0.78
    via1(centre, node_y)
    vertical("m2", centre, node_y, drop(group, net, centre, "m2"))
    via1(centre, vcc_y)
    vertical("m2", centre, vcc_y, drop(rails, "vcc", centre, "m2"))


BAND_TOP = 9.8
BAND_BOTTOM = -23.6
load(10.5, BAND_TOP, False, "top", "mas_p", "top_rails")
load(-10.5, BAND_TOP, False, "top", "mas_n", "top_rails")
load(10.5, BAND_BOTTOM, True, "bottom", "sla_p", "bottom_rails")
load(-10.5, BAND_BOTTOM, True, "bottom", "sla_n", "bottom_rails")


# sinks, nmosHV with l=0.5u and 5u fingers
def sink(centre, y0, flip_y, fingers, group, net, rails):
    """Drains on a Metal2 bar next to the channel, sources on a bar behind them, gates strapped in poly."""
    sy = -1 if flip_y else 1
    width = 0.88 * fingers + 0.3
    x0 = centre - width / 2

    def y(local):
        return y0 + sy * local

    trans = db.DCplxTrans(1, 0, flip_y, x0, y0)
    place("nmosHV", {"w": f"{5 * fingers}u", "l": "0.5u", "ng": fingers}, trans)
    strips = [x0 + 0.15 + 0.88 * k for k in range(fingers + 1)]

    for k, x in enumerate(strips):
        if k % 2:
            via1(x, y(0.65))
        else:
            via1(x, y(4.35))
    box("m2", strips[1] - 0.2, y(0.35), strips[-2] + 0.2, y(0.95))
    box("m2", strips[0] - 0.2, y(4.05), strips[-1] + 0.2, y(4.65))

    # gate strap above the fingers
    # The PCell leaves each finger's poly on its own, so the fingers are joined here.
    for k in range(fingers):
        gate = x0 + 0.59 + 0.88 * k
        box("poly", gate - 0.25, y(5.1), gate + 0.25, y(5.6))
        cut("cont", gate, y(5.8), 0.16)
    box("poly", x0 + 0.34, y(5.6), x0 + 0.84 + 0.88 * (fingers - 1), y(6.0))
    box("m1", x0 + 0.34, y(5.65), x0 + 0.84 + 0.88 * (fingers - 1), y(5.95))

    vertical("m2", centre, y(0.65), drop(group, net, centre, "m2"))
    source_x, gate_x = centre - 1.76, centre + 1.76
    vertical("m2", source_x, y(4.35), drop(rails, "vss", source_x, "m2"), 0.6)
    via1(gate_x, y(5.8))
    vertical("m2", gate_x, y(5.8), drop(rails, "nbias", gate_x, "m2"))

    # substrate ties either side
    for side in (-1, 1):
        tie_x = centre + side * (width / 2 + 2.0)
        place("ptap1", {"w": "1u", "l": "1u"}, db.DCplxTrans(1, 0, False, tie_x - 0.5, y(2.5) - 0.5))
        via1(tie_x, y(2.5))
        vertical("m2", tie_x, y(2.5), drop(rails, "vss", tie_x, "m2"))


sink(0.0, BAND_TOP, False, 12, "top", "mas_tail", "top_rails")
sink(0.0, BAND_BOTTOM, True, 12, "bottom", "sla_tail", "bottom_rails")
sink(-20.0, BAND_BOTTOM, True, 8, "bottom", "out_p", "bottom_rails")
sink(20.0, BAND_BOTTOM, True, 8, "bottom", "out_n", "bottom_rails")

# substrate ties at the ends of the HBT rows
for x, y0, rails in ((-28.5, 0.0, "top_rails"), (28.5, 0.0, "top_rails"),
                     (-37.5, ROW_S_Y, "bottom_rails"), (37.5, ROW_S_Y, "bottom_rails")):
    place("ptap1", {"w": "1u", "l": "1u"}, db.DCplxTrans(1, 0, False, x - 0.5, y0 - 0.5))
    via1(x, y0)
    vertical("m2", x, y0, drop(rails, "vss", x, "m2"))

# supplies joined top to bottom on Metal4 at the sides
for net, x in (("vcc", -40.0), ("nbias", -41.5), ("vss", 40.0)):
    vertical("m4", x, drop("bottom_rails", net, x, "m4"), drop("top_rails", net, x, "m4"), 0.6)

# Metal3 tracks and rails over the span of their drops
for (group, net), xs in drops.items():
    y = TRACKS[group][net]
    half = 0.4 if group.endswith("rails") else 0.2
    box("m3", min(xs) - 0.4, y - half, max(xs) + 0.4, y + half)

# port labels
PORTS = [("vcc", "top_rails"), ("vss", "top_rails"), ("nbias", "top_rails"), ("clk_p", "middle"),
         ("clk_n", "middle"), ("out_p", "bottom"), ("out_n", "bottom")]
for net, group in PORTS:
    x, y = min(drops[(group, net)]) - 0.2, TRACKS[group][net]
    box("m3pin", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    top.shapes(layer["m3pin"]).insert(db.DText(net, db.DTrans(x, y)))

output.write(layout, sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None, (900, 580))
