import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


def test_slacks_are_read():
    slacks = flow_bench.parse_slacks((CASES / "flow_sta_slow.txt").read_text())
    assert slacks == {"setup_slack_ns": 1.8421, "hold_slack_ns": 0.1375}


def test_no_constrained_path_is_refused():
    with pytest.raises(ValueError):
        flow_bench.parse_slacks((CASES / "flow_sta_unconstrained.txt").read_text())


def test_missing_slack_is_refused():
    with pytest.raises(ValueError):
        flow_bench.parse_slacks("setup_slack_ns 1.0\n")


def test_route_violations():
    assert flow_bench.parse_route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    with pytest.raises(ValueError):
        flow_bench.parse_route_violations(json.dumps({"detailedroute__route__wirelength": 3}))
    with pytest.raises(ValueError):
        flow_bench.parse_route_violations(json.dumps({"detailedroute__route__drc_errors": "N/A"}))


COUNT = {"setup_slack_slow_ns": 0.8, "hold_slack_slow_ns": 0.3, "route_violations": 0}
HOLD = {"setup_slack_slow_ns": 1.9, "hold_slack_slow_ns": -0.02, "route_violations": 2}


def test_worst_of_the_modules_in_either_order():
    expected = {"setup_slack_slow_ns": 0.8, "hold_slack_slow_ns": -0.02, "route_violations": 2}
    assert flow_bench.worst({"count": COUNT, "hold": HOLD}) == expected
    assert flow_bench.worst({"hold": HOLD, "count": COUNT}) == expected


def test_worst_refuses_missing_figures():
    with pytest.raises(ValueError):
        flow_bench.worst({})
    with pytest.raises(ValueError):
        flow_bench.worst({"count": COUNT, "hold": {"setup_slack_slow_ns": 1.9}})
