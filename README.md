# rev-rail

rev-rail is a capacitor-less 1.0 V low-dropout regulator for the clock-recovery PLL of an optical-link transceiver, designed at transistor level on the open SKY130 PDK. It takes a 0.6 V reference and a 1.7 to 1.95 V supply and delivers 0.1 to 10 mA into the PLL, whose 50 pF of on-chip capacitance is the only output capacitor. It is designed to keep its output within ±15 mV of 1.0 V untrimmed, over process, supply, temperature (-40 to 105 C) and mismatch, and within ±3 mV once each part is trimmed at 27 C through five pins. A pin en powers it down. The results below show how far the design meets that.

A two-stage Miller error amplifier drives the gate of a native NMOS source follower whose drain is fed from the supply through a power-down switch. A five-unit poly divider of ratio 0.6 feeds the output back to the amplifier's inverting input through a five-bit trim selector, which taps a short section of the divider around the 0.6 point, and a beta-multiplier biases every stage.

```
 vin ───┬───────────────┬─────────────────────────────────┐
        │               │                                 │ drain
    ldo_bias ── vbp ──► ldo_ea ──────────── vg ─────────► ldo_pass ── vout ──┬── load, 0.1 to 10 mA, 50 pF
                        ▲   ▲    │             │                             │
      vref (inp) ───────┘   │    n1 ── ldo_comp (Rz, Cc)                     sns, tied to vout at the load
                            │                                                │
                            └── fb (inm) ◄── ldo_trim ◄── ldo_div (2 over 3) ◄──┘
                                                ▲   th, tl
                                        trim4..trim0
```

## Results

Every block is drawn in Magic and extracted. Every figure below comes from the runs of `make datasheet`, which runs each testbench with `signoff sim signoff/ldo.toml` at the three corners with every block extracted from its layout. `signoff run signoff/ldo.toml`, which `make check` makes, runs the same testbenches and holds them to the limits. The reports of the sign-off runs are `build/signoff/NAME/report.json` for each configuration, and a table is printed by `python3 -m revrail.table --config signoff/ldo.toml build/signoff/ldo/spec/values.csv`. The table gives each row's view from the layout keys of the configuration. The output error is the mean minus and plus three sigma of 30 fixed-seed mismatch samples. A row given at tt only is specified at the typical corner alone. The trim rows are the project's own, in `signoff/ldo.toml`, and every row is judged at code 16 except the trimmed error.

