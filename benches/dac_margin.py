#!/usr/bin/env python3
"""Saturation margin of the DAC's unit sources and cascodes at the null of codes 0, 31, 32 and 63."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, emit  # noqa: E402
from measure.stack import dac_devices, margins, parse_records  # noqa: E402
from model import SETTLE  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PARENT = ROOT / "spice" / "baysonde.spice"
CODES = {0: "000000", 31: "111110", 32: "000001", 63: "111111"}
# vod left at the null. The sweep's 4 mV steps leave under 0.3 mV, for a third of the CPU time
# of 1 mV steps and the same margins.
NULL_TOLERANCE = 5e-3
FAILURES = ("error", "timestep too small", "aborted", "failed")

DECK = """\
DAC stack margins
.include "{header}"
.include "{netlist}"
{parent}
.include {benches}/dut.inc
.include {benches}/code.inc
.include {benches}/hold.inc

* gates from the chip's own vicm, as in the dac bench
vdiff diff 0 0
bgatep gatep 0 v=v(xdut.vicm)+v(diff)/2
bgaten gaten 0 v=v(xdut.vicm)-v(diff)/2
rgatep gatep inp 3k
rgaten gaten inn 3k
.options itl1=400 itl2=400

.control
set num_threads=1
* first operating point with hold high, then hold low
""" + SETTLE + """{codes}
.endc
.end
"""

CODE = """
* code {code}
{alters}
dc vdiff -16m 16m 4m
let vod = v(outp)-v(outn)
meas dc nulled when vod=0
alter vdiff dc=$&nulled
op
echo balance {code} $&v(outp) $&v(outn)
{echoes}
destroy all
"""


def parent_cell():
    return "\n".join(line for line in PARENT.read_text().splitlines() if not line.lower().startswith(".include"))


def deck(header, netlist, devices):
    blocks = []
    for code, bits in CODES.items():
        alters = "\n".join(f"alter vsel{index} dc={bit}" for index, bit in enumerate(bits))
        echoes = "\n".join(
            f"echo stack {code} {instance} $&@m.xdut.xcore.{instance}.msky130_fd_pr__pfet_01v8[vds] "
            f"$&@m.xdut.xcore.{instance}.msky130_fd_pr__pfet_01v8[vdsat]"
            for instance, _, _ in devices)
        blocks.append(CODE.format(code=code, alters=alters, echoes=echoes))
    return DECK.format(header=header, netlist=netlist, parent=parent_cell(), benches=ROOT / "benches",
                       codes="".join(blocks))


def balanced(log):
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] == ["balance"]:
            if len(fields) != 4:
                raise MeasureError(f"garbled balance line: {line.strip()!r}")
            if abs(float(fields[2]) - float(fields[3])) > NULL_TOLERANCE:
                raise MeasureError(f"code {fields[1]}: the outputs differ by more than {NULL_TOLERANCE * 1e3:g} mV")
            yield fields[1]


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        sys.exit(f"dac_margin: {error.args[0]} is not set")
    try:
        devices = dac_devices(netlist.read_text())
        (folder / "dac_margin.sp").write_text(deck(header, netlist, devices))
        result = subprocess.run(["ngspice", "-b", "dac_margin.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "dac_margin.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"ngspice exited with {result.returncode}")
        for line in log.splitlines():
            lowered = line.lower()
            if "gmin stepping" in lowered or "source stepping" in lowered:
                continue
            if any(word in lowered for word in FAILURES):
                raise MeasureError(f"ngspice: {line.strip()}")
        if sorted(balanced(log), key=int) != sorted(map(str, CODES), key=int):
            raise MeasureError("not every code reached its null")
        least = margins(devices, parse_records(log), CODES)
    except (OSError, MeasureError) as error:
        sys.exit(f"dac_margin: {error}")

    emit("cascode_margin_mv", least["cascode"] * 1e3)
    emit("unit_margin_mv", least["unit"] * 1e3)
    for bit in ("0", "1", "2", "3", "4", "5", "h"):
        emit(f"cascode_margin_bit{bit}_mv", least[("cascode", bit)] * 1e3)


if __name__ == "__main__":
    main()
