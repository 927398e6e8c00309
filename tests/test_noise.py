import math
from pathlib import Path

import pytest

from measure import noise
from measure.waves import MeasureError

CASES = Path(__file__).parent / "cases"
KT = 1.380649e-23 * (85 + 273.15)


def figures(name, capsys, monkeypatch, temperature="85"):
    if temperature is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temperature)
    noise.main([str(CASES / f"noise_{name}")])
    printed = capsys.readouterr().out.strip().split("\n")
    assert printed[0].startswith("note:") and "estimate from .noise" in printed[0]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed[1:]}


def expected_input_uv(v_nc):
    return math.sqrt(2 * KT / 0.1e-12 + 1.61 * v_nc**2) * 1e6


def test_known_answer(capsys, monkeypatch):
    found = figures("good", capsys, monkeypatch)
    assert found["v_nc_uv"] == pytest.approx(400, rel=1e-6)
    assert found["input_uv"] == pytest.approx(expected_input_uv(400e-6), rel=1e-6)
    assert found["input_uv"] == pytest.approx(597.1, abs=0.2)
    assert found["rppd_noise_ratio"] == pytest.approx(1, rel=1e-6)


def test_gain_divides(capsys, monkeypatch):
    found = figures("double_gain", capsys, monkeypatch)
    assert found["v_nc_uv"] == pytest.approx(200, rel=1e-6)
    assert found["input_uv"] == pytest.approx(expected_input_uv(200e-6), rel=1e-6)


def test_temperature_from_log(capsys, monkeypatch):
    found = figures("good", capsys, monkeypatch, temperature=None)
    assert found["temperature_c"] == pytest.approx(85)
    assert found["input_uv"] == pytest.approx(expected_input_uv(400e-6), rel=1e-6)


def test_environment_temperature_wins(capsys, monkeypatch):
    found = figures("good", capsys, monkeypatch, temperature="27")
    assert found["temperature_c"] == pytest.approx(27)
    assert found["rppd_noise_ratio"] == pytest.approx(358.15 / 300.15, rel=1e-5)


@pytest.mark.parametrize("name, message", [
    ("silent_rppd", "poly resistor noise"),
    ("missing_noise", "onoise_total printed 0 times"),
    ("garbled", "not a number"),
    ("twice", "printed 2 times"),
])
def test_bad_input_fails(name, message, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(MeasureError, match=message):
        noise.main([str(CASES / f"noise_{name}")])


def test_ambiguous_temperature_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="temperature"):
        noise.main([str(CASES / "noise_two_temperatures")])


def test_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    with pytest.raises(MeasureError, match="missing"):
        noise.main([str(tmp_path / "none")])
