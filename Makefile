# mallard-decim build

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists seq test clean coefficients filter signoff layout-cells crossings datasheet plots ota-explore wires linearity

all: netlists seq layout flow build/flow/seq_phases.spice

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit. Each run gets its own undo store, because
# xschem runs started in the same second can exit with no netlist otherwise.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch >/dev/null
	@tail -n 1 $@ | grep -qx '.end' || tail -n 2 $@ | grep -q '^.ends' || { echo "netlist of $* is cut off"; rm -f $@; exit 1; }

# Recursion section layout, drawn by one Magic script with the transistor
# cells of layout/cells.tcl, and its extraction with the fingers of each
# MOSFET merged. The scripts exit 1 on any error, and their outputs are
# checked because Magic itself exits 0 when a script stops.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/recursion.gds build/layout/recursion_extracted.spice build/layout/bias.gds

build/layout/recursion.gds: SHELL := /bin/bash
build/layout/recursion.gds: layout/recursion.tcl layout/cells.tcl tcl/units.tcl
	@mkdir -p build/layout
	@rm -f $@
	set -o pipefail; magic -dnull -noconsole -rcfile $(MAGICRC) layout/recursion.tcl </dev/null 2>&1 \
	  | grep --line-buffered '^recursion: [^0-9]'
	@test -s $@ || { echo "recursion: no GDS written"; exit 1; }

build/layout/recursion_extracted.spice: SHELL := /bin/bash
build/layout/recursion_extracted.spice: build/layout/recursion.gds layout/extract.tcl layout/fingers.tcl
	@rm -f $@
	set -o pipefail; magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl </dev/null 2>&1 \
	  | grep --line-buffered '^recursion: [^0-9]'
	@test -s $@ || { echo "recursion: no extracted netlist written"; exit 1; }

# Bias generator, drawn by one Magic script from the same cells. signoff
# extracts it, since its netlist is small enough to simulate finger by finger.
build/layout/bias.gds: SHELL := /bin/bash
build/layout/bias.gds: layout/bias.tcl layout/cells.tcl
	@mkdir -p build/layout
	@rm -f $@
	set -o pipefail; magic -dnull -noconsole -rcfile $(MAGICRC) layout/bias.tcl </dev/null 2>&1 \
	  | grep --line-buffered '^bias: [^0-9]'
	@test -s $@ || { echo "bias: no GDS written"; exit 1; }

# Wire-load figures from the recursion section's extraction, for the estimates in
# spice/: the switch cells extracted alone, the routing of every net, and the fit.
.PHONY: wires

wires: SHELL := /bin/bash
wires: build/layout/recursion_extracted.spice $(NETLISTS)
	set -o pipefail; magic -dnull -noconsole -rcfile $(MAGICRC) layout/cell_caps.tcl </dev/null 2>&1 \
	  | grep --line-buffered '^wires:'
	klayout -b -r layout/wires.rb -rd gds=build/layout/recursion.gds -rd out=build/layout/wires.txt
	set -o pipefail; tclsh layout/wire_loads.tcl | tee build/layout/wire_loads.txt

# Plot of the recursion section for the documents, committed with its script
.PHONY: layout-plot

layout-plot: build/layout/recursion.gds
	klayout -zz -r layout/plot.rb -rd gds=build/layout/recursion.gds -rd png=doc/recursion_layout.png

# Sequencer through the stock ORFS flow on sky130_fd_sc_hd, in build/flow. The CPU
# time of the run is kept in build/flow/time.txt.
FLOW_HOME ?= /opt/orfs/flow
FLOW_WORK := $(CURDIR)/build/flow
FLOW_REPORT := build/flow/reports/sky130hd/decim_seq/base/decim_seq_corners.rpt
FLOW_NETLIST := build/flow/results/sky130hd/decim_seq/base/1_2_yosys.v
# The flow's tools take as many threads as the machine has cores, at most four, which is
# what CI allots the build
FLOW_CORES := $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))
FLOW_SOURCES := rtl/decim_seq.sv rtl/seq_core.sv rtl/seq_phases.sv rtl/seq_dly.sv rtl/seq_buf.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)

.PHONY: flow

flow: $(FLOW_REPORT)

$(FLOW_NETLIST): $(FLOW_REPORT)

$(FLOW_REPORT): $(FLOW_SOURCES)
	rm -rf build/flow
	@mkdir -p build/flow
	/usr/bin/time -v -o build/flow/time.txt $(MAKE) -j1 --no-print-directory -C $(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) > build/flow/flow.log 2>&1 \
	  || { tail -n 30 build/flow/flow.log; echo "flow: failed, see build/flow/flow.log"; exit 1; }
	@test -s $@ || { echo "flow: no corner report written"; exit 1; }
	@awk -F': ' '/User time|System time/ { cpu += $$2 } END { printf "flow: %.0f s of CPU time\n", cpu }' build/flow/time.txt

# Phase generator at transistor level, from its synthesised cells and the kit's cell netlists
CELL_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

build/flow/seq_phases.spice: $(FLOW_NETLIST) flow/phases_spice.tcl layout/fingers.tcl
	tclsh flow/phases_spice.tcl $(FLOW_NETLIST) $(CELL_SPICE) $@

