# Baysonde

Baysonde is a fully differential low-noise preamplifier for a piezoelectric hydrophone on a
SKY130 sonar sensor chip. The sensor (1 nF with 3 kOhm of loss) sits across the two gates of a
large PMOS pair in weak inversion. Resistive folding carries the pair's current through NMOS
cascodes into a bridge of two res_high_po loads between the outputs, and the gain is gm times R.
A constant-gm beta multiplier built on the same resistor holds that product over corners. The
bridge's midpoint senses the output common mode for the CMFB loop. At power-up a 6-bit current
DAC, a StrongARM latch and a successive-approximation FSM null the offset in nine clocks of
50 kHz, while a switch holds each gate at its bias.

Every block is transistors. The core (input pair, load bridge and DAC unit array) and the fold
(tail source, folding resistors, cascodes, top sources and search load) are drawn in Magic from the
kit's device generators, and every bench that includes them simulates their extracted netlists
(Magic on the flattened layout, parallel fingers merged; signoff/core.toml and signoff/fold.toml
match them against the schematics). The other blocks are simulated from their schematics with
estimated wire loads between blocks.

![core layout](doc/core_layout.png)

![fold layout](doc/fold_layout.png)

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
| outp, outn | output | differential output, common mode at 0.53 vdd, 10 pF load each |
| latch_clk | input | latch clock from trim_fsm: precharge while low, decide on the rising edge |
| cmp | output | latch decision |
| hold | input | high from reset until the trim is done |
| code0 to code5 | input | DAC code from trim_fsm |

trim_fsm (rtl/trim_fsm.sv) takes clk (50 kHz), rst_n and cmp, and drives code[5:0], latch_clk,
hold and done. rst_n must stay low for at least 100 us after the supply is valid, so that vicm,
the gates and the DAC filter settle before the first decision.

## Results

The figures below come from the clean-clone CI run of commit 93e6263 on 2026-12-23 (`.ci/run`,
which runs `signoff run signoff/baysonde.toml` and `signoff run signoff/core.toml`). It took 699 s
on 8 cores and ended in SIGNOFF PASS for both configurations. In signoff/baysonde.toml the core is
our extraction of build/layout/core.gds (Magic on the flattened layout, capacitance only, parallel
fingers merged) and the other blocks are simulated from their schematics; signoff labels such rows
"schematic" because not every block is drawn. signoff/core.toml holds the drawn core alone: DRC,
LVS of the layout and of our extracted netlist against the schematic (168 devices, 26 ports),
34172 fF of wiring capacitance, and the ac bench on the extracted netlist (bandwidth 131.5 to 176.0
kHz). Corners: tt (1.8 V, 27 C), ss_cold (1.7 V, -20 C), ss_hot (1.7 V, 85 C), ff_hot (1.9 V, 85
C) and ss_hot_reslow (ss, 1.7 V, 85 C, low resistors and capacitors). Noise is the small-signal
.noise figure at a static code. The table below is written by `make datasheet` from that run's
values (scripts/datasheet.py), as is the one in doc/datasheet.md. "extracted core" means the
bench's deck includes the extracted core; "model" rows come from the Verilog-A model with its
parameters fitted at the same corner, "RTL" from trim_fsm in Icarus, "routed layout" from the
OpenROAD flow on trim_fsm.

