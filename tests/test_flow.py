from pathlib import Path

import pytest

from benches import logic_power
from benches.flow import FlowError, route_violations, timing_figures
from benches.logic_power import vcd_activity

CASES = Path(__file__).parent / "cases"


def timing(name):
    path = CASES / name
    return timing_figures(path.read_text(), path)


# DETAILED ROUTER REPORT

def test_violations_are_counted():
    assert route_violations(CASES / "flow_drc_three.rpt", CASES / "flow_route_three.log") == 3


def test_clean_report_needs_the_log_to_agree():
    assert route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.log") == 0
    with pytest.raises(FlowError, match="router's log 3"):
        route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_three.log")


def test_router_that_stopped_gives_no_count():
    with pytest.raises(FlowError, match="no violation count"):
        route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_stopped.log")


def test_garbled_report_fails():
    with pytest.raises(FlowError, match="not a line of a DRC report"):
        route_violations(CASES / "flow_drc_garbled.rpt", CASES / "flow_route_clean.log")


def test_cut_report_fails():
    with pytest.raises(FlowError, match="cut short"):
        route_violations(CASES / "flow_drc_cut.rpt", CASES / "flow_route_three.log")


def test_missing_report_or_log_fails(tmp_path):
    with pytest.raises(FlowError, match="no DRC report"):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")
    with pytest.raises(FlowError, match="no log"):
        route_violations(CASES / "flow_drc_clean.rpt", tmp_path / "5_2_route.log")


# TIMING RUN

def test_timing_figures_are_read():
    figures = timing("flow_timing_slow.log")
    assert figures["setup_slack_s"] == pytest.approx(310.0187e-9, rel=1e-5)
    assert figures["hold_slack_s"] == pytest.approx(0.15955e-9, rel=1e-4)
    assert figures["cells"] == 360


def test_garbled_figure_fails():
    with pytest.raises(FlowError, match="unreadable figure line"):
        timing("flow_timing_garbled.log")


def test_missing_figures_fail():
    with pytest.raises(FlowError, match="no hold_slack_s, cells, area_um2"):
        timing("flow_timing_cut.log")


def test_no_path_is_not_a_slack():
    with pytest.raises(FlowError, match="no constrained path"):
        timing("flow_timing_nopath.log")


def test_unannotated_nets_fail():
    with pytest.raises(FlowError, match="12 loaded nets have no parasitics"):
        timing("flow_timing_unannotated.log")


# ACTIVITY FOR THE POWER RUN

# A hand-written dump: two signals inside the scope, one outside it, and a parameter.
ACTIVITY_DUMP = """\
$timescale
	1ns
$end
$scope module sar_ctrl_cosim $end
$scope module control $end
$var wire 1 ! clk $end
$var reg 2 " cycle [1:0] $end
$var parameter 4 # LAST_CYCLE $end
$upscope $end
$var wire 1 $ other $end
$upscope $end
$enddefinitions $end
$comment A parameter ahead of the first time stamp. $end
$dumpall
b1011 #
$end
#0
$dumpvars
0!
bx "
1$
$end
#10
1!
b0 "
#20
0!
b1 "
#30
1!
b10 "
#40
0!
b11 "
"""


def test_vcd_activity_of_one_scope(tmp_path):
    dump = tmp_path / "activity.vcd"
    dump.write_text(ACTIVITY_DUMP)
    counts, span = vcd_activity(dump)
    assert span == 40
    assert counts[("clk", None)] == (4, 20)
    assert counts[("cycle", 0)] == (3, 10)  # unknown until 10 ns, then 0 1 0 1
    assert counts[("cycle", 1)] == (1, 10)
    assert ("other", None) not in counts
    assert ("LAST_CYCLE", None) not in counts


def test_power_needs_the_routed_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_power, "ROUTED", tmp_path)
    with pytest.raises(RuntimeError, match="make flow"):
        logic_power.routed_views(tmp_path / "sar_ctrl.spef")
