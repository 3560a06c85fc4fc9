#!/usr/bin/env python3
"""Logic bench: trim searches of trim_fsm in Icarus around the stage model, and the reset test."""

import os
import subprocess
import sys
from pathlib import Path

from latchsearch import divider_share
from logiccheck import LAST_CODE, MIDDLE, Search, beyond_span, check_search, ideal_code, read_record, read_testbench_summary
from measure import MeasureError, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "baysonde_stage.va"
MODEL_NAME = "baysonde_stage"
FSM_SOURCES = [ROOT / "rtl" / "trim_fsm.sv", ROOT / "rtl" / "trim_fsm_cosim.sv"]
TESTBENCH = ROOT / "tests" / "logic" / "trim_fsm_tb.sv"

SUPPLY = 1.8
TEMPERATURE = 27
GATE_BIAS = 0.44
PERIOD = 20e-6
CLOCK_LIMIT = 10

# The model's parameters at tt as the model bench printed them from the block decks, core and fold
# extracted (signoff sim signoff/baysonde.toml model --corner tt, commit fd02648). Its offset is left
# out: each deck sets its own. vocm's share comes from the divider in spice/bias.spice, as there.
PARAMETERS = {
    "tail_current": 198.59e-6, "slope_factor": 2.2503, "alpha": 0.69918, "load_unit": 47.813e3,
    "output_resistance": 0.79194e6, "node_capacitance": 1.8847e-12, "gate_capacitance": 242.28e-12,
    "vocm_share": divider_share((ROOT / "spice" / "bias.spice").read_text()), "dac_unit": 160.68e-9,
}

def input_step(parameters, temperature=TEMPERATURE):
    """DAC step at the input (V per code): one step of current over the pair's gm into the fold."""
    slope = 2 * parameters["slope_factor"] * thermal_voltage(temperature)
    gm = parameters["alpha"] * parameters["tail_current"] / slope
    return 2 * parameters["dac_unit"] / gm


def search_step(parameters):
    """vod per code while hold is high: one step of current into the load bridge, the search load
    of four units across the outputs and the output resistance."""
    load = parameters["load_unit"]
    return 2 * parameters["dac_unit"] / (1 / load + 1 / parameters["output_resistance"])


STEP = input_step(PARAMETERS)

# Worst latch offset of the latch bench (ss_cold, 20 samples, sample 8) in DAC steps, through the
# search's least vod per code (whole bench, ss_cold), so that it is the same share of a step here.
LATCH_OFFSET_MV = 3.15
SEARCH_STEP_MV = 12.78
LATCH_SHARE = LATCH_OFFSET_MV / SEARCH_STEP_MV

# One search per slot: rst_n low from the slot's start, released part way into the third clock.
SLOT_CLOCKS = 14
RESET_CLOCKS = 2
FAILURES = ("error", "timestep too small", "aborted", "fatal")

# Inputs beyond the span, either side, in mV
BEYOND_MV = [9.0, 9.5, 12.0, 20.0]

# One deck puts the offset at the middle of every code and the other on every threshold between
# codes, each with its own sign of latch offset and its own stage offset.
DECKS = [
    {"name": "latch_high", "latch_sign": 1, "stage_offset": 0.0, "shift": 0.0},
    {"name": "latch_low", "latch_sign": -1, "stage_offset": 1.3e-3, "shift": 0.5},
]


def inputs_for(setting):
    """Input voltages of one deck: each code, then beyond the span, then just past each end."""
    inside = [(MIDDLE - code - setting["shift"]) * STEP - setting["stage_offset"] for code in range(LAST_CODE + 1)]
    edge = MIDDLE * STEP + 0.05e-3
    outside = [sign * value * 1e-3 for value in BEYOND_MV for sign in (1, -1)] + [edge, -edge]
    return inside + [value - setting["stage_offset"] for value in outside]


DECK = """\
Logic bench {name}: trim_fsm in Icarus, stage model, behavioural latch
.control
pre_osdi {osdi}
.endc

vdd vdd 0 {supply}
vclk clk 0 pulse(0 {supply} 0 5n 5n {half_period} {period})
vrst rst_n 0 pwl({reset})
vin diff 0 pwl({inputs})
binp inp 0 v={gate_bias}+v(diff)/2
binn inn 0 v={gate_bias}-v(diff)/2

* FSM, as in fsm.inc
ain [clk rst_n] [clk_d rst_n_d] to_digital
.model to_digital adc_bridge(in_low={threshold} in_high={threshold} rise_delay=1n fall_delay=1n)
afsm [clk_d rst_n_d cmp_d] [c5_d c4_d c3_d c2_d c1_d c0_d latch_clk_d hold_d done_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=2n
aout [c5_d c4_d c3_d c2_d c1_d c0_d hold_d done_d] [c5 c4 c3 c2 c1 c0 h dn] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=5n t_fall=5n)
bcode5 code5 0 v={supply}*v(c5)
bcode4 code4 0 v={supply}*v(c4)
bcode3 code3 0 v={supply}*v(c3)
bcode2 code2 0 v={supply}*v(c2)
bcode1 code1 0 v={supply}*v(c1)
bcode0 code0 0 v={supply}*v(c0)
bhold hold 0 v={supply}*v(h)

* stage and DAC
nstage vdd 0 inp inn outp outn hold code0 code1 code2 code3 code4 code5 stage
.model stage {model} {parameters} offset={model_offset}
cloadp outp 0 10p
cloadn outn 0 10p

* latch: decides vod against its offset on the rising edge of latch_clk, then holds
bexcess excess 0 v=v(outp)-v(outn)-({latch_offset})
adecide [excess] [decide_d] to_zero
.model to_zero adc_bridge(in_low=0 in_high=0 rise_delay=1n fall_delay=1n)
alatch decide_d latch_clk_d null null cmp_d cmpb_d latch
.model latch d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)

.tran 0.5u {stop} 0 1u
.save v(diff) v(outp) v(outn) v(clk) v(rst_n) v(dn) v(h) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let vin = v(diff)
let vod = v(outp)-v(outn)
let clock = v(clk)/{supply}
let release = v(rst_n)/{supply}
let finished = v(dn)
let holding = v(h)
let code = 32*v(c5)+16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0)
wrdata {name}.dat vin vod clock release finished holding code
echo run_done
.endc
.end
"""


