import sys

import klayout.db as db

from layout import draw
from layout.comparator import draw_comparator
from layout.control import draw_control
from layout.sources import draw_sources

WIRE = 0.29        # Metal4 and Metal5, as wide as a via pad
PAD = 0.5          # long side of a lone via pad, for the minimum metal area
PITCH = 0.6        # channel track pitch
RAIL = 1.0         # supply rail width
LEFT = -2.0        # core edge with the supply, vout, vcm, en1 and late pins
BOTTOM = -2.0      # core edge with the clock and bias pins
STEP = 0.6         # control's edge to its change from Metal5 to Metal4

# PLACEMENT
# The control sits between the sources' steering inputs and the comparator's outputs, so the
# nets that time a transfer stay short. The comparator is mirrored to bring its outputs over the
# control and its input to the far edge, away from them.

SOURCES_X = 44.0       # 2 um clear of the control
CONTROL_TOP = 41.0

# CHANNELS
# Metal5 tracks from the bottom up: the steering channel just over the control, and the main
# channel between the sources and the comparator, whose supply rails are wider.

STEERING = ["e2u", "e2d", "e1d", "e1u", "s"]
MAIN = ["vout", "vcm", "late", "vss", "vbn", "vth", "vdd", "en1", "en23", "outp", "outn"]
RAILS = {"vss", "vdd"}
LEFT_PINS = {"vout", "vcm", "late", "vss", "vdd", "en1"}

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
VX = (24.6, 20.62)   # on the input pair's inp track

# The control's own Metal4 fills its area, so its drops rise on Metal5 and turn to Metal4 above
# it. outp and outn rise side by side to the main channel, so vss rises between them: 0.65 um apart
# they coupled by 14 fF.
CONTROL_DROPS = [
    ("outn", 1.85, 7.75, "Metal3", "channel"),
    ("vss", 2.9, 23.91, "Metal3", "channel"),
    ("outp", 5.17, 6.75, "Metal3", "channel"),
    ("vdd", 10.3, 17.83, "Metal3", "channel"),
    ("e1u", 16.44, 18.33, "Metal3", "channel"),
    ("en1", 17.73, 16.33, "Metal3", "channel"),
    ("e1d", 19.1, 18.33, "Metal3", "channel"),
    ("en23", 20.28, 17.33, "Metal3", "channel"),
    ("e2d", 22.1, 18.33, "Metal3", "channel"),
    ("e2u", 24.98, 18.33, "Metal3", "channel"),
    ("s", 30.03, 26.41, "Metal3", "channel"),
    ("late", 40.33, 23.41, "Metal3", "channel"),
    ("phi2", 3.4, 7.25, "Metal3", "bottom"),
    ("phi1", 18.2, 8.75, "Metal3", "bottom"),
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


def land(core, span, x, y):
    """A drop's via onto its track, unless another of the net lands close enough to share its cut."""
    if all(abs(x - other) >= 0.5 for other in span):
        draw.via(core, x, y, "Metal4", "Metal5")
    span.append(x)


def leaf(layout, name, function):
    """Draw a leaf into its own cell and drop its pin labels, so that only the core's name the nets."""
    cell = layout.create_cell(name)
    function(cell)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (draw.PIN, draw.TEXT):
            cell.shapes(index).clear()
    return cell


def place(core, cell, transform):
    core.insert(db.DCellInstArray(cell.cell_index(), transform))
    return cell.dbbox().transformed(transform)


def track_ys(nets, bottom):
    ys, y = {}, bottom
    for net in nets:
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
    at_sources = db.DTrans(SOURCES_X, 0.0)
    at_control = db.DTrans(0.0, CONTROL_TOP - control.dbbox().top)
    sources_box = place(core, sources, at_sources)
    control_box = place(core, control, at_control)
    ys, steering_top = track_ys(STEERING, control_box.top + 2 * STEP + WIRE)
    main_ys, channel_top = track_ys(MAIN, max(sources_box.top, steering_top) + 2 * STEP + WIRE)
    ys.update(main_ys)
    outline = comparator.dbbox()
    at_comparator = db.DTrans(db.DTrans.M90, db.DVector(outline.right + outline.left, channel_top + 1.0 - outline.bottom))
    comparator_box = place(core, comparator, at_comparator)

    spans = {net: [LEFT] if net in LEFT_PINS else [] for net in ys}
    bottom_pins = []

    def finish(net, x, y, route):
        """Metal4 from (x, y) to the net's track, or to the bottom edge."""
        end = ys[net] if route == "channel" else BOTTOM
        draw.wire(core, "Metal4", x, y, x, end, WIRE)
        if route == "channel":
            land(core, spans[net], x, end)
        else:
            bottom_pins.append((net, x))

    # sources and comparator: Metal4 straight to the track
    for drops, transform in ((SOURCES_DROPS, at_sources), (COMPARATOR_DROPS, at_comparator)):
        for net, x, y, layer, route in drops:
            point = transform * db.DPoint(x, y)
            stack(core, point.x, point.y, layer, "Metal4")
            finish(net, point.x, point.y, route)

    # control: Metal5 out of the leaf, Metal4 beyond it
    for net, x, y, layer, route in CONTROL_DROPS:
        point = at_control * db.DPoint(x, y)
        stack(core, point.x, point.y, layer, "Metal5")
        turn = control_box.top + STEP if route == "channel" else control_box.bottom - STEP
        draw.wire(core, "Metal5", point.x, point.y, point.x, turn, WIRE)
        draw.via(core, point.x, turn, "Metal4", "Metal5")
        finish(net, point.x, turn, route)

    # channel tracks
    for net, y in ys.items():
        # at least 0.5 um long, for the Metal5 minimum area
        left, right = min(spans[net]), max(spans[net])
        end = max(WIRE / 2, (0.5 - (right - left)) / 2)
        draw.wire(core, "Metal5", left - end, y, right + end, y, RAIL if net in RAILS else WIRE)

    # vx leaves the comparator's input pair along Metal5 to the far edge
    point = at_comparator * db.DPoint(*VX)
    right = comparator_box.right + 1.0
    stack(core, point.x, point.y, "Metal2", "Metal5")
    draw.wire(core, "Metal5", point.x - WIRE / 2, point.y, right, point.y, WIRE)

    # pins
    draw.pin(core, "Metal5", right - 0.15, point.y, "vx")
    for net in sorted(LEFT_PINS):
        draw.pin(core, "Metal5", LEFT + 0.15, ys[net], net)
    for net, x in bottom_pins:
        draw.pin(core, "Metal4", x, BOTTOM + 0.15, net)

    for name in ("Metal4", "Metal5"):
        draw.close_notches(core, name, 0.21)


def main(path="build/gds/cbsc_core.gds"):
    draw.write("cbsc_core", draw_core, path)


if __name__ == "__main__":
    main(*sys.argv[1:])
