#==============================================================================
# crossings.mk: block benches at the corner crossings
#==============================================================================

CROSSINGS         := ss_cold_typical_passives ss_hot_low_supply ff_hot_low_supply \
                     ff_hot_wcs_passives ss_cold_bcs_passives tt_cold_low_supply
CROSSING_BENCHES  := opamp_ac opamp_zero_loop vg_loop bias_start preamp_loop comp_speed \
                     switch_resistance halving step read_loop
CROSSING_BUILD    := build/crossings
CONVERSION_CORNERS := tt_cold_low_supply ff_hot_low_supply ff_cold_low_supply ff_cold_high_supply
CONVERSION_BENCHES := wake convert_third

.PHONY: crossings crossing_conversions read_loop

# Outside CI: several hours of one core, most of it the step bench and the
# read loop.
# --samples 0 keeps every row's mismatch samples out of the crossings.
# signoff sim also exits 1 when a row is missed, so a run counts as failed
# only when a row is not measured, or when it exits non-zero with no row
# missed.
crossings: build
	@mkdir -p $(CROSSING_BUILD)
	@failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	  for corner in $(CROSSINGS); do \
	    log=$(CROSSING_BUILD)/$$bench.$$corner.txt; \
	    $(SIGNOFF) sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
	      --out $(CROSSING_BUILD)/$$bench.$$corner > $$log 2>&1; \
	    status=$$?; \
	    grep -h -e "^$$bench $$corner:" -e "^row " $$log; \
	    made=yes; \
	    if grep "^row " $$log | grep -q -v -E "^row [a-z0-9_]+, (met|missed)[ :]"; then made=no; fi; \
	    if [ $$status -ne 0 ] && ! grep -q "^row [a-z0-9_]*, missed[ :]" $$log; then made=no; fi; \
	    if [ $$made = no ]; then echo "$$bench at $$corner: the run failed"; failed=1; fi; \
	  done; \
	done; \
	exit $$failed

# Outside CI: about an hour of two cores at each corner. wake and
# convert_third share their run of 1/3, so the corners go side by side.
crossing_conversions: build
	@mkdir -p $(CROSSING_BUILD)
	@for corner in $(CONVERSION_CORNERS); do \
	  $(SIGNOFF) sim benches/crossings.toml $(CONVERSION_BENCHES) --corner $$corner -j 2 \
	    --out $(CROSSING_BUILD)/conversions.$$corner > $(CROSSING_BUILD)/conversions.$$corner.txt 2>&1 & \
	done; \
	wait; \
	failed=0; \
	for corner in $(CONVERSION_CORNERS); do \
	  log=$(CROSSING_BUILD)/conversions.$$corner.txt; \
	  grep -h -e "^row " $$log | sed "s/^/$$corner: /"; \
	  rows=$$(grep -c -E "^row [a-z0-9_]+, (met|missed)[ :]" $$log); \
	  if [ $$rows -eq 0 ] || grep "^row " $$log | grep -q -v -E "^row [a-z0-9_]+, (met|missed)[ :]"; then \
	    echo "conversions at $$corner: the run failed"; failed=1; \
	  fi; \
	done; \
	exit $$failed

# Outside CI: the read loop broken inside the converter at the three
# sign-off corners side by side, over a quarter of an hour of nine cores.
read_loop: build
	@mkdir -p $(CROSSING_BUILD)
	@for corner in tt ss_cold ff_hot; do \
	  $(SIGNOFF) sim benches/read_loop.toml read_loop --corner $$corner -j 1 \
	    --out $(CROSSING_BUILD)/read_loop.$$corner > $(CROSSING_BUILD)/read_loop.$$corner.txt 2>&1 & \
	done; \
	wait; \
	failed=0; \
	for corner in tt ss_cold ff_hot; do \
	  log=$(CROSSING_BUILD)/read_loop.$$corner.txt; \
	  grep -h -e "^row " $$log | sed "s/^/$$corner: /"; \
	  if ! grep -q -E "^row read_loop_phase_margin, (met|missed)[ :]" $$log; then \
	    echo "read loop at $$corner: the run failed"; failed=1; \
	  fi; \
	done; \
	exit $$failed
