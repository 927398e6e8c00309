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
POLE = 5 / 6  # Cf / (Cf + Cs2)
CYCLES = 12
START = 20e-3  # off the ideal output, as in the testbench
GAIN = 0.98
OFFSET = 3e-3
LEVELS = (-0.2, -0.1, 0.0, 0.1, 0.2)


def dc_run(path, level, side, shift=0.0, start=None, first=0.0, turn=0.0, dither=0.0, glitch=0.0, jump=None,
           kicks=None, late_cycles=(), cycles=CYCLES):
    """One run at vin = vcm + level, started START under (side -1) or over (+1) the ideal output vcm + level.

    The output settles with the pole to vcm + GAIN level + OFFSET + shift.
    first moves the first sample and turn the last one off the exponential,
    dither adds +/-dither to every sample in turn, glitch moves the seventh, and jump = (cycle,
    volts) moves the output itself at that cycle, after which it settles on from there. Once phi2 ends
    the held output is kicked by 5% of its level and 2 mV, or by kicks[cycle].
    """
    kicks = kicks or {}
    target = VCM + GAIN * level + OFFSET + shift
    output = VCM + level + (side * START if start is None else start)
    held = output
    phi2_points, vout_points, late_points = [(0.0, 0.0)], [], [(0.0, 0.0)]
    for cycle in range(cycles):
        begin = cycle * PERIOD
        output = target + POLE * (output - target)
        if jump is not None and cycle == jump[0]:
            output += jump[1]
        shown = output + dither * (-1) ** cycle
        if cycle == cycles - 1:
            shown += turn
        if cycle == 0:
            shown += first
        if cycle == 6:
            shown += glitch
        phi2_points += [(begin + PHI2_RISE, 0.0), (begin + PHI2_RISE + EDGE, VDD),
                        (begin + PHI2_FALL, VDD), (begin + PHI2_FALL + EDGE, 0.0)]
        vout_points += [(begin + PHI2_RISE + 3e-9, held), (begin + PHI2_RISE + 25e-9, shown),
                        (begin + PHI2_FALL + 0.5e-9, shown)]

        # S8 opening kicks the held output by 5% of its level, so a
        # reading taken in phi1 shows a gain 5% high.
        held = shown + kicks.get(cycle, 0.05 * (shown - VCM) + 2e-3)
        vout_points.append((begin + PHI2_FALL + 1e-9, held))
        if cycle in late_cycles:
            late_points += [(begin + PHI2_FALL + 0.5e-9, 0.0), (begin + PHI2_FALL + 0.5e-9 + EDGE, VDD),
                            (begin + PERIOD + PHI2_RISE, VDD), (begin + PERIOD + PHI2_RISE + EDGE, 0.0)]

    end = cycles * PERIOD
    corners = sorted({round(time, 13) for time, _ in phi2_points + vout_points + late_points} | {end})
    times = np.array([time for time in corners if time <= end])
    phi2, vout, late = (np.array(points) for points in (phi2_points, vout_points, late_points))
    write_table(path, {
        "time": times,
        "vin": np.full_like(times, VCM + level),
        "vout": np.interp(times, vout[:, 0], vout[:, 1]),
        "phi2": np.interp(times, phi2[:, 0], phi2[:, 1]),
        "late": np.interp(times, late[:, 0], late[:, 1]),
    })


def dc_case(name, runs, numbers=range(10)):
    folder = HERE / f"dc_{name}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir()
    for number in numbers:
        dc_run(folder / f"dc_{number}.dat", **runs[number])


def changed(runs, changes):
    """A copy of runs with changes {number: {key: value}} applied."""
    copy = [dict(run) for run in runs]
    for number, change in changes.items():
        copy[number].update(change)
    return copy


def main():
    # Shifts of +-1.5 mV at -200 mV and +-0.9 mV at +200 mV cancel in the fit,
    # so the worst residual is 1.5 mV, in the first two files. At 0 mV the
    # last samples turn by -0.3 and +0.3 mV, and at +100 mV the samples
    # carry a +-0.05 mV dither of opposite phase, all of which cancel too.
    # The first sample at -100 mV from above is 1 mV off, which the fit leaves out.
    shifts = {-0.2: 1.5e-3, 0.2: 0.9e-3}
    runs = []
    for level in LEVELS:
        for side in (-1, +1):
            runs.append({"level": level, "side": side, "shift": side * shifts.get(level, 0.0)})
    runs = changed(runs, {4: {"turn": -0.3e-3}, 5: {"turn": 0.3e-3}, 6: {"dither": 0.05e-3}, 7: {"dither": -0.05e-3},
                         3: {"first": 1e-3}})
    dc_case("fit", runs)

    # These shifts cancel in the fit as well. The worst residual is -1.5 mV,
    # in the second last file, and the largest positive one is 1.3 mV.
    reversed_shifts = {(-0.2, -1): 0.5e-3, (-0.2, 1): -1.5e-3, (0.0, -1): 1e-3, (0.0, 1): 1e-3,
                       (0.2, -1): -0.5e-3, (0.2, 1): -0.5e-3}
    dc_case("reversed", [dict(run, shift=reversed_shifts.get((run["level"], run["side"]), 0.0)) for run in runs[::-1]])

    # These sets hold only the runs that differ from dc_fit
    dc_case("one_side", changed(runs, {7: {"side": -1}}), [7])
    dc_case("near", changed(runs, {4: {"start": -3e-3}}), [4])

    four_levels = changed(runs, {4: {"level": 0.1}, 5: {"level": 0.1}})
    dc_case("four_levels", four_levels, [4, 5])

    # The last samples of the 1.5 mV runs turn 0.4 mV away from the line in
    # one set and towards it in the other.
    dc_case("turn_out", changed(runs, {0: {"turn": -0.4e-3}, 1: {"turn": 0.4e-3}}), [0, 1])
    dc_case("turn_in", changed(runs, {0: {"turn": 0.4e-3}, 1: {"turn": -0.4e-3}}), [0, 1])

    dc_case("glitch", changed(runs, {3: {"glitch": 1e-3}}), [3])

    # A transfer that lands 1.2 mV off the pole's path, early enough to leave
    # four samples or more after it, and one that leaves three.
    dc_case("jump", changed(runs, {3: {"jump": (7, -1.2e-3)}}), [3])
    dc_case("late_jump", changed(runs, {3: {"jump": (9, -1.2e-3)}}), [3])
    dc_case("short", changed(runs, {number: {"cycles": 10} for number in range(10)}))

    # Held-output steps of 16 mV are the largest; the ones in the first two
    # periods and in a late cycle are left out.
    left_out = {2: {"kicks": {1: 25e-3}}, 6: {"kicks": {8: 20e-3}, "late_cycles": (8,)}}
    dc_case("hold_up", changed(runs, {4: {"kicks": {6: 16e-3}}, 5: {"kicks": {9: -15e-3}}, **left_out}), [2, 4, 5, 6])
    dc_case("hold_down", changed(runs, {4: {"kicks": {6: 15e-3}}, 5: {"kicks": {9: -16e-3}}, **left_out}), [2, 4, 5, 6])

    # A run with a word for a number
    dc_case("garbled", runs, [2])
    path = HERE / "dc_garbled" / "dc_2.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
