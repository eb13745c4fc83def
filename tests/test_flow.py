import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
import logic  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def paths_reversed(text, name):
    """The report with the paths of one section in the opposite order."""
    body = flow.section(text, name)
    paths = ["Startpoint: " + path for path in body.split("Startpoint: ")[1:]]
    assert len(paths) > 1
    return text.replace(body, "\n" + "".join(reversed(paths)))


# slack

def test_slow_corner_known_answer():
    assert flow.corner_slacks(case("sta_slow.rpt"), "slow") == (-0.22, 0.234)


def test_fast_corner_known_answer():
    assert flow.corner_slacks(case("sta_fast.rpt"), "fast") == (1.08, -0.031)


@pytest.mark.parametrize("name", ["setup", "hold"])
def test_worst_path_in_either_order(name):
    text = case("sta_slow.rpt")
    forward = flow.worst_slack(flow.section(text, name))
    backward = flow.worst_slack(flow.section(paths_reversed(text, name), name))
    assert forward == backward == {"setup": -0.22, "hold": 0.234}[name]


def test_report_of_the_other_corner_is_refused():
    with pytest.raises(flow.FlowError, match="corner"):
        flow.corner_slacks(case("sta_fast.rpt"), "slow")


def test_report_without_the_derate_is_refused():
    text = case("sta_slow.rpt").replace(flow.DERATE_LINE, "derate early 1.0 late 1.0")
    with pytest.raises(flow.FlowError, match="derate"):
        flow.corner_slacks(text, "slow")


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nderate early 0.95 late 1.05\n",
    "corner slow\nderate early 0.95 late 1.05\nsection setup\nNo paths found.\nsection hold\nNo paths found.\nend\n",
], ids=["empty", "no sections", "no paths"])
def test_empty_report_is_refused(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "slow")


def test_truncated_report_is_refused():
    text = case("sta_slow.rpt")
    with pytest.raises(flow.FlowError, match="section hold"):
        flow.corner_slacks(text[:text.index("section hold") + 200], "slow")


@pytest.mark.parametrize("old, new", [
    ("-0.2200   slack (VIOLATED)", "0.2200   slack (VIOLATED)"),
    ("0.4340   slack (MET)", "-0.4340   slack (MET)"),
    ("0.4340   slack (MET)", "0.4x40   slack (MET)"),
    ("-0.2200   slack (VIOLATED)", "-0.2200   slack"),
    ("            1.5920   data required time\n-", "            1.5920   data required\n-"),
], ids=["violated but positive", "met but negative", "unparsed number", "no verdict", "no required time"])
def test_garbled_slack_is_refused(old, new):
    text = case("sta_slow.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text.replace(old, new, 1), "slow")


def test_slack_that_disagrees_with_its_path_is_refused():
    text = case("sta_slow.rpt").replace("-0.2200   slack (VIOLATED)", "-0.4400   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="required"):
        flow.corner_slacks(text, "slow")


# route violations

def test_route_violations_known_answer():
    assert flow.route_violations(case("route.log"), case("route_drc.rpt")) == 3


def test_route_violations_zero():
    log = case("route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    assert flow.route_violations(log, "") == 0


def test_route_violations_last_count_wins():
    log = case("route.log")
    counts = [int(count) for count in flow.VIOLATIONS_LINE.findall(log)]
    assert counts[-1] == 3 and max(counts) > 3 and min(counts[:-1]) < counts[-1]


def test_route_report_that_disagrees_is_refused():
    report = case("route_drc.rpt")
    first = report.index("violation type:", 1)
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations(case("route.log"), report[first:])


@pytest.mark.parametrize("log", ["", "[INFO DRT-0199]   Number of violations = many.\n"],
                         ids=["empty", "garbled"])
def test_route_log_without_a_count_is_refused(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(log)


def test_unfinished_route_log_is_refused():
    log = case("route.log")
    with pytest.raises(flow.FlowError, match="complete"):
        flow.route_violations(log[:log.index("DRT-0198")])


# synthesis

def test_enables_driven_by_logic():
    assert flow.undriven_enables(case("synth.v")) == ["s4_up", "s1_down"]


def test_synthesis_summary_known_answer():
    assert flow.synthesis_summary(case("synth_stat.txt")) == (640, 16648.5144, 286)


def test_synthesis_summary_garbled_is_refused():
    with pytest.raises(flow.FlowError):
        flow.synthesis_summary(case("synth_stat.txt").replace("Chip area", "Chip"))


def test_flow_reads_the_modules_of_the_rtl_list():
    config = (ROOT / "flow" / "config.mk").read_text()
    modules = re.search(r"^RTL_MODULES :?= (.+)$", config, re.M).group(1).split()
    makefile = (ROOT / "Makefile").read_text()
    listed = re.search(r"^RTL := \$\(addprefix rtl/,(.+?)\)$", makefile, re.M).group(1)
    assert modules == logic.RTL == [name.removesuffix(".sv") for name in listed.split()]
