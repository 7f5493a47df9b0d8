CELLS := lanca_bias lanca_ctrlamp lanca_holdpath lanca_keeper lanca_conveyor lanca_mirror \
         lanca_trim lanca_vcm lanca_integrator lanca_comparator lanca_reference
SCH := $(wildcard $(CELLS:%=cells/%.sch))
NETLISTS := $(SCH:cells/%.sch=build/netlist/%.spice)

XSCHEM := xschem -n -s -q -x --rcfile xschemrc

.PHONY: all netlist clean
all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

clean:
	rm -rf build

# CONTROLLER FOR CO-SIMULATION
RTL := rtl/lanca_ctrl.sv
build/ctrl/lanca_ctrl_cosim.vvp: rtl/lanca_ctrl_cosim.sv $(RTL)
	@mkdir -p build/ctrl
	iverilog -g2012 -s lanca_ctrl_cosim -o $@ $^

.PHONY: ctrl
ctrl: build/ctrl/lanca_ctrl_cosim.vvp
all: ctrl
