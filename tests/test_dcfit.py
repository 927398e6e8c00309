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
    anywhere but the end of phi2 shows in gain_fit. The last samples at
    0 mV turn by 0.3 mV, which the fit leaves as a 0.23 mV residual.
    """
    load(folder, case)
    result = figures(folder, capsys)
    assert result["error_mv"] == pytest.approx(1.5, abs=0.01)
    assert result["gain_fit"] == pytest.approx(0.98, abs=1e-4)
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert result["fit_residual_mv"] == pytest.approx(0.235, abs=0.01)


def test_settled_values(folder):
    """The runs of dc_fit settle to vcm + 0.98 level + 3 mV + their shifts.

    This holds for the dithered runs and for the run whose first sample is
    1 mV off. The two runs whose last sample turns are left out.
    """
    load(folder, "fit")
    shifts = {0: -1.5, 1: 1.5, 2: 0, 3: 0, 6: 0, 7: 0, 8: -0.9, 9: 0.9}
    for number, shift in shifts.items():
        run = dcfit.read_run(folder, number)
        level = round(run["level"] - 0.6, 6)
        assert run["settled"] == pytest.approx(0.6 + 0.98 * level + 3e-3 + shift * 1e-3, abs=20e-6)


@pytest.mark.parametrize("case, error", [("turn_out", 1.93), ("turn_in", 1.39)])
def test_turned_last_sample(folder, capsys, case, error):
    """The worse of a run's fitted value and its last sample counts.

    The 1.5 mV runs' last samples turn 0.4 mV. Turned away from the line the
    last sample gives the error, turned towards it the fitted value does,
    pulled in by 0.11 mV.
    """
    load(folder, case)
    result = figures(folder, capsys)
    assert result["error_mv"] == pytest.approx(error, abs=0.01)
    assert result["gain_fit"] == pytest.approx(0.98, abs=1e-4)


@pytest.mark.parametrize("case", ["hold_up", "hold_down"])
def test_held_output_step(folder, capsys, case):
    """16 mV is the largest step while vout is held, up first or down second; larger ones are in a late cycle or the first two periods."""
    load(folder, case)
    assert figures(folder, capsys)["hold_step_mv"] == pytest.approx(16.0, abs=1e-3)


# RUNS THAT GIVE NO FIGURE

@pytest.mark.parametrize("case, message", [
    ("one_side", "level +100 mV (0.7 V) is not approached from above"),
    ("near", "level +0 mV (0.6 V) is not approached from below"),
    ("four_levels", "expected 5 levels with two runs each"),
    ("late_jump", "no tail of 4 samples or more fits within 0.1 mV"),
    ("short", "dc_0.dat: 10 whole phi2 pulses, 12 are needed"),
    ("garbled", "dc_2.dat: line 41 is not numeric"),
])
def test_unusable_runs(folder, case, message):
    load(folder, case)
    assert message in failure(folder)


@pytest.mark.parametrize("case", ["jump", "glitch"])
def test_fit_after_a_jump(folder, capsys, case):
    """A transfer 1.2 mV off the pole's path, or one sample 1 mV off it, leaves the run usable.

    The fit starts at the first sample after which the pole fits cleanly: the one the jump lands
    on, or the one after the glitch. The figures are then those of dc_fit.
    """
    load(folder, case)
    waves.run("dcfit", dcfit.measure, [str(folder)])
    output = capsys.readouterr()
    result = {name.strip(): float(value) for name, value in (line.split("=") for line in output.out.splitlines())}
    assert result["error_mv"] == pytest.approx(1.5, abs=0.01)
    assert result["gain_fit"] == pytest.approx(0.98, abs=1e-3)
    assert "dc_3.dat: the pole fit starts at sample" in output.err


def test_missing_run(folder):
    load(folder, "fit")
    (folder / "dc_9.dat").unlink()
    assert "dc_9.dat: missing" in failure(folder)


def test_run_cut_at_a_row(folder):
    load(folder, "fit")
    path = folder / "dc_3.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    assert "dc_3.dat: ends at" in failure(folder)


def test_run_cut_before_its_last_sample(folder):
    load(folder, "fit")
    path = folder / "dc_8.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-20]) + "\n")
    assert "dc_8.dat: 9 whole phi2 pulses, 12 are needed" in failure(folder)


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
