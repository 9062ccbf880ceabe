# rev-rail

rev-rail is a capacitor-less 1.0 V low-dropout regulator for the clock-recovery PLL of an optical-link transceiver, designed at transistor level on the open SKY130 PDK. It takes a 0.6 V reference and a 1.7 to 1.95 V supply and delivers 0.1 to 10 mA into the PLL, whose 50 pF of on-chip capacitance is the only output capacitor. It is designed to keep its output within ±15 mV of 1.0 V untrimmed, over process, supply, temperature (-40 to 105 C) and mismatch, and the results below show how far the schematic meets that.

A two-stage Miller error amplifier drives the gate of a native NMOS source follower whose drain is the supply. A five-unit poly divider of ratio 0.6 feeds the output back to the amplifier's inverting input, and a beta-multiplier biases every stage.

```
 vin ───┬───────────────┬─────────────────────────────────┐
        │               │                                 │ drain
    ldo_bias ── vbp ──► ldo_ea ──────────── vg ─────────► ldo_pass ── vout ──┬── load, 0.1 to 10 mA, 50 pF
                        ▲   ▲    │             │                             │
      vref (inp) ───────┘   │    n1 ── ldo_comp (Rz, Cc)                     sns, tied to vout at the load
                            │                                                │
                            └──── fb (inm) ◄──── ldo_div (2 over 3) ◄────────┘
```

## Results

ldo_ea is drawn in Magic and extracted, and the other four blocks are simulated from their schematics. Every figure below comes from the runs of `make datasheet`, which runs each testbench with `signoff sim signoff/ldo.toml` at the three corners with ldo_ea extracted from its layout, unless its source says schematic. `signoff run signoff/ldo.toml`, which `make check` makes, runs the same testbenches and holds them to the limits. The schematic figures come from `signoff sim signoff/ldo.toml dc --schematic --corner CORNER`. The reports of the sign-off runs are `build/signoff/ldo/report.json` and `build/signoff/ldo_ea/report.json`, and a table is printed by `python3 -m revrail.table --config signoff/ldo.toml build/signoff/ldo/spec/values.csv`. The table gives each row's view from the layout keys of the configuration. The output error is the mean minus and plus three sigma of 30 fixed-seed mismatch samples. A row given at tt only is specified at the typical corner alone.

| Row | Load | Source | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Output voltage | 0.1 / 10 mA | extracted | 1.0002 / 0.9998 V | 1.0002 / 0.9999 V | 1.0004 / 0.9996 V | 0.985 to 1.015 V |
| Output error, mean ± 3 sigma | 0.1 mA | extracted | -4.01 to 4.94 mV | -4.07 to 4.91 mV | -3.83 to 5.14 mV | ±15 mV (stretch ±8 mV) |
| Output error, mean ± 3 sigma | 10 mA | extracted | -4.46 to 4.49 mV | -4.35 to 4.62 mV | -4.63 to 4.34 mV | ±15 mV (stretch ±8 mV) |
| Output error, mean ± 3 sigma | 0.1 mA | schematic | -6.15 to 6.94 mV | -6.16 to 6.85 mV | -6.00 to 7.22 mV | ±15 mV (stretch ±8 mV) |
| Output error, mean ± 3 sigma | 10 mA | schematic | -6.60 to 6.50 mV | -6.44 to 6.57 mV | -6.80 to 6.42 mV | ±15 mV (stretch ±8 mV) |
| Systematic input offset | 0.1 / 10 mA | extracted | 0.126 / -0.141 mV | 0.097 / -0.071 mV | 0.242 / -0.235 mV | ±1 mV |
| Systematic input offset | 0.1 / 10 mA | schematic | 0.130 / -0.137 mV | 0.100 / -0.068 mV | 0.247 / -0.228 mV | ±1 mV |
| Source-drain voltage of M1 | 0.1 / 10 mA | extracted | 0.449 / 0.449 V | 0.639 / 0.639 V | 0.215 / 0.215 V | 0.15 V (budget) |
| Source-drain voltage of M5 | 0.1 / 10 mA | extracted | 0.605 / 0.601 V | 0.302 / 0.297 V | 0.989 / 0.984 V | 0.25 V (budget) |
| Undershoot, 0.1 to 10 mA in 1 us | | extracted | 33.8 mV | 28.4 mV | 39.5 mV | 100 mV |
| Overshoot, 10 to 0.1 mA in 1 us | | extracted | 49.8 mV | 44.9 mV | 53.3 mV | 100 mV |
| Verilog-A model's undershoot against the transistors | | model against extracted | -3.48 % | -2.50 % | -6.78 % | ±20 % |
| Phase margin | 0.1 / 10 mA | extracted | 96.9 / 105.6 deg | 101.8 / 106.7 deg | 90.0 / 104.6 deg | 45 deg |
| PSRR at 100 kHz | 10 mA | extracted | 46.0 dB | 44.5 dB | 47.9 dB | 22 dB |
| Start-up, within 2 % from t = 0 | 0.1 / 10 mA | extracted | 8.59 / 8.84 us | 9.94 / 10.24 us | 7.24 / 7.49 us | 20 us |
| Bias current after start-up | 0.1 / 10 mA | extracted | 5.04 / 5.03 uA | 3.59 / 3.58 uA | 7.23 / 7.23 uA | 1 uA |
| Quiescent current | 0.1 mA | extracted | 94.7 uA | | | 120 uA |
| Output noise, 10 kHz to 10 MHz | 0.1 / 10 mA | extracted | 86.4 / 74.8 uVrms | 77.3 / 67.0 uVrms | 96.0 / 82.7 uVrms | 100 uVrms (stretch) |
| Drawn area of ldo_ea | | layout | 7125.7 um2 | | | |

