#==============================================================================
# Makefile: builds, benches and sign-off of the cyclic converter
#==============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Half again as many signoff jobs as cores, because a bench that waits on a
# run that another bench shares (model/spice.py) holds a job but no core.
JOBS    ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))

.PHONY: all convert build test pytest signoff drivers step_controls clean

#------------------------------------------------------------------------------
# Main conversion at the typical corner
#------------------------------------------------------------------------------
all: convert

convert: build
	$(SIGNOFF) sim signoff/adc.toml convert_seven --corner tt

#------------------------------------------------------------------------------
# Generated sources
#------------------------------------------------------------------------------
drivers: cells/drivers.spice

cells/drivers.spice: scripts/make_drivers.py model/controls.py
	$(PYTHON) scripts/make_drivers.py

step_controls: benches/step/step_controls.inc

benches/step/step_controls.inc: benches/step/write_controls.py benches/step/control_trace.sv \
		rtl/release_sync.sv rtl/sequencer_core.sv rtl/sequencer.sv
	$(PYTHON) benches/step/write_controls.py

#------------------------------------------------------------------------------
# Everything that CI runs
#------------------------------------------------------------------------------
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: build
	@cat signoff/pending
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

clean:
	rm -rf build

include $(wildcard mk/*.mk)

build: drivers step_controls synth build/seq/sequencer_cosim.vvp
