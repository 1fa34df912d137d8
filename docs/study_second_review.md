# Second review of the plan: simulations of the tuning leg

We simulated the tuning leg of designs/filter/design.toml and 11 variants of it, each as a leg pair into an ideal virtual ground at its own 1 MOhm setting. The design leg (k2_l10) is one res_xhigh_po_0p35 of L 27 um in series with 2 nfet_01v8 of W 0.5 um and L 10 um, with its MOS end at vcm 0.5 V. Every figure is of one element at schematic level, from `python3 -m designsizer.studies.study` on 2026-12-24 with the inputs of tests/cases/study_second_review.toml. The verdicts on the review's cases are in docs/review.md.

## Results

- The design leg pair gives a THD of -47.5 dB at tt and -41.9 dB at its worst corner, fs_cold, against the specification's limit of -60 dB. With the poly TC estimate its worst is -40.9 dB at fs_cold (Tables 1 and 6).
- No variant meets the limit at every case-1 corner (tt, ff_hot_rclow, ss_cold_rchigh, fs_cold). The best at its worst corner is k2_l10_p50 (design MOS part, poly share about 0.50), with -48.9 dB at fs_cold, and its fc_hi estimate falls to 9.06 kHz at ss_hot_rchigh (Table 2).
- At vctrl 1.8 V the design leg's fc_hi estimate is 20.33 kHz at tt and 13.96 kHz at its slowest corner, ss_hot_rchigh (14.73 kHz at ss_hot_rchigh with the poly TC estimate). The specification's fc_hi row needs at least 12 kHz (Table 5).
- k2_l10 and k1_l20 have the same total MOS length. Their R_leg differs by at most 5.86 % where both are below 10 MOhm and by +0.41 % at 1.8 V, and their 1 MOhm settings are +4.0 mV apart (Table 3).
- k3_l10 and k2_l15 have the same total MOS length. Their R_leg differs by at most 3.48 % where both are below 10 MOhm and by +0.32 % at 1.8 V, and their 1 MOhm settings are +2.7 mV apart (Table 3).
- Moving vcm from 0.5 to 0.63 V changes fc_hi at vctrl 1.8 V by -15.8 % at ss_cold_rchigh and -16.9 % at fs_cold, poly as simulated (Table 7).
- The transient FFT gives -47.5 dB for the design leg pair at tt, and a Chebyshev fit to a DC sweep of the same pair gives -47.5 dB. Ideal linear legs give a floor of -169.9 dB (Table 4).

The HD3 and HD5 of every variant at every case-1 corner are in Table 8.

## Table 1. Case 1: THD of the leg pair at tt, each leg at its own 1 MOhm setting

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners tt, with schematic-level legs. Poly share is R_poly / R_leg at the setting, and R_ls is the large-signal R from the fundamental. Harmonics are in dB against the fundamental.

