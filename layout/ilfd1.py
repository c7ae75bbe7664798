import os
import pya

# DEVICE SIZES (cells/ilfd1.spice, cells/ilfd1_half.spice)
RING_NX = 1
LOAD_R = ("1u", "1.8u")
PHASE_R = ("3.2u", "0.5u")
BANK_L = "0.45u"
# bank rows as (width, fingers); FB2's 4 fingers are drawn as two rows each
COLLECTOR_CAP = {2: ("3.2u", 2), 1: ("3.2u", 2), 0: ("1.6u", 1)}
BASE_CAP = {2: ("1.84u", 2), 1: ("1.84u", 2), 0: ("0.92u", 1)}
INVERTER_P = "1u"
INVERTER_N = "0.5u"
INJECTION_NX = 2
TAIL_NX = 11                          # one each side
TAIL_R = ("11u", "3.6u")
AXIS_TAIL_NX = 11                     # the third on the axis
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
GATPOLY, CONT, THICKOX, NWELL = (5, 0), (6, 0), (44, 0), (31, 0)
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
    name_net(level, name, x, y)


def name_net(level, name, x, y):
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
CROSS_Y = -2.0
PHASE_R_Y = -6.05
SPLIT_R_Y = -15.49
COLLECTOR_TAP_Y = 2.2
B_TRACK_Y = -7.6
A_TRACK_Y = -10.5
EMITTER_TAP_Y = -11.2

# BANK STACK
# From the bottom: base rows, then collector rows, alike in both columns. A number is a bit line
# on Metal1 and a pair a row of capacitors. Two adjacent rows share their gate contacts, and a
# bit line between two rows serves both.
BANK_Y = 4.3                          # clear of the pair's pSD
BANK_STACK = [1, ("b", 1), ("b", 2), 2, ("b", 2), ("b", 0), 0,
              ("c", 0), ("c", 2), 2, ("c", 2), ("c", 1), 1]
GATE_GAP = 0.72                       # gate contacts 0.28 from either row's active
INNER_LINE = 0.6                      # clears the fingers' end caps on both sides


def finger_width(size):
    width, fingers = size
    return int(length(width) / fingers / 0.005 + 1e-6) * 0.005


bit_lines, bank_rows, gate_bars = [], [], []
y = BANK_Y
for i, item in enumerate(BANK_STACK):
    if isinstance(item, int):
        height = 0.3 if i in (0, len(BANK_STACK) - 1) else INNER_LINE
        bit_lines.append((item, y, y + height))
        y += height
        continue
    kind, bit = item
    size = (COLLECTOR_CAP if kind == "c" else BASE_CAP)[bit]
    flipped = not isinstance(BANK_STACK[i - 1], int)
    if flipped:
        gate_bars.append((kind, y + GATE_GAP / 2, len(bank_rows) - 1, len(bank_rows)))
        y += GATE_GAP
    bank_rows.append({"kind": kind, "bit": bit, "size": size, "y": y, "w": finger_width(size),
                      "flipped": flipped})
    y += finger_width(size)
BANK_TOP = y
LOAD_Y = BANK_TOP + 1.2
VCC_RAIL = (LOAD_Y + 3.23, LOAD_Y + 4.71)
GND_RAIL = (-31.0, -29.6)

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
# emitter's Metal1 and Metal2, and climb straight through their bank column to the load.
# A lone pad keeps FLAT (Metal2-5 minimum area). Collector Metal2 that runs over an emitter's
# 1.85 um Metal2 strap (pair B's and the output follower's, 1.2 um of run each) is STRAP high:
# 0.26 um clear of the pair's strap and 0.245 um of the flipped follower's (Mn.e: 0.24 um beside
# a line wider than 0.39 um over a run longer than 1 um, the run taken over the whole line).
FLAT = {1: (0.3, 0.105), 2: (0.3, 0.145)}
STRAP = 0.1                           # half height: Via1 + 0.005 above and below (Mn.c)
COLLECTOR_PADS = {1: FLAT[1], 2: (0.3, STRAP)}


