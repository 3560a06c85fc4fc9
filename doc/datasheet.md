# Baysonde datasheet

Baysonde is a fully differential low-noise preamplifier for a piezoelectric hydrophone on a SKY130
sonar sensor chip. The sensor (1 nF with 3 kOhm of loss) sits across the gates of a large PMOS pair
in weak inversion, sized so that its gate capacitance matches the sensor's for the least noise
referred to the sensor. The pair's current is folded through resistors and NMOS cascodes into a
res_high_po load bridge, so the gain is gm times R, and a constant-gm beta multiplier on the same
resistor holds it at 40 dB over process, supply and temperature. A proportional and integral CMFB
loop holds the output common mode at 0.53 of the supply.

At power-up the offset is trimmed once. While hold is high the gates are tied to their bias, a
search load halves the differential load, and a successive-approximation FSM (trim_fsm, 50 kHz)
sets a 6-bit current DAC from six StrongARM latch decisions. Hold falls with done after nine
clocks, and the code stays until the next reset.

![core layout](core_layout.png)

![fold layout](fold_layout.png)

The drawn core (input pair as a common-centroid array, load bridge, DAC unit sources) is extracted
for every bench that includes it: Magic on the flattened layout, capacitance only, with parallel
fingers merged (layout/extract.tcl), matched against the schematic by signoff/core.toml. The other
blocks are simulated from their schematics.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| inp, inn | input | sensor across the gates, biased at vicm (0.44 V at tt) through pseudo-resistors, at least 1 GOhm from each gate to vicm |
| outp, outn | output | differential output, common mode at 0.53 vdd, 10 pF load each |
| latch_clk | input | latch clock from trim_fsm: precharge while low, decide on the rising edge |
| cmp | output | latch decision to trim_fsm |
| hold | input | high from reset until the trim is done |
| code0 to code5 | input | DAC code from trim_fsm |

trim_fsm (rtl/trim_fsm.sv) takes clk (50 kHz), rst_n and cmp, and drives code[5:0], latch_clk,
hold and done.

## Operating conditions

| condition | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -20 to 85 C |
| load | 10 pF per output, plus the latch |
| source | 1 nF with 3 kOhm of loss across inp and inn |
| reset | rst_n low for at least 100 us after the supply is valid |
| trim clock | 50 kHz |

## Results

The table is written by `make datasheet` from the values of one sign-off run of
signoff/baysonde.toml, the same run that the plots name. Each row holds at the five locked corners
(tt, ss_cold, ss_hot, ff_hot, ss_hot_reslow) and, where the row has them, over 20 mismatch samples
and both supply ramps. "extracted core" means the deck includes the drawn core's extracted netlist
(capacitance only) with the other blocks from their schematics. Noise is the small-signal .noise
figure at a static code.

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

The table comes from the sign-off run of commit 93e6263, which predates the output stage that was
rescaled for linearity (ten folding units a side and a 196 uA tail). Its supply_current figure
(300 uA) is the earlier stage's. The present stage draws 337.2 uA at tt in the supply bench of the
clean-clone CI run of a01fefb (core and fold extracted). The supply current is given with hold low,
after the trim. While hold is high, for the reset and nine clocks after power-up, the fast bias
branches draw more. startup is the time for the bias current to settle within 1% of its final
value. The stage itself settles within the 100 us minimum reset (out_cm_first_decision).

The CMFB loop is measured in both states of hold, and the row cmfb_phase_margin takes the lower.
The table's figures for it were taken with hold low only. The margins below are from the cmfb bench
at commit 613242e with the 20 pF integrator (`signoff sim signoff/baysonde.toml cmfb --corner
CORNER`, core and fold extracted), with 10 pF on each output.

| corner | hold high (deg) | hold low (deg) |
|---|---|---|
| tt | 74.76 | 86.98 |
| ss_cold | 72.61 | 84.30 |
| ss_hot | 78.81 | 89.76 |
| ff_hot | 77.32 | 89.97 |
| ss_hot_reslow | 75.00 | 87.00 |
| ff_hot at 1.7 V | 76.50 | 88.41 |
| ff_hot at 1.7 V and -20 C | 69.52 | 82.51 |

With no load the margin is at least 111.5 degrees in either state.

## Distortion and the model's records

THD at 1 kHz and 0.5 Vpp differential output, from the thd bench of the clean-clone CI run of
a01fefb. The transistors (core and fold extracted, the other blocks schematic) are driven through
the ac bench's sensor, and the model runs the same tone with its parameters fitted at the corner
in the same run. The specification's -60 dB applies to the model, and the row thd_transistors
holds the transistors to it as well. HD3 is the largest harmonic at every corner.

| corner | model, THD (dB) | transistors, THD (dB) |
|---|---|---|
| tt | -80.5 | -80.2 |
| ss_cold | -79.8 | -81.1 |
| ss_hot | -74.6 | -74.4 |
| ff_hot | -79.2 | -79.6 |
| ss_hot_reslow | -72.9 | -72.7 |

From the model at tt (`make records` at 700b105): DAC step 281.5 uV at the input over all 64 codes,
DNL 0.004 and INL 0.023 steps at worst; input noise at the gates 4.84 nV/rtHz white with its 1/f
corner at 618 Hz, and 6.89 nV/rtHz at 1 kHz referred to the sensor.

## Plots

Every plot is drawn by `make datasheet` (scripts/datasheet.py) and names its run.

![gain against frequency](plots/gain.png)

![input noise](plots/noise.png)

![trim search](plots/trim_search.png)

![residual offset](plots/residual_offset.png)

![DAC transfer](plots/dac_transfer.png)
