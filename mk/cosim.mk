# CO-SIMULATION LIBRARY

COSIM_DIR := build/cosim
COSIM_SOURCES := rtl/cal_sar_cosim.sv rtl/cal_sar.sv
COSIM_LIBRARY := $(COSIM_DIR)/cal_sar_cosim.so

.PHONY: cosim lint-rtl

cosim: $(COSIM_LIBRARY)

# vlnggen names its output after the first argument ending in .v, so with
# SystemVerilog sources it writes ".so" and it is renamed here. vlnggen exits
# with status zero even when Verilator fails, so a missing ".so" is the error.
$(COSIM_LIBRARY): $(COSIM_SOURCES) mk/cosim.mk
	mkdir -p $(COSIM_DIR)
	rm -f $(COSIM_DIR)/.so $@
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cal_sar_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) </dev/null
	mv $(COSIM_DIR)/.so $@

# LINT

lint-rtl:
	verilator --lint-only -Wall rtl/cal_sar.sv
	verilator --lint-only -Wall --top-module cal_sar_cosim $(COSIM_SOURCES)
