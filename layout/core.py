import sys
from pathlib import Path

import klayout.db as db

from layout import draw
from layout.comparator import draw_comparator
from layout.control import draw_control
from layout.sources import draw_sources

WIRE = 0.29        # Metal4 and Metal5, as wide as a via pad
PAD = 0.5          # long side of a lone via pad, for the minimum metal area
PITCH = 0.6        # channel track pitch
RAIL = 1.0         # supply rail width
LEFT = -2.0        # core edge with the network's pins
BOTTOM = -2.0      # core edge with the clock and bias pins
STEP = 0.6         # control's edge to its change from Metal5 to Metal4

# PLACEMENT
# The comparator lies over the channel, the sources and the control under it, the control at
# the comparator's output end.

CONTROL_X = 120.0

# CHANNEL
# Metal5 tracks from the bottom up. The supply rails are wider. vdd lies above vbn because the
# comparator's inn drop and the sources' vbn drop share an x.

TRACKS = ["vout", "vcm", "late", "vss", "s", "e1u", "e2u", "e1d", "e2d", "vbn", "vth", "vdd",
          "en1", "en23", "outp", "outn"]
RAILS = {"vss", "vdd"}
LEFT_PINS = {"vout", "vcm", "late", "vss", "vdd"}

# DROPS
# A drop takes a net from a point on the leaf's own track (x, y in the leaf, the track's layer)
# to the channel, or to the bottom edge. Each point was chosen where the via stack and the line
# above or below it clear the leaf's other nets.

SOURCES_DROPS = [
    ("s", 3.545, 45.42, "Metal2", "channel"),
    ("vss", 5.97, 39.62, "Metal2", "channel"),
    ("vout", 13.09, 30.6, "Metal2", "channel"),
    ("e2u", 14.835, 34.62, "Metal2", "channel"),
    ("vcm", 16.0, 30.1, "Metal2", "channel"),
    ("e1u", 21.685, 33.62, "Metal2", "channel"),
    ("vth", 22.6, 29.1, "Metal2", "channel"),
    ("vdd", 24.5, 29.6, "Metal2", "channel"),
    ("e1d", 26.095, 34.12, "Metal2", "channel"),
    ("e2d", 33.475, 35.12, "Metal2", "channel"),
    ("vbn", 39.6, 31.1, "Metal2", "channel"),
    ("iref", 5.6, 0.5, "Metal2", "bottom"),
]

COMPARATOR_DROPS = [
    ("vss", 0.34, -1.42, "Metal2", "channel"),
    ("vbn", 2.17, -0.92, "Metal2", "channel"),
    ("en1", 8.055, -1.92, "Metal2", "channel"),
    ("vth", 22.1, 19.12, "Metal2", "channel"),
    ("vdd", 27.37, 31.265, "Metal2", "channel"),   # inn
    ("vdd", 38.2, 19.62, "Metal2", "channel"),
    ("en23", 45.0, -1.92, "Metal2", "channel"),
    ("outp", 67.5, 9.6, "Metal2", "channel"),
    ("outn", 70.4, 10.1, "Metal2", "channel"),
]

# The control's own Metal4 fills its area, so its drops rise on Metal5 and turn to Metal4 above
# it. en1 jogs left to clear e2d.
CONTROL_DROPS = [
    ("outn", 1.785, 9.25, "Metal3", "channel"),
    ("outp", 4.245, 6.25, "Metal3", "channel"),
    ("vss", 6.5, 23.91, "Metal3", "channel"),
    ("vdd", 8.3, 18.535, "Metal2", "channel"),
    ("e1u", 11.97, 18.33, "Metal3", "channel"),
    ("e1d", 13.89, 18.33, "Metal3", "channel"),
    ("en1", 15.43, 16.33, "Metal3", "channel", 14.65),
    ("e2d", 15.76, 17.33, "Metal3", "channel"),
    ("e2u", 17.78, 18.33, "Metal3", "channel"),
    ("en23", 20.275, 16.33, "Metal3", "channel"),
    ("late", 29.77, 28.91, "Metal3", "channel"),
    ("s", 34.3, 23.41, "Metal3", "channel"),
    ("phi2", 0.83, 1.5, "Metal3", "bottom"),
    ("phi1", 1.77, 5.25, "Metal3", "bottom"),
]

LAYERS = ["Metal2", "Metal3", "Metal4", "Metal5"]


