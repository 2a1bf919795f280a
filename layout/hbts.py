"""HBT array of the core: Q1, Qm, Q2 with its neutralisation units, and the replica."""
from kit import cuts, npn13g2, pcell, place, rect, via, via_stack

COLUMN_PITCH = 6.7   # abutted substrate rings
ROW_PITCH = 8.0      # four 0.7 um tracks between facing strips
TRACK = 0.7
HALF_WIDTH = 50.0
HALF_HEIGHT = 38.0

# npn13G2 terminals, unflipped
C_STRIP = (-0.925, 1.01, 0.925, 1.25)
B_STRIP = (-0.975, -1.26, 0.975, -1.02)
E_METAL2 = (-0.925, -0.785, 0.925, 0.77)
E_METAL1 = (-0.35, -0.785, 0.35, 0.77)

# unit kinds: collector, base, emitter
NETS = {
    "Q2P": ("C2P", "B2P", "TAP2"), "Q2N": ("C2N", "B2N", "TAP2"),
    "QDP": ("C2P", "B2N", "B2N"), "QDN": ("C2N", "B2P", "B2P"),
    "QR": ("SREP", "VB", "EREP"), "QM": ("VDD", "VB", "VQM"),
    "Q1P": ("C1P", "B1P", "E1P"), "Q1N": ("C1N", "B1N", "E1N"),
    "D": ("VSS", "VSS", "VSS"),
}

# edge straps on Metal4, inner to outer; the output coil faces the west edge and the T2
# secondary the east edge, so both phases of each leave on one edge
# (widths for the DC current limits of the SG13G2 Process Specification, section 2.15: C2 2.5 mA
# either side of its port, EREP 2 mA a side, and the left SREP strap carries all 4 mA south)
STRAPS_LEFT = [("C2P", 1.6), ("C2N", 1.6), ("EREP", 1.3), ("SREP", 2.6), ("VB", 1.0), ("VQM", 1.0), ("VDD", 1.5)]
STRAPS_RIGHT = [("B2N", 1.5), ("B2P", 1.5), ("EREP", 1.3), ("SREP", 1.3), ("VB", 1.0)]
RF_SIDE = {"C2P": -1, "C2N": -1, "B2P": 1, "B2N": 1}
STRAP_START = 36.0
STRAP_SPACE = 0.6
RF_SPACE = 2.5   # less coupling between the phases

# channel tracks, bottom to top, a bias track between the two phases; C1 and B1 take the
# tracks farthest from E1 and end on top metal at their stubs
TRACKS = {
    -4: ["C2P", "SREP", "C2N"],
    -3: ["B2N", "VB", "B2P"],
    -2: ["C2P", "SREP", "C2N"],
    -1: ["B1", "VB", "B2N", "B2P"],
    0: ["C2N", "VDD", "C2P", "C1"],
    1: ["B2P", "VB", "B2N"],
    2: ["C2N", "SREP", "C2P"],
    3: ["B2P", "VB", "B2N"],
}

# base lines carry base current only
WIDTH = {"C2P": 0.7, "C2N": 0.7}
NARROW = 0.45

# Collector tracks widen toward the strap by the units they carry, 0.5 mA each. At 2 mA/um
# with the trim's 5 % and a 20 % margin a unit needs 0.32 um. Under the strap a track is at
# least 0.8 um wide, for two rows of Via3.
PER_UNIT = {"C2P": 0.32, "C2N": 0.32, "SREP": 0.32, "VDD": 0.32}
STRAP_LANDING = 0.8
DC_KINDS = ("Q2P", "Q2N", "QR", "QM", "Q1P", "Q1N")
# a collector stub's landing reaches 0.2 um outward, so it holds two Via2 cuts
LANDING = 0.2
TAP2_HALF = 3.2
C1_CLEAR = 9.0
# Qm's emitter wiring up to the VQM bus, where the regulator senses, matches a replica unit's
# wiring (design note "Emitter wiring resistance"): a narrow run and strap and two Via2 cuts,
# each sized for its 0.5 mA
QM_RUN = 0.34
QM_STRAP = 0.34
QM_LANDING = 1.0


def column_x(c):
    return (abs(c) - 0.5) * COLUMN_PITCH * (1 if c > 0 else -1)


def flipped(r):
    return r % 2 == 1


