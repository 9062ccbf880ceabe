# rev-rail datasheet

rev-rail is a capacitor-less low-dropout regulator that delivers 1.0 V to the clock-recovery PLL of an optical-link transceiver. It is designed at transistor level on the open SKY130 PDK. It takes a 0.6 V reference and a 1.7 to 1.95 V supply and delivers 0.1 to 10 mA into the PLL, whose 50 pF of on-chip capacitance is the only output capacitor. It is designed to hold its output within ±15 mV of 1.0 V untrimmed, over process, supply, temperature and mismatch.

A two-stage Miller error amplifier (ldo_ea) drives the gate of a native NMOS source follower (ldo_pass) whose drain is fed from the supply through a power-down switch. A five-unit poly divider of ratio 0.6 (ldo_div) feeds the output back to the amplifier's inverting input through a five-bit trim selector (ldo_trim), which taps a short section of the divider around the 0.6 point. Rz and Cc in series (ldo_comp) compensate the loop, and a beta-multiplier (ldo_bias) biases every stage.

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

## Pins

| Pin | Direction | Range |
|---|---|---|
| vin | supply | 1.7 to 1.95 V, also the supply of the pass device |
| vss | ground | 0 V, substrate |
| vref | input | 0.6 V |
| vout | output | 1.0 V, 0.1 to 10 mA, 50 pF |
| sns | input | Kelvin sense of vout for the divider |
| en | input | enable, CMOS levels from vss to vin. High regulates and low powers down. Open, it reads low |
| trim4..trim0 | input | trim code, CMOS levels from vss to vin, static. Open, each pin reads as its bit of code 16 |

## Operating conditions

The regulator is specified at the three corners below, at loads of 0.1 and 10 mA. In every testbench vref is fed from 0.6 V through 10 kOhm, vin is fed through 0.5 Ohm, and vout carries 50 pF.

{{table:corners}}

## Electrical characteristics

Every figure below comes from the runs that `make datasheet` makes at the three corners. Typ is the figure at tt. Min and Max are the least and the greatest over tt, ss_cold and ff_hot at the conditions given. The limit is the specification's bound from `signoff/ldo.limits.toml`, or for the trim and power-down the project's own row in `signoff/ldo.toml`, where one applies. The run names the folder of each corner's run under `build/datasheet/CORNER/`, and the commands are listed under "What was run and what was not". A view of extracted means that every block is simulated from its extracted layout. Extraction is capacitance only, so no wire resistance reaches these figures.

### DC

The output error is taken over 30 fixed-seed mismatch samples at each corner. Its mean and sigma come from the two bounds, mean minus and plus three sigma, that signoff gives for the row. Load regulation is vout at 10 mA less vout at 0.1 mA. Line regulation is the change of vout from vin = 1.7 V to 1.95 V, divided by 0.25 V, at each corner's devices and temperature. signoff gives vout to 1 uV, so the line regulation is known to about 0.01 mV/V.

{{table:electrical:dc}}

### Loop

The loop is broken between vout and sns and measured by Tian's method. The gain margin is taken where the phase first falls through -180 degrees above the unity-gain frequency.

{{table:electrical:loop}}

### Supply rejection

PSRR is the ratio of v(vin) to v(vout) in an AC run on the supply. The gates of the trim switches that are on sit at vin, and their channel capacitance couples vin into the tap, about 0.4 pF in all. The loop answers a rise at the tap by lowering vout, which opposes the amplifier's own supply path and cancels much of it at every frequency up to the unity-gain frequency. The rejection at 100 kHz therefore depends on how closely the two paths match at each corner, and the 22 dB row holds with a wide margin either way.

{{table:electrical:psrr}}

### Noise

Noise is a `.noise` estimate at vout with the reference path noiseless.

{{table:electrical:noise}}

### Trim

The trim code (trim4 the MSB) moves the divider's tap along a section of about 2.2 % of the string, 32 equal segments between th and tl. Code 0 gives the lowest output and code 31 the highest, and code 16 is the untrimmed part. The pins are static CMOS inputs. Each drives two inverters, which switch both transistors of its level of the tree at full swing. An open pin is held at its bit of code 16 by a weak pull, which draws 0.8 to 1.6 uA (trim4) or 1.8 to 2.1 uA (trim3 to trim0) over the corners from a pin driven to the other rail. A pin held between the rails draws supply current through its inverter and must be avoided while en is high. With en low the pulls are off and the inverters' supply is switched off, so a pin draws nothing, driven or open.

