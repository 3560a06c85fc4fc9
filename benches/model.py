#!/usr/bin/env python3
"""Verilog-A model of the stage and DAC against the transistors, with its parameters from block decks."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from latchsearch import SearchError, divider_share  # noqa: E402
from measure import (MeasureError, corner_frequency, emit, gain_db, harmonics, line_slope,  # noqa: E402
                     output_conductance, read_table, slope_factor, tanh_law, thd_db)

PARENT = ROOT / "spice" / "baysonde.spice"
SOURCE = ROOT / "model" / "baysonde_stage.va"
OSDI = ROOT / "build" / "model" / "baysonde_stage.osdi"
FAILURES = ("error", "timestep too small", "aborted", "singular matrix", "failed")

# unit lengths in spice/core.spice and spice/fold.spice
LOAD_UNIT = re.compile(r"^xrlp1 .*res_high_po_1p41 l=(\S+)", re.M)
FOLD_UNIT = re.compile(r"^xrfp0 .*res_high_po_1p41 l=(\S+)", re.M)
FOLD_UNITS = re.compile(r"^xrfp\d+ ", re.M)

LOAD_CAPACITANCE = 10e-12
SENSOR_CAPACITANCE = 1e-9
SENSOR_LOSS = 3e3
TONE_HZ = 1e3
OUTPUT_PEAK = 0.25
THD_PERIODS = 5
THD_HARMONICS = 5
GATE_SWEEP = (-24e-3, 24e-3, 8e-3)
# the folding unit's small-signal conductance is fitted this close to the fold nodes
FOLD_WINDOW = 0.05
# The outputs are driven about 0.23 V either way and each conductance is fitted over the THD tone's
# own swing, because a quadratic conductance fitted out to 0.2 V follows the steep ends and
# overstates the harmonics at 0.125 V by about 3 dB.
OUTPUT_SWEEP = (-0.3, 0.3, 5e-3)
COMMON_SWEEP = (-5e-3, 5e-3, 1e-3)
FORCE_RESISTANCE = 30e3
OUTPUT_WINDOW = OUTPUT_PEAK / 2
# the fitted conductances at vocm against the output resistance from the ac run
OUTPUT_AGREEMENT = 0.1

STAGE = """\
.include "{header}"
.include "{netlist}"
{parent}
vdd vdd 0 {{vdd}}
xdut vdd 0 inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5 baysonde
cloadp outp 0 10p
cloadn outn 0 10p
.include "{root}/benches/code.inc"
.include "{root}/benches/hold.inc"
"""

# The first operating point is taken with hold high, and hold.inc's nodesets then get its values,
# so that no later point can settle on a floating bias line (design notes, "False operating point
# with hold low").
SETTLE = """\
op
let settle_tail = v(xdut.xbias.tail_raw)
let settle_dac_bias = v(xdut.dac_bias)
let settle_dac_cas = v(xdut.dac_cas)
let settle_vicm = v(xdut.vicm)
alterparam settle_tail = $&settle_tail
alterparam settle_dac_bias = $&settle_dac_bias
alterparam settle_dac_cas = $&settle_dac_cas
alterparam settle_vicm = $&settle_vicm
alterparam hold_level = 0
reset
"""

# One operating point serves every small-signal run. A 1 F capacitor shorts the outputs for the
# first ac run only, so its current is the stage's differential output current at 1 kHz.
BLOCKS = """\
Baysonde model parameters: pair, fold, outputs and DAC
{stage}
vid id 0 dc 0 ac 1
bgatep gp 0 v=v(xdut.vicm)+v(id)/2
vgatep gp inp 0
bgaten inn 0 v=v(xdut.vicm)-v(id)/2
cshort outp shorted 1
vshort shorted outn 0
iinject outp outn dc 0 ac 0
.options itl1=400 itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + SETTLE + """
* gate sweep at code 32, outputs free, the pair's currents from the sources in the fold nodes
save xdut.foldp xdut.foldn v.xdut.vpairp#branch v.xdut.vpairn#branch
dc vid {gate_sweep}
let foldp = v(xdut.foldp)
let foldn = v(xdut.foldn)
let pairp = i(v.xdut.vpairp)
let pairn = i(v.xdut.vpairn)
wrdata gates.dat foldp foldn pairp pairn

* codes 32 and 36
save outp outn xdut.vicm
dc vsel2 0 1 1
let vod = v(outp)-v(outn)
let vicm = v(xdut.vicm)
wrdata codes.dat vod vicm
alter vsel2 dc=0
save all

ac lin 1 1k 1k
let foldp = v(xdut.foldp)
let foldn = v(xdut.foldn)
let shorted = i(vshort)
let gate = i(vgatep)
wrdata shorted.dat foldp foldn shorted gate

alter cshort c=1e-21
ac dec 40 10 10meg
let vod = v(outp)-v(outn)
let gates = v(inp)-v(inn)
wrdata ac.dat gates vod

alter @vid[acmag]=0
alter @iinject[acmag]=1
ac dec 10 10 10k
let vod = v(outp)-v(outn)
wrdata outputs.dat vod
.endc
.end
"""

