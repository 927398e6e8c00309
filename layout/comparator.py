import math
import sys
from collections import defaultdict

import klayout.db as db

from layout import draw

PITCH = 0.5       # track pitch in a channel
TRACK = 0.26      # Metal2 track width
STRAP = 0.22      # Metal1 strap width
LINK = 0.26       # Metal3 link width
GAP = 0.6         # active to active between devices in a row
PMOS_GAP = 0.7    # keeps the PMOS implants 0.31 um apart
GATE = 0.32       # gate contact centre beyond the active edge
LINE_PITCH = 1.8  # between the first stage's resistor lines
MARGIN = 0.6      # device edge to the nearest track

PORTS = ["vdd", "vss", "inp", "inn", "vth", "en1", "en23", "vbn", "outp", "outn"]

# DEVICES
# A row lists from the left a MOS (name, model, w, l, ng, gate, and the nets of its first two
# stripes, which alternate across the fingers), a resistor (name, w, l, the bends if it is bent, left
# and right head), a tap, a jump to an offset from a tail's x, or a jump to an x from the row's start.

# Each stage is a column: its tail group in the tail row, its devices in the signal row and its load
# pair on the lines above, so that a stage's output runs only to the next column.
TAIL_ROW = [
    "ptap",
    ("XT1", "nmos", "28u", "1u", 4, "vbn", ("vss", "t1")),
    ("XS1", "nmos", "4u", "0.13u", 1, "en1", ("t1", "s1")),
    31.4,
    "ptap",
    ("XT2", "nmos", "24u", "1u", 4, "vbn", ("vss", "t2")),
    ("XS2", "nmos", "4u", "0.13u", 1, "en23", ("t2", "s2")),
    41.2,
    "ptap",
    ("XT3", "nmos", "24u", "1u", 4, "vbn", ("vss", "t3")),
    ("XS3", "nmos", "4u", "0.13u", 1, "en23", ("t3", "s3")),
    51.0,
    "ptap",
    ("XTL", "nmos", "24u", "1u", 4, "vbn", ("vss", "tl")),
    ("XSL", "nmos", "4u", "0.13u", 1, "en23", ("tl", "sl")),
    "ptap",
    ("XSC", "nmos", "4u", "0.13u", 1, "en23", ("z", "tc")),
    ("XTC", "nmos", "12u", "1u", 2, "vbn", ("vss", "tc")),
    "ptap",
]

# Each group starts at the x of the tail named, so a stage sits over its own tail.
SIGNAL_ROW = [
    ("XT1", 17.0),
    "ptap",
    # input pair A B B A, mirrored about its centre, with dummies at the ends
    ("XDUM_1", "nmos", "1.75u", "0.13u", 1, "vss", ("vss", "vss")),
    ("XM1A_1", "nmos", "1.75u", "0.13u", 1, "inp", ("a1n", "s1")),
    ("XM1B_1", "nmos", "1.75u", "0.13u", 1, "vth", ("s1", "a1p")),
    ("XM1B_2", "nmos", "1.75u", "0.13u", 1, "vth", ("a1p", "s1")),
    ("XM1A_2", "nmos", "1.75u", "0.13u", 1, "inp", ("s1", "a1n")),
    ("XDUM_2", "nmos", "1.75u", "0.13u", 1, "vss", ("vss", "vss")),
    "ptap",
    ("XT2", -1.48),
    ("XN2B", "nmos", "3.6u", "0.13u", 1, "a1n", ("a2n", "a2n")),
    ("XM2A", "nmos", "6u", "0.13u", 1, "a1p", ("a2n", "s2")),
    ("XM2B", "nmos", "6u", "0.13u", 1, "a1n", ("s2", "a2p")),
    ("XN2A", "nmos", "3.6u", "0.13u", 1, "a1p", ("a2p", "a2p")),
    "ptap",
    ("XT3", -1.48),
    ("XN3B", "nmos", "3.6u", "0.13u", 1, "a2n", ("a3n", "a3n")),
    ("XM3A", "nmos", "6u", "0.13u", 1, "a2p", ("a3n", "s3")),
    ("XM3B", "nmos", "6u", "0.13u", 1, "a2n", ("s3", "a3p")),
    ("XN3A", "nmos", "3.6u", "0.13u", 1, "a2p", ("a3p", "a3p")),
    "ptap",
    ("XTL", -0.78),
    ("XLA", "nmos", "1.5u", "0.13u", 1, "a3p", ("ld", "sl")),
    ("XLB", "nmos", "1.5u", "0.13u", 1, "a3n", ("sl", "yp")),
    ("XLR", "nmos", "0.3u", "0.13u", 1, "enb", ("yp", "vss")),
    "ptap",
    ("XTC", 0.58),
    ("XEN", "nmos", "0.3u", "0.13u", 1, "en23", ("enb", "vss")),
    ("XIN", "nmos", "0.3u", "0.13u", 1, "z", ("vss", "yb")),
    ("XPN1", "nmos", "0.3u", "0.13u", 1, "z", ("outp", "vss")),
    ("XPN2", "nmos", "0.3u", "0.13u", 1, "enb", ("vss", "outp")),
    ("XQN1", "nmos", "0.3u", "0.13u", 1, "yb", ("outn", "vss")),
    ("XQN2", "nmos", "0.3u", "0.13u", 1, "enb", ("vss", "outn")),
    "ptap",
]

