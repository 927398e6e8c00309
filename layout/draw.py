import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25   # datatypes of pin shapes and their labels, as in the kit's standard cells

# cut, lower layer, upper layer, size, lower and upper enclosure (um)
CUTS = [
    ("Cont", "GatPoly", "Metal1", 0.16, 0.07, 0.05),
    ("Via1", "Metal1", "Metal2", 0.19, 0.05, 0.05),
    ("Via2", "Metal2", "Metal3", 0.19, 0.05, 0.05),
    ("Via3", "Metal3", "Metal4", 0.19, 0.05, 0.05),
    ("Via4", "Metal4", "Metal5", 0.19, 0.05, 0.05),
    ("TopVia1", "Metal5", "TopMetal1", 0.42, 0.1, 0.61),   # TopMetal1 pad at its minimum width of 1.64 um
]


def library():
    """Register the kit's PCell library SG13_dev, as the kit's KLayout macros do at start-up."""
    if "SG13_dev" in db.Library.library_names():
        return
    root = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
    if not os.path.isdir(root):
        raise RuntimeError(f"no KLayout PCells of ihp-sg13g2 at {root}")
    sys.path[:0] = [root, os.path.join(root, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401  registers the library on import
    if "SG13_dev" not in db.Library.library_names():
        raise RuntimeError("the kit's PCell library SG13_dev did not load")


def layer(cell, name, datatype=None):
    number, drawing = LAYERS[name]
    return cell.layout().layer(number, drawing if datatype is None else datatype)


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell, name)).insert(db.DBox(left, bottom, right, top))


def pcell(cell, name, params, x, y, rotation=0, instance_name=None):
    """Place one SG13_dev PCell with string parameters ('2u'); rotation in multiples of 90 degrees."""
    library()
    variant = cell.layout().create_cell(name, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    transform = db.DCplxTrans(1, rotation, False, x, y)
    instance = cell.insert(db.DCellInstArray(variant.cell_index(), transform))
    if instance_name:
        instance.set_property(1, instance_name)
    return instance


def wire(cell, name, x1, y1, x2, y2, width):
    """A straight horizontal or vertical segment, its ends at the given points."""
    if x1 != x2 and y1 != y2:
        raise ValueError(f"wire on {name} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")
    half = width / 2
    if y1 == y2:
        box(cell, name, min(x1, x2), y1 - half, max(x1, x2), y1 + half)
    else:
        box(cell, name, x1 - half, min(y1, y2), x1 + half, max(y1, y2))


def via(cell, x, y, bottom, top):
    """Cuts and square pads from layer bottom up to layer top, centred at (x, y)."""
    names = [cut[1] for cut in CUTS] + [CUTS[-1][2]]
    first, last = names.index(bottom), names.index(top)
    for cut, lower, upper, size, below, above in CUTS[first:last]:
        for name, half in ((cut, size / 2), (lower, size / 2 + below), (upper, size / 2 + above)):
            box(cell, name, x - half, y - half, x + half, y + half)


def pin(cell, name, x, y, text, half=0.1):
    """A pin square and its label at (x, y), on a port's drawn metal."""
    cell.shapes(layer(cell, name, PIN)).insert(db.DBox(x - half, y - half, x + half, y + half))
    cell.shapes(layer(cell, name, TEXT)).insert(db.DText(text, x, y))


def cut(cell, name, x, y):
    """A single cut centred at (x, y), its pads left to the wires that meet there."""
    half = next(size for cut, _, _, size, _, _ in CUTS if cut == name) / 2
    box(cell, name, x - half, y - half, x + half, y + half)


def spread(counts):
    """Unit names in an order that spreads each device's units evenly over the row, for a dict {name: units}.
    Each unit sits at its own device's evenly spaced position, so every device's centroid is the row's centre."""
    order = list(counts)
    units = [((index + 0.5) / count, order.index(name), name) for name, count in counts.items() for index in range(count)]
    return [name for _, _, name in sorted(units)]


def close_notches(cell, name, gap):
    """Fill the gaps and notches narrower than gap between the cell's own shapes on a layer, such as the
    step where a via pad stands 15 nm beside its narrower track."""
    shapes = cell.shapes(layer(cell, name))
    drawn = db.Region(shapes).merged()
    half = round(gap / 2 / cell.layout().dbu)
    shapes.insert(drawn.sized(half).sized(-half) - drawn)


def share(counts, rows):
    """Split each device's units over rows, as evenly as whole units allow. A unit left over goes to the row
    with the fewest units so far, the middle rows first, so that the rows stay equally long."""
    preference = sorted(range(rows), key=lambda row: abs(row - (rows - 1) / 2))
    totals = [0] * rows
    shares = [{} for _ in range(rows)]
    for name, count in counts.items():
        for row in range(rows):
            shares[row][name] = count // rows
            totals[row] += count // rows
        for _ in range(count % rows):
            row = min(preference, key=lambda row: (totals[row] + (shares[row][name] > count // rows) * rows * count,
                                                   preference.index(row)))
            shares[row][name] += 1
            totals[row] += 1
    return shares


def write(name, function, path):
    """Draw a top cell with function(cell) into a new layout and write it as GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    function(cell)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{path}: {name} {box.width():.2f} x {box.height():.2f} um")
