from pathlib import Path

import pytest

from benches import flow

CASES = Path(__file__).resolve().parent / "cases"
ROUTE_LOG = (CASES / "flow_route.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()
TIMING = (CASES / "flow_timing_slow.rpt").read_text()
FINAL_SDC = (CASES / "flow_final.sdc").read_text()
REPORT = (CASES / "flow_report.log").read_text()


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


# Routing

def test_route_takes_last_iteration_and_adds_antennas():
    assert flow.read_route(ROUTE_LOG, ROUTE_DRC) == (2, 3)


def test_route_last_iteration_not_least():
    log = replaced(ROUTE_LOG, "Number of violations = 7.", "Number of violations = 1.")
    assert flow.read_route(log, ROUTE_DRC) == (2, 3)
    log = replaced(ROUTE_LOG, "Number of violations = 2.\n", "Number of violations = 2.\n"
                   "[INFO DRT-0199]   Number of violations = 0.\n")
    assert flow.read_route(log, "") == (0, 3)


def test_route_count_must_match_report():
    with pytest.raises(flow.FlowError, match="lists 1"):
        flow.read_route(ROUTE_LOG, ROUTE_DRC.split("violation type: Metal")[0])


def test_route_without_count_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no count of violations"):
        flow.read_route(log, ROUTE_DRC)


def test_route_without_antenna_check_fails():
    log = "\n".join(line for line in ROUTE_LOG.splitlines() if "pin violations" not in line)
    with pytest.raises(flow.FlowError, match="antenna pin"):
        flow.read_route(log, ROUTE_DRC)


def test_route_garbled_count_fails():
    log = replaced(ROUTE_LOG, "Number of violations = 2.", "Number of violations = two.")
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.read_route(log, ROUTE_DRC)


# Timing

def test_timing_in_ps_reads_in_ns():
    timing = flow.read_timing(TIMING)
    assert timing.unit_ns == pytest.approx(1e-3)
    assert timing.period_ns == pytest.approx(4.0)
    assert timing.setup_slack_ns == pytest.approx(1.142672)
    assert timing.hold_slack_ns == pytest.approx(0.065371)
    assert timing.core_area_um2 == pytest.approx(311.79)


def test_timing_in_ns_reads_as_is():
    text = replaced(TIMING, " time 1ps", " time 1ns")
    text = replaced(text, "ref_clk                4000.00        0.00   2000.00", "ref_clk  4.00  0.00  2.00")
    text = replaced(text, "worst slack max 1142.672", "worst slack max 1.142672")
    text = replaced(text, "worst slack min 65.371", "worst slack min -0.065")
    timing = flow.read_timing(text)
    assert timing.period_ns == pytest.approx(4.0)
    assert timing.setup_slack_ns == pytest.approx(1.142672)
    assert timing.hold_slack_ns == pytest.approx(-0.065)


def test_timing_keeps_setup_and_hold_apart():
    text = replaced(TIMING, "worst slack max 1142.672", "worst slack max 12.5")
    text = replaced(text, "worst slack min 65.371", "worst slack min -3.25")
    timing = flow.read_timing(text)
    assert (timing.setup_slack_ns, timing.hold_slack_ns) == pytest.approx((0.0125, -0.00325))


def test_timing_without_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="hold slack"):
        flow.read_timing(replaced(TIMING, "worst slack min 65.371\n", ""))


def test_timing_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="setup slack"):
        flow.read_timing(replaced(TIMING, "worst slack max 1142.672", "worst slack max INF"))


def test_timing_without_unit_fails():
    with pytest.raises(flow.FlowError, match="time unit"):
        flow.read_timing(replaced(TIMING, " time 1ps\n", ""))


def test_timing_constraint_hole_fails():
    text = replaced(TIMING, "== end check_setup", "Warning: There are 2 unconstrained endpoints.\n== end check_setup")
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.read_timing(text)


def test_timing_without_check_setup_fails():
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.read_timing(replaced(TIMING, "== end check_setup\n", ""))


# Derate

def test_derate_early_and_late():
    assert flow.read_derate(FINAL_SDC) == pytest.approx(5.0)


@pytest.mark.parametrize(("early", "late", "least"), [("0.97", "1.05", 3.0), ("0.95", "1.03", 3.0)])
def test_derate_takes_the_smaller_side(early, late, least):
    text = replaced(FINAL_SDC, "-early 0.9500", f"-early {early}")
    text = replaced(text, "-late 1.0500", f"-late {late}")
    assert flow.read_derate(text) == pytest.approx(least)


def test_derate_missing_side_is_zero():
    assert flow.read_derate(replaced(FINAL_SDC, "set_timing_derate -early 0.9500\n", "")) == 0.0


def test_derate_on_cells_alone_leaves_nets_at_zero():
    text = replaced(FINAL_SDC, "-early 0.9500", "-early -cell_delay 0.9500")
    assert flow.read_derate(text) == 0.0


def test_derate_of_the_wrong_sign_is_negative():
    text = replaced(FINAL_SDC, "-early 0.9500", "-early 1.0500")
    assert flow.read_derate(text) == pytest.approx(-5.0)


def test_derate_on_named_cells_does_not_count():
    text = FINAL_SDC.replace("set_timing_derate -early 0.9500",
                             "set_timing_derate -early 0.9500 [get_cells {monitor}]")
    assert flow.read_derate(text) == 0.0


def test_derate_garbled_factor_fails():
    with pytest.raises(flow.FlowError, match="unreadable derate"):
        flow.read_derate(replaced(FINAL_SDC, "-late 1.0500", "-late 1.05x"))


# Cells

def test_cells_leave_out_fill_and_taps():
    assert flow.read_cells(REPORT) == (1179, 150.0, 48.0)


def test_cells_rows_must_add_up():
    with pytest.raises(flow.FlowError, match="add up"):
        flow.read_cells(replaced(REPORT, "Inverter                                117", "Inverter  118"))


def test_cells_without_area_fails():
    with pytest.raises(flow.FlowError, match="design area"):
        flow.read_cells(replaced(REPORT, "Design area 150 um^2 48% utilization.", ""))