# The first-stage loads are split in series halves and cross-coupled over two lines, A1 B1 on the
# lower line and B2 A2 above them, with the a1n and a1p heads side by side in the middle. The
# later stages' loads stand upright, bent five times, each pair side by side over its stage with
# the output heads inside and both heads of every resistor at its foot.
LOWER_LINE = [
    3.26,
    ("XR1A_1", "0.5u", "12.23u", "ra", "a1n"),
    ("XR1B_1", "0.5u", "12.23u", "a1p", "rb"),
    ("XT2", -1.38),
    ("XR2A", "0.5u", "7.36u", 5, "vdd", "a2n"),
    ("XR2B", "0.5u", "7.36u", 5, "a2p", "vdd"),
    ("XT3", -1.38),
    ("XR3A", "0.5u", "7.36u", 5, "vdd", "a3n"),
    ("XR3B", "0.5u", "7.36u", 5, "a3p", "vdd"),
]
UPPER_LINE = [
    3.26,
    ("XR1B_2", "0.5u", "12.23u", "vdd", "rb"),
    ("XR1A_2", "0.5u", "12.23u", "ra", "vdd"),
]
SHIFT_LINE = [
    18.98,
    ("XRSH", "0.6u", "7.5u", "vth", "inn"),
]

PMOS_ROW = [
    ("XTL", -0.38),
    "ntap",
    ("XLH", "pmos", "2u", "0.13u", 1, "enb", ("vdd", "lh")),
    ("XLD", "pmos", "1.5u", "0.13u", 1, "ld", ("lh", "ld")),
    ("XLM", "pmos", "1.5u", "0.13u", 1, "ld", ("lh", "yp")),
    ("XCP", "pmos", "1.5u", "0.13u", 1, "yp", ("vdd", "z")),
    ("XIP", "pmos", "0.6u", "0.13u", 1, "z", ("yb", "vdd")),
    ("XPP1", "pmos", "1u", "0.13u", 1, "z", ("vdd", "outpx")),
    ("XPP2", "pmos", "1u", "0.13u", 1, "enb", ("outpx", "outp")),
    ("XQP1", "pmos", "1u", "0.13u", 1, "yb", ("vdd", "outnx")),
    ("XQP2", "pmos", "1u", "0.13u", 1, "enb", ("outnx", "outn")),
    ("XEP", "pmos", "0.6u", "0.13u", 1, "en23", ("enb", "vdd")),
    "ntap",
]

# CHANNELS
# Slots from the bottom up. Nets in one slot share its y and must not overlap in x.

