# Design notes

## Operating point

These figures are simulated on the schematic at tt with the DAC at its reset code 32, by
`make oppoint` (benches/op_point.py) at 78289b7, which writes the full table to doc/op_point.md.
The plan's estimates were made for the first output stage, with a tail of 160 uA and five folding
units a side.

| quantity | simulated | plan |
|---|---|---|
| pair side current | 99.3 uA (11 units of 9.0 uA) | 80 uA |
| pair gm/Id | 17.3 /V | about 17 /V |
| pair side gm | 1.72 mS | |
| cascode current, gm/Id | 43.7 uA, 20.6 /V | 40 uA |
| alpha, cascode share of the signal current | 0.699 (model bench, fold extracted; 0.683 to 0.702 over the five corners) | about 0.83 |
| fixed top source, CMFB part | 34.8 uA and 3.9 uA a side | |
| gate capacitance, each gate | 234 pF | |
| sensor-to-gate division, 1 nF / (1 nF + Cgg/2) | 0.895 | 0.83 to 0.91 |
| supply current | 336.5 uA (operating point) | 287 uA |
| output common mode against vocm | -1.26 mV (ac bench, fold extracted) | |

Alpha is lower than the plan's because the folding resistance was halved for linearity. The
tail rose to 196 uA so that alpha times gm1, and with it the gain, stayed where it was.

At code 32 the input noise is 7.65 nV/rtHz at 1 kHz. Its output noise power divides as follows
(from .noise, the same run).

| block | share |
|---|---|
| pair | 43.8% |
| cascodes | 26.8% |
| folding resistors | 11.4% |
| top sources, fixed | 10.8% |
| DAC and its filter | 3.5% |
| top sources, CMFB part | 3.3% |
| load bridge | 0.5% |

The pair is in weak inversion as planned and still makes the largest share. The cascodes' share
rose from 12.4% with the first output stage, because half the folding resistance degenerates
their noise half as much.

## Top sources and CMFB loop

Each output is fed by a fixed top source and a small CMFB part. The cascodes take whatever current
cas_bias sets, so the top sources must deliver that current less the DAC's share, and the CMFB
loop only trims what the fixed part gets wrong. The loop has a proportional path for speed and an
integral path that settles exactly where the CMFB pair is balanced, so the output common mode sits
within about two millivolts of vocm at every corner.

The currents below are from an operating point of the parent at tt with hold low (schematic,
scratch deck at 78289b7). The cascodes carry 43.7 uA a side there.

| device | size | current at tt | why |
|---|---|---|---|
| fixed part xptp, xptn | 360/10 in 20 um fingers, with 3.64 kOhm (xrtp, xrtn) | 34.8 uA | Vdsat near 0.16 V, so its gds stays flat at the high output; degeneration lowers its 1/f noise |
| top_bias diode xptop | 36/10 with 36.4 kOhm | 3.4 uA | 1/10 of the fixed part with 10 times its resistor |
| top_bias sink xntd, xntop | 32/8 in 4 um fingers, fed by xptc (27.8/8 in three fingers) from tail_raw | 3.4 uA | low vdsat, and the same reference as the cascode replica |
| CMFB part xpcp, xpcn | 32/4 in two fingers, with 22.5 kOhm | 3.9 uA | small, so little noise and little capacitance on cmfb_ctrl, but wide and lightly degenerated, so that cmfb_ctrl stays well above vss at ss_cold |
| CMFB diode xpctrl | 32/4 in two fingers, with 22.5 kOhm | 3.9 uA | copy of the CMFB part |
| CMFB pair xnsense, xnref | 8/1, split tails of 2.5 uA, 18 kOhm between the sources | 2.5 uA | weak inversion, and the degeneration carries no DC |
| pair loads xpls, xplr | 16/4 in 1 um fingers | 2.5 uA | long, so that the integrator's copies match them |
| proportional path xpfast, xnfd, xnfast | half the reference side (8/4), folded by an NMOS mirror | 1.3 uA | a sink into the diode, so cmfb_ctrl never runs to vdd |
| integral path xpintr, xpints, xnid, xnim, xnint | 1/16 copies of both sides (1/4), 8/8 NMOS mirror, 20 pF, 16/8 with 15 kOhm | 2.6 uA in xnint | balances the pair exactly; 20 pF for the margin with hold high |
| clamps xpclamp, xnclamp | PMOS 1/2 with its well on vint, NMOS 0.42/16 from vocm | none | anti-windup |

vocm is 0.53 of the supply (0.901 V at 1.7 V). With ten folding units a side the fold nodes sit
near 0.33 V hot, so the cascodes keep about 0.44 V of Vds at the low end of a 0.5 Vpp output, and
the top parts and the DAC stack keep their flat region at the high end. Over that swing a scratch
DC sweep of the circuit at c9647a8 (core extracted, not kept) gave at least 0.346 V of cascode
margin over Vdsat (ss_hot_reslow) and 0.336 V of top-part margin (ff_hot at 1.7 V). During the
search each output moves about 0.2 V, which leaves the cascode about 0.37 V and the top part about
0.46 V at ss_hot by hand. The StrongARM latch sees a common mode of 0.90 V at 1.7 V.

The fixed part tracks the cascode current within a few percent over the corners, and it is set about
4 uA short of the top current. The proportional path alone sinks about 1.3 uA from the CMFB diode at
balance (0.9 uA at ss_cold), and the integrator can only add to that, so the CMFB part must stay
well above that for the integrator to keep control. It carries 2.96 uA a side at ss_hot and 3.80 to
3.93 uA at the other four corners, and xnint carries 1.75 to 2.85 uA (the operating points above
at each corner). cmfb_ctrl sits at 0.36 V at ss_cold and 0.55 to 0.76 V elsewhere. It must not
fall much lower, because the integrator's output device then leaves saturation, which costs phase
margin ("CMFB phase margin at ss_cold"), and the loop then has no room left for a side that needs
more current ("Output common mode lost at ss_cold under a fold skew").

The common-mode offset under mismatch comes from the integrator's copies against the pair's
loads. Every 1 uA of imbalance between the sides moves the output common mode by about 24 mV,
because the degenerated pair is slow to correct it. The loads and copies are therefore 4 um long,
which gives 16 times the area of the first 1/1 copies at the same 1/16 ratio, and the NMOS mirror
is 8/8.

The loop behaves differently in the two states of hold, because the fast cascode replica lowers
the impedance of cas_bias about tenfold while hold is high, and the loop gain between a few and a
few tens of kilohertz is then higher. The cmfb bench measures both states. With the 20 pF
integrator, over the five corners with 10 pF a side, the loop gain at 100 Hz is 706 to 1742. The
integral path dominates up to some kilohertz. With hold low the phase dips to -127 to -132 degrees
at 10 to 13 kHz and the crossover is 50 to 71 kHz (89 to 158 kHz with no load). With hold high the
dip is -119 to -126 degrees at 18 to 25 kHz and the crossover 79 to 112 kHz (224 to 398 kHz with no
load). The figures come from the probe data of the cmfb runs in "CMFB margin with hold high".

With cm_sense forced 100 mV either side of vocm, every device of the CMFB pair, its tails and its
loads kept at least 141 mV above its vdsat at ss_cold, ss_hot_reslow and ff_hot (operating points
of the parent from a scratch deck, on the circuit before the rescaled output stage; not rerun).

The cmfb bench still cuts cmfb_ctrl. Both paths sum into the CMFB diode inside the cmfb cell, on
the drive side of the cut, so the probe sees the whole loop.

Figures with the fold extracted and every other block schematic, single benches,
`signoff sim build/g1/baysonde.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot,ss_hot_reslow -j 3`
(ac and cmfb also at 1.7 V):

| figure | five corners | ff_hot at 1.7 V |
|---|---|---|
| gain_db | 39.701 (ss_hot_reslow) to 40.223 (ss_cold) | 39.644 |
| out_cm_error_mv | 1.224 to 1.693 | 1.261 |
| f3db_khz | 135.71 (ss_hot) to 180.94 | 179.47 |
| pm_deg, lowest of hold high and low, no load and 10 pF (cmfb bench at 613242e, core also extracted) | 72.61 (ss_cold, hold high, 10 pF) to 78.81 | 76.50 |
| en_1k_nv, worst code | 7.520 (ss_cold) to 9.170 (ss_hot) | |

doc/crossings.md is from `make crossings` at 613242e, the circuit with the 20 pF integrator, on
the schematics. Every row was met at the 17 crossings, the least CMFB margin (both states of hold)
being 68.36 degrees at fs_cold_reslow_lv.

The mismatch figures below are from the circuit before the rescaled output stage and were not
rerun on this one (`signoff sim signoff/baysonde.toml ac --corner CORNER --samples 20 -j 1`):

| corner | out_cm_shift_mv | rms | cmfb_part_ua |
|---|---|---|---|
| tt | -9.51 to 6.28 | 3.82 | 2.91 to 4.94 |
| ff_hot | -9.66 to 6.00 | 3.83 | 3.00 to 5.23 |
| ss_hot_reslow | -9.60 to 5.59 | 3.73 | 2.87 to 5.06 |

## Trim logic

The logic bench (benches/logic.py) runs trim_fsm in Icarus through d_cosim against the Verilog-A
model of the stage and DAC (model/baysonde_stage.va) and a behavioural latch, so that we can try
many offsets in a few seconds. The model takes the parameters that the model bench fitted at tt
from the block decks, core extracted (`signoff sim signoff/baysonde.toml model --corner tt` at
9623816): 162.16 uA tail, slope factor 2.248, alpha 0.822, load unit 47.81 kOhm, output
resistance 1.097 MOhm, DAC unit 161.04 nA. That gives a DAC step of 0.281 mV at the input and
14.8 mV of vod per code while hold is high, with the search load across the outputs. A higher code
steers more units into outp, so vod rises with the code, as in the core. The search then clears a
bit when cmp is high, and the half-step unit that is on while hold is high makes the search land
on the nearest code rather than the one below. Until 9623816 a stand-in with a fixed gain of 100
and no search load took the model's place.

The latch decides vod against a fixed offset. We take the worst offset of the latch bench
(3.15 mV at ss_cold, 20 samples, sample 8) and divide it by the search's least vod per code
(12.78 mV at ss_cold, whole bench), so the latch is off by 0.25 step, 3.64 mV at the model's
14.8 mV per code. One deck runs with that
offset positive and each code's centre at the input, and the other with it negative, a 1.3 mV
stage offset and each threshold between codes at the input. Both also try 9, 9.5, 12 and 20 mV
and just past each end of the span, either sign. Every search must raise done within 10 clocks,
keep hold high until done and low after it, and end within one code of the ideal code, or
exactly on the end code beyond the span. The same bench runs the FSM's own testbench
(tests/logic/trim_fsm_tb.sv), which counts output bits still unknown after reset, with rst_n
asserted before and during a search, and its failed checks add to logic.failures. The planted
fault tests/faults/lsb_sign.patch, which stores the last decision with the wrong sign, fails 52
search checks (every search beyond the span among them) and 1685 testbench checks.

| figure | value | run |
|---|---|---|
| searches, failed checks | 148, 0 | `signoff sim signoff/baysonde.toml logic --out /tmp/logic_run`, 11 s, model/baysonde_stage.va |
| unknown outputs after reset | 0 | same run |
| route violations | 0 | `signoff sim signoff/baysonde.toml flow --out /tmp/logic_flow_run`, 77 s |
| setup slack, slow and fast | 997.95 and 999.30 ns | same run |
| hold slack, slow and fast | 0.209 and 0.127 ns | same run |

The flow (flow/run.sh) is the stock ORFS flow for sky130hd with the slow (ss, 100 C, 1.60 V) and
fast (ff, -40 C, 1.95 V) Liberty corners, a 0.1 ns hold margin and a 5% derate in the SDC. Port
budgets count from the mean clock arrival at the registers, so the SDC is read again after the
clock tree and timing is repaired there (flow/post_cts.tcl). flow/slack.tcl then reads the routed
design with its extracted parasitics and writes the worst slack at each corner. The setup slacks
are set by the 1 us budget of latch_clk, and the hold slacks by the removal of the search's reset
behind the synchroniser. Note that both corners use the flow's nominal extraction.

## Verilog-A model

model/baysonde_stage.va describes the stage and the trim DAC by the design's own equations, and
`make build` compiles it with OpenVAF into build/model/. The pair steers its tail current by a tanh
law, alpha of the difference reaches the outputs through the cascodes, and each output sees two
load units to cm_sense in parallel with its own output conductance (cascode, top sources and DAC
stack), which moves with that output's voltage. The CMFB sinks the same current from both outputs until cm_sense sits at vocm. The DAC adds one step
(two unit currents) per code about code 31.5, and while hold is high the half-step unit and the
search load (four load units across the outputs) come in. The code and hold inputs are read
against half the supply with a 10 mV soft edge, so the model stays continuous. Input noise, white
and 1/f, enters as output current through the small-signal gm.

