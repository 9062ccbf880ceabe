Design review
=============

Findings R1 to R9 were made on the plan before design work, from the specification and the plan alone. Findings C1 to C8 were made on the first transistor-level circuit, before ldo_ea was drawn. Findings D1 to D4 and T1 to T5 were made on the signed-off circuit and on the plan for the trim and power-down. D1 to D4 and T5 led to the mirror and filter on the specified devices, and T1 to T4 to the trim. T6 was found while the trim was built, and P1 to P3 while power-down was built. M1 to M5 were made on the plan for the remaining blocks and the macro, and all five are closed here. Each finding below is a fault shown with a failing case, its fix, and the test or run that covers it in this project. Figures are from the runs of ``make datasheet``, which run the testbenches of ``signoff/ldo.toml`` at the three corners with every block extracted from its layout, unless another run is named. Figures of findings closed before the last four blocks were drawn keep the runs of their time.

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
     - M1/M2 at L = 0.17 um, W/L 2118, 61 um2 a side, n-well on the common source. Vsd5 at ss_cold is 0.30 V.
     - dc bench, which prints vsd5_v at every corner and both loads (0.302 V at ss_cold, 0.1 mA); the ldo_ea_loop block testbench, which prints itail_ua; step and psrr at ss_cold; ``make crossings``, which runs ldo_ea_loop at ss devices with low passives (vsd5_v 0.275 V, the least of every run) and the whole regulator at ss_cold with 1.95 V (doc/crossings.md).
   * - R2
     - Phase-margin budget with one pole and the wrong corner
     - At ff_hot and 0.1 mA the output pole falls near 10 MHz while the unity-gain frequency rises; the fb, mirror, Miller and Rz poles were left out.
     - high
     - Unity-gain frequency near 2.5 MHz at tt (2.56 MHz), every pole budgeted at ff_hot and 0.1 mA. The amplifier needed no feed-forward capacitor. The divider has one since the trim was added (T6).
     - loop bench at every corner and both loads, with unity-gain frequency and gain margin printed. Worst phase margin 90.5 degrees at ff_hot, 0.1 mA, with the drawn blocks extracted. ``make crossings`` runs the loop at ff_hot with 1.7 V (90.4 degrees) and ldo_comp_loop at every crossing, the least 92.1 degrees (doc/crossings.md).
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
     - startup bench at every corner and both loads, printing settle_us, vpeak_v and vdip_v. Worst settling 10.30 us at ss_cold and 10 mA.
   * - R6
     - The model lacked the law that sets the undershoot
     - At 0.1 mA the follower is in weak inversion, so a square-law model reads the undershoot about 65 % low.
     - medium
     - EKV pass device with gate capacitances, fitted per corner from a DC sweep of ldo_pass.
     - the model bench of ``signoff/ldo.toml``, which fits the EKV law to a gate sweep of ldo_pass from 0.05 to 15 mA at each corner, refuses a law that misses the sweep by more than 5 mV, and meets model_undershoot at every corner (-3.37 % at tt, -3.17 % at ss_cold, -5.30 % at ff_hot).
   * - R7
     - An ldo_ea testbench alone could not measure the offset row
     - Without the compensation, the pass gate and the load, the loop oscillates or sits at vg = 0.6 V.
     - medium
     - The analog configuration of ldo_ea reuses the whole-regulator dc deck.
     - ``signoff run signoff/ldo_ea.toml``, whose output_error row runs the whole-regulator dc deck on the extracted ldo_ea at every corner (worst +5.14 mV at ff_hot, 0.1 mA, before the trim) and ends in SIGNOFF PASS. With the trim, ``signoff run signoff/ldo_div.toml`` holds the drawn divider to the same row (7.54 mV at the worst, ff_hot and 0.1 mA, since ldo_en moved the draws).
   * - R8
     - The noise stretch row had no budget
     - Divider and pair give about 48 nV/rtHz at vout, about 107 uVrms over twice a 2.5 MHz unity-gain frequency.
     - low
     - Noise line in the budget, weak-inversion pair.
     - noise bench at every corner and both loads. The stretch row is met at every corner and both loads, the worst 93.6 uVrms at ff_hot and 0.1 mA with the drawn blocks extracted (96.0 uVrms before the trim). The first circuit gave 152 uVrms at tt and 178 uVrms at ff_hot.
   * - R9
     - Pass-device threshold at ss_cold
     - A hand estimate put vg above 1.42 V at W = 1.5 mm; a single-device run contradicted it.
     - low
     - Width set by simulation at ss_cold: six 100 um fingers at L = 0.55 um give vg = 1.276 V at 10 mA, and 1.284 V behind the supply switch of P1.
     - dc bench, which prints vg_v and vsd7_v at every corner and both loads (vsd7_v 0.41 V at ss_cold, 10 mA, behind the supply switch of P1).
   * - C1
     - The mirror load sets the noise and much of the random offset
     - At tt and 0.1 mA, M3 and M4 gave 81 % of the output noise power at 100 kHz, with gm3 = 68 uS against gm1 = 74 uS a side.
     - high
     - An 11.6 kOhm res_high_po source resistor under each mirror and sink unit; tail 20 uA, second stage 40 uA, Cc 4.5 pF, a filtered vbp. With the mirror now three 8.25/1.2 um nfet_01v8 fingers a side (D1), gm3,eff/gm1 is 0.355 at tt. The mirror's flicker noise gives it 44 % of the noise power at 100 kHz, while the integrated noise fell. M6 is 0.5 % under the rule's width.
     - noise bench at every corner (82.9 / 72.3 uVrms at tt); per-device noise record at 100 kHz in doc/design_notes.md, before and after; output_error row; ldo_ea_m6 block testbench for the M6 width.
   * - C2
     - ldo_comp had no ground pin
     - The body of Rz and the wire estimate of its inner node were tied to vg.
     - low
     - ldo_comp has a vss port, and both go to vss.
     - loop bench; ldo_comp_loop block testbench.
   * - C3
     - The crossings were not run
     - The slow-cold and fast-hot low-supply crossings and the passive crossings were no make target.
     - medium
     - ``make crossings`` runs each block testbench at six crossings and the whole-regulator loop and start-up at the two supply crossings, and writes doc/crossings.md with its failures. All 52 results pass.
     - doc/crossings.md, generated by revrail/crossings.py; tests/test_crossings.py.
   * - C4
     - The drawn core's own row would test nothing new
     - A capacitance-only extraction leaves the DC offset as it is in the schematic.
     - medium
     - The ldo_ea configuration's one row is the output error with 30 fixed-seed mismatch samples on the whole-regulator dc deck. Its worth is its DRC, LVS and extraction.
     - ``signoff run signoff/ldo_ea.toml``, SIGNOFF PASS.
   * - C5
     - The dc bench could not run on the extracted core
     - It summed M5 device currents inside ldo_ea, and extraction renumbers the devices.
     - high
     - The dc bench probes only the nets tail and mir inside ldo_ea and prints vsd1_v. The tail current is measured by the ldo_ea_loop block testbench on the schematic.
     - dc bench on the extracted core in both configurations.
   * - C6
     - A mirror in strong inversion takes the pair's drain headroom at ff_hot
     - A 2/7.5 um mirror left Vsd1 at 72 mV at ff_hot and cost 13 dB of loop gain.
     - high
     - Source degeneration on M3, M4 and M6 alike, with the mirror device in moderate inversion so that it gives back the gate voltage the resistors take (D1). Vsd1 is 0.215 V at ff_hot at both loads.
     - dc bench, which prints vsd1_v at every corner and both loads.
   * - C7
     - Wire resistance in the drawn core is not simulated
     - Extraction is capacitance only, so a shared source strap is invisible.
     - medium
     - M6 returns to vss on its own strap, the M3 and M4 resistors meet on a strap that reaches vss at one point, and every strap over 10 uA is metal. The largest input-referred effect estimated by hand is under 10 uV.
     - layout/ldo_ea.tcl; the strap table in doc/design_notes.md, a hand estimate that no run checks.
   * - C8
     - Two planned faults could not be caught
     - A slip in ip/ldo_ea.sp reaches no simulation once the core is extracted, and Rz ten times too low keeps the phase margin above 45 degrees.
     - medium
     - The circuit fault puts Cc from n1 to vss in ldo_comp, which gives -72.9 degrees at ff_hot and 0.1 mA. The layout fault moves the pair's bottom gate stubs so that the even fingers land on the other input.
     - faults check in both configurations (cc_to_vss caught by spec:phase_margin, pair_gate_swap caught by lvs, bias_resistor_wide caught by spec:iq). The last doubles the bias currents, and the refitted model moves with the blocks (on the low-threshold circuit the model's undershoot at tt went from 35.4 to 27.7 mV and stayed -7.4 % from the transistors), so only a transistor row can catch it.
   * - D1
     - The core was built on devices outside the specification
     - M3, M4 and M6 were nfet_01v8_lvt and the vbp filter pfet_01v8_lvt, an extra implant mask. Swapped to nfet_01v8 with nothing else changed, Vsd1 is 79 mV and the offset 0.94 mV at ff_hot and 0.1 mA (schematic).
     - high
     - Mirror and sink on nfet_01v8, three 8.25/1.2 um fingers a unit over the same resistors, in moderate inversion (gm/Id 16.1 /V at ff_hot). M6 found again at 8.21 um a finger. Vsd1 0.215 V at ff_hot at both loads and 0.225 V at the fast low-supply crossing (schematic), gm3,eff/gm1 0.33 to 0.36.
     - dc bench, which prints vsd1_v and vsd5_v at every corner and both loads; ldo_ea_loop at every crossing, held to vsd1_v of 0.15 V and vsd5_v of 0.25 V by ``make crossings``; ldo_ea_m6 block testbench; tests/test_netlists.py, which refuses a device outside the specification's set in ip/ and layout/.
   * - D2
     - The degeneration resistors had no dummies
     - The resistor row ended on an active M6 resistor at each side, so the etch at the ends acted on M6 against M4.
     - low
     - A dummy res_high_po at each end of the row, under the dummy units, both ends on vss.
     - layout/ldo_ea.tcl; ``signoff run signoff/ldo_ea.toml`` (LVS drops the shorted dummies, and the extracted netlist that the rows simulate holds all eight resistors).
   * - D3
     - The typical table called extracted figures schematic
     - ``make`` printed "schematic" in every row, copied from the tool's values.csv, while ldo_ea is extracted in every run.
     - low
     - revrail/table.py gives each row's view from the layout keys of the configuration.
     - tests/test_table.py; the ``make`` output.
   * - D4
     - Plotting and reading code went round in a circle
     - revrail/bursts.py and revrail/datasheet.py imported each other.
     - low
     - revrail/records.py owns the readers and plots that both use.
     - tests/test_records.py, which checks the package's import graph for cycles.
   * - T1
     - The trim section gave 1.7 mV steps at vout
     - A 1.6 kOhm section at 20.8 uA holds 33 mV, 1.04 mV a step at fb and 1.65 to 1.83 mV at vout, because a step at fb moves vout by 1/beta times as much.
     - high
     - A section of two 3.2 um sub-units (1.0 kOhm, 2.5 % of the string unloaded, 2.2 % loaded by the 6.4 kOhm segment string), taken from the units on either side of the 0.6 point. Each split unit with its sub-unit is 69 Ohm (0.6 um of body) above a whole unit, which balances the segments' loading at code 16.
     - trim bench rows trim_step_min and trim_step_max (1.095 to 1.190 mV over the corners), trim_range_below and trim_range_above (17.39 to 17.82 mV below and 17.61 to 17.71 mV above), and trim_code16_ratio (-0.016 steps at the worst).
   * - T2
     - Circuit faults have nowhere to land once every block is drawn
     - cc_to_vss and bias_resistor_wide patch ip/ldo_comp.sp and ip/ldo_bias.sp. Once those blocks carry layout keys, only LVS reads the patched netlists.
     - high
     - Each circuit fault in a drawn block patches its netlist and its layout script alike and is built with ``build = "make layout"``, so LVS still matches and the extraction carries the slip: cc_to_vss (ip/ldo_comp.sp and layout/ldo_comp.tcl), bias_resistor_wide and startup_ungated (ip/ldo_bias.sp and layout/ldo_bias.tcl). Every drawn block also has a layout fault of its own, caught by LVS.
     - faults check of ``signoff run signoff/ldo.toml`` with every block extracted: cc_to_vss caught by phase_margin (-65.1 degrees at ff_hot and 0.1 mA, every load and corner below 45), bias_resistor_wide by iq (185.8 uA at tt), startup_ungated by shutdown_current (35.3 uA at tt, every code). Layout faults caught by lvs: pair_gate_swap (ldo_ea), div_upper_in_lower (ldo_div), trim_levels_swapped (ldo_trim), rz_bypassed (ldo_comp), pass_gate_on_vout (ldo_pass), mirror_drain_swapped (ldo_bias) and switch_gate_on (ldo_en), each in its block's configuration.
   * - T3
     - ``reset`` undoes the trim search's temperature
     - ngspice 45, nfet_01v8 diode at 1 uA, deck at -40 C: Vgs 0.7151 V, 0.6694 V after ``option temp=27``, 0.7151 V again after ``reset``.
     - medium
     - The trim bench changes the supply, the load and the pins with ``alter``, never with ``alterparam`` and ``reset``, and sets ``option temp`` before every analysis. It prints the bias current at the trim point and compares it with a second process whose deck is at 27 C, and refuses the run beyond 0.5 %.
     - trim bench (ibias_witness_pct 0 in every sample at every corner; the bias current at the trim point is 3.99 to 4.85 uA at ss_cold, against 3.59 uA at -40 C); tests/test_trim.py, which checks the temperature before every analysis of the control script.
   * - T4
     - A floating or mid-level trim pin opens the loop
     - An nfet_01v8 switch passing 0.6 V needs its gate above about 1.44 V at ss_cold, and a minimum inverter switches at 0.82 to 0.98 V. A pin between them leaves both switches of its level off.
     - medium
     - Two inverters a pin drive both switches of a level at full swing. A pfet_01v8 of 0.42/10 um holds trim4 high and two nfet_01v8 of 0.42/15 um in series hold each other pin low.
     - trim bench figures open_trim4_mv and open_trim0_mv (0.000 mV at every corner) and msb_glitch_mv (4.7 to 5.4 mV when every pin changes at once from code 15 to 16 and back with 10 ns edges).
   * - T5
     - The bias filter lost a third of its capacitance on pfet_01v8
     - A 10/10 um pfet_01v8 unit at the bias's source-gate voltage gives 0.46 to 0.50 pF where the low-threshold unit gave 0.73 pF, so 24 units make 11 to 12 pF.
     - low
     - 42 pfet_01v8 units, 19.4 pF at ff_hot, 20.0 pF at tt and 21.3 pF at ss_cold, and a 25 kOhm resistor from the bias diode to vbp.
     - ldo_bias_filter block testbench at every corner and crossing, held to 17 pF by ``make crossings`` (18.5 pF at the least); noise bench at every corner; startup bench (worst 10.30 us).
   * - T6
     - The switch tree loads the divider's tap
     - The tree puts 1.3 pF on the trim section and the layout about 0.5 pF more. With the string's 9.6 kOhm that is a pole near 10 MHz in the feedback factor, which took the phase margin at ff_hot and 0.1 mA to 77.5 degrees and the noise there to 114.2 uVrms, over the 100 uVrms stretch row (ldo_ea and ldo_trim extracted).
     - medium
     - A 2.45 pF MIM capacitor in ldo_div from th to sns, near 1.5 times the capacitance below th, which keeps the ratio flat with frequency. Its bottom plate is on sns.
     - loop and noise benches at every corner: worst phase margin 90.5 degrees, noise 73.4 to 93.6 uVrms at 0.1 mA; the comparison of capacitors in doc/design_notes.md.
   * - P1
     - The native follower cannot be turned off from its gate
     - With Vgs = 0 and 1.95 V on its drain, one 100/0.55 um finger conducts 1.85 mA at tt, 0.53 mA at ss_cold and 3.06 mA at ff_hot (single-device runs of the kit's models). With vg pulled to vss, vout floats up to where the follower's negative Vgs balances its leakage, and with vout held at 0 V the six fingers draw about 11 mA at tt.
     - high
     - A supply switch of eight 100/0.25 um pfet_01v8 fingers in ldo_en from vin to the follower's drain, gate on off. It drops 79.1 mV at ss_cold and 10 mA against the 0.1 V budget and leaves M7 0.411 V. L = 0.25 um, because at 0.15 um an off 100 um finger leaks 8.1 uA at ff_hot. An NMOS discharges vout and another pulls vg to vss.
     - dc bench, which prints vsw_v at every corner and both loads; enable bench at every corner, both loads and four trim codes (``signoff run signoff/ldo.toml``, every block extracted): shutdown current at most 0.00042 uA at tt, 0.00038 uA at ss_cold and 0.0029 uA at ff_hot, output with en low at most 3.93 mV through the supply ramp and after power-down. Before the trim inverters gained their supply switch (M1) the shutdown current was 0.51 uA at ff_hot.
   * - P2
     - Nothing restarts the bias when en rises with the supply up
     - The beta-multiplier's start-up acts on a supply ramp. When en rises with the supply already up, no ramp disturbs the zero-current state, and a core that is only released stays off, so vg and vout never come up.
     - high
     - While en is low, off holds vbn at vss and the start-up branch off. When off falls, the start-up pull-up, whose gate is vbn, drives the kick device at once, and the core starts as it does on a ramp.
     - enable bench, enable_startup row at every corner, both loads and four trim codes: 1.43 to 4.96 us from en's crossing of half of vin (limit 20 us), and a final vout outside 1.0 V +- 15 mV is refused. ``make crossings`` runs it at both supply crossings (doc/crossings.md). The startup bench, with en tied to vin through 10 kOhm, still settles in 7.27 to 10.30 us.
   * - P3
     - A start-up branch left running draws current in power-down
     - With vbn held at vss the start-up pull-up turns the kick device on, which pulls the diode node against vbp held at vin: 35.3 uA with en low at tt.
     - medium
     - A series pfet_01v8 on off in the pull-up and an nfet_01v8 on off at the sense node hold the branch off while en is low.
     - faults check of ``signoff/ldo.toml``: startup_ungated, which removes both, is caught by spec:shutdown_current. A discharge device gated by en instead of off moves no enable row (the divider still discharges vout), so it is not the planted fault, as doc/design_notes.md records.
   * - M1
     - The trim pins' weak pulls break the shutdown budget off code 16
     - With en low at code 15 the trim4 pull-up conducts 0.8 to 1.6 uA into the low pin and each pull-down 1.8 to 2.1 uA from its high pin, about 8 uA in all against 1 uA. The enable bench drove code 16 only, which draws nothing.
     - high
     - The pulls' gates sit on on and off of ldo_en, so they are off while en is low and a driven pin draws nothing. An open pin then floats, and with trim4 and trim0 open the first inverters drew 19.4 uA at tt and 80.8 uA at ff_hot through the supply ramp (a working copy of the enable bench, every block from its schematic). The ten inverters of ldo_trim therefore run from a rail that a pfet_01v8 on off cuts from vin, after which the same open-pin run drew 0.22 nA at tt and 4.5 nA at ff_hot. The switch is 10/0.5 um, because at 2 um the inverters rose slowly enough to lift the excursion of a code change from 15 to 16 to 29 mV. ldo_trim is redrawn with the switch, the rail and the ports on and off.
     - enable bench at codes 0, 15, 16 and 31 and both loads, every pin driven through 10 kOhm from vin or vss so that its current is in the supply current, and the run refused when the pins do not hold the code asked for: shutdown current 0.00035 to 0.00042 uA at tt, 0.00031 to 0.00038 uA at ss_cold and 0.0029 uA at ff_hot (``signoff run signoff/ldo.toml``, every block extracted). Trim bench: an open trim4 or trim0 moves vout by 0.000 mV at every corner, so an open pin still reads as its bit of code 16. The excursion of a code change from 15 to 16 is 5.4 to 8.1 mV.
   * - M2
     - The bias witness breaks on the extracted bias and in the flat macro
     - Every AC testbench, the start-up testbench and the trim bench read the current of a device inside ldo_bias, which extraction renumbers; a net inside ldo_bias is named differently with the leaf extracted and in the macro's flat extraction.
     - high
     - ``benches/bias_witness.sp`` reads vbp, a net of ``ip/ldo.sp``, through four 10/1 um pfet_01v8 units on copies of vin and vbp made by controlled sources, so that the replica loads neither net and draws nothing from the supply. dc, loop, psrr, noise, startup and the trim bench moved to it together, and bias_startup still gives the core's reference current after the ramp.
     - every testbench with ldo_bias extracted (``signoff run signoff/ldo.toml`` and ``signoff/ldo_bias.toml``): bias_startup 3.59 to 7.12 uA over the corners, and the AC testbenches refuse a bias under 1 uA; trim bench witness ibias_witness_pct 0 in every sample. At tt after the ramp the witness reads 5.006 uA against 5.036 uA from the core's NMOS diode before the change. On the macro's flat extraction the loop testbench reads 5.006 uA at tt and 0.1 mA (``signoff sim signoff/ldo_macro.toml loop --corner tt``), and ``signoff run signoff/ldo_macro.toml`` meets phase_margin at every corner and load.
   * - M3
     - A test of the views would run before the LEF exists
     - ``make check`` ran pytest before ``make layout``, and build/ is not in a clean clone, so a test reading build/layout/ldo.lef would fail in CI and pass in a working tree.
     - medium
     - ``make check`` builds the layouts, the macro and its LEF, and the model first, then runs pytest and the sign-off runs.
     - the clean-clone CI run (``bash .ci/run`` in a fresh clone with an empty HOME), in which tests/test_views.py reads build/layout/ldo.lef and passes. The test fails, and does not skip, when the LEF, yosys or xschem is missing (checked in a copy without the LEF and on a PATH without the two tools).
   * - M4
     - A block whose vss is joined only through the substrate passes LVS
     - Magic extracts every block's taps as one substrate node, so a divider left without its vss strap would still match, while in silicon its foot would lift by its current times the substrate's resistance.
     - medium
     - Each block in the macro sits inside its own substrate marker (isosub, 81/53), 2.5 um from the next, and a p-tap guard ring on vss surrounds the macro.
     - LVS of ``signoff/ldo_macro.toml`` and its fault div_vss_strap_left_out, which leaves the divider's strap out of ``layout/ldo.tcl`` and is caught by lvs ("port vss lacks 1 res_high_po end"; faults check 2 of 2 passed in ``signoff run signoff/ldo_macro.toml``). The second fault, sns_strapped_to_vout, is caught by lvs as well.
   * - M5
     - New locked files fail every lock check until copied
     - Five locked files were added for the remaining blocks and the macro, and ``signoff run`` compares every file under the lock.
     - medium
     - Every locked file is copied unchanged before any other work, and a configuration not built yet has a pending row under a key with no colon (ldo_macro until the macro was drawn).
     - lock check of every configuration (``signoff run`` of ldo, ldo_ea, ldo_div, ldo_trim, ldo_comp, ldo_pass, ldo_bias, ldo_en and ldo_macro, each passing its lock check in the working tree, where the locked files stand beside it).