A part is trimmed at 27 C, 1.8 V and 0.1 mA. The trim bench searches the code bit by bit from the MSB, keeps the nearer of the last code below 1.0 V and the code above it, and then holds that code at the corner's own temperature and supply at both loads, in one ngspice process so that each mismatch sample keeps its draw. The trimmed error is what remains, with 30 fixed-seed samples at each corner. The step, the range and code 16 are from the same bench without mismatch, at the corner's own temperature and supply. The open-pin figures leave one pin undriven at code 16, and the excursion is the largest departure of vout from its settled levels when every pin changes at once from code 15 to 16 and back. The trim rows are the project's own, in `signoff/ldo.toml`.

{{table:electrical:trim}}

### Transients

The load current steps from 0.1 to 10 mA at 20 us and back at 40 us, with 1 us edges. Each deviation is taken from the settled level before its edge. In the start-up run the supply ramps from 0 V to vdd in 10 us with every node at 0 V, and the start-up time is the last moment at which vout lies outside 2 % of its final value.

{{table:electrical:transient}}

### Layout

The seven blocks are drawn in Magic by `layout/ldo_bias.tcl`, `layout/ldo_ea.tcl`, `layout/ldo_comp.tcl`, `layout/ldo_pass.tcl`, `layout/ldo_div.tcl`, `layout/ldo_trim.tcl` and `layout/ldo_en.tcl`. Each area is the figure CELL.area_um2 of the LVS check in the run of that block.

{{table:electrical:layout}}

The table below gives each block's own row, from its locked limits in `signoff/CELL.limits.toml`, on the whole-regulator testbench with only that block extracted, against the same testbench with every block from its schematic.

{{table:blocks}}

### Macro

The seven blocks are placed and routed by hand in one cell, ldo, by `layout/ldo.tcl`. The pass device and the supply switch stand at the south-east corner, where vin enters along the bottom edge and vout leaves along the east edge. The amplifier stands in the middle, with the compensation and the divider above it and the bias to its west. The trim selector runs along the bottom edge, where the trim pins and en enter, away from fb and vref. Each block sits inside a substrate marker of its own, so a block whose vss strap is left out shows as an open to LVS. The macro's area is {{value:area_ldo:typ}}, {{value:area_ratio:typ}} times the sum of the seven blocks' areas ({{value:area_blocks:typ}}), from the LVS check of `signoff/ldo_macro.toml` in the run ldo.

![macro](ldo_layout.png)

The pins below are read from the LEF that Magic writes from the macro (`build/layout/ldo.lef`), in which everything but the pins is obstruction.

{{table:pins}}

The 10 mA path was sized by hand from the drawn geometry, with the kit's sheet and via resistances at 105 C and its electromigration limits at 90 C (`doc/design_notes.md`). No simulation includes it, because extraction is capacitance only.

| Part of the path | Drop at 10 mA, 105 C | Current density | Share of the kit's limit |
|---|---|---|---|
| vin pin (metal5, 7 um) and its via arrays, fed from one end | 1.2 mV, 1.5 mV at high resistance | 1.43 mA/um, 0.24 mA a via4 cut | 14 %, 10 % |
| bridge from the switch's drain strap to the pass device's (metal3, 6 um) | 0.30 mV | 1.67 mA/um | 25 % |
| vout via arrays and pin (metal5, 8 um), taken at one end | 3.2 mV, 3.8 mV at high resistance | 1.25 mA/um, 53 uA a via4 cut | 12 %, 2 % |

The drop on vin comes off the gate headroom, which is {{value:gate_margin_10m:ss_cold}} at ss_cold and 10 mA, and the drop on vout adds to the gate voltage that the loop needs, because sns senses at the load.

The table below gives the loop and the load step on the macro extracted flat from its layout (`signoff/ldo_macro.toml`), beside the same testbenches with each block extracted alone and nothing between them (`signoff/ldo.toml`). The difference is the routing between the blocks.

{{table:macro}}

## Power-down

The pin en is a static CMOS input with levels from vss to vin. With en high the regulator runs as described above, and with en low it is powered down, draws leakage alone and holds vout at vss. An open en reads low through a weak pull-down, which draws about 2 uA from a driver that holds en high, so an undriven part stays powered down.

