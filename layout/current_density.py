"""Current density of the core's DC paths"""
import os
import sys

import klayout.db as db

# SG13G2 Process Specification, section 2.15: DC limits for 11 years at 105 C
WIRE_LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0,
              "TopMetal1": 15.0, "TopMetal2": 16.0}                     # mA per um of width
NARROW_METALS = ("Metal2", "Metal3", "Metal4", "Metal5")
NARROW_WIDTH = 0.3
# The section gives 0.6 mA below 0.3 um of width. It is read per um, the lower reading.
NARROW_LIMIT = 0.6
CUT_LIMIT = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4,
             "TopVia1": 1.4, "TopVia2": 10.0}                           # mA per cut

# Every current below is the design's figure at target. The trim holds each stage within
# 5 % of target, ff_cold runs highest, and the capacity must exceed that by the margin.
TRIM = 0.05
MARGIN = 0.20

LAYERS = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
          "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
          "TopVia2": 133, "TopMetal2": 134}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
LABEL = 25

# Nets with no port label are named by one point on their metal (layer, x, y in um).
ANCHORS = {
    "TAP2": ("Metal4", 0.0, 140.0),
    "EREP": ("Metal4", -44.85, 130.0),
}


class CheckError(Exception):
    pass


class Place:
    def __init__(self, net, name, kind, layers, box, current):
        self.net = net
        self.name = name
        self.kind = kind
        self.layers = layers.split("+")
        self.box = box
        self.current = current


