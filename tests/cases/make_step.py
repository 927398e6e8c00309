#!/usr/bin/env python3
import math
from pathlib import Path

import numpy as np

from tables import write_table

HERE = Path(__file__).resolve().parent
PERIOD = 100e-9
EDGE = 0.2e-9
PHI2_RISE = 50e-9  # within each period, after phi1
PHI2_FALL = 97e-9
VDD = 1.2
VCM = 0.6
POLE = 5 / 6  # Cf / (Cf + Cs2)
STEP_CYCLE = 2
HOLD_CYCLES = 25
TAIL = 10 * PERIOD



def pwl(points, times):
    corners = np.array(points)
    return np.interp(times, corners[:, 0], corners[:, 1])


def clock(cycles):
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = cycle * PERIOD
        points += [(start + PHI2_RISE, 0.0), (start + PHI2_RISE + EDGE, VDD),
                   (start + PHI2_FALL, VDD), (start + PHI2_FALL + EDGE, 0.0)]
    return points


def step_case(name, low, high, gain=1.0, offset=0.0, pole=POLE, step_at=70e-9, reverse_after=HOLD_CYCLES * PERIOD,
              late_cycles=(), dither=0.0, frozen=False, kick_gain=0.05, kick_offset=2e-3, kicks=None):
    """An ideal sampled filter driven by a step from low to high and back.

    vout ramps to its new sample in phi2 and, once S8 opens, is held with a
    level-dependent kick, so a reading taken outside the end of phi2 gives
    a gain 5% off. kicks replaces that kick by a fixed step in the cycles it names.
    """
    kicks = kicks or {}
    step_time = STEP_CYCLE * PERIOD + step_at
    reverse_time = step_time + reverse_after
    end = reverse_time + TAIL
    cycles = int(math.ceil(end / PERIOD)) + 1

    vin_points = [(0.0, low), (step_time, low), (step_time + EDGE, high),
                  (reverse_time, high), (reverse_time + EDGE, low), (end, low)]

    # SAMPLED FILTER
    settled = VCM + gain * (low - VCM) + offset
    output = settled
    vout_points = []
    held = settled + kick_gain * (settled - VCM) + kick_offset
    for cycle in range(cycles):
        start = cycle * PERIOD
        sampled = pwl(vin_points, start + 25e-9)
        if not frozen:
            output = VCM + pole * (output - VCM) + (1 - pole) * (gain * (sampled - VCM) + offset)
        shown = output
        if STEP_CYCLE < cycle <= STEP_CYCLE + HOLD_CYCLES:
            shown += dither * (-1) ** cycle
        vout_points += [(start + PHI2_RISE + 3e-9, held), (start + PHI2_RISE + 25e-9, shown),
                        (start + PHI2_FALL + 0.5e-9, shown)]
        held = shown + kicks.get(cycle, kick_gain * (shown - VCM) + kick_offset)
        vout_points.append((start + PHI2_FALL + 1e-9, held))

    late_points = [(0.0, 0.0)]
    for cycle in sorted(late_cycles):
        start = cycle * PERIOD
        late_points += [(start + PHI2_FALL + 0.5e-9, 0.0), (start + PHI2_FALL + 0.5e-9 + EDGE, VDD),
                        (start + PERIOD + PHI2_RISE, VDD), (start + PERIOD + PHI2_RISE + EDGE, 0.0)]

    # TABLE ON EVERY CORNER
    phi2_points = clock(cycles)
    times = sorted({round(point[0], 13) for points in (vin_points, vout_points, late_points, phi2_points) for point in points})
    times = np.array([time for time in times if time <= end])
    write_table(HERE / f"step_{name}.dat", {
        "time": times,
        "vin": pwl(vin_points, times),
        "vout": pwl(vout_points, times),
        "phi2": pwl(phi2_points, times),
        "late": pwl(late_points, times),
    })


def main():
    reversal_cycle = STEP_CYCLE + HOLD_CYCLES
    step_case("up", VCM - 0.1, VCM + 0.1, gain=0.97, offset=4e-3,
              late_cycles=(STEP_CYCLE + 1, reversal_cycle - 1, reversal_cycle + 1, reversal_cycle + 2))
    step_case("down", VCM + 0.1, VCM - 0.1, gain=0.97, offset=4e-3, dither=0.5e-3)
    step_case("slow", VCM - 0.1, VCM + 0.1, pole=math.sqrt(POLE))
    step_case("inverted", VCM - 0.1, VCM + 0.1, gain=-1.0)
    step_case("in_phi1", VCM - 0.1, VCM + 0.1, step_at=20e-9)
    step_case("early_reversal", VCM - 0.1, VCM + 0.1, reverse_after=20 * PERIOD)

    # The reversal falls in the phi1 that samples the input for the 25th sample
    step_case("reversal_in_phi1", VCM - 0.1, VCM + 0.1, reverse_after=HOLD_CYCLES * PERIOD - 50e-9)
    step_case("frozen", VCM - 0.1, VCM + 0.1, frozen=True)

    # Held output steps only in the named cycles. The largest is 5 mV, and a
    # 9 mV step in a late cycle must be left out.
    step_case("hold_up", VCM - 0.1, VCM + 0.1, kick_gain=0.0, kick_offset=0.0,
              kicks={6: 5e-3, 14: -3e-3, 20: 9e-3}, late_cycles=(20,))
    step_case("hold_down", VCM + 0.1, VCM - 0.1, kick_gain=0.0, kick_offset=0.0,
              kicks={6: 3e-3, 14: -5e-3, 20: -9e-3}, late_cycles=(20,))


if __name__ == "__main__":
    main()