en drives two inverters in series in ldo_en. The first gives off, which is high while the part is powered down, and the second gives on. While off is high, the bias core is held at zero current, with vbn pulled to vss, vbp pulled to vin and the start-up branch held off. The gate of the pass device is pulled to vss, and a device of about 1.1 kOhm discharges vout. When en rises with the supply up, the start-up branch starts the bias core as it does on a supply ramp.

The native pass device conducts with its gate at its source. One 100 um finger carries 1.85 mA at tt and 3.1 mA at ff_hot with 1.95 V on its drain, so the device cannot be turned off from its gate. Its drain is therefore fed from vin through a supply switch in ldo_en, eight 100/0.25 um pfet_01v8 fingers (800 um in all) whose gate is off. The length is set by the switch's leakage. One 100 um finger, off at ff_hot with 1.95 V across it, leaks 8.1 uA at L = 0.15 um, 39 nA at 0.18 um and 0.26 nA at 0.25 um. These device figures come from single-device ngspice runs of the PDK's models. The switch drops {{value:vsw_10m:ss_cold}} at ss_cold and 10 mA, against a budget of 0.1 V.

In the enable testbench the supply ramps from 0 V to vdd in 10 us with en low. en is driven through 10 kOhm, rises at 40 us and falls at 80 us with 1 us edges, and the run stops at 120 us. Each trim pin is driven through 10 kOhm from vin or from vss, so the current that a pin draws comes from the testbench's supply. The testbench is run at codes 0, 15, 16 and 31 and at both loads. Code 16 leaves each pin at its pull, code 15 drives all five against their pulls, and codes 0 and 31 are the ends of the range. The load is connected only while en is high, so vout carries 50 pF alone whenever en is low.

The edges are taken where v(en) crosses half of v(vin). The start-up time runs from the rising crossing to the last moment at which vout lies outside 2 % of its final value, the mean vout over the 5 us before en falls. The shutdown current of one run is the larger mean supply current of the 5 us before en rises and of the last 5 us of the run. The shutdown current of a corner is the largest over the four codes and both loads, and the row of each code gives the larger of its two loads. The output with en low is the highest vout before en rises and in the last 5 us of the run. The discharge time runs from the falling crossing to the last moment at which vout is above 50 mV. The start-up time, the output with en low and the discharge time at each load are the worst over the four codes. The power-down rows are the project's own, in `signoff/ldo.toml`. The shutdown current is limited at tt alone, and it is {{value:ioff:ss_cold}} at ss_cold and {{value:ioff:ff_hot}} at ff_hot.

{{table:electrical:powerdown}}

{{figure:enable}}

## Typical curves

{{figure:step}}

{{figure:startup}}

{{figure:loop}}

{{figure:psrr}}

{{figure:noise}}

{{figure:trim}}

![ldo_ea layout](ldo_ea_layout.png)

The drawn ldo_ea, from `make layout-png`. The mirror and sink row is on the left with its source resistors below it, the metal3 trunks run up the middle, and the two n-wells are on the right.

![ldo_div layout](ldo_div_layout.png)

The drawn ldo_div, from `make layout-png`. The seven stripes are, from the left, a dummy, xbottom3, xtop1, xbottom2, xtop2 with xth above it, xbottom1 with xtl above it, and a dummy, so the upper and lower units alternate about the middle of the row. A p-tap ring on vss surrounds the row, and the MIM capacitor from th to sns stands to its left.

![ldo_trim layout](ldo_trim_layout.png)

The drawn ldo_trim, from `make layout-png`. The 32 segments and their two dummies run along the bottom, the 32 switches of the first level stand above them, and the 30 switches of levels 2 to 5 form the row above, with the two switches on fb in its middle. The pulls and the inverters are at the left, and the gate lines and the tree's nodes run on metal2 tracks across the top.

![ldo_bias layout](ldo_bias_layout.png)

The drawn ldo_bias, from `make layout-png`. The NMOS pair, seven 40/5 um units with a dummy at each end, stands in a p-tap ring on vss at the bottom, with the start-up devices in a column at its left and the source resistor between its two dummies at its right. The n-well above holds the start-up chain, the PMOS mirror and xon in one band, with the 42 capacitor units of the vbp filter in seven rows over them, and the filter resistor runs up the right edge.

