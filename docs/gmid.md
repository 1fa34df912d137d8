# gm/ID tables

Step 1 of the flow sweeps every MOS device that the designs use, at every corner and at each finger width that they draw, and stores one table a device, width and corner in tables/. Every later sizing step reads them through designsizer/kit/gmid.py. This note was written by `make gmid-report` on 2026-12-24, from the tables that `make tables` made on 2026-12-24, after the verdict of its checks.

## Tables

Each table is an xz-compressed text file with a header that names the generator, the models, the corner, its temperature, the finger width and the grid. One instance a length, one finger of the table's width, is swept with the drain and source extensions of the kit's symbols. Voltages and currents are magnitudes, so a pfet's VGS is its source-gate voltage.

| device | finger widths (um) |
|---|---|
| nfet_01v8 | 10, 4, 2, 0.84, 0.5 |
| pfet_01v8 | 10, 4, 2 |
| nfet_01v8_lvt | 10, 1.5 |
| pfet_01v8_lvt | 10, 4 |

A table holds exactly only at its own finger width. The kit bins its models by width (edges at 0.55, 1, 3, 5 and 7 um), and within a bin the narrow-width terms still move ID/W, so the widths sit inside the bins that the op-amp, the bias and the tuning unit draw. Every ngspice run of the project sets ngbehavior=hsa, as the kit's own spinit does, so that a device of nf fingers takes the bin of its finger width. The 10 um tables keep the full grid. The narrow ones start at L 0.5 um and step VSB in 0.45 V, which the interpolation table below shows to stay inside the check's tolerance.

| axis | 10 um fingers | narrower fingers |
|---|---|---|
| L (um) | 0.15, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10 (pfet_01v8_lvt from 0.35) | 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10 |
| VGS (V) | 0 to 1.8 in steps of 0.05 | the same |
| VDS (V) | 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.8 | the same |
| VSB (V) | 0, 0.3, 0.6, 0.9 | 0, 0.45, 0.9 |

The tables hold for the kit's combined library (libs.tech/combined/sky130.lib.spice in the kit's folder), which every ngspice run of the project loads. The kit's older libs.tech/ngspice library gives drain currents that differ by tens of percent at the process corners, so a table swept with one does not hold for the other.

tables/sweep.toml records the library, the sha256 of the sweep bench, of the locked limits and of the corners, and every table with its header values and the sha256 of its file. A table is refused at load when the record names another library than the one the project loads, when the bench, the limits or a corner have changed since the sweep, when its hash differs from the record's (it was edited after the sweep), when its header disagrees with the record, or when the recorded process, temperature, supply and resistor and capacitor levels differ from the corner's definition in the locked limits or signoff/filter.toml.

The columns are ID, gm, gds, gmb, VT, VDSAT, cgg, cgs, cgd and cdd, then the drain-current noise. ngspice reports the gate charge derivatives without the overlap capacitances, so cgg, cgs, cgd and cdd add the instance's overlap values, and cdd adds the drain junction. sth is the white noise (the channel, the series and body resistors and the gate currents) and sfl the flicker part, both at 1 Hz, and ef is the flicker slope between 1 and 10 Hz.

Lookups follow pygmid: `table.lookup('ID_W', L=1, VDS=0.6, VSB=0, GM_ID=15)` returns ID/W in A/um, and any quantity or ratio of two (GM_ID, GM_CGG, GM_GDS) can be asked for at a given VGS, gm/ID or ID/W. Along VGS the lookup follows cubic Hermite curves, through ln ID with its exact slope gm/ID, and through ln gm, gmb/gm and the other quantities with finite-difference slopes. At a given gm/ID or ID/W, VGS is solved on each neighbouring grid column, and the results are interpolated across L (in log L), VDS and VSB at that ratio on cubic curves through four grid values, which holds ID/W far better than a fixed VGS in short devices. A point outside the grid, a gm/ID above the device's peak, a gm/ID that the model reaches at two values of VGS, and an unknown device, corner, width or kit are errors.

`gmid.size` returns whole fingers of a tabled width, never another width. Each width is judged on its own table, and the widest whose whole number of fingers comes within 10 % of the W that the gm/ID asks for is taken, since fewer and wider fingers carry less edge capacitance. A role may name its finger width instead. Where no width fits, sizing stops and names the W asked for and each width's nearest count. The figures returned are those of the device as drawn, whose gm/ID differs a little from the one asked for.

The kit moves each process corner's threshold by a delvto that scales with the instance's whole W and L, not with its finger width. A table of one finger therefore predicts nf fingers of that width only at tt. `gmid.drawn` evaluates the kit's own delvto expression (models_fet.spice and parameters_fet_PROCESS.spice, read at run time) for the drawn device and for the table's finger, and moves VGS and VT by the difference. For nfet_01v8 at ff, eight fingers of 0.5 um at L 2.5 um sit 7.4 mV above one finger. Before the shift was applied, that check point missed ID by +9.5 % at ff_hot_rclow, outside the tolerance (`make gmid-report`, 2026-12-24). gm/ID, gm and gds at a given current do not move with the shift.