def kind(r, c):
    """The unit at row r, column c (columns -5..-1 and 1..5, rows -4..4)."""
    if abs(c) == 5 or abs(r) == 4:
        return "D"
    if r == 0:
        return {-1: "Q1P", 1: "Q1N", -2: "QM"}.get(c, "D")
    left = c < 0
    if abs(r) == 1 or (abs(r) == 2 and abs(c) == 1):
        # the lower rows swap phase so the P and N halves share one centroid
        p_side = ((abs(c) % 2 == 1) == left) != (r < 0)
        return "Q2P" if p_side else "Q2N"
    if (abs(r) == 2 and abs(c) == 2) or (abs(r) == 3 and abs(c) == 4):
        return "QR"
    # eight neutralisation units a side: each one's emitter plate next to its collector strip
    # adds cross coupling that two units would otherwise add again
    if abs(r) == 2 and abs(c) == 4:
        return "D"
    p_left = (r - abs(c)) % 2 == 0
    return "QDP" if p_left == left else "QDN"


def strap_x(side, net):
    """Inner and outer x of an edge strap."""
    x = STRAP_START
    for name, width in (STRAPS_LEFT if side < 0 else STRAPS_RIGHT):
        if name == net:
            return (-x, -x - width) if side < 0 else (x, x + width)
        x += width + (RF_SPACE if name in RF_SIDE else STRAP_SPACE)
    return None