<!-- results table: written by make datasheet, do not edit -->
| row | limit | worst | where | range | view |
|---|---|---|---|---|---|
| noise | at most 12 nV/rtHz | 8.182 | ss_hot | 6.732 to 8.182 | extracted core |
| gain | 39 to 41 dB | 39.68 | ss_hot_reslow | 39.68 to 40.16 | extracted core |
| bandwidth | at least 80 kHz | 131.5 | ss_hot | 131.5 to 176 | extracted core |
| residual_offset | at most 0.4 mV | 0.2144 | ff_hot sample 14 | 0.0006687 to 0.2144 | extracted core |
| cmfb_phase_margin | at least 55 deg | 69.33 | ss_cold | 69.33 to 81.87 | extracted core |
| calibration | at most 10 clocks | 9 | tt | 9 to 9 | extracted core |
| supply_current | at most 360 uA | 300 | tt | 300 to 300 | extracted core |
| noise_stretch (stretch) | at most 8 nV/rtHz | 8.182 | ss_hot | 6.732 to 8.182 | extracted core |
| thd (stretch) | at most -60 dB | -85.79 | ss_cold | -90.28 to -85.79 | model |
| function_typ | 39 to 41 dB | 40.12 | tt | 40.12 to 40.12 | extracted core |
| function | 39 to 41 dB | 39.68 | ss_hot_reslow | 39.68 to 40.16 | extracted core |
| startup | at most 20 us | 10.51 | ss_hot ramp_us=1 | 0 to 10.51 | extracted core |
| pseudo_resistance | at least 1 GOhm | 14.74 | ss_hot_reslow | 14.74 to 499.9 | extracted core |
| dac_span_up | at least 6 mV | 7.543 | ss_cold | 7.543 to 10.28 | extracted core |
| dac_span_down | at least 6 mV | 7.543 | ss_cold | 7.543 to 10.28 | extracted core |
| latch_offset | at most 8.5 mV | 3.148 | ss_cold sample 8 | 0.2109 to 3.148 | schematic (latch alone) |
| model_agreement | at most 0.5 dB | 0.05232 | ss_hot | 0.04242 to 0.05232 | model |
| logic_bench | at most 0 | 0 | tt | 0 to 0 | RTL |
| logic_reset | at most 0 | 0 | tt | 0 to 0 | RTL |
| flow_route | at most 0 | 0 | tt | 0 to 0 | routed layout |
| slack_slow_setup | at least 0 ns | 998 | tt | 998 to 998 | routed layout |
| slack_slow_hold | at least 0 ns | 0.2088 | tt | 0.2088 to 0.2088 | routed layout |
| slack_fast_setup | at least 0 ns | 999.3 | tt | 999.3 to 999.3 | routed layout |
| slack_fast_hold | at least 0 ns | 0.1272 | tt | 0.1272 to 0.1272 | routed layout |
| residual_offset_skew | at most 0.4 mV | 0.232 | ss_hot ramp_us=1 skew=-8 | 0.01371 to 0.232 | extracted core |
| function_slow_ramp | 39 to 41 dB | 39.68 | ss_hot_reslow ramp_us=1000 | 39.68 to 40.16 | extracted core |
| calibration_slow_ramp | at most 10 clocks | 9 | tt ramp_us=1000 | 9 to 9 | extracted core |
| out_cm_error | at most 50 mV | 1.718 | ss_hot_reslow | 1.358 to 1.718 | extracted core |
| out_cm_first_decision | at most 50 mV | 1.679 | ss_hot_reslow | 1.313 to 1.679 | extracted core |
| out_cm_first_decision_slow_ramp | at most 50 mV | 1.679 | ss_hot_reslow ramp_us=1000 | 1.314 to 1.679 | extracted core |
| search_settled | at most 0.02 steps | 0.001674 | ss_hot_reslow | 0.0003371 to 0.001674 | extracted core |
| search_settled_slow_ramp | at most 0.02 steps | 0.001826 | ss_hot_reslow ramp_us=1000 | 0.000223 to 0.001826 | extracted core |
| search_step | at least 10 mV | 12.78 | ss_cold | 12.78 to 16.56 | extracted core |
| latch_offset_search | at most 5 mV | 3.148 | ss_cold sample 8 | 0.2109 to 3.148 | schematic (latch alone) |
| gain_fast_hot_low_supply | 39 to 41 dB | 39.64 | ff_hot vdd=1.7 | 39.64 to 39.64 | extracted core |
| function_fast_hot_low_supply | 39 to 41 dB | 39.64 | ff_hot vdd=1.7 | 39.64 to 39.64 | extracted core |
| cmfb_phase_margin_fast_hot_low_supply | at least 55 deg | 78.46 | ff_hot vdd=1.7 | 78.46 to 78.46 | extracted core |
<!-- end of results table -->

The table predates the output stage that was rescaled for linearity (ten folding units a side, a
196 uA tail, fixed top parts of 360/10 and vocm at 0.53 of the supply; doc/design_notes.md, Output
stage rescaled for linearity). In the clean-clone CI run of a01fefb (core and fold extracted, the
other blocks schematic) the present stage draws 337.2 uA at tt in the supply bench. The supply
current is given with hold low, after the trim. While hold is high, for the reset and nine clocks
after power-up, the fast bias branches draw more. startup is the time for the bias current to
settle within 1% of its final value. The stage itself settles within the 100 us minimum reset
(out_cm_first_decision). In the same run the thd bench reads -80.2 dB on the transistors at tt and
-72.7 dB at ss_hot_reslow, the worst corner, and the row thd_transistors holds the transistors to
-60 dB. The model lies within 1.3 dB of them at every corner, widest at ss_cold, where it
overstates HD3 (doc/design_notes.md, Transistor THD). The input noise at ss_hot is 9.19 nV/rtHz,
so the stretch noise goal of 8 nV/rtHz is missed by more than the 8.18 of the earlier stage.
Four attempts at that goal are recorded in doc/design_notes.md (Stretch noise at ss_hot). Two of
them met it on the earlier stage and neither was kept: one made the dac bench lose its DC operating
point at tt, and the other raised the transistors' THD at ss_hot from -59.3 to -50.2 dB. The
model's records at tt (`make records` at 700b105, build/model/): DAC step 281.5 uV at the input,
DNL 0.004 and INL 0.023 steps; input noise 4.84 nV/rtHz white with its 1/f corner at 618 Hz at the gates, 6.89
nV/rtHz at 1 kHz at the sensor. In the CI run the logic bench ran 148 searches of trim_fsm (RTL in
Icarus) against the model, with no failed check and no unknown output after reset.

