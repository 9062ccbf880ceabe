# rev-rail design notes

Each entry is a design failure met while building the circuit, with its cause and its fix. Figures are from the schematic, at the corner named, from the block testbench given (`benches/blocks/run BENCH CORNER`) or from the whole-regulator run `signoff run signoff/ldo.toml`.

## Offset correction of M6

The published zero-systematic-offset rule (Differential Amplifiers, section "2 Stage CMOS Opamp") gives (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, with equal lengths in each mirror group. With M7 at 32 PMOS units over 16 units in M5, and M4 one three-finger 8.25/1.2 um device over its own 11.6 kOhm source resistor, the rule asks for four M6 units equal to M4, each with an equal resistor. The rule assumes square-law devices with infinite output resistance. In rev-rail M6 drains at vg while M4 drains at one gate-source voltage, and M7 drains at vg while M5 drains at the tail.

The correction keeps every length and every resistor equal and changes only the finger width of each M6 unit. It was found in `ldo_ea_m6` at tt:

1. A DC sweep of ldo_pass with vout held at 1.0 V and the divider attached gives vg = 0.8988 V at 0.1 mA and 1.1757 V at 10 mA, so the balance point is vg = 1.0372 V.
2. The amplifier is held with both inputs at 0.6 V and vg forced to 1.0372 V. By symmetry n1 then sits at the drain voltage of M3 (the bench prints their difference, under 1e-8 mV).
3. The summed device currents are I7 = 39.68 uA and, with the rule's width, I6 = 39.75 uA, so M6 is 0.18 % too strong. The short channel gives M6 at the higher drain voltage more current than M4.
4. A 14-step bisection on a replica of four trial units, each over its own resistor, gives a finger width of 8.2096 um, which is rounded to the layout grid (8.21 um).

The corrected width is 0.5 % under the rule's 8.25 um. The same bench gives 8.279 um at ss_cold and 8.224 um at ff_hot. The systematic offset vos_mv = v(fb) - v(vref pin) from the dc testbench (`signoff sim signoff/ldo.toml dc --schematic --samples 0`) is as follows. The rule's columns come from a copy of ldo_ea with 8.25 um M6 fingers.

| Corner | Rule, 0.1 mA | Rule, 10 mA | Corrected, 0.1 mA | Corrected, 10 mA |
|---|---|---|---|---|
| tt | +0.111 mV | -0.156 mV | +0.130 mV | -0.137 mV |
| ss_cold | +0.089 mV | -0.079 mV | +0.100 mV | -0.068 mV |
| ff_hot | +0.213 mV | -0.262 mV | +0.247 mV | -0.228 mV |

The correction centres the two loads at tt. The spread between the loads (0.47 mV at ff_hot) is the change of vg between the loads divided by the amplifier's DC gain, so no width can remove it. The source resistors raise the output resistance of M4 and M6, so the drain-voltage difference between them matters far less than in the first circuit, which had 12 undegenerated 4.125/3.6 units in M6, 1.3 % too strong at the rule's width.

The low-threshold mirror that came before the present one (one 8.25/3.6 um nfet_01v8_lvt a side) needed 8.265 um, 0.2 % over the rule, and gave +0.145 / -0.152 mV at tt, +0.114 / -0.062 mV at ss_cold and +0.297 / -0.290 mV at ff_hot (0.1 / 10 mA, schematic).

## Mirror noise and source degeneration on the low-threshold mirror

At tt and 0.1 mA the first circuit's mirror M3/M4 gave 81 % of the output noise power at 100 kHz, with gm3 = 68 uS against gm1 = 74 uS a side. The mirror then became one 8.25/3.6 nfet_01v8_lvt device a side (the same 29.7 um2 of gate) over an 11.6 kOhm res_high_po source resistor, and M6 has the same unit four times. The tail rose to 20 uA (16 units) and the second stage to 40 uA (32 units), and Cc rose to 4.5 pF to hold the unity-gain frequency. The quiescent current at tt rose from 70.7 to 90.5 uA, inside the 120 uA limit, and reaches 124 uA at ff_hot, where no limit applies. Each device's share of the output noise at 100 kHz, tt, 0.1 mA, from a `.noise` run with one point per summary, is given below in nV/rtHz at vout.

| Device | First circuit | Share | Low-threshold mirror | Share |
|---|---|---|---|---|
| M4 | 53.5 (36.8 thermal, 38.8 flicker) | 43.8 % | 9.8 (9.3, 3.1) | 7.5 % |
| M3 | 49.2 (33.9, 35.7) | 37.1 % | 7.5 (7.1, 2.4) | 4.4 % |
| M4 source resistor | | | 8.9 | 6.2 % |
| M3 source resistor | | | 6.8 | 3.7 % |
| M1 | 18.8 (17.3, 7.2) | 5.4 % | 14.3 (12.3, 7.1) | 16.0 % |
| M2 | 18.8 (17.3, 7.2) | 5.4 % | 14.3 (12.3, 7.1) | 16.0 % |
| divider | 23.0 | 8.1 % | 23.0 | 41.4 % |
| ldo_bias | | 0.1 % | 6.4 | 3.2 % |
| total | 80.8 | | 35.7 | |

The mirror with its resistors gave 21.8 % of the power at 100 kHz and the pair 32 %. The operating point, from an `op` run of the whole regulator on the schematic at 0.1 mA, is given below. The gm/Id of M3 is that of the device alone, which places it in moderate inversion, and gm3 is the degenerated value gm3 / (1 + (gm3 + gmb3) R).

| Corner | gm1 a side | gm/Id of M3 | gm3 degenerated | gm3 / gm1 | Drop on R | Vsd1 |
|---|---|---|---|---|---|---|
| tt | 146.7 uS | 10.1 /V | 42.1 uS | 0.287 | 114 mV | 0.453 V |
| ss_cold | 131.0 uS | 14.1 /V | 39.4 uS | 0.301 | 88 mV | 0.671 V |
| ff_hot | 176.8 uS | 7.2 /V | 45.3 uS | 0.256 | 149 mV | 0.180 V |

The drop on the resistors is the bias current times a res_high_po ratio, so it is PTAT and does not follow the resistor corner. The low-threshold devices give back about the gate voltage that the drop takes, which keeps Vsd1 above the 0.15 V budget at ff_hot. The mirror's threshold mismatch then reached the input through a gm ratio of 0.29, and the mismatch sigma of vos_mv at tt fell from 1.42 to 1.09 mV (30 samples, `signoff sim signoff/ldo.toml dc`).

Three attempts were made at the 100 uVrms noise stretch row on that circuit. The integrated figures below are from the noise testbench on the schematic (10 kHz to 10 MHz, 0.1 / 10 mA).

| Attempt | Change | tt | ff_hot | Result |
|---|---|---|---|---|
| 1 | mirror units four times wider with source resistors, tail unchanged | 270 / 225 uVrms | 328 / 269 uVrms | The 100 kHz density fell to 47 nV/rtHz, but M6 grew four times by the rule and, degenerated, moved the second pole down. The phase margin fell to 51 degrees at ff_hot and the noise peaked near 2 MHz. |
| 2 | tail 15 uA, low-threshold mirror over 15.7 kOhm, Rz 13.7 kOhm, 12 capacitor units (about 10 pF) from vbp to vin | 125 / 104 uVrms | 146 / 120 uVrms | Before the vbp filter was added, the bias noise that M7 puts on vg gave 72 % of the density at 2 MHz and 214 uVrms at tt, because the degenerated M6 holds vg less firmly. |
| 3 | tail 20 uA, second stage 40 uA, 11.6 kOhm resistors, Cc 4.5 pF, 24 capacitor units (about 17 pF) from vbp to vin | 96.6 / 82.3 uVrms | 111.1 / 94.2 uVrms | ss_cold gives 84.4 / 72.2 uVrms. Only ff_hot at 0.1 mA misses. With ldo_ea extracted, `signoff run signoff/ldo.toml` gives 99.2 / 83.8 at tt, 86.9 / 73.7 at ss_cold and 113.6 / 95.8 uVrms at ff_hot. |

The third attempt was the low-threshold circuit as first signed off. Above 1 MHz, where the loop gain has fallen, the noise that reaches vout is set by the divider (28 % at 2 MHz, ff_hot), the bias (21 %), M7 (11 %) and the pair (17 %). The mirror gives under 13 % there. A smaller divider (48 kOhm now, 40 kOhm at the bottom of its budget) would take a few percent more, at the cost of quiescent current. It was not among those three attempts, and the miss of 11 % at ff_hot and 0.1 mA stood in `signoff/pending` until the mirror moved to nfet_01v8.

## Mirror on nfet_01v8

The low-threshold devices of the mirror, the sink and the vbp filter need an extra implant mask, so the mirror and sink moved to nfet_01v8 and the filter to pfet_01v8. With nfet_01v8 swapped in and nothing else changed, the 8.25/3.6 um mirror device ran at a gm/Id of 7.6 /V at ff_hot and 0.1 mA, the mirror's gate rose from 0.79 to 0.91 V, Vsd1 fell to 79 mV against the 0.15 V budget, and the systematic offset rose to 0.94 mV (schematic, with 24 pfet_01v8 filter units).

Vgs3 + I R is about Vt3 + I/gm3 + I/gm3,eff. The last term is fixed by the noise ratio gm3,eff/gm1, so the headroom has to come from I/gm3 of the device alone, which falls towards n kT/q as the device moves into weak inversion. Shorter and wider devices give that back. Larger gate area lowers the mirror's flicker noise, but M6 carries four times the mirror's gate on n1, and the integrated noise rose in every larger trial. The trials below are from the whole regulator on the schematic at 0.1 mA, with the final bias, divider and compensation and the rule's M6 width (op and `.noise` runs, 10 kHz to 10 MHz).

| Unit of M3, M4 and each M6 | Gate area a side | Vsd1 at ff_hot | gm3,eff / gm1 at ff_hot | Noise at tt | Noise at ff_hot |
|---|---|---|---|---|---|
| 3 x 8.25/1.2 um | 29.7 um2 | 0.221 V | 0.332 | 84.3 uVrms | 93.9 uVrms |
| 4 x 8.25/1.2 um | 39.6 um2 | 0.237 V | 0.335 | 85.4 uVrms | 94.9 uVrms |
| 3 x 11/1.6 um | 52.8 um2 | 0.232 V | 0.332 | 87.9 uVrms | 97.5 uVrms |
| 3 x 8.25/1.8 um | 44.6 um2 | 0.212 V | 0.325 | 87.2 uVrms | 97.0 uVrms |
| 3 x 8.25/2.4 um | 59.4 um2 | 0.199 V | 0.318 | 91.3 uVrms | 101.1 uVrms |

Earlier trials with the first filter of 24 pfet_01v8 units and the 48 kOhm divider showed the same trend more strongly. A 33/3.6 um device a side gave Vsd1 = 0.197 V but 120 and 132 uVrms at tt and ff_hot, and 50/3.6 um gave 140 and 150 uVrms. The mirror is three 8.25/1.2 um fingers a side, the same 29.7 um2 of gate as the low-threshold device, and the resistors are unchanged. The operating point, from an `op` run of the whole regulator on the schematic at 0.1 mA, is given below. gm/Id is that of M3 alone, and gm3,eff is gm3 / (1 + (gm3 + gmb3) R).

| Corner | Circuit | gm/Id of M3 | gm3,eff / gm1 | Drop on R | Vsd1 |
|---|---|---|---|---|---|
| tt | low-threshold, 8.25/3.6 | 10.1 /V | 0.287 | 114 mV | 0.453 V |
| tt | nfet_01v8, 8.25/3.6 | 10.6 /V | 0.287 | 114 mV | 0.346 V |
| tt | nfet_01v8, 3 x 8.25/1.2 | 20.1 /V | 0.355 | 114 mV | 0.455 V |
| ss_cold | low-threshold, 8.25/3.6 | 14.1 /V | 0.301 | 88 mV | 0.671 V |
| ss_cold | nfet_01v8, 8.25/3.6 | 14.5 /V | 0.298 | 88 mV | 0.563 V |
| ss_cold | nfet_01v8, 3 x 8.25/1.2 | 24.6 /V | 0.355 | 88 mV | 0.644 V |
| ff_hot | low-threshold, 8.25/3.6 | 7.2 /V | 0.256 | 149 mV | 0.180 V |
| ff_hot | nfet_01v8, 8.25/3.6 | 7.6 /V | 0.259 | 148 mV | 0.080 V |
| ff_hot | nfet_01v8, 3 x 8.25/1.2 | 16.1 /V | 0.332 | 149 mV | 0.221 V |

At the fast low-supply crossing (ff devices, 105 C, 1.7 V) the new mirror gives Vsd1 = 0.225 V and gm3,eff/gm1 = 0.339. The ratio rises from about 0.29 to 0.35 because the device's own gm rises faster than the degeneration can hold, which is still well inside the half of gm1 that the noise budget allows.

Each device's share of the output noise at 100 kHz, tt, 0.1 mA, from a `.noise` run with one point per summary on the schematic, is given below in nV/rtHz at vout. The low-threshold column is the record above.

| Device | Low-threshold mirror | Share | nfet_01v8 mirror | Share |
|---|---|---|---|---|
| M4 | 9.8 (9.3 thermal, 3.1 flicker) | 7.5 % | 17.4 (8.0, 15.4) | 19.0 % |
| M3 | 7.5 (7.1, 2.4) | 4.4 % | 14.0 (6.5, 12.5) | 12.4 % |
| M4 source resistor | 8.9 | 6.2 % | 11.1 | 7.7 % |
| M3 source resistor | 6.8 | 3.7 % | 8.9 | 5.0 % |
| M1 | 14.3 (12.3, 7.1) | 16.0 % | 14.3 (12.3, 7.1) | 12.8 % |
| M2 | 14.3 (12.3, 7.1) | 16.0 % | 14.3 (12.3, 7.1) | 12.8 % |
| divider | 23.0 | 41.4 % | 21.0 | 27.7 % |
| ldo_bias | 6.4 | 3.2 % | 4.8 | 1.5 % |
| total | 35.7 | | 39.8 | |

The density at 100 kHz rose by 12 %, because the short nfet_01v8 channel has far more flicker noise than the long low-threshold one, and the mirror with its resistors now gives 44 % of the power there. The integrated row is set above 1 MHz, where the mirror gives little, so the trade was taken for the lower capacitance on n1.

## Bias filter on pfet_01v8

The vbp filter was 24 pfet_01v8_lvt units of 10/10 um. A pfet_01v8 unit at the bias's source-gate voltage is barely inverted and gives 0.46 to 0.51 pF where the low-threshold unit gave 0.73 pF, so the filter is now 42 pfet_01v8 units, each a separate instance with its gate on vbp and its source, drain and body on vin. The `ldo_bias_filter` block testbench sets ldo_bias to its operating point at the end of a 30 us transient, moves a copy of the filter units to that vin and vbp, and measures its capacitance by an AC run at 100 kHz. The copy is used because the bias devices add 2.6 pF at vbp. The project's tests check that it equals the units in ldo_bias.

| Corner | vsg | 24 pfet_01v8_lvt units | 42 pfet_01v8 units |
|---|---|---|---|
| tt | 1.018 V | 17.55 pF | 19.98 pF |
| ss_cold | 1.132 V | 17.54 pF | 21.26 pF |
| ff_hot | 0.895 V | 17.55 pF | 19.38 pF |

At the crossings the filter holds 18.48 to 22.17 pF, the least at ff devices with high passives (`make crossings`). A cap_mim_m3_1 of 19 pF would take about 9500 um2 against the 4200 um2 of gate of the units. The filter alone changed start-up by -0.10 to +0.04 us (schematic, startup testbench).

A resistor of about 25 kOhm (res_high_po, 1 x 75 um) now stands between the bias diode and vbp, so that the filter holds the diode's noise off M5 and M7 above about 300 kHz. It was the second of the noise attempts below. The kick device of the start-up branch pulls the diode node, and vbp follows through the resistor, which lengthened start-up at ss_cold from 8.90 to 9.89 us at 0.1 mA. A 49 kOhm resistor (1 x 150 um) took 0.5 uVrms more off at ff_hot but 12.6 us at ss_cold, and was not kept.

## Noise on the nfet_01v8 circuit

Three new attempts were allowed at the 100 uVrms noise stretch row on this circuit. The figures below are from the noise testbench on the schematic (10 kHz to 10 MHz, 0.1 / 10 mA).

| Attempt | Change | tt | ss_cold | ff_hot | Cost |
|---|---|---|---|---|---|
| base | mirror and filter as above, 48 kOhm divider | 88.8 / 77.3 uVrms | 79.1 / 69.0 uVrms | 99.4 / 86.1 uVrms | |
| 1 | divider 40 kOhm, five 8.0 kOhm units, the bottom of its budget | 86.1 / 75.2 uVrms | 76.6 / 67.1 uVrms | 96.4 / 83.7 uVrms | iq at tt 90.5 to 94.7 uA |
| 2 | 25 kOhm from the bias diode to vbp | 84.3 / 73.6 uVrms | 75.2 / 65.8 uVrms | 94.0 / 81.6 uVrms | start-up at ss_cold 8.9 to 9.9 us |

After the second attempt, 86 of the 94 uVrms at ff_hot and 0.1 mA (schematic) arise above 1 MHz, where the loop gain has fallen. Over the whole band the divider gives 25 % of the power, the pair 19 %, the mirror with its resistors 19 %, M7 14 %, Rz 10 %, M6 with its resistors 8 % and the bias 2 %. A lower Rz was tried on the base circuit and raised the noise (8.9 kOhm gave 101.6 and 6.9 kOhm gave 104.6 uVrms at ff_hot), so it was not pursued.

With ldo_ea extracted, the noise runs of `make datasheet` give 86.4 / 74.8 uVrms at tt, 77.3 / 67.0 uVrms at ss_cold and 96.0 / 82.7 uVrms at ff_hot, so the stretch row is met at every corner and both loads after two attempts, and no third was made.

## Amplifier

- **First-stage gain too low with L = 0.15 um.** The pair's output conductance at 1.24 uA a finger (2.3 uS) held the first-stage gain near 7, and the pair reached only gm/Id of about 15. The pair moved to L = 0.17 um at the same gate area, which doubled the gain. Vsd5 at ss_cold fell from 0.37 to 0.33 V, still above the 0.25 V budget.
- **Unity-gain frequency of 1.2 MHz with Cc = 4.4 pF.** The short pair's gm is about 74 uS, well under a deep weak-inversion estimate. Cc was cut to 2.26 pF, which gives 2.48 MHz at tt.
- **Random offset of 1.73 mV sigma with a 5.5/1.2 mirror.** The kit's mismatch coefficients (5.856 mV um for pfet_01v8, 3.356 mV um for nfet_01v8) apply per device, and gm3 was 1.3 times gm1. M3, M4 and M6 were lengthened to 3.6 um at low W/L, which brought the input-referred sigma to 1.25 mV in a 60-sample scratch run at tt. This cost about 3 degrees of phase margin and 3 dB of gain margin at ff_hot, and Rz was retuned to 8.2 kOhm.
- **Rz body.** ldo_comp had no ground pin, so the body of Rz and the wire estimate of its inner node went to vg, which modelled the poly's substrate capacitance (a few fF) to the wrong node. ldo_comp now has a vss port, and both go to vss.

## Bias

- **Long start-up PMOS refused by the model at ss.** A pfet_01v8 of w = 0.42 um at l = 20 um fails the BSIM4 parameter check at ss ("Pclm is not positive"), and the ss_cold run stops. At l = 16 um the model clamps A2 and warns. The pull-up is two l = 12 um devices in series, which run with no warning.
- **Kick from vbp into vbn.** It clamped vbp near vbn, so at ss_cold the PMOS diode conducted only once vin neared 1.65 V (90 % current at 10.5 us). A kick from vin into vbn let go too early, and the loop regrew slowly through about 6 pF of NMOS gate on vbn (12 us). The kick then pulled vbp to vss, which gave 7.9 us at ss_cold. Since the bias filter gained its resistor, the kick pulls the diode node, and vbp follows through the resistor.
- **Pull-up gate on vss.** It leaked 0.37 to 0.40 uA at 1.95 V, close to the 0.5 uA budget. With its gate on vbn the pull-up turns itself down once the core runs, and leaks 0.19 uA at ff_hot.
- **Kick device at w = 1, l = 1 um.** It gave start-up current peaks of 20 to 23 uA. At l = 4 um the peak halves, for about 0.4 us more start-up time.

- **Filter capacitance overstated.** The low-threshold vbp filter was first written down as about 20 pF, from the oxide capacitance of its 2400 um2. An AC run of one unit at 100 kHz gives 17.7 pF for 24 units at tt with vbp 1.05 V below vin, and 15.9 pF at 0.8 V, because the low-threshold PMOS is only moderately inverted there. The figures in the documents were then corrected to about 17 pF. That filter was later replaced by pfet_01v8 units, as described above.
- **Start-up with the vbp filter.** The 24 low-threshold PMOS capacitor units from vbp to vin hold vbp at vin while the supply ramps, so the kick device must pull that charge down. Start-up at ss_cold and 0.1 mA rose from 8.24 to 9.07 us and at tt from 7.39 to 8.12 us, well inside the 20 us limit, so the kick device was left as it is.

## Pass device and divider

- **Bin step of the native device.** The native NMOS threshold depends on the model bin of its length. Across the 0.6 um bin edge (0.595 against 0.605 um) the gate-source voltage at tt and 10 mA jumps by 0.10 to 0.13 V, and L = 0.7 um needs 0.26 V more than L = 0.55 um. The length is fixed at 0.55 um, in the middle of the 0.5 to 0.6 um bin, and the width was sized there.
- **ngspice bins on the total width.** nf does not divide w for bin selection, so a 2 mm device with nf = 20 fails with "could not find a valid modelname". The follower is six separate 100 um instances.
- **False gate capacitance.** Taking Im(I)/|V| at the gate read a Cgd of 5.9 pF at 10 mA, because the 100 Ohm gate resistor shifts the phase of v(vg) and the channel current then looks capacitive. The capacitances are taken from the complex admittance, which gives Cgd = 0.33 pF.

## Trim

The trim moves the tap of the divider. ldo_div takes the unit above the 0.6 point and the unit below it apart, each into a split unit of 65.15 um and a 3.2 um sub-unit (508 Ohm at tt), and the two sub-units in series between th and tl form the trim section, 2.5 % of the string unloaded. ldo_trim lays 32 equal res_high_po segments of 2.85 x 0.51 um (200 Ohm) across th and tl, and a five-level tree of nfet_01v8 switches (10/0.15 um, two fingers) takes segment node k to fb for code k. The segment string loads the section from 1016 to about 880 Ohm at tt, so a step is 0.685 mV at fb and 1.14 mV at vout, codes 0 and 31 lie 16 and 15 steps from code 16, and the section holds about 22 mV at 25 uA.

The loading also lowers the resistance between the two legs, and that raises the ratio at code 16 by about 0.1 times the loss over the string. Each split unit with its sub-unit is therefore 69 Ohm (0.6 um of body) above a whole unit at tt, which puts the tap at code 16 within 0.02 mV of 0.6 V at fb with 1.0 V on sns at tt, ss_cold and ff_hot (an operating point of ldo_div and ldo_trim from their schematics with 1.0 V on sns, and ratio_error_ppm below).

The tap's own resistance, which adds to the divider's Thevenin resistance at fb, comes from the `ldo_div_dc` block testbench at code 16 (rtap_ohm, the Thevenin resistance at fb less 0.24 times the string).

| Corner | rth_fb_ohm | rtap_ohm | ratio_error_ppm |
|---|---|---|---|
| tt | 11768 | 2165 | +1.0 |
| ss_cold | 13248 | 2664 | -16.5 |
| ff_hot | 10595 | 1996 | -24.8 |

The tap's resistance stays under 3 kOhm at ss_cold, which the crossings hold as a limit. About 1.6 to 1.8 kOhm of it is the segment string's halves in parallel and the rest is the five switches in series.

### Failures met

- **Tree capacitance.** With the tree in place the phase margin at tt and 0.1 mA fell from 96.9 to 84.8 degrees and the noise at ff_hot and 0.1 mA rose from 96.0 to 113.7 uVrms, nearly all of it above 2 MHz (28 to 35 nV/rtHz at 5 MHz). An AC run of ldo_trim alone gives 1.30 pF from th and tl to ground, of which 25 fF is the segments and the rest the switches' junctions, overlaps and channels, and the layout adds about 0.5 pF of wiring. Against the string's 9.6 kOhm at the 0.6 point that is a pole near 10 MHz in the feedback factor. A MIM capacitor from th to sns compensates the divider as a probe is compensated, with a ratio that is flat with frequency when the capacitor is 1.5 times the capacitance below th. With ldo_ea and ldo_trim extracted and ldo_div from its schematic (`signoff sim signoff/ldo.toml loop` and `noise` at each corner, the capacitor varied in a working copy), the worst phase margin over the corners at 0.1 mA and the noise at ff_hot and 0.1 mA were as follows.

| Capacitor | Phase margin, tt / ss_cold / ff_hot | Noise, tt / ss_cold / ff_hot | Gain margin at ss_cold |
|---|---|---|---|
| none | 84.5 / 89.4 / 77.5 deg | 103.3 / 93.8 / 114.2 uVrms | 12.5 dB |
| 31.5 x 31.5 um (2.0 pF) | 95.5 / 101.0 / 88.2 deg | 85.4 / 75.6 / 96.4 uVrms | 11.4 dB |
| 35 x 35 um (2.45 pF) | 97.6 / 103.2 / 90.1 deg | 83.3 / 73.7 / 94.1 uVrms | 10.7 dB |

The 35 um capacitor is kept. Narrower switches would lower the capacitance but not enough: half the width halves it and doubles the switches' part of the tap resistance, which then passes 3 kOhm at ss_cold.
- **Long pull-down refused at ss.** A 0.42/20 um nfet_01v8 stops the ss run with "Pclm is not positive". The pull-downs are two 0.42/15 um devices in series, which hold an open pin low against 1.8 to 2.1 uA.
- **Segment body under poly.1a in Magic.** The kit's generator draws the body of a res_high_po 0.16 um shorter than l, and Magic rebuilds it so from the GDS, so a 0.5 um segment has a 0.34 um body that Magic's width rule (0.35 um) flags. KLayout's deck passes it. The segments are 0.51 um, which moves code 16 by under 0.01 mV.
- **Silent branch in the control language.** The search first compared the two candidate codes with `<` in a `let`. ngspice printed only a warning ("vector nearer is not available") and took neither branch, so the search kept the code below 1.0 V even where the code above was nearer (code 15 at tt, 0.93 mV low, where code 16 is 0.21 mV high). The comparison is now written with `lt`, and the trim bench refuses a log with that warning.

## Power-down

With en low the bias stops, vg is pulled to vss and vout is discharged. ldo_en buffers en with two inverters. The first gives off, high while powered down, and drives the gates of the supply switch, the vg pull-down and the output discharge device. The second gives on for the pull-up on vbp. In ldo_bias, off pulls vbn to vss and on pulls vbp to vin, and a series PMOS and a sense pull-down, both on off, hold the start-up branch off. When en rises with the supply up, the start-up branch sees vbn at vss and starts the core as it does on a supply ramp. A weak pull-down on en, two 0.42/15 um nfet_01v8 in series as on the trim pins, makes an open en read low, and adds about 1.9 uA to the quiescent current at tt (96.6 uA from 94.7 uA, `signoff sim signoff/ldo.toml dc --corner tt` with ldo_ea, ldo_div and ldo_trim extracted), because every testbench holds en at vin through 10 kOhm.

The native follower conducts at zero gate-source voltage (1.85 mA a 100/0.55 um finger at tt, 0.53 mA at ss_cold and 3.06 mA at ff_hot, 1.95 V on the drain, single-device runs of the kit's models), so its drain path is broken by a pfet_01v8 switch from vin to the net drain of `ip/ldo.sp`, gate on off. The switch was sized from single-device runs at 10 mA with the gate at vss, and from the leakage of one 100 um finger with its gate at vin and 1.95 V across it at ff_hot.

| L | Drop of 800 um at 10 mA, ss_cold | Off leakage of 100 um at ff_hot |
|---|---|---|
| 0.15 um | 43 mV (at 900 um) | 8.1 uA |
| 0.18 um | 57 mV | 39 nA |
| 0.25 um | 78 mV | 0.26 nA |
| 0.35 um | 108 mV | 0.17 nA |

At 0.18 um the leakage still falls by two orders of magnitude over 30 nm, so a short-channel corner would move it far. The switch is eight 100/0.25 um fingers. In the regulator it drops 79.1 mV at ss_cold and 10 mA against the 0.1 V budget, and M7 keeps 0.411 V between vin and vg where it had 0.42 V before (`signoff sim signoff/ldo.toml dc --corner ss_cold --samples 0`, with ldo_ea, ldo_div and ldo_trim extracted). The drop does not reach vg, because M7 and the amplifier run from vin directly, and the follower's drain still sits 0.6 V above vout.

The supply rejection at 100 kHz and 10 mA moved from 74.5, 65.1 and 63.0 dB to 72.5, 58.4 and 65.4 dB at tt, ss_cold and ff_hot (`make datasheet`, with ldo_ea, ldo_div and ldo_trim extracted). At 100 kHz the rejection is the small difference of the amplifier's supply path and the trim's coupling into fb, so a change of either moves it in either direction. It stays far above the 22 dB limit, and the cause of each corner's shift was not traced further.

### Shutdown at every trim code

The trim pins' weak pulls conduct whenever a pin is driven against its pull, 0.8 to 1.6 uA for the pull-up on trim4 and 1.8 to 2.1 uA for each pull-down, so a part at code 15 would draw about 8 uA with en low. The pulls' gates now sit on on and off, so they are off while en is low and a driven pin draws nothing at any code. While regulating they are unchanged, and an open pin still reads as its bit of code 16 (open_trim4_mv and open_trim0_mv are 0.000 mV in `signoff sim signoff/ldo.toml trim --corner tt`). The enable bench drives every pin through 10 kOhm from vin or vss, so a pin's current is part of the supply current, and runs at codes 0, 15, 16 and 31.

With the pulls off, an open pin floats while en is low. In the enable bench with trim4 and trim0 left open at code 16 (a working copy of the bench, every block from its schematic), the pins settled near 1.19 V and 0.9 V through the supply ramp, and the first inverters of the two pins drew 19.4 uA at tt, 1.7 uA at ss_cold and 80.8 uA at ff_hot. The ten inverters of ldo_trim therefore run from a rail of their own, which a pfet_01v8 on off disconnects from vin while en is low. With a 2/0.5 um switch the same run gave 0.21 nA at tt, 0.16 nA at ss_cold and 4.5 nA at ff_hot. The switch also takes the leakage of the inverters' short PMOS out of the shutdown current with the pins driven, which had been 0.51 uA at ff_hot.

The 2 um switch then failed elsewhere. When every pin changes at once from code 15 to 16, five inverters rise together through the switch, and the excursion of vout in the trim bench grew from 4.7 to 5.4 mV over the corners to 25.7 to 29.9 mV (`make datasheet`, every block extracted). The switch is now five units of two 1/0.5 um fingers, 10 um in all, and the excursion at tt is 5.8 mV again (`signoff sim signoff/ldo.toml trim --corner tt --samples 0`). With the 10 um switch the open-pin run above gives 0.22 nA at tt, 0.16 nA at ss_cold and 4.5 nA at ff_hot.

### Failures met

- **Switch inside ldo_pass.** The switch was first placed in ldo_pass. The model bench then refused its fit at ss_cold ("gate capacitance law misses a bias point by 11 %"), because the follower's AC drain current now flowed through the switch's 8 Ohm and moved the drain node. The gate-drain capacitance read from the supply's current rose from 0.27 pF at 50 uA to 1.06 pF at 15 mA, where the follower alone gives 0.25 to 0.35 pF. The switch moved into ldo_en, so ldo_pass holds the follower alone and the model still characterises it with its drain held. The model's undershoot then agreed within -3.2 % at ss_cold.
- **Turn-on counted as output with en low.** The output with en low was first taken up to the moment en crosses half of vin. The input inverter switches below that level (en about 0.78 V against a 0.85 V crossing at ff_hot with 1.7 V), so the start of the regulator's own turn-on read as 0.41 to 0.61 V of output with en low and failed the 50 mV row at tt, at ff_hot and at both supply crossings. The window now ends where the en source starts to rise.
- **Shutdown current read as a lost prefix.** At ss_cold the shutdown current is 0.2 nA, which signoff takes for a figure printed without its unit's prefix, and it left the row unmeasured there. The enable bench lists the three current figures in as_printed.
- **Output discharge on the wrong phase.** With the discharge device's gate on en instead of off, no enable row moves at tt: the divider still discharges vout, the output with en low stays 5.2 mV and only the discharge time at 0.1 mA grows from 0.42 to 6.4 us (`signoff sim signoff/ldo.toml enable --corner tt` in a working copy). While regulating the device then draws about 0.43 mA from vout (a single-device run at tt), which the quiescent-current row would catch. The planted power-down fault is therefore the start-up branch left ungated, which draws 35 uA with en low and fails the shutdown-current row.

## Testbenches

The AC testbenches, the start-up testbench and the trim bench read the bias current from `benches/bias_witness.sp`. It holds four 10/1 um pfet_01v8 units, the diode side of the bias, on copies of vin and vbp made by controlled sources, so that the replica loads neither net and draws nothing from the testbench's supply. Its drain sits at the copy of vbp, as the diode's does. The witness reads only vbp, a net of `ip/ldo.sp`, because extraction renumbers the devices of the drawn bias. After the supply ramp at tt and 0.1 mA it reads 5.006 uA, where the diode-connected NMOS of the core read 5.036 uA in the earlier runs of `make datasheet` (`signoff sim signoff/ldo.toml startup --corner tt`, with ldo_ea, ldo_div and ldo_trim extracted in both). The two sides of the 1:1 mirror differ by that much.

- **Plots and variables in the control language.** Every analysis, and every `reset` followed by `op`, makes a new plot, and `let` vectors of the old plot are no longer visible. Values carried across analyses are kept in `set` variables.

## Layout

ldo_ea is drawn by `layout/ldo_ea.tcl`, a Magic script that places the kit's device generators and routes them by hand. `make layout` writes `build/layout/ldo_ea.gds`, and `make layout-png` draws `doc/ldo_ea_layout.png` from it. `signoff/ldo_ea.toml` checks the layout with DRC (KLayout and Magic), LVS and extraction and runs the output-error row on the extracted core, and `signoff/ldo.toml` uses the same extracted core in every whole-regulator row.

The mirror and sink row stands on the left with its source resistors below it, one metal3 trunk for each net runs up the middle, and the two n-wells stand on the right, the sources below the pair.

| Group | Drawn as | Order in each row |
|---|---|---|
| M1/M2 | two rows of 52 fingers of 7.5/0.17 um, 12 fingers a unit, in a well of their own tapped on tail at both row ends | ABBA in the lower row and BAAB in the upper (A is M1), two dummy fingers at each end |
| M5/M7 | two rows of 28 fingers of 10/1 um in the vin well, two fingers (two units) on each drain strip, n-taps at both row ends and under each row | drain strips 7 5 7 7 5 7 7 5 7 7 5 7, two dummy fingers at each end |
| M3/M4/M6 | one row of three-finger nfet_01v8 units, 8.25/1.2 um a finger (M6 8.21/1.2 um), each over its own 1.41 x 49 um res_high_po, with a dummy resistor under each dummy unit | dummy, M6, M6, M3, M4, M6, M6, dummy |

Drains and sources reach horizontal metal2 buses over their row through one via a strip. In the sink row the two source strips of a unit are joined at the bottom of the unit, and one metal2 drop from the unit's centre reaches the head of its resistor. The dummy resistors reach vss through their dummy units and the substrate tap below the row, so that the etch at the ends of the resistor row acts on dummies, not on M6's resistors. Gates reach buses beside the rows through metal1 bars over their contacts. Every bus ends on the trunk of its net, and every port and the inner nets tail and mir are labelled on their trunks. Only vss taps the substrate. The M3 and M4 resistors meet on a short metal1 strap that reaches vss at its midpoint only, and the M6 resistors return on a strap of their own, src6. The two straps join the vss trunk at separate points.

The 8.21 um finger of M6 lies on Magic's 10 nm grid, so the extracted units carry the schematic's width. The extracted core moves the systematic offset at tt by about -4 uV, from +0.130 and -0.137 mV on the schematic to +0.126 and -0.141 mV at 0.1 and 10 mA (dc testbench at tt without mismatch, the dc run of `make datasheet`). LVS drops the shorted dummy resistors, but the extracted netlist that the rows simulate holds all eight resistors.

The other six blocks are drawn the same way, each by its own script in `layout/`, and each has a configuration `signoff/CELL.toml` that runs its own row with that block alone extracted.

| Block | Drawn as | Matching and order |
|---|---|---|
| ldo_bias | one substrate ring holding the start-up NMOS column, the NMOS pair and the source resistor, under one n-well holding the start-up PMOS chain, the PMOS mirror, xon and the filter array; the filter resistor up the right edge | pair: dummy, 2 3 4 5, 2 3 4 5, 1, 2 3 4 5, 2 3 4 5, dummy (xn1 in the middle, a p-tap in each gap); mirror: dummy, A B B A A B B A, dummy (A on diode, B on vbn); xr1 between two dummies; filter 7 rows of 6 units with an n-tap under each row |
| ldo_comp | the 47.2 um MIM on the left, flipped so that its bottom plate's metal4 strip is on the outer edge; Rz in a substrate ring on the right | Rz between two dummies of the same size, in one column |
| ldo_pass | one row of six 100/0.55 um native fingers in a substrate ring, drains on vin at the left edge, sources on vout at the right | equal fingers; 50 metal2 bars cross the row, vin and vout in turn |
| ldo_en | the supply switch, 64 fingers of 12.5/0.25 um (eight a device) in an n-well of its own, with the vin strap along the top and the drain strap along the bottom; the logic and the en pull-down to the right | equal fingers |
| ldo_trim | redrawn for power-down: the inverters' rail and its switch at the right of the inverter row, and the pulls' gates on the new ports on and off | as before |

The widths of Rz (1 um) and of the filter resistor (1 um) are no standard width of the kit's res_high_po generators, so both are drawn with a wider generator whose width limits are lowered. Magic extracts them as res_high_po at w = 1 um.

### Strap resistance

Extraction is capacitance only, so no wire resistance reaches a simulated figure. Every strap that carries more than 10 uA is metal. li1 carries current only inside the generated devices, and poly only in the source resistors themselves. The resistances below are estimated from the kit's figures: 0.125 Ohm/sq for metal1 and metal2, 0.047 Ohm/sq for metal3, 4.5 Ohm for a via1 cut and 3.41 Ohm for a via2 cut. Each bus meets its trunk through four via2 cuts. Currents are those at tt, and they grow by about 45 % at ff_hot with the bias current. The gain from the inputs to n1 is 13.2 at tt, from a one-off AC run at 1 kHz of ldo_ea and ldo_bias on the schematic with both inputs at 0.6 V and vg held at 1.0372 V, which is not kept as a project testbench. An error voltage at n1 reaches the input divided by this gain.

| Strap | Current | Path | Resistance | Drop | Effect at the input |
|---|---|---|---|---|---|
| M6 return | 40 uA | src6 bus (metal2, 0.5 um wide, 37.9 um from the farthest foot), its trunk and the jumper to the vss trunk | 12.7 Ohm from the farthest foot | 0.24 to 0.37 mV at the four feet | the M6 feet sit -0.05 to +0.08 mV from the M3/M4 feet, under 10 uV |
| M3/M4 return | 20 uA | strap between the two feet (metal1, 0.4 um), one via1 at its midpoint, src34 bus (metal2, 0.5 um, 26.1 um), its trunk and jumper | 14.3 Ohm from the midpoint | 0.29 mV, the same at both feet | none, because both halves of the strap carry 10 uA over 0.84 Ohm |
| vss trunk | 60 uA | metal3, 0.8 um, 66 um from the joins to the vss label | 3.9 Ohm | 0.23 mV | none, it is common to M3, M4 and M6 |
| tail | 20 uA | tail trunk (metal3, 16 um between the wells) and one metal2 bus of 0.8 um along each pair row | 1.0 Ohm, and 5 Ohm along each row | 20 uV, and up to 30 uV along a row | none to first order, because ABBA over BAAB cancels a drop along the rows |
| vin | 60 uA | vin trunk (metal3, 13 um) and one metal2 bus of 1.0 um along each source row | 0.8 Ohm, and 5 Ohm along each row | up to 0.1 mV | M5 and M7 lose current alike, so their ratio holds |
| vg | 40 uA | source-row buses (metal2, 1.0 um), vg trunk (metal3, 43 um), sink-row bus (metal2, 0.4 um, 37 um) | about 12 Ohm | 0.5 mV between the M7 and M6 drains | none, it only moves drain voltages |
| mir, n1 | 10 uA | pair-row buses (metal2, 0.8 um), trunks, sink-row drain buses (metal2, 0.4 um, 26 to 33 um) | about 10 Ohm | 0.1 mV between the M3 (M4) drain and the gates on the trunk | under 10 uV |

#### The 10 mA path

The pass device and the supply switch carry the load current, so their straps were sized by hand at 105 C, from the kit's sheet and via resistances and their temperature coefficients. The kit gives its electromigration limits in its technology LEF as average DC current at a junction temperature of 90 C: 2.8 mA/um for metal1 and metal2, 6.8 mA/um for metal3, 0.29 mA a via1 cut and 0.48 mA a via2 cut. It gives none at 105 C. A derating by Black's law (n = 2, 0.8 eV) from 90 to 105 C would take 40 % off, which is an estimate, not a kit rule. Every strap below stays under a quarter of the 90 C limit, so it also holds with that derating.

| Strap | Drawn as | Resistance at 105 C, end to end | Drop at 10 mA | Current density at 10 mA | Share of the kit's limit |
|---|---|---|---|---|---|
| ldo_pass drain (vin) | metal2 under metal3, 6 um wide, 102 um long, via2 array | 0.73 Ohm (0.82 at high resistance) | 3.6 mV at the far end, 4.1 mV from the pin to the farthest strip | metal3 1.21 mA/um, metal2 0.46 mA/um, via1 0.044 mA a cut | 18 %, 16 %, 15 % |
| ldo_pass source (vout) | the same, at the opposite edge | 0.73 Ohm | 3.6 mV, 4.1 mV to the farthest strip | the same | the same |
| ldo_en vin | metal2 under metal3, 5 um wide, along the top of the switch | 0.46 Ohm (0.54) | 1.5 mV fed from one end, under 0.1 mV fed along its edge | metal3 1.45 mA/um, metal2 0.55 mA/um | 21 %, 20 % |
| ldo_en drain | the same, along the bottom, facing the pass device | 0.31 Ohm (0.36) | the same | via1 and via2 about 8 uA a cut | under 3 % |

The drops are for a strap fed from one end, the worst case. Fed along its whole length, the switch's drain strap drops 0.06 mV. The drain strap's drop reaches the follower's drain, which sits 0.6 V above vout, and vout's drop lies inside the loop, so neither takes from the gate headroom. The drop on vin up to the switch does, and belongs to the macro's routing.

Each 100 um pass finger is contacted on its gate at the top end only. With the 48.2 Ohm/sq of the gate poly (the kit's Magic extraction rules), one finger is 8.8 kOhm end to end, about 2.9 kOhm as a distributed line, against about 0.13 pF of gate a finger (the model's fitted capacitances at 10 mA, divided by six). That is a time constant near 0.4 ns, a pole above 400 MHz, far beyond the loop's 2 to 3 MHz unity-gain frequency. Extraction holds no resistance, so no simulated figure includes it.

The bias carries at most 14.2 uA (two branches at ff_hot) on one strap, a metal2 line of 0.4 x 31 um from the vin bus to the mirror, about 10 Ohm and 0.14 mV, which the ABBAABBA order cancels to first order along the row. The compensation's straps carry only Cc's current, at most the 20 uA tail while the first stage slews, through about 2.6 Ohm in series with Rz's 13.7 kOhm.

### The macro

`layout/ldo.tcl` places the seven block cells in one cell, ldo, and routes the nets between them by hand. It draws no device of its own, only a p-tap guard ring on vss round the outline and a substrate marker (isosub, 81/53) over each block. The macro is 226.89 x 188.88 um (42855 um2, the figure ldo.area_um2 of `signoff run signoff/ldo_macro.toml`), 1.28 times the sum of the seven blocks' areas (33519.8 um2).

| Place | Block | Turned |
|---|---|---|
| bottom edge, west to east | ldo_trim, then ldo_en | ldo_en by 180 degrees, so its drain strap faces the pass device and its pins face west |
| east edge, above ldo_en | ldo_pass | no |
| west edge, above ldo_trim | ldo_bias | no |
| middle, above ldo_trim | ldo_ea | no |
| above ldo_ea, west | ldo_comp | upside down, so its pins face the amplifier |
| above ldo_ea, east | ldo_div | no |

The blocks stand 2.5 um apart, so that no two substrate markers touch. Inside a marker the block's taps form a substrate node of its own, which reaches vss only through that block's vss strap. A block whose strap is left out is then an open to LVS, where without the markers Magic's one substrate node would join it to vss and pass. Leaving out the divider's strap gives "port vss lacks 1 res_high_po end" (the fault div_vss_strap_left_out).

The blocks use metal1 to metal3, and metal4 only over the two MIM capacitors. The routing between them is therefore metal4 for the long runs over the blocks and metal3 where two runs cross, over ldo_trim and in the free space east of ldo_ea, which hold no metal3 of their own. Metal5 carries vin, vss and vout alone. Each pin is reached through a stack of single vias of the smallest size, except on the 10 mA path.

| Net | Route |
|---|---|
| vg | from the amplifier's vg trunk up to the compensation below ldo_comp, east on metal4 across ldo_ea to the gap between ldo_div and ldo_pass, and up to the pass gate's pin at the top of ldo_pass, with a branch down to the vg pull-down of ldo_en |
| n1 | metal3 in the 2.5 um channel between ldo_ea and ldo_comp, from the compensation's n1 pin to the amplifier's n1 trunk |
| fb | metal4 from the amplifier's inverting input straight down across ldo_ea to the trim selector's fb track, 68 um in all, away from every trim and en line |
| vref | from its pin at the top edge down metal4 in the gap between ldo_comp and ldo_div to the amplifier's non-inverting input |
| sns | metal2 from its pin at the top edge straight into the divider, 2 um, on its own |
| th, tl | from the divider's top round its east side on metal4, then west on metal3 along the top of ldo_trim to the string's ends |
| vbp | metal4 from the bias's vbp strip east across ldo_ea to the amplifier's vbp trunk |
| on, off | from ldo_en west on metal3 over ldo_trim, with metal4 drops to the trim inverters' rails and up to the bias |
| vin (bias, amplifier and trim logic) | metal3 from the west end of the switch's vin strap, which carries no switch current, west over ldo_trim, with metal4 risers to each block |
| en, trim4..trim0 | metal2 from the blocks' own tracks straight to the bottom edge (en) and the west edge (trim4..trim0), away from fb and vref |

fb, vref and vbp do not run beside a trim or en line anywhere, so no vss shield was needed between them. The nearest approach of a switching line to fb is on's metal3 at 5.4 um below the end of fb's metal4 over ldo_trim.

#### The 10 mA path in the macro

The load current enters the vin pin, a metal5 strip 7 um wide along the bottom edge over the switch's vin strap, and goes straight down through 42 via4 cuts, a metal4 plate and 850 via3 cuts into the switch's vin strap. The switch's drain strap meets the pass device's drain strap through a metal3 bridge 6 um wide and 3 um long. The pass device's source strap goes straight up through 3289 via3 cuts, a metal4 plate and 189 via4 cuts into the vout pin, a metal5 strip 8 um wide along the east edge. The figures below are hand estimates from the drawn geometry, with the kit's sheet and via resistances (0.047 Ohm/sq for metal3 and metal4, 0.0285 Ohm/sq for metal5, 3.41 Ohm a via3 cut, 0.38 Ohm a via4 cut) and their temperature coefficients, at 105 C. The electromigration limits are those of the kit's technology LEF at 90 C (6.8 mA/um for metal3 and metal4, 10.17 mA/um for metal5, 0.48 mA a via3 cut, 2.49 mA a via4 cut). The kit gives none at 105 C, and every part below stays under a third of the 90 C limit, so it also holds with the 40 % derating estimated above.

| Part | Resistance at 105 C | Drop at 10 mA | Current density at 10 mA | Share of the kit's limit |
|---|---|---|---|---|
| vin pin, metal5, fed from its east end | 0.18 Ohm along the via array | 1.0 mV to the far end of the array (1.2 mV at high resistance) | 1.43 mA/um | 14 % |
| vin via4 and via3 arrays | 0.010 and 0.0045 Ohm | 0.15 mV | 0.24 mA a via4 cut, 12 uA a via3 cut | 10 %, 2 % |
| metal4 plate under the vin pin | | | 2.2 mA/um if all of the current crossed it sideways | 32 % |
| drain bridge, metal3 | 0.030 Ohm | 0.30 mV (0.34 mV) | 1.67 mA/um | 25 % |
| vout via3 and via4 arrays | 0.0012 and 0.0023 Ohm | 0.04 mV | 3 uA a via3 cut, 53 uA a via4 cut | under 3 % |
| vout pin, metal5, taken at its bottom end | 0.56 Ohm end to end | 3.2 mV from the top of the pass device (3.8 mV) | 1.25 mA/um | 12 % |

The drop on vin, at most 1.5 mV with high-resistance metal when the integrator feeds the pin from one end, comes off the gate headroom. At ss_cold and 10 mA the gate sits 0.166 V below the 1.45 V ceiling (the datasheet's run ss_cold/dc with every block extracted), so the macro's vin path takes under 1 % of that margin. The drop on vout lies between the pass device and the load. The loop corrects it through sns, which the integrator joins at the load, but the gate must rise by the same amount, so at most 3.8 mV more of the margin goes there. The bridge's drop sits between the switch and the follower's drain, which stands about 0.6 V above vout, and takes nothing from the headroom. Fed into the middle of the switch's drain strap, that strap drops less than the 1.5 mV estimated above for a strap fed from one end.

vss carries only the quiescent current. The divider's 25 uA reaches the vss pin through one via stack (about 8 Ohm at 105 C) and 155 um of metal5 (about 3.4 Ohm), so its foot sits about 0.3 mV above the pin. vout moves by two thirds of that, 0.2 mV, which no simulation includes because extraction is capacitance only.

#### Failures met in the macro

- **One cell name, two contents.** Each block is drawn in a Magic session of its own, and the generators gave four device cells of ldo_bias, ldo_en and ldo_trim the same names with other contents (found by comparing the blocks' GDS files), so one session cannot hold both under one name. `gds unique yes` before the reads renames a later block's cells as they are read, and each placed block was compared with its own GDS by XOR and found identical.
- **Outline past the edge.** The en pin's metal2 wire ended on the bottom edge with half its width beyond it, so the LEF came out with its origin at -0.15 um. The wire now ends half a width inside the edge.

### Failures met

- **Latch-up spacing in ldo_bias (LU.2, Magic).** The 40 um wide pair units left their N-diffusion more than 15 um from a p-tap. A p-tap in each gap of the pair row fixed it.
- **Metal3 near the MIM (Magic).** Metal3 must stay 1.2 um from the capacitor's bottom plate, so the pin row of ldo_comp sits 1.5 um above the capacitor.
- **Extra capacitance across Cc.** Magic extracts 193 fF from mid to n1 besides the MIM device, about 4.3 % of Cc, which appears to be the metal4 top plate counted again over metal3. It lowers the unity-gain frequency at tt and 0.1 mA from 2.58 to 2.49 MHz and adds about 1 degree of phase margin. ldo_div's MIM is likely extracted the same way. It was left as extracted.
- **Floating dummy gates.** In the source rows and the sink row the gate contacts are narrower than the finger pitch, so the metal1 that tied a dummy's outer strip to its gate bar stopped 0.05 um short of the bar. LVS found each of those gates on a net of its own and kept the dummies as devices. The tie now runs across to the gate bar.
- **Via1 enclosure (via.5a, Magic).** Vias centred on a 2.5 nm point had each edge rounded to the 5 nm grid on its own, so some came out 0.255 um wide with 0.025 um of metal1 beyond them. Magic's deck flagged 16 of them and KLayout's none. Each via centre is now put on the grid before its edges are drawn.
- **P-diffusion far from an n-tap (LU.3, Magic).** The source rows are 36 um long, and with taps at the row ends only their middle fingers were more than 15 um from a tap. An n-tap strip under each row keeps every finger within 11 um.
- **Generator placement in batch mode.** Without a box the first generated device went into the wrong cell and kept its generated name. The script sets the box before every device.
- **Failed script, passing status.** Magic ends a batch run with status 0 after an error in its script, and writes no GDS. `make layout` therefore checks that the GDS exists.

## Model

`model/ldo.va` is a continuous-time Verilog-A model of the whole regulator, with the ports of ldo but the trim pins (vin, vss, vref, vout, sns), whose code is the instance parameter trim_code, compiled by `make model` with OpenVAF. The command bench `model` of `signoff/ldo.toml` (`python3 -m revrail.model_bench`) fits its parameters at each corner to fresh runs of the blocks, made through the corner's header and the netlist that signoff writes, so ldo_ea is the extracted core. Only nets and source currents are probed inside ldo_ea. The bench then runs the model and the transistor-level regulator on the load step of `benches/step.sp` and the supply AC run of `benches/psrr.sp`, and measures both with `revrail/step.py` and `revrail/psrr.py`.

| Part | Law in the model | Parameters | Block run |
|---|---|---|---|
| Divider | two resistors from sns to fb and from fb to vss, the ratio moved by trim_step for each code from 16 (trim_code is a parameter of the instance, 16 unless set), and capacitors from sns, vin and vss to fb | divider_ratio, divider_resistance, trim_step, divider_c_top, divider_c_supply, divider_c_ground | ldo_div with ldo_trim, operating points at codes 16, 0 and 31, and the current into fb held at its own voltage with sns, vin and fb each driven at 1 MHz |
| Input pair | differential current tail_current tanh(gm_pair (v(fb) - v(vref) - input_offset) / tail_current), split between the two sides, with c_fb at fb | tail_current, gm_pair, input_offset, c_fb | ldo_ea with ldo_bias: supply current of the core with M6 off, a differential sweep with n1 held at the balance, AC from inm |
| Mirror | the fb side's current reaches n1 through a pole of mirror_gm and c_mir | mirror_gm, c_mir | the same sweep (slope against v(mir)) and the AC from inm |
| n1 | r_n1 to the balance voltage n1_bias, c_n1 to vss | n1_bias, r_n1, c_n1 | ldo_ea with n1 swept and driven |
| Second stage | M7 sources m7_current with its drain conductance, M6 sinks m7_current + gm_m6 (v(n1) - n1_bias) with its own conductance, floored smoothly at zero, so that only M7 lifts vg | m7_current, m7_conductance, m7_vsd, gm_m6, m6_conductance, vg_bias, c_vg, m6_cgd | ldo_ea with vg held at the mid-load gate voltage and n1 swept, and with M6 off |
| Compensation | Rz in series with Cc from n1 to vg | rz, cc | ldo_comp, current into vg at 1 MHz |
| Pass device | EKV law below, with gate charges | pass_vt0, pass_n, pass_beta, pass_gamma, pass_dibl, pass_theta, pass_lambda, pass_cgs_weak, pass_cgs_strong, pass_cgd_weak, pass_cgd_strong, pass_cgb | ldo_pass, gate swept at sources of 0.95, 1.0 and 1.05 V and at drains of vdd and vdd ± 0.15 V, with the fit kept to 0.05 to 15 mA, and AC at seven gate voltages from 0.05 to 15 mA |
| Supply | currents into vg and n1 set by vin alone | supply_bias, m7_supply_conductance, m7_supply_capacitance, n1_supply_conductance, n1_supply_capacitance | ldo_ea with ldo_bias, AC on vin at 100 kHz |

The pass device is written from its source, because the body effect of the bulk-referenced EKV form is tied to n - 1 (about 0.17), while the sweeps at three source voltages give a threshold slope near 0.09 once DIBL is taken out.

```
vt = pass_vt0 + pass_gamma (sqrt(phi + vsb) - sqrt(phi)) - pass_dibl vds        phi = 0.8 V
qf = ln(1 + exp((vgs - vt) / (2 n ut)))
qr = ln(1 + exp((vgs - vt - n vds) / (2 n ut)))
i  = 2 n beta ut^2 (qf^2 - qr^2) (1 + lambda vds) / (1 + theta 2 n ut qf)
q  = c_weak v + (c_strong - c_weak) 2 n ut qf                                   for Cgs and Cgd
```

The fit weighs each point by its gate voltage, so weak and strong inversion count alike, and it is refused when the law misses any gate sweep by more than 5 mV between 0.1 and 10 mA. `ip/ldo.sp` holds no wiring between the blocks since the macro was drawn, so the model's node capacitances are those of the extracted blocks alone, as in the transistor runs of `signoff/ldo.toml` that it is compared with. The supply currents are taken at 100 kHz, because the vin-to-vg admittance of the core moves with frequency through the vbp filter. On the low-threshold circuit it went from 5.1 uS and 2.5 pF at 1 kHz to 8.6 to 9.5 uS and 0.15 pF above 2 MHz (tt). Written as a capacitor from vin to vg, the 2.3 pF it showed at 100 kHz would have loaded vg in the step, where the core showed 0.27 pF at 1 MHz. The model instead carries it as a current set by vin alone (m7_supply_capacitance is now 1.69 pF at tt, 1.46 pF at ss_cold and 1.90 pF at ff_hot).

The bench leaves the parameters in `model_parameters.json` in its run folder. `revrail.model_run.run_load` runs the model alone with any piecewise-linear load, which long load bursts use, with parameters from `revrail.model_blocks.characterise` (fresh block runs) or from `revrail.model_run.load_parameters` (such a file).

The agreement below is from the model runs of `make datasheet`, the same bench that `signoff run signoff/ldo.toml` runs, with ldo_ea, ldo_div and ldo_trim extracted. pass_vgs_error_mv is the worst gate-voltage miss of the fitted law over the sweeps.

| Corner | Undershoot, model / transistors | undershoot_err_pct | Overshoot, model / transistors | PSRR at 100 kHz, model / transistors | pass_vgs_error_mv |
|---|---|---|---|---|---|
| tt | 32.30 / 33.21 mV | -2.77 % | 48.31 / 49.28 mV | 61.57 / 74.55 dB | 1.91 |
| ss_cold | 27.52 / 28.18 mV | -2.34 % | 43.28 / 44.32 mV | 56.13 / 65.11 dB | 2.23 |
| ff_hot | 36.72 / 38.64 mV | -4.98 % | 52.08 / 52.87 mV | 72.15 / 63.03 dB | 1.88 |

Before the trim, the rejection at 100 kHz agreed within 0.1 dB (45.97 / 46.00 dB at tt). The on switches of the trim couple vin into fb through their gates, which opposes the amplifier's supply path, and the rejection is then the small difference of two nearly equal paths. The model carries the coupling as divider_c_supply, fitted at 1 MHz, so it follows the trend but not the depth of the cancellation. The model's undershoot is 2.3 to 5.0 % under the transistors' at every corner. On the circuit before the trim, at tt the two waveforms parted in the first 35 ns of the rising edge, where vout fell up to 3.0 mV further on the transistors, and from 60 ns after the edge to the falling edge they agreed within 0.8 mV. The cause was not traced further, and the comparison was not repeated with the trim. The main fitted values are given below.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| tail_current | 19.74 uA | 13.85 uA | 28.63 uA |
| gm_pair | 133.4 uS | 122.3 uS | 151.9 uS |
| mirror pole (mirror_gm / 2 pi c_mir) | 40.2 MHz | 34.2 MHz | 49.3 MHz |
| r_n1 | 99 kOhm | 152 kOhm | 58 kOhm |
| m7_current | 39.68 uA | 28.07 uA | 57.31 uA |
| gm_m6 | 207.7 uS | 185.9 uS | 234.2 uS |
| cc, rz | 4.48 pF, 13.4 kOhm | 5.02 pF, 14.7 kOhm | 3.97 pF, 12.1 kOhm |
| pass_vt0, pass_n | -0.088 V, 1.171 | 0.000 V, 1.123 | -0.199 V, 1.191 |
| pass_beta, pass_theta | 1.094 A/V2, 8.01 /V | 1.010 A/V2, 6.66 /V | 0.997 A/V2, 7.96 /V |
| pass_gamma, pass_dibl, pass_lambda | 0.229, 0.046, 0.498 /V | 0.256, 0.045, 0.521 /V | 0.193, 0.047, 0.456 /V |
| pass_cgs weak to strong | 0.281 to 0.434 pF | 0.286 to 0.432 pF | 0.271 to 0.434 pF |
| pass_cgd weak to strong | 0.233 to 0.343 pF | 0.233 to 0.341 pF | 0.231 to 0.343 pF |
| divider_resistance, trim_step | 40.0 kOhm, 685.1 ppm | 44.1 kOhm, 688.1 ppm | 35.8 kOhm, 681.6 ppm |
| divider_c_top, divider_c_supply, divider_c_ground | 1.67, 0.42, 0.58 pF | 1.79, 0.40, 0.59 pF | 1.47, 0.43, 0.51 pF |

### Failures met

- **Log-current residuals.** The first EKV fit took its residuals in the logarithm of the current and had no mobility term. Weak inversion outweighed the rest, so n came out at 1.01 and the gate voltage missed by 13 to 20 mV at 15 mA (tt). The residuals are now the current error over the sweep's own transconductance, a gate voltage, and theta divides the current by 1 + theta times the overdrive.
- **DIBL alone.** With drain sweeps at vdd ± 0.15 V added, a threshold shift alone missed by 5.0 mV, at the ends of the range and with opposite signs at the two drains, because the drain moves the current more in strong inversion than a threshold shift can. Channel-length modulation (pass_lambda) brought the miss to 1.9 mV at tt.
- **Voltage-dependent capacitance.** Gate capacitances written as C(v) times ddt(v) made OpenVAF add an implicit equation, and the first transient stopped at 15 fs with "Timestep too small" on that equation. The gate terms are now charges under ddt, whose channel part follows 2 n ut qf, so the capacitance moves as 1 - exp(-qf) between its weak and strong ends.
- **Pair sweep on one input.** Sweeping inm alone, the fb side saturated at 12.3 uA against 28.2 uA on the other side at ff_hot, because a low inm takes the tail below the mirror's gate and M1 leaves saturation. A differential sweep about 0.6 V still stopped at 23 uA, so the tanh fit was refused. The tail current is now the core's supply current less M7's with M6 off, and gm_pair is fitted within 0.1 V of the balance, where the loop works.
- **Free n1.** The balance was first found by sweeping inm with n1 free. 1100 of the 2001 points needed dynamic gmin stepping and the run took 2 min 44 s at tt, and a ±0.4 V pair sweep stalled for over 2 min at ss_cold. n1_bias is now found with n1 held (M6 against M7 at vg) and the offset with n1 held at n1_bias, over ±0.15 V, and the block runs take about 8 s a corner.
- **Mirror pole from two inputs.** The ratio of the n1 currents from inp and from inm gave a pole near 1 GHz, because the lag that both inputs share cancels in it. The current from inm alone follows gm / (1 + j f / fp) with fp = 33 MHz from 1 kHz to 10 MHz at tt, and fp is taken from it at 1 MHz.
- **Wire estimate on vbp.** Left out of the amplifier's runs, the 30 fF of cw_vbp moved m7_supply_capacitance from 2.31 to 1.91 pF at tt and the model's rejection at 100 kHz by 0.04 dB, because vbp's capacitance to vss sets how far vbp lags vin. The runs then took it from `ip/ldo.sp`. Since the wire estimates left `ip/ldo.sp`, vbp carries only the capacitance of the extracted bias.
- **make model.** The target first reported nothing to do, because `model/` is a folder of that name. It is now phony and builds `build/model/ldo.osdi` from `model/ldo.va`.
- **Second operating point.** With the bias resistor fault applied, the model's supply AC run at tt found an operating point with vout at 751 V, because M7's current in the model has no compliance and the loop can settle with vg far above its regulating value. A compliance on M7 (tanh of its source-drain voltage over four thermal voltages) removed that point but gave the step run another, latched at vout = 1.7985 V, which the step measurement then read as a small undershoot. The compliance was taken out again. The model's judged runs start from `.nodeset v(vout)=1.0`, as the transistor benches do, and `revrail/step.py` now refuses a level before an edge that lies outside 1.0 V ± 15 mV, for the transistors and the model alike.
- **Stale model.** An edit of `model/ldo.va` after the build made the bench refuse the older `ldo.osdi`, but only after its block runs. The bench now checks the build before its first run.
