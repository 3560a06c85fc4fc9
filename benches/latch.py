#!/usr/bin/env python3
"""Input offset of the StrongARM latch by a bisection inside one ngspice session."""

import os
import subprocess
import sys
from pathlib import Path

from latchsearch import SearchError, divider_share, flip_point, parse_decisions

# The latch sits at the stage's vocm. Both divider units are the same width, so the lengths set it.
BIAS_NETLIST = Path(__file__).resolve().parents[1] / "spice" / "bias.spice"
SOURCE_RESISTANCE = "60k"
SOURCE_CAPACITANCE = "10p"
SEARCH_RANGE = 32e-3
STEPS = 12
RESOLUTION = 0.1e-3
FAILURES = ("error", "timestep too small", "aborted")

# The bisection runs in the control loop of one ngspice session, so that every
# decision sees the same mismatch draw. Each tran starts from the operating
# point with the latch in precharge, and cmp is read late in evaluation and
# again late in the following precharge.
DECK = """\
Latch offset search
.include "{header}"
.include "{netlist}"

.param vcm={common_mode}

vdd vdd 0 {{vdd}}

* preamplifier outputs
vsrcp srcp 0 {{vcm}}
vsrcn srcn 0 {{vcm}}
rsrcp srcp outp {resistance}
rsrcn srcn outn {resistance}
csrcp outp 0 {capacitance}
csrcn outn 0 {capacitance}

* clock and load
vclk clk_src 0 pulse(0 {{vdd}} 100n 5n 5n 400n 10u)
rclk clk_src latch_clk 100
xlatch vdd 0 outp outn latch_clk cmp latch
cload cmp 0 5f

.control
set num_threads=1

* bisection, after both ends of the range
let common = {common_mode}
let lower = -{search_range}
let upper = {search_range}
let step = 0
let total = {steps} + 2
while step < total
  if step = 0
    let differential = lower
  else
    if step = 1
      let differential = upper
    else
      let differential = (lower + upper) / 2
    end
  end
  let positive = common + differential / 2
  let negative = common - differential / 2
  alter vsrcp dc = $&positive
  alter vsrcn dc = $&negative

  tran 1n 800n
  meas tran cmp_evaluate find v(cmp) at=480n
  meas tran cmp_hold find v(cmp) at=780n
  meas tran vdd_now find v(vdd) at=0
  if step = 0
    echo supply $&vdd_now
  end
  echo decision $&differential $&cmp_evaluate $&cmp_hold

  if step > 1
    if cmp_hold > vdd_now / 2
      let upper = differential
    else
      let lower = differential
    end
  end
  destroy all
  let step = step + 1
end
echo search_done $&total
.endc

.end
"""


def main():
    try:
        run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        common_mode = divider_share(BIAS_NETLIST.read_text()) * float(os.environ["SIGNOFF_VDD"])
    except SearchError as error:
        sys.exit(f"latch bench: vocm divider in {BIAS_NETLIST.name}: {error}")
    except KeyError as missing:
        sys.exit(f"latch bench: {missing} is not set")
    except ValueError:
        sys.exit(f"latch bench: SIGNOFF_VDD is not a number: {os.environ['SIGNOFF_VDD']!r}")

    deck = run_dir / "latch_offset.spice"
    deck.write_text(DECK.format(
        header=header, netlist=netlist, common_mode=f"{common_mode:.4f}",
        resistance=SOURCE_RESISTANCE, capacitance=SOURCE_CAPACITANCE,
        search_range=SEARCH_RANGE, steps=STEPS))

    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run_dir / "latch_offset.log").write_text(log)
    if result.returncode != 0:
        sys.exit(f"latch bench: ngspice exited with {result.returncode}")
    errors = [line.strip() for line in log.splitlines()
              if any(word in line.lower() for word in FAILURES)]
    if errors:
        sys.exit(f"latch bench: ngspice reported {errors[0]}")

    try:
        flip = flip_point(parse_decisions(result.stdout), RESOLUTION)
    except SearchError as error:
        sys.exit(f"latch bench: {error}")

    print(f"flip point {flip * 1e3:+.4f} mV", file=sys.stderr)
    print(f"offset_mv = {abs(flip) * 1e3:.4f}")


if __name__ == "__main__":
    main()