The table's CMFB margins were taken with hold low only. The cmfb bench now breaks the loop with
hold high as well, the state of every trim decision, and pm_deg is the lower of the two. With the
20 pF integrator of commit 613242e it reads, with 10 pF a side, 69.5 to 78.8 degrees with hold
high and 82.5 to 90.0 degrees with hold low, and at least 111.5 degrees with no load, over the
five corners, ff_hot at 1.7 V and ff_hot at 1.7 V and -20 C (`signoff sim signoff/baysonde.toml
cmfb --corner CORNER`, core and fold extracted). The least is at ff_hot, 1.7 V and -20 C, which
the row cmfb_phase_margin_fast_cold_low_supply holds.

Planted faults, each caught in that run on a patched copy: no start-up in the bias (the startup row
gets no value), a pair drain moved in the layout script (LVS), the bias resistor xrb drawn 260.4 um
long instead of 206.4 um (gain 37.34 to 37.85 dB) and the search's last decision stored with the
wrong sign (1737 failed checks in the logic bench). Rows that are not met, and what is not
finished, are listed in signoff/pending, which CI prints.

## Running

The main job, the whole circuit at tt (supply ramp, reset, trim search, then a 1 kHz tone):

    make whole

The tests (measurement code, the loss-noise check and the FSM's own Icarus testbench):

    make test

Both commands set up a fresh machine themselves: they install the Python packages pinned in
requirements.txt into the Python 3 on PATH, and build the FSM, the drawn core and fold and their
merged extractions, the CMFB bench's netlist and the Verilog-A model. The project also needs ngspice,
OpenVAF, Icarus Verilog, Magic (for the drawn cells' GDS and extractions), KLayout (for their pictures),
OpenROAD with its flow in $FLOW_HOME (for trim_fsm), and `signoff`, the sign-off command installed
on this machine. CI (.ci/run) builds everything, runs `make test`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending. Only a run whose last line is SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Other targets: `make signoff` (the whole sign-off run of signoff/baysonde.toml), `make layout`
(build/layout/core.gds and fold.gds, their merged extractions, doc/core_layout.png and
doc/fold_layout.png), `make crossings` (each
block's shortest bench at the crossings of the range that the locked corners leave out, outside
CI; writes doc/crossings.md), `make oppoint` (writes doc/op_point.md, the operating point and
noise shares at tt), `make flow` (the ORFS flow on trim_fsm into build/flow, with its slacks),
`make thd` (the thd bench at tt, ss_hot and ss_hot_reslow, THD, HD2 and HD3 of the transistors
beside the model's; writes doc/thd.md), `make records` (the model's DAC transfer and input noise spectrum at tt, into
build/model/) and `make datasheet` (plots and results tables from a sign-off run).

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit per block, and the parent baysonde.spice |
| layout/ | core.tcl and fold.tcl, the Magic scripts that draw the core and the fold, and draw.tcl, their drawing procedures; extract.tcl and merged_netlist.py, the extraction of a drawn cell with parallel devices merged; png.py for the pictures |
| crossings/ | the crossings configuration (outside signoff/, so CI does not run it) and run.py |
| rtl/ | trim_fsm.sv, and trim_fsm_cosim.sv, its wrapper for d_cosim |
| flow/ | ORFS configuration, SDC and scripts for trim_fsm on sky130hd |
| benches/ | ngspice decks, post.py (figures from each deck's data), latch offset search, model bench, logic bench |
| model/ | baysonde_stage.va (Verilog-A model of the stage and DAC), its THD and records benches and their configuration |
| measure/ | measurement functions used by post.py |
| tests/ | pytest tests, test cases, the FSM testbench, planted faults |
| signoff/ | baysonde.toml (every row, kind models), core.toml and fold.toml (the drawn core and fold, kind analog), the locked limits and the pending list |
| doc/ | design review, design notes, operating point, crossings, THD, layout pictures |
