"""Emitter wiring of the core's bias groups"""
import sys

from current_density import CheckError, Drawing, count_cuts, line_widths

# SG13G2 Process Specification, sections 2.13 and 2.14: minimum, target, maximum
SHEET = {"Metal1": (0.085, 0.110, 0.135), "Metal2": (0.073, 0.088, 0.103),
         "Metal3": (0.073, 0.088, 0.103), "Metal4": (0.073, 0.088, 0.103),
         "Metal5": (0.073, 0.088, 0.103), "TopMetal1": (0.015, 0.018, 0.021),
         "TopMetal2": (0.0075, 0.011, 0.0145)}                      # ohm per square
CUT = {"Via1": (5.0, 9.0, 20.0), "Via2": (5.0, 9.0, 20.0), "Via3": (5.0, 9.0, 20.0),
       "Via4": (5.0, 9.0, 20.0), "TopVia1": (1.0, 2.2, 4.0), "TopVia2": (0.5, 1.1, 2.2)}  # ohm per cut

# Each corner picks minimum (0), target (1) or maximum (2) for the metals and for the cuts.
CORNERS = [("target", 1, 1), ("minimum", 0, 0), ("maximum", 2, 2),
           ("cuts at minimum", 1, 0), ("cuts at maximum", 1, 2)]

# A stage with more wiring a unit than the replica runs low at a fixed VB. At D = 170 mV and
# 0.5 mA a unit the sensitivity is 1/(340 + VT/J + re), about 1/420 per ohm
# (design note "Emitter wiring resistance").
SENSITIVITY = 1 / 420.0
RESISTOR = 340.0
UNIT_CURRENT = 0.5          # mA
CODE_STEP = 0.68            # mV of VSET a DAC code at 0.5 mA a unit

ERROR_LIMIT = 0.5           # %, the bound of row emitter_balance
CODE_LIMIT = 4.0


class Wire:
    """A run of metal: width read along a line across it, length between two points (um)."""

    def __init__(self, net, name, layers, line, start, end, units, copies=None):
        self.net, self.name, self.units, self.copies = net, name, units, copies
        self.layers = layers.split("+")
        self.line, self.start, self.end = line, start, end

    def mirrored(self, net):
        x1, y1, x2, y2 = self.line
        return Wire(net, self.name, "+".join(self.layers), (-x1, y1, -x2, y2),
                    (-self.start[0], self.start[1]), (-self.end[0], self.end[1]), self.units, self.copies)

    def read(self, drawing):
        widths = line_widths(drawing, self.net, self.layers, self.line)
        missing = [layer for layer in self.layers if layer not in widths]
        if missing:
            raise CheckError("%s %s: no %s of the net across the line" % (self.net, self.name, "+".join(missing)))
        self.widths = {layer: sum(pieces) for layer, pieces in widths.items()}
        dx, dy = self.end[0] - self.start[0], self.end[1] - self.start[1]
        self.length = (dx * dx + dy * dy) ** 0.5
        if self.length <= 0:
            raise CheckError("%s %s: no length" % (self.net, self.name))

    def describe(self):
        return "%s %.2f um x %s um" % ("+".join(self.layers), self.length,
                                       "+".join("%.2f" % self.widths[layer] for layer in self.layers))

    def ohms(self, metal, cut):
        conductance = sum(self.widths[layer] / SHEET[layer][metal] for layer in self.layers)
        return self.length / conductance


class Cuts:
    """The cuts of one via layer in a box, all in parallel."""

    def __init__(self, net, name, layer, box, units, copies=None):
        self.net, self.name, self.layer, self.box, self.units, self.copies = net, name, layer, box, units, copies

    def mirrored(self, net):
        x1, y1, x2, y2 = self.box
        return Cuts(net, self.name, self.layer, (-x2, y1, -x1, y2), self.units, self.copies)

    def read(self, drawing):
        self.count = count_cuts(drawing, self.net, self.layer, self.box)
        if self.count == 0:
            raise CheckError("%s %s: no %s cut of the net in the box" % (self.net, self.name, self.layer))

    def describe(self):
        return "%d %s" % (self.count, self.layer)

    def ohms(self, metal, cut):
        return CUT[self.layer][cut] / self.count


