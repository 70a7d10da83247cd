import json

import pytest

from lucai import flow
from lucai.flow import FlowError


def timing_log(*lines):
    return "\n".join(["Startpoint: count[0]", "                                     0.245   slack (MET)", *lines, ""])


# SLACK

def test_slack_known_values_and_signs():
    text = timing_log("worst slack max 0.2453", "worst slack min -0.1250")
    assert flow.slack(text) == (0.2453, -0.125)


def test_slack_order_in_log_does_not_swap_setup_and_hold():
    text = timing_log("worst slack min 1.5000", "worst slack max -2.0000")
    assert flow.slack(text) == (-2.0, 1.5)


@pytest.mark.parametrize("lines", [
    ["worst slack max 0.2453"],
    ["worst slack min 0.2453"],
    [],
    ["worst slack max 0.24x3", "worst slack min 0.1"],
    ["worst slack max INF", "worst slack min 0.1"],
    ["worst slack max 0.3", "worst slack max 0.2", "worst slack min 0.1"],
])
def test_slack_missing_or_garbled(lines):
    with pytest.raises(FlowError):
        flow.slack(timing_log(*lines))


@pytest.mark.parametrize("problem", [
    "check: Warning: There are 9 unconstrained endpoints.",
    "unannotated: _421_/Y",
    "Error: 1670 6_final.spef line 1240, syntax error",
])
def test_slack_refused_with_a_problem(problem):
    with pytest.raises(FlowError):
        flow.slack(timing_log(problem, "worst slack max 0.3", "worst slack min 0.1"))


# ROUTE VIOLATIONS

def test_route_violations_known_count(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 124,
                                "detailedroute__route__drc_errors": 7}))
    assert flow.route_violations(path) == 7


@pytest.mark.parametrize("content", [
    '{"detailedroute__route__drc_errors__iter:0": 0}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": false}',
    '{"detailedroute__route__drc_errors": 0',
    '[0]',
    '',
])
def test_route_violations_garbled(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(FlowError):
        flow.route_violations(path)


def test_route_violations_missing_file(tmp_path):
    with pytest.raises(FlowError):
        flow.route_violations(tmp_path / "5_2_route.json")


# WORST CORNER

def test_worst_both_orders():
    assert flow.worst({"slow": 0.3, "fast": -0.1}) == -0.1
    assert flow.worst({"slow": -0.1, "fast": 0.3}) == -0.1
    assert flow.worst({"slow": 0.2, "fast": 1.7}) == 0.2
    assert flow.worst({"slow": 1.7, "fast": 0.2}) == 0.2


def test_worst_of_nothing():
    with pytest.raises(FlowError):
        flow.worst({})


# FLOW VARIABLES

def test_variables_read_lists():
    text = "CORNERS: slow fast\nSLOW_LIB_FILES: /a/ss.lib /a/extra.lib\n"
    found = flow.variables(text, ["CORNERS", "SLOW_LIB_FILES"])
    assert found == {"CORNERS": ["slow", "fast"], "SLOW_LIB_FILES": ["/a/ss.lib", "/a/extra.lib"]}


@pytest.mark.parametrize("text", ["CORNERS: \n", "CORNER: slow\n", ""])
def test_variables_missing(text):
    with pytest.raises(FlowError):
        flow.variables(text, ["CORNERS"])


def test_timing_needs_the_routed_design(tmp_path):
    with pytest.raises(FlowError):
        flow.time_corner("slow", ["/a/ss.lib"], tmp_path)
