# amux_sw layout

import sys
from pathlib import Path

import klayout.db as db

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/amux_sw.gds")

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "lvtn": (125, 44), "polyres": (66, 13), "rpm": (86, 20),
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
    elif kind == "via_narrow":
        around("via", x, y, 0.075)
        around("met1", x, y, 0.16, 0.13)
        around("met2", x, y, 0.16, 0.13)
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


# Rows and columns of cuts, centred in their span
def licon_row(x0, x1, y):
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


def mcon_on_licons(x, y0, y1):
    count = int((y1 - y0 + 0.36 - CUT + 1e-6) / 0.36)
    for i in range(count):
        around("mcon", x, y0 + i * 0.36 + CUT / 2, CUT / 2)
    return y0, y1


# MOS with vertical gates, a contact column beside each and a poly bar per group of gates
class Mos:
    def __init__(self, name, kind, x, y, w, gates, nets, li_only=()):
        self.name, self.x, self.y, self.w = name, x, y, w
        self.cols, self.pins, self.cuts, self.gates = {}, {}, {}, []
        lengths = [gate[0] for gate in gates]
        length = SD * (len(lengths) + 1) + sum(lengths)
        box("diff", x, y, x + length, y + w)
        box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)

        # Contact columns
        left = x
        for i, net in enumerate(nets):
            centre = grid(left + SD / 2)
            # Licons 0.085 um in from the ends, so the li over them clears a gate bar's li (li.3)
            low, high = licon_column(centre, y + 0.085, y + w - 0.085, 0.36)
            li_low, li_high = min(low - 0.08, y + w / 2 - 0.205), max(high + 0.08, y + w / 2 + 0.205)
            box("li", centre - CUT / 2, li_low, centre + CUT / 2, li_high)
            if net not in li_only:
                # Put mcons exactly on the licons: Magic splits partly overlapping cuts into slivers
                mlow, mhigh = mcon_on_licons(centre, low, high)
                met_low, met_high = min(mlow - 0.06, y + w / 2 - 0.185), max(mhigh + 0.06, y + w / 2 + 0.185)
                box("met1", centre - 0.115, met_low, centre + 0.115, met_high)
            self.cols.setdefault(net, []).append(centre)
            count = round((high - low - CUT) / 0.36) + 1
            self.cuts.setdefault(net, []).append([grid(low + CUT / 2 + k * 0.36) for k in range(count)])
            if i < len(lengths):
                left += SD + lengths[i]

        # Gates and their contact bars
        left = x + SD
        spans = []
        for length, side, offset, joined in gates:
            spans.append((left, left + length, side, offset, joined))
            self.gates.append((left, left + length))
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
            if side is None:
                # No contact: the gate is joined to another device's poly bar
                for g0, g1, *_ in group:
                    box("poly", g0, y - 0.13, g1, y + w + 0.13)
                continue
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

    def cut_near(self, net, y, index=0):
        """The licon of a column nearest y, where an mcon may sit without a sliver."""
        return min(self.cuts[net][index], key=lambda cut: abs(cut - y))


def tap(kind, x0, y0, x1, y1, inset=0.12):
    """A tap strip with one row or column of licons under li. Returns the licons' centres along it."""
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
    return [grid(low + CUT / 2 + i * 0.34) for i in range(round((high - low - CUT) / 0.34) + 1)]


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


RMT_WIDTH = 0.35
RMT_PITCH = 0.56   # legs 0.21 um apart (poly.2)
RMT_HEAD = 2.08    # poly past the marker: the 2 um contact slot (licon.1c) and 0.08 um beyond it


