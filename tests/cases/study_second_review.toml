# Inputs of the second-review study (designsizer/studies/study.py, python3 -m designsizer.studies.study).
# Fixed counts only: points, periods and samples, never seconds. The base leg is [leg] of
# designs/filter/design.toml; each [[variant]] overrides some of its fields.

[drive]
f0_hz = 2000.0           # the specification's thd input frequency
vd_pp_v = 0.6            # differential voltage across the leg pair: the filter's output swing
settle_periods = 4       # 2 ms at 2 kHz, discarded
periods = 8              # sampled window, an integer number of periods (coherent)
samples_per_period = 256 # fixed step 1/(f0 * 256)
hmax = 9                 # harmonics 2 to 9 against the fundamental
residual_max_db = -80.0  # energy off the harmonic bins above this means non-coherent or noisy data

[setting]
r_leg_ohm = 1.0e6        # the leg resistance of the study's operating point
vctrl_start_v = 0.3      # fixed fine sweep, then log-linear interpolation
vctrl_stop_v = 1.8
vctrl_step_mv = 1.0
vctrl_reach_v = 1.8      # tuning reach is read at the top of the control range

[cheb]                   # second method: DC sweep of the pair, Chebyshev series on [-A, A]
points = 601
degree = 15

[sim]
options = ".option reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15"

# Case 1: k same-gate, same-body devices against one device of length kL, and the poly share.
# poly_l_um 20.37, 40.71 and 67.82 give about 0.15, 0.30 and 0.50 of 1 MOhm at tt (7.375 kOhm/um
# of body, from the design leg's 199 kOhm at 27 um); the measured share is printed beside each.
[[variant]]
name = "k2_l10"
about = "design leg: 2 x (W 0.5, L 10)"

[[variant]]
name = "k1_l20"
about = "one device of length 2L: 1 x (W 0.5, L 20)"
k = 1
mos_l_um = 20.0

[[variant]]
name = "k1_l10"
about = "one device of the design's size: 1 x (W 0.5, L 10)"
k = 1

[[variant]]
name = "k3_l10"
about = "3 x (W 0.5, L 10)"
k = 3

[[variant]]
name = "k2_l15"
about = "2 x (W 0.5, L 15), total length 30 as k3_l10 (L 30 is past the model's 20 um bins)"
mos_l_um = 15.0

[[variant]]
name = "k2_l10_lvt"
about = "2 x nfet_01v8_lvt (W 0.5, L 10)"
mos_device = "sky130_fd_pr__nfet_01v8_lvt"

[[variant]]
name = "k2_l10_p15"
about = "design MOS part, poly share about 0.15"
poly_l_um = 20.37

[[variant]]
name = "k2_l10_p30"
about = "design MOS part, poly share about 0.30"
poly_l_um = 40.71

[[variant]]
name = "k2_l10_p50"
about = "design MOS part, poly share about 0.50"
poly_l_um = 67.82

[[variant]]
name = "k2_l10_vcm400"
about = "design leg at vcm 0.4 V"
vcm_v = 0.4

[[variant]]
name = "k2_l15_vcm400"
about = "2 x (W 0.5, L 15) at vcm 0.4 V"
mos_l_um = 15.0
vcm_v = 0.4

[[variant]]
name = "k2_l10_p50_vcm400"
about = "poly share about 0.50 at vcm 0.4 V"
poly_l_um = 67.82
vcm_v = 0.4

# Pairs whose R(vctrl) must coincide if the inner nodes cancel (same total length).
[[equivalence]]
a = "k2_l10"
b = "k1_l20"

[[equivalence]]
a = "k3_l10"
b = "k2_l15"

[case1]
corners = ["tt", "ff_hot_rclow", "ss_cold_rchigh", "fs_cold"]  # THD of every variant at its own 1 MOhm setting
reach_corners = ["tt", "ss_cold_rchigh", "ss_hot_rchigh"]

[case2]                                 # design leg only
reach_corners = ["tt", "ss_cold_rchigh", "ss_hot_rchigh", "ff_hot_rclow", "ff_cold_rclow", "sf_hot", "fs_cold"]
thd_corners = ["tt", "ss_cold_rchigh", "ss_hot_rchigh", "ff_hot_rclow", "ff_cold_rclow", "sf_hot", "fs_cold"]

[case4]                                 # design leg only, R_leg at vctrl_reach_v
vcm_v = [0.5, 0.63]
corners = ["ss_cold_rchigh", "fs_cold"]
