#!/usr/bin/env python3
"""Write the synthetic waveforms that tests/test_sources.py reads (the files tests/cases/sources_*)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.08
IREF = 2e-6
EDGE = 200e-12

# HEADROOM
# Each current leaves its design value as exp(-distance / scale) from a rail,
# so its 10% edge is at distance scale * ln(10) from that rail.
SWEEP = np.arange(0, VDD + 1e-9, 5e-3)
HEADROOM_SCALES = {
    # case: (up_coarse, up_fine, down_coarse, down_fine) scales in V
    "fine_limits": (0.02, 0.04, 0.03, 0.015),
    "coarse_limits": (0.04, 0.02, 0.015, 0.03),
}
RATIOS = (0.75, 0.1, -0.75, -0.1)


def headroom_table(scales, ratio_error=(0, 0, 0, 0)):
    columns = [np.full(SWEEP.shape, IREF)]
    for ratio, scale, error, is_up in zip(RATIOS, scales, ratio_error, (True, True, False, False)):
        distance = VDD - SWEEP if is_up else SWEEP
        columns.append(ratio * IREF * (1 + error) * (1 - np.exp(-distance / scale)))
    return ["time", "iref", "up_coarse", "up_fine", "down_coarse", "down_fine"], np.column_stack([SWEEP, *columns])


def headroom_answer(scales):
    low = max(scales[2], scales[3]) * np.log(10)
    high = VDD - max(scales[0], scales[1]) * np.log(10)
    return low, high


# SWITCHING CHARGE
# Events of the deck: e1u and s rise at 10 ns, handover to e2d at 40 ns, s
# falls at 70 ns, e2d falls at 100 ns. The down case follows 120 ns later.
# Pin edges are 200 ps ramps whose midpoints are at the listed times.
UP_COARSE, UP_FINE = 1.5e-6, 0.2e-6
DELAY = 150e-12  # the current steps this long after the pin midpoint
WIDTH = 30e-12  # logistic step, symmetric so its integral equals an ideal step at the same time
GLITCH_SIGMA = 100e-12


def charge_grid():
    edges = [10, 40, 70, 100, 130, 160, 190, 220]
    points = [np.arange(0, 250e-9 + 1e-15, 2e-9)]
    for edge in edges:
        centre = edge * 1e-9
        points.append(centre + np.arange(-5e-9, 5e-9, 250e-12))
        points.append(centre + np.arange(-0.8e-9, 0.8e-9, 20e-12))
    return np.unique(np.round(np.concatenate(points), 15))


def ramp(time, events):
    """A pin as ramps of EDGE centred on (time, level) events, starting low."""
    value = np.zeros_like(time)
    level = 0.0
    for at, new in events:
        fraction = np.clip((time - (at - EDGE / 2)) / EDGE, 0, 1)
        value = value + (new - level) * VDD * fraction
        level = new
    return value


def step(time, at, before, after):
    return before + (after - before) / (1 + np.exp(np.clip(-(time - at) / WIDTH, -50, 50)))


def glitch(time, at, charge):
    return charge / (GLITCH_SIGMA * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((time - at) / GLITCH_SIGMA) ** 2)


def charge_table(glitches):
    """glitches: {case: charge in C} added at each event. Returns header, data and the expected charges in fC."""
    time = charge_grid()
    pins = {
        "v(e1u)": ramp(time, [(10e-9, 1), (40e-9, 0)]),
        "v(e2d)": ramp(time, [(40e-9, 1), (100e-9, 0)]),
        "v(e1d)": ramp(time, [(130e-9, 1), (160e-9, 0)]),
        "v(e2u)": ramp(time, [(160e-9, 1), (220e-9, 0)]),
        "v(s)": ramp(time, [(10e-9, 1), (70e-9, 0), (130e-9, 1), (190e-9, 0)]),
    }
    current = np.zeros_like(time)
    current += step(time, 10e-9 + DELAY, 0, UP_COARSE)
    current += step(time, 40e-9 + DELAY, 0, -UP_COARSE - UP_FINE)
    current += step(time, 70e-9 + DELAY, 0, UP_FINE)
    current += step(time, 130e-9 + DELAY, 0, -UP_COARSE)
    current += step(time, 160e-9 + DELAY, 0, UP_COARSE + UP_FINE)
    current += step(time, 190e-9 + DELAY, 0, -UP_FINE)
    events = {"handover_up": 40e-9, "fineoff_down": 70e-9, "handover_down": 160e-9, "fineoff_up": 190e-9}
    for case, charge in glitches.items():
        current += glitch(time, events[case] + 2 * DELAY, charge)

    # a late step moves (before - after) * DELAY more charge in the direction of the old current
    late = {
        "handover_up": (UP_COARSE + UP_FINE) * DELAY,
        "fineoff_down": -UP_FINE * DELAY,
        "handover_down": -(UP_COARSE + UP_FINE) * DELAY,
        "fineoff_up": UP_FINE * DELAY,
    }
    expected = {case: (late[case] + glitches.get(case, 0)) * 1e15 for case in late}
    header = ["time", "iout", *pins]
    return header, np.column_stack([time, current, *pins.values()]), expected


# Two sets with the worst handover and the worst fine-off difference in opposite places.
CHARGE_SETS = {
    "worst_up_low": {
        400: {"handover_up": 0.3e-15, "handover_down": 0.1e-15, "fineoff_up": 0.01e-15, "fineoff_down": -0.01e-15},
        600: {"handover_up": 0.1e-15, "handover_down": -0.1e-15, "fineoff_up": 0.02e-15, "fineoff_down": 0.0},
        800: {"handover_up": -0.1e-15, "handover_down": 0.15e-15, "fineoff_up": 0.05e-15, "fineoff_down": -0.02e-15},
    },
    "worst_down_high": {
        400: {"handover_up": 0.05e-15, "handover_down": 0.1e-15, "fineoff_up": -0.12e-15, "fineoff_down": 0.08e-15},
        600: {"handover_up": 0.1e-15, "handover_down": -0.1e-15, "fineoff_up": 0.02e-15, "fineoff_down": 0.0},
        800: {"handover_up": -0.1e-15, "handover_down": -0.2e-15, "fineoff_up": 0.0, "fineoff_down": 0.01e-15},
    },
}


# VBN
# vbn sits at 0.4 V until the tail first switches at 300 ns, then steps by
# +15 mV on each enable and -15 mV on each disable and relaxes with 100 ns.
VBN = 0.4
KICK = 15e-3
VBN_TAU = 100e-9


def vbn_table():
    starts = 300e-9 + 50e-9 * np.arange(10)
    fine = [start + np.arange(-1e-9, 1e-9, 20e-12) for start in starts]
    time = np.unique(np.round(np.concatenate([np.arange(0, 800e-9, 1e-9), *fine]), 15))
    enable = np.zeros_like(time)
    vbn = np.full_like(time, VBN)
    for index, start in enumerate(starts):
        rising = index % 2 == 0
        fraction = np.clip((time - (start - EDGE / 2)) / EDGE, 0, 1)
        enable += (VDD if rising else -VDD) * fraction
        sign = 1 if rising else -1
        vbn += sign * KICK * fraction * np.exp(-np.clip(time - start, 0, None) / VBN_TAU)
    return ["time", "v(vbn)", "v(en)"], np.column_stack([time, vbn, enable])


# THRESHOLD SHIFTS
# vth below vdd in mV for each state, as the deck prints it among other log lines
VTH_DROPS = {"idle": 2.0, "e1u": 3.9, "e1d": 0.2, "e2u": 2.3, "e2d": 1.8}


def run_log(drops):
    lines = ["Circuit: cbsc_sources: headroom, switching charge, vbn and the threshold shifts", ""]
    for state, drop in drops.items():
        lines += ["No. of Data Rows : 1", f"vth_{state}_mv = {drop:.10e}", ""]
    return "\n".join(lines) + "\n"


def write(path, header, data):
    lines = [" ".join(f"{name:>16}" for name in header)]
    lines += [" ".join(f"{value:16.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def main():
    for case, scales in HEADROOM_SCALES.items():
        write(HERE / f"sources_headroom_{case}.txt", *headroom_table(scales))
    write(HERE / "sources_headroom_wrong_ratio.txt", *headroom_table(HEADROOM_SCALES["fine_limits"], (-0.13, 0, 0, 0)))
    for name, levels in CHARGE_SETS.items():
        for level, glitches in levels.items():
            header, data, _ = charge_table(glitches)
            write(HERE / f"sources_charge_{name}_{level}.txt", header, data)
    write(HERE / "sources_vbn.txt", *vbn_table())
    (HERE / "sources_run.log").write_text(run_log(VTH_DROPS))


if __name__ == "__main__":
    main()
