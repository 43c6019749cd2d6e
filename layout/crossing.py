# Crossing comparator placement

import itertools

from core import (Mos, via3, Channel, row_nets, place_row, row_width, tap_strip, guard_ring, mim, strap, finish, trunks,
                  port_labels, snap)

N = "nfet_g5v0d10v5"
P = "pfet_g5v0d10v5"

# Space between the n and p halves of the core, and between its devices
SPLIT = 1.3
CORE_GAP = 0.45


# Fill the implants across a row, since the gaps between devices are under
# the implant spacings
def implants(block, row):
    placed = row["placed"]
    left = placed[0][1]
    right = max(x + device.width for device, x in placed)
    high = max(device.w for device, _ in placed)
    y = row["y"]
    if placed[0][0].kind.startswith("n"):
        block.rect("nsdm", left - 0.125, y - 0.125, right + 0.125, y + high + 0.125)
        block.rect("hvntm", left - 0.185, y - 0.185, right + 0.185, y + high + 0.185)
    else:
        block.rect("psdm", left - 0.125, y - 0.125, right + 0.125, y + high + 0.125)


def bias_row():
    return [
        Mos(N, 5, 2, ["pull", "bulk_in"] * 5 + ["pull"], ["nbias"] * 10),  # xnlimit
        Mos(N, 2.1, 1, ["vss", "pull", "vss"], ["sense"] * 2),  # xnmirror
        Mos(N, 0.42, 1, ["sense", "vss"], ["sense"]),  # xnsense
        Mos(N, 0.84, 2, ["sense", "vss"], ["nbias"]),  # xnthreshold
        Mos(N, 0.42, 8, ["bulk_in", "vss"], ["nbias"]),  # xbsin
        Mos(N, 0.42, 8, ["bulk_gate", "vss"], ["nbias"]),  # xbs1
    ]


# Comparator core, n half then p half
# The devices on detect, detectb and window sit either side of the well edge,
# and take those gates from a bar below the diffusion, so that each of these
# nets is one short track in the channel under the row.
def n_half():
    return [
        Mos(N, 0.42, 4, ["cref", "vss"], ["nbias"]),  # xncref
        Mos(N, 0.42, 4, ["arm", "vss"], ["nbias"]),  # xnpeak
        Mos(N, 0.5, 4, ["cg", "vss"], ["nbias"]),  # xnref
        Mos(N, 0.42, 0.5, ["armb", "vss"], ["arm"]),  # xnarmb
        Mos(N, 3, 2, ["vss", "tail", "vss"], ["nbias"] * 2),  # xnstrong
        Mos(N, 2, 0.5, ["tail", "detect", "tail"], ["arm"] * 2),  # xnarm
        Mos(N, 0.5, 2, ["detect", "vss"], ["nbias"]),  # xnweak
        Mos(N, 1, 0.5, ["arm", "vss"], ["detectb"], low_gates={"detectb"}),  # xnclear
        Mos(N, 2, 0.5, ["window", "vss"], ["detectb"], low_gates={"detectb"}),  # xn2
        Mos(N, 2, 0.5, ["vss", "detectb"], ["detect"], low_gates={"detect"}),  # xn1
    ]


def p_half():
    return [
        Mos(P, 0.42, 1, ["detectb", "vmax"], ["detect"], low_gates={"detect"}),  # xp1
        Mos(P, 6, 0.5, ["vin", "detect", "vin"], ["cg"] * 2, low_gates={"cg"}),  # xpin
        Mos(P, 1, 0.5, ["window", "vmax"], ["detectb"], low_gates={"detectb"}),  # xp2
        Mos(P, 1, 0.5, ["vout", "cg"], ["cg"], low_gates={"cg"}),  # xpref
        Mos(P, 0.42, 0.5, ["armb", "vmax"], ["arm"]),  # xparm
        Mos(P, 0.42, 4, ["arm", "vmax"], ["armb"]),  # xpkeep
        Mos(P, 1, 0.5, ["arm", "vin"], ["cref"]),  # xpeak
        Mos(P, 0.42, 0.5, ["cref", "vmax"], ["cref"]),  # xcref
        Mos(P, 0.42, 0.5, ["sense", "vin"], ["cref"]),  # xcharge
    ]