| Row | Load | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Output voltage | 0.1 / 10 mA | extracted | 1.0002 / 0.9998 V | 1.0002 / 0.9999 V | 1.0004 / 0.9996 V | 0.985 to 1.015 V |
| Output error, mean ± 3 sigma | 0.1 mA | extracted | -6.49 to 6.25 mV | -6.60 to 6.31 mV | -6.26 to 6.42 mV | ±15 mV (stretch ±8 mV) |
| Output error, mean ± 3 sigma | 10 mA | extracted | -6.95 to 5.79 mV | -6.89 to 6.01 mV | -7.07 to 5.61 mV | ±15 mV (stretch ±8 mV) |
| Trimmed output error, mean ± 3 sigma | 0.1 mA | extracted | -1.02 to 1.22 mV | -1.02 to 1.17 mV | -0.95 to 1.17 mV | ±3 mV |
| Trimmed output error, mean ± 3 sigma | 10 mA | extracted | -1.47 to 0.76 mV | -1.31 to 0.88 mV | -1.77 to 0.38 mV | ±3 mV |
| Trim step, smallest / largest | 0.1 mA | extracted | 1.101 / 1.180 mV | 1.106 / 1.190 mV | 1.095 / 1.170 mV | 1.0 to 1.5 mV |
| Trim range, code 0 / code 31 | 0.1 mA | extracted | -17.70 / +17.61 mV | -17.82 / +17.67 mV | -17.40 / +17.71 mV | beyond ±15 mV |
| Ratio at code 16 against 0.6 | | extracted | 0.000 steps | -0.016 steps | -0.015 steps | ±0.5 steps |
| Systematic input offset | 0.1 / 10 mA | extracted | 0.126 / -0.148 mV | 0.097 / -0.077 mV | 0.242 / -0.244 mV | ±1 mV |
| Source-drain voltage of M1 | 0.1 / 10 mA | extracted | 0.449 / 0.449 V | 0.639 / 0.639 V | 0.215 / 0.215 V | 0.15 V (budget) |
| Source-drain voltage of M5 | 0.1 / 10 mA | extracted | 0.605 / 0.601 V | 0.302 / 0.297 V | 0.989 / 0.984 V | 0.25 V (budget) |
| Undershoot, 0.1 to 10 mA in 1 us | | extracted | 34.0 mV | 28.8 mV | 39.1 mV | 100 mV |
| Overshoot, 10 to 0.1 mA in 1 us | | extracted | 50.6 mV | 45.6 mV | 54.3 mV | 100 mV |
| Verilog-A model's undershoot against the transistors | | model against extracted | -4.29 % | -3.42 % | -4.81 % | ±20 % |
| Phase margin | 0.1 / 10 mA | extracted | 99.3 / 107.3 deg | 104.7 / 108.8 deg | 92.2 / 105.9 deg | 45 deg |
| Phase margin, macro extracted flat | 0.1 / 10 mA | macro | 98.6 / 106.6 deg | 104.0 / 108.2 deg | 91.5 / 105.1 deg | 45 deg |
| PSRR at 100 kHz | 10 mA | extracted | 66.2 dB | 56.6 dB | 69.7 dB | 22 dB |
| Start-up, within 2 % from t = 0 | 0.1 / 10 mA | extracted | 8.86 / 9.13 us | 10.32 / 10.64 us | 7.45 / 7.72 us | 20 us |
| Bias current after start-up | 0.1 / 10 mA | extracted | 5.01 / 5.00 uA | 3.59 / 3.59 uA | 7.12 / 7.12 uA | 1 uA |
| Quiescent current | 0.1 mA | extracted | 96.6 uA | | | 120 uA |
| Drop across the supply switch | 10 mA | extracted | 67.3 mV | 79.0 mV | 58.6 mV | 0.1 V (budget) |
| Start-up from en, within 2 %, worst of codes 0, 15, 16, 31 | 0.1 / 10 mA | extracted | 2.56 / 2.94 us | 4.50 / 4.92 us | 1.48 / 1.82 us | 20 us |
| Shutdown current, en low, worst of codes 0, 15, 16, 31 | 50 pF alone | extracted | 0.00042 uA | 0.00038 uA | 0.00295 uA | 1 uA at tt |
| Output with en low | 50 pF alone | extracted | 3.64 mV | 3.93 mV | 3.11 mV | 50 mV |
| Output noise, 10 kHz to 10 MHz | 0.1 / 10 mA | extracted | 82.2 / 71.7 uVrms | 73.0 / 63.7 uVrms | 92.5 / 80.4 uVrms | 100 uVrms (stretch) |
| Drawn area of ldo_bias / ldo_ea / ldo_comp / ldo_pass / ldo_div / ldo_trim / ldo_en | | layout | 10298.4 / 7125.7 / 2864.5 / 2072.6 / 5247.2 / 4612.9 / 1298.5 um2 | | | |
| Drawn area of the macro ldo, 226.89 x 188.88 um | | layout | 42855.0 um2, 1.28 times the sum of the blocks | | | |

The drawn areas are the figures CELL.area_um2 of `signoff run signoff/CELL.toml` for each block. Each of these configurations ends in SIGNOFF PASS with DRC (KLayout and Magic), LVS and extraction clean, and holds its own row at the three corners with that block alone extracted: ldo_ea and ldo_div the output error, ldo_trim and ldo_comp the phase margin, ldo_pass the undershoot, and ldo_bias and ldo_en the start-up time. `doc/datasheet.md` gives each of those rows with the block extracted and from its schematic. Extraction is capacitance only, so the figures on the extracted blocks hold no wire resistance. `doc/design_notes.md` gives hand estimates of the straps' resistance, and of the current density in the 10 mA path of ldo_pass and ldo_en against the kit's electromigration limits.

