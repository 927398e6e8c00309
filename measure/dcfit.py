import sys

import numpy as np

from measure import waves
from measure.waves import MeasureError

RUNS = 10
LEVELS = 5
PERIODS = 12  # end-of-phi2 samples a run needs
POLE = 0.5 / (0.5 + 0.1)  # Cf / (Cf + Cs2)
SAMPLE_LEAD = 1e-9  # vout is read this long before phi2 falls
LATE_DELAY = 20e-9  # late is read this long after phi2 falls
FIT_FROM = 1  # first sample of each run in the pole fit
HOLD_FROM = 2  # first period of each run in the held-output figure
SAME_LEVEL = 5e-3  # V
APPROACH = 10e-3  # V
FIT_NOISE = 0.5e-3  # V, ten times the worst pole-fit residual at typical
CLEAN_FIT = 0.1e-3  # V, twice the worst pole-fit residual at typical
FEWEST_FIT = 4  # samples a pole fit needs after a transfer that left the pole's path


def fit_settling(samples):
    """(settled, initial, residuals) of the fit samples[k] = settled + initial * POLE**k.

    The pole is fixed, so the model is linear in its two parameters.
    """
    basis = np.column_stack([np.ones(len(samples)), POLE ** np.arange(len(samples))])
    (settled, initial), _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank != 2 or not np.isfinite([settled, initial]).all():
        raise MeasureError(f"the pole fit has no unique solution (rank {rank})")
    return float(settled), float(initial), samples - basis @ (settled, initial)


def read_run(folder, number):
    path = folder / f"dc_{number}.dat"
    table = waves.read_table(path, ["vin", "vout", "phi2", "late"], start=folder / "run.sp")
    threshold = waves.logic_threshold(table)
    pulses = waves.phi2_pulses(table, threshold, path.name)
    if len(pulses) < PERIODS:
        raise MeasureError(f"{path.name}: {len(pulses)} whole phi2 pulses, {PERIODS} are needed")
    time = table["time"]
    samples = waves.sample(time, table["vout"], pulses[:, 1] - SAMPLE_LEAD)
    period = float(np.median(np.diff(pulses[:, 0])))
    level = np.median(waves.sample(time, table["vin"], np.linspace(time[-1] - period, time[-1], 101)))

    # POLE FIT
    # The first transfer starts from the initial condition, not from a held
    # sample, and lands up to 0.9 mV off the pole's path at typical, so it is
    # left out of the fit. A later transfer can land off the path as well (at
    # slow and fast, 1.2 mV near the level's own output with the threshold
    # shifts), and the output settles on with the pole from there. The fit
    # starts at the first sample after which the pole fits cleanly, with at
    # least FEWEST_FIT samples left, so the jump shows in the settled value.
    # Where no tail fits cleanly, the whole run must fit within FIT_NOISE.
    fitted = samples[FIT_FROM:]
    starts = range(len(fitted) - FEWEST_FIT + 1)
    fits = [fit_settling(fitted[first:]) for first in starts]
    worsts = [float(np.max(np.abs(fit[2]))) for fit in fits]
    clean = [first for first in starts if worsts[first] <= CLEAN_FIT]
    first = clean[0] if clean else 0
    settled, initial, residuals = fits[first]
    worst = worsts[first]
    if worst > FIT_NOISE:
        raise MeasureError(f"{path.name}: the pole fit leaves {worst * 1e3:.3g} mV, "
                           f"more than the {FIT_NOISE * 1e3:.3g} mV of settling noise, "
                           f"and no tail of {FEWEST_FIT} samples or more fits within {CLEAN_FIT * 1e3:.3g} mV")
    if first:
        print(f"{path.name}: the pole fit starts at sample {first + FIT_FROM}, "
              f"after a transfer off the pole's path", file=sys.stderr)
    fitted = fitted[first:]

    # HELD OUTPUT
    periods = waves.phi2_periods(table, threshold, path.name)[HOLD_FROM:]
    if not len(periods):
        raise MeasureError(f"{path.name}: no whole period after the first {HOLD_FROM}")
    hold = float(np.max(waves.hold_steps(table, periods, threshold, SAMPLE_LEAD, LATE_DELAY, path.name)))

    # The fine ramp's direction sets the sign of each transfer's error. A run
    # that approaches from one side keeps one direction, so its fitted value
    # carries that side's error, and the two runs of a level span the dead
    # band. A last transfer that turned round shows only in the last sample,
    # so that sample, less the tail the fit still gives it, is kept beside the
    # fitted value and the worse of the two sets the error.
    last = fitted[-1] - initial * POLE ** (len(fitted) - 1)

    return {"path": path, "table": table, "level": float(level),
            "start": waves.sample(time, table["vout"], pulses[0, 0] - SAMPLE_LEAD)[0],
            "settled": settled, "values": np.array([settled, last]), "fit_mv": worst * 1e3, "hold": hold}


def group_levels(runs):
    ordered = sorted(runs, key=lambda run: run["level"])
    groups = [[ordered[0]]]
    for run in ordered[1:]:
        if run["level"] - groups[-1][-1]["level"] > SAME_LEVEL:
            groups.append([])
        groups[-1].append(run)
    counts = [len(group) for group in groups]
    if len(groups) != LEVELS or any(count != 2 for count in counts):
        found = ", ".join(f"{group[0]['level']:.4g} V x{len(group)}" for group in groups)
        raise MeasureError(f"expected {LEVELS} levels with two runs each, found {found}")
    return groups


def measure(folder):
    runs = [read_run(folder, number) for number in range(RUNS)]

    # A file cut at a row boundary reads cleanly, so every run must reach
    # the stop time of the longest one.
    end = max(run["table"]["time"][-1] for run in runs)
    for run in runs:
        waves.require_span(run["table"], end, run["path"].name)

    # APPROACH FROM BOTH SIDES
    # The start is the output held before the first transfer.
    groups = group_levels(runs)
    centre = float(np.mean([np.mean([run["level"] for run in group]) for group in groups]))
    for group in groups:
        level = np.mean([run["level"] for run in group])
        name = f"level {(level - centre) * 1e3:+.0f} mV ({level:.4g} V)"
        if not any(run["start"] <= run["settled"] - APPROACH for run in group):
            raise MeasureError(f"{name} is not approached from below: no run starts 10 mV or more under its fitted settled value")
        if not any(run["start"] >= run["settled"] + APPROACH for run in group):
            raise MeasureError(f"{name} is not approached from above: no run starts 10 mV or more over its fitted settled value")

    # BEST-FIT LINE
    inputs = np.repeat([run["level"] for run in runs], 2) - centre
    outputs = np.concatenate([run["values"] for run in runs]) - centre
    basis = np.column_stack([inputs, np.ones_like(inputs)])
    (gain, offset) = np.linalg.lstsq(basis, outputs, rcond=None)[0]
    residuals = outputs - basis @ (gain, offset)

    return {
        "error_mv": float(np.max(np.abs(residuals))) * 1e3,
        "gain_fit": float(gain),
        "offset_mv": float(offset) * 1e3,
        "fit_residual_mv": max(run["fit_mv"] for run in runs),
        "hold_step_mv": max(run["hold"] for run in runs) * 1e3,
    }


if __name__ == "__main__":
    waves.run("dcfit", measure)
