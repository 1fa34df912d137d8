# Design review table

The first cells are built and pass drc, lvs and pex in `signoff run signoff/filter.toml`:

| cell | contents | figure at tt |
|---|---|---|
| ds_rmos_leg | res_xhigh_po_0p35 (W 0.35 um, L 27 um) in series with two nfet_01v8 (W 0.5 um, L 10 um), gates at vctrl, in a p+ guard ring | R_leg 492.9 kOhm at vctrl 1.8 V, 1 MOhm at 1.386 V |
| ds_mim_unit | one cap_mim_m3_1, 30 x 30 um | 1.900 pF extracted, 1.818 pF by the kit's equation |
| ds_mim_array | 2 x 2 units in one ring of dummy units | 7.614 pF extracted |

The leg figures come from `make characterise` on the extracted leg (docs/rmos_leg.md) and the MiM
figures from `make mim` (docs/first_cut.md).

Step 1 is built. `make tables` sweeps nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt at the five
locked corners and our own two, at each finger width that the designs draw, into tables/, and
`make gmid-report` checks the lookups against direct ngspice runs and fails when a point lies outside
its tolerance (docs/gmid.md, run on 2026-12-24). The sized devices, drawn as the fingers that sizing
returns, land within 4.6 % of ngspice in ID, 3.4 % in gm and 3.9 % in gds at tt, ss_cold_rchigh and
ff_hot_rclow. The tables give |VGS| 0.964 V at tt and 1.105 V
at ss_cold_rchigh for the plan's PMOS pair (W/L 20/1 at 1 uA), against its 0.97 V and 1.11 V. The faults mim_spacing_cut and resistor_via_open are
planted in copies of the project and caught by drc and lvs. No row of the specification is built
yet, and signoff/pending lists each of them.

We measured the leg as a differential pair at each corner's own 1 MOhm setting
(`python3 -m designsizer.study`, schematic-level legs, 2026-12-23; tables in
docs/study_second_review.md). These are figures of one element. The design review's DR19 puts the
whole filter about 10 dB better than its element alone.

| figure | value | where |
|---|---|---|
| THD of the design leg pair at tt | -47.5 dB | Table 1 |
| worst THD over the seven corners | -41.9 dB at fs_cold (-40.9 dB with the poly TC estimate) | Table 6 |
| fc_hi estimate at ss_hot_rchigh, vctrl 1.8 V | 13.96 kHz (14.73 kHz with the poly TC estimate) | Table 5 |
| fc_hi estimate at ss_cold_rchigh, vctrl 1.8 V | 18.60 kHz (17.12 kHz with the poly TC estimate) | Table 5 |
| 2 x L 10 against 1 x L 20, R_leg | 0.41 % apart at vctrl 1.8 V, at most 5.86 % apart over the sweep below 10 MOhm | Table 3 |

## Findings of the design review

Each finding of the design review of the plan (first round DR1 to DR10, second round DR11 to
DR19, DR20 to DR22 and DR25 to DR27 of the third round, DR31 of the fourth), the test or run that
answers it, and its state. The other findings of the third and fourth rounds (DR23, DR24, DR28 to DR30
and DR32 to DR38) belong to the filter's benches and step 4 and are not in this table yet.

