# Tests of the flow bench

import shutil
from pathlib import Path

import pytest

from uwbrx import flow

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def tree(tmp_path):
    """A writable copy of the flow folder case."""
    print("copying the flow folder case")
    return Path(shutil.copytree(CASES / "flow", tmp_path / "flow"))


def test_known_answer_from_the_case_folder():
    result = flow.figures(CASES / "flow")
    assert result["drc_violations"] == 2
    assert result["antenna_nets"] == 1
    assert result["route_violations"] == 3
    assert result["setup_slack_ns"] == pytest.approx(1.25)
    assert result["setup_corner"] == "slow"
    # the fast report is in ps, so its hold slack is -0.125 ns and the worst
    assert result["hold_slack_ns"] == pytest.approx(-0.125)
    assert result["hold_corner"] == "fast"
    assert result["setup_slack_fast_ns"] == pytest.approx(3.5)
    assert result["hold_slack_slow_ns"] == pytest.approx(0.3)
    assert result["clock_to_output_slow_ns"] == pytest.approx(1.0432)
    assert result["clock_to_output_fast_ns"] == pytest.approx(0.4326)
    assert result["flow_cpu_s"] == pytest.approx(186.9)


def test_worst_is_the_least_in_either_order():
    assert flow.worst({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)
    assert flow.worst({"slow": 0.1, "fast": -0.2}) == ("fast", -0.2)


def test_worst_follows_the_corner_in_the_folder(tree):
    slow, fast = tree / "sta" / "slow.rpt", tree / "sta" / "fast.rpt"
    slow_text, fast_text = slow.read_text(), fast.read_text()
    slow.write_text(fast_text)
    fast.write_text(slow_text)
    result = flow.figures(tree)
    assert (result["setup_corner"], result["setup_slack_ns"]) == ("fast", pytest.approx(1.25))
    assert (result["hold_corner"], result["hold_slack_ns"]) == ("slow", pytest.approx(-0.125))


def test_clean_route_counts_no_violation():
    assert flow.drc_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError, match="no part of a violation"):
        flow.drc_violations((CASES / "flow_drc_garbled.rpt").read_text())


def test_drc_report_and_router_count_must_agree(tree):
    report = tree / "reports" / flow.DESIGN / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(ValueError, match="router counted 2"):
        flow.figures(tree)


def test_route_metric_that_is_no_count_fails():
    with pytest.raises(ValueError, match="drc_errors"):
        flow.route_metrics('{"detailedroute__route__drc_errors": "0", "detailedroute__antenna__violating__nets": 0}')
    with pytest.raises(ValueError):
        flow.route_metrics("{not json")


@pytest.mark.parametrize("case, message", [
    ("flow_sta_unconstrained.rpt", "no constrained path"),
    ("flow_sta_garbled.rpt", "no number"),
    ("flow_sta_no_unit.rpt", "time unit"),
])
def test_bad_timing_report_fails(case, message):
    with pytest.raises(ValueError, match=message):
        flow.worst_slacks((CASES / case).read_text(), case)


def test_missing_corner_report_fails(tree):
    (tree / "sta" / "fast.rpt").unlink()
    with pytest.raises(FileNotFoundError, match="fast.rpt"):
        flow.figures(tree)


def test_missing_clock_to_output_corner_fails(tree):
    (tree / "clock_to_output.txt").write_text("slow = 1.0432\nfast = 0.4326\n")
    with pytest.raises(ValueError, match="no value for tt"):
        flow.figures(tree)


def test_bench_exits_non_zero_without_reports(tmp_path, capsys):
    assert flow.main(["flow", str(tmp_path)]) == 1
    assert "no report" in capsys.readouterr().err


def test_bench_prints_its_figures(capsys):
    assert flow.main(["flow", str(CASES / "flow")]) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 3\n" in printed
    assert "setup_slack_ns = 1.2500\n" in printed
    assert "hold_slack_ns = -0.1250\n" in printed
