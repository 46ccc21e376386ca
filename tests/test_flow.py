import json
import shutil
from pathlib import Path

import pytest

from cadphlog import flow
from cadphlog.flow import FlowReportError

CASES = Path(__file__).parent / "cases" / "flow"


def corners_text():
    return (CASES / "6_corners.rpt").read_text()


def work_tree(tmp_path):
    """A flow work folder holding the typed-in reports where the flow puts them."""
    reports = tmp_path / "reports" / "sky130hd" / "cph_ctrl" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "cph_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name in ("6_corners.rpt", "5_route_drc.rpt", "6_finish.rpt"):
        shutil.copy(CASES / name, reports / name)
    for name in ("5_2_route.json", "6_report.json"):
        shutil.copy(CASES / name, logs / name)
    return tmp_path, reports, logs


def test_known_slacks():
    slack = flow.corner_slacks(corners_text())
    assert slack == {("slow", "setup"): 487.4644, ("slow", "hold"): 0.5691,
                     ("fast", "setup"): 488.7654, ("fast", "hold"): -0.0312,
                     ("slow", "digits_setup"): 496.8449, ("slow", "digits_hold"): 500.9012,
                     ("fast", "digits_setup"): 497.9310, ("fast", "digits_hold"): 500.3811}


def test_negative_slack_stays_negative():
    assert flow.corner_slacks(corners_text())[("fast", "hold")] == pytest.approx(-0.0312)


def swap_paths(text, section):
    """The two paths of one section in the other order."""
    head, rest = text.split(f"==== corner {section}\n", 1)
    body, sep, tail = rest.partition("\n==== corner ")
    first, second = body.split("\n\n\nStartpoint:", 1)
    return head + f"==== corner {section}\n" + "Startpoint:" + second.rstrip("\n") + "\n\n\n" + first + "\n" + sep + tail


@pytest.mark.parametrize("section, worst", [("slow setup", 487.4644), ("slow hold", 0.5691),
                                            ("fast hold", -0.0312)])
def test_worst_of_two_in_both_orders(section, worst):
    corner, check = section.split()
    swapped = swap_paths(corners_text(), section)
    assert swapped != corners_text()
    assert flow.corner_slacks(corners_text())[(corner, check)] == worst
    assert flow.corner_slacks(swapped)[(corner, check)] == worst


@pytest.mark.parametrize("section", ["fast hold", "slow digits_hold"])
def test_missing_section_fails(section):
    text = corners_text().replace(f"==== corner {section}\n", f"==== corner {section}s\n")
    assert text != corners_text()
    with pytest.raises(FlowReportError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("old, new", [
    ("488.7654   slack (MET)", "488.7654   slack"),  # a section without its slack word
    ("-0.0312   slack (VIOLATED)", "-0.0312   slack (MET)"),  # a sign against its word
    ("Path Type: max\nCorner: fast", "Path Type: max\nCorner: slow"),  # a path of the other corner
])
def test_garbled_section_fails(old, new):
    text = corners_text().replace(old, new)
    assert text != corners_text()
    with pytest.raises(FlowReportError):
        flow.corner_slacks(text)


def test_route_violations_counted_and_checked():
    drc = (CASES / "5_route_drc.rpt").read_text()
    metrics = json.loads((CASES / "5_2_route.json").read_text())
    assert flow.route_violations(drc, metrics) == 2
    assert flow.route_violations("", {"detailedroute__route__drc_errors": 0}) == 0
    with pytest.raises(FlowReportError):
        flow.route_violations("", metrics)  # the metric says 2, the report lists none
    with pytest.raises(FlowReportError):
        flow.route_violations(drc, {"detailedroute__route__drc_errors__iter:1": 2})
    with pytest.raises(FlowReportError):
        flow.route_violations("", {"detailedroute__route__drc_errors": "0"})


def test_power_of_each_corner():
    power = flow.corner_power((CASES / "6_finish.rpt").read_text())
    assert power == {"slow": pytest.approx(5.40e-6), "fast": pytest.approx(7.70e-6)}
    with pytest.raises(FlowReportError):
        flow.corner_power((CASES / "6_finish.rpt").read_text().split("Corner: fast")[0])


def test_main_prints_figures(tmp_path, capsys):
    work, _, _ = work_tree(tmp_path)
    assert flow.main([str(work)]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_slow_ns = 487.4644" in out
    assert "hold_slack_slow_ns = 0.5691" in out
    assert "setup_slack_fast_ns = 488.7654" in out
    assert "hold_slack_fast_ns = -0.0312" in out
    assert "route_violations = 2" in out
    assert "# digit inputs d[*] alone, fast: setup slack 497.9310 ns, hold slack 500.3811 ns" in out
    assert "# cells 273 (of them 96 tap cells), area 3039 um^2" in out
    assert "# power fast 7.70 uW" in out


@pytest.mark.parametrize("name", ["6_corners.rpt", "5_route_drc.rpt", "6_finish.rpt", "5_2_route.json",
                                  "6_report.json"])
def test_missing_report_fails(tmp_path, capsys, name):
    work, reports, logs = work_tree(tmp_path)
    (reports / name if name.endswith(".rpt") else logs / name).unlink()
    assert flow.main([str(work)]) == 1
    assert "flow report error" in capsys.readouterr().out


def test_garbled_metrics_fail(tmp_path):
    work, _, logs = work_tree(tmp_path)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    assert flow.main([str(work)]) == 1
    (logs / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0}')
    (logs / "6_report.json").write_text('{"finish__design__core__area": 6906.62}')
    assert flow.main([str(work)]) == 1


def test_garbled_corner_report_fails(tmp_path):
    work, reports, _ = work_tree(tmp_path)
    (reports / "6_corners.rpt").write_text(corners_text()[:400])
    assert flow.main([str(work)]) == 1
