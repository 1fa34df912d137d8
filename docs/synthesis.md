# Filter synthesis (step 3)

The filter is a fourth-order leapfrog low-pass built from the doubly terminated 1 dB Chebyshev
ladder, as in the reference paper's section 4. Every state of the ladder becomes a fully
differential integrator, each resistor is a whole number of equal unit legs in parallel, and a sign
inversion is a crossing of the differential wires. `make size` runs step 3 after the op-amp's
sizing (`make synthesis` runs it alone). It chooses the realisation and the unit level R0 and
writes the record designs/filter/filter.toml, which the benches read.

Figures below come from `python3 -m designsizer.cli synthesis` (the same as `make synthesis`),
`make filter-bench` and `make filter-noise` at the corners named, and from the tests that `make test`
runs where a test is named, all run on 2026-12-24.

## Prototype

The g-values are computed in closed form for any order from 3 to 7 and ripple from 0.1 to 3 dB,
not copied from a table. For order 4 and 1 dB they are 2.0991, 1.0644, 2.8311, 0.7892 and
g5 = 2.6597. In the shunt-C-first form an even order ends in a series inductor, so g5 is the load's
conductance and R_L = 0.3760 R_S. Taking 2.6597 as a load resistance gives a filter 1.58 (relative
error) away from cheby1, and the check below refuses it.

The specification's fc is the -3 dB cutoff. scipy.signal.cheby1 takes the ripple-band edge, which
lies lower by the ratio cosh(acosh(1/eps)/n) = 1.0530 for order 4 and 1 dB. The 10 kHz filter has
its edge at 9496.7 Hz.

| check | grid | tolerance | result |
|---|---|---|---|
| the ladder's graph with ideal integrators against cheby1, complex response over its DC value | 2001 log points, 0.01 to 10 times the edge | 1e-6 relative | 1.7e-15, and within the tolerance at every order from 3 to 7 with 0.1, 0.5, 1, 2 and 3 dB (tests/test_ladder.py) |
| the same with g5 taken as a resistance | same | must fail | 1.58 |
| the whole-unit realisation's gain against cheby1's, each about its own peak | 2001 log points | 0.05 dB | 0.0051 dB |
| the realisation's passband peak against 0 dB | 2001 log points | 0.25 dB | -0.177 dB |

## Scaling and whole units

Every state is scaled so that its peak gain equals the output's (DR2), and the gain that a 0 dB
peak needs goes into the input resistor. The ladder's own peak is -10.27 dB, which is
sqrt(R_L/R_S)/2 for a doubly terminated ladder. Exact scaling would need fractional units, so each row of
the graph is searched in whole counts of 1 to 8 units near the ideally scaled ratio. The
capacitors then take the rest: log C holds the ladder's n + 1 invariants (the two end losses and
the loop products of neighbouring integrators) in the least-squares sense. A set of counts is kept
when its loop products hold the load ratio within 0.5 %, its input count puts the peak within
0.25 dB of 0 dB, no state swings past the output, and its shape holds cheby1's within 0.05 dB. For
the design 35 sets pass.

The sets inside the load-ratio window are found by splitting the rows in two halves, and a set is
dropped before the full checks only when its predicted peaks fail the gain or swing check everywhere
inside their bounds. For the design 553 sets lie in the window and 35 pass the screen, the same 35
that pass every check. One search checks at most 2500 sets in full (ladder.EXAMINED_MAX). Order 6 at
1 dB checks 1910. The full list of order 7 at 1 dB would need 25968, so its synthesis stops with one
line that gives the count, while its realisation of least capacitance is settled after a few checks
(tests/test_ladder.py holds both orders to the swing, gain and cheby1 checks).

