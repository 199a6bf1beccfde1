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

.PHONY: all venv mixer mode-change low-mode-corners test pytest signoff pending core-signoff extracted-vs-schematic if-filter-compare model-corners model-conditions model-lo-sweep lo-plot sweeps outer-corners mixer-corners calibration-samples feedthrough-samples iip3-samples lo-rejection-attempts calibration-corners calibration-out-of-range if-kick-paths bench-times ci-cost ci-tables window-checks blocks logic flow noise op-table crossings clean

all: venv cosim layout

# PYTHON ENVIRONMENT

venv: $(VENV)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy scipy matplotlib pytest
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

# MAIN JOB
# the whole mixer at the typical corner; PATIENCE=N multiplies its time-out on a busy machine,
# through a configuration in build/ that includes signoff/wignull.toml

PATIENCE ?= 1

mixer: all
	@awk 'BEGIN { exit !("$(PATIENCE)" + 0 >= 1) }' || { echo "PATIENCE must be a number of at least 1, not '$(PATIENCE)'" >&2; exit 1; }
	printf 'include = "signoff/wignull.toml"\nname = "wignull"\npatience = %s\n' '$(PATIENCE)' > build/mixer.toml
	signoff validate build/mixer.toml
	signoff sim build/mixer.toml mixer --corner tt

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
# the typical-corner sweep; every sweep target copies its corner's table to runs/lo_sweep_CORNER.csv,
# beside its run file, and the plots are drawn from runs/ alone

LO_SWEEP_TT := build/signoff/wignull.sim.lo_sweep/spec/lo_sweep/tt
LO_SWEEP_RUNS := $(foreach corner,$(CORNERS),$(RUNS)/lo_sweep_$(corner).txt)

lo-plot: all
	mkdir -p $(RUNS)
	rm -f $(LO_SWEEP_TT)/lo_sweep.csv
	tools/record $(RUNS)/lo_sweep_tt.txt signoff sim signoff/wignull.toml lo_sweep --corner tt
	cp $(LO_SWEEP_TT)/lo_sweep.csv $(RUNS)/lo_sweep_tt.csv
	$(MAKE) lo-sweep-plots

lo-sweep-plots: venv
	python3 tools/plot_lo_sweep.py doc/lo_sweep.png $(RUNS)/lo_sweep_tt.txt
	python3 tools/plot_lo_sweep.py doc/lo_sweep_corners.png $(LO_SWEEP_RUNS)

# RECORDED SWEEPS
# longer than CI; each run's figures and its failures go to runs/

sweeps: all
	mkdir -p $(RUNS)
	missing=0; for corner in slow_cold fast_hot; do \
	  table=build/signoff/lo_sweep_$$corner/spec/lo_sweep/$$corner/lo_sweep.csv; \
	  rm -f $$table; \
	  tools/record $(RUNS)/lo_sweep_$$corner.txt signoff sim signoff/wignull.toml lo_sweep --corner $$corner \
	    --out build/signoff/lo_sweep_$$corner; \
	  cp $$table $(RUNS)/lo_sweep_$$corner.csv || missing=1; \
	done; \
	test $$missing = 0
	$(MAKE) lo-sweep-plots
	$(MAKE) outer-corners

# the shorter benches at the two outer corners
outer-corners: all
	mkdir -p $(RUNS)
	for corner in slow_cold fast_hot; do \
	  for bench in iip3 trim_range startup; do \
	    tools/record $(RUNS)/$${bench}_$$corner.txt signoff sim signoff/wignull.toml $$bench --corner $$corner --samples 0 \
	      --out build/signoff/$${bench}_$$corner; \
	  done; \
	done

# MIXER AT THE CORNERS, SEEDED SAMPLES
# the whole mixer at the two extreme corners, the ten seeded LO feedthrough and iip3 samples,
# and the ten seeded calibration samples at tt with each sample's offsets before and after trim

mixer-corners: all
	mkdir -p $(RUNS)
	for corner in slow_cold fast_hot; do \
	  tools/record $(RUNS)/mixer_$$corner.txt signoff sim signoff/wignull.toml mixer --corner $$corner \
	    --out build/signoff/mixer_$$corner; \
	done

