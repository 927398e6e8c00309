import sys

import numpy as np

from measure import waves
from measure.waves import MeasureError

# HEADROOM
RATIOS = {  # design current over the iref pin current, positive into vout
    "up_coarse": 0.75,
    "up_fine": 0.1,
    "down_coarse": -0.75,
    "down_fine": -0.1,
}
TOLERANCE = 0.1
CENTRE = 0.6  # the window must contain vcm

# SWITCHING CHARGE
LEVELS = (400, 600, 800)  # held vout in mV, one table each
BEFORE = 5e-9  # integration starts this long before the edge
AFTER = 25e-9  # and ends this long after it
STEADY = 4e-9  # the steady currents are averaged over this much at each end
PAIRED = 1e-9  # a handover's rising fine E lies this close to its falling coarse E
PINS = ("v(e1u)", "v(e2u)", "v(e1d)", "v(e2d)", "v(s)")

# VBN
MIN_TAIL_CYCLES = 3

# THRESHOLD SHIFTS
STATES = ("e1u", "e1d", "e2u", "e2d")  # each compared with idle


def headroom(table):
    """(low, high, currents at CENTRE) of the vout window in which every source holds its design value."""
    vout, iref = table["time"], table["iref"]
    if not vout[0] < CENTRE < vout[-1]:
        raise MeasureError(f"the vout sweep ({vout[0]:.3g} to {vout[-1]:.3g} V) does not contain {CENTRE} V")
    if np.any(iref <= 0):
        raise MeasureError("the iref pin current is not positive")
    margin = np.full(vout.shape, np.inf)
    for name, ratio in RATIOS.items():
        error = table[name] / (ratio * iref) - 1
        margin = np.minimum(margin, TOLERANCE - np.abs(error))
    centre = {name: float(np.interp(CENTRE, vout, table[name])) for name in RATIOS}
    start = np.searchsorted(vout, CENTRE)
    if margin[start] < 0 or margin[start - 1] < 0:
        return CENTRE, CENTRE, centre
    low_index, high_index = start - 1, start
    while low_index > 0 and margin[low_index - 1] >= 0:
        low_index -= 1
    while high_index < len(vout) - 1 and margin[high_index + 1] >= 0:
        high_index += 1
    if low_index == 0 or high_index == len(vout) - 1:
        raise MeasureError("the window reaches an end of the vout sweep, so the sweep is too short to bound it")
    low = _zero(vout[low_index - 1], vout[low_index], margin[low_index - 1], margin[low_index])
    high = _zero(vout[high_index], vout[high_index + 1], margin[high_index], margin[high_index + 1])
    return low, high, centre


def _zero(x0, x1, y0, y1):
    return float(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))


def _integral(time, values, start, end):
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    return float(np.trapezoid(np.interp(points, time, values), points))


def step_charge(time, current, edge):
    """Charge into vout around an edge beyond the steady current before it and after it, in C."""
    start, end = edge - BEFORE, edge + AFTER
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"the window around the edge at {edge * 1e9:.3f} ns leaves the waveform")
    before = _integral(time, current, start, start + STEADY) / STEADY
    after = _integral(time, current, end - STEADY, end) / STEADY
    return _integral(time, current, start, end) - before * BEFORE - after * AFTER


def _edges(time, values, direction):
    low, high = values.min(), values.max()
    if high - low < 0.5:
        return np.array([])
    return waves.crossings(time, values, (low + high) / 2, direction)


def _level_high(time, values, at):
    low, high = values.min(), values.max()
    return waves.sample(time, values, at)[0] > (low + high) / 2


def _one(edges, what, path):
    if len(edges) != 1:
        raise MeasureError(f"{path}: found {len(edges)} {what} edges, expected one")
    return float(edges[0])