def box(cell, layer, x1, y1, x2, y2):
    rect(cell, layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def landing(x, offset):
    """Via2 landing of a collector stub, reaching away from the unit's other stub."""
    if offset < 0:
        return x - 0.35 - LANDING, x + 0.35
    return x - 0.35, x + 0.35 + LANDING


def local(r, c, bx):
    """A box of the unflipped unit moved to row r, column c."""
    x, y = column_x(c), r * ROW_PITCH
    s = -1 if flipped(r) else 1
    y1, y2 = sorted((y + s * bx[1], y + s * bx[3]))
    return (x + bx[0], y1, x + bx[2], y2)


class Array:
    def __init__(self, ly):
        self.ly = ly
        self.cell = ly.create_cell("hbt_array")
        self.unit = npn13g2(ly)
        self.top_via = via_stack(ly, "TopMetal1", "TopMetal2", 1, 1)
        self.lines = {}          # (channel, net) -> stub x positions
        self.spans = {}          # (side, net) -> y range of an edge strap
        self.stage1_stub = {}    # Q1 net -> end of its stub
        self.pads = {}

    def draw(self):
        self.place_units()
        self.draw_stubs()
        self.draw_tracks()
        self.draw_emitters()
        self.draw_dummies()
        self.draw_straps()
        self.draw_stage1()
        self.draw_guard()
        return self.cell, self.pads

    def units(self):
        for r in range(-4, 5):
            for c in list(range(-5, 0)) + list(range(1, 6)):
                yield r, c, kind(r, c)

    def place_units(self):
        for r, c, _ in self.units():
            place(self.cell, self.unit, column_x(c), r * ROW_PITCH, mirror_x=flipped(r))

    def track_y(self, channel, net):
        """Centre of a track in the channel between rows channel and channel + 1."""
        low = channel * ROW_PITCH + 1.26 + 0.5
        high = (channel + 1) * ROW_PITCH - 1.26 - 0.5
        # four track positions in every channel; a channel with three uses the lower ones
        step = (high - low - TRACK) / 3
        return low + TRACK / 2 + TRACKS[channel].index(net) * step

    def draw_stubs(self):
        for r, c, k in self.units():
            if k == "D":
                continue
            collector, base, _ = NETS[k]
            up = -1 if flipped(r) else 1
            for terminal, net in (("C", collector), ("B", base)):
                faces_up = (terminal == "C") == (up == 1)
                channel = r if faces_up else r - 1
                offset = -0.5 if faces_up else 0.5
                strip = C_STRIP if terminal == "C" else B_STRIP
                x1, y1, x2, y2 = local(r, c, strip)
                strip_y = (y1 + y2) / 2
                x = column_x(c) + offset
                track = net[:2] if k in ("Q1P", "Q1N") else net
                y = self.track_y(channel, track)
                if y > strip_y:
                    box(self.cell, "Metal2", x - 0.35, y1, x + 0.35, y + 0.35)
                else:
                    box(self.cell, "Metal2", x - 0.35, y - 0.35, x + 0.35, y2)
                cuts(self.cell, "Via1", x - 0.35, y1, x + 0.35, y2, inset=0.025)
                dc = terminal == "C" and k in DC_KINDS
                if k in ("Q1P", "Q1N"):
                    self.stage1_stub[net] = (x, y, landing(x, offset) if dc else (x - 0.35, x + 0.35))
                    continue
                half = WIDTH.get(net, NARROW) / 2
                x1, x2 = landing(x, offset) if dc else (x - 0.35, x + 0.35)
                box(self.cell, "Metal2", x1, y - half, x2, y + half)
                cuts(self.cell, "Via2", x1, y - half, x2, y + half)
                self.lines.setdefault((channel, net), []).append((x1, x2, 1 if dc else 0))

    def draw_tracks(self):
        for (channel, net), stubs in self.lines.items():
            if net in RF_SIDE:
                sides = [(RF_SIDE[net], stubs)]
            else:
                sides = [(side, [s for s in stubs if (s[0] > 0) == (side > 0)]) for side in (-1, 1)]
            for side, group in sides:
                if group:
                    self.draw_track(channel, net, side, group)

    def draw_track(self, channel, net, side, stubs):
        """Segments from the strap out to the farthest stub, each as wide as its current needs."""
        y = self.track_y(channel, net)
        base = WIDTH.get(net, NARROW)
        inner, outer = strap_x(side, net)

        # grow away from the channel's middle track
        order = TRACKS[channel].index(net)
        grow = 0 if 2 * order + 1 == len(TRACKS[channel]) else (1 if 2 * order >= len(TRACKS[channel]) else -1)

        def band(units, grow=grow):
            width = max(base, PER_UNIT.get(net, 0.0) * units)
            if grow < 0:
                return y + base / 2 - width, y + base / 2
            if grow > 0:
                return y - base / 2, y - base / 2 + width
            return y - width / 2, y + width / 2

        # nearest the strap first
        stubs = sorted(stubs, key=lambda s: -side * (s[0] + s[1]))
        units = sum(s[2] for s in stubs)
        start = outer
        strap_band = band(units)
        for x1, x2, carried in stubs:
            end = x2 if side < 0 else x1
            for left, right, way in self.pieces(channel, grow, min(start, end), max(start, end)):
                low, high = band(units, way)
                box(self.cell, "Metal3", left, low, right, high)
            units -= carried
            start = end
        box(self.cell, "Metal3", min(s[0] for s in stubs), y - base / 2, max(s[1] for s in stubs), y + base / 2)
        if net in PER_UNIT and strap_band[1] - strap_band[0] < STRAP_LANDING:
            middle = sum(strap_band) / 2
            strap_band = (middle - STRAP_LANDING / 2, middle + STRAP_LANDING / 2)
            box(self.cell, "Metal3", inner, strap_band[0], outer, strap_band[1])
        cuts(self.cell, "Via3", inner, strap_band[0], outer, strap_band[1])
        self.strap_span(side, net, strap_band[0] + TRACK / 2)
        self.strap_span(side, net, strap_band[1] - TRACK / 2)

    @staticmethod
    def pieces(channel, grow, left, right):
        """A segment split where it passes the stage 1 collector runs at the top of channel 0.

        There the track grows down instead, where the VDD track has ended, because C2P beside
        C1P halved the amplifier's stability factor at ff_cold.
        """
        if channel != 0 or grow <= 0 or right <= -C1_CLEAR or left >= C1_CLEAR:
            return [(left, right, grow)]
        parts = [(left, min(right, -C1_CLEAR), grow), (max(left, -C1_CLEAR), min(right, C1_CLEAR), -1),
                 (max(left, C1_CLEAR), right, grow)]
        return [(a, b, way) for a, b, way in parts if b > a]

    def strap_span(self, side, net, y):
        key = (side, net)
        low, high = self.spans.get(key, (y, y))
        self.spans[key] = (min(low, y - TRACK / 2), max(high, y + TRACK / 2))

    def draw_emitters(self):
        # Q2 emitter planes on Metal1 and Metal2, joined to the central TAP2 strap
        for r in (-2, -1, 1, 2):
            reach = 4 if abs(r) == 1 else 1
            x1 = column_x(-reach) - 0.925
            x2 = column_x(reach) + 0.925
            e = local(r, 1, E_METAL2)
            box(self.cell, "Metal2", x1, e[1], x2, e[3])
            e1 = local(r, 1, E_METAL1)
            box(self.cell, "Metal1", column_x(-reach) - 0.35, e1[1], column_x(reach) + 0.35, e1[3])
            y = r * ROW_PITCH
            for layer, cut in (("Metal3", "Via2"), ("Metal4", "Via3")):
                box(self.cell, layer, -1.6, y - 0.6, 1.6, y + 0.6)
                cuts(self.cell, cut, -1.6, y - 0.6, 1.6, y + 0.6)
        # the strap carries 9 mA below row -1 and 10 mA below row -2
        box(self.cell, "Metal4", -2.0, -HALF_HEIGHT, 2.0, 2 * ROW_PITCH + 0.6)
        box(self.cell, "Metal4", -TAP2_HALF, -HALF_HEIGHT, TAP2_HALF, -ROW_PITCH + 0.6)
        self.pads["TAP2"] = [("Metal4", -TAP2_HALF, -HALF_HEIGHT, TAP2_HALF, -HALF_HEIGHT + 2.0)]

        # neutralisation units: emitter tied to own base
        for r, c, k in self.units():
            if k in ("QDP", "QDN"):
                e = local(r, c, (-0.35, -1.26, 0.35, -0.785))
                box(self.cell, "Metal1", *e)

        # replica and Qm emitters on Metal3 at emitter height to the edge straps
        for r, c, k in self.units():
            if k not in ("QR", "QM"):
                continue
            net = NETS[k][2]
            x, y = column_x(c), r * ROW_PITCH
            if k == "QM":
                cuts(self.cell, "Via2", x - 0.4, y - 0.6, x + 0.4, y - 0.2)
            else:
                cuts(self.cell, "Via2", x - 0.8, y - 0.6, x + 0.8, y + 0.6)
            side = -1 if c < 0 else 1
            inner, outer = strap_x(side, net)
            # the run keeps to the half of the row away from the collector channel, where the
            # widened C2 tracks run
            low, high = (y, y + 0.6) if flipped(r) else (y - 0.6, y)
            if k == "QM":
                low, high = (high - QM_RUN, high) if flipped(r) else (low, low + QM_RUN)
            box(self.cell, "Metal3", x - 0.8, y - 0.6, x + 0.8, y + 0.6)
            box(self.cell, "Metal3", x + 0.8 * -side, low, outer, high)
            cuts(self.cell, "Via3", inner, low, outer, high)
            self.strap_span(side, net, low + TRACK / 2)
            self.strap_span(side, net, high - TRACK / 2)

    def draw_dummies(self):
        for r, c, k in self.units():
            if k != "D":
                continue
            box(self.cell, "Metal1", *local(r, c, (-0.975, -1.26, 0.975, 1.25)))
            # join to the next dummy in the row
            n = c + 1 if c != -1 else 1
            if abs(n) <= 5 and kind(r, n) == "D":
                y = r * ROW_PITCH
                box(self.cell, "Metal1", column_x(c), y - 0.6, column_x(n), y + 0.6)
        # dummy columns as one spine, tied to the guard
        for side in (-1, 1):
            x = column_x(5 * side)
            box(self.cell, "Metal1", x - 0.975, -4 * ROW_PITCH - 1.26, x + 0.975, 4 * ROW_PITCH + 1.26)
            for r in range(-4, 5):
                y = r * ROW_PITCH
                box(self.cell, "Metal1", x, y - 0.6, side * 34.8, y + 0.6)
        # dummy rows to the guard
        for side in (-1, 1):
            y = 4 * ROW_PITCH * side
            for c in (-3, 3):
                x = column_x(c)
                box(self.cell, "Metal1", x - 0.6, y, x + 0.6, side * 36.8)

    def draw_straps(self):
        for (side, net), (low, high) in self.spans.items():
            inner, outer = strap_x(side, net)
            bottom = low if net in ("B2P", "B2N", "C2P", "C2N") else -HALF_HEIGHT
            if net == "VQM":
                # full width only at the pad and under the run's Via3
                middle = (inner + outer) / 2
                box(self.cell, "Metal4", inner, bottom, outer, bottom + 2.0)
                box(self.cell, "Metal4", middle - QM_STRAP / 2, bottom, middle + QM_STRAP / 2, high)
                box(self.cell, "Metal4", inner, high - QM_LANDING, outer, high)
            else:
                box(self.cell, "Metal4", inner, bottom, outer, high)
            if bottom == -HALF_HEIGHT:
                self.pads.setdefault(net, []).append(("Metal4", min(inner, outer), bottom, max(inner, outer), bottom + 2.0))
        # left and right bias straps joined on Metal5 below the guard
        # (the SREP bridge carries the right half's 2 mA)
        for i, net in enumerate(("EREP", "SREP", "VB")):
            y = -HALF_HEIGHT + 0.5 + i * 1.6
            half = 0.65 if net == "SREP" else 0.5
            x_left = sum(strap_x(-1, net)) / 2
            x_right = sum(strap_x(1, net)) / 2
            for x in (x_left, x_right):
                box(self.cell, "Metal5", x - half, y - half, x + half, y + half)
                cuts(self.cell, "Via4", x - half, y - half, x + half, y + half)
            box(self.cell, "Metal5", x_left - half, y - half, x_right + half, y + half)

        # RF ports at the side edges on TopMetal1
        for side, net, y in ((-1, "C2P", 3.0), (-1, "C2N", -3.0), (1, "B2N", 3.0), (1, "B2P", -3.0)):
            inner, outer = strap_x(side, net)
            x = (inner + outer) / 2
            if net in ("C2P", "C2N"):
                self.collector_port(inner, outer, y)
            else:
                via(self.cell, "Metal4", "TopMetal1", x, y)
            box(self.cell, "TopMetal1", x, y - 1.0, side * HALF_WIDTH, y + 1.0)
            self.pads[net] = [("TopMetal1", side * HALF_WIDTH - side * 2.0, y - 1.0, side * HALF_WIDTH, y + 1.0)]

    def collector_port(self, inner, outer, y):
        """Via4 and TopVia1 arrays for a collector's 5 mA, up from its strap."""
        x1, x2 = min(inner, outer), max(inner, outer)
        box(self.cell, "Metal5", x1, y - 1.55, x2, y + 1.55)
        cuts(self.cell, "Via4", x1, y - 1.55, x2, y + 1.55)
        cuts(self.cell, "TopVia1", x1, y - 1.55, x2, y + 1.55, size=0.42, space=0.42, inset=0.1)
        x = (x1 + x2) / 2
        box(self.cell, "TopMetal1", x - 1.05, y - 1.47, x + 1.05, y + 1.47)

    def draw_stage1(self):
        # Q1 leaves on top metal to the north edge, facing T1 and the T2 primary
        for net, (x, y, (x1, x2)) in self.stage1_stub.items():
            side = -1 if net.endswith("P") else 1
            rise = side * (7.5 if net.startswith("C") else 12.5)
            box(self.cell, "Metal3", min(x1, rise - 0.4), y - 0.35, max(x2, rise + 0.4), y + 0.35)
            box(self.cell, "Metal2", x1, y - 0.35, x2, y + 0.35)
            cuts(self.cell, "Via2", x1, y - 0.35, x2, y + 0.35)
            via(self.cell, "Metal3", "TopMetal1", rise, y)
            if net.startswith("B"):
                # the base rises on TopMetal2, farther from the stage 2 lines
                place(self.cell, self.top_via, rise, y)
                box(self.cell, "TopMetal2", rise - 1.0, y - 1.0, rise + 1.0, HALF_HEIGHT)
                self.pads[net] = [("TopMetal2", rise - 1.0, HALF_HEIGHT - 2.0, rise + 1.0, HALF_HEIGHT)]
                continue
            box(self.cell, "TopMetal1", rise - 0.82, y - 0.82, rise + 0.82, HALF_HEIGHT)
            self.pads[net] = [("TopMetal1", rise - 0.82, HALF_HEIGHT - 2.0, rise + 0.82, HALF_HEIGHT)]
        for net, c in (("E1P", -1), ("E1N", 1)):
            x = column_x(c)
            # the TopMetal2 riser sits 1 um outward, clear of the ET1 route on the symmetry line
            riser = x + (-1.0 if c < 0 else 1.0)
            via(self.cell, "Metal2", "TopMetal1", x, 0.0)
            place(self.cell, self.top_via, riser, 0.0)
            box(self.cell, "TopMetal2", riser - 1.0, -1.0, riser + 1.0, HALF_HEIGHT)
            self.pads[net] = [("TopMetal2", riser - 1.0, HALF_HEIGHT - 2.0, riser + 1.0, HALF_HEIGHT)]

    def draw_guard(self):
        side_tap = pcell(self.ly, "ptap1", w="1u", l="70u")
        end_tap = pcell(self.ly, "ptap1", w="66u", l="1u")
        for side in (-1, 1):
            place(self.cell, side_tap, side * 34.8 - 0.5, -35.0)
            place(self.cell, end_tap, -33.0, side * 36.8 - 0.5)
        self.pads["VSS"] = [("Metal1", -33.0, -37.3, 33.0, -36.3)]


def draw_hbts(ly):
    return Array(ly).draw()
