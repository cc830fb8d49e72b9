"""Tests of the report reading in scripts/flow.py."""

import json
import subprocess
import sys
import time
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
CASES = HERE / "cases"
sys.path.insert(0, str(HERE.parent / "scripts"))

import flow  # noqa: E402

ROUTE = (CASES / "flow_route.json").read_text()
FLOORPLAN_LOG = (CASES / "flow_floorplan_log.txt").read_text()
SLOW_LOG = (CASES / "flow_timing_slow_log.txt").read_text()
FAST_LOG = (CASES / "flow_timing_fast_log.txt").read_text()


def edited(text, **changes):
    metrics = json.loads(text)
    metrics.update(changes)
    return json.dumps(metrics)


def without(text, key):
    metrics = json.loads(text)
    del metrics[key]
    return json.dumps(metrics)


def with_slack(log, setup, hold):
    log = log.replace("worst slack max 999.6133", f"worst slack max {setup}")
    log = log.replace("worst slack max 999.8384", f"worst slack max {setup}")
    log = log.replace("worst slack min 0.2905", f"worst slack min {hold}")
    return log.replace("worst slack min 0.1232", f"worst slack min {hold}")


def dropped(log, text):
    return "\n".join(line for line in log.splitlines() if text not in line)


# Known reports

def test_slack_of_each_corner():
    assert flow.corner_slack(SLOW_LOG, "slow") == pytest.approx((999.6133, 0.2905))
    assert flow.corner_slack(FAST_LOG, "fast") == pytest.approx((999.8384, 0.1232))


def test_setup_and_hold_are_not_swapped():
    assert flow.corner_slack(with_slack(SLOW_LOG, 0.5, 2.0), "slow") == (0.5, 2.0)
    assert flow.corner_slack(with_slack(SLOW_LOG, 2.0, 0.5), "slow") == (2.0, 0.5)


def test_negative_slack_keeps_its_sign():
    assert flow.corner_slack(with_slack(FAST_LOG, 3.0, -0.031), "fast")[1] == pytest.approx(-0.031)


def test_worst_takes_each_figure_from_its_own_corner():
    assert flow.worst({"slow": (1.0, 0.3), "fast": (2.0, 0.1)}) == (1.0, 0.1)
    assert flow.worst({"slow": (2.0, 0.1), "fast": (1.0, 0.3)}) == (1.0, 0.1)


def test_violations_are_the_final_count_not_the_first_iteration():
    assert flow.route_violations(ROUTE) == 0
    assert flow.route_violations(edited(ROUTE, **{"detailedroute__route__drc_errors": 7})) == 7


def test_every_register_clocked():
    flow.check_clocked(FLOORPLAN_LOG)


@pytest.mark.parametrize("line", ["Warning: There are 6 unclocked register/latch pins.",
                                  "Warning: There is 1 unclocked register/latch pin.",
                                  "Warning: There are 2 generated clocks not connected to a clock source.",
                                  "Warning: There is 1 generated clock not connected to a clock source."])
@pytest.mark.parametrize("where", ["floorplan", "corner"])
def test_unclocked_registers_fail(line, where):
    loop = "Warning: There is 1 combinational loop"
    if where == "floorplan":
        with pytest.raises(flow.ReportError):
            flow.check_clocked(FLOORPLAN_LOG.replace(loop, f"{line}\n{loop}"))
    else:
        with pytest.raises(flow.ReportError):
            flow.corner_slack(SLOW_LOG.replace(loop, f"{line}\n{loop}"), "slow")


def test_floorplan_log_without_check_setup_fails():
    with pytest.raises(flow.ReportError):
        flow.check_clocked(FLOORPLAN_LOG.replace("Floorplan check_setup", ""))


# Wrong corner, missing or garbled reports

def test_log_of_the_other_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slack(SLOW_LOG, "fast")
    with pytest.raises(flow.ReportError):
        flow.corner_slack(FAST_LOG, "slow")


def test_log_with_both_corners_loaded_fails():
    fast_line = next(line for line in FAST_LOG.splitlines() if line.startswith("read_liberty"))
    log = SLOW_LOG.replace("read_db", f"{fast_line}\nread_db", 1)
    with pytest.raises(flow.ReportError):
        flow.corner_slack(log, "slow")


@pytest.mark.parametrize("text", ["read_liberty", "read_spef", "Corner check_setup",
                                  "worst slack max", "worst slack min"])
def test_missing_line_fails(text):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(dropped(SLOW_LOG, text), "slow")


def test_slack_printed_twice_fails():
    log = SLOW_LOG.replace("worst slack min 0.2905", "worst slack min 0.2905\nworst slack min 0.5")
    with pytest.raises(flow.ReportError):
        flow.corner_slack(log, "slow")


@pytest.mark.parametrize("value", ["INF", "-INF", "nan", "N/A", "0.29.05", ""])
def test_slack_that_is_no_number_fails(value):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(with_slack(SLOW_LOG, "999.6", value), "slow")


def test_garbled_log_fails():
    with pytest.raises(flow.ReportError):
        flow.corner_slack(SLOW_LOG[: len(SLOW_LOG) // 2], "slow")
    with pytest.raises(flow.ReportError):
        flow.corner_slack("", "slow")


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst({})


def test_missing_violation_count_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations(without(ROUTE, "detailedroute__route__drc_errors"))


@pytest.mark.parametrize("value", [1.5, -1, "N/A", None, True, float("nan"), float("inf")])
def test_violation_count_that_is_no_count_fails(value):
    with pytest.raises(flow.ReportError):
        flow.route_violations(edited(ROUTE, **{"detailedroute__route__drc_errors": value}))


def test_garbled_metrics_fail():
    with pytest.raises(flow.ReportError):
        flow.route_violations(ROUTE[: len(ROUTE) // 2])
    with pytest.raises(flow.ReportError):
        flow.route_violations("[0, 1]")


# Time limit

def running(pid):
    """A process that is neither gone nor a zombie waiting to be reaped."""
    try:
        state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state != "Z"


def test_command_within_its_limit_returns_its_code(tmp_path):
    assert flow.bounded(["sh", "-c", "exit 3"], tmp_path / "log", 30, "exit") == 3


def test_command_over_its_limit_fails_and_is_ended(tmp_path):
    marker = tmp_path / "child"
    start = time.time()
    with pytest.raises(SystemExit, match="did not end within 1 s"):
        flow.bounded(["sh", "-c", f"sleep 30 & echo $! > {marker}; wait"], tmp_path / "log", 1, "sleep")
    assert time.time() - start < 20
    time.sleep(0.2)
    assert not running(int(marker.read_text()))


def test_run_without_reports_exits_non_zero(tmp_path):
    netlist = tmp_path / "sequencer.v"
    netlist.write_text("module sequencer; endmodule\n")
    result = subprocess.run([sys.executable, str(HERE.parent / "scripts" / "flow.py"), "--reuse",
                             "--work", str(tmp_path / "flow"), "--netlist", str(netlist)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "_slack_" not in result.stdout
    assert "route_violations" not in result.stdout
