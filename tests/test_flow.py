import json

import pytest

from flow import run

LOAD = "read_liberty -corner slow /flow/lib/slow.lib\nread_spef /work/6_final.spef\n"
ROUTE = "detailedroute__route__drc_errors"
DRC_REPORT = """violation type: Short
\tsrcs: net12 net17
\tbbox = ( 20.64, 31.92 ) - ( 20.86, 32.14 ) on Layer Metal2
violation type: Metal3.b
\tsrcs: net4 PIN/VDD
\tbbox = ( 41.1, 12.3 ) - ( 41.3, 12.5 ) on Layer Metal3
"""


def slack_log(slow_setup, slow_hold, fast_setup, fast_hold):
    return (LOAD + f"slack slow setup {slow_setup}\nslack slow hold {slow_hold}\n"
            f"slack fast setup {fast_setup}\nslack fast hold {fast_hold}\n")


def work_folder(tmp_path, slack, route, drc):
    logs = tmp_path / "logs" / run.STAGES
    reports = tmp_path / "reports" / run.STAGES
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if slack is not None:
        (tmp_path / "slack.log").write_text(slack)
    if route is not None:
        (logs / "5_2_route.json").write_text(route)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    return tmp_path


# SLACK

def test_worst_setup_at_slow_and_hold_at_fast():
    assert run.worst_slacks(slack_log(29.3269, 0.8, 45.1, 0.1197)) == (29.3269, 0.1197)


def test_worst_setup_at_fast_and_hold_at_slow():
    assert run.worst_slacks(slack_log(45.1, 0.1197, 29.3269, 0.8)) == (29.3269, 0.1197)


def test_negative_slack_keeps_its_sign():
    assert run.worst_slacks(slack_log(-0.25, 0.3, 1.5, -0.04)) == (-0.25, -0.04)


@pytest.mark.parametrize("text", [
    "",
    LOAD,
    LOAD + "slack slow setup 29.3269\nslack slow hold 0.8\n",
    slack_log(29.3269, 0.8, 45.1, "0.11x"),
    slack_log(29.3269, 0.8, 45.1, 0.1197).replace("fast hold 0.1197", "fast hold"),
    slack_log(29.3269, 0.8, 45.1, 0.1197).replace("slack fast hold", "slack fast recovery"),
    slack_log(29.3269, 0.8, 45.1, 0.1197).replace("fast", "typical"),
    slack_log(29.3269, 0.8, 45.1, 0.1197) + "slack fast hold 0.5\n",
    slack_log(29.3269, 0.8, 45.1, "1000000000000000019884624838656.0000"),
    slack_log(29.3269, 0.8, "nan", 0.1197),
], ids=["empty", "no_slack", "one_corner", "garbled", "cut_line", "unknown_check", "wrong_corner", "twice",
        "untimed", "nan"])
def test_refuses_bad_slack_log(text):
    with pytest.raises(run.FlowError):
        run.worst_slacks(text)


# VIOLATIONS

def test_counts_violations(tmp_path):
    folder = work_folder(tmp_path, slack_log(29.3, 0.8, 45.1, 0.12), json.dumps({ROUTE: 2}), DRC_REPORT)
    assert run.figures(folder) == {"setup_slack_ns": 29.3, "hold_slack_ns": 0.12, "violations": 2}


def test_clean_route_has_empty_report(tmp_path):
    route = json.dumps({f"{ROUTE}__iter:0": 28, f"{ROUTE}__iter:1": 0, ROUTE: 0})
    folder = work_folder(tmp_path, slack_log(29.3, 0.8, 45.1, 0.12), route, "")
    assert run.figures(folder)["violations"] == 0


@pytest.mark.parametrize("route, drc", [
    (None, ""),
    (json.dumps({ROUTE: 0}), None),
    ('{"' + ROUTE + '": 0', ""),
    (json.dumps({ROUTE: "ERR"}), ""),
    (json.dumps({f"{ROUTE}__iter:0": 28}), ""),
    (json.dumps({ROUTE: 0}), DRC_REPORT),
    (json.dumps({ROUTE: 2}), ""),
    (json.dumps({ROUTE: 1.5}), DRC_REPORT),
    (json.dumps([0]), ""),
], ids=["no_route_log", "no_drc_report", "truncated_json", "text_count", "no_final_count", "report_has_more",
        "report_has_fewer", "fractional", "not_a_table"])
def test_refuses_bad_route_reports(tmp_path, route, drc):
    folder = work_folder(tmp_path, slack_log(29.3, 0.8, 45.1, 0.12), route, drc)
    with pytest.raises(run.FlowError):
        run.figures(folder)


def test_missing_slack_log_fails(tmp_path):
    folder = work_folder(tmp_path, None, json.dumps({ROUTE: 0}), "")
    with pytest.raises(run.FlowError, match="slack.log"):
        run.figures(folder)


# COMMAND

def test_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    with pytest.raises(SystemExit) as stop:
        run.main(["--work", str(tmp_path / "work")])
    assert "no flow" in str(stop.value.code)


def test_prints_figures(tmp_path, monkeypatch, capsys):
    folder = work_folder(tmp_path, slack_log(29.3269, 0.8, 45.1, 0.1197), json.dumps({ROUTE: 0}), "")
    monkeypatch.setattr(run, "time_corners", lambda work: None)
    run.main(["--work", str(folder), "--report-only"])
    assert capsys.readouterr().out == "setup_slack_ns = 29.3269\nhold_slack_ns = 0.1197\nviolations = 0\n"
