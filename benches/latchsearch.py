"""Flip point of the latch from the decisions that the offset search prints."""

import math
import re


class SearchError(ValueError):
    pass


def decision_level(volts, supply):
    if volts >= 0.8 * supply:
        return True
    if volts <= 0.2 * supply:
        return False
    raise SearchError(f"cmp at {volts:.3g} V is not a logic level of a {supply:.3g} V supply")


def parse_decisions(text):
    supply = None
    decisions = []
    count = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("supply", "decision", "search_done"):
            continue
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise SearchError(f"unreadable line: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise SearchError(f"non-finite value: {line.strip()}")

        if fields[0] == "supply":
            if len(values) != 1 or values[0] <= 0:
                raise SearchError(f"bad supply line: {line.strip()}")
            supply = values[0]
        elif fields[0] == "decision":
            if supply is None:
                raise SearchError("decision printed before the supply")
            if len(values) != 3:
                raise SearchError(f"bad decision line: {line.strip()}")
            differential, at_evaluate, at_hold = values
            evaluated = decision_level(at_evaluate, supply)
            held = decision_level(at_hold, supply)
            if evaluated != held:
                raise SearchError(f"decision at {differential:.6g} V was lost in precharge")
            decisions.append((differential, evaluated))
        else:
            if len(values) != 1:
                raise SearchError(f"bad end line: {line.strip()}")
            count = int(values[0])

    if count is None:
        raise SearchError("the search did not finish")
    if count != len(decisions) or not decisions:
        raise SearchError(f"{len(decisions)} decisions read, {count} run")
    return decisions


def flip_point(decisions, resolution):
    zeros = [differential for differential, high in decisions if not high]
    ones = [differential for differential, high in decisions if high]
    if not zeros or not ones:
        raise SearchError("no flip in the search range")

    below = max(zeros)
    above = min(ones)
    if below >= above:
        raise SearchError(
            f"cmp is 0 at {below:.6g} V and 1 at {above:.6g} V, so the decisions are not monotonic or the sign is swapped")
    if above - below > resolution:
        raise SearchError(f"flip bracketed to {above - below:.3g} V, wider than {resolution:.3g} V")
    return 0.5 * (below + above)


def divider_share(netlist):
    """vocm's share of the supply from the lengths of xro1 (vdd to vocm) and xro2 (vocm to vss)."""
    lengths = {}
    for name, ends in (("xro1", ("vdd", "vocm")), ("xro2", ("vocm", "vss"))):
        found = re.findall(rf"(?m)^{name}\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_high_po_\w+\s+l=([0-9.eE+-]+)\s*(?:\$.*)?$",
                           netlist)
        if len(found) != 1:
            raise SearchError(f"{len(found)} lines for {name}, not one")
        if found[0][:2] != ends:
            raise SearchError(f"{name} runs from {found[0][0]} to {found[0][1]}, not {ends[0]} to {ends[1]}")
        try:
            lengths[name] = float(found[0][2])
        except ValueError:
            raise SearchError(f"{name} has an unreadable length l={found[0][2]}") from None
    return lengths["xro2"] / (lengths["xro1"] + lengths["xro2"])