# LOW-CURRENT MODE
# the low mode's whole-circuit and short benches at every corner, each into runs/low_BENCH_CORNER.txt

LOW_MODE_BENCHES := mixer iip3 trim_range startup

low-mode-corners: all
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  for bench in $(LOW_MODE_BENCHES); do \
	    tools/record $(RUNS)/low_$${bench}_$$corner.txt signoff sim signoff/wignull.toml $$bench --corner $$corner \
	      --samples 0 --at mode_low=1 --out build/signoff/low_$${bench}_$$corner; \
	  done; \
	done

feedthrough-samples: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/feedthrough_samples_tt.txt signoff sim signoff/wignull.toml feedthrough --corner tt
	tools/record $(RUNS)/feedthrough_samples_low_tt.txt signoff sim signoff/wignull.toml feedthrough --corner tt \
	  --at mode_low=1 --out build/signoff/feedthrough_low

calibration-samples: all
	mkdir -p $(RUNS)
	for mode in 0 1; do \
	  record=$(RUNS)/calibration_samples_$$( [ $$mode = 1 ] && echo low_ )tt.txt; \
	  tools/record $$record signoff sim signoff/wignull.toml calibration --corner tt --at mode_low=$$mode \
	    --out build/signoff/cal_samples_$$mode; \
	  for log in build/signoff/cal_samples_$$mode/spec/calibration/*sample_*/run.log; do \
	    echo "$$(basename $$(dirname $$log)): $$(grep -h '_mv = ' $$log | tr -s ' \n' ' ')"; \
	  done | sort -V >> $$record; \
	done

# the iip3_mismatch row lives in its own configuration below signoff/, which CI does not run
IIP3_SAMPLES_CONFIG := signoff/recorded/iip3_samples.toml
IIP3_SAMPLES := build/signoff/iip3_samples/spec/iip3

iip3-samples: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/iip3_samples_tt.txt signoff sim $(IIP3_SAMPLES_CONFIG) iip3 --corner tt --out build/signoff/iip3_samples
	for log in $(IIP3_SAMPLES)/tt_sample_*/post.log; do \
	  echo "$$(basename $$(dirname $$log)): $$(grep -hE '^(iip3_dbm|gain_db) = ' $$log | tr -s ' \n' ' ')"; \
	done | sort -V >> $(RUNS)/iip3_samples_tt.txt
	python3 tools/spread.py $(RUNS)/iip3_samples_tt.txt iip3_dbm gain_db >> $(RUNS)/iip3_samples_tt.txt

# LO REJECTION ATTEMPTS
# the ten seeded feedthrough samples at tt on the schematic, then on a copy with each design
# patch in attempts/lo_rejection, with a two-tone run beside each

