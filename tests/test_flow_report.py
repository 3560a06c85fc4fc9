import json
import subprocess
import sys
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[1] / "flow"
sys.path.insert(0, str(FLOW))

from flowreport import ReportError, route_violations, worst_slacks  # noqa: E402

METRIC = "detailedroute__route__drc_errors"
SLACKS = "slow setup 997.9506\nslow hold 0.2088\nfast setup 999.3030\nfast hold -0.1272\n"
DRC_TWO = """violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
violation type: Metal Spacing
    srcs: net3 net4
    bbox = ( 11.1, 21.2 ) - ( 11.3, 21.4 ) on Layer met2
"""


def metrics(count):
    return json.dumps({"detailedroute__route__wirelength": 812, METRIC: count})


# route violations

def test_route_violations_known_answer():
    assert route_violations(metrics(0), "") == 0
    assert route_violations(metrics(2), DRC_TWO) == 2


@pytest.mark.parametrize("text, drc", [
    (metrics(1), DRC_TWO),
    (metrics(2), ""),
    (json.dumps({"detailedroute__route__wirelength": 812}), ""),
    (metrics(-1), ""),
    (metrics(True), ""),
    (metrics(1.5), ""),
    ("{ not json", ""),
])
def test_route_violations_refuses_bad_input(text, drc):
    with pytest.raises(ReportError):
        route_violations(text, drc)


# slacks

def test_slacks_known_answer():
    assert worst_slacks(SLACKS) == {("slow", "setup"): 997.9506, ("slow", "hold"): 0.2088,
                                    ("fast", "setup"): 999.3030, ("fast", "hold"): -0.1272}


def test_slacks_keep_corner_and_check_in_any_order():
    lines = SLACKS.splitlines()
    assert worst_slacks("\n".join(reversed(lines))) == worst_slacks(SLACKS)


@pytest.mark.parametrize("text", [
    "",
    SLACKS.replace("fast hold -0.1272\n", ""),
    SLACKS.replace("-0.1272", "INF"),
    SLACKS.replace("-0.1272", "nan"),
    SLACKS.replace("-0.1272", "-0,1272"),
    SLACKS + "slow setup 1.0\n",
    SLACKS.replace("fast hold", "typical hold"),
    SLACKS.replace("slow hold", "slow removal"),
    SLACKS + "worst slack max 997.95\n",
])
def test_slacks_refuse_bad_input(text):
    with pytest.raises(ReportError):
        worst_slacks(text)


# figures

def test_figures_printed(tmp_path):
    (tmp_path / "route.json").write_text(metrics(0))
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "slack.rpt").write_text(SLACKS)
    result = subprocess.run([sys.executable, str(FLOW / "flowreport.py"), str(tmp_path / "route.json"),
                             str(tmp_path / "drc.rpt"), str(tmp_path / "slack.rpt")],
                            capture_output=True, text=True, check=True)
    assert result.stdout.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 997.9506",
        "hold_slack_slow_ns = 0.2088",
        "setup_slack_fast_ns = 999.3030",
        "hold_slack_fast_ns = -0.1272",
    ]


def test_missing_report_fails(tmp_path):
    (tmp_path / "route.json").write_text(metrics(0))
    (tmp_path / "slack.rpt").write_text(SLACKS)
    result = subprocess.run([sys.executable, str(FLOW / "flowreport.py"), str(tmp_path / "route.json"),
                             str(tmp_path / "drc.rpt"), str(tmp_path / "slack.rpt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "drc.rpt" in result.stderr
