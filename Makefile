SHELL := /bin/bash
# misabref: benches run through signoff, which supplies the kit's models and corners
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all kick test pytest signoff netlists core-sweep crossings layout layout-plot logic frames clean

all: kick

kick:
	signoff sim signoff/misabref.toml kick --corner typical

netlists:
	$(PYTHON) tools/netlist_rules.py ip/*.spice

pytest:
	$(PYTHON) -m pytest -q

# The configurations run side by side, so that the drawn buffer's runs use the cores that the
# macro's fault runs leave idle. Each log is printed once both have ended.
signoff: layout logic
	@pids=(); for config in $(CONFIGS); do \
	  signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).log; done; \
	exit $$status

test: pytest signoff

# the controller's RTL for the macro runs, loaded by ngspice's d_cosim
logic: build/logic/misabref_tac.vvp

build/logic/misabref_tac.vvp: logic/misabref_tac.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# tester frames of the benches that change mode, generated and committed
frames:
	$(PYTHON) tools/tac_frames.py 60u:vbg 165u:normal 270u:vout 290u:normal 300u:force 340u:normal \
	  440u:force 465u:normal > benches/mux_frames.inc
	$(PYTHON) tools/tac_frames.py 30u:force > benches/slew_frames.inc
	$(PYTHON) tools/tac_frames.py 345u:force > benches/cm_range_frames.inc

# the drawn buffer, from the kit's PCells; the script reads its sizes from ip/ref_buffer.spice
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout:
	$(KLAYOUT_PYTHON) layout/ref_buffer.py build/layout/ref_buffer.gds

# doc/ref_buffer_layout.png is generated here and committed
layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py build/layout/ref_buffer.gds doc/ref_buffer_layout.png

# datasheet tables and plots from the runs in build/signoff (signoff run first), committed
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet_tables.py
	$(PYTHON) doc/plots.py

# one-off temperature sweep of the core topology (DR-1), typical models
core-sweep:
	tools/kit_run.sh build/core_sweep benches/core_sweep.sp tt typ 27 3.3 1.2
	grep RESULT build/core_sweep/run.log

# block benches at the corner crossings, three ngspice runs at a time (30 to 60 min)
crossings:
	tools/crossings.sh

# controller bench in Icarus, and the controller through the stock OpenROAD flow (build/flow)
.PHONY: logic-bench flow
LOGIC_BENCH := build/logic_bench

logic-bench:
	@mkdir -p $(LOGIC_BENCH)
	@iverilog -g2012 -Wall -o $(LOGIC_BENCH)/misabref_tac_tb.vvp logic/misabref_tac_tb.sv logic/misabref_tac.sv
	@set -o pipefail; vvp -n $(LOGIC_BENCH)/misabref_tac_tb.vvp | tee $(LOGIC_BENCH)/run.log
	@grep -q '^reset_unknown_outputs = [0-9]' $(LOGIC_BENCH)/run.log && grep -q '^failures = [0-9]' $(LOGIC_BENCH)/run.log

flow:
	@bash logic/flow/run_flow.sh

clean:
	rm -rf build
