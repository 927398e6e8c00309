import os
import time

import numpy as np
import pytest

from measure import waves
from measure.waves import MeasureError


def clock(starts, width=47e-9, edge=0.2e-9, end=None, high=1.2):
    """A phi2 column from time 0 that crosses high/2 at each start and width later."""
    points = [(-1.0, 0.0)]
    for start in starts:
        points += [(start - edge / 2, 0.0), (start + edge / 2, high),
                   (start + width - edge / 2, high), (start + width + edge / 2, 0.0)]
    points = np.array(points)
    end = points[-1, 0] if end is None else end
    times = np.unique(np.concatenate([[0.0, end], points[:, 0]]))
    times = times[(times >= 0) & (times <= end)]
    return {"time": times, "phi2": np.interp(times, points[:, 0], points[:, 1])}


def write(path, text, age=0):
    path.write_text(text)
    moment = time.time() - age
    os.utime(path, (moment, moment))
    return path


# TABLES

def test_read_table(tmp_path):
    deck = write(tmp_path / "run.sp", "deck\n", age=60)
    path = write(tmp_path / "a.dat", " time  vout  phi2\n 0 0.5 0\n 1e-9 0.6 1.2\n")
    table = waves.read_table(path, ["phi2", "vout"], start=deck)
    assert list(table["vout"]) == [0.5, 0.6]
    assert list(table["time"]) == [0.0, 1e-9]