# Whole sequencer RTL, with the kept cells replaced by their Liberty delay models, as
# the sequencer bench and the model compile it
SEQ_SOURCES := rtl/decim_seq.sv rtl/seq_core.sv rtl/seq_phases.sv tb/seq_dly_model.sv tb/seq_buf_model.sv

.PHONY: seq-check

build/seq/seq_dly_delays.svh: tcl/liberty.tcl
	@mkdir -p build/seq
	tclsh tcl/liberty.tcl $@

build/seq/decim_seq.vvp: $(SEQ_SOURCES) build/seq/seq_dly_delays.svh
	iverilog -g2012 -Wall -I build/seq -s decim_seq -o $@ $(SEQ_SOURCES)

# Schedule and enables alone, for d_cosim in the whole-filter runs, where the phase
# generator runs at transistor level
build/seq/seq_core.vvp: rtl/seq_core.sv
	@mkdir -p build/seq
	iverilog -g2012 -Wall -s seq_core -o $@ rtl/seq_core.sv

seq: build/seq/decim_seq.vvp build/seq/seq_core.vvp

seq-check: seq
	tclsh bench/seq.tcl

clean:
	rm -rf build

# Measurement and trim tests
test:
	tclsh tests/all.tcl

# Results tables of the datasheet and the README from a sign-off run's values.
# RUN names that run, for example RUN="clean-clone CI at commit abc1234".
VALUES ?= build/signoff/decim/spec/values.csv
RUN ?=

datasheet:
	tclsh tcl/datasheet.tcl -run "$(RUN)" $(VALUES)

# Plots of the datasheet from the run folders of a sign-off run. The settling
# waveform is the tt run at 85 C, the slower of the two temperatures.
SPEC_DIR ?= build/signoff/decim/spec
MODEL_RUN ?= $(SPEC_DIR)/model/tt
FILTER_RUN ?= $(SPEC_DIR)/filter/tt
TRIM_RUN ?= $(SPEC_DIR)/trim/tt
ALIAS_RUN ?= $(SPEC_DIR)/alias/tt
SETTLE_RUN ?= $(SPEC_DIR)/settle/tt_temp_85
PLOTS ?= response spectrum settle
PLOT_DIR ?= doc

plots:
	tclsh tcl/plots.tcl -run "$(RUN)" -plots "$(PLOTS)" -model $(MODEL_RUN) -filter $(FILTER_RUN) \
	  -trim $(TRIM_RUN) -alias $(ALIAS_RUN) -settle $(SETTLE_RUN) -out $(PLOT_DIR)

# Numerator unit search, which rewrites tcl/units.tcl
coefficients:
	tclsh tcl/coefficients.tcl

# Whole filter at typical, with its figures
filter: all
	signoff sim signoff/decim.toml filter --corner tt

# Every check of the sign-off configuration
signoff: all
	signoff run signoff/decim.toml

# Block benches at the crossing corners and the filter at 45 and 55 % clock duty, outside
# CI. CROSSING_RUNS="loop@ff_cold" repeats one run.
CROSSING_CORNERS := ff_low_supply_hot ff_cold ss_low_rc ff_high_rc
CROSSING_BENCHES := ota startup loop noise settle
CROSSING_RUNS ?= $(foreach corner,$(CROSSING_CORNERS),$(addsuffix @$(corner),$(CROSSING_BENCHES))) \
  filter@ss_hot_duty45 filter@ss_hot_duty55

crossings: all
	tclsh crossings/run.tcl $(CROSSING_RUNS)

# Linearity of each block at full scale, one run after another and outside CI. The
# logs go to build/linearity/. LINEARITY_RUNS="sum@tt" repeats one run.
LINEARITY_BENCHES := sample sum rec
LINEARITY_CORNERS := tt ss_cold ff_hot
LINEARITY_RUNS ?= $(foreach bench,$(LINEARITY_BENCHES),$(addprefix $(bench)@,$(LINEARITY_CORNERS)))

linearity: all
	@mkdir -p build/linearity
	@for run in $(LINEARITY_RUNS); do \
	  bench=$${run%@*}; corner=$${run#*@}; \
	  echo "linearity: $$bench at $$corner"; \
	  signoff sim bench/linearity.toml $$bench --corner $$corner > build/linearity/$$bench.$$corner.log 2>&1 \
	    || { tail -n 5 build/linearity/$$bench.$$corner.log; exit 1; }; \
	  grep -E '^(sample|sum|rec) ' build/linearity/$$bench.$$corner.log; \
	done

# Recursion section transistor cells, as .mag and .gds under build/layout.
# CELLS="sw_l swdrv" draws only those.

layout-cells: SHELL := /bin/bash
layout-cells:
	@mkdir -p build/layout
	set -o pipefail; magic -dnull -noconsole -rcfile $(MAGICRC) layout/build_cells.tcl </dev/null 2>&1 \
	  | grep --line-buffered '^layout-cells:'

# OTA sizing study at five corners, outside CI, with its figures in the OTA note
EXPLORE_CORNERS := tt ss_low_supply_hot ff_low_supply_hot ff_hot ff_cold

.PHONY: ota-explore

ota-explore:
	@mkdir -p build/explore
	for corner in $(EXPLORE_CORNERS); do \
	  signoff sim bench/explore.toml ota_explore --corner $$corner > build/explore/$$corner.log 2>&1 \
	    || { tail -n 5 build/explore/$$corner.log; exit 1; }; \
	  grep '^ota_explore' build/explore/$$corner.log; \
	done
