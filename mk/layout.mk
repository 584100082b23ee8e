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
