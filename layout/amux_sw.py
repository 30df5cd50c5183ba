#!/usr/bin/env python3
"""amux_sw layout"""

import sys
from pathlib import Path

import klayout.db as db

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/amux_sw.gds")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "nwell": (64, 5), "pwell": (64, 59)}
WIDTH = {"li": 0.17, "met1": 0.23, "met2": 0.23, "met3": 0.3, "met4": 0.5}

SD = 0.29          # contact column beside a gate
CUT = 0.17         # licon and mcon
HEAD = 0.17        # gap from diffusion to a gate contact bar

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("amux_sw")
shapes = {name: db.Region() for name in LAYERS}


def grid(value):
    return round(value * 200) / 200


def box(layer, x0, y0, x1, y1):
    shapes[layer].insert(db.Box(*(round(grid(v) * 1000) for v in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))))


def around(layer, x, y, half_x, half_y=None):
    half_y = half_x if half_y is None else half_y
    box(layer, x - half_x, y - half_y, x + half_x, y + half_y)


def wire(layer, *points, width=None):
    half = (width or WIDTH[layer]) / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


# Contacts, each with its landing pads
def contact(kind, x, y):
    if kind == "mcon":
        around("mcon", x, y, CUT / 2)
        around("li", x, y, 0.125, 0.145)
        around("met1", x, y, 0.145)
    elif kind == "via":
        around("via", x, y, 0.075)
        around("met1", x, y, 0.16)
        around("met2", x, y, 0.16)
    elif kind == "via2":
        around("via2", x, y, 0.1)
        around("met2", x, y, 0.185)
        around("met3", x, y, 0.25)
    elif kind == "via3":
        around("via3", x, y, 0.1)
        around("met3", x, y, 0.25)
        around("met4", x, y, 0.25)


STACK = ["li", "met1", "met2", "met3", "met4"]
CUTS = ["mcon", "via", "via2", "via3"]


def stack(x, y, low, high):
    for kind in CUTS[STACK.index(low):STACK.index(high)]:
        contact(kind, x, y)


def licon_row(x0, x1, y, layer_pad=True):
    """Licons along x from x0 to x1 at height y, 0.34 apart."""
    count = max(1, int((x1 - x0 + 0.17 + 1e-6) / 0.34))
    start = grid((x0 + x1) / 2 - (count * 0.34 - 0.17) / 2)
    for i in range(count):
        around("licon", start + i * 0.34 + CUT / 2, y, CUT / 2)
    return start, start + count * 0.34 - 0.17


def licon_column(x, y0, y1, pitch=0.34):
    count = max(1, int((y1 - y0 + pitch - CUT + 1e-6) / pitch))
    start = grid((y0 + y1) / 2 - (count * pitch - pitch + CUT) / 2)
    for i in range(count):
        around("licon", x, start + i * pitch + CUT / 2, CUT / 2)
    return start, start + (count - 1) * pitch + CUT


def licon_column_cuts(x, y0, y1):
    count = int((y1 - y0 + 0.36 - CUT + 1e-6) / 0.36)
    for i in range(count):
        around("mcon", x, y0 + i * 0.36 + CUT / 2, CUT / 2)
    return y0, y1


def mcon_column(x, y0, y1):
    count = max(1, int((y1 - y0 + 0.19 + 1e-6) / 0.36))
    start = grid((y0 + y1) / 2 - (count * 0.36 - 0.19) / 2)
    for i in range(count):
        around("mcon", x, start + i * 0.36 + CUT / 2, CUT / 2)
    return start, start + count * 0.36 - 0.19