| finding | name | answered by | state |
|---|---|---|---|
| DR1 | One triode device per leg cannot give both 12 kHz reach and -60 dB THD | R(vctrl) of the extracted leg at every corner; the leg pair's THD; step 4's search at filter level; spec:thd | open, step 4. R(vctrl) is in docs/rmos_leg.md and the pair's THD in the study (Tables 1, 2, 6). Its fix by k devices in series is withdrawn by DR12 and its element judgement by DR19. |
| DR2 | No dynamic-range scaling: inner integrators swing 2.5 times the output | a synthesis test on node peak gains; a case with 2.6599 taken as a load resistance that must fail the cheby1 check | done in step 3. Every state is scaled so that its peak gain equals the output's, and no realisation whose state swings past the output is kept. The chosen filter's nodes swing 0.142, 0.146, 0.110 and 0.150 V a side at 0.3 V peak differential out, inside the op-amp's window at every corner with 4 mV of room at least (the output, ff_hot_rclow). tests/test_ladder.py holds the peaks, and g5 taken as a resistance fails the cheby1 check at 1.58 against 1e-6 (docs/synthesis.md, `make synthesis`, 2026-12-24). |
| DR3 | The supply-current row fails at the hot, fast corner | idd per corner from the bias spread (step 2); tail_mirror_2x in ds_fd_opamp, caught by spec:idd | partly done. `make size` prints idd of four op-amps and the reference at every corner from the reference sketch's spread (`make bias-spread`): 127.9 uA at tt and 180.2 uA at ff_hot_rclow, where four doubled tails would add 56.4 uA (docs/opamp.md, `make opamp-doc`, 2026-12-24). GBW and phase margin are sized at ss_cold_rchigh. The prediction check holds one op-amp's idd to ngspice within 2 % at every corner. tests/test_predict.py runs one op-amp with M0 at twice its width and fingers at ff_hot_rclow and holds the rise of idd to the tail current within 10 %. Open: ds_bias, the fault tail_mirror_2x and spec:idd with ds_filter. |
| DR4 | z1's sign flip cannot break the prediction check near R_Z = 1/g_m2 | the zero coded as tau_z = C_C (1/g_m2 - R_Z); the prediction check on tests/cases/ op-amps at R_Z = 0 and 2/g_m2; fault z1_sign_flipped | done. designsizer/opamp/opamp.py codes tau_z, and tau_z = 0 gives no zero. `make predict` passes on the chosen op-amp at every corner and on tests/cases/opamp_rz_0.toml and opamp_rz_2.toml at tt (differential margin 35.0 and 103.6 degrees simulated, against 72.6 for the chosen op-amp, docs/opamp.md). The fault z1_sign_flipped is a [[fault]] with command `make predict`. On a patched copy the check predicted 105.9 degrees at R_Z = 0 against 35.0 simulated and failed (`make predict`, tt, the op-amp re-sized under hsa, 2026-12-24). |
| DR5 | Searches that find no crossing void the run | may_fail on the search and fc measures; ripple over the reachable settings; bench tests with an unreachable setting; fault c2_halved caught by spec:ripple | open, ac and tune benches |
| DR6 | Power-up is never tested | the thd bench from vdd = 0 with uic and a ramp; a copy without the start-up device that fails it | open, thd bench and ds_bias |
| DR7 | The loop-gain bench cannot insert a probe into the extracted ds_filter | loop as a command bench on a copy of $SIGNOFF_NETLIST, broken at gate terminals; one comparison with a schematic-level loop run at tt | open, ds_filter |
| DR8 | The CI budget contradicts itself and the bench counts do not fit | budgets in core-minutes; a coarse tune grid with bisection; seconds per AC point measured on the first extracted netlist; a test of the planned runs and points against the budget | open, benches |
| DR9 | Magic RC extraction of many MiM units is not in the budget | units of 1 to 4 pF, at most about 200 in the filter; extraction time per run in the budget table | partly done. The 1.818 pF unit and a 2 x 2 array pass drc, lvs and pex. Step 3's filter needs 438.9 pF both sides, 246 units of the drawn 1.818 pF unit, and the kit's generator draws no MiM device over 30 um a side, so step 3 stacks cap_mim_m3_2 over cap_mim_m3_1 and keeps the unit of least area that holds 200: 29 x 29 um stacked, 3.399 pF, 132 units and 0.127 mm2 (docs/synthesis.md, `make synthesis`, 2026-12-24). Owed: the stacked unit cell and its array drawn, and the extraction time, with ds_filter. |
| DR10 | The noise estimate is wrong, which pushes R low, C high and area over 0.3 mm2 | step 3's noise from the scaled graph; the noise prediction against the noise bench | done in step 3, owed on the extracted filter. The output noise is integrated from the scaled graph with units at 4kT/R and step 2's op-amp noise, at tt, ff_hot_rclow, sf_hot, ss_hot_rchigh and ff_cold_rclow. Noise squared times capacitance differs by a factor of two among the 35 realisations, so step 3 keeps the one of least capacitance at its own noise bound: R0 1670 kOhm, set by ff_hot_rclow at 50.99 uVrms against 51.0 (60 less a 15 % margin), 438.9 pF both sides. The graph's sum agrees with ngspice's .noise of the filter bench with ideal resistors within 0.15 % at tt (tests/test_filterbench.py in `make test`). ngspice reads the kit's legs 9 to 15 % under 4kT/R (a noiseless poly body and BSIM4's channel noise at V_DS = 0), so the sizing uses 4kT/R, and a simulated noise row will read about 12 % low (docs/synthesis.md, `make filter-noise`, 2026-12-24). |
| DR11 | The cross-coupled quad buys THD with noise, and with the op-amps' noise too | step 3's noise table with each op-amp's noise injected through the admittance its input node sees; step 4's record of that admittance times R for every candidate | partly done. No quad is used. The leg is the balanced single element. Step 3's table injects each op-amp's e_n through its node's unit conductances, capacitor and 2 pF of input capacitance: 16.6 to 23.2 uVrms of the total at the five noise corners (docs/synthesis.md, `make synthesis`, 2026-12-24). Owed: step 4's record for every candidate element. |
| DR12 | k same-gate devices in series are one device of length kL | the study's case 1 (Tables 1 and 3) | done. R(vctrl) of 2 x L 10 and 1 x L 20 agree within 0.41 % at 1.8 V and 5.86 % over the sweep. Step 4 models k devices as one of length kL. |
| DR13 | The slowest tuning corner, ss at 85 C, was never run | ss_hot_rchigh and ff_cold_rclow in signoff/filter.toml, which holds every specification row at them once the tune and thd benches exist; `make crossings` | open, tune and thd benches, step 4. Both corners are [[corner]] entries of signoff/filter.toml and run in `make characterise` and the study (Table 5). |
| DR14 | A supply ramp is the only start-up test, and it can start a faulty bias | the bias cell's own start-up bench at every corner, vdd steady and a 100 ms ramp; a copy without the start-up device that fails both | open, ds_bias (the rule stands in the pending row of ds_bias) |
| DR15 | The filter is signed off at a VCM that release 2's reference will not hold | the crossings table at both ends of the +-30 mV band; release 2's reference bench | open, `make crossings` and release 2. The study measured -15.8 % of fc_hi at ss_cold_rchigh for vcm 0.63 V (Table 7). |
| DR16 | The simulated poly has no temperature coefficient | the poly TC estimate beside every simulated figure of step 4 and the crossings | partly done. The study carries it in every table. Step 4 and the crossings owe it. |
| DR17 | A quad's gate voltages cannot come from a divider and a threshold replica | nothing while no quad is used | done, no quad is used |
| DR18 | The plan's poly TC estimate dropped part of the kit's coefficient | study.poly_tc reads tc1 = -1.47e-3 - 5e-7 rs and tc2 from the kit's model file (tests/test_study.py) | done for the study, whose factors are 0.8615 at sf_hot and 1.1720 at fs_cold. Step 4 and the crossings must use the same routine. |
| DR19 | One element measured alone misjudges the filter's THD by about 10 dB | step 4's map at filter level, with ideal op-amps first and then the step 2 op-amp | open, step 4. Step 3's filter bench (benches/filter_ideal_opamp.spice, ideal op-amps, kit legs in every unit) finds the vctrl for 10 kHz and runs a coherent THD at 2 kHz at every corner. With the first-cut leg at the chosen 1670 kOhm it gives -35.3 dB (ff_cold_rclow) to -46.5 dB (ss_hot_rchigh) (`make filter-bench`, 2026-12-24), so step 4 must choose the element for this unit level or move R0. |
| DR20 | The op-amp's bandwidth raises the passband ripple to 1.8 to 2.1 dB | the integrator's phase error with and without the lead resistor at 8, 10 and 12 kHz at every corner (`make phase`); the lead resistor sized by step 3 with the filter's elements; ripple with the real op-amp at every corner and setting | partly done. `make phase` measured -0.71 to -1.37 degrees at 10 kHz without the lead, the op-amp's share, within 5 % of -f/(beta GBW) at tt, and -0.53 to -1.04 degrees with 220 ns in the lossy integrator of [opamp_load], where R_F takes back part of the lead's phase (docs/opamp.md, `make opamp-doc`, 2026-12-24). The prediction load carries the lead. Owed by step 3: the resistor sized with the filter's own elements, then the ripple at every corner. |
| DR21 | The CMFB's sense pairs turn the output swing into HD3 | the output CM ripple at 2f under 0.6 Vpp and the THD of one lossy integrator of unit legs, against a bench copy with an ideal CM average, at every corner (`make linearity`, gated in `make test`) | done for the op-amp. Both CMFB loops sense the average at cms through 5 MOhm res_xhigh_po parts with 0.52 pF MiMs across them. The 2f ripple fell from 1.1 to 7.0 mVpp (the old op-amp in the same benches) to 1.1 to 5.1 uVpp, and the THD lies within 0.27 dB of the ideal average at every corner, 0.9 to 14.3 dB better than the old op-amp's (docs/opamp.md, `make opamp-doc`, 2026-12-24). Owed: the filter's THD at every corner (spec:thd). |
| DR22 | ngspice picks the wrong model bin for every multi-finger device | ngbehavior=hsa in spice.run's run-folder .spiceinit and in signoff/filter.toml's [spice] init; tests/test_spice.py holds nfet_01v8 L 1 um W 5 um nf 3 to three single fingers within 1 %; tables at the finger widths drawn, with multi-finger points in `make gmid-report`; the op-amp re-sized and re-predicted | done. Without hsa that device stops ngspice, with it the two agree within 1 % (`make test`, 2026-12-24). `make tables` swept 84 tables, each device at 10 um and the narrower widths the op-amp, bias and tuning unit draw (docs/gmid.md), and sizing returns whole fingers of a tabled width. The multi-finger points of `make gmid-report` also found that the kit's process corners move the threshold in proportion to the instance's whole W and L: eight 0.5 um fingers missed ID by +9.5 % at ff_hot_rclow until `gmid.drawn` applied the kit's own delvto of the drawn device. With it every point passes (36 check points, 234 interpolation points, 2026-12-24). `make size` re-sized ds_fd_opamp on tabled fingers (PMOS mirror gm/ID 13, cascode 19), and `make predict` passes all 9 rows: GBW +10 to +14 %, PM diff within 4 %, PM cm within 8 % (19 % for the R_Z = 0 case), noise within 3 %, idd within 2 %, nodes within 11 mV (docs/opamp.md, 2026-12-24). |
| DR25 | The CM return ratio starts negative at the top of the vcm band and at low supply | both loops and a CM step at every corner at vcm +-30 mV and vdd 1.62 and 1.98 V (`make cm-loop`, gated in `make test`); a negative return ratio reported as a right-half-plane open-loop pole and judged by the step | partly done. The tail cascode M3 went to L 2 um at gm/ID 16 with its body at its source, after the return ratio had started negative at tt with L 1 um. It is now positive at both ends of the vcm band at every corner, and at vdd 1.98 V. At vdd 1.62 V it starts negative at tt, ss_cold_rchigh, sf_hot, fs_cold and ff_cold_rclow, where the sense pairs' tails leave saturation, and the CM step settles in 5.0 to 8.4 us at each of them (docs/opamp.md, `make opamp-doc`, 2026-12-24). The case is listed. The specification's corners are at 1.8 V. |
| DR26 | Large averaging resistors put a pole in the CM loop | PM_cm at every corner, at the band ends and the supply crossings with the network in place; the network's zero and pole in the model | done for the op-amp. A 0.52 pF MiM across each 5 MOhm part gives a zero at 61 kHz and a pole at 25 kHz with the sense gates. PM_cm is 64.5 to 71.0 degrees at the seven corners in `make predict` (the model within 1 %) and at least 60.3 degrees over the vcm band and the supply (`make cm-loop`, 2026-12-24). |
| DR27 | The phase-lead resistor costs 8 to 17 degrees of differential margin | the prediction load with the lead resistor, C_F 13 pF and 2 pF at the virtual ground besides M1's gate; R_Z at 1.3/g_m2 | done for the op-amp, owed on the extracted filter. PM_diff is 65.0 to 75.8 degrees at the seven corners in `make predict` (the model within 1 %), and 64.6 to 77.4 degrees over the vcm band and the supply in `make cm-loop` (2026-12-24). |
| DR31 | A failed set-up skips every test, and CI passes | .ci/run runs the README's test command as one command (`bash -c 'bash .ci/setup && make test'`), so that either part's failure ends CI. tests/test_ci.py runs .ci/run's own lines up to its main job in a copy of the set-up files, with fake make, apt-get and python3 first on PATH | done. With a set-up that exits 1, and with .ci/setup whose pip refuses the install (externally-managed-environment), the test step exits non-zero and make test does not run. A set-up and make test that pass give exit 0, and a make test that fails gives a non-zero exit. The same lines with the bare && list go on past a failed set-up and exit 0, as the review found. .ci/setup ends a refused pip in one line on stderr, and pytest is in the test group of pyproject.toml, no longer a run-time dependency (`python3 -m pytest -q tests/test_ci.py`, 10 passed, 2026-12-24). A copy of .ci/run with the machine's Debian python3 3.13, which refuses pip install, exited 1 before make test (2026-12-24). |

