import shutil
from pathlib import Path

import pytest

from kahshelf import MeasurementError
from kahshelf.flow import (RUN, main, read_run, read_slack, route_from_json, route_from_log,
                           route_violations, worst)

CASE = Path(__file__).parent / "cases" / "flow_run"


@pytest.fixture
def run_copy(tmp_path):
    work = tmp_path / "flow"
    shutil.copytree(CASE, work)
    return work


# Known answers from one routed run

def test_case_run(run_copy):
    assert read_run(run_copy) == {
        "setup_slack_slow_ns": 18.7332, "hold_slack_slow_ns": 0.4666,
        "setup_slack_fast_ns": 19.2788, "hold_slack_fast_ns": 0.2833,
        "setup_slack_ns": 18.7332, "hold_slack_ns": 0.2833, "route_violations": 0}


def test_negative_slack_keeps_its_sign():
    text = "setup_slack_ns = -0.1250\nhold_slack_ns = 0.0400\n"
    assert read_slack(text) == (-0.125, 0.04)


def test_route_count():
    log = "[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert route_from_log(log) == 2
    assert route_from_json('{"detailedroute__route__drc_errors__iter:0": 9, '
                           '"detailedroute__route__drc_errors": 2}') == 2


def test_main_prints_figures(run_copy, capsys):
    assert main(["--work", str(run_copy), "--no-run"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 18.7332" in lines
    assert "hold_slack_ns = 0.2833" in lines
    assert "route_violations = 0" in lines


# Worst corner

@pytest.mark.parametrize("values", [{"slow": 0.5, "fast": 0.2}, {"fast": 0.2, "slow": 0.5}])
def test_worst_both_orders(values):
    assert worst(values) == (0.2, "fast")


def test_worst_with_corner_files_swapped(run_copy):
    slow = (run_copy / "sta_slow.log").read_text()
    (run_copy / "sta_slow.log").write_text((run_copy / "sta_fast.log").read_text())
    (run_copy / "sta_fast.log").write_text(slow)
    figures = read_run(run_copy)
    assert figures["setup_slack_ns"] == 18.7332
    assert figures["hold_slack_ns"] == 0.2833
    assert figures["setup_slack_fast_ns"] == 18.7332


# Missing or garbled reports

@pytest.mark.parametrize("name", ["sta_slow.log", "sta_fast.log"])
def test_missing_corner_fails(run_copy, name):
    (run_copy / name).unlink()
    with pytest.raises(MeasurementError, match="no timing report"):
        read_run(run_copy)


@pytest.mark.parametrize("text, message", [
    ("", "0 'setup_slack_ns' lines"),
    ("setup_slack_ns = 1.0\nsetup_slack_ns = 2.0\nhold_slack_ns = 0.1\n", "2 'setup_slack_ns' lines"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = nan\n", "no path is timed"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 1.0e+30\n", "no path is timed"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2x\n", "not a number"),
])
def test_garbled_slack_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_slack(text)


def test_missing_route_reports_fail(run_copy):
    logs = run_copy / "logs" / RUN
    (logs / "5_2_route.json").unlink()
    assert route_violations(logs) == 0
    (logs / "5_2_route.log").unlink()
    with pytest.raises(MeasurementError, match="neither"):
        route_violations(logs)


@pytest.mark.parametrize("text", ["{", "[]", '{"detailedroute__route__net": 59}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_garbled_route_json_fails(text):
    with pytest.raises(MeasurementError):
        route_from_json(text)


def test_route_log_without_count_fails():
    with pytest.raises(MeasurementError, match="no DRT-0199"):
        route_from_log("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(MeasurementError, match="not a count"):
        route_from_log("[INFO DRT-0199]   Number of violations = many.\n")


def test_route_reports_that_disagree_fail(run_copy):
    log = run_copy / "logs" / RUN / "5_2_route.log"
    log.write_text(log.read_text() + "[INFO DRT-0199]   Number of violations = 3.\n")
    with pytest.raises(MeasurementError, match="violations and the log"):
        read_run(run_copy)


def test_main_fails_on_missing_run(tmp_path, capsys):
    assert main(["--work", str(tmp_path), "--no-run"]) == 1
    assert "no timing report" in capsys.readouterr().err
