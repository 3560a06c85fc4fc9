Design review
=============

The plan was reviewed twice before any transistor was simulated. The first review (R1 to R8)
changed the architecture. The second (S1 to S3) read the plan again against the specification and
found three cases that no bench covered. The first cut's waveforms and operating points were then
read at the ends of the range (F1 to F7, below the first table), and the repairs were reviewed
before they were built (T1 to T7), and once more after the CMFB loop gained an integral path (U1
onwards). Each finding below names the case that fails, how much it
matters, what we changed and which run now covers it. Figures are from the schematic runs named in
the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The fold splits the signal current, and the loads also carried the DAC current.
     - At tt the cascode's source resistance against R_F passed only 0.68 to 0.74 of the signal,
       for 36.7 to 37.4 dB. Sinking DAC units at ss_hot starved the cascodes (30 dB).
     - blocks gain and function
     - The loads form a bridge between the outputs whose midpoint is cm_sense, so they carry no
       DC. PMOS top sources feed the cascodes at about 40 uA, which raises alpha to about 0.8.
     - ``ac`` at four corners (gain_db, and alpha printed from the operating point, 0.785 to
       0.795), ``whole`` gain_db
   * - R2
     - The search could run while the gates were far from vicm.
     - After a 1 us ramp the gates follow their well up, and the pseudo-resistors need a large
       fraction of a second to bring them back, so the search ends at 31 or 32 whatever the offset.
     - blocks trim
     - A switch from each gate to vicm is closed while hold is high. The trim and whole benches
       start from a supply ramp, never from an operating point.
     - ``whole`` at 1 us and 1000 us ramps, ``trim`` and ``trim_skew``
   * - R3
     - A plain SAR can leave a whole step instead of half a step.
     - ss_hot with +0.20 mV of offset ends at code 31 with 0.44 mV left.
     - blocks residual_offset
     - A half-step unit adds one unit current to outn while hold is high, so the search lands on
       the nearest code.
     - ``trim`` residual_mv, 20 samples at four corners
   * - R4
     - The CMFB loop could not be broken in a deck that includes the parent.
     - cmfb_ctrl is an inner net of baysonde, so pm_deg was never printed.
     - fails CI
     - ``make build`` writes a copy of the parent with cmfb_ctrl cut (benches/cut_cmfb.py), and
       the cmfb deck puts a Middlebrook double-injection probe in the cut.
     - ``cmfb`` pm_deg at four corners
   * - R5
     - The noise bench would count the sensor's loss resistor.
     - 6.5 nV/rtHz would read 9.6 with the 3 kOhm's own 7.05 nV/rtHz.
     - verification gap
     - The loss resistor is noiseless in the noise deck and stays in the signal path.
     - ``noise``, and tests/test_loss_noise.py, which checks that the noiseless resistor removes
       exactly 4kTR
   * - R6
     - The start-up figure could be negative, and a dead bias could pass.
     - A 1 ms ramp settles during the ramp (a negative time), and a dead bias "settles" at its
       leakage.
     - verification gap
     - settle_us is clamped at zero. The bench reads the beta multiplier's own current and prints
       no figure when it ends under half of its 2.5 uA design value.
     - ``startup`` at 1 us and 1000 us ramps, and the planted fault tests/faults/no_startup.patch,
       which removes the start-up device and must fail the startup row
   * - R7
     - At an end code the DAC bias line's noise turns differential.
     - At ss_hot and code 63 the bias noise alone reached 13 nV/rtHz at the sensor.
     - blocks noise
     - dac_bias and dac_cas are filtered below 1 Hz in the core, with a bypass closed while hold is
       high. The noise bench runs codes 0, 31 and 63 and reports the worst. The simulations showed
       the same mechanism on the tail current, so the tail bias line now has a filter of its own
       with the same bypass.
     - ``noise`` en_1k_nv (7.95 to 9.39 nV/rtHz over the corners, schematic, ``signoff run signoff/baysonde.toml``)
   * - R8
     - Planted faults could push CI past its aim.
     - A fault caught by the trim row reruns 80 runs.
     - loses margin
     - Faults aim at rows with one short run a corner.
     - the start-up fault reruns only ``startup`` (eight runs of a few seconds)
   * - S1
     - No bench trimmed a real offset, so a wrong DAC weight or search order could pass.
     - With about 0.1 mV of random offset the search always ends at 31 or 32. Swapped d1 and d3
       would leave span, noise and residual unchanged and miss a 3 mV offset by 1 mV.
     - blocks trim on real dies
     - ``trim_skew`` lowers one side's folding resistor by 5% or 8% (offsets of about 3 and 7 mV at
       tt) and holds the residual to 0.4 mV after both ramps.
     - row residual_offset_skew in signoff/baysonde.toml (tt: codes 4, 15, 48, 59, residual at
       most 0.073 mV)
   * - S2
     - No minimum reset time after power-up was defined.
     - With rst_n released 40 us after a 1 us ramp the gates and vicm are still moving. With 8%
       skew the search ends at code 3 instead of 4 at tt, and at code 32 with 11.9 mV left at
       ss_cold.
     - blocks trim at power-up
     - rst_n must stay low for at least 100 us after the supply is valid. The trim and whole
       benches release it exactly then, after 1 us and 1000 us ramps.
     - rows residual_offset_skew, function_slow_ramp and calibration_slow_ramp
   * - S3
     - The CMFB loop relied on the user's 10 pF for its phase margin.
     - With no external load the margin was 46 degrees at tt.
     - blocks cmfb_phase_margin
     - The CMFB pair is degenerated (gm / 3.3), so the loop crosses before the far poles with no
       load. The cmfb bench runs with no external load and with 10 pF and prints the lower margin.
     - ``cmfb`` pm_deg (85 to 131 degrees over the corners)


Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The search started before the stage reached its operating point.
     - ss_cold, 1 us ramp, 100 us reset: at the first decision (156 us) cas_bias was 30 mV off,
       because the 2 uA replica slews about 180 pF of cascode gate, and the gates sat high after
       the tail turned on. The output common mode was 358 mV under vocm with the cascodes in
       triode, and the worst residual of 20 samples was 0.322 mV (1.3 steps).
     - serious
     - Start-up branches while hold is high: ten copies of the cascode replica on 2 R_F, joined to
       cas_bias by a PMOS switch, and a tenfold vicm branch joined to vicm by an NMOS switch. Both
       are cut off at done, the switch before the supply. cas_bias settles within 1 mV 24 to 40 us
       after the supply, and the supply current 20 to 33 us after it (was 107 to 185 us).
     - rows out_cm_first_decision and search_settled and their slow-ramp twins (``whole`` at five
       corners, 1 us and 1000 us ramps); ``trim`` residual_offset at 20 samples
   * - F2
     - NMOS devices with their body off vss need an isolated p-well, and the DAC filter sat in the
       matched core.
     - gate_bias's switches (body on vicm), the tail filter's start-up switch xnft (tail_raw) and the
       DAC filter's bypass switches (dac_bias, dac_cas).
     - moderate
     - Each such device says beside it that it is drawn in an isolated p-well in deep n-well on
       that node. The DAC bias filter (pseudo-resistors, bypass switches, two 50 x 50 um MIM
       capacitors) is the leaf cell dac_filter, so the drawn core holds only the matched devices.
     - spice/dac_filter.spice, spice/gate_bias.spice, spice/bias.spice; the drawn core
       (signoff/core.toml)
   * - F3
     - benches/fsm_cosim_demo.sp was used by no bench or test.
     - dead file
     - minor
     - Removed.
     - none needed
   * - F4
     - The output common mode sat far from vocm with cmfb_ctrl near the end of its range.
     - ss_cold 40 mV under vocm, tt 54 mV above.
     - moderate
     - Same root as F6, repaired with it.
     - row out_cm_error (``ac``, every corner, at most 50 mV)
   * - F5
     - Stretch noise: the CMFB part (16/4, mostly 1/f) made 19.1% of the output noise at tt and
       the fixed top sources 16.4%.
     - 9.39 nV/rtHz at ss_hot against the stretch goal of 8.
     - not binding
     - The F6 redesign degenerates both parts of the top sources and shrinks the CMFB part.
       The top sources now make about 14% of the output noise at tt.
     - row noise_stretch (printed, gates nothing)
   * - F6
     - Hot at 1.7 V with low resistors the stage lost its output common mode.
     - ss_hot_reslow: output CM 0.645 V against 0.85 V, gain 24.3 dB, no CMFB loop gain, because the
       CMFB tail was in triode (Vds 68 mV, Vdsat 181 mV). ff_hot at 1.7 V: 30.9 dB.
     - serious
     - The CMFB amplifier has split tails with the degeneration between them (no DC drop), a
       proportional path folded into the CMFB diode and an integral path that settles only where
       the pair is balanced. The fixed top part is degenerated and follows the tail diode. vocm is
       0.57 of the supply, so the cascodes keep their headroom hot.
     - the fifth locked corner ss_hot_reslow for every row; rows gain_fast_hot_low_supply,
       function_fast_hot_low_supply and cmfb_phase_margin_fast_hot_low_supply (ff_hot at 1.7 V);
       the crossings (doc/crossings.md)
   * - F7
     - Every res_high_po was 1 um wide, a width that the kit's generator does not draw.
     - the load bridge could not be drawn as simulated
     - serious for the layout
     - Every resistor is sky130_fd_pr__res_high_po_1p41 (1.41 um), with its length set to keep its
       value (the load unit 206.4 um, the folding unit 90.7 um).
     - the drawn core's LVS (signoff/core.toml)

