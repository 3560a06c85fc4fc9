#!/usr/bin/env python3
"""THD at 1 kHz and 0.5 Vpp differential output, on the transistors and on the model at the same corner."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from model import (OUTPUT_PEAK, SETTLE, STAGE, THD_HARMONICS, THD_PERIODS, TONE_HZ, BenchError, SearchError,  # noqa: E402
                   block_parameters, check_model, harmonic_db, model_gain, model_thd, ngspice, parent_cell,
                   signoff_run)

from measure import MeasureError, emit, harmonics, read_table, thd_db  # noqa: E402

# the tone at the output against 0.5 Vpp, so that a run off its operating point fails
TONE_TOLERANCE = 0.02

# The ac bench's set-up: the tone's amplitude at the sensor comes from an ac point at 1 kHz in the
# same session, then one period settles before the periods that are analysed. The gates hang on
# the pseudo-resistors alone, and they get their nodesets at vicm from the first operating point
# with hold high, as every deck of the model bench does.
DECK = """\
Baysonde THD on the transistors
{stage}
vsig sense inn dc 0 ac 1 sin(0 1m {frequency})
rloss sense sloss 3k
csensor sloss inp 1n
.options reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
""" + SETTLE + """ac lin 1 {frequency} {frequency}
let ratio = mag((v(outp)-v(outn))/(v(sense)-v(inn)))
let amplitude = {peak}/ratio
echo tone_amplitude $&amplitude
alter @vsig[sin] = [ 0 $&amplitude {frequency} ]
save outp outn
tran {step} {stop} 0 {step}
let vod = v(outp)-v(outn)
wrdata thd.dat vod
.endc
.end
"""


def transistor_thd(folder, header, netlist):
    period = 1 / TONE_HZ
    stage = STAGE.format(header=header, netlist=netlist, parent=parent_cell(), root=ROOT)
    ngspice(folder, "thd", DECK.format(stage=stage, frequency=TONE_HZ, peak=OUTPUT_PEAK,
                                       step=f"{period / 500:g}", stop=f"{(THD_PERIODS + 1) * period:g}"))
    table = read_table(folder / "thd.dat")
    amplitudes = harmonics(table["time"], table["vod"], TONE_HZ, period, THD_PERIODS, THD_HARMONICS)
    check_tone(amplitudes[0], "the transistors'")
    return thd_db(amplitudes), amplitudes


def check_tone(fundamental, source):
    if abs(fundamental / OUTPUT_PEAK - 1) > TONE_TOLERANCE:
        raise BenchError(f"{source} tone is {2 * fundamental * 1e3:.4g} mVpp at the output, "
                         f"not {2 * OUTPUT_PEAK * 1e3:g}")


def main():
    run = signoff_run("thd")
    folder, header, netlist, supply, temperature = run.folder, run.header, run.netlist, run.supply, run.temperature

    try:
        check_model()
        parameters, _, vicm, _ = block_parameters(folder, header, netlist, supply, temperature)
        thd, amplitudes = transistor_thd(folder, header, netlist)
        gain = model_gain(folder, parameters, supply, temperature, vicm)
        model_amplitudes = model_thd(folder, parameters, supply, temperature, vicm, gain)
        check_tone(model_amplitudes[0], "the model's")
        model = thd_db(model_amplitudes)
    except (BenchError, MeasureError, SearchError) as error:
        sys.exit(f"thd bench: {error}")

    emit("transistor_tone_out_mv", 2 * amplitudes[0] * 1e3)
    for order in range(2, len(amplitudes) + 1):
        emit(f"transistor_hd{order}_db", harmonic_db(amplitudes, order))
    emit("transistor_thd_db", thd)
    emit("model_tone_out_mv", 2 * model_amplitudes[0] * 1e3)
    emit("model_hd2_db", harmonic_db(model_amplitudes, 2))
    emit("model_hd3_db", harmonic_db(model_amplitudes, 3))
    emit("model_thd_db", model)
    emit("thd_agreement_db", abs(model - thd))


if __name__ == "__main__":
    main()
