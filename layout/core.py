# Drawn core blocks

import importlib
import itertools
import os
import sys

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
CELL_GDS = os.path.join(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
OUT_DIR = "build/gds"

# GDS layers of sky130A (magic tech file, cifoutput section)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# Device kinds
KIND = {
    "nfet_01v8": dict(p=False, hv=False, lvt=False, sd=0.29),
    "pfet_01v8": dict(p=True, hv=False, lvt=False, sd=0.29),
    "pfet_01v8_lvt": dict(p=True, hv=False, lvt=True, sd=0.29),
    "nfet_g5v0d10v5": dict(p=False, hv=True, lvt=False, sd=0.5),
    "pfet_g5v0d10v5": dict(p=True, hv=True, lvt=False, sd=0.5),
}

# Routing grid
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.14
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.3
STUB_WIDTH = 0.14
GRID = 0.005


# A second track of one net in a channel is named NET~SUFFIX
def base(net):
    return net.split("~")[0]


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class StubClash(RuntimeError):
    pass


class Block:
    def __init__(self, name, library):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.library = library
        self.library.add(self.cell)
        self.taps = {}
        self.straps = []
        self.obstacles = []
        self.stubs = []
        self.library_cells = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer_number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer_number, datatype=datatype))

    def label(self, layer, text, x, y):
        layer_number, texttype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))

    # Start the cell afresh, for a placement that is tried again
    def clear(self):
        self.cell.remove(*self.cell.polygons, *self.cell.labels, *self.cell.references)
        self.taps, self.straps, self.obstacles, self.stubs = {}, [], [], []

    # Draw a vertical met1 stub, and refuse one that would touch another net's
    def stub(self, net, x, y0, y1):
        y0, y1 = sorted((y0, y1))
        for other, other_x, other_y0, other_y1 in self.stubs:
            if base(other) != base(net) and abs(other_x - x) < 0.4 and other_y0 < y1 + 0.14 and other_y1 > y0 - 0.14:
                raise StubClash(f"{self.name}: stub of {net} at ({x:.2f}, {y0:.2f}) meets {other}")
        self.stubs.append((net, x, y0, y1))
        self.rect("met1", x - STUB_WIDTH / 2, y0, x + STUB_WIDTH / 2, y1)

    # Record a point where a net must reach its track
    def tap_point(self, net, x, channel, layer="met1"):
        self.taps.setdefault(channel, []).append((net, snap(x), layer))


# Contacts and vias

