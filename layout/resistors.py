"""Emitter resistor array"""
import math

import kit

# Slot plan, bottom row first: 2 stage 2, R replica, E stage 1, M Qm, S1 and S2
# Rset, D dummy. Every group is point-symmetric about row 1, column 6, so the
# centroids of the replica, stage 2, stage 1, Qm and the Rset pair all lie at
# (CENTRE_X, CENTRE_Y), which is (39.42, 18.82) um in the cell.
PLAN = [
    "D R R 2 2 2 S2 2 2 2 R R D",
    "D E 2 2 2 2 M 2 2 2 2 E D",
    "D R R 2 2 2 S1 2 2 2 R R D",
]

# group: (length um, net at the outer head, net at the VSS side)
GROUPS = {
    "E": (6.28, "ET1", "VSS"),
    "2": (6.28, "TAP2", "VSS"),
    "R": (6.28, "EREP", "VSS"),
    "M": (6.28, "VQM", "VSS"),
    "S1": (6.28, "VSET", "SETMID"),
    "S2": (6.28, "SETMID", "VSS"),
    "D": (6.28, "VSS", "VSS"),
}

# Row 1 is wired upside down: its net heads face those of row 0 across the
# lower gap, and its VSS heads share one rail with row 2 in the upper gap. No
# stage 2 head then lies beside a VSS rail.
NET_AT_TOP = [True, False, True]

WIDTH = 5.0
# Keep the SalBlocks of neighbours 0.42 um apart. Merged blocks fail Sal.d
# wherever two bodies of unequal length meet.
PITCH_X = 5.82
X0 = 2.0
LENGTH = 6.28
ROW_GAP = 2.4
CENTRE_Y0 = 10.14
PITCH_Y = LENGTH + ROW_GAP
COLUMNS = 13
ROWS = 3

CELL_W = X0 + (COLUMNS - 1) * PITCH_X + WIDTH + X0
CENTRE_X = X0 + 6 * PITCH_X + WIDTH / 2
CENTRE_Y = CENTRE_Y0 + PITCH_Y

# Stage 2 heads are widened into the gap to carry the row's current sideways
# (1.5 mA into the riser on Metal1 and Metal2, SG13G2 Process Specification,
# section 2.15).
HEAD_EXTRA = 0.6
# row 2 stage 2 heads, widened for their stacks
TOP_EXTRA = 0.35
# stage 2 riser of each half, offsets in column 5 (mirrored in column 7)
RISER = (1.0, 4.5)
# strips inside a column, offsets from the body's left edge
# The strips set the wiring of stage 1 and the replica, which is matched to stage 2's
# (design note "Emitter wiring resistance"). The replica strips stay at least 1.26 um wide
# for the current in their Metal1 crossing. The ET1 strips land on two rows of cuts at the
# head and at each crossing and carry their wiring in a narrow Metal2 run between, so stage 1
# keeps the replica's mix of cuts and metal over the spread of the cut resistance. The lower
# crossing box stays 0.24 um clear of the replica's row 2 head (M1.e).
EREP_STRIP = {1: (-0.6, 0.8), 2: (3.4, 4.8)}
ET1_STRIP = (3.4, 4.8)
ET1_RUN = 0.34
ET1_HEAD_GROWTH = 0.5
ET1_CROSSING = 0.8
# replica heads of row 0 grown into the lower gap for a second row of cuts
HEAD_GROWTH = 0.55
# height of a crossing's via box for one or two rows of cuts
CROSSING = {1: 0.4, 2: 0.86}
CENTRE_STRIPS = {"VQM": (0.2, 0.8), "SETMID": (1.2, 1.8), "VSET": (2.2, 2.8)}
CENTRE_STRAP = (2.4, 4.8)
DUMMY_STRAP = (0.5, 4.5)
# Qm's head landing, for the cuts that its 0.5 mA asks
VQM_LANDING = (0.0, 0.8)

VSS_BUS_H = 6.0
TAP2_GAP = 0.8
# top buses, bottom to top: (net, height um, space below um)
BUSES = [("TAP2", 1.2, None), ("VSET", 0.6, 2.0), ("EREP", 1.5, 0.6),
         ("VQM", 0.6, 0.6), ("ET1", 1.0, 0.6)]
