SHELL := /bin/bash
# misabref: benches run through signoff, which supplies the kit's models and corners
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all kick test pytest signoff netlists core-sweep crossings layout layout-plot clean

all: kick

kick:
	signoff sim signoff/misabref.toml kick --corner typical

netlists:
	$(PYTHON) tools/netlist_rules.py ip/*.spice

pytest:
	$(PYTHON) -m pytest -q

signoff: layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).log; \
	  test $${PIPESTATUS[0]} -eq 0 || status=1; \
	done; exit $$status

test: pytest signoff

# the drawn buffer, from the kit's PCells; the script reads its sizes from ip/ref_buffer.spice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	$(KLAYOUT_PYTHON) layout/ref_buffer.py build/layout/ref_buffer.gds

# doc/ref_buffer_layout.png is generated here and committed
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/ref_buffer.gds doc/ref_buffer_layout.png

# one-off temperature sweep of the core topology (DR-1), typical models
core-sweep:
	tools/kit_run.sh build/core_sweep benches/core_sweep.sp tt typ 27 3.3 1.2
	grep RESULT build/core_sweep/run.log

# block benches at the corner crossings, three ngspice runs at a time (30 to 60 min)
crossings:
	tools/crossings.sh

clean:
	rm -rf build
