# First cut of the unit cells, by hand calculation

This note gives the hand calculation behind the first sizes in designs/filter/design.toml, [leg],
[mim] and [mim_array]. Step 4 (the trade-off search) re-chooses the leg; these sizes only have to
put the first cells through layout and sign-off and give the characterisation something real.
Sources: the plan (architecture), sections 5 and 7; the design review, DR1, DR9 and DR10; the kit's
model equations in sky130.lib.spice (models_resistors.spice, models_capacitors.spice).

## Unit tuning leg ds_rmos_leg

Targets (the plan, section 5; the design review, DR1 and DR10):

| quantity | target | why |
|---|---|---|
| R_leg at the 10 kHz setting, tt | about 1 MOhm | DR10: the largest R that holds the noise row halves C |
| poly share at that setting | 0.15 to 0.3 | DR1: the poly part takes part of the swing and sets the linear floor |
| k (triode devices in series) | 2 | DR1 (but see the second review, case 1, in docs/review.md) |
| device | nfet_01v8, body at vss | a 0.4 to 0.6 V signal CM leaves a PMOS no room |

Poly part. res_xhigh_po is 2000 ohm/sq. The kit model counts squares on an effective width
w_eff = w - 0.056 - 0.0672 (0.69 - w) = 0.2712 um for the 0.35 um device, and l_eff = l - 0.0592.
For 0.2 of 1 MOhm, l = 200 kOhm x 0.2712 um / 2000 ohm + 0.0592 = 27.2 um; taken as 27.0 um:

    R_poly = 2000 x 26.94 / 0.2712 + 2 x 188.2 / (0.294 - 0.0228 + 1.41) = 198.7 kOhm + 0.22 kOhm = 198.9 kOhm

(drawn squares: 27 / 0.35 = 77.1; counting drawn squares would read 154 kOhm, 22 % below 198.9 kOhm).

MOS part. At the 10 kHz setting the two devices carry 800 kOhm, 400 kOhm each. In triode at small
V_DS, R = 1 / (k'_n (W/L) V_ov). With the source at vcm = 0.5 V the threshold rises by body effect:
V_T = V_T0 + gamma (sqrt(2 phi_F + V_SB) - sqrt(2 phi_F)) = 0.5 + 0.5 (sqrt(1.3) - sqrt(0.8)) = 0.62 V.
Taking k'_n = 210 uA/V2 and W/L = 0.5 um / 10 um:

    R_dev = 1 / (210e-6 x 0.05 x V_ov) = 95 kOhm V / V_ov   ->   V_ov = 0.24 V for 400 kOhm
    vctrl(10 kHz, tt) = vcm + V_T + V_ov = 0.5 + 0.62 + 0.24 = 1.36 V
    vctrl = 1.8 V: V_ov = 0.68 V, R_dev = 140 kOhm, R_leg = 199 + 280 = 479 kOhm (fc about 2.1 x the 10 kHz setting)

Long devices (L = 10 um) keep W at a drawable 0.5 um and make the device part of each filter resistor
a whole number of legs. The 10 kHz setting sits at only 0.24 V of overdrive against about 0.06 V
across each device at 0.6 Vpp differential output: this is the distortion problem of DR1, which
step 4 has to solve (poly share, overdrive, vcm), not this first cut.

The characterisation of the extracted leg (docs/rmos_leg.md) gives the simulated figures at all
corners; its hand check compares the poly part with the formula above.

## MiM unit ds_mim_unit and array ds_mim_array

DR9 asks for units of about 1 to 4 pF and at most about 200 units in the filter. The kit model is
C = ca (w + dw)(l + dw), ca = 2.0 fF/um2 and dw = 0.15 um at nominal (2.23 fF/um2 and 0.245 um at
cap high; 1.78 and 0.055 at cap low). The generator's largest square unit, 30 um x 30 um, gives

    C_unit = 2.0 fF/um2 x 30.15 um x 30.15 um = 1.818 pF (2.040 pF at cap high, 1.608 pF at cap low)

The plan's 270 pF a side at 1 MOhm and 10 kHz (DR10) is about 300 such units for both sides: over
DR9's 200, so the filter will need cap_mim_m3_2 stacked over m3_1 (the plan, section 5) or a larger R;
that is step 3's and step 4's choice. The first array is 2 x 2 active units inside one ring of dummy
units (both plates of each dummy at vss), 4 x 1.818 = 7.27 pF of device capacitance.

The table below compares the extracted cells with the hand value. It was printed by `make mim`
(python3 -m designsizer.cli mim, on build/extracted/ds_mim_unit.spice and ds_mim_array.spice) on
2026-12-23, and tests/test_mimchar.py repeats the tt row with a 10 % tolerance.

| corner | hand unit (pF) | extracted unit (pF) | extracted array (pF) | unit vs hand | array vs 4 x hand |
|---|---|---|---|---|---|
| tt | 1.818 | 1.900 | 7.614 | +4.5 % | +4.7 % |
| ss_cold_rchigh | 2.040 | 2.122 | 8.502 | +4.0 % | +4.2 % |
| ff_hot_rclow | 1.608 | 1.690 | 6.774 | +5.1 % | +5.3 % |

The 4 to 5 % above the device model is Magic's met3-to-met4 plate capacitance (79 fF a unit, about
0.09 fF/um2 over the top plate), which the extracted netlist adds beside the MiM device. The
capm plate sits between met3 and met4, so that term is probably an overestimate; it is the same in
every unit and leaves the filter's capacitor ratios alone, but it moves the absolute cutoff by about
-4 %. It is recorded here and not corrected.