# one folding unit across the fold nodes' range, one load unit across 10 mV at vocm
RESISTORS = """\
Baysonde model parameters: resistor units
.include "{header}"
vfold fold 0 0.5
xfold fold 0 0 sky130_fd_pr__res_high_po_1p41 l={fold_unit}
vloada la 0 {high}
xload la lb 0 sky130_fd_pr__res_high_po_1p41 l={load_unit}
vloadb lb 0 {low}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vfold 0.2 0.9 0.01
let fold = -i(vfold)
let load = -i(vloada)
wrdata resistors.dat fold load
.endc
.end
"""

# Outputs driven in antiphase about their operating point at code 32 with the gates at vicm, so the
# pair's current stays put. The drive goes through 30 kOhm, because at tt every DC sweep with the
# outputs held hard started in a false operating point (cas_bias at vdd). The CMFB keeps working,
# and a common step of the drive gives the CMFB parts' current per volt of cmfb_ctrl, so that
# their share can be taken out of each output's current.
OUTPUTS = """\
Baysonde model parameters: each output's conductance
{stage}
bgatep inp 0 v=v(xdut.vicm)
bgaten inn 0 v=v(xdut.vicm)
vcenterp centerp 0 0
vcentern centern 0 0
vswing swing 0 0
vcommon common 0 0
bdrivep drivep 0 v=v(centerp)+v(common)+v(swing)
bdriven driven 0 v=v(centern)+v(common)-v(swing)
rdrivep drivep sensep 1e12
rdriven driven sensen 1e12
vsensep sensep outp 0
vsensen sensen outn 0
.options itl1=400 itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + SETTLE + """op
let centerp = v(outp)
let centern = v(outn)
alter vcenterp dc = centerp
alter vcentern dc = centern
alter rdrivep = {resistance}
alter rdriven = {resistance}
save outp outn xdut.cm_sense xdut.cmfb_ctrl vsensep#branch vsensen#branch

dc vswing {sweep}
let sense = v(xdut.cm_sense)
let control = v(xdut.cmfb_ctrl)
let currentp = i(vsensep)
let currentn = i(vsensen)
wrdata swing.dat outp outn sense control currentp currentn