The VT column is the model's threshold, the BSIM4 vth that ngspice reports for the instance at each bias. It is not the Vth that the kit quotes, which its regression test extrapolates from the drain current. That test feeds the gate through 680 ohm and the drain through 100 ohm from a 3.3 V supply, sweeps the gate from 0 to 1.2 V in 10 mV steps and extends the straight line through the drain current at 0.85 V and 0.98 V to zero current, at W 3 um and L 0.15 um. We ran that method at tt (benches/kit_vth.spice) at the kit's size and supply (a), at the tabled finger width with a 1.8 V supply (b), and at the kit's width with the same supply to split the two changes. We also applied it to the table at L 0.15 um, |VDS| 1.8 V and VSB 0 (c), and read the VT column there at |VGS| 0.98 V (d).

| device | kit baseline (V) | (a) bench, W 3 um, 3.3 V (V) | tabled W (um) | (b) bench, tabled W, 1.8 V (V) | (c) kit method on the table (V) | (d) VT column (V) |
|---|---|---|---|---|---|---|
| nfet_01v8 | 0.7311 | 0.7311 | 10 | 0.7327 | 0.7347 | 0.7268 |
| pfet_01v8 | 0.6259 | 0.6259 | 10 | 0.7213 | 0.7223 | 0.5758 |

| device | (a) - baseline (mV) | 3.3 V to 1.8 V at W 3 um (mV) | W 3 um to tabled W at 1.8 V (mV) | (b) - (c) (mV) | (c) - (d) (mV) |
|---|---|---|---|---|---|
| nfet_01v8 | +0.0 | +17.4 | -15.7 | -2.0 | +7.9 |
| pfet_01v8 | +0.0 | +87.9 | +7.6 | -0.9 | +146.5 |

- The bench at the kit's size and supply reproduces the kit's baseline to better than 1 uV, so it is the kit's method with the kit's models.
- At W 3 um the 1.8 V supply moves the figure by +17.4 mV (nfet_01v8) and +87.9 mV (pfet_01v8) against 3.3 V. The lower drain voltage lowers the barrier less, which is drain-induced barrier lowering at L 0.15 um.
- At 1.8 V the tabled width instead of 3 um moves the figure by -15.7 mV at W 10 um (nfet_01v8) and +7.6 mV at W 10 um (pfet_01v8).
- The bench at the tabled width and the kit's method on the table differ by -2.0 mV (nfet_01v8) and -0.9 mV (pfet_01v8). The 100 ohm drain resistor leaves |VDS| at 1.70 V (nfet_01v8) and 1.77 V (pfet_01v8) at the 0.98 V point, where the table holds 1.8 V, and the table is interpolated between its VGS grid values. These runs do not separate the two.
- On the table itself the kit's method and the VT column differ by +7.9 mV (nfet_01v8) and +146.5 mV (pfet_01v8). Both come from the same table at the same bias, so this gap is the definition alone, and a threshold from the kit's test must not be compared with VT directly.


At L 1 um and |VDS| 0.6 V the model's gm/ID rises again after its fall in pfet_01v8 at ss_cold_rchigh (20.89 to 21.67); pfet_01v8 at fs_cold (20.89 to 21.65); pfet_01v8 at ff_cold_rclow (20.98 to 21.51), so a gm/ID in those ranges is refused there (grid values; see the plots). Wiggles narrower than 0.01 on the weak-inversion plateau are refused too.

Corners: tt, ss_cold_rchigh, ff_hot_rclow, sf_hot, fs_cold, ss_hot_rchigh (project), ff_cold_rclow (project).

## Second simulation

Each point is sized from the tables, then the device is simulated alone in ngspice (.op) with the fingers and VGS that sizing returned. The points sit between grid values on every axis. The first four take the width that sizing picks; the others force each narrower width with about eight fingers at tt. The tolerances are ID 8 %, gm 8 %, gds 15 %, far inside a factor of 2 or an nfet and pfet swap. The tests plant both and see them fail.

