#!/usr/bin/env python3
from pathlib import Path

import numpy as np

from tables import write_table

HERE = Path(__file__).resolve().parent
PERIOD = 100e-9
EDGE = 0.2e-9
PHI2_RISE = 50e-9
PHI2_FALL = 97e-9
PHI2D = 0.5e-9  # phi2d forces S and every E low this long after phi2 falls
VDD = 1.2
CYCLES = 32
DIRECTION_DELAY = 5e-9
COARSE_SLOPE = 2e6  # V/s
FINE_SLOPE = COARSE_SLOPE * 0.2 / 1.5
COARSE_DELAY = 1.2e-9
FINE_DELAY = 1.9e-9
DRIFT = 0.2e-3



def pulse(points, start, stop):
    """A logic pulse that crosses vdd/2 at start and stop."""
    points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD), (stop - EDGE / 2, VDD), (stop + EDGE / 2, 0.0)]


def transfer(signals, cycle, step, drift=DRIFT, fault=None):
    """One phi2 of a coarse-then-fine transfer that starts step volts from vx's reference.

    A positive step is a coarse-up transfer (vx below vdd at phi2's rise).
    The transfer takes DIRECTION_DELAY + |step| / COARSE_SLOPE + COARSE_DELAY
    + COARSE_DELAY * COARSE_SLOPE / FINE_SLOPE + FINE_DELAY from phi2's rise.
    """
    rise = cycle * PERIOD + PHI2_RISE
    fall = cycle * PERIOD + PHI2_FALL
    sign = 1 if step > 0 else -1
    coarse, fine = ("e1u", "e2d") if sign > 0 else ("e1d", "e2u")
    start = rise + DIRECTION_DELAY
    coarse_end = start + abs(step) / COARSE_SLOPE + COARSE_DELAY
    overshoot = COARSE_SLOPE * COARSE_DELAY
    fine_time = overshoot / FINE_SLOPE + FINE_DELAY
    fine_slope = FINE_SLOPE
    if fault == "stale":
        fine_time = 0.3e-9
    if fault == "wrong_way":
        fine_slope = -FINE_SLOPE
    if fault == "swapped":
        fine = "e2u" if fine == "e2d" else "e2d"
    stop = coarse_end if fault == "no_fine" else coarse_end + fine_time
    late = stop > fall
    if late:
        stop = fall + PHI2D

    # LOGIC
    pulse(signals["s"], start, stop)
    pulse(signals[coarse], start, min(coarse_end, stop) + 0.1e-9)
    if stop > coarse_end:
        pulse(signals[fine], coarse_end, stop + 0.3e-9)
    if late:
        pulse(signals["late"], fall + PHI2D, rise + PERIOD)

    # A late pulse inside phi2 is never read, so it must not be counted
    if fault == "late_in_phi2":
        pulse(signals["late"], rise + 1e-9, rise + 30e-9)

    # VIRTUAL GROUND
    stepped = VDD - sign * abs(step)
    coarse_stop = min(coarse_end, stop)
    at_coarse_end = stepped + sign * COARSE_SLOPE * (coarse_stop - start)
    at_stop = at_coarse_end - sign * fine_slope * max(stop - coarse_end, 0.0)
    signals["vx"] += [(rise, signals["vx"][-1][1]), (rise + 1e-9, stepped), (start, stepped),
                      (coarse_stop, at_coarse_end), (stop, at_stop)]
    if stop < fall:
        signals["vx"].append((fall, at_stop + drift))


def transfer_case(name, cycles):
    """cycles maps a cycle to (step, drift, fault); every other cycle gets a 20 mV step."""
    signals = {name: [(0.0, 0.0)] for name in ("phi2", "s", "e1u", "e1d", "e2u", "e2d", "late")}
    signals["vx"] = [(0.0, VDD)]
    for cycle in range(CYCLES):
        pulse(signals["phi2"], cycle * PERIOD + PHI2_RISE, cycle * PERIOD + PHI2_FALL)
        step, drift, fault = cycles.get(cycle, (0.02 * (-1) ** cycle, DRIFT * (-1) ** cycle, None))
        transfer(signals, cycle, step, drift, fault)

    end = CYCLES * PERIOD
    times = np.array(sorted({round(time, 13) for points in signals.values() for time, _ in points} | {end}))
    columns = {"time": times}
    for column in ("phi2", "s", "e1u", "e1d", "e2u", "e2d", "vx"):
        points = np.array(signals[column])
        columns[column] = np.interp(times, points[:, 0], points[:, 1])
    columns["vdd"] = np.full_like(times, VDD)
    points = np.array(signals["late"])
    columns["late"] = np.interp(times, points[:, 0], points[:, 1])
    write_table(HERE / f"transfer_{name}.dat", columns)


def main():
    # The first period runs past phi2, so a script that does not skip it
    # counts one unfinished transfer and one late cycle too many.
    first = {0: (0.08, DRIFT, None)}

    # Worst transfers of 35.1 and 33.1 ns, worst drifts of -0.9 and +0.6 mV,
    # each in both orders.
    transfer_case("normal", {**first, 3: (0.036, DRIFT, None), 28: (-0.032, DRIFT, None),
                             10: (0.02, -0.9e-3, None), 20: (0.02, 0.6e-3, None),
                             15: (-0.02, DRIFT, "late_in_phi2")})
    transfer_case("reversed", {**first, 3: (-0.032, DRIFT, None), 28: (0.036, DRIFT, None),
                               10: (0.02, 0.6e-3, None), 20: (0.02, -0.9e-3, None)})
    transfer_case("faults", {**first, 10: (0.02, -0.9e-3, None),
                             5: (0.08, DRIFT, None), 9: (0.02, DRIFT, "no_fine"), 14: (-0.02, DRIFT, "stale"),
                             19: (0.02, DRIFT, "wrong_way"), 24: (-0.02, DRIFT, "swapped")})


if __name__ == "__main__":
    main()