Review of the repair plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A long diode on cmfb_ctrl driving long CMFB parts leaves the CMFB pair no headroom.
     - ss, -20 C, 1.7 V: cmfb_ctrl at 0.26 V balanced and 0.13 V at full steer, so the reference
       device is in triode.
     - blocks rows
     - The CMFB diode and parts are short (16/4) and degenerated, and the amplifier's output is
       folded through an NMOS mirror into the diode.
     - ``cmfb`` and ``ac`` at every corner and crossing
   * - T2
     - Long CMFB parts put about 14 pF on cmfb_ctrl and bring its pole down to 0.35 MHz.
     - 31 degrees loaded and 11 unloaded by hand.
     - blocks cmfb_phase_margin
     - Short parts with 30 kOhm of degeneration against their 1/f noise.
     - ``cmfb`` pm_deg, the lower of no load and 10 pF
   * - T3
     - A PMOS switch cannot pass vicm (0.26 to 0.53 V).
     - 2 MOhm at ff, 85 C, up to 14 GOhm at ss, -20 C.
     - loses margin
     - The vicm switch is an NMOS.
     - ``whole`` out_cm_first_mv
   * - T4
     - A drift limit of 0.1 step passes a search one step wrong with a 20 us mode.
     - E = 1 step, tau = 20 us: 0.095 step over 2 us.
     - verification gap
     - The limit is 0.02 step.
     - row search_settled
   * - T5
     - If the fast replica loses its supply before its switch opens, its diode pulls cas_bias down.
     - 11 to 14 mV per ns of overlap off 180 pF.
     - minor
     - The switch opens on dhb before the footer cuts the branch on dh.
     - cas_bias within 3 uV of its final value 100 us after done at four corners (a transient
       outside the benches)
   * - T6
     - The top_bias mirror is tighter cold than hot.
     - top_bias near 0.24 V at sf, -20 C, 1.7 V.
     - minor
     - The top_bias sink is a low-density NMOS mirror with at least 106 mV of margin.
     - cold sf and fs crossings in crossings/crossings.toml
   * - T7
     - The fast replica's fold resistor must be 2 R_F, not R_F / 10.
     - R_F / 10 puts the fast fold node at 25 mV.
     - minor
     - 2 R_F (two groups of five units in series).
     - spice/bias.spice

