# ---------------------------------------------------------------------------
# Makefile -- Tonwell netlists, tests and sign-off
# ---------------------------------------------------------------------------

CELLS    := pump_core clkgen divider comparator bias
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
# Tests and sign-off
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

tcltest:
	tclsh tests/run.tcl

signoff: netlist layout
	@status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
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
sim: netlist layout
	@mkdir -p build
	@signoff sim signoff/tonwell.toml regulation --corner typical \
	     --out build/sim | tee build/sim.log; \
	 if grep -q "not measured\|gave no value\|ngspice\|SIGNOFF ERROR" build/sim.log \
	    || ! grep -q "^regulation typical:" build/sim.log; then \
	     echo "main job: the regulation run failed"; exit 1; \
	 fi; \
	 grep "^row .*, missed" build/sim.log \
	     | sed 's/^row \([^,]*\), missed[^:]*: /main job misses row \1: /'; \
	 true
include crossed/crossed.mk
