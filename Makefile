CELLS := lanca_bias lanca_ctrlamp lanca_holdpath lanca_keeper lanca_conveyor lanca_mirror \
         lanca_trim lanca_vcm lanca_integrator lanca_comparator lanca_reference
SCH := $(wildcard $(CELLS:%=cells/%.sch))
NETLISTS := $(SCH:cells/%.sch=build/netlist/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschemrc
SHELL := /bin/bash

# Main job: the whole channel converts 0.25 uA at the typical corner and prints its code.
.PHONY: main all netlist clean test
main: all
	signoff sim signoff/lanca.toml convert --corner tt

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

# DRAWN CELLS
# Magic runs each cell's script from the project's root. A script that stops early writes no GDS,
# and the rule fails. layout/drawing.tcl holds the drawing helpers that every cell script sources.
# It is not a cell, and every drawing depends on it.
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/drawing.tcl,$(wildcard layout/*.tcl)))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/%.gds: layout/%.tcl layout/drawing.tcl
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "$< wrote no GDS; see build/layout/$*.log"; exit 1; }

.PHONY: layout
layout: $(LAYOUTS)
all: layout

# Magic's capacitance-only extraction of each drawn cell, with its parallel fingers merged into
# one instance each, is the netlist that the benches simulate.
REDUCED := $(LAYOUTS:build/layout/%.gds=build/reduced/%.spice)

build/pex/%.spice: build/layout/%.gds scripts/extract_cell.tcl
	@mkdir -p build/pex
	@rm -f $@
	CELL=$* $(MAGIC) scripts/extract_cell.tcl < /dev/null > build/pex/$*.log 2>&1
	@test -s $@ || { echo "no extraction of $*; see build/pex/$*.log"; exit 1; }

build/reduced/%.spice: build/pex/%.spice build/netlist/%.spice scripts/reduce_extracted.py
	@mkdir -p build/reduced
	python3 scripts/reduce_extracted.py $< build/netlist/$*.spice $@ --cell $*

.PHONY: reduced
reduced: $(REDUCED)
all: reduced

# Pictures for the documents, committed, remade by hand after a layout changes.
PYTHON_EXE ?= python3
PICTURES := $(LAYOUTS:build/layout/%.gds=doc/img/%.png)

doc/img/%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

.PHONY: pictures
pictures: $(PICTURES)

# CONTROLLER FOR CO-SIMULATION
RTL := rtl/lanca_ctrl.sv
build/ctrl/lanca_ctrl_cosim.vvp: rtl/lanca_ctrl_cosim.sv $(RTL)
	@mkdir -p build/ctrl
	iverilog -g2012 -s lanca_ctrl_cosim -o $@ $^

.PHONY: ctrl
ctrl: build/ctrl/lanca_ctrl_cosim.vvp
all: ctrl

# CONTROLS OF THE IDLE-STEP BENCH
# The controller runs inside the model through one cycle, and its trace becomes the bench's sources.
build/bench/idle_step_controls.inc: benches/idle_step_trace.sv model/lanca_model.sv $(RTL) scripts/idle_step_controls.py
	@mkdir -p build/bench
	iverilog -g2012 -Wall -s idle_step_trace -o build/bench/idle_step_trace.vvp benches/idle_step_trace.sv model/lanca_model.sv $(RTL)
	vvp -n build/bench/idle_step_trace.vvp > build/bench/idle_step_trace.txt
	python3 scripts/idle_step_controls.py build/bench/idle_step_trace.txt $@

.PHONY: bench_controls
bench_controls: build/bench/idle_step_controls.inc
all: bench_controls

# WHAT CI RUNS
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	python3 -m pytest -q tests
	sh scripts/logic_bench.sh
	@mkdir -p build
	@set -o pipefail; status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config 2>&1 | tee build/signoff-$$name.log || status=1; \
	done; \
	echo "Verdicts, and every failed check and item, of each configuration:"; \
	grep -hE '^(SIGNOFF|FAIL|ERROR) |^[[:space:]]+fail ' build/signoff-*.log; \
	echo "Open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending; \
	exit $$status

# CROSSINGS, OUTSIDE CI
# Each block's shortest bench once at the corner crossings; the table is in doc/crossings.md.
CROSSING_BENCHES := settle ctrl_loop keeper_loop conveyor_loop integrator_loop mirror startup bias_kick droop noise convert idle_step
CROSSING_CORNERS := ss_hv_cold ff_lv_hot ss_rc_low ff_rc_high
.PHONY: crossings
crossings: all
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	    echo "$$bench $$corner"; done; done | \
	xargs -P 4 -n 2 sh -c 'signoff sim tests/cases/crossings.toml $$0 --corner $$1 --out build/crossings/$$0-$$1 \
	    > build/crossings/$$0-$$1.log 2>&1 || echo "$$0 at $$1 failed"'
	@grep -h "^row " build/crossings/*.log

# DATASHEET CURVES
# One run of each bench that the datasheet plots, without mismatch, then the pictures in doc/img.
PLOT_BENCHES := settle:tt noise:tt mirror:tt convert:tt
.PHONY: plots
plots: all
	@rm -rf build/plots && mkdir -p build/plots
	for item in $(PLOT_BENCHES); do \
	    signoff sim signoff/lanca.toml $${item%%:*} --corner $${item##*:} --samples 0 --out build/plots/$${item%%:*} \
	        > build/plots/$${item%%:*}.log 2>&1 || exit 1; done
	signoff sim signoff/lanca.toml droop --corner fast_hot --samples 0 --out build/plots/droop > build/plots/droop.log 2>&1
	python3 scripts/datasheet_plots.py build/plots doc/img --run "make plots, $$(date -u '+%d %b %Y')"