The unit level and the choice among them follow from noise (DR10). The output noise of units of R0
grows as R0 at a fixed cutoff, while the capacitance falls as 1/R0, so noise squared times
capacitance is a property of the realisation, and it differs among the 35 sets: at the noise bound
the chosen set needs 438.9 pF, the set of least capacitance at equal R0 823.8 pF. Step 3
therefore finds each set's largest R0 that holds the noise limit at the five noise corners, and
keeps the set of least capacitance at that R0. R0 is rounded down to 10 kOhm and capped at
r0_max_kohm (2 MOhm), the highest level the tuning leg is drawn for.

| capacitance, both sides (pF) | R0 (kOhm) | set by | units a side | counts |
|---:|---:|---|---:|---|
| 438.9 | 1670 | ff_hot_rclow | 30 | y1 +4in -3y1 -5y2; y2 +4y1 -5y3; y3 +3y2 -2y4; y4 +3y3 -1y4 (chosen) |
| 475.1 | 2000 | the cap | 40 | y1 +4in -4y1 -5y2; y2 +6y1 -5y3; y3 +3y2 -2y4; y4 +8y3 -3y4 |
| 489.6 | 1720 | ff_hot_rclow | 35 | y1 +5in -5y1 -6y2; y2 +4y1 -3y3; y3 +3y2 -2y4; y4 +5y3 -2y4 |
| 823.8 | 800 | ff_hot_rclow | 33 | y1 +5in -4y1 -8y2; y2 +1y1 -1y3; y3 +2y2 -1y4; y4 +8y3 -3y4 (least capacitance at equal R0) |

The chosen filter:

| integrator | C a side (pF) | sources (units a side, sign) |
|---|---:|---|
| y1 | 63.23 | +4 from the input, -3 from y1 (its loss), -5 from y2 |
| y2 | 71.14 | +4 from y1, -5 from y3 |
| y3 | 64.03 | +3 from y2, -2 from y4 |
| y4 (output) | 21.08 | +3 from y3, -1 from y4 (its loss) |

## Node swings

At 0.3 V peak differential out the outputs swing 0.142, 0.146, 0.110 and 0.150 V a side (y1 to
y4). Each corner's window is the swing about vcm at which the op-amp's output stage keeps step 2's
saturation margin, at the worse end of the vcm band and with the CM excursion allowance.

| corner | window (V) | least room (mV) | at |
|---|---:|---:|---|
| tt | 0.185 | +35 | y4 |
| ss_cold_rchigh | 0.215 | +65 | y4 |
| ff_hot_rclow | 0.154 | +4 | y4 |
| sf_hot | 0.161 | +11 | y4 |
| fs_cold | 0.212 | +62 | y4 |
| ss_hot_rchigh | 0.165 | +15 | y4 |
| ff_cold_rclow | 0.208 | +58 | y4 |

The tightest node is the output itself, which the specification fixes, at ff_hot_rclow.

## Noise