def collector_riser(q, load):
    x = q["x"]
    load_y = sum(load["bottom_box"][1::2]) / 2
    via(half, x, q["cy"], 1, 2, pads=COLLECTOR_PADS)
    box(half, METAL[2], x - 0.3, q["cy"] - STRAP, x + 0.3, load_y)
    via(half, x, load_y, 1, 2, columns=2)


# COLLECTOR A: load, band bank, detector follower, phase resistor
xa = qa["x"]
collector_riser(qa, rla)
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
collector_riser(qb, rlb)
box(half, METAL[2], xb, qb["cy"] - STRAP, qf["x"], qb["cy"] + STRAP)
via(half, qf["x"], qf["by"] + 0.01, 1, 2, pads=COLLECTOR_PADS)
DROP_B = xb - 1.2
via(half, DROP_B, qb["cy"], 2, 4, pads={2: COLLECTOR_PADS[2]})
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
# One column over each transistor: the collector climbs through it on Metal2 and takes the
# collector rows' gates, the base comes up on Metal4 beside it from the base bar. Pair A's
# bit lines run on Metal1 to the axis; pair B's turn up to Metal3 between the columns and cross
# over pair A's column.
BASE_SPINE = 1.45                     # off the collector; its mirror clears eb's Metal4 by 0.4 um
B_TURN = qb["right"]
GATE_M1 = (0.2, 0.13)                 # via pad within the gates' Metal1 strip


def row_span(size):
    return 0.3 + 0.83 * size[1]


def bank_column(q, turn):
    xc = q["x"]
    widest = max(row_span(row["size"]) for row in bank_rows)

    for row in bank_rows:
        fingers = row["size"][1]
        left = xc - row_span(row["size"]) / 2 - 0.415 * (fingers % 2)
        row["fingers"] = [left + 0.565 + 0.83 * k for k in range(fingers)]
        origin_y = row["y"] + row["w"] if row["flipped"] else row["y"]
        pcell(half, "nmosHV", {"w": row["size"][0], "l": BANK_L, "ng": str(fingers)},
              left, origin_y, row["flipped"])
        # source and drain strips onto the bit line
        edge = row["y"] + row["w"] if row["flipped"] else row["y"]
        for k in range(fingers + 1):
            x = left + 0.07 + 0.83 * k
            box(half, METAL[1], x, edge - 0.1, x + 0.16, edge + 0.1)

    # Gates: the fingers of two facing rows run on into one another (odd rows are set half a
    # pitch aside to line up) and take a contact each in the middle; no poly bar, which would
    # add its area and edges to the node.
    for kind, yg, lower, upper in gate_bars:
        below, above = bank_rows[lower], bank_rows[upper]
        for x in below["fingers"]:
            box(half, GATPOLY, x - 0.225, below["y"] + below["w"], x + 0.225, yg + 0.15)
        for x in above["fingers"]:
            box(half, GATPOLY, x - 0.225, yg - 0.15, x + 0.225, above["y"])
        centres = sorted(set(round(x, 3) for x in below["fingers"] + above["fingers"]))
        for x in centres:
            box(half, CONT, x - 0.08, yg - 0.08, x + 0.08, yg + 0.08)
        right = centres[-1] + 0.13
        if kind == "b":
            right = max(right, xc + BASE_SPINE + 0.15)
            via(half, xc + BASE_SPINE, yg, 1, 4, pads={1: GATE_M1})
        else:
            box(half, VIA[1], xc - 0.095, yg - 0.095, xc + 0.095, yg + 0.095)
        box(half, METAL[1], centres[0] - 0.13, yg - 0.13, right, yg + 0.13)

    # base spine from the base bar
    by = q["by"]
    top_gate = max(yg for kind, yg, _, _ in gate_bars if kind == "b")
    box(half, METAL[1], q["b"][2] - 0.1, q["b"][1], xc + BASE_SPINE + 0.3, q["b"][3])
    via(half, xc + BASE_SPINE, by, 1, 4, pads=FLAT)
    box(half, METAL[4], xc + BASE_SPINE - 0.15, by, xc + BASE_SPINE + 0.15, top_gate)

    # bit lines
    for bit, y1, y2 in bit_lines:
        if turn is None:
            box(half, METAL[1], xc - widest / 2, y1, 0, y2)
        else:
            y = (y1 + y2) / 2
            box(half, METAL[1], xc - widest / 2, y1, turn + 0.2, y2)
            via(half, turn, y, 1, 3)
            box(half, METAL[3], turn, y - 0.15, 0, y + 0.15)

    return xc - widest / 2 - 0.27


