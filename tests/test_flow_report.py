"""Tests of the report reading in scripts/flow.py."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))

import flow  # noqa: E402

REPORT = (CASES / "flow_report.json").read_text()
ROUTE = (CASES / "flow_route.json").read_text()
REPORT_LOG = (CASES / "flow_report_log.txt").read_text()
FLOORPLAN_LOG = (CASES / "flow_floorplan_log.txt").read_text()


def edited(text, **changes):
    metrics = json.loads(text)
    metrics.update(changes)
    return json.dumps(metrics)


def without(text, key):
    metrics = json.loads(text)
    del metrics[key]
    return json.dumps(metrics)


# Known report

def test_slack_of_the_excerpt():
    setup, hold = flow.worst_slack(REPORT)
    assert setup == pytest.approx(999.623)
    assert hold == pytest.approx(0.116478)


def test_setup_and_hold_are_not_swapped():
    report = edited(REPORT, **{"finish__timing__setup__ws": 0.5, "finish__timing__hold__ws": 2.0})
    assert flow.worst_slack(report) == (0.5, 2.0)
    report = edited(REPORT, **{"finish__timing__setup__ws": 2.0, "finish__timing__hold__ws": 0.5})
    assert flow.worst_slack(report) == (2.0, 0.5)


def test_negative_slack_keeps_its_sign():
    report = edited(REPORT, **{"finish__timing__hold__ws": -0.031})
    assert flow.worst_slack(report)[1] == pytest.approx(-0.031)


def test_violations_are_the_final_count_not_the_first_iteration():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(edited(ROUTE, **{"detailedroute__route__drc_errors": 7})) == 7


def test_both_corners_read():
    flow.check_corners(REPORT_LOG)


def test_every_register_clocked():
    flow.check_clocked(FLOORPLAN_LOG)


@pytest.mark.parametrize("line", ["Warning: There are 6 unclocked register/latch pins.",
                                  "Warning: There is 1 unclocked register/latch pin."])
def test_unclocked_registers_fail(line):
    loop = "Warning: There is 1 combinational loop"
    log = FLOORPLAN_LOG.replace(loop, f"{line}\n{loop}")
    with pytest.raises(flow.ReportError):
        flow.check_clocked(log)


def test_floorplan_log_without_check_setup_fails():
    with pytest.raises(flow.ReportError):
        flow.check_clocked(FLOORPLAN_LOG.replace("Floorplan check_setup", ""))


# Missing or garbled reports

@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
def test_missing_slack_fails(key):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(without(REPORT, key))


def test_missing_violation_count_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(without(ROUTE, "detailedroute__route__drc_errors"))


@pytest.mark.parametrize("value", ["N/A", None, True, float("nan"), float("inf"), "0.1"])
def test_slack_that_is_no_number_fails(value):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(edited(REPORT, **{"finish__timing__hold__ws": value}))


@pytest.mark.parametrize("value", [1.5, -1])
def test_violation_count_that_is_no_count_fails(value):
    with pytest.raises(flow.ReportError):
        flow.route_violations(edited(ROUTE, **{"detailedroute__route__drc_errors": value}))


def test_garbled_report_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(REPORT[: len(REPORT) // 2])
    with pytest.raises(flow.ReportError):
        flow.worst_slack("")
    with pytest.raises(flow.ReportError):
        flow.worst_slack("[0.1, 0.2]")


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_missing_corner_fails(corner):
    log = "\n".join(line for line in REPORT_LOG.splitlines() if f"-corner {corner}" not in line)
    with pytest.raises(flow.ReportError):
        flow.check_corners(log)


def test_run_without_reports_exits_non_zero(tmp_path):
    netlist = tmp_path / "sequencer.v"
    netlist.write_text("module sequencer; endmodule\n")
    result = subprocess.run([sys.executable, str(HERE.parent / "scripts" / "flow.py"), "--reuse",
                             "--work", str(tmp_path / "flow"), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "_slack_ns" not in result.stdout
    assert "route_violations" not in result.stdout
