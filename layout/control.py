import math
import os
import sys
from collections import defaultdict

import klayout.db as db

from layout import draw
from layout.comparator import place_mos, place_resistor, place_tap

HEIGHT = 3.78      # standard-cell row
PITCH = 0.5        # track pitch in a channel
TRACK = 0.22       # Metal3 track width
STRAP = 0.2        # Metal2 strap and Metal4 link width
CLEAR = 0.41       # least distance between two straps of different nets
MARGIN = 0.4       # row edge to the nearest track

PORTS = ["vdd", "vss", "phi1", "phi2", "outp", "outn", "en1", "en23", "e1u", "e2u", "e1d", "e2d", "s", "late"]
OUTPUTS = {"en1", "en23", "e1u", "e2u", "e1d", "e2d", "s", "late"}

# STANDARD-CELL ROWS
# Each entry is an instance, its kit cell and the nets on its pins. A pin leaves for the channel on
# the side of the rail nearer to it, so two pins one above the other never share a strap's column.
# The direction latches and the gates on outp and outn sit at the left, over the fine gate and next
# to the comparator's drops. The E gates stay clear of the capacitor, whose plate would block their
# drops.

ROW_A = [
    ("xopb", "inv_1", {"Y": "opb", "A": "outp"}),
    ("xsub", "nand4_1", {"Y": "sub", "A": "rdy", "B": "outn", "C": "opb", "D": "dnb"}),
    ("xup", "nand2_2", {"Y": "up", "A": "sub", "B": "upb"}),
    ("xupb", "nand2_2", {"Y": "upb", "A": "up", "B": "c1b"}),
    ("xsdb", "nand4_1", {"Y": "sdb", "A": "rdy", "B": "outp", "C": "onb", "D": "upb"}),
    ("xonb", "inv_1", {"Y": "onb", "A": "outn"}),
    ("xdir", "nand2_1", {"Y": "dir", "A": "upb", "B": "dnb"}),
    ("xen1", "nor2_1", {"Y": "en1", "A": "enx", "B": "phi1"}),
    ("xen23", "nor2_2", {"Y": "en23", "A": "eny", "B": "phi1"}),
    ("xrdy", "nor2b_2", {"Y": "rdy", "A": "rcb", "B_N": "phi2"}),
    ("xar", "nor2_1", {"Y": "ar", "A": "rdy", "B": "arb"}),
    ("xarb", "nor2_1", {"Y": "arb", "A": "phi1", "B": "ar"}),
    ("xenx", "nor2_1", {"Y": "enx", "A": "ar", "B": "c2d"}),
    ("xeny", "a21oi_1", {"Y": "eny", "A1": "ffb", "A2": "c2d", "B1": "ar"}),
    ("xc2d", "or2_1", {"X": "c2d", "A": "phi2", "B": "c2x"}),
    ("xc2x", "dlygate4sd3_1", {"X": "c2x", "A": "phi2"}),
    ("xc1b", "inv_1", {"Y": "c1b", "A": "phi1"}),
]

ROW_B = [
    ("xdn", "nand2_2", {"Y": "dn", "A": "sdb", "B": "dnb"}),
    ("xdnb", "nand2_2", {"Y": "dnb", "A": "dn", "B": "c1b"}),
    ("xcrb", "a22oi_1", {"Y": "crb", "A1": "outp", "A2": "up", "B1": "dn", "B2": "outn"}),
    ("xcc", "nand2_2", {"Y": "cc", "A": "crb", "B": "ccb"}),
    ("xccb", "nand2_2", {"Y": "ccb", "A": "cc", "B": "c1b"}),
    ("xe1u", "nor2_2", {"Y": "e1u", "A": "cc", "B": "upb"}),
    ("xe1d", "nor2_2", {"Y": "e1d", "A": "cc", "B": "dnb"}),
    ("xe2d", "nor2_2", {"Y": "e2d", "A": "upb", "B": "ccb"}),
    ("xe2u", "nor2_2", {"Y": "e2u", "A": "dnb", "B": "ccb"}),
    ("xsb", "nand4_1", {"Y": "sb", "A": "sfb", "B": "dir", "C": "ffb", "D": "c2d"}),
    ("xs", "inv_2", {"Y": "s", "A": "sb"}),
    ("xfsetb", "nand2b_1", {"Y": "fsetb", "A_N": "sfb", "B": "phi2"}),
    ("xfclb", "nand2b_1", {"Y": "fclb", "A_N": "dir", "B": "phi2"}),
    ("xff", "nand2_1", {"Y": "ff", "A": "fsetb", "B": "ffb"}),
    ("xffb", "nand2_1", {"Y": "ffb", "A": "ff", "B": "fclb"}),
    ("xlate", "inv_1", {"Y": "late", "A": "ff"}),
]

