from pathlib import Path

import pytest

import flow

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def timing_logs():
    return {"slow": case("flow_timing_slow.log"), "fast": case("flow_timing_fast.log")}


def sdcs():
    return {corner: case("flow_written.sdc") for corner in flow.CORNERS}


def swap_slacks(text, setup, hold):
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max"):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min"):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines)


# slack

def test_corner_slacks_known_answer():
    assert flow.corner_slacks(case("flow_timing_slow.log"), "slow") == (2.8514, 0.3281)
    assert flow.corner_slacks(case("flow_timing_fast.log"), "fast") == (4.4085, 0.1157)


def test_worst_setup_and_hold_in_both_orders():
    logs = timing_logs()
    route = case("flow_route.log")
    found = flow.figures(logs, sdcs(), route, "")
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == ("2.8514", "0.1157")

    logs = {"slow": swap_slacks(logs["slow"], 4.4085, 0.1157), "fast": swap_slacks(logs["fast"], 2.8514, 0.3281)}
    found = flow.figures(logs, sdcs(), route, "")
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == ("2.8514", "0.1157")


def test_negative_slack_is_kept():
    logs = timing_logs()
    logs["fast"] = swap_slacks(logs["fast"], -0.25, -0.031)
    found = flow.figures(logs, sdcs(), case("flow_route.log"), "")
    assert (found["setup_slack_ns"], found["hold_slack_ns"]) == ("-0.2500", "-0.0310")


def test_missing_section_fails():
    text = case("flow_timing_slow.log").replace("== hold slow\nworst slack min 0.3281\n", "")
    with pytest.raises(flow.FlowError, match="no section hold"):
        flow.corner_slacks(text, "slow")


def test_empty_log_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("", "slow")


@pytest.mark.parametrize("value", ["2.85.14", "nan", "INF", "1e+30", ""])
def test_garbled_or_untimed_slack_fails(value):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(swap_slacks(case("flow_timing_slow.log"), value, 0.3281), "slow")


def test_other_corner_section_fails():
    with pytest.raises(flow.FlowError, match="unexpected section"):
        flow.corner_slacks(case("flow_timing_fast.log"), "slow")


def test_check_setup_finding_fails():
    text = case("flow_timing_slow.log").replace(
        "== check_setup slow\n", "== check_setup slow\nWarning: There are 2 unconstrained endpoints.\n")
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.corner_slacks(text, "slow")


# derate

def test_derate_known_answer():
    assert flow.derate_pct(case("flow_written.sdc"), "slow") == pytest.approx(5.0)


def test_smaller_side_is_the_derate():
    text = case("flow_written.sdc").replace("-late 1.0500", "-late 1.1000").replace("-early 0.9500", "-early 0.9750")
    assert flow.derate_pct(text, "slow") == pytest.approx(2.5)
    text = case("flow_written.sdc").replace("-early 0.9500", "-early 0.9000").replace("-late 1.0500", "-late 1.0250")
    assert flow.derate_pct(text, "slow") == pytest.approx(2.5)


def test_swapped_early_and_late_is_negative():
    text = case("flow_written.sdc").replace("-early 0.9500", "-early 1.0500").replace("-late 1.0500", "-late 0.9500")
    assert flow.derate_pct(text, "slow") == pytest.approx(-5.0)


def test_later_derate_overrides():
    text = case("flow_written.sdc") + "set_timing_derate -net_delay -late 1.0200\n"
    assert flow.derate_pct(text, "slow") == pytest.approx(2.0)


def test_cell_derate_is_not_the_global_one():
    text = case("flow_written.sdc") + \
        "set_timing_derate -cell_delay -late 1.1000 [get_lib_cells {sg13g2_stdcell_slow_1p08V_125C/sg13g2_buf_1}]\n"
    assert flow.derate_pct(text, "slow") == pytest.approx(5.0)


def test_derate_on_cells_only_fails():
    text = case("flow_written.sdc").replace("-early 0.9500", "-cell_delay -early 0.9500")
    with pytest.raises(flow.FlowError, match="net_delay"):
        flow.derate_pct(text, "slow")


def test_missing_derate_fails():
    text = "\n".join(line for line in case("flow_written.sdc").splitlines() if "derate" not in line)
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text, "slow")


def test_garbled_derate_fails():
    text = case("flow_written.sdc").replace("-late 1.0500", "-late 1,05")
    with pytest.raises(flow.FlowError):
        flow.derate_pct(text, "slow")


def test_derate_is_the_least_over_corners():
    written = sdcs()
    written["fast"] = written["fast"].replace("-late 1.0500", "-late 1.0300")
    assert flow.figures(timing_logs(), written, case("flow_route.log"), "")["derate_pct"] == "3"
    written = sdcs()
    written["slow"] = written["slow"].replace("-early 0.9500", "-early 0.9700")
    assert flow.figures(timing_logs(), written, case("flow_route.log"), "")["derate_pct"] == "3"


# routing

def test_route_violations_known_answer():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 5


def test_route_report_counts_when_it_lists_more():
    log = case("flow_route.log").replace("Number of violations = 3.", "Number of violations = 1.")
    assert flow.route_violations(log, case("flow_route_drc.rpt")) == 5
    assert flow.route_violations(log, "") == 3


def test_clean_route():
    log = case("flow_route.log").replace("violations = 3.", "violations = 0.").replace("Found 2 net", "Found 0 net")
    assert flow.route_violations(log, "") == 0


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.route_violations(log, "")


def test_route_log_without_antenna_check_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError, match="ANT-0002"):
        flow.route_violations(log, "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")
