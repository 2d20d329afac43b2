PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := az_bias az_core az_null az_switches az_clockgen az_output az_gain az_clip
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout extracted plot logic sequencer-cells test signoff check function bench blocks crossings ratio tolerance mismatch plots overload clean

all: netlists layout extracted logic

netlists: $(CELLS:%=build/xschem/%.spice)

# xschem exits 0 on a broken schematic, so the netlist is checked for its subcircuit
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; rm -f $@; exit 1; }

# the sequencer through the stock flow, and its routed netlist at transistor level
LOGIC_SOURCES := rtl/az_sequencer.sv flow/config.mk flow/az_sequencer.sdc scripts/flow.tcl scripts/sequencer.tcl \
  scripts/files.tcl

SEQUENCER_GATES := build/flow/results/sky130hd/az_sequencer/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic: build/logic/az_sequencer.spice build/logic/az_sequencer_cosim.vvp

build/logic/az_sequencer.spice: $(LOGIC_SOURCES)
	tclsh scripts/flow.tcl

# the routed gates for d_cosim in the function bench
# The kit's cell models run at a precision of 1 ps, and d_cosim's Icarus shim reports an error whenever
# ngspice steps back by more than one tick after a time point that it has already passed on; copies of the
# models at 1 ns precision let it absorb the few tens of ps by which a rejected analog step goes back.
COSIM_CELLS := build/logic/cosim
COSIM_MODELS := $(COSIM_CELLS)/primitives.v $(COSIM_CELLS)/sky130_fd_sc_hd.v

$(COSIM_CELLS)/%.v: $(CELL_MODELS)/%.v
	@mkdir -p $(@D)
	sed 's#^`timescale 1ns */ *1ps#`timescale 1ns / 1ns#' $< > $@
	@! grep -q '^`timescale.*ps' $@ || { echo "$@ keeps a timescale finer than 1 ns"; rm -f $@; exit 1; }

build/logic/az_sequencer_cosim.vvp: build/logic/az_sequencer.spice tb/az_sequencer_cosim.sv $(COSIM_MODELS)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s az_sequencer_cosim -o $@ tb/az_sequencer_cosim.sv \
	  $(SEQUENCER_GATES) $(COSIM_MODELS)

# the routed sequencer at transistor level from power-up, outside CI
SEQUENCER_CELLS := build/logic/cells

sequencer-cells: logic
	@mkdir -p $(SEQUENCER_CELLS)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > $(SEQUENCER_CELLS)/.spiceinit
	printf '.lib %s tt\n.include %s\n' $(PDK_ROOT)/sky130A/libs.tech/ngspice/sky130.lib.spice \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice > $(SEQUENCER_CELLS)/kit.spice
	cd $(SEQUENCER_CELLS) && ngspice -b ../../../tb/az_sequencer_cells.spice > run.log 2>&1 || { cat run.log; exit 1; }
	@grep -E '^[a-z_0-9]+ = ' $(SEQUENCER_CELLS)/run.log
# the drawn core, built from its script into build/layout; Magic exits 0 after a Tcl error, so the log
# must end with a clean check of the full rules
layout: build/layout/az_core.mag

build/layout/az_core.mag: layout/az_core.tcl layout/draw.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/az_core.tcl < /dev/null > build/layout/az_core.log 2>&1 \
	  && grep -q '^az_core: drc(full) errors: 0$$' build/layout/az_core.log \
	  || { cat build/layout/az_core.log; rm -f $@; exit 1; }
	@grep '^az_core:' build/layout/az_core.log

# the extracted core with the fingers of each device joined, which the whole-amplifier benches simulate
extracted: build/extracted/az_core_merged.spice

build/extracted/az_core_merged.spice: build/layout/az_core.mag build/xschem/az_core.spice scripts/fingers.tcl
	signoff extract signoff/az_core.toml az_core
	tclsh scripts/fingers.tcl build/extracted/az_core.spice $@

# plot of the drawn core for the datasheet
plot: doc/az_core_layout.png

doc/az_core_layout.png: build/layout/az_core.mag layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/az_core.gds $@

test:
	tclsh tests/all.tcl

