# ----------------------------------------------------------------------
# test_flow_figures.py
# Known-answer tests of the flow's slack and routing figures
# ----------------------------------------------------------------------
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import flow_figures  # noqa: E402

REPORTS = os.path.join(os.path.dirname(__file__), "cases", "flow_reports")


def case(name):
    return os.path.join(REPORTS, name)


def path_text(corner, delay, slack, digits=4):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return (
        "Startpoint: trim_in[1] (input port clocked by clk)\n"
        "Endpoint: trim[1]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)\n"
        "Path Group: clk\n"
        f"Path Type: {delay}\n"
        f"Corner: {corner}\n"
        "\n"
        f"{slack:16.{digits}f}   slack ({verdict})\n"
        "\n"
    )


def section(title, body):
    return f"\n{'=' * 74}\n{title}\n{'-' * 74}\n{body}"


def write_reports(folder, slacks, skip=(), corner_text=None):
    """Both reports from {(delay, corner): slack}, one path in each section."""
    corners = ""
    for (delay, corner), slack in slacks.items():
        if (delay, corner) not in skip:
            body = corner_text or path_text(corner, delay, slack)
            corners += section(f"finish report_checks -path_delay {delay} -scenes {corner}", body)
    finish = ""
    for delay in ("min", "max"):
        corner = min(("slow", "fast"), key=lambda name: slacks[(delay, name)])
        finish += section(f"finish report_checks -path_delay {delay}",
                          path_text(corner, delay, slacks[(delay, corner)], digits=2))
    (folder / "6_finish_corners.rpt").write_text(corners)
    (folder / "6_finish.rpt").write_text(finish)
    return str(folder / "6_finish.rpt"), str(folder / "6_finish_corners.rpt")


def slack_table(setup_slow, setup_fast, hold_slow, hold_fast):
    return {("max", "slow"): setup_slow, ("max", "fast"): setup_fast,
            ("min", "slow"): hold_slow, ("min", "fast"): hold_fast}


def write_route(folder, drc_text, metrics):
    (folder / "5_route_drc.rpt").write_text(drc_text)
    (folder / "5_2_route.json").write_text(json.dumps(metrics))
    return str(folder / "5_route_drc.rpt"), str(folder / "5_2_route.json")


# ----------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------
def test_known_reports():
    setup, hold = flow_figures.worst_slacks(case("6_finish.rpt"), case("6_finish_corners.rpt"))
    assert setup == pytest.approx(61.2345, abs=1e-6)
    assert hold == pytest.approx(0.1234, abs=1e-6)
    assert flow_figures.route_violations(case("5_route_drc.rpt"), case("5_2_route.json")) == 2


def test_command_line_prints_three_figures(capsys):
    assert flow_figures.main([REPORTS, REPORTS]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 61.2345",
        "hold_slack_ns = 0.1234",
        "route_violations = 2",
    ]


# ----------------------------------------------------------------------
# Worst over the corners
# ----------------------------------------------------------------------
@pytest.mark.parametrize("table, setup, hold", [
    (slack_table(12.5, 40.0, 0.30, 0.80), 12.5, 0.30),
    (slack_table(40.0, 12.5, 0.80, 0.30), 12.5, 0.30),
    (slack_table(40.0, 12.5, 0.30, 0.80), 12.5, 0.30),
    (slack_table(12.5, 40.0, 0.80, 0.30), 12.5, 0.30),
    (slack_table(-1.75, 3.0, 0.05, -0.25), -1.75, -0.25),
])
def test_worst_of_slow_and_fast(tmp_path, table, setup, hold):
    found = flow_figures.worst_slacks(*write_reports(tmp_path, table))
    assert found == pytest.approx((setup, hold), abs=1e-6)


# ----------------------------------------------------------------------
# Missing or garbled reports
# ----------------------------------------------------------------------
def test_missing_corner_report(tmp_path):
    finish, corners = write_reports(tmp_path, slack_table(12.5, 40.0, 0.3, 0.8))
    os.remove(corners)
    with pytest.raises(flow_figures.FigureError, match="cannot read"):
        flow_figures.worst_slacks(finish, corners)


def test_missing_corner_section(tmp_path):
    reports = write_reports(tmp_path, slack_table(12.5, 40.0, 0.3, 0.8), skip=[("min", "fast")])
    with pytest.raises(flow_figures.FigureError, match="no section"):
        flow_figures.worst_slacks(*reports)


@pytest.mark.parametrize("body, reason", [
    ("No paths found.\n", "no timing path"),
    (path_text("fast", "min", 0.3).replace("0.3000", "0.3O00"), "not a number"),
    (path_text("fast", "min", 0.3).replace("   slack (MET)", "   slack"), "exactly one"),
    (path_text("fast", "min", 0.3).replace("Corner: fast\n", ""), "exactly one"),
    (path_text("fast", "min", 0.3).replace("0.3000", "-0.3000"), "marked MET"),
    (path_text("fast", "min", 0.3).replace("0.3000", "nan"), "not finite"),
    (path_text("slow", "min", 0.3), "another corner"),
    (path_text("fast", "max", 0.3), "type max"),
])
def test_garbled_corner_section(tmp_path, body, reason):
    table = slack_table(12.5, 40.0, 0.8, 0.3)
    reports = write_reports(tmp_path, table, skip=[("min", "fast")])
    with open(reports[1], "a") as handle:
        handle.write(section("finish report_checks -path_delay min -scenes fast", body))
    with pytest.raises(flow_figures.FigureError, match=reason):
        flow_figures.worst_slacks(*reports)


def test_flow_report_disagrees(tmp_path):
    finish, corners = write_reports(tmp_path, slack_table(12.5, 40.0, 0.3, 0.8))
    text = open(finish).read().replace("12.50", "25.00")
    open(finish, "w").write(text)
    with pytest.raises(flow_figures.FigureError, match="over the corners"):
        flow_figures.worst_slacks(finish, corners)


def test_command_line_fails_on_missing_reports(tmp_path, capsys):
    assert flow_figures.main([str(tmp_path), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1


# ----------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------
def test_clean_route(tmp_path):
    assert flow_figures.route_violations(*write_route(tmp_path, "", {"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("drc_text, metrics, reason", [
    ("", {"detailedroute__route__drc_errors": 3}, "lists 0 violations"),
    ("violation type: Short\n", {"detailedroute__route__drc_errors": 0}, "lists 1 violations"),
    ("", {"detailedroute__route__drc_errors__iter:0": 4}, "no count"),
    ("", {"detailedroute__route__drc_errors": 0.0}, "no count"),
    ("", {"detailedroute__route__drc_errors": True}, "no count"),
    ("\x00\x17 garbled\n", {"detailedroute__route__drc_errors": 0}, "not a list"),
])
def test_bad_route_reports(tmp_path, drc_text, metrics, reason):
    with pytest.raises(flow_figures.FigureError, match=reason):
        flow_figures.route_violations(*write_route(tmp_path, drc_text, metrics))


def test_unreadable_route_metrics(tmp_path):
    drc, metrics = write_route(tmp_path, "", {})
    open(metrics, "w").write('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations(drc, metrics)
    os.remove(drc)
    with pytest.raises(flow_figures.FigureError, match="cannot read"):
        flow_figures.route_violations(drc, metrics)
