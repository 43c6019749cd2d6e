# Placement of the drawn blocks

import itertools
import math

from core import (StubClash, first_clear, Channel, Mos, place_row, row_width, row_nets, near_first, inverter_row,
                  tap_strip, strap, finish, trunks, port_labels, mim, res_high_po)

# Slots of the trim array, rows from the bottom, around the centre slot
# (3, 2): R is a finger of the reference diode, digits are the bits of the
# unit devices. Every group has its centroid on the centre slot.
TRIM_MAP = [
    "44444",
    "43334",
    "31R24",
    "2R0R2",
    "42R13",
    "43334",
    "44444",
]


def unit(bit):
    return Mos("pfet_01v8", 0.84, 4, ["vdd", f"unit{bit}"], ["tref"])


def reference_finger():
    return Mos("pfet_01v8", 0.7, 4, ["vdd", "tref"], ["tref"])


def trim_dummy():
    return Mos("pfet_01v8", 0.84, 4, ["vdd", "vdd"], ["vdd"])


def offset_trim(block):
    ports = ["trim4", "trim3", "trim2", "trim1", "trim0", "loadp", "loadn", "nbias", "vdd", "vss"]
    x0 = 1.0
    right = x0 + 2.0 + row_width([trim_dummy()] * (len(TRIM_MAP[0]) + 2), 0.7)

    # Reference stack, thick oxide, over its substrate tap
    tap_strip(block, x0, 0.0, x0 + 24.0, well=False)
    strap(block, "vss", 0.265, x0 + 23.0)
    stack = [Mos("nfet_g5v0d10v5", 0.42, 2, [top, low], ["nbias"])  # xref0 to xref3
             for top, low in [("tref", "ref1"), ("ref1", "ref2"), ("ref2", "ref3"), ("ref3", "vss")]]
    row = place_row(block, stack, x0 + 1.0, 1.0, gap=1.5)
    block.rect("hvi", x0 - 0.4, -0.4, x0 + 24.4, row["device_top"] + 0.4)

    # Bit inverters
    inverters = inverter_row(block, x0, row["top"] + 1.5,
                             [(f"trim{bit}", f"trim{bit}_b") for bit in range(4, -1, -1)])

    # Steering switches, in the well of the array
    well_bottom = inverters["top"] + 2.0
    tap_strip(block, x0, well_bottom + 0.4, right, well=True)
    strap(block, "vdd", well_bottom + 0.665, right - 1.0)
    switches = []
    for bit in range(4, -1, -1):
        switches.append(Mos("pfet_01v8", 0.42, 0.15, [f"unit{bit}", "loadp"], [f"trim{bit}_b"]))  # xsteerK_p
        switches.append(Mos("pfet_01v8", 0.42, 0.15, [f"unit{bit}", "loadn"], [f"trim{bit}"]))  # xsteerK_n
    row = place_row(block, switches, x0 + 1.0, well_bottom + 1.2, gap=1.2)

    # Unit array with a ring of dummies
    floor = row["top"] + 0.5
    columns = len(TRIM_MAP[0]) + 2
    for index in range(len(TRIM_MAP) + 2):
        if index in (0, len(TRIM_MAP) + 1):
            slots = [trim_dummy() for _ in range(columns)]
        else:
            slots = [trim_dummy()]
            for symbol in TRIM_MAP[index - 1]:
                slots.append(reference_finger() if symbol == "R" else unit(int(symbol)))
            slots.append(trim_dummy())
        row = place_row(block, slots, x0 + 1.0, floor, gap=0.7)

        # Well tap after every row, for latch-up
        tap_strip(block, x0, row["top"] + 0.4, right, well=True)
        strap(block, "vdd", row["top"] + 0.665, right - 1.0)
        floor = row["top"] + 1.2
    block.rect("nwell", x0 - 0.4, well_bottom, right + 0.4, floor + 0.2)

    # Join the channels and label the ports
    trunk_x = trunks(block, right + 2.0, ports)
    spans = finish(block, trunk_x)
    port_labels(block, trunk_x, spans, ports)


