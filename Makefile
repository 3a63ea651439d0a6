SHELL := /bin/bash
# misabref: benches run through signoff, which supplies the kit's models and corners
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all kick test pytest signoff netlists core-sweep crossings layout layout-check layout-plot logic frames clean

all: kick

# the kick bench simulates the drawn buffer's extraction and the controller's RTL, so both are
# built first
kick: layout logic
	signoff sim signoff/misabref.toml kick --corner typical

netlists:
	$(PYTHON) tools/netlist_rules.py ip/*.spice

pytest:
	$(PYTHON) -m pytest -q

# The configurations run side by side, the macro's first. The others run at the lowest CPU
# priority, so that their runs take the cores that the macro's tail and fault runs leave idle
# instead of slowing its spec runs. Each log is printed once all have ended.
MAIN_CONFIG := signoff/misabref.toml
signoff: layout logic
	@pids=(); for config in $(CONFIGS); do \
	  priority=19; [ "$$config" = "$(MAIN_CONFIG)" ] && priority=0; \
	  nice -n $$priority signoff run $$config > build/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).log; done; \
	exit $$status

test: pytest layout-check signoff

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

# every netlist device drawn once at its size, and the supply rails rated for the force-mode
# current with no other riser carrying it
layout-check:
	$(KLAYOUT_PYTHON) layout/ref_buffer.py --check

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

# block benches at the corner crossings, three ngspice runs at a time (30 to 60 min), or only
# some of them: make crossings BENCHES="buffer_loop cm_range"
crossings: logic
	tools/crossings.sh $(BENCHES)

# controller bench in Icarus, and the controller through the stock OpenROAD flow (build/flow)
.PHONY: logic-bench logic-figures flow flow-figures
LOGIC_BENCH := build/logic_bench

# signoff reads no figure from a command that exits non-zero, so its benches call the -figures
# targets, which fail only when a run gives no figures. logic-bench and flow also fail when a
# figure misses its limit.

# The testbench runs on the RTL and on a netlist in generic gates whose flops take random
# clock-to-Q delays, and each run prints its own figures.
logic-figures:
	@mkdir -p $(LOGIC_BENCH)
	@yosys -q -l $(LOGIC_BENCH)/yosys.log \
	  -p 'script logic/misabref_tac_gates.ys; write_verilog -noattr $(LOGIC_BENCH)/misabref_tac_gates.v'
	@iverilog -g2012 -Wall -o $(LOGIC_BENCH)/rtl.vvp logic/misabref_tac_tb.sv logic/misabref_tac.sv
	@iverilog -g2012 -Wall -Wno-timescale -DTAC_GATES -o $(LOGIC_BENCH)/gates.vvp logic/misabref_tac_tb.sv \
	  $(LOGIC_BENCH)/misabref_tac_gates.v logic/tac_sim_flop.sv
	@set -o pipefail; for run in rtl gates; do \
	  vvp -n $(LOGIC_BENCH)/$$run.vvp | tee $(LOGIC_BENCH)/$$run.log || exit 1; \
	  grep -q '^reset_unknown_outputs = [0-9]' $(LOGIC_BENCH)/$$run.log \
	    && grep -q '^failures = [0-9]' $(LOGIC_BENCH)/$$run.log || exit 1; \
	done

logic-bench: logic-figures
	@for run in rtl gates; do \
	  grep -q '^failures = 0$$' $(LOGIC_BENCH)/$$run.log \
	    && grep -q '^reset_unknown_outputs = 0$$' $(LOGIC_BENCH)/$$run.log \
	    || { echo "logic bench: failed checks in the $$run run" >&2; exit 1; }; \
	done

flow-figures:
	@bash logic/flow/run_flow.sh

flow: flow-figures
	@awk -F ' = ' '$$1 == "route_violations" { count++; if ($$2 != 0) missed = 1 } \
	  $$1 ~ /_slack_/ { count++; if ($$2 < 0) missed = 1 } \
	  END { if (count != 5 || missed) { print "flow: a figure is missing or misses its limit" > "/dev/stderr"; exit 1 } }' \
	  build/flow/figures.txt

clean:
	rm -rf build