dc vcommon {common}
let sense = v(xdut.cm_sense)
let control = v(xdut.cmfb_ctrl)
let currentp = i(vsensep)
let currentn = i(vsensen)
wrdata common.dat outp outn sense control currentp currentn
.endc
.end
"""

MODEL_STAGE = """\
.temp {temperature}
.model stage baysonde_stage {parameters}
vdd vdd 0 {vdd}
vhold hold 0 0
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 {vdd}
nstage vdd 0 inp inn outp outn hold code0 code1 code2 code3 code4 code5 stage
cloadp outp 0 {load}
cloadn outn 0 {load}
"""

MODEL_AC = """\
Baysonde model: gain at 1 kHz
{stage}
vid id 0 dc 0 ac 1
bgatep inp 0 v={vicm}+v(id)/2
bgaten inn 0 v={vicm}-v(id)/2

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10 10meg
let gates = v(inp)-v(inn)
let vod = v(outp)-v(outn)
wrdata model_ac.dat gates vod
.endc
.end
"""

MODEL_TRAN = """\
Baysonde model: 1 kHz tone at 0.5 Vpp differential output
{stage}
vsig sig 0 dc 0 sin(0 {amplitude} {frequency})
bgatep inp 0 v={vicm}+v(sig)/2
bgaten inn 0 v={vicm}-v(sig)/2
.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
let vod = v(outp)-v(outn)
wrdata model_tran.dat vod
.endc
.end
"""


class BenchError(RuntimeError):
    pass


def unit_length(pattern, text, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError(f"{len(found)} {name} units found, not one")
    return found[0]


def parent_cell():
    """The parent subcircuit alone, its blocks from $SIGNOFF_NETLIST, with a 0 V source in each fold
    node between the core and the fold, which carries the pair's current."""
    lines, found = [], 0
    for line in PARENT.read_text().splitlines():
        if line.lower().startswith(".include"):
            continue
        if line.startswith("xfold "):
            line = " ".join(f"{field}_fold" if field in ("foldp", "foldn") else field for field in line.split())
            lines += [line, "vpairp foldp foldp_fold 0", "vpairn foldn foldn_fold 0"]
            found += 1
            continue
        lines.append(line)
    if found != 1:
        raise BenchError(f"{found} fold instances in {PARENT.name}, not one")
    return "\n".join(lines)


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {name}.sp")
    for line in log.splitlines():
        lowered = line.lower()
        # gmin stepping reports its own failure before the fallback that succeeds, and source
        # stepping is the last fallback, so only its failure counts
        if "gmin stepping" in lowered or ("source stepping" in lowered and "failed" not in lowered):
            continue
        if any(word in lowered for word in FAILURES):
            raise BenchError(f"ngspice on {name}.sp: {line.strip()}")


def at(table, name, frequency):
    """A complex vector of an ac table at one of its frequencies."""
    frequencies = table["frequency"].real
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if not math.isclose(frequencies[index], frequency, rel_tol=1e-6):
        raise BenchError(f"{table.path.name} has no point at {frequency:g} Hz")
    return complex(table[name][index])


def output_shapes(folder, header, netlist, vocm, unit):
    """Each output's conductance, cascode, top sources and DAC stack without the bridge, as
    (g0, g1, g2) in g0 + g1 u + g2 u^2 at u from vocm."""
    stage = STAGE.format(header=header, netlist=netlist, parent=parent_cell(), root=ROOT)
    ngspice(folder, "swing", OUTPUTS.format(stage=stage, resistance=f"{FORCE_RESISTANCE:g}",
                                            sweep=" ".join(f"{value:g}" for value in OUTPUT_SWEEP),
                                            common=" ".join(f"{value:g}" for value in COMMON_SWEEP)))
    swing = read_table(folder / "swing.dat")
    common = read_table(folder / "common.dat")

    def stage_current(table, side):
        return table[f"current{side}"] - (table[f"out{side}"] - table["sense"]) / (2 * unit)

    shapes = {}
    for side in ("p", "n"):
        cmfb = line_slope(common["control"], stage_current(common, side))
        current = stage_current(swing, side) - cmfb * swing["control"]
        shapes[side] = output_conductance(swing[f"out{side}"], current, vocm, OUTPUT_WINDOW)
    return shapes


