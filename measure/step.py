import math

import numpy as np

from measure import waves
from measure.waves import MeasureError

SAMPLE_LEAD = 1e-9  # vout is read this long before phi2 falls
LATE_DELAY = 20e-9  # late is read this long after phi2 falls
FIT_SAMPLES = 25
REVERSAL_CYCLES = 10
SMALLEST_STEP = 0.02  # V


def median_level(time, values, start, end):
    return float(np.median(waves.sample(time, values, np.linspace(start, end, 101))))


def fit_exponential(time, values):
    """(a, b, tau, residuals) of the least-squares fit values = a + b exp(-(time - time[0]) / tau)."""
    elapsed = time - time[0]
    spacing = float(np.median(np.diff(time)))

    def solve(log_tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / math.exp(log_tau))])
        coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
        residuals = values - basis @ coefficients
        return float(residuals @ residuals), coefficients, residuals

    # COARSE SEARCH
    grid = np.linspace(math.log(0.05 * spacing), math.log(100 * spacing), 400)
    errors = [solve(log_tau)[0] for log_tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError(f"the fitted time constant runs to the edge of the search ({math.exp(grid[best]) * 1e9:.4g} ns)")

    # GOLDEN-SECTION REFINEMENT
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
    error_low, error_high = solve(inner_low)[0], solve(inner_high)[0]
    for _ in range(80):
        if error_low < error_high:
            high, inner_high, error_high = inner_high, inner_low, error_low
            inner_low = high - ratio * (high - low)
            error_low = solve(inner_low)[0]
        else:
            low, inner_low, error_low = inner_low, inner_high, error_high
            inner_high = low + ratio * (high - low)
            error_high = solve(inner_high)[0]

    log_tau = (low + high) / 2
    _, (a, b), residuals = solve(log_tau)
    return float(a), float(b), math.exp(log_tau), residuals


def measure(folder):
    path = folder / "step.dat"
    table = waves.read_table(path, ["vin", "vout", "phi2", "late"], start=folder / "run.sp")
    time, vin, vout, late = table["time"], table["vin"], table["vout"], table["late"]
    threshold = waves.logic_threshold(table)
    periods = waves.phi2_periods(table, threshold, path.name)
    rises, falls = periods[:, 0], periods[:, 1]

    # STEP AND REVERSAL
    low, high = float(vin.min()), float(vin.max())
    if high - low < SMALLEST_STEP:
        raise MeasureError(f"{path.name}: no step found, vin spans {(high - low) * 1e3:.3g} mV")
    middle = (low + high) / 2
    edges = np.sort(np.concatenate([waves.crossings(time, vin, middle, +1), waves.crossings(time, vin, middle, -1)]))
    if len(edges) != 2:
        raise MeasureError(f"{path.name}: vin crosses its mid-level {len(edges)} times, expected a step and one reversal")
    step, reversal = edges
    inside = np.nonzero((rises < step) & (step < falls))[0]
    if not inside.size:
        raise MeasureError(f"{path.name}: the step at {step * 1e9:.4g} ns is not inside a phi2 pulse")
    index = int(inside[0])
    if index < 2:
        raise MeasureError(f"{path.name}: the step follows {index} whole periods, 2 are needed")
    if index + FIT_SAMPLES >= len(periods):
        raise MeasureError(f"{path.name}: {len(periods) - index - 1} end-of-phi2 samples follow the step, {FIT_SAMPLES} are needed")

    # The input is sampled in the phi1 after the step's own phi2, so the first
    # sample to move is at the end of the next phi2. A reversal before the
    # 25th phi2 after the step rises would reach the fitted samples.
    if reversal < rises[index + FIT_SAMPLES]:
        periods_apart = (reversal - step) / (rises[index + 1] - rises[index])
        raise MeasureError(f"{path.name}: the reversal comes {periods_apart:.3g} periods after the step, "
                           f"before the {FIT_SAMPLES}th sample is taken")

    # LEVELS AND SAMPLES
    level_before = median_level(time, vin, rises[index - 1], rises[index])
    level_after = median_level(time, vin, rises[index + 1], periods[index + 1, 2])
    start = waves.sample(time, vout, falls[index] - SAMPLE_LEAD)[0]
    sample_times = falls[index + 1:index + 1 + FIT_SAMPLES] - SAMPLE_LEAD
    samples = waves.sample(time, vout, sample_times)
    moved = samples[-1] - start
    if abs(moved) < 0.1 * abs(level_after - level_before):
        raise MeasureError(f"{path.name}: vout moves {moved * 1e3:.3g} mV after a "
                           f"{(level_after - level_before) * 1e3:.3g} mV step, too little to fit")

    # FIT
    asymptote, _, tau, residuals = fit_exponential(sample_times, samples)

    # LATE CYCLES
    all_falls = waves.crossings(time, table["phi2"], threshold, -1)
    all_falls = all_falls[(all_falls > rises[0]) & (all_falls + LATE_DELAY <= time[-1])]
    late_high = waves.sample(time, late, all_falls + LATE_DELAY) > threshold
    after_reversal = np.nonzero(all_falls > reversal)[0][:REVERSAL_CYCLES]
    if len(after_reversal) < REVERSAL_CYCLES:
        raise MeasureError(f"{path.name}: {len(after_reversal)} phi2 falls with a late sample follow the reversal, "
                           f"{REVERSAL_CYCLES} are needed")

    return {
        "gain": (asymptote - start) / (level_after - level_before),
        "fc_khz": 1 / (2 * math.pi * tau) / 1e3,
        "fit_rms_mv": math.sqrt(float(np.mean(residuals ** 2))) * 1e3,
        "late_cycles": int(np.count_nonzero(late_high[after_reversal])),
        "late_total": int(np.count_nonzero(late_high)),
    }


if __name__ == "__main__":
    waves.run("step", measure)
