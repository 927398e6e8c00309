import sys
from pathlib import Path

import numpy as np
import pytest

from measure import overshoot, waves

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from tables import write_table  # noqa: E402

PERIOD = 100e-9
PHI2_RISE = 50e-9
PHI2_FALL = 97e-9
EDGE = 0.2e-9
VDD = 1.2
COARSE_SLOPE = 2e6  # V/s
FINE_SLOPE = COARSE_SLOPE / 7
DIRECTION_DELAY = 5e-9
COARSE_TIME = 10e-9


# SYNTHETIC CORE WAVEFORMS

def logic(time, pulses):
    """A logic wave high between each (start, stop), with EDGE-long ramps."""
    wave = np.zeros_like(time)
    for start, stop in pulses:
        up = np.clip((time - start) / EDGE + 0.5, 0, 1)
        down = np.clip((stop - time) / EDGE + 0.5, 0, 1)
        wave = np.maximum(wave, np.minimum(up, down))
    return wave * VDD


def core_table(path, transfers):
    """overshoot.dat of one transfer per period after the first; each is (direction, retrace in volts).

    The coarse ramp runs COARSE_TIME at COARSE_SLOPE; the fine ramp then
    retraces the given amount at FINE_SLOPE and S falls.
    """
    cycles = len(transfers) + 1
    time = np.arange(0, cycles * PERIOD + PHI2_RISE + 1e-9, 0.05e-9)
    pulses = {name: [] for name in ("phi2", "s", "e1u", "e1d", "e2u", "e2d")}
    corners = [(0.0, VDD)]
    for cycle in range(cycles):
        rise = cycle * PERIOD + PHI2_RISE
        pulses["phi2"].append((rise, cycle * PERIOD + PHI2_FALL))
        if cycle == 0:
            continue
        direction, retrace = transfers[cycle - 1]
        start = rise + DIRECTION_DELAY
        coarse_end = start + COARSE_TIME
        stop = coarse_end + abs(retrace) / FINE_SLOPE
        coarse, fine = ("e1u", "e2d") if direction > 0 else ("e1d", "e2u")
        pulses["s"].append((start, stop))
        pulses[coarse].append((start, coarse_end))
        pulses[fine].append((coarse_end, stop))
        level = corners[-1][1] - direction * COARSE_SLOPE * COARSE_TIME
        corners += [(start, level), (coarse_end, level + direction * COARSE_SLOPE * COARSE_TIME),
                    (stop, level + direction * (COARSE_SLOPE * COARSE_TIME - retrace))]
    columns = {"time": time}
    columns.update({name: logic(time, spans) for name, spans in pulses.items()})
    points = np.array(corners)
    columns["vx"] = np.interp(time, points[:, 0], points[:, 1])
    write_table(path, columns)


def figures(folder, capsys):
    waves.run("overshoot", overshoot.measure, [str(folder)])
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def failure(folder):
    with pytest.raises(SystemExit) as stop:
        waves.run("overshoot", overshoot.measure, [str(folder)])
    return str(stop.value.code)


# KNOWN ANSWERS

RETRACES = [(+1, 3e-3), (-1, 2e-3), (+1, 1.2e-3), (-1, 2.6e-3), (+1, 2.2e-3)]


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_and_largest_in_both_orders(folder, capsys, order):
    """1.2 mV retraced after a 2 mV/ns coarse ramp is 0.6 ns, the smallest; 3 mV is 1.5 ns."""
    core_table(folder / "overshoot.dat", RETRACES[::order])
    result = figures(folder, capsys)
    assert result["overshoot_ns"] == pytest.approx(0.6, abs=0.02)
    assert result["overshoot_mv"] == pytest.approx(1.2, abs=0.02)
    assert result["largest_overshoot_ns"] == pytest.approx(1.5, abs=0.02)
    assert result["transfers"] == 5


def test_undershoot_is_negative(folder, capsys):
    """A coarse phase that stops short leaves the fine ramp going on in the coarse direction."""
    core_table(folder / "overshoot.dat", RETRACES[:4] + [(-1, -0.8e-3)])
    result = figures(folder, capsys)
    assert result["overshoot_ns"] == pytest.approx(-0.4, abs=0.02)


# REFUSED INPUTS

def test_too_few_transfers(folder):
    core_table(folder / "overshoot.dat", RETRACES[:3])
    assert "3 transfers, 4 are needed" in failure(folder)


def test_one_direction(folder):
    core_table(folder / "overshoot.dat", [(+1, 2e-3)] * 5)
    assert "one direction" in failure(folder)


def test_missing(folder):
    assert "missing" in failure(folder)


def test_truncated(folder):
    core_table(folder / "overshoot.dat", RETRACES)
    text = (folder / "overshoot.dat").read_text()
    (folder / "overshoot.dat").write_text(text[: len(text) // 2])
    failure(folder)


def test_garbled(folder):
    core_table(folder / "overshoot.dat", RETRACES)
    lines = (folder / "overshoot.dat").read_text().splitlines(keepends=True)
    lines[400] = lines[400].replace("e", "x", 2)
    (folder / "overshoot.dat").write_text("".join(lines))
    failure(folder)


def test_no_coarse_phase(folder):
    """A period with S and no coarse enable is refused, not skipped."""
    core_table(folder / "overshoot.dat", RETRACES)
    path = folder / "overshoot.dat"
    table = waves.read_table(path, ["phi2", "s", "e1u", "e1d", "e2u", "e2d", "vx"])
    table["e1u"][:] = 0
    write_table(path, table)
    assert "no whole coarse phase" in failure(folder)