# OWN LEAVES
# The fine gate and the replica's receiver as single MOS, gates up and stripes down, with the nets
# of their two stripes; the replica's resistor lies below them and its capacitor beside. The fine
# gate's NMOS and PMOS come first and side by side, since they take the comparator's outputs.

LEAVES = [
    ("nmos", [
        "ptap",
        ("xsfb.XM1", "nmos", "1u", "0.13u", 1, "outn", ("sfb", "na")),
        ("xsfb.XM2", "nmos", "1u", "0.13u", 1, "up", ("na", "n2")),
        ("xsfb.XM5", "nmos", "1u", "0.13u", 1, "cc", ("vss", "n2")),
        ("xsfb.XM4", "nmos", "1u", "0.13u", 1, "dn", ("n2", "nb")),
        ("xsfb.XM3", "nmos", "1u", "0.13u", 1, "outp", ("nb", "sfb")),
        "ptap",
    ]),
    ("pmos", [
        "ntap",
        ("xsfb.XM10", "pmos", "0.6u", "0.13u", 1, "cc", ("sfb", "vdd")),
        ("xsfb.XM6", "pmos", "1.2u", "0.13u", 1, "outn", ("vdd", "p1")),
        ("xsfb.XM7", "pmos", "1.2u", "0.13u", 1, "up", ("p1", "vdd")),
        ("xsfb.XM8", "pmos", "1.2u", "0.13u", 1, "outp", ("sfb", "p1")),
        ("xsfb.XM9", "pmos", "1.2u", "0.13u", 1, "dn", ("p1", "sfb")),
        "ntap",
    ]),
    ("nmos", [
        "ptap",
        ("xreplica.XM1", "nmos", "0.3u", "0.5u", 1, "rc", ("rcb", "vss")),
        "ptap",
    ]),
    ("pmos", [
        "ntap",
        ("xreplica.XM2", "pmos", "0.6u", "0.5u", 1, "rc", ("rcb", "vdd")),
        "ntap",
    ]),
]
RESISTOR = ("xreplica.XR1", "0.5u", "35u", "phi2", "rc")
CAPACITOR = ("xreplica.XC1", "11.5u", "11.5u")

# CHANNELS
# Slots from the bottom up. Nets in one slot share its y and must not overlap in x.

CHANNELS = {
    "bottom": [
        ["phi2", "rc", "na", "nb", "vdd"],
        ["vss"],
        ["sfb", "rcb"],
        ["n2", "p1"],
    ],
    "low": [
        ["cc", "rc"],
        ["dn", "rcb"],
        ["up", "ar"],
        ["outp", "arb", "c2d"],
        ["phi2"],
        ["outn", "ffb"],
        ["opb", "enx", "eny"],
        ["c1b", "onb", "phi1"],
        ["vss"],
        ["dnb"],
        ["rdy"],
        ["upb"],
    ],
    "middle": [
        ["opb", "sub", "c1b"],
        ["up", "onb", "dir", "enx", "c2d"],
        ["sdb", "en1", "eny", "c2x"],
        ["ar"],
        ["arb", "en23"],
        ["vdd"],
        ["dn", "outn", "cc", "e1u", "e1d", "e2d", "e2u", "sb", "ff", "late"],
        ["crb", "ffb"],
    ],
    "top": [
        ["dnb", "c2d", "fclb", "late"],
        ["vss", "ff"],
        ["dn", "up", "sfb", "fsetb"],
        ["c1b", "dir"],
        ["ccb", "ffb"],
        ["upb", "sb", "phi2"],
        ["cc", "s"],
        ["outp"],
    ],
}


