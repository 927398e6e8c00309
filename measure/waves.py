"""Waveforms and logs written by one ngspice run, read with every check that makes them trustworthy."""

import math
import os
import re
import sys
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
    if start is not None and not Path(start).is_file():
        raise MeasureError(f"{start}: missing, so the age of {path.name} can't be checked")
    if start is not None and path.stat().st_mtime < Path(start).stat().st_mtime:
        raise MeasureError(f"{path}: older than {Path(start).name}, so not from this run")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path}: ends inside a line, so it was cut short")
    lines = text.split("\n")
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
    step = np.diff(data[:, header.index("time")])
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # ngspice may print a breakpoint time more than once while it settles
    # there; the last row at that time is the accepted one.
    data = data[np.append(step > 0, True)]
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two distinct times")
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


def logic_threshold(table):
    """Half of vdd: from $SIGNOFF_VDD when set, else from the highest phi2."""
    setting = os.environ.get("SIGNOFF_VDD")
    if setting is not None:
        try:
            vdd = float(setting)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD = {setting!r} is not a number") from None
    else:
        vdd = float(np.max(table["phi2"]))
    if not vdd > 0:
        raise MeasureError(f"no logic level: vdd is {vdd:g} V")
    return vdd / 2


def phi2_pulses(table, threshold, path="table"):
    """(rise, fall) of every phi2 pulse that lies whole in the table."""
    time, phi2 = table["time"], table["phi2"]
    rises = crossings(time, phi2, threshold, +1)
    falls = crossings(time, phi2, threshold, -1)
    if not len(rises) or not len(falls):
        raise MeasureError(f"{path}: phi2 never crosses {threshold:.3g} V both ways")
    falls = falls[falls > rises[0]]
    rises = rises[rises < falls[-1]] if len(falls) else rises[:0]
    if len(rises) != len(falls) or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise MeasureError(f"{path}: phi2 rises {len(rises)} and falls {len(falls)} times out of turn")
    return np.column_stack([rises, falls])


def phi2_periods(table, threshold, path="table"):
    """(rise, fall, end) of every whole phi2 period: from a rise, through its fall, to the next rise.

    The last rise counts when the table runs on for a median period after it.
    """
    pulses = phi2_pulses(table, threshold, path)
    if len(pulses) < 2:
        raise MeasureError(f"{path}: {len(pulses)} whole phi2 pulses, so no clock period")
    rises = pulses[:, 0]
    period = float(np.median(np.diff(rises)))
    ends = np.append(rises[1:], rises[-1] + period)
    whole = ends <= table["time"][-1] * (1 + 1e-6)
    return np.column_stack([pulses, ends])[whole]


def hold_steps(table, periods, threshold, lead, late_delay, path="table"):
    """Largest |vout(t) - vout(phi2 fall - lead)| from there to the next phi2 rise - lead, for each whole
    period whose late flag is low.

    periods are rows of phi2_periods. The late flag is read late_delay after phi2 falls. The whole
    window counts, so a step at phi2's fall that a later clock edge takes back still shows.
    """
    time, vout = table["time"], table["vout"]
    late = sample(time, table["late"], periods[:, 1] + late_delay) > threshold
    held = periods[~late]
    if not len(held):
        raise MeasureError(f"{path}: no whole period with its late flag low, so no held output to measure")
    steps = []
    for _, fall, end in held:
        start, stop = fall - lead, end - lead
        inside = (time > start) & (time < stop)
        window = np.concatenate([sample(time, vout, [start, stop]), vout[inside]])
        steps.append(np.max(np.abs(window - window[0])))
    return np.array(steps)


def run(name, measure, argv=None):
    """Print the figures of measure(run folder); a MeasureError ends the process with its message."""
    try:
        figures = measure(run_folder(sys.argv[1:] if argv is None else argv))
    except MeasureError as error:
        sys.exit(f"{name}: {error}")
    report(figures)