Review of the CMFB loop with its integral path
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - Both CMFB paths only sink current, so the CMFB part could not fall below about 1.25 uA.
     - ff_hot, 20 mismatch samples: output CM from -19.6 to +57.4 mV, one sample on the floor
       (ac bench, CMFB part 1.20 uA).
     - loses margin
     - The fixed part is 34.6 uA, so the CMFB part carries about 4 uA and the integral path keeps
       at least 1.8 uA at every corner and crossing run.
     - ``ac`` with 20 samples at tt, ff_hot and ss_hot_reslow: -9.7 to +6.3 mV (runs made outside
       CI with ``signoff sim ... --samples 20``)
   * - U2
     - The integrator's 1/1 copies set the common-mode spread through their mismatch.
     - sigma 9.45 mV at tt over 20 samples.
     - verification gap
     - The copies are 1/4 and the NMOS mirror 8/8. Sigma is now 3.8 mV.
     - as U1
   * - U3
     - The weak clamp on vint may conduct in normal operation hot at 1.9 V.
     - 10 nA at sf, 85 C, 1.9 V by hand.
     - minor
     - xnint is wider, so vint sits lower. The nominal common-mode error at the crossings stays
       within 3.8 mV.
     - out_cm_error in doc/crossings.md
   * - U4
     - A phase margin over 90 degrees was doubted for a loop with two integrating nodes.
     - 101 degrees at ss_hot.
     - verification gap
     - None needed. An independent loop break at tt (an inductor across the cut and a capacitor
       for the injection, a deck outside the benches) gave 77.6 degrees with 10 pF and 102.9 with
       no load, against the bench's 86.0 and 113.0 before U1's change. The loop's lag at crossover
       is under 90 degrees because the output node is not a pure integrator there.
     - ``cmfb`` pm_deg
   * - U5
     - The cascodes' 1% window (0.41 V) is narrower than a 16-step move's 0.45 V of vod.
     - 85 C, 1.7 V: the low side is compressed by about 3%.
     - minor
     - None. Only the sign counts in the search, and the settling row sees the compression.
       The search load (V) later halved the swing.
     - row search_settled

