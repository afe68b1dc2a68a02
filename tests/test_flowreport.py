# ============================================================================
#  test_flowreport.py  slacks, router violations and size of the flow
# ============================================================================

import math

import pytest

from namlc import flowreport, power


def read(cases, name):
    return (cases / name).read_text()


# ----------------------------------------------------------------------------
#  Slack
# ----------------------------------------------------------------------------

def test_slack_of_a_session(cases):
    text = read(cases, "flow_sta_slow.txt")
    assert flowreport.worst_slack(text, "max") == pytest.approx(1.5338)
    assert flowreport.worst_slack(text, "min") == pytest.approx(0.2450)


def test_slack_sides_are_not_swapped(cases):
    text = read(cases, "flow_sta_fast.txt")
    assert flowreport.worst_slack(text, "max") == pytest.approx(1.8088)
    assert flowreport.worst_slack(text, "min") == pytest.approx(0.1025)


@pytest.mark.parametrize("name, side", [
    ("flow_sta_no_hold.txt",  "min"),
    ("flow_sta_garbled.txt",  "max"),
    ("flow_sta_infinite.txt", "max"),
    ("flow_sta_twice.txt",    "max"),
])
def test_bad_slack_raises(cases, name, side):
    with pytest.raises(ValueError):
        flowreport.worst_slack(read(cases, name), side)


def test_unknown_side_raises(cases):
    with pytest.raises(ValueError):
        flowreport.worst_slack(read(cases, "flow_sta_slow.txt"), "setup")


def test_worst_in_both_orders():
    assert flowreport.worst({"slow": 0.4, "fast": -0.1}) == ("fast", -0.1)
    assert flowreport.worst({"slow": -0.1, "fast": 0.4}) == ("slow", -0.1)
    assert flowreport.worst({"fast": 0.4, "slow": -0.1}) == ("slow", -0.1)


@pytest.mark.parametrize("slacks", [{}, {"slow": 0.3, "fast": math.nan},
                                    {"slow": math.inf}, {"slow": "0.3"}])
def test_worst_of_bad_slacks_raises(slacks):
    with pytest.raises(ValueError):
        flowreport.worst(slacks)


def test_session_problems(cases):
    assert flowreport.problems(read(cases, "flow_sta_slow.txt")) == []
    found = flowreport.problems(read(cases, "flow_sta_warning.txt"))
    assert len(found) == 1 and "spi_clk" in found[0]


# ----------------------------------------------------------------------------
#  Router
# ----------------------------------------------------------------------------

def test_clean_route(cases):
    assert flowreport.route_violations(read(cases, "flow_drc_clean.rpt"),
                                       read(cases, "flow_route_clean.log")) == 0


def test_route_with_violations(cases):
    assert flowreport.route_violations(read(cases, "flow_drc_four.rpt"),
                                       read(cases, "flow_route_four.log")) == 4


@pytest.mark.parametrize("report, log", [
    ("flow_drc_clean.rpt",   "flow_route_four.log"),
    ("flow_drc_four.rpt",    "flow_route_clean.log"),
    ("flow_drc_clean.rpt",   "flow_route_unfinished.log"),
    ("flow_drc_garbled.rpt", "flow_route_four.log"),
    ("flow_drc_clean.rpt",   "flow_sta_slow.txt"),
])
def test_bad_route_raises(cases, report, log):
    with pytest.raises(ValueError):
        flowreport.route_violations(read(cases, report), read(cases, log))


def test_router_error_raises(cases):
    log = "[ERROR DRT-0073] No access point for _0042_/A.\n" + read(cases, "flow_route_clean.log")
    with pytest.raises(ValueError):
        flowreport.route_violations(read(cases, "flow_drc_clean.rpt"), log)


# ----------------------------------------------------------------------------
#  Size and power
# ----------------------------------------------------------------------------

def test_size_and_power(cases):
    text = read(cases, "flow_sta_typ.txt")
    cells, area = flowreport.design_size(text)
    assert cells == 1040
    assert area == pytest.approx(18190.19, abs=0.01)
    assert power.report_total(text) == pytest.approx(1.52331e-3)


@pytest.mark.parametrize("name", ["flow_sta_typ_garbled.txt", "flow_sta_typ_no_cells.txt",
                                  "flow_sta_slow.txt"])
def test_bad_size_raises(cases, name):
    with pytest.raises(ValueError):
        flowreport.design_size(read(cases, name))