## Second review of the plan

The second reading of the plan raised four cases. We ran each with the shortest simulation that
answers it, on the schematic-level design leg with its MOS end at vcm 0.5 V. Every figure below is
from `python3 -m designsizer.study` on 2026-12-23 (inputs tests/cases/study_second_review.toml),
and the table numbers refer to docs/study_second_review.md.

### Case 1. k same-gate series devices are one device of length kL

The case says that the inner nodes of k devices with one gate and one body cancel, so stacking
cannot lower the distortion at equal resistance. We confirm it. Two devices of L 10 um and one of
L 20 um give R(vctrl) within 0.41 % at 1.8 V and 5.86 % over the sweep, with 1 MOhm settings 4.0 mV
apart. Three devices of L 10 um and two of L 15 um agree within 0.32 % at 1.8 V.

| leg | THD at tt (dB) | worst THD over tt, ff_hot_rclow, ss_cold_rchigh, fs_cold (dB) | fc_hi at ss_hot_rchigh (kHz) |
|---|---|---|---|
| 2 x L 10 (design) | -47.5 | -41.9 (fs_cold) | 13.96 |
| 1 x L 20 | -51.3 | -42.9 (fs_cold) | 14.07 |
| 2 x L 15 | -52.2 | -45.6 (fs_cold) | 10.63 |
| 2 x L 15, vcm 0.4 V | -52.1 | -45.5 (fs_cold) | 11.83 |
| poly share 0.15 | -50.4 | -44.2 (ss_cold_rchigh) | 15.30 |
| poly share 0.50 | -56.2 | -48.9 (fs_cold) | 9.06 |

