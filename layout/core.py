"""Core of ditvlna: HBT array, emitter resistor array and DAC, with every wire between them."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kit import cuts, jump, new_layout, pin, place, rect, via, write  # noqa: E402
from dac import draw_dac  # noqa: E402
import hbts  # noqa: E402
import resistors  # noqa: E402
from resistors import draw_resistors  # noqa: E402

GAP_DAC = 3.0     # DAC top to resistor array bottom
GAP_RES = 4.0     # resistor array top to HBT array bottom, room for the ET1 jog
PORT = 2.0        # length of a port's pin box along its wire

# stage 1: TopMetal1 up the symmetry line, narrowed only where it passes the Q1 emitter stacks
ET1_HALF = 2.5
ET1_NECK = 0.82
ET1_NECK_REACH = 2.6
TOPVIA1 = 0.42
# ET1 stacks beside the TAP2 drop, and the loop in each narrow run out to a strip
ET1_TAP = (4.5, 7.5)
ET1_LOOP_X = -16.0
ET1_LOOP_WIDTH = 0.9
ET1_LOOP_HEIGHT = 2.3
# replica drops reach below the EREP bus for their Via3 (design note "Emitter wiring resistance")
EREP_LANDING = 1.0


def moved(pad, dx, dy):
    metal, x1, y1, x2, y2 = pad
    return metal, x1 + dx, y1 + dy, x2 + dx, y2 + dy


class Core:
    def __init__(self):
        self.ly = new_layout()
        self.top = self.ly.create_cell("core")
        self.ports = []     # (net, metal, x1, y1, x2, y2) labelled in the top cell

    def draw(self):
        self.place_blocks()
        self.join_emitters()
        self.join_set()
        self.join_supplies()
        self.label_ports()
        return self.ly, self.top

    def place_blocks(self):
        ly, top = self.ly, self.top
        dac, dac_pads = draw_dac(ly)
        res, res_pads = draw_resistors(ly)
        hbt, hbt_pads = hbts.draw_hbts(ly)

        dac_width = dac_pads["VSS"][0][3] - dac_pads["VSS"][0][1]
        res_width = res_pads["VSS"][0][3] - res_pads["VSS"][0][1]
        dac_height = max(p[4] for pads in dac_pads.values() for p in pads)
        res_height = max(p[4] for pads in res_pads.values() for p in pads)

        self.dac_x = -dac_width / 2
        self.res_x = -res_width / 2
        self.res_y = dac_height + GAP_DAC
        self.hbt_y = self.res_y + res_height + GAP_RES + hbts.HALF_HEIGHT
        place(top, dac, self.dac_x, 0.0)
        place(top, res, self.res_x, self.res_y)
        place(top, hbt, 0.0, self.hbt_y)

        self.dac = {n: [moved(p, self.dac_x, 0.0) for p in v] for n, v in dac_pads.items()}
        self.res = {n: [moved(p, self.res_x, self.res_y) for p in v] for n, v in res_pads.items()}
        self.hbt = {n: [moved(p, 0.0, self.hbt_y) for p in v] for n, v in hbt_pads.items()}
        self.bottom_hbt = self.hbt_y - hbts.HALF_HEIGHT
        self.top_edge = self.hbt_y + hbts.HALF_HEIGHT

    def drop(self, x1, x2, y_from, bus):
        """A Metal4 strap from y_from down onto a Metal3 bus, with Via3 over the overlap."""
        _, _, y1, _, y2 = bus
        rect(self.top, "Metal4", x1, y1, x2, y_from)
        cuts(self.top, "Via3", x1, y1, x2, y2)

    def widen(self, bus, x):
        """Carry a Metal3 bus sideways to x."""
        metal, x1, y1, x2, y2 = bus
        rect(self.top, metal, min(x1, x), y1, max(x2, x), y2)

    def strap_through(self, net, bus):
        """A west edge strap of the HBT array onto a bus and on to a port at the south edge."""
        _, x1, _, x2, y_top = self.hbt[net][0]
        self.widen(bus, x1)
        self.drop(x1, x2, y_top, bus)
        rect(self.top, "Metal4", x1, 0.0, x2, bus[2])
        self.ports.append((net, "Metal4", x1, 0.0, x2, PORT))

    def join_emitters(self):
        # stage 2 emitter plane onto its resistors
        _, x1, _, x2, y_top = self.hbt["TAP2"][0]
        self.drop(x1, x2, y_top, self.res["TAP2"][0])

        # replica emitters from both edge straps
        # The drops stay as wide as the straps, because the replica's wiring is matched to
        # stage 2's strap and drop (design note "Emitter wiring resistance").
        for pad in self.hbt["EREP"]:
            _, x1, _, x2, y_top = pad
            bus = self.res["EREP"][0]
            self.widen(bus, x2 if x2 > 0 else x1)
            # land the drop below the bus as well, for twice the Via3 cuts
            landing = bus[2] - EREP_LANDING
            rect(self.top, "Metal3", x1, landing, x2, bus[4])
            rect(self.top, "Metal4", x1, landing, x2, y_top)
            cuts(self.top, "Via3", x1, landing, x2, bus[4])

        # Qm emitter: its resistor, then on to the south edge as a port
        self.strap_through("VQM", self.res["VQM"][0])

        # stage 1 emitter tap: a stack each side of the TAP2 drop, a bar between them, then up
        # the symmetry line to the north edge, facing T1
        _, _, y1, _, _ = self.res["ET1"][0]
        y2 = self.bottom_hbt - GAP_RES / 2
        for x1, x2 in ((-ET1_TAP[1], -ET1_TAP[0]), ET1_TAP):
            self.stack_to_top_metal1(x1, y1, x2, y2)
        rect(self.top, "TopMetal1", -ET1_TAP[1], y1, ET1_TAP[1], y2)

        # narrow runs from each tap out to its strip, with a loop for the length they need
        strip = self.res_x + resistors.body_left(1) + sum(resistors.ET1_STRIP) / 2
        y = y1 + resistors.ET1_RUN / 2
        loop = y + ET1_LOOP_HEIGHT
        points = [(-ET1_TAP[0], y), (ET1_LOOP_X, y), (ET1_LOOP_X, loop),
                  (ET1_LOOP_X - ET1_LOOP_WIDTH, loop), (ET1_LOOP_X - ET1_LOOP_WIDTH, y), (strip, y)]
        for side in (-1, 1):
            for (xa, ya), (xb, yb) in zip(points, points[1:]):
                half = resistors.ET1_RUN / 2
                xa, xb = sorted((-side * xa, -side * xb))
                rect(self.top, "Metal3", xa - half, min(ya, yb) - half, xb + half, max(ya, yb) + half)

        # the route narrows only where it passes the Q1 emitter stacks
        neck = (self.hbt_y - ET1_NECK_REACH, self.hbt_y + ET1_NECK_REACH)
        rect(self.top, "TopMetal1", -ET1_HALF, y1, ET1_HALF, neck[0])
        rect(self.top, "TopMetal1", -ET1_NECK, neck[0], ET1_NECK, neck[1])
        rect(self.top, "TopMetal1", -ET1_HALF, neck[1], ET1_HALF, self.top_edge)
        self.ports.append(("ET1", "TopMetal1", -ET1_HALF, self.top_edge - PORT, ET1_HALF, self.top_edge))

    def stack_to_top_metal1(self, x1, y1, x2, y2):
        """Metal3 to TopMetal1 over a whole box, every via layer filled with cuts."""
        jump(self.top, "Metal3", "Metal5", x1, y1, x2, y2)
        rect(self.top, "TopMetal1", x1, y1, x2, y2)
        # TopVia1 at its own pitch, 0.42 um inside the box for the TopMetal1 enclosure
        inner = (x1 + TOPVIA1, y1 + TOPVIA1, x2 - TOPVIA1, y2 - TOPVIA1)
        cuts(self.top, "TopVia1", *inner, size=TOPVIA1, space=TOPVIA1, inset=0.0)

    def join_set(self):
        # VSET from Rset down to the DAC and on to the south edge
        x1, x2 = -41.5, -40.0
        res_bus = self.res["VSET"][0]
        dac_bus = self.dac["VSET"][0]
        self.widen(res_bus, x1)
        self.widen(dac_bus, x1)
        self.drop(x1, x2, res_bus[4], res_bus)
        cuts(self.top, "Via3", x1, dac_bus[2], x2, dac_bus[4])
        rect(self.top, "Metal4", x1, 0.0, x2, res_bus[4])
        self.ports.append(("VSET", "Metal4", x1, 0.0, x2, PORT))

        # PG from the DAC bus to the south edge, below the replica's strap
        x1, x2 = -43.1, -42.1
        bus = self.dac["PG"][0]
        self.widen(bus, x1)
        self.drop(x1, x2, bus[4], bus)
        rect(self.top, "Metal4", x1, 0.0, x2, bus[4])
        self.ports.append(("PG", "Metal4", x1, 0.0, x2, PORT))

    def join_supplies(self):
        # replica collector and bias straps run on to the south edge
        for net in ("SREP", "VB"):
            pad = [p for p in self.hbt[net] if p[1] < 0][0]
            _, x1, _, x2, y_top = pad
            rect(self.top, "Metal4", x1, 0.0, x2, y_top)
            self.ports.append((net, "Metal4", x1, 0.0, x2, PORT))

        # VDD: Qm collector strap onto the DAC supply bus
        self.strap_through("VDD", self.dac["VDD"][0])

        # VSS: HBT guard to the right strap, resistor return over the DAC's centre
        guard = self.hbt["VSS"][0]
        y = (guard[2] + guard[4]) / 2
        x1, x2 = 40.0, 41.5
        for x in (-30.0, 30.0):
            via(self.top, "Metal1", "Metal3", x, y)
        rect(self.top, "Metal3", -30.35, y - 0.4, x2, y + 0.4)
        cuts(self.top, "Via3", x1, y - 0.4, x2, y + 0.4)
        res_bus = self.res["VSS"][0]
        dac_bus = self.dac["VSS"][0]
        self.widen(res_bus, x2)
        self.widen(dac_bus, x2)
        rect(self.top, "Metal4", x1, dac_bus[2], x2, y + 0.4)
        cuts(self.top, "Via3", x1, res_bus[2], x2, res_bus[4])
        cuts(self.top, "Via3", x1, dac_bus[2], x2, dac_bus[4])
        self.drop(-6.0, 6.0, res_bus[4], dac_bus)
        cuts(self.top, "Via3", -6.0, res_bus[2], 6.0, res_bus[4])

        # the port takes the whole return (about 16 mA) straight off the drop
        rect(self.top, "Metal4", -6.0, 0.0, 6.0, dac_bus[2])
        self.ports.append(("VSS", "Metal4", -6.0, 0.0, 6.0, PORT))

    def label_ports(self):
        for net in ("E1P", "E1N", "B1P", "B1N", "C1P", "C1N", "B2P", "B2N", "C2P", "C2N"):
            self.ports.append((net,) + self.hbt[net][0])
        for net in ["CODE%d" % i for i in range(6)] + ["HALF"]:
            self.ports.append((net,) + self.dac[net][0])
        for net, metal, x1, y1, x2, y2 in self.ports:
            pin(self.top, metal, net, x1, y1, x2, y2)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
    ly, top = Core().draw()
    write(ly, top, out)
    box = top.bbox()
    print("wrote %s: core %.1f x %.1f um" % (out, box.width() / 1000, box.height() / 1000))


if __name__ == "__main__":
    main()
