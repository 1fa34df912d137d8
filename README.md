# designsizer

designsizer is a Python sizing tool and the SKY130 analog blocks that it sizes, at 1.8 V: first a
fully differential fourth-order Chebyshev R-MOSFET-C low-pass (1 dB ripple, 0 dB gain, cutoff
tunable around 10 kHz), the anti-alias filter after a neural amplifier; next an AC-coupled neural LNA.
It sizes from equations and gm/ID tables, draws schematics, benches and layout, and checks itself in
ngspice and with `signoff`.

## Two commands

On a fresh machine, from a clone of this repository (as root, with PDK_ROOT naming the kit folder):

    bash .ci/setup && make         # the main job: every layout and netlist from source, then signoff run signoff/filter.toml
    bash .ci/setup && make test    # the tests

`.ci/setup` installs the Debian packages and the Python packages of pyproject.toml with its test
group (pytest), and checks that the tools the project needs are on PATH: Magic, Netgen, KLayout,
ngspice, the sky130A kit under PDK_ROOT, and `signoff`, the project's sign-off tool. A Python that
refuses `pip install` (an externally managed one) stops the set-up with one line, and a virtual
environment's python3 first on PATH avoids it. `signoff run signoff/filter.toml` prints a
verdict as its last line; only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list, signoff/pending, which CI prints: it is not a sign-off.

## The flow (Make targets)