BIAS_TRACKS = [["en1", "en23"], ["vss"], ["vbn"]]   # vss shields the bias line from the enables
LOWER_TRACKS = [
    ["t1", "t2", "t3", "tl", "tc"],
    ["vss"],
    ["a1n", "a2n", "a3n", "ld", "yb"],
    ["s1", "s2", "s3", "sl", "z"],
    ["a1p", "a2p", "a3p", "yp", "outp"],
    ["outn"],
    ["enb"],
]
# A stage's output heads drop past the previous stage's gate straps, so each stage's outputs lie
# above the previous stage's. The supplies part the n outputs from the p outputs, which swing the
# other way.
MIDDLE_TRACKS = [
    ["ra", "a1n", "ld", "z"],
    ["rb", "a2n", "yp"],
    ["vth", "a3n", "en23"],
    ["vss", "vdd"],
    ["a1p", "a3p", "yb"],
    ["inp", "a2p", "enb"],
]
PMOS_TRACKS = [
    ["vdd"],
    ["lh", "z"],
    ["yb", "outn"],
    ["ld", "outpx", "outnx"],
    ["yp", "enb"],
    ["outp"],
]
UPPER_TRACKS = [["vdd"], ["ra", "inn"], ["rb"], ["vth"]]


class Channel:
    """Metal2 tracks, one per net and slot, reached by Metal1 straps from the rows above and below."""

    def __init__(self, slots, bottom):
        self.y = {net: bottom + PITCH * index for index, nets in enumerate(slots) for net in nets}
        self.slot = {net: index for index, nets in enumerate(slots) for net in nets}
        self.top = bottom + PITCH * (len(slots) - 1)
        self.bottom = bottom
        self.straps = []   # net, x, y where the strap leaves its terminal
        self.spans = defaultdict(list)

    def reach(self, net, x, y):
        if net not in self.y:
            raise KeyError(f"no track for {net} in the channel at y = {self.bottom:.2f}")
        self.straps.append((net, x, y))
        self.spans[net].append(x)

    def draw(self, cell):
        vias = defaultdict(list)
        for net, x, y in self.straps:
            draw.wire(cell, "Metal1", x, y, x, self.y[net], STRAP)
            # a strap that lands next to another of its net shares that one's via
            near = [other for other in vias[net] if abs(other - x) < 0.5]
            if near:
                left, right = sorted((near[0], x))
                draw.wire(cell, "Metal1", left - 0.145, self.y[net], right + 0.145, self.y[net], 0.29)
            else:
                draw.via(cell, x, self.y[net], "Metal1", "Metal2")
                vias[net].append(x)
        for net in self.spans:
            left, right = self.extent(net)
            draw.wire(cell, "Metal2", left, self.y[net], right, self.y[net], TRACK)

    def extent(self, net):
        # at least 0.6 um long, for the Metal2 minimum area
        left, right = min(self.spans[net]), max(self.spans[net])
        end = max(0.2, math.ceil((0.6 - (right - left)) / 2 / 0.005 - 1e-6) * 0.005)   # on the 5 nm grid
        return left - end, right + end

    def check(self):
        # Two nets sharing a slot must keep apart, and so must straps of two nets that pass each other.
        clashes = []
        ends = [(self.slot[net], *self.extent(net), net) for net in self.spans]
        for slot, left, right, net in ends:
            for other_slot, other_left, other_right, other in ends:
                if net < other and slot == other_slot and left < other_right + 0.25 and other_left < right + 0.25:
                    clashes.append(f"tracks {net} and {other} overlap at y = {self.y[net]:.2f}")
        for net, x, y in self.straps:
            low, high = sorted((y, self.y[net]))
            for other, other_x, other_y in self.straps:
                other_low, other_high = sorted((other_y, self.y[other]))
                if net < other and abs(x - other_x) < 0.5 and low < other_high + 0.3 and other_low < high + 0.3:
                    clashes.append(f"straps of {net} and {other} meet at x = {x:.2f}")
        if clashes:
            raise ValueError("; ".join(clashes))


def stripes(instance):
    """Source and drain stripes (x centre, bottom, top) of a placed MOS, left to right."""
    cell = instance.cell
    metal = db.Region(cell.begin_shapes_rec(draw.layer(cell, "Metal1"))).merged()
    boxes = sorted((box.to_dtype(cell.layout().dbu).transformed(instance.dcplx_trans) for box in
                    (polygon.bbox() for polygon in metal.each())), key=lambda box: box.left)
    return [(box.center().x, box.bottom, box.top) for box in boxes]


def gates(instance):
    cell = instance.cell
    poly = db.Region(cell.begin_shapes_rec(draw.layer(cell, "GatPoly"))).merged()
    boxes = sorted((polygon.bbox().to_dtype(cell.layout().dbu).transformed(instance.dcplx_trans)
                    for polygon in poly.each()), key=lambda box: box.left)
    return boxes