![ldo_comp layout](ldo_comp_layout.png)

The drawn ldo_comp, from `make layout-png`. The 47.2 um MIM capacitor fills the left, flipped so that the metal4 strip of its bottom plate runs down its far side, away from the resistors. Rz and its two dummies, three 1/40 um res_high_po stripes, stand in a p-tap ring on vss at the right, and n1, vg and vss leave on metal2 along the top.

![ldo_pass layout](ldo_pass_layout.png)

The drawn ldo_pass, from `make layout-png`. The six 100/0.55 um native fingers stand in one row inside a p-tap ring on vss, between the drain strap (vin) on the left and the source strap (vout) on the right. Metal2 bars across the strips join the drains and the sources to their straps in turn, and the gates are joined along the top and leave on metal2 as vg.

![ldo_en layout](ldo_en_layout.png)

The drawn ldo_en, from `make layout-png`. The supply switch, 64 fingers of 12.5/0.25 um in one row, fills the left between the vin strap above it, which spans the block, and the drain strap below it. The two inverters and the devices that pull down vg and vout stand in two rows to its right, the weak pull-down pair on en stands upright at the right edge, and the logic's metal2 tracks end at the pins there.

## Changes from the published two-stage circuit

The error amplifier is the two-stage Miller amplifier of the reference lecture (Differential Amplifiers, section "2 Stage CMOS Opamp"), with a PMOS input pair M1/M2, an NMOS mirror load M3/M4 and a PMOS tail M5, and a second stage of an NMOS sink M6 against a PMOS source M7. The changes below were made to meet the rows at the corners. `doc/design_notes.md` gives the runs behind each of them. The operating points quoted here are from the dc runs of this datasheet (drawn blocks extracted, no mismatch).

{{table:electrical:internal}}

### Width of M6

