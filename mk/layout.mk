# GILBERT CORE LAYOUT

KLAYOUT_PYTHON := $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gilbert_core.gds

.PHONY: layout layout-plot

layout: $(CORE_GDS)

$(CORE_GDS): layout/gilbert_core.py circuits/gilbert_core.spice mk/layout.mk
	$(KLAYOUT_PYTHON) layout/gilbert_core.py $@

# doc/gilbert_core_layout.png is written by the layout script itself
layout-plot:
	$(KLAYOUT_PYTHON) layout/gilbert_core.py $(CORE_GDS) doc/gilbert_core_layout.png
