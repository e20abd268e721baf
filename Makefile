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
# Tests and sign-off
# ---------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

tcltest:
	tclsh tests/run.tcl

signoff: netlist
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

sim: netlist
	signoff sim signoff/tonwell.toml regulation --corner typical
