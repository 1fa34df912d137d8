# gm/ID tables

Step 1 of the flow sweeps each MOS device of the kit that the designs use at every corner and stores one table a device and corner in tables/. Every later sizing step reads them through designsizer/gmid.py. This note was written by `make gmid-report` on 2026-12-24, from the tables that `make tables` made on 2026-12-24.

## Tables

Each table is an xz-compressed text file with a header that names the generator, the models, the corner, its temperature and the grid. One instance a length, W 10 um and one finger, is swept with the drain and source extensions of the kit's symbols. Voltages and currents are magnitudes, so a pfet's VGS is its source-gate voltage.

| axis | values |
|---|---|
| L (um) | 0.15, 0.18, 0.2, 0.22, 0.25, 0.3, 0.35, 0.42, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10 (pfet_01v8_lvt from 0.35) |
| VGS (V) | 0 to 1.8 in steps of 0.05 |
| VDS (V) | 0.1, 0.2, 0.3, 0.45, 0.6, 0.9, 1.2, 1.8 |
| VSB (V) | 0, 0.3, 0.6, 0.9 |

The columns are ID, gm, gds, gmb, VT, VDSAT, cgg, cgs, cgd and cdd, then the drain-current noise. ngspice reports the gate charge derivatives without the overlap capacitances, so cgg, cgs, cgd and cdd add the instance's overlap values, and cdd adds the drain junction. sth is the white noise (the channel, the series and body resistors and the gate currents) and sfl the flicker part, both at 1 Hz, and ef is the flicker slope between 1 and 10 Hz.

Lookups follow pygmid: `table.lookup('ID_W', L=1, VDS=0.6, VSB=0, GM_ID=15)` returns ID/W in A/um, and any quantity or ratio of two (GM_ID, GM_CGG, GM_GDS) can be asked for at a given VGS, gm/ID or ID/W. Along VGS the lookup follows cubic Hermite curves, through ln ID with its exact slope gm/ID, and through ln gm, gmb/gm and the other quantities with finite-difference slopes. At a given gm/ID or ID/W, VGS is solved on each neighbouring grid column, and the results are interpolated across L (in log L), VDS and VSB at that ratio on cubic curves through four grid values, which holds ID/W far better than a fixed VGS in short devices. A point outside the grid, a gm/ID above the device's peak, a gm/ID that the model reaches at two values of VGS, and an unknown device, corner or kit are errors. `gmid.size` returns W for a drain current with every small-signal figure scaled to it, and the number of fingers near the table's width that the device should be drawn with.

At L 1 um and |VDS| 0.6 V the model's gm/ID rises again after its fall in pfet_01v8 at ss_cold_rchigh (20.89 to 21.66); pfet_01v8 at fs_cold (20.89 to 21.65); pfet_01v8 at ff_cold_rclow (20.98 to 21.52), so a gm/ID in those ranges is refused there (grid values; see the plots). Wiggles narrower than 0.01 on the weak-inversion plateau are refused too.

Corners: tt, ss_cold_rchigh, ff_hot_rclow, sf_hot, fs_cold, ss_hot_rchigh (project), ff_cold_rclow (project).

## Second simulation

At one point a device, each device is sized from the tables, then simulated alone in ngspice (.op) with that W and VGS. The points sit between grid values on every axis. The tolerances are ID 8 %, gm 8 %, gds 15 %, far inside a factor of 2 or an nfet and pfet swap. The tests plant both and see them fail.

