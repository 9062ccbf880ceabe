# rev-rail design notes

Each entry is a design failure met while building the first transistor-level cut, with its cause and its fix. Figures are from the schematic, at the corner named, from the block testbench given (`benches/blocks/run BENCH CORNER`) or from the whole-regulator run `signoff run signoff/ldo.toml`.

## Offset correction of M6

The published zero-systematic-offset rule (Differential Amplifiers, section "2 Stage CMOS Opamp") gives (W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5. With M7 at 24 PMOS units over 8 units in M5 and M4 at two units of 4.125/3.6, the rule asks for 12 units of 4.125/3.6 in M6, a ratio of 6. The rule assumes square-law devices with infinite output resistance. In rev-rail M6 drains at vg, about 1.04 V at typical, while M4 drains at one gate-source voltage, and M7 drains at vg while M5 drains at the tail.

The correction keeps every length equal and narrows each M6 unit. It was found in `ldo_ea_m6` at tt:

1. A DC sweep of ldo_pass with vout held at 1.0 V and the divider attached gives vg = 0.8975 V at 0.1 mA and 1.1756 V at 10 mA, so the balance point is vg = 1.0366 V.
2. The amplifier is held with both inputs at 0.6 V and vg forced to 1.0366 V. By symmetry n1 then sits at the drain voltage of M3 (the bench prints their difference, about 1e-8 mV).
3. The summed device currents are I7 = 29.76 uA and, with the rule's widths, I6 = 30.14 uA, so M6 is 1.3 % too strong.
4. A 14-step bisection on a replica of 12 trial units gives a unit width of 4.0807 um, which is rounded to the 5 nm grid (4.08 um, residual -6 nA).

The corrected ratio is 5.935, 1.1 % under the rule. The systematic offset vos_mv = v(fb) - v(vref pin), from `ldo_ea_loop`, changed as follows. The rule's columns come from a copy of ldo_ea with 4.125 um M6 units.

| Corner | Rule, 0.1 mA | Rule, 10 mA | Corrected, 0.1 mA | Corrected, 10 mA |
|---|---|---|---|---|
| tt | -0.006 mV | -0.139 mV | +0.066 mV | -0.067 mV |
| ss_cold | -0.010 mV | -0.093 mV | +0.033 mV | -0.051 mV |
| ff_hot | +0.026 mV | -0.208 mV | +0.159 mV | -0.077 mV |

The correction centres the typical offsets on zero and lowers the worst case over the three corners from 0.208 to 0.159 mV. The ff_hot light-load case moves away from zero, because vg there is 0.72 V, far from the typical balance point. The whole-regulator dc bench in sign-off gives the same corrected figures (0.066 and -0.067 mV at tt).

## Amplifier

- **First-stage gain too low with L = 0.15 um.** The pair's output conductance at 1.24 uA a finger (2.3 uS) held the first-stage gain near 7, and the pair reached only gm/Id of about 15. The pair moved to L = 0.17 um at the same gate area, which doubled the gain. Vsd5 at ss_cold fell from 0.37 to 0.33 V, still above the 0.25 V budget.
- **Unity-gain frequency of 1.2 MHz with Cc = 4.4 pF.** The short pair's gm is about 74 uS, well under a deep weak-inversion estimate. Cc was cut to 2.26 pF, which gives 2.48 MHz at tt.
- **Random offset of 1.73 mV sigma with a 5.5/1.2 mirror.** The kit's mismatch coefficients (5.856 mV um for pfet_01v8, 3.356 mV um for nfet_01v8) apply per device, and gm3 was 1.3 times gm1. M3, M4 and M6 were lengthened to 3.6 um at low W/L, which brought the input-referred sigma to 1.25 mV in a 60-sample scratch run at tt. This cost about 3 degrees of phase margin and 3 dB of gain margin at ff_hot, and Rz was retuned to 8.2 kOhm.
- **Rz body.** ldo_comp has no ground pin, so the body of Rz and the wire estimate of its inner node go to vg. The poly's substrate capacitance (a few fF) is therefore modelled to vg, not to vss.

## Bias

- **Long start-up PMOS refused by the model at ss.** A pfet_01v8 of w = 0.42 um at l = 20 um fails the BSIM4 parameter check at ss ("Pclm is not positive"), and the ss_cold run stops. At l = 16 um the model clamps A2 and warns. The pull-up is two l = 12 um devices in series, which run with no warning.
- **Kick from vbp into vbn.** It clamped vbp near vbn, so at ss_cold the PMOS diode conducted only once vin neared 1.65 V (90 % current at 10.5 us). A kick from vin into vbn let go too early, and the loop regrew slowly through about 6 pF of NMOS gate on vbn (12 us). The kick now pulls vbp to vss, which gives 7.9 us at ss_cold.
- **Pull-up gate on vss.** It leaked 0.37 to 0.40 uA at 1.95 V, close to the 0.5 uA budget. With its gate on vbn the pull-up turns itself down once the core runs, and leaks 0.19 uA at ff_hot.
- **Kick device at w = 1, l = 1 um.** It gave start-up current peaks of 20 to 23 uA. At l = 4 um the peak halves, for about 0.4 us more start-up time.

## Pass device and divider

- **Bin step of the native device.** The native NMOS threshold depends on the model bin of its length. Across the 0.6 um bin edge (0.595 against 0.605 um) the gate-source voltage at tt and 10 mA jumps by 0.10 to 0.13 V, and L = 0.7 um needs 0.26 V more than L = 0.55 um. The length is fixed at 0.55 um, in the middle of the 0.5 to 0.6 um bin, and the width was sized there.
- **ngspice bins on the total width.** nf does not divide w for bin selection, so a 2 mm device with nf = 20 fails with "could not find a valid modelname". The follower is six separate 100 um instances.
- **False gate capacitance.** Taking Im(I)/|V| at the gate read a Cgd of 5.9 pF at 10 mA, because the 100 Ohm gate resistor shifts the phase of v(vg) and the channel current then looks capacitive. The capacitances are taken from the complex admittance, which gives Cgd = 0.33 pF.

## Testbenches

- **Plots and variables in the control language.** Every analysis, and every `reset` followed by `op`, makes a new plot, and `let` vectors of the old plot are no longer visible. Values carried across analyses are kept in `set` variables.
