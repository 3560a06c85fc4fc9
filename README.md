# Baysonde

Baysonde is a fully differential low-noise preamplifier for a piezoelectric hydrophone on a
SKY130 sonar sensor chip. The sensor (1 nF with 3 kOhm of loss) sits across the two gates of a
large PMOS pair in weak inversion. Resistive folding carries the pair's current through NMOS
cascodes into a bridge of two res_high_po loads between the outputs, and the gain is gm times R.
A constant-gm beta multiplier built on the same resistor holds that product over corners. The
bridge's midpoint senses the output common mode for the CMFB loop. At power-up a 6-bit current
DAC, a StrongARM latch and a successive-approximation FSM null the offset in nine clocks of
50 kHz, while a switch holds each gate at its bias.

Every block is transistors. The core (input pair, load bridge and DAC unit array) is drawn in Magic
from the kit's device generators, and every bench that includes it simulates its extracted netlist.
The other blocks are simulated from their schematics with estimated wire loads between blocks.

![core layout](doc/core_layout.png)

## Block diagram

```
          sensor: 1 nF + 3 kOhm between inp and inn
   inp o---------------------------------------o inn
       |  gate_bias: pseudo-resistor to vicm, switch to vicm while hold
   +---+---------------- core -------------------------------+
   |  PMOS pair, 11 units a side             -> foldp, foldn  |
   |  load bridge  outp -- R_L -- cm_sense -- R_L -- outn     |
   |  DAC: 63 unit sources steered to outp or outn,           |
   |  half-step unit while hold                               |
   +---+----------------+-----------------+------------------+
       | tail           | foldp, foldn    | outp, outn
   fold: tail source, R_F to vss, NMOS cascodes, PMOS top sources (fixed and CMFB parts),
         search load across the outputs while hold
                                          ^ cmfb_ctrl
   cmfb: compares cm_sense with vocm, proportional and integral paths
   outp, outn -> latch -> cmp -> trim_fsm -> code[5:0], hold -> dac_drive -> core
   bias: beta multiplier on the load's unit resistor, start-up, mirrors, vicm, vocm,
         fast cas_bias and vicm branches while hold
   dac_filter: low-pass on the DAC bias lines, bypassed while hold
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | sensor across the gates, biased at vicm (0.44 V at tt) |
| outp, outn | output | differential output, common mode at 0.57 vdd, 10 pF load each |
| latch_clk | input | latch clock from trim_fsm: precharge while low, decide on the rising edge |
| cmp | output | latch decision |
| hold | input | high from reset until the trim is done |
| code0 to code5 | input | DAC code from trim_fsm |

trim_fsm (rtl/trim_fsm.sv) takes clk (50 kHz), rst_n and cmp, and drives code[5:0], latch_clk,
hold and done. rst_n must stay low for at least 100 us after the supply is valid, so that vicm,
the gates and the DAC filter settle before the first decision.

## Results

The figures below come from the clean-clone CI run of commit ea95e27 on 2026-12-23 (`.ci/run`,
which runs `signoff run signoff/baysonde.toml` and `signoff run signoff/core.toml`). It took
1726 s on 8 cores. In signoff/baysonde.toml the core is extracted from build/layout/core.gds
(capacitance only) and the other blocks are simulated from their schematics; signoff labels such
rows "schematic" because not every block is drawn. signoff/core.toml holds the drawn core alone
(DRC, LVS and the ac bench on its extracted netlist) and ends in SIGNOFF PASS. Corners: tt (1.8 V,
27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C), ff_hot (1.9 V, 85 C) and ss_hot_reslow (ss,
1.7 V, 85 C, low resistors and capacitors). Noise is the small-signal .noise figure at a static
code.

| figure | limit | worst, where (range) | bench | view |
|---|---|---|---|---|
| noise at 1 kHz, input-referred, worst of codes 0, 31, 63 | at most 12 nV/rtHz | 8.18 at ss_hot (6.73 to 8.18) | noise | extracted core |
| gain at 1 kHz | 39 to 41 dB | 39.68 at ss_hot_reslow (39.68 to 40.16) | ac | extracted core |
| -3 dB point into 10 pF | at least 80 kHz | 131.5 at ss_hot (131.5 to 176.0) | ac | extracted core, and core.toml |
| residual offset after trim, 20 samples a corner | at most 0.4 mV | 0.198 at ss_hot, sample 14 | trim | extracted core |
| residual offset with a 5% or 8% folding-resistor skew | at most 0.4 mV | 0.232 at ss_hot, 1 us ramp, -8% | trim_skew | extracted core |
| CMFB phase margin, lower of no load and 10 pF | at least 55 deg | 69.3 at ss_cold (69.3 to 81.9) | cmfb | extracted core |
| calibration | at most 10 clocks | 9 at every corner and both ramps | whole | extracted core |
| supply current | at most 360 uA | 300.0 at tt | supply | extracted core |
| whole circuit: gain after calibration, 1 kHz tone | 39 to 41 dB | 39.68 at ss_hot_reslow (39.68 to 40.16), both ramps | whole | extracted core |
| output common mode against vocm | at most 50 mV | 1.72 at ss_hot_reslow | ac | extracted core |
| output common mode at the first decision | at most 50 mV | 1.68 at ss_hot_reslow, both ramps | whole | extracted core |
| vod drift over the 2 us before each decision | at most 0.02 steps | 0.0016 at ss_hot_reslow, both ramps | whole | extracted core |
| vod per code during the search | at least 10 mV | 12.78 at ss_cold (12.78 to 16.56) | whole | extracted core |
| ff_hot at 1.7 V: gain, whole-circuit gain, CMFB margin | as above | 39.64 dB, 39.64 dB, 78.5 deg | ac, whole, cmfb | extracted core |
| bias start-up | at most 20 us | 10.52 at ss_hot, 1 us ramp | startup | extracted core |
| gate pseudo-resistance | at least 1 GOhm | 14.7 at ss_hot_reslow (14.7 to 500) | pseudo | extracted core |
| DAC span, each direction | at least 6 mV | 7.54 at ss_cold (7.54 to 10.28) | dac | extracted core |
| latch offset, 20 samples a corner | at most 8.5 mV, and 5 mV against the search's step | 3.15 at ss_cold, sample 8 | latch | schematic (latch alone) |

The stretch noise goal of 8 nV/rtHz is missed at ss_hot (8.18). The planted faults (no start-up in
the bias, a pair drain moved in the layout script) are caught. The Verilog-A model of the stage and
DAC came after that run. Its bench, run alone at each locked corner (`signoff sim
signoff/baysonde.toml model --corner CORNER`, core extracted, other blocks schematic), puts the
model within 0.042 to 0.052 dB of the transistors' gain at 1 kHz (model_agreement, at most 0.5 dB),
and the model's THD at 0.5 Vpp is -85.8 to -90.3 dB. A third planted fault, the bias resistor xrb
drawn 260.4 um long instead of 206.4 um, brings the gain to 37.80 dB at tt (ac bench on a patched
copy), so the gain row fails, and the model's tail current falls from 162.2 to 128.0 uA. Not built
yet, and listed in signoff/pending: the logic bench and reset test, the OpenROAD flow on trim_fsm
with its four slacks, the logic fault and the datasheet. Rows that are not met, and what is not built yet, are listed in signoff/pending, which
CI prints.

## Running

The main job, the whole circuit at tt (supply ramp, reset, trim search, then a 1 kHz tone):

    make whole

The tests (measurement code, the loss-noise check and the FSM's own Icarus testbench):

    make test

Both commands set up a fresh machine themselves: they install the Python packages pinned in
requirements.txt (numpy and pytest) into the Python 3 on PATH, and build the FSM, the drawn core and
the CMFB bench's netlist and the Verilog-A model. The project also needs ngspice, OpenVAF, Icarus
Verilog, Magic (for the core's GDS), KLayout (for its picture), and `signoff`, the sign-off command installed on this machine. CI (.ci/run) builds everything, runs `make test`, runs
`signoff run` on each configuration in signoff/ and prints signoff/pending. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Other targets: `make signoff` (the whole sign-off run of signoff/baysonde.toml), `make layout`
(build/layout/core.gds and doc/core_layout.png), `make crossings` (each block's shortest bench at
the crossings of the range that the locked corners leave out, outside CI; writes doc/crossings.md),
`make oppoint` (writes doc/op_point.md, the operating point and noise shares at tt), `make thd` (THD
on the transistors beside the model's at tt and ss_hot, outside CI; writes doc/thd.md) and `make
records` (the model's DAC transfer and input noise spectrum at tt, into build/model/).

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit per block, and the parent baysonde.spice |
| layout/ | core.tcl, the Magic script that draws the core, and png.py for its picture |
| crossings/ | the crossings configuration (outside signoff/, so CI does not run it) and run.py |
| rtl/ | trim_fsm.sv, and trim_fsm_cosim.sv, its wrapper for d_cosim |
| benches/ | ngspice decks, post.py (figures from each deck's data), latch offset search, model bench |
| model/ | baysonde_stage.va (Verilog-A model of the stage and DAC), its THD and records benches and their configuration |
| measure/ | measurement functions used by post.py |
| tests/ | pytest tests, test cases, the FSM testbench, planted faults |
| signoff/ | baysonde.toml (every row, kind models), core.toml (the drawn core, kind analog), the locked limits and the pending list |
| doc/ | design review, design notes, operating point, crossings, THD, layout picture |
