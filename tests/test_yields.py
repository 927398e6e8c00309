import pytest

from measure import yields

CONFIG = """
[[spec]]
name = "transfer_time"
figure = "transfer.worst_ns"
max = 40
unit = "ns"

[[spec]]
name = "coarse_overshoot"
figure = "overshoot.overshoot_ns"
min = 0.3
unit = "ns"

[[spec]]
name = "gain"
figure = "step.gain"
min = 0.97
max = 1.03
"""

HEADER = "row,where,value,unit,netlist\n"


def record(folder, lines, capsys):
    (folder / "limits.toml").write_text(CONFIG)
    (folder / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    yields.main([str(folder / "values.csv"), str(folder / "limits.toml"), "--command", "make montecarlo"])
    return capsys.readouterr().out.splitlines()


def failure(folder, text):
    (folder / "limits.toml").write_text(CONFIG)
    (folder / "values.csv").write_text(text)
    with pytest.raises(SystemExit) as stop:
        yields.main([str(folder / "values.csv"), str(folder / "limits.toml"), "--command", "make montecarlo"])
    return str(stop.value.code)


# KNOWN ANSWERS

TRANSFER = ["transfer_time,slow temp=-40 sample 1,31.5,ns,schematic",
            "transfer_time,slow temp=-40 sample 2,41.2,ns,schematic",
            "transfer_time,slow temp=-40 sample 3,33.0,ns,schematic",
            "transfer_time,slow temp=85 sample 1,32.0,ns,schematic"]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_is_worst_for_a_maximum(folder, capsys, order):
    lines = record(folder, TRANSFER[:3][::order] + TRANSFER[3:], capsys)
    assert "make montecarlo" in lines[0]
    assert "transfer_time at slow temp=-40 (at most 40 ns): 2 of 3 samples met, worst 41.2 ns in sample 2" in lines
    assert "transfer_time at slow temp=85 (at most 40 ns): 1 of 1 samples met, worst 32 ns in sample 1" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_is_worst_for_a_minimum(folder, capsys, order):
    rows = ["coarse_overshoot,fast sample 1,0.9,ns,schematic",
            "coarse_overshoot,fast sample 2,0.25,ns,schematic",
            "coarse_overshoot,fast sample 3,0.6,ns,schematic"]
    lines = record(folder, rows[::order], capsys)
    assert "coarse_overshoot at fast (at least 0.3 ns): 2 of 3 samples met, worst 0.25 ns in sample 2" in lines


def test_both_limits(folder, capsys):
    rows = ["gain,typical sample 1,1.02,,schematic",
            "gain,typical sample 2,0.975,,schematic",
            "gain,typical sample 3,1.035,,schematic"]
    lines = record(folder, rows, capsys)
    assert "gain at typical (at least 0.97 and at most 1.03): 2 of 3 samples met, worst 1.035 in sample 3" in lines


def test_nominal_lines_left_out(folder, capsys):
    lines = record(folder, ["transfer_time,slow,30.0,ns,schematic"] + TRANSFER[3:], capsys)
    assert not any("at slow (" in line for line in lines)


# REFUSED INPUTS

def test_missing(folder):
    (folder / "limits.toml").write_text(CONFIG)
    with pytest.raises(SystemExit) as stop:
        yields.main([str(folder / "values.csv"), str(folder / "limits.toml"), "--command", "x"])
    assert "missing" in str(stop.value.code)


def test_garbled_value(folder):
    assert "not a number" in failure(folder, HEADER + "transfer_time,slow sample 1,3x.1,ns,schematic\n")


def test_unknown_row(folder):
    assert "has no limit" in failure(folder, HEADER + "thd,slow sample 1,-50,dB,schematic\n")


def test_no_samples(folder):
    assert "no sampled figure" in failure(folder, HEADER + "transfer_time,slow,30,ns,schematic\n")


def test_wrong_columns(folder):
    assert "no row, where and value" in failure(folder, "a,b,c\n1,2,3\n")


# SAMPLE COUNT

def counted(folder, lines, count):
    (folder / "limits.toml").write_text(CONFIG)
    (folder / "values.csv").write_text(HEADER + "".join(line + "\n" for line in lines))
    yields.main([str(folder / "values.csv"), str(folder / "limits.toml"), "--command", "x", "--samples", str(count)])


def test_every_sample_present(folder, capsys):
    counted(folder, TRANSFER[:3], 3)
    assert "2 of 3 samples met" in capsys.readouterr().out


def test_missing_sample_fails(folder):
    lines = [TRANSFER[0], TRANSFER[2]]
    with pytest.raises(SystemExit) as stop:
        counted(folder, lines, 3)
    assert "no value from sample 2" in str(stop.value.code)


def test_short_place_fails(folder):
    """The 85 C place has one sample of three."""
    with pytest.raises(SystemExit) as stop:
        counted(folder, TRANSFER, 3)
    assert "temp=85" in str(stop.value.code) and "1 samples, 3 expected" in str(stop.value.code)
