# notchrx build: netlists from xschem, the sequencer's gate netlist, tests

SHELL := /bin/bash
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists clean

all: netlists sequencer

netlists: $(NETLISTS)

# xschem refuses to start where HOME has no .xschem
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf $(BUILD)

# Sequencer: yosys onto sky130_fd_sc_hd, then a SPICE subcircuit of kit cells

SEQUENCER := $(BUILD)/sequencer
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: sequencer

sequencer: $(SEQUENCER)/sequencer.spice

# abc can hang under a long TMPDIR
$(SEQUENCER)/sequencer.v: rtl/sequencer.sv syn/sequencer.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(SEQUENCER)/yosys.log -c syn/sequencer.tcl

$(SEQUENCER)/sequencer.spice: $(SEQUENCER)/sequencer.v scripts/spice_netlist.tcl
	tclsh scripts/spice_netlist.tcl $< $(KIT_SPICE) $@

# Tests: the measurement scripts' cases, then sign-off on every configuration

.PHONY: test frontend

test:
	tclsh tests/all.tcl
	scripts/run_signoff.sh

# The front end at typical: gain and rejection on transistors
frontend: all
	signoff sim signoff/notchrx.toml frontend --corner tt
