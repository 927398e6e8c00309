import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from measure import powerup, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(folder, case):
    shutil.copy(CASES / f"powerup_{case}.dat", folder / "powerup.dat")
    return folder / "powerup.dat"


def figures(folder, capsys):
    waves.run("powerup", powerup.measure, [str(folder)])
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def failure(folder):
    with pytest.raises(SystemExit) as stop:
        waves.run("powerup", powerup.measure, [str(folder)])
    return str(stop.value.code)


def rewrite(path, column, change):
    lines = [line.split() for line in path.read_text().splitlines()]
    index = lines[0].index(column)
    for words in lines[1:]:
        words[index] = change(words[index])
    path.write_text("\n".join(" ".join(words) for words in lines) + "\n")


# KNOWN ANSWERS

@pytest.mark.parametrize("case", ["below", "above"])
def test_settles_from_either_side(folder, capsys, case):
    """vout is 27 mV off at the 6th sample after vdd is up and 18 mV off at the 7th, 4 mV off at the end."""
    load(folder, case)
    result = figures(folder, capsys)
    assert result["settle_cycles"] == 7
    assert result["error_mv"] == pytest.approx(4.0, abs=1e-3)
    assert result["supply_up_ns"] == pytest.approx(900.0, abs=0.01)


def test_late_cycles_after_the_supply_is_up(folder, capsys):
    load(folder, "below")
    assert figures(folder, capsys)["late_cycles"] == 2
    load(folder, "above")
    assert figures(folder, capsys)["late_cycles"] == 0


def test_leaving_the_band_counts_from_the_return(folder, capsys):
    load(folder, "glitch")
    result = figures(folder, capsys)
    assert result["settle_cycles"] == 14
    assert result["error_mv"] == pytest.approx(4.0, abs=1e-3)


def test_stuck_output_counts_past_the_run(folder, capsys):
    """Thirty samples follow the supply; a vout that never arrives counts 31."""
    load(folder, "stuck")
    result = figures(folder, capsys)
    assert result["settle_cycles"] == 31
    assert result["error_mv"] == pytest.approx(700.0, abs=1e-3)


def test_threshold_from_environment(folder, capsys, monkeypatch):
    load(folder, "below")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert figures(folder, capsys)["settle_cycles"] == 7
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert "phi2 never crosses 1.5 V" in failure(folder)


# WAVEFORMS THAT GIVE NO FIGURE

def test_supply_already_up(folder):
    path = load(folder, "below")
    rewrite(path, "vdd", lambda word: "1.08")
    assert "already up, so there is no power-up" in failure(folder)


def test_supply_left_at_zero(folder):
    path = load(folder, "below")
    rewrite(path, "vdd", lambda word: "0")
    assert "vdd ends at 0 V" in failure(folder)


def test_cut_short(folder):
    path = load(folder, "below")
    lines = path.read_text().splitlines()
    kept = [line for line in lines[1:] if float(line.split()[0]) <= 3400e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    assert "24 phi2 falls with a late sample after vdd is up, 25 are needed" in failure(folder)


def test_cut_inside_a_line(folder):
    path = load(folder, "below")
    text = path.read_text()
    path.write_text(text[:len(text) - 30])
    assert "ends inside a line" in failure(folder)


def test_garbled_number(folder):
    path = load(folder, "below")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "line 101 is not numeric" in failure(folder)


def test_missing_column(folder):
    path = load(folder, "below")
    lines = [line.split()[:5] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(words) for words in lines) + "\n")
    assert "no column late" in failure(folder)


def test_stale_table(folder):
    path = load(folder, "below")
    past = time.time() - 7200
    os.utime(path, (past, past))
    assert "older than run.sp" in failure(folder)


def test_missing_table(folder):
    assert "powerup.dat: missing" in failure(folder)


# COMMAND LINE

def test_command_line(folder):
    load(folder, "below")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "measure.powerup"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "settle_cycles = 7\n" in done.stdout

    (folder / "powerup.dat").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.powerup", str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("powerup: ") and "missing" in done.stderr
    assert done.stdout == ""
