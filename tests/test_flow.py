# ============================================================================
# test_flow.py   report parsers of the flow bench (no flow is run)
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402
from run_flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_of_each_corner():
    assert run_flow.worst_slack(case("sta_slow.log"), "max") == -0.3334
    assert run_flow.worst_slack(case("sta_slow.log"), "min") == 0.2599
    assert run_flow.worst_slack(case("sta_fast.log"), "max") == 0.7248
    assert run_flow.worst_slack(case("sta_fast.log"), "min") == 0.1471


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_both_corners_in_either_order(order):
    logs = {"slow": case("sta_slow.log"), "fast": case("sta_fast.log")}
    setup = {corner: run_flow.worst_slack(logs[corner], "max") for corner in order}
    hold = {corner: run_flow.worst_slack(logs[corner], "min") for corner in order}
    assert run_flow.worst_of(setup) == ("slow", -0.3334)
    assert run_flow.worst_of(hold) == ("fast", 0.1471)


def test_corner_without_slack_fails():
    with pytest.raises(FlowError, match="fast"):
        run_flow.worst_of({"slow": 0.2, "fast": None})
    with pytest.raises(FlowError):
        run_flow.worst_of({})


def test_truncated_sta_fails():
    assert run_flow.worst_slack(case("sta_truncated.log"), "max") == 0.7248
    with pytest.raises(FlowError, match="worst slack min"):
        run_flow.worst_slack(case("sta_truncated.log"), "min")


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        run_flow.worst_slack(case("sta_unconstrained.log"), "max")


def test_constraint_issues():
    assert run_flow.constraint_issues(case("sta_slow.log")) == []
    issues = run_flow.constraint_issues(case("sta_unconstrained.log"))
    assert issues[0] == "Warning: There are 15 input ports missing set_input_delay."
    assert len(issues) == 4
    with pytest.raises(FlowError, match="0 check_setup sections"):
        run_flow.constraint_issues(case("sta_truncated.log"))


def test_two_slack_lines_fail():
    with pytest.raises(FlowError, match="2 'worst slack max'"):
        run_flow.worst_slack(case("sta_slow.log") + case("sta_fast.log"), "max")


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_power_total_in_mw():
    assert run_flow.total_power_mw(case("power.log")) == pytest.approx(2.259333)
    assert run_flow.annotation(case("power.log")) == (12071, 0)


def test_power_without_vcd_activity_fails():
    # Only the ports matched the VCD, so the rest was propagated defaults.
    assert run_flow.total_power_mw(case("power_no_vcd.log")) == pytest.approx(2.646771)
    with pytest.raises(FlowError, match="50 pins of 12071"):
        run_flow.annotation(case("power_no_vcd.log"))


def test_truncated_power_fails():
    with pytest.raises(FlowError, match="0 'Total' rows"):
        run_flow.total_power_mw(case("power_truncated.log"))
    with pytest.raises(FlowError, match="header"):
        run_flow.total_power_mw(case("sta_slow.log"))


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_drc_count_is_the_last_iteration():
    assert run_flow.drc_count(case("route.log")) == 4
    assert run_flow.drc_count(case("route.log"), case("route_drc.rpt")) == 4
    assert run_flow.drc_count(case("route_clean.log"), "") == 0


def test_drc_report_that_disagrees_fails():
    with pytest.raises(FlowError, match="lists 4"):
        run_flow.drc_count(case("route_clean.log"), case("route_drc.rpt"))


def test_crashed_route_fails():
    with pytest.raises(FlowError, match="Number of violations"):
        run_flow.drc_count(case("route_crashed.log"))


def test_antenna_count():
    assert run_flow.antenna_count(case("checks.log")) == (0, 0)
    assert run_flow.antenna_count(case("checks_antenna.log")) == (2, 3)


def test_truncated_checks_fail():
    with pytest.raises(FlowError, match="pin counts"):
        run_flow.antenna_count(case("checks_truncated.log"))
    with pytest.raises(FlowError, match="unrouted_nets"):
        run_flow.figure(case("checks_truncated.log"), "unrouted_nets")
    with pytest.raises(FlowError, match="Design area"):
        run_flow.design_area(case("checks_truncated.log"))


def test_unrouted_and_area():
    assert run_flow.figure(case("checks.log"), "unrouted_nets") == 0
    assert run_flow.figure(case("checks_antenna.log"), "unrouted_nets") == 1
    assert run_flow.design_area(case("checks.log")) == (33376, 46)
    assert run_flow.design_area(case("checks_antenna.log")) == (33766, 46)


# ----------------------------------------------------------------------------
# Netlist and VCD
# ----------------------------------------------------------------------------

def test_netlist_cells():
    assert run_flow.netlist_cells(case("netlist.v")) == 3
    with pytest.raises(FlowError, match="no module"):
        run_flow.netlist_cells(case("netlist.v").replace("enkfab_logic", "other"))


def test_vcd_lock_window():
    end, rise, level = run_flow.vcd_lock_window(CASES / "lock_vcd.txt")
    assert end == pytest.approx(12.3e-6)
    assert rise == pytest.approx(9.3e-6)
    assert level == "1"


def test_vcd_without_lock_fails(tmp_path):
    vcd = tmp_path / "no_lock.vcd"
    vcd.write_text(case("lock_vcd.txt").replace(" lock ", " locked "))
    with pytest.raises(FlowError, match="no one-bit lock"):
        run_flow.vcd_lock_window(vcd)


# ----------------------------------------------------------------------------
# The bench without a routed block
# ----------------------------------------------------------------------------

def test_missing_routed_block_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_flow.main(["--reuse"]) == 1
    printed = capsys.readouterr()
    assert "6_final.odb" in printed.err
    assert "violations =" not in printed.out