| device | corner | L (um) | gm/ID | ID (uA) | VDS, VSB (V) | W (um) | VGS (V) | ID error | gm error | gds error | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 1.2 | 12 | 40 | 0.5, 0.15 | 15.16 | 0.758 | +0.15 % | +0.06 % | -2.04 % | pass |
| pfet_01v8 | tt | 0.6 | 12 | 20 | 0.4, 0.1 | 17.99 | 1.136 | +2.46 % | +1.59 % | -1.46 % | pass |
| nfet_01v8_lvt | tt | 1.2 | 14 | 40 | 0.5, 0 | 23.98 | 0.580 | -1.28 % | -0.86 % | -1.53 % | pass |
| pfet_01v8_lvt | tt | 0.6 | 12 | 20 | 0.4, 0 | 27.89 | 0.542 | +1.73 % | +1.34 % | +0.36 % | pass |
| nfet_01v8 | ss_cold_rchigh | 1.2 | 12 | 40 | 0.5, 0.15 | 10.72 | 0.830 | +0.44 % | +0.49 % | -1.82 % | pass |
| pfet_01v8 | ss_cold_rchigh | 0.6 | 12 | 20 | 0.4, 0.1 | 11.99 | 1.285 | +4.05 % | +2.18 % | -0.47 % | pass |
| nfet_01v8_lvt | ss_cold_rchigh | 1.2 | 14 | 40 | 0.5, 0 | 15.26 | 0.661 | -0.67 % | -0.14 % | -0.80 % | pass |
| pfet_01v8_lvt | ss_cold_rchigh | 0.6 | 12 | 20 | 0.4, 0 | 13.59 | 0.802 | +0.07 % | +0.47 % | -1.52 % | pass |
| nfet_01v8 | ff_hot_rclow | 1.2 | 12 | 40 | 0.5, 0.15 | 19.49 | 0.698 | -0.16 % | -0.17 % | -2.15 % | pass |
| pfet_01v8 | ff_hot_rclow | 0.6 | 12 | 20 | 0.4, 0.1 | 26.88 | 0.993 | +2.51 % | +1.86 % | -0.55 % | pass |
| nfet_01v8_lvt | ff_hot_rclow | 1.2 | 14 | 40 | 0.5, 0 | 32.84 | 0.511 | -0.76 % | -0.50 % | -1.20 % | pass |
| pfet_01v8_lvt | ff_hot_rclow | 0.6 | 12 | 20 | 0.4, 0 | 47.96 | 0.306 | +3.58 % | +2.67 % | +2.71 % | pass |

## Interpolation

Between grid values the lookup is only as good as its interpolation. We sized one finger of 10 um halfway between each pair of neighbouring grid values, one axis at a time (the others at L 1 um, |VDS| 0.45 V, VSB 0 V), at gm/ID 12 and tt, and simulated it. The table gives the largest error on each axis and where it occurs. The short lengths and the lowest VDS are the weak spots, and the check's tolerances sit just above these figures.

| device | axis | points | ID error | gm error | gds error |
|---|---|---|---|---|---|
| nfet_01v8 | L | 16 | -5.70 % (L 0.164) | -1.73 % (L 0.164) | -10.59 % (L 0.19) |
| nfet_01v8 | VDS | 7 | -3.23 % (VDS 0.15) | -5.11 % (VDS 0.15) | +1.55 % (VDS 0.25) |
| nfet_01v8 | VSB | 3 | +0.87 % (VSB 0.15) | +0.45 % (VSB 0.15) | +0.81 % (VSB 0.15) |
| pfet_01v8 | L | 16 | +6.18 % (L 0.164) | +4.23 % (L 0.164) | +8.13 % (L 0.274) |
| pfet_01v8 | VDS | 7 | -2.77 % (VDS 0.15) | -4.77 % (VDS 0.15) | +2.68 % (VDS 0.15) |
| pfet_01v8 | VSB | 3 | +1.02 % (VSB 0.15) | +0.63 % (VSB 0.15) | +1.02 % (VSB 0.15) |
| nfet_01v8_lvt | L | 16 | +4.24 % (L 0.164) | +2.18 % (L 0.164) | +7.10 % (L 0.164) |
| nfet_01v8_lvt | VDS | 7 | -3.06 % (VDS 0.15) | -5.05 % (VDS 0.15) | +3.76 % (VDS 0.15) |
| nfet_01v8_lvt | VSB | 3 | +0.66 % (VSB 0.15) | +0.44 % (VSB 0.15) | +0.55 % (VSB 0.15) |
| pfet_01v8_lvt | L | 10 | +1.71 % (L 0.612) | +1.36 % (L 0.612) | +11.55 % (L 7.75) |
| pfet_01v8_lvt | VDS | 7 | -3.11 % (VDS 0.15) | -4.05 % (VDS 0.15) | +1.69 % (VDS 0.375) |
| pfet_01v8_lvt | VSB | 3 | +1.10 % (VSB 0.15) | +0.71 % (VSB 0.15) | +0.82 % (VSB 0.15) |

