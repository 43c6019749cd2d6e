# Placement of the power path

import itertools

import gdstk

from core import (StubClash, first_clear, mim, via3, Channel, Mos, TRACK_PITCH, TAP_WIDTH, licon_row, licon_column,
                  mcon_column, mcon_row, via1, via2, guard_ring, kit_cell, pin_contact, place_row, row_nets, near_first,
                  tap_strip, strap, finish, trunks, port_labels)


# Source and drain columns of the thick-oxide devices, narrower than core's
# 0.5 um. The contact keeps 0.07 um from the gate (0.055 um is the rule), and
# the junctions shrink by 38 %, which the turn-off edge gains at every node and
# Mp gains in the p+ area that can inject into its well.
THICK_SD = 0.31

# Space between the last thick-oxide device and a thin-oxide one in a row,
# beyond the row's own gap, for the HVI edge between them
HV_GAP = 1.5


def via_stack(block, x, y, top="met3"):
    via1(block, x, y)
    via2(block, x, y)
    if top == "met4":
        via3(block, x, y, pad=0.25)


# Source or drain column contacted along its whole height, up to met1
# A contact at one end only would leave 5 um of li in series with Mp.
def column(block, x_center, y0, y1, metal_width=0.4):
    bottom, top = licon_column(block, x_center, y0 + 0.06, y1 - 0.06)
    block.rect("li", x_center - 0.085, bottom - 0.08, x_center + 0.085, top + 0.08)
    mcon_bottom, mcon_top = mcon_column(block, x_center, bottom - 0.08, top + 0.08)
    block.rect("met1", x_center - metal_width / 2, mcon_bottom - 0.06,
               x_center + metal_width / 2, mcon_top + 0.06)
    return mcon_bottom - 0.06, mcon_top + 0.06


# Poly bar of height 0.33 at y_bar, contacted along its length up to met1
def gate_bar(block, x0, x1, y_bar):
    block.rect("poly", x0, y_bar, x1, y_bar + 0.33)
    middle = y_bar + 0.165
    start, end = licon_row(block, x0 + 0.08, x1 - 0.08, middle)
    block.rect("npc", start - 0.1, middle - 0.185, end + 0.1, middle + 0.185)
    block.rect("li", start - 0.08, middle - 0.105, end + 0.08, middle + 0.105)
    mcon_start, mcon_end = mcon_row(block, start, end, middle)
    block.rect("met1", mcon_start - 0.06, middle - 0.145, mcon_end + 0.06, middle + 0.145)
    return middle


def finger_row(block, x, y, w, l, sd, columns):
    """Fingers on one diffusion with every column contacted along its height,
    joined by a gate bar above.

    Returns the centre of each column, the centre line of the bar and the width.
    """
    fingers = len(columns) - 1
    width = fingers * l + len(columns) * sd
    block.rect("diff", x, y, x + width, y + w)
    centers = [x + index * (sd + l) + sd / 2 for index in range(len(columns))]
    for center in centers:
        column(block, center, y, y + w)
    finger_x = [x + sd + index * (sd + l) for index in range(fingers)]
    bar_y = y + w + 0.2
    for fx in finger_x:
        block.rect("poly", fx, y - 0.13, fx + l, bar_y)
    bar_x0, bar_x1 = finger_x[0], finger_x[-1] + l
    middle = gate_bar(block, bar_x0, bar_x1, bar_y)
    return centers, middle, width


# Rectifier switch

# Mp's columns, drains inside, so that vin's three columns take the ends
SWITCH_COLUMNS = ["vin", "vout", "vin", "vout", "vin"]
SWITCH_W = 5.0
SWITCH_L = 0.5