The published zero-offset rule (Differential Amplifiers, section "2 Stage CMOS Opamp"), (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, asks for four M6 units equal to M4, because M7 has 32 PMOS units over the 16 of M5. The rule assumes square-law devices with infinite output resistance, while in rev-rail M6 and M7 drain at vg and M4 drains at one gate-source voltage. On the 1.2 um channel of the mirror group, M6 at the higher drain voltage carries more current than the rule expects, so each M6 finger is 8.21 um wide, 0.5 % under the rule's 8.25 um, with every length and source resistor unchanged. The width was found by bisection in the ldo_ea_m6 block testbench at tt, at the vg of 1.0372 V that lies midway between the two loads. The systematic offset is {{value:vos_100u:typ}} at 0.1 mA and {{value:vos_10m:typ}} at 10 mA at tt. The spread between the loads is the change of vg divided by the amplifier's DC gain, so no width can remove it.

### Mirror load

The mirror is one nfet_01v8 of three 8.25/1.2 um fingers a side, each side over its own 11.6 kOhm res_high_po source resistor, and every M6 unit is the same device over the same resistor. The degeneration holds the mirror's effective transconductance near a third of gm1 (0.355 at tt), so the mirror's noise and its threshold mismatch reach the input reduced by that ratio. The first circuit's undegenerated mirror, with gm3 close to gm1, gave 81 % of the output noise power at 100 kHz.

The drop on each resistor (114 mV at tt, 149 mV at ff_hot) comes out of the source-drain voltage of M1, because the pair's drains sit at the mirror's gate. A long, narrow device would also spend its overdrive there: at 8.25/3.6 um the device ran at a gm/Id of 7.6 /V at ff_hot and left M1 79 mV. The short, wide fingers keep the device in moderate inversion, at a gm/Id of its own (before degeneration) of 24.6 /V at ss_cold, 20.1 /V at tt and 16.1 /V at ff_hot, which gives M1 back about 0.14 V. M1 keeps {{value:vsd1_100u:ff_hot}} at ff_hot against a budget of 0.15 V. The gate area is that of the earlier 8.25/3.6 um device, 29.7 um2 a side. A larger area lowers the mirror's flicker noise but adds four times its capacitance on n1 through M6, which raised the integrated noise in every larger trial. The figures of this paragraph come from an operating-point run of the schematic at 0.1 mA that `doc/design_notes.md` records.

### Bias filter

The gates of M5 and M7 are fed from the bias diode through about 25 kOhm of res_high_po, and 42 pfet_01v8 capacitor units of 10/10 um hold vbp to vin. The capacitor goes to vin so that vbp follows the supply. It holds 20.0 pF at tt, 21.3 pF at ss_cold and 19.4 pF at ff_hot in the ldo_bias_filter block testbench, because the regular-threshold device is barely inverted at the bias's source-gate voltage (0.90 V at ff_hot). The filter holds the diode's noise off M5 and M7 above about 300 kHz, where the loop no longer suppresses the noise that M7 puts on vg.

### Input pair

The input pair is four 90/0.17 um pfet_01v8 fingers a side, with the n-well tied to the common source (tail) to remove the body effect. A long PMOS would need 1.08 V of gate-source voltage at ss_cold and 2.5 uA, which on a 0.6 V input would leave M5 no headroom. The short device has a lower threshold, and 0.17 um instead of 0.15 um doubles the first-stage gain at the same gate area. M5 keeps {{value:vsd5_100u:ss_cold}} at ss_cold and 0.1 mA against a budget of 0.25 V.

### Pass device

The follower in ldo_pass is six separate 100/0.55 um nfet_03v3_nvt fingers, 600 um in all. The length lies in the middle of the kit's 0.5 to 0.6 um model bin, because the native threshold jumps by 0.10 to 0.13 V across the 0.6 um edge. The fingers are separate instances because ngspice picks the bin from the total width, and no bin holds a single device of that size. The width was set by simulation at ss_cold, the corner with the least gate headroom. There, at 10 mA, the gate sits at {{value:vg_10m:ss_cold}}, which is {{value:gate_margin_10m:ss_cold}} below the 1.45 V ceiling of the ldo_pass_dc block testbench, and M7 keeps {{value:vsd7_10m:ss_cold}} between vin and vg.

### Start-up

The bias is a beta-multiplier with a start-up branch. Its pull-up is two 12 um long PMOS in series, because the kit's model refuses a single 20 um device at ss. The pull-up gate is tied to vbn, so it turns itself down once the core runs. The kick device pulls the diode node to vss. An earlier kick that clamped vbp near vbn let the PMOS diode conduct only once vin neared 1.65 V at ss_cold. The kick device is 4 um long, which halves the current peak of a 1 um device for about 0.4 us more start-up time. The bias filter holds vbp at vin while the supply ramps and charges through its resistor, which adds about 1 us of start-up time at ss_cold. The start-up time is at most {{value:settle_100u:max}} at 0.1 mA and {{value:settle_10m:max}} at 10 mA over the corners, against a limit of 20 us.

## Behavioural model

`model/ldo.va` is a continuous-time Verilog-A model of the whole regulator with the pins above but the trim pins, whose code is the instance parameter trim_code (16 unless set), compiled with OpenVAF (`make model`). Each parameter is named as the circuit quantity that it stands for, and every one is fitted at each corner to fresh simulations of the blocks (drawn blocks extracted) by the command bench `model` of `signoff/ldo.toml`. `doc/design_notes.md` lists the block run behind each parameter and the fitted values.

| Part | Equation |
|---|---|
| Divider | ratio = divider_ratio + (16 - trim_code) trim_step, I(sns, fb) = V(sns, fb) / (divider_resistance (1 - ratio)), I(fb, vss) = V(fb) / (divider_resistance ratio), with capacitors divider_c_top from sns, divider_c_supply from vin (the trim switches' gates) and divider_c_ground from vss to fb |
| Input pair | i_diff = tail_current tanh(gm_pair (V(fb) - V(vref) - input_offset) / tail_current), so the first stage slews at the tail current |
| Mirror and n1 | the fb side's half of the tail reaches n1 through a pole mirror_gm / c_mir, and n1 has r_n1 to n1_bias and c_n1 to vss |
| Second stage | M7 sources m7_current + m7_conductance (V(vin, vg) - m7_vsd). M6 sinks m7_current + gm_m6 (V(n1) - n1_bias) + m6_conductance (V(vg) - vg_bias), floored smoothly at zero, so vg rises no faster than m7_current allows |
| Compensation | rz in series with cc from n1 to vg |
| Pass device | vt = pass_vt0 + pass_gamma (sqrt(phi + vsb) - sqrt(phi)) - pass_dibl vds, qf = ln(1 + exp((vgs - vt) / 2 n Ut)), qr the same with n vds taken off, i = 2 n beta Ut^2 (qf^2 - qr^2) (1 + lambda vds) / (1 + theta 2 n Ut qf) |
| Gate charges | q = c_weak v + (c_strong - c_weak) 2 n Ut qf, for Cgs and Cgd, plus a fixed Cgb |
| Supply paths | the pass device's drain, through DIBL and lambda, and currents into vg and n1 set by vin alone, fitted at 100 kHz |

The EKV law matters because the follower runs in weak inversion at 0.1 mA, where a square law reads the undershoot far too low. The model and the transistors are run on the same load step and supply AC testbenches at each corner, and agree as follows.

{{table:electrical:model}}

The model's undershoot is {{value:undershoot_err_pct:min}} to {{value:undershoot_err_pct:max}} from the transistors' over the corners. The supply paths of the amplifier are fitted at 100 kHz and the trim's coupling into fb at 1 MHz, so the model's rejection away from those frequencies is approximate. Its rejection at 100 kHz is the small difference of two nearly equal paths, so it lies {{value:model_psrr_100k_db:min}} to {{value:model_psrr_100k_db:max}} where the transistors give {{value:transistor_psrr_100k_db:min}} to {{value:transistor_psrr_100k_db:max}}.

### Load bursts

The Verilog-A model is run alone through a long seeded burst of random load steps at each corner, with its parameters fitted afresh to the blocks at that corner by the model bench (`signoff sim signoff/ldo.toml model`). The load starts at 0.1 mA and first changes at 20 us. Each new level is 0.1 or 10 mA, either equally likely, with a probability of one half, and is otherwise drawn uniformly from 0.1 to 10 mA. A level equal to the present one is drawn again. Every change takes 1 us, and the dwell after it is drawn log-uniformly from 0.1 to 40 us. The model's loop settles within about 0.4 us, so the short dwells are needed to catch it unsettled. The burst lasts 5 ms, and each corner has a fixed seed for numpy's default_rng. The testbench is the one that the model bench uses for the load step, run with Gear integration at a 2 ns step, because trapezoidal integration rang from one time step to the next late in the burst.

The undershoot of a rising edge is vout at the start of the edge less the lowest vout before the next edge starts. The overshoot of a falling edge is the highest vout in the same span less vout at its start. The start level is taken as it stands, so an edge that comes before the loop has settled is measured from the unsettled level. Sigma is the sample standard deviation over the edges. The rows for 0.1 to 10 mA and 10 to 0.1 mA take the full-swing edges alone, which are the edges of the load step under Transients. The worst excursion is the largest deviation of vout from 1.0 V over the whole burst, with its sign. `make bursts` writes the table below to `doc/datasheet/bursts.csv`.

{{table:bursts}}

{{figure:bursts}}

## What was run and what was not

### Runs

Each run is one `signoff sim` of one testbench at one corner, with a folder of its own under `build/datasheet`. The dc runs include the 30 mismatch samples of the output-error row, and the line runs are the same testbench without samples at vin = 1.7 and 1.95 V. The drawn areas come from the LVS checks alone of each block's configuration `signoff/CELL.toml` and of the macro's `signoff/ldo_macro.toml`. The runs under `macro/` are the loop and load-step testbenches on the macro extracted flat. The runs under `blocks/CELL/` are the testbench of that configuration at each corner, once with the block extracted and once with `--schematic`. Four runs go at a time, each on one core. Only the dc and trim runs and the block runs of ldo_ea and ldo_div hold mismatch, and every other figure is from the nominal devices.

{{table:runs}}

### Corner crossings

`make datasheet` runs the three sign-off corners only. The crossings, which pair slow devices with the high supply, fast devices with the low supply, and each passive corner with the other device corners, are run by `make crossings` and reported in `doc/crossings.md`. Its summary at the time of this datasheet is as follows.

{{table:crossings}}

### Stretch rows

The stretch rows of the specification gate nothing. Their status in these runs is given below.

{{table:stretch}}

### Pending items

The following items stood in `signoff/pending` when this datasheet was made.

{{table:pending}}

Wire resistance inside the drawn blocks is not simulated. `doc/design_notes.md` gives a hand estimate of each strap and the offset that it could cause, which no run checks.
