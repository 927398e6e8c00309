import sys

import klayout.db as db

from layout import draw
from layout.comparator import GATE, MARGIN, PMOS_GAP, Channel, connect, link, place_row

MIRROR_GAP = 0.4   # between mirror fingers, which keeps the straps of facing rows 0.7 um apart
LOGIC_GAP = 0.8    # leaves room for a tap in the PMOS logic row where the NMOS row has one
MIM_GAP = 3.0      # via stacks and the bottom plate's edge

PORTS = ["vdd", "vss", "iref", "vcm", "e1u", "e2u", "e1d", "e2d", "s", "vout", "vbn", "vth"]

# MIRROR UNITS
# Units of 1u/2u (NMOS, gates on iref) and 3u/2u (PMOS, gates on pbias), with their drains.

NMOS_UNITS = {"XMREF": 20, "XMPLEG": 10, "XMLEG": 5, "XMD1": 15, "XMD2": 2,
              "XMSU1": 9, "XMSD1": 9, "XMSU2": 1, "XMSD2": 1}
PMOS_UNITS = {"XMPREF": 10, "XMU1": 15, "XMU2": 2}
VBN_UNITS = {"XMBIAS": 10}
DRAINS = {"XMREF": "ref_m", "XMPLEG": "pleg_m", "XMLEG": "vcasp", "XMD1": "down1_m", "XMD2": "down2_m",
          "XMSU1": "su1_m", "XMSD1": "sd1_m", "XMSU2": "su2_m", "XMSD2": "sd2_m",
          "XMPREF": "pref_m", "XMU1": "up1_m", "XMU2": "up2_m", "XMBIAS": "bias_m"}

# DEVICES
# As in the comparator: a MOS is (name, model, w, l, ng, gate, nets of its first two stripes), then
# taps, and jumps to an offset from a placed device's x.

NMOS_CASCODES = [
    "ptap",
    ("XCREF", "nmos", "5u", "0.5u", 2, "vcasn", ("ref_m", "iref")),
    ("XCPLEG", "nmos", "2.5u", "0.5u", 1, "vcasn", ("pleg_m", "pbias")),
    ("XNDIODE", "nmos", "0.5u", "4u", 1, "vcasn", ("vss", "vcasn")),
    "ptap",
    ("XCD1", "nmos", "3.75u", "0.5u", 3, "vcasn", ("down1_m", "down1_c")),
    ("XCD1", 4.4),
    ("XCD2", "nmos", "0.5u", "0.5u", 1, "vcasn", ("down2_m", "down2_c")),
    ("XCD2", 4.4),
    ("XCSU1", "nmos", "2.25u", "0.5u", 1, "vcasn", ("su1_m", "su1_c")),
    ("XCSU1", 3.0),
    ("XCSD1", "nmos", "2.25u", "0.5u", 1, "vcasn", ("sd1_m", "sd1_c")),
    ("XCSD1", 3.0),
    "ptap",
    ("XCSU2", "nmos", "0.5u", "0.5u", 1, "vcasn", ("su2_m", "su2_c")),
    ("XCSU2", 3.0),
    ("XCSD2", "nmos", "0.5u", "0.5u", 1, "vcasn", ("sd2_m", "sd2_c")),
    ("XCSD2", 3.0),
    "ptap",
]

