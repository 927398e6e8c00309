import numpy as np

from measure import waves
from measure.waves import MeasureError

SAMPLE_LEAD = 1e-9  # vout is read this long before phi2 falls
LATE_DELAY = 20e-9  # late is read this long after phi2 falls
SUPPLY_UP = 0.9  # fraction of the final vdd
BAND = 0.02  # V about the input level
RECORDED_CYCLES = 25  # the row's 20 cycles and 5 more to show that vout stays in the band


def supply_up_time(time, vdd, path="table"):
    """First time vdd reaches SUPPLY_UP of its final value."""
    final = float(vdd[-1])
    if not final > 0:
        raise MeasureError(f"{path}: vdd ends at {final:g} V")
    if float(vdd[0]) >= SUPPLY_UP * final:
        raise MeasureError(f"{path}: vdd starts at {float(vdd[0]):.3g} V, already up, so there is no power-up")
    rises = waves.crossings(time, vdd, SUPPLY_UP * final, +1)
    if not len(rises):
        raise MeasureError(f"{path}: vdd never reaches {SUPPLY_UP:.0%} of {final:.3g} V")
    return float(rises[0])


def measure(folder):
    path = folder / "powerup.dat"
    table = waves.read_table(path, ["vdd", "vin", "vout", "phi2", "late"], start=folder / "run.sp")
    time, vout = table["time"], table["vout"]
    supply_up = supply_up_time(time, table["vdd"], path.name)
    threshold = waves.logic_threshold(table)
    pulses = waves.phi2_pulses(table, threshold, path.name)

    # SAMPLES AFTER THE SUPPLY IS UP
    falls = pulses[:, 1]
    falls = falls[(falls > supply_up) & (falls + LATE_DELAY <= time[-1])]
    if len(falls) < RECORDED_CYCLES:
        raise MeasureError(f"{path.name}: {len(falls)} phi2 falls with a late sample after vdd is up, "
                           f"{RECORDED_CYCLES} are needed")
    samples = waves.sample(time, vout, falls - SAMPLE_LEAD)
    late = waves.sample(time, table["late"], falls + LATE_DELAY) > threshold

    # SETTLING
    # Cycles are counted up to and including the first sample that stays in the
    # band. The input is held, so unity gain puts vout at the input's level. A
    # vout still outside the band at the end counts one more than the run holds.
    level = float(np.median(waves.sample(time, table["vin"], np.linspace(supply_up, time[-1], 101))))
    outside = np.nonzero(np.abs(samples - level) > BAND)[0]
    settle_cycles = int(outside[-1]) + 2 if len(outside) else 1

    return {
        "supply_up_ns": supply_up * 1e9,
        "settle_cycles": settle_cycles,
        "error_mv": abs(float(samples[-1]) - level) * 1e3,
        "late_cycles": int(np.count_nonzero(late)),
    }


if __name__ == "__main__":
    waves.run("powerup", measure)