| target | what it does |
|---|---|
| `make lock` | copies the locked specification into signoff/ (the pending list is the project's own) |
| `make tables` | step 1: gm/ID sweeps of nfet_01v8, pfet_01v8 and their lvt forms at every corner and at each finger width the designs draw into tables/ (one xz text file a device, width and corner, recorded with its sha256 in tables/sweep.toml); it prints a line a table and its own time, against a budget of 15 minutes on 8 cores |
| `make gmid-report` | the tables' gate: the second-simulation check at multi-finger points, the interpolation error at every width and the kit's Vth method, then headroom tables and plots in docs/gmid.md; it fails when any point lies outside its tolerance, and prints the time of a lookup of 1000 points against its budget of 1 s |
| `make bias-spread` | the reference sketch's current at every corner (benches/bias_spread.spice) into designs/filter/bias_spread.toml |
| `make size` | step 2: the op-amp sized from the tables, its vcm from the headroom check and its equation model, into designs/filter/sizes.toml; then step 3 (below) |
| `make synthesis` | step 3 alone: the 1 dB Chebyshev ladder's leapfrog graph, scaled and realised in whole unit legs, checked against scipy.signal.cheby1; the realisation of least capacitance at its own noise bound, its unit level R0 and MiM unit, into designs/filter/filter.toml (docs/synthesis.md) |
| `make filter-bench-deck` | benches/filter_ideal_opamp.spice from designs/filter/filter.toml |
| `make filter-bench` | the filter with ideal op-amps at every corner (benches/filter_ideal_opamp.spice, written by `make filter-bench-deck`): AC against the synthesis, then kit legs in every unit with the vctrl for 10 kHz, THD at 2 kHz and noise |
| `make filter-noise` | the unit leg's .noise at the five noise corners against 4kT/R, and the filter's noise with it |
| `make predict` | the prediction check: the op-amp model's GBW, phase margins, noise and its device groups, idd and its mirrored branches, and node voltages against ngspice, for the chosen op-amp at every corner and the cases tests/cases/opamp_*.toml (it refuses to run without the cases at R_Z = 0 and 2/g_m2) |
| `make linearity` | the op-amp's output CM ripple at 2f and CM excursion under a 0.6 Vpp swing, and the THD of an integrator of unit legs against a bench copy with an ideal CM average, at every corner; it fails a corner more than 1 dB from that reference or past the excursion allowance |
| `make cm-loop` | both loops and a CM step at every corner, at the two ends of the vcm band and at vdd 1.62 and 1.98 V; a negative CM return ratio (a right-half-plane open-loop pole) is reported and judged by the step |
| `make phase` | the loaded integrator's phase error at 8, 10 and 12 kHz at every corner, with and without the lead resistor |
| `make pole-fit` | poles and zeros of a rational fit of the simulated op-amp beside the model's (reference points, no pass mark) |
| `make opamp-doc` | the prediction, linearity, CM loop and phase checks and the pole fit, then docs/opamp.md; it prints the seconds of each check |
| `make netlists` | step 5: the cells' SPICE schematics from designs/filter/design.toml and sizes.toml into build/cells |
| `make layout` | step 6: Magic writes each device with the kit's generators (layout/devices.tcl); KLayout Python (designsizer/layout/place.py) places, wires and labels them: build/gds/CELL.gds |
| `make extract` | `signoff extract`: flat extracted netlists in build/extracted |
| `make characterise` | R_leg(vctrl) of the extracted leg at every corner: docs/rmos_leg.md |
| `make mim` | the extracted MiM unit and array against the hand value at tt and the two RC extremes, printed as the table of docs/first_cut.md |
| `make study` | the second review's shortest simulations of schematic-level legs: docs/study_second_review.md |
| `make layout-views` | PNG views of the layouts: docs/layout/CELL.png |
| `make signoff` | `signoff run signoff/filter.toml` (DRC, LVS, PEX, specification, rebuilt views) |
| `make test` | `make extract` first (`make layout` and `make netlists`, then `signoff extract` of ds_rmos_leg, ds_mim_unit and ds_mim_array), then `python3 -m pytest -q` |

Every target runs `python3 -m designsizer.cli` except these: `make lock` (rsync), `make extract` and
`make signoff` (`signoff`), `make study` (`python3 -m designsizer.studies.study`), `make test`
(pytest), `make clean` (rm) and `make all` (`make signoff`). The command line exits 0 when the step
passed, 1 when a check ran and failed, and 2 with one line on stderr naming the cause when the run
could not start or finish (a garbled or missing input, a missing tool, a file that cannot be written).
The project's corners are the locked ones of signoff/filter.limits.toml and its own [[corner]] entries
in signoff/filter.toml (ss_hot_rchigh and ff_cold_rclow), read in one place, and every TOML input
refuses a key it does not know.

Every generated record (tables/sweep.toml, designs/filter/bias_spread.toml, sizes.toml and filter.toml)
holds an [inputs] table with the sha256 of each file it was made from and of the corners, and its
reader refuses it in one line naming the target to run once one of them has changed. A new cell or
fault in signoff/filter.toml leaves the records alone, because they follow its corners only. Records
are written to a temporary file and renamed, so an interrupted target leaves the old record whole.
tables/sweep.toml also names the model library (libs.tech/combined/sky130.lib.spice), and tables
swept with another library are refused.

A target that runs many ngspice jobs prints one line a corner or run as it finishes: the corner (with
the case or condition), a headline figure and its seconds. The generated documents keep no time, so
that a rerun that changes no figure leaves docs/ as it was. A document is rewritten only when more
than its dates changed, and a plot or layout view only when its pixels changed. A time budget is
measured on the whole command over several runs (for example with `/usr/bin/time -v`).

## The package

designsizer/ holds one subpackage a block, and a block imports only the blocks below it
(tests/test_imports.py holds the order). designsizer/cli.py, on top, is the command line of every target.

| subpackage | modules |
|---|---|
| kit | the kit and its corners (pdk), the ngspice runner (spice), the gm/ID tables and their report (gmid, gmidreport), the design record (design), the tuning leg's settings and R(vctrl) crossing (tuning), generated records and their inputs (records), the writing of generated documents and plots (publish), the progress lines of long runs (progress) |
| opamp | step 2: sizing (opamp), the reference sketch (bias), the prediction check (predict), the pole fit (polefit), the CM loop, phase and linearity checks (cmloop, phase, linearity), the op-amp's schematic (schematic) and docs/opamp.md (opampdoc) |
| filter | step 3: the ladder (ladder), the realisation (synthesis), the graph's noise (graphnoise), the extracted leg and MiM (legchar, mimchar), the filter benches (filterbench, filternoise), the cells' schematics (schematic) |
| layout | step 6: the Magic device list (magic), placement and wiring (place), the cells (cells), PNG views (view) |
| studies | one-off studies (study) |

## What is built

| cell | what | state |
|---|---|---|
| ds_rmos_leg | unit tuning leg: res_xhigh_po in series with k triode NMOS, in a p+ guard ring | DRC, LVS, PEX in signoff |
| ds_mim_unit | one cap_mim_m3_1 unit | DRC, LVS, PEX in signoff |
| ds_mim_array | 2 x 2 units inside a ring of dummy units | DRC, LVS, PEX in signoff |
| ds_fd_opamp | two-stage fully differential op-amp with voltage and current CMFB, both sensing a linear average of the outputs (schematic) | schematic only: signoff's rebuilt check holds cells/ds_fd_opamp.spice to `make netlists`; no layout yet |

Three faults are planted, each a patch that signoff's faults check applies to a copy of the project:

| fault | patch | what it breaks | must fail |
|---|---|---|---|
| mim_spacing_cut | tests/faults/mim_spacing_cut.patch | the MiM array's pitch cut under the capm spacing | drc |
| resistor_via_open | tests/faults/resistor_via_open.patch | the contacts under the top head of the leg's resistor deleted, which opens the chain between the poly part and the first triode device | lvs |
| z1_sign_flipped | tests/faults/z1_sign_flipped.patch | the sign of the zero z1 flipped in the op-amp model | `make predict` (the prediction check) |

Every ngspice run of the project, and signoff's through [spice] init, sets ngbehavior=hsa as the kit's
own spinit does, so that a device of several fingers takes the model bin of its finger width.
Step 1 is built: tables/ holds the gm/ID tables at the finger widths that the designs draw, which every
sizing step reads through designsizer/kit/gmid.py. Sizing returns whole fingers of a tabled width, a table
edited after its sweep is refused, and a test holds the committed tables to a fresh sweep of a fixed subset.
Step 2 is built: designsizer/opamp/opamp.py sizes ds_fd_opamp, chooses vcm and predicts its loop figures,
noise and current, and `make predict` holds the prediction to ngspice. `make linearity`, `make cm-loop`
and `make phase` measure the op-amp in its integrator load: CM ripple and THD, the loops over the vcm
band and the supply, and the integrator's phase error (docs/opamp.md). `make test` runs all four checks
at every corner.
Step 3 is built: designsizer/filter/ladder.py computes the prototype and its leapfrog graph, and
designsizer/filter/synthesis.py chooses the whole-unit realisation and the unit level R0 from the graph's
noise at five corners (designsizer/filter/graphnoise.py), with the op-amp's noise from step 2. The filter
bench and the leg's noise run check it in ngspice (docs/synthesis.md).

No row of the specification is met yet: signoff/pending lists every row, cell and fault not yet
built or met.

## Documents

| document | what |
|---|---|
| docs/gmid.md | the gm/ID tables: grid, lookups, the second-simulation check, headroom at every corner and plots (`make gmid-report`) |
| docs/opamp.md | the op-amp: sizes, vcm and headroom, the equation model, the prediction check, noise, linearity, phase error, the loops over the vcm band and the supply, and idd per corner (`make opamp-doc`) |
| docs/first_cut.md | hand calculation of the first leg and MiM sizes, and the MiM capacitance against the extracted cells |
| docs/rmos_leg.md | R_leg(vctrl) of the extracted leg at the five locked corners and two of the project's own (`make characterise`), with its hand checks and plot |
| docs/review.md | the design-review table: each finding, the test or run that answers it, and its state |
| docs/study_second_review.md | the simulations behind the second review's cases (`make study`) |
| docs/layout/CELL.png | views of the built layouts, written by `make layout-views` |