class Fixed:
    """Wiring outside the core, given at target and scaled with its layer's sheet."""

    def __init__(self, name, layer, target, units, copies=None):
        self.net, self.name, self.layer, self.target, self.units, self.copies = "", name, layer, target, units, copies

    def mirrored(self, net):
        return Fixed(self.name, self.layer, self.target, self.units, self.copies)

    def read(self, drawing):
        pass

    def describe(self):
        return "%s, %.2f ohm at target" % (self.layer, self.target)

    def ohms(self, metal, cut):
        return self.target * SHEET[self.layer][metal] / SHEET[self.layer][1]


class Group:
    """Units that share one emitter network, with the pieces from emitters to resistor heads.

    A piece carries the current of `units` units and is drawn `copies` times in the group
    (by default units times copies is the group's units). Each unit then counts
    copies * units^2 / N of the piece's resistance, which is the group's wiring loss over
    N unit currents squared: a common path of R for n units counts n R a unit.
    """

    def __init__(self, name, units, pieces, beyond=()):
        self.name, self.units, self.pieces, self.beyond = name, units, list(pieces), list(beyond)

    def weight(self, piece):
        copies = self.units / piece.units if piece.copies is None else piece.copies
        return copies * piece.units ** 2 / self.units

    def read(self, drawing):
        for piece in self.pieces + self.beyond:
            piece.read(drawing)

    def wiring(self, metal, cut, pieces=None):
        pieces = self.pieces + self.beyond if pieces is None else pieces
        return sum(self.weight(piece) * piece.ohms(metal, cut) for piece in pieces)


def halves(group_units, pieces, nets=None):
    """West pieces and their mirror images east of the centre line, each side with half the copies."""
    out = []
    for piece in pieces:
        copies = group_units / piece.units if piece.copies is None else piece.copies
        east = piece.mirrored((nets or {}).get(piece.net, piece.net))
        for item in (piece, east):
            item.copies = copies / 2
            out.append(item)
    return out


# Paths in core coordinates (um) of the drawing of layout/core.py. The HBT array's centre
# lies at (0, 161.62), and rows are 8 um apart.

