import pytest

from bench import dc
from measure import dcfit
from measure.waves import MeasureError

CORE_SCHEMATIC = """.subckt cbsc_core vdd vss iref vcm vx vout phi1 phi2 en1 late
xcontrol vdd vss phi1 phi2 outp outn en1 en23 e1u e2u e1d e2d s late cbsc_control
.ends cbsc_core
"""
CORE_EXTRACTED = """.subckt cbsc_core vdd vss iref vcm vx vout phi1 phi2 en1 late
X0 xcontrol_ffb xcontrol_ff vss vss sg13_lv_nmos w=0.74u l=0.13u
.ends cbsc_core
"""


def test_runs_cover_each_level_from_both_sides():
    runs = dc.runs()
    assert [number for number, _, _ in runs] == list(range(dcfit.RUNS))
    levels = sorted({level for _, level, _ in runs})
    assert len(levels) == dcfit.LEVELS
    for level in levels:
        starts = sorted(start for _, run_level, start in runs if run_level == level)
        assert starts[0] < 0 < starts[1]


def test_latch_names_follow_the_netlist():
    assert dc.latch_names(CORE_SCHEMATIC) == ("xdut.xcore.xcontrol.ff", "xdut.xcore.xcontrol.ffb")
    assert dc.latch_names(CORE_EXTRACTED) == ("xdut.xcore.xcontrol_ff", "xdut.xcore.xcontrol_ffb")


def test_no_core_fails():
    with pytest.raises(MeasureError, match="no cbsc_core"):
        dc.latch_names(".subckt cbsc_network a b\n.ends\n")


def test_no_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        dc.measure(tmp_path)


def test_failed_ngspice_run_fails(tmp_path, monkeypatch):
    """A run whose ngspice stops with an error voids the bench, with its run named."""
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE_SCHEMATIC)
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(dc, "DECK", tmp_path / "missing.sp")
    with pytest.raises(MeasureError, match="run 0"):
        dc.measure(tmp_path)
