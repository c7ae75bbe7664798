import os
import pya

# DEVICE SIZES (cells/ilfd1.spice, cells/ilfd1_half.spice)
RING_NX = 1
LOAD_R = ("1u", "1.5u")
PHASE_R = ("1u", "0.77u")
BAND_MIM = {2: 3.5, 1: 2.47, 0: 1.75}          # um squares, binary by area
BAND_SWITCH = {2: ("14u", 4), 1: ("7u", 2), 0: ("3.5u", 1)}   # 3.5 um fingers
BAND_FINGER = 3.5
BAND_HOLD_W = "0.3u"
BAND_L = "0.45u"
INJECTION_NX = 2
TAIL_NX = 10                          # one each side
TAIL_R = ("10u", "3.6u")
AXIS_TAIL_NX = 10                     # the third on the axis
AXIS_TAIL_R = TAIL_R
FOLLOWER_NX = 1
OUT_SINK_NX = 4
OUT_SPLIT_R = ("1u", "2.6u")
OUT_SINK_R = ("4u", "3.6u")
DET_SINK_NX = 2
DET_SPLIT_R = ("1u", "5.5u")
DET_SINK_R = ("2u", "3.6u")

GDS = os.environ.get("ILFD1_GDS", "build/layout/ilfd1.gds")

# LAYERS
GATPOLY, CONT, THICKOX = (5, 0), (6, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOP_VIA, TOP_METAL = (125, 0), (126, 0)
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("ilfd1")
half = layout.create_cell("ilfd1_side")


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    index = layout.layer(*layer)
    cell.shapes(index).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def wire(cell, level, points, width=0.4):
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        h = width / 2
        box(cell, METAL[level], min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def via(cell, x, y, bottom, top_level, columns=1, rows=1, pads=None):
    size, pitch, margin = 0.19, 0.41, 0.05
    width = size + (columns - 1) * pitch
    height = size + (rows - 1) * pitch
    for level in range(bottom, top_level):
        for i in range(columns):
            for j in range(rows):
                vx = x - width / 2 + i * pitch
                vy = y - height / 2 + j * pitch
                box(cell, VIA[level], vx, vy, vx + size, vy + size)
    # pads of at least 0.4 um keep every lone via pad above the Metal2-5 minimum area
    half_x = max(width / 2 + margin, 0.2)
    half_y = max(height / 2 + margin, 0.2)
    for level in range(bottom, top_level + 1):
        pad_x, pad_y = (pads or {}).get(level, (half_x, half_y))
        box(cell, METAL[level], x - pad_x, y - pad_y, x + pad_x, y + pad_y)


def pcell(cell, name, params, x, y, flip=False):
    device = layout.create_cell(name, "SG13_dev", params)
    rotation = pya.Trans.M0 if flip else pya.Trans.R0
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(rotation, um(x), um(y))))
    return device