# stage 1: two units, E1P and E1N, through T1's half-windings to ET1 and its two strips
STAGE1 = Group("stage 1", 2, halves(2, [
    Cuts("E1P", "cell Via1", "Via1", (-3.85, 160.7, -2.85, 162.5), 1),
    Cuts("E1P", "stack Via2", "Via2", (-4.4, 160.6, -2.3, 162.6), 1),
    Cuts("E1P", "stack Via3", "Via3", (-4.4, 160.6, -2.3, 162.6), 1),
    Cuts("E1P", "stack Via4", "Via4", (-4.4, 160.6, -2.3, 162.6), 1),
    Cuts("E1P", "stack TopVia1", "TopVia1", (-4.4, 160.6, -2.3, 162.6), 1),
    Cuts("E1P", "riser TopVia2", "TopVia2", (-5.4, 160.6, -3.3, 162.6), 1),
    Wire("E1P", "riser", "TopMetal2", (-6.0, 185.0, -3.0, 185.0), (-4.35, 161.62), (-4.35, 199.62), 1),
    Fixed("T1 emitter half-winding", "TopMetal2", 0.3, 1),
], {"E1P": "E1N"}) + [
    Wire("ET1", "route, port to neck", "TopMetal1", (-5.0, 180.0, 5.0, 180.0), (0.0, 199.62), (0.0, 164.22), 2),
    Wire("ET1", "route, neck", "TopMetal1", (-1.5, 161.62, 1.5, 161.62), (0.0, 164.22), (0.0, 159.02), 2),
    Wire("ET1", "route, neck to bar", "TopMetal1", (-5.0, 140.0, 5.0, 140.0), (0.0, 159.02), (0.0, 120.12), 2),
] + halves(2, [
    Wire("ET1", "bar", "TopMetal1", (-3.5, 118.0, -3.5, 122.0), (0.0, 120.12), (-6.0, 120.12), 1),
    Cuts("ET1", "tap TopVia1", "TopVia1", (-7.6, 118.55, -4.4, 121.7), 1),
    Cuts("ET1", "tap Via4", "Via4", (-7.6, 118.55, -4.4, 121.7), 1),
    Cuts("ET1", "tap Via3", "Via3", (-7.6, 118.55, -4.4, 121.7), 1),
    Wire("ET1", "run, tap to loop", "Metal3", (-12.0, 118.0, -12.0, 120.0), (-6.0, 118.79), (-16.0, 118.79), 1),
    Wire("ET1", "run, loop up", "Metal3", (-16.3, 120.0, -15.6, 120.0), (-16.0, 118.79), (-16.0, 121.09), 1),
    Wire("ET1", "run, loop across", "Metal3", (-16.45, 120.5, -16.45, 121.6), (-16.0, 121.09), (-16.9, 121.09), 1),
    Wire("ET1", "run, loop down", "Metal3", (-17.3, 120.0, -16.6, 120.0), (-16.9, 121.09), (-16.9, 118.79), 1),
    Wire("ET1", "run, loop to strip", "Metal3", (-22.0, 118.0, -22.0, 120.0), (-16.9, 118.79), (-27.32, 118.79), 1),
    Cuts("ET1", "strip onto bus Via2", "Via2", (-28.3, 118.55, -26.3, 119.7), 1),
    Wire("ET1", "strip above crossing", "Metal2", (-28.5, 116.0, -26.0, 116.0), (-27.32, 118.62), (-27.32, 113.12), 1),
    Cuts("ET1", "crossing Via1, high", "Via1", (-28.3, 112.2, -26.3, 113.15), 1),
    Wire("ET1", "crossing", "Metal1", (-28.5, 111.5, -26.0, 111.5), (-27.32, 112.69), (-27.32, 110.41), 1),
    Cuts("ET1", "crossing Via1, low", "Via1", (-28.3, 109.95, -26.3, 110.85), 1),
    Wire("ET1", "strip below crossing", "Metal2", (-28.5, 100.0, -26.0, 100.0), (-27.32, 110.01), (-27.32, 94.25), 1),
    Cuts("ET1", "head Via1", "Via1", (-28.3, 93.4, -26.3, 94.3), 1),
]))