def resistor(x, y, legs, height):
    """res_high_po 0.35 um wide, a serpentine of vertical legs with both heads on top.
    Returns the x of each head and the y where the heads' contact slots start."""
    neck = y + height - RMT_HEAD
    heads = [grid(x + RMT_WIDTH / 2), grid(x + (legs - 1) * RMT_PITCH + RMT_WIDTH / 2)]
    for i in range(legs):
        left = x + i * RMT_PITCH
        top = neck if i in (0, legs - 1) else y + height
        for layer in ("poly", "polyres"):
            box(layer, left, y, left + RMT_WIDTH, top)
            if i < legs - 1:
                turn = y if i % 2 == 0 else y + height - RMT_WIDTH
                box(layer, left, turn, left + RMT_PITCH + RMT_WIDTH, turn + RMT_WIDTH)
    for centre in heads:
        box("poly", centre - RMT_WIDTH / 2, neck, centre + RMT_WIDTH / 2, neck + RMT_HEAD)
        box("licon", centre - 0.095, neck, centre + 0.095, neck + 2.0)
        box("li", centre - RMT_WIDTH / 2, neck - 0.08, centre + RMT_WIDTH / 2, neck + RMT_HEAD)
    right = x + (legs - 1) * RMT_PITCH + RMT_WIDTH
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        box(layer, x - margin, y - margin, right + margin, y + height + margin)
    return heads, neck


def isolated_well(x0, y0, x1, y1):
    """A deep n-well with the n-well ring that isolates the p-well inside it."""
    box("dnwell", x0, y0, x1, y1)
    ring = db.Region(db.Box(*(round(v * 1000) for v in (x0 - RING_OUT, y0 - RING_OUT, x1 + RING_OUT, y1 + RING_OUT))))
    ring -= db.Region(db.Box(*(round(v * 1000) for v in (x0 + RING_IN, y0 + RING_IN, x1 - RING_IN, y1 - RING_IN))))
    shapes["nwell"].insert(ring)


def label(layer, x, y, text):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


# Anchors: the T-switch's lower-left corner, the deep n-well and the row of the n-well on t
XA, YA = 11.2, 4.5
PAIR_W = 7.5
RING_OUT, RING_IN = 0.4, 1.03
DNW = (XA - 1.37, YA - 1.37, XA + 8.01, YA + PAIR_W + 1.37)
ROW_Y = YA + PAIR_W - 0.42  # MP2 and MDET along the top of the p-well
WELL_GAP = 4.5     # n-well to deep n-well (nwell.7)
YB = DNW[3] + WELL_GAP
YR = YB + 0.83     # diffusion of the t-well row, with its g bus below it
X0 = XA - 0.5      # start of the t-well row, above MP1 so p runs straight up
GX = XA + 2.085    # g trunk, between the two g buses
PF_X = XA + 4.765  # pf riser on met2, right of every clock line
RING_LEFT = grid(DNW[0] + 0.315)  # vdd riser from the n-tap ring, left of MP1
MK_TOP = 17.4      # top of MK, which sets the trkbn line
CB_X, CB_Y = XA + 9.3, 0.64
VSS_X = CB_X - 0.6
VSS_Y = 14.0       # vss line under the substrate devices between the wells

T, B = "top", "bottom"
MT_L = 0.5
ROW_FAST = X0 + 3 * SD + 0.5 + MT_L + 0.27   # MTF and MPU after MP3 and MT
MC_L = 0.3
ROW_MC = ROW_FAST + 3 * SD + 0.3 + 0.27


def gate(length, side=T, offset=0.0, joined=True):
    return (length, side, offset, joined)