def label(level, name, x, y, w=0.3, h=0.3):
    box(top, PIN[level], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
    top.shapes(layout.layer(*TEXT[level])).insert(pya.Text(name, pya.Trans(um(x), um(y))))


def length(value):
    return float(value.rstrip("u"))


# NPN13G2 GEOMETRY
# The PCell's origin is its first emitter. Collector bar on Metal1 above, base bar on Metal1
# below, emitters joined on Metal2. Drawn on the left half, so the device ends at x = right.
PITCH = 1.85


def npn(nx, right, y, flip=False, cell=None):
    first = right - 3.35 - PITCH * (nx - 1)
    pcell(cell or half, "npn13G2", {"Nx": nx}, first, y, flip)
    last = first + PITCH * (nx - 1)
    sign = -1 if flip else 1
    wide = nx > 1
    c = (1.02, 1.46) if wide else (1.01, 1.25)
    return {
        "left": first - 3.35, "right": right, "x": (first + last) / 2,
        "c": (first - 0.925, y + sign * c[0], last + 0.925, y + sign * c[1]),
        "b": (first - 0.975, y - sign * 1.26, last + 0.975, y - sign * 1.02),
        "e": (first - 0.925, y - 0.785, last + 0.925, y + 0.77),
        "cy": y + sign * sum(c) / 2, "by": y - sign * 1.14,
    }


def rppd(size, x, y, cell=None):
    w, l = length(size[0]), length(size[1])
    pcell(cell or half, "rppd", {"w": size[0], "l": size[1], "b": "0"}, x - w / 2, y)
    return {"x": x, "w": w, "bottom": y - 0.28, "top": y + l + 0.28,
            "bottom_box": (x - w / 2 + 0.02, y - 0.43, x + w / 2 - 0.02, y - 0.13),
            "top_box": (x - w / 2 + 0.02, y + l + 0.13, x + w / 2 - 0.02, y + l + 0.43)}


# ROWS
RING_Y = 0.0
INJECTION_Y = -13.11
TAIL_Y = -20.22
EMITTER_R_Y = -28.1
LOAD_Y = 4.89
VCC_RAIL = (8.12, 9.6)
GND_RAIL = (-31.0, -29.6)
FEED_Y = 11.0
BAND_GND_Y = 12.2                     # lowest GND line of the bank
ROW_PITCH = 12.9                      # one A row and one B row
ROW_REACH = 4.7                       # switch active to its BN line
HOLD_X = -3.54                        # left pull-down, clear of the widest switch
COLUMN = {"a": -6.5, "b": -11.0}      # collector feeds, 1.64 um TopMetal1 apart at the widest plate
CROSS_Y = -2.0
PHASE_R_Y = -6.05
SPLIT_R_Y = -15.49
COLLECTOR_TAP_Y = 2.2
B_TRACK_Y = -7.6
A_TRACK_Y = -10.5
JOG_Y = 9.2
EMITTER_TAP_Y = -11.2

# RING PAIRS, INJECTION, FOLLOWERS
# Followers are flipped (base up). The output follower sits beside pair B, the detector follower
# under it beside the injection pair, so that no collector runs alongside the other.
qa = npn(RING_NX, -0.85, RING_Y)
qb = npn(RING_NX, -7.55, RING_Y)
qi = npn(INJECTION_NX, -0.85, INJECTION_Y)
qf = npn(FOLLOWER_NX, -14.25, RING_Y, flip=True)
qg = npn(FOLLOWER_NX, qi["left"] - 0.35, INJECTION_Y, flip=True)

# TAILS AND SINKS
axis_half = 3.35 + PITCH * (AXIS_TAIL_NX - 1) / 2
qt3 = npn(AXIS_TAIL_NX, axis_half, TAIL_Y, cell=top)
qt = npn(TAIL_NX, -axis_half, TAIL_Y)
qs = npn(OUT_SINK_NX, qt["left"], TAIL_Y)
qh = npn(DET_SINK_NX, qs["left"], TAIL_Y)

# RESISTORS
rla = rppd(LOAD_R, qa["x"], LOAD_Y)
rlb = rppd(LOAD_R, qb["x"], LOAD_Y)
rba = rppd(PHASE_R, -9.0, PHASE_R_Y)          # a -> next pair's base, same side
rbb = rppd(PHASE_R, -2.2, PHASE_R_Y)          # b -> pair A's base, other side
rc = rppd(OUT_SPLIT_R, qs["c"][2] - 0.8, SPLIT_R_Y)
rd = rppd(DET_SPLIT_R, qh["c"][2] - 0.8, SPLIT_R_Y)
rt = rppd(TAIL_R, qt["x"], EMITTER_R_Y)
rt3 = rppd(AXIS_TAIL_R, 0, EMITTER_R_Y, cell=top)
rs = rppd(OUT_SINK_R, qs["x"], EMITTER_R_Y)
rh = rppd(DET_SINK_R, qh["x"], EMITTER_R_Y)

# COLLECTOR WIRING
# The ring collectors leave their bars on Metal2 at once, through flat pads that clear the
# emitter's Metal1 and Metal2. Above the VCC rail each climbs to a TopMetal1 column that
# carries the top plates of its pair's MIMs.
FLAT = {1: (0.3, 0.105), 2: (0.3, 0.145)}


def collector_riser(q, load, column_x):
    x = q["x"]
    load_y = sum(load["bottom_box"][1::2]) / 2
    via(half, x, q["cy"], 1, 2, pads=FLAT)
    box(half, METAL[2], x - 0.3, q["cy"] - 0.145, x + 0.3, load_y)          # load current
    via(half, x, load_y, 1, 2, columns=2)
    wire(half, 2, [(x, load_y), (x, JOG_Y), (column_x, JOG_Y), (column_x, FEED_Y)], width=0.3)
    via(half, column_x, FEED_Y, 2, 5, pads={5: (0.4, 0.4)})
    box(half, TOP_VIA, column_x - 0.21, FEED_Y - 0.21, column_x + 0.21, FEED_Y + 0.21)


# COLLECTOR A: load, band bank, detector follower, phase resistor
xa = qa["x"]
collector_riser(qa, rla, COLUMN["a"])
via(half, xa, COLLECTOR_TAP_Y, 2, 3)
DROP_A = qb["right"]
wire(half, 3, [(xa, COLLECTOR_TAP_Y), (DROP_A, COLLECTOR_TAP_Y)])
via(half, DROP_A, COLLECTOR_TAP_Y, 3, 4)
wire(half, 4, [(DROP_A, COLLECTOR_TAP_Y), (DROP_A, A_TRACK_Y)])
via(half, DROP_A, rba["bottom"], 1, 4)
via(half, DROP_A, A_TRACK_Y, 3, 4)
wire(half, 3, [(DROP_A, A_TRACK_Y), (qg["x"], A_TRACK_Y), (qg["x"], qg["by"] + 0.01)])
via(half, qg["x"], qg["by"] + 0.01, 1, 3, pads=FLAT)
box(half, METAL[1], rba["bottom_box"][0], rba["bottom_box"][1], DROP_A, rba["bottom_box"][3])

# COLLECTOR B: load, band bank, output follower, phase resistor
xb = qb["x"]
collector_riser(qb, rlb, COLUMN["b"])
box(half, METAL[2], xb, qb["cy"] - 0.13, qf["x"], qb["cy"] + 0.14)
via(half, qf["x"], qf["by"] + 0.01, 1, 2, pads=FLAT)
DROP_B = xb - 1.2
via(half, DROP_B, qb["cy"], 2, 4, pads={2: FLAT[2]})
wire(half, 4, [(DROP_B, qb["cy"]), (DROP_B, B_TRACK_Y)])
via(half, DROP_B, B_TRACK_Y, 3, 4)
wire(half, 3, [(DROP_B, B_TRACK_Y), (rbb["x"], B_TRACK_Y)])
via(half, rbb["x"], B_TRACK_Y, 1, 3)
box(half, METAL[1], rbb["x"] - 0.3, B_TRACK_Y, rbb["x"] + 0.3, rbb["bottom_box"][3])

# PHASE RESISTOR A TO BASE OF PAIR B
box(half, METAL[1], rba["x"] - 0.5, rba["top_box"][1], rba["x"] - 0.1, qb["b"][3])
box(half, METAL[1], qb["b"][0], qb["b"][1], rba["x"] - 0.1, qb["b"][3])

# BASE OF PAIR A: down to the cross-over's landing
box(half, METAL[1], xa - 0.3, CROSS_Y - 0.2, xa + 0.3, qa["b"][3])

# LOADS TO VCC
for r in (rla, rlb):
    box(half, METAL[1], r["top_box"][0], r["top_box"][1], r["top_box"][2], VCC_RAIL[0] + 0.2)

# BAND BANK
# Six rows on the axis, from the bottom A2, B2, A1, B1, A0, B0, each with one bit of one pair:
# the switch centred on the axis, a pull-down either side, then the MIM under its collector's
# column. Rows A and B of a bit face each other across their BN line, which takes both gates,
# and row B of one bit shares its GND line with row A of the next. In row coordinates the
# switch's active starts at 0 and its BN line is at ROW_REACH.
HOLD_S = HOLD_X + 0.98                # pull-down strip on the plate
HOLD_GND = HOLD_X + 0.15
HOLD_GATE = HOLD_X + 0.34
HOLD_LOW = 3.2
PLATE_BAR = -0.35                     # left plate's bar and the MIM's drop
RIGHT_BAR = -1.05                     # right plate's bar, below the left one
GND_BAR = -1.75


def bn_line(bit):
    return BAND_GND_Y + ROW_PITCH * (2 - bit) + ROW_PITCH / 2


def row_y(line, sign, local):
    return line + sign * (local - ROW_REACH)


def row_box(cell, layer, line, sign, x1, local1, x2, local2):
    box(cell, layer, x1, row_y(line, sign, local1), x2, row_y(line, sign, local2))


def row_pcell(cell, name, params, x, line, sign, local):
    pcell(cell, name, params, x, row_y(line, sign, local), flip=sign < 0)


def bank_side(bit, sign, column):
    line = bn_line(bit)
    size = BAND_MIM[bit]
    low = min(row_y(line, sign, 0), row_y(line, sign, size))
    pcell(half, "cmim", {"w": "%gu" % size, "l": "%gu" % size}, column - size / 2, low)
    via(half, column, row_y(line, sign, PLATE_BAR), 2, 5)
    row_box(half, METAL[2], line, sign, column, PLATE_BAR - 0.15, HOLD_S, PLATE_BAR + 0.15)

    row_pcell(half, "nmosHV", {"w": BAND_HOLD_W, "l": BAND_L, "ng": "1"}, HOLD_X, line, sign, HOLD_LOW)
    row_box(half, METAL[1], line, sign, HOLD_S - 0.08, RIGHT_BAR, HOLD_S + 0.08, HOLD_LOW + 0.1)
    for local in (PLATE_BAR, RIGHT_BAR):
        via(half, HOLD_S, row_y(line, sign, local), 1, 2)
    row_box(half, METAL[1], line, sign, HOLD_GND - 0.08, GND_BAR, HOLD_GND + 0.08, HOLD_LOW + 0.1)
    via(half, HOLD_GND, row_y(line, sign, GND_BAR), 1, 2)
    row_box(half, GATPOLY, line, sign, HOLD_GATE, HOLD_LOW + 0.4, HOLD_GATE + 0.45, 4.45)


for bit in (2, 1, 0):
    bank_side(bit, 1, COLUMN["a"])
    bank_side(bit, -1, COLUMN["b"])

# TopMetal1 columns over the whole of the last plate: a column ending on the narrow FB0 plate
# leaves a step under the 1.64 um minimum width
ends = {"a": row_y(bn_line(0), 1, BAND_MIM[0]), "b": row_y(bn_line(0), -1, 0)}
for row, column in COLUMN.items():
    box(half, TOP_METAL, column - 0.82, FEED_Y - 0.82, column + 0.82, ends[row])

# substrate ties on the bank's GND lines
for k in range(4):
    pcell(half, "ptap1", {"w": "1u", "l": "1u"}, HOLD_X - 1.66, BAND_GND_Y + ROW_PITCH * k - 0.5)
    via(half, HOLD_X - 1.16, BAND_GND_Y + ROW_PITCH * k, 1, 2)

# FOLLOWER COLLECTORS TO VCC
for q, x in ((qf, qf["left"]), (qg, qg["left"] - 0.25)):
    box(half, METAL[1], x, q["c"][1], q["c"][2], q["c"][3])
    via(half, x, q["cy"], 1, 4)
    wire(half, 4, [(x, q["cy"]), (x, sum(VCC_RAIL) / 2)])
    via(half, x, sum(VCC_RAIL) / 2, 1, 4, rows=2)

# FOLLOWER EMITTERS TO THEIR SPLIT RESISTORS
rise = sum(rc["top_box"][1::2]) / 2
wire(half, 2, [(qf["x"], 0), (qf["x"], rise), (rc["x"], rise)])
via(half, rc["x"], rise, 1, 2, columns=2)
rise = sum(rd["top_box"][1::2]) / 2
via(half, qg["x"], INJECTION_Y, 2, 3)
wire(half, 3, [(qg["x"], INJECTION_Y), (rd["x"], INJECTION_Y), (rd["x"], rise)])
via(half, rd["x"], rise, 1, 3, columns=2)

# SPLIT RESISTORS TO SINK COLLECTORS
box(half, METAL[1], qs["c"][0], qs["c"][1], rc["x"] + 0.3, qs["c"][3])
box(half, METAL[1], rc["x"] - 0.3, qs["c"][1], rc["x"] + 0.3, rc["bottom_box"][3])
box(half, METAL[1], rd["x"] - 0.3, qh["c"][1], rd["x"] + 0.3, rd["bottom_box"][3])

# EMITTERS TO EMITTER RESISTORS, RESISTORS TO GND
for q, r in ((qt, rt), (qs, rs), (qh, rh)):
    ty = sum(r["top_box"][1::2]) / 2
    x1, x2 = r["top_box"][0] + 0.3, r["top_box"][2] - 0.3
    box(half, METAL[2], x1, ty - 0.2, x2, q["e"][3])
    columns = max(1, int((x2 - x1 - 0.29) / 0.41) + 1)
    via(half, (x1 + x2) / 2, ty, 1, 2, columns=columns)
    box(half, METAL[1], r["bottom_box"][0], GND_RAIL[1] - 0.1, r["bottom_box"][2], r["bottom_box"][3])

# INJECTION EMITTER TO THE TAIL COLLECTORS
xe = qi["x"]
wire(half, 2, [(xe, qi["e"][1]), (xe, qt["c"][3] + 0.35)])
box(half, METAL[1], xe - 0.35, qt["c"][1], xe + 0.35, qt["c"][3] + 0.5)
via(half, xe, qt["c"][3] + 0.35, 1, 2)

# INJECTION COLLECTOR: raised for the ring emitter's via
box(half, METAL[1], qi["c"][2] - 0.6, qi["c"][1], qi["c"][2], EMITTER_TAP_Y + 0.2)

# SUBSTRATE TIES UNDER THE GND RAIL
HALF_WIDTH = 0.6 - qh["left"]
for i in range(int((HALF_WIDTH - 4.0) / 4.0) + 1):
    pcell(half, "ptap1", {"w": "1u", "l": "1u"}, -2.5 - 4.0 * i, -30.8)

# BOTH HALVES
top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.R0, 0, 0)))
top.insert(pya.CellInstArray(half.cell_index(), pya.Trans(pya.Trans.M90, 0, 0)))