# stage 2: twenty units on the row planes, the TAP2 strap and drop, the bus and the heads
STAGE2 = Group("stage 2", 20, halves(20, [
    Wire("TAP2", "row 1 plane, to column 1", "Metal1+Metal2", (-2.0, 167.0, -2.0, 172.0), (-0.8, 169.62), (-3.35, 169.62), 4),
    Wire("TAP2", "row 1 plane, columns 1 to 2", "Metal1+Metal2", (-6.7, 167.0, -6.7, 172.0), (-3.35, 169.62), (-10.05, 169.62), 3),
    Wire("TAP2", "row 1 plane, columns 2 to 3", "Metal1+Metal2", (-13.4, 167.0, -13.4, 172.0), (-10.05, 169.62), (-16.75, 169.62), 2),
    Wire("TAP2", "row 1 plane, columns 3 to 4", "Metal1+Metal2", (-20.1, 167.0, -20.1, 172.0), (-16.75, 169.62), (-23.45, 169.62), 1),
    Wire("TAP2", "row 2 plane, to column 1", "Metal1+Metal2", (-2.0, 175.0, -2.0, 180.0), (-0.8, 177.62), (-3.35, 177.62), 1),
]) + [
    Cuts("TAP2", "row 1 stack Via2", "Via2", (-1.6, 169.0, 1.6, 170.25), 8, 2),
    Cuts("TAP2", "row 1 stack Via3", "Via3", (-1.6, 169.0, 1.6, 170.25), 8, 2),
    Cuts("TAP2", "row 2 stack Via2", "Via2", (-1.6, 177.0, 1.6, 178.25), 2, 2),
    Cuts("TAP2", "row 2 stack Via3", "Via3", (-1.6, 177.0, 1.6, 178.25), 2, 2),
    Wire("TAP2", "strap, rows 2 to 1", "Metal4", (-5.0, 173.6, 5.0, 173.6), (0.0, 177.62), (0.0, 169.62), 2, 1),
    Wire("TAP2", "strap, rows 1 to -1", "Metal4", (-5.0, 161.0, 5.0, 161.0), (0.0, 169.62), (0.0, 153.62), 10, 1),
    Wire("TAP2", "strap, rows -1 to -2", "Metal4", (-5.0, 149.6, 5.0, 149.6), (0.0, 153.62), (0.0, 145.62), 18, 1),
    Wire("TAP2", "strap and drop below row -2", "Metal4", (-5.0, 135.0, 5.0, 135.0), (0.0, 145.62), (0.0, 111.52), 20, 1),
    Cuts("TAP2", "drop onto bus Via3", "Via3", (-3.2, 110.9, 3.2, 112.15), 20, 1),
] + halves(20, [
    Wire("TAP2", "bus and patch to riser", "Metal3", (-3.5, 100.0, -3.5, 113.0), (0.0, 111.52), (-5.57, 111.52), 10),
    Wire("TAP2", "bus, riser to column 4", "Metal3", (-9.2, 110.0, -9.2, 113.0), (-7.32, 111.52), (-11.64, 111.52), 2, 2),
    Wire("TAP2", "bus, columns 4 to 3", "Metal3", (-14.5, 110.0, -14.5, 113.0), (-11.64, 111.52), (-17.46, 111.52), 1, 2),
    Cuts("TAP2", "row 2 head Via2", "Via2", (-13.84, 109.7, -9.44, 110.2), 1, 6),
    Cuts("TAP2", "row 2 head Via1", "Via1", (-13.84, 109.7, -9.44, 110.2), 1, 6),
    Wire("TAP2", "riser", "Metal3", (-8.0, 100.0, -3.6, 100.0), (-5.57, 108.57), (-5.57, 93.18), 7),
    Cuts("TAP2", "riser into plane Via2", "Via2", (-7.32, 92.4, -3.82, 93.96), 7),
    Wire("TAP2", "plane, columns 5 to 4", "Metal1+Metal2", (-8.73, 91.9, -8.73, 94.5), (-5.57, 93.18), (-11.64, 93.18), 5, 2),
    Wire("TAP2", "plane, columns 4 to 3", "Metal1+Metal2", (-14.55, 91.9, -14.55, 94.5), (-11.64, 93.18), (-17.46, 93.18), 3, 2),
    Wire("TAP2", "row 1 heads, columns 3 to 2", "Metal1", (-20.37, 91.9, -20.37, 94.5), (-17.46, 93.8), (-23.28, 93.8), 1, 2),
    Cuts("TAP2", "plane Via1, column 4", "Via1", (-13.84, 92.35, -9.44, 94.0), 2, 6),
]))

def strip(column, x1, x2):
    """One replica strip from the EREP bus to the heads of rows 2 and 0, and its mirror image."""
    mid = (x1 + x2) / 2
    name = "column %d " % column
    return halves(8, [
        Cuts("EREP", name + "strip onto bus Via2", "Via2", (x1 - 0.1, 115.3, x2 + 0.1, 116.85), 2, 2),
        Wire("EREP", name + "strip above crossing", "Metal2", (x1 - 0.3, 114.0, x2 + 0.3, 114.0), (mid, 116.07), (mid, 112.69), 2, 2),
        Cuts("EREP", name + "crossing Via1, high", "Via1", (x1 - 0.1, 112.2, x2 + 0.1, 113.15), 2, 2),
        Wire("EREP", name + "crossing", "Metal1", (x1 - 0.3, 111.5, x2 + 0.3, 111.5), (mid, 112.69), (mid, 110.14), 2, 2),
        Cuts("EREP", name + "crossing Via1, low", "Via1", (x1 - 0.1, 109.4, x2 + 0.1, 110.9), 1, 2),
        Wire("EREP", name + "strip below crossing", "Metal2", (x1 - 0.3, 100.0, x2 + 0.3, 100.0), (mid, 110.14), (mid, 92.54), 1, 2),
        Cuts("EREP", name + "head Via1", "Via1", (x1 - 0.1, 92.05, x2 + 0.1, 93.0), 1, 2),
    ])