LO_REJECTION_ATTEMPTS := $(wildcard attempts/lo_rejection/*.patch)

lo-rejection-attempts: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/lo_rejection_schematic.txt signoff sim signoff/wignull.toml feedthrough --corner tt \
	  --schematic -j 2 --out build/signoff/lo_rejection_schematic
	for patch in $(LO_REJECTION_ATTEMPTS); do \
	  tools/attempt $$patch $(RUNS)/lo_rejection_$$(basename $$patch .patch).txt; \
	done

# MODE CHANGE
# the whole circuit at tt calibrating in the high mode, then changing to the low-current mode,
# whose calibration the change starts

MODE_CHANGE_CONFIG := signoff/recorded/mode_change.toml

mode-change: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/mode_change_tt.txt signoff sim $(MODE_CHANGE_CONFIG) mode_change --corner tt --out build/signoff/mode_change

# CALIBRATION FROM EITHER PIN, AND BEYOND THE TRIM RANGE
# the calibration bench at every corner with its IFN row, and at tt with about 100 mV imposed
# each way, past full scale; the last exits non-zero, since the residual row misses there

calibration-corners: all
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  tools/record $(RUNS)/calibration_ifn_$$corner.txt signoff sim signoff/wignull.toml calibration --corner $$corner \
	    --samples 0 -j 1 --out build/signoff/cal_ifn_$$corner; \
	done

calibration-out-of-range: all
	mkdir -p $(RUNS)
	-tools/record $(RUNS)/calibration_out_of_range_tt.txt signoff sim signoff/wignull.toml calibration --corner tt \
	  --samples 0 -j 2 --at imposed_mv=-100,100 --out build/signoff/cal_oor_tt

# IF SETTLING AFTER CAL_DONE ON ANOTHER SEARCH PATH
# the mixer in the high mode with 38 uA drawn from IFP in place of the 42 kohm, at slow_cold and at
# the crossing ss_cold_high_supply; each record keeps its exit status, and misses if_kick there

IF_KICK_PATCH := runs/if_kick_38ua_from_ifp.patch

if-kick-paths: all
	mkdir -p $(RUNS)
	-CONFIG=$(CROSSINGS_CONFIG) tools/patched_run $(IF_KICK_PATCH) mixer slow_cold $(RUNS)/if_kick_38ua_from_ifp_slow_cold.txt \
	  --at mode_low=0
	-CONFIG=$(CROSSINGS_CONFIG) tools/patched_run $(IF_KICK_PATCH) mixer ss_cold_high_supply \
	  $(RUNS)/if_kick_38ua_from_ifp_ss_cold_high_supply.txt --at mode_low=0

# BENCH RUN TIMES
# one nominal run of each bench at tt, one after another so that each time is its own, then the
# core configuration's bench and the trim range rerun of its planted fault at slow_cold, which
# is the slowest run of that bench; the time-outs in the configurations rest on these

BENCHES := mixer calibration iip3 supply feedthrough trim_range startup lo_sweep model logic flow
BENCH_TIMES := $(RUNS)/bench_times

bench-times: all
	mkdir -p $(BENCH_TIMES)
	for bench in $(BENCHES); do \
	  tools/record $(BENCH_TIMES)/$${bench}_tt.txt signoff sim signoff/wignull.toml $$bench --corner tt --samples 0 \
	    --out build/signoff/times_$$bench; \
	done
	tools/record $(BENCH_TIMES)/core_iip3_tt.txt signoff sim signoff/gilbert_core.toml iip3 --corner tt --samples 0 \
	  --out build/signoff/times_core_iip3
	-tools/patched_run tests/faults/trim_sign_swapped.patch trim_range slow_cold \
	  $(BENCH_TIMES)/trim_range_trim_sign_swapped_slow_cold.txt

# CI COST
# runs, simulated time and run time of every bench of a finished signoff run, such as one of make signoff

RUN ?= build/signoff

ci-cost: venv
	mkdir -p $(RUNS)
	python3 tools/ci_cost.py $(RUN) $(RUNS)/ci_cost_after.txt

# the row tables and every run's figure of a finished `signoff run`, for the results tables
ci-tables:
	mkdir -p $(RUNS)
	for config in wignull gilbert_core; do \
	  { echo "<!-- copied by make ci-tables from $(RUN)/$$config/spec/table.md -->"; cat $(RUN)/$$config/spec/table.md; } \
	    > $(RUNS)/ci_$${config}_table.md; \
	  { echo "# copied by make ci-tables from $(RUN)/$$config/spec/values.csv"; cat $(RUN)/$$config/spec/values.csv; } \
	    > $(RUNS)/ci_$${config}_values.csv; \
	done
	python3 tools/ci_faults.py $(RUN) > $(RUNS)/ci_faults.txt

# SHORTER WINDOWS
# each shortened bench on a copy with its longer deck back, printing each figure over the old
# window beside the new; the mixer at tt, the shorter benches at every corner, and the stepped
# trim range deck that the trim range bench replaced

window-checks: all
	mkdir -p $(RUNS)
	tools/patched_run $(RUNS)/window_mixer.patch mixer tt $(RUNS)/window_mixer_tt.txt
	tools/patched_run $(RUNS)/trim_range_stepped.patch trim_range tt $(RUNS)/trim_range_stepped_tt.txt
	for corner in $(CORNERS); do \
	  for bench in calibration trim_range iip3 startup; do \
	    tools/patched_run $(RUNS)/window_$$bench.patch $$bench $$corner $(RUNS)/window_$${bench}_$$corner.txt; \
	  done; \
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

# CALIBRATION LOGIC
# the cal_sar testbenches on the RTL and the routed netlist, and the OpenROAD flow with its slack;
# each run file ends with the bench's own lines, which say what was counted

logic: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/logic.txt signoff sim signoff/wignull.toml logic --out build/signoff/logic
	cat build/signoff/logic/spec/logic/tt/command.log >> $(RUNS)/logic.txt

flow: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/flow.txt signoff sim signoff/wignull.toml flow --out build/signoff/flow
	cat build/signoff/flow/spec/flow/tt/command.log >> $(RUNS)/flow.txt

# NOISE FIGURE ESTIMATE
# frozen-LO .noise of the whole circuit at tt, combined over the LO cycle

noise: all
	mkdir -p $(RUNS)
	PYTHONPATH=$(CURDIR) tools/record $(RUNS)/noise_tt.txt python3 benches/noise_estimate.py --corner tt --out build/noise/tt

# MODEL RECORDS
# the model at each corner in both modes with its tables, and at tt over supply, temperature and LO amplitude;
# every run also converts on the whole mixer with the core extracted, so each line holds both gains

MODEL_OUT := build/signoff/model_record
MODEL_LO_AMPS := 0.1,0.15,0.2,0.25,0.3,0.4,0.55,0.7

model-corners: all
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  for mode in 0 1; do \
	    record=$(RUNS)/model_$$( [ $$mode = 1 ] && echo low_ )$$corner.txt; \
	    tools/record $$record signoff sim signoff/wignull.toml model --corner $$corner --samples 0 --at mode_low=$$mode \
	      --out $(MODEL_OUT)_$${mode}_$$corner; \
	    cat $(MODEL_OUT)_$${mode}_$$corner/spec/model/$${corner}_mode_low_$$mode.0/command.log >> $$record; \
	  done; \
	done

model-conditions: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/model_supply_tt.txt signoff sim signoff/wignull.toml model --corner tt --samples 0 -j 2 \
	  --at vdd=1.62,1.98 --out $(MODEL_OUT)_supply
	tools/record $(RUNS)/model_temperature_tt.txt signoff sim signoff/wignull.toml model --corner tt --samples 0 -j 2 \
	  --at temp=-20,85 --out $(MODEL_OUT)_temperature

model-lo-sweep: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/model_lo_sweep_tt.txt signoff sim signoff/wignull.toml model --corner tt --samples 0 -j 3 \
	  --at lo_amp=$(MODEL_LO_AMPS) --out $(MODEL_OUT)_lo_sweep
	python3 tools/plot_model_lo_sweep.py $(RUNS)/model_lo_sweep_tt.txt $(RUNS)/lo_sweep_tt.csv $(RUNS)/lo_sweep_tt.txt \
	  doc/model_lo_sweep_tt.png

# DRAWN CORE
# the core's own configuration whole, with the per-corner figures of its row appended

core-signoff: all
	mkdir -p $(RUNS)
	tools/record $(RUNS)/gilbert_core_signoff.txt signoff run signoff/gilbert_core.toml --out build/signoff/core_record
	cat build/signoff/core_record/spec/table.md >> $(RUNS)/gilbert_core_signoff.txt

# SCHEMATIC AGAINST EXTRACTED CORE
# gain, IIP3 and LO rejection without mismatch at every corner, two simulations at a time

extracted-vs-schematic: all
	mkdir -p $(RUNS)
	python3 tools/compare_core.py $(RUNS)/extracted_vs_schematic.txt

# WITH AND WITHOUT THE IF FILTER
# two-tone gain at 20, 30 and 40 MHz, IIP3, LO rejection, the model's gain and noise figure and the
# frozen-LO estimate at tt, on the tree and on a copy with the filter taken out, three at a time

if-filter-compare: all
	mkdir -p $(RUNS)
	python3 tools/compare_if_filter.py $(RUNS)/if_filter_compare_tt.txt 0
	python3 tools/compare_if_filter.py $(RUNS)/if_filter_compare_low_tt.txt 1

# OPERATING POINTS
# every core and bias transistor with its headroom over Vdsat, at the three corners in each mode

op-table: all
	mkdir -p $(RUNS)
	for corner in $(CORNERS); do \
	  PYTHONPATH=$(CURDIR) tools/record $(RUNS)/op_$$corner.txt python3 benches/op_table.py --corner $$corner --out build/op/$$corner; \
	  PYTHONPATH=$(CURDIR) tools/record $(RUNS)/op_low_$$corner.txt python3 benches/op_table.py --corner $$corner --mode-low 1 \
	    --out build/op/low_$$corner; \
	done

# CROSSINGS
# each block's shortest bench once at the crossings of the specification's ranges, outside CI;
# the mixer run holds the gain and function rows of the core and the input bias

CROSSINGS := ss_cold_high_supply ss_cold_nominal_passives ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives ff_cold_high_passives tt_cold tt_hot
CROSSING_BENCHES := startup supply trim_range iip3 mixer
CROSSINGS_CONFIG := signoff/crossings/crossings.toml
# the crossing of the highest gain also runs the model bench, whose whole-mixer run converts at
# trim code zero with no imposed offset
GAIN_CROSSING := ff_cold_high_passives

crossings: all
	mkdir -p $(RUNS)
	for corner in $(CROSSINGS); do \
	  tools/record $(RUNS)/crossing_$$corner.txt tools/crossing $(CROSSINGS_CONFIG) $$corner 0 $(CROSSING_BENCHES); \
	  tools/record $(RUNS)/crossing_low_$$corner.txt tools/crossing $(CROSSINGS_CONFIG) $$corner 1 $(CROSSING_BENCHES); \
	done
	for mode in 0 1; do \
	  tools/record $(RUNS)/crossing_model_$(GAIN_CROSSING)_mode_low_$$mode.txt signoff sim $(CROSSINGS_CONFIG) model \
	    --corner $(GAIN_CROSSING) --samples 0 --at mode_low=$$mode --out build/crossings/model_$(GAIN_CROSSING)_$$mode; \
	done

# DATASHEET PLOTS
# the two-tone spectrum and the calibration waveform rerun their benches at tt and record them;
# the noise chart is drawn from the recorded noise run

DS_IIP3 := build/signoff/ds_iip3
DS_MIXER := build/signoff/ds_mixer

.PHONY: lo-sweep-plots datasheet-plots iip3-spectrum calibration-waveform noise-plot

datasheet-plots: iip3-spectrum calibration-waveform lo-sweep-plots noise-plot

iip3-spectrum: all
	mkdir -p $(RUNS)
	rm -rf $(DS_IIP3)
	tools/record $(RUNS)/iip3_spectrum_tt.txt signoff sim signoff/wignull.toml iip3 --corner tt --samples 0 --out $(DS_IIP3)
	python3 tools/plot_spectrum.py $(RUNS)/iip3_spectrum_tt.txt $(DS_IIP3)/spec/iip3/tt/iip3.txt doc/iip3_spectrum_tt.png tt

calibration-waveform: all
	mkdir -p $(RUNS)
	rm -rf $(DS_MIXER)
	tools/record $(RUNS)/calibration_waveform_tt.txt signoff sim signoff/wignull.toml mixer --corner tt --out $(DS_MIXER)
	python3 tools/plot_calibration.py $(RUNS)/calibration_waveform_tt.txt $(DS_MIXER)/spec/mixer/tt/mixer.txt \
	  doc/calibration_waveform_tt.png tt

noise-plot: venv
	python3 tools/plot_noise.py $(RUNS)/model_tt.txt doc/noise_tt.png --source "model, core extracted" \
	  --about ".noise estimate at tt, 1 MHz IF"

clean:
	rm -rf build