The drawn area is the figure ldo_ea.area_um2 of `signoff run signoff/ldo_ea.toml`, which ends in SIGNOFF PASS with DRC (KLayout and Magic), LVS and extraction clean and the output error met on the extracted core at the three corners. Extraction is capacitance only, so the figures on the extracted core hold no wire resistance. `doc/design_notes.md` gives a hand estimate of each strap's resistance and the offset it could cause.

The extracted core and the schematic give different output errors with the same seeds, because the extracted netlist holds each finger as an instance of its own and the draws fall on other devices. Both are 30-sample estimates of the same spread. The noise figure is a `.noise` estimate with the reference path noiseless. The model's row compares the undershoot of `model/ldo.va`, fitted at each corner to the blocks with ldo_ea extracted, with the transistors' on the same load step. The full electrical tables, with minimum, typical and maximum over the corners, the model's agreement, long load bursts and the main curves, are in `doc/datasheet.md`. Results at the corner crossings are in `doc/crossings.md`. The trim on pins and the power-down pin are not built yet, and each of their parts stands in `signoff/pending`.

## Ports

| Port | Direction | Range |
|---|---|---|
| vin | supply | 1.7 to 1.95 V, also the drain of the pass device |
| vss | ground | 0 V, substrate |
| vref | input | 0.6 V, through 10 kOhm in every testbench |
| vout | output | 1.0 V, 0.1 to 10 mA, 50 pF |
| sns | input | Kelvin sense of vout for the divider |

## Blocks

Each block is one SPICE subcircuit in `ip/`. `ip/ldo.sp` wires them and includes their files. The netlists are hand-written, except `ip/ldo_ea.sp`, whose repeated units are typed out by `ip/ldo_ea.py` (a test checks that the two agree). The devices are the kit's nfet_01v8, pfet_01v8, nfet_03v3_nvt, res_high_po and cap_mim_m3_1, with junction areas on every MOS and estimated wire capacitances (C elements named cw_NET) on every net that is not drawn.

| Block | Ports | Contents |
|---|---|---|
| ldo_bias | vin vss vbp | beta-multiplier, NMOS 1:4 at 40/5 with a 10.7 kOhm source resistor, PMOS 1:1 mirror of 10/1 units, start-up branch, vbp filter of about 25 kOhm from the diode and 42 PMOS capacitor units (19.4 to 21.3 pF) from vbp to vin; 5.0 uA a branch at tt |
| ldo_ea | vin vss vbp inm inp n1 vg | pair of 4 x 90/0.17 a side with the n-well on the common source, mirror of one three-finger 24.75/1.2 device a side over an 11.6 kOhm source resistor, tail of 16 units (19.7 uA), second stage of 4 three-finger units of 24.63/1.2, each over its own 11.6 kOhm resistor, against 32 units (40 uA), dummies |
| ldo_comp | n1 vg vss | Rz of 13.7 kOhm (res_high_po, body on vss) in series with Cc of 4.5 pF (cap_mim_m3_1) |
| ldo_pass | vin vg vout vss | six 100/0.55 nfet_03v3_nvt fingers |
| ldo_div | sns fb vss | five 8.0 kOhm res_high_po units of 2.85 x 69 um, two above fb and three below |