The extracted blocks and the schematic give different output errors with the same seeds, because the extracted netlists hold each finger as an instance of its own and the draws fall on other devices. Both are 30-sample estimates of the same spread. With every block extracted the worst |mean| + 3 sigma is 7.07 mV at ff_hot and 10 mA, and with every block from its schematic it is 6.02 mV (the block rows of ldo_ea and ldo_div in `doc/datasheet.md`). An earlier 300-sample run of the schematic at tt and 0.1 mA (`signoff sim signoff/ldo.toml dc --schematic --corner tt --samples 300 --at iload=1e-4`, before the last four blocks were drawn) gave a sigma of 1.95 mV and 6.09 mV for |mean| + 3 sigma. The stretch row of ±8 mV is judged on the extracted blocks, where it is met. The trimmed error is what remains after the trim bench has centred each sample at 27 C, 1.8 V and 0.1 mA and then moved it to the corner's own temperature and supply. The noise figure is a `.noise` estimate with the reference path noiseless. The runs of `signoff/ldo.toml` hold each block extracted alone with no wiring between the blocks. The row marked macro comes from the loop testbench on the macro extracted flat with its routing (`signoff sim signoff/ldo_macro.toml loop`, the runs macro/CORNER/loop of `make datasheet`), and the datasheet gives the load step there too. The model's row compares the undershoot of `model/ldo.va`, fitted at each corner to the blocks with the drawn blocks extracted, with the transistors' on the same load step. The full electrical tables, with minimum, typical and maximum over the corners, the model's agreement, long load bursts and the main curves, are in `doc/datasheet.md`. Results at the corner crossings are in `doc/crossings.md`. The power-down rows are the project's own, in `signoff/ldo.toml`. The output with en low is the highest vout through a supply ramp with en low and after power-down, and the shutdown current is held at tt and printed at the other corners. The enable testbench runs at trim codes 0, 15, 16 and 31, each pin driven from the testbench's supply, and each power-down row holds the worst of them.

## Ports

| Port | Direction | Range |
|---|---|---|
| vin | supply | 1.7 to 1.95 V, also the supply of the pass device, through the supply switch |
| vss | ground | 0 V, substrate |
| vref | input | 0.6 V, through 10 kOhm in every testbench |
| vout | output | 1.0 V, 0.1 to 10 mA, 50 pF |
| sns | input | Kelvin sense of vout for the divider |
| en | input | enable, static CMOS levels from vss to vin. High regulates and low powers down, with vout discharged. An open en reads low through a weak pull-down, and every testbench but the enable testbench holds en at vin through 10 kOhm |
| trim4..trim0 | input | trim code, trim4 the MSB, static CMOS levels from vss to vin. Code 16 is the untrimmed part, and an open pin reads as its bit of code 16. Every testbench drives the pins at code 16 through 10 kOhm |

## Blocks

Each block is one SPICE subcircuit in `ip/`. `ip/ldo.sp` wires them and includes their files. The netlists are hand-written, except `ip/ldo_ea.sp` and `ip/ldo_trim.sp`, whose repeated units are typed out by `ip/ldo_ea.py` and `ip/ldo_trim.py` with the device cards of `ip/cards.py` (a test checks that each pair agrees). The devices are the kit's nfet_01v8, pfet_01v8, nfet_03v3_nvt, res_high_po and cap_mim_m3_1, with junction areas on every MOS. `ip/ldo.sp` holds no wiring between the blocks, because an ideal capacitor would fail LVS of the macro. `signoff/ldo.toml` simulates the blocks extracted one by one with nothing between them, and `signoff/ldo_macro.toml` simulates the macro extracted flat, routing included.