# Each steering pair sits over its own cascode.
NMOS_SWITCHES = [
    ("XCD1", 0.0),
    ("XSOUTD1", "nmos", "0.3u", "0.13u", 1, "down1_on", ("down1_c", "vout")),
    ("XSDUMPD1", "nmos", "0.3u", "0.13u", 1, "down1_off", ("down1_c", "vcm")),
    ("XDUMD1", "nmos", "0.3u", "0.13u", 1, "down1_off", ("vout", "vout")),
    ("XCD2", 0.0),
    ("XSOUTD2", "nmos", "0.25u", "0.13u", 1, "down2_on", ("down2_c", "vout")),
    ("XSDUMPD2", "nmos", "0.15u", "0.13u", 1, "down2_off", ("down2_c", "vcm")),
    ("XDUMD2", "nmos", "0.15u", "0.13u", 1, "down2_off", ("vout", "vout")),
    ("XCSU1", 0.0),
    ("XTSU1", "nmos", "0.3u", "0.13u", 1, "e1u", ("su1_c", "vth")),
    ("XDSU1", "nmos", "0.3u", "0.13u", 1, "e1ub", ("su1_c", "vdd")),
    ("XCSD1", 0.0),
    ("XTSD1", "nmos", "0.3u", "0.13u", 1, "e1db", ("sd1_c", "vth")),
    ("XDSD1", "nmos", "0.3u", "0.13u", 1, "e1d", ("sd1_c", "vdd")),
    "ptap",
    ("XCSU2", 0.0),
    ("XTSU2", "nmos", "0.3u", "0.13u", 1, "e2u", ("su2_c", "vth")),
    ("XDSU2", "nmos", "0.3u", "0.13u", 1, "e2ub", ("su2_c", "vdd")),
    ("XCSD2", 0.0),
    ("XTSD2", "nmos", "0.3u", "0.13u", 1, "e2db", ("sd2_c", "vth")),
    ("XDSD2", "nmos", "0.3u", "0.13u", 1, "e2d", ("sd2_c", "vdd")),
    "ptap",
]

# the vbn branch's NMOS, apart at the right end of the switch row
VBN_NMOS = [("XDSD2", 5.0), ("XNBIAS", "nmos", "1u", "1u", 1, "vbn", ("vss", "vbn")), "ptap"]


def gate_group(prefix, enable):
    """The steering logic of one source: NMOS and PMOS lists, each PMOS over the NMOS on its gate."""
    n, p = prefix, prefix
    if prefix.startswith("up"):
        nmos = [
            (f"X{n.upper()}NANDA", "nmos", "0.5u", "0.13u", 1, enable, (f"{n}_nand", f"{n}_s3")),
            (f"X{n.upper()}NANDB", "nmos", "0.5u", "0.13u", 1, "s", (f"{n}_s3", "vss")),
            (f"X{n.upper()}OFFA", "nmos", "0.5u", "0.13u", 1, f"{n}_nand", (f"{n}_offb", f"{n}_s4")),
            (f"X{n.upper()}OFFB", "nmos", "0.5u", "0.13u", 1, f"{n}_onb", (f"{n}_s4", "vss")),
            (f"X{n.upper()}ONA", "nmos", "0.5u", "0.13u", 1, enable, (f"{n}_onb", f"{n}_s1")),
            (f"X{n.upper()}ONB", "nmos", "0.5u", "0.13u", 1, "s", (f"{n}_s1", f"{n}_s2")),
            (f"X{n.upper()}ONC", "nmos", "0.5u", "0.13u", 1, f"{n}_offb", (f"{n}_s2", "vss")),
        ]
        pmos = [
            (f"X{p.upper()}NANDC", "pmos", "1u", "0.13u", 1, enable, (f"{p}_nand", "vdd")),
            (f"X{p.upper()}NANDD", "pmos", "1u", "0.13u", 1, "s", ("vdd", f"{p}_nand")),
            (f"X{p.upper()}OFFC", "pmos", "1u", "0.13u", 1, f"{p}_nand", (f"{p}_offb", "vdd")),
            (f"X{p.upper()}OFFD", "pmos", "1u", "0.13u", 1, f"{p}_onb", ("vdd", f"{p}_offb")),
            (f"X{p.upper()}OND", "pmos", "1u", "0.13u", 1, enable, (f"{p}_onb", "vdd")),
            (f"X{p.upper()}ONE", "pmos", "1u", "0.13u", 1, "s", ("vdd", f"{p}_onb")),
            (f"X{p.upper()}ONF", "pmos", "1u", "0.13u", 1, f"{p}_offb", (f"{p}_onb", "vdd")),
        ]
    else:
        nmos = [
            (f"X{n.upper()}NANDA", "nmos", "0.5u", "0.13u", 1, enable, (f"{n}_nand", f"{n}_s1")),
            (f"X{n.upper()}NANDB", "nmos", "0.5u", "0.13u", 1, "s", (f"{n}_s1", "vss")),
            (f"X{n.upper()}INVA", "nmos", "0.5u", "0.13u", 1, f"{n}_nand", ("vss", f"{n}_and")),
            (f"X{n.upper()}OFFD", "nmos", "0.5u", "0.13u", 1, f"{n}_on", (f"{n}_off", "vss")),
            (f"X{n.upper()}OFFC", "nmos", "0.5u", "0.13u", 1, f"{n}_and", ("vss", f"{n}_off")),
            (f"X{n.upper()}OND", "nmos", "0.5u", "0.13u", 1, f"{n}_off", (f"{n}_on", "vss")),
            (f"X{n.upper()}ONC", "nmos", "0.5u", "0.13u", 1, f"{n}_nand", ("vss", f"{n}_on")),
        ]
        pmos = [
            (f"X{p.upper()}NANDC", "pmos", "1u", "0.13u", 1, enable, (f"{p}_nand", "vdd")),
            (f"X{p.upper()}NANDD", "pmos", "1u", "0.13u", 1, "s", ("vdd", f"{p}_nand")),
            (f"X{p.upper()}INVB", "pmos", "1u", "0.13u", 1, f"{p}_nand", ("vdd", f"{p}_and")),
            (f"X{p.upper()}OFFB", "pmos", "2u", "0.13u", 1, f"{p}_on", ("vdd", f"{p}_s3")),
            (f"X{p.upper()}OFFA", "pmos", "2u", "0.13u", 1, f"{p}_and", (f"{p}_s3", f"{p}_off")),
            (f"X{p.upper()}ONB", "pmos", "2u", "0.13u", 1, f"{p}_off", ("vdd", f"{p}_s2")),
            (f"X{p.upper()}ONA", "pmos", "2u", "0.13u", 1, f"{p}_nand", (f"{p}_s2", f"{p}_on")),
        ]
    return nmos, pmos


