import sys

import numpy as np

from measure.waves import MeasureError, crossings, logged_values, read_table, report, run_folder

TABLE = "comparator_tran.txt"
COLUMNS = ["v(inp)", "v(outp)", "v(outn)", "v(en1)", "v(en23)", "i(vdd)"]
CYCLES = 6  # two held cycles, then the four ramps
RAMPS = [("coarse_up", +1), ("coarse_down", -1), ("fine_up", +1), ("fine_down", -1)]
CROSSING_WINDOW = (5e-9, 8e-9)  # inp reaches the trip point this long after enable
SETTLE_AT = 8e-9  # direction is stored 8 ns after enable


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform between start and stop."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError("an averaging window lies outside the waveform")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, values)))


def first_after(times, start, what):
    later = times[times > start]
    if not later.size:
        raise MeasureError(f"no {what} after {start * 1e9:.1f} ns")
    return float(later[0])


def ramp_delay(table, enable, trip, direction, half):
    """Time from inp crossing trip to the later of the two output edges."""
    time = table["time"]
    crossing = first_after(crossings(time, table["v(inp)"], trip, direction), enable + 3e-9, "input crossing")
    offset = crossing - enable
    if not CROSSING_WINDOW[0] <= offset <= CROSSING_WINDOW[1]:
        raise MeasureError(f"the ramp after {enable * 1e9:.1f} ns crosses the trip point {offset * 1e9:.2f} ns after enable, outside 5 to 8 ns")
    asserted, released = ("v(outp)", "v(outn)") if direction > 0 else ("v(outn)", "v(outp)")
    rise = first_after(crossings(time, table[asserted], half, +1), crossing, f"rising {asserted}")
    fall = first_after(crossings(time, table[released], half, -1), crossing, f"falling {released}")
    return max(rise, fall) - crossing


def measure(table, logged):
    """Figures of one run from its table and the values it logged."""
    supply = logged["supply_v"]
    half = supply / 2
    trip = (logged["trip_outp"] + logged["trip_outn"]) / 2
    time = table["time"]
    starts = crossings(time, table["v(en1)"], half, +1)
    if starts.size < CYCLES:
        raise MeasureError(f"{starts.size} enable pulses, expected {CYCLES}")

    # ON CURRENTS, SECOND HELD CYCLE
    supply_current = -table["i(vdd)"]
    enable = starts[1]
    en23_off = first_after(crossings(time, table["v(en23)"], half, -1), enable, "en23 fall")
    en1_off = first_after(crossings(time, table["v(en1)"], half, -1), enable, "en1 fall")
    both = window_mean(time, supply_current, en23_off - 2.5e-9, en23_off - 0.5e-9)
    first = window_mean(time, supply_current, en1_off - 5.5e-9, en1_off - 0.5e-9)
    early = window_mean(time, supply_current, enable + SETTLE_AT - 0.1e-9, enable + SETTLE_AT + 0.1e-9)
    if both <= 0:
        raise MeasureError("no supply current while enabled")

    # RAMPS
    delays = {}
    for (name, direction), start in zip(RAMPS, starts[2:]):
        delays[f"{name}_ns"] = ramp_delay(table, start, trip, direction, half) * 1e9
    figures = {"delay_ns": max(delays.values()), **delays}
    figures["trip_mv"] = (trip - supply) * 1e3
    figures["on_current_en1_ua"] = first * 1e6
    figures["on_current_en23_ua"] = (both - first) * 1e6
    figures["settle_error_pct"] = abs(early - both) / both * 100
    return figures


def main(argv=None):
    folder = run_folder(argv)
    logged = logged_values(folder / "run.log", ["supply_v", "trip_outp", "trip_outn"])
    table = read_table(folder / TABLE, COLUMNS, start=folder / "run.sp")
    report(measure(table, logged))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"comparator: {error}")