| Block | Ports | Contents |
|---|---|---|
| ldo_bias | vin vss vbp on off | beta-multiplier, NMOS 1:4 at 40/5 with a 10.7 kOhm source resistor, PMOS 1:1 mirror of 10/1 units, start-up branch, vbp filter of about 25 kOhm from the diode and 42 PMOS capacitor units (19.4 to 21.3 pF) from vbp to vin; 5.0 uA a branch at tt. While off is high, vbn is held at vss, vbp at vin and the start-up branch off |
| ldo_ea | vin vss vbp inm inp n1 vg | pair of 4 x 90/0.17 a side with the n-well on the common source, mirror of one three-finger 24.75/1.2 device a side over an 11.6 kOhm source resistor, tail of 16 units (19.7 uA), second stage of 4 three-finger units of 24.63/1.2, each over its own 11.6 kOhm resistor, against 32 units (40 uA), dummies |
| ldo_comp | n1 vg vss | Rz of 13.7 kOhm (res_high_po, body on vss) in series with Cc of 4.5 pF (cap_mim_m3_1, bottom plate on the node between them), a dummy resistor at each end of Rz |
| ldo_pass | vin vg vout vss | six 100/0.55 nfet_03v3_nvt fingers |
| ldo_div | sns th tl vss | five 8.0 kOhm res_high_po units of 2.85 x 69 um, two above the 0.6 point and three below. The unit on each side of the 0.6 point is split into 65.15 um and a 3.2 um sub-unit, and the two sub-units in series form the trim section th to tl (1.0 kOhm). A 2.45 pF MIM capacitor from th to sns keeps the ratio flat with frequency against the trim's capacitance. A dummy unit at each end |
| ldo_trim | vin vss th tl trim4 trim3 trim2 trim1 trim0 fb on off | 32 res_high_po segments of 2.85 x 0.51 um (200 Ohm) across th and tl with a dummy at each end, a five-level tree of 62 nfet_01v8 switches of 10/0.15 um from the segment nodes to fb, two inverters a pin on a rail that a 10/0.5 um pfet_01v8 cuts from vin while en is low, a weak pull-up on trim4 and pull-downs on the other pins, off while en is low |
| ldo_en | vin vss en on off vg vout drain | supply switch of eight 100/0.25 um pfet_01v8 fingers from vin to drain, the follower's drain, two inverters that make off (high while powered down) and on, a weak pull-down on en, a vg pull-down and an output discharge device of about 1.1 kOhm, both on off |

The second-stage sink M6 is narrowed by 0.5 % from the published zero-offset rule, so that M6 and M7 balance at the drain voltages they really see. `doc/design_notes.md` gives the correction and the runs that found it.

## Views

Each block has its schematic in `ip/` and its layout script in `layout/`. `make layout` builds every layout into `build/layout/BLOCK.gds`, and `signoff/ldo.toml` simulates each block from its extraction.

| Block | Layout | Configuration | Its own row, with the block alone extracted |
|---|---|---|---|
| ldo_bias | `layout/ldo_bias.tcl` | `signoff/ldo_bias.toml` | startup on the start-up testbench |
| ldo_ea | `layout/ldo_ea.tcl` | `signoff/ldo_ea.toml` | output_error on the dc testbench, 30 samples |
| ldo_comp | `layout/ldo_comp.tcl` | `signoff/ldo_comp.toml` | phase_margin on the loop testbench |
| ldo_pass | `layout/ldo_pass.tcl` | `signoff/ldo_pass.toml` | undershoot on the step testbench |
| ldo_div | `layout/ldo_div.tcl` | `signoff/ldo_div.toml` | output_error on the dc testbench, 30 samples |
| ldo_trim | `layout/ldo_trim.tcl` | `signoff/ldo_trim.toml` | phase_margin on the loop testbench |
| ldo_en | `layout/ldo_en.tcl` | `signoff/ldo_en.toml` | startup on the start-up testbench |

Each configuration adds DRC (KLayout and Magic), LVS and extraction to its row, and its planted layout fault. The Verilog-A model `model/ldo.va` is built by `make model` into `build/model/ldo.osdi`.

