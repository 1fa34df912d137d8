PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/filter.toml

.PHONY: all lock tables gmid-report bias-spread size predict opamp-doc cm-loop netlists layout layout-views extract characterise mim study signoff test clean

all: signoff

# Copy the locked specification (the pending list is the project's own, narrowed from the lock).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Step 1: gm/ID sweeps of every device at every corner and finger width, one xz text table each.
tables:
	$(PYTHON) -m designsizer.cli tables

# The second-simulation check of the tables, the headroom tables and plots: docs/gmid.md.
gmid-report:
	$(PYTHON) -m designsizer.cli gmid-report

# The reference sketch's current at every corner, which scales every mirrored branch of the op-amp.
bias-spread:
	$(PYTHON) -m designsizer.cli bias-spread

# Step 2: the op-amp from the tables, its vcm from the headroom check, and its equation model.
size:
	$(PYTHON) -m designsizer.cli size

# Step 3 alone: the realisation of least capacitance at its noise bound, into designs/filter/filter.toml.
.PHONY: synthesis
synthesis:
	$(PYTHON) -m designsizer.cli synthesis

# The filter bench, benches/filter_ideal_opamp.spice, from designs/filter/filter.toml.
.PHONY: filter-bench-deck
filter-bench-deck:
	$(PYTHON) -m designsizer.cli filter-bench --write

# The filter with ideal op-amps and unit legs at every corner: AC against the synthesis, vctrl for
# 10 kHz, THD at 2 kHz and noise.
.PHONY: filter-bench
filter-bench:
	$(PYTHON) -m designsizer.cli filter-bench ss_cold_rchigh ff_hot_rclow sf_hot fs_cold ss_hot_rchigh ff_cold_rclow

# The unit leg's noise in ngspice at the noise corners, and the filter's noise with it.
.PHONY: filter-noise
filter-noise:
	$(PYTHON) -m designsizer.cli filter-noise

# The prediction check: the op-amp model against ngspice (the chosen op-amp and tests/cases/opamp_*).
predict:
	$(PYTHON) -m designsizer.cli predict

# The op-amp's loops and CM step at both ends of the vcm band and of the supply, at every corner.
cm-loop:
	$(PYTHON) -m designsizer.cli cm-loop

# Poles and zeros of a rational fit of the simulated op-amp, beside the model's (reference points).
.PHONY: pole-fit
pole-fit:
	$(PYTHON) -m designsizer.cli pole-fit

# The prediction, linearity, CM loop and phase checks, then docs/opamp.md from the sizing and their runs.
opamp-doc:
	$(PYTHON) -m designsizer.cli opamp-doc

# The op-amp's output CM ripple and the THD of an integrator of legs, against an ideal CM average.
.PHONY: linearity
linearity:
	$(PYTHON) -m designsizer.cli linearity

# Step 5: the cells' SPICE schematics, written apart from the layout, into build/cells
# (signoff's rebuilt check holds the committed cells/*.spice to them).
netlists:
	$(PYTHON) -m designsizer.cli netlists --out build/cells

# Step 6: Magic writes each device with the kit's generators, KLayout places and wires them.
layout:
	$(PYTHON) -m designsizer.cli layout

# PNG views of the layouts for docs/layout (committed, small).
layout-views: layout
	$(PYTHON) -m designsizer.cli views --out docs/layout

# Flat extracted netlists of the cells, for the project's own characterisation.
extract: layout netlists
	$(SIGNOFF) extract $(CONFIG) ds_rmos_leg ds_mim_unit ds_mim_array

# R_leg(vctrl) of the extracted leg at every corner: docs/rmos_leg.md and its plot.
characterise: extract
	$(PYTHON) -m designsizer.cli characterise

# Extracted MiM unit and array against the hand value at tt and the two RC extremes (docs/first_cut.md).
mim: extract
	$(PYTHON) -m designsizer.cli mim

# The second review's shortest simulations: docs/study_second_review.md (schematic-level legs).
study:
	$(PYTHON) -m designsizer.studies.study

# The loaded integrator's phase error at 8, 10 and 12 kHz at every corner, with and without the lead.
.PHONY: phase
phase:
	$(PYTHON) -m designsizer.cli phase

signoff: layout netlists
	$(SIGNOFF) run $(CONFIG)

test: extract
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
