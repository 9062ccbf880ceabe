# Test cases

The measurement tests read these inputs. All of them are the project's own.

| File | Made by | Contents |
|---|---|---|
| loop_v.dat, loop_i.dat | make_cases.py | the two runs of Tian's method on a loaded two-pole loop with a known phase margin |
| loop_v_garbled.dat | make_cases.py | loop_v.dat with one unparsable number |
| startup_whole.dat | make_cases.py | a supply-ramp waveform with an overshoot and a dip, settling at 12.333 us |
| startup_truncated.dat | make_cases.py | the same waveform, stopped at 30 us of its 40 us |
| op_regulating.txt, op_dead_bias.txt | make_cases.py | operating points inside the regulating band and in the zero-current bias state |
| psrr_first_order.dat | make_cases.py | a supply transfer of 60 dB rejection with a zero at 100 kHz, sampled at 10 kHz, 100 kHz and 1 MHz among other points |
| burst.sp | make_cases.py | a load-burst deck with six edges at 20 to 120 us (two full rises, two full falls and a partial rise and fall) and a stop time of 140 us |
| burst_whole.dat | make_cases.py | vout on that burst, with undershoots of 40, 10 and 60 mV and overshoots of 30, 12 and 45 mV, ringing up to 1.02 V after the partial rise, and the third rise starting from 1.01 V before vout has settled |
| burst_truncated.dat | make_cases.py | the same waveform, stopped at 110 us of its 140 us |
| burst_garbled.dat | make_cases.py | burst_whole.dat with one unparsable number |
| enable_whole.dat | make_cases.py | an enable run of 120 us with en high from 40 to 80 us, in which vout settles 5.333 us after en crosses half of vin at 41 us and falls under 50 mV at 90 us, the supply current with en low is 1.5 uA before the rising edge and 0.8 uA at the end, and the trim pins hold code 15 |
| enable_truncated.dat | make_cases.py | the same run, stopped at 100 us of its 120 us |
| enable_garbled.dat | make_cases.py | enable_whole.dat with one unparsable number |
| datasheet_values.csv | hand-written | a values table of the dc rows at the three corners, with tt neither least nor greatest and the order of the other two corners reversed between the loads |
| datasheet_values_garbled.csv | hand-written | the same table with one unparsable value |
| datasheet_line_values.csv | hand-written | a values table of the dc rows at tt with vin at 1.7 and 1.95 V |
| datasheet_block_output_error.csv | hand-written | the output-error bounds of a block configuration's dc runs at the three corners and both loads, from the schematic and from the layout, with the larger magnitude on either bound and 15.6 mV at ff_hot and 10 mA from the layout |
| datasheet_block_phase_margin.csv | hand-written | the phase margin of a block configuration's loop runs at the three corners and both loads, from the schematic and from the layout |
| datasheet_block_startup.csv | hand-written | the start-up time of a block configuration's start-up runs at the three corners and both loads, from the schematic and from the layout |
| datasheet_block_undershoot.csv | hand-written | the undershoot of a block configuration's step runs at the three corners, from the schematic and from the layout |
| model_parameters_tt.json | the model bench of `signoff run signoff/ldo.toml` at tt, before the trim | the fitted parameters of `model/ldo.va` at tt, with which the model's step and rejection are known. trim_step (0.685e-3, the trim bench at tt) and the three divider capacitances (zero, as the divider had none) were added by hand when the model gained them |
| loop_dead_bias.sp | hand-written | the loop testbench with vbp tied to vin, which the loop measurement must refuse |
| loop_live_bias.sp | hand-written | its twin with the bias connected, which the loop measurement must accept |
| crossings/blocks/tt_passives_low/*.log | a run of `make crossings` | the logs of every block testbench at one crossing, each ending in its exit status |
| crossings/ldo/ss_cold_high_vdd/loop.log, startup.log and the same at ff_hot_low_vdd | a run of `make crossings` | the logs of the whole-regulator loop and start-up runs at the two supply crossings |
| crossings/ldo/ss_cold_high_vdd/enable.log, crossings/ldo/ff_hot_low_vdd/enable.log | a run of `make crossings` | the logs of the whole-regulator enable runs at the two supply crossings, from a later run than the loop and start-up logs |
| crossings/loop_refused.log | hand-written | a loop log whose 10 mA run the loop measurement refused |
| crossings/ldo_comp_loop_failed.log | hand-written | a block testbench log of a run that stopped out of regulation |
| datasheet_macro_loop.csv | hand-written | the phase margin of the macro's loop runs at the three corners and both loads |
| datasheet_macro_step_tt.log, datasheet_macro_step_ss_cold.log, datasheet_macro_step_ff_hot.log | hand-written | the post-script output of the macro's step run at each corner, each with its own undershoot and overshoot |
| datasheet_macro_step_short.log | hand-written | a step post-script output with the overshoot missing |
| macro_pins.lef | hand-written | a LEF of a 100 x 80 um macro ldo with one pin on each side, vin at the south-east corner |
| macro_pins_inner.lef | hand-written | the same with sns short of the north edge |
| macro_pins_two_shapes.lef | hand-written | the same with a second shape on trim0 |
| macro_pins_no_size.lef | hand-written | the same without SIZE |
| macro_pins_bad_rect.lef | hand-written | the same with a RECT of three numbers |
| ldo_pins.lef | hand-written | a LEF holding ldo_div and ldo, with the 11 pins of ldo in another order than the subcircuit's |
| ldo_pins_wrong.lef | hand-written | the same with vdd for vin and no trim0 |
| ldo_pins_garbled.lef | hand-written | the same with one RECT missing its ';' |
| ldo_ports.sp | hand-written | a subcircuit split over continuation lines with parameters, and one whose ports cannot be read |
| ldo_variants.v | hand-written | a module ldo with vout and vref swapped, and a module ldo_bus with trim as a five-bit bus |
| ldo_garbled.v | hand-written | a module header without its ';' |
| ldo_instance.sch | hand-written | one instance of `ip/ldo.sym` with a port pin on each net, which xschem netlists for the views test |
| ldo_instance_missing.sch | hand-written | one instance of a symbol that does not exist |

`python3 tests/cases/make_cases.py` writes the generated files again.