def block_parameters(folder, header, netlist, supply, temperature):
    """Parameters of the model from the transistors at this corner, the transistors' ac table, vicm
    and each output's fitted conductance."""
    core = (ROOT / "spice" / "core.spice").read_text()
    fold = (ROOT / "spice" / "fold.spice").read_text()
    bias = (ROOT / "spice" / "bias.spice").read_text()
    fold_units = len(FOLD_UNITS.findall(fold))
    fold_unit = unit_length(FOLD_UNIT, fold, "folding")
    load_unit = unit_length(LOAD_UNIT, core, "load")
    vocm_share = divider_share(bias)
    vocm = vocm_share * supply

    ngspice(folder, "resistors", RESISTORS.format(
        header=header, fold_unit=fold_unit, load_unit=load_unit, high=f"{vocm + 5e-3:.6f}", low=f"{vocm - 5e-3:.6f}"))
    stage = STAGE.format(header=header, netlist=netlist, parent=parent_cell(), root=ROOT)
    ngspice(folder, "blocks", BLOCKS.format(stage=stage, gate_sweep=" ".join(f"{value:g}" for value in GATE_SWEEP)))

    resistors = read_table(folder / "resistors.dat")
    gates = read_table(folder / "gates.dat")
    codes = read_table(folder / "codes.dat")
    shorted = read_table(folder / "shorted.dat")
    outputs = read_table(folder / "outputs.dat")
    transistors = read_table(folder / "ac.dat")
    fold_voltage, fold_current = resistors["v-sweep"], resistors["fold"]

    # fold nodes inside the folding unit's sweep, for the cascode share below
    for side in ("foldp", "foldn"):
        if not (fold_voltage[0] <= gates[side].min() and gates[side].max() <= fold_voltage[-1]):
            raise BenchError(f"{side} leaves the folding unit's sweep ({fold_voltage[0]:g} to {fold_voltage[-1]:g} V)")
    pair_p, pair_n = gates["pairp"], gates["pairn"]
    tail = float(np.mean(pair_p + pair_n))
    width, _ = tanh_law(gates["v-sweep"], (pair_p - pair_n) / (pair_p + pair_n))
    slope = slope_factor(width, temperature)
    gm = tail / width

    # cascode share at 1 kHz with the outputs shorted: the pair's current is the folding
    # resistors' less the cascodes', and the cascodes' is the short's
    middle = float(np.mean(gates["foldp"] + gates["foldn"])) / 2
    near = np.abs(fold_voltage - middle) <= FOLD_WINDOW
    conductance = fold_units * line_slope(fold_voltage[near], fold_current[near])
    output_current = 2 * at(shorted, "shorted", TONE_HZ)
    pair = conductance * (at(shorted, "foldp", TONE_HZ) - at(shorted, "foldn", TONE_HZ)) + output_current
    alpha = (output_current / pair).real

    # outputs: the load unit's copy, the whole output resistance at 10 Hz, and the -3 dB point
    unit = 10e-3 / float(resistors["load"][0])
    side = abs(at(outputs, "vod", 10.0)) / 2
    output_resistance = 1 / (1 / side - 1 / (2 * unit))
    response = transistors["vod"] / transistors["gates"]
    corner = corner_frequency(transistors["frequency"], response, TONE_HZ)
    node_capacitance = 1 / (2 * math.pi * corner * side) - LOAD_CAPACITANCE
    gate_capacitance = at(shorted, "gate", TONE_HZ).imag / (2 * math.pi * TONE_HZ * 0.5)

    # each output's conductance, its value at vocm checked against the ac run's
    shapes = output_shapes(folder, header, netlist, vocm, unit)
    for output, (conductance, _, _) in shapes.items():
        if abs(conductance * output_resistance - 1) > OUTPUT_AGREEMENT:
            raise BenchError(f"out{output}'s conductance at vocm, {conductance * 1e6:.4g} uS, is more than "
                             f"{OUTPUT_AGREEMENT:.0%} from the ac run's {1e6 / output_resistance:.4g} uS")

    # DAC from codes 32 and 36, and the offset left at code 32 once the half step is taken out
    vod = codes["vod"]
    step = float(vod[1] - vod[0]) / (4 * side)
    offset = (step / 2 - float(vod[0]) / side) / (alpha * gm)

    parameters = {
        "tail_current": tail, "slope_factor": slope, "alpha": alpha, "offset": offset,
        "load_unit": unit, "output_resistance": output_resistance, "node_capacitance": node_capacitance,
        "gate_capacitance": gate_capacitance, "vocm_share": vocm_share, "dac_unit": step / 2,
    }
    for output, (_, slope, curvature) in shapes.items():
        parameters[f"conductance_slope_{output}"] = slope
        parameters[f"conductance_curvature_{output}"] = curvature
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"model parameter {name} is {value}")
    return parameters, transistors, float(codes["vicm"][0]), shapes


def model_card(parameters):
    return " ".join(f"{name}={value:.9g}" for name, value in parameters.items())


def model_gain(folder, parameters, supply, temperature, vicm):
    stage = MODEL_STAGE.format(parameters=model_card(parameters), vdd=supply, load=LOAD_CAPACITANCE,
                               temperature=temperature)
    ngspice(folder, "model_ac", MODEL_AC.format(stage=stage, vicm=vicm, osdi=OSDI))
    table = read_table(folder / "model_ac.dat")
    return gain_db(table["frequency"], table["vod"] / table["gates"], TONE_HZ)


