import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from measure import transfer, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"



def load(folder, case):
    shutil.copy(CASES / f"transfer_{case}.dat", folder / "transfer.dat")
    return folder / "transfer.dat"


def figures(folder, capsys):
    waves.run("transfer", transfer.measure, [str(folder)])
    output = capsys.readouterr()
    result = {name.strip(): float(value) for name, value in
              (line.split("=") for line in output.out.splitlines())}
    return result, output.err


def failure(folder):
    with pytest.raises(SystemExit) as stop:
        waves.run("transfer", transfer.measure, [str(folder)])
    return str(stop.value.code)


# KNOWN ANSWERS

@pytest.mark.parametrize("case", ["normal", "reversed"])
def test_worst_in_both_orders(folder, capsys, case):
    """35.1 ns and a -0.9 mV drift are the worst, early in transfer_normal and late in transfer_reversed.

    The first period runs past phi2 and is not evaluated, and a late pulse
    inside one phi2 is never read.
    """
    load(folder, case)
    result, notes = figures(folder, capsys)
    assert result["worst_ns"] == pytest.approx(35.1, abs=0.01)
    assert result["unfinished"] == 0
    assert result["cycles"] == 30
    assert result["vx_drift_mv"] == pytest.approx(0.9, abs=1e-3)
    assert result["late_cycles"] == 0
    assert notes == ""


def test_faults(folder, capsys):
    load(folder, "faults")
    result, _ = figures(folder, capsys)
    assert result["worst_ns"] == 100
    assert result["unfinished"] == 5
    assert result["cycles"] == 30
    assert result["vx_drift_mv"] == pytest.approx(0.9, abs=1e-3)
    assert result["late_cycles"] == 1


@pytest.mark.parametrize("cycle, reason", [
    (5, "s falls after phi2"),
    (9, "no fine phase"),
    (14, "vx retraces 0.08 mV in the fine phase, 0.6 mV needed"),
    (19, "vx retraces -2.91 mV in the fine phase"),
    (24, "e1d followed by e2d"),
])
def test_fault_reasons(folder, capsys, cycle, reason):
    load(folder, "faults")
    _, notes = figures(folder, capsys)
    lines = [line for line in notes.splitlines() if line.startswith(f"unfinished cycle {cycle} ")]
    assert len(lines) == 1 and reason in lines[0]


def test_swapped_fine_columns(folder):
    """With e2u and e2d swapped every fine phase runs the wrong way, so no transfer finishes."""
    path = load(folder, "normal")
    lines = path.read_text().splitlines()
    header = lines[0].replace("e2u", "swap").replace("e2d", "e2u").replace("swap", "e2d")
    path.write_text("\n".join([header, *lines[1:]]) + "\n")
    assert "no transfer finished in 30 cycles" in failure(folder)


def test_threshold_from_environment(folder, capsys, monkeypatch):
    load(folder, "normal")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures(folder, capsys)[0]["worst_ns"] == pytest.approx(35.1, abs=0.01)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2 V")
    assert "SIGNOFF_VDD = '1.2 V' is not a number" in failure(folder)


# FILES THAT GIVE NO FIGURE

def test_one_period_short(folder):
    path = load(folder, "normal")
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 3.1e-6]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    assert "29 whole phi2 periods after the first, 30 are needed" in failure(folder)


def test_cut_inside_a_line(folder):
    path = load(folder, "normal")
    text = path.read_text()
    path.write_text(text[:len(text) - 30])
    assert "ends inside a line" in failure(folder)


def test_garbled_number(folder):
    path = load(folder, "normal")
    lines = path.read_text().splitlines()
    words = lines[300].split()
    lines[300] = " ".join([*words[:3], words[3].replace("0", "O"), *words[4:]])
    path.write_text("\n".join(lines) + "\n")
    assert "line 301 is not numeric" in failure(folder)


def test_missing_column(folder):
    path = load(folder, "normal")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("e2d", "e2x"), *lines[1:]]) + "\n")
    assert "no column e2d" in failure(folder)


def test_stale_table(folder):
    path = load(folder, "normal")
    past = time.time() - 7200
    os.utime(path, (past, past))
    assert "older than run.sp" in failure(folder)


def test_missing_deck(folder):
    load(folder, "normal")
    (folder / "run.sp").unlink()
    assert "run.sp: missing" in failure(folder)


# COMMAND LINE

def test_command_line(folder):
    load(folder, "faults")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    done = subprocess.run([sys.executable, "-m", "measure.transfer", str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "worst_ns = 100\n" in done.stdout
    assert "unfinished = 5\n" in done.stdout
    assert done.stderr.count("unfinished cycle") == 5

    environment.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, "-m", "measure.transfer"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip() == "transfer: no run folder: pass one or set SIGNOFF_DIR"
