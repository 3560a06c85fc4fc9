#!/usr/bin/env python3
"""DAC transfer and input noise spectrum of the model, with its parameters from the block decks."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model import (LOAD_CAPACITANCE, MODEL_STAGE, OSDI, SENSOR_CAPACITANCE, SENSOR_LOSS, STAGE, BenchError,  # noqa: E402
                   SearchError, block_parameters, check_model, model_card, ngspice, parent_cell, signoff_run)

from measure import (MeasureError, density_at, dnl_inl, emit, read_table, white_flicker,  # noqa: E402
                     zero_crossing)

CODES = 64
NULL_SWEEP = (-15e-3, 15e-3, 0.05e-3)

# Input noise of the stage: output noise over the gain from the input source, in one deck shape
NOISE = """\
Baysonde input noise: {title}
{stage}
{inputs}

.control
{load}
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) {source} dec {points} 10 100k
setplot previous
wrdata {name}.dat inoise_spectrum
.endc
.end
"""

# the transistors referred to the gates, which are driven by noiseless sources
TRANSISTOR_INPUTS = """\
vid id 0 dc 0 ac 1
bgatep inp 0 v=v(xdut.vicm)+v(id)/2
bgaten inn 0 v=v(xdut.vicm)-v(id)/2
* KLU gives wrong noise, so the sparse solver is used here.
.options sparse
.options itl1=400 itl2=400"""

# the model referred to the sensor, as benches/noise.sp: the loss resistor is noiseless, and
# 1 GOhm sets the gates' DC level
MODEL_INPUTS = """\
vcm cm 0 {vicm}
rgatep cm inp 1e9 noisy=0
rgaten cm inn 1e9 noisy=0
vsig sense inn dc 0 ac 1
rloss sense sloss {loss} noisy=0
csensor sloss inp {sensor}"""

MODEL_CODES = """\
Baysonde model: input that each code cancels, hold low
{stage}
vid id 0 0
bgatep inp 0 v={vicm}+v(id)/2
bgaten inn 0 v={vicm}-v(id)/2

.control
pre_osdi {osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
{sweeps}
.endc
.end
"""

SWEEP = """\
alter vcode0 dc={bit0}
alter vcode1 dc={bit1}
alter vcode2 dc={bit2}
alter vcode3 dc={bit3}
alter vcode4 dc={bit4}
alter vcode5 dc={bit5}
dc vid {sweep}
let vod = v(outp)-v(outn)
wrdata code{code}.dat vod
"""


def stage(parameters, supply, temperature):
    return MODEL_STAGE.format(parameters=model_card(parameters), vdd=supply, load=LOAD_CAPACITANCE,
                              temperature=temperature)


def noise_parameters(folder, header, netlist):
    deck = STAGE.format(header=header, netlist=netlist, parent=parent_cell(), root=ROOT)
    ngspice(folder, "gate_noise", NOISE.format(title="transistors, referred to the gates", stage=deck,
                                               inputs=TRANSISTOR_INPUTS, load="", source="vid", points=10,
                                               name="gate_noise"))
    table = read_table(folder / "gate_noise.dat")
    white, corner = white_flicker(table["frequency"], table["inoise_spectrum"])
    return {"noise_white": white, "noise_corner": corner}


def dac_transfer(folder, parameters, supply, temperature, vicm):
    sweeps = "\n".join(SWEEP.format(code=code, sweep=" ".join(f"{value:g}" for value in NULL_SWEEP),
                                    **{f"bit{bit}": supply * (code >> bit & 1) for bit in range(6)})
                       for code in range(CODES))
    ngspice(folder, "model_codes", MODEL_CODES.format(stage=stage(parameters, supply, temperature), vicm=vicm,
                                                      osdi=OSDI, sweeps=sweeps))
    offsets = []
    for code in range(CODES):
        table = read_table(folder / f"code{code}.dat")
        offsets.append(zero_crossing(table["v-sweep"], table["vod"], rising=True))
    return np.array(offsets)


def model_noise(folder, parameters, supply, temperature, vicm):
    inputs = MODEL_INPUTS.format(vicm=vicm, loss=SENSOR_LOSS, sensor=SENSOR_CAPACITANCE)
    ngspice(folder, "model_noise", NOISE.format(title="model, referred to the sensor",
                                                stage=stage(parameters, supply, temperature), inputs=inputs,
                                                load=f"pre_osdi {OSDI}", source="vsig", points=20,
                                                name="model_noise"))
    table = read_table(folder / "model_noise.dat")
    return table["frequency"], table["inoise_spectrum"]


def write_csv(path, title, names, rows):
    lines = [f"# {title}", ",".join(names)]
    lines += [",".join(f"{value:.6g}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    run = signoff_run("records")
    folder, header, netlist, corner = run.folder, run.header, run.netlist, run.corner
    supply, temperature = run.supply, run.temperature

    try:
        check_model()
        parameters, _, vicm, _ = block_parameters(folder, header, netlist, supply, temperature)
        parameters.update(noise_parameters(folder, header, netlist))
        offsets = dac_transfer(folder, parameters, supply, temperature, vicm)
        step, dnl, inl = dnl_inl(offsets)
        frequency, density = model_noise(folder, parameters, supply, temperature, vicm)
        noise_1k = density_at(frequency, density, 1e3)
    except (BenchError, MeasureError, SearchError) as error:
        sys.exit(f"records bench: {error}")

    source = (f"From the Verilog-A model (model/baysonde_stage.va) at {corner}, {supply:g} V, {temperature:g} C, "
              "with its parameters from the block decks on the transistors")
    write_csv(folder / "dac_transfer.csv", f"{source}. Hold low, input-referred offset that each code cancels.",
              ["code", "offset_mv", "dnl_steps", "inl_steps"],
              [(code, offsets[code] * 1e3, float(dnl[code]) + 0.0, float(inl[code]) + 0.0) for code in range(CODES)])
    write_csv(folder / "noise_spectrum.csv", f"{source}. Input noise referred to the sensor, loss noise excluded.",
              ["frequency_hz", "density_nv_rthz"],
              [(float(f), float(d) * 1e9) for f, d in zip(frequency, density)])

    emit("noise_white_nv", parameters["noise_white"] * 1e9)
    emit("noise_corner_hz", parameters["noise_corner"])
    emit("en_1k_nv", noise_1k * 1e9)
    emit("dac_step_uv", abs(step) * 1e6)
    emit("dnl_worst_steps", float(np.max(np.abs(dnl))))
    emit("inl_worst_steps", float(np.max(np.abs(inl))))


if __name__ == "__main__":
    main()