# Device table: name, type, x, y, w, gates (length, contact side, contact offset), nets left to right
DEVICES = [
    # T-switch halves share mid and are mirrored about it, so overlap and junctions match
    ("xmb_xma", "n", XA, YA, PAIR_W, [gate(0.15), gate(0.15)], ["samp", "mid", "in"]),
    # MP2 and MDET on the top row; the wider MBB under the gap between them, its gate up through it
    ("xmp2", "n", XA + 1.6, ROW_Y, 0.42, [gate(0.15, None)], ["p", "b"]),
    ("xmbb", "n", XA + 2.215, ROW_Y - 0.27 - 1.0, 1.0, [gate(0.15, None)], ["b", "in"]),
    ("xmdet", "n", XA + 2.83, ROW_Y, 0.42, [gate(1.5)], ["in", "pf"]),
    ("xmw1", "n", XA + 5.35, YA + PAIR_W - 4.0, 4.0, [gate(0.15)], ["b", "pw"]),
    # shunt on the mirror axis, outside the deep n-well because its body is the substrate
    ("xms", "n", XA + 0.44, DNW[1] - RING_OUT - 0.34 - 1.0, 1.0, [gate(0.15)], ["mid", "vss"]),
    ("xmw2", "n", XA + 6.46, DNW[1] - RING_OUT - 0.34 - 0.5, 0.5, [gate(0.15)], ["pw", "vss"]),
    # substrate devices between the wells: MCUT on the vdd riser, MP1 on the p riser, MK and MD1 on the g trunk
    ("xmcut", "n", RING_LEFT - 0.585, 14.4, 3.0, [gate(0.15, B, -0.725)], ["preset", "vdd"]),
    ("xmp1", "n", X0, 14.4, 0.42, [gate(0.15, T, 0.3)], ["p", "b"]),
    ("xmbg", "n", XA + 0.5, 14.4, 2.0, [gate(0.15)], ["b", "vss"]),
    ("xmk", "n", GX - 0.585, MK_TOP - 2.75, 2.75, [gate(0.15, T, -0.3)], ["preset", "g"]),
    ("xmd1", "n", GX + 0.415, 14.4, 2.0, [gate(0.15, B)], ["g", "xd"]),
    ("xmd2", "n", GX + 1.415, 14.4, 1.0, [gate(0.15)], ["xd", "vss"]),
    # n-well on t: MP3 and the switch MT, the fast pair MTF and MPU, and MC
    ("xmp3_xmt", "p", X0, YR, 0.42, [gate(0.5, B, 0.06, False), gate(MT_L, T, joined=False)], ["p", "t", "mtd"]),
    ("xmtf_xmpu", "p", ROW_FAST, YR, 0.84, [gate(0.15, T, -0.255, False), gate(0.15, B, 0.2, False)], ["g", "t", "pf"]),
    ("xmc", "p", ROW_MC, YR, 1.0, [gate(MC_L, B)], ["t", "vdd"]),
    # local clock inverters, each above its own kick capacitor
    ("xkn", "n", 3.5, 14.7, 0.42, [gate(0.15, T, -0.3)], ["vss", "trkbn"]),
    ("xkp", "p", 3.5, 18.3, 0.84, [gate(0.3, B, -0.3)], ["vdd", "trkbn"]),
    ("xin", "n", 7.2, 14.7, 0.42, [gate(0.7, T, -0.24)], ["vss", "trkn"]),
    ("xip", "p", 7.75, 18.3, 0.42, [gate(0.15, B, -0.515)], ["vdd", "trkn"]),
]

# Source and drain columns wired on li only
LI_ONLY = {"xmp3_xmt": ("t",), "xmtf_xmpu": ("t",), "xmc": ("t",), "xmcut": ("preset",), "xmk": ("preset",)}

dev = {}
for name, kind, x, y, w, gates, nets in DEVICES:
    dev[name] = Mos(name, kind, x, y, w, gates, nets, LI_ONLY.get(name, ()))
pair, mp2, mbb, mdet, mw1, ms, mw2 = (dev[n] for n in ("xmb_xma", "xmp2", "xmbb", "xmdet", "xmw1", "xms", "xmw2"))
mcut, mp1, mbg, mk, md1, md2 = (dev[n] for n in ("xmcut", "xmp1", "xmbg", "xmk", "xmd1", "xmd2"))
mt, mtf, mc = (dev[n] for n in ("xmp3_xmt", "xmtf_xmpu", "xmc"))
kn, kp, inv_n, inv_p = (dev[n] for n in ("xkn", "xkp", "xin", "xip"))

# Place Cb beside the devices, since no MIM edge may cross a well, diffusion, tap, poly, li or met1
mim(CB_X, CB_Y, 22.2, 1.2)