# Places, in core coordinates (um). A wire place is a line across the wire, and the net's
# metal on each listed layer along it counts as width. A cuts place is a box, and the cuts
# of the net whose centres lie in it are counted. Current in mA at target.
PLACES = [Place(*row) for row in [
    # stage 2 collectors, 5 mA a side: tracks, straps and port stacks on the west edge
    ("C2P", "track, channel -2, 5 units", "wire", "Metal3", (-30.0, 145.0, -30.0, 148.5), 2.5),
    ("C2N", "track, channel -2, 5 units", "wire", "Metal3", (-30.0, 149.5, -30.0, 152.5), 2.5),
    ("C2P", "track, channel 0, 4 units", "wire", "Metal3", (-30.0, 165.5, -30.0, 168.5), 2.0),
    ("C2N", "track, channel 0, 4 units", "wire", "Metal3", (-30.0, 161.8, -30.0, 164.5), 2.0),
    ("C2P", "track, channel -2, 3 units", "wire", "Metal3", (-1.0, 145.0, -1.0, 148.5), 1.5),
    ("C2P", "channel -2 onto strap", "cuts", "Via3", (-37.6, 146.0, -36.0, 148.5), 2.5),
    ("C2N", "channel -2 onto strap", "cuts", "Via3", (-41.7, 149.5, -40.1, 152.5), 2.5),
    ("C2P", "channel 0 onto strap", "cuts", "Via3", (-37.6, 165.95, -36.0, 168.0), 2.0),
    ("C2N", "channel 0 onto strap", "cuts", "Via3", (-41.7, 162.0, -40.1, 164.5), 2.0),
    ("C2P", "stub Via2, row -1 column -4", "cuts", "Via2", (-23.4, 147.3, -22.3, 148.2), 0.5),
    ("C2N", "stub Via2, row -1 column -3", "cuts", "Via2", (-16.7, 149.8, -15.6, 150.7), 0.5),
    ("C2P", "strap below port", "wire", "Metal4", (-38.5, 155.0, -35.0, 155.0), 2.5),
    ("C2N", "strap below port", "wire", "Metal4", (-42.5, 154.0, -39.0, 154.0), 2.5),
    ("C2N", "strap above port", "wire", "Metal4", (-42.5, 161.0, -39.0, 161.0), 2.5),
    ("C2P", "port Via4", "cuts", "Via4", (-37.6, 163.0, -36.0, 166.2), 5.0),
    ("C2N", "port Via4", "cuts", "Via4", (-41.7, 157.0, -40.1, 160.2), 5.0),
    ("C2P", "port TopVia1", "cuts", "TopVia1", (-37.6, 163.0, -36.0, 166.2), 5.0),
    ("C2N", "port TopVia1", "cuts", "TopVia1", (-41.7, 157.0, -40.1, 160.2), 5.0),
    ("C2P", "port TopMetal1", "wire", "TopMetal1", (-45.0, 162.0, -45.0, 167.0), 5.0),
    ("C2N", "port TopMetal1", "wire", "TopMetal1", (-45.0, 156.0, -45.0, 161.0), 5.0),

    # stage 2 emitters, 10 mA: planes, strap, drop, resistor array
    ("TAP2", "row -1 plane, west half", "wire", "Metal1+Metal2", (-2.0, 151.0, -2.0, 156.0), 2.0),
    ("TAP2", "row 1 plane, west half", "wire", "Metal1+Metal2", (-2.0, 167.0, -2.0, 172.0), 2.0),
    ("TAP2", "row -1 patch Via2", "cuts", "Via2", (-1.6, 153.0, 1.6, 154.25), 4.0),
    ("TAP2", "row -1 patch Via3", "cuts", "Via3", (-1.6, 153.0, 1.6, 154.25), 4.0),
    ("TAP2", "row 1 patch Via2", "cuts", "Via2", (-1.6, 169.0, 1.6, 170.25), 4.0),
    ("TAP2", "row 1 patch Via3", "cuts", "Via3", (-1.6, 169.0, 1.6, 170.25), 4.0),
    ("TAP2", "row -2 patch Via3", "cuts", "Via3", (-1.6, 145.0, 1.6, 146.25), 1.0),
    ("TAP2", "strap between rows 1 and -1", "wire", "Metal4", (-5.0, 161.0, 5.0, 161.0), 5.0),
    ("TAP2", "strap between rows -1 and -2", "wire", "Metal4", (-5.0, 149.6, 5.0, 149.6), 9.0),
    ("TAP2", "strap below row -2", "wire", "Metal4", (-5.0, 135.0, 5.0, 135.0), 10.0),
    ("TAP2", "drop", "wire", "Metal4", (-5.0, 118.0, 5.0, 118.0), 10.0),
    ("TAP2", "drop onto bus", "cuts", "Via3", (-3.2, 110.9, 3.2, 112.15), 10.0),
    ("TAP2", "bus and patch, west half", "wire", "Metal3", (-3.5, 100.0, -3.5, 113.0), 5.0),
    ("TAP2", "bus, columns 3 and 4", "wire", "Metal3", (-9.2, 110.0, -9.2, 113.0), 1.0),
    ("TAP2", "riser, west half", "wire", "Metal3", (-8.0, 105.0, -3.6, 105.0), 3.5),
    ("TAP2", "row 0 heads into riser", "cuts", "Via2", (-7.32, 92.4, -3.82, 93.02), 1.5),
    ("TAP2", "row 1 heads into riser", "cuts", "Via2", (-7.32, 93.34, -3.82, 93.96), 2.0),
    ("TAP2", "row 0 heads, columns 4 to 5", "wire", "Metal1+Metal2", (-8.73, 91.9, -8.73, 93.2), 1.0),
    ("TAP2", "row 1 heads, columns 4 to 5", "wire", "Metal1+Metal2", (-8.73, 93.2, -8.73, 94.5), 1.5),

    # stage 1, 0.5 mA a side
    ("C1P", "stub Via2", "cuts", "Via2", (-4.4, 167.1, -3.5, 167.9), 0.5),
    ("C1N", "stub Via2", "cuts", "Via2", (2.3, 167.1, 3.2, 167.9), 0.5),
    ("C1P", "stack Via3", "cuts", "Via3", (-8.5, 166.5, -6.5, 168.5), 0.5),
    ("C1P", "stack Via4", "cuts", "Via4", (-8.5, 166.5, -6.5, 168.5), 0.5),
    ("C1P", "stack TopVia1", "cuts", "TopVia1", (-8.5, 166.5, -6.5, 168.5), 0.5),
    ("C1N", "stack TopVia1", "cuts", "TopVia1", (6.5, 166.5, 8.5, 168.5), 0.5),
    ("C1P", "riser", "wire", "TopMetal1", (-9.0, 185.0, -6.0, 185.0), 0.5),
    ("E1P", "stack Via2", "cuts", "Via2", (-4.4, 160.6, -2.3, 162.6), 0.5),
    ("E1P", "stack Via3", "cuts", "Via3", (-4.4, 160.6, -2.3, 162.6), 0.5),
    ("E1P", "stack Via4", "cuts", "Via4", (-4.4, 160.6, -2.3, 162.6), 0.5),
    ("E1P", "stack TopVia1", "cuts", "TopVia1", (-4.4, 160.6, -2.3, 162.6), 0.5),
    ("E1N", "stack TopVia1", "cuts", "TopVia1", (2.3, 160.6, 4.4, 162.6), 0.5),
    ("E1P", "riser TopVia2", "cuts", "TopVia2", (-5.4, 160.6, -3.3, 162.6), 0.5),
    ("E1N", "riser TopVia2", "cuts", "TopVia2", (3.3, 160.6, 5.4, 162.6), 0.5),
    ("E1P", "riser", "wire", "TopMetal2", (-6.0, 185.0, -3.0, 185.0), 0.5),
    ("ET1", "head Via1, west", "cuts", "Via1", (-30.2, 93.3, -26.7, 94.3), 0.5),
    ("ET1", "crossing Via1, west", "cuts", "Via1", (-30.2, 109.95, -26.7, 110.85), 0.5),
    ("ET1", "crossing Via1, east", "cuts", "Via1", (26.7, 112.2, 30.2, 113.05), 0.5),
    ("ET1", "strip onto bus, west", "cuts", "Via2", (-30.2, 118.55, -26.7, 119.7), 0.5),
    ("ET1", "strip run, west", "wire", "Metal2", (-28.5, 100.0, -26.0, 100.0), 0.5),
    ("ET1", "strip run above crossing, east", "wire", "Metal2", (26.0, 116.0, 28.5, 116.0), 0.5),
    ("ET1", "run, west", "wire", "Metal3", (-12.0, 118.0, -12.0, 120.0), 0.5),
    ("ET1", "run loop, east", "wire", "Metal3", (16.6, 120.0, 17.3, 120.0), 0.5),
    ("ET1", "tap Via3, west", "cuts", "Via3", (-7.6, 118.55, -4.4, 121.7), 0.5),
    ("ET1", "tap Via4, west", "cuts", "Via4", (-7.6, 118.55, -4.4, 121.7), 0.5),
    ("ET1", "tap TopVia1, west", "cuts", "TopVia1", (-7.6, 118.55, -4.4, 121.7), 0.5),
    ("ET1", "tap TopVia1, east", "cuts", "TopVia1", (4.4, 118.55, 7.6, 121.7), 0.5),
    ("ET1", "bar", "wire", "TopMetal1", (-3.5, 118.0, -3.5, 122.0), 0.5),
    ("ET1", "route", "wire", "TopMetal1", (-5.0, 140.0, 5.0, 140.0), 1.0),

    # replica, 4 mA: collectors to SREP, emitters to EREP
    ("SREP", "track, channel 2, 2 units", "wire", "Metal3", (-30.0, 180.4, -30.0, 181.6), 1.0),
    ("SREP", "channel 2 onto strap", "cuts", "Via3", (-48.7, 180.4, -46.1, 181.6), 1.0),
    ("SREP", "stub Via2, row 3 column -4", "cuts", "Via2", (-23.4, 180.7, -22.3, 181.3), 0.5),
    ("SREP", "west strap", "wire", "Metal4", (-49.5, 130.0, -45.8, 130.0), 2.0),
    ("SREP", "bridge", "wire", "Metal5", (0.0, 124.5, 0.0, 127.0), 2.0),
    ("SREP", "bridge Via4, east", "cuts", "Via4", (45.9, 125.0, 47.2, 126.4), 2.0),
    ("SREP", "bridge Via4, west", "cuts", "Via4", (-48.7, 125.0, -46.1, 126.4), 2.0),
    ("SREP", "west strap below bridge", "wire", "Metal4", (-49.5, 124.5, -45.8, 124.5), 4.0),
    ("SREP", "route to port", "wire", "Metal4", (-49.5, 60.0, -45.8, 60.0), 4.0),
    ("EREP", "west strap", "wire", "Metal4", (-46.0, 130.0, -43.5, 130.0), 2.0),
    ("EREP", "east strap", "wire", "Metal4", (43.5, 130.0, 46.0, 130.0), 2.0),
    ("EREP", "west drop onto bus", "cuts", "Via3", (-45.5, 115.3, -41.9, 116.85), 2.0),
    ("EREP", "east drop onto bus", "cuts", "Via3", (41.9, 115.3, 45.5, 116.85), 2.0),
    ("EREP", "bus, west end", "wire", "Metal3", (-40.0, 114.9, -40.0, 117.2), 2.0),
    ("EREP", "bus, east end", "wire", "Metal3", (40.0, 114.9, 40.0, 117.2), 2.0),
    ("EREP", "column 1 strip", "wire", "Metal2", (-32.5, 114.0, -30.2, 114.0), 1.0),
    ("EREP", "column 1 crossing", "wire", "Metal1", (-32.5, 111.5, -30.2, 111.5), 1.0),
    ("EREP", "column 1 crossing Via1, low", "cuts", "Via1", (-32.3, 109.4, -30.3, 110.9), 1.0),
    ("EREP", "column 1 crossing Via1, high", "cuts", "Via1", (-32.3, 112.2, -30.3, 113.05), 1.0),
    ("EREP", "column 2 crossing", "wire", "Metal1", (-25.8, 111.5, -20.5, 111.5), 1.0),
    ("EREP", "column 2 crossing Via1, low", "cuts", "Via1", (-25.7, 109.4, -20.9, 110.9), 1.0),
    ("EREP", "column 11 crossing Via1, high", "cuts", "Via1", (30.3, 112.2, 32.3, 113.05), 1.0),
    ("EREP", "column 1 strip onto bus", "cuts", "Via2", (-32.3, 115.3, -30.3, 116.85), 1.0),

    # Qm, 0.5 mA
    ("VQM", "emitter Via2", "cuts", "Via2", (-10.85, 161.0, -9.25, 162.25), 0.5),
    ("VQM", "run", "wire", "Metal3", (-30.0, 160.5, -30.0, 162.0), 0.5),
    ("VQM", "run onto strap", "cuts", "Via3", (-51.9, 160.95, -50.9, 161.7), 0.5),
    ("VQM", "strap", "wire", "Metal4", (-52.2, 140.0, -50.6, 140.0), 0.5),
    ("VQM", "head Via1", "cuts", "Via1", (-2.5, 93.9, -1.7, 94.35), 0.5),
    ("VQM", "riser onto bus", "cuts", "Via2", (-2.5, 117.4, -1.7, 118.05), 0.5),
    ("VQM", "drop onto bus", "cuts", "Via3", (-51.9, 117.4, -50.9, 118.05), 0.5),

    # supply returns: VDD for Qm and the DAC, VSS for every emitter resistor (15.75 mA)
    ("VDD", "strap", "wire", "Metal4", (-55.0, 100.0, -52.0, 100.0), 0.75),
    ("VSS", "rail, west half by column 0", "wire", "Metal1+Metal3", (-32.2, 100.0, -32.2, 103.5), 5.0),
    ("VSS", "rail, east half by column 12", "wire", "Metal1+Metal3", (32.2, 100.0, 32.2, 103.5), 5.0),
    ("VSS", "rail stacks, west half", "cuts", "Via2", (-30.5, 100.7, -7.5, 103.0), 5.0),
    ("VSS", "column 0 stack Via1", "cuts", "Via1", (-36.95, 100.7, -32.9, 103.0), 5.0),
    ("VSS", "column 0 stack Via2", "cuts", "Via2", (-36.95, 100.7, -32.9, 103.0), 5.0),
    ("VSS", "column 0 strap", "wire", "Metal3", (-37.5, 90.0, -32.5, 90.0), 5.0),
    ("VSS", "column 12 strap", "wire", "Metal3", (32.5, 90.0, 37.5, 90.0), 5.0),
    ("VSS", "resistor bus", "wire", "Metal2+Metal3", (-7.0, 78.0, -7.0, 85.0), 15.75),
    ("VSS", "drop off resistor bus", "cuts", "Via3", (-6.0, 78.7, 6.0, 84.7), 15.75),
    ("VSS", "drop", "wire", "Metal4", (-7.0, 50.0, 7.0, 50.0), 15.75),
    ("VSS", "port", "wire", "Metal4", (-7.0, 1.0, 7.0, 1.0), 15.75),
]]


