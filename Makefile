# NOTAR: 10 GBd PAM4 receiver slice on ASAP7 (pre-layout, ngspice).
# `make` lists the targets. Overrides: BENCH=ctle CORNER=ss.

SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python3
# The venv's python3 first on PATH, also for the benches that signoff starts.
export PATH := $(abspath $(VENV))/bin:$(PATH)
# Made by setup; targets that run Python depend on it, so each works alone on a fresh clone.
VENV_DONE := $(VENV)/.installed
BENCH ?= lane
CORNER ?= tt
CONFIG := signoff/notar.toml
PLOTS := docs/plots

.DEFAULT_GOAL := help

# Targets of each part of the project (logic, model, detector, ...) live in mk/*.mk.
-include mk/*.mk

help: ## list the targets
	@grep -hE '^[a-z-]+:.*## ' $(MAKEFILE_LIST) | sed -E 's/:.*## /\t/' | expand -t 16

setup: ## install the Python packages the benches and tests import (build/venv)
	rm -f $(VENV_DONE)
	$(MAKE) --no-print-directory $(VENV_DONE)

$(VENV_DONE): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --upgrade pip
	$(VENV)/bin/python3 -m pip install --quiet -r requirements.txt
	touch $@

test: $(VENV_DONE) ## run the measurement and generator tests (pytest); sets up build/venv if missing
	$(PY) -m pytest -q tests

build: $(VENV_DONE) channel ## build everything that is generated from source, and check it against the committed copies
	$(PY) benches/slicer_dc_gen.py --check

channel: $(VENV_DONE) ## regenerate the channel netlist and its loss plot from channel/fit_channel.py; fail if the committed netlist differs
	mkdir -p build/channel
	$(PY) channel/fit_channel.py --out build/channel/channel.sp --plot build/channel/channel_loss_vs_frequency.png
	diff -q build/channel/channel.sp channel/channel.sp

channel-check: $(VENV_DONE) ## ac loss at 5 GHz and the pulse response against the inverse FFT of S21
	$(PY) benches/channel_pulse.py --netlist channel/channel.sp --workdir build/channel/pulse

sim: $(VENV_DONE) ## one bench at one corner through signoff: make sim BENCH=ctle CORNER=ss
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: $(VENV_DONE) ## the main job: the transistor lane at the typical corner; prints errors, writes the eye plot; sets up build/venv if missing
	signoff sim $(CONFIG) lane --corner tt
	cp build/signoff/notar.sim.lane/spec/lane/tt/slicer_input_eye_vs_time_tt.png $(PLOTS)/

signoff: $(VENV_DONE) ## the whole sign-off run, as CI runs it
	signoff run $(CONFIG)

sweep: $(VENV_DONE) ## longer than CI: the block benches at every corner (corners at once); results, failures too, in docs/sweeps/blocks.txt
	mkdir -p docs/sweeps build/signoff
	for b in ctle slicer_dc demux8 channel_ac; do for c in tt ss ff; do \
	  ( signoff sim $(CONFIG) $$b --corner $$c --out build/signoff/sweep_$${b}_$$c \
	      > build/signoff/sweep_$${b}_$$c.log 2>&1; echo $$? > build/signoff/sweep_$${b}_$$c.rc ) & \
	  done; wait; done
	$(MAKE) --no-print-directory sweep-report

sweep-report: ## write docs/sweeps/blocks.txt from the last make sweep's run folders
	rev=$$(git describe --always --dirty); \
	{ echo "# make sweep: $$(date -u '+%F %H:%M UTC') on tree $$rev; figures from signoff sim"; \
	  for b in ctle slicer_dc demux8 channel_ac; do for c in tt ss ff; do \
	    echo "## $$b $$c (signoff sim $(CONFIG) $$b --corner $$c)"; \
	    [ "$$(cat build/signoff/sweep_$${b}_$$c.rc)" = 0 ] || echo "FAILED: signoff sim exited $$(cat build/signoff/sweep_$${b}_$$c.rc)"; \
	    grep -E '^row ' build/signoff/sweep_$${b}_$$c.log || true; \
	    grep -hE '^[a-z][a-z0-9_]* *= *[-+0-9.eE]+ *$$' $$(find build/signoff/sweep_$${b}_$$c/spec -name run.log) \
	      | sed -E 's/ *= */ = /' || echo "FAILED: no figures printed"; done; done; } > docs/sweeps/blocks.txt
	cat docs/sweeps/blocks.txt

table: $(VENV_DONE) ## regenerate the README and datasheet results tables from the last sign-off run
	$(PY) scripts/results_table.py build/signoff/notar

clean: ## remove build outputs
	rm -rf build/signoff build/channel

.PHONY: help setup test build channel channel-check sim lane signoff sweep sweep-report table clean
