import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "cbsc_testmode.sv"
BENCH = ROOT / "tb" / "cbsc_testmode_reset.sv"
SUMMARY = re.compile(r"^reset test: (\d+) checks, (\d+) unknown$", re.MULTILINE)


def read_log(text, path="reset.log"):
    """Unknown output samples from the testbench's log, which must hold exactly one summary line."""
    found = SUMMARY.findall(text)
    if not found:
        raise MeasureError(f"{path}: no summary line, so the testbench did not finish")
    if len(found) > 1:
        raise MeasureError(f"{path}: {len(found)} summary lines")
    checks, unknown = (int(number) for number in found[0])
    if checks == 0:
        raise MeasureError(f"{path}: the testbench checked nothing")
    if unknown > checks:
        raise MeasureError(f"{path}: {unknown} unknown samples out of {checks} checks")
    return unknown


def execute(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError(f"{command[0]}: not found") from None
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise MeasureError(f"{command[0]} exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    return result.stdout


def simulate(rtl, folder):
    """Compile the reset testbench with rtl in Icarus, run it in folder and count the unknown outputs."""
    rtl = Path(rtl).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in (BENCH, rtl):
        if not source.is_file():
            raise MeasureError(f"{source}: missing")
    for old in ("reset.vvp", "reset.log"):
        (folder / old).unlink(missing_ok=True)

    execute(["iverilog", "-g2012", "-o", "reset.vvp", str(BENCH), str(rtl)], folder, "compile.log")
    output = execute(["vvp", "-n", "reset.vvp"], folder, "reset.log")
    return read_log(output, folder / "reset.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reset test of the test-mode logic in Icarus")
    parser.add_argument("--rtl", default=RTL, type=Path)
    parser.add_argument("--out", type=Path, default=os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    arguments = parser.parse_args(argv)
    try:
        unknown = simulate(arguments.rtl, arguments.out)
    except MeasureError as error:
        sys.exit(f"reset: {error}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
