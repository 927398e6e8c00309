import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from measure import dcfit, waves

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"



def load(folder, case):
    """dc_fit, then the runs of case that differ from it."""
    for source in [*sorted((CASES / "dc_fit").glob("dc_*.dat")), *sorted((CASES / f"dc_{case}").glob("dc_*.dat"))]:
        shutil.copy(source, folder / source.name)


def figures(folder, capsys):
    waves.run("dcfit", dcfit.measure, [str(folder)])
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def failure(folder):
    with pytest.raises(SystemExit) as stop:
        waves.run("dcfit", dcfit.measure, [str(folder)])
    return str(stop.value.code)


# KNOWN ANSWERS

@pytest.mark.parametrize("case", ["fit", "reversed"])
def test_fit(folder, capsys, case):
    """The worst residual is 1.5 mV, in the first two files of dc_fit and, negative, in the second last of dc_reversed.

    vout is kicked by 5% of its level once phi2 ends, so a reading taken
    anywhere but the end of phi2 shows in gain_fit.
    """
    load(folder, case)
    result = figures(folder, capsys)
    assert result["error_mv"] == pytest.approx(1.5, abs=0.01)
    assert result["gain_fit"] == pytest.approx(0.98, abs=1e-4)
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert result["settle_mv"] == pytest.approx(0.6, abs=0.01)


# RUNS THAT GIVE NO FIGURE

@pytest.mark.parametrize("case, message", [
    ("one_side", "level +100 mV (0.7 V) is not approached from above"),
    ("near", "level +0 mV (0.6 V) is not approached from below"),
    ("four_levels", "expected 5 levels with two runs each"),
])
def test_unusable_runs(folder, case, message):
    load(folder, case)
    assert message in failure(folder)


def test_missing_run(folder):
    load(folder, "fit")
    (folder / "dc_9.dat").unlink()
    assert "dc_9.dat: missing" in failure(folder)


def test_run_cut_at_a_row(folder):
    load(folder, "fit")
    path = folder / "dc_3.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    assert "dc_3.dat: ends at" in failure(folder)


def test_run_cut_inside_a_line(folder):
    load(folder, "fit")
    path = folder / "dc_6.dat"
    text = path.read_text()
    path.write_text(text[:len(text) - 25])
    assert "dc_6.dat: ends inside a line" in failure(folder)


def test_garbled_number(folder):
    load(folder, "fit")
    path = folder / "dc_2.dat"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace(lines[50].split()[2], "nan")
    path.write_text("\n".join(lines) + "\n")
    assert "dc_2.dat: holds nan" in failure(folder)


def test_missing_column(folder):
    load(folder, "fit")
    path = folder / "dc_0.dat"
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(words[:1] + words[2:]) for words in lines) + "\n")
    assert "no column vin" in failure(folder)


def test_stale_run(folder):
    load(folder, "fit")
    past = time.time() - 7200
    os.utime(folder / "dc_5.dat", (past, past))
    assert "dc_5.dat: older than run.sp" in failure(folder)


# COMMAND LINE

def test_command_line(folder):
    load(folder, "fit")
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    done = subprocess.run([sys.executable, "-m", "measure.dcfit", str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "gain_fit = 0.98\n" in done.stdout

    load(folder, "one_side")
    done = subprocess.run([sys.executable, "-m", "measure.dcfit", str(folder)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.startswith("dcfit: ")