# AXIS: pair emitters, tail node
box(top, METAL[2], qa["e"][2] - 0.2, -0.3, -qa["e"][2] + 0.2, 0.3)                 # ea
via(top, qb["x"], 0, 2, 3)
via(top, -qb["x"], 0, 2, 3)
wire(top, 3, [(qb["x"], 0), (-qb["x"], 0)])                                          # eb
box(top, METAL[1], qt["c"][2] - 0.2, qt["c"][1], -qt["c"][2] + 0.2, qt["c"][3])      # tail node

# AXIS TAIL
ty = sum(rt3["top_box"][1::2]) / 2
box(top, METAL[2], rt3["top_box"][0] + 0.3, ty - 0.2, rt3["top_box"][2] - 0.3, qt3["e"][3])
via(top, 0, ty, 1, 2, columns=int((rt3["w"] - 0.89) / 0.41) + 1)
box(top, METAL[1], rt3["bottom_box"][0], GND_RAIL[1] - 0.1, rt3["bottom_box"][2], rt3["bottom_box"][3])

# RING EMITTERS TO THE INJECTION PAIR: ea on Metal2 to the left, eb on Metal4 to the right
drop = qi["c"][2] - 0.3
wire(top, 2, [(drop, 0), (drop, EMITTER_TAP_Y)])
via(top, drop, EMITTER_TAP_Y, 1, 2)
via(top, -drop, 0, 3, 4)
wire(top, 4, [(-drop, 0), (-drop, EMITTER_TAP_Y)])
via(top, -drop, EMITTER_TAP_Y, 1, 4)