def active_box(instance):
    cell = instance.cell
    box = db.Region(cell.begin_shapes_rec(draw.layer(cell, "Activ"))).bbox().to_dtype(cell.layout().dbu)
    return box.transformed(instance.dcplx_trans)


def active_width(instance):
    return active_box(instance).width()


def place_mos(cell, device, x, y, gate_side):
    """Place a MOS with its gates contacted on gate_side. Returns its width and terminals (net, x, y, side)."""
    name, model, w, l, ng, gate, nets = device
    instance = draw.pcell(cell, model, {"w": w, "l": l, "ng": str(ng)}, x, y, instance_name=name)
    terminals = []
    other_side = "down" if gate_side == "up" else "up"
    for index, (centre, bottom, top) in enumerate(stripes(instance)):
        terminals.append((nets[index % 2], centre, top - 0.1 if other_side == "up" else bottom + 0.1, other_side))

    # A device under 0.3 um wide has dog-bone ends with its poly ending nearer them, so its contact is
    # kept as far from the active as on a wide one and the poly is drawn out to the contact.
    active = active_box(instance)
    for finger in gates(instance):
        centre = finger.center().x
        if gate_side == "up":
            contact = max(finger.top - 0.18, active.top) + GATE
            if contact - 0.15 > finger.top:
                draw.box(cell, "GatPoly", finger.left, finger.top, finger.right, contact)
        else:
            contact = min(finger.bottom + 0.18, active.bottom) - GATE
            if contact + 0.15 < finger.bottom:
                draw.box(cell, "GatPoly", finger.left, contact, finger.right, finger.bottom)
        draw.via(cell, centre, contact, "GatPoly", "Metal1")
        terminals.append((gate, centre, contact, gate_side))
    return active.width(), terminals


def place_tap(cell, kind, x, y, side):
    size = "1u" if kind == "ntap" else "0.78u"
    instance = draw.pcell(cell, kind + "1", {"w": size, "l": size}, x, y)
    width = active_width(instance)
    net = "vdd" if kind == "ntap" else "vss"
    return width, [(net, x + width / 2, y + width / 2, side)]


def place_resistor(cell, device, x, y, side):
    """An rppd with its left edge at x and its heads strapped to one side. A straight one is laid along x
    with its body from y to y + w, a bent one stands upright from y with both heads at its foot.
    Returns its box and terminals."""
    if len(device) == 5:
        name, w, l, left, right = device
        bends = 0
    else:
        name, w, l, bends, left, right = device
    instance = draw.pcell(cell, "rppd", {"w": w, "l": l, "b": str(bends)}, 0, 0,
                          rotation=0 if bends else 90, instance_name=name)

    # the foot of an upright one level with the edge of a straight one
    foot = -0.2 - instance.dbbox().bottom if bends else 0.0
    instance.transform(db.DTrans(x - instance.dbbox().left, y + foot))
    heads = stripes(instance)
    return instance.dbbox(), [(net, centre, (bottom + top) / 2, side)
                              for net, (centre, bottom, top) in zip((left, right), heads)]


def place_row(cell, items, x, y, gate_side, starts, gap=GAP):
    """Place a row left to right from x. Returns its terminals and its top."""
    terminals, top, start = [], y, x
    for item in items:
        if isinstance(item, float):
            x = start + item
            continue
        if len(item) == 2 and not isinstance(item, str):
            x = starts[item[0]] + item[1]
            continue
        if isinstance(item, str):
            width, found = place_tap(cell, item, x, y, "up" if item == "ntap" else "down")
            height = width
        elif len(item) in (5, 6):
            box, found = place_resistor(cell, item, x, y, gate_side)
            width, height = box.width(), box.top - y
        else:
            width, found = place_mos(cell, item, x, y, gate_side)
            height = float(item[2].rstrip("u")) / item[4]
            starts.setdefault(item[0], x)
        terminals += found
        top = max(top, y + height)
        x += width + gap
    return terminals, top


def connect(terminals, below, above):
    for net, x, y, side in terminals:
        (above if side == "up" else below).reach(net, x, y)


