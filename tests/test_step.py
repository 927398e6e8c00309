import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from measure import step, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"



def load(folder, case):
    shutil.copy(CASES / f"step_{case}.dat", folder / "step.dat")
    return folder / "step.dat"


def figures(folder, capsys):
    waves.run("step", step.measure, [str(folder)])
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def failure(folder):
    with pytest.raises(SystemExit) as stop:
        waves.run("step", step.measure, [str(folder)])
    return str(stop.value.code)


# KNOWN ANSWERS

def test_up_step(folder, capsys):
    load(folder, "up")
    result = figures(folder, capsys)

    # vout is kicked by 5% of its level once phi2 ends, so a reading taken
    # anywhere but the end of phi2 moves the gain well outside this band
    assert result["gain"] == pytest.approx(0.97, abs=1e-4)
    assert result["fc_khz"] == pytest.approx(290.17, abs=0.05)
    assert result["fit_rms_mv"] < 1e-3
    assert result["late_cycles"] == 2
    assert result["late_total"] == 4


def test_down_step_with_dither(folder, capsys):
    load(folder, "down")
    result = figures(folder, capsys)
    assert result["gain"] == pytest.approx(0.97, abs=1e-3)
    assert result["fc_khz"] == pytest.approx(290.17, rel=5e-3)
    assert result["fit_rms_mv"] == pytest.approx(0.5, abs=0.02)
    assert result["late_cycles"] == 0
    assert result["late_total"] == 0


def test_doubled_time_constant(folder, capsys):
    load(folder, "slow")
    result = figures(folder, capsys)
    assert result["fc_khz"] == pytest.approx(145.09, abs=0.05)
    assert result["gain"] == pytest.approx(1.0, abs=1e-4)


def test_inverted_output_gives_negative_gain(folder, capsys):
    load(folder, "inverted")
    result = figures(folder, capsys)
    assert result["gain"] == pytest.approx(-1.0, abs=1e-4)
    assert result["fc_khz"] == pytest.approx(290.17, abs=0.05)


def test_threshold_from_environment(folder, capsys, monkeypatch):
    load(folder, "up")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert figures(folder, capsys)["gain"] == pytest.approx(0.97, abs=1e-4)
    monkeypatch.setenv("SIGNOFF_VDD", "3.0")
    assert "phi2 never crosses 1.5 V" in failure(folder)


@pytest.mark.parametrize("case", ["hold_up", "hold_down"])
def test_held_output_step(folder, capsys, case):
    """5 mV is the largest step while vout is held, up in one case and down later in the other; the 9 mV step is in a late cycle."""
    load(folder, case)
    result = figures(folder, capsys)
    assert result["hold_step_mv"] == pytest.approx(5.0, abs=1e-3)
    assert result["late_total"] == 1


def test_held_output_step_with_every_cycle_late(folder):
    path = load(folder, "hold_up")
    lines = [line.split() for line in path.read_text().splitlines()]
    column = lines[0].index("late")
    for words in lines[1:]:
        words[column] = "1.2"
    path.write_text("\n".join(" ".join(words) for words in lines) + "\n")
    assert "no whole period with its late flag low" in failure(folder)


# WAVEFORMS THAT GIVE NO FIGURE

@pytest.mark.parametrize("case, message", [
    ("in_phi1", "not inside a phi2 pulse"),
    ("early_reversal", "reversal comes 20 periods after the step"),
    ("reversal_in_phi1", "reversal comes 24.5 periods after the step"),
    ("frozen", "too little to fit"),
])
def test_unusable_waveform(folder, case, message):
    load(folder, case)
    assert message in failure(folder)


def test_cut_before_the_last_late_sample(folder):
    path = load(folder, "up")
    lines = path.read_text().splitlines()
    end = float(lines[-1].split()[0])
    kept = [line for line in lines[1:] if float(line.split()[0]) <= end - 60e-9]
    path.write_text("\n".join(lines[:1] + kept) + "\n")
    assert "9 phi2 falls with a late sample follow the reversal" in failure(folder)


def test_cut_before_the_reversal(folder):
    path = load(folder, "up")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    assert "crosses its mid-level 1 times" in failure(folder)


def test_cut_inside_a_line(folder):
    path = load(folder, "up")
    text = path.read_text()
    path.write_text(text[:len(text) - 30])
    assert "ends inside a line" in failure(folder)


def test_garbled_number(folder):
    path = load(folder, "up")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert "line 101 is not numeric" in failure(folder)


def test_missing_column(folder):
    path = load(folder, "up")
    lines = [line.split()[:4] for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(words) for words in lines) + "\n")
    assert "no column late" in failure(folder)


def test_stale_table(folder):
    path = load(folder, "up")
    past = time.time() - 7200
    os.utime(path, (past, past))
    assert "older than run.sp" in failure(folder)


def test_missing_table(folder):
    assert "step.dat: missing" in failure(folder)


# COMMAND LINE

def test_command_line(folder):
    load(folder, "up")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "measure.step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "gain = 0.97\n" in done.stdout

    (folder / "step.dat").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.step", str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("step: ") and "missing" in done.stderr
    assert done.stdout == ""