def switch_row():
    return [
        Mos(P, 10, 1, ["vin", "vmax"] * 4 + ["vin"], ["bulk_in"] * 8),  # xbin
        Mos(P, 10, 1, ["vmax", "bulk_in"] * 4 + ["vmax"], ["bulk_in"] * 8),  # xbrin
        Mos(P, 10, 1, ["vmax", "bulk_gate"] * 4 + ["vmax"], ["bulk_gate"] * 8),  # xbref
        Mos(P, 5, 1, ["vout", "vmax", "vout"], ["bulk_gate"] * 2),  # xbout
    ]


# Capacitors: name, top plate, bottom plate, side
CAPACITORS = [("ccg", "cg", "vout", 5), ("cbulk", "bulk_gate", "vmax", 10), ("cbin", "bulk_in", "vmax", 16)]


def stack_capacitors(spans):
    """Pick the order and height of the capacitors, stacked at the right, so
    that the line from each top-plate trunk (and from vout) can run straight
    across to its own capacitor."""
    best = None
    for order in itertools.permutations(CAPACITORS):
        floor = min(low for low, _ in spans.values())
        placed = []
        for name, top, bottom, side in order:
            nets = [top] + ([bottom] if bottom != "vmax" else [])
            for step in range(2000):
                base = floor + step * 0.1
                lines = []
                for index, net in enumerate(nets):
                    low, high = spans[net]
                    y0 = max(low + 0.3, base + 1.0 + index * 1.2)
                    y1 = min(high - 0.3, base + side - 1.0 - (len(nets) - 1 - index) * 1.2)
                    if y0 > y1:
                        break
                    lines.append(snap(y0))
                else:
                    if len(lines) < 2 or lines[1] - lines[0] >= 1.2:
                        break
            else:
                break
            placed.append((name, top, bottom, side, base, lines))
            floor = base + side + 2.0
        else:
            if best is None or floor < best[0]:
                best = (floor, placed)
    if best is None:
        raise RuntimeError("no stack of the capacitors reaches their trunks")
    return best[1]


