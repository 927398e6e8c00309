import shutil
import subprocess
from pathlib import Path

import pytest

from measure import reset
from measure.waves import MeasureError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "testmode_frame_reset.patch"


def planted_copy(tmp_path, old, new):
    """A copy of the RTL with one change; the text to change must be there exactly once."""
    text = reset.RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "cbsc_testmode.sv"
    copy.write_text(text.replace(old, new))
    return copy


# LOG READER

def test_reads_unknown_count():
    log = "120 ns: scan_out is x after a phi1 edge\nreset test: 360 checks, 3 unknown\n"
    assert reset.read_log(log) == 3


def test_reads_clean_log():
    assert reset.read_log("reset test: 360 checks, 0 unknown\n") == 0


@pytest.mark.parametrize("log", [
    "",
    "120 ns: scan_out is x after a phi1 edge\n",
    "reset test: 360 checks, x unknown\n",
    "reset test: 360 checks\n",
    "reset test: 0 checks, 0 unknown\n",
    "reset test: 3 checks, 5 unknown\n",
    "reset test: 360 checks, 0 unknown\nreset test: 360 checks, 2 unknown\n",
], ids=["empty", "truncated", "garbled", "cut_line", "nothing_checked", "more_than_checked", "twice"])
def test_refuses_bad_log(log):
    with pytest.raises(MeasureError):
        reset.read_log(log)


# SIMULATION

def test_design_has_no_unknown_output(tmp_path):
    assert reset.simulate(reset.RTL, tmp_path) == 0
    assert "360 checks" in (tmp_path / "reset.log").read_text()


def test_catches_frame_left_out_of_reset(tmp_path):
    """The fault patch leaves scan_out unknown until eight zeros have shifted in."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(reset.RTL, tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=tmp_path, check=True)
    assert reset.simulate(tmp_path / "rtl" / "cbsc_testmode.sv", tmp_path / "run") >= 8


def test_catches_undriven_output(tmp_path):
    copy = planted_copy(tmp_path, "assign scan_out = frame[7];", "")
    assert reset.simulate(copy, tmp_path / "run") > 0


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        reset.simulate(tmp_path / "none.sv", tmp_path)


def test_rtl_that_does_not_compile_fails(tmp_path):
    copy = planted_copy(tmp_path, "endmodule", "")
    with pytest.raises(MeasureError, match="iverilog"):
        reset.simulate(copy, tmp_path / "run")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        reset.main(["--out", str(tmp_path / "run")])
    assert "not found" in str(stop.value.code)


def test_prints_figure(tmp_path, capsys):
    reset.main(["--out", str(tmp_path)])
    assert capsys.readouterr().out == "unknown_outputs = 0\n"
