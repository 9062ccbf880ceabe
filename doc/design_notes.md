# rev-rail design notes

Each entry is a design failure met while building the circuit, with its cause and its fix. Figures are from the schematic, at the corner named, from the block testbench given (`benches/blocks/run BENCH CORNER`) or from the whole-regulator run `signoff run signoff/ldo.toml`.

## Offset correction of M6

The published zero-systematic-offset rule (Differential Amplifiers, section "2 Stage CMOS Opamp") gives (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, with equal lengths in each mirror group. With M7 at 32 PMOS units over 16 units in M5, and M4 one 8.25/3.6 device over its own 11.6 kOhm source resistor, the rule asks for four M6 units equal to M4, each with an equal resistor. The rule assumes square-law devices with infinite output resistance. In rev-rail M6 drains at vg while M4 drains at one gate-source voltage, and M7 drains at vg while M5 drains at the tail.

The correction keeps every length and every resistor equal and changes only the width of each M6 unit. It was found in `ldo_ea_m6` at tt:

1. A DC sweep of ldo_pass with vout held at 1.0 V and the divider attached gives vg = 0.8975 V at 0.1 mA and 1.1756 V at 10 mA, so the balance point is vg = 1.0366 V.
2. The amplifier is held with both inputs at 0.6 V and vg forced to 1.0366 V. By symmetry n1 then sits at the drain voltage of M3 (the bench prints their difference, under 1e-8 mV).
3. The summed device currents are I7 = 39.68 uA and, with the rule's width, I6 = 39.64 uA, so M6 is 0.09 % too weak.
4. A 14-step bisection on a replica of four trial units, each over its own resistor, gives 8.2669 um, which is rounded to the 5 nm grid (8.265 um).

The corrected width is 0.2 % over the rule's 8.25 um. The same bench gives 8.329 um at ss_cold and 8.268 um at ff_hot. The systematic offset vos_mv = v(fb) - v(vref pin) from the dc testbench (`signoff sim signoff/ldo.toml dc --schematic --samples 0`) is as follows. The rule's columns come from a copy of ldo_ea with 8.25 um M6 units.

| Corner | Rule, 0.1 mA | Rule, 10 mA | Corrected, 0.1 mA | Corrected, 10 mA |
|---|---|---|---|---|
| tt | +0.159 mV | -0.138 mV | +0.145 mV | -0.152 mV |
| ss_cold | +0.121 mV | -0.055 mV | +0.114 mV | -0.062 mV |
| ff_hot | +0.327 mV | -0.260 mV | +0.297 mV | -0.290 mV |

The correction is small because the source resistors raise the output resistance of M4 and M6, so the drain-voltage difference between them matters far less than in the first circuit. That circuit had 12 undegenerated 4.125/3.6 units in M6, which were 1.3 % too strong at the rule's width and were narrowed to 4.08 um. The spread between the two loads (0.6 mV at ff_hot) is the change of vg between the loads divided by the amplifier's DC gain, so no width can remove it.

## Mirror noise and source degeneration

At tt and 0.1 mA the first circuit's mirror M3/M4 gave 81 % of the output noise power at 100 kHz, with gm3 = 68 uS against gm1 = 74 uS a side. The mirror is now one 8.25/3.6 low-threshold device a side (the same 29.7 um2 of gate) over an 11.6 kOhm res_high_po source resistor, and M6 has the same unit four times. The tail rose to 20 uA (16 units) and the second stage to 40 uA (32 units), and Cc rose to 4.5 pF to hold the unity-gain frequency. The quiescent current at tt rose from 70.7 to 90.5 uA, inside the 120 uA limit, and reaches 124 uA at ff_hot, where no limit applies. Each device's share of the output noise at 100 kHz, tt, 0.1 mA, from a `.noise` run with one point per summary, is given below in nV/rtHz at vout.

| Device | First circuit | Share | Now | Share |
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

The mirror with its resistors now gives 21.8 % of the power at 100 kHz and the pair 32 %. The operating point, from an `op` run of the whole regulator at 0.1 mA, is given below. gm3 is the degenerated value gm3 / (1 + (gm3 + gmb3) R).

| Corner | gm1 a side | gm3 degenerated | gm3 / gm1 | Drop on R | Vsd1 |
|---|---|---|---|---|---|
| tt | 146.7 uS | 42.1 uS | 0.287 | 114 mV | 0.453 V |
| ss_cold | 131.0 uS | 39.4 uS | 0.301 | 88 mV | 0.671 V |
| ff_hot | 176.8 uS | 45.3 uS | 0.256 | 149 mV | 0.180 V |

The drop on the resistors is the bias current times a res_high_po ratio, so it is PTAT and does not follow the resistor corner. The low-threshold devices give back about the gate voltage that the drop takes, which keeps Vsd1 above the 0.15 V budget at ff_hot. The mirror's threshold mismatch now reaches the input through a gm ratio of 0.29, and the mismatch sigma of vos_mv at tt fell from 1.42 to 1.09 mV (30 samples, `signoff sim signoff/ldo.toml dc`).

Three attempts were made at the 100 uVrms noise stretch row. The integrated figures below are from the noise testbench on the schematic (10 kHz to 10 MHz, 0.1 / 10 mA).

| Attempt | Change | tt | ff_hot | Result |
|---|---|---|---|---|
| 1 | mirror units four times wider with source resistors, tail unchanged | 270 / 225 uVrms | 328 / 269 uVrms | The 100 kHz density fell to 47 nV/rtHz, but M6 grew four times by the rule and, degenerated, moved the second pole down. The phase margin fell to 51 degrees at ff_hot and the noise peaked near 2 MHz. |
| 2 | tail 15 uA, low-threshold mirror over 15.7 kOhm, Rz 13.7 kOhm, 12 capacitor units (about 10 pF) from vbp to vin | 125 / 104 uVrms | 146 / 120 uVrms | Before the vbp filter was added, the bias noise that M7 puts on vg gave 72 % of the density at 2 MHz and 214 uVrms at tt, because the degenerated M6 holds vg less firmly. |
| 3 | tail 20 uA, second stage 40 uA, 11.6 kOhm resistors, Cc 4.5 pF, 24 capacitor units (about 20 pF) from vbp to vin | 96.6 / 82.3 uVrms | 111.1 / 94.2 uVrms | ss_cold gives 84.4 / 72.2 uVrms. Only ff_hot at 0.1 mA misses. With ldo_ea extracted, `signoff run signoff/ldo.toml` gives 99.2 / 83.8 at tt, 86.9 / 73.7 at ss_cold and 113.6 / 95.8 uVrms at ff_hot. |

The third attempt is the circuit as built. Above 1 MHz, where the loop gain has fallen, the noise that reaches vout is set by the divider (28 % at 2 MHz, ff_hot), the bias (21 %), M7 (11 %) and the pair (17 %). The mirror gives under 13 % there. A smaller divider (48 kOhm now, 40 kOhm at the bottom of its budget) would take a few percent more, at the cost of quiescent current. It was not among the three attempts, and the remaining miss of 11 % at ff_hot and 0.1 mA stays in `signoff/pending`.

## Amplifier

- **First-stage gain too low with L = 0.15 um.** The pair's output conductance at 1.24 uA a finger (2.3 uS) held the first-stage gain near 7, and the pair reached only gm/Id of about 15. The pair moved to L = 0.17 um at the same gate area, which doubled the gain. Vsd5 at ss_cold fell from 0.37 to 0.33 V, still above the 0.25 V budget.
- **Unity-gain frequency of 1.2 MHz with Cc = 4.4 pF.** The short pair's gm is about 74 uS, well under a deep weak-inversion estimate. Cc was cut to 2.26 pF, which gives 2.48 MHz at tt.
- **Random offset of 1.73 mV sigma with a 5.5/1.2 mirror.** The kit's mismatch coefficients (5.856 mV um for pfet_01v8, 3.356 mV um for nfet_01v8) apply per device, and gm3 was 1.3 times gm1. M3, M4 and M6 were lengthened to 3.6 um at low W/L, which brought the input-referred sigma to 1.25 mV in a 60-sample scratch run at tt. This cost about 3 degrees of phase margin and 3 dB of gain margin at ff_hot, and Rz was retuned to 8.2 kOhm.
- **Rz body.** ldo_comp had no ground pin, so the body of Rz and the wire estimate of its inner node went to vg, which modelled the poly's substrate capacitance (a few fF) to the wrong node. ldo_comp now has a vss port, and both go to vss.

## Bias

- **Long start-up PMOS refused by the model at ss.** A pfet_01v8 of w = 0.42 um at l = 20 um fails the BSIM4 parameter check at ss ("Pclm is not positive"), and the ss_cold run stops. At l = 16 um the model clamps A2 and warns. The pull-up is two l = 12 um devices in series, which run with no warning.
- **Kick from vbp into vbn.** It clamped vbp near vbn, so at ss_cold the PMOS diode conducted only once vin neared 1.65 V (90 % current at 10.5 us). A kick from vin into vbn let go too early, and the loop regrew slowly through about 6 pF of NMOS gate on vbn (12 us). The kick now pulls vbp to vss, which gives 7.9 us at ss_cold.
- **Pull-up gate on vss.** It leaked 0.37 to 0.40 uA at 1.95 V, close to the 0.5 uA budget. With its gate on vbn the pull-up turns itself down once the core runs, and leaks 0.19 uA at ff_hot.
- **Kick device at w = 1, l = 1 um.** It gave start-up current peaks of 20 to 23 uA. At l = 4 um the peak halves, for about 0.4 us more start-up time.

- **Start-up with the vbp filter.** The 24 low-threshold PMOS capacitor units from vbp to vin hold vbp at vin while the supply ramps, so the kick device must pull that charge down. Start-up at ss_cold and 0.1 mA rose from 8.24 to 9.07 us and at tt from 7.39 to 8.12 us, well inside the 20 us limit, so the kick device was left as it is.

## Pass device and divider

- **Bin step of the native device.** The native NMOS threshold depends on the model bin of its length. Across the 0.6 um bin edge (0.595 against 0.605 um) the gate-source voltage at tt and 10 mA jumps by 0.10 to 0.13 V, and L = 0.7 um needs 0.26 V more than L = 0.55 um. The length is fixed at 0.55 um, in the middle of the 0.5 to 0.6 um bin, and the width was sized there.
- **ngspice bins on the total width.** nf does not divide w for bin selection, so a 2 mm device with nf = 20 fails with "could not find a valid modelname". The follower is six separate 100 um instances.
- **False gate capacitance.** Taking Im(I)/|V| at the gate read a Cgd of 5.9 pF at 10 mA, because the 100 Ohm gate resistor shifts the phase of v(vg) and the channel current then looks capacitive. The capacitances are taken from the complex admittance, which gives Cgd = 0.33 pF.

## Testbenches

- **Plots and variables in the control language.** Every analysis, and every `reset` followed by `op`, makes a new plot, and `let` vectors of the old plot are no longer visible. Values carried across analyses are kept in `set` variables.

## Layout

ldo_ea is drawn by `layout/ldo_ea.tcl`, a Magic script that places the kit's device generators and routes them by hand. `make layout` writes `build/layout/ldo_ea.gds`, and `make layout-png` draws `doc/ldo_ea_layout.png` from it. `signoff/ldo_ea.toml` checks the layout with DRC (KLayout and Magic), LVS and extraction and runs the output-error row on the extracted core, and `signoff/ldo.toml` uses the same extracted core in every whole-regulator row.

The mirror and sink row stands on the left with its source resistors below it, one metal3 trunk for each net runs up the middle, and the two n-wells stand on the right, the sources below the pair.

| Group | Drawn as | Order in each row |
|---|---|---|
| M1/M2 | two rows of 52 fingers of 7.5/0.17 um, 12 fingers a unit, in a well of their own tapped on tail at both row ends | ABBA in the lower row and BAAB in the upper (A is M1), two dummy fingers at each end |
| M5/M7 | two rows of 28 fingers of 10/1 um in the vin well, two fingers (two units) on each drain strip, n-taps at both row ends and under each row | drain strips 7 5 7 7 5 7 7 5 7 7 5 7, two dummy fingers at each end |
| M3/M4/M6 | one row of single-finger nfet_01v8_lvt units, 8.25/3.6 um (M6 8.265/3.6 um), each over its own 1.41 x 49 um res_high_po | dummy, M6, M6, M3, M4, M6, M6, dummy |

Drains and sources reach horizontal metal2 buses over their row through one via a strip. Gates reach buses beside the rows through metal1 bars over their contacts. Every bus ends on the trunk of its net, and every port and the inner nets tail and mir are labelled on their trunks. Only vss taps the substrate. The M3 and M4 resistors meet on a short metal1 strap that reaches vss at its midpoint only, and the M6 resistors return on a strap of their own, src6. The two straps join the vss trunk at separate points.

Magic writes widths to 10 nm, so the extracted M6 units read 8.27 um for the drawn 8.265 um. The 0.06 % difference moves the M6 current by about 25 nA and the systematic offset at tt by -4.5 uV. The extracted core as a whole moves it by -9 uV, from +0.145 and -0.152 mV on the schematic to +0.136 and -0.161 mV at 0.1 and 10 mA (dc testbench at tt without mismatch).

### Strap resistance

Extraction is capacitance only, so no wire resistance reaches a simulated figure. Every strap that carries more than 10 uA is metal. li1 carries current only inside the generated devices, and poly only in the source resistors themselves. The resistances below are estimated from the kit's figures: 0.125 Ohm/sq for metal1 and metal2, 0.047 Ohm/sq for metal3, 4.5 Ohm for a via1 cut and 3.41 Ohm for a via2 cut. Each bus meets its trunk through four via2 cuts. Currents are those at tt, and they grow by about 45 % at ff_hot with the bias current. The gain from the inputs to n1 is 13.3 at tt, from a one-off AC run of ldo_ea and ldo_bias with both inputs at 0.6 V and vg held at 1.0366 V, which is not kept as a project testbench. An error voltage at n1 reaches the input divided by this gain.

| Strap | Current | Path | Resistance | Drop | Effect at the input |
|---|---|---|---|---|---|
| M6 return | 40 uA | src6 bus (metal2, 0.5 um wide, 32 um from the farthest foot), its trunk and the jumper to the vss trunk | 11.3 Ohm from the farthest foot | 0.26 to 0.38 mV at the four feet | the M6 feet sit 0 to 0.1 mV above the M3/M4 feet, under 10 uV |
| M3/M4 return | 20 uA | strap between the two feet (metal1, 0.4 um), one via1 at its midpoint, src34 bus (metal2, 0.5 um, 22 um), its trunk and jumper | 13.2 Ohm from the midpoint | 0.27 mV, the same at both feet | none, because both halves of the strap carry 10 uA over 0.75 Ohm |
| vss trunk | 60 uA | metal3, 0.8 um, 66 um from the joins to the vss label | 3.9 Ohm | 0.23 mV | none, it is common to M3, M4 and M6 |
| tail | 20 uA | tail trunk (metal3, 16 um between the wells) and one metal2 bus of 0.8 um along each pair row | 1.0 Ohm, and 5 Ohm along each row | 20 uV, and up to 30 uV along a row | none to first order, because ABBA over BAAB cancels a drop along the rows |
| vin | 60 uA | vin trunk (metal3, 13 um) and one metal2 bus of 1.0 um along each source row | 0.8 Ohm, and 5 Ohm along each row | up to 0.1 mV | M5 and M7 lose current alike, so their ratio holds |
| vg | 40 uA | source-row buses (metal2, 1.0 um), vg trunk (metal3, 43 um), sink-row bus (metal2, 0.4 um, 35 um) | about 12 Ohm | 0.5 mV between the M7 and M6 drains | none, it only moves drain voltages |
| mir, n1 | 10 uA | pair-row buses (metal2, 0.8 um), trunks, sink-row drain buses (metal2, 0.4 um, 28 to 31 um) | about 10 Ohm | 0.1 mV between the M3 (M4) drain and the gates on the trunk | under 10 uV |

### Failures met

- **Floating dummy gates.** In the source rows and the sink row the gate contacts are narrower than the finger pitch, so the metal1 that tied a dummy's outer strip to its gate bar stopped 0.05 um short of the bar. LVS found each of those gates on a net of its own and kept the dummies as devices. The tie now runs across to the gate bar.
- **Via1 enclosure (via.5a, Magic).** Vias centred on a 2.5 nm point had each edge rounded to the 5 nm grid on its own, so some came out 0.255 um wide with 0.025 um of metal1 beyond them. Magic's deck flagged 16 of them and KLayout's none. Each via centre is now put on the grid before its edges are drawn.
- **P-diffusion far from an n-tap (LU.3, Magic).** The source rows are 36 um long, and with taps at the row ends only their middle fingers were more than 15 um from a tap. An n-tap strip under each row keeps every finger within 11 um.
- **Generator placement in batch mode.** Without a box the first generated device went into the wrong cell and kept its generated name. The script sets the box before every device.
- **Failed script, passing status.** Magic ends a batch run with status 0 after an error in its script, and writes no GDS. `make layout` therefore checks that the GDS exists.