| device | corner | L (um) | gm/ID | ID (uA) | VDS, VSB (V) | fingers | VGS (V) | ID error | gm error | gds error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 1.2 | 12 | 40 | 0.5, 0.15 | 4 x 4 | 0.759 | +1.18 % | +0.59 % | +2.03 % | pass |
| pfet_01v8 | tt | 0.6 | 12 | 20 | 0.4, 0.1 | 5 x 4 | 1.113 | +4.03 % | +2.61 % | -0.60 % | pass |
| nfet_01v8_lvt | tt | 1.2 | 14 | 40 | 0.5, 0 | 18 x 1.5 | 0.584 | -1.00 % | -0.66 % | +0.17 % | pass |
| pfet_01v8_lvt | tt | 0.6 | 12 | 20 | 0.4, 0 | 3 x 10 | 0.536 | +1.74 % | +1.40 % | +0.31 % | pass |
| nfet_01v8 | tt | 1.2 | 12 | 79.7 | 0.5, 0.2 | 8 x 4 | 0.769 | +1.10 % | +0.57 % | +1.97 % | pass |
| nfet_01v8 | tt | 1.2 | 12 | 37.7 | 0.5, 0.2 | 8 x 2 | 0.769 | +1.35 % | +0.89 % | +2.98 % | pass |
| nfet_01v8 | tt | 2.5 | 10 | 10.8 | 0.5, 0.2 | 8 x 0.84 | 0.790 | +1.53 % | +0.90 % | -0.16 % | pass |
| nfet_01v8 | tt | 2.5 | 10 | 6.4 | 0.5, 0.2 | 8 x 0.5 | 0.787 | +1.68 % | +1.26 % | +1.37 % | pass |
| pfet_01v8 | tt | 2.5 | 12 | 8.7 | 0.5, 0.2 | 8 x 4 | 1.190 | +1.88 % | +1.09 % | +1.41 % | pass |
| pfet_01v8 | tt | 2.5 | 12 | 4.2 | 0.5, 0.2 | 8 x 2 | 1.165 | +2.00 % | +1.25 % | +0.63 % | pass |
| nfet_01v8_lvt | tt | 2.5 | 12 | 13.5 | 0.5, 0.2 | 8 x 1.5 | 0.632 | +1.29 % | +0.00 % | +0.39 % | pass |
| pfet_01v8_lvt | tt | 2.5 | 12 | 5.1 | 0.5, 0.2 | 8 x 4 | 0.608 | +3.02 % | +1.85 % | +1.28 % | pass |
| nfet_01v8 | ss_cold_rchigh | 1.2 | 12 | 40 | 0.5, 0.15 | 1 x 10 | 0.836 | +0.62 % | +0.63 % | -1.67 % | pass |
| pfet_01v8 | ss_cold_rchigh | 0.6 | 12 | 20 | 0.4, 0.1 | 3 x 4 | 1.272 | +3.24 % | +1.72 % | -0.62 % | pass |
| nfet_01v8_lvt | ss_cold_rchigh | 1.2 | 14 | 40 | 0.5, 0 | 12 x 1.5 | 0.669 | -0.63 % | -0.19 % | +0.62 % | pass |
| pfet_01v8_lvt | ss_cold_rchigh | 0.6 | 12 | 20 | 0.4, 0 | 4 x 4 | 0.775 | +3.80 % | +2.51 % | +3.88 % | pass |
| nfet_01v8 | ss_cold_rchigh | 1.2 | 12 | 79.7 | 0.5, 0.2 | 6 x 4 | 0.837 | +2.19 % | +1.34 % | +2.83 % | pass |
| nfet_01v8 | ss_cold_rchigh | 1.2 | 12 | 37.7 | 0.5, 0.2 | 6 x 2 | 0.838 | +2.26 % | +1.52 % | +3.71 % | pass |
| nfet_01v8 | ss_cold_rchigh | 2.5 | 10 | 10.8 | 0.5, 0.2 | 6 x 0.84 | 0.868 | +1.61 % | +1.04 % | +0.03 % | pass |
| nfet_01v8 | ss_cold_rchigh | 2.5 | 10 | 6.4 | 0.5, 0.2 | 7 x 0.5 | 0.851 | +1.95 % | +1.26 % | +2.68 % | pass |
| pfet_01v8 | ss_cold_rchigh | 2.5 | 12 | 8.7 | 0.5, 0.2 | 5 x 4 | 1.331 | +1.52 % | +0.62 % | +0.82 % | pass |
| pfet_01v8 | ss_cold_rchigh | 2.5 | 12 | 4.2 | 0.5, 0.2 | 5 x 2 | 1.307 | +1.78 % | +1.12 % | +0.57 % | pass |
| nfet_01v8_lvt | ss_cold_rchigh | 2.5 | 12 | 13.5 | 0.5, 0.2 | 5 x 1.5 | 0.721 | +0.91 % | -0.37 % | +0.04 % | pass |
| pfet_01v8_lvt | ss_cold_rchigh | 2.5 | 12 | 5.1 | 0.5, 0.2 | 4 x 4 | 0.850 | +3.40 % | +1.91 % | +1.68 % | pass |
| nfet_01v8 | ff_hot_rclow | 1.2 | 12 | 40 | 0.5, 0.15 | 2 x 10 | 0.697 | -0.65 % | -0.48 % | -2.53 % | pass |
| pfet_01v8 | ff_hot_rclow | 0.6 | 12 | 20 | 0.4, 0.1 | 7 x 4 | 0.975 | +4.60 % | +3.37 % | -0.31 % | pass |
| nfet_01v8_lvt | ff_hot_rclow | 1.2 | 14 | 40 | 0.5, 0 | 3 x 10 | 0.518 | -1.16 % | -0.75 % | -1.56 % | pass |
| pfet_01v8_lvt | ff_hot_rclow | 0.6 | 12 | 20 | 0.4, 0 | 5 x 10 | 0.304 | +2.17 % | +1.69 % | +0.40 % | pass |
| nfet_01v8 | ff_hot_rclow | 1.2 | 12 | 79.7 | 0.5, 0.2 | 10 x 4 | 0.711 | +0.51 % | +0.15 % | +1.63 % | pass |
| nfet_01v8 | ff_hot_rclow | 1.2 | 12 | 37.7 | 0.5, 0.2 | 10 x 2 | 0.709 | +0.77 % | +0.39 % | +2.58 % | pass |
| nfet_01v8 | ff_hot_rclow | 2.5 | 10 | 10.8 | 0.5, 0.2 | 9 x 0.84 | 0.733 | +1.64 % | +0.99 % | -0.16 % | pass |
| nfet_01v8 | ff_hot_rclow | 2.5 | 10 | 6.4 | 0.5, 0.2 | 9 x 0.5 | 0.731 | +1.42 % | +1.28 % | -0.97 % | pass |
| pfet_01v8 | ff_hot_rclow | 2.5 | 12 | 8.7 | 0.5, 0.2 | 12 x 4 | 1.061 | +2.08 % | +1.47 % | +1.77 % | pass |
| pfet_01v8 | ff_hot_rclow | 2.5 | 12 | 4.2 | 0.5, 0.2 | 12 x 2 | 1.035 | +2.38 % | +1.72 % | +0.94 % | pass |
| nfet_01v8_lvt | ff_hot_rclow | 2.5 | 12 | 13.5 | 0.5, 0.2 | 10 x 1.5 | 0.567 | +1.35 % | +0.10 % | +0.52 % | pass |
| pfet_01v8_lvt | ff_hot_rclow | 2.5 | 12 | 5.1 | 0.5, 0.2 | 13 x 4 | 0.391 | +2.47 % | +1.58 % | +0.79 % | pass |