# Put the kick capacitors on one vss plate. ckb sits right under its inverter, so the weakly
# driven trkbn stays short. ctrkn is too wide to stand beside ckb within the plate, so it sits
# below, still straight under its inverter. trk and trkb rise along the left edge.
TRKB_X, TRK_X = 0.45, 1.15
CAPS = [("trkbn", 2.74, 10.0, 3.5), ("trkn", 6.6, 6.56, 2.6), ("trk", 2.74, 7.16, 2.0), ("trkb", 2.74, 3.82, 2.5)]
for net, x, y, side in CAPS:
    mim(x, y, side, 0.6)
box("met3", 2.6, 3.68, 9.34, 13.64)
for riser, (net, x, y, side) in ((TRK_X, CAPS[2]), (TRKB_X, CAPS[3])):
    wire("met4", (x + side / 2, y + side / 2), (riser, y + side / 2))
    contact("via3", riser, y + side / 2)

# Draw the deep n-well with its n-well ring and n-tap ring on vdd
isolated_well(*DNW)
x0, y0, x1, y1 = DNW
tap("n", x0 + 0.11, y0 + 0.11, x0 + 0.52, y1 - 0.11)
tap("n", x1 - 0.52, y0 + 0.11, x1 - 0.11, y1 - 0.11)
tap("n", x0 + 0.11, y0 + 0.11, x1 - 0.11, y0 + 0.52, inset=0.6)
tap("n", x0 + 0.11, y1 - 0.52, x1 - 0.11, y1 - 0.11, inset=0.6)
RING_TOP = grid(y1 - 0.315)
ring_right, ring_bottom = grid(x1 - 0.315), grid(y0 + 0.315)
wire("li", (RING_LEFT, ring_bottom), (ring_right, ring_bottom), (ring_right, RING_TOP), (RING_LEFT, RING_TOP), (RING_LEFT, ring_bottom))

# Tap the p-well on pw beside MW1, within 8 um of every n-diffusion in it (LU.2.1)
PW_TAP = (XA + 6.4, YA + 0.5, XA + 6.81, YA + PAIR_W)
tap("p", *PW_TAP)
PW_X = grid((PW_TAP[0] + PW_TAP[2]) / 2)

# Draw the n-well on t and the inverters' n-well on vdd, both 4.5 um clear of the deep n-well
T_TAP = (X0 + 0.3, YR + 1.9, ROW_MC + 0.15 + MC_L, YR + 2.31)
tap("n", *T_TAP)
box("nwell", X0 - 0.18, YB, mc.x + 2 * SD + MC_L + 0.18, T_TAP[3] + 0.18)
V_TAP = (3.5, 19.5, 8.48, 19.91)
tap("n", *V_TAP)
box("nwell", 3.32, YB + 0.03, 8.66, V_TAP[3] + 0.18)

# Tap the substrate to vss along the bottom rail, beside MD2 and under the inverters
RAIL = (2.4, 0.6, VSS_X + 0.2, 1.01)
tap("p", *RAIL)
box("met1", *RAIL)
RAIL_Y = grid((RAIL[1] + RAIL[3]) / 2)
for i in range(int((RAIL[2] - RAIL[0] - 0.4) / 0.5)):
    around("mcon", RAIL[0] + 0.3 + i * 0.5, RAIL_Y, CUT / 2)
BAND_TAP = (XA + 4.5, 14.4, XA + 4.91, 16.4)
tap("p", *BAND_TAP)
LEFT_TAP = (3.4, 13.9, 7.6, 14.31)
tap("p", *LEFT_TAP)

# Wire g on met1: a bus over the p-well gates, a trunk between the wells, a bus under the t-well row
GY = pair.pin()[1]
for device in (pair, mdet, mw1):
    contact("mcon", *device.pin())
wire("met1", (pair.pin()[0], GY), (mdet.pin()[0], GY))

# MW1's gate is t: lift its contact to met4 and run over to Cb's top plate
stack(mw1.pin()[0], GY, "met1", "met4")
wire("met4", (mw1.pin()[0], GY), (CB_X + 0.5, GY))
GY_TOP = mc.pin()[1]
for pin in (mt.pin(0), mtf.pin(1), mc.pin()):
    contact("mcon", *pin)
