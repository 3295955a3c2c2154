import klayout.db as db

try:
    path = output
except NameError:
    raise RuntimeError("alpha_ladder.py: run with -rd output=FILE.gds")

library = db.Library.library_by_name("SG13_dev")
if library is None:
    raise RuntimeError("alpha_ladder.py: library SG13_dev not found (is KLAYOUT_PATH set?)")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("alpha_ladder")

POLY = layout.layer(5, 0)
METAL1 = layout.layer(8, 0)
METAL2 = layout.layer(10, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
LABELS = {1: layout.layer(8, 25), 2: layout.layer(10, 25), 3: layout.layer(30, 25)}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None or cell.bbox().empty():
        raise RuntimeError(f"alpha_ladder.py: PCell {name} {params} drew nothing")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def via(bottom, upper, x, y):
    place("via_stack", {"b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1}, x, y)


def label(metal, text, x, y):
    top.shapes(LABELS[metal]).insert(db.DText(text, db.DTrans(x, y)))


# resistor row
# Position 0 and 23 are dummies. Unit k has its halves at positions 12 - k and 11 + k, the
# same distance either side of the row centre, so a linear gradient leaves every unit equal:
#   D 11a 10b 9a 8b 7a 6b 5a 4b 3a 2b 1a | 1b 2a 3b 4a 5b 6a 7b 8a 9b 10a 11b D
# Half a runs from t(k-1) to hk and half b from hk to tk (t0 is foot, t11 is top). Every
# midpoint hk is on the lower heads, and odd units have half a on the left, so each tap
# joins two neighbouring upper heads.
PITCH = 2.36
BODY_W = 2.0
BODY_L = 2.63
RPPD = {"w": "2u", "l": "2.63u"}

ORDER = [None]
for unit in range(11, 0, -1):
    ORDER.append((unit, "a" if unit % 2 else "b"))
for unit in range(1, 12):
    ORDER.append((unit, "b" if unit % 2 else "a"))
ORDER.append(None)

# a linear gradient cancels only if both halves of a unit sit at mirrored positions
for unit in range(1, 12):
    first, second = [index for index, half in enumerate(ORDER) if half and half[0] == unit]
    if first + second != len(ORDER) - 1:
        raise RuntimeError(f"alpha_ladder.py: unit {unit} is not mirrored about the row centre")


def tap_name(k):
    return {0: "foot", 11: "top"}.get(k, f"t{k}")


def upper_net(half):
    if half is None:
        return "vssa"
    unit, side = half
    return tap_name(unit - 1 if side == "a" else unit)


def left(index):
    return index * PITCH


def centre(index):
    return left(index) + BODY_W / 2


for index, half in enumerate(ORDER):
    place("rppd", RPPD, left(index), 0)

# rppd heads are Metal1 bars 0.3 um tall, 0.02 um in from the body edges
LOW_HEAD = (-0.43, -0.13)
HIGH_HEAD = (BODY_L + 0.13, BODY_L + 0.43)

# taps: one bar over each pair of upper heads
upper = [upper_net(half) for half in ORDER]
runs = []
for index, net in enumerate(upper):
    if runs and runs[-1][0] == net and net != "vssa":
        runs[-1][2] = index
    else:
        runs.append([net, index, index])
for net, first, last in runs:
    rect(METAL1, left(first) + 0.02, HIGH_HEAD[0], left(last) + BODY_W - 0.02, HIGH_HEAD[1])

# midpoints: one return per unit under the row
# Each return carries the ladder current, so every unit must get the same wire. Unit k runs on its
# own level, 11 - k below the row: Metal1 drops under both lower heads, Metal2 from the left drop
# out to a turn, and Metal3 back over it to the right drop. A deeper unit turns further right, by
# as much lane as its longer drops add.
DROP_W = 1.7
# just under 0.39 um, above which Metal2 and Metal3 need the wide-line space
LANE_W = 0.38
LANE_PITCH = 0.6
LANE_TOP = LOW_HEAD[0] - 0.2
VIA = 0.19
VIA_SPACE = 0.22
VIA_COUNT = 4
VIA_ROW = VIA_COUNT * VIA + (VIA_COUNT - 1) * VIA_SPACE
TURN_GAP = 0.3

# drop against lane resistance per um, at the extraction's 110 and 88 mohm per square
DROP_PER_LANE = (0.110 / DROP_W) / (0.088 / LANE_W)

VIA1 = layout.layer(19, 0)
VIA2 = layout.layer(29, 0)


def via_row(layer, x, y):
    for number in range(VIA_COUNT):
        x1 = x - VIA_ROW / 2 + number * (VIA + VIA_SPACE)
        rect(layer, x1, y - VIA / 2, x1 + VIA, y + VIA / 2)


def level(unit):
    return LANE_TOP - LANE_W / 2 - (11 - unit) * LANE_PITCH


outer_turn = centre(1) - DROP_W / 2 - TURN_GAP - VIA_ROW / 2 - 0.14
for unit in range(1, 12):
    y = level(unit)
    near, far = centre(12 - unit), centre(11 + unit)
    turn = round(outer_turn + (level(11) - y) * DROP_PER_LANE, 2)
    lane = (y - LANE_W / 2, y + LANE_W / 2)

    for x in (near, far):
        rect(METAL1, x - DROP_W / 2, lane[0], x + DROP_W / 2, LOW_HEAD[1])
        via_row(VIA1, x, y)
    rect(METAL2, turn - DROP_W / 2, lane[0], near + DROP_W / 2, lane[1])
    rect(METAL2, far - DROP_W / 2, lane[0], far + DROP_W / 2, lane[1])
    rect(METAL3, turn - DROP_W / 2, lane[0], far + DROP_W / 2, lane[1])
    via_row(VIA2, turn, y)
    via_row(VIA2, far, y)

# transmission gates, one column per tap
Y_N = 3.8
Y_P = Y_N + 3.0
INVERTER = 1.1
Y_PAD = Y_N + 2.6
Y_BUS = Y_N + 2.22
Y_RAIL_SS = Y_N + 0.74
Y_NTAP = Y_P + 1.3
Y_TOP = Y_P + 2.45

columns = []
for net, first, last in runs:
    if net in ("vssa", "foot"):
        continue
    # top has a single head, so its column leans over the right dummy
    if net == "top":
        columns.append((net, "sel11", left(first) + 0.5))
    else:
        columns.append((net, "sel" + net[1:], (left(first) + left(last) + BODY_W) / 2 - 1.0))

for net, select, x in columns:
    xi = x + INVERTER

    # devices
    place("nmos", {"w": "2u", "l": "0.13u", "ng": 1}, x, Y_N)
    place("nmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, xi, Y_N + 1.5)
    place("pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, x, Y_P)
    place("pmos", {"w": "0.5u", "l": "0.13u", "ng": 1}, xi, Y_P)
    place("ptap1", {}, xi + 0.03, Y_N + 0.35)
    place("ntap1", {"w": "1u", "l": "0.78u"}, x + 0.4, Y_NTAP)

    # ladder node to both sources, on the inner strips
    rect(METAL1, x + 0.58, HIGH_HEAD[1] - 0.1, x + 0.74, Y_N + 0.1)
    rect(METAL1, x + 0.58, Y_N + 1.9, x + 0.74, Y_P + 0.1)

    # common tap from both drains on the outer strips, so that no other net runs beside it
    rect(METAL1, x + 0.07, Y_N + 1.9, x + 0.23, Y_P + 0.1)
    via("Metal1", "Metal3", x + 0.15, Y_BUS)
    rect(METAL2, x + 0.005, Y_BUS - 0.25, x + 0.295, Y_BUS + 0.25)

    # select: nmos gates joined by a poly bar, up to the inverter's pmos gate
    rect(POLY, x + 0.34, Y_N + 2.1, xi + 0.47, Y_N + 2.3)
    rect(POLY, xi + 0.34, Y_N + 2.1, xi + 0.47, Y_P - 0.1)
    rect(POLY, xi + 0.4, Y_PAD - 0.1, xi + 0.7, Y_PAD + 0.1)
    via("GatPoly", "Metal1", xi + 0.85, Y_PAD)
    via("Metal1", "Metal2", xi + 0.85, Y_PAD)
    rect(METAL1, xi + 0.705, Y_PAD - 0.2, xi + 0.995, Y_PAD + 0.2)
    rect(METAL2, xi + 0.75, Y_PAD - 0.1, xi + 0.95, Y_TOP)
    label(2, select, xi + 0.85, Y_TOP - 0.1)

    # inverted select to the pmos gate, contacted on the side away from the tap
    rect(METAL1, xi + 0.07, Y_N + 1.9, xi + 0.23, Y_P + 0.1)
    rect(POLY, x + 0.34, Y_P + 0.6, x + 0.47, Y_P + 0.9)
    rect(POLY, x + 0.34, Y_P + 0.7, x + 0.9, Y_P + 0.9)
    via("GatPoly", "Metal1", x + 0.9, Y_P + 0.8)
    rect(METAL1, x + 0.77, Y_P + 0.7, xi + 0.23, Y_P + 0.9)
    rect(METAL1, xi + 0.07, Y_P + 0.4, xi + 0.23, Y_P + 0.9)

    # inverter supplies
    rect(METAL1, xi + 0.58, Y_N + 0.9, xi + 0.74, Y_N + 1.6)
    via("Metal1", "Metal2", xi + 0.42, Y_RAIL_SS)
    rect(METAL1, xi + 0.58, Y_P + 0.4, xi + 0.74, Y_NTAP + 0.2)

first_x = columns[0][2]
last_x = columns[-1][2]
rect(METAL3, first_x + 0.15, Y_BUS - 0.1, last_x + 0.15, Y_BUS + 0.1)
rect(NWELL, first_x - 0.4, Y_P - 0.4, last_x + INVERTER + 1.2, Y_NTAP + 1.1)
rect(METAL1, first_x + 0.4, Y_NTAP + 0.09, last_x + INVERTER + 0.74, Y_NTAP + 0.69)

# substrate ties at both ends, tied to the dummies and the vssa rail
left_bar = left(0) - 0.4
right_bar = left(23) + BODY_W + 0.4
for bar, tie, head in ((left_bar, left(0) - 1.6, left(0)), (right_bar, right_bar + 0.82, left(23))):
    place("ptap1", {}, tie, 0.9)
    rect(METAL1, bar - 0.15, LOW_HEAD[0], bar + 0.15, Y_RAIL_SS + 0.15)
    rect(METAL1, min(bar, head), LOW_HEAD[0], max(bar, head + BODY_W - 0.02), LOW_HEAD[1])
    rect(METAL1, min(bar, head), HIGH_HEAD[0], max(bar, head + BODY_W - 0.02), HIGH_HEAD[1])
    rect(METAL1, min(bar, tie + 0.4), 1.0, max(bar, tie + 0.4), 1.4)
    via("Metal1", "Metal2", bar, Y_RAIL_SS)
rect(METAL2, left_bar - 0.15, Y_RAIL_SS - 0.15, right_bar + 0.15, Y_RAIL_SS + 0.15)

# ports
label(1, "top", centre(22), HIGH_HEAD[0] + 0.15)
label(1, "foot", centre(11), HIGH_HEAD[0] + 0.15)
label(3, "tap", (first_x + last_x) / 2, Y_BUS)
label(1, "vdda", first_x + 0.9, Y_NTAP + 0.4)
label(2, "vssa", left_bar, Y_RAIL_SS)

layout.write(path)