# CROSS-OVER: b1 to ba2 on Metal2, b2 to ba1 on Metal3, the same path mirrored
rise = sum(rbb["top_box"][1::2]) / 2
via(top, rbb["x"], rise, 1, 2, columns=2)
wire(top, 2, [(rbb["x"], rise), (rbb["x"], CROSS_Y), (-xa, CROSS_Y)])
via(top, -xa, CROSS_Y, 1, 2)
via(top, -rbb["x"], rise, 1, 3, columns=2)
wire(top, 3, [(-rbb["x"], rise), (-rbb["x"], CROSS_Y), (xa, CROSS_Y)])
via(top, xa, CROSS_Y, 1, 3)

# BAND SWITCHES ON THE AXIS
# Even strips belong to the left plate and join on Metal2 at PLATE_BAR, odd strips run on down
# to RIGHT_BAR. The gate bar reaches the pull-downs' fingers on both sides.
def bank_switch(bit, sign):
    line = bn_line(bit)
    width, fingers = BAND_SWITCH[bit]
    half_width = (0.3 + 0.83 * fingers) / 2
    row_pcell(top, "nmosHV", {"w": width, "l": BAND_L, "ng": str(fingers)}, -half_width, line, sign, 0)
    strips = [-half_width + 0.15 + 0.83 * k for k in range(fingers + 1)]
    for k, x in enumerate(strips):
        end = PLATE_BAR if k % 2 == 0 else RIGHT_BAR
        row_box(top, METAL[1], line, sign, x - 0.08, end, x + 0.08, 0.1)
        via(top, x, row_y(line, sign, end), 1, 2)
    last_even = strips[fingers - fingers % 2]
    row_box(top, METAL[2], line, sign, HOLD_S, PLATE_BAR - 0.15, last_even, PLATE_BAR + 0.15)
    row_box(top, METAL[2], line, sign, strips[1], RIGHT_BAR - 0.15, -HOLD_S, RIGHT_BAR + 0.15)

    for k in range(fingers):
        finger = -half_width + 0.34 + 0.83 * k
        row_box(top, GATPOLY, line, sign, finger, BAND_FINGER, finger + 0.45, 4.45)
    row_box(top, GATPOLY, line, sign, HOLD_GATE, 3.95, -HOLD_GATE, 4.45)
    row_box(top, CONT, line, sign, -0.08, 4.12, 0.08, 4.28)
    row_box(top, METAL[1], line, sign, -0.18, 4.02, 0.18, 4.38)
    via(top, 0, row_y(line, sign, 4.2), 1, 2)
    row_box(top, METAL[2], line, sign, -0.2, 4.2, 0.2, ROW_REACH)
    via(top, 0, line, 2, 3)
    row_box(top, THICKOX, line, sign, HOLD_X - 0.27, -0.52, 0.27 - HOLD_X, ROW_REACH)


