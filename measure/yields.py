"""Yield of each row over the samples of a signoff sim run, from its spec/values.csv."""

import argparse
import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

from measure.waves import MeasureError

SAMPLE = re.compile(r"^(?P<place>.*?)\s*sample (?P<sample>\d+)$")


def limits(paths):
    """{row: (min, max, unit)} of every [[spec]] row in the configuration files."""
    rows = {}
    for path in paths:
        with open(path, "rb") as file:
            for row in tomllib.load(file).get("spec", []):
                rows[row["name"]] = (row.get("min"), row.get("max"), row.get("unit", ""))
    return rows


def read_values(path, bounds):
    """{(row, place): [(sample, value)]} of the sampled lines of values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    groups = {}
    with open(path, newline="") as file:
        table = csv.DictReader(file)
        if table.fieldnames is None or not {"row", "where", "value"} <= set(table.fieldnames):
            raise MeasureError(f"{path}: no row, where and value columns")
        for line, entry in enumerate(table, start=2):
            match = SAMPLE.match(entry["where"] or "")
            if not match:
                continue
            if entry["row"] not in bounds:
                raise MeasureError(f"{path}: line {line}: row {entry['row']} has no limit in the configuration")
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: line {line}: value {entry['value']!r} is not a number") from None
            groups.setdefault((entry["row"], match["place"]), []).append((int(match["sample"]), value))
    if not groups:
        raise MeasureError(f"{path}: no sampled figure")
    return groups


def require_samples(groups, count):
    """A run that gave no value leaves a gap in its place's samples, which fails here."""
    for (row, place), samples in sorted(groups.items()):
        numbers = sorted(sample for sample, _ in samples)
        if numbers != list(range(1, count + 1)):
            missing = sorted(set(range(1, count + 1)) - set(numbers))
            raise MeasureError(f"{row} at {place}: {len(numbers)} samples, {count} expected"
                               + (f"; no value from sample {', '.join(map(str, missing[:10]))}" if missing else ""))


def summary(groups, bounds):
    """One line for each row and place: samples met, the worst figure and its sample."""
    lines = []
    for (row, place), samples in sorted(groups.items()):
        low, high, unit = bounds[row]

        def shortfall(value):
            """How far value falls short of its limits; negative while it meets them."""
            over = value - high if high is not None else -float("inf")
            under = low - value if low is not None else -float("inf")
            return max(over, under)

        met = sum(1 for _, value in samples if shortfall(value) <= 0)
        sample, value = max(samples, key=lambda item: shortfall(item[1]))
        limit = " and ".join(text for text in (f"at least {low:g}" if low is not None else "",
                                              f"at most {high:g}" if high is not None else "") if text)
        unit = f" {unit}" if unit else ""
        lines.append(f"{row} at {place} ({limit}{unit}): {met} of {len(samples)} samples met, "
                     f"worst {value:g}{unit} in sample {sample}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values")
    parser.add_argument("config", nargs="+")
    parser.add_argument("--command", required=True)
    parser.add_argument("--samples", type=int, help="samples that every row and place must have, numbered from 1")
    arguments = parser.parse_args(argv)
    try:
        bounds = limits(arguments.config)
        groups = read_values(arguments.values, bounds)
        if arguments.samples is not None:
            require_samples(groups, arguments.samples)
        lines = summary(groups, bounds)
    except MeasureError as error:
        sys.exit(f"yields: {error}")
    print(f"Monte Carlo yields from `{arguments.command}`, run on {datetime.date.today().isoformat()}")
    print("Figures from the schematic, fixed seeds; every sample is listed in the run's spec/values.csv.")
    print()
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
