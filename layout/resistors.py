"""Emitter resistor array"""
import math

import kit

# Slot plan, bottom row first: 1 stage 1, 2 stage 2, R replica, M Qm, S1 and S2
# Rset, D dummy. Every group is point-symmetric about row 1, column 6, so the
# centroids of the replica, stage 2, stage 1, Qm and the Rset pair all lie at
# (CENTRE_X, CENTRE_Y), which is (39.42, 18.82) um in the cell.
PLAN = [
    "D 2 2 2 2 R S2 R 2 2 2 2 D",
    "D 2 2 R R 1 M 1 R R 2 2 D",
    "D 2 2 2 2 R S1 R 2 2 2 2 D",
]

# group: (length um, net at the top head, net at the bottom head)
GROUPS = {
    "1": (6.19, "ET1", "VSS"),
    "2": (6.28, "TAP2", "VSS"),
    "R": (6.25, "EREP", "VSS"),
    "M": (6.28, "VQM", "VSS"),
    "S1": (6.28, "VSET", "SETMID"),
    "S2": (6.28, "SETMID", "VSS"),
    "D": (6.28, "VSS", "VSS"),
}

WIDTH = 5.0
# Keep the SalBlocks of neighbours 0.42 um apart. Merged blocks fail Sal.d
# wherever two bodies of unequal length meet.
PITCH_X = 5.82
X0 = 2.0
LENGTH = 6.28
ROW_GAP = 2.4
# Widen the 0.3 um top head so it takes two rows of Via1 and carries its
# 0.5 mA sideways at about 0.5 mA/um.
HEAD_EXTRA = 0.47
CENTRE_Y0 = 10.14
PITCH_Y = LENGTH + ROW_GAP
COLUMNS = 13
ROWS = 3

CELL_W = X0 + (COLUMNS - 1) * PITCH_X + WIDTH + X0
CENTRE_X = X0 + 6 * PITCH_X + WIDTH / 2
CENTRE_Y = CENTRE_Y0 + PITCH_Y

# strips inside a column, offsets from the body's left edge
STRIP = [(0.05, 1.05), (1.35, 2.35), (3.75, 4.75)]
VSS_PAD = (2.65, 3.45)
VSS_STRAP = (2.05, 4.05)

VSS_BUS_H = 6.0
BUS_SPACE = 0.6
# top buses, bottom to top: (net, height um)
BUSES = [("TAP2", 4.0), ("EREP", 2.0), ("ET1", 1.5), ("VQM", 1.0), ("VSET", 1.0)]

