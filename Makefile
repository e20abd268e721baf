# ---------------------------------------------------------------------------
# Makefile -- Tonwell netlists, tests and sign-off
# ---------------------------------------------------------------------------

CLKGEN   := clk_schmitt clk_edges det_sampler phase_toggle phase_xor \
            gap_delay gate_driver pump_driver
CELLS    := pump_core $(CLKGEN) divider comparator bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM   := xschem -n -s -q -x --rcfile $(XSCHEMRC) \
            --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlist test tcltest signoff sim clean

all: netlist

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

clean:
	rm -rf build

# ---------------------------------------------------------------------------
# Layout
# ---------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/gds/pump_core.gds

# Magic waits for commands after a script error, so it reads /dev/null and
# the rule checks that a fresh GDS was written.
build/gds/pump_core.gds: layout/pump_core.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pump_core.tcl </dev/null
	@test -s $@ || { echo "Magic wrote no GDS for pump_core"; exit 1; }

layout-png: build/gds/pump_core.gds
	$(PYTHON_EXE) layout/plot.py

# ---------------------------------------------------------------------------
# Control logic
# ---------------------------------------------------------------------------
# The stock ORFS flow places and routes ctrl in build/flow/ and writes its
# transistor netlist, build/netlist/ctrl.spice. build/cosim/ctrl.vvp is the
# Icarus image that ngspice's d_cosim loads.

KIT_VERILOG  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
FLOW_SOURCES := rtl/ctrl.sv flow/config.mk flow/ctrl.sdc flow/pdn.tcl \
                flow/padding.tcl flow/report.tcl flow/spice.tcl flow/run.sh

.PHONY: flow cosim

flow: build/netlist/ctrl.spice

build/netlist/ctrl.spice: $(FLOW_SOURCES)
	sh flow/run.sh

cosim: build/cosim/ctrl.vvp

build/cosim/ctrl.vvp: benches/ctrl_cosim.sv rtl/ctrl.sv
	@mkdir -p build/cosim
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s ctrl_cosim -o $@ \
	    benches/ctrl_cosim.sv rtl/ctrl.sv \
	    $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

tcltest:
	tclsh tests/run.tcl

# The configurations run side by side, because the drawn core's checks take
# a few minutes beside the whole-circuit runs; each log is printed once
# both have ended.
signoff: netlist layout flow cosim
	@mkdir -p build; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    signoff run $$config > $$log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: tcltest signoff

# ---------------------------------------------------------------------------
# Main job
# ---------------------------------------------------------------------------

# signoff sim exits 1 for a missed row as well as for a failed run. The main
# job fails only when the run itself failed (a figure not measured or an
# ngspice error), and prints a plain line for each row that it misses.
RUN_FAILED := not measured\|gave no value\|ngspice\|SIGNOFF ERROR

sim: netlist layout flow cosim
	@mkdir -p build
	@signoff sim signoff/tonwell.toml regulation --corner typical \
	     --out build/sim | tee build/sim.log; \
	 if grep -q "$(RUN_FAILED)" build/sim.log \
	    || ! grep -q "^regulation typical:" build/sim.log; then \
	     echo "main job: the regulation run failed"; exit 1; \
	 fi; \
	 grep "^row .*, missed" build/sim.log \
	     | sed 's/^row \([^,]*\), missed[^:]*: /main job misses row \1: /'; \
	 true

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------
# Records too long for CI come from the real-number model with the typical
# parameters of model/tonwell_typical.svh. Each writes its figures to
# doc/records/model_NAME.txt and its waveform to build/model_records/.
# model-params renews the typical parameters from a typical run of the
# model bench; signoff sim also ends with status 1 for a missed row, so the
# generator decides.

MODEL_RECORDS := startup clockloss loadsteps
MODEL_SOURCES := model/tonwell_vbb.sv model/tonwell_typical.svh \
                 benches/model_tb.sv benches/model.tcl

.PHONY: $(MODEL_RECORDS:%=model-%) model-params

$(MODEL_RECORDS:%=model-%): model-%: $(MODEL_SOURCES)
	tclsh benches/model.tcl record $*

model-params: netlist layout
	-signoff sim signoff/tonwell.toml model --corner typical --out build/model_typical
	tclsh benches/model.tcl params build/model_typical/spec/model/typical

# ---------------------------------------------------------------------------
# Plots
# ---------------------------------------------------------------------------
# The datasheet curves in doc/ come from their own runs in build/plots/,
# two at a time whatever -j the caller gave, because each is one ngspice
# run. The regulation run is the longest and starts first. The model bench
# runs its whole-circuit deck beside its block decks, so it runs alone.

PLOT_VHOLD := -0.2,-0.4,-0.6,-0.8,-1.0,-1.15,-1.3
PLOT_LOADS := 1 2 5 10 20
PLOT_RUNS  := regulation startup capacity_typical capacity_slow capacity_fast \
              $(PLOT_LOADS:%=supply_%ua)
PLOTS      := startup regulation capacity supply_load model