def model_thd(folder, parameters, supply, temperature, vicm, gain):
    """Amplitudes of the model's fundamental and harmonics at 1 kHz with 0.5 Vpp differential output,
    after one period of settling."""
    stage = MODEL_STAGE.format(parameters=model_card(parameters), vdd=supply, load=LOAD_CAPACITANCE,
                               temperature=temperature)
    amplitude = OUTPUT_PEAK / 10 ** (gain / 20)
    period = 1 / TONE_HZ
    ngspice(folder, "model_tran", MODEL_TRAN.format(
        stage=stage, vicm=vicm, osdi=OSDI, amplitude=f"{amplitude:.9g}", frequency=TONE_HZ,
        step=f"{period / 1000:g}", stop=f"{(THD_PERIODS + 1) * period:g}"))
    table = read_table(folder / "model_tran.dat")
    return harmonics(table["time"], table["vod"], TONE_HZ, period, THD_PERIODS, THD_HARMONICS)


def harmonic_db(amplitudes, order):
    return 20 * math.log10(amplitudes[order - 1] / amplitudes[0])


@dataclass(frozen=True)
class SignoffRun:
    """What signoff gives a command bench: its folder, the kit's header, the netlist and the corner."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    supply: float
    temperature: float


def signoff_run(bench):
    """The run's settings from signoff's environment; the bench stops if one is missing or garbled."""
    try:
        return SignoffRun(folder=Path(os.environ["SIGNOFF_DIR"]).resolve(),
                          header=Path(os.environ["SIGNOFF_HEADER"]).resolve(),
                          netlist=Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                          corner=os.environ["SIGNOFF_CORNER"],
                          supply=float(os.environ["SIGNOFF_VDD"]),
                          temperature=float(os.environ["SIGNOFF_TEMP"]))
    except KeyError as missing:
        sys.exit(f"{bench} bench: {missing} is not set")
    except ValueError as error:
        sys.exit(f"{bench} bench: {error}")


def check_model():
    if not OSDI.exists():
        raise BenchError(f"{OSDI.relative_to(ROOT)} is missing: run make build")
    if OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
        raise BenchError(f"{OSDI.relative_to(ROOT)} is older than {SOURCE.relative_to(ROOT)}: run make build")


def main():
    run = signoff_run("model")
    folder, header, netlist, supply, temperature = run.folder, run.header, run.netlist, run.supply, run.temperature
    try:
        check_model()
        parameters, transistors, vicm, shapes = block_parameters(folder, header, netlist, supply, temperature)
        transistor_gain = gain_db(transistors["frequency"], transistors["vod"] / transistors["gates"], TONE_HZ)
        gain = model_gain(folder, parameters, supply, temperature, vicm)
        amplitudes = model_thd(folder, parameters, supply, temperature, vicm, gain)
        thd = thd_db(amplitudes)
    except (BenchError, MeasureError, SearchError) as error:
        sys.exit(f"model bench: {error}")

    emit("tail_ua", parameters["tail_current"] * 1e6)
    emit("slope_factor", parameters["slope_factor"])
    emit("alpha", parameters["alpha"])
    emit("load_unit_kohm", parameters["load_unit"] / 1e3)
    emit("output_resistance_mohm", parameters["output_resistance"] / 1e6)
    for output, (conductance, slope, curvature) in shapes.items():
        emit(f"conductance_{output}_us", conductance * 1e6)
        emit(f"conductance_slope_{output}_us_per_v", slope * 1e6)
        emit(f"conductance_curvature_{output}_us_per_v2", curvature * 1e6)
    emit("node_capacitance_pf", parameters["node_capacitance"] * 1e12)
    emit("gate_capacitance_pf", parameters["gate_capacitance"] * 1e12)
    emit("dac_unit_na", parameters["dac_unit"] * 1e9)
    emit("offset_uv", parameters["offset"] * 1e6)
    emit("transistor_gain_db", transistor_gain)
    emit("gain_db", gain)
    emit("gain_error_db", abs(gain - transistor_gain))
    emit("tone_out_mv", 2 * amplitudes[0] * 1e3)
    emit("hd2_db", harmonic_db(amplitudes, 2))
    emit("hd3_db", harmonic_db(amplitudes, 3))
    emit("thd_db", thd)


if __name__ == "__main__":
    main()