def charges(table, path="table"):
    """{case: charge in fC} for the two handovers and the two fine turn-offs of one table."""
    time, current = table["time"], table["iout"]
    pin = {name: table[name] for name in PINS}
    every_edge = np.sort(np.concatenate(
        [_edges(time, pin[name], direction) for name in PINS for direction in (1, -1)]))

    s_falls = _edges(time, pin["v(s)"], -1)
    fine_up = [edge for edge in s_falls if _level_high(time, pin["v(e2u)"], edge)]
    fine_down = [edge for edge in s_falls if _level_high(time, pin["v(e2d)"], edge)]
    events = {
        "handover_up": (_one(_edges(time, pin["v(e1u)"], -1), "e1u falling", path), "v(e2d)"),
        "handover_down": (_one(_edges(time, pin["v(e1d)"], -1), "e1d falling", path), "v(e2u)"),
        "fineoff_up": (_one(fine_up, "s falling with e2u high", path), None),
        "fineoff_down": (_one(fine_down, "s falling with e2d high", path), None),
    }

    result = {}
    for case, (edge, partner) in events.items():
        if partner is not None:
            rising = _edges(time, pin[partner], 1)
            if not np.any(np.abs(rising - edge) < PAIRED):
                raise MeasureError(f"{path}: {partner} does not rise with the coarse E at {edge * 1e9:.3f} ns")
        if not _level_high(time, pin["v(s)"], edge - PAIRED) and case.startswith("handover"):
            raise MeasureError(f"{path}: s is low at the handover at {edge * 1e9:.3f} ns")
        nearby = every_edge[(every_edge > edge - BEFORE) & (every_edge < edge + AFTER)]
        if np.any(np.abs(nearby - edge) >= PAIRED):
            raise MeasureError(f"{path}: another input edge lies inside the window at {edge * 1e9:.3f} ns")
        result[case] = step_charge(time, current, edge) * 1e15
    return result


def vbn_kick(table, path="table"):
    """(vbn before the tail switches in V, largest excursion after it in V)."""
    time, vbn, enable = table["time"], table["v(vbn)"], table["v(en)"]
    rising = _edges(time, enable, 1)
    if len(rising) < MIN_TAIL_CYCLES:
        raise MeasureError(f"{path}: the tail switches {len(rising)} times, expected at least {MIN_TAIL_CYCLES}")
    settled = float(waves.sample(time, vbn, rising[0] - PAIRED)[0])
    after = time >= rising[0]
    return settled, float(np.max(np.abs(vbn[after] - settled)))


def shifts(drops):
    """{state: mV} by which each E moves vth from its idle level, positive when vth falls."""
    return {state: drops[f"vth_{state}_mv"] - drops["vth_idle_mv"] for state in STATES}


def measure(folder):
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: missing")
    figures = {}

    table = waves.read_table(folder / "sources_headroom.txt", ["iref", *RATIOS], start=deck)
    low, high, centre = headroom(table)
    figures["headroom_v"] = high - low
    figures["window_low_v"] = low
    figures["window_high_v"] = high
    figures["iref_ua"] = float(np.interp(CENTRE, table["time"], table["iref"])) * 1e6
    for name, value in centre.items():
        figures[f"{name}_ua"] = value * 1e6

    handover, difference = [], []
    for level in LEVELS:
        path = folder / f"sources_charge_{level}.txt"
        result = charges(waves.read_table(path, ["iout", *PINS], start=deck), path.name)
        figures[f"handover_up_{level}_fc"] = result["handover_up"]
        figures[f"handover_down_{level}_fc"] = result["handover_down"]
        figures[f"fineoff_up_{level}_fc"] = result["fineoff_up"]
        figures[f"fineoff_down_{level}_fc"] = result["fineoff_down"]
        figures[f"fineoff_diff_{level}_fc"] = result["fineoff_up"] - result["fineoff_down"]
        handover += [result["handover_up"], result["handover_down"]]
        difference.append(figures[f"fineoff_diff_{level}_fc"])
    figures["handover_fc"] = max(abs(value) for value in handover)
    figures["fineoff_diff_fc"] = max(abs(value) for value in difference)

    path = folder / "sources_vbn.txt"
    settled, kick = vbn_kick(waves.read_table(path, ["v(vbn)", "v(en)"], start=deck), path.name)
    figures["vbn_v"] = settled
    figures["vbn_kick_mv"] = kick * 1e3

    names = [f"vth_{state}_mv" for state in ("idle", *STATES)]
    for state, shift in shifts(waves.logged_values(folder / "run.log", names)).items():
        figures[f"shift_{state}_mv"] = shift
    return figures


def main(argv=None):
    try:
        figures = measure(waves.run_folder(sys.argv[1:] if argv is None else argv))
    except MeasureError as error:
        sys.exit(f"measure.sources: {error}")
    waves.report(figures)


if __name__ == "__main__":
    main()
