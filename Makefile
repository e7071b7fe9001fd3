# inshore-gauge

SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

CONFIG := signoff/modulator.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
ENV := build/env
PYTHON := $(ENV)/bin/python
JOBS ?= $(shell nproc)

# The benches' post scripts run as python3, so the project's environment goes first on PATH.
export PATH := $(CURDIR)/$(ENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: setup layout picture run test signoff pytest points crossings plots clean

setup: $(ENV)/.done

$(ENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(ENV)
	$(ENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Drawn first integrator, and its schematic for LVS without the estimated wire loads
layout: build/gds/first_integrator.gds build/lvs/first_integrator.spice

# The GDS is drawn on every call, because a planted fault patches the script in a copy whose
# file times can't be trusted.
build/gds/first_integrator.gds: layout/first_integrator.py FORCE
	$(KLAYOUT) -r layout/first_integrator.py

build/lvs/first_integrator.spice: layout/lvs_schematic.py circuits/first_integrator.spice circuits/transmission_gate.spice circuits/ota.spice circuits/level_shift.spice circuits/cmfb.spice
	/usr/bin/python3 layout/lvs_schematic.py circuits/first_integrator.spice $@

# Picture of the drawn first integrator for the README
picture: doc/first_integrator_layout.png

doc/first_integrator_layout.png: layout/plot_layout.py build/gds/first_integrator.gds
	$(KLAYOUT) -rd gds=build/gds/first_integrator.gds -rd png=$@ -r layout/plot_layout.py

# Modulator at the typical corner, printing its densities on transistors and in the model
run: setup
	signoff sim $(CONFIG) modulator --corner typical --out build/run -j $(JOBS)

# Everything that CI judges, every configuration in signoff/
test: setup layout
	status=0
	for config in $(CONFIGS); do
	  name=$$(basename $$config .toml)
	  echo "Signing off $$config"
	  signoff run $$config --release -j $(JOBS) | tee build/signoff-$$name.log || true
	  verdict=$$(tail -n 1 build/signoff-$$name.log)
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config failed: $$verdict"; status=1 ;; esac
	done
	$(PYTHON) -m pytest -v tests || status=1
	echo "Open items (signoff/pending):"
	cat signoff/pending
	for config in $(CONFIGS); do tail -n 1 build/signoff-$$(basename $$config .toml).log; done
	exit $$status

# Time points a period on 20 cycles at slow_cold
points: setup
	signoff sim $(CONFIG) modulator_points --corner slow_cold --out build/points -j 1

# Leaf benches at the crossings of supply, temperature and corners, outside CI
crossings: setup layout
	crossings/run.sh $(JOBS)

# Plots of the datasheet from the sign-off run in build/signoff/modulator
# RUN names that run on each plot, as in: make plots RUN="the CI run of commit abc1234"
plots: setup
	$(PYTHON) doc/plots.py --run build/signoff/modulator --name "$(RUN)"

FORCE:

clean:
	rm -rf build/signoff build/run build/points build/crossings build/gds build/lvs
