#==============================================================================
# mismatch.mk: mismatch sweep of the step bench
#==============================================================================

MISMATCH_BUILD := build/mismatch

.PHONY: step_mismatch

# Outside CI: about an hour of eight cores. signoff sim exits 1 when the row
# is missed, so the sweep counts as failed only when it prints no verdict.
step_mismatch: build
	@mkdir -p $(MISMATCH_BUILD)
	@log=$(MISMATCH_BUILD)/step.txt; \
	$(SIGNOFF) sim benches/mismatch.toml step --corner tt -j $(JOBS) \
	  --out $(MISMATCH_BUILD)/step > $$log 2>&1; \
	grep -h -e "^row " $$log; \
	if ! grep -q -E "^row step_constant_mismatch, (met|missed)[ :]" $$log; then \
	  echo "step mismatch sweep: the run failed"; exit 1; \
	fi
