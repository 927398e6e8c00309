import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
STAGES = "ihp-sg13g2/cbsc_testmode/base"
CORES = 2
CORNERS = ("slow", "fast")
UNTIMED = 1e20  # OpenSTA's slack where no path ends


class FlowError(Exception):
    """A flow step that failed, or a report that can't give its figure."""


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def worst_slacks(text, path="slack.log"):
    """Worst setup and hold slack in ns, each over the slow and fast corners, from slack.tcl's lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "slack":
            continue
        if len(words) != 4 or words[2] not in ("setup", "hold"):
            raise FlowError(f"{path}: unreadable line: {line.strip()[:80]}")
        try:
            value = float(words[3])
        except ValueError:
            raise FlowError(f"{path}: unreadable line: {line.strip()[:80]}") from None
        if not abs(value) < UNTIMED:
            raise FlowError(f"{path}: {words[2]} slack at {words[1]} is {words[3]}, not a timed path's")
        key = (words[1], words[2])
        if key in found:
            raise FlowError(f"{path}: two {words[2]} slacks for {words[1]}")
        found[key] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold") if (corner, check) not in found]
    if missing:
        raise FlowError(f"{path}: no slack for {', '.join(missing)}")
    return (min(found[corner, "setup"] for corner in CORNERS),
            min(found[corner, "hold"] for corner in CORNERS))


def violations(route_log, drc_report):
    """Detailed routing's violation count, which its log and its DRC report must agree on."""
    count = metric(read_metrics(route_log), "detailedroute__route__drc_errors", route_log)
    if count != int(count) or count < 0:
        raise FlowError(f"{route_log}: {count} violations is not a count")
    drc_report = Path(drc_report)
    if not drc_report.is_file():
        raise FlowError(f"{drc_report}: missing")
    listed = sum(line.startswith("violation type:") for line in drc_report.read_text().splitlines())
    if listed != count:
        raise FlowError(f"{drc_report}: lists {listed} violations, {route_log.name} counts {int(count)}")
    return int(count)


def figures(work):
    logs = work / "logs" / STAGES
    reports = work / "reports" / STAGES
    slack_log = work / "slack.log"
    if not slack_log.is_file():
        raise FlowError(f"{slack_log}: missing")
    setup, hold = worst_slacks(slack_log.read_text(), slack_log)
    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "violations": violations(logs / "5_2_route.json", reports / "5_route_drc.rpt"),
    }


def make(work, targets, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"no flow under FLOW_HOME ({flow_home})")

    # Yosys's abc can hang on a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}",
               *targets]
    with open(work / log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if result.returncode:
        raise FlowError(f"make {targets[0]} exited with {result.returncode}, see {work / log}")


def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    make(work, ["finish"], "flow.log")


def time_corners(work):
    make(work, ["run", f"RUN_SCRIPT={ROOT / 'flow' / 'slack.tcl'}", "RUN_LOG_NAME_STEM=slack"], "slack.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stock OpenROAD flow of cbsc_testmode, with its slack and violations")
    default = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    parser.add_argument("--work", type=Path, default=default)
    parser.add_argument("--report-only", action="store_true", help="time and read an earlier run")
    arguments = parser.parse_args(argv)
    work = arguments.work.resolve()
    try:
        if not arguments.report_only:
            run_flow(work)
        time_corners(work)
        result = figures(work)
    except FlowError as error:
        sys.exit(f"flow: {error}")
    for name, value in result.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