# MOS with vertical gates
class Mos:
    def __init__(self, name, kind, x, y, w, gates, nets, li_only=()):
        self.name, self.x, self.y, self.w = name, x, y, w
        self.cols, self.pins = {}, {}
        lengths = [gate[0] for gate in gates]
        length = SD * (len(lengths) + 1) + sum(lengths)
        box("diff", x, y, x + length, y + w)
        box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

        # Contact columns
        left = x
        for i, net in enumerate(nets):
            centre = grid(left + SD / 2)
            low, high = licon_column(centre, y + 0.06, y + w - 0.06, 0.36)
            li_low, li_high = min(low - 0.08, y + w / 2 - 0.205), max(high + 0.08, y + w / 2 + 0.205)
            box("li", centre - CUT / 2, li_low, centre + CUT / 2, li_high)
            if net not in li_only:
                # mcons sit exactly on the licons: Magic splits partly overlapping cuts into slivers
                mlow, mhigh = licon_column_cuts(centre, low, high)
                met_low, met_high = min(mlow - 0.06, y + w / 2 - 0.185), max(mhigh + 0.06, y + w / 2 + 0.185)
                box("met1", centre - 0.115, met_low, centre + 0.115, met_high)
            self.cols.setdefault(net, []).append(centre)
            if i < len(lengths):
                left += SD + lengths[i]

        # Gates and their contact bars
        left = x + SD
        spans = []
        for length, side, offset, joined in gates:
            spans.append((left, left + length, side, offset, joined))
            left += length + SD
        groups = []
        for span in spans:
            if groups and span[4] and groups[-1][-1][2] == span[2]:
                groups[-1].append(span)
            else:
                groups.append([span])
        for group in groups:
            side, offset = group[0][2], group[0][3]
            gx0, gx1 = group[0][0], group[-1][1]
            centre = grid((gx0 + gx1) / 2 + offset)
            if side == "top":
                bar0, bar1 = y + w + HEAD, y + w + HEAD + 0.33
            else:
                bar0, bar1 = y - HEAD - 0.33, y - HEAD
            for g0, g1, *_ in group:
                box("poly", g0, min(y - 0.13, bar0), g1, max(y + w + 0.13, bar1))
            box("poly", min(gx0, centre - 0.135), bar0, max(gx1, centre + 0.135), bar1)
            middle = grid((bar0 + bar1) / 2)
            around("licon", centre, middle, CUT / 2)
            around("npc", centre, middle, CUT / 2 + 0.1)
            box("li", centre - 0.125, bar0, centre + 0.125, bar1)
            self.pins[len(self.pins)] = (centre, middle)

    def col(self, net, index=0):
        return self.cols[net][index]

    def pin(self, index=0):
        return self.pins[index]


def tap(kind, x0, y0, x1, y1, inset=0.12):
    """A tap strip with one row or column of licons under li."""
    box("tap", x0, y0, x1, y1)
    box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if x1 - x0 >= y1 - y0:
        y = grid((y0 + y1) / 2)
        low, high = licon_row(x0 + inset, x1 - inset, y)
        box("li", low - 0.08, y - CUT / 2, high + 0.08, y + CUT / 2)
    else:
        x = grid((x0 + x1) / 2)
        low, high = licon_column(x, y0 + 0.12, y1 - 0.12)
        box("li", x - CUT / 2, low - 0.08, x + CUT / 2, high + 0.08)


