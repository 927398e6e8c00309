#!/usr/bin/env python3
import shutil
from pathlib import Path

import numpy as np

from tables import write_table

HERE = Path(__file__).resolve().parent
PERIOD = 100e-9
EDGE = 0.2e-9
PHI2_RISE = 50e-9
PHI2_FALL = 97e-9
VDD = 1.2
VCM = 0.6
POLE = 0.6  # faster than the filter's 5/6, so the runs settle to 1 uV in 20 cycles
CYCLES = 20
PRESET = 25e-3
GAIN = 0.98
OFFSET = 3e-3
LEVELS = (-0.2, -0.1, 0.0, 0.1, 0.2)



def dc_run(path, level, side, shift=0.0, last_step=0.0, preset=PRESET):
    """One run at vin = vcm + level, preset preset volts under (side -1) or over (+1) its settled value.

    shift moves the settled value, and last_step splits the last two samples
    by that much about it, so the best-fit line stays at GAIN and OFFSET
    where the shifts cancel at each level.
    """
    target = VCM + GAIN * level + OFFSET + shift
    output = target + side * preset
    held = output
    phi2_points, vout_points = [(0.0, 0.0)], []
    for cycle in range(CYCLES):
        start = cycle * PERIOD
        output = target + POLE * (output - target)
        shown = output
        if cycle == CYCLES - 2:
            shown -= last_step / 2
        if cycle == CYCLES - 1:
            shown += last_step / 2
        phi2_points += [(start + PHI2_RISE, 0.0), (start + PHI2_RISE + EDGE, VDD),
                        (start + PHI2_FALL, VDD), (start + PHI2_FALL + EDGE, 0.0)]
        vout_points += [(start + PHI2_RISE + 3e-9, held), (start + PHI2_RISE + 25e-9, shown),
                        (start + PHI2_FALL + 0.5e-9, shown)]

        # S8 opening kicks the held output by 5% of its level, so a
        # reading taken in phi1 shows a gain 5% high.
        held = shown + 0.05 * (shown - VCM) + 2e-3
        vout_points.append((start + PHI2_FALL + 1e-9, held))

    end = CYCLES * PERIOD
    corners = sorted({round(time, 13) for time, _ in phi2_points + vout_points} | {end})
    times = np.array(corners)
    phi2 = np.array(phi2_points)
    vout = np.array(vout_points)
    write_table(path, {
        "time": times,
        "vin": np.full_like(times, VCM + level),
        "vout": np.interp(times, vout[:, 0], vout[:, 1]),
        "phi2": np.interp(times, phi2[:, 0], phi2[:, 1]),
    })


def dc_case(name, runs, numbers=range(10)):
    folder = HERE / f"dc_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    for number in numbers:
        dc_run(folder / f"dc_{number}.dat", **runs[number])


def main():
    # Shifts of +-1.5 mV at -200 mV and +-0.9 mV at +200 mV cancel in the fit,
    # so the worst residual is 1.5 mV, in the first two files.
    shifts = {-0.2: 1.5e-3, 0.2: 0.9e-3}
    runs = []
    for level in LEVELS:
        for side in (-1, +1):
            run = {"level": level, "side": side, "shift": side * shifts.get(level, 0.0)}
            if level == 0.0 and side < 0:
                run["last_step"] = 0.6e-3
            runs.append(run)
    dc_case("fit", runs)

    # These shifts cancel in the fit as well. The worst residual is -1.5 mV,
    # in the second last file, and the largest positive one is 1.3 mV.
    reversed_shifts = {(-0.2, -1): 0.5e-3, (-0.2, 1): -1.5e-3, (0.0, -1): 1e-3, (0.0, 1): 1e-3,
                       (0.2, -1): -0.5e-3, (0.2, 1): -0.5e-3}
    dc_case("reversed", [dict(run, shift=reversed_shifts.get((run["level"], run["side"]), 0.0)) for run in runs[::-1]])

    # These sets hold only the runs that differ from dc_fit
    one_side = [dict(run) for run in runs]
    one_side[7]["side"] = -1
    dc_case("one_side", one_side, [7])

    near = [dict(run) for run in runs]
    near[4]["preset"] = 6e-3
    dc_case("near", near, [4])

    four_levels = [dict(run) for run in runs]
    four_levels[4]["level"] = four_levels[5]["level"] = 0.1
    dc_case("four_levels", four_levels, [4, 5])


if __name__ == "__main__":
    main()