The differential output noise is integrated from 100 Hz to 10 kHz from the graph's transfer
functions at tt, ff_hot_rclow, sf_hot, ss_hot_rchigh and ff_cold_rclow, each at its own 10 kHz
setting (capacitors at the corner's MiM level, units at R0 C_nom/C_corner). Every unit feeds its
virtual ground a current of 4kT/R. Each op-amp's input-referred noise from step 2's model is
injected as e_n times the admittance that its input node sees: the node's unit conductances, its
capacitor and 2 pF of input capacitance (DR11). The limit is the specification's 60 uVrms less the
design's noise margin of 15 %, so 51.0 uVrms.

| corner | unit (kOhm) | C/C_nom | units | op-amp y1 | y2 | y3 | y4 | op-amps | total (uVrms) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 1670.0 | 1.0000 | 39.45 | 11.76 | 11.06 | 10.03 | 7.39 | 20.39 | 44.41 |
| ff_hot_rclow | 1888.3 | 0.8844 | 45.82 | 12.98 | 12.05 | 10.99 | 8.10 | 22.36 | 50.99 |
| sf_hot | 1670.0 | 1.0000 | 43.09 | 12.69 | 11.95 | 10.83 | 7.99 | 22.02 | 48.39 |
| ss_hot_rchigh | 1488.4 | 1.1220 | 40.68 | 13.30 | 12.60 | 11.39 | 8.40 | 23.15 | 46.81 |
| ff_cold_rclow | 1888.3 | 0.8844 | 36.97 | 9.60 | 8.94 | 8.15 | 6.00 | 16.57 | 40.51 |

The largest R0 that holds the limit is 2342.4 kOhm at tt, 1671.0 at ff_hot_rclow, 1902.0 at sf_hot,
2082.1 at ss_hot_rchigh and 2838.6 at ff_cold_rclow.

The unit's noise is taken as 4kT/R, the figure of a passive resistance in equilibrium, which a leg
with no DC voltage across its triode devices is. ngspice reads less, for two reasons found in
`make filter-noise`. It turns the kit's poly body, whose value is an expression of its own
voltage, into a noiseless behavioural source, and its BSIM4 channel noise (tnoimod 1) reads the
triode devices under 4kT g_ds at V_DS = 0. `make filter-noise` searches the leg's vctrl for
each corner's unit and runs its .noise. Its reading falls 9.2 % (ss_hot_rchigh) to 15.0 %
(ff_cold_rclow) short of 4kT/R, 11.4 % at tt, and it gives no flicker noise at V_DS = 0. The check
fails only where ngspice reads more than the figure used, which would make the sizing optimistic.
In `make filter-bench` at tt the whole filter of legs reads 34.66 uVrms in ngspice, against 39.42
for ideal resistors of the same value, which give exactly 4kT/R. So a noise row simulated by ngspice, signoff's included, will read about 12 %
low for these legs. We size with 4kT/R.

Two second computations hold the noise sum, both in `make test`. The filter bench with ideal
1670 kOhm resistors gives 39.389 uVrms in ngspice's own .noise integral at tt against 39.450 from the
graph (0.15 %, tests/test_filterbench.py), and the closed form of filterbench.hand_noise_psd matches
the graph's PSD to 1e-9 (tests/test_synthesis.py).

## MiM units

`make synthesis` plans the capacitors in MiM units (2026-12-24, nominal cap level). The kit's Magic
generator draws cap_mim_m3_1 and cap_mim_m3_2 at most 30 um a side (wmax and lmax of their defaults
in the kit's sky130A.tcl, read by pdk.mim_side_max_um), and the drawn unit ds_mim_unit, one
cap_mim_m3_1 of 30 x 30 um (1.818 pF), would need 246 units for the filter, past the 200 that DR9
allows for extraction. No single device the kit draws holds the filter in 200 units, so step 3 takes
the plan's second lever (DR10): a unit of cap_mim_m3_2 stacked over cap_mim_m3_1 in one footprint,
the two in parallel. The kit's models give the two devices the same value at every cap level, so a
stacked unit is twice the hand value of one. Among square units of whole microns up to 30 um, single
or stacked, of 1 to 4 pF and at most 200 units, step 3 keeps the one of least drawn area at a 2 um
gap: 29 x 29 um stacked (3.399 pF), 18, 20, 18 and 6 whole units a side plus one fractional unit each
(2.047, 3.162, 2.845 and 0.682 pF), 132 units in all and 0.127 mm2 drawn. The stacked units between
24 and 30 um lie within 3 % of that area (24 um: 194 units, 0.131 mm2). The unit cells are redrawn
as that stack with the filter's layout, whose two contacts must not cross (the kit's rule cap2m.8).

## The filter bench

benches/filter_ideal_opamp.spice is written by `make filter-bench-deck` from the
record. Each op-amp is a pair of ideal VCVS of gain 1e6, every resistor is its units repeated (no
multiplier), and the bench runs either with ideal resistors of R0 or with the kit's leg in every
unit. Step 4 searches with it.

The two VCVS of a pair drive their outputs from vcm with opposite signs, so every output CM of the
bench is vcm whatever the inputs. The ideal bench therefore has no CM figure. The output CM is
judged in the benches with the real op-amp (`make predict`, `make linearity` and `make cm-loop`).

With ideal units at all seven corners, v_out/v_in at 1, 5, 9.5, 10 and 15 kHz lies within 1.4e-5 of
the computed response, all of it the ideal op-amps' finite gain (limit 1e-4), and each integrator's
output at 5 kHz within 5.8e-6. A test doubles each of the four capacitors in turn, and the compare
fails each by more than 0.1. The THD floor of the ideal bench is -147 dB.

With legs, the vctrl for a 10 kHz cutoff is found by bisection from the leg's own search, and a
coherent THD run at 2 kHz and 0.3 V peak differential follows. The legs are the first cut of
docs/rmos_leg.md (res_xhigh_po 27 um and nfet_01v8 2 x L 10 um, W 0.5 um).

| corner | vctrl (V) | fc (kHz) | THD (dB) | noise in ngspice (uVrms) |
|---|---:|---:|---:|---:|
| tt | 1.1313 | 10.001 | -42.02 | 34.66 |
| ss_cold_rchigh | 1.1775 | 10.000 | -43.00 | 29.97 |
| ff_hot_rclow | 1.0886 | 10.000 | -40.68 | 38.43 |
| sf_hot | 1.0866 | 10.000 | -43.23 | 38.13 |
| fs_cold | 1.1843 | 10.001 | -38.92 | 30.16 |
| ss_hot_rchigh | 1.1681 | 10.000 | -46.45 | 37.83 |
| ff_cold_rclow | 1.1132 | 10.000 | -35.28 | 30.35 |

At 1670 kOhm the first-cut leg sits 0.1 to 0.2 V lower in vctrl than at 1 MOhm, and the filter's
THD is 35 to 46 dB down, far from the specification's -60 dB. Before step 3 chose R0 by noise, the same bench at 1 MOhm with
the realisation of least capacitance at equal R0 (33 units a side) gave -61.2 dB at tt and -54.4 dB
at ff_cold_rclow (`python3 -m designsizer.filterbench ss_hot_rchigh ff_cold_rclow fs_cold`, an earlier
commit of this issue, 2026-12-24). Noise and capacitance push R0 up, and this leg's linearity
pushes it down. Step 4 chooses the element for this unit level or moves R0, with the whole filter
judged at every corner (DR19).

## The reference paper's capacitors

The reference paper's section 5 gives C1 to C4 of 15.576, 23.195, 17.168 and 12.758 pF for 138 kHz
at 100 kOhm. At the same cutoff and unit, taken as the -3 dB point, the plain prototype (one unit a
resistor, no scaling) gives 25.49, 12.93, 34.38 and 9.58 pF, and our realisation 76.51, 86.09, 77.48
and 25.50 pF, because its resistors are several units in parallel. The architecture notes' 24.2,
12.3, 32.7 and 9.1 pF take 138 kHz as the ripple edge. The paper's realisation differs from both,
and nothing here is tuned to it.

## Timing

`make synthesis` for the design's order 4 took 5.27 to 6.68 s, median 5.52 s, over seven whole-process
runs after one warm-up on a machine with a load of about 0.7 (8 cores, 2026-12-24). That is over
the 5 s budget. Runs of the same code on an otherwise idle machine gave a median of 4.54 s (4.46 to 4.81 s,
nine runs), and the code before the speed-up took 10.8 to 12.3 s when paired with it run by run
(ratio 0.46). About half of the time reads the 35 gm/ID tables of the op-amp's five devices at the
seven corners, and the import of scipy.signal, whose cheby1 the checks compare against, takes about
0.9 s. The noise bound of a set is one graph solve, since with units at 4kT/R the noise power is a
quadratic in the unit resistance. `make filter-bench` runs seven corners in 29 to 37 s on three
ngspice processes, and `make filter-noise` five corners in 5 s on two (runs of an earlier commit).