Review of the search load
-------------------------

The search load puts four load units and a PMOS switch across the outputs while hold is high
(spice/fold.spice), to meet search_settled at ss_hot. The review read the specification and the
changed part of the plan and worked the cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The latch sees only the search's gain (about 35 dB), but the locked latch_offset row was
       derived from 39 dB.
     - ss_cold, 12.8 mV of vod per code: a latch at the locked 8.5 mV sits 0.66 step from the
       threshold.
     - moderate
     - Two project rows hold the latch against the search's own step. The review asked for a
       quarter step. We hold half a step, the fraction from which the locked row was derived.
     - rows search_step (at least 10 mV) and latch_offset_search (at most 5 mV, 20 samples)
   * - V2
     - With the switch open and its n-well on one end, its drain junction opens for one sign of vod.
     - 85 C, outn about 0.5 V above outp after done (sensor overload): uneven clipping and
       substrate current from the vertical PNP.
     - minor
     - The n-well is on cm_sense, at the common mode of both ends. The review proposed vdd, which
       adds body effect at ss_cold, 1.7 V, where the switch already has little overdrive.
     - design only, no bench drives the outputs into overload
   * - V3
     - After done the gates are biased through the pseudo-resistors alone, so a difference in
       gate leakage becomes an offset that the search cannot see.
     - 1 pA of difference over 1 GOhm is 1 mV.
     - verification gap
     - None in the circuit. The trim bench measures the residual after done with the
       pseudo-resistors in place, so the modelled junction leakage is included at ss_hot and
       ss_hot_reslow, with 20 mismatch samples. We did not check whether the kit's mismatch
       model varies junction leakage, so a leakage difference is covered only as far as it does.
     - residual_offset (modelled leakage only)

Review of the built brief, and of the plan for linearity, DAC headroom and the drawn blocks
------------------------------------------------------------------------------------------