def link(cell, channels, first=()):
    """Join a net's tracks in neighbouring channels by Metal3 lines, each at the strap that keeps the tracks
    shortest and clear of the lines already placed. The nets in first are joined before the others."""
    lines = []
    nets = sorted({net for channel in channels for net in channel.spans})
    for net in [net for net in first if net in nets] + [net for net in nets if net not in first]:
        used = [channel for channel in channels if net in channel.spans]
        for lower, upper in zip(used, used[1:]):
            def added(x):
                return sum(max(min(channel.spans[net]) - x, x - max(channel.spans[net]), 0) for channel in (lower, upper))

            def clear(x):
                return all(abs(x - other_x) >= 0.5 or bottom > upper.y[net] + 0.3 or top < lower.y[net] - 0.3
                           for other, other_x, bottom, top in lines if other != net or other_x != x)

            x = next((x for x in sorted(lower.spans[net] + upper.spans[net], key=added) if clear(x)), None)
            if x is None:
                raise ValueError(f"no clear place for a link of {net}")
            lower.spans[net].append(x)
            upper.spans[net].append(x)
            lines.append((net, x, lower.y[net], upper.y[net]))

    for net, x, bottom, top in lines:
        draw.wire(cell, "Metal3", x, bottom - 0.145, x, top + 0.145, LINK)
        draw.via(cell, x, bottom, "Metal2", "Metal3")
        draw.via(cell, x, top, "Metal2", "Metal3")


def draw_comparator(cell, x=0.0, y=0.0):
    """Draw the comparator into cell with its tail row's lower left corner at (x, y).
    Returns {port: (layer, x, y)} of its pins."""
    starts = {}

    # tails and switches, gates down to the bias tracks
    bias = Channel(BIAS_TRACKS, y - GATE - MARGIN - PITCH * (len(BIAS_TRACKS) - 1))
    tail_terminals, tail_top = place_row(cell, TAIL_ROW, x, y, "down", starts)

    # input pair, later stages, level converter and output drivers, gates up
    lower = Channel(LOWER_TRACKS, tail_top + MARGIN)
    signal_terminals, signal_top = place_row(cell, SIGNAL_ROW, x, lower.top + MARGIN, "up", starts)

    # load resistors on their lines, and the PMOS in their well on the right
    middle = Channel(MIDDLE_TRACKS, signal_top + GATE + MARGIN)
    line = middle.top + MARGIN
    lower_line, lines_top = place_row(cell, LOWER_LINE, x, line, "down", starts)
    upper_line, _ = place_row(cell, UPPER_LINE, x, line + LINE_PITCH, "up", starts)
    shift_line, _ = place_row(cell, SHIFT_LINE, x, line + 2 * LINE_PITCH, "up", starts)
    pmos_bottom = middle.top + GATE + MARGIN
    pmos_terminals, pmos_top = place_row(cell, PMOS_ROW, x, pmos_bottom, "down", starts, gap=PMOS_GAP)
    pmos = Channel(PMOS_TRACKS, pmos_top + MARGIN)
    upper = Channel(UPPER_TRACKS, max(pmos.top, lines_top, line + 2 * LINE_PITCH + 1.2) + MARGIN)

    connect(tail_terminals, bias, lower)
    connect(signal_terminals, lower, middle)
    connect(lower_line + upper_line + shift_line, middle, upper)
    connect(pmos_terminals, middle, pmos)
    channels = [bias, lower, middle, pmos, upper]
    link(cell, channels)
    for channel in channels:
        channel.check()
        channel.draw(cell)

    # one well over the PMOS row and its taps
    pmos_x = [x for _, x, _, _ in pmos_terminals]
    draw.box(cell, "NWell", min(pmos_x) - 1.0, pmos_bottom - 0.55, max(pmos_x) + 1.0, pmos_top + 0.31)

    ports = {}
    for port in PORTS:
        channel = next(channel for channel in channels if port in channel.spans)
        left, right = channel.extent(port)
        x = right - 0.15 if port.startswith("out") else left + 0.15
        draw.pin(cell, "Metal2", x, channel.y[port], port)
        ports[port] = ("Metal2", x, channel.y[port])
    return ports


def main(path="build/gds/cbsc_comparator.gds"):
    draw.write("cbsc_comparator", draw_comparator, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
