import numpy as np

from measure import waves
from measure.transfer import Edges
from measure.waves import MeasureError

SLOPE_WINDOW = 1e-9  # the coarse slope is taken over the last nanosecond of the coarse phase
FEWEST_TRANSFERS = 4
LOGIC = ["s", "e1u", "e1d", "e2u", "e2d"]


def coarse_end(rise, end, edges):
    """(direction, start, end) of the coarse phase in one phi2 period, or None."""
    found = []
    for name in ("e1u", "e1d"):
        starts = edges[name].rises[(edges[name].rises > rise) & (edges[name].rises < end)]
        if len(starts):
            stop = edges[name].first_fall(starts[0], end)
            if stop is not None:
                found.append((+1 if name == "e1u" else -1, starts[0], stop))
    if len(found) > 1:
        raise MeasureError(f"e1u and e1d both run in the period from {rise * 1e9:.1f} ns")
    return found[0] if found else None


def measure(folder):
    path = folder / "overshoot.dat"
    table = waves.read_table(path, ["phi2", *LOGIC, "vx"], start=folder / "run.sp")
    time, vx = table["time"], table["vx"]
    threshold = waves.logic_threshold(table)
    periods = waves.phi2_periods(table, threshold, path.name)[1:]
    edges = {name: Edges(table, name, threshold) for name in LOGIC}

    # RETRACE OF EACH TRANSFER
    # The overshoot is what the fine ramp must retrace: vx at the coarse end
    # against vx where S falls, counted in the coarse direction, over the
    # coarse slope.
    overshoots, retraces, directions = [], [], []
    for rise, fall, end in periods:
        coarse = coarse_end(rise, fall, edges)
        if coarse is None:
            raise MeasureError(f"{path.name}: no whole coarse phase in the phi2 pulse from {rise * 1e9:.1f} ns")
        direction, start, stop = coarse
        s_fall = edges["s"].first_fall(stop, fall)
        if s_fall is None:
            raise MeasureError(f"{path.name}: s does not fall inside the phi2 pulse from {rise * 1e9:.1f} ns")
        window = max(stop - SLOPE_WINDOW, start)
        at = waves.sample(time, vx, [window, stop, s_fall])
        slope = direction * (at[1] - at[0]) / (stop - window)
        if slope <= 0:
            raise MeasureError(f"{path.name}: vx does not move in the coarse direction before {stop * 1e9:.1f} ns")
        retrace = direction * (at[1] - at[2])
        overshoots.append(retrace / slope)
        retraces.append(retrace)
        directions.append(direction)

    if len(overshoots) < FEWEST_TRANSFERS:
        raise MeasureError(f"{path.name}: {len(overshoots)} transfers, {FEWEST_TRANSFERS} are needed")
    if set(directions) != {+1, -1}:
        raise MeasureError(f"{path.name}: the transfers run in one direction only")
    return {
        "overshoot_ns": min(overshoots) * 1e9,
        "overshoot_mv": min(retraces) * 1e3,
        "largest_overshoot_ns": max(overshoots) * 1e9,
        "transfers": len(overshoots),
    }


if __name__ == "__main__":
    waves.run("overshoot", measure)