The THD bench agrees with a second method (a DC sweep of the same pair fitted with a Chebyshev
series) at -47.5 dB, and its floor with ideal legs is -170 dB (Table 4). The design review's figure
of about -75 dB for k = 2 is not reproduced. One L 20 um device shows HD3 -76.4 dB beside HD5 -61.0 dB
at ff_hot_rclow (Table 8). That is a null of the third order at one corner, not a margin, because
the same device gives -42.9 dB at fs_cold.

Verdict: the rule is settled (DR12), and the element stays open for step 4. No single leg here comes
near -60 dB at its worst corner with 12 kHz of reach at ss_hot_rchigh. The levers that lower THD
(more overdrive at the setting, a larger poly share) cost reach, and a lower vcm gives part of it
back. The filter's own THD, where matched units partly cancel, is step 4's to measure.

### Case 2. The slowest tuning corner is slow and hot

At vctrl 1.8 V the MOS part of the leg rises with temperature while the simulated poly stays put,
so ss at 85 C with res and cap high tunes slowest.

| corner | R_leg at 1.8 V (kOhm) | R_poly (kOhm) | R_mos (kOhm) | fc_hi (kHz) | fc_hi with poly TC (kHz) |
|---|---|---|---|---|---|
| ss_cold_rchigh | 479.2 | 228.7 | 250.5 | 18.60 | 17.12 |
| ss_hot_rchigh | 638.5 | 228.7 | 409.9 | 13.96 | 14.73 |