wire("met1", (mt.pin(0)[0], GY_TOP), (mc.pin()[0], GY_TOP))
wire("met1", (mtf.col("g"), GY_TOP), (mtf.col("g"), YR + 0.2))
wire("met1", (GX, GY), (GX, GY_TOP))
wire("met1", (GX, 16.0), (md1.col("g"), 16.0))

# Join the MP2 and MBB gates to MDET's bar
BAR = (GY - 0.165, GY + 0.165)
for device in (mp2, mbb):
    left, right = device.gates[0]
    box("poly", left, device.y + device.w, right, BAR[1])
box("poly", mp2.gates[0][0], BAR[0], mdet.gates[0][0], BAR[1])

# Reach b with met3 tongues of Cb's bottom plate, one over the p-well and one over MP1 and MBG
B_LOW, B_HIGH = 11.1, 14.6
wire("met1", (mp2.col("b"), ROW_Y + 0.12), (mp2.col("b"), B_LOW))
for x, y in ((mp2.col("b"), B_LOW), (mw1.col("b"), B_LOW), (mbg.col("b"), B_HIGH)):
    stack(x, y, "met1", "met3")
wire("met3", (mp2.col("b"), B_LOW), (CB_X, B_LOW), width=0.5)
wire("met3", (mbg.col("b"), B_HIGH), (CB_X, B_HIGH), width=0.5)
wire("met1", (mp1.col("b"), B_HIGH), (mbg.col("b"), B_HIGH))

# Join the MDET and MBB columns to the switch input below the p-well, away from g
IN_Y = YA - 0.5
wire("met1", (mdet.col("in"), ROW_Y + 0.12), (mdet.col("in"), IN_Y), (pair.col("in"), IN_Y), (pair.col("in"), YA + 0.2))

# Tie MW1's source to the p-well tap
wire("li", (mw1.col("pw"), mw1.y + 2.0), (PW_X, mw1.y + 2.0))

# Cross the g bus with p and pf on met2. p rises on met1 through MP1, pf stays on met2 right of the clocks
LINK_Y = ROW_Y + 0.21
contact("via", mp2.col("p"), LINK_Y)
P_JOG = 13.45
wire("met2", (mp2.col("p"), LINK_Y), (mp2.col("p"), P_JOG), (mp1.col("p"), P_JOG))
contact("via", mp1.col("p"), P_JOG)
P_TOP = mt.pin(1)[1]
wire("met1", (mp1.col("p"), P_JOG), (mp1.col("p"), P_TOP), (mt.pin(1)[0], P_TOP))
contact("mcon", *mt.pin(1))
contact("via", PF_X, LINK_Y)
PF_JOG = YB + 0.1
wire("met2", (PF_X, LINK_Y), (PF_X, PF_JOG), (mtf.col("pf"), PF_JOG), (mtf.col("pf"), YR + 0.42))
contact("via", mtf.col("pf"), YR + 0.42)
PF_TOP = mtf.pin(0)[1]
wire("met1", (mtf.col("pf"), YR + 0.42), (mtf.col("pf"), PF_TOP), (mtf.pin(0)[0], PF_TOP))
contact("mcon", *mtf.pin(0))

# Tie the cascode gate to the ring on vdd
wire("li", md1.pin(), (md1.pin()[0], RING_TOP))
wire("met1", (md1.col("xd"), 15.0), (md2.col("xd"), 15.0))

# Join MCUT to MK on met2 over MP1 and MBG, and cover MCUT and MBG with the low-threshold implant
# Keep the preset node on li under the trkn line, since on met1 there its rise at track
# start couples into trkn, the gate of MD2.
PRESET_Y = 15.4
ends = [(device.col("preset"), device.cut_near("preset", PRESET_Y)) for device in (mcut, mk)]
for x, y in ends:
    stack(x, y, "li", "met2")
wire("met2", ends[0], (ends[0][0], PRESET_Y), (ends[1][0], PRESET_Y), ends[1])
for device in (mcut, mbg):
    box("lvtn", device.x - 0.18, device.y - 0.18, device.x + 2 * SD + 0.15 + 0.18, device.y + device.w + 0.18)