for bit in (2, 1, 0):
    bank_switch(bit, 1)
    bank_switch(bit, -1)

# RAILS AND LINES
box(top, METAL[1], -HALF_WIDTH, VCC_RAIL[0], HALF_WIDTH, VCC_RAIL[1])
box(top, METAL[1], -HALF_WIDTH, GND_RAIL[0], HALF_WIDTH, GND_RAIL[1])
VCS_LINE = (qt["b"][1], qt["b"][3])
box(top, METAL[1], qh["b"][0], VCS_LINE[0], -qh["b"][0], VCS_LINE[1])
LINE_END = HALF_WIDTH - 1.0
for bit in (2, 1, 0):
    wire(top, 3, [(-LINE_END, bn_line(bit)), (LINE_END, bn_line(bit))])

# bank GND lines, tied to the GND rail by Metal4 at both edges
RISER = HALF_WIDTH - 0.4
for k in range(4):
    y = BAND_GND_Y + ROW_PITCH * k
    wire(top, 2, [(-RISER, y), (RISER, y)])
    for x in (-RISER, RISER):
        via(top, x, y, 2, 4)
for x in (-RISER, RISER):
    via(top, x, sum(GND_RAIL) / 2, 1, 4)
    wire(top, 4, [(x, sum(GND_RAIL) / 2), (x, BAND_GND_Y + ROW_PITCH * 3)])

# PORTS
label(1, "VCC", -HALF_WIDTH + 1, sum(VCC_RAIL) / 2)
label(1, "GND", -HALF_WIDTH + 1, sum(GND_RAIL) / 2)
label(1, "INP", qi["x"], qi["by"], h=0.2)
label(1, "INN", -qi["x"], qi["by"], h=0.2)
label(1, "VCS", qh["b"][0] + 0.5, sum(VCS_LINE) / 2, h=0.2)
for bit in (2, 1, 0):
    label(3, "BN%d" % bit, -LINE_END + 0.3, bn_line(bit))
label(2, "OP", qf["x"], -6.0)
label(2, "ON", -qf["x"], -6.0)
label(3, "DP", -24.0, INJECTION_Y)
label(3, "DN", 24.0, INJECTION_Y)

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
print("wrote", GDS, "bbox", top.dbbox())