plot_args_regulation       := records/records.toml regulation --corner typical
plot_args_startup          := records/records.toml startup --corner slow
plot_args_capacity_typical := records/records.toml capacity --corner typical --at vhold=$(PLOT_VHOLD)
plot_args_capacity_slow    := records/records.toml capacity --corner slow --at vhold=$(PLOT_VHOLD)
plot_args_capacity_fast    := records/records.toml capacity --corner fast --at vhold=$(PLOT_VHOLD)
$(foreach load,$(PLOT_LOADS),\
  $(eval plot_args_supply_$(load)ua := records/records.toml supply --corner typical --at iload=$(load)e-6))

.PHONY: plots plot-runs

plots: netlist layout flow cosim
	rm -rf build/plots
	@mkdir -p build/plots
	@{ echo "commit $$(git log -1 --format=%h)"; \
	   echo "changed $$(git status --porcelain --untracked-files=no -- cells spice benches layout rtl model \
	                    | cut -c4- | tr '\n' ' ')"; \
	 } > build/plots/source.txt
	@$(MAKE) --no-print-directory -j2 plot-runs
	@$(MAKE) --no-print-directory -j1 build/plots/model.log
	tclsh plots/plots.tcl build/plots doc $(PLOTS)

plot-runs: $(PLOT_RUNS:%=build/plots/%.log)

# records/records.toml holds no rows, so signoff sim fails only for a run
# that failed.
build/plots/%.log:
	@echo "plots: $*"
	@signoff sim $(plot_args_$*) -j 1 --out build/plots/$* > $@.part 2>&1 \
	    || { cat $@.part; echo "plots: the $* run failed"; exit 1; }
	@mv $@.part $@

# The model bench stands in signoff/tonwell.toml, where a missed row also
# ends signoff sim with status 1, so the log and the records decide.
build/plots/model.log:
	@echo "plots: model"
	@signoff sim signoff/tonwell.toml model --corner typical -j 1 \
	     --out build/plots/model > $@.part 2>&1; \
	 run=build/plots/model/spec/model/typical; \
	 if grep -q "$(RUN_FAILED)" $@.part \
	    || ! grep -q "^model typical:" $@.part \
	    || [ ! -s $$run/model_vbb.txt ] || [ ! -s $$run/spice_vbb.txt ]; then \
	     cat $@.part; echo "plots: the model run failed"; exit 1; \
	 fi
	@mv $@.part $@

# ---------------------------------------------------------------------------
# Clock-absent record
# ---------------------------------------------------------------------------
# The whole circuit, control logic as kit cells, with the bench clock held
# low from -1.0 V, with no leakage and with 1 uA; a few minutes a run.

.PHONY: clock-absent

clock-absent: netlist layout flow
	signoff sim records/records.toml clockabsent --corner typical \
	    --at iload=0,1 -j 1 --out build/records/clockabsent

# ---------------------------------------------------------------------------
# Long clock stop
# ---------------------------------------------------------------------------
# Clock generator and pump core at the fast corner with VBB held at -1.0 V,
# the bench clock stopped for 300 ms and restarted. The figures and the
# command go to doc/records/longstop_fast.txt. The run takes about a minute,
# because the clock is flat through the stop. LONGSTOP_FLAGS=--schematic
# simulates the pump core's schematic in place of its layout.

.PHONY: longstop

LONGSTOP_FLAGS ?=
LONGSTOP_CORE  := $(if $(findstring --schematic,$(LONGSTOP_FLAGS)),schematic,extracted)

longstop: netlist layout
	@mkdir -p build/records doc/records
	signoff sim records/records.toml longstop --corner fast -j 1 $(LONGSTOP_FLAGS) \
	    --out build/records/longstop | tee build/records/longstop.log
	@grep -q "^longstop fast:" build/records/longstop.log \
	    || { echo "longstop: the run failed"; exit 1; }
	@{ echo "Long clock-stop record"; \
	   echo "Source: clock generator and pump core as transistors, $(LONGSTOP_CORE) pump core"; \
	   echo "Command: make longstop$(if $(LONGSTOP_FLAGS), LONGSTOP_FLAGS=$(LONGSTOP_FLAGS)) (commit $$(git log -1 --format=%h))"; \
	   echo "Conditions: fast corner, VBB held at -1.0 V, det high, bench clock stopped low for 300 ms"; \
	   echo; cat build/records/longstop/spec/longstop/fast/post.log; \
	 } > doc/records/longstop_fast.txt
	@cat doc/records/longstop_fast.txt

include crossed/crossed.mk

# ---------------------------------------------------------------------------
# Clock generator split
# ---------------------------------------------------------------------------
# The clock generator was one flat sheet up to c369b3f and was split into
# its leaves, unchanged, in 4742eb3. netgen compares the two views from git
# and writes doc/records/clkgen_split.txt; later resizes are not part of it.

.PHONY: clkgen-split

clkgen-split:
	sh tests/clkgen_split.sh c369b3f 4742eb3 doc/records/clkgen_split.txt
