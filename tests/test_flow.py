from pathlib import Path

import pytest

from tests.benchload import load

flow = load("flow")

CASES = Path(__file__).resolve().parent / "cases"


def timing(name):
    return flow.read_timing((CASES / f"flow_timing_{name}.txt").read_text())


def test_known_report():
    slow = timing("slow")
    assert slow["period_ns"] == pytest.approx(2.5)
    assert slow["setup_slack_ns"] == pytest.approx(0.26389, abs=1e-5)
    assert slow["hold_slack_ns"] == pytest.approx(0.27654, abs=1e-5)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(order):
    corners = {name: timing(name) for name in order}
    worst = flow.worst_corner(corners)
    assert worst["setup_slack_ns"] == pytest.approx(0.26389, abs=1e-5)
    assert worst["hold_slack_ns"] == pytest.approx(0.07125, abs=1e-5)
    assert worst["clock_mhz"] == pytest.approx(400.0)


def test_negative_slack_is_kept():
    fast = timing("fast")
    late = dict(fast, setup_slack_ns=-0.3)
    worst = flow.worst_corner({"slow": timing("slow"), "fast": late})
    assert worst["setup_slack_ns"] == pytest.approx(-0.3)


def test_corners_at_different_periods_fail():
    slow = timing("slow")
    with pytest.raises(flow.FlowError):
        flow.worst_corner({"slow": slow, "fast": dict(slow, period_ns=5.0)})


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


def test_garbled_number_fails():
    with pytest.raises(flow.FlowError):
        timing("garbled")


def test_untimed_design_fails():
    with pytest.raises(flow.FlowError):
        timing("unconstrained")


def test_missing_figure_fails():
    text = (CASES / "flow_timing_fast.txt").read_text()
    without_hold = "\n".join(line for line in text.splitlines() if "hold" not in line)
    with pytest.raises(flow.FlowError):
        flow.read_timing(without_hold)


def test_empty_report_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(tmp_path / "5_2_route.log")
    with pytest.raises(flow.FlowError):
        flow.drc_markers(tmp_path / "drc.lyrdb")


def test_route_counts_after_last_iteration():
    log = (CASES / "flow_route.log").read_text()
    assert flow.route_violations(log) == 3
    assert flow.antenna_violations(log) == 1


def test_unfinished_route_fails():
    log = (CASES / "flow_route_unfinished.log").read_text()
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


def test_drc_markers_by_multiplicity():
    assert flow.drc_markers(CASES / "flow_drc.lyrdb") == 3
    assert flow.drc_markers(CASES / "flow_drc_clean.lyrdb") == 0


def test_truncated_drc_report_fails():
    with pytest.raises(flow.FlowError):
        flow.drc_markers(CASES / "flow_drc_truncated.lyrdb")


def test_spef_brackets_unescaped():
    line = r"*4199 clkbuf_5_5__f_pins_in\[23\]"
    assert flow.unescape_spef(line) == "*4199 clkbuf_5_5__f_pins_in[23]"


def test_unannotated_nets_fail():
    with pytest.raises(flow.FlowError, match="2 SPEF names"):
        flow.check_annotation((CASES / "flow_spef_names.log").read_text())
    flow.check_annotation("Found 16 unannotated drivers.\n")
