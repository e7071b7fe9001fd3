# inshore-gauge

SHELL := /bin/bash
.ONESHELL:
.SHELLFLAGS := -eu -o pipefail -c

CONFIG := signoff/modulator.toml
ENV := build/env
PYTHON := $(ENV)/bin/python
JOBS ?= $(shell nproc)

# The benches' post scripts run as python3, so the project's environment goes first on PATH.
export PATH := $(CURDIR)/$(ENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export PIP_NO_CACHE_DIR := 1

.PHONY: setup run test signoff pytest points stopped-cases clean

setup: $(ENV)/.done

$(ENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(ENV)
	$(ENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Modulator at the typical corner, printing its densities
run: setup
	signoff sim $(CONFIG) modulator --corner typical --out build/run -j $(JOBS)

# Everything that CI judges
test: setup
	status=0
	signoff run $(CONFIG) -j $(JOBS) | tee build/signoff.log || status=$$?
	$(PYTHON) -m pytest -v tests || status=1
	echo "Open items (signoff/pending):"
	cat signoff/pending
	verdict=$$(tail -n 1 build/signoff.log)
	echo "$$verdict"
	case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac
	exit $$status

# Time points a period on 20 cycles at slow_cold
points: setup
	signoff sim $(CONFIG) modulator_points --corner slow_cold --out build/points -j 1

# Long runs that stop with 'timestep too small', rerun with a 5 ns maximum step
# Cases are CORNER:XIN, and every case runs at once on its own core.
STOPPED := slow_cold:-0.5 fast_hot:0.0
stopped-cases: setup
	mkdir -p build/stopped
	pids=()
	for case in $(STOPPED); do
	  corner=$${case%%:*}
	  xin=$${case#*:}
	  echo "rerunning $$corner xin = $$xin with a 5 ns maximum step"
	  signoff sim $(CONFIG) modulator --corner $$corner --at xin=$$xin --at max_step=5n \
	    --out build/stopped/$${corner}_$$xin -j 1 > build/stopped/$${corner}_$$xin.log 2>&1 &
	  pids+=($$!)
	done
	status=0
	for pid in "$${pids[@]}"; do wait $$pid || status=1; done
	cat build/stopped/*.log
	if grep -l "timestep too small\|not measured" build/stopped/*.log; then status=1; fi
	exit $$status

clean:
	rm -rf build/signoff build/run build/points build/stopped
