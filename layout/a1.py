import os

import pya

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("a1")
variants = {}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vline(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, y, x1, x2, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(*LABELS[layer])).insert(pya.DText(text, x, y))


def place(name, x, y, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        # a pcell that fails draws nothing, and KLayout would still write the file
        if cell is None or cell.bbox().empty():
            raise RuntimeError(f"SG13_dev {name} {params} drew nothing")
        variants[key] = cell
    top.insert(pya.DCellInstArray(variants[key].cell_index(), pya.DTrans(x, y)))


def via(x, y, bottom, top_layer, columns=1, rows=1):
    place("via_stack", x, y, b_layer=bottom, t_layer=top_layer,
          vn_columns=columns, vn_rows=rows)
    # a lone 1x1 pad on an inner metal is under the minimum area (Mn.d)
    if columns == 1 and rows == 1 and bottom.startswith("Metal"):
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
            rect(metal, x - 0.15, y - 0.3, x + 0.15, y + 0.3)


# mos pcells, w and l in um, placed by the lower left corner of Activ

def pitch(l):
    return l + 0.38


def strips(x, ng, l):
    return [x + 0.15 + i * pitch(l) for i in range(ng + 1)]


def mos(kind, x, y, w, l, ng):
    place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    return strips(x, ng, l)


# the pcells draw no gate contact, so a poly bar 0.4 um off Activ joins the fingers
def gate_bar(x, y, w, l, ng, side, contacts):
    first = x + 0.34
    last = first + (ng - 1) * pitch(l) + l
    if side == "top":
        near, far = y + w + 0.18, y + w + 0.7
        centre = y + w + 0.55
    else:
        near, far = y - 0.18, y - 0.7
        centre = y - 0.55
    for i in range(ng):
        rect("GatPoly", first + i * pitch(l), near, first + i * pitch(l) + l, far)
    rect("GatPoly", first, centre - 0.15, last, centre + 0.15)
    for cx in contacts:
        via(cx, centre, "GatPoly", "Metal1")
    return centre


# In each channel one row reaches its Metal2 tracks on Metal1 and the other on Metal3, so
# the stubs of the two rows never meet whatever their x.
def m1_to(x, y_from, y_to):
    vline("Metal1", x, y_from, y_to, 0.16)
    via(x, y_to, "Metal1", "Metal2")


def m3_to(x, y_from, y_to):
    via(x, y_from, "Metal1", "Metal3")
    vline("Metal3", x, y_from, y_to, 0.29)
    via(x, y_to, "Metal2", "Metal3")


def ptap(x, y):
    place("ptap1", x - 0.39, y - 0.39)


# 1 um wide for NBL.a
def ntap(x, y):
    place("ntap1", x - 0.5, y - 0.5, w="1u", l="1u")


# rows and tracks (y)
RES_Y = 0.0
RES_L = 11.92
NMOS_Y = 17.0
PAIR_Y = 26.2
TAIL_Y = 35.9
TRACK = {
    "s4": 13.1, "s3": 13.7, "g_o1": 14.3, "s6": 14.9, "g_d1": 15.5,
    "o1": 23.9, "out": 24.5, "d1": 25.1,
    "inp": 33.1, "inn": 33.7, "tail": 34.3, "n7": 34.9,
    "pg": 41.45,
    "pg_enable": 43.5, "pbias": 44.1, "enb_low": 44.7, "en": 48.6, "enb": 49.2,
}
WIDTH = 0.3
RAIL_BOTTOM = (-2.6, -1.8)
RAIL_TOP = (42.0, 42.9)
SPINE_X = -22.15
CAP_X, CAP_Y, CAP_SIDE = 26.1, -2.0, 55.4

# degeneration resistors, D R6a R3 R4 R6b D, one 0.36 um poly gap apart
res_names = ["dummy", "r6", "r3", "r4", "r6", "dummy"]
res_x = [-6.9 + 2.36 * k for k in range(6)]
for name, x in zip(res_names, res_x):
    place("rppd", x, RES_Y, w="2u", l=f"{RES_L:g}u")
head_low = (RES_Y - 0.43, RES_Y - 0.13)
head_high = (RES_Y + RES_L + 0.13, RES_Y + RES_L + 0.43)
rect("Metal1", -7.75, head_low[0], 7.75, head_low[1])
for x in (-7.6, 0.0, 7.6):
    vline("Metal1", x, RAIL_BOTTOM[0], head_low[1], 0.3)
rect("Metal1", -7.75, head_high[0], res_x[0] + 1.0, head_high[1])
rect("Metal1", res_x[5] + 1.0, head_high[0], 7.75, head_high[1])
vline("Metal1", -7.6, head_low[0], head_high[1], 0.3)
vline("Metal1", 7.6, head_low[0], head_high[1], 0.3)
head_centre = (head_high[0] + head_high[1]) / 2
for name, x in zip(res_names, res_x):
    if name != "dummy":
        m3_to(x + 1.0, head_centre, TRACK["s6" if name == "r6" else name.replace("r", "s")])

# bottom rail with its ties
rect("Metal1", SPINE_X - 0.15, RAIL_BOTTOM[0], 11.14, RAIL_BOTTOM[1])
for x in (-6.0, -3.0, 0.0, 3.0, 6.0):
    ptap(x, -2.2)
label("Metal1", "vssa", 0.0, -2.2)

# mirror and second stage, D C A B C C B A C D (A xm3, B xm4, C xm6, 12 um ng=2 each)
nmos_order = "DCABCCBACD"
drain_net = {"A": "d1", "B": "o1", "C": "out"}
gate_net = {"A": "g_d1", "B": "g_d1", "C": "g_o1"}
source_net = {"A": "s3", "B": "s4", "C": "s6"}
for k, role in enumerate(nmos_order):
    x = -10.245 + 2.07 * k
    source_left, drain, source_right = mos("nmos", x, NMOS_Y, 12, 0.4, 2)
    pad_y = gate_bar(x, NMOS_Y, 6, 0.4, 2, "bottom", [drain])
    if role == "D":
        for sx in (source_left, source_right):
            vline("Metal1", sx, pad_y - 0.08, NMOS_Y, 0.16)
        rect("Metal1", source_left - 0.08, pad_y - 0.08, source_right + 0.08, pad_y + 0.08)
        rect("Metal1", source_left - 0.08, NMOS_Y + 5.95, source_right + 0.08, NMOS_Y + 6.25)
        outer = source_left if k == 0 else source_right
        edge = -10.84 if k == 0 else 10.84
        hline("Metal1", NMOS_Y + 3.0, edge, outer, 0.3)
        continue
    m1_to(drain, NMOS_Y + 6, TRACK[drain_net[role]])
    m1_to(drain, pad_y, TRACK[gate_net[role]])
    for sx in (source_left, source_right):
        m1_to(sx, NMOS_Y, TRACK[source_net[role]])

# mirror ties, with more ties down to the rail
for side in (-1, 1):
    ptap(side * 10.99, NMOS_Y + 3.0)
    for y in (2.0, 8.0, 14.0):
        ptap(side * 10.99, y)
    vline("Metal1", side * 10.99, RAIL_BOTTOM[0], NMOS_Y + 3.39, 0.3)

# gate tracks joined to the drain tracks over the dummies
for side in (-1, 1):
    for x, low, high in ((8.7, "g_d1", "d1"), (9.9, "g_o1", "o1")):
        via(side * x, TRACK[low], "Metal2", "Metal3")
        vline("Metal3", side * x, TRACK[low], TRACK[high], 0.29)
        via(side * x, TRACK[high], "Metal2", "Metal3")

# input pair, D A B B A D (A xm1, B xm2, 11.2 um ng=2 each) in the tail well
pair_order = "DABBAD"
for k, role in enumerate(pair_order):
    x = -7.905 + 2.67 * k
    source_left, drain, source_right = mos("pmos", x, PAIR_Y, 11.2, 0.7, 2)
    pad_y = gate_bar(x, PAIR_Y, 5.6, 0.7, 2, "top", [drain])
    if role == "D":
        rect("Metal1", source_left - 0.08, PAIR_Y - 0.25, source_right + 0.08, PAIR_Y + 0.05)
        m1_to(drain, pad_y, TRACK["tail"])
    else:
        m3_to(drain, PAIR_Y + 0.25, TRACK["d1" if role == "A" else "o1"])
        m1_to(drain, pad_y, TRACK["inn" if role == "A" else "inp"])
    for sx in (source_left, source_right):
        m1_to(sx, PAIR_Y + 5.6, TRACK["tail"])
for side in (-1, 1):
    ntap(side * 9.2, PAIR_Y + 2.8)
    m1_to(side * 9.2, PAIR_Y + 2.8, TRACK["tail"])
rect("NWell", -9.94, PAIR_Y - 0.31, 9.94, PAIR_Y + 5.91)

# cascode xm8 in its own well on n7
XM8_X = 12.5
xm8 = mos("pmos", XM8_X, PAIR_Y, 44.8, 0.7, 8)
pad_y = gate_bar(XM8_X, PAIR_Y, 5.6, 0.7, 8, "top", xm8[1::2])
for i, sx in enumerate(xm8):
    if i % 2:
        m3_to(sx, PAIR_Y + 0.25, TRACK["out"])
        m1_to(sx, pad_y, TRACK["inp"])
    else:
        m1_to(sx, PAIR_Y + 5.6, TRACK["n7"])
ntap(22.7, PAIR_Y + 2.8)
m1_to(22.7, PAIR_Y + 2.8, TRACK["n7"])
rect("NWell", XM8_X - 0.31, PAIR_Y - 0.31, 23.44, PAIR_Y + 5.91)

# tail and output sources, D xm5 xm7 xm7 xm5 D (50 um ng=10 halves)
tail_row = [("D", -19.905), ("xm5", -18.515), ("xm7", -9.205), ("xm7", 0.105), ("xm5", 9.415),
            ("D", 18.725)]
for role, x in tail_row:
    if role == "D":
        left, right = mos("pmos", x, TAIL_Y, 5, 0.5, 1)
        pad_y = gate_bar(x, TAIL_Y, 5, 0.5, 1, "top", [x + 0.59])
        for sx, start in ((left, TAIL_Y + 5), (right, TAIL_Y + 5), (x + 0.59, pad_y)):
            vline("Metal1", sx, start, RAIL_TOP[0] + 0.1, 0.16)
        continue
    fingers = mos("pmos", x, TAIL_Y, 50, 0.5, 10)
    pad_y = gate_bar(x, TAIL_Y, 5, 0.5, 10, "top", fingers[1::2])
    for i, sx in enumerate(fingers):
        if i % 2:
            m3_to(sx, TAIL_Y + 0.25, TRACK["tail" if role == "xm5" else "n7"])
            via(sx, pad_y, "Metal1", "Metal2")
            rect("Metal1", sx - 0.25, pad_y - 0.105, sx + 0.25, pad_y + 0.105)
        else:
            vline("Metal1", sx, TAIL_Y + 5, RAIL_TOP[0] + 0.1, 0.16)
rect("Metal1", -20.3, RAIL_TOP[0] - 0.1, 20.3, RAIL_TOP[1])
# the well of the enable switches makes its own buried layer, so a tie sits inside that
for x in (-18.0, -14.3, -6.0, 0.0, 6.0, 12.0, 18.0):
    ntap(x, (RAIL_TOP[0] + RAIL_TOP[1]) / 2)
label("Metal1", "vdda", 0.0, (RAIL_TOP[0] + RAIL_TOP[1]) / 2)

# enable: inverter, bias switch and the pull-ups of pg
ENABLE_TOP = 47.3
enable = [
    # name, kind, Activ x, w, left strip net, right strip net, gate net
    ("xinvn", "nmos", -19.3, 0.5, "vssa", "enb_low", "en"),
    ("xsbn", "nmos", -17.9, 2.0, "pg_enable", "pbias", "en"),
    ("xoffp", "pmos", -14.7, 1.0, "vdda", "pg_enable", "en"),
    ("xinvp", "pmos", -13.1, 1.0, "vdda", "enb_low", "en"),
]
for name, kind, x, w, left_net, right_net, gate in enable:
    y = ENABLE_TOP - w
    left, right = mos(kind, x, y, w, 0.13, 1)
    pad_y = gate_bar(x, y, w, 0.13, 1, "top", [x + 0.405])
    m1_to(x + 0.405, pad_y, TRACK[gate])
    for sx, net in ((left, left_net), (right, right_net)):
        if net == "vdda":
            vline("Metal1", sx, y, RAIL_TOP[1] - 0.1, 0.16)
        elif net == "vssa":
            hline("Metal1", y + 0.25, SPINE_X - 0.15, sx, 0.2)
        else:
            m1_to(sx, y, TRACK[net])
# The pmos half of the bias switch is five 2 um fingers, because at slow_cold both halves are
# barely on and 2 um left pg lagging pbias enough to cost 8 dB of supply rejection at 1 MHz.
XSBP_X = -11.4
fingers = mos("pmos", XSBP_X, ENABLE_TOP - 2.0, 10, 0.13, 5)
gate_contacts = [XSBP_X + 0.405 + k * pitch(0.13) for k in (0, 2, 4)]
pad_y = gate_bar(XSBP_X, ENABLE_TOP - 2.0, 2.0, 0.13, 5, "top", gate_contacts)
for x in gate_contacts:
    m1_to(x, pad_y, TRACK["enb"])
for i, sx in enumerate(fingers):
    m1_to(sx, ENABLE_TOP - 2.0, TRACK["pg_enable" if i % 2 else "pbias"])
ptap(-20.01, ENABLE_TOP - 0.45)
vline("Metal1", SPINE_X, RAIL_BOTTOM[0], ENABLE_TOP - 0.05, 0.3)
rect("NWell", -16.7, RAIL_TOP[0], XSBP_X + 3.3, ENABLE_TOP + 0.31)
rect("NWell", -20.3, TAIL_Y - 0.31, 20.3, RAIL_TOP[1] + 0.5)

# pg down to the gates of xm5 and xm7
vline("Metal2", -16.9, TRACK["pg"], TRACK["pg_enable"], 0.3)
# enb from the inverter to the enable gate of xsbp and to xoffn
via(-11.9, TRACK["enb_low"], "Metal2", "Metal3")
vline("Metal3", -11.9, TRACK["enb_low"], TRACK["enb"], 0.29)
via(-11.9, TRACK["enb"], "Metal2", "Metal3")

# o1 pull-down
XOFF_X, XOFF_Y = 11.9, NMOS_Y + 2.7
source, drain = mos("nmos", XOFF_X, XOFF_Y, 0.5, 0.13, 1)
pad_y = gate_bar(XOFF_X, XOFF_Y, 0.5, 0.13, 1, "bottom", [XOFF_X + 0.405])
hline("Metal1", XOFF_Y + 0.25, 10.84, source, 0.2)
m1_to(drain, XOFF_Y + 0.5, TRACK["o1"])
via(XOFF_X + 0.405, pad_y, "Metal1", "Metal4")
rect("Metal1", XOFF_X + 0.155, pad_y - 0.105, XOFF_X + 0.655, pad_y + 0.105)
vline("Metal4", XOFF_X + 0.405, pad_y, TRACK["enb"], 0.3)
via(XOFF_X + 0.405, TRACK["enb"], "Metal2", "Metal4")

# nulling resistor, o1 at its top head, cz at the bottom one
RZ_X, RZ_Y, RZ_L = 14.5, 5.0, 15.5
place("rppd", RZ_X, RZ_Y, w="2u", l=f"{RZ_L:g}u")
m1_to(RZ_X + 1.0, RZ_Y + RZ_L + 0.28, TRACK["o1"])
rect("Metal1", RZ_X + 0.02, RZ_Y - 0.43, 24.2, RZ_Y - 0.13)

# Miller capacitor, cz on the top plate and out on the bottom plate
place("cmim", CAP_X, CAP_Y, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
CZ_Y = RZ_Y - 0.28
via(24.0, CZ_Y, "Metal1", "TopMetal1", 2, 2)
rect("TopMetal1", 24.0, CZ_Y - 0.82, CAP_X + 0.4, CZ_Y + 0.82)
via(24.3, TRACK["out"], "Metal2", "Metal5", 2, 2)
rect("Metal5", 24.3, TRACK["out"] - 0.3, CAP_X, TRACK["out"] + 0.3)

# tracks
extent = {
    "s4": (-4.03, 4.03), "s3": (-6.1, 6.1), "s6": (-8.17, 8.17),
    "g_o1": (-10.05, 10.05), "g_d1": (-8.85, 8.85),
    "out": (-7.4, 24.3), "o1": (-10.05, 15.65), "d1": (-8.85, 8.85),
    "inp": (-1.5, 20.36), "inn": (-4.15, 4.15), "tail": (-17.6, 17.6), "n7": (-8.3, 22.85),
    "pg": (-18.0, 17.6), "pg_enable": (-17.9, XSBP_X + 2.8), "pbias": (-17.4, XSBP_X + 2.6),
    "enb_low": (-18.8, -11.75), "en": (-19.05, -12.55), "enb": (-16.05, 12.455),
}
for net, (x1, x2) in extent.items():
    hline("Metal2", TRACK[net], x1, x2, WIDTH)
for net, x in (("inp", -1.0), ("inn", -3.5), ("out", 22.0), ("en", -18.0), ("pbias", -16.5)):
    label("Metal2", net, x, TRACK[net])

# written whole or not at all
options = pya.SaveLayoutOptions()
options.format = "GDS2"
partial = output + ".part"
layout.write(partial, options)
os.replace(partial, output)