bank_column(qa, None)
bank_left = bank_column(qb, B_TURN)
first, last = bank_rows[0], bank_rows[-1]
box(half, THICKOX, bank_left, first["y"] - 0.52, 0, last["y"] + last["w"] + 0.52)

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

# BIT LINE TAPS
# Each bit net has one Metal2 riser near the axis, tapping all of its lines (Metal1 for pair A,
# Metal3 for pair B), up over the VCC rail to a Metal3 track that leads to its inverter.
# Bare vias: the lines and risers carry the end caps.
TAP_X = {("a", 1): -1.3, ("a", 2): -0.8, ("a", 0): -0.3, ("b", 0): 0.3, ("b", 2): 0.8, ("b", 1): 1.3}
TRACK = {1: VCC_RAIL[1] + 0.6, 2: VCC_RAIL[1] + 1.2, 0: VCC_RAIL[1] + 1.8}
INVERTER_X = {("a", 1): -3.4, ("a", 2): -6.0, ("a", 0): -8.6,
              ("b", 1): 2.27, ("b", 2): 4.87, ("b", 0): 7.47}
INVERTER_Y = VCC_RAIL[1] + 2.4        # PMOS active; NMOS 2.7 um above
GND_LINE = (INVERTER_Y + 3.5, INVERTER_Y + 4.0)
BN_LINE = {2: INVERTER_Y + 4.65, 1: INVERTER_Y + 5.25, 0: INVERTER_Y + 5.85}


