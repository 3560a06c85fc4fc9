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

Every figure is from the schematic, before the core was drawn, from `signoff run
signoff/baysonde.toml`, run on 2026-12-23 at commit 2254c63. It runs every bench below at every
corner of the locked limits. Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V,
85 C), ff_hot (1.9 V, 85 C). The noise is the small-signal .noise figure. Later commits changed the
top sources, the CMFB loop and vocm, and this table waits for the next sign-off run. Their figures
from single benches are in doc/design_notes.md (section Top sources and CMFB loop).

| figure | limit | schematic, worst (range) | bench |
|---|---|---|---|
| noise at 1 kHz, input-referred (.noise, worst of codes 0, 31, 63) | at most 12 nV/rtHz | 9.39 at ss_hot (7.95 to 9.39) | noise |
| gain | 39 to 41 dB | 39.52 at ss_hot (39.52 to 40.01) | ac |
| -3 dB bandwidth | at least 80 kHz | 133.9 at ss_hot (133.9 to 184.9) | ac |
| residual offset after trim, 20 mismatch samples a corner | at most 0.4 mV | 0.322 at ss_cold, sample 8 | trim |
| residual offset with a 5% or 8% folding-resistor skew | at most 0.4 mV | 0.239 at ss_hot, 1 us ramp, -8% | trim_skew |
| CMFB phase margin, lower of no load and 10 pF | at least 55 deg | 85.0 at ff_hot (85.0 to 130.2) | cmfb |
| calibration time | at most 10 clocks | 9 at every corner, 1 us and 1000 us ramps | whole |
| supply current | at most 360 uA | 290.6 at tt | supply |
| whole circuit: gain after calibration, 1 kHz tone | 39 to 41 dB | 39.99 at tt; 39.52 to 40.01 over the corners and both ramps | whole |
| bias start-up | at most 20 us | 11.63 at ss_hot, 1 us ramp | startup |
| gate pseudo-resistance | at least 1 GOhm | 14.7 at ss_hot (14.7 to 500) | pseudo |
| DAC span, each direction | at least 6 mV | 7.54 at ss_cold (7.54 to 10.28) | dac |
| latch offset, 20 mismatch samples a corner | at most 8.5 mV | 3.20 at ss_cold, sample 8 | latch |

Not built yet, and listed in signoff/pending: the drawn and extracted core, the Verilog-A model
(model_agreement, THD), the logic bench and reset test, and the OpenROAD flow on trim_fsm. The
stretch noise goal of 8 nV/rtHz is missed at ss_cold and both hot corners (9.39 at ss_hot).

Rows that are not met, and what is not built yet, are listed in signoff/pending, which CI prints.

## Running

The main job, the whole circuit at tt (supply ramp, reset, trim search, then a 1 kHz tone):

    make whole

The tests (measurement code, the loss-noise check and the FSM's own Icarus testbench):

    make test

Both commands set up a fresh machine themselves: they install the Python packages pinned in
requirements.txt (numpy and pytest) into the Python 3 on PATH, and build the FSM, the drawn core and
the CMFB bench's netlist. The project also needs ngspice, Icarus Verilog, Magic (for the core's
GDS), KLayout (for its picture), and `signoff`, the sign-off command installed on this machine. CI (.ci/run) builds everything, runs `make test`, runs
`signoff run` on each configuration in signoff/ and prints signoff/pending. Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

Other targets: `make signoff` (the whole sign-off run of signoff/baysonde.toml), `make layout`
(build/layout/core.gds and doc/core_layout.png), `make crossings` (each block's shortest bench at
the crossings of the range that the locked corners leave out, outside CI; writes doc/crossings.md),
`make oppoint` (writes doc/op_point.md, the operating point and noise shares at tt).

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit per block, and the parent baysonde.spice |
| layout/ | core.tcl, the Magic script that draws the core, and png.py for its picture |
| crossings/ | the crossings configuration (outside signoff/, so CI does not run it) and run.py |
| rtl/ | trim_fsm.sv, and trim_fsm_cosim.sv, its wrapper for d_cosim |
| benches/ | ngspice decks, post.py (figures from each deck's data), latch offset search |
| measure/ | measurement functions used by post.py |
| tests/ | pytest tests, test cases, the FSM testbench, planted faults |
| signoff/ | baysonde.toml (every row, kind models), core.toml (the drawn core, kind analog), the locked limits and the pending list |
| doc/ | design review, design notes, operating point, crossings, layout picture |