| parameter | meaning | from (benches/model.py) |
|---|---|---|
| tail_current | pair's tail | DC gate sweep at code 32, each pair side as the folding resistors' current less the cascode's |
| slope_factor | n in tanh(vid / 2 n UT) | tanh fit of the pair's current share over the same sweep, -24 to 24 mV |
| alpha | cascode share of the pair's signal current | ac run at 1 kHz with the outputs shorted by 1 F |
| load_unit | one res_high_po unit of the bridge | a copy across 10 mV at vocm |
| output_resistance | cascode, top sources and DAC stack, each output at vocm | output impedance at 10 Hz, less the bridge |
| conductance_slope_p, _n | each output's conductance per volt from vocm | antiphase DC sweep of the outputs (below) |
| conductance_curvature_p, _n | each output's conductance per volt squared | the same sweep |
| node_capacitance | each output's own capacitance beside its 10 pF | -3 dB point of the transistors' gain |
| gate_capacitance | each gate to ground | gate current in the shorted ac run |
| dac_unit | one DAC unit current | DC runs at codes 32 and 36 |
| offset | input offset | output at code 32 less the half step |
| noise_white, noise_corner | input noise | .noise of the transistors with noiseless gate drive (model/records.py) |

No parameter is a measured gain, so model_agreement compares alpha gm (2 R_L parallel r_out)
from the blocks with the transistors' gain at 1 kHz from an ac run in the same command. The block
decks take about 100 s a corner and the model runs take a second.

Figures of `signoff sim signoff/baysonde.toml model --corner CORNER` (core extracted, other blocks
schematic):

| corner | tail (uA) | n | alpha | R_L (kOhm) | r_out (MOhm) | DAC unit (nA) | gain, transistors (dB) | gain, model (dB) | gain_error_db | thd_db (model, tanh law alone) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 162.2 | 2.248 | 0.822 | 47.81 | 1.097 | 161.0 | 40.123 | 40.072 | 0.051 | -88.4 |
| ss_cold | 126.1 | 2.279 | 0.823 | 52.87 | 1.171 | 125.5 | 40.160 | 40.110 | 0.050 | -85.8 |
| ss_hot | 153.4 | 2.156 | 0.816 | 55.81 | 1.201 | 150.9 | 39.711 | 39.658 | 0.052 | -89.9 |
| ff_hot | 204.7 | 2.172 | 0.814 | 42.45 | 1.004 | 203.1 | 39.802 | 39.759 | 0.042 | -90.3 |
| ss_hot_reslow | 207.5 | 2.173 | 0.810 | 41.79 | 0.898 | 203.8 | 39.681 | 39.630 | 0.051 | -90.0 |

The model reads about 0.05 dB low at every corner. The tanh fit over +-24 mV gives a slightly larger
n than the slope at zero (2.248 against 2.235 at tt), because the pair sits in moderate inversion
and steers a little more slowly than the tanh law away from balance. The output resistance of about
1 MOhm takes 8% off the bridge's 2 R_L, so the model must carry it. Alpha here is the exact
short-circuit share with the cascode's body effect, higher than the ac bench's gm R_F / (1 + gm R_F)
estimate (0.794 at tt).

`make records` runs the model at tt for the datasheet and writes build/model/dac_transfer.csv and
build/model/noise_spectrum.csv. The transistors' gate-referred noise fits 4.84 nV/rtHz white with
a 1/f corner at 618 Hz (within 2% from 10 Hz to 100 kHz), and the model then reads 6.89 nV/rtHz at
1 kHz referred to the sensor, beside 7.07 from the noise bench's worst code. One code cancels
281.5 uV at the input, and the tanh law bends the transfer by at most 0.023 steps of INL and 0.004
steps of DNL. The model has no mismatch, so these are the DAC's systematic shape only.

The table above predates the output conductance, so its thd_db column is the tanh law's alone.

### Output conductance

At 0.5 Vpp differential each output swings 125 mV about vocm, and the conductance of its cascode,
top sources and DAC stack moves with it. That modulation, not the pair's tanh, sets the
distortion. The model gives each output its own conductance

    g(u) = 1 / output_resistance + conductance_slope u + conductance_curvature u^2,  u = V(out) - vocm

and integrates it to a current from that output to vss. At vocm the two outputs keep the
10 Hz output resistance, so gain, bandwidth and noise are as before (gain_error_db 0.0489 dB at
ss_hot against 0.0483 dB before). The outputs are not mirror images: at code 32 outp carries the
MSB's 32 DAC units through one switch and outn the other 31 through five. A slope that differs
between the outputs gives HD2, and the curvature gives HD3.

benches/model.py (output_shapes) fits the slopes and curvatures at each corner in its own deck at
code 32, the code that the search reaches on the stage without mismatch. The gates sit at vicm, so
the pair's current stays put. Two B sources drive outp and outn in antiphase through 30 kOhm each,
from their operating point out to about 0.23 V either way, and 0 V sources read each output's
current. The bridge's current, (V(out) - V(cm_sense)) / 2 R_L, is taken out. The CMFB keeps
working during the sweep and moves cmfb_ctrl by a few millivolts to cancel the outputs' common
current. A second sweep steps the drive's common mode by +-5 mV, which the CMFB's integrator
answers with cmfb_ctrl alone, and so gives the CMFB parts' current per volt of cmfb_ctrl (11.8 uS
at tt). That share is taken out too. A cubic in u is then fitted to each output's current over
+-125 mV, the THD tone's own swing (measure.output_conductance). Fitted out to 200 mV, the quadratic
follows the steep ends, where the cascode nears triode, and the harmonics came out about 3 dB high
at ss_hot. The fitted conductance at vocm must lie within 10% of 1 / output_resistance, and the
current must rise at every step of the sweep, so a sweep that lands in a false operating point
fails the bench.

We chose forced outputs over a gate sweep with the outputs free. A gate sweep mixes the pair's
tanh, the fold and the bridge into one gain curve, and reads only the sum of the two outputs'
effects. Forcing the outputs reads each output's own current directly.

