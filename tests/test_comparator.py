import os
import shutil
from pathlib import Path

import pytest

from measure import comparator
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"


def run_folder(name, tmp_path, stale=False):
    """Copy a case into a run folder, dropping the generator's mark above the table header."""
    source = CASES / f"comparator_{name}"
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(source / "run.sp", folder / "run.sp")
    shutil.copy(source / "run.log", folder / "run.log")
    table = source / comparator.TABLE
    if table.exists():
        lines = table.read_text().split("\n", 1)
        (folder / comparator.TABLE).write_text(lines[1])
    deck = (folder / "run.sp").stat().st_mtime
    if table.exists():
        when = deck - 60 if stale else deck + 1
        os.utime(folder / comparator.TABLE, (when, when))
    return folder


def figures(folder, capsys):
    comparator.main([str(folder)])
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.strip().split("\n")}


@pytest.mark.parametrize("name, expected", [
    ("worst_last", dict(coarse_up_ns=1.0, coarse_down_ns=1.5, fine_up_ns=1.6, fine_down_ns=2.4, delay_ns=2.4)),
    ("worst_first", dict(coarse_up_ns=2.6, coarse_down_ns=1.1, fine_up_ns=2.0, fine_down_ns=1.7, delay_ns=2.6)),
])
def test_delays_and_worst(name, expected, tmp_path, capsys):
    found = figures(run_folder(name, tmp_path), capsys)
    for key, value in expected.items():
        assert found[key] == pytest.approx(value, abs=1e-3), key


def test_trip_and_currents(tmp_path, capsys):
    found = figures(run_folder("worst_last", tmp_path), capsys)
    assert found["trip_mv"] == pytest.approx(0.4, abs=1e-6)
    assert found["on_current_en1_ua"] == pytest.approx(30, abs=1e-3)
    assert found["on_current_en23_ua"] == pytest.approx(50, abs=1e-3)
    assert found["settle_error_pct"] == pytest.approx(2.5, abs=1e-3)


@pytest.mark.parametrize("name, message", [
    ("missing_table", "missing"),
    ("truncated", "enable pulses"),
    ("garbled", "not numeric"),
    ("no_trip", "trip_outn printed 0 times"),
    ("failed_trip", "failed"),
    ("late_ramp", "outside 5 to 8 ns"),
])
def test_bad_input_fails(name, message, tmp_path):
    with pytest.raises(MeasureError, match=message):
        comparator.main([str(run_folder(name, tmp_path))])


def test_stale_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="not from this run"):
        comparator.main([str(run_folder("stale", tmp_path, stale=True))])