# replica: eight units, each run to its edge strap, the EREP drops, bus and strips
REPLICA = Group("replica", 8, halves(8, [
    Cuts("EREP", "cell Via1, row 2", "Via1", (-10.55, 176.7, -9.55, 178.5), 1),
    Cuts("EREP", "emitter Via2, row 2", "Via2", (-10.85, 177.0, -9.25, 178.25), 1),
    Wire("EREP", "run, rows 2 and -2", "Metal3", (-30.0, 176.5, -30.0, 178.5), (-10.85, 177.32), (-44.85, 177.32), 1, 4),
    Wire("EREP", "run, rows 3 and -3", "Metal3", (-30.0, 185.0, -30.0, 187.0), (-24.25, 185.92), (-44.85, 185.92), 1, 4),
    Cuts("EREP", "run onto strap Via3, row 2", "Via3", (-45.5, 176.95, -44.2, 177.7), 1),
    Wire("EREP", "strap, rows 3 to 2", "Metal4", (-46.0, 181.0, -43.5, 181.0), (-44.85, 185.92), (-44.85, 177.32), 1, 2),
    Wire("EREP", "strap, rows 2 to -2", "Metal4", (-46.0, 160.0, -43.5, 160.0), (-44.85, 177.32), (-44.85, 145.32), 2, 2),
    Wire("EREP", "strap, rows -2 to -3", "Metal4", (-46.0, 141.0, -43.5, 141.0), (-44.85, 145.32), (-44.85, 137.92), 3, 2),
    Wire("EREP", "strap and drop below row -3", "Metal4", (-46.0, 130.0, -43.5, 130.0), (-44.85, 137.92), (-44.85, 116.07), 4, 2),
    Cuts("EREP", "drop onto bus Via3", "Via3", (-45.5, 114.2, -43.9, 116.85), 4),
    Wire("EREP", "bus, drop to column 1", "Metal3", (-40.0, 114.9, -40.0, 117.2), (-44.85, 116.07), (-31.5, 116.07), 4),
    Wire("EREP", "bus, columns 1 to 2", "Metal3", (-26.0, 114.9, -26.0, 117.2), (-31.5, 116.07), (-21.68, 116.07), 2, 2),
]) + [piece for column in ((1, -32.2, -30.8), (2, -22.38, -20.98)) for piece in strip(*column)])

# Qm: one unit from its emitter to the VQM bus, where the regulator senses, and on to its head
QM = Group("Qm", 1, [
    Cuts("VQM", "cell Via1", "Via1", (-10.55, 160.7, -9.55, 162.5), 1),
    Cuts("VQM", "emitter Via2", "Via2", (-10.85, 161.0, -9.25, 162.25), 1),
    Wire("VQM", "run", "Metal3", (-30.0, 160.5, -30.0, 162.0), (-10.85, 161.19), (-51.4, 161.19), 1),
    Cuts("VQM", "run onto strap Via3", "Via3", (-51.9, 160.95, -50.9, 161.7), 1),
    Wire("VQM", "strap", "Metal4", (-52.2, 140.0, -50.6, 140.0), (-51.4, 160.36), (-51.4, 125.62), 1),
    Wire("VQM", "strap pad and drop", "Metal4", (-52.2, 121.0, -50.6, 121.0), (-51.4, 125.62), (-51.4, 117.72), 1),
    Cuts("VQM", "drop onto bus Via3", "Via3", (-51.9, 117.4, -50.9, 118.05), 1),
], beyond=[
    Wire("VQM", "bus", "Metal3", (-30.0, 117.0, -30.0, 118.4), (-51.4, 117.72), (-2.1, 117.72), 1),
    Cuts("VQM", "riser Via2", "Via2", (-2.5, 117.4, -1.7, 118.05), 1),
    Wire("VQM", "riser", "Metal2", (-2.6, 105.0, -1.5, 105.0), (-2.1, 117.72), (-2.1, 94.1), 1),
    Cuts("VQM", "head Via1", "Via1", (-2.5, 93.9, -1.7, 94.35), 1),
])