def inverter(enable):
    name = f"XIE{enable[1:].upper()}"
    return ((f"{name}N", "nmos", "0.3u", "0.13u", 1, enable, (f"{enable}b", "vss")),
            (f"{name}P", "pmos", "0.6u", "0.13u", 1, enable, (f"{enable}b", "vdd")))


def logic_rows():
    """The NMOS and PMOS logic rows, with the PMOS row's taps where the NMOS row has its own."""
    groups = [gate_group("up1", "e1u"), gate_group("up2", "e2u"),
              tuple(zip(*(inverter(enable) for enable in ("e1u", "e1d", "e2u", "e2d")))),
              gate_group("down1", "e1d"), gate_group("down2", "e2d")]
    nmos_row, pmos_row = [], []
    for nmos, pmos in groups:
        nmos_row += ["ptap", *nmos]
        pmos_row += ["ntap", (nmos[0][0], 0.0), *pmos]
    return nmos_row + ["ptap"], pmos_row + ["ntap"]


PMOS_SWITCHES = [
    "ntap",
    ("XSOUTU1", "pmos", "0.6u", "0.13u", 1, "up1_onb", ("up1_c", "vout")),
    ("XSDUMPU1", "pmos", "0.6u", "0.13u", 1, "up1_offb", ("up1_c", "vcm")),
    ("XDUMU1", "pmos", "0.45u", "0.13u", 1, "up1_offb", ("vout", "vout")),
    ("XSOUTU2", "pmos", "0.25u", "0.13u", 1, "up2_onb", ("up2_c", "vout")),
    ("XSDUMPU2", "pmos", "0.15u", "0.5u", 1, "up2_offb", ("up2_c", "vcm")),
    ("XDUMU2", "pmos", "0.15u", "0.13u", 1, "up2_offb", ("vout", "vout")),
    "ntap",
]

