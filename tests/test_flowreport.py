"""Slack and routing violations read from reports of the decoder's flow run."""

import shutil
import subprocess
import sys

import pytest

from conftest import CASES
from ruflex import flowreport

FLOW = CASES / "flow"

# Worst slacks of the three timing logs, and the count in the DRC report with violations
SLOW = (14.563, 0.403)
FAST = (15.281, 0.141)
VIOLATED = (-0.437, -1.044)
ITER1_VIOLATIONS = 14


def arguments(timing, route="route_clean", directory=FLOW):
    listed = []
    for name in timing:
        listed += ["--timing", directory / f"sta_{name}.log"]
    return listed + ["--drc", directory / f"{route}.rpt", "--metrics", directory / f"{route}.json"]


@pytest.fixture
def cases(tmp_path):
    shutil.copytree(FLOW, tmp_path, dirs_exist_ok=True)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# Known answers

def test_clean_run(measure):
    outcome = measure(flowreport.main, *arguments(["slow", "fast"]))
    assert outcome.code == 0
    assert outcome.figures == {"setup_slack_ns": SLOW[0], "hold_slack_ns": FAST[1], "drc_violations": 0}


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_corner_in_either_order(measure, order):
    # Setup is worst at slow and hold at fast
    outcome = measure(flowreport.main, *arguments(order))
    assert outcome.figures["setup_slack_ns"] == SLOW[0]
    assert outcome.figures["hold_slack_ns"] == FAST[1]


@pytest.mark.parametrize("order", [["violated", "fast"], ["fast", "violated"]])
def test_negative_slack(measure, order):
    outcome = measure(flowreport.main, *arguments(order))
    assert outcome.code == 0
    assert outcome.figures["setup_slack_ns"] == VIOLATED[0]
    assert outcome.figures["hold_slack_ns"] == VIOLATED[1]


def test_route_with_violations(measure):
    outcome = measure(flowreport.main, *arguments(["slow", "fast"], route="route_iter1"))
    assert outcome.figures["drc_violations"] == ITER1_VIOLATIONS


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "ruflex.flowreport", *map(str, arguments(["slow", "fast"]))],
                            capture_output=True, text=True, cwd=CASES.parents[1], timeout=60)
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["setup_slack_ns = 14.5630", "hold_slack_ns = 0.1410",
                                          "drc_violations = 0.0000"]


# Reports that must be refused

@pytest.mark.parametrize("name", ["sta_fast.log", "route_clean.rpt", "route_clean.json"])
def test_missing_report(cases, measure, name):
    (cases / name).unlink()
    measure(flowreport.main, *arguments(["slow", "fast"], directory=cases)).assert_error(name, "missing")


@pytest.mark.parametrize("name, old, fragment", [
    ("sta_slow.log", "worst slack min 0.403\n", "no worst hold slack"),
    ("sta_fast.log", "worst slack max 15.281\n", "no worst setup slack"),
    ("route_clean.json", '\t"detailedroute__route__drc_errors": 0,\n', "no detailedroute__route__drc_errors"),
])
def test_missing_section(cases, measure, name, old, fragment):
    edit(cases / name, old, "")
    measure(flowreport.main, *arguments(["slow", "fast"], directory=cases)).assert_error(name, fragment)


@pytest.mark.parametrize("name, old, new, fragment", [
    ("sta_slow.log", "max 14.563", "max 14.5b3", "'14.5b3' is not a number"),
    ("sta_fast.log", "min 0.141", "min nan", "'nan' is not finite"),
    ("sta_fast.log", "min 0.141", "min INF", "no constrained hold path"),
    ("sta_fast.log", "min 0.141", "min", "cannot read"),
    ("route_iter1.rpt", "(39.3800, 77.1350)", "(39.38OO, 77.1350)", "'39.38OO' is not a number"),
    ("route_iter1.json", '"detailedroute__route__drc_errors": 14', '"detailedroute__route__drc_errors": 1 4',
     "not JSON"),
    ("route_iter1.json", '"detailedroute__route__drc_errors": 14', '"detailedroute__route__drc_errors": 14.0',
     "not a count"),
])
def test_garbled_number(cases, measure, name, old, new, fragment):
    edit(cases / name, old, new)
    outcome = measure(flowreport.main, *arguments(["slow", "fast"], route="route_iter1", directory=cases))
    outcome.assert_error(name, fragment)


def test_second_slack_line(cases, measure):
    edit(cases / "sta_slow.log", "worst slack min 0.403\n", "worst slack min 0.403\nworst slack min 0.500\n")
    measure(flowreport.main, *arguments(["slow", "fast"], directory=cases)).assert_error("a second worst hold slack")


@pytest.mark.parametrize("old, new, fragment", [
    ("Metal2\nviolation type", "Metal2\nnet:_053_\nviolation type", "not part of a violation"),
    ("\tbbox = (39.3800, 77.1350) - (39.5800, 77.4250) on Layer Metal2\n", "", "without exactly one bbox"),
])
def test_broken_drc_entry(cases, measure, old, new, fragment):
    edit(cases / "route_iter1.rpt", old, new)
    outcome = measure(flowreport.main, *arguments(["slow", "fast"], route="route_iter1", directory=cases))
    outcome.assert_error("route_iter1.rpt", fragment)


def test_empty_drc_report_against_violations(cases, measure):
    shutil.copy(cases / "route_iter1.json", cases / "route_clean.json")
    outcome = measure(flowreport.main, *arguments(["slow", "fast"], directory=cases))
    outcome.assert_error("lists 0 violations", "counts 14")


@pytest.mark.parametrize("argv", [
    [],
    ["--timing", "a.log"],
    ["--timing", "a.log", "--drc", "b.rpt", "--metrics"],
    ["--timing", "a.log", "--drc", "b.rpt", "--drc", "c.rpt", "--metrics", "d.json"],
    ["--slack", "a.log", "--drc", "b.rpt", "--metrics", "d.json"],
])
def test_usage(measure, argv):
    measure(flowreport.main, *argv).assert_error("usage")
