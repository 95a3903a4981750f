# =============================================================================
# Makefile  Builds and tests the dual reference buffer
# =============================================================================

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
MAGICRC  := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SIZING   := didas/sizing/dual_refbuf.tcl
STAGES   := refbuf_stage_vref refbuf_stage_vcm

NETLISTS := $(STAGES:%=xschem/%.spice)
LAYOUTS  := $(STAGES:%=build/gds/%.gds)
DIDAS    := didas/pkgIndex.tcl didas/stage.tcl didas/sizing.tcl didas/schematic.tcl

.PHONY: all schematics layouts test clean

all: schematics layouts

# ---------------------------------------------------------------- schematics
schematics: $(NETLISTS)

$(NETLISTS) &: $(SIZING) $(DIDAS) bin/didas-schematic
	tclsh bin/didas-schematic $(SIZING) xschem

# ---------------------------------------------------------------- layouts
layouts: $(LAYOUTS)

build/gds/%.gds: $(SIZING) $(DIDAS) layout/refbuf_stage.tcl
	mkdir -p build/gds build/magic/$*
	cd build/magic/$* && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/refbuf_stage.tcl $* $(CURDIR)/$(SIZING) $(CURDIR)/build/gds/$*.gds \
	    < /dev/null > magic.log 2>&1 || { tail -n 40 magic.log; exit 1; }
	test -s $@

# ---------------------------------------------------------------- tests
test: all
	tclsh tests/all.tcl

clean:
	rm -rf build
