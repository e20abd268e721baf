# ---------------------------------------------------------------------------
# crossed.mk -- block benches at the crossed corners
# ---------------------------------------------------------------------------

CROSSED_CORNERS := ss_cold_rchigh ff_low_hot_rclow sf_low_cold sf_high_hot \
                   fs_low_cold fs_high_hot tt_rclow tt_rchigh

# The capacity runs go last because the pump core and clock generator change
# most often, so they see the latest tree.
CROSSED_BENCHES := detector bias clkgen capacity
CROSSED_RUNS    := $(foreach bench,$(CROSSED_BENCHES),\
                     $(CROSSED_CORNERS:%=build/crossed/%/$(bench).log))

.PHONY: crossed crossed-runs

# ---------------------------------------------------------------------------
# Whole sweep
# ---------------------------------------------------------------------------
# The sub-make is held to two jobs, whatever -j the caller gave, because
# each job is one ngspice run.

crossed: netlist layout
	rm -rf build/crossed
	@mkdir -p build/crossed
	@$(MAKE) --no-print-directory -j2 crossed-runs
	@tclsh crossed/summary.tcl build/crossed "$(CROSSED_CORNERS)" "$(CROSSED_BENCHES)"

crossed-runs: $(CROSSED_RUNS)

# ---------------------------------------------------------------------------
# One bench at one corner
# ---------------------------------------------------------------------------
# A run that fails still ends its recipe with success, so the sweep goes on.
# Its exit status goes to CORNER/BENCH.status with the tree it ran on, and
# the summary ends non-zero for it.

build/crossed/%.log:
	@mkdir -p $(@D)
	@echo "crossed: $(*F) at $(*D)"
	@{ echo "commit $$(git log -1 --format=%h)"; \
	   echo "changed $$(git status --porcelain --untracked-files=no -- cells spice benches \
	                    | cut -c4- | tr '\n' ' ')"; \
	 } > build/crossed/$*.status
	@signoff sim crossed/crossed.toml $(*F) --corner $(*D) -j 1 \
	     --out build/crossed/$* > $@.part 2>&1; \
	 status=$$?; \
	 for log in run.log post.log; do \
	     file=build/crossed/$*/spec/$(*F)/$(*D)/$$log; \
	     if [ -f $$file ]; then echo "--- $$file"; cat $$file; fi; \
	 done >> $@.part; \
	 mv $@.part $@; \
	 echo "exit $$status" >> build/crossed/$*.status