The second-stage sink M6 is narrowed by 0.5 % from the published zero-offset rule, so that M6 and M7 balance at the drain voltages they really see. `doc/design_notes.md` gives the correction and the runs that found it.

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
| Magic (with the kit's `sky130A.magicrc`) | builds the ldo_ea layout from `layout/ldo_ea.tcl` |
| KLayout Python module (`$PYTHON_EXE`) | draws `doc/ldo_ea_layout.png` |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which `make check` prints.

## Use

| Command | What it does |
|---|---|
| `make` | simulates every testbench at tt and prints the typical results table |
| `make check` | the test command: pytest, then the layout and model builds, then `signoff run` on every configuration in `signoff/` (`ldo.toml` and `ldo_ea.toml`), then the pending list |
| `bash .ci/run` | installs what the checks use and runs `make check`, printing its wall time |
| `make model` | compiles `model/ldo.va` with OpenVAF into `build/model/ldo.osdi`, which the model bench loads |
| `make layout` | builds `build/layout/ldo_ea.gds` from `layout/ldo_ea.tcl` |
| `make layout-png` | redraws `doc/ldo_ea_layout.png` from that GDS |
| `benches/blocks/run BENCH CORNER` | runs a block testbench of `benches/blocks/` at tt, ss_cold, ff_hot or one of the crossings that `benches/blocks/corners/make_corners.sh` writes |
| `make datasheet` | runs the six whole-regulator testbenches at the three corners, three runs at a time, and writes `doc/datasheet.md` from its template with the tables and plots in `doc/datasheet/`. It is not part of `make check`. |
| `make bursts` | fits the Verilog-A model afresh to the blocks at the three corners with the model bench, runs the model alone through a 5 ms seeded burst of random load steps at each, three corners at a time, and writes `doc/datasheet/bursts.csv` and `doc/datasheet/bursts.png` for the datasheet. It is not part of `make check`, and it ends non-zero when a corner fails, after writing the table. |
| `make crossings` | runs every block testbench at each corner crossing and the whole-regulator loop and start-up testbenches at the two supply crossings, three runs at a time, then writes `doc/crossings.md`, and ends non-zero when a run gives no result |

While designing, one bench at one corner is run with `signoff sim signoff/ldo.toml BENCH --corner tt`.

## Testbenches

The testbenches in `benches/` are plain ngspice decks, named as the figures' prefixes in `signoff/ldo.limits.toml`, the locked copy of the specification's limits. Each feeds vref from 0.6 V through 10 kOhm and vin through 0.5 Ohm, and loads vout with 50 pF and the load set by the parameter iload.

| Bench | Stimulus | Figures |
|---|---|---|
| dc | 14 us transient from the regulating point, resistive load, mean of the last 2 us | vout_v, vout_err_mv, vos_mv, iq_ua, with vg_v, vsd1_v, vsd5_v, vsd7_v, ibias_ua |
| loop | AC, loop broken between vout and sns, Tian's method | pm_deg, ugf_hz, gm_db |
| step | load current 0.1 to 10 mA at 20 us and back at 40 us, 1 us edges | undershoot_mv, overshoot_mv |
| psrr | AC on the supply, 10 mA | psrr_db at 100 kHz |
| startup | supply ramp from 0 V at t = 0 to vdd at 10 us, every node at 0 V, 50 us | settle_us, ibias_ua, vpeak_v, vdip_v |
| noise | .noise at vout, reference resistor noiseless | vn_uvrms from 10 kHz to 10 MHz |

The bench model is a command bench, `python3 -m revrail.model_bench`, rather than a deck. At each corner it fits the Verilog-A model `model/ldo.va` to fresh runs of the five blocks, then runs the model and the transistor-level regulator on the load step of `benches/step.sp` and the supply AC run of `benches/psrr.sp`. It prints undershoot_err_pct, the model's undershoot against the transistors' in percent, with model_ and transistor_undershoot_mv, overshoot_mv and psrr_100k_db beside it, and leaves the fitted parameters in `model_parameters.json` in its run folder. The model's laws and the block runs behind each parameter are given in `doc/design_notes.md`.

Phase margin, undershoot, overshoot, settling time, supply rejection and integrated noise are computed by the post scripts in `revrail/`. Each refuses a run that ended before its stop time, a missing or garbled table, and an AC run whose operating point is outside 1.0 V ± 15 mV or whose bias current is under 1 uA. Their tests are in `tests/`, on signals with known answers, with the project's test inputs in `tests/cases/`.

## Planted faults

Each planted fault is a patch in `tests/faults/` that signoff's faults check applies to a copy of the project. The check passes only when the named item then fails.

| Patch | Slip | Configuration | Must fail |
|---|---|---|---|
| `cc_to_vss.patch` | Cc from n1 to vss instead of to Rz in ldo_comp | `signoff/ldo.toml` | phase_margin |
| `bias_resistor_wide.patch` | the bias resistor of ldo_bias drawn 2.85 um wide for 1.41 um, which about doubles every bias current and moves the model's fitted currents with it | `signoff/ldo.toml` | iq |
| `pair_gate_swap.patch` | the even fingers of the input pair gated from the other input in `layout/ldo_ea.tcl`, rebuilt with `make layout` | `signoff/ldo_ea.toml` | lvs |

## Documents

| Document | Contents |
|---|---|
| `doc/design_notes.md` | the offset correction, the Verilog-A model and each design failure met, with its cause and fix |
| `doc/design_review.rst` | the findings of the design review and the run that covers each |
| `doc/ldo_ea_layout.png` | picture of the ldo_ea layout, generated by `make layout-png` |
| `doc/datasheet.md` | the datasheet, generated by `make datasheet` from `doc/datasheet.template.md`, with its figures in `doc/datasheet/electrical.csv`, its runs in `doc/datasheet/runs.csv`, the model's load bursts from `make bursts` in `doc/datasheet/bursts.csv` and its plots |
| `doc/crossings.md` | results at the corner crossings (supply against temperature, passives against devices), generated by `make crossings` |