## Headroom

The VCM choice of step 2 needs |VGS| and VDSAT at the gm/ID values it may pick. The tables below give them at |VDS| 0.6 V and VSB 0 for the lengths step 2 is expected to use, with the corner that has the least headroom (the largest value). A gm/ID above the device's peak at a corner is marked, and the row is then unreachable.

|VGS| of nfet_01v8 (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.799 | 0.868 | 0.742 | 0.729 | 0.882 | 0.775 | 0.836 | 0.882 (fs_cold) |
| 0.5 | 15 | 0.712 | 0.790 | 0.641 | 0.627 | 0.804 | 0.673 | 0.758 | 0.804 (fs_cold) |
| 0.5 | 20 | 0.632 | 0.732 | 0.454 | 0.440 | 0.746 | 0.487 | 0.700 | 0.746 (fs_cold) |
| 1 | 10 | 0.770 | 0.838 | 0.714 | 0.701 | 0.851 | 0.745 | 0.808 | 0.851 (fs_cold) |
| 1 | 15 | 0.684 | 0.760 | 0.615 | 0.603 | 0.773 | 0.646 | 0.729 | 0.773 (fs_cold) |
| 1 | 20 | 0.609 | 0.704 | 0.453 | 0.442 | 0.717 | 0.486 | 0.673 | 0.717 (fs_cold) |
| 2 | 10 | 0.747 | 0.818 | 0.687 | 0.675 | 0.830 | 0.717 | 0.788 | 0.830 (fs_cold) |
| 2 | 15 | 0.665 | 0.744 | 0.590 | 0.578 | 0.756 | 0.620 | 0.714 | 0.756 (fs_cold) |
| 2 | 20 | 0.594 | 0.693 | 0.417 | 0.404 | 0.706 | 0.446 | 0.663 | 0.706 (fs_cold) |
| 4 | 10 | 0.732 | 0.803 | 0.674 | 0.663 | 0.815 | 0.704 | 0.773 | 0.815 (fs_cold) |
| 4 | 15 | 0.651 | 0.728 | 0.578 | 0.566 | 0.740 | 0.608 | 0.698 | 0.740 (fs_cold) |
| 4 | 20 | 0.581 | 0.677 | 0.423 | 0.409 | 0.689 | 0.451 | 0.648 | 0.689 (fs_cold) |

VDSAT of nfet_01v8 (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.159 | 0.143 | 0.171 | 0.172 | 0.142 | 0.172 | 0.142 | 0.172 (sf_hot) |
| 0.5 | 15 | 0.105 | 0.098 | 0.107 | 0.107 | 0.098 | 0.107 | 0.098 | 0.107 (sf_hot) |
| 0.5 | 20 | 0.066 | 0.067 | 0.052 | 0.052 | 0.068 | 0.052 | 0.068 | 0.068 (ff_cold_rclow) |
| 1 | 10 | 0.175 | 0.161 | 0.185 | 0.185 | 0.161 | 0.185 | 0.162 | 0.185 (sf_hot) |
| 1 | 15 | 0.114 | 0.109 | 0.114 | 0.115 | 0.108 | 0.115 | 0.108 | 0.115 (sf_hot) |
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
| 0.5 | 10 | 1.145 | 1.291 | 1.010 | 1.073 | 1.228 | 1.039 | 1.263 | 1.291 (ss_cold_rchigh) |
| 0.5 | 15 | 1.029 | 1.207 | 0.825 | 0.891 | 1.143 | 0.857 | 1.178 | 1.207 (ss_cold_rchigh) |
| 0.5 | 20 | 0.759 | 1.134 | 0.605 | 0.670 | 1.069 | 0.637 | 1.104 | 1.134 (ss_cold_rchigh) |
| 1 | 10 | 1.183 | 1.318 | 1.059 | 1.113 | 1.264 | 1.082 | 1.294 | 1.318 (ss_cold_rchigh) |
| 1 | 15 | 1.068 | 1.233 | 0.882 | 0.937 | 1.179 | 0.905 | 1.210 | 1.233 (ss_cold_rchigh) |
| 1 | 20 | 0.803 | 1.161 | 0.661 | 0.716 | 1.107 | 0.685 | 1.138 | 1.161 (ss_cold_rchigh) |
| 2 | 10 | 1.202 | 1.334 | 1.080 | 1.130 | 1.284 | 1.101 | 1.313 | 1.334 (ss_cold_rchigh) |
| 2 | 15 | 1.091 | 1.250 | 0.903 | 0.953 | 1.200 | 0.925 | 1.229 | 1.250 (ss_cold_rchigh) |
| 2 | 20 | 0.806 | 1.182 | 0.670 | 0.719 | 1.132 | 0.691 | 1.160 | 1.182 (ss_cold_rchigh) |
| 4 | 10 | 1.210 | 1.341 | 1.088 | 1.135 | 1.294 | 1.108 | 1.322 | 1.341 (ss_cold_rchigh) |
| 4 | 15 | 1.098 | 1.258 | 0.901 | 0.949 | 1.211 | 0.921 | 1.237 | 1.258 (ss_cold_rchigh) |
| 4 | 20 | 0.799 | 1.190 | 0.664 | 0.712 | 1.142 | 0.684 | 1.169 | 1.190 (ss_cold_rchigh) |

VDSAT of pfet_01v8 (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.175 | 0.178 | 0.169 | 0.169 | 0.178 | 0.169 | 0.178 | 0.178 (fs_cold) |
| 0.5 | 15 | 0.099 | 0.114 | 0.076 | 0.077 | 0.114 | 0.077 | 0.114 | 0.114 (ss_cold_rchigh) |
| 0.5 | 20 | 0.045 | 0.070 | 0.053 | 0.053 | 0.070 | 0.053 | 0.070 | 0.070 (ss_cold_rchigh) |
| 1 | 10 | 0.173 | 0.175 | 0.168 | 0.167 | 0.176 | 0.167 | 0.175 | 0.176 (fs_cold) |
| 1 | 15 | 0.097 | 0.111 | 0.077 | 0.077 | 0.111 | 0.077 | 0.112 | 0.112 (ff_cold_rclow) |
| 1 | 20 | 0.044 | 0.068 | 0.052 | 0.052 | 0.068 | 0.052 | 0.069 | 0.069 (ff_cold_rclow) |
| 2 | 10 | 0.169 | 0.171 | 0.163 | 0.163 | 0.172 | 0.163 | 0.171 | 0.172 (fs_cold) |
| 2 | 15 | 0.096 | 0.109 | 0.074 | 0.074 | 0.110 | 0.075 | 0.109 | 0.110 (fs_cold) |
| 2 | 20 | 0.042 | 0.069 | 0.049 | 0.049 | 0.069 | 0.049 | 0.069 | 0.069 (fs_cold) |
| 4 | 10 | 0.166 | 0.169 | 0.161 | 0.161 | 0.169 | 0.161 | 0.169 | 0.169 (ff_cold_rclow) |
| 4 | 15 | 0.095 | 0.108 | 0.071 | 0.071 | 0.108 | 0.071 | 0.108 | 0.108 (fs_cold) |
| 4 | 20 | 0.041 | 0.068 | 0.049 | 0.049 | 0.068 | 0.049 | 0.067 | 0.068 (fs_cold) |

|VGS| of nfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.689 | 0.765 | 0.626 | 0.615 | 0.775 | 0.673 | 0.718 | 0.775 (fs_cold) |
| 0.5 | 15 | 0.605 | 0.688 | 0.530 | 0.519 | 0.699 | 0.578 | 0.641 | 0.699 (fs_cold) |
| 0.5 | 20 | 0.532 | 0.632 | 0.402 | 0.393 | 0.644 | 0.451 | 0.585 | 0.644 (fs_cold) |
| 1 | 10 | 0.658 | 0.734 | 0.595 | 0.586 | 0.743 | 0.637 | 0.692 | 0.743 (fs_cold) |
| 1 | 15 | 0.573 | 0.655 | 0.501 | 0.491 | 0.665 | 0.543 | 0.614 | 0.665 (fs_cold) |
| 1 | 20 | 0.503 | 0.599 | 0.397 | 0.388 | 0.609 | 0.440 | 0.557 | 0.609 (fs_cold) |
| 2 | 10 | 0.631 | 0.709 | 0.567 | 0.558 | 0.717 | 0.606 | 0.670 | 0.717 (fs_cold) |
| 2 | 15 | 0.545 | 0.630 | 0.474 | 0.466 | 0.638 | 0.514 | 0.590 | 0.638 (fs_cold) |
| 2 | 20 | 0.478 | 0.574 | 0.384 | 0.375 | 0.583 | 0.423 | 0.535 | 0.583 (fs_cold) |
| 4 | 10 | 0.610 | 0.690 | 0.543 | 0.535 | 0.698 | 0.581 | 0.652 | 0.698 (fs_cold) |
| 4 | 15 | 0.524 | 0.610 | 0.452 | 0.444 | 0.618 | 0.490 | 0.572 | 0.618 (fs_cold) |
| 4 | 20 | 0.459 | 0.556 | 0.368 | 0.360 | 0.564 | 0.407 | 0.518 | 0.564 (fs_cold) |

VDSAT of nfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.163 | 0.147 | 0.175 | 0.176 | 0.146 | 0.176 | 0.147 | 0.176 (sf_hot) |
| 0.5 | 15 | 0.110 | 0.102 | 0.113 | 0.113 | 0.102 | 0.113 | 0.102 | 0.113 (sf_hot) |
| 0.5 | 20 | 0.071 | 0.071 | 0.062 | 0.062 | 0.071 | 0.062 | 0.071 | 0.071 (tt) |
| 1 | 10 | 0.162 | 0.149 | 0.171 | 0.171 | 0.149 | 0.171 | 0.150 | 0.171 (sf_hot) |
| 1 | 15 | 0.106 | 0.100 | 0.109 | 0.109 | 0.100 | 0.108 | 0.101 | 0.109 (ff_hot_rclow) |
| 1 | 20 | 0.069 | 0.069 | 0.063 | 0.063 | 0.069 | 0.063 | 0.069 | 0.069 (ff_cold_rclow) |
| 2 | 10 | 0.156 | 0.147 | 0.164 | 0.164 | 0.147 | 0.164 | 0.148 | 0.164 (sf_hot) |
| 2 | 15 | 0.101 | 0.098 | 0.104 | 0.104 | 0.098 | 0.104 | 0.098 | 0.104 (sf_hot) |
| 2 | 20 | 0.067 | 0.067 | 0.063 | 0.063 | 0.067 | 0.063 | 0.067 | 0.067 (ff_cold_rclow) |
| 4 | 10 | 0.163 | 0.158 | 0.168 | 0.168 | 0.158 | 0.167 | 0.159 | 0.168 (sf_hot) |
| 4 | 15 | 0.104 | 0.103 | 0.107 | 0.106 | 0.103 | 0.106 | 0.103 | 0.107 (ff_hot_rclow) |
| 4 | 20 | 0.069 | 0.071 | 0.066 | 0.066 | 0.071 | 0.066 | 0.071 | 0.071 (ss_cold_rchigh) |

|VGS| of pfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.566 | 0.824 | 0.331 | 0.591 | 0.561 | 0.534 | 0.625 | 0.824 (ss_cold_rchigh) |
| 0.5 | 15 | 0.420 | 0.715 | 0.166 | 0.429 | 0.448 | 0.370 | 0.512 | 0.715 (ss_cold_rchigh) |
| 0.5 | 20 | 0.284 | 0.574 | above peak | 0.254 | 0.305 | 0.194 | 0.371 | unreachable (ff_hot_rclow) |
| 1 | 10 | 0.632 | 0.868 | 0.416 | 0.660 | 0.619 | 0.601 | 0.685 | 0.868 (ss_cold_rchigh) |
| 1 | 15 | 0.494 | 0.765 | 0.249 | 0.496 | 0.513 | 0.436 | 0.580 | 0.765 (ss_cold_rchigh) |
| 1 | 20 | 0.311 | 0.611 | 0.038 | 0.287 | 0.357 | 0.226 | 0.427 | 0.611 (ss_cold_rchigh) |
| 2 | 10 | 0.640 | 0.879 | 0.424 | 0.664 | 0.633 | 0.605 | 0.699 | 0.879 (ss_cold_rchigh) |
| 2 | 15 | 0.514 | 0.777 | 0.279 | 0.521 | 0.530 | 0.461 | 0.596 | 0.777 (ss_cold_rchigh) |
| 2 | 20 | 0.351 | 0.677 | 0.065 | 0.307 | 0.429 | 0.248 | 0.496 | 0.677 (ss_cold_rchigh) |
| 4 | 10 | 0.625 | 0.863 | 0.411 | 0.648 | 0.620 | 0.590 | 0.685 | 0.863 (ss_cold_rchigh) |
| 4 | 15 | 0.499 | 0.761 | 0.266 | 0.505 | 0.516 | 0.447 | 0.581 | 0.761 (ss_cold_rchigh) |
| 4 | 20 | 0.336 | 0.666 | 0.047 | 0.287 | 0.420 | 0.228 | 0.487 | 0.666 (ss_cold_rchigh) |

VDSAT of pfet_01v8_lvt (V):

| L (um) | gm/ID | tt | ss_cold_rchigh | ff_hot_rclow | sf_hot | fs_cold | ss_hot_rchigh | ff_cold_rclow | worst |
|---|---|---|---|---|---|---|---|---|---|
| 0.5 | 10 | 0.162 | 0.162 | 0.162 | 0.160 | 0.167 | 0.163 | 0.164 | 0.167 (fs_cold) |
| 0.5 | 15 | 0.077 | 0.088 | 0.076 | 0.076 | 0.089 | 0.077 | 0.087 | 0.089 (fs_cold) |
| 0.5 | 20 | 0.047 | 0.040 | above peak | 0.052 | 0.040 | 0.052 | 0.040 | unreachable (ff_hot_rclow) |
| 1 | 10 | 0.171 | 0.173 | 0.169 | 0.166 | 0.177 | 0.167 | 0.176 | 0.177 (fs_cold) |
| 1 | 15 | 0.086 | 0.101 | 0.079 | 0.079 | 0.102 | 0.079 | 0.102 | 0.102 (fs_cold) |
| 1 | 20 | 0.044 | 0.040 | 0.049 | 0.049 | 0.041 | 0.049 | 0.041 | 0.049 (ff_hot_rclow) |
| 2 | 10 | 0.175 | 0.177 | 0.176 | 0.173 | 0.180 | 0.174 | 0.180 | 0.180 (fs_cold) |
| 2 | 15 | 0.095 | 0.105 | 0.090 | 0.090 | 0.106 | 0.090 | 0.106 | 0.106 (ff_cold_rclow) |
| 2 | 20 | 0.046 | 0.055 | 0.049 | 0.049 | 0.055 | 0.049 | 0.055 | 0.055 (ff_cold_rclow) |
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

`make tables` made 28 tables in 126 s on 8 workers on 2026-12-24, against a budget of 10 minutes. The largest file is 654 kB, against 1 MB. A lookup of 1000 points (ID/W at a given gm/ID, random L, VDS and VSB, seed 1) took 325 ms in `make gmid-report` on 2026-12-24, against 1 s.
