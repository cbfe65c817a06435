# Ishwake: simulation, checks and sign-off
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_m40 ss_125 ff_m40 ff_125
CROSSED := ff_108_125 ss_bcs_m40 ss_bcs_125 ff_wcs_m40 ff_wcs_125 sf_m40 sf_125 fs_m40 fs_125
BLOCK_BENCHES := dac_scale dac_isi ota1_loop ota1_gain ota2_loop ota2_step slicer
MODEL_BINARY := build/model/Vishwake_drive
MODEL_SOURCES := model/ishwake_drive.sv model/ishwake_model.sv model/plusarg.svh measure/modelrun.py
CORNER ?= tt
SPECTRUM_OUT ?= build/spectrum
SPECTRUM_MODEL_OUT ?= $(SPECTRUM_OUT)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup verilate layout extract typ corners wake overload crossed model spectrum spread plots testmode test check pending

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# The model's Verilator binary. Benches and tests only run it, and fail when it
# is missing or older than its sources.
verilate: $(MODEL_BINARY)

$(MODEL_BINARY): $(MODEL_SOURCES) | $(VENV)/.done
	$(PYTHON) -m measure.modelrun --compile

# OTA1 drawn from the kit's device generators into build/layout/ota1.gds, then
# held to the latch-up rule LU.b part by part, which the kit's deck reads per shape
layout:
	rm -f build/layout/ota1.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota1.tcl </dev/null
	test -s build/layout/ota1.gds
	klayout -b -r layout/latchup.py -rd gds=build/layout/ota1.gds

# OTA1 extracted, with its parallel fingers merged for the whole-modulator runs
extract: layout
	rm -f build/extracted/ota1.spice build/extracted/ota1_merged.spice
	signoff extract signoff/ota1.toml ota1
	python3 layout/merge.py build/extracted/ota1.spice build/extracted/ota1_merged.spice

# whole modulator at typical, -6 dBFS sine
typ: setup extract
	signoff sim signoff/ishwake.toml typ --corner tt

# wake-up bench at every corner, one after the other
corners: setup extract
	set -e; for corner in $(CORNERS); do \
	  signoff sim signoff/ishwake.toml wake --corner $$corner; done

wake: setup extract
	signoff sim signoff/ishwake.toml wake --corner $(CORNER)

# recovery from 1.2 FS at ff_m40, where the loop filter is fastest; not in CI
overload: setup extract
	signoff sim signoff/ishwake.toml overload --corner ff_m40

# real-number model at one corner, with its parameters from that corner's block decks
model: setup verilate extract
	signoff sim signoff/ishwake.toml model --corner $(CORNER)

# transistors on one 2,048-clock record and the model on 64 such records at tt
# and ss_125, then each transistor figure placed in the model's spread; not in CI
spectrum: setup verilate extract
	signoff sim signoff/ishwake.toml spectrum spectrum_model --corner tt,ss_125 --out $(SPECTRUM_OUT)
	$(PYTHON) -m measure.spread $(SPECTRUM_OUT)

# The comparison alone, on the run folders of earlier runs. signoff sim empties
# its --out folder, so a model run made apart from the transistors' needs its own
# (SPECTRUM_MODEL_OUT).
spread: setup
	$(PYTHON) -m measure.spread $(SPECTRUM_OUT) --model $(SPECTRUM_MODEL_OUT)

# each block's shortest bench at the crossed corners of benches/crossed.toml; not in CI.
# Every pair runs, and the target fails at the end if any missed a row or stopped.
crossed: setup extract
	missed=0; for corner in $(CROSSED); do for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench --corner $$corner || missed=1; done; done; \
	exit $$missed

# datasheet curves from the last sign-off run, and the OTA1 layout plot
plots: setup
	$(PYTHON) doc/plots.py build/signoff/ishwake
	klayout -zz -r layout/plot.py

# test-mode logic: its Icarus benches around the model, then the OpenROAD flow
testmode: setup
	signoff sim signoff/ishwake.toml logic flow

test: setup verilate
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration, then the open items
# Three quarters of the cores, because the agree bench runs three transistor decks
# under one job. With five to eight ngspice runs at once on this 8-core machine,
# a Newton iteration of typ took 4.5 ms of CPU against 2.9 ms alone. Seven jobs
# (the CI run at 17e3d9f) took 14 % more CPU seconds and 3 minutes longer, since
# signoff starts the benches in the order of the specification's rows and the
# agree bench still started after the wake, typ and offset runs.
check: verilate extract test
	set -e; jobs=$$(( $$(nproc) - $$(nproc) / 4 )); \
	for config in $(SIGNOFF_CONFIGS); do signoff run -j $$jobs $$config; done
	@echo "== signoff/pending"; cat signoff/pending

pending:
	@cat signoff/pending