# Widen TAP2 over the middle, where the 10 mA of both halves meets the core's
# drop, by reaching down over the top of row 2.
PATCH_DEPTH = 1.2

RAIL_CUT = 0.3
ET1_CLEAR = 0.8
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


def stack(cell, x1, y1, x2, y2, top="Metal3"):
    """Join Metal1 to Metal2 or Metal3 through one box."""
    kit.rect(cell, "Metal1", x1, y1, x2, y2)
    cuts(cell, "Via1", x1, y1, x2, y2)
    kit.rect(cell, "Metal2", x1, y1, x2, y2)
    if top == "Metal3":
        cuts(cell, "Via2", x1, y1, x2, y2)
        kit.rect(cell, "Metal3", x1, y1, x2, y2)


def body_left(column):
    return X0 + column * PITCH_X


def row_centre(row):
    return CENTRE_Y0 + row * PITCH_Y


def heads(row, length):
    """Bottom and top head Metal1 (y1, y2) of a body centred on its row."""
    bottom = snap(row_centre(row) - length / 2)
    top = snap(bottom + length)
    return (bottom - 0.43, bottom - 0.13), (top + 0.13, top + 0.43)


class Array:
    def __init__(self, ly):
        self.ly = ly
        self.cell = ly.create_cell("resistors")
        self.slots = [row.split() for row in PLAN]

    def group(self, row, column):
        return self.slots[row][column]

    def net_head(self, row, column):
        """Metal1 (y1, y2) of the head that carries the unit's own net."""
        bottom, top = heads(row, GROUPS[self.group(row, column)][0])
        return top if NET_AT_TOP[row] else bottom

    def vss_head(self, row, column):
        bottom, top = heads(row, GROUPS[self.group(row, column)][0])
        return bottom if NET_AT_TOP[row] else top

    def rect(self, layer_name, x1, y1, x2, y2, mirror=False):
        """A box, or with mirror its image across the array's vertical axis."""
        if mirror:
            x1, x2 = CELL_W - x2, CELL_W - x1
        kit.rect(self.cell, layer_name, x1, y1, x2, y2)

    def riser(self, x, net, head, landing=None):
        """A Metal2 strip of the centre column from a head straight up to its net's bus."""
        x1, x2 = x + CENTRE_STRIPS[net][0], x + CENTRE_STRIPS[net][1]
        bus = self.bus_y[net]
        kit.rect(self.cell, "Metal2", x1, head[0], x2, bus[1])
        if landing:
            x1, x2 = x + landing[0], x + landing[1]
            for y1, y2 in (head, bus):
                kit.rect(self.cell, "Metal2", x1, y1, x2, y2)
        cuts(self.cell, "Via1", x1, head[0], x2, head[1])
        cuts(self.cell, "Via2", x1, bus[0], x2, bus[1])

    def strip(self, x1, x2, y1, y2, rows, low_bottom=None):
        """A Metal2 strip that passes under the TAP2 bus on Metal1, rows of cuts each side."""
        tap2 = self.bus_y["TAP2"]
        if low_bottom is None:
            low_bottom = tap2[0] - 0.11 - CROSSING[rows]
        low = (low_bottom, tap2[0] - 0.11)
        high = (tap2[1] + 0.14, tap2[1] + 0.14 + CROSSING[rows])
        kit.rect(self.cell, "Metal2", x1, y1, x2, low[1])
        kit.rect(self.cell, "Metal1", x1, low[0], x2, high[1])
        kit.rect(self.cell, "Metal2", x1, high[0], x2, y2)
        for box in (low, high):
            cuts(self.cell, "Via1", x1, box[0], x2, box[1])

    def draw(self):
        self.place_bodies()
        self.draw_buses()
        self.draw_vss()
        self.draw_stage2()
        for mirror in (False, True):
            self.draw_edge_groups(mirror)
        self.draw_centre()
        return self.cell, self.pads()

    def place_bodies(self):
        variants = {}
        for row in range(ROWS):
            for column in range(COLUMNS):
                length = GROUPS[self.group(row, column)][0]
                if length not in variants:
                    variants[length] = kit.pcell(self.ly, "rppd", w="%gu" % WIDTH, l="%gu" % length, b="0")
                kit.place(self.cell, variants[length], body_left(column), snap(row_centre(row) - length / 2))

    def draw_buses(self):
        self.head_top = max(heads(2, length)[1][1] for length, _, _ in GROUPS.values())
        self.bus_y = {}
        y = self.head_top + TOP_EXTRA + TAP2_GAP
        for net, height, space in BUSES:
            if space is not None:
                y += space
            self.bus_y[net] = (snap(y), snap(y + height))
            y += height
        # ET1 has no bus here: the core joins each strip's landing to its own tap
        for net, (y1, y2) in self.bus_y.items():
            if net != "ET1":
                kit.rect(self.cell, "Metal3", 0, y1, CELL_W, y2)

    def draw_vss(self):
        cell = self.cell

        # bottom band and bus, tied to row 0's VSS heads
        self.band_top = row_centre(0) - LENGTH / 2 - 0.13
        kit.rect(cell, "Metal1", 0, 0, CELL_W, self.band_top)
        kit.rect(cell, "Metal2", 0, 0, CELL_W, VSS_BUS_H)
        kit.rect(cell, "Metal3", 0, 0, CELL_W, VSS_BUS_H)
        for column in range(COLUMNS):
            x = body_left(column)
            cuts(cell, "Via1", x + 2.05, 0.3, x + 4.05, VSS_BUS_H - 0.3)
            cuts(cell, "Via2", x + 2.05, 0.3, x + 4.05, VSS_BUS_H - 0.3)

        # tie the substrate along the bottom and both sides
        guard_bottom = kit.pcell(self.ly, "ptap1", w="%gu" % snap(CELL_W - 0.6), l="1u")
        kit.place(cell, guard_bottom, 0.3, 0.5)
        guard_top = snap(row_centre(2) + LENGTH / 2)
        guard_side = kit.pcell(self.ly, "ptap1", w="1u", l="%gu" % snap(guard_top - 2.0))
        kit.place(cell, guard_side, 0.3, 2.0)
        kit.place(cell, guard_side, CELL_W - 1.3, 2.0)

        # shared rail of rows 1 and 2, clear of Rset's SETMID head
        self.rail = (min(self.vss_head(1, c)[0] for c in range(COLUMNS)),
                     max(self.vss_head(2, c)[1] for c in range(COLUMNS)))
        # Each half of the rail leaves only by its dummy column, with Metal3 over
        # Metal1 for its 5 mA. The cut at the centre column fixes the current in
        # every segment, and Qm alone uses the centre strap.
        setmid = heads(2, GROUPS["S1"][0])[0]
        left, right = body_left(6) - 0.2, body_left(6) + WIDTH + 0.2
        kit.rect(cell, "Metal1", 0, self.rail[0], left - RAIL_CUT, self.rail[1])
        kit.rect(cell, "Metal1", right + RAIL_CUT, self.rail[0], CELL_W, self.rail[1])
        self.rail_low = (self.rail[0], setmid[0] - 0.25)
        kit.rect(cell, "Metal1", left, self.rail_low[0], right, self.rail_low[1])
        for mirror in (False, True):
            self.rail_metal3(mirror)

        # dummy columns: every head onto a strap down to the bus
        for mirror in (False, True):
            x = body_left(0)
            strap = (x + DUMMY_STRAP[0], x + DUMMY_STRAP[1])
            lower = (self.net_head(0, 0)[0], self.net_head(1, 0)[1])
            top_head = self.net_head(2, 0)
            self.rect("Metal1", x + 0.02, lower[0], x + WIDTH - 0.02, lower[1], mirror)
            self.rect("Metal3", strap[0], 0, strap[1], top_head[1], mirror)
            for y1, y2 in (lower, self.rail, top_head):
                x1, x2 = (CELL_W - strap[1], CELL_W - strap[0]) if mirror else strap
                stack(cell, x1, y1, x2, y2)

    def rail_metal3(self, mirror):
        """Metal3 over one half of the rail, joined to it between the strips that cross it."""
        # The strips and the stage 2 riser are wider than 0.39 um and run beside the stacks
        # and the rail's end for its whole 2.14 um, so they keep 0.24 um (Mn.e).
        space = 0.24
        strips = [body_left(1) + EREP_STRIP[1][0], body_left(1) + EREP_STRIP[1][1],
                  body_left(1) + ET1_STRIP[0], body_left(1) + ET1_STRIP[1],
                  body_left(2) + EREP_STRIP[2][0], body_left(2) + EREP_STRIP[2][1],
                  body_left(5) + RISER[0]]
        start = body_left(0) + DUMMY_STRAP[1]
        end = strips[-1] - space
        y1, y2 = self.rail
        self.rect("Metal3", start, y1, end, y2, mirror)
        # the stacks keep clear of the ET1 strip, which is the T1 emitter tap
        edges = strips[1:-1]
        clear = [space, ET1_CLEAR, ET1_CLEAR, space, space, space]
        for i, (x1, x2) in enumerate(zip(edges[0::2], edges[1::2] + [strips[-1]])):
            x1, x2 = x1 + clear[2 * i], x2 - clear[2 * i + 1]
            # skip the gaps between strips that are too narrow for a stack
            if x2 - x1 < 1.0:
                continue
            if mirror:
                x1, x2 = CELL_W - x2, CELL_W - x1
            stack(self.cell, x1, y1, x2, y2)

    def draw_stage2(self):
        cell = self.cell
        tap2 = self.bus_y["TAP2"]
        for mirror in (False, True):
            # widen the heads of the lower gap and join them across the column gaps
            widened = []
            for row in (0, 1):
                columns = [c for c in range(6) if self.group(row, c) == "2"]
                y1, y2 = self.net_head(row, columns[0])
                if NET_AT_TOP[row]:
                    outer = (y2, y2 + HEAD_EXTRA)
                else:
                    outer = (y1 - HEAD_EXTRA, y1)
                left = body_left(columns[0]) + 0.02
                right = body_left(columns[-1]) + WIDTH - 0.02
                self.rect("Metal1", left, min(y1, outer[0]), right, max(y2, outer[1]), mirror)
                widened.append(outer)

            # Fill the lower gap of columns 3 to 5, where both rows are stage 2, so the
            # widened heads become one plane with three rows of cuts. Metal2 stays off the
            # heads, where it would add fringe to the bodies.
            plane = (widened[0][0], widened[1][1])
            self.rect("Metal1", body_left(3) + 0.02, plane[0], body_left(5) + WIDTH - 0.02, plane[1], mirror)
            self.rect("Metal2", body_left(3) + 0.02, plane[0], body_left(5) + WIDTH - 0.02, plane[1], mirror)
            for column in (3, 4, 5):
                x = body_left(column)
                x1, x2 = (x + 0.3, x + WIDTH - 0.3)
                if mirror:
                    x1, x2 = CELL_W - x2, CELL_W - x1
                cuts(cell, "Via1", x1, plane[0], x2, plane[1])
            x1, x2 = body_left(5) + RISER[0], body_left(5) + RISER[1]
            if mirror:
                x1, x2 = CELL_W - x2, CELL_W - x1
            cuts(cell, "Via2", x1, plane[0], x2, plane[1])

            # riser from the lower gap to the bus
            x = body_left(5)
            low = self.net_head(0, 5)[1]
            self.rect("Metal3", x + RISER[0], low, x + RISER[1], tap2[0], mirror)

            # row 2 heads straight up into the bus, stacked on the widened part
            for column in (3, 4, 5):
                x = body_left(column)
                y1 = self.net_head(2, column)[1]
                y2 = y1 + TOP_EXTRA
                x1, x2 = x + 0.3, x + WIDTH - 0.3
                if mirror:
                    x1, x2 = CELL_W - x2, CELL_W - x1
                kit.rect(cell, "Metal1", x1 - 0.28, y1 - 0.3, x2 + 0.28, y2)
                stack(cell, x1, y1, x2, y2)
                kit.rect(cell, "Metal3", x1, y1, x2, tap2[0])

        # middle patch towards the core's drop
        kit.rect(cell, "Metal3", body_left(5) + RISER[0], self.net_head(2, 5)[1] - PATCH_DEPTH,
                 CELL_W - body_left(5) - RISER[0], tap2[0])

    def draw_edge_groups(self, mirror):
        cell = self.cell
        erep = self.bus_y["EREP"]
        et1 = self.bus_y["ET1"]

        # replica: a strip from each row 0 head through the row 2 head to the bus
        # The row 2 head runs on into the Metal1 crossing, so its cuts are those of the crossing.
        for column in (1, 2):
            x = body_left(column)
            x1, x2 = x + EREP_STRIP[column][0], x + EREP_STRIP[column][1]
            low = self.net_head(0, column)
            high = self.net_head(2, column)
            # cuts stay over the head's own Metal1
            c1, c2 = max(x1, x + 0.05), min(x2, x + WIDTH - 0.05)
            if mirror:
                x1, x2 = CELL_W - x2, CELL_W - x1
                c1, c2 = CELL_W - c2, CELL_W - c1
            grown = (low[0], low[1] + HEAD_GROWTH)
            kit.rect(cell, "Metal1", c1, grown[0], c2, grown[1])
            self.strip(x1, x2, low[0], erep[1], 2, high[0])
            cuts(cell, "Via1", c1, grown[0], c2, grown[1])
            cuts(cell, "Via2", x1, erep[0], x2, erep[1])

        # stage 1 tap: landings with two rows of cuts, joined by a narrow Metal2 run
        x = body_left(1)
        x1, x2 = x + ET1_STRIP[0], x + ET1_STRIP[1]
        middle = (x1 + x2) / 2
        head = self.net_head(1, 1)
        grown = (head[0] - ET1_HEAD_GROWTH, head[1])
        tap2 = self.bus_y["TAP2"]
        low = (tap2[0] - 0.11 - ET1_CROSSING, tap2[0] - 0.11)
        high = (tap2[1] + 0.14, tap2[1] + 0.14 + CROSSING[2])
        run = (middle - ET1_RUN / 2, middle + ET1_RUN / 2)
        if mirror:
            x1, x2 = CELL_W - x2, CELL_W - x1
            run = (CELL_W - run[1], CELL_W - run[0])
        kit.rect(cell, "Metal1", x1, grown[0], x2, grown[1])
        kit.rect(cell, "Metal1", x1, low[0], x2, high[1])
        for y1, y2 in (grown, low, high, et1):
            kit.rect(cell, "Metal2", x1, y1, x2, y2)
        kit.rect(cell, "Metal2", run[0], grown[1], run[1], low[0])
        kit.rect(cell, "Metal2", run[0], high[1], run[1], et1[0])
        kit.rect(cell, "Metal3", x1, et1[0], x2, et1[1])
        for y1, y2 in (grown, low, high):
            cuts(cell, "Via1", x1, y1, x2, y2)
        cuts(cell, "Via2", x1, et1[0], x2, et1[1])

    def draw_centre(self):
        cell = self.cell
        x = body_left(6)

        # Rset: SETMID from S2 up to S1, VSET from S1 to its bus
        x1, x2 = x + CENTRE_STRIPS["SETMID"][0], x + CENTRE_STRIPS["SETMID"][1]
        low = self.net_head(0, 6)
        high = heads(2, GROUPS["S1"][0])[0]
        kit.rect(cell, "Metal2", x1, low[0], x2, high[1])
        cuts(cell, "Via1", x1, low[0], x2, low[1])
        cuts(cell, "Via1", x1, high[0], x2, high[1])
        self.riser(x, "VSET", self.net_head(2, 6))

        # Qm from its head in the lower gap to its bus
        self.riser(x, "VQM", self.net_head(1, 6), VQM_LANDING)

        # VSS strap from the rail down to the bus
        x1, x2 = x + CENTRE_STRAP[0], x + CENTRE_STRAP[1]
        kit.rect(cell, "Metal3", x1, 0, x2, self.rail_low[1])
        stack(cell, x1 + 0.2, self.rail_low[0], x2, self.rail_low[1])

    def pads(self):
        pads = {net: [("Metal3", 0.0, y1, CELL_W, y2)] for net, (y1, y2) in self.bus_y.items()}
        pads["VSS"] = [("Metal3", 0.0, 0.0, CELL_W, VSS_BUS_H), ("Metal1", 0.0, 0.0, CELL_W, self.band_top)]
        return pads


def draw_resistors(ly):
    return Array(ly).draw()
