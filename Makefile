CELLS := mimo_ota bias_bank test_switch test_buffer
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typical slow_cold fast_hot fast_hot_low slow_cold_high

export PDK := ihp-sg13g2
export TMPDIR := /tmp

.PHONY: all netlist layout response test test-fit test-model test-rules kit-rules signoff char crossings logic flow datasheet
all: response

netlist: $(NETLISTS)

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# LAYOUT
# The script checks its device table against the schematic netlist, so it needs it.
layout: build/layout/mimo_ota.gds

build/layout/mimo_ota.gds: layout/mimo_ota.tcl build/netlist/mimo_ota.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mimo_ota.tcl
	@test -s $@

# MAIN JOB
response: netlist
	signoff sim signoff/monotone_sieve.toml ac --corner typical

# CONTROL LOGIC
logic:
	tclsh tb/logic.tcl

flow:
	tclsh flow/run.tcl

# TESTS
test: test-fit test-model test-rules kit-rules signoff

test-fit:
	tclsh tests/measure.test

test-model:
	tclsh tests/model.test
	@mkdir -p build/model
	iverilog -g2012 -o build/model/monotone_sieve_tb.vvp model/monotone_sieve_tb.sv model/monotone_sieve.sv

# The rule scripts use KLayout's geometry through its Python module. The planted
# cases draw patched copies of the layout script, which reads the netlist.
test-rules: build/netlist/mimo_ota.spice
	tclsh tests/kit_rules.test

kit-rules: layout
	tclsh rules/compare.tcl build/layout/mimo_ota.gds mimo_ota build/rules

signoff: netlist layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# CHARACTERISATION
char: netlist
	tclsh char/report.tcl $(CORNERS)

crossings: netlist
	tclsh char/crossings.tcl doc/crossings.md

# DATASHEET
# Not part of make test: about 40 minutes of runs on two processes.
datasheet: netlist
	tclsh doc/datasheet.tcl
