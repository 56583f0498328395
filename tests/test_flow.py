# ----------------------------------------------------------------------------
# test_flow.py    slack and violations of the routed trim logic
# ----------------------------------------------------------------------------

import json

import pytest

from harmix.flow import figures, main, route_violations, worst_slacks
from harmix.measure import MeasurementError

REPORT = "slow setup 17.6928\nslow hold 0.1953\nfast setup 19.3410\nfast hold 0.1382\n"

ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINAL = {"finish__timing__setup__ws": 17.6928, "finish__timing__hold__ws": 0.138154,
         "finish__design__instance__count__stdcell": 464,
         "finish__design__instance__count__class:tap_cell": 105}


def flow_run(folder, report=REPORT, route=ROUTE, final=FINAL):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if report is not None:
        (reports / "6_corner_slack.rpt").write_text(report)
    if route is not None:
        (logs / "5_2_route.json").write_text(json.dumps(route))
    if final is not None:
        (logs / "6_report.json").write_text(json.dumps(final))
    return reports, logs


# worst slack over the corners

def test_worst_of_each_check_from_its_own_corner():
    assert worst_slacks(REPORT) == (17.6928, 0.1382)


def test_worst_in_either_order():
    slow_worse = "slow setup 1.5\nslow hold 0.3\nfast setup 4.0\nfast hold 0.6\n"
    fast_worse = "slow setup 4.0\nslow hold 0.6\nfast setup 1.5\nfast hold 0.3\n"
    assert worst_slacks(slow_worse) == (1.5, 0.3)
    assert worst_slacks(fast_worse) == (1.5, 0.3)
    reordered = "fast hold 0.3\nslow setup 4.0\nfast setup 1.5\nslow hold 0.6\n"
    assert worst_slacks(reordered) == (1.5, 0.3)


def test_negative_slack_is_the_worst():
    assert worst_slacks("slow setup -0.25\nslow hold 0.1\nfast setup 0.25\nfast hold -0.05\n") == (-0.25, -0.05)


@pytest.mark.parametrize("text", [
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\n",                     # a corner's hold missing
    "slow setup 1.0\nslow hold 0.1\n",                                      # a corner missing
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold 0.1x\n",     # garbled number
    "slow setup 1.0\nslow hold 0.1\nfast setup 2.0\nfast hold 0.1\nworst slack max 1.0\n",
    "slow setup 1.0\nslow hold 0.1\nslow setup 2.0\nfast setup 2.0\nfast hold 0.1\n",
    "slow setup 1.0\nslow hold 0.1\ntypical setup 2.0\nfast setup 2.0\nfast hold 0.1\n",
    "slow setup 1.0\nslow hold 0.1\nfast setup 1e+30\nfast hold 0.1\n",     # no path timed
    "",
])
def test_incomplete_or_garbled_report_fails(text):
    with pytest.raises(MeasurementError):
        worst_slacks(text)


# routing

def test_violations_add_drc_and_antenna():
    assert route_violations({"detailedroute__route__drc_errors": 3,
                             "detailedroute__antenna__violating__nets": 2}) == 5


@pytest.mark.parametrize("metrics", [
    {"detailedroute__route__drc_errors": 0},
    {"detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0},
    {"detailedroute__route__drc_errors": 1.5, "detailedroute__antenna__violating__nets": 0},
])
def test_missing_or_odd_counts_fail(metrics):
    with pytest.raises(MeasurementError):
        route_violations(metrics)


# whole run

def test_figures_of_a_run(tmp_path):
    found = figures(*flow_run(tmp_path))
    assert found == {"setup_slack_ns": 17.6928, "hold_slack_ns": 0.1382, "route_violations": 0, "cell_count": 359}


def test_corner_report_must_agree_with_the_flow(tmp_path):
    final = dict(FINAL, **{"finish__timing__hold__ws": 0.2764})
    with pytest.raises(MeasurementError, match="hold"):
        figures(*flow_run(tmp_path, final=final))


@pytest.mark.parametrize("missing", ["report", "route", "final"])
def test_missing_file_fails(tmp_path, missing):
    with pytest.raises(MeasurementError, match="missing"):
        figures(*flow_run(tmp_path, **{missing: None}))


def test_garbled_metrics_fail(tmp_path):
    reports, logs = flow_run(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    with pytest.raises(MeasurementError, match="not JSON"):
        figures(reports, logs)


def test_main_prints_figures(tmp_path, capsys):
    assert main([str(path) for path in flow_run(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 17.6928", "hold_slack_ns = 0.1382", "route_violations = 0", "cell_count = 359"]


def test_main_fails_without_reports(tmp_path, capsys):
    assert main([str(tmp_path / "reports"), str(tmp_path / "logs")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing" in captured.err
