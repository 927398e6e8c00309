#!/usr/bin/env python3
"""Place a flat SPICE subcircuit of kit devices as an xschem schematic.

Every device pin gets a net label, so the schematic netlists exactly as the
SPICE did. A trailing '; text' on a device line is drawn beside it, and a
'* text' line before a group of devices is drawn above the group.
"""

import argparse
import re
import sys
from pathlib import Path

SYMBOLS = {
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", ["c0", "c1"]),
    "rppd": ("sg13g2_pr/rppd.sym", ["P", "M"]),
}

# pin offsets of the kit's symbols, in xschem units
PIN_OFFSETS = {
    "sg13_lv_nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "sg13_lv_pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "cap_cmim": {"c0": (0, -30), "c1": (0, 30)},
    "cparasitic": {"c0": (0, -30), "c1": (0, 30)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
}

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
COLUMN_PITCH = 560
ROW_PITCH = 140
ROWS = 12


class PlacementError(Exception):
    pass


def parse(text):
    """Return (name, ports, directions, items) of the one subcircuit in the text."""
    name, ports, directions, items = None, [], {}, []
    joined = re.sub(r"\n\+", " ", text)
    for number, raw in enumerate(joined.split("\n"), 1):
        line = raw.strip()
        if not line:
            continue
        if line.lower().startswith(".subckt"):
            words = line.split()
            name, ports = words[1], words[2:]
            continue
        if line.lower().startswith(".ends"):
            break
        if name is None:
            continue
        if line.startswith("*"):
            body = line.lstrip("*").strip()
            match = re.match(r"(in|out):\s*(.*)", body)
            if match:
                for port in match[2].split():
                    directions[port] = match[1]
            elif body:
                items.append(("group", body))
            continue
        device, _, reason = line.partition(";")
        words = device.split()
        if not words[0].upper().startswith("X"):
            raise PlacementError(f"line {number}: only kit subcircuits (X...) are placed: {line}")
        model = next((word for word in words[1:] if word in SYMBOLS), None)
        if model is None:
            raise PlacementError(f"line {number}: no known kit device in: {line}")
        at = words.index(model)
        nodes, params = words[1:at], words[at + 1:]
        pins = SYMBOLS[model][1]
        body = None
        if model == "rppd":
            if len(nodes) != 3:
                raise PlacementError(f"line {number}: rppd takes two pins and a body node")
            nodes, body = nodes[:2], nodes[2]
        if len(nodes) != len(pins):
            raise PlacementError(f"line {number}: {model} takes {len(pins)} nodes, got {len(nodes)}")
        settings = dict(word.split("=", 1) for word in params)
        if "m" in settings and model not in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd"):
            raise PlacementError(f"line {number}: m= is kept for kit devices")
        items.append(("device", words[0], model, dict(zip(pins, nodes)), body, settings, reason.strip()))
    if name is None:
        raise PlacementError("no .subckt found")
    return name, ports, directions, items


def attributes(instance, model, body, settings):
    values = {"name": instance[1:] if instance[0] in "Xx" else instance, "model": model, "spiceprefix": "X"}
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        values |= {"l": settings.get("l", "0.13u"), "w": settings.get("w", "0.15u"), "ng": settings.get("ng", "1"), "m": settings.get("m", "1")}
    elif model == "cap_cmim":
        values |= {"w": settings["w"], "l": settings["l"], "m": settings.get("m", "1")}
    elif model == "rppd":
        values |= {"w": settings["w"], "l": settings["l"], "b": settings.get("b", "0"), "m": settings.get("m", "1"), "body": body}
    elif model == "cparasitic":
        values |= {"C": settings.get("C", settings.get("c"))}
    return " ".join(f"{key}={value}" for key, value in values.items())


def place(name, ports, directions, items):
    lines = [HEADER.rstrip("\n"), "T {Placed by tools/place_schematic.py} -200 -480 0 0 0.3 0.3 {}"]
    pin_symbol = {"in": "ipin.sym", "out": "opin.sym"}
    for index, port in enumerate(ports):
        symbol = pin_symbol.get(directions.get(port), "iopin.sym")
        lines.append(f"C {{{symbol}}} -200 {index * 20 - 400} 0 0 {{name=p{index + 1} lab={port}}}")
    label, slot = 0, 0
    for item in items:
        column, row = divmod(slot, ROWS)
        x, y = column * COLUMN_PITCH, row * ROW_PITCH - 400
        if item[0] == "group":
            if row:
                slot += 1
                column, row = divmod(slot, ROWS)
                x, y = column * COLUMN_PITCH, row * ROW_PITCH - 400
            text = item[1].replace("{", "(").replace("}", ")")
            lines.append(f"T {{{text}}} {x - 60} {y - 20} 0 0 0.4 0.4 {{}}")
            slot += 1
            continue
        _, instance, model, nets, body, settings, reason = item
        lines.append(f"C {{{SYMBOLS[model][0]}}} {x} {y} 0 0 {{{attributes(instance, model, body, settings)}}}")
        for pin, net in nets.items():
            dx, dy = PIN_OFFSETS[model][pin]
            label += 1
            flip = " 0 1" if dx < 0 else " 0 0"
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy}{flip} {{name=l{label} lab={net}}}")
        if reason:
            text = reason.replace("{", "(").replace("}", ")")
            lines.append(f"T {{{text}}} {x + 90} {y - 10} 0 0 0.25 0.25 {{}}")
        slot += 1
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spice", type=Path)
    parser.add_argument("schematic", type=Path)
    args = parser.parse_args(argv)
    try:
        name, ports, directions, items = parse(args.spice.read_text())
    except PlacementError as error:
        sys.exit(f"{args.spice}: {error}")
    if args.schematic.stem != name:
        sys.exit(f"{args.schematic}: the file must be named after the subcircuit {name}")
    args.schematic.write_text(place(name, ports, directions, items))


if __name__ == "__main__":
    main()
