import numpy as np

from measure import waves
from measure.waves import MeasureError

RUNS = 10
LEVELS = 5
SAMPLE_LEAD = 1e-9  # vout is read this long before phi2 falls
SAME_LEVEL = 5e-3  # V
APPROACH = 10e-3  # V


def read_run(folder, number):
    path = folder / f"dc_{number}.dat"
    table = waves.read_table(path, ["vin", "vout", "phi2"], start=folder / "run.sp")
    threshold = waves.logic_threshold(table)
    pulses = waves.phi2_pulses(table, threshold, path.name)
    if len(pulses) < 3:
        raise MeasureError(f"{path.name}: {len(pulses)} whole phi2 pulses, at least 3 are needed")
    time = table["time"]
    samples = waves.sample(time, table["vout"], pulses[:, 1] - SAMPLE_LEAD)
    period = float(np.median(np.diff(pulses[:, 0])))
    level = np.median(waves.sample(time, table["vin"], np.linspace(time[-1] - period, time[-1], 101)))
    return {"path": path, "table": table, "level": float(level),
            "first": samples[0], "last_two": samples[-2:]}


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
    groups = group_levels(runs)
    centre = float(np.mean([np.mean([run["level"] for run in group]) for group in groups]))
    for group in groups:
        level = np.mean([run["level"] for run in group])
        name = f"level {(level - centre) * 1e3:+.0f} mV ({level:.4g} V)"
        if not any(run["first"] <= run["last_two"][-1] - APPROACH for run in group):
            raise MeasureError(f"{name} is not approached from below: no run starts 10 mV or more under its last sample")
        if not any(run["first"] >= run["last_two"][-1] + APPROACH for run in group):
            raise MeasureError(f"{name} is not approached from above: no run starts 10 mV or more over its last sample")

    # BEST-FIT LINE
    inputs = np.repeat([run["level"] for run in runs], 2) - centre
    outputs = np.concatenate([run["last_two"] for run in runs]) - centre
    basis = np.column_stack([inputs, np.ones_like(inputs)])
    (gain, offset) = np.linalg.lstsq(basis, outputs, rcond=None)[0]
    residuals = outputs - basis @ (gain, offset)

    return {
        "error_mv": float(np.max(np.abs(residuals))) * 1e3,
        "gain_fit": float(gain),
        "offset_mv": float(offset) * 1e3,
        "settle_mv": max(abs(run["last_two"][1] - run["last_two"][0]) for run in runs) * 1e3,
    }


if __name__ == "__main__":
    waves.run("dcfit", measure)
