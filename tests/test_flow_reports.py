"""The flow script's reading of the OpenROAD flow's logs and reports, and its failures.

The cases are short extracts in the format of the flow's own logs on this machine, with values written by hand.
"""

import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parent.parent / "flow"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(FLOW))
import flow  # noqa: E402
from flow import FlowError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# slack per corner
def test_negative_setup_slack_reads_negative():
    assert flow.corner_slacks(case("flow_sta_slow.txt"), "slow") == (-0.1234, 0.21)


def test_fast_corner_reads_its_own_values():
    assert flow.corner_slacks(case("flow_sta_fast.txt"), "fast") == (3.4567, 0.085)


@pytest.mark.parametrize("name, corner", [("flow_sta_slow.txt", "fast"), ("flow_sta_fast.txt", "slow")])
def test_log_of_the_other_corner_fails(name, corner):
    with pytest.raises(FlowError):
        flow.corner_slacks(case(name), corner)


@pytest.mark.parametrize("name", ["flow_sta_no_hold.txt", "flow_sta_garbled.txt"])
def test_missing_or_garbled_slack_fails(name):
    with pytest.raises(FlowError):
        flow.corner_slacks(case(name), "slow")


@pytest.mark.parametrize("text", ["timing at corner slow\nworst slack max INF\nworst slack min 0.1\n",
                                  "timing at corner slow\nworst slack max 1.0\nworst slack max 2.0\n"
                                  "worst slack min 0.1\n",
                                  ""])
def test_unbounded_repeated_or_empty_slack_fails(text):
    with pytest.raises(FlowError):
        flow.corner_slacks(text, "slow")


# agreement with the flow's worst slack
def test_worst_slack_comes_from_the_final_metrics():
    assert flow.flow_worst(case("flow_report_metrics.txt")) == (-0.1234, 0.085)


@pytest.mark.parametrize("text", ['{"finish__timing__setup__ws": 1.0}', "finish__timing__setup__ws 1.0",
                                  '{"finish__timing__setup__ws": 1.0, "finish__timing__hold__ws": "x"}'])
def test_missing_or_garbled_metrics_fail(text):
    with pytest.raises(FlowError):
        flow.flow_worst(text)


@pytest.mark.parametrize("slow, fast", [((-0.1234, 0.21), (3.4567, 0.085)), ((3.4567, 0.085), (-0.1234, 0.21))])
def test_corners_agree_with_flow_in_either_order(slow, fast):
    flow.check_worst({"slow": slow, "fast": fast}, (-0.1234, 0.085))


@pytest.mark.parametrize("worst", [(3.4567, 0.085), (-0.1234, 0.21), (0.1234, 0.085)])
def test_corners_that_miss_the_flow_worst_fail(worst):
    with pytest.raises(FlowError):
        flow.check_worst({"slow": (-0.1234, 0.21), "fast": (3.4567, 0.085)}, worst)


# routing and antennas
def test_route_violations_are_the_last_count():
    assert flow.route_drc(case("flow_drt_route.txt"), case("flow_drc_three.txt")) == 3


def test_clean_route_has_an_empty_report():
    log = case("flow_drt_route.txt").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_drc(log, "") == 0


@pytest.mark.parametrize("log, report", [("flow_drt_unfinished.txt", "flow_drc_three.txt"),
                                         ("flow_drt_route.txt", "flow_drc_cut.txt")])
def test_unfinished_route_or_cut_report_fails(log, report):
    with pytest.raises(FlowError):
        flow.route_drc(case(log), case(report))


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError):
        flow.route_drc(case("flow_drt_route.txt"), "")


def test_garbled_violation_count_fails():
    log = case("flow_drt_route.txt").replace("Number of violations = 3.", "Number of violations = 3x.")
    with pytest.raises(FlowError):
        flow.route_drc(log, case("flow_drc_three.txt"))


def test_antenna_nets_are_counted():
    assert flow.antenna_nets(case("flow_sta_slow.txt")) == 2


@pytest.mark.parametrize("text", ["[INFO ANT-0002] Found 2 net violations.\n",
                                  "[INFO ANT-0002] Found two net violations.\n[INFO ANT-0001] Found 3 pin violations.\n",
                                  case("flow_sta_fast.txt")])
def test_missing_or_garbled_antenna_check_fails(text):
    with pytest.raises(FlowError):
        flow.antenna_nets(text)


# constraints and corners as the flow ran them
def test_final_sdc_keeps_the_derates():
    flow.check_derates(case("flow_sdc_final.txt"))


@pytest.mark.parametrize("text", [case("flow_sdc_no_late.txt"),
                                  case("flow_sdc_final.txt").replace("-late 1.0500", "-late 1.1000")])
def test_missing_or_changed_derate_fails(text):
    with pytest.raises(FlowError):
        flow.check_derates(text)


def test_each_corner_gets_its_own_liberty():
    libraries = flow.corner_libraries(case("flow_report_log.txt"))
    assert [Path(path).name for path in libraries["slow"]] == ["sg13g2_stdcell_slow_1p08V_125C.lib"]
    assert [Path(path).name for path in libraries["fast"]] == ["sg13g2_stdcell_fast_1p32V_m40C.lib"]


def test_flow_without_the_fast_corner_fails():
    with pytest.raises(FlowError):
        flow.corner_libraries("\n".join(line for line in case("flow_report_log.txt").splitlines()
                                        if "-corner fast" not in line))
