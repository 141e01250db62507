#==============================================================================
# layout.mk: drawn cells, built from their KLayout scripts
#==============================================================================

KLAYOUT      ?= klayout
KLAYOUT_KIT  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
LAYOUT_CELLS := opamp halver

.PHONY: gds layout_rules

#------------------------------------------------------------------------------
# GDS from the kit's PCells
#------------------------------------------------------------------------------
gds: $(LAYOUT_CELLS:%=build/gds/%.gds)

# The kit's PCell library writes its preprocessed modules under fixed names in
# the temporary folder and deletes them after loading, so two KLayout runs at
# once race for the same file. Give each run its own temporary folder.
build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	@scratch=$$(mktemp -d) && \
	    TMPDIR=$$scratch KLAYOUT_PATH=$(KLAYOUT_KIT) $(KLAYOUT) -zz -n sg13g2 -rd output=$@ -r $< > build/gds/$*.log 2>&1; \
	    status=$$?; rm -rf "$$scratch"; \
	    if [ $$status -ne 0 ]; then tail -n 20 build/gds/$*.log; exit 1; fi
	@test -f $@

#------------------------------------------------------------------------------
# Layout pictures for the documents
#------------------------------------------------------------------------------
doc/opamp_layout.png: build/gds/opamp.gds layout/opamp_png.py
	@$(KLAYOUT) -zz -rd source=$< -rd output=$@ -rd width=400 -r layout/opamp_png.py

doc/halver_layout.png: build/gds/halver.gds layout/halver_png.py
	@$(KLAYOUT) -zz -rd source=$< -rd output=$@ -rd size=560 -r layout/halver_png.py

#------------------------------------------------------------------------------
# Own counts of LU.b and wide-metal spacing on every drawn cell
#------------------------------------------------------------------------------
layout_rules: $(LAYOUT_CELLS:%=build/gds/%.gds)
	@$(PYTHON_EXE) layout/rules.py $^

build: $(LAYOUT_CELLS:%=build/gds/%.gds)