# Contacts centred in a span, as many as fit
def cut_line(block, layer, low, high, center, pitch, along_x):
    count = max(1, int((high - low - 0.17) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch + 0.17
    start = (low + high) / 2 - span / 2
    for index in range(count):
        offset = start + index * pitch
        if along_x:
            block.rect(layer, offset, center - 0.085, offset + 0.17, center + 0.085)
        else:
            block.rect(layer, center - 0.085, offset, center + 0.085, offset + 0.17)
    return start, start + span


def licon_row(block, x0, x1, y_center, pitch=0.34):
    return cut_line(block, "licon", x0, x1, y_center, pitch, True)


def licon_column(block, x_center, y0, y1, pitch=0.34):
    return cut_line(block, "licon", y0, y1, x_center, pitch, False)


def mcon_column(block, x_center, y0, y1):
    return cut_line(block, "mcon", y0, y1, x_center, 0.36, False)


def mcon_row(block, x0, x1, y_center):
    return cut_line(block, "mcon", x0, x1, y_center, 0.36, True)


def via1(block, x, y):
    block.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    block.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    block.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(block, x, y):
    block.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    block.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)
    block.rect("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def via3(block, x, y, pad=0.2):
    """met3 to met4, with a met3 pad of half-width pad."""
    block.rect("met3", x - pad, y - pad, x + pad, y + pad)
    block.rect("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    block.rect("met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Devices

class Mos:
    """A row of gate fingers on one diffusion.

    columns holds the net of each source or drain column (one more than the
    fingers), gates the net of each finger. Fingers whose net is listed in
    low_gates are joined by a poly bar below the diffusion, all others by a bar
    above it. The block draws the n-well, HVI and taps around each row.
    """

    def __init__(self, kind, w, l, columns, gates, low_gates=(), sd_up=None):
        self.kind = kind
        self.w = w
        self.l = l
        self.columns = list(columns)
        self.gates = list(gates)
        self.low_gates = set(low_gates)
        assert len(self.columns) == len(self.gates) + 1
        self.sd = KIND[kind]["sd"]
        self.sd_up = sd_up
        self.width = len(self.gates) * l + len(self.columns) * self.sd

    # Keep poly contacts 0.235 um off p-diffusion (licon.9 with psdm.5a), and
    # further out where fingers of the other gate net end beside the bar
    def bar_gap(self):
        return 0.35 if self.low_gates else 0.2

    def top(self):
        return self.w + self.bar_gap() + 0.33

    def bottom(self):
        return -(self.bar_gap() + 0.33) if self.low_gates else -0.13


def mos(block, device, x, y, low_channel, high_channel):
    kind = KIND[device.kind]
    w, l, sd = device.w, device.l, device.sd
    gap = device.bar_gap()

    # Diffusion and implants
    block.rect("diff", x, y, x + device.width, y + w)
    block.rect("psdm" if kind["p"] else "nsdm", x - 0.125, y - 0.125, x + device.width + 0.125, y + w + 0.125)
    if kind["hv"] and not kind["p"]:
        block.rect("hvntm", x - 0.185, y - 0.185, x + device.width + 0.185, y + w + 0.185)

    # Source and drain columns
    for index, net in enumerate(device.columns):
        x0 = x + index * (sd + l)
        center = x0 + sd / 2
        bottom, top = licon_column(block, center, y + 0.06, y + w - 0.06)
        li_bottom, li_top = bottom - 0.08, top + 0.08
        if li_top - li_bottom < 0.34:
            middle = (li_top + li_bottom) / 2
            li_bottom, li_top = middle - 0.17, middle + 0.17
        block.rect("li", center - 0.085, li_bottom, center + 0.085, li_top)

        # One contact up to met1, at the end that faces the channel, because
        # metal along the whole column adds coupling to the gates beside it
        if device.sd_up:
            mcon_bottom, mcon_top = mcon_column(block, center, li_top - 0.17, li_top)
        else:
            mcon_bottom, mcon_top = mcon_column(block, center, li_bottom, li_bottom + 0.17)
        block.rect("met1", center - 0.115, mcon_bottom - 0.06, center + 0.115, mcon_top + 0.06)
        if device.sd_up:
            block.stub(net, center, mcon_bottom - 0.06, high_channel.track_y(net) + 0.16)
            block.tap_point(net, center, high_channel)
        else:
            block.stub(net, center, low_channel.track_y(net) - 0.16, mcon_top + 0.06)
            block.tap_point(net, center, low_channel)

    # Gate fingers
    finger_x = [x + sd + index * (sd + l) for index in range(len(device.gates))]
    for net in dict.fromkeys(device.gates):
        low = net in device.low_gates
        fingers = [fx for fx, gate in zip(finger_x, device.gates) if gate == net]
        bar_x0 = min(fingers)
        bar_x1 = max(fingers) + l
        if bar_x1 - bar_x0 < 0.33:
            middle = (bar_x0 + bar_x1) / 2
            bar_x0, bar_x1 = middle - 0.165, middle + 0.165
        if low:
            bar_y0, bar_y1 = y - gap - 0.33, y - gap
        else:
            bar_y0, bar_y1 = y + w + gap, y + w + gap + 0.33
        block.rect("poly", bar_x0, bar_y0, bar_x1, bar_y1)
        for fx in fingers:
            if low:
                block.rect("poly", fx, bar_y1, fx + l, y + w + 0.13)
            else:
                block.rect("poly", fx, y - 0.13, fx + l, bar_y0)
        bar_center = (bar_y0 + bar_y1) / 2
        licon_x0, licon_x1 = licon_row(block, bar_x0 + 0.08, bar_x1 - 0.08, bar_center)
        block.rect("npc", licon_x0 - 0.1, bar_center - 0.185, licon_x1 + 0.1, bar_center + 0.185)
        block.rect("li", licon_x0 - 0.08, bar_center - 0.105, licon_x1 + 0.08, bar_center + 0.105)

        # One contact up to metal, over the finger nearest the middle
        middle = (min(fingers) + max(fingers) + l) / 2
        stub_x = min(fingers, key=lambda fx: abs(fx + l / 2 - middle)) + l / 2
        stub_x = min(max(stub_x, licon_x0 - 0.08 + 0.085), licon_x1 + 0.08 - 0.085)
        block.rect("mcon", stub_x - 0.085, bar_center - 0.085, stub_x + 0.085, bar_center + 0.085)
        block.rect("met1", stub_x - 0.115, bar_center - 0.145, stub_x + 0.115, bar_center + 0.145)
        channel = low_channel if low else high_channel
        if low:
            block.stub(net, stub_x, channel.track_y(net) - 0.16, bar_center + 0.145)
        else:
            block.stub(net, stub_x, bar_center - 0.145, channel.track_y(net) + 0.16)
        block.tap_point(net, stub_x, channel)

    # Threshold marker over the gates
    if kind["lvt"]:
        block.rect("lvtn", x + sd - 0.18, y - 0.18, x + device.width - sd + 0.18, y + w + 0.18)


def tap_strip(block, x0, y0, x1, well):
    """A well or substrate tap 0.53 high from (x0, y0) to x1, on met1."""
    y1 = y0 + 0.53
    block.rect("tap", x0, y0, x1, y1)
    block.rect("nsdm" if well else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    middle = (y0 + y1) / 2
    start, end = licon_row(block, x0 + 0.12, x1 - 0.12, middle)
    block.rect("li", start - 0.08, middle - 0.085, end + 0.08, middle + 0.085)
    mcon_start, mcon_end = mcon_row(block, start, end, middle)
    block.rect("met1", mcon_start - 0.06, middle - 0.115, mcon_end + 0.06, middle + 0.115)
    return middle


def guard_ring(block, x0, y0, x1, y1, well):
    """Tap ring 0.53 wide around the inner edge x0, y0, x1, y1, on met1."""
    left, right = x0 - 0.265, x1 + 0.265
    bottom, top = y0 - 0.265, y1 + 0.265

    # Ring of each layer, centred on the tap
    implant = "nsdm" if well else "psdm"
    for layer, half in (("tap", 0.265), (implant, 0.39), ("li", 0.085), ("met1", 0.115)):
        block.rect(layer, left - half, bottom - half, right + half, bottom + half)
        block.rect(layer, left - half, top - half, right + half, top + half)
        block.rect(layer, left - half, bottom - half, left + half, top + half)
        block.rect(layer, right - half, bottom - half, right + half, top + half)

    # Contacts along each side, clear of the corners
    for y in (bottom, top):
        licon_row(block, left + 0.4, right - 0.4, y)
        mcon_row(block, left + 0.4, right - 0.4, y)
    for x in (left, right):
        licon_column(block, x, bottom + 0.4, top - 0.4)
        mcon_column(block, x, bottom + 0.4, top - 0.4)
    return bottom


def mim(block, x, y, width, length):
    """cap_mim_m3_1 of width by length on met3, top plate on met4 through via3."""
    block.rect("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)

    # Top plate, with vias on a 0.8 um grid
    block.rect("capm", x, y, x + width, y + length)
    # Keep each via 0.165 inside the plate, for capm.4 and for met4.3 under
    # the top metal that is inset by 0.1
    pitch = 0.8
    count_x = max(1, int((width - 0.53) / pitch) + 1)
    count_y = max(1, int((length - 0.53) / pitch) + 1)
    for ix in range(count_x):
        for iy in range(count_y):
            cx = x + width / 2 + (ix - (count_x - 1) / 2) * pitch
            cy = y + length / 2 + (iy - (count_y - 1) / 2) * pitch
            block.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    block.rect("met4", x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1)


def res_high_po(block, x, y, w, l, segments, pitch=1.0):
    """res_high_po of total body length l in vertical segments joined in series.

    The first body's lower left corner is at (x, y). Heads alternate between
    the top and the bottom, so an even count leaves both ends at the bottom.
    Each head holds one 0.19 x 2 um contact slot, as the kit draws the 0.35 um
    width. Returns the met1 centres of the two end heads.
    """
    body = l / segments
    head = 2.08
    centers = [x + w / 2 + index * pitch for index in range(segments)]

    # Implants and markers over the whole group, RPM at least 1.27 wide
    left, right = centers[0] - w / 2, centers[-1] + w / 2
    bottom, top = y - head, y + body + head
    margin = max(0.2, (1.27 - (right - left)) / 2)
    block.rect("rpm", left - margin, bottom - 0.2, right + margin, top + 0.2)
    block.rect("psdm", left - 0.11, bottom - 0.11, right + 0.11, top + 0.11)
    block.rect("npc", left - 0.095, bottom - 0.095, right + 0.095, top + 0.095)

    # Bodies and contact heads
    for center in centers:
        block.rect("poly", center - w / 2, bottom, center + w / 2, top)
        block.rect("polyres", center - w / 2, y, center + w / 2, y + body)
        for end_y, sign in ((y, -1), (y + body, 1)):
            slot0, slot1 = sorted((end_y, end_y + sign * 2.0))
            block.rect("licon", center - 0.095, slot0, center + 0.095, slot1)
            li0, li1 = sorted((end_y - sign * 0.08, end_y + sign * head))
            block.rect("li", center - 0.175, li0, center + 0.175, li1)
            mcon_bottom, mcon_top = mcon_column(block, center, slot0, slot1)
            block.rect("met1", center - 0.125, mcon_bottom - 0.065, center + 0.125, mcon_top + 0.065)

    # Bridges on li, top and bottom in turn
    for index in range(segments - 1):
        at_top = index % 2 == 0
        end_y = y + body + 1.0 if at_top else y - 2.08
        block.rect("li", centers[index], end_y, centers[index + 1], end_y + 1.08)
    last_y = y - 1.0 if segments % 2 == 0 else y + body + 1.0
    return (centers[0], y - 1.0), (centers[-1], last_y)


# Kit standard cells

# Copy a kit cell into the block's library once, then place it
def kit_cell(block, name, x, y, flip=False):
    if name not in block.library_cells:
        source = gdstk.read_gds(CELL_GDS)
        wanted = {cell.name: cell for cell in source.cells}
        block.library.add(wanted[name])
        block.library_cells[name] = wanted[name]
    block.cell.add(gdstk.Reference(block.library_cells[name], (snap(x), snap(y)), x_reflection=flip))


# Contacts on the pins of sky130_fd_sc_hd__inv_1, clear of each other on met2
INV_PINS = {"A": (0.445, 1.19), "Y": (0.905, 2.0)}
INV_WIDTH = 1.38
TAP_WIDTH = 0.46


def pin_contact(block, x, y):
    block.rect("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    block.rect("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    block.rect("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    block.rect("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    block.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    block.rect("met2", x - 0.185, y - 0.15, x + 0.185, y + 0.15)


def inverter_row(block, x, y_floor, inverters, flip=False, high_nets=None, tap_room=False):
    """Inverters (input, output) between two tap cells.

    Inputs go to the channel below and outputs to the channel above; flipped
    about x, the other way round. high_nets sets the tracks above, and
    tap_room leaves space under them for a tap strip at the row's top + 0.5.
    """
    inputs = [a for a, _ in inverters]
    outputs = [b for _, b in inverters]
    below, above = (outputs, inputs) if flip else (inputs, outputs)
    above = above if high_nets is None else high_nets
    low_top = y_floor + 0.35 + len(below) * TRACK_PITCH
    y = snap(low_top + 0.6)
    low = Channel(below, low_top)
    room = 1.4 if tap_room else 0.6
    high = Channel(above, y + 2.96 + room + 0.35 + (len(above) - 1) * TRACK_PITCH)

    # Cell origin and pin heights, mirrored when flipped
    origin = y + 2.72 if flip else y
    sign = -1 if flip else 1
    kit_cell(block, "sky130_fd_sc_hd__tapvpwrvgnd_1", x, origin, flip)
    cursor = x + TAP_WIDTH
    for net_in, net_out in inverters:
        kit_cell(block, "sky130_fd_sc_hd__inv_1", cursor, origin, flip)
        for pin, net in (("A", net_in), ("Y", net_out)):
            px, py = INV_PINS[pin]
            px, py = cursor + px, origin + sign * py
            pin_contact(block, px, py)
            channel = low if net in below else high
            track = channel.track_y(net)
            box = (px - 0.2, min(py, track) - 0.2, px + 0.2, max(py, track) + 0.2)
            block.rect("met3", *box)
            block.obstacles.append(box)
            block.tap_point(net, px, channel, layer="met3")
        cursor += INV_WIDTH
    kit_cell(block, "sky130_fd_sc_hd__tapvpwrvgnd_1", cursor, origin, flip)
    cursor += TAP_WIDTH
    strap(block, "vss", origin, cursor, width=0.48)
    strap(block, "vdd", origin + sign * 2.72, cursor, width=0.48)
    return dict(low=low, high=high, right=cursor, y=y, top=high.y_top, cell_top=y + 2.96)


# Channels of horizontal tracks on met2

class Channel:
    def __init__(self, nets, y_top):
        self.nets = list(dict.fromkeys(nets))
        self.y_top = y_top

    def track_y(self, net):
        return snap(self.y_top - 0.35 - self.nets.index(net) * TRACK_PITCH)


# Rows of devices

def row_nets(devices, sd_up=False):
    """Nets of the channel below and above a row, in order of appearance.

    With sd_up, every gate is joined below the diffusion and the sources and
    drains go up, so that two rows can face each other across one channel. A
    device's own sd_up overrides the row's.
    """
    low_nets, high_nets = [], []
    for device in devices:
        if not isinstance(device, Mos):
            continue
        if device.sd_up is None:
            device.sd_up = sd_up
        if device.sd_up:
            device.low_gates = set(device.gates)
            high_nets += device.columns
            low_nets += device.gates
        else:
            low_nets += device.columns + [g for g in device.gates if g in device.low_gates]
            high_nets += [g for g in device.gates if g not in device.low_gates]
    return list(dict.fromkeys(low_nets)), list(dict.fromkeys(high_nets))


def near_first(nets, critical):
    """Order nets so that the critical ones come first, in the order given."""
    return [net for net in critical if net in nets] + [net for net in nets if net not in critical]


def row_width(devices, gap):
    """Width of a row as place_row lays it out."""
    widths = [d.width if isinstance(d, Mos) else d - gap for d in devices]
    return sum(widths) + gap * (len(devices) - 1)


def place_row(block, devices, x, y_floor=0.0, gap=0.6, sd_up=False, low=None, high_nets=None,
              critical=()):
    """Place devices left to right above y_floor, with a channel below and above.

    Spacers are numbers (um of space). A row can take the channel above the
    previous row as its own channel below (low), and high_nets can set the
    order of the tracks above. Returns the channels, the right end and the top
    of the row.
    """
    # Critical nets take the tracks nearest the row
    low_nets, own_high = row_nets(devices, sd_up)
    low_nets = near_first(low_nets, critical)
    high_nets = near_first(own_high, critical)[::-1] if high_nets is None else high_nets
    assert set(own_high) <= set(high_nets)
    bottom = min(d.bottom() for d in devices if isinstance(d, Mos))
    top = max(d.top() for d in devices if isinstance(d, Mos))
    if low is None:
        low = Channel(low_nets, y_floor + 0.35 + len(low_nets) * TRACK_PITCH)
    assert set(low_nets) <= set(low.nets)
    y = snap(low.y_top + 0.3 - bottom)
    high = Channel(high_nets, y + top + 0.45 + 0.35 + (len(high_nets) - 1) * TRACK_PITCH)
    cursor = x
    placed = []
    for device in devices:
        if isinstance(device, Mos):
            mos(block, device, cursor, y, low, high)
            placed.append((device, cursor))
            cursor += device.width + gap
        else:
            cursor += device
    ceiling = high.y_top if high_nets else y + top
    return dict(low=low, high=high, right=cursor - gap, y=y, top=ceiling, device_top=y + top,
                placed=placed)


def first_clear(block, draw, attempts):
    """Draw with each order of the shared tracks in turn, and keep the first in
    which no stub crosses another net's."""
    for attempt in range(attempts):
        try:
            draw(block, attempt)
            return
        except StubClash:
            block.clear()
    raise RuntimeError(f"no order of the shared tracks of {block.name} is clear")


def strap(block, net, y, x_from, width=0.23):
    """Run a met1 strap at y from x_from to the net's trunk."""
    block.straps.append((net, snap(y), snap(x_from), width))


def finish(block, trunk_x):
    """Draw tracks, straps and trunks, every one straight.

    A net with no trunk is joined within its one channel.
    """
    spans = {}

    def reach(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    for channel, points in block.taps.items():
        for net in dict.fromkeys(net for net, _, _ in points):
            y = channel.track_y(net)
            xs = []
            last_via1 = None
            for n, x, layer in sorted(points, key=lambda point: point[1]):
                if n != net:
                    continue
                xs.append(x)
                if layer != "met1":
                    via2(block, x, y)
                    continue

                # Join via pads of one net that nearly touch, and keep their vias apart
                if last_via1 is not None and x - last_via1 < 0.6:
                    block.rect("met1", last_via1, y - 0.16, x, y + 0.16)
                    block.rect("met2", last_via1, y - 0.15, x, y + 0.15)
                    if x - last_via1 < 0.33:
                        continue
                via1(block, x, y)
                last_via1 = x
            name = base(net)
            if name in trunk_x:
                xs.append(trunk_x[name])
                via2(block, trunk_x[name], y)
                reach(name, y)
            block.rect("met2", min(xs) - 0.185, y - TRACK_WIDTH / 2, max(xs) + 0.185, y + TRACK_WIDTH / 2)

            # Fill between via pads that nearly touch, to leave no notch
            xs.sort()
            for left, right in zip(xs, xs[1:]):
                if right - left < 0.8:
                    block.rect("met2", left, y - 0.15, right, y + 0.15)
    for net, y, x_from, width in block.straps:
        x = trunk_x[net]
        block.rect("met1", x_from, y - width / 2, x + 0.2, y + width / 2)
        via1(block, x, y)
        via2(block, x, y)
        reach(net, y)

    # Trunks of at least 1 um, for the area rule of met3
    for net, (low, high) in spans.items():
        x = trunk_x[net]
        middle = (low + high) / 2
        low, high = min(low, middle - 0.5), max(high, middle + 0.5)
        spans[net] = (low, high)
        block.rect("met3", x - TRUNK_WIDTH / 2, low - 0.2, x + TRUNK_WIDTH / 2, high + 0.2)
    return spans


def trunks(block, x_right, ports, supplies=("vdd", "vss")):
    """Pick the x of each net's met3 trunk.

    Supplies go to the right of the block. Every other net that more than one
    channel uses, or that is a port, gets a lane over the middle of its own
    taps, moved aside by the least amount that keeps it clear of other lanes and
    of the pin stubs, so that its tracks stay short.
    """
    points = {}
    for channel, taps in block.taps.items():
        for net, x, _ in taps:
            points.setdefault(base(net), []).append((x, channel.track_y(net), id(channel)))
    nets = [net for net in points
            if len({channel for _, _, channel in points[net]}) > 1 or net in ports]
    lanes = {}
    for index, net in enumerate(supplies):
        lanes[net] = snap(x_right + index * TRUNK_PITCH)
    placed = []
    for net in nets:
        if net in lanes:
            continue
        xs = sorted(x for x, _, _ in points[net])
        ys = [y for _, y, _ in points[net]]
        low, high = min(ys) - 0.7, max(ys) + 0.7
        desired = xs[len(xs) // 2]
        for step in range(801):
            offset = (step + 1) // 2 * 0.05 * (1 if step % 2 else -1)
            x = snap(desired + offset)
            clear = all(abs(x - lane_x) >= TRUNK_PITCH
                        for lane_x, lane_low, lane_high in placed
                        if lane_low < high and lane_high > low)
            clear = clear and all(x + 0.5 <= x0 or x - 0.5 >= x1
                                  for x0, y0, x1, y1 in block.obstacles
                                  if y0 < high and y1 > low)
            if clear:
                break
        else:
            raise RuntimeError(f"no lane for {net}")
        lanes[net] = x
        placed.append((x, low, high))
    return lanes


def port_labels(block, trunk_x, spans, ports):
    for net in ports:
        low, high = spans[net]
        block.label("met3", net, trunk_x[net], (low + high) / 2)


# modules that place blocks, each with a BLOCKS table of name and build function
MODULES = ("blocks", "power", "crossing")


def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    tables = [importlib.import_module(module).BLOCKS for module in MODULES]
    for name, build in itertools.chain.from_iterable(table.items() for table in tables):
        library = gdstk.Library(name)
        block = Block(name, library)
        build(block)
        path = os.path.join(OUT_DIR, name + ".gds")
        library.write_gds(path)
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {path}")


if __name__ == "__main__":
    # Run as the module that the blocks import, so that both share one set of classes
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import core
    core.main()