| variant | leg | vcm (V) | poly L (um) | vctrl (V) | poly share | R_ls (kOhm) | HD2 | HD3 | HD5 | HD7 | HD9 | THD (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| k2_l10 | design leg: 2 x (W 0.5, L 10) | 0.5 | 27 | 1.3846 | 0.199 | 1012.5 | -179.4 | -47.5 | -69.8 | -76.8 | -83.4 | -47.5 |
| k1_l20 | one device of length 2L: 1 x (W 0.5, L 20) | 0.5 | 27 | 1.3806 | 0.199 | 1002.5 | -133.4 | -51.7 | -62.3 | -70.7 | -77.4 | -51.3 |
| k1_l10 | one device of the design's size: 1 x (W 0.5, L 10) | 0.5 | 27 | 1.2684 | 0.199 | 997.9 | -119.6 | -48.4 | -58.8 | -61.1 | -68.8 | -47.8 |
| k3_l10 | 3 x (W 0.5, L 10) | 0.5 | 27 | 1.4994 | 0.199 | 1010.1 | -189.0 | -51.0 | -81.0 | -88.7 | -95.4 | -51.0 |
| k2_l15 | 2 x (W 0.5, L 15), total length 30 as k3_l10 (L 30 is past the model's 20 um bins) | 0.5 | 27 | 1.4968 | 0.199 | 1008.4 | -184.8 | -52.2 | -77.0 | -85.2 | -91.8 | -52.2 |
| k2_l10_lvt | 2 x nfet_01v8_lvt (W 0.5, L 10) | 0.5 | 27 | 1.2555 | 0.199 | 1016.1 | -192.3 | -45.9 | -72.2 | -78.1 | -84.8 | -45.9 |
| k2_l10_p15 | design MOS part, poly share about 0.15 | 0.5 | 20.37 | 1.3719 | 0.150 | 1007.2 | -174.9 | -50.5 | -68.3 | -74.8 | -81.4 | -50.4 |
| k2_l10_p30 | design MOS part, poly share about 0.30 | 0.5 | 40.71 | 1.4169 | 0.300 | 1015.2 | below -200 | -47.3 | -73.0 | -81.5 | -88.1 | -47.3 |
| k2_l10_p50 | design MOS part, poly share about 0.50 | 0.5 | 67.82 | 1.5215 | 0.500 | 1008.2 | -178.8 | -56.2 | -84.8 | -95.0 | -101.6 | -56.2 |
| k2_l10_vcm400 | design leg at vcm 0.4 V | 0.4 | 27 | 1.2643 | 0.199 | 1012.7 | -179.3 | -47.4 | -69.7 | -76.6 | -83.2 | -47.4 |
| k2_l15_vcm400 | 2 x (W 0.5, L 15) at vcm 0.4 V | 0.4 | 27 | 1.3757 | 0.199 | 1008.5 | -184.7 | -52.1 | -76.7 | -85.0 | -91.6 | -52.1 |
| k2_l10_p50_vcm400 | poly share about 0.50 at vcm 0.4 V | 0.4 | 67.82 | 1.4003 | 0.500 | 1008.3 | -178.8 | -56.0 | -84.5 | -94.7 | -101.3 | -56.0 |

## Table 2. Case 1: the variants at ff_hot_rclow, ss_cold_rchigh, fs_cold and their tuning reach

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners ff_hot_rclow, ss_cold_rchigh, fs_cold, tt, ss_hot_rchigh, with schematic-level legs. THD is taken at each corner's own 1 MOhm setting, and the worst is over tt and these corners. The fc_hi estimate comes from R_leg at vctrl = 1.8 V.

| variant | THD ff_hot_rclow (dB) | THD ff_hot_rclow, poly TC (dB) | THD ss_cold_rchigh (dB) | THD ss_cold_rchigh, poly TC (dB) | THD fs_cold (dB) | THD fs_cold, poly TC (dB) | worst THD (dB) | worst THD, poly TC (dB) | R_leg(1.8 V) tt (kOhm) | fc_hi tt (kHz) | fc_hi ss_cold_rchigh (kHz) | fc_hi ss_cold_rchigh, poly TC (kHz) | fc_hi ss_hot_rchigh (kHz) | fc_hi ss_hot_rchigh, poly TC (kHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| k2_l10 | -52.6 | -54.6 | -42.1 | -42.0 | -41.9 | -40.9 | -41.9 (fs_cold) | -40.9 (fs_cold) | 492.0 | 20.33 | 18.60 | 17.12 | 13.96 | 14.73 |
| k1_l20 | -60.3 | -58.8 | -43.1 | -43.0 | -42.9 | -41.8 | -42.9 (fs_cold) | -41.8 (fs_cold) | 490.0 | 20.41 | 18.73 | 17.23 | 14.07 | 14.86 |
| k1_l10 | -51.3 | -47.1 | -40.7 | -37.4 | -49.1 | -41.0 | -40.7 (ss_cold_rchigh) | -37.4 (ss_cold_rchigh) | 345.2 | 28.97 | 25.20 | 22.55 | 20.57 | 22.30 |
| k3_l10 | -54.2 | -54.6 | -46.4 | -46.9 | -44.9 | -44.8 | -44.9 (fs_cold) | -44.8 (fs_cold) | 638.9 | 15.65 | 14.74 | 13.79 | 10.56 | 11.00 |
| k2_l15 | -56.4 | -57.2 | -47.0 | -47.4 | -45.6 | -45.5 | -45.6 (fs_cold) | -45.5 (fs_cold) | 636.9 | 15.70 | 14.82 | 13.87 | 10.63 | 11.07 |
| k2_l10_lvt | -50.7 | -52.5 | -40.6 | -40.4 | -40.7 | -39.6 | -40.6 (ss_cold_rchigh) | -39.6 (fs_cold) | 431.0 | 23.20 | 21.24 | 19.33 | 15.74 | 16.74 |
| k2_l10_p15 | -57.7 | -62.0 | -44.2 | -42.7 | -46.0 | -43.3 | -44.2 (ss_cold_rchigh) | -42.7 (ss_cold_rchigh) | 443.3 | 22.56 | 21.06 | 19.62 | 15.30 | 15.99 |
| k2_l10_p30 | -50.3 | -50.5 | -43.3 | -45.6 | -40.8 | -41.8 | -40.8 (fs_cold) | -41.8 (fs_cold) | 592.8 | 16.87 | 14.97 | 13.55 | 11.81 | 12.66 |
| k2_l10_p50 | -55.4 | -52.9 | -56.4 | -66.9 | -48.9 | -55.5 | -48.9 (fs_cold) | -52.9 (ff_hot_rclow) | 792.4 | 12.62 | 10.81 | 9.59 | 9.06 | 9.91 |
| k2_l10_vcm400 | -52.5 | -54.6 | -42.0 | -41.8 | -41.8 | -40.8 | -41.8 (fs_cold) | -40.8 (fs_cold) | 449.0 | 22.27 | 20.35 | 18.59 | 15.34 | 16.29 |
| k2_l15_vcm400 | -56.4 | -57.2 | -46.9 | -47.3 | -45.5 | -45.3 | -45.5 (fs_cold) | -45.3 (fs_cold) | 572.7 | 17.46 | 16.50 | 15.32 | 11.83 | 12.38 |
| k2_l10_p50_vcm400 | -55.2 | -52.7 | -56.3 | -66.8 | -48.7 | -55.4 | -48.7 (fs_cold) | -52.7 (ff_hot_rclow) | 749.6 | 13.34 | 11.37 | 10.03 | 9.62 | 10.59 |

## Table 3. Case 1: R(vctrl) of equal total length and different k

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners tt, with schematic-level legs. The table gives the largest relative difference of R_leg over the sweep where both legs are below 10 MOhm, the difference at 1.8 V and the difference of the 1 MOhm settings.

| a | b | from vctrl (V) | max abs(R_a/R_b - 1) | R_a/R_b - 1 at 1.8 V | vctrl_a - vctrl_b at 1 MOhm (mV) |
|---|---|---|---|---|---|
| k2_l10 | k1_l20 | 1.128 | 5.86 % | +0.41 % | +4.0 |
| k3_l10 | k2_l15 | 1.152 | 3.48 % | +0.32 % | +2.7 |

## Table 4. Checks of the THD bench: a second method and the numeric floor

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners tt, with schematic-level legs. The design leg pair k2_l10 is set to vctrl = 1.3846 V. The transient FFT is compared with a DC sweep of the same pair fitted with a Chebyshev series, where coefficient n of a memoryless leg is harmonic n. The floor is the transient bench with ideal linear 1 MOhm legs, without the kit.

| method | R_ls (kOhm) | HD3 | HD5 | HD7 | THD (dB) | off-bin residual (dB) |
|---|---|---|---|---|---|---|
| transient, FFT | 1012.5 | -47.5 | -69.8 | -76.8 | -47.5 | -149.9 |
| DC sweep, Chebyshev | 1012.4 | -47.5 | -69.8 | -76.6 | -47.5 | -86.4 |
| ideal legs, FFT | 1000.1 | -178.9 | -178.9 | -178.9 | -169.9 | -149.4 |

## Table 5. Case 2: R_leg of the design leg at vctrl = 1.8 V and the reach estimate

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners tt, ss_cold_rchigh, ss_hot_rchigh, ff_hot_rclow, ff_cold_rclow, sf_hot, fs_cold, with schematic-level legs. The poly and MOS parts are split at the node between them. C is one MiM unit of design.toml (cap_mim_m3_1) at the corner's cap level.

| corner | R_leg (kOhm) | R_poly (kOhm) | R_mos (kOhm) | C unit (pF) | C / C_tt | fc_hi (kHz) | R_poly, poly TC (kOhm) | R_leg, poly TC (kOhm) | fc_hi, poly TC (kHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 492.0 | 198.9 | 293.1 | 1.8180 | 1.0000 | 20.33 | 197.9 | 491.0 | 20.37 |
| ss_cold_rchigh | 479.2 | 228.7 | 250.5 | 2.0399 | 1.1220 | 18.60 | 270.3 | 520.6 | 17.12 |
| ss_hot_rchigh | 638.5 | 228.7 | 409.9 | 2.0399 | 1.1220 | 13.96 | 195.0 | 604.9 | 14.73 |
| ff_hot_rclow | 489.8 | 169.0 | 320.7 | 1.6079 | 0.8844 | 23.09 | 147.2 | 468.0 | 24.16 |
| ff_cold_rclow | 358.8 | 169.1 | 189.8 | 1.6079 | 0.8844 | 31.51 | 196.5 | 386.2 | 29.28 |
| sf_hot | 538.5 | 198.9 | 339.6 | 1.8180 | 1.0000 | 18.57 | 171.3 | 511.0 | 19.57 |
| fs_cold | 433.1 | 198.9 | 234.2 | 1.8180 | 1.0000 | 23.09 | 233.1 | 467.2 | 21.41 |

## Table 6. Case 2: THD of the design leg pair at every corner

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners tt, ss_cold_rchigh, ss_hot_rchigh, ff_hot_rclow, ff_cold_rclow, sf_hot, fs_cold, with schematic-level legs. THD is taken at the corner's own 1 MOhm setting, and at its 10 kHz setting if tt's is 1 MOhm (R = 1 MOhm x C_tt / C). The worst corner is fs_cold at 1 MOhm, fs_cold at 1 MOhm with poly TC, fs_cold at the 10 kHz setting and fs_cold there with poly TC.

| corner | temp (C) | vctrl at 1 MOhm (V) | HD3 | THD at 1 MOhm (dB) | THD at 1 MOhm, poly TC (dB) | R at 10 kHz setting (kOhm) | THD there (dB) | THD there, poly TC (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 27 | 1.3846 | -47.5 | -47.5 | -47.5 | 1000.0 | -47.5 | -47.5 |
| ss_cold_rchigh | -40 | 1.4132 | -42.1 | -42.1 | -42.0 | 891.2 | -43.3 | -43.9 |
| ss_hot_rchigh | 85 | 1.4734 | -52.9 | -52.8 | -53.2 | 891.2 | -54.5 | -54.3 |
| ff_hot_rclow | 85 | 1.3530 | -52.7 | -52.6 | -54.6 | 1130.7 | -54.5 | -58.5 |
| ff_cold_rclow | -40 | 1.3284 | -44.1 | -44.1 | -41.7 | 1130.7 | -49.8 | -44.3 |
| sf_hot | 85 | 1.3675 | -52.2 | -52.1 | -53.3 | 1000.0 | -52.1 | -53.3 |
| fs_cold | -40 | 1.4089 | -42.0 | -41.9 | -40.9 | 1000.0 | -41.9 | -40.9 |

## Table 7. Case 4: R_leg of the design leg at vctrl = 1.8 V against vcm

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners ss_cold_rchigh, fs_cold, with schematic-level legs. The fc change is fc(vcm) / fc(0.5 V) - 1 at vctrl = 1.8 V with the same C.

| corner | poly TC | vcm (V) | R_leg (kOhm) | R_poly (kOhm) | R_mos (kOhm) | fc change | fc_hi (kHz) |
|---|---|---|---|---|---|---|---|
| ss_cold_rchigh | as simulated | 0.5 | 479.2 | 228.7 | 250.5 | +0.0 % | 18.60 |
| ss_cold_rchigh | as simulated | 0.63 | 568.8 | 228.7 | 340.1 | -15.8 % | 15.67 |
| ss_cold_rchigh | applied | 0.5 | 520.6 | 270.3 | 250.4 | +0.0 % | 17.12 |
| ss_cold_rchigh | applied | 0.63 | 610.2 | 270.2 | 339.9 | -14.7 % | 14.61 |
| fs_cold | as simulated | 0.5 | 433.1 | 198.9 | 234.2 | +0.0 % | 23.09 |
| fs_cold | as simulated | 0.63 | 521.2 | 198.9 | 322.4 | -16.9 % | 19.19 |
| fs_cold | applied | 0.5 | 467.2 | 233.1 | 234.1 | +0.0 % | 21.41 |
| fs_cold | applied | 0.63 | 555.3 | 233.1 | 322.2 | -15.9 % | 18.01 |

## Table 8. Case 1: HD3 and HD5 of every variant at every corner

Made by `python3 -m designsizer.studies.study` on 2026-12-24 at corners tt, ff_hot_rclow, ss_cold_rchigh, fs_cold, with schematic-level legs. Each leg is at the corner's own 1 MOhm setting with the poly as simulated. Harmonics are in dB against the fundamental.

| variant | HD3 tt | HD5 tt | HD3 ff_hot_rclow | HD5 ff_hot_rclow | HD3 ss_cold_rchigh | HD5 ss_cold_rchigh | HD3 fs_cold | HD5 fs_cold |
|---|---|---|---|---|---|---|---|---|
| k2_l10 | -47.5 | -69.8 | -52.7 | -68.2 | -42.1 | -73.2 | -42.0 | -77.3 |
| k1_l20 | -51.7 | -62.3 | -76.4 | -61.0 | -43.1 | -64.7 | -42.9 | -64.6 |
| k1_l10 | -48.4 | -58.8 | -56.7 | -53.8 | -40.8 | -59.8 | -50.6 | -55.3 |
| k3_l10 | -51.0 | -81.0 | -54.2 | -80.4 | -46.4 | -81.8 | -44.9 | -82.4 |
| k2_l15 | -52.2 | -77.0 | -56.5 | -76.2 | -47.0 | -77.6 | -45.6 | -75.4 |
| k2_l10_lvt | -45.9 | -72.2 | -50.8 | -69.5 | -40.6 | -83.2 | -40.7 | -78.6 |
| k2_l10_p15 | -50.5 | -68.3 | -58.5 | -66.6 | -44.2 | -74.2 | -46.0 | -81.6 |
| k2_l10_p30 | -47.3 | -73.0 | -50.4 | -71.5 | -43.3 | -73.4 | -40.8 | -72.4 |
| k2_l10_p50 | -56.2 | -84.8 | -55.4 | -80.7 | -56.4 | -88.3 | -48.9 | -79.0 |
| k2_l10_vcm400 | -47.4 | -69.7 | -52.7 | -68.0 | -42.0 | -73.4 | -41.9 | -78.4 |
| k2_l15_vcm400 | -52.1 | -76.7 | -56.4 | -75.9 | -46.9 | -77.5 | -45.5 | -75.4 |
| k2_l10_p50_vcm400 | -56.0 | -84.5 | -55.2 | -80.4 | -56.3 | -88.0 | -48.7 | -78.8 |

## Method

Each leg runs from vcm + vd/2 or vcm - vd/2 into an ideal virtual ground at vcm, a 0 V source whose current is measured. vcm is 0.5 V unless a row says otherwise. One sine source drives vd through two ideal VCVS at 0.3 V peak and 2 kHz, which is 0.6 Vpp differential across the legs and 0.15 V peak a side. The run settles for 4 periods and then samples 8 periods at 256 fixed steps a period, so the window is coherent. The FFT of the differential current gives harmonics 2 to 9 against the fundamental. The specification's THD limit is -60 dB (row thd).

Each leg is set to the vctrl where its small-signal R_leg (10 mV centred on vcm) is 1 MOhm, read log-linearly from a 1 mV vctrl sweep.

With the kit's combined models (libs.tech/combined/sky130.lib.spice), which signoff and the project load, the res_xhigh_po body is a resistor whose r is an expression. ngspice applies no model tc1 or tc2 to such a resistor, so the simulated poly is flat over temperature. The kit's older ngspice library (libs.tech/ngspice) does move it, by +11.0 % at -40 C and -7.6 % at 85 C for the same device according to the design review (DR16). The "poly TC" columns therefore add a linear series resistor to each leg, which gives the poly the kit's own tc1 and tc2 at the corner's temperature. This is an estimate of the study, and its factors on R_poly are given below.

Read from the kit's files by `python3 -m designsizer.studies.study` on 2026-12-24 for corners tt, ff_hot_rclow, ss_cold_rchigh, fs_cold, ss_hot_rchigh, ff_cold_rclow, sf_hot.

| corner | temp (C) | tc1 (1/K) | tc2 (1/K2) | tnom (C) | R_poly factor |
|---|---|---|---|---|---|
| tt | 27 | -0.00247 | 2.7e-06 | 25 | 0.9951 |
| ff_hot_rclow | 85 | -0.00232 | 2.7e-06 | 25 | 0.8705 |
| ss_cold_rchigh | -40 | -0.00262 | 2.7e-06 | 25 | 1.1817 |
| fs_cold | -40 | -0.00247 | 2.7e-06 | 25 | 1.1720 |
| ss_hot_rchigh | 85 | -0.00262 | 2.7e-06 | 25 | 0.8525 |
| ff_cold_rclow | -40 | -0.00232 | 2.7e-06 | 25 | 1.1622 |
| sf_hot | 85 | -0.00247 | 2.7e-06 | 25 | 0.8615 |

The fc_hi estimate is 10 kHz x (1 MOhm x C_tt) / (R_leg(1.8 V) x C), where C is one MiM unit of design.toml at the corner's cap level. It is the reach if tt's 10 kHz setting sits at R_leg = 1 MOhm. The specification's fc_hi row needs at least 12 kHz.
