import json
import shutil
from pathlib import Path

import pytest

from anira.flow import FlowReportError, agree_with_stock, corner_slacks, figures, route_violations

CASE = Path(__file__).parent / "cases" / "flow"
SLACKS = "slow setup 11.1669\nslow hold 0.6987\nfast setup 11.5283\nfast hold 0.1743\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def write_json(folder, name, table):
    return write(folder, name, json.dumps(table))


# WHOLE RUN

def test_figures_of_a_run():
    assert figures(CASE, CASE) == {
        "route_violations": 0,
        "setup_slack_slow_ns": 11.1669,
        "hold_slack_slow_ns": 0.6987,
        "setup_slack_fast_ns": 11.5283,
        "hold_slack_fast_ns": 0.1743,
    }


def test_figures_fail_without_a_report(tmp_path):
    for name in ("6_corner_slack.rpt", "6_report.json"):
        shutil.copy(CASE / name, tmp_path)
    with pytest.raises(FlowReportError, match="5_2_route.json is missing"):
        figures(tmp_path, tmp_path)


# SLACK PER CORNER

def test_slacks_keep_their_corner_in_either_order(tmp_path):
    lines = SLACKS.splitlines()
    for text in (SLACKS, "\n".join(reversed(lines))):
        slacks = corner_slacks(write(tmp_path, "slack.rpt", text))
        assert slacks["slow", "setup"] == 11.1669
        assert slacks["fast", "setup"] == 11.5283
        assert slacks["slow", "hold"] == 0.6987
        assert slacks["fast", "hold"] == 0.1743


def test_negative_slack_keeps_its_sign(tmp_path):
    slacks = corner_slacks(write(tmp_path, "slack.rpt", SLACKS.replace("fast hold 0.1743", "fast hold -0.0421")))
    assert slacks["fast", "hold"] == -0.0421


@pytest.mark.parametrize("text, message", [
    ("", "lacks slow setup, slow hold, fast setup, fast hold"),
    (SLACKS.replace("fast hold 0.1743\n", ""), "lacks fast hold"),
    (SLACKS + "slow setup 3.0\n", "slow setup is given twice"),
    (SLACKS.replace("slow hold 0.6987", "slow hold 0.6987 ns"), "unread line"),
    (SLACKS.replace("fast setup 11.5283", "fast setup abc"), "is no number"),
    (SLACKS.replace("fast setup 11.5283", "fast setup 1e+30"), "no constrained path"),
    (SLACKS.replace("slow hold 0.6987", "slow hold nan"), "no constrained path"),
    (SLACKS + "typ setup 5.0\n", "unknown corners: typ setup"),
])
def test_bad_slack_report_fails(tmp_path, text, message):
    with pytest.raises(FlowReportError, match=message):
        corner_slacks(write(tmp_path, "slack.rpt", text))


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="is missing"):
        corner_slacks(tmp_path / "6_corner_slack.rpt")


# AGREEMENT WITH THE STOCK REPORT

@pytest.mark.parametrize("slow_setup, fast_setup", [(2.5, 4.0), (4.0, 2.5)])
def test_worst_corner_matches_stock_in_either_order(tmp_path, slow_setup, fast_setup):
    slacks = {("slow", "setup"): slow_setup, ("fast", "setup"): fast_setup,
              ("slow", "hold"): 0.3, ("fast", "hold"): 0.2}
    stock = write_json(tmp_path, "6_report.json", {"finish__timing__setup__ws": 2.5, "finish__timing__hold__ws": 0.2})
    agree_with_stock(slacks, stock)
    wrong = write_json(tmp_path, "6_report.json", {"finish__timing__setup__ws": 4.0, "finish__timing__hold__ws": 0.2})
    with pytest.raises(FlowReportError, match="worst setup slack 2.5 ns differs"):
        agree_with_stock(slacks, wrong)


def test_stock_report_without_hold_fails(tmp_path):
    slacks = corner_slacks(CASE / "6_corner_slack.rpt")
    stock = write_json(tmp_path, "6_report.json", {"finish__timing__setup__ws": 11.1669})
    with pytest.raises(FlowReportError, match="no finish__timing__hold__ws"):
        agree_with_stock(slacks, stock)


# ROUTING

@pytest.mark.parametrize("count", [0, 3])
def test_route_violations(tmp_path, count):
    path = write_json(tmp_path, "route.json", {"detailedroute__route__drc_errors__iter:0": 9,
                                               "detailedroute__route__drc_errors": count})
    assert route_violations(path) == count


@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__route__drc_errors__iter:0": 0}', "no detailedroute__route__drc_errors"),
    ('{"detailedroute__route__drc_errors": "0"}', "gives detailedroute__route__drc_errors as '0'"),
    ('{"detailedroute__route__drc_errors": true}', "as True"),
    ('{"detailedroute__route__drc_errors": -1}', "gives -1 routing violations"),
    ('{"detailedroute__route__drc_errors": 1.5}', "gives 1.5 routing violations"),
    ('{"detailedroute__route__drc_errors": 0', "is not JSON"),
    ("[0]", "no table of metrics"),
])
def test_bad_route_metrics_fail(tmp_path, text, message):
    with pytest.raises(FlowReportError, match=message):
        route_violations(write(tmp_path, "route.json", text))
