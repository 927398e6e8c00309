#!/usr/bin/env python3
import shutil
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent
MARK = "written by tests/cases/make_comparator.py"
SUPPLY = 1.2
TRIP_OUTP, TRIP_OUTN = 1.2005, 1.2003
TRIP = (TRIP_OUTP + TRIP_OUTN) / 2
NS = 1e-9
EDGE = 0.2 * NS
SLOPES = [2e6, -2e6, 0.3e6, -0.3e6]  # V/s: coarse up, coarse down, fine up, fine down
CURRENTS = dict(both=80e-6, early=82e-6, first=30e-6)

# (rise, fall) in ns after the input crossing, for coarse up, coarse down, fine up, fine down
CASES = {
    "worst_last": [(1.0, 0.9), (1.2, 1.5), (1.6, 1.5), (2.4, 2.3)],
    "worst_first": [(2.6, 2.5), (1.1, 1.0), (1.9, 2.0), (1.7, 1.6)],
}


def pulse_edges(start, width):
    return [(start, 0.0), (start + EDGE, SUPPLY), (start + EDGE + width, SUPPLY), (start + 2 * EDGE + width, 0.0)]


def signals(delays, crossing_ns=7.0, cycles=6):
    en1, en23, inp, outp, outn, current = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, SUPPLY - 0.02)], [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for cycle in range(cycles):
        start = cycle * 100 * NS + 47 * NS
        enable = start + EDGE / 2
        en1 += pulse_edges(start, 50.5 * NS)
        en23 += pulse_edges(start, 23 * NS)
        en23_off = start + EDGE + 23 * NS + EDGE / 2
        en1_off = start + EDGE + 50.5 * NS + EDGE / 2
        current += [(start, 0.0), (start + EDGE, -CURRENTS["early"]), (enable + 10 * NS, -CURRENTS["early"]),
                    (enable + 10.5 * NS, -CURRENTS["both"]), (en23_off - 0.1 * NS, -CURRENTS["both"]),
                    (en23_off + 0.1 * NS, -CURRENTS["first"]), (en1_off - 0.1 * NS, -CURRENTS["first"]),
                    (en1_off + 0.1 * NS, 0.0)]
        if cycle < 2:
            continue
        slope = SLOPES[cycle - 2]
        rise, fall = delays[cycle - 2]
        crossing = enable + crossing_ns * NS
        asserted, released = (outp, outn) if slope > 0 else (outn, outp)
        inp += [(start - 5 * NS, TRIP - slope * (crossing - start + 5 * NS)),
                (en1_off, TRIP + slope * (en1_off - crossing)), (en1_off + 1 * NS, SUPPLY - 0.02)]
        released += [(enable + 0.4 * NS, 0.0), (enable + 0.6 * NS, SUPPLY),
                     (crossing + fall * NS - 0.05 * NS, SUPPLY), (crossing + fall * NS + 0.05 * NS, 0.0)]
        asserted += [(crossing + rise * NS - 0.05 * NS, 0.0), (crossing + rise * NS + 0.05 * NS, SUPPLY),
                     (en23_off - 0.1 * NS, SUPPLY), (en23_off + 0.1 * NS, 0.0)]
    end = cycles * 100 * NS
    waves = dict(inp=inp, outp=outp, outn=outn, en1=en1, en23=en23, current=current)
    for name, wave in waves.items():
        wave.append((end, wave[-1][1]))
        waves[name] = [(round(time * 1e15) / 1e15, value) for time, value in wave]
    return waves


def table_text(waves, stop=None):
    times = np.unique(np.round(np.concatenate([[point[0] for point in wave] for wave in waves.values()]) * 1e15)) / 1e15
    if stop is not None:
        times = times[times <= stop]
    columns = [np.interp(times, *zip(*waves[name])) for name in ("inp", "outp", "outn", "en1", "en23", "current")]
    lines = [f"# {MARK}", "time v(inp) v(outp) v(outn) v(en1) v(en23) i(vdd)"]
    for row in zip(times, *columns):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    return "\n".join(lines) + "\n"


def log_text(trip_outn=True, failed=False):
    lines = [f"* {MARK}", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
             f"trip_outp           =  {TRIP_OUTP:.9e}"]
    if failed:
        lines.append("Error: measure  trip_outn  :  WHEN or AT out of interval")
    elif trip_outn:
        lines.append(f"trip_outn           =  {TRIP_OUTN:.9e}")
    lines.append(f"supply_v = {SUPPLY:.9e}")
    return "\n".join(lines) + "\n"


def write(name, table, log):
    folder = HERE / f"comparator_{name}"
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(f"* {MARK}\n.end\n")
    (folder / "run.log").write_text(log)
    if table is not None:
        (folder / "comparator_tran.txt").write_text(table)


def main():
    for folder in HERE.glob("comparator_*"):
        shutil.rmtree(folder)
    for name, delays in CASES.items():
        write(name, table_text(signals(delays)), log_text())
    good = signals(CASES["worst_last"])
    write("missing_table", None, log_text())
    write("truncated", table_text(good, stop=450 * NS), log_text())
    garbled = table_text(good).split("\n")
    garbled[40] = garbled[40].replace("e", "x", 2)
    write("garbled", "\n".join(garbled), log_text())
    write("no_trip", table_text(good), log_text(trip_outn=False))
    write("failed_trip", table_text(good), log_text(failed=True))
    write("late_ramp", table_text(signals(CASES["worst_last"], crossing_ns=10.0)), log_text())
    write("stale", table_text(good), log_text())


if __name__ == "__main__":
    main()