The MiM unit is 2.040 pF at cap high against 1.818 pF at tt (+12.2 %). For THD the worst corner
is the locked fs_cold (-41.9 dB), and ff_cold_rclow gives -44.1 dB against -52.6 dB at
ff_hot_rclow (Table 6).

Verdict: open until the tune bench runs. ss_hot_rchigh is the slowest corner for reach by 25 % of
fc_hi (14 % with the poly TC estimate), so it joins the sign-off as a project corner beside the
locked ones, with ff_cold_rclow. Step 4 judges reach, THD and noise at every locked and project
corner, at both ends of the vcm band, with and without the poly TC estimate. The same rule stands
in the pending row of step 4.

### Case 3. The only start-up test is a supply ramp

Nothing was simulated, because ds_bias is not built. The bias cell gets a start-up bench at every
locked and project corner in two runs. In the first, vdd is steady at 1.8 V and every bias node is
released from the zero-current state (uic). In the second, vdd ramps from 0 to 1.8 V in 100 ms.
Both must end at the nominal bias current within its tolerance, and a copy without the start-up
device must fail both.

Verdict: not built yet (DR14).

### Case 4. vcm moves with the planned Vbe reference

A bare Vbe reference moves vcm by about +130 mV at -40 C, which takes overdrive from the tuning
devices at the cold corners.