Figures of `signoff sim signoff/baysonde.toml model --corner CORNER` (model bench, core and fold
extracted, other blocks schematic; g0 is the sweep's own conductance at vocm):

| corner | g0, outp (uS) | slope, outp (uS/V) | curvature, outp (uS/V2) | g0, outn (uS) | slope, outn (uS/V) | curvature, outn (uS/V2) | 1 / output_resistance (uS) |
|---|---|---|---|---|---|---|---|
| tt | 0.908 | 0.144 | 2.08 | 0.906 | 0.098 | 1.95 | 0.908 |
| ss_hot | 0.830 | 0.048 | 6.81 | 0.823 | -0.051 | 6.33 | 0.829 |

The thd bench of signoff/baysonde.toml runs the transistors' THD through the ac bench's sensor and
the model's THD with the parameters fitted in the same run, and prints the difference as
thd_agreement_db for the row thd_model_agreement (at most 3 dB). It runs at every corner in CI and
adds about 6.5 CPU-minutes over the five corners. Figures of `signoff sim
signoff/baysonde.toml thd --corner CORNER` (core and fold extracted, other blocks schematic):

| corner | transistors, THD (dB) | HD2 (dB) | HD3 (dB) | model, THD (dB) | HD2 (dB) | HD3 (dB) | thd_agreement_db | CPU time (s) |
|---|---|---|---|---|---|---|---|---|
| tt | -70.12 | -75.78 | -71.50 | -70.40 | -77.06 | -71.46 | 0.29 | 70 |
| ss_cold | -74.05 | -83.52 | -74.58 | -73.58 | -84.24 | -73.97 | 0.47 | 94 |
| ss_hot | -59.43 | -65.59 | -60.65 | -59.91 | -66.60 | -60.96 | 0.47 | 76 |
| ff_hot | -66.72 | -71.76 | -68.36 | -67.07 | -72.81 | -68.42 | 0.35 | 83 |
| ss_hot_reslow | -55.58 | -60.83 | -57.13 | -56.04 | -61.59 | -57.45 | 0.46 | 61 |

The model lies within 0.5 dB of the transistors at every corner, 0.3 to 0.5 dB better except at
ss_cold, where it is 0.47 dB worse. HD3 agrees within 0.6 dB, and the model's HD2 is 0.7 to 1.3 dB
better. We have not split the rest of HD2 further. The model leaves out the fold nodes, which move a
little with the signal and take the cascodes' Vds with them, and any nonlinearity of the bridge. The
transistors miss the row thd_transistors (a stretch row, at most -60 dB) at ss_hot and
ss_hot_reslow, and the model bench's thd row (model.thd_db, -59.91 dB at ss_hot) now misses at
ss_hot as well, as the circuit does. The CPU time is the user time of the whole `signoff sim`
command under `/usr/bin/time`.


## Transistor THD

The row thd_transistors holds the transistors to -60 dB at every corner. The thd bench
(model/thd.py) drives the stage through the ac bench's sensor with a 1 kHz tone that gives 0.5 Vpp
differential output at code 32. The five corners below are from the clean-clone CI run of 196b7fe
(`signoff run signoff/baysonde.toml`, core and fold extracted, every other block schematic). The
two crossings come from a scratch configuration with sf and fs at 1.7 V, 85 C and low resistors
(`signoff sim build/g1/thd_cross.toml thd --corner sf_hot_reslow_lv` and `fs_hot_reslow_lv`, on
e43c2f6 with the fold extracted and the core from its schematic).

| corner | transistors, THD (dB) | HD2 (dB) | HD3 (dB) | model, THD (dB) | HD2 (dB) | HD3 (dB) | difference (dB) |
|---|---|---|---|---|---|---|---|
| tt | -80.2 | -86.1 | -81.5 | -80.5 | -95.7 | -80.6 | 0.31 |
| ss_cold | -81.1 | -93.5 | -81.4 | -79.8 | -96.9 | -79.9 | 1.29 |
| ss_hot | -74.4 | -82.0 | -75.2 | -74.6 | -85.4 | -74.9 | 0.19 |
| ff_hot | -79.6 | -88.9 | -80.1 | -79.2 | -91.1 | -79.5 | 0.35 |
| ss_hot_reslow | -72.7 | -80.4 | -73.5 | -72.9 | -83.4 | -73.3 | 0.23 |
| sf, 1.7 V, 85 C, low resistors | -73.2 | -82.7 | -73.8 | -72.9 | | | 0.33 |
| fs, 1.7 V, 85 C, low resistors | -73.6 | -83.2 | -74.1 | -73.3 | | | 0.32 |

HD3 sets the THD everywhere, and HD2 sits 4.6 to 12 dB below it. With the core's old switches
(extracted core, before the DAC's unit switches) the rescaled stage read HD2 of -71.3 dB at
ss_hot_reslow, so the unit switches account for most of that change, though no run isolates
them. The model's HD2 reads 2 to 10 dB better than the transistors', which leaves the THD
agreement within 1.3 dB because HD3 dominates. We have not traced the rest of the transistors' HD2.

At ss_cold the agreement is the widest. With the core simulated from its schematic (e43c2f6, fold
extracted) it read 3.16 dB, over the row's 3 dB: the transistors gave -83.0 dB and the model
-79.8 dB. With the core extracted, as the sign-off simulates it, the transistors give -81.1 dB and
the agreement is 1.29 dB. The model overstates HD3 at the cold corner in both, and its cause was
not traced. doc/thd.md is the record of `make thd` at 6e260fe (tt, ss_hot and ss_hot_reslow).

## Drawn fold

The fold is drawn by layout/fold.tcl from the kit's generators, with the drawing procedures it
shares with the core in layout/draw.tcl. Its blocks are stacked from the bottom up: the search load,
the CMFB parts, the top sources, the cascodes beside the folding units, and the tail. The outputs
and vdd run up three m3 lines along the right edge, every gate leaves on m2 to the left edge, and
the substrate rings are joined by one m1 line on the left. Every size sits in the first lines of
the script.

| devices | as drawn |
|---|---|
| tail, xptaila and xptailb | four rows of seven units of seven 8 um fingers (196 in all), a dummy finger at each row end, tap lines between the rows |
| folding units | one standing row of ten a side, A B A B (foldp, foldn), a dummy unit at each end |
| cascodes, xncp and xncn | units of four 25 um fingers, ten a row, A B A B over B A B A, a dummy finger at each row end |
| fixed top sources, xptp and xptn | units of two 20 um fingers, nine a row, A B A B over B A B A, a dummy finger at each row end |
| degeneration, xrtp and xrtn | standing beside the top-source rows between two dummy units, their vdd ends between the rows |
| CMFB parts, xpcp and xpcn | two 16 um fingers each, A B B A between dummy fingers, above their two resistors, which lie between dummy units |
| search load | its four units flat between two dummy units, xpsw above them in its own n-well, whose ring is cm_sense |

The schematic states the fingers as they are drawn. The tail is 2 x 784/8 in 98 fingers of 8 um
a half, and the tail diode xpt in bias is five 8 um fingers, so the ratio is 39.2 with equal
fingers. Wider fingers are not possible at that ratio, because 39.2 x 5 is the least whole number
of fingers and the tail's 1568 um then gives 8 um. The cascodes are 1000/10 in 40 fingers of 25 um,
which keeps every part of their diffusion within the 15 um of LU.3 from the tap lines above and
below each row, and the cascode replica xnr and its fast copies are 50/10 in two 25 um fingers.
Every width sits in the kit's widest width bin (7 to 100 um), and LVS compares the merged widths,
as for the core's pair. The units of each matched pair are separate cells. No two of their stripes
share a net, so a dummy finger between two units would be a device, for example between foldp and
foldn.

At the same gate voltage an 8 um finger carries about 6% more current per um than a 40 um one (5.0%
at ss, 85 C, 6.2% at tt and 6.5% at ff, 85 C, from a scratch deck on 40/8 devices of one and five
fingers). The copies of the tail diode therefore moved to fingers near 8 um as well, so that they
keep their ratios to it: the cascode replica's PMOS (16/8 in two fingers, 39.2/8 in five), their
fast copies, and the top_bias source xptc (27.8/8 in three fingers). The first try without xptc lost
the output common mode at ss_cold ("Top-source bias after the tail diode was split").

`signoff run signoff/fold.toml -j 3` ends in SIGNOFF PASS in 29 s: no DRC error in KLayout or
Magic, 37 devices and 13 ports matched, and the extraction holds 7685 fF of wiring capacitance.
Each output carries about 580 fF of it, cas_bias 1.0 pF and tail_bias 1.2 pF. The layout is 527.6
by 299.8 um. The bandwidth row reads 135.7 kHz (ss_hot) to 180.9 kHz (ss_hot_reslow) over the
five corners, with the core from its schematic.

The core's layout still has the DAC's old switches, so every figure of the fold's sizes below comes
from build/g1/baysonde.toml, a scratch copy of signoff/baysonde.toml without the core's layout key
(fold extracted, core and the other blocks schematic), unless it says otherwise. The figures of
the schematic fold are from `signoff sim signoff/baysonde.toml BENCH --corner C --schematic`.

| figure | bench, corner | fold schematic | fold extracted |
|---|---|---|---|
| gain_db | ac, tt | 40.174 | 40.174 |
| f3db_khz | ac, tt | 165.93 | 160.12 |
| tail_ua | model, tt | 198.58 | 198.58 |
| node_capacitance_pf | model, tt | 1.241 | 1.649 |
| gain_error_db | model, tt | 0.022 | 0.022 |

The output nodes gain about 0.4 pF, which costs 3.5% of bandwidth at tt. With equal fingers the
extracted tail carries the schematic's current to five digits.

Every bench of signoff/baysonde.toml that the rescaled stage touches ran with the fold extracted
and the core schematic, one bench at a time (`signoff sim build/g1/baysonde.toml BENCH --corner
C`), and met its rows:

| bench | figure | corners | value, worst first | row |
|---|---|---|---|---|
| ac | gain_db | five | 39.701 (ss_hot_reslow) to 40.223 | 39 to 41 |
| ac | gain_db | ff_hot at 1.7 V | 39.644 | 39 to 41 |
| ac | f3db_khz | five | 135.71 (ss_hot) to 180.94 | at least 80 |
| ac | out_cm_error_mv | five | 1.693 (ss_hot) to 1.224 | at most 50 |
| noise | en_1k_nv | five | 9.170 (ss_hot) to 7.520 | at most 12 (stretch 8, missed) |
| cmfb | pm_deg | five | 72.64 (ss_cold) to 78.39 | at least 55 |
| cmfb | pm_deg | ff_hot at 1.7 V | 77.20 | at least 55 |
| dac | span_up_mv, span_down_mv | five | 7.221 (ss_cold) to 10.026 | at least 6 |
| model | gain_error_db | five | 0.0229 (ss_cold) to 0.0154 | at most 0.5 |
| model | thd_db (model) | five | -72.93 (ss_hot_reslow) to -80.13 | at most -60 (stretch) |
| thd | transistor_thd_db | five | -73.24 (ss_hot_reslow) to -82.96 | at most -60 |
| thd | thd_agreement_db | five | 3.162 (ss_cold, missed) to 0.309 | at most 3 |
| pseudo | r_gohm | five | 14.737 (ss_hot_reslow) to 499.94 | at least 1 |
| startup | settle_us | five, 1 and 1000 us ramps | 9.385 (ss_cold, 1 us) to 0 | at most 20 |
| supply | idd_ua | tt | 336.62 | at most 360 |
| whole | cal_clocks, gain_db | ss_cold, ss_hot_reslow, both ramps | 9 clocks; 39.701 to 40.225 dB | at most 10; 39 to 41 |
| whole | out_cm_first_mv | same | 1.586 (ss_hot_reslow) to 1.374 | at most 50 |
| whole | vod_drift_steps | same | 0.00117 (ss_cold, 1 us) to 0.00006 | at most 0.02 |
| whole | step_out_mv | same | 12.654 (ss_cold) to 16.166 | at least 10 |
| whole | cal_clocks, gain_db, out_cm_first_mv | ff_hot at 1.7 V, both ramps | 9 clocks; 39.645 dB; 1.234 mV | as above |
| trim | residual_mv, 20 samples | ss_hot | 0.176 (sample 5) to 0.0001 | at most 0.4 |
| latch | offset_mv, 20 samples | tt, ss_cold | 3.195 (ss_cold, sample 8) to 0.227 | at most 5 |
| trim_skew | residual_mv | five, skew -8, -5, 5, 8 %, both ramps | 0.172 (ss_hot_reslow, skew 8) to 0.029 | at most 0.4 |
| trim | residual_mv, 20 samples | ss_cold | 0.122 (sample 5) to 0.010 | at most 0.4 |

Not run on this circuit: the crossings, the ac bench under mismatch, the latch at ss_hot, ff_hot
and ss_hot_reslow, the whole bench at tt, ss_hot and ff_hot at 1.9 V, trim over 20 samples at tt,
ff_hot and ss_hot_reslow, logic and flow (the logic bench's model parameters are still those of
9623816, on the first output stage), `make thd` and `make records`. The dac_margin bench ran at
ss_cold alone (cascode margin 295 mV, unit margin 124 mV).

## DAC switches and cascode bias

Each DAC unit has its own cascode and its own pair of steering switches (0.42/0.25 um), so bit k
has 2^k pairs in parallel and every switch carries one unit current. The switches sit in weak
inversion with their gates at vss, and the switches of every bit drop the same voltage. dac_cas
comes from a replica in bias: 15 unit copies in triode under one cascode copy connected as a
diode, into a sink of 12 units' current. The DAC units then keep about 0.3 V across them, and the
cascodes take what is left down to the outputs.

### Drawn switches

layout/core.tcl draws the switches as an array to the right of the bit lines, in eleven blocks of
up to eight pairs: the half-step unit at the bottom, then bits 0 to 3, two blocks of bit 4 and four
of bit 5. A block's lower row steers to outn (gate d0 to d5) and its upper row to outp (gate db0 to
db5). Both rows share one source line in m1, fed from the bit's line. In the half-step block the
lower row (dh) dumps into the substrate ring and the upper row (dhb) steers to outn. Each drain
goes up on via1 to an m2 drain line that lies over its row's gate line. The outp lines run left to
an m2 vertical between the bit lines and the array, the outn lines run right to the outn vertical,
and the gate lines run right to their labels. The four lines of d5 and of db5 and the two of d4
and of db4 are joined by an m2 collector each. An n-tap line in li above every block reaches the
n-well's ring, so that no switch sits far from a tap.

The units, cascodes, bit tracks and the pair did not move. The array widens the DAC's n-well by
10.7 um, and the load bridge, which is placed from the well's right edge, sits 10.7 um further
right, drawn as before. Magic merges each row's parallel switches into one device (M = 2^k a side),
and layout/merged_netlist.py keeps them as mult and m, as it does for the pair's fingers.

`signoff run signoff/core.toml` ends in SIGNOFF PASS: no DRC error in KLayout or Magic, 282
devices and 26 ports matched, 34366 fF of wiring capacitance, and the layout fault
(tests/faults/pair_drain_shift.patch, regenerated at its new line) caught by LVS. Two runs took
1 min 54 s and 2 min 3 s, each held to three cores. The core is 245,251 um². Each output carries
36 to 37 fF of wiring in the merged extraction, and d5 and db5 about 18 fF each. The bandwidth
row, on the extracted core with the other blocks as schematics:

| corner | f3db_khz |
|---|---|
| tt | 162.67 |
| ss_cold | 149.50 |
| ss_hot | 136.77 |
| ff_hot | 181.29 |
| ss_hot_reslow | 182.71 |

### Switch size

The sizes were checked on the kit's models with a small deck (not kept): one switch with its gate
at 0 V and its drain held, the unit current forced into its source, ss at -20 C and 1.7 V. The
unit current at ss_cold is 0.125 uA (a bit-0 unit of the extracted core, in the drive run below).

| W/L (um) | drain 0.968 V, 0.125 uA | drain 0.968 V, 0.15 uA | drain 0.899 V, 0.125 uA |
|---|---|---|---|
| 0.42/0.25 | 81.6 mV | 89.3 mV | 146.0 mV |
| 0.5/0.25 | 103.1 mV | 111.1 mV | 168.9 mV |
| 1/0.25 | 64.8 mV | 71.6 mV | 127.9 mV |
| 0.42/0.15 | 26.6 mV | 30.8 mV | 64.1 mV |

The 0.5 um switch drops the most, since the kit's bins give it a threshold of 1.084 V against
1.048 V for the 0.42 um device (same deck, 0.125 uA). At 0.25 um, the 0.42 um switch has 0.42 of the gate charge of the 1 um one for 17 mV
more drop. The switch works in weak inversion with its gate at vss, so its source sits near 1.05 V
(its Vsg at one unit current) whatever the output does, and the drop grows as the outputs come
down. With vocm at 0.53 of the supply (0.899 V at ss_cold) it is 146 mV in the deck and 151 mV in
the circuit (the bit-0 switch of the extracted core at code 32, drive run below).

Leakage does not set the length. An off switch at ff, 85 C and 1.9 V, with its gate at 1.9 V, its
source at 1.02 V and its drain at 1.0 V, passes 1.2 pA at 0.42/0.15 um and the same at 0.42/0.25
um (3.3 and 6.0 pA with the drain at 0 V). The 30 nA that minimum-length pfets leak at ff_hot
belongs to an off device with the whole supply across it: 32 nA for the drivers' 0.84/0.15 um with
gate and source at 1.9 V and the drain at 0 V, against 5.8 pA at 0.84/0.25 um. That is the
drive inverters' case, and the reason for their l=0.25. An off steering switch only has the
difference between its bit line and the other output across it. A minimum-length steering switch
would drop about a third of the voltage. We keep 0.42/0.25 as drawn and checked, since the
cascodes keep at least 221 mV of margin with it at every corner (table below).

### dac_cas and its sink

The replica's sink xnd2 (24/8 um, six fingers) is mirrored from xnds (8/8 um, two fingers), which
four copies of the DAC unit on dac_bias feed. So the sink asks for 12 units' current against the
replica's 15 at every corner, and the ratio is set by the DAC's own devices. Both NMOS run at the
density of the CMFB tail devices (4 um fingers), so the sink keeps a low Vdsat. A stacked nb mirror
would need about 0.4 V. At the null of code 0 (a copy of the margin bench's deck with the sink
echoed, extracted core, other blocks as schematics) it reads:

| corner | dac_cas | sink Vds less Vdsat | sink current |
|---|---|---|---|
| ss_cold | 0.270 V | 207 mV | 1.49 uA |
| ss_hot_reslow | 0.237 V | 133 mV | 2.42 uA |
| ff_hot, 1.7 V | 0.289 V | 186 mV | 2.38 uA |

The sink used to
be a 3/4 copy of xnc on cmfb_bias, which tied dac_cas to the CMFB's bias current. With 25% more
current there, the sink would have asked for more than the replica units can give, fallen into
triode and pulled dac_cas under the window where both margins reach 50 mV. The branch costs four
units (0.62 uA at tt), and cmfb_bias loses the sink's 192 um² of gate.

### Margins and the drive

dac_margin finds the DAC's devices in the core's netlist by their connections. In the merged
extraction it finds 64 units and 64 cascodes, by bit 1, 2, 4, 8, 16, 32 and the half-step unit, as
in the schematic. It nulls the outputs at codes 0, 31, 32 and 63 and reads Vds less Vdsat of each.
The figures below are on the extracted core with the other blocks as schematics (the fold from its
schematic, from a copy of signoff/baysonde.toml without the fold's layout key), from `signoff sim
CONFIG dac_margin --corner C`. Every bit's cascodes read the same margin within 0.03 mV, because the
outputs are nulled and every switch carries one unit.

| corner | cascode_margin_mv | unit_margin_mv | half-step cascode (mV) |
|---|---|---|---|
| tt | 370.48 | 147.53 | 425.94 |
| ss_cold | 293.69 | 125.44 | 318.35 |
| ss_hot | 289.68 | 163.68 | 367.59 |
| ff_hot | 362.41 | 172.04 | 543.34 |
| ff_hot, 1.7 V | 263.78 | 166.99 | 373.88 |
| ss_hot_reslow | 221.78 | 179.58 | 290.74 |

The rows dac_cascode_margin (every corner) and dac_cascode_margin_fast_hot_low_supply (ff_hot at
1.7 V) hold the cascode figure to at least 50 mV. A run takes 42 s of CPU at tt and about 60 s at
ss_cold, so the six runs in CI add about 5 CPU-minutes.

d5 and db5 now drive 32 switch gates and 18 fF of line each. A transient at ss_cold on the
extracted core (scratch deck from the dac bench's run folder, code5 and code0 stepped with 5 ns
edges, hold low) gives these delays from the code's edge:

| output | delay to 50% | 10 to 90% | within 1% of the rail |
|---|---|---|---|
| d5 falling | 2.83 ns | 0.57 ns | 3.4 ns |
| db5 rising | 2.20 ns | 1.66 ns | 3.8 ns |
| d5 rising | 2.25 ns | 1.05 ns | 3.5 ns |
| db5 falling | not measured | 1.10 ns | 2.2 ns |
| d0 rising | 0.75 ns | 0.21 ns | not measured |

Both lines reach the rails (d5 at 4 uV, db5 at 1.7 V), and the latch decides 10 us after the code
changes, so the inverters keep their sizes.

### Other figures with the new core

The core extracted, the fold and the other blocks from their schematics, `signoff sim CONFIG BENCH
--corner C` with the copy of signoff/baysonde.toml above.

| bench | corner | figure | value |
|---|---|---|---|
| dac | tt | span_up_mv, span_down_mv | 8.462 |
| dac | ss_cold | span_up_mv, span_down_mv | 7.205 |
| dac | ss_hot | span_up_mv, span_down_mv | 9.750 |
| dac | ff_hot | span_up_mv, span_down_mv | 9.986 |
| dac | ff_hot, 1.7 V | span_up_mv, span_down_mv | 10.026 |
| dac | ss_hot_reslow | span_up_mv, span_down_mv | 9.972 |
| noise | ss_hot | en_1k_nv at codes 0, 31, 63 | 9.149, 8.837, 9.149 |
| ac | ss_hot | gain_db, f3db_khz | 39.756, 136.76 |
| supply | tt | idd_ua | 339.7 |
| whole | ss_cold, 1 us ramp | vod_drift_steps, out_cm_first_mv, cal_clocks | 0.00057, 1.83, 9 |
| whole | ss_cold, 1000 us ramp | vod_drift_steps, out_cm_first_mv, cal_clocks | 0.00040, 1.83, 9 |
| whole | tt, 1 us ramp | vod_drift_steps, out_cm_first_mv, cal_clocks | 0.00033, 1.74, 9 |
| whole | tt, 1000 us ramp | vod_drift_steps, out_cm_first_mv, cal_clocks | 0.00026, 1.74, 9 |
| trim, 20 samples | ss_hot | residual_mv, worst (sample 17) | 0.167 |
| startup | ss_cold, 1 us and 1000 us ramps | settle_us | 9.37, 0 |
| startup | ff_hot, 1 us and 1000 us ramps | settle_us | 4.48, 0 |
| cmfb | ss_cold | pm_deg | 61.83 |
| cmfb | ff_hot, and at 1.7 V | pm_deg | 71.59, 71.05 |
| model | tt | gain_error_db | 0.022 |
| thd | ss_hot_reslow | transistor_thd_db, thd_agreement_db | -71.98, 0.34 |

The dac bench at tt stayed on the right operating point in this run. Startup, cmfb, model and thd
ran because the sink's new branch hangs on dac_bias and cmfb_bias lost a gate. Whole reached code
32 at both corners with gain 40.24 dB (ss_cold) and 40.20 dB (tt), and trim reached codes 30 to 33 over the
samples.

## Design failures met on the way

### Pseudo-resistor below the gmin floor
The pseudo bench printed a resistance set by ngspice's gmin rather than by the devices. The diode-connected pfets had their wells on vdd, so the
well-to-drain junction leaked into the gate. We put the wells of both pfets on vicm and gave the
NMOS switch an isolated body on vicm too. The gate node's resistance to vicm then read 34 to 500 GOhm
over the corners. See the next note for what that figure is.

### Gate node's resistance read as the pseudo-resistor's
The pseudo bench's figure r_gohm read 499.88 to 500.11 GOhm at every cold corner and 14.69 to
14.74 GOhm at every hot corner whatever the process, and the documents called it the
pseudo-resistors' value. The cold figure is exactly 1/(2 pS), the gmin that ngspice puts across the
two junctions on each gate (the pseudo-resistor's source and the gate switch's drain), and the hot
figure is those junctions' leakage. r_gohm is the gate node's resistance, which the row
pseudo_resistance judges, and it can only be lower than the pseudo-resistor's. The bench now also
prints r_pseudo_gohm, the resistance of a copy of one gate's pseudo-resistor alone between vicm and
a source of its own, taken from the real part of its admittance at 1 uHz with gmin at 1e-15 S:
20,128 GOhm at tt, 946,570 GOhm at ss_cold and 50.35 GOhm at ss_hot, against 460, 500 and 14.7
GOhm for the gate node (`signoff sim signoff/baysonde.toml pseudo --corner C`, core and fold
extracted, other blocks schematic). A dc sweep of the copy with the lowered gmin jumped to another
operating point at ss_cold and read 4 GOhm, so the copy is read from an ac point instead. That
point is taken with hold high: with hold low and the lowered gmin, the operating point at ss_cold
fell back to ngspice's transient operating point, because the nodes that hang on pseudo-resistors
then have almost nothing to hold them. The gate sweep itself now starts from the bench's first
operating point with hold high, as every DC bench does.

### DAC filter nodes floating in DC
DC sweeps of the dac bench with hold low took minutes and failed in gmin stepping. With the
bypass open, bias_f and cas_f hang on a pseudo-resistor alone. The dac bench now steps its sweep
in 1 mV and holds the code fixed, and every run converges.

### Mirror widths outside the model bins
Early mirror devices at some widths fell outside the kit's width bins, and ngspice stopped with a
bin error. All NMOS mirror devices now share one unit (W=8 L=20, two in series)
and scale by width within one bin.

### CMFB at its limit
The CMFB part of the top sources ran out of range and the outputs sat far from vocm.
The fixed top sources carried too little of the cascode current. We set their bias mirror (ntop)
to 11/20, which leaves the CMFB part about 4 uA a side at tt.

### DAC not monotonic
With one wide device for each bit, the binary weights did not match and the DAC was not
monotonic. Every DAC unit is now its own instance of one unit
source with its own cascode and steering pair, so bit k is 2^k equal units.

### End-code noise from the bias chain
At codes 0 and 63 the noise bench read above 12 nV/rtHz, because the bias chain's noise reached
the pair. We made the mirror stacks long (L=20, two in series) and raised
the beta multiplier's ratio to K = 8.75. The figure fell to 10.7 to 11.4 nV/rtHz, except at
ss_hot (next note).

### Start-up device outside the model's range
The weak pull-up (pfet 0.42/20) failed the kit's model check at ss. It is now two 0.42/8 devices
in series, which give the same weak current.

### Amplifier saturated at the end codes
At code 0 or 63 the DAC alone puts about 9 mV at the input and the outputs hit the rails, so .noise
linearised a saturated stage. The noise bench now finds the gate voltage that nulls the outputs
(a DC sweep at each code) and applies it through noiseless 1 GOhm resistors, as the die's own
offset would.

### Trim DC sweep after the search
The trim bench first ran a DC sweep after the transient search. ngspice restarts d_cosim for
a new analysis and stops with "This VVP simulation has already run and can not be reused". The
trim bench now stays in one transient. After done it steps the sensor to -2 mV, ramps it to +2 mV
over 200 us, and post.py fits a line to the output against the gate voltage. The residual is
where that line crosses zero. Run: `signoff sim signoff/baysonde.toml trim --corner tt`.

### Start-up figure read the whole circuit
The startup bench first timed the supply current, which settled 89 us after a 1 us ramp at tt,
against the row's 20 us. The beta multiplier itself settles in 6.8 us. The rest is the gates and
vicm. During the ramp the gates follow the pair's well up to about 1.7 V, and vicm's 4 uA
sink then needs about 80 us to bring them back down to 0.44 V. The row concerns the bias
current, so the bench now reads the beta multiplier's branch current (the drop across R_b over
a copy of R_b) and prints the supply's own settling as supply_settle_us for the record (107 to
185 us over the corners). Run: `signoff sim signoff/baysonde.toml startup --corner tt --at ramp_us=1,1000`.

### Search started before the inputs settled
Because of that slow settling, a search released 40 us after a 1 us ramp kept a wrong first
decision. With 8% skew it ended at code 3 instead of 4 at tt and at code 32 with 11.9 mV left at
ss_cold. 60 us was enough at every corner. We state a minimum rst_n low time of 100 us after the
supply is valid, and the trim and whole benches release rst_n exactly then. Runs:
`signoff sim signoff/baysonde.toml trim_skew --corner tt,ss_cold,ss_hot,ff_hot --at skew=8,-8 --at reset_us=40,60,100,150,400 --at ramp_us=1`.

### Gates not settled differentially at the first decision
The trim bench with 20 samples left 0.382 mV at ss_hot (sample 20), over a whole DAC step of
0.31 mV. That sample ended at code 32 with 0.40 mV of offset. Its gate voltages showed why. While
the gates come down from their well after a 1 us ramp, unequal coupling leaves up to 41 mV between
them at 80 us, and the two 0.42 um gate switches, with the sensor's 1 nF across the gates, return
it with a 14.5 us time constant. The first decisions were taken with 0.4 to 0.8 mV still between
the gates. We widened the switches to 4 um. The difference now stays under 6 mV and is gone by
100 us, and the worst residual at ss_hot fell to 0.167 mV. The off switches leak more at 85 C, so
the gate node's resistance in the pseudo bench now reads 14.7 GOhm there (34 GOhm before). Before finding this we enlarged the DAC
units from 1/8 to 2/16 um, on the guess that unit mismatch at the 31-to-32 carry caused it. That
alone left the worst sample at 0.400 mV, but it halves the unit mismatch, so we kept it. Runs:
`signoff sim signoff/baysonde.toml trim --corner ss_hot`, before and after each change.

### CMFB margin with no external load
With no external load the CMFB loop crossed near 4 MHz and kept 46 degrees at tt (49 at ff_hot).
Above 100 kHz the loop gain flattened at about 5, so only the output capacitance brought it down.
We degenerated the CMFB pair with one 100 um res_high_po unit on each source, which divides its
gm by about 3.3. The DC loop gain is now 7 to 13 and the lower margin 85 degrees (ff_hot, no
load). The output common mode stays within 100 mV of vocm. Run:
`signoff sim signoff/baysonde.toml cmfb`.

### End-code noise from the tail current
After the long stacks, en_1k_nv still read 12.74 nV/rtHz at ss_hot, at codes 0 and 63 alone (code
31 gave 9.4). At an end code the noise bench nulls the DAC's offset with about 5 mV on each gate,
so the pair is unbalanced by about 17% and the tail current's noise turns differential. A
breakdown of .noise at code 0, ss_hot, put 42% of the output noise power in the bias chain (the
nb2 mirror 23%, xpt 6%, R_b 4%, nt 5%), all of it under 0.01% at code 31. The tail line needs the
same treatment as the DAC bias line.

| attempt | change | en_1k_nv at ss_hot |
|---|---|---|
| 1 | long mirror stacks (L=20, two in series), K = 8.75 | 12.74 |
| 2 | pseudo-resistor filter on the tail gates in fold, bypassed while hold is high | 10.22 |
| 3 | the same filter in bias, after the xpt diode, so that it also covers the cascode replica | 9.54 |

We kept attempt 3. Attempt 2 left about 5% of the noise from nb2 and xpt, which reached the pair
through cas_bias. The filter's pseudo-resistor has the gate_bias sizing (2.5/1 um, back to back)
and the tail gates (about 50 pF) are its capacitor. An NMOS bypass driven by dh shorts it while
hold is high, so the tail bias starts as fast as before (startup 11.6 us at ss_hot). The bias
cell gains the port dh for it. Code 31 alone is unchanged. Runs: `signoff sim signoff/baysonde.toml noise` after each attempt.
With the wider gate switches and larger DAC units of the next note the whole configuration
(`signoff run signoff/baysonde.toml`, schematic) reads 7.95 to 9.39 nV/rtHz over the corners,
ss_hot the worst, so the row is met.

### Search started before the stage reached its operating point
At ss_cold after a 1 us ramp the first latch decision (156 us) found cas_bias 31 mV above its value
and the output common mode 358 mV under vocm, with the cascodes in triode. Two nodes were slow. When
the tail source turns on it lifts the gates with the tail node to about 1.65 V, where the NMOS gate
switches no longer conduct, and the 4 uA vicm sink needs until about 115 us to bring vicm and the
gates (about 0.5 nF) back down. The cascode gates (about 180 pF) charge from the 2 uA replica, and
near the end the replica's 20 R_F fold degenerates its diode, so cas_bias then settles with about 18
us. The search moved codes on a stage that was still moving, and the worst trim residual at ss_cold
was 1.3 DAC steps.

We added two start-up branches in bias that work only while hold is high.

| branch | devices | while hold is high | after done |
|---|---|---|---|
| fast cascode replica | ten copies of xpr1, xpr2 and xnr on 2 x R_F, footer, PMOS switch to cas_bias on dhb | 60 uA, cas_bias node about 14 kOhm instead of 143 kOhm | footer off on dh, no current |
| fast input common mode | xrm, xpm and the sink at 10 x, footer, NMOS switch to vicm on dh | 40 uA of pull-down on vicm and the gates | footer off on dh, no current |

cas_bias now comes within 1 mV of its value 24 to 40 us after the supply and the gates within 10 mV
of vicm after 18 to 29 us, so the output common mode has settled about 110 us before the first
decision. At done the dhb switch has opened about 10 ns before cas_fast starts to rise behind the dh
footer (tt). cas_bias is within 3 uV of its final value 100 us after done at every corner, and the
fast branches draw nothing after done (supply 290.38 uA at tt, 290.52 before). These settling times
come from a transient of the parent with the whole bench's stimulus and the bias nodes saved,
outside the benches.

| corner, ramp | out_cm_first_mv | vod_drift_steps | cal_clocks | gain_db | settle_us | supply_settle_us |
|---|---|---|---|---|---|---|
| tt, 1 us | 61.5 (80.1) | 0.0063 (0.0044) | 9 | 39.99 | 9.24 | 24.6 |
| tt, 1000 us | 61.5 (60.4) | 0.0078 (0.0030) | 9 | 39.99 | 0 | 0 |
| ss_cold, 1 us | 27.9 (357.9) | 0.0132 (2.09) | 9 | 40.01 | 7.84 | 32.9 |
| ss_cold, 1000 us | 27.9 (29.6) | 0.0149 (0.0060) | 9 | 40.01 | 0 | 0 |
| ss_hot, 1 us | 40.7 (160.8) | 0.0392 (0.164) | 9 | 39.52 | 13.07 | 25.9 |
| ss_hot, 1000 us | 40.7 (40.7) | 0.0392 (0.0044) | 9 | 39.52 | 0 | 0 |
| ff_hot, 1 us | 105.4 (105.3) | 0.0030 (0.0053) | 9 | 39.68 | 9.83 | 19.7 |
| ff_hot, 1000 us | 105.4 (105.5) | 0.0038 (0.0050) | 9 | 39.68 | 0 | 0 |

The figures in parentheses are the first cut's. The figures are from the schematic, by `signoff sim
signoff/baysonde.toml whole startup --corner tt,ss_cold,ss_hot,ff_hot -j 2` (each bench runs both
ramps). Before the change startup read 6.80, 6.27, 11.63 and 8.53 us and supply_settle_us 155, 123,
94 and 119 us. The fast vicm branch slows the beta multiplier by 1.3 to 2.5 us through its sink on
nb. On the same 20 mismatch samples the worst trim residual at ss_cold fell from 0.352 mV (sample 1,
code 31) with the fast branches held off to 0.152 mV (sample 16, 0.65 step). At ss_hot it stays
0.199 mV (sample 16) either way. Runs: `signoff sim signoff/baysonde.toml trim --corner ss_cold
--samples 20 -j 2`, and the same at ss_hot. The new devices shift the mismatch draw of every later
device, so a sample number names another die than before the change. The 0.322 mV of the earlier run
is from other dice.

### Fast cascode replica off its target
The first fast replica, drawn with nf=10 and nf=20 devices and one wide footer, held cas_bias about
6 mV high at tt during hold, which put the output common mode 67 mV lower than after done. xpf2 had
16 um fingers against 32 um in xpr2 (ratio 10.18), and even at equal finger width the multi-finger
models give a ratio 0.1% off at ss and 85 C (0.5 mV on cas_bias). Each copy is now its own nf=1
instance, an exact 10. The footer drops about 9 Ohm in series with 8.3 kOhm, so the lower five units
of the 2 R_F string are 90.5 um long instead of 90.7. The fast and normal replicas now agree within
0.2 mV at tt, ss_cold, ss_hot and ff_hot (operating point with hold high and the switch held open,
outside the benches). We first matched the footer with an always-on copy at the bottom of the normal
replica. That raised the normal cas_bias by 0.6 mV, moved the output common mode of the ac bench by
7 to 11 mV and the noise at tt from 8.163 to 8.184 nV/rtHz through the CMFB part's current, so we
took it out. Runs: `signoff sim signoff/baysonde.toml whole ac noise --corner
tt,ss_cold,ss_hot,ff_hot`.

### Switch resistance on cas_bias
With a 4/1 PMOS switch the cas_bias node still showed 28.6 kOhm during hold at ss_hot (143 kOhm
without the fast replica), because the switch alone was about 15 kOhm at Vsg 1.24 V. It is now
40/0.5 (13.8 kOhm on the node). Its charge at opening moves cas_bias by under 0.3 mV, which is gone
100 us after done. Run: small-signal impedance of cas_bias at 1 kHz in an operating point with hold
high at ss_hot, outside the benches.

### Wide devices outside the model bins
A single 1800 um pfet for the fast vicm diode stopped ngspice with "could not find a valid
modelname". The kit bins by total width up to 1010 um, whatever nf is, so the diode is two halves.

### Fast vicm branch off its target, and the beta multiplier slowed
With an L = 2 diode at the pair's W/L and a single L = 10 sink, vicm_fast sat 5 to 11 mV under vicm,
because the sink ran 4% over ten times the reference and the short diode needs less Vsg. A sink of
two 64/10 devices in series fixed the ratio, but its gate area on nb slowed the beta multiplier to
17.2 us at ss_hot (startup, limit 20 us). The sink is now two 33.3/5 devices in series (4% wider for
the short stack) and the diode halves are 765 um wide, which puts vicm_fast within 5 mV of vicm and
startup at 13.07 us at ss_hot. Runs: `signoff sim signoff/baysonde.toml startup --corner
tt,ss_cold,ss_hot,ff_hot`, and operating points with hold high.

### Search settling at ss_hot limited by the output pole
search_settled was missed at ss_hot. Before the CMFB rework it read 0.0392 step after either ramp
against 0.02. The worst decision is the second one, 10 us after the 16-step move to code 48. With
cas_bias from an ideal source at its hold value (a diagnostic deck, never in the IP) the figure was
0.031 step, so a settled bias alone could not meet the row. The 0.0044 step of the first cut after
the 1000 us ramp came from the slow cas_bias, whose recovery made vod peak just inside the window.
The start-up work on cas_bias went through these runs, all `signoff sim signoff/baysonde.toml whole
--corner ss_hot`:

| change | ss_hot vod_drift_steps |
|---|---|
| multi-finger fast replica, 4/1 switch | 0.066 |
| unit copies, 4/1 switch | 0.054 |
| unit copies, 40/0.5 switch | 0.040 |
| trimmed footer and the vicm sink | 0.039 |
| ideal cas_bias, diagnostic only | 0.031 |

After the CMFB rework and the move of vocm to 0.57 of the supply the same command read 0.0481
(1 us ramp) and 0.0492 (1000 us ramp), with vod per code 29.9 mV. The second decision drifted
1.44 mV, the third (8-step move to code 40, vod 246 mV) 0.53 mV or 0.018 step.

#### Cause

The search was close to the limit even for a linear stage. At code 32 a small differential step
settles with the 1.2 us of the output pole, and a 16-step move with that time constant still drifts
0.017 step over the last 2 us. At code 48 vod is 478 mV, and the two devices that carry the outputs
share only 0.50 V between them (ftp less foldn less vod). The low output sits 151 mV above foldn,
where the weak-inversion cascode xncn leaves saturation: its gds rises from 2.6 to 14.1 uS and its
drain capacitance from 0.25 to 7.5 pF, most of it to cas_bias. The fixed top source on the high
output (xptp) keeps 110 mV above its vdsat, but its drain capacitance already rises from 0.11 to
1.1 pF. A small differential step (9 mV) at code 48 then settles with 1.62 us when the output common mode,
cas_bias and top_bias are held, and with them free the common mode (through the CMFB integrator),
cas_bias and top_bias add a tail of about 3 us. These figures are from operating points and
small-step transients of the parent at code 48 with hold high, in scratch decks made from the whole
deck at ss_hot.

Three diagnostics ruled out the bench and single nodes. With the time step held under 50 ns the
figure was 0.0478, with the output common mode held by an ideal loop 0.0445, and with cas_bias held
by an ideal source 0.0592 (scratch copies of the whole deck at ss_hot).

#### Attempts

Runs marked scratch are copies of the whole deck at ss_hot with the parent edited, and the others
are the bench.

| attempt | change | run | ss_hot vod_drift_steps |
|---|---|---|---|
| 1 | vocm at 0.59 of the supply | scratch | 0.0423 |
| 1 | vocm at 0.61 of the supply | scratch | 0.0037 |
| 2 | trim_fsm gives the 16-step move two clocks, done still on the ninth edge | scratch | 0.0192 |
| 3 | search load of 8 units across the outputs while hold is high, 4/0.5 switch | scratch | 0.0055 |
| 4 | search load of 4 units, 4/0.5 switch | scratch | 0.0023 |
| 4 | the same with an 8/0.5 switch | bench | 0.00088 (ss_cold 0.0219) |
| 4 | the same with a 16/0.15 switch, kept | bench | 0.00017 |

A higher vocm moves the problem to the top source. At 0.61 the high output's top source adds 2.7 pF
and the low cascode still 2.2 pF, the common mode falls 16 mV during the move, and the small figure
comes from two tails of opposite sign that cancel at this corner. We kept vocm at 0.57.

In attempt 2 the latch first fires in the clock after the synchroniser (the idle clock is dropped)
and is gated off in the clock after the 16-step move, so that move settles for 30 us. The second
decision then read 0.0005 step, but the third, an 8-step move with 10 us, read 0.0192. That is no
margin, so trim_fsm stays as it was.

The search load is the fix. While hold is high a chain of four load units with a PMOS switch in
the middle (xrsp0, xrsp1, xpsw, xrsn1, xrsn0 in fold) sits across the outputs. It about halves
the differential load, so the output pole is about twice as fast and a 16-step move swings vod only about
265 mV. At code 48 the low cascode then keeps about 0.26 V. The load carries no current when vod
is zero, so the code at which the latch flips does not move. The switch opens at done with hold.

The 8/0.5 switch failed at ss_cold. The switch sits at the output common mode with only
about 1 V between its source and gate, which is the threshold of an l=0.5 pfet at ss and -20 C. It
took half of vod, and its resistance followed the common mode, so the CMFB integrator's slow tail
reached vod (0.0219 at ss_cold, `signoff sim signoff/baysonde.toml whole --corner
tt,ss_cold,ff_hot,ss_hot_reslow -j 2`). A 16/0.15 device is about 3.4 kOhm there. It is held off
with its gate 0.7 V above its source, so the leakage of minimum-length pfets does not apply.

During the search the vod per code falls by the same factor (16.1 mV at ss_hot and 12.8 mV at
ss_cold). The latch offset therefore counts for more in steps. The worst latch sample (3.20 mV at
ss_cold) is 0.25 of a search step there. The locked latch_offset row was derived from the full
gain, so two project rows now hold the latch against the search's own step: search_step (at
least 10 mV of vod per code) and latch_offset_search (at most 5 mV, 20 samples). The whole bench
no longer prints an offset before trim, because with the search load closed its gain is unknown
there. The dac bench prints it instead as offset_before_mv, the input offset midway between codes
31 and 32 with hold low, on the circuit without mismatch.

The switch first had its n-well on its own source node. After done, with the switch open, that
node follows outp and the drain follows outn, so for one sign of a large vod (about 0.5 V, hot)
the drain junction opens into the well, and with it a vertical PNP into the substrate. The well
is now on cm_sense, which sits at the common mode of both ends, so neither junction opens before
the outputs reach the rails and the switch still has no body effect while closed.

Figures after the change, from the schematic blocks with the extracted core, `signoff sim
signoff/baysonde.toml whole --corner ss_cold,ss_hot -j 2` and the same for tt, ff_hot and
ss_hot_reslow (each row at the 1 us and the 1000 us ramp):

| corner | vod_drift_steps, 1 us / 1000 us | out_cm_first_mv | cal_clocks | gain_db | step_out_mv |
|---|---|---|---|---|---|
| tt | 0.00011 / 0.00011 | 0.62 | 9 | 40.12 | 14.78 |
| ss_cold | 0.00062 / 0.00061 | 0.91 | 9 | 40.16 | 12.78 |
| ss_hot | 0.00017 / 0.00008 | 0.23 | 9 | 39.71 | 16.11 |
| ff_hot | 0.00012 / 0.00012 | 0.95 | 9 | 39.80 | 16.55 |
| ss_hot_reslow | 0.00073 / 0.00073 | 0.30 | 9 | 39.67 | 16.27 |

The ac, cmfb and noise figures are those of the parent before the change, except that the -3 dB
point falls by 0.7% to 0.9%, from the capacitance of the open search load (`signoff sim
signoff/baysonde.toml ac cmfb --corner tt,ss_cold,ss_hot,ff_hot,ss_hot_reslow -j 2`, and noise at
tt and ss_hot, run on both versions).

| figure | tt | ss_hot | five corners |
|---|---|---|---|
| gain_db | 40.12 | 39.71 | 39.67 to 40.16 |
| f3db_khz | 158.1 (159.3 before) | 131.3 (132.4 before) | 131.3 to 175.7 |
| out_cm_error_mv | 0.68 | 0.35 | 0.35 to 0.94 |
| pm_deg, lower of no load and 10 pF | 85.8 | 100.5 | 80.0 (ss_cold) to 100.5 |
| en_1k_nv, worst code | 7.10 | 8.20 | |

The supply current at tt stays 298.8 uA, the DAC span 8.82 mV at tt and 7.54 mV at ss_cold, and
startup 5.4 us at tt and 10.5 us at ss_hot (supply, dac and startup benches at those corners).
With 20 mismatch samples the worst trim residual is 0.163 mV at ss_cold and 0.202 mV at ss_hot
(sample 14), and trim_skew at ss_hot reads at most 0.180 mV (-8%, 1 us ramp), all against 0.4 mV
(`signoff sim signoff/baysonde.toml trim --corner ss_cold,ss_hot --samples 20 -j 2` and
`signoff sim signoff/baysonde.toml trim_skew --corner ss_hot -j 2`). These were not rerun on the
parent before the change.

The figures above were made on the circuit before the CMFB part was enlarged (section Output
common mode under mismatch). With both changes together, and the switch's well on cm_sense,
`signoff sim signoff/baysonde.toml whole --corner C -j 2` gives:

| corner | vod_drift_steps, 1 us / 1000 us | out_cm_first_mv | step_out_mv | gain_db |
|---|---|---|---|---|
| ss_cold | 0.00081 / 0.00078 | 1.40 | 12.78 | 40.16 |
| ss_hot | 0.00010 / 0.00022 | 1.61 | 16.11 | 39.71 |
| ss_hot_reslow | 0.00160 / 0.00157 | 1.68 | 16.28 | 39.68 |

### Output common mode at the first decision at tt and ff_hot
out_cm_first_decision is missed at tt (61.5 mV) and ff_hot (105.4 mV) after either ramp. The stage
has settled by then, and the figure is the static output common-mode error of the ac bench (54.7 and
99.4 mV) shifted up by 6 to 9 mV while hold is high (half-step unit on, DAC filter bypassed). It
follows the CMFB range and not the start-up.
After the repair under "Output common mode under mismatch" the whole bench at tt reads 1.31 mV
after either ramp (`signoff sim signoff/baysonde.toml whole --corner tt -j 1`). ff_hot was not rerun.

### Output common mode lost hot at 1.7 V
At ss_hot_reslow the output common mode sat 206 mV under vocm and the gain fell to 24.3 dB, at
ff_hot at 1.7 V it sat 174 mV under (30.6 dB), and even tt was 55 mV above (ac bench, `signoff
sim signoff/baysonde.toml ac --corner ss_hot_reslow`, and the same with `--corner ff_hot --at
vdd=1.7` and `--corner tt`). There were three causes. The CMFB tail had 68 mV across it and was in
triode. The NMOS stack that sank the top_bias diode current was in triode at every corner, because
the diode put top_bias at 0.26 to 0.35 V, so the fixed part did not follow the cascode current.
And the loop's DC gain of about 12 turned what imbalance remained into tens of millivolts. The
previous section describes the fix. The same bench now reads 0.36 mV and 39.68 dB at
ss_hot_reslow, and 0.38 mV and 39.64 dB at ff_hot at 1.7 V.

### Mirror ratio set by a narrow finger
The first integrator mirrored a 0.84 um device from an 8 um diode. The narrow device's threshold is
lower, so its ratio came out near 1/3 instead of 1/9.5, and the output common mode sat 250 mV above
vocm at tt. With the diode split into 1 um fingers and a one-finger copy the ratio was right at tt
but 1/8.9 instead of 1/8 at sf_hot_lv, where the common mode sat 55 mV low (operating points of the
parent at each corner). The integrator now compares a one-finger copy of each side of the pair, so
a corner that moves the finger ratio moves both copies alike, and every other copy is whole
fingers of its diode. The error fell to about a millivolt.

### Fixed part mirrored from the CMFB bias
The first fixed-part bias took its current from cmfb_bias, the copy of the beta multiplier's
PMOS. Over tt, the four other locked corners and 16 crossings the CMFB part then carried 3.1% to
9.0% of the cascode current. With the sink fed from tail_raw, the tail diode that also feeds the
cascode replica, the range is 4.0% to 8.7% (operating points of the parent at each corner), so we
kept that.

### DC sweep lost in output saturation
The dac bench at tt failed with "no rising zero crossing" (`signoff sim signoff/baysonde.toml dac
--corner tt`). At code 0 the sweep starts with the outputs saturated, where the fixed part and the
cascodes pin them and the loop has no authority. In the first version the proportional path
sourced its current into cmfb_ctrl, and when the integrator sank less than that, cmfb_ctrl jumped
to vdd. Newton, gmin stepping and source stepping all failed at -14 mV, and the sweep went on from
a false state with both outputs and cas_bias at vdd. We folded the proportional path through an
NMOS mirror so that every current into the CMFB diode is a sink. The sweep then failed at -8 mV,
with the integrator run down to vss, and the weak NMOS clamp on vint fixed that. Note that the dac
sweeps still need gmin stepping at many points (233 notes in the log at tt, 125 before this
change), as they did before with the DAC filter nodes.

### Integrator windup at power-up
After a 1 us ramp at ss_cold the cascode gates come up late and overshoot (cas_bias 1.34 V at
120 us against 1.155 V), so the outputs sit near a rail for about 160 us. With no upper clamp the
integrator ran to 1.6 V, the output common mode then overshot by 490 mV and settled only 300 us
after the ramp (power-up transient of the parent with hold high, no FSM, scratch deck). The PMOS
clamp holds vint under about 1.1 V, and the common mode now settles about 200 us after the ramp,
as soon as cas_bias does. The whole bench at ss_cold after a 1 us ramp still reads
out_cm_first_mv = 441 mV (`signoff sim signoff/baysonde.toml whole --corner ss_cold -j 2`), which
is the late cas_bias and is left to its start-up branch. After a 1000 us ramp it reads 0.92 mV,
and at ss_hot_reslow 0.14 mV.

### Integral corner against the loaded margin
With 8 pF on vint and 5 kOhm under xnint the integrator's corner came close to the loaded
crossover at cold, and pm_deg fell to 60.2 degrees at fs_cold_reslow_lv (`signoff sim
crossings/crossings.toml cmfb --corner fs_cold_reslow_lv`). 10 pF and 15 kOhm give 71.9 degrees
there, and the common mode settles as fast as before.

### Figures too small for the unit check
With the common mode held within a millivolt, signoff reported out_cm_error and out_cm_first
as not measured, taking figures such as 0.94 mV for values printed without their unit prefix. The
ac and whole benches now list those figures in as_printed, in signoff/baysonde.toml and
crossings/crossings.toml.

### Output common mode under mismatch
With mismatch the output common mode strayed from -19.6 to +57.4 mV at ff_hot and from -20.6 to
+19.0 mV at tt (20 samples, `signoff sim signoff/baysonde.toml ac --corner ff_hot --samples 20 -j
2`, and the same at tt). There were two causes. The CMFB part then needed about 2.5 uA, and the
proportional path alone sinks about 1.3 uA from the CMFB diode, so a sample whose fixed part ran
0.5 uA rms high left the integrator nothing to take away (cmfb_part_ua fell to 1.20 uA at the
+57 mV sample). And the integrator's 1/1 PMOS copies mismatched their loads by about 13%, which
is 9 mV rms on its own. We cut the fixed part to 34.6 uA (xptc 27.3/8), so the CMFB part carries
about 4 uA, and made the pair's loads, xpfast and the copies 4 um long, with an 8/8 NMOS mirror.
The three locked corners above now stay within 9.7 mV over 20 samples. To keep the noise, the
CMFB part's resistors went from 30 to 45 kOhm (en_1k_nv 7.07 at tt and 8.18 at ss_hot, against
7.10 and 8.20 before, `signoff sim signoff/baysonde.toml noise --corner tt,ss_hot -j 1`). xnint is
16/8 so that vint stays low, as explained next.

### Stacked integrator copies
The first fix built each copy as four 4/1 devices in series, meant to keep the 1/16 ratio. The
stack carried about 20 nA, near 1/100, because its fingers see little drain voltage and lose the
short-channel boost that the 1 um diode fingers get. The PMOS clamp leaks 10 nA hot at fs, so at
fs_hot_lv it set the balance, and the same deck landed at -7.8 or -34 mV depending on the path
that gmin stepping took (`signoff sim crossings/crossings.toml ac --corner fs_hot_lv`, and an
operating point of that deck). One long finger as the copy, with loads of the same length,
carries 0.24 uA there, and the wider xnint keeps vint and the clamp's leak lower. fs_hot_lv now
reads 3.7 mV.

### Sign-off run over 30 minutes
The clean-clone CI run at e612045 took 2372 s, 1000 s of it in the spec group's ngspice runs past
what eight cores can overlap. Reading the run folders showed two causes. In the dac and noise benches
every point of each DC sweep fell back to gmin stepping (310 s and 220 s a corner), and the 140
power-up transients of trim and trim_skew took 82 to 85 s each on the default sparse solver. With
`.options itl2=400` the dac run at tt took 30 s against 338 s, and with itl1 and itl2 at 400 the
noise run took 44 s, with the same figures to five digits. KLU ran the trim transient at tt sample
1 in 41 s against 65 s, with the same residual (0.101683 mV), and whole at ss_hot in 97 s, with
vod_drift_steps 0.00016 against 0.00010 and the other figures within 0.15 mV. KLU is set for the
power-up transients only, because in the dac bench's DC sweep it settled on a dead operating point.
Runs: copies of the CI run folders under /tmp, then `signoff sim signoff/baysonde.toml trim
--corner ss_cold --samples 20` (worst 0.164092 mV, as in CI), dac at ss_cold and noise at ss_hot.

### Stand-in model with no operating point
The first logic bench run stopped with outp at nan before the transient started. The stand-in
limits vod with a tanh whose width follows the supply, and the first Newton step, with every node at
zero, divided by zero. The width now has a floor of 0.1 V, and the bench runs 148 searches with no
failure (`signoff sim signoff/baysonde.toml logic --out /tmp/logic_run`).

### Latch clock timed from the wrong edge
The first flow run left -9000 ns of setup slack on latch_clk, and repair_timing could not fix it.
latch_clk is clk gated by running, so it rises on the falling edge of clk, but its output budget
counted from the rising edge. Its budget is now given against the falling edge (-clock_fall),
which keeps running's own path 1 us ahead of that edge. With a minimum of 0 the fast corner then
missed hold by 0.05 ns, because the gate on clk is quicker than the tree to the registers. Nothing
captures latch_clk, so its edge may lead by up to 1 us. Run: `bash flow/run.sh`, with slack.tcl on
the routed design.

### Model bench's gate sweep with the outputs held
The first model bench held the outputs together with a floating source, so that the CMFB kept the
common mode and the short's current was the stage's output current, and it copied the folding and
load units with B sources on v(xdut.foldp) and v(xdut.vocm). Every point of the gate sweep then fell
back to gmin stepping, and seven points took 95 s at tt. Even without the short, the B-source copies
alone forced gmin stepping at each point. The gate sweep now leaves the outputs free (they
saturate at the sweep's ends, which the fold currents do not mind), the output short is a 1 F
capacitor that acts in the ac run only, and the resistor units are swept in a deck of their own.
The bench now takes 107 s at tt. Runs: `signoff sim signoff/baysonde.toml model --corner tt`, and
its blocks deck by hand with rusage.

### Model at 27 C at the hot and cold corners
model_agreement missed at ss_hot (1.48 dB) and ss_cold (1.53 dB) in the first runs, with the model
above the transistors when hot and below them when cold. The model decks had no .temp, so ngspice
ran them at 27 C and $vt in the tanh law was that of 27 C, while n came from a fit at the corner's
temperature. The model decks now set the corner's temperature, and the error is 0.05 dB at both.
Runs: `signoff sim signoff/baysonde.toml model --corner ss_hot` and `--corner ss_cold`.

### THD of the transistors at ss_hot
`make thd` at 063ffee gives -59.3 dB on the transistors at ss_hot (HD2 -65.5 dB, HD3 -60.5 dB),
above the -60 dB that the thd row sets for the model, against -69.8 dB at tt. The model gives -89.9
dB at the same corner. Its tanh law puts the pair's own HD3 near -90 dB at this swing, so the
distortion comes from the fold and the outputs at 1.7 V and 85 C, and the model does not describe
it. The cause within the fold has not been traced yet, and nothing has been changed. Run: `make thd`
(thd bench of model/records.toml at tt and ss_hot). At bc81175, on the merged extraction, `make thd` gives the
same figures to 0.1 dB.
The cause is the output conductance of the cascode, top sources and DAC stack, which moves with
the output voltage (Verilog-A model, Output conductance). The model now carries it and reads -59.91
dB at ss_hot (thd bench). The output stage itself is unchanged.

### Sign-off run over 30 minutes again
The clean-clone CI run at 9623816, the first with the model, logic and flow, took 2741 s. A local
`signoff run signoff/baysonde.toml` at 9623816 spent 48.6 min in the spec group (with other runs
on the machine) and 283 s in the faults. Its run folders showed the 140 power-up transients of trim
and trim_skew at 90 to 200 s each, and the dac and noise benches at 9 to 11 min a corner. The
extracted core held 1086 devices, one for each finger of the pair, against 168 in the schematic.
With rusage, the trim transient at tt took 87 s in ngspice on that netlist and 14 s with the core
as schematic, over the same 2700 time points. Two changes:

- The core is now extracted by our own script (layout/extract.tcl): Magic with signoff's settings on
  a flattened copy, with `ext2spice merge conservative`, so that the 944 parallel fingers and
  dummies become four devices. The kit scales mismatch by 1/sqrt(l w mult), and ngspice's m leaves
  mult at 1, so layout/merged_netlist.py gives each merged device both mult and m. signoff/core.toml
  names the netlist as extracted, and its LVS matches it against the schematic (172 devices) beside
  the layout; the wiring capacitance is Magic's 34172 fF. Flattening matters: extracted as drawn
  in its subcells, the pair's n-well lost its 19.4 pF to the substrate. The trim transient at tt
  takes 19 s, with the same residual (0.11906 mV). At ss_hot over 20 samples the worst residual is
  0.2097 mV (sample 14) against 0.1977 mV before, as the pair's mismatch is now one draw for the
  merged device instead of one per finger.
- ngspice lowers trtol from 7 to 1 when a circuit holds an XSPICE A device. The trim and whole decks
  set xtrtol=7, which takes the trim transient at tt from 4156 to 2700 time points, with the same
  residual to five digits. In whole at tt every figure is unchanged except vod_drift_steps, which
  reads 0.00042 against 0.00020 after a 1 us ramp: the drift figure's numerical floor, against a
  limit of 0.02.

With both, `signoff sim signoff/baysonde.toml dac --corner tt` takes 92 s against about 600 s, and
the model bench at tt 41 s against 167 s. Runs: copies of the local run folders with rusage, and
`signoff sim signoff/baysonde.toml trim --corner tt --samples 0` and `whole --corner tt` on each
netlist and setting. The clean-clone CI run at 93e6263 then took 699 s: 466 s in the baysonde
spec group and 79 s in its faults; the checks of signoff/core.toml add up to 221 s.

### Stretch noise at ss_hot
noise_stretch read 8.18 nV/rtHz at ss_hot (worst of codes 0, 31 and 63), against 8. A breakdown of
.noise at ss_hot, code 32, schematic, gave the pair 57% of the output noise power, the cascodes 12%,
the fixed top sources 11%, the folding resistors 11% and the DAC 5%. Each attempt was run with
`signoff sim signoff/baysonde.toml noise --corner ss_hot`, core extracted.

| attempt | change | en_1k_nv at ss_hot |
|---|---|---|
| 1 | top-source degeneration doubled (xrtp, xrtn 7.3 kOhm; xrtop in the replica likewise) | 8.018 |
| 2 | four folding units a side instead of five, R_F up by 25%, with the replicas in bias | 7.799 |
| 3 | cascodes at l=20 instead of 10, with their replicas xnr and xnf in bias | 8.095 |
| 4 | attempts 1 and 3 together | 7.921 |

Attempt 2 met the row, but the dac bench then lost its operating point at tt: in the sweep at code
0 the point at -1 mV fell back to gmin stepping and landed on vod = 0, so no span was measured
(`signoff sim signoff/baysonde.toml ac dac cmfb --corner tt,ss_cold,ss_hot,ff_hot,ss_hot_reslow`).
The higher fold node also takes output swing. Attempt 4 held every other row at the five corners
(noise 6.49 to 7.92, gain 39.40 to 40.08 dB, residual offset 0.2147 mV at most over 100 samples;
`signoff sim` of ac, dac, cmfb, noise, whole, startup, supply, pseudo, trim with `--samples 20` and
trim_skew), but `make thd` on it gave -63.0 dB at tt and -50.2 dB at ss_hot on the transistors, HD3
the largest. On their own at ss_hot (`signoff sim model/records.toml thd --corner ss_hot`), attempt
1 gives -51.1 dB and attempt 3 -57.0 dB, against -59.3 dB before: the degeneration's 0.26 V leaves
the fixed top sources too little headroom at the positive peak, and the longer cascodes lower their
gm and so alpha (0.75 to 0.77 against about 0.79), which also cuts the gain's lowest figure from
39.64 to 39.40 dB. We took attempt 4 out: 2% of noise on a stretch row does not pay for 9 dB of
distortion. noise_stretch stays unmet at 8.18 nV/rtHz, on signoff/pending, with these four
attempts as its record.

### Datasheet script on the model's records
The first `make datasheet` with the model's records stopped on build/model/noise_spectrum.csv: the
noise plot skipped one line where the file has a note and a header, and it scaled the density,
already in nV/rtHz, by 1e9 again. The same script left out of the results table any row with no
value in the run. Both plots now read the records by their column names and refuse a file that is
missing, garbled or empty, each records plot names the commit that `make records` ran at, and a
row with no value is listed as such. Run: `make datasheet RUN=.../build/signoff/baysonde` on the
clean-clone CI run of 93e6263.

### Source stubs across the other net's jog
The first extraction of the drawn fold put both top sources on one source node: the stub from
xrtn's lower end ran under the ftp jog at the height of row 0's ftp track, and the jog's via2
joined them. The ftn jog now runs left of the degeneration units, so neither stub crosses the
other net's jog, and the stubs sit below row 0's gate line whatever the units' length. Run:
`make build`, build/layout/fold_merged.spice.

### Minimum-length switch in the row procedure
DRC of the first fold failed at xpsw (l=0.15): its gate strip came out 0.11 um wide between the
stripes (met1.1), and 0.4 um vias on stripes 0.44 um apart broke the m1 spacing (met1.2). Vias
flush with the m3 edges also failed m3.4 in KLayout. The gate strip now runs under the stripes'
ends, vias are 0.26 um wide where the finger pitch is under 1 um, and every via2 is set 0.1 um
inside its m3. Run: `signoff run signoff/fold.toml --only drc,lvs`.

### Benches probing devices inside the fold
With the fold extracted, the ac bench (alpha, cmfb_part_ua) and the model bench (cascode currents in
its gate sweep) stopped with "no such device or model name m.xdut.xfold.xncp...", because the
extracted devices carry Magic's names. The ac bench now prints only its gain, bandwidth and output
common mode, and alpha comes from the model bench. The model bench puts a 0 V source in each fold
node between core and fold in its own copy of the parent and reads the pair's currents there. On
the schematic fold it gives the recorded parameters to every printed digit (tail 162.16 uA, n
2.2483, alpha 0.8222, gain_error_db 0.0508 at tt). Run: `signoff sim signoff/fold.toml ac --corner
tt`, then the model at tt on a copy of signoff/baysonde.toml without the fold's layout key.

### Output sweep in a false operating point at tt
The first output sweep held both outputs with sources through 1 mOhm and held cmfb_ctrl at its
operating level, so that the CMFB parts carried a fixed current. It ran at ss_hot, but at tt the
sweep's first point failed gmin and source stepping and settled with cas_bias at vdd and hundreds
of microamperes in the outputs, and the bench stopped on the fitted conductance (-697 uS against
0.908 uS). Driving the outputs through 1 Ohm or 1 kOhm failed the same way with cmfb_ctrl held
or free, and 30 kOhm failed with cmfb_ctrl held. Through 30 kOhm with the CMFB working the sweep
converges, and the CMFB's share is taken out through cmfb_ctrl (Output conductance). At ss_hot the two ways give the same slopes and
curvatures within 2%. Runs: `signoff sim signoff/baysonde.toml thd --corner tt`, then the swing deck
by hand with each variant.

### THD bench's operating point at tt
The transistors' THD at tt read -44.9 dB with a tone of 4e-6 mVpp. The deck's operating point had
failed gmin and source stepping from scratch, with the gates, which hang on the pseudo-resistors
alone, near 0.22 V and cas_bias near vss. The ac point then gave a wrong tone amplitude, and the
transient started from another state with no gain. ngspice printed no error, and the bench read
past it, since it let every line about source stepping through. The deck now gives the gates a
nodeset at vicm from the block decks and the operating point converges at tt (-70.12 dB). A failed
source stepping now fails every deck of the model bench, and a tone more than 2% off 0.5 Vpp
fails the thd bench. The figures at ss_hot did not move. Runs: `signoff sim signoff/baysonde.toml
thd --corner tt` and `--corner ss_hot`, before and after.

### Output stage rescaled for linearity
The output stage was rescaled to lower the transistor THD: ten folding units a side, a tail of
196 uA, fixed top parts of 360/10, vocm at 0.53 of the supply, and a CMOS switch on cas_bias.
Most attempts were judged first by a scratch deck, not kept, that sweeps the gates in DC at code
32 and takes the harmonics of a 0.5 Vpp output from the swept curve. On today's circuit it reads
-59.3 dB at ss_hot and -55.4 dB at ss_hot_reslow, as the transient thd bench does. Six failures
were met on the way.

Scaling the fold by 1.4 (seven units, cascode and fixed top part at 1.4 times their current) lost
the output common mode at ss_hot_reslow: the outputs sat at 0.58 V against vocm at 0.969 V and the
cascodes were in triode. The DAC's 6.5 uA a side does not scale, so the CMFB part had to carry
about 8 uA and ran out of range. Sizing the fixed part as the cascode current less the DAC's
share less 4.1 uA held the common mode, and the final circuit leaves the cascode current as it was.

A cascode replica at 1/40 of a side (8/8 PMOS from the tail diode) ran the cascodes 8% above their
design current. The CMFB part then ran out of range: at tt cmfb_ctrl sat at 0.11 V with the output
common mode 84 mV under vocm, and at ss_cold the outputs fell to 0.32 V. The likely cause is the
8 um device's narrow width, which moves its threshold against the 40 um tail diode as in "Mirror
ratio set by a narrow finger"; it was not traced further. The replica now stays at 1/20 with
today's 16/8 PMOS (39.2/8 for the pair's share), and its resistor chain is two units in series,
20 x R_F with ten units a side.

With vocm at 0.51 of the supply, the dac bench at tt read span_down_mv = 4.74 against span_up_mv =
8.44 (`signoff sim signoff/baysonde.toml dac --corner tt,ss_cold`). Its DC sweep at code 0 fell onto
a false state at -10 mV, with cas_bias at 1.787 V and the fold nodes near 1.05 V, and came back
only at +3 mV. An operating point at each input puts the circuit's own null at 8.37 mV. The
filtered tail_bias is held only by its pseudo-resistors while hold is low, so a sweep point that
falls back to source stepping can land with tail_bias low. At 0.53, 0.55 and 0.57 the same sweep
stays on the right branch (null at 8.436 mV, ngspice on copies of the bench's deck), so vocm is
0.53.

Cascodes of 2 x 1000/10 a side and fixed top parts of 720/20 doubled the gate capacitance on
cas_bias and top_bias. After a 1 us ramp at ss_cold the whole bench then read out_cm_first_mv =
292.7 and vod_drift_steps = 0.188 (`signoff sim signoff/baysonde.toml whole --corner ss_cold`).
A power-up transient of the parent with hold high (scratch deck, not kept) showed top_bias
reaching its value near 80 us instead of 40 us, and the CMFB integrator winding up meanwhile. The
cascodes went back to 1000/10, which costs about 0.6 dB of THD at ss_hot_reslow, and the top part
became 360/10, which has the W/L of 720/20 and the same THD in the DC sweep, with a quarter of
its gate area.

With those sizes the same bench still read out_cm_first_mv = 59.0. cas_bias now settles near
0.92 V at ss_cold instead of 1.15 V, and the PMOS switch from cas_fast, with its gate at 0 V and its
well on vdd, barely conducts there, so cas_bias trailed cas_fast by about 20 us. The switch is now
a CMOS pair, and the PMOS sits in its own n-well on cas_fast. The bench then reads 1.82 mV at
ss_cold and 2.65 mV at ss_hot_reslow after either ramp (`signoff sim signoff/baysonde.toml whole
--corner ss_cold,ss_hot_reslow`).

The thd bench at tt on the merged extraction stops with "timestep too small": the operating point
of its ac run lands on the same false state (gain 3e-8, tone amplitude 7.9e6 V). Today's circuit
does the same in that deck. THD at tt is therefore taken from model/records.toml as committed,
which simulates signoff's own extraction of the core, and from the schematic.
That false state is explained, and the benches now avoid it, under "False operating point with
hold low".

### MSB cascodes in triode
At ss_cold and code 32 the bit-5 steering switch (1/0.5 um) carried the bit's whole 4.0 uA and
needed 1.327 V of Vsg, which lifted uc5 to 1.33 V. Every bit-5 cascode was left with 46 mV of Vds
against 110 mV of Vdsat, and the dac_cas sink (xnd2a, xnd2b) sat in triode because the diode xpd2
wanted 1.53 V of Vsg. A probe deck on the schematic at the null of codes 0, 31, 32 and 63 showed
it. Each unit now has its own pair of unit switches (0.42/0.25 um), so every bit drops the same 82 mV
at ss_cold and 9 to 24 mV at the other corners, with vocm at 0.57 of the supply. dac_cas comes from a replica of the unit and its
cascode (15 units in triode under a cascode copy at 12 times a unit's current) into a low-density
sink copied from cmfb_bias. With the probe on the schematic the least cascode margin is 169 mV
(ss_hot_reslow), the least unit margin 123 mV (ss_cold) and the sink keeps at least 129 mV. These
figures are from the schematic, before the layout had the unit switches and before the sink moved
off cmfb_bias (see DAC switches and cascode bias).

### Switch vias short of their enclosure
The first drawing of the switch array put 0.3 um squares of via1 on the drains and 0.3 um tall
vias on the gate collectors. `signoff run signoff/core.toml --only drc,lvs` passed LVS and failed
DRC: 128 of KLayout's m2.5 (m2 enclosure of via1 on two adjacent edges, 0.085 um), 512 of Magic's
met2.5 and 1024 of its via.5a. A 0.3 um via leaves 0.075 um beside its 0.15 um cut. The drain vias
are now 0.32 by 0.4 um and the collector vias 0.4 by 0.32 um, and both decks find nothing.

### Margin bench slow under signoff's settings
The margin bench at tt took 143 s of CPU a run in `signoff sim`, and 12 s when its deck was run by
hand. signoff's start-up file sets ngbehavior=hsa, and with it most points of the four DC sweeps
fell back to gmin stepping (141 notes in the log against 28). The sweeps now take 4 mV steps
instead of 1 mV: 42 s at tt with the start-up file, and the same margins to 0.01 mV. The interpolated
null leaves under 0.3 mV of vod, against the bench's 5 mV check. Runs: ngspice on copies of the run
folder's deck with SPICE_USERINIT_DIR on signoff's start-up file, at both steps.

### Top-source bias after the tail diode was split
With the tail diode xpt in five 8 um fingers and xptc still one 27.3 um finger, the fixed top parts
fell 5.7% against the cascodes (25.13 uA against 26.66 uA at ss_cold), and the CMFB parts could
not make it up. At ss_cold cmfb_ctrl sat at 73 mV and the outputs at 0.71 V against vocm at 0.90 V
(an operating point of the parent on the schematic with hold low, scratch deck). xptc is now
27.8/8 in three fingers, so its fingers are near xpt's, and the fixed part carries 26.72 uA there.
The CMFB part then carries 3.81 to 3.91 uA a side at tt, ss_cold, ff_hot and ss_hot_reslow, against
4.66 to 5.20 uA on the circuit before the split, because the cascode replica's 16 um PMOS no longer
carries 2.4% more than its share. The same deck gives the tail 198.6 uA at tt against 198.0 uA.

### False operating point with hold low
The dac and thd decks and the model bench's output sweep could settle on a state with tail_bias
low. We caught it in the sweep of the output conductance at tt (`signoff sim
signoff/baysonde.toml model --corner tt --schematic`, on the circuit of c778cc3): one point of the
sweep failed Newton, gmin stepping and source stepping, ngspice fell back to its transient
operating point, and from there every point of the sweep sat in the state below. The beta
multiplier was at its design point throughout (nb 0.861 V, st 5 mV), so the start-up had nothing
to act on.

| node | design state | false state |
|---|---|---|
| tail_raw | 0.590 V | 0.590 V |
| tail_bias | 0.590 V | 0.361 V |
| ftm, between the pseudo-resistor halves | 0.590 V | 0.247 V |
| cas_bias | 0.935 V | 1.793 V |
| fold_rep | 0.307 V | 1.091 V |
| foldp, foldn | 0.304 V | 1.04 to 1.09 V |
| outp, outn | 0.96, 0.95 V | 1.56, 1.55 V |

The state is not a DC solution of the circuit. While hold is low, tail_bias reaches tail_raw only
through the pseudo-resistor (xpft1, xpft2) and the open switch xnft, whose junctions and wells sit
on tail_raw. In the false state ftm lies below both of its neighbours, so both halves of the
pseudo-resistor drive current into it (xpft1 52 fA) and no device takes current out. That
residual is far under ngspice's current tolerance, and 60 pF of tail gates behind a pseudo-resistor
of some 20 TOhm (a gate's own at tt, pseudo bench) would need tens of minutes to move, so neither the transient fallback nor the later points of the
sweep can tell that the node is wrong. It is a solver artefact, and the circuit needs no change.
Three things show it. An operating point with hold low, started from a nodeset on the false state
(tail_bias, ftm, cas_bias, fold_rep, the fold nodes and the tail), lands on the design current at
every corner: a tail of 198.6, 154.8, 188.3, 250.3 and 254.5 uA at tt, ss_cold, ss_hot, ff_hot and
ss_hot_reslow, with tail_bias within 0.4 uV of tail_raw (scratch deck on the schematic,
build/j1/nodeset_false.py, not kept). Three zero-volt probes in the pseudo-resistor's branches
change nothing in the circuit, yet with them the same sweep converges at every point and never
leaves the design state. And the earlier cases all sit on nodes that hang on pseudo-resistors:
the gates in the thd deck ("THD bench's operating point at tt") and the DAC filter lines ("DAC
filter nodes floating in DC").

Every DC bench now takes its first operating point with hold high, where the switches tie every
such node to its driven side, and hands the values over as nodesets before hold goes low
(benches/hold.inc, and the same lines in the control section of ac, noise, dac, cmfb, dac_margin,
op_point, model and thd): tail_bias and ftm at tail_raw, the DAC filter lines and their midpoints
at dac_bias and dac_cas, and the gates and their pseudo-resistor midpoints at vicm. The transient
benches (startup, supply, trim, whole) already ramp the supply with hold high. With the hand-over
the model bench converges at tt, the dac bench's sweeps need no source stepping at any corner, and
the dac, thd and model benches converge at all five corners (table in "Drawn fold").

### CMFB phase margin at ss_cold
The CMFB phase margin with 10 pF at ss_cold fell from 69.6 to 61.9 degrees with the rescaled output
stage. The cause is the operating point of the two sinks on cmfb_ctrl, not the loop's poles. At
ss_cold the CMFB parts need a large Vsg behind their 45 kOhm, and the rescaled stage left them
4.65 uA a side to carry, so cmfb_ctrl sat at 0.122 V.
That left the integrator's output device xnint, which carries the CMFB diode's current less the
proportional path's 0.9 uA, 58 mV of Vds against its 124 mV Vdsat. In triode its gds (44 uS)
exceeded its gm (38 uS) and shunted the CMFB diode, so the loop gain at 100 Hz fell from about 1900
to 410. The crossover with 10 pF then fell from 79 kHz to 32 kHz, into the phase dip at 14 to 16
kHz where the integral path hands over to the proportional one, and the phase there was -119
degrees instead of -111. The table comes from `signoff sim CONFIG cmfb --corner ss_cold` on
scratch copies of the schematics (every block schematic) and from operating points of the parent
in a scratch deck.

| circuit at ss_cold | CMFB part | cmfb_ctrl | xnint Vds, Vdsat | loop gain at 100 Hz | crossover, 10 pF | pm_10pf_deg |
|---|---|---|---|---|---|---|
| c778cc3 (rescaled stage, tail diode one 40 um finger) | 4.65 uA | 0.122 V | 58, 124 mV | 413 | 31.6 kHz | 61.9 |
| this circuit (8 um fingers, xptc 27.8/8) | 3.80 uA | 0.192 V | 143, 94 mV | 1933 | 79.4 kHz | 69.5 |
| this circuit with xptc 27.0/8 | 4.50 uA | 0.133 V | 72, 113 mV | 709 | 39.8 kHz | 63.3 |

The last row moves only the CMFB part's current, and the margin follows it. So the margin depends
on where cmfb_ctrl sits at ss_cold, which the CMFB part's current and its Vsg set. The CMFB parts
and their diode were then made wider and less degenerated for another reason ("Output common
mode lost at ss_cold under a fold skew"). With 32/4 and 22.5 kOhm, cmfb_ctrl sits at 0.362 V at
ss_cold, xnint keeps 314 mV of Vds against its 92 mV Vdsat, and the margin with 10 pF reads
72.64 degrees (cmfb bench, fold extracted). The cmfb bench runs without mismatch, which moves the
CMFB part's current by about 0.5 uA rms, but at 0.36 V a sample would need several uA more before
xnint left saturation.

### Skew of the trim_skew bench halved
The trim_skew bench lowers one fold side's resistance by a plain resistor sized from R_F at tt,
and that figure (4234 Ohm) was still the one of five folding units a side. With ten units the
skew came out at about half its name: 8% moved the search only 13 codes from 32 at tt and 5% only
8 codes, so the row residual_offset_skew met its 0.4 mV without meeting the offsets of about 3 and
7 mV that it is written for. The bench now takes R_F as 2117 Ohm, the tt value of one unit at
0.3 V (21.17 kOhm, model bench's resistor deck) over ten. The search then ends at codes 58, 48, 15
and 5 for skews of -8, -5, 5 and 8%, and the residual is 0.034 to 0.094 mV (`signoff sim
build/g1/baysonde.toml trim_skew --corner tt`, with the CMFB parts of that time).

### Output common mode lost at ss_cold under a fold skew
With the skew of the trim_skew bench corrected, the search at ss_cold with skew -5% ended at code
48 with 0.414 mV left, against the row residual_offset_skew of 0.4 mV (`signoff sim
build/g1/baysonde.toml trim_skew --corner ss_cold,ss_hot,ff_hot,ss_hot_reslow -j 3`). A copy of
that run with the latch's clock and output saved showed the latch deciding high with -0.62 mV and
then with -15.6 mV on its inputs, while the output common mode sat at 0.37 V against vocm at
0.90 V. So the latch, whose NMOS inputs were nearly off, was not at fault: the CMFB had lost the
outputs. A 5% lower folding resistance on one side lets that side's cascode take a few uA more,
and the CMFB part must supply it. At ss_cold its 16/4 device with 45 kOhm needed so much Vsg that
cmfb_ctrl already sat at 0.20 V without skew, and with the skew it fell to 73 mV and the loop ran
out of range. Operating points with hold high at code 32 (schematic, scratch deck) put the limit
between 3% skew (output common mode 0.892 V, cmfb_ctrl 91 mV) and 4% (0.689 V). This is the same
low cmfb_ctrl that costs phase margin ("CMFB phase margin at ss_cold").

The CMFB parts and their diode are now 32/4 (two 16 um fingers, drawn A B B A) with 22.5 kOhm.
The mirror between the diode and the parts keeps its ratio, so the loop gain does not move to first
order. The parts' noise current rises, mostly its 1/f part: a deck of one part at ss_hot and 3.8 uA
gives 1.22 pA/rtHz at 1 kHz with 16/4 and 45 kOhm and 1.46 pA/rtHz with 32/4 and 22.5 kOhm, 45% more
power. The same scratch deck at ss_cold then gives:

| CMFB part and diode | cmfb_ctrl, no skew | skew -5%: output common mode, cmfb_ctrl | skew -8% |
|---|---|---|---|
| 16/4 with 45 kOhm | 0.200 V | 0.509 V, 73 mV | lost |
| 16/4 with 22.5 kOhm | 0.316 V | 0.899 V, 0.201 V | 0.860 V, 0.133 V |
| 32/4 with 45 kOhm | 0.251 V | 0.777 V, 87 mV | 0.511 V, 85 mV |
| 32/4 with 22.5 kOhm | 0.367 V | 0.899 V, 0.262 V | 0.897 V, 0.198 V |

With the new parts the trim_skew bench meets its row at every corner: at ss_cold the search ends
at codes 61, 50, 13 and 2 for skews of -8, -5, 5 and 8%, with at most 0.134 mV left, and the worst
residual over the five corners is 0.172 mV (ss_hot_reslow, skew 8%) (`signoff sim
build/g1/baysonde.toml trim_skew --corner tt,ss_cold,ss_hot,ff_hot,ss_hot_reslow -j 3`). The
CMFB part's share of the output noise rose from 2.3% to 3.3% at tt (`make oppoint`), and the
input noise at ss_hot from 9.13 to 9.17 nV/rtHz.

### CMFB margin with hold high
The cmfb bench took its first operating point with hold high and then broke the loop with hold
low only, so the margin it printed was the hold-low one. With hold high, the state in which every
trim decision is taken, the margin with 10 pF was 54.50 degrees at ff_hot with 1.7 V and -20 C,
under the 55 degrees of cmfb_phase_margin. The bench now measures both states and prints the lower
as pm_deg, and the row cmfb_phase_margin_fast_cold_low_supply holds that corner.

The cause is the fast cascode replica. While hold is high it holds cas_bias at about a tenth of its
impedance with hold low (13.8 against 143 kOhm at ss_hot, "Switch resistance on cas_bias"; not
measured at this corner). At the failing corner the loop gain with 10 pF is then up to 1.8 times
higher between 3 and 30 kHz (66 against 44 at 10 kHz), the crossover rises from 112 to 141 kHz,
and there the phase dip of the integral path's hand-over still lags (-125 degrees against -109).
With the fast replica's switch held open and hold high everywhere else the margin is 70.72 degrees
(scratch deck).

We doubled the integrator capacitor from 10 to 20 pF (MIM 99 by 99 um). That halves the integral
path's gain, so the proportional path takes over about an octave lower in both states. These
attempts ran at the failing corner, hold high, 10 pF, in a scratch copy of the bench's deck:

| change | margin (deg) |
|---|---|
| none | 54.50 |
| xri 15 to 22.5 kOhm | 58.94 |
| xri 15 to 30 kOhm | 62.66 |
| 15 pF | 63.37 |
| 15 pF with 22.5 kOhm | 67.89 |
| 50 kOhm in series with the fast replica's switch | 61.57 |
| 100 kOhm in series with the fast replica's switch | 64.87 |
| 20 pF (kept) | 69.52 |

A resistor after the switch would have slowed cas_bias at start-up, which is what the fast replica
is for, so we kept the larger capacitor. The lowest margin of no load and 10 pF, hold high and hold
low, before and after (`signoff sim signoff/baysonde.toml cmfb --corner CORNER`, one corner a run,
core and fold extracted):

| corner | hold high, before | hold low, before | hold high, 20 pF | hold low, 20 pF |
|---|---|---|---|---|
| tt | 59.90 | 75.03 | 74.76 | 86.98 |
| ss_cold | 57.72 | 72.54 | 72.61 | 84.30 |
| ss_hot | 64.51 | 78.38 | 78.81 | 89.76 |
| ff_hot | 62.97 | 78.07 | 77.32 | 89.97 |
| ss_hot_reslow | 60.36 | 75.70 | 75.00 | 87.00 |
| ff_hot at 1.7 V | 62.00 | 77.20 | 76.50 | 88.41 |
| ff_hot at 1.7 V and -20 C | 54.50 | 70.53 | 69.52 | 82.51 |

Every one of these margins is the 10 pF case. The other rows that the slower integral path could
move were rerun on the 20 pF circuit, each bench at single corners with the core and fold
extracted (`signoff sim signoff/baysonde.toml BENCH --corner CORNER`): the whole bench at the seven
corners of the table and both ramps gives 9 clocks, vod drift of at most 0.00027 step (ss_cold) and
the output common mode at the first decision within 1.61 mV (ss_hot); trim at ff_hot over 20
samples leaves at most 0.223 mV (sample 5); trim_skew at ss_cold at most 0.133 mV; and the input
noise at ss_hot is 9.1925 nV/rtHz, as before (9.19).
`make crossings` at 613242e met every row at the 17 crossings, the least CMFB margin 68.36
degrees at fs_cold_reslow_lv (schematic), where the hold-low figure had been 65.66 before.