def stack(cell, x, y, bottom, top):
    """Vias from layer bottom up to layer top at (x, y). The pads between are drawn long in y, so that
    a lone pad meets the minimum metal area."""
    first, last = LAYERS.index(bottom), LAYERS.index(top)
    for lower, upper in zip(LAYERS[first:last], LAYERS[first + 1:last + 1]):
        draw.via(cell, x, y, lower, upper)
        if upper != top:
            draw.box(cell, upper, x - WIRE / 2, y - PAD / 2, x + WIRE / 2, y + PAD / 2)


def leaf(layout, name, function):
    """Draw a leaf into its own cell and drop its pin labels, so that only the core's name the nets."""
    cell = layout.create_cell(name)
    function(cell)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (draw.PIN, draw.TEXT):
            cell.shapes(index).clear()
    return cell


def place(core, cell, x, y):
    core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell.dbbox().moved(x, y)


def track_ys(bottom):
    ys, y = {}, bottom
    for net in TRACKS:
        width = RAIL if net in RAILS else WIRE
        y += width / 2
        ys[net] = y
        y += width / 2 + PITCH - WIRE
    return ys, y


def draw_core(core):
    layout = core.layout()
    sources = leaf(layout, "cbsc_sources", draw_sources)
    control = leaf(layout, "cbsc_control", draw_control)
    comparator = leaf(layout, "cbsc_comparator", draw_comparator)

    # leaves
    sources_box = place(core, sources, 0.0, 0.0)
    control_y = sources_box.top - control.dbbox().top
    control_box = place(core, control, CONTROL_X, control_y)
    ys, channel_top = track_ys(max(sources_box.top, control_box.top) + 2 * STEP + WIRE)
    comparator_y = channel_top + 1.0 - comparator.dbbox().bottom
    comparator_box = place(core, comparator, 0.0, comparator_y)

    spans = {net: [LEFT] if net in LEFT_PINS else [] for net in TRACKS}
    bottom_pins = []

    # sources and comparator: Metal4 straight to the track
    for drops, dx, dy in ((SOURCES_DROPS, 0.0, 0.0), (COMPARATOR_DROPS, 0.0, comparator_y)):
        for net, x, y, layer, route in drops:
            x, y = x + dx, y + dy
            stack(core, x, y, layer, "Metal4")
            end = ys[net] if route == "channel" else BOTTOM
            draw.wire(core, "Metal4", x, y, x, end, WIRE)
            if route == "channel":
                draw.via(core, x, end, "Metal4", "Metal5")
                spans[net].append(x)
            else:
                bottom_pins.append((net, x))

    # control: Metal5 out of the leaf, Metal4 beyond it
    for net, x, y, layer, route, *jog in CONTROL_DROPS:
        x, y = x + CONTROL_X, y + control_y
        stack(core, x, y, layer, "Metal5")
        if jog:
            draw.wire(core, "Metal5", x, y, jog[0] + CONTROL_X, y, WIRE)
            x = jog[0] + CONTROL_X
        turn = control_box.top + STEP if route == "channel" else control_box.bottom - STEP
        draw.wire(core, "Metal5", x, y, x, turn, WIRE)
        draw.via(core, x, turn, "Metal4", "Metal5")
        end = ys[net] if route == "channel" else BOTTOM
        draw.wire(core, "Metal4", x, turn, x, end, WIRE)
        if route == "channel":
            draw.via(core, x, end, "Metal4", "Metal5")
            spans[net].append(x)
        else:
            bottom_pins.append((net, x))

    # channel tracks
    for net in TRACKS:
        width = RAIL if net in RAILS else WIRE
        draw.wire(core, "Metal5", min(spans[net]) - WIRE / 2, ys[net], max(spans[net]) + WIRE / 2, ys[net], width)

    # vx leaves the comparator's input pair along Metal5 to the network's edge
    vx_x, vx_y = 24.6, comparator_y + 20.62
    stack(core, vx_x, vx_y, "Metal2", "Metal5")
    draw.wire(core, "Metal5", LEFT, vx_y, vx_x + WIRE / 2, vx_y, WIRE)

    # pins
    draw.pin(core, "Metal5", LEFT + 0.15, vx_y, "vx")
    for net in sorted(LEFT_PINS):
        draw.pin(core, "Metal5", LEFT + 0.15, ys[net], net)
    for net, x in bottom_pins:
        draw.pin(core, "Metal4", x, BOTTOM + 0.15, net)

    for name in ("Metal4", "Metal5"):
        draw.close_notches(core, name, 0.21)
    return comparator_box


def main(path="build/gds/cbsc_core.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    core = layout.create_cell("cbsc_core")
    draw_core(core)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    box = core.dbbox()
    print(f"{path}: cbsc_core {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