def rect_switch(block):
    # Mp, four fingers of 5 um on one diffusion
    centers, bar_y, width = finger_row(block, 0.0, 0.0, SWITCH_W, SWITCH_L, THICK_SD, SWITCH_COLUMNS)
    block.rect("psdm", -0.125, -0.125, width + 0.125, SWITCH_W + 0.125)

    # Straps of vin and vout across the columns on met2, alternating up the fingers
    straps = {"vin": [0.5, 2.5, 4.5], "vout": [1.5, 3.5]}
    for net, heights in straps.items():
        for y in heights:
            for center, column_net in zip(centers, SWITCH_COLUMNS):
                if column_net == net:
                    via1(block, center, y)

    # n-well ring on vmax
    # The ring collects what Mp's p+ junctions inject into the well when vin
    # or vout rises above vmax, and ties the well to vmax on every side.
    inner = (-0.8, -0.8, width + 0.8, bar_y + 0.165 + 0.8)
    guard_ring(block, *inner, well=True)
    well = (inner[0] - 0.86, inner[1] - 0.86, inner[2] + 0.86, inner[3] + 0.86)
    block.rect("nwell", *well)

    # p+ ring on vss, outside the well
    # It takes the collector current of the vertical PNP (p+ junction, n-well,
    # substrate) before it spreads under the neighbouring blocks.
    outer = (well[0] - 0.6, well[1] - 0.6, well[2] + 0.6, well[3] + 0.6)
    guard_ring(block, *outer, well=False)
    ring_edge = (outer[0] - 0.53, outer[1] - 0.53, outer[2] + 0.53, outer[3] + 0.53)
    block.rect("hvi", ring_edge[0] - 0.4, ring_edge[1] - 0.4, ring_edge[2] + 0.4, ring_edge[3] + 0.4)

    # Buses of vin on the left and vout on the right, outside the rings
    vin_x = ring_edge[0] - 1.0
    vout_x = ring_edge[2] + 1.0
    for net, heights in straps.items():
        bus_x = vin_x if net == "vin" else vout_x
        for y in heights:
            block.rect("met2", min(bus_x, centers[0]) - 0.25, y - 0.25, max(bus_x, centers[-1]) + 0.25, y + 0.25)
    for net, bus_x in (("vin", vin_x), ("vout", vout_x)):
        heights = straps[net]
        block.rect("met2", bus_x - 0.3, heights[0] - 0.25, bus_x + 0.3, heights[-1] + 0.25)
        block.label("met2", net, bus_x, (heights[0] + heights[-1]) / 2)

    # Gate up through the rings on met2
    gate_x = (centers[0] + centers[-1]) / 2
    via1(block, gate_x, bar_y)
    gate_top = ring_edge[3] + 1.0
    block.rect("met2", gate_x - 0.25, bar_y - 0.15, gate_x + 0.25, gate_top)
    block.label("met2", "gate", gate_x, gate_top - 0.3)

    # vmax reservoir to the right, bottom plate on vss
    cap_x = vout_x + 2.0
    cap_y = ring_edge[1]
    mim(block, cap_x, cap_y, 38.0, 38.0)

    # Bottom plate to the p+ ring through a met3 strip under the vout bus
    ring_right = outer[2] + 0.265
    vss_y = outer[1] + 1.5
    via_stack(block, ring_right, vss_y)
    block.rect("met3", ring_right - 0.2, vss_y - 0.3, cap_x, vss_y + 0.3)
    block.label("met3", "vss", ring_right, vss_y)

    # Top plate to the n-well ring on met4, over the vout bus and the p+ ring
    well_right = inner[2] + 0.265
    vmax_y = inner[3] - 0.6
    via_stack(block, well_right, vmax_y, top="met4")
    block.rect("met4", well_right - 0.2, vmax_y - 0.3, cap_x + 2.0, vmax_y + 0.3)
    block.label("met4", "vmax", cap_x + 19.0, cap_y + 19.0)


# Gate driver

# Thick-oxide device with the narrow columns
def thick(kind, w, l, columns, gates, **options):
    device = Mos(kind, w, l, columns, gates, **options)
    device.sd = THICK_SD
    device.width = len(gates) * l + len(columns) * THICK_SD
    return device


# Pins of the kit cells, and the side each one leaves to
# The inverter takes its input from the channel above, beside the NAND's
# output, and gives its output from the foot of Y to the channel below, so
# that offb stays within one channel.
CELL_PINS = {
    "sky130_fd_sc_hd__nand2_2": {"A": (1.39, 1.2, "low"), "B": (0.465, 1.2, "low"), "Y": (0.68, 2.0, "high")},
    "sky130_fd_sc_hd__inv_1": {"A": (0.445, 1.23, "high"), "Y": (0.885, 0.54, "low")},
}
CELL_WIDTH = {"sky130_fd_sc_hd__nand2_2": 2.3, "sky130_fd_sc_hd__inv_1": 1.38}


