"""The dc bench's ten runs side by side, fitted together by measure.dcfit.

One after the other in one ngspice they took 40 minutes at a corner, over a bench's 20 minutes.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import dcfit, waves
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "dc.sp"
# signoff gives a command the netlist of one cell: the core, extracted where it is drawn. The
# network (not drawn) and the filter's top level come from the project beside it.
NETWORK = ROOT / "build" / "cells" / "cbsc_network.spice"
TOP = ROOT / "netlist" / "cbsc_lpf.spice"
LEVELS = [-0.2, -0.1, 0.0, 0.1, 0.2]  # V from vcm
STARTS = [-0.02, 0.02]  # V from the ideal output: from below, then from above
WORKERS = 5  # two rounds of five runs

# The fine latch is the one latch that phi1 does not clear, so its state is given for the
# operating point. signoff maps a deck's schematic names onto the extracted core, but not a
# command's, so the name is taken from the netlist that the run gets.
LATCH_SCHEMATIC = "xdut.xcore.xcontrol.{net}"
LATCH_EXTRACTED = "xdut.xcore.xcontrol_{net}"
ERRORS = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE | re.MULTILINE)


def runs():
    """(number, level, start) of each run, in the order measure.dcfit numbers them."""
    return [(2 * index + side, level, start)
            for index, level in enumerate(LEVELS) for side, start in enumerate(STARTS)]


def latch_names(netlist_text):
    extracted = re.search(r"^\.subckt\s+cbsc_core\b.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if extracted is None:
        raise MeasureError("the netlist has no cbsc_core")
    pattern = LATCH_EXTRACTED if re.search(r"\bxcontrol_ffb?\b", extracted.group(0)) else LATCH_SCHEMATIC
    return pattern.format(net="ff"), pattern.format(net="ffb")


def write_decks(folder, header, netlist):
    """The common deck run.sp, then one deck for each run in run_N/."""
    ff, ffb = latch_names(Path(netlist).read_text(errors="replace"))
    (folder / "run.sp").write_text(
        "* Settled DC error of the CBSC lowpass filter: the part that the ten runs share (written by bench/dc.py)\n"
        f".include {header}\n.include {netlist}\n"
        f".include {NETWORK}\n.include {TOP}\n.include {DECK}\n"
        f".nodeset v({ff})=0 v({ffb})={{vdd}}\n")
    for number, level, start in runs():
        run = folder / f"run_{number}"
        run.mkdir(exist_ok=True)
        (run / "run.sp").write_text(
            f"* Settled DC error, run {number}: level {level:+.3f} V, start {start:+.3f} V off the ideal output\n"
            f".param level={level} start={start}\n.include ../run.sp\n")


def simulate(folder, number):
    """Run run_N/run.sp; its table becomes dc_N.dat, and any ngspice error is the bench's."""
    run = folder / f"run_{number}"
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    if done.returncode != 0 or ERRORS.search(text):
        line = ERRORS.search(text)
        raise MeasureError(f"run {number}: ngspice exited {done.returncode}"
                           + (f": {line.group(0).strip()}" if line else "") + f" (see {run / 'run.log'})")
    if not (run / "dc.dat").is_file():
        raise MeasureError(f"run {number}: no dc.dat (see {run / 'run.log'})")
    shutil.copy(run / "dc.dat", folder / f"dc_{number}.dat")


def measure(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the models and the cells")
    write_decks(folder, header, netlist)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = [pool.submit(simulate, folder, number) for number, _, _ in runs()]
        failures = [str(error) for error in (result.exception() for result in results) if error is not None]
    if failures:
        raise MeasureError("; ".join(failures))
    return dcfit.measure(folder)


if __name__ == "__main__":
    waves.run("dc", measure)
