Design review
=============

The plan was reviewed twice before any transistor was simulated. The first review (R1 to R8)
changed the architecture. The second (S1 to S3) read the plan again against the specification and
found three cases that no bench covered. Each finding below names the case that fails, how much it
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