# Collect vss between the wells on met2 under the trunks, then on met1 to the riser by Cb
for device in (mbg, md2):
    wire("met1", (device.col("vss"), 14.6), (device.col("vss"), VSS_Y))
    contact("via", device.col("vss"), VSS_Y)
wire("met2", (mbg.col("vss"), VSS_Y), (md2.col("vss"), VSS_Y))
wire("met1", (md2.col("vss"), VSS_Y), (VSS_X, VSS_Y), (VSS_X, RAIL_Y))
wire("li", (md2.col("vss"), 14.9), (grid((BAND_TAP[0] + BAND_TAP[2]) / 2), 14.9))
for device in (ms, mw2):
    wire("met1", (device.col("vss"), device.y + 0.3), (device.col("vss"), RAIL_Y))

# Take the T-switch terminals out downwards, away from g
SAMP_Y = YA - 0.1
wire("met1", (pair.col("samp"), YA + 0.2), (pair.col("samp"), SAMP_Y))
contact("via", pair.col("samp"), SAMP_Y)
wire("met2", (pair.col("samp"), SAMP_Y), (pair.col("samp"), 0.2))
contact("via", pair.col("in"), IN_Y)
wire("met2", (pair.col("in"), IN_Y), (pair.col("in"), 0.2))
wire("met1", (pair.col("mid"), YA + 0.2), (pair.col("mid"), ms.y + ms.w - 0.2))

# Run pw down to MW2, and trkb on li to the shunt and the well switch
wire("met1", (PW_X, YA + 0.8), (PW_X, mw2.y + mw2.w - 0.2))
contact("mcon", PW_X, YA + 0.8)
TRKB_Y = ms.pin()[1]
wire("li", (XA - 0.1, TRKB_Y), (mw2.pin()[0], TRKB_Y))
contact("mcon", XA - 0.1, TRKB_Y)
contact("via", XA - 0.8, TRKB_Y)
wire("met1", (XA - 0.8, TRKB_Y), (XA - 0.1, TRKB_Y))
wire("met2", (TRKB_X, TRKB_Y), (XA - 0.8, TRKB_Y))

# Join t on li above the t-well row and lift it to Cb's top plate on met4
T_LINK = YR + 1.6
for device in (mt, mtf, mc):
    wire("li", (device.col("t"), YR + 0.3), (device.col("t"), T_LINK))
wire("li", (mt.col("t"), T_LINK), (mc.col("t"), T_LINK))
T_TAP_Y = grid((T_TAP[1] + T_TAP[3]) / 2)
wire("li", (mtf.col("t"), T_LINK), (mtf.col("t"), T_TAP_Y))
T_STACK = mc.col("t") - 0.4
stack(T_STACK, T_TAP_Y, "li", "met4")
wire("met4", (T_STACK, T_TAP_Y), (CB_X + 0.5, T_TAP_Y))

# Draw RMT under Cb, over its own p-well on b in a second deep n-well 6.3 um from the first
# (dnwell.3). The p-well's tap faces the b tongue over MP1 and MBG, and both heads face the
# t-well row. Its wires cross Cb's edge on met2 only.
RMT_LENGTH = 470.0
RMT_LEGS = 26
# Outer height for RMT_LENGTH as Magic measures it: the centre line between the marker's ends,
# less half a square at each corner
RMT_HEIGHT = grid((RMT_LENGTH + 2 * RMT_HEAD + (RMT_LEGS - 1) * (2 * RMT_WIDTH - RMT_PITCH)) / RMT_LEGS)
RMT_X = DNW[2] + 6.3 + RING_IN + 0.17 + 0.41 + 0.48  # past the p-well's tap (poly.9)
RMT_Y = grid(CB_Y + (22.2 - RMT_HEIGHT) / 2)
RMT_RIGHT = RMT_X + (RMT_LEGS - 1) * RMT_PITCH + RMT_WIDTH
RMT_DEEP_WELL = (DNW[2] + 6.3, RMT_Y - 0.2 - RING_IN, RMT_RIGHT + 0.2 + RING_IN, RMT_Y + RMT_HEIGHT + 0.2 + RING_IN)
isolated_well(*RMT_DEEP_WELL)
(G_HEAD, MTD_HEAD), NECK = resistor(RMT_X, RMT_Y, RMT_LEGS, RMT_HEIGHT)
x0, y0, x1, y1 = RMT_DEEP_WELL
B_TAP = (x0 + RING_IN + 0.17, RMT_Y, x0 + RING_IN + 0.58, RMT_Y + RMT_HEIGHT)
B_TAP_X = grid((B_TAP[0] + B_TAP[2]) / 2)
B_TAP_Y = min(tap("p", *B_TAP), key=lambda y: abs(y - B_HIGH))
RMT_RING_X = min(tap("n", x0 + 0.11, y1 - 0.52, x1 - 0.11, y1 - 0.11, inset=0.6), key=lambda x: abs(x - x0 - 0.6))
RMT_RING_Y = grid(y1 - 0.315)