| corner | R_leg at vcm 0.5 V (kOhm) | R_leg at vcm 0.63 V (kOhm) | fc_hi change | with poly TC |
|---|---|---|---|---|
| ss_cold_rchigh | 479.2 | 568.8 | -15.8 % | -14.7 % |
| fs_cold | 433.1 | 521.2 | -16.9 % | -15.9 % |

Verdict: open for release 2 (DR15). The filter is designed for a band of +-30 mV around its vcm,
and release 2's reference must hold vcm inside that band at every corner.

## The simulated poly and its temperature

ngspice applies no model tc1 or tc2 to a resistor whose value is an expression. The kit's combined
models (libs.tech/combined/sky130.lib.spice), which signoff and the project load, write the
res_xhigh_po body that way, so with them the simulated poly is flat over temperature (R_poly
228.7 kOhm at -40 C and at 85 C with res high, Table 5). The kit's older ngspice library
(libs.tech/ngspice) does move the poly, by +11.0 % at -40 C and -7.6 % at 85 C for the same
device according to the design review (DR16). Where this note and the study quote a figure "with
poly TC", a linear series resistor gives the poly the kit's own coefficients at the corner's
temperature. That is an estimate beside the simulated figure, never a replacement for it.

## Test misses

One test is marked as expected to fail, strictly, as a listed miss of the simulator rather than of
the project: tests/test_filternoise.py::test_tt_leg_total_is_4kt_over_r. ngspice reads the unit
leg's short-circuit noise 11.4 % under 4kT/R at tt (9.2 to 15.0 % over the noise corners), because
the kit's poly body is a noiseless behavioural source and BSIM4's channel noise (tnoimod 1) reads
the triode devices under 4kT g_ds at V_DS = 0 (`make filter-noise`, 2026-12-24). Step 3 sizes with 4kT/R. Every other test
passes (`make test` in `.ci/run` on a clean clone beside the lock, 2280 passed and 1 expected failure, 2026-12-24), and none is skipped.