Once every binding row was met with the core drawn, the netlists, operating points and transistor
distortion were read again (G1 to G4), and the plan for the repairs and the drawn leaves was read
against the specification (H1 to H4). The concrete changes for G1 and G2 were then studied, and a
reviewer who had only the specification and the changed parts of the plan worked them at the ends
of the range before they were built (J1 to J3). The CMFB parts were resized while the changes were
built, and that change got the same review (K rows). Figures without a run named here are from
the runs named in doc/design_notes.md.

.. list-table::
   :header-rows: 1
   :widths: 4 22 22 10 22 20

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The signed THD figure came from the model, whose only nonlinearity was the pair's tanh, and
       was about 30 dB better than the circuit.
     - Transistor THD at 1 kHz and 0.5 Vpp (core extracted): -59.3 dB at ss_hot and -55.5 dB at
       ss_hot_reslow, against -85.8 to -90.3 dB from the model. The cascodes' and the fixed top
       sources' conductance rose at the swing's ends.
     - serious
     - The output stage was rescaled: ten folding units a side (fold nodes near 0.33 V hot), tail
       196 uA to recover alpha through the tail ratio, fixed top parts 360/10, vocm at 0.53 of the
       supply. The model carries each output's conductance as its own quadratic in the output
       voltage, fitted at each corner.
     - rows thd_transistors (at most -60 dB) and thd_model_agreement (3 dB) at every corner; sf and
       fs at 1.7 V, 85 C, low resistors in doc/design_notes.md (Transistor THD)
   * - G2
     - The MSB units were not cascoded.
     - ss_cold, code 32: the 1/0.5 um bit-5 switch needed 1.327 V of Vsg, leaving every bit-5
       cascode 46 mV of Vds against 110 mV of Vdsat. The dac_cas sink sat in triode.
     - moderate
     - Every unit has its own pair of 0.42/0.25 um switches, drawn in the core. dac_cas comes from
       15 unit copies in triode under a diode-connected cascode copy, into a sink mirrored from
       four unit copies. The replica leaves out the switch: the cascode gate sits 1.1 to 1.2 V below
       any node of a replica that ends on the output common mode, so it could set dac_cas only
       through an amplifier, and the switch end of the stack keeps at least 170 mV to spare.
     - rows dac_cascode_margin (at least 50 mV, every corner) and its ff_hot 1.7 V twin
   * - G3
     - pseudo_resistance was read as the pseudo-resistor's own value.
     - 499.88 to 500.11 GOhm at every cold corner (1/(2 pS) of two junctions' gmin) and 14.7 GOhm
       at every hot corner (junction leakage).
     - moderate
     - The figure is named the gate node's resistance. The pseudo bench also prints r_pseudo_gohm,
       a copy of the pseudo-resistor alone with gmin at 1e-15 S, read from its admittance.
     - ``pseudo`` r_gohm (row pseudo_resistance) and r_pseudo_gohm
   * - G4
     - The THD records drew the core from another extraction than the sign-off.
     - model/records.toml used signoff's own extraction of the core.
     - minor
     - The transistor THD is a bench of signoff/baysonde.toml, on the same merged extractions.
       model/records.toml names them too.
     - ``thd`` in signoff/baysonde.toml
   * - H1
     - Rows first named for four leaves could not see their layout.
     - Calibration is always nine clocks by the FSM's count. Noise moves by about 6e-5 for the
       extra capacitance. The gain is a ratio of currents and resistors.
     - serious
     - Each drawn leaf is held by a row that sees it. The fold has its bandwidth.
     - signoff/fold.toml (bandwidth); the other leaves are on signoff/pending until drawn
   * - H2
     - One conductance function on both outputs makes no even harmonics.
     - At ss_hot such a model would read -60.5 dB (HD3 alone) while the transistors read -59.3 dB
       with HD2 at -65.5 dB.
     - moderate
     - Each output's conductance is fitted separately, at code 32, with the DAC stack included.
       The thd bench prints HD2 and HD3 for model and transistors.
     - ``thd`` HD2 and HD3 figures, row thd_model_agreement
   * - H3
     - Headroom taken for linearity costs gain and noise.
     - ff_hot at 1.7 V had alpha 0.814 and 39.64 dB. A fold node 0.1 V lower gives about 39.3 dB.
     - moderate
     - Alpha fell to about 0.70 and the tail ratio went from 32 to 39.2, so the gain at ff_hot
       1.7 V reads 39.64 dB and at ss_hot_reslow 39.70 dB. Noise at ss_hot rose from 8.18 to 9.17
       nV/rtHz, and the stretch noise goal moved further away.
     - rows gain_fast_hot_low_supply, gain and noise; noise_stretch on signoff/pending
   * - H4
     - Leaf configurations had no place in CI's time.
     - Seven leaves with the first rows (20 latch samples, whole for dac_drive) would add about 69
       CPU-minutes.
     - moderate
     - Short rows for each leaf. The fold's configuration takes about 30 s.
     - CI time in the README
   * - J1
     - The dac and thd decks and the model bench's output sweep could settle on a state with
       tail_bias low and the outputs near the supply.
     - At vocm 0.51 of the supply the dac bench at tt read span_down 4.74 mV against the 6 mV row.
     - serious
     - The state is no solution of the circuit: a node between pseudo-resistor halves was left
       with 52 fA of residual, under ngspice's tolerance. An operating point from a nodeset on the
       false state lands on the design tail current at every corner. Every DC bench now takes its
       first operating point with hold high and hands the floating nodes' values over as nodesets
       (benches/hold.inc). No circuit change, and no bench keeps the nodeset run.
     - ``dac``, ``thd`` and ``model`` converging at every corner
   * - J2
     - The switch size's written reasons were doubted.
     - The review's deck gave 81, 81 and 95 mV of drop at W 0.42, 0.5 and 1 um, and about 1 pA
       of leakage through an off 0.42/0.15 switch at ff, 85 C, 1.9 V.
     - minor
     - Our deck at the unit current (0.125 uA, ss_cold) gives 81.6, 103.1 and 64.8 mV, so the
       drops stand. The leakage agrees with the review: the 30 nA applies to the drivers' pfets,
       with the supply across them, not to the steering switches. The comments say so. 0.42/0.25
       is kept because its margin is ample.
     - row dac_cascode_margin
   * - J3
     - dac_cas hung on the CMFB's bias.
     - A 25% rise of the current behind cmfb_bias would put the sink in triode and dac_cas under
       its window at ss_hot and ff_hot.
     - minor
     - The sink is mirrored from four copies of the DAC unit, so its ratio to the replica is the
       DAC's own.
     - row dac_cascode_margin
   * - K1
     - The larger CMFB parts slow cmfb_ctrl, and the margin after the change was shown for one case.
     - The cmfb_ctrl pole falls from 4.4 to 5.0 MHz to 3.4 to 3.8 MHz at 3.8 uA (review deck, ss_cold),
       which matters most with no load at ff_hot, where the crossover is highest.
     - moderate
     - None needed. The cmfb bench prints the lowest margin of no load and 10 pF, hold high and
       low, at every corner and at ff_hot 1.7 V: 72.6 degrees at least (L1).
     - ``cmfb`` pm_deg (rows cmfb_phase_margin and its ff_hot 1.7 V twin)
   * - K2
     - The note said the parts' noise current stayed about as degenerated.
     - One part at ss_hot, 3.8 uA, 1 kHz: 1.22 pA/rtHz before and 1.46 pA/rtHz after (review deck),
       45% more power, mostly 1/f.
     - minor
     - The note now gives these figures. The input noise at ss_hot rose from 9.13 to 9.17 nV/rtHz
       against the 12 nV/rtHz row.
     - ``noise`` en_1k_nv
   * - L1
     - The loop was measured with hold low only.
     - Hold high, ff_hot, 1.7 V, -20 C: 54.5 degrees.
     - moderate
     - Integrator 20 pF: 69.5 degrees.
     - ``cmfb`` pm_deg, both states; row cmfb_phase_margin_fast_cold_low_supply