class Channel:
    """Metal3 tracks, one per net and slot, reached by Metal2 straps from the rows above and below."""

    def __init__(self, name, slots, bottom):
        self.name = name
        bottom = snap(bottom)
        self.y = {net: snap(bottom + MARGIN + PITCH * index) for index, nets in enumerate(slots) for net in nets}
        self.slot = {net: index for index, nets in enumerate(slots) for net in nets}
        self.bottom = bottom
        self.top = bottom + 2 * MARGIN + PITCH * max(len(slots) - 1, 0)
        self.straps = []   # net, x, y where the strap leaves its terminal
        self.spans = defaultdict(list)

    def reach(self, net, x, y):
        x, y = snap(x), snap(y)
        if net not in self.y:
            raise KeyError(f"no track for {net} in the {self.name} channel")
        self.straps.append((net, x, y))
        self.spans[net].append(x)

    def extent(self, net):
        # at least 0.7 um long, for the Metal3 minimum area, and on the 5 nm grid
        left, right = min(self.spans[net]), max(self.spans[net])
        end = max(0.2, math.ceil((0.7 - (right - left)) / 2 / 0.005 - 1e-6) * 0.005)
        return left - end, right + end

    def segments(self):
        """Metal2 of every strap: net, x, bottom, top."""
        return [(net, x, min(y, self.y[net]) - 0.145, max(y, self.y[net]) + 0.145) for net, x, y in self.straps]

    def check(self):
        ends = [(self.slot[net], *self.extent(net), net) for net in self.spans]
        return [f"tracks {net} and {other} overlap in the {self.name} channel"
                for slot, left, right, net in ends for other_slot, other_left, other_right, other in ends
                if net < other and slot == other_slot and left < other_right + 0.25 and other_left < right + 0.25]

    def draw(self, cell):
        vias = defaultdict(list)
        for net, x, y in self.straps:
            draw.cut(cell, "Via1", x, y)
            draw.box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            draw.wire(cell, "Metal2", x, min(y, self.y[net]) - 0.145, x, max(y, self.y[net]) + 0.145, STRAP)
            # a strap that lands next to another of its net shares that one's via
            near = [other for other in vias[net] if abs(other - x) < CLEAR]
            if near:
                left, right = sorted((near[0], x))
                draw.box(cell, "Metal2", left - STRAP / 2, self.y[net] - 0.145, right + STRAP / 2, self.y[net] + 0.145)
            else:
                draw.cut(cell, "Via2", x, self.y[net])
                vias[net].append(x)
        for net in self.spans:
            left, right = self.extent(net)
            draw.wire(cell, "Metal3", left, self.y[net], right, self.y[net], TRACK)


def snap(value):
    """To the kit's 5 nm drawing grid."""
    return round(value / 0.005) * 0.005


def clashes(segments, layer):
    """Vertical segments (net, x, bottom, top) of different nets that come too close."""
    found = []
    for index, (net, x, bottom, top) in enumerate(segments):
        for other, other_x, other_bottom, other_top in segments[index + 1:]:
            # 0.21 um is the spacing itself, which two slots' pads keep exactly
            if net != other and abs(x - other_x) < CLEAR - 1e-6 and bottom < other_top + 0.209 and other_bottom < top + 0.209:
                found.append(f"{layer} of {net} and {other} meet at x = {x:.2f}, y = {max(bottom, other_bottom):.2f}")
    return found


# STANDARD CELLS