The seven blocks are placed and routed by hand in one cell, ldo, the hard macro that an integrator places beside the PLL. Its configuration `signoff/ldo_macro.toml` extracts it flat from its layout, checks its LEF, and holds it to the phase margin on the whole-regulator loop testbench. vin, vss and vout are wide pins on metal5, and vref, sns, en and trim4..trim0 are metal2 pins at the edge. `doc/design_notes.md` gives the floorplan, the routing and the 10 mA path.

| View | File | Built by |
|---|---|---|
| schematic | `ip/ldo.sp`, which includes the seven blocks' files | hand-written |
| layout | `build/layout/ldo.gds`, from `layout/ldo.tcl` | `make layout` (`make layout-ldo` after the blocks) |
| LEF abstract, pins on their metal and the rest as obstruction | `build/layout/ldo.lef` | Magic, in `make layout-ldo` |
| Verilog black box, for the digital flow | `ip/ldo.v` | hand-written |
| xschem symbol, which netlists to the subcircuit ldo with its ports in order | `ip/ldo.sym` | hand-written |

`tests/test_views.py` checks that the subcircuit, the module that yosys reads from `ip/ldo.v`, the instance line that xschem writes for `ip/ldo.sym` from `tests/cases/ldo_instance.sch`, and the pins of the LEF name the same ports, and fails when a view is missing. `python3 -m revrail.views` prints the four port lists.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| SKY130 (sky130A under `$PDK_ROOT`) | device models |
| `signoff` | the project's sign-off command, installed on the machine and tested there (`signoff help`) |
| Python 3 with numpy, scipy and pytest | measurements in `revrail/` and their tests |
| OpenVAF | compiles the Verilog-A model `model/ldo.va` for ngspice |
| matplotlib | the datasheet's plots, installed by `make datasheet` in a venv of its own under `build/` |
| GNU make | the build and the test command |
| Magic (with the kit's `sky130A.magicrc`) | builds the layout of every block from `layout/BLOCK.tcl`, which share the helpers of `layout/draw.tcl`, then the macro from `layout/ldo.tcl` and its LEF |
| KLayout Python module (`$PYTHON_EXE`) | draws `doc/BLOCK_layout.png` and `doc/ldo_layout.png` |
| yosys and xschem | read the black box and netlist the symbol in `tests/test_views.py` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which `make check` prints.

## Use

| Command | What it does |
|---|---|
| `make` | simulates every testbench at tt and prints the typical results table |
| `make check` | the test command: the layout and model builds, then pytest, then `signoff run` on every configuration in `signoff/` (`ldo.toml`, one `ldo_BLOCK.toml` for each of the seven blocks and `ldo_macro.toml`), then the pending list |
| `bash .ci/run` | installs what the checks use and runs `make check`, printing its wall time |
| `make model` | compiles `model/ldo.va` with OpenVAF into `build/model/ldo.osdi`, which the model bench loads |
| `make layout` | builds `build/layout/BLOCK.gds` from `layout/BLOCK.tcl` for every drawn block (`make layout-BLOCK` for one), then the macro `build/layout/ldo.gds` and its LEF `build/layout/ldo.lef` |
| `make layout-png` | redraws `doc/BLOCK_layout.png` and `doc/ldo_layout.png` from those GDS files |
| `benches/blocks/run BENCH CORNER` | runs a block testbench of `benches/blocks/` at tt, ss_cold, ff_hot or one of the crossings that `benches/blocks/corners/make_corners.sh` writes |
| `make datasheet` | runs the whole-regulator testbenches at the three corners and each block's own row with the block extracted and from its schematic, four runs at a time, and writes `doc/datasheet.md` from its template with the tables and plots in `doc/datasheet/`. It is not part of `make check`. |
| `make bursts` | fits the Verilog-A model afresh to the blocks at the three corners with the model bench, runs the model alone through a 5 ms seeded burst of random load steps at each, three corners at a time, and writes `doc/datasheet/bursts.csv` and `doc/datasheet/bursts.png` for the datasheet. It is not part of `make check`, and it ends non-zero when a corner fails, after writing the table. |
| `make crossings` | runs every block testbench at each corner crossing and the whole-regulator loop, start-up and enable testbenches at the two supply crossings, three runs at a time, then writes `doc/crossings.md`, and ends non-zero when a run gives no result |

While designing, one bench at one corner is run with `signoff sim signoff/ldo.toml BENCH --corner tt`.

## Testbenches

The testbenches in `benches/` are plain ngspice decks, named as the figures' prefixes in `signoff/ldo.limits.toml`, the locked copy of the specification's limits. Each feeds vref from 0.6 V through 10 kOhm and vin through 0.5 Ohm, drives the trim pins at code 16 through 10 kOhm from vin or vss (the enable testbench at codes 0, 15, 16 and 31), and loads vout with 50 pF and the load set by the parameter iload.

| Bench | Stimulus | Figures |
|---|---|---|
| dc | 14 us transient from the regulating point, resistive load, mean of the last 2 us | vout_v, vout_err_mv, vos_mv, iq_ua, with vg_v, vsd1_v, vsd5_v, vsd7_v, vsw_v (the supply switch's drop), ibias_ua |
| loop | AC, loop broken between vout and sns, Tian's method | pm_deg, ugf_hz, gm_db |
| step | load current 0.1 to 10 mA at 20 us and back at 40 us, 1 us edges | undershoot_mv, overshoot_mv |
| psrr | AC on the supply, 10 mA | psrr_db at 100 kHz |
| startup | supply ramp from 0 V at t = 0 to vdd at 10 us, every node at 0 V, 50 us | settle_us, ibias_ua, vpeak_v, vdip_v |
| noise | .noise at vout, reference resistor noiseless | vn_uvrms from 10 kHz to 10 MHz |
| enable | supply ramp from 0 V to vdd in 10 us with en low, en driven through 10 kOhm high from 40 to 80 us with 1 us edges, 120 us; the resistive load is connected only while en is high; trim code set by the parameter code, each pin through 10 kOhm from vin or vss | code (read back from the pins), settle_us from en's crossing of half of vin, ioff_ua, vout_off_mv, toff_us, with vfinal_v, vpeak_v and the figures of each window |
| trim | command bench, below | code, trimmed_err_light_mv, trimmed_err_heavy_mv, step_min_mv, step_max_mv, range_below_mv, range_above_mv, ratio16_err_steps |

The bench trim is a command bench, `python3 -m revrail.trim`, around the deck `benches/trim.sp`. In one ngspice process for each corner and sample it searches the code bit by bit from the MSB at 27 C, 1.8 V and 0.1 mA, keeps the nearer of the last code below 1.0 V and the code above it, and then measures vout with that code at the corner's own temperature and supply at both loads. The supply, the load and the pins change with `alter`, and `option temp` is set before every analysis, because `reset` would put the deck's own temperature back. The bias current at the trim point is compared with a second process whose deck is at 27 C, and a run more than 0.5 % off is refused. Runs without mismatch also sweep all 32 codes at the corner (step, range and the ratio at code 16), leave trim4 or trim0 open (open_trim4_mv, open_trim0_mv), and step every pin at once from code 15 to 16 and back while regulating (`benches/trim_msb.sp`, msb_glitch_mv).

The bench model is a command bench, `python3 -m revrail.model_bench`, rather than a deck. At each corner it fits the Verilog-A model `model/ldo.va` to fresh runs of the blocks, then runs the model and the transistor-level regulator on the load step of `benches/step.sp` and the supply AC run of `benches/psrr.sp`. It prints undershoot_err_pct, the model's undershoot against the transistors' in percent, with model_ and transistor_undershoot_mv, overshoot_mv and psrr_100k_db beside it, and leaves the fitted parameters in `model_parameters.json` in its run folder. The model's laws and the block runs behind each parameter are given in `doc/design_notes.md`.

The AC testbenches, the start-up testbench and the trim bench read the bias current (ibias_ua) from `benches/bias_witness.sp`, a replica of the bias's diode side on copies of vin and vbp, because extraction renumbers the devices inside the drawn bias.

Phase margin, undershoot, overshoot, settling time, supply rejection and integrated noise are computed by the post scripts in `revrail/`. Each refuses a run that ended before its stop time, a missing or garbled table, and an AC run whose operating point is outside 1.0 V ± 15 mV or whose bias current is under 1 uA. Their tests are in `tests/`, on signals with known answers, with the project's test inputs in `tests/cases/`.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff's faults check applies to a copy of the project. The check passes only when the named item then fails.

| Patch | Slip | Configuration | Must fail |
|---|---|---|---|
| `cc_to_vss.patch` | Cc from n1 to vss instead of to Rz in ldo_comp | `signoff/ldo.toml` | phase_margin |
| `startup_ungated.patch` | the start-up branch of ldo_bias left out of power-down, so that its pull-up drives the kick device with en low | `signoff/ldo.toml` | shutdown_current |
| `bias_resistor_wide.patch` | the bias resistor of ldo_bias drawn 2.85 um wide for 1.41 um, which about doubles every bias current and moves the model's fitted currents with it | `signoff/ldo.toml` | iq |
| `pair_gate_swap.patch` | the even fingers of the input pair gated from the other input in `layout/ldo_ea.tcl` | `signoff/ldo_ea.toml` | lvs |
| `div_upper_in_lower.patch` | the lower end of an upper unit of the divider wired into the lower leg in `layout/ldo_div.tcl` | `signoff/ldo_div.toml` | lvs |
| `trim_levels_swapped.patch` | the gate lines of levels 4 and 5 of the switch tree exchanged in `layout/ldo_trim.tcl` | `signoff/ldo_trim.toml` | lvs |
| `rz_bypassed.patch` | vg's strap in `layout/ldo_comp.tcl` drawn along Rz onto mid, which shorts Rz | `signoff/ldo_comp.toml` | lvs |
| `pass_gate_on_vout.patch` | one pass finger's gate left on the source strip beside it, so on vout, in `layout/ldo_pass.tcl` | `signoff/ldo_pass.toml` | lvs |
| `mirror_drain_swapped.patch` | one unit of the PMOS mirror drawn with its drain on diode where vbn was meant, in `layout/ldo_bias.tcl` | `signoff/ldo_bias.toml` | lvs |
| `switch_gate_on.patch` | the supply switch's gates on on instead of off in `layout/ldo_en.tcl` | `signoff/ldo_en.toml` | lvs |
| `div_vss_strap_left_out.patch` | the divider's vss strap left out of the macro's routing in `layout/ldo.tcl`, so its taps reach vss only through the substrate, which its substrate marker cuts off | `signoff/ldo_macro.toml` | lvs |
| `sns_strapped_to_vout.patch` | sns strapped to vout on metal5 inside the macro in `layout/ldo.tcl` | `signoff/ldo_macro.toml` | lvs |

The three faults of `signoff/ldo.toml` patch the block's netlist and its layout script alike, and are built with `make layout`, so LVS still matches and the extraction carries the slip. The layout faults are built with `make layout-BLOCK` (`make layout-ldo` for the macro) and patch the script alone.

## Documents

| Document | Contents |
|---|---|
| `doc/design_notes.md` | the offset correction, the Verilog-A model and each design failure met, with its cause and fix |
| `doc/design_review.rst` | the findings of the design review and the run that covers each |
| `doc/BLOCK_layout.png`, `doc/ldo_layout.png` | a picture of each block's layout and of the macro, generated by `make layout-png` |
| `doc/datasheet.md` | the datasheet, generated by `make datasheet` from `doc/datasheet.template.md`, with its figures in `doc/datasheet/electrical.csv`, its runs in `doc/datasheet/runs.csv`, the model's load bursts from `make bursts` in `doc/datasheet/bursts.csv` and its plots |
| `doc/crossings.md` | results at the corner crossings (supply against temperature, passives against devices), generated by `make crossings` |
