import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sources, waves
from measure.waves import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parent.parent
sys.path.insert(0, str(CASES))
import make_sources as cases  # noqa: E402


def run_folder(tmp_path, charge_set="worst_up_low", headroom="fine_limits"):
    """A run folder whose deck is older than every table, as after a real run."""
    deck = tmp_path / "run.sp"
    deck.write_text("* stand-in deck\n")
    old = deck.stat().st_mtime - 10
    os.utime(deck, (old, old))
    shutil.copy(CASES / f"sources_headroom_{headroom}.txt", tmp_path / "sources_headroom.txt")
    for level in sources.LEVELS:
        shutil.copy(CASES / f"sources_charge_{charge_set}_{level}.txt", tmp_path / f"sources_charge_{level}.txt")
    shutil.copy(CASES / "sources_vbn.txt", tmp_path / "sources_vbn.txt")
    shutil.copy(CASES / "sources_run.log", tmp_path / "run.log")
    return tmp_path


# HEADROOM

@pytest.mark.parametrize("case", ["fine_limits", "coarse_limits"])
def test_window_edges(tmp_path, case):
    figures = sources.measure(run_folder(tmp_path, headroom=case))
    low, high = cases.headroom_answer(cases.HEADROOM_SCALES[case])
    assert figures["window_low_v"] == pytest.approx(low, abs=2e-3)
    assert figures["window_high_v"] == pytest.approx(high, abs=2e-3)
    assert figures["headroom_v"] == pytest.approx(high - low, abs=4e-3)


def test_currents_at_centre_keep_sign_and_ratio(tmp_path):
    figures = sources.measure(run_folder(tmp_path))
    assert figures["iref_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["up_coarse_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["up_fine_ua"] == pytest.approx(0.2, rel=1e-3)
    assert figures["down_coarse_ua"] == pytest.approx(-1.5, rel=1e-3)
    assert figures["down_fine_ua"] == pytest.approx(-0.2, rel=1e-3)


def test_wrong_mirror_ratio_closes_the_window(tmp_path):
    folder = run_folder(tmp_path)
    shutil.copy(CASES / "sources_headroom_wrong_ratio.txt", folder / "sources_headroom.txt")
    assert sources.measure(folder)["headroom_v"] == 0


def test_short_sweep_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "sources_headroom.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:181]) + "\n")  # stops at 0.9 V, inside the window
    with pytest.raises(MeasureError, match="too short"):
        sources.measure(folder)


# SWITCHING CHARGE

@pytest.mark.parametrize("charge_set", sorted(cases.CHARGE_SETS))
def test_charges_per_level(tmp_path, charge_set):
    figures = sources.measure(run_folder(tmp_path, charge_set))
    for level, glitches in cases.CHARGE_SETS[charge_set].items():
        expected = cases.charge_table(glitches)[2]
        for case, value in expected.items():
            assert figures[f"{case}_{level}_fc"] == pytest.approx(value, abs=3e-3), (level, case)


@pytest.mark.parametrize("charge_set, handover, fineoff", [
    ("worst_up_low", 0.555, 0.13),
    ("worst_down_high", 0.455, 0.14),
])
def test_worst_charges_in_both_orders(tmp_path, charge_set, handover, fineoff):
    figures = sources.measure(run_folder(tmp_path, charge_set))
    assert figures["handover_fc"] == pytest.approx(handover, abs=3e-3)
    assert figures["fineoff_diff_fc"] == pytest.approx(fineoff, abs=3e-3)


def test_missing_edge_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "sources_charge_600.txt"
    table = waves.read_table(path, ["iout", *sources.PINS])
    keep = table["time"] < 180e-9  # cut before the fine-up turn-off
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:1 + int(keep.sum())]) + "\n")
    with pytest.raises(MeasureError, match="s falling with e2u high"):
        sources.measure(folder)


# VBN

def test_vbn_kick(tmp_path):
    figures = sources.measure(run_folder(tmp_path))
    assert figures["vbn_v"] == pytest.approx(cases.VBN, abs=1e-6)
    assert figures["vbn_kick_mv"] == pytest.approx(cases.KICK * 1e3, abs=0.05)


# THRESHOLD SHIFTS

def test_shifts_from_idle_keep_their_sign(tmp_path):
    figures = sources.measure(run_folder(tmp_path))
    assert figures["shift_e1u_mv"] == pytest.approx(1.9, abs=1e-9)
    assert figures["shift_e1d_mv"] == pytest.approx(-1.8, abs=1e-9)
    assert figures["shift_e2u_mv"] == pytest.approx(0.3, abs=1e-9)
    assert figures["shift_e2d_mv"] == pytest.approx(-0.2, abs=1e-9)


def test_swapped_states_swap_the_shifts(tmp_path):
    folder = run_folder(tmp_path)
    drops = dict(cases.VTH_DROPS, e1u=cases.VTH_DROPS["e1d"], e1d=cases.VTH_DROPS["e1u"])
    (folder / "run.log").write_text(cases.run_log(drops))
    figures = sources.measure(folder)
    assert figures["shift_e1u_mv"] == pytest.approx(-1.8, abs=1e-9)
    assert figures["shift_e1d_mv"] == pytest.approx(1.9, abs=1e-9)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("vth_e2d_mv", "vth_e2x_mv"), "vth_e2d_mv printed 0 times"),
    (lambda text: text + "vth_idle_mv = 2.0\n", "vth_idle_mv printed 2 times"),
    (lambda text: text.replace("vth_e1u_mv = 3.9", "vth_e1u_mv = x3.9"), "not a number"),
])
def test_bad_log_fails(tmp_path, damage, message):
    folder = run_folder(tmp_path)
    log = folder / "run.log"
    log.write_text(damage(log.read_text()))
    with pytest.raises(MeasureError, match=message):
        sources.measure(folder)


def test_missing_log_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.log").unlink()
    with pytest.raises(MeasureError, match="run.log: missing"):
        sources.measure(folder)


# BAD INPUT

def test_missing_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "sources_charge_800.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        sources.measure(folder)


def test_stale_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    stale = folder / "sources_vbn.txt"
    old = (folder / "run.sp").stat().st_mtime - 100
    os.utime(stale, (old, old))
    with pytest.raises(MeasureError, match="not from this run"):
        sources.measure(folder)


def test_garbled_table_fails(tmp_path):
    folder = run_folder(tmp_path)
    path = folder / "sources_charge_400.txt"
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not numeric"):
        sources.measure(folder)


def test_command_exits_nonzero_on_failure(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "sources_headroom.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "measure.sources"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode != 0
    assert "sources_headroom.txt: missing" in result.stderr
    assert "headroom_v" not in result.stdout