class StandardCells:
    """The kit's standard cells, copied into a layout as they are first placed."""

    def __init__(self, layout):
        path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                            "gds", "sg13g2_stdcell.gds")
        if not os.path.isfile(path):
            raise RuntimeError(f"no standard-cell GDS at {path}")
        self.source = db.Layout()
        self.source.read(path)
        self.layout = layout
        self.cells = {}
        self.boundary = self.source.layer(189, 4)

    def cell(self, name):
        if name not in self.cells:
            source = self.source.cell("sg13g2_" + name)
            if source is None:
                raise KeyError(f"the kit has no standard cell sg13g2_{name}")
            target = self.layout.create_cell(source.name)
            target.copy_tree(source)
            self.cells[name] = target
        return self.cells[name]

    def pins(self, name):
        """Pin boxes of a cell by name, from its Metal1 pin shapes and their labels."""
        source = self.source.cell("sg13g2_" + name)
        shapes = source.shapes(self.source.layer(8, 2))
        labels = source.shapes(self.source.layer(8, 25))
        pins = {}
        for text in labels.each():
            if text.is_text():
                point = text.dtext.trans.disp
                pins[text.text_string] = next(shape.dbbox() for shape in shapes.each()
                                              if shape.dbbox().contains(db.DPoint(point.x, point.y)))
        return pins


def place_cell(cell, cells, entry, x, y, flipped):
    """Place one standard cell with its lower left corner at (x, y), flipped about x for a flipped row.
    Returns its width and terminals (net, x, y, side)."""
    name, kind, nets = entry
    target = cells.cell(kind)
    transform = db.DCplxTrans(1, 0, True, x, y + HEIGHT) if flipped else db.DCplxTrans(1, 0, False, x, y)
    instance = cell.insert(db.DCellInstArray(target.cell_index(), transform))
    instance.set_property(1, name)

    terminals = []
    for pin, box in cells.pins(kind).items():
        if pin not in nets:
            continue
        net = nets[pin]
        rail = "vdd" if box.center().y > HEIGHT / 2 else "vss"
        offset = min(0.145, box.height() / 2)
        inner = box.top - offset if rail == "vdd" else box.bottom + offset
        point = transform * db.DPoint(snap(box.center().x), snap(inner))
        side = "up" if (rail == "vdd") != flipped else "down"
        terminals.append((net, point.x, point.y, side))
    source = cells.source.cell("sg13g2_" + kind)
    return source.dbbox_per_layer(cells.boundary).width(), terminals


def place_cells(cell, cells, entries, x, y, flipped):
    terminals = []
    for entry in entries:
        width, found = place_cell(cell, cells, entry, x, y, flipped)
        terminals += found
        x += width
    return x, terminals


def rail_terminals(net, left, right, y, side, terminals, every=8.0):
    """Straps from a rail into its channel, one in each stretch of the row, each clear of the pins' straps."""
    taken = [x for _, x, _, other_side in terminals if other_side == side]
    found, step, x = [], 0, left + 0.3
    while x < right - 0.3:
        if all(abs(x - other) >= CLEAR for other in taken):
            found.append((net, x, y, side))
            step += round(every / 0.05)
        else:
            step += 1
        x = snap(left + 0.3 + 0.05 * step)
    return found


# LEAVES

def place_leaves(cell, x, y):
    """The fine gate and the replica's MOS in one row. Returns terminals and the row's top."""
    terminals, top = [], y
    for kind, items in LEAVES:
        gap = 0.7 if kind == "pmos" else 0.6
        well_left = x
        for item in items:
            if isinstance(item, str):
                width, found = place_tap(cell, item, x, y, "down")
                height = width
            else:
                width, found = place_mos(cell, item, x, y, "up")
                height = float(item[2].rstrip("u"))
                # Metal1 grows away from the device at each terminal, since a gate contact or a short
                # stripe with its via pad is under the minimum area.
                for net, point_x, point_y, side in found:
                    if side == "up":
                        draw.box(cell, "Metal1", point_x - 0.13, point_y - 0.13, point_x + 0.13, point_y + 0.3)
                    else:
                        draw.box(cell, "Metal1", point_x - 0.105, point_y - 0.3, point_x + 0.105, point_y + 0.145)
            terminals += found
            top = max(top, y + height)
            x += width + gap
        if kind == "pmos":
            draw.box(cell, "NWell", well_left - 0.4, y - 0.55, x - gap + 0.4, top + 0.31)
        x += 1.5
    return terminals, top


