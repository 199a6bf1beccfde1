# Wignull build, benches and tests

SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt slow_cold fast_hot
RUNS := runs

include mk/cosim.mk
include mk/layout.mk

.PHONY: all venv mixer test pytest signoff pending lo-plot sweeps mixer-corners calibration-samples feedthrough-samples bench-times blocks clean

all: venv cosim layout

# PYTHON ENVIRONMENT

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

# MAIN JOB
# the whole mixer at the typical corner

mixer: all
	signoff sim signoff/wignull.toml mixer --corner tt

# TESTS

test: all lint-rtl pytest signoff pending

pytest: venv
	pytest -q

signoff: all
	set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# LO SWEEP PLOT
# doc/lo_sweep.png from the typical-corner sweep

LO_SWEEP_TT := build/signoff/wignull.sim.lo_sweep/spec/lo_sweep/tt

lo-plot: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/lo_sweep_tt.txt signoff sim signoff/wignull.toml lo_sweep --corner tt
	python3 tools/plot_lo_sweep.py $(LO_SWEEP_TT)/lo_sweep.csv $(LO_SWEEP_TT)/post.log doc/lo_sweep.png \
	  "schematic, tt, run runs/lo_sweep_tt.txt"

# RECORDED SWEEPS
# longer than CI; each run's figures and its failures go to runs/

sweeps: all
	mkdir -p $(RUNS)
	for corner in slow_cold fast_hot; do \
	  tools/record $(RUNS)/lo_sweep_$$corner.txt signoff sim signoff/wignull.toml lo_sweep --corner $$corner; \
	done
	tools/record $(RUNS)/iip3_slow_cold.txt signoff sim signoff/wignull.toml iip3 --corner slow_cold

# MIXER AT THE CORNERS, SEEDED SAMPLES
# the whole mixer at the two extreme corners, the ten seeded LO feedthrough samples,
# and the ten seeded calibration samples at tt with each sample's offsets before and after trim

CAL_SAMPLES := build/signoff/wignull.sim.calibration/spec/calibration

mixer-corners: all
	mkdir -p $(RUNS)
	for corner in slow_cold fast_hot; do \
	  tools/record $(RUNS)/mixer_$$corner.txt signoff sim signoff/wignull.toml mixer --corner $$corner; \
	done

feedthrough-samples: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/feedthrough_samples_tt.txt signoff sim signoff/wignull.toml feedthrough --corner tt

calibration-samples: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/calibration_samples_tt.txt signoff sim signoff/wignull.toml calibration --corner tt
	for log in $(CAL_SAMPLES)/tt_sample_*/run.log; do \
	  echo "$$(basename $$(dirname $$log)): $$(grep -h '_mv = ' $$log | tr -s ' \n' ' ')"; \
	done | sort -V >> $(RUNS)/calibration_samples_tt.txt

# BENCH RUN TIMES
# one nominal run of each bench at tt, one after another so that each time is its own;
# lo-plot records the time of lo_sweep

BENCHES := mixer calibration iip3 supply feedthrough trim_range startup

bench-times: all
	mkdir -p $(RUNS)
	for bench in $(BENCHES); do \
	  tools/record $(RUNS)/$${bench}_tt.txt signoff sim signoff/wignull.toml $$bench --corner tt --samples 0; \
	done

# BLOCK BENCHES
# each block's own bench at every corner, in plain ngspice

blocks: all
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  for bench in benches/blocks/*.sp; do \
	    tools/record $(RUNS)/block_$$(basename $$bench .sp)_$$corner.txt tools/blockbench $$bench $$corner; \
	  done; \
	done

clean:
	rm -rf build