def test_read_table_repeated_time(tmp_path):
    # ngspice may print a breakpoint more than once; the last row stands.
    path = write(tmp_path / "a.dat", " time vout\n 0 0.5\n 1e-9 0.6\n 1e-9 0.7\n 2e-9 0.8\n")
    table = waves.read_table(path, ["vout"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["vout"]) == [0.5, 0.7, 0.8]


@pytest.mark.parametrize("text, message", [
    (" time vout\n 0 0.5\n 1e-9 0.6", "ends inside a line"),
    (" time vout\n 0 0.5\n 1e-9\n", "line 3 has 1 fields"),
    (" time vout\n 0 0.5\n 1e-9 O.6\n", "line 3 is not numeric"),
    (" time vout\n 0 0.5\n 0 0.6\n", "fewer than two distinct times"),
    (" time vout\n 0 0.5\n 2e-9 0.6\n 1e-9 0.7\n", "time runs backwards"),
    (" time vout\n 0 0.5\n", "fewer than two samples"),
    (" time phi2\n 0 0.5\n 1e-9 0.6\n", "no column vout"),
    (" vout time\n 0 0.5\n 1e-9 0.6\n", "header that starts with time"),
    ("", "header that starts with time"),
])
def test_read_table_refuses(tmp_path, text, message):
    path = write(tmp_path / "a.dat", text)
    with pytest.raises(MeasureError, match=message):
        waves.read_table(path, ["vout"])


def test_read_table_age(tmp_path):
    path = write(tmp_path / "a.dat", " time vout\n 0 0.5\n 1e-9 0.6\n", age=60)
    with pytest.raises(MeasureError, match="run.sp: missing"):
        waves.read_table(path, ["vout"], start=tmp_path / "run.sp")
    write(tmp_path / "run.sp", "deck\n")
    with pytest.raises(MeasureError, match="older than run.sp"):
        waves.read_table(path, ["vout"], start=tmp_path / "run.sp")


# LOGIC LEVELS

def test_threshold_from_phi2(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert waves.logic_threshold(clock([50e-9], high=1.08)) == pytest.approx(0.54)


def test_threshold_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    assert waves.logic_threshold(clock([50e-9], high=1.2)) == pytest.approx(0.66)
    monkeypatch.setenv("SIGNOFF_VDD", "1,32")
    with pytest.raises(MeasureError, match="not a number"):
        waves.logic_threshold(clock([50e-9]))


def test_threshold_without_a_clock(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match="no logic level"):
        waves.logic_threshold({"time": np.array([0.0, 1e-9]), "phi2": np.zeros(2)})


# PHI2 PULSES AND PERIODS

def test_crossing_directions():
    table = clock([50e-9])
    assert waves.crossings(table["time"], table["phi2"], 0.6, +1) == pytest.approx([50e-9])
    assert waves.crossings(table["time"], table["phi2"], 0.6, -1) == pytest.approx([97e-9])


def test_pulses_skip_the_cut_ends():
    table = clock([-20e-9, 50e-9, 150e-9, 250e-9], end=270e-9)
    pulses = waves.phi2_pulses(table, 0.6)
    assert pulses[:, 0] == pytest.approx([50e-9, 150e-9])
    assert pulses[:, 1] == pytest.approx([97e-9, 197e-9])


def test_pulses_need_a_clock():
    table = {"time": np.array([0.0, 1e-9]), "phi2": np.full(2, 1.2)}
    with pytest.raises(MeasureError, match="never crosses"):
        waves.phi2_pulses(table, 0.6)


def test_last_period_needs_a_whole_period():
    starts = [50e-9, 150e-9, 250e-9]
    short = waves.phi2_periods(clock(starts, end=340e-9), 0.6)
    assert short[:, 0] == pytest.approx([50e-9, 150e-9])
    assert short[:, 2] == pytest.approx([150e-9, 250e-9])
    whole = waves.phi2_periods(clock(starts, end=350e-9), 0.6)
    assert whole[:, 2] == pytest.approx([150e-9, 250e-9, 350e-9])


def test_periods_need_two_pulses():
    with pytest.raises(MeasureError, match="1 whole phi2 pulses"):
        waves.phi2_periods(clock([50e-9], end=200e-9), 0.6)


# RUN

def test_run_reports(capsys):
    waves.run("demo", lambda folder: {"figure_mv": 1.25, "count": 3}, ["somewhere"])
    assert capsys.readouterr().out == "figure_mv = 1.25\ncount = 3\n"


def test_run_fails_with_its_message(capsys):
    def broken(folder):
        raise MeasureError(f"{folder.name}: no step found")

    with pytest.raises(SystemExit) as stop:
        waves.run("demo", broken, ["there"])
    assert stop.value.code == "demo: there: no step found"
    assert capsys.readouterr().out == ""


# HELD OUTPUT

def held_output(kick_up, kick_down, late_level=0.0):
    """Two phi2 periods; vout kicks by kick_up at phi2's fall and by kick_down at phi1's fall."""
    table = clock([50e-9, 150e-9, 250e-9], end=260e-9)
    time = np.linspace(0, 260e-9, 2601)
    table = {"time": time, "phi2": np.interp(time, table["time"], table["phi2"])}
    vout = np.full_like(time, 0.6)
    for fall in (97e-9, 197e-9):
        vout += kick_up * (time > fall + 0.5e-9) + kick_down * (time > fall + 50e-9)
    table["vout"] = vout
    table["late"] = np.full_like(time, late_level)
    return table


@pytest.mark.parametrize("up, down, step", [(2e-3, -2.5e-3, 2e-3), (-1e-3, 3e-3, 2e-3), (0.3e-3, 0.0, 0.3e-3)])
def test_hold_step_is_the_largest_excursion(up, down, step):
    """A step at phi2's fall that phi1's fall takes back counts in full, in either sign."""
    table = held_output(up, down)
    periods = waves.phi2_periods(table, 0.6)
    steps = waves.hold_steps(table, periods, 0.6, 1e-9, 20e-9)
    assert len(steps) == 2
    assert steps == pytest.approx([step, step], abs=1e-9)


def test_hold_step_needs_a_period_that_is_not_late():
    table = held_output(2e-3, -2e-3, late_level=1.2)
    with pytest.raises(MeasureError, match="no whole period with its late flag low"):
        waves.hold_steps(table, waves.phi2_periods(table, 0.6), 0.6, 1e-9, 20e-9)
