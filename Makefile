# Ishwake: simulation, checks and sign-off
SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt ss_m40 ss_125 ff_m40 ff_125
CORNER ?= tt
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup typ corners wake test check pending

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole modulator at typical, -6 dBFS sine
typ: setup
	signoff sim signoff/ishwake.toml typ --corner tt

# wake-up bench at every corner, one after the other
corners: setup
	set -e; for corner in $(CORNERS); do \
	  signoff sim signoff/ishwake.toml wake --corner $$corner; done

wake: setup
	signoff sim signoff/ishwake.toml wake --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

# tests, then every sign-off configuration, then the open items
check: test
	set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done
	@echo "== signoff/pending"; cat signoff/pending

pending:
	@cat signoff/pending