signoff: netlists layout extracted logic
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: signoff test

function: netlists layout extracted logic
	signoff sim signoff/az_opamp.toml function --corner $(CORNER)

bench: netlists layout extracted
	signoff sim signoff/az_opamp.toml $(BENCH) --corner $(CORNER)

# block benches of the leaf cells, outside CI; the figures are recorded in doc/design_notes.rst
BLOCK_BENCHES := main_stages main_noise correction injection operating supply main_offset bias_levels bias_start \
  null_gain null_correction null_rate null_switch null_injection null_droop null_phase_a null_offset \
  gain clock hold null_loop noise margins hold_resume clip

blocks: netlists
	signoff sim blocks/blocks.toml $(BLOCK_BENCHES) --corner tt,ss_cold,ff_hot -j 6 --out build/blocks

# once outside CI; the figures are recorded in doc/design_notes.rst
CROSSINGS := ss_cold_low,ff_low_supply_hot,ff_hot_high,ff_cold_low,ss_hot_high

crossings: netlists layout extracted logic
	signoff sim crossings/crossings.toml follower open_loop null_loop noise function overload overload_low swing \
	  --corner $(CROSSINGS) -j 2 --out build/crossings/amplifier
	signoff sim crossings/crossings.toml margins clock clip null_switch gain --schematic \
	  --corner $(CROSSINGS) -j 2 --out build/crossings/blocks

# the offset bench on 30 fixed-seed samples at each corner, core extracted, outside CI; each run also gives the
# raw offset of its sample before nulling; recorded in doc/design_notes.rst
MISMATCH_SAMPLES := 30

mismatch: netlists layout extracted
	signoff sim signoff/az_opamp.toml offset --corner tt,ss_cold,ff_hot --samples $(MISMATCH_SAMPLES) -j 4 \
	  --out build/mismatch
	tclsh scripts/mismatch.tcl build/mismatch $(MISMATCH_SAMPLES)

# optimum-ratio analysis of the model's parameters at every corner, outside CI; recorded in doc/design_notes.rst
ratio: netlists layout extracted
	signoff sim model/model.toml parameters --corner tt,ss_cold,ff_hot -j 2 --out build/ratio/nominal
	signoff sim model/model.toml main_offset null_offset --corner tt,ss_cold,ff_hot --samples 10 -j 2 \
	  --out build/ratio/offsets
	tclsh scripts/ratio.tcl build/ratio

# the offset bench with no mismatch sample at reltol 1e-4 and 1e-5 at every corner, outside CI; recorded in
# doc/design_notes.rst
# signoff sim exits 1 on a missed row as well as on a failed run; the comparison fails on any missing trajectory
tolerance: netlists layout extracted
	-signoff sim signoff/az_opamp.toml offset --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/tolerance/coarse
	-signoff sim tolerance/tolerance.toml offset --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/tolerance/fine
	@for corner in tt ss_cold ff_hot; do echo "$$corner:"; \
	  tclsh scripts/tolerance.tcl build/tolerance/coarse/spec/offset/$$corner/cycles.txt \
	    build/tolerance/fine/spec/offset/$$corner/cycles.txt || exit 1; done

# forty clipped periods at every corner, outside CI; recorded in doc/design_notes.rst
overload: netlists layout extracted logic
	signoff sim overload/overload.toml overload_long --corner tt,ss_cold,ff_hot -j 3 --out build/overload

clean:
	rm -rf build

# datasheet plots, outside CI, from the table of make mismatch, which this target does not rerun
OFFSETS := build/mismatch/offsets.txt

plots: netlists layout extracted logic
	tclsh scripts/plots.tcl --check $(OFFSETS)
	command -v gnuplot > /dev/null || { apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox; }
	signoff sim signoff/az_opamp.toml follower --corner tt,ss_cold,ff_hot -j 2 --out build/plots/corners
	signoff sim signoff/az_opamp.toml noise convergence offset --corner tt --samples 0 -j 2 --out build/plots/typical
	signoff sim signoff/az_opamp.toml overload --corner tt --samples 0 --out build/plots/overload
	tclsh scripts/plots.tcl build/plots $(OFFSETS)