## Interpolation

Between grid values the lookup is only as good as its interpolation. On every table at tt we sized one finger halfway between each pair of neighbouring grid values, one axis at a time (the others at L 1 um, |VDS| 0.45 V, VSB 0 V), at gm/ID 12, and simulated it. The table gives the largest error on each axis and where it occurs. The short lengths and the lowest VDS are the weak spots. Every point is held to the check's tolerances, and one outside them fails the command.

| device | finger (um) | axis | points | outside | ID error | gm error | gds error |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | 10 | L | 16 | 0 | -5.73 % (L 0.164) | -1.77 % (L 0.164) | -10.59 % (L 0.19) |
| nfet_01v8 | 10 | VDS | 7 | 0 | -3.31 % (VDS 0.15) | -5.14 % (VDS 0.15) | +1.45 % (VDS 0.25) |
| nfet_01v8 | 10 | VSB | 3 | 0 | +0.87 % (VSB 0.15) | +0.45 % (VSB 0.15) | +0.81 % (VSB 0.15) |
| nfet_01v8 | 4 | L | 8 | 0 | -0.90 % (L 7.75) | -0.66 % (L 1.22) | +6.54 % (L 0.612) |
| nfet_01v8 | 4 | VDS | 7 | 0 | -3.14 % (VDS 0.15) | -4.99 % (VDS 0.15) | +3.19 % (VDS 0.15) |
| nfet_01v8 | 4 | VSB | 2 | 0 | +1.82 % (VSB 0.225) | +1.05 % (VSB 0.225) | +1.72 % (VSB 0.225) |
| nfet_01v8 | 2 | L | 8 | 0 | -1.49 % (L 0.612) | -0.95 % (L 0.612) | +4.24 % (L 7.75) |
| nfet_01v8 | 2 | VDS | 7 | 0 | -3.17 % (VDS 0.15) | -4.97 % (VDS 0.15) | +3.81 % (VDS 0.15) |
| nfet_01v8 | 2 | VSB | 2 | 0 | +1.78 % (VSB 0.225) | +1.06 % (VSB 0.225) | +1.79 % (VSB 0.225) |
| nfet_01v8 | 0.84 | L | 8 | 0 | -1.30 % (L 0.612) | -0.74 % (L 0.612) | +4.93 % (L 7.75) |
| nfet_01v8 | 0.84 | VDS | 7 | 0 | -3.15 % (VDS 0.15) | -4.97 % (VDS 0.15) | +3.87 % (VDS 0.15) |
| nfet_01v8 | 0.84 | VSB | 2 | 0 | +1.84 % (VSB 0.225) | +1.12 % (VSB 0.225) | +1.72 % (VSB 0.225) |
| nfet_01v8 | 0.5 | L | 8 | 0 | -0.75 % (L 1.22) | -0.56 % (L 1.22) | +13.33 % (L 7.75) |
| nfet_01v8 | 0.5 | VDS | 7 | 0 | -3.11 % (VDS 0.15) | -5.02 % (VDS 0.15) | +4.48 % (VDS 0.15) |
| nfet_01v8 | 0.5 | VSB | 2 | 0 | +1.78 % (VSB 0.225) | +1.09 % (VSB 0.225) | +1.70 % (VSB 0.225) |
| pfet_01v8 | 10 | L | 16 | 0 | +6.18 % (L 0.164) | +4.23 % (L 0.164) | +8.13 % (L 0.274) |
| pfet_01v8 | 10 | VDS | 7 | 0 | -2.87 % (VDS 0.15) | -4.88 % (VDS 0.15) | +2.10 % (VDS 0.25) |
| pfet_01v8 | 10 | VSB | 3 | 0 | +1.02 % (VSB 0.15) | +0.63 % (VSB 0.15) | +1.02 % (VSB 0.15) |
| pfet_01v8 | 4 | L | 8 | 0 | +1.98 % (L 0.612) | +1.32 % (L 0.612) | +3.74 % (L 7.75) |
| pfet_01v8 | 4 | VDS | 7 | 0 | -2.95 % (VDS 0.15) | -4.99 % (VDS 0.15) | +1.65 % (VDS 0.25) |
| pfet_01v8 | 4 | VSB | 2 | 0 | +2.10 % (VSB 0.225) | +1.26 % (VSB 0.225) | +2.06 % (VSB 0.225) |
| pfet_01v8 | 2 | L | 8 | 0 | +2.21 % (L 0.612) | +1.44 % (L 0.612) | +8.76 % (L 0.612) |
| pfet_01v8 | 2 | VDS | 7 | 0 | -2.98 % (VDS 0.15) | -5.00 % (VDS 0.15) | +2.24 % (VDS 0.25) |
| pfet_01v8 | 2 | VSB | 2 | 0 | +1.96 % (VSB 0.225) | +1.21 % (VSB 0.225) | +2.17 % (VSB 0.225) |
| nfet_01v8_lvt | 10 | L | 16 | 0 | +4.24 % (L 0.164) | +2.18 % (L 0.164) | +7.10 % (L 0.164) |
| nfet_01v8_lvt | 10 | VDS | 7 | 0 | -3.13 % (VDS 0.15) | -5.09 % (VDS 0.15) | +2.92 % (VDS 0.15) |
| nfet_01v8_lvt | 10 | VSB | 3 | 0 | +0.66 % (VSB 0.15) | +0.44 % (VSB 0.15) | +0.55 % (VSB 0.15) |
| nfet_01v8_lvt | 1.5 | L | 8 | 0 | -0.79 % (L 1.22) | -1.31 % (L 2.45) | +0.88 % (L 0.866) |
| nfet_01v8_lvt | 1.5 | VDS | 7 | 0 | -3.26 % (VDS 0.15) | -5.12 % (VDS 0.15) | +1.62 % (VDS 0.25) |
| nfet_01v8_lvt | 1.5 | VSB | 2 | 0 | +1.51 % (VSB 0.225) | +0.91 % (VSB 0.225) | +1.06 % (VSB 0.225) |
| pfet_01v8_lvt | 10 | L | 10 | 0 | +1.71 % (L 0.612) | +1.35 % (L 0.612) | +11.55 % (L 7.75) |
| pfet_01v8_lvt | 10 | VDS | 7 | 0 | -3.14 % (VDS 0.15) | -4.07 % (VDS 0.15) | +1.69 % (VDS 0.375) |
| pfet_01v8_lvt | 10 | VSB | 3 | 0 | +1.10 % (VSB 0.15) | +0.71 % (VSB 0.15) | +0.82 % (VSB 0.15) |
| pfet_01v8_lvt | 4 | L | 8 | 0 | +4.06 % (L 0.612) | +2.86 % (L 0.612) | +7.76 % (L 7.75) |
| pfet_01v8_lvt | 4 | VDS | 7 | 0 | -3.19 % (VDS 0.15) | -3.92 % (VDS 0.15) | +1.88 % (VDS 0.375) |
| pfet_01v8_lvt | 4 | VSB | 2 | 0 | +2.20 % (VSB 0.225) | +1.41 % (VSB 0.225) | +1.72 % (VSB 0.225) |

