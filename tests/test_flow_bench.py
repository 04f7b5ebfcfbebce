"""Flow bench tests."""

from pathlib import Path

import pytest

import flow_bench
from flow_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_last_router_pass_counts():
    assert flow_bench.route_violations(read_case("flow_route.log")) == 2


def test_router_log_without_count_fails():
    with pytest.raises(BenchError, match="no number of violations"):
        flow_bench.route_violations(read_case("flow_route_no_count.log"))


def test_worse_slack_is_taken_in_both_orders():
    assert flow_bench.worst_slack(read_case("flow_sta_hold_worse.log")) == (96.0869, 0.463, 0.463)
    assert flow_bench.worst_slack(read_case("flow_sta_setup_worse.log")) == (-1.25, 0.31, -1.25)


def test_untimed_design_fails():
    with pytest.raises(BenchError, match="no path was timed"):
        flow_bench.worst_slack(read_case("flow_sta_infinite.log"))


def test_missing_hold_slack_fails():
    with pytest.raises(BenchError, match="no worst min slack"):
        flow_bench.worst_slack(read_case("flow_sta_no_hold.log"))


def test_missing_clocks_fail():
    with pytest.raises(BenchError, match="0 clocks"):
        flow_bench.worst_slack(read_case("flow_sta_no_clocks.log"))