def bare_via(level, x, y):
    box(top, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


for (pair, bit), x in TAP_X.items():
    taps = [(y1 + y2) / 2 for b, y1, y2 in bit_lines if b == bit]
    box(top, METAL[2], x - 0.1, min(taps) - 0.15, x + 0.1, TRACK[bit] + 0.15)
    for y in taps:
        bare_via(1 if pair == "a" else 2, x, y)
    bare_via(2, x, TRACK[bit])
    drain = INVERTER_X[(pair, bit)] + 1.08
    box(top, METAL[3], min(x, drain) - 0.15, TRACK[bit] - 0.15, max(x, drain) + 0.15, TRACK[bit] + 0.15)

# BAND INVERTERS
# PMOS on the VCC side, NMOS above it on one poly finger; the gate contact sits between them.
for (pair, bit), xo in INVERTER_X.items():
    yp, yn = INVERTER_Y, INVERTER_Y + 2.7
    pcell(top, "pmosHV", {"w": INVERTER_P, "l": BANK_L, "ng": "1"}, xo, yp)
    pcell(top, "nmosHV", {"w": INVERTER_N, "l": BANK_L, "ng": "1"}, xo, yn)
    box(top, GATPOLY, xo + 0.34, yp + 1.0, xo + 0.79, yn)
    box(top, CONT, xo + 0.485, yp + 1.77, xo + 0.645, yp + 1.93)
    box(top, METAL[1], xo + 0.435, yp + 1.65, xo + 0.695, yp + 2.05)
    bare_via(1, xo + 0.565, yp + 1.85)
    box(top, METAL[2], xo + 0.365, yp + 1.65, xo + 0.765, yp + 2.05)
    box(top, METAL[2], xo + 0.465, yp + 1.85, xo + 0.665, BN_LINE[bit] + 0.15)
    bare_via(2, xo + 0.565, BN_LINE[bit])

    # drain: both strips joined, down to the bit net's track
    box(top, METAL[1], xo + 0.9, yp, xo + 1.06, yn + 0.5)
    via(top, xo + 1.08, yp + 1.2, 1, 2)
    box(top, METAL[2], xo + 0.98, TRACK[bit] - 0.15, xo + 1.18, yp + 1.2)
    bare_via(2, xo + 1.08, TRACK[bit])

    # sources to the rails
    box(top, METAL[1], xo + 0.07, VCC_RAIL[1] - 0.1, xo + 0.23, yp + 0.1)
    box(top, METAL[1], xo + 0.07, yn + 0.4, xo + 0.23, GND_LINE[0] + 0.1)
    pcell(top, "ptap1", {"w": "1u", "l": "1u"}, xo + 0.07, GND_LINE[0] + 0.35)     # pSD 0.4 from the NMOS gate

for pair, sign in (("a", -1), ("b", 1)):
    xs = [INVERTER_X[(pair, bit)] for bit in (0, 1, 2)]
    tap = min(xs) - 2.2 if sign < 0 else max(xs) + 2.33
    pcell(top, "ntap1", {"w": "1u", "l": "1u"}, tap, INVERTER_Y)
    box(top, METAL[1], tap + 0.08, VCC_RAIL[1] - 0.1, tap + 0.92, INVERTER_Y + 0.5)
    left = min(min(xs) - 0.62, tap - 0.62)
    right = max(max(xs) + 1.75, tap + 1.62)
    box(top, NWELL, left, INVERTER_Y - 0.62, right, INVERTER_Y + 1.62)
    box(top, THICKOX, left, INVERTER_Y - 0.62, right, GND_LINE[0] + 1.65)

# RAILS AND LINES
box(top, METAL[1], -HALF_WIDTH, VCC_RAIL[0], HALF_WIDTH, VCC_RAIL[1])
box(top, METAL[1], -HALF_WIDTH, GND_RAIL[0], HALF_WIDTH, GND_RAIL[1])
box(top, METAL[1], -HALF_WIDTH, GND_LINE[0], HALF_WIDTH, GND_LINE[1])
VCS_LINE = (qt["b"][1], qt["b"][3])
box(top, METAL[1], qh["b"][0], VCS_LINE[0], -qh["b"][0], VCS_LINE[1])
LINE_END = 12.5
for bit in (2, 1, 0):
    box(top, METAL[3], -LINE_END, BN_LINE[bit] - 0.15, LINE_END, BN_LINE[bit] + 0.15)

# inverters' GND line, tied to the GND rail by Metal4 at both edges
RISER = HALF_WIDTH - 0.4
for x in (-RISER, RISER):
    via(top, x, sum(GND_RAIL) / 2, 1, 4)
    via(top, x, sum(GND_LINE) / 2, 1, 4)
    wire(top, 4, [(x, sum(GND_RAIL) / 2), (x, sum(GND_LINE) / 2)])

# PORTS
label(1, "VCC", -HALF_WIDTH + 1, sum(VCC_RAIL) / 2)
label(1, "GND", -HALF_WIDTH + 1, sum(GND_RAIL) / 2)
label(1, "INP", qi["x"], qi["by"], h=0.2)
label(1, "INN", -qi["x"], qi["by"], h=0.2)
label(1, "VCS", qh["b"][0] + 0.5, sum(VCS_LINE) / 2, h=0.2)
for bit in (2, 1, 0):
    label(3, "BN%d" % bit, -LINE_END + 0.3, BN_LINE[bit])
label(2, "OP", qf["x"], -6.0)
label(2, "ON", -qf["x"], -6.0)
label(3, "DP", -24.0, INJECTION_Y)
label(3, "DN", 24.0, INJECTION_Y)

# INNER NETS
# The three tail branches are alike, so LVS cannot tell their emitter nets apart and the
# extraction would name them at random; the benches' VCE probes need the schematic's names.
name_net(2, "rt1", rt["x"], sum(rt["top_box"][1::2]) / 2)
name_net(2, "rt2", -rt["x"], sum(rt["top_box"][1::2]) / 2)
name_net(2, "rt3", 0, sum(rt3["top_box"][1::2]) / 2)

os.makedirs(os.path.dirname(GDS) or ".", exist_ok=True)
layout.write(GDS)
print("wrote", GDS, "bbox", top.dbbox())
