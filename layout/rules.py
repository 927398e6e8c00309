import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# SG13G2 layers (layer, datatype) as in the kit's layer properties
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_REACH_UM = 20.0

# rule, layer, space, wider than, parallel run above (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    *[(f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 0.6, 10.0, 10.0) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]


class CheckError(Exception):
    pass


@dataclass
class Violation:
    rule: str
    box: db.DBox
    text: str

    def __str__(self):
        return (f"{self.rule}: {self.text} at ({self.box.left:.3f}, {self.box.bottom:.3f}) "
                f"to ({self.box.right:.3f}, {self.box.top:.3f}) um")


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name is not None:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, name one with --cell")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    return round(microns / layout.dbu)


def markers(layout, rule, polygons, text):
    polygons = polygons.merged()
    return [Violation(rule, polygon.bbox().to_dtype(layout.dbu), text) for polygon in polygons.each()]


# LU.B LATCH-UP

def latchup_violations(layout, top):
    """N+ active in the substrate that lies more than 20 um from every substrate tie (LU.b)."""
    layer = {name: region(layout, top, name)
             for name in ("Activ", "Cont", "nSD.block", "pSD", "NWell", "PWell.block", "DigiSub")}
    if layer["Activ"].is_empty():
        raise CheckError(f"no Activ in {top.name}, so LU.b cannot be checked")

    # derivations as in the kit's deck
    digisub = layer["DigiSub"]
    digisub_gap = digisub - digisub.sized(-to_dbu(layout, 0.001))
    pwell = db.Region(top.bbox()) - layer["PWell.block"] - layer["NWell"] - digisub_gap
    nact_fet = (layer["Activ"] - (layer["pSD"] + layer["nSD.block"])) & pwell
    ptap = layer["Activ"] & layer["pSD"] & pwell

    # The deck counts any pSD active in the substrate as a tie and flags only n+ shapes that touch
    # no tie's 20 um halo. Here a tie needs a contact and every part of the n+ shape must be in reach.
    ties = ptap.interacting(layer["Cont"])
    reach = to_dbu(layout, LATCHUP_REACH_UM)
    circle = db.Polygon.ellipse(db.Box(-reach, -reach, reach, reach), 256)   # radius within 1 nm
    halo = ties.minkowski_sum(circle)
    return markers(layout, "LU.b", nact_fet - halo,
                   f"n+ active more than {LATCHUP_REACH_UM:g} um from a substrate tie")


# WIDE-METAL SPACING

def wide_space_violations(layout, top):
    """Spaces beside wide metal lines under the kit's wide-line spacing (Mn.e, Mn.f, TM2.bR)."""
    metals = {name: region(layout, top, name) for _, name, _, _, _ in WIDE_SPACE_RULES}
    if all(metal.is_empty() for metal in metals.values()):
        raise CheckError(f"no metal in {top.name}, so the wide-metal spacing cannot be checked")
    inductor = region(layout, top, "IND")

    found = []
    for rule, name, space, width, run in WIDE_SPACE_RULES:
        metal = metals[name]
        if metal.is_empty():
            continue
        lines = metal - inductor if name == "TopMetal2" else metal

        # sizing down and up by half the width keeps only parts wider than the width
        half = to_dbu(layout, width / 2)
        wide = lines.sized(-half).sized(half)

        # Unshielded, because a wide line's own edge shields it from its neighbour. The kit's deck
        # checks shielded and so misses two wide lines that are both too close.
        pairs = metal.separation_check(wide, to_dbu(layout, space), False, db.Metrics.Euclidian,
                                       None, to_dbu(layout, run) + 1, None, False)
        found += markers(layout, rule, pairs.polygons(),
                         f"space under {space:g} um beside {name} wider than {width:g} um")
    return found


# INPUT PAIR CENTROID

def instance_names(instance):
    yield instance.cell.name
    for value in instance.properties().values():
        if isinstance(value, str):
            yield value


def centroid(layout, top, prefix):
    """Area-weighted centre of the top cell's instances whose cell name or a property starts with prefix."""
    boxes = [instance.dbbox() for instance in top.each_inst()
             if any(name.startswith(prefix) for name in instance_names(instance))]
    if not boxes:
        raise CheckError(f"no instance named {prefix}* in {top.name}")
    area = sum(box.area() for box in boxes)
    if area == 0:
        raise CheckError(f"the instances named {prefix}* in {top.name} are empty")
    x = sum(box.center().x * box.area() for box in boxes) / area
    y = sum(box.center().y * box.area() for box in boxes) / area
    return db.DPoint(x, y)


def centroid_offset(layout, top, first, second):
    a = centroid(layout, top, first)
    b = centroid(layout, top, second)
    return a, b, math.hypot(a.x - b.x, a.y - b.y)


# COMMAND

def main(argv=None):
    parser = argparse.ArgumentParser(prog="layout.rules",
                                     description="LU.b, wide-metal spacing and pair centroid of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the only top cell)")
    parser.add_argument("--pair", nargs=2, metavar=("A", "B"), help="instance name prefixes of the two halves")
    parser.add_argument("--tolerance", type=float, default=0.01, help="centroid tolerance in um")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.cell)
        latchup = latchup_violations(layout, top)
        spacing = wide_space_violations(layout, top)
        if args.pair:
            a, b, offset = centroid_offset(layout, top, *args.pair)
    except CheckError as error:
        print(f"layout.rules: {error}", file=sys.stderr)
        return 2

    for violation in latchup + spacing:
        print(violation)
    print(f"lu_b_violations = {len(latchup)}")
    print(f"wide_space_violations = {len(spacing)}")
    if args.pair:
        if offset > args.tolerance:
            print(f"centroid: {args.pair[0]} at ({a.x:.3f}, {a.y:.3f}) um, "
                  f"{args.pair[1]} at ({b.x:.3f}, {b.y:.3f}) um, over {args.tolerance:g} um apart")
        print(f"centroid_offset_um = {offset:.4f}")
        print(f"centroid_violations = {int(offset > args.tolerance)}")
    return int(bool(latchup or spacing or (args.pair and offset > args.tolerance)))


if __name__ == "__main__":
    sys.exit(main())
