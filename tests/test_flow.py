# ----------------------------------------------------------------------------
# test_flow.py  slack, power and route figures from the flow's reports
# ----------------------------------------------------------------------------
import json

import pytest

from aros import flow
from aros.logvalues import BenchError


def slack_table(rows):
    lines = ["Group                                  Slack", "-" * 44]
    lines += [f"{group:<38}{slack:>6.2f}" for group, slack in rows]
    return "\n".join(lines) + "\n"


def power_table(total):
    return (
        "Group                  Internal  Switching    Leakage      Total\n"
        "                          Power      Power      Power      Power (Watts)\n"
        + "-" * 64 + "\n"
        "Sequential             3.26e-07   1.61e-08   1.13e-07   4.55e-07  42.6%\n"
        + "-" * 64 + "\n"
        f"Total                  7.00e-07   1.53e-07   2.15e-07   {total:.2e} 100.0%\n"
        "                          65.5%      14.3%      20.2%\n")


def report(slow=(498.41, 0.64, 1.07e-6), fast=(499.47, 0.19, 1.25e-6), drop=None, end=True):
    text = "read_liberty -corner slow lib\n"
    for corner, (setup, hold, power) in (("slow", slow), ("fast", fast)):
        for kind, body in (("setup", slack_table([("asynchronous", 500.1), ("clk", setup)])),
                           ("hold", slack_table([("asynchronous", 124.3), ("clk", hold)])),
                           ("power", power_table(power))):
            if (corner, kind) != drop:
                text += f"section {corner} {kind}\n{body}"
    return text + ("section end\n" if end else "")


@pytest.fixture
def route(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 8, "detailedroute__route__drc_errors": 0}))
    return path


def test_known_report(route):
    figures = dict(flow.figures(report(), route))
    assert figures["setup_slack_ns"] == pytest.approx(498.41)
    assert figures["hold_slack_ns"] == pytest.approx(0.19)
    assert figures["route_violations"] == 0
    assert figures["power_uw"] == pytest.approx(1.25)


def test_worst_taken_in_either_order(route):
    first = dict(flow.figures(report(slow=(3.5, -0.2, 2e-6), fast=(7.0, 0.4, 1e-6)), route))
    second = dict(flow.figures(report(slow=(7.0, 0.4, 1e-6), fast=(3.5, -0.2, 2e-6)), route))
    for figures in (first, second):
        assert figures["setup_slack_ns"] == pytest.approx(3.5)
        assert figures["hold_slack_ns"] == pytest.approx(-0.2)
        assert figures["power_uw"] == pytest.approx(2.0)


def test_group_below_the_clock_sets_the_slack():
    lines = slack_table([("asynchronous", -1.25), ("clk", 4.0)]).splitlines()
    assert flow.worst_slack(lines) == pytest.approx(-1.25)


def test_missing_section_or_end_fails(route):
    for text in (report(drop=("fast", "hold")), report(drop=("slow", "power")), report(end=False), ""):
        with pytest.raises(BenchError):
            flow.figures(text, route)


def test_garbled_tables_fail():
    for body in ("No paths found.\n", slack_table([]), slack_table([("clk", 1.0)]).replace("1.00", "INF")):
        with pytest.raises(BenchError):
            flow.worst_slack(body.splitlines())
    with pytest.raises(BenchError):
        flow.total_power(power_table(1e-6).replace("Total", "Sum").splitlines())


def test_route_violations_read_and_refused(tmp_path, route):
    assert flow.route_violations(route) == 0
    path = tmp_path / "bad.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 14}))
    assert flow.route_violations(path) == 14
    for content in ("{", json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
                    json.dumps({"detailedroute__route__drc_errors": "n/a"}),
                    json.dumps({"detailedroute__route__drc_errors": -1})):
        path.write_text(content)
        with pytest.raises(BenchError):
            flow.route_violations(path)
    with pytest.raises(BenchError):
        flow.route_violations(tmp_path / "none.json")
