Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each finding below is a fault shown with a failing case, its fix in the plan, and the test or run that covers it in this project. Figures are from the schematic, from ``signoff run signoff/ldo.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 22 28 6 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No common-mode headroom for a PMOS input pair
     - At ss_cold a long pfet_01v8 diode needs 1.08 V at 2.5 uA, so 0.6 V + Vsg1 leaves M5 nothing and the tail collapses.
     - high
     - M1/M2 at L = 0.17 um, W/L 2118, 61 um2 a side, n-well on the common source. Vsd5 at ss_cold is 0.33 V.
     - dc bench, which prints vsd5_v and itail_ua at every corner and both loads; step and psrr at ss_cold. The slow-cold crossing is not run yet.
   * - R2
     - Phase-margin budget with one pole and the wrong corner
     - At ff_hot and 0.1 mA the output pole falls near 10 MHz while the unity-gain frequency rises; the fb, mirror, Miller and Rz poles were left out.
     - high
     - Unity-gain frequency near 2.5 MHz at tt (2.46 MHz), every pole budgeted at ff_hot and 0.1 mA. No feed-forward capacitor was needed.
     - loop bench at every corner and both loads, with unity-gain frequency and gain margin printed. Worst phase margin 69.7 degrees at ff_hot, 0.1 mA. The fast-hot low-supply crossing is not run yet.
   * - R3
     - A failed simulation could read as a pass
     - A transient stopped by "timestep too small" leaves a partial waveform whose last sample passes as the final value; an AC deck can sit at a non-regulating operating point.
     - medium
     - Measurements refuse a run that ends before its stop time and take the final value as the mean of the last 5 us; AC decks write their vout and bias current, and the post scripts refuse a point outside 1.0 V +- 15 mV or under 1 uA.
     - tests/test_startup.py on the truncated case in tests/cases, which must fail; tests/test_refusal_sim.py, which runs a loop deck with vbp tied to vin and requires the refusal.
   * - R4
     - Mismatch rows made CI slow
     - 186 dc runs, each from a supply ramp of over 30 us, were estimated at 12 to 35 minutes.
     - medium
     - The dc bench starts from the regulating point (nodeset) and runs 14 us; only startup ramps the supply.
     - CI wall time, printed by .ci/run at each landing. The whole signoff run takes about 30 s on 8 cores.
   * - R5
     - Start-up budget rested on a wrong rate
     - vout follows vin before the pair conducts, overshoots, and can dip below the band after the amplifier leaves saturation.
     - medium
     - Start-up budgeted as pair turn-on, recovery and fall into the band without a dip.
     - startup bench at every corner and both loads, printing settle_us, vpeak_v and vdip_v. Worst settling 8.27 us at ss_cold.
   * - R6
     - The model lacked the law that sets the undershoot
     - At 0.1 mA the follower is in weak inversion, so a square-law model reads the undershoot about 65 % low.
     - medium
     - EKV pass device with gate capacitances, fitted per corner from a DC sweep of ldo_pass.
     - Not covered yet: the model is not built. The sweep of Vgs against load current from 0.05 to 15 mA exists in the ldo_pass_dc block testbench.
   * - R7
     - An ldo_ea testbench alone could not measure the offset row
     - Without the compensation, the pass gate and the load, the loop oscillates or sits at vg = 0.6 V.
     - medium
     - The analog configuration of ldo_ea reuses the whole-regulator dc deck.
     - Not covered yet: the ldo_ea layout and its configuration are not built. The schematic offset row runs on the whole-regulator dc deck.
   * - R8
     - The noise stretch row had no budget
     - Divider and pair give about 48 nV/rtHz at vout, about 107 uVrms over twice a 2.5 MHz unity-gain frequency.
     - low
     - Noise line in the budget, weak-inversion pair.
     - noise bench at every corner and both loads. The stretch row is missed: 152 uVrms at tt, 178 uVrms at ff_hot, both at 0.1 mA.
   * - R9
     - Pass-device threshold at ss_cold
     - A hand estimate put vg above 1.42 V at W = 1.5 mm; a single-device run contradicted it.
     - low
     - Width set by simulation at ss_cold: six 100 um fingers at L = 0.55 um give vg = 1.277 V at 10 mA.
     - dc bench, which prints vg_v and vsd7_v at every corner and both loads (vsd7_v 0.42 V at ss_cold, 10 mA).