CUT = 0.19
CUT_SPACE = 0.29     # array spacing (V1.b1, V2.b1) used everywhere
CUT_ENC = 0.05
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def cuts(cell, layer_name, x1, y1, x2, y2):
    """Fill a box with cuts at the array pitch, centred, enclosed by 0.05 um."""
    counts = []
    for size in (x2 - x1, y2 - y1):
        n = int(math.floor((size - 2 * CUT_ENC + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-9))
        if n < 1:
            raise ValueError("box too small for a %s cut" % layer_name)
        counts.append(n)
    span_x = counts[0] * CUT + (counts[0] - 1) * CUT_SPACE
    span_y = counts[1] * CUT + (counts[1] - 1) * CUT_SPACE
    start_x = snap(x1 + (x2 - x1 - span_x) / 2)
    start_y = snap(y1 + (y2 - y1 - span_y) / 2)
    for i in range(counts[0]):
        for j in range(counts[1]):
            x = start_x + i * (CUT + CUT_SPACE)
            y = start_y + j * (CUT + CUT_SPACE)
            kit.rect(cell, layer_name, x, y, x + CUT, y + CUT)


def stack(cell, x1, y1, x2, y2):
    """Join Metal1 to Metal3 through one box."""
    kit.rect(cell, "Metal1", x1, y1, x2, y2)
    cuts(cell, "Via1", x1, y1, x2, y2)
    kit.rect(cell, "Metal2", x1, y1, x2, y2)
    cuts(cell, "Via2", x1, y1, x2, y2)
    kit.rect(cell, "Metal3", x1, y1, x2, y2)


def body_left(column):
    return X0 + column * PITCH_X


def row_centre(row):
    return CENTRE_Y0 + row * PITCH_Y


def heads(row, length):
    """Bottom and widened top head Metal1 (y1, y2) of a body centred on its row."""
    bottom = snap(row_centre(row) - length / 2)
    top = snap(bottom + length)
    return (bottom - 0.43, bottom - 0.13), (top + 0.13, top + 0.43 + HEAD_EXTRA)


def draw_resistors(ly):
    cell = ly.create_cell("resistors")
    variants = {}
    slots = [row.split() for row in PLAN]

    # stack the top buses
    strap_top = heads(2, LENGTH)[1][1] + 0.05
    bus_y = {}
    y = strap_top + BUS_SPACE
    for net, height in BUSES:
        bus_y[net] = (y, y + height)
        y += height + BUS_SPACE

    # place the bodies, centred on their rows
    for row in range(ROWS):
        for column in range(COLUMNS):
            length = GROUPS[slots[row][column]][0]
            if length not in variants:
                variants[length] = kit.pcell(ly, "rppd", w="%gu" % WIDTH, l="%gu" % length, b="0")
            kit.place(cell, variants[length], body_left(column), snap(row_centre(row) - length / 2))

    # draw the VSS band and bus
    band_top = row_centre(0) - LENGTH / 2 - 0.13
    kit.rect(cell, "Metal1", 0, 0, CELL_W, band_top)
    kit.rect(cell, "Metal2", 0, 0, CELL_W, VSS_BUS_H)
    kit.rect(cell, "Metal3", 0, 0, CELL_W, VSS_BUS_H)
    for column in range(COLUMNS):
        x = body_left(column)
        cuts(cell, "Via1", x + VSS_STRAP[0], 0.3, x + VSS_STRAP[1], VSS_BUS_H - 0.3)
        cuts(cell, "Via2", x + VSS_STRAP[0], 0.3, x + VSS_STRAP[1], VSS_BUS_H - 0.3)

    # tie the substrate along the bottom and both sides
    guard_bottom = kit.pcell(ly, "ptap1", w="%gu" % snap(CELL_W - 0.6), l="1u")
    kit.place(cell, guard_bottom, 0.3, 0.5)
    guard_top = snap(strap_top - 0.5)
    guard_side = kit.pcell(ly, "ptap1", w="1u", l="%gu" % snap(guard_top - 2.0))
    kit.place(cell, guard_side, 0.3, 2.0)
    kit.place(cell, guard_side, CELL_W - 1.3, 2.0)

    # join the bottom heads of rows 1 and 2 to VSS rails, cut under Rset's SETMID head
    for row in (1, 2):
        rail_top = row_centre(row) - LENGTH / 2 - 0.13
        rail_bottom = rail_top - 1.1
        breaks = [column for column in range(COLUMNS) if GROUPS[slots[row][column]][2] != "VSS"]
        edges = [0.0]
        for column in breaks:
            edges += [body_left(column) - 0.2, body_left(column) + WIDTH + 0.2]
        edges.append(CELL_W)
        for left, right in zip(edges[0::2], edges[1::2]):
            kit.rect(cell, "Metal1", left, rail_bottom, right, rail_top)
        for column in range(COLUMNS):
            if column in breaks:
                continue
            x = body_left(column)
            stack(cell, x + VSS_PAD[0], rail_bottom + 0.05, x + VSS_PAD[1], rail_bottom + 0.85)

    # strap VSS down every column
    for column in range(COLUMNS):
        x = body_left(column)
        kit.rect(cell, "Metal3", x + VSS_STRAP[0], 0, x + VSS_STRAP[1], strap_top)

    # draw the top buses
    for net, (y1, y2) in bus_y.items():
        kit.rect(cell, "Metal3", 0, y1, CELL_W, y2)

    # take each top head to its bus, dummies to the strap, SETMID to its strip
    strip_bottom = row_centre(0) - LENGTH / 2 - 0.43
    for column in range(COLUMNS):
        x = body_left(column)
        for row in range(ROWS):
            length, top_net, _ = GROUPS[slots[row][column]]
            _, (head_bottom, head_top) = heads(row, length)
            left, right = x + STRIP[row][0], x + STRIP[row][1]
            kit.rect(cell, "Metal1", x + 0.02, head_bottom, x + WIDTH - 0.02, head_top)
            if top_net == "VSS":
                stack(cell, x + VSS_PAD[0], head_bottom, x + VSS_PAD[1], head_top)
            elif top_net == "SETMID":
                kit.rect(cell, "Metal2", left, strip_bottom, right, strap_top)
                cuts(cell, "Via1", left, head_bottom, right, head_top)
            else:
                kit.rect(cell, "Metal2", left, strip_bottom, right, bus_y[top_net][1])
                cuts(cell, "Via1", left, head_bottom, right, head_top)
                cuts(cell, "Via2", left, bus_y[top_net][0], right, bus_y[top_net][1])

        # drop the SETMID strip onto the bottom head above it
        setmid_rows = [row for row in range(ROWS) if GROUPS[slots[row][column]][1] == "SETMID"]
        for row in range(ROWS):
            length, _, bottom_net = GROUPS[slots[row][column]]
            if bottom_net == "SETMID":
                (head_bottom, head_top), _ = heads(row, length)
                strip = STRIP[setmid_rows[0]]
                cuts(cell, "Via1", x + strip[0], head_bottom, x + strip[1], head_top)

    pads = {net: [("Metal3", 0.0, y1, CELL_W, y2)] for net, (y1, y2) in bus_y.items()}
    pads["VSS"] = [("Metal3", 0.0, 0.0, CELL_W, VSS_BUS_H), ("Metal1", 0.0, 0.0, CELL_W, band_top)]
    return cell, pads
