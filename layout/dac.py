# DAC array and gate switches
import kit

PITCH = 2.38
L_GATE = 2.0
W_FIXED = 12.0
W_BINARY = 2.1
W_HALF = 0.98
ROW_FINGERS = 21
ROW_LENGTH = ROW_FINGERS * PITCH + 0.3
DUMMY_LENGTH = 2 * 0.34 + L_GATE
ACTIV_GAP = 0.21
TRACK = 0.3
TRACK_PITCH = 0.6
FIRST_TRACK = 1.2
TRACK_SPACE = 4.9
ROW_SPACE = 4.3
GATE_NETS = ["PG", "G0", "G1", "G2", "G3", "G4", "G5", "GHALF"]
SWITCH_BITS = ["0", "1", "2", "3", "4", "5", "HALF"]
SWITCH_PITCH = 7.0

# Binary slots of the middle row left of its centre, and of the top row. The bottom row is
# the top row turned about the array's centre, and the middle row's right half mirrors its
# left half, so every bit shares the array's centroid. Bit 0 takes the centre slot.
MIDDLE_LEFT = [5, 4, 5, 3, 5, 4, 2, 5, 4, 5]
TOP_ROW = [5, 4, 5, 3, 5, 4, 5, 5, 2, 5, 1, 4, 5, 4, 5, 3, 5, 4, 5, 3, 5]


def binary_rows():
    middle = MIDDLE_LEFT + [0] + MIDDLE_LEFT[::-1]
    bottom = TOP_ROW[::-1]
    return [["G%d" % bit for bit in row] for row in (TOP_ROW, middle, bottom)]


def snap(value):
    return round(value * 200) / 200