def logic_cells(block, x, y, cells, low, high):
    """Kit cells from x at height y between two tap cells, each pin to the
    channel low or high as CELL_PINS gives. cells holds (name, {pin: net}).
    """
    kit_cell(block, "sky130_fd_sc_hd__tapvpwrvgnd_1", x, y)
    cursor = x + TAP_WIDTH
    for name, pins in cells:
        kit_cell(block, name, cursor, y)
        for pin, net in pins.items():
            px, py, side = CELL_PINS[name][pin]
            px, py = cursor + px, y + py
            pin_contact(block, px, py)
            channel = high if side == "high" else low
            track = channel.track_y(net)
            box = (px - 0.165, min(py, track) - 0.165, px + 0.165, max(py, track) + 0.165)
            block.rect("met3", *box)
            block.obstacles.append(box)
            block.tap_point(net, px, channel, layer="met3")
        cursor += CELL_WIDTH[name]
    kit_cell(block, "sky130_fd_sc_hd__tapvpwrvgnd_1", cursor, y)
    cursor += TAP_WIDTH
    strap(block, "vss", y, cursor, width=0.48)
    strap(block, "vdd", y + 2.72, cursor, width=0.48)
    return cursor


# Layers that core's table lacks, for the poly resistor
POLYRES = (66, 13)
RPM = (86, 20)


def poly_resistor(block, x, y, length):
    """res_high_po of width 0.35 along x, POLYRES from x to x + length.

    Each head is 2.08 um of poly with a 0.19 by 2.0 um contact slot, as the
    kit's own resistors have, so that Magic extracts l as the POLYRES length.
    Returns the centres of the left and right heads, on met1.
    """
    width = 0.35
    middle = y + width / 2
    block.rect("poly", x - 2.08, y, x + length + 2.08, y + width)
    block.cell.add(gdstk.rectangle((x, y), (x + length, y + width), layer=POLYRES[0], datatype=POLYRES[1]))
    heads = []
    for slot_x0, li_x0 in ((x - 2.0, x - 2.08), (x + length, x + length - 0.08)):
        block.rect("licon", slot_x0, y + 0.08, slot_x0 + 2.0, y + 0.27)
        block.rect("li", li_x0, y, li_x0 + 2.16, y + width)
        start, end = mcon_row(block, li_x0 + 0.1, li_x0 + 2.06, middle)
        block.rect("met1", start - 0.06, middle - 0.145, end + 0.06, middle + 0.145)
        heads.append((li_x0 + 1.08, middle))
    return heads


def resistor_implants(block, x0, y0, x1, y1):
    block.cell.add(gdstk.rectangle((x0 - 0.2, y0 - 0.2), (x1 + 0.2, y1 + 0.2), layer=RPM[0], datatype=RPM[1]))
    block.rect("psdm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    block.rect("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def gate_driver(block):
    first_clear(block, draw_driver, 120)


def move_lane(block, trunk_x, net, avoid, supplies, distance=2.0):
    """Move the trunk of net to the nearest lane at least distance from every x
    in avoid, clear of every other lane and of the pin stubs."""
    if net not in trunk_x or all(abs(trunk_x[net] - x) >= distance for x in avoid):
        return
    ys = [channel.track_y(n) for channel, taps in block.taps.items() for n, _, _ in taps if n == net]
    low, high = min(ys) - 0.7, max(ys) + 0.7
    lanes = [x for name, x in trunk_x.items() if name not in (net, *supplies)]
    start = trunk_x[net]
    for step in range(1, 401):
        x = round(start + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1), 3)
        if any(abs(x - other) < distance for other in avoid) or any(abs(x - lane) < 0.8 for lane in lanes):
            continue
        if all(x + 0.5 <= x0 or x - 0.5 >= x1 for x0, y0, x1, y1 in block.obstacles if y0 < high and y1 > low):
            trunk_x[net] = x
            return
    raise RuntimeError(f"no lane for {net}")


# Nets that fall and rise on the turn-off edge
FALLING = ("demand", "on", "lsb", "onh")
RISING = ("offb", "lsa", "offh", "gate")


def swing_cost(order):
    """Number of neighbouring tracks that swing against each other on the
    turn-off edge, where coupling acts as Miller capacitance."""
    return sum(1 for a, b in zip(order, order[1:])
               if (a in FALLING and b in RISING) or (a in RISING and b in FALLING))


