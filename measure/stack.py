"""Headroom of the DAC's unit sources and cascodes, found by their connections in the core's netlist.

The core may be the schematic or its extraction, where devices are renumbered and inner nets lose
their names. Only the ports keep theirs, so every device is placed by its gate and its neighbours:
units by dac_bias, cascodes by dac_cas, switches by the code lines.
"""

import re

from .checks import MeasureError, number

PFET = "sky130_fd_pr__pfet_01v8"
SWITCH_GATES = {f"{prefix}{bit}": str(bit) for bit in range(6) for prefix in ("d", "db")}
SWITCH_GATES.update({"dh": "h", "dhb": "h"})
ROLES = ("unit", "cascode")


def _subcircuit(text, name):
    lines, inside = [], False
    for raw in re.sub(r"\n\+", " ", text).splitlines():
        line = raw.split("$")[0].strip()
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            if inside or lines:
                raise MeasureError(f"subcircuit {name} is defined twice")
            inside = True
            lines.append(fields)
        elif inside and fields[0].lower().startswith(".ends"):
            inside = False
        elif inside:
            lines.append(fields)
    if not lines:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return lines[0][2:], lines[1:]


def dac_devices(text, name="core"):
    """Each unit and cascode of the DAC as (instance, role, bit), bit '0' to '5' or 'h'."""
    ports, body = _subcircuit(text, name)
    for port in ("dac_bias", "dac_cas"):
        if port not in ports:
            raise MeasureError(f"subcircuit {name} has no port {port}")
    pfets = []
    for fields in body:
        if fields[0][0] in "xX" and len(fields) > 5 and fields[5] == PFET:
            pfets.append((fields[0].lower(), fields[1], fields[2], fields[3]))

    # switches by the bit of their gate, on both of their diffusion nets
    bit_of_net = {}
    for instance, drain, gate, source in pfets:
        if gate in SWITCH_GATES:
            for net in (drain, source):
                if net.startswith("out") or net == "vss":
                    continue
                if bit_of_net.setdefault(net, SWITCH_GATES[gate]) != SWITCH_GATES[gate]:
                    raise MeasureError(f"net {net} joins switches of two bits")

    devices, bit_of_source = [], {}
    for instance, drain, gate, source in pfets:
        if gate != "dac_cas":
            continue
        sides = [net for net in (drain, source) if net in bit_of_net]
        if len(sides) != 1:
            raise MeasureError(f"cascode {instance} meets {len(sides)} switch nets, not one")
        bit = bit_of_net[sides[0]]
        devices.append((instance, "cascode", bit))
        other = source if sides[0] == drain else drain
        bit_of_source[other] = bit
    for instance, drain, gate, source in pfets:
        if gate != "dac_bias":
            continue
        bits = {bit_of_source[net] for net in (drain, source) if net in bit_of_source}
        if len(bits) != 1:
            raise MeasureError(f"unit {instance} feeds {len(bits)} cascodes' bits, not one")
        devices.append((instance, "unit", bits.pop()))
    for role in ROLES:
        if not any(device[1] == role for device in devices):
            raise MeasureError(f"no {role} found in subcircuit {name}")
    return devices


def parse_records(text, tag="stack"):
    """Lines 'tag CODE INSTANCE VDS VDSAT' echoed by the deck, as {(code, instance): (vds, vdsat)}."""
    records = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != 5:
            raise MeasureError(f"garbled record: {line.strip()!r}")
        key = (fields[1], fields[2].lower())
        if key in records:
            raise MeasureError(f"two records for {key[1]} at code {key[0]}")
        records[key] = (number(fields[3], f"{key[1]} vds"), number(fields[4], f"{key[1]} vdsat"))
    if not records:
        raise MeasureError(f"no '{tag}' records")
    return records


def margins(devices, records, codes):
    """Least |vds| - |vdsat| in volts, by role and by (role, bit), over every device and code."""
    least = {}
    for instance, role, bit in devices:
        for code in codes:
            if (str(code), instance) not in records:
                raise MeasureError(f"no record for {role} {instance} at code {code}")
            vds, vdsat = records[(str(code), instance)]
            margin = abs(vds) - abs(vdsat)
            for key in (role, (role, bit)):
                least[key] = min(least.get(key, margin), margin)
    return least