def mim(x, y, side, via_pitch):
    """cap_mim_m3_1: capm on a met3 bottom plate, met4 top plate over via3."""
    box("capm", x, y, x + side, y + side)
    box("met3", x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
    box("met4", x, y, x + side, y + side)
    count = max(1, int((side - 0.48 + 1e-6) / via_pitch) + 1)
    start = grid(x + side / 2 - (count - 1) * via_pitch / 2)
    for i in range(count):
        for j in range(count):
            around("via3", start + i * via_pitch, grid(y + side / 2 - (count - 1) * via_pitch / 2) + j * via_pitch, 0.1)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


# Anchors: lower-left corner of the T-switch diffusion
XA, YA = 8.5, 6.0
DNW = (XA - 1.37, YA - 1.37, XA + 8.71, YA + 7.37)
RING_OUT, RING_IN = 0.4, 1.03
WELL_GAP = 4.5     # n-well to deep n-well (nwell.7)
YB = DNW[3] + WELL_GAP
GX, PX = XA + 2.5, XA + 5.58
ZB = 0.83         # t-well devices above the gap, clear of the gate bar of MK

T, B = "top", "bottom"


def gate(length, side=T, offset=0.0, joined=True):
    return (length, side, offset, joined)


# Device table: name, type, x, y, w, gates, source/drain nets left to right
DEVICES = [
    # T-switch halves share mid, mirrored about it, so their overlap and junctions match
    ("xma_xmb", "n", XA, YA, 6.0, [gate(0.15), gate(0.15)], ["samp", "mid", "in"]),
    # MBB and MP2 share the bottom plate node b
    ("xmbb_xmp2", "n", XA + 1.6, YA + 5.58, 0.42, [gate(3.0), gate(0.15)], ["in", "b", "p"]),
    ("xmw1", "n", XA + 6.05, YA + 2.0, 4.0, [gate(0.15)], ["b", "pw"]),
    # shunt on the mirror axis, out of the deep n-well because its body is the substrate
    ("xms", "n", XA + 0.44, DNW[1] - RING_OUT - 0.34 - 1.0, 1.0, [gate(0.15)], ["mid", "vss"]),
    ("xmw2", "n", XA + 7.16, DNW[1] - RING_OUT - 0.34 - 2.0, 2.0, [gate(0.15)], ["pw", "vss"]),
    # substrate devices between the two n-wells, on the g trunk
    ("xmd1", "n", GX - 0.145, 14.5, 2.0, [gate(0.15, B)], ["g", "xd"]),
    ("xmd2", "n", GX + 0.88, 14.5, 1.0, [gate(0.15)], ["xd", "vss"]),
    ("xmk", "n", GX - 0.585, 16.9, 0.42, [gate(0.15, T, -0.45)], ["vdd", "g"]),
    ("xmp1", "n", PX - 0.145, 16.0, 0.42, [gate(0.15, T, 0.6)], ["p", "b"]),
    ("xmbg", "n", PX + 1.32, 14.5, 2.0, [gate(0.15)], ["b", "vss"]),
    # n-well on t
    ("xmt_xmp3", "p", GX - 0.145, YB + ZB, 0.42, [gate(2.0, T, 0.75, False), gate(0.5, B, -0.135, False)], ["g", "t", "p"]),
    ("xmc", "p", GX - 1.145, YB + ZB, 1.0, [gate(0.15, B)], ["vdd", "t"]),
    # local clock inverters
    ("xkn", "n", 1.0, 14.7, 0.42, [gate(0.15)], ["vss", "trkbn"]),
    ("xkp", "p", 1.0, 18.3, 0.84, [gate(0.15, B)], ["vdd", "trkbn"]),
    ("xin", "n", 2.6, 14.7, 0.42, [gate(0.7, T, 0.275)], ["vss", "trkn"]),
    ("xip", "p", 3.15, 18.3, 0.42, [gate(0.15, B)], ["vdd", "trkn"]),
]

LI_ONLY = {"xmt_xmp3": ("t",), "xmc": ("t",)}

dev = {}
for name, kind, x, y, w, gates, nets in DEVICES:
    dev[name] = Mos(name, kind, x, y, w, gates, nets, LI_ONLY.get(name, ()))

# Boost capacitor beside the devices: no MIM edge may cross a well, diffusion, poly, li or met1
CB_X, CB_Y = XA + 10.8, 0.64
mim(CB_X, CB_Y, 22.2, 1.2)
VSS_X = CB_X - 1.1  # vss riser between the deep n-well and Cb

# Kick capacitors on one vss plate, left of the devices
CAPS = [("trkbn", 10.0, 3.5, 6.35), ("trkn", 7.16, 2.0, 7.05), ("trk", 4.32, 2.0, 7.75), ("trkb", 0.98, 2.5, 5.45)]
for net, y, side, riser in CAPS:
    mim(0.34, y, side, 0.6)
    wire("met4", (0.34 + side / 2, y + side / 2), (riser, y + side / 2))
    contact("via3", riser, y + side / 2)
box("met3", 0.2, 0.84, 3.98, 13.64)

# Deep n-well, its n-well ring and n-tap ring on vdd
box("dnwell", *DNW)
x0, y0, x1, y1 = DNW
ring = db.Region(db.Box(*(round(v * 1000) for v in (x0 - RING_OUT, y0 - RING_OUT, x1 + RING_OUT, y1 + RING_OUT))))
ring -= db.Region(db.Box(*(round(v * 1000) for v in (x0 + RING_IN, y0 + RING_IN, x1 - RING_IN, y1 - RING_IN))))
shapes["nwell"].insert(ring)
tap("n", x0 + 0.11, y0 + 0.11, x0 + 0.52, y1 - 0.11)
tap("n", x1 - 0.52, y0 + 0.11, x1 - 0.11, y1 - 0.11)
tap("n", x0 + 0.11, y0 + 0.11, x1 - 0.11, y0 + 0.52, inset=0.6)
tap("n", x0 + 0.11, y1 - 0.52, x1 - 0.11, y1 - 0.11, inset=0.6)
RING_TOP = grid(y1 - 0.315)
RING_LEFT = grid(x0 + 0.315)
ring_right, ring_bottom = grid(x1 - 0.315), grid(y0 + 0.315)
wire("li", (RING_LEFT, ring_bottom), (ring_right, ring_bottom), (ring_right, RING_TOP), (RING_LEFT, RING_TOP), (RING_LEFT, ring_bottom))

# p-well tap on pw, right of MW1
PW_TAP = (XA + 7.1, YA + 0.5, XA + 7.51, YA + 6.0)
tap("p", *PW_TAP)
PW_X = grid((PW_TAP[0] + PW_TAP[2]) / 2)

# n-well on t with its tap, and the n-well of the local inverters on vdd
T_TAP = (GX - 1.0, YB + ZB + 1.5, GX + 3.3, YB + ZB + 1.91)
tap("n", *T_TAP)
box("nwell", GX - 1.325, YB, T_TAP[2] + 0.18, T_TAP[3] + 0.18)
V_TAP = (1.0, 19.5, 3.88, 19.91)
tap("n", *V_TAP)
box("nwell", 0.82, YB + 0.03, 4.06, V_TAP[3] + 0.18)

# Substrate taps on vss
RAIL = (4.4, 0.8, 18.4, 1.21)
tap("p", *RAIL)
box("met1", *RAIL)
mcon_row_y = grid((RAIL[1] + RAIL[3]) / 2)
for i in range(int((RAIL[2] - RAIL[0] - 0.4) / 0.5)):
    around("mcon", RAIL[0] + 0.3 + i * 0.5, mcon_row_y, CUT / 2)
LEFT_TAP = (0.9, 13.9, 3.9, 14.31)
tap("p", *LEFT_TAP)
RIGHT_TAP = (PX + 2.32, 14.1, PX + 2.73, 16.5)
tap("p", *RIGHT_TAP)
RIGHT_X = grid((RIGHT_TAP[0] + RIGHT_TAP[2]) / 2)

# Gate bus of the T-switch and p-well devices, and the trunk to the n-well on t
ma, bb, w1 = dev["xma_xmb"], dev["xmbb_xmp2"], dev["xmw1"]
gy = ma.pin()[1]
for device in (ma, bb, w1):
    contact("mcon", *device.pin())
wire("met1", (ma.pin()[0], gy), (w1.pin()[0], gy))
mt, mc = dev["xmt_xmp3"], dev["xmc"]
gy_top = mc.pin()[1]
wire("met1", (GX, gy), (GX, gy_top))
contact("mcon", *mc.pin())
contact("mcon", *mt.pin(1))
wire("met1", (mc.pin()[0], gy_top), (mt.pin(1)[0], gy_top))
wire("met1", (mt.col("g"), gy_top), (mt.col("g"), YB + ZB + 0.2))

# Input and bottom plate links inside the p-well
link_y = YA + 5.79
wire("met1", (ma.col("in"), link_y), (bb.col("in"), link_y))
b_y = YA + 5.2
wire("met1", (bb.col("b"), link_y), (bb.col("b"), b_y), (w1.col("b"), b_y))
wire("li", (w1.col("pw"), YA + 4.0), (PW_X, YA + 4.0))

# p from MP2 over the gate bus to MP1 and the n-well on t
contact("via", bb.col("p"), link_y)
wire("met2", (bb.col("p"), link_y), (bb.col("p"), 13.6), (PX, 13.6))
contact("via", PX, 13.6)
p_top = mt.pin(0)[1]
wire("met1", (PX, 13.6), (PX, p_top), (mt.pin(0)[0], p_top))
contact("mcon", *mt.pin(0))

# b up to the boost capacitor plate on met3
md1, md2, mk, mp1, mbg = (dev[n] for n in ("xmd1", "xmd2", "xmk", "xmp1", "xmbg"))
stack(w1.col("b"), YA + 3.5, "met1", "met3")
wire("met3", (w1.col("b"), YA + 3.5), (CB_X, YA + 3.5), width=0.5)
wire("met1", (mp1.col("b"), 16.21), (mbg.col("b"), 16.21))
stack(mbg.col("b"), 15.0, "met1", "met3")
wire("met3", (mbg.col("b"), 15.0), (CB_X, 15.0), width=0.5)

# Cascoded pull-down and gate preset on the trunk
md1_pin = md1.pin()
wire("li", md1_pin, (md1_pin[0], RING_TOP))
wire("met1", (md1.col("xd"), 15.0), (md2.col("xd"), 15.0))
wire("met1", (mk.col("vdd"), 16.9), (mk.col("vdd"), RING_TOP))
contact("mcon", mk.col("vdd"), RING_TOP)

# vss: substrate taps and sources
wire("li", (md2.col("vss"), 14.6), (md2.col("vss"), 14.2), (RIGHT_X, 14.2))
wire("li", (mbg.col("vss"), 15.5), (RIGHT_X, 15.5))
contact("mcon", RIGHT_X, 15.5)
wire("met1", (RIGHT_X, 15.5), (VSS_X, 15.5), (VSS_X, mcon_row_y))
ms, mw2 = dev["xms"], dev["xmw2"]
wire("met1", (ms.col("vss"), ms.y + 0.3), (ms.col("vss"), mcon_row_y))
wire("met1", (mw2.col("vss"), mw2.y + 0.3), (mw2.col("vss"), mcon_row_y))

# T-switch terminals leave downwards, away from g
exit_y = YA - 0.1
wire("met1", (ma.col("in"), YA + 0.2), (ma.col("in"), exit_y))
wire("met1", (ma.col("samp"), YA + 0.2), (ma.col("samp"), exit_y))
for net in ("in", "samp"):
    contact("via", ma.col(net), exit_y)
    wire("met2", (ma.col(net), exit_y), (ma.col(net), 0.2))
wire("met1", (ma.col("mid"), YA + 0.2), (ma.col("mid"), ms.y + ms.w - 0.2))

# pw down to MW2, trkb to the shunt and the well switch
wire("met1", (PW_X, YA + 0.8), (PW_X, mw2.y + mw2.w - 0.2))
contact("mcon", PW_X, YA + 0.8)
trkb_y = ms.pin()[1]
wire("li", (XA - 0.1, trkb_y), (mw2.pin()[0], trkb_y))
contact("mcon", XA - 0.1, trkb_y)
stack(5.45, trkb_y, "met1", "met3")
wire("met1", (5.45, trkb_y), (XA - 0.1, trkb_y))

# n-well on t: t on li, its tap, and the stack up to the top plate
t_link = YB + ZB + 1.185
wire("li", (mc.col("t"), YB + ZB + 0.9), (mc.col("t"), t_link), (mt.col("t"), t_link), (mt.col("t"), YB + ZB + 0.3))
t_tap_y = grid((T_TAP[1] + T_TAP[3]) / 2)
wire("li", (GX + 1.0, t_link), (GX + 1.0, t_tap_y))
t_x = T_TAP[2] - 0.3
stack(t_x, t_tap_y, "li", "met4")
wire("met4", (t_x, t_tap_y), (CB_X + 0.5, t_tap_y))

# Supply rail and vdd taps
VDD_Y = 22.1
box("met1", 0.2, VDD_Y - 0.2, CB_X - 0.6, VDD_Y + 0.2)
wire("met1", (mc.col("vdd"), YB + ZB + 0.9), (mc.col("vdd"), VDD_Y))
v_tap_y = grid((V_TAP[1] + V_TAP[3]) / 2)
contact("mcon", 2.2, v_tap_y)
wire("met1", (2.2, v_tap_y), (2.2, VDD_Y))
kn, kp, inn, ip = dev["xkn"], dev["xkp"], dev["xin"], dev["xip"]
wire("li", (kp.col("vdd"), 19.0), (kp.col("vdd"), v_tap_y))
wire("li", (ip.col("vdd"), 18.6), (ip.col("vdd"), v_tap_y))
wire("met1", (RING_LEFT, VDD_Y), (RING_LEFT, RING_TOP))
contact("mcon", RING_LEFT, RING_TOP)

# Local inverters: inputs on li between the gate bars, outputs on met1
wire("li", kn.pin(), kp.pin())
wire("li", inn.pin(), ip.pin())
wire("li", (kn.col("vss"), 14.8), (kn.col("vss"), 14.1))
wire("li", (inn.col("vss"), 14.8), (inn.col("vss"), 14.1))
wire("met1", (kn.col("trkbn"), 14.9), (kn.col("trkbn"), 19.0))
wire("met1", (inn.col("trkn"), 14.9), (inn.col("trkn"), 18.5))
stack(2.0, 14.105, "li", "met3")
box("met3", 1.75, 13.5, 2.25, 14.4)
stack(4.6, mcon_row_y, "met1", "met3")
wire("met3", (3.9, mcon_row_y), (4.6, mcon_row_y), width=0.5)

# Clock lines on met2 across the band between the wells
trkb_port = 17.2
wire("li", (kn.pin()[0], trkb_port), (0.6, trkb_port))
stack(0.6, trkb_port, "li", "met2")
wire("met2", (0.6, trkb_port), (5.45, trkb_port))
contact("via2", 5.45, trkb_port)
wire("met3", (5.45, trkb_port), (5.45, 0.98 + 1.25))

trk_y = mp1.pin()[1]
wire("li", (inn.pin()[0], trk_y), (2.9, trk_y))
stack(2.9, trk_y, "li", "met2")
stack(*mp1.pin(), "li", "met2")
wire("met2", (0.2, trk_y), (mp1.pin()[0], trk_y))
contact("via2", 7.75, trk_y)
wire("met3", (7.75, trk_y), (7.75, 4.32 + 1.0))

trkn_y = md2.pin()[1]
stack(inn.col("trkn"), trkn_y, "met1", "met2")
stack(*md2.pin(), "li", "met2")
stack(*mbg.pin(), "li", "met2")
wire("met2", (inn.col("trkn"), trkn_y), (mbg.pin()[0], trkn_y), mbg.pin())
contact("via2", 7.05, trkn_y)
wire("met3", (7.05, trkn_y), (7.05, 7.16 + 1.0))

trkbn_y = mk.pin()[1]
stack(kn.col("trkbn"), trkbn_y, "met1", "met2")
stack(*mk.pin(), "li", "met2")
wire("met2", (kn.col("trkbn"), trkbn_y), (mk.pin()[0], trkbn_y))
contact("via2", 6.35, trkbn_y)
wire("met3", (6.35, trkbn_y), (6.35, 10.0 + 1.75))

# Ports
label("met2", ma.col("in"), 0.35, "in")
label("met2", ma.col("samp"), 0.35, "samp")
label("met2", 0.35, trk_y, "trk")
label("met2", 0.6, trkb_port, "trkb")
label("met1", 1.0, VDD_Y, "vdd")
label("met1", RAIL[0] + 0.2, mcon_row_y, "vss")

# Well names, by their flattened net names, for the junction capacitance script
label("nwell", RING_LEFT, YA, "vdd")
label("nwell", 2.0, V_TAP[1], "vdd")
label("nwell", T_TAP[0] + 0.2, T_TAP[1], "xboot_t")
label("pwell", PW_X, YA, "pw")

# Merge implants and npc, closing gaps under their minimum spacing
shapes["nsdm"] = shapes["nsdm"].merged().sized(190).sized(-190) - shapes["psdm"].merged()
shapes["psdm"] = shapes["psdm"].merged().sized(190).sized(-190) - shapes["nsdm"]
shapes["npc"] = shapes["npc"].merged().sized(135).sized(-135)

for name, (number, datatype) in LAYERS.items():
    top.shapes(layout.layer(number, datatype)).insert(shapes[name].merged())

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
bbox = top.dbbox()
print(f"amux_sw: wrote {OUT}, {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.width() * bbox.height():.0f} um2")