# Tie the p-well to the b tongue, on met2 under Cb's edge
stack(B_TAP_X, B_TAP_Y, "li", "met2")
wire("met2", (B_TAP_X, B_TAP_Y), (CB_X - 0.35, B_TAP_Y))
contact("via2", CB_X - 0.35, B_TAP_Y)

# Take g to its head straight from the bus under the t-well row, and mtd over the row and the resistor
HEAD_Y = NECK + 0.17
for x in (G_HEAD, MTD_HEAD):
    stack(x, HEAD_Y, "li", "met2")
G_VIA_X = PF_X + 0.6  # right of the pf riser
wire("met1", (mc.pin()[0], GY_TOP), (G_VIA_X, GY_TOP))
contact("via", G_VIA_X, GY_TOP)
wire("met2", (G_VIA_X, GY_TOP), (G_HEAD, GY_TOP), (G_HEAD, HEAD_Y))
MTD_Y = YR + 1.4
contact("via", mt.col("mtd"), YR + 0.21)
wire("met2", (mt.col("mtd"), YR + 0.21), (mt.col("mtd"), MTD_Y), (MTD_HEAD, MTD_Y), (MTD_HEAD, HEAD_Y))

# Draw the vdd rail and tie the n-taps to it
VDD_Y = 22.1
box("met1", 0.2, VDD_Y - 0.2, VSS_X, VDD_Y + 0.2)
wire("met1", (mc.col("vdd"), YR + 0.9), (mc.col("vdd"), VDD_Y))
V_TAP_Y = grid((V_TAP[1] + V_TAP[3]) / 2)
contact("mcon", 6.0, V_TAP_Y)
wire("met1", (6.0, V_TAP_Y), (6.0, VDD_Y))
wire("li", (kp.col("vdd"), 19.0), (kp.col("vdd"), V_TAP_Y))
wire("li", (inv_p.col("vdd"), 18.6), (inv_p.col("vdd"), V_TAP_Y))
wire("met1", (RING_LEFT, VDD_Y), (RING_LEFT, RING_TOP))
contact("mcon", RING_LEFT, RING_TOP)
stack(RMT_RING_X, RMT_RING_Y, "li", "met2")
wire("met2", (RMT_RING_X, RMT_RING_Y), (VSS_X - 0.2, RMT_RING_Y))
contact("via", VSS_X - 0.2, RMT_RING_Y)

# Wire the inverter inputs on li between the gate bars, 0.3 um clear of the outputs
wire("li", kn.pin(), kp.pin())
wire("li", inv_n.pin(), inv_p.pin())
for device in (kn, inv_n):
    wire("li", (device.col("vss"), 14.8), (device.col("vss"), 14.1))
wire("met1", (kn.col("trkbn"), 14.9), (kn.col("trkbn"), 19.0))
wire("met1", (inv_n.col("trkn"), 14.9), (inv_n.col("trkn"), 18.5))

