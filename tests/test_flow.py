from pathlib import Path

import pytest

from convclock import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def report_folders(tmp_path, drc="drc_markers.xml", corners="corners.rpt"):
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    (reports / flow.CORNER_REPORT).write_text((CASES / corners).read_text())
    (reports / flow.DRC_REPORT).write_text((CASES / drc).read_text())
    (logs / flow.ROUTE_METRICS).write_text((CASES / "route_metrics.json").read_text())
    (logs / flow.FINAL_METRICS).write_text((CASES / "finish_metrics.json").read_text())
    return reports, logs


# known answers

def test_figures_known_answer(tmp_path):
    found = flow.figures(*report_folders(tmp_path))
    assert found == {"setup_slack_ns": 1.6873, "hold_slack_ns": -0.0215,
                     "recovery_slack_ns": 6.2104, "removal_slack_ns": 0.1893,
                     "setup_slack_slow_ns": 1.6873, "setup_slack_fast_ns": 1.8762,
                     "hold_slack_slow_ns": 0.3381, "hold_slack_fast_ns": -0.0215,
                     "recovery_slack_slow_ns": 6.2104, "recovery_slack_fast_ns": 7.5310,
                     "removal_slack_slow_ns": 0.4127, "removal_slack_fast_ns": 0.1893,
                     "route_violations": 3, "drc_violations": 4, "drv_violations": 3}


def test_worst_of_both_corners_with_fast_setup_and_slow_hold_worst(tmp_path):
    # the corners of the report above swapped: each figure must follow its worst corner
    found = flow.figures(*report_folders(tmp_path, corners="corners_swapped.rpt"))
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == (-0.35, -0.12)
    assert (found["recovery_slack_ns"], found["removal_slack_ns"]) == (5.8, 0.15)
    assert (found["setup_slack_slow_ns"], found["hold_slack_fast_ns"]) == (1.703, 0.1016)


@pytest.mark.parametrize("side", flow.SIDES)
@pytest.mark.parametrize("corner", flow.CORNERS)
def test_a_missing_side_or_corner_fails(side, corner):
    text = (CASES / "corners.rpt").read_text()
    kept = [line for line in text.splitlines() if line.split()[1:3] != [corner, f"{side}_slack_ns"]]
    assert len(kept) == len(text.splitlines()) - 1
    with pytest.raises(flow.FlowReportError, match=f"no {side} slack at the {corner} corner"):
        flow.slack_figures(flow.corner_slacks("\n".join(kept)))


def test_a_repeated_line_fails():
    with pytest.raises(flow.FlowReportError, match="a second setup slack"):
        flow.corner_slacks("corner slow setup_slack_ns 1.0\ncorner slow setup_slack_ns -1.0\n")


def test_clean_drc_is_zero():
    assert flow.drc_count((CASES / "drc_clean.xml").read_text()) == 0


def test_main_prints_figures(tmp_path, capsys):
    assert flow.main([str(folder) for folder in report_folders(tmp_path, "drc_clean.xml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["setup_slack_ns = 1.6873", "hold_slack_ns = -0.0215", "recovery_slack_ns = 6.2104",
                     "removal_slack_ns = 0.1893", "setup_slack_slow_ns = 1.6873", "setup_slack_fast_ns = 1.8762",
                     "hold_slack_slow_ns = 0.3381", "hold_slack_fast_ns = -0.0215",
                     "recovery_slack_slow_ns = 6.2104", "recovery_slack_fast_ns = 7.5310",
                     "removal_slack_slow_ns = 0.4127", "removal_slack_fast_ns = 0.1893",
                     "route_violations = 3", "drc_violations = 0", "drv_violations = 3"]


# missing or garbled reports

@pytest.mark.parametrize("name", [flow.CORNER_REPORT, flow.DRC_REPORT])
def test_missing_report_fails(tmp_path, name, capsys):
    reports, logs = report_folders(tmp_path)
    (reports / name).unlink()
    assert flow.main([str(reports), str(logs)]) == 1
    assert name in capsys.readouterr().err


def test_missing_metrics_fail(tmp_path):
    reports, logs = report_folders(tmp_path)
    (logs / flow.ROUTE_METRICS).unlink()
    with pytest.raises(flow.FlowReportError):
        flow.figures(reports, logs)


@pytest.mark.parametrize("text", [
    "corner slow setup_slack_ns 1.2\ncorner fast hold_slack_ns\n",
    "corner slow setup_slack_ns abc\ncorner fast hold_slack_ns 0.1\n",
    "Error: final_report.tcl, 67 invalid command name\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.corner_slacks(text)


@pytest.mark.parametrize("side", ["setup", "recovery"])
def test_untimed_corner_fails(side):
    with pytest.raises(flow.FlowReportError, match="no path is timed"):
        flow.corner_slacks(f"corner slow {side}_slack_ns inf\n")


def test_corner_missing_from_report_fails():
    slacks = flow.corner_slacks("corner slow setup_slack_ns 1.0\n")
    with pytest.raises(flow.FlowReportError, match="hold slack at the fast corner"):
        flow.slack(slacks, "fast", "hold")


@pytest.mark.parametrize("text", ["", "{\"detailedroute__route__drc_errors\": 0}",
                                  "{\"detailedroute__route__drc_errors\": 0, "
                                  "\"detailedroute__antenna__violating__nets\": \"N/A\"}", "[1, 2]"])
def test_garbled_metrics_fail(text):
    with pytest.raises(flow.FlowReportError):
        flow.metric_sum(text, flow.ROUTE_KEYS, "route metrics")


@pytest.mark.parametrize("text", ["", "<report-database><categories/></report-database>",
                                  "<report-database>", "DRC not supported on this platform"])
def test_garbled_drc_report_fails(text):
    with pytest.raises(flow.FlowReportError):
        flow.drc_count(text)