PMOS_CASCODES = [
    "ntap",
    ("XCPREF", "pmos", "5u", "0.5u", 2, "vcasp", ("pref_m", "pbias")),
    ("XPDIODE", "pmos", "0.5u", "4u", 1, "vcasp", ("vdd", "vcasp")),
    ("XPCOPY", "pmos", "0.5u", "4u", 1, "vcasp", ("vdd", "vcasn")),
    "ntap",
    ("XSOUTU1", 0.0),
    ("XCU1", "pmos", "7.5u", "0.5u", 3, "vcasp", ("up1_m", "up1_c")),
    ("XSOUTU2", 0.0),
    ("XCU2", "pmos", "1u", "0.5u", 1, "vcasp", ("up2_m", "up2_c")),
    "ntap",
]

VBN_CASCODE = ["ntap", ("XCBIAS", "pmos", "5u", "0.5u", 2, "vcasp", ("bias_m", "vbn")), "ntap"]


def mirror_rows(units, rows, model, width, gate):
    """Rows of single-finger units, each device shared evenly between the rows and spread over each row's
    length. A dummy closes each end and a tap sits at each end and in the middle."""
    rail = "vss" if model == "nmos" else "vdd"
    tap = "ptap" if model == "nmos" else "ntap"
    dealt, seen = [], {}
    for share in draw.share(units, rows):
        dealt.append([])
        for name in draw.spread(share):
            seen[name] = seen.get(name, 0) + 1
            dealt[-1].append((f"{name}_{seen[name]}", model, width, "2u", 1, gate, (rail, DRAINS[name])))
    length = max(len(fingers) for fingers in dealt)
    found = []
    for row, fingers in enumerate(dealt):
        # a short row gets a dummy more, so that every row keeps the same pitch
        dummies = [(f"XDUMMY_{next(iter(units))}_{row + 1}_{index}", model, width, "2u", 1, rail, (rail, rail))
                   for index in range(length - len(fingers) + 2)]
        half = (length + 1) // 2
        found.append([tap, dummies[0], *fingers[:half], tap, *fingers[half:], *dummies[1:], tap])
    return found


# Outputs whose only straps sit next to an input's are joined first.
FIRST_LINKS = ["e1ub", "e1db", "e2ub", "e2db"]

# CHANNELS
# Slots from the bottom up: nets reached only from below, then nets reached from both sides, then
# nets reached only from above, so that straps from facing rows cross only on shared nets.

