# designsizer: the design-review table

One row for each finding of the design review of the plan (DR1 to DR10): its failing case, the test
or run that answers it and its state. Then the second review of the plan, four cases, each with what
was simulated and a verdict (fixed, already handled, not built yet, still open, or wrong). Figures
of the second review are in docs/study_second_review.md (written by `python3 -m designsizer.study`),
cited here by table.

State of the project on 2026-12-23: the cells ds_rmos_leg, ds_mim_unit and ds_mim_array are built and
pass drc, lvs and pex in `signoff run signoff/filter.toml`; R_leg(vctrl) of the extracted leg at the
five locked corners and two of the project's own is in docs/rmos_leg.md (`make characterise`). No
row of the specification is built; signoff/pending lists them.

## Findings of the design review

| finding | name | failing case | answered by | state |
|---|---|---|---|---|
| DR1 | One triode device per leg cannot give both 12 kHz reach and -60 dB THD | thd bench, 0.6 Vpp differential, 10 kHz setting: one nfet_01v8 per leg about -47 dB at tt | the leg's THD and R(vctrl) on the extracted leg at five corners; step 4's search table (element, poly share, THD at every corner's own 10 kHz setting, reach); spec:thd | still open: leg built; R(vctrl) of the extracted leg in docs/rmos_leg.md; THD of the schematic-level leg in docs/study_second_review.md, Tables 1, 2 and 6: -47.5 dB at tt and -41.9 dB at fs_cold for k = 2, not the -75 dB the review gave (second review, case 1); step 4 not built |
| DR2 | No dynamic-range scaling: inner integrators swing 2.5 times the output | thd bench: the L2 integrator swings 2.47 times the output at 2 kHz, its legs distort (about -38 dB); load 2.6599 read as a resistance | a synthesis test on node peak gains, and a case with 2.6599 as a resistance that must fail the cheby1 check | not built yet (step 3) |
| DR3 | The supply-current row fails at the hot, fast corner | dc bench, ff_hot_rclow and sf_hot: reference current 1.2 to 1.4 times tt; tail_mirror_2x in one op-amp may not cross 200 uA | step 2 prints idd per corner from the bias spread; tail_mirror_2x planted in ds_fd_opamp, caught by spec:idd | not built yet (step 2, ds_fd_opamp, ds_bias) |
| DR4 | z1's sign flip cannot break the prediction check near R_Z = 1/g_m2 | z1_sign_flipped moves the predicted margin by 6 to 11 degrees, inside 25 %; 1/0 gives inf or nan | the zero coded as tau_z = C_C (1/g_m2 - R_Z), nan or inf fails; the prediction check on the chosen op-amp and on tests/cases/ op-amps at R_Z = 0 and 2/g_m2, simulated in ngspice; fault z1_sign_flipped | not built yet (step 2) |
| DR5 | Searches that find no crossing void the run | c2_halved moves fc to 0.754 of nominal, the 12 kHz setting may be out of reach; low vctrl gives no passband | search and fc measures in the bench's may_fail; ripple over the reachable settings, not printed if none; bench tests with an unreachable setting; fault c2_halved caught by spec:ripple | not built yet (ac and tune benches) |
| DR6 | Power-up is never tested; a dead bias passes the current row | ss_cold_rchigh: .op finds the zero state, idd about 0 meets "at most 200 uA" | the thd bench from vdd = 0 with uic and a ramp at every corner; a case with the start-up device removed that fails it; and the bias bench's rule of the second review, case 3 | not built yet (ds_bias, thd bench) |
| DR7 | The loop-gain bench cannot insert a probe into the extracted ds_filter | loop bench at every corner: a deck cannot put Tian's series source into a flat netlist's inner nets | loop as a command bench on a copy of $SIGNOFF_NETLIST, broken at gate terminals, failing on a missing net or device; one comparison with a schematic-level loop run at tt | not built yet (ds_filter) |
| DR8 | The CI budget contradicts itself and the bench counts do not fit | CI on 2 cores: about 165 runs and 1.4 M AC points on extracted netlists | budgets in core-minutes (the plan, section 7); coarse tune grid with bisection; seconds per AC point measured on the first extracted netlist; a test that computes the planned runs and points from the configuration and holds them to the budget | not built yet |
| DR9 | Magic RC extraction of many MiM units is not in the budget | 2,000 to 7,000 units of 100 to 200 fF: 15 to 66 minutes an extraction, three a run | units of 1 to 4 pF, at most about 200 in the filter, ratios from a fractional unit; extraction time per run in the budget table | units built: ds_mim_unit (30 x 30 um, 1.818 pF at tt, 2.040 pF at cap high: docs/study_second_review.md, Table 5) and ds_mim_array (2 x 2 in a dummy ring) pass drc, lvs, pex; the filter's unit count and its extraction time are not built yet |
| DR10 | The noise estimate is wrong, which pushes R low, C high and area over 0.3 mm2 | area row at R = 0.4 to 0.5 MOhm: about 540 pF a side | step 3 computes noise from the scaled graph at tt, ff_hot_rclow and sf_hot and picks the largest R that holds the row; the noise prediction against the noise bench (the 25 % check) | not built yet (step 3) |

## Second review of the plan

A second reading of the plan raised four cases, none simulated there. Each was run here with the
shortest simulation that answers it, on the schematic-level leg (the kit's devices straight from the
model library; designs/filter/design.toml [leg]: res_xhigh_po_0p35 W 0.35 um, L 27 um in series with
k = 2 nfet_01v8 W 0.5 um, L 10 um, gates at vctrl, body at vss, the MOS end at vcm = 0.5 V).
Command for every figure below: `python3 -m designsizer.study` (inputs tests/cases/study_second_review.toml),
run on 2026-12-23, one thread a run, at most 3 runs at once.

A note that holds for every ngspice figure of the project, signoff included: ngspice applies no model
tc1 or tc2 to a resistor whose r is an expression, and the kit's res_xhigh_po body is one, so the
simulated poly is flat over temperature (R_poly 228.7 kOhm at both -40 C and 85 C with res high,
docs/study_second_review.md, Table 5; docs/rmos_leg.md finds the same on the extracted leg). The
study's "poly TC" columns give the poly the kit's own tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6
(tnom 25 C) with a linear series resistor per leg: an estimate, not the kit as simulated.

### Case 1. k same-gate series devices are one device of length kL

The case: k triode devices with one gate and one body in series carry I = (W/L)(F(Vs) - F(Vd)), the
inner nodes cancel, so k devices of length L are one device of length kL; stacking cannot lower the
distortion at equal resistance, against the design review's DR1 figure of about -75 dB for k = 2.

Simulated (tt, then ff_hot_rclow, ss_cold_rchigh, fs_cold): a pair of legs, each from vcm +- vd/2
into an ideal virtual ground at vcm; vd a 0.3 V peak sine at 2 kHz (0.6 Vpp differential across the
legs, 0.15 V peak a side), 4 periods to settle, 8 periods at 256 fixed steps a period, FFT of the
differential current, harmonics 2 to 9; each leg at the vctrl where its small-signal R_leg is 1 MOhm.

Result (docs/study_second_review.md, Tables 1 to 4):
- R(vctrl) of 2 x L 10 against 1 x L 20: within 0.41 % at 1.8 V, 1 MOhm settings 4.0 mV apart
  (1.3846 and 1.3806 V); 3 x L 10 against 2 x L 15: 0.32 %, 2.7 mV. The inner nodes cancel to first
  order, as the case says.
- THD at tt: k = 2 (the design leg) -47.5 dB (HD3 -47.5 dB), one L 20 device -51.3 dB, one L 10
  device at its own setting -47.8 dB, 3 x L 10 -51.0 dB, 2 x L 15 -52.2 dB. k = 2 gives no gain over
  one device of the same size and is 1 to 4 dB worse than one device of the same total length in the
  BSIM4 model, which is not exactly of the F(Vs) - F(Vd) form; the DR1 figure of -75 dB is not
  reproduced. One L 20 device at ff_hot_rclow shows HD3 -76 dB beside HD5 -61 dB: a null of the third
  order, not a robust margin.
- The THD bench agrees with a second method (DC sweep of the same pair, Chebyshev series): -47.5 dB
  both, HD7 within 0.2 dB; its numeric floor with ideal legs is -170 dB.
- Levers (Table 2, worst of tt, ff_hot_rclow, ss_cold_rchigh and fs_cold, poly as simulated): poly
  share 0.15, 0.20 (design), 0.30, 0.50 give -44.2, -41.9, -40.8, -48.9 dB: not monotonic, the
  design's share sits near the worst, and only 0.5 gains much, at the price of the reach (fc_hi
  estimate at ss_hot_rchigh 9.06 kHz, the specification's fc_hi needs 12 kHz). More overdrive at
  the setting (longer total length at equal R: 2 x L 15) gives -45.6 dB and 10.63 kHz. vcm 0.4 V
  leaves the THD at equal R unchanged (-41.8 dB) and buys reach (15.34 kHz against 13.96 kHz);
  2 x L 15 at vcm 0.4 V gives -45.5 dB and 11.83 kHz (12.38 kHz with poly TC). nfet_01v8_lvt is
  worse (-40.6 dB). The cold corners govern the THD, not ff_hot_rclow.

Verdict: still open, for step 4. The rule for step 4: model k same-gate devices as one of length kL
(k changes the layout, never the element). The levers that do lower THD are the overdrive at the
10 kHz setting (longer total length at equal R) and a poly share of 0.5 or more; both are paid in
reach, and lower vcm gives back part of it. None of these single legs comes near -60 dB at the worst
corner with 12 kHz reach at ss_hot_rchigh: the best is -44.2 dB (poly share 0.15, 15.30 kHz); 2 x L 15
at vcm 0.4 V gives -45.3 dB with poly TC but reaches 12 kHz only with it. The pair measures the element; the filter's THD,
where equal legs seeing equal voltages partly cancel, is owed by step 4 with the ladder.

### Case 2. The slowest tuning corner is slow and hot

The case: at vctrl = 1.8 V the MOS part's resistance rises with temperature while the poly's falls,
so ss at 85 C with res and cap high may tune slower than the locked ss_cold_rchigh, and it is never
run; likewise ff at -40 C may distort more than the locked ff_hot_rclow.

Simulated: R_leg of the design leg at vctrl = 1.8 V (10 mV centred on vcm) with the node between
poly and MOS, and one MiM unit's capacitance by AC at 1 MHz, at all seven corners; THD of the pair
at each corner's own 1 MOhm setting and at its 10 kHz setting (R = 1 MOhm x C_tt / C).

Result (Tables 5 and 6): ss_cold_rchigh R_leg 479.2 kOhm (poly 228.7, MOS 250.5); ss_hot_rchigh
638.5 kOhm (poly 228.7, MOS 409.9). cap_mim_m3_1 at cap high: area capacitance 2.23 fF/um2 against
2.00 (+11.5 %) and the edge term dw 0.245 um against 0.150 um added to W and L, so the 30 x 30 um
unit is 2.0399 pF against 1.8180 pF, x 1.122 (+12.2 %). With
tt's 10 kHz setting at 1 MOhm, fc_hi is about 18.60 kHz at ss_cold_rchigh and 13.96 kHz at
ss_hot_rchigh (poly TC applied: R_leg 520.6 and 604.9 kOhm, fc_hi 17.12 and 14.73 kHz). THD:
ff_cold_rclow -44.1 dB (-41.7 dB with poly TC) against ff_hot_rclow -52.6 dB (-54.6 dB); the worst
corner is the locked fs_cold, -41.9 dB (-40.9 dB).

Verdict: still open. ss_hot_rchigh is the slowest corner by 25 % (14 % with poly TC) of fc_hi and
must join the reach check (the tune bench, not built yet) as a project corner beside the locked
ones; the plan's "reach at ss_cold_rchigh" and "ff_hot_rclow governs" do not hold for this leg. For
THD the locked cold corners already cover the worst case (fs_cold). Every ngspice figure misses the
poly's temperature move (the note above): the project's own checks carry the poly TC estimate.

### Case 3. The only start-up test is a supply ramp

The case: the plan tests start-up only through the thd bench's supply ramp; a bias that starts from
a ramp may still hang at zero current when vdd is already steady.

Simulated: nothing; ds_bias is not built.

The rule for the bias bench (step 2 and ds_bias): a start-up bench at every locked corner and the
project's own, in two runs: vdd steady at 1.8 V with every bias node released from the zero-current
state (uic), then vdd ramped from 0 to 1.8 V in 100 ms; fixed steps and periods, no time limit in
seconds. Both must end at the nominal bias current within its tolerance; a case with the start-up
device removed must fail both.

Verdict: not built yet.

### Case 4. vcm moves with the planned Vbe reference

The case: release 2 plans a pnp_05v5 (Vbe) reference that moves the CM by about +130 mV at -40 C; if
the filter's vcm follows it, the tuning devices lose overdrive at the cold corner of the reach.

Simulated: R_leg of the design leg at vctrl = 1.8 V at ss_cold_rchigh (and fs_cold) with vcm 0.5 V
and 0.63 V.

Result (Table 7): ss_cold_rchigh 479.2 kOhm at 0.5 V, 568.8 kOhm at 0.63 V (MOS part 250.5 to 340.1),
fc_hi -15.8 % (18.60 to 15.67 kHz); with poly TC -14.7 % (17.12 to 14.61 kHz). fs_cold: -16.9 %.

Verdict: still open (release 2). The design leg keeps 12 kHz at ss_cold_rchigh with vcm 0.63 V, but
the move takes 15 % of fc_hi: the tune bench must run with vcm at the value the reference gives at
each corner, or the filter's vcm must come from a reference flat over temperature. Its hot-side move
is not simulated.
