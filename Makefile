PROFILE ?= ci
PYTHON ?= python3
VENV := .venv
# The package is run from this folder, not from the editable install, so that a
# patched copy of the project (a fault's build) runs its own sources.
RUN := $(VENV)/bin/python -m egret.cli --profile $(PROFILE)
CONFIG_ci := signoff/egret_ci.toml
CONFIG_release := signoff/egret.toml
CONFIG := $(CONFIG_$(PROFILE))

export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1
export MKL_NUM_THREADS := 1
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: all library test unit built extract sweeps fit arcs speeds train-runs heldout-runs mc-runs models liberty check paths kit-paths \
        transfer score cause study-settings study-windows refit samples signoff bench clean

all: library

$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# FLOW STEPS
extract: $(VENV)/stamp
	signoff extract $(CONFIG)

sweeps: extract
	$(RUN) sweeps

fit: sweeps
	$(RUN) fit

arcs: extract
	$(RUN) arcs

speeds: extract
	$(RUN) speeds

train-runs: fit arcs speeds
	$(RUN) train-runs

heldout-runs: arcs speeds
	$(RUN) heldout-runs

# Monte Carlo samples of the kit's mismatch at each set's reference point
mc-runs: arcs speeds
	$(RUN) mc-runs

models: train-runs mc-runs
	$(RUN) models

liberty: models heldout-runs
	$(RUN) liberty

check: liberty
	$(RUN) check

paths: check
	$(RUN) paths

# Gate points judged on the global model alone, beside the corrected model and the written tables
transfer: liberty
	$(RUN) transfer

library: check paths transfer

# Refit of one condition from train.csv and points.csv, then the Liberty; starts no training run
refit: $(VENV)/stamp
	$(RUN) fit --condition $(CONDITION)
	$(RUN) models --condition $(CONDITION)
	$(RUN) liberty

# Committed sample libraries, which sign-off holds to the rebuilt ones
SAMPLES := typ_1p20V_25C ss_0p40V_m40C
samples: library
	mkdir -p lib
	for corner in $(SAMPLES); do cp build/lib/egret_sg13g2_$$corner.lib lib/; done
	cp build/reports/paths.md doc/paths.md
	mkdir -p doc/figures
	cp build/reports/sigma.md doc/sigma.md
	cp build/reports/figures/sigma_ic.png doc/figures/sigma_ic.png

# The paths timed with the kit's own libraries at their corners, beside ngspice; not run in CI
kit-paths: extract arcs
	$(RUN) kit-paths
	cp build/reports/kit_paths.md doc/kit_paths.md

# A fresh random draw over every corner's table range (SEED=N, POINTS=8 an arc edge), a score and no gate
POINTS ?= 8
score: library
	$(RUN) score --seed $(SEED) --points $(POINTS)

# Cost and figure change of the transient settings on a fixed sample (VARIANTS="keep gear" or empty for all)
study-settings: arcs speeds
	$(RUN) study-settings $(foreach variant,$(VARIANTS),--variant $(variant))

# Cost of the Monte Carlo and gate runs with each timing window (GUESSES="2 3 4 6")
study-windows: arcs speeds
	$(RUN) study-windows --guesses $(GUESSES)

# Error at the gate points split into its parts, for one condition (CONDITION=0p40V_m40C)
cause: liberty
	$(RUN) cause --condition $(CONDITION)

# TESTS AND SIGN-OFF
unit: $(VENV)/stamp extract
	$(VENV)/bin/python -m pytest -q -m "not built" tests

built: library
	$(VENV)/bin/python -m pytest -q -m built tests

signoff: library
	signoff run $(CONFIG)

test: unit library built
	@echo "== signoff/pending"; cat signoff/pending
	signoff run $(CONFIG)

bench: $(VENV)/stamp
	rm -rf build/runs build/bench
	$(MAKE) library
	$(RUN) bench

clean:
	rm -rf build