def read_gds(path):
    """The layout of a GDS file and its one top cell."""
    if not os.path.isfile(path):
        raise CheckError("no GDS at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("cannot read %s: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("%s has %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


class Drawing:
    """The flattened GDS with its metal and via nets."""

    def __init__(self, path, anchors=None):
        layout, top = read_gds(path)
        top.flatten(-1, True)
        self.um = 1.0 / layout.dbu

        # connect metals through their cuts, and the port labels to their metal
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.regions = {}
        for name in STACK:
            self.regions[name] = self.l2n.make_layer(layout.layer(LAYERS[name], 0), name)
            self.l2n.connect(self.regions[name])
        for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
            self.l2n.connect(self.regions[lower], self.regions[cut])
            self.l2n.connect(self.regions[cut], self.regions[upper])
        for name in WIRE_LIMIT:
            texts = self.l2n.make_text_layer(layout.layer(LAYERS[name], LABEL), name + "_label")
            self.l2n.connect(self.regions[name], texts)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(top.name)
        self.ports = {net.name for net in self.circuit.each_net() if net.name and not net.name.startswith("$")}
        self.nets = {}
        self.anchors = ANCHORS if anchors is None else anchors

    def net(self, name):
        if name in self.nets:
            return self.nets[name]
        if name in self.anchors:
            layer, x, y = self.anchors[name]
            net = self.l2n.probe_net(self.regions[layer], db.DPoint(x, y))
            if net is None:
                raise CheckError("no metal of %s at its anchor (%s, %g, %g)" % (name, layer, x, y))
            if net.name in self.ports:
                raise CheckError("the anchor of %s lies on port net %s" % (name, net.name))
            for other, found in self.nets.items():
                if found is not None and other in self.anchors and found.cluster_id == net.cluster_id:
                    raise CheckError("the anchors of %s and %s lie on one net" % (name, other))
        else:
            net = self.circuit.net_by_name(name)
            if net is None:
                raise CheckError("no port labelled %s" % name)
        self.nets[name] = net
        return net

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(self.net(net), self.regions[layer], True).merged()

    def dbox(self, box):
        x1, y1, x2, y2 = box
        return db.Box(round(min(x1, x2) * self.um), round(min(y1, y2) * self.um),
                      round(max(x1, x2) * self.um), round(max(y1, y2) * self.um))


def line_widths(drawing, net, layers, line):
    """Width of the net's metal along a horizontal or vertical line, per layer (um)."""
    x1, y1, x2, y2 = line
    if x1 != x2 and y1 != y2:
        raise CheckError("%s: a line must be horizontal or vertical" % net)
    edge = db.Edges([db.Edge(round(x1 * drawing.um), round(y1 * drawing.um),
                             round(x2 * drawing.um), round(y2 * drawing.um))])
    widths = {}
    for layer in layers:
        pieces = [piece.length() / drawing.um for piece in (edge & drawing.shapes(net, layer)).merged().each()]
        if pieces:
            widths[layer] = pieces
    return widths


def count_cuts(drawing, net, layer, box):
    """Cuts of the net on one via layer whose centres lie in the box."""
    box = drawing.dbox(box)
    return sum(1 for cut in drawing.shapes(net, layer).each() if box.contains(cut.bbox().center()))


def wire_capacity(drawing, place):
    """Sum of width times limit over the pieces of the net's metal along the line."""
    widths = line_widths(drawing, place.net, place.layers, place.box)
    if not widths:
        raise CheckError("%s %s: no metal of the net on %s across the line"
                         % (place.net, place.name, "+".join(place.layers)))
    capacity = 0.0
    for layer, pieces in widths.items():
        for width in pieces:
            limit = WIRE_LIMIT[layer]
            if layer in NARROW_METALS and width < NARROW_WIDTH:
                limit = NARROW_LIMIT
            capacity += width * limit
    return capacity


def cut_capacity(drawing, place):
    """Cuts of the net whose centres lie in the box, times the limit a cut."""
    (layer,) = place.layers
    count = count_cuts(drawing, place.net, layer, place.box)
    if count == 0:
        raise CheckError("%s %s: no %s cut of the net in the box" % (place.net, place.name, layer))
    return count * CUT_LIMIT[layer], count


def check(path, places=None, anchors=None, out=sys.stdout):
    """Print every place with its current, capacity and margin; return the shortfalls."""
    drawing = Drawing(path, anchors)
    places = PLACES if places is None else places
    short = []
    out.write("%-6s %-34s %9s %9s %8s\n" % ("net", "place", "max mA", "cap mA", "margin"))
    for item in places:
        if item.kind == "wire":
            capacity = wire_capacity(drawing, item)
            detail = ""
        elif item.kind == "cuts":
            capacity, count = cut_capacity(drawing, item)
            detail = "  (%d cut%s)" % (count, "" if count == 1 else "s")
        else:
            raise CheckError("%s %s: unknown kind %s" % (item.net, item.name, item.kind))
        highest = item.current * (1 + TRIM)
        margin = capacity / highest - 1
        status = "ok" if margin >= MARGIN else "SHORT"
        out.write("%-6s %-34s %9.2f %9.2f %7.0f%%  %s%s\n"
                  % (item.net, item.name, highest, capacity, 100 * margin, status, detail))
        if status != "ok":
            short.append((item, capacity, margin))
    return short


def main(argv):
    if len(argv) != 2:
        sys.stderr.write("usage: current_density.py GDS\n")
        return 2
    try:
        short = check(argv[1])
    except CheckError as error:
        print("current density: error: %s" % error)
        return 1
    if short:
        print("current density: %d of %d places short of a %d %% margin"
              % (len(short), len(PLACES), round(100 * MARGIN)))
        return 1
    print("current density: %d places hold a %d %% margin" % (len(PLACES), round(100 * MARGIN)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