def crossing_comparator(block):
    ports = ["vin", "vout", "vmax", "window", "nbias", "vss"]
    x0 = 1.0
    width = 3.5 + max(row_width(devices(), 0.6) for devices in (bias_row, switch_row))
    width = max(width, row_width(n_half() + [SPLIT] + p_half(), CORE_GAP) + 1.5)

    # Bias and pull-down sinks over a substrate tap
    tap_strip(block, x0, 0.0, x0 + width, well=False)
    strap(block, "vss", 0.265, x0 + width - 1.0)
    row = place_row(block, bias_row(), x0 + 1.0, 1.0, gap=0.6)
    implants(block, row)

    # Comparator core over a substrate tap, with a well tap over its p half
    tap_y = row["top"] + 0.4
    tap_strip(block, x0, tap_y, x0 + width, well=False)
    strap(block, "vss", tap_y + 0.265, x0 + width - 1.0)

    # Put detect and detectb next to an empty track, away from the tracks
    # that swing the other way during the turn-off
    core_row = n_half() + [SPLIT] + p_half()
    order = ["detect", "spare", "tail", "vss", "detectb", "spare~", "window", "cg"]
    low_nets, _ = row_nets(core_row)
    nets = order + [net for net in low_nets if net not in order]
    low = Channel(nets, tap_y + 0.8 + 0.35 + len(nets) * 0.46)
    row = place_row(block, core_row, x0 + 1.0, gap=CORE_GAP, low=low)
    count = len(n_half())
    implants(block, dict(row, placed=row["placed"][:count]))
    implants(block, dict(row, placed=row["placed"][count:]))
    well_edge = row["placed"][count][1] - SPLIT / 2
    tap_y = row["top"] + 0.4
    tap_strip(block, well_edge + 0.6, tap_y, x0 + width, well=True)
    strap(block, "vmax", tap_y + 0.265, x0 + width - 1.0)
    block.rect("nwell", well_edge, row["y"] - 1.0, x0 + width + 0.4, tap_y + 0.93)

    # Bulk switches in an n-well ring on vmax inside a p+ ring to vss
    # The p+ junctions of these sources can be forward biased into the well
    # at power-up, and the rings collect the current of that vertical PNP.
    inner = tap_y + 5.2
    devices = switch_row()
    switch_nets = ["bulk_in", "bulk_gate", "vmax", "vss"]
    row = place_row(block, devices, x0 + 2.5, inner + 0.1, gap=0.6, high_nets=switch_nets)
    implants(block, row)
    ring_left, ring_right = x0 + 1.5, x0 + width
    ring_top = row["top"] + 0.1
    guard_ring(block, ring_left, inner, ring_right, ring_top, well=True)
    well = (ring_left - 0.93, inner - 0.93, ring_right + 0.93, ring_top + 0.93)
    block.rect("nwell", *well)
    guard_ring(block, well[0] - 1.2, well[1] - 1.2, well[2] + 1.2, well[3] + 1.2, well=False)
    block.tap_point("vmax", ring_right + 0.265, row["high"])
    block.tap_point("vss", well[2] + 1.2 + 0.265, row["high"])
    outer_right = well[2] + 1.2 + 0.53
    top = well[3] + 1.2 + 0.53

    # Thick-oxide marker over every device
    block.rect("hvi", well[0] - 2.5, -0.6, outer_right + 0.6, top + 0.6)

    # Join the channels, supplies at the right with vmax outermost
    # Every capacitor net gets a trunk, which its met4 line starts from.
    x_right = outer_right + 1.5
    trunk_x = trunks(block, x_right, ports + ["cg", "bulk_gate", "bulk_in"], supplies=("vss", "vmax"))
    spans = finish(block, trunk_x)

    # Capacitors right of the vmax trunk, each reached by a met4 line
    vmax_x = trunk_x["vmax"]
    cap_x = vmax_x + 2.5
    vmax_low, vmax_high = spans["vmax"]
    for name, top_net, bottom_net, side, base, lines in stack_capacitors(spans):
        y = base
        if bottom_net == "vmax":
            mim(block, cap_x, y, side, side)
            block.rect("met3", vmax_x - 0.15, y - 0.14, cap_x, y + side + 0.14)
            vmax_low, vmax_high = min(vmax_low, y), max(vmax_high, y + side)
            line_y = lines[0]
            via3(block, trunk_x[top_net], line_y)
            block.rect("met4", trunk_x[top_net] - 0.2, line_y - 0.2, cap_x + 1.0, line_y + 0.2)
        else:
            # The bottom plate runs out to the left for the via from vout
            mim(block, cap_x + 1.5, y, side, side)
            block.rect("met3", cap_x - 0.14, y - 0.14, cap_x + 1.5, y + side + 0.14)
            cg_y, vout_y = lines
            via3(block, trunk_x[top_net], cg_y)
            block.rect("met4", trunk_x[top_net] - 0.2, cg_y - 0.2, cap_x + 2.5, cg_y + 0.2)
            via3(block, trunk_x[bottom_net], vout_y)
            via3(block, cap_x + 0.4, vout_y)
            block.rect("met4", trunk_x[bottom_net] - 0.2, vout_y - 0.2, cap_x + 0.4, vout_y + 0.2)
    block.rect("met3", vmax_x - 0.15, vmax_low - 0.2, vmax_x + 0.15, vmax_high + 0.2)
    spans["vmax"] = (vmax_low, vmax_high)
    port_labels(block, trunk_x, spans, ports)


BLOCKS = {"crossing_comparator": crossing_comparator}