# REPLICA CAPACITOR

def place_capacitor(cell, x, y, rc, vss):
    """The MIM capacitor with its lower left corner at (x, y), over the logic rows. Its top plate comes
    down to the rc track at rc = (x, y) by a TopMetal1 tab, and its bottom plate to the vss track at
    vss = (x, y) inside its left rim. Returns the Metal4 pads (net, x, bottom, top)."""
    name, w, l = CAPACITOR
    draw.pcell(cell, "cmim", {"w": w, "l": l}, x, y, instance_name=name)

    # top plate: TopMetal1 tab, TopVia1, a Metal5 island and a via stack to the track
    tab_x, tab_y = rc
    draw.box(cell, "TopMetal1", tab_x - 0.82, tab_y - 0.82, tab_x + 0.82, y + 1.0)
    draw.cut(cell, "TopVia1", tab_x, tab_y)
    draw.box(cell, "Metal5", tab_x - 0.31, tab_y - 0.31, tab_x + 0.31, tab_y + 0.31)

    pads = []
    for net, (pad_x, pad_y) in (("rc", rc), ("vss", vss)):
        draw.cut(cell, "Via4", pad_x, pad_y)
        draw.cut(cell, "Via3", pad_x, pad_y)
        draw.box(cell, "Metal4", pad_x - 0.19, pad_y - 0.19, pad_x + 0.19, pad_y + 0.19)   # Metal4 minimum area
        pads += [(net, pad_x - 0.09, pad_y - 0.19, pad_y + 0.19), (net, pad_x + 0.09, pad_y - 0.19, pad_y + 0.19)]
    return pads


def capacitor(cell, right, low, lines):
    """Place the capacitor's plate flush with right, its rim 0.6 um above the island on the rc track
    of the low channel, with the tab and the tie clear of the Metal4 links."""
    plate_x = right - 11.5 - 0.6
    plate_y = snap(low.y["rc"] + 1.55)

    def clear(net, pad_x, pad_y):
        return not clashes(lines + [(net, pad_x + side, pad_y - 0.19, pad_y + 0.19) for side in (-0.09, 0.09)], "Metal4")

    # the tab anywhere under the plate, the tie in either rim
    offsets = sorted((step * 0.05 for step in range(-90, 91)), key=abs)
    tab = next(((snap(plate_x + 5.75 + offset), low.y["rc"]) for offset in offsets
                if clear("rc", plate_x + 5.75 + offset, low.y["rc"])), None)
    tie = next(((snap(rim), low.y["vss"]) for rim in (plate_x - 0.3, plate_x + 11.8)
                if clear("vss", rim, low.y["vss"])), None)
    if tab is None or tie is None:
        raise ValueError("no clear place for the capacitor's tab or tie")
    if not plate_y - 0.4 < tie[1] < plate_y + 11.8:
        raise ValueError("the low channel's vss track does not pass under the capacitor's rim")
    low.spans["rc"].append(tab[0])
    low.spans["vss"].append(tie[0])
    return place_capacitor(cell, plate_x, plate_y, tab, tie)


# CONTROL

