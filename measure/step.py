import math

import numpy as np
from scipy.optimize import curve_fit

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
    spacing = float(np.median(np.diff(time)))
    elapsed = (time - time[0]) / spacing
    span = values[-1] - values[0]

    def model(elapsed, a, b, tau):
        return a + b * np.exp(-elapsed / tau)

    # START AND BOUNDS
    # The start takes tau from the first sample past 63% of the total move,
    # and the fit works in periods so that its three parameters are of one size.
    moved = np.nonzero(np.abs(values - values[0]) >= 0.63 * abs(span))[0]
    guess = (values[-1], -span, max(float(elapsed[moved[0]]), 0.5))
    bounds = ([-np.inf, -np.inf, 0.05], [np.inf, np.inf, 100.0])
    try:
        (a, b, tau), _ = curve_fit(model, elapsed, values, p0=guess, bounds=bounds, x_scale=(0.1, 0.1, 1.0))
    except (RuntimeError, ValueError) as error:
        raise MeasureError(f"the exponential fit does not converge: {error}") from None
    if not 0.051 < tau < 99.9:
        raise MeasureError(f"the fitted time constant runs to the edge of its bounds ({tau * spacing * 1e9:.4g} ns)")
    residuals = values - model(elapsed, a, b, tau)
    return float(a), float(b), float(tau) * spacing, residuals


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

    # HELD OUTPUT
    held = np.max(waves.hold_steps(table, periods, threshold, SAMPLE_LEAD, LATE_DELAY, path.name))

    return {
        "gain": (asymptote - start) / (level_after - level_before),
        "fc_khz": 1 / (2 * math.pi * tau) / 1e3,
        "fit_rms_mv": math.sqrt(float(np.mean(residuals ** 2))) * 1e3,
        "late_cycles": int(np.count_nonzero(late_high[after_reversal])),
        "late_total": int(np.count_nonzero(late_high)),
        "hold_step_mv": held * 1e3,
    }


if __name__ == "__main__":
    waves.run("step", measure)
