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

# LAYOUT PLOTS
# A small PNG of each drawn block for the docs, captioned with the GDS it was drawn from.
LAYOUT_PLOTS = bank qvco_core

.PHONY: layout-plots

layout-plots: $(LAYOUT_PLOTS:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/layout/%.gds tools/layout_png.py
	@test -n "$(PYTHON_EXE)" || { echo "layout-plots: PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py $< $@
