"""flow/figures.py on typed report excerpts."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow_reports"
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# Slack per corner
def test_worst_of_setup_and_hold_is_taken_in_both_orders():
    worst = figures.corner_slack(case("corner_slack_met.rpt"))
    assert worst["slow"] == pytest.approx(0.3519)
    assert worst["fast"] == pytest.approx(0.1138)


def test_negative_slack_keeps_its_sign():
    worst = figures.corner_slack(case("corner_slack_negative.rpt"))
    assert worst["slow"] == pytest.approx(-0.25)
    assert worst["fast"] == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["corner_slack_garbled.rpt", "corner_slack_one_corner.rpt",
                                  "corner_slack_unconstrained.rpt"])
def test_bad_slack_report_fails(name):
    with pytest.raises(figures.ReportError):
        figures.corner_slack(case(name))


def test_repeated_corner_fails():
    text = case("corner_slack_met.rpt")
    with pytest.raises(figures.ReportError):
        figures.corner_slack(text + text)


# Violations
def test_route_violations_are_counted():
    assert figures.route_violations(case("route_drc_two.rpt")) == 2
    assert figures.route_violations(case("route_drc_clean.rpt")) == 0


def test_antenna_count_is_read():
    assert figures.antenna_violations(case("route_metrics_one.json")) == 1
    with pytest.raises(figures.ReportError):
        figures.antenna_violations(case("route_metrics_garbled.json"))
    with pytest.raises(figures.ReportError):
        figures.antenna_violations('{"detailedroute__antenna__violating__nets": "1"}')


def test_drc_count_is_read():
    assert figures.drc_count(case("drc_count_fifteen.rpt")) == 15
    assert figures.drc_count(case("drc_count_clean.rpt")) == 0
    with pytest.raises(figures.ReportError):
        figures.drc_count(case("drc_count_garbled.rpt"))


# Whole folder
def folders(tmp_path, slack, route, antennas, drc):
    for name, source in [("6_corner_slack.rpt", slack), ("5_route_drc.rpt", route),
                         ("5_2_route.json", antennas), ("6_drc_count.rpt", drc)]:
        if source:
            shutil.copy(CASES / source, tmp_path / name)
    return [str(tmp_path), str(tmp_path)]


def test_folder_gives_all_three_figures(tmp_path, capsys):
    given = folders(tmp_path, "corner_slack_negative.rpt", "route_drc_two.rpt",
                    "route_metrics_one.json", "drc_count_fifteen.rpt")
    assert figures.main(given) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["slack_slow_ns = -0.2500", "slack_fast_ns = -0.0420", "violations = 18"]


@pytest.mark.parametrize("missing", ["slack", "route", "antennas", "drc"])
def test_missing_report_fails(tmp_path, capsys, missing):
    given = {"slack": "corner_slack_met.rpt", "route": "route_drc_clean.rpt",
             "antennas": "route_metrics_one.json", "drc": "drc_count_clean.rpt"}
    given[missing] = None
    assert figures.main(folders(tmp_path, **given)) == 1
    assert capsys.readouterr().out == ""