N_GATES = [["vss"], ["iref"]]
N_MIDDLE = [["iref"], ["vss"]]
N_CASCODE_GATES = [["iref"], ["vss"], ["vcasn"]]
N_SWITCH_SOURCES = [
    ["ref_m", "su1_m", "su2_m"],
    ["pleg_m", "sd1_m", "sd2_m"],
    ["down1_m"],
    ["down2_m"],
    ["iref"],
    ["pbias"],
    ["vcasn"],
    ["down1_c", "su1_c", "su2_c"],
    ["down2_c", "sd1_c", "sd2_c"],
    ["vss"],
    ["vth"],
    ["vdd"],
    ["vcm"],
    ["vout"],
    ["vbn"],
]
N_LOGIC = [
    ["e1u", "vbn"],
    ["e1d"],
    ["e2u"],
    ["e2d"],
    ["down1_on"],
    ["down1_off"],
    ["down2_on"],
    ["down2_off"],
    ["e1ub"],
    ["e1db"],
    ["e2ub"],
    ["e2db"],
    ["vss"],
    ["up1_nand", "up2_nand", "down1_nand", "down2_nand"],
    ["up1_s3", "up2_s3", "down1_s1", "down2_s1"],
    ["up1_offb", "up2_offb", "down1_and", "down2_and"],
    ["up1_s4", "up2_s4"],
    ["up1_onb", "up2_onb"],
    ["up1_s1", "up2_s1"],
    ["up1_s2", "up2_s2"],
]
LOGIC_GATES = [
    ["s"],
    ["e1u"],
    ["e2u"],
    ["e1d"],
    ["e2d"],
    ["up1_nand", "up2_nand", "down1_nand", "down2_nand"],
    ["up1_onb", "up2_onb", "down1_on", "down2_on"],
    ["up1_offb", "up2_offb", "down1_off", "down2_off"],
    ["down1_and", "down2_and"],
]
P_LOGIC = [
    ["vdd"],
    ["up1_nand", "up2_nand", "down1_nand", "down2_nand"],
    ["down1_and", "down2_and"],
    ["down1_s3", "down2_s3"],
    ["down1_s2", "down2_s2"],
    ["down1_off", "down2_off"],
    ["down1_on", "down2_on"],
    ["e1ub", "e2ub"],
    ["e1db", "e2db"],
    ["up1_onb"],
    ["up2_onb"],
    ["up1_offb"],
    ["up2_offb"],
]
P_SWITCH_SOURCES = [
    ["vout"],
    ["vcm"],
    ["up1_c"],
    ["up2_c"],
    ["vdd"],
    ["pref_m"],
    ["pbias"],
    ["up1_m"],
    ["up2_m"],
    ["vcasp"],
    ["vcasn"],
    ["bias_m"],
    ["vbn"],
]
P_CASCODE_GATES = [["vcasp"], ["vdd"], ["pbias"]]
P_GATES = [["vdd"], ["pbias"]]


def mirror_drains(rows):
    nets = {item[6][1] for row in rows for item in row if not isinstance(item, str)}
    return sorted(nets - {"vss", "vdd"})


def place(cell, starts, parts, below, gate_side, gap):
    """Place a row's parts (items and their x) over the channel below. Returns terminals, bottom, top."""
    y = below.top + MARGIN + (GATE if gate_side == "down" else 0.0)
    terminals, top = [], y
    for items, x in parts:
        found, part_top = place_row(cell, items, x, y, gate_side, starts, gap)
        terminals += found
        top = max(top, part_top)
    return terminals, y, top


def above(top, gate_side):
    return top + MARGIN + (GATE if gate_side == "up" else 0.0)