def draw_driver(block, attempt):
    ports = ["active", "demand", "window", "gate", "vin", "vmax", "nbias", "vdd", "vss"]
    supplies = ("vdd", "vss", "vmax")
    x0 = 1.0
    critical = ["offb", "onh", "mid", "gate", "lsb", "offh"]

    # Limit sink beside the filter resistor, under their own substrate tap
    # xlimit is kept out of the turn-off row, because its 9 um fingers would
    # lift every gate track of that row by 5 um.
    sink = [thick("nfet_g5v0d10v5", 9, 2, ["vss", "pull", "vss"], ["limit_gate"] * 2)]  # xlimit
    row = place_row(block, sink, x0 + 1.0, 0.0, high_nets=["nbias", "limit_gate"])
    block.rect("hvntm", x0 + 1.0 - 0.185, row["y"] - 0.185, row["right"] + 0.185, row["y"] + sink[0].w + 0.185)
    sink_high = row["high"]

    # Filter resistor in two straight halves, joined at their right heads
    # The upper half sits further right, so that the lower left head reaches
    # its track past the upper one.
    segment = 25.0
    shift = 3.0
    left = row["right"] + 4.0
    lower = row["y"] + 6.0
    upper = lower + 1.2
    heads_low = poly_resistor(block, left, lower, segment)
    heads_high = poly_resistor(block, left + shift, upper, segment)
    resistor_implants(block, left - 2.08, lower, left + shift + segment + 2.08, upper + 0.35)
    join_x = heads_low[1][0]
    block.rect("met1", join_x - 0.3, heads_low[1][1] - 0.145, join_x + 0.3, heads_high[1][1] + 0.145)
    block.rect("met1", join_x - 0.3, heads_high[1][1] - 0.145, heads_high[1][0], heads_high[1][1] + 0.145)
    for net, head in (("nbias", heads_high[0]), ("limit_gate", heads_low[0])):
        stub_x = head[0] - 0.5 if net == "nbias" else head[0] + 0.5
        block.stub(net, stub_x, head[1] - 0.145, sink_high.track_y(net) + 0.16)
        block.tap_point(net, stub_x, sink_high)
    right = left + shift + segment + 3.0

    # Substrate tap between the sink and the turn-off row
    floor = sink_high.y_top + 0.5
    tap_strip(block, x0, floor, right, well=False)
    strap(block, "vss", floor + 0.265, right - 1.0)

    # Thick-oxide n row of the level shifter, NAND and chain, kit cells beside it
    # The kit cells share the row's channels, and xnb and xnl sit next to them,
    # because the NAND's output is slowed most by the wire on offb. The
    # thin-oxide xnl ends the row, outside the HVI.
    n_row = [
        thick("nfet_g5v0d10v5", 1.5, 0.5, ["gate", "pull"], ["onh"]),  # xn2
        thick("nfet_g5v0d10v5", 4, 0.5, ["onh", "vss"], ["offh"]),  # xn1
        thick("nfet_g5v0d10v5", 4, 0.5, ["mid", "onh", "mid", "onh", "mid", "onh", "mid"], ["vdd"] * 6),  # xnf
        thick("nfet_g5v0d10v5", 3, 0.5, ["offh", "stack", "vss"], ["window", "lsb"]),  # xnn1, xnn2
        thick("nfet_g5v0d10v5", 0.42, 0.5, ["lsb", "vss"], ["lsa"]),  # xnh
        thick("nfet_g5v0d10v5", 1, 0.5, ["vss", "lsa", "vss"], ["on", "on"]),  # xna
        thick("nfet_g5v0d10v5", 1, 0.5, ["vss", "lsb", "vss"], ["offb", "offb"]),  # xnb
        HV_GAP,
        Mos("nfet_01v8", 3, 0.15, ["vss", "mid", "vss"], ["offb", "offb"]),  # xnl
    ]
    # The p row takes its gates from bars below the diffusion, so that every
    # net of the turn-off path meets the p row in the one channel under it.
    p_row = [
        thick("pfet_g5v0d10v5", 0.42, 0.5, ["gate", "vin"], ["gate"], low_gates={"gate"}),  # xreplica
        thick("pfet_g5v0d10v5", 3, 0.5, ["vmax", "gate", "vmax", "gate", "vmax"], ["onh"] * 4,
            low_gates={"onh"}),  # xp2
        thick("pfet_g5v0d10v5", 1, 0.5, ["onh", "vmax"], ["offh"], low_gates={"offh"}),  # xp1
        thick("pfet_g5v0d10v5", 2, 0.5, ["vmax", "offh", "vmax"], ["lsb", "window"],
            low_gates={"lsb", "window"}),  # xpn1, xpn2
        thick("pfet_g5v0d10v5", 0.42, 1, ["vmax", "lsb"], ["lsa"], low_gates={"lsa"}),  # xpb
        thick("pfet_g5v0d10v5", 0.42, 1, ["lsa", "vmax"], ["lsb"], low_gates={"lsb"}),  # xpa
        thick("pfet_g5v0d10v5", 0.42, 20, ["lsa", "vmax"], ["vdd"]),  # xph
    ]

    # One channel between the n row's gates and the p row
    # Tracks that only the p row reaches come first, those that only the n row
    # reaches last, so that stubs from either side never pass each other. Of
    # the orders of the tracks that both reach, those with the fewest
    # neighbours that swing against each other are tried first.
    _, gate_nets = row_nets(n_row)
    column_nets, _ = row_nets(p_row)
    shared = [net for net in gate_nets if net in column_nets]
    above = [net for net in column_nets if net not in shared]
    below = near_first([net for net in gate_nets if net not in shared], critical)[::-1]
    orders = sorted(itertools.permutations(shared), key=lambda order: swing_cost(above + list(order) + below))
    middle = above + list(orders[attempt % len(orders)]) + below

    # Tracks under the n row, grouped by the direction of their edge
    low_nets = ["lsb", "onh", "mid", "vss", "offh", "gate", "lsa", "pull", "stack", "on", "demand", "active"]
    assert set(row_nets(n_row)[0]) <= set(low_nets)
    n_floor = floor + 1.0
    low = Channel(low_nets, n_floor + 0.35 + len(low_nets) * TRACK_PITCH)
    row = place_row(block, n_row, x0 + 1.0, gap=1.0, low=low, high_nets=middle, critical=critical)
    thick_devices = [device for device in n_row if isinstance(device, Mos) and device.kind == "nfet_g5v0d10v5"]
    tallest = max(device.w for device in thick_devices)
    thick_right = max(x + device.width for device, x in row["placed"] if device in thick_devices)
    block.rect("hvntm", x0 + 1.0 - 0.185, row["y"] - 0.185, thick_right + 0.185, row["y"] + tallest + 0.185)
    logic_x = row["right"] + 2.5
    hv_right = thick_right + 0.8
    cells = [
        ("sky130_fd_sc_hd__nand2_2", {"A": "demand", "B": "active", "Y": "offb"}),
        ("sky130_fd_sc_hd__inv_1", {"A": "offb", "Y": "on"}),
    ]
    logic_cells(block, logic_x, low.y_top + 0.6, cells, low, row["high"])
    n_device_top = row["device_top"]

    # Thick-oxide p row in the vmax well
    row = place_row(block, p_row, x0 + 1.0, gap=1.0, low=row["high"])
    right = max(right, row["right"] + 1.0)
    tap_strip(block, x0, row["top"] + 0.4, right, well=True)
    strap(block, "vmax", row["top"] + 0.665, right - 1.0)
    well_bottom = row["y"] - 0.13 - 0.9
    well_top = row["top"] + 1.3
    block.rect("nwell", x0 - 0.4, well_bottom, right + 0.4, well_top)
    block.rect("hvi", x0 - 0.8, -0.4, right + 0.4, floor + 0.93)
    block.rect("hvi", x0 - 0.8, floor, hv_right, n_device_top + 0.4)
    block.rect("hvi", x0 - 0.8, n_device_top, hv_right, well_bottom)
    block.rect("hvi", x0 - 0.8, well_bottom - 0.8, right + 0.8, well_top + 0.4)

    # Join the channels and label the ports
    # Keep the trunks of lsa and on away from the net that swings against
    # each, since a lane beside it would act as a Miller capacitance on both.
    trunk_x = trunks(block, right + 2.0, ports, supplies=supplies)
    move_lane(block, trunk_x, "lsa", [trunk_x["lsb"]], supplies)
    offb_x = [x for taps in block.taps.values() for net, x, _ in taps if net == "offb"]
    move_lane(block, trunk_x, "on", offb_x, supplies, distance=1.5)
    spans = finish(block, trunk_x)
    port_labels(block, trunk_x, spans, ports)


BLOCKS = {"rect_switch": rect_switch, "gate_driver": gate_driver}
