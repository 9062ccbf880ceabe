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

Every figure below comes from the schematic (no block is drawn yet), from the run `signoff run signoff/ldo.toml` that `make check` makes. Its report is `build/signoff/ldo/report.json`, and the table is printed by `python3 -m revrail.table build/signoff/ldo/spec/values.csv`. The output error is the mean minus and plus three sigma of 30 fixed-seed mismatch samples. A row given at tt only is specified at the typical corner alone.

| Row | Load | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| Output voltage | 0.1 / 10 mA | 1.0001 / 0.9999 V | 1.0001 / 0.9999 V | 1.0003 / 0.9999 V | 0.985 to 1.015 V |
| Output error, mean ± 3 sigma | 0.1 mA | -7.10 to 7.57 mV | -7.32 to 7.70 mV | -6.57 to 7.28 mV | ±15 mV (stretch ±8 mV) |
| Output error, mean ± 3 sigma | 10 mA | -7.32 to 7.35 mV | -7.46 to 7.56 mV | -6.96 to 6.89 mV | ±15 mV (stretch ±8 mV) |
| Systematic input offset | 0.1 / 10 mA | 0.066 / -0.067 mV | 0.033 / -0.051 mV | 0.159 / -0.077 mV | ±1 mV |
| Undershoot, 0.1 to 10 mA in 1 us | | 38.0 mV | 32.4 mV | 44.9 mV | 100 mV |
| Overshoot, 10 to 0.1 mA in 1 us | | 51.0 mV | 46.8 mV | 52.3 mV | 100 mV |
| Phase margin | 0.1 / 10 mA | 78.3 / 89.0 deg | 83.5 / 90.2 deg | 69.7 / 87.0 deg | 45 deg |
| PSRR at 100 kHz | 10 mA | 48.2 dB | 46.4 dB | 50.7 dB | 22 dB |
| Start-up, within 2 % from t = 0 | 0.1 / 10 mA | 7.39 / 7.37 us | 8.24 / 8.27 us | 6.33 / 6.22 us | 20 us |
| Bias current after start-up | 0.1 / 10 mA | 5.04 / 5.03 uA | 3.59 / 3.58 uA | 7.23 / 7.23 uA | 1 uA |
| Quiescent current | 0.1 mA | 70.7 uA | | | 120 uA |
| Output noise, 10 kHz to 10 MHz | 0.1 / 10 mA | 152 / 134 uVrms | 127 / 113 uVrms | 178 / 152 uVrms | 100 uVrms (stretch) |

The noise stretch row is missed at every corner. The figure is a `.noise` estimate with the reference path noiseless. The Verilog-A model's undershoot against the transistors has no figure yet, because the model is not built. Both stand in `signoff/pending`, with the layout of ldo_ea, the planted faults, the crossings run and the datasheet.

## Ports

| Port | Direction | Range |
|---|---|---|
| vin | supply | 1.7 to 1.95 V, also the drain of the pass device |
| vss | ground | 0 V, substrate |
| vref | input | 0.6 V, through 10 kOhm in every testbench |
| vout | output | 1.0 V, 0.1 to 10 mA, 50 pF |
| sns | input | Kelvin sense of vout for the divider |

## Blocks

Each block is one hand-written SPICE subcircuit in `ip/`. `ip/ldo.sp` wires them and includes their files. The devices are the kit's nfet_01v8, pfet_01v8, nfet_03v3_nvt, res_high_po and cap_mim_m3_1, with junction areas on every MOS and estimated wire capacitances (C elements named cw_NET) on every net that is not drawn.

| Block | Ports | Contents |
|---|---|---|
| ldo_bias | vin vss vbp | beta-multiplier, NMOS 1:4 at 40/5 with a 10.7 kOhm source resistor, PMOS 1:1 mirror of 10/1 units, start-up branch; 5.0 uA a branch at tt |
| ldo_ea | vin vss vbp inm inp n1 vg | pair of 4 x 90/0.17 a side with the n-well on the common source, mirror of 2 x 4.125/3.6 a side, tail of 8 units (9.9 uA), second stage of 12 x 4.08/3.6 against 24 units (30 uA), dummies |
| ldo_comp | n1 vg | Rz of 8.2 kOhm (res_high_po) in series with Cc of 2.26 pF (cap_mim_m3_1) |
| ldo_pass | vin vg vout vss | six 100/0.55 nfet_03v3_nvt fingers |
| ldo_div | sns fb vss | five 9.6 kOhm res_high_po units of 2.85 x 83 um, two above fb and three below |

The second-stage sink M6 is narrowed by 1.1 % from the published zero-offset rule, so that M6 and M7 balance at the drain voltages they really see. `doc/design_notes.md` gives the correction and the runs that found it.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every simulation |
| SKY130 (sky130A under `$PDK_ROOT`) | device models |
| `signoff` | the project's sign-off command, installed on the machine and tested there (`signoff help`) |
| Python 3 with numpy, scipy and pytest | measurements in `revrail/` and their tests |
| GNU make | the build and the test command |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list `signoff/pending`, which `make check` prints.

## Use

| Command | What it does |
|---|---|
| `make` | simulates every testbench at tt and prints the typical results table |
| `make check` | the test command: pytest, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `bash .ci/run` | installs what the checks use and runs `make check`, printing its wall time |
| `benches/blocks/run BENCH CORNER` | runs a block testbench of `benches/blocks/` at tt, ss_cold or ff_hot |

While designing, one bench at one corner is run with `signoff sim signoff/ldo.toml BENCH --corner tt`.

## Testbenches

The testbenches in `benches/` are plain ngspice decks, named as the figures' prefixes in `signoff/ldo.limits.toml`, the locked copy of the specification's limits. Each feeds vref from 0.6 V through 10 kOhm and vin through 0.5 Ohm, and loads vout with 50 pF and the load set by the parameter iload.

| Bench | Stimulus | Figures |
|---|---|---|
| dc | 14 us transient from the regulating point, resistive load, mean of the last 2 us | vout_v, vout_err_mv, vos_mv, iq_ua, with vg_v, vsd5_v, vsd7_v, itail_ua, ibias_ua |
| loop | AC, loop broken between vout and sns, Tian's method | pm_deg, ugf_hz, gm_db |
| step | load current 0.1 to 10 mA at 20 us and back at 40 us, 1 us edges | undershoot_mv, overshoot_mv |
| psrr | AC on the supply, 10 mA | psrr_db at 100 kHz |
| startup | supply ramp from 0 V at t = 0 to vdd at 10 us, every node at 0 V, 50 us | settle_us, ibias_ua, vpeak_v, vdip_v |
| noise | .noise at vout, reference resistor noiseless | vn_uvrms from 10 kHz to 10 MHz |

Phase margin, undershoot, overshoot, settling time, supply rejection and integrated noise are computed by the post scripts in `revrail/`. Each refuses a run that ended before its stop time, a missing or garbled table, and an AC run whose operating point is outside 1.0 V ± 15 mV or whose bias current is under 1 uA. Their tests are in `tests/`, on signals with known answers, with the project's test inputs in `tests/cases/`.

## Documents

| Document | Contents |
|---|---|
| `doc/design_notes.md` | the offset correction and each design failure met, with its cause and fix |
| `doc/design_review.rst` | the findings of the design review and the run that covers each |
