import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from latchsearch import SearchError, divider_share, flip_point, parse_decisions  # noqa: E402

SUPPLY = 1.8


def log(decisions, supply=SUPPLY, count=None):
    lines = [f"supply {supply}"]
    for differential, high in decisions:
        level = supply if high else 2e-7
        lines.append(f"decision {differential:.9g} {level:.6g} {level:.6g}")
    lines.append(f"search_done {len(decisions) if count is None else count}")
    return "\n".join(lines) + "\n"


def bisect(threshold, span=32e-3, steps=12, polarity=1):
    lower, upper = -span, span
    decisions = [(lower, polarity * lower > polarity * threshold),
                 (upper, polarity * upper > polarity * threshold)]
    for _ in range(steps):
        middle = 0.5 * (lower + upper)
        high = polarity * middle > polarity * threshold
        decisions.append((middle, high))
        if high == (polarity > 0):
            upper = middle
        else:
            lower = middle
    return decisions


# known flip points

@pytest.mark.parametrize("threshold", [2.345e-3, -7.89e-3, 0.0101e-3])
def test_flip_found_within_resolution(threshold):
    decisions = parse_decisions(log(bisect(threshold)))
    assert flip_point(decisions, 0.1e-3) == pytest.approx(threshold, abs=16e-6)


def test_flip_is_midpoint_of_bracket():
    decisions = [(-1e-3, False), (0.5e-3, False), (0.55e-3, True), (1e-3, True)]
    assert flip_point(decisions, 0.1e-3) == pytest.approx(0.525e-3)


def test_order_of_decisions_does_not_matter():
    decisions = bisect(-3.3e-3)
    assert flip_point(list(reversed(decisions)), 0.1e-3) == flip_point(decisions, 0.1e-3)


def test_ngspice_number_format():
    text = ("supply 1.7\n"
            "decision -0.032 3.80559E-07 6.11568E-07\n"
            "decision 0.032 1.7 1.7\n"
            "decision -0.0015 1.70001 1.7\n"
            "decision -0.00155 -7.39838E-06 7.08003E-07\n"
            "search_done 4\n")
    decisions = parse_decisions(text)
    assert decisions[0] == (-0.032, False)
    assert flip_point(decisions, 0.1e-3) == pytest.approx(-1.525e-3)


# sign and monotonicity

def test_swapped_sign_is_caught():
    decisions = parse_decisions(log(bisect(1e-3, polarity=-1)))
    with pytest.raises(SearchError, match="sign"):
        flip_point(decisions, 0.1e-3)


def test_non_monotonic_decisions_are_caught():
    decisions = [(-2e-3, False), (-1e-3, True), (0.0, False), (1e-3, True)]
    with pytest.raises(SearchError):
        flip_point(decisions, 2e-3)


def test_wide_bracket_is_caught():
    decisions = [(-10e-3, False), (10e-3, True)]
    with pytest.raises(SearchError, match="wider"):
        flip_point(decisions, 0.1e-3)


# no flip in range

@pytest.mark.parametrize("threshold", [40e-3, -40e-3])
def test_no_flip_in_range(threshold):
    decisions = parse_decisions(log(bisect(threshold)))
    with pytest.raises(SearchError, match="no flip"):
        flip_point(decisions, 0.1e-3)


# garbled or missing input

def test_empty_output():
    with pytest.raises(SearchError):
        parse_decisions("")


def test_missing_end_line():
    text = log(bisect(1e-3)).replace("search_done", "something_else")
    with pytest.raises(SearchError, match="finish"):
        parse_decisions(text)


def test_missing_decisions():
    with pytest.raises(SearchError):
        parse_decisions(log(bisect(1e-3), count=14 + 1))


def test_unreadable_value():
    text = log(bisect(1e-3)).replace("decision 0.032", "decision 0.0x32", 1)
    with pytest.raises(SearchError, match="unreadable"):
        parse_decisions(text)


def test_unsubstituted_vector():
    text = "supply 1.8\ndecision -0.032 $&cmp_evaluate $&cmp_hold\nsearch_done 1\n"
    with pytest.raises(SearchError):
        parse_decisions(text)


def test_missing_supply():
    text = log(bisect(1e-3)).split("\n", 1)[1]
    with pytest.raises(SearchError, match="supply"):
        parse_decisions(text)


def test_unresolved_level():
    text = "supply 1.8\ndecision 0.001 0.9 0.9\nsearch_done 1\n"
    with pytest.raises(SearchError, match="logic level"):
        parse_decisions(text)


def test_decision_lost_in_precharge():
    text = "supply 1.8\ndecision 0.001 1.8 1e-6\nsearch_done 1\n"
    with pytest.raises(SearchError, match="precharge"):
        parse_decisions(text)


def test_nan_value():
    text = "supply 1.8\ndecision nan 1.8 1.8\nsearch_done 1\n"
    with pytest.raises(SearchError):
        parse_decisions(text)


DIVIDER = """\
xro1 vdd vocm vss sky130_fd_pr__res_high_po_1p41 l=1116
xro2 vocm vss vss sky130_fd_pr__res_high_po_1p41 l=1480
"""


def test_divider_share_known():
    assert divider_share(DIVIDER) == pytest.approx(1480 / 2596, rel=1e-9)


def test_divider_share_unequal_both_orders():
    swapped = DIVIDER.replace("l=1116", "l=X").replace("l=1480", "l=1116").replace("l=X", "l=1480")
    assert divider_share(swapped) == pytest.approx(1116 / 2596, rel=1e-9)
    assert divider_share(swapped) < 0.5 < divider_share(DIVIDER)


def test_divider_share_reversed_ends_fail():
    with pytest.raises(SearchError):
        divider_share(DIVIDER.replace("xro1 vdd vocm", "xro1 vocm vdd"))


@pytest.mark.parametrize("text", ["", DIVIDER.splitlines()[0], DIVIDER + DIVIDER.splitlines()[1],
                                  DIVIDER.replace("l=1480", "l=long"), DIVIDER.replace("l=1480", "l=1e")])
def test_divider_share_missing_or_garbled_fail(text):
    with pytest.raises(SearchError):
        divider_share(text)
