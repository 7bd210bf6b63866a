# notchrx build: netlists from xschem, the sequencer's gate netlist, tests

SHELL := /bin/bash
BUILD := build
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists clean

all: netlists sequencer layout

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

# Sequencer checks outside sign-off: the testbench and reset test in Icarus,
# and the stock OpenROAD flow with its own timing at the slow and fast corners

.PHONY: sequencer-bench flow

sequencer-bench: sequencer
	scripts/sequencer_bench.sh

flow:
	flow/sequencer/flow.sh

# Sampler layout. Magic writes the GDS in the session that draws it, because
# only that session holds the generated device cells. It exits 0 after a
# script error, so the log is checked as well.

PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT := $(BUILD)/layout

.PHONY: layout picture

layout: $(LAYOUT)/sampler.gds

$(LAYOUT)/sampler.gds: layout/sampler.tcl
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_BUILD=$(@D) magic -dnull -noconsole -rcfile $(MAGICRC) layout/sampler.tcl \
		< /dev/null > $(@D)/magic.log 2>&1
	@if grep -q '^Error' $(@D)/magic.log; then grep '^Error' $(@D)/magic.log; rm -f $@; exit 1; fi
	@test -s $@

# The committed picture of the layout, redrawn from the GDS
picture: doc/sampler_layout.png

doc/sampler_layout.png: $(LAYOUT)/sampler.gds doc/sampler_layout.py
	$(PYTHON_EXE) doc/sampler_layout.py $< $@

# Tests: the measurement scripts' cases, then sign-off on every configuration

.PHONY: test frontend

test:
	tclsh tests/all.tcl
	scripts/run_signoff.sh

# The front end at typical: gain and rejection on transistors
frontend: all
	signoff sim signoff/notchrx.toml frontend --corner tt

# Crossings: each block's shortest bench at the corners of crossings/corners.toml.
# Run by hand, never in CI, so their configurations stay out of signoff/. The
# frontend comes last and takes 20 to 30 CPU minutes a corner. signoff sim
# prints every row as met or missed and exits 1 when a row is missed or a bench
# can't run, so the target fails after the other benches have run.

CROSSING_CORNERS := ff_hot_1v62_rc_high,ss_hot_1v62,ff_hot_1v62,ff_cold_1v98,ss_cold_rc_low,ss_hot_1v62_rc_low,ff_hot_rc_high
CROSSING_BENCHES := startup s11 stability phases pdcurrent array frontend
CROSSING_JOBS := 3

.PHONY: crossings

crossings: all
	@mkdir -p $(BUILD)/crossings
	@status=0; \
	for bench in $(CROSSING_BENCHES); do \
		config=crossings/notchrx.toml; \
		if [ $$bench = array ]; then config=crossings/sampler.toml; fi; \
		log=$(BUILD)/crossings/$$bench.log; \
		echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with changes')" | tee $$log; \
		signoff sim $$config $$bench --corner $(CROSSING_CORNERS) -j $(CROSSING_JOBS) \
			--out $(BUILD)/crossings/$$bench 2>&1 | tee -a $$log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	done; \
	exit $$status

# Datasheet: the results section of doc/datasheet.md from a sign-off run.
# SIGNOFF_ROOT is the project root that the run was made in (its signoff/ and
# build/signoff/), RUN_COMMIT and RUN_DATE name the run in the section.

SIGNOFF_ROOT ?= .

.PHONY: datasheet

datasheet:
	@test -n "$(RUN_COMMIT)" -a -n "$(RUN_DATE)" || \
		{ echo "datasheet: give RUN_COMMIT and RUN_DATE of the sign-off run" >&2; exit 1; }
	tclsh scripts/datasheet.tcl -root $(SIGNOFF_ROOT) -commit $(RUN_COMMIT) -date $(RUN_DATE) \
		-doc doc/datasheet.md notchrx sampler

# Datasheet plots: the model's curves with the transistor points of the same
# sign-off run. gnuplot comes from Debian's gnuplot-nox when it is missing.

MODEL_RESPONSE ?= $(BUILD)/model/response.csv
MODEL_COMPRESSION ?= $(BUILD)/model/compression.csv
PLOT_DIR ?= doc

.PHONY: plots

plots:
	@test -n "$(RUN_COMMIT)" || { echo "plots: give RUN_COMMIT of the sign-off run" >&2; exit 1; }
	@test -s $(MODEL_RESPONSE) -a -s $(MODEL_COMPRESSION) || \
		{ echo "plots: no $(MODEL_RESPONSE) or $(MODEL_COMPRESSION), run make model-response model-compression" >&2; exit 1; }
	@command -v gnuplot >/dev/null || \
		{ apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl -spec $(SIGNOFF_ROOT)/build/signoff/notchrx/spec \
		-response $(MODEL_RESPONSE) -compression $(MODEL_COMPRESSION) \
		-run "the sign-off run of commit $(RUN_COMMIT)" -out $(PLOT_DIR) -work $(BUILD)/plots

# Real-number model. The long records take their parameters from the model
# bench's own characterisation at tt, which also reruns the transistor beat
# (about 7 CPU minutes), and write CSV files for the datasheet.

MODEL := $(BUILD)/model
MODEL_SOURCES := model/notchrx_tb.sv model/notchrx.sv model/notchrx_core.sv rtl/sequencer.sv
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: model model-response model-compression

model: $(MODEL)/notchrx_tb.vvp

$(MODEL)/notchrx_tb.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s notchrx_tb $(MODEL_SOURCES) \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

$(MODEL)/parameters.txt: $(NETLISTS) $(LAYOUT)/sampler.gds $(MODEL_SOURCES) scripts/model.tcl \
		bench/model_blocks.sp bench/model_cubic.sp bench/model_beat.sp
	@mkdir -p $(@D)
	signoff sim signoff/notchrx.toml model --corner tt --out $(MODEL)/signoff
	cp $(MODEL)/signoff/spec/model/tt/parameters.txt $@

model-response: $(MODEL)/parameters.txt
	tclsh scripts/model.tcl response $< $(MODEL)/response.csv

model-compression: $(MODEL)/parameters.txt
	tclsh scripts/model.tcl compression $< $(MODEL)/compression.csv