# Tie the kick capacitors' vss plate to the tap under the inverters and to the rail
stack(6.6, 14.105, "li", "met3")
box("met3", 6.35, 13.5, 6.85, 14.4)
stack(6.6, RAIL_Y, "met1", "met3")
box("met3", 6.35, 0.755, 6.85, 3.8)

# Drop trkbn and trkn straight onto their kick capacitors
KICK_Y = 15.35
for x, (net, left, bottom, side) in ((kn.col("trkbn"), CAPS[0]), (inv_n.col("trkn"), CAPS[1])):
    stack(x, KICK_Y, "met1", "met4")
    wire("met4", (x, KICK_Y), (x, bottom + side - 0.5))

# Run the clock lines on met2 between the wells, with vdd shields between trk, trkn and trkbn
TRK_Y, SHIELD_A, TRKN_Y, SHIELD_B, TRKBN_Y = 15.9, 16.425, 16.95, 17.34, mk.pin()[1]
TRKB_PORT = 17.2
stack(kn.pin()[0], TRKB_PORT, "li", "met2")
wire("met2", (TRKB_X, TRKB_PORT), (kn.pin()[0], TRKB_PORT))
contact("via2", TRKB_X, TRKB_PORT)
wire("met3", (TRKB_X, TRKB_PORT), (TRKB_X, TRKB_Y))
contact("via2", TRKB_X, TRKB_Y)

stack(inv_n.pin()[0], TRK_Y, "li", "met2")
wire("li", inv_n.pin(), (inv_n.pin()[0], TRK_Y), width=0.25)
wire("met1", mp1.pin(), (mp1.pin()[0], TRK_Y))
contact("mcon", *mp1.pin())
contact("via", mp1.pin()[0], TRK_Y)
contact("mcon", *mcut.pin())
wire("met1", mcut.pin(), (mcut.pin()[0], TRK_Y))
contact("via_narrow", mcut.pin()[0], TRK_Y)
wire("met2", (TRK_X, TRK_Y), (mp1.pin()[0], TRK_Y))
contact("via2", TRK_X, TRK_Y)
wire("met3", (TRK_X, TRK_Y), (TRK_X, CAPS[2][2] + 1.0))

for device in (mbg, md2):
    contact("mcon", *device.pin())
    wire("met1", device.pin(), (device.pin()[0], TRKN_Y))
for x in (inv_n.col("trkn"), mbg.pin()[0], md2.pin()[0]):
    contact("via_narrow", x, TRKN_Y)
wire("met2", (inv_n.col("trkn"), TRKN_Y), (md2.pin()[0], TRKN_Y))

contact("mcon", *mk.pin())
contact("via_narrow", *mk.pin())
contact("via_narrow", kn.col("trkbn"), TRKBN_Y)
wire("met2", (kn.col("trkbn"), TRKBN_Y), (mk.pin()[0], TRKBN_Y))

wire("met2", (4.4, SHIELD_A), (XA + 4.3, SHIELD_A), width=0.2)
wire("met2", (4.4, SHIELD_B), (XA + 1.2, SHIELD_B), width=0.2)
for y in (SHIELD_A, SHIELD_B):
    contact("via_narrow", RING_LEFT, y)

# Label the ports
label("met2", pair.col("in"), 0.35, "in")
label("met2", pair.col("samp"), 0.35, "samp")
label("met2", TRK_X + 0.5, TRK_Y, "trk")
label("met2", TRKB_X + 0.5, TRKB_PORT, "trkb")
label("met1", 1.0, VDD_Y, "vdd")
label("met1", RAIL[0] + 0.2, RAIL_Y, "vss")

# Name the wells by their flattened nets for layout/amux_sw_wells.py
label("nwell", RING_LEFT, YA, "vdd")
label("nwell", 4.0, V_TAP[1], "vdd")
label("nwell", T_TAP[0] + 0.2, T_TAP[1], "xboot_t")
label("pwell", PW_X, YA, "pw")
label("nwell", RMT_DEEP_WELL[0], RMT_Y, "vdd")
label("pwell", B_TAP_X, RMT_Y, "xboot_b")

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
