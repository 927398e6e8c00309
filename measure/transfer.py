import sys

import numpy as np

from measure import waves
from measure.waves import MeasureError

LATE_DELAY = 20e-9  # late is read this long after phi2 falls
UNFINISHED_NS = 100.0
SHORTEST_FINE = 0.1e-9
SLOPE_WINDOW = 1e-9
RETRACE_TIME = 0.3e-9
FEWEST_CYCLES = 30
LOGIC = ["s", "e1u", "e1d", "e2u", "e2d"]


class Edges:
    """Rising and falling crossings of one logic column, and its level at any time."""

    def __init__(self, table, name, threshold):
        self.time, self.values, self.threshold = table["time"], table[name], threshold
        self.rises = waves.crossings(self.time, self.values, threshold, +1)
        self.falls = waves.crossings(self.time, self.values, threshold, -1)

    def high(self, at):
        return bool(waves.sample(self.time, self.values, at)[0] > self.threshold)

    def first_fall(self, after, before):
        found = self.falls[(self.falls > after) & (self.falls < before)]
        return found[0] if len(found) else None

    def last_rise(self, after, before):
        found = self.rises[(self.rises > after) & (self.rises < before)]
        return found[-1] if len(found) else None


def judge(rise, fall, end, edges, vx, time):
    """(transfer time in s, None) of a finished transfer, else (None, the reason)."""
    s_fall = edges["s"].first_fall(rise, end)
    if s_fall is None:
        return None, "s never falls"
    if s_fall >= fall:
        return None, "s falls after phi2"

    # FINE PHASE
    fine = [name for name in ("e2u", "e2d") if edges[name].high(s_fall - SHORTEST_FINE / 2)]
    if len(fine) != 1:
        return None, "no fine phase" if not fine else "e2u and e2d both high"
    fine = fine[0]
    fine_start = edges[fine].last_rise(rise, s_fall)
    if fine_start is None:
        fine_start = rise
    if s_fall - fine_start < SHORTEST_FINE:
        return None, f"fine phase of {(s_fall - fine_start) * 1e9:.3g} ns"

    # COARSE PHASE
    coarse = [(edges[name].last_rise(rise, fine_start), name) for name in ("e1u", "e1d")]
    coarse = [(start, name) for start, name in coarse if start is not None]
    if not coarse:
        return None, "no coarse phase"
    coarse_start, coarse_name = max(coarse)
    if coarse_name[-1] == fine[-1]:
        return None, f"{coarse_name} followed by {fine}"
    coarse_fall = edges[coarse_name].first_fall(coarse_start, fine_start)
    coarse_end = fine_start if coarse_fall is None else coarse_fall
    window_start = max(coarse_end - SLOPE_WINDOW, coarse_start)
    if coarse_end <= window_start:
        return None, "coarse phase of no length"

    # RETRACE
    at = waves.sample(time, vx, [window_start, coarse_end, fine_start, s_fall])
    slope = abs(at[1] - at[0]) / (coarse_end - window_start)
    retrace = (at[3] - at[2]) if fine == "e2u" else (at[2] - at[3])
    if retrace < slope * RETRACE_TIME:
        return None, f"vx retraces {retrace * 1e3:.3g} mV in the fine phase, {slope * RETRACE_TIME * 1e3:.3g} mV needed"
    return s_fall - rise, None


def measure(folder):
    path = folder / "transfer.dat"
    table = waves.read_table(path, ["phi2", *LOGIC, "vx", "late"], start=folder / "run.sp")
    time, vx = table["time"], table["vx"]
    threshold = waves.logic_threshold(table)
    periods = waves.phi2_periods(table, threshold, path.name)[1:]
    if len(periods) < FEWEST_CYCLES:
        raise MeasureError(f"{path.name}: {len(periods)} whole phi2 periods after the first, {FEWEST_CYCLES} are needed")
    edges = {name: Edges(table, name, threshold) for name in LOGIC}

    times, drifts, reasons = [], [], []
    for cycle, (rise, fall, end) in enumerate(periods, 1):
        taken, reason = judge(rise, fall, end, edges, vx, time)
        if taken is None:
            times.append(UNFINISHED_NS)
            reasons.append(f"cycle {cycle} at {rise * 1e9:.1f} ns: {reason}")
            continue
        times.append(taken * 1e9)
        vx_at = waves.sample(time, vx, [rise + taken, fall])
        drifts.append(abs(vx_at[1] - vx_at[0]))
    late = waves.sample(time, table["late"], periods[:, 1] + LATE_DELAY) > threshold

    for reason in reasons:
        print(f"unfinished {reason}", file=sys.stderr)
    if not drifts:
        raise MeasureError(f"{path.name}: no transfer finished in {len(periods)} cycles, so vx drift has no value")
    return {
        "worst_ns": max(times),
        "unfinished": len(reasons),
        "cycles": len(periods),
        "vx_drift_mv": max(drifts) * 1e3,
        "late_cycles": int(np.count_nonzero(late)),
    }


if __name__ == "__main__":
    waves.run("transfer", measure)