## Headroom

The VCM choice of step 2 needs |VGS| and VDSAT at the gm/ID values it may pick. The tables below give them at |VDS| 0.6 V and VSB 0 for the lengths step 2 is expected to use, with the corner that has the least headroom (the largest value). A gm/ID above the device's peak at a corner is marked, and the row is then unreachable.

|VGS| of nfet_01v8 (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.799 | 0.868 | 0.743 | 0.729 | 0.882 | 0.774 | 0.836 | 0.882 (fs_cold) |
| 0.5 | 15 | 0.712 | 0.790 | 0.641 | 0.627 | 0.804 | 0.673 | 0.759 | 0.804 (fs_cold) |
| 0.5 | 20 | 0.632 | 0.732 | 0.453 | 0.440 | 0.746 | 0.488 | 0.701 | 0.746 (fs_cold) |
| 1 | 10 | 0.770 | 0.838 | 0.715 | 0.701 | 0.851 | 0.744 | 0.808 | 0.851 (fs_cold) |
| 1 | 15 | 0.684 | 0.760 | 0.616 | 0.603 | 0.773 | 0.646 | 0.729 | 0.773 (fs_cold) |
| 1 | 20 | 0.609 | 0.704 | 0.454 | 0.442 | 0.717 | 0.486 | 0.673 | 0.717 (fs_cold) |
| 2 | 10 | 0.747 | 0.818 | 0.687 | 0.675 | 0.830 | 0.717 | 0.788 | 0.830 (fs_cold) |
| 2 | 15 | 0.665 | 0.744 | 0.590 | 0.578 | 0.756 | 0.620 | 0.714 | 0.756 (fs_cold) |
| 2 | 20 | 0.594 | 0.693 | 0.417 | 0.404 | 0.706 | 0.447 | 0.663 | 0.706 (fs_cold) |
| 4 | 10 | 0.732 | 0.803 | 0.674 | 0.663 | 0.815 | 0.704 | 0.773 | 0.815 (fs_cold) |
| 4 | 15 | 0.651 | 0.728 | 0.578 | 0.566 | 0.740 | 0.608 | 0.698 | 0.740 (fs_cold) |
| 4 | 20 | 0.581 | 0.677 | 0.423 | 0.409 | 0.689 | 0.451 | 0.648 | 0.689 (fs_cold) |

VDSAT of nfet_01v8 (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.159 | 0.143 | 0.171 | 0.172 | 0.142 | 0.172 | 0.142 | 0.172 (sf_hot) |
| 0.5 | 15 | 0.105 | 0.098 | 0.107 | 0.107 | 0.098 | 0.107 | 0.098 | 0.107 (sf_hot) |
| 0.5 | 20 | 0.066 | 0.068 | 0.052 | 0.052 | 0.068 | 0.052 | 0.067 | 0.068 (ss_cold_rchigh) |
| 1 | 10 | 0.175 | 0.161 | 0.185 | 0.185 | 0.161 | 0.185 | 0.162 | 0.185 (sf_hot) |
| 1 | 15 | 0.114 | 0.108 | 0.114 | 0.115 | 0.108 | 0.115 | 0.108 | 0.115 (sf_hot) |
| 1 | 20 | 0.072 | 0.075 | 0.056 | 0.056 | 0.074 | 0.056 | 0.074 | 0.075 (ss_cold_rchigh) |
| 2 | 10 | 0.179 | 0.165 | 0.189 | 0.189 | 0.165 | 0.189 | 0.165 | 0.189 (sf_hot) |
| 2 | 15 | 0.118 | 0.111 | 0.117 | 0.117 | 0.111 | 0.116 | 0.111 | 0.118 (tt) |
| 2 | 20 | 0.075 | 0.078 | 0.054 | 0.053 | 0.078 | 0.053 | 0.078 | 0.078 (fs_cold) |
| 4 | 10 | 0.180 | 0.167 | 0.190 | 0.190 | 0.167 | 0.190 | 0.167 | 0.190 (sf_hot) |
| 4 | 15 | 0.118 | 0.111 | 0.117 | 0.117 | 0.111 | 0.117 | 0.111 | 0.118 (tt) |
| 4 | 20 | 0.075 | 0.078 | 0.055 | 0.055 | 0.078 | 0.055 | 0.078 | 0.078 (ff_cold_rclow) |

|VGS| of pfet_01v8 (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 1.145 | 1.292 | 1.009 | 1.073 | 1.228 | 1.040 | 1.262 | 1.292 (ss_cold_rchigh) |
| 0.5 | 15 | 1.029 | 1.207 | 0.826 | 0.891 | 1.143 | 0.857 | 1.177 | 1.207 (ss_cold_rchigh) |
| 0.5 | 20 | 0.759 | 1.134 | 0.605 | 0.670 | 1.069 | 0.637 | 1.104 | 1.134 (ss_cold_rchigh) |
| 1 | 10 | 1.183 | 1.318 | 1.059 | 1.113 | 1.264 | 1.082 | 1.294 | 1.318 (ss_cold_rchigh) |
| 1 | 15 | 1.068 | 1.233 | 0.882 | 0.937 | 1.179 | 0.905 | 1.210 | 1.233 (ss_cold_rchigh) |
| 1 | 20 | 0.803 | 1.161 | 0.661 | 0.716 | 1.107 | 0.684 | 1.138 | 1.161 (ss_cold_rchigh) |
| 2 | 10 | 1.202 | 1.334 | 1.080 | 1.130 | 1.284 | 1.101 | 1.313 | 1.334 (ss_cold_rchigh) |
| 2 | 15 | 1.091 | 1.250 | 0.904 | 0.953 | 1.200 | 0.925 | 1.229 | 1.250 (ss_cold_rchigh) |
| 2 | 20 | 0.806 | 1.182 | 0.670 | 0.719 | 1.132 | 0.691 | 1.160 | 1.182 (ss_cold_rchigh) |
| 4 | 10 | 1.210 | 1.341 | 1.088 | 1.135 | 1.294 | 1.108 | 1.322 | 1.341 (ss_cold_rchigh) |
| 4 | 15 | 1.098 | 1.258 | 0.901 | 0.949 | 1.211 | 0.921 | 1.237 | 1.258 (ss_cold_rchigh) |
| 4 | 20 | 0.799 | 1.190 | 0.664 | 0.712 | 1.142 | 0.684 | 1.169 | 1.190 (ss_cold_rchigh) |

VDSAT of pfet_01v8 (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.175 | 0.177 | 0.170 | 0.169 | 0.178 | 0.169 | 0.178 | 0.178 (fs_cold) |
| 0.5 | 15 | 0.099 | 0.114 | 0.077 | 0.077 | 0.114 | 0.077 | 0.114 | 0.114 (fs_cold) |
| 0.5 | 20 | 0.045 | 0.070 | 0.053 | 0.053 | 0.070 | 0.053 | 0.070 | 0.070 (ff_cold_rclow) |
| 1 | 10 | 0.173 | 0.175 | 0.168 | 0.167 | 0.176 | 0.167 | 0.175 | 0.176 (fs_cold) |
| 1 | 15 | 0.097 | 0.111 | 0.077 | 0.077 | 0.111 | 0.077 | 0.112 | 0.112 (ff_cold_rclow) |
| 1 | 20 | 0.044 | 0.068 | 0.052 | 0.052 | 0.068 | 0.051 | 0.069 | 0.069 (ff_cold_rclow) |
| 2 | 10 | 0.169 | 0.171 | 0.163 | 0.163 | 0.172 | 0.163 | 0.171 | 0.172 (fs_cold) |
| 2 | 15 | 0.096 | 0.109 | 0.075 | 0.074 | 0.110 | 0.075 | 0.109 | 0.110 (fs_cold) |
| 2 | 20 | 0.042 | 0.069 | 0.049 | 0.049 | 0.069 | 0.049 | 0.069 | 0.069 (fs_cold) |
| 4 | 10 | 0.166 | 0.169 | 0.161 | 0.161 | 0.169 | 0.161 | 0.169 | 0.169 (ff_cold_rclow) |
| 4 | 15 | 0.095 | 0.108 | 0.071 | 0.071 | 0.108 | 0.071 | 0.108 | 0.108 (fs_cold) |
| 4 | 20 | 0.041 | 0.068 | 0.049 | 0.049 | 0.068 | 0.049 | 0.067 | 0.068 (fs_cold) |

|VGS| of nfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.689 | 0.764 | 0.627 | 0.615 | 0.775 | 0.672 | 0.718 | 0.775 (fs_cold) |
| 0.5 | 15 | 0.605 | 0.688 | 0.531 | 0.519 | 0.699 | 0.577 | 0.641 | 0.699 (fs_cold) |
| 0.5 | 20 | 0.532 | 0.632 | 0.402 | 0.393 | 0.644 | 0.451 | 0.585 | 0.644 (fs_cold) |
| 1 | 10 | 0.658 | 0.734 | 0.595 | 0.586 | 0.743 | 0.637 | 0.692 | 0.743 (fs_cold) |
| 1 | 15 | 0.573 | 0.655 | 0.501 | 0.491 | 0.665 | 0.543 | 0.614 | 0.665 (fs_cold) |
| 1 | 20 | 0.503 | 0.599 | 0.397 | 0.388 | 0.609 | 0.440 | 0.557 | 0.609 (fs_cold) |
| 2 | 10 | 0.631 | 0.709 | 0.567 | 0.558 | 0.717 | 0.606 | 0.670 | 0.717 (fs_cold) |
| 2 | 15 | 0.545 | 0.630 | 0.474 | 0.466 | 0.638 | 0.514 | 0.590 | 0.638 (fs_cold) |
| 2 | 20 | 0.478 | 0.574 | 0.384 | 0.375 | 0.583 | 0.423 | 0.535 | 0.583 (fs_cold) |
| 4 | 10 | 0.610 | 0.690 | 0.543 | 0.535 | 0.698 | 0.581 | 0.652 | 0.698 (fs_cold) |
| 4 | 15 | 0.524 | 0.611 | 0.452 | 0.444 | 0.618 | 0.490 | 0.572 | 0.618 (fs_cold) |
| 4 | 20 | 0.459 | 0.557 | 0.368 | 0.360 | 0.564 | 0.407 | 0.518 | 0.564 (fs_cold) |

VDSAT of nfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.163 | 0.146 | 0.176 | 0.176 | 0.146 | 0.175 | 0.148 | 0.176 (ff_hot_rclow) |
| 0.5 | 15 | 0.110 | 0.101 | 0.113 | 0.113 | 0.102 | 0.112 | 0.102 | 0.113 (ff_hot_rclow) |
| 0.5 | 20 | 0.071 | 0.071 | 0.062 | 0.062 | 0.071 | 0.062 | 0.071 | 0.071 (tt) |
| 1 | 10 | 0.162 | 0.149 | 0.171 | 0.171 | 0.149 | 0.171 | 0.150 | 0.171 (ff_hot_rclow) |
| 1 | 15 | 0.106 | 0.100 | 0.109 | 0.109 | 0.100 | 0.108 | 0.101 | 0.109 (ff_hot_rclow) |
| 1 | 20 | 0.069 | 0.069 | 0.063 | 0.063 | 0.069 | 0.063 | 0.069 | 0.069 (ff_cold_rclow) |
| 2 | 10 | 0.156 | 0.148 | 0.163 | 0.164 | 0.147 | 0.164 | 0.147 | 0.164 (ss_hot_rchigh) |
| 2 | 15 | 0.101 | 0.098 | 0.104 | 0.104 | 0.098 | 0.104 | 0.098 | 0.104 (ss_hot_rchigh) |
| 2 | 20 | 0.067 | 0.067 | 0.063 | 0.063 | 0.067 | 0.063 | 0.067 | 0.067 (ss_cold_rchigh) |
| 4 | 10 | 0.163 | 0.158 | 0.168 | 0.168 | 0.158 | 0.167 | 0.159 | 0.168 (sf_hot) |
| 4 | 15 | 0.104 | 0.103 | 0.107 | 0.106 | 0.103 | 0.106 | 0.103 | 0.107 (ff_hot_rclow) |
| 4 | 20 | 0.069 | 0.071 | 0.066 | 0.066 | 0.071 | 0.066 | 0.071 | 0.071 (ss_cold_rchigh) |

|VGS| of pfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.566 | 0.823 | 0.332 | 0.591 | 0.561 | 0.533 | 0.627 | 0.823 (ss_cold_rchigh) |
| 0.5 | 15 | 0.420 | 0.713 | 0.168 | 0.429 | 0.448 | 0.369 | 0.514 | 0.713 (ss_cold_rchigh) |
| 0.5 | 20 | 0.284 | 0.571 | above peak | 0.254 | 0.305 | 0.194 | 0.374 | unreachable (ff_hot_rclow) |
| 1 | 10 | 0.632 | 0.868 | 0.416 | 0.660 | 0.619 | 0.600 | 0.685 | 0.868 (ss_cold_rchigh) |
| 1 | 15 | 0.494 | 0.765 | 0.249 | 0.496 | 0.513 | 0.436 | 0.580 | 0.765 (ss_cold_rchigh) |
| 1 | 20 | 0.311 | 0.612 | 0.037 | 0.287 | 0.357 | 0.226 | 0.426 | 0.612 (ss_cold_rchigh) |
| 2 | 10 | 0.640 | 0.878 | 0.424 | 0.664 | 0.633 | 0.605 | 0.699 | 0.878 (ss_cold_rchigh) |
| 2 | 15 | 0.514 | 0.777 | 0.280 | 0.521 | 0.530 | 0.461 | 0.596 | 0.777 (ss_cold_rchigh) |
| 2 | 20 | 0.351 | 0.676 | 0.065 | 0.307 | 0.429 | 0.247 | 0.496 | 0.676 (ss_cold_rchigh) |
| 4 | 10 | 0.625 | 0.863 | 0.411 | 0.648 | 0.620 | 0.590 | 0.685 | 0.863 (ss_cold_rchigh) |
| 4 | 15 | 0.499 | 0.761 | 0.266 | 0.505 | 0.516 | 0.447 | 0.581 | 0.761 (ss_cold_rchigh) |
| 4 | 20 | 0.336 | 0.666 | 0.047 | 0.287 | 0.420 | 0.228 | 0.487 | 0.666 (ss_cold_rchigh) |

VDSAT of pfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.162 | 0.161 | 0.163 | 0.160 | 0.167 | 0.162 | 0.165 | 0.167 (fs_cold) |
| 0.5 | 15 | 0.077 | 0.087 | 0.077 | 0.076 | 0.089 | 0.076 | 0.088 | 0.089 (fs_cold) |
| 0.5 | 20 | 0.047 | 0.040 | above peak | 0.052 | 0.040 | 0.052 | 0.040 | unreachable (ff_hot_rclow) |
| 1 | 10 | 0.171 | 0.173 | 0.169 | 0.166 | 0.177 | 0.167 | 0.176 | 0.177 (fs_cold) |
| 1 | 15 | 0.086 | 0.101 | 0.079 | 0.079 | 0.102 | 0.080 | 0.102 | 0.102 (fs_cold) |
| 1 | 20 | 0.044 | 0.041 | 0.049 | 0.049 | 0.041 | 0.049 | 0.041 | 0.049 (ss_hot_rchigh) |
| 2 | 10 | 0.175 | 0.177 | 0.176 | 0.173 | 0.180 | 0.174 | 0.180 | 0.180 (fs_cold) |
| 2 | 15 | 0.095 | 0.105 | 0.090 | 0.090 | 0.106 | 0.090 | 0.106 | 0.106 (ff_cold_rclow) |
| 2 | 20 | 0.046 | 0.055 | 0.050 | 0.049 | 0.055 | 0.049 | 0.055 | 0.055 (ff_cold_rclow) |
| 4 | 10 | 0.158 | 0.160 | 0.158 | 0.156 | 0.162 | 0.157 | 0.162 | 0.162 (fs_cold) |
| 4 | 15 | 0.085 | 0.095 | 0.081 | 0.081 | 0.095 | 0.081 | 0.095 | 0.095 (fs_cold) |
| 4 | 20 | 0.041 | 0.051 | 0.043 | 0.043 | 0.051 | 0.043 | 0.052 | 0.052 (ff_cold_rclow) |

The plan's figure for the PMOS input pair, W/L 20/1 at 1 uA, is |VGS| of about 0.97 V at tt and 1.11 V at ss, -40 C. The tables give 0.964 V and 1.105 V at |VDS| 0.9 V.

## Plots

gm/ID against ID/W and the intrinsic gain gm/gds against gm/ID at L 1 um, |VDS| 0.6 V and VSB 0, for every corner.

![nfet_01v8](gmid/nfet_01v8.png)

![pfet_01v8](gmid/pfet_01v8.png)

![nfet_01v8_lvt](gmid/nfet_01v8_lvt.png)

![pfet_01v8_lvt](gmid/pfet_01v8_lvt.png)

## Budget

`make tables` made 84 tables on 2026-12-24. They take 29.6 MB in all, against 40 MB, and the largest file is 653 kB, against 1 MB. The budgets in time are 15 minutes on 8 cores for the sweep and 1 s for a lookup of 1000 points (ID/W at a given gm/ID, random L, VDS and VSB, seed 1, nfet_01v8 at 10 um and tt). `make tables` prints the sweep's time and `make gmid-report` the lookup's. This note keeps neither, so that it changes only with a figure.

## Verdict

Passed: all 36 check points and every interpolation point lie inside their tolerance.
