"""Waveforms and logs written by one ngspice run, read with every check that makes them trustworthy."""

import math
import os
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or log that can't give a figure: missing, cut short, garbled or from another run."""


def run_folder(argv=None):
    """The run folder: the first argument, else $SIGNOFF_DIR."""
    if argv:
        return Path(argv[0])
    if "SIGNOFF_DIR" not in os.environ:
        raise MeasureError("no run folder: pass one or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"])


def read_table(path, names, start=None):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) as {name: array}.

    names are the vectors that must be there, in any order, besides time.
    start is a file that the same run wrote before this one (its deck); the
    table must not be older, so a file left by an earlier run is refused.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    if start is not None and path.stat().st_mtime < Path(start).stat().st_mtime:
        raise MeasureError(f"{path}: older than {Path(start).name}, so not from this run")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line is not a header that starts with time")
    wanted = ["time", *names]
    missing = [name for name in wanted if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, the header {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    time = data[:, header.index("time")]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise monotonically")
    return {name: data[:, header.index(name)] for name in wanted}


def require_span(table, end, path="table"):
    """Refuse a table that stops before the time end, as a run cut short does."""
    last = table["time"][-1]
    if last < end * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {last:.4g} s, before {end:.4g} s")


def logged_values(path, names):
    """{name: float} of lines 'name = value' in a run log. Each name must be printed exactly once and be a number."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        failed = re.search(rf"(?im)^\s*(?:error:\s*measure\s+{name}\b|\.?meas\w*\s+\w+\s+{name}\b.*failed)", text)
        if failed:
            raise MeasureError(f"{path}: the measure {name} failed in this run")
        hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if len(hits) != 1:
            raise MeasureError(f"{path}: {name} printed {len(hits)} times, expected once")
        try:
            value = float(hits[0].rstrip(","))
        except ValueError:
            raise MeasureError(f"{path}: {name} = {hits[0]} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {name} is {value}")
        found[name] = value
    return found


def crossings(time, values, level, direction):
    """Times where values cross level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, values, at):
    """values interpolated at the times at, which must lie inside the table."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(at, time, values)


def report(figures):
    """Print figures as 'name = value' for signoff."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