def draw_sources(cell, x=0.0, y=0.0):
    """Draw the sources into cell with the lowest channel's bottom at y and the rows from x.
    Returns {port: (layer, x, y)} of its pins."""
    starts = {}
    n_rows = mirror_rows(NMOS_UNITS, 4, "nmos", "1u", "iref")
    p_rows = mirror_rows(PMOS_UNITS, 2, "pmos", "3u", "pbias")
    vbn_rows = mirror_rows(VBN_UNITS, 2, "pmos", "3u", "pbias")
    n_pitch = 2.68 + MIRROR_GAP
    p_pitch = 2.68 + PMOS_GAP
    # the rows facing a channel from above are shifted by half a pitch, so their straps miss the ones below
    n_shift, p_shift = n_pitch / 2, p_pitch / 2
    vbn_x = x + 63.0   # the vbn branch's PMOS, right of the common rows

    channels = [Channel(N_GATES, y)]
    links = []   # terminals and the channels below and above

    def row(parts, gate_side, slots, gap):
        below = channels[-1]
        terminals, _, top = place(cell, starts, parts, below, gate_side, gap)
        channels.append(Channel(slots, above(top, gate_side)))
        links.append((terminals, below, channels[-1]))

    # NMOS mirror units, then their cascodes and the steering pairs
    row([(n_rows[0], x)], "down", [["vss"]] + [[net] for net in mirror_drains(n_rows[:2])], MIRROR_GAP)
    row([(n_rows[1], x + n_shift)], "up", N_MIDDLE, MIRROR_GAP)
    row([(n_rows[2], x)], "down", [["vss"]] + [[net] for net in mirror_drains(n_rows[2:])], MIRROR_GAP)
    row([(n_rows[3], x + n_shift)], "up", N_CASCODE_GATES, MIRROR_GAP)
    row([(NMOS_CASCODES, x)], "down", N_SWITCH_SOURCES, 0.6)
    row([(NMOS_SWITCHES + VBN_NMOS, x)], "up", N_LOGIC, 0.6)

    # steering logic
    nmos_logic, pmos_logic = logic_rows()
    row([(nmos_logic, x)], "up", LOGIC_GATES, LOGIC_GAP)
    row([(pmos_logic, x - 0.4)], "down", P_LOGIC, LOGIC_GAP)

    # PMOS steering pairs over the DOWN logic, clear of the up sources' select lines, cascodes above them
    row([(PMOS_SWITCHES, x + 40.0)], "down", P_SWITCH_SOURCES, PMOS_GAP)
    row([(PMOS_CASCODES, x), (VBN_CASCODE, vbn_x)], "up", P_CASCODE_GATES, PMOS_GAP)
    row([(p_rows[0], x), (vbn_rows[0], vbn_x)], "down", [["vdd"], ["pref_m"], ["up1_m"], ["up2_m"], ["bias_m"]],
        PMOS_GAP)
    row([(p_rows[1], x + p_shift), (vbn_rows[1], vbn_x + p_shift)], "up", P_GATES, PMOS_GAP)

    for terminals, below, upper in links:
        connect(terminals, below, upper)
    link(cell, channels, FIRST_LINKS)
    for channel in channels:
        channel.check()

    # one well over every PMOS row and tap
    well = db.Region(cell.begin_shapes_rec(draw.layer(cell, "NWell"))).bbox().to_dtype(cell.layout().dbu)
    draw.box(cell, "NWell", well.left - 0.3, well.bottom - 0.3, well.right + 0.3, well.top + 0.3)
    # the capacitor goes under the vbn branch's PMOS, right of the NMOS rows
    right = max(max(channel.extent(net)[1] for net in channel.spans) for channel in channels[:8])

    # vbn decoupling, its bottom plate on vss
    sources, logic = channels[5], channels[6]
    plate_x, bottom_plate_y, top_plate_y = right + 1.0, sources.y["vss"], logic.y["vbn"]
    island_x = plate_x + 1.5
    sources.spans["vss"].append(plate_x)
    logic.spans["vbn"].append(island_x)
    for via_x, via_y, top in ((plate_x, bottom_plate_y, "Metal5"), (island_x, top_plate_y, "TopMetal1")):
        draw.via(cell, via_x, via_y, "Metal2", top)
        for metal in ("Metal3", "Metal4"):   # pads at the metals' minimum area
            draw.box(cell, metal, via_x - 0.2, via_y - 0.2, via_x + 0.2, via_y + 0.2)
    mim_x, mim_y = island_x + MIM_GAP, top_plate_y + 2.0 - 31.6
    draw.pcell(cell, "cmim", {"w": "31.6u", "l": "31.6u"}, mim_x, mim_y, instance_name="XCVBN")
    draw.wire(cell, "Metal5", plate_x - 0.3, bottom_plate_y, mim_x, bottom_plate_y, 1.0)
    draw.wire(cell, "TopMetal1", island_x - 0.82, top_plate_y, mim_x + 4.0, top_plate_y, 1.64)

    for channel in channels:
        channel.draw(cell)
    draw.close_notches(cell, "Metal2", 0.1)

    ports = {}
    for port in PORTS:
        channel = next(channel for channel in channels if port in channel.spans)
        left, _ = channel.extent(port)
        draw.pin(cell, "Metal2", left + 0.15, channel.y[port], port)
        ports[port] = ("Metal2", left + 0.15, channel.y[port])
    return ports


def main(path="build/gds/cbsc_sources.gds"):
    draw.write("cbsc_sources", draw_sources, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