def via1(cell, x, y):
    kit.rect(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.rect(cell, "Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    kit.rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(cell, x, y):
    kit.rect(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.rect(cell, "Metal2", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    kit.rect(cell, "Metal3", x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def poly_contact(cell, x, y):
    kit.rect(cell, "GatPoly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.rect(cell, "Metal1", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def gate_tap(cell, x, edge, target, up):
    """Run a gate from its finger end at Activ edge `edge` to a contact at height `target`."""
    sign = 1 if up else -1
    start = edge + 0.1 * sign
    kit.rect(cell, "GatPoly", x - 0.2, start, x + 0.2, target)
    poly_contact(cell, x, target)


def strap_strip(cell, x, y1, y2):
    """Widen a source/drain strip to carry Via1 and put a via every 0.5 um."""
    kit.rect(cell, "Metal1", x - 0.145, y1, x + 0.145, y2)
    count = max(1, int((y2 - y1 - 0.1) / 0.5))
    step = (y2 - y1) / count
    for index in range(count):
        via1(cell, x, snap(y1 + step * (index + 0.5)))


def draw_switch(ly):
    """Draw one gate switch with its inverter, PG pass pair, pull-up and taps."""
    cell = ly.create_cell("dac_switch")
    p_base, n_base = 1.0, 4.3
    gate_low, n_gate_y = 0.55, 3.85

    # place devices
    kit.place(cell, kit.pcell(ly, "pmos", w="1.12u", l="0.13u", ng=1), 0.5, p_base)
    kit.place(cell, kit.pcell(ly, "pmos", w="1u", l="0.13u", ng=1), 2.3, p_base)
    kit.place(cell, kit.pcell(ly, "pmos", w="1u", l="0.13u", ng=1), 3.6, p_base)
    kit.place(cell, kit.pcell(ly, "nmos", w="0.74u", l="0.13u", ng=1), 0.5, n_base)
    kit.place(cell, kit.pcell(ly, "nmos", w="1u", l="0.13u", ng=1), 2.3, n_base)
    kit.place(cell, kit.pcell(ly, "ntap1", w="1u", l="1u"), 5.0, p_base)
    kit.place(cell, kit.pcell(ly, "ptap1", w="1u", l="1u"), 5.0, n_base)
    kit.rect(cell, "NWell", 0.0, 0.4, SWITCH_PITCH, 3.0)

    # merge the implant between the pass and pull-up devices
    kit.rect(cell, "pSD", 2.12, p_base - 0.3, 4.59, p_base + 1.3)

    # contact the gates
    for x in (0.905, 4.005):
        gate_tap(cell, x, p_base, gate_low, up=False)
    gate_tap(cell, 2.705, p_base + 1.0, 2.45, up=True)
    for x in (0.905, 2.705):
        gate_tap(cell, x, n_base, n_gate_y, up=False)

    # join CODE gates
    kit.rect(cell, "Metal1", 0.755, gate_low - 0.15, 4.155, gate_low + 0.15)
    kit.rect(cell, "Metal1", 0.755, n_gate_y - 0.15, 2.855, n_gate_y + 0.15)
    kit.rect(cell, "Metal2", 1.555, -6.0, 1.845, n_gate_y + 0.145)
    via1(cell, 1.7, gate_low)
    via1(cell, 1.7, n_gate_y)

    # join CODE_N
    kit.rect(cell, "Metal1", 1.015, p_base, 1.305, 2.6)
    kit.rect(cell, "Metal1", 1.015, 2.3, 2.855, 2.6)
    kit.rect(cell, "Metal1", 1.015, n_base, 1.305, n_base + 0.74)
    kit.rect(cell, "Metal2", 1.015, 2.45 - 0.145, 1.305, n_base + 0.37 + 0.145)
    via1(cell, 1.16, 2.45)
    via1(cell, 1.16, n_base + 0.37)

    # join G and PG, and take both up
    mid_p, mid_n = p_base + 0.5, n_base + 0.5
    kit.rect(cell, "Metal1", 2.815, mid_p - 0.15, 3.895, mid_p + 0.15)
    for x in (2.45, 2.96):
        kit.rect(cell, "Metal1", x - 0.145, p_base, x + 0.145, p_base + 1.0)
        kit.rect(cell, "Metal1", x - 0.145, n_base, x + 0.145, n_base + 1.0)
        kit.rect(cell, "Metal2", x - 0.145, mid_p - 0.145, x + 0.145, 6.0)
        via1(cell, x, mid_p)
        via1(cell, x, mid_n)

    # tie VDD and VSS
    kit.rect(cell, "Metal1", 4.115, mid_p - 0.15, 5.5, mid_p + 0.15)
    for x in (0.65, 4.26):
        kit.rect(cell, "Metal1", x - 0.145, p_base, x + 0.145, p_base + 1.0)
        kit.rect(cell, "Metal2", x - 0.145, -2.0, x + 0.145, mid_p + 0.145)
        via1(cell, x, mid_p)
    kit.rect(cell, "Metal1", 0.57, n_base, 0.73, 5.9)
    kit.rect(cell, "Metal1", 0.57, 5.6, 5.92, 5.9)
    kit.rect(cell, "Metal1", 5.08, n_base + 0.5, 5.92, 5.9)
    kit.rect(cell, "Metal2", 5.355, -4.6, 5.645, mid_n + 0.145)
    via1(cell, 5.5, mid_n)
    return cell


def draw_dac(ly):
    cell = ly.create_cell("dac")
    pads = {}
    rows = binary_rows()

    # plan the floor, bottom up
    pad_top = 1.2
    vss_bus = (1.6, 3.1)
    vdd_bus = (3.5, 6.5)
    switch_base = 7.0
    band = [switch_base + 6.6 + TRACK_PITCH * index for index in range(len(GATE_NETS))]
    strap = (band[-1] + 0.6, band[-1] + 2.2)
    pg_low = strap[1] + 0.8
    fixed_low = pg_low + FIRST_TRACK
    row_low = [0.0] * 3
    # Keep both gaps between binary rows equal, or the pairs of the outer rows and those of
    # the middle row no longer share one centroid.
    row_low[2] = fixed_low + W_FIXED + ROW_SPACE
    row_low[1] = row_low[2] + W_BINARY + TRACK_SPACE
    row_low[0] = row_low[1] + W_BINARY + TRACK_SPACE
    fixed_high = row_low[0] + W_BINARY + ROW_SPACE
    pg_high = fixed_high + W_FIXED + FIRST_TRACK
    pg_bus = (pg_high + 0.6, pg_high + 1.8)
    vset_bus = (pg_bus[1] + 0.5, pg_bus[1] + 2.0)

    x_tap = 0.5
    x_dummy_left = 2.5
    x_row = x_dummy_left + DUMMY_LENGTH + ACTIV_GAP
    x_dummy_right = x_row + ROW_LENGTH + ACTIV_GAP
    x_half = x_dummy_right + DUMMY_LENGTH + 0.44
    channel = {net: x_half + DUMMY_LENGTH + 1.1 + 0.8 * index for index, net in enumerate(GATE_NETS)}
    width = channel["GHALF"] + 0.6

    # list the rows by low edge, finger width, gates and gate side
    array_rows = [
        (fixed_high, W_FIXED, ["PG"] * ROW_FINGERS, True),
        (row_low[0], W_BINARY, rows[0], True),
        (row_low[1], W_BINARY, rows[1], True),
        (row_low[2], W_BINARY, rows[2], False),
        (fixed_low, W_FIXED, ["PG"] * ROW_FINGERS, False),
    ]
    tap_rows = [pg_low - 1.6, row_low[2] + W_BINARY + (TRACK_SPACE - 1.0) / 2, pg_high + 0.6]
    low_edge = tap_rows[0] - 0.5
    high_edge = tap_rows[2] + 1.5
    vdd_columns = {}
    vset_columns = {}
    track_y = {}

    for low, finger_w, gates, up in array_rows:
        high = low + finger_w
        edge = high if up else low
        sign = 1 if up else -1
        nets = sorted(set(gates), key=GATE_NETS.index)
        if finger_w == W_BINARY and up and "G0" in nets:
            nets.append("GHALF")
        tracks = {net: edge + sign * (FIRST_TRACK + TRACK_PITCH * index) for index, net in enumerate(nets)}
        for net, y in tracks.items():
            track_y.setdefault(net, []).append(y)

        # place the row and its end dummies
        total = "%gu" % round(finger_w * ROW_FINGERS, 3)
        kit.place(cell, kit.pcell(ly, "pmos", w=total, l="2u", ng=ROW_FINGERS), x_row, low)
        dummy = kit.pcell(ly, "pmos", w="%gu" % finger_w, l="2u", ng=1)
        for x_dummy in (x_dummy_left, x_dummy_right):
            kit.place(cell, dummy, x_dummy, low)
            inner, outer = x_dummy + 0.15, x_dummy + PITCH + 0.15
            bar = edge + sign * 0.45
            gate_tap(cell, x_dummy + 0.34 + L_GATE / 2, edge, bar, up)
            kit.rect(cell, "Metal1", inner - 0.145, min(bar, edge) - 0.15 * (not up),
                     outer + 0.145, max(bar, edge) + 0.15 * up)
            kit.rect(cell, "Metal1", inner - 0.145, low, inner + 0.145, high)
            column = outer if x_dummy == x_dummy_right else inner
            strap_strip(cell, column, low, high)
        for x in (x_dummy_left + 0.15, x_dummy_right + PITCH + 0.15):
            vdd_columns[x] = tap_rows[2] + 0.5

        # strap sources and drains
        for index in range(ROW_FINGERS + 1):
            x = x_row + PITCH * index + 0.15
            strap_strip(cell, x, low, high)
            if index % 2 == 0:
                vdd_columns[x] = tap_rows[2] + 0.5
            else:
                vset_columns[x] = fixed_low

        # run each gate to its track
        for index, net in enumerate(gates):
            x = x_row + PITCH * index + 0.34 + L_GATE / 2
            gate_tap(cell, x, edge, tracks[net], up)

        # draw the tracks out to the channel
        for net, y in tracks.items():
            kit.rect(cell, "Metal1", x_row, y - TRACK / 2, channel[net] + 0.2, y + TRACK / 2)
            via1(cell, channel[net], y)

    # place the half-LSB cell beside the middle row
    kit.place(cell, kit.pcell(ly, "pmos", w="0.98u", l="2u", ng=1), x_half, row_low[1])
    half_edge = row_low[1] + W_HALF
    strap_strip(cell, x_half + 0.15, row_low[1], half_edge)
    strap_strip(cell, x_half + PITCH + 0.15, row_low[1], half_edge)
    vdd_columns[x_half + 0.15] = half_edge
    vset_columns[x_half + PITCH + 0.15] = row_low[1]
    gate_tap(cell, x_half + 0.34 + L_GATE / 2, half_edge, track_y["GHALF"][0], True)
    kit.rect(cell, "pSD", x_dummy_right + DUMMY_LENGTH, row_low[1] - 0.3, x_half, half_edge + 0.3)

    # tie the well along the left side and across the array
    tap_low = fixed_low - 0.5
    tap_high = fixed_high + W_FIXED + 0.5
    kit.place(cell, kit.pcell(ly, "ntap1", w="1u", l="%gu" % round(tap_high - tap_low, 3)), x_tap, tap_low)
    kit.rect(cell, "NWell", 0.0, low_edge, x_half + DUMMY_LENGTH + 0.5, high_edge)
    strap_strip(cell, x_tap + 0.5, tap_low + 0.2, tap_high - 0.2)
    vdd_columns[x_tap + 0.5] = tap_high - 0.2
    tap_length = "%gu" % round(x_half + DUMMY_LENGTH - x_dummy_left, 3)
    strip = kit.pcell(ly, "ntap1", w=tap_length, l="1u")
    for y in tap_rows:
        kit.place(cell, strip, x_dummy_left, y)
        for x, top in vdd_columns.items():
            if top > y + 0.5 and x > x_dummy_left:
                via1(cell, x, y + 0.5)

    # bring VDD columns down to the strap and VSET columns up to the bus
    kit.rect(cell, "Metal3", 0.0, strap[0], max(vdd_columns) + 0.5, strap[1])
    strap_mid = (strap[0] + strap[1]) / 2
    for x, top in vdd_columns.items():
        kit.rect(cell, "Metal2", x - 0.15, strap_mid - 0.3, x + 0.15, top)
        via2(cell, x, strap_mid - 0.25)
        via2(cell, x, strap_mid + 0.25)
    vset_mid = (vset_bus[0] + vset_bus[1]) / 2
    for x, bottom in vset_columns.items():
        kit.rect(cell, "Metal2", x - 0.15, bottom, x + 0.15, vset_mid + 0.45)
        via2(cell, x, vset_mid - 0.25)
        via2(cell, x, vset_mid + 0.25)

    # draw the buses
    kit.rect(cell, "Metal3", 0.0, vset_bus[0], width, vset_bus[1])
    kit.rect(cell, "Metal3", 0.0, pg_bus[0], width, pg_bus[1])
    kit.rect(cell, "Metal3", 0.0, vdd_bus[0], width, vdd_bus[1])
    kit.rect(cell, "Metal3", 0.0, vss_bus[0], width, vss_bus[1])
    kit.rect(cell, "Metal3", 0.0, vdd_bus[0], 2.5, strap[1])
    pads["VSET"] = [("Metal3", 0.0, vset_bus[0], width, vset_bus[1])]
    pads["PG"] = [("Metal3", 0.0, pg_bus[0], width, pg_bus[1])]
    pads["VDD"] = [("Metal3", 0.0, vdd_bus[0], width, vdd_bus[1])]
    pads["VSS"] = [("Metal3", 0.0, vss_bus[0], width, vss_bus[1])]

    # run the channel from the band to the tracks
    pg_mid = (pg_bus[0] + pg_bus[1]) / 2
    for index, net in enumerate(GATE_NETS):
        x = channel[net]
        top = pg_mid + 0.2 if net == "PG" else max(track_y[net])
        kit.rect(cell, "Metal2", x - 0.15, band[index] - 0.145, x + 0.15, top + 0.145)
        via1(cell, x, band[index])
    via2(cell, channel["PG"], pg_mid)

    # place the switches and join them to the band
    switch = draw_switch(ly)
    for index, bit in enumerate(SWITCH_BITS):
        x0 = 3.0 + SWITCH_PITCH * index
        kit.place(cell, switch, x0, switch_base)
        net = "GHALF" if bit == "HALF" else "G" + bit
        for x, line in ((x0 + 2.45, 0), (x0 + 2.96, GATE_NETS.index(net))):
            kit.rect(cell, "Metal2", x - 0.145, switch_base + 5.9, x + 0.145, band[line] + 0.145)
            via1(cell, x, band[line])
        for line in (0, GATE_NETS.index(net)):
            x_from = x0 + (2.45 if line == 0 else 2.96)
            kit.rect(cell, "Metal1", x_from - 0.145, band[line] - TRACK / 2,
                     channel[GATE_NETS[line]] + 0.2, band[line] + TRACK / 2)
        for x in (x0 + 0.65, x0 + 4.26):
            via2(cell, x, (vdd_bus[0] + vdd_bus[1]) / 2)
        via2(cell, x0 + 5.5, (vss_bus[0] + vss_bus[1]) / 2)
        code = x0 + 1.7
        kit.rect(cell, "Metal2", code - 0.3, 0.0, code + 0.3, pad_top)
        pads["HALF" if bit == "HALF" else "CODE" + bit] = [("Metal2", code - 0.3, 0.0, code + 0.3, pad_top)]

    return cell, pads