def link(cell, channels):
    """Join a net's tracks in different channels by Metal4 lines, each at a strap that keeps the tracks
    shortest and clear of the lines already placed."""
    lines = []
    for net in sorted({net for channel in channels for net in channel.spans}):
        used = [channel for channel in channels if net in channel.spans]
        landed = []
        for lower, upper in zip(used, used[1:]):
            def added(x):
                return sum(max(min(channel.spans[net]) - x, x - max(channel.spans[net]), 0) for channel in (lower, upper))

            def clear(x):
                return not clashes(lines + [(net, x, lower.y[net] - 0.145, upper.y[net] + 0.145)], "Metal4")

            # A link that lands where the one below it landed shares its via, since two vias a few
            # nanometres apart merge into one cut of the wrong size.
            order = sorted(lower.spans[net] + upper.spans[net], key=lambda x: (added(x), x not in landed))
            x = next((x for x in order if clear(x)), None)
            if x is None:
                raise ValueError(f"no clear place for a link of {net}")
            landed.append(x)
            lower.spans[net].append(x)
            upper.spans[net].append(x)
            lines.append((net, x, lower.y[net] - 0.145, upper.y[net] + 0.145))

    for net, x, bottom, top in lines:
        draw.wire(cell, "Metal4", x, bottom, x, top, STRAP)
        draw.cut(cell, "Via3", x, bottom + 0.145)
        draw.cut(cell, "Via3", x, top - 0.145)
    return lines


def draw_control(cell, x=0.0, y=0.0):
    """Draw the control into cell with the resistor's lower left corner at (x, y).
    Returns {port: (layer, x, y)} of its pins."""
    cells = StandardCells(cell.layout())
    terminals = defaultdict(list)   # by channel

    # replica resistor, heads up
    box, found = place_resistor(cell, RESISTOR, x + 0.5, y, "up")
    resistor_right = box.right
    bottom = Channel("bottom", CHANNELS["bottom"], y + 0.6)
    terminals["bottom"] += [(net, tx, ty) for net, tx, ty, _ in found]

    # fine gate and replica receiver, gates up and stripes down
    found, leaves_top = place_leaves(cell, x, bottom.top + 0.3)
    for net, tx, ty, side in found:
        terminals["bottom" if side == "down" else "low"].append((net, tx, ty))
    low = Channel("low", CHANNELS["low"], leaves_top + 0.45)

    # logic rows, the upper one flipped so that both face the middle channel with vdd
    row_a = low.top
    right_a, found_a = place_cells(cell, cells, ROW_A, x, row_a, False)
    found_a += rail_terminals("vss", x, right_a, row_a, "down", found_a)
    found_a += rail_terminals("vdd", x, right_a, row_a + HEIGHT, "up", found_a)
    middle = Channel("middle", CHANNELS["middle"], row_a + HEIGHT)
    row_b = middle.top
    right_b, found_b = place_cells(cell, cells, ROW_B, x, row_b, True)
    found_b += rail_terminals("vdd", x, right_b, row_b, "down", found_b)
    found_b += rail_terminals("vss", x, right_b, row_b + HEIGHT, "up", found_b)
    top = Channel("top", CHANNELS["top"], row_b + HEIGHT)
    for net, tx, ty, side in found_a:
        terminals["low" if side == "down" else "middle"].append((net, tx, ty))
    for net, tx, ty, side in found_b:
        terminals["middle" if side == "down" else "top"].append((net, tx, ty))

    channels = {"bottom": bottom, "low": low, "middle": middle, "top": top}
    for name, channel in channels.items():
        for net, tx, ty in terminals[name]:
            channel.reach(net, tx, ty)
    # late leaves by a track of the top channel, since the capacitor's plate covers its own
    top.spans["late"] += middle.spans["late"]
    lines = link(cell, list(channels.values()))

    pads = capacitor(cell, max(resistor_right, right_a, right_b), low, lines)

    problems = clashes(lines + pads, "Metal4")
    problems += clashes([segment for channel in channels.values() for segment in channel.segments()], "Metal2")
    for channel in channels.values():
        problems += channel.check()
    if problems:
        raise ValueError("; ".join(problems))
    for channel in channels.values():
        channel.draw(cell)

    ports = {}
    for port in PORTS:
        found = [channel for channel in channels.values() if port in channel.spans]
        channel = found[-1] if port in OUTPUTS else found[0]
        left, right = channel.extent(port)
        px = right - 0.15 if port in OUTPUTS else left + 0.15
        draw.pin(cell, "Metal3", px, channel.y[port], port)
        ports[port] = ("Metal3", px, channel.y[port])
    return ports


def main(path="build/gds/cbsc_control.gds"):
    draw.write("cbsc_control", draw_control, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
