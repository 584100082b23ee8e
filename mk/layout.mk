# LAYOUT
# Each drawn block is built from its Magic Tcl script into build/layout/ (GDS and .mag, never committed).
LAYOUTS = $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

all: layout

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > $*.log 2>&1 || \
	    { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "layout: $< wrote no $@"; exit 1; }

# MERGED EXTRACTION
# The top level simulates each drawn block from signoff's own extraction with the fingers of every
# MOS device merged into one instance with nf; signoff matches it against the schematic again.
.PHONY: merged

all: merged

merged: $(LAYOUTS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds signoff/%.toml ip/%.spice tools/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $* > build/layout/$*.extract.log 2>&1 || { cat build/layout/$*.extract.log; exit 1; }
	python3 tools/merge_fingers.py build/extracted/$*.spice $@

# LAYOUT PLOTS
# A small PNG of each drawn block for the docs, captioned with the GDS it was drawn from.
LAYOUT_PLOTS = bank qvco_core

.PHONY: layout-plots

layout-plots: $(LAYOUT_PLOTS:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/layout/%.gds tools/layout_png.py
	@test -n "$(PYTHON_EXE)" || { echo "layout-plots: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py $< $@

.PHONY: test-merge

test: test-merge

test-merge:
	./tests/test_merge_fingers.sh

.PHONY: test-core-start

test: test-core-start

test-core-start:
	./tests/test_core_start.sh