GROUPS = [STAGE1, STAGE2, REPLICA, QM]
STAGES = [STAGE1, STAGE2]


def stage_error(wiring, replica):
    """A stage's current against the replica's unit current times its units at a fixed VB (%)."""
    return -100.0 * SENSITIVITY * (wiring - replica)


def code_shift(emitter, beyond, replica):
    """DAC codes that the trim must add on silicon over the capacitance-only extraction.

    The regulator holds the VQM bus at VSET, so Qm runs where its VBE, its wiring to the bus
    and the rest of its path match the replica's VB. VSET is Qm's current times its resistor
    and the wiring beyond the bus.
    """
    relative = SENSITIVITY * (replica - emitter - beyond)
    shift = UNIT_CURRENT * (beyond + (RESISTOR + beyond) * relative)
    return shift / CODE_STEP


def worst(errors):
    """The stage error of largest magnitude, as (name, error)."""
    if not errors:
        raise CheckError("no stage to judge")
    return max(errors.items(), key=lambda item: abs(item[1]))


def figures(groups, metal, cut):
    wiring = {group.name: group.wiring(metal, cut) for group in groups}
    replica = wiring[REPLICA.name]
    errors = {group.name: stage_error(wiring[group.name], replica) for group in groups if group in STAGES}
    qm = [group for group in groups if group is QM]
    codes = None
    if qm:
        emitter = qm[0].wiring(metal, cut, qm[0].pieces)
        beyond = qm[0].wiring(metal, cut, qm[0].beyond)
        codes = code_shift(emitter, beyond, replica)
    return wiring, errors, codes


def check(path, groups=None, out=sys.stdout):
    """Print every piece and figure; return the misses at target."""
    groups = GROUPS if groups is None else groups
    drawing = Drawing(path)
    for group in groups:
        group.read(drawing)

    for group in groups:
        out.write("%s, %d unit%s\n" % (group.name, group.units, "" if group.units == 1 else "s"))
        for piece in group.pieces + group.beyond:
            where = " beyond the sense point" if piece in group.beyond else ""
            out.write("  %-6s %-38s %-30s %8.3f ohm  x%-5.3g %7.3f ohm a unit%s\n"
                      % (piece.net, piece.name, piece.describe(), piece.ohms(1, 1), group.weight(piece),
                         group.weight(piece) * piece.ohms(1, 1), where))
        out.write("  total %.2f ohm a unit at target\n" % group.wiring(1, 1))
        if group.beyond:
            out.write("  %.2f ohm up to the sense point, %.2f ohm beyond it\n"
                      % (group.wiring(1, 1, group.pieces), group.wiring(1, 1, group.beyond)))

    misses = []
    for name, metal, cut in CORNERS:
        wiring, errors, codes = figures(groups, metal, cut)
        line = "  ".join("%s %.2f" % item for item in wiring.items())
        stage = "  ".join("%s %+.2f %%" % item for item in errors.items())
        shift = "" if codes is None else "  Qm code shift %+.1f" % codes
        out.write("%-16s wiring a unit (ohm): %s\n%-16s against the replica: %s%s\n" % (name, line, "", stage, shift))
        if name != "target":
            continue
        if errors:
            stage_name, error = worst(errors)
            if abs(error) > ERROR_LIMIT:
                misses.append("%s at %+.2f %% against the replica (limit %.1f %%)" % (stage_name, error, ERROR_LIMIT))
        if codes is not None and abs(codes) > CODE_LIMIT:
            misses.append("Qm's wiring shifts the trim by %+.1f codes (limit %.0f)" % (codes, CODE_LIMIT))
    return misses


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: emitter_paths.py GDS\n")
        return 2
    try:
        misses = check(argv[1])
    except CheckError as error:
        print("emitter paths: error: %s" % error)
        return 1
    for miss in misses:
        print("emitter paths: %s" % miss)
    if misses:
        return 1
    print("emitter paths: every stage within %.1f %% of the replica and Qm within %.0f codes at target"
          % (ERROR_LIMIT, CODE_LIMIT))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