def plan(inputs, stage_offset):
    """Searches and the PWL points of rst_n and the input for a list of input voltages."""
    searches, reset, drive = [], ["0 0"], ["0 0"]
    slot = SLOT_CLOCKS * PERIOD
    for index, value in enumerate(inputs):
        start = index * slot
        # release 1 to 17 us after a rising edge of clk, a different phase each search
        release = start + RESET_CLOCKS * PERIOD + (1 + 2 * (index % 9)) * 1e-6
        stop = start + slot - 0.5e-6
        if index > 0:
            reset += [f"{start + 1e-6:.9g} {SUPPLY}", f"{start + 1.005e-6:.9g} 0"]
        reset += [f"{release:.9g} 0", f"{release + 5e-9:.9g} {SUPPLY}"]
        drive += [f"{start + 2e-6:.9g} {drive[-1].split()[1]}", f"{start + 3e-6:.9g} {value:.9g}"]
        searches.append(Search(offset=value + stage_offset, release=release, stop=stop))
    return searches, " ".join(reset), " ".join(drive), len(inputs) * slot


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    return result.returncode, log


def fail(message):
    sys.exit(f"logic bench: {message}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        fail("SIGNOFF_DIR is not set")

    # builds from the sources, so that a patched RTL is what runs
    vvp = folder / "trim_fsm.vvp"
    sources = [str(source) for source in FSM_SOURCES]
    code, log = run(["iverilog", "-g2012", "-Wall", "-s", "trim_fsm_cosim", "-o", str(vvp)] + sources, folder)
    if code != 0:
        fail(f"iverilog failed on the FSM:\n{log}")
    osdi = folder / f"{MODEL_NAME}.osdi"
    code, log = run(["openvaf", str(MODEL), "-o", str(osdi)], folder)
    if code != 0 or not osdi.is_file():
        fail(f"openvaf failed on {MODEL.name}:\n{log}")

    # reset test in Icarus
    testbench = folder / "trim_fsm_tb.vvp"
    code, log = run(["iverilog", "-g2012", "-Wall", "-o", str(testbench), str(FSM_SOURCES[0]), str(TESTBENCH)], folder)
    if code != 0:
        fail(f"iverilog failed on the testbench:\n{log}")
    code, log = run(["vvp", "-n", str(testbench)], folder)
    (folder / "trim_fsm_tb.log").write_text(log)
    try:
        summary = read_testbench_summary(log)
    except MeasureError as error:
        fail(f"FSM testbench: {error}")
    if (code != 0) != (summary["failures"] != 0):
        fail(f"FSM testbench exited with {code} and reported {summary['failures']} failures")

    # searches around the model
    failures = 0
    searches_run = 0
    latch_volts = LATCH_SHARE * search_step(PARAMETERS)
    card = " ".join(f"{name}={value:.6g}" for name, value in PARAMETERS.items())
    for setting in DECKS:
        name = setting["name"]
        inputs = inputs_for(setting)
        searches, reset, drive, stop = plan(inputs, setting["stage_offset"])
        deck = folder / f"{name}.spice"
        deck.write_text(DECK.format(
            name=name, osdi=osdi, supply=SUPPLY, half_period=f"{PERIOD / 2 - 5e-9:.9g}", period=PERIOD,
            reset=reset, inputs=drive, gate_bias=GATE_BIAS, threshold=SUPPLY / 2, vvp=vvp, model=MODEL_NAME,
            parameters=card, model_offset=f"{-setting['stage_offset']:.6g}",
            latch_offset=f"{setting['latch_sign'] * latch_volts:.6g}", stop=f"{stop:.9g}"))

        code, log = run(["ngspice", "-b", deck.name], folder)
        (folder / f"{name}.log").write_text(log)
        if code != 0:
            fail(f"ngspice exited with {code} on {deck.name}")
        errors = [line.strip() for line in log.splitlines() if any(word in line.lower() for word in FAILURES)]
        if errors:
            fail(f"ngspice reported '{errors[0]}' on {deck.name}")
        if "run_done" not in log.split():
            fail(f"{deck.name} did not finish")

        try:
            record = read_record(folder / f"{name}.dat", searches)
            for search in searches:
                found, reached, checks = check_search(record, search, STEP, CLOCK_LIMIT)
                place = "beyond the span" if beyond_span(search.offset, STEP) else "in the span"
                print(f"{name}: offset {search.offset * 1e3:+8.3f} mV ({place}), code {reached:2d}, "
                      f"ideal {ideal_code(search.offset, STEP):2d}, {checks} checks"
                      + "".join(f"; FAIL {message}" for message in found), file=sys.stderr)
                failures += len(found)
                searches_run += 1
        except MeasureError as error:
            fail(f"{name}: {error}")

    # The FSM testbench's own checks count as the bench's too.
    print(f"searches = {searches_run}")
    print(f"search_failures = {failures}")
    print(f"testbench_failures = {summary['failures']}")
    print(f"failures = {failures + summary['failures']}")
    print(f"unknown_outputs = {summary['unknown_outputs']}")


if __name__ == "__main__":
    main()
