#!/usr/bin/env python3
from pathlib import Path

import numpy as np

from tables import write_table

HERE = Path(__file__).resolve().parent
PERIOD = 100e-9
EDGE = 0.2e-9
PHI2_RISE = 50e-9  # within each period, after phi1
PHI2_FALL = 97e-9
VDD = 1.08
RAMP = 1e-6
LEVEL = 0.7
END = 4000e-9
CYCLES = 40
FIRST_UP = 9  # first period whose phi2 falls after vdd reaches 90%


def pwl(points, times):
    corners = np.array(points)
    return np.interp(times, corners[:, 0], corners[:, 1])


def supply(times):
    return VDD * np.clip(times / RAMP, 0.0, 1.0)


def powerup_case(name, offsets, late_cycles=()):
    """vout at 0 V until vdd is up, then LEVEL + offsets[k] from the phi2 of the k-th period after that.

    Each value is taken 25 ns after phi2 rises and held until the next one.
    The clock swings to the ramping supply, as in the bench.
    """
    unit = [(0.0, 0.0)]
    vout = [(0.0, 0.0)]
    late = [(0.0, 0.0)]
    held = 0.0
    for cycle in range(CYCLES):
        start = cycle * PERIOD
        unit += [(start + PHI2_RISE, 0.0), (start + PHI2_RISE + EDGE, 1.0),
                 (start + PHI2_FALL, 1.0), (start + PHI2_FALL + EDGE, 0.0)]
        index = cycle - FIRST_UP
        if 0 <= index < len(offsets):
            vout += [(start + PHI2_RISE + 3e-9, held), (start + PHI2_RISE + 25e-9, LEVEL + offsets[index])]
            held = LEVEL + offsets[index]
        if index in late_cycles:
            late += [(start + PHI2_FALL + 0.5e-9, 0.0), (start + PHI2_FALL + 0.5e-9 + EDGE, VDD),
                     (start + PERIOD + PHI2_RISE, VDD), (start + PERIOD + PHI2_RISE + EDGE, 0.0)]

    times = sorted({round(point[0], 13) for points in (unit, vout, late) for point in points} | {RAMP, END})
    times = np.array([time for time in times if time <= END])
    write_table(HERE / f"powerup_{name}.dat", {
        "time": times,
        "vdd": supply(times),
        "vin": np.full(len(times), LEVEL),
        "vout": pwl(vout, times),
        "phi2": supply(times) * pwl(unit, times),
        "late": pwl(late, times),
    })


def main():
    cycles = np.arange(32)

    # Within 20 mV from the 7th sample on, 4 mV low at the end
    powerup_case("below", -4e-3 - 0.296 * 0.6 ** cycles, late_cycles=(0, 1))
    powerup_case("above", 4e-3 + 0.296 * 0.6 ** cycles)

    # The same, but sample 13 jumps 25 mV above the input
    glitch = -4e-3 - 0.296 * 0.6 ** cycles
    glitch[12] = 25e-3
    powerup_case("glitch", glitch)

    # vout never leaves 0 V
    powerup_case("stuck", np.full(len(cycles), -LEVEL))


if __name__ == "__main__":
    main()