def input_pair():
    """Sixteen fingers of the LVT pair in groups of two, ABBAABBA, on one diffusion.

    xin_sense takes its gates from the bar above and xin_ref from the bar below.
    Both share the tail columns.
    """
    columns, gates = ["tail"], []
    for group in "ABBAABBA":
        gate, drain = ("sense_in", "loadp") if group == "A" else ("ref_in", "loadn")
        columns += [drain, "tail"]
        gates += [gate, gate]
    return Mos("pfet_01v8_lvt", 4, 1, columns, gates, low_gates={"ref_in"})


def headroom_comparator(block):
    first_clear(block, draw_comparator, 24)


# Gap taken off between the small devices on the output node, which keeps
# the output track short
CLOSE = 0.5

# Leave an empty track before these nets, beside the output node and between
# the input and the steering signal, since every fF on out costs about 0.12 ns
SPACERS = {"out": "space~out", "sense_in": "space~sense_in"}


# Side of the square lead capacitors, 72 fF each
LEAD_SIZE = 6


def spaced(nets):
    result = []
    for net in nets:
        if net in SPACERS:
            result.append(SPACERS[net])
        result.append(net)
    return result


def draw_comparator(block, attempt):
    ports = ["sense", "vref", "cal", "demand", "loadp", "loadn", "nbias", "vdd", "vss"]
    x0 = 1.0

    # Pass devices ABBA between dummies, then the bias stack, thick oxide
    tap_strip(block, x0, 0.0, x0 + 29.0, well=False)
    strap(block, "vss", 0.265, x0 + 28.0)
    hv_dummy = Mos("nfet_g5v0d10v5", 2, 0.5, ["vss", "vss"], ["vss"])
    hv_row = [
        hv_dummy,
        Mos("nfet_g5v0d10v5", 2, 0.5, ["sense", "sense_pass"], ["cal_b"]),  # xpass_sense
        Mos("nfet_g5v0d10v5", 2, 0.5, ["vref", "ref_in"], ["vdd"]),  # xpass_ref
        Mos("nfet_g5v0d10v5", 2, 0.5, ["ref_in", "vref"], ["vdd"]),  # xpass_ref
        Mos("nfet_g5v0d10v5", 2, 0.5, ["sense_pass", "sense"], ["cal_b"]),  # xpass_sense
        hv_dummy,
        2.0,
        Mos("nfet_g5v0d10v5", 0.5, 2, ["pbias", "bias1"], ["nbias"]),  # xbias0
        Mos("nfet_g5v0d10v5", 0.5, 2, ["bias1", "vss"], ["nbias"]),  # xbias1
    ]
    row = place_row(block, hv_row, x0 + 1.0, 1.0, gap=1.2)
    assert row["right"] < x0 + 28.0
    block.rect("hvi", x0 - 0.4, -0.4, x0 + 29.4, row["device_top"] + 0.4)
    hv_top = row["top"]

    # Loads and mirrors with the output stage in one row
    # The n loads share their sources in pairs between dummies, and the p
    # mirrors sit ABBA between dummies, so that the output node stays short.
    # The first stage faces the other way, which brings its gates onto the
    # same track as the output drains.
    n_dummy = Mos("nfet_01v8", 2, 1, ["vss", "vss"], ["vss"])
    p_dummy = Mos("pfet_01v8", 2, 0.5, ["vdd", "vdd"], ["vdd"])
    n_part = [
        Mos("nfet_01v8", 1, 0.15, ["sense_in", "ref_in"], ["cal"]),  # xtie
        Mos("nfet_01v8", 0.42, 0.15, ["demand_b", "vss"], ["demand"]),  # xsteer_inv_n
        n_dummy,
        Mos("nfet_01v8", 2, 1, ["fold", "vss", "loadp"], ["loadp", "loadp"]),  # xmirror_n, xload_p
        Mos("nfet_01v8", 2, 1, ["loadn", "vss", "out"], ["loadn", "loadn"]),  # xload_n, xout_n
        n_dummy, -CLOSE,
        Mos("nfet_01v8", 0.42, 0.15, ["vdd", "out"], ["tail"]), -CLOSE,  # xclamp_low
        Mos("nfet_01v8", 0.42, 0.15, ["vss", "out_b"], ["out"], sd_up=False), -CLOSE,  # xfirst_n
    ]
    p_part = [
        Mos("pfet_01v8", 0.84, 0.15, ["out_b", "vdd"], ["out"], sd_up=False), -CLOSE,  # xfirst_p
        Mos("pfet_01v8", 0.42, 0.15, ["out", "vss"], ["pbias"]), -CLOSE,  # xclamp_high
        p_dummy,
        Mos("pfet_01v8", 2, 0.5, ["fold", "vdd", "out", "vdd", "fold"], ["fold"] * 4),  # xmirror_p, xout_p
        p_dummy,
        Mos("pfet_01v8", 0.42, 0.15, ["demand_b", "vdd"], ["demand"]),  # xsteer_inv_p
        Mos("pfet_01v8", 0.42, 7, ["hyst", "vdd"], ["pbias"]),  # xhyst
    ]
    lvt_dummy = Mos("pfet_01v8_lvt", 4, 1, ["vdd", "vdd"], ["vdd"])
    pair_row = [
        lvt_dummy, input_pair(), lvt_dummy,
        Mos("pfet_01v8", 0.42, 0.15, ["loadp", "hyst"], ["demand_b"]),  # xhyst_p
        Mos("pfet_01v8", 0.42, 0.15, ["loadn", "hyst"], ["demand"]),  # xhyst_n
        Mos("pfet_01v8", 1, 1, ["vdd", "tail"] * 4 + ["vdd"], ["pbias"] * 8),  # xtail
        Mos("pfet_01v8", 1, 1, ["pbias", "vdd"], ["pbias"]),  # xbias_diode
    ]

    # Nets that set the delay, nearest their devices
    # The output track keeps a supply track between it and the mirror gate,
    # whose coupling to the output acts as Miller capacitance.
    critical = ["out", "vdd~output", "loadp", "loadn"]

    # One channel between the output row and the pair, which face each other
    # Tracks that only the pair reaches come first, those that only the output
    # row reaches last, so that stubs from either side never pass each other.
    # The output row's supply drains get tracks of their own, so that vdd is
    # not a track that stubs from both sides must reach.
    split = 0.4
    for part, alias in ((n_part, "vdd~clamp"), (p_part, "vdd~output")):
        for device in (device for device in part if isinstance(device, Mos)):
            device.columns = [alias if net == "vdd" else net for net in device.columns]
    output_row = n_part + [split] + p_part
    right = x0 + 2.5 + max(row_width(output_row, 0.8), row_width(pair_row, 0.8))
    output_low, output_nets = row_nets(output_row, sd_up=True)
    pair_nets, _ = row_nets(pair_row)
    shared = [net for net in pair_nets if net in output_nets]
    shared = list(list(itertools.permutations(shared))[attempt % math.factorial(len(shared))])
    middle = spaced(near_first([net for net in pair_nets if net not in shared], critical)[::-1] + shared
                    + near_first([net for net in output_nets if net not in shared], critical)[::-1])

    # Output inverter under the first stage, calibration inverter beside it
    # Flipped, their inputs come up into the channel under the output row.
    inverters = inverter_row(block, x0 + 16.0, hv_top + 1.5, [("cal", "cal_b"), ("out_b", "demand")],
                             flip=True, high_nets=near_first(output_low, critical + ["out_b"]),
                             tap_room=True)
    floor = inverters["cell_top"] + 0.5

    # Output row, with a substrate tap under its n part and a well tap under its p part
    row = place_row(block, output_row, x0 + 1.0, gap=0.8, sd_up=True, low=inverters["high"],
                    high_nets=middle, critical=critical)
    n_count = sum(isinstance(device, Mos) for device in n_part)
    p_left = row["placed"][n_count][1]
    middle_channel = row["high"]

    # Bridge the implants across the closed gaps, for nsdm.1 and psdm.1
    placed = row["placed"]
    for first, implant in ((n_count - 3, "nsdm"), (n_count, "psdm")):
        for (device, x), (neighbour, neighbour_x) in zip(placed[first:first + 2], placed[first + 1:first + 3]):
            block.rect(implant, x + device.width, row["y"] - 0.125, neighbour_x,
                       row["y"] + min(device.w, neighbour.w) + 0.125)
    well_edge = p_left - split / 2
    tap_strip(block, x0, floor, well_edge - 0.6, well=False)

    # Take the substrate tap up to the row's own vss track, since a strap
    # would cross the well tap beside it
    stub_x = well_edge - 1.0
    block.stub("vss", stub_x, floor + 0.15, row["low"].track_y("vss"))
    block.tap_point("vss", stub_x, row["low"])
    tap_strip(block, well_edge + 0.4, floor, right, well=True)
    strap(block, "vdd", floor + 0.265, right - 1.0)
    block.rect("nwell", well_edge, floor - 0.4, right + 0.4, row["device_top"] + 0.6)

    # Input pair between dummies, hysteresis switches beside its drains, tail and bias diode
    well_bottom = row["device_top"] + 0.6
    row = place_row(block, pair_row, x0 + 1.0, gap=0.8, low=row["high"], critical=critical)
    assert row["right"] < right - 1.0
    tap_strip(block, x0, row["top"] + 0.4, right, well=True)
    strap(block, "vdd", row["top"] + 0.665, right - 1.0)
    block.rect("nwell", x0 - 0.4, well_bottom, right + 0.4, row["top"] + 1.3)

    # Feed-forward resistor and capacitor over the pair, on their own channel
    # Both ends of the folded resistor come down to the channel, and the MIM's
    # bottom plate drops to the sense_in track beside them.
    floor = row["top"] + 2.3
    feed = Channel(["sense_pass", "sense_in"], floor + 0.35 + 0.46 + 0.35)
    res_y = feed.y_top + 3.0
    (pass_x, pass_y), (in_x, in_y) = res_high_po(block, x0 + 1.0, res_y, 0.35, 39, 2)  # xfeed_r
    for net, x, y in (("sense_pass", pass_x, pass_y), ("sense_in", in_x, in_y)):
        block.stub(net, x, feed.track_y(net) - 0.16, y)
        block.tap_point(net, x, feed)

    # The schematic names vout first, which is the top plate, so the bottom
    # plate is sense_in and drops straight to its track
    cap_x, cap_y = x0 + 1.0 + 0.175 + 3 * 1.0 + 3.0, feed.y_top + 1.0
    mim(block, cap_x, cap_y, 22, 22)  # xfeed_c
    drop_x = cap_x + 1.0
    box = (drop_x - 0.2, feed.track_y("sense_in") - 0.2, drop_x + 0.2, cap_y)
    block.rect("met3", *box)
    block.obstacles.append(box)
    block.tap_point("sense_in", drop_x, feed, layer="met3")
    block.label("met4", "vout", cap_x + 11.0, cap_y + 11.0)

    # Lead capacitors beside the feed-forward MIM, top plates on vout
    # Each bottom plate drops on met3 to its net's track in the channel
    # between the output row and the pair, over the empty right-hand side.
    lead_x = cap_x + 22 + 1.8
    for net in ("fold", "loadn"):  # xlead_p, xlead_n
        mim(block, lead_x, cap_y, LEAD_SIZE, LEAD_SIZE)
        drop_x = lead_x + LEAD_SIZE / 2
        box = (drop_x - 0.2, middle_channel.track_y(net) - 0.2, drop_x + 0.2, cap_y)
        block.rect("met3", *box)
        block.obstacles.append(box)
        block.obstacles.append((lead_x - 0.14, cap_y - 0.14, lead_x + LEAD_SIZE + 0.14, cap_y + LEAD_SIZE + 0.14))
        block.tap_point(net, drop_x, middle_channel, layer="met3")
        last_x = lead_x
        lead_x += LEAD_SIZE + 1.6

    # Join the top plates on met4, from inside one top metal to inside the last
    middle_y = cap_y + LEAD_SIZE / 2
    block.rect("met4", cap_x + 21.0, middle_y - 0.5, last_x + LEAD_SIZE - 0.1, middle_y + 0.5)

    # Join the channels and label the ports
    trunk_x = trunks(block, right + 2.0, ports)
    spans = finish(block, trunk_x)
    port_labels(block, trunk_x, spans, ports)


BLOCKS = {"offset_trim": offset_trim, "headroom_comparator": headroom_comparator}
